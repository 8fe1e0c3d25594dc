"""Phase bench: clock buffers, serialiser, pre-driver and phase detector in one ngspice session."""

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from mertx import floorplan, spiceio
from mertx.measure import MeasureError
from mertx.phase import CODES, PHASES, REFERENCE_CODE, PhaseModel
from mertx.prbs import prbs7

UI = 500e-12
CYCLE = 4 * UI
PRBS7_PERIOD = 127
CLOCK_VOLTS = 1.8
CLOCK_EDGE = 62.5e-12
CLOCK_SOURCE_OHM = 100
DATA_EDGE = 125e-12
DATA_SOURCE_OHM = 200
STROBE_EDGE = 62.5e-12
# a 20 ps ceiling moves single edges by up to 2 ps and 5 ps holds them to 0.1 ps, which trim steps
# of about 2 ps need; the unit intervals are judged against 20 ps
FINE_STEP = 5e-12
# a serial run at a 20 ps ceiling took only 16 % fewer Newton iterations and moved the lane UIs by up
# to 1.4 ps, since most iterations fall on the edges and just after the clock breakpoints
SERIAL_STEP = 10e-12
TRIM_EDGE = 50e-12
TRIM_CHANGE = 0.7e-9

# single bits and code 32 set the table, the rest check that the bits add
BASIS_CODES = (0, 1, 2, 4, 8, 16, 32)
CHECK_CODES = (63, 31, 33, 21, 42)
HELD_OUT_CODES = (31, 33)

CASES = (
    ("ph0_early", (-30.0, 0.0, 0.0, 0.0)),
    ("ph0_late", (30.0, 0.0, 0.0, 0.0)),
    ("ph2_early", (0.0, 0.0, -30.0, 0.0)),
)

RIPPLE_PATTERNS = ("1100", "1001")
# nine halvings of +-20 mV end on the 78 uV grid that ten halvings of +-40 mV gave
OFFSET_SPAN = 0.02
OFFSET_STEPS = 9
# the strobe rises at 0.5 ns and cmp_out is read 1.5 ns later, well inside a 4 ns clk250 cycle, and a
# 39 uV input took 1.1 ns to resolve at ss
DECISION_TIME = 2.0e-9


class BenchError(RuntimeError):
    pass


@dataclass
class Timing:
    ph0_first: float = 1.0e-9
    launch_delay: float = 250e-12
    # byte 0 stands on b0..b7 from the operating point, so bits leave from the first ph0 rise; the
    # window starts once every latch and buffer has seen its second edge
    window_start: float = 4.0e-9

    @property
    def clk250_first(self):
        return self.ph0_first + 4 * UI - 0.8 * UI

    def launches(self, count, clk250_delay):
        """Byte launch times, each a fixed time after a buffered clk250 rise."""
        return [self.clk250_first + clk250_delay + self.launch_delay + n * 2 * CYCLE for n in range(count)]

    def stop(self, count):
        return self.window_start + (count + 2) * UI

    def bits_for(self, count):
        return 8 * (int(self.stop(count) / (2 * CYCLE)) + 3)


def ps(seconds):
    return f"{seconds * 1e12:.3f}p"


def code_bits(code, width=6):
    return [(code >> k) & 1 for k in range(width)]


def clock_pulse(first_rise, period, volts=CLOCK_VOLTS):
    """Pulse parameters of a clock crossing half swing at first_rise."""
    delay = first_rise - CLOCK_EDGE / 2
    while delay < 0:
        delay += period
    high = period / 2 - CLOCK_EDGE
    return [0.0, volts, delay, CLOCK_EDGE, CLOCK_EDGE, high, period]


def pwl_points(events, high, start=0):
    """(time, level) events as the points of a pwl source with real edges."""
    level = start
    points = [(0.0, high if level else 0.0)]
    for time, new in sorted(events):
        if new == level:
            continue
        points.append((time, high if level else 0.0))
        points.append((time + DATA_EDGE, high if new else 0.0))
        level = new
    return points


def byte_events(bits, launches):
    """Events of b0..b7: byte 0 stands from the start, byte n + 1 leaves at launch n."""
    count = len(launches) + 1
    if len(bits) < 8 * count:
        raise ValueError(f"{len(bits)} bits do not fill {count} bytes")
    first = [int(bits[k]) for k in range(8)]
    events = {k: [] for k in range(8)}
    for n, launch in enumerate(launches, start=1):
        for k in range(8):
            events[k].append((launch, int(bits[8 * n + k])))
    return first, events


