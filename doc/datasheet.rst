mertx datasheet
===============

mertx is a 2 Gb/s NRZ current-mode transmitter lane in SKY130 at 1.8 V. A 16-bit word at 125 MHz is
cut into bytes at 250 MHz, serialised by an 8:4 latch-mux and a 4:1 transmission-gate mux on four
quarter-rate phases, and sent by a bridged-switch current-source driver with a 100 ohm termination whose
common mode is held by a feedback amplifier. Lanes 1 to 3 are retimed by latches in front of the 4:1 mux,
and lane 0 goes straight from the 8:4 mux, whose q0 holds through that lane's UI. A second bridge adds a current pulse on every transition, with
a 3-bit duration from an inverter-chain delay and a 2-bit current. The logic holds the registers, the PRBS
generators, a loop that trims the spacing of the four phases through an RC and a clocked comparator on the
pre-driver output, and a bring-up sequencer. A firmware library trains the lane through the registers against
the receiver's reported margin.

Every figure below names its run and says whether it comes from the schematic netlists (with junction areas
and estimated wire loads), from the extracted layout of tx_driver or from the link model. tx_driver is drawn,
and every bench that holds it simulates its C-only extraction with every other block from its schematic. Such
figures are labelled "extracted driver".

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - w0..w15
     - in
     - data word, 125 MHz, w0 leaves first
   * - wsync
     - in
     - word sync, launched with each word and high for its first 4 ns
   * - clk250
     - in
     - 250 MHz clock, rising 0.8 UI ahead of a ph0 rise
   * - ph0..ph3
     - in
     - 500 MHz quarter-rate phases, ph(k) rising at k UI
   * - rst_n
     - in
     - reset, asserted low at once and released on clk250
   * - sck, csn, mosi, miso
     - in, in, in, out
     - serial bus, SPI mode 0, at most 25 MHz
   * - bias_ok
     - in
     - bias ready, read by the sequencer
   * - iref
     - in
     - 100 uA reference current
   * - vcmref
     - in
     - 0.9 V common-mode reference
   * - outp, outn
     - out
     - pad pair, 200 fF of pad and ESD each
   * - vdd_drv, vdd_pre, vdd_clk, vdd_dig, vdd_ref
     - supply
     - 1.8 V, a pin each: driver, amplifier, bias and pads; pre-driver and pulse generator; clock buffers;
       gearbox and muxes; reference
   * - vss_drv, vss_pre
     - ground
     - a pin each beside vdd_drv and vdd_pre, one net on chip; the other blocks use the core ground

Inside the lane, mertx_logic drives b0..b7 into tx_mux84, the codes into the driver, pulse generator and
clock buffers, drv_en into tx_driver's en and bias_en into the en of tx_bias and tx_cmfb, and cmp_clk into
tx_phdet, whose cmp_out it reads through two flops. The logic runs on clk250,
and its b0..b7 register alone runs on clk250_buffered, the output of the fifth tx_clkbuf (code 32) that also
clocks tx_mux84.

Serial bus and registers
------------------------

A frame is 16 bits while csn is low: an address byte (bit 7 set for a read, address in bits 6..0) and a data
byte, MSB first. A write takes effect when csn rises, and only after exactly 16 bits. An unknown address
changes nothing and reads 0x00. miso is driven low while csn is high. rtl/mertx_regs.toml is the one register
table, and scripts/regs.py writes rtl/mertx_regs_pkg.sv and fw/mertx_regs.h from it, with each register's
write mask (the bits that read back as written).

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields (reset)
     - Write mask
   * - 0x00
     - ID
     - id[7:0] (0x4D), read-only
     - 0x00
   * - 0x01
     - CTRL
     - src[2:1] word 0, PRBS 1, pattern 2 (0), prbs31[3] (0); bit 0 unused
     - 0x0E
   * - 0x02
     - SWING
     - swing[2:0] (3)
     - 0x07
   * - 0x03
     - PE
     - pe_en[0] (1), pe_i[2:1] (1), pe_dur[5:3] (2)
     - 0x3F
   * - 0x04..0x07
     - TRIM0..TRIM3
     - trim[5:0] (32)
     - 0x3F
   * - 0x08
     - PATTERN
     - pat[3:0] (0), bit 0 leaves first
     - 0x0F
   * - 0x09
     - CAL
     - start[0] (taken in ready only) and abort[6] self-clearing, busy[1], done[2] set on every finish,
       fail[3], sat[5:4] saturated trim 1..3, 0 with fail after an abort
     - 0x00
   * - 0x0A
     - SEQ
     - start[0] and stop[1] self-clearing, state[4:2] idle 0, bias 1, driver 2, cal 3, ready 4, halt 5,
       flag[7:5] cause of the last halt, kept until the next start: none 0, bias time-out 1, calibration
       time-out 2, calibration fail 3, bias lost 4, calibration aborted 5
     - 0x00
   * - 0x0B
     - CALCFG
     - settle[3:0] (10), count[7:4] (4)
     - 0xFF

sck, csn and mosi each pass a two-flop synchroniser, and the slave acts on an sck rise once the synchroniser
has taken it at a clk250 edge, up to one cycle (4 ns) after the rise. The address is decoded as the command
byte completes at the eighth sck rise, the register is read into the slave a cycle later and loaded into the
shift register the cycle after that, and its top bit drives miso. Bit 7 of the data byte is therefore on miso
five clk250 cycles after the edge that takes the eighth rise, and each later bit three cycles after the edge
that takes the rise at which the host sampled the bit before it. miso is low while csn is high and through the
command byte.

.. list-table::
   :header-rows: 1

   * - Bus timing at 25 MHz
     - Min
     - Max
   * - sck high and low time
     - 20 ns
     -
   * - csn fall to the first sck rise, last sck fall to csn rise
     - 40 ns, 20 ns
     -
   * - mosi setup and hold at an sck rise
     - 20 ns
     -
   * - csn high between frames
     - 40 ns
     -
   * - eighth sck rise to the first miso bit, at the logic's pins
     - 20 ns
     - 24 ns
   * - sck rise to the next miso bit, at the logic's pins
     - 12 ns
     - 16 ns
   * - clk250 pin to miso pin, routed logic
     - 0.84 ns (fast)
     - 2.80 ns (slow)
   * - eighth sck rise to the first miso bit at the miso pin
     - 20.8 ns
     - 26.8 ns
   * - left to the pad, board and host setup
     - 13.2 ns
     -

The sck, csn and mosi figures are those of the logic bench's master, and shorter ones were not simulated. The
pin figures are OpenROAD timing reports of the routed logic of the ``flow`` bench at its slow and fast corners
with the 5 % derate, taken with a query run on that bench's routed result. A first synchroniser flop that
samples sck as it changes settles either way. Settling high gives the shortest delay and settling low moves
the rise to the next edge, which gives the same 24 ns as an sck rise just after an edge, so metastability adds
no cycle as long as the flop settles within one cycle. The logic bench's spi_read_timing case reads CALCFG
(0xB4) with the eighth sck rise at 16 phases 0.25 ns apart across one clk250 period, and at the coincident
phase with the first flop forced each way, and checks every bit and the 24 ns bound. The first bit came 20.25
to 24.00 ns after the eighth rise over the sweep, and 20.00 and 24.00 ns for the two forced outcomes.

The sequencer alone drives drv_en and bias_en, and CTRL has no enable. After SEQ.start it raises bias_en and
waits up to 2^14 cycles for bias_ok, raises drv_en and lets the driver settle for 2^8 cycles, and then starts
the phase correction and gives it 2^22 cycles. A calibration that ends in ready leaves both enables high.
bias_ok comes from tx_bias through two flops and is watched in the driver, calibration and ready steps. Every
halt leaves drv_en and bias_en low and holds until the next SEQ.start.

.. list-table::
   :header-rows: 1

   * - SEQ.flag
     - Halt
     - Phase-correction loop
   * - 1 bias time-out
     - bias_ok not high within 2^14 cycles of SEQ.start
     - not started
   * - 2 calibration time-out
     - the loop still busy 2^22 cycles after it started
     - aborted, start trims restored
   * - 3 calibration fail
     - a search reached the end of its range, in the calibration step or in a calibration started over the bus
       in ready
     - ended with CAL.sat naming the trim, start trims kept
   * - 4 bias lost
     - bias_ok low in the driver, calibration or ready step
     - aborted, start trims restored
   * - 5 calibration aborted
     - CAL.abort written during the calibration step
     - aborted, start trims restored

