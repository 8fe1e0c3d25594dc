.subckt tx_gearbox w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 clk250 rst_n wsync
+ b0 b1 b2 b3 b4 b5 b6 b7 vdd vss
bs0 d0 0 v = hi(v(wsync), v(vdd)) * v(w0) + (1 - hi(v(wsync), v(vdd))) * v(h0)
bs1 d1 0 v = hi(v(wsync), v(vdd)) * v(w1) + (1 - hi(v(wsync), v(vdd))) * v(h1)
bs2 d2 0 v = hi(v(wsync), v(vdd)) * v(w2) + (1 - hi(v(wsync), v(vdd))) * v(h2)
bs3 d3 0 v = hi(v(wsync), v(vdd)) * v(w3) + (1 - hi(v(wsync), v(vdd))) * v(h3)
bs4 d4 0 v = hi(v(wsync), v(vdd)) * v(w4) + (1 - hi(v(wsync), v(vdd))) * v(h4)
bs5 d5 0 v = hi(v(wsync), v(vdd)) * v(w5) + (1 - hi(v(wsync), v(vdd))) * v(h5)
bs6 d6 0 v = hi(v(wsync), v(vdd)) * v(w6) + (1 - hi(v(wsync), v(vdd))) * v(h6)
bs7 d7 0 v = hi(v(wsync), v(vdd)) * v(w7) + (1 - hi(v(wsync), v(vdd))) * v(h7)
bh0 e0 0 v = hi(v(wsync), v(vdd)) * v(w8) + (1 - hi(v(wsync), v(vdd))) * v(h0)
bh1 e1 0 v = hi(v(wsync), v(vdd)) * v(w9) + (1 - hi(v(wsync), v(vdd))) * v(h1)
bh2 e2 0 v = hi(v(wsync), v(vdd)) * v(w10) + (1 - hi(v(wsync), v(vdd))) * v(h2)
bh3 e3 0 v = hi(v(wsync), v(vdd)) * v(w11) + (1 - hi(v(wsync), v(vdd))) * v(h3)
bh4 e4 0 v = hi(v(wsync), v(vdd)) * v(w12) + (1 - hi(v(wsync), v(vdd))) * v(h4)
bh5 e5 0 v = hi(v(wsync), v(vdd)) * v(w13) + (1 - hi(v(wsync), v(vdd))) * v(h5)
bh6 e6 0 v = hi(v(wsync), v(vdd)) * v(w14) + (1 - hi(v(wsync), v(vdd))) * v(h6)
bh7 e7 0 v = hi(v(wsync), v(vdd)) * v(w15) + (1 - hi(v(wsync), v(vdd))) * v(h7)
xb0 d0 clk250 b0 vdd vss bh_dff
xb1 d1 clk250 b1 vdd vss bh_dff
xb2 d2 clk250 b2 vdd vss bh_dff
xb3 d3 clk250 b3 vdd vss bh_dff
xb4 d4 clk250 b4 vdd vss bh_dff
xb5 d5 clk250 b5 vdd vss bh_dff
xb6 d6 clk250 b6 vdd vss bh_dff
xb7 d7 clk250 b7 vdd vss bh_dff
xh0 e0 clk250 h0 vdd vss bh_dff
xh1 e1 clk250 h1 vdd vss bh_dff
xh2 e2 clk250 h2 vdd vss bh_dff
xh3 e3 clk250 h3 vdd vss bh_dff
xh4 e4 clk250 h4 vdd vss bh_dff
xh5 e5 clk250 h5 vdd vss bh_dff
xh6 e6 clk250 h6 vdd vss bh_dff
xh7 e7 clk250 h7 vdd vss bh_dff
.ends
