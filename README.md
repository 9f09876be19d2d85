# verpick

verpick is the DQ read-receive byte lane of an LPDDR-style DRAM interface on SKY130, for 1.0 Gb/s per
pin at 1.8 V ±5 % and a junction temperature of 0 to 100 °C. Each DQ bit is sampled three times per UI
from taps of a delay line driven by the forwarded strobe, and logic picks the sample farthest from the
tallied transitions (3x oversampled phase picking after Yang, Farjad-Rad and Horowitz, "A 0.5-µm CMOS
4.0-Gbit/s Serial Link Transceiver with Data Recovery Using Oversampling", section IV). Per-bit skew
and slow drift are absorbed by the picker, so no DQ needs a delay line of its own.

The analog blocks are hand-written ngspice subcircuits on the kit's devices, the logic of the whole
byte is SystemVerilog, the channel is a fitted RLGC model, and the model is NumPy. The transistor lane
carries PRBS7 through the DRAM-end drivers, the channel and the pads at all five corners. The byte
logic trains itself on the model at each corner: gate, delay-line lock and duty loops, CTLE code,
picker and word alignment.

```
DRAM end (bench)          channel (per net)                 PHY (analog/lane.spice)                        logic (rtl/vp_byte)
PRBS7 ─ mux2 ─ lvstl_drv ─ pkg ─ board ─ pkg(0.8p) ─ phy_pad ─ ctle ─┬─ 6x sampler ─ retime_ff ─ deser2 ─► samples ─► sample FIFO ─► picker ─► bytes
PRBS9 ─ mux2 ─ lvstl_drv ─ coupled neighbour ─────── phy_pad        │      ▲ tap0..2, tap0b..2b       bbpd decisions ─┘        vp_train ─► codes
1010  ─ mux2 ─ lvstl_drv x2 ─ DQS_t / DQS_c ──────── phy_pad x2 ─ strobe_rx ─ dly_line ─┘
                              gate_open ─ gate_dly ─► open, close ▲      tap3 ─ bbpd ─ retime_ff ─ deser2 ─► lock_early
                                                            duty code ▲      tap3b ─ bbpd ─ retime_ff ─ deser2 ─► duty_late
                                                                         tap2b ─ div2 ─ rclk
VREF (bench) ─ vref_buf (one a byte) ─► VREF of the eight CTLEs
```

## Results

Every transistor figure is from ngspice. The delay line and its tap buffers are simulated from their
extracted layout (Magic's netlist with parallel fingers merged, see the drawn delay line below) in every
bench that holds them, so the lane, eye, spacing and model rows stand on the extracted line; the other
blocks are schematics. Model figures are estimates from the NumPy model, with the noise and jitter
that each row names. Unmet rows and unbuilt parts are in `signoff/pending`. The lane, spacing, offset,
model and logic rows are from the `signoff run signoff/verpick.toml` inside `.ci/run` on a clean clone
of 571bfd6 with an empty HOME, on an 8-core machine. The rows of the drawn line name their runs. The
block rows that name a make target come from runs of that target on this design, except the rows of
benches that hold the delay line or dly_ref (`make gate-dly`, `make burst`, `make strobe-burst`, `make
bbpd`, `make backend`, `make duty-spread`), which were run on the schematic line before it was drawn
(the tt rows of `make burst` and `make backend` name the extracted line, on which they were run again),
the crossing rows, which are from earlier designs of the strobe path (88 flop clocks a tap before the
decision flops brought it to 91, and a four-cycle preamble), and the lone-read and strobe-burst rows,
which name their preamble length and receiver. The order row is from `make order` on this design
(37 CPU minutes, 23 minutes of wall time, beside other runs).

| figure | value | corner | limit | run |
|---|---|---|---|---|
| PRBS7 bit errors, bits compared from sync, transistor lane on the logic's codes | 0 in 135 | tt | 0 in at least 127 | `make lane` |
| PRBS7 bit errors at ss_cold, ss_hot, ff_cold, ff_hot | 0 in 135, 0 in 135, 0 in 135, 0 in 136 | other four | 0 in at least 127 | `make lane CORNER=...` |
| strobe cycle of s0 to s5 less that of s6 to s11, taken at each rclk rise | -1 at every corner (+1 at tt, with 0 bits in sync, in a `signoff sim` lane run before deser2's clock edges were exchanged) | all | -1 | `make lane CORNER=...` |
| eye height and width at the sampler input, differential | 560 mV, 0.83 UI | tt | 150 mV, 0.65 UI (at ss) | `make lane` |
| eye height and width at ss_cold and ss_hot | 611 mV and 0.865 UI, 562 mV and 0.81 UI | ss_cold, ss_hot | 150 mV, 0.65 UI | `make lane CORNER=...` |
| eye height and width over the five corners | 449 to 611 mV, 0.81 to 0.865 UI | all | | `make lane CORNER=...` |
| model eye of the lane's bits and window against the lane, height and width | 3.56 % and 3.01 % off | tt | 20 % | `make lane` |
| the same at the other corners | 0.95, 4.22, 3.67, 0.77 % and 1.73, 4.94, 2.92, 2.92 % off | ss_cold, ss_hot, ff_cold, ff_hot | | `make lane CORNER=...` |
| codes the logic found for the lane: CTLE, delay line, duty | 7/50/15, 5/22/15, 6/24/13, 7/98/17, 7/95/15 | tt, ss_cold, ss_hot, ff_cold, ff_hot | | `make lane CORNER=...` |
| shares of lock decisions "early" and duty decisions "late" on the lane's first 24 data cycles, three slots at three quantiles of both loops' codes, 18 deserialised decisions each | 0.722, 0.667, 0.444, 0.500, 0.556; 0.611, 0.611, 0.611, 0.722, 0.611 | tt, ss_cold, ss_hot, ff_cold, ff_hot | 0.3 to 0.7 | `make lane CORNER=...` |
| the same later in the read, over the eye window, 54 decisions each | 0.981, 0.815, 0.944, 1.000, 0.981; 0.981, 0.741, 0.685, 1.000, 1.000 | tt, ss_cold, ss_hot, ff_cold, ff_hot | | `make lane CORNER=...` |
| arbiter output to its first decision flop, least, and from the last edge, from the first data cycle on | 0.577 and 0.607, 0.446 and 0.648, 0.483 and 0.628, 0.814 and 0.533, 0.845 and 0.507 ns | tt, ss_cold, ss_hot, ff_cold, ff_hot | above 0 | `make lane CORNER=...` |
| sample spacings from the lane's recorded taps (long read), least and largest | 297.9 to 372.1, 293.9 to 375.8, 303.6 to 369.2, 288.8 to 371.0, 296.7 to 370.7 ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | 293 to 373 ps | `make lane CORNER=...` |
| twelve toggling preamble cycles: edges against the settled strobe | +236, -103, +89, -48, +53, -31, +37, -21, +29, -16, +24, -12, +21, -11, +20, -10, +17, -9, +15, -8, +14, -7, +14, -7 ps; first data edge 13 ps | tt | | `make lane` |
| largest preamble edge shift, and first data edge | 236, 273, 295, 187, 184 ps; 13, 11, 14, 16, 12 ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | | `make lane CORNER=...` |
| gate codes the logic trained for the lane, gate_fine, gate latch set after the static preamble starts at the pads, and before the first toggling rise | 6, 3, 3, 9, 7; 3018, 1860, 2202, 3372, 3023 ps; 1522, 2823, 2580, 979, 1425 ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | inside the 4 ns static preamble | `make lane CORNER=...` |
| bit errors, picked sample and strobe cycle of s0 to s5 less s6 to s11 with 0, 333 and 667 ps more DQ delay, 80-bit lanes on one model run | 0 in 71, 72 and 72; samples 2, 0 and 1; -1 in each | tt | 0 errors, three different samples, -1 | `make order` |
| sampler output to its retiming clock, least, and from the last edge | 1.106 and 0.133, 0.957 and 0.185, 1.015 and 0.185, 1.144 and 0.106, 1.139 and 0.114 ns | tt, ss_cold, ss_hot, ff_cold, ff_hot | above 0 | `make lane CORNER=...` |
| retiming output edge to next rclk edge, and from last | 1.113 and 0.792, 1.129 and 0.727, 1.126 and 0.752, 1.106 and 0.828, 1.101 and 0.834 ns | tt, ss_cold, ss_hot, ff_cold, ff_hot | 0.3 ns | `make lane CORNER=...` |
| least setup and hold margin over the 14 retiming flops, sampler clock-to-q with 10 mV in | 685, 229 and 366 ps (extracted line); 590, 307 and 647 ps (schematic line, deser2 before its clock edges were exchanged) | tt, ss_cold | above 0 | `make backend CORNER=...` |
| DQ pad high and low level, mid-level minus VREF, with the byte's VREF buffer and the other seven slices' VREF load | 493.7, 98.0, +2.4 mV; 493.2, 84.8, -2.2 mV; 511.5, 76.6, -1.9 mV; 484.8, 119.4, +8.8 mV; 493.3, 102.6, +5.3 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot | 10 mV budget | `make lane CORNER=...` |
| VREF at the slice against its set value, operating point | +0.05, -0.13, +0.11, +0.11, +0.33 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot | 5 mV | `make lane CORNER=...` |
| receive energy, strobe path and VREF buffer shared by eight | 6.97 pJ/bit | tt | 15 pJ/bit (stretch) | `make lane` |
| receive energy over the five corners | 5.76 to 8.67 pJ/bit | all | | `make lane CORNER=...` |
| power: CTLE, samplers, retiming, strobe path, VREF buffer | 2.52, 0.48, 0.80, 25.05, 0.28 mW | tt | | `make lane` |
| estimated BER, worst DQ, ±1 UI skew, after training by the logic | 7.011e-68, 7.918e-24 (4 mV rms noise, 15 ps rms jitter, sampler and CTLE offsets and the strobe duty error at 3 sigma of each corner's own seeds) | ss_cold, ss_hot | 1e-12 | `make model CORNER=...` |
| training time on the model | 898, 898 word clocks | ss_cold, ss_hot | 1,024 | `make model CORNER=...` |
| model worst-case eye from the pulse response, margin and Q at the picking limits | 512 mV, 120 mV and Q 11.3; 472 mV, 78 mV and Q 8.3 | ss_cold, ss_hot | | `make model CORNER=...` |
| logic bench cases, failures | 17 cases, 0 failures | none | 0 failures | `python3 benches/logic.py` |
| outputs of vp_byte unknown after reset | 0 of every output bit | none | 0 | `python3 benches/logic.py` |
| picker mutants caught by the directed cases | 8 of 8 | none | | `tclsh tests/slice/mutants.tcl` |
| vp_byte after Yosys synthesis | 62,165 generic cells | none | | `make rtl` |
| vp_byte worst setup slack on ctl_clk, rclk and the crossings, and hold on ctl_clk and rclk, synthesis level, 5 % derate | -0.10, +0.12, +0.23 ns; +0.28, +0.17 ns (52,683 cells, 6,280 flops) | slow Liberty (ss_100C_1v60) | above 0 | `make sta` |
| six sample spacings after both loops close on transistors, least and largest on any data cycle of three lone reads (codes) | 321.2 to 354.0 (50/16), 319.9 to 359.3 (21/16), 326.8 to 348.5 (24/14), 323.2 to 356.4 (96/18), 325.6 to 350.6 (94/15) ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | 293 to 373 ps | `make spacing CORNER=...` |
| delay-line segment at codes 0 and 127, mean step between codes 48 and 64 around the lock, extracted line | 217 ps, 541 ps, 2.6 ps | tt | | delay-line runs of `make model-params` |
| tap buffer true to complement skew on the sampler taps, worse edge over codes 0 to 127, 91 flop clocks, eight samplers and 30 fF of wire a tap, extracted line | 2.3, 4.1, 3.9, 3.9, 4.3 ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | 5 ps | delay-line runs of `make model-params CORNER=...` |
| the same on tap3, which drives only the arbiters, extracted line | 11.3, 21.3, 8.2, 11.8, 10.2 ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | | delay-line runs of `make model-params CORNER=...` |
| delay-line segment at code 0 at ss_cold and ss_hot, and at code 127 at ff_hot and ff_cold, extracted line | 273.1, 275.5 ps; 391.0, 382.2 ps | ss_cold, ss_hot; ff_hot, ff_cold | 25 ps below and above 333 ps | delay-line runs of `make model-params CORNER=...` |
| bbpd flip point | +0.1 ps | tt | within 5 ps | `make bbpd` |
| gate_dly step and span from code 0 to 15 | 728 ps, 10.92 ns | tt | | `make gate-dly` |
| gate_dly step at its fastest and slowest corner | 568 ps (8.53 ns span) at ff_cold, 995 ps at ss_hot | all | | `make gate-dly CORNER=...` |
| lone read at the gate timing that the logic trains on the model: rclk edges, data bits, errors | 13, 16 of 16, 0 (twelve-cycle preamble, extracted line); 11, 16 of 16, 0 with eight; 9, 16 of 16, 0 at each corner with four | tt; all | | `make burst CORNER=...` |
| CTLE output common mode | 695, 683, 670, 716, 708 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot | near 0.65 V | `make ctle CORNER=...` |
| CTLE peaking at 500 MHz over DC, code 111 | 9.3, 9.95, 8.53 dB | tt, ss_cold, ss_hot | 6 dB (at ss) | `make ctle CORNER=...` |
| CTLE block power | 2.52, 2.03, 1.96, 3.26, 3.16 mW | tt, ss_cold, ss_hot, ff_cold, ff_hot | 2.5 mW budget (at tt) | `make ctle CORNER=...` |
| CTLE least tail and input-pair saturation margin, VOL to VOH | +85 and +108, +68 and +57, +57 and +51, +111 and +170, +99 and +162 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot | above 0 | `make ctle-large CORNER=...` |
| the same at ss_cold_lowrc, DQ levels 600 and 0 mV given | +47 and +30 mV | ss_cold_lowrc | above 0 | `make ctle-large CORNER=ss_cold_lowrc DQ_LEVELS="600 0"` |
| CTLE common-mode loop, current step into both outputs | 3.5 to 4.4 % overshoot, 16.4 to 16.8 ns to 10 % | all, and ss_cold_lowrc | | `make ctle-large CORNER=...` |
| CTLE DC input current at the DQ mid-level, DQ and VREF alike | -15.1, -0.06, -15.8, -25.5, -45.0 uA (negative flows out of the input) | tt, ss_cold, ss_hot, ff_cold, ff_hot | 0.5 uA per input | `make ctle-large CORNER=...` |
| CTLE output offset sigma, 30 seeds, largest of the eight codes | 4.80, 4.84, 4.62, 4.90, 4.94 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot | 20 mV at 3 sigma | `make ctle-offset CORNER=...` |
| VREF shift with eight CTLEs on the byte's buffer, at the buffer output and at the slice that moves most | -0.02 and +0.12, -0.14 and -0.14, 0.00 and +0.22, +0.02 and +0.20, +0.13 and +0.56 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot | 5 mV | `make vref CORNER=...` |
| VREF shift of the same eight CTLEs on the 1 kohm source alone | 70.0, 0.3, 85.5, 100.4, 185.7 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot | | `make vref CORNER=...` |
| VREF shift at the buffer output with the byte started from the line at 1.1 V (not rerun at ss_cold, ss_hot, ff_cold) | -0.02, +0.13 mV | tt, ff_hot | within 1 mV of the plain start | `make vref CORNER=...` |
| VREF buffer supply current, and the current it sinks from the eight VREF inputs | 155 and 122, 115 and 1, 137 and 127, 192 and 205, 214 and 361 uA | tt, ss_cold, ss_hot, ff_cold, ff_hot | | `make vref CORNER=...` |
| eight CTLEs on the buffered VREF: output common mode, least tail and pair margin, largest output difference | 695, 683, 670, 716, 708 mV; +289 and +483 mV at worst (ss_hot); 1.55 mV at worst (ff_hot) | tt, ss_cold, ss_hot, ff_cold, ff_hot | 0.60 to 0.75 V, above 0, 20 mV | `make vref CORNER=...` |
| VREF excursion with all eight DQ stepping together, rise, fall and 1010 at 1 Gb/s | +5.1, -9.3, +5.1 mV; +4.6, -8.3, +4.0 mV; +4.8, -8.7, +4.5 mV; +5.6, -9.7, +5.8 mV; +5.7, -9.2, +5.8 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot | | `make vref CORNER=...` |
| VREF settling to 1 mV after a rise and a fall of all eight DQ | 10.2 and 9.8 ns at tt; 5.5 to 10.6 ns over the five corners | all | | `make vref CORNER=...` |
| VREF buffer offset sigma, 30 seeds, and what is left of the 10 mV VREF line | 1.30 mV (3.89 mV at 3 sigma, mean +0.21 mV); 5.5 mV left beside the largest shift | tt | 10 mV with the shift | `make vref-offset` |
| sampler offset sigma, 30 seeds, at the CTLE common mode | 5.2 mV | tt | 14 mV | `signoff run signoff/verpick.toml` (`offset` bench) |
| sampler clock-to-q at the CTLE common mode, 10 mV and 75 mV in | 379 and 321 ps, 671 and 520 ps | tt, ss_cold | design target 400 ps | `make sampler CORNER=...` |
| strobe_rx systematic duty error, and clk to clkb skew, duty code 16, before the trim centre unit | 2.4, 4.0, -2.2 ps; -2.5, -4.2, 2.2 ps | tt, ss_cold, ff_hot | 8 ps, 10 ps | `make strobe-rx CORNER=...` |
| strobe_rx duty trim step a code (codes 12 to 20), post-channel sine, before the trim centre unit | 4.0, 4.5, 3.4, 3.7 ps | tt, ss_cold, ff_cold, ff_hot | | `make strobe-rx CORNER=...` |
| strobe path at the arbiters on the eight data cycles of a lone read, duty code 16: clk high time minus UI; lock and duty arbiter offsets; clkb rise after clk fall, clkb fall after clk rise; drift | -1.3, +5.0, -5.8, -3.3, -9.4 ps; 2.7, 4.2, 6.4, 3.3, 2.7 and -11.7, -14.0, -12.7, -5.1, -0.1 ps; -1.9 and 2.0, -3.5 and 3.4, -0.8 and 0.9, 1.2 and -1.3, 4.1 and -4.0 ps; 6.8, 4.3, 5.2, 9.2, 4.2 ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | | `make model-params CORNER=...` (`benches/arbiters.tcl`) |
| duty trim step a code on data cycles 10 to 20 of a lone read | 3.94, 4.54, 4.82, 3.52, 3.59 ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | 5 ps | `make model-params CORNER=...` (`benches/arbiters.tcl`) |
| strobe clk high time drift over the data cycles of lone reads, 4 and 8 toggling cycles on the earlier receiver, 12 on this one before the trim centre unit (channel's share at the pads) | 22.4 to 31.6 (16.4 to 24.2), 10.2 to 16.9 (7.5 to 10.1), 6.5 to 10.7 ps (4.3 to 6.7) | all | 8 ps, the receiver's own share 5 ps | `make strobe-burst CORNER=... TOGGLING=...` |
| strobe_rx's own share of that drift, 4, 8 and 12 toggling cycles | 4.4 to 11.1, 1.3 to 7.8, 2.0 to 4.2 ps | all | 5 ps | `make strobe-burst CORNER=... TOGGLING=...` |
| clk to clkb on the data cycles of lone reads, worst edge, 12 toggling cycles before the trim centre unit (4 and 8 cycles on the earlier receiver) | 1.9, 4.2, 0.9, 3.1, 4.8 ps (1.1, 5.0, 3.2, 4.3, 32.1 ps) | tt, ss_cold, ss_hot, ff_cold, ff_hot | 5 ps | `make strobe-burst CORNER=... TOGGLING=...` |
| strobe_rx clk high time at codes 0 and 31 against code 16, before the trim centre unit | +61.8 and -58.2, +70.2 and -66.3, +52.6 and -49.4, +59.0 and -55.4 ps | tt, ss_cold, ff_cold, ff_hot | | `make strobe-rx CORNER=...` |
| strobe_rx duty trim, least and largest step over all 32 codes, before the trim centre unit | 3.5 to 4.3 ps, 4.0 to 4.7 ps, 2.8 to 3.6 ps, 3.4 to 3.9 ps | tt, ss_cold, ff_cold, ff_hot | above 0, at most 5 ps | `make strobe-rx-trim CORNER=...` |
| strobe_rx offset sigma and duty error sigma, duty code 16, seeds 1 to 30 of the short run on the corner's pad wave, with the trim centre unit | 2.39 mV and 12.5 ps, 2.42 mV and 18.6 ps, 2.55 mV and 14.9 ps, 2.32 mV and 9.8 ps, 2.67 mV and 9.8 ps | tt, ss_cold, ss_hot, ff_cold, ff_hot | 3 mV, 7 ps budget | `make model-params CORNER=...` (`benches/strobe_rx_seeds.tcl`) |
| strobe path with one strobe_rx mismatch seed, the seeds of 30 nearest the mean -3 and +3 sigma (z): delay/duty codes found on transistors, spacings least to largest on any data cycle of three lone reads, clk high time drift | -3.14: 11/7, 320.4 to 343.2 ps, 7.5 ps; +2.30: 11/23, 318.9 to 352.1 ps, 6.8 ps (ss_cold); -3.03: 82/8, 322.8 to 341.1 ps, 9.0 ps; +1.80: 81/20, 327.3 to 343.7 ps, 6.7 ps (ff_hot) | ss_cold, ff_hot | 293 to 373 ps | `make duty-spread CORNER=...` |
| strobe_rx offset sigma and duty error sigma, full bench before the trim centre unit, duty code 16, 12 seeds at tt and 20 at ff_hot (the earlier receiver: 30, 30 and 20 seeds at tt, ss_cold and ff_hot) | 2.6 mV and 15.3 ps, 2.8 mV and 10.6 ps (means 1.9 and 4.9 mV, -1.4 and -6.4 ps); earlier 2.4 mV and 11.2 ps, 2.4 mV and 17.1 ps, 6.6 mV and 20.7 ps, and 2.5 mV and 13.7 ps on the same 12 seeds at tt | tt, ff_hot | 3 mV, 7 ps budget | `make strobe-rx-mismatch CORNER=...` |
| strobe_rx offset sigma and duty error sigma (duty error mean), duty code 16, seeds 1 to 30, pad wave of the corner, earlier receiver | 2.4 mV and 11.3 ps (+0.7), 2.4 mV and 17.3 ps (+4.4), 2.7 mV and 14.2 ps (-3.1), 2.4 mV and 9.0 ps (-2.3), 6.2 mV and 18.8 ps (-23.3 ps) | tt, ss_cold, ss_hot, ff_cold, ff_hot | 3 mV, 7 ps budget | `make strobe-rx-seeds CORNER=... SEEDS=30` |
| strobe_rx duty error sigma on seeds 1 to 10, short run on the pad wave against the full bench, earlier receiver | 14.97 against 14.89 ps, 26.23 against 26.30 ps; largest difference of one seed 0.28 and 1.04 ps | tt, ff_hot | | `make strobe-rx-seeds SEEDS=10`, `benches/strobe_rx_mismatch.tcl ... 10` |
| bbpd flip sigma (mean) over five lock and five duty bbpds of one seeded deck, and tap buffer true/complement skew sigma (mean) of the edge with the larger sigma over twelve loaded dly_refs | 0.77 ps (+0.11) and 3.17 ps (+2.93, fall); 0.97 (+0.16) and 4.68 (+0.50); 1.17 (+0.05) and 4.28 (+4.53); 0.57 (+0.12) and 2.34 (+4.42); 0.63 (+0.06) and 2.14 ps (+5.17) | tt, ss_cold, ss_hot, ff_cold, ff_hot | 3 ps and 5 ps of the spacing budget, at 3 sigma | `make model-params CORNER=...` (`benches/bbpd_tap_seeds.tcl`), `make bbpd-tap CORNER=...` |
| channel loss at 500 MHz | 9.0 dB | none | 9 dB | `python3 channel/fit.py` |
| blocks at eight crossed corners, misses | driver code range (3 crossings), strobe_rx duty error at sf_cold and fs_hot, tap skew (3, and ss_cold), delay step at sf_cold, sampler clock-to-q (3) | crossings | as each block | `make crossings` |

The lane bench (`benches/lane.tcl`, sign-off bench `lane`) first runs the model bench at its corner
with no mismatch seeds (`benches/model.py --lane-strobe --seeds 0`), since the transistor lane has no
mismatch either: the block benches, the parameter set and the training of vp_byte on it. It then runs
the transistor lane on what the logic found there: the CTLE code, the delay-line code, the duty code,
the gate timing, and VREF at the mid-level of the pad's DC levels from the pulse run. The gate opens
as in a lone read: gate_open is one ctl_clk cycle high from the edge gate_cycle cycles after the read
leaves the controller, the static preamble reaches the DRAM pins the trained latency after that edge,
and gate_dly adds gate_fine. The lane prints both codes and the gate latch's set time against the start
of the static preamble at the pads and against the first toggling edge at the receiver. The
logic trains for the lane on the strobe path's own duty error from the same run and no mismatch on
top, because the lane carries none. The lock loop keeps stepping after training, so the delay-line code moves
once a burst (16 bits) through the codes at nine equal quantiles of the loop's codes before its check
reads on the model. The duty code steps through the duty loop's quantiles in the same bursts, in the
opposite order, because a higher duty code shortens the high time and the lock then holds a lower
delay code. The lane's own bbpd then shows whether the transistor flip lies inside that
spread: its share of "early" decisions over the eye window should lie between 0.3 and 0.7. The lane
prints the share and `early_share_in_band`, and a share outside the band is listed in
`signoff/pending` rather than failing the bench, because a failed lane bench would leave every other
row of that corner unmeasured. In the sign-off run of `.ci/run` the lock share at tt and the duty share
at ff_cold on the data cycles read 0.722, one decision of 18 over the band (`lane_bbpd_share`). The
sample order at the three picked phases is checked outside CI by `make order`, whose results are in the
table above.

The DQ carries 144 PRBS7 bits after a Hi-Z start, the 4 ns static preamble and the twelve toggling strobe
cycles of a read burst, and the strobe toggles to the end. The received bits of the toggling preamble
and 16 more are left out of the count while the channel and the picker settle (40 bits, so the count
starts at the same data bit as with a shorter preamble). The bench takes s0 to s11 and the decision
outputs at each rclk rise, as the logic's input flops take them: the value at the edge, ahead of
deser2's clock-to-q, which must also hold 0.3 ns before it. Bits count from the first 32 right bits in
a row, as the logic's PRBS7 checker syncs, so a lane that never syncs counts 0 bits and prints no error
count. The lane also prints the strobe cycle of s0 to s5 less that of s6 to s11
(`half_cycle_difference`, -1 in port order), found at the sample phase where both halves match the
sent bits. A run of this length proves no error rate, and
ngspice's devices carry no noise in a transient. The lane prints every toggling preamble edge against
the settled strobe, the six sample spacings from its recorded taps, and the eye of its PRBS7 bits at the
sampler input against the model's eye of the same bits, window and node with noise and jitter off
(`stat_height_error_pct`, `stat_width_error_pct`).

In the sign-off run of `.ci/run` the lane cost, a corner, 636 to 757 s of CPU in its model run (no
mismatch seeds), 11 to 31 s for its operating point without device bypass, and 816 to 1,203 s in its
transistor run, with every bench of the run side by side on 8 cores. The model bench took 1,027 and
964 s of CPU at ss_cold and ss_hot.

The eye rows of the specification ask for the extracted delay line, and the eye and spacing figures
above are on it.

![lane eye at tt](doc/lane_eye_tt.png)

The eye above was folded (`make plots LANE_DIR=build/signoff/verpick/spec/lane/tt`) from the lane at tt in the sign-off run of `.ci/run` on a clean clone of 571bfd6, on the extracted delay line.
`doc/channel_loss.png` shows the channel's loss and crosstalk, from `python3 channel/fit.py`.

## Shared VREF

Each CTLE returns its level-shift current through its VREF input (15 to 45 uA, almost none at
ss_cold), so eight slices on one VREF source of 1 kohm would lift VREF by 70 mV at tt and 186 mV at
ff_hot. One buffer a byte (`analog/vref_buf.spice`) holds the line instead. It is a two-stage follower
with a PMOS input pair, since VREF sits near 0.3 V, and an NMOS output that sinks the inputs' current.
A PMOS pull-up of 0.1 to 0.18 mA keeps the output biased where the inputs draw nothing. A DQ edge on
every slice at once pushes charge into VREF through each CTLE's shift capacitor, so the output carries
40 pF of decoupling (two stacked MIM layers on 100 x 100 um), and a 7.2 pF Miller capacitor keeps the
loop stable with it. The buffer draws 0.12 to 0.21 mA, 0.28 mW at tt, which is about 1.4 % of the
eight CTLEs it serves.

| port | direction | use |
|---|---|---|
| in | input | VREF as set (the DQ mid-level), a gate that draws no DC current |
| out | output | VREF line to the eight CTLE VREF inputs |
| vdd, vss | supply | |

`make vref CORNER=...` (`benches/vref.tcl`) runs eight CTLEs at code 7 on one VREF line, each with
its own DQ resistor of about 40 ohm from the corner's DQ mid-level and six samplers on its outputs.
The line is met3, 4 um wide at a slice pitch of 100 um (320 fF in all), with the buffer between slices
3 and 4. The bench VREF source is 1 kohm with 2 pF, as in the lane bench. The bench prints the shift
at the buffer output and at the slice that moves most, the shift of the same byte without the buffer, and
the buffer's currents and least saturation margin. Every CTLE must hold its output common mode between
0.60 and 0.75 V, keep its tails and pair in saturation, and show no more than 20 mV between its
outputs, since DQ sits at VREF. The byte's operating point is also taken from a nodeset of the line at
1.1 V, where a trial lane once sat, and must end within 1 mV of the plain one. Any miss fails the run. A transient then steps all eight DQ together
(20 ns low, a rise, 30 ns high, a fall, 20 bits of 1010 at 1 Gb/s, then low) and prints the largest
VREF excursion of each part and the time to settle within 1 mV. The pattern's settling time is counted
from its first edge, so about 20 ns of it is the pattern itself. `make vref-offset`
(`benches/vref_offset.tcl`) takes the byte's operating point at 30 mismatch seeds, with the same
checks on every slice, and prints the sigma of the buffer output. `make vref` took about 4 CPU
minutes a corner, most of it in the transient, and `make vref-offset` about 7.

### VREF in the lane

The lane carries the byte's buffer. The bench VREF value (the mid-level of the pad's DC levels from
the model run) sets the buffer input through 1 kohm of res_high_po with 2 pF, as in `make vref`. The
buffer runs from its own supply (`vsup_vref`), whose power counts an eighth in the receive energy like
the strobe path, and its output reaches the slice's CTLE through 350 um of met3, the far end of the
line. The seven other slices' VREF inputs are one CTLE instance at `copies=7`, which puts m=7 on every
device of the cell, so it is exactly seven slices in parallel with equal inputs. Their DQ sit at the
VREF value through seven DQ resistors in parallel, and their outputs carry 140 fF of wire and no
samplers. We did not cut the cell down to its VREF half, because the VREF input's current is set by
the replica tail, whose bias comes from the common-mode loop on both outputs.

`make vref-standin` compares this load with the eight full slices of `make vref`, first with every DQ
stepping and then with the seven other DQ held, as in the lane:

| figure | eight slices | one slice and the cell | the cell with its DQ held |
|---|---|---|---|
| line at the buffer and at slice 0 against the set value, tt | -0.02 and +0.12 mV | -0.02 and +0.04 mV | -0.02 and +0.04 mV |
| excursion at slice 0 on the rise, fall and 1010 of every DQ, tt | +5.1, -9.3, +5.1 mV | +5.3, -7.0, +5.3 mV | +1.0, -2.5, -1.7 mV |
| line at the buffer and at slice 0, ff_hot | +0.13 and +0.57 mV | +0.13 and +0.32 mV | +0.13 and +0.32 mV |
| excursion at slice 0 on the rise, fall and 1010, ff_hot | +5.7, -9.2, +5.8 mV | +6.0, -7.4, +6.1 mV | +1.1, -2.3, -1.7 mV |
| wall time of the operating point and the 130 ns transient, tt | 194 s | 19 s | 19 s |

The cell gives the same level at the buffer output (within 0.01 mV). At slice 0 it reads 0.08 mV low
at tt and 0.24 mV low at ff_hot, and with every DQ stepping it misses about 2 mV of the fall there,
because the seven inputs sit at the buffer output, so their current and charge no longer flow along
the line. In the lane the other DQ are held, so the lane's VREF carries the kick of its own slice only,
and the kick of the whole byte stays a figure of `make vref`. The cell runs from a bench supply
(`vsup_others`) outside the receive energy, and it costs the lane one CTLE's devices instead of seven.

With device bypass on, ngspice settled the lane with the buffer on a false operating point (the line
at 1.14 V at tt), which is no solution of the circuit (design failure notes, section VREF buffer). The
lane therefore takes its operating point once without bypass (14 to 46 CPU s in the sign-off run of
`.ci/run`), fails when VREF at the
slice sits more than 5 mV from its set value, and starts the transient from nodesets on every node of
that point. It prints the point as `vref_op_mv` and `vref_op_offset_mv`.

## Retiming

The six samplers of a DQ are clocked by tap0, tap1 and tap2 (r0 to r2) and by their complements tap0b
to tap2b (f0 to f2), a third of a UI apart. Every sample is retimed one whole strobe cycle after it is
taken, and the six samples of one strobe cycle leave their last retiming flops together on one tap2
rising edge. div2 divides tap2b to rclk, so deser2 captures 1 ns away from every change. deser2 loads
q0 on rclk's rise and q1 on its fall, and the logic takes both at the next rise. Each word therefore
holds the earlier strobe cycle on s0 to s5 and the later one on s6 to s11, the order of the logic's
samples port, and the same holds for the two bits of lock_early and duty_late. The later half leaves
deser2 half an rclk period before the logic takes it, and `flow/vp_byte.sdc` times it from rclk's fall.

No sample is passed to the tap edge half a strobe period after its own, because the sampler's
clock-to-q reaches 0.75 to 0.9 ns at ss_cold. The chain below gives times from tap0's rising edge with
a UI of 1 ns.

| sample | sampler clock | first retiming edge | time to it | later edges |
|---|---|---|---|---|
| r0 | tap0, 0 | tap2b, 1.667 ns | 1.667 ns | tap2 at 2.667 and 4.667 ns |
| r1 | tap1, 0.333 ns | tap2b, 1.667 ns | 1.333 ns | tap2 at 2.667 and 4.667 ns |
| r2 | tap2, 0.667 ns | tap2, 2.667 ns | 2.000 ns | tap2 at 4.667 ns |
| f0 | tap0b, 1.000 ns | tap2, 2.667 ns | 1.667 ns | tap2 at 4.667 ns |
| f1 | tap1b, 1.333 ns | tap2, 2.667 ns | 1.333 ns | tap2 at 4.667 ns |
| f2 | tap2b, 1.667 ns | tap0b, 3.000 ns | 1.333 ns | tap2 at 4.667 ns |

All six samples reach deser2 two strobe cycles after they are taken, so the six of one strobe cycle
always share a half of the word. r2's first flop is clocked by the sampler's own tap, so its hold rests on
the sampler's clock-to-q. A slice clocks eleven flops on tap2, two on tap2b and one on tap0b, and
the byte's four decision flops add three on tap2 and one on tap0b. The byte therefore puts 91 flop
clocks on tap2, and `ff_load` brings each of the other five sampler taps to the same 91, with div2
counted as one on tap2b.

The two arbiter decisions of each strobe cycle are retimed and deserialised like a sample. The lock
arbiter decides near tap3's rise, 1 ns after tap0, and its first flop is clocked by tap2 at 2.667 ns.
The duty arbiter decides near the next rise of clk, at 2 ns, so its first flop is clocked by tap0b at
3 ns. Both then take tap2 at 4.667 ns and deser2 on rclk, so each decision reaches the logic with the
samples of its own cycle. `make bbpd` drives the arbiter with its inputs 1 ps and 0.1 ps past the flip
point. At tt it resolves in 262 and 307 ps, a regeneration time constant of 19.4 ps, so the 1.4 ns that
the lock decision has to its first flop is about 70 time constants.

## Read burst

Every read is framed so that each DQ bit is sampled on settled strobe edges with up to ±1 UI of
per-DQ skew, and so that the last word reaches the logic with no following read. Times are at the DRAM
pins, and UI is 1 ns.

| part | length | strobe | DQ |
|---|---|---|---|
| static preamble | 4 ns | driven low | driven low |
| toggling preamble | 12 cycles (24 UI) | toggling, decisions dropped | driven low |
| data | 8 cycles (16 UI) | toggling | bits 0 to 15 |
| toggling postamble | 5 cycles (10 UI) | toggling | driven low |
| end | 2 ns | driven low | driven low |

The gate opens from ctl_clk at a trained cycle and fine step inside the static preamble, and it closes
on the thirteenth rclk edge of the burst. div2 and the word parity are held in reset while no burst is
expected, so every burst starts at the same parity. The burst has an odd number of toggling cycles, so
a gate that misses the first toggling falling edge loses one rclk edge and the burst comes up one word
short. Gate training uses that edge as its reference.

The toggling preamble is twelve cycles long because the channel's slow tail keeps moving the strobe's
high time for tens of nanoseconds after the static level. In the channel-only run of the design review
(Review of the trained lane, D1) the high time was still 30 ps short on the first data cycle and 12 ps
short on the eighth after four toggling cycles. Run through the strobe path in lone reads (`make
strobe-burst`, below), the pads' high time moved by 7.5 to 10.1 ps over the data cycles after eight
toggling cycles and by 4.8 to 5.6 ps after twelve, against the 8 ps that the strobe path may move,
channel included. The length is set once in
each language (`TOGGLE_PREAMBLE` in `rtl/vp_base_pkg.sv`, `TOGGLE_PREAMBLE_CYCLES` in
`model/frontend.py` and `preamble_cycles` in `benches/lane_deck.tcl`), it must be a multiple of four,
and a unit test fails when the three differ.

The logic drops the first five rclk edges, which carry the static preamble and the first eight toggling
cycles, and writes four 24-sample words to each DQ's sample FIFO: the last four toggling preamble
cycles, two words of data and the postamble. The dropped preamble cycles never reach the FIFO, so its
depth and the word positions behind it are those of a four-cycle preamble. The first and last words are
the guard samples from which each DQ's word-alignment offset takes its 16 bits. The lock and duty
decisions of each strobe cycle travel with the samples. Those of the first word are dropped, because the
preamble's edges after the static level are displaced by channel ISI.

### Gate delay

`analog/gate_dly.spice` delays the logic's one-cycle gate_open pulse by the 4-bit gate_fine and drives
the gate latch's open input in strobe_rx. It is a chain of 16 equal cells, each an inverter driving
about 8 kohm of res_generic_po into MOS gate capacitance, read by a small inverter. The resistor's
capacitance to the substrate comes from the kit's poly parasitic model, because the resistor model
has none. A small inverter on every tap isolates the chain from a four-level tree of transmission
gates that selects the tap. Code 0 takes the first cell's output, so every step is one cell and the
steps stay within 1 % of each other. The cell slows as temperature rises, unlike the kit's gates, so
its fastest corner is ff_cold and its slowest ss_hot. The load was sized for a span of at least one
ctl_clk period (8 ns) at ff_cold.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| delay at code 0 | 1.56 ns | 2.11 ns | 2.11 ns | 1.20 ns | 1.30 ns |
| mean step | 728 ps | 899 ps | 995 ps | 568 ps | 659 ps |
| code 15 less code 0 | 10.92 ns | 13.48 ns | 14.93 ns | 8.53 ns | 9.88 ns |
| smallest and largest step | 724, 732 ps | 896, 904 ps | 992, 1001 ps | 567, 572 ps | 655, 664 ps |
| to clk at code 0, strobe high | 1.92 ns | 2.57 ns | 2.56 ns | 1.47 ns | 1.58 ns |
| model's gate delay at code 0, to tap0, before the wire loads | 2.14 ns | 2.82 ns | 2.84 ns | 1.66 ns | 1.79 ns |

`make gate-dly CORNER=...` runs `benches/gate_dly.sp` (the sign-off bench `gate_dly`) with the
corner's models. The deck drives the pulse through 200 ohm and a logic-sized inverter and loads the
output with a strobe_rx, whose clk and clkb drive the delay line and dly_ref. The strobe is held high,
so clk rises when the gate latch sets, and a code counts only when both the latch and clk have risen.
The deck prints the delay to open (`delay_ps_K`) and to clk (`clk_ps_K`) at every code. The figures
above come from `make gate-dly CORNER=...` with the estimated wire loads on the cells, taps and tree,
which lengthened code 0 by 0.12 to 0.24 ns and the step by 15 to 25 ps. The last row is from the
`model.params` runs before those loads, and the parameter sets in `tests/cases/` have not been made
again since. The deck
costs 149 to 185 s of CPU a corner, most of it in the delay line on clk.

`python3 -m model.params` runs the same deck at the model's corner and writes `gate_delay_ps` into the
parameter set: the delay to clk at each code plus the delay line's tap0 delay at the lock code, since
the model's strobe edges are those at tap0 (the last row above).

### Lone read on transistors

`make burst` runs one lone read through the transistor lane (`benches/burst.tcl` on the lane deck
procs): drivers in Hi-Z, the 4 ns static preamble, 21 toggling cycles carrying 16 PRBS7 bits after the
eight of the toggling preamble, 2 ns low, then Hi-Z. The logic first trains on the model of the corner
(`benches/logic.py train`), and the bench takes its codes, its gate timing and the read latency of its
training case. The driver bench at the corner gives the pull-up code and VREF. gate_open rises
gate_cycle ctl_clk cycles after the read leaves the controller, and gate_dly then adds gate_fine. A
source at a fixed time stands in for the logic's gate_close and is checked against the burst's last
recorded rclk edge. The bench takes the 12 samples at every rclk edge as the logic's flops take them,
keeps the words that the logic writes into its sample FIFO, and looks for the 16 bits at each of the
three sample phases.

The first column is a run with an eight-cycle toggling preamble. The other five are from runs with
the four-cycle preamble that came before it. With twelve cycles, on the extracted line and with
deser2's clock edges as they are now, the lone read at tt gave 13 rclk edges, 16 of 16 bits and no
error, with gate codes 7 and 6, the gate latch set 1522 ps before the first toggling rise and 2199 ps
before the first fall, and the bench's close source rising 1 ps before the thirteenth rclk edge, which
still passed (`make burst CORNER=tt`, 283 CPU s of lane). The other corners have not been repeated.

| figure | tt, eight cycles | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trained gate_cycle, gate_fine | 7, 6 | 7, 6 | 7, 4 | 7, 3 | 7, 9 | 7, 7 |
| gate latch set, before the first toggling rise at the receiver | 1716 ps | 1716 ps | 2178 ps | 2755 ps | 1165 ps | 1637 ps |
| gate before the first toggling rise at tap0, in the model, parameter sets before the strobe path terms | | 1498 ps | 1891 ps | 2457 ps | 1011 ps | 1419 ps |
| gate latch set, before the first toggling fall | 2429 ps | 2429 ps | 2837 ps | 3406 ps | 1920 ps | 2328 ps |
| gate_open to open through gate_dly | 5649 ps | 5650 ps | 5352 ps | 4800 ps | 6045 ps | 5677 ps |
| clk edges, rclk edges | 21, 11 | 17, 9 | 17, 9 | 17, 9 | 17, 9 | 17, 9 |
| data bits in the words taken, errors | 16 of 16, 0 | 16 of 16, 0 | 16 of 16, 0 | 16 of 16, 0 | 16 of 16, 0 | 16 of 16, 0 |
| close after the burst's last rclk edge (the eleventh, or the ninth with four cycles) | 80 ps | 86 ps | -340 ps | -349 ps | 400 ps | 329 ps |
| lane CPU | 168 s | 195 s | 185 s | 170 s | 204 s | 188 s |

Every run trained on its corner's committed parameter set in `make burst`, with the read latency of the
training case (57.55 ns). The four-cycle columns are from `make burst CORNER=...` with the parameter
sets regenerated after the strobe path terms; the logic trained the same gate codes as on the sets
before them, and the model's gate figure is from those earlier sets. The whole read, its last word
included, reached the words that the logic takes with no following read at all five corners. With eight
cycles the logic trained the same gate codes at tt and a delay-line code of 53 (52 before), and the
bench keeps only the words that the logic writes into its sample FIFO, from the fourth rclk edge on. The
model puts the gate 154 to 298 ps closer to the first rise than the lane measures, because the model
takes the gate at clk with the strobe high and the lane measures the gate latch against the receiver's
phase node.

The stand-in close at 3.4 ns after the last toggling fall came before the ninth rclk edge at ss_cold and
ss_hot, where the strobe path and div2 take longer. `benches/burst.tcl --close-ns 3.9` put it 204 ps
(ss_cold) and 180 ps (ss_hot) after the ninth edge, as the logic's close would be, and gave the same 9
rclk edges and 16 of 16 bits. The close is timed from the last toggling fall, so the same applies to the
eleventh edge of the longer burst. Before the gate delay table the model opened the gate gate_fine x 500
ps after the ctl_clk edge, and the logic trained gate_fine 11 at tt, which set the latch 1120 ps after
the first toggling fall and lost one rclk edge (`doc/failures.rst`).

### Strobe inside a read burst

`make strobe-burst CORNER=... [TOGGLING=4] [DLY=code] [DUTY=16]` runs `benches/strobe_burst.tcl`: the
strobe path of `benches/strobe_path.tcl` (mux and driver of each leg through its channel, the pads,
strobe_rx with its gate, dly_line, dly_ref, both arbiters, and the byte's sampler, flop and wire loads on
the taps) driven as lone reads. Each read leaves Hi-Z into the 4 ns static preamble (dqs_t low, dqs_c
high), then toggles for TOGGLING cycles, eight data cycles and a five-cycle postamble, is driven low for
2 ns and goes back to Hi-Z for 20 ns; three reads follow one another, the first from the DC state in
Hi-Z. open and close are pulsed through 1 kohm of res_high_po, as in the lane bench (the runs of the
table below took an ideal 1 kohm there), 2.5 ns into each static preamble
and 0.5 ns after the toggling ends (times at the mux clock), so the gate opens inside the preamble and
closes after the postamble. For every data cycle of every read the bench prints the clk high time against
UI, clkb's rise after clk's fall and clkb's fall after clk's next rise, the lock arbiter's margin
(reference rise less tap3 rise) and the duty arbiter's (tap3b rise less referenceb rise), and the high
time of the pads' differential, read from the zero crossings of dqs_t less dqs_c in the same run (the
channel's share, with the receiver's input load on the pads; the deck has no slicer). The receiver's own
share is the clk high time less the pads'. It then prints the means over the reads, the drift (largest
less smallest per-cycle mean over the eight data cycles), each read's own drift, the six tap spacings on
the data cycles, and the mean of strobe_rx's bias and internal nodes and of the pads' common mode on each
data cycle. The per-cycle arithmetic is `measure/strobe_burst.tcl` (tests in `tests/strobe_burst.test`,
part of `make unit`).

The delay code is the one whose segment in the corner's committed parameter set
(`tests/cases/model_params_CORNER.json`, the segment table of `benches/dly_code.tcl`) lies nearest UI/3:
53, 26, 27, 96 and 93 from tt to ff_hot (the lock search of the sign-off run of `.ci/run` found 52, 26,
26, 95 and 91). The duty code is 16 (no trim). Figures are in ps, means over the three reads; "worst
read" is the largest drift of one read alone. Limits: drift 8 ps with the channel, receiver share 5 ps,
clk to clkb 5 ps on both edges.

| corner | toggling cycles | delay code | clk high time less UI, data cycles 0 to 7 | drift (worst read) | channel share (pads) | receiver share | clkb rise less clk fall, clkb fall less clk rise, means (worst cycle) | lock, duty arbiter margin | six spacings | CPU s, ngspice (whole run) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 53 | -42.1 -34.4 -28.6 -24.1 -22.2 -19.9 -17.9 -15.3 | 26.8 (29.8) | 20.7 | 6.0 | -0.5, 0.5 (1.1) | -32.5, -29.4 | 314 to 355 | 279 (287) |
| tt | 8 | 53 | -22.0 -19.0 -16.6 -14.8 -14.3 -12.1 -12.1 -10.9 | 11.1 (13.3) | 9.5 | 2.1 | -0.6, 0.2 (1.1) | -21.7, -19.2 | 324 to 346 | 280 (289) |
| tt | 12 | 53 | -14.0 -11.9 -11.8 -10.4 -10.2 -8.6 -8.1 -7.8 | 6.2 (6.7) | 5.6 | 1.5 | -0.1, 0.2 (0.5) | -16.6, -14.4 | 329 to 342 | 342 (350) |
| ss_cold | 4 | 26 | -33.5 -26.8 -22.3 -17.5 -14.7 -11.9 -9.9 -8.2 | 25.3 (26.5) | 16.4 | 8.9 | -3.9, 4.4 (5.0) | -29.0, -25.8 | 323 to 346 | 215 (223) |
| ss_cold | 8 | 26 | -14.5 -11.5 -9.5 -7.9 -6.7 -5.7 -4.6 -3.8 | 10.7 (12.5) | 7.9 | 2.8 | -4.6, 3.6 (5.0) | -19.3, -18.2 | 331 to 337 | 244 (252) |
| ss_cold | 12 | 26 | -6.4 -5.4 -4.4 -3.6 -2.8 -2.0 -1.5 -0.9 | 5.4 (6.3) | 4.8 | 0.7 | -4.8, 2.6 (4.8) | -15.3, -13.6 | 331 to 337 | 315 (324) |
| ss_hot | 4 | 27 | -46.8 -41.2 -35.7 -32.3 -29.9 -27.9 -26.0 -24.3 | 22.4 (23.3) | 16.8 | 5.7 | 3.0, -3.2 (3.2) | -34.9, -41.2 | 298 to 378 | 202 (208) |
| ss_hot | 8 | 27 | -29.4 -27.5 -25.6 -24.0 -22.5 -21.2 -20.1 -19.3 | 10.2 (10.5) | 7.5 | 2.6 | 3.0, -3.2 (3.2) | -26.2, -32.6 | 307 to 370 | 247 (255) |
| ss_hot | 12 | 27 | -22.2 -20.7 -19.7 -18.7 -17.8 -17.0 -16.2 -15.4 | 6.7 (7.6) | 4.8 | 1.9 | 3.0, -3.1 (3.2) | -21.0, -26.8 | 312 to 365 | 293 (302) |
| ff_cold | 4 | 96 | -47.7 -40.0 -33.3 -29.4 -24.9 -23.7 -21.3 -19.4 | 28.3 (30.3) | 24.2 | 4.4 | 2.8, -2.4 (4.1) | -28.5, -27.2 | 316 to 352 | 269 (276) |
| ff_cold | 8 | 96 | -25.0 -23.0 -20.7 -18.5 -17.4 -15.4 -14.6 -14.3 | 10.7 (12.8) | 10.1 | 1.3 | 3.4, -2.7 (4.3) | -16.5, -17.6 | 328 to 341 | 302 (309) |
| ff_cold | 12 | 96 | -17.8 -15.9 -15.1 -13.3 -13.0 -12.1 -11.4 -9.6 | 8.2 (8.8) | 5.5 | 2.7 | 3.3, -3.7 (4.2) | -12.3, -12.7 | 331 to 337 | 354 (362) |
| ff_hot | 4 | 93 | -79.2 -71.6 -63.9 -59.5 -55.6 -52.8 -48.6 -47.5 | 31.6 (32.5) | 21.1 | 11.1 | 27.4, -28.2 (32.1) | -38.2, -27.9 | 277 to 384 | 219 (226) |
| ff_hot | 8 | 93 | -55.2 -51.9 -48.3 -46.2 -44.3 -41.9 -39.8 -38.3 | 16.9 (17.5) | 9.1 | 7.8 | 24.5, -25.7 (28.1) | -27.3, -17.7 | 291 to 372 | 253 (260) |
| ff_hot | 12 | 93 | -43.5 -41.6 -39.5 -37.9 -36.4 -36.2 -35.4 -35.4 | 8.2 (11.0) | 5.2 | 3.7 | 22.6, -23.8 (25.6) | -21.8, -12.4 | 298 to 366 | 351 (360) |

No corner holds the high time within 8 ps over the data cycles with four or eight toggling cycles. With
twelve, tt, ss_cold and ss_hot do (6.2, 5.4 and 6.7 ps); ff_cold and ff_hot read 8.2 ps, and one ff_hot
read alone 11.0 ps. See the check of the time step below. Most of the drift is the channel's, as design review D1 found on the channel
alone (18 ps with four cycles, about 7.5 with eight): the pads' own high time moves by 16.4 to 24.2,
7.5 to 10.1 and 4.8 to 5.6 ps with four, eight and twelve cycles. The receiver adds 4.4 to 11.1 ps with
four cycles (over 5 ps at every corner but ff_cold), 1.3 to 7.8 ps with eight (over 5 ps at ff_hot) and
0.7 to 3.7 ps with twelve. Reads that follow another read after 20 ns of Hi-Z drift more than the first
read from a long Hi-Z at tt, ss_cold and ff_cold (13.3 against 8.8 ps at tt with eight cycles), since the
channel's slow branch has not discharged in the gap.

The runs take the strobe path's 20 ps largest step. The first read of each twelve-cycle run was run
again with a 5 ps step (`tclsh benches/strobe_burst.tcl --header build/c/header.spice --cells
build/c/cells.spice --corner c --dir build/c/strobe_burst_t12_fine --toggling 12 --reads 1 --tmax-ps 5`,
235 to 323 s of ngspice CPU each). Each pair below is that first read at 20 ps and at 5 ps, in ps (the
shares at 20 ps from the printed per-cycle figures of that read):

| corner | drift | pads' share | receiver's share | clk to clkb, worst cycle | lock margin, mean | duty margin, mean |
|---|---|---|---|---|---|---|
| tt | 6.5, 5.6 | 4.8, 4.4 | 3.0, 1.2 | 0.5, 0.8 | -14.0, -9.9 | -12.9, -17.0 |
| ss_cold | 4.3, 5.4 | 4.3, 4.0 | 0.9, 1.4 | 4.4, 4.0 | -13.5, -9.0 | -11.9, -17.1 |
| ss_hot | 5.1, 5.2 | 4.1, 3.7 | 1.0, 1.5 | 3.2, 3.0 | -17.2, -10.9 | -20.8, -31.0 |
| ff_cold | 8.5, 6.6 | 5.0, 5.3 | 3.5, 1.2 | 4.3, 2.1 | -10.0, -3.6 | -9.4, -13.9 |
| ff_hot | 11.0, 8.6 | 4.5, 4.6 | 6.7, 4.0 | 28.7, 27.7 | -17.1, -12.6 | -9.6, -14.4 |

The drift of one read moves by about 1 ps with the step at tt and the ss corners. At ff_cold and ff_hot
the 20 ps runs scatter the per-cycle figures by 1 to 3 ps from cycle to cycle, which adds about 2 ps:
with the 5 ps step the first read drifts 6.6 ps at ff_cold, inside the line, and 8.6 ps at ff_hot,
still over it, with 4.0 ps from the receiver. The arbiter margins move by 4 to 10 ps with the step at
every corner, so the margins in the table above carry that error (`doc/failures.rst`).

No bias node of strobe_rx settles inside the burst: pbias and nbias move by less than 0.1 mV over the
data cycles at every corner. What moves is what follows the pads: the pair's common source (`xrx.tail1`)
follows the pads' common mode, which rises by 5 to 16 mV over the data cycles (the more, the fewer
toggling cycles) after its step from Hi-Z (0 V) to 0.24 to 0.28 V, and the fold and converter nodes
follow the pads' differential. Which of the two carries the receiver's share was not separated by a
run with a real source impedance, so both repairs below stay open.

clk and clkb stay within 5 ps on both edges at tt, ss_hot and ff_cold. ss_cold sits on the line (5.02,
4.98 and 4.81 ps with four, eight and twelve cycles). ff_hot misses with any preamble: clkb rises 22 to
29 ps after clk falls and falls 23 to 32 ps before clk rises, the skew of design review C5 on burst
cycles, and it moves by 5 to 7 ps through the data cycles. There the clk high time is 35 to 79 ps short
of UI while clkb's is within 9 ps of it.

Both arbiters read negative margins on the data cycles at every corner (tap3 after reference, tap3b
before referenceb): the high time on data cycles is 1 to 79 ps short of UI, so a lock trained on data
cycles would hold a code two to seven steps below the one whose segment is UI/3 (a code moves the lock
margin by three segments' step, 5.5 ps at the ff corners and 9 to 11 ps at the others), and the duty loop
would step the trim towards a longer high time. The spacings are at duty code 16 with no duty loop, so
they are no test of the spacing row; at ff_hot with four cycles they span 277 to 384 ps.

The table's runs predate the decision flops, which brought every tap to 91 flop clocks. Run again on
this design at tt with twelve cycles (`make strobe-burst CORNER=tt`, with the kit resistor on open and
close), the high time drifts by 7.8 ps over the data cycles (9.4 ps on the worst read), the pads by
5.4 ps and the receiver by 2.5 ps; clk to clkb stays within 1.0 ps and the lock and duty margins read
-16.9 and -13.7 ps (566 s of ngspice CPU). The other corners have not been run again.

The runs cost 202 to 354 s of ngspice CPU each (1.2 to 1.7 s a simulated ns), 70 CPU minutes for the
fifteen. They were run two at a time with `make strobe-burst CORNER=c TOGGLING=t` for the five
corners and 4, 8 and 12 cycles.

The read burst now toggles twelve cycles ahead of data, the shortest length that holds the channel's
share under 6 ps at every corner. The lock and duty loops train on the mean over the data cycles, so
the drift about that mean is what the budget's 4 ps line must hold.

The ff_hot skew came from strobe_rx's input pair, which ran in triode there: the sink diodes sat 72 mV
below the pair's common source with the pads at 0.3 V, and the gain to the fold fell from 6.2 to 2.0.
The slow converter input made the rails rise 38 ps later than they fell, and the helper blend passed
22 ps of that on to both outputs. The sink diodes and their fold copies are now W/L 42/0.5, which
keeps at least 0.14 V across the pair at ff_hot with the pads at 0.25 V, and the output driver is cut
to about the NAND's speed, so that the PMOS to NMOS ratio of a corner drops out of the clk rise and
fall (`doc/failures.rst`). All five corners were run again on that receiver with twelve cycles and
the delay code of the segment table (`make strobe-burst CORNER=...`, three reads, 377 to 485 s of
ngspice CPU each). Figures in ps, means over the reads, skews as the range over the data cycles:

| corner | delay code | drift (worst read) | pads' share | receiver's share | clkb rise less clk fall | clkb fall less clk rise | clk to clkb, worst | six spacings |
|---|---|---|---|---|---|---|---|---|
| tt | 53 | 6.5 (7.7) | 4.9 | 2.0 | -1.9 to -0.9 | 1.3 to 1.8 | 1.9 | 329.7 to 340.9 |
| ss_cold | 26 | 7.9 (8.6) | 4.9 | 2.9 | -3.0 to -2.5 | 3.5 to 4.2 | 4.2 | 329.8 to 336.5 |
| ss_hot | 27 | 6.6 (7.4) | 4.3 | 2.3 | -0.9 to -0.7 | 0.7 to 0.8 | 0.9 | 316.4 to 361.7 |
| ff_cold | 96 | 10.7 (13.7) | 6.7 | 4.2 | 0.8 to 2.3 | -3.1 to -1.5 | 3.1 | 330.2 to 337.0 |
| ff_hot | 93 | 8.6 (9.1) | 6.1 | 2.5 | 3.2 to 4.8 | -4.3 to -3.1 | 4.8 | 317.2 to 346.1 |

clk and clkb now match within 5 ps on both edges at every corner, with 0.2 ps to spare at ff_hot and
0.8 ps at ss_cold, so the output stage leaves little room for a load change on clk or clkb. The
receiver's share of the drift stays within its 5 ps (2.0 to 4.2 ps). The whole drift is over 8 ps at
ff_cold and ff_hot, and one ff_cold read drifts 13.7 ps. The pads' share there is 6.7 and 6.1 ps
against 5.5 and 5.2 ps in the first table; the runs differ in the receiver and in the decision flops,
and no run separates the two. These runs use the 20 ps step, which scatters the per-cycle figures by
1 to 3 ps at the ff corners (see above).

### Lock, spacings and shares on lone reads

Every strobe-path run now uses the framing of `make strobe-burst` (`strobe_path::framing` in
`benches/strobe_path.tcl`): lone reads from Hi-Z, each with the 4 ns static preamble, the twelve
toggling cycles, the data cycles and a postamble, 20 ns of Hi-Z between reads. The per-cycle reading is
`strobe_burst::read_cycles`, and each arbiter's decision on a data cycle is read half a period after the
later of its two inputs, where it has resolved and the next compare has not begun
(`strobe_burst::decision_times`, tests in `tests/strobe_burst.test`). An output still between the
logic levels there means that the two inputs arrived within a fraction of a ps. One such cycle in a read
counts as half a decision, and a second fails the run as an output stuck midway. A seed at ss_cold
caught its lock arbiter this way on the search's flip code.

- The spacing bench (`benches/spacing.tcl`, sign-off bench `spacing`) searches both loops from the
  codes that the logic trains on the corner's committed parameter set with no receiver mismatch on
  top, as the path in the bench has none. The lock is the lowest delay
  code at which the bbpd reads early on at most half of the eight data cycles of one lone read. The
  duty code is the lowest at which the duty arbiter reads late on at most half of them, with the lock
  searched again at each duty code tried, and the first jump predicted from the duty arbiter's mean
  margin (two trim steps a code, since the lock follows the high time). The search runs take a 25 ps
  largest step. The six spacings are then read on every data cycle of three lone reads at the codes
  found, at 20 ps, and `min_ps` and `max_ps` are the least and largest spacing of any one data cycle.
  The bench also prints each spacing's mean and its range over the data cycles, and both arbiters'
  shares on the 24 data cycles.
- The model's strobe terms (`benches/arbiters.tcl`) are read on the eight data cycles of one lone read
  at duty code 16, and the duty step on the same read run on as a longer read (see Model).
- The lane bench counts both arbiters' decisions, deserialised by its decision flops, on the first 24
  data cycles of its own read from Hi-Z: three slots of eight cycles, one at each of three quantiles of
  the delay and duty loops' codes after training (`data_dly_codes`, `data_duty_codes`), each read at
  the rclk rises from 7 ns after its code change to 3 ns after the next, as the logic takes them, 18
  decisions an arbiter in all. Those are the decisions made from about 2 ns before the code change to
  10 ns after it, so the first of each slot's six was made before the change. It prints
  `data_early_share` and `data_late_share` with their band flags, beside the shares over the eye
  window later in the same read (`early_share`, `duty_late_share`), where the codes step on. An
  earlier revision ran three separate lone reads of the strobe path after the lane for these shares
  (about 800 CPU s a corner); the lane's own read starts from Hi-Z with the same preamble, so its first
  slot reads the data cycles of a lone read, and the other two read on into the same read, where the
  strobe has drifted further.
- `make duty-spread CORNER=... SEEDS=30` runs the short strobe_rx mismatch bench on 30 seeds, takes
  the seeds whose duty error lies nearest the mean less and plus three sigma
  (`strobe_burst::seeds_near`), and for each runs the whole strobe path with that seed's mismatch on
  every device, searches both loops as the spacing bench does (from the logic's codes for that seed's
  duty error less the mean), and prints the six spacings on the data cycles of three lone reads. strobe_rx is the first instance of every strobe-path deck, as in the
  short bench and in `make strobe-rx-mismatch`, whose seeds draw the same receiver as the short
  bench's (offsets within the sweep step on seeds 1 to 10). The run prints the clk high time on the data
  cycles at the codes found, beside the seed's duty error from the short bench.

  At ss_cold the seed nearest -3 sigma (-45.9 ps, z -3.14) settled at duty code 7 on transistors,
  where the logic on the model put it at code 1, and the seed nearest +3 sigma lies at only +2.30
  sigma (+55.2 ps, code 23). At ff_hot the seeds lie at -3.03 (code 8) and +1.80 sigma (code 20). Every
  one held its spacings within 318.9 to 352.1 ps on the data cycles of three lone reads, and its
  clk high time drifted by 6.7 to 9.0 ps over them. The runs took 1,116 to 3,591 CPU s each at low
  priority beside other work.

## Drawn delay line

The delay line and its tap buffer are drawn in Magic by `layout/dly_line.tcl`, which places the kit's
own MOS and MIM generators and joins them with straight wires. `make dly-layout` writes
`build/layout/dly_line.gds`, flattens it with KLayout and runs Magic's full rules on the flat copy, as
sign-off does, and fails on any error. `make dly-layout-png` redraws `doc/dly_line_layout.png`, which
was made from the layout of dbc35ea.

![delay-line layout](doc/dly_line_layout.png)

The block is 549.5 by 71.3 um. One row of stages runs its length: the input stage, then in each
segment the four bank inverters, the restorer and the driver, and last the dummy inverter on s3. Each
stage has its NMOS on the vss rail and its PMOS under the vdd rail, with the gates strapped between
them, and nets between stages run on met3 tracks over the row. Above the row each bank sits between
its inverter and the next stage: seven columns of 1, 1, 2, 4, 8, 8 and 8 MIM units, whose top plates
meet on a met4 strap that is the bank node. The short columns join the first full one on met5 above
their top units. Every column has its switch under its top unit, and the seven code lines run along
the top edge on met2. The three segments are one cell placed three times.

The four tap buffers are one cell, dly_tapbuf, placed in a row under the segments, each fed from its s
track. Both outputs of a buffer drop straight to the south edge, so the true and complement wires are
alike, and all eight taps leave on that side, where the slices sit.

| port | metal | edge |
|---|---|---|
| in | met3 | west |
| t0 to t6 | met2 | west |
| tap0 to tap3, tap0b to tap3b | met2 | south |
| vdd, vss | met1 | west |

The schematics of dly_line and dly_tapbuf no longer carry estimated wire loads, since the extraction
gives them. dly_ref stays schematic and uses the same dly_tapbuf.

`signoff/dly_line.toml` judges both cells from that GDS: zero errors in the kit's KLayout deck and in
Magic's full rules, an LVS match, and the extracted netlist. Magic's netlist of the line holds 801 MOS
fingers, 384 MIM units and 1,088 capacitors (2.40 pF in all). Both configurations simulate it after
`layout/merge.tcl` has joined the fingers and units that share their nets and size into 274 devices
with m, with their junction areas kept on their own nets and every capacitor kept, which sign-off
matches against the schematic and Magic's capacitance like any extraction. On a delay-line deck at tt
(the loads of `make dly-code`, run outside the benches and not committed) the merged netlist moved every
node's edge by less than 0.1 ps and ran in 43 instead of 107 CPU s. Its one row, dly_range, wants the
segment at code 0 at least 25 ps under UI/3 (333.3 ps) and the segment at code 127 at least 25 ps
over it, on the extracted line. Its bench is `benches/dly_code.tcl --report range`, which runs codes
0 and 127 with the eight slices' sampler clocks, flops and arbiters on the taps from their schematics
(`--loads`), as `make dly-code` loads them. The planted fault `tests/faults/dly_tap_riser_via.patch`
leaves out the via from each tap buffer's input riser to its s track, and LVS must fail on it.

Each segment's driver (12/26.4) is four times the size it had on the schematic, and its restorer
(8/21) eight times, with the input stage alike. At code 0 the bank nodes carry mostly their own
inverter's drain and the next inverter's gate, which grow with the inverter, so stronger bank inverters
shorten code 127 far more than code 0. The small restorer and driver, on the other hand, took 171 of
the 373 ps of a segment at ss_hot and code 0 on the first layout, and that part falls with their size
at both codes alike. The bank inverters keep 11/24. The restorer's PMOS is 2.6 times its NMOS, so that
a segment falls as fast as it rises over the corners: the fall less the rise of a segment reads -0.9,
+1.1, -3.6, -0.6 and -3.1 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot on the extracted line at code
46 (the same deck outside the benches; the parameter sets' duty offsets of +4.0 and -3.1 ps at tt and
ss_cold come from `make model-params`), against +9.4 ps at tt with a 4/8.8 restorer, which moved the duty loop by three times that.

The tap buffer keeps its first sizes except the output PMOS, 41 um in place of 44, which centres the
true rise on the complement fall on the extracted line. The sampler taps' true rise against the
complement fall, the worse edge over codes 0 to 127, reads 2.3, 4.1, 3.9, 3.9 and 4.3 ps at tt, ss_cold, ss_hot, ff_cold
and ff_hot (`make dly-code`'s measurement in the delay-line runs of `make model-params CORNER=...`).

The figures below are from `signoff run signoff/dly_line.toml` inside `.ci/run` on a clean clone of
dbc35ea (no mismatch, both codes in one ngspice run a corner, 81 s for the five corners), in ps:

| corner | segment at code 0 | segment at code 127 | dly_range margin (at least 25) |
|---|---|---|---|
| tt | 215.7 | 540.7 | 117.6 |
| ss_cold | 272.3 | 786.0 | 61.0 |
| ss_hot | 274.5 | 744.8 | 58.8 |
| ff_cold | 170.0 | 381.6 | 48.3 |
| ff_hot | 180.4 | 390.3 | 57.0 |

The run passed lock, drc, lvs, pex, the planted fault and the dly_range row at every corner (SIGNOFF
PASS). The first layout read 369.6 and 373.0 ps at code 0 at ss_cold and ss_hot (margins -36.2 and
-39.7 ps).

`signoff/verpick.toml` names the layouts of dly_line and dly_tapbuf, so the lane's benches simulate the
extracted line, and dly_ref's tap buffer is the drawn one like the line's tap3 buffer that the lock
arbiter compares it with. The make targets outside sign-off do the same: `build/CORNER/cells.spice`
takes `build/merged/dly_line.spice` and `build/merged/dly_tapbuf.spice` in place of the two
schematics, and a rule redraws the layout, runs `signoff extract signoff/verpick.toml dly_line
dly_tapbuf` with the merged netlists' names emptied, so that Magic's own are written, and merges them
when the layout script or a schematic changes. The extraction fails, and with it the
target, when LVS does not match.

## Byte logic

`rtl/vp_byte.sv` is the logic of one byte: eight slices (vp_word, vp_sfifo, vp_picker, vp_bitalign,
vp_prbs7), vp_bytefifo, vp_gate, vp_train and vp_regs. The picker follows Yang, Farjad-Rad and
Horowitz, section IV (tally over the previous, current and next word, hold with no transition, and
hold when the busiest position of the window holds a single transition). In a burst the last word is
decided from the previous and current words. vp_bitalign keeps each DQ's net slip as its
word-alignment offset, so a selection wrap within or between bursts moves the offset by one and never
drops or inserts a bit. A burst whose offset leaves burst bits 2 to 14 is flagged in `rd_error` and
sets the DQ's sticky retrain flag.

Each picker keeps an edge estimate finer than a sample: the split of a tally's transitions between
the busiest boundary position and its busier neighbour, in eighths of a sample. The last word's
estimate is held across a read gap, so a DQ whose edge sits on a sample, whose selection flips on
noise, still takes the next burst's first move the short way round the UI from where its edge was.
Whether the edge moved is judged on each burst's whole tally against the last burst's: a move of more
than 7/8 of a sample (UI/3 less the 40 ps spacing budget) flags the burst in `rd_error` and sets
retrain, and so does a first word whose own move is 10/8 or more, which the short way may read wrong.
A 333 ps step is such a move. A window whose busiest position holds a single transition moves
nothing. The picker tracks a 1 UI sine on the sampling phase down to a period of 240 UI, one sample
per 12.7 bits at its steepest (the reference paper tracks one per 12), from the slice's sine cases
(`tclsh tests/slice/run.tcl`, `tracking_period_ui`); before the estimate it tracked to 360 UI.

vp_bitfifo stays as the continuous packer of `vp_slice_rx`, which runs the transistor lane's own
samples, and the slice counts its net slip as `slip_offset`. The slice gives one byte a word clock and
has no read gaps, so a DQ whose bits come faster than its samples keeps the surplus in the packer: 64
bits carry 55 net later slips (55,000 bits at +1000 ppm) before `overflow`. Net earlier slips have no
limit. The slice cases at ±1000 ppm over 40,000 bits come out error-free with a net slip of ±40.

Training starts after reset and runs these steps, each with a time-out and an error code:

- gate search for the last position that delivers the whole burst: a binary search over gate_cycle
  at gate_fine 0, then over gate_fine within the last passing cycle, and 3 codes (1.7 to 3.9 ns) back
  into the static preamble; where the last passing code is below 3, the cycle before is searched too
  and the back-off is taken there
- delay-line code by successive approximation on the lock decisions
- 12 bursts of both loops, after which a delay or duty code at an end of its range fails (the lock's
  search runs on the untrimmed strobe, so its range is judged only here)
- CTLE code, the one with the most transitions on each DQ's busiest boundary position, summed over the
  eight DQ
- 2 bursts for the picker to settle
- word alignment of each DQ against the first 16 bits of PRBS7 from seed 7F (`16'h3040`) on 2 bursts,
  where a dead or stuck DQ fails and its bit is set in the DQ mask

After training the lock and duty loops step once per burst on the net vote of words 1 to 3 and hold
across read gaps. A strobe cycle whose lock and duty decisions agree votes on the duty code, and one
whose decisions differ votes on the delay code, because the duty arbiter carries the lock residual.
Reads must be at least 12 ctl_clk cycles apart.

| port | dir | width | domain | meaning |
|---|---|---|---|---|
| ctl_clk | in | 1 | | controller and word clock, 125 MHz |
| rst_n | in | 1 | async | active-low reset, released inside on ctl_clk |
| rclk | in | 1 | | div2 of the gated strobe, runs only during a burst |
| samples | in | 96 | rclk | `[12*i +: 12]` for DQ i, [0] earliest (r0 r1 r2 f0 f1 f2 of the earlier cycle, then the later) |
| lock_early, duty_late | in | 2 each | rclk | arbiter decisions of the same two cycles, [0] earlier |
| gate_close | out | 1 | rclk | set at the burst's last rclk edge (11), or'ed with strobe_rst |
| ctle_code, dly_code, duty_code | out | 3, 7, 5 | ctl_clk | trained codes or register overrides |
| gate_open | out | 1 | ctl_clk | one-cycle pulse gate_cycle cycles after the read_issue edge |
| gate_fine | out | 4 | ctl_clk | gate_dly code, 553 to 970 ps a step from 1.07 to 1.90 ns at code 0 |
| strobe_rst | out | 1 | ctl_clk | high while no burst is expected, falls 1 cycle before gate_open |
| read_issue | in | 1 | ctl_clk | a read left the controller in this cycle |
| train_read_req | out | 1 | ctl_clk | one-cycle pulse, one read each |
| rd_data | out | 64 | ctl_clk | `[8*i +: 8]` DQ i, bit 0 earliest; beat 0 data bits 0 to 7, beat 1 bits 8 to 15 |
| rd_valid | out | 1 | ctl_clk | beat valid, low while training |
| rd_error | out | 8 | ctl_clk | with rd_valid, DQ i's byte is not usable |
| train_done, train_error, train_code | out | 1, 1, 4 | ctl_clk | training finished, failed, error code |
| reg_addr, reg_wdata, reg_write | in | 8, 32, 1 | ctl_clk | register index, data, one-cycle write |
| reg_rdata | out | 32 | ctl_clk | register at reg_addr, same cycle |

| addr | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | [0] train_start, [3] clear | W1 pulse | 0 | start training; clear PRBS7 counts, checker sync and retrain flags |
| | | [1] lock_enable, [2] duty_enable | RW | 1, 1 | loops track after training |
| | | [4] ctle, [5] dly, [6] duty, [7] gate override | RW | 0 | drive the port from OVERRIDE or GATE_SET |
| 0x01 | OVERRIDE | [2:0] ctle, [14:8] dly, [20:16] duty | RW | 0, 64, 16 | override values |
| 0x02 | GATE_SET | [3:0] gate_fine, [7:4] gate_cycle | RW | 0, 6 | gate override |
| 0x03 | CODES | [2:0] ctle, [14:8] dly, [20:16] duty, [27:24] gate_fine, [31:28] gate_cycle | RO | 0, 64, 16, 0, 6 | codes as driven |
| 0x04 | STATUS | [3:0] state, [4] done, [5] error, [6] byte FIFO overflow, [7] busy, [11:8] error code, [19:12] DQ mask, [27:20] retrain flags | RO | 0 | states 0 idle, 1 gate, 2 lock, 3 track, 4 ctle, 5 settle, 6 align, 7 done |
| 0x05 | CYCLES | [10:0] | RO | 0 | ctl_clk cycles of the last training, saturating |
| 0x06, 0x07 | OFFSETS0, OFFSETS1 | byte k: offset of DQ k (0x06) or DQ k+4 (0x07), signed | RO | 8 | burst bit of data bit 0 |
| 0x08 | PICKER | [15:0] selection, 2 bits per DQ; [23:16] checker sync; [31:24] sample FIFO overflow | RO | 0x5555 in [15:0] | |
| 0x10+i | ERRORS i | [15:0] | RO | 0 | PRBS7 error count of DQ i, saturating |

| code | name | meaning |
|---|---|---|
| 0 | none | training succeeded |
| 1 | READ_WAIT | no read_issue within 64 cycles of a request |
| 2 | BURST_WAIT | a training burst did not arrive complete |
| 3 | GATE_NONE | no gate position delivers a whole burst |
| 4 | GATE_ALL | every gate position passes |
| 5 | LOCK_RANGE | delay code at an end of its range |
| 6 | DUTY_RANGE | duty code at an end of its range |
| 7 | ALIGN | a DQ never matched the training pattern, see the DQ mask |
| 8 | TIMEOUT | training ran past 2,000 cycles |

`make sta` synthesises vp_byte with Yosys onto the slow Liberty (ss_100C_1v60) and reads it in OpenSTA
with `flow/vp_byte.sdc` (ctl_clk 8 ns, rclk 4 ns, 5 % derate, datapath-only maximum delays on the
crossings). This is synthesis-level timing, so there is no clock tree, and each reset net is read
through a buffer tree that the script puts in. The worst setup slack is +0.12 ns on rclk (gate_close),
+0.23 ns on the crossings and -0.10 ns on ctl_clk, where the miss is in vp_bitalign (its burst counter
into the final gap). The later half of each sample and decision pair leaves deser2 on rclk's fall, so
it has half an rclk period less its 1 ns input delay to its sample FIFO entry. Mapped through mux2 it
missed by 0.31 ns, and the script therefore maps the logic in front of the rclk flops without mux2,
which gives that half +0.17 ns. The worst hold slack is +0.28 ns on ctl_clk and +0.17 ns on rclk. The
byte has 52,683 cells and 6,280 flops. Words reach the pickers and the training through registers,
each picker decides a word two cycles after its window steps, and vp_bitalign gives a burst a cycle
after its last word, so the read latency is 24 to 25 cycles in `make logic`, which trains in 858 to
951 word clocks.

## Model

The model is NumPy under `model/`. `python3 -m model.params` takes every parameter from block runs at
the corner:

- the driver, channel, pad and CTLE pulses of the eight CTLE codes, victim and aggressor, from
  `benches/pulse.tcl`, with the CTLE loaded by the six samplers (their clocks held, so the pulses carry
  no kickback)
- the segment delay per code from `benches/dly_code.tcl --codes`, a monotone cubic through nine codes,
  checked at two more
- the bbpd flip point by bisection, and the strobe path delay to tap0
- the strobe's own duty error, the duty trim step, clkb's skews and both arbiters' offsets from
  `benches/arbiters.tcl`, which drives the strobe from the DRAM driver through channel, pads,
  strobe_rx, dly_line and dly_ref into the lock and duty bbpds with the lane's tap loads, and reads
  them on the eight data cycles of a lone read from Hi-Z
- the sampler offset sigma from 30 seeds of the offset bench at the CTLE's common mode
- the CTLE output offset sigma from the same 30 seeds of `benches/ctle_offset.tcl`, the largest of
  the eight codes
- the strobe receiver's duty error sigma and offset sigma from the same 30 seeds of
  `benches/strobe_rx_seeds.tcl`
- the bbpd flip sigma and the tap buffers' true/complement skew sigma from one deck on seed 1 of
  `benches/bbpd_tap_seeds.tcl`

The strobe receiver's duty error sigma and offset sigma come from the same seeds in
`benches/strobe_rx_seeds.tcl`, one short ngspice run a seed. Each run sweeps the true leg at DC for the
offset and then reads the clk high time on two settled cycles. Both legs are driven through kit poly
resistors from the strobe's pad wave at the corner, which the model builds from the pulse run's pad
pulse toggled every other bit and moves to the mean of the pad's DC high and low levels (the 24 UI
pulse drops the channel's slow tail). The run writes that wave as seven harmonics of sine sources,
because a PWL source sets a breakpoint at every sample. clk and clkb are each loaded by a dly_ref,
which copies the delay line's input buffer, its first segment's gate load and a tap buffer, at about a
ninth of the line's CPU. A seed costs about 4.5 CPU s. On seeds 1 to 10 its duty error sigma is within
0.5 % of `make strobe-rx-mismatch` (delay line on clk, 125 mV sine, 75 to 85 CPU s a seed) at tt and
ff_hot, and each seed's duty error within 1.1 ps. With no seeds, in the lane's own model run, the given
11.2 ps and 2.4 mV stand and the parameter set's sources say that they were not measured in the run.
`make strobe-rx-seeds CORNER=... SEEDS=...` runs the short bench alone on the pad wave that a model run
at the corner wrote (`WAVE=` names another). The duty trim step comes
from the arbiters bench at the same corner. Its read runs on past the eight data cycles as a longer
read, the code alternates between 20 and 12 every two cycles from data cycle 9, and the step is fitted
on data cycles 10 to 20 with the drift taken out.

The bbpd and tap-buffer sigmas come from one deck on the first seeded header, because the kit draws
mismatch for each instance on its own: two equal pairs of dly_tapbufs in one deck read offsets of -1.2
and -0.2 ps between the lock arbiter's inputs and -0.6 and -3.1 ps between the duty arbiter's, and a
second run of the same deck repeated each figure. Five pairs of lock and duty bbpds, each input driven by its own dly_tapbuf with
3 fF of wire and each output loaded by a retime_ff and 15 fF as in the lane, see one strobe cycle a
test. A coarse sweep moves the skew from -24 to +24 ps in 3 ps steps, since on seed 1 the two
buffers that drive one duty arbiter differ by more than 12 ps, and a second run splits each
arbiter's bracket into 0.5 ps steps after a clearing test. Each flip is found on the source skew,
which the simulator holds exactly, and moved to the pins by the drivers' offset averaged over the
tests, because a crossing read from the table carries up to 0.3 ps of step error. Twelve dly_refs, each
with a sampler, clk_load, ff_load pins=91 and 30 fF on both outputs as `benches/dly_code.tcl` loads a
tap, give the complement's edge against the true one on the input's rise and fall, and the model takes
the edge with the larger sigma. The lock and duty flips pool into one sample of ten. The run costs about
115 CPU s a corner (114 s at tt alone), against an aim of 60 s, so it holds ten flips and twelve
buffers rather than 30 of each. With no seeds both sigmas are zero. The logic trains with each arbiter's flip and
the tap skew at three sigma, each with a sign from the seed like the duty error, and the estimate adds
the duty arbiter's flip at three sigma to the duty residual and the tap skew at three sigma to the two
spacings between the rising and falling groups. `make bbpd-tap CORNER=...` runs the bench alone.

The statistical eye convolves the ISI of every cursor, victim and aggressor, with 4 mV rms
Gaussian noise, puts the sampler offset and the CTLE output offset, added as a root sum of squares,
at three sigma against each bit, and spreads it in time by 15 ps rms Gaussian jitter. The front end
gives each DQ one CTLE offset draw, shared by its six samplers. The BER is an estimate at each DQ's
trained sample times, with the duty error left after trim on the falling-group samples; no
rate is measured. The model's eye sits 36 to 76 mV below the threshold, because the 24 UI pulse drops a
slow tail and the CTLE compresses large steps, so its BER is pessimistic.

`make model CORNER=...` (the sign-off bench `model`) runs the block benches, trains the real vp_byte
on the model through `benches/logic.py train`, and prints the BER estimate of the worst DQ, the
training time, the codes, the worst-case eye, and the margin and Q at the eye centre ± (UI/6 + the worst
spacing error). In the sign-off run of `.ci/run` it cost 1,049 and 1,119 s of CPU at ss_hot and ss_cold,
most of it in the block runs, and about 7.5 minutes of wall time with five runs at once. The
table is from that run (`signoff run signoff/verpick.toml`, bench `model`), made with the four-cycle
toggling preamble. The last row is the
model's linearity check, the response to two bits against the sum of two shifted pulses, which shows
the CTLE's compression.

| figure | ss_cold | ss_hot |
|---|---|---|
| BER estimate, worst DQ | 1.6e-16 | 1.1e-34 |
| training, word clocks | 783 | 793 |
| codes found: CTLE, delay line, duty (duty error at three sigma) | 7, 25, 6 | 6, 27, 6 |
| worst-case eye, mV and UI | 480, 0.735 | 472, 0.75 |
| margin and Q at the eye centre ± (UI/6 + spacing error) | 108 mV, 9.9 | 81 mV, 8.7 |
| eye of the lane's PRBS7 bits and window, mV and UI | 580, 0.81 | 586, 0.85 |
| sampler and CTLE output offset sigma, 30 seeds; both at three sigma | 5.18 and 4.84 mV; 21.3 mV | 5.21 and 4.62 mV; 20.9 mV |
| bbpd flip point; lock and duty arbiter offsets on the strobe path | -0.25 ps; 5.3 and -14.1 ps | -0.25 ps; 2.7 and -8.5 ps |
| strobe duty error at duty code 16 on the strobe path, trim step | 3.1 ps, 4.67 ps | -11.3 ps, 4.84 ps |
| gate_dly delay at code 0 to tap0, step | 2817 ps, 874 ps | 2840 ps, 970 ps |
| strobe pins to tap0 | 2675 ps | 2696 ps |
| two bits against the sum of shifted pulses | 66 mV | 39 mV |

## Logic bench

The x8 logic runs in Icarus under cocotb with a behavioural front end of the PHY on its strobe side and
a simple controller on the other. The front end (`model/frontend.py`) reads a corner parameter set
(`tests/cases/model_params_CORNER.json`, generated by `make model-params CORNER=...`) and answers the
logic's outputs as the analog side would:

- `dly_code` sets the tap phases, and `duty_code` with the corner's duty error and the case's mismatch
  sets the falling edges. The lock arbiter compares tap3, three segments and its offset after the clk
  rise, with clkb's rise after the fall. The duty arbiter compares tap3b, three segments and its own
  offset after the fall, with clkb's fall after the next rise. Both take the bbpd flip point and 15 ps
  rms jitter.
- `ctle_code` selects the pulse responses. Every sample is the baseline plus the victim's bits through
  the victim pulse and a PRBS9 aggressor through the crosstalk pulse, with 4 mV rms noise, 15 ps rms
  sampling jitter and a fixed offset for each of the 48 samplers, drawn from the sampler offset sigma.
- `gate_open`, `gate_fine`, `gate_close` and `strobe_rst` gate the strobe edges. The gate opens at the
  parameter set's `gate_delay_ps` for gate_fine after the ctl_clk edge of gate_open. A gate opened in Hi-Z
  with the receiver output high adds a falling edge at the preamble, and a gate opened after the first
  toggling falling edge loses an rclk edge.

Training reads carry the training pattern on every DQ. Normal reads carry a PRBS7 stream per DQ that
continues from burst to burst. Every random draw comes from a seeded NumPy generator, so a case repeats
exactly. `make logic` builds vp_byte, runs the reset test and every case, and prints one line per case
with the figures that decided it, then `cases`, `failures` and `reset_unknowns`. A case that fails
stays in the list as a miss and counts in `failures`.

| case | stimulus | passes when |
|---|---|---|
| train_CORNER | corner parameters, ±1 UI skews from a seed with one DQ near each end, duty error at three sigma | training ends without error within 1,024 word clocks and 16 PRBS7 reads (2,048 bits) arrive right |
| no_strobe | no strobe | ERR_GATE_NONE within the time-out |
| no_lock | every segment 150 ps, then 600 ps | ERR_LOCK_RANGE both times |
| lone_bursts | six lone reads with Hi-Z gaps, DQ skews of +1 and -1 UI | all 16 bits of every DQ right at one read latency, the last read included |
| offset_signs | receiver output high, then low, in Hi-Z | rclk on toggling falling edges 1, 3 to 21 and both bursts' bytes right |
| drift_gaps | 20 reads 1 µs apart while the delay and gate delay tables move from ss_cold to ss_hot | bytes right, spacing error within ±40 ps after each burst |
| wrap_ramp | one DQ from -300 to 700 ps and back in 50 ps steps | bytes right, the word-alignment offset moves by one and back |
| slips_24 | one DQ ramped by 25.8 UI | no byte wrong without rd_error or the retrain flag |
| step_gap | one DQ from 48 starting skews over one UI (each tie among them), stepped by +333 ps and back across a read gap; the byte trains again where a flagged step left the DQ one bit off | no bit wrong without rd_error or the retrain flag, every burst that raises retrain flagged in rd_error, and a start on each of the three ties |
| tie_hold | one DQ held for 150 reads where its transitions split between two boundary positions, after a scan that finds the tie and a training at the hold skew | no bit wrong without a flag, at most 3 bursts flagged (printed) |
| dead_dq | DQ 2 stuck low, DQ 5 stuck high | ERR_ALIGN with DQ mask 0x24 |
| gate_phases | strobe arrival at 0 to 7 ns in 1 ns steps, tt parameters | training and data right at each, and the gate sets inside the static preamble at tap0 |
| gate_corners | the same eight arrivals with each corner's parameter set, gate search only | the gate sets inside the static preamble at tap0, and the first read at it gives rclk on toggling falling edges 1, 3 to 25 |

With the twelve-cycle preamble the logic bench (`python3 benches/logic.py --dir build/logic`, as `make
logic` runs it) passed all 17 cases in 559 s of CPU, in three simulator processes, with no unknown
output after reset. Training took 981, 980, 898, 884 and 887 word clocks at tt, ss_cold, ss_hot, ff_cold
and ff_hot (858 to 951 with eight cycles, 832 to 921 with four), and each train case compared
2,048 bits with no error. These are simulated bits of the model, so they prove no low error rate. With a
duty error of three sigma the duty loop settled 4 to 11 steps of its 15 from the centre. In `drift_gaps`
the worst spacing error after a burst was 22.5 ps, and in `slips_24` the offset ran from 7 to 27 with
1,232 bits flagged and none wrong unflagged. In `step_gap` no bit came out wrong without a flag, 64 of
the 96 bursts after a step were flagged in `rd_error`, the retrain bit was set in 44 of the 48 starts
(never without a flagged burst), and two starts left the DQ one bit off under the retrain flag alone
(21 bits) until the byte trained again. With eight cycles 72 bursts were flagged and no bit came out
wrong under the retrain flag alone. In `tie_hold` the DQ's selection changed between 41 of 149
consecutive reads and no burst was flagged. Over the eight arrival phases of `gate_corners` the gate set
at least 1.12 ns after the preamble start (ss_hot) and at least 0.68 ns before the first toggling rise
(ff_cold) at tap0. A search that needs the cycle before takes 12 reads instead of 8.

## Running it

Two commands set up a fresh machine (as root) and run the work:

| command | what it does |
|---|---|
| `make setup lane` | installs the packages and runs the transistor lane at the typical corner |
| `make setup test` | installs the packages, builds everything, runs the tests and `signoff run` on each configuration in `signoff/` |

`.ci/run` calls `make setup test`, which runs the build (channel fit, Yosys, `make sta`, and the
drawn delay line with its extraction and merge) and the unit tests beside `signoff run` on both
configurations. On a clean clone of 571bfd6 with an empty HOME it passed in 57.3 minutes on 8 cores
(349 CPU minutes, user and system), with SIGNOFF OPEN and 17 of 24 rows met for the lane, the three
planted faults caught, and SIGNOFF PASS for the drawn delay line. The ngspice runs that the benches
report come to about 145 CPU minutes for the five lanes (model runs 636 to 757 s, transistor runs 816
to 1,203 s), 130 for the five spacing benches (1,312 to 1,795 s) and 33 for the two model benches
(1,027 and 964 s, with the bbpd and tap-buffer mismatch run). That is far over the 30-minute aim and
the 130 CPU minutes allowed before the flow (listed in `signoff/pending`). The clean run of dbc35ea,
before deser2's clock edges were exchanged, took 65.6 minutes and 377 CPU minutes, that of 7553bb3 on
the schematic line 67.2 minutes and 372 CPU minutes, and an earlier design, before the lone-read
framing of the strobe path, 33.5 minutes and 228 CPU minutes. The Makefile points ngspice at `benches/spiceinit/.spiceinit`,
which selects the HSPICE compatibility that the kit's models need, as `signoff` does for its own runs.

The project needs these tools on the PATH: ngspice 45, Icarus Verilog, Yosys (with `read_slang`), Tcl
8.6 with tcllib, Python 3 with NumPy, scikit-rf, matplotlib, pytest and cocotb, and `signoff`, the
project's sign-off command. `signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every
unmet row and every part not built yet. The sign-off configuration also plants three faults from
`tests/faults/` (a CTLE capacitor switch that never closes, caught by the model's BER row; a slipped
decimal point in the CTLE degeneration resistor, caught by the peaking row; a gate back-off of the
wrong sign in `vp_train`, caught by the logic bench). `signoff/dly_line.toml` plants a fourth, in the
layout script: a missing via on the tap buffers' inputs, caught by LVS.

Block benches run at one corner with `make NAME CORNER=tt` (driver, ctle, ctle-large, strobe-rx,
strobe-rx-trim, strobe-rx-mismatch, strobe-rx-seeds, dly-code, gate-dly, strobe-burst, bbpd, lock, spacing, sampler, backend, offset,
ctle-offset, vref, vref-standin, vref-offset, model). `make burst` runs one lone read through the transistor lane.
`make logic` runs the logic bench, which has no corner. `make sta` gives the byte logic's
synthesis-level timing at the slow corner. `make lane-shift` runs the lane with 333 ps more DQ delay. `make
order` runs three short lanes (80 bits) with 0, 333 and 667 ps more DQ delay, two at a time on one
shared model run, and fails unless every lane is free of bit errors, the picker takes a different
sample in each, and every lane's words hold their strobe cycles in port order. `make bringup
REAL="mux2 ctle ..."` runs the lane with behavioural stand-ins for every block not named. The
stand-ins live in `benches/bringup/` and are never part of the IP. `make crossings` runs the shortest bench of every block
at the eight crossed corners in `benches/header.tcl` (slow and cold, fast and hot at low supply, and
passives against transistors), with the sign-off corners for comparison, in about 14,000 CPU seconds,
two runs at a time.

## Design notes

`doc/design_review.rst` lists the faults found in the plan and the run that covers each one.
`doc/failures.rst` keeps every design failure met so far with its cause and fix.
`doc/crossings.rst` gives the block benches at crossed corners of process, supply, temperature and
passives.

## Files

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE subcircuits, and `lane.spice`, the PHY side of one DQ |
| `channel/` | `fit.py` and the `channel.spice` it generates |
| `rtl/` | byte logic: `vp_byte` and its modules, and `vp_slice_rx`, one DQ without the sample FIFO for the lane's samples |
| `model/` | pulse responses, corner parameters, statistical eye and BER estimate, and the behavioural front end of the logic bench |
| `flow/` | Yosys and OpenSTA scripts and the timing constraints of vp_byte |
| `benches/` | ngspice benches and their Tcl scripts (`lane.tcl` the lane bench), `model.py` and `logic.py` |
| `measure/` | measurement code of the lane (eye, samples, bit comparison, margins, energy), the CTLE and the shared VREF |
| `tests/` | tests of the measurement code, the model, the channel and the logic; `tests/cases/` holds the inputs and `tests/faults/` the planted faults |
| `layout/` | the Magic script that draws the delay line, its flat-GDS check and the layout plot |
| `signoff/` | sign-off configurations (the lane's models and the drawn delay line), the locked limits copies and the pending list |
| `doc/` | design review table, design failures, plots |
