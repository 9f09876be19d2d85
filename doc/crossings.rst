Crossed corners
===============

The five sign-off corners pair slow transistors with high-resistance, high-capacitance passives at
1.71 V, and fast transistors with low passives at 1.89 V. The specification's ranges allow other
pairings. Passives and transistors do not move together, either process can meet either end of the
supply, and the n and p devices can move apart. Before the corners count as closed, we ran the
shortest bench of every block once at eight such crossings. The crossings are design checks and carry
no sign-off row.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - supply
     - temperature
     - resistors and capacitors
   * - ``ss_cold_lowrc``
     - ss
     - 1.71 V
     - 0 °C
     - low
   * - ``ff_hot_lowvdd_highrc``
     - ff
     - 1.71 V
     - 100 °C
     - high
   * - ``ff_cold_highrc``
     - ff
     - 1.89 V
     - 0 °C
     - high
   * - ``ss_hot_highvdd_lowrc``
     - ss
     - 1.89 V
     - 100 °C
     - low
   * - ``sf_cold``
     - sf (fast n, slow p)
     - 1.71 V
     - 0 °C
     - nominal
   * - ``sf_hot``
     - sf
     - 1.89 V
     - 100 °C
     - nominal
   * - ``fs_cold``
     - fs (slow n, fast p)
     - 1.71 V
     - 0 °C
     - nominal
   * - ``fs_hot``
     - fs
     - 1.89 V
     - 100 °C
     - nominal

The kit's parameter files give sf a fast nfet and a slow pfet, and fs the reverse. The crossings sit
beside the five corners in ``benches/header.tcl``, so ``make NAME CORNER=sf_cold`` runs any block
bench at one of them.

Runs
----

``make crossings`` runs ``benches/crossings.tcl``. It writes the header and the leaf netlists into
one folder per run (``build/crossings/CORNER/BENCH``), runs two benches at a time, and writes
``build/crossings/crossings.tsv`` with the exit status, the CPU time, every judged figure and its
verdict, and the git blob hashes of ``analog/ctle.spice`` and of the bench script that were used. It
exits non-zero when a run fails or a figure misses or is missing. With ``--locked`` the same benches
also run at the five sign-off corners, except ``dly_code``.

The benches and what decides each verdict:

- ``driver``: a pull-up code must give VOH within 600 ± 15 mV.
- ``strobe_rx``: systematic duty error within 8 ps, clk to clkb skew within 10 ps, no runt pulse.
- ``backend``: retiming flops and deserialiser with no logic error.
- ``bbpd``: flip point within 5 ps.
- ``dly_code``: segment below 333 ps at code 0 and above it at code 127 (otherwise the line can't
  lock), step at the lock code at most 4 ps, tap buffer true to complement skew at most 10 ps.
- ``ctle``: peaking at the top code of at least 6 dB (the specification's row) and 8 dB (the design
  target), output common mode of at least 600 mV for the samplers.
- ``sampler``: no wrong decision, clock-to-q with 10 mV in at most 400 ps (design target).
- ``offset``: runs at the CTLE's output common mode; it carries no limit here (see below).

The lock and spacing benches take up to 15 minutes a corner and were not run at the crossings. The
``dly_code`` segment at codes 0 and 127 against 333 ps stands in for them: where 333 ps lies inside
that range, the bbpd has a code to find.

All runs are on the schematics. The leaf netlists other than the CTLE did not change during the runs.
The CTLE, sampler and offset runs used ``analog/ctle.spice`` with blob hash ``bf97ce19a59f``, and the
other benches include the CTLE netlist without instantiating it. The sampler and offset benches ran at
the output common mode that the CTLE's own operating point gives at the same corner.

Results
-------

