`timescale 1ps/1ps

module tb_picker;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [23:0] word = '0;
  logic        word_valid = 1'b0;
  logic [1:0]  position = '0;
  logic        flush = 1'b0;
  logic [8:0]  bits;
  logic [3:0]  bit_count;
  logic        bits_valid;
  logic [1:0]  select;
  logic [1:0]  bits_position;
  logic [11:0] word_tally;
  logic signed [1:0] slot_step;
  logic        moved;
  int          failures = 0;

  vp_picker dut (.*);

  always #4000 clk = ~clk;

  // Transition masks, bit i set for a transition between samples i-1 and i.
  localparam logic [23:0] CLASS0 = 24'h249248;   // 3, 6, ... 21
  localparam logic [23:0] CLASS1 = 24'h492492;   // 1, 4, ... 22
  localparam logic [23:0] CLASS2 = 24'h924924;   // 2, 5, ... 23
  localparam logic [23:0] SPLIT  = 24'h021108;   // 3 and 12 at position 0, 8 and 17 at position 2
  localparam logic [23:0] WEAK0  = 24'h000008;   // 3
  localparam logic [23:0] FIVE0  = 24'h009248;   // 3, 6, 9, 12, 15
  localparam logic [23:0] CROSS  = 24'h000001;   // 0, from the previous word's last sample

  logic        level = 1'b0;       // last sample fed
  logic [23:0] fed[$];
  logic [1:0]  selects[$];
  logic [3:0]  counts[$];
  logic [8:0]  picks[$];
  logic [1:0]  positions[$];
  int          steps[$];
  logic        moves[$];

  always @(posedge clk)
    if (bits_valid) begin
      steps.push_back(int'(slot_step));
      moves.push_back(moved);
      selects.push_back(select);
      counts.push_back(bit_count);
      picks.push_back(bits);
      positions.push_back(bits_position);
    end

  task automatic feed(logic [23:0] mask, int repeats);
    repeat (repeats) begin
      for (int i = 0; i < 24; i++) begin
        level   = level ^ mask[i];
        word[i] = level;
      end
      fed.push_back(word);
      word_valid = 1'b1;
      @(negedge clk);
    end
    word_valid = 1'b0;
  endtask

  task automatic step_flush(int repeats);
    flush = 1'b1;
    repeat (repeats) @(negedge clk);
    flush = 1'b0;
    repeat (4) @(negedge clk);
  endtask

  task automatic restart();
    rst_n = 1'b0;
    #1;
    if ((^{bits, bit_count, bits_valid, select}) === 1'bx) begin
      $display("FAIL outputs unknown in reset");
      failures++;
    end
    @(negedge clk);
    rst_n = 1'b1;
    fed.delete();
    selects.delete();
    counts.delete();
    picks.delete();
    positions.delete();
    steps.delete();
    moves.delete();
  endtask

  // Transitions at boundary position pa in the first na slots and at pb in the rest. The cross-word
  // edge at sample 0 is left out.
  function automatic logic [23:0] split_mask(int pa, int na, int pb);
    logic [23:0] mask = '0;
    for (int b = 0; b < 8; b++) begin
      int i = 3 * b + (b < na ? pa : pb);
      if (i > 0) mask[i] = 1'b1;
    end
    return mask;
  endfunction

  task automatic expect_value(string name, int actual, int wanted);
    if (actual != wanted) begin
      $display("FAIL %s = %0d, expected %0d", name, actual, wanted);
      failures++;
    end
  endtask

  initial begin
    int          drops, adds;
    logic [8:0]  pick;
    logic [23:0] sample, lead;
    @(negedge clk);

    // HOLD WITH NO TRANSITION
    restart();
    feed('0, 6);
    step_flush(2);
    expect_value("empty_words", selects.size(), 6);
    expect_value("empty_select", selects[5], 1);

    // TIE KEEPS THE HELD BOUNDARY
    restart();
    feed(CLASS2, 4);
    feed(SPLIT, 6);
    step_flush(2);
    expect_value("before_tie_select", selects[2], 0);
    expect_value("tie_held_select", selects[8], 0);

    // TIE WITHOUT THE HELD BOUNDARY GOES TO THE LOWEST
    restart();
    feed(CLASS1, 4);
    feed(SPLIT, 6);
    step_flush(2);
    expect_value("before_tie_select", selects[2], 2);
    expect_value("tie_lowest_select", selects[8], 1);

    // WRAPS GIVE 7 AND 9 BITS
    restart();
    feed(CLASS1, 4);
    feed(CLASS2, 4);
    // Steps at sample 0 but not 1 or 2, so the carried bit differs from both samples it could be mixed with.
    feed((CLASS1 & ~24'h2) | 24'h1, 1);
    feed(CLASS1, 3);
    step_flush(2);
    expect_value("words", selects.size(), 12);
    for (int n = 1; n < 12; n++) begin
      pick   = picks[n];
      sample = fed[n];
      lead   = fed[n-1];
      if (selects[n-1] == 2 && selects[n] == 0) begin
        expect_value("drop_count", counts[n], 7);
        for (int b = 0; b < 7; b++) expect_value("drop_bit", pick[b], sample[3*b+3]);
      end else if (selects[n-1] == 0 && selects[n] == 2) begin
        expect_value("add_count", counts[n], 9);
        expect_value("add_first_bit", pick[0], lead[23]);
        for (int b = 0; b < 8; b++) expect_value("add_bit", pick[b+1], sample[3*b+2]);
      end else begin
        expect_value("plain_count", counts[n], 8);
      end
    end
    drops = 0;
    adds = 0;
    foreach (counts[n]) begin
      if (counts[n] == 7) drops++;
      if (counts[n] == 9) adds++;
    end
    expect_value("drops", drops, 1);
    expect_value("adds", adds, 1);

    // LAST WORD DECIDED FROM THE PREVIOUS AND CURRENT WORDS
    restart();
    feed(CLASS1, 4);
    feed(CLASS0, 2);
    step_flush(2);
    expect_value("flushed_words", selects.size(), 6);
    expect_value("last_select", selects[5], 1);

    // Five transitions at position 0 lose to the previous word's eight at position 1, but would win
    // if the last word's own tally stood in for the missing next word.
    restart();
    feed(CLASS1, 3);
    feed(FIVE0, 1);
    step_flush(2);
    expect_value("flushed_words", selects.size(), 4);
    expect_value("last_own_tally_select", selects[3], 2);

    // HOLD AFTER A MOVE
    restart();
    feed(CLASS2, 4);
    feed('0, 6);
    step_flush(2);
    expect_value("moved_select", selects[2], 0);
    expect_value("silent_hold_select", selects[9], 0);

    // LOOK-AHEAD
    // Word 5 and its previous word are silent, so only the next word can move it.
    restart();
    feed(CLASS1, 4);
    feed('0, 2);
    feed(CLASS0, 4);
    step_flush(2);
    expect_value("before_look_ahead_select", selects[4], 2);
    expect_value("look_ahead_select", selects[5], 1);

    // THREE-WORD WINDOW
    // One transition at position 0 between words with eight at position 1 moves nothing.
    restart();
    feed(CLASS1, 4);
    feed(WEAK0, 1);
    feed(CLASS1, 4);
    step_flush(2);
    expect_value("window_select", selects[4], 2);

    // The previous word outweighs the middle one when the next word is silent.
    restart();
    feed(CLASS1, 4);
    feed(FIVE0, 1);
    feed('0, 3);
    step_flush(2);
    expect_value("previous_word_select", selects[4], 2);

    // CROSS-WORD EDGE
    // The only transition of each word is between the previous word's last sample and its first.
    restart();
    feed(CLASS2, 4);
    feed(CROSS, 5);
    step_flush(2);
    expect_value("before_cross_select", selects[2], 0);
    expect_value("cross_edge_select", selects[8], 1);

    // STEP ACROSS A READ GAP FROM A TIE
    // The edge sits on sample 1, between boundary positions 1 and 2, and the selection is held at 2 by
    // the held boundary. After the gap it sits on sample 2, a tie of positions 2 and 0 that the tie rule
    // gives to 0, so the selection reads 1. Taken from the selections alone that is one sample earlier;
    // the estimate puts it one sample later, across the slot. The burst's tally moved by more than 7/8
    // of a sample, so its last word is flagged.
    restart();
    feed(CLASS1, 4);
    step_flush(2);
    feed(split_mask(1, 4, 2), 4);
    step_flush(2);
    expect_value("tie_before_select", selects[7], 2);
    expect_value("tie_before_moved", moves[7], 0);
    feed(split_mask(2, 4, 0), 4);
    step_flush(2);
    expect_value("tie_gap_select", selects[8], 1);
    expect_value("tie_gap_step", steps[8], 1);
    expect_value("tie_gap_first_moved", moves[8], 0);
    expect_value("tie_gap_moved", moves[11], 1);

    // The same step the other way: from the tie at sample 1 held at selection 2 to a tie at sample 0,
    // of positions 0 and 1, where the held position 1 keeps selection 2. The sample stays in its bit, so
    // there is no wrap, and the burst is flagged.
    restart();
    feed(CLASS1, 4);
    step_flush(2);
    feed(split_mask(1, 4, 2), 4);
    step_flush(2);
    feed(split_mask(1, 4, 0), 4);
    step_flush(2);
    expect_value("tie_down_select", selects[8], 2);
    expect_value("tie_down_step", steps[8], 0);
    expect_value("tie_down_moved", moves[11], 1);

    // A move of 6/8 sample across the gap, from selection 2 to 0, is a wrap one slot later and is not
    // flagged.
    restart();
    feed(CLASS1, 4);
    step_flush(2);
    feed(split_mask(1, 2, 2), 4);
    step_flush(2);
    expect_value("short_gap_select", selects[4], 0);
    expect_value("short_gap_step", steps[4], 1);
    for (int n = 4; n < 8; n++) expect_value("short_gap_moved", moves[n], 0);

    // A window move of 11/8 across the gap may have gone the other way round the UI, so the first word
    // is flagged at once.
    restart();
    feed(split_mask(1, 5, 0), 4);
    step_flush(2);
    feed(CLASS2, 4);
    step_flush(2);
    expect_value("unsure_select", selects[4], 0);
    expect_value("unsure_step", steps[4], 1);
    expect_value("unsure_moved", moves[4], 1);

    // A THIN WINDOW HOLDS
    // After the burst end a single stray transition at position 1 is the window's only one. It moves
    // neither the selection nor the edge estimate, so the next burst finds no move.
    restart();
    feed(CLASS2, 4);
    feed('0, 1);
    feed(24'h000010, 1);
    feed('0, 2);
    step_flush(2);
    for (int n = 4; n < 8; n++) expect_value("thin_select", selects[n], 0);
    feed(CLASS2, 4);
    step_flush(2);
    expect_value("thin_gap_step", steps[8], 0);
    expect_value("thin_gap_moved", moves[8], 0);

    // TIE HELD OVER READ GAPS
    // The edge stays on sample 1 while the split between positions 1 and 2 turns from 6:2 to 2:6 and
    // back burst by burst. The selection flips, each flip is a wrap one slot either way, no burst is
    // flagged, and the wraps cancel.
    restart();
    feed(split_mask(1, 4, 2), 4);
    step_flush(2);
    for (int n = 0; n < 12; n++) begin
      feed(n % 2 ? split_mask(1, 6, 2) : split_mask(1, 2, 2), 4);
      step_flush(2);
    end
    drops = 0;
    adds = 0;
    for (int n = 4; n < 52; n++) begin
      if (moves[n]) drops = drops + 100;
      if (n % 4 == 0) adds += steps[n];
    end
    expect_value("tie_hold_flagged", drops, 0);
    expect_value("tie_hold_net_step", adds, 0);
    expect_value("tie_hold_select_even", selects[4], 0);
    expect_value("tie_hold_select_odd", selects[8], 2);

    // BURST POSITION AND TALLY
    restart();
    for (int n = 0; n < 4; n++) begin
      position = 2'(n);
      feed(CLASS1, 1);
      if (n == 1) expect_value("word_tally", word_tally, 12'h080);
    end
    position = '0;
    step_flush(2);
    expect_value("positioned_words", selects.size(), 4);
    for (int n = 0; n < 4; n++) expect_value("bits_position", positions[n], n);

    $display("picker_failures = %0d", failures);
    if (failures != 0) $fatal(1, "vp_picker failed %0d checks", failures);
    $finish;
  end

endmodule
