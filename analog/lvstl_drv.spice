.subckt lvstl_drv a ab en pu0 pu1 pu2 pad vdd vss

* ENABLE AND CODE DECODE
xbase_off_p base_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xbase_off_n base_off en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

xleg0_off_pa leg0_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xleg0_off_pb leg0_off pu0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xleg0_off_na leg0_off en leg0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xleg0_off_nb leg0_stack pu0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

xleg1_off_pa leg1_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xleg1_off_pb leg1_off pu1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xleg1_off_na leg1_off en leg1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xleg1_off_nb leg1_stack pu1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

xleg2_off_pa leg2_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xleg2_off_pb leg2_off pu2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xleg2_off_na leg2_off en leg2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xleg2_off_nb leg2_stack pu2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* INPUT STAGE
* a and ab drive identical inverters, so q and qb of the mux see equal loads.
xup_p up_n a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the five leg NOR2 inputs
xup_n up_n a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the PMOS
xdown_p down_n ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the pull-up side
xdown_n down_n ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the pull-up side
cwup_n up_n vss 4f $ estimated wire load
cwdown_n down_n vss 2f $ estimated wire load

* LEG PREDRIVERS
* One NOR2 per leg. The switching input is on the PMOS next to the output and the static one on top,
* so the stack node stays charged. The leg NMOS keep the ratio of the leg widths (long channels where
* 0.42 um is still too strong), because the pad fall time and the duty cycle otherwise move with the code.
xgb_pa gate_base_stack base_off vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 $ 0.75 um a leg unit, about 80 ps rise
xgb_pb gate_base up_n gate_base_stack vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 $ as the top device
xgb_na gate_base up_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the pad fall with the pull-down
xgb_nb gate_base base_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low only

xg0_pa gate0_stack leg0_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 1 unit
xg0_pb gate0 up_n gate0_stack vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 1 unit
xg0_na gate0 up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/10 of the base leg strength
xg0_nb gate0 leg0_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low only

xg1_pa gate1_stack leg1_off vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 units
xg1_pb gate1 up_n gate1_stack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 units
xg1_na gate1 up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2/10 of the base leg strength
xg1_nb gate1 leg1_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low only

xg2_pa gate2_stack leg2_off vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 units
xg2_pb gate2 up_n gate2_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 units
xg2_na gate2 up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4/10 of the base leg strength
xg2_nb gate2 leg2_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low only

xgd_pa gate_down_stack base_off vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pull-down turn-on matched to the pull-up rise
xgd_pb gate_down down_n gate_down_stack vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as the top device
xgd_na gate_down down_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pull-down off
xgd_nb gate_down base_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low only

cwgate_base gate_base vss 3f $ estimated wire load
cwgate2 gate2 vss 1.5f $ estimated wire load
cwgate_down gate_down vss 2f $ estimated wire load

* OUTPUT LEGS
* The pull-up is a source follower into the termination. Low-Vt devices give about 120 mV of VOH spread
* over the corners at a fixed width, against about 160 mV for nfet_01v8, so 8 codes in 4.25 um steps
* cover every corner.
xpu_base vdd gate_base pad vss sky130_fd_pr__nfet_01v8_lvt w=44.5 l=0.15 nf=10 ad=7.743 as=6.4525 pd=56.88 ps=47.4 $ covers ff_cold at code 0 and ss_cold at code 7
xpu0 vdd gate0 pad vss sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.15 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 $ LSB, 18 to 26 mV a step
xpu1 vdd gate1 pad vss sky130_fd_pr__nfet_01v8_lvt w=8.5 l=0.15 nf=2 ad=2.465 as=1.2325 pd=18.16 ps=9.08 $ 2 LSB
xpu2 vdd gate2 pad vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 nf=4 ad=3.6975 as=2.465 pd=27.24 ps=18.16 $ 4 LSB
xpd pad gate_down vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94 $ 48 ohm at tt with 0.3 V across
cwpad pad vss 5f $ estimated wire load

.ends lvstl_drv
