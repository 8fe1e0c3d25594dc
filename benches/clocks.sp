mertx clock buffers, gearbox, 8:4 latch-mux and 4:1 mux

vsup vdd 0 {vdd}
vgnd vss 0 0

* phases and clk250, 50 ps 10-90 % edges through 100 ohm
* ph(k) crosses half swing at 1 ns + k ui, clk250 0.8 ui ahead of ph0
vph0 ph0s 0 pulse(0 {vdd} 0.96875n 62.5p 62.5p 937.5p 2n)
rph0 ph0s ph0 100
vph1 ph1s 0 pulse(0 {vdd} 1.46875n 62.5p 62.5p 937.5p 2n)
rph1 ph1s ph1 100
vph2 ph2s 0 pulse(0 {vdd} 1.96875n 62.5p 62.5p 937.5p 2n)
rph2 ph2s ph2 100
vph3 ph3s 0 pulse(0 {vdd} 2.46875n 62.5p 62.5p 937.5p 2n)
rph3 ph3s ph3 100
vclk clks 0 pulse(0 {vdd} 0.56875n 62.5p 62.5p 1937.5p 4n)
rclk clks clk 100

* clock buffers, ph1 and ph2 trims set per run, clk250 at code 32
xbuf0 ph0 vss vss vss vss vss vdd p0 pb0 vdd vss tx_clkbuf
vtrim1_0 trim1_0 0 0
vtrim1_1 trim1_1 0 0
vtrim1_2 trim1_2 0 0
vtrim1_3 trim1_3 0 0
vtrim1_4 trim1_4 0 0
vtrim1_5 trim1_5 0 {vdd}
xbuf1 ph1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 p1 pb1 vdd vss tx_clkbuf
vtrim2_0 trim2_0 0 0
vtrim2_1 trim2_1 0 0
vtrim2_2 trim2_2 0 0
vtrim2_3 trim2_3 0 0
vtrim2_4 trim2_4 0 0
vtrim2_5 trim2_5 0 {vdd}
xbuf2 ph2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 p2 pb2 vdd vss tx_clkbuf
xbuf3 ph3 vss vss vss vss vss vdd p3 pb3 vdd vss tx_clkbuf
* ckob of the clk250 buffer is left open, as in the lane
xbufc clk vss vss vss vss vss vdd ck250 ck250b vdd vss tx_clkbuf

* words, wsync and reset, 100 ps edges through 200 ohm
* a word every 8 ns, 1 ns after the clk250 rise that starts it, so the gearbox
* gives bytes 01 80 a5 5a f0 0f 36 c9 from the clk250 rise at 8.6 ns
vw0 w0s 0 pwl(0n 0 5.5375n 0 5.6625n {vdd} 21.5375n {vdd} 21.6625n 0)
rw0 w0s w0 200
vw1 w1s 0 pwl(0n 0 29.5375n 0 29.6625n {vdd})
rw1 w1s w1 200
vw2 w2s 0 pwl(0n 0 13.5375n 0 13.6625n {vdd} 21.5375n {vdd} 21.6625n 0 29.5375n 0 29.6625n {vdd})
rw2 w2s w2 200
vw3 w3s 0 pwl(0n 0)
rw3 w3s w3 200
vw4 w4s 0 pwl(0n 0 21.5375n 0 21.6625n {vdd})
rw4 w4s w4 200
vw5 w5s 0 pwl(0n 0 13.5375n 0 13.6625n {vdd})
rw5 w5s w5 200
vw6 w6s 0 pwl(0n 0 21.5375n 0 21.6625n {vdd} 29.5375n {vdd} 29.6625n 0)
rw6 w6s w6 200
vw7 w7s 0 pwl(0n 0 13.5375n 0 13.6625n {vdd} 29.5375n {vdd} 29.6625n 0)
rw7 w7s w7 200
vw8 w8s 0 pwl(0n 0 21.5375n 0 21.6625n {vdd})
rw8 w8s w8 200
vw9 w9s 0 pwl(0n 0 13.5375n 0 13.6625n {vdd} 29.5375n {vdd} 29.6625n 0)
rw9 w9s w9 200
vw10 w10s 0 pwl(0n 0 21.5375n 0 21.6625n {vdd} 29.5375n {vdd} 29.6625n 0)
rw10 w10s w10 200
vw11 w11s 0 pwl(0n 0 13.5375n 0 13.6625n {vdd})
rw11 w11s w11 200
vw12 w12s 0 pwl(0n 0 13.5375n 0 13.6625n {vdd} 21.5375n {vdd} 21.6625n 0)
rw12 w12s w12 200
vw13 w13s 0 pwl(0n 0)
rw13 w13s w13 200
vw14 w14s 0 pwl(0n 0 13.5375n 0 13.6625n {vdd} 21.5375n {vdd} 21.6625n 0 29.5375n 0 29.6625n {vdd})
rw14 w14s w14 200
vw15 w15s 0 pwl(0n 0 5.5375n 0 5.6625n {vdd} 13.5375n {vdd} 13.6625n 0 29.5375n 0 29.6625n {vdd})
rw15 w15s w15 200
vwsync wsyncs 0 pwl(0n 0 5.5375n 0 5.6625n {vdd} 9.5375n {vdd} 9.6625n 0 13.5375n 0 13.6625n {vdd} 17.5375n {vdd} 17.6625n 0 21.5375n 0 21.6625n {vdd} 25.5375n {vdd} 25.6625n 0 29.5375n 0 29.6625n {vdd} 33.5375n {vdd} 33.6625n 0)
rwsync wsyncs wsync 200
* reset released before the first clk250 rise
vrst rst_ns 0 pwl(0n 0 0.2375n 0 0.3625n {vdd})
rrst rst_ns rst_n 200

* data path
xgb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 ck250 rst_n wsync b0 b1 b2 b3 b4 b5 b6 b7 vdd vss tx_gearbox
xm84 b0 b1 b2 b3 b4 b5 b6 b7 ck250 q0 q1 q2 q3 vdd vss tx_mux84
xm4 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 y vdd vss tx_mux4
xpre y dp dn vdd vss tx_predrv
* driver switch gates
cdp dp 0 150f
cdn dn 0 150f

* routing between blocks, 100 um for clocks and q, 30 um for y
cw_p0 p0 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f
cw_p3 p3 0 10f
cw_pb0 pb0 0 10f
cw_pb1 pb1 0 10f
cw_pb2 pb2 0 10f
cw_pb3 pb3 0 10f
cw_ck250 ck250 0 10f
cw_q0 q0 0 10f
cw_q1 q1 0 10f
cw_q2 q2 0 10f
cw_q3 q3 0 10f
cw_y y 0 3f

* trim sweep, eight buffers loaded like a phase line, codes set per run
vt0_0 t0_0 0 0
vt0_1 t0_1 0 0
vt0_2 t0_2 0 0
vt0_3 t0_3 0 0
vt0_4 t0_4 0 0
vt0_5 t0_5 0 0
rsw0 ph0s sw0 100
xsw0 sw0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 so0 sob0 vdd vss tx_clkbuf
csw0 so0 0 20f
cswb0 sob0 0 20f
vt1_0 t1_0 0 0
vt1_1 t1_1 0 0
vt1_2 t1_2 0 0
vt1_3 t1_3 0 0
vt1_4 t1_4 0 0
vt1_5 t1_5 0 0
rsw1 ph0s sw1 100
xsw1 sw1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 so1 sob1 vdd vss tx_clkbuf
csw1 so1 0 20f
cswb1 sob1 0 20f
vt2_0 t2_0 0 0
vt2_1 t2_1 0 0
vt2_2 t2_2 0 0
vt2_3 t2_3 0 0
vt2_4 t2_4 0 0
vt2_5 t2_5 0 0
rsw2 ph0s sw2 100
xsw2 sw2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 so2 sob2 vdd vss tx_clkbuf
csw2 so2 0 20f
cswb2 sob2 0 20f
vt3_0 t3_0 0 0
vt3_1 t3_1 0 0
vt3_2 t3_2 0 0
vt3_3 t3_3 0 0
vt3_4 t3_4 0 0
vt3_5 t3_5 0 0
rsw3 ph0s sw3 100
xsw3 sw3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 so3 sob3 vdd vss tx_clkbuf
csw3 so3 0 20f
cswb3 sob3 0 20f
vt4_0 t4_0 0 0
vt4_1 t4_1 0 0
vt4_2 t4_2 0 0
vt4_3 t4_3 0 0
vt4_4 t4_4 0 0
vt4_5 t4_5 0 0
rsw4 ph0s sw4 100
xsw4 sw4 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 so4 sob4 vdd vss tx_clkbuf
csw4 so4 0 20f
cswb4 sob4 0 20f
vt5_0 t5_0 0 0
vt5_1 t5_1 0 0
vt5_2 t5_2 0 0
vt5_3 t5_3 0 0
vt5_4 t5_4 0 0
vt5_5 t5_5 0 0
rsw5 ph0s sw5 100
xsw5 sw5 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 so5 sob5 vdd vss tx_clkbuf
csw5 so5 0 20f
cswb5 sob5 0 20f
vt6_0 t6_0 0 0
vt6_1 t6_1 0 0
vt6_2 t6_2 0 0
vt6_3 t6_3 0 0
vt6_4 t6_4 0 0
vt6_5 t6_5 0 0
rsw6 ph0s sw6 100
xsw6 sw6 t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 so6 sob6 vdd vss tx_clkbuf
csw6 so6 0 20f
cswb6 sob6 0 20f
vt7_0 t7_0 0 0
vt7_1 t7_1 0 0
vt7_2 t7_2 0 0
vt7_3 t7_3 0 0
vt7_4 t7_4 0 0
vt7_5 t7_5 0 0
rsw7 ph0s sw7 100
xsw7 sw7 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 so7 sob7 vdd vss tx_clkbuf
csw7 so7 0 20f
cswb7 sob7 0 20f

