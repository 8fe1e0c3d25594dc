.subckt tx_driver dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss
* legs and pads
rlegp outp vctr 50
rlegn outn vctr 60
cpadp outp vss 100f
cpadn outn vss 220f

* tails of 5 mA/V on vbn and 10 mA/V below 1.5 V on vcmfb, balanced at vcmfb = 1.2 V
btop vdd outp i = 10m * max(1.5 - v(vcmfb), 0)
bbot outn vss i = 5m * v(vbn)
.ends tx_driver

* bias diode, 0.6 V at 100 uA
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rchannel d s 6k
.ends sky130_fd_pr__nfet_01v8
