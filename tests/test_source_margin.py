import re
from pathlib import Path

import pytest

from ngspice_deck import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "driver.sp"
STANDIN = ROOT / "tests" / "cases" / "driver_margin_standin.sp"

VDD = 1.8
VDSAT_TOP = 0.5
VDSAT_BOTTOM = 0.3
# swing code of each pair of figures
CODES = {"default": 3, "sw7": 7, "trained": 0}


def standin(**values):
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    # the cells' own port lists, as the deck instantiates them
    for cell in ("tx_bias", "tx_cmfb", "tx_driver", "tx_pad"):
        header = re.search(rf"^\.subckt {cell} .*$", (ROOT / "cells" / f"{cell}.spice").read_text(), flags=re.M)
        text, count = re.subn(rf"^\.subckt {cell} .*$", header.group(0), text, flags=re.M)
        assert count == 1, cell
    return text


def run_deck(directory, cells):
    title, body = DECK.read_text().split("\n", 1)
    body = re.sub(r"^\.include (?!wires\.spice).*\n", "", body, flags=re.M)
    body = body.replace(".include wires.spice", f".include {ROOT / 'benches' / 'wires.spice'}")
    (directory / "cells.spice").write_text(cells)
    return run_ngspice(directory, f"{title}\n.param vdd={VDD}\n.include cells.spice\n{body}")


def expected(top_tail=1.2, top_step=0.02, bottom_tail=0.45, bottom_step=0.01):
    """Hand margins in mV, from the tail voltages at each swing code."""
    margins = {}
    for name, code in CODES.items():
        margins[f"margin_top_{name}_mv"] = 1000 * (VDD - (top_tail - top_step * code) - VDSAT_TOP)
        margins[f"margin_bottom_{name}_mv"] = 1000 * (bottom_tail + bottom_step * code - VDSAT_BOTTOM)
    return margins


def check(directory, **values):
    figures, failed, log = run_deck(directory, standin(**values))
    assert not failed, log
    margins = expected(**values)
    for name, value in margins.items():
        assert figures[name] == pytest.approx(value, abs=0.5), name
    least = min(value for name, value in margins.items() if "sw7" not in name)
    assert figures["source_margin_mv"] == pytest.approx(least, abs=0.5)
    return figures


# known answers

def test_margins_by_hand(tmp_path):
    figures = check(tmp_path)
    assert figures["margin_top_default_mv"] == pytest.approx(160, abs=0.5)
    assert figures["margin_bottom_default_mv"] == pytest.approx(180, abs=0.5)
    assert figures["margin_top_trained_mv"] == pytest.approx(100, abs=0.5)
    assert figures["margin_bottom_sw7_mv"] == pytest.approx(220, abs=0.5)


@pytest.mark.parametrize("values, least", [
    (dict(), "margin_top_trained_mv"),
    (dict(bottom_tail=0.36), "margin_bottom_trained_mv"),
    (dict(top_step=-0.02), "margin_top_default_mv"),
    (dict(bottom_tail=0.4, bottom_step=-0.01), "margin_bottom_default_mv"),
])
def test_least_of_default_and_trained(values, least, tmp_path):
    figures = check(tmp_path, **values)
    assert figures["source_margin_mv"] == figures[least]
    others = [value for name, value in expected(**values).items() if "sw7" not in name and name != least]
    assert figures[least] < min(others) - 5


def test_negative_margin_keeps_its_sign(tmp_path):
    # the top tail above vdd - |vdsat| leaves the replica in triode
    figures = check(tmp_path, top_tail=1.5)
    assert figures["margin_top_trained_mv"] == pytest.approx(-200, abs=0.5)
    assert figures["source_margin_mv"] == pytest.approx(-200, abs=0.5)


# faults

@pytest.mark.parametrize("node", ["tm", "bm"])
def test_missing_tail_node_fails(node, tmp_path):
    cells = re.sub(rf"\b{node}\b", "tail", standin())
    assert f"xdrv.{node}" in DECK.read_text() and f" {node} " not in cells
    # the deck goes on and prints margins from a tail of 0 V, so only the error lines stop signoff
    _, failed, log = run_deck(tmp_path, cells)
    assert failed
    assert f'Error: RHS "v(xdrv.{node})" invalid' in log