.options klu
.control
save vdd clk ck250 ck250b y ph0s ph0 ph1 ph2 ph3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q0 q1 q2 q3 so0 so1 so2 so3 so4 so5 so6 so7 sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
let tr = 0*vector(64)
let trimduty = 0
let trimskew = 0
* trim sweep, eight codes a run
op
let vhigh = v(vdd)
set vhigh = $&vhigh
destroy all
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = 0
alter vt0_4 dc = 0
alter vt0_5 dc = 0
alter vt1_0 dc = $vhigh
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = 0
alter vt1_4 dc = 0
alter vt1_5 dc = 0
alter vt2_0 dc = 0
alter vt2_1 dc = $vhigh
alter vt2_2 dc = 0
alter vt2_3 dc = 0
alter vt2_4 dc = 0
alter vt2_5 dc = 0
alter vt3_0 dc = $vhigh
alter vt3_1 dc = $vhigh
alter vt3_2 dc = 0
alter vt3_3 dc = 0
alter vt3_4 dc = 0
alter vt3_5 dc = 0
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = $vhigh
alter vt4_3 dc = 0
alter vt4_4 dc = 0
alter vt4_5 dc = 0
alter vt5_0 dc = $vhigh
alter vt5_1 dc = 0
alter vt5_2 dc = $vhigh
alter vt5_3 dc = 0
alter vt5_4 dc = 0
alter vt5_5 dc = 0
alter vt6_0 dc = 0
alter vt6_1 dc = $vhigh
alter vt6_2 dc = $vhigh
alter vt6_3 dc = 0
alter vt6_4 dc = 0
alter vt6_5 dc = 0
alter vt7_0 dc = $vhigh
alter vt7_1 dc = $vhigh
alter vt7_2 dc = $vhigh
alter vt7_3 dc = 0
alter vt7_4 dc = 0
alter vt7_5 dc = 0
tran 10p 4n
let half = v(vdd)[0]/2
meas tran r0 trig v(ph0s) val=$&half rise=2 targ v(so0) val=$&half rise=2
meas tran f0 trig v(ph0s) val=$&half fall=1 targ v(so0) val=$&half fall=1
meas tran x0 trig v(so0) val=$&half rise=2 targ v(sob0) val=$&half fall=2
let tr[0] = r0
let trimduty = max(trimduty, abs(r0 - f0))
let trimskew = max(trimskew, abs(x0))
meas tran r1 trig v(ph0s) val=$&half rise=2 targ v(so1) val=$&half rise=2
meas tran f1 trig v(ph0s) val=$&half fall=1 targ v(so1) val=$&half fall=1
meas tran x1 trig v(so1) val=$&half rise=2 targ v(sob1) val=$&half fall=2
let tr[1] = r1
let trimduty = max(trimduty, abs(r1 - f1))
let trimskew = max(trimskew, abs(x1))
meas tran r2 trig v(ph0s) val=$&half rise=2 targ v(so2) val=$&half rise=2
meas tran f2 trig v(ph0s) val=$&half fall=1 targ v(so2) val=$&half fall=1
meas tran x2 trig v(so2) val=$&half rise=2 targ v(sob2) val=$&half fall=2
let tr[2] = r2
let trimduty = max(trimduty, abs(r2 - f2))
let trimskew = max(trimskew, abs(x2))
meas tran r3 trig v(ph0s) val=$&half rise=2 targ v(so3) val=$&half rise=2
meas tran f3 trig v(ph0s) val=$&half fall=1 targ v(so3) val=$&half fall=1
meas tran x3 trig v(so3) val=$&half rise=2 targ v(sob3) val=$&half fall=2
let tr[3] = r3
let trimduty = max(trimduty, abs(r3 - f3))
let trimskew = max(trimskew, abs(x3))
meas tran r4 trig v(ph0s) val=$&half rise=2 targ v(so4) val=$&half rise=2
meas tran f4 trig v(ph0s) val=$&half fall=1 targ v(so4) val=$&half fall=1
meas tran x4 trig v(so4) val=$&half rise=2 targ v(sob4) val=$&half fall=2
let tr[4] = r4
let trimduty = max(trimduty, abs(r4 - f4))
let trimskew = max(trimskew, abs(x4))
meas tran r5 trig v(ph0s) val=$&half rise=2 targ v(so5) val=$&half rise=2
meas tran f5 trig v(ph0s) val=$&half fall=1 targ v(so5) val=$&half fall=1
meas tran x5 trig v(so5) val=$&half rise=2 targ v(sob5) val=$&half fall=2
let tr[5] = r5
let trimduty = max(trimduty, abs(r5 - f5))
let trimskew = max(trimskew, abs(x5))
meas tran r6 trig v(ph0s) val=$&half rise=2 targ v(so6) val=$&half rise=2
meas tran f6 trig v(ph0s) val=$&half fall=1 targ v(so6) val=$&half fall=1
meas tran x6 trig v(so6) val=$&half rise=2 targ v(sob6) val=$&half fall=2
let tr[6] = r6
let trimduty = max(trimduty, abs(r6 - f6))
let trimskew = max(trimskew, abs(x6))
meas tran r7 trig v(ph0s) val=$&half rise=2 targ v(so7) val=$&half rise=2
meas tran f7 trig v(ph0s) val=$&half fall=1 targ v(so7) val=$&half fall=1
meas tran x7 trig v(so7) val=$&half rise=2 targ v(sob7) val=$&half fall=2
let tr[7] = r7
let trimduty = max(trimduty, abs(r7 - f7))
let trimskew = max(trimskew, abs(x7))
destroy all
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = $vhigh
alter vt0_4 dc = 0
alter vt0_5 dc = 0
alter vt1_0 dc = $vhigh
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = $vhigh
alter vt1_4 dc = 0
alter vt1_5 dc = 0
alter vt2_0 dc = 0
alter vt2_1 dc = $vhigh
alter vt2_2 dc = 0
alter vt2_3 dc = $vhigh
alter vt2_4 dc = 0
alter vt2_5 dc = 0
alter vt3_0 dc = $vhigh
alter vt3_1 dc = $vhigh
alter vt3_2 dc = 0
alter vt3_3 dc = $vhigh
alter vt3_4 dc = 0
alter vt3_5 dc = 0
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = $vhigh
alter vt4_3 dc = $vhigh
alter vt4_4 dc = 0
alter vt4_5 dc = 0
alter vt5_0 dc = $vhigh
alter vt5_1 dc = 0
alter vt5_2 dc = $vhigh
alter vt5_3 dc = $vhigh
alter vt5_4 dc = 0
alter vt5_5 dc = 0
alter vt6_0 dc = 0
alter vt6_1 dc = $vhigh
alter vt6_2 dc = $vhigh
alter vt6_3 dc = $vhigh
alter vt6_4 dc = 0
alter vt6_5 dc = 0
alter vt7_0 dc = $vhigh
alter vt7_1 dc = $vhigh
alter vt7_2 dc = $vhigh
alter vt7_3 dc = $vhigh
alter vt7_4 dc = 0
alter vt7_5 dc = 0
tran 10p 4n
let half = v(vdd)[0]/2
meas tran r8 trig v(ph0s) val=$&half rise=2 targ v(so0) val=$&half rise=2
meas tran f8 trig v(ph0s) val=$&half fall=1 targ v(so0) val=$&half fall=1
meas tran x8 trig v(so0) val=$&half rise=2 targ v(sob0) val=$&half fall=2
let tr[8] = r8
let trimduty = max(trimduty, abs(r8 - f8))
let trimskew = max(trimskew, abs(x8))
meas tran r9 trig v(ph0s) val=$&half rise=2 targ v(so1) val=$&half rise=2
meas tran f9 trig v(ph0s) val=$&half fall=1 targ v(so1) val=$&half fall=1
meas tran x9 trig v(so1) val=$&half rise=2 targ v(sob1) val=$&half fall=2
let tr[9] = r9
let trimduty = max(trimduty, abs(r9 - f9))
let trimskew = max(trimskew, abs(x9))
meas tran r10 trig v(ph0s) val=$&half rise=2 targ v(so2) val=$&half rise=2
meas tran f10 trig v(ph0s) val=$&half fall=1 targ v(so2) val=$&half fall=1
meas tran x10 trig v(so2) val=$&half rise=2 targ v(sob2) val=$&half fall=2
let tr[10] = r10
let trimduty = max(trimduty, abs(r10 - f10))
let trimskew = max(trimskew, abs(x10))
meas tran r11 trig v(ph0s) val=$&half rise=2 targ v(so3) val=$&half rise=2
meas tran f11 trig v(ph0s) val=$&half fall=1 targ v(so3) val=$&half fall=1
meas tran x11 trig v(so3) val=$&half rise=2 targ v(sob3) val=$&half fall=2
let tr[11] = r11
let trimduty = max(trimduty, abs(r11 - f11))
let trimskew = max(trimskew, abs(x11))
meas tran r12 trig v(ph0s) val=$&half rise=2 targ v(so4) val=$&half rise=2
meas tran f12 trig v(ph0s) val=$&half fall=1 targ v(so4) val=$&half fall=1
meas tran x12 trig v(so4) val=$&half rise=2 targ v(sob4) val=$&half fall=2
let tr[12] = r12
let trimduty = max(trimduty, abs(r12 - f12))
let trimskew = max(trimskew, abs(x12))
meas tran r13 trig v(ph0s) val=$&half rise=2 targ v(so5) val=$&half rise=2
meas tran f13 trig v(ph0s) val=$&half fall=1 targ v(so5) val=$&half fall=1
meas tran x13 trig v(so5) val=$&half rise=2 targ v(sob5) val=$&half fall=2
let tr[13] = r13
let trimduty = max(trimduty, abs(r13 - f13))
let trimskew = max(trimskew, abs(x13))
meas tran r14 trig v(ph0s) val=$&half rise=2 targ v(so6) val=$&half rise=2
meas tran f14 trig v(ph0s) val=$&half fall=1 targ v(so6) val=$&half fall=1
meas tran x14 trig v(so6) val=$&half rise=2 targ v(sob6) val=$&half fall=2
let tr[14] = r14
let trimduty = max(trimduty, abs(r14 - f14))
let trimskew = max(trimskew, abs(x14))
meas tran r15 trig v(ph0s) val=$&half rise=2 targ v(so7) val=$&half rise=2
meas tran f15 trig v(ph0s) val=$&half fall=1 targ v(so7) val=$&half fall=1
meas tran x15 trig v(so7) val=$&half rise=2 targ v(sob7) val=$&half fall=2
let tr[15] = r15
let trimduty = max(trimduty, abs(r15 - f15))
let trimskew = max(trimskew, abs(x15))
destroy all
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = 0
alter vt0_4 dc = $vhigh
alter vt0_5 dc = 0
alter vt1_0 dc = $vhigh
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = 0
alter vt1_4 dc = $vhigh
alter vt1_5 dc = 0
alter vt2_0 dc = 0
alter vt2_1 dc = $vhigh
alter vt2_2 dc = 0
alter vt2_3 dc = 0
alter vt2_4 dc = $vhigh
alter vt2_5 dc = 0
alter vt3_0 dc = $vhigh
alter vt3_1 dc = $vhigh
alter vt3_2 dc = 0
alter vt3_3 dc = 0
alter vt3_4 dc = $vhigh
alter vt3_5 dc = 0
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = $vhigh
alter vt4_3 dc = 0
alter vt4_4 dc = $vhigh
alter vt4_5 dc = 0
alter vt5_0 dc = $vhigh
alter vt5_1 dc = 0
alter vt5_2 dc = $vhigh
alter vt5_3 dc = 0
alter vt5_4 dc = $vhigh
alter vt5_5 dc = 0
alter vt6_0 dc = 0
alter vt6_1 dc = $vhigh
alter vt6_2 dc = $vhigh
alter vt6_3 dc = 0
alter vt6_4 dc = $vhigh
alter vt6_5 dc = 0
alter vt7_0 dc = $vhigh
alter vt7_1 dc = $vhigh
alter vt7_2 dc = $vhigh
alter vt7_3 dc = 0
alter vt7_4 dc = $vhigh
alter vt7_5 dc = 0
tran 10p 4n
let half = v(vdd)[0]/2
meas tran r16 trig v(ph0s) val=$&half rise=2 targ v(so0) val=$&half rise=2
meas tran f16 trig v(ph0s) val=$&half fall=1 targ v(so0) val=$&half fall=1
meas tran x16 trig v(so0) val=$&half rise=2 targ v(sob0) val=$&half fall=2
let tr[16] = r16
let trimduty = max(trimduty, abs(r16 - f16))
let trimskew = max(trimskew, abs(x16))
meas tran r17 trig v(ph0s) val=$&half rise=2 targ v(so1) val=$&half rise=2
meas tran f17 trig v(ph0s) val=$&half fall=1 targ v(so1) val=$&half fall=1
meas tran x17 trig v(so1) val=$&half rise=2 targ v(sob1) val=$&half fall=2
let tr[17] = r17
let trimduty = max(trimduty, abs(r17 - f17))
let trimskew = max(trimskew, abs(x17))
meas tran r18 trig v(ph0s) val=$&half rise=2 targ v(so2) val=$&half rise=2
meas tran f18 trig v(ph0s) val=$&half fall=1 targ v(so2) val=$&half fall=1
meas tran x18 trig v(so2) val=$&half rise=2 targ v(sob2) val=$&half fall=2
let tr[18] = r18
let trimduty = max(trimduty, abs(r18 - f18))
let trimskew = max(trimskew, abs(x18))
meas tran r19 trig v(ph0s) val=$&half rise=2 targ v(so3) val=$&half rise=2
meas tran f19 trig v(ph0s) val=$&half fall=1 targ v(so3) val=$&half fall=1
meas tran x19 trig v(so3) val=$&half rise=2 targ v(sob3) val=$&half fall=2
let tr[19] = r19
let trimduty = max(trimduty, abs(r19 - f19))
let trimskew = max(trimskew, abs(x19))
meas tran r20 trig v(ph0s) val=$&half rise=2 targ v(so4) val=$&half rise=2
meas tran f20 trig v(ph0s) val=$&half fall=1 targ v(so4) val=$&half fall=1
meas tran x20 trig v(so4) val=$&half rise=2 targ v(sob4) val=$&half fall=2
let tr[20] = r20
let trimduty = max(trimduty, abs(r20 - f20))
let trimskew = max(trimskew, abs(x20))
meas tran r21 trig v(ph0s) val=$&half rise=2 targ v(so5) val=$&half rise=2
meas tran f21 trig v(ph0s) val=$&half fall=1 targ v(so5) val=$&half fall=1
meas tran x21 trig v(so5) val=$&half rise=2 targ v(sob5) val=$&half fall=2
let tr[21] = r21
let trimduty = max(trimduty, abs(r21 - f21))
let trimskew = max(trimskew, abs(x21))
meas tran r22 trig v(ph0s) val=$&half rise=2 targ v(so6) val=$&half rise=2
meas tran f22 trig v(ph0s) val=$&half fall=1 targ v(so6) val=$&half fall=1
meas tran x22 trig v(so6) val=$&half rise=2 targ v(sob6) val=$&half fall=2
let tr[22] = r22
let trimduty = max(trimduty, abs(r22 - f22))
let trimskew = max(trimskew, abs(x22))
meas tran r23 trig v(ph0s) val=$&half rise=2 targ v(so7) val=$&half rise=2
meas tran f23 trig v(ph0s) val=$&half fall=1 targ v(so7) val=$&half fall=1
meas tran x23 trig v(so7) val=$&half rise=2 targ v(sob7) val=$&half fall=2
let tr[23] = r23
let trimduty = max(trimduty, abs(r23 - f23))
let trimskew = max(trimskew, abs(x23))
destroy all
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = $vhigh
alter vt0_4 dc = $vhigh
alter vt0_5 dc = 0
alter vt1_0 dc = $vhigh
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = $vhigh
alter vt1_4 dc = $vhigh
alter vt1_5 dc = 0
alter vt2_0 dc = 0
alter vt2_1 dc = $vhigh
alter vt2_2 dc = 0
alter vt2_3 dc = $vhigh
alter vt2_4 dc = $vhigh
alter vt2_5 dc = 0
alter vt3_0 dc = $vhigh
alter vt3_1 dc = $vhigh
alter vt3_2 dc = 0
alter vt3_3 dc = $vhigh
alter vt3_4 dc = $vhigh
alter vt3_5 dc = 0
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = $vhigh
alter vt4_3 dc = $vhigh
alter vt4_4 dc = $vhigh
alter vt4_5 dc = 0
alter vt5_0 dc = $vhigh
alter vt5_1 dc = 0
alter vt5_2 dc = $vhigh
alter vt5_3 dc = $vhigh
alter vt5_4 dc = $vhigh
alter vt5_5 dc = 0
alter vt6_0 dc = 0
alter vt6_1 dc = $vhigh
alter vt6_2 dc = $vhigh
alter vt6_3 dc = $vhigh
alter vt6_4 dc = $vhigh
alter vt6_5 dc = 0
alter vt7_0 dc = $vhigh
alter vt7_1 dc = $vhigh
alter vt7_2 dc = $vhigh
alter vt7_3 dc = $vhigh
alter vt7_4 dc = $vhigh
alter vt7_5 dc = 0
tran 10p 4n
let half = v(vdd)[0]/2
meas tran r24 trig v(ph0s) val=$&half rise=2 targ v(so0) val=$&half rise=2
meas tran f24 trig v(ph0s) val=$&half fall=1 targ v(so0) val=$&half fall=1
meas tran x24 trig v(so0) val=$&half rise=2 targ v(sob0) val=$&half fall=2
let tr[24] = r24
let trimduty = max(trimduty, abs(r24 - f24))
let trimskew = max(trimskew, abs(x24))
meas tran r25 trig v(ph0s) val=$&half rise=2 targ v(so1) val=$&half rise=2
meas tran f25 trig v(ph0s) val=$&half fall=1 targ v(so1) val=$&half fall=1
meas tran x25 trig v(so1) val=$&half rise=2 targ v(sob1) val=$&half fall=2
let tr[25] = r25
let trimduty = max(trimduty, abs(r25 - f25))
let trimskew = max(trimskew, abs(x25))
meas tran r26 trig v(ph0s) val=$&half rise=2 targ v(so2) val=$&half rise=2
meas tran f26 trig v(ph0s) val=$&half fall=1 targ v(so2) val=$&half fall=1
meas tran x26 trig v(so2) val=$&half rise=2 targ v(sob2) val=$&half fall=2
let tr[26] = r26
let trimduty = max(trimduty, abs(r26 - f26))
let trimskew = max(trimskew, abs(x26))
meas tran r27 trig v(ph0s) val=$&half rise=2 targ v(so3) val=$&half rise=2
meas tran f27 trig v(ph0s) val=$&half fall=1 targ v(so3) val=$&half fall=1
meas tran x27 trig v(so3) val=$&half rise=2 targ v(sob3) val=$&half fall=2
let tr[27] = r27
let trimduty = max(trimduty, abs(r27 - f27))
let trimskew = max(trimskew, abs(x27))
meas tran r28 trig v(ph0s) val=$&half rise=2 targ v(so4) val=$&half rise=2
meas tran f28 trig v(ph0s) val=$&half fall=1 targ v(so4) val=$&half fall=1
meas tran x28 trig v(so4) val=$&half rise=2 targ v(sob4) val=$&half fall=2
let tr[28] = r28
let trimduty = max(trimduty, abs(r28 - f28))
let trimskew = max(trimskew, abs(x28))
meas tran r29 trig v(ph0s) val=$&half rise=2 targ v(so5) val=$&half rise=2
meas tran f29 trig v(ph0s) val=$&half fall=1 targ v(so5) val=$&half fall=1
meas tran x29 trig v(so5) val=$&half rise=2 targ v(sob5) val=$&half fall=2
let tr[29] = r29
let trimduty = max(trimduty, abs(r29 - f29))
let trimskew = max(trimskew, abs(x29))
meas tran r30 trig v(ph0s) val=$&half rise=2 targ v(so6) val=$&half rise=2
meas tran f30 trig v(ph0s) val=$&half fall=1 targ v(so6) val=$&half fall=1
meas tran x30 trig v(so6) val=$&half rise=2 targ v(sob6) val=$&half fall=2
let tr[30] = r30
let trimduty = max(trimduty, abs(r30 - f30))
let trimskew = max(trimskew, abs(x30))
meas tran r31 trig v(ph0s) val=$&half rise=2 targ v(so7) val=$&half rise=2
meas tran f31 trig v(ph0s) val=$&half fall=1 targ v(so7) val=$&half fall=1
meas tran x31 trig v(so7) val=$&half rise=2 targ v(sob7) val=$&half fall=2
let tr[31] = r31
let trimduty = max(trimduty, abs(r31 - f31))
let trimskew = max(trimskew, abs(x31))
destroy all
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = 0
alter vt0_4 dc = 0
alter vt0_5 dc = $vhigh
alter vt1_0 dc = $vhigh
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = 0
alter vt1_4 dc = 0
alter vt1_5 dc = $vhigh
alter vt2_0 dc = 0
alter vt2_1 dc = $vhigh
alter vt2_2 dc = 0
alter vt2_3 dc = 0
alter vt2_4 dc = 0
alter vt2_5 dc = $vhigh
alter vt3_0 dc = $vhigh
alter vt3_1 dc = $vhigh
alter vt3_2 dc = 0
alter vt3_3 dc = 0
alter vt3_4 dc = 0
alter vt3_5 dc = $vhigh
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = $vhigh
alter vt4_3 dc = 0
alter vt4_4 dc = 0
alter vt4_5 dc = $vhigh
alter vt5_0 dc = $vhigh
alter vt5_1 dc = 0
alter vt5_2 dc = $vhigh
alter vt5_3 dc = 0
alter vt5_4 dc = 0
alter vt5_5 dc = $vhigh
alter vt6_0 dc = 0
alter vt6_1 dc = $vhigh
alter vt6_2 dc = $vhigh
alter vt6_3 dc = 0
alter vt6_4 dc = 0
alter vt6_5 dc = $vhigh
alter vt7_0 dc = $vhigh
alter vt7_1 dc = $vhigh
alter vt7_2 dc = $vhigh
alter vt7_3 dc = 0
alter vt7_4 dc = 0
alter vt7_5 dc = $vhigh
tran 10p 4n
let half = v(vdd)[0]/2
meas tran r32 trig v(ph0s) val=$&half rise=2 targ v(so0) val=$&half rise=2
meas tran f32 trig v(ph0s) val=$&half fall=1 targ v(so0) val=$&half fall=1
meas tran x32 trig v(so0) val=$&half rise=2 targ v(sob0) val=$&half fall=2
let tr[32] = r32
let trimduty = max(trimduty, abs(r32 - f32))
let trimskew = max(trimskew, abs(x32))
meas tran r33 trig v(ph0s) val=$&half rise=2 targ v(so1) val=$&half rise=2
meas tran f33 trig v(ph0s) val=$&half fall=1 targ v(so1) val=$&half fall=1
meas tran x33 trig v(so1) val=$&half rise=2 targ v(sob1) val=$&half fall=2
let tr[33] = r33
let trimduty = max(trimduty, abs(r33 - f33))
let trimskew = max(trimskew, abs(x33))
meas tran r34 trig v(ph0s) val=$&half rise=2 targ v(so2) val=$&half rise=2
meas tran f34 trig v(ph0s) val=$&half fall=1 targ v(so2) val=$&half fall=1
meas tran x34 trig v(so2) val=$&half rise=2 targ v(sob2) val=$&half fall=2
let tr[34] = r34
let trimduty = max(trimduty, abs(r34 - f34))
let trimskew = max(trimskew, abs(x34))
meas tran r35 trig v(ph0s) val=$&half rise=2 targ v(so3) val=$&half rise=2
meas tran f35 trig v(ph0s) val=$&half fall=1 targ v(so3) val=$&half fall=1
meas tran x35 trig v(so3) val=$&half rise=2 targ v(sob3) val=$&half fall=2
let tr[35] = r35
let trimduty = max(trimduty, abs(r35 - f35))
let trimskew = max(trimskew, abs(x35))
meas tran r36 trig v(ph0s) val=$&half rise=2 targ v(so4) val=$&half rise=2
meas tran f36 trig v(ph0s) val=$&half fall=1 targ v(so4) val=$&half fall=1
meas tran x36 trig v(so4) val=$&half rise=2 targ v(sob4) val=$&half fall=2
let tr[36] = r36
let trimduty = max(trimduty, abs(r36 - f36))
let trimskew = max(trimskew, abs(x36))
meas tran r37 trig v(ph0s) val=$&half rise=2 targ v(so5) val=$&half rise=2
meas tran f37 trig v(ph0s) val=$&half fall=1 targ v(so5) val=$&half fall=1
meas tran x37 trig v(so5) val=$&half rise=2 targ v(sob5) val=$&half fall=2
let tr[37] = r37
let trimduty = max(trimduty, abs(r37 - f37))
let trimskew = max(trimskew, abs(x37))
meas tran r38 trig v(ph0s) val=$&half rise=2 targ v(so6) val=$&half rise=2
meas tran f38 trig v(ph0s) val=$&half fall=1 targ v(so6) val=$&half fall=1
meas tran x38 trig v(so6) val=$&half rise=2 targ v(sob6) val=$&half fall=2
let tr[38] = r38
let trimduty = max(trimduty, abs(r38 - f38))
let trimskew = max(trimskew, abs(x38))
meas tran r39 trig v(ph0s) val=$&half rise=2 targ v(so7) val=$&half rise=2
meas tran f39 trig v(ph0s) val=$&half fall=1 targ v(so7) val=$&half fall=1
meas tran x39 trig v(so7) val=$&half rise=2 targ v(sob7) val=$&half fall=2
let tr[39] = r39
let trimduty = max(trimduty, abs(r39 - f39))
let trimskew = max(trimskew, abs(x39))
destroy all
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = $vhigh
alter vt0_4 dc = 0
alter vt0_5 dc = $vhigh
alter vt1_0 dc = $vhigh
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = $vhigh
alter vt1_4 dc = 0
alter vt1_5 dc = $vhigh
alter vt2_0 dc = 0
alter vt2_1 dc = $vhigh
alter vt2_2 dc = 0
alter vt2_3 dc = $vhigh
alter vt2_4 dc = 0
alter vt2_5 dc = $vhigh
alter vt3_0 dc = $vhigh
alter vt3_1 dc = $vhigh
alter vt3_2 dc = 0
alter vt3_3 dc = $vhigh
alter vt3_4 dc = 0
alter vt3_5 dc = $vhigh
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = $vhigh
alter vt4_3 dc = $vhigh
alter vt4_4 dc = 0
alter vt4_5 dc = $vhigh
alter vt5_0 dc = $vhigh
alter vt5_1 dc = 0
alter vt5_2 dc = $vhigh
alter vt5_3 dc = $vhigh
alter vt5_4 dc = 0
alter vt5_5 dc = $vhigh
alter vt6_0 dc = 0
alter vt6_1 dc = $vhigh
alter vt6_2 dc = $vhigh
alter vt6_3 dc = $vhigh
alter vt6_4 dc = 0
alter vt6_5 dc = $vhigh
alter vt7_0 dc = $vhigh
alter vt7_1 dc = $vhigh
alter vt7_2 dc = $vhigh
alter vt7_3 dc = $vhigh
alter vt7_4 dc = 0
alter vt7_5 dc = $vhigh
tran 10p 4n
let half = v(vdd)[0]/2
meas tran r40 trig v(ph0s) val=$&half rise=2 targ v(so0) val=$&half rise=2
meas tran f40 trig v(ph0s) val=$&half fall=1 targ v(so0) val=$&half fall=1
meas tran x40 trig v(so0) val=$&half rise=2 targ v(sob0) val=$&half fall=2
let tr[40] = r40
let trimduty = max(trimduty, abs(r40 - f40))
let trimskew = max(trimskew, abs(x40))
meas tran r41 trig v(ph0s) val=$&half rise=2 targ v(so1) val=$&half rise=2
meas tran f41 trig v(ph0s) val=$&half fall=1 targ v(so1) val=$&half fall=1
meas tran x41 trig v(so1) val=$&half rise=2 targ v(sob1) val=$&half fall=2
let tr[41] = r41
let trimduty = max(trimduty, abs(r41 - f41))
let trimskew = max(trimskew, abs(x41))
meas tran r42 trig v(ph0s) val=$&half rise=2 targ v(so2) val=$&half rise=2
meas tran f42 trig v(ph0s) val=$&half fall=1 targ v(so2) val=$&half fall=1
meas tran x42 trig v(so2) val=$&half rise=2 targ v(sob2) val=$&half fall=2
let tr[42] = r42
let trimduty = max(trimduty, abs(r42 - f42))
let trimskew = max(trimskew, abs(x42))
meas tran r43 trig v(ph0s) val=$&half rise=2 targ v(so3) val=$&half rise=2
meas tran f43 trig v(ph0s) val=$&half fall=1 targ v(so3) val=$&half fall=1
meas tran x43 trig v(so3) val=$&half rise=2 targ v(sob3) val=$&half fall=2
let tr[43] = r43
let trimduty = max(trimduty, abs(r43 - f43))
let trimskew = max(trimskew, abs(x43))
meas tran r44 trig v(ph0s) val=$&half rise=2 targ v(so4) val=$&half rise=2
meas tran f44 trig v(ph0s) val=$&half fall=1 targ v(so4) val=$&half fall=1
meas tran x44 trig v(so4) val=$&half rise=2 targ v(sob4) val=$&half fall=2
let tr[44] = r44
let trimduty = max(trimduty, abs(r44 - f44))
let trimskew = max(trimskew, abs(x44))
meas tran r45 trig v(ph0s) val=$&half rise=2 targ v(so5) val=$&half rise=2
meas tran f45 trig v(ph0s) val=$&half fall=1 targ v(so5) val=$&half fall=1
meas tran x45 trig v(so5) val=$&half rise=2 targ v(sob5) val=$&half fall=2
let tr[45] = r45
let trimduty = max(trimduty, abs(r45 - f45))
let trimskew = max(trimskew, abs(x45))
meas tran r46 trig v(ph0s) val=$&half rise=2 targ v(so6) val=$&half rise=2
meas tran f46 trig v(ph0s) val=$&half fall=1 targ v(so6) val=$&half fall=1
meas tran x46 trig v(so6) val=$&half rise=2 targ v(sob6) val=$&half fall=2
let tr[46] = r46
let trimduty = max(trimduty, abs(r46 - f46))
let trimskew = max(trimskew, abs(x46))
meas tran r47 trig v(ph0s) val=$&half rise=2 targ v(so7) val=$&half rise=2
meas tran f47 trig v(ph0s) val=$&half fall=1 targ v(so7) val=$&half fall=1
meas tran x47 trig v(so7) val=$&half rise=2 targ v(sob7) val=$&half fall=2
let tr[47] = r47
let trimduty = max(trimduty, abs(r47 - f47))
let trimskew = max(trimskew, abs(x47))
destroy all
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = 0
alter vt0_4 dc = $vhigh
alter vt0_5 dc = $vhigh
alter vt1_0 dc = $vhigh
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = 0
alter vt1_4 dc = $vhigh
alter vt1_5 dc = $vhigh
alter vt2_0 dc = 0
alter vt2_1 dc = $vhigh
alter vt2_2 dc = 0
alter vt2_3 dc = 0
alter vt2_4 dc = $vhigh
alter vt2_5 dc = $vhigh
alter vt3_0 dc = $vhigh
alter vt3_1 dc = $vhigh
alter vt3_2 dc = 0
alter vt3_3 dc = 0
alter vt3_4 dc = $vhigh
alter vt3_5 dc = $vhigh
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = $vhigh
alter vt4_3 dc = 0
alter vt4_4 dc = $vhigh
alter vt4_5 dc = $vhigh
alter vt5_0 dc = $vhigh
alter vt5_1 dc = 0
alter vt5_2 dc = $vhigh
alter vt5_3 dc = 0
alter vt5_4 dc = $vhigh
alter vt5_5 dc = $vhigh
alter vt6_0 dc = 0
alter vt6_1 dc = $vhigh
alter vt6_2 dc = $vhigh
alter vt6_3 dc = 0
alter vt6_4 dc = $vhigh
alter vt6_5 dc = $vhigh
alter vt7_0 dc = $vhigh
alter vt7_1 dc = $vhigh
alter vt7_2 dc = $vhigh
alter vt7_3 dc = 0
alter vt7_4 dc = $vhigh
alter vt7_5 dc = $vhigh
tran 10p 4n
let half = v(vdd)[0]/2
meas tran r48 trig v(ph0s) val=$&half rise=2 targ v(so0) val=$&half rise=2
meas tran f48 trig v(ph0s) val=$&half fall=1 targ v(so0) val=$&half fall=1
meas tran x48 trig v(so0) val=$&half rise=2 targ v(sob0) val=$&half fall=2
let tr[48] = r48
let trimduty = max(trimduty, abs(r48 - f48))
let trimskew = max(trimskew, abs(x48))
meas tran r49 trig v(ph0s) val=$&half rise=2 targ v(so1) val=$&half rise=2
meas tran f49 trig v(ph0s) val=$&half fall=1 targ v(so1) val=$&half fall=1
meas tran x49 trig v(so1) val=$&half rise=2 targ v(sob1) val=$&half fall=2
let tr[49] = r49
let trimduty = max(trimduty, abs(r49 - f49))
let trimskew = max(trimskew, abs(x49))
meas tran r50 trig v(ph0s) val=$&half rise=2 targ v(so2) val=$&half rise=2
meas tran f50 trig v(ph0s) val=$&half fall=1 targ v(so2) val=$&half fall=1
meas tran x50 trig v(so2) val=$&half rise=2 targ v(sob2) val=$&half fall=2
let tr[50] = r50
let trimduty = max(trimduty, abs(r50 - f50))
let trimskew = max(trimskew, abs(x50))
meas tran r51 trig v(ph0s) val=$&half rise=2 targ v(so3) val=$&half rise=2
meas tran f51 trig v(ph0s) val=$&half fall=1 targ v(so3) val=$&half fall=1
meas tran x51 trig v(so3) val=$&half rise=2 targ v(sob3) val=$&half fall=2
let tr[51] = r51
let trimduty = max(trimduty, abs(r51 - f51))
let trimskew = max(trimskew, abs(x51))
meas tran r52 trig v(ph0s) val=$&half rise=2 targ v(so4) val=$&half rise=2
meas tran f52 trig v(ph0s) val=$&half fall=1 targ v(so4) val=$&half fall=1
meas tran x52 trig v(so4) val=$&half rise=2 targ v(sob4) val=$&half fall=2
let tr[52] = r52
let trimduty = max(trimduty, abs(r52 - f52))
let trimskew = max(trimskew, abs(x52))
meas tran r53 trig v(ph0s) val=$&half rise=2 targ v(so5) val=$&half rise=2
meas tran f53 trig v(ph0s) val=$&half fall=1 targ v(so5) val=$&half fall=1
meas tran x53 trig v(so5) val=$&half rise=2 targ v(sob5) val=$&half fall=2
let tr[53] = r53
let trimduty = max(trimduty, abs(r53 - f53))
let trimskew = max(trimskew, abs(x53))
meas tran r54 trig v(ph0s) val=$&half rise=2 targ v(so6) val=$&half rise=2
meas tran f54 trig v(ph0s) val=$&half fall=1 targ v(so6) val=$&half fall=1
meas tran x54 trig v(so6) val=$&half rise=2 targ v(sob6) val=$&half fall=2
let tr[54] = r54
let trimduty = max(trimduty, abs(r54 - f54))
let trimskew = max(trimskew, abs(x54))
meas tran r55 trig v(ph0s) val=$&half rise=2 targ v(so7) val=$&half rise=2
meas tran f55 trig v(ph0s) val=$&half fall=1 targ v(so7) val=$&half fall=1
meas tran x55 trig v(so7) val=$&half rise=2 targ v(sob7) val=$&half fall=2
let tr[55] = r55
let trimduty = max(trimduty, abs(r55 - f55))
let trimskew = max(trimskew, abs(x55))
destroy all
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = $vhigh
alter vt0_4 dc = $vhigh
alter vt0_5 dc = $vhigh
alter vt1_0 dc = $vhigh
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = $vhigh
alter vt1_4 dc = $vhigh
alter vt1_5 dc = $vhigh
alter vt2_0 dc = 0
alter vt2_1 dc = $vhigh
alter vt2_2 dc = 0
alter vt2_3 dc = $vhigh
alter vt2_4 dc = $vhigh
alter vt2_5 dc = $vhigh
alter vt3_0 dc = $vhigh
alter vt3_1 dc = $vhigh
alter vt3_2 dc = 0
alter vt3_3 dc = $vhigh
alter vt3_4 dc = $vhigh
alter vt3_5 dc = $vhigh
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = $vhigh
alter vt4_3 dc = $vhigh
alter vt4_4 dc = $vhigh
alter vt4_5 dc = $vhigh
alter vt5_0 dc = $vhigh
alter vt5_1 dc = 0
alter vt5_2 dc = $vhigh
alter vt5_3 dc = $vhigh
alter vt5_4 dc = $vhigh
alter vt5_5 dc = $vhigh
alter vt6_0 dc = 0
alter vt6_1 dc = $vhigh
alter vt6_2 dc = $vhigh
alter vt6_3 dc = $vhigh
alter vt6_4 dc = $vhigh
alter vt6_5 dc = $vhigh
alter vt7_0 dc = $vhigh
alter vt7_1 dc = $vhigh
alter vt7_2 dc = $vhigh
alter vt7_3 dc = $vhigh
alter vt7_4 dc = $vhigh
alter vt7_5 dc = $vhigh
tran 10p 4n
let half = v(vdd)[0]/2
meas tran r56 trig v(ph0s) val=$&half rise=2 targ v(so0) val=$&half rise=2
meas tran f56 trig v(ph0s) val=$&half fall=1 targ v(so0) val=$&half fall=1
meas tran x56 trig v(so0) val=$&half rise=2 targ v(sob0) val=$&half fall=2
let tr[56] = r56
let trimduty = max(trimduty, abs(r56 - f56))
let trimskew = max(trimskew, abs(x56))
meas tran r57 trig v(ph0s) val=$&half rise=2 targ v(so1) val=$&half rise=2
meas tran f57 trig v(ph0s) val=$&half fall=1 targ v(so1) val=$&half fall=1
meas tran x57 trig v(so1) val=$&half rise=2 targ v(sob1) val=$&half fall=2
let tr[57] = r57
let trimduty = max(trimduty, abs(r57 - f57))
let trimskew = max(trimskew, abs(x57))
meas tran r58 trig v(ph0s) val=$&half rise=2 targ v(so2) val=$&half rise=2
meas tran f58 trig v(ph0s) val=$&half fall=1 targ v(so2) val=$&half fall=1
meas tran x58 trig v(so2) val=$&half rise=2 targ v(sob2) val=$&half fall=2
let tr[58] = r58
let trimduty = max(trimduty, abs(r58 - f58))
let trimskew = max(trimskew, abs(x58))
meas tran r59 trig v(ph0s) val=$&half rise=2 targ v(so3) val=$&half rise=2
meas tran f59 trig v(ph0s) val=$&half fall=1 targ v(so3) val=$&half fall=1
meas tran x59 trig v(so3) val=$&half rise=2 targ v(sob3) val=$&half fall=2
let tr[59] = r59
let trimduty = max(trimduty, abs(r59 - f59))
let trimskew = max(trimskew, abs(x59))
meas tran r60 trig v(ph0s) val=$&half rise=2 targ v(so4) val=$&half rise=2
meas tran f60 trig v(ph0s) val=$&half fall=1 targ v(so4) val=$&half fall=1
meas tran x60 trig v(so4) val=$&half rise=2 targ v(sob4) val=$&half fall=2
let tr[60] = r60
let trimduty = max(trimduty, abs(r60 - f60))
let trimskew = max(trimskew, abs(x60))
meas tran r61 trig v(ph0s) val=$&half rise=2 targ v(so5) val=$&half rise=2
meas tran f61 trig v(ph0s) val=$&half fall=1 targ v(so5) val=$&half fall=1
meas tran x61 trig v(so5) val=$&half rise=2 targ v(sob5) val=$&half fall=2
let tr[61] = r61
let trimduty = max(trimduty, abs(r61 - f61))
let trimskew = max(trimskew, abs(x61))
meas tran r62 trig v(ph0s) val=$&half rise=2 targ v(so6) val=$&half rise=2
meas tran f62 trig v(ph0s) val=$&half fall=1 targ v(so6) val=$&half fall=1
meas tran x62 trig v(so6) val=$&half rise=2 targ v(sob6) val=$&half fall=2
let tr[62] = r62
let trimduty = max(trimduty, abs(r62 - f62))
let trimskew = max(trimskew, abs(x62))
meas tran r63 trig v(ph0s) val=$&half rise=2 targ v(so7) val=$&half rise=2
meas tran f63 trig v(ph0s) val=$&half fall=1 targ v(so7) val=$&half fall=1
meas tran x63 trig v(so7) val=$&half rise=2 targ v(sob7) val=$&half fall=2
let tr[63] = r63
let trimduty = max(trimduty, abs(r63 - f63))
let trimskew = max(trimskew, abs(x63))
destroy all

