Design notes
============

Each note records a failure met while the lane was built and trained, with its cause and the fix that went
in.
Every figure here is from a schematic netlist, run as ``signoff sim signoff/mertx.toml BENCH --corner C`` on
the bench that the note names, at tt unless a corner is given, except where a note says that its runs simulate
the extracted layout of tx_driver (Drawn driver and the notes after it). The channel impedances come from the ngspice
AC run of ``tests/test_channel.py``, and the loop phase margins from an AC run outside the committed benches.

Channel ladder impedance
------------------------

The first ladders matched the magnitude of S21 of both traces but not their impedance. They carried the whole
R(f) and G(f) of the line with only about 4 % of its L and C, because the delay was moved into the T line, so no
section kept R/L = G/C. One side of the long trace showed 25 to 29 ohm from 300 MHz to 2 GHz where the line
is close to 50 ohm, and the near-end voltage at a current step came out 20 % low. That falsely cut the
pre-emphasis boost, which is measured at the pads. The ladder now splits the attenuation equally between
series and shunt loss, R'(f) = Z0 alpha(f) and G'(f) = alpha(f)/Z0, so every section stays at 50 ohm, and
``tests/test_channel.py`` checks the input impedance and the near-end step against the exact line.

The first exact trace, with fixed L and C and frequency-dependent R and G, was not causal: 62 % of the long
trace's peak arrived before length over velocity, so a model built on it carried interference that the ladder
lacks. The line now has a skin term that carries its internal inductance and a wideband Debye dielectric
(corners at 1 kHz and 1 THz). 2.8 % of the long trace's pulse area now arrives before length over velocity,
and the ngspice ladder's 500 ps pulse lies within 0.13 % rms of peak of the line's FFT, against a 2 % test.

The causal line's impedance rises above 50 ohm below about 30 MHz, and the first fit of the new ladder missed
the line's input impedance by 8.1 %. More branches, a fit band from 1 MHz and a heavier impedance weight bring
it to 5.1 %. The rest is a standing wave below 50 MHz that one 50 ohm T line cannot carry.

The near-end step reference came from a pulse held for half a 262 ns FFT record, and the slow skin and
dielectric terms had not settled in that time, so their level wrapped into the start of the record (0.9 %
against ngspice). The reference is now the running sum of the edge response, 0.01 % from ngspice.

On an AMD EPYC host the fit gave other values in the fifth and sixth digits: one dielectric branch resistor came
out 10916.9 ohm against the committed 10917.5 (5.5e-5), and the magnitude of S21 moved by up to 1.13e-6. The
test that compared the generated files as text failed, and the AC check, which held the committed netlist to a
fresh fit within 1e-6, missed by 1.1e-6. The cause is the least-squares fit itself, whose stopping point follows
the host's BLAS kernels, and rounding to fewer digits would only move the flips to other values. The benches
simulate the committed files, so the tests now read a file back (``channel.read_ladder``, which fails on a file
whose sections are not those of one ladder) and hold ngspice to the values it holds. Those are written to six
digits, so the AC check allows the S21 change that rounding every element by half a unit of its last digit can
make, summed over the elements, which is 0.4e-6 to 1.8e-6 on the long trace. A fresh fit is compared with the
committed file number by number within 1e-3 of each value or one unit of its last printed digit, which passes
that host's fit and fails a value doubled or of the wrong sign. The committed ladders and every bench figure are
unchanged. The other tests were read for comparisons of a fit's, solver's or optimiser's output. The trim-table
tests held a least-squares fit to 1e-6 ps, about where its stopping rule leaves it, and now hold 1e-4 ps. The
floorplan, register and flow tests compare text made by plain arithmetic or read from committed logs, and the
rest compare closed forms within stated tolerances.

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

Pulse current
-------------

Between pulses every pulse switch is open, so the shared pulse tail sat at 1.80 V on top and 0 V at the bottom
(probed in the boost bench at tt, pe_i 0). At a pulse start the tail capacitance of all 60 units swung 0.54 V
whatever the code and made a 100 ps spike of 434 mV against 175 mV settled, and at pe_i 3 the shared switches
dropped 0.5 V and put the sources in triode. The boost moved only 7.6 to 8.3 dB over pe_i 0 to 3. The tail is
now three slices of 15, 15 and 30 units, each with its own tail nodes and switches, so stored charge and
current follow the code (3.5 to 8.1 dB at tt).

An unselected slice's tail floated and leaked toward vdd through its off source, and dumped on the next pulse.
Small NMOS now park unselected tails at the centre tap.

The switched bottom slices' gates were kicked 64 mV at ff by the channel charge of a tail rising from 0 V, and
the slice ran 20 % high for the whole pulse behind its 1 um select switch. MIM capacitors on those gates halve
the kick. The common-mode ripple figure moves by about 3 mV with the bench's step ceiling, so variants were
compared at a 2 ps step.

Pulse generator step
--------------------

Each code used two inverters and a pass gate, about 105 ps (probed at 49, 54 and 39 ps a stage at tt), so
five of eight codes outlasted a UI. One tristate inverter a code, with the entry alternating between dp and
dn by code parity so the tap keeps its polarity, gives about 60 ps. NAND and AOI chains were tried first and
gave 70 to 130 ps a step that alternated. The last step was only 15 ps because node 7 had no upstream drains,
and stage 7 is now a tristate tied off, which also parks the unused head. Code 1 jumped 167 ps above code 0
through a weak entry gate and a slow tap driver, both widened.

Pulse edges and common mode
---------------------------

Once pe_pb and pe_nb moved to full transmission gates, a falling dp or dn also discharged 60 um of PMOS pulse
switch gate, so the falling output was late and the crossing skew reached 12.8 ps at ss. The final NMOS of the
pre-driver went from 20 to 25 um (30 and 40 um over-correct). At a pulse start the top switches reached full
current early in pe_pb's swing while the bottom ones needed almost all of pe_p, and at a pulse end killb fell
before kill rose, so the top let go first. Narrower NMOS passes and resized kill gates brought the ripple from
35 to 14 mV at tt. At ff it stays at 24 mV (listed in signoff/pending).

Serial data path
----------------

The phase bench measured every UI at the dp and dn crossing and found rising crossings 50 to 77 ps behind
falling ones, and single crossings that moved about 30 ps with the data. Probing y, the lane nodes and yb showed
two causes. At every UI boundary the next lane's output gate opened onto y with a node that had floated since
two UIs before and still held a bit three UIs old, so the crossings sorted by that bit. The ph(k+1)-low gate
now sits on the latch side, so the node that reaches y holds y's own previous bit. The rising y was also a slow
exponential behind a 4 um transmission-gate PMOS, widened to 6 um. Rise minus fall at dp and dn fell from 65
to 27 ps at tt, and the nominal UI error from about 100 to 51 ps. The pre-driver input added 8 to 26 ps, and
lane 0 settled late at ss.

