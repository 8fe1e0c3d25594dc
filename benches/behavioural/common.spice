* behavioural parts for closing the lane before its transistors exist; never in a signed-off run
.func hi(x, rail) {0.5 * (1 + tanh(25 * (x - rail / 2)))}

* track and hold, transparent while clk is high
.subckt bh_latch d clk q vdd vss
btrack 0 hold i = hi(v(clk), v(vdd)) * (v(d) - v(hold)) * 0.5m
chold hold 0 5f
rhold hold 0 1g
bout qi 0 v = v(vdd) * hi(v(hold), v(vdd))
rout qi q 100
cout q 0 20f
.ends

.subckt bh_dff d clk q vdd vss
* master closes below the slave's threshold, so the two never pass together
binv clkb 0 v = v(vdd) * (1 - hi(v(clk) + 0.5, v(vdd)))
xmaster d clkb m vdd vss bh_latch
xslave m clk s vdd vss bh_latch
* clock to output of a real flop, so the 8:4 latch holds
bq qi 0 v = v(vdd) * hi(v(s), v(vdd))
rq qi q 2k
cq q 0 100f
.ends
