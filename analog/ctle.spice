.subckt ctle inp vref c0 c1 c2 outp outn vdd vss copies=1

* COPIES
* Every device carries m={copies}, so one instance stands for that many identical slices in parallel,
* as the lane's load of the seven other slices on VREF. ngspice in the kit's HSPICE mode refuses m on
* an instance of a cell that holds subcircuits, so the multiplier has to sit on the device lines.

* BIAS OF THE COMMON-MODE AMPLIFIER
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=1.41 l=113 m={copies} $ about 26 kohm for 40 uA
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={copies} $ wide for a low overdrive, copied by xnmir
xnmir errsource nbias vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m={copies} $ about 60 uA, the two legs' sum at balance

* COMMON-MODE REFERENCE
* The gate voltage of xnref moves by less than 45 mV over the five corners, where a share of vdd
* would move by 10 %. The divider takes a third of vdd, to match the sense network below, and most
* of the rest from nbias, which sets the output common mode near 0.67 V at ss and 0.70 V at ff.
* The sampler resolves slowest at ss_cold, so the level is set for that end.
xrreftop vdd cmref vss sky130_fd_pr__res_high_po w=1.41 l=390 m={copies} $ 90 kohm, a third of the divider conductance
xrrefbias cmref nbias vss sky130_fd_pr__res_high_po w=1.41 l=216 m={copies} $ 50 kohm, 4 uA into nbias, a tenth of its current
xrrefgnd cmref vss vss sky130_fd_pr__res_high_po w=0.35 l=315.6 m={copies} $ 315 kohm, trims the level down
xcref cmref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={copies} $ 0.2 pF, keeps supply steps off the reference

* COMMON-MODE SENSE
* The outputs swing in opposite directions, so their midpoint carries the common mode alone. The
* midpoint is pulled a third of the way up to vdd, because the low-threshold pair still needs
* about 0.6 V of gate to source and its tail needs room below. The sense resistors load each
* output by 20 kohm, which the load resistors make up.
xsensep outp cmsense vss sky130_fd_pr__res_high_po w=1.41 l=86 m={copies} $ 20 kohm, about 5 % of the output load
xsensen outn cmsense vss sky130_fd_pr__res_high_po w=1.41 l=86 m={copies} $ matched to xsensep
xsenseup vdd cmsense vss sky130_fd_pr__res_high_po w=1.41 l=86 m={copies} $ 20 kohm against the 10 kohm of the pair above

* COMMON-MODE AMPLIFIER
* The leg on the reference feeds the tail mirror, so a rising output common mode takes tail current
* away. Its gain comes from the leg gm alone, about 3.5 at tt, so the tail current is set to balance
* the legs near the target and leave the loop only a small error to correct.
xerrref biasd cmref errsource vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={copies} $ wide for weak inversion and the most gm at 30 uA
xerrcm dummyd cmsense errsource vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={copies} $ matched to xerrref
xpref biasd biasd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.7 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m={copies} $ the tails' length, so each tail carries 20 times its current
xpdummy dummyd dummyd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.7 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m={copies} $ copy of xpref, gives both legs the same drain voltage

* LOOP FILTER
* The tail gates hold about 1.8 pF. Fed through 20 kohm they set the dominant pole of the loop
* near 4 MHz, well below the output and sense poles at several hundred MHz.
xrfilter biasd bias vss sky130_fd_pr__res_high_po w=1.41 l=86 m={copies} $ 20 kohm

* TAILS
* At VOH the source of the input half rises about 0.23 V above its level at VREF, so the tails
* are wide for the least saturation voltage. Each half has its own tail, so most of a current
* error between the two reaches the outputs as offset. The tails are therefore long for matching.
* Their higher output resistance also takes away less degeneration, which xrdeg makes up.
xtailp sourcep bias vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.7 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 m={copies} $ 0.6 mA, four times the area of 400/0.35 at the same W/L
xtailn sourcen bias vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.7 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 m={copies} $ matched to xtailp

* INPUT PAIR
* Each half sits in its own n-well tied to its source, so it has no body effect.
xinp outn gatep sourcep sourcep sky130_fd_pr__pfet_01v8 w=240 l=0.18 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 m={copies} $ short for a low threshold, so the source sits about 1.27 V up at ss_cold with no shift
xinn outp gaten sourcen sourcen sky130_fd_pr__pfet_01v8 w=240 l=0.18 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 m={copies} $ matched to xinp

