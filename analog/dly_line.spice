.subckt dly_line in t0 t1 t2 t3 t4 t5 t6 tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd vss
* INPUT BUFFER
* Segment 1 is driven by a restorer-sized stage like segments 2 and 3, so the strobe receiver's edge rate does not change its delay.
xnin0 inbuf in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as a segment's restorer
xpin0 inbuf in vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94 $ as the restorer's PMOS
xnin1 s0 inbuf vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ same as a segment's driver
xpin1 s0 inbuf vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.15 nf=6 ad=3.828 as=5.104 pd=28.14 ps=37.52 $ 2.2 times the NMOS for equal rise and fall

* SEGMENT 1
xna1 xa1 s0 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ one MIM step near 3.6 ps at ss
xpa1 xa1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnb1 xb1 xa1 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpb1 xb1 xa1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnc1 xc1 xb1 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpc1 xc1 xb1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnd1 xd1 xc1 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpd1 xd1 xc1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnr1 y1 xd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two thirds of the driver, so y keeps pace with s
xpr1 y1 xd1 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94 $ 2.6 times the NMOS, balances the segment's fall against its rise over the corners
xns1 s1 y1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ drives the next segment's first bank inverter at a fan-out near one
xps1 s1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.15 nf=6 ad=3.828 as=5.104 pd=28.14 ps=37.52 $ 2.2 times the NMOS for equal rise and fall
* Every bank holds 32 units. Bit 0 is on A with an idle twin on B, bit 1 is on C and D.
* An idle unit still hangs its switch's drain junction and overlap (about 0.5 fF) in series with the MIM,
* so one step is the MIM less that. A wider switch would shrink the step and add to the code 0 delay.
xca10 xa1 bottoma10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kit minimum MIM, 2 um square
xsa10 bottoma10 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xca12 xa1 bottoma12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank a, kit minimum MIM
xsa12 bottoma12 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xca13 xa1 bottoma13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank a, kit minimum MIM
xsa13 bottoma13 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xca14 xa1 bottoma14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank a, kit minimum MIM
xsa14 bottoma14 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xca15 xa1 bottoma15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank a, kit minimum MIM
xsa15 bottoma15 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xca16 xa1 bottoma16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank a, kit minimum MIM
xsa16 bottoma16 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcb10 xb1 bottomb10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 0 unit on bank b, kit minimum MIM
xsb10 bottomb10 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle twin, keeps bank loads equal
xcb12 xb1 bottomb12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank b, kit minimum MIM
xsb12 bottomb12 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcb13 xb1 bottomb13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank b, kit minimum MIM
xsb13 bottomb13 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcb14 xb1 bottomb14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank b, kit minimum MIM
xsb14 bottomb14 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcb15 xb1 bottomb15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank b, kit minimum MIM
xsb15 bottomb15 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcb16 xb1 bottomb16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank b, kit minimum MIM
xsb16 bottomb16 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcc11 xc1 bottomc11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 1 unit on bank c, kit minimum MIM
xsc11 bottomc11 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcc12 xc1 bottomc12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank c, kit minimum MIM
xsc12 bottomc12 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcc13 xc1 bottomc13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank c, kit minimum MIM
xsc13 bottomc13 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcc14 xc1 bottomc14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank c, kit minimum MIM
xsc14 bottomc14 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcc15 xc1 bottomc15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank c, kit minimum MIM
xsc15 bottomc15 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcc16 xc1 bottomc16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank c, kit minimum MIM
xsc16 bottomc16 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcd11 xd1 bottomd11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 1 unit on bank d, kit minimum MIM
xsd11 bottomd11 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcd12 xd1 bottomd12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank d, kit minimum MIM
xsd12 bottomd12 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcd13 xd1 bottomd13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank d, kit minimum MIM
xsd13 bottomd13 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcd14 xd1 bottomd14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank d, kit minimum MIM
xsd14 bottomd14 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcd15 xd1 bottomd15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank d, kit minimum MIM
xsd15 bottomd15 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcd16 xd1 bottomd16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank d, kit minimum MIM
xsd16 bottomd16 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step

