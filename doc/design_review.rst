Design review
=============

The plan was read against the specification before any circuit existed, and each fault below was shown
with a worked case. The fix went into the plan, and the last column names the run that covers it now or
says that its part is not built yet. Figures quoted in the last column come from the clean-clone run of
``signoff run signoff/mertx.toml`` on the benches named there, with the extracted driver wherever the bench holds
tx_driver and schematic netlists elsewhere, and the datasheet gives each of them again.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gate delay at ss is about 1.4 times tt and at ff about 0.75 times. A code-0 pulse planned at 110 ps at
       tt grows to about 154 ps at ss, over the 150 ps limit, and a code-7 pulse of 420 ps shrinks to about
       308 ps at ff.
     - blocks pulse_min
     - Code 0 is the undelayed tap (at most 95 ps at tt, 140 ps at ss) and code 7 reaches at least 440 ps at
       tt and 315 ps at ff.
     - ``pulse`` bench at tt, ss and ff: code 0 is 76, 106 and 57 ps and code 7 is 538, 705 and 402 ps.
   * - R2
     - A trim step follows the gate delay of its node and is half as large at ff. A 5-bit trim reaches only
       23 to 30 ps above code 16 at ff, so a 30 ps skew with comparator offset saturates the search.
     - blocks ui_error at ff
     - 6-bit trims reset to 32, steps of 1.4 to 3.5 ps, at least 40 ps each side of code 32 at ff.
     - ``phase`` bench, 5 samples at tt, ss and ff: at least 63.6 ps of reach each side of code 32 (own rows
       trim_reach_below and trim_reach_above). With mismatch the single step spans -0.2 to 5.0 ps at the
       binary carries, outside 1.4 to 3.5 ps, which is listed in signoff/pending.
   * - R3
     - Comparator offset moves the decision on a pattern and on its complement apart. A search on the pattern
       alone runs past the crossing at +5 mV offset and reports saturation on a lane with no skew.
     - blocks ui_error
     - The loop forms e from both decisions, steps into the deadband, walks out to both edges and sets the
       midpoint.
     - ``logic`` bench: comparator offset of both signs, skew of both signs on each phase, and a skew beyond
       the trim range that must fail and name the trim.
   * - R4
     - One 200 ns RC section leaves 9 mV pp of differential ripple, which strobes synchronous with the pattern
       turn into about 2.5 ps of trim error. A 1 us settle leaves 10 mV on the first decision.
     - degrades ui_error
     - Two RC sections of about 200 ns each, settle reset value 10 (4 us).
     - ``phase`` bench, own row phdet_ripple: 0.006 to 0.02 mV differential ripple at the comparator.
   * - R5
     - The termination is about 124 ohm at ss. At 4.0 mA the long-trace swing is 466 mVpp, 14 mV under the
       limit before mirror error and poly heads.
     - degrades swing
     - Main current 2.3 + 0.5 swing mA, 3.8 mA at the default code. Termination sized by the model's total.
     - ``driver`` bench at tt, ss and ff: 392, 427 and 355 mVpp.
   * - R6
     - With 4 mA of main and 4 mA of pulse current the pads see 50 ohm at the edge and about 52 ohm settled,
       for an ideal boost of only 5.2 dB.
     - blocks boost
     - Pulse current 1.5 (1 + pe_i) mA, 6 mA at pe_i 3, for an ideal 7.5 dB.
     - ``boost`` bench at tt, ss and ff: 8.0, 6.7 and 9.3 dB at pe_i 3, and 4.7, 4.2 and 5.3 dB above pe_i 0
       (own row boost_step).
   * - R7
     - The 0.8 UI lead of clk250 was set at the pins, but the latches close on buffered phases about 200 ps
       later, so lane 3 closes 6 ps after the 8:4 output may change.
     - blocks prbs
     - clk250 passes through its own tx_clkbuf at code 32, so the insertion delays cancel.
     - ``lane`` bench at tt, ss and ff with clk250 through its own buffer. The ``phase`` bench runs TRIM1 at 63
       and TRIM2 at 0 with no serial error at every corner (own row serial_errors).
   * - R8
     - With only pe_p and pe_n, both low between pulses, the PMOS pulse switches are both on and push up to
       3 mA into the output common mode.
     - blocks vcm
     - tx_pulsegen gives pe_pb and pe_nb from the same final stage, so idle opens all four pulse switches.
     - ``boost`` bench, own row cm_ripple: 14.3, 12.2 and 19.2 mV pp at tt, ss and ff against 20 mV. The
       crossed ss corner reads 48.8 mV on the schematic, listed in signoff/pending.
   * - R9
     - At swing 7 and pe_i 3 at ss the pads reach 1.19 V, leaving about 0.5 V for a top source and its switch.
     - degrades boost and eye margin
     - Sources and switches deliver 95 % of their current with 0.5 V, and the firmware prefers small codes.
     - ``driver`` bench, second case at swing 7 and pe_i 3, read from the driver's supplies: 94 and 80 % at
       tt, 85 and 61 % at ss, 96 and 93 % at ff. Open in signoff/pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With only clk250 and rst_n the gearbox picks the word half from a toggle set by reset release. A reset
       released one cycle later sends w8..w15 first, and lanes released in different cycles sit 4 ns apart.
     - blocks prbs in the product
     - A word-sync input, wsync, is added to tx_gearbox. It is launched with each word and is high for the
       first 4 ns of it, and a clk250 rise that samples it high outputs w0..w7. No toggle decides the order.
     - ``tests/test_gearbox.py`` releases reset in two different clk250 cycles and compares the bytes.
   * - S2
     - The byte changes on clk250 rise but lane 0 uses b0 about 2.1 ns later at ss. A full-cycle check at 4 ns
       accepts b0 at 2.8 ns, and the lane bench, which uses a separately synthesised gearbox with no clock
       tree, can't show the miss.
     - blocks prbs in the product
     - The flow must constrain b0..b7 against the buffered clk250 edges at tx_mux84, setup to the fall and
       hold to the rise, clock tree and buffer delay included.
     - ``flow`` bench: b0..b7 setup to the buffered fall and hold to the buffered rise on the routed
       mertx_logic at both Liberty corners, at least 0.294 ns and 0.247 ns. The b0..b7 register runs on the
       buffered clk250 that clocks tx_mux84, because launched from clk250 through the logic's clock tree the
       byte missed the window by 0.19 ns with the ff buffer delay for setup and the ss one for hold.

