// Pairs two rclk sample groups into one 24-sample word for the word clock.
module vp_word
  import vp_base_pkg::*;
#(
  parameter bit BURST = 1'b1          // 0: free-running pairs from reset, as the slice bench feeds them
) (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic        strobe_rst,     // asynchronous, high between bursts while rclk is stopped
  input  logic [11:0] samples,        // samples[0] earliest
  input  logic [1:0]  lock_early,     // [0] earlier cycle
  input  logic [1:0]  duty_late,
  output logic [23:0] pair,           // completed word at this edge, pair[0] earliest
  output logic [3:0]  pair_early,
  output logic [3:0]  pair_late,
  output logic        pair_write,     // write the pair on this rclk edge
  output logic        pair_write_next,  // pair_write after the next rclk edge
  output logic [1:0]  pair_position,  // word of the burst
  output logic        burst_end,      // set after rclk edge BURST_RCLK until strobe_rst
  output logic [23:0] word,           // registered pair, word[0] earliest
  output logic        word_valid      // high for one rclk cycle after each pair
);

  logic        second;
  logic [11:0] first_half;
  logic [1:0]  first_early, first_late;
  logic [3:0]  edges;                 // rclk edges seen in this burst, saturating
  logic        reset_n;

  assign reset_n = rst_n & ~(BURST & strobe_rst);

  // PAIRING
  // In a burst the first SKIP_RCLK edges carry static preamble and the toggling preamble ahead of its
  // last word, and they are dropped, so the two edges after them make word 0. pair_write is a flop
  // loaded with the next edge's value, and the sample FIFO takes that value too, so it can set up each
  // entry's write enable an edge ahead.
  logic       in_burst, in_burst_next, second_next;
  logic [3:0] edges_next;

  assign in_burst        = !BURST || (edges >= 4'(SKIP_RCLK) && edges < 4'(BURST_RCLK));
  assign edges_next      = (edges != 4'hf) ? edges + 4'd1 : edges;
  assign in_burst_next   = !BURST || (edges_next >= 4'(SKIP_RCLK) && edges_next < 4'(BURST_RCLK));
  assign second_next     = in_burst ? ~second : second;
  assign pair_write_next = in_burst_next && second_next;
  assign pair            = {samples, first_half};
  assign pair_early      = {lock_early, first_early};
  assign pair_late       = {duty_late, first_late};
  assign pair_position   = 2'((edges - 4'(SKIP_RCLK + 1)) >> 1);

  always_ff @(posedge rclk or negedge reset_n) begin
    if (!reset_n) begin
      second      <= 1'b0;
      first_half  <= '0;
      first_early <= '0;
      first_late  <= '0;
      edges       <= '0;
      burst_end   <= 1'b0;
      pair_write  <= 1'b0;
    end else begin
      edges      <= edges_next;
      pair_write <= pair_write_next;
      if (BURST && edges == 4'(BURST_RCLK - 1))
        burst_end <= 1'b1;
      if (in_burst)
        second <= second_next;
      // The first half is read only on the edge after it was taken, so it is loaded on every edge
      // and the inputs reach their flops through no gate.
      first_half  <= samples;
      first_early <= lock_early;
      first_late  <= duty_late;
    end
  end

  // REGISTERED WORD
  always_ff @(posedge rclk or negedge reset_n) begin
    if (!reset_n) begin
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= pair_write;
      if (pair_write)
        word <= pair;
    end
  end

endmodule