The third repair timed every dp and dn crossing of one PRBS7 period at code 32 in the phase bench circuit,
together with the lane nodes, y, yb and the inner pre-driver nodes, against the opening of each lane's output
gate. At tt and ff the rising crossings trailed the falling ones by 29 and 28 ps, of which 14 and 15 ps arose
between the gate and y, 12 and 6 ps between y and yb, and 3 and 7 ps in the rest of the pre-driver. At ss lane 0
dominated. The nibble reached q0 only 91 to 132 ps before p0 rose, and the retiming latch put r0 up to 75 ps after
that edge, so lane 0 crossings moved by 108 ps with the data and sat about 40 ps late, beyond the trims once ph0
was 30 ps late. Lane 0 needs no retiming, because q0 holds from its arrival until the ph1 gate has closed. Its
latch was removed, q0 drives the lane 0 gates, and the q0 stage of tx_mux84 is sized like the latch outputs of
the other lanes. The untrimmed UI error at ss fell from 154 to 60 ps. The rest came from y, which the 2 and 4 um
latch output inverters charged through two gates so slowly that single crossings at ss moved 27 ps with the
data. With 6 and 12 um inverters that spread is 6 to 8 ps at ss, and rise minus fall is 5 ps at tt, -4 ps at ss
and 10 ps at ff.

The pre-driver was left as it was. Each 0.25 um added to its input NMOS took 11, 15 and 8.5 ps off rise minus
fall at tt, ss and ff and so widened the spread between corners, 3 um gate NMOS raised rise minus fall by 23 to
54 ps, and a weaker true1 PMOS skewed dp against dn by 11 ps. After the loop the nominal UI error is 9.1 ps at
tt, 14.0 ps at ss and 13.9 ps at ff, against 51.4, 160.1 and 33.8 ps before, and over five mismatch samples it
spans 5.3 to 11.5, 15.5 to 18.2 and 10.2 to 14.8 ps. What remains is a drift of rise minus fall with
temperature, from -4 ps at 105 C (ss) to 10 ps at ff and 20 ps at the crossed ss corner, both at -40 C. It sits
in the yb to true1 and comp1 to comp2 stages of the pre-driver, where it was probed. That it follows the PMOS to
NMOS strength at each temperature is inferred, not probed. The phase bench's setup figure is now read for lane 0
against the p0 rise and for the other lanes against their own latch close.
The first version of that figure looked for the lane 3 close up to 2.1 ns after the last clk250 edge kept, which
lay past the end of the 64-bit run, so the bench stopped at ss with no fall found. Only clk250 edges at least
2.5 ns before the end of the record are now used.

The serial bench launched its bytes at a fixed 3 ns, which at ss coincided with the buffered clk250 edge. At the
crossed ss corner the first q change came 112 ps after that edge, sooner than at tt, so q followed b through the
still open 8:4 mux (inferred from that figure), and the last change at 370 ps was taken for the 8:4 delay. Bytes
now leave 0.7 ns after the clk250 pin edge, about where the gearbox launches them, and the 8:4 delay at that
corner reads 209 to 269 ps, as in the phase bench. q0 then settles 81 ps before p0 rises.

Phase detector
--------------

The first latch behind the StrongARM comparator loaded its outputs differently for each held state, which
showed as about 10 mV of offset that followed the latch. Inverters in front of a NOR latch and a larger input
pair give a sigma of 1.3 to 1.8 mV.

The clock buffer's binary trim banks used ``m`` without ``mult``, so each bank had the mismatch of one unit and
one step went to -1.7 ps. Both parameters are now set. tx_driver and tx_cmfb still carry ``m`` alone on some
devices, so their mismatch is overstated, not understated.

The first edges after the operating point sit 30 to 40 ps off the steady ones because the retiming mux starts
in another state, so the bench measures from the second cycle. Lane delays taken from a 32- to 48-bit window
carried the rise and fall asymmetry and were 20 to 30 ps off, so they are averaged over a full PRBS7 period.

Link model
----------

The first characterisation input stage had a PMOS twice its NMOS, so y rose 51 ps late and the model's long-trace
eye was 0.51 UI wide against 0.25 UI from transistors. The input stage is now balanced to 9 ps. The boost bench
still carries the old stage, and its effect on the boost figure was not measured.

With the parked pulse tails, gear integration fell into a loop of rejected steps at ss. The characterisation
runs trapezoidal integration with tighter absolute and charge tolerances, within 3 mV of a reference run. The
node that causes the stall is inferred, not probed. The run time of the same runs was later traced to the pad
diodes (see below), and whether gear still stalls without them was not tried.

The long trace's far-end step is still 2 % short of its final value 45 ns after it arrives, so the model's FFT
record is 131 ns long. For the same reason a transistor eye depends on the run's lead-in: the lane's model eye
is computed for the lane's own bits from the same static start.

Logic and training
------------------

A for-loop PRBS step made Icarus four times slower, and a cocotb clock three to four times slower than a Verilog
one. The PRBS is a generated chain of nets and the testbench harness makes its own clock. Calling the phase model
on every clk250 cycle cost 255 us a cycle, so writes and waits use timers and the model stops once calibration
reports done or fail.

At the slow corner the first loop missed 4 ns by 13.7 ns through adders and reset fanout. The search moves in
single steps on flags registered a cycle earlier, the midpoint is found by walking half the span, counters are
split into bytes with registered carries, and the address is decoded a cycle ahead. Counters reloaded a cycle
after a phase began showed an old count, so the settle time could be skipped; each counter is now cleared
while its phase is idle.

Link and lane run time
----------------------

The driver characterisation cost 300 to 410 CPU seconds a corner, with 12 to 20 Newton iterations a time point
and 8 to 18 % of the steps rejected. Runs with the pads replaced by capacitors, and then with only the diodes'
series resistance removed, traced the cost to the pad ESD diodes. The kit gives each of them about 20 pohm
(9.81e-10 and 6e-10 ohm over an area factor of 50), which ngspice stamps as a conductance of 5e10 S. The
characterisation, the model check and the lane decks set that resistance to zero with ``altermod`` before any
analysis, which changes a diode's impedance by 2e-11 ohm at 100 GHz. A characterisation transient then takes 3
to 5 iterations a point with no rejected steps, and the characterisation takes about 50 CPU seconds at tt and
ss. Its model eyes at ss are within 0.06 mV and 0.004 UI of a run at a 1 ps ceiling and default tolerances on
every code and both traces, where the former run was up to 1.9 mV off. The transistor lane at tt with the
trained codes took 417 s instead of 759 s, and its eye moved from 111.5 to 111.8 mV. ``altermod`` stops the run
if the pad cell's diodes are renamed, and a test ties the model names to cells/tx_pad.spice. The driver and
boost benches keep the kit's diodes as they are.

A 10 ps step ceiling was tried first. It brought the characterisation at ss to 200 CPU seconds and moved a model
eye by up to 4.4 mV. A shorter record does not work at ss, because the pad step at pe_dur 7 comes within 5 mV of
its final value only 1.43 ns after the edge, and a 1.8 ns window moved a model eye by 15 mV.

Each characterisation transient starts 50 ps before the data edge and ends 20 ps after the falling window.
The pads hold their operating point until the edge, so the first sample stands in for the record before the
start, and by 50 ps the steps have grown to the 5 ps ceiling, so every step from the edge on falls where it did
in a run from 0. The operating points of the pe_i codes are the first samples of their transients. Operating
points go straight to gmin stepping with a factor of 3 (``noopiter gminfactor=3``), because at ff every one
failed the direct attempt and then took 500 to 800 iterations. Together these cut the Newton iterations by 14 %
at tt, 12 % at ss and 25 % at ff and the time points by 17 %. Over every code on both traces no model eye moved
by more than 0.0003 mV and no width moved. At tt device bypass moved a model eye by 1.5 mV, and reltol 2e-3 saved
3 % of the transient iterations and moved a width by 0.002 UI, so neither is used.

Phase bench run time
--------------------

