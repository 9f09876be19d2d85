// Opens the strobe gate after each read and holds the strobe domain in reset between bursts.
module vp_gate
  import vp_base_pkg::*;
(
  input  logic       clk,             // ctl_clk
  input  logic       rst_n,
  input  logic       read_issue,
  input  logic [3:0] gate_cycle,      // cycles from the read_issue edge, at least GATE_CYCLE_MIN
  input  logic       burst_end,       // the burst's last word left the sample FIFO
  output logic       gate_open,       // one-cycle pulse
  output logic       strobe_rst,
  output logic       timeout          // pulse, no last word within BURST_WINDOW cycles of gate_open
);

  logic [15:0] issued;                // issued[k]: read_issue k+1 cycles ago
  logic        arm, open_now;
  logic        active;                // from the arming cycle to the end of the burst
  logic [4:0]  waited;

  // strobe_rst falls one cycle ahead of gate_open, so div2 is out of reset before the gate latch sets.
  assign arm      = gate_cycle <= 4'd1 ? read_issue : issued[gate_cycle - 4'd2];
  assign open_now = gate_cycle == 4'd0 ? read_issue : issued[gate_cycle - 4'd1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issued     <= '0;
      gate_open  <= 1'b0;
      strobe_rst <= 1'b1;
      active     <= 1'b0;
      waited     <= '0;
      timeout    <= 1'b0;
    end else begin
      issued    <= {issued[14:0], read_issue};
      gate_open <= open_now;
      timeout   <= 1'b0;

      if (active) begin
        if (burst_end) begin
          active     <= 1'b0;
          strobe_rst <= 1'b1;
        end else if (gate_open || waited != '0) begin
          waited <= waited + 5'd1;
          if (waited == 5'(BURST_WINDOW)) begin
            active     <= 1'b0;
            strobe_rst <= 1'b1;
            timeout    <= 1'b1;
          end
        end
      end else if (arm) begin
        active     <= 1'b1;
        strobe_rst <= 1'b0;
        waited     <= '0;
      end
    end
  end

endmodule
