import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx.measure import (  # noqa: E402
    MeasureError, energy_per_bit, eye_scan, longest_circular_run, pick_centre, plot_eye,
)
from mertx.prbs import prbs7  # noqa: E402

UI = 500e-12
STEP = 5e-12
SENT = prbs7(3 * 127)
OFFSET = 10
COMPARED = 254


def nonuniform(t, v, count, seed=1):
    """Add points at random times, on the same piecewise-linear waveform."""
    rng = np.random.default_rng(seed)
    extra = rng.uniform(t[0], t[-1], count)
    grid = np.unique(np.concatenate((t, extra)))
    return grid, np.interp(grid, t, v)


def nrz(levels, edge, rise_shift=0.0, fall_shift=0.0, delay=0.0):
    """Linear edges of length `edge` starting at each bit boundary, rises and falls moved apart."""
    t = [0.0]
    v = [levels[0]]
    for m in range(1, len(levels)):
        shift = rise_shift if levels[m] > levels[m - 1] else fall_shift
        start = delay + m * UI + shift
        t += [start, start + edge]
        v += [levels[m - 1], levels[m]]
    t.append(delay + len(levels) * UI + UI)
    v.append(levels[-1])
    return nonuniform(np.array(t), np.array(v), 4 * len(levels))


def levels_of(bits, high=0.2, low=-0.2):
    return np.where(np.asarray(bits) == 1, high, low).astype(float)


def waveform_bits(count=COMPARED + 8):
    return SENT[OFFSET:OFFSET + count]


def isolated(bits, value, start):
    """First bit at or after start that differs from both neighbours, so no edge can help it."""
    for index in range(start, start + 40):
        if bits[index] == value and bits[index - 1] != value and bits[index + 1] != value:
            return index
    raise AssertionError("no isolated bit")


def scan(t, v, t_first=2 * UI, n_bits=COMPARED, step=STEP):
    return eye_scan(t, v, SENT, UI, t_first, n_bits, step)


# ideal and distorted NRZ

def test_ideal_nrz():
    t, v = nrz(levels_of(waveform_bits()), 100e-12)
    eye = scan(t, v)
    assert eye.eye_height == pytest.approx(0.400, abs=1e-9)
    assert eye.bit_errors == 0 and eye.bits_compared == COMPARED
    # jitter-free edges all cross at 50 ps, so only that phase can fail
    assert eye.eye_width_ui >= 1 - STEP / UI - 1e-9
    assert eye.lag == OFFSET + 2


def test_duty_cycle_distortion_width():
    # crossings 100 ps apart leave 400 ps error-free, with 300 ps flat at full level
    t, v = nrz(levels_of(waveform_bits()), 100e-12, rise_shift=50e-12, fall_shift=-50e-12)
    eye = scan(t, v)
    assert eye.eye_width_ui == pytest.approx(0.8, abs=STEP / UI + 1e-9)
    assert eye.eye_height == pytest.approx(0.400, abs=1e-9)
    assert eye.centre_phase == pytest.approx(300e-12, abs=STEP + 1e-15)
    assert eye.bit_errors == 0
    assert eye.lag == OFFSET + 2


def test_width_wraps_past_one_ui():
    t, v = nrz(levels_of(waveform_bits()), 100e-12, rise_shift=50e-12, fall_shift=-50e-12)
    eye = scan(t, v, t_first=2 * UI + 350e-12)
    assert eye.eye_width_ui == pytest.approx(0.8, abs=STEP / UI + 1e-9)
    assert eye.centre_phase == pytest.approx(450e-12, abs=STEP + 1e-15)
    assert eye.bit_errors == 0
    # the centre lies past the next boundary, so its bit is one later
    assert eye.lag == OFFSET + 3
    assert set(np.unique(eye.lags[eye.errors == 0])) == {OFFSET + 2, OFFSET + 3}


