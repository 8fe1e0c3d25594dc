.subckt tx_mux84 b0 b1 b2 b3 b4 b5 b6 b7 clk250 q0 q1 q2 q3 vdd vss

* select, s and sb with equal depth, the always-on pass gate standing in for one inverter
* every nmos in this cell is lvt, which keeps q inside 300 ps of clk250 at ss behind the
* heavily loaded clk250 buffer
xmckbn ckb clk250 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmckbp ckb clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmckdn clk250 vdd ckd vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmckdp clk250 vss ckd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsn s ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp s ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsbn sb ckd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsbp sb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the latch opens together with the mux leaving it, and its new bit needs two more stages to
* reach the mux, so q never shows b4..b7 of the next byte

* lane 0
xmli0n1 x0 sb li0_sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmli0n2 li0_sn b4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmli0p1 x0 s li0_sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli0p2 li0_sp b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmlo0n l0 x0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlo0p l0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf0n1 x0 s lf0_sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf0n2 lf0_sn l0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf0p1 x0 sb lf0_sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf0p2 lf0_sp l0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* mux stages twice the other lanes', for the larger output stage
xmma0n1 m0 sb ma0_sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmma0n2 ma0_sn b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmma0p1 m0 s ma0_sp vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmma0p2 ma0_sp b0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmml0n1 m0 s ml0_sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmml0n2 ml0_sn l0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmml0p1 m0 sb ml0_sp vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmml0p2 ml0_sp l0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* output drives 100 um of route and, through two gates, y. sized like the tx_mux4 latch outputs
* so lane 0 crossings match the other lanes
xmq0n q0 m0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmq0p q0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* lane 1
xmli1n1 x1 sb li1_sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmli1n2 li1_sn b5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmli1p1 x1 s li1_sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli1p2 li1_sp b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmlo1n l1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlo1p l1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf1n1 x1 s lf1_sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf1n2 lf1_sn l1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf1p1 x1 sb lf1_sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf1p2 lf1_sp l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmma1n1 m1 sb ma1_sn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmma1n2 ma1_sn b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmma1p1 m1 s ma1_sp vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmma1p2 ma1_sp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmml1n1 m1 s ml1_sn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmml1n2 ml1_sn l1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmml1p1 m1 sb ml1_sp vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmml1p2 ml1_sp l1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
* output drives 100 um of route and the retiming latch
xmq1n q1 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmq1p q1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* lane 2
xmli2n1 x2 sb li2_sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmli2n2 li2_sn b6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmli2p1 x2 s li2_sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli2p2 li2_sp b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmlo2n l2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlo2p l2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf2n1 x2 s lf2_sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf2n2 lf2_sn l2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf2p1 x2 sb lf2_sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf2p2 lf2_sp l2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmma2n1 m2 sb ma2_sn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmma2n2 ma2_sn b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmma2p1 m2 s ma2_sp vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmma2p2 ma2_sp b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmml2n1 m2 s ml2_sn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmml2n2 ml2_sn l2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmml2p1 m2 sb ml2_sp vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmml2p2 ml2_sp l2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmq2n q2 m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmq2p q2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* lane 3
xmli3n1 x3 sb li3_sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmli3n2 li3_sn b7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmli3p1 x3 s li3_sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli3p2 li3_sp b7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmlo3n l3 x3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlo3p l3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf3n1 x3 s lf3_sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf3n2 lf3_sn l3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf3p1 x3 sb lf3_sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf3p2 lf3_sp l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmma3n1 m3 sb ma3_sn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmma3n2 ma3_sn b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmma3p1 m3 s ma3_sp vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmma3p2 ma3_sp b3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmml3n1 m3 s ml3_sn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmml3n2 ml3_sn l3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmml3p1 m3 sb ml3_sp vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmml3p2 ml3_sp l3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
xmq3n q3 m3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmq3p q3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire loads
* select nets run along all four lanes, 60 um
cw_s s vss 6f
cw_sb sb vss 6f
* select stage inputs, 5 um
cw_ckb ckb vss 0.5f
cw_ckd ckd vss 0.5f
* lane nets, 5 um each
cw_x0 x0 vss 0.5f
cw_l0 l0 vss 0.5f
cw_m0 m0 vss 0.5f
cw_x1 x1 vss 0.5f
cw_l1 l1 vss 0.5f
cw_m1 m1 vss 0.5f
cw_x2 x2 vss 0.5f
cw_l2 l2 vss 0.5f
cw_m2 m2 vss 0.5f
cw_x3 x3 vss 0.5f
cw_l3 l3 vss 0.5f
cw_m3 m3 vss 0.5f
.ends tx_mux84
