.subckt lane dq dqs_t dqs_c vref c0 c1 c2 t0 t1 t2 t3 t4 t5 t6 open close rst d0 d1 d2 d3 d4
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 rclk early0 early1 late0 late1
+ vdd_ctle vdd_samp vdd_dig vdd_strobe vdd_pad vss

* PADS
xpad_dq dq vdd_pad vss phy_pad
xpad_t dqs_t vdd_pad vss phy_pad
xpad_c dqs_c vdd_pad vss phy_pad

* EQUALISER
xctle dq vref c0 c1 c2 outp outn vdd_ctle vss ctle
cwoutp outp vss 20f $ estimated wire load, CTLE to six samplers
cwoutn outn vss 20f $ estimated wire load, CTLE to six samplers

* STROBE PATH
xrx dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd_strobe vss strobe_rx
xdly clk t0 t1 t2 t3 t4 t5 t6 tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd_strobe vss dly_line
xref clkb ref refb vdd_strobe vss dly_ref
xpd tap3 ref early vdd_strobe vss bbpd

* DUTY ARBITER
* late is high when tap3b rises after the next rising edge of clk, which with the lock holding means a clk high
* time longer than its low time; the logic then steps the duty code up, which shortens the high time. clk's rising
* edge is taken as the falling edge of clkb through the complement output of the lock reference, so both arbiter
* inputs come from the complement side of matched tap buffers and clk carries no extra load.
xpd_duty refb tap3b late vdd_strobe vss bbpd

* DECISION FLOPS
* Each arbiter decision is retimed and deserialised like a sample, so the logic reads it in the rclk domain
* with its strobe cycle. The lock arbiter decides near tap3's rise, 1 ns after tap0, and is caught by tap2
* 1.67 ns later, which leaves a metastable decision that time to resolve. The duty arbiter decides near the
* next rise of clk, 2 ns after tap0, so tap2 would leave it 0.67 ns; it is caught by tap0b at 3 ns instead.
* Both then take the samples' last retiming edge (tap2 at 4.67 ns), so a decision reaches rclk with the
* samples of its own cycle.
xre_a early tap2 early_d1 vdd_dig vss retime_ff
xre early_d1 tap2 early_r vdd_dig vss retime_ff
xrl_a late tap0b late_d1 vdd_dig vss retime_ff
xrl late_d1 tap2 late_r vdd_dig vss retime_ff
cwearly early vss 15f $ estimated wire load, 100 um from the lock arbiter to its decision flop
cwlate late vss 15f $ estimated wire load, 100 um from the duty arbiter to its decision flop
xde early_r rclk early0 early1 vdd_dig vss deser2
xdl late_r rclk late0 late1 vdd_dig vss deser2
cwtap0 tap0 vss 30f $ estimated wire load, tap across eight slices
cwtap1 tap1 vss 30f $ estimated wire load, tap across eight slices
cwtap2 tap2 vss 30f $ estimated wire load, tap across eight slices
cwtap0b tap0b vss 30f $ estimated wire load, tap across eight slices
cwtap1b tap1b vss 30f $ estimated wire load, tap across eight slices
cwtap2b tap2b vss 30f $ estimated wire load, tap across eight slices

* SAMPLERS
xsr0 outp outn tap0 r0 r0b vdd_samp vss sampler
xsr1 outp outn tap1 r1 r1b vdd_samp vss sampler
xsr2 outp outn tap2 r2 r2b vdd_samp vss sampler
xsf0 outp outn tap0b f0 f0b vdd_samp vss sampler
xsf1 outp outn tap1b f1 f1b vdd_samp vss sampler
xsf2 outp outn tap2b f2 f2b vdd_samp vss sampler

* SEVEN OTHER SLICES ON THE TAPS
xlr0 tap0 vdd_samp vss clk_load
xlr1 tap1 vdd_samp vss clk_load
xlr2 tap2 vdd_samp vss clk_load
xlf0 tap0b vdd_samp vss clk_load
xlf1 tap1b vdd_samp vss clk_load
xlf2 tap2b vdd_samp vss clk_load

