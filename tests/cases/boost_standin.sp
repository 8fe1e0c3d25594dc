* lane blocks with known rail currents, pad waveforms and tail voltages for the boost deck
* rail currents in mA, pulses at 0.6 ns (rising edge window) and 3.1 ns (falling edge window)
.param idle=4 drv_rise=6 drv_fall=3 kdrv=0.5 pre_rise=2 pre_fall=5 kpre=0.25
* decoupling, package-free parts of each rail
.param c1=50p c2=150p rd=4 cdrv=0 cpre=0
* pads: settled and bump amplitudes of the difference, common-mode bumps, in V
.param held_rise=0.2 held_fall=0.25 bump_rise=0.1 bump_fall=0.2 kboost=0.5
.param cm_rise=0.004 cm_fall=0.006 kcm=0.5
* tails: top margin is gate - tail + 0.4, bottom margin is tail - gate + 0.5, dips in V
.param top_gate=0.9 top_tail=1.1 top_step=0.01 top_dip_rise=0.05 top_dip_fall=0.02 ktop=0.5
.param bottom_gate=0.8 bottom_tail=0.5 bottom_step=0.01 bottom_dip_rise=0.01 bottom_dip_fall=0.03 kbottom=0.5

* |vdsat| is |vgs| - 0.4 V for the pmos and vgs - 0.5 V for the nmos
.model pstandin pmos level=1 vto=-0.4 kp=50u
.model nstandin nmos level=1 vto=0.5 kp=100u

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b pstandin w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b pstandin w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nstandin w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8

.subckt tx_decap vdd vss
c1 vdd vss {c1}
rd vdd mid {rd}
c2 mid vss {c2}
.ends tx_decap

.subckt tx_predrv y dp dn vdd vss
rdp dp 0 1k
rdn dn 0 1k
cpre vdd vss {cpre + 1f}
.ends tx_predrv

* the pulse current code arrives on pe_nb in volts, from the driver stand-in
.subckt tx_pulsegen dp dn d0 d1 d2 pe_en pe_p pe_n pe_pb pe_nb vdd vss
vshape shape 0 pwl(0 0 0.6n 0 0.65n {pre_rise} 0.8n {pre_rise} 0.85n 0
+ 3.1n 0 3.15n {pre_fall} 3.3n {pre_fall} 3.35n 0)
bpre vdd vss i = 1m * v(shape) * (1 + kpre * v(pe_nb))
.ends tx_pulsegen

.subckt tx_bias iref en vbn vdd vss
vbias vbn 0 0.8
.ends tx_bias

.subckt tx_cmfb vctr vcmref vbn en vcmfb vdd vss
vout vcmfb 0 0.9
.ends tx_cmfb

.subckt tx_driver dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss
bcode pe_nb 0 v = (v(i0) + 2 * v(i1)) / vdd
bswing swing 0 v = (v(s0) + 2 * v(s1) + 4 * v(s2)) / vdd
rswing swing 0 1k

* rail current
iidle vdd vss {idle * 1m}
vshape shape 0 pwl(0 0 0.6n 0 0.65n {drv_rise} 0.8n {drv_rise} 0.85n 0
+ 3.1n 0 3.15n {drv_fall} 3.3n {drv_fall} 3.35n 0)
bdrv vdd vss i = 1m * v(shape) * (1 + kdrv * v(pe_nb))
cdrv vdd vss {cdrv + 1f}

* pads
vheld held 0 pwl(0 {-held_fall} 0.6n {-held_fall} 0.7n {held_rise} 3.1n {held_rise} 3.2n {-held_fall})
vbump bump 0 pwl(0 0 0.6n 0 0.7n {bump_rise} 0.9n {bump_rise} 1.3n 0
+ 3.1n 0 3.2n {-bump_fall} 3.4n {-bump_fall} 3.8n 0)
vcm cm 0 pwl(0 0 1n 0 1.1n {cm_rise} 1.3n {cm_rise} 1.4n 0 3.5n 0 3.6n {cm_fall} 3.8n {cm_fall} 3.9n 0)
boutp outp 0 v = 0.9 + v(cm) * (1 + kcm * v(pe_nb)) + (v(held) + v(bump) * (1 + kboost * v(pe_nb))) / 2
boutn outn 0 v = 0.9 + v(cm) * (1 + kcm * v(pe_nb)) - (v(held) + v(bump) * (1 + kboost * v(pe_nb))) / 2
rtap vctr 0 1k

* tails and source gates
vtopdip topdip 0 pwl(0 0 1n 0 1.1n {top_dip_rise} 1.3n {top_dip_rise} 1.4n 0
+ 3.5n 0 3.6n {top_dip_fall} 3.8n {top_dip_fall} 3.9n 0)
vbotdip botdip 0 pwl(0 0 1n 0 1.1n {bottom_dip_rise} 1.3n {bottom_dip_rise} 1.4n 0
+ 3.5n 0 3.6n {bottom_dip_fall} 3.8n {bottom_dip_fall} 3.9n 0)
btm tm 0 v = top_tail + top_step * v(swing) + v(topdip) * (1 + ktop * v(pe_nb))
bbm bm 0 v = bottom_tail - bottom_step * v(swing) - v(botdip) * (1 + kbottom * v(pe_nb))
vgtm gtm 0 {top_gate}
vgbm gbm 0 {bottom_gate}
.ends tx_driver

.subckt tx_pad pad vdd vss
.ends tx_pad

.subckt trace_long inp inn outp outn
rp inp outp 5
rn inn outn 5
.ends trace_long
