.subckt tx_driver dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss
* enable complement
xinvn_en enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp_en enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* codes gated by the enable: a nand gives the complement, an inverter the selected level
xnandp_s0 s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandq_s0 s0b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn_s0 s0b s0 s0x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandm_s0 s0x en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn_s0 s0e s0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp_s0 s0e s0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp_s1 s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandq_s1 s1b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn_s1 s1b s1 s1x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandm_s1 s1x en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn_s1 s1e s1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp_s1 s1e s1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp_s2 s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandq_s2 s2b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn_s2 s2b s2 s2x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandm_s2 s2x en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn_s2 s2e s2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp_s2 s2e s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp_i0 i0b i0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandq_i0 i0b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn_i0 i0b i0 i0x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandm_i0 i0x en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn_i0 i0e i0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp_i0 i0e i0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp_i1 i1b i1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandq_i1 i1b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn_i1 i1b i1 i1x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandm_i1 i1x en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn_i1 i1e i1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp_i1 i1e i1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* main top source, 100 uA lvt units at 0.2 V overdrive on vcmfb
xtopm tm gtm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=23 m=23
xtopm0 tm gtm0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=5 m=5
xtopm1 tm gtm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=10 m=10
xtopm2 tm gtm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=20 m=20

* main bottom source, units of the bias reference
xbotm bm gbm vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=23 m=23
xbotm0 bm gbm0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=5 m=5
xbotm1 bm gbm1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=10 m=10
xbotm2 bm gbm2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=20 m=20

* pe slices of 15, 15 and 30 units, each with its own tail and bridge
* the tails collapse to the rails between pulses, so only a selected slice stores charge to dump
xtopp tpe gtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=15 m=15
xtopp0 tpe0 gtp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=15 m=15
xtopp1 tpe1 gtp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=30 m=30
xbotp bpe gbp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=15 m=15
xbotp0 bpe0 gbp0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=15 m=15
xbotp1 bpe1 gbp1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=30 m=30

* off dummies that pair the odd unit of each 15-unit slice in the drawn arrays
xdumtp tpe vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdumtp0 tpe0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdumbp bpe vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdumbp0 bpe0 vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* unselected and disabled pe tails held at the centre tap
* an off lvt source leaks its tail toward vdd, which the next pulse would dump into the pads
xparkt tpe enb vctr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkb bpe enb vctr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkt0 tpe0 i0b vctr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkb0 bpe0 i0b vctr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkt1 tpe1 i1b vctr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkb1 bpe1 i1b vctr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pads rest at vss while disabled
xparkc vctr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source gates follow the enable and the codes, off groups are parked at the rails
* the top selects sit inside the common-mode loop: lvt devices, because a standard pair passing
* vcmfb is nearly off at ss and -40 C and put a pole near 1.3 MHz into the loop
xseltn_tm gtm en vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xseltp_tm gtm enb vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoffp_tm gtm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb_tm gbm en vbn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoffn_tm gbm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseltn_tm0 gtm0 s0e vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xseltp_tm0 gtm0 s0b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffp_tm0 gtm0 s0e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb_tm0 gbm0 s0e vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn_tm0 gbm0 s0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseltn_tm1 gtm1 s1e vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xseltp_tm1 gtm1 s1b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoffp_tm1 gtm1 s1e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb_tm1 gbm1 s1e vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn_tm1 gbm1 s1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseltn_tm2 gtm2 s2e vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xseltp_tm2 gtm2 s2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoffp_tm2 gtm2 s2e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb_tm2 gbm2 s2e vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn_tm2 gbm2 s2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseltn_tp gtp en vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xseltp_tp gtp enb vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoffp_tp gtp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb_tp gbp en vbn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoffn_tp gbp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseltn_tp0 gtp0 i0e vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xseltp_tp0 gtp0 i0b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoffp_tp0 gtp0 i0e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb_tp0 gbp0 i0e vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn_tp0 gbp0 i0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseltn_tp1 gtp1 i1e vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xseltp_tp1 gtp1 i1b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoffp_tp1 gtp1 i1e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb_tp1 gbp1 i1e vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn_tp1 gbp1 i1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* main bridge, pmos bodies on the top node to drop the body effect
xswpp outp dn tm tm sky130_fd_pr__pfet_01v8 w=75 l=0.15 nf=6 ad=10.875 as=14.5 pd=76.95 ps=102.6
xswpn outn dp tm tm sky130_fd_pr__pfet_01v8 w=75 l=0.15 nf=6 ad=10.875 as=14.5 pd=76.95 ps=102.6
xswnp outp dn bm vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xswnn outn dp bm vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* pe bridges, 1 um of pmos and 0.27 um of nmos a unit, all off when idle
xpepp outp pe_pb tpe tpe sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xpepn outn pe_nb tpe tpe sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xpenn outn pe_p bpe vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpenp outp pe_n bpe vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpepp0 outp pe_pb tpe0 tpe0 sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xpepn0 outn pe_nb tpe0 tpe0 sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xpenn0 outn pe_p bpe0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpenp0 outp pe_n bpe0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpepp1 outp pe_pb tpe1 tpe1 sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xpepn1 outn pe_nb tpe1 tpe1 sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xpenn1 outn pe_p bpe1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpenp1 outp pe_n bpe1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* termination, 50 ohm each by the model's total
xtermp outp vctr sky130_fd_pr__res_generic_po w=20 l=20.7
xtermn outn vctr sky130_fd_pr__res_generic_po w=20 l=20.7

* centre-tap capacitor, halves the common-mode impedance at the switching edges
xcmcap vctr vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=12

* nmos gate capacitance on the centre tap, about 80 pF at 0.9 V, drawn under the mim rows
* with the pads alone it holds the common-mode loop's crossover near 4 MHz, below the amplifier's second pole
xcmmos vss vctr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=96 m=96

* hold the switched bottom slice gates
* a bottom tail rising from 0 V couples its triode channel charge into the gate, which rose 64 mV at ff
* behind the 1 um select switch and ran the slice 20 % above its top source for the whole pulse
* the top gates are left bare because their kick works toward the balance
xdecbm gbm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdecbp gbp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
xdecbp0 gbp0 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
xdecbp1 gbp1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

.ends tx_driver
