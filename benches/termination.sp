mertx driver alone, termination legs and drain capacitance

vsup vdd 0 {vdd}
vgnd vss 0 0

* centre tap held at the common mode
vtap vctr 0 0.9

* tail bias, one reference unit into the same diode as the bias cell
iref vdd vbn 100u
xref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top source gate in place of the common-mode amplifier, set by the search below
vtop topsrc 0 {vdd}
rtop topsrc vcmfb 200

* data high, pe switches off, swing 3 and pe_i 0
vdp dpsrc 0 {vdd}
vdn dnsrc 0 0
vpep pepsrc 0 0
vpen pensrc 0 0
vpepb pepbsrc 0 {vdd}
vpenb penbsrc 0 {vdd}
vs0 s0src 0 {vdd}
vs1 s1src 0 {vdd}
vs2 s2src 0 0
vi0 i0src 0 0
vi1 i1src 0 0

* gate drive through a predriver-like source impedance
rdp dpsrc dp 200
rdn dnsrc dn 200
rpep pepsrc pe_p 200
rpen pensrc pe_n 200
rpepb pepbsrc pe_pb 200
rpenb penbsrc pe_nb 200
rs0 s0src s0 200
rs1 s1src s1 200
rs2 s2src s2 200
ri0 i0src i0 200
ri1 i1src i1 200

* enabled
ven en 0 {vdd}
xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss tx_driver

* test currents into the pads, one side at a time
* 1 mA either way keeps each pad within 60 mV of the tap
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
let sides = 2
let zdc = vector(4)
let zac = j(vector(4))
let window = vector(2)
let nyquist = 1e9

* legs with both tails off
* dp high and dn low put an off switch in every path between the pads
alter iref dc = 0
let side = 0
while side < sides
  if side = 0
    dc iinjp -1m 1m 2m
  else
    dc iinjn -1m 1m 2m
  end
  let zdc[2*side] = (v(outp)[1] - v(outp)[0]) / 2m
  let zdc[2*side+1] = (v(outn)[1] - v(outn)[0]) / 2m
  let window[1] = v(vdd)[0]
  destroy all
  let side = side + 1
end
let rterm_p_ohm = zdc[0]
let rterm_n_ohm = zdc[3]
let imbalance_pct = 100 * abs(rterm_p_ohm - rterm_n_ohm) / ((rterm_p_ohm + rterm_n_ohm) / 2)
let bridge_share_pct = 100 * max(abs(zdc[1]) / rterm_n_ohm, abs(zdc[2]) / rterm_p_ohm)
print rterm_p_ohm rterm_n_ohm bridge_share_pct

* legs read through a conducting bridge are not the drawn legs, so the imbalance is withheld
* an open bridge passes well under 1e-5 % at every corner
if bridge_share_pct < 1
  print imbalance_pct
end

* tails on, top source trimmed to the bottom one by bisection on the centre-tap current
* 16 halvings leave 30 uV on vcmfb, under 2 uA of tail difference
alter iref dc = 100u
let step = 0
while step < 16
  let mid = mean(window)
  alter vtop dc = $&mid
  op
  if i(vtap) > 0
    let window[0] = mid
  else
    let window[1] = mid
  end
  destroy all
  let step = step + 1
end
let vcmfb_v = mean(window)
alter vtop dc = $&vcmfb_v
op
let tap_current_ua = 1e6 * i(vtap)
echo "vcmfb_v = $&vcmfb_v"
echo "tap_current_ua = $&tap_current_ua"
destroy all

* pad admittance, the other pad at ac ground
* the tail nodes hang behind the on switches, so the capacitance falls with frequency and is read
* at the nyquist frequency of the data
let side = 0
while side < sides
  if side = 0
    alter iinjp ac = 1
    alter iinjn ac = 0
  else
    alter iinjp ac = 0
    alter iinjn ac = 1
  end
  ac lin 1 $&nyquist $&nyquist
  let zac[2*side] = v(outp)
  let zac[2*side+1] = v(outn)
  destroy all
  let side = side + 1
end

* short-circuit admittances from the impedance matrix
let det = zac[0] * zac[3] - zac[1] * zac[2]
let yp = zac[3] / det
let yn = zac[0] / det
let cdrain_p_ff = 1e15 * imag(yp) / (2 * pi * nyquist)
let cdrain_n_ff = 1e15 * imag(yn) / (2 * pi * nyquist)
let cdrain_max_ff = max(cdrain_p_ff, cdrain_n_ff)
print cdrain_p_ff cdrain_n_ff cdrain_max_ff
.endc

.end
