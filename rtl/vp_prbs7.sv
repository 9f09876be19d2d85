// PRBS7 (x^7 + x^6 + 1) byte generator and self-synchronising checker.
module vp_prbs7 (
  input  logic        clk,          // ctl_clk
  input  logic        rst_n,
  input  logic        clear,        // restarts the checker and its count
  input  logic        gen_enable,
  output logic [7:0]  gen_data,     // gen_data[0] earliest
  input  logic [7:0]  check_data,   // check_data[0] earliest
  input  logic        check_valid,
  output logic        sync,         // sticky after 32 good bits in a row
  output logic [15:0] errors        // bad bits after sync, saturating
);

  // GENERATOR
  logic [6:0] state, state_next;   // state[0] newest bit
  logic [7:0] gen_bits;

  always_comb begin
    logic [6:0] shift;
    shift = state;
    for (int i = 0; i < 8; i++) begin
      gen_bits[i] = shift[5] ^ shift[6];
      shift       = {shift[5:0], gen_bits[i]};
    end
    state_next = shift;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= 7'h7f;
      gen_data <= '0;
    end else if (gen_enable) begin
      state    <= state_next;
      gen_data <= gen_bits;
    end
  end

  // CHECKER
  // Every bit is predicted from the received bits n-6 and n-7, so no seed is needed. That rule alone
  // accepts an all-zero input, so a history of seven zeros, which PRBS7 never holds, also counts as bad.
  // The eight bits of a beat are judged side by side, and the bad bits are added to the count a cycle
  // later, so neither the run nor the count is a chain through the beat.
  logic [6:0]  history, history_next;   // history[0] newest bit
  logic        primed, primed_next;     // seven bits are in the history
  logic [4:0]  run, run_next;
  logic        sync_next;
  logic [7:0]  counted, pending;        // bad bits after the sync point
  logic [3:0]  pending_count;
  logic [15:0] errors_sum;

  always_comb begin
    logic [14:0] line;                  // history oldest first, then the beat
    logic [7:0]  checked, good, bad, set;
    logic [3:0]  trailing;
    logic        seen, clean;

    for (int j = 0; j < 7; j++)
      line[j] = history[6-j];
    line[14:7] = check_data;

    for (int i = 0; i < 8; i++) begin
      checked[i] = check_valid && (primed || i == 7);
      bad[i]     = checked[i] && (line[7+i] != (line[1+i] ^ line[i]) || line[i +: 7] == 7'd0);
      good[i]    = checked[i] && !bad[i];
    end

    // With no bad bit before it, bit i is the (i+1)th checked bit of the beat, so the run ends there
    // when run + i reaches 31. The count takes the bad bits after the sync point.
    seen  = sync;
    clean = 1'b1;
    for (int i = 0; i < 8; i++) begin
      set[i]     = good[i] && clean && 6'(run) + 6'(primed ? i : 0) >= 6'd31;
      counted[i] = bad[i] && seen;
      seen       = seen || set[i];
      clean      = clean && !bad[i];
    end
    sync_next = sync || set != '0;

    trailing = '0;
    for (int i = 0; i < 8; i++)
      if (good[i] && bad >> i == '0)
        trailing = trailing + 4'd1;
    if (bad != '0)
      run_next = 5'(trailing);
    else if (!check_valid)
      run_next = run;
    else if (!primed)
      run_next = (run == 5'd31) ? run : run + 5'd1;
    else
      run_next = (run > 5'd23) ? 5'd31 : run + 5'd8;

    primed_next  = primed || check_valid;
    history_next = check_valid ? {line[8], line[9], line[10], line[11], line[12], line[13], line[14]}
                               : history;

    pending_count = '0;
    for (int i = 0; i < 8; i++)
      pending_count = pending_count + 4'(pending[i]);
    // The count can only pass 16'hffff from 16'hfff8 up, so saturation is decided on the low bits.
    errors_sum = errors + 16'(pending_count);
    if (errors[15:3] == '1 && 4'(errors[2:0]) + pending_count > 4'd7)
      errors_sum = 16'hffff;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      primed  <= 1'b0;
      run     <= '0;
      sync    <= 1'b0;
      pending <= '0;
      errors  <= '0;
    end else if (clear) begin
      history <= '0;
      primed  <= 1'b0;
      run     <= '0;
      sync    <= 1'b0;
      pending <= '0;
      errors  <= '0;
    end else begin
      history <= history_next;
      primed  <= primed_next;
      run     <= run_next;
      sync    <= sync_next;
      pending <= counted;
      errors  <= errors_sum;
    end
  end

endmodule