* SEGMENT 2
xna2 xa2 s1 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ one MIM step near 3.6 ps at ss
xpa2 xa2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnb2 xb2 xa2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpb2 xb2 xa2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnc2 xc2 xb2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpc2 xc2 xb2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnd2 xd2 xc2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpd2 xd2 xc2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnr2 y2 xd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two thirds of the driver, so y keeps pace with s
xpr2 y2 xd2 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94 $ 2.6 times the NMOS, balances the segment's fall against its rise over the corners
xns2 s2 y2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ drives the next segment's first bank inverter at a fan-out near one
xps2 s2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.15 nf=6 ad=3.828 as=5.104 pd=28.14 ps=37.52 $ 2.2 times the NMOS for equal rise and fall
* Every bank holds 32 units. Bit 0 is on A with an idle twin on B, bit 1 is on C and D.
xca20 xa2 bottoma20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kit minimum MIM, 2 um square
xsa20 bottoma20 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xca22 xa2 bottoma22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank a, kit minimum MIM
xsa22 bottoma22 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xca23 xa2 bottoma23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank a, kit minimum MIM
xsa23 bottoma23 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xca24 xa2 bottoma24 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank a, kit minimum MIM
xsa24 bottoma24 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xca25 xa2 bottoma25 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank a, kit minimum MIM
xsa25 bottoma25 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xca26 xa2 bottoma26 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank a, kit minimum MIM
xsa26 bottoma26 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcb20 xb2 bottomb20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 0 unit on bank b, kit minimum MIM
xsb20 bottomb20 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle twin, keeps bank loads equal
xcb22 xb2 bottomb22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank b, kit minimum MIM
xsb22 bottomb22 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcb23 xb2 bottomb23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank b, kit minimum MIM
xsb23 bottomb23 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcb24 xb2 bottomb24 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank b, kit minimum MIM
xsb24 bottomb24 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcb25 xb2 bottomb25 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank b, kit minimum MIM
xsb25 bottomb25 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcb26 xb2 bottomb26 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank b, kit minimum MIM
xsb26 bottomb26 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcc21 xc2 bottomc21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 1 unit on bank c, kit minimum MIM
xsc21 bottomc21 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcc22 xc2 bottomc22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank c, kit minimum MIM
xsc22 bottomc22 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcc23 xc2 bottomc23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank c, kit minimum MIM
xsc23 bottomc23 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcc24 xc2 bottomc24 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank c, kit minimum MIM
xsc24 bottomc24 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcc25 xc2 bottomc25 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank c, kit minimum MIM
xsc25 bottomc25 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcc26 xc2 bottomc26 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank c, kit minimum MIM
xsc26 bottomc26 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcd21 xd2 bottomd21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 1 unit on bank d, kit minimum MIM
xsd21 bottomd21 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcd22 xd2 bottomd22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank d, kit minimum MIM
xsd22 bottomd22 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcd23 xd2 bottomd23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank d, kit minimum MIM
xsd23 bottomd23 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcd24 xd2 bottomd24 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank d, kit minimum MIM
xsd24 bottomd24 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcd25 xd2 bottomd25 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank d, kit minimum MIM
xsd25 bottomd25 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcd26 xd2 bottomd26 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank d, kit minimum MIM
xsd26 bottomd26 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step

* SEGMENT 3
xna3 xa3 s2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ one MIM step near 3.6 ps at ss
xpa3 xa3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnb3 xb3 xa3 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpb3 xb3 xa3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnc3 xc3 xb3 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpc3 xc3 xb3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnd3 xd3 xc3 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ as xna1
xpd3 xd3 xc3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
xnr3 y3 xd3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two thirds of the driver, so y keeps pace with s
xpr3 y3 xd3 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94 $ 2.6 times the NMOS, balances the segment's fall against its rise over the corners
xns3 s3 y3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ drives the next segment's first bank inverter at a fan-out near one
xps3 s3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.15 nf=6 ad=3.828 as=5.104 pd=28.14 ps=37.52 $ 2.2 times the NMOS for equal rise and fall
* Every bank holds 32 units. Bit 0 is on A with an idle twin on B, bit 1 is on C and D.
xca30 xa3 bottoma30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kit minimum MIM, 2 um square
xsa30 bottoma30 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xca32 xa3 bottoma32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank a, kit minimum MIM
xsa32 bottoma32 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xca33 xa3 bottoma33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank a, kit minimum MIM
xsa33 bottoma33 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xca34 xa3 bottoma34 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank a, kit minimum MIM
xsa34 bottoma34 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xca35 xa3 bottoma35 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank a, kit minimum MIM
xsa35 bottoma35 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xca36 xa3 bottoma36 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank a, kit minimum MIM
xsa36 bottoma36 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcb30 xb3 bottomb30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 0 unit on bank b, kit minimum MIM
xsb30 bottomb30 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle twin, keeps bank loads equal
xcb32 xb3 bottomb32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank b, kit minimum MIM
xsb32 bottomb32 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcb33 xb3 bottomb33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank b, kit minimum MIM
xsb33 bottomb33 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcb34 xb3 bottomb34 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank b, kit minimum MIM
xsb34 bottomb34 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcb35 xb3 bottomb35 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank b, kit minimum MIM
xsb35 bottomb35 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcb36 xb3 bottomb36 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank b, kit minimum MIM
xsb36 bottomb36 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcc31 xc3 bottomc31 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 1 unit on bank c, kit minimum MIM
xsc31 bottomc31 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcc32 xc3 bottomc32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank c, kit minimum MIM
xsc32 bottomc32 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcc33 xc3 bottomc33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank c, kit minimum MIM
xsc33 bottomc33 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcc34 xc3 bottomc34 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank c, kit minimum MIM
xsc34 bottomc34 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcc35 xc3 bottomc35 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank c, kit minimum MIM
xsc35 bottomc35 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcc36 xc3 bottomc36 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank c, kit minimum MIM
xsc36 bottomc36 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step
xcd31 xd3 bottomd31 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 1 unit on bank d, kit minimum MIM
xsd31 bottomd31 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcd32 xd3 bottomd32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2 unit on bank d, kit minimum MIM
xsd32 bottomd32 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its idle junction sets the step
xcd33 xd3 bottomd33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ bit 3 unit on bank d, kit minimum MIM
xsd33 bottomd33 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its idle junction sets the step
xcd34 xd3 bottomd34 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ bit 4 unit on bank d, kit minimum MIM
xsd34 bottomd34 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its idle junction sets the step
xcd35 xd3 bottomd35 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ bit 5 unit on bank d, kit minimum MIM
xsd35 bottomd35 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its idle junction sets the step
xcd36 xd3 bottomd36 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ bit 6 unit on bank d, kit minimum MIM
xsd36 bottomd36 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its idle junction sets the step

* TAP BUFFERS
xtap0 s0 tap0 tap0b vdd vss dly_tapbuf
xtap1 s1 tap1 tap1b vdd vss dly_tapbuf
xtap2 s2 tap2 tap2b vdd vss dly_tapbuf
xtap3 s3 tap3 tap3b vdd vss dly_tapbuf
* segment 3 sees the same load as segments 1 and 2
xndummy dummy s3 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ copy of a segment's first driver
xpdummy dummy s3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall

.ends dly_line
