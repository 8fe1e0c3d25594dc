import functools
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx import firmware, lane, sideband, training  # noqa: E402
from mertx.phase import PhaseModel  # noqa: E402

import fake_link  # noqa: E402
from spoiled_sideband import EVERY  # noqa: E402

SKEW_PS = (0.0, 9.0, -14.0, 5.0)
STEP_PS = 2.2
REGISTERS = firmware.REGISTERS
STATUS = firmware.STATUS
LIMITS = firmware.Limits()

# the cases that only need a few codes searched aim low, which clears at the eleventh code
LOW = {"height_mv": 35, "width_ui": 0.45}
CASES = (
    training.Case("clears", "table"),
    training.Case("stale", "table", stale=True, **LOW),
    training.Case("two_garbled", "table", garbled=(4, 5), **LOW),
    training.Case("three_garbled", "table", garbled=(4, 5, 6), **LOW),
    training.Case("lost_once", "table", lost=(3,), **LOW),
    training.Case("all_lost", "table", lost=EVERY, **LOW),
    training.Case("bias_lost", "table", bias_lost_at_request=5, **LOW),
    training.Case("wrong_id", "table", identity=0x5A),
    training.Case("beyond_trim_range", "table", phase_skew_ps=(0.0, 0.0, 100.0, 0.0)),
    training.Case("bias_timeout", "table", bias_ok=0),
)


def every_code():
    for swing in range(8):
        yield lane.Codes(swing, 0, 0, 0)
        for pe_i in range(4):
            for pe_dur in range(8):
                yield lane.Codes(swing, 1, pe_i, pe_dur)


def short_codes(codes):
    return (codes.swing, codes.pe_en, codes.pe_i, codes.pe_dur)


def cheapest_clearing(height_mv, width_ui):
    link = fake_link.TableLink()
    order = sorted(every_code(), key=link.supply_current_ma)
    clearing = [codes for codes in order
                if link.margin(codes)[0] >= height_mv and link.margin(codes)[1] >= width_ui - 1e-9]
    return short_codes(clearing[0]), order.index(clearing[0]) + 1


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    links = {"table": functools.partial(fake_link.TableLink)}
    model = PhaseModel.linear(step_ps=STEP_PS, skew_ps=SKEW_PS, offset_v=0.003)
    return model, training.run_cases(CASES, model, links, tmp_path_factory.mktemp("training"))


def state_of(sequence):
    return (sequence & REGISTERS["MERTX_SEQ_STATE_MASK"]) >> REGISTERS["MERTX_SEQ_STATE_SHIFT"]


def flag_of(sequence):
    return (sequence & REGISTERS["MERTX_SEQ_FLAG_MASK"]) >> REGISTERS["MERTX_SEQ_FLAG_SHIFT"]


def assert_off(outcome, reported=True):
    """Sequencer idle, both enables low, codes and the word source back at reset, and reported so."""
    left = outcome.left
    assert left["seq_state"] == REGISTERS["MERTX_SEQ_STATE_IDLE"], left
    assert (left["drv_en"], left["bias_en"], left["pe_en"], left["loop_busy"]) == (0, 0, 0, 0), left
    assert outcome.registers == lane.Codes()
    assert outcome.ports == lane.Codes(pe_en=0), "pe_en is held low at the pin while the driver is off"
    assert left["ctrl"] == REGISTERS["MERTX_CTRL_RESET"]
    assert left["calcfg"] == REGISTERS["MERTX_CALCFG_RESET"]
    assert left["b"] == 0
    pe = REGISTERS["MERTX_PE_RESET"]
    assert not reported or short_codes(outcome.training.codes) == (REGISTERS["MERTX_SWING_RESET"], pe & 1, (pe >> 1) & 3, (pe >> 3) & 7)


def code_changes(history):
    changes, previous = [], None
    for cycle, state in history:
        if previous is not None and state.codes != previous:
            changes.append(cycle)
        previous = state.codes
    return changes


def test_cheapest_clearing_code_on_the_logic(outcomes):
    _, results = outcomes
    outcome = results["clears"]
    link = fake_link.TableLink()
    expected, tried = cheapest_clearing(75, 0.55)

    assert outcome.training.ok, outcome.training.status_name
    assert short_codes(outcome.training.codes) == expected
    assert outcome.training.codes_tried == tried
    assert (outcome.training.requests, outcome.training.repeats) == (tried, 0)
    assert outcome.ports == outcome.registers == outcome.training.codes
    training.check_outcome(outcome)

    # the sideband was asked in order of supply current, for the codes on the ports
    currents = [link.supply_current_ma(answer[0]) for answer in outcome.answers]
    assert currents == sorted(currents)
    assert outcome.training.codes_tried == len(outcome.answers)
    assert state_of(outcome.training.sequence) == REGISTERS["MERTX_SEQ_STATE_READY"]
    assert outcome.left["drv_en"] == 1 and outcome.left["seq_state"] == REGISTERS["MERTX_SEQ_STATE_READY"]


