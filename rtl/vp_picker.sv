// Phase picker for one DQ, after Yang, Farjad-Rad and Horowitz, "A 0.5-um CMOS 4.0-Gbit/s Serial
// Link Transceiver with Data Recovery Using Oversampling", section IV.
module vp_picker (
  input  logic        clk,          // ctl_clk
  input  logic        rst_n,
  input  logic [23:0] word,         // word[3b+p] is bit b at phase p, word[0] earliest
  input  logic        word_valid,
  input  logic [1:0]  position,     // burst position of the word, carried to bits_position
  input  logic        flush,        // step without a word; a word offered with flush is dropped
  output logic [8:0]  bits,         // bits[0] earliest, zero above bit_count
  output logic [3:0]  bit_count,    // 7, 8 or 9
  output logic        bits_valid,
  output logic [1:0]  select,       // centre sample position of this word
  output logic [1:0]  bits_position,
  output logic [11:0] word_tally   // transitions of the offered word, 4 bits per boundary position
);

  logic             take, step;
  logic [23:0]      next_word, middle_word;
  logic             next_real, middle_real, lead_real;
  logic             middle_lead;                          // last sample of the word before the middle one
  logic [2:0][3:0]  next_tally, middle_tally, previous_tally;
  logic [1:0]       boundary;
  logic [1:0]       next_position, middle_position;

  assign take = word_valid & ~flush;
  assign step = word_valid | flush;

  // TRANSITIONS OF THE INCOMING WORD
  logic [23:0]     edges;
  logic [2:0][3:0] tally;

  always_comb begin
    edges[0] = (word[0] ^ next_word[23]) & next_real;
    for (int i = 1; i < 24; i++)
      edges[i] = word[i] ^ word[i-1];

    for (int c = 0; c < 3; c++) begin
      tally[c] = '0;
      for (int b = 0; b < 8; b++)
        tally[c] = tally[c] + 4'(edges[3*b+c]);
    end
  end

  assign word_tally = {tally[2], tally[1], tally[0]};

  // DECISION FOR THE MIDDLE WORD
  // Boundary position c is a transition between samples 3b+c-1 and 3b+c, so the centre sample sits at
  // phase (c+1) mod 3. The held boundary keeps any tie it is part of, otherwise the lowest tied position
  // wins. A window with no transition is a tie at zero, so the selection holds.
  logic [2:0][4:0] total;
  logic [1:0]      best;
  logic [4:0]      best_total;
  logic [1:0]      old_select, new_select;
  logic            slip_drop, slip_add;
  logic [8:0]      picked;
  logic [3:0]      picked_count;

  always_comb begin
    for (int c = 0; c < 3; c++)
      total[c] = 5'(previous_tally[c]) + 5'(middle_tally[c]) + 5'(next_tally[c]);

    best       = boundary;
    best_total = total[boundary];
    for (int c = 0; c < 3; c++)
      if (total[c] > best_total) begin
        best       = 2'(c);
        best_total = total[c];
      end

    old_select = (boundary == 2'd2) ? 2'd0 : boundary + 2'd1;
    new_select = (best == 2'd2) ? 2'd0 : best + 2'd1;

    // A wrap from phase 2 to phase 0 picks the last bit twice, and one from 0 to 2 skips a bit.
    slip_drop = lead_real && old_select == 2'd2 && new_select == 2'd0;
    slip_add  = lead_real && old_select == 2'd0 && new_select == 2'd2;

    picked = '0;
    if (slip_drop) begin
      for (int b = 0; b < 7; b++)
        picked[b] = middle_word[3*b+3];
      picked_count = 4'd7;
    end else if (slip_add) begin
      picked[0] = middle_lead;
      for (int b = 0; b < 8; b++)
        picked[b+1] = middle_word[3*b+2];
      picked_count = 4'd9;
    end else begin
      for (int b = 0; b < 8; b++)
        picked[b] = middle_word[3*b+new_select];
      picked_count = 4'd8;
    end
  end

  // WINDOW AND OUTPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      next_word       <= '0;
      next_real       <= 1'b0;
      next_tally      <= '0;
      next_position   <= '0;
      middle_word     <= '0;
      middle_real     <= 1'b0;
      middle_tally    <= '0;
      middle_position <= '0;
      middle_lead     <= 1'b0;
      lead_real       <= 1'b0;
      previous_tally  <= '0;
      boundary        <= 2'd0;
      bits            <= '0;
      bit_count       <= 4'd8;
      bits_valid      <= 1'b0;
      bits_position   <= '0;
      select          <= 2'd1;
    end else begin
      bits_valid <= step & middle_real;
      if (step) begin
        if (take) begin
          next_word     <= word;
          next_position <= position;
        end
        next_real       <= take;
        next_tally      <= take ? tally : '0;
        middle_word     <= next_word;
        middle_real     <= next_real;
        middle_tally    <= next_tally;
        middle_position <= next_position;
        middle_lead     <= middle_word[23];
        lead_real       <= middle_real;
        previous_tally  <= middle_tally;
        if (middle_real) begin
          boundary      <= best;
          bits          <= picked;
          bit_count     <= picked_count;
          bits_position <= middle_position;
          select        <= new_select;
        end
      end
    end
  end

endmodule
