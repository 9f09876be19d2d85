.subckt strobe_rx dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd vss

* BIAS
xrbias pbias vss vss sky130_fd_pr__res_high_po w=1 l=70 $ about 27 uA at tt with the diode below
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of both PMOS tails, Vov near 0.2 V
xbias_fold nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit into the NMOS diode
xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the converter tail

* INPUT PAIR
* L=0.15 has the lowest pfet_01v8 threshold in the kit, which keeps 0.4 V on the tail at ss_cold with the pads at 0.3 V.
xtail1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ 12 units, 300 uA at tt
xin_t sink_t dqs_t tail1 tail1 sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7 $ area for 1.8 mV sigma(Vos) of the pair
xin_c sink_c dqs_c tail1 tail1 sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7 $ twin of xin_t
xsink_t sink_t sink_t vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ wide for a low gate voltage, so the pair keeps 0.14 V across it at ff_hot with the pads at 0.25 V
xsink_c sink_c sink_c vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ twin of xsink_t

* FOLD TO VDD
xfold_t mid_t sink_t vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ 1:1 copy of xsink_t
xfold_c mid_c sink_c vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ 1:1 copy of xsink_c
xload_t vdd mid_t vss sky130_fd_pr__res_high_po w=1 l=10 $ mid_t and mid_c near 1.3 V, gain about 6 from the pads
xload_c vdd mid_c vss sky130_fd_pr__res_high_po w=1 l=10 $ twin of xload_t

* CONVERTER
* Two mirror-image outputs, rail_t high while dqs_t > dqs_c and rail_c the reverse. Each rises through one mirror and falls through two.
xtail3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 12 units, fast enough rails that mirror mismatch adds little duty error
xconv_t diode_t mid_t tail3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ offset divided by the gain ahead
xconv_c diode_c mid_c tail3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twin of xconv_t
xdiode_t diode_t diode_t vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ short for a fast mirror pole
xdiode_c diode_c diode_c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twin of xdiode_t
xup_t rail_t diode_t vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1:1 copy of xdiode_t
xup_c rail_c diode_c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1:1 copy of xdiode_c
xcross_t down_t diode_c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1:1 copy of xdiode_c
xcross_c down_c diode_t vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1:1 copy of xdiode_t
xreturn_t down_t down_t vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the PMOS width for equal strength
xreturn_c down_c down_c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twin of xreturn_t
xdown_t rail_t down_t vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 copy of xreturn_t
xdown_c rail_c down_c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 copy of xreturn_c

* BLEND
* Each phase node is driven half by the inverse of one rail and half by the other rail through two inverters. A rail rises and falls with
* unequal delay, and the blend takes one rising and one falling rail edge for every phase edge, so the difference cancels.
xdirect_t_n phase_t rail_c vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ equal to xblend_t_n
xdirect_t_p phase_t rail_c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to xblend_t_p
xhelper_t_n helper_t rail_t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on rail_t
xhelper_t_p helper_t rail_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ light load on rail_t
xblend_t_n phase_t helper_t vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ equal to xdirect_t_n
xblend_t_p phase_t helper_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to xdirect_t_p
xdirect_c_n phase_c rail_t vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ twin of xdirect_t_n
xdirect_c_p phase_c rail_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xdirect_t_p
xhelper_c_n helper_c rail_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twin of xhelper_t_n
xhelper_c_p helper_c rail_c vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twin of xhelper_t_p
xblend_c_n phase_c helper_c vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ twin of xblend_t_n
xblend_c_p phase_c helper_c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xblend_t_p

* OUTPUT GATING
* The NAND and the driver are sized together so that their rise and fall differences cancel over the corners with the delay line
* input on clk and a tap buffer on clkb. A clk rise takes the NAND's pull-down and the driver's pull-up, a fall the other two, so
* the two stages must be about equally fast for the PMOS to NMOS strength ratio to drop out. Resize both if those loads change.
xnand_t_n1 drive_t phase_t stack_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down delay near that of xdrive_t_n
xnand_t_n2 stack_t gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series twin of xnand_t_n1
xnand_t_p1 drive_t phase_t vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ pull-up delay matched to xdrive_t_p
xnand_t_p2 drive_t gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ holds drive_t high while closed
xdrive_t_n clk drive_t vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about as slow as the NAND, so their rise and fall differences cancel over the corners
xdrive_t_p clk drive_t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 times the NMOS, clk to clkb centred between ss_cold and ff_hot
xnand_c_n1 drive_c phase_c stack_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xnand_t_n1
xnand_c_n2 stack_c gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xnand_t_n2
xnand_c_p1 drive_c phase_c vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ twin of xnand_t_p1
xnand_c_p2 drive_c gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ twin of xnand_t_p2
xdrive_c_n clkb drive_c vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twin of xdrive_t_n
xdrive_c_p clkb drive_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xdrive_t_p

* GATE LATCH
* NOR latch, so close wins while both are asserted. The state at power-up is not defined, and close must be asserted once before the
* first open.
xlatch_gate_n1 gate close vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow levels only
xlatch_gate_n2 gate gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow levels only
xlatch_gate_p1 gate_stack close vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair against the NMOS
xlatch_gate_p2 gate gate_n gate_stack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair against the NMOS
xlatch_gate_n_n1 gate_n open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow levels only
xlatch_gate_n_n2 gate_n gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow levels only
xlatch_gate_n_p1 gate_n_stack open vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair against the NMOS
xlatch_gate_n_p2 gate_n gate gate_n_stack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair against the NMOS