Review of the revised plan
--------------------------

The first lane's runs found three faults in the blocks (F1 to F3), and the phase bench a fourth (F4). The
revised plan was then read again with the specification alone and worked by hand (T1 to T5). Every fix but F4's
is in the plan. F4 departs from the plan's tx_mux4, which retimes every lane. The last column names the run or
test that covers each fix. Figures are schematic unless the column says model.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The pulse step was about 105 ps a code, so code 7 lasted 821, 1120 and 611 ps at tt, ss and ff, five
       of eight codes outlasted a UI, and the reset code 3 closed the ss eye to 0.40 UI.
     - blocks eye_width at ss
     - One tristate inverter a code, entries alternating between dp and dn by code parity, code 0 straight
       from the pre-driver edge. Reset pe_dur is code 2, the one nearest 250 ps at tt.
     - ``pulse`` bench at every corner, every code printed, rows pulse_min, pulse_max, pulse_monotonic,
       pulse_step_ratio, pulse_shortest_tt, pulse_shortest_ss, pulse_longest_tt and pulse_longest_ff.
   * - F2
     - All pulse sources shared one tail, which sat at the rails between pulses and dumped the charge of all 60
       units at every pulse start, so the boost moved only 7.6 to 8.3 dB over pe_i 0 to 3.
     - blocks the pulse-current code
     - The pulse tail is split into three slices, each with its own tail nodes and four switches, and idle
       slices are parked at the centre tap, so stored charge and current both follow pe_i. No pulse current
       flows between pulses.
     - ``boost`` bench for every pe_i at every corner, own rows boost_step and cm_ripple, both met at every
       corner.
   * - F3
     - benches/clocks.sp was 1,493 lines of unrolled sources with no generator and no row.
     - degrades maintenance
     - The deck is gone. Its trim, skew, duty, 8:4 delay and trim-extreme checks are printed by the ``phase``
       bench, which a script writes.
     - ``phase`` bench, own rows serial_errors, trim_reach_below and trim_reach_above.
   * - F4
     - The plan retimes every lane of tx_mux4 in a latch transparent while ph(k+2) is high. At ss the nibble
       reached q0 only 91 to 132 ps before p0 rose, and lane 0's latch let r0 settle up to 75 ps after the
       ph0 gate had opened, so lane 0 crossings moved by 108 ps with the data and one calibration a sample
       saturated a trim. The phase bench's UI error was 142 to 170 ps at ss.
     - blocks ui_error
     - Lane 0 has no latch. q0 holds from its arrival until the ph1 gate has closed, so q0 drives the lane 0
       gates, and the q0 stage of tx_mux84 is sized like the latch outputs. The latch output inverters of
       lanes 1 to 3 are three times larger, which also removed most of the rise and fall asymmetry at y.
     - ``phase`` bench at every corner and sample, row ui_error; its setup figure reads q0 against the p0
       rise. ``serial`` design bench and the lane at the crossed ss corner.
   * - T1
     - With ph0 30 ps early at ss the b0..b3 nibble can change after lane 0 has closed, and no bench skewed ph0
       early or counted serial errors.
     - blocks prbs at ss
     - The phase bench drives tx_mux84 from the buffered clk250 with PRBS7 in three cases (ph0 30 ps early,
       ph0 30 ps late, ph2 30 ps early) at every corner and counts the serial errors of each.
     - ``phase`` bench, own row serial_errors at zero, 5 samples a corner. The clk250 buffer's duty error
       (20 ps target) is printed and open.
   * - T2
     - A line with fixed L and C and real R(f) and G(f) is not causal, so the model carried ISI that the ladder
       lacks.
     - blocks model_agreement
     - Series impedance Rdc + (1 + j) Rs sqrt(f) + j omega L and a wideband Debye dielectric. The model and the
       ladder use the same line.
     - ``tests/test_channel.py``: the ngspice ladder's 500 ps pulse within 2 % rms of peak of the line's FFT
       (0.13 % long, 0.03 % short). ``lane`` bench model_eye_error_pct: 0.72, 3.32 and 1.44 % at tt, ss and
       ff.
   * - T3
     - A pulse tail that conducts between pulses draws I_pe from vdd all the time, and a cost order weighted by
       pulse duty misranks codes.
     - degrades energy margin and the search order
     - The sliced tail stops between pulses (driver rail current at idle 4.27 mA at tt at every pe_i, read at
       the board with the amplifier and bias). The firmware
       orders codes by the supply current that the model's transistor runs measure.
     - ``boost`` bench idle current; ``tests/test_firmware.py`` search order; ``training`` bench, where the
       short trace saves 29.9 to 32.0 % of the long trace's model energy at every corner; ``lane`` energy
       6.30 pJ/bit at tt.
   * - T4
     - A pulse path two gate delays behind dp and dn starts late.
     - degrades eye margin
     - The pulse gates pass the pre-driver's own edge. The pulse bench measures the offset.
     - ``pulse`` bench start_offset_ps: 28 ps at tt, 38 ps at ss and 20.5 ps at ff against 20 ps, open at ss and ff and
       listed in signoff/pending.
   * - T5
     - CAL.start and SEQ.start clear themselves, so a firmware that compares every read-back would stop at its
       first write.
     - blocks training
     - The register generator emits a write mask for each register and read-backs are compared through it.
     - ``logic`` bench case that writes CAL.start and expects no error; ``tests/test_firmware.py``.

