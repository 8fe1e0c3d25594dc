.subckt tx_decap vdd vss
* direct mim, about 51 pF, drawn over the mos array
* kept to a quarter of the total, because the bond wires ring with this part undamped
xmim vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28

* damped branch, about 142 pF of nmos gate
* the kit model leaves out the channel resistance of l=10, about 1.5 ohm at tt by hand,
* which adds to the damping in silicon
xmos vss gd vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=180 m=180

* damping resistor, 4.2 ohm by the model, long enough that the head contacts add only about a third
* q stays at 2 or less from about 2.5 to 12 ohm in total, which covers the heads and the corners
xdamp vdd gd sky130_fd_pr__res_generic_po w=23 l=10 m=5
.ends tx_decap
