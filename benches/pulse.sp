mertx pulse generator, pulse width over the duration codes

.include wires.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* data through a latch output and two series gates
* the edges stay 2 ns apart, because at 1.2 ns the second pulse at code 7 came out 8 ps short at ss
vdata din 0 pulse({vdd} 0 0.1n 100p 100p 1.9n 4n)
rdata din dq 200
xlin dl dq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlip dl dq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1n dl vdd dm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1p dl vss dm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2n dm vdd y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2p dm vss y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffn y vss off vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoffp y vdd off vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
voff off 0 0.9
cy y 0 5f

* blocks under test
xpre y dp dn vdd vss tx_predrv
xpg dp dn d0 d1 d2 vdd pe_p pe_n pe_pb pe_nb vdd vss tx_pulsegen

* driver as the load, default swing and largest pulse current
iiref 0 iref 100u
rref iref 0 1meg
vcm cmsrc 0 0.9
rcm cmsrc vcmref 10k
xbias iref vdd vbn vdd vss tx_bias
xcmfb vctr vcmref vbn vdd vcmfb vdd vss tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb vdd vdd vss vdd vdd vdd vbn vcmfb outp outn vctr vdd vss tx_driver
rterm outp outn 100

* routes between blocks
cw_y y 0 {cw_y}
cw_dp dp 0 {cw_dp}
cw_dn dn 0 {cw_dn}
cw_pe_p pe_p 0 {cw_pe_p}
cw_pe_n pe_n 0 {cw_pe_n}
cw_pe_pb pe_pb 0 {cw_pe_pb}
cw_pe_nb pe_nb 0 {cw_pe_nb}

* duration code, set per run
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
bd0 d0 0 v = v(vdd)*v(code0)
bd1 d1 0 v = v(vdd)*v(code1)
bd2 d2 0 v = v(vdd)*v(code2)

.control
let width_p = vector(8)
let width_n = vector(8)
let start_worst = 0
let code = 0
while code < 8
  let b2 = floor(code/4)
  let b1 = floor(code/2) - 2*b2
  let b0 = code - 2*floor(code/2)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  * the record ends about 0.4 ns after the code 7 pulse at ss, and the ceiling stays at 5 ps because
  * 10 ps moved the code 7 widths by 0.9 ps
  tran 2p 3.8n 0 5p
  let half = v(vdd)[0]/2
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]

  * widths of the four gate pulses
  meas tran wp trig v(pe_p) val=$&half rise=1 targ v(pe_p) val=$&half fall=1
  meas tran wn trig v(pe_n) val=$&half rise=1 targ v(pe_n) val=$&half fall=1
  meas tran wpb trig v(pe_pb) val=$&half fall=1 targ v(pe_pb) val=$&half rise=1
  meas tran wnb trig v(pe_nb) val=$&half fall=1 targ v(pe_nb) val=$&half rise=1
  let wp_ps = wp*1e12
  let wn_ps = wn*1e12
  let wpb_ps = wpb*1e12
  let wnb_ps = wnb*1e12
  let width_p[code] = wp_ps
  let width_n[code] = wn_ps
  echo "width_p_code$&code = $&wp_ps"
  echo "width_n_code$&code = $&wn_ps"
  echo "width_pb_code$&code = $&wpb_ps"
  echo "width_nb_code$&code = $&wnb_ps"

  * pulse start against the main switch edge it rides on
  meas tran tsp trig v(dp) val=$&half rise=1 targ v(pe_p) val=$&half rise=1
  meas tran tspb trig v(dp) val=$&half rise=1 targ v(pe_pb) val=$&half fall=1
  meas tran tsn trig v(dn) val=$&half rise=1 targ v(pe_n) val=$&half rise=1
  meas tran tsnb trig v(dn) val=$&half rise=1 targ v(pe_nb) val=$&half fall=1
  let offsets = 1e12*abs(vector(4))
  let offsets[0] = abs(tsp)*1e12
  let offsets[1] = abs(tspb)*1e12
  let offsets[2] = abs(tsn)*1e12
  let offsets[3] = abs(tsnb)*1e12
  let worst = vecmax(offsets)
  echo "start_offset_code$&code = $&worst"
  if worst > start_worst
    let start_worst = worst
  end

  * predriver edges and skew with the pulse generator on dp and dn
  if code = 3
    meas tran trp trig v(dp) val=$&low rise=1 targ v(dp) val=$&high rise=1
    meas tran tfp trig v(dp) val=$&high fall=1 targ v(dp) val=$&low fall=1
    meas tran trn trig v(dn) val=$&low rise=1 targ v(dn) val=$&high rise=1
    meas tran tfn trig v(dn) val=$&high fall=1 targ v(dn) val=$&low fall=1
    let edge = 1e12*trp
    echo "dp_rise_ps = $&edge"
    let edge = 1e12*tfp
    echo "dp_fall_ps = $&edge"
    let edge = 1e12*trn
    echo "dn_rise_ps = $&edge"
    let edge = 1e12*tfn
    echo "dn_fall_ps = $&edge"
    meas tran xr trig v(dp) val=$&half rise=1 targ v(dn) val=$&half fall=1
    meas tran xf trig v(dp) val=$&half fall=1 targ v(dn) val=$&half rise=1
    let skew = xr*1e12
    echo "skew_rise_ps = $&skew"
    let skew = xf*1e12
    echo "skew_fall_ps = $&skew"
    let skew = 1e12*max(abs(xr), abs(xf))
    echo "skew_ps = $&skew"
  end
  destroy all
  let code = code + 1
end

* figures over the codes, the worse of the two pulse directions
let dmin = width_p[0]
if width_n[0] > dmin
  let dmin = width_n[0]
end
let dmax = width_p[7]
if width_n[7] < dmax
  let dmax = width_n[7]
end
echo "dur_min_ps = $&dmin"
echo "dur_max_ps = $&dmax"
let steps_p = width_p[1,7] - width_p[0,6]
let steps_n = width_n[1,7] - width_n[0,6]
let ratio_p = vecmax(steps_p)/mean(steps_p)
let ratio_n = vecmax(steps_n)/mean(steps_n)
let ratio = ratio_p
if ratio_n > ratio
  let ratio = ratio_n
end
echo "step_ratio = $&ratio"
let monotonic = 1
if vecmin(steps_p) <= 0
  let monotonic = 0
end
if vecmin(steps_n) <= 0
  let monotonic = 0
end
echo "monotonic = $&monotonic"
echo "start_offset_ps = $&start_worst"
.endc

.end
