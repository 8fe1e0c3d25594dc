import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from mertx import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"
ROUTE = CASES / "flow_route.log"


def run_folder(tmp_path, slow_text=None, fast_text=None, route_text=None):
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    texts = {
        "mertx_sta_slow.log": SLOW.read_text() if slow_text is None else slow_text,
        "mertx_sta_fast.log": FAST.read_text() if fast_text is None else fast_text,
        "5_2_route.log": ROUTE.read_text() if route_text is None else route_text,
    }
    for name, text in texts.items():
        if text is not False:
            (logs / name).write_text(text)
    return tmp_path


def figure_map(work):
    return dict(flow.collect(work))


def relabel(text, old, new):
    return text.replace(f"== corner {old}", f"== corner {new}")


def test_slow_corner_known_answer():
    report = flow.parse_corner(SLOW.read_text(), "slow", SLOW.name)
    assert report.setup_ns == pytest.approx(0.0626, abs=1e-9)
    assert report.hold_ns == pytest.approx(0.1842, abs=1e-9)
    assert report.byte_setup_ns[0] == pytest.approx(0.2935, abs=1e-9)
    assert report.byte_setup_ns[4] == pytest.approx(0.3330, abs=1e-9)
    assert report.byte_hold_ns[4] == pytest.approx(1.1732, abs=1e-9)
    assert report.byte_hold_ns[0] == pytest.approx(1.2352, abs=1e-9)
    assert report.crossed_setup_ns == pytest.approx(-0.0306, abs=1e-9)
    assert report.crossed_hold_ns == pytest.approx(0.1842, abs=1e-9)
    assert (report.cells, report.flops) == (2057, 466)
    assert report.area_um2 == pytest.approx(24565.0)


def test_fast_corner_known_answer():
    report = flow.parse_corner(FAST.read_text(), "fast", FAST.name)
    assert report.setup_ns == pytest.approx(1.4033, abs=1e-9)
    assert report.hold_ns == pytest.approx(0.1407, abs=1e-9)
    assert report.byte_hold_ns[4] == pytest.approx(0.2466, abs=1e-9)
    assert report.byte_hold_ns[0] == pytest.approx(0.2618, abs=1e-9)
    assert report.crossed_hold_ns == pytest.approx(0.1060, abs=1e-9)


def test_worst_of_both_corners(tmp_path):
    figures = figure_map(run_folder(tmp_path))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.0626, abs=1e-9)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.4033, abs=1e-9)
    # setup binds at the slow corner and hold at the fast one
    assert figures["setup_slack_ns"] == pytest.approx(0.0626, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.1407, abs=1e-9)
    assert figures["byte_setup_slack_ns"] == pytest.approx(0.2935, abs=1e-9)
    assert figures["byte_hold_slack_ns"] == pytest.approx(0.2466, abs=1e-9)
    assert figures["b4_hold_slack_fast_ns"] == pytest.approx(0.2466, abs=1e-9)
    assert figures["b0_setup_slack_slow_ns"] == pytest.approx(0.2935, abs=1e-9)
    assert figures["crossed_setup_slack_ns"] == pytest.approx(-0.0306, abs=1e-9)
    assert figures["crossed_hold_slack_ns"] == pytest.approx(0.1060, abs=1e-9)
    assert (figures["cells"], figures["flops"]) == (2057, 466)
    assert figures["route_violations"] == 0


def test_worst_of_both_corners_swapped(tmp_path):
    slow_text = relabel(FAST.read_text(), "fast", "slow")
    fast_text = relabel(SLOW.read_text(), "slow", "fast")
    figures = figure_map(run_folder(tmp_path, slow_text, fast_text))
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.0626, abs=1e-9)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.4033, abs=1e-9)
    assert figures["setup_slack_ns"] == pytest.approx(0.0626, abs=1e-9)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.1407, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.1407, abs=1e-9)
    assert figures["byte_setup_slack_ns"] == pytest.approx(0.2935, abs=1e-9)
    assert figures["byte_hold_slack_ns"] == pytest.approx(0.2466, abs=1e-9)
    assert figures["crossed_setup_slack_ns"] == pytest.approx(-0.0306, abs=1e-9)


