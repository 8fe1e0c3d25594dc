.subckt tx_phdet dp dn cmp_clk cmp_out vdd vss

* first rc section, 100 k and 2 pf for 200 ns
* xhigh_po at 0.69 um keeps the body clear of the narrow-width current crowding term, 32 um long
xr1p dp mp vss sky130_fd_pr__res_xhigh_po w=0.69 l=32
xr1n dn mn vss sky130_fd_pr__res_xhigh_po w=0.69 l=32
xc1p mp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1n mn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* second rc section, same values
xr2p mp fp vss sky130_fd_pr__res_xhigh_po w=0.69 l=32
xr2n mn fn vss sky130_fd_pr__res_xhigh_po w=0.69 l=32
xc2p fp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2n fn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* strongarm comparator
* tail, on while cmp_clk is high
xmtail tail cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, 8 um2 each for about 1 mv of threshold mismatch, its gate load is nothing beside 2 pf
xmina xa fp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xminb xb fn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cross-coupled pair, long to keep its mismatch small once referred to the input
xmlna oa ob xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlnb ob oa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos pair twice as wide, the kit's pmos threshold spreads almost twice the nmos one
xmlpa oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlpb ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* precharge of outputs and input-pair drains while cmp_clk is low, so no decision carries over
xmpoa oa cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpob ob cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpxa xa cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpxb xb cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, so the comparator sees the same load whatever state the latch holds
xmian sa oa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmiap sa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmibn sb ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmibp sb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* sr latch of two nor gates, sa high sets q, minimum devices with the pmos stacks doubled
xmsna1 qb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsna2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmspa1 spa sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmspa2 qb q spa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmsnb1 q sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsnb2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmspb1 spb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmspb2 q qb spb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* output, drives 100 um of route to the synchroniser
xmon cmp_out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop cmp_out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
* dp and dn run 50 um from the pre-driver output to the filter
cw_dp dp vss 5f
cw_dn dn vss 5f
* filter nodes, 20 um across the capacitor plates
cw_mp mp vss 2f
cw_mn mn vss 2f
cw_fp fp vss 2f
cw_fn fn vss 2f
* comparator and latch nets, 5 um each
cw_tail tail vss 0.5f
cw_xa xa vss 0.5f
cw_xb xb vss 0.5f
cw_oa oa vss 0.5f
cw_ob ob vss 0.5f
cw_sa sa vss 0.5f
cw_sb sb vss 0.5f
cw_q q vss 0.5f
cw_qb qb vss 0.5f
cw_spa spa vss 0.2f
cw_spb spb vss 0.2f
* strobe input from the logic, 100 um
cw_cmp_clk cmp_clk vss 10f
.ends tx_phdet
