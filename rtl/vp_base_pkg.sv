// Constants shared by the byte lane logic.
package vp_base_pkg;

  // BURST LAYOUT
  localparam int TOGGLE_PREAMBLE = 12; // toggling strobe cycles ahead of data bit 0, a multiple of 4
  localparam int POSTAMBLE    = 5;     // toggling strobe cycles after the last data bit
  localparam int DATA_BITS    = 16;
  localparam int DATA_CYCLES  = DATA_BITS / 2;
  localparam int BURST_CYCLES = TOGGLE_PREAMBLE + DATA_CYCLES + POSTAMBLE;
  localparam int BURST_RCLK   = (BURST_CYCLES + 1) / 2;  // rclk rising edges, the gate closes on the last
  // The first rclk edge carries static preamble, and every toggling preamble word but the last is
  // dropped too. Their decisions are never used and their samples lie ahead of the guard bits, so the
  // sample FIFO takes the same four words of a burst whatever the length of the preamble.
  localparam int SKIP_RCLK    = 1 + 2 * (TOGGLE_PREAMBLE / 4 - 1);
  localparam int BURST_WORDS = 4;    // words written into the sample FIFO per burst
  localparam int DATA_UI     = 8;    // stream bit of data bit 0 on an unskewed DQ
  localparam int STREAM_MAX  = 34;   // picked bits of a burst, four words of up to 9 bits
  // Data bit 0 must be taken from stream bits OFFSET_MIN to OFFSET_MAX. Outside them the data reaches
  // the first strobe cycle that the FIFO keeps, the least settled of the preamble word, or the
  // postamble's last UI.
  localparam int OFFSET_MIN  = 2;
  localparam int OFFSET_MAX  = 14;
  // Largest move of a DQ's edge from one burst's tally to the next that is taken as real, in eighths of
  // a sample: UI/3 less the 40 ps spacing budget is 0.88 of a sample. A larger move flags the burst and
  // retrain. A first word whose window moved by MOVE_UNSURE or more across the gap is flagged too.
  localparam int MOVE_LIMIT  = 7;
  localparam int MOVE_UNSURE = 10;
  // Transitions that the busiest boundary position of a picker window needs to move the selection.
  localparam int MOVE_EVIDENCE = 2;

  // FRAMING AND READ TIMING
  localparam int GATE_CYCLE_MIN = 1;   // strobe_rst falls one cycle before gate_open
  // Cycles after gate_open in which the last word must arrive: the burst's strobe cycles at four a
  // cycle, and 12 cycles for gate_dly, the static preamble, the strobe path and the FIFO.
  localparam int BURST_WINDOW   = 12 + BURST_CYCLES / 4;
  localparam int FLUSH_WAIT     = 6;   // idle cycles before a cut burst's last word is decided
  // One burst's four words fit, guard words included. The reader empties the FIFO well inside the
  // READ_GAP, and the write side samples the read pointer on the two rclk edges before word 0.
  localparam int SFIFO_DEPTH    = 4;

  // TRAINING
  localparam logic [15:0] TRAIN_PATTERN = 16'h3040;  // PRBS7 from 7'h7F, bit 0 first
  localparam int GATE_BACKOFF   = 3;     // fine codes back from the last passing one, 1.7 to 3.9 ns
  localparam int TRACK_BURSTS   = 12;    // bursts of both loops after the lock search
  localparam int TRACK_COARSE   = 8;     // of them with two duty steps a burst
  localparam int CTLE_BURSTS    = 2;     // bursts tallied per CTLE code
  localparam int SETTLE_BURSTS  = 2;
  localparam int ALIGN_BURSTS   = 2;     // every one must match on a DQ
  localparam int READ_GAP       = 12;    // least read spacing, also between training reads
  localparam int READ_WAIT      = 64;    // cycles from train_read_req to read_issue
  localparam int BURST_WAIT     = 48;    // cycles from read_issue to the end of a training burst
  localparam int DRAIN_CYCLES   = 8;     // from a burst's last word in the FIFO to its bits aligned
  localparam int TRAIN_TIMEOUT  = 2000;  // cycles for the whole training, below the count's saturation

  // TRAINING STATES (status register)
  localparam logic [3:0] ST_IDLE   = 4'd0;
  localparam logic [3:0] ST_GATE   = 4'd1;
  localparam logic [3:0] ST_LOCK   = 4'd2;
  localparam logic [3:0] ST_TRACK  = 4'd3;
  localparam logic [3:0] ST_CTLE   = 4'd4;
  localparam logic [3:0] ST_SETTLE = 4'd5;
  localparam logic [3:0] ST_ALIGN  = 4'd6;
  localparam logic [3:0] ST_DONE   = 4'd7;

  // ERROR CODES
  localparam logic [3:0] ERR_NONE       = 4'd0;
  localparam logic [3:0] ERR_READ_WAIT  = 4'd1;   // no read_issue after train_read_req
  localparam logic [3:0] ERR_BURST_WAIT = 4'd2;   // a training burst did not arrive complete
  localparam logic [3:0] ERR_GATE_NONE  = 4'd3;   // no gate position delivers a whole burst
  localparam logic [3:0] ERR_GATE_ALL   = 4'd4;   // every gate position passes, no edge found
  localparam logic [3:0] ERR_LOCK_RANGE = 4'd5;   // delay code at an end of its range
  localparam logic [3:0] ERR_DUTY_RANGE = 4'd6;   // duty code at an end of its range
  localparam logic [3:0] ERR_ALIGN      = 4'd7;   // a DQ never matched the training pattern
  localparam logic [3:0] ERR_TIMEOUT    = 4'd8;   // training ran past TRAIN_TIMEOUT

  // REGISTER ADDRESSES
  localparam logic [7:0] REG_CONTROL  = 8'h00;
  localparam logic [7:0] REG_OVERRIDE = 8'h01;
  localparam logic [7:0] REG_GATE_SET = 8'h02;
  localparam logic [7:0] REG_CODES    = 8'h03;
  localparam logic [7:0] REG_STATUS   = 8'h04;
  localparam logic [7:0] REG_CYCLES   = 8'h05;
  localparam logic [7:0] REG_OFFSETS0 = 8'h06;
  localparam logic [7:0] REG_OFFSETS1 = 8'h07;
  localparam logic [7:0] REG_PICKER   = 8'h08;
  localparam logic [7:0] REG_ERRORS0  = 8'h10;   // DQ i at REG_ERRORS0 + i

endpackage
