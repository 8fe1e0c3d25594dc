mertx serial path, rise and fall crossings from the nibble latches to dp and dn

.include wires.spice

vsup vdd 0 {vdd}

* clocks at the pins, 50 ps 10 to 90 % edges through 100 ohm
vph0 ph0_src 0 pulse(0 1.8 968.75p 62.5p 62.5p 937.5p 2n)
vph1 ph1_src 0 pulse(0 1.8 1468.75p 62.5p 62.5p 937.5p 2n)
vph2 ph2_src 0 pulse(0 1.8 1968.75p 62.5p 62.5p 937.5p 2n)
vph3 ph3_src 0 pulse(0 1.8 2468.75p 62.5p 62.5p 937.5p 2n)
vclk250 clk250_src 0 pulse(0 1.8 2568.75p 62.5p 62.5p 1937.5p 4n)
rph0 ph0_src ph0_in 100
rph1 ph1_src ph1_in 100
rph2 ph2_src ph2_in 100
rph3 ph3_src ph3_in 100
rclk250 clk250_src clk250_in 100

* ph2 trim, code 32 unless a run sets it
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* phase buffers and clk250 buffer
xcb0 ph0_in 0 0 0 0 0 vdd p0 pb0 vdd 0 tx_clkbuf
xcb1 ph1_in 0 0 0 0 0 vdd p1 pb1 vdd 0 tx_clkbuf
xcb2 ph2_in trim0 trim1 trim2 trim3 trim4 trim5 p2 pb2 vdd 0 tx_clkbuf
xcb3 ph3_in 0 0 0 0 0 vdd p3 pb3 vdd 0 tx_clkbuf
xcbc clk250_in 0 0 0 0 0 vdd c250 c250b vdd 0 tx_clkbuf

* bytes, one every 4 ns from 3.3 ns, each bit repeating with its own period
* the periods of 2 to 7 bytes give every lane both edges after runs of one, two and three bits
* bytes leave 0.7 ns after the clk250 pin edge, about where the gearbox launches them behind the
* buffered clock. from 3 ns they changed together with the buffered edge at ss, q followed b while
* the mux switched, and the 8:4 delay read about 100 ps longer than in the phase bench
vb0 b0_src 0 pulse({vdd} 0 11.3n 125p 125p 7.875n 24n)
vb1 b1_src 0 pulse({vdd} 0 3.3n 125p 125p 11.875n 16n)
vb2 b2_src 0 pulse(0 {vdd} 3.3n 125p 125p 3.875n 8n)
vb3 b3_src 0 pulse({vdd} 0 3.3n 125p 125p 3.875n 28n)
vb4 b4_src 0 pulse(0 {vdd} 3.3n 125p 125p 3.875n 12n)
vb5 b5_src 0 pulse({vdd} 0 3.3n 125p 125p 3.875n 16n)
vb6 b6_src 0 pulse(0 {vdd} 3.3n 125p 125p 11.875n 20n)
vb7 b7_src 0 pulse({vdd} 0 3.3n 125p 125p 11.875n 16n)
rb0 b0_src b0 200
rb1 b1_src b1 200
rb2 b2_src b2 200
rb3 b3_src b3 200
rb4 b4_src b4 200
rb5 b5_src b5 200
rb6 b6_src b6 200
rb7 b7_src b7 200

* data path
xm84 b0 b1 b2 b3 b4 b5 b6 b7 c250 q0 q1 q2 q3 vdd 0 tx_mux84
xm4 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 y vdd 0 tx_mux4
xpre y dp dn vdd 0 tx_predrv
xpg dp dn 0 vdd 0 vdd pe_p pe_n pe_pb pe_nb vdd 0 tx_pulsegen

* gearbox clock pins and net
xgbn gb_clk c250 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgbp gb_clk c250 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_gearbox c250 0 19f

* driver switch gates, sources and drains held near their lane levels
vtop top 0 1.3
vout out 0 0.9
vbottom bottom 0 0.45
xswpp out dp top top sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswnp out dp bottom 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xswpn out dn top top sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswnn out dn bottom 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpep out pe_p top top sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=4.35 as=5.8 pd=30.87 ps=41.16
xpen out pe_n top top sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=4.35 as=5.8 pd=30.87 ps=41.16
cpepb pe_pb 0 20f
cpenb pe_nb 0 20f

