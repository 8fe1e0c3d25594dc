* behavioural parts for closing the lane before its transistors exist; never in a signed-off run
.func hi(x, rail) {0.5 * (1 + tanh(25 * (x - rail / 2)))}

* track and hold, transparent while clk is high
.subckt bh_latch d clk q vdd vss
btrack 0 hold i = hi(v(clk), v(vdd)) * (v(d) - v(hold)) * 50m
chold hold 0 5f
bout qi 0 v = v(vdd) * hi(v(hold), v(vdd))
rout qi q 100
cout q 0 20f
.ends

.subckt bh_dff d clk q vdd vss
binv clkb 0 v = v(vdd) - v(clk)
xmaster d clkb m vdd vss bh_latch
xslave m clk q vdd vss bh_latch
.ends
