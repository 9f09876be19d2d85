gate_dly delay at every fine code into the strobe receiver's gate latch

* SUPPLY
vsupply vdd 0 {vdd}

* GATE OPEN PULSE
* One ctl_clk cycle high, through source impedance and a logic-sized inverter as from the gate flop.
.param code = 0
vpulse pulse_source 0 pulse({vdd} 0 2n 100p 100p 7.9n 40n)
rpulse pulse_source pulse_gate 200
xpulse_n gate_open pulse_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpulse_p gate_open pulse_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FINE CODE
vf0 f0_source 0 {vdd * (code - 2 * floor(code / 2))}
vf1 f1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vf2 f2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vf3 f3_source 0 {vdd * floor(code / 8)}
rf0 f0_source f0 1k
rf1 f1_source f1 1k
rf2 f2_source f2 1k
rf3 f3_source f3 1k

xgate gate_open f0 f1 f2 f3 open vdd 0 gate_dly

* STROBE RECEIVER LOAD
* The strobe pads sit at the static preamble levels, and close is pulsed first because the latch has no power-up state.
vdqs_t dqs_t_source 0 0.09
vdqs_c dqs_c_source 0 0.49
rdqs_t dqs_t_source dqs_t 50
rdqs_c dqs_c_source dqs_c 50
vclose close_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rclose close_source close 1k
xrx dqs_t dqs_c open close clk clkb vdd 0 strobe_rx

.control
set num_threads=1
let delays = vector(16)
let codes = 0
let code_now = 0
while code_now < 16
  alterparam code = $&code_now
  reset
  tran 5p 25n 0 20p
  let half = v(vdd)[0] / 2
  let delay = -1
  meas tran delay trig v(gate_open) val=$&half rise=1 targ v(open) val=$&half rise=1
  let latch = -1
  meas tran latch trig v(gate_open) val=$&half rise=1 targ v(xrx.gate) val=$&half rise=1
  if delay > 0 & latch > 0
    let delays[code_now] = delay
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
let k = 0
while k < 16
  let value = delay_ps[k]
  echo delay_ps_$&k = $&value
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
