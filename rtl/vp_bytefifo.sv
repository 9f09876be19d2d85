// Collects the eight DQ of a burst and gives them out as two beats of one byte per DQ.
module vp_bytefifo #(
  parameter int DEPTH = 2             // bursts, a power of two
) (
  input  logic            clk,        // ctl_clk
  input  logic            rst_n,
  input  logic [127:0]    data,       // DQ i data bit b at data[16*i + b]
  input  logic [7:0]      data_valid,
  input  logic [7:0]      data_flag,
  input  logic            enable,     // bursts offered while low are dropped
  output logic [63:0]     rd_data,    // rd_data[8*i +: 8] for DQ i, bit 0 earliest
  output logic [7:0]      rd_error,   // DQ i's byte of this beat is not usable
  output logic            rd_valid,
  output logic            overflow    // sticky, a burst was dropped
);

  localparam int AW = $clog2(DEPTH);

  logic [127:0]     store_data [DEPTH];
  logic [7:0]       store_flag [DEPTH];
  logic [AW:0]      write_pointer, read_pointer;
  logic             beat;             // 1 while the second beat of the head burst is due
  logic             arrive, empty, full;

  // A DQ that gave nothing in the cycle of the others is out of step and is flagged.
  assign arrive = enable && |data_valid;
  assign empty  = write_pointer == read_pointer;
  assign full   = write_pointer == {~read_pointer[AW], read_pointer[AW-1:0]};

  always_ff @(posedge clk) begin
    if (arrive && !full) begin
      store_data[write_pointer[AW-1:0]] <= data;
      store_flag[write_pointer[AW-1:0]] <= data_flag | ~data_valid;
    end
  end

  // BEATS
  logic [127:0]     head_data;
  logic [7:0]       head_flag;

  assign head_data = store_data[read_pointer[AW-1:0]];
  assign head_flag = store_flag[read_pointer[AW-1:0]];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_pointer <= '0;
      read_pointer  <= '0;
      beat          <= 1'b0;
      rd_data       <= '0;
      rd_error      <= '0;
      rd_valid      <= 1'b0;
      overflow      <= 1'b0;
    end else begin
      if (arrive && full)
        overflow <= 1'b1;
      if (arrive && !full)
        write_pointer <= write_pointer + 1'b1;

      rd_valid <= !empty;
      if (!empty) begin
        for (int i = 0; i < 8; i++)
          rd_data[8*i +: 8] <= head_data[16*i + 8*beat +: 8];
        rd_error <= head_flag;
        beat     <= ~beat;
        if (beat)
          read_pointer <= read_pointer + 1'b1;
      end
    end
  end

endmodule