def pattern_bits(pattern, count):
    nibble = [int(c) for c in pattern if c in "01"]
    if len(nibble) != 4 or len(pattern) != 4:
        raise ValueError(f"pattern must be four bits, not {pattern!r}")
    return np.array((nibble * (count // 4 + 1))[:count], dtype=np.uint8)


def pulse_text(values):
    return " ".join(f"{value:.9g}" for value in values)


def vector_text(values):
    return "[ " + " ".join(f"{value:.9g}" for value in values) + " ]"


# deck node of each net between blocks that the bench holds
WIRED = {
    **{f"ph{k}": f"ph{k}_in" for k in range(PHASES)}, "clk250": "clk250_in", "c250": "c250",
    **{f"p{k}": f"p{k}" for k in range(PHASES)}, **{f"pb{k}": f"pb{k}" for k in range(PHASES)},
    **{f"b{k}": f"b{k}" for k in range(8)}, **{f"q{k}": f"q{k}" for k in range(4)},
    "y": "y", "dp": "dp", "dn": "dn", "cmp_clk": "cmp_clk",
}


def deck(header, netlist, vdd, timing):
    """The phase bench circuit; clocks, bytes, trims and strobe are set from the session."""
    lines = ["mertx phase bench", f".include {header}", f".include {netlist}", ""]

    lines.append("vsup vdd 0 {vdd}")
    lines.append("")

    lines.append("* clocks at the pins")
    for k in range(PHASES):
        lines.append(f"vph{k} ph{k}_src 0 pulse({pulse_text(clock_pulse(timing.ph0_first + k * UI, CYCLE))})")
        lines.append(f"rph{k} ph{k}_src ph{k}_in {CLOCK_SOURCE_OHM}")
    lines.append(f"vclk250 clk250_src 0 pulse({pulse_text(clock_pulse(timing.clk250_first, 2 * CYCLE))})")
    lines.append(f"rclk250 clk250_src clk250_in {CLOCK_SOURCE_OHM}")
    lines.append("")

    lines.append("* bytes, launched from the buffered clk250")
    for k in range(8):
        lines.append(f"vb{k} b{k}_src 0 pwl(0 0)")
        lines.append(f"rb{k} b{k}_src b{k} {DATA_SOURCE_OHM}")
    lines.append("")

    lines.append("* trim registers")
    for k in range(PHASES):
        for bit, level in enumerate(code_bits(REFERENCE_CODE)):
            lines.append(f"vtrim{k}_{bit} trim{k}_{bit} 0 pwl(0 {vdd if level else 0})")
    lines.append("")

    lines.append("* phase buffers and clk250 buffer at code 32")
    for k in range(PHASES):
        trims = " ".join(f"trim{k}_{bit}" for bit in range(6))
        lines.append(f"xcb{k} ph{k}_in {trims} p{k} pb{k} vdd 0 tx_clkbuf")
    centre = " ".join("vdd" if level else "0" for level in code_bits(REFERENCE_CODE))
    lines.append(f"xcbc clk250_in {centre} c250 c250b vdd 0 tx_clkbuf")
    lines.append("")

    lines.append("* data path")
    byte_pins = " ".join(f"b{k}" for k in range(8))
    lines.append(f"xm84 {byte_pins} c250 q0 q1 q2 q3 vdd 0 tx_mux84")
    lines.append("xm4 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 y vdd 0 tx_mux4")
    lines.append("xpre y dp dn vdd 0 tx_predrv")
    lines.append("")

    lines.append("* gearbox clock pins, 18 flops of 1.8 ff, and its clock net")
    lines.append("xgbn gb_clk c250 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58")
    lines.append("xgbp gb_clk c250 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58")
    lines.append("cw_gearbox c250 0 19f")
    lines.append("")

    # the driver's own switch gates with sources and drains held near their lane levels, so the
    # pre-driver sees the lane's gate load without the driver's bias loop
    lines.append("* driver switch gates")
    lines.append("vtop top 0 1.3")
    lines.append("vout out 0 0.9")
    lines.append("vbottom bottom 0 0.45")
    for gate, name in (("dp", "p"), ("dn", "n")):
        lines.append(f"xswp{name} out {gate} top top sky130_fd_pr__pfet_01v8 w=75 l=0.15 nf=6 "
                     "ad=10.875 as=14.5 pd=76.95 ps=102.6")
        lines.append(f"xswn{name} out {gate} bottom 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 "
                     "ad=3.48 as=5.22 pd=25.16 ps=37.74")
    lines.append("* pulse generator input stage")
    for gate in ("dp", "dn"):
        lines.append(f"xpg{gate}n {gate}_b {gate} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58")
        lines.append(f"xpg{gate}p {gate}_b {gate} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 "
                     "ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines.append("")

    lines.append("* wires between blocks, from the floorplan")
    plan = floorplan.load()
    for net, node in WIRED.items():
        lines.append(f"cw_{net} {node} 0 {plan.capacitance(net) * 1e15:.2f}f")
    lines.append("")

    lines.append("* phase detector and its strobe")
    lines.append("vstrobe strobe_src 0 pulse(0 0 1n 62.5p 62.5p 1n 4n)")
    lines.append(f"rstrobe strobe_src cmp_clk {CLOCK_SOURCE_OHM}")
    lines.append("xphd dp dn cmp_clk cmp_out vdd 0 tx_phdet")
    lines.append("xsyncn sync_b cmp_out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42")
    lines.append("xsyncp sync_b cmp_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42")
    lines.append("")

    # the filter starts where each run puts it, because a 200 ns rc never settles in a run of a few ns
    lines.append(".param mp_start={vdd/2} mn_start={vdd/2} fp_start={vdd/2} fn_start={vdd/2}")
    lines.append(".ic v(xphd.mp)={mp_start} v(xphd.mn)={mn_start} v(xphd.fp)={fp_start} v(xphd.fn)={fn_start}")
    lines.append("")

    # gear and rshunt, as in the lane: trapezoidal steps ring on the switch nodes, and the shunt made a
    # serial run about 15 % faster with its crossings within 0.2 ps; bypass skips the devices that a
    # run leaves idle
    lines.append(".options klu method=gear rshunt=1e9 bypass=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


ERROR_MARKERS = ("error", "timestep too small", "simulation interrupted", "no such command",
                 "singular matrix", "aborted", "cannot", "unknown")


def error_lines(output):
    """Lines of ngspice's output that void a run; the prompt echoes each command, which is skipped."""
    found = []
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("ngspice") and "->" in lowered:
            continue
        if any(word in lowered for word in ERROR_MARKERS):
            found.append(line.strip())
    return found


class Session:
    """One ngspice process in pipe mode, so that every run of a sample keeps its mismatch."""

    def __init__(self, work, deck_name, log_name="phase.log"):
        self.work = Path(work)
        (self.work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        self.log = open(self.work / log_name, "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p"], cwd=self.work, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1,
            )
        except FileNotFoundError as error:
            self.log.close()
            raise BenchError("ngspice is not on PATH") from error
        self.command(f"source {deck_name}")

    def command(self, *lines):
        """Send lines and return what ngspice printed, failing on any error line."""
        self.count += 1
        marker = f"@@done{self.count}"
        text = "\n".join(lines) + f"\necho {marker}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise BenchError("ngspice stopped") from error
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise BenchError(f"ngspice ended during: {lines[0]}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        found = error_lines("".join(output))
        if found:
            raise BenchError(f"ngspice: {found[0]}; see {self.log.name}")
        return "".join(output)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        return self.process.returncode


def crossings(t, v, level):
    """Times where v crosses level, by linear interpolation, and +1 for a rise or -1 for a fall."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings need two 1-D arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def edge_after(t, v, level, after, rising):
    """The first rise (or fall) through level after a time."""
    times, directions = crossings(t, v, level)
    wanted = (times > after) & (directions == (1 if rising else -1))
    if not wanted.any():
        raise MeasureError(f"no {'rise' if rising else 'fall'} through {level:.3g} V after {after:.4g} s")
    return float(times[wanted][0])


@dataclass
class SerialResult:
    errors: int
    bits: int
    lag: int
    origin: float
    boundaries: np.ndarray
    times: np.ndarray
    directions: np.ndarray
    intervals: np.ndarray
    interval_lanes: np.ndarray

    @property
    def lanes(self):
        return (self.lag + self.boundaries) % PHASES

    @property
    def ui_error(self):
        if len(set(self.interval_lanes.tolist())) < PHASES:
            raise MeasureError("the window holds no unit interval of some lane")
        return float(np.max(np.abs(self.intervals - UI)))

    def lane_offsets(self):
        """Mean crossing time of each lane's rises and of its falls, from their grid lines."""
        residual = self.times - (self.origin + self.boundaries * UI)
        offsets = np.zeros((PHASES, 2))
        for lane in range(PHASES):
            for column, direction in enumerate((1, -1)):
                mine = (self.lanes == lane) & (self.directions == direction)
                if not mine.any():
                    raise MeasureError(f"lane {lane} has no {'rise' if direction > 0 else 'fall'} in the window")
                offsets[lane, column] = float(np.mean(residual[mine]))
        return offsets

    @property
    def spacing_error(self):
        """Worst unit interval between the lanes' mean edges, rises and falls weighed alike."""
        edges = self.lane_offsets().mean(axis=1)
        return float(np.max(np.abs(np.roll(edges, -1) - edges)))

    @property
    def duty_distortion(self):
        """Mean delay of rising over falling crossings."""
        offsets = self.lane_offsets()
        return float(np.mean(offsets[:, 0] - offsets[:, 1]))


def decode(t, v, sent, start, count, ui=UI):
    """Bits, errors and every unit interval of an NRZ waveform against the bits sent.

    Crossings of 0 V from start onward are laid on a grid of one ui, bits are decided at the middle
    of each grid cell and aligned to `sent` by their signed correlation, and a unit interval is the
    time between two crossings on neighbouring grid lines. Bit i of `sent` leaves in lane i mod 4."""
    sent = np.asarray(sent)
    if sent.ndim != 1 or not np.all((sent == 0) | (sent == 1)):
        raise MeasureError("sent must be a 1-D array of 0 and 1")
    if count < 16 or sent.size < count:
        raise MeasureError(f"{count} bits to compare against {sent.size} sent")
    times, directions = crossings(t, v, 0.0)
    stop = start + count * ui
    if t[0] > start or t[-1] < stop + ui:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    window = (times >= start - ui / 2) & (times < stop + ui / 2)
    inside, directions = times[window], directions[window]
    if inside.size < count // 8:
        raise MeasureError(f"{inside.size} crossings in {count} bits: no data")

    # grid phase from the circular mean of every crossing
    angle = 2 * np.pi * (inside - start) / ui
    phase = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi) * ui
    origin = start + phase
    lines = np.rint((inside - origin) / ui).astype(int)
    if np.any(np.diff(lines) == 0):
        where = inside[1:][np.diff(lines) == 0][0]
        raise MeasureError(f"two crossings within one bit near {where:.6g} s")

    centres = origin + (np.arange(count) + 0.5) * ui
    decided = np.interp(centres, t, v) > 0
    signed = 2.0 * decided - 1.0
    correlation = np.correlate(2.0 * sent.astype(float) - 1.0, signed, mode="valid")
    lag = int(np.argmax(correlation))
    expected = sent[lag:lag + count] == 1
    errors = int(np.count_nonzero(decided != expected))

    # line m is the start of bit m of the window, which is bit lag + m of the stream
    keep = (lines >= 0) & (lines < count)
    lines, inside, directions = lines[keep], inside[keep], directions[keep]
    neighbours = np.nonzero(np.diff(lines) == 1)[0]
    intervals = inside[neighbours + 1] - inside[neighbours]
    interval_lanes = (lag + lines[neighbours]) % PHASES
    return SerialResult(errors, count, lag, origin, lines, inside, directions, intervals, interval_lanes)


def trim_table(delays, held_out=HELD_OUT_CODES):
    """64 delays relative to code 32 from a few measured codes.

    The delay is taken as d0 + x + b x^2, where x adds one weight for each set bit, so the binary
    banks keep their own mismatch and the bend of delay against load is kept too. Codes in held_out
    are left out of the fit and returned with their misfit."""
    used = {code: value for code, value in delays.items() if code not in held_out}
    missing = [code for code in BASIS_CODES if code not in used]
    if missing:
        raise MeasureError(f"trim delays lack codes {missing}")
    codes = np.array(sorted(used))
    measured = np.array([used[code] for code in codes])
    bits = (codes[:, None] >> np.arange(6)) & 1

    def delay(parameters, bit_rows):
        load = bit_rows @ parameters[1:7]
        return parameters[0] + load + parameters[7] * load ** 2

    start = np.concatenate(([used[0]], [used[1 << bit] - used[0] for bit in range(6)], [0.0]))
    fit = optimize.least_squares(lambda parameters: delay(parameters, bits) - measured, start)
    if not fit.success:
        raise MeasureError(f"trim fit failed: {fit.message}")
    every = (np.arange(CODES)[:, None] >> np.arange(6)) & 1
    table = delay(fit.x, every)
    table -= table[REFERENCE_CODE]
    misfit = {code: delays[code] - delays[REFERENCE_CODE] - table[code] for code in held_out if code in delays}
    return table, misfit


def step_range(table):
    steps = np.diff(np.asarray(table))
    return float(steps.min()), float(steps.max())


def ripple(t, v, start, stop, period):
    """Peak-to-peak of v about its own moving average over one period, which takes out the settling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if stop - start < 2 * period * (1 - 1e-6):
        raise MeasureError(f"a window of {(stop - start) * 1e9:.3g} ns holds fewer than two periods")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError(f"{np.count_nonzero(inside)} points between {start:.4g} and {stop:.4g} s")
    points = 400
    step = period / points
    grid = np.arange(start, stop, step)
    uniform = np.interp(grid, t, v)
    total = np.concatenate(([0.0], np.cumsum(uniform)))
    average = (total[points:] - total[:-points]) / points
    # the average over grid[m] .. grid[m + points - 1] belongs to the middle of that span
    residual = uniform[points // 2:points // 2 + average.size] - average
    return float(residual.max() - residual.min())


def slacks(data, half, clk250_edges):
    """Tx_mux84 delay and the retiming margins around each buffered clk250 edge.

    Lane 0 has no latch, so q0 must settle before p0 opens its gate. Lanes 1 to 3 latch their bit
    until the fall of p3, p0 and p1, and the next nibble must come after lane 3 has closed."""
    t = data["time"]
    first_change, last_change, setup, hold = [], [], [], []
    for edge in clk250_edges:
        changes = {}
        for k in range(PHASES):
            times, _ = crossings(t, data[f"v(q{k})"], half)
            changes[k] = times[(times > edge) & (times < edge + 1e-9)]
        every = np.concatenate(list(changes.values()))
        if not every.size:
            continue
        first_change.append(every.min() - edge)
        last_change.append(every.max() - edge)

        lane0_open = edge_after(t, data["v(p0)"], half, edge - 0.5e-9, rising=True)
        closes = {0: lane0_open}
        for k, phase in ((1, 3), (2, 0), (3, 1)):
            closes[k] = edge_after(t, data[f"v(p{phase})"], half, lane0_open, rising=False)
        setup += [closes[k] - changes[k].max() for k in range(PHASES) if changes[k].size]
        lane3_close = edge_after(t, data["v(p1)"], half, edge - 1e-9, rising=False)
        hold.append(every.min() - lane3_close)
    if not setup:
        raise MeasureError("q0..q3 never changed after a clk250 edge")
    return min(first_change), max(last_change), min(setup), min(hold)


def lane_delays(result, rises):
    """Time from each lane's buffered phase rise to the crossings it launches, rises and falls
    weighed alike, so the duty distortion of the data path stays out of the lane's edge."""
    delays = np.zeros(PHASES)
    for lane in range(PHASES):
        edges = np.sort(np.asarray(rises[lane]))
        means = []
        for direction in (1, -1):
            mine = result.times[(result.lanes == lane) & (result.directions == direction)]
            if mine.size == 0:
                raise MeasureError(f"lane {lane} launched no {'rise' if direction > 0 else 'fall'}")
            index = np.searchsorted(edges, mine) - 1
            if np.any(index < 0):
                raise MeasureError(f"a lane {lane} crossing comes before any ph{lane} rise")
            gaps = mine - edges[index]
            if np.any(gaps > CYCLE / 2):
                raise MeasureError(f"a lane {lane} crossing lies {gaps.max() * 1e12:.0f} ps after its phase")
            means.append(float(np.mean(gaps)))
        delays[lane] = sum(means) / 2
    return delays


@dataclass
class BufferEdges:
    """Rise and fall of each buffered phase after its pin rise, cko to ckob skew, and the clk250 buffer's."""
    rise: np.ndarray
    fall: np.ndarray
    skew: float
    clk250_rise: float
    clk250_fall: float
    clk250_skew: float


class PhaseBench:
    """The bench circuit of one corner and sample, driven run by run in one session."""

    def __init__(self, work, header, netlist, vdd, timing=None):
        self.work = Path(work)
        self.vdd = float(vdd)
        self.half = self.vdd / 2
        self.timing = timing or Timing()
        self.skew = (0.0,) * PHASES
        self.trims = (REFERENCE_CODE,) * PHASES
        self.schedule = None
        self.bits = None
        self.clocks = True
        self.strobe = None
        self.clk250_delay = None
        self.runs = 0
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / "phase.sp").write_text(deck(header, netlist, self.vdd, self.timing))
        self.session = Session(self.work, "phase.sp")

    def close(self):
        self.session.close()

    # sources

    def _clock_lines(self):
        lines = []
        for k in range(PHASES):
            rise = self.timing.ph0_first + k * UI + self.skew[k] * 1e-12
            pulse = clock_pulse(rise, CYCLE, CLOCK_VOLTS if self.clocks else 0.0)
            lines.append(f"alter @vph{k}[pulse] = {vector_text(pulse)}")
        pulse = clock_pulse(self.timing.clk250_first, 2 * CYCLE, CLOCK_VOLTS if self.clocks else 0.0)
        lines.append(f"alter @vclk250[pulse] = {vector_text(pulse)}")
        return lines

    def _trim_lines(self):
        if self.schedule is None:
            return [f"alter @vtrim{k}_{bit}[pwl] = [ 0 {self.vdd if level else 0} 1e-6 {self.vdd if level else 0} ]"
                    for k in range(PHASES) for bit, level in enumerate(code_bits(self.trims[k]))]
        lines = []
        for k in range(PHASES):
            for bit in range(6):
                levels = [code_bits(code)[bit] * self.vdd for code in self.schedule]
                points = [(0.0, levels[0])]
                for m in range(1, len(levels)):
                    if levels[m] != levels[m - 1]:
                        change = self.schedule_change(k, m)
                        points += [(change, levels[m - 1]), (change + TRIM_EDGE, levels[m])]
                points.append((1e-6, levels[-1]))
                lines.append(f"alter @vtrim{k}_{bit}[pwl] = {vector_text([x for point in points for x in point])}")
        return lines

    def schedule_change(self, k, cycle):
        """When buffer k takes the code of a cycle: after its rise of the cycle before, ahead of its fall."""
        return self.timing.ph0_first + k * UI + (cycle - 1) * CYCLE + TRIM_CHANGE

    def _byte_lines(self):
        if self.bits is None:
            return [f"alter @vb{k}[pwl] = [ 0 0 1e-6 0 ]" for k in range(8)]
        if self.clk250_delay is None:
            raise BenchError("bytes need the clk250 buffer delay, measured in a trim run first")
        count = len(self.bits) // 8 - 1
        first, events = byte_events(self.bits, self.timing.launches(count, self.clk250_delay))
        lines = []
        for k in range(8):
            points = pwl_points(events[k], self.vdd, start=first[k])
            flat = [value for point in points for value in point] + [1e-6, points[-1][1]]
            lines.append(f"alter @vb{k}[pwl] = {vector_text(flat)}")
        return lines

    def _strobe_lines(self):
        if self.strobe is None:
            return [f"alter @vstrobe[pulse] = {vector_text([0, 0, 1e-9, STROBE_EDGE, STROBE_EDGE, 1e-9, 4e-9])}"]
        delay = self.strobe - STROBE_EDGE / 2
        return [f"alter @vstrobe[pulse] = {vector_text([0, self.vdd, delay, STROBE_EDGE, STROBE_EDGE, 1e-9, 4e-9])}"]

    def apply(self):
        self.session.command(*self._clock_lines(), *self._trim_lines(), *self._byte_lines(), *self._strobe_lines())

    def set(self, **changes):
        for name, value in changes.items():
            if not hasattr(self, name):
                raise AttributeError(name)
            setattr(self, name, value)
        self.apply()

    def start_filter(self, mp, mn, fp, fn):
        """Filter node voltages at the start of the next run; a reset takes them in."""
        self.session.command(f"alterparam mp_start={mp:.9g}", f"alterparam mn_start={mn:.9g}",
                             f"alterparam fp_start={fp:.9g}", f"alterparam fn_start={fn:.9g}", "reset")
        self.apply()

    def tran(self, stop, vectors, tmax=20e-12):
        self.runs += 1
        name = f"run{self.runs}.dat"
        # only the written vectors are saved, which took 4 to 10 % off a run
        self.session.command("delete all", f"save {' '.join(vectors)}", f"tran 1p {ps(stop)} 0 {ps(tmax)}",
                             "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
                             f"wrdata {name} {' '.join(vectors)}", "destroy all")
        return spiceio.read_wrdata(self.work / name)

    # characterisation

    def trim_sweep(self, codes=BASIS_CODES + CHECK_CODES):
        """Delay of every phase buffer at each code, one code a cycle in one run, data path idle.

        A buffer takes the code of cycle m just before its fall in cycle m - 1, so that fall and the
        rise of cycle m belong to the code. The first two cycles only settle the buffers and the
        retiming mux around them."""
        schedule = (codes[0],) * 2 + tuple(codes)
        self.set(bits=None, strobe=None, clocks=True, skew=(0.0,) * PHASES, schedule=schedule)
        stop = self.timing.ph0_first + (len(schedule) - 1) * CYCLE + (PHASES - 1) * UI + 0.6e-9
        vectors = [f"v({node}{k})" for node in ("p", "pb") for k in range(PHASES)] + ["v(c250)", "v(c250b)"]
        data = self.tran(stop, vectors, tmax=FINE_STEP)
        self.set(schedule=None)
        t = data["time"]

        delays = [dict() for _ in range(PHASES)]
        edges = {}
        for cycle, code in enumerate(schedule[2:], start=2):
            rise = np.zeros(PHASES)
            fall = np.zeros(PHASES)
            skew = 0.0
            for k in range(PHASES):
                pin_rise = self.timing.ph0_first + k * UI + cycle * CYCLE
                pin_fall = pin_rise - CYCLE / 2
                rise[k] = edge_after(t, data[f"v(p{k})"], self.half, pin_rise, rising=True) - pin_rise
                fall[k] = edge_after(t, data[f"v(p{k})"], self.half, pin_fall, rising=False) - pin_fall + CYCLE / 2
                complement_fall = edge_after(t, data[f"v(pb{k})"], self.half, pin_rise, rising=False) - pin_rise
                complement_rise = edge_after(t, data[f"v(pb{k})"], self.half, pin_fall,
                                             rising=True) - pin_fall + CYCLE / 2
                skew = max(skew, abs(complement_fall - rise[k]), abs(complement_rise - fall[k]))
                delays[k][code] = rise[k] * 1e12
            edges[code] = BufferEdges(rise, fall, skew, math.nan, math.nan, math.nan)

        # the clk250 buffer stays at code 32 and is read at its second rise and the fall after
        pin = self.timing.clk250_first + 2 * CYCLE
        c_rise = edge_after(t, data["v(c250)"], self.half, pin, rising=True)
        c_fall = edge_after(t, data["v(c250)"], self.half, pin + CYCLE, rising=False)
        cb_fall = edge_after(t, data["v(c250b)"], self.half, pin, rising=False)
        cb_rise = edge_after(t, data["v(c250b)"], self.half, pin + CYCLE, rising=True)
        reference = edges[REFERENCE_CODE]
        reference.clk250_rise = c_rise - pin
        reference.clk250_fall = c_fall - pin - CYCLE
        reference.clk250_skew = max(abs(cb_fall - c_rise), abs(cb_rise - c_fall))
        self.clk250_delay = reference.clk250_rise
        return delays, edges

    def comparator_threshold(self, span=OFFSET_SPAN, steps=OFFSET_STEPS):
        """Input difference at which the comparator turns, by bisection on its filter voltages."""
        self.set(bits=None, clocks=False, strobe=0.5e-9)
        common = self.half

        def decision(difference):
            self.start_filter(common + difference / 2, common - difference / 2,
                              common + difference / 2, common - difference / 2)
            data = self.tran(DECISION_TIME, ["v(cmp_out)"])
            return bool(data["v(cmp_out)"][-1] > self.half)

        # a comparator that never turns inside the span leaves one end of the interval where it began
        low, high = -span, span
        for _ in range(steps):
            middle = (low + high) / 2
            if decision(middle):
                high = middle
            else:
                low = middle
        if low == -span or high == span:
            raise BenchError(f"comparator does not turn between {-span * 1e3:.0f} and {span * 1e3:.0f} mV")
        self.set(strobe=None, clocks=True)
        return (low + high) / 2

    def filter_ripple(self, pattern):
        """Differential ripple (peak-to-peak) at the comparator inputs while a pattern repeats."""
        common = self.half
        self.start_filter(common, common, common, common)
        # read from window_start on, the ripple was within 0.5 % of a read that began 4 ns later
        stop = self.timing.window_start + 2.5 * CYCLE
        self.set(bits=pattern_bits(pattern, int(stop / UI) + 24), clocks=True, strobe=None)
        data = self.tran(stop, ["v(xphd.fp)", "v(xphd.fn)"])
        differential = data["v(xphd.fp)"] - data["v(xphd.fn)"]
        return ripple(data["time"], differential, self.timing.window_start, stop, CYCLE)

    def serial(self, bits, count, extra_vectors=(), tmax=SERIAL_STEP):
        """A PRBS7 run at the present trims and skew, decoded at the dp and dn crossing."""
        self.set(bits=bits, strobe=None, clocks=True)
        stop = self.timing.stop(count)
        vectors = ["v(dp)", "v(dn)", *extra_vectors]
        data = self.tran(stop, vectors, tmax=tmax)
        result = decode(data["time"], data["v(dp)"] - data["v(dn)"], bits, self.timing.window_start, count)
        return result, data

    def lane_delays(self, count=PRBS7_PERIOD):
        """Buffered phase rises and each lane's delay to the dp and dn crossing, at trim 32 with no
        skew, over one PRBS7 period.

        The delays of single crossings spread by some 20 ps with the bits before them, so a window
        shorter than the period that the bench verifies over gives lane edges of its own."""
        bits = prbs7(self.timing.bits_for(count))
        self.set(trims=(REFERENCE_CODE,) * PHASES, skew=(0.0,) * PHASES)
        result, data = self.serial(bits, count, extra_vectors=[f"v(p{k})" for k in range(PHASES)])
        t = data["time"]
        rises = []
        buffered = np.zeros(PHASES)
        for k in range(PHASES):
            times, directions = crossings(t, data[f"v(p{k})"], self.half)
            rises.append(times[(directions == 1) & (times > self.timing.window_start - CYCLE)])
            # each rise against its own pin edge, the buffer delay being under one cycle
            buffered[k] = float(np.mean((rises[k] - self.timing.ph0_first - k * UI) % CYCLE))
        return buffered, lane_delays(result, rises), result

    def idle_rises(self):
        """Rise delay of every buffered phase from its pin edge without skew, data path idle."""
        self.set(bits=None, strobe=None, clocks=True, trims=(REFERENCE_CODE,) * PHASES)
        stop = self.timing.ph0_first + CYCLE + (PHASES - 1) * UI + 0.6e-9
        data = self.tran(stop, [f"v(p{k})" for k in range(PHASES)], tmax=FINE_STEP)
        rises = np.zeros(PHASES)
        for k in range(PHASES):
            pin = self.timing.ph0_first + k * UI + CYCLE
            rises[k] = edge_after(data["time"], data[f"v(p{k})"], self.half, pin + self.skew[k] * 1e-12 - 0.2e-9,
                                  rising=True) - pin
        return rises


def characterise(bench, skews):
    """Trim tables, comparator offset and filter ripple of one sample, and lane edges for each skew."""
    delays, edges = bench.trim_sweep()
    fitted = [trim_table(delays[k]) for k in range(PHASES)]
    tables = [table for table, _ in fitted]
    fit = max(abs(error) for _, misfit in fitted for error in misfit.values())
    threshold = bench.comparator_threshold()
    ripples = {pattern: bench.filter_ripple(pattern) for pattern in RIPPLE_PATTERNS}
    buffered, lane_delay, serial = bench.lane_delays()

    # each case moves the buffered rises by what the buffers make of its skew, read with the data
    # path idle against the same run without skew
    moved = {}
    skewed = [tuple(skew) for skew in skews if any(skew)]
    if skewed:
        bench.set(skew=(0.0,) * PHASES)
        still = bench.idle_rises()
        for skew in skewed:
            bench.set(skew=skew)
            moved[skew] = bench.idle_rises() - still
    lanes = {}
    for skew in skews:
        rises = buffered + moved.get(tuple(skew), np.zeros(PHASES)) + np.arange(PHASES) * UI
        lanes[tuple(skew)] = (rises + lane_delay - np.mean(lane_delay)) * 1e12
    bench.set(skew=(0.0,) * PHASES)
    return Characterisation(delays, edges, tables, fit, threshold, ripples, lanes, lane_delay * 1e12, serial)


@dataclass
class Characterisation:
    delays: list
    edges: dict
    tables: list
    fit_error_ps: float
    threshold_v: float
    ripples_v: dict
    lanes: dict
    lane_delay_ps: np.ndarray
    untrimmed: SerialResult

    def model(self, skew, vdd):
        return PhaseModel(
            edges_ps=tuple(float(edge) for edge in self.lanes[tuple(skew)]),
            trim_delay_ps=tuple(tuple(float(delay) for delay in table) for table in self.tables),
            # decisions go to 1 above the threshold, so the offset that the model adds is its negative
            offset_v=-self.threshold_v,
            ripple_v=max(self.ripples_v.values()) / 2,
            vdd=vdd,
        )


def characterise_phase(header, netlist, workdir, vdd, skew_ps=(0, 0, 0, 0)):
    """A phase model of one corner and sample from transistor runs, for a given skew at the pins (ps)."""
    skew = tuple(float(value) for value in skew_ps)
    if len(skew) != PHASES:
        raise ValueError(f"skew_ps must hold four skews, not {skew_ps!r}")
    bench = PhaseBench(workdir, header, netlist, vdd)
    try:
        found = characterise(bench, [skew])
    finally:
        bench.close()
    return found.model(skew, float(vdd))


EXTREME_TRIMS = (REFERENCE_CODE, 63, 0, REFERENCE_CODE)
EXTREME_BITS = 64


@dataclass
class CaseResult:
    name: str
    skew: tuple
    trims: tuple
    done: bool
    fail: bool
    cycles: int
    before: np.ndarray
    serial: SerialResult

    @property
    def lane_ui_ps(self):
        return [float(np.mean(self.serial.intervals[self.serial.interval_lanes == k])) * 1e12 for k in range(PHASES)]


def run_cases(bench, calibrate_all, settle=10, count=4, bits=PRBS7_PERIOD):
    """Characterise, calibrate every case on its model with the logic's own loop in one logic run, and
    verify each."""
    found = characterise(bench, [skew for _, skew in CASES])

    sent = prbs7(bench.timing.bits_for(bits))
    bench.set(trims=EXTREME_TRIMS, skew=(0.0,) * PHASES)
    extremes, data = bench.serial(sent, EXTREME_BITS,
                                  extra_vectors=["v(c250)", *[f"v(p{k})" for k in range(4)],
                                                 *[f"v(q{k})" for k in range(4)]])
    t = data["time"]
    c250_times, _ = crossings(t, data["v(c250)"], bench.half)
    # lane 3 closes up to about 2.1 ns after its clk250 edge
    c250_times = c250_times[(c250_times > bench.timing.window_start) & (c250_times < t[-1] - 2.5e-9)]
    timing = slacks(data, bench.half, c250_times)

    models = [found.model(skew, bench.vdd) for _, skew in CASES]
    calibrations = calibrate_all(models, settle=settle, count=count, workdir=bench.work / "calibration")
    if len(calibrations) != len(CASES):
        raise BenchError(f"{len(calibrations)} calibrations for {len(CASES)} cases")
    results = []
    for (name, skew), model, calibration in zip(CASES, models, calibrations):
        trims = tuple(int(code) for code in calibration.trims)
        bench.set(skew=skew, trims=trims)
        serial, _ = bench.serial(sent, bits)
        results.append(CaseResult(name, skew, trims, bool(calibration.done), bool(calibration.fail),
                                  int(calibration.cycles), np.asarray(model.ui_ps((REFERENCE_CODE,) * PHASES)),
                                  serial))
    return found, extremes, timing, results


def figures(found, extremes, timing, results):
    """Every printed figure of the bench, in order, as (name, value)."""
    out = []
    for case in results:
        out.append((f"ui_error_{case.name}_ps", case.serial.ui_error * 1e12))
        out.append((f"spacing_error_{case.name}_ps", case.serial.spacing_error * 1e12))
        out.append((f"serial_errors_{case.name}", case.serial.errors))
    out.append(("ui_error_ps", max(case.serial.ui_error for case in results) * 1e12))
    out.append(("spacing_error_ps", max(case.serial.spacing_error for case in results) * 1e12))
    out.append(("duty_distortion_ps", max((case.serial.duty_distortion for case in results), key=abs) * 1e12))
    out.append(("ui_error_untrimmed_ps", found.untrimmed.ui_error * 1e12))
    out.append(("spacing_error_untrimmed_ps", found.untrimmed.spacing_error * 1e12))
    out.append(("serial_errors_untrimmed", found.untrimmed.errors))
    out.append(("serial_errors_trim_extremes", extremes.errors))
    out.append(("serial_errors", sum(case.serial.errors for case in results) + extremes.errors
                + found.untrimmed.errors))
    out.append(("serial_bits", sum(case.serial.bits for case in results) + extremes.bits + found.untrimmed.bits))
    out.append(("calibration_failures", sum(int(case.fail or not case.done) for case in results)))

    out.append(("offset_mv", -found.threshold_v * 1e3))
    out.append(("ripple_mv", max(found.ripples_v.values()) * 1e3))
    for pattern, value in found.ripples_v.items():
        out.append((f"ripple_{pattern}_uv", value * 1e6))

    steps = [step_range(table) for table in found.tables]
    out.append(("trim_step_min_ps", min(low for low, _ in steps)))
    out.append(("trim_step_max_ps", max(high for _, high in steps)))
    out.append(("trim_reach_below_ps", min(-table[0] for table in found.tables)))
    out.append(("trim_reach_above_ps", min(table[-1] for table in found.tables)))
    out.append(("trim_fit_error_ps", found.fit_error_ps))

    edges = found.edges
    reference = edges[REFERENCE_CODE]
    out.append(("clkbuf_delay_ps", float(np.mean([found.delays[k][REFERENCE_CODE] for k in range(PHASES)]))))
    out.append(("phase_skew_ps", max(found_edges.skew for found_edges in edges.values()) * 1e12))
    duty = max(float(np.max(np.abs((e.fall - e.rise) - CYCLE / 2))) for e in edges.values())
    out.append(("phase_duty_error_pct", duty / CYCLE * 100))
    out.append(("clk250_duty_error_ps", abs(reference.clk250_fall - reference.clk250_rise) * 1e12))
    out.append(("clk250_skew_ps", reference.clk250_skew * 1e12))
    out.append(("clk250_delay_ps", reference.clk250_rise * 1e12))

    first, last, setup, hold = timing
    out.append(("mux84_delay_min_ps", first * 1e12))
    out.append(("mux84_delay_max_ps", last * 1e12))
    out.append(("setup_slack_ps", setup * 1e12))
    out.append(("hold_slack_ps", hold * 1e12))
    return out
