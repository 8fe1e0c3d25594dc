"""Transistor lane deck: word and clocks in, PRBS7 through pads and trace."""

from dataclasses import dataclass, field
from pathlib import Path

from mertx import floorplan
from mertx.prbs import prbs7

UI = 500e-12
WORD_BITS = 16
CLOCK_EDGE = 62.5e-12
CLOCK_VOLTS = 1.8
DATA_EDGE = 125e-12
CLOCK_SOURCE_OHM = 100
DATA_SOURCE_OHM = 200

BLOCKS = (
    "tx_gearbox", "tx_mux84", "tx_clkbuf", "tx_mux4", "tx_predrv", "tx_pulsegen",
    "tx_driver", "tx_cmfb", "tx_bias", "tx_pad",
)

SUPPLIES = ("vdd_clk", "vdd_dig", "vdd_pre", "vdd_drv", "vdd_ref")

# on-chip ground of each supply; the driver and the pre-driver have ground pins of their own,
# the other blocks sit on the core ground, which the deck takes as the board's
GROUNDS = {"vdd_clk": "0", "vdd_dig": "0", "vdd_pre": "vss_pre", "vdd_drv": "vss_drv", "vdd_ref": "0"}
GROUND_PINS = ("vss_pre", "vss_drv")
BOND_HENRY = 1e-9
BOND_OHM = 0.1
# the two grounds are one net on chip, joined by about 30 um of wide metal4 between the pre-driver and
# the driver; apart, the gate charge that crosses between them bounced the pad common mode 65 to 117 mV
GROUND_STRAP_OHM = 0.1
DECOUPLED = {"xdecdrv": "vdd_drv", "xdecpre": "vdd_pre", "xdecclk": "vdd_clk", "xdecdig": "vdd_dig"}

# deck node and local ground of each net between blocks that the lane holds; the static code lines
# are tied at the block pins here, so their routes carry no capacitor
WIRED = {
    "ph0": ("ph0_in", "0"), "ph1": ("ph1_in", "0"), "ph2": ("ph2_in", "0"), "ph3": ("ph3_in", "0"),
    "clk250": ("clk250_in", "0"), "c250": ("c250", "0"),
    **{f"p{k}": (f"p{k}", "0") for k in range(4)},
    **{f"pb{k}": (f"pb{k}", "0") for k in range(4)},
    **{f"b{k}": (f"b{k}", "0") for k in range(8)},
    **{f"q{k}": (f"q{k}", "0") for k in range(4)},
    "y": ("y", "0"),
    "dp": ("dp", "vss_pre"), "dn": ("dn", "vss_pre"),
    "pe_p": ("pe_p", "vss_pre"), "pe_n": ("pe_n", "vss_pre"),
    "pe_pb": ("pe_pb", "vss_pre"), "pe_nb": ("pe_nb", "vss_pre"),
    "vbn": ("vbn", "vss_drv"), "vcmfb": ("vcmfb", "vss_drv"), "vctr": ("vctr", "vss_drv"),
    "outp": ("padp", "vss_drv"), "outn": ("padn", "vss_drv"),
    "iref": ("iref", "vss_drv"), "vcmref": ("vcmref", "vss_drv"),
    "drv_en": ("drv_en", "0"), "bias_en": ("bias_en", "0"),
}

PADS = ("xpadp", "xpadn")
PAD_DIODE_MODELS = ("xesdn:ndiode", "xesdp:pdiode")


@dataclass
class Codes:
    swing: int = 3
    pe_en: int = 1
    pe_i: int = 1
    pe_dur: int = 2
    trims: tuple = (32, 32, 32, 32)

    def check(self):
        if not 0 <= self.swing <= 7 or not 0 <= self.pe_i <= 3 or not 0 <= self.pe_dur <= 7:
            raise ValueError(f"code out of range: {self}")
        if self.pe_en not in (0, 1):
            raise ValueError(f"pe_en must be 0 or 1, not {self.pe_en}")
        if len(self.trims) != 4 or not all(0 <= t <= 63 for t in self.trims):
            raise ValueError(f"trims must be four codes 0..63, not {self.trims}")


@dataclass
class LaneSetup:
    trace: str = "long"
    codes: Codes = field(default_factory=Codes)
    words: int = 14
    ph0_first: float = 1.0e-9
    reset_release: float = 5.3e-9
    settle: float = 25e-9
    compare_bits: int = 127
    standins: tuple = ()
    package: bool = True
    wires: bool = True

    @property
    def clk250_first(self):
        # clk250 leads a ph0 rise by 0.8 UI at the pins
        return self.ph0_first + 4 * UI - 0.8 * UI

    @property
    def bits(self):
        return prbs7(self.words * WORD_BITS)

    def stop_time(self, trace_delay):
        return self.settle + trace_delay + (self.compare_bits + 8) * UI


def pad_diode_series_off(pads=PADS):
    """Control lines that zero the series resistance of the pad ESD diodes before any analysis.

    The kit gives each of them about 20 pohm, which ngspice stamps as a 5e10 S conductance. With it the
    driver characterisation took about 15 Newton iterations a time point instead of 3 to 5, and the
    drop across it is far below a microvolt. altermod stops the run if a model is not found."""
    return [f"altermod {pad}.{model} rs = 0" for pad in pads for model in PAD_DIODE_MODELS]


