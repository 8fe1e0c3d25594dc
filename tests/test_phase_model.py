import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx.phase import Comparator, PhaseModel, PhaseModelError, complement  # noqa: E402

CENTRE = (32, 32, 32, 32)


def settled(model, pattern, trims=CENTRE, cycles=2048):
    comparator = Comparator(model)
    comparator.hold(tuple(pattern) * 2, trims, cycles)
    return comparator


# contrasts and their trim dependence

def test_ph2_skew_gives_1100_contrast():
    model = PhaseModel.linear(skew_ps=(0, 0, 10, 0))
    assert model.ui_ps(CENTRE) == pytest.approx((500, 510, 490, 500))
    assert model.contrast_ps("1100", CENTRE) == pytest.approx(20)
    assert model.contrast_ps("0011", CENTRE) == pytest.approx(-20)
    assert model.contrast_ps("1001", CENTRE) == pytest.approx(0)
    assert model.contrast_ps("1010", CENTRE) == pytest.approx(-20)


def test_contrast_reads_0p9_mv_per_ps():
    model = PhaseModel.linear(skew_ps=(0, 0, 10, 0))
    assert settled(model, (1, 1, 0, 0)).second == pytest.approx(18e-3, rel=1e-4)
    low = PhaseModel.linear(skew_ps=(0, 0, 10, 0), vdd=0.9)
    assert settled(low, (1, 1, 0, 0)).second == pytest.approx(9e-3, rel=1e-4)


def test_trim_dependence_follows_the_table():
    model = PhaseModel.linear(step_ps=2.0)
    for trims, expected in (
        ((32, 33, 32, 32), {"1010": 4, "1100": 0, "1001": 4}),
        ((32, 32, 33, 32), {"1010": -4, "1100": 4, "1001": 0}),
        ((32, 32, 32, 33), {"1010": 4, "1100": 0, "1001": -4}),
    ):
        for pattern, contrast in expected.items():
            assert model.contrast_ps(pattern, trims) == pytest.approx(contrast), (trims, pattern)


def test_ph0_skew_moves_ui0_and_ui3():
    model = PhaseModel.linear(skew_ps=(30, 0, 0, 0))
    assert model.ui_ps(CENTRE) == pytest.approx((470, 500, 500, 530))
    assert model.contrast_ps("1010", CENTRE) == pytest.approx(-60)


# comparator signs and offset

def test_decision_follows_the_sign_both_ways():
    late = PhaseModel.linear(skew_ps=(0, 0, 3, 0))
    early = PhaseModel.linear(skew_ps=(0, 0, -3, 0))
    assert settled(late, (1, 1, 0, 0)).decide() == 1
    assert settled(late, complement("1100")).decide() == 0
    assert settled(early, (1, 1, 0, 0)).decide() == 0
    assert settled(early, complement("1100")).decide() == 1


def test_offset_makes_both_decisions_alike():
    # a 2 ps skew is a 4 ps contrast, 3.6 mV, inside a 5 mV offset of either sign
    for offset, decision in ((5e-3, 1), (-5e-3, 0)):
        model = PhaseModel.linear(skew_ps=(0, 0, 2, 0), offset_v=offset)
        assert settled(model, (1, 1, 0, 0)).decide() == decision
        assert settled(model, (0, 0, 1, 1)).decide() == decision


def test_ripple_alternates_with_the_strobe():
    model = PhaseModel.linear(ripple_v=1e-3)
    comparator = settled(model, (1, 0, 1, 0))
    assert [comparator.decide() for _ in range(4)] == [1, 0, 1, 0]


def test_deadband_keeps_the_last_decision():
    model = PhaseModel.linear(skew_ps=(0, 0, 1, 0), deadband_v=2e-3)
    comparator = settled(model, (0, 0, 1, 1))
    assert comparator.decide() == 0
    comparator.hold((1, 1, 0, 0) * 2, CENTRE, 2048)
    assert comparator.decide() == 0
    comparator.hold((1, 1, 0, 0) * 2, (32, 32, 34, 32), 2048)
    assert comparator.decide() == 1


def test_two_sections_settle_slower_than_one():
    model = PhaseModel.linear(skew_ps=(0, 0, 100, 0))
    comparator = Comparator(model)
    comparator.hold((1, 1, 0, 0) * 2, CENTRE, 50)
    # after one tau each, two sections reach 1 - 2/e of the step
    assert comparator.second / 0.18 == pytest.approx(1 - 2 / 2.718281828, abs=0.01)
    stepped = Comparator(model)
    for _ in range(50):
        stepped.cycle((1, 1, 0, 0) * 2, CENTRE)
    assert stepped.second == pytest.approx(comparator.second, rel=1e-9)


def test_round_trip_through_json():
    model = PhaseModel.linear(step_ps=2.5, skew_ps=(1, -2, 3, -4), offset_v=-4e-3, ripple_v=1e-4)
    again = PhaseModel.from_dict(json.loads(json.dumps(model.to_dict())))
    assert again == model


# garbled input

@pytest.mark.parametrize("build", [
    lambda: PhaseModel.linear(skew_ps=(0, 0, 0)),
    lambda: PhaseModel(edges_ps=(0, 500, 1000), trim_delay_ps=((0.0,) * 64,) * 4),
    lambda: PhaseModel(edges_ps=(0, 500, 1000, 1500), trim_delay_ps=((0.0,) * 63,) * 4),
    lambda: PhaseModel(edges_ps=(0, 500, 1000, 1500), trim_delay_ps=((1.0,) * 64,) * 4),
    lambda: PhaseModel(edges_ps=(0, 500, float("nan"), 1500), trim_delay_ps=((0.0,) * 64,) * 4),
    lambda: PhaseModel(edges_ps=(0, 1200, 1000, 1500), trim_delay_ps=((0.0,) * 64,) * 4),
    lambda: PhaseModel.linear(tau_s=0),
    lambda: PhaseModel.linear(ripple_v=-1e-3),
    lambda: PhaseModel.from_dict({"edges_ps": [0, 500, 1000, 1500], "trim_delay_ps": [], "gain": 1}),
])
def test_garbled_model_fails(build):
    with pytest.raises(PhaseModelError):
        build()


@pytest.mark.parametrize("call", [
    lambda model: model.ui_ps((32, 32, 64, 32)),
    lambda model: model.ui_ps((32, 32, 32)),
    lambda model: model.contrast_ps("11x0", CENTRE),
    lambda model: model.contrast_ps("110", CENTRE),
    lambda model: Comparator(model).cycle((1, 1, 0, 0), CENTRE),
    lambda model: Comparator(model).cycle((1, 1, 0, 2, 1, 1, 0, 0), CENTRE),
    lambda model: Comparator(model).hold((1, 1, 0, 0) * 2, CENTRE, -1),
])
def test_garbled_input_fails(call):
    with pytest.raises(PhaseModelError):
        call(PhaseModel.linear())
