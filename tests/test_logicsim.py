import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from mertx import logicsim  # noqa: E402
from mertx.phase import PhaseModel  # noqa: E402

STEP_PS = 2.2


@pytest.fixture(scope="module")
def ph2_results(tmp_path_factory):
    models = [PhaseModel.linear(STEP_PS, (0, 0, 30, 0)), PhaseModel.linear(STEP_PS, (0, 0, -30, 0))]
    return models, logicsim.calibrate_all(models, workdir=tmp_path_factory.mktemp("calibrate"))


def test_ph2_late_moves_trim2_down(ph2_results):
    # 30 ps over 2.2 ps steps is 13.6 codes; a swapped sign saturates and a doubled step stops near 25
    models, results = ph2_results
    late = results[0]
    assert late.done and not late.fail
    assert late.trims[0] == 32
    assert late.trims[2] in (18, 19)
    assert max(abs(ui - 500) for ui in models[0].ui_ps(late.trims)) <= 2 * STEP_PS
    assert 0 < late.cycles < logicsim.CALIBRATION_CYCLE_LIMIT


def test_ph2_early_moves_trim2_up(ph2_results):
    models, results = ph2_results
    early = results[1]
    assert early.done and not early.fail
    assert early.trims[2] in (45, 46)
    assert max(abs(ui - 500) for ui in models[1].ui_ps(early.trims)) <= 2 * STEP_PS


def test_calibrate_needs_a_phase_model(tmp_path):
    with pytest.raises(logicsim.LogicSimError):
        logicsim.calibrate({"edges_ps": [0, 500, 1000, 1500]}, workdir=tmp_path)


def test_bench_fails_without_its_tools(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "mertx" / "logicsim.py"), "bench"],
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert "failures =" not in result.stdout


def test_register_map_follows_the_table():
    assert logicsim.REGISTERS["CAL"]["wmask"] == 0
    assert logicsim.REGISTERS["TRIM2"]["reset"] == 32
    assert logicsim.field_code("SEQ", "flag", "cal_fail") == 3
    assert logicsim.field_bits("SEQ", "flag", 4) == 0x80
    assert logicsim.field_bits("CALCFG", "count", 4) | logicsim.field_bits("CALCFG", "settle", 10) == 0x4A


def test_comparator_view_fields():
    # cmp_clk 1, trim3 63, trim2 0, trim1 33, trim0 32, b 0xa5
    fields = logicsim.view_fields("1" "111111" "000000" "100001" "100000" "10100101")
    assert fields == {"cmp_clk": 1, "trim3": 63, "trim2": 0, "trim1": 33, "trim0": 32, "b": 0xA5}


def test_comparator_view_unknown_bits():
    fields = logicsim.view_fields("x" "1111z1" "000000" "100001" "100000" "HLHLLHLH")
    assert fields["cmp_clk"] is None and fields["trim3"] is None
    assert (fields["trim2"], fields["b"]) == (0, 0xA5)
    with pytest.raises(logicsim.LogicSimError):
        logicsim.view_fields("111111" "000000" "100001" "100000" "10100101")


def test_comparator_view_follows_the_harness():
    packed = re.search(r"comparator_view = \{(.*)\};", logicsim.HARNESS_TEXT).group(1)
    assert [name.strip() for name in packed.split(",")] == [name for name, _ in logicsim.VIEW]
    width = re.search(r"wire\s+\[(\d+):0\]\s+comparator_view", logicsim.HARNESS_TEXT).group(1)
    assert int(width) + 1 == sum(bits for _, bits in logicsim.VIEW)


def test_simulator_runs_one_blas_thread(tmp_path, monkeypatch):
    monkeypatch.delenv("OPENBLAS_NUM_THREADS", raising=False)
    assert logicsim.cocotb_environment(tmp_path, "cases", tmp_path / "results.xml")["OPENBLAS_NUM_THREADS"] == "1"
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "4")
    assert logicsim.cocotb_environment(tmp_path, "cases", tmp_path / "results.xml")["OPENBLAS_NUM_THREADS"] == "4"
