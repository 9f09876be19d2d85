Design failures
===============

Each entry is a failure met while building the lane, with its cause and the fix. Entries stay after
the fix.

Channel
-------

- **Loss placement made the ladder unbuildable.** A 70/30 split of the 500 MHz loss between conductor
  and dielectric needed a loss tangent near 0.3, and the G-C branches then held more capacitance than a
  shortened ladder section had. Fixed with tan(delta) = 0.02, so conductor loss carries the 9 dB.
- **A loss tangent with constant C is not causal.** The fitted G-C branches add capacitance at low
  frequency, so the ladder could not match a constant-C line. Fixed by fitting the ladder to the line
  rebuilt from the fitted branches.
- **Shortened ladder on a very lossy line.** With R near or above wL up to a few hundred MHz, moving L
  and C into the T line changed the low-frequency loss, and a free fit drove L to zero. Fixed by scaling
  L and C together. About 0.6 dB of error to 1 GHz against the distributed line remains.
- **The plain capacitor fitted to nearly zero.** With the dielectric scale free, a section became pure
  G-C branches and the capacitive coupling vanished. Fixed by keeping a third of the section C in the
  plain capacitor and scaling the mutual C from the whole section C.
- **Negative skin branches** came out of plain least squares with closely spaced corners. Fixed with
  non-negative least squares.
- **ngspice 45 has no** ``ac list``, and PWL times printed to four digits were not increasing. Fixed
  with ``ac lin`` and PWL times in whole picoseconds.

DRAM end
--------

- **Pull-up range against step.** With an nfet_01v8 pull-up the width for 0.6 V ran from 54 um (ff_cold)
  to 130 um (ss_cold), which a 3-bit code cannot cover in 30 mV steps. Fixed with an nfet_01v8_lvt
  pull-up (46 to 72 um needed), giving steps of 26 mV at most.
- **Model bin failure at ff.** nfet_01v8 w=6 nf=2 and nfet_01v8_lvt w=4 nf=2 stop ngspice at ff_cold
  and ff_hot ("Pclm is not positive"). The finger width falls outside the bin that the total width
  selects. Fixed with nf=1 on that device. Every fingered size is now run at the ff corners.
- **q/qb skew of 53 ps** in mux2 with clk_b from a single inverter. Fixed with a matched clock splitter
  and P/N = 3 data buffers (10.7 ps at tt, 14.3 ps at most).
- **Duty moved with the code.** Minimum-width NMOS in the small pull-up legs' predrivers were too strong
  relative to the large legs (48.5 % at code 7, 51.1 % at code 1). Fixed with long-channel NMOS in those
  legs (49.5 to 50.0 % at tt).

- **Plain diodes stalled the lane.** phy_pad first used sky130_fd_pr__diode_pw2nd_05v5 and
  diode_pd2nw_05v5, whose models carry a series resistance below a nanohm. The lane and the lock search
  stopped now and then with "timestep too small" at an ESD diode. Fixed with the kit's ``_esd`` variants,
  which drop that resistance and put 1.1 ohm ahead of the junction, at the same pad capacitance.

CTLE
----

- **Too little peaking with the input pair at L = 0.15 um.** The pair's output resistance equalled the
  load and halved the gain. Fixed with L = 0.25 um, W = 160 um.
- **Output common mode spread.** With the bias resistor on a PMOS diode the output common mode ran from
  450 to 820 mV over the corners. Fixed by referencing the current to an NMOS diode (570 to 737 mV).
- **Tails out of saturation at ss_cold.** W = 40 um left 0.33 V of overdrive against 0.25 V available.
  Fixed with W = 200 um, nf = 20.
- **NaN passed the parser.** Tcl's ``string is double`` accepts "nan". Fixed with a strict number
  pattern, and a test case.
- **Output common mode 568 mV at ss_cold.** The sampler then failed to resolve 10 mV and the offset
  bench found no decision change for any seed. Fixed with a common-mode loop on the tails (663 to
  709 mV over the five corners).
- **First common-mode amplifier railed.** The lvt pair needed about 0.61 V of gate to source at 0.64 V
  in, which left its tail 59 mV at tt and 25 mV at ss_cold, so the loop saturated and the output common
  mode fell to 541 mV (tt) and 281 mV (ss_cold). Fixed by pulling the sense midpoint a third of the way
  to vdd through 20 kohm, with the reference carrying the same third, so the tail has about 0.3 V.
