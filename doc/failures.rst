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
- **Large-signal headroom (first attempt).** With each half of the pair on its own source and the
  higher common mode, the ss_cold tails reached -124 mV of saturation margin at VOH with 200/0.5 tails.
  400/0.35 tails give -56 mV. A 240 um pair gave -37 mV at ss_cold but -141 mV pair margin at ff_hot,
  and a pfet_01v8_lvt pair at L = 0.35 um dropped the DC gain to 0.95 and left no gain peak at ff_hot.
  The margins stayed in ``signoff/pending``.
- **Headroom budget of the first design.** The bench drives DQ from 0 to 0.6 V about a VREF of 0.3 V.
  At ss_cold the pair (L = 0.25 um) has a threshold of 0.99 V and needs 1.10 V of gate to source at
  VREF, 1.04 V on the half at VOH (less current) and 1.14 V on the half at VOL. At VOH the source
  reaches 1.64 V, which leaves the tail 0.07 V of the 1.71 V supply against 0.12 V of saturation
  voltage. At VOL the other half holds its source at 1.14 V with its drain at the high output of
  0.85 V, which leaves 0.28 V against 0.17 V. The tail and pair margins add up to +57 mV at ss_cold,
  +42 mV at ss_hot and +159 mV at ff_hot, so each corner has room on its own. The gate to source
  voltage at VREF, however, falls from 1.10 V at ss_cold to 0.92 V at ss_hot and 0.91 V at ff_hot,
  and the source moves with it. While the gate sits at the DQ level, a pair with a lower source
  helps the tails at ss_cold and takes the pair out of saturation at the hot corners, and the output
  common mode cannot fall far enough at the hot corners, since the sampler needs about 0.65 V. The
  source has to sit near vdd - 0.42 V at VREF at every corner, so the input needs a shift that grows
  by about 0.2 V from ss_cold to ss_hot.
- **Input level shift with a source loop (second attempt, met).** The pair is now W = 240 um,
  L = 0.18 um, whose lower threshold puts the source at about 1.27 V at ss_cold with no shift. Each
  gate is fed from its input through 10 kohm bypassed by 2 pF, with 133 kohm to vss, so the divider is
  0.93 at DC and with the gate capacitance at high frequency. A PMOS current into each gate node lifts
  the gate, by 0.03 V at ss_cold, 0.18 V at tt, 0.21 V at ss_hot and 0.43 V at ff_hot. An eighth-size
  replica of the VREF half, driven from the shifted VREF, and a small amplifier set that current so
  that the replica's source sits at 0.75 vdd (1.28 V at ss, 1.42 V at ff). The degeneration resistor
  went from 1.58 to 1.43 kohm to keep the DC gain near 1.2 behind the divider. The gains to VOL and to
  VOH now differ by 5 % at ss_cold, where they differed by 42 %. Both margins are positive at every
  corner run (table below, ``make ctle`` and ``make ctle-large`` at each corner, and at ss_cold_lowrc
  with ``DQ_LEVELS="600 0"``). The sampler bench at ss_cold resolves at the new common mode of 672 mV
  (728 ps with 10 mV in, no decision errors), and ``make offset`` at tt resolves at 686 mV. The DQ
  input now loads the pad with 0.21 pF at 625 MHz (ss_cold, code 7) where it was 0.16 pF, which the
  lane has not run with yet. No third attempt was needed.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking, DC gain (dB)
     - common mode (mV)
     - power (mW)
     - gain to VOL, to VOH
     - tail, pair margin (mV)
   * - tt
     - 9.23, 1.50
     - 686
     - 2.49
     - 1.166, 1.209
     - +84, +118
   * - ss_cold
     - 9.89, 1.86
     - 672
     - 2.01
     - 1.210, 1.265
     - +66, +68
   * - ss_hot
     - 8.61, 1.40
     - 661
     - 1.96
     - 1.146, 1.200
     - +56, +62
   * - ff_cold
     - 8.69, 1.16
     - 707
     - 3.20
     - 1.125, 1.160
     - +111, +179
   * - ff_hot
     - 7.98, 0.77
     - 702
     - 3.13
     - 1.075, 1.108
     - +100, +171
   * - ss_cold_lowrc
     - 9.25, 1.76
     - 688
     - 2.72
     - 1.191, 1.263
     - +45, +40

- **Shift loop that followed DQ.** The first version of the loop sensed the midpoint of the pair's own
  sources. In a DC level the loop re-centred the sources, so the bench margins looked better than in
  data, where the loop (well below 1 MHz) holds its state. After a long low level, as between read
  bursts, it would have held a shift about 0.14 V too high on both gates. Fixed by sensing the replica,
  which sees VREF only, so the margins at each DC level are those seen in data.
- **Divider droop from the bottom plate.** With the bottom plate of the 2 pF capacitor and the wiring
  (40 fF) on the gate, 169 kohm to vss left a droop of 0.13 dB from 1 to 30 MHz at code 0 at ss_cold,
  a slow tail of about 1.5 %. Fixed with 133 kohm (flat within 0.01 dB at ss_cold). The low MIM
  capacitance at ff_hot still leaves 0.17 dB.
- **Step deck stalled.** The common-mode step deck stopped with "timestep too small" at the 0.4 V fall
  of DQ with 50 ps edges. Fixed with Gear integration and 100 ps edges.
- **Driver short at ss_cold_lowrc.** lvstl_drv reaches only 518 mV at pull-up code 7 at that crossing,
  short of 600 mV, so the driver bench's calibration fails there. The large-signal bench takes the DQ
  levels as arguments for that run.
- **Output offset over mismatch (first attempt, met).** The offset bench (``make ctle-offset
  CORNER=...``, 30 seeds, the largest sigma of the eight codes) gave 11.7, 12.0 and 11.2 mV of output
  offset sigma at tt, ss_cold and ff_hot, 34 to 36 mV at three sigma against the 20 mV budget. We ran
  10 seeds at tt with mismatch on in one device group at a time (a scratch run outside the project
  benches), using copies of the kit's device wrappers with the mismatch switch off for all the other
  devices. The loads gave 9.3 mV, the tails 7.0 mV, the shift current sources 3.4 mV and the pair 1.9
  mV. The shift resistors, degeneration, common-mode loop and replica each gave 0.5 mV or less. Each
  load at W = 1.41 um, L = 4 um mismatched by about 1.2 %, most of it in the contact heads. Each half
  has its own tail, so a tail current error reaches the outputs almost whole.

  The loads went to W = 4, L = 13.5 um (the same 1.2 kohm, about 0.34 %). The tails, their replica
  and the bias diodes xpref and xpdummy went to L = 0.7 um at the same W/L, four times the area. The
  shift sources went to W = 40, L = 4 um. The longer tails have a higher output resistance and so
  take away less degeneration, which cut the DC gain at code 7 from 1.50 to 1.13 dB at tt. xrdeg
  therefore went from 1.43 to 1.35 kohm. The bias diodes must have the tails' length, because with
  them left at L = 0.35 um the mirror ratio fell and the common mode dropped to 609 mV at tt.

  The output offset sigma is now 4.80, 4.84 and 4.94 mV at tt, ss_cold and ff_hot (14.4 to 14.8 mV at
  three sigma), and 4.62 and 4.90 mV at ss_hot and ff_cold, with code 0 the largest at every corner.
  The small-signal and large-signal figures stay met (table below). The common-mode loop now settles
  in 16.4 to 16.8 ns with 3.5 to 4.4 % overshoot, where it took 12 to 15 ns, because the tail gates
  are four times larger. The common mode at ff_cold rose from 707 to 716 mV, 4 mV inside the 0.72 V
  end of its range. The pulse responses in the committed model parameter sets and the lane have not
  been run with this CTLE yet.

.. list-table::
   :header-rows: 1

   * - corner
     - offset sigma before, after (mV)
     - peaking, DC gain (dB)
     - common mode (mV)
     - power (mW)
     - gain to VOL, to VOH
     - tail, pair margin (mV)
   * - tt
     - 11.71, 4.80
     - 9.31, 1.51
     - 695
     - 2.52
     - 1.168, 1.206
     - +85, +108
   * - ss_cold
     - 12.04, 4.84
     - 9.95, 1.89
     - 683
     - 2.03
     - 1.215, 1.265
     - +68, +57
   * - ss_hot
     - not run, 4.62
     - 8.53, 1.52
     - 670
     - 1.96
     - 1.163, 1.214
     - +57, +51
   * - ff_cold
     - not run, 4.90
     - 8.84, 1.08
     - 716
     - 3.26
     - 1.116, 1.146
     - +111, +170
   * - ff_hot
     - 11.25, 4.94
     - 8.03, 0.79
     - 708
     - 3.16
     - 1.078, 1.108
     - +99, +162
   * - ss_cold_lowrc
     - not run
     - 9.36, 1.77
     - 699
     - 2.75
     - 1.192, 1.260
     - +47, +30

