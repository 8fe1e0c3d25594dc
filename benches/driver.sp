driver, bias and common-mode amplifier into the long trace

.include ../cells/tx_bias.spice
.include ../cells/tx_cmfb.spice
.include ../cells/tx_driver.spice
.include ../cells/tx_pad.spice
.include channel/trace_long.spice

* default codes: swing 3, pe_i 1
.param bs0=1 bs1=1 bs2=0 bi0=1 bi1=0 pestat=0 dhi=1

vsup vdd 0 {vdd}

* reference current and common-mode reference
iiref 0 iref 100u
rref iref 0 1meg
vref cmsrc 0 0.9
rcmref cmsrc vcmref 10k

* static codes
vs0 s0 0 {bs0*vdd}
vs1 s1 0 {bs1*vdd}
vs2 s2 0 {bs2*vdd}
vi0 i0 0 {bi0*vdd}
vi1 i1 0 {bi1*vdd}

* data falls at 1 ns and rises at 3 ns, a 250 ps pulse on each transition
* dhi=0 starts with data low for the settled swing
* pestat holds pe_p on from the start for the delivery check
vdp dpsrc 0 pwl(0 {dhi*vdd} 1n {dhi*vdd} 1.05n 0 3n 0 3.05n {vdd})
vdn dnsrc 0 pwl(0 {vdd-dhi*vdd} 1n {vdd-dhi*vdd} 1.05n {vdd} 3n {vdd} 3.05n 0)
vpep pepsrc 0 pwl(0 {pestat*vdd} 3n {pestat*vdd} 3.05n {vdd} 3.25n {vdd} 3.3n {pestat*vdd})
vpepb pepbsrc 0 pwl(0 {vdd-pestat*vdd} 3n {vdd-pestat*vdd} 3.05n 0 3.25n 0 3.3n {vdd-pestat*vdd})
vpen pensrc 0 pwl(0 0 1n 0 1.05n {vdd} 1.25n {vdd} 1.3n 0)
vpenb penbsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.25n 0 1.3n {vdd})
rdp dpsrc dp 200
rdn dnsrc dn 200
rpep pepsrc pe_p 200
rpepb pepbsrc pe_pb 200
rpen pensrc pe_n 200
rpenb penbsrc pe_nb 200

xbias iref vbn vdd 0 tx_bias
xcmfb vctr vcmref vbn vcmfb vdd 0 tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 vbn vcmfb outp outn vctr vdd 0 tx_driver
xpadp outp vdd 0 tx_pad
xpadn outn vdd 0 tx_pad

* long trace and far-end load
xtrace outp outn farp farn trace_long
rfar farp farn 100
cfarp farp 0 200f
cfarn farn 0 200f

.control
* ripple at both edges, default codes
* the far-end reflection returns after 30 ns, outside both windows
tran 5p 5n 0 10p
let vcm = (v(outp) + v(outn)) / 2
meas tran cm_max_fall max vcm from=1n to=3n
meas tran cm_min_fall min vcm from=1n to=3n
meas tran cm_max_rise max vcm from=3n to=5n
meas tran cm_min_rise min vcm from=3n to=5n
let cm_ripple_mvpp = 1000 * max(cm_max_fall - cm_min_fall, cm_max_rise - cm_min_rise)
print cm_ripple_mvpp

* settled common mode and swing from the operating points with data high and low
op
let vcm_high = (v(outp) + v(outn)) / 2
let vd_high = v(outp) - v(outn)
set vcm_high = $&vcm_high
set vd_high = $&vd_high
alterparam dhi=0
reset
op
let vcm_low = (v(outp) + v(outn)) / 2
let vd_low = v(outp) - v(outn)
let vcm_v = ($vcm_high + vcm_low) / 2
let swing_mvpp = 1000 * ($vd_high - vd_low)
print vcm_v swing_mvpp

* swing 7 and pe_i 3 with pe_p held on, same mismatch sample
alterparam bs0=1
alterparam bs1=1
alterparam bs2=1
alterparam bi0=1
alterparam bi1=1
alterparam pestat=1
alterparam dhi=1
reset
op
let main_top = @m.xdrv.xswpp.msky130_fd_pr__pfet_01v8[id] + @m.xdrv.xswpn.msky130_fd_pr__pfet_01v8[id]
let main_bottom = @m.xdrv.xswnp.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xswnn.msky130_fd_pr__nfet_01v8[id]
let pe_top_base = @m.xdrv.xpepp.msky130_fd_pr__pfet_01v8[id] + @m.xdrv.xpepn.msky130_fd_pr__pfet_01v8[id]
let pe_top_slices = @m.xdrv.xpepp0.msky130_fd_pr__pfet_01v8[id] + @m.xdrv.xpepp1.msky130_fd_pr__pfet_01v8[id]
let pe_top = pe_top_base + pe_top_slices + @m.xdrv.xpepn0.msky130_fd_pr__pfet_01v8[id] + @m.xdrv.xpepn1.msky130_fd_pr__pfet_01v8[id]
let pe_bottom_base = @m.xdrv.xpenp.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xpenn.msky130_fd_pr__nfet_01v8[id]
let pe_bottom_slices = @m.xdrv.xpenp0.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xpenp1.msky130_fd_pr__nfet_01v8[id]
let pe_bottom = pe_bottom_base + pe_bottom_slices + @m.xdrv.xpenn0.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xpenn1.msky130_fd_pr__nfet_01v8[id]
let main_top_delivery_sw7 = main_top / 5.8e-3
let main_bottom_delivery_sw7 = main_bottom / 5.8e-3
let pe_top_delivery_pe3 = pe_top / 6e-3
let pe_bottom_delivery_pe3 = pe_bottom / 6e-3
let main_delivery_sw7 = min(main_top_delivery_sw7, main_bottom_delivery_sw7)
let pe_delivery_pe3 = min(pe_top_delivery_pe3, pe_bottom_delivery_pe3)
let headroom_top_v = v(vdd) - v(outp)
let headroom_bottom_v = v(outn)
print main_delivery_sw7 pe_delivery_pe3 main_top_delivery_sw7 main_bottom_delivery_sw7
print pe_top_delivery_pe3 pe_bottom_delivery_pe3 headroom_top_v headroom_bottom_v
.endc
.end
