import re
from pathlib import Path

import pytest

from ngspice_deck import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "termination.sp"
STANDIN = ROOT / "tests" / "cases" / "termination_standin.sp"

# the same start-up settings as signoff's own deck runs


def element(text, name, value):
    """The stand-in with one element's value replaced."""
    changed, count = re.subn(rf"^({name} \S+ \S+) \S+$", rf"\g<1> {value}", text, flags=re.M)
    assert count == 1, name
    return changed


def standin(**values):
    text = STANDIN.read_text()
    for name, value in values.items():
        text = element(text, name, value)
    return text


def run_deck(directory, cells, vdd=1.8):
    """Run the deck as signoff would, with the given cells in place of the kit, and return its figures."""
    title, body = DECK.read_text().split("\n", 1)
    prelude = f".param vdd={vdd}\n"
    if cells is not None:
        (directory / "cells.spice").write_text(cells)
        prelude += ".include cells.spice\n"
    return run_ngspice(directory, f"{title}\n{prelude}{body}")


def figures_of(directory, cells):
    figures, failed, log = run_deck(directory, cells)
    assert not failed, log
    return figures


# known answers

def test_legs_and_imbalance(tmp_path):
    figures = figures_of(tmp_path, standin())
    assert figures["rterm_p_ohm"] == pytest.approx(50, rel=1e-4)
    assert figures["rterm_n_ohm"] == pytest.approx(60, rel=1e-4)
    assert figures["imbalance_pct"] == pytest.approx(18.18, abs=0.01)
    assert figures["bridge_share_pct"] == pytest.approx(0, abs=1e-6)


def test_swapped_legs_follow_their_pads(tmp_path):
    figures = figures_of(tmp_path, standin(rlegp=60, rlegn=50))
    assert figures["rterm_p_ohm"] == pytest.approx(60, rel=1e-4)
    assert figures["rterm_n_ohm"] == pytest.approx(50, rel=1e-4)
    assert figures["imbalance_pct"] == pytest.approx(18.18, abs=0.01)


def test_capacitance_per_pad(tmp_path):
    figures = figures_of(tmp_path, standin())
    assert figures["cdrain_p_ff"] == pytest.approx(100, rel=0.02)
    assert figures["cdrain_n_ff"] == pytest.approx(220, rel=0.02)
    assert figures["cdrain_max_ff"] == pytest.approx(220, rel=0.02)


def test_larger_capacitance_on_either_pad(tmp_path):
    figures = figures_of(tmp_path, standin(cpadp="220f", cpadn="100f"))
    assert figures["cdrain_p_ff"] == pytest.approx(220, rel=0.02)
    assert figures["cdrain_n_ff"] == pytest.approx(100, rel=0.02)
    assert figures["cdrain_max_ff"] == pytest.approx(220, rel=0.02)


def test_capacitance_is_that_of_its_own_pad(tmp_path):
    # a capacitor between the pads counts once on each pad, with the other pad at ac ground
    cells = standin().replace("cpadn outn vss 220f\n", "cpadn outn vss 220f\ncacross outp outn 40f\n")
    figures = figures_of(tmp_path, cells)
    assert figures["cdrain_p_ff"] == pytest.approx(140, rel=0.02)
    assert figures["cdrain_n_ff"] == pytest.approx(260, rel=0.02)


def test_top_source_balanced_to_the_bottom(tmp_path):
    figures = figures_of(tmp_path, standin())
    assert figures["vcmfb_v"] == pytest.approx(1.2, abs=1e-3)
    assert abs(figures["tap_current_ua"]) < 1


# faults

def test_leg_drawn_short_is_caught(tmp_path):
    figures = figures_of(tmp_path, standin(rlegn=0.5))
    assert figures["rterm_n_ohm"] == pytest.approx(0.5, rel=1e-3)
    assert figures["imbalance_pct"] > 190


def test_conducting_bridge_withholds_the_imbalance(tmp_path):
    cells = standin(rlegn=50).replace("rlegn outn vctr 50\n", "rlegn outn vctr 50\nrbridge outp outn 20\n")
    figures, failed, log = run_deck(tmp_path, cells)
    assert not failed, log
    assert figures["bridge_share_pct"] > 10
    assert "imbalance_pct" not in figures


def without_driver():
    return re.sub(r"^\.subckt tx_driver .*?^\.ends tx_driver\n", "", STANDIN.read_text(), flags=re.M | re.S)


@pytest.mark.parametrize("cells", [None, "driver"])
def test_missing_cell_fails(cells, tmp_path):
    text = without_driver() if cells else None
    if text is not None:
        assert ".subckt tx_driver" not in text and "sky130_fd_pr__nfet_01v8" in text
    figures, failed, _ = run_deck(tmp_path, text)
    assert failed
    assert "imbalance_pct" not in figures


def test_open_leg_gives_no_figure(tmp_path):
    cells = standin().replace("rlegn outn vctr 60\n", "")
    figures, failed, _ = run_deck(tmp_path, cells)
    assert failed or not 0 <= figures.get("imbalance_pct", -1) <= 2


# the deck's own drive

def sources(text):
    return {words[0]: words[1:] for words in (line.split() for line in text.splitlines()) if words}


@pytest.mark.parametrize("pin, level", [
    ("dp", "{vdd}"), ("dn", "0"), ("pe_p", "0"), ("pe_n", "0"), ("pe_pb", "{vdd}"), ("pe_nb", "{vdd}"),
    ("s0", "{vdd}"), ("s1", "{vdd}"), ("s2", "0"), ("i0", "0"), ("i1", "0"),
])
def test_inputs_through_a_source_resistance(pin, level):
    lines = sources(DECK.read_text())
    name = pin.replace("_", "")
    resistor = lines[f"r{name}"]
    source = lines[f"v{name}"]
    assert resistor[1] == pin and resistor[0] == source[0]
    assert 100 <= float(resistor[2]) <= 1000
    assert source[1:] == ["0", level]


def test_driver_by_name_on_its_own_ports():
    text = DECK.read_text()
    ports = re.search(r"^\.subckt tx_driver (.*)$", (ROOT / "cells" / "tx_driver.spice").read_text(),
                      flags=re.M).group(1).split()
    instance = re.search(r"^xdrv (.*) tx_driver$", text, flags=re.M).group(1).split()
    assert instance == ports
    assert not re.search(r"^\s*\.(include|lib|subckt)", text, flags=re.M | re.I)