let smin = 1
let smax = -1
let code = 0
while code < 63
  let step = tr[code + 1] - tr[code]
  let smin = min(smin, step)
  let smax = max(smax, step)
  let code = code + 1
end
let smin = smin*1e12
let smax = smax*1e12
let reachlo = (tr[32] - tr[0])*1e12
let reachhi = (tr[63] - tr[32])*1e12
let trimduty = trimduty/2e-9*100
let trimskew = trimskew*1e12
echo "trim_skew_max_ps = $&trimskew"
echo "trim_step_min_ps = $&smin"
echo "trim_step_max_ps = $&smax"
echo "trim_reach_below_ps = $&reachlo"
echo "trim_reach_above_ps = $&reachhi"
echo "trim_duty_error_pct = $&trimduty"

* data path, sweep buffers back at code 32
alter vt0_0 dc = 0
alter vt0_1 dc = 0
alter vt0_2 dc = 0
alter vt0_3 dc = 0
alter vt0_4 dc = 0
alter vt0_5 dc = $vhigh
alter vt1_0 dc = 0
alter vt1_1 dc = 0
alter vt1_2 dc = 0
alter vt1_3 dc = 0
alter vt1_4 dc = 0
alter vt1_5 dc = $vhigh
alter vt2_0 dc = 0
alter vt2_1 dc = 0
alter vt2_2 dc = 0
alter vt2_3 dc = 0
alter vt2_4 dc = 0
alter vt2_5 dc = $vhigh
alter vt3_0 dc = 0
alter vt3_1 dc = 0
alter vt3_2 dc = 0
alter vt3_3 dc = 0
alter vt3_4 dc = 0
alter vt3_5 dc = $vhigh
alter vt4_0 dc = 0
alter vt4_1 dc = 0
alter vt4_2 dc = 0
alter vt4_3 dc = 0
alter vt4_4 dc = 0
alter vt4_5 dc = $vhigh
alter vt5_0 dc = 0
alter vt5_1 dc = 0
alter vt5_2 dc = 0
alter vt5_3 dc = 0
alter vt5_4 dc = 0
alter vt5_5 dc = $vhigh
alter vt6_0 dc = 0
alter vt6_1 dc = 0
alter vt6_2 dc = 0
alter vt6_3 dc = 0
alter vt6_4 dc = 0
alter vt6_5 dc = $vhigh
alter vt7_0 dc = 0
alter vt7_1 dc = 0
alter vt7_2 dc = 0
alter vt7_3 dc = 0
alter vt7_4 dc = 0
alter vt7_5 dc = $vhigh
alter vtrim1_0 dc = 0
alter vtrim1_1 dc = 0
alter vtrim1_2 dc = 0
alter vtrim1_3 dc = 0
alter vtrim1_4 dc = 0
alter vtrim1_5 dc = $vhigh
alter vtrim2_0 dc = 0
alter vtrim2_1 dc = 0
alter vtrim2_2 dc = 0
alter vtrim2_3 dc = 0
alter vtrim2_4 dc = 0
alter vtrim2_5 dc = $vhigh
tran 10p 43.65n
let half = v(vdd)[0]/2

