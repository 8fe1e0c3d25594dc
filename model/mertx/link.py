"""Link model: the driver as a Norton source from transistor runs, the far end by an ABCD chain."""

import json
import resource
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np

from mertx import channel, floorplan, measure, spiceio, stateye
from mertx.lane import UI, Codes, pad_diode_series_off
from mertx.prbs import prbs7

FORMAT = "mertx-driver-model"
VERSION = 1

SWING_CODES = 8
CURRENT_CODES = 4
DURATION_CODES = 8
SUPPLIES = ("drv", "cm", "bias", "ref", "pre", "pg")
SUPPLY_BLOCKS = {
    "drv": "driver and pads", "cm": "common-mode amplifier", "bias": "bias", "ref": "reference current",
    "pre": "pre-driver", "pg": "pulse generator",
}
SWITCHING_SUPPLIES = ("drv", "cm", "pre", "pg")

# characterisation bench
LOAD_OHM = 100.0
REFERENCE_CURRENT = 100e-6
VCMREF = 0.9
DATA_EDGE = 100e-12
RISE_AT = 0.8e-9
FALL_AT = 3.0e-9
LEAD = 0.4e-9
WINDOW = 2.2e-9
QUIET = 0.3e-9
# 20 ps past the end of the falling window
STOP = 4.82e-9
MAX_STEP = 5e-12
AC_POINTS_PER_DECADE = 20

# transients start 50 ps before the data edge, because the pads hold their operating point until
# then. By 50 ps the steps have grown to the 5 ps ceiling, so every step from the edge on falls where
# it did in a run from 0, and the record before TRAN_START is the first sample
TRAN_START = RISE_AT - 50e-12

# trapezoidal with abstol and chgtol relaxed, because gear, as in the lane, fell into a cycle of
# rejected 0.4 ps steps (pe_dur 4 at tt and the first transient at ss each ran for minutes). With the
# pad diodes' series resistance zeroed, every model eye at ss is within 0.1 mV of a 1 ps run at
# default tolerances
SOLVER_OPTIONS = ".options klu method=trap rshunt=1e9 abstol=1e-10 chgtol=1e-13"
AC_BAND = (1e6, 1e11)

# operating points go straight to gmin stepping, in steps of 3, because at ff every one failed the
# direct attempt and then took 500 to 800 iterations at the default factor of 10. The points found
# are the same to the printed digit at tt, ss and ff
OPERATING_POINT_OPTIONS = ".options noopiter gminfactor=3"

# link
TIME_STEP = 1e-12
RECORD = 1 << 17
FAR_END_OHM = 100.0
FAR_END_FARAD = 200e-15
BAND_EDGE = (30e9, 50e9)
TRANSITION_DENSITY = 0.5
PRBS7_PERIOD = 127
EYE_PHASE_STEP = 2e-12


class LinkError(RuntimeError):
    pass


class Margin(NamedTuple):
    """Statistical eye at the far end, with the noise, jitter and error ratio it was taken at."""

    height_mv: float
    width_ui: float
    ber: float = stateye.BER
    noise_mv: float = stateye.NOISE_RMS * 1e3
    jitter_ps: float = stateye.JITTER_RMS * 1e12

    def __str__(self):
        return (f"{self.height_mv:.1f} mV, {self.width_ui:.3f} UI at BER {self.ber:g} "
                f"with {self.noise_mv:g} mV rms noise and {self.jitter_ps:g} ps rms jitter")


def _reference():
    codes = Codes()
    return {"swing": codes.swing, "pe_i": codes.pe_i, "pe_dur": codes.pe_dur}


def _bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# characterisation deck

def data_input(events, rail):
    """y from a source with real edges, through a latch output and two series gates as the mux leaves
    it. Events are (time, level of y); the source is the complement, since the latch inverts."""
    points = [f"0 {rail}"]
    level = 0
    for time, new in events:
        if new == level:
            continue
        points.append(f"{time * 1e9:.4f}n {'0' if level else rail}")
        points.append(f"{(time + DATA_EDGE) * 1e9:.4f}n {rail if level else '0'}")
        level = new
    return [
        "* data through a latch output and two series gates, as the mux leaves it",
        f"vdin din 0 pwl({' '.join(points)})",
        "rdin din dq 200",
        # pmos sized for equal rise and fall at y (9 ps apart at tt), so that the edges carry only the
        # blocks' own asymmetry; with the pmos at twice the nmos y rose 51 ps late
        "xlin dl dq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xlip dl dq vdd_data vdd_data sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58",
        "xg1n dl vdd_data dm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xg1p dl 0 dm vdd_data sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xg2n dm vdd_data y 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xg2p dm 0 y vdd_data sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xoffn y 0 off 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "xoffp y vdd_data off vdd_data sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "voff off 0 0.9",
        "",
    ]


