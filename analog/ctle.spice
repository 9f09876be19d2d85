.subckt ctle inp vref c0 c1 c2 outp outn vdd vss

* BIAS
* The reference current is set across an NMOS diode rather than the PMOS one, so the
* output common mode moves about half as much over the corners.
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=1.41 l=113 $ about 26 kohm for 40 uA, same width as the loads so the ratio tracks
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a steady gate voltage
xnmir bias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xnref
xpref bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one tail finger, so the tails carry 20 times its current

* TAILS
* The input pair leaves about 0.25 V across the tails at ss_cold, so they run near 0.2 V of overdrive.
xtailp sourcep bias vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 0.65 mA, wide for headroom
xtailn sourcen bias vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ matched to xtailp

* INPUT PAIR
xinp outn inp sourcep vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ l=0.25 keeps its output resistance well above the load
xinn outp vref sourcen vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matched to xinp

* LOADS
xloadp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm, 0.65 V at 0.65 mA
xloadn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ matched to xloadp

* DEGENERATION RESISTANCE
* Each leg is split around its switch, so the switch sits at the differential midpoint.
* A leg is switched out when its code bit is high, which raises the resistance.
xrdeg sourcep sourcen vss sky130_fd_pr__res_high_po w=1.41 l=3.8 $ 1.2 kohm sets the DC gain of 1.2 at code 7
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
cwoutp outp vss 5f $ estimated wire load, inside the block
cwoutn outn vss 5f $ estimated wire load, inside the block
.ends
