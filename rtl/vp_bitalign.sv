// Takes the 16 data bits of each burst from the picked bits of one DQ at its word-alignment offset.
module vp_bitalign
  import vp_base_pkg::*;
(
  input  logic        clk,            // ctl_clk
  input  logic        rst_n,
  input  logic [8:0]  bits,           // bits[0] earliest
  input  logic [3:0]  bit_count,      // 7, 8 or 9
  input  logic        bits_valid,
  input  logic [1:0]  bits_position,
  input  logic signed [1:0] slot_step, // the picker's slot move of this word, used at a burst's first
  input  logic        moved,          // at the first word: its move is unsure; at the last: the edge moved too far
  input  logic        align_enable,   // match the training pattern at the end of each burst
  input  logic        clear,          // clears the sticky retrain flag
  output logic [15:0] data,           // data[0] earliest
  output logic        data_valid,
  output logic        data_flag,      // the burst's data is not usable
  output logic        align_match,    // with data_valid, the pattern was found and the offset set
  output logic signed [6:0] offset,   // burst bit of data bit 0 in the current selection
  output logic        retrain         // sticky, a burst's offset left the guard samples or its edge moved too far
);

  localparam int CW = $clog2(STREAM_MAX + 1);

  logic [STREAM_MAX-1:0] stream;
  logic [CW-1:0]         count;
  logic signed [6:0]     start;       // offset at the burst's first word
  logic [1:0]            expected;
  logic                  open, broken;
  localparam int PLACES = OFFSET_MAX - OFFSET_MIN + 1;   // offsets at which the pattern is searched

  logic [PLACES-1:0]     first_found; // lowest offset of the pattern, in the burst that ended a cycle ago
  logic                  found;

  // WRAPS
  // Within a burst the picker already gives 7 or 9 bits on a wrap. The stream position of data bit 0
  // therefore stays at the burst's first offset, and only the following bursts see the move. A wrap
  // between bursts gives 8 bits, so it moves the offset of the burst it opens. The picker resolves that
  // move from its edge estimate kept across the gap, and flags it when the edge moved too far to tell.
  logic              first, wrap_later, wrap_earlier, fix;
  logic [2:0]        step_is;     // the wrap moves the offset by -1, 0 or +1
  logic [PLACES+1:0] place_step;  // the pattern's place plus the wrap, one-hot
  logic signed [6:0] aligned, offset_next, gap_next, final_gap, rest;

  function automatic logic signed [6:0] clamp(input logic signed [6:0] value);
    if (value > 7'sd31)
      return 7'sd31;
    else if (value < -7'sd32)
      return -7'sd32;
    else
      return value;
  endfunction

  // Sum of two offsets in a parallel-prefix form. Synthesis maps a plain + on this path into a
  // rippling carry, which misses the cycle.
  function automatic logic signed [6:0] sum_of(input logic signed [6:0] a, input logic signed [6:0] b,
                                               input logic carry);
    logic [6:0] generate_bits, propagate_bits, carries;
    generate_bits  = a & b;
    propagate_bits = a ^ b;
    for (int span = 1; span < 7; span *= 2)
      for (int i = 6; i >= span; i--) begin
        generate_bits[i]  = generate_bits[i] | (propagate_bits[i] & generate_bits[i-span]);
        propagate_bits[i] = propagate_bits[i] & propagate_bits[i-span];
      end
    carries = {generate_bits[5:0] | (propagate_bits[5:0] & {6{carry}}), carry};
    return (a ^ b) ^ carries;
  endfunction

  // Offset less start after the clamp, from the sum before it and the same sum less start.
  function automatic logic signed [6:0] gap_of(input logic signed [6:0] sum, input logic signed [6:0] gap,
                                               input logic signed [6:0] from);
    if (sum > 7'sd31)
      return 7'sd31 - from;
    else if (sum < -7'sd32)
      return -7'sd32 - from;
    else
      return gap;
  endfunction

  always_comb begin
    first = bits_position == 2'd0;
    if (first) begin
      wrap_later   = slot_step == 2'sd1;
      wrap_earlier = slot_step == -2'sd1;
    end else begin
      wrap_later   = bit_count == 4'd7;
      wrap_earlier = bit_count == 4'd9;
    end
    step_is = {wrap_later, !wrap_later && !wrap_earlier, wrap_earlier};

    // Every sum that the wrap may need is formed beside it, and the wrap only selects one. The
    // offset that a pattern found in the last cycle sets is taken ahead of this word's wrap, from
    // sums formed for every place of the pattern plus the wrap, so the search is not followed by an
    // adder either. The gap to start is formed beside the offset rather than after it.
    rest        = sum_of(final_gap, ~start, 1'b1);
    offset_next = '0;
    gap_next    = '0;
    for (int q = 0; q < PLACES + 2; q++)
      if (place_step[q]) begin
        offset_next |= clamp(7'(OFFSET_MIN - 1 + q) + final_gap);
        gap_next    |= gap_of(7'(OFFSET_MIN - 1 + q) + final_gap, sum_of(7'(OFFSET_MIN - 1 + q), rest, 1'b0), start);
      end
    for (int s = 0; s < 3; s++)
      if (step_is[s] && !fix) begin
        offset_next |= clamp(offset + 7'(s - 1));
        gap_next    |= gap_of(offset + 7'(s - 1), sum_of(offset, ~start, 1'b1) + 7'(s - 1), start);
      end
  end

  // STREAM
  logic [STREAM_MAX-1:0] masked, merged;
  logic [CW-1:0]         merged_count;
  logic                  merged_broken;

  always_comb begin
    masked = STREAM_MAX'(bits & 9'(~(9'h1ff << bit_count)));
    if (first) begin
      merged        = masked;
      merged_count  = CW'(bit_count);
      merged_broken = bit_count != 4'd8 || moved;
    end else begin
      merged        = stream | (masked << count);
      merged_count  = count + CW'(bit_count);
      merged_broken = broken || !open || bits_position != expected;
    end
  end

  // BURST END
  // A burst ends with its last word. When the gate cut it short, it ends with the first word of the
  // next burst and is given out flagged. The burst's bits are registered here, and the data and the
  // pattern search come a cycle later.
  logic                  finish, finish_cut, outside;
  logic                  final_valid, final_cut, final_align, final_broken, final_outside;
  logic signed [6:0]     final_start;
  logic [STREAM_MAX-1:0] last_stream;  // the stream and count of the cycle before
  logic [CW-1:0]         last_count;

  always_comb begin
    finish_cut = bits_valid && first && open;
    finish     = finish_cut || (bits_valid && bits_position == 2'(BURST_WORDS - 1));
    outside    = start < signed'(7'(OFFSET_MIN)) || start > signed'(7'(OFFSET_MAX));
  end

  // A burst that ended at its last word has its bits in the stream now. One that was cut short had
  // them in the stream of the cycle before, which the next burst's first word has replaced since.
  logic [STREAM_MAX-1:0] final_stream;
  logic                  short;
  logic [PLACES-1:0]     fits;

  always_comb begin
    final_stream = final_cut ? last_stream : stream;
    short        = final_cut ? int'(final_start) + DATA_BITS > int'(last_count)
                             : int'(final_start) + DATA_BITS > int'(count);
    for (int p = 0; p < PLACES; p++)
      fits[p] = OFFSET_MIN + p + DATA_BITS <= int'(count);
  end

  // EXTRACTION
  logic [15:0] final_data;
  logic        flagged;

  always_comb begin
    final_data = 16'(final_stream >> (final_outside ? 0 : int'(final_start)));
    flagged    = final_broken || final_outside || short;
  end

  // PATTERN SEARCH
  // A burst cut short is never searched, so the search reads the stream itself.
  always_comb begin
    found       = 1'b0;
    first_found = '0;
    aligned     = '0;
    for (int p = PLACES - 1; p >= 0; p--)
      if (stream[OFFSET_MIN + p +: DATA_BITS] == TRAIN_PATTERN && fits[p]) begin
        found       = 1'b1;
        first_found = PLACES'(1) << p;
        aligned     = 7'(OFFSET_MIN + p) + final_gap;
      end
    fix = final_valid && final_align && !final_cut && found;

    place_step = '0;
    for (int p = 0; p < PLACES; p++)
      for (int s = 0; s < 3; s++)
        if (final_valid && final_align && !final_cut && first_found[p] && step_is[s])
          place_step[p+s] = 1'b1;
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stream        <= '0;
      count         <= '0;
      start         <= 7'(DATA_UI);
      offset        <= 7'(DATA_UI);
      expected      <= '0;
      open          <= 1'b0;
      broken        <= 1'b0;
      final_valid   <= 1'b0;
      final_cut     <= 1'b0;
      final_align   <= 1'b0;
      final_broken  <= 1'b0;
      final_outside <= 1'b0;
      final_start   <= '0;
      final_gap     <= '0;
      last_stream   <= '0;
      last_count    <= '0;
      data          <= '0;
      data_valid    <= 1'b0;
      data_flag     <= 1'b0;
      align_match   <= 1'b0;
      retrain       <= 1'b0;
    end else begin
      if (clear)
        retrain <= 1'b0;

      if (bits_valid) begin
        offset      <= offset_next;
        stream      <= merged;
        count       <= merged_count;
        broken      <= merged_broken;
        expected    <= bits_position + 2'd1;
        open        <= bits_position != 2'(BURST_WORDS - 1);
        if (first)
          start <= offset_next;
        if (first && moved && !align_enable)
          retrain <= 1'b1;
      end else if (fix)
        offset <= aligned;

      // burst end
      // A burst that ends at its last word leaves start as it was, so final_gap is what the pattern's
      // place is added to for the offset.
      final_valid   <= finish;
      final_cut     <= finish_cut;
      final_align   <= align_enable;
      final_broken  <= finish_cut || merged_broken || moved;
      final_outside <= outside;
      final_start   <= start;
      final_gap     <= gap_next;
      last_stream   <= stream;
      last_count    <= count;
      if (finish && (outside || moved) && !finish_cut && !align_enable)
        retrain <= 1'b1;

      // data and pattern, a cycle after the burst end
      data_valid  <= final_valid;
      align_match <= fix;
      if (final_valid) begin
        data      <= final_data;
        data_flag <= flagged;
      end
    end
  end

endmodule