The driver step waits for nothing, so it has no time-out of its own, and a loss of bias there halts with flag 4.
SEQ.stop moves the sequencer to idle from any state, with both enables low and a running calibration aborted,
and leaves the flag of an earlier halt as it was. Nothing but SEQ.start leaves idle or halt, so a bias_ok that
rises after a stop starts nothing. An aborted calibration (sat 0) never sets flag 3.

While drv_en is low, b0..b7 are held at zero and pe_en low at the logic's pins, whatever CTRL and PE hold, so
the serialiser, pre-driver and pulse generator rest while words and clocks keep arriving. The b0..b7 register,
the clk250 buffer and the logic keep their clock. CAL.start over the bus is taken only in ready, where it
recalibrates the running lane, because the loop measures the driven lane and the sequencer starts it itself in
the calibration step. Such a calibration halts the lane with flag 3 if it saturates a trim, and an abort of it
hands back the trims it started from and leaves the lane in ready.

The logic bench runs the bias and calibration time-outs (the latter at the longest settle and count codes with a
silent comparator, for the full 2^22 cycles), a stop committed in each of the five steps, bias_ok falling in the
driver, calibration and ready steps, an abort of a search over the bus in ready and of the calibration step of a
bring-up, a CALCFG write inside a strobe window (which must leave the trims and the cycle count of the
undisturbed run unchanged), and a halted lane with words arriving from each source in turn, which must not move
b0..b7 or pe_en in 1000 cycles and must then send the calibration's patterns when it comes up again (41 cases
and 305 checks in all, 0 failures, 0 unknown outputs after reset, logic bench of the clean-clone run).

Power-down
----------

bias_en drives en on tx_bias and tx_cmfb, and drv_en drives en on tx_driver. With drv_en low every source
group of the driver is off (each code is gated by en in the driver, and the always-on groups have selects of
their own), the pulse tails are held at the centre tap, and the centre tap is pulled to vss, so both pads rest
at 0 V. With bias_en low, vbn is pulled to vss and the amplifier's output is parked at vdd. The reference
current, if the chip keeps it flowing, is then sunk to vss through vbn at about 0.1 V and is not counted in the
supply current below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source and bench
   * - supply current, both enables low
     - at most 100 uA (own)
     - 0.13 uA
     - 1.91 uA
     - 0.005 uA
     - extracted driver, power
   * - pad level, both enables low
     - 
     - 0.1 mV
     - 2.4 mV
     - under 0.01 mV
     - extracted driver, power
   * - pad common mode within 20 mV after drv_en, worst load
     - at most 1024 ns (own, open)
     - 6.73 us, short trace
     - 6.57 us, pads alone
     - 6.82 us, long trace
     - extracted driver, power

The 100 uA limit is the leakage of the off devices at 105 C. The crossed ff corner at 105 C and 1.71 V
draws 79 uA on the schematic (where it flows was not split out). The power bench powers the driver, amplifier
and bias down, raises bias_en at 100 ns and drv_en at 1.1 us, and follows the pad common mode on the long trace, the
short trace and the pads alone for 6.9 us after drv_en, and takes the last sample as the final level. The
figures lie within 0.35 us of that last sample, while the pads still drift, so the bench does not resolve the
settling; it takes more than six times the driver step of the sequencer, which is open (see Open items). The calibration that follows the driver step
reads the pre-driver and not the pads, so the slow pad common mode does not disturb it.

Supply, package and decoupling
------------------------------

Each supply that the lane measures has its own pin: vdd_drv (driver, common-mode amplifier, bias and pads),
vdd_pre (pre-driver and pulse generator), vdd_clk (the five clock buffers), vdd_dig (gearbox, 8:4 mux and 4:1
mux) and vdd_ref (reference current). The driver and the pre-driver each have a ground pin beside theirs
(vss_drv and vss_pre), and the two grounds are one net on chip, joined by a 0.1 ohm strap of wide metal4
between the pre-driver and the driver's north edge. The clock buffers, logic and reference sit on the core
ground, which the benches take as the board's. Every pin reaches the board through 1 nH and 0.1 ohm of bond
wire and lead, in the boost and lane benches, and the lane reads each supply's current at its board source, so
the energy per bit includes what the package and the decoupling lose. The signal pads go straight to the trace.

One tx_decap sits across each supply and its ground: vdd_drv, vdd_pre, vdd_clk and vdd_dig. A quarter of its
capacitance is direct MIM and the rest is MOS gate behind a damping resistor, so the rail's resonance with its
bond wires stays damped. An undamped 100 pF on 2 nH would ring near 356 MHz with a Q near 22.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device and size
     - Value at tt
   * - direct
     - sky130_fd_pr__cap_mim_m3_1, 28 units of 30 x 30 um over the MOS array
     - 50.9 pF
   * - damped
     - sky130_fd_pr__nfet_01v8 gate, 180 units of W 10 um, L 10 um
     - 141.8 pF
   * - damping resistor
     - sky130_fd_pr__res_generic_po, 5 in parallel, w 23 um, l 10 um
     - 4.2 ohm

The cell is estimated at about 28,000 um2 (the MIM array of 7 by 4 units, about 217 x 124 um, over the MOS
array, with the resistor beside it), so the four instances take about 0.11 mm2. It is not drawn. The kit's MOS
model leaves out the channel resistance of the 10 um gates (about 1.5 ohm at tt by hand) and the resistor's head
contacts (about a third more), and Q stays at 2 or less from about 2.5 to 12 ohm of total damping, which
covers both.

The boost bench reads the rails' impedance on chip with the package (AC, each rail pair driven alone), the ring
of each rail pair and the bounce of each on-chip ground against the board in the 2 ns after each edge, and the
same at swing 3 and pe_i 3 over a 48-bit PRBS7 burst, where the ring stops at 1.2 to 1.6 times that of a lone
edge and does not build up. Figures are from the clean-clone run of ``signoff run signoff/mertx.toml`` (boost
bench, extracted driver).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - driver rail resonance, peak impedance, frequency and Q
     - Q at most 2 (own)
     - 4.34 ohm, 325 MHz, 0.46
     - 4.73 ohm, 539 MHz, 0.83
     - 4.32 ohm, 293 MHz, 0.47
   * - pre-driver rail resonance, peak impedance, frequency and Q
     - Q at most 2 (own)
     - 4.38 ohm, 486 MHz, 0.69
     - 4.82 ohm, 545 MHz, 0.85
     - 4.35 ohm, 296 MHz, 0.47
   * - driver and pre-driver rail ring, worst pe_i
     - 
     - 21.2 and 16.5 mV pp
     - 21.4 and 15.1 mV pp
     - 20.7 and 18.0 mV pp
   * - joined ground against the board, worst pe_i
     - 
     - 13.6 mV pp
     - 12.0 mV pp
     - 18.8 mV pp
   * - PRBS7 burst at pe_i 3, driver and pre-driver rail ring
     - 
     - 28.0 and 25.0 mV pp
     - 25.4 and 24.0 mV pp
     - 28.5 and 25.7 mV pp
   * - PRBS7 burst at pe_i 3, pad common mode over the burst
     - 
     - 70.6 mV pp
     - 72.7 mV pp
     - 31.9 mV pp

The burst's common mode is read over the whole 25 ns, not in the 2 ns after each edge that the cm_ripple row
judges, and it includes the slow common-mode loop's response to the pattern. Its cause was not probed.