* insertion delay, duty and skew at code 32
let skew = 0
let duty = 0
meas tran dr_ph0 trig v(ph0) val=$&half rise=2 targ v(p0) val=$&half rise=2
meas tran df_ph0 trig v(ph0) val=$&half fall=2 targ v(p0) val=$&half fall=2
meas tran sr_ph0 trig v(p0) val=$&half rise=2 targ v(pb0) val=$&half fall=2
meas tran sf_ph0 trig v(p0) val=$&half fall=2 targ v(pb0) val=$&half rise=2
let skew = max(skew, max(abs(sr_ph0), abs(sf_ph0)))
let duty = max(duty, abs(dr_ph0 - df_ph0))
meas tran dr_ph1 trig v(ph1) val=$&half rise=2 targ v(p1) val=$&half rise=2
meas tran df_ph1 trig v(ph1) val=$&half fall=2 targ v(p1) val=$&half fall=2
meas tran sr_ph1 trig v(p1) val=$&half rise=2 targ v(pb1) val=$&half fall=2
meas tran sf_ph1 trig v(p1) val=$&half fall=2 targ v(pb1) val=$&half rise=2
let skew = max(skew, max(abs(sr_ph1), abs(sf_ph1)))
let duty = max(duty, abs(dr_ph1 - df_ph1))
meas tran dr_ph2 trig v(ph2) val=$&half rise=2 targ v(p2) val=$&half rise=2
meas tran df_ph2 trig v(ph2) val=$&half fall=2 targ v(p2) val=$&half fall=2
meas tran sr_ph2 trig v(p2) val=$&half rise=2 targ v(pb2) val=$&half fall=2
meas tran sf_ph2 trig v(p2) val=$&half fall=2 targ v(pb2) val=$&half rise=2
let skew = max(skew, max(abs(sr_ph2), abs(sf_ph2)))
let duty = max(duty, abs(dr_ph2 - df_ph2))
meas tran dr_ph3 trig v(ph3) val=$&half rise=2 targ v(p3) val=$&half rise=2
meas tran df_ph3 trig v(ph3) val=$&half fall=2 targ v(p3) val=$&half fall=2
meas tran sr_ph3 trig v(p3) val=$&half rise=2 targ v(pb3) val=$&half fall=2
meas tran sf_ph3 trig v(p3) val=$&half fall=2 targ v(pb3) val=$&half rise=2
let skew = max(skew, max(abs(sr_ph3), abs(sf_ph3)))
let duty = max(duty, abs(dr_ph3 - df_ph3))
meas tran dr_clk250 trig v(clk) val=$&half rise=2 targ v(ck250) val=$&half rise=2
meas tran df_clk250 trig v(clk) val=$&half fall=2 targ v(ck250) val=$&half fall=2
meas tran sr_clk250 trig v(ck250) val=$&half rise=2 targ v(ck250b) val=$&half fall=2
meas tran sf_clk250 trig v(ck250) val=$&half fall=2 targ v(ck250b) val=$&half rise=2
let skew250 = max(abs(sr_clk250), abs(sf_clk250))*1e12
let duty = max(duty, abs(dr_clk250 - df_clk250))
let ins = dr_ph0*1e12
echo "clkbuf_delay_ps = $&ins"
let ins = dr_clk250*1e12
echo "clkbuf_delay_clk250_ps = $&ins"
let skew = skew*1e12
echo "clkbuf_skew_ps = $&skew"
* the clk250 buffer drives the gearbox and the 8:4 mux on cko and leaves ckob open,
* so its skew is printed apart
echo "clkbuf_skew_clk250_ps = $&skew250"
* duty error in percent of the 2 ns period, clk250 scaled to its own 4 ns
let duty = duty/2e-9*100
echo "duty_error_pct = $&duty"

