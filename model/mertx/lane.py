"""Transistor lane deck: word and clocks in, PRBS7 through pads and trace."""

from dataclasses import dataclass, field
from pathlib import Path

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


def _tie(bit, rail):
    return rail if bit else "0"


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


def deck(setup, header, netlist, channel_file, trace_delay, data_file, standin_dir=None):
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

    lines.append("* supplies")
    for supply in SUPPLIES:
        lines.append(f"{supply} {supply}_n 0 {{vdd}}")
    clk, dig, pre, drv, ref = (f"{s}_n" for s in SUPPLIES)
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
    lines.append(f"xpre y dp dn {pre} 0 tx_predrv")
    duration = " ".join(_tie(b, pre) for b in _code_bits(codes.pe_dur, 3))
    lines.append(f"xpg dp dn {duration} {_tie(codes.pe_en, pre)} pe_p pe_n pe_pb pe_nb {pre} 0 tx_pulsegen")
    swing = " ".join(_tie(b, drv) for b in _code_bits(codes.swing, 3))
    current = " ".join(_tie(b, drv) for b in _code_bits(codes.pe_i, 2))
    lines.append(f"xdrv dp dn pe_p pe_n pe_pb pe_nb {swing} {current} drv_en vbn vcmfb padp padn vctr {drv} 0 tx_driver")
    lines.append(f"xcm vctr vcmref vbn bias_en vcmfb {drv} 0 tx_cmfb")
    lines.append(f"xbias iref bias_en vbn {drv} 0 tx_bias")
    lines.append(f"xpadp padp {drv} 0 tx_pad")
    lines.append(f"xpadn padn {drv} 0 tx_pad")
    lines.append("")

    lines.append("* trace and far-end load")
    lines.append(f"xtrace padp padn farp farn trace_{setup.trace}")
    lines.append("rfar farp farn 100")
    lines.append("cfarp farp 0 200f")
    lines.append("cfarn farn 0 200f")
    lines.append("")

    stop = setup.stop_time(trace_delay)
    supplies = " ".join(f"i({s})" for s in SUPPLIES)
    vectors = f"v(farp) v(farn) v(padp) v(padn) v(y) v(dp) {supplies}"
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
