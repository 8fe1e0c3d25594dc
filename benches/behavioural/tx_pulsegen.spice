.subckt tx_pulsegen dp dn d0 d1 d2 pe_en pe_p pe_n pe_pb pe_nb vdd vss
b1 a1 0 v = v(vdd) * hi(v(dp), v(vdd))
r1 a1 n1 1k
c1 n1 0 60f
b2 a2 0 v = v(vdd) * hi(v(n1), v(vdd))
r2 a2 n2 1k
c2 n2 0 60f
b3 a3 0 v = v(vdd) * hi(v(n2), v(vdd))
r3 a3 dpd 1k
c3 dpd 0 60f
bp a 0 v = v(vdd) * hi(v(pe_en), v(vdd)) * hi(v(dp), v(vdd)) * (1 - hi(v(dpd), v(vdd)))
bn b 0 v = v(vdd) * hi(v(pe_en), v(vdd)) * (1 - hi(v(dp), v(vdd))) * hi(v(dpd), v(vdd))
rp a pe_p 100
cp pe_p 0 50f
rn b pe_n 100
cn pe_n 0 50f
bpb pe_pb 0 v = v(vdd) - v(pe_p)
bnb pe_nb 0 v = v(vdd) - v(pe_n)
.ends
