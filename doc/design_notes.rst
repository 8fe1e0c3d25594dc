Design notes
============

Each note records a failure met while the first lane was built, with its cause and the fix that went in.
Every figure here is from a schematic netlist, run as ``signoff sim signoff/mertx.toml BENCH --corner C`` on
the bench that the note names, at tt unless a corner is given. The channel impedances come from the ngspice
AC run of ``tests/test_channel.py``, and the loop phase margins from an AC run outside the committed benches.

Channel ladder impedance
------------------------

The first ladders matched the |S21| of both traces but not their impedance. They carried the whole R(f) and
G(f) of the line with only about 4 % of its L and C, because the delay was moved into the T line, so no
section kept R/L = G/C. One side of the long trace showed 25 to 29 ohm from 300 MHz to 2 GHz where the line
is close to 50 ohm, and the near-end voltage at a current step came out 20 % low. That falsely cut the
pre-emphasis boost, which is measured at the pads. The ladder now splits the attenuation equally between
series and shunt loss, R'(f) = Z0 alpha(f) and G'(f) = alpha(f)/Z0, so every section stays at 50 ohm, and
``tests/test_channel.py`` checks the input impedance and the near-end step against the exact line.

The exact trace, with fixed L and C and frequency-dependent R and G, is not causal: 62 % of the long trace's
peak arrives before length over velocity. The ladder is causal, so the pulse test compares peak, centre,
width and rms error with tolerances set by that limit rather than the peak time.

Pulse generator
---------------

An 8:1 transmission-gate mux on the delay-line output made code 0 about 250 ps long, because eight
diffusions and the gate load sat on one node. The edge now enters the line at the selected step, so the tap
node carries two gates and code 0 is 88 ps at tt.

The first pulse gates were CMOS gates after dp and dn, which start each pulse one gate delay after the main
switch edge. The pulse gates now pass the pre-driver's own edge. The NMOS-only pass devices could not take
pe_pb fully high, so keepers were added on those nodes.

Pre-driver
----------

The dp and dn crossing skew reached 12 ps once pe_pb and pe_nb loaded the two edges unequally. A weaker
NMOS and stronger PMOS in the complement pass gate, a smaller inverter and a stronger cross-coupled pair
brought it under 6 ps at every corner.

Driver and common-mode loop
---------------------------

The kit's ``mult`` parameter scales only the mismatch sigma of a device, not its current, so the first
slices carried a single unit each. Every slice now carries ``m`` with ``mult`` equal to it.

A plain Miller amplifier gave a negative phase margin, because the trace capacitance puts the output
common-mode pole below 1 MHz. A low-gm first stage and a nulling resistor keep the amplifier flat where the
loop crosses (71 degrees at tt, 88 at ss).

When the idle pre-emphasis sources turned on they kicked vbn by 22 mV and vcmfb by 18 mV. MIM capacitors
on vbn and vcmfb hold both nodes.

Wider pre-emphasis NMOS switches (40 um) raised the current delivered at swing 7 and pe_i 3 to 93 % at tt
but doubled the common-mode ripple to 85 mV, so the switches went back to 16 um.

Clock buffers and 8:4 mux
-------------------------

With MIM trim capacitors the trim step differed by 1.5 times between the two edges and the duty moved 8 %
over the codes, and MIM spread alone would have tripled the step between ss and ff. NMOS gate capacitors,
a larger input pull-up and a shifted threshold in the restoring stage keep the steps within 10 % of each
other and the duty within 1 %.

The first tx_mux84 select path, a minimum-size delay chain driving 16 gates, gave 540 ps. The select and
its complement are now made at equal depth from the clock, for 187 to 213 ps at tt.

Serialiser timing
-----------------

With the synthesised gearbox on its output, the clk250 buffer ran 98 ps behind the phase buffers at ss and
the lane made errors there. A stronger output stage in tx_clkbuf and low-threshold NMOS in tx_mux84 bring the
8:4 delay to 221 to 256 ps at ss. The clk250 buffer still shows 53 to 65 ps from cko to ckob, because ckob
carries no load, which does not reach any latch.

The retiming latch in tx_mux4 needed more than 100 ps of setup, so tt failed with 87 ps of slack at the pins.
A larger input stage and latch clocks three inverters behind p and pb move margin from hold, where there is
plenty, to setup. A still larger input stage made it worse because it loads q.

After a long run of zeros the transmission gates into the pre-driver reached only 0.83 V at the centre of a
UI at ss. Larger latch output inverters and gates fixed it.

In the ``clocks`` bench a trim sweep window of 3.5 ns became too short once the insertion delay passed
500 ps, and the failed measures kept their old values, so a step of -498 ps was printed with no error. The
window is now 4 ns. Sampling y at the nominal UI centres also read lane 1 too early at ss with TRIM1 at 63,
so the bench samples at the centre of each UI as the buffered phases give it.

Lane operating point
--------------------

At ff the operating point of the whole lane did not converge by gmin or source stepping, and ngspice fell
back to its transient operating point, which took over 20 minutes. A 1 Gohm shunt on every node lets gmin
stepping converge in seconds and draws about 2 nA a node. The lane also runs gear integration with a 20 ps
step ceiling, because trapezoidal steps rang on the switch nodes and doubled the Newton iterations.

Gearbox netlist
---------------

Yosys saw the kit cells as black boxes with no pin directions until the Liberty was read with
``read_liberty -lib``, and reported b as undriven. It also drops the unused LO output of the tie cell, so
the netlist writer takes pin directions from the Liberty and gives unused outputs a net of their own.

Lane stand-ins
--------------

The behavioural flip-flop used to close the lane first let its master and slave pass together during the
clock edge, so it acted on the falling edge. The master now closes below the slave's threshold.

Where ngspice cuts a step far below the print resolution it writes several rows at one printed time. The
waveform reader keeps the last of them and still fails on time that goes back.