def test_scaling_doubles_height():
    t, v = nrz(levels_of(waveform_bits()), 100e-12, rise_shift=50e-12, fall_shift=-50e-12)
    single = scan(t, v)
    double = scan(t, 2 * v)
    assert double.eye_height == pytest.approx(2 * single.eye_height, rel=1e-9, abs=0)
    assert double.eye_width_ui == pytest.approx(single.eye_width_ui)


def test_inverted_waveform_is_errors():
    t, v = nrz(levels_of(waveform_bits()), 100e-12)
    eye = scan(t, -v)
    # away from the crossing, the best non-inverted lag of a PRBS7 agrees on one bit more than
    # half of each period
    clean = np.abs(eye.phases - 50e-12) > 1.5 * STEP
    assert np.all(eye.errors[clean] == 126)
    assert eye.bit_errors > COMPARED // 3
    assert eye.eye_width_ui == 0
    assert eye.eye_height == pytest.approx(-0.400, abs=1e-9)


@pytest.mark.parametrize("k", [1, 3])
def test_delay_moves_lag(k):
    t, v = nrz(levels_of(waveform_bits()), 100e-12)
    base = scan(t, v)
    t, v = nrz(levels_of(waveform_bits()), 100e-12, delay=k * UI)
    delayed = scan(t, v)
    assert delayed.lag == base.lag - k
    assert delayed.bit_errors == 0
    assert delayed.eye_height == pytest.approx(base.eye_height, abs=1e-9)


# worst bits, both orders

@pytest.mark.parametrize("where", [5, COMPARED - 40])
def test_weak_one_sets_height(where):
    bits = waveform_bits()
    levels = levels_of(bits)
    index = isolated(bits, 1, 2 + where)
    assert 2 < index < COMPARED
    levels[index] = 0.05
    t, v = nrz(levels, 100e-12)
    eye = scan(t, v)
    assert eye.eye_height == pytest.approx(0.250, abs=1e-9)
    assert eye.bit_errors == 0


@pytest.mark.parametrize("one_first", [True, False])
def test_weak_one_and_weak_zero(one_first):
    bits = waveform_bits()
    levels = levels_of(bits)
    early, late = 2 + 10, COMPARED - 40
    one_at = early if one_first else late
    zero_at = late if one_first else early
    one_at = isolated(bits, 1, one_at)
    zero_at = isolated(bits, 0, zero_at)
    assert 2 < min(one_at, zero_at) and max(one_at, zero_at) < COMPARED
    levels[one_at] = 0.05
    levels[zero_at] = -0.08
    t, v = nrz(levels, 100e-12)
    eye = scan(t, v)
    assert eye.eye_height == pytest.approx(0.130, abs=1e-9)


def test_isi_pattern():
    # v at each bit centre is 0.2 s[n] + 0.05 s[n-1], linear between centres. Crossings fall at
    # 0.5 UI (after a change) and 0.625 UI (after a repeat), and the worst centre levels are +-0.15 V.
    bits = waveform_bits()
    symbols = 2.0 * bits - 1.0
    centres = 0.2 * symbols[1:] + 0.05 * symbols[:-1]
    times = (np.arange(1, bits.size) + 0.5) * UI
    t, v = nonuniform(times, centres, 1000)
    step = UI / 200
    eye = scan(t, v, t_first=2.5 * UI, n_bits=COMPARED, step=step)
    assert eye.eye_height == pytest.approx(0.300, abs=1e-9)
    assert eye.best_phase == pytest.approx(0.0, abs=1e-15)
    assert eye.eye_width_ui == pytest.approx(0.875, abs=1.5 * step / UI)
    assert eye.bit_errors == 0
    errors = eye.errors[(eye.phases > 0.51 * UI) & (eye.phases < 0.615 * UI)]
    assert errors.size > 0 and np.all(errors > 0)


def test_noisy_eye_has_no_clean_phase():
    bits = waveform_bits()
    levels = levels_of(bits)
    rng = np.random.default_rng(7)
    t, v = nrz(levels, 100e-12)
    v = v + rng.normal(0, 0.12, v.size)
    eye = scan(t, v)
    assert eye.eye_width_ui == 0
    assert eye.bit_errors == eye.errors.min() > 0
    assert eye.eye_height < 0


