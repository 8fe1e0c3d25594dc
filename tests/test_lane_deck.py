import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from mertx import lane  # noqa: E402
from mertx.prbs import prbs7  # noqa: E402

UI = lane.UI


def clk250_rises(setup, count):
    return [setup.clk250_first + m * 8 * UI for m in range(count)]


def level_at(events, time):
    level = 0
    for start, new in events:
        if start + lane.DATA_EDGE <= time:
            level = new
    return level


def test_clk250_leads_ph0_by_0p8_ui():
    setup = lane.LaneSetup()
    ph0_rises = [setup.ph0_first + n * 4 * UI for n in range(4)]
    lead = min(rise - setup.clk250_first for rise in ph0_rises if rise > setup.clk250_first)
    assert lead == pytest.approx(0.8 * UI)


def test_words_launch_one_ns_after_their_clk250_rise():
    setup = lane.LaneSetup(words=4)
    words, sync = lane.word_events(setup)
    launches = [time for time, _ in sync[0::2]]
    starts = clk250_rises(setup, 8)[0::2]
    assert launches == pytest.approx([start + 1e-9 for start in starts])


def test_wsync_is_high_at_the_capture_rise_only():
    setup = lane.LaneSetup(words=4)
    _, sync = lane.word_events(setup)
    rises = clk250_rises(setup, 8)
    assert [level_at(sync, rise) for rise in rises[1:]] == [1, 0, 1, 0, 1, 0, 1]


def test_word_bits_follow_the_stream():
    setup = lane.LaneSetup(words=3)
    words, _ = lane.word_events(setup)
    bits = prbs7(3 * 16)
    rises = clk250_rises(setup, 6)
    for n in range(3):
        capture = rises[2 * n + 1]
        assert [level_at(words[k], capture) for k in range(16)] == list(bits[16 * n:16 * n + 16])


def test_codes_become_ties():
    setup = lane.LaneSetup(codes=lane.Codes(swing=3, pe_i=2, pe_dur=4, trims=(32, 0, 63, 1)))
    text = lane.deck(setup, "h", "n", "c", 10e-9, "d")
    driver = re.search(r"^xdrv .*$", text, flags=re.M).group(0).split()
    assert driver[7:12] == ["vdd_drv_n", "vdd_drv_n", "vss_drv", "vss_drv", "vdd_drv_n"]
    pulse = re.search(r"^xpg .*$", text, flags=re.M).group(0).split()
    assert pulse[3:7] == ["vss_pre", "vss_pre", "vdd_pre_n", "vdd_pre_n"]
    trims = [re.search(rf"^xcb{k} .*$", text, flags=re.M).group(0).split()[2:8] for k in range(4)]
    assert trims[0] == ["0"] * 5 + ["vdd_clk_n"]
    assert trims[1] == ["0"] * 6
    assert trims[2] == ["vdd_clk_n"] * 6
    assert trims[3] == ["vdd_clk_n"] + ["0"] * 5


@pytest.mark.parametrize("codes", [
    lane.Codes(swing=8), lane.Codes(pe_i=-1), lane.Codes(pe_dur=9), lane.Codes(pe_en=2),
    lane.Codes(trims=(32, 32, 32)), lane.Codes(trims=(32, 32, 32, 64)),
])
def test_bad_codes_raise(codes):
    with pytest.raises(ValueError):
        lane.deck(lane.LaneSetup(codes=codes), "h", "n", "c", 10e-9, "d")


def test_unknown_trace_raises():
    with pytest.raises(ValueError):
        lane.deck(lane.LaneSetup(trace="nokit"), "h", "n", "c", 10e-9, "d")


def test_standins_drop_only_their_cells():
    netlist = "\n".join([
        ".subckt tx_pad pad vdd vss", "xd pad vss d", ".ends",
        ".subckt tx_bias iref vbn vdd vss", "xm vbn vbn vss vss n", ".ends tx_bias",
    ])
    kept = lane.without_cells(netlist, ("tx_pad",))
    assert "tx_pad" not in kept and ".subckt tx_bias" in kept and "xm vbn" in kept


def test_clocks_are_1p8_v_with_real_edges_through_100_ohm():
    text = lane.deck(lane.LaneSetup(), "h", "n", "c", 10e-9, "d")
    for name in ("ph0", "ph1", "ph2", "ph3", "clk250"):
        source = re.search(rf"^v{name} {name}_src 0 pulse\((.*)\)$", text, flags=re.M).group(1).split()
        assert source[1] == "1.8"
        assert float(source[3].rstrip("p")) == pytest.approx(62.5)
        assert float(source[4].rstrip("p")) == pytest.approx(62.5)
        period = 8 * UI if name == "clk250" else 4 * UI
        assert float(source[6].rstrip("p")) * 1e-12 == pytest.approx(period)
        resistor = re.search(rf"^r{name} {name}_src {name}_in (\S+)$", text, flags=re.M).group(1)
        assert resistor == "100"


