mertx pre-emphasis boost at the pads through the long trace, every pulse current, with the package

.include channel/trace_long.spice
.include wires.spice

* swing 3, pulse duration 3, pulse current set in the loop, single edges unless prbs is 1
.param bs0=1 bs1=1 bs2=0 bi0=0 bi1=0 bd0=1 bd1=1 bd2=0 prbs=0

* board supplies, each pin through its bond wire and lead
* the driver rail feeds the driver, amplifier, bias and pads, and its current is read at vsupd
vsupd brd_vdd_drv 0 {vdd}
vgndd brd_vss_drv 0 0
vsupp brd_vdd_pre 0 {vdd}
vgndp brd_vss_pre 0 0
lpkg_vdd_drv brd_vdd_drv pkg_vdd_drv 1n
rpkg_vdd_drv pkg_vdd_drv vdd_drv 0.1
lpkg_vss_drv brd_vss_drv pkg_vss_drv 1n
rpkg_vss_drv pkg_vss_drv vss_drv 0.1
lpkg_vdd_pre brd_vdd_pre pkg_vdd_pre 1n
rpkg_vdd_pre pkg_vdd_pre vdd_pre 0.1
lpkg_vss_pre brd_vss_pre pkg_vss_pre 1n
rpkg_vss_pre pkg_vss_pre vss_pre 0.1

* the pre-driver and driver grounds are one net on chip, each with its own pin; the strap between the
* two blocks is about 30 um of wide metal4, 0.1 ohm
rstrap vss_pre vss_drv 0.1

* on-chip decoupling
xdecd vdd_drv vss_drv tx_decap
xdecp vdd_pre vss_pre tx_decap

* rail impedance probes, switched on one at a time in the ac runs
iacd vss_drv vdd_drv dc 0 ac 0
iacp vss_pre vdd_pre dc 0 ac 0

* serialiser stand-in on an ideal supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* one rising and one falling pad edge, or 48 bits of prbs7 (seed 0x7f), through a latch output and
* two series gates
vdata dstep 0 pulse({vdd} 0 0.5n 100p 100p 2.4n 20n)
vprbs dprbs 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd} 4n {vdd} 4.1n 0 6.5n 0 6.6n {vdd}
+ 7.5n {vdd} 7.6n 0 9.5n 0 9.6n {vdd} 10n {vdd} 10.1n 0 10.5n 0 10.6n {vdd} 11n {vdd} 11.1n 0
+ 12.5n 0 12.6n {vdd} 14.5n {vdd} 14.6n 0 15.5n 0 15.6n {vdd} 16n {vdd} 16.1n 0 17.5n 0 17.6n {vdd}
+ 18n {vdd} 18.1n 0 18.5n 0 18.6n {vdd} 19.5n {vdd} 19.6n 0 20.5n 0 20.6n {vdd} 22n {vdd} 22.1n 0
+ 22.5n 0 22.6n {vdd} 23n {vdd} 23.1n 0 23.5n 0 23.6n {vdd} 24n {vdd} 24.1n 0)
bdata din 0 v = (1 - prbs) * v(dstep) + prbs * v(dprbs)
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

* static codes and enables
vs0 s0 0 {bs0*vdd}
vs1 s1 0 {bs1*vdd}
vs2 s2 0 {bs2*vdd}
vi0 i0 0 {bi0*vdd}
vi1 i1 0 {bi1*vdd}
vd0 d0 0 {bd0*vdd}
vd1 d1 0 {bd1*vdd}
vd2 d2 0 {bd2*vdd}
vdrv_en drv_en 0 {vdd}
vbias_en bias_en 0 {vdd}
vpe_en pe_en 0 {vdd}

* the blocks on the rails they have in the lane
xpre y dp dn vdd_pre vss_pre tx_predrv
xpg dp dn d0 d1 d2 pe_en pe_p pe_n pe_pb pe_nb vdd_pre vss_pre tx_pulsegen
xbias iref bias_en vbn vdd_drv vss_drv tx_bias
xcmfb vctr vcmref vbn bias_en vcmfb vdd_drv vss_drv tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 drv_en vbn vcmfb outp outn vctr vdd_drv vss_drv tx_driver
xpadp outp vdd_drv vss_drv tx_pad
xpadn outn vdd_drv vss_drv tx_pad

