import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx.measure import MeasureError, crossing_spread, peak_to_peak  # noqa: E402
from mertx.prbs import prbs7  # noqa: E402

UI = 500e-12
BITS = prbs7(160)


def nrz(rise_shift=0.0, fall_shift=0.0, delay=0.0, edge=50e-12, amplitude=0.1):
    """Linear edges centred on each bit boundary, rises and falls moved apart."""
    levels = np.where(BITS == 1, amplitude, -amplitude)
    t, v = [0.0], [levels[0]]
    for m in range(1, len(levels)):
        if levels[m] == levels[m - 1]:
            continue
        shift = rise_shift if levels[m] > levels[m - 1] else fall_shift
        centre = delay + m * UI + shift
        t += [centre - edge / 2, centre + edge / 2]
        v += [levels[m - 1], levels[m]]
    t.append(len(levels) * UI + UI)
    v.append(levels[-1])
    grid = np.linspace(0, t[-1], 20001)
    return grid, np.interp(grid, t, v)


# crossing spread

def test_aligned_crossings_have_no_spread():
    t, v = nrz()
    assert crossing_spread(t, v, UI, 4 * UI, 127) == pytest.approx(0, abs=0.05e-12)


@pytest.mark.parametrize("rise, fall", [(6e-12, -4e-12), (-4e-12, 6e-12)])
def test_rise_and_fall_apart_give_their_distance(rise, fall):
    t, v = nrz(rise_shift=rise, fall_shift=fall)
    assert crossing_spread(t, v, UI, 4 * UI, 127) == pytest.approx(10e-12, abs=0.1e-12)


def test_spread_straddling_the_fold_is_whole():
    # every crossing sits near the UI boundary of the window, half just before and half just after
    t, v = nrz(rise_shift=4e-12, fall_shift=-4e-12, delay=0.25 * UI)
    near = crossing_spread(t, v, UI, 4 * UI + 0.25 * UI, 127)
    folded = crossing_spread(t, v, UI, 4 * UI, 127)
    assert near == pytest.approx(8e-12, abs=0.1e-12)
    assert folded == pytest.approx(8e-12, abs=0.1e-12)


def test_spread_does_not_depend_on_amplitude():
    t, v = nrz(rise_shift=5e-12)
    small = crossing_spread(t, v, UI, 4 * UI, 127)
    assert crossing_spread(t, 3 * v, UI, 4 * UI, 127) == pytest.approx(small, rel=1e-6)
    assert small == pytest.approx(5e-12, abs=0.1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.zeros_like(v) + 0.1), "zero crossings"),
    (lambda t, v: (t[:-5], v), "points"),
    (lambda t, v: (t, np.where(t > 30e-9, np.nan, v)), "NaN"),
    (lambda t, v: (t[t < 20e-9], v[t < 20e-9]), "outside"),
])
def test_spread_bad_inputs(change, message):
    t, v = change(*nrz())
    with pytest.raises(MeasureError, match=message):
        crossing_spread(t, v, UI, 4 * UI, 127)


# rail peak to peak

def ring(amplitude=0.05, start=2e-9):
    t = np.linspace(0, 20e-9, 4001)
    v = 1.8 + np.where(t > start, amplitude * np.sin(2 * np.pi * 356e6 * (t - start)), 0.0)
    return t, v


def test_ring_peak_to_peak():
    t, v = ring()
    assert peak_to_peak(t, v, 1e-9, 19e-9) == pytest.approx(0.1, rel=1e-3)
    assert peak_to_peak(t, v, 0.2e-9, 1.9e-9) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_larger_swing_wins_in_either_order(first, second):
    t, v = ring(first)
    _, later = ring(second, start=10e-9)
    v = np.where(t > 10e-9, later, v)
    assert peak_to_peak(t, v, 1e-9, 19.9e-9) == pytest.approx(2 * max(first, second), rel=2e-3)


def test_window_ends_are_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert peak_to_peak(t, v, 0.25, 0.5) == pytest.approx(0.25)


@pytest.mark.parametrize("start, stop, message", [
    (5e-9, 4e-9, "not after"), (-1e-9, 4e-9, "outside"), (1e-9, 30e-9, "outside"),
])
def test_peak_to_peak_bad_window(start, stop, message):
    t, v = ring()
    with pytest.raises(MeasureError, match=message):
        peak_to_peak(t, v, start, stop)
