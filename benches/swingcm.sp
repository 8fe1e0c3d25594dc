mertx pad common mode and common-mode loop gain at every swing code, long trace

.include ../cells/tx_bias.spice
.include ../cells/tx_cmfb.spice
.include ../cells/tx_driver.spice
.include ../cells/tx_pad.spice
.include channel/trace_long.spice
.include wires.spice

* board supplies, through bond wire and lead on each pin
vsup board_vdd 0 {vdd}
rpkg_vdd board_vdd vdd 0.1
rpkg_vss 0 vss 0.1
ven en 0 {vdd}

* reference current and common-mode reference, stepped for the loop gain
iiref vss iref 100u
rref iref vss 1meg
vref cmsrc 0 0.9
rcmref cmsrc vcmref 10k

* swing code from one swept level, pe_i 1 as at reset
vcode code 0 0
bs0 s0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
bs1 s1 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
bs2 s2 0 v = {vdd} * floor(floor(v(code) + 0.5) / 4)
vi0 i0 0 {vdd}
vi1 i1 0 0

* data held through the pre-driver's 200 ohm, pulse switches idle
vdp dpsrc 0 {vdd}
vdn dnsrc 0 0
rdp dpsrc dp 200
rdn dnsrc dn 200
vpep pe_p 0 0
vpen pe_n 0 0
vpepb pe_pb 0 {vdd}
vpenb pe_nb 0 {vdd}

xbias iref en vbn vdd vss tx_bias
xcmfb vctr vcmref vbn en vcmfb vdd vss tx_cmfb
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss tx_driver
xpadp outp vdd vss tx_pad
xpadn outn vdd vss tx_pad

* wires between blocks
cw_vbn vbn vss {cw_vbn}
cw_vcmfb vcmfb vss {cw_vcmfb}
cw_vctr vctr vss {cw_vctr}
cw_outp outp vss {cw_outp}
cw_outn outn vss {cw_outn}
cw_iref iref vss {cw_iref}

* long trace and far-end load
* at dc the loads differ only by the trace's series resistance, and the long trace's 7.5 ohm a side
* gives the largest swing, so the least headroom of the short trace and the pads alone as well
xtrace outp outn farp farn trace_long
rfar farp farn 100
cfarp farp 0 200f
cfarn farn 0 200f

.control
* persistent values live in the constant plot and change only by element, so they outlive each analysis
let supply = vector(2)
let supply[0] = @vsup[dc]
let step = 0.01
let lowest = vector(8) + 10
let highest = vector(8) * 0
let gain = vector(8) + 1000

* data high, then low, each swing code at vcmref of 0.9 V and one step above it
let data = 0
while data < 2
  let high = supply[0] * (1 - data)
  let low = supply[0] * data
  alter vdp dc = $&high
  alter vdn dc = $&low
  dc vref 0.9 0.91 0.01 vcode 0 7 1
  let vcm = (v(outp) + v(outn)) / 2
  let sw = 0
  while sw < 8
    let at = vcm[2 * sw]
    let stepped = vcm[2 * sw + 1]

    * the closed loop moves vcm by T/(1+T) of a vcmref step, and a loop with no gain left reads -100 dB
    let track = max((stepped - at) / step, 1e-5)
    let loop = 20 * log10(track / max(abs(1 - track), 1e-9))
    let lowest[sw] = min(lowest[sw], at)
    let highest[sw] = max(highest[sw], at)
    let gain[sw] = min(gain[sw], loop)
    let sw = sw + 1
  end
  destroy all
  let data = data + 1
end

let sw = 0
while sw < 8
  let low = lowest[sw]
  let high = highest[sw]
  let loop = gain[sw]
  echo "vcm_v = $&low"
  echo "vcm_v = $&high"
  echo "cm_loop_gain_db = $&loop"
  echo "swing $&sw: vcm from $&low to $&high V, dc loop gain $&loop dB"
  let sw = sw + 1
end

let vcm_lowest_v = minimum(lowest)
let vcm_highest_v = maximum(highest)
let cm_loop_gain_least_db = minimum(gain)
print vcm_lowest_v vcm_highest_v cm_loop_gain_least_db
.endc
.end
