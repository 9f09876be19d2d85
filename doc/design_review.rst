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
     - Not covered yet. Lone reads with Hi-Z gaps need ``vp_sfifo``, the flush clock (S4) and the
       cocotb bench of the x8 logic.
   * - R2
     - high
     - A gate opened through a strobe-domain synchroniser never opens, and a late close adds a strobe
       edge that flips div2 and the word parity.
     - The gate opens from ctl_clk inside the static preamble with no synchroniser, closes on a count of
       strobe edges and holds clk and clkb low. div2 is reset while the gate is closed.
     - Partly. The lane runs from Hi-Z through the static preamble, opens the gate there and releases
       div2's reset. The two-burst bench with offset seeds of both signs is not built yet.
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
     - Not covered yet. The statistical model prints the margin at the picked phase.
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
     - Not covered yet. ``vp_train`` and its bench on the model.
   * - R10
     - medium
     - Gate delay falls with temperature, so the corners used were not the delay extremes, and a 6-bit
       code pinned or stepped 7.2 ps.
     - Five corners, and a 7-bit code.
     - ``make dly-code CORNER=...`` prints the segment delay at codes 0 and 127 and the step at the
       lock code.
   * - R11
     - medium
     - VOH moves from 0.48 to 0.70 V over the corners, so a fixed VREF sits 50 to 60 mV off.
     - The pull-up code is set per corner for VOH = 0.6 V, and VREF is the mid-level at that corner.
     - ``benches/driver.tcl`` finds the code at each corner. The lane prints ``voh_mv``, ``vol_mv`` and
       ``mid_minus_vref_mv``.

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
     - Not covered yet. The x8 logic (``vp_sfifo``, ``vp_bitfifo`` per DQ) and its cocotb bench must
       deliver all 16 bits of every DQ of a skewed lone burst.
   * - S2
     - high
     - A self-synchronising PRBS7 checker passes a dead DQ (all zero predicts zero) and any bit
       alignment.
     - The lane's figure compares received bits with the bits sent. ``vp_prbs7`` counts seven zeros
       in a row as an error, which PRBS7 never has.
     - ``tests/slice/run.tcl`` case ``dead_dq`` fails against the sent bits and never synchronises.
       Alignment against a known seed at a known burst position belongs to ``vp_train`` (not built).
   * - S3
     - medium
     - After the static preamble the first strobe crossings are displaced by channel ISI, so the first
       samples and bbpd decisions are wrong.
     - At least two toggling strobe cycles before the first data bit, and their bbpd decisions are
       ignored.
     - The lane prints ``first_edge_shift_ps``, the displacement of the first four clk edges against
       the settled strobe. The lane leaves the first 40 bits out of its count. The rule for training
       and bursts is not built yet.
   * - S4
     - high
     - strobe_rx has no flush clock input and div2 is held in reset while the gate is closed, so the
       last word of a read never reaches the FIFO.
     - A flush-clock input with glitch-free switching on strobe_rx, the div2 reset held off until the
       last FIFO write, bbpd masked during flush, and a minimum gap between reads.
     - Not covered yet. strobe_rx has no flush input today.
   * - S5
     - high
     - No block delays the gate opening inside the preamble, and ctl_clk has arbitrary phase to the
       returning strobe.
     - A coded transistor gate delay spanning one ctl_clk period, with steps well below the preamble,
       trained by ``vp_train``.
     - Not covered yet. The lane bench opens the gate from its own source.