* DUTY TRIM
* The code less 16, in sign and magnitude, as current into the sink diodes. From code 16 up the cells of d0 to d3 put
* 1, 2, 4 and 8 units into sink_t. Below 16 the same cells put their units into sink_c where their bit is low, and the
* single unit adds one more, so code 15 gives one unit and code 0 gives 16. Every other route goes to vss. Current
* into sink_t pulls mid_t down and moves both crossings, so a higher code gives a shorter clk high time.
* Sign and magnitude keeps the common-mode change to one unit a step. Two's complement moves the common mode by
* 31 units between codes 15 and 16, and at ff_hot that shift alone is larger than a step.
* At code 16 each sink sees only the drains of switches that are off, one for every cell, so the two sinks stay
* loaded alike. The switch next to a sink is therefore the one that opens at code 16 (d0..d3 on sink_t, d4 on
* sink_c), and the routes to vss are separate.
* Each cell always flows, so a code change settles within one strobe cycle. The cells come after every other
* device, so a mismatch seed draws the same values for those as without the trim.
xtrim_inv0_n d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the code is static
xtrim_inv0_p d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-ratio PMOS, the code is static
xtrim_inv1_n d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xtrim_inv0_n
xtrim_inv1_p d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_inv0_p
xtrim_inv2_n d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xtrim_inv0_n
xtrim_inv2_p d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_inv0_p
xtrim_inv3_n d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xtrim_inv0_n
xtrim_inv3_p d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_inv0_p
xtrim_inv4_n d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xtrim_inv0_n
xtrim_inv4_p d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_inv0_p

xtrim_src_one trim_one pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit, W/L for a step under 5 ps (4.7 ps at most at ss_cold), long for matching between the cells
xtrim_one_c sink_c d4 trim_one vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small beside the unit so its source stays saturated
xtrim_one_t sink_t vdd trim_one vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ never on, gives sink_t the drain that xtrim_one_c gives sink_c
xtrim_one_off vss d4b trim_one vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_one_c

xtrim_src0 trim0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as xtrim_src_one
xtrim_up0 trim0_up d4b trim0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_one_c
xtrim_t0 sink_t d0b trim0_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up0
xtrim_up_off0 vss d0 trim0_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up0
xtrim_down0 trim0_down d0 trim0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up0
xtrim_c0 sink_c d4 trim0_down vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up0
xtrim_skip0 trim0_skip d4 trim0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up0
xtrim_skip_off0 vss d0b trim0_skip vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up0

xtrim_src1 trim1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ 2 unit fingers
xtrim_up1 trim1_up d4b trim1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, scaled with its cell
xtrim_t1 sink_t d1b trim1_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up1
xtrim_up_off1 vss d1 trim1_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up1
xtrim_down1 trim1_down d1 trim1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up1
xtrim_c1 sink_c d4 trim1_down vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up1
xtrim_skip1 trim1_skip d4 trim1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up1
xtrim_skip_off1 vss d1b trim1_skip vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtrim_up1

xtrim_src2 trim2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 nf=4 ad=0.464 as=0.696 pd=4.36 ps=6.54 $ 4 unit fingers
xtrim_up2 trim2_up d4b trim2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ switch, scaled with its cell
xtrim_t2 sink_t d2b trim2_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as xtrim_up2
xtrim_up_off2 vss d2 trim2_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as xtrim_up2
xtrim_down2 trim2_down d2 trim2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as xtrim_up2
xtrim_c2 sink_c d4 trim2_down vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as xtrim_up2
xtrim_skip2 trim2_skip d4 trim2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as xtrim_up2
xtrim_skip_off2 vss d2b trim2_skip vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as xtrim_up2

xtrim_src3 trim3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 nf=8 ad=0.928 as=1.16 pd=8.72 ps=10.9 $ 8 unit fingers
xtrim_up3 trim3_up d4b trim3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ switch, scaled with its cell
xtrim_t3 sink_t d3b trim3_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ as xtrim_up3
xtrim_up_off3 vss d3 trim3_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ as xtrim_up3
xtrim_down3 trim3_down d3 trim3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ as xtrim_up3
xtrim_c3 sink_c d4 trim3_down vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ as xtrim_up3
xtrim_skip3 trim3_skip d4 trim3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ as xtrim_up3
xtrim_skip_off3 vss d3b trim3_skip vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ as xtrim_up3

* TRIM CENTRE
* On the data cycles of a lone read the strobe's high time is 3 to 15 ps short at every corner, so a fixed
* 2.5 units into sink_c lengthen it by about 11 ps at code 16 and centre the trim on the duty error.
xtrim_centre sink_c pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 trim units, always on
xtrim_centre_t sink_t vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ never on, the same drain on sink_t


* WIRES
cwtail1 tail1 vss 2f $ estimated wire load
cwsink_t sink_t vss 2f $ estimated wire load
cwsink_c sink_c vss 2f $ estimated wire load
cwmid_t mid_t vss 2f $ estimated wire load
cwmid_c mid_c vss 2f $ estimated wire load
cwrail_t rail_t vss 2f $ estimated wire load
cwrail_c rail_c vss 2f $ estimated wire load
cwphase_t phase_t vss 2f $ estimated wire load
cwphase_c phase_c vss 2f $ estimated wire load
cwclk clk vss 2f $ estimated wire load
cwclkb clkb vss 2f $ estimated wire load
cwgate gate vss 2f $ estimated wire load
.ends strobe_rx
