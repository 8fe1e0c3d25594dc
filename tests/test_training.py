import functools
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx import firmware, lane, training  # noqa: E402
from mertx.phase import PhaseModel  # noqa: E402

import fake_link  # noqa: E402

SKEW_PS = (0.0, 9.0, -14.0, 5.0)
STEP_PS = 2.2


def every_code():
    for swing in range(8):
        yield lane.Codes(swing, 0, 0, 0)
        for pe_i in range(4):
            for pe_dur in range(8):
                yield lane.Codes(swing, 1, pe_i, pe_dur)


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    cases = (
        training.Case("clears", "table"),
        training.Case("garbled", "garbled"),
        training.Case("beyond_trim_range", "table", phase_skew_ps=(0.0, 0.0, 100.0, 0.0)),
        training.Case("bias_timeout", "table", bias_ok=0),
    )
    links = {
        "table": functools.partial(fake_link.TableLink),
        "garbled": functools.partial(fake_link.TableLink, garbled_from=1),
    }
    model = PhaseModel.linear(step_ps=STEP_PS, skew_ps=SKEW_PS, offset_v=0.003)
    return model, training.run_cases(cases, model, links, tmp_path_factory.mktemp("training"))


def test_cheapest_clearing_code_on_the_logic(outcomes):
    model, results = outcomes
    outcome = results["clears"]
    link = fake_link.TableLink()
    clearing = [codes for codes in every_code()
                if link.margin(codes)[0] >= 75 and link.margin(codes)[1] >= 0.55 - 1e-9]
    cheapest = min(clearing, key=link.supply_current_ma)

    assert outcome.training.ok, outcome.training.status_name
    codes = outcome.training.codes
    assert (codes.swing, codes.pe_en, codes.pe_i, codes.pe_dur) == \
        (cheapest.swing, cheapest.pe_en, cheapest.pe_i, cheapest.pe_dur)
    assert outcome.ports == codes
    training.check_outcome(outcome)

    # the sideband was asked in order of supply current, for the codes on the ports
    currents = [link.supply_current_ma(answer[0]) for answer in outcome.answers]
    assert currents == sorted(currents)
    assert outcome.training.codes_tried == len(outcome.answers)


def test_trims_from_the_loop(outcomes):
    model, results = outcomes
    trims = results["clears"].training.codes.trims
    assert trims[0] == 32
    assert trims != (32, 32, 32, 32)
    assert max(abs(ui - 500) for ui in model.ui_ps(trims)) < 2 * STEP_PS
    assert results["clears"].strobes > 0


def test_garbled_sideband_leaves_reset_codes(outcomes):
    _, results = outcomes
    outcome = results["garbled"]
    assert outcome.training.status == firmware.STATUS["MERTX_ERROR_SIDEBAND"]
    assert outcome.ports == lane.Codes()
    with pytest.raises(training.TrainingError, match="garbled"):
        training.check_outcome(outcome)


def test_missing_link_fails(tmp_path):
    with pytest.raises(training.TrainingError, match="no link model"):
        training.run_cases((training.Case("long", "long"),), PhaseModel.linear(), {}, tmp_path)


def assert_idle_at_reset(outcome):
    assert outcome.ports == lane.Codes()
    left = outcome.left
    assert (left["drv_en"], left["bias_en"], left["loop_busy"]) == (0, 0, 0), left
    assert left["ctrl"] == firmware.REGISTERS["MERTX_CTRL_RESET"]
    assert left["calcfg"] == firmware.REGISTERS["MERTX_CALCFG_RESET"]
    assert left["b"] == 0, "the word source, held at 0, is back on b0..b7"


def sequence_flags(outcome):
    return outcome.training.sequence >> firmware.REGISTERS["MERTX_SEQ_TIMEOUT_SHIFT"]


def test_phase_beyond_the_trim_range_is_a_calibration_failure(outcomes):
    _, results = outcomes
    outcome = results["beyond_trim_range"]
    registers = firmware.REGISTERS
    assert outcome.training.status == firmware.STATUS["MERTX_ERROR_CALIBRATION"], outcome.training.status_name
    calibration = outcome.training.calibration
    assert calibration & registers["MERTX_CAL_DONE_MASK"] and calibration & registers["MERTX_CAL_FAIL_MASK"]
    sat = (calibration & registers["MERTX_CAL_SAT_MASK"]) >> registers["MERTX_CAL_SAT_SHIFT"]
    assert sat == registers["MERTX_CAL_SAT_TRIM2"]
    assert sequence_flags(outcome) == registers["MERTX_SEQ_TIMEOUT_CAL_FAIL"]
    assert outcome.training.codes_tried == 0
    assert_idle_at_reset(outcome)


def test_bias_timeout_is_reported(outcomes):
    _, results = outcomes
    outcome = results["bias_timeout"]
    assert outcome.training.status == firmware.STATUS["MERTX_ERROR_BIAS"], outcome.training.status_name
    assert sequence_flags(outcome) == firmware.REGISTERS["MERTX_SEQ_TIMEOUT_BIAS"]
    assert outcome.strobes == 0 and outcome.training.codes_tried == 0
    assert_idle_at_reset(outcome)


def test_sideband_error_leaves_the_loop_idle(outcomes):
    _, results = outcomes
    outcome = results["garbled"]
    assert outcome.ports == lane.Codes()
    assert outcome.left["loop_busy"] == 0 and outcome.left["ctrl"] == firmware.REGISTERS["MERTX_CTRL_RESET"]
