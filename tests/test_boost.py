import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from ngspice_deck import run_ngspice, set_params
from test_cells import offending_elements, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "boost.sp"
STANDIN = ROOT / "tests" / "cases" / "boost_standin.sp"
DECAP = ROOT / "cells" / "tx_decap.spice"

VDD = 1.8
# bond wire and lead on each of the two pins of a rail pair
PIN_R = 0.1
PIN_L = 1e-9
BLOCKS = ("tx_predrv", "tx_pulsegen", "tx_bias", "tx_cmfb", "tx_driver", "tx_pad", "tx_decap")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def defaults():
    values = {}
    for line in STANDIN.read_text().splitlines():
        if line.startswith(".param"):
            values.update({key: number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)})
    return values


def standin(**values):
    text = set_params(STANDIN.read_text(), **values)
    # the cells' own port lists, as the deck instantiates them
    for cell in BLOCKS:
        header = re.search(rf"^\.subckt {cell} .*$", (ROOT / "cells" / f"{cell}.spice").read_text(), flags=re.M)
        text, count = re.subn(rf"^\.subckt {cell} .*$", header.group(0), text, flags=re.M)
        assert count == 1, cell
    return text


def deck_text(wire=1e-15):
    """The committed deck with every wire parameter it uses set to one value."""
    title, body = DECK.read_text().split("\n", 1)
    body = re.sub(r"^\.include .*\n", "", body, flags=re.M)
    wires = "".join(f".param {name} = {wire:g}\n" for name in sorted(set(re.findall(r"\{(cw_\w+)\}", body))))
    # the ground strap is opened, so that each rail pair's known answer stands alone
    body, count = re.subn(r"^(rstrap vss_pre vss_drv) \S+$", r"\1 1e9", body, flags=re.M)
    assert count == 1
    return f"{title}\n.param vdd={VDD}\n.include cells.spice\n{wires}{body}"


def test_grounds_are_joined_on_chip():
    assert re.search(r"^rstrap vss_pre vss_drv 0\.1$", DECK.read_text(), flags=re.M)


def run_deck(directory, cells, text=None):
    (directory / "cells.spice").write_text(cells)
    return run_ngspice(directory, deck_text() if text is None else text)


def figures_of(directory, **values):
    figures, failed, log = run_deck(directory, standin(**values))
    assert not failed, log
    return figures


# the stand-in's waveforms, as its pwl sources draw them

TIME = np.arange(0, 25e-9 + 0.5e-12, 1e-12)


def pwl(points):
    times, levels = zip(*points)
    return np.interp(TIME, times, levels)


def pulses(rise, fall):
    return pwl([(0, 0), (0.6e-9, 0), (0.65e-9, rise), (0.8e-9, rise), (0.85e-9, 0),
                (3.1e-9, 0), (3.15e-9, fall), (3.3e-9, fall), (3.35e-9, 0)])


def dips(rise, fall):
    return pwl([(0, 0), (1e-9, 0), (1.1e-9, rise), (1.3e-9, rise), (1.4e-9, 0),
                (3.5e-9, 0), (3.6e-9, fall), (3.8e-9, fall), (3.9e-9, 0)])


def window(start, stop):
    return (TIME >= start - 1e-15) & (TIME <= stop + 1e-15)


def span(wave, start, stop):
    part = wave[window(start, stop)]
    return part.max() - part.min()


def rail(current, direct, damped, damping):
    """Voltage across the on-chip rail pair and the pin current, for a current drawn across it."""
    resistance, inductance = 2 * PIN_R, 2 * PIN_L
    # states: pin current, direct capacitor, damped capacitor
    a = [[-resistance / inductance, -1 / inductance, 0],
         [1 / direct, -1 / (damping * direct), 1 / (damping * direct)],
         [0, 1 / (damping * damped), -1 / (damping * damped)]]
    b = [[1 / inductance, 0], [0, -1 / direct], [0, 0]]
    c = [[0, 1, 0], [1, 0, 0]]
    start = VDD - resistance * current[0]
    inputs = np.column_stack([np.full_like(TIME, VDD), current])
    _, outputs, _ = signal.lsim((a, b, c, np.zeros((2, 2))), inputs, TIME, X0=[current[0], start, start])
    return outputs[:, 0], outputs[:, 1]


