import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx.stateye import EyeError, crossing_time, stat_eye, step_of_pulse  # noqa: E402

DT = 1e-12
UI = 500e-12
SAMPLES = 500
START = 4000
SIGMA = 1e-3
Q = norm.isf(1e-12)


def rectangle(height=0.1, cursors=None, size=20000):
    """A one-UI pulse starting at START, with other cursors placed k UIs away."""
    pulse = np.zeros(size)
    pulse[START:START + SAMPLES] = height
    for k, value in (cursors or {}).items():
        pulse[START + k * SAMPLES:START + (k + 1) * SAMPLES] = value
    return pulse


def opening(main, cursors):
    """2u with P(main + sum b_k c_k + n < u) = 1e-12, by direct sum over the patterns."""
    patterns = np.array(np.meshgrid(*[[-c, c] for c in cursors])).reshape(len(cursors), -1).sum(axis=0)

    def excess(u):
        return norm.cdf((u - main - patterns) / SIGMA).mean() - 1e-12

    return 2 * brentq(excess, -1.0, main)


def test_q_of_the_error_ratio():
    assert Q == pytest.approx(7.034, abs=1e-3)


def test_no_interference_gives_two_a_less_two_q_sigma():
    eye = stat_eye(rectangle(0.1), DT, UI)
    assert eye.height == pytest.approx(0.2 - 2 * Q * SIGMA, abs=5e-6)
    assert eye.ber == 1e-12 and eye.noise_rms == SIGMA and eye.jitter_rms == 1e-12


def test_height_follows_amplitude_and_noise():
    assert stat_eye(rectangle(0.05), DT, UI).height == pytest.approx(0.1 - 2 * Q * SIGMA, abs=5e-6)
    eye = stat_eye(rectangle(0.1), DT, UI, noise_rms=2e-3)
    assert eye.height == pytest.approx(0.2 - 4 * Q * SIGMA, abs=1e-5)


def test_jitter_takes_its_tail_off_each_edge():
    # a rectangle's edges are steps, so 1 ps rms jitter closes Q ps at each side
    plain = stat_eye(rectangle(0.1), DT, UI, jitter_rms=0)
    jittered = stat_eye(rectangle(0.1), DT, UI)
    assert plain.width_ui == pytest.approx(1.0, abs=0.003)
    assert jittered.width_ui == pytest.approx(1.0 - 2 * Q * 1e-12 / UI, abs=0.004)


def test_one_post_cursor_closes_the_eye_by_twice_it():
    clean = stat_eye(rectangle(0.1), DT, UI).height
    eye = stat_eye(rectangle(0.1, {1: 0.02}), DT, UI)
    assert eye.height == pytest.approx(opening(0.1, [0.02]), abs=5e-6)
    assert clean - eye.height == pytest.approx(0.04, abs=3e-4)


def test_cursor_sign_does_not_matter():
    positive = stat_eye(rectangle(0.1, {1: 0.02}), DT, UI).height
    negative = stat_eye(rectangle(0.1, {1: -0.02}), DT, UI).height
    assert negative == pytest.approx(positive, abs=5e-6)


@pytest.mark.parametrize("pre, post", [(0.03, 0.01), (0.01, 0.03)])
def test_unequal_cursors_in_both_orders(pre, post):
    eye = stat_eye(rectangle(0.1, {-1: pre, 1: post}), DT, UI)
    assert eye.height == pytest.approx(opening(0.1, [pre, post]), abs=5e-6)
    # the worst pattern has a probability of 1/4, which moves the tail by about 0.2 sigma a side
    assert eye.height == pytest.approx(0.2 - 2 * (pre + post) - 2 * Q * SIGMA, abs=6e-4)


def test_many_cursors_against_the_pattern_sum():
    cursors = {1: 0.012, 2: -0.007, 3: 0.004, -1: 0.006, 5: 0.0025}
    eye = stat_eye(rectangle(0.1, cursors), DT, UI)
    assert eye.height == pytest.approx(opening(0.1, list(cursors.values())), abs=1e-5)


def test_eye_closed_by_interference():
    eye = stat_eye(rectangle(0.1, {1: 0.06, 2: 0.05}), DT, UI)
    assert eye.height == 0.0 and eye.width_ui == 0.0


def test_swapped_sign_inverts_and_closes():
    eye = stat_eye(-rectangle(0.1), DT, UI)
    assert eye.height == 0.0 and eye.width_ui == 0.0


def test_smooth_pulse_opens_around_its_peak():
    time = np.arange(30000) * DT
    pulse = 0.1 * np.exp(-0.5 * ((time - 5e-9) / 200e-12) ** 2)
    eye = stat_eye(pulse, DT, UI)
    wider = stat_eye(0.1 * np.exp(-0.5 * ((time - 5e-9) / 300e-12) ** 2), DT, UI)
    assert 0.85 < eye.width_ui < 0.99
    assert wider.width_ui < eye.width_ui and wider.height < eye.height
    assert 0 < eye.height < 2 * pulse.max()
    assert abs(eye.best_phase - 5e-9) < 10e-12


def test_step_and_crossing():
    step = step_of_pulse(rectangle(0.1), SAMPLES)
    assert step[-1] == pytest.approx(0.2)
    assert crossing_time(rectangle(0.1), DT, UI) == pytest.approx(START * DT)


@pytest.mark.parametrize("pulse, keywords", [
    (np.array([np.nan, 1.0, 2.0]), {}),
    (np.ones((2, 2)), {}),
    (rectangle(0.1), {"ber": 0.0}),
    (rectangle(0.1), {"noise_rms": -1e-3}),
    (rectangle(0.1), {"jitter_rms": -1e-12}),
    (rectangle(0.1), {"phase_step": 7e-12}),
])
def test_bad_input_fails(pulse, keywords):
    with pytest.raises(EyeError):
        stat_eye(pulse, DT, UI, **keywords)


def test_ui_not_a_whole_number_of_samples_fails():
    with pytest.raises(EyeError):
        stat_eye(rectangle(0.1), 0.3e-12, UI)