- **DC current out of the CTLE inputs (first attempt, met).** The level shift of each gate was a
  current into a node fed from the input through 10 kohm, so the whole shift current left through the
  input. ``make ctle-large`` now prints the DC current into DQ and VREF at the corner's DQ mid-level, at
  codes 7 and 0. It read -15.1, -0.06, -15.8, -25.5 and -45.0 uA at tt, ss_cold, ss_hot, ff_cold and
  ff_hot (negative flows out of the input), the same at both codes and on both inputs. Eight slices
  on one VREF source of 1 kohm would move VREF by 0.12 V at tt, against the 10 mV budget of VREF
  against the DQ mid-level.

  Any DC path from the input to the gate carries the shift over its own resistance, so the series
  resistor went from 10 kohm to 1.5 Mohm (xhigh_po, W = 0.69 um), which keeps the current under 0.5 uA
  at the 0.43 V shift of ff_hot. The shift sources went from 46 uA to 0.3 uA at most (two W = 4,
  L = 20 um in series, since the models stop at L = 20 um). The resistor to vss went to 15.1 Mohm.
  Its own parasitic capacitance and that of the series resistor add about 0.1 pF to the gate, so the
  capacitive ratio fell from 0.93 to 0.91, and the resistive ratio was set to match it. A first try at
  20 Mohm with a 1.41 um series resistor left the gain at 1 MHz 0.50 dB below that at 1 kHz at tt,
  and 14.4 Mohm with the 0.69 um resistor left +0.12 dB at tt and -0.10 dB at ff_hot.

  The gate nodes now form a pole near 50 kHz (1.4 Mohm with about 2.2 pF) inside the source-level
  loop, where the pole was at 8 MHz. The loop's amplifier was therefore cut from 1 to 2 uA to about
  0.1 uA (two W = 0.42, L = 10 um in series as its tail), to bring its unity-gain frequency below
  that pole. At 0.42/40 in all (about 50 nA) the operating point did not converge at ss_cold or
  ss_hot (gmin and source stepping failed), which 0.42/20 fixed.

  The input current is now -0.10, +0.002, -0.11, -0.17 and -0.31 uA (table below), and every figure
  that was met stays met. The divider ratio of 0.91 costs 0.12 to 0.25 dB of DC gain against the
  last design. The divider now holds a mismatch of -0.14 to +0.13 dB between its capacitive and
  resistive ratios for several microseconds, where the old one settled in about 20 ns. After a long
  idle at VOL this leaves the DQ gate up to about 1.6 % of the 0.3 V step from VOL to VREF off its
  level, about 5 mV at the input, for a whole burst. No bench judges that yet. The loop's phase
  margin with the new pole has not been simulated, since every bench starts from the operating
  point and none runs long enough to see the loop move. The DQ input also carries about 20 fF more
  from the series resistor's parasitic capacitance, which the lane has not run with.

  ``make ctle-offset CORNER=tt`` gives 5.67 mV of output offset sigma (code 0, 17.0 mV at three
  sigma), where the last design gave 4.80 mV. The other corners have not been rerun. In that run seed
  24 at code 4 reached an operating point with inp 66 mV above its source behind about 40 ohm, which
  cannot be a solution, and its gain of about 1e-5 made the input-referred sigma of code 4 read
  37 V. The gate nodes and the loop now sit at 0.1 to 0.3 uA behind tens of Mohm, so the operating
  point is poorly conditioned. That seed's output offset at code 4 (-1.7 mV) is inside the spread but
  is not trusted, and the row is kept in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - corner
     - input current before, after (uA)
     - peaking, DC gain (dB)
     - divider step (dB)
     - common mode (mV)
     - power (mW)
     - gain to VOL, to VOH
     - tail, pair margin (mV)
   * - tt
     - -15.14, -0.099
     - 9.30, 1.39
     - +0.075
     - 695
     - 2.45
     - 1.143, 1.178
     - +94, +113
   * - ss_cold
     - -0.063, +0.002
     - 9.87, 1.84
     - +0.133
     - 683
     - 2.03
     - 1.191, 1.237
     - +76, +62
   * - ss_hot
     - -15.79, -0.105
     - 8.46, 1.46
     - +0.118
     - 670
     - 1.90
     - 1.140, 1.187
     - +67, +54
   * - ff_cold
     - -25.50, -0.167
     - 8.93, 0.89
     - -0.125
     - 716
     - 3.14
     - 1.091, 1.118
     - +120, +175
   * - ff_hot
     - -44.99, -0.313
     - 8.21, 0.59
     - -0.142
     - 708
     - 2.96
     - 1.054, 1.082
     - +110, +164
   * - ss_cold_lowrc
     - not run, +0.019
     - 9.41, 1.61
     - -0.115
     - 699
     - 2.75
     - 1.169, 1.229
     - +56, +34

- **Input current into VREF.** The level shift of attempt two appears across the 10 kohm from each
  input to its gate, so each input drives 15 to 45 uA back into its source. Through the lane's 1 kohm
  VREF source that put the mid-level 16.8 mV below VREF at tt. A shift through 1.5 Mohm and 15 Mohm
  with 0.3 uA sources cut the current to 0.31 uA, but the pulse bench at tt then settled at a false
  operating point with the DQ pad at 77 mV, and one offset seed did the same, so that change was
  withdrawn. Open (``ctle_input_current``).

VREF buffer
~~~~~~~~~~~

The CTLE keeps its 10 kohm shift resistors, and one buffer a byte (``analog/vref_buf.spice``) holds
VREF against the current of all eight VREF inputs. ``make vref`` runs eight loaded CTLEs on one VREF
line through the buffer from the 1 kohm bench source.

- **Bias current below the hand estimate.** The first sizing runs had the buffer alone, its output
  loaded by a plain current source. The first bias diode (W = 4, L = 2 um) needed 1.28 V of source to
  gate at 4.7 uA at tt, so 100 kohm gave 3.4 uA at ss_cold, and the pair with L = 2 um left its tail
  0.10 V. Fixed with a wider diode (W = 8 um), 60 kohm and the pair at L = 1 um, which leave the tail
  130 mV at ss_cold.
- **Low-threshold input pair in triode.** With pfet_01v8_lvt in the pair, the drains (0.62 to 0.80 V)
  sat more than a threshold above the 0.3 V gates. In the same sizing runs the output was 14 mV low
  at tt and 282 mV low at ff_hot with no load. Fixed with pfet_01v8, whose higher threshold the tail
  can still carry.
- **VREF kicked by 128 mV.** With the first buffer (1.8 pF Miller capacitor, no decoupling) the
  transient of ``make vref`` at tt gave 85 mV on the rise of all eight DQ and -128 mV on the fall, at
  slice 0 at one end of the line, settling to 1 mV in 6 to 44 ns. Each DQ edge moves the pair
  sources, and the charge reaches VREF through the gate of the VREF half and the 2 pF shift capacitor
  of every CTLE, far faster than any loop can answer. Fixed with 40 pF on the buffer output (two stacked MIM layers on
  100 x 100 um), which brings the excursion to 5 to 10 mV.
- **Phase margin with the decoupling.** 40 pF moves the output pole to the sink's gm over 40 pF, about
  3 MHz at ss_cold where the inputs draw almost nothing. A loop-gain run outside the repository (the
  loop opened at the feedback gate by a large inductor, eight CTLEs loading the line) gave 29 degrees
  at ss_cold with the 1.8 pF Miller capacitor. The Miller capacitor went to 7.2 pF and the pull-up to
  three times its current (0.1 to 0.18 mA), which gave 78 degrees at ss_cold and 89 degrees at ff_hot
  in the same run, with unity gain at 2.0 and 3.5 MHz. That run is not a bench of the project. The
  step transient of ``make vref`` is the committed check.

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
  the last rising sample, so the lane can still retime it. With the CTLE's common-mode loop it is
  670 to 745 ps. Since every sample is retimed one strobe cycle later, the first retiming flops keep
  at least 568 ps of setup margin at ss_cold with 10 mV in (``make backend CORNER=ss_cold``).
- **Wrong clock edge in the setup and hold deck.** Three inverters in its clock chain inverted the
  clock. The pass-boundary check refused the unbracketed sweep. Fixed with two inverters.
- **Tap buffer skew with 88 flop clocks a tap.** Retiming every sample one strobe cycle later puts
  eleven flops a slice on tap2, and the balance loads bring every sampler tap to the byte's 88 flop
  clocks. ``make dly-code`` at tt then reads a true to complement skew of 11.9 ps on taps 0 to 2
  against 10 ps, where the same bench with 48 flop clocks a tap reads 3.9 ps. Open (``tap_skew`` in
  ``signoff/pending``). A chain with the same edges that keeps the middle flops of r0, r1, f0 and
  f1 off tap2 would need 56 flop clocks a tap, where the same bench reads 5.4 ps. Fixed in the tap
  buffer instead (see the entries under the delay line on the skew with 91 flop clocks).
- **Retiming flop outputs on the sampler complements.** In the first lane run of the later retiming,
  the middle flops of r0 and r1 drove nodes named ``r0b`` and ``r1b``, which are the samplers' ``qb``
  outputs. r0 and r1 then changed at any phase of the strobe cycle, and the lane counted 11 errors at
  tt and 10 at ss_cold. Fixed by naming the retiming stages ``r0d1``, ``r0d2`` and so on.
- **Word halves in the wrong strobe cycles.** deser2 loaded q0 on rclk's fall and q1 on its rise, and
  the lane put q0 on s0 to s5. At the rclk rise where the logic's flops take a word, q1 still held the
  strobe cycle that the rise before had taken and q0 the one that the fall had taken since, so s0 to s5
  carried the later cycle where the samples port puts the earlier one. The decision deserialisers were
  wired the same way. Every bench missed it, because the lane, burst and order benches read the samples
  1 ns after each rclk rise (the back-end bench 1.5 ns), after the rising-edge flop had already taken
  the next cycle, which no flop on rclk can see. Read at the rise itself, the lane at tt found the halves
  one strobe cycle the wrong way round (``half_cycle_difference`` +1, every phase-1 sample right over
  142 bits) and vp_slice_rx never reached PRBS sync (0 bits compared). Fixed by loading q0 on the rise and
  q1 on the fall. The benches now take every deserialiser output at the rclk rise, and the lane counts
  bits only from 32 right bits in a row, as the logic's checker syncs.
