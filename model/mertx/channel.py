#!/usr/bin/env python3
"""FR4 trace models: exact RLGC lines and the ladders that stand for them in ngspice."""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.optimize import brentq, least_squares, minimize_scalar, nnls

LIGHT_SPEED = 299792458.0
MU0 = 4e-7 * math.pi
NYQUIST = 1e9
UNIT_INTERVAL = 500e-12

TARGET_LOSS_DB = {"long": 14.0, "short": 3.0}

# ladder shape and fit band
SECTION_LOSS_DB = 6.0
SKIN_BRANCHES = 4
DIELECTRIC_BRANCHES = SKIN_BRANCHES + 1
FIT_BAND = (1e6, 1e10)
FIT_POINTS = 100
IMPEDANCE_WEIGHT = 1.0
MAX_FIT_ERROR_NYQUIST_DB = 0.05
MAX_FIT_ERROR_DB = 0.3
MAX_IMPEDANCE_ERROR = 0.08
CHECK_BAND = 5e9

# one-UI pulse, and the window of its rms error taken from l/v after the pulse starts
PULSE_EDGE = 50e-12
PULSE_START = 1e-9
PULSE_STEP = 1e-12
PULSE_POINTS = 2**16
PULSE_WINDOW = (-1e-9, 4e-9)
MAX_PULSE_ERROR = 0.02


@dataclass(frozen=True)
class CrossSection:
    """Symmetric stripline, one side of an uncoupled 100 ohm pair.

    er and tan_delta hold at the reference frequency. The dielectric is a
    wideband Debye (Djordjevic-Sarkar) medium relaxing between debye_low and
    debye_high, and the conductor carries its skin resistance with the equal
    internal reactance, so the line is causal.
    """

    z0: float = 50.0
    er: float = 4.0
    tan_delta: float = 0.02
    width: float = 0.15e-3
    thickness: float = 35e-6
    resistivity: float = 1.724e-8
    reference: float = NYQUIST
    debye_low: float = 1e3
    debye_high: float = 1e12

    @property
    def velocity(self):
        return LIGHT_SPEED / math.sqrt(self.er)

    @property
    def inductance(self):
        """External inductance, H/m."""
        return self.z0 / self.velocity

    @property
    def capacitance(self):
        """Capacitance at the reference frequency, F/m."""
        return 1.0 / (self.z0 * self.velocity)

    @property
    def plane_spacing(self):
        # stripline impedance, Z0 = 60/sqrt(er) ln(4b / (0.67 pi w (0.8 + t/w))), solved for b
        strip = 0.67 * math.pi * self.width * (0.8 + self.thickness / self.width)
        return strip / 4.0 * math.exp(self.z0 * math.sqrt(self.er) / 60.0)

    @property
    def rdc(self):
        return self.resistivity / (self.width * self.thickness)

    @property
    def rs(self):
        # skin current on the strip's perimeter, plus the two planes at height h,
        # each carrying half the return spread as under a thin wire (1/(2 pi h))
        surface = math.sqrt(math.pi * MU0 * self.resistivity)
        height = (self.plane_spacing - self.thickness) / 2.0
        return surface * (1.0 / (2.0 * (self.width + self.thickness)) + 1.0 / (4.0 * math.pi * height))

    def _relaxation(self, f):
        spread = math.log(self.debye_high / self.debye_low)
        return np.log((self.debye_high + 1j * f) / (self.debye_low + 1j * f)) / spread

    @property
    def debye(self):
        """High-frequency permittivity and the relaxing part, (eps_inf, delta_eps)."""
        shape = complex(self._relaxation(self.reference))
        delta = -self.er * self.tan_delta / shape.imag
        return self.er - delta * shape.real, delta

    def permittivity(self, frequency):
        """Complex relative permittivity eps' - j eps''."""
        infinite, delta = self.debye
        return infinite + delta * self._relaxation(_frequencies(frequency))

    def series_impedance(self, frequency):
        f = _frequencies(frequency)
        return self.rdc + (1.0 + 1j) * self.rs * np.sqrt(f) + 2j * np.pi * f * self.inductance

    def shunt_admittance(self, frequency):
        f = _frequencies(frequency)
        return 2j * np.pi * f * self.capacitance / self.er * self.permittivity(f)

    def resistance(self, frequency):
        return self.series_impedance(frequency).real

    def conductance(self, frequency):
        return self.shunt_admittance(frequency).real


