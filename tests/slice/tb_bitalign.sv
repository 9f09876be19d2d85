`timescale 1ps/1ps

module tb_bitalign;

  import vp_base_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [8:0]  bits = '0;
  logic [3:0]  bit_count = 4'd8;
  logic        bits_valid = 1'b0;
  logic [1:0]  bits_position = '0;
  logic [1:0]  select = 2'd1;        // the picker's selection, from which the bench makes slot_step
  logic [1:0]  last_select = 2'd1;
  logic signed [1:0] slot_step = '0;
  logic        moved = 1'b0;
  logic        align_enable = 1'b0;
  logic        clear = 1'b0;
  logic [15:0] data;
  logic        data_valid;
  logic        data_flag;
  logic        align_match;
  logic signed [6:0] offset;
  logic        retrain;
  int          failures = 0;

  vp_bitalign dut (.*);

  always #4000 clk = ~clk;

  logic [15:0] last_data;
  logic        last_flag, last_match;
  int          bursts_out = 0;

  always @(posedge clk)
    if (data_valid) begin
      last_data  = data;
      last_flag  = data_flag;
      last_match = align_match;
      bursts_out++;
    end

  task automatic expect_value(string name, int actual, int wanted);
    if (actual != wanted) begin
      $display("FAIL %s = %0d, expected %0d", name, actual, wanted);
      failures++;
    end
  endtask

  task automatic restart();
    rst_n = 1'b0;
    #1;
    if ((^{data, data_valid, data_flag, align_match, offset, retrain}) === 1'bx) begin
      $display("FAIL outputs unknown in reset");
      failures++;
    end
    @(negedge clk);
    rst_n = 1'b1;
    bursts_out = 0;
    last_select = 2'd1;
  endtask

  // One picked word, bits[0] earliest. The slot step is the picker's for an edge that moved the short
  // way: a wrap of the selection, unless step gives the step (99 leaves it to the selection).
  task automatic word(int position, logic [1:0] picked_select, logic [8:0] value, int count, int step = 99,
                      bit far = 1'b0);
    bits_position = 2'(position);
    select        = picked_select;
    if (step != 99)
      slot_step = 2'(step);
    else if (count == 7 || (position == 0 && last_select == 2'd2 && picked_select == 2'd0))
      slot_step = 2'sd1;
    else if (count == 9 || (position == 0 && last_select == 2'd0 && picked_select == 2'd2))
      slot_step = -2'sd1;
    else
      slot_step = 2'sd0;
    moved         = far;
    last_select   = picked_select;
    bits          = value | (9'h1ff << count);   // bits above count are set, the aligner must mask them
    bit_count     = 4'(count);
    bits_valid    = 1'b1;
    @(negedge clk);
    bits_valid = 1'b0;
    moved      = 1'b0;
    @(negedge clk);
  endtask

  // The data, its flags and the offset that a pattern sets come a cycle after the burst's last word.
  task automatic settle();
    @(negedge clk);
  endtask

  // A burst of four 8-bit words from a 32-bit picked stream.
  // far flags the first word's move as unsure, far_last the burst's move at its last word.
  task automatic burst(logic [31:0] stream, logic [1:0] picked_select, int step = 99, bit far = 1'b0,
                       bit far_last = 1'b0);
    word(0, picked_select, 9'(stream[0 +: 8]), 8, step, far);
    for (int n = 1; n < 3; n++) word(n, picked_select, 9'(stream[8*n +: 8]), 8);
    word(3, picked_select, 9'(stream[24 +: 8]), 8, 99, far_last);
  endtask

  localparam logic [15:0] DATA_A = 16'hb35d;
  localparam logic [15:0] DATA_B = 16'h6e91;

  initial begin
    logic [33:0] stream;
    @(negedge clk);

    // PLAIN BURSTS AT THE RESET OFFSET
    restart();
    burst(32'(DATA_A) << 8, 2'd1);
    settle();
    expect_value("plain_bursts", bursts_out, 1);
    expect_value("plain_data", last_data, DATA_A);
    expect_value("plain_flag", last_flag, 0);
    expect_value("plain_offset", offset, 8);

    // WRAP WITHIN A BURST
    // Selection 2 to 0 in word 2 gives 7 bits there. Data bit 0 stays at burst bit 8, and the next
    // burst finds it one bit later.
    restart();
    stream = 34'(DATA_A) << 8;
    word(0, 2'd2, 9'(stream[0 +: 8]), 8);
    word(1, 2'd2, 9'(stream[8 +: 8]), 8);
    word(2, 2'd0, 9'(stream[16 +: 7]), 7);
    word(3, 2'd0, 9'(stream[23 +: 8]), 8);
    settle();
    expect_value("inside_wrap_data", last_data, DATA_A);
    expect_value("inside_wrap_offset", offset, 9);
    burst(32'(DATA_B) << 9, 2'd0);
    settle();
    expect_value("after_inside_wrap_data", last_data, DATA_B);
    expect_value("after_inside_wrap_flag", last_flag, 0);

    // WRAP BETWEEN BURSTS, LATER
    restart();
    burst(32'(DATA_A) << 8, 2'd2);
    burst(32'(DATA_B) << 9, 2'd0);
    settle();
    expect_value("between_later_data", last_data, DATA_B);
    expect_value("between_later_offset", offset, 9);

    // WRAP BETWEEN BURSTS, EARLIER
    restart();
    burst(32'(DATA_A) << 8, 2'd0);
    burst(32'(DATA_B) << 7, 2'd2);
    settle();
    expect_value("between_earlier_data", last_data, DATA_B);
    expect_value("between_earlier_offset", offset, 7);

    // WRAP WITHIN A BURST, EARLIER
    // Selection 0 to 2 in word 1 gives 9 bits there, the skipped bit first.
    restart();
    stream = 34'(DATA_A) << 8;
    word(0, 2'd0, 9'(stream[0 +: 8]), 8);
    word(1, 2'd2, 9'(stream[8 +: 9]), 9);
    word(2, 2'd2, 9'(stream[17 +: 8]), 8);
    word(3, 2'd2, 9'(stream[25 +: 8]), 8);
    settle();
    expect_value("inside_earlier_data", last_data, DATA_A);
    expect_value("inside_earlier_offset", offset, 7);

    // OFFSET LEAVING THE GUARD SAMPLES
    // Seven later wraps between bursts bring data bit 0 to burst bit 15, past OFFSET_MAX.
    restart();
    for (int n = 0; n < 7; n++) begin
      burst(32'(DATA_A) << (8 + n), 2'd2);
      burst(32'(DATA_A) << (9 + n), 2'd0);
      burst(32'(DATA_A) << (9 + n), 2'd1);
    end
    settle();
    expect_value("guard_offset", offset, 15);
    expect_value("guard_flag", last_flag, 1);
    expect_value("guard_retrain", retrain, 1);
    burst(32'(DATA_A) << 15, 2'd0);
    burst(32'(DATA_A) << 14, 2'd2);
    settle();
    expect_value("guard_back_flag", last_flag, 0);
    expect_value("guard_retrain_sticky", retrain, 1);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    expect_value("guard_retrain_cleared", retrain, 0);

    // SLOT STEP FROM THE EDGE ESTIMATE
    // The selection reads 1 both times, but the picker's estimate put the move one slot later.
    restart();
    burst(32'(DATA_A) << 8, 2'd1);
    burst(32'(DATA_B) << 9, 2'd1, 1);
    settle();
    expect_value("estimate_later_data", last_data, DATA_B);
    expect_value("estimate_later_offset", offset, 9);
    expect_value("estimate_later_flag", last_flag, 0);
    // Selection 0 to 2 that the estimate reads as two samples later stays in its slot.
    restart();
    burst(32'(DATA_A) << 8, 2'd0);
    burst(32'(DATA_B) << 8, 2'd2, 0);
    settle();
    expect_value("estimate_stay_data", last_data, DATA_B);
    expect_value("estimate_stay_offset", offset, 8);

    // EDGE MOVED TOO FAR ACROSS THE GAP
    // The burst is flagged and retrain set, and the next burst is good again.
    restart();
    burst(32'(DATA_A) << 8, 2'd1);
    burst(32'(DATA_B) << 8, 2'd1, 99, 1'b1);
    settle();
    expect_value("moved_flag", last_flag, 1);
    expect_value("moved_retrain", retrain, 1);
    burst(32'(DATA_A) << 8, 2'd1);
    settle();
    expect_value("after_moved_flag", last_flag, 0);
    expect_value("after_moved_data", last_data, DATA_A);
    expect_value("moved_retrain_sticky", retrain, 1);
    // The burst's own tally moved too far, which the picker gives with its last word.
    restart();
    burst(32'(DATA_A) << 8, 2'd1);
    burst(32'(DATA_B) << 8, 2'd1, 99, 1'b0, 1'b1);
    settle();
    expect_value("moved_last_flag", last_flag, 1);
    expect_value("moved_last_retrain", retrain, 1);
    // A move given with a middle word is not the burst's and is left alone.
    restart();
    burst(32'(DATA_A) << 8, 2'd1);
    word(0, 2'd1, 9'(DATA_B << 8), 8);
    word(1, 2'd1, 9'(DATA_B), 8, 99, 1'b1);
    word(2, 2'd1, 9'(DATA_B >> 8), 8);
    word(3, 2'd1, 9'h00, 8);
    settle();
    expect_value("moved_middle_flag", last_flag, 0);
    expect_value("moved_middle_retrain", retrain, 0);
    // Not during word alignment, which clears retrain.
    restart();
    align_enable = 1'b1;
    burst(32'(TRAIN_PATTERN) << 8, 2'd1, 99, 1'b1);
    align_enable = 1'b0;
    settle();
    expect_value("moved_align_retrain", retrain, 0);

    // BURST CUT SHORT
    restart();
    for (int n = 0; n < 3; n++) word(n, 2'd1, 9'hff, 8);
    settle();
    expect_value("cut_pending", bursts_out, 0);
    burst(32'(DATA_A) << 8, 2'd1);
    settle();
    expect_value("cut_bursts", bursts_out, 2);
    expect_value("cut_last_data", last_data, DATA_A);

    restart();
    for (int n = 0; n < 3; n++) word(n, 2'd1, 9'hff, 8);
    word(0, 2'd1, 9'h00, 8);
    settle();
    expect_value("cut_flag", last_flag, 1);

    // WORDS OUT OF ORDER
    restart();
    word(0, 2'd1, 9'h00, 8);
    word(2, 2'd1, 9'h00, 8);
    word(3, 2'd1, 9'h00, 8);
    settle();
    expect_value("order_flag", last_flag, 1);

    // WORD ALIGNMENT
    // The pattern sits at burst bit 11 while the offset is 8, and the later wrap in word 3 is kept.
    restart();
    align_enable = 1'b1;
    stream = 34'(TRAIN_PATTERN) << 11;
    word(0, 2'd2, 9'(stream[0 +: 8]), 8);
    word(1, 2'd2, 9'(stream[8 +: 8]), 8);
    word(2, 2'd2, 9'(stream[16 +: 8]), 8);
    word(3, 2'd0, 9'(stream[24 +: 7]), 7);
    align_enable = 1'b0;
    settle();
    expect_value("align_match", last_match, 1);
    expect_value("align_offset", offset, 12);
    burst(32'(DATA_B) << 12, 2'd0);
    settle();
    expect_value("aligned_data", last_data, DATA_B);

    restart();
    align_enable = 1'b1;
    burst('0, 2'd1);
    align_enable = 1'b0;
    settle();
    expect_value("dead_match", last_match, 0);
    expect_value("dead_offset", offset, 8);

    $display("bitalign_failures = %0d", failures);
    if (failures != 0) $fatal(1, "vp_bitalign failed %0d checks", failures);
    $finish;
  end

endmodule