The figures below moved when the package, the decoupling and the wires came in. The "without" columns come from
the cells of the version that brought the package in, with the benches as they were before it (boost and pulse
decks of the commit before, and ``bench.py lane --no-package --no-wires`` with the same trained codes), run once
outside CI; the "with" columns are that version's clean-clone run. Both predate tx_cmfb's 600 uA sink, and the
figures of this version are under Results and Block figures. Every lane figure is from 127 bits simulated on
the extracted driver.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt without / with
     - ss without / with
     - ff without / with
     - Bench
   * - common-mode ripple at the pads after two isolated edges, long trace, worst pe_i (at most 20 mV; fails
       with the pads alone at ff and under PRBS7 data)
     - 12.4 / 14.0 mV
     - 13.5 / 12.1 mV
     - 19.1 / 19.5 mV
     - boost
   * - boost at pe_i 3 (at least 5 dB)
     - 8.05 / 7.95 dB
     - 6.72 / 6.60 dB
     - 9.39 / 9.30 dB
     - boost
   * - boost step over pe_i 0 (at least 3 dB)
     - 4.64 / 4.58 dB
     - 4.10 / 4.03 dB
     - 5.29 / 5.20 dB
     - boost
   * - driver rail current at idle, read at the board
     - 3.66 / 3.97 mA
     - 3.59 / 3.89 mA
     - 3.70 / 4.00 mA
     - boost
   * - pulse step ratio (at most 1.5)
     - 1.386 / 1.428
     - 1.378 / 1.411
     - 1.343 / 1.393
     - pulse
   * - pulse start after the main edge (at most 20 ps at ss and ff)
     - 28.7 / 30.9 ps
     - 39.1 / 40.7 ps
     - 21.2 / 22.9 ps
     - pulse
   * - pre-driver crossing skew (at most 10 ps)
     - 1.29 / 1.87 ps
     - 4.89 / 4.46 ps
     - 2.23 / 2.92 ps
     - pulse
   * - far-end eye height
     - 112.9 / 112.0 mV
     - 132.2 / 130.3 mV
     - 106.1 / 106.2 mV
     - lane
   * - far-end eye width
     - 0.860 / 0.864 UI
     - 0.880 / 0.880 UI
     - 0.860 / 0.860 UI
     - lane
   * - far-end data-dependent jitter, zero crossings peak to peak
     - 69.8 / 67.9 ps
     - 58.8 / 61.1 ps
     - 69.7 / 70.9 ps
     - lane
   * - energy per bit
     - 5.91 / 6.02 pJ/bit
     - 5.48 / 5.58 pJ/bit
     - 6.49 / 6.64 pJ/bit
     - lane

The driver rail's idle current at the board includes the common-mode amplifier (about 0.3 mA in that version,
about 0.6 mA with the 600 uA sink), which the boost bench before the package fed from another supply.

Floorplan
---------

The lane occupies 925 x 600 um with its bond pads on the north die edge. tx_driver sits between the two pads,
with outp on its west edge and outn on its east edge 20 um from them, and its gate, code and supply ports on
its north edge. The pre-driver, pulse generator, 4:1 mux, 8:4 mux and the five clock buffers fill the strip
between the driver's north edge and the die edge, so dp, dn and the four pulse gates run straight down into the
driver. tx_cmfb and tx_bias sit west of the driver, level with its vbn, vcmfb and vctr ports, and tx_phdet east
of it under outn's pad. The four tx_decap instances fill the east side. Only tx_driver is drawn, and every
other outline is an estimate from its device area at about 40 % density, or for tx_decap from its MIM array.

.. image:: floorplan.png

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - x, y (um)
     - Width x height (um)
   * - xdrv
     - tx_driver (drawn)
     - 200, 100
     - 171.1 x 419.5
   * - xpadp, xpadn
     - tx_pad
     - 100, 440 and 391, 440
     - 80 x 120
   * - xpre
     - tx_predrv
     - 302, 526
     - 28 x 30
   * - xpg
     - tx_pulsegen
     - 286, 562
     - 60 x 34
   * - xm4
     - tx_mux4
     - 262, 526
     - 30 x 30
   * - xm84
     - tx_mux84
     - 232, 574
     - 28 x 22
   * - xcb0..xcb3, xcbc
     - tx_clkbuf
     - 202 and 232, 526 to 574
     - 28 x 22
   * - xgb
     - tx_gearbox
     - 30, 470
     - 50 x 50
   * - xcm
     - tx_cmfb
     - 30, 240
     - 160 x 170
   * - xbias
     - tx_bias
     - 120, 160
     - 70 x 70
   * - xpd
     - tx_phdet
     - 391, 365
     - 70 x 70
   * - xdecdrv, xdecpre, xdecclk, xdecdig
     - tx_decap
     - 475, 100; 475, 440; 700, 440; 700, 270
     - 220 x 130

Each net between blocks carries a wire capacitance to the ground under its route of 0.1 fF per um of routed
length, in the lane deck and in every block bench that holds both of its ends (boost, pulse, driver, cmloop,
power, phase, serial and the link model's characterisation). The routes are Manhattan polylines in
layout/floorplan.toml, which also holds the drawn driver's pin positions (a test checks them against the port
labels of the built GDS). ``make floorplan`` writes benches/wires.spice and the plot above from it. Lines of a
matched group (the eight phase lines p0..p3 and pb0..pb3, and the four clock pins) each carry the longest
member's length. Wire resistance is not modelled. The static code lines reach the blocks from the register
block west of the lane and are tied to a rail at the block pins in the decks, so their routes are listed but
carry no capacitor there.

.. list-table::
   :header-rows: 1

   * - Nets
     - Route
     - Length (um)
     - cw (fF)
   * - dp, dn
     - pre-driver to the driver's gates, the pulse generator and tx_phdet
     - 187.9
     - 18.8
   * - pe_p, pe_n, pe_pb, pe_nb
     - pulse generator to the driver's pulse gates
     - 42.9
     - 4.3
   * - y
     - 4:1 mux to pre-driver
     - 10.0
     - 1.0
   * - p0..p3, pb0..pb3
     - clock buffers to the 4:1 mux, matched
     - 58.0
     - 5.8
   * - q0..q3
     - 8:4 mux to 4:1 mux
     - 46.0
     - 4.6
   * - b0..b7
     - gearbox to 8:4 mux
     - 237.0
     - 23.7
   * - c250
     - clk250 buffer to the 8:4 mux and the gearbox
     - 214.0
     - 21.4
   * - ph0..ph3, clk250
     - lane pins to the clock buffers
     - 253.0, 202.0
     - 25.3, 20.2
   * - vbn
     - tx_bias to the driver and tx_cmfb
     - 229.5
     - 23.0
   * - vcmfb, vctr
     - tx_cmfb to the driver's west edge
     - 15.5
     - 1.6
   * - outp, outn
     - driver to its pad
     - 20.5, 20.4
     - 2.1, 2.0
   * - iref, vcmref
     - lane pins to tx_bias and tx_cmfb
     - 120.0, 30.0
     - 12.0, 3.0
   * - cmp_clk, cmp_out
     - tx_phdet to the lane's south edge
     - 365.0
     - 36.5
   * - drv_en, bias_en
     - register block to the driver, and to tx_bias and tx_cmfb
     - 304.3, 160.0
     - 30.4, 16.0

Common-mode loop
----------------

tx_cmfb holds the pads' common mode at vcmref through the top sources' gates. Its first stage is a 4 uA lvt
pair with a mirror load, and its second stage drives vcmfb with a 600 uA sink against a two-unit lvt diode,
which sets the stage's output resistance and bounds its output so that a saturated amplifier asks for at most
three times the nominal top current. The sink is three times the diode's nominal current because at swing 6 and
7, 1.71 V and -40 C the top sources and their switches sit near triode and need vcmfb near 0.78 V to carry the
bottom sources' current. Probed there at ss and swing 7 (a copy of the swingcm deck, run outside CI), vcmfb sits
at 0.783 V with the diode at 1.9 times its nominal current and the first stage's output at 0.73 V, inside its
range. A Miller network of 28 kohm (res_generic_po, 0.5 by 260 um) and 48 pF (cap_mim_m3_1, 150 by 160 um) puts
its zero at 117, 80 and 168 kHz at tt, ss and ff. The centre tap carries 100 pF in tx_driver: 20 pF of MIM and an
80 pF NMOS gate capacitor. In the cmloop bench, at about a third of the bias current (below), that capacitance
holds the crossover near 4 to 5 MHz with the pads alone, and with the long trace, whose common mode is an open stub of about 300 pF a side below its quarter-wave resonance near
16 MHz, the crossover falls to about 0.2 to 0.3 MHz, where the zero has returned the phase.

.. list-table::
   :header-rows: 1

   * - Compensation part
     - Size
     - Area
   * - Miller capacitor, tx_cmfb
     - 48 pF MIM
     - 24,000 um2
   * - zero resistor, tx_cmfb
     - 28 kohm poly
     - 130 um2 of body (tx_cmfb is not drawn)
   * - centre-tap MIM, tx_driver
     - 20 pF, 12 units of 29 um
     - 10,100 um2
   * - centre-tap NMOS capacitor, tx_driver
     - about 80 pF, 96 units of 10 by 10 um
     - 9,600 um2 of gate, under the MIM rows

tx_cmfb's 160 by 170 um outline in the floorplan holds the 150 by 160 um Miller capacitor with a 10 um strip on
two sides for the devices, about 120 um2 of gate, and the resistor's 130 um2.

The loop is judged by the cmloop bench (see Block figures). It breaks the loop at the amplifier input and
loads it with the long trace, the short trace and the pads alone (100 ohm and 200 fF a side, as at wafer
probe), at swing 0, 3 and 7 and pe_i 0 and 3, and takes every unity-gain crossing from 1 kHz to 1 GHz. Its
three lanes share one 100 uA reference, so its figures are read at about a third of the bias current; at full
bias the margin at ff with the pads alone fails the 60 degree target (open, see Open items).