- **Common-mode offset from unequal legs.** The sensing leg drained to vdd and the reference leg into
  the diode. DIBL at L = 0.25 um gave 26 mV of offset, so the level came out 34 to 47 mV low at every
  corner. Fixed with a matched diode load on the sensing leg.
- **Reference from a share of vdd.** With 3/8 of vdd the common mode was 622 mV at ss_cold, where the
  sampler bench failed with 10 mV in, and 718 mV at ff_hot. Fixed with a reference from the NMOS bias
  gate plus a third of vdd (663 to 709 mV). The loads went to 1.2 kohm and the degeneration to
  1.58 kohm, so the tails stay near 0.6 mA and the DC gain near 1.2.
- **Large-signal headroom (first attempt, open).** With each half of the pair on its own source and the
  higher common mode, the ss_cold tails reached -124 mV of saturation margin at VOH with 200/0.5 tails.
  400/0.35 tails give -56 mV. A 240 um pair gave -37 mV at ss_cold but -141 mV pair margin at ff_hot,
  and a pfet_01v8_lvt pair at L = 0.35 um dropped the DC gain to 0.95 and left no gain peak at ff_hot.
  The margins stay in ``signoff/pending``.
- **Step deck stalled.** The common-mode step deck stopped with "timestep too small" at the 0.4 V fall
  of DQ with 50 ps edges. Fixed with Gear integration and 100 ps edges.
- **Driver short at ss_cold_lowrc.** lvstl_drv reaches only 518 mV at pull-up code 7 at that crossing,
  short of 600 mV, so the driver bench's calibration fails there. The large-signal bench takes the DQ
  levels as arguments for that run.

Sampler and back end
--------------------

- **Input pair too slow.** W = 4, L = 0.4 gave 880 to 970 ps clock-to-q at tt, because the lvt pair at
  0.65 V common mode sits near threshold. Fixed with W = 20, L = 0.15, nf = 4.
- **No drain precharge gave memory.** Removing it saved 90 ps but 10 mV decisions went wrong. Restored.
- **Tail at a model bin edge.** W = 6 nf = 2 stopped ngspice at ff with a negative ``pclm``. Fixed with
  W = 5 nf = 2.
- **Clock-to-q at ss_cold is 883 ps** against the 0.4 ns target with 10 mV in (unmet, see
  ``signoff/pending``). The lvt pair at 0.57 V common mode has little current against its own drain
  capacitance, and kickback pulls the input common mode down 40 to 70 mV. The retiming leaves 1 ns for
  the last rising sample, so the lane can still retime it.
- **Wrong clock edge in the setup and hold deck.** Three inverters in its clock chain inverted the
  clock. The pass-boundary check refused the unbracketed sweep. Fixed with two inverters.

Strobe receiver
---------------

- **PMOS threshold at long channel.** The first bias diode (W = 2, L = 1) sat at 1.5 V source-gate and
  the tail left saturation, because the pfet_01v8 threshold is about 1.0 V at L of 0.35 um or more.
  Fixed with an L = 0.15 um input pair and short, wide tails.
- **Cross-coupled keepers left duty error.** They gave 8 to 28 ps of corner-dependent duty error, and
  stronger ones latched. Replaced by blending each phase from both converter rails, which brought the
  systematic error to a few ps.
- **Slewing converter.** With 100 uA and small mirrors the duty spread under mismatch was 20 to 27 ps
  while the offset spread was only 4 to 6 mV, because slow rails with unequal up and down currents make
  duty error that a DC offset does not show. Three times the current and twice the widths brought it to
  11.9 ps sigma over 30 seeds, still above the 7 ps budget (open).
- **All-PMOS converter** gave -26 ps systematic duty error at ss_cold, because its output crossing sits
  a PMOS diode below vdd, away from the inverter thresholds. Dropped.
- **Gate latch has no power-up state.** With open and close both low, the operating point put the NOR
  latch at its midpoint, and at ss_cold clk and clkb both sat at vdd. The benches pulse close at start,
  as the logic's reset will.

Duty trim
---------