* wires between blocks, from the floorplan
cw_ph0 ph0_in 0 {cw_ph0}
cw_ph1 ph1_in 0 {cw_ph1}
cw_ph2 ph2_in 0 {cw_ph2}
cw_ph3 ph3_in 0 {cw_ph3}
cw_clk250 clk250_in 0 {cw_clk250}
cw_c250 c250 0 {cw_c250}
cw_p0 p0 0 {cw_p0}
cw_p1 p1 0 {cw_p1}
cw_p2 p2 0 {cw_p2}
cw_p3 p3 0 {cw_p3}
cw_pb0 pb0 0 {cw_pb0}
cw_pb1 pb1 0 {cw_pb1}
cw_pb2 pb2 0 {cw_pb2}
cw_pb3 pb3 0 {cw_pb3}
cw_b0 b0 0 {cw_b0}
cw_b1 b1 0 {cw_b1}
cw_b2 b2 0 {cw_b2}
cw_b3 b3 0 {cw_b3}
cw_b4 b4 0 {cw_b4}
cw_b5 b5 0 {cw_b5}
cw_b6 b6 0 {cw_b6}
cw_b7 b7 0 {cw_b7}
cw_q0 q0 0 {cw_q0}
cw_q1 q1 0 {cw_q1}
cw_q2 q2 0 {cw_q2}
cw_q3 q3 0 {cw_q3}
cw_y y 0 {cw_y}
cw_dp dp 0 {cw_dp}
cw_dn dn 0 {cw_dn}
cw_pe_p pe_p 0 {cw_pe_p}
cw_pe_n pe_n 0 {cw_pe_n}
cw_pe_pb pe_pb 0 {cw_pe_pb}
cw_pe_nb pe_nb 0 {cw_pe_nb}

.options klu method=gear

.control
set num_threads=1
let ui = 500p
let cycle = 2n
let stop = 62n
let start = 9n
let trim_code = 32

