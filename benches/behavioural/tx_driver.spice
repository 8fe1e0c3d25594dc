.subckt tx_driver dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss
bmain 0 outp i = (2.3m + 0.5m * (v(s0) + 2 * v(s1) + 4 * v(s2)) / v(vdd)) * (v(dp) - v(dn)) / v(vdd) * v(en) / v(vdd)
bmainn outn 0 i = (2.3m + 0.5m * (v(s0) + 2 * v(s1) + 4 * v(s2)) / v(vdd)) * (v(dp) - v(dn)) / v(vdd) * v(en) / v(vdd)
bpe 0 outp i = 1.5m * (1 + (v(i0) + 2 * v(i1)) / v(vdd)) * (v(pe_p) - v(pe_n)) / v(vdd) * v(en) / v(vdd)
bpen outn 0 i = 1.5m * (1 + (v(i0) + 2 * v(i1)) / v(vdd)) * (v(pe_p) - v(pe_n)) / v(vdd) * v(en) / v(vdd)
rtp outp vctr 50
rtn outn vctr 50
rcm vctr vcmfb 10
cd1 outp 0 100f
cd2 outn 0 100f
.ends