def impedance(f, direct, damped, damping):
    s = 2j * np.pi * f
    return 1 / (1 / (2 * PIN_R + 2 * s * PIN_L) + s * direct + 1 / (damping + 1 / (s * damped)))


def resonance(direct, damped, damping):
    """Peak |Z|, its frequency and the half-power Q, refined far below the deck's grid."""
    grid = np.geomspace(10e6, 3e9, 400001)
    magnitude = np.abs(impedance(grid, direct, damped, damping))
    peak = magnitude.argmax()
    half = magnitude[peak] / np.sqrt(2)
    low = grid[:peak][magnitude[:peak] < half][-1]
    high = grid[peak:][magnitude[peak:] < half][0]
    return magnitude[peak], grid[peak], grid[peak] / (high - low)


def expected(values, run):
    """Every figure the deck prints for one run of the stand-in (pe_i 0 to 3, or 4 for swing 7)."""
    p = {**defaults(), **values}
    code = min(run, 3)
    swing = 7 if run == 4 else 3
    out = {}

    held = pwl([(0, -p["held_fall"]), (0.6e-9, -p["held_fall"]), (0.7e-9, p["held_rise"]), (3.1e-9, p["held_rise"]),
                (3.2e-9, -p["held_fall"])])
    bump = pwl([(0, 0), (0.6e-9, 0), (0.7e-9, p["bump_rise"]), (0.9e-9, p["bump_rise"]), (1.3e-9, 0),
                (3.1e-9, 0), (3.2e-9, -p["bump_fall"]), (3.4e-9, -p["bump_fall"]), (3.8e-9, 0)])
    common = 0.9 + dips(p["cm_rise"], p["cm_fall"]) * (1 + p["kcm"] * code)
    difference = held + bump * (1 + p["kboost"] * code)
    outp, outn = common + difference / 2, common - difference / 2

    peak_rise = difference[window(0.5e-9, 2.95e-9)].max()
    peak_fall = difference[window(3e-9, 5.45e-9)].min()
    out["boost_rise"] = 20 * np.log10(peak_rise / p["held_rise"])
    out["boost_fall"] = 20 * np.log10(peak_fall / -p["held_fall"])
    out["boost"] = min(out["boost_rise"], out["boost_fall"])
    out["cm_rise"] = 1000 * span(common, 0.5e-9, 2.5e-9)
    out["cm_fall"] = 1000 * span(common, 3e-9, 5e-9)

    drawn = 1e-3 * (p["idle"] + pulses(p["drv_rise"], p["drv_fall"]) * (1 + p["kdrv"] * code))
    driver, pin = rail(drawn, p["c1"] + p["cdrv"] + 1e-15, p["c2"], p["rd"])
    pre, _ = rail(1e-3 * pulses(p["pre_rise"], p["pre_fall"]) * (1 + p["kpre"] * code),
                  p["c1"] + p["cpre"] + 1e-15, p["c2"], p["rd"])
    for name, wave in (("drv", driver), ("pre", pre)):
        out[f"{name}_rise"] = 1000 * span(wave, 0.5e-9, 2.5e-9)
        out[f"{name}_fall"] = 1000 * span(wave, 3e-9, 5e-9)
        out[f"{name}_burst"] = 1000 * span(wave, 0.5e-9, 25e-9)
        # the ground pin carries the rail pair's current alone, so it takes half the loop's drop
        ground = (VDD - wave) / 2
        out[f"ground_{name}"] = 1000 * max(span(ground, 0.5e-9, 2.5e-9), span(ground, 3e-9, 5e-9))
    out["idle"] = 1000 * pin[window(0.2e-9, 0.5e-9)].mean()
    charge = np.trapezoid(pin[window(0.5e-9, 2.95e-9)], TIME[window(0.5e-9, 2.95e-9)])
    out["edge_charge"] = 1e12 * (charge - p["idle"] * 1e-3 * 2.45e-9)

    # top margin is gate - tail + |vto|, bottom margin is tail - gate + vto, for the level 1 replicas
    top_tail = p["top_tail"] + p["top_step"] * swing + dips(p["top_dip_rise"], p["top_dip_fall"]) * (1 + p["ktop"] * code)
    bottom_tail = (p["bottom_tail"] - p["bottom_step"] * swing
                   - dips(p["bottom_dip_rise"], p["bottom_dip_fall"]) * (1 + p["kbottom"] * code))
    edges = window(0.5e-9, 5.45e-9)
    out["margin_top"] = 1000 * (p["top_gate"] - top_tail + 0.4)[edges].min()
    out["margin_bottom"] = 1000 * (bottom_tail - p["bottom_gate"] + 0.5)[edges].min()

    run_time = TIME <= 5.5e-9
    out["pad_max"] = max(outp[run_time].max(), outn[run_time].max())
    out["pad_min"] = min(outp[run_time].min(), outn[run_time].min())
    out["tail_top_max"] = top_tail[run_time].max()
    out["tail_bottom_min"] = bottom_tail[run_time].min()
    ground = (VDD - driver) / 2
    out["headroom_top"] = (VDD - ground - np.maximum(outp, outn))[edges].min()
    out["headroom_bottom"] = (np.minimum(outp, outn) - ground)[edges].min()
    out["cm_burst"] = 1000 * span(common, 0.5e-9, 25e-9)
    return out