CODE_PINS = ("s0", "s1", "s2", "i0", "i1", "d0", "d1", "d2", "pe_en")

BLOCK_INSTANCES = [
    "xpre y dp dn vdd_pre 0 tx_predrv",
    "xpg dp dn d0 d1 d2 pe_en pe_p pe_n pe_pb pe_nb vdd_pg 0 tx_pulsegen",
    "xdrv dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 drv_en vbn vcmfb padp padn vctr vdd_drv 0 tx_driver",
    "xcm vctr vcmref vbn bias_en vcmfb vdd_cm 0 tx_cmfb",
    "xbias iref bias_en vbn vdd_bias 0 tx_bias",
    "xpadp padp vdd_drv 0 tx_pad",
    "xpadn padn vdd_drv 0 tx_pad",
]

# deck node of each net between the blocks above
WIRED = {"y": "y", "dp": "dp", "dn": "dn", "pe_p": "pe_p", "pe_n": "pe_n", "pe_pb": "pe_pb", "pe_nb": "pe_nb",
         "vbn": "vbn", "vcmfb": "vcmfb", "vctr": "vctr", "outp": "padp", "outn": "padn"}


def block_lines():
    plan = floorplan.load()
    lines = BLOCK_INSTANCES + ["", "* wires between blocks, from the floorplan"]
    lines += [f"cw_{net} {node} 0 {plan.capacitance(net) * 1e15:.2f}f" for net, node in WIRED.items()]
    return lines


def supplies_and_references():
    lines = ["* one supply for each block, so that each current can be read"]
    lines += [f"v{supply} vdd_{supply} 0 {{vdd}}" for supply in SUPPLIES]
    lines += [
        "vdata vdd_data 0 {vdd}",
        "",
        "* drv_en and bias_en, high once the sequencer is ready",
        "vdrv_en drv_en 0 {vdd}",
        "vbias_en bias_en 0 {vdd}",
        "",
        "* references",
        f"iiref vdd_ref iref {REFERENCE_CURRENT * 1e6:g}u",
        "riref vdd_ref iref 1meg",
        f"vvcmref vcmref_src 0 {VCMREF:g}",
        "rvcmref vcmref_src vcmref 10k",
        "",
    ]
    return lines


