.subckt tx_bias iref en vbn vdd vss
* enable complement
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, the same unit as every tail
xref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* keeps the pin parasitics off vbn, 0.1 V drop at 100 uA
xriso iref vbn sky130_fd_pr__res_generic_po w=1 l=20

* disabled: vbn to vss, the reference current sunk at about 0.1 V
xoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling against the pe tail turn-on kick
xdec vbn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends tx_bias