def control_lines(text):
    return text.split(".control")[1].splitlines()


def test_lane_saves_only_what_it_writes():
    lines = control_lines(lane.deck(lane.LaneSetup(), "h", "n", "c", 10e-9, "lane.dat"))
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert saved == written
    assert {"v(farp)", "v(farn)", "i(vdd_drv)", "i(vdd_clk)"} <= set(saved)
    assert lines.index(f"save {' '.join(saved)}") < lines.index("run")


def test_pad_diode_resistance_is_dropped_before_the_run():
    lines = control_lines(lane.deck(lane.LaneSetup(), "h", "n", "c", 10e-9, "d"))
    altered = [line for line in lines if line.startswith("altermod")]
    assert altered == [
        "altermod xpadp.xesdn:ndiode rs = 0", "altermod xpadp.xesdp:pdiode rs = 0",
        "altermod xpadn.xesdn:ndiode rs = 0", "altermod xpadn.xesdp:pdiode rs = 0",
    ]
    assert max(lines.index(line) for line in altered) < lines.index("run")
    standin = lane.deck(lane.LaneSetup(standins=("tx_pad",)), "h", "n", "c", 10e-9, "d", standin_dir="s")
    assert "altermod" not in standin


def test_pad_diode_models_are_those_of_the_pad_cell():
    # the kit names the model inside each diode subcircuit, and ngspice prefixes the instance path
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    kit = (Path(root) / "sky130A/libs.tech/combined/continuous/models_diodes.spice").read_text()
    pad = (ROOT / "cells" / "tx_pad.spice").read_text()
    for entry in lane.PAD_DIODE_MODELS:
        instance, model = entry.split(":")
        cell = re.search(rf"^{instance} \S+ \S+ (\S+) ", pad, flags=re.M).group(1)
        body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", kit, flags=re.M | re.S).group(0)
        assert re.search(rf"^D{cell} \S+ \S+ {model} ", body, flags=re.M), (cell, model)


def test_every_pin_reaches_the_board_through_its_bond_wire():
    text = lane.deck(lane.LaneSetup(), "h", "n", "c", 10e-9, "d").splitlines()
    for supply in lane.SUPPLIES:
        assert f"{supply} {supply}_board 0 {{vdd}}" in text
        assert f"rbond_{supply} {supply}_board {supply}_pin 0.1" in text
        assert f"lbond_{supply} {supply}_pin {supply}_n 1e-09" in text
    for ground in ("vss_drv", "vss_pre"):
        assert f"rbond_{ground} 0 {ground}_pin 0.1" in text
        assert f"lbond_{ground} {ground}_pin {ground} 1e-09" in text
    assert "rstrap vss_pre vss_drv 0.1" in text
    assert "xdecdrv vdd_drv_n vss_drv tx_decap" in text
    assert "xdecpre vdd_pre_n vss_pre tx_decap" in text
    assert "xdecclk vdd_clk_n 0 tx_decap" in text
    assert "xdecdig vdd_dig_n 0 tx_decap" in text


def test_driver_and_predriver_sit_on_their_own_grounds():
    text = lane.deck(lane.LaneSetup(), "h", "n", "c", 10e-9, "d")
    for instance, ground in (("xdrv", "vss_drv"), ("xcm", "vss_drv"), ("xbias", "vss_drv"), ("xpadp", "vss_drv"),
                             ("xpadn", "vss_drv"), ("xpre", "vss_pre"), ("xpg", "vss_pre"), ("xm4", "0")):
        words = re.search(rf"^{instance} .*$", text, flags=re.M).group(0).split()
        assert words[-2] == ground, instance


def test_without_package_the_rails_are_the_sources():
    text = lane.deck(lane.LaneSetup(package=False), "h", "n", "c", 10e-9, "d").splitlines()
    assert "vdd_drv vdd_drv_n 0 {vdd}" in text
    assert "vtie_vss_drv vss_drv 0 0" in text
    assert not [line for line in text if line.startswith(("lbond", "xdec"))]


def test_lane_saves_the_rails_it_reports():
    lines = control_lines(lane.deck(lane.LaneSetup(), "h", "n", "c", 10e-9, "lane.dat"))
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    for node in lane.rail_nodes():
        assert f"v({node})" in saved