- **First unit four times too strong.** A trim unit of W/L 2/0.5 gave 14.7 ps of clk high time a code
  at tt. The trim moves the input crossing by a fixed offset, so its step in ps goes as the inverse
  of the strobe slope at the pads, and the post-channel sine crosses at 0.79 mV/ps, a quarter of the
  slope of the strobe_rx bench's 150 ps ramps. The unit is now W/L 1.1/1 (4.0 ps at tt), and the
  bench reads the step on the sine, as the mismatch bench reads the duty sigma.
- **Switched-off cells settled slowly.** With each cell switched off by one series PMOS, its source
  left saturation while off, and after a step from code 15 to 16 the high time took four strobe
  cycles (8 ns) to settle within 0.5 ps. Each cell now steers into vss when it is off, and the high
  time settles within 0.2 ps one strobe cycle after a code change.
- **Two's complement code broke monotonicity at ff_hot.** The first trim put d4's 16 units into
  sink_c below code 16 and the low bits' units into sink_t, so the sinks' common-mode current jumped
  by 31 units between codes 15 and 16. ``make strobe-rx-trim CORNER=ff_hot`` read code 15 3.7 ps
  shorter than code 16 instead of about 5 ps longer, while tt and ss_cold stayed monotone (3.79 to
  4.08 and 4.29 to 4.65 ps a code). The code is now taken in sign and magnitude, so the common mode
  moves by one unit a step on both sides of 16.
- **Floating switch nodes on one sink.** The first sign-and-magnitude trim steered each cell by the
  sign first and then by its bit, so at code 16 the switches next to sink_c were on and hung idle
  nodes on it while sink_t saw only open drains. ``make strobe-rx`` at code 16 then read clk and
  clkb duty errors of 2.9 and -0.2 ps at tt (1.4 and 1.4 ps before the trim) and up to 4.7 ps apart
  at ss_hot. The switch next to each sink is now the one that opens at code 16, the routes to vss are
  separate, and the single unit has a switch on sink_t that is never on.
- **Offset beyond the mismatch sweep at ff_hot.** The first 30-seed run at ff_hot stopped at seed 3,
  whose offset lay outside the ±20 mV DC sweep, after seeds of 9.4 and 2.1 mV with clkb duty errors
  of -24 and -57 ps. The receiver without the trim gives the same two seeds within 0.1 ps, so the
  spread belongs to the receiver. The sweep now spans ±60 mV in 250 uV steps, which keeps a seed near
  a minute at ff_hot.
- **Trim range short at ff_hot.** The mismatch bench at ff_hot (20 seeds, fewer than the
  usual 30 for time) gives an offset of 13.9 mV mean and 6.6 mV sigma, and a duty error of
  -26.7 ps mean and 20.7 ps sigma. Three sigma below the mean is -89 ps, and code 0 lengthens the
  high time by 76.6 ps at ff_hot, so the trim covers the receiver there to about 2.4 sigma. At
  ss_cold (30 seeds, 4.5 ps mean, 17.1 ps sigma) and tt it covers three sigma. Open. A larger unit
  gives the range at the cost of the step, which is 4.8 ps at ff_hot already, so the receiver's own
  spread at ff_hot is the better target.
- **Untrimmed duty error on the sine.** At code 16 the clk high time on the post-channel sine is
  21.7 ps short at ff_hot and 0.8 ps long at tt (``make strobe-rx-trim``), where the bench ramps
  read -7.4 and 1.4 ps. The slow crossing turns the converter's unequal rise and fall into a larger
  error. The trim covers it, but part of its range at ff_hot goes there.

Delay line and phase detector
-----------------------------

- **Lost edges at the slow end.** With two banks of 64 units a segment, the bank nodes' edges at
  ss_cold and code 127 took about 1 ns, half a strobe period, so the line swallowed pulses. Fixed by
  spreading the 127 units over four banks of 32 a segment.
- **Simulator abort on one device width.** nfet w=6 nf=2 stops ngspice at ff_hot (u0 negative at
  temperature). Sizes now avoid that finger width.
- **Slow, skewed tap buffer.** The transmission gate drove the output stage directly, which took 250 ps
  with 15 to 33 ps of true/complement skew. Three equal inverter stages on each leg after the split
  brought the skew under 9 ps at every corner run.