* q changes after each buffered clk250 edge, against lane 3 and lane 0 closing
let qmin = 1
let qmax = 0
let setup = 1
let hold = 1
let edge = 3
while edge < 22
  meas tran tedge when v(ck250)=$&half cross=$&edge
  let tend = tedge + 1e-9
  let first = 1
  let last = 0
  meas tran qhi max v(q0) from=$&tedge to=$&tend
  meas tran qlo min v(q0) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q0)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q0)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q1) from=$&tedge to=$&tend
  meas tran qlo min v(q1) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q1)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q1)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q2) from=$&tedge to=$&tend
  meas tran qlo min v(q2) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q2)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q2)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q3) from=$&tedge to=$&tend
  meas tran qlo min v(q3) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q3)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q3)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  if last > 0
    let qmin = min(qmin, first - tedge)
    let qmax = max(qmax, last - tedge)
    let tfrom = tedge - 1e-9
    meas tran tclose3 when v(p1)=$&half fall=1 from=$&tfrom
    let tfrom = tedge - 0.5e-9
    meas tran tclose0 when v(p2)=$&half fall=1 from=$&tfrom
    let setup = min(setup, tclose0 - last)
    let hold = min(hold, first - tclose3)
  end
  let edge = edge + 1
end
let qmin = qmin*1e12
let qmax = qmax*1e12
echo "mux84_delay_min_ps = $&qmin"
echo "mux84_delay_max_ps = $&qmax"
let setup = setup*1e12
let hold = hold*1e12
echo "setup_slack_ps = $&setup"
echo "hold_slack_ps = $&hold"