def test_trims_from_the_loop(outcomes):
    model, results = outcomes
    trims = results["clears"].training.codes.trims
    assert trims[0] == 32
    assert trims != (32, 32, 32, 32)
    assert max(abs(ui - 500) for ui in model.ui_ps(trims)) < 2 * STEP_PS
    assert results["clears"].strobes > 0


@pytest.mark.parametrize("name", ["clears", "stale", "two_garbled", "lost_once"])
def test_answers_come_from_codes_held_through_the_window(outcomes, name):
    _, results = outcomes
    outcome = results[name]
    history = outcome.history
    changes = code_changes(history)
    good = [exchange for exchange in outcome.exchanges if exchange["fate"] == "good"]
    assert len(good) == outcome.training.codes_tried

    for exchange in outcome.exchanges:
        start = exchange["cycle"]
        # every request waits out the settle time after the code change before it
        assert start - max(cycle for cycle in changes if cycle <= start) >= LIMITS.settle_cycles
        if exchange in good:
            window = [state for cycle, state in history if start < cycle < start + sideband.WINDOW_CYCLES]
            held = [state for cycle, state in history if cycle <= start][-1:] + window
            assert all(state.codes == exchange["codes"] and state.open for state in held)
            assert exchange["line"].startswith(f"MARGIN n={exchange['number']} ")

    numbers = [exchange["number"] for exchange in outcome.exchanges]
    assert numbers == list(range(1, len(numbers) + 1))
    assert short_codes(outcome.answers[-1][0]) == short_codes(outcome.training.codes)


def test_stale_answer_is_rejected(outcomes):
    _, results = outcomes
    outcome = results["stale"]
    expected, tried = cheapest_clearing(**LOW)
    assert outcome.training.ok, outcome.training.status_name
    assert short_codes(outcome.training.codes) == expected
    assert outcome.training.codes_tried == tried
    assert [exchange["fate"] for exchange in outcome.exchanges] == ["good"] + ["stale", "good"] * (tried - 1)
    assert outcome.training.repeats == tried - 1

    # each stale line carries the number and eye of the request before it
    for before, exchange in zip(outcome.exchanges, outcome.exchanges[1:]):
        if exchange["fate"] == "stale":
            assert exchange["line"] == before["line"]
            assert not exchange["line"].startswith(f"MARGIN n={exchange['number']} ")
    link = fake_link.TableLink()
    height, width = link.margin(outcome.training.codes)
    assert (outcome.training.height_mv, outcome.training.width_ui) == pytest.approx((height, width))


def test_two_garbled_lines_then_a_good_one_train(outcomes):
    _, results = outcomes
    outcome = results["two_garbled"]
    expected, tried = cheapest_clearing(**LOW)
    assert outcome.training.ok, outcome.training.status_name
    assert short_codes(outcome.training.codes) == expected
    assert (outcome.training.requests, outcome.training.repeats) == (tried + 2, 2)
    fates = [exchange["fate"] for exchange in outcome.exchanges[3:6]]
    assert fates == ["garbled", "garbled", "good"]
    assert len({short_codes(exchange["codes"]) for exchange in outcome.exchanges[3:6]}) == 1


def test_three_garbled_lines_stop_training(outcomes):
    _, results = outcomes
    outcome = results["three_garbled"]
    assert outcome.training.status == STATUS["MERTX_ERROR_SIDEBAND"], outcome.training.status_name
    assert (outcome.training.codes_tried, outcome.training.requests, outcome.training.repeats) == (3, 6, 2)
    assert_off(outcome)
    with pytest.raises(training.TrainingError, match="garbled"):
        training.check_outcome(outcome)


def test_lost_answer_is_asked_for_again(outcomes):
    _, results = outcomes
    outcome = results["lost_once"]
    expected, tried = cheapest_clearing(**LOW)
    assert outcome.training.ok, outcome.training.status_name
    assert short_codes(outcome.training.codes) == expected
    assert (outcome.training.requests, outcome.training.repeats) == (tried + 1, 1)
    lost, again = outcome.exchanges[2:4]
    assert lost["fate"] == "lost" and lost["line"] is None
    assert again["codes"] == lost["codes"]
    assert again["cycle"] - lost["cycle"] >= LIMITS.answer_cycles