* wires between blocks, each to the on-chip ground under its route as in the lane, static nets to the board
cw_y y vss {cw_y}
cw_dp dp vss_pre {cw_dp}
cw_dn dn vss_pre {cw_dn}
cw_pe_p pe_p vss_pre {cw_pe_p}
cw_pe_n pe_n vss_pre {cw_pe_n}
cw_pe_pb pe_pb vss_pre {cw_pe_pb}
cw_pe_nb pe_nb vss_pre {cw_pe_nb}
cw_vbn vbn vss_drv {cw_vbn}
cw_vcmfb vcmfb vss_drv {cw_vcmfb}
cw_vctr vctr vss_drv {cw_vctr}
cw_outp outp vss_drv {cw_outp}
cw_outn outn vss_drv {cw_outn}
cw_iref iref vss_drv {cw_iref}
cw_vcmref vcmref vss_drv {cw_vcmref}
cw_s0 s0 vss {cw_s0}
cw_s1 s1 vss {cw_s1}
cw_s2 s2 vss {cw_s2}
cw_i0 i0 vss {cw_i0}
cw_i1 i1 vss {cw_i1}
cw_d0 d0 vss {cw_d0}
cw_d1 d1 vss {cw_d1}
cw_d2 d2 vss {cw_d2}
cw_drv_en drv_en vss {cw_drv_en}
cw_bias_en bias_en vss {cw_bias_en}
cw_pe_en pe_en vss {cw_pe_en}

* replicas of one top and one bottom source unit give the saturation voltage that the drawn units
* do not name; after each run they are set to the least and largest gate drive met in the edge windows
vrsup rsup 0 {vdd}
vrtg rsup rtg 0
vrtm rsup rtm 0
vrbg rbg 0 0
vrbm rbm 0 0
xreptop rtm rtg rsup rsup sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xrepbot rbm rbg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* long trace and far-end load
xtrace outp outn farp farn trace_long
rfar farp farn 100
cfarp farp 0 200f
cfarn farn 0 200f

.control
let run = 0
let pe_code = 0

* rail impedance on chip with the package, q from the half-power band around the highest peak
* (exact for a second-order resonance)
alter @iacd[acmag] = 1
ac dec 200 10meg 3g
let zrail = mag(v(vdd_drv) - v(vss_drv))
meas ac zpeak max zrail
meas ac fpeak max_at zrail
let half = zpeak / sqrt(2)
meas ac flow when zrail=half rise=last to=$&fpeak
meas ac fhigh when zrail=half fall=1 from=$&fpeak
let rail_drv_peak_ohm = zpeak
let rail_drv_peak_mhz = fpeak / 1e6
let rail_drv_q = fpeak / (fhigh - flow)
print rail_drv_peak_ohm rail_drv_peak_mhz rail_drv_q
alter @iacd[acmag] = 0
alter @iacp[acmag] = 1
ac dec 200 10meg 3g
let zrail = mag(v(vdd_pre) - v(vss_pre))
meas ac zpeak max zrail
meas ac fpeak max_at zrail
let half = zpeak / sqrt(2)
meas ac flow when zrail=half rise=last to=$&fpeak
meas ac fhigh when zrail=half fall=1 from=$&fpeak
let rail_pre_peak_ohm = zpeak
let rail_pre_peak_mhz = fpeak / 1e6
let rail_pre_q = fpeak / (fhigh - flow)
print rail_pre_peak_ohm rail_pre_peak_mhz rail_pre_q
alter @iacp[acmag] = 0

