* tail voltages move with the swing code, top down and bottom up
.param top_tail=1.2 top_step=0.02 bottom_tail=0.45 bottom_step=0.01

* |vdsat| 0.5 V on vcmfb = 0.9 V and 0.3 V on vbn = 0.8 V
.model pstandin pmos level=1 vto=-0.4 kp=50u
.model nstandin nmos level=1 vto=0.5 kp=100u

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b pstandin w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nstandin w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8

.subckt tx_bias iref en vbn vdd vss
vbias vbn vss 0.8
.ends tx_bias

.subckt tx_cmfb vctr vcmref vbn en vcmfb vdd vss
vout vcmfb vss 0.9
.ends tx_cmfb

.subckt tx_driver dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss
btop tm vss v = {top_tail} - {top_step} * (v(s0) + 2 * v(s1) + 4 * v(s2)) / v(vdd)
bbottom bm vss v = {bottom_tail} + {bottom_step} * (v(s0) + 2 * v(s1) + 4 * v(s2)) / v(vdd)
rlegp tm outp 50
rlegn outn bm 50
rtap vctr vss 1k
.ends tx_driver

.subckt tx_pad pad vdd vss
cpad pad vss 1p
.ends tx_pad

.subckt trace_long inp inn outp outn
rp inp outp 5
rn inn outn 5
.ends trace_long