- **Half an rclk period into the sample FIFO.** With q1 loaded on rclk's fall, the later half of each
  word reaches the logic half a period before it is taken. ``flow/vp_byte.sdc`` times that half from
  the fall, and ``make sta`` then read -0.31 ns on rclk through the FIFO entry's write mux2 (0.63 ns at
  ss). Fixed by mapping the logic in front of the rclk flops without mux2, which gives two nand2 stages
  and +0.17 ns.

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
- **Input pair in triode at ff_hot.** Through the channel at ff_hot clk and clkb both lost about 25 ps
  of high time (clk to clkb +22 to +29 and -23 to -32 ps, design review C5). The sink diodes (W/L 14/0.7)
  sat at 0.87 V there, 72 mV below the pair's common source with the pads at 0.3 V, so the pair ran in
  triode and the gain to mid_t and mid_c fell from 6.2 to 2.0 (1.3 with the pads at the burst's 0.25 V).
  The slow converter input then made the rails rise 38 ps later than they fell, and the helper blend,
  whose two inputs to a rising phase edge arrived 100 ps apart against 13 ps for a falling one, passed
  22 ps of it on. The same loss of gain took the offset sigma at ff_hot to 6.6 mV. Fixed with sink
  diodes and fold copies of W/L 42/0.5, which keep the pair at 0.14 V or more and the gain at 5.6 there.
- **Keepers between the phase nodes** (0.42/1 and 0.8/2 inverter pairs) cut the ff_hot skew only to 16
  and 10 ps and made the path 8 to 16 ps slower. Keepers between the NAND outputs (0.42/1) moved ss_cold
  from 7.5 to 6.1 ps. Neither was kept.
- **Pass-gate blend latched.** Driving each phase node from one rail through an inverter and from the
  other rail through a pass gate held clk to clkb within 1 ps at all five corners through the channel
  (the pass gate twice the inverter, the NAND pull-down 2.2 um), but it ties each rail, a high-impedance
  mirror output, to a node driven from the other rail. That loop latches: the mismatch bench's DC sweep
  found clk bistable within about 2 mV of balance at tt and ss_cold and could not read the offset, and
  the rails, now loading the phase nodes, slowed enough to raise the mirrors' share of the duty sigma.
  Replaced by the helper blend with the wider sink diodes and a smaller output driver.
- **Output stage skew over the corners.** With the wider sinks the phase nodes matched within 2 ps at
  every corner, but the NAND and driver still spread clk to clkb over 10.5 ps, from -3.8 ps at ss_cold
  to +6.7 ps at ff_hot. A clk rise takes the NAND's pull-down and the driver's pull-up, a fall the other
  two, so the PMOS to NMOS ratio of a corner drops out only when both stages are about equally fast, and
  the driver (3.2/7) was half the NAND's delay. Halving it brought the spread to about 8 ps. A wider NAND
  pull-down shifted ss_cold more than ff_hot (2.0 to 2.6 um moved clk to clkb by 12 to 14 ps), so the
  driver's PMOS is the centring knob.
- **Longer converter mirrors raised the duty sigma.** Mirrors of twice the length and width (PMOS
  24/0.3, NMOS 12/0.3) halve their threshold sigma, but their nodes slowed so much that the duty error
  per mV doubled, and the mirrors' share at tt rose from 10.4 to 12.0 ps.
- **Buffered rails left clk to clkb spread over the corners.** An inverter on each rail ahead of the
  pass-gate blend lightened the rails and cut the mirrors' share at tt from 10.4 to 7.6 ps, but the
  blend then took the early edge through the pass gate at one phase node and through the inverter at the
  other, so clk to clkb spread from -1.0 ps at ff_hot to +8.3 ps at ss_cold; stronger buffers made it
  12.2 ps. The loop through the pass gates also remains, so it was not pursued.

- **The bench's sine hid the clk to clkb skew at ff_hot.** The strobe_rx bench drove the pads with an
  assumed 125 mV sine and read 7.4 ps of clk to clkb skew at ff_hot, where the strobe path through the
  channel gives 23 to 32 ps (design review C5). The bench now drives the receiver through mux2,
  lvstl_drv, the channel and phy_pad in lone-read framing and reads the data cycles: +25.7 and -26.6 ps
  on the two edges at ff_hot, within 2 ps of ``make strobe-burst`` at every corner. Its trim run stays
  on the sine. The skew itself is still open (``strobe_burst_clkb_skew``).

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
- **Wider sink diodes raised the step.** The sinks of W/L 42/0.5 load sink_t and sink_c with more gate,
  so the first stage slows and a code's offset costs more time at the crossing: the step on the
  post-channel sine rose from 4.5 to 5.45 ps at ss_cold. A unit of W 0.92 um only brought it to 4.93 ps
  (5.13 ps at the largest code step), since the current of a narrow L = 1 um PMOS falls less than its
  width. The unit is now W/L 0.8/1.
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
- **Training failed at ss_cold with each corner's own duty sigma.** Once the model took each corner's
  duty error sigma from its own seeds (18.6 ps at ss_cold over 30 seeds, 14.9 ps at ss_hot, against the
  11.2 ps of tt that every corner had used) and its strobe terms from the data cycles of a lone read,
  the logic's training on the ss_cold parameter set at three sigma below the mean ended in
  ``ERR_LOCK_RANGE``: on the untrimmed strobe, about 58 ps short, the lock's search settled at delay
  code 0, whose segment is 308 ps at ss_cold with the wire loads, and the duty loop then ran to code 0
  as well. At -40 ps it trained (duty codes 3 to 5). The strobe's high time on the data cycles is 3 to
  15 ps short at every corner, so the trim's range sat off centre. A fixed 2.5 trim units into sink_c
  (``xtrim_centre``) now lengthen the high time by 6 to 8 ps at code 16 (the arbiters bench reads
  -1.3, +5.0, -5.8, -3.3 and -9.4 ps from tt to ff_hot against -8.9, -2.8, -14.2, -9.5 and -15.0 ps
  before). ss_cold then trained, but ss_hot still ended in ``ERR_LOCK_RANGE``, because the lock's
  search runs at duty code 16 on the untrimmed strobe and settled at code 0 before the duty loop had
  moved. vp_train now judges the lock's range only at the end of the tracking phase, where both loops
  have moved together (the ``no_lock`` case, with every segment at 150 or 600 ps, still ends in
  ``ERR_LOCK_RANGE``). All five corners then train at three sigma below the mean, and ss_hot at -50
  and +56 ps, but the duty code dithers down to 1 at ss_cold and at ss_hot at -50 ps, one code from
  the end of the trim (``duty_trim_range``).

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
- **Tap buffer skew with 91 flop clocks a tap.** With the byte's 91 flop clocks and eight samplers on
  every sampler tap, ``make dly-code`` read 12.6 ps at tt, 29.1 ps at ss_cold, 12.9 ps at ff_cold and
  3.0 ps at ff_hot between a tap's rise and its complement's fall, before the bench carried the lane's
  30 fF of tap wire. The 8/18 output stage drove about 0.5 pF with a fan-out near 12, so its slow rise
  against the complement's fall set the skew, and that difference follows the P/N balance of the
  corner. The drivers now taper by about
  3.5 to a 24/44 output stage, with a 3/6.6 first stage, and the complement inverter of the split is
  a little wider than the pass gate. The sampler taps then read the skews in the results table.
- **The output PMOS ratio alone swung the skew.** On a scratch deck of one tap buffer with the same tap
  load (not kept), widening the 8 um output stage's PMOS from 18 to 24 um moved the skew at tt from
  -13.3 ps to +18.1 ps. A slow output edge makes the skew hinge on the ratio, so the stages were resized
  rather than the ratio trimmed.
- **A 7 um second stage in two fingers stopped ngspice at ff_cold** ("Pclm is not positive", the
  3.5 um finger's bin). The stage is 8 um in two fingers.
- **A small second stage tilted the skew over the corners.** With 5/11 between a 2/4.5 first stage
  and the 24/54 output the scratch deck read up to 14 ps at ss_cold and 9 ps at ff_hot, and with 8/16
  it tilted the other way (6 ps at ss_cold, 12 ps at ff_hot). A corner's P/N mismatch moves every
  stage's rise against its fall, and those shifts cancel along a leg only when the alternate stages'
  delays add up alike. A faster 3/6.6 first stage brought the rise against fall difference to within
  2 ps of one value over tt, ss_cold, ss_hot and ff_hot, and the output PMOS then centred it.
- **First full bench at ff_hot read 5.5 ps.** The scratch deck gave 4.0 ps at ff_hot with a 45 um
  output PMOS, but ``make dly-code CORNER=ff_hot`` read 5.54 ps, because the line's own restorer gives
  the tap buffer a different input edge. The PMOS is 44 um.
- **tap3 and the reference carry a light load (open).** tap3, tap3b and dly_ref's outputs drive only the
  two arbiters and 3 fF of wire, and the buffer sized for 0.5 pF reads 8.9 ps at tt and 15.8 ps at
  ss_cold there (5.4 and 9.7 ps with the old buffer and no wire). The lock arbiter compares two true outputs and the
  duty arbiter two complement outputs of equal buffers with equal loads, so this skew cancels in both
  and enters no spacing. A scratch 8/15 output stage for these buffers still read 6 to 9 ps at light
  load. Open (``tap_skew`` in ``signoff/pending``).
- **Wire loads took margin from code 0.** The estimated wire loads on the bank nodes (5 fF each) and on
  every unit's bottom plate (0.4 fF a unit, in series with the MIM while its switch is off) raised the
  segment at code 0 at ss_cold from 262 ps to 307 ps, and at code 127 at ff_hot from 397 to 413 ps.
  At ss_hot code 0 went from 268 to 311 ps. Open: the lock is still reachable at every corner, but only 22 to
  26 ps separate code 0 from 333 ps at the slow corners, and a wider range a segment needs larger
  units against the fixed load (``dly_line_range_ff``).

Delay-line layout
-----------------

- **MIM columns too close.** At a 4.2 um column pitch Magic found each column's bottom plate within
  1.34 um of the next column's MIM (capm.11). The columns are 5.0 um apart, which made the bank
  35 um wide with columns of eight units.
- **Via on the bottom plate counted as unrelated metal3.** A via2 dropped onto the top unit's plate,
  0.6 um from the MIM, and a via2 pad just above the plate both broke capm.11. The bottom plate is
  reached over the generator's met4 strap, extended above the column to a via3 and a via2 more than
  1.34 um from the MIM.
- **Single-unit columns left open.** The kit's MIM generator draws the met4 straps that join a
  column's plates only for two units or more, so a one-unit column's plates were reached by nothing
  and LVS counted four of six groups on each bank node. The straps now reach into the end units.
- **Poly strap short of the PMOS fingers.** The strap that joins the fingers' gates was placed at the
  PMOS contact offset (0.155 um from the diffusion), beyond the 0.13 um stubs of the fingers contacted
  on the other side, which left 0.025 um gaps (poly.2). The strap starts at 0.11 um for both types.
- **First tap buffer cut off.** The s0 track had no met3 between the input stage and segment 1, so
  tap buffer 0 and segment 1 were open from the input stage. LVS found it; the track is drawn.
- **Notches between via pads on a track.** A 0.4 um met3 track under 0.5 um via2 pads 0.75 um apart
  left 0.25 um notches (met3.2). Tracks are 0.5 um wide.
- **Ties against the edges.** The tap buffer's first well tie sat 0.05 um inside the row's nwell
  (diff/tap.10), and the switch rail's substrate ties touched the outer source fingers of the
  eight-finger switches (met1.2). The tap buffer's rails start 0.5 um before its first stage, and the
  ties sit 2.3 um left of each column's centre.
- **Checks that missed what sign-off saw.** Magic's check of the cells as drawn passed, but sign-off,
  which flattens the GDS before Magic reads it, found 360 MIM contact width errors where the short
  columns' via4 sat on the top plates. ``make dly-layout`` now checks the flat GDS, and the via4 moved
  onto met4 pads above the columns.
- **Range missed on the extracted line (first attempt).** The extracted segment at code 0 is 376.2 ps
  at ss_hot, against 311 ps with the estimated wire loads. The extraction puts 19.6 fF of each bank
  node on the rails against the 5 fF estimate, and about 0.6 fF of each unit's bottom plate on vss
  against 0.4 fF (1.45 fF for a one-unit column with its switch and vias). At ss_hot, taking the bank
  nodes' rail capacitors out of the extracted netlist gave 342.6 ps and taking the bottom plates' gave
  344.2 ps. Joining the short columns on met5 instead of met4 straps down to the bank node, and shorter
  bottom-plate vias, gave 372.3 ps, and 373.0 ps once the met5 vias moved off the MIM contacts (the
  sign-off run reads 369.6 ps at ss_cold). The row needs code 0 under 308 ps, and with both groups
  of wiring gone the line would still be near it, so the layout alone can't meet the row. Fixed in the
  circuit by the stronger restorer and driver below.
- **Stronger bank inverters alone.** On a copy of the extracted netlist with the bank inverters and the
  segment driver made 1.3 times as strong, code 0 at ss_hot moved only from 373.0 to 357.7 ps, while
  code 127 at ff_cold fell from 461.7 to 398.3 ps, so the margin at ss_hot stayed negative. At code 0 a
  bank node is loaded mostly by its own inverter's drain and the next inverter's gate, which grow with
  the inverter. Probing the stages at ss_hot and code 0 showed the 1/2.2 restorer and the 3/6.6 driver
  taking 61 and 110 ps of the 373 ps segment, and the four bank stages 203 ps.
- **Larger driver behind the small restorer.** In the same netlist trial at ss_hot, code 0 read 316.4 ps
  with restorer and driver both doubled but 333.3 ps with the restorer doubled and the driver four
  times, because the restorer then drove a fan-out near six. The two are scaled together. Three, four
  and five times gave 297.9, 289.2 and 284.5 ps, and four times (a 4/8.8 restorer and a 12/26.4 driver,
  with the input stage alike) was drawn. The drawn line reads 288.5 ps at ss_hot and 396.5 ps at
  ff_cold and code 127.
- **The bbpd reference kept the old input buffer.** The first parameter set at tt on the new line read
  a lock offset of -54.1 ps and clkb skews of -18.1 and -18.0 ps (2.7, -1.9 and 2.0 ps before), because
  ``dly_ref`` still copied the 1/2.2 and 3/6.6 input stages while the line's were 4/8.8 and 12/26.4.
  ``dly_ref`` copies the new stages. Note that the strobe receiver's clk and clkb now each see a 4/8.8
  gate instead of 1/2.2.
- **Falling edges lag in the segments.** ``make dly-code`` on the extracted line read a segment's
  falling edge 9.4 ps behind its rising edge at the lock code at tt. Over three segments this moved the
  duty arbiter's offset in the parameter sets from -11.7 to +36.0 ps at tt and from -14.0 to +61.7 ps
  at ss_cold, and training on those sets ended with worst spacing errors of 27.5 ps at tt and 50.8 ps
  at ss_cold. Probing every stage at code 46 put it on the restorer's node y: the 4/8.8 restorer
  drives the 12/26.4 driver at a fan-out near three, so y rose 10.4 ps slower than it fell, while the
  driver's node s rose only 5.8 ps slower and bank nodes a and c trailed b and d by 2 to 3 ps. The
  schematic alone gave 8.3 ps a segment, and the extraction added 1 ps. A 13.2 um restorer PMOS alone
  overshot to -11 ps a segment. Restorers of 6/13.2 and 8/17.6 at the old ratio left +6.6 and +5.2 ps
  at tt and +12 and +9.5 ps at ss_cold, because the small restorer's slow rise varies most over the
  corners. The restorer is now 8/21 (P/N 2.6), and the input stage and ``dly_ref`` follow it. On the
  extracted line a segment's fall less its rise reads -0.9, +1.1, -3.6, -0.6 and -3.1 ps at tt,
  ss_cold, ss_hot, ff_cold and ff_hot (code 46, the loads of ``make dly-code``).
- **Sampler tap skew over budget on the extracted line.** With the first drawn buffer the taps' true
  rise against the complement fall read up to 7.7 ps at ff_hot against 5 ps. The skew splits into the
  mean offset between the legs (pass gate against inverter), which moves by about 6 ps from ss_cold to
  ff_hot, and the outputs' rise against their fall, which the second and output stages set.
- **Retrim misled by its own threshold.** The first retrim was chosen with a short Python reading of
  the delay-line deck outside the benches that took the crossing level at half the clk maximum (0.928 V
  at tt, where clk overshoots to 1.856 V) instead of half the supply. That moved every rising crossing
  later and every falling one earlier, about 4 ps on a tap's true rise against its complement fall.
  The buffer it chose (true2 and comp2 8/14.1, a 40 um output PMOS, a 1.65/3.7 split inverter) read
  4.1 to 10.3 ps in ``make dly-code``'s own measurement (10.1 to 10.3 ps at ss_cold), not the 4.8 ps
  that the reading gave. Along the way a true2 and comp2 of 6/12 could not be drawn: its 3 um NMOS
  fingers put the generator's gate contacts on the strap (928 rule errors), and a 1.625 um split
  inverter left local-interconnect notches (li.3). Read at half the supply on the extracted line at
  code 46, the first buffer gave 7.6 ps (ff_hot), a 42 um output PMOS 5.0 ps, and a 41 um output PMOS
  4.0 ps, which is drawn (``make dly-code`` figures in the README).
- **Extraction fed back its own product.** Once signoff/verpick.toml named the merged netlists as the
  cells' extraction, ``signoff extract`` wrote that file back as "extracted by the project" instead of
  Magic's netlist, so the merge read its own output, and a clean build would have had nothing to merge.
  The netlist names are configuration variables that the Makefile empties for its extraction step.
- **Reference left with the schematic's wire estimates.** The spacing bench at ss_cold on the
  extracted line closed both loops at codes 20/15 with the spacings 322.7 to 368.7 ps against 373, the
  tap2 to tap0b spacing 364.6 ps and the segments 326 ps (335 and 348 ps on the schematic). The lock
  makes tap3 meet dly_ref's output, and the line's extracted input stage carries 9.8 fF on inbuf and
  16.0 fF on s0, where dly_ref kept the schematic's 1 and 6 fF, so the line ran late by its input stage
  and the lock shortened every segment. dly_ref's estimates now follow the extracted line, and its
  outputs lose the 3 fF arbiter wire that tap3 no longer has, since both buffers are the drawn one.
- **A planted layout slip that only a row can see.** Slips that pass DRC and LVS add wire capacitance
  only, because the line is extracted without wire resistance. A met3 stub on each segment's restorer
  output, running back along the bank inverters (about 155 um), moved the segment at code 0 at ss_hot
  by 8.6 ps (274.5 to 283.1 ps), against the 34 ps that dly_range's margin leaves, and the restorer's
  node is the most sensitive one a segment has. With resistance extracted (parasitics "rc", 9,298
  resistors in the line), a tap wire on a detour would show as delay, but the range bench had not
  finished at tt after 13 minutes, against about 4 minutes without, so the planted layout fault
  remains the missing via that LVS catches (``fault_layout`` in ``signoff/pending``).
- **Extracted line slow to simulate.** Magic writes each finger and each MIM unit as its own device,
  1,185 in the line against 190 device lines with m in its schematic, and the parameter-set runs'
  delay-line and strobe-path simulations took 1.3 to 2.4 times their schematic CPU. ``layout/merge.tcl``
  joins fingers and units that share nets and size into one device with m, keeping their junction
  areas on their own nets, and both configurations simulate that netlist (274 devices, the same 1,088
  capacitors). On the diagnostic deck at tt every node's edge moved by less than 0.1 ps and the run
  took 43 instead of 107 CPU s.

Gate delay
----------

- **Binary segments gave unequal steps.** The first gate_dly had segments of 1, 2, 4 and 8 cells, each
  bypassed by a NAND mux. A cell driven by the small read inverter of the cell before it was slower than
  one driven by a mux, so the steps at tt ran from 595 to 963 ps. Replaced by one chain of 16 equal
  cells with a tap select, where code 0 takes the first cell's output.
- **The tap tree loaded the taps it selected.** With the taps wired straight into the transmission-gate
  tree, every tap whose first gate was on carried part of the tree, and which ones did changed with the
  code. The steps went 751, 848, 751, 918 ps and so on with the code's bits. Fixed with a small inverter
  on every tap ahead of the tree, which brought every step within 1 % of the mean.
- **Corner spread of the step.** With res_high_po and a MIM capacitor a cell was 1.8 to 1.9 times slower
  at ss_cold than at ff_hot, because both track the transistors in the kit's corners and the poly's
  resistance falls with temperature. A 2 um wide res_generic_po into MOS gate capacitance gave 1.37. The
  fall of the resistor node still spread 1.5 times against 1.24 for its rise, so the input buffer has
  three stages and the gate's rising edge runs down the chain as a rising resistor node.
- **Fastest corner was ff_cold, not ff_hot.** Sized at ss_cold and ff_hot alone, the line spanned
  8.76 ns at ff_hot but 7.10 ns at ff_cold (474 ps a step), because the cell slows as temperature
  rises. Found when the other two corners were run. Fixed with a larger gate load.
- **The resistor's own capacitance was missing.** res_generic_po's model carries no capacitance to the
  substrate, and the 2 x 320 um body has about 68 fF, as much as the gate load. Added from the kit's
  poly parasitic model, half at each end. With it the wide resistor spread worst over the corners
  (1045 ps a step at ss_hot against 549 ps at ff_cold), and a 1 x 160 um one spread least (970 against
  553 ps after resizing the load).
- **res_xhigh_po stopped the deck.** A 0.69 or 0.35 um res_xhigh_po would have needed a few square
  microns, but the kit model's voltage-coefficient term overflowed while ngspice searched the operating
  point ("out of range for ^", gmin stepping failed) in the deck with the strobe receiver. Dropped.

Strobe path benches
-------------------

- **Spacing above 373 ps at ss_hot (first sign-off run).** The six spacings at ss_hot were 332, 319, 333,
  326, 313 and 376 ps, and at ff_hot 372 ps at most. tap2 and tap2b carried one slice of retiming flops
  while the 40 fF MIMs on taps 0 and 1 assumed eight, so tap buffers were unequally loaded. The MIMs were
  replaced by ``ff_load`` (six flop clock pins each), placed so that every sampler tap carries about 48
  flop clocks, the load of the whole byte. The spacings then lay between 310 and 368 ps at every corner.
- **Lock search settles too briefly.** In the 170-cycle lane run the bbpd at the searched code answers
  late at ss_cold (share of "early" 0.0) and early at ff_cold (1.0), while the 24-cycle search steps
  found a flip there. The channel's slow tail still moves the strobe duty after 20 cycles. The search
  now reads the bbpd on the eight data cycles of a lone read from Hi-Z, where the lane samples data.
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
- **The strobe's high time drifts through a lone read's data cycles (burst framing, open).** From Hi-Z
  and the 4 ns static preamble, ``make strobe-burst`` reads the clk high time rising by 22.4 to 31.6 ps
  over the eight data cycles with four toggling cycles, 10.2 to 16.9 ps with eight and 5.4 to 8.2 ps
  with twelve, against 8 ps (means of three reads; a read 20 ns after another drifts more than the first
  read from a long Hi-Z at tt, ss_cold and ff_cold). Most of it is the channel's: the high time of the
  pads' differential moves by 16.4 to 24.2, 7.5 to 10.1 and 4.8 to 5.6 ps, the slow skin branch
  recovering from the static level (design review C1, D1). The receiver adds 4.4 to 11.1 ps with four
  cycles and 0.7 to 3.7 ps with twelve. No strobe_rx bias node moves: pbias and nbias stay within
  0.1 mV over the data cycles at every corner. The pair's common source (``tail1``) follows the pads'
  common mode, which rises 5 to 16 mV through the data cycles after the step from Hi-Z. The read burst
  now toggles twelve cycles, which meets the line at tt, ss_cold and ss_hot. Open: at ff_hot the
  receiver's two output paths differ by 20 to 30 ps (C5), so the common-mode step may turn into duty
  there; balancing them comes first, then, if needed, a tail that follows the pads' common mode less,
  or an equaliser of the channel's slow tail.
- **clk and clkb part by 22 to 32 ps at ff_hot inside a burst (open).** On the data cycles clkb rises
  22 to 29 ps after clk falls and falls 23 to 32 ps before clk rises, with any preamble length, and the
  skew moves by 5 to 7 ps through the data cycles; the clk high time is 35 to 79 ps short there while
  clkb's is near UI. This is design review C5 on burst cycles. ss_cold sits at the 5 ps line (5.02,
  4.98 and 4.81 ps with four, eight and twelve cycles); the other corners stay within 4.3 ps.
- **A 20 ps largest step biases the arbiter margins and scatters the fast corners.** The first read of
  each strobe-burst run at twelve toggling cycles was run again with a 5 ps largest step (``--tmax-ps
  5``). The mean lock margin over the data cycles moved up by 4.1 to 6.4 ps and the duty margin down by
  4.1 to 10.2 ps at every corner (see the README), while the high time drift of that read moved by 1.1 ps
  at most at tt and the ss corners. At ff_cold and ff_hot the 20 ps runs also scatter the per-cycle figures
  by 1 to 3 ps from one data cycle to the next, which adds about 2 ps to the drift (8.5 against 6.6 ps
  at ff_cold, 11.0 against 8.6 ps at ff_hot). ``benches/arbiters.tcl``, from which the model takes the
  two arbiter offsets, runs the same strobe path at the same 20 ps step, so those offsets may be off by
  as much, which bears on ``lane_bbpd_share`` and ``duty_loop_circuit``; not rerun.
- **Spacing under 293 ps at a duty code trained on settled cycles.** The first spacing bench on lone
  reads searched the lock only, at the duty code that the logic trained on the committed tt parameter
  set (code 6, from strobe terms of settled cycles). The duty arbiter read late on all 24 data cycles
  there, and spacing 5 (tap2b to the next tap0) came out at 286 ps on average and 280 ps on its worst
  cycle (``make spacing CORNER=tt`` with ``SIGNOFF_CORNER=tt``). The bench now searches the duty loop
  as well.
- **Search started from codes trained for a receiver at three sigma.** The spacing bench took its start
  codes from the logic's training on the committed parameter set with its default duty error, three
  sigma of the receiver's mismatch, while the path in the bench has no mismatch. At tt it started at
  duty code 4 and searched ten runs before the duty code reached 14, and the first sign-off run was
  stopped when the tt, ss_cold and ss_hot searches were heading for the 50-minute limit. The start now
  trains with no duty error on top (42 and 13 at tt, where one lone read reads the lock margin at
  -0.5 ps and four of eight decisions early), and ``make duty-spread`` with the seed's own error less
  the mean.
- **Duty search overshot by a factor of two.** The first jump of the duty search divided the duty
  arbiter's margin by one trim step a code, and at tt it went from code 6 to 19 where the flip lay near
  13, which cost five more lock searches. With the lock following, a longer high time moves tap3b by
  twice as much against referenceb, so the jump now divides by two steps (test ``both-predicted``).
- **Mismatch run stopped on an arbiter caught resolving.** ``make duty-spread CORNER=ss_cold`` at the
  seed nearest -3 sigma stopped with "the arbiter output at 4.96115e-08 s is 0.639 V, not a logic
  level": at delay code 10 and duty code 7 the lock arbiter's inputs arrived within a fraction of a ps
  on one data cycle, and every decision read between the levels was an error. One such cycle in a read
  now counts as half a decision, and a second still fails as an output stuck midway. The rerun settled
  at codes 11/7 with spacings 320.4 to 343.2 ps.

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

- **Bench sources through ideal resistors.** The lane deck fed its data, clock, enable, gate and code
  sources through ideal 100 ohm, 200 ohm and 1 kohm resistors, where the other benches use the kit's
  poly resistors. They now go through res_generic_po and res_high_po of the same values
  (``lane_deck::source_resistor``, with a test that no ideal resistor is left); the sign-off run of
  ``.ci/run`` ran with them. The bring-up deck of behavioural stand-ins keeps its ideal 1 kohm VREF source.
  ``benches/strobe_burst.tcl`` drove open and close through an ideal 1 kohm too; its table was made that
  way, and the bench now takes the same kit resistor.
- **Behavioural bring-up stalled.** XSPICE flops and bridges between B-source blocks drove the time step
  to 1e-24 s ("timestep too small" at the behavioural CTLE output). Fixed by keeping behavioural
  stand-ins only for the analog front end and using the transistor samplers, flops and divider from the
  start.
- **Spacing bench past its time-out.** Its seven-step bisection for the lock code took the whole
  15 minutes at every corner once the model benches ran beside it in sign-off. Fixed by starting the
  search at the corner's code from the last lock search and growing the bracket from there, which
  costs two or three simulations (6.6 minutes in all at ff_hot on an idle machine), and a 25-minute
  time-out.
- **Lane away from lock on the model's code.** On the logic's code 52 at tt the lane's bbpd read 0.81
  early, and on 25 and 26 at ss_cold 0.29, because a noiseless transistor lane at one code answers
  almost wholly early or wholly late. Fixed by moving the code once a burst through the quantiles of
  the lock loop's codes after training, as the loop steps them with the model's noise and jitter.
- **Model lock one code high at ss_cold.** The model's lock compared three segments with the clk high
  time, but the arbiter's reference is clkb through dly_ref, which rises 4.2 ps before clk falls at
  ss_cold, and tap3 against dly_ref adds 0.7 ps to three segments. The lane read 0.28 early. Fixed by
  carrying the strobe receiver's clk to clkb skew and the delay-line bench's lock offset into the
  model (0.36 at ss_cold, 0.47 at tt).
- **Training for the lane on a three-sigma duty error.** The model trains the logic with the strobe
  duty error at three sigma, so its duty code trims 34 ps that the lane, which has no mismatch, does
  not have. The lane's training now takes the strobe receiver's own duty error from the same run.
- **VREF from the driver bench.** The lane set VREF to the driver bench's mid-level into 48 ohm, 7 mV
  above the pad's mid-level through the channel, and read -12.7 mV at ss_cold. VREF now comes from
  the pad's DC levels in the pulse run of the same corner.
- **The lane ran at 1.9 CPU s per ns.** ``tran 5p`` also caps the internal step at 5 ps in ngspice.
  Fixed with an explicit 25 ps maximum step; the waveforms are linearised to 5 ps for the
  measurements.
- **Order runs too short for the lane's own measures.** The first run of ``benches/order.tcl`` used 64
  bits a lane. Its window, which starts 40 ns after the first data bit, then held no run of four equal
  PRBS7 bits, so the pad-level measure stopped the first lane with no figure. The order bench now runs
  80 bits a lane and refuses fewer than 72.
- **Order run stopped on the lane's lock check.** ``tclsh benches/order.tcl`` at tt with 80 bits a
  lane and stated codes (delay line 52, CTLE 7) found no bit error at 0, 333 and 667 ps, with samples
  2, 0 and 1 picked. The lane at 0 ps read 0.704 "early" against 0.3 to 0.7 (0.553 and 0.633 at the
  other delays), so the bench failed. A stated code holds the line at one code, while the lane on a
  model run follows the lock loop's codes. Fixed by running the order lanes on the lane's own model
  run, and by printing a share outside the band instead of failing the lane (``lane_bbpd_share``).
- **make model found no header on a fresh machine.** The model targets named the corner's header and
  cell files before the Makefile defined the variable that lists them, so their prerequisites were
  empty. Fixed by defining it first.
- **Nested lanes wrote into one folder.** The lane and order benches let the sign-off variables
  override their options, so the order bench and its two lanes, started from the lane under sign-off,
  all took the lane's own folder and overwrote its waveforms. Fixed by taking an option ahead of the
  variable.
- **Model runs filled the memory.** Five corners' lane benches each started the two pulse runs of
  their model at once, about 2.4 GB apiece, and the kernel stopped one. The pulse runs now go in halves
  of four codes, one after the other, about 1.1 GB each.
- **Bbpd share out of band at ss_hot and ff_cold (second attempt, open).** With the model's lock
  carrying the clk to clkb skew and the lock offset, and the lane stepping through the loop's codes,
  the lane read 0.583, 0.372, 0.107, 0.730 and 0.640 early from tt to ff_hot. The duty arbiter read
  0.17, 0.00, 0.21, 0.86 and 0.95 late, in the same direction at the failing corners, so the clk high
  time in the lane differs from the strobe_rx bench's by several ps. The next attempt is to take the
  duty error and the lock offset from the strobe path as the lane drives it, through the channel.
- **Arbiter offsets and duty error from the wrong benches (third attempt).** A run of the strobe path as
  the lane drives it (``benches/arbiters.tcl``: driver, channel, pads, strobe_rx, dly_line, dly_ref, both
  bbpds and the tap loads) read at tt, delay code 52 and duty code 16: clk high time 996.0 ps on cycles
  23 to 32 after the preamble, and clkb 0.2 ps either side of clk. Against the reference from clkb's rise
  through dly_ref, tap3 came 3.1 ps later than three segments after clk's rise. Against the reference
  from clkb's fall, tap3b came 9.2 ps earlier than three segments after clk's fall. At ss_hot (code 27)
  the same run read a high time of 988.7 ps, offsets of 2.7 and -8.5 ps and clkb skews of 2.8 and -2.7
  ps. The model had taken the high time from the strobe_rx bench's ramps (1.4 ps long at tt, 1.9 ps short
  at ss_hot), the lock offset from the delay-line bench's inverter-driven clocks (0.7 and 0.6 ps), the
  skew from the ramps (-1.4 and 1.9 ps), and gave the duty arbiter no offset at all. tap3b runs about 12
  ps ahead of tap3 against their references (the tap buffers' true to complement skew and the line's
  falling edges together), so the lane's duty arbiter balances with the high time about 6 ps long, and
  the model's duty loop had trimmed the high time to the UI. The model now takes the duty error, the
  step, the receiver delay, both clkb skews and both arbiter offsets from that run, and its duty decision
  compares tap3b after the fall with clkb's fall after the next rise. The strobe_rx bench no longer runs
  in the model. The lane at ss_hot then read 0.473 early and 0.623 late (``signoff sim ... lane --corner
  ss_hot``), against 0.107 and 0.21, but at tt it read 0.865 early and 0.651 late against 0.583 and 0.17.
  The duty loop dithers over two or three codes after training (13 to 15 at tt), and the lane had held
  its last code, 13, for the whole run, so its high time sat about 3 ps above the loop's mean. The lane
  now steps the duty code through the quantiles of the duty loop's codes, in the same bursts as the delay
  code and in the opposite order. With that, ss_hot read 0.350 early and 0.547 late (delay codes 26 to
  28, duty codes 12 to 14), tt 0.836 and 0.620 (delay codes 52 to 54, duty codes 13 to 15) and ff_cold
  0.941 and 0.863 against 0.730 and 0.86 (delay codes 95 to 98, duty codes 12 to 15). Open; the misses at
  tt and ff_cold are the creep below, and at tt the early share was 0.40 on the first 36 ns of the window
  and 1.00 on the rest.
