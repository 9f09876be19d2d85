// Sample FIFO of one DQ from rclk to ctl_clk with Gray-coded pointers.
module vp_sfifo #(
  parameter int WIDTH = 34,
  parameter int DEPTH = 8             // a power of two
) (
  input  logic             rst_n,

  input  logic             rclk,
  input  logic             write,
  input  logic             write_next,  // write of the next rclk edge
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
  logic [AW:0]      read_gray_sync;                       // in rclk, full is its second stage

  function automatic logic [AW:0] to_gray(logic [AW:0] value);
    return value ^ (value >> 1);
  endfunction

  // WRITE SIDE
  // rclk stops between bursts, so the read pointer seen here can be stale by a burst. That only
  // makes the full test cautious. full and the entry that the next edge writes are kept in flops, so
  // each entry's write enable is one gate. full is loaded through a three-bit compare from the first
  // synchroniser stage, which still leaves that stage more than half an rclk period to settle. Loaded
  // from the second stage it would test a burst's first word against a read pointer a burst old.
  logic             full, stored, full_next;
  logic [AW:0]      write_next_bin, write_bin_next, write_gray_next;
  logic [DEPTH-1:0] slot;               // entry that this edge writes unless full

  assign stored          = write && !full;
  assign write_next_bin  = write_bin + 1'b1;
  assign write_bin_next  = stored ? write_next_bin : write_bin;
  assign write_gray_next = stored ? to_gray(write_next_bin) : write_gray;
  assign full_next       = write_gray_next == {~read_gray_sync[AW:AW-1], read_gray_sync[AW-2:0]};

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      write_bin        <= '0;
      write_gray       <= '0;
      read_gray_sync   <= '0;
      full             <= 1'b0;
      slot             <= '0;
      overflow         <= 1'b0;
    end else begin
      read_gray_sync  <= read_gray;
      full            <= full_next;
      for (int k = 0; k < DEPTH; k++)
        slot[k] <= write_next && write_bin_next[AW-1:0] == AW'(k);
      if (write && full)
        overflow <= 1'b1;
      if (stored) begin
        write_bin  <= write_next_bin;
        write_gray <= write_gray_next;
      end
    end
  end

  // strobe_rst can clear write between edges while a slot is still set. The entry then written is
  // the one at write_bin, which holds no word until the pointer passes it, so the stray write is
  // harmless.
  always_ff @(posedge rclk)
    for (int k = 0; k < DEPTH; k++)
      if (slot[k] && !full)
        store[k] <= write_data;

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
