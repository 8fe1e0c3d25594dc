.subckt tx_mux4 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 y vdd vss
xl0 q0 p2 l0 vdd vss bh_latch
xl1 q1 p3 l1 vdd vss bh_latch
xl2 q2 p0 l2 vdd vss bh_latch
xl3 q3 p1 l3 vdd vss bh_latch
by a 0 v = hi(v(p0), v(vdd)) * (1 - hi(v(p1), v(vdd))) * v(l0)
+ + hi(v(p1), v(vdd)) * (1 - hi(v(p2), v(vdd))) * v(l1)
+ + hi(v(p2), v(vdd)) * (1 - hi(v(p3), v(vdd))) * v(l2)
+ + hi(v(p3), v(vdd)) * (1 - hi(v(p0), v(vdd))) * v(l3)
ry a y 300
cy y 0 50f
.ends
