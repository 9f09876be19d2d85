// Pairs two rclk sample groups into one 24-sample word for the word clock.
module vp_word (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic [11:0] samples,     // samples[0] earliest
  output logic [23:0] word,        // word[0] earliest
  output logic        word_valid   // high every second rclk cycle
);

  logic        second;
  logic [11:0] first_half;

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      second     <= 1'b0;
      first_half <= '0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      second     <= ~second;
      word_valid <= second;
      if (second)
        word <= {samples, first_half};
      else
        first_half <= samples;
    end
  end

endmodule