def test_every_answer_lost_stops_training(outcomes):
    _, results = outcomes
    outcome = results["all_lost"]
    assert outcome.training.status == STATUS["MERTX_ERROR_NO_ANSWER"], outcome.training.status_name
    assert (outcome.training.codes_tried, outcome.training.requests) == (0, 3)
    assert_off(outcome)


def test_wrong_identity_writes_nothing(outcomes):
    _, results = outcomes
    outcome = results["wrong_id"]
    assert outcome.training.status == STATUS["MERTX_ERROR_ID"], outcome.training.status_name
    assert outcome.write_frames == 0
    assert outcome.exchanges == []
    assert outcome.training.codes == lane.Codes(0, 0, 0, 0, (0, 0, 0, 0)), "nothing is known of the device"
    assert_off(outcome, reported=False)


def test_write_frames_reach_the_logic(outcomes):
    # the count that proves the wrong-ID case wrote nothing sees every write of the other cases
    _, results = outcomes
    for outcome in results.values():
        assert outcome.write_frames == outcome.write_calls
    assert results["clears"].write_frames >= results["clears"].training.codes_tried + 4
    assert results["wrong_id"].write_calls == 0


def test_bias_lost_during_the_search_is_a_halt(outcomes):
    _, results = outcomes
    outcome = results["bias_lost"]
    assert outcome.training.status == STATUS["MERTX_ERROR_BIAS_LOST"], outcome.training.status_name
    assert flag_of(outcome.training.sequence) == REGISTERS["MERTX_SEQ_FLAG_BIAS_LOST"]
    assert state_of(outcome.training.sequence) == REGISTERS["MERTX_SEQ_STATE_HALT"]
    assert outcome.left["seq_flag"] == REGISTERS["MERTX_SEQ_FLAG_BIAS_LOST"], "SEQ.stop keeps the flag"
    assert outcome.training.codes_tried == 4 and outcome.training.requests == 5
    assert outcome.exchanges[-1]["line"].startswith("MARGIN n=5 h=0 w=0 ")
    assert_off(outcome)


@pytest.mark.parametrize("name", ["three_garbled", "all_lost", "bias_lost"])
def test_error_after_ready_leaves_the_lane_off(outcomes, name):
    _, results = outcomes
    outcome = results[name]
    assert not (outcome.training.ok or outcome.training.no_code)
    assert state_of(outcome.training.sequence) in (REGISTERS["MERTX_SEQ_STATE_READY"], REGISTERS["MERTX_SEQ_STATE_HALT"])
    assert outcome.training.codes.trims == (32, 32, 32, 32)
    assert not outcome.history[-1][1].driving
    assert_off(outcome)


def test_missing_link_fails(tmp_path):
    with pytest.raises(training.TrainingError, match="no link model"):
        training.run_cases((training.Case("long", "long"),), PhaseModel.linear(), {}, tmp_path)


def test_phase_beyond_the_trim_range_is_a_calibration_failure(outcomes):
    _, results = outcomes
    outcome = results["beyond_trim_range"]
    assert outcome.training.status == STATUS["MERTX_ERROR_CALIBRATION"], outcome.training.status_name
    calibration = outcome.training.calibration
    assert calibration & REGISTERS["MERTX_CAL_DONE_MASK"] and calibration & REGISTERS["MERTX_CAL_FAIL_MASK"]
    sat = (calibration & REGISTERS["MERTX_CAL_SAT_MASK"]) >> REGISTERS["MERTX_CAL_SAT_SHIFT"]
    assert sat == REGISTERS["MERTX_CAL_SAT_TRIM2"]
    assert flag_of(outcome.training.sequence) == REGISTERS["MERTX_SEQ_FLAG_CAL_FAIL"]
    assert outcome.training.codes_tried == 0
    assert_off(outcome)


def test_bias_timeout_is_reported(outcomes):
    _, results = outcomes
    outcome = results["bias_timeout"]
    assert outcome.training.status == STATUS["MERTX_ERROR_BIAS"], outcome.training.status_name
    assert flag_of(outcome.training.sequence) == REGISTERS["MERTX_SEQ_FLAG_BIAS_TIMEOUT"]
    assert outcome.strobes == 0 and outcome.training.codes_tried == 0
    assert_off(outcome)
