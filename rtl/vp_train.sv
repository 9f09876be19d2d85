// Read-training sequencer and the lock and duty loops.
module vp_train
  import vp_base_pkg::*;
(
  input  logic            clk,            // ctl_clk
  input  logic            rst_n,
  input  logic            start,          // pulse, (re)starts training
  input  logic            lock_enable,    // lock loop tracks every burst
  input  logic            duty_enable,    // duty loop tracks every burst

  // READS
  input  logic            read_issue,
  output logic            train_read_req, // one-cycle pulse, one read each

  // WORDS LEAVING THE SAMPLE FIFO
  input  logic            word_taken,
  input  logic [1:0]      word_position,
  input  logic [3:0]      word_early,     // lock decisions of the word's four strobe cycles
  input  logic [3:0]      word_late,      // duty decisions
  input  logic [95:0]     word_tally,     // picker transitions, 4 bits per boundary position, 12 per DQ
  input  logic            gate_timeout,

  // WORD ALIGNMENT
  input  logic            align_valid,    // a burst left the bit aligners
  input  logic [7:0]      align_match,
  output logic            align_enable,

  // RESULTS
  output logic [3:0]      gate_cycle,
  output logic [3:0]      gate_fine,
  output logic [6:0]      dly_code,
  output logic [4:0]      duty_code,
  output logic [2:0]      ctle_code,
  output logic            busy,
  output logic            done,
  output logic [3:0]      error_code,
  output logic [7:0]      dq_mask,        // DQ that failed word alignment
  output logic [3:0]      state,
  output logic [10:0]     cycles          // ctl_clk cycles of the last training, saturating
);

  // WORD VOTES
  // Word 0 holds the last four cycles of the toggling preamble, and its decisions are dropped like those
  // of the earlier preamble cycles, which never enter the FIFO, because ISI from the static level still
  // displaces those edges.
  // The duty arbiter compares tap3b with the next clk rise, so it gives the sign of the duty error only
  // while 3d sits at the high time. A cycle whose two decisions agree (early and late, or neither)
  // therefore votes on the duty code, and one whose decisions differ votes on the delay code. Either
  // loop alone falls back to its own arbiter.
  logic [2:0]        word_early_count, late_count, both_count, neither_count, short_count, long_count;
  logic signed [2:0] word_lock, word_duty;

  function automatic logic [2:0] ones(logic [3:0] value);
    return 3'(value[0]) + 3'(value[1]) + 3'(value[2]) + 3'(value[3]);
  endfunction

  function automatic logic signed [2:0] sign_of(logic [2:0] up, logic [2:0] down);
    return (up > down) ? 3'sd1 : (up < down) ? -3'sd1 : 3'sd0;
  endfunction

  always_comb begin
    word_early_count = ones(word_early);
    late_count       = ones(word_late);
    both_count       = ones(word_early & word_late);
    neither_count    = ones(~word_early & ~word_late);
    short_count      = ones(word_early & ~word_late);
    long_count       = ones(~word_early & word_late);
    if (duty_enable)
      word_lock = sign_of(short_count, long_count);
    else
      word_lock = sign_of(word_early_count, 3'd4 - word_early_count);
    if (lock_enable)
      word_duty = sign_of(both_count, neither_count);
    else
      word_duty = sign_of(late_count, 3'd4 - late_count);
  end

  // WORD INPUTS
  // Words are registered on entry with their votes counted, so the loops, the tallies and the
  // sequencer start from flops rather than from the picker's transition counts.
  logic              taken, decision_word;
  logic [1:0]        position;
  logic [2:0]        early_count;
  logic signed [2:0] lock_word, duty_word;
  logic [95:0]       tally;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taken       <= 1'b0;
      position    <= '0;
      early_count <= '0;
      lock_word   <= '0;
      duty_word   <= '0;
      tally       <= '0;
    end else begin
      taken <= word_taken;
      if (word_taken) begin
        position    <= word_position;
        early_count <= word_early_count;
        lock_word   <= word_lock;
        duty_word   <= word_duty;
        tally       <= word_tally;
      end
    end
  end

  assign decision_word = taken && position != 2'd0;

  // Every decision of a burst was taken at the same codes, because the words are read after the
  // burst has passed. A step per word would therefore overshoot by up to three codes, so the words'
  // votes are summed and the tracking loops step once a burst, on word 3.
  logic signed [2:0] lock_votes, duty_votes, lock_sum, duty_sum;

  assign lock_sum = lock_votes + lock_word;
  assign duty_sum = duty_votes + duty_word;

  // BURST COMPLETION
  logic [2:0] seen;                     // words of the current burst taken in order
  logic       complete;

  assign complete = taken && position == 2'd3 && seen == 3'd3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      seen <= '0;
    else if (taken) begin
      if (position == 2'd0)
        seen <= 3'd1;
      else if (position == 2'(seen) && seen != 3'd0)
        seen <= (position == 2'd3) ? 3'd0 : seen + 3'd1;
      else
        seen <= '0;
    end
  end

  // READ ENGINE
  // A batch issues its reads READ_GAP cycles apart and finishes when every burst has arrived.
  logic [4:0] reads_left, bursts_left, aligned_left;
  logic [6:0] gap, wait_count;
  logic       waiting_issue, batch_idle;

  assign batch_idle = reads_left == '0 && bursts_left == '0 && aligned_left == '0 && !waiting_issue;

  // The first training bursts of both loops move the duty code two steps at a time.
  logic [4:0] duty_step;

  assign duty_step = (state == ST_TRACK && bursts_left > 5'(TRACK_BURSTS - TRACK_COARSE)) ? 5'd2 : 5'd1;

  // SEQUENCER STATE
  logic [3:0]  gate_probe_cycle, gate_probe_fine;
  logic [3:0]  search_low, search_high; // bounds of the cycle or fine code being searched
  logic        gate_passed;
  logic [2:0]  bit_index;
  logic [3:0]  vote;                    // early decisions of the burst's words 1 to 3
  logic [191:0] tally_sum;              // 8 bits per boundary position, 24 per DQ
  logic [10:0] best_peak;
  logic [2:0]  best_code;
  logic [3:0]  phase_started;           // step of the state whose batch is out
  logic [3:0]  drain;
  logic        tracking;

  // CTLE FIGURE OF MERIT
  // The transitions on each DQ's busiest boundary position, summed over the DQ, since every DQ has its
  // own skew. A share of the total would favour a closed eye that loses whole pulses, so the count
  // itself is kept. Equal codes keep the lower one.
  // The figure takes five ctl_clk cycles: busiest position per DQ, sums of two, of four and of eight,
  // then the comparison. A code's tallies enter when its batch ends and the next code's reads go out
  // at once, so only the last code waits for its figure.
  logic [7:0][7:0] dq_peak;
  logic [3:0][8:0] pair_peak;
  logic [1:0][9:0] quad_peak;
  logic [10:0]     peak;
  logic [2:0]      merit_code;          // code whose figure is in the pipeline
  logic [3:0]      merit_stage;         // stage k holds a figure
  logic            merit_start, merit_busy;

  function automatic logic [7:0] busiest(logic [23:0] counts);
    logic [7:0] first, second, third;
    {third, second, first} = counts;
    if (first >= second && first >= third)
      return first;
    else if (second >= third)
      return second;
    else
      return third;
  endfunction

  assign merit_busy = merit_start || merit_stage != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dq_peak     <= '0;
      pair_peak   <= '0;
      quad_peak   <= '0;
      peak        <= '0;
      merit_code  <= '0;
      merit_stage <= '0;
    end else begin
      merit_stage <= {merit_stage[2:0], merit_start};
      if (merit_start) begin
        merit_code <= ctle_code;
        for (int i = 0; i < 8; i++)
          dq_peak[i] <= busiest(tally_sum[24*i +: 24]);
      end
      for (int i = 0; i < 4; i++)
        pair_peak[i] <= 9'(dq_peak[2*i]) + 9'(dq_peak[2*i + 1]);
      for (int i = 0; i < 2; i++)
        quad_peak[i] <= 10'(pair_peak[2*i]) + 10'(pair_peak[2*i + 1]);
      peak <= 11'(quad_peak[0]) + 11'(quad_peak[1]);
    end
  end

  assign merit_start = state == ST_CTLE && phase_started == 4'd1 && batch_idle && !start;

  // SEARCH STEPS
  // A probe that passes raises the low end, a failing one lowers the high end. The gate search probes
  // the cycle in its first step and the fine code after. A bit of the delay code is kept on a majority
  // of early decisions.
  logic [3:0] probed, low, high, middle;
  logic [6:0] kept_dly;

  assign probed    = (phase_started == 4'd1) ? gate_probe_cycle : gate_probe_fine;
  assign low       = complete ? probed : search_low;
  assign high      = complete ? search_high : probed - 4'd1;
  assign middle    = 4'((5'(low) + 5'(high) + 5'd1) >> 1);
  assign kept_dly  = (vote > 4'd6) ? dly_code : dly_code & ~(7'd1 << bit_index);

  assign gate_cycle = gate_probe_cycle;
  assign gate_fine  = gate_probe_fine;
  assign busy       = state != ST_IDLE && state != ST_DONE;
  assign tracking   = state == ST_TRACK || state == ST_CTLE || state == ST_SETTLE || state == ST_ALIGN
                      || state == ST_DONE;

  task automatic fail(input logic [3:0] code);
    error_code <= code;
    state      <= ST_DONE;
    done       <= 1'b1;
    reads_left <= '0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= ST_IDLE;
      done           <= 1'b0;
      error_code     <= ERR_NONE;
      dq_mask        <= '0;
      cycles         <= '0;
      train_read_req <= 1'b0;
      reads_left     <= '0;
      bursts_left    <= '0;
      aligned_left   <= '0;
      gap            <= '0;
      wait_count     <= '0;
      waiting_issue  <= 1'b0;
      search_low       <= '0;
      search_high      <= '0;
      gate_probe_cycle <= 4'd6;
      gate_probe_fine  <= 4'd0;
      gate_passed      <= 1'b0;
      bit_index      <= '0;
      vote           <= '0;
      tally_sum      <= '0;
      best_peak      <= '0;
      best_code      <= '0;
      phase_started  <= '0;
      drain          <= '0;
      lock_votes     <= '0;
      duty_votes     <= '0;
      dly_code       <= 7'd64;
      duty_code      <= 5'd16;
      ctle_code      <= 3'd0;
      align_enable   <= 1'b0;
    end else begin
      train_read_req <= 1'b0;

      // CYCLE COUNT AND OVERALL TIME-OUT
      if (busy) begin
        if (cycles != '1)
          cycles <= cycles + 11'd1;
        if (32'(cycles) >= TRAIN_TIMEOUT)
          fail(ERR_TIMEOUT);
      end

      // READS OF THE BATCH
      if (busy) begin
        if (gap != '0)
          gap <= gap - 7'd1;
        if (waiting_issue) begin
          wait_count <= wait_count + 7'd1;
          if (read_issue) begin
            waiting_issue <= 1'b0;
            wait_count    <= '0;
            gap           <= 7'(READ_GAP - 1);
          end else if (32'(wait_count) >= READ_WAIT)
            fail(ERR_READ_WAIT);
        end else if (reads_left != '0 && gap == '0) begin
          train_read_req <= 1'b1;
          waiting_issue  <= 1'b1;
          wait_count     <= '0;
          reads_left     <= reads_left - 5'd1;
        end else if (bursts_left != '0 || aligned_left != '0) begin
          wait_count <= wait_count + 7'd1;
          if (32'(wait_count) >= BURST_WAIT)
            fail(ERR_BURST_WAIT);
        end
        if (complete && bursts_left != '0) begin
          bursts_left <= bursts_left - 5'd1;
          wait_count  <= '0;
        end
        if (align_valid && aligned_left != '0) begin
          aligned_left <= aligned_left - 5'd1;
          wait_count   <= '0;
        end
      end

      // LOOPS
      if (decision_word) begin
        if (state == ST_LOCK)
          vote <= vote + 4'(early_count);
        lock_votes <= (position == 2'd3) ? '0 : lock_sum;
        duty_votes <= (position == 2'd3) ? '0 : duty_sum;
        if (tracking && lock_enable && position == 2'd3) begin
          if (lock_sum > 0 && dly_code != 7'd127)
            dly_code <= dly_code + 7'd1;
          else if (lock_sum < 0 && dly_code != 7'd0)
            dly_code <= dly_code - 7'd1;
        end
        if (tracking && duty_enable && position == 2'd3) begin
          if (duty_sum > 0)
            duty_code <= (duty_code > 5'd31 - duty_step) ? 5'd31 : duty_code + duty_step;
          else if (duty_sum < 0)
            duty_code <= (duty_code < duty_step) ? 5'd0 : duty_code - duty_step;
        end
      end else if (taken)
        {lock_votes, duty_votes} <= '0;
      if (state == ST_CTLE && taken)
        for (int k = 0; k < 24; k++)
          tally_sum[8*k +: 8] <= tally_sum[8*k +: 8] + 8'(tally[4*k +: 4]);
      if (merit_stage[3] && peak > best_peak) begin
        best_code <= merit_code;
        best_peak <= peak;
      end

      // STEPS
      if (start) begin
        state         <= ST_GATE;
        done          <= 1'b0;
        error_code    <= ERR_NONE;
        dq_mask       <= '0;
        cycles        <= '0;
        reads_left    <= '0;
        bursts_left   <= '0;
        aligned_left  <= '0;
        waiting_issue <= 1'b0;
        align_enable  <= 1'b0;
        phase_started <= '0;
        gate_probe_cycle <= 4'(GATE_CYCLE_MIN);
        gate_probe_fine  <= 4'd0;
      end else if (busy) begin
        case (state)

          // GATE AGAINST THE STATIC PREAMBLE
          // Pass means all four words arrived, and passing positions run in time from the earliest up
          // to the first toggling falling edge. A fine step is 553 to 970 ps over the corners, so the 16
          // codes span more than a cycle and a position's time is monotone in the fine code only within
          // one cycle. The search therefore finds the last cycle whose code 0 passes, then the last
          // passing code of that cycle, and backs off GATE_BACKOFF codes there. Where that code is too
          // low, the cycle before is searched too, whose last passing code lies 8 to 15 codes later, so
          // a back-off never crosses a cycle boundary.
          ST_GATE: begin
            if (phase_started == '0) begin
              search_low       <= 4'(GATE_CYCLE_MIN);
              search_high      <= 4'd15;
              gate_probe_cycle <= 4'((GATE_CYCLE_MIN + 15 + 1) / 2);
              gate_probe_fine  <= 4'd0;
              gate_passed      <= 1'b0;
              reads_left       <= 5'd1;
              phase_started    <= 4'd1;
            end else if (!waiting_issue && reads_left == '0 && (complete || gate_timeout)) begin
              gate_passed <= gate_passed || complete;
              reads_left  <= 5'd1;
              if (low != high) begin
                search_low  <= low;
                search_high <= high;
                if (phase_started == 4'd1)
                  gate_probe_cycle <= middle;
                else
                  gate_probe_fine <= middle;
              end else if (phase_started == 4'd1) begin
                // last cycle whose code 0 passes; code 0 itself is never probed again
                search_low       <= 4'd0;
                search_high      <= 4'd15;
                gate_probe_cycle <= low;
                gate_probe_fine  <= 4'd8;
                phase_started    <= 4'd2;
              end else begin
                reads_left <= '0;
                // The earliest position itself is never probed. A gate that passes only there
                // leaves no room for the back-off anyway.
                if (!gate_passed && !complete)
                  fail(ERR_GATE_NONE);
                else if (phase_started == 4'd2 && gate_probe_cycle == 4'd15 && low == 4'd15)
                  fail(ERR_GATE_ALL);
                else if (low >= 4'(GATE_BACKOFF) || phase_started == 4'd3
                         || gate_probe_cycle == 4'(GATE_CYCLE_MIN)) begin
                  gate_probe_fine <= (low >= 4'(GATE_BACKOFF)) ? low - 4'(GATE_BACKOFF) : 4'd0;
                  state           <= ST_LOCK;
                  phase_started   <= '0;
                end else begin
                  search_low       <= 4'd0;
                  search_high      <= 4'd15;
                  gate_probe_cycle <= gate_probe_cycle - 4'd1;
                  gate_probe_fine  <= 4'd8;
                  reads_left       <= 5'd1;
                  phase_started    <= 4'd3;
                end
              end
            end
          end

          // DELAY-LINE LOCK, SUCCESSIVE APPROXIMATION
          ST_LOCK: begin
            if (phase_started == '0) begin
              dly_code      <= 7'h40;
              bit_index     <= 3'd6;
              vote          <= '0;
              reads_left    <= 5'd1;
              bursts_left   <= 5'd1;
              phase_started <= 4'd1;
            end else if (batch_idle) begin
              vote <= '0;
              if (bit_index == 3'd0) begin
                // The search runs on the untrimmed strobe, so an end of the range is judged only
                // after both loops have tracked.
                dly_code      <= kept_dly;
                phase_started <= '0;
                state         <= ST_TRACK;
              end else begin
                dly_code    <= kept_dly | (7'd1 << (bit_index - 3'd1));
                bit_index   <= bit_index - 3'd1;
                reads_left  <= 5'd1;
                bursts_left <= 5'd1;
              end
            end
          end

          // BOTH LOOPS TOGETHER
          // The duty error is up to 16 trim steps, one a burst, and the lock follows the high time.
          ST_TRACK: begin
            if (phase_started == '0) begin
              reads_left    <= 5'(TRACK_BURSTS);
              bursts_left   <= 5'(TRACK_BURSTS);
              phase_started <= 4'd1;
            end else if (batch_idle) begin
              if (dly_code == 7'd0 || dly_code == 7'd127)
                fail(ERR_LOCK_RANGE);
              else if (duty_code == 5'd0 || duty_code == 5'd31)
                fail(ERR_DUTY_RANGE);
              else begin
                state         <= ST_CTLE;
                phase_started <= '0;
                ctle_code     <= 3'd0;
                best_code     <= 3'd0;
                best_peak     <= '0;
                tally_sum     <= '0;
              end
            end
          end

          // CTLE CODE
          // Every code is tallied on the picker's transitions per boundary position of all eight DQ.
          // The code whose transitions gather most on one position wins.
          ST_CTLE: begin
            if (phase_started == '0) begin
              reads_left    <= 5'(CTLE_BURSTS);
              bursts_left   <= 5'(CTLE_BURSTS);
              phase_started <= 4'd1;
            end else if (phase_started == 4'd1) begin
              if (batch_idle) begin
                tally_sum <= '0;
                if (ctle_code == 3'd7)
                  phase_started <= 4'd2;
                else begin
                  ctle_code     <= ctle_code + 3'd1;
                  phase_started <= '0;
                end
              end
            end else if (!merit_busy) begin
              ctle_code     <= best_code;
              state         <= ST_SETTLE;
              phase_started <= '0;
            end
          end

          // PICKER SETTLE
          ST_SETTLE: begin
            if (phase_started == '0) begin
              reads_left    <= 5'(SETTLE_BURSTS);
              bursts_left   <= 5'(SETTLE_BURSTS);
              phase_started <= 4'd1;
            end else if (batch_idle) begin
              state         <= ST_ALIGN;
              phase_started <= '0;
            end
          end

          // WORD ALIGNMENT AGAINST THE TRAINING PATTERN
          // The last settle burst is still in the pickers when this step starts, so it waits for the
          // pipeline to drain before it enables the pattern search.
          ST_ALIGN: begin
            if (phase_started == '0) begin
              drain         <= '0;
              phase_started <= 4'd1;
            end else if (phase_started == 4'd1) begin
              drain <= drain + 4'd1;
              if (drain == 4'(DRAIN_CYCLES)) begin
                reads_left    <= 5'(ALIGN_BURSTS);
                aligned_left  <= 5'(ALIGN_BURSTS);
                align_enable  <= 1'b1;
                phase_started <= 4'd2;
              end
            end else begin
              if (align_valid && aligned_left != '0)
                dq_mask <= dq_mask | ~align_match;
              if (batch_idle) begin
                align_enable <= 1'b0;
                state        <= ST_DONE;
                done         <= 1'b1;
                if (dq_mask != '0)
                  error_code <= ERR_ALIGN;
              end
            end
          end

          default: ;
        endcase

        // Outside gate training a burst cut short by the gate is an error.
        if (state != ST_GATE && gate_timeout)
          fail(ERR_BURST_WAIT);
      end
    end
  end

endmodule
