`timescale 1ps/1ps

module tb_bitfifo;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [8:0] bits = '0;
  logic [3:0] bit_count = 4'd8;
  logic       bits_valid = 1'b0;
  logic [7:0] data;
  logic       data_valid;
  logic       overflow;
  int         failures = 0;

  vp_bitfifo dut (.*);

  always #4000 clk = ~clk;

  bit sent[$];
  bit received[$];

  always @(posedge clk)
    if (data_valid)
      for (int i = 0; i < 8; i++) received.push_back(data[i]);

  task automatic restart();
    rst_n = 1'b0;
    #1;
    if ((^{data, data_valid, overflow}) === 1'bx) begin
      $display("FAIL outputs unknown in reset");
      failures++;
    end
    @(negedge clk);
    rst_n = 1'b1;
    sent.delete();
    received.delete();
  endtask

  task automatic push(int count);
    logic [8:0] value;
    value = 9'($urandom);
    for (int i = 0; i < count; i++) sent.push_back(value[i]);
    bits       = value;   // bits above count are left set, the FIFO must mask them
    bit_count  = 4'(count);
    bits_valid = 1'b1;
    @(negedge clk);
    bits_valid = 1'b0;
  endtask

  task automatic expect_value(string name, int actual, int wanted);
    if (actual != wanted) begin
      $display("FAIL %s = %0d, expected %0d", name, actual, wanted);
      failures++;
    end
  endtask

  initial begin
    int seed;
    seed = 7;
    void'($urandom(seed));
    @(negedge clk);

    // ORDER ACROSS SLIPS
    restart();
    for (int n = 0; n < 60; n++) push(n % 10 == 3 ? 9 : n % 10 == 7 ? 7 : 8);
    repeat (4) @(negedge clk);
    expect_value("bits_out", received.size(), sent.size() / 8 * 8);
    for (int i = 0; i < received.size(); i++)
      if (received[i] != sent[i]) begin
        $display("FAIL bit %0d out of order", i);
        failures++;
        break;
      end
    expect_value("overflow_balanced", overflow, 0);

    // OVERFLOW AFTER 24 EXTRA BITS
    restart();
    repeat (24) push(9);
    expect_value("overflow_24", overflow, 0);
    push(9);
    @(negedge clk);
    expect_value("overflow_25", overflow, 1);

    $display("bitfifo_failures = %0d", failures);
    if (failures != 0) $fatal(1, "vp_bitfifo failed %0d checks", failures);
    $finish;
  end

endmodule