A sample of the phase bench costs about 190,000 Newton iterations, close to 80 % of them in the four 127-bit
serial runs and the 64-bit run at the trim extremes, at about 1.6 ms an iteration for some 390 transistors.
A 20 ps step ceiling saved 16 % of the iterations at tt and 23 % at ss, but moved the UI error of ph0_early at
ss from 117.8 to 125.5 ps against 116.3 ps at a 5 ps ceiling. Looser chgtol, trtol, reltol and vntol at 10 ps
saved 2 to 6 %, and vntol alone moved a spacing figure by 1.2 ps, so the serial runs keep the 10 ps ceiling and
the default tolerances.

The calibrated trims sit close to the loop's decisions. Removing the breakpoints of idle sources changes
nothing in the circuit, yet it moved the trim table by 0.1 ps and one case calibrated one code apart, with a
2.7 ps different UI error. The runs that build the phase model therefore keep their numerics, the trim sweep
keeps its check codes and settle cycles, and the idle rises keep their 5 ps ceiling. The comparator offset is
found in nine halvings of 20 mV either side, on the same 78 uV grid as before and with no runs at the ends, the
ripple is read from 4 to 9 ns, the three calibrations share one Icarus run, and each run saves only what it
reads. A sample still costs about 5 CPU minutes.

The bench was profiled again on sample 1 of a clean-clone run (418, 403 and 452 CPU seconds at tt, ss and ff).
The five PRBS streams take 66 % of a sample, the trim sweep 14 %, the idle rises 7 %, the ripple 5 %, the
bisection 4 % and the calibration co-simulation 4 %, and inside a stream 73 % of the time is device evaluation
(about 33,000 Newton iterations at 1.9 ms for 373 devices). On one 127-bit stream at tt, reltol 2e-3 or 3e-3
with trtol 14 saved 3 to 7 % and moved a lane's mean UI by 0.15 to 0.19 ps, trapezoidal integration at a 20 ps
ceiling saved 30 % and moved it by 1.5 ps, and a 40 ps ceiling saved 35 % with single edges off by up to 10 ps.
Within 0.3 ps, about the bench's own accuracy and well under one trim step of 1.5 to 4.6 ps, the floor is about
360 s a sample, and no setting was changed.


Drawn driver
------------

tx_driver is drawn by layout/tx_driver.tcl from the kit's Magic generators, and signoff/tx_driver.toml holds
its DRC, LVS, extraction and termination row. The notes below come from ``signoff run signoff/tx_driver.toml``
and from ``signoff sim signoff/mertx.toml BENCH --corner C`` with the layout key in place, so that every bench
that lists tx_driver simulated its C-only extraction.

The first LVS run found 24 MIM capacitors with floating top plates. A single cap_mim_m3_1 unit from the
generator carries its top plate only as the metal4 over the capacitor contact, with no stub of its own, and the
script had looked for one. Each unit now takes a metal4 stub from the middle of its top plate to a via4 and a
metal5 bar above its row, which leaves the metal4 trunks free to pass between the rows. The cap units of 30 um
first sat 1.1 um apart, and Magic's rule on metal3 next to large metal3 (met3.3c) failed between them. They are
now 2.1 um apart. The schematic's capacitors are written as the drawn arrays (12 units of 29 um, and 4 units of
20 or 30 um), so that LVS compares like with like.

The first tail arrays had units of two 12.5 um (PMOS) and 5 um (NMOS) fingers. The extracted driver then gave
368.7 mVpp of swing at tt against 391.7 mVpp on the schematic. The kit's models are binned by finger width,
so a 12.5 um finger is a different model from the 25 um unit in the schematic. Every unit is now one finger
of the schematic's width, the main arrays pair any two units on one drain stripe, and the PE arrays pair units
of one slice. Each 15-unit slice is left with one unit whose partner is an off dummy, and the schematic
carries those four dummies too (xdumtp, xdumtp0, xdumbp, xdumbp0). The extracted swing is now 391.7, 427.0 and
355.0 mVpp at tt, ss and ff, within 0.2 mV of the schematic's, because the drawn devices have the schematic's
sizes and the extraction adds only capacitance and junction areas.

With the switch gate tracks run out to the block edges as ports, pe_p and pe_pb carried 20 to 28 fF of wire.
The pulse bench at tt then gave a code 0 pulse of 67 ps and a largest step of 1.55 times the mean, over the 1.5
row. The tracks now stop at the devices and the ports sit on the gate trunks, where the pre-driver and pulse
generator land from above. The fast gate nets carry 8 to 14 fF, and the pulse bench gives 1.43, 1.42 and 1.38
times the mean step at tt, ss and ff.

Metal2 strapped every stripe of the tail arrays over its whole length at first, which put 403 fF of wire on tm.
A tail stripe carries at most 100 uA, so the arrays now use metal2 only where a stripe meets its metal3 track,
and tm carries 271 fF. Most of what is left is the metal1 of the 25 um drain stripes beside their source
stripes. That capacitance sits behind the on switch, and the termination bench reads 377 fF at outp and 343 fF
at outn at tt and 1 GHz, against 307 fF and 269 fF on the schematic and the plan's 150 fF. It is listed in
signoff/pending.

The common-mode ripple at the pads in the boost bench moved from 14.0, 14.7 and 24.3 mV pp on the schematic to
12.2, 13.2 and 19.1 mV pp on the extraction at tt, ss and ff (18.7 mV at tt while the gate tracks still ran to
the block edges). The ff figure now meets the row, so its pending entry is gone. The cause is
inferred from the extracted capacitances and was not probed: pe_pb and pe_nb carry 11 fF of wire against 8 fF
on pe_p and pe_n, which delays the top pulse switches toward the bottom ones, and tm and bm now carry 271 and
113 fF, which slows the common-mode step at the tails.

The driver bench read its delivered current from the switches' own drain currents, which the extraction does
not name. It now gives the driver its own supply and ground sources and reads the tail currents from them,
first with no pulse and then with pe_p held on, and it changes the codes and start levels with ``alter`` on
series offset sources, so the drawn driver is read in once. On the schematic the new reading gives 94 % of the
main current and 80 % of the pulse current at tt at the largest codes.

Magic extracts every finger as a transistor and every MIM unit as a capacitor, so the driver came out with
357 devices where the schematic has 79. The transistor lane at tt took 503 CPU seconds against 371 s, the pulse bench 5.5 minutes a corner
against 140 s, and a clean-clone CI run 39.7 minutes, over its 30. ``make layout`` now runs ``signoff
extract`` on the drawn block and scripts/merge_fingers.py, which writes each set of fingers that share their
four nets, model and size as one device with mult and m, with the junction areas and perimeters kept in
total, and keeps every wiring capacitor. signoff/mertx.toml simulates that netlist, which signoff matches
against the schematic before any bench runs. It has 81 devices, and the pulse bench at tt gives the same
widths to 0.1 fs in 148 s. signoff/tx_driver.toml keeps Magic's own extraction for its termination row. The
next clean-clone CI run took 29.3 minutes and 169 CPU minutes, with the transistor lane at 418, 375 and 506
CPU seconds at tt, ss and ff against 371, 333 and 445 on the schematic.

The planted slip that crosses the pulse bridge drains was written into cells/tx_driver.spice, which the lane
no longer simulates, and the CI run above found that it no longer moved long_trained. The schematic is the
LVS reference of the drawn block, so that slip now stands in signoff/tx_driver.toml, where LVS catches it.
The fault that must move a row of the model is now a port-order slip in tx_pulsegen, whose outputs reach the
pulse switches of the opposite edge, and the training bench at tt no longer trains the long trace with it.