Layout review
-------------

The drawn tx_driver was read against its schematic and the plan once it passed DRC and LVS.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The kit's models are binned by finger width. Tail units drawn as two fingers of half the unit's width
       gave 368.7 mVpp of swing at tt against 391.7 mVpp on the schematic.
     - degrades swing
     - Every tail unit is one finger of the schematic's width. The 15-unit PE slices pair their odd unit with
       an off dummy, which the schematic carries too.
     - ``driver`` bench on the extracted driver: 392, 427 and 355 mVpp, within 0.2 mV of the schematic.
   * - L2
     - The plan allows 150 fF a side at the pads. The tail node behind the on switch, with the 25 um drain
       stripes of the arrays, reads more than twice that at 1 GHz.
     - degrades eye margin
     - Metal2 only where a tail stripe meets its track, and narrower tail tracks, took tm from 403 to 271 fF.
       The rest needs smaller tail units or a cascode and is open.
     - ``termination`` bench: 377, 340 and 326 fF at outp at tt, ss and ff, listed in signoff/pending.

Review of the trained lane
--------------------------

The trained lane and the drawn driver were read as a whole, and cases were run on copies of the project:
loop-gain decks, operating points at ss, a bond-wire deck, a via count on the GDS and co-simulations of the
firmware against the logic (V1 to V11). The revised plan was then read again and worked by hand (W1 to W5).
Rows whose part is not built yet name the work that will build it. The figures of V1, V2 and V6 come from
the clean-clone run of signoff/mertx.toml that closed the driver work, and those of V4, V5, W1 and W2 from the
clean-clone run that closed the package work, on the extracted driver unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With the loop broken at the amplifier input, the common-mode loop has 17 degrees of phase margin at ff
       with the pads alone, and 52 to 59 degrees at ff with the short trace. Its stability rested on the
       board trace.
     - blocks vcm in use
     - The amplifier sets the crossover on chip, with at least 60 degrees at every corner on the long trace,
       the short trace and the pads alone, at swing 0, 3 and 7 and pe_i 0 and 3.
     - ``cmloop`` bench (benches/cmloop.sp), own row cm_phase_margin at tt, ss and ff on the extracted driver:
       70.8, 78.3 and 62.6 degrees, worst with the long trace at swing 0 and pe_i 3 at tt and ff and with the pads
       alone at swing 7 and pe_i 3 at ss. The crossed corners gave 60.1 and 77.4 degrees (ss_cold, ff_hot, run
       once outside CI). The bench's three lanes share one 100 uA reference, so these margins are read at about
       a third of the bias current; at full bias the margin at ff with the pads alone fails the 60 degree target
       (open, bench_reference_current in signoff/pending).
   * - V2
     - At ss the main top source has Vsd 0.285 V against Vdsat 0.301 V at the default code, because the PMOS
       switch drops 0.42 V. The swing row passes only because the loop pulls vcmfb down.
     - degrades swing and output impedance at ss
     - PMOS main switches sized for Vsd - Vdsat of at least 50 mV on both sources at ss, at the default and
       trained codes.
     - ``driver`` bench, own row source_margin at ss, from replica units fed the driver's tail voltages: 57 mV
       on the extracted driver with 75 um PMOS switches (-16 mV before). The current delivered at swing 7 stays
       open (drive_at_largest_codes in signoff/pending).
   * - V3
     - Each switch stripe of the drawn driver reaches its track through one via2 cut, and each trunk drop
       through three via3 cuts. The NMOS drain cuts carry 0.95 mA at the default code, 2 to 6 times the
       kit's rating halved for 105 C.
     - blocks reliability of the drawn driver
     - Via arrays sized from the per-cut ratings at swing 7 and pe_i 3 at ss, halved for 105 C, and counted
       on the built GDS.
     - ``make layout-current`` in CI: scripts/via_current.py counts the cuts of the built GDS inside every array
       that the layout script lists (732 arrays, 58 straps) and fails above the rating. Worst ratios 0.862
       (cuts) and 0.694 (straps). The fault stripe_via_one_cut draws every stripe with one via2 cut and is
       caught.
   * - V4
     - Every block runs from an ideal supply. With 1 nH on each driver rail the boost bench shows 330 mV pp on
       the rail and 90 mV of pad common mode at tt.
     - blocks cm_ripple on a real package
     - A stated package in the boost and lane benches, and on-chip decoupling in a cell of its own.
     - ``boost`` and ``lane`` benches with every supply and the driver and pre-driver grounds behind 1 nH and
       0.1 ohm, and one tx_decap on each rail. With separate grounds the pad common mode followed the driver
       ground (64.9, 55.7 and 116.5 mV pp), so the two grounds are joined on chip. Own row cm_ripple on the
       extracted driver: 14.3, 12.2 and 19.2 mV at tt, ss and ff. The lane carries 127 bits with no error at
       every corner, with rail droops of 5 to 27 mV pp printed beside the eye. The crossed ss_cold corner gives
       46.3 mV (open, crossed_ss_cold_cm_ripple in signoff/pending).
   * - V5
     - Nets between blocks carry no wire, and the drawn driver's gate ports sit 80 to 96 um inside the block.
       The shortest route moves the pulse step ratio from 1.43 to 1.48.
     - degrades the pulse rows
     - Wire estimates on every net between blocks from a stated floorplan, and driver ports on the block edge
       facing their source.
     - The drawn driver's ports are on its edge, facing the pre-driver, pulse generator and logic (north),
       tx_bias and tx_cmfb (west) and the pads (west and east). layout/floorplan.toml places every block and
       routes every net between blocks, and its cw estimates (18.8 fF on dp and dn, 4.3 fF on each pulse gate)
       sit in the lane deck and in the boost, pulse, driver, cmloop, power, phase and serial benches and the
       link model's decks. A test checks the drawn pins against the GDS. With the wires the code 0 passes of the
       pulse generator were narrowed, and the ``pulse`` bench gives a step ratio of 1.43, 1.41 and 1.39 at tt,
       ss and ff. The pulse start (40.7 ps at ss) stays open (pulse_start_offset).
   * - V6
     - drv_en and bias_en drive nothing, so a lane that times out keeps transmitting and drawing about 7 mW.
     - blocks power-down in silicon
     - Enable ports on tx_driver, tx_bias and tx_cmfb, driven by the sequencer's drv_en and bias_en.
     - Enable ports on tx_driver, tx_bias and tx_cmfb. The lane and model decks, which hold no logic, tie
       drv_en and bias_en high as the sequencer leaves them once ready. ``power`` bench at tt, ss and ff: own row powerdown_current (0.13, 1.91 and 0.005 uA with the pads
       at 0 V). The power-up row is open (powerup_settle in signoff/pending).
   * - V7
     - A failed calibration set fail and sat but left done at 0. The firmware waited for done, reported a
       time-out after about 2.3 M cycles and lost the name of the saturated trim. Its test fake returned done
       and fail together, so every firmware test passed.
     - blocks reporting of an out-of-range phase
     - done is set on every finish, and fail says which. The firmware reads CAL.fail and sat on a
       calibration halt, and its fake follows the RTL.
     - ``logic`` bench cases calibration_out_of_range (done and fail, sat naming each trim) and
       sequencer_calibration_fails. Training co-simulation with ph2 100 ps late, which ends in
       MERTX_ERROR_CALIBRATION with sat naming TRIM2 (``tests/test_training.py``).
       ``tests/test_firmware.py`` for each trim.
   * - V8
     - At CALCFG 0xFF a decision takes about 328k cycles. The firmware timed out, wrote the reset trims,
       which the busy loop ignored, and the loop later finished with its own trims.
     - blocks reset codes after an error
     - CAL.abort, self-clearing, stops the loop and restores its start codes. The firmware writes the CALCFG
       that its poll budget assumes, and on every error writes CAL.abort before the reset codes.
     - ``logic`` bench case calibration_abort (abort in the second contrast, start codes back, no strobe
       after it, the word source back on b0..b7, and a restart that converges). ``tests/test_firmware.py``:
       the poll budget runs out, CAL.abort precedes the trim writes and the loop ends idle, and a CALCFG of
       0xFF left in the register is rewritten before bring-up.
   * - V9
     - The firmware enabled the driver through CTRL and never read SEQ. After a bias time-out CTRL still read
       drv_en 1 while the logic held the driver off, and the co-simulation's sideband ignored drv_en, so
       training reported success.
     - blocks truthful training
     - Bring-up through SEQ.start. The firmware waits for ready or a halt and reports a halt with its flag.
       The sideband answers a shut eye while drv_en is low or the source is not PRBS.
     - Training co-simulation with bias_ok held low, which ends in MERTX_ERROR_BIAS with the bias flag, the
       driver and bias off, the reset codes and the loop idle (``tests/test_training.py``).
   * - V10
     - Setting count from 4 to 0 inside a strobe window forced a decision, and the loop reported trims
       (32, 35, 25, 35) with 8.0 ps of UI error against 2.2 ps undisturbed.
     - degrades ui_error
     - settle and count are latched when the loop starts.
     - ``logic`` bench case calcfg_write_during_strobes: CALCFG 0x03 committed inside a strobe window of the
       1001 search leaves the trims, cycle count and strobe count of the undisturbed run unchanged.
   * - V11
     - signoff runs a sampled row at the typical corner unless the row names its corners, so serial_errors,
       trim_reach_below, trim_reach_above, phdet_ripple and phdet_offset gated nothing at ss and ff.
     - degrades the serial and trim checks
     - Every sampled own row names tt, ss and ff.
     - ``phase`` bench, 5 samples at each corner, in signoff/mertx.toml.
   * - W1
     - 100 pF of decoupling with 2 nH of bond wire resonates near 356 MHz with a Q near 22, and PRBS pulses
       ring it to about 122 mV pp on the driver rail.
     - blocks cm_ripple with the package
     - Part of the decoupling behind a series resistor, Q at most 2.
     - tx_decap: 50.9 pF of MIM direct and 141.8 pF of MOS gate behind 4.2 ohm. ``boost`` bench, own rows
       rail_q_driver and rail_q_predriver from the AC impedance on chip: Q of 0.46, 0.83 and 0.47 (driver rail)
       and 0.69, 0.85 and 0.47 (pre-driver rail) at tt, ss and ff. Over a 48-bit PRBS7 burst the rails ring 24
       to 29 mV pp, 1.2 to 1.6 times a lone edge, and do not build up.
   * - W2
     - The plan's 0.5 V of source headroom used the tt termination. At ss and 11.8 mA about 0.43 V is left
       after common-mode error and droop.
     - degrades swing and boost at ss
     - Sources rated at the remaining headroom, judged in the boost bench with the package.
     - ``boost`` bench, own row source_margin_droop at ss from replica units on the live tails and on-chip
       rails: -88 mV, because all four main switches are off together for about 43 ps while dp and dn cross, and
       on the pulse plateau at pe_i 3 the top source has -9 to -2 mV (schematic). Three attempts on the schematic
       (doubled top units, tail capacitors, doubled NMOS switches) each broke the loop margin, cm_ripple or the
       drain capacitance, and the row stands in signoff/pending. At swing 7 and pe_i 3, 0.55 to 0.64 V is left
       to each source and switch pair at ss.
   * - W3
     - The common-mode load was not stated. The long trace is an open stub of about 300 pF a side up to a
       quarter-wave resonance near 16 MHz.
     - degrades the loop fix
     - The load range is stated in the tx_cmfb row, and the crossover sits below every load's pole and
       resonance.
     - ``cmloop`` bench: the long trace open at the far end for common mode, the short trace and the pads alone
       (see V1). The crossover sits at 0.24 to 0.31 MHz on the long trace and 4.1 to 5.2 MHz with the pads
       alone, below the long trace's quarter-wave resonance near 16 MHz.
   * - W4
     - With done on every finish, a saturated trim could step the sequencer to ready with the driver on, and
       an abort could end in ready with untrimmed phases.
     - blocks the halt after a failed calibration
     - A calibration that ends with fail, an abort included, halts the sequencer with the driver and bias
       off and the cal_fail flag. An abort ends with done, fail and sat 0.
     - ``logic`` bench cases sequencer_calibration_fails, sequencer_calibration_abort and
       sequencer_calibration_timeout (done, fail and sat 0 after the time-out's abort).
   * - W5
     - CTRL.src resets to the word source and the revised firmware never wrote CTRL, so a sideband that sees
       only PRBS would fail every code.
     - blocks training
     - The firmware sets CTRL.src to PRBS after ready and puts the word source back at the end.
     - ``tests/test_firmware.py`` (CTRL written to PRBS, then back to the word source), the training
       co-simulation's sideband, and the ``training`` bench at every corner.

Review of the routed logic, the real-chip driver and the package
----------------------------------------------------------------

The routed logic, the driver with its enables and the lane in its package were read as a whole, a clean-clone
CI run was made on another host, and cases were run on copies of the project (X1 to X14). The revised plan was
then read against the specification and worked by hand (Y1 to Y5). Rows whose part is not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Nothing clamps vdd_drv to vss_drv. A 2 kV human-body zap from a pad drives about 1.3 A into the driver
       rail, whose decoupling is mostly thin-oxide gate, and the pad reaches the centre tap's 80 pF of gate
       oxide through 50 ohm.
     - breaks a chip at ESD qualification
     - tx_esd, an RC-triggered clamp beside the pads, the centre tap's capacitance as MIM or shown within its
       oxide limit, and an esd bench at 2 kV of both polarities.
     - Not built yet.
   * - X2
     - A halted lane keeps switching, because drv_en reaches only tx_driver, b0..b7 keep loading words and
       pe_en resets to 1. The power bench reads only the driver's rail.
     - breaks power-down
     - b0..b7 held and pe_en forced low while not driving, drv_en stopping the phase buffers, and the power
       bench reading every rail with words and clocks arriving.
     - The logic's part is built: logic bench cases halted_lane_holds_still (words from each source in
       halt, no change of b0..b7 or pe_en in 1000 cycles, then the calibration's patterns) and
       sequencer_stop_in_* (b0..b7 and pe_en low after a stop), and register_reset_values (pe_en low
       after reset). The phase buffers' en and the power bench with every rail are not built yet.
   * - X3
     - The driver's decoupling sits about 400 um from the driver in the floorplan while every bench joins it to
       the driver's pins. With the route's R and L the driver rail rings 93 mV pp at ff against 21 mV.
     - degrades headroom
     - Each tx_decap where its rail enters its block, and the route's R and L in the benches.
     - Not built yet.
   * - X4
     - Under PRBS7 data at tt the pad common mode dips 70 mV pp where all four main switches are off together,
       while cm_ripple reads two isolated edges.
     - a limit missed under data, unseen by its row
     - Separate PMOS and NMOS switch drives with offset crossings, and the common mode judged over the burst.
     - Not built yet. source_margin_droop stands in signoff/pending.
   * - X5
     - Power-up slews from a wound-up amplifier, and discharged capacitors switched onto vbn at drv_en pull it
       from 0.86 to 0.24 V. The pad common mode settles in 4.5 to 5.8 us against the 1.02 us driver step.
     - degrades bring-up
     - The loop preset near its working point while off, no discharged capacitor switched onto vbn, and the
       amplifier on its own bias leg.
     - Not built yet. powerup_settle stands in signoff/pending.
   * - X6
     - Power-down current is judged at ff and -40 C, where leakage is least. At ff and 105 C it is 85.6 uA.
     - the row never meets its worst case
     - The row judged at ff and 105 C as well.
     - Not built yet.
   * - X7
     - A firmware error leaves the sequencer ready with the driver on, and SEQ has no stop.
     - a failed lane turns itself on
     - SEQ.stop from any state, written by the firmware on every error after the ID check.
     - Logic bench cases sequencer_stop_in_bias, _driver, _cal, _ready and _halt. Firmware tests
       test_three_garbled_lines_stop_training, test_every_answer_lost_stops_training and
       test_bring_up_given_up_in_the_bias_step_stays_off, and the training co-simulation's
       test_error_after_ready_leaves_the_lane_off (three_garbled, all_lost) and
       test_two_garbled_lines_then_a_good_one_train, in ``tests/test_firmware.py`` and
       ``tests/test_training.py``.
   * - X8
     - bias_ok lost during calibration is never seen, and the sequencer steps on to ready.
     - reports a falsehood
     - bias_ok watched in every step after the bias step, with its own flag.
     - Logic bench cases sequencer_bias_lost_in_driver, _cal and _ready, and the training
       co-simulation's test_bias_lost_during_the_search_is_a_halt.
   * - X9
     - A receiver answering with the previous code's eye makes the firmware keep a code whose true margin is
       under the target.
     - reports a falsehood
     - Numbered margin requests, answered from a measurement made wholly after the request.
     - test_stale_answer_is_rejected in the firmware tests and in the training co-simulation,
       test_answer_to_another_request_is_rejected, test_request_waits_for_the_settle_time_and_numbers_run_on,
       the co-simulation's test_answers_come_from_codes_held_through_the_window, and the receiver model's
       own tests in ``tests/test_sideband.py``. The settle time of 8192 ns is held by the code_settle row
       (codestep bench, worst 3063 ns at ss).
   * - X10
     - A wrong ID still gets nine restore writes.
     - can corrupt another device on the bus
     - Nothing written after a wrong ID or a failed first read.
     - test_wrong_identity_writes_nothing and test_failed_first_read_writes_nothing in the firmware
       tests, and the co-simulation's test_wrong_identity_writes_nothing, which counts the write frames
       that reach the logic.
   * - X11
     - The first read-data bit leaves 8 to 12 ns of the 25 MHz SPI cycle for the pad, board and host.
     - degrades the bus margin
     - The read delay stated in the datasheet, or the read data fetched a cycle earlier.
     - The first read bit leaves a cycle earlier (20 to 24 ns), and the delay is stated in the datasheet's
       bus timing. Logic bench case spi_read_timing (16 phases of sck against clk250 and both outcomes of
       the first synchroniser flop, bound 24 ns).
   * - X12
     - On another host the channel fit differed from the committed ladders in the sixth digit, so the text
       comparison of the generated files failed and the AC check missed its 1e-6 tolerance by 1.1e-6.
     - blocks every landing on such a host
     - Generated files compared number by number within a stated tolerance, and the netlist checked against
       the values it holds.
     - ``tests/test_channel.py`` on an AMD EPYC host, where the fit differs from the committed ladders by up to
       5.5e-5 in a value: the committed ladders read back, ngspice held to them within the S21 change of their
       six written digits (0.4e-6 to 1.8e-6), and a fresh fit compared number by number within 1e-3, a test
       showing that a doubled or sign-swapped value fails. The trim-table fit tests hold 0.1 fs. Run in the
       clean-clone CI of 58f03b3 (547 passed); not run on a second host.
   * - X13
     - The same CI run took 142 CPU minutes on one host and 228 to 281 on others, over CI's 120 minutes on a
       2-core machine of the slow kind.
     - blocks landing on a 2-core machine
     - About 60 % of the CPU time, measured side by side with the older commit, with no row, sample, corner or
       bit count reduced.
     - Clean-clone CI of 70f1e20 and 58f03b3 run at the same time on one 8-core host: 97.8 against 89.0 CPU
       minutes (91 %) with every figure within its stated resolution, 41 to 45 minutes on a 2-core machine of
       this kind. The 60 % aim is not met; ci_run_time stands in signoff/pending with three attempts (design
       notes, CI run time).
   * - X14
     - The link model's eye runs 17 to 108 % above the transistor lane's at long pulses, which the firmware
       chooses near the end of its reach.
     - the firmware chooses codes on a model that no longer describes the lane
     - Each code's pulse characterised, transitions depending on the spacing to the previous one, and an
       agreement row at the longest pulses.
     - Not built yet.
   * - Y1
     - Crossings within 10 ps of mid-rail still leave each PMOS switch unable to carry half the top current at
       ss, so the top source enters triode at every edge.
     - blocks the source margins
     - Each pair's crossing level set by the switch that must carry half its tail with the source saturated.
     - Not built yet.
   * - Y2
     - Unloaded switch gates cross 17 to 30 ps earlier than behind the driver, so the pulse start would be
       judged against a crossing the lane never has.
     - reports a falsehood in the pulse-start row
     - The pulse bench loads the pre-driver with the extracted driver's gates and their routes.
     - Not built yet.
   * - Y3
     - A preset ending at bias_en lets the amplifier wind up again before drv_en, and vcmfb parked at vdd pulls
       the pad common mode down about 48 mV/ns.
     - blocks power-up in the driver step
     - The preset held until drv_en, with vcmfb from a replica of the top source.
     - Not built yet.
   * - Y4
     - With every phase low, y floats and the pre-driver draws shoot-through, the clk250 buffer stays on and
       tx_mux84 toggles.
     - blocks the power-down row
     - Parked phases leave lane 3's gate on, b0..b7 forced to zero, and those blocks in the power bench.
     - The logic's part (b0..b7 forced to zero) is covered by the logic bench case
       halted_lane_holds_still. The parked phases and the power bench are not built yet.
   * - Y5
     - No cell makes bias_ok, an aborted calibration sets the calibration-fail flag, and the firmware stops
       reading SEQ at ready.
     - reports a falsehood
     - tx_bias drives bias_ok from a replica leg, an abort never sets cal_fail, and the firmware reads SEQ
       after every margin answer.
     - The logic and firmware parts are built: logic bench cases sequencer_calibration_abort (flag
       calibration aborted, not calibration fail) and sequencer_stop_in_cal, firmware tests
       test_bias_lost_during_the_search_is_a_halt, test_bias_lost_after_the_search_overrides_a_found_code
       and test_every_answer_lost_stops_training, and the co-simulation's bias_lost case. tx_bias's
       bias_ok leg and the power bench with iref removed are not built yet.

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - At swing 6 and 7, ss, 1.71 V, -40 C the amplifier saturates and the pad common mode falls to 0.66 V.
     - blocks vcm
     - 600 uA sink in tx_cmfb, Miller network retuned.
     - ``swingcm`` bench, rows vcm_every_swing and cm_loop_gain_every_swing.
