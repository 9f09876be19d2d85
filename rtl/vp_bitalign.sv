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

  // WRAPS
  // Within a burst the picker already gives 7 or 9 bits on a wrap. The stream position of data bit 0
  // therefore stays at the burst's first offset, and only the following bursts see the move. A wrap
  // between bursts gives 8 bits, so it moves the offset of the burst it opens. The picker resolves that
  // move from its edge estimate kept across the gap, and flags it when the edge moved too far to tell.
  logic              first, wrap_later, wrap_earlier;
  logic signed [6:0] step, offset_next;

  always_comb begin
    first = bits_position == 2'd0;
    if (first) begin
      wrap_later   = slot_step == 2'sd1;
      wrap_earlier = slot_step == -2'sd1;
    end else begin
      wrap_later   = bit_count == 4'd7;
      wrap_earlier = bit_count == 4'd9;
    end
    step = wrap_later ? 7'sd1 : wrap_earlier ? -7'sd1 : 7'sd0;
    offset_next = offset + step;
    if (offset_next > 7'sd31)
      offset_next = 7'sd31;
    else if (offset_next < -7'sd32)
      offset_next = -7'sd32;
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

  // EXTRACTION
  // A burst ends with its last word. When the gate cut it short, it ends with the first word of the
  // next burst and is given out flagged.
  logic                  finish, finish_cut;
  logic [STREAM_MAX-1:0] final_stream;
  logic [CW-1:0]         final_count;
  logic                  final_broken, outside;
  logic [15:0]           final_data;

  always_comb begin
    finish_cut   = bits_valid && first && open;
    finish       = finish_cut || (bits_valid && bits_position == 2'(BURST_WORDS - 1));
    final_stream = finish_cut ? stream : merged;
    final_count  = finish_cut ? count : merged_count;
    final_broken = finish_cut || merged_broken || moved;
    outside      = start < signed'(7'(OFFSET_MIN)) || start > signed'(7'(OFFSET_MAX));
    final_data   = 16'(final_stream >> (outside ? 0 : int'(start)));
    if (!outside && int'(start) + DATA_BITS > int'(final_count))
      final_broken = 1'b1;
  end

  // PATTERN SEARCH
  logic              found;
  logic signed [6:0] found_at;

  always_comb begin
    found    = 1'b0;
    found_at = '0;
    for (int m = OFFSET_MAX; m >= OFFSET_MIN; m--)
      if (final_stream[m +: DATA_BITS] == TRAIN_PATTERN && m + DATA_BITS <= int'(final_count)) begin
        found    = 1'b1;
        found_at = 7'(m);
      end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stream      <= '0;
      count       <= '0;
      start       <= 7'(DATA_UI);
      offset      <= 7'(DATA_UI);
      expected    <= '0;
      open        <= 1'b0;
      broken      <= 1'b0;
      data        <= '0;
      data_valid  <= 1'b0;
      data_flag   <= 1'b0;
      align_match <= 1'b0;
      retrain     <= 1'b0;
    end else begin
      data_valid  <= finish;
      align_match <= 1'b0;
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
      end

      if (finish) begin
        data      <= final_data;
        data_flag <= final_broken || outside;
        if ((outside || moved) && !finish_cut && !align_enable)
          retrain <= 1'b1;
        // The pattern sets the offset that this burst should have had, and the wraps since its start
        // are kept.
        if (align_enable && !finish_cut && found) begin
          align_match <= 1'b1;
          offset      <= offset_next + (found_at - start);
        end
      end
    end
  end

endmodule
