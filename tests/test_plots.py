import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from mertx import plots  # noqa: E402

DT = 1e-12
UI = 500e-12


def square_pulse(height, start=100e-12, points=4000):
    pulse = np.zeros(points)
    first = int(round(start / DT))
    pulse[first:first + int(round(UI / DT))] = height
    return pulse


def log10_q(x):
    return math.log10(0.5 * math.erfc(x / math.sqrt(2.0)))


@pytest.mark.parametrize("height_mv", [3.0, 5.0])
def test_bathtub_floor_is_the_noise_tail(height_mv):
    phase, log10_ber = plots.bathtub(square_pulse(height_mv * 1e-3), DT, UI, noise_rms=1e-3)
    assert log10_ber.min() == pytest.approx(log10_q(height_mv), abs=0.02)
    assert phase[0] < 0 < 1 < phase[-1]


def test_bathtub_walls_follow_the_pulse():
    phase, log10_ber = plots.bathtub(square_pulse(4e-3), DT, UI, noise_rms=1e-3)
    inside = (phase > 0.05) & (phase < 0.95)
    outside = (phase < -0.05) | (phase > 1.05)
    assert log10_ber[inside].max() < -4
    assert log10_ber[outside].min() > -1


def test_bathtub_rejects_inverted_or_garbled_pulses():
    with pytest.raises(ValueError):
        plots.bathtub(-square_pulse(5e-3), DT, UI)
    broken = square_pulse(5e-3)
    broken[300] = np.nan
    with pytest.raises(ValueError):
        plots.bathtub(broken, DT, UI)


def test_search_plot_needs_answers(tmp_path):
    with pytest.raises(ValueError):
        plots.plot_search([], 75, 0.55, tmp_path / "search.png", "empty")
    path = plots.plot_search([(None, 60.0, 0.5), (None, 80.0, 0.6)], 75, 0.55, tmp_path / "search.png", "two")
    assert path.is_file()
