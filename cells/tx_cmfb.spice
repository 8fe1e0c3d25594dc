.subckt tx_cmfb vctr vcmref vbn en vcmfb vdd vss
* enable complement
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, about 4 uA from vbn
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, low gm sets the loop crossover, long for offset
xinr mir vcmref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinc o1 vctr tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
xldr mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldc o1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage: a wide lvt source to drive the top source gates, and a 600 uA sink from vbn
xout vcmfb o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink vcmfb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6

* two top units as a diode on vcmfb, which sets the second pole and bounds the output
* the sink is three times the diode's nominal current, so a saturated amplifier asks for at most three
* times the nominal top current. At swing 7, 1.71 V and -40 C the top sources sit near triode, and
* vcmfb falls to where the diode carries about twice its nominal current.
xdiode vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=2 m=2

* miller network, zero near 120 kHz at tt
xrz o1 cz sky130_fd_pr__res_generic_po w=0.5 l=260
xcc cz vcmfb sky130_fd_pr__cap_mim_m3_1 w=150 l=160

* disabled: output parked at vdd, which turns every top source off
xoffo o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc vcmfb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wires, about 30 um each
cw_tail tail vss 3f
cw_mir mir vss 3f
cw_o1 o1 vss 3f
cw_cz cz vss 2f
.ends tx_cmfb
