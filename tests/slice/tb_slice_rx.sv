`timescale 1ps/1ps

module tb_slice_rx;

  localparam int RCLK_HALF = 2000;   // 250 MHz rclk, ctl_clk is rclk/2

  logic        rclk = 1'b0;
  logic        ctl_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        flush = 1'b0;
  logic [11:0] samples = '0;

  logic        word_valid;
  logic [8:0]  pick_bits;
  logic [3:0]  pick_count;
  logic        pick_valid;
  logic [1:0]  select;
  logic [7:0]  data;
  logic        data_valid;
  logic        overflow;
  logic signed [7:0] slip_offset;
  logic        sync;
  logic [15:0] errors;

  vp_slice_rx dut (.*);

  // CLOCKS
  // ctl_clk toggles in the same process as rclk, so both domains see one timebase and no delta race.
  initial forever begin
    #RCLK_HALF rclk = 1'b1;
    ctl_clk = ~ctl_clk;
    #RCLK_HALF rclk = 1'b0;
  end

  // FILES
  string sample_path, bits_path, select_path;
  int    sample_fd, bits_fd, select_fd;

  initial begin
    if (!$value$plusargs("samples=%s", sample_path)) $fatal(1, "no +samples=FILE given");
    if (!$value$plusargs("bits=%s", bits_path))      $fatal(1, "no +bits=FILE given");
    if (!$value$plusargs("select=%s", select_path))  $fatal(1, "no +select=FILE given");
    sample_fd = $fopen(sample_path, "r");
    if (sample_fd == 0) $fatal(1, "cannot open sample file %s", sample_path);
    bits_fd = $fopen(bits_path, "w");
    if (bits_fd == 0) $fatal(1, "cannot write %s", bits_path);
    select_fd = $fopen(select_path, "w");
    if (select_fd == 0) $fatal(1, "cannot write %s", select_path);
  end

  function automatic logic [11:0] parse_line(string text, int number);
    logic [11:0] value;
    while (text.len() > 0 && (text[text.len()-1] == "\n" || text[text.len()-1] == "\r"))
      text = text.substr(0, text.len() - 2);
    if (text.len() != 12)
      $fatal(1, "%s line %0d: %0d characters, 12 expected", sample_path, number, text.len());
    for (int i = 0; i < 12; i++) begin
      if (text[i] == "1")      value[i] = 1'b1;
      else if (text[i] == "0") value[i] = 1'b0;
      else $fatal(1, "%s line %0d: character '%s' is not 0 or 1", sample_path, number, text.substr(i, i));
    end
    return value;
  endfunction

  // STIMULUS
  int  lines = 0;
  int  taken = 0;
  bit  done = 1'b0;
  time first_capture;

  initial begin
    string text;
    // Assert reset by an edge, as the asynchronous reset of every register needs one.
    #1 rst_n = 1'b0;
    repeat (8) @(negedge rclk);
    // Release on the falling edge before a ctl_clk rise, so vp_word's first word lands on ctl_clk.
    if (ctl_clk !== 1'b0) @(negedge rclk);
    rst_n = 1'b1;
    first_capture = $time + RCLK_HALF;
    forever begin
      if ($fgets(text, sample_fd) == 0) break;
      if (text.len() > 0 && text[0] == "#") continue;
      lines++;
      samples = parse_line(text, lines);
      @(negedge rclk);
    end
    if (lines < 2) $fatal(1, "%s holds %0d lines, a word needs 2", sample_path, lines);
    if (lines % 2) $display("note: last line of %s is half a word and is dropped", sample_path);

    wait (taken == lines / 2);
    @(negedge rclk);
    flush = 1'b1;
    repeat (16) @(posedge ctl_clk);
    done = 1'b1;
  end

  // MONITORS
  int  ctl_edges = 0;
  int  words_out = 0;
  int  slips_short = 0;
  int  slips_long = 0;
  int  bits_out = 0;
  int  mismatches = 0;
  int  unknowns = 0;
  bit  expected[$];
  time first_check = 0;

  always @(posedge ctl_clk) begin
    // Icarus returns 1 from $isunknown on a wide concatenation of known bits, so the outputs are
    // reduced with xor instead, which gives x when any bit is x or z.
    if ((^{word_valid, pick_bits, pick_count, pick_valid, select, data, data_valid, overflow, slip_offset,
           sync, errors}) === 1'bx)
      unknowns++;

    if (rst_n) begin
      if (!flush && word_valid !== (ctl_edges > 0))
        $fatal(1, "ctl_clk edge %0d sees word_valid %b, the clocks are out of phase", ctl_edges, word_valid);
      ctl_edges++;
      if (word_valid && !flush) taken++;

      if (pick_valid) begin
        words_out++;
        $fwrite(select_fd, "%0d\n", select);
        if (pick_count == 4'd7) slips_short++;
        if (pick_count == 4'd9) slips_long++;
        for (int i = 0; i < pick_count; i++) expected.push_back(pick_bits[i]);
      end

      if (data_valid) begin
        if (first_check == 0) first_check = $time;
        for (int i = 0; i < 8; i++) begin
          if (expected.size() == 0 || expected.pop_front() !== data[i]) mismatches++;
          $fwrite(bits_fd, "%0d\n", data[i]);
        end
        bits_out += 8;
      end
    end
  end

  // REPORT
  initial begin
    wait (done);
    $fclose(bits_fd);
    $fclose(select_fd);
    $display("lines = %0d", lines);
    $display("words = %0d", words_out);
    $display("bits = %0d", bits_out);
    $display("slips_short = %0d", slips_short);
    $display("slips_long = %0d", slips_long);
    $display("bits_left = %0d", expected.size());
    $display("stream_mismatches = %0d", mismatches);
    $display("overflow = %0d", overflow);
    $display("slip_offset = %0d", slip_offset);
    $display("unknowns = %0d", unknowns);
    $display("checker_sync = %0d", sync);
    $display("checker_errors = %0d", errors);
    $display("latency_ns = %0.1f", (first_check - first_capture) / 1000.0);
    if (unknowns != 0) $fatal(1, "outputs unknown on %0d ctl_clk edges", unknowns);
    if (mismatches != 0) $fatal(1, "vp_bitfifo changed the picked bit stream in %0d places", mismatches);
    $finish;
  end

endmodule
