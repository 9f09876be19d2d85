// Packs the picker's 7, 8 or 9 bits a word into bytes.
module vp_bitfifo #(
  parameter int DEPTH = 32
) (
  input  logic       clk,          // ctl_clk
  input  logic       rst_n,
  input  logic [8:0] bits,         // bits[0] earliest
  input  logic [3:0] bit_count,
  input  logic       bits_valid,
  output logic [7:0] data,         // data[0] earliest
  output logic       data_valid,
  output logic       overflow      // sticky, a word was dropped
);

  localparam int LW = $clog2(DEPTH + 10);

  logic [DEPTH-1:0] store;         // store[0] oldest
  logic [LW-1:0]    level;

  logic [LW-1:0]      incoming, total;
  logic [DEPTH+8:0]   merged;
  logic [8:0]         masked;
  logic               full;

  always_comb begin
    incoming = bits_valid ? LW'(bit_count) : '0;
    masked   = bits & ~(9'h1ff << bit_count);
    total    = level + incoming;
    full     = total > LW'(DEPTH);
    merged   = (DEPTH+9)'(store);
    if (!full)
      merged = merged | ((DEPTH+9)'(masked) << level);
    else
      total = level;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      store      <= '0;
      level      <= '0;
      data       <= '0;
      data_valid <= 1'b0;
      overflow   <= 1'b0;
    end else begin
      if (full)
        overflow <= 1'b1;
      data_valid <= total >= LW'(8);
      if (total >= LW'(8)) begin
        data  <= merged[7:0];
        store <= DEPTH'(merged >> 8);
        level <= total - LW'(8);
      end else begin
        store <= DEPTH'(merged);
        level <= total;
      end
    end
  end

endmodule