The swingcm bench holds the loop's range at every swing code where the top sources have the least headroom:
typical and slow transistors at 1.71 V and -40 C with the passives each takes, one lane on its own 100 uA
reference with the long trace, whose series resistance gives the largest swing of the three loads, data held
high and low, pe_i 1, and 10 mismatch samples. It reads the pad common mode at swing 0 to 7 from the operating
point and the loop's DC gain from the common mode's move over a 10 mV step of vcmref. Figures are from the
clean-clone run (extracted driver).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 1.71 V, -40 C
     - ss, 1.71 V, -40 C
   * - pad common mode, swing 0 to 7, 10 mismatch samples
     - 0.84 to 0.96 V
     - 0.896 to 0.905 V
     - 0.895 to 0.906 V
   * - least DC loop gain, swing 0 to 7, 10 mismatch samples
     - at least 30 dB (own)
     - 47.5 dB
     - 41.0 dB

``benches/crossed/swingcm_extremes.toml`` runs the same bench at the ten other ends of the supply and
temperature ranges at tt, ss and ff. Run once outside CI on the nominal sample, it gave 0.8996 to 0.9014 V and
at least 43.6 dB.

A code change moves the operating point that the loop holds, and the pad common mode returns in two parts: a
fast one of a few hundred ns, and a tail set by the Miller network, whose time constants are 1.36, 1.98 and
0.95 us at tt, ss and ff. Probed at ss on the long trace after swing 7 to 0 (a copy of the codestep deck, run
outside CI), the common mode's error is 1.72 to 1.73 times the voltage across the Miller resistor from 1 to
6 us after the code gate, 52 mV at 1 us and 4.6 mV at 6 us. The codestep bench steps the codes as the firmware
does, on each of the three loads, with the extracted driver, the package and the decoupling, and times the pad
common mode (averaged over the 1 us data period) from the code gate's mid-rail crossing until it stays within
20 mV, and 5 mV, of its level at the new code's operating point.

.. list-table::
   :header-rows: 1

   * - Step, load (20 mV / 5 mV, ns)
     - tt
     - ss
     - ff
   * - swing 7 to 0, long trace
     - 1954 / 3636
     - 3063 / 5867
     - 1091 / 2195
   * - swing 7 to 0, short trace
     - 1794 / 3735
     - 2680 / 5750
     - 912 / 2213
   * - swing 7 to 0, pads alone
     - 1777 / 3736
     - 2735 / 5785
     - 936 / 2274
   * - swing 0 to 7, long trace
     - 1876 / 4151
     - 2886 / 8275
     - 931 / 2230
   * - swing 0 to 7, short trace
     - 1800 / 4121
     - 2342 / 7690
     - 852 / 2233
   * - swing 0 to 7, pads alone
     - 1788 / 4124
     - 2508 / 7814
     - 890 / 2277
   * - pe_i 3 on at swing 7, long, short and pads alone
     - 0, 511, 587 / 624, 983, 944
     - 0, 573, 593 / 668, 639, 626
     - 0, 0, 576 / 1029, 978, 917
   * - pe_i 3 on at swing 0, long, short and pads alone
     - 0, 109, 574 / 1746, 1532, 1496
     - 501, 580, 608 / 2194, 2075, 1998
     - 0, 0, 80 / 1165, 1081, 1070
   * - pe_i 3 off at swing 7 and at swing 0, each load
     - 0 / 0
     - 0 / 0
     - 0 / 0

The figures are from the clean-clone run's codestep bench (extracted driver, every other block from its
schematic). The firmware's 8192 ns cover the worst 20 mV figure (3063 ns at ss) by 2.7 times. They do not cover
the 5 mV figure after swing 0 to 7 at ss on the long trace (8275 ns). A pulse-current step moves vbn: probed at
ss on the long trace with pe_i 3 turned on at swing 0, vbn dips from 0.867 to 0.670 V and recovers in about
400 ns, the 600 uA sink follows it, and vcmfb rises by 0.29 V, so the common mode takes a kick of 9 to 59 mV
(averaged) that is within 20 mV after 0.6 us at every corner. The bench's data put a pulse on the pads every
500 ns, so a denser pattern draws more pulse current than the bench does. Dividing every step ceiling by 3 moved
the worst figure by 6, 7 and -3 ns at tt, ss and ff (runs outside CI); the short trace's delay line keeps its
ceiling at 3 ns.

Phase correction
----------------

The loop sends 1100, then 1001, then 1010, each followed by its complement, and reads the comparator once every
four clk250 cycles. Each pattern is held for 2^settle cycles and decided by the majority of 2^count strobes.
The error of a contrast is half the difference of the two decisions, so the comparator's offset widens the
deadband without moving its centre. The loop steps the trim against the error into the deadband, walks out to
both edges and sets the midpoint. 1100 moves TRIM2, 1001 moves TRIM1 and TRIM3 apart and 1010 moves them
together. TRIM0 stays at its register value. A search that reaches a trim's end fails with CAL.sat naming the
trim and restores the codes it started from. Writing CAL.abort stops a running loop, restores its start codes
and ends it with done and fail set and sat 0. An abort of an idle loop does nothing. Every finish sets done,
and fail says whether the codes were found. While the loop runs it owns TRIM1 to TRIM3 and bus writes to them
are ignored. settle and count are latched when the loop starts, so a CALCFG write during a calibration takes
effect at the next start.

Routed logic
------------

mertx_logic goes through the stock OpenROAD flow for sky130hd (``python3 model/mertx/flow.py``, the ``flow``
bench of signoff/mertx.toml, with flow/config.mk and flow/mertx_logic.sdc). The flow synthesises the same RTL
that the logic bench and the training co-simulation run. Every figure below is from the routed design, timed at
each Liberty corner in a session of its own with a 5 % derate, early and late, in the ``flow`` bench of the
clean-clone CI run. The flow runs on four threads on every machine, so the routed result does not depend on the
core count, and it took 4.2 minutes and 9.3 CPU minutes there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow corner (ss_n40C_1v60)
     - Fast corner (ff_n40C_1v95)
   * - cells, flops
     -
     - 2,133 and 481
     - the same
   * - cell area
     -
     - 24,836 um2 at 48 % utilisation
     - the same
   * - worst setup slack
     - at least 0
     - 0.137 ns
     - 1.405 ns
   * - worst hold slack
     - at least 0
     - 0.171 ns
     - 0.132 ns
   * - b0..b7 setup to the buffered clk250 fall, least
     - at least 0
     - 0.288 ns
     - 1.405 ns
   * - b0..b7 hold to the buffered clk250 rise, least
     - at least 0
     - 1.179 ns
     - 0.248 ns
   * - routing violations
     - 0
     - 0
     - 0

The kit has no view at 1.71 V. The slow corner is the ss view at 1.60 V, the nearest below the supply's floor,
and -40 C is the slower of its two temperatures on this design. The fast corner is the ff view at 1.95 V, the
nearest above 1.89 V, where -40 C leaves the least hold slack. Cells with a four-high PMOS stack (the 4-input
OR and NOR cells, o41 and a2111) are kept out of synthesis, because at the slow corner one of them took 1.5 ns.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clk250 and clk250_buffered
     - 4 ns, 50 ps edges
     - clk250_buffered is the fifth tx_clkbuf's output, 0.321 ns (ff) and 0.463 ns (ss) behind clk250 in the
       phase bench; each corner takes its own process's delay
   * - w0..w15, wsync
     - 1 ns after the clk250 rise
     - the converter launches each word so
   * - sck, csn, mosi, cmp_out, bias_ok
     - at most 4 ns, no hold check
     - each reaches only the first flop of a two-flop synchroniser
   * - rst_n
     - at most 4 ns, no removal check
     - it reaches only the two reset synchroniser flops, whose release is timed on clk250
   * - b0..b7 setup
     - by the clk250_buffered fall less 36.8 ps
     - tx_mux84 passes b0..b3 from the buffered fall, which comes early by the clk250 buffer's duty error (ff)
   * - b0..b7 hold
     - at least 227.5 ps after the clk250_buffered rise
     - the b4..b7 latches close before q first moves, at most mux84_delay_min (ss) behind the rise
   * - b0..b7 load
     - 40 fF
     - the largest tx_mux84 gate and 200 um of route
   * - other outputs
     - within the cycle, 20 fF
     - codes and enables are levels, and miso and cmp_clk are flop outputs read many cycles later