def characterisation_deck(header, netlist, vdd, reference):
    """One ngspice session: operating points of every swing code, the AC output impedance, and
    transients with the pulse off, at every pe_dur and at every pe_i. The transients at the pe_i codes
    also give those codes' operating points, their first samples."""
    rail = f"{vdd:.6g}"
    lines = ["mertx link model, driver characterisation", f".include {header}", f".include {netlist}", ""]
    lines += supplies_and_references()

    # y rises at RISE_AT and falls at FALL_AT on the record's time base
    lines += data_input([(RISE_AT - TRAN_START, 1), (FALL_AT - TRAN_START, 0)], rail)
    lines.append("* codes, set by the control section")
    lines += [f"v{pin} {pin} 0 0" for pin in CODE_PINS]
    lines += [""] + block_lines() + [
        "",
        "* the trace's own impedance as load, and the test current of the ac run",
        f"rload padp padn {LOAD_OHM:g}",
        "iacp 0 padp dc 0 ac 1",
        "iacn padn 0 dc 0 ac 1",
        "",
        # 5 ps step ceiling, because at the lane's 20 ps the pad edges came about 5 ps early
        SOLVER_OPTIONS,
        OPERATING_POINT_OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *pad_diode_series_off(),
        "save v(padp) v(padn) " + " ".join(f"i(v{supply})" for supply in SUPPLIES),
        "",
    ]

    def set_code(pins, value):
        block = []
        for bit, pin in enumerate(pins):
            digit = f"floor(({value}) / {2 ** bit}) - 2 * floor(({value}) / {2 ** (bit + 1)})"
            block += [f"let level = {rail} * ({digit})", f"alter v{pin} dc = $&level"]
        return block

    def indent(block, depth):
        return ["  " * depth + line for line in block]

    swing_pins, current_pins, duration_pins = ("s0", "s1", "s2"), ("i0", "i1"), ("d0", "d1", "d2")
    readings = ["let vd = v(padp) - v(padn)"] + [f"let i_{supply} = -i(v{supply})" for supply in SUPPLIES]
    names = ["vd"] + [f"i_{supply}" for supply in SUPPLIES]
    op_line = ['echo "op $&swing $&pe_i ' + " ".join(f"$&{name}" for name in names) + '"']

    lines += ["* operating points of every swing code"]
    lines += ["alter vpe_en dc = " + rail] + set_code(duration_pins, reference["pe_dur"])
    lines += [f"let pe_i = {reference['pe_i']}"] + set_code(current_pins, "pe_i")
    lines += ["let swing = 0", "while swing < 8"]
    lines += indent(set_code(swing_pins, "swing") + ["op"] + readings + op_line + ["destroy all"], 1)
    lines += ["  let swing = swing + 1", "end", ""]

    lines.append("* output impedance at the reference codes")
    lines += [f"let swing = {reference['swing']}"] + set_code(swing_pins, "swing")
    lines += set_code(current_pins, reference["pe_i"])
    lines += [
        f"ac dec {AC_POINTS_PER_DECADE} {AC_BAND[0]:g} {AC_BAND[1]:g}",
        "let z_real = real(v(padp) - v(padn))",
        "let z_imag = imag(v(padp) - v(padn))",
        "wrdata impedance z_real z_imag",
        "destroy all",
        "",
    ]

    tran = [f"tran 1p {(STOP - TRAN_START) * 1e9:.4g}n 0 {MAX_STEP * 1e12:g}p"] + readings
    saved = "vd " + " ".join(f"i_{supply}" for supply in SWITCHING_SUPPLIES)

    lines += ["* transients with the pulse off", "alter vpe_en dc = 0"]
    lines += tran + [f"wrdata off {saved}", "destroy all", ""]
    lines += ["* every pulse duration at the reference current", "alter vpe_en dc = " + rail]
    lines += ["let pe_dur = 0", "while pe_dur < 8"]
    lines += indent(set_code(duration_pins, "pe_dur") + tran, 1)
    lines += indent([f"wrdata duration$&pe_dur {saved}", "destroy all", "let pe_dur = pe_dur + 1"], 1)
    lines += ["end", "", "* every pulse current at the reference duration, and its operating point"]
    lines += set_code(duration_pins, reference["pe_dur"])
    lines += ["let pe_i = 0", "while pe_i < 4", f"  if pe_i <> {reference['pe_i']}"]
    lines += indent(set_code(current_pins, "pe_i") + tran + [f"wrdata current$&pe_i {saved}"], 2)
    lines += indent([f"let {name} = {name}[0]" for name in names] + op_line + ["destroy all"], 2)
    lines += ["  end", "  let pe_i = pe_i + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(work, deck_name, log_name):
    """Run one deck in batch mode and fail on any error that ngspice reports."""
    work = Path(work)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log_name, deck_name], cwd=work,
            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
        )
    except FileNotFoundError as error:
        raise LinkError("ngspice is not on PATH") from error
    log_path = work / log_name
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0:
        raise LinkError(f"ngspice exited {result.returncode}; see {log_path}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise LinkError(f"ngspice: {line.strip()}")
    return log


# reading the runs

def operating_points(log, reference):
    """{(swing, pe_i): (vd, {supply: mA})} from the op lines of the log, for every swing code at the
    reference pe_i and every pe_i code at the reference swing."""
    points = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "op":
            continue
        if len(words) != 4 + len(SUPPLIES):
            raise LinkError(f"operating point line not understood: {line.strip()!r}")
        try:
            swing, current = int(float(words[1])), int(float(words[2]))
            numbers = [float(word) for word in words[3:]]
        except ValueError as error:
            raise LinkError(f"operating point line not understood: {line.strip()!r}") from error
        if not all(np.isfinite(numbers)):
            raise LinkError(f"operating point holds NaN: {line.strip()!r}")
        points[(swing, current)] = (numbers[0], {s: 1e3 * v for s, v in zip(SUPPLIES, numbers[1:])})
    wanted = {(s, reference["pe_i"]) for s in range(SWING_CODES)}
    wanted |= {(reference["swing"], i) for i in range(CURRENT_CODES)}
    missing = sorted(wanted - set(points))
    if missing:
        raise LinkError(f"no operating point for swing and pe_i codes {missing}")
    return points


def static_grid(points, reference, supply):
    """Static current of every swing and pe_i pair: the main and pulse tails add, so
    I(s, i) = I(s, i_ref) + I(s_ref, i) - I(s_ref, i_ref)."""
    swing, current = reference["swing"], reference["pe_i"]
    base = points[(swing, current)][1][supply]
    return [[points[(s, current)][1][supply] + points[(swing, i)][1][supply] - base
             for i in range(CURRENT_CODES)] for s in range(SWING_CODES)]


def read_impedance(path):
    """Frequency and (real, imaginary) pairs from the ac run's wrdata file."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise LinkError(f"{path}: cannot be read ({error})") from error
    if not lines or lines[0] != ["frequency", "z_real", "z_imag"]:
        raise LinkError(f"{path}: header is not frequency z_real z_imag")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise LinkError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise LinkError(f"{path}: needs rows of three finite numbers")
    return table[:, 0].tolist(), table[:, 1:].tolist()


def uniform(data, name):
    """A transient on the record's TIME_STEP grid, held at its first sample before TRAN_START."""
    time = np.arange(0.0, STOP, TIME_STEP)
    run_time = np.asarray(data["time"]) + TRAN_START
    if run_time[-1] < STOP - 10 * TIME_STEP:
        raise LinkError(f"transient {name} stops at {run_time[-1]:.4g} s, before {STOP:g} s")
    return {key: np.interp(time, run_time, values) for key, values in data.items() if key != "time"}


def transition(vd, polarity=1.0):
    """Rising step of the pad voltage, the mean of the rising edge and the negated falling one."""
    lead = int(round(LEAD / TIME_STEP))
    length = int(round(WINDOW / TIME_STEP))
    rise = int(round(RISE_AT / TIME_STEP)) - lead
    fall = int(round(FALL_AT / TIME_STEP)) - lead
    rising = vd[rise:rise + length] - vd[rise]
    falling = vd[fall:fall + length] - vd[fall]
    return polarity * 0.5 * (rising - falling)


def charge_per_transition(current):
    """Supply charge above the quiet level, per transition, in pC."""
    quiet = int(round(QUIET / TIME_STEP))
    length = int(round(WINDOW / TIME_STEP))
    charges = []
    for at in (RISE_AT, FALL_AT):
        start = int(round((at - LEAD) / TIME_STEP))
        window = current[start:start + length]
        charges.append(np.sum(window - window[:quiet].mean()) * TIME_STEP)
    return 1e12 * float(np.mean(charges))


@dataclass
class DriverModel:
    """Norton driver from transistor runs at one corner.

    The pad voltage at the characterisation load R is v_d = i_N * Z, Z = Z_out || R, so the Norton
    current is i_N = v_d / Z. Transitions are on a TIME_STEP grid, starting LEAD before the data edge."""

    vdd: float
    corner: str
    reference: dict
    frequency: list
    impedance: list
    swing_levels: list
    static_ma: dict
    main: list
    pulses: list
    pulse_areas: list
    charges_pc: dict
    polarity: float = 1.0
    load_ohm: float = LOAD_OHM
    time_step: float = TIME_STEP
    cpu_seconds: float = 0.0

    def __post_init__(self):
        _validate(self)

    def admittance(self, frequency):
        """Y = 1/Z at the pads with the characterisation load, G and C interpolated in log f."""
        f = np.asarray(frequency, dtype=float)
        measured = np.asarray(self.frequency)
        z = np.array([complex(re, im) for re, im in self.impedance])
        y = 1.0 / z
        conductance = y.real
        capacitance = y.imag / (2 * np.pi * measured)
        position = np.log(np.clip(f, measured[0], measured[-1]))
        g = np.interp(position, np.log(measured), conductance)
        c = np.interp(position, np.log(measured), capacitance)
        return g + 2j * np.pi * f * c

    def output_impedance(self, frequency):
        return 1.0 / (self.admittance(frequency) - 1.0 / self.load_ohm)

    def norton_ma(self, swing):
        """Settled differential Norton current of a swing code."""
        return 1e3 * self.swing_levels[swing] * float(self.admittance([0.0])[0].real)

    def swing_scale(self, swing):
        """Main step of a swing code against the reference one, from their operating points."""
        return self.swing_levels[swing] / self.swing_levels[self.reference["swing"]]

    def pulse_strength(self, pe_i):
        """Pulse of a pe_i code against the reference one, by the areas of their pulses."""
        return self.pulse_areas[pe_i] / self.pulse_areas[self.reference["pe_i"]]

    def transition_charge_pc(self, supply, codes):
        """Charge of one supply per transition: the pulse part scales with the pe_i charge."""
        charges = self.charges_pc[supply]
        off = charges["off"]
        if not codes.pe_en:
            return off
        extra = charges["duration"][codes.pe_dur] - off
        reference = charges["current"][self.reference["pe_i"]] - off
        current = charges["current"][codes.pe_i] - off
        if abs(reference) < 1e-6:
            return off + extra + current - reference
        return off + extra * current / reference

    def supply_split_ma(self, codes):
        """Average current of each supply at a transition density of 0.5: its static current plus its
        charge per transition times 0.5 / T."""
        codes.check()
        rate_per_ns = TRANSITION_DENSITY / (UI * 1e9)
        split = {}
        for supply in SUPPLIES:
            split[supply] = self.static_ma[supply][codes.swing][codes.pe_i]
            if supply in SWITCHING_SUPPLIES:
                split[supply] += self.transition_charge_pc(supply, codes) * rate_per_ns
        return split

    def supply_current_ma(self, codes):
        return sum(self.supply_split_ma(codes).values())

    def save(self, path):
        payload = {"format": FORMAT, "version": VERSION}
        payload.update({name: getattr(self, name) for name in self.__dataclass_fields__})
        Path(path).write_text(json.dumps(payload))

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            payload = json.loads(path.read_text())
        except FileNotFoundError as error:
            raise LinkError(f"{path}: no driver model") from error
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise LinkError(f"{path}: not a driver model ({error})") from error
        if not isinstance(payload, dict) or payload.get("format") != FORMAT:
            raise LinkError(f"{path}: not a driver model")
        if payload.get("version") != VERSION:
            raise LinkError(f"{path}: driver model version {payload.get('version')!r}, expected {VERSION}")
        names = set(cls.__dataclass_fields__)
        given = set(payload) - {"format", "version"}
        if given != names:
            raise LinkError(f"{path}: fields {sorted(names - given)} missing, {sorted(given - names)} unknown")
        try:
            return cls(**{name: payload[name] for name in names})
        except (TypeError, ValueError, KeyError, IndexError) as error:
            raise LinkError(f"{path}: driver model does not hold together ({error})") from error


def _finite_list(value, name, length=None, positive=False):
    array = np.asarray(value, dtype=float)
    if array.ndim != 1 or (length is not None and array.size != length) or array.size == 0:
        raise LinkError(f"{name} must be a list of {length or 'some'} numbers")
    if not np.all(np.isfinite(array)):
        raise LinkError(f"{name} holds NaN or infinity")
    if positive and np.any(array <= 0):
        raise LinkError(f"{name} must be positive")
    return array


def _validate(model):
    if not np.isfinite(model.vdd) or model.vdd <= 0:
        raise LinkError(f"vdd must be positive, not {model.vdd!r}")
    for name, count in (("swing", SWING_CODES), ("pe_i", CURRENT_CODES), ("pe_dur", DURATION_CODES)):
        value = model.reference.get(name)
        if not isinstance(value, int) or not 0 <= value < count:
            raise LinkError(f"reference {name} must be a code below {count}, not {value!r}")
    frequency = _finite_list(model.frequency, "frequency", positive=True)
    if np.any(np.diff(frequency) <= 0):
        raise LinkError("frequency must rise")
    impedance = np.asarray(model.impedance, dtype=float)
    if impedance.shape != (frequency.size, 2) or not np.all(np.isfinite(impedance)):
        raise LinkError("impedance must hold a finite (real, imaginary) pair for every frequency")
    if np.any(impedance[:, 0] <= 0):
        raise LinkError("impedance must have a positive real part")
    _finite_list(model.swing_levels, "swing_levels", SWING_CODES, positive=True)
    main = _finite_list(model.main, "main")
    if main[-1] <= 0:
        raise LinkError("main transition settles at no positive level")
    if len(model.pulses) != DURATION_CODES:
        raise LinkError(f"pulses must hold {DURATION_CODES} waveforms")
    for code, pulse in enumerate(model.pulses):
        _finite_list(pulse, f"pulse {code}", main.size)
    _finite_list(model.pulse_areas, "pulse_areas", CURRENT_CODES)
    if model.pulse_areas[model.reference["pe_i"]] == 0:
        raise LinkError("the reference pulse has no area")
    for supply in SUPPLIES:
        grid = np.asarray(model.static_ma.get(supply), dtype=float)
        if grid.shape != (SWING_CODES, CURRENT_CODES) or not np.all(np.isfinite(grid)):
            raise LinkError(f"static current of {supply} must be a finite {SWING_CODES} by {CURRENT_CODES} grid")
    for supply in SWITCHING_SUPPLIES:
        charges = model.charges_pc.get(supply)
        if not isinstance(charges, dict):
            raise LinkError(f"no transition charges for {supply}")
        _finite_list([charges.get("off")], f"{supply} charge with the pulse off")
        _finite_list(charges.get("duration"), f"{supply} charge per duration", DURATION_CODES)
        _finite_list(charges.get("current"), f"{supply} charge per current", CURRENT_CODES)
    if not np.isfinite(model.load_ohm) or model.load_ohm <= 0:
        raise LinkError("load_ohm must be positive")
    if model.polarity not in (1.0, -1.0):
        raise LinkError(f"polarity must be 1 or -1, not {model.polarity!r}")
    if model.time_step != TIME_STEP:
        raise LinkError(f"time_step must be {TIME_STEP:g} s, not {model.time_step!r}")


def characterise_driver(header, netlist, workdir, vdd, corner=""):
    """Transistor runs of pre-driver, pulse generator, driver, amplifier, bias and pads at the corner."""
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    reference = _reference()
    (work / "driver.sp").write_text(characterisation_deck(header, netlist, vdd, reference))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_ngspice(work, "driver.sp", "driver.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return read_driver(work, log, vdd, corner, reference, cpu)


def read_driver(work, log, vdd, corner, reference, cpu=0.0):
    """The driver model from the log and wrdata files of a characterisation run."""
    work = Path(work)
    points = operating_points(log, reference)
    swing_levels = [abs(points[(s, reference["pe_i"])][0]) for s in range(SWING_CODES)]
    static_ma = {supply: static_grid(points, reference, supply) for supply in SUPPLIES}

    frequency, impedance = read_impedance(work / "impedance")

    def run(name):
        try:
            data = spiceio.read_wrdata(work / name)
        except measure.MeasureError as error:
            raise LinkError(str(error)) from error
        return uniform(data, name)

    off = run("off")
    vd_off = off["vd"]
    polarity = 1.0 if transition(vd_off)[-1] > 0 else -1.0
    main = transition(vd_off, polarity)

    durations = [run(f"duration{code}") for code in range(DURATION_CODES)]
    pulses = [transition(r["vd"], polarity) - main for r in durations]
    currents = {}
    for code in range(CURRENT_CODES):
        currents[code] = durations[reference["pe_dur"]] if code == reference["pe_i"] else run(f"current{code}")
    pulse_areas = [float(np.sum(transition(currents[i]["vd"], polarity) - main) * TIME_STEP)
                   for i in range(CURRENT_CODES)]

    charges_pc = {}
    for supply in SWITCHING_SUPPLIES:
        column = f"i_{supply}"
        charges_pc[supply] = {
            "off": charge_per_transition(off[column]),
            "duration": [charge_per_transition(r[column]) for r in durations],
            "current": [charge_per_transition(currents[i][column]) for i in range(CURRENT_CODES)],
        }

    return DriverModel(
        vdd=float(vdd), corner=corner, reference=reference, frequency=[float(f) for f in frequency],
        impedance=impedance, swing_levels=swing_levels, static_ma=static_ma, main=main.tolist(),
        pulses=[p.tolist() for p in pulses], pulse_areas=pulse_areas, charges_pc=charges_pc, polarity=polarity,
        cpu_seconds=cpu,
    )


# the far end

def differential_abcd(trace, frequency):
    """ABCD of an uncoupled pair from one side's S matrix: A and D as one side, B doubled, C halved."""
    s = trace.s_matrix(frequency)
    z0 = trace.section.z0
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    with np.errstate(all="ignore"):
        a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
        b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
        c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
        d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return a, 2 * b, c / 2, d


def far_end_transfer(driver, trace, frequency, load_ohm=FAR_END_OHM, load_farad=FAR_END_FARAD):
    """v_far / v_d, with v_far = i_N / C of [1 0; Y_out 1] [A B; C D] [1 0; Y_L 1] and i_N = v_d Y.

    Y_L is the far-end resistor across the pair and each side's capacitor, which is C/2 between them.
    The transfer is rolled off between BAND_EDGE, where the runs carry nothing."""
    f = np.asarray(frequency, dtype=float)
    y_total = driver.admittance(f)
    y_out = y_total - 1.0 / driver.load_ohm
    y_load = 1.0 / load_ohm + 2j * np.pi * f * load_farad / 2
    a, b, c, d = differential_abcd(trace, f)
    with np.errstate(all="ignore"):
        chain = y_out * (a + b * y_load) + c + d * y_load
        transfer = y_total / chain
    transfer = np.where(np.isfinite(transfer), transfer, 0.0)
    taper = np.clip((BAND_EDGE[1] - f) / (BAND_EDGE[1] - BAND_EDGE[0]), 0.0, 1.0)
    return transfer * (0.5 - 0.5 * np.cos(np.pi * taper))


def far_end_step(pad_step, transfer):
    """Far-end response to a pad step, through the derivative so that the record need not settle."""
    slope = np.zeros(RECORD)
    waveform = np.asarray(pad_step, dtype=float)
    slope[:waveform.size] = np.diff(waveform, prepend=0.0)
    return np.cumsum(np.fft.irfft(np.fft.rfft(slope) * transfer, RECORD))


def _key(codes):
    codes.check()
    return (codes.swing, codes.pe_en, codes.pe_i, codes.pe_dur)


class LinkModel:
    """Far end of one trace driven by the Norton driver, for any code with no simulation."""

    def __init__(self, driver, trace_name, load_ohm=FAR_END_OHM, load_farad=FAR_END_FARAD):
        if not isinstance(driver, DriverModel):
            raise LinkError("LinkModel needs a DriverModel")
        self.driver = driver
        self.trace = channel.trace(trace_name) if isinstance(trace_name, str) else trace_name
        self.trace_name = trace_name if isinstance(trace_name, str) else getattr(trace_name, "name", "trace")
        frequency = np.fft.rfftfreq(RECORD, TIME_STEP)
        transfer = far_end_transfer(driver, self.trace, frequency, load_ohm, load_farad)
        self.main_step = far_end_step(driver.main, transfer)
        self.pulse_steps = [far_end_step(pulse, transfer) for pulse in driver.pulses]
        self._margins = lru_cache(maxsize=1024)(self._margin)

    def far_step(self, codes):
        """Far-end rising transition s(t) of a code, main bridge and pulse superposed."""
        step = self.driver.swing_scale(codes.swing) * self.main_step
        if codes.pe_en:
            step = step + self.driver.pulse_strength(codes.pe_i) * self.pulse_steps[codes.pe_dur]
        return step

    def pulse_response(self, codes):
        """h(t) = (s(t) - s(t - T)) / 2, the far end of one bit against the others' level."""
        _key(codes)
        step = self.far_step(codes)
        shift = int(round(UI / TIME_STEP))
        delayed = np.concatenate([np.zeros(shift), step[:-shift]])
        return 0.5 * (step - delayed)

    def _margin(self, key):
        swing, pe_en, pe_i, pe_dur = key
        eye = stateye.stat_eye(self.pulse_response(Codes(swing, pe_en, pe_i, pe_dur)), TIME_STEP, UI)
        return Margin(eye.height * 1e3, eye.width_ui, eye.ber, eye.noise_rms * 1e3, eye.jitter_rms * 1e12)

    def margin(self, codes):
        """Statistical far-end eye at BER 1e-12 with 1 mV rms noise and 1 ps rms jitter."""
        return self._margins(_key(codes))

    def bit_waveform(self, codes, bits, first_edge, size, before=0):
        """v(t) = v_0 + sum_n (b_n - b_(n-1)) / 2 s(t - t_n) from a static run of `before`, with bit n
        sent from the data input at first_edge + nT."""
        step = self.far_step(codes)
        wave = np.full(size, (before - 0.5) * step[-1])
        previous = before
        for n, bit in enumerate(bits):
            if bit != previous:
                start = int(round((first_edge + n * UI - LEAD) / TIME_STEP))
                part = step[:max(0, size - start)]
                sign = 1.0 if bit else -1.0
                wave[start:start + part.size] += sign * part
                wave[start + part.size:] += sign * step[-1]
                previous = bit
        return np.arange(size) * TIME_STEP, wave

    def sequence_eye(self, codes, bits, skip, before=0):
        """Eye (mV, UI) of a finite run of `bits` from a static start, over the PRBS7_PERIOD bits
        after the first `skip`, as the lane scans a transistor run of the same bits."""
        step = self.far_step(codes)
        arrival = int(np.argmax(step >= 0.5 * step[-1])) * TIME_STEP
        size = int(np.ceil((LEAD + len(bits) * UI + arrival) / TIME_STEP)) + int(UI / TIME_STEP)
        time, wave = self.bit_waveform(codes, bits, LEAD, size, before)
        first = arrival + skip * UI
        eye = measure.eye_scan(time, wave, np.asarray(bits), UI, first, PRBS7_PERIOD, EYE_PHASE_STEP)
        return eye.eye_height * 1e3, eye.eye_width_ui

    def prbs7_waveform(self, codes, periods=3):
        """v(t) = sum_n b_n h(t - nT) for a repeating PRBS7, b_n = +-1, with the bits sent."""
        bits = prbs7(PRBS7_PERIOD)
        ui_samples = int(round(UI / TIME_STEP))
        period = PRBS7_PERIOD * ui_samples
        pulse = self.pulse_response(codes)
        folded = np.bincount(np.arange(pulse.size) % period, weights=pulse, minlength=period)
        impulses = np.zeros(period)
        impulses[::ui_samples] = 2.0 * bits - 1.0
        wave = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), period)
        time = np.arange(periods * period) * TIME_STEP
        return time, np.tile(wave, periods), np.tile(bits, periods)

    def prbs7_eye(self, codes):
        """Deterministic PRBS7 eye (height in mV, width in UI) by the lane's own eye scan."""
        time, wave, sent = self.prbs7_waveform(codes)
        first = PRBS7_PERIOD * UI
        eye = measure.eye_scan(time, wave, sent, UI, first, PRBS7_PERIOD, EYE_PHASE_STEP)
        return eye.eye_height * 1e3, eye.eye_width_ui

    def supply_current_ma(self, codes):
        return self.driver.supply_current_ma(codes)

    def energy_pj_per_bit(self, codes):
        return self.driver.vdd * self.supply_current_ma(codes) * UI * 1e9

    def sideband(self, codes, number=0):
        margin = self.margin(codes)
        return sideband_line(number, margin.height_mv, margin.width_ui)