Routed logic
------------

Every slack in this section is from a run of ``model/mertx/flow.py`` on this machine, on the routed netlist, read
at the slow Liberty corner unless it says otherwise.

The flow's hook after the clock tree sources the SDC from inside a procedure, so its ``set`` commands made
local variables and the procedures that used them failed. The phase bench figures now live in a Tcl namespace,
so the file reads the same wherever it is sourced. ``report_worst_slack`` in this OpenROAD has no corner option,
so each Liberty corner is timed in a session of its own with only its own library read, which also keeps one
corner's clock latency out of the other's checks.

At ``ss_n40C_1v60`` the cells are about three times slower than typical, and a 4 ns cycle leaves the logic depth
of a 1.3 ns typical one. With ``SYNTH_ARGS = -noabc`` the bus and loop enables came out as or3b and or4 chains
(worst setup -0.81 ns). Yosys's own abc pass turned the strobe counters into half-adder ripple chains, so the
platform's adder cells are left out as well (-0.38 ns). A four-high PMOS stack was then the slowest arc left,
an or4b_1 at 1.5 to 1.7 ns on the loop's worst path, so the 4-input OR and NOR cells and their o41 and a2111
relatives are kept out of the library (-0.20 ns). Denser placement with smaller tree clusters made setup worse
(-0.49 ns after global routing), and a 0.4 ns transition limit kept the timing-driven placement repair running
for minutes without finishing its first pass, so neither was kept.

What remained was in the RTL. The loop's abort and start were each the OR of a bus flop and a sequencer flop,
and every trim, search and span register decoded them in a priority chain together with the search's reading
of e. The bus and sequencer requests now reach the loop through one flop each, the trims load from registered
selects only, an abort finishes through the failed-step branch a cycle later, and the search registers its
reading of e (seek and at_edge) a cycle after each decision. The search idles through every measurement, so
the extra cycles cost nothing against the 2^settle cycles of each measurement.

The byte window at tx_mux84 is 1.59 ns wide: b0..b7 must change after the b4..b7 latches close behind the
buffered rise and before the buffered fall. Launched from clk250 through the logic's clock tree, the byte left
2.47 ns after the pin rise at the slow corner and about 0.8 ns at the fast one, so the window held only with
each corner's own tx_clkbuf delay, by 10 ps, and missed by 0.19 ns with the ff delay for setup and the ss delay
for hold. The b0..b7 register now runs on clk250_buffered, the tx_clkbuf output that clocks tx_mux84, as the
lane's gearbox already did. The buffer's delay then drops out of the byte window, and only the
clk250-to-clk250_buffered transfer inside the logic depends on it.

The first clean-clone CI run failed the flow bench at once. ``make -j2 check`` exports its job server in
MAKEFLAGS, the flow's own make inherited it through signoff, and the flow's steps started out of order (no rule
for 2_1_floorplan.sdc). flow.py now drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it starts the
flow, and a test in tests/test_flow.py checks that they are gone. The next clean-clone run gave the same slacks
as the runs outside make.

Common-mode loop
----------------

benches/cmloop.sp breaks the loop at the amplifier input. The amplifier reads vctr through 1 GH, which keeps
the operating point closed, and the test signal enters through 1 F. One lane each drives the long trace, the
short trace and the pads alone (100 ohm and 200 fF a side), and the deck steps swing 0, 3 and 7 with pe_i 0 and
3 and takes every unity-gain crossing from 1 kHz to 1 GHz. On the previous extracted driver the worst margin
was 29.9, 33.5 and 25.3 degrees at tt, ss and ff, with the pads alone at swing 7, and 37.7, 46.5 and 31.2
degrees with the long trace. The margins of 71 and 88 degrees in an earlier note came from a run that was not
committed, and this bench does not reproduce them.

Splitting the loop at tt showed why. With the long trace the output common mode is a pole near 48 kHz (about
5.3 kohm of source resistance on 620 pF). The amplifier's zero recovered phase only from about 200 kHz, and its
second pole sat near 8 MHz, where the pads-alone loop crossed. With the schematic changes below, each tried on
copies of the cells at swing 7 and pe_i 3, the loop crosses well below the long trace's quarter-wave resonance
(16 MHz) and the short trace's (77 MHz), and with the pads alone the centre tap's own capacitance sets the
crossover below the amplifier's second pole:

.. list-table::
   :header-rows: 1

   * - Change, tt
     - Long trace
     - Short trace
     - Pads alone
   * - previous extracted driver
     - 37.7
     - 59.6
     - 29.9
   * - 60 pF on vctr, second stage at 400 uA, no vcmfb capacitor, Cc 40 pF
     - 54.4
     - 76.5
     - 62.5
   * - 100 pF on vctr, no vcmfb capacitor, Cc 40 pF, Rz three times longer, a two-unit diode on vcmfb with a
       300 uA sink
     - 77.4
     - 82.5
     - 70.3

The last row was built, and its sink and Miller network have since changed (see Common mode at every swing
code). The extra 80 pF is an NMOS gate capacitor in tx_driver. Placed in tx_cmfb it sits on the far side of the
break, and the bench then reads the loop without it. The diode on vcmfb lowers the second stage's output
resistance, which moves the amplifier's second pole up, and it bounds the output.

The enables put a select between vcmfb and every group of top source gates. Run once at the crossed corners,
the loop gave 36.5 degrees at ss and -40 C with the pads alone. Split there, the select of the always-on main
group had a pole near 1.3 MHz: a standard-threshold transmission gate passing vcmfb (about 1 V) is nearly off
at that corner. The top selects are now lvt devices of 0.35 um length, 4 to 16 um wide, and the loop gave 71.4,
71.6 and 69.5 degrees at tt, ss and ff, and 65.6 and 73.3 degrees at ss_cold and ff_hot, on the schematic,
before the 600 uA sink.

Power-down
----------

drv_en gates every source group of tx_driver: a nand of each code bit with en drives the slice selects, the
always-on groups get selects of their own, the pulse tails are parked at the centre tap and vctr is pulled to
vss. bias_en pulls vbn to vss in tx_bias and o1 and vcmfb to vdd in tx_cmfb. The pads rest at 0 V.

With the pads parked at vcmref through tx_cmfb instead, ngspice's operating point put them at 2.0 V, above the
supply, with the supplies absorbing current, and the transient that followed stopped at its first step. The
cause was not found, and the pads are parked at vss.

The always-on bottom groups behind their selects raised the boost bench's common-mode ripple at ff by 1.8 mV
on the schematic, against their gates tied to vbn. 8 um selects and MIM capacitors on gbm and gbp took back
1.8 mV. Faster pre-driver edges made it worse (37 mV with a final stage 1.3 times wider), and wider NMOS
switches too (31 mV at 32 um).

The pad common mode after drv_en settles slowly. In three attempts on the schematic, with the bias 16 ns
ahead, with a first stage of four times the slew current (split tails, a degenerated pair, Cc 10 pF), and with
the bias settled 1 us ahead, it took 3.4, 3.3 and 5.6 us on the long trace at tt to stay within 20 mV, against
the driver step of 2^8 clk250 cycles (1.02 us). The faster first stage also cut the pads-alone margin to 30 to
37 degrees. Probed on the pads-alone lane, the amplifier's output stays on its diode clamp and o1 holds still
while the pad common mode creeps from 1.0 V toward 0.9 V over microseconds, which points at the
compensation's own zero, then near 90 kHz (43 kohm and 40 pF). The loop needs that zero below the long trace's
crossover to hold 60 degrees, and each large common-mode step leaves a tail with its time constant. That the
zero sets the tail is inferred from these waveforms and was not isolated. The sequencer's driver step would
need 2^11 cycles to cover it.