The b0..b7 register runs on clk250_buffered, so tx_mux84 and the register that feeds it share one buffer, and
the byte window does not move with the logic's clock tree. With the other process's buffer delay on the same
corner, which no die has, the worst setup slack is 0.137 ns at the slow corner and the worst hold slack
0.092 ns at the fast one. These are printed by the flow bench and not judged.

The lane simulates tx_gearbox, mertx_gearbox synthesised alone, in place of the routed logic, which a
transistor lane cannot carry. Its output flops are clocked by the same buffered clk250 as the routed b0..b7
register, so both launch the byte one clock-to-output delay after the buffered rise. tx_mux84's outputs depend
only on the byte being there after its latches close and before the buffered fall, and the routed design's
b0..b7 setup and hold slacks above show that window held at both corners.

Training
--------

The firmware (fw/mertx_fw.c, built by g++ into build/fw/libmertx_fw.so and called through ctypes) reads ID,
writes CALCFG with its reset value, for which the caller's poll budget is sized, and brings the lane up with
SEQ.start. It polls SEQ until the sequencer is ready or halted. After ready it reads the trims, sets CTRL.src
to PRBS and tries every swing and pulse code (264 in all) in order of the supply current that the link model
measures for each code. For each code it writes SWING and PE, waits the settle time and asks the receiver
for its margin over the sideband. It keeps the first code whose margin clears 75 mV and 0.55 UI, which leaves
the transistor lane its 60 mV and 0.5 UI with the 20 % model agreement at the codes it trains to. At long
pulses, which the search may choose, the model's eye is well above the transistor lane's: the agreement fails
the 20 % requirement there, and the target does not cover the transistor lane (open, design review X14). It then puts the word source back and
reads SEQ a last time. Every register write is read back and compared through the write mask.

When no code clears, the firmware returns status 1 with the best margin seen and leaves that code running.
SEQ is read after every sideband answer, good or bad, and before the firmware returns. A halt seen at any of
these reads is returned as an error with its flag, ahead of any margin, because a lane that the sequencer
has turned off shows the receiver a shut eye and not the margin of its code.

Sideband protocol
~~~~~~~~~~~~~~~~~

The firmware sends a request with a number, and the receiver answers with one line::

   MARGIN n=<number> h=<height, 0.1 mV> w=<width, 0.01 UI> ck=<two hex digits>

ck is the sum of the bytes before `` ck=`` modulo 256, in upper or lower case. The number is a decimal
integer from 1, one higher for every request of a training run, and the answer repeats it. Heights may be
negative. Numbers have at most seven digits and a line at most 63 characters.

A request opens the receiver's measurement window. The receiver reports the statistical eye at BER 1e-12 of
the codes that were on the lane when the window opened. A code change inside the window is answered with the
old code's eye, and a window in which drv_en was low or the source was not PRBS at any time is answered with
a shut eye (h=0 w=0). The firmware therefore changes no register between a request and its answer, and it
sends a request only after the settle time that follows a code change, which covers the settling of the
common-mode loop.

An answer is accepted when its line parses, its checksum holds and its number is that of the request. A
garbled line, a line with another number or no line within the answer wait is asked for again with a new
number. After three requests for one code without an accepted answer, training stops with an error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Held in
   * - measurement window
     - 1024 clk250 cycles (4.1 us) from the request
     - the receiver, mertx.sideband.WINDOW_CYCLES
   * - settle time
     - 2048 cycles (8.2 us) from the last register write of a code to its first request
     - firmware.Limits.settle_cycles
   * - answer wait
     - 2048 cycles, twice the window
     - firmware.Limits.answer_cycles
   * - requests for one code
     - at most 3
     - the firmware
   * - one code, answered at once
     - about 3900 cycles (15.6 us) with the SPI traffic at 25 MHz
     - training bench, tt
   * - a search of all 264 codes
     - about 1.03 M cycles (4.1 ms)
     - training bench, tt

The settle time covers the common-mode loop's settling within 20 mV after any code change, which the codestep
bench measures (see Common-mode loop), and the code_settle row holds that bench to these 8192 ns at tt, ss and
ff. The crossed corners, run outside CI, are under Crossed corners.

Hardware abstraction
~~~~~~~~~~~~~~~~~~~~

``mertx_train(hal, result)`` takes the callbacks and limits below. Every callback returns 0 on success.

.. list-table::
   :header-rows: 1

   * - Member
     - Use
   * - write, read
     - one register access over the serial bus
   * - margin_request(number)
     - drops every sideband line received so far, then sends the request
   * - margin_answer(cycles, line, size)
     - waits at most the given clk250 cycles and returns MERTX_ANSWER_LINE (0) with the first line received,
       MERTX_ANSWER_NONE (1) when none arrived, or any other value when the call failed
   * - wait(cycles)
     - lets the given clk250 cycles pass
   * - supply_current(code)
     - the lane's supply current at a code, in mA, which sets the search order
   * - target_height_mv, target_width
     - the margin to clear, in mV and 0.01 UI
   * - bring_up_polls, poll_cycles
     - SEQ polls during bring-up and the cycles between them (2000 of 1000)
   * - settle_cycles, answer_cycles
     - as in the table above

The result holds the status, the code and trims, the margin of the kept code, the codes tried, the requests
sent and how many of them were repeats, CAL and SEQ at their last reads, and the register of a failed
read-back.

Status and the lane left behind
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On every error after a good ID read the firmware writes SEQ.stop and CAL.abort and then the reset values of
CALCFG, SWING, PE, TRIM0..3 and CTRL, trying every write whatever failed before it. The lane is then off in
the circuit (sequencer idle, drv_en and bias_en low, b0..b7 and pe_en held low at the pins) and stays off,
because only SEQ.start leaves idle. The halt flag stays readable in SEQ until the next start. After a wrong ID
or a failed first read nothing is written, because the device that answered may not be a mertx, and the
result holds no codes.

.. list-table::
   :header-rows: 1

   * - Status
     - Meaning
     - Lane left
   * - 0 ok
     - a code clears the target
     - ready, trained code, word source
   * - 1 no code
     - no code clears, the best margin is returned
     - ready, best code, word source
   * - 2 HAL
     - a register, sideband or wait call failed
     - off, codes at reset
   * - 3 ID
     - ID does not read 0x4D
     - untouched
   * - 4 read-back
     - a read-back differs through the write mask, the register is returned
     - off, codes at reset
   * - 5 sideband
     - three requests for one code drew garbled or misnumbered lines (at least one line arrived)
     - off, codes at reset
   * - 6 time-out
     - neither ready nor a halt within the poll budget
     - off, codes at reset
   * - 7 calibration
     - halt with flag cal_fail, CAL is returned and its sat names the trim
     - off, codes at reset
   * - 8 bias
     - halt with flag bias_timeout, bias_ok did not rise within 2^14 cycles
     - off, codes at reset
   * - 9 bias lost
     - halt with flag bias_lost, bias_ok fell in the driver, calibration or ready step
     - off, codes at reset
   * - 10 calibration time-out
     - halt with flag cal_timeout
     - off, codes at reset
   * - 11 halt
     - the sequencer halted with an unknown flag, or left ready without a halt
     - off, codes at reset
   * - 12 calibration aborted
     - halt with flag cal_aborted, CAL.abort was written during the calibration step
     - off, codes at reset
   * - 13 no answer
     - three requests for one code drew no line within the answer wait
     - off, codes at reset

Status 9 replaces the former driver time-out, which the sequencer no longer has. A failed first read appears
as status 2 with nothing written.

Codes
-----

.. list-table::
   :header-rows: 1

   * - Code
     - Range
     - Reset
     - Effect
   * - swing
     - 0..7
     - 3
     - main current 2.3 + 0.5 swing mA
   * - pe_i
     - 0..3
     - 1
     - pulse current 1.5 (1 + pe_i) mA, in three slices
   * - pe_dur
     - 0..7
     - 2
     - pulse length 79 to 536 ps at tt, code 2 about 235 ps
   * - pe_en
     - 0, 1
     - 1
     - pulses on
   * - trim0..3
     - 0..63
     - 32
     - phase delay, about 2.3 to 2.4 ps a step at tt (the phase bench's least reach of 76 ps over the 32
       codes below code 32 and 71 ps over the 31 above)

Channels
--------