- **The strobe's high time still creeps through the lane's check window (open).** The clk high time grows
  by 4 to 6 ps between 54 ns and 186 ns after the preamble, about a trim code: 1006.1 to 1012.3 ps at tt
  and 1005.8 to 1010.7 ps at ss_hot, both at duty code 13, and 1006.3 to 1010.0 ps at ff_cold. The
  arbiters run stops at cycle 34 to keep the model's CPU time, so it reads the high time on cycles 23 to
  32 (54 to 74 ns). Carried to the lane's duty codes, the model's high time is about 5.7 ps short of the
  lane's mean over its window at ss_hot and ff_cold and 1.9 ps short at tt, so the lane's lock reads
  early and its duty arbiter late. The share of each arbiter moves through the window for the same reason
  (ff_cold: 0.84, 0.95 and 1.00 early in three parts of it). The differential high time at the pads
  agrees between the two benches at the same time after the preamble (997.1 ps in the arbiters run at 52
  to 74 ns and 997.5 ps in the lane at 54 to 90 ns at tt, 994.2 and 995.6 ps at ss_hot) and rises as much
  through the lane's window (to 1001.5 ps at tt), so the creep is in the strobe that reaches the pads,
  not in strobe_rx. The sign-off run of ``.ci/run`` on this design read 0.846, 0.196, 0.331, 0.916 and
  0.729 early and 0.602, 0.709, 0.585, 0.844 and 0.706 late from tt to ff_hot, so the third attempt
  leaves the lock share in band only at ss_hot, where the second had it in band at tt, ss_cold and
  ff_hot. We kept the strobe path terms because they bring the duty arbiter's share from 0.00 to 0.95
  over the corners to 0.59 to 0.84. A lone read burst toggles the strobe for 17 cycles, so the
  creep over the lane's 90 cycles of continuous strobe is larger than the logic sees in operation.

