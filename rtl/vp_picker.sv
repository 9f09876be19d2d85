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

  // The window tally and the burst sums are kept with the window. What follows from them alone is
  // worked out over the two cycles after the step that decides the middle word, and only the
  // comparison with the held boundary and estimate is left to the third, so the outputs come two
  // cycles after that step.
  logic             take, step;
  logic [23:0]      next_word, middle_word;
  logic             next_real, middle_real, lead_real;
  logic [2:0]       middle_lead;                          // last slot of the word before the middle one
  logic [2:0][3:0]  next_tally, middle_tally;
  logic [1:0]       next_position, middle_position;
  logic [2:0][4:0]  total;                                // window tally around the middle word
  logic [2:0][4:0]  pair;                                 // tally of the middle and next words
  logic [2:0][5:0]  run_sum;                              // burst tally up to the middle word

  assign take = word_valid & ~flush;
  assign step = word_valid | flush;

  // TRANSITIONS OF THE INCOMING WORD
  logic [23:0]     edges;
  logic [2:0][3:0] tally, arriving;

  always_comb begin
    edges[0] = (word[0] ^ next_word[23]) & next_real;
    for (int i = 1; i < 24; i++)
      edges[i] = word[i] ^ word[i-1];

    for (int c = 0; c < 3; c++) begin
      tally[c] = '0;
      for (int b = 0; b < 8; b++)
        tally[c] = tally[c] + 4'(edges[3*b+c]);
    end
    arriving = take ? tally : '0;
  end

  assign word_tally = {tally[2], tally[1], tally[0]};

  // TALLIES OF THE NEXT WINDOW
  // With the step the middle word becomes the previous one, the next word the middle one and the
  // incoming word the next one. Boundary position c is a transition between samples 3b+c-1 and 3b+c.
  logic [2:0][4:0] total_next, pair_next;
  logic [2:0][5:0] run_step;

  always_comb begin
    for (int c = 0; c < 3; c++) begin
      total_next[c] = pair[c] + 5'(arriving[c]);
      pair_next[c]  = 5'(next_tally[c]) + 5'(arriving[c]);
    end

    for (int c = 0; c < 3; c++)
      run_step[c] = (middle_real ? run_sum[c] : 6'd0) + 6'(next_tally[c]);
    // Without gaps (the slice) the sums are halved before they can overflow.
    if (run_step[0] >= 6'd48 || run_step[1] >= 6'd48 || run_step[2] >= 6'd48)
      for (int c = 0; c < 3; c++)
        run_step[c] = run_step[c] >> 1;
  end

  // EDGE ESTIMATE FINER THAN A SAMPLE
  // The edge is placed between the centre of the busiest boundary position and that of its busier
  // neighbour, split by their counts, in eighths of a sample from sample 0 of a slot (position c's
  // centre is at 8c-4, modulo 24). An edge on a sample splits its transitions between the two positions
  // beside it, so noise that flips the majority moves the estimate by a fraction of a sample, not by one.
  // The split is round(8 side / (t[b] + side)), 0 to 4: it reaches k where (17 - 2k) side >= (2k - 1)
  // t[b], that is where t[b] is at most a limit that a table gives for each side count. The split is
  // found in the first cycle and added to the centre in the next.
  function automatic logic [4*64*6-1:0] split_limits();
    int limit;
    for (int k = 1; k <= 4; k++)
      for (int v = 0; v < 64; v++) begin
        limit = (17 - 2 * k) * v / (2 * k - 1);
        split_limits[6*(64*(k-1)+v) +: 6] = 6'(limit > 63 ? 63 : limit);
      end
  endfunction

  localparam logic [4*64*6-1:0] SPLIT_LIMITS = split_limits();

  function automatic logic [2:0] split_of(input logic [5:0] side, input logic [5:0] own);
    logic [2:0] split;
    split = '0;
    for (int k = 1; k <= 4; k++)
      if (own <= SPLIT_LIMITS[6*(64*(k-1)+int'(side)) +: 6])
        split = 3'(k);
    return split;
  endfunction

  typedef struct packed {
    logic       tie;                                      // both neighbours equal, no side
    logic       bare;                                     // position b has no transition
    logic       side_up;
    logic [2:0] split_up, split_down;
  } fine_terms_t;

  function automatic fine_terms_t fine_terms(input logic [2:0][5:0] t, input logic [1:0] b);
    fine_terms_t terms;
    logic [1:0]  up, down;
    up               = (b == 2'd2) ? 2'd0 : b + 2'd1;
    down             = (b == 2'd0) ? 2'd2 : b - 2'd1;
    terms.tie        = t[up] == t[down];
    terms.bare       = t[b] == '0;
    terms.side_up    = t[up] > t[down];
    terms.split_up   = split_of(t[up], t[b]);
    terms.split_down = split_of(t[down], t[b]);
    return terms;
  endfunction

  // Signed split towards the busier neighbour, -4 to 4. With no busier neighbour the split is 0, or
  // 4 downwards when position b has no transition either.
  function automatic logic signed [3:0] shift_of(input fine_terms_t terms);
    if (terms.tie)
      return terms.bare ? -4'sd4 : 4'sd0;
    return terms.side_up ? 4'(terms.split_up) : -4'(terms.split_down);
  endfunction

  function automatic logic [4:0] fine_base(input logic [1:0] b);
    case (b)
      2'd0:    return 5'd20;
      2'd1:    return 5'd4;
      default: return 5'd12;
    endcase
  endfunction

  function automatic logic [4:0] fine_from(input logic signed [3:0] shift, input logic [1:0] b);
    logic [4:0] fine;
    fine = fine_base(b) + 5'(shift);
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

  // The slot step is the sign of 8 (old select - new select) plus the move, where it reaches 12, so
  // for each pair of selections it rests on one comparison of the move.
  typedef struct packed {
    logic unsure;                                         // MOVE_UNSURE or more either way
    logic up_4, up_minus_4, down_minus_12, down_minus_4, down_4;
  } move_marks_t;

  localparam int MARKS = $bits(move_marks_t);

  function automatic move_marks_t marks_of(input int m);
    move_marks_t marks;
    marks.unsure        = m >= MOVE_UNSURE || m <= -MOVE_UNSURE;
    marks.up_4          = m >= 4;
    marks.up_minus_4    = m >= -4;
    marks.down_minus_12 = m <= -12;
    marks.down_minus_4  = m <= -4;
    marks.down_4        = m <= 4;
    return marks;
  endfunction

  // The marks are read from a table by the plain difference of the new estimate's centre and split
  // and the held estimate, -23 to 24, which the table takes the short way round the UI.
  function automatic logic [64*MARKS-1:0] move_table();
    int m;
    for (int u = 0; u < 64; u++) begin
      m = ((u < 32 ? u : u - 64) % 24 + 24) % 24;
      move_table[MARKS*u +: MARKS] = marks_of(m > 11 ? m - 24 : m);
    end
  endfunction

  localparam logic [64*MARKS-1:0] MOVE_TABLE = move_table();

  function automatic move_marks_t marks_between(input logic [4:0] from, input logic signed [3:0] shift,
                                                input logic [1:0] b);
    logic [5:0] difference;
    difference = 6'(fine_base(b)) - 6'(from) + 6'(shift);
    return MOVE_TABLE[MARKS*int'(difference) +: MARKS];
  endfunction

  // Lowest position with the largest count, from the three comparisons side by side.
  function automatic logic [1:0] busiest(input logic [2:0][5:0] t);
    if (t[1] > t[0])
      return t[2] > t[1] ? 2'd2 : 2'd1;
    else
      return t[2] > t[0] ? 2'd2 : 2'd0;
  endfunction

  // FIRST CYCLE: BUSIEST POSITIONS AND ESTIMATE TERMS
  // The held boundary keeps any tie it is part of, otherwise the lowest tied position wins. A window
  // whose busiest position holds a single transition is too thin to move the selection: one stray or
  // flipped sample would otherwise move it, and the edge estimate with it. A window with no
  // transition is thin too, so the selection holds.
  logic [2:0][5:0]   window;
  logic [1:0]        lowest;
  logic [2:0]        busy;
  logic              thin;
  logic signed [2:0][3:0] window_shift;
  fine_terms_t [2:0]      run_terms;
  logic [1:0]        run_best;
  logic              run_seen;

  always_comb begin
    for (int c = 0; c < 3; c++)
      window[c] = 6'(total[c]);
    lowest = busiest(window);
    busy   = '0;
    thin   = 1'b1;
    for (int c = 0; c < 3; c++) begin
      busy[c] = total[c] >= total[(c+1)%3] && total[c] >= total[(c+2)%3];
      if (total[c] >= 5'(MOVE_EVIDENCE))
        thin = 1'b0;
    end

    for (int c = 0; c < 3; c++) begin
      window_shift[c] = shift_of(fine_terms(window, 2'(c)));
      run_terms[c]    = fine_terms(run_sum, 2'(c));
    end
    run_best = busiest(run_sum);
    run_seen = 1'b0;
    for (int c = 0; c < 3; c++)
      if (run_sum[c] >= 6'(MOVE_EVIDENCE))
        run_seen = 1'b1;
  end

  logic              ahead, ahead_lead_real, ahead_thin, ahead_run_seen;
  logic [23:0]       ahead_word;
  logic [2:0]        ahead_lead;
  logic [1:0]        ahead_position, ahead_lowest, ahead_run_best;
  logic [2:0]        ahead_busy;
  logic signed [2:0][3:0] ahead_window_shift;
  fine_terms_t [2:0]      ahead_run_terms;

  // SECOND CYCLE: ESTIMATES AND THEIR MOVES
  // The move of each candidate estimate is compared for every edge estimate that the decision may
  // hold by then: the one held now, or, when a word is being decided in this cycle, each of that
  // word's three candidates. The decision picks the right one from its own registers.
  logic              decide, decide_lead_real, decide_thin, decide_run_seen, decide_fresh;
  logic [23:0]       decide_word;
  logic [2:0]        decide_lead;
  logic [1:0]        decide_position, decide_lowest;
  logic [2:0]        decide_busy;
  logic [2:0][4:0]   decide_fine;
  logic [4:0]        decide_run_fine;
  logic [12*MARKS-1:0] decide_marks;                      // by candidate, then held estimate

  logic [2:0][4:0]   fine_at;
  logic [4:0]        run_fine;
  logic [3:0][4:0]   held_options;
  logic [12*MARKS-1:0] marks;
  logic [4:0]        edge_fine;

  always_comb begin
    for (int c = 0; c < 3; c++)
      fine_at[c] = fine_from(ahead_window_shift[c], 2'(c));
    run_fine = fine_from(shift_of(ahead_run_terms[ahead_run_best]), ahead_run_best);

    held_options[0] = edge_fine;
    for (int c = 0; c < 3; c++)
      held_options[c+1] = decide_fine[c];
    for (int c = 0; c < 3; c++)
      for (int h = 0; h < 4; h++)
        marks[MARKS*(4*c+h) +: MARKS] = marks_between(held_options[h], ahead_window_shift[c], 2'(c));
  end

  // THIRD CYCLE: DECISION FOR THE WORD
  // Boundary position c puts the centre sample at phase (c+1) mod 3.
  logic [1:0]        boundary, best, old_select, new_select, held_at;
  logic              seen, edge_known;

  always_comb begin
    best       = (decide_thin || decide_busy[boundary]) ? boundary : decide_lowest;
    seen       = !decide_thin;
    old_select = (boundary == 2'd2) ? 2'd0 : boundary + 2'd1;
    new_select = (best == 2'd2) ? 2'd0 : best + 2'd1;
    // A word decided in the cycle before, from a window that was not thin, has just set the held
    // estimate to the candidate of its boundary.
    held_at    = decide_fresh ? boundary + 2'd1 : 2'd0;
  end

  // WORD MOVES
  // Each decided word's estimate comes from its window. The last one is held across a read gap, and the
  // first word after the gap takes its move from it the short way. The selection is 1 to 2 samples after
  // the estimate both before and after, so the slot it moved across follows without ambiguity: the
  // selection's move in eighths less the estimate's move is within 8 of a whole number of slots (24).
  move_marks_t       move_marks;
  logic signed [1:0] step_next;

  always_comb begin
    move_marks = decide_marks[MARKS*(4*int'(best)+int'(held_at)) +: MARKS];
    if (!seen || !edge_known)
      move_marks = marks_of(0);
    step_next = '0;
    case ({old_select, new_select})
      {2'd2, 2'd0}:               if (move_marks.up_minus_4)    step_next = 2'sd1;
      {2'd1, 2'd0}, {2'd2, 2'd1}: if (move_marks.up_4)          step_next = 2'sd1;
      {2'd0, 2'd1}, {2'd1, 2'd2}: if (move_marks.down_minus_4)  step_next = -2'sd1;
      {2'd0, 2'd2}:               if (move_marks.down_4)        step_next = -2'sd1;
      default:                    if (move_marks.down_minus_12) step_next = -2'sd1;
    endcase
  end

  // BURST MOVES
  // A window of a lone read holds 2 to 8 transitions, so its estimate is good to about half a sample,
  // and an edge that sits still can read a whole sample apart in two windows. Whether the edge moved is
  // therefore judged on the tally of each whole burst: from the second word on, the burst so far is
  // compared with the last burst, and at the burst's last word a move of more than MOVE_LIMIT flags it.
  // At the first word after a gap a window move of MOVE_UNSURE or more is flagged too, since the short
  // way may then be the wrong one.
  logic              run_seen_q, held_valid, moved_next;
  logic [4:0]        run_fine_q, held_fine;
  logic signed [5:0] burst_move;

  always_comb begin
    burst_move = short_move(held_fine, decide_run_fine);
    if (decide_lead_real)
      moved_next = held_valid && decide_run_seen && (burst_move > 6'(MOVE_LIMIT) || burst_move < -6'(MOVE_LIMIT));
    else
      moved_next = move_marks.unsure;
  end

  // PICKED BITS
  // A move one slot later picks the slot's first bit twice, so it is left out, and one a slot earlier
  // skips a bit, which is taken from the previous word's last slot.
  logic            slip_drop, slip_add;
  logic [8:0]      picked;
  logic [3:0]      picked_count;

  always_comb begin
    slip_drop = decide_lead_real && step_next == 2'sd1;
    slip_add  = decide_lead_real && step_next == -2'sd1;

    picked = '0;
    if (slip_drop) begin
      for (int b = 0; b < 7; b++)
        picked[b] = decide_word[3*b+3+int'(new_select)];
      picked_count = 4'd7;
    end else if (slip_add) begin
      picked[0] = decide_lead[new_select];
      for (int b = 0; b < 8; b++)
        picked[b+1] = decide_word[3*b+int'(new_select)];
      picked_count = 4'd9;
    end else begin
      for (int b = 0; b < 8; b++)
        picked[b] = decide_word[3*b+new_select];
      picked_count = 4'd8;
    end
  end

  // WINDOW REGISTERS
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
      total           <= '0;
      pair            <= '0;
      run_sum         <= '0;
    end else if (step) begin
      if (take) begin
        next_word     <= word;
        next_position <= position;
      end
      next_real       <= take;
      next_tally      <= arriving;
      middle_word     <= next_word;
      middle_real     <= next_real;
      middle_tally    <= next_tally;
      middle_position <= next_position;
      middle_lead     <= middle_word[23:21];
      lead_real       <= middle_real;
      total           <= total_next;
      pair            <= pair_next;
      run_sum         <= run_step;
    end
  end

  // PIPELINE REGISTERS
  // Loaded on every cycle, with or without a word, and read only behind their valid flag. Words come
  // at most one a cycle, so the held state is up to date when the next word's decision reads it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ahead              <= 1'b0;
      ahead_word         <= '0;
      ahead_lead         <= '0;
      ahead_position     <= '0;
      ahead_lead_real    <= 1'b0;
      ahead_lowest       <= '0;
      ahead_busy         <= '0;
      ahead_thin         <= 1'b0;
      ahead_window_shift <= '0;
      ahead_run_terms    <= '0;
      ahead_run_best     <= '0;
      ahead_run_seen     <= 1'b0;
      decide             <= 1'b0;
      decide_word        <= '0;
      decide_lead        <= '0;
      decide_position    <= '0;
      decide_lead_real   <= 1'b0;
      decide_lowest      <= '0;
      decide_busy        <= '0;
      decide_thin        <= 1'b0;
      decide_fine        <= '0;
      decide_marks       <= '0;
      decide_run_fine    <= '0;
      decide_run_seen    <= 1'b0;
      decide_fresh       <= 1'b0;
    end else begin
      ahead              <= step & middle_real;
      ahead_word         <= middle_word;
      ahead_lead         <= middle_lead;
      ahead_position     <= middle_position;
      ahead_lead_real    <= lead_real;
      ahead_lowest       <= lowest;
      ahead_busy         <= busy;
      ahead_thin         <= thin;
      ahead_window_shift <= window_shift;
      ahead_run_terms    <= run_terms;
      ahead_run_best     <= run_best;
      ahead_run_seen     <= run_seen;

      decide           <= ahead;
      decide_fresh     <= decide & seen;
      decide_word      <= ahead_word;
      decide_lead      <= ahead_lead;
      decide_position  <= ahead_position;
      decide_lead_real <= ahead_lead_real;
      decide_lowest    <= ahead_lowest;
      decide_busy      <= ahead_busy;
      decide_thin      <= ahead_thin;
      decide_fine      <= fine_at;
      decide_marks     <= marks;
      decide_run_fine  <= run_fine;
      decide_run_seen  <= ahead_run_seen;
    end
  end

  // HELD STATE AND OUTPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      boundary        <= 2'd0;
      bits            <= '0;
      bit_count       <= 4'd8;
      bits_valid      <= 1'b0;
      bits_position   <= '0;
      select          <= 2'd1;
      edge_fine       <= 5'd20;
      edge_known      <= 1'b0;
      run_fine_q      <= '0;
      run_seen_q      <= 1'b0;
      held_fine       <= '0;
      held_valid      <= 1'b0;
      slot_step       <= '0;
      moved           <= 1'b0;
    end else begin
      bits_valid <= decide;
      if (decide) begin
        boundary      <= best;
        bits          <= picked;
        bit_count     <= picked_count;
        bits_position <= decide_position;
        select        <= new_select;
        slot_step     <= step_next;
        moved         <= moved_next;
        if (seen) begin
          edge_fine   <= decide_fine[best];
          edge_known  <= 1'b1;
        end
        run_fine_q    <= decide_run_fine;
        run_seen_q    <= decide_run_seen;
        // The burst that the gap ended becomes the one that the next is compared with.
        if (!decide_lead_real && run_seen_q) begin
          held_fine   <= run_fine_q;
          held_valid  <= 1'b1;
        end
      end
    end
  end

endmodule
