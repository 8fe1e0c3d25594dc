mertx pad common mode after swing and pulse-current code steps, long trace, short trace and pads alone

.include ../cells/tx_bias.spice
.include ../cells/tx_cmfb.spice
.include ../cells/tx_driver.spice
.include ../cells/tx_pad.spice
.include ../cells/tx_decap.spice
.include channel/trace_long.spice
.include channel/trace_short.spice
.include wires.spice

* code steps, in the order the control section names them
* pulse current on and off at swing 7, swing 7 to 0, pulse current on and off at swing 0, swing 0 to 7
* swing 0 to 7 comes last, because its tail is the slower one (about 5 us at ss) and would still
* move the figures of the steps after it
.param lead=4u pulse_hold=4u swing_hold=14u
.param t_pulse_on7={lead} t_pulse_off7={t_pulse_on7+pulse_hold} t_swing_down={t_pulse_off7+pulse_hold}
.param t_pulse_on0={t_swing_down+swing_hold} t_pulse_off0={t_pulse_on0+pulse_hold}
.param t_swing_up={t_pulse_off0+pulse_hold} t_end={t_swing_up+swing_hold}
.csparam t_end={t_end}

* data, 1000 ones then 1000 zeros, with every code step 250 ns from the nearest data edge
.param run=500n

* load in use: 0 long trace, 1 short trace, 2 pads alone
.param load=0

* board supply of the driver rail, through bond wire and lead on each pin
vsupd board_vdd 0 {vdd}
lpkg_vdd board_vdd pkg_vdd 1n
rpkg_vdd pkg_vdd vdd_drv 0.1
lpkg_vss 0 pkg_vss 1n
rpkg_vss pkg_vss vss_drv 0.1
xdecd vdd_drv vss_drv tx_decap

* reference current and common-mode reference
iiref 0 iref 100u
rref iref 0 1meg
vcm cmsrc 0 0.9
rcm cmsrc vcmref 10k

* bias and driver enabled throughout, as the sequencer leaves them for training
ven en 0 {vdd}

* swing code on s0 to s2, pulse code on i0 and i1, 100 ps edges through 200 ohm
* the dc values set the codes of the operating points that give each step's final level
vswing swing 0 dc {vdd} pwl(0 {vdd} {t_swing_down} {vdd} {t_swing_down+100p} 0
+ {t_swing_up} 0 {t_swing_up+100p} {vdd})
vpulse pulse 0 dc 0 pwl(0 0 {t_pulse_on7} 0 {t_pulse_on7+100p} {vdd} {t_pulse_off7} {vdd} {t_pulse_off7+100p} 0
+ {t_pulse_on0} 0 {t_pulse_on0+100p} {vdd} {t_pulse_off0} {vdd} {t_pulse_off0+100p} 0)
rs0 swing s0 200
rs1 swing s1 200
rs2 swing s2 200
ri0 pulse i0 200
ri1 pulse i1 200

* data and its complement, 50 ps edges through 200 ohm
vdp dp_src 0 dc 0 pulse(0 {vdd} {run/2} 50p 50p {run-50p} {2*run})
vdn dn_src 0 dc {vdd} pulse({vdd} 0 {run/2} 50p 50p {run-50p} {2*run})
rdp dp_src dp 200
rdn dn_src dn 200

* a 250 ps pulse on each data edge, the reset pulse duration, passed while the pulse code is on
* (pe_en moves with i0 and i1)
vrise rise 0 dc 0 pulse(0 1 {run/2} 50p 50p 200p {2*run})
vfall fall 0 dc 0 pulse(0 1 {3*run/2} 50p 50p 200p {2*run})
bpep pep_src 0 v = v(rise) * v(pulse)
bpepb pepb_src 0 v = {vdd} - v(rise) * v(pulse)
bpen pen_src 0 v = v(fall) * v(pulse)
bpenb penb_src 0 v = {vdd} - v(fall) * v(pulse)
rpep pep_src pe_p 200
rpepb pepb_src pe_pb 200
rpen pen_src pe_n 200
rpenb penb_src pe_nb 200

