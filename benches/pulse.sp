mertx pulse generator, pulse width over the duration codes

vsup vdd 0 {vdd}
vgnd vss 0 0

* data through a latch output and two series gates
vdata din 0 pulse({vdd} 0 0.5n 100p 100p 1.9n 4n)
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
xbias iref vbn vdd vss tx_bias
xcmfb vctr vcmref vbn vcmfb vdd vss tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb vdd vdd vss vdd vdd vbn vcmfb outp outn vctr vdd vss tx_driver
rterm outp outn 100

* duration code, set per run
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
bd0 d0 0 v = v(vdd)*v(code0)
bd1 d1 0 v = v(vdd)*v(code1)
bd2 d2 0 v = v(vdd)*v(code2)

.control
let code = 0
while code < 8
  let b2 = floor(code/4)
  let b1 = floor(code/2) - 2*b2
  let b0 = code - 2*floor(code/2)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  tran 2p 5n
  let half = v(vdd)[0]/2
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
  meas tran wp trig v(pe_p) val=$&half rise=1 targ v(pe_p) val=$&half fall=1
  meas tran wn trig v(pe_n) val=$&half rise=1 targ v(pe_n) val=$&half fall=1
  meas tran wpb trig v(pe_pb) val=$&half fall=1 targ v(pe_pb) val=$&half rise=1
  meas tran wnb trig v(pe_nb) val=$&half fall=1 targ v(pe_nb) val=$&half rise=1
  let wp_ps = wp*1e12
  let wn_ps = wn*1e12
  let wpb_ps = wpb*1e12
  let wnb_ps = wnb*1e12
  echo "width_p_code$&code = $&wp_ps"
  echo "width_n_code$&code = $&wn_ps"
  echo "width_pb_code$&code = $&wpb_ps"
  echo "width_nb_code$&code = $&wnb_ps"
  if code = 0
    let dmin = wp_ps
    if wn_ps > wp_ps
      let dmin = wn_ps
    end
    echo "dur_min_ps = $&dmin"
  end
  if code = 7
    let dmax = wp_ps
    if wn_ps < wp_ps
      let dmax = wn_ps
    end
    echo "dur_max_ps = $&dmax"
  end
  if code = 3
    meas tran tsp trig v(dp) val=$&half rise=1 targ v(pe_p) val=$&half rise=1
    meas tran tspb trig v(dp) val=$&half rise=1 targ v(pe_pb) val=$&half fall=1
    meas tran tsn trig v(dn) val=$&half rise=1 targ v(pe_n) val=$&half rise=1
    meas tran tsnb trig v(dn) val=$&half rise=1 targ v(pe_nb) val=$&half fall=1
    let sp = tsp*1e12
    let spb = tspb*1e12
    let sn = tsn*1e12
    let snb = tsnb*1e12
    echo "start_p_ps = $&sp"
    echo "start_pb_ps = $&spb"
    echo "start_n_ps = $&sn"
    echo "start_nb_ps = $&snb"
    let worst = vecmax(abs(sp))
    if abs(spb) > worst
      let worst = abs(spb)
    end
    if abs(sn) > worst
      let worst = abs(sn)
    end
    if abs(snb) > worst
      let worst = abs(snb)
    end
    echo "start_offset_ps = $&worst"
    meas tran trp trig v(dp) val=$&low rise=1 targ v(dp) val=$&high rise=1
    meas tran tfp trig v(dp) val=$&high fall=1 targ v(dp) val=$&low fall=1
    meas tran trn trig v(dn) val=$&low rise=1 targ v(dn) val=$&high rise=1
    meas tran tfn trig v(dn) val=$&high fall=1 targ v(dn) val=$&low fall=1
    let edge = 1e12*vecmax(trp)
    echo "dp_rise_ps = $&edge"
    let edge = 1e12*vecmax(tfp)
    echo "dp_fall_ps = $&edge"
    let edge = 1e12*vecmax(trn)
    echo "dn_rise_ps = $&edge"
    let edge = 1e12*vecmax(tfn)
    echo "dn_fall_ps = $&edge"
    meas tran xr trig v(dp) val=$&half rise=1 targ v(dn) val=$&half fall=1
    meas tran xf trig v(dp) val=$&half fall=1 targ v(dn) val=$&half rise=1
    let skew = xr*1e12
    echo "skew_rise_ps = $&skew"
    let skew = xf*1e12
    echo "skew_fall_ps = $&skew"
  end
  destroy all
  let code = code + 1
end
.endc

.end
