.subckt tx_mux4 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 y vdd vss

* latch clocks, three inverters behind the phases, the middle one long for delay
* the latches close about 150 ps (ss) after the gates open, which moves setup margin to hold,
* where lane 3 has ample room. q changes once a 2 ns cycle, before the gate opens, so the
* late close never reaches y
xmck0an ck0_1 pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck0ap ck0_1 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmck0bn ck0_2 ck0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck0bp ck0_2 ck0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmck0cn ck0 ck0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck0cp ck0 ck0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb0an ckb0_1 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb0ap ckb0_1 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb0bn ckb0_2 ckb0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb0bp ckb0_2 ckb0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb0cn ckb0 ckb0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb0cp ckb0 ckb0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmck1an ck1_1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck1ap ck1_1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmck1bn ck1_2 ck1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck1bp ck1_2 ck1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmck1cn ck1 ck1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck1cp ck1 ck1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb1an ckb1_1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb1ap ckb1_1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb1bn ckb1_2 ckb1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb1bp ckb1_2 ckb1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb1cn ckb1 ckb1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb1cp ckb1 ckb1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmck3an ck3_1 pb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck3ap ck3_1 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmck3bn ck3_2 ck3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck3bp ck3_2 ck3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmck3cn ck3 ck3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmck3cp ck3 ck3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb3an ckb3_1 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb3ap ckb3_1 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb3bn ckb3_2 ckb3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb3bp ckb3_2 ckb3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmckb3cn ckb3 ckb3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmckb3cp ckb3 ckb3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* lane 0, driven by q0 with no latch
* the nibble reaches q0 only about 100 ps (ss) before the ph0 gate opens, and a latch in front
* of m0 let r0 settle up to 70 ps after it, so lane 0 crossings moved by up to 100 ps with the
* data. q0 holds from then until the ph1 gate has closed, so this lane needs no retiming, and
* the q0 stage of tx_mux84 is sized like the latch outputs below
* on while ph0 is high and ph1 is low
* the ph1 gate sits on the input side, so m0 already holds the new bit when the ph0 gate opens.
* in the other order each edge also opened the next lane's output gate onto y with a bit three
* ui old on its m node, which moved single crossings by about 30 ps with the data
* pmos at three times the nmos, because a rising y passes the nmos with body effect and the
* rise trailed the fall by about 40 ps at y with 4 um
xmga0n q0 pb1 m0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmga0p q0 p1 m0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmgb0n m0 p0 y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgb0p m0 pb0 y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* lane 1, latch open while ph3 is high
* input stage sized for a short setup
xmli1n1 x1 ck3 li1_sn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli1n2 li1_sn q1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli1p1 x1 ckb3 li1_sp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmli1p2 li1_sp q1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
* output inverter drives y through both gates. at 2 and 4 um y settled so slowly that rising
* crossings trailed falling ones by 28 ps at tt, and single crossings moved 27 ps with the data at ss
xmlo1n r1 x1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlo1p r1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmlf1n1 x1 ckb3 lf1_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf1n2 lf1_sn r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf1p1 x1 ck3 lf1_sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf1p2 lf1_sp r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* on while ph1 is high and ph2 is low
xmga1n r1 pb2 m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmga1p r1 p2 m1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmgb1n m1 p1 y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgb1p m1 pb1 y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* lane 2, latch open while ph0 is high, sizes as lane 1
xmli2n1 x2 ck0 li2_sn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli2n2 li2_sn q2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli2p1 x2 ckb0 li2_sp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmli2p2 li2_sp q2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmlo2n r2 x2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlo2p r2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmlf2n1 x2 ckb0 lf2_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf2n2 lf2_sn r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf2p1 x2 ck0 lf2_sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf2p2 lf2_sp r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* on while ph2 is high and ph3 is low
xmga2n r2 pb3 m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmga2p r2 p3 m2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmgb2n m2 p2 y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgb2p m2 pb2 y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* lane 3, latch open while ph1 is high, sizes as lane 1
xmli3n1 x3 ck1 li3_sn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli3n2 li3_sn q3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmli3p1 x3 ckb1 li3_sp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmli3p2 li3_sp q3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmlo3n r3 x3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlo3p r3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmlf3n1 x3 ckb1 lf3_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf3n2 lf3_sn r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlf3p1 x3 ck1 lf3_sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlf3p2 lf3_sp r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* on while ph3 is high and ph0 is low
xmga3n r3 pb0 m3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmga3p r3 p0 m3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmgb3n m3 p3 y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgb3p m3 pb3 y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads
* lane nets, 5 um each
cw_m0 m0 vss 0.5f
cw_x1 x1 vss 0.5f
cw_r1 r1 vss 0.5f
cw_m1 m1 vss 0.5f
cw_x2 x2 vss 0.5f
cw_r2 r2 vss 0.5f
cw_m2 m2 vss 0.5f
cw_x3 x3 vss 0.5f
cw_r3 r3 vss 0.5f
cw_m3 m3 vss 0.5f
* latch clock nets, 10 um each
cw_ck0_1 ck0_1 vss 0.5f
cw_ck0_2 ck0_2 vss 0.5f
cw_ck0 ck0 vss 1f
cw_ckb0_1 ckb0_1 vss 0.5f
cw_ckb0_2 ckb0_2 vss 0.5f
cw_ckb0 ckb0 vss 1f
cw_ck1_1 ck1_1 vss 0.5f
cw_ck1_2 ck1_2 vss 0.5f
cw_ck1 ck1 vss 1f
cw_ckb1_1 ckb1_1 vss 0.5f
cw_ckb1_2 ckb1_2 vss 0.5f
cw_ckb1 ckb1 vss 1f
cw_ck3_1 ck3_1 vss 0.5f
cw_ck3_2 ck3_2 vss 0.5f
cw_ck3 ck3 vss 1f
cw_ckb3_1 ckb3_1 vss 0.5f
cw_ckb3_2 ckb3_2 vss 0.5f
cw_ckb3 ckb3 vss 1f
.ends tx_mux4
