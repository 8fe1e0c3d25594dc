* pad common mode moves with each swing bit and the data, and follows vcmref by T/(1+T)
.param vcm0=0.9 c0=-0.003 c1=-0.005 c2=-0.011 doff=0.002 g0=50 gstep=-2 gdata=0 sense=1 swing=0.3

.subckt tx_bias iref en vbn vdd vss
vbias vbn vss 0.8
.ends tx_bias

* vcmref passes straight to the driver
.subckt tx_cmfb vctr vcmref vbn en vcmfb vdd vss
ecopy vcmfb vss vcmref vss 1
.ends tx_cmfb

.subckt tx_driver dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss
bdata data vss v = 2 * u(v(dp) - v(dn)) - 1
bcode code vss v = (v(s0) + 2 * v(s1) + 4 * v(s2)) / v(vdd)
bloop loop vss v = 10 ** (({g0} + {gstep} * v(code) + {gdata} * v(data)) / 20)
bvcm vcm vss v = {vcm0} + ({c0} * v(s0) + {c1} * v(s1) + {c2} * v(s2)) / v(vdd) + {doff} * v(data)
+ + {sense} * v(loop) / (1 + v(loop)) * (v(vcmfb) - 0.9)
boutp outp vss v = v(vcm) + {swing} / 2 * v(data)
boutn outn vss v = v(vcm) - {swing} / 2 * v(data)
rtap vctr vss 1k
.ends tx_driver

.subckt tx_pad pad vdd vss
cpad pad vss 1p
.ends tx_pad

.subckt trace_long inp inn outp outn
rp inp outp 7.5
rn inn outn 7.5
.ends trace_long
