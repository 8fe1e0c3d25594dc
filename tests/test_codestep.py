import re
from pathlib import Path

import numpy as np
import pytest

from ngspice_deck import run_ngspice, set_params

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "codestep.sp"
STANDIN = ROOT / "tests" / "cases" / "codestep_standin.sp"

VDD = 1.8
LOADS = ("long", "short", "pads")
STEPS = ("pulse3_sw7", "pulseoff_sw7", "sw7to0", "pulse3_sw0", "pulseoff_sw0", "sw0to7")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# the stand-in lane drives each pad from its centre tap through 50 ohm
PAD_R = 50.0
GRID = 0.1e-9


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def params(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            values.update({key: value for key, value in re.findall(r"(\w+)=(\S+)", line)})
    return values


def standin(**values):
    text = set_params(STANDIN.read_text(), **values)
    return text


def deck_text(lane=None, **values):
    """The committed deck on the stand-in lane, every wire at 1 fF."""
    title, body = DECK.read_text().split("\n", 1)
    body = re.sub(r"^\.include .*\n", "", body, flags=re.M)
    wires = "".join(f".param {name} = 1f\n" for name in sorted(set(re.findall(r"\{(cw_\w+)\}", body))))
    lane = standin(**values) if lane is None else lane
    return f"{title}\n.param vdd={VDD}\n{lane}\n{wires}{body}"


def figures_of(directory, **values):
    figures, failed, log = run_ngspice(directory, deck_text(**values))
    assert not failed, log
    return figures


# the deck's own timing

def timing():
    deck = params(DECK.read_text())
    lead, pulse_hold, swing_hold = (number(deck[name]) for name in ("lead", "pulse_hold", "swing_hold"))
    starts = np.cumsum([lead, pulse_hold, pulse_hold, swing_hold, pulse_hold, pulse_hold, swing_hold])
    return starts[:6], starts[6], 2 * number(deck["run"])


# reference: the stand-in's common mode by hand, averaged and judged as the deck states it

def common_mode(values, load):
    p = {key: number(value) for key, value in params(STANDIN.read_text()).items()}
    p.update(values)
    starts, end, period = timing()
    t = np.arange(0.0, end, GRID)
    # code edges 100 ps long, crossing mid-rail 50 ps in
    edges = starts + 50e-12
    swing = ((t < edges[2]) | (t >= edges[5])).astype(float)
    pulse = (((t >= edges[0]) & (t < edges[1])) | ((t >= edges[3]) & (t < edges[4]))).astype(float)
    vctr = p["vcm0"] + p["level_sw"] * swing + p["level_pe"] * pulse
    for index, edge in enumerate(edges):
        sign = 1.0 if index in (0, 3, 5) else -1.0
        amplitude, tau = (p["a_sw"], p["tau_sw"]) if index in (2, 5) else (p["a_pe"], p["tau_pe"])
        after = t >= edge
        vctr[after] += sign * amplitude * np.exp(-(t[after] - edge) / tau)
    if load != "short":
        return t, vctr, edges, period, p
    # the short trace's stand-in loads each pad with c_short
    decay = np.exp(-GRID / (PAD_R * p["c_short"]))
    pads = np.empty_like(vctr)
    pads[0] = vctr[0]
    for index in range(1, len(vctr)):
        pads[index] = decay * pads[index - 1] + (1 - decay) * vctr[index]
    return t, pads, edges, period, p


def expected(values, load):
    t, cm, edges, period, p = common_mode(values, load)
    m = int(round(period / GRID))
    sums = np.concatenate(([0.0], np.cumsum(cm)))
    average = (sums[m:] - sums[:-m]) / m
    centre = t[m // 2:len(t) - m + m // 2 + 1]
    finals = [p["vcm0"] + p["level_sw"] + p["level_pe"], p["vcm0"] + p["level_sw"], p["vcm0"],
              p["vcm0"] + p["level_pe"], p["vcm0"], p["vcm0"] + p["level_sw"]]
    bounds = list(edges) + [t[-1]]
    result = {}
    for index, step in enumerate(STEPS):
        inside = (centre >= bounds[index]) & (centre <= bounds[index + 1] - period / 2)
        away = np.abs(average - finals[index]) * inside
        for tolerance, key in ((0.02, f"settle_{load}_{step}_ns"), (0.005, f"settle_5mv_{load}_{step}_ns")):
            over = centre[away > tolerance]
            result[key] = max(over.max() - bounds[index], 0.0) * 1e9 if len(over) else 0.0
        result[f"peak_{load}_{step}_mv"] = away.max() * 1000
    return result


def check_all(figures, values):
    answers = {}
    for load in LOADS:
        answers.update(expected(values, load))
    for key, answer in answers.items():
        tolerance = 3.0 if key.startswith("settle") else 0.3
        assert figures[key] == pytest.approx(answer, abs=tolerance), key
    for prefix, suffix in (("settle", ""), ("settle_5mv", "_5mv")):
        worst = max(answers[f"{prefix}_{load}_{step}_ns"] for load in LOADS for step in STEPS)
        assert figures[f"code_settle{suffix}_ns"] == pytest.approx(worst, abs=3.0)
        # the load and step named are those of the worst figure, or of one within the tolerance of it
        load = LOADS[int(figures[f"worst{suffix}_load"])]
        step = STEPS[int(figures[f"worst{suffix}_step"])]
        assert answers[f"{prefix}_{load}_{step}_ns"] == pytest.approx(worst, abs=6.0)
    return answers


# known answers

def test_figures_by_hand(tmp_path):
    answers = check_all(figures_of(tmp_path), {})
    # a single exponential, averaged over the data period, crosses where tau ln(a S / tolerance) says
    starts, _, period = timing()
    u = period / (2 * 1.5e-6)
    crossing = 1.5e-6 * np.log(0.06 * np.sinh(u) / u / 0.02) * 1e9
    assert answers["settle_long_sw0to7_ns"] == pytest.approx(crossing, abs=3.0)
    # the short trace's lowpass delays the crossing, so it is the worst load
    assert answers["settle_short_sw0to7_ns"] > answers["settle_long_sw0to7_ns"] + 50


def test_slow_pulse_step_is_worst(tmp_path):
    values = dict(a_pe=0.12, tau_pe=0.45e-6, a_sw=0.03, tau_sw=0.8e-6)
    figures = figures_of(tmp_path, **values)
    check_all(figures, values)
    assert STEPS[int(figures["worst_step"])].startswith("pulse3")


def test_spikes_are_averaged_out(tmp_path):
    (tmp_path / "quiet").mkdir()
    (tmp_path / "spiky").mkdir()
    quiet = figures_of(tmp_path / "quiet", spike=0)
    spiky = figures_of(tmp_path / "spiky", spike=0.3)
    for load in LOADS:
        for step in STEPS:
            key = f"settle_5mv_{load}_{step}_ns"
            assert spiky[key] == pytest.approx(quiet[key], abs=10.0), key


def test_level_shift_is_not_settling(tmp_path):
    # a code that moves the settled level by 15 mV leaves the figures to the tails alone
    values = dict(level_sw=0.015)
    check_all(figures_of(tmp_path, **values), values)


# faults

def test_tail_longer_than_window_fails(tmp_path):
    figures, failed, log = run_ngspice(tmp_path, deck_text(tau_sw=6e-6))
    assert failed
    assert "window ends within 0.5 us of the 5 mV settling" in log
    assert "code_settle_ns" not in figures


def test_common_mode_far_from_reference_fails(tmp_path):
    figures, failed, log = run_ngspice(tmp_path, deck_text(vcm0=0.7))
    assert failed
    assert "far from 0.9 V" in log
    assert "code_settle_ns" not in figures


def test_pulse_code_that_never_moves_fails(tmp_path):
    text, count = re.subn(r"^vpulse .*\n\+.*\n", "vpulse pulse 0 dc 0\n", deck_text(), flags=re.M)
    assert count == 1
    figures, failed, _ = run_ngspice(tmp_path, text)
    assert failed
    assert "code_settle_ns" not in figures


def test_missing_trace_fails(tmp_path):
    text = re.sub(r"^\.subckt trace_short .*?^\.ends trace_short\n", "", deck_text(), flags=re.M | re.S)
    assert "xshort " in text and ".subckt trace_short" not in text
    figures, failed, _ = run_ngspice(tmp_path, text)
    assert failed
    assert "code_settle_ns" not in figures