def check_run(figures, values, run):
    label = "sw7" if run == 4 else f"pe{run}"
    e = expected(values, run)
    assert figures[f"boost_rise_db_{label}"] == pytest.approx(e["boost_rise"], abs=0.01)
    assert figures[f"boost_fall_db_{label}"] == pytest.approx(e["boost_fall"], abs=0.01)
    assert figures[f"boost_db_{label}"] == pytest.approx(e["boost"], abs=0.01)
    assert figures[f"cm_ripple_mvpp_{label}"] == pytest.approx(max(e["cm_rise"], e["cm_fall"]), abs=0.01)
    assert figures[f"rail_drv_mvpp_{label}"] == pytest.approx(max(e["drv_rise"], e["drv_fall"]), rel=0.02)
    assert figures[f"rail_pre_mvpp_{label}"] == pytest.approx(max(e["pre_rise"], e["pre_fall"]), rel=0.02)
    assert figures[f"ground_drv_mvpp_{label}"] == pytest.approx(e["ground_drv"], rel=0.02)
    assert figures[f"ground_pre_mvpp_{label}"] == pytest.approx(e["ground_pre"], rel=0.02)
    # the operating point holds the pin current to reltol, which the edge charge integrates over 2.45 ns
    assert figures[f"driver_idle_ma_{label}"] == pytest.approx(e["idle"], rel=2e-3)
    assert figures[f"driver_edge_charge_pc_{label}"] == pytest.approx(e["edge_charge"], rel=0.02, abs=0.02)
    assert figures[f"margin_top_mv_{label}"] == pytest.approx(e["margin_top"], abs=0.5)
    assert figures[f"margin_bottom_mv_{label}"] == pytest.approx(e["margin_bottom"], abs=0.5)
    return e


