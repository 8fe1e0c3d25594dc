.subckt tx_predrv y dp dn vdd vss
* input, kept near 10 fF because y is a weak mux node
xmin yb y vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmip yb y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* split, the pass gate stands in for the inverter delay
xmstn true1 yb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmstp true1 yb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmscn yb vdd comp1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmscp yb vss comp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* second stage, taper of about 3
xm2tn true2 true1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2tp true2 true1 vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
xm2cn comp2 comp1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2cp comp2 comp1 vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58

* cross-coupled pair, one fifth of the stage, pulls the crossings together
xmxtn comp2 true2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmxtp comp2 true2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxcn true2 comp2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmxcp true2 comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* final stage, 90 fF of switch gates, one pe gate and the delay line
* nmos above the usual ratio because a falling output also discharges a pe complement gate,
* which otherwise delays the falling output by about 12 ps at ss and tips the main bridge
xmftn dp true2 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmftp dp true2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmfcn dn comp2 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmfcp dn comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* input net, about 15 um each
cw_yb yb vss 1.5f
* split nets, about 10 um each
cw_true1 true1 vss 1f
cw_comp1 comp1 vss 1f
* stage nets, about 20 um each
cw_true2 true2 vss 2f
cw_comp2 comp2 vss 2f
.ends tx_predrv
