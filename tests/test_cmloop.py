import re
from pathlib import Path

import numpy as np
import pytest

from ngspice_deck import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cmloop.sp"
STANDIN = ROOT / "tests" / "cases" / "cmloop_standin.sp"

LOADS = ("long", "short", "pads")
SWINGS = (0, 3, 7)
PE_CURRENTS = (0, 3)
# the stand-in's own defaults
DEFAULT = dict(k=10, f1=100e3, f2=1e12, fr=1e12, q=0.5, ws0=0, ws1=0, ws2=0, wi0=0, wi1=0)


def deck_text(loads, lane=None):
    """The committed deck on the stand-in lane, each load with its own loop parameters."""
    title, body = DECK.read_text().split("\n", 1)
    body = re.sub(r"^\.include .*\n", "", body, flags=re.M)
    header = re.search(r"^\.subckt lane (.*)$", body, flags=re.M)
    ports = header.group(1).split()
    assert {"outp", "outn", "vctr", "sense", "s0", "s1", "s2", "i0", "i1", "vdd", "vss"} <= set(ports)
    lane = STANDIN.read_text() if lane is None else lane
    lane = re.sub(r"^\.subckt lane .*$", header.group(0), lane, count=1, flags=re.M)
    body, count = re.subn(r"^\.subckt lane .*?^\.ends lane\n", lambda _: lane, body, flags=re.M | re.S)
    assert count == 1
    for name, values in zip(LOADS, loads):
        settings = " ".join(f"{key}={value:g}" for key, value in values.items())
        body, count = re.subn(rf"^(x{name} .* lane)$", rf"\g<1> {settings}", body, flags=re.M)
        assert count == 1, name
    return f"{title}\n.param vdd=1.8\n{body}"


def run_deck(directory, text):
    return run_ngspice(directory, text)


def figures_of(directory, loads):
    figures, failed, log = run_deck(directory, deck_text(loads))
    assert not failed, log
    return figures


# exact loop gain of the stand-in

def code_factor(values, swing, pe_i):
    bits = [(swing >> bit) & 1 for bit in range(3)] + [(pe_i >> bit) & 1 for bit in range(2)]
    weights = [values.get(name, 0) for name in ("ws0", "ws1", "ws2", "wi0", "wi1")]
    return 1 + np.dot(bits, weights)


def magnitude(values, f, factor):
    p = {**DEFAULT, **values}
    s = 1j * f
    t = p["k"] * factor / ((1 + s / p["f1"]) * (1 + s / p["f2"]) * (1 + s / (p["q"] * p["fr"]) - (f / p["fr"]) ** 2))
    return np.abs(t)


def phase(values, f):
    p = {**DEFAULT, **values}
    turn = np.arctan(f / p["f1"]) + np.arctan(f / p["f2"]) + np.arctan2(f / (p["q"] * p["fr"]), 1 - (f / p["fr"]) ** 2)
    return -np.degrees(turn)


def roots(function, grid):
    """Every sign change of function over the grid, refined by bisection."""
    values = function(grid)
    found = []
    for index in np.nonzero(np.signbit(values[:-1]) != np.signbit(values[1:]))[0]:
        low, high = grid[index], grid[index + 1]
        for _ in range(60):
            middle = np.sqrt(low * high)
            if np.signbit(function(middle)) == np.signbit(values[index]):
                low = middle
            else:
                high = middle
        found.append(np.sqrt(low * high))
    return found


GRID = np.geomspace(1e3, 1e9, 20001)


def margins(values, factor=1.0):
    """Phase margin and crossover at every unity-gain crossing, in degrees and hertz."""
    crossings = roots(lambda f: np.log(magnitude(values, f, factor)), GRID)
    return [((180 + phase(values, f) + 180) % 360 - 180, f) for f in crossings]


def worst(loads):
    """Least margin over codes and loads, first in the deck's own order on a tie."""
    cases = []
    for swing in SWINGS:
        for pe_i in PE_CURRENTS:
            for load, values in enumerate(loads):
                for pm, f in margins(values, code_factor(values, swing, pe_i)):
                    cases.append((pm, f, load, swing, pe_i))
    return min(cases, key=lambda case: case[0])


def check_load(figures, name, values):
    pm, f = min(margins(values), key=lambda case: case[0])
    assert figures[f"pm_{name}_deg"] == pytest.approx(pm, abs=1)
    assert figures[f"crossover_{name}_mhz"] == pytest.approx(f / 1e6, rel=0.02)


