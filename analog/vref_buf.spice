.subckt vref_buf in out vdd vss

* WHY A BUFFER
* Each CTLE returns its 15 to 45 uA of level-shift current through its VREF input, and that current
* sets the gate level that the pair needs at every corner. Cutting it to 0.5 uA takes megohm shift
* resistors, and the one CTLE built that way settled at a false operating point in the pulse bench.
* The CTLE is therefore left alone, and one follower per byte holds VREF against the current of all
* eight inputs. The follower sinks that current, so its output stage is an NMOS to vss with a small
* PMOS pull-up that keeps it biased at ss_cold, where the inputs draw almost nothing.

* BIAS
xrbias pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kohm, 6 to 12 uA over the corners
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, so the copies below track it

* INPUT PAIR
* VREF sits near 0.3 V, so the pair is PMOS. The low-threshold PMOS was tried and left the pair in
* triode, because its drains sit 0.3 to 0.5 V above its gates. Each side is 40 um2 for offset.
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ twice xpbias, 130 mV left at ss_cold
xinp stage1 in tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ the pair's n-well is tied to the tail, no body effect
xinn mirror out tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xinp, feedback side
xmirdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for matching and for the first stage gain
xmirout stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmirdiode

* OUTPUT STAGE
* The sink's gate moves by about 0.2 V from no load to 0.6 mA, and the first stage gain of
* about 200 turns that into under 1 mV at the output.
xsink out stage1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 0.6 mA at 0.3 V with 0.1 V to spare
xpull out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 15 times xpbias, about 0.1 mA keeps the sink's gm up with no load

* COMPENSATION
* The 40 pF below puts the output pole at the sink's gm over 40 pF, about 3 MHz at ss_cold
* with no load, so the Miller capacitor holds the unity gain near the pair's gm over 7.2 pF.
xrzero stage1 zero vss sky130_fd_pr__res_high_po w=1.41 l=5.2 $ 1.5 kohm, above 1/gm of the sink at every load
xcmiller zero out sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, unity gain near 2.5 MHz, bottom plate on out

* DECOUPLING
* A DQ edge on every slice at once kicks VREF through each CTLE's shift capacitor, faster than
* any loop can answer, so the line is held by 40 pF. The two MIM layers are stacked on 100 x 100 um.
xdecap0 out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xdecap1 out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xdecap2 out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xdecap3 out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xdecap4 out vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ 5 pF, over xdecap0
xdecap5 out vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ 5 pF, over xdecap1
xdecap6 out vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ 5 pF, over xdecap2
xdecap7 out vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ 5 pF, over xdecap3

* WIRING
cwtail tail vss 30f $ estimated n-well and wire load of the pair
cwmirror mirror vss 3f $ estimated wire load
cwstage1 stage1 vss 10f $ estimated wire load
cwpbias pbias vss 5f $ estimated wire load, gate line to the tail and the pull-up
cwout out vss 60f $ estimated wire load inside the block and bottom plate of xcmiller
.ends