The two traces are the project's own models of one FR4 stripline (0.15 mm wide, 35 um copper), each side an
uncoupled 50 ohm line. The series impedance is Rdc + (1 + j) Rs sqrt(f) + j omega L, with Rdc 3.284 ohm/m,
Rs 8.10e-4 ohm/(m sqrt(Hz)) and L 333.6 nH/m, so the skin term carries its internal inductance. The dielectric is
a wideband Debye (Djordjevic-Sarkar) model with er 4.0 and tan delta 0.02 at 1 GHz and corners at 1 kHz and
1 THz, so the line is causal. No compliance with a standard is claimed. In ngspice each side is a ladder with
skin and dielectric branches, with the delay taken out and a lossless T line behind it. The ladder's 500 ps pulse
response lies within 0.13 % (long) and 0.03 % (short) rms of peak of the line's FFT, against a 2 % test in
``tests/test_channel.py``. Each trace ends in 100 ohm with 200 fF a side.

.. list-table::
   :header-rows: 1

   * - Trace
     - Length
     - Loss at 1 GHz
     - Delay at 1 GHz
     - DC resistance a side
   * - long
     - 2274 mm
     - 14.0 dB
     - 15.17 ns
     - 7.47 ohm
   * - short
     - 487 mm
     - 3.0 dB
     - 3.25 ns
     - 1.60 ohm

.. image:: channel_loss.png

Link model
----------

The model (model/mertx/link.py and stateye.py) takes every parameter from transistor runs at the corner, made by
the training and lane benches themselves. The driver is a Norton source: its current for every swing code from
operating points, its pulse for every pe_dur code and its strength for every pe_i code from short transients,
and its output impedance with the pads from an AC run. The far end follows from the chain of the driver, the
trace and 100 ohm with 200 fF a side. The statistical eye assumes 1 mV rms receiver noise and 1 ps rms random
jitter at a BER of 1e-12, and every estimate is printed with them. A deterministic eye of the lane's own bits
is what the lane compares with the transistors. The model's energy covers the driver, bias, common-mode
amplifier, pre-driver and pulse generator at a transition density of 0.5, and leaves out the clock buffers,
serialiser and gearbox, so it orders the codes but sits below the lane's measured energy.

.. image:: bathtub_tt.png

Results
-------

The lane bench trains at its corner on the model (block runs, the logic in Icarus and the firmware), then runs
PRBS7 from the word inputs through pads and the long trace with every data-path block as transistors and the
trained long-trace codes, in the package with the decoupling and the wires between blocks (see Supply, package
and decoupling, and Floorplan). It compares 127 bits, one PRBS7 period, after alignment by correlation. A run this
short proves no low error rate, and ngspice's devices add no noise in a transient. The eye threshold is 0 V. Eye
height is the inner opening at the best phase and eye width is the span of phases at which every bit is right.
The data-dependent jitter is the peak-to-peak spread of the far-end zero crossings over the compared bits,
folded onto one UI, and each rail's droop is the peak-to-peak of that rail against its ground on chip over the
same bits.
The figures in this section and under Block figures come from one run of ``signoff run signoff/mertx.toml``
by ``.ci/run`` on a clean clone, with the bench, corner and mismatch samples that each row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and bench
   * - trained long-trace codes (swing, pe_en, pe_i, pe_dur, trims)
     - 
     - 0, 1, 2, 3, 32 31 32 31
     - 0, 1, 3, 2, 32 31 31 31
     - 0, 1, 2, 4, 32 31 32 31
     - model and RTL, lane
   * - bit errors
     - 0
     - 0
     - 0
     - 0
     - extracted driver, lane
   * - bits compared
     - at least 127
     - 127
     - 127
     - 127
     - extracted driver, lane
   * - far-end eye height
     - at least 60 mV
     - 112.1 mV
     - 130.3 mV
     - 106.2 mV
     - extracted driver, lane
   * - far-end eye width
     - at least 0.5 UI (stretch 0.6)
     - 0.864 UI
     - 0.880 UI
     - 0.856 UI
     - extracted driver, lane
   * - far-end data-dependent jitter, zero crossings peak to peak
     - 
     - 67.9 ps
     - 60.5 ps
     - 71.0 ps
     - extracted driver, lane
   * - on-chip rail droop, vdd_drv, vdd_pre, vdd_clk and vdd_dig against their grounds
     - 
     - 23.9, 24.3, 6.3, 9.3 mV pp
     - 24.6, 23.3, 5.0, 8.3 mV pp
     - 26.4, 26.9, 7.8, 10.3 mV pp
     - extracted driver, lane
   * - energy per bit, supplies read at the board
     - at most 18 pJ/bit at tt (stretch 10)
     - 6.30 pJ/bit
     - 5.84 pJ/bit
     - 6.93 pJ/bit
     - extracted driver, lane
   * - model eye height, same bits
     - 
     - 109.3 mV
     - 126.2 mV
     - 103.8 mV
     - model, lane
   * - model against transistor eye height, at the trained codes (fails at long pulses, design review X14)
     - at most 20 %
     - 2.47 %
     - 3.11 %
     - 2.20 %
     - model and extracted driver, lane
   * - short-trace saving
     - at least 1 %
     - 29.9 %
     - 30.0 %
     - 32.0 %
     - model, training
   * - failure reported on an unreachable target
     - 1
     - 1
     - 1
     - 1
     - model and RTL, training
   * - long-trace training clears 75 mV and 0.55 UI
     - 1
     - 1
     - 1
     - 1
     - model and RTL, training

.. image:: eye_lane_tt.png

.. image:: eye_lane_ss.png

.. image:: eye_lane_ff.png

.. image:: training_tt.png

Block figures
-------------

