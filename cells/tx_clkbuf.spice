.subckt tx_clkbuf ck t0 t1 t2 t3 t4 t5 cko ckob vdd vss

* input stage, drives the trim node
* sets the trim step with the unit capacitor below, pull-up sized for equal steps on both edges
xmn_in a ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp_in a ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* trim switches and capacitors, binary weighted
* nmos gate capacitors rather than mim, because their threshold and oxide track the driver and keep
* the step within 1.4 to 3.5 ps over corners, where mim spreads about 50 % on its own
* unit 0.42 x 0.35 um gives about 2.2 ps at tt, switch width scales with the weight
* mult repeats m because the kit scales mismatch by mult alone, and a bank of m units
* would otherwise carry the mismatch of a single one
xms0 a t0 n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
xms1 a t1 n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xms2 a t2 n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xms3 a t3 n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xms4 a t4 n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xms5 a t5 n5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xc0 vss n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 mult=1
xc1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
xc2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
xc3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8
xc4 vss n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16
xc5 vss n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32

* restoring stage
* threshold set for equal rise and fall delay at code 32
xmn_b b a vss vss sky130_fd_pr__nfet_01v8 w=1.74 l=0.15 ad=0.505 as=0.505 pd=4.06 ps=4.06
xmp_b b a vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* split into true and complement
* the always-on pass gate stands in for one inverter delay so c and d switch together
xmn_c c b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmp_c c b vdd vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.15 ad=1.934 as=1.934 pd=13.92 ps=13.92
xmn_d d vdd b vss sky130_fd_pr__nfet_01v8 w=3.27 l=0.15 ad=0.948 as=0.948 pd=7.12 ps=7.12
xmp_d d vss b vdd sky130_fd_pr__pfet_01v8 w=6.54 l=0.15 ad=1.897 as=1.897 pd=13.66 ps=13.66

* cross-coupled pair pulls the crossing of c and d together
xmn_x1 c d vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.238 as=0.238 pd=2.22 ps=2.22
xmp_x1 c d vdd vdd sky130_fd_pr__pfet_01v8 w=1.64 l=0.15 ad=0.476 as=0.476 pd=3.86 ps=3.86
xmn_x2 d c vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.238 as=0.238 pd=2.22 ps=2.22
xmp_x2 d c vdd vdd sky130_fd_pr__pfet_01v8 w=1.64 l=0.15 ad=0.476 as=0.476 pd=3.86 ps=3.86

* output stages, equal so the skew stays in the split
* sized for the clk250 load of about 90 ff (gearbox clock pins, 8:4 mux, wire) so the clk250
* buffer stays within about 50 ps of the phase buffers with their 20 ff
xmn_o cko c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o cko c vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_ob ckob d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ob ckob d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
* trim node runs along the capacitor bank, 40 um
cw_a a vss 4f
cw_b b vss 1f
cw_c c vss 1f
cw_d d vss 1f
* capacitor plates, 0.5 um of strap a unit
cw_n0 n0 vss 0.05f
cw_n1 n1 vss 0.1f
cw_n2 n2 vss 0.2f
cw_n3 n3 vss 0.4f
cw_n4 n4 vss 0.8f
cw_n5 n5 vss 1.6f
.ends tx_clkbuf