- **Unequal tap loads.** 40 fF more on tap2 made segment 2 read 14 ps long. Fixed with balancing MIMs on
  taps 0 and 1, and the segment is taken from taps 0 to 2.
- **Step too coarse.** With 8/18 drivers the step at ss_cold was 6 ps at the lock code. Fixed with 11/24
  drivers and a smaller restorer, which moves the lock into the fine part of the curve (3.6 ps).
- **Padding pair added too much delay.** An extra inverter pair pushed code 0 at ss_cold to 295 to
  313 ps, too close to 333 ps. Removed in favour of the smaller restorer.
- **Range at ff_hot is short of its aim.** Code 127 gives 397 ps against the 420 ps aim, 19 % over
  333 ps. Open.

Strobe path benches
-------------------

- **Spacing above 373 ps at ss_hot (first sign-off run).** The six spacings at ss_hot were 332, 319, 333,
  326, 313 and 376 ps, and at ff_hot 372 ps at most. tap2 and tap2b carried one slice of retiming flops
  while the 40 fF MIMs on taps 0 and 1 assumed eight, so tap buffers were unequally loaded. The MIMs were
  replaced by ``ff_load`` (six flop clock pins each), placed so that every sampler tap carries about 48
  flop clocks, the load of the whole byte. The spacings then lay between 310 and 368 ps at every corner.
- **Lock search settles too briefly.** In the 170-cycle lane run the bbpd at the searched code answers
  late at ss_cold (share of "early" 0.0) and early at ff_cold (1.0), while the 24-cycle search steps
  found a flip there. The channel's slow tail still moves the strobe duty after 20 cycles. Open.
- **Runs outside signoff used other model settings.** The Makefile's benches ran ngspice without the
  kit's HSPICE compatibility mode, which signoff sets. VOH at code 2 read 591 mV instead of 583 mV and the
  tt lock code 54 instead of 52. The Makefile now points ngspice at ``benches/spiceinit/.spiceinit`` and
  every figure in the README was taken again with it.

- **The bbpd reference missed the line's input buffer.** tap0 follows two buffer stages that the
  reference from clkb did not have, so the lock set three segments to the strobe high time less 178 ps
  at tt, and two spacings came out near 450 ps. Fixed with ``dly_ref`` in ``analog/dly_line.spice``, a
  copy of the input buffer with the segment's input load ahead of the tap buffer.
- **The channel has a slow tail.** A skin branch of 42.5 nH and 1.33 ohm (32 ns) makes the strobe's
  duty creep for about 40 cycles after the static preamble, and the bbpd changed its answer after 23
  cycles. The search now uses a 4 ns preamble and ignores the first 20 decisions of each step. Within a
  16-bit burst the strobe duty still moves by tens of ps (see S3 in the design review).
- **Logic threshold from a peak.** The threshold was taken from clk's overshoot to 1.92 V. The benches
  read ``v(vdd)`` instead.
- **Spacing test passed on the wrong edge.** The first synthetic clocks all had the same duty, so
  spacings taken on falling edges passed too. Each pin now has its own duty.

Slice logic
-----------

- **Every edge reported unknown.** Icarus's ``$isunknown`` returns 1 on a wide concatenation of known
  bits. Fixed by testing ``(^{...}) === 1'bx``.
- **Unknown state at start-up.** Reset was asserted only by an initial value, which is no edge. Fixed by
  asserting reset with an edge at 1 ps.
- **A wrong carried bit on a 9-bit word went unnoticed.** The picker stimulus had equal values in the
  samples that could be mixed up, and the drift case wrapped only once. Fixed with a stimulus that
  separates them and a 4000 ps drift, four wraps each way.

Lane bench
----------

- **Behavioural bring-up stalled.** XSPICE flops and bridges between B-source blocks drove the time step
  to 1e-24 s ("timestep too small" at the behavioural CTLE output). Fixed by keeping behavioural
  stand-ins only for the analog front end and using the transistor samplers, flops and divider from the
  start.
- **Spacing bench past its time-out.** Its seven-step bisection for the lock code took the whole
  15 minutes at every corner once the model benches ran beside it in sign-off. Fixed by starting the
  search at the corner's code from the last lock search and growing the bracket from there, which
  costs two or three simulations (6.6 minutes in all at ff_hot on an idle machine), and a 25-minute
  time-out.
