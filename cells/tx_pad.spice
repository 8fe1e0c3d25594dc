.subckt tx_pad pad vdd vss
* esd diodes, 2 um by 25 um strips
xesdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=54
xesdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=54

* pad plate, trimmed for 200 fF at 0.9 V
xplate pad vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
.ends tx_pad