* y sampled at the ui centres behind the buffered ph0
let sent = 0*vector(64)
let sent = 0*vector(64)
let sent[0] = 1
let sent[15] = 1
let sent[16] = 1
let sent[18] = 1
let sent[21] = 1
let sent[23] = 1
let sent[25] = 1
let sent[27] = 1
let sent[28] = 1
let sent[30] = 1
let sent[36] = 1
let sent[37] = 1
let sent[38] = 1
let sent[39] = 1
let sent[40] = 1
let sent[41] = 1
let sent[42] = 1
let sent[43] = 1
let sent[49] = 1
let sent[50] = 1
let sent[52] = 1
let sent[53] = 1
let sent[56] = 1
let sent[59] = 1
let sent[62] = 1
let sent[63] = 1
let errors = 0
let k = 0
while k < 64
  let ts = 11.25e-9 + dr_ph0 + 0.5e-9*k
  meas tran yk find v(y) at=$&ts
  let got = yk gt half
  let errors = errors + abs(got - sent[k])
  let k = k + 1
end
echo "serial_bits = 64"
echo "serial_errors = $&errors"
destroy all

* lane 3 hold with ph1 at its latest
alter vtrim1_0 dc = $vhigh
alter vtrim1_1 dc = $vhigh
alter vtrim1_2 dc = $vhigh
alter vtrim1_3 dc = $vhigh
alter vtrim1_4 dc = $vhigh
alter vtrim1_5 dc = $vhigh
alter vtrim2_0 dc = 0
alter vtrim2_1 dc = 0
alter vtrim2_2 dc = 0
alter vtrim2_3 dc = 0
alter vtrim2_4 dc = 0
alter vtrim2_5 dc = $vhigh
tran 10p 43.65n
let half = v(vdd)[0]/2

