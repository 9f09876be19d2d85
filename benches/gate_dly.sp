gate_dly delay at every fine code into the strobe receiver's gate latch and out on clk

* SUPPLY
vsupply vdd 0 {vdd}

* GATE OPEN PULSE
* One ctl_clk cycle high, through source impedance and a logic-sized inverter as from the gate flop.
vpulse pulse_source 0 pulse({vdd} 0 2n 100p 100p 7.9n 40n)
rpulse pulse_source pulse_gate 200
xpulse_n gate_open pulse_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpulse_p gate_open pulse_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FINE CODE
* The control loop sets the bits with alter, because alterparam and reset would read the kit's models again for
* every code.
vf0 f0_source 0 0
vf1 f1_source 0 0
vf2 f2_source 0 0
vf3 f3_source 0 0
rf0 f0_source f0 1k
rf1 f1_source f1 1k
rf2 f2_source f2 1k
rf3 f3_source f3 1k

xgate gate_open f0 f1 f2 f3 open vdd 0 gate_dly

* STROBE RECEIVER LOAD
* The strobe pads sit high, so clk rises as soon as the latch sets. The delay to clk is then the one that decides which
* strobe edge the gate passes, and the delay line and dly_ref load clk and clkb as in the strobe_rx bench. close is
* pulsed first because the latch has no power-up state.
vdqs_t dqs_t_source 0 0.49
vdqs_c dqs_c_source 0 0.09
rdqs_t dqs_t_source dqs_t 50
rdqs_c dqs_c_source dqs_c 50
vclose close_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rclose close_source close 1k
* duty code 16, no trim
vd0 d0_source 0 0
vd1 d1_source 0 0
vd2 d2_source 0 0
vd3 d3_source 0 0
vd4 d4_source 0 {vdd}
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
xrx dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd 0 strobe_rx
xload_clk clk 0 0 0 0 0 0 0 tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd 0 dly_line
xload_clkb clkb copy copyb vdd 0 dly_ref

* KLU and device bypass cut the CPU time by a quarter and moved no delay by more than 1 ps.
.option klu bypass=1

.control
set num_threads=1
let delays = vector(16)
let clk_delays = vector(16)
let codes = 0
let code_now = 0
op
let supply_op = v(vdd)
set supply = $&supply_op
while code_now < 16
  let rest = code_now
  let bit = 0
  while bit < 4
    let level = $supply * (rest - 2 * floor(rest / 2))
    alter vf$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  * Each run ends 1 to 2 ns after clk rises at ss_hot, the slowest corner. A 50 ps step cap moved no delay
  * to clk by more than 16 ps against 20 ps at tt, against steps of 550 ps or more, and halves the CPU time.
  let stop = 4.5e-9 + 1e-9 * (code_now + 1)
  tran 5p $&stop 0 50p
  let half = v(vdd)[0] / 2
  let delay = -1
  meas tran delay trig v(gate_open) val=$&half rise=1 targ v(open) val=$&half rise=1
  let latch = -1
  meas tran latch trig v(gate_open) val=$&half rise=1 targ v(xrx.gate) val=$&half rise=1
  let clk_delay = -1
  meas tran clk_delay trig v(gate_open) val=$&half rise=1 targ v(clk) val=$&half rise=1
  if delay > 0 & latch > 0 & clk_delay > latch
    let delays[code_now] = delay
    let clk_delays[code_now] = clk_delay
    let codes = codes + 1
  end
  let code_now = code_now + 1
end
let step_ps = (delays[15] - delays[0]) / 15 * 1e12
let range_ps = (delays[15] - delays[0]) * 1e12
let code0_ps = delays[0] * 1e12
let min_step_ps = 1e6
let max_step_ps = -1e6
let k = 1
while k < 16
  let step = (delays[k] - delays[k - 1]) * 1e12
  if step < min_step_ps
    let min_step_ps = step
  end
  if step > max_step_ps
    let max_step_ps = step
  end
  let k = k + 1
end
let delay_ps = delays * 1e12
let clk_ps = clk_delays * 1e12
let k = 0
while k < 16
  let value = delay_ps[k]
  echo delay_ps_$&k = $&value
  let value = clk_ps[k]
  echo clk_ps_$&k = $&value
  let k = k + 1
end
print codes
print code0_ps
print step_ps
print range_ps
print min_step_ps
print max_step_ps
.endc
.end
