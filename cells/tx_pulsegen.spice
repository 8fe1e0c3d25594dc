.subckt tx_pulsegen_select a b c sel sel_b vdd vss
xmna sel_b a stack1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnb stack1 b stack2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnc stack2 c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpa sel_b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb sel_b b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpc sel_b c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn sel sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp sel sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select lines, about 40 um each
cw_sel sel vss 4f
cw_sel_b sel_b vss 4f
cw_stack1 stack1 vss 0.1f
cw_stack2 stack2 vss 0.1f
.ends tx_pulsegen_select

.subckt tx_pulsegen_stage edge sel sel_b up out vdd vss
* entry gate, on at the selected code
xmen edge sel out vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmep edge sel_b out vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tristate inverter from the stage above, off at the selected code
* l=0.17 on the data pair sets the code step near 60 ps at tt
xmtn out up stack_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.17 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtns stack_n sel_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtp out up stack_p vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.17 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmtps stack_p sel vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

cw_out out vss 0.5f
cw_stack_n stack_n vss 0.1f
cw_stack_p stack_p vss 0.1f
.ends tx_pulsegen_stage

.subckt tx_pulsegen dp dn d0 d1 d2 pe_en pe_p pe_n pe_pb pe_nb vdd vss
* code complements
xmid0n d0_b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid0p d0_b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmid1n d1_b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid1p d1_b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmid2n d2_b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid2p d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmipe_enn pe_en_b pe_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipe_enp pe_en_b pe_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code decoder
xsel0 d0_b d1_b d2_b sel0 sel0_b vdd vss tx_pulsegen_select
xsel1 d0 d1_b d2_b sel1 sel1_b vdd vss tx_pulsegen_select
xsel2 d0_b d1 d2_b sel2 sel2_b vdd vss tx_pulsegen_select
xsel3 d0 d1 d2_b sel3 sel3_b vdd vss tx_pulsegen_select
xsel4 d0_b d1_b d2 sel4 sel4_b vdd vss tx_pulsegen_select
xsel5 d0 d1_b d2 sel5 sel5_b vdd vss tx_pulsegen_select
xsel6 d0_b d1 d2 sel6 sel6_b vdd vss tx_pulsegen_select
xsel7 d0 d1 d2 sel7 sel7_b vdd vss tx_pulsegen_select

* delay line for tap_p, entered at the selected code
* stage k is entered from dp when k is even and from dn when odd, so tap_p follows dp
xstp7 dn sel7 sel7_b vss p7 vdd vss tx_pulsegen_stage
xstp6 dp sel6 sel6_b p7 p6 vdd vss tx_pulsegen_stage
xstp5 dn sel5 sel5_b p6 p5 vdd vss tx_pulsegen_stage
xstp4 dp sel4 sel4_b p5 p4 vdd vss tx_pulsegen_stage
xstp3 dn sel3 sel3_b p4 p3 vdd vss tx_pulsegen_stage
xstp2 dp sel2 sel2_b p3 p2 vdd vss tx_pulsegen_stage
* stage 1 has a wider entry because it loads the tap driver
xmep1n dn sel1 p1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmep1p dn sel1_b p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtp1n p1 p2 p1_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.17 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtp1ns p1_n sel1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtp1p p1 p2 p1_p vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.17 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmtp1ps p1_p sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* tap driver for codes 1 to 7, code 0 passes the predriver edge straight in
* the code 0 pass is held at 2.75 um, so code 0 ends later and its step to code 1 stays near the
* mean with the wires between blocks (1.49 times the mean at tt with 3 um)
xmep0n dp sel0 tap_p vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xmep0p dp sel0_b tap_p vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmtp0n tap_p p1 tap_p_n vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
xmtp0ns tap_p_n sel0_b vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
xmtp0p tap_p p1 tap_p_p vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.15 ad=2.827 as=2.827 pd=20.08 ps=20.08
xmtp0ps tap_p_p sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.15 ad=2.827 as=2.827 pd=20.08 ps=20.08

* delay line for tap_n, entered at the selected code
* stage k is entered from dn when k is even and from dp when odd, so tap_n follows dn
xstn7 dp sel7 sel7_b vss n7 vdd vss tx_pulsegen_stage
xstn6 dn sel6 sel6_b n7 n6 vdd vss tx_pulsegen_stage
xstn5 dp sel5 sel5_b n6 n5 vdd vss tx_pulsegen_stage
xstn4 dn sel4 sel4_b n5 n4 vdd vss tx_pulsegen_stage
xstn3 dp sel3 sel3_b n4 n3 vdd vss tx_pulsegen_stage
xstn2 dn sel2 sel2_b n3 n2 vdd vss tx_pulsegen_stage
* stage 1 has a wider entry because it loads the tap driver
xmen1n dp sel1 n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmen1p dp sel1_b n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn1n n1 n2 n1_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.17 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtn1ns n1_n sel1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtn1p n1 n2 n1_p vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.17 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmtn1ps n1_p sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* tap driver for codes 1 to 7, code 0 passes the predriver edge straight in, sized as for tap_p
xmen0n dn sel0 tap_n vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xmen0p dn sel0_b tap_n vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmtn0n tap_n n1 tap_n_n vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
xmtn0ns tap_n_n sel0_b vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
xmtn0p tap_n n1 tap_n_p vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.15 ad=2.827 as=2.827 pd=20.08 ps=20.08
xmtn0ps tap_n_p sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.15 ad=2.827 as=2.827 pd=20.08 ps=20.08