* INPUT LEVEL SHIFT
* The pair's gate to source voltage falls by about 0.2 V from ss_cold to ss_hot, but the tails need
* the source 0.13 V below vdd at VOH and the pair needs it about 0.2 V above the high output at VOL.
* Each gate is therefore lifted above its input by a current into a resistor, set by the loop
* below. The capacitor carries the signal past the resistor, and the resistor to vss is sized so
* that the divider has the same ratio at DC as with the gate capacitance at high frequency.
xrshiftp inp gatep vss sky130_fd_pr__res_high_po w=1.41 l=42.4 m={copies} $ 10 kohm, about 46 uA for the 0.43 V shift at ff_hot
xcshiftp gatep inp sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m={copies} $ 2 pF, about eight times the gate capacitance
xrattp gatep vss vss sky130_fd_pr__res_high_po w=0.35 l=133 m={copies} $ 133 kohm, divider ratio 0.93 to match the capacitive one
xshiftp gatep shiftbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m={copies} $ large and long, since a current error shifts one gate only
xrshiftn vref gaten vss sky130_fd_pr__res_high_po w=1.41 l=42.4 m={copies} $ as xrshiftp
xcshiftn gaten vref sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m={copies} $ as xcshiftp
xrattn gaten vss vss sky130_fd_pr__res_high_po w=0.35 l=133 m={copies} $ as xrattp
xshiftn gaten shiftbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m={copies} $ matched to xshiftp

* SOURCE LEVEL REPLICA
* An eighth-size copy of the VREF half, driven from the shifted VREF. Sensing the replica instead of
* the pair keeps DQ out of the loop, so a long run of one level does not move the shift.
xtailrep sourcerep bias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.7 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 m={copies} $ an eighth of xtailn
xinrep drainrep gaten sourcerep sourcerep sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 m={copies} $ an eighth of xinn
xloadrep drainrep vss vss sky130_fd_pr__res_high_po w=1.41 l=40 m={copies} $ 9.4 kohm, drain at about 0.6 V like the outputs

* SOURCE LEVEL SENSE AND REFERENCE
* Both are halved, so the amplifier inputs sit near 0.65 V and its output can swing low enough to
* drive 46 uA of shift at ff_hot. The target is 0.75 vdd at the source, which leaves the tails
* 0.42 V at ss and balances the two margins at ss_cold.
xssensetop sourcerep ssense vss sky130_fd_pr__res_high_po w=0.35 l=150 m={copies} $ 150 kohm, 4 uA, 7 % of the replica current
xssensegnd ssense vss vss sky130_fd_pr__res_high_po w=0.35 l=150 m={copies} $ matched to xssensetop
xsreftop vdd sref vss sky130_fd_pr__res_high_po w=0.35 l=125 m={copies} $ 125 kohm
xsrefgnd sref vss vss sky130_fd_pr__res_high_po w=0.35 l=75 m={copies} $ 75 kohm, sref at 0.375 vdd
xcsref sref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={copies} $ 0.2 pF

* SOURCE LEVEL AMPLIFIER
* The mirror side follows the sensed level, so a high source raises shiftbias and cuts the shift.
* The 4 pF at its output sets the loop's dominant pole and keeps its unity-gain frequency near
* 1 MHz at ff_hot, well below the 8 MHz pole of the shift resistor with its capacitor.
xotatail otasource nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={copies} $ 1 to 2 uA, in triode on the 0.13 to 0.25 V that the lvt pair leaves it
xotasense otad ssense otasource vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} $ low threshold for 0.65 V in, long for matching
xotaref shiftbias sref otasource vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} $ matched to xotasense
xotadiode otad otad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} $ long for output resistance
xotamirror shiftbias otad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} $ matched to xotadiode
xcota shiftbias vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45 m={copies} $ 4 pF, to vdd like the shift sources

