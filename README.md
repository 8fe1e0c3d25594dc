# mertx

mertx is a 2 Gb/s NRZ current-mode transmitter lane in SKY130 at 1.8 V, for a data-converter chip that
streams samples to an FPGA over FR4. A 16-bit word at 125 MHz is cut into bytes by a gearbox, serialised
by an 8:4 latch-mux and a 4:1 transmission-gate mux on four quarter-rate phases, and sent by a
bridged-switch current-source driver with 100 ohm on-chip termination. Every transition adds a current pulse
from a second, smaller bridge, whose length is set by an inverter-chain delay with a transmission-gate
selector (transition-triggered pre-emphasis).

```
word ─► gearbox ─► 8:4 latch-mux ─► retime + 4:1 mux ─► pre-driver ─┬─► driver ─► pads ─► trace ─► 100 Ω ‖ 200 fF
 wsync ──┘  ▲ clk250      ▲ clk250          ▲ ph0..ph3 trimmed      └─► pulse generator ─► PE bridge
ph0..ph3, clk250 ─► clock buffers with SC trim
iref, vcmref ─► bias, common-mode amplifier ─► driver sources
```

Circuits are hand-written SPICE in `cells/`, one block a file. The driver, tx_driver, is also drawn: the Magic
Tcl script `layout/tx_driver.tcl` places the kit's device generators and draws the straps between them, and
every bench that holds the driver simulates its extracted layout. The logic is SystemVerilog in `rtl/`: the
registers, PRBS generators, phase-correction loop and sequencer, and the gearbox, which is synthesised to
sky130_fd_sc_hd at build time for the lane. The training firmware is C in `fw/`, built by g++ and driven from
Python through ctypes. The channels, the link model, the benches and their measurements are Python in
`model/mertx/`. The datasheet is `doc/datasheet.rst`, the review table `doc/design_review.rst` and the design
failures met so far are in `doc/design_notes.rst`.

## Results

PRBS7 through the pads and the long trace (14 dB at 1 GHz), with every data-path block as transistors and the
codes that the logic and firmware trained on the link model at the same corner. The lane runs in its package:
every supply pin and the driver and pre-driver ground pins reach the board through 1 nH and 0.1 ohm, a tx_decap
sits across each rail, each net between blocks carries the wire capacitance of its route in the floorplan, and
the supply currents are read at the board. tx_driver is drawn, and the tt, ss and ff columns simulate its
C-only extraction in place of its schematic, so each of those figures comes from the extracted driver with every
other block from its schematic netlist. Each figure comes from the bench in the last column, as `signoff run`
ran it on a clean clone of this version. The column before the last gives the same figure from the clean-clone
run of the previous version, before tx_cmfb's 600 uA sink.