- **Lone read lost its first strobe cycle at the trained gate timing (fixed).** ``make burst`` at tt
  with gate_cycle 7 and gate_fine 11 from the logic on the model set the gate latch 1120 ps after the
  first toggling fall at the receiver. The burst gave 16 clk edges and 8 rclk edges instead of 17 and
  9. The model opened the gate gate_fine x 500 ps after the ctl_clk edge and against the strobe at
  tap0, while gate_dly adds 1.40 ns at code 0 and 709 ps a step at tt, ahead of the delay line, so the
  latch set 4.2 ns later against the strobe than the model meant. Fixed by a gate delay table in the
  parameter set (``gate_delay_ps``), which ``model.params`` takes from the gate_dly bench at the corner
  in the same run: gate_open to clk with the strobe held high, plus the delay line's tap0 delay, since
  the model's strobe edges are those at tap0. The front end opens the gate at the table's delay for the
  trained code. At tt the logic then trained gate_cycle 7 and gate_fine 6, and the lone read on
  transistors gave 9 rclk edges and 16 of 16 bits with the gate set 1716 ps before the first toggling
  rise (the model put it 1498 ps before the rise at tap0). At ss_cold, ss_hot, ff_cold and ff_hot the
  read gave 9 rclk edges and 16 of 16 bits as well, with the latch set 2178, 2755, 1165 and 1637 ps
  before the first toggling rise.
