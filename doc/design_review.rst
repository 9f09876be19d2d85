Design review
=============

The plan was reviewed before design work started, by reviewers who had no part in it and who worked
concrete failing cases through it. A second reading of the plan added cases S1 to S5. Each finding
is listed with the run or test that covers it today. "Not covered yet" names the part that will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A lone read ends and every strobe-domain clock stops, so the last samples wait for the next read.
     - The strobe domain ends at a per-DQ sample FIFO, the gate block gives flush cycles, and the picker
       decides a burst's last word from the previous and current words (``vp_picker`` has a ``flush``
       input for this).
     - Logic bench case ``lone_bursts``: six lone reads with Hi-Z gaps and every DQ skewed by 1 UI,
       all 16 bits of each DQ at one read latency, the last read included. The flush cycles were
       replaced by a toggling postamble (B1 to B5). One lone read on transistors (``make burst``) at
       the gate timing that the logic trains on the model of the corner gave 9 rclk edges and all 16
       bits in the words that the logic takes, with no following read, at each of the five corners
       with four toggling preamble cycles. With eight (D1) it has been run at tt only.
   * - R2
     - high
     - A gate opened through a strobe-domain synchroniser never opens, and a late close adds a strobe
       edge that flips div2 and the word parity.
     - The gate opens from ctl_clk inside the static preamble with no synchroniser, closes on a count of
       strobe edges and holds clk and clkb low. div2 is reset while the gate is closed.
     - Logic bench case ``offset_signs``: two bursts with the strobe receiver output high and then low
       in Hi-Z, rclk on toggling falling edges 1, 3 to 21 in each, and both bursts' bytes right. Case
       ``gate_phases`` trains at eight arrival phases. The lane runs from Hi-Z through the static
       preamble and opens the gate there.
   * - R3
     - high
     - The falling group was retimed on the edge that also clocked deser2, leaving about 10 ps.
     - All six samples are retimed onto tap2's rising edge, and div2 divides tap2's falling edge.
     - The lane prints ``retime_to_rclk_ns`` and ``rclk_to_retime_ns``, the least time from any
       retiming output edge to the next rclk edge and from the last rclk edge, at every corner it runs.
   * - R4
     - high
     - The picker state found on the model does not fit the transistor lane's own phase.
     - The lane's own samples go through the real slice logic in Icarus. Only codes come from outside.
     - ``make lane-shift`` runs the lane with 333 ps more DQ delay and prints ``errors`` and
       ``selection``.
   * - R5
     - high
     - A falling-edge sampler clocked through one extra inverter gives spacings of 388 and 278 ps.
     - Each tap buffer gives matched true and complement outputs, and the falling group uses the
       complement. The bbpd reference goes through a copy of the line's input buffer and of the tap
       buffer (``dly_ref``), so no buffer delay is left in the lock.
     - The ``spacing`` bench measures the six spacings at the sampler clock pins with eight slices of
       load, at every corner.
       ``make crossings`` prints the true to complement skew, 12.8 ps at ss_cold and up to 19.2 ps at
       sf_cold (open, ``tap_skew`` in ``signoff/pending``).
   * - R6
     - high
     - A flop-type phase detector deciding 100 ps early gives spacings of 367 and 267 ps.
     - The bbpd is a symmetric arbiter of cross-coupled NAND gates with identical input paths.
     - ``make bbpd`` prints ``flip_ps``. The ``spacing`` bench closes the lock with the transistor bbpd.
   * - R7
     - high
     - At a 220 mV centre target the half eye at the worst picked phase is smaller than offsets plus
       noise.
     - The voltage budget is taken at UI/6 + 40 ps from the centre, with a 340 mV centre target.
     - The ``model`` bench prints ``margin_mv`` and ``q`` at the eye centre plus and minus (UI/6 + the
       worst spacing error) with offsets at three sigma, 4 mV noise and 15 ps jitter, and estimates the
       BER at each DQ's trained sample times (``model.ber`` at both ss corners).
   * - R8
     - high
     - A 20 mV strobe receiver offset moves the crossings apart by 40 ps and one spacing to 267 ps.
     - strobe_rx is sized for sigma(Vos) of 3 mV or less, and the model carries the duty error at
       three sigma.
     - Partly. ``benches/strobe_rx_mismatch.tcl`` prints the offset and duty-error sigma over 30 seeds.
       The run through the channel and the model are not built yet.
   * - R9
     - high
     - A frozen code drifts with temperature, and a loop that reads a held bbpd level walks 31 codes.
     - The loop runs after training and steps only on fresh decisions.
     - Logic bench case ``drift_gaps``: 20 reads 1 us apart while the delay table moves from its ss_cold
       to its ss_hot values. The bytes are right and the spacing error is printed after each burst.
   * - R10
     - medium
     - Gate delay falls with temperature, so the corners used were not the delay extremes, and a 6-bit
       code pinned or stepped 7.2 ps.
     - Five corners, and a 7-bit code.
     - ``make dly-code CORNER=...`` prints the segment delay at codes 0 and 127 and the step at the
       lock code. ``make crossings`` runs it at eight crossed corners, and 333 ps lies
       inside the range at every one.
   * - R11
     - medium
     - VOH moves from 0.48 to 0.70 V over the corners, so a fixed VREF sits 50 to 60 mV off.
     - The pull-up code is set per corner for VOH = 0.6 V, and VREF is the mid-level at that corner.
     - ``benches/driver.tcl`` finds the code at each corner. The lane prints ``voh_mv``, ``vol_mv`` and
       ``mid_minus_vref_mv``. ``make crossings`` finds no pull-up code within 15 mV of 600 mV
       at ss_cold_lowrc, fs_cold and ff_cold_highrc (open).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - With DQ0 1 UI early and DQ1 1 UI late, eight DQs span 18 UI while the strobe and the sample
       FIFO cover 16 UI, so a burst loses a first or last bit.
     - Toggling strobe cycles before and after the data that cover the skew and path delay, guard
       samples at both ends of each burst, and surplus bits dropped by the trained alignment.
     - Logic bench case ``lone_bursts`` (see R1).
   * - S2
     - high
     - A self-synchronising PRBS7 checker passes a dead DQ (all zero predicts zero) and any bit
       alignment.
     - The lane's figure compares received bits with the bits sent. ``vp_prbs7`` counts seven zeros
       in a row as an error, which PRBS7 never has.
     - ``tests/slice/run.tcl`` case ``dead_dq`` fails against the sent bits and never synchronises.
       Logic bench case ``dead_dq``: word alignment against the training pattern rejects a stuck-low
       and a stuck-high DQ with ERR_ALIGN and DQ mask 0x24.
   * - S3
     - medium
     - After the static preamble the first strobe crossings are displaced by channel ISI, so the first
       samples and bbpd decisions are wrong.
     - At least two toggling strobe cycles before the first data bit, and their bbpd decisions are
       ignored.
     - The lane prints the displacement of every toggling preamble edge against the settled strobe,
       and leaves the received bits of the toggling preamble and 16 more out of its count. The logic
       drops the decisions of every toggling preamble cycle (B4, D1).
   * - S4
     - high
     - strobe_rx has no flush clock input and div2 is held in reset while the gate is closed, so the
       last word of a read never reaches the FIFO.
     - A flush-clock input with glitch-free switching on strobe_rx, the div2 reset held off until the
       last FIFO write, bbpd masked during flush, and a minimum gap between reads.
     - Replaced by a toggling postamble that carries the last samples into the sample FIFO (B1 to B5),
       covered on the model by ``lone_bursts``, and on transistors by the lone read of R1.
   * - S5
     - high
     - No block delays the gate opening inside the preamble, and ctl_clk has arbitrary phase to the
       returning strobe.
     - A coded transistor gate delay spanning one ctl_clk period, with steps well below the preamble,
       trained by ``vp_train``.
     - Logic bench case ``gate_phases`` trains the gate at eight arrival phases across one ctl_clk
       period at tt, and ``gate_corners`` runs the gate search at the same phases on every corner's
       parameter set. Both check that the gate sets inside the static preamble at tap0.
       ``analog/gate_dly.spice`` gives 16 monotone steps of 553 to 970 ps over the five corners
       (``make gate-dly``), at least 8 ns from code 0 to 15 at its fastest corner. The model opens the
       gate at gate_dly's delay per code from its corner's run, and vp_train searches the cycle and
       then the fine code within it, so its back-off stays in one cycle. The lane bench still opens
       the gate from its own source.