| figure | limit | tt | ss | ff | previous version, tt / ss / ff | source and bench |
|---|---|---|---|---|---|---|
| trained long-trace codes (swing, pe_en, pe_i, pe_dur, trims) |  | 0, 1, 2, 3, 32 31 32 31 | 0, 1, 3, 2, 32 31 31 31 | 0, 1, 2, 4, 32 31 32 31 | the same | model and RTL, lane |
| bit errors | 0 | 0 | 0 | 0 | 0 / 0 / 0 | extracted driver, lane |
| bits compared | at least 127 | 127 | 127 | 127 | 127 | extracted driver, lane |
| far-end eye height | at least 60 mV | 112.1 mV | 130.3 mV | 106.2 mV | 112.0 / 130.3 / 106.2 mV | extracted driver, lane |
| far-end eye width | at least 0.5 UI (stretch 0.6) | 0.864 UI | 0.880 UI | 0.856 UI | 0.864 / 0.880 / 0.860 UI | extracted driver, lane |
| energy per bit, supplies read at the board | at most 18 pJ/bit at tt (stretch 10) | 6.30 pJ/bit | 5.84 pJ/bit | 6.93 pJ/bit | 6.02 / 5.58 / 6.64 pJ/bit | extracted driver, lane |
| far-end data-dependent jitter, zero crossings peak to peak |  | 67.9 ps | 60.5 ps | 71.0 ps | 67.9 / 61.1 / 70.9 ps | extracted driver, lane |
| on-chip droop of vdd_drv and vdd_pre |  | 23.9 and 24.3 mV pp | 24.6 and 23.3 mV pp | 26.4 and 26.9 mV pp | the same but 24.7 at ss | extracted driver, lane |
| model eye height, same bits |  | 109.3 mV | 126.2 mV | 103.8 mV | 109.4 / 126.2 / 104.1 mV | model, lane |
| model against transistor eye height, at the trained codes; it fails at long pulses (open, review X14) | at most 20 % | 2.47 % | 3.11 % | 2.20 % | 2.31 / 3.16 / 1.97 % | model and extracted driver, lane |
| DC swing at the default code | 320 to 480 mVpp | 392.2 mVpp | 427.7 mVpp | 355.5 mVpp | 392.2 / 427.5 / 355.5 mVpp | extracted driver, driver |
| boost at pe_i 3 | at least 5 dB | 7.97 dB | 6.63 dB | 9.28 dB | 7.95 / 6.60 / 9.30 dB | extracted driver, boost |
| common-mode ripple at the pads after two isolated edges, long trace, worst pe_i; it fails with the pads alone at ff and under PRBS7 data (open) | at most 20 mV pp (own) | 14.3 mV | 12.2 mV | 19.2 mV | 14.0 / 12.1 / 19.5 mV | extracted driver, boost |
| Q of the driver rail's resonance with its bond wires | at most 2 (own) | 0.46 | 0.83 | 0.47 | the same | extracted driver, boost |
| source Vsd - Vdsat over the edges with the package | at least 50 mV at ss (own, open) | 23 mV | -88 mV | 182 mV | 23 / -86 / 181 mV | extracted driver, boost |
| termination legs, imbalance | at most 2 % | 50.03 ohm, 0.0002 % | 62.08 ohm, 0.003 % | 41.21 ohm, under 0.0001 % | the same | extracted driver, termination |
| common-mode loop phase margin, worst of long trace, short trace and pads alone, at about a third of the bias current; at full bias it fails at ff with the pads alone (open) | at least 60 degrees (own) | 70.8 degrees | 78.3 degrees | 62.6 degrees | 71.3 / 71.6 / 69.3 degrees | extracted driver, cmloop |
| pad common mode at swing 0 to 7, 1.71 V and -40 C, 10 mismatch samples | 0.84 to 0.96 V | 0.896 to 0.905 V | 0.895 to 0.906 V | not run | not in its CI; this bench on its cells: least 0.855 / 0.664 V (tt / ss, swing 7) | extracted driver, swingcm |
| least DC gain of the common-mode loop at swing 0 to 7, 1.71 V and -40 C, 10 mismatch samples | at least 30 dB (own) | 47.5 dB | 41.0 dB | not run | not in its CI; this bench on its cells: -83.7 / -100 dB (tt / ss, swing 7) | extracted driver, swingcm |
| top and bottom source Vsd - Vdsat, default and trained swing, static | at least 50 mV at ss (own) | 189 mV | 57 mV | 313 mV | 190 / 59 / 314 mV | extracted driver, driver |
| common-mode settling within 20 mV after a code change, worst of swing 0 to 7 and back and pe_i 3 on and off, three loads | at most 8192 ns (own), the firmware's settle time | 1954 ns | 3063 ns | 1091 ns | 2577 / 3844 / 1350 ns | extracted driver, codestep |
| supply current with both enables low | at most 100 uA (own) | 0.13 uA | 1.91 uA | 0.005 uA | the same | extracted driver, power |
| worst via and strap current over the kit's rating halved for 105 C, swing 7 and pe_i 3 at ss | at most 1 (own) | 0.862 and 0.694 | | | the same | drawn layout, make layout-current |
| short-trace saving | at least 1 % | 29.9 % | 30.0 % | 32.0 % | 31.6 / 31.9 / 33.7 % | model, training |
| UI error after the phase loop, worst of 5 samples | at most 20 ps | 10.5 ps | 18.2 ps | 13.7 ps | the same | schematic, phase |
| failure reported on an unreachable target | 1 | 1 | 1 | 1 | 1 | model and RTL, training |
| routed logic, worst setup and hold slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.137 / 0.132 ns | | | | routed mertx_logic, flow |
| routed logic, routing violations | 0 | 0 | | | | routed mertx_logic, flow |
| long-trace training clears 75 mV and 0.55 UI | 1 | 1 | 1 | 1 | 1 | model and RTL, training |

A transistor run proves no low error rate: 127 bits were simulated and compared at each corner, and ngspice's
devices add no noise in a transient. The model's margins are estimates at a BER of 1e-12 with 1 mV rms receiver
noise and 1 ps rms random jitter. With the same trained codes, the package, decoupling and wires moved the eye
height by at most 1.5 % and raised the energy per bit by about 2 % (datasheet, Supply, package and decoupling).
The lane was run on the extraction only. The drawn driver is 171.1 by 419.5 um, passes the kit's DRC and
matches its schematic, and its layout is shown in `doc/layout_tx_driver.png`. The other rows and the block figures are in
`doc/datasheet.rst`, and `signoff/pending` lists every row that is not met and every part not yet built, with
its figure. The logic's flow rows come from its own slow and fast Liberty corners and stand in the tt column.

