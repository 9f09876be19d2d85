.subckt bbpd a b early vdd vss
* ARBITER
* Cross-coupled NAND gates, the input on the lower series device of each so both sides are alike.
xnta qa qb mida vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gain sets the metastable time
xnba mida a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xnta, input on the lower device
xpaa qa a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-ratio PMOS, the NMOS stack decides
xpqa qa qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpaa
xntb qb qa midb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xnta, mirror side
xnbb midb b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xnba, mirror side
xpbb qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpaa, mirror side
xpqb qb qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpaa, mirror side

* METASTABILITY FILTER
* A grant rises only once qa and qb differ by a PMOS threshold, so the latch never sees a half level.
xpfa granta qa qb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold filter, passes only a clear grant
xnfa granta qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-down, resets the grant
xpfb grantb qb qa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpfa, mirror side
xnfb grantb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnfa, mirror side

* DECISION LATCH
* NOR latch set by granta, reset by grantb. With both inputs low neither grant is up and it holds.
xnsa hold grantb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small NOR latch, loads the filter lightly
xnsb hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnsa
xpsa hold_mid grantb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for the series stack
xpsb hold holdb hold_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xpsa
xnra holdb granta vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnsa, mirror side
xnrb holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnsa, mirror side
xpra holdb_mid granta vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xpsa, mirror side
xprb holdb hold holdb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xpsa, mirror side

* OUTPUT
* The idle twin on hold keeps the latch loads equal.
xnout early holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and a short wire
xpout early holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2 times the NMOS for equal rise and fall
xntwin twin hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle twin of xnout, equal latch loads
xptwin twin hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ idle twin of xpout

* WIRES
* The stack nodes mida, midb, hold_mid and holdb_mid are shared diffusion with no wire.
cwqa qa vss 0.5f $ estimated wire load, 3 um across the latch
cwqb qb vss 0.5f $ estimated wire load, as cwqa
cwgranta granta vss 0.5f $ estimated wire load, 3 um to the NOR latch
cwgrantb grantb vss 0.5f $ estimated wire load, as cwgranta
cwhold hold vss 0.5f $ estimated wire load, 3 um across the NOR latch
cwholdb holdb vss 0.5f $ estimated wire load, as cwhold
cwearly early vss 1f $ estimated wire load, 5 um to the cell edge
cwtwin twin vss 1f $ estimated wire load, as cwearly
.ends bbpd
