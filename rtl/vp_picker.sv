// Phase picker for one DQ, after Yang, Farjad-Rad and Horowitz, "A 0.5-um CMOS 4.0-Gbit/s Serial
// Link Transceiver with Data Recovery Using Oversampling", section IV.
module vp_picker (
  input  logic        clk,          // ctl_clk
  input  logic        rst_n,
  input  logic [23:0] word,         // word[3b+p] is bit b at phase p, word[0] earliest
  input  logic        word_valid,
  input  logic [1:0]  position,     // burst position of the word, carried to bits_position
  input  logic        flush,        // step without a word; a word offered with flush is dropped
  output logic [8:0]  bits,         // bits[0] earliest, zero above bit_count
  output logic [3:0]  bit_count,    // 7, 8 or 9
  output logic        bits_valid,
  output logic [1:0]  select,       // centre sample position of this word
  output logic [1:0]  bits_position,
  output logic [11:0] word_tally,  // transitions of the offered word, 4 bits per boundary position
  output logic signed [1:0] slot_step,  // with bits_valid: the selection moved one slot later (+1) or earlier (-1)
  output logic        moved         // with bits_valid: at a burst's first word its move is unsure, at a later
                                    // word the burst so far moved from the last burst by more than MOVE_LIMIT
);

  import vp_base_pkg::MOVE_LIMIT;
  import vp_base_pkg::MOVE_EVIDENCE;
  import vp_base_pkg::MOVE_UNSURE;

  logic             take, step;
  logic [23:0]      next_word, middle_word;
  logic             next_real, middle_real, lead_real;
  logic [2:0]       middle_lead;                          // last slot of the word before the middle one
  logic [2:0][3:0]  next_tally, middle_tally, previous_tally;
  logic [1:0]       boundary;
  logic [1:0]       next_position, middle_position;

  assign take = word_valid & ~flush;
  assign step = word_valid | flush;

  // TRANSITIONS OF THE INCOMING WORD
  logic [23:0]     edges;
  logic [2:0][3:0] tally;

  always_comb begin
    edges[0] = (word[0] ^ next_word[23]) & next_real;
    for (int i = 1; i < 24; i++)
      edges[i] = word[i] ^ word[i-1];

    for (int c = 0; c < 3; c++) begin
      tally[c] = '0;
      for (int b = 0; b < 8; b++)
        tally[c] = tally[c] + 4'(edges[3*b+c]);
    end
  end

  assign word_tally = {tally[2], tally[1], tally[0]};

  // DECISION FOR THE MIDDLE WORD
  // Boundary position c is a transition between samples 3b+c-1 and 3b+c, so the centre sample sits at
  // phase (c+1) mod 3. The held boundary keeps any tie it is part of, otherwise the lowest tied position
  // wins. A window with no transition is a tie at zero, so the selection holds.
  logic [2:0][4:0] total;
  logic [1:0]      best;
  logic [4:0]      best_total;
  logic [1:0]      old_select, new_select;

  always_comb begin
    for (int c = 0; c < 3; c++)
      total[c] = 5'(previous_tally[c]) + 5'(middle_tally[c]) + 5'(next_tally[c]);

    best       = boundary;
    best_total = total[boundary];
    for (int c = 0; c < 3; c++)
      if (total[c] > best_total) begin
        best       = 2'(c);
        best_total = total[c];
      end
    // A window whose busiest position holds a single transition is too thin to move the selection: one
    // stray or flipped sample would otherwise move it, and the edge estimate with it.
    if (best_total < 5'(MOVE_EVIDENCE)) begin
      best       = boundary;
      best_total = total[boundary];
    end

    old_select = (boundary == 2'd2) ? 2'd0 : boundary + 2'd1;
    new_select = (best == 2'd2) ? 2'd0 : best + 2'd1;
  end

  // EDGE ESTIMATE FINER THAN A SAMPLE
  // The edge is placed between the centre of the busiest boundary position and that of its busier
  // neighbour, split by their counts, in eighths of a sample from sample 0 of a slot (position c's
  // centre is at 8c-4, modulo 24). An edge on a sample splits its transitions between the two positions
  // beside it, so noise that flips the majority moves the estimate by a fraction of a sample, not by one.
  function automatic logic [4:0] fine_of(input logic [2:0][5:0] t, input logic [1:0] b);
    logic [1:0] up, down;
    logic [5:0] side;
    logic [6:0] pair;
    logic [2:0] split;
    logic [4:0] base, fine;
    logic       side_up;
    up      = (b == 2'd2) ? 2'd0 : b + 2'd1;
    down    = (b == 2'd0) ? 2'd2 : b - 2'd1;
    side_up = t[up] > t[down];
    side    = side_up ? t[up] : t[down];
    if (t[up] == t[down])
      side = '0;
    pair = 7'(t[b]) + 7'(side);
    split = '0;                                           // round(8 * side / pair), 0 to 4
    for (int k = 1; k <= 4; k++)
      if ({side, 4'd0} >= 10'(pair) * 10'(2 * k - 1))
        split = 3'(k);
    case (b)
      2'd0:    base = 5'd20;
      2'd1:    base = 5'd4;
      default: base = 5'd12;
    endcase
    fine = side_up ? base + 5'(split) : base - 5'(split);
    if (fine >= 5'd24)
      fine = fine - 5'd24;
    return fine;
  endfunction

  // Move in eighths of a sample, the short way round the UI, -12 to 11.
  function automatic logic signed [5:0] short_move(input logic [4:0] from, input logic [4:0] to);
    logic signed [5:0] m;
    m = 6'(signed'({1'b0, to})) - 6'(signed'({1'b0, from}));
    if (m > 6'sd11)
      m = m - 6'sd24;
    else if (m < -6'sd12)
      m = m + 6'sd24;
    return m;
  endfunction

  function automatic logic [1:0] busiest(input logic [2:0][5:0] t);
    logic [1:0] b;
    b = 2'd0;
    for (int c = 1; c < 3; c++)
      if (t[c] > t[b])
        b = 2'(c);
    return b;
  endfunction

  // WORD MOVES
  // Each decided word's estimate comes from its window. The last one is held across a read gap, and the
  // first word after the gap takes its move from it the short way. The selection is 1 to 2 samples after
  // the estimate both before and after, so the slot it moved across follows without ambiguity: the
  // selection's move in eighths less the estimate's move is within 8 of a whole number of slots (24).
  logic [2:0][5:0]   window;
  logic              seen;
  logic [4:0]        fine_new, edge_fine;
  logic              edge_known;
  logic signed [5:0] move;
  logic signed [6:0] slot_move;
  logic signed [1:0] step_next;

  always_comb begin
    for (int c = 0; c < 3; c++)
      window[c] = 6'(total[c]);
    seen     = best_total >= 5'(MOVE_EVIDENCE);
    fine_new = fine_of(window, best);
    move     = short_move(edge_fine, fine_new);
    if (!seen || !edge_known)
      move = '0;
    slot_move = 7'sd8 * (7'(signed'({1'b0, old_select})) - 7'(signed'({1'b0, new_select}))) + 7'(move);
    step_next = slot_move >= 7'sd12 ? 2'sd1 : slot_move <= -7'sd12 ? -2'sd1 : 2'sd0;
  end

  // BURST MOVES
  // A window of a lone read holds 2 to 8 transitions, so its estimate is good to about half a sample,
  // and an edge that sits still can read a whole sample apart in two windows. Whether the edge moved is
  // therefore judged on the tally of each whole burst: from the second word on, the burst so far is
  // compared with the last burst, and at the burst's last word a move of more than MOVE_LIMIT flags it.
  // At the first word after a gap a window move of MOVE_UNSURE or more is flagged too, since the short
  // way may then be the wrong one.
  logic [2:0][5:0]   run_sum, run_next;
  logic [1:0]        run_best;
  logic              run_seen, run_seen_q, held_valid, moved_next;
  logic [4:0]        run_fine, run_fine_q, held_fine;
  logic signed [5:0] burst_move;

  always_comb begin
    for (int c = 0; c < 3; c++)
      run_next[c] = (lead_real ? run_sum[c] : 6'd0) + 6'(middle_tally[c]);
    // Without gaps (the slice) the sums are halved before they can overflow.
    if (run_next[0] >= 6'd48 || run_next[1] >= 6'd48 || run_next[2] >= 6'd48)
      for (int c = 0; c < 3; c++)
        run_next[c] = run_next[c] >> 1;
    run_best   = busiest(run_next);
    run_seen   = run_next[run_best] >= 6'(MOVE_EVIDENCE);
    run_fine   = fine_of(run_next, run_best);
    burst_move = short_move(held_fine, run_fine);
    if (lead_real)
      moved_next = held_valid && run_seen && (burst_move > 6'(MOVE_LIMIT) || burst_move < -6'(MOVE_LIMIT));
    else
      moved_next = move >= 6'(MOVE_UNSURE) || move <= -6'(MOVE_UNSURE);
  end

  // PICKED BITS
  // A move one slot later picks the slot's first bit twice, so it is left out, and one a slot earlier
  // skips a bit, which is taken from the previous word's last slot.
  logic            slip_drop, slip_add;
  logic [8:0]      picked;
  logic [3:0]      picked_count;

  always_comb begin
    slip_drop = lead_real && step_next == 2'sd1;
    slip_add  = lead_real && step_next == -2'sd1;

    picked = '0;
    if (slip_drop) begin
      for (int b = 0; b < 7; b++)
        picked[b] = middle_word[3*b+3+int'(new_select)];
      picked_count = 4'd7;
    end else if (slip_add) begin
      picked[0] = middle_lead[new_select];
      for (int b = 0; b < 8; b++)
        picked[b+1] = middle_word[3*b+int'(new_select)];
      picked_count = 4'd9;
    end else begin
      for (int b = 0; b < 8; b++)
        picked[b] = middle_word[3*b+new_select];
      picked_count = 4'd8;
    end
  end

  // WINDOW AND OUTPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      next_word       <= '0;
      next_real       <= 1'b0;
      next_tally      <= '0;
      next_position   <= '0;
      middle_word     <= '0;
      middle_real     <= 1'b0;
      middle_tally    <= '0;
      middle_position <= '0;
      middle_lead     <= '0;
      lead_real       <= 1'b0;
      previous_tally  <= '0;
      boundary        <= 2'd0;
      bits            <= '0;
      bit_count       <= 4'd8;
      bits_valid      <= 1'b0;
      bits_position   <= '0;
      select          <= 2'd1;
      edge_fine       <= 5'd20;
      edge_known      <= 1'b0;
      run_sum         <= '0;
      run_fine_q      <= '0;
      run_seen_q      <= 1'b0;
      held_fine       <= '0;
      held_valid      <= 1'b0;
      slot_step       <= '0;
      moved           <= 1'b0;
    end else begin
      bits_valid <= step & middle_real;
      if (step) begin
        if (take) begin
          next_word     <= word;
          next_position <= position;
        end
        next_real       <= take;
        next_tally      <= take ? tally : '0;
        middle_word     <= next_word;
        middle_real     <= next_real;
        middle_tally    <= next_tally;
        middle_position <= next_position;
        middle_lead     <= middle_word[23:21];
        lead_real       <= middle_real;
        previous_tally  <= middle_tally;
        if (middle_real) begin
          boundary      <= best;
          bits          <= picked;
          bit_count     <= picked_count;
          bits_position <= middle_position;
          select        <= new_select;
          slot_step     <= step_next;
          moved         <= moved_next;
          if (seen) begin
            edge_fine   <= fine_new;
            edge_known  <= 1'b1;
          end
          run_sum       <= run_next;
          run_fine_q    <= run_fine;
          run_seen_q    <= run_seen;
          // The burst that the gap ended becomes the one that the next is compared with.
          if (!lead_real && run_seen_q) begin
            held_fine   <= run_fine_q;
            held_valid  <= 1'b1;
          end
        end
      end
    end
  end

endmodule
