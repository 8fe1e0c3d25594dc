mertx pre-emphasis boost at the pads through the long trace, every pulse current

.include channel/trace_long.spice

* swing 3, pulse duration 3, pulse current set in the loop
.param bs0=1 bs1=1 bs2=0 bi0=0 bi1=0 bd0=1 bd1=1 bd2=0

vsup vdd 0 {vdd}
vsupd vddd 0 {vdd}
vgnd vss 0 0

* one rising and one falling pad edge, through a latch output and two series gates
vdata din 0 pulse({vdd} 0 0.5n 100p 100p 2.4n 20n)
rdata din dq 200
xlin dl dq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlip dl dq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1n dl vdd dm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p dl vss dm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2n dm vdd y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p dm vss y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn y vss off vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoffp y vdd off vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
voff off 0 0.9

* reference current and common-mode reference
iiref 0 iref 100u
rref iref 0 1meg
vcm cmsrc 0 0.9
rcm cmsrc vcmref 10k

* static codes
vs0 s0 0 {bs0*vdd}
vs1 s1 0 {bs1*vdd}
vs2 s2 0 {bs2*vdd}
vi0 i0 0 {bi0*vdd}
vi1 i1 0 {bi1*vdd}
vd0 d0 0 {bd0*vdd}
vd1 d1 0 {bd1*vdd}
vd2 d2 0 {bd2*vdd}

* the driver has its own supply, so its current can be read alone
xpre y dp dn vdd vss tx_predrv
xpg dp dn d0 d1 d2 vdd pe_p pe_n pe_pb pe_nb vdd vss tx_pulsegen
xbias iref vdd vbn vdd vss tx_bias
xcmfb vctr vcmref vbn vdd vcmfb vdd vss tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 vdd vbn vcmfb outp outn vctr vddd vss tx_driver
xpadp outp vdd vss tx_pad
xpadn outn vdd vss tx_pad

* long trace and far-end load
xtrace outp outn farp farn trace_long
rfar farp farn 100
cfarp farp 0 200f
cfarn farn 0 200f

.control
* the pad level settles within 1.5 ns of an edge and the far-end reflection
* returns after 30 ns, so each edge gets 2.5 ns
let pe_code = 0
set ripple_max = 0
while pe_code <= 3
  let b0 = pe_code - 2*floor(pe_code/2)
  let b1 = floor(pe_code/2)
  alterparam bi0 = $&b0
  alterparam bi1 = $&b1
  reset
  tran 5p 5.5n 0 10p

  * boost at each edge, the smaller one counts
  let vdiff = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  meas tran peak_rise max vdiff from=0.5n to=2.95n
  meas tran held_rise find vdiff at=2.95n
  meas tran peak_fall min vdiff from=3n to=5.45n
  meas tran held_fall find vdiff at=5.45n
  let boost_rise = 20*log10(peak_rise/held_rise)
  let boost_fall = 20*log10(peak_fall/held_fall)
  let boost = min(boost_rise, boost_fall)
  echo "boost_rise_db_pe$&pe_code = $&boost_rise"
  echo "boost_fall_db_pe$&pe_code = $&boost_fall"
  echo "boost_db_pe$&pe_code = $&boost"

  * common-mode ripple in the 2 ns after each edge
  meas tran cm_hi_rise max vcm from=0.5n to=2.5n
  meas tran cm_lo_rise min vcm from=0.5n to=2.5n
  meas tran cm_hi_fall max vcm from=3n to=5n
  meas tran cm_lo_fall min vcm from=3n to=5n
  let ripple = 1000*max(cm_hi_rise - cm_lo_rise, cm_hi_fall - cm_lo_fall)
  echo "cm_ripple_mvpp_pe$&pe_code = $&ripple"
  if ripple > $ripple_max
    set ripple_max = $&ripple
  end

  * driver supply, idle and the charge each edge adds
  meas tran idle_current avg i(vsupd) from=0.2n to=0.5n
  meas tran edge_charge integ i(vsupd) from=0.5n to=2.95n
  let driver_idle_ma = -1000*idle_current
  let edge_charge_pc = -1e12*(edge_charge - idle_current*2.45e-9)
  echo "driver_idle_ma_pe$&pe_code = $&driver_idle_ma"
  echo "driver_edge_charge_pc_pe$&pe_code = $&edge_charge_pc"

  if pe_code = 0
    set boost_low = $&boost
  end
  if pe_code = 3
    echo "boost_db = $&boost"
    let boost_step = boost - $boost_low
    echo "boost_step_db = $&boost_step"
    let settled_mvpp = 1000*(held_rise - held_fall)
    echo "settled_mvpp = $&settled_mvpp"

    * device stress: pads and tails against the rails at the largest pulse
    meas tran outp_high max v(outp)
    meas tran outn_high max v(outn)
    meas tran outp_low min v(outp)
    meas tran outn_low min v(outn)
    meas tran tail_top_high max v(xdrv.tm)
    meas tran tail_bottom_low min v(xdrv.bm)
    let pad_max_v = max(outp_high, outn_high)
    let pad_min_v = min(outp_low, outn_low)
    echo "pad_max_v = $&pad_max_v"
    echo "pad_min_v = $&pad_min_v"
    echo "tail_top_max_v = $&tail_top_high"
    echo "tail_bottom_min_v = $&tail_bottom_low"
  end
  let pe_code = pe_code + 1
end
echo "cm_ripple_mvpp = $ripple_max"
.endc

.end