meas tran dr_ph0 trig v(ph0) val=$&half rise=2 targ v(p0) val=$&half rise=2

* q changes after each buffered clk250 edge, against lane 3 and lane 0 closing
let qmin = 1
let qmax = 0
let setup = 1
let hold = 1
let edge = 3
while edge < 22
  meas tran tedge when v(ck250)=$&half cross=$&edge
  let tend = tedge + 1e-9
  let first = 1
  let last = 0
  meas tran qhi max v(q0) from=$&tedge to=$&tend
  meas tran qlo min v(q0) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q0)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q0)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q1) from=$&tedge to=$&tend
  meas tran qlo min v(q1) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q1)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q1)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q2) from=$&tedge to=$&tend
  meas tran qlo min v(q2) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q2)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q2)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q3) from=$&tedge to=$&tend
  meas tran qlo min v(q3) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q3)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q3)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  if last > 0
    let qmin = min(qmin, first - tedge)
    let qmax = max(qmax, last - tedge)
    let tfrom = tedge - 1e-9
    meas tran tclose3 when v(p1)=$&half fall=1 from=$&tfrom
    let tfrom = tedge - 0.5e-9
    meas tran tclose0 when v(p2)=$&half fall=1 from=$&tfrom
    let setup = min(setup, tclose0 - last)
    let hold = min(hold, first - tclose3)
  end
  let edge = edge + 1
