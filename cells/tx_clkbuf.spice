.subckt tx_clkbuf ck t0 t1 t2 t3 t4 t5 cko ckob vdd vss

* input stage, drives the trim node
* sets the trim step with the unit capacitor below
xmn_in a ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp_in a ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* trim switches and capacitors, binary weighted
* unit 1 x 1 um mim, switch widths scale with the weight to keep one rc per bit
xms0 a t0 n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xms1 a t1 n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xms2 a t2 n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xms3 a t3 n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xms4 a t4 n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xms5 a t5 n5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
xc0 n0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8
xc4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=16 m=16
xc5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=32 m=32

* restoring stage
xmn_b b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_b b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split into true and complement
* the always-on pass gate stands in for one inverter delay so c and d switch together
xmn_c c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_c c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_d d vdd b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_d d vss b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair pulls the crossing of c and d together
xmn_x1 c d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_x1 c d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_x2 d c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_x2 d c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output stages, equal so the skew stays in the split
* about 30 ff of gates and wire on each output
xmn_o cko c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_o cko c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ob ckob d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ob ckob d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
* trim node runs along the capacitor bank, 40 um
cw_a a vss 4f
cw_b b vss 1f
cw_c c vss 1f
cw_d d vss 1f
cw_n0 n0 vss 0.2f
cw_n1 n1 vss 0.3f
cw_n2 n2 vss 0.5f
cw_n3 n3 vss 1f
cw_n4 n4 vss 1.5f
cw_n5 n5 vss 2f
.ends tx_clkbuf