Review of the first lane
------------------------

After the first transistor lane, its netlists, benches, logic and tests were read again (A1 to A5,
T1 to T4), and the changes to the plan were then read against the specification (B1 to B5).

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - A1
     - high
     - The CTLE output common mode is 568 mV at ss_cold while the sampler and offset benches assumed
       0.65 V, where the sampler does not resolve.
     - A common-mode loop on the CTLE tails (661 to 707 mV over the five corners), and the sampler and
       offset benches driven at the ctle bench's printed level.
     - ``make ctle CORNER=...`` prints ``out_cm_mv``. ``benches/sampler.tcl`` and ``benches/offset.tcl``
       run the ctle bench first and print ``common_mode_mv``. The sampler resolves at ss_cold (728 ps
       with 10 mV).
   * - A2
     - high
     - The CTLE pair's bulk on vdd pushes the tails out of saturation at VOH at ss_cold.
     - Each half of the pair in its own n-well on its source, and each input lifted by a current into
       a bypassed resistor, set by a replica loop that holds the pair's source at 0.75 vdd.
     - ``make ctle-large CORNER=...``. The least tail and pair margins are +66 and +68 mV at ss_cold,
       +56 and +62 mV at ss_hot, and +45 and +40 mV at ss_cold_lowrc with the DQ levels given.
   * - A3
     - high
     - r2 and f2 get one strobe half period to their retiming flops, negative at ss_cold.
     - No sample is retimed on the edge half a period after its own.
     - The lane prints ``sampler_to_retime_ns``, the least time from any sampler output edge to the
       next rising edge of its own retiming clock, at every corner (1.086 ns at tt, 1.033 ns at
       ss_cold, 0.991 ns at ss_hot at least). ``make backend CORNER=...`` runs the lane's samplers and retiming chain with
       10 mV in at the CTLE's common mode and prints the setup margin of every retiming flop (least
       568 ps for a first flop and 554 ps for any flop at ss_cold, with 670 ps sampler clock-to-q).
   * - A4
     - high
     - A strobe duty-error sigma of 11.2 ps moves one spacing by 56 ps at three sigma.
     - Duty loop (B3) and the mismatch bench at ss_cold and ff_hot.
     - The duty loop runs in the logic on the model (``train_CORNER`` cases with the duty error at three
       sigma). strobe_rx has its 5-bit trim, and the mismatch bench has run 30 seeds at tt and
       ss_cold and 20 at ff_hot (``strobe_rx_mismatch_corners``, ``duty_trim_range``).
   * - A5
     - high
     - The lane's own bbpd reads 0.81 early at tt, so it is not at lock.
     - The lane runs on the codes the logic finds on the model in the same run, with the delay-line
       code following the lock loop's dither after training.
     - The ``lane`` bench at every corner prints ``early_share`` over its eye window against 0.3 to
       0.7. With the model's arbiter terms from the strobe path run, the sign-off run of ``.ci/run``
       read 0.846, 0.196, 0.331, 0.916 and 0.729 from tt to ff_hot, in band only at ss_hot, after
       three attempts (``lane_bbpd_share``). The strobe's high time still rises through the lane's long
       window of continuous strobe.
   * - T1
     - high
     - The slice tests pass with the picker's hold, look-ahead, window, flush tally or cross-word edge
       removed.
     - Directed picker cases and a long-run case with drift.
     - ``tests/slice/tb_picker.sv`` directed cases and ``tests/slice/mutants.tcl``, which applies eight
       mutants and prints each one caught. Slice cases ``runs_late`` and ``runs_early`` (runs of 15
       and 31).
   * - T2
     - medium
     - The bit FIFO never drains a net surplus of 9-bit words.
     - Net slip kept as the word-alignment offset (B5).
     - ``tests/slice/tb_bitalign.sv``. Logic bench case ``slips_24``: a DQ ramped by 25.8 UI, no byte
       wrong without ``rd_error`` or the retrain flag.
   * - T3
     - medium
     - The lane eye from fewer than 127 PRBS7 bits is optimistic.
     - The model prints the worst-case eye from the pulse response.
     - The ``model`` bench prints ``wc_eye_height_mv`` and ``wc_eye_width_ui`` beside the eye of the
       lane's PRBS7 bits and window.
   * - T4
     - low
     - The eye-height tests pass with the height at the 3rd and 97th percentiles.
     - Known-answer case with one bit at reduced amplitude.
     - ``tests/test_lanemeas.py``.
   * - B1
     - high
     - With f2 retimed on a later edge, a word mixes samples of two strobe cycles.
     - All six retimed one cycle later, and the sample order checked at each picked phase.
     - ``make backend CORNER=...`` checks that all six retimed samples of a strobe cycle leave on the
       same tap2 edge and that each deserialised word holds the samples in port order
       (``order_errors``, ``word_errors``). ``make order`` runs the lane with 0, 333 and 667 ps more
       DQ delay on one model run and fails unless every bit arrives in order with a different sample
       picked in each. Its last run at tt gave 0 errors in 69, 70 and 70 bits, samples 2, 0 and 1.
       It runs outside CI to keep CI's CPU time down.
   * - B2
     - high
     - A bbpd toggle read at ctl_clk edges gives one decision a burst or none.
     - Decisions retimed with the samples and carried in the sample FIFO with their burst position.
     - Logic bench ``train_CORNER`` cases (lock within the training budget) and ``drift_gaps``. The
       decisions of word 0 are dropped in ``vp_train``.
   * - B3
     - high
     - The spacing budget leaves nothing for a 7 ps duty-error sigma.
     - Duty loop on a second arbiter and a duty trim in strobe_rx.
     - The logic's duty loop on the model, with the duty error, trim step and arbiter offsets that the
       strobe path run (``benches/arbiters.tcl``) measures at the same corner; the ``model`` bench puts
       the duty error left after trim on the falling-group samples. The lane steps the duty code through
       the loop's codes and prints its duty arbiter's late share, 0.59 to 0.84 over the corners in the
       sign-off run of ``.ci/run`` (``duty_loop_circuit``).
   * - B4
     - high
     - With two toggling cycles, a DQ 1 UI early has its first bit on a displaced edge.
     - Four toggling cycles before the first data bit, twelve since D1.
     - The burst format of the logic, the model and the lane. The ``lane`` bench prints the
       displacement of every toggling preamble edge at every corner. With four cycles its eight edges
       read +201, -87, +79, -42, +48, -24, +34 and -18 ps at tt, 26 ps at the first data edge, 23 to
       38 ps over the corners. With twelve the first data edge is displaced by 10.7 ps at tt in the
       sign-off lane.
   * - B5
     - high
     - Recentring the bit FIFO between bursts undoes a real slip.
     - The net slip is kept as the word-alignment offset, and an offset outside the guard samples flags
       a retrain.
     - Logic bench case ``wrap_ramp``: a DQ ramped across a wrap and back with gaps, every byte right.

