.subckt mux2 d_even d_odd clk q qb vdd vss

* CLOCK PHASES
* clk_t goes through two inverters and clk_b through a pass gate and one inverter, so both
* transmission-gate devices switch together and q and qb leave at the same time.
xclk_n_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light first stage
xclk_n_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the PMOS
xclk_t_p clk_t clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four transmission gates
xclk_t_n clk_t clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the PMOS
xclk_pass_n clk_pass vdd clk vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of the first inverter
xclk_pass_p clk_pass vss clk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of the first inverter
xclk_b_p clk_b clk_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as clk_t
xclk_b_n clk_b clk_pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as clk_t
cwclk_t clk_t vss 2f $ estimated wire load
cwclk_b clk_b vss 2f $ estimated wire load

* DATA BUFFERS
* The q mux takes the data through one inverter and the qb mux through two, so both muxes are
* driven by equal inverters. The data settles half a clock phase before its gate opens.
xeven_b_p even_b d_even vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the NMOS, so q and qb rise as fast as they fall
xeven_b_n even_b d_even vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same in every data buffer
xeven_t_p even_t even_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the NMOS, so q and qb rise as fast as they fall
xeven_t_n even_t even_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same in every data buffer
xodd_b_p odd_b d_odd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the NMOS, so q and qb rise as fast as they fall
xodd_b_n odd_b d_odd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same in every data buffer
xodd_t_p odd_t odd_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the NMOS, so q and qb rise as fast as they fall
xodd_t_n odd_t odd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same in every data buffer

* TRANSMISSION GATES
* NMOS and PMOS are sized for equal on-resistance, so the even and odd delays match.
xq_even_n q_n clk_t even_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to the PMOS in strength
xq_even_p q_n clk_b even_b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS
xq_odd_n q_n clk_b odd_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the even gate
xq_odd_p q_n clk_t odd_b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the even gate
xqb_even_n qb_n clk_t even_t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the q mux
xqb_even_p qb_n clk_b even_t vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the q mux
xqb_odd_n qb_n clk_b odd_t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the q mux
xqb_odd_p qb_n clk_t odd_t vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the q mux

* OUTPUT
xq_p q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one lvstl_drv input inverter
xq_n q q_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the PMOS
xqb_p qb qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as q
xqb_n qb qb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as q
cwq q vss 3f $ estimated wire load
cwqb qb vss 3f $ estimated wire load

.ends mux2