* window gates, skewed toward the edge that ends a pulse
* killc drives only the complement pmos pass, which keeps kill light for the shortest code
* killb is weaker than kill so that pe_pb and pe_nb start to rise as pe_p and pe_n start to fall,
* because the pmos switches lose current within the first 0.1 V of their gate swing
xmkill_pn0 kill_p tap_n kill_p_s vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmkill_pn1 kill_p_s pe_en vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmkill_pp0 kill_p tap_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmkill_pp1 kill_p pe_en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmkillc_pn0 killc_p tap_n killc_p_s vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmkillc_pn1 killc_p_s pe_en vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmkillc_pp0 killc_p tap_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkillc_pp1 killc_p pe_en vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkillb_pn0 killb_p tap_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkillb_pn1 killb_p pe_en_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkillb_pp0 killb_p tap_p killb_p_s vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmkillb_pp1 killb_p_s pe_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmkill_nn0 kill_n tap_p kill_n_s vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmkill_nn1 kill_n_s pe_en vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmkill_np0 kill_n tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmkill_np1 kill_n pe_en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmkillc_nn0 killc_n tap_p killc_n_s vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmkillc_nn1 killc_n_s pe_en vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmkillc_np0 killc_n tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkillc_np1 killc_n pe_en vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkillb_nn0 killb_n tap_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkillb_nn1 killb_n pe_en_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkillb_np0 killb_n tap_n killb_n_s vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmkillb_np1 killb_n_s pe_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* pulse gates, open between pulses so the predriver edge starts the pulse
* true outputs drive about 20 fF of nmos switch gate, complements about 55 fF of pmos gate
* the complement nmos passes are narrow on purpose: the pmos switches reach full current early in
* their gate swing, so pe_pb and pe_nb must trail pe_p and pe_n by a few ps to keep the pads' common
* mode flat
xmpasspn dp killb_p pe_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpasspp dp kill_p pe_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmendp pe_p kill_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpassbpn dn killb_p pe_pb vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmpassbpp dn killc_p pe_pb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmendbp pe_pb killb_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpassnn dn killb_n pe_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpassnp dn kill_n pe_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmendn pe_n kill_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpassbnn dp killb_n pe_nb vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmpassbnp dp killc_n pe_nb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmendbn pe_nb killb_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* code nets, about 60 um each
cw_d0_b d0_b vss 6f
cw_d1_b d1_b vss 6f
cw_d2_b d2_b vss 6f
cw_pe_en_b pe_en_b vss 6f
* delay line nets, about 5 um each
cw_p1 p1 vss 0.5f
cw_p2 p2 vss 0.5f
cw_p3 p3 vss 0.5f
cw_p4 p4 vss 0.5f
cw_p5 p5 vss 0.5f
cw_p6 p6 vss 0.5f
cw_p7 p7 vss 0.5f
cw_p1_n p1_n vss 0.1f
cw_p1_p p1_p vss 0.1f
cw_n1 n1 vss 0.5f
cw_n2 n2 vss 0.5f
cw_n3 n3 vss 0.5f
cw_n4 n4 vss 0.5f
cw_n5 n5 vss 0.5f
cw_n6 n6 vss 0.5f
cw_n7 n7 vss 0.5f
cw_n1_n n1_n vss 0.1f
cw_n1_p n1_p vss 0.1f
* tap nets, about 12 um each
cw_tap_p tap_p vss 1.2f
cw_tap_p_n tap_p_n vss 0.1f
cw_tap_p_p tap_p_p vss 0.1f
cw_tap_n tap_n vss 1.2f
cw_tap_n_n tap_n_n vss 0.1f
cw_tap_n_p tap_n_p vss 0.1f
* window gate outputs, about 30 um each
cw_kill_p kill_p vss 3f
cw_killc_p killc_p vss 3f
cw_killb_p killb_p vss 3f
cw_kill_n kill_n vss 3f
cw_killc_n killc_n vss 3f
cw_killb_n killb_n vss 3f
* gate stacks, about 1 um each
cw_kill_p_s kill_p_s vss 0.1f
cw_killc_p_s killc_p_s vss 0.1f
cw_killb_p_s killb_p_s vss 0.1f
cw_kill_n_s kill_n_s vss 0.1f
cw_killc_n_s killc_n_s vss 0.1f
cw_killb_n_s killb_n_s vss 0.1f
.ends tx_pulsegen
