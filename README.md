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

Circuits are hand-written SPICE in `cells/`, one block a file. The gearbox is SystemVerilog in `rtl/`,
synthesised to sky130_fd_sc_hd at build time. The channels, the lane bench and its measurements are
Python in `model/mertx/`. The datasheet is `doc/datasheet.rst`, the review table `doc/design_review.rst`
and the design failures met so far are in `doc/design_notes.rst`.

## Results

Typical corner (tt, 1.8 V, 27 °C), PRBS7 through the pads and the long trace (14 dB at 1 GHz), with every
data-path block as transistors from the schematic netlists. No block is drawn yet, so no figure comes from an
extracted layout. The lane uses the register reset codes (swing 3, pe_en 1, pe_i 1, pe_dur 3, trims 32),
because the training firmware is not built yet.

| figure | value | limit | source | run |
|---|---|---|---|---|
| bit errors | 0 | 0 | schematic | `signoff sim signoff/mertx.toml lane --corner tt` |
| bits compared | 127 | at least 127 | schematic | same run |
| far-end eye height | 138.4 mV | at least 60 mV | schematic | same run |
| far-end eye width | 0.72 UI | at least 0.5 UI | schematic | same run |
| energy per bit | 7.07 pJ/bit | at most 18 pJ/bit | schematic | same run |

A transistor run proves no low error rate: 127 bits were simulated and compared, and ngspice's devices add
no noise in a transient. The other rows, the corners and the open items are in `doc/datasheet.rst`, and
`signoff/pending` lists every row that is not met and every part not yet built.

![far-end eye at tt](doc/eye_lane_tt.png)

## Set-up

The project needs these tools on the PATH: `signoff` (the sign-off command that judges every row), ngspice 45,
Yosys with read_slang, Icarus Verilog and GNU make, with the SKY130 PDK under `$PDK_ROOT`. The Python
packages are in `requirements.txt`: numpy, scipy, scikit-rf, pytest and cocotb, plus matplotlib for the plots.

Run the typical lane and write its eye to `doc/eye_lane_tt.png`:

    make lane-tt

It simulates 108 ns, about 216 bit times, in about eight minutes on one core, so a simulated bit costs about
2.2 CPU seconds.

Run the tests and the sign-off, as CI does:

    make check

`make check` builds the gearbox netlist, runs pytest, prints `signoff/pending`, and runs `signoff run` on
every configuration in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block |
| `rtl/` | gearbox RTL |
| `benches/` | ngspice decks of the driver, pulse, boost and clocks benches, the trace ladders in `channel/`, and the behavioural stand-ins in `behavioural/` (never in a signed-off run) |
| `model/mertx/` | trace models, lane deck and bench, measurements, PRBS |
| `scripts/` | gearbox synthesis and netlist writer |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | pytest suites, with inputs in `tests/cases/` |
| `doc/` | datasheet, review table, design notes and plots |