FR4 = CrossSection()


def _frequencies(frequency):
    f = np.atleast_1d(np.asarray(frequency, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite and non-negative")
    return f


def _check_length(length):
    number = isinstance(length, (int, float, np.integer, np.floating)) and not isinstance(length, bool)
    if not number or not math.isfinite(length) or length <= 0:
        raise ValueError(f"trace length must be a positive number of metres, not {length!r}")


def _network(f, s, z0):
    import skrf

    frequency = skrf.Frequency.from_f(f, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0)


@dataclass(frozen=True)
class Trace:
    name: str
    length: float
    section: CrossSection = FR4

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"trace name must be an identifier, not {self.name!r}")
        _check_length(self.length)

    @property
    def delay(self):
        return self.length / self.section.velocity

    @property
    def rdc_total(self):
        return self.section.rdc * self.length

    def rlgc(self, frequency):
        """Per-metre R, L, G and C, with the skin's internal inductance in L."""
        f = _frequencies(frequency)
        cs = self.section
        z, y = cs.series_impedance(f), cs.shunt_admittance(f)
        w = 2.0 * np.pi * f

        # at DC, L is the external value and C the static one, because the internal reactance vanishes there
        with np.errstate(divide="ignore", invalid="ignore"):
            l = np.where(f > 0, z.imag / w, cs.inductance)
            c = np.where(f > 0, y.imag / w, cs.capacitance / cs.er * cs.permittivity(0.0).real)
        return z.real, l, y.real, c

    def s_matrix(self, frequency):
        f = _frequencies(frequency)
        z0 = self.section.z0
        s = np.zeros((f.size, 2, 2), dtype=complex)

        # written with exp(-gamma l) so long lines at high frequency do not overflow
        ac = f > 0
        series = self.section.series_impedance(f)[ac]
        shunt = self.section.shunt_admittance(f)[ac]
        gl = np.sqrt(series * shunt) * self.length
        zc = np.sqrt(series / shunt)
        decay = np.exp(-gl)
        decay2 = decay * decay
        mismatch = 0.5 * (zc / z0 + z0 / zc)
        denominator = (1.0 + decay2) + (1.0 - decay2) * mismatch
        s21 = 2.0 * decay / denominator
        s11 = (1.0 - decay2) * 0.5 * (zc / z0 - z0 / zc) / denominator
        s[ac, 0, 0] = s[ac, 1, 1] = s11
        s[ac, 0, 1] = s[ac, 1, 0] = s21

        dc = ~ac
        rl = self.section.rdc * self.length / z0
        s[dc, 0, 0] = s[dc, 1, 1] = rl / (2.0 + rl)
        s[dc, 0, 1] = s[dc, 1, 0] = 2.0 / (2.0 + rl)
        return s

    def s21(self, frequency):
        return self.s_matrix(frequency)[:, 1, 0]

    def attenuation(self, frequency):
        """Real part of the propagation constant, Np/m."""
        cs = self.section
        return np.sqrt(cs.series_impedance(frequency) * cs.shunt_admittance(frequency)).real

    def input_impedance(self, frequency):
        """Near-end impedance with Z0 at the far end."""
        s11 = self.s_matrix(frequency)[:, 0, 0]
        return self.section.z0 * (1.0 + s11) / (1.0 - s11)

    def loss_db(self, frequency=NYQUIST):
        return -20.0 * np.log10(np.abs(self.s21(frequency)))

    def network(self, frequency):
        f = _frequencies(frequency)
        return _network(f, self.s_matrix(f), self.section.z0)

    @property
    def ladder(self):
        return fit_ladder(self)


def solve_length(loss_db, section=FR4, frequency=NYQUIST):
    if not isinstance(loss_db, (int, float)) or not math.isfinite(loss_db) or loss_db <= 0:
        raise ValueError(f"loss must be a positive number of dB, not {loss_db!r}")

    def excess(length):
        return float(Trace("probe", length, section).loss_db(frequency)[0]) - loss_db

    upper = 1.0
    while excess(upper) < 0:
        upper *= 2.0
        if upper > 1e3:
            raise ValueError(f"{loss_db} dB is out of reach")
    length = brentq(excess, 1e-6, upper, xtol=1e-9)

    # lengths are kept to 0.1 mm, worth about 1 mdB on the long trace
    return round(length, 4)


@lru_cache(maxsize=None)
def trace(name):
    if name not in TARGET_LOSS_DB:
        raise ValueError(f"unknown trace {name!r}, expected one of {sorted(TARGET_LOSS_DB)}")
    return Trace(name, solve_length(TARGET_LOSS_DB[name]))


def trace_delay(name):
    """One-way delay l/v of a named trace, with v at 1 GHz.

    The one-UI pulse centre lags it by the dispersion below 1 GHz, which is
    about 175 ps on the long trace and 3 ps on the short one.
    """
    return trace(name).delay


def _round(value, digits=6):
    return float(f"{value:.{digits}g}")


def _skin_impedance(s, series_r, series_l, skin):
    z = series_r + s * series_l
    for r, l in skin:
        z = z + s * l * r / (r + s * l)
    return z


def _dielectric_admittance(s, dielectric, shunt_c=0.0):
    y = s * shunt_c
    for r, c in dielectric:
        y = y + s * c / (1.0 + s * r * c)
    return y


def _pi_cascade(z, y, y_end, sections):
    a, b, c, d = np.ones_like(z), np.zeros_like(z), y_end, np.ones_like(z)
    for index in range(sections):
        b, d = a * z + b, c * z + d
        arm = y if index < sections - 1 else y_end
        a, c = a + b * arm, c + d * arm
    return a, b, c, d


def _pi_impedance(z, y, y_end, sections, load):
    # walked back from the load, which stays finite where the ABCD terms overflow
    zin = 1.0 / (1.0 / load + y_end)
    for index in range(sections):
        arm = y if index < sections - 1 else y_end
        zin = 1.0 / (1.0 / (zin + z) + arm)
    return zin


@dataclass(frozen=True)
class Ladder:
    """Pi cascade of lossy sections, then a lossless line carrying the delay.

    The shunt capacitance is series_l / z0**2 and the dielectric branches sit
    close to the duals of the skin branches, so each section stays near
    R/L = G/C and its impedance near z0.
    """

    name: str
    sections: int
    series_r: float
    series_l: float
    skin: tuple
    dielectric: tuple
    delay: float
    z0: float = 50.0

    @property
    def shunt_c(self):
        return _round(self.series_l / self.z0**2)

    def dielectric_arm(self, end=False):
        if not end:
            return self.dielectric
        return tuple((_round(2.0 * r), _round(0.5 * c)) for r, c in self.dielectric)

    def series_impedance(self, frequency):
        s = 2j * np.pi * _frequencies(frequency)
        return _skin_impedance(s, self.series_r, self.series_l, self.skin)

    def shunt_admittance(self, frequency, end=False):
        s = 2j * np.pi * _frequencies(frequency)
        shunt_c = _round(0.5 * self.shunt_c) if end else self.shunt_c
        return _dielectric_admittance(s, self.dielectric_arm(end), shunt_c)

    def s_matrix(self, frequency, with_line=True):
        f = _frequencies(frequency)
        a, b, c, d = _pi_cascade(self.series_impedance(f), self.shunt_admittance(f),
                                 self.shunt_admittance(f, end=True), self.sections)
        z0 = self.z0
        denominator = a + b / z0 + c * z0 + d
        s = np.empty((f.size, 2, 2), dtype=complex)
        s[:, 0, 0] = (a + b / z0 - c * z0 - d) / denominator
        s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
        s[:, 1, 0] = s[:, 0, 1] = 2.0 / denominator

        # a matched lossless line only delays the waves
        if with_line:
            phase = np.exp(-2j * np.pi * f * self.delay)
            s[:, 1, 0] *= phase
            s[:, 0, 1] *= phase
            s[:, 1, 1] *= phase * phase
        return s

    def s21(self, frequency, with_line=True):
        return self.s_matrix(frequency, with_line)[:, 1, 0]

    def input_impedance(self, frequency):
        """Near-end impedance with z0 at the far end, which the T line passes unchanged."""
        f = _frequencies(frequency)
        return _pi_impedance(self.series_impedance(f), self.shunt_admittance(f),
                             self.shunt_admittance(f, end=True), self.sections, self.z0)

    def loss_db(self, frequency=NYQUIST):
        return -20.0 * np.log10(np.abs(self.s21(frequency)))

    def network(self, frequency):
        f = _frequencies(frequency)
        return _network(f, self.s_matrix(f), self.z0)

    @property
    def node_count(self):
        """Nodes of one side, ports and T line internals excluded."""
        junctions = self.sections
        series = self.sections * (1 + len(self.skin))
        shunt = (self.sections + 1) * len(self.dielectric)
        return junctions + series + shunt

    def spice_side(self):
        lines = [f".subckt {self.name}_side in out"]
        junction = ["in"] + [f"j{index}" for index in range(1, self.sections + 1)]

        # shunt capacitance and dielectric branches, halved at both ends
        for index, node in enumerate(junction):
            end = index in (0, self.sections)
            shunt_c = _round(0.5 * self.shunt_c) if end else self.shunt_c
            lines.append(f"cc{index} {node} 0 {shunt_c:.6g}")
            for branch, (r, c) in enumerate(self.dielectric_arm(end), 1):
                inner = f"d{index}_{branch}"
                lines.append(f"rd{index}_{branch} {node} {inner} {r:.6g}")
                lines.append(f"cd{index}_{branch} {inner} 0 {c:.6g}")

        # series arms with skin branches
        for index in range(1, self.sections + 1):
            chain = [junction[index - 1]] + [f"s{index}_{k}" for k in range(len(self.skin) + 1)]
            chain.append(junction[index])
            lines.append(f"rs{index} {chain[0]} {chain[1]} {self.series_r:.6g}")
            lines.append(f"ls{index} {chain[1]} {chain[2]} {self.series_l:.6g}")
            for branch, (r, l) in enumerate(self.skin, 1):
                lines.append(f"rk{index}_{branch} {chain[branch + 1]} {chain[branch + 2]} {r:.6g}")
                lines.append(f"lk{index}_{branch} {chain[branch + 1]} {chain[branch + 2]} {l:.6g}")

        lines.append(f"t1 {junction[-1]} 0 out 0 z0={self.z0:g} td={self.delay * 1e9:.6g}n rel=10")
        lines.append(f".ends {self.name}_side")
        return lines

    def spice(self, trace):
        cs = trace.section
        infinite, delta = cs.debye
        figures = pulse_figures(trace)
        lines = [
            f"* {self.name}: generated by model/mertx/channel.py (make channel), do not edit by hand",
            f"* FR4 stripline, w {cs.width * 1e3:g} mm, t {cs.thickness * 1e6:g} um, each side an uncoupled "
            f"{cs.z0:g} ohm line {trace.length * 1e3:.1f} mm long",
            f"* series Rdc + (1 + j) Rs sqrt(f) + j w L, Rdc {cs.rdc:.4g} ohm/m ({trace.rdc_total:.3f} ohm), "
            f"Rs {cs.rs:.4g} ohm/(m sqrt(Hz)), L {cs.inductance * 1e9:.1f} nH/m",
            f"* Debye dielectric, er {cs.er:g} and tan(delta) {cs.tan_delta:g} at {cs.reference / 1e9:g} GHz, "
            f"relaxing from {cs.debye_low / 1e3:g} kHz to {cs.debye_high / 1e12:g} THz "
            f"(er {infinite + delta:.3f} at DC, {infinite:.3f} at infinity)",
            f"* loss at 1 GHz {float(trace.loss_db()[0]):.3f} dB exact, {float(self.loss_db()[0]):.3f} dB ladder, "
            f"l/v {trace.delay * 1e9:.4f} ns, T line {self.delay * 1e9:.4f} ns, "
            f"pulse error {figures['error']:.2%} rms of peak",
            "",
            f".subckt {self.name} inp inn outp outn",
            f"xp inp outp {self.name}_side",
            f"xn inn outn {self.name}_side",
            f".ends {self.name}",
            "",
        ]
        return "\n".join(lines + self.spice_side()) + "\n"


def read_ladder(path):
    """The ladder of a written trace file, with the values the file holds.

    The benches simulate the committed files, while a fresh fit agrees with them only to about the sixth
    digit from one host's arithmetic to another's, so checks of the netlist read the file back."""
    path = pathlib.Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("*")]
    subckt = [words for words in lines if words[0] == ".subckt" and words[1].endswith("_side")]
    if len(subckt) != 1:
        raise ValueError(f"{path}: expected one .subckt NAME_side")
    name = subckt[0][1][:-len("_side")]
    values, delay, z0 = {}, None, None
    try:
        for words in lines:
            if words[0] == "t1":
                options = dict(word.split("=", 1) for word in words[5:] if "=" in word)
                z0, delay = float(options["z0"]), float(options["td"].rstrip("n")) * 1e-9
            elif words[0][0] in "rlc" and len(words) == 4 and not words[0].startswith("."):
                values[words[0]] = float(words[3])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: unreadable element line ({error})") from error
    if delay is None:
        raise ValueError(f"{path}: no T line")

    sections = max((int(key[2:]) for key in values if key.startswith("rs")), default=0)
    skin_count = len([key for key in values if key.startswith("rk1_")])
    dielectric_count = len([key for key in values if key.startswith("rd1_")])
    try:
        skin = tuple((values[f"rk1_{k}"], values[f"lk1_{k}"]) for k in range(1, skin_count + 1))
        dielectric = tuple((values[f"rd1_{k}"], values[f"cd1_{k}"]) for k in range(1, dielectric_count + 1))
        ladder = Ladder(name, sections, values["rs1"], values["ls1"], skin, dielectric, delay, z0)
    except KeyError as error:
        raise ValueError(f"{path}: no element {error}") from error

    # every section and both ends must be the ones this ladder writes
    written = {words[0]: float(words[3]) for words in (line.split() for line in ladder.spice_side())
               if words[0][0] in "rlc" and len(words) == 4}
    if sections < 2 or written.keys() != values.keys() or any(written[key] != values[key] for key in values):
        raise ValueError(f"{path}: the sections are not those of one {name} ladder")
    return ladder