* RETIMING FLOPS OF THE OTHER SLICES, AND BALANCE
* A slice clocks eleven retiming flops on tap2, two on tap2b and one on tap0b, and the byte's decision
* flops add three on tap2 and one on tap0b, so tap2 carries 91 flop clocks. Every other sampler tap is
* brought to the same 91 (div2 counts as one on tap2b), so the six tap buffers are equally loaded and
* the spacings stay equal.
xslices_tap2 tap2 vdd_strobe vss ff_load pins=77
xslices_tap2b tap2b vdd_strobe vss ff_load pins=14
xbalance_tap2b tap2b vdd_strobe vss ff_load pins=74
xslices_tap0b tap0b vdd_strobe vss ff_load pins=7
xbalance_tap0b tap0b vdd_strobe vss ff_load pins=82
xbalance_tap0 tap0 vdd_strobe vss ff_load pins=91
xbalance_tap1 tap1 vdd_strobe vss ff_load pins=91
xbalance_tap1b tap1b vdd_strobe vss ff_load pins=91

* RETIMING
* The six samples of a strobe cycle are retimed one cycle later and all change on the same tap2
* rising edge. No sample goes to the edge half a strobe period after its own, because the sampler's
* clock-to-q at ss_cold takes most of that half period. Times from tap0's rising edge, UI 1 ns, period 2 ns:
*   sample  sampler edge   first retiming edge   time between   then
*   r0      tap0 0         tap2b 1.667           1.667 ns       tap2 2.667, tap2 4.667
*   r1      tap1 0.333     tap2b 1.667           1.333 ns       tap2 2.667, tap2 4.667
*   r2      tap2 0.667     tap2 2.667            2.000 ns       tap2 4.667
*   f0      tap0b 1.000    tap2 2.667            1.667 ns       tap2 4.667
*   f1      tap1b 1.333    tap2 2.667            1.333 ns       tap2 4.667
*   f2      tap2b 1.667    tap0b 3.000           1.333 ns       tap2 4.667
* r2 and its first flop share tap2, so that flop holds on the sampler's own clock-to-q.
xrr0a r0 tap2b r0d1 vdd_dig vss retime_ff
xrr0b r0d1 tap2 r0d2 vdd_dig vss retime_ff
xrr0 r0d2 tap2 rr0 vdd_dig vss retime_ff
xrr1a r1 tap2b r1d1 vdd_dig vss retime_ff
xrr1b r1d1 tap2 r1d2 vdd_dig vss retime_ff
xrr1 r1d2 tap2 rr1 vdd_dig vss retime_ff
xrr2a r2 tap2 r2d1 vdd_dig vss retime_ff
xrr2 r2d1 tap2 rr2 vdd_dig vss retime_ff
xrf0a f0 tap2 f0d1 vdd_dig vss retime_ff
xrf0 f0d1 tap2 rf0 vdd_dig vss retime_ff
xrf1a f1 tap2 f1d1 vdd_dig vss retime_ff
xrf1 f1d1 tap2 rf1 vdd_dig vss retime_ff
xrf2a f2 tap0b f2d1 vdd_dig vss retime_ff
xrf2 f2d1 tap2 rf2 vdd_dig vss retime_ff

* DIVIDER AND DESERIALISERS
xdiv tap2b rst rclk rclkb vdd_dig vss div2
cwrclk rclk vss 20f $ estimated wire load, rclk to eight deserialisers
xdr0 rr0 rclk s0 s6 vdd_dig vss deser2
xdr1 rr1 rclk s1 s7 vdd_dig vss deser2
xdr2 rr2 rclk s2 s8 vdd_dig vss deser2
xdf0 rf0 rclk s3 s9 vdd_dig vss deser2
xdf1 rf1 rclk s4 s10 vdd_dig vss deser2
xdf2 rf2 rclk s5 s11 vdd_dig vss deser2
.ends lane