def without_cells(netlist_text, names):
    """The netlist with the named subcircuits left out, for runs with stand-ins."""
    kept = []
    skipping = False
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def _tie(bit, rail, ground="0"):
    return rail if bit else ground


def _code_bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def _ps(seconds):
    return f"{seconds * 1e12:.3f}p"


def _pwl(name, node, events, rail="{vdd}"):
    """Piecewise-linear logic source from (time, level) events with real edges."""
    points = ["0 0"]
    level = 0
    for time, new in events:
        if new == level:
            continue
        start = rail if level else "0"
        end = rail if new else "0"
        points.append(f"{_ps(time)} {start}")
        points.append(f"{_ps(time + DATA_EDGE)} {end}")
        level = new
    body = " ".join(points)
    return [f"v{name} {name}_src 0 pwl({body})", f"r{name} {name}_src {node} {DATA_SOURCE_OHM}"]


def _clock(name, node, first_rise, period):
    high = period / 2 - CLOCK_EDGE
    delay = first_rise - CLOCK_EDGE / 2
    while delay < 0:
        delay += period
    return [
        f"v{name} {name}_src 0 pulse(0 {CLOCK_VOLTS} {_ps(delay)} {_ps(CLOCK_EDGE)} {_ps(CLOCK_EDGE)} "
        f"{_ps(high)} {_ps(period)})",
        f"r{name} {name}_src {node} {CLOCK_SOURCE_OHM}",
    ]


def word_events(setup):
    """Bench word and wsync waveforms: a word every 8 ns, 1 ns after the clk250 rise that starts it."""
    bits = setup.bits
    launches = [setup.clk250_first + n * WORD_BITS * UI + 1e-9 for n in range(setup.words)]
    words = {k: [] for k in range(WORD_BITS)}
    sync = []
    for n, launch in enumerate(launches):
        for k in range(WORD_BITS):
            words[k].append((launch, int(bits[n * WORD_BITS + k])))
        sync.append((launch, 1))
        sync.append((launch + 8 * UI, 0))
    return words, sync


def rail_nodes():
    """On-chip supply and ground nodes whose droop the lane reports."""
    nodes = [f"{supply}_n" for supply in SUPPLIES]
    return nodes + [ground for ground in GROUND_PINS]


def supply_lines(setup):
    """Board sources, and the bond wire and lead of every supply and ground pin."""
    lines = ["* supplies on the board"]
    for supply in SUPPLIES:
        board = f"{supply}_board" if setup.package else f"{supply}_n"
        lines.append(f"{supply} {board} 0 {{vdd}}")
    if not setup.package:
        lines += [f"vtie_{ground} {ground} 0 0" for ground in GROUND_PINS]
        return lines
    lines.append(f"* package, {BOND_HENRY * 1e9:g} nH and {BOND_OHM:g} ohm a pin")
    for supply in SUPPLIES:
        lines.append(f"rbond_{supply} {supply}_board {supply}_pin {BOND_OHM:g}")
        lines.append(f"lbond_{supply} {supply}_pin {supply}_n {BOND_HENRY:g}")
    for ground in GROUND_PINS:
        lines.append(f"rbond_{ground} 0 {ground}_pin {BOND_OHM:g}")
        lines.append(f"lbond_{ground} {ground}_pin {ground} {BOND_HENRY:g}")
    lines.append(f"rstrap {' '.join(GROUND_PINS)} {GROUND_STRAP_OHM:g}")
    return lines


def wire_lines(plan):
    lines = ["* wires between blocks, from the floorplan"]
    for net, (node, ground) in WIRED.items():
        lines.append(f"cw_{net} {node} {ground} {plan.capacitance(net) * 1e15:.2f}f")
    return lines


