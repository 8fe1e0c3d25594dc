mertx common-mode loop gain, broken at the amplifier input, on the long trace, the short trace and the pads alone

.include ../cells/tx_bias.spice
.include ../cells/tx_cmfb.spice
.include ../cells/tx_driver.spice
.include ../cells/tx_pad.spice
.include channel/trace_long.spice
.include wires.spice
.include channel/trace_short.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}

* reference current and common-mode reference
iiref 0 iref 100u
rref iref 0 1meg
vref cmsrc 0 0.9
rcmref cmsrc vcmref 10k

* codes, set in the loop below
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vi0 i0 0 0
vi1 i1 0 0

* data high, pulse switches idle
vdp dp 0 {vdd}
vdn dn 0 0
vpep pe_p 0 0
vpen pe_n 0 0
vpepb pe_pb 0 {vdd}
vpenb pe_nb 0 {vdd}

* one lane a load, each with its own bias; the amplifier reads vctr through 1 GH, which closes the
* loop for the operating point and opens it for ac, and the test signal enters through 1 F
.subckt lane outp outn vctr sense iref vcmref s0 s1 s2 i0 i1 en dp dn pe_p pe_n pe_pb pe_nb vdd vss
xbias iref en vbn vdd vss tx_bias
xcmfb sense vcmref vbn en vcmfb vdd vss tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss tx_driver
xpadp outp vdd vss tx_pad
xpadn outn vdd vss tx_pad
* wires between blocks
cw_vbn vbn vss {cw_vbn}
cw_vcmfb vcmfb vss {cw_vcmfb}
cw_vctr vctr vss {cw_vctr}
cw_outp outp vss {cw_outp}
cw_outn outn vss {cw_outn}
lbreak vctr sense 1g
cinj sense inj 1
vinj inj vss dc 0 ac 1
.ends lane

* long trace, an open stub for common mode
xlong lp ln lctr lsense iref vcmref s0 s1 s2 i0 i1 en dp dn pe_p pe_n pe_pb pe_nb vdd 0 lane
xtl lp ln lfp lfn trace_long
rfl lfp lfn 100
cfpl lfp 0 200f
cfnl lfn 0 200f

* short trace
xshort sp sn sctr ssense iref vcmref s0 s1 s2 i0 i1 en dp dn pe_p pe_n pe_pb pe_nb vdd 0 lane
xts sp sn sfp sfn trace_short
rfs sfp sfn 100
cfps sfp 0 200f
cfns sfn 0 200f

* pads alone, as at wafer probe
xpads pp pn pctr psense iref vcmref s0 s1 s2 i0 i1 en dp dn pe_p pe_n pe_pb pe_nb vdd 0 lane
rfp pp pn 100
cfpp pp 0 200f
cfnp pn 0 200f

.control
* persistent values live in the constant plot and change only by element, so they outlive each analysis
let swings = vector(3) * 0
let swings[1] = 3
let swings[2] = 7
let currents = vector(2) * 0
let currents[1] = 3
let supply = vector(2)
let worst = vector(5) * 0
let worst[0] = 1000
let load_pm = vector(3) * 0 + 1000
let load_f = vector(3) * 0
let gain_margin = vector(2) * 0 + 1000

let supply[0] = @vsup[dc]

* save the loop nodes alone, because each let in the crossing search slows with every vector the plot holds
save lctr lsense sctr ssense pctr psense

let a = 0
while a < 3
  let b = 0
  while b < 2
    * codes as bit levels
    let sw = swings[a]
    let pe = currents[b]
    let bit0 = supply[0] * (sw - 2 * floor(sw / 2))
    let bit1 = supply[0] * (floor(sw / 2) - 2 * floor(sw / 4))
    let bit2 = supply[0] * floor(sw / 4)
    let pbit0 = supply[0] * (pe - 2 * floor(pe / 2))
    let pbit1 = supply[0] * floor(pe / 2)
    alter vs0 dc = $&bit0
    alter vs1 dc = $&bit1
    alter vs2 dc = $&bit2
    alter vi0 dc = $&pbit0
    alter vi1 dc = $&pbit1
    ac dec 40 1k 1g
    let freq = real(frequency)
    let n = length(freq)

    let load = 0
    while load < 3
      if load = 0
        let t = -v(lctr) / v(lsense)
      end
      if load = 1
        let t = -v(sctr) / v(ssense)
      end
      if load = 2
        let t = -v(pctr) / v(psense)
      end
      let mag = db(t)
      let ph = cph(t) * 180 / pi

      * every unity-gain crossing, and every -180 degree crossing below unity gain
      let k = 1
      while k < n
        let m0 = mag[k-1]
        let m1 = mag[k]
        if (m0 >= 0 and m1 < 0) or (m0 < 0 and m1 >= 0)
          let x = m0 / (m0 - m1)
          let fc = freq[k-1] * (freq[k] / freq[k-1]) ^ x
          let pm = 180 + ph[k-1] + x * (ph[k] - ph[k-1])
          let pm = pm - 360 * floor((pm + 180) / 360)
          if pm < load_pm[load]
            let load_pm[load] = pm
            let load_f[load] = fc
          end
          if pm < worst[0]
            let worst[0] = pm
            let worst[1] = fc
            let worst[2] = load
            let worst[3] = sw
            let worst[4] = pe
          end
        end
        let turns = floor((ph[k-1] + 180) / 360)
        let w0 = ph[k-1] + 180 - 360 * turns
        let w1 = ph[k] + 180 - 360 * turns
        if (w0 >= 0 and w1 < 0) or (w0 < 0 and w1 >= 0)
          let x = w0 / (w0 - w1)
          let margin = -(m0 + x * (m1 - m0))
          if margin > 0 and margin < gain_margin[0]
            let gain_margin[0] = margin
          end
        end
        let k = k + 1
      end
      let load = load + 1
    end
    destroy all
    let b = b + 1
  end
  let a = a + 1
end

* a load with no unity-gain crossing has no margin to print
if minimum(load_f) = 0
  echo "error: a load's loop gain never crosses unity"
  quit
end

* load 0 is the long trace, 1 the short trace, 2 the pads alone
let cm_phase_margin_deg = worst[0]
let cm_crossover_mhz = worst[1] / 1e6
let worst_load = worst[2]
let worst_swing = worst[3]
let worst_pe_i = worst[4]
let pm_long_deg = load_pm[0]
let pm_short_deg = load_pm[1]
let pm_pads_deg = load_pm[2]
let crossover_long_mhz = load_f[0] / 1e6
let crossover_short_mhz = load_f[1] / 1e6
let crossover_pads_mhz = load_f[2] / 1e6
let gain_margin_db = gain_margin[0]
print cm_phase_margin_deg cm_crossover_mhz worst_load worst_swing worst_pe_i
print pm_long_deg crossover_long_mhz pm_short_deg crossover_short_mhz pm_pads_deg crossover_pads_mhz
print gain_margin_db
.endc
.end