* the blocks on the driver rail
xbias iref en vbn vdd_drv vss_drv tx_bias
xcmfb vctr vcmref vbn en vcmfb vdd_drv vss_drv tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd_drv vss_drv tx_driver
xpadp outp vdd_drv vss_drv tx_pad
xpadn outn vdd_drv vss_drv tx_pad

* wires between blocks
cw_vbn vbn vss_drv {cw_vbn}
cw_vcmfb vcmfb vss_drv {cw_vcmfb}
cw_vctr vctr vss_drv {cw_vctr}
cw_outp outp vss_drv {cw_outp}
cw_outn outn vss_drv {cw_outn}
cw_iref iref vss_drv {cw_iref}
cw_vcmref vcmref vss_drv {cw_vcmref}
cw_dp dp vss_drv {cw_dp}
cw_dn dn vss_drv {cw_dn}
cw_pe_p pe_p vss_drv {cw_pe_p}
cw_pe_n pe_n vss_drv {cw_pe_n}
cw_pe_pb pe_pb vss_drv {cw_pe_pb}
cw_pe_nb pe_nb vss_drv {cw_pe_nb}
cw_s0 s0 0 {cw_s0}
cw_s1 s1 0 {cw_s1}
cw_s2 s2 0 {cw_s2}
cw_i0 i0 0 {cw_i0}
cw_i1 i1 0 {cw_i1}

* loads, one at a time: 1 mohm joins a load to the pads and 1 tohm leaves it off
* a trace left off is ended in its own 50 ohm, because a delay line left open or shorted keeps
* bouncing what reaches it and sets a breakpoint at every pass
rjoin_lp outp long_p {load == 0 ? 1m : 1t}
rjoin_ln outn long_n {load == 0 ? 1m : 1t}
rhold_lp long_p 0 {load == 0 ? 1t : 50}
rhold_ln long_n 0 {load == 0 ? 1t : 50}
xlong long_p long_n long_fp long_fn trace_long
rfl long_fp long_fn 100
cfpl long_fp 0 200f
cfnl long_fn 0 200f

rjoin_sp outp short_p {load == 1 ? 1m : 1t}
rjoin_sn outn short_n {load == 1 ? 1m : 1t}
rhold_sp short_p 0 {load == 1 ? 1t : 50}
rhold_sn short_n 0 {load == 1 ? 1t : 50}
xshort short_p short_n short_fp short_fn trace_short
rfs short_fp short_fn 100
cfps short_fp 0 200f
cfns short_fn 0 200f

* pads alone, as at wafer probe
rjoin_pp outp probe_p {load == 2 ? 1m : 1t}
rjoin_pn outn probe_n {load == 2 ? 1m : 1t}
rfp probe_p probe_n 100
cfpp probe_p 0 200f
cfnp probe_n 0 200f

.control
* gear, because the trapezoidal rule leaves the package and decoupling resonance, which these steps
* do not resolve, ringing undamped, and the settling times then moved by up to 120 ns with the ceiling
option method=gear

* persistent values live in the constant plot and change only by element, so they outlive each analysis
* step ceilings of the long trace, the short trace and the pads alone; the short trace's delay line is
* 3.16 ns long and rings numerically at a ceiling above it
* the kit's pad-to-vdd diode passes its current in steps of 15 uA (its series resistance is near
* 1e-11 ohm), which moves one load's figure by up to 120 ns between ceilings; with the pad diodes left
* out, a third of every ceiling moves no figure by more than 11 ns
let ceiling = vector(3)
let ceiling[0] = 10n
let ceiling[1] = 3n
let ceiling[2] = 20n
let worst = vector(6) * 0
let timing = vector(8) * 0
let level = vector(4) * 0
let after = vector(6) * 0
let load = 0

* final levels from the operating point of each code with the data held: swing 0 and 7, each with
* the pulse current off and at pe_i 3
* the slow tail is still a few mV from its end when a window closes at ss, so a window's own last
* period would shorten the figures
let supply = vector(2) * 0
let code = 0
while code < 4
  let swing_level = supply[0] * floor(code / 2)
  let pulse_level = supply[0] * (code - 2 * floor(code / 2))
  alter vswing dc = $&swing_level
  alter vpulse dc = $&pulse_level
  op
  let supply[0] = v(board_vdd)
  let level[code] = (v(outp) + v(outn)) / 2
  if abs(level[code] - 0.9) > 0.05
    echo "error: the operating point of code $&code holds the common mode far from 0.9 V"
    quit
  end
  destroy all
  let code = code + 1
