"""Far-end eye and energy per bit from transient waveforms."""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

PRBS7_PERIOD = 127
MIN_BITS = 16
THRESHOLD = 0.0


class MeasureError(ValueError):
    pass


@dataclass
class EyeResult:
    eye_height: float
    eye_width_ui: float
    centre_phase: float
    best_phase: float
    bit_errors: int
    bits_compared: int
    lag: int
    phases: np.ndarray
    errors: np.ndarray
    openings: np.ndarray
    lags: np.ndarray


class Energy(NamedTuple):
    per_bit: float
    split: dict


def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"time and {name} must be 1-D arrays")
    if t.size < 2:
        raise MeasureError(f"waveform has {t.size} points, needs at least 2")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but {name} has {v.size}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name} holds NaN or infinity")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"time not strictly increasing at point {index + 1} ({t[index + 1]:.6g} s)")
    return t, v


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} must be a number, not {value!r}") from error
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive and finite, not {value!r}")
    return value


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} must be a number, not {value!r}") from error
    if not np.isfinite(value):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return value


def _bit_count(n_bits, least):
    if isinstance(n_bits, bool) or not isinstance(n_bits, (int, np.integer)):
        raise MeasureError(f"n_bits must be a whole number, not {n_bits!r}")
    if n_bits < least:
        raise MeasureError(f"n_bits is {n_bits}, needs at least {least}")
    return int(n_bits)


def longest_circular_run(mask):
    """The longest runs of True in a circular mask as (start, length), in order of start, or []."""
    mask = np.asarray(mask, dtype=bool)
    size = mask.size
    if size == 0 or not mask.any():
        return []
    if mask.all():
        return [(0, size)]

    # start the walk just after a False so no run is split by the wrap
    origin = int(np.argmin(mask)) + 1
    runs = []
    start = None
    for step in range(size):
        index = (origin + step) % size
        if mask[index]:
            if start is None:
                start = index
                length = 0
            length += 1
        elif start is not None:
            runs.append((start, length))
            start = None
    if start is not None:
        runs.append((start, length))

    longest = max(length for _, length in runs)
    return sorted((start, length) for start, length in runs if length == longest)


