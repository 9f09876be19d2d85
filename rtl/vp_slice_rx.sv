// One DQ from recorded samples to checked bytes, without the sample FIFO.
module vp_slice_rx #(
  // Bits the packer holds. The slice gives one byte a word clock, so a DQ whose bits come faster than
  // its samples keeps its net surplus there: 64 bits carry 55 net later slips before overflow. Net
  // earlier slips leave a word clock without a byte and have no limit.
  parameter int PACK_DEPTH = 64
) (
  input  logic        rclk,
  input  logic        ctl_clk,
  input  logic        rst_n,          // asynchronous, released synchronously to both clocks
  input  logic [11:0] samples,        // samples[0] earliest
  input  logic        flush,
  output logic        word_valid,
  output logic [8:0]  pick_bits,
  output logic [3:0]  pick_count,
  output logic        pick_valid,
  output logic [1:0]  select,
  output logic [7:0]  data,
  output logic        data_valid,
  output logic        overflow,       // sticky, the net later slip outgrew the packer and a word was dropped
  output logic signed [7:0] slip_offset,  // net slip, 9-bit words less 7-bit words, saturating
  output logic        sync,
  output logic [15:0] errors
);

  // The sample FIFO of the byte lane is left out here. ctl_clk must therefore be rclk/2 from the same
  // edges, rising on the rclk edge after each word, so every ctl_clk edge sees word_valid high.
  logic [23:0] word;

  vp_word #(.BURST(1'b0)) word_stage (
    .rclk          (rclk),
    .rst_n         (rst_n),
    .strobe_rst    (1'b0),
    .samples       (samples),
    .lock_early    (2'b00),
    .duty_late     (2'b00),
    .pair          (),
    .pair_early    (),
    .pair_late     (),
    .pair_write    (),
    .pair_position (),
    .burst_end     (),
    .word          (word),
    .word_valid    (word_valid)
  );

  vp_picker picker (
    .clk           (ctl_clk),
    .rst_n         (rst_n),
    .word          (word),
    .word_valid    (word_valid),
    .position      (2'd0),
    .flush         (flush),
    .bits          (pick_bits),
    .bit_count     (pick_count),
    .bits_valid    (pick_valid),
    .select        (select),
    .bits_position (),
    .word_tally    (),
    .slot_step     (),
    .moved         ()
  );

  // NET SLIP
  // Each wrap of the selection moves the stream by one bit against the words, and the packer carries
  // the bit. The count is the slice's word-alignment offset against its first word.
  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n)
      slip_offset <= '0;
    else if (pick_valid && pick_count == 4'd9 && slip_offset != 8'sd127)
      slip_offset <= slip_offset + 8'sd1;
    else if (pick_valid && pick_count == 4'd7 && slip_offset != -8'sd128)
      slip_offset <= slip_offset - 8'sd1;
  end

  vp_bitfifo #(.DEPTH(PACK_DEPTH)) bit_fifo (
    .clk        (ctl_clk),
    .rst_n      (rst_n),
    .bits       (pick_bits),
    .bit_count  (pick_count),
    .bits_valid (pick_valid),
    .data       (data),
    .data_valid (data_valid),
    .overflow   (overflow)
  );

  vp_prbs7 prbs (
    .clk         (ctl_clk),
    .rst_n       (rst_n),
    .clear       (1'b0),
    .gen_enable  (1'b0),
    .gen_data    (),
    .check_data  (data),
    .check_valid (data_valid),
    .sync        (sync),
    .errors      (errors)
  );

endmodule
