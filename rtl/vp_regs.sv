// Control and status registers of the byte lane on a simple register bus.
module vp_regs
  import vp_base_pkg::*;
(
  input  logic        clk,              // ctl_clk
  input  logic        rst_n,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  output logic [31:0] reg_rdata,        // of reg_addr, in the same cycle

  // CONTROL
  output logic        train_start,      // pulse, also in the first cycle after reset
  output logic        lock_enable,
  output logic        duty_enable,
  output logic        clear,            // pulse, clears error counts and sticky flags
  output logic        ctle_override,
  output logic        dly_override,
  output logic        duty_override,
  output logic        gate_override,
  output logic [2:0]  ctle_value,
  output logic [6:0]  dly_value,
  output logic [4:0]  duty_value,
  output logic [3:0]  gate_cycle_value,
  output logic [3:0]  gate_fine_value,

  // STATUS
  input  logic [2:0]  ctle_code,
  input  logic [6:0]  dly_code,
  input  logic [4:0]  duty_code,
  input  logic [3:0]  gate_cycle,
  input  logic [3:0]  gate_fine,
  input  logic [3:0]  train_state,
  input  logic        train_done,
  input  logic        train_busy,
  input  logic [3:0]  train_code,
  input  logic [7:0]  dq_mask,
  input  logic [7:0]  retrain,
  input  logic        byte_overflow,
  input  logic [10:0] train_cycles,
  input  logic [55:0] offsets,        // 7 bits per DQ, signed
  input  logic [15:0] selects,
  input  logic [7:0]  checker_sync,
  input  logic [7:0]  sample_overflow,
  input  logic [127:0] errors
);

  logic booted;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      booted           <= 1'b0;
      train_start      <= 1'b0;
      clear            <= 1'b0;
      lock_enable      <= 1'b1;
      duty_enable      <= 1'b1;
      ctle_override    <= 1'b0;
      dly_override     <= 1'b0;
      duty_override    <= 1'b0;
      gate_override    <= 1'b0;
      ctle_value       <= 3'd0;
      dly_value        <= 7'd64;
      duty_value       <= 5'd16;
      gate_cycle_value <= 4'd6;
      gate_fine_value  <= 4'd0;
    end else begin
      booted      <= 1'b1;
      train_start <= !booted;
      clear       <= 1'b0;
      if (reg_write)
        case (reg_addr)
          REG_CONTROL: begin
            train_start   <= reg_wdata[0];
            lock_enable   <= reg_wdata[1];
            duty_enable   <= reg_wdata[2];
            clear         <= reg_wdata[3];
            ctle_override <= reg_wdata[4];
            dly_override  <= reg_wdata[5];
            duty_override <= reg_wdata[6];
            gate_override <= reg_wdata[7];
          end
          REG_OVERRIDE: begin
            ctle_value <= reg_wdata[2:0];
            dly_value  <= reg_wdata[14:8];
            duty_value <= reg_wdata[20:16];
          end
          REG_GATE_SET: begin
            gate_fine_value  <= reg_wdata[3:0];
            gate_cycle_value <= reg_wdata[7:4];
          end
          default: ;
        endcase
    end
  end

  // READS
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      REG_CONTROL:  reg_rdata = {24'd0, gate_override, duty_override, dly_override, ctle_override,
                                 1'b0, duty_enable, lock_enable, 1'b0};
      REG_OVERRIDE: reg_rdata = {11'd0, duty_value, 1'b0, dly_value, 5'd0, ctle_value};
      REG_GATE_SET: reg_rdata = {24'd0, gate_cycle_value, gate_fine_value};
      REG_CODES:    reg_rdata = {gate_cycle, gate_fine, 3'd0, duty_code, 1'b0, dly_code,
                                 5'd0, ctle_code};
      REG_STATUS:   reg_rdata = {4'd0, retrain, dq_mask, train_code, train_busy, byte_overflow,
                                 train_code != ERR_NONE, train_done, train_state};
      REG_CYCLES:   reg_rdata = {21'd0, train_cycles};
      REG_OFFSETS0:
        for (int i = 0; i < 4; i++)
          reg_rdata[8*i +: 8] = {offsets[7*i + 6], offsets[7*i +: 7]};               // sign-extended
      REG_OFFSETS1:
        for (int i = 4; i < 8; i++)
          reg_rdata[8*(i - 4) +: 8] = {offsets[7*i + 6], offsets[7*i +: 7]};
      REG_PICKER:   reg_rdata = {sample_overflow, checker_sync, selects};
      default:
        if (reg_addr[7:3] == REG_ERRORS0[7:3])
          reg_rdata = {16'd0, errors[16*reg_addr[2:0] +: 16]};
    endcase
  end

endmodule
