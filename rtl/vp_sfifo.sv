// Sample FIFO of one DQ from rclk to ctl_clk with Gray-coded pointers.
module vp_sfifo #(
  parameter int WIDTH = 34,
  parameter int DEPTH = 8             // a power of two
) (
  input  logic             rst_n,

  input  logic             rclk,
  input  logic             write,
  input  logic [WIDTH-1:0] write_data,
  output logic             overflow,    // rclk domain, sticky, a word was dropped

  input  logic             clk,         // ctl_clk
  input  logic             read,
  output logic [WIDTH-1:0] read_data,   // head entry, valid while not empty
  output logic             empty
);

  localparam int AW = $clog2(DEPTH);

  logic [WIDTH-1:0] store [DEPTH];
  logic [AW:0]      write_bin, write_gray, read_bin, read_gray;
  logic [AW:0]      write_gray_sync1, write_gray_sync2;   // in ctl_clk
  logic [AW:0]      read_gray_sync1, read_gray_sync2;     // in rclk

  function automatic logic [AW:0] to_gray(logic [AW:0] value);
    return value ^ (value >> 1);
  endfunction

  // WRITE SIDE
  // rclk stops between bursts, so the read pointer seen here can be stale by a burst. That only
  // makes the full test cautious.
  logic full;
  logic [AW:0] write_next;

  assign write_next = write_bin + 1'b1;
  assign full = write_gray == {~read_gray_sync2[AW:AW-1], read_gray_sync2[AW-2:0]};

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      write_bin        <= '0;
      write_gray       <= '0;
      read_gray_sync1  <= '0;
      read_gray_sync2  <= '0;
      overflow         <= 1'b0;
    end else begin
      read_gray_sync1 <= read_gray;
      read_gray_sync2 <= read_gray_sync1;
      if (write && full)
        overflow <= 1'b1;
      if (write && !full) begin
        write_bin  <= write_next;
        write_gray <= to_gray(write_next);
      end
    end
  end

  always_ff @(posedge rclk)
    if (write && !full)
      store[write_bin[AW-1:0]] <= write_data;

  // READ SIDE
  logic [AW:0] read_next;

  assign read_next = read_bin + 1'b1;
  assign empty     = read_gray == write_gray_sync2;
  assign read_data = empty ? '0 : store[read_bin[AW-1:0]];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_bin         <= '0;
      read_gray        <= '0;
      write_gray_sync1 <= '0;
      write_gray_sync2 <= '0;
    end else begin
      write_gray_sync1 <= write_gray;
      write_gray_sync2 <= write_gray_sync1;
      if (read && !empty) begin
        read_bin  <= read_next;
        read_gray <= to_gray(read_next);
      end
    end
  end

endmodule