* LOADS
* A load mismatch moves one output by its share of about 0.67 V, so the loads are wide and long.
* At W = 1.41 um the contact heads alone gave each load about 1 % of mismatch.
xloadp outp vss vss sky130_fd_pr__res_high_po w=4 l=13.5 m={copies} $ 1.2 kohm, 1.13 kohm beside the sense resistor, 0.59 mA at 0.67 V
xloadn outn vss vss sky130_fd_pr__res_high_po w=4 l=13.5 m={copies} $ matched to xloadp

* DEGENERATION RESISTANCE
* Each leg is split around its switch, so the switch sits at the differential midpoint.
* A leg is switched out when its code bit is high, which raises the resistance.
xrdeg sourcep sourcen vss sky130_fd_pr__res_high_po w=1.41 l=4.65 m={copies} $ 1.35 kohm sets the DC gain of 1.2 at code 7 behind the 0.93 divider
xrleg0p sourcep leg0p vss sky130_fd_pr__res_high_po w=1.41 l=25.3 m={copies} $ 12 kohm leg, half on each side of the switch
xswr0 leg0p c0 leg0n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} $ on-resistance about a tenth of the 12 kohm leg
xrleg0n leg0n sourcen vss sky130_fd_pr__res_high_po w=1.41 l=25.3 m={copies} $ as xrleg0p
xrleg1p sourcep leg1p vss sky130_fd_pr__res_high_po w=1.41 l=12 m={copies} $ 6 kohm leg, half of leg 0
xswr1 leg1p c1 leg1n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={copies} $ twice xswr0
xrleg1n leg1n sourcen vss sky130_fd_pr__res_high_po w=1.41 l=12 m={copies} $ as xrleg1p
xrleg2p sourcep leg2p vss sky130_fd_pr__res_high_po w=1.41 l=5.4 m={copies} $ 3 kohm leg, a quarter of leg 0
xswr2 leg2p c2 leg2n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m={copies} $ four times xswr0
xrleg2n leg2n sourcen vss sky130_fd_pr__res_high_po w=1.41 l=5.4 m={copies} $ as xrleg2p

* DEGENERATION CAPACITANCE
* Two capacitors in series across the sources, joined by an NMOS switch near ground. The
* joined plates have no DC path other than the switch junctions, which hold them at vss.
xcap0p sourcep cap0p sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m={copies} $ 0.58 pF, 0.29 pF across the sources
xswc0 cap0p c0 cap0n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={copies} $ about 130 ohm, series corner near 4 GHz
xcap0n sourcen cap0n sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m={copies} $ as xcap0p
xcap1p sourcep cap1p sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m={copies} $ twice xcap0p
xswc1 cap1p c1 cap1n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 m={copies} $ twice xswc0
xcap1n sourcen cap1n sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m={copies} $ as xcap1p
xcap2p sourcep cap2p sky130_fd_pr__cap_mim_m3_1 w=34 l=34 m={copies} $ four times xcap0p
xswc2 cap2p c2 cap2n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 m={copies} $ four times xswc0
xcap2n sourcen cap2n sky130_fd_pr__cap_mim_m3_1 w=34 l=34 m={copies} $ as xcap2p

* WIRING
cwsourcep sourcep vss 5f m={copies} $ estimated wire load
cwsourcen sourcen vss 5f m={copies} $ estimated wire load
cwellp sourcep vss 65f m={copies} $ estimated n-well to substrate load, about 270 um2 and 70 um of edge
cwelln sourcen vss 65f m={copies} $ as cwellp
cwoutp outp vss 5f m={copies} $ estimated wire load, inside the block
cwoutn outn vss 5f m={copies} $ estimated wire load, inside the block
cwcmsense cmsense vss 3f m={copies} $ estimated wire load
cwbiasd biasd vss 3f m={copies} $ estimated wire load
cwbias bias vss 12f m={copies} $ estimated wire load, gate line across both tails and the replica tail
cwgatep gatep vss 40f m={copies} $ estimated wire load and bottom plate of xcshiftp
cwgaten gaten vss 40f m={copies} $ as cwgatep
cwellrep sourcerep vss 15f m={copies} $ estimated n-well and wire load of the replica
cwshiftbias shiftbias vss 5f m={copies} $ estimated wire load
cwssense ssense vss 3f m={copies} $ estimated wire load
cwsref sref vss 3f m={copies} $ estimated wire load
.ends
