# verpick

verpick is the DQ read-receive lane of an LPDDR-style DRAM interface on SKY130, for 1.0 Gb/s per pin
at 1.8 V ±5 % and a junction temperature of 0 to 100 °C. Each DQ bit is sampled three times per UI
from taps of a delay line driven by the forwarded strobe, and logic picks the sample farthest from the
tallied transitions (3x oversampled phase picking after Yang, Farjad-Rad and Horowitz, "A 0.5-µm CMOS
4.0-Gbit/s Serial Link Transceiver with Data Recovery Using Oversampling", section IV). Per-bit skew
and slow drift are absorbed by the picker, so no DQ needs a delay line of its own.

The analog blocks are hand-written ngspice subcircuits on the kit's devices, the logic is
SystemVerilog, and the channel is a fitted RLGC model. This first cut carries PRBS7 through the
DRAM-end drivers, the channel and the pads into a transistor lane at the typical corner.

```
DRAM end (bench)          channel (per net)                 PHY (analog/lane.spice)
PRBS7 ─ mux2 ─ lvstl_drv ─ pkg ─ board ─ pkg(0.8p) ─ phy_pad ─ ctle ─┬─ 6x sampler ─ retime_ff ─ deser2 ─► samples ─► rtl/ (Icarus)
PRBS9 ─ mux2 ─ lvstl_drv ─ coupled neighbour ─────── phy_pad        │      ▲ tap0..2, tap0b..2b
1010  ─ mux2 ─ lvstl_drv x2 ─ DQS_t / DQS_c ──────── phy_pad x2 ─ strobe_rx ─ dly_line ─┘
                                                       open/close ▲      tap3 ─ bbpd ─► early
                                                                         tap2b ─ div2 ─ rclk
```

## Results

All figures are from transistor-level schematics in ngspice (no layout is extracted yet) except
where a row says otherwise. No figure comes from a model yet. Unmet rows and unbuilt parts are in
`signoff/pending`.

| figure | value | corner | limit | run |
|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 in 139 | tt | 0 in at least 127 | `make lane` |
| eye height at the sampler input, differential | 531 mV | tt | 150 mV (at ss) | `make lane` |
| eye width at the sampler input | 0.88 UI | tt | 0.65 UI (at ss) | `make lane` |
| receive energy, strobe path shared by eight | 5.37 pJ/bit | tt | 15 pJ/bit (stretch) | `make lane` |
| power: CTLE, samplers, retiming, strobe path | 2.47, 0.44, 0.53, 15.4 mW | tt | | `make lane` |
| retiming output edge to next rclk edge, and from last | 1.07 ns, 0.84 ns | tt | 0.3 ns | `make lane` |
| DQ pad high and low level, mid-level minus VREF | 493 mV, 89 mV, -9.2 mV | tt | 10 mV budget | `make lane` |
| first strobe edge after the static preamble, late by | 200 ps | tt | | `make lane` |
| share of bbpd decisions "early" at the lane's code | 0.81 | tt | | `make lane` |
| PRBS7 bit errors at ss_cold, ss_hot, ff_cold, ff_hot | 0 in 139 at each | other four | 0 in at least 127 | `make test` (signoff run) |
| eye height and width over the five corners | 434 to 584 mV, 0.865 to 0.88 UI | all | 150 mV, 0.65 UI (at ss) | `make test` (signoff run) |
| receive energy over the five corners | 4.2 to 7.0 pJ/bit | all | | `make test` (signoff run) |
| PRBS7 errors and picker selection with 333 ps more DQ delay | 0 in 140, selection 0 (2 without) | tt | moves by one sample | `make lane-shift` |
| delay-line code where the bbpd flips | 52, 26, 26, 95, 91 | tt, ss_cold, ss_hot, ff_cold, ff_hot | | `make lock CORNER=...` |
| six sample spacings after lock | 333, 332, 336, 330, 325, 344 ps | tt | 293 to 373 ps | `make spacing` |
| smallest and largest spacing over the five corners | 310 ps, 368 ps (both ff_hot) | all | 293 to 373 ps | `make spacing CORNER=...` |
| delay-line segment at codes 0 and 127, step at the lock code | 208 ps, 546 ps, 3.6 ps | tt | | `make dly-code` |
| delay-line segment at code 0 at ss_cold, and at code 127 at ff_hot | 262 ps, 397 ps | ss_cold, ff_hot | below and above 333 ps | `make dly-code CORNER=...` |
| bbpd flip point | +0.1 ps | tt | within 5 ps | `make bbpd` |
| CTLE peaking at 500 MHz over DC, code 111 | 10.1, 9.8, 9.9 dB | tt, ss_cold, ss_hot | 6 dB (at ss) | `make ctle CORNER=...` |
| sampler offset sigma, 30 seeds | 5.2 mV | tt | 14 mV | `signoff sim signoff/verpick.toml offset` |
| sampler clock-to-q, 10 mV in | 468 ps, 889 ps | tt, ss_cold | design target 400 ps | `make sampler CORNER=...` |
| strobe_rx systematic duty error, and clk to clkb skew | 1.4 ps, -1.4 ps | tt | 8 ps, 10 ps | `make strobe-rx` |
| strobe_rx offset sigma and duty error sigma, 30 seeds | 2.4 mV, 11.2 ps | tt | 3 mV, 7 ps budget | `make strobe-rx-mismatch` |
| channel loss at 500 MHz | 9.0 dB | none | 9 dB | `python3 channel/fit.py` |

The lane runs 178 ns of transient (160 PRBS7 bits after a Hi-Z start and a 4 ns static preamble). It
costs 320 s of CPU at tt, 1.9 s a simulated bit, and about 6 minutes in all with the driver
bench and the slice logic. The first 24 received bits are left out of the count while the channel and the
picker settle. A run of this length proves no error rate, and ngspice's devices carry no noise in a
transient.

The eye rows of the specification ask for the extracted delay line. The delay line is not drawn yet,
so the eye and spacing figures above are on its schematic with estimated wire loads.

At this stage the delay-line code of each corner is the one where the transistor bbpd flips in a
search over the real strobe path (`benches/lock.tcl`), kept in `benches/lock_codes.txt`, and the CTLE
code is a stated choice: code 6 gives 8.8 dB of peaking at 500 MHz against the channel's 9 dB. The
codes that the logic finds on the model will replace both.

![lane eye at tt](doc/lane_eye_tt.png)

The eye above was folded from the `make lane` run at tt. `doc/channel_loss.png` shows the channel's
loss and crosstalk, from `python3 channel/fit.py`.

## Running it

Two commands set up a fresh machine (as root) and run the work:

| command | what it does |
|---|---|
| `make setup lane` | installs the packages and runs the transistor lane at the typical corner |
| `make setup test` | installs the packages, builds everything, runs the tests and `signoff run` on each configuration in `signoff/` |

`.ci/run` calls `make setup test`. The Makefile points ngspice at `benches/spiceinit/.spiceinit`,
which selects the HSPICE compatibility that the kit's models need, as `signoff` does for its own runs.

The project needs these tools on the PATH: ngspice 45, Icarus Verilog, Yosys (with `read_slang`), Tcl
8.6 with tcllib, Python 3 with NumPy, scikit-rf, matplotlib and pytest, and `signoff`, the project's
sign-off command. `signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every
unmet row and every part not built yet.

Block benches run at one corner with `make NAME CORNER=tt` (driver, ctle, strobe-rx, dly-code, bbpd,
lock, spacing, sampler, backend, offset). `make lane-shift` runs the lane with 333 ps more DQ delay.
`make bringup REAL="mux2 ctle ..."` runs the lane with behavioural stand-ins for every block not named.
The stand-ins live in `benches/bringup/` and are never part of the IP.

## Design notes

`doc/design_review.rst` lists the faults found in the plan and the run that covers each one.
`doc/failures.rst` keeps every design failure met so far with its cause and fix.

## Files

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE subcircuits, and `lane.spice`, the PHY side of one DQ |
| `channel/` | `fit.py` and the `channel.spice` it generates |
| `rtl/` | slice logic: `vp_word`, `vp_picker`, `vp_bitfifo`, `vp_prbs7`, `vp_slice_rx` |
| `benches/` | ngspice benches and their Tcl scripts, with `lane.tcl` the lane bench |
| `measure/` | measurement code of the lane (eye, samples, bit comparison, margins, energy) |
| `tests/` | tests of the measurement code, the channel and the slice logic; `tests/cases/` holds the inputs |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review table, design failures, plots |
