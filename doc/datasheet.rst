mertx datasheet
===============

mertx is a 2 Gb/s NRZ current-mode transmitter lane in SKY130 at 1.8 V. A 16-bit word at 125 MHz is
cut into bytes at 250 MHz, serialised by an 8:4 latch-mux and a 4:1 transmission-gate mux on four
quarter-rate phases, and sent by a bridged-switch current-source driver with a 100 ohm termination whose
common mode is held by a feedback amplifier. A second bridge adds a current pulse on every transition, with
a 3-bit duration from an inverter-chain delay and a 2-bit current.

Every figure below names its run and its source. All of them come from schematic netlists with junction
areas and estimated wire loads. No block is drawn yet, so none comes from an extracted layout, and the link
model is not built yet, so none comes from the model.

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
   * - iref
     - in
     - 100 uA reference current
   * - vcmref
     - in
     - 0.9 V common-mode reference
   * - outp, outn
     - out
     - pad pair, 200 fF of pad and ESD each
   * - swing[2:0], pe_en, pe_i[1:0], pe_dur[2:0], trim0..3[5:0]
     - in
     - codes, from registers in the product and tied in the lane bench

wsync is not in the first plan. It was added so that the byte order does not depend on the clk250 cycle in
which reset is released, and so that lanes on one chip start together (case S1 of the review table).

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
     - pulse current 1.5 (1 + pe_i) mA
   * - pe_dur
     - 0..7
     - 3
     - pulse length, 88 to 821 ps at tt
   * - pe_en
     - 0, 1
     - 1
     - pulses on
   * - trim0..3
     - 0..63
     - 32
     - phase delay, about 2 ps a step at tt

Channels
--------

The two traces are the project's own models of one FR4 stripline (0.15 mm wide, 35 um copper, er 4.0,
tan delta 0.02), each side an uncoupled 50 ohm line with R(f) = Rdc + Rs sqrt(f), Rdc = 3.284 ohm/m and
Rs = 8.10e-4 ohm/(m sqrt(Hz)). No compliance with a standard is claimed. In ngspice each side is a ladder whose
series and shunt losses are balanced, so it keeps 50 ohm, with a lossless T line behind it carrying the delay.
Each ends in 100 ohm with 200 fF a side.

.. list-table::
   :header-rows: 1

   * - Trace
     - Length
     - Loss at 1 GHz
     - Delay
     - DC resistance a side
   * - long
     - 2276 mm
     - 14.0 dB
     - 15.19 ns
     - 7.48 ohm
   * - short
     - 488 mm
     - 3.0 dB
     - 3.25 ns
     - 1.60 ohm

.. image:: channel_loss.png

Results
-------

The lane runs PRBS7 from the word inputs through pads and the long trace with every data-path block as
transistors, at the register reset codes, because the training firmware is not built yet. It compares 127
bits, one PRBS7 period, after alignment by correlation. A run this short proves no low error rate, and
ngspice's devices add no noise in a transient. The eye threshold is 0 V. Eye height is the inner opening at
the best phase and eye width is the span of phases at which every bit is right.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and run
   * - bit errors
     - 0
     - 0
     - 0
     - 0
     - schematic, ``lane`` bench
   * - bits compared
     - at least 127
     - 127
     - 127
     - 127
     - schematic, ``lane`` bench
   * - eye height
     - at least 60 mV
     - 138.4 mV
     - 100.1 mV
     - 125.4 mV
     - schematic, ``lane`` bench
   * - eye width
     - at least 0.5 UI
     - 0.72 UI
     - 0.40 UI
     - 0.72 UI
     - schematic, ``lane`` bench
   * - energy
     - at most 18 pJ/bit at tt
     - 7.07 pJ/bit
     - 6.22 pJ/bit
     - 7.56 pJ/bit
     - schematic, ``lane`` bench
   * - common mode, 10 mismatch samples
     - 0.84 to 0.96 V
     - 0.895 to 0.901 V
     - 0.895 to 0.901 V
     - 0.895 to 0.901 V
     - schematic, ``driver`` bench
   * - swing at the default code
     - 320 to 480 mVpp
     - 391 mVpp
     - 427 mVpp
     - 355 mVpp
     - schematic, ``driver`` bench
   * - shortest pulse
     - at most 150 ps
     - 88 ps
     - 121 ps
     - 71 ps
     - schematic, ``pulse`` bench
   * - longest pulse
     - at least 300 ps
     - 821 ps
     - 1120 ps
     - 611 ps
     - schematic, ``pulse`` bench
   * - boost at swing 3, pe_i 3
     - at least 5 dB
     - 8.3 dB
     - 7.1 dB
     - 9.6 dB
     - schematic, ``boost`` bench