def trapezoid(time, start=PULSE_START, width=UNIT_INTERVAL, edge=PULSE_EDGE):
    """Unit pulse with linear edges, `width` measured at half height."""
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width) / edge, 0.0, 1.0)
    return rise - fall


def pulse_response(transfer, step=PULSE_STEP, points=PULSE_POINTS, **pulse):
    """Far-end voltage for a unit pulse EMF behind Z0 into Z0, by FFT of S21."""
    time = np.arange(points) * step
    frequency = np.fft.rfftfreq(points, step)
    source = np.fft.rfft(trapezoid(time, **pulse))
    return time, np.fft.irfft(source * transfer(frequency) / 2.0, points)


def _waveforms(time, *waves):
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be a rising 1-D array of at least two points")
    for wave in waves:
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ValueError("every waveform must be finite and as long as its time axis")
    return time, waves


def pulse_error(time, wave, reference, delay, start=PULSE_START, window=PULSE_WINDOW):
    """Rms of wave - reference over the window after start + delay, as a fraction of the reference's peak."""
    time, (wave, reference) = _waveforms(time, wave, reference)
    if not isinstance(delay, (int, float, np.floating)) or not math.isfinite(delay) or delay < 0:
        raise ValueError(f"delay must be a non-negative number of seconds, not {delay!r}")
    inside = (time >= start + delay + window[0]) & (time <= start + delay + window[1])
    if inside.sum() < 2 or time[0] > start + delay + window[0] or time[-1] < start + delay + window[1]:
        raise ValueError("the waveforms do not cover the error window")
    peak = reference[inside].max()
    if peak <= 0:
        raise ValueError("the reference pulse has no positive peak in the error window")
    return float(np.sqrt(np.mean((wave[inside] - reference[inside]) ** 2)) / peak)