def pick_centre(errors, openings):
    """Index of the eye centre and the width of its error-free run, in phases.

    The centre is the middle of the longest circular run of error-free phases (the run with the
    larger opening at its middle when two are equally long). With no error-free phase it is the phase
    with fewest errors, then the largest opening."""
    errors = np.asarray(errors)
    openings = np.asarray(openings, dtype=float)
    size = errors.size
    runs = longest_circular_run(errors == 0)
    if not runs:
        return int(np.lexsort((-openings, errors))[0]), 0

    length = runs[0][1]
    if length == size:
        return int(np.argmax(openings)), size
    middles = [(start + (length - 1) // 2) % size for start, _ in runs]
    best = max(middles, key=lambda index: (openings[index], -index))
    return best, length


def eye_scan(t, v, sent, ui, t_first, n_bits, phase_step):
    """Scan the sampling phase over one UI, aligning the decided bits to `sent` at each phase.

    Bit n is sampled at t_first + n*ui + phase and decided against 0 V. At each phase the lag is the
    index into `sent` of the first sampled bit that maximises the +-1 correlation."""
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    phase_step = _positive(phase_step, "phase_step")
    t_first = _finite(t_first, "t_first")
    n_bits = _bit_count(n_bits, MIN_BITS)

    sent = np.asarray(sent)
    if sent.ndim != 1:
        raise MeasureError("sent must be a 1-D bit array")
    if not np.all((sent == 0) | (sent == 1)):
        raise MeasureError("sent holds values other than 0 and 1")
    if sent.size < n_bits:
        raise MeasureError(f"sent has {sent.size} bits, fewer than the {n_bits} compared")

    # a phase count that does not fill the UI would break the circular width
    ratio = ui / phase_step
    n_phases = int(round(ratio))
    if n_phases < 2 or abs(ratio - n_phases) > 1e-6 * ratio:
        raise MeasureError(f"ui / phase_step must be a whole number of at least 2, not {ratio:.6g}")
    phases = np.arange(n_phases) * phase_step

    first = t_first
    last = t_first + (n_bits - 1) * ui + phases[-1]
    if first < t[0] or last > t[-1]:
        raise MeasureError(
            f"sampling window {first:.6g} to {last:.6g} s lies outside the waveform "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")

    times = t_first + np.arange(n_bits)[None, :] * ui + phases[:, None]
    samples = np.interp(times, t, v)
    decided = samples > THRESHOLD

    # signed correlation only, so an inverted waveform is never taken as a match
    sent_signed = 2.0 * sent.astype(float) - 1.0
    errors = np.zeros(n_phases, dtype=int)
    openings = np.zeros(n_phases)
    lags = np.zeros(n_phases, dtype=int)
    for k in range(n_phases):
        decided_signed = 2.0 * decided[k] - 1.0
        correlation = np.correlate(sent_signed, decided_signed, mode="valid")
        lag = int(np.argmax(correlation))
        expected = sent[lag:lag + n_bits] == 1
        if expected.all() or not expected.any():
            raise MeasureError(f"sent bits {lag} to {lag + n_bits - 1} are all one value")
        lags[k] = lag
        errors[k] = int(np.count_nonzero(decided[k] != expected))
        openings[k] = samples[k][expected].min() - samples[k][~expected].max()

    centre, run = pick_centre(errors, openings)
    best = int(np.argmax(openings))
    return EyeResult(
        eye_height=float(openings[best]),
        eye_width_ui=run * phase_step / ui,
        centre_phase=float(phases[centre]),
        best_phase=float(phases[best]),
        bit_errors=int(errors[centre]),
        bits_compared=n_bits,
        lag=int(lags[centre]),
        phases=phases,
        errors=errors,
        openings=openings,
        lags=lags,
    )


def _trapezoid(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def energy_per_bit(t, currents, vdd, t_start, n_bits, ui):
    """Supply energy per bit over n_bits from t_start, as (J per bit, {supply: J per bit}).

    Currents are drawn from each supply, positive into the circuit."""
    t = np.asarray(t, dtype=float)
    if not isinstance(currents, dict) or not currents:
        raise MeasureError("currents must be a non-empty dict of supply name to current")
    vdd = _positive(vdd, "vdd")
    ui = _positive(ui, "ui")
    t_start = _finite(t_start, "t_start")
    n_bits = _bit_count(n_bits, PRBS7_PERIOD)
    if n_bits % PRBS7_PERIOD:
        raise MeasureError(f"n_bits is {n_bits}, not a whole number of PRBS7 periods ({PRBS7_PERIOD})")

    waveforms = {}
    for name, current in currents.items():
        t, waveforms[name] = _waveform(t, current, f"current {name}")

    t_stop = t_start + n_bits * ui
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"energy window {t_start:.6g} to {t_stop:.6g} s lies outside the waveform "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")

    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    split = {}
    for name, current in waveforms.items():
        energy = vdd * _trapezoid(grid, np.interp(grid, t, current)) / n_bits
        # ngspice gives a source's current into its + node, so a missed negation lands here
        if energy < 0:
            raise MeasureError(f"supply {name} delivers negative energy ({energy:.4g} J/bit); check the current sign")
        split[name] = energy
    return Energy(per_bit=float(sum(split.values())), split=split)


def peak_to_peak(t, v, t_start, t_stop):
    """Peak-to-peak of v between t_start and t_stop, with the window ends interpolated."""
    t, v = _waveform(t, v)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"window ends at {t_stop:.6g} s, not after its start {t_start:.6g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > t_start) & (t < t_stop)
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(values.max() - values.min())


def crossing_spread(t, v, ui, t_start, n_bits, least=8):
    """Peak-to-peak spread of the zero crossings of v over n_bits UIs from t_start, in seconds.

    Each crossing time is interpolated between samples and folded onto one UI around the circular
    mean of all crossings, so a spread that straddles the fold is still measured whole."""
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    t_start = _finite(t_start, "t_start")
    n_bits = _bit_count(n_bits, MIN_BITS)
    t_stop = t_start + n_bits * ui
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")

    inside = np.flatnonzero((t[:-1] >= t_start) & (t[1:] <= t_stop))
    above = v > THRESHOLD
    edges = inside[above[inside] != above[inside + 1]]
    if edges.size < least:
        raise MeasureError(f"{edges.size} zero crossings in the window, needs at least {least}")
    v0, v1 = v[edges], v[edges + 1]
    times = t[edges] + (THRESHOLD - v0) / (v1 - v0) * (t[edges + 1] - t[edges])

    angles = 2 * np.pi * ((times - t_start) % ui) / ui
    mean = np.angle(np.mean(np.exp(1j * angles)))
    offsets = np.angle(np.exp(1j * (angles - mean))) * ui / (2 * np.pi)
    return float(offsets.max() - offsets.min())


def plot_eye(t, v, result, ui, t_first, n_bits, path, title=None):
    """Eye diagram PNG, folded at one UI and spanning two, with the threshold and centre phase marked."""
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    t_first = _finite(t_first, "t_first")
    n_bits = _bit_count(n_bits, 1)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    # each trace runs from one UI before the centre to one UI after it
    points = 128
    offsets = np.linspace(-ui, ui, 2 * points + 1)
    segments = []
    for n in range(n_bits):
        times = t_first + n * ui + result.centre_phase + offsets
        keep = (times >= t[0]) & (times <= t[-1])
        if np.count_nonzero(keep) < 2:
            continue
        segments.append(np.column_stack((offsets[keep] / ui, np.interp(times[keep], t, v) * 1e3)))
    if not segments:
        raise MeasureError("no bit of the window lies inside the waveform")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.5, alpha=0.4))
    axes.axhline(THRESHOLD * 1e3, color="black", linewidth=0.8, label="threshold")
    axes.axvline(0.0, color="tab:red", linewidth=0.8, linestyle="--", label="centre phase")
    axes.autoscale()
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from centre phase (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title or "eye")
    axes.text(0.02, 0.02,
              f"height {result.eye_height * 1e3:.1f} mV, width {result.eye_width_ui:.3f} UI, "
              f"{result.bit_errors} errors in {result.bits_compared} bits",
              transform=axes.transAxes, fontsize=8)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path
