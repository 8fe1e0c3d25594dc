.subckt tx_pulsegen dp dn d0 d1 d2 pe_en pe_p pe_n pe_pb pe_nb vdd vss
tdelay dp 0 dpd 0 z0=50 td=200p
rdelay dpd 0 50
bp a 0 v = v(vdd) * hi(v(pe_en), v(vdd)) * hi(v(dp), v(vdd)) * (1 - hi(2 * v(dpd), v(vdd)))
bn b 0 v = v(vdd) * hi(v(pe_en), v(vdd)) * (1 - hi(v(dp), v(vdd))) * hi(2 * v(dpd), v(vdd))
rp a pe_p 100
cp pe_p 0 50f
rn b pe_n 100
cn pe_n 0 50f
bpb pe_pb 0 v = v(vdd) - v(pe_p)
bnb pe_nb 0 v = v(vdd) - v(pe_n)
.ends
