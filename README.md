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
from the extracted driver with every other block from its schematic netlist. Each figure comes from the bench in
the last column, as `signoff run` ran it on a clean clone of this version. The column before the last gives the
same figure from the clean-clone run of the previous version, before the driver gained its enables, its new
common-mode compensation, wider PMOS switches and its redrawn layout. The common-mode loop and source margins
of the previous driver come from this version's benches run on its extraction.

| figure | limit | tt | ss | ff | previous version, tt / ss / ff | source and bench |
|---|---|---|---|---|---|---|
| trained long-trace codes (swing, pe_en, pe_i, pe_dur, trims) |  | 0, 1, 2, 3, 32 31 32 31 | 0, 1, 3, 2, 32 31 31 31 | 0, 1, 2, 4, 32 31 32 31 | pe_i 3 and pe_dur 2 at tt, the same at ss and ff | model and RTL, lane |
| bit errors | 0 | 0 | 0 | 0 | 0 / 0 / 0 | extracted driver, lane |
| bits compared | at least 127 | 127 | 127 | 127 | 127 | extracted driver, lane |
| far-end eye height | at least 60 mV | 113.0 mV | 132.6 mV | 106.3 mV | 112.4 / 133.2 / 107.9 mV | extracted driver, lane |
| far-end eye width | at least 0.5 UI (stretch 0.6) | 0.860 UI | 0.880 UI | 0.860 UI | 0.864 / 0.880 / 0.864 UI | extracted driver, lane |
| energy per bit | at most 18 pJ/bit at tt (stretch 10) | 5.92 pJ/bit | 5.48 pJ/bit | 6.49 pJ/bit | 5.81 / 5.38 / 6.38 pJ/bit | extracted driver, lane |
| model eye height, same bits |  | 109.5 mV | 126.6 mV | 104.1 mV | 111.6 / 128.8 / 106.3 mV | model, lane |
| model against transistor eye height | at most 20 % | 3.11 % | 4.49 % | 2.06 % | 0.72 / 3.32 / 1.44 % | model and extracted driver, lane |
| DC swing at the default code | 320 to 480 mVpp | 392.2 mVpp | 427.5 mVpp | 355.5 mVpp | 391.7 / 427.0 / 355.0 mVpp | extracted driver, driver |
| boost at pe_i 3 | at least 5 dB | 8.05 dB | 6.72 dB | 9.39 dB | 8.04 / 6.72 / 9.35 dB | extracted driver, boost |
| termination legs, imbalance | at most 2 % | 50.03 ohm, 0.0002 % | 62.08 ohm, 0.003 % | 41.21 ohm, under 0.0001 % | the same | extracted driver, termination |
| common-mode loop phase margin, worst of long trace, short trace and pads alone | at least 60 degrees (own) | 71.3 degrees | 71.6 degrees | 69.3 degrees | 29.9 / 33.5 / 25.3 degrees | extracted driver, cmloop |
| top and bottom source Vsd - Vdsat, default and trained swing | at least 50 mV at ss (own) | 190 mV | 59 mV | 314 mV | -16 mV at ss | extracted driver, driver |
| supply current with both enables low | at most 100 uA (own) | 0.13 uA | 1.91 uA | 0.005 uA | no enables | extracted driver, power |
| worst via and strap current over the kit's rating halved for 105 C, swing 7 and pe_i 3 at ss | at most 1 (own) | 0.862 and 0.694 | | | 2 to 6 times over (via2 and via3) | drawn layout, make layout-current |
| short-trace saving | at least 1 % | 31.7 % | 31.9 % | 33.7 % | 32.1 / 32.6 / 34.0 % | model, training |
| UI error after the phase loop, worst of 5 samples | at most 20 ps | 11.5 ps | 18.2 ps | 14.8 ps | the same | schematic, phase |
| failure reported on an unreachable target | 1 | 1 | 1 | 1 | 1 | model and RTL, training |
| routed logic, worst setup and hold slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.063 / 0.141 ns | | | | routed mertx_logic, flow |
| routed logic, routing violations | 0 | 0 | | | | routed mertx_logic, flow |
| long-trace training clears 75 mV and 0.55 UI | 1 | 1 | 1 | 1 | 1 | model and RTL, training |

A transistor run proves no low error rate: 127 bits were simulated and compared at each corner, and ngspice's
devices add no noise in a transient. The model's margins are estimates at a BER of 1e-12 with 1 mV rms receiver
noise and 1 ps rms random jitter. In the previous version no eye height, eye width or energy of the lane moved by
more than 1.1 % when the driver's extraction replaced its schematic. This version's lane was run on the
extraction only. The drawn driver is 171.1 by 419.5 um, passes the kit's DRC and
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

It trains on the model in about 3 CPU minutes and simulates 108 ns of lane in about 6 more (`lane-ss` and `lane-ff`
do the same at the other corners). `make plots` writes the training trace and bathtub at tt.

Run the tests and the sign-off, as CI does:

    make -j2 --output-sync=line check

`make check` builds the venv, the gearbox netlist, the firmware and the driver's layout (`make layout` writes
`build/layout/tx_driver.gds` and the extracted netlist that the benches simulate), runs pytest, checks the
average current of every via array and strap of the drawn driver against the kit's ratings (`make layout-current`), prints
`signoff/pending`, and runs `signoff run` on every configuration in `signoff/`: `signoff/mertx.toml` for the
lane and its blocks, and `signoff/tx_driver.toml` for the drawn driver's DRC, LVS, termination row and layout faults. With `-j2` pytest runs beside the sign-off, and make
fails if either fails. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block |
| `rtl/` | mertx_logic and the register table |
| `fw/` | training firmware and the generated register header |
| `benches/` | ngspice decks of the driver, common-mode loop, power-down, termination, pulse, boost and serial benches, the wire estimates between blocks (`wires.spice`, written by `make floorplan`), the trace ladders in `channel/`, the crossed-corner configuration in `crossed/`, and the behavioural stand-ins in `behavioural/` (never in a signed-off run) |
| `model/mertx/` | trace models, link and phase models, command benches (lane, training, phase, model), the floorplan's wire estimates, logic runner, firmware wrapper, measurements, PRBS |
| `layout/` | the Magic Tcl script that draws tx_driver, and the lane's floorplan (block outlines and the routes between blocks) |
| `flow/` | the stock OpenROAD flow's configuration, constraints and report script for mertx_logic |
| `scripts/` | gearbox synthesis and netlist writer, register generator, the extraction's finger merge, the layout's current check, the layout plot |
| `signoff/` | the signoff configurations of the lane and of the drawn driver, the locked limits and the pending list |
| `tests/` | pytest suites, cocotb benches in `logic/` and `training/`, planted faults in `faults/`, inputs in `tests/cases/` |
| `doc/` | datasheet, review table, design notes and plots |
