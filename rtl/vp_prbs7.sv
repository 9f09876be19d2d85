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
  logic [6:0]  history, history_next;   // history[0] newest bit
  logic [2:0]  fill, fill_next;
  logic [4:0]  run, run_next;
  logic        sync_next;
  logic [3:0]  bad_count;
  logic        bad;
  logic [16:0] errors_sum;

  always_comb begin
    history_next = history;
    fill_next    = fill;
    run_next     = run;
    sync_next    = sync;
    bad_count    = '0;
    bad          = 1'b0;
    if (check_valid)
      for (int i = 0; i < 8; i++) begin
        if (fill_next == 3'd7) begin
          bad = (check_data[i] != (history_next[5] ^ history_next[6])) || history_next == 7'd0;
          if (bad) begin
            run_next = '0;
            if (sync_next)
              bad_count = bad_count + 4'd1;
          end else if (run_next == 5'd31) begin
            sync_next = 1'b1;
          end else begin
            run_next = run_next + 5'd1;
          end
        end else begin
          fill_next = fill_next + 3'd1;
        end
        history_next = {history_next[5:0], check_data[i]};
      end
    errors_sum = 17'(errors) + 17'(bad_count);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      fill    <= '0;
      run     <= '0;
      sync    <= 1'b0;
      errors  <= '0;
    end else if (clear) begin
      history <= '0;
      fill    <= '0;
      run     <= '0;
      sync    <= 1'b0;
      errors  <= '0;
    end else begin
      history <= history_next;
      fill    <= fill_next;
      run     <= run_next;
      sync    <= sync_next;
      errors  <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
    end
  end

endmodule
