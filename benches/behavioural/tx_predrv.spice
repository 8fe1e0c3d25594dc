.subckt tx_predrv y dp dn vdd vss
bp a 0 v = v(vdd) * hi(v(y), v(vdd))
bn b 0 v = v(vdd) * (1 - hi(v(y), v(vdd)))
rp a dp 100
cp dp 0 100f
rn b dn 100
cn dn 0 100f
.ends