Values in bold miss. The sign-off column gives the range over the five sign-off corners from the same
script (``--locked``). For ``dly_code`` it covers tt, ss_cold, ff_cold and ff_hot, run with
``--benches dly_code --corners "tt ss_cold ff_cold ff_hot"``, and ss_hot was not run.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ss_cold_lowrc
     - ff_hot_lowvdd_highrc
     - ff_cold_highrc
     - ss_hot_highvdd_lowrc
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - sign-off corners
     - limit
   * - driver
     - VOH at the chosen code (mV)
     - **none, 518 at code 7**
     - 604.5
     - **none, 687 at code 0**
     - 604.4
     - 593.6
     - 609.7
     - **none, 571 at code 7**
     - 603.3
     - 596.7 to 603.9
     - 585 to 615
   * - strobe_rx
     - duty error (ps)
     - 3.1
     - -6.2
     - -2.1
     - -2.1
     - **11.6**
     - 0.5
     - -0.8
     - **-8.3**
     - -7.3 to 4.1
     - ±8
   * - strobe_rx
     - clk to clkb skew (ps)
     - -3.2
     - 6.2
     - 2.0
     - 2.1
     - **-11.7**
     - -0.5
     - 0.7
     - 8.3
     - -4.2 to 7.3
     - ±10
   * - strobe_rx
     - runt pulses
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - backend
     - logic errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - backend
     - flop clock-to-q, setup, hold (ps)
     - 290, 73, -23
     - 192, 37, -11
     - 160, 52, -2
     - 246, 66, -15
     - 238, 70, -20
     - 197, 38, -8
     - 235, 63, -12
     - 210, 63, -7
     - 160 to 290, 31 to 75, -24 to -2
     -
   * - bbpd
     - flip point (ps)
     - -0.12
     - 0.12
     - 0.12
     - 0.12
     - -0.12
     - 0.12
     - -0.12
     - 0.12
     - -0.12 to 0.12
     - ±5
   * - dly_code
     - segment at code 0 (ps)
     - 262.0
     - 200.9
     - 166.1
     - 230.9
     - 227.4
     - 199.3
     - 225.6
     - 205.0
     - 166.0 to 262.3
     - below 333
   * - dly_code
     - segment at code 127 (ps)
     - 620.8
     - 577.8
     - 492.6
     - 508.2
     - 634.0
     - 515.3
     - 586.6
     - 493.4
     - 388.7 to 792.7
     - above 333
   * - dly_code
     - lock code, step there (ps)
     - 31, 3.1
     - 52, 3.5
     - 69, 3.4
     - 55, 2.4
     - 37, **4.4**
     - 59, 2.9
     - 46, 3.7
     - 66, 3.1
     - 26 to 97, 2.1 to 3.7
     - 4
   * - dly_code
     - true to complement skew, worst tap (ps)
     - **12.9**
     - 4.9
     - 5.1
     - 4.5
     - **19.2**
     - 5.1
     - 5.7
     - **12.0**
     - 5.1 to **12.8**
     - 10
   * - ctle
     - peaking at code 7 (dB)
     - 9.93
     - 9.21
     - 10.58
     - 9.42
     - 10.28
     - 9.68
     - 10.10
     - 9.40
     - 9.21 to 10.52
     - 6 (8 target)
   * - ctle
     - output common mode (mV)
     - 684
     - 652
     - 689
     - 719
     - 653
     - 685
     - 686
     - 718
     - 663 to 709
     - 600
   * - ctle
     - DC gain (dB)
     - 1.90
     - 1.13
     - 1.69
     - 1.18
     - 1.94
     - 1.23
     - 1.79
     - 1.17
     - 1.00 to 1.97
     -
   * - sampler
     - decision errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sampler
     - clock-to-q, 10 mV in (ps)
     - **645**
     - 339
     - 293
     - **401**
     - 385
     - 296
     - **628**
     - 393
     - 263 to **748**
     - 400 (target)
   * - sampler
     - clock-to-q, 75 mV in (ps)
     - 498
     - 292
     - 253
     - 344
     - 325
     - 259
     - 485
     - 336
     - 228 to 567
     -
   * - offset
     - hysteresis (mV)
     - 2.24
     - 8.19
     - 8.17
     - 6.21
     - 4.23
     - 8.19
     - 4.20
     - 6.18
     - 2.24 to 10.17
     -

No bench stopped ngspice at a crossing. In particular the fingered sizes ran at both ff crossings
without "Pclm is not positive" or any other model error, and no log holds a time-step failure.

Misses
------

- **Driver pull-up range.** At ``ss_cold_lowrc`` the strongest code gives 518 mV, at ``fs_cold``
  571 mV, and at ``ff_cold_highrc`` the weakest gives 687 mV, against 600 ± 15 mV. VOH is set by the
  NMOS pull-up against the 48 Ω res_generic_po termination. The sign-off corners pair slow transistors
  with high-resistance passives, which raise VOH, so the 3-bit code was sized on two effects that
  cancel. At the crossings the code needs about 90 mV more range at each end, roughly five more steps
  of the present 19 to 24 mV at each end. A wider code is the obvious repair (a 5-bit code, or a 4-bit
  code with steps up to the 30 mV that ±15 mV allows). The driver is the DRAM end of the bench, not
  the IP, but the lane's swing and VREF follow it.