Source margins
--------------

The driver bench reads each main source's Vsd - Vdsat from replica units fed the driver's tail voltages,
because the extraction does not name the drawn units. The previous extracted driver gave -16 mV on the top
source at ss at the default code (V2). On the schematic at ss, PMOS main switches of 75, 90 and 120 um give 59,
111 and 177 mV. 75 um is built, because each step up raised the boost bench's common-mode ripple at ff (25.5
and 26.8 mV at 75 and 90 um on the schematic, with the selects and capacitors above). No width raised the
current delivered at swing 7 (85.1, 85.6 and 85.6 % at ss with 60, 90 and 120 um), because the bottom source
leaves saturation first (-48 mV at swing 7).

Driver redraw
-------------

layout/tx_driver.tcl was rewritten for the enables, the lvt selects, the 75 um PMOS switches, the MIM
capacitors on gbm and gbp, the NMOS capacitor on vctr and two review items. The ports now lie on the block
edge facing the block that drives them: the switch gates, codes, en and supplies on the north edge, where the
pre-driver, pulse generator and logic sit, vbn, vcmfb and vctr on the west edge toward tx_bias and tx_cmfb,
and outp and outn on the west and east edges toward the pads. The switch rows moved up to the north edge, so
dp and dn carry 11.7 fF of extracted wire (14.1 fF before) and the pulse gates 11.2 to 11.8 fF (8.4 to
10.9 fF). The NMOS capacitor sits under the MIM rows, 12 rows of 8 units with a metal1 spine for the gates.
The block is 171.1 by 419.5 um.

Every switch stripe and every trunk drop is sized from its average current at swing 7 and pe_i 3 at ss:
5.8 mA of main tail and 6 mA of pulse tails, each taken as continuous, each switch conducting half the time,
and each switch's current divided over its drain stripes and over its source stripes. Arrays and straps are
drawn for 70 % of the kit's rating halved for 105 C. The script writes every array and strap it sizes, with
its current, to build/layout/tx_driver.vias, and ``make layout-current`` counts the cuts inside each listed
rectangle of the built GDS. The first drawing had one via2 cut a stripe and three via3 cuts a trunk drop
(V3). The worst ratio is now 0.862 (via1 on xpen1's drain, whose 3.9 um finger holds no more cuts) and 0.694
on the straps. Current that runs along a stripe's own metal1 and metal2 between the finger end and its via2
column is not listed. It is estimated at most 0.86 of the rating, on the NMOS main switches' source stripes,
and was not measured.

The redraw first put the boost bench's common-mode ripple at ff at 20.09 mV on the extraction, against 20 and
against 26.25 mV on the schematic. The pulse gates' wires had become nearly equal (11.2 fF on pe_p and pe_n,
11.8 fF on pe_pb and pe_nb, where pe_p and pe_n carried 2.5 fF less before), which took away part of the few
picoseconds by which pe_pb and pe_nb trail. The pulse generator's complement NMOS passes went from 6 to 5.5 um
to restore it: the ripple at ff is 19.2 mV at 5.5 and 5.75 um, 19.6 mV at 5.25 um and 20.9 mV at 5 um, and the
pulse step ratio stays at 1.45, 1.44 and 1.41 at tt, ss and ff. The cause is inferred from the wire
capacitances and the trend of the sweep, and was not probed.

Three layout attempts at the pad capacitance (tt, outp and outn at 1 GHz) started from 488.4 and 393.0 fF after
the redraw: narrower tail trunks spread apart gave 485.5 and 386.0 fF, metal1 over the middle 60 % of the main
arrays' drain stripes gave 476.0 and 381.9 fF (tm from 318 to 273 fF), and pad straps on metal5 beyond the
output trunks gave 463.2 and 380.0 fF. All three are kept. The bare local-interconnect ends of those drain
stripes drop about 2 mV on average across a tail finger (7 mV at the far end), which the C-only extraction does
not show. The schematic alone gives 378.8 and 282.6 fF, because the 75 um PMOS switches that the source margin
needs add about 70 fF against 60 um, so the 150 fF limit stays out of reach with this bridge and stands in
signoff/pending.

The first cmloop deck started its worst-case vectors from ngspice's vector(n), which holds 0 to n-1, so a
load with no unity-gain crossing printed a margin of 1000 degrees and a pe_i of 4 as if measured. The stand-in
test found it. The vectors now start from constants, and a load with no crossing stops the deck with an error.

The current check on the GDS was first written as a signoff command bench, and signoff refused it because a
command bench must read its extracted netlist, which the check has no use for. It runs instead as
``make layout-current`` in ``make check``, and its planted fault in signoff/tx_driver.toml calls that target.


Package and decoupling
----------------------

