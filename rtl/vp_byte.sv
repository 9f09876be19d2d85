// Read-receive logic of one DQ byte: eight slices, sample FIFOs, training and registers.
module vp_byte
  import vp_base_pkg::*;
(
  input  logic        ctl_clk,
  input  logic        rst_n,            // asynchronous

  // STROBE DOMAIN
  input  logic        rclk,
  input  logic [95:0] samples,          // samples[12*i +: 12] for DQ i, [0] earliest
  input  logic [1:0]  lock_early,       // [0] earlier strobe cycle
  input  logic [1:0]  duty_late,
  output logic        gate_close,

  // ANALOG CONTROLS
  output logic [2:0]  ctle_code,
  output logic [6:0]  dly_code,
  output logic [4:0]  duty_code,
  output logic        gate_open,
  output logic [3:0]  gate_fine,
  output logic        strobe_rst,

  // CONTROLLER
  input  logic        read_issue,
  output logic        train_read_req,
  output logic [63:0] rd_data,          // rd_data[8*i +: 8] for DQ i, bit 0 earliest
  output logic        rd_valid,
  output logic [7:0]  rd_error,         // DQ i's byte of this beat is not usable
  output logic        train_done,
  output logic        train_error,
  output logic [3:0]  train_code,

  // REGISTER BUS
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  output logic [31:0] reg_rdata
);

  localparam int ENTRY = 34;            // late, early, position, samples
  localparam int WORD_ENTRY = 26;       // position, samples

  // RESET
  // Released on ctl_clk. rclk is stopped while strobe_rst is high, which it is from reset on.
  logic reset_sync, ctl_rst_n;

  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= 1'b0;
      ctl_rst_n  <= 1'b0;
    end else begin
      reset_sync <= 1'b1;
      ctl_rst_n  <= reset_sync;
    end
  end

  // STROBE DOMAIN AND SAMPLE FIFOS
  logic [7:0]             burst_end;
  logic [7:0][ENTRY-1:0]  head;
  logic [7:0][23:0]       head_word;
  logic [7:0]             empty, sample_overflow_rclk;
  logic                   take;

  for (genvar i = 0; i < 8; i++) begin : dq_rx
    logic [23:0] pair;
    logic [3:0]  pair_early, pair_late;
    logic        pair_write, pair_write_next;
    logic [1:0]  pair_position;

    vp_word word_stage (
      .rclk          (rclk),
      .rst_n         (ctl_rst_n),
      .strobe_rst    (strobe_rst),
      .samples       (samples[12*i +: 12]),
      .lock_early    (lock_early),
      .duty_late     (duty_late),
      .pair          (pair),
      .pair_early    (pair_early),
      .pair_late     (pair_late),
      .pair_write    (pair_write),
      .pair_write_next (pair_write_next),
      .pair_position (pair_position),
      .burst_end     (burst_end[i]),
      .word          (),
      .word_valid    ()
    );

    // Only DQ 0's FIFO carries the lock and duty decisions, which are the same for every DQ.
    if (i == 0) begin : with_decisions
      vp_sfifo #(.WIDTH(ENTRY), .DEPTH(SFIFO_DEPTH)) sample_fifo (
        .rst_n      (ctl_rst_n),
        .rclk       (rclk),
        .write      (pair_write),
        .write_next (pair_write_next),
        .write_data ({pair_late, pair_early, pair_position, pair}),
        .overflow   (sample_overflow_rclk[i]),
        .clk        (ctl_clk),
        .read       (take),
        .read_data  (head[i]),
        .empty      (empty[i])
      );
    end else begin : words_only
      vp_sfifo #(.WIDTH(WORD_ENTRY), .DEPTH(SFIFO_DEPTH)) sample_fifo (
        .rst_n      (ctl_rst_n),
        .rclk       (rclk),
        .write      (pair_write),
        .write_next (pair_write_next),
        .write_data ({pair_position, pair}),
        .overflow   (sample_overflow_rclk[i]),
        .clk        (ctl_clk),
        .read       (take),
        .read_data  (head[i][WORD_ENTRY-1:0]),
        .empty      (empty[i])
      );
      assign head[i][ENTRY-1:WORD_ENTRY] = '0;
    end

    assign head_word[i] = head[i][23:0];
  end

  assign gate_close = burst_end[0] | strobe_rst;

  // WORD FLOW INTO THE PICKERS
  // Every FIFO is written on the same rclk edges, so all eight are read together. A burst's last
  // word needs two picker steps without a word, which are inserted after word 3, before a word 0
  // that follows an unfinished burst, or after FLUSH_WAIT idle cycles.
  logic       head_valid, open_burst, flush_trigger, flush;
  logic [1:0] head_position, last_position, flushes_left;
  logic [3:0] idle;

  assign head_valid    = empty == '0;
  assign head_position = head[0][25:24];
  assign flush_trigger = open_burst && flushes_left == '0 && (last_position == 2'd3
                         || (head_valid && head_position == 2'd0) || idle == 4'(FLUSH_WAIT));
  assign flush         = flush_trigger || flushes_left != '0;
  assign take          = head_valid && !flush;

  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n) begin
      open_burst    <= 1'b0;
      last_position <= '0;
      flushes_left  <= '0;
      idle          <= '0;
    end else begin
      if (flush_trigger) begin
        open_burst   <= 1'b0;
        flushes_left <= 2'd1;
      end else if (flushes_left != '0)
        flushes_left <= flushes_left - 2'd1;
      if (take) begin
        open_burst    <= 1'b1;
        last_position <= head_position;
        idle          <= '0;
      end else if (open_burst && idle != 4'hf)
        idle <= idle + 4'd1;
    end
  end

  // The pickers and the training see each step a cycle later, from flops, because the FIFO's memory
  // read and the step decision leave no time for the transition counts behind them.
  logic [7:0][23:0] step_word;
  logic [1:0]       step_position;
  logic [3:0]       step_early, step_late;
  logic             step_take, step_flush;

  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n) begin
      step_word     <= '0;
      step_position <= '0;
      step_early    <= '0;
      step_late     <= '0;
      step_take     <= 1'b0;
      step_flush    <= 1'b0;
    end else begin
      step_take  <= take;
      step_flush <= flush;
      if (take) begin
        step_word     <= head_word;
        step_position <= head_position;
        step_early    <= head[0][29:26];
        step_late     <= head[0][33:30];
      end
    end
  end

  // SLICES
  logic [127:0]     burst_data;
  logic [7:0]       burst_valid, burst_flag, align_match, retrain, checker_sync;
  logic [55:0]      offsets;
  logic [15:0]      selects;
  logic [95:0]      tallies;
  logic [127:0]     errors;
  logic             align_enable, clear, train_start, train_busy;

  for (genvar i = 0; i < 8; i++) begin : dq_pick
    logic [8:0] bits;
    logic [3:0] bit_count;
    logic       bits_valid;
    logic [1:0] bits_position;
    logic signed [1:0] slot_step;
    logic       moved;

    vp_picker picker (
      .clk           (ctl_clk),
      .rst_n         (ctl_rst_n),
      .word          (step_word[i]),
      .word_valid    (step_take),
      .position      (step_position),
      .flush         (step_flush),
      .bits          (bits),
      .bit_count     (bit_count),
      .bits_valid    (bits_valid),
      .select        (selects[2*i +: 2]),
      .bits_position (bits_position),
      .word_tally    (tallies[12*i +: 12]),
      .slot_step     (slot_step),
      .moved         (moved)
    );

    vp_bitalign aligner (
      .clk           (ctl_clk),
      .rst_n         (ctl_rst_n),
      .bits          (bits),
      .bit_count     (bit_count),
      .bits_valid    (bits_valid),
      .bits_position (bits_position),
      .slot_step     (slot_step),
      .moved         (moved),
      .align_enable  (align_enable),
      .clear         (clear || train_start || align_enable),
      .data          (burst_data[16*i +: 16]),
      .data_valid    (burst_valid[i]),
      .data_flag     (burst_flag[i]),
      .align_match   (align_match[i]),
      .offset        (offsets[7*i +: 7]),
      .retrain       (retrain[i])
    );

    vp_prbs7 prbs (
      .clk         (ctl_clk),
      .rst_n       (ctl_rst_n),
      .clear       (clear),
      .gen_enable  (1'b0),
      .gen_data    (),
      .check_data  (rd_data[8*i +: 8]),
      .check_valid (rd_valid && !rd_error[i]),
      .sync        (checker_sync[i]),
      .errors      (errors[16*i +: 16])
    );
  end

  // BYTES
  logic [7:0] dq_mask;
  logic       byte_overflow;

  vp_bytefifo byte_fifo (
    .clk        (ctl_clk),
    .rst_n      (ctl_rst_n),
    .data       (burst_data),
    .data_valid (burst_valid),
    .data_flag  (burst_flag | dq_mask),
    .enable     (!train_busy),
    .rd_data    (rd_data),
    .rd_error   (rd_error),
    .rd_valid   (rd_valid),
    .overflow   (byte_overflow)
  );

  // GATE
  logic [3:0] gate_cycle, trained_cycle, trained_fine;
  logic       gate_timeout;

  vp_gate gate (
    .clk        (ctl_clk),
    .rst_n      (ctl_rst_n),
    .read_issue (read_issue),
    .gate_cycle (gate_cycle),
    .burst_end  (take && head_position == 2'd3),
    .gate_open  (gate_open),
    .strobe_rst (strobe_rst),
    .timeout    (gate_timeout)
  );

  // TRAINING AND LOOPS
  logic        lock_enable, duty_enable;
  logic [2:0]  trained_ctle;
  logic [6:0]  trained_dly;
  logic [4:0]  trained_duty;
  logic [3:0]  train_state;
  logic [10:0] train_cycles;

  vp_train train (
    .clk            (ctl_clk),
    .rst_n          (ctl_rst_n),
    .start          (train_start),
    .lock_enable    (lock_enable),
    .duty_enable    (duty_enable),
    .read_issue     (read_issue),
    .train_read_req (train_read_req),
    .word_taken     (step_take),
    .word_position  (step_position),
    .word_early     (step_early),
    .word_late      (step_late),
    .word_tally     (tallies),
    .gate_timeout   (gate_timeout),
    .align_valid    (burst_valid[0]),
    .align_match    (align_match),
    .align_enable   (align_enable),
    .gate_cycle     (trained_cycle),
    .gate_fine      (trained_fine),
    .dly_code       (trained_dly),
    .duty_code      (trained_duty),
    .ctle_code      (trained_ctle),
    .busy           (train_busy),
    .done           (train_done),
    .error_code     (train_code),
    .dq_mask        (dq_mask),
    .state          (train_state),
    .cycles         (train_cycles)
  );

  assign train_error = train_code != ERR_NONE;

  // REGISTERS AND OVERRIDES
  logic       ctle_override, dly_override, duty_override, gate_override;
  logic [2:0] ctle_value;
  logic [6:0] dly_value;
  logic [4:0] duty_value;
  logic [3:0] gate_cycle_value, gate_fine_value;
  logic [7:0] sample_overflow_sync1, sample_overflow;

  assign ctle_code  = ctle_override ? ctle_value : trained_ctle;
  assign dly_code   = dly_override ? dly_value : trained_dly;
  assign duty_code  = duty_override ? duty_value : trained_duty;
  assign gate_cycle = gate_override ? gate_cycle_value : trained_cycle;
  assign gate_fine  = gate_override ? gate_fine_value : trained_fine;

  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n) begin
      sample_overflow_sync1 <= '0;
      sample_overflow       <= '0;
    end else begin
      sample_overflow_sync1 <= sample_overflow_rclk;
      sample_overflow       <= sample_overflow_sync1;
    end
  end

  vp_regs regs (
    .clk              (ctl_clk),
    .rst_n            (ctl_rst_n),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_write        (reg_write),
    .reg_rdata        (reg_rdata),
    .train_start      (train_start),
    .lock_enable      (lock_enable),
    .duty_enable      (duty_enable),
    .clear            (clear),
    .ctle_override    (ctle_override),
    .dly_override     (dly_override),
    .duty_override    (duty_override),
    .gate_override    (gate_override),
    .ctle_value       (ctle_value),
    .dly_value        (dly_value),
    .duty_value       (duty_value),
    .gate_cycle_value (gate_cycle_value),
    .gate_fine_value  (gate_fine_value),
    .ctle_code        (ctle_code),
    .dly_code         (dly_code),
    .duty_code        (duty_code),
    .gate_cycle       (gate_cycle),
    .gate_fine        (gate_fine),
    .train_state      (train_state),
    .train_done       (train_done),
    .train_busy       (train_busy),
    .train_code       (train_code),
    .dq_mask          (dq_mask),
    .retrain          (retrain),
    .byte_overflow    (byte_overflow),
    .train_cycles     (train_cycles),
    .offsets          (offsets),
    .selects          (selects),
    .checker_sync     (checker_sync),
    .sample_overflow  (sample_overflow),
    .errors           (errors)
  );

endmodule
