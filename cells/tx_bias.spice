.subckt tx_bias iref vbn vdd vss
* reference, the same unit as every tail
xref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* keeps the pin parasitics off vbn, 0.1 V drop at 100 uA
xriso iref vbn sky130_fd_pr__res_generic_po w=1 l=20

* decoupling against the pe tail turn-on kick
xdec vbn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends tx_bias