def check_all(figures, values):
    runs = [check_run(figures, values, run) for run in range(5)]
    codes = runs[:4]
    assert figures["cm_ripple_mvpp"] == pytest.approx(max(max(e["cm_rise"], e["cm_fall"]) for e in codes), abs=0.01)
    assert figures["rail_drv_mvpp"] == pytest.approx(max(max(e["drv_rise"], e["drv_fall"]) for e in codes), rel=0.02)
    assert figures["rail_pre_mvpp"] == pytest.approx(max(max(e["pre_rise"], e["pre_fall"]) for e in codes), rel=0.02)
    assert figures["ground_drv_mvpp"] == pytest.approx(max(e["ground_drv"] for e in codes), rel=0.02)
    assert figures["ground_pre_mvpp"] == pytest.approx(max(e["ground_pre"] for e in codes), rel=0.02)
    least = min(min(e["margin_top"], e["margin_bottom"]) for e in codes)
    assert figures["source_margin_mv"] == pytest.approx(least, abs=0.5)
    assert figures["boost_db"] == pytest.approx(codes[3]["boost"], abs=0.01)
    assert figures["boost_step_db"] == pytest.approx(codes[3]["boost"] - codes[0]["boost"], abs=0.01)

    p = {**defaults(), **values}
    assert figures["settled_mvpp"] == pytest.approx(1000 * (p["held_rise"] + p["held_fall"]), abs=0.01)
    assert figures["pad_max_v"] == pytest.approx(codes[3]["pad_max"], abs=1e-4)
    assert figures["pad_min_v"] == pytest.approx(codes[3]["pad_min"], abs=1e-4)
    assert figures["tail_top_max_v"] == pytest.approx(codes[3]["tail_top_max"], abs=1e-4)
    assert figures["tail_bottom_min_v"] == pytest.approx(codes[3]["tail_bottom_min"], abs=1e-4)
    assert figures["headroom_top_sw7_v"] == pytest.approx(runs[4]["headroom_top"], abs=0.5e-3)
    assert figures["headroom_bottom_sw7_v"] == pytest.approx(runs[4]["headroom_bottom"], abs=0.5e-3)

    # the burst runs at swing 3 and pe_i 3
    burst = codes[3]
    assert figures["prbs_cm_ripple_mvpp"] == pytest.approx(burst["cm_burst"], abs=0.01)
    assert figures["prbs_rail_drv_mvpp"] == pytest.approx(burst["drv_burst"], rel=0.02)
    assert figures["prbs_rail_pre_mvpp"] == pytest.approx(burst["pre_burst"], rel=0.02)
    assert figures["prbs_rail_drv_buildup"] == pytest.approx(
        figures["prbs_rail_drv_mvpp"] / figures["rail_drv_mvpp_pe3"], rel=1e-4)
    assert figures["prbs_rail_pre_buildup"] == pytest.approx(
        figures["prbs_rail_pre_mvpp"] / figures["rail_pre_mvpp_pe3"], rel=1e-4)

    for name, direct in (("drv", p["c1"] + p["cdrv"]), ("pre", p["c1"] + p["cpre"])):
        peak, frequency, q = resonance(direct + 1e-15, p["c2"], p["rd"])
        assert figures[f"rail_{name}_peak_ohm"] == pytest.approx(peak, rel=0.01)
        assert figures[f"rail_{name}_peak_mhz"] == pytest.approx(frequency / 1e6, rel=0.01)
        assert figures[f"rail_{name}_q"] == pytest.approx(q, rel=0.03)
    return runs


# known answers

def test_figures_by_hand(tmp_path):
    figures = figures_of(tmp_path)
    check_all(figures, {})
    # swing 3: 0.9 - 1.13 + 0.4 less the 50 mV dip, and 0.47 - 0.8 + 0.5 less the 30 mV dip
    assert figures["margin_top_mv_pe0"] == pytest.approx(120, abs=0.5)
    assert figures["margin_bottom_mv_pe0"] == pytest.approx(140, abs=0.5)
    assert figures["margin_top_mv_pe3"] == pytest.approx(45, abs=0.5)
    assert figures["source_margin_mv"] == pytest.approx(45, abs=0.5)
    assert figures["margin_top_mv_sw7"] == pytest.approx(5, abs=0.5)
    # 6 mV and 4 mV bumps, half again at pe_i 1
    assert figures["cm_ripple_mvpp_pe0"] == pytest.approx(6, abs=0.01)
    assert figures["cm_ripple_mvpp_pe1"] == pytest.approx(9, abs=0.01)
    assert figures["boost_db_pe0"] == pytest.approx(20 * np.log10(1.5), abs=0.01)
    assert figures["driver_idle_ma_pe0"] == pytest.approx(4, rel=1e-3)