end
let setup = setup*1e12
let hold = hold*1e12
echo "setup_slack_trim1_63_ps = $&setup"
echo "hold_slack_trim1_63_ps = $&hold"

* y sampled at the ui centres behind the buffered ph0
let sent = 0*vector(64)
let sent = 0*vector(64)
let sent[0] = 1
let sent[15] = 1
let sent[16] = 1
let sent[18] = 1
let sent[21] = 1
let sent[23] = 1
let sent[25] = 1
let sent[27] = 1
let sent[28] = 1
let sent[30] = 1
let sent[36] = 1
let sent[37] = 1
let sent[38] = 1
let sent[39] = 1
let sent[40] = 1
let sent[41] = 1
let sent[42] = 1
let sent[43] = 1
let sent[49] = 1
let sent[50] = 1
let sent[52] = 1
let sent[53] = 1
let sent[56] = 1
let sent[59] = 1
let sent[62] = 1
let sent[63] = 1
let errors = 0
let k = 0
while k < 64
  let ts = 11.25e-9 + dr_ph0 + 0.5e-9*k
  meas tran yk find v(y) at=$&ts
  let got = yk gt half
  let errors = errors + abs(got - sent[k])
  let k = k + 1
end
echo "serial_errors_trim1_63 = $&errors"
destroy all

* lane 0 setup with ph2 at its earliest
alter vtrim1_0 dc = 0
alter vtrim1_1 dc = 0
alter vtrim1_2 dc = 0
alter vtrim1_3 dc = 0
alter vtrim1_4 dc = 0
alter vtrim1_5 dc = $vhigh
alter vtrim2_0 dc = 0
alter vtrim2_1 dc = 0
alter vtrim2_2 dc = 0
alter vtrim2_3 dc = 0
alter vtrim2_4 dc = 0
alter vtrim2_5 dc = 0
tran 10p 43.65n
let half = v(vdd)[0]/2

meas tran dr_ph0 trig v(ph0) val=$&half rise=2 targ v(p0) val=$&half rise=2

* q changes after each buffered clk250 edge, against lane 3 and lane 0 closing
let qmin = 1
let qmax = 0
let setup = 1
let hold = 1
let edge = 3
while edge < 22
  meas tran tedge when v(ck250)=$&half cross=$&edge
  let tend = tedge + 1e-9
  let first = 1
  let last = 0
  meas tran qhi max v(q0) from=$&tedge to=$&tend
  meas tran qlo min v(q0) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q0)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q0)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q1) from=$&tedge to=$&tend
  meas tran qlo min v(q1) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q1)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q1)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q2) from=$&tedge to=$&tend
  meas tran qlo min v(q2) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q2)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q2)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  meas tran qhi max v(q3) from=$&tedge to=$&tend
  meas tran qlo min v(q3) from=$&tedge to=$&tend
  if qhi > half & qlo < half
    meas tran tq when v(q3)=$&half cross=1 from=$&tedge to=$&tend
    let first = min(first, tq)
    meas tran tq when v(q3)=$&half cross=last from=$&tedge to=$&tend
    let last = max(last, tq)
  end
  if last > 0
    let qmin = min(qmin, first - tedge)
    let qmax = max(qmax, last - tedge)
    let tfrom = tedge - 1e-9
    meas tran tclose3 when v(p1)=$&half fall=1 from=$&tfrom
    let tfrom = tedge - 0.5e-9
    meas tran tclose0 when v(p2)=$&half fall=1 from=$&tfrom
    let setup = min(setup, tclose0 - last)
    let hold = min(hold, first - tclose3)
  end
  let edge = edge + 1
end
let setup = setup*1e12
let hold = hold*1e12
echo "setup_slack_trim2_0_ps = $&setup"
echo "hold_slack_trim2_0_ps = $&hold"

* y sampled at the ui centres behind the buffered ph0
let sent = 0*vector(64)
let sent = 0*vector(64)
let sent[0] = 1
let sent[15] = 1
let sent[16] = 1
let sent[18] = 1
let sent[21] = 1
let sent[23] = 1
let sent[25] = 1
let sent[27] = 1
let sent[28] = 1
let sent[30] = 1
let sent[36] = 1
let sent[37] = 1
let sent[38] = 1
let sent[39] = 1
let sent[40] = 1
let sent[41] = 1
let sent[42] = 1
let sent[43] = 1
let sent[49] = 1
let sent[50] = 1
let sent[52] = 1
let sent[53] = 1
let sent[56] = 1
let sent[59] = 1
let sent[62] = 1
let sent[63] = 1
let errors = 0
let k = 0
while k < 64
  let ts = 11.25e-9 + dr_ph0 + 0.5e-9*k
  meas tran yk find v(y) at=$&ts
  let got = yk gt half
  let errors = errors + abs(got - sent[k])
  let k = k + 1
end
echo "serial_errors_trim2_0 = $&errors"
destroy all

.endc

.end