def test_router_count_is_the_last_iteration():
    assert flow.parse_route(ROUTE.read_text(), ROUTE.name) == 0
    unfinished = ROUTE.read_text().replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow.parse_route(unfinished, ROUTE.name) == 7


@pytest.mark.parametrize("name", ["mertx_sta_slow.log", "mertx_sta_fast.log", "5_2_route.log"])
def test_missing_report_fails(tmp_path, name):
    work = run_folder(tmp_path)
    (work / "logs" / flow.PLATFORM / flow.DESIGN / "base" / name).unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.collect(work)


@pytest.mark.parametrize("name", [
    "design", "check", "worst slack", "byte setup", "byte hold", "crossed worst slack", "end",
    "corner slow",
])
def test_missing_section_fails(tmp_path, name):
    kept = [line for line in SLOW.read_text().splitlines() if line != f"== {name}"]
    with pytest.raises(flow.FlowError):
        flow.collect(run_folder(tmp_path, slow_text="\n".join(kept) + "\n"))


def test_unclean_check_setup_fails():
    text = SLOW.read_text().replace("== check\n", "== check\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.parse_corner(text, "slow", SLOW.name)


def test_report_of_the_other_corner_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="corner slow"):
        flow.collect(run_folder(tmp_path, slow_text=FAST.read_text()))


def test_missing_port_fails():
    lines = SLOW.read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("b[6]"))
    text = "\n".join(lines[:first] + lines[first + 1:])
    with pytest.raises(flow.FlowError, match=r"b\[6\]"):
        flow.parse_corner(text, "slow", SLOW.name)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.0626", "worst slack max 0.06x6"),
    ("worst slack min 0.1842\n== byte setup", "worst slak min 0.1842\n== byte setup"),
    ("b[5] (output)                           2.4263    2.1065    0.3198 (MET)",
     "b[5] (output)                           2.4263    2.1065    0.3198"),
    ("cells 2057", "cells 2057 of 2200"),
    ("Design area 24565 um^2 49% utilization.", "Design area nan um^2 49% utilization."),
])
def test_garbled_line_fails(old, new):
    text = SLOW.read_text()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_corner(text.replace(old, new), "slow", SLOW.name)


@pytest.mark.parametrize("old, new", [
    # setup slack of the wrong sign for its required and actual times
    ("2.4263    2.0933    0.3330 (MET)", "2.4263    2.0933   -0.3330 (VIOLATED)"),
    # hold slack taken as required less actual
    ("0.6906    1.8638    1.1732 (MET)", "0.6906    1.8638   -1.1732 (VIOLATED)"),
    # required time in ps
    ("2.4263    2.0933    0.3330 (MET)", "2426.3    2.0933    0.3330 (MET)"),
    # verdict against the sign
    ("2.4263    2.0933    0.3330 (MET)", "2.4263    2.0933    0.3330 (VIOLATED)"),
])
def test_inconsistent_row_fails(old, new):
    text = SLOW.read_text()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_corner(text.replace(old, new, 1), "slow", SLOW.name)


def test_route_without_count_or_end_fails():
    text = ROUTE.read_text()
    no_count = "\n".join(line for line in text.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="violation count"):
        flow.parse_route(no_count, ROUTE.name)
    no_end = "\n".join(line for line in text.splitlines() if "DRT-0198" not in line)
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.parse_route(no_end, ROUTE.name)


def test_corners_of_different_designs_fail(tmp_path):
    fast_text = FAST.read_text().replace("cells 2057", "cells 2058")
    with pytest.raises(flow.FlowError, match="different designs"):
        flow.collect(run_folder(tmp_path, fast_text=fast_text))


def test_cores_do_not_follow_the_machine(monkeypatch):
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: {0, 1})
    assert flow.core_count() == 4


def test_flow_make_is_not_run_under_the_callers_job_server(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(ROOT))
    monkeypatch.setenv("PDK_ROOT", str(ROOT))
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setattr(flow.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(flow.Path, "is_file", lambda path: True)
    _, environment = flow.flow_environment()
    assert "MAKEFLAGS" not in environment and "MAKELEVEL" not in environment
    assert environment["TMPDIR"] == "/tmp"


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(flow.shutil, "which", lambda name: None if name == "openroad" else "/bin/true")
    with pytest.raises(flow.FlowError, match="openroad"):
        flow.flow_environment()
