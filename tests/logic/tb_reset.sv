`timescale 1ps/1ps

module tb_reset;

  logic        ctl_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        rclk = 1'b0;
  logic [95:0] samples = '0;
  logic [1:0]  lock_early = '0;
  logic [1:0]  duty_late = '0;
  logic        read_issue = 1'b0;
  logic [7:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_write = 1'b0;

  logic        gate_close, gate_open, strobe_rst, train_read_req, rd_valid, train_done, train_error;
  logic [2:0]  ctle_code;
  logic [6:0]  dly_code;
  logic [4:0]  duty_code;
  logic [3:0]  gate_fine, train_code;
  logic [63:0] rd_data;
  logic [7:0]  rd_error;
  logic [31:0] reg_rdata;

  vp_byte dut (.*);

  always #4000 ctl_clk = ~ctl_clk;

  // UNKNOWN OUTPUT BITS
  // Bits are tested one at a time, because Icarus can report a wide vector of known bits as unknown.
  int unknowns = 0;
  int checks = 0;

  task automatic count_unknown(string name, logic [127:0] value, int width);
    int found;
    found = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        found++;
    if (found != 0)
      $display("unknown: %0d bits of %s at %0t ps", found, name, $time);
    unknowns += found;
  endtask

  task automatic check_outputs();
    checks++;
    count_unknown("gate_close", gate_close, 1);
    count_unknown("gate_open", gate_open, 1);
    count_unknown("strobe_rst", strobe_rst, 1);
    count_unknown("train_read_req", train_read_req, 1);
    count_unknown("rd_valid", rd_valid, 1);
    count_unknown("train_done", train_done, 1);
    count_unknown("train_error", train_error, 1);
    count_unknown("ctle_code", ctle_code, 3);
    count_unknown("dly_code", dly_code, 7);
    count_unknown("duty_code", duty_code, 5);
    count_unknown("gate_fine", gate_fine, 4);
    count_unknown("train_code", train_code, 4);
    count_unknown("rd_data", rd_data, 64);
    count_unknown("rd_error", rd_error, 8);
    // Every register address, read in the same cycle.
    for (int address = 0; address < 256; address++) begin
      reg_addr = 8'(address);
      #1;
      count_unknown($sformatf("reg_rdata at %0d", address), reg_rdata, 32);
    end
    reg_addr = '0;
  endtask

  initial begin
    // Reset is asserted by an edge, as the asynchronous reset of every register needs one.
    #1000 rst_n = 1'b0;
    repeat (4) @(negedge ctl_clk);
    check_outputs();

    @(negedge ctl_clk);
    rst_n = 1'b1;
    check_outputs();
    for (int cycles = 1; cycles <= 20; cycles++) begin
      @(negedge ctl_clk);
      if (cycles == 1 || cycles == 2 || cycles == 5 || cycles == 20)
        check_outputs();
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