The boost bench first gave each of the four on-chip rails (vdd_drv, vss_drv, vdd_pre, vss_pre) its own pin of
1 nH and 0.1 ohm, with one tx_decap across each rail pair. The rail pairs rang only 5 to 20 mV pp, but the pad
common mode moved 64.9, 55.7 and 116.5 mV pp at tt, ss and ff on the extracted driver (12.4, 13.5 and 19.2 mV
without the package). Probed at tt, the pad common mode followed vss_drv against the board (75 mV pp), and 0 V
ammeters in dp, dn and the pulse gates showed about 70 fC crossing from the driver's domain into the
pre-driver's at each rising edge, 87 % of it through pe_pb and pe_nb, which drive 60 um of PMOS. That charge
returned through both domains' bond wires, and nothing on chip closed its loop. A doubled tx_decap changed
nothing (65.4 mV), and 34 fF balance capacitors on pe_p and pe_n made it worse (85.8 mV). Joining the two
grounds on chip without a strap gave 13.7, 12.2 and 19.5 mV, a third tx_decap from vdd_pre to vss_drv gave
17.1, 14.4 and 18.9 mV, and joining both grounds and both supplies gave 13.0, 10.7 and 17.8 mV. The driver and
pre-driver grounds are now one net on chip, each keeping its own pin, joined by a 0.1 ohm strap (about 30 um of
wide metal4 between the pre-driver and the driver's north edge), and the supplies stay apart so that each
current can be read. The boost bench then gives 13.8, 12.2 and 19.6 mV. At ff and pe_i 3 the ripple was 19.2 mV
without the package, so the package adds little once the grounds are joined.

The first lane with the package decoupled only the driver and pre-driver rails. vdd_clk and vdd_dig, each
behind 1 nH with nothing but the blocks' own capacitance, rang 195 and 138 mV pp at tt, and the transient took
755 CPU seconds against 533 s without the package. With a tx_decap on each of them the two rails move 5 to 9 mV
pp, and with the grounds joined as above the run takes 488 s.

Pulse generator with wires
--------------------------

On the extracted driver, the wires from the floorplan (18.8 fF on dp and dn, 4.3 fF on each pulse gate, 1 fF
on y) moved the pulse step ratio at tt from 1.452 to 1.494 against 1.5, and the pulse start from 28.7 to 31.0 ps. The largest step is
code 0 to code 1, because code 1 adds the tap driver (77 ps at tt, probed) while each later stage adds 45 to 72
ps. The code 0 entry passes went from 3/6 to 2.75/5.5 um, which ends code 0 about 5 ps later, and the ratio is
1.43, 1.41 and 1.39 at tt, ss and ff.

The pulse start stays 40.7 ps behind the main edge at ss (23.0 ps at ff) against 20 ps. Probed at ss, the pass
NMOS that carries dp to pe_p delivers 0.7 mA while pe_p is below 0.4 V and nothing above 0.75 V, and the pass
PMOS conducts only once dp is past about 0.8 V, so pe_p stalls at 0.5 to 0.8 V. Assist stacks from the rails
on the pulse gates (31.3 ps at 20/8 um, with every pulse 64 ps longer), wider pass gates (33.1 ps, and 26.0 ps
together with the assists, with code 7 past 560 ps at tt) and speed-up MIM capacitors (34.1 ps at 40 fF, with
pe_p undershooting to -0.18 V) were tried and not kept. Any device whose gate is dp or dn is weak until that
node is past mid-swing at ss, so the pulse needs an earlier edge from y or from the pre-driver's inner nodes,
which needs a port that neither tx_pulsegen nor tx_predrv has today.

At the crossed corner ss_cold the pre-driver's crossing skew is 15.1 ps and the step ratio 1.72. The final
stage rises in 67 to 73 ps against 48 ps for the fall at -40 C. A 53 um final PMOS with a narrower true inverter
brings the skew to 7.7 ps but raises the common-mode ripple at ff from 19.5 to 27.2 mV (8.1 to 17.1 mV at pe_i 0
alone), and wider tap drivers alone take the ff ripple to 22.9 mV. The dp and dn crossing at ff sets that ripple
(inferred from pe_i 0, where the pulse bridge barely contributes, and not probed at the pads), so a fix must move
the -40 C crossing without moving the ff one. Both attempts were reverted.

Source margins with droop
-------------------------

The boost bench reads the main sources' Vsd - Vdsat over both edge windows with the package, from replica
units set to the least and the largest gate drive met in the windows (the Vdsat that ngspice saves during a
transient did not follow the gate drive in the stand-in test). At ss it gives -92 mV on the extracted driver.
Probed on the schematic, all four main switches are off together for about 43 ps while dp and dn pass mid-rail
(each pair carries 0.05 mA at the crossing), so the sources push their current into the tails: tm rises about
150 mV to 1.51 V and bm falls about 165 mV to 0.21 V, while Vdsat stays at 0.29 V. The tails recover with a time
constant of about 125 ps, from about 0.9 pF on tm (inferred from the charge and the recovery slope). On the pulse
plateau at ss and pe_i 3 the high pad rises 120 mV and the top source has -9 to -2 mV. A DC sweep shows that no
single crossing point of dp and dn keeps both sources saturated: the top source needs the gates below 0.28 V and
the bottom one above 1.43 V.

Three attempts were made on the schematic and none is in the drawn driver. Doubled top units gave -80.9 mV
(60 mV on the plateau) and cost the common-mode loop its margin at ss (38.8 degrees). Adding 3.6 pF on tm and 7.3
pF on bm reached 50.2 mV, but the ripple rose to 22.6 and 35.0 mV at tt and ff and outn's drain capacitance to
435 fF. Doubled NMOS switches with 3.6 pF on each tail reached 66.9 mV with 32 to 52 mV of ripple and 1.66 pF on
outn, because the held tails no longer help the two bridges turn on together. A fourth run with both switch
pairs a third wider met the plateau (50 and 113 mV at ss) but not the crossing (-55.1 mV). The row stands in
signoff/pending.

Pulse bench run time
--------------------

The pulse bench runs one transient for each duration code. At a 2 ps ceiling each run took a point every 2 ps
over 5 ns, because the truncation error never asked for a smaller step, so a corner cost 20,208 time points and
53,000 to 55,000 Newton iterations. The data edge now comes 0.1 ns after the operating point, the record ends at
3.8 ns (about 0.4 ns after the code 7 pulse at ss) and the ceiling is 5 ps. A corner takes 6,248 time points and
18,000 to 24,000 iterations, and ngspice took 31, 31 and 43 CPU seconds at tt, ss and ff against 79, 84 and 100
for the old deck run beside it. No width moved by more than 0.36 ps, no edge by more than 0.30 ps, the start
offsets by at most 0.07 ps, the skew by 0.06 ps and the step ratio by 0.003.

A 10 ps ceiling moved the code 7 widths by 0.9 ps. The dp and dn edges stay 2 ns apart, because the pe_n pulse
depends on how long the circuit has rested after the pe_p one: 1.2 ns apart, the code 7 pulse on pe_n came out
8.4 ps short at ss, and 23.5 ps short at 1.0 ns. Stepping the eight codes inside one transient does not pay
either. The select lines of tx_pulsegen take about 1.6 ns to come within 0.1 V of a new code at ss, and with
2.6 ns windows the pe_p and pe_pb widths were off by up to 345 ps.

CI run time
-----------

A clean-clone CI run of 70f1e20 took 142 CPU minutes on one host and 228 to 281 on others, so on a 2-core machine
of the slow kind it would need 114 to 140 of CI's 120 minutes. Before any change was measured, each figure was
given the resolution within which it must stay.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - Resolution
   * - lane
     - eye height 1 mV, eye width 0.01 UI, energy 0.05 pJ/bit, far-end jitter 1 ps, rail droop 1 mV, model
       agreement 0.3 %, bits and errors exact
   * - training
     - codes and trims exact, model heights 0.1 mV, widths 0.002 UI, energies 0.01 pJ/bit, short-trace saving
       0.1 %, flags exact
   * - phase
     - UI and spacing errors 0.3 ps, trims and serial errors exact, trim reach 0.5 ps, trim steps 0.1 ps, offset
       0.1 mV, ripple 1 uV, duty and skew 0.3 ps, slacks and mux delays 1 ps
   * - pulse
     - widths and edges 1 ps, step ratio 0.01, start offset 0.5 ps, skew 0.3 ps
   * - boost
     - boost 0.1 dB, common-mode ripple 0.3 mV, rail Q 0.02, source margins 2 mV
   * - driver, cmloop, power
     - vcm and swing 1 mV, margins 1 mV, phase margin 0.5 degree, power-down current 1 %, power-up 20 ns
   * - logic, flow
     - exact

Clean clones of 70f1e20 and 58f03b3 were then run at the same time on one 8-core AMD EPYC host, each with an
empty HOME and shared/ beside it, under process accounting, and every process was charged to the run folder or
step it belonged to. They ran together because the host's speed drifted: the same clean clone of 70f1e20 took
132.9 CPU minutes in one run and 80.3 in another an hour later, and its boost bench, whose decks no change
touched, 4.1 and 2.1. Runs one after the other gave ratios of 0.74 and 1.02 for the same pair of commits, so only
the pair that shared the host is used here.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Part of the run
     - 70f1e20, CPU min
     - 58f03b3, CPU min
   * - phase bench, 15 samples
     - 35.3
     - 35.0
   * - lane, 3 corners
     - 18.2
     - 18.6
   * - flow
     - 7.8
     - 8.0
   * - training, 3 corners
     - 5.2
     - 4.8
   * - pulse
     - 4.4
     - 1.6
   * - boost
     - 3.3
     - 3.2
   * - power
     - 2.6
     - 2.2
   * - cmloop
     - 2.2
     - 0.4
   * - logic
     - 2.2
     - 2.1
   * - driver
     - 2.0
     - 2.0
   * - faults of signoff/mertx.toml
     - 8.8
     - 6.9
   * - signoff/tx_driver.toml
     - 2.3
     - 2.4
   * - pytest
     - 2.0
     - 1.2
   * - venv, layout, gearbox and the rest
     - 0.9
     - 0.9
   * - whole run (/usr/bin/time)
     - 97.8
     - 89.0

The new run takes 91 % of the old one's CPU. Every figure printed by both runs is the same except the pulse
bench's (at most 0.36 ps in a width and 0.30 ps in an edge) and the long-trace model height at ff in training
(0.01 mV), so no figure moved beyond its resolution. Run alone the new version took 81.6 CPU minutes and 14.5
minutes. Half of its CPU time is 41 to 45 minutes on a 2-core machine of this kind and 65 to 71 minutes on the
slow kind (1.6 times), with the lane at one corner (5 to 8 CPU minutes) the longest single bench.

The savings come from the short benches. The pulse bench runs a shorter record at a 5 ps ceiling (see Pulse bench
run time). The cmloop and power benches save only the nodes they read, because every let in the cmloop's
crossing search slowed with each vector the AC plot held. The swapped amplifier inputs now fail the source margin
at ss (-144 mV against 50 mV) in one driver run instead of the vcm row's 30 mismatch samples. The crossed pulse
outputs would fail the boost row too (0.04 dB against 5 dB in one run at tt outside CI), but that slip is the one
that the training bench must see through the model, so it stays on long_trained, which reruns the training at
every corner. The driver characterisation starts 50 ps before the edge and shares three operating points (see
Link and lane run time), the logic harness wakes the comparator model on one vector, and pytest runs with one BLAS
thread, fits the channel once and loads only the kit models that the gearbox check uses. Every make target now
runs with one BLAS thread a process, because OpenBLAS starts a pool of eight threads in each Python process and
an import of numpy and scipy cost 1.4 CPU seconds with the pool against 0.7 with one thread. The phase bench,
whose code is unchanged, cost the same with it in the run that shared the host, so the pool's cost there is small.

What is left is bound by the simulator at the stated resolutions. The phase bench's 15 samples, the transistor
lane, the flow and the training are 75 % of the new run. In a phase sample the five PRBS streams take about two
thirds, and on sample 1 at tt a 15 ps or 20 ps ceiling on the three verification streams and the trim-extreme
stream saved only 7 % of a sample while it moved the UI error of the three skew cases by 0.4 to 1.5 ps, so the
streams keep the 10 ps ceiling. The runs that build the phase model keep their numerics (see Phase bench run
time). In copies of the clean-clone lane deck at tt, with the extracted driver, one with the gearbox's
behavioural stand-in ran 30 ns for 53 CPU seconds against 85, so the synthesised gearbox is about 37 % of the
transient, and it stays as transistors. A 30 ps ceiling on the lane took more time points (8650 against 8410)
and moved the far-end jitter by 1.4 ps, and device bypass moved its operating point by 60 mV. The routed flow
spends about 6 of its CPU minutes in detailed routing and 2 in global routing on four threads, and its settings
stay because they set the routed slacks. On the boost bench at tt a 20 ps ceiling moved the common-mode ripple
by 2.6 mV, KLU found another operating point at pe_i 3, zeroed pad-diode resistance moved the ripple by 0.5 mV,
and one replica operating point per code saved only 1 to 8 % of the iterations, so the bench is unchanged. The
power bench's settling times moved by 40 to 450 ns at a 2 ns or 0.5 ns ceiling and keep the 1 ns one.
ci_run_time stands in signoff/pending with these figures.

With tx_cmfb's 600 uA sink and the swingcm bench, a clean-clone run took 225.6 CPU minutes and 38.2 minutes
alone. Run at the same time on the same host with ``signoff sim`` at tt, this version and the one before it cost
481 and 487 CPU seconds for the transistor lane and 237 and 250 for the codestep, cmloop and boost benches
together, so the cell change costs no time; the swingcm bench adds its 20 operating-point runs. The training
co-simulation's logic and firmware, which did not change, took 110 to 121 CPU seconds a corner in that run
against 18 to about 50 before, so the host ran slow. Two clean clones started together on this host ran the
lane past signoff's 25 minute time-out in both, so no whole-run comparison at the same time stands.

Sequencer stop and bias watch
-----------------------------

The failures below were probed on the logic before this change (commit 4c8e85f) with a cocotb module run
outside the project on the same harness as the logic bench. With bias_ok pulled low 2000 cycles into the
calibration step, the sequencer stayed in that step with drv_en and bias_en high and the loop busy, and moved to
ready when the loop ended 175,000 cycles later. bias_ok pulled low in ready left it in ready with the driver on.
SEQ had no stop bit, and a write of 0x02 to SEQ in the calibration step changed nothing. In halt after a bias
time-out, with words arriving, b0..b7 changed on 991 of 1000 clk250 cycles and pe_en stayed at its reset value
of 1, so the serialiser and pulse generator of a lane that was off in its registers kept switching. A CAL.abort
written in the calibration step halted the sequencer with the calibration-fail flag, so a deliberate abort read
as a saturated trim.

The sequencer now watches bias_ok in the driver, calibration and ready steps and halts with flag bias lost,
aborting a running loop. SEQ.stop takes it to idle from any state and aborts the loop. An abort that ends the
loop with sat 0 gives its own flag (calibration aborted). SEQ has room for start, stop, the state and one flag
code, so the five flags of the plan's register table became one 3-bit code. A halt ends the run, so only one
cause is ever held. The plan's driver time-out was dropped, because the driver step waits for nothing. The
b0..b7 register loads zero and pe_en is gated while drv_en is low.

Holding b0..b7 at zero made every bus-started calibration of the logic bench measure a lane that was not
driving, and in silicon the parked phases and the resting pre-driver give the comparator nothing to read. CAL.start
from the bus is therefore taken only in ready, and the bench's calibrations start through SEQ.start with bias_ok
high. On four phase models (three with skew, offset and ripple, one beyond the trim range) the trims, done, fail
and sat came out identical to the bus-started runs of the previous logic, with three more cycles counted from
the loop's start, so the phase bench's trims do not move.

Serial-bus read delay
---------------------

Before this change the first read bit left six clk250 cycles after the synchroniser took the eighth sck rise:
the second synchroniser flop, the registered sck edge and the command register took a cycle each, the fetch
through the address decode into read_latch two, and a retiming flop on miso the sixth. The logic bench's
spi_read_timing case, run on the previous logic, saw the first bit 24.25 to 28.00 ns after the eighth rise over
16 phases of sck against clk250, and 24.00 and 28.00 ns at the coincident phase with the first flop forced each
way. With the routed clk250-to-miso delay at the slow corner this left the host about 9.3 ns of the 25 MHz
period. The 32 ns given for a metastable synchroniser added a cycle to the late outcome, which the sweep
already contains.

The retiming flop on miso is gone, because shift_out's top bit is itself a flop output, and shift_out is held
clear while csn is high, so miso stays low between frames. The read byte keeps its two-cycle fetch, but the
address is now decoded into the one-hot select as the command completes, so the read mux is an AND-OR of
registered selects in front of read_latch. The first bit comes 20.25 to 24.00 ns after the eighth rise, which
leaves the host 13.2 ns at the miso pin.

Routed logic after the sequencer change
---------------------------------------

The sequencer's stop and bias watch and the held b0..b7 added only a few gates, but the routed logic's worst
setup slack at the slow corner fell from 0.063 to -0.376 ns, on the phase loop's centring walk (a 6-bit
decrement through two or3_1 cells of about 1 ns each). The path had passed by 63 ps only because placement
had favoured it. The decremented count is now registered a cycle ahead, since a centring step comes at most
every third cycle. The next worst path was strobes_full, a 16-way pick of the strobe count by count_run through
two mux4 cells of 1.4 ns each (-0.138 ns), which now ANDs the count with a one-hot copy of count_run taken when
the loop starts. Then the read path from the command register through the address decode into read_latch
missed by 35 ps, and with the one-hot select registered as the command completes the slow corner ends at
0.137 ns of setup slack and the fast corner at 0.132 ns of hold slack. On four phase models the loop's trims,
flags and cycle counts did not change.