These are rows of the project's own or first-cut targets of the blocks, measured on their benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - Source and bench
   * - common mode, 10 mismatch samples
     - 0.84 to 0.96 V
     - 0.897 to 0.905 V
     - 0.897 to 0.905 V
     - 0.896 to 0.904 V
     - extracted driver, driver
   * - common mode at swing 0 to 7, 1.71 V and -40 C, 10 mismatch samples
     - 0.84 to 0.96 V
     - 0.896 to 0.905 V
     - 0.895 to 0.906 V
     - not in CI; 0.8996 to 0.9014 V at the other ends of the ranges, nominal sample
     - extracted driver, swingcm
   * - least DC gain of the common-mode loop at swing 0 to 7, 1.71 V and -40 C, 10 mismatch samples
     - at least 30 dB (own)
     - 47.5 dB
     - 41.0 dB
     - not in CI; at least 43.6 dB at the other ends of the ranges, nominal sample
     - extracted driver, swingcm
   * - swing at the default code
     - 320 to 480 mVpp
     - 392 mVpp
     - 428 mVpp
     - 355 mVpp
     - extracted driver, driver
   * - termination legs, outp and outn
     - 
     - 50.03 and 50.03 ohm
     - 62.08 and 62.09 ohm
     - 41.21 and 41.21 ohm
     - extracted driver, termination
   * - termination imbalance
     - at most 2 % (own)
     - 0.0002 %
     - 0.003 %
     - under 0.0001 %
     - extracted driver, termination
   * - pad capacitance of the driver at 1 GHz, outp and outn
     - at most 150 fF (open)
     - 466 and 383 fF
     - 478 and 355 fF
     - 383 and 437 fF
     - extracted driver, termination
   * - shortest pulse (code 0)
     - at most 150 ps (own: 95 at tt, 140 at ss)
     - 76.6 ps
     - 108.9 ps
     - 56.1 ps
     - extracted driver, pulse
   * - longest pulse (code 7)
     - at least 300 ps (own: 440 to 560 at tt, 315 at ff)
     - 539 ps
     - 706 ps
     - 403 ps
     - extracted driver, pulse
   * - largest step over the mean step
     - at most 1.5 (own)
     - 1.43
     - 1.41
     - 1.39
     - extracted driver, pulse
   * - pre-driver crossing skew
     - at most 10 ps (own)
     - 1.9 ps
     - 4.5 ps
     - 2.9 ps
     - extracted driver, pulse
   * - pre-driver edges at the switch gates, dp and dn, 20 to 80 % rise and fall
     - at most 80 ps at ss
     - 44 / 35 and 45 / 35 ps
     - 54 / 45 and 55 / 46 ps
     - 36 / 25 and 37 / 26 ps
     - extracted driver, pulse
   * - pulse start after the main edge
     - at most 20 ps at ss and ff (own, open)
     - 30.9 ps
     - 40.7 ps
     - 22.9 ps
     - extracted driver, pulse
   * - boost at swing 3, pe_i 0 / 3
     - at least 5 dB at pe_i 3
     - 3.4 / 8.0 dB
     - 2.6 / 6.6 dB
     - 4.1 / 9.3 dB
     - extracted driver, boost
   * - boost step, pe_i 3 over pe_i 0
     - at least 3 dB (own)
     - 4.59 dB
     - 4.05 dB
     - 5.20 dB
     - extracted driver, boost
   * - common-mode ripple at the pads in the 2 ns after two isolated edges, long trace, worst pe_i; with the
       pads alone at ff and pe_i 3, and under PRBS7 data, it fails the 20 mV target (open)
     - at most 20 mV pp (own)
     - 14.3 mV
     - 12.2 mV
     - 19.2 mV
     - extracted driver, boost
   * - driver rail current at the board at idle (driver, amplifier, bias), every pe_i
     - 
     - 4.27 mA
     - 4.19 mA
     - 4.31 mA
     - extracted driver, boost
   * - least Vsd - Vdsat of the main sources over both edge windows, with the package, swing 3, pe_i 0 to 3
     - at least 50 mV at ss (own, open)
     - 22.7 mV
     - -87.7 mV
     - 181.6 mV
     - extracted driver, boost, replica units
   * - common-mode loop phase margin, worst of long trace, short trace and pads alone, swing 0, 3 and 7,
       pe_i 0 and 3, read at about a third of the bias current (three lanes on one 100 uA reference); at full
       bias the margin at ff with the pads alone fails the 60 degree target (open)
     - at least 60 degrees (own)
     - 70.8 degrees at 0.24 MHz (long trace)
     - 78.3 degrees at 3.8 MHz (pads alone)
     - 62.6 degrees at 0.29 MHz (long trace)
     - extracted driver, cmloop
   * - common-mode loop phase margin and crossover with the long trace, at about a third of the bias current
     - 
     - 70.8 degrees at 0.24 MHz
     - 79.4 degrees at 0.22 MHz
     - 62.6 degrees at 0.29 MHz
     - extracted driver, cmloop
   * - least gain margin of the common-mode loop, at about a third of the bias current
     - 
     - 21.8 dB
     - 20.8 dB
     - 22.2 dB
     - extracted driver, cmloop
   * - common-mode settling within 20 mV after a code change, worst of swing 0 to 7 and back and pe_i 3 on and
       off, three loads
     - at most 8192 ns (own), the firmware's settle time
     - 1954 ns
     - 3063 ns
     - 1091 ns
     - extracted driver, codestep
   * - least Vsd - Vdsat of the main top and bottom sources, default and trained swing
     - at least 50 mV at ss (own)
     - 189 mV
     - 57 mV
     - 313 mV
     - extracted driver, driver, replica units
   * - pads and tails at pe_i 3, swing 3 (highest pad, lowest pad, highest top tail, lowest bottom tail)
     - within 0 V and vdd
     - 1.146, 0.662, 1.515, 0.265 V
     - 1.132, 0.679, 1.515, 0.206 V
     - 1.163, 0.648, 1.508, 0.379 V
     - extracted driver, boost
   * - current delivered at swing 7 and pe_i 3 (main, pulse)
     - at least 95 % (open)
     - 94 %, 80 %
     - 86 %, 61 %
     - 96 %, 93 %
     - extracted driver, driver
   * - UI error after the loop, worst UI
     - at most 20 ps
     - 4.6 to 10.5 ps
     - 15.8 to 18.2 ps
     - 9.4 to 13.7 ps
     - schematic, phase
   * - phase spacing error after the loop
     - 
     - 3.0 to 5.5 ps
     - 4.4 to 7.1 ps
     - 2.2 to 4.6 ps
     - schematic, phase
   * - serial errors, three skew cases and trim extremes
     - 0 (own)
     - 0
     - 0
     - 0
     - schematic, phase
   * - calibrations failed of three a sample
     - 
     - 0
     - 0
     - 0
     - schematic and RTL, phase
   * - comparator offset
     - within 10 mV, 3 sigma (own)
     - -3.16 to 3.63 mV
     - -3.16 to 3.63 mV
     - -3.16 to 3.71 mV
     - schematic, phase
   * - RC ripple at the comparator
     - at most 0.1 mV (own)
     - 0.010 to 0.011 mV
     - 0.006 to 0.006 mV
     - 0.019 to 0.020 mV
     - schematic, phase
   * - trim step
     - 1.4 to 3.5 ps (open)
     - 0.46 to 1.61 (least), 4.19 to 4.63 (largest) ps
     - -0.11 to 1.85 (least), 4.58 to 5.02 (largest) ps
     - 0.70 to 1.48 (least), 3.37 to 4.44 (largest) ps
     - schematic, phase
   * - trim reach below and above code 32, least
     - at least 40 ps (own)
     - 76 and 71 ps
     - 83 and 75 ps
     - 66 and 64 ps
     - schematic, phase
   * - clk250 buffer duty error
     - at most 20 ps (open)
     - 5 to 30 ps
     - 1 to 22 ps
     - 24 to 42 ps
     - schematic, phase
   * - phase buffer cko to ckob skew
     - at most 5 ps (open)
     - 6.6 to 7.3 ps
     - 4.2 to 6.9 ps
     - 5.2 to 5.6 ps
     - schematic, phase

Layout
------

tx_driver is the one block drawn. layout/tx_driver.tcl places the kit's Magic generators (MOS, res_generic_po
with its heads, cap_mim_m3_1) and joins them with straps drawn for the block, and ``make layout`` writes
build/layout/tx_driver.gds. The GDS is built, never committed. signoff/tx_driver.toml judges the block alone
at tt, ss and ff: zero errors in the kit's KLayout deck and Magic's full rules, an LVS match against
cells/tx_driver.spice, the C-only extraction and the termination row. signoff/mertx.toml takes the same
layout under its ``layout`` key, so the driver, pulse, boost, model, training and lane benches simulate the
extraction, and the drawn block carries no estimated wire loads of its own.

The plot below is drawn by ``make layout-png`` from the GDS of this version (metal5 bars and the MIM units on
top, then metal4 down to the wells).

.. image:: layout_tx_driver.png

The block is 171.1 by 419.5 um (71,771 um2). The PMOS switch row lies under the north edge with the NMOS
switch row below it, and the two termination legs and the centre tap below those. The logic of the codes and
the enable sits in two rows at the north-west: a nand and an inverter for each code bit, the enable inverter,
and the selects of the seven source groups. Below the termination come the main and pulse top tail arrays and
the main and pulse bottom tail arrays, and the MIM rows fill the south end, with the NMOS capacitor on the
centre tap drawn under them (12 rows of 8 units of 10 by 10 um). The output side is mirrored about the middle,
with outp on the left and outn on the right. Each tail array is one generator device with one finger per unit
at the schematic's width (25 um PMOS, 10 um NMOS), two units to a shared drain stripe, interleaved and mirrored
about the middle of the array, with a dummy finger tied off at each end. The MIM capacitors are arrays of
units of at most 30 um: 12 of 29 um on the centre tap, 4 of 30 um on gbm and on gbp1, and 4 of 20 um on gbp and
on gbp0.

The ports lie on the block edge facing the block that drives them.

.. list-table::
   :header-rows: 1

   * - Edge
     - Ports
     - Faces
   * - north, metal4
     - en, s2, s0, i1, s1, i0 (left part); pe_n, pe_pb, dn, dp, pe_nb, pe_p (middle); vdd, vss (right, 5 um)
     - logic, pre-driver and pulse generator, supplies
   * - west, metal3
     - vcmfb, vbn, vctr
     - tx_cmfb and tx_bias
   * - west and east, metal5
     - outp (west), outn (east)
     - the pads

Every switch stripe, trunk drop and main strap is sized for its average current at swing 7 and pe_i 3 at ss
(5.8 mA of main tail and 6 mA of pulse tails, each taken as continuous, each switch conducting half the time)
within 70 % of the kit's rating halved for 105 C. The ratings at 90 C are 0.36, 0.29, 0.48, 0.48 and 2.49 mA a
cut for mcon, via, via2, via3 and via4, and 2.8, 6.8 and 10.17 mA/um for metal1 and 2, metal3 and 4, and
metal5. The layout script lists every array and strap it sizes, with its current, in
build/layout/tx_driver.vias, and ``make layout-current`` (run by CI) counts the cuts of the built GDS inside
each listed rectangle and fails above the halved rating.

.. list-table::
   :header-rows: 1

   * - Items, drawn layout
     - Count
     - Worst current over the halved rating
   * - switch stripes, mcon, via and via2
     - 60 each
     - 0.758, 0.862, 0.781
   * - tail stripes, via and via2
     - 252 each
     - 0.690, 0.417
   * - trunk drops, via3 and via4
     - 46 and 2
     - 0.694, 0.632
   * - straps, metal3, metal4 and metal5
     - 34, 22 and 2
     - 0.694, 0.694, 0.683