* runs 0 to 3 step pe_i at swing 3, run 4 is swing 7 at pe_i 3 for the record
* the pad level settles within 1.5 ns of an edge and the far-end reflection
* returns after 30 ns, so each edge gets 2.5 ns
set ripple_max = 0
set rail_drv_max = 0
set rail_pre_max = 0
set ground_drv_max = 0
set ground_pre_max = 0
set margin_least = 1e6
while run <= 4
  let pe_code = min(run, 3)
  let b0 = pe_code - 2*floor(pe_code/2)
  let b1 = floor(pe_code/2)
  alterparam bi0 = $&b0
  alterparam bi1 = $&b1
  if run = 4
    alterparam bs2 = 1
    set label = sw7
  else
    set label = pe$&pe_code
  end
  reset
  tran 5p 5.5n 0 10p
  set tranplot = $curplot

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
  echo "boost_rise_db_$label = $&boost_rise"
  echo "boost_fall_db_$label = $&boost_fall"
  echo "boost_db_$label = $&boost"

  * common-mode ripple against board ground, the on-chip rail ring and each on-chip ground against
  * the board, in the 2 ns after each edge
  let rail_drv = v(vdd_drv) - v(vss_drv)
  let rail_pre = v(vdd_pre) - v(vss_pre)
  meas tran cm_pp_rise pp vcm from=0.5n to=2.5n
  meas tran cm_pp_fall pp vcm from=3n to=5n
  meas tran drv_pp_rise pp rail_drv from=0.5n to=2.5n
  meas tran drv_pp_fall pp rail_drv from=3n to=5n
  meas tran pre_pp_rise pp rail_pre from=0.5n to=2.5n
  meas tran pre_pp_fall pp rail_pre from=3n to=5n
  meas tran gnd_drv_pp_rise pp v(vss_drv) from=0.5n to=2.5n
  meas tran gnd_drv_pp_fall pp v(vss_drv) from=3n to=5n
  meas tran gnd_pre_pp_rise pp v(vss_pre) from=0.5n to=2.5n
  meas tran gnd_pre_pp_fall pp v(vss_pre) from=3n to=5n
  let ripple = 1000*max(cm_pp_rise, cm_pp_fall)
  let rail_drv_mvpp = 1000*max(drv_pp_rise, drv_pp_fall)
  let rail_pre_mvpp = 1000*max(pre_pp_rise, pre_pp_fall)
  let ground_drv_mvpp = 1000*max(gnd_drv_pp_rise, gnd_drv_pp_fall)
  let ground_pre_mvpp = 1000*max(gnd_pre_pp_rise, gnd_pre_pp_fall)
  echo "cm_ripple_mvpp_$label = $&ripple"
  echo "rail_drv_mvpp_$label = $&rail_drv_mvpp"
  echo "rail_pre_mvpp_$label = $&rail_pre_mvpp"
  echo "ground_drv_mvpp_$label = $&ground_drv_mvpp"
  echo "ground_pre_mvpp_$label = $&ground_pre_mvpp"
  if run < 4
    if ripple > $ripple_max
      set ripple_max = $&ripple
    end
    if rail_drv_mvpp > $rail_drv_max
      set rail_drv_max = $&rail_drv_mvpp
    end
    if rail_pre_mvpp > $rail_pre_max
      set rail_pre_max = $&rail_pre_mvpp
    end
    if ground_drv_mvpp > $ground_drv_max
      set ground_drv_max = $&ground_drv_mvpp
    end
    if ground_pre_mvpp > $ground_pre_max
      set ground_pre_max = $&ground_pre_mvpp
    end
  end

  * driver rail current at the board, idle and the charge each edge adds
  meas tran idle_current avg i(vsupd) from=0.2n to=0.5n
  meas tran edge_charge integ i(vsupd) from=0.5n to=2.95n
  let driver_idle_ma = -1000*idle_current
  let edge_charge_pc = -1e12*(edge_charge - idle_current*2.45e-9)
  echo "driver_idle_ma_$label = $&driver_idle_ma"
  echo "driver_edge_charge_pc_$label = $&edge_charge_pc"

  if run = 0
    set boost_low = $&boost
  end
  if run = 3
    echo "boost_db = $&boost"
    let boost_step = boost - $boost_low
    echo "boost_step_db = $&boost_step"
    let settled_mvpp = 1000*(held_rise - held_fall)
    echo "settled_mvpp = $&settled_mvpp"
    set edge_drv = $&rail_drv_mvpp
    set edge_pre = $&rail_pre_mvpp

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
  if run = 4
    let pad_high = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
    let pad_low = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
    let headroom_top = v(vdd_drv) - pad_high
    let headroom_bottom = pad_low - v(vss_drv)
    meas tran top_room min headroom_top from=0.5n to=5.45n
    meas tran bottom_room min headroom_bottom from=0.5n to=5.45n
    echo "headroom_top_sw7_v = $&top_room"
    echo "headroom_bottom_sw7_v = $&bottom_room"
  end

  * source margins over both edge windows, vsd - vdsat with the on-chip rails
  * vdsat follows the gate drive alone, so it is read from the replicas at the least and the
  * largest drive and taken as linear between them; a device's vdsat saved during tran is not
  let top_drive = v(vdd_drv) - v(xdrv.gtm)
  let top_vsd = v(vdd_drv) - v(xdrv.tm)
  let bottom_drive = v(xdrv.gbm) - v(vss_drv)
  let bottom_vds = v(xdrv.bm) - v(vss_drv)
  meas tran top_drive_low min top_drive from=0.5n to=5.45n
  meas tran top_drive_high max top_drive from=0.5n to=5.45n
  meas tran top_vsd_low min top_vsd from=0.5n to=5.45n
  meas tran bottom_drive_low min bottom_drive from=0.5n to=5.45n
  meas tran bottom_drive_high max bottom_drive from=0.5n to=5.45n
  meas tran bottom_vds_low min bottom_vds from=0.5n to=5.45n
  let top_drive_high = top_drive_high + 1m
  let bottom_drive_high = bottom_drive_high + 1m
  set top_drive_low = $&top_drive_low
  set top_drive_high = $&top_drive_high
  set bottom_drive_low = $&bottom_drive_low
  set bottom_drive_high = $&bottom_drive_high
  alter vrtg dc = $top_drive_low
  alter vrtm dc = $&top_vsd_low
  alter vrbg dc = $bottom_drive_low
  alter vrbm dc = $&bottom_vds_low
  op
  let sat = abs(@m.xreptop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  set top_sat_low = $&sat
  let sat = abs(@m.xrepbot.msky130_fd_pr__nfet_01v8[vdsat])
  set bottom_sat_low = $&sat
  alter vrtg dc = $top_drive_high
  alter vrbg dc = $bottom_drive_high
  op
  let sat = abs(@m.xreptop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  set top_sat_high = $&sat
  let sat = abs(@m.xrepbot.msky130_fd_pr__nfet_01v8[vdsat])
  set bottom_sat_high = $&sat
  setplot $tranplot
  let top_slope = ($top_sat_high - $top_sat_low) / ($top_drive_high - $top_drive_low)
  let bottom_slope = ($bottom_sat_high - $bottom_sat_low) / ($bottom_drive_high - $bottom_drive_low)
  let margin_top = 1000*(top_vsd - $top_sat_low - top_slope*(top_drive - $top_drive_low))
  let margin_bottom = 1000*(bottom_vds - $bottom_sat_low - bottom_slope*(bottom_drive - $bottom_drive_low))
  meas tran top_least min margin_top from=0.5n to=5.45n
  meas tran bottom_least min margin_bottom from=0.5n to=5.45n
  echo "margin_top_mv_$label = $&top_least"
  echo "margin_bottom_mv_$label = $&bottom_least"
  let margin = min(top_least, bottom_least)
  if run < 4
    if margin < $margin_least
      set margin_least = $&margin
    end
  end
  let run = run + 1
end
echo "cm_ripple_mvpp = $ripple_max"
echo "rail_drv_mvpp = $rail_drv_max"
echo "rail_pre_mvpp = $rail_pre_max"
echo "ground_drv_mvpp = $ground_drv_max"
echo "ground_pre_mvpp = $ground_pre_max"
echo "source_margin_mv = $margin_least"

* prbs7 burst at swing 3 and pe_i 3; buildup is the burst's rail ring over a lone edge's
alterparam bs2 = 0
alterparam prbs = 1
reset
tran 5p 25n 0 10p
let vcm = (v(outp) + v(outn)) / 2
let rail_drv = v(vdd_drv) - v(vss_drv)
let rail_pre = v(vdd_pre) - v(vss_pre)
meas tran cm_pp pp vcm from=0.5n to=25n
meas tran drv_pp pp rail_drv from=0.5n to=25n
meas tran pre_pp pp rail_pre from=0.5n to=25n
let prbs_cm_ripple_mvpp = 1000*cm_pp
let prbs_rail_drv_mvpp = 1000*drv_pp
let prbs_rail_pre_mvpp = 1000*pre_pp
let prbs_rail_drv_buildup = prbs_rail_drv_mvpp / $edge_drv
let prbs_rail_pre_buildup = prbs_rail_pre_mvpp / $edge_pre
print prbs_cm_ripple_mvpp prbs_rail_drv_mvpp prbs_rail_pre_mvpp prbs_rail_drv_buildup prbs_rail_pre_buildup
.endc

.end