- **Gate search and unequal fine steps (fixed).** vp_train backed off 6 fine steps from the last
  passing position P = 16 gate_cycle + gate_fine, which assumes 16 steps a ctl_clk period. With steps
  of s = 553 to 970 ps, a back-off that crosses a cycle boundary moves the gate by 10 s - 8 ns instead
  of -6 s, so from 2.5 ns earlier at ff_cold to 1.7 ns later at ss_hot, and P no longer maps to time
  monotonically where one cycle's code 15 lies beyond the next cycle's code 0. The search now finds the
  last cycle whose code 0 passes, then the last passing code in that cycle, where time is monotone in
  the code, and backs off 3 codes there. That puts the gate 3 s to 4 s, 1.7 to 3.9 ns, before the
  first toggling fall, inside the 4 ns static preamble at every step. When the last passing code is
  below 3, the cycle before is searched as well. Its last passing code lies 8 / s later, 8 to 15
  codes, so the back-off never crosses a cycle boundary. The search takes 8 reads, or 12 when it needs
  the cycle before, and training grew from 779 to 866 word clocks in that case.
- **Stand-in close ahead of the ninth rclk edge at the ss corners.** The lone-read bench closes the
  gate at a fixed 3.4 ns after the last toggling fall at the pins, set from tt, where the ninth rclk
  edge follows that fall by about 3.1 ns. At ss_cold and ss_hot it follows by about 3.7 ns, so the
  close came 335 and 349 ps before the ninth rclk edge. The burst was still whole, because the last
  clk fall had passed. ``--close-ns`` now moves the close, and with 3.9 ns it came 204 ps (ss_cold) and
  180 ps (ss_hot) after the ninth edge, as the logic's would, with the same 16 of 16 bits.
- **Search of the cycle before issued no read.** The first version of that step cleared the read count
  when the fine search ended and set up the next search without issuing a read, so training stopped on
  its time-out at three of the eight arrival phases of ``gate_phases`` on the synthetic parameter set. Fixed by issuing the read.
- **gate_dly bench stopped on the receiver's new ports.** The bench still instantiated strobe_rx with
  the port list from before the duty trim, without d0 to d4, so the deck no longer matched the
  subcircuit. The bench now drives the trim at code 16 through 1 kohm, and loads clk and clkb with the
  delay line and dly_ref as the strobe_rx bench does.
- **gate_dly bench read the kit's models again for every code.** ``alterparam`` and ``reset`` parse
  the whole deck with SKY130's library, about 17 s a code, so the bench cost 5 CPU minutes at tt. The
  code bits are now set with ``alter`` on their sources, each transient stops 1 to 2 ns after the
  slowest corner's clk edge, and KLU with device bypass is on. The bench takes about 3 CPU minutes at
  tt, most of it in the delay line that loads clk.