Firmware errors and the sideband
--------------------------------

The firmware failures below were probed on the previous firmware (commit 4c8e85f) through its own test fake,
with a script run outside the project that adapted the old single margin call to each case.

A failed lane kept driving (review case X7). The firmware's error path restored the codes but never touched
the sequencer, so after a garbled answer the lane stayed ready with drv_en and bias_en high, and a bring-up
given up in the bias step ran on to the calibration step by itself once bias_ok rose. SEQ.stop was added to
the logic and the firmware writes it, with CAL.abort, before it restores the codes. A garbled line is now asked
for again before training stops.

A margin was not tied to the code it measured (review case X9). A receiver that answered the first request
after a code change with its previous line made the firmware keep a code on the eye of the one before it, and
with the test table it kept (1, 1, 2, 6) at a reported 80 mV and 0.57 UI whose own margin was 50 mV and
0.48 UI. Requests now carry numbers that the answer repeats, a line with another number is rejected, the
receiver measures only after the request, and the firmware requests only after the settle time.

A wrong ID still drew nine restore writes to whatever device had answered (review case X10). The error path
now runs only after a good ID read.

A dead bias was reported as a margin (review case Y5). The firmware read SEQ only until ready, so when bias_ok
fell during the search the receiver's shut eyes were taken as margins and training ended with no code found
and SEQ reading ready. The logic now halts with flag bias_lost, and the firmware reads SEQ after every answer
and before it returns. A request with no answer within the wait counts toward the three requests.