def check_worst(figures, loads):
    pm, f, load, swing, pe_i = worst(loads)
    assert figures["cm_phase_margin_deg"] == pytest.approx(pm, abs=1)
    assert figures["cm_crossover_mhz"] == pytest.approx(f / 1e6, rel=0.02)
    assert (figures["worst_load"], figures["worst_swing"], figures["worst_pe_i"]) == (load, swing, pe_i)


# known answers

LOW = dict(k=100, f1=10e3, f2=2e6)
MIDDLE = dict(k=100, f1=10e3, f2=6e6)
HIGH = dict(k=30, f1=10e3, f2=50e6)


@pytest.mark.parametrize("loads, load", [((LOW, MIDDLE, HIGH), 0), ((HIGH, MIDDLE, LOW), 2)])
def test_worst_load(loads, load, tmp_path):
    figures = figures_of(tmp_path, loads)
    for name, values in zip(LOADS, loads):
        check_load(figures, name, values)
    check_worst(figures, loads)
    assert figures["worst_load"] == load
    assert figures["cm_phase_margin_deg"] == figures[f"pm_{LOADS[load]}_deg"]


@pytest.mark.parametrize("weights, codes", [
    (dict(ws0=0.3, ws1=0.6, ws2=-0.8, wi1=0.5), (3, 3)),
    (dict(ws0=-0.2, ws2=1.2, wi0=-0.3), (7, 0)),
])
def test_worst_codes(weights, codes, tmp_path):
    loads = ({**HIGH, **weights}, {**MIDDLE, **weights}, {**HIGH, "f2": 20e6, **weights})
    figures = figures_of(tmp_path, loads)
    check_worst(figures, loads)
    assert (figures["worst_swing"], figures["worst_pe_i"]) == codes


def test_second_crossing_counts(tmp_path):
    # the resonance lifts |T| above 1 again at 1.6 MHz and drops it at 2.7 MHz
    peaking = dict(k=100, f1=10e3, fr=2.5e6, q=3)
    loads = (HIGH, peaking, HIGH)
    crossings = margins(peaking)
    assert len(crossings) == 3 and crossings[2][0] < 0 < crossings[1][0] < crossings[0][0]
    figures = figures_of(tmp_path, loads)
    check_load(figures, "short", peaking)
    assert figures["crossover_short_mhz"] == pytest.approx(crossings[-1][1] / 1e6, rel=0.02)
    check_worst(figures, loads)


def test_gain_margin(tmp_path):
    # a double pole at fr takes the phase through -180 degrees below unity gain
    loads = (dict(k=20, f1=100e3, f2=5e6, fr=20e6), dict(k=20, f1=100e3, f2=10e6, fr=30e6), HIGH)
    expected = []
    for values in loads:
        for f in roots(lambda f, values=values: phase(values, f) + 180, GRID):
            expected.append(-20 * np.log10(magnitude(values, f, 1.0)))
    assert len(expected) == 2 and 3 < min(expected) < 20
    figures = figures_of(tmp_path, loads)
    assert figures["gain_margin_db"] == pytest.approx(min(expected), abs=0.2)


# faults

def test_no_crossing_gives_no_margin(tmp_path):
    quiet = dict(k=0.5)
    figures, failed, _ = run_deck(tmp_path, deck_text((quiet, quiet, quiet)))
    assert failed or "cm_phase_margin_deg" not in figures, figures


def test_lane_without_injection_fails(tmp_path):
    # v(sense) is then zero, and the deck still prints figures after the divide error
    lane = STANDIN.read_text().replace("vinj inj vss dc 0 ac 1\n", "")
    _, failed, log = run_deck(tmp_path, deck_text((LOW, LOW, LOW), lane))
    assert failed
    assert "Error: argument out of range for divide" in log


def test_missing_trace_fails(tmp_path):
    text = re.sub(r"^\.subckt trace_short .*?^\.ends trace_short\n", "", deck_text((LOW, MIDDLE, HIGH)),
                  flags=re.M | re.S)
    assert "xts " in text and ".subckt trace_short" not in text
    figures, failed, _ = run_deck(tmp_path, text)
    assert failed
    assert "cm_phase_margin_deg" not in figures
