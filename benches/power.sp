mertx driver, bias and common-mode amplifier powered down, then powered up, on each load

.include ../cells/tx_bias.spice
.include ../cells/tx_cmfb.spice
.include ../cells/tx_driver.spice
.include ../cells/tx_pad.spice
.include channel/trace_long.spice
.include wires.spice
.include channel/trace_short.spice

* each lane has its own supply, so its current reads alone
vsupl vddl 0 {vdd}
vsups vdds 0 {vdd}
vsupp vddp 0 {vdd}

* bias_en, then drv_en once the bias has settled, as the sequencer does after bias_ok
vbias benx 0 pulse(0 {vdd} 100n 100p 100p 20u 40u)
vdrive denx 0 pulse(0 {vdd} 1.1u 100p 100p 20u 40u)
rbias benx ben 200
rdrive denx den 200

* reference current and common-mode reference
iiref 0 iref 100u
rref iref 0 1meg
vref cmsrc 0 0.9
rcmref cmsrc vcmref 10k

* default codes, swing 3 and pe_i 1, data high, pulse switches idle
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 0
vi0 i0 0 {vdd}
vi1 i1 0 0
vdp dp 0 {vdd}
vdn dn 0 0
vpep pe_p 0 0
vpen pe_n 0 0
vpepb pe_pb 0 {vdd}
vpenb pe_nb 0 {vdd}

.subckt lane outp outn iref vcmref ben den s0 s1 s2 i0 i1 dp dn pe_p pe_n pe_pb pe_nb vdd vss
xbias iref ben vbn vdd vss tx_bias
xcmfb vctr vcmref vbn ben vcmfb vdd vss tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 den vbn vcmfb outp outn vctr vdd vss tx_driver
xpadp outp vdd vss tx_pad
xpadn outn vdd vss tx_pad
* wires between blocks
cw_vbn vbn vss {cw_vbn}
cw_vcmfb vcmfb vss {cw_vcmfb}
cw_vctr vctr vss {cw_vctr}
cw_outp outp vss {cw_outp}
cw_outn outn vss {cw_outn}
.ends lane

* long trace
xlong lp ln iref vcmref ben den s0 s1 s2 i0 i1 dp dn pe_p pe_n pe_pb pe_nb vddl 0 lane
xtl lp ln lfp lfn trace_long
rfl lfp lfn 100
cfpl lfp 0 200f
cfnl lfn 0 200f

* short trace
xshort sp sn iref vcmref ben den s0 s1 s2 i0 i1 dp dn pe_p pe_n pe_pb pe_nb vdds 0 lane
xts sp sn sfp sfn trace_short
rfs sfp sfn 100
cfps sfp 0 200f
cfns sfn 0 200f

* pads alone, as at wafer probe
xpads pp pn iref vcmref ben den s0 s1 s2 i0 i1 dp dn pe_p pe_n pe_pb pe_nb vddp 0 lane
rfp pp pn 100
cfpp pp 0 200f
cfnp pn 0 200f

.control
* powered down: both enables low
op
let pd_current_ua = -1e6 * i(vsupl)
let pd_pad_p_v = v(lp)
let pd_pad_n_v = v(ln)
print pd_current_ua pd_pad_p_v pd_pad_n_v
destroy all

* power-up from the powered-down operating point; the final level is the last sample, 6.9 us after drv_en
* save the pads alone, because storing every node of three lanes at each 1 ns step slows the run
* keep the 1 ns step and the default solver, because the pads still drift at 8 us and the settling times
* move by 40 to 450 ns at a 2 ns or 0.5 ns step
save lp ln sp sn pp pn
tran 1n 8u
let t = time
let n = length(t)
let start = 1.1u
let settle = vector(3)
let load = 0
while load < 3
  if load = 0
    let vcm = (v(lp) + v(ln)) / 2
  end
  if load = 1
    let vcm = (v(sp) + v(sn)) / 2
  end
  if load = 2
    let vcm = (v(pp) + v(pn)) / 2
  end
  let final = vcm[n-1]
  * the last sample more than 20 mV from the final value ends the settling
  let k = n - 1
  let last = start
  while k > 0
    if abs(vcm[k] - final) > 0.02
      let last = t[k]
      let k = 0
    end
    let k = k - 1
  end
  let settle[load] = (last - start) * 1e9
  let load = load + 1
end
let powerup_long_ns = settle[0]
let powerup_short_ns = settle[1]
let powerup_pads_ns = settle[2]
let powerup_ns = maximum(settle)
print powerup_ns powerup_long_ns powerup_short_ns powerup_pads_ns
.endc
.end