- **Strobe receiver duty error at sf_cold and fs_hot.** The systematic duty error is 11.6 ps at
  ``sf_cold`` and -8.3 ps at ``fs_hot`` against 8 ps. At ``sf_cold`` the falling edge takes 11.6 ps
  longer through the receiver than the rising one, which points at the n to p strength ratio of the
  output stages, a ratio that the sign-off corners never split. The clk to clkb skew follows the duty
  error with its sign reversed in every run (-11.7 ps at ``sf_cold``, 10 ps allowed). The duty error
  spans 19.9 ps from ``sf_cold`` to ``fs_hot``, more than the 16 ps that ±8 ps leaves, so a new ratio
  alone can't bring both inside. The duty trim that the duty loop steps would take out the systematic
  part if its range covers about 12 ps beside the mismatch. We ran the strobe_rx bench again at both
  crossings with the trim in place (``tclsh benches/crossings.tcl --corners "sf_cold fs_hot"
  --benches strobe_rx``). At code 16 the receiver still reads 11.5 ps and -8.3 ps of duty error and
  -11.6 ps and 8.3 ps of skew. The trim spans +66.8 to -62.9 ps at ``sf_cold`` and +89.4 to -90.8 ps
  at ``fs_hot``, in steps of 4.2 and 5.6 ps, so the duty loop can take the error to within 2.8 ps.
  The skew is not trimmed and stays over 10 ps at ``sf_cold``.
- **Tap buffer true to complement skew.** The worst tap reads 19.2 ps at ``sf_cold``, 12.9 ps at
  ``ss_cold_lowrc`` and 12.0 ps at ``fs_hot`` against 10 ps. The sign-off corner ss_cold reads 12.8 ps
  as well, so the passives play no part and the miss is not confined to the crossings. Taps 0 to 2,
  which carry the samplers and the byte's flop clocks, show more skew than the lightly loaded tap3
  (9.0, 9.8 and 4.3 ps). The skew moves the falling-edge samples against the rising ones by up to
  half of the ±40 ps spacing budget. The duty arbiter compares tap3b, whose skew is smaller, so the
  duty loop would take out only that part. No repair is obvious from these runs. The split into true
  and complement legs must be balanced at sf and fs together, with the real tap load.
- **Delay-line step at sf_cold.** One step at the lock code (37) is 4.4 ps against 4 ps, the largest
  step at any lock code we ran. A finer least significant unit would mend it, at the cost of range.
- **Sampler clock-to-q.** With 10 mV in it is 645 ps at ``ss_cold_lowrc``, 628 ps at ``fs_cold`` and
  401 ps at ``ss_hot_highvdd_lowrc`` against the 400 ps target. All three have the slow nfet, which
  carries the nfet_01v8_lvt input pair. The sign-off corner ss_cold (748 ps) stays the worst case, so
  the crossings add no new one, and the target is already open for the slow corners.

The delay-line range holds at every crossing, 166 to 262 ps at code 0 and 493 to 634 ps at code 127,
so the line can lock everywhere. Note that the shortest segment at code 127 over all the runs is at
the sign-off corner ff_cold (389 ps), not at ff_hot (397 ps).

The CTLE holds its output common mode between 652 and 719 mV and its peaking between 9.2 and 10.6 dB
at every crossing, the bbpd flips within the bench's 0.25 ps resolution, and the retiming and
deserialiser make no logic error.

With nominal devices the sampler is symmetric, so the offset bench reads 0.0 mV everywhere and only
its hysteresis carries information. The specification's offset row is a sigma over mismatch seeds,
which we did not repeat at the crossings. Nor did we run the lane, the lock, the spacing, or the
strobe receiver's mismatch at the crossings.

CPU time
--------

CPU seconds of each run (the bench script and every ngspice run it waited for), on a machine shared
with other runs:

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold_lowrc
     - ff_hot_lowvdd_highrc
     - ff_cold_highrc
     - ss_hot_highvdd_lowrc
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - driver
     - 1.1
     - 1.0
     - 0.9
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.1
   * - strobe_rx
     - 55
     - 52
     - 52
     - 43
     - 44
     - 50
     - 51
     - 50
   * - backend
     - 69
     - 70
     - 77
     - 65
     - 48
     - 47
     - 50
     - 43
   * - bbpd
     - 128
     - 111
     - 114
     - 99
     - 109
     - 129
     - 124
     - 133
   * - dly_code
     - 917
     - 909
     - 895
     - 1005
     - 1047
     - 1028
     - 1024
     - 913
   * - ctle
     - 3.6
     - 4.7
     - 4.3
     - 3.6
     - 3.7
     - 3.9
     - 3.9
     - 2.4
   * - sampler
     - 11
     - 11
     - 11
     - 11
     - 11
     - 13
     - 11
     - 8.7
   * - offset
     - 12
     - 13
     - 15
     - 12
     - 14
     - 12
     - 12
     - 12

The crossings took 9,776 CPU seconds in all, 92 % of it in ``dly_code``. The runs at the sign-off
corners for comparison took 4,500 more.