Each figure comes from ``signoff sim signoff/mertx.toml BENCH --corner CORNER`` on the committed netlists. The
energy split at
tt is 4.65 pJ/bit for the driver, common-mode amplifier and bias, 1.10 for the pre-driver and pulse generator,
0.66 for the clock buffers, 0.20 for the gearbox and muxes and 0.09 for the reference.

.. image:: eye_lane_tt.png

Block figures
-------------

These are first-cut targets of the blocks, measured on their benches. They are not rows of the
specification. The serialiser figures come from the ``clocks`` bench, which runs the four phase buffers, the
clk250 buffer, the synthesised gearbox, tx_mux84, tx_mux4 and tx_predrv with a known byte sequence. Its slacks
are taken at the tx_mux4 pins, and the retiming latches close about 100 ps later on their local clocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
   * - tx_mux84 delay after buffered clk250
     - 100 to 300 ps
     - 167 to 198 ps
     - 221 to 256 ps
     - 121 to 153 ps
   * - lane 0 setup slack at tx_mux4, nominal and TRIM2 0
     - positive
     - 157 and 77 ps
     - 83 and -9 ps
     - 212 and 144 ps
   * - lane 3 hold slack at tx_mux4, nominal and TRIM1 63
     - positive
     - 298 and 219 ps
     - 358 and 268 ps
     - 250 and 182 ps
   * - trim step
     - 1.4 to 3.5 ps
     - 2.29 to 2.60 ps
     - 2.66 to 3.06 ps
     - 1.79 to 2.07 ps
   * - trim reach below and above code 32
     - at least 40 ps at ff
     - 78 and 74 ps
     - 95 and 86 ps
     - 63 and 61 ps
   * - phase buffer cko to ckob skew
     - at most 5 ps
     - 4.4 ps
     - 2.3 ps
     - 3.4 ps
   * - phase buffer duty error at code 32
     - within 2 %
     - 1.2 %
     - 1.3 %
     - 1.2 %
   * - pulse start after the main edge
     - at most 20 ps
     - 26 ps
     - 40 ps
     - 20 ps
   * - dp and dn 20 to 80 % edge
     - at most 80 ps at ss
     - 33 ps
     - 41 ps
     - 26 ps
   * - current delivered at swing 7 and pe_i 3 (main, pulse)
     - at least 95 %
     - 88 %, 81 %
     - 74 %, 64 %
     - 95 %, 94 %
   * - common-mode ripple at pulse edges, driver bench
     - at most 20 mV pp
     - 37 mV
     - 28 mV
     - 51 mV
   * - common-mode loop phase margin, AC run outside the committed benches
     - at least 60 degrees
     - 71 degrees
     - 88 degrees
     - not run

Open items
----------

The eye width at ss is 0.40 UI with the reset codes, under the 0.5 UI row. The pulse at pe_dur 3 outlasts a
UI at ss and the firmware that would pick a shorter one is not built yet.

The pulse current code has little effect. At tt the boost is 7.6, 7.9, 8.2 and 8.3 dB at pe_i 0 to 3. The
likely cause, inferred from the boost at pe_i 0 and not yet probed, is that the idle pulse sources collapse
their drain nodes and dump that charge at every pulse start, so the pulse is set mostly by the drain
capacitance of the source array.

The common-mode ripple at pulse edges is 28 to 51 mV pp in the driver bench and 30 to 65 mV pp at the pads in
the boost bench, against the 20 mV target. The current delivered at swing 7 and pe_i 3 falls short
at tt and ss, because the top PMOS switch would need about 150 um, and so about 190 fF on dp and dn, to hold
0.5 V. The drain capacitance, from an AC run of the driver alone outside the committed benches, is 240 fF at
outp and 190 fF at outn against 150 fF. The clk250 buffer shows 53 to 65 ps from cko to ckob because ckob
carries no load, which reaches no latch.

``signoff/pending`` lists these items with every row that is not met and every part that is not built
yet: tx_phdet, the logic, the firmware, the link model, the layout of tx_driver and the four planted faults.