An exception in a Python HAL call (a closed sideband port, for example) made the ctypes wrapper refuse every
later call, so the firmware's stop and restore writes never reached the lane. The wrapper now passes every
call through and raises the first exception once mertx_train has returned.

pe_en at the pins is gated by drv_en, so a lane turned off after an error shows pe_en 0 at its pins while the
firmware reports the reset PE value. The co-simulation therefore compares the firmware's report with the
registers, and with the pins only when the lane runs.

Common-mode tail after a code change
------------------------------------

The firmware waited 16 clk250 cycles (64 ns) after a code change before it asked for a margin, while the
codestep bench shows the pad common mode taking microseconds to come within 20 mV after a swing step (3063 ns
at ss after swing 7 to 0 on the long trace, extracted driver). Probed there (a copy of the codestep deck, run
outside CI), the pad common mode's error is 1.72 to 1.73 times the voltage across the Miller resistor from 1 to
6 us after the code gate (52 mV at 1 us, 20.5 mV at 3 us, 4.6 mV at 6 us). The first stage needs that input
error to carry the current that charges the capacitor through the resistor, so the error decays with the
compensation zero's own time constant (1.98 us at ss); that the ratio is one over the first stage's gm times
the resistor is inferred and gm was not probed. After swing 0 to 7 at ss, vcmfb drifts 7.5 mV from 1 us after
the code gate to its end, and the 5 mV settling on the long trace takes 8.3 us.

The firmware now waits 2^11 cycles (8192 ns), and the code_settle row holds the bench to that. A larger
first-stage gm times the zero resistor would lower the tail at the same zero, and a higher zero is not open
while the long trace needs it for its phase margin. Neither was simulated.

Getting the figures steady took two changes to the deck. The trapezoidal rule left the package and decoupling
resonance ringing, so a figure moved by up to 120 ns with the step ceiling, and the bench integrates with
Gear's method. The kit's pad-to-vdd diode in tx_pad passed current in steps of 2^-16 A (0 to -15.3 uA from one
time point to the next, held alone at 0.95 V, against about 1 pA at the operating point), which moved a single
load's figure by up to 118 ns with the ceiling. Its very small series resistance in the model is the likely
cause (inferred). With the diodes left out the same check moved every figure by 9 ns or less, and with them in
the worst figure moves by 7 ns or less with the present tx_cmfb, so they stay in.

The same work found that the cmloop and power benches feed their three lanes (long trace, short trace, pads
alone) from one 100 uA reference source, so each tx_bias takes about 33 uA (vbn 0.736 V against 0.858 V in the
power bench at tt). The loop's phase margin, the power-up settling and the power-down current are therefore
read at about a third of the bias current. The codestep bench runs one lane a transient from its own source.
The two benches are unchanged here and the item stands in signoff/pending.

Common mode at every swing code
-------------------------------

At swing 6 and 7 with slow transistors, 1.71 V and -40 C, the pad common mode fell to 0.664 to 0.739 V at
swing 7 and 0.746 to 0.853 V at swing 6 (swingcm bench, 10 mismatch samples), and the loop's DC gain was
-100 dB. The first stage was saturated, so the second stage's 300 uA sink pulled vcmfb down only to where the
two-unit lvt diode carried it, 0.816 V: that bound allowed 1.5 times the nominal top current, which assumes
saturated top sources. In the cold at 1.71 V the lvt top sources and their switches sit near triode at swing 6
and 7 and need vcmfb near 0.78 V to carry the bottom sources' current, so the common mode fell until the top
current matched. The driver bench reads the common mode at swing 3 only, its slow corner is at 105 C, and the
cmloop bench feeds three lanes from one reference, so no bench saw it.

The sink is now 600 uA, three times the diode's nominal current. Probed at ss, 1.71 V, -40 C and swing 7 (a copy
of the swingcm deck, run outside CI), vcmfb sits at 0.783 V with the diode at 1.9 times its nominal current and
the first stage's output at 0.73 V. With the larger sink the Miller network was retuned for the phase margins,
and it is now 28 kohm and 48 pF, with its zero at 117, 80 and 168 kHz at tt, ss and ff. The swingcm bench in CI gives 0.895
to 0.906 V and at least 41.0 dB at ss and 0.896 to 0.905 V and at least 47.5 dB at tt, with mismatch, and
0.8996 to 0.9014 V and at least 43.6 dB at the ten other ends of the supply and temperature ranges
(benches/crossed/swingcm_extremes.toml, nominal sample, run outside CI). The amplifier draws about 0.3 mA more
from the driver rail, which raised the lane's energy by 0.28 pJ/bit at tt. The cmloop bench's worst margin at ff
moved from 69.3 degrees with the pads alone to 62.6 degrees with the long trace. The sink follows vbn, which
dips when the pulse current turns on, and the larger sink turns that dip into a larger step of current (probed
at ss, vcmfb rises 0.29 V against 0.19 V before), so a pulse-current step kicks the common mode by up to 59 mV
and takes up to 0.6 us to come within 20 mV (codestep bench). At the crossed ss_cold corner (run outside CI) that
kick reaches 100 to 107 mV, and after pe_i 3 turns on at swing 7 the common mode does not come within 5 mV
inside the bench's 4 us window, so the bench voids the run; the cause, the same vbn dip through the sink, is
inferred and was not probed there, and the item stands in signoff/pending (crossed_ss_cold_codestep).