def test_undamped_decoupling_rings(tmp_path):
    # 100 pF against 2 nH and 0.2 ohm, the case that the damped branch is there for
    values = dict(c1=100e-12, c2=1e-15, rd=1e6)
    figures = figures_of(tmp_path, **values)
    assert figures["rail_drv_peak_mhz"] == pytest.approx(356, rel=0.01)
    assert figures["rail_drv_q"] == pytest.approx(22.4, rel=0.1)
    assert figures["rail_drv_q"] > 10 * figures_of(tmp_path)["rail_drv_q"]


def test_damped_decoupling_by_hand(tmp_path):
    # 50 pF direct and 150 pF through 3 ohm
    figures = figures_of(tmp_path, rd=3)
    peak, frequency, q = resonance(50e-12, 150e-12, 3)
    assert 1.4 < q < 1.6
    assert figures["rail_drv_q"] == pytest.approx(q, rel=0.03)
    assert figures["rail_drv_peak_ohm"] == pytest.approx(peak, rel=0.01)


# the worst of two, in both orders

SWAPPED = dict(
    bump_rise=0.3, held_rise=0.2, bump_fall=0.1, held_fall=0.25,
    cm_rise=0.006, cm_fall=0.004, kcm=-0.2,
    drv_rise=3, drv_fall=6, kdrv=-0.25, pre_rise=5, pre_fall=2, kpre=-0.2,
    top_dip_rise=0.02, top_dip_fall=0.05, ktop=-0.2, bottom_dip_rise=0.03, bottom_dip_fall=0.01, kbottom=-0.2,
    top_tail=1.05, cdrv=30e-12,
)


def test_worst_in_default_order(tmp_path):
    figures = figures_of(tmp_path)
    runs = check_all(figures, {})
    e = runs[3]
    assert e["boost_rise"] < e["boost_fall"] - 1
    assert figures["boost_db"] == figures["boost_rise_db_pe3"]
    assert e["cm_fall"] > e["cm_rise"] + 1 and e["drv_rise"] > e["drv_fall"] * 1.3 and e["pre_fall"] > e["pre_rise"] * 1.3
    assert figures["cm_ripple_mvpp"] == figures["cm_ripple_mvpp_pe3"] > figures["cm_ripple_mvpp_pe0"]
    assert figures["rail_drv_mvpp"] == figures["rail_drv_mvpp_pe3"] > figures["rail_drv_mvpp_pe0"]
    assert figures["rail_pre_mvpp"] == figures["rail_pre_mvpp_pe3"] > figures["rail_pre_mvpp_pe0"]
    assert figures["ground_drv_mvpp"] == figures["ground_drv_mvpp_pe3"] > figures["ground_drv_mvpp_pe0"]
    assert figures["source_margin_mv"] == figures["margin_top_mv_pe3"] < figures["margin_bottom_mv_pe3"] - 20
    assert figures["rail_pre_q"] == pytest.approx(figures["rail_drv_q"], rel=1e-3)


def test_worst_in_swapped_order(tmp_path):
    figures = figures_of(tmp_path, **SWAPPED)
    runs = check_all(figures, SWAPPED)
    e = runs[0]
    assert e["boost_fall"] < e["boost_rise"] - 1
    assert figures["boost_db_pe0"] == figures["boost_fall_db_pe0"]
    assert e["cm_rise"] > e["cm_fall"] + 1 and e["drv_fall"] > e["drv_rise"] * 1.3 and e["pre_rise"] > e["pre_fall"] * 1.3
    assert figures["cm_ripple_mvpp"] == figures["cm_ripple_mvpp_pe0"] > figures["cm_ripple_mvpp_pe3"]
    assert figures["rail_drv_mvpp"] == figures["rail_drv_mvpp_pe0"] > figures["rail_drv_mvpp_pe3"]
    assert figures["rail_pre_mvpp"] == figures["rail_pre_mvpp_pe0"] > figures["rail_pre_mvpp_pe3"]
    assert figures["ground_pre_mvpp"] == figures["ground_pre_mvpp_pe0"] > figures["ground_pre_mvpp_pe3"]
    assert figures["source_margin_mv"] == figures["margin_bottom_mv_pe0"] < figures["margin_top_mv_pe0"] - 20
    # the driver rail carries 30 pF more, so it rings lower and with a higher q
    assert figures["rail_drv_peak_mhz"] < figures["rail_pre_peak_mhz"] * 0.97
    assert figures["rail_drv_q"] > figures["rail_pre_q"] * 1.05


