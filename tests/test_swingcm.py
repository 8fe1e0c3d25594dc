import math
import re
from pathlib import Path

import pytest

from ngspice_deck import run_ngspice, set_params

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "swingcm.sp"
STANDIN = ROOT / "tests" / "cases" / "swingcm_standin.sp"

VDD = 1.8
# the stand-in's own defaults
DEFAULT = dict(vcm0=0.9, c0=-0.003, c1=-0.005, c2=-0.011, doff=0.002, g0=50, gstep=-2, gdata=0, sense=1)


def standin(**values):
    text = set_params(STANDIN.read_text(), **values)
    # the cells' own port lists, as the deck instantiates them
    for cell in ("tx_bias", "tx_cmfb", "tx_driver", "tx_pad"):
        header = re.search(rf"^\.subckt {cell} .*$", (ROOT / "cells" / f"{cell}.spice").read_text(), flags=re.M)
        text, count = re.subn(rf"^\.subckt {cell} .*$", header.group(0), text, flags=re.M)
        assert count == 1, cell
    return text


def run_deck(directory, cells, deck=None):
    title, body = (DECK.read_text() if deck is None else deck).split("\n", 1)
    body = re.sub(r"^\.include (?!wires\.spice).*\n", "", body, flags=re.M)
    body = body.replace(".include wires.spice", f".include {ROOT / 'benches' / 'wires.spice'}")
    (directory / "cells.spice").write_text(cells)
    return run_ngspice(directory, f"{title}\n.param vdd={VDD}\n.include cells.spice\n{body}")


def printed(log, name):
    """Every value printed under a name, in order."""
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", log, flags=re.M)]


def expected(**values):
    """Lowest and highest common mode and least loop gain of each swing code, by hand."""
    p = {**DEFAULT, **values}
    codes = []
    for code in range(8):
        bits = [(code >> bit) & 1 for bit in range(3)]
        base = p["vcm0"] + p["c0"] * bits[0] + p["c1"] * bits[1] + p["c2"] * bits[2]
        gains = []
        for data in (1, -1):
            loop = 10 ** ((p["g0"] + p["gstep"] * code + p["gdata"] * data) / 20)
            track = max(p["sense"] * loop / (1 + loop), 1e-5)
            gains.append(20 * math.log10(track / max(abs(1 - track), 1e-9)))
        codes.append((base - abs(p["doff"]), base + abs(p["doff"]), min(gains)))
    return codes


def check(directory, **values):
    figures, failed, log = run_deck(directory, standin(**values))
    assert not failed, log
    codes = expected(**values)
    vcm = printed(log, "vcm_v")
    gain = printed(log, "cm_loop_gain_db")
    assert len(vcm) == 16 and len(gain) == 8
    for code, (lowest, highest, least) in enumerate(codes):
        assert vcm[2 * code] == pytest.approx(lowest, abs=1e-5), code
        assert vcm[2 * code + 1] == pytest.approx(highest, abs=1e-5), code
        assert gain[code] == pytest.approx(least, abs=0.1), code
    assert figures["vcm_lowest_v"] == pytest.approx(min(code[0] for code in codes), abs=1e-5)
    assert figures["vcm_highest_v"] == pytest.approx(max(code[1] for code in codes), abs=1e-5)
    assert figures["cm_loop_gain_least_db"] == pytest.approx(min(code[2] for code in codes), abs=0.1)
    return figures, vcm, gain


# known answers

def test_codes_by_hand(tmp_path):
    _, vcm, gain = check(tmp_path)
    # swing 5 is bits 0 and 2, 0.9 - 0.003 - 0.011 with 2 mV either side
    assert vcm[10] == pytest.approx(0.884, abs=1e-5)
    assert vcm[11] == pytest.approx(0.888, abs=1e-5)
    assert gain[0] == pytest.approx(50, abs=0.1)
    assert gain[7] == pytest.approx(36, abs=0.1)


def test_bits_are_weighted_apart(tmp_path):
    # a bit order slip would move swing 1, 2 and 4 onto one another's levels
    _, vcm, _ = check(tmp_path, c0=-0.001, c1=-0.010, c2=-0.030)
    assert [round(vcm[2 * code] + 0.002, 4) for code in (1, 2, 4)] == [0.899, 0.890, 0.870]


@pytest.mark.parametrize("doff", [0.004, -0.004])
def test_lowest_and_highest_over_both_data_states(doff, tmp_path):
    check(tmp_path, doff=doff)


@pytest.mark.parametrize("gdata", [3, -3])
def test_least_gain_over_both_data_states(gdata, tmp_path):
    _, _, gain = check(tmp_path, gdata=gdata)
    assert gain[0] == pytest.approx(47, abs=0.1)


@pytest.mark.parametrize("gstep, worst", [(-2, 7), (2, 0)])
def test_least_gain_over_the_codes(gstep, worst, tmp_path):
    figures, _, gain = check(tmp_path, gstep=gstep)
    assert figures["cm_loop_gain_least_db"] == pytest.approx(gain[worst], abs=1e-6)


def test_loop_with_no_gain_reads_minus_100(tmp_path):
    _, _, gain = check(tmp_path, g0=-150, gstep=0)
    assert gain == pytest.approx([-100] * 8, abs=0.01)


def test_loop_against_vcmref_reads_minus_100(tmp_path):
    _, _, gain = check(tmp_path, sense=-1)
    assert gain == pytest.approx([-100] * 8, abs=0.01)


# faults

def test_missing_trace_fails(tmp_path):
    cells = re.sub(r"^\.subckt trace_long .*?^\.ends trace_long\n", "", standin(), flags=re.M | re.S)
    _, failed, _ = run_deck(tmp_path, cells)
    assert failed


def test_missing_wire_estimates_fails(tmp_path):
    deck, count = re.subn(r"^\.include wires\.spice\n", "", DECK.read_text(), flags=re.M)
    assert count == 1
    _, failed, _ = run_deck(tmp_path, standin(), deck)
    assert failed


def test_missing_reference_step_fails(tmp_path):
    deck, count = re.subn(r"^vref cmsrc 0 0\.9$", "vcmsrc cmsrc 0 0.9", DECK.read_text(), flags=re.M)
    assert count == 1
    _, failed, _ = run_deck(tmp_path, standin(), deck)
    assert failed