def sideband_line(number, height_mv, width_ui):
    """MARGIN n=<request number> h=<0.1 mV> w=<0.01 UI> ck=<sum of the bytes before ' ck=' modulo
    256, two hex digits>."""
    if isinstance(number, bool) or not isinstance(number, int) or number < 0:
        raise ValueError(f"a request number is a whole number from 0, not {number!r}")
    body = f"MARGIN n={number} h={int(round(height_mv * 10))} w={int(round(width_ui * 100))}"
    return f"{body} ck={sum(body.encode('ascii')) % 256:02X}"


# transistor check of the model

CHECK_LEAD_BITS = 16
CHECK_TAIL_BITS = 8
CHECK_START = 0.4e-9
CHECK_MAX_STEP = 10e-12


def check_bits():
    return prbs7(CHECK_LEAD_BITS + PRBS7_PERIOD + CHECK_TAIL_BITS)


def check_deck(header, netlist, vdd, codes, trace_file, trace_name, data_file, polarity=1.0):
    """PRBS7 from the data input through the same blocks, pads, ladder and far-end load."""
    codes.check()
    rail = f"{vdd:.6g}"
    bits = check_bits()
    # y follows the bit, or its complement where a rising y drives the pads low
    levels = bits if polarity > 0 else 1 - bits
    events = [(CHECK_START + n * UI, int(level)) for n, level in enumerate(levels)]
    lines = [f"mertx link model, transistor PRBS7 over the {trace_name} trace", f".include {header}",
             f".include {netlist}", f".include {trace_file}", ""]
    lines += supplies_and_references() + data_input(events, rail)
    lines.append("* codes")
    values = _bits(codes.swing, 3) + _bits(codes.pe_i, 2) + _bits(codes.pe_dur, 3) + [codes.pe_en]
    lines += [f"v{pin} {pin} 0 {rail if bit else 0}" for pin, bit in zip(CODE_PINS, values)]
    lines += [""] + block_lines() + [
        "",
        "* trace and far-end load",
        f"xtrace padp padn farp farn trace_{trace_name}",
        f"rfar farp farn {FAR_END_OHM:g}",
        f"cfarp farp 0 {FAR_END_FARAD * 1e15:g}f",
        f"cfarn farn 0 {FAR_END_FARAD * 1e15:g}f",
        "",
        SOLVER_OPTIONS,
        f".tran 1p {(CHECK_START + bits.size * UI + channel.trace_delay(trace_name)) * 1e9:.4f}n 0 "
        f"{CHECK_MAX_STEP * 1e12:g}p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *pad_diode_series_off(),
        "save v(farp) v(farn)",
        "run",
        "let far = v(farp) - v(farn)",
        f"wrdata {data_file} far",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_eyes(data, model, codes, trace_name):
    """Far-end eyes (mV, UI) of the check run and of the model on the same bits from the same static
    start, each by the lane's own scan over the PRBS7 period after its first bits."""
    bits = check_bits()
    first = CHECK_START + CHECK_LEAD_BITS * UI + channel.trace_delay(trace_name)
    eye = measure.eye_scan(data["time"], data["far"], bits, UI, first, PRBS7_PERIOD, EYE_PHASE_STEP)

    # the input starts low, which is a run of ones where a rising input drives the pads low
    before = 0 if model.driver.polarity > 0 else 1
    modelled = model.sequence_eye(codes, bits, CHECK_LEAD_BITS, before)
    return (eye.eye_height * 1e3, eye.eye_width_ui, eye.bit_errors), modelled
