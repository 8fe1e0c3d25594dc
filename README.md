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
codes that the logic and firmware trained on the link model at the same corner. tx_driver is drawn, and the
tt, ss and ff columns simulate its C-only extraction in place of its schematic, so each of those figures comes
from the extracted driver with every other block from its schematic netlist. The column before the last gives
the same figure with the driver's schematic, from the clean-clone run of the previous version, except the
termination legs, which that version did not measure and which come from `signoff sim --schematic` of this
one. Each figure comes from the bench in the last column, as `signoff run` ran it on a clean clone of this
version.

| figure | limit | tt | ss | ff | driver schematic, tt / ss / ff | source and bench |
|---|---|---|---|---|---|---|
| trained long-trace codes (swing, pe_en, pe_i, pe_dur, trims) |  | 0, 1, 3, 2, 32 31 32 31 | 0, 1, 3, 2, 32 31 31 31 | 0, 1, 2, 4, 32 31 32 31 | the same codes | model and RTL, lane |
| bit errors | 0 | 0 | 0 | 0 | 0 / 0 / 0 | extracted driver, lane |
| bits compared | at least 127 | 127 | 127 | 127 | 127 | extracted driver, lane |
| far-end eye height | at least 60 mV | 112.4 mV | 133.2 mV | 107.9 mV | 112.3 / 134.4 / 106.9 mV | extracted driver, lane |
| far-end eye width | at least 0.5 UI (stretch 0.6) | 0.864 UI | 0.880 UI | 0.864 UI | 0.868 / 0.880 / 0.860 UI | extracted driver, lane |
| energy per bit | at most 18 pJ/bit at tt (stretch 10) | 5.81 pJ/bit | 5.38 pJ/bit | 6.38 pJ/bit | 5.77 / 5.35 / 6.31 pJ/bit | extracted driver, lane |
| model eye height, same bits |  | 111.6 mV | 128.8 mV | 106.3 mV | 111.3 / 128.9 / 106.1 mV | model, lane |
| model against transistor eye height | at most 20 % | 0.72 % | 3.32 % | 1.44 % | 0.96 / 4.12 / 0.73 % | model and extracted driver, lane |
| DC swing at the default code | 320 to 480 mVpp | 391.7 mVpp | 427.0 mVpp | 355.0 mVpp | 392 / 427 / 355 mVpp | extracted driver, driver |
| boost at pe_i 3 | at least 5 dB | 8.04 dB | 6.72 dB | 9.35 dB | 8.14 / 6.80 / 9.48 dB | extracted driver, boost |
| termination legs, imbalance | at most 2 % | 50.03 ohm, 0.0002 % | 62.08 ohm, 0.003 % | 41.21 ohm, under 0.0001 % | 50.03 / 62.08 / 41.21 ohm | extracted driver, termination |
| short-trace saving | at least 1 % | 32.1 % | 32.6 % | 34.0 % | 31.9 / 32.5 / 33.7 % | model, training |
| UI error after the phase loop, worst of 5 samples | at most 20 ps | 11.5 ps | 18.2 ps | 14.8 ps | the same | schematic, phase |
| failure reported on an unreachable target | 1 | 1 | 1 | 1 | 1 | model and RTL, training |
| routed logic, worst setup and hold slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.063 / 0.141 ns | | | | routed mertx_logic, flow |
| routed logic, routing violations | 0 | 0 | | | | routed mertx_logic, flow |
| long-trace training clears 75 mV and 0.55 UI | 1 | 1 | 1 | 1 | 1 | model and RTL, training |

A transistor run proves no low error rate: 127 bits were simulated and compared at each corner, and ngspice's
devices add no noise in a transient. The model's margins are estimates at a BER of 1e-12 with 1 mV rms receiver
noise and 1 ps rms random jitter. No eye height, eye width or energy of the lane moves by more than 1.1 % when
the driver's extraction replaces its schematic. The drawn driver is 200 by 373.6 um, passes the kit's DRC and
matches its schematic, and its layout is shown in `doc/layout_tx_driver.png`. The other rows and the block figures are in
`doc/datasheet.rst`, and `signoff/pending` lists every row that is not met and every part not yet built, with
its figure. The logic's flow rows come from its own slow and fast Liberty corners and stand in the tt column.

![far-end eye at tt](doc/eye_lane_tt.png)

## Set-up

The project needs these tools on the PATH: `signoff` (the sign-off command that judges every row; only a last
line of `SIGNOFF PASS` is signed off), ngspice 45, Magic 8.3, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, g++ and GNU make, with the SKY130 PDK under `$PDK_ROOT`, and `/usr/bin/python3` with its venv module. `make layout-png`
also needs a Python with the klayout module, `$PYTHON_EXE`. The Makefile builds a Python venv
in `build/venv` from `requirements.txt` (numpy, scipy, scikit-rf, pytest, cocotb and matplotlib) and runs every
target in it.

Train at tt, run the transistor lane with the trained codes, and write its eye to `doc/eye_lane_tt.png`:

    make lane-tt

It trains on the model in about 3 CPU minutes and simulates 108 ns of lane in about 6 more (`lane-ss` and `lane-ff`
do the same at the other corners). `make plots` writes the training trace and bathtub at tt.

Run the tests and the sign-off, as CI does:

    make -j2 --output-sync=line check

`make check` builds the venv, the gearbox netlist, the firmware and the driver's layout (`make layout` writes
`build/layout/tx_driver.gds` and the extracted netlist that the benches simulate), runs pytest, prints
`signoff/pending`, and runs `signoff run` on every configuration in `signoff/`: `signoff/mertx.toml` for the
lane and its blocks, and `signoff/tx_driver.toml` for the drawn driver's DRC, LVS and termination row. With `-j2` pytest runs beside the sign-off, and make
fails if either fails. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block |
| `rtl/` | mertx_logic and the register table |
| `fw/` | training firmware and the generated register header |
| `benches/` | ngspice decks of the driver, common-mode loop, termination, pulse, boost and serial benches, the trace ladders in `channel/`, the crossed-corner configuration in `crossed/`, and the behavioural stand-ins in `behavioural/` (never in a signed-off run) |
| `model/mertx/` | trace models, link and phase models, command benches (lane, training, phase, model), logic runner, firmware wrapper, measurements, PRBS |
| `layout/` | the Magic Tcl script that draws tx_driver |
| `flow/` | the stock OpenROAD flow's configuration, constraints and report script for mertx_logic |
| `scripts/` | gearbox synthesis and netlist writer, register generator, the extraction's finger merge, the layout plot |
| `signoff/` | the signoff configurations of the lane and of the drawn driver, the locked limits and the pending list |
| `tests/` | pytest suites, cocotb benches in `logic/` and `training/`, planted faults in `faults/`, inputs in `tests/cases/` |
| `doc/` | datasheet, review table, design notes and plots |
