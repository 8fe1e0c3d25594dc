* lane with a known common-mode response: the centre tap sits at vcm0, moves by level_sw at swing 7
* (s2 high) and by level_pe with the pulse current on (i1 high), and each code edge adds
* a_sw exp(-t/tau_sw) or a_pe exp(-t/tau_pe), signed with the edge; every data edge adds a spike
* of spike volts that decays in 250 ps, of either sign, which the data-period average removes
.param vcm0=0.897 level_sw=-2m level_pe=1m a_sw=60m tau_sw=1.5u a_pe=60m tau_pe=0.6u spike=100m

.subckt tx_driver dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss
* high-pass of each code, unit step in, exp(-t/tau) out
bsw sw_in vss v = v(s2) / v(vdd)
csw sw_in sw_hp {tau_sw / 1k}
rsw sw_hp vss 1k
bpe pe_in vss v = v(i1) / v(vdd)
cpe pe_in pe_hp {tau_pe / 1k}
rpe pe_hp vss 1k

* edge spikes, a 250 ps high-pass of the data
bdata data_in vss v = v(dp) / v(vdd)
cdata data_in data_hp 250p
rdata data_hp vss 1
bctr vctr vss v = vcm0 + level_sw * v(s2) / v(vdd) + level_pe * v(i1) / v(vdd)
+ + a_sw * v(sw_hp) + a_pe * v(pe_hp) + spike * v(data_hp)
rtp vctr outp 50
rtn vctr outn 50
.ends tx_driver

.subckt tx_bias iref en vbn vdd vss
rbias iref vss 1k
rvbn vbn vss 1k
.ends tx_bias

.subckt tx_cmfb vctr vcmref vbn en vcmfb vdd vss
rfb vcmfb vss 1k
.ends tx_cmfb

.subckt tx_pad pad vdd vss
cpad pad vss 200f
.ends tx_pad

.subckt tx_decap vdd vss
cdec vdd vss 100p
.ends tx_decap

.subckt trace_long inp inn outp outn
rp inp outp 5
rn inn outn 5
.ends trace_long

* the short trace's stand-in holds c_short on each input, a common-mode lowpass of 50 ohm times c_short
.subckt trace_short inp inn outp outn
rp inp outp 2
rn inn outn 2
cp inp 0 {c_short}
cn inn 0 {c_short}
.ends trace_short
.param c_short=4n