Review of the trained lane
--------------------------

After the lane trained itself, the analog design, the logic, the model and the tests were read again
(C1 to C9), and the changes to the plan were read against the specification (D1 to D5). A trial of the
kit's stock flow on the byte's logic gave C9, and a bench that took deser2's outputs at the logic's own
rclk edge gave C10.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - The model's strobe terms and the spacing bench read a strobe settled over twenty cycles, while
       data is sampled on burst cycles 5 to 12, where the high time is 16 ps short at tt and 50 to 70
       ps short at ff_hot.
     - The strobe path holds its edges over the data cycles of a lone read; the spacing bench, the
       model's strobe terms and the lane's shares read data cycles.
     - Every strobe-path bench now runs lone reads from Hi-Z with the twelve-cycle preamble
       (``strobe_path::framing``). The spacing bench searches both loops on the data cycles of one read
       a code and reads its spacings on every data cycle of three reads, the model's strobe terms come
       from the eight data cycles of a lone read (``benches/arbiters.tcl``), and the lane counts both
       arbiters' decisions on the first 24 data cycles of its own read from Hi-Z, at three quantiles of
       its trained codes (``data_early_share``, ``data_late_share``). ``make strobe-burst`` prints every
       data cycle. In the sign-off run of ``.ci/run`` the spacings on any data cycle read 317.1 to 354.0
       ps over the five corners, the duty share sat in band at every corner and the lock share at three
       of five. The drift over the data cycles is still over 8 ps at ff_cold and ff_hot
       (``strobe_burst_drift``) and the lock share is listed (``lane_bbpd_share``).
   * - C2
     - high
     - Eight CTLEs return their level-shift current into one VREF: through 1 kohm VREF rises 70 mV at
       tt and 193 mV at ff_hot.
     - One VREF buffer a byte (``analog/vref_buf.spice``), a follower that sinks the eight inputs'
       current (D5).
     - ``make vref CORNER=...`` runs eight CTLEs on one buffered VREF at every corner: the line stays
       within 0.6 mV of its set value (70 to 186 mV without the buffer), and ``make vref-offset`` gives
       the buffer's offset sigma, 1.30 mV at tt over 30 seeds. The lane carries the buffer and the
       seven other slices' VREF inputs (one CTLE at ``copies=7``, compared with eight full slices by
       ``make vref-standin``), and its mid-level against VREF reads +2.2, -1.8, -1.7, +8.8 and
       +5.4 mV from tt to ff_hot, outside sign-off and with no mismatch (``vref_buffer_in_lane``,
       ``dq_mid_level``).
   * - C3
     - high
     - At a burst's first word vp_bitalign took a two-position selection move the short way. A DQ whose
       edge sits on a sample flipped 0 to 2 between bursts at one skew, and a 333 ps step then read as
       one sample early: one bit late in every later burst, with no rd_error and no retrain flag.
     - Replaced by D3's fix. vp_bitalign now takes the slot step of a burst's first word from the
       picker (``slot_step``, ``moved``).
     - Logic bench case ``step_gap``: one DQ from 48 starting skews over one UI (every tie among them)
       stepped by +333 ps and back across a read gap, no bit wrong without rd_error or the retrain flag.
       On the RTL before the fix it read 1,651 bits wrong with no flag. ``tb_picker`` case "step across
       a read gap from a tie".
   * - C4
     - medium
     - The transistor lane opened its gate from a bench source rather than the logic's trained timing.
     - The lane opens the gate through gate_dly at the gate_cycle, gate_fine and read latency that the
       logic trained on the model in the same run.
     - The ``lane`` bench prints ``gate_cycle``, ``gate_fine`` and the gate latch's set time against
       the static preamble at the pads and the first toggling edge. In the sign-off run of ``.ci/run``
       the latch set 1.93 to 3.12 ns into the preamble and 1.16 to 2.75 ns before the first rise over
       the five corners, with 0 errors in 133 bits at each.
   * - C5
     - high
     - On the real strobe path at ff_hot clkb trails clk by 23 ps.
     - clk and clkb matched within 5 ps as driven through the channel.
     - ``make strobe-burst`` prints clk to clkb on both edges on every data cycle of lone reads. Before
       the fix ff_hot read +22 to +29 and -23 to -32 ps, from strobe_rx's input pair in triode there.
       With wider sink diodes and a smaller output driver the worst edge over the data cycles reads 1.9,
       4.2, 0.9, 3.1 and 4.8 ps from tt to ff_hot (twelve toggling cycles, three reads). The arbiters
       bench reads the skew on the data cycles of a lone read at every corner of ``make model-params``:
       within 4.1 ps on both edges with the trim centre unit.
   * - C6
     - high
     - The duty trim can't reach three sigma of the duty error at ff_hot, and the model takes the tt
       sigma at every corner.
     - σ(e) cut toward 7 ps, a trim over the mean ± 3σ at every corner, each corner's sigma in the model.
     - Partly. Every model run with seeds runs ``benches/strobe_rx_seeds.tcl`` on its own 30 seeds, and
       the parameter set takes that corner's sigma: 12.5, 18.6, 14.9, 9.8 and 9.8 ps from tt to ff_hot on
       the receiver with wider sink diodes (``make model-params``), against 7 ps. A fixed 2.5 trim units
       centre the trim on the data cycles' duty error, and vp_train judges the lock's range after both
       loops track, so the logic trains on every corner's parameter set at three sigma below the mean;
       at ss_cold the duty code then dithers one code from the trim's end (``strobe_rx_duty_sigma``,
       ``duty_trim_range``). ``make duty-spread`` runs the strobe path at the seeds nearest -3 and +3
       sigma with both loops searched. At ss_cold the seed at -3.14 sigma settled at duty code 7 on
       transistors (code 1 on the model) and the seed at +2.30 sigma at code 23, and at ff_hot the seeds
       at -3.03 and +1.80 sigma at codes 8 and 20, each with its spacings within 318.9 to 352.1 ps on the
       data cycles of three lone reads. No seed of the 30 reaches +3 sigma at either corner.
   * - C7
     - medium
     - early and late leave the lane as bare ports, and the strobe-path nets carry no wire load.
     - Decision flops on early and late, estimated wire loads on every strobe-path net.
     - Decision flops: each arbiter output goes through two retiming flops and deser2 in
       ``analog/lane.spice`` (the lock decision from tap2, the duty decision from tap0b), the lane prints
       ``decision_to_retime_ns`` and ``retime_to_decision_ns`` and counts its shares from the
       deserialised decisions, and ``make bbpd`` drives the arbiter 1 ps and 0.1 ps past its flip point
       (resolve 283 and 330 ps at tt with its wire loads, regeneration time constant 20.4 ps). Every
       strobe-path net of dly_ref, bbpd, deser2 and gate_dly carries an estimated wire load, and so do
       early and late in the lane. dly_line and dly_tapbuf are drawn (``layout/dly_line.tcl``) and
       simulated from their extracted netlists, so their wiring is extracted, not estimated. On the
       extracted line, after the restorer and the tap buffer's output PMOS were resized, the sampler
       taps' skew reads 2.3 to 4.3 ps over the corners (``make dly-code``'s measurement) against 5 ps; tap3 and dly_ref's outputs, on the arbiters alone, do
       not meet it (``tap_skew``).
   * - C8
     - low
     - vp_slice_rx packed with a 32-bit vp_bitfifo and dropped two words after 24 net later slips.
     - vp_slice_rx counts its net slip as ``slip_offset``; the packer holds the surplus bits of net
       later slips, 64 bits for 55 slips. The slice gives one byte a word clock and has no read gaps,
       so a longer run of later slips can't be carried: that limit is stated in the README.
     - Slice cases ``ppm_late`` and ``ppm_early`` (``tclsh tests/slice/run.tcl``): ±1000 ppm over
       40,000 bits, compared with the bits sent, no error, net slip ±40.
   * - C9
     - high
     - The stock flow on vp_byte (sky130hd, ctl_clk 8 ns, rclk 4 ns) gave 4,579 flops, 2,000 of them
       sample FIFO storage, and -12.5 ns of setup slack at the slow corner: the CTLE figure of merit
       was summed and compared in one cycle, gate_close and the FIFO write enable missed rclk, and
       slow-corner hold failed by 0.10 ns with a 5 % derate. Repair and routing ran 165 CPU minutes
       without finishing.
     - Figure of merit over five cycles, words registered into the pickers and the training, a
       parallel PRBS7 checker, the FIFO write enable and full from flops, four-entry sample FIFOs, and
       datapath-only maximum delays on the crossings in ``flow/vp_byte.sdc``.
     - ``make sta`` at synthesis level: +0.12 ns on rclk, +0.23 ns on the crossings, -0.35 ns on
       ctl_clk after the picker and the bit aligner were pipelined (vp_bitalign's offset from a
       pattern found in the cycle before, vp_regs' read into ``reg_rdata`` and vp_prbs7's error
       count, open), hold +0.29 and +0.15 ns, 6,286 flops. gate_close is the burst_end flop
       through one gate with strobe_rst, which must stay combinational because rclk is stopped when
       strobe_rst falls, and it meets rclk by 0.12 ns with a 2 ns output delay. The flow bench within 60 CPU minutes is later work and has not been
       run.
   * - C10
     - high
     - deser2 gave s0 to s5 the later strobe cycle at the logic's rclk edge, which benches read 1 ns late.
     - q0 loads on rclk's rise, q1 on its fall.
     - The lane, taking samples at rclk rises: ``half_cycle_difference`` -1, PRBS7 after sync.
   * - D1
     - high
     - The channel alone moves the strobe's high time by 18 ps over data cycles 5 to 12 after four
       toggling cycles.
     - A longer toggling preamble, equalisation of the slow tail in the receiver, or both. The preamble
       now toggles twelve cycles. Its length is one constant in each of the logic, the model and the lane
       benches, and a unit test fails when they differ.
     - Measured, not met at every corner: ``make strobe-burst`` prints the pads' own high time beside
       clk's on every data cycle. The pads move by 16 to 24 ps with four toggling cycles, 7.5 to 10 with
       eight and 4.8 to 5.6 with twelve; the receiver adds 4.4 to 11.1, 1.3 to 7.8 and 0.7 to 3.7 ps
       (``strobe_burst_rx_share``). With twelve the drift is 8.2 ps at ff_cold and ff_hot against 8 ps.
       The logic bench, the unit tests, ``make burst`` at tt and the transistor lane at every corner in
       the sign-off run cover the twelve-cycle burst.
   * - D2
     - high
     - The spacing budget with the duty loop summed to 40 to 45 ps against 40.
     - Budget respent (lock 8, arbiter offsets with clk to clkb 6, tap skew 5, drift 4, trim residual
       4, bbpd 3, margin 10).
     - Not covered yet: spacings on data cycles at ±3σ of the duty error at ss_cold and ff_hot.
   * - D3
     - high
     - Flagging every two-position move retrains on noise and misses C3's own case, where the
       selection is held at 2 on a tie and a +333 ps step gives selection 1 by the tie rule.
     - ``vp_picker`` keeps an edge estimate in eighths of a sample (the split of a tally between the
       busiest boundary position and its busier neighbour). The last word's estimate is held across
       the gap and the first word's move is taken the short way from it. A burst is flagged in
       ``rd_error`` and sets retrain when its whole tally moved from the last burst's by more than 7/8
       of a sample (UI/3 less the 40 ps spacing budget), or when its first word's move is 10/8 or
       more. A window whose busiest position holds a single transition no longer moves the selection.
     - ``step_gap`` as above (a burst that raises retrain must be flagged in ``rd_error``), and
       ``tie_hold``: a DQ held for 150 reads where its transitions split between two positions, at
       most 3 bursts flagged. ``tb_picker`` cases for a step each way from a tie, a short step across
       the slot, an unsure first move, a thin window and a tie held over gaps.
   * - D4
     - high
     - CI's CPU had no split by bench, and a loaded machine spent 253 CPU minutes.
     - A CPU line for each bench; order lanes, seed searches and crossings as make targets.
     - The order lanes are ``make order``. ``.ci/run``'s CPU from a clean clone is in the README
       (``ci_time`` in ``signoff/pending`` while it is over 130 CPU minutes).
   * - D5
     - medium
     - Holding the CTLE's DQ input to 0.5 µA over-constrains it.
     - Only VREF is held, by a VREF input under 0.5 µA or a per-byte VREF buffer.
     - As C2: the VREF input is left drawing its current and the buffer holds the line.