- **The lane ran at 1.9 CPU s per ns.** ``tran 5p`` also caps the internal step at 5 ps in ngspice.
  Fixed with an explicit 25 ps maximum step; the waveforms are linearised to 5 ps for the
  measurements.

Byte logic
----------

- **Loop step per word overshot.** Every decision of a burst sees the same codes, so stepping once per
  word moved the delay code three steps past lock. Fixed with one step per burst on the summed votes of
  words 1 to 3.
- **Duty search after the lock ran away.** The duty arbiter compares the rising edge of tap3b with the
  next clk rise, which gives the sign of the duty error only while the lock holds. A duty search with
  the delay code held drove the high time to twice its error and ended pinned at a range end. Fixed by
  running both loops together: a strobe cycle whose lock and duty decisions agree votes on the duty
  code, and one whose decisions differ votes on the delay code.
- **CTLE selection by share chose a closed eye.** Picking the code whose transitions were most
  concentrated, as a share of all transitions, chose code 0 at ss_cold, an eye with half the
  transitions, and every DQ then failed word alignment. Fixed by using the count on each DQ's busiest
  boundary position, summed over the eight DQ.
- **Alignment read left on the wire.** The alignment step counted the last settle burst as its first
  alignment burst and finished while its own last read was still on the wire, whose two beats then left
  on ``rd_data``. Fixed by counting only alignment bursts.
- **Duty trim range at three sigma.** With a duty error of 33.6 ps (three times 11.2 ps) and a design
  step of 2.5 ps, the trim settled 13 to 15 steps above its centre, and training at ff_cold ended in
  ERR_DUTY_RANGE. The design step of the trim is now 3 ps (plus and minus 45 ps over the 5-bit code).

Model
-----

- **Delay-line bits do not add.** A segment table built from single-bit codes missed code 127 by 120 ps
  at ss_cold. Replaced by a monotone cubic through nine codes; two check codes miss by 0.05 to 0.63 ps.
- **Clocked samplers in the pulse runs** cost about 2 CPU minutes a code. The sampler clocks are held,
  three evaluating and three precharging, so the CTLE sees the samplers' input load but not their
  kickback.
- **bbpd bisection stalled ngspice** with "timestep too small" at skews of 1.25 and 2.5 ps (0.5 and
  1 ps steps). The bisection now uses a 0.97 ps step.
- **Jitter density cut at 6 sigma** put the 1e-12 edge 90 ps in instead of 104 ps. The density now
  reaches 8 sigma.
- **Strobe pad crossing 2 UI off.** The crossings of a toggling pattern repeat every 2 UI. The crossing
  nearest the pulse's half-height rise is taken.
- **benches/model.py shadowed the model package.** In the planted-fault copy the logic bench's
  simulator found ``benches/model.py`` ahead of the ``model`` package on its path, so the training
  stopped with an import error and the fault looked like a crash. Fixed by moving the project root
  to the front of the path that the cocotb runner hands on.
- **A failed training crashed the model bench.** The estimate refuses a state without trained phases,
  so a circuit slip that stopped training gave no figure at all. The bench now prints the error code and
  a BER of 0.5, the rate of a guessed bit, and the row fails on that figure.

Crossed corners
---------------

- **Pull-up range sized on cancelling corners.** The locked corners pair slow NMOS with
  high-resistance termination, and the two effects cancel on VOH. At ss_cold_lowrc, fs_cold and
  ff_cold_highrc no code comes within 15 mV of 600 mV (518, 571 and 687 mV at the nearest). Open; the
  code needs about 90 mV more range at each end.
- **Receiver duty error at sf and fs.** 11.6 ps at sf_cold and -8.3 ps at fs_hot, from unequal rise
  and fall through the output stages. The spread of 19.9 ps can't be met by the stage ratio alone. Open
  until strobe_rx has its trim.
- **Tap buffer skew above 10 ps.** True to complement skew is 12.8 ps at ss_cold and 19.2 ps at
  sf_cold on the loaded taps 0 to 2, so the earlier reading of under 9 ps at every corner no longer
  holds with the flop loads. Open.