# centre and run choice, both orders

def test_longest_run_both_orders():
    short_first = [True] * 3 + [False] + [True] * 5 + [False]
    long_first = [True] * 5 + [False] + [True] * 3 + [False]
    assert longest_circular_run(short_first) == [(4, 5)]
    assert longest_circular_run(long_first) == [(0, 5)]


def test_longest_run_wraps():
    mask = [True] * 2 + [False] * 3 + [True] * 2 + [False] + [True] * 2
    assert longest_circular_run(mask) == [(8, 4)]
    assert longest_circular_run([False] * 4) == []
    assert longest_circular_run([True] * 4) == [(0, 4)]


def test_centre_of_run():
    errors = [0, 0, 0, 2, 0, 0, 0, 0, 0, 1]
    openings = np.zeros(10)
    assert pick_centre(errors, openings) == (6, 5)
    assert pick_centre(errors[::-1], openings) == (3, 5)


def test_equal_runs_take_larger_opening():
    errors = [0, 0, 0, 1, 0, 0, 0, 1]
    assert pick_centre(errors, [0, 0.2, 0, 0, 0, 0.1, 0, 0]) == (1, 3)
    assert pick_centre(errors, [0, 0.1, 0, 0, 0, 0.2, 0, 0]) == (5, 3)


def test_centre_without_clean_phase():
    assert pick_centre([3, 1, 1, 4], [0.0, -0.10, -0.05, 0.0]) == (2, 0)
    assert pick_centre([4, 1, 1, 3], [0.0, -0.05, -0.10, 0.0]) == (1, 0)
    assert pick_centre([2, 5, 1, 2], [0.3, 0.3, -0.2, 0.3]) == (2, 0)


# bad eye inputs

def good_inputs():
    t, v = nrz(levels_of(waveform_bits()), 100e-12)
    return dict(t=t, v=v, sent=SENT, ui=UI, t_first=2 * UI, n_bits=COMPARED, phase_step=STEP)


@pytest.mark.parametrize("change, message", [
    (lambda a: a.update(t=np.array([]), v=np.array([])), "needs at least 2"),
    (lambda a: a.update(v=a["v"][:-1]), "points but"),
    (lambda a: a.update(t=a["t"][::-1].copy(), v=a["v"][::-1].copy()), "not strictly increasing"),
    (lambda a: a["v"].__setitem__(100, np.nan), "NaN"),
    (lambda a: a["t"].__setitem__(100, np.nan), "NaN"),
    (lambda a: a.update(t_first=-1e-12), "outside the waveform"),
    (lambda a: a.update(t_first=10 * UI), "outside the waveform"),
    (lambda a: a.update(n_bits=8), "at least"),
    (lambda a: a.update(n_bits=100.0), "whole number"),
    (lambda a: a.update(sent=SENT[:100]), "fewer than"),
    (lambda a: a.update(sent=2 * SENT), "other than 0 and 1"),
    (lambda a: a.update(sent=np.ones(400, dtype=int)), "all one value"),
    (lambda a: a.update(phase_step=3e-12), "whole number"),
    (lambda a: a.update(ui=0.0), "positive"),
    (lambda a: a.update(ui=float("nan")), "positive"),
])
def test_eye_bad_inputs(change, message):
    arguments = good_inputs()
    arguments["t"] = arguments["t"].copy()
    arguments["v"] = arguments["v"].copy()
    change(arguments)
    with pytest.raises(MeasureError, match=message):
        eye_scan(**arguments)


# energy

def supply_grid(stop=70e-9, count=400, seed=3):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, stop], rng.uniform(0, stop, count))))


