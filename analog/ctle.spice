.subckt ctle inp vref c0 c1 c2 outp outn vdd vss

* BIAS OF THE COMMON-MODE AMPLIFIER
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=1.41 l=113 $ about 26 kohm for 40 uA
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low overdrive, copied by xnmir
xnmir errsource nbias vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ about 60 uA, the two legs' sum at balance

* COMMON-MODE REFERENCE
* The gate voltage of xnref moves by less than 45 mV over the five corners, where a share of vdd
* would move by 10 %. The divider takes a third of vdd, to match the sense network below, and most
* of the rest from nbias, which sets the output common mode near 0.67 V at ss and 0.70 V at ff.
* The sampler resolves slowest at ss_cold, so the level is set for that end.
xrreftop vdd cmref vss sky130_fd_pr__res_high_po w=1.41 l=390 $ 90 kohm, a third of the divider conductance
xrrefbias cmref nbias vss sky130_fd_pr__res_high_po w=1.41 l=216 $ 50 kohm, 4 uA into nbias, a tenth of its current
xrrefgnd cmref vss vss sky130_fd_pr__res_high_po w=0.35 l=315.6 $ 315 kohm, trims the level down
xcref cmref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps supply steps off the reference

* COMMON-MODE SENSE
* The outputs swing in opposite directions, so their midpoint carries the common mode alone. The
* midpoint is pulled a third of the way up to vdd, because the low-threshold pair still needs
* about 0.6 V of gate to source and its tail needs room below. The sense resistors load each
* output by 20 kohm, which the load resistors make up.
xsensep outp cmsense vss sky130_fd_pr__res_high_po w=1.41 l=86 $ 20 kohm, about 5 % of the output load
xsensen outn cmsense vss sky130_fd_pr__res_high_po w=1.41 l=86 $ matched to xsensep
xsenseup vdd cmsense vss sky130_fd_pr__res_high_po w=1.41 l=86 $ 20 kohm against the 10 kohm of the pair above

* COMMON-MODE AMPLIFIER
* The leg on the reference feeds the tail mirror, so a rising output common mode takes tail current
* away. Its gain comes from the leg gm alone, about 3.5 at tt, so the tail current is set to balance
* the legs near the target and leave the loop only a small error to correct.
xerrref biasd cmref errsource vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide for weak inversion and the most gm at 30 uA
xerrcm dummyd cmsense errsource vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to xerrref
xpref biasd biasd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two tail fingers, so each tail carries 20 times its current
xpdummy dummyd dummyd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xpref, gives both legs the same drain voltage

* LOOP FILTER
* The tail gates hold about 1.8 pF. Fed through 20 kohm they set the dominant pole of the loop
* near 4 MHz, well below the output and sense poles at several hundred MHz.
xrfilter biasd bias vss sky130_fd_pr__res_high_po w=1.41 l=86 $ 20 kohm

* TAILS
* At VOH the source of the input half rises about 0.25 V above its level at VREF, so the tails
* are wide and short for the least saturation voltage. The loop sets their current, so their
* output resistance need not be high.
xtailp sourcep bias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 0.6 mA at about 0.13 V of saturation voltage
xtailn sourcen bias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ matched to xtailp

* INPUT PAIR
* Each half sits in its own n-well tied to its source. With no body effect its source sits lower,
* which leaves the tails more headroom at the high DQ level.
xinp outn inp sourcep sourcep sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ l=0.25 keeps its output resistance well above the load
xinn outp vref sourcen sourcen sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matched to xinp

* LOADS
xloadp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.0 $ 1.2 kohm, 1.13 kohm beside the sense resistor, 0.59 mA at 0.67 V
xloadn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.0 $ matched to xloadp

* DEGENERATION RESISTANCE
* Each leg is split around its switch, so the switch sits at the differential midpoint.
* A leg is switched out when its code bit is high, which raises the resistance.
xrdeg sourcep sourcen vss sky130_fd_pr__res_high_po w=1.41 l=5.65 $ 1.58 kohm sets the DC gain of 1.2 at code 7
xrleg0p sourcep leg0p vss sky130_fd_pr__res_high_po w=1.41 l=25.3 $ 12 kohm leg, half on each side of the switch
xswr0 leg0p c0 leg0n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance about a tenth of the 12 kohm leg
xrleg0n leg0n sourcen vss sky130_fd_pr__res_high_po w=1.41 l=25.3 $ as xrleg0p
xrleg1p sourcep leg1p vss sky130_fd_pr__res_high_po w=1.41 l=12 $ 6 kohm leg, half of leg 0
xswr1 leg1p c1 leg1n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice xswr0
xrleg1n leg1n sourcen vss sky130_fd_pr__res_high_po w=1.41 l=12 $ as xrleg1p
xrleg2p sourcep leg2p vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 3 kohm leg, a quarter of leg 0
xswr2 leg2p c2 leg2n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ four times xswr0
xrleg2n leg2n sourcen vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ as xrleg2p

* DEGENERATION CAPACITANCE
* Two capacitors in series across the sources, joined by an NMOS switch near ground. The
* joined plates have no DC path other than the switch junctions, which hold them at vss.
xcap0p sourcep cap0p sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF, 0.29 pF across the sources
xswc0 cap0p c0 cap0n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 130 ohm, series corner near 4 GHz
xcap0n sourcen cap0n sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ as xcap0p
xcap1p sourcep cap1p sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ twice xcap0p
xswc1 cap1p c1 cap1n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twice xswc0
xcap1n sourcen cap1n sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ as xcap1p
xcap2p sourcep cap2p sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ four times xcap0p
xswc2 cap2p c2 cap2n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four times xswc0
xcap2n sourcen cap2n sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ as xcap2p

* WIRING
cwsourcep sourcep vss 5f $ estimated wire load
cwsourcen sourcen vss 5f $ estimated wire load
cwellp sourcep vss 45f $ estimated n-well to substrate load, about 180 um2 and 54 um of edge
cwelln sourcen vss 45f $ as cwellp
cwoutp outp vss 5f $ estimated wire load, inside the block
cwoutn outn vss 5f $ estimated wire load, inside the block
cwcmsense cmsense vss 3f $ estimated wire load
cwbiasd biasd vss 3f $ estimated wire load
cwbias bias vss 10f $ estimated wire load, gate line across both tails
.ends