def test_negative_margin_keeps_its_sign(tmp_path):
    # the top tail 130 mV above its gate plus |vto| leaves the replica in triode
    figures = figures_of(tmp_path, top_tail=1.4, top_dip_rise=0, top_dip_fall=0)
    assert figures["margin_top_mv_pe0"] == pytest.approx(-130, abs=0.5)
    assert figures["source_margin_mv"] == pytest.approx(-130, abs=0.5)


# faults

def test_missing_decap_fails(tmp_path):
    cells = re.sub(r"^\.subckt tx_decap .*?^\.ends tx_decap\n", "", standin(), flags=re.M | re.S)
    assert ".subckt tx_decap" not in cells
    figures, failed, _ = run_deck(tmp_path, cells)
    assert failed
    assert "rail_drv_q" not in figures and "cm_ripple_mvpp" not in figures


@pytest.mark.parametrize("node", ["tm", "bm", "gtm", "gbm"])
def test_missing_source_node_fails(node, tmp_path):
    cells = re.sub(rf"\b{node}\b", "elsewhere", standin())
    assert f"xdrv.{node}" in DECK.read_text()
    figures, failed, log = run_deck(tmp_path, cells)
    assert failed
    assert f"v(xdrv.{node})" in log


def test_missing_wire_fails(tmp_path):
    text = re.sub(r"^\.param cw_dp = .*\n", "", deck_text(), flags=re.M)
    assert "{cw_dp}" in text
    figures, failed, _ = run_deck(tmp_path, standin(), text)
    assert failed
    assert not figures


def test_rail_without_resonance_fails(tmp_path):
    # a rail held by a large resistor alone has no peak below 3 GHz to take a q from
    cells = re.sub(r"^\.subckt tx_decap vdd vss\n.*?^\.ends tx_decap\n", ".subckt tx_decap vdd vss\nrd vdd vss 0.05\n.ends tx_decap\n",
                   standin(), flags=re.M | re.S)
    figures, failed, _ = run_deck(tmp_path, cells)
    assert failed
    assert "rail_drv_q" not in figures


# the cell and the bench around it

def test_decap_is_kit_devices():
    text = DECAP.read_text()
    assert subckt_ports(text, "tx_decap") == ["vdd", "vss"]
    assert offending_elements(text, {"tx_decap"}) == []
    models = set(re.findall(r"\s(sky130_fd_pr__\w+)", text))
    assert models == {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po"}


def test_every_rail_through_its_pin():
    text = DECK.read_text()
    for rail_name in ("vdd_drv", "vss_drv", "vdd_pre", "vss_pre"):
        assert re.search(rf"^lpkg_{rail_name} \S+ pkg_{rail_name} 1n$", text, flags=re.M), rail_name
        assert re.search(rf"^rpkg_{rail_name} pkg_{rail_name} {rail_name} 0\.1$", text, flags=re.M), rail_name
    assert re.search(r"^x\w+ vdd_drv vss_drv tx_decap$", text, flags=re.M)
    assert re.search(r"^x\w+ vdd_pre vss_pre tx_decap$", text, flags=re.M)
    for block, rails in (("tx_predrv", "pre"), ("tx_pulsegen", "pre"), ("tx_driver", "drv"), ("tx_cmfb", "drv"),
                         ("tx_bias", "drv"), ("tx_pad", "drv")):
        for line in re.findall(rf"^x.* {block}$", text, flags=re.M):
            assert line.split()[-3:-1] == [f"vdd_{rails}", f"vss_{rails}"], line