def test_energy_constant_current():
    t = supply_grid()
    energy = energy_per_bit(t, {"vdd_drv": np.full(t.size, 10e-3)}, 1.8, 3.3e-9, 127, UI)
    assert energy.per_bit == pytest.approx(9e-12, rel=1e-12, abs=0)
    total, split = energy
    assert split == {"vdd_drv": pytest.approx(9e-12, rel=1e-12, abs=0)}


def test_energy_split_adds_up():
    t = supply_grid()
    currents = {"vdd_drv": np.full(t.size, 10e-3), "vdd_clk": np.full(t.size, 2.5e-3)}
    total, split = energy_per_bit(t, currents, 1.8, 1.7e-9, 127, UI)
    assert split["vdd_drv"] == pytest.approx(9e-12, rel=1e-12, abs=0)
    assert split["vdd_clk"] == pytest.approx(2.25e-12, rel=1e-12, abs=0)
    assert total == pytest.approx(11.25e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("t_start", [1.23e-9, 5.77e-9])
def test_energy_ramp_window_ends(t_start):
    # i = k t is exact under the trapezoid rule, so only the window ends can be wrong
    t = supply_grid(stop=140e-9)
    slope = 1e-3 / 1e-9
    n_bits = 254
    t_stop = t_start + n_bits * UI
    expected = 1.8 * slope * (t_stop ** 2 - t_start ** 2) / 2 / n_bits
    total, _ = energy_per_bit(t, {"vdd": slope * t}, 1.8, t_start, n_bits, UI)
    assert total == pytest.approx(expected, rel=1e-12, abs=0)


def test_energy_pulse_cut_by_window():
    # 20 mA for 1 ns from 10 ns, 10 ps edges, with the window opening 0.5 ns into the pulse
    t = np.array([0, 10e-9, 10.01e-9, 11.01e-9, 11.02e-9, 80e-9])
    i = np.array([0, 0, 20e-3, 20e-3, 0, 0])
    t, i = nonuniform(t, i, 300)
    total, _ = energy_per_bit(t, {"vdd": i}, 1.8, 10.51e-9, 127, UI)
    expected = 1.8 * (20e-3 * 0.5e-9 + 0.5 * 20e-3 * 10e-12) / 127
    assert total == pytest.approx(expected, rel=1e-9, abs=0)


def good_energy():
    t = supply_grid()
    return dict(t=t, currents={"vdd": np.full(t.size, 1e-3)}, vdd=1.8, t_start=1e-9, n_bits=127, ui=UI)


@pytest.mark.parametrize("change, message", [
    (lambda a: a.update(n_bits=128), "PRBS7 periods"),
    (lambda a: a.update(n_bits=0), "at least"),
    (lambda a: a.update(n_bits=126), "at least"),
    (lambda a: a.update(t_start=-1e-9), "outside the waveform"),
    (lambda a: a.update(t_start=10e-9), "outside the waveform"),
    (lambda a: a.update(currents={}), "non-empty dict"),
    (lambda a: a.update(currents={"vdd": np.full(10, 1e-3)}), "points but"),
    (lambda a: a.update(currents={"vdd": -a["currents"]["vdd"]}), "negative energy"),
    (lambda a: a["currents"]["vdd"].__setitem__(5, np.nan), "NaN"),
    (lambda a: a.update(t=np.array([]), currents={"vdd": np.array([])}), "needs at least 2"),
    (lambda a: a["t"].__setitem__(5, a["t"][4]), "not strictly increasing"),
    (lambda a: a.update(vdd=0.0), "positive"),
])
def test_energy_bad_inputs(change, message):
    arguments = good_energy()
    arguments["t"] = arguments["t"].copy()
    change(arguments)
    with pytest.raises(MeasureError, match=message):
        energy_per_bit(**arguments)


# plot

def test_plot_writes_png(tmp_path):
    t, v = nrz(levels_of(waveform_bits()), 100e-12)
    eye = scan(t, v)
    path = plot_eye(t, v, eye, UI, 2 * UI, COMPARED, tmp_path / "eye.png", title="test eye")
    assert Path(path).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
