import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from merge_fingers import NetlistError, merge  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def devices(lines):
    return [line.split() for line in lines if line[:1] in "xX"]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_multiplied_device():
    lines = [
        ".subckt blk a b vdd",
        f"X0 tm g vdd vdd {PFET} ad=2 pd=10 as=4 ps=20 w=25 l=0.5",
        f"X1 tm g vdd vdd {PFET} ad=6 pd=30 as=4 ps=20 w=25 l=0.5",
        f"X2 tm g vdd vdd {PFET} ad=1 pd=5 as=1 ps=5 w=25 l=0.5",
        "Cw0 tm vdd 1.5e-15",
        ".ends",
    ]
    out, before, after = merge(lines)
    assert (before, after) == (3, 1)
    [device] = devices(out)
    p = params(device)
    assert device[1:5] == ["tm", "g", "vdd", "vdd"]
    assert p["m"] == "3" and p["mult"] == "3"
    # per instance, so that m restores the totals: drain 9, source 9, perimeters 45
    assert float(p["ad"]) == pytest.approx(3.0)
    assert float(p["as"]) == pytest.approx(3.0)
    assert float(p["pd"]) == pytest.approx(15.0)
    assert "Cw0 tm vdd 1.5e-15" in out


def test_swapped_source_and_drain_merge_with_their_areas():
    lines = [
        f"X0 out g tail vss {NFET} ad=1 pd=4 as=3 ps=8 w=10 l=1",
        f"X1 tail g out vss {NFET} ad=3 pd=8 as=1 ps=4 w=10 l=1",
    ]
    out, before, after = merge(lines)
    assert after == 1
    [device] = devices(out)
    p = params(device)
    drain = device[1]
    # the out side carries area 1 on each finger, the tail side 3
    out_area = float(p["ad"] if drain == "out" else p["as"])
    tail_area = float(p["as"] if drain == "out" else p["ad"])
    assert out_area == pytest.approx(1.0)
    assert tail_area == pytest.approx(3.0)


def test_different_gate_size_or_body_stays_apart():
    lines = [
        f"X0 d g1 s vss {NFET} w=10 l=1",
        f"X1 d g2 s vss {NFET} w=10 l=1",
        f"X2 d g1 s vss {NFET} w=5 l=1",
        f"X3 d g1 s sub {NFET} w=10 l=1",
    ]
    out, before, after = merge(lines)
    assert (before, after) == (4, 4)
    assert all("m" not in params(words) for words in devices(out))


def test_mim_units_keep_their_plates_in_order():
    lines = [
        f"X5 top bot {MIM} l=29 w=29",
        f"X6 top bot {MIM} l=29 w=29",
        f"X7 bot top {MIM} l=29 w=29",
    ]
    out, before, after = merge(lines)
    assert (before, after) == (3, 2)
    first, second = devices(out)
    assert first[1:3] == ["top", "bot"] and params(first)["m"] == "2"
    assert second[1:3] == ["bot", "top"] and "m" not in params(second)


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge([f"X0 d g s b {NFET} w=10 l"])


def test_wrong_terminal_count_fails():
    with pytest.raises(NetlistError):
        merge([f"X0 d g s {NFET} w=10 l=1"])


def test_command_fails_on_a_missing_or_empty_netlist(tmp_path):
    script = ROOT / "scripts" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "o")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(script), str(empty), str(tmp_path / "o")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_spice_suffixes_are_read():
    lines = [
        f"X0 vss vss vss vss {NFET} ad=2.9 pd=20.58 as=193.8 ps=1.38k w=10 l=1",
        f"X1 vss vss vss vss {NFET} ad=2.9 pd=20.58 as=0.2 ps=20 w=10 l=1",
    ]
    out, before, after = merge(lines)
    [device] = devices(out)
    assert float(params(device)["ps"]) == pytest.approx(700.0)
    with pytest.raises(NetlistError):
        merge([f"X0 d g s b {NFET} ad=1q w=10 l=1", f"X1 d g s b {NFET} ad=1 w=10 l=1"])