![far-end eye at tt](doc/eye_lane_tt.png)

## Set-up

The project needs these tools on the PATH: `signoff` (the sign-off command that judges every row; only a last
line of `SIGNOFF PASS` is signed off), ngspice 45, Magic 8.3, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, g++ and GNU make, with the SKY130 PDK under `$PDK_ROOT`, and `/usr/bin/python3` with its venv module. `make layout-current`
(part of `make check`) and `make layout-png` also need a Python with the klayout module, `$PYTHON_EXE`. The Makefile builds a Python venv
in `build/venv` from `requirements.txt` (numpy, scipy, scikit-rf, pytest, cocotb and matplotlib) and runs every
target in it.

Train at tt, run the transistor lane with the trained codes, and write its eye to `doc/eye_lane_tt.png`:

    make lane-tt

It trains on the model in about 2 CPU minutes and simulates 108 ns of lane in its package in about 5 more (`lane-ss` and `lane-ff`
do the same at the other corners). `make plots` writes the training trace and bathtub at tt in about 2 CPU minutes. These
times, like those below, are from an 8-core AMD EPYC host; a slow host takes about 1.6 times as long.

Run the tests and the sign-off, as CI does:

    make -j2 --output-sync=line check

`make check` builds the venv, the gearbox netlist, the firmware and the driver's layout (`make layout` writes
`build/layout/tx_driver.gds` and the extracted netlist that the benches simulate), runs pytest, checks the
average current of every via array and strap of the drawn driver against the kit's ratings (`make layout-current`), prints
`signoff/pending`, and runs `signoff run` on every configuration in `signoff/`: `signoff/mertx.toml` for the
lane and its blocks, `signoff/swingcm.toml` for the pad common mode and the common-mode loop's gain at every swing code at 1.71 V and -40 C, and `signoff/tx_driver.toml` for the drawn driver's DRC, LVS, termination row and layout faults. With `-j2` pytest runs beside the sign-off, and make
fails if either fails. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

A clean-clone `.ci/run` of this version took 38.2 minutes and 225.6 CPU minutes alone on that host (exit 0),
against 19.8 and 102 for the previous version, alone there on another day; both are over the budget of 30
minutes on 8 cores and 75 to 90 CPU minutes on a fast host, and ci_run_time stays open. At the same time on the same host the
two versions cost the same at tt: 481 against 487 CPU seconds for the transistor lane, and 237 against 250 for the
codestep, cmloop and boost benches together (`signoff sim` outside CI). The training co-simulation's logic and
firmware, which this version does not change, took 110 to 121 CPU seconds a corner in this run against 18 to
about 50 in the previous one, so the host's speed sets most of the difference. This version adds the swingcm bench
(20 operating-point runs, about 4 CPU minutes). The same host has run one version at 80 to 133 CPU minutes from
hour to hour, so run times are compared only between runs made at the same time. A 2-core machine needs about half
the CPU time: about 53 minutes, or 85 on a slow host, at the previous run's speed, and about 113 minutes at this
run's, which a slow host would take past CI's 120 (ci_run_time in `signoff/pending`). A figure that
needs one more transistor lane a corner belongs in a make target whose result is recorded, such as `make lane-tt`
(about 7 CPU minutes a corner), and not in CI.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block |
| `rtl/` | mertx_logic and the register table |
| `fw/` | training firmware and the generated register header |
| `benches/` | ngspice decks of the driver, common-mode loop, swing common-mode, code-step, power-down, termination, pulse, boost and serial benches, the wire estimates between blocks (`wires.spice`, written by `make floorplan`), the trace ladders in `channel/`, the crossed-corner configurations in `crossed/` (run outside CI), and the behavioural stand-ins in `behavioural/` (never in a signed-off run) |
| `model/mertx/` | trace models, link and phase models, command benches (lane, training, phase, model), the floorplan's wire estimates, logic runner, firmware wrapper, measurements, PRBS |
| `layout/` | the Magic Tcl script that draws tx_driver, and the lane's floorplan (block outlines and the routes between blocks) |
| `flow/` | the stock OpenROAD flow's configuration, constraints and report script for mertx_logic |
| `scripts/` | gearbox synthesis and netlist writer, register generator, the extraction's finger merge, the layout's current check, the layout plot |
| `signoff/` | the signoff configurations of the lane, of the common mode at every swing code and of the drawn driver, the locked limits and the pending list |
| `tests/` | pytest suites, cocotb benches in `logic/` and `training/`, planted faults in `faults/`, inputs in `tests/cases/` |
| `doc/` | datasheet, review table, design notes and plots |
