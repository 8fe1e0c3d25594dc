.subckt tx_mux84 b0 b1 b2 b3 b4 b5 b6 b7 clk250 q0 q1 q2 q3 vdd vss
binv clkb 0 v = v(vdd) - v(clk250)
xl4 b4 clkb l4 vdd vss bh_latch
xl5 b5 clkb l5 vdd vss bh_latch
xl6 b6 clkb l6 vdd vss bh_latch
xl7 b7 clkb l7 vdd vss bh_latch
bq0 a0 0 v = hi(v(clk250), v(vdd)) * v(l4) + (1 - hi(v(clk250), v(vdd))) * v(b0)
bq1 a1 0 v = hi(v(clk250), v(vdd)) * v(l5) + (1 - hi(v(clk250), v(vdd))) * v(b1)
bq2 a2 0 v = hi(v(clk250), v(vdd)) * v(l6) + (1 - hi(v(clk250), v(vdd))) * v(b2)
bq3 a3 0 v = hi(v(clk250), v(vdd)) * v(l7) + (1 - hi(v(clk250), v(vdd))) * v(b3)
r0 a0 q0 1k
c0 q0 0 100f
r1 a1 q1 1k
c1 q1 0 100f
r2 a2 q2 1k
c2 q2 0 100f
r3 a3 q3 1k
c3 q3 0 100f
.ends
