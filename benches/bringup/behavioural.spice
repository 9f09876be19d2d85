* Behavioural stand-ins for every lane block, with the IP's port lists. Bring-up of the bench only: never part of the IP.
* Needs .param bringup_seg (delay-line segment) in the deck.

.param bringup_seg=333p

* DRAM END
.subckt mux2 d_even d_odd clk q qb vdd vss
bsel qi vss v = v(d_odd) + (v(d_even) - v(d_odd)) * 0.5 * (1 + tanh(20 * (v(clk) - 0.9)))
rq qi q 1k
cq q vss 20f
bqb qbi vss v = v(vdd) - v(q)
rqb qbi qb 1k
cqb qb vss 20f
.ends mux2

.subckt lvstl_drv a ab en pu0 pu1 pu2 pad vdd vss
* Thevenin 1.2 V behind 48 ohm when enabled, so 0.6 V into the 48 ohm termination.
bdrive vss pad i = 0.5 * (1 + tanh(20 * (v(en) - 0.9))) * (0.6 * (1 + tanh(20 * (v(a) - 0.9))) - v(pad)) / 48
cpad pad vss 100f
.ends lvstl_drv

.subckt phy_pad pad vdd vss
rterm pad vss 48
cpad pad vss 250f
.ends phy_pad

* EQUALISER
.subckt ctle inp vref c0 c1 c2 outp outn vdd vss
* Gain 1.2 at DC with a zero at 300 MHz and poles at 0.8 and 2 GHz.
ex x vss inp vref 1
rlow x xl 1k
clow xl vss 0.53p
bpeak y vss v = v(x) + 1.7 * (v(x) - v(xl))
rpole y yp 1k
cpole yp vss 80f
bp op vss v = 0.65 + 0.6 * v(yp)
bn on vss v = 0.65 - 0.6 * v(yp)
rp op outp 100
rn on outn 100
.ends ctle

* STROBE PATH
.subckt strobe_rx dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd vss
bt ci vss v = 0.5 * (1 + tanh(20 * (v(open) - v(close) - 0.9))) * 0.9 * (1 + tanh(40 * (v(dqs_t) - v(dqs_c))))
bc cbi vss v = 0.5 * (1 + tanh(20 * (v(open) - v(close) - 0.9))) * 0.9 * (1 + tanh(40 * (v(dqs_c) - v(dqs_t))))
rt ci clk 1k
ct clk vss 20f
rc cbi clkb 1k
cc clkb vss 20f
.ends strobe_rx

.subckt dly_tapbuf in out outb vdd vss
bo oi vss v = v(in)
ro oi out 1k
co out vss 20f
bb obi vss v = 1.8 - v(in)
rb obi outb 1k
cb outb vss 20f
.ends dly_tapbuf

.subckt dly_ref in out outb vdd vss
xb in out outb vdd vss dly_tapbuf
.ends dly_ref

.subckt dly_line in t0 t1 t2 t3 t4 t5 t6 tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd vss
bd0 d0 vss v = v(in)
xb0 d0 tap0 tap0b vdd vss dly_tapbuf
bs1 s1 vss v = 2 * v(d0)
rs1 s1 s1m 50
ts1 s1m vss d1 vss z0=50 td={bringup_seg}
rl1 d1 vss 50
xb1 d1 tap1 tap1b vdd vss dly_tapbuf
bs2 s2 vss v = 2 * v(d1)
rs2 s2 s2m 50
ts2 s2m vss d2 vss z0=50 td={bringup_seg}
rl2 d2 vss 50
xb2 d2 tap2 tap2b vdd vss dly_tapbuf
bs3 s3 vss v = 2 * v(d2)
rs3 s3 s3m 50
ts3 s3m vss d3 vss z0=50 td={bringup_seg}
rl3 d3 vss 50
xb3 d3 tap3 tap3b vdd vss dly_tapbuf
.ends dly_line

.subckt bbpd a b early vdd vss
* No decision in bring-up: the lane takes a fixed delay code.
rearly early vss 10k
.ends bbpd