end
let swing_level = supply[0]
alter vswing dc = $&swing_level
alter vpulse dc = 0

* codes after each step: 3 swing 7 with pe_i 3, 2 swing 7, 0 swing 0, 1 swing 0 with pe_i 3
let after[0] = level[3]
let after[1] = level[2]
let after[2] = level[0]
let after[3] = level[1]
let after[4] = level[0]
let after[5] = level[2]

save outp outn s2 i1 dp
foreach name long short pads
  alterparam load = $&load
  reset
  let limit = ceiling[load]
  tran 0.1n $&t_end 0 $&limit

  * the instants at which the code gates cross mid-rail, and the data period
  let mid = supply[0] / 2
  meas tran pulse_on7 when v(i1)=$&mid rise=1
  meas tran pulse_off7 when v(i1)=$&mid fall=1
  meas tran swing_down when v(s2)=$&mid fall=1
  meas tran pulse_on0 when v(i1)=$&mid rise=2
  meas tran pulse_off0 when v(i1)=$&mid fall=2
  meas tran swing_up when v(s2)=$&mid rise=1
  meas tran data_rise1 when v(dp)=$&mid rise=1
  meas tran data_rise2 when v(dp)=$&mid rise=2
  let timing[0] = pulse_on7
  let timing[1] = pulse_off7
  let timing[2] = swing_down
  let timing[3] = pulse_on0
  let timing[4] = pulse_off0
  let timing[5] = swing_up
  let timing[6] = time[length(time) - 1]
  let timing[7] = data_rise2 - data_rise1
  let vcm = (v(outp) + v(outn)) / 2

  * common mode averaged over one data period, centred, on a uniform grid
  linearize vcm
  let n = length(vcm)
  let h = time[1] - time[0]
  let period = timing[7]
  let m = floor(period / h + 0.5)
  let sums = avg(vcm) * (vector(n) + 1)
  let vavg = (sums[m, n - 1] - sums[0, n - 1 - m]) / m
  let tavg = time[floor(m / 2), n - 1 - m + floor(m / 2)]

  let k = 0
  while k < 6
    if k = 0
      set step = pulse3_sw7
    end
    if k = 1
      set step = pulseoff_sw7
    end
    if k = 2
      set step = sw7to0
    end
    if k = 3
      set step = pulse3_sw0
    end
    if k = 4
      set step = pulseoff_sw0
    end
    if k = 5
      set step = sw0to7
    end
    let start = timing[k]
    let finish = timing[k + 1] - period / 2
    let inside = (tavg ge start) * (tavg le finish)
    let final = after[k]
    let away = abs(vavg - final) * inside
    let last20 = maximum((away gt 0.02) * tavg)
    let last5 = maximum((away gt 0.005) * tavg)
    let settle20 = max(last20 - start, 0) * 1e9
    let settle5 = max(last5 - start, 0) * 1e9
    let peak = maximum(away) * 1000
    echo "settle_{$name}_{$step}_ns = $&settle20"
    echo "settle_5mv_{$name}_{$step}_ns = $&settle5"
    echo "peak_{$name}_{$step}_mv = $&peak"

    * a window too short for the 5 mV figure voids the run
    if settle5 > (finish - start) * 1e9 - 500
      echo "error: the {$name} {$step} window ends within 0.5 us of the 5 mV settling"
      quit
    end
    if settle20 > worst[0]
      let worst[0] = settle20
      let worst[2] = load
      let worst[3] = k
    end
    if settle5 > worst[1]
      let worst[1] = settle5
      let worst[4] = load
      let worst[5] = k
    end
    let k = k + 1
  end
  destroy all
  let load = load + 1
end

* loads 0 long trace, 1 short trace, 2 pads alone; steps 0 to 5 in the order above
let code_settle_ns = worst[0]
let code_settle_5mv_ns = worst[1]
let worst_load = worst[2]
let worst_step = worst[3]
let worst_5mv_load = worst[4]
let worst_5mv_step = worst[5]
print code_settle_ns code_settle_5mv_ns worst_load worst_step worst_5mv_load worst_5mv_step
.endc
.end