def deck(setup, header, netlist, channel_file, trace_delay, data_file, standin_dir=None, plan=None):
    """The whole lane as ngspice text."""
    setup.codes.check()
    if setup.trace not in ("long", "short"):
        raise ValueError(f"unknown trace {setup.trace!r}")

    lines = [f"mertx lane, PRBS7 over the {setup.trace} trace", f".include {header}"]
    lines.append(f".include {netlist}")
    if setup.standins:
        if standin_dir is None:
            raise ValueError("stand-ins asked for with no stand-in folder")
        lines.append(f".include {Path(standin_dir) / 'common.spice'}")
    for cell in setup.standins:
        if cell not in BLOCKS:
            raise ValueError(f"no block named {cell}")
        lines.append(f".include {Path(standin_dir) / (cell + '.spice')}")
    lines.append(f".include {channel_file}")
    lines.append("")

    lines += supply_lines(setup)
    clk, dig, pre, drv, ref = (f"{s}_n" for s in SUPPLIES)
    gpre, gdrv = GROUNDS["vdd_pre"], GROUNDS["vdd_drv"]
    lines.append("")

    lines.append("* clocks at the pins")
    for k in range(4):
        lines += _clock(f"ph{k}", f"ph{k}_in", setup.ph0_first + k * UI, 4 * UI)
    lines += _clock("clk250", "clk250_in", setup.clk250_first, 8 * UI)
    lines.append("")

    lines.append("* word, sync and reset")
    words, sync = word_events(setup)
    for k in range(WORD_BITS):
        lines += _pwl(f"w{k}", f"w{k}", words[k])
    lines += _pwl("wsync", "wsync", sync)
    lines += _pwl("rst_n", "rst_n", [(setup.reset_release, 1)])
    lines.append("")

    lines.append("* references")
    lines.append(f"iiref {ref} iref 100u")
    lines.append(f"riref {ref} iref 1meg")
    lines.append("vvcmref vcmref_src 0 0.9")
    lines.append("rvcmref vcmref_src vcmref 10k")
    lines.append("")

    # the logic is not in this deck, so the enables stand at the sequencer's ready state
    lines.append("* drv_en and bias_en, high once the sequencer is ready")
    lines.append("vdrv_en drv_en 0 {vdd}")
    lines.append("vbias_en bias_en 0 {vdd}")
    lines.append("")

    codes = setup.codes
    lines.append("* phase buffers and clk250 buffer")
    for k in range(4):
        trim = " ".join(_tie(b, clk) for b in _code_bits(codes.trims[k], 6))
        lines.append(f"xcb{k} ph{k}_in {trim} p{k} pb{k} {clk} 0 tx_clkbuf")
    centre = " ".join(_tie(b, clk) for b in _code_bits(32, 6))
    lines.append(f"xcbc clk250_in {centre} c250 c250b {clk} 0 tx_clkbuf")
    lines.append("")

    lines.append("* data path")
    word_pins = " ".join(f"w{k}" for k in range(WORD_BITS))
    byte_pins = " ".join(f"b{k}" for k in range(8))
    nibble = " ".join(f"q{k}" for k in range(4))
    phases = " ".join(f"p{k}" for k in range(4))
    phases_b = " ".join(f"pb{k}" for k in range(4))
    lines.append(f"xgb {word_pins} c250 rst_n wsync {byte_pins} {dig} 0 tx_gearbox")
    lines.append(f"xm84 {byte_pins} c250 {nibble} {dig} 0 tx_mux84")
    lines.append(f"xm4 {nibble} {phases} {phases_b} y {dig} 0 tx_mux4")
    lines.append(f"xpre y dp dn {pre} {gpre} tx_predrv")
    duration = " ".join(_tie(b, pre, gpre) for b in _code_bits(codes.pe_dur, 3))
    lines.append(f"xpg dp dn {duration} {_tie(codes.pe_en, pre, gpre)} pe_p pe_n pe_pb pe_nb {pre} {gpre} tx_pulsegen")
    swing = " ".join(_tie(b, drv, gdrv) for b in _code_bits(codes.swing, 3))
    current = " ".join(_tie(b, drv, gdrv) for b in _code_bits(codes.pe_i, 2))
    lines.append(f"xdrv dp dn pe_p pe_n pe_pb pe_nb {swing} {current} drv_en vbn vcmfb padp padn vctr {drv} {gdrv} tx_driver")
    lines.append(f"xcm vctr vcmref vbn bias_en vcmfb {drv} {gdrv} tx_cmfb")
    lines.append(f"xbias iref bias_en vbn {drv} {gdrv} tx_bias")
    lines.append(f"xpadp padp {drv} {gdrv} tx_pad")
    lines.append(f"xpadn padn {drv} {gdrv} tx_pad")
    lines.append("")

    if setup.package:
        lines.append("* on-chip decoupling")
        for instance, supply in DECOUPLED.items():
            lines.append(f"{instance} {supply}_n {GROUNDS[supply]} tx_decap")
        lines.append("")
    if setup.wires:
        lines += wire_lines(plan or floorplan.load())
        lines.append("")

    lines.append("* trace and far-end load")
    lines.append(f"xtrace padp padn farp farn trace_{setup.trace}")
    lines.append("rfar farp farn 100")
    lines.append("cfarp farp 0 200f")
    lines.append("cfarn farn 0 200f")
    lines.append("")

    stop = setup.stop_time(trace_delay)
    supplies = " ".join(f"i({s})" for s in SUPPLIES)
    rails = " ".join(f"v({node})" for node in rail_nodes())
    vectors = f"v(farp) v(farn) v(padp) v(padn) v(y) v(dp) {supplies} {rails}"
    lines += [
        # gear and a 20 ps step ceiling: trapezoidal steps ring on the switch nodes and cost
        # twice the Newton iterations, with no change to a 500 ps eye
        # rshunt of 1 Gohm on every node lets gmin stepping find the operating point at ff, where
        # it fails otherwise and the slow transient fallback takes over; it draws 2 nA a node
        ".options klu method=gear rshunt=1e9",
        f".tran 1p {_ps(stop)} 0 20p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        *([] if "tx_pad" in setup.standins else pad_diode_series_off()),
        f"save {vectors}",
        "run",
        f"wrdata {data_file} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
