.subckt sampler inp inn clk q qb vdd vss

* TAIL AND INPUT PAIR
* Keep the tail at 2.5 um a finger. At 3 um a finger the ff model bin stops on a negative pclm.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ switch only, wide so the pair keeps its gate drive
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt at 0.65 V sits near threshold, so width buys current; 3 um2 for about 4.5 mV pair sigma
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to xinp

* REGENERATIVE LATCH
xlatchnp latchp latchn drainp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt so the precharged drains need a smaller drop before regeneration
xlatchnn latchn latchp drainn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlatchnp
xlatchpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the high side, its offset divided by the pair gain
xlatchpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xlatchpp

* PRECHARGE
xprelp latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 ns precharge needs little current, small to spare the tap
xpreln latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xprelp
xpredp drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ resets the pair drains so no decision carries into the next
xpredn drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xpredp

* SR LATCH
* Both latch inputs are high during precharge, so q and qb hold the last decision.
xsetp q latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ skewed up so q starts rising early in the latch swing
xsetn q latchp setmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair of the NAND
xsetfp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xsetp
xsetfn setmid qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsetn
xresetp qb latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the set gate
xresetn qb latchn resetmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set gate
xresetfp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the set gate
xresetfn resetmid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set gate

* WIRING
cwclk clk vss 2f $ estimated wire load
cwlatchp latchp vss 1f $ estimated wire load
cwlatchn latchn vss 1f $ estimated wire load
cwq q vss 2f $ estimated wire load
cwqb qb vss 2f $ estimated wire load
.ends
