driver, bias and common-mode amplifier into the long trace

.include ../cells/tx_bias.spice
.include ../cells/tx_cmfb.spice
.include ../cells/tx_driver.spice
.include ../cells/tx_pad.spice
.include channel/trace_long.spice
.include wires.spice

* default codes: swing 3, pe_i 1
.param bs0=1 bs1=1 bs2=0 bi0=1 bi1=0

vsup vdd 0 {vdd}
* the driver's own rails, so that its tail currents read from the supplies
vsupd vddd 0 {vdd}
vgndd vssd 0 0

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
* the operating points move the start levels with the series offsets, which alter changes
* without a reset, so the drawn driver is read in once
vdp dpsrc dpoff pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
vdn dnsrc dnoff pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
vpep pepsrc pepoff pwl(0 0 3n 0 3.05n {vdd} 3.25n {vdd} 3.3n 0)
vpepb pepbsrc pepboff pwl(0 {vdd} 3n {vdd} 3.05n 0 3.25n 0 3.3n {vdd})
vdpoff dpoff 0 0
vdnoff dnoff 0 0
vpepoff pepoff 0 0
vpepboff pepboff 0 0
vpen pensrc 0 pwl(0 0 1n 0 1.05n {vdd} 1.25n {vdd} 1.3n 0)
vpenb penbsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.25n 0 1.3n {vdd})
rdp dpsrc dp 200
rdn dnsrc dn 200
rpep pepsrc pe_p 200
rpepb pepbsrc pe_pb 200
rpen pensrc pe_n 200
rpenb penbsrc pe_nb 200

* every block enabled, as the sequencer leaves them once ready
ven en 0 {vdd}

xbias iref en vbn vdd 0 tx_bias
xcmfb vctr vcmref vbn en vcmfb vdd 0 tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vddd vssd tx_driver

* replicas of one top and one bottom source unit, on the sources' own gates and fed the tail voltages
* read from the driver, give the saturation voltage that the drawn units do not name
vrsup rsup 0 {vdd}
vrtop rtop 0 0
vrbot rbot 0 0
xreptop rtop vcmfb rsup rsup sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xrepbot rbot vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpadp outp vdd 0 tx_pad
xpadn outn vdd 0 tx_pad
* wires between blocks
cw_vbn vbn 0 {cw_vbn}
cw_vcmfb vcmfb 0 {cw_vcmfb}
cw_vctr vctr 0 {cw_vctr}
cw_outp outp 0 {cw_outp}
cw_outn outn 0 {cw_outn}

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
let tail_top = v(xdrv.tm)
let tail_bottom = v(xdrv.bm)
alter vrtop dc = $&tail_top
alter vrbot dc = $&tail_bottom
op
let margin_top_default_mv = 1000 * (v(rsup) - v(rtop) - abs(@m.xreptop.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_bottom_default_mv = 1000 * (v(rbot) - abs(@m.xrepbot.msky130_fd_pr__nfet_01v8[vdsat]))
print margin_top_default_mv margin_bottom_default_mv
set margin_top_default = $&margin_top_default_mv
set margin_bottom_default = $&margin_bottom_default_mv
let vsupply = v(vdd)
alter vdpoff dc = -vsupply
alter vdnoff dc = vsupply
op
let vcm_low = (v(outp) + v(outn)) / 2
let vd_low = v(outp) - v(outn)
let vcm_v = ($vcm_high + vcm_low) / 2
let swing_mvpp = 1000 * ($vd_high - vd_low)
print vcm_v swing_mvpp

* swing 7 and pe_i 3, same mismatch sample: the main tails alone with no pulse,
* then with pe_p held on; the tails are the only path between the driver's rails
let vsupply = v(vdd)
alter vs2 dc = vsupply
alter vi1 dc = vsupply
alter vdpoff dc = 0
alter vdnoff dc = 0
op
let main_top = -i(vsupd)
let main_bottom = i(vgndd)
set main_top = $&main_top
set main_bottom = $&main_bottom
let vsupply = v(vdd)
alter vpepoff dc = vsupply
alter vpepboff dc = -vsupply
op
let pe_top = -i(vsupd) - $main_top
let pe_bottom = i(vgndd) - $main_bottom
let main_top_delivery_sw7 = $main_top / 5.8e-3
let main_bottom_delivery_sw7 = $main_bottom / 5.8e-3
let pe_top_delivery_pe3 = pe_top / 6e-3
let pe_bottom_delivery_pe3 = pe_bottom / 6e-3
let main_delivery_sw7 = min(main_top_delivery_sw7, main_bottom_delivery_sw7)
let pe_delivery_pe3 = min(pe_top_delivery_pe3, pe_bottom_delivery_pe3)
let headroom_top_v = v(vdd) - v(outp)
let headroom_bottom_v = v(outn)
print main_delivery_sw7 pe_delivery_pe3 main_top_delivery_sw7 main_bottom_delivery_sw7
print pe_top_delivery_pe3 pe_bottom_delivery_pe3 headroom_top_v headroom_bottom_v

* source margins at swing 7 for the record, then at swing 0, which training picks at every corner
let vsupply = v(vdd)
alter vpepoff dc = 0
alter vpepboff dc = 0
op
let tail_top = v(xdrv.tm)
let tail_bottom = v(xdrv.bm)
alter vrtop dc = $&tail_top
alter vrbot dc = $&tail_bottom
op
let margin_top_sw7_mv = 1000 * (v(rsup) - v(rtop) - abs(@m.xreptop.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_bottom_sw7_mv = 1000 * (v(rbot) - abs(@m.xrepbot.msky130_fd_pr__nfet_01v8[vdsat]))
print margin_top_sw7_mv margin_bottom_sw7_mv
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
op
let tail_top = v(xdrv.tm)
let tail_bottom = v(xdrv.bm)
alter vrtop dc = $&tail_top
alter vrbot dc = $&tail_bottom
op
let margin_top_trained_mv = 1000 * (v(rsup) - v(rtop) - abs(@m.xreptop.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_bottom_trained_mv = 1000 * (v(rbot) - abs(@m.xrepbot.msky130_fd_pr__nfet_01v8[vdsat]))
let source_margin_mv = min(min(margin_top_trained_mv, margin_bottom_trained_mv), min($margin_top_default, $margin_bottom_default))
print margin_top_trained_mv margin_bottom_trained_mv source_margin_mv
.endc
.end