- **A looser relative tolerance moved the strobe pads.** A relative tolerance of 2e-3 cut the lane's
  CPU time by a sixth, and an 80-bit lane at tt gave the same bits, sample and bbpd share as with the
  default. In a trial lane that also carried the VREF buffer and the other slices' CTLEs, the same
  setting raised the strobe complement pad's static preamble level by 7 mV (406.1 mV at 8 ns, against
  399.3 mV in the lane without them and 400.0 mV in the same trial lane at the default tolerance), and
  the arbiter shares moved from 0.83 and 0.57 to 0.97 and 0.02. The strobe pads do not see VREF, so the
  step sequence alone moved the channel's slow response. The lane keeps the default tolerance.
- **VREF buffer held high in the lane.** A trial lane at tt with the byte's VREF buffer driving its
  own CTLE and seven more on the line (their DQ at the mid-level through about 40 ohm) came up with
  the line at 1.14 V instead of 0.29 V and stayed there through the 170 ns transient, so the samplers
  saw no signal. The state is no DC solution of the circuit. A source forced on the line of the
  eight-slice deck and swept from 0 to 1.8 V crosses zero current once, at the set value, at tt and at
  ff_hot. Above about 0.5 V at tt and 0.8 V at ff_hot the CTLEs' source-level loops turn their shift
  sources off, so the VREF inputs sink current instead of sourcing it, and the buffer sinks up to 18
  mA. A nodeset of the line at 1.1 V in the same deck ends at 300.5 mV at tt and 299.0 mV at ff_hot.
  The fault is ngspice's device bypass, which the lane turns on for speed. With bypass the lane deck
  settles at 1.140 V at tt with no nodeset, the trial's figure, and at 1.21 V at ff_hot even with a
  nodeset at the set value. Neither point meets Kirchhoff's current law. At tt the CTLE's nbias sits
  at 79 mV while its resistor drives about 66 uA into a diode-connected device that is off, and the
  buffer's pbias sits 31 mV below vdd while its resistor draws 29 uA from a diode that is off. The
  same deck without bypass leaves a nodeset at 1.14 V and settles at 295.99 mV (set 296.0 mV). The
  lane and the lone-read bench now take their operating point once without bypass, fail when VREF at
  the slice sits more than 5 mV from its set value, and start the transient, with bypass, from
  nodesets on every node of that point. ``make vref`` also starts the byte from a line at 1.1 V and
  fails unless it ends at the plain operating point. The trial first stood the seven slices in for one
  cell with a subcircuit multiplier of seven, which ngspice refuses in the kit's HSPICE compatibility
  mode on a cell that holds subcircuits ("Mismatch: 0 formal but 1 actual params"), so the seven CTLEs
  were written out. The CTLE now carries the multiplier on its device lines (``copies``).
- **Bbpd share out of band at tt and ss_cold (fourth attempt, open).** The model now takes its strobe
  terms from the data cycles of a lone read, the spacing bench searches both loops on them, and the lane
  counts both arbiters on its first 24 data cycles, in three slots of eight at three quantiles of the
  loops' codes. The sign-off run of ``.ci/run`` read 0.722, 0.167, 0.611, 0.667 and 0.611 early and
  0.611 late at every corner (18 decisions each), so the duty share is in band everywhere and the lock
  share at ss_hot, ff_cold and ff_hot. Later in the same read, over the eye window, the lock arbiter
  reads early on 0.83 to 1.00 of its decisions, since the strobe's high time keeps rising through a long
  read. The spacing bench found the transistor lock at delay and duty codes 42/14 at tt and 11/15 at
  ss_cold, where the lane's slots held 41/14, 43/12 and 42/13, and 11/15, 12/14 and 12/15 from the
  model. With three codes a run the share is coarse, and one code between the model's
  lock and the transistors' moves it out of band.