The worst cut is the via1 column of xpen1's drain, whose 3.9 um finger holds no more cuts. Current that runs
along a stripe's own metal1 and metal2 between the finger end and its via2 column is not listed, and is
estimated at most 0.86 of the rating.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring capacitance
   * - outp, outn
     - 119 fF, 105 fF
   * - tm, bm (main tails)
     - 275 fF, 138 fF
   * - tpe, tpe0, tpe1 (PE top tails)
     - 144, 162, 214 fF
   * - bpe, bpe0, bpe1 (PE bottom tails)
     - 111, 118, 131 fF
   * - dp, dn
     - 11.7 fF each
   * - pe_p, pe_n and pe_pb, pe_nb
     - 11.2 fF and 11.8 fF each
   * - vctr, vcmfb
     - 2056 fF, 136 fF
   * - whole block
     - 6111 fF

The schematic carries 8 fF on each tail node as an estimate. Most of the tail capacitance is the metal1 of the
drain stripes beside their source stripes, and it sits behind the on switch. The main arrays' drain stripes
carry metal1 over their middle 60 % only, which cuts tm by 45 fF and leaves about 2 mV of average drop in the
local interconnect at each finger's ends, which a C-only extraction does not show. The centre tap's wiring is
mostly the NMOS capacitor's spine under the MIM rows (inferred from its place, not split out).

.. list-table::
   :header-rows: 1

   * - Figure, tt unless stated
     - Schematic
     - Extracted driver
     - Cause
   * - pad capacitance at 1 GHz, outp and outn
     - 379 and 283 fF
     - 466 and 383 fF
     - the tails' wire behind the on switch and the output straps (extracted capacitances)
   * - common-mode ripple, boost bench, ff
     - 25.8 mV at ff
     - 19.2 mV at ff
     - inferred, not probed: the wire on the pulse gates delays the pulse switches against the schematic

The figures in this section come from the clean-clone run of ``signoff run signoff/mertx.toml`` and
``signoff run signoff/tx_driver.toml``, from ``make layout-current`` of the same run, and from the extraction
that it wrote. The schematic figures come from ``signoff sim ... --schematic`` of the same version.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at two crossed corners, from
``benches/crossed/crossed.toml`` with ``signoff sim benches/crossed/crossed.toml BENCH --corner C --samples 0``:
ss at 1.71 V and -40 C with the passives low (ss_cold), and ff at 1.71 V and 105 C with the passives high
(ff_hot). The mismatch rows were left out. The pulse, boost and driver figures predate the tx_mux4 and tx_mux84
repair (F4), which changed none of their cells. All figures are schematic. This table and the next predate
tx_cmfb's 600 uA sink, and the third gives the common-mode loop with it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
   * - common mode, nominal sample
     - 0.84 to 0.96 V
     - 0.899 V
     - 0.898 V
   * - swing
     - 320 to 480 mVpp
     - 348 mVpp
     - 432 mVpp
   * - shortest and longest pulse
     - at most 150 ps, at least 300 ps
     - 77 and 666 ps
     - 80 and 530 ps
   * - largest pulse step over the mean step
     - at most 1.5
     - 1.60, missed
     - 1.40
   * - pre-driver crossing skew
     - at most 10 ps
     - 11.9 ps, missed
     - 5.0 ps
   * - boost at pe_i 3, and its step over pe_i 0
     - at least 5 dB, at least 3 dB
     - 7.4 and 4.2 dB
     - 7.4 and 4.2 dB
   * - common-mode ripple, boost bench
     - at most 20 mV pp
     - 48.8 mV, missed
     - 18.1 mV
   * - lane 0 setup at the tx_mux4 pins, TRIM2 32 and 0 (serial bench)
     - positive
     - 81.3 and 81.5 ps
     - 170.5 and 170.7 ps
   * - lane, trained codes (swing, pe_en, pe_i, pe_dur, trims)
     - 
     - 0, 1, 2, 3, 32 31 32 31
     - 0, 1, 3, 2, 32 30 31 30
   * - lane bit errors in 127 bits, eye height and width
     - 0, at least 60 mV, at least 0.5 UI
     - 0, 98.5 mV, 0.828 UI
     - 0, 113.8 mV, 0.860 UI
   * - lane energy per bit
     - 
     - 5.04 pJ/bit
     - 5.43 pJ/bit
   * - model against transistor eye height, at the trained codes (fails at long pulses, design review X14)
     - at most 20 %
     - 12.1 %
     - 4.6 %

Before the F4 repair the serial bench launched its bytes with the buffered clk250 edge at ss_cold and read lane 0
setup as -12 and -104 ps. With bytes launched 0.7 ns after the clk250 pin edge and lane 0 free of its latch,
q0 settles 81 ps before p0 rises at either TRIM2. The lane at both crossed corners trains on the model of that
corner and carries PRBS7 with no error. The pulse step, the pre-driver skew and the common-mode ripple at
ss_cold are listed in ``signoff/pending``.

The pulse and boost benches were run again at both crossed corners with the package, the decoupling, the wires
between blocks and this version's pulse generator, on the extracted driver, once outside CI
(``signoff sim benches/crossed/crossed.toml boost pulse --corner C``). The lane was not run again there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
   * - shortest and longest pulse
     - at most 150 ps, at least 300 ps
     - 68 and 668 ps
     - 78 and 533 ps
   * - largest pulse step over the mean step
     - at most 1.5
     - 1.72, missed
     - 1.45
   * - pre-driver crossing skew
     - at most 10 ps
     - 15.1 ps, missed
     - 3.7 ps
   * - pulse start after the main edge
     - at most 20 ps
     - 50.5 ps, missed
     - 33.2 ps, missed
   * - boost at pe_i 3, and its step over pe_i 0
     - at least 5 dB, at least 3 dB
     - 7.2 and 4.1 dB
     - 7.2 and 4.1 dB
   * - common-mode ripple, boost bench
     - at most 20 mV pp
     - 46.3 mV, missed
     - 16.6 mV
   * - Q of the driver and pre-driver rails
     - at most 2
     - 0.47 and 0.47
     - 0.83 and 0.85
   * - least Vsd - Vdsat of the main sources with the package
     - at least 50 mV
     - -60.4 mV, missed
     - -50.4 mV, missed

The common-mode loop with the 600 uA sink was run once outside CI at both crossed corners
(``signoff sim benches/crossed/crossed.toml cmloop codestep --corner C``, extracted driver, the cmloop bench's
three lanes on one reference source as under Open items).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
   * - common-mode loop phase margin, worst
     - at least 60 degrees (own)
     - 60.1 degrees
     - 77.4 degrees
   * - common-mode settling within 20 mV after a code change
     - at most 8192 ns (own)
     - not measured; 4811 ns in a copy of the deck
     - 3157 ns

At ss_cold the codestep bench stops: after pe_i 3 turns on at swing 7 the common mode is not within 5 mV by
0.5 us before that step's 4 us window closes, and the bench voids such a run. In a copy of the deck with that
check turned into a warning, the worst 20 mV figure was 4811 ns, and the pulse steps' kicks reached 100 to 107 mV.

Open items
----------

``signoff/pending`` lists every row that is not met and every part not yet built, with its figure. The pulse
start at ss and ff, the clk250 buffer's duty error, the phase buffers' cko to ckob skew, the trim step with
mismatch, the current delivered at the largest codes and the driver's pad capacitance are the block targets
still open, and the crossed ss corner misses the pulse step, the pre-driver skew and the common-mode ripple,
and its codestep run voids itself (see Crossed corners).
With the package, the main sources leave saturation for about 43 ps at every edge while dp and dn cross, and at
ss on the pulse plateau, so the source margin with droop is open (see the design notes). The pad common mode
takes more than 6.5 us after drv_en to settle within 20 mV, against the sequencer's driver step of 2^8 cycles,
because the compensation zero that holds the long trace's phase margin leaves a slow tail after each large
common-mode step. The cmloop and power benches feed their three lanes from one reference source, so their
figures are read at about a third of the bias current until each lane gets a source of its own; at full bias
the common-mode loop's margin at ff with the pads alone fails the 60 degree target. The common-mode ripple
row is read on the long trace after two isolated edges, and with the pads alone at ff and under PRBS7 data
it fails its 20 mV target. A clean-clone CI run of this version
took 225.6 CPU minutes and 38.2 minutes alone on an 8-core host, on an hour when the host ran slow (see the
design notes, CI run time); at a slow host's speed it would pass CI's 120 minutes on 2 cores.