while trim_code >= 0
  if trim_code = 0
    alter vtrim5 dc = 0
  end
  tran 1p $&stop 0 5p
  let half = v(vdd)[0]/2
  let last = stop - ui

  * phase buffer delays
  meas tran tp0 when v(p0)=$&half rise=3
  meas tran tp2f when v(p2)=$&half fall=3
  let p0_delay = 1e12*(tp0 - 1n - 2*cycle)
  let p2_fall_delay = 1e12*(tp2f - 3n - 2*cycle)
  echo "p0_delay_ps_code$&trim_code = $&p0_delay"
  echo "p2_fall_delay_ps_code$&trim_code = $&p2_fall_delay"

  * nibble change window, q0 against the lane 0 gate opening and every q against the lane 3
  * latch close, at every buffered clk250 edge
  let setup_worst = 1
  let hold_worst = 1
  let delay_first = 1
  let delay_last = 0
  let edge = 1
  while edge <= 26
    let rising_edge = edge - 2*floor(edge/2)
    if rising_edge = 1
      let clk_count = floor((edge + 1)/2)
      meas tran tc when v(c250)=$&half rise=$&clk_count
    else
      let clk_count = floor(edge/2)
      meas tran tc when v(c250)=$&half fall=$&clk_count
    end
    let first = 1
    let later = 0
    let lane0_change = 0
    let lane = 0
    while lane < 4
      let before = tc
      let after = tc + 1n
      meas tran qb find v(q$&lane) at=$&before
      meas tran qa find v(q$&lane) at=$&after
      if (qb - half)*(qa - half) < 0
        meas tran tq when v(q$&lane)=$&half cross=1 td=$&before
        if tq < first
          let first = tq
        end
        if tq > later
          let later = tq
        end
        if lane = 0
          let lane0_change = tq
        end
      end
      let lane = lane + 1
    end
    if later > 0
      let window_start = tc - 0.5n
      meas tran lane0_open when v(p0)=$&half rise=1 td=$&window_start
      let window_start = tc - 1n
      meas tran lane3_close when v(p1)=$&half fall=1 td=$&window_start
      if lane0_change > 0
        if lane0_open - lane0_change < setup_worst
          let setup_worst = lane0_open - lane0_change
        end
      end
      if first - lane3_close < hold_worst
        let hold_worst = first - lane3_close
      end
      if first - tc < delay_first
        let delay_first = first - tc
      end
      if later - tc > delay_last
        let delay_last = later - tc
      end
    end
    let edge = edge + 1
  end
  let figure = 1e12*setup_worst
  echo "lane0_setup_ps_code$&trim_code = $&figure"
  let figure = 1e12*hold_worst
  echo "lane3_hold_ps_code$&trim_code = $&figure"
  let figure = 1e12*delay_first
  echo "mux84_first_ps_code$&trim_code = $&figure"
  let figure = 1e12*delay_last
  echo "mux84_last_ps_code$&trim_code = $&figure"

  * crossings of y, yb and dp - dn, each by the buffered phase rise that launches it
  let node = 0
  while node < 3
    if node = 0
      let wave = v(y) - half
      let sense = 1
    end
    if node = 1
      let wave = v(xpre.yb) - half
      let sense = -1
    end
    if node = 2
      let wave = v(dp) - v(dn)
      let sense = 1
    end
    meas tran t1 when wave=0 cross=1 td=$&start
    let offset = t1 - tp0 - ui*floor((t1 - tp0)/ui)
    let index = floor((t1 - tp0)/ui) - 1
    let sample_time = tp0 + index*ui + offset + ui/2
    meas tran previous find wave at=$&sample_time
    let rise_sum = 0
    let rise_count = 0
    let rise_min = 1
    let rise_max = -1
    let fall_sum = 0
    let fall_count = 0
    let fall_min = 1
    let fall_max = -1
    let lane_sum = vector(4)*0
    let lane_count = vector(4)*0
    let high_worst = 2
    let low_worst = -2
    while sample_time < last - ui
      let index = index + 1
      let earlier = sample_time
      let sample_time = tp0 + index*ui + offset + ui/2
      meas tran present find wave at=$&sample_time
      let settle_time = sample_time + ui/2 - 20p
      meas tran settled find wave at=$&settle_time
      if present > 0
        let high_worst = min(high_worst, settled)
      else
        let low_worst = max(low_worst, settled)
      end
      if present*previous < 0
        meas tran tc when wave=0 cross=1 td=$&earlier
        let delay = tc - tp0 - index*ui
        let lane = index - 4*floor(index/4)
        let lane_sum[lane] = lane_sum[lane] + delay
        let lane_count[lane] = lane_count[lane] + 1
        if present*sense > 0
          let rise_sum = rise_sum + delay
          let rise_count = rise_count + 1
          let rise_min = min(rise_min, delay)
          let rise_max = max(rise_max, delay)
        else
          let fall_sum = fall_sum + delay
          let fall_count = fall_count + 1
          let fall_min = min(fall_min, delay)
          let fall_max = max(fall_max, delay)
        end
      end
      let previous = present
    end
    if node = 0
      set name = y
    end
    if node = 1
      set name = yb
    end
    if node = 2
      set name = dpdn
    end
    let rise = 1e12*rise_sum/rise_count
    let fall = 1e12*fall_sum/fall_count
    let figure = rise - fall
    echo "{$name}_rise_ps_code$&trim_code = $&rise"
    echo "{$name}_fall_ps_code$&trim_code = $&fall"
    echo "{$name}_rise_fall_ps_code$&trim_code = $&figure"
    let figure = 1e12*max(rise_max - rise_min, fall_max - fall_min)
    echo "{$name}_spread_ps_code$&trim_code = $&figure"
    let figure = rise_count + fall_count
    echo "{$name}_edges_code$&trim_code = $&figure"
    let figure = min(high_worst, -low_worst)
    echo "{$name}_settled_v_code$&trim_code = $&figure"
    let lane = 0
    while lane < 4
      let figure = 1e12*lane_sum[lane]/lane_count[lane]
      echo "{$name}_lane{$&lane}_ps_code$&trim_code = $&figure"
      let lane = lane + 1
    end
    let node = node + 1
  end
  let trim_code = trim_code - 32
end
.endc
.end