- **Lane bench stopped on an arbiter that held one decision.** In the sign-off run of the revision
  that brought the lone-read framing, the lane failed at tt, ss_hot, ff_cold and ff_hot with "no edge
  on xlane.early between rising edges of xlane.tap2". Over the eye window the lock arbiter read early on
  every cycle at those corners (the strobe late in a long read has drifted past the model's lock), so
  the decision flop timing had no edge to measure and the bench lost every other row at those corners.
  The decision flops are now timed from the first data cycle, where the codes step through their
  quantiles, and an arbiter output that holds one level is left out of that timing, with a note when
  neither moves. The same run spent about 800 CPU s a corner on three separate lone reads after the
  lane, which were replaced by three slots of eight data cycles at the start of the lane's own read.

- **Lock share on the drawn line.** In the sign-off run of .ci/run on the extracted line (dbc35ea), the
  lane's shares on its first 24 data cycles read 0.667, 0.611, 0.389, 0.556 and 0.611 early and 0.611,
  0.611, 0.611, 0.667 and 0.611 late from tt to ff_hot, inside 0.3 to 0.7 at every corner, after the
  fourth attempt had three corners of five in band. Over the eye window, later in the read, the lock
  share still reads 0.796 to 1.000, which the data-cycle figure does not cover.
- **Shares one decision out after deser2's clock edges were exchanged.** In the sign-off run of .ci/run
  on 571bfd6 the same 18 decisions an arbiter, now read at the rclk rises as the logic takes them,
  read 0.722 early at tt and 0.722 late at ff_cold, one decision out of band each, where dbc35ea read
  0.667 and 0.667. Two tt runs that differed only in deser2's clock edges, which no arbiter input sees,
  differed in one lock decision, so at lock a single decision moves with the simulator's numerical path
  and the 18-decision share resolves the band only to 1/18. Open (``lane_bbpd_share``).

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
- **A thin last window moved the held edge.** The first edge estimate kept across a read gap was the
  last word's, whose window holds the burst's last data bits and the postamble. One stray transition
  there moved the selection a sample the other way (a 9-bit word) and the estimate with it, so a
  333 ps step after the gap was read from the wrong place and the DQ stayed one bit off. Fixed: a
  window whose busiest boundary position holds fewer than 2 transitions (``MOVE_EVIDENCE``) no longer
  moves the selection or the estimate.
- **Window estimates flagged a DQ that had not moved.** With the flag on the move of the window
  estimate, train_ss_hot flagged a DQ in its first normal read: the training pattern's few edges had all
  fallen at one boundary position and the PRBS7 read's at the next, a reading of exactly one sample for
  an edge that sits near a sample and never moved. Fixed: the flag is judged on each burst's whole tally
  against the last burst's; the window move only flags a first word from 10/8 of a sample, where the
  short way may be the wrong one.
- **A flagged step can still land one bit off.** With 3 to 8 transitions in a window the estimate is
  good to about half a sample, so a one-sample step may read as 12/8 and be resolved the long way. It
  is flagged and sets retrain, and the DQ stays one bit off until the byte trains again. ``step_gap``
  trains again where that happens (once in 96 steps) and counts those bits apart from the unflagged
  ones.

The entries below come from ``make sta`` (Yosys onto the ss_100C_1v60 Liberty, OpenSTA, ctl_clk 8 ns,
rclk 4 ns, 5 % derate). Before the changes the byte read -8.77 ns on ctl_clk, -1.35 ns on rclk and
-1.73 ns on the crossings, with 4,579 flops.

- **CTLE figure of merit in one cycle.** vp_train took the busiest position of each DQ, summed the
  eight and compared the sum with the best so far in one ctl_clk cycle, 16.5 ns at the slow corner.
  The figure now takes five cycles (busiest position, sums of two, four and eight, comparison). A
  code's tallies enter the pipeline when its batch ends while the next code's reads go out, so only
  the last code waits, five cycles once.
- **Words went from the FIFO's memory read straight into the votes and tallies.** The read, the
  flush and take decision, the transition counts and the training's tally adders and loop votes made
  one path of 13.9 ns from the read pointer and 9.4 ns from the memory across the crossing. The words
  now reach the pickers and vp_train through a register in vp_byte, and vp_train registers each word
  with its votes counted. The read latency is one cycle longer, and training takes 48 to 52 word
  clocks more (829 to 918 over the five corners in ``make logic``).
- **PRBS7 checker chained through the beat.** The checker judged the eight bits of a beat one after
  another, with the run count and the sync point carried from bit to bit and a saturating 17-bit add
  behind them, 16.2 ns. The bits are now judged side by side (with no bad bit before it, bit i is the
  i+1th checked bit, so the sync point is a compare of the run with a constant), the bad bits after
  the sync point are added a cycle later, and saturation is decided on the low three bits. A random
  comparison against the old checker over 600,000 beats with bit errors, zeros, garbage and clears,
  and a run into saturation, found sync equal on every cycle and the count equal one cycle later.
- **Sample FIFO write enable.** vp_word's pair_write came from the burst's edge count, and the FIFO
  compared its Gray pointers, decoded the entry and then enabled 34 multiplexers per entry in one rclk
  cycle, 1.35 ns short. pair_write is now a flop, the entry that the next edge writes is a one-hot flop
  set from pair_write's next value, and full is a flop loaded through a three-bit compare from the
  first stage of the read-pointer synchroniser. A flop loaded from the second stage would test a
  burst's first word against a read pointer from the burst before, since rclk stops between bursts.
- **Sample inputs through the enable multiplexer.** The first half of each word was loaded only on
  the first edge of a pair, so every sample passed a multiplexer before its flop. It is read only on
  the next edge, so it is now loaded on every edge.
- **Sample FIFOs larger than the burst.** Eight entries of 34 bits per DQ held 2,000 of the byte's
  4,579 flops. A burst writes four words, guard words included, the reader empties the FIFO within the
  12-cycle read gap, and the write side reads the pointer on the two rclk edges before word 0, so
  four entries are enough for reads that keep the gap. Only DQ 0's FIFO keeps the lock and duty decisions,
  which are the same for all eight. The byte now has 4,069 flops with the new pipeline flops.
- **Offsets read through a loop.** The register read of OFFSETS0 and OFFSETS1 chose the DQ in a
  variable shared by both addresses, which Yosys reported as 32 combinational loops once vp_byte was
  flattened. Each address now has its own loop.
- **Picker decision and bit aligner missed ctl_clk.** With the edge estimate finer than a sample the
  picker took the window tally, its busiest position, the estimate, the move from the held estimate,
  the slot step and the picked bits in one cycle, 28.5 ns at the slow corner (-21.1 ns), and
  vp_bitalign merged a burst's last word, searched the pattern and set the offset in the same cycle.
  The picker now keeps the window tally and the burst sum with its window registers and works out
  what follows from them alone in two more cycles: first the busiest positions and the split towards
  the busier neighbour (a table of limits per neighbour count instead of multiplications), then each
  position's estimate and its comparisons with every estimate that the decision may hold by then.
  The last cycle only chooses among them with the held boundary, so the picker's outputs come two
  cycles later. vp_bitalign gives a burst's data, flag and pattern match a cycle after its last word.
  A found pattern's offset is formed for every place and wrap and chosen by the search, and a word
  that follows at once takes it. The read latency is three cycles longer. A random comparison of both
  modules with the previous RTL in Icarus (fixed seeds, about 14,000 picked words and 6,000 bursts a
  seed) gave the same outputs two cycles and one cycle later, and the slice cases gave the same bits
  and selections. ``make sta`` now reads -0.34 ns on ctl_clk (from -21.1 ns) with 50,938 cells and
  6,282 flops (30,136 and 4,381 before). The misses left are vp_regs' read into ``reg_rdata``
  (-0.34 ns) and vp_prbs7's error count (-0.06 ns), which met by 0.2 and 0.1 ns in other runs of the
  same script and move with the mapping of the logic around them, and vp_bitalign's gap to start for
  a pattern found in the cycle before (-0.19 ns). Open.

- **tie_hold cleared a flagged move before its hold.** The case scans its DQ over one UI to find a
  tie, and the scan jumps the DQ by up to half a UI from its coarse part to its fine one. Such a jump
  is flagged and sets retrain, and may leave the DQ a bit off. The case then cleared the retrain flag
  without training again, so every bit of the hold came out one bit off with no flag (1,213 bits at
  seed 41 once the word flow gained a register, 1,211 at seed 42 before). Fixed by training the byte
  again at the hold skew after the scan, as a controller does on a retrain flag. Seeds 41, 42 and 44
  then gave no wrong bit.

Burst framing
-------------

- **Lone-read bench counted words that the logic drops.** With the eight-cycle toggling preamble the
  first ``make burst`` at tt took the words of every rclk edge but the last, as with four cycles, and
  found the 16 bits from the 21st phase bit of 40. The logic drops the words of the first three rclk
  edges, so that count included 8 bits that never reach the sample FIFO. Fixed by keeping only the words
  after the edges that the logic skips (``lane_deck::skipped_rclk``). The rerun found the 16 bits from
  the 13th of 32 with no error.
- **A logic case that missed a lost skip.** In a scratch copy whose vp_word wrote every word from the
  second rclk edge on, as with four cycles, ``lone_bursts`` still passed. The gate search then trained
  the gate three toggling falls late, where the burst's words line up with the old framing, and the
  data came out right. ``offset_signs`` and ``gate_corners`` caught it (rclk on toggling falls 4 to 20
  instead of 1 to 21). The eight-cycle design gives eleven rclk edges only to a gate set before the
  first toggling fall, because the burst toggles an odd number of cycles, so a later gate always
  comes up short. The twelve-cycle burst that followed keeps both (thirteen rclk edges, five dropped).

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
- **Duty step biased by the settling drift.** The first arbiters run stepped the duty code in the order
  20, 12, 20 while the high time still rose after the preamble, and read 4.38 ps a code at tt against
  3.74 ps read later in the settled part. The drift is curved there (about -0.17 ps per cycle squared),
  which an ABBA order does not cancel. The code now alternates every two cycles and a fit takes a
  quadratic drift out: 4.12 ps at tt and 4.84 ps at ss_hot, where the strobe_rx bench read 3.99 and
  4.86 ps on the sine.
- **The strobe_rx mismatch bench was too slow for the model run.** ``make strobe-rx-mismatch`` costs 75
  to 85 CPU s a seed, so the model took the tt sigma of an old run at every corner. A first short run
  kept the delay line on clk and fed the pad wave as a PWL source, and still cost 106 CPU s a seed: the
  line took 16 of every 18 s of the transient, and the PWL set a breakpoint at each 5 ps sample, which
  tripled the steps. ``benches/strobe_rx_seeds.tcl`` now loads clk with a dly_ref, which copies the
  line's input stages, builds each leg from sine sources of seven harmonics and reads two settled
  cycles, about 4.5 CPU s a seed.
- **A 30 mV offset sweep missed a seed at ff_hot.** Seed 9 trips at 30.2 mV there (mean 14 mV, sigma
  8.4 mV over ten seeds), so the coarse measure failed and the run stopped. The sweep spans 60 mV each
  way.
- **Pulses picked by a time window slipped a cycle.** A seed whose clk started high from the operating
  point rose first a period later, and the last pulse in the window had not fallen when the run ended.
  The short run takes the first two pulses that rise after one period.
- **A failed training crashed the model bench.** The estimate refuses a state without trained phases,
  so a circuit slip that stopped training gave no figure at all. The bench now prints the error code and
  a BER of 0.5, the rate of a guessed bit, and the row fails on that figure.
- **The bbpd mismatch sweep cost 40 CPU s a flip.** The first deck swept two bbpd pairs over 26 tests
  in 0.5 ps steps with a 2 ps largest step, 158 CPU s. With the default trtol and a 20 ps largest step
  it ran about ten times faster but read the pin skews up to 1 ps off and gave a decision that flipped
  back. ``benches/bbpd_tap_seeds.tcl`` runs trtol=1 with a 20 ps largest step, which gave the same
  decisions as 0.47 ps steps on every test, and finds each flip with a coarse sweep and a fine run on
  its own bracket, nine tests a pair.
- **Idle loaded tap buffers still cost their share.** Ten loaded buffers in the arbiters' coarse run,
  switching only in its first two cycles, added 55 CPU s. They run in a deck of their own, two cycles
  long, at about 1.8 CPU s a buffer.
- **dly_ref drivers put the flips outside the sweep.** With a dly_ref on each input of the arbiters the
  drivers' own mismatch moved the pin skew by up to 7.8 ps against the source skew, beyond the ±6 ps
  sweep, so one arbiter found its bracket only against the clearing test at -20 ps and the fine run
  split 14 ps. The arbiters are driven by bare dly_tapbufs, whose offsets stayed within about 3 ps.
- **A tight driver-offset check failed at tt.** The bench checked that every test's pin skew less its
  source skew stayed within 0.5 ps of the mean, but a crossing read from the table carries up to
  0.3 ps of step error, and one test at tt strayed by 0.55 ps. The check now allows 1 ps a test and
  0.5 ps between the two runs' means, and the flip takes the mean offset, not one test's.
- **The tap skew read two different cycles at ss_hot.** The loaded buffers' outputs follow the input by
  about 480 ps there, and the skews were read from three quarters of the first cycle, so one buffer's
  complement rose just before that point and its true output fell just after it. The pairing check
  stopped the run with the edges 1995 ps apart. The skews are read on the second cycle, and the run
  goes on half a cycle past it.
- **Driver offsets beyond the sweep on the drawn buffers.** With the retrimmed and then the final tap
  buffer, every model-parameter run stopped on duty arbiter 4 of seed 1, whose decision did not change
  over ±6 and then ±12 ps of source skew: the two dly_tapbufs that drive it differ by more than 12 ps on
  their complement outputs, which carry only the arbiter. Its flip itself reads 0.28 ps at tt. The
  sweep spans ±24 ps, which adds about 15 CPU s a corner.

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
  holds with the flop loads. Fixed by the resized tap buffer (see the delay line entries).

Planted faults
--------------

- **Fault patches that no longer applied.** The CTLE gained a ``copies`` multiplier on every device line
  for the lane's load of the other slices on VREF, and the two planted CTLE faults, written against the
  old lines, failed to apply in the sign-off run of ``.ci/run`` (``1 out of 1 hunk FAILED``), so the
  fault check failed. Both patches were made again against the new lines, with the same slips, and
  checked with ``patch -p1 --dry-run`` before the run that followed.

CI time
-------

- **CI over 30 minutes (first attempt).** ``.ci/run`` took 40 minutes on 8 cores and 278 CPU minutes.
  The spacing bench read its search run at the lock code instead of a run of its own, the lane's model
  drew no mismatch seeds, the lane carried 144 bits, and the offset ramp spanned 40 mV each way.
- **CI over 30 minutes (second attempt).** 34 minutes and 253 CPU minutes. The strobe path run and the
  gate_dly run added to every model run took back about 20 of the 45 CPU minutes cut.
- **CI over 30 minutes (third attempt, open).** 37 minutes and 249 CPU minutes. The order lanes moved
  to ``make order``, the gate_dly run caps its step at 50 ps (no delay to clk moved by more than 16 ps
  at tt), the delay-line runs go in two runs with KLU (0.03 ps at most), and the offset ramp takes 40
  steps, about 35 CPU minutes in all. A relative tolerance of 2e-3 in the lane was withdrawn (see the
  lane bench notes). The lane's gate through gate_dly, the pipelined logic (526 s of CPU for the logic
  bench and as much for its planted fault, where it took 214 s) and ``make sta`` in the build took back
  about 15. The wall time did not fall, because a lane corner runs its model and its transistor lane in
  series, 25 to 28 minutes with every bench side by side, and the transistor lane costs 5.3 to 6.1 CPU s
  a ns on a full machine against about 3.2 on an idle one. The planted faults then add 6.8 minutes.
- **CI over 30 minutes (fourth attempt, open).** 68.7 minutes and 358 CPU minutes on a shared
  machine. The lone-read framing made every strobe-path run longer: a lone read takes about 165 CPU s
  a code in the spacing bench's search, and the three lone reads at the codes found about 760 s, so the
  spacing bench grew from about 360 to 1,500 to 2,300 CPU s a corner. The lane's three lone reads after
  its transistor run (about 800 CPU s a corner) were dropped in favour of slots at the start of its own
  read. The strobe-path deck has 6,957 equations, and the kit's device loads take about 70 % of its time.