def early_share(time, wave, delay, start=PULSE_START):
    """Share of the pulse's area that arrives before start + delay."""
    time, (wave,) = _waveforms(time, wave)
    area = cumulative_trapezoid(wave, time, initial=0.0)
    if area[-1] <= 0:
        raise ValueError("the pulse has no positive area")
    return float(np.interp(start + delay, time, area) / area[-1])


def near_end_step(impedance, current=1e-3, termination=50.0, start=PULSE_START, edge=20e-12,
                  step=PULSE_STEP, points=2**18):
    """Near-end voltage for a current step into `termination` in parallel with impedance(f), by FFT.

    The step is the running sum of the response to its edge alone. The skin
    and Debye terms settle over microseconds, and a step held in the record
    would wrap its unsettled level into the start, while this wraps only its slope.
    """
    time = np.arange(points) * step
    frequency = np.fft.rfftfreq(points, step)
    edge_rate = np.diff(trapezoid(time, start, points * step, edge), prepend=0.0)
    z = np.asarray(impedance(frequency), dtype=complex)
    parallel = termination * z / (termination + z)
    return time, current * np.cumsum(np.fft.irfft(np.fft.rfft(edge_rate) * parallel, points))


def _branch_fit(target, scale, frequency, count, corners):
    """Branches whose real parts x^2/(1+x^2) sum to target, error taken relative to scale."""
    x = (frequency[:, None] / corners[None, :]) ** 2
    basis = x / (1.0 + x)
    weight = 1.0 / scale
    amplitude, _ = nnls(basis * weight[:, None], target * weight)
    amplitude = np.maximum(amplitude, 1e-6 * target.max())

    def error(q):
        x = (frequency[:, None] / np.exp(q[count:])[None, :]) ** 2
        return ((x / (1.0 + x)) @ np.exp(q[:count]) - target) * weight

    # corners are held inside the band so that no branch runs off to zero or infinity
    low = np.concatenate([np.full(count, -np.inf), np.full(count, math.log(frequency[0]))])
    high = np.concatenate([np.full(count, np.inf), np.full(count, math.log(frequency[-1]))])
    start = np.clip(np.concatenate([np.log(amplitude), np.log(corners)]), low + 1e-9, high - 1e-9)
    result = least_squares(error, start, bounds=(low, high))
    return np.exp(result.x[:count]), np.exp(result.x[count:])


