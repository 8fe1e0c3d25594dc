.subckt tx_clkbuf ck t0 t1 t2 t3 t4 t5 cko ckob vdd vss
bt ti 0 v = v(vdd) * hi(v(ck), v(vdd))
rt ti to 1k
ct to 0 100f
bo ko 0 v = v(vdd) * hi(v(to), v(vdd))
bb kb 0 v = v(vdd) * (1 - hi(v(to), v(vdd)))
ro ko cko 100
co cko 0 100f
rb kb ckob 100
cb ckob 0 100f
.ends