def _unpack(q, skin, dielectric):
    r = np.exp(q[:skin])
    fr = np.exp(q[skin:2 * skin])
    g = np.exp(q[2 * skin:2 * skin + dielectric])
    fg = np.exp(q[2 * skin + dielectric:2 * (skin + dielectric)])
    lx = math.exp(q[-1])
    skin_pairs = tuple((float(rk), float(rk / (2 * np.pi * fk))) for rk, fk in zip(r, fr))
    dielectric_pairs = tuple((float(1 / gk), float(gk / (2 * np.pi * fk))) for gk, fk in zip(g, fg))
    return lx, skin_pairs, dielectric_pairs


@lru_cache(maxsize=None)
def fit_ladder(tr):
    cs = tr.section
    name = f"trace_{tr.name}"
    loss = float(tr.loss_db()[0])
    sections = max(2, math.ceil(float(tr.loss_db(FIT_BAND[1])[0]) / SECTION_LOSS_DB))
    share = tr.length / sections
    series_r = _round(cs.rdc * share)

    # start from balanced sections, Z0 alpha in series and alpha / Z0 in shunt,
    # with the copper's DC resistance kept whole in series for the DC gain
    wide = np.geomspace(FIT_BAND[0], 2 * FIT_BAND[1], 200)
    series_loss = cs.z0 * tr.attenuation(wide) * share
    r, fr = _branch_fit(np.maximum(series_loss - series_r, 0.0), series_loss, wide, SKIN_BRANCHES,
                        np.geomspace(*FIT_BAND, SKIN_BRANCHES))

    # the shunt dual of the DC resistance comes in through its own branch above
    # about 15 MHz, because below that R is close to wL and the exact line's
    # input impedance climbs towards Z0 + Rdc as well
    g = np.append(r, series_r) / cs.z0**2
    fg = np.append(fr, 15e6)
    branches = np.log(np.concatenate([r, fr, g, fg]))

    # then |S21| weighted towards Nyquist, and |Zin| with 50 ohm at the far end. Magnitudes
    # are enough because the line is causal, so its phase follows from |S21| apart from
    # the delay that the T line takes.
    band = np.append(np.geomspace(*FIT_BAND, FIT_POINTS), NYQUIST)
    weight = 1.0 + 3.0 * np.exp(-0.5 * np.log(band / NYQUIST) ** 2)
    weight[-1] = 10.0
    exact_db = 20.0 * np.log10(np.abs(tr.s21(band)))
    exact_impedance_db = 20.0 * np.log10(np.abs(tr.input_impedance(band)))
    s = 2j * np.pi * band

    def residual(q):
        lx, skin, dielectric = _unpack(q, SKIN_BRANCHES, DIELECTRIC_BRANCHES)
        z = _skin_impedance(s, series_r, lx, skin)
        y = _dielectric_admittance(s, dielectric, lx / cs.z0**2)
        with np.errstate(all="ignore"):
            a, b, c, d = _pi_cascade(z, y, y / 2.0, sections)
            s21_db = 20.0 * np.log10(np.abs(2.0 / (a + b / cs.z0 + c * cs.z0 + d)))
            impedance_db = 20.0 * np.log10(np.abs(_pi_impedance(z, y, y / 2.0, sections, cs.z0)))
        error = np.concatenate([weight * (s21_db - exact_db),
                                IMPEDANCE_WEIGHT * (impedance_db - exact_impedance_db)])
        return np.where(np.isfinite(error), error, 1e3)

    # the series inductance trades against the branches' own reactance and the
    # fit has more than one minimum in it, so it starts from three values of it
    best = None
    for lx in (1e-12, 0.5e-9 * share, 2e-9 * share):
        result = least_squares(residual, np.append(branches, math.log(lx)), max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result

    lx, skin, dielectric = _unpack(best.x, SKIN_BRANCHES, DIELECTRIC_BRANCHES)
    lx = _round(lx)
    skin = tuple((_round(r), _round(l)) for r, l in skin)
    dielectric = tuple((_round(r), _round(c)) for r, c in dielectric)
    ladder = Ladder(name, sections, series_r, lx, skin, dielectric, 0.0, cs.z0)

    checked = band <= CHECK_BAND
    error = 20.0 * np.log10(np.abs(ladder.s21(band, False))) - exact_db
    nyquist = float(ladder.loss_db()[0]) - loss
    worst = float(np.max(np.abs(error[checked])))
    if abs(nyquist) > MAX_FIT_ERROR_NYQUIST_DB or worst > MAX_FIT_ERROR_DB:
        raise RuntimeError(f"{name}: ladder fit off by {nyquist:+.3f} dB at 1 GHz, {worst:.3f} dB worst")
    # the long line's own Zc climbs above z0 below about 30 MHz, and its standing wave there
    # gives a ripple in |Zin| that a single T line at z0 cannot carry (5 % near 20 MHz)
    ratio = np.abs(ladder.input_impedance(band[checked]) / tr.input_impedance(band[checked]))
    departure = float(np.max(np.abs(ratio - 1.0)))
    if departure > MAX_IMPEDANCE_ERROR:
        raise RuntimeError(f"{name}: ladder |Zin| off by {departure:.1%}")

    # the T line takes l/v less the ladder's own delay, set so that the
    # one-UI pulse lines up with the exact one in the least-squares sense,
    # which is the peak of their cross-correlation
    time, exact = pulse_response(tr.s21)
    _, body = pulse_response(lambda f: ladder.s21(f, False))
    frequency = np.fft.rfftfreq(PULSE_POINTS, PULSE_STEP)
    body_spectrum = np.fft.rfft(body)
    correlation = np.fft.irfft(np.conj(body_spectrum) * np.fft.rfft(exact), PULSE_POINTS)
    lag = int(np.argmax(np.where(time <= tr.delay, correlation, -np.inf)))

    def mismatch(delay):
        shifted = np.fft.irfft(body_spectrum * np.exp(-2j * np.pi * frequency * delay), PULSE_POINTS)
        return float(np.sum((shifted - exact) ** 2))

    delay = minimize_scalar(mismatch, bounds=(time[lag] - PULSE_STEP, time[lag] + PULSE_STEP),
                            method="bounded", options={"xatol": 1e-15}).x
    delay = round(delay * 1e13) / 1e13
    ladder = Ladder(name, sections, series_r, lx, skin, dielectric, delay, cs.z0)

    _, fitted = pulse_response(ladder.s21)
    error = pulse_error(time, fitted, exact, tr.delay)
    if error > MAX_PULSE_ERROR:
        raise RuntimeError(f"{name}: ladder pulse off by {error:.2%} rms of its peak")
    return ladder


def pulse_figures(tr):
    """Ladder pulse error against the exact line, and how early the exact pulse arrives."""
    time, exact = pulse_response(tr.s21)
    _, fitted = pulse_response(tr.ladder.s21)
    at = PULSE_START + tr.delay
    return {
        "error": pulse_error(time, fitted, exact, tr.delay),
        "early_share": early_share(time, exact, tr.delay),
        "height_at_delay": float(np.interp(at, time, exact) / exact.max()),
    }


def plot(path, traces):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(1e7, 5e9, 500)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for tr, color, dark in zip(traces, ("tab:red", "tab:blue"), ("darkred", "navy")):
        axes.plot(frequency / 1e9, -tr.loss_db(frequency), color=color, linewidth=2.5, alpha=0.6,
                  label=f"{tr.name}, exact")
        axes.plot(frequency / 1e9, -tr.ladder.loss_db(frequency), color=dark, linewidth=1, linestyle="--",
                  label=f"{tr.name}, ladder")
        at_nyquist = -float(tr.loss_db()[0])
        axes.plot([1.0], [at_nyquist], "o", color=color)
        axes.plot([1.0], [-float(tr.ladder.loss_db()[0])], "x", color=dark)
        axes.annotate(f"{at_nyquist:.2f} dB at 1 GHz", (1.0, at_nyquist), textcoords="offset points",
                      xytext=(8, 6))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_xlim(0, 5)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def write_spice(directory, names=tuple(TARGET_LOSS_DB)):
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in names:
        tr = trace(name)
        path = directory / f"trace_{name}.spice"
        path.write_text(tr.ladder.spice(tr))
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the FR4 trace ladders for ngspice.")
    parser.add_argument("--out", required=True, help="directory for trace_long.spice and trace_short.spice")
    parser.add_argument("--plot", help="PNG of |S21| against frequency")
    args = parser.parse_args(argv)

    write_spice(args.out)
    traces = [trace(name) for name in TARGET_LOSS_DB]
    if args.plot:
        pathlib.Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(args.plot, traces)

    cs = FR4
    infinite, delta = cs.debye
    print(f"Rdc {cs.rdc:.4g} ohm/m, Rs {cs.rs:.4g} ohm/(m sqrt(Hz)), L {cs.inductance:.4g} H/m, "
          f"C {cs.capacitance:.4g} F/m at {cs.reference / 1e9:g} GHz")
    print(f"Debye from {cs.debye_low / 1e3:g} kHz to {cs.debye_high / 1e12:g} THz, er {infinite + delta:.4f} at DC, "
          f"{infinite:.4f} at infinity")
    for tr in traces:
        ladder = tr.ladder
        figures = pulse_figures(tr)
        print(f"{tr.name}: {tr.length * 1e3:.1f} mm, Rdc {tr.rdc_total:.3f} ohm, "
              f"{float(tr.loss_db()[0]):.3f} dB exact, {float(ladder.loss_db()[0]):.3f} dB ladder, "
              f"l/v {tr.delay * 1e9:.4f} ns, T line {ladder.delay * 1e9:.4f} ns, {ladder.sections} sections, "
              f"{ladder.node_count} nodes a side")
        print(f"{tr.name}: pulse error {figures['error']:.3%} rms of peak, before l/v {figures['early_share']:.2%} "
              f"of the area, {figures['height_at_delay']:.1%} of peak at l/v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
