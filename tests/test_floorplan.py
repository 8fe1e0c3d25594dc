import json
import re
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from mertx import floorplan, lane  # noqa: E402
from mertx.floorplan import FloorplanError  # noqa: E402

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

SMALL = """
[lane]
width = 100
height = 100
wire_f_per_um = 0.1e-15

[[block]]
instance = "xa"
cell = "tx_predrv"
x = 0
y = 0
width = 20
height = 20

[[block]]
instance = "xb"
cell = "tx_driver"
x = 50
y = 50
width = 30
height = 30

[[net]]
name = "dp"
kind = "signal"
routes = [[[20, 10], [40, 10], [40, 60], [50, 60]], [[40, 30], [45, 30]]]

[[net]]
name = "p0"
kind = "clock"
group = "phases"
routes = [[[0, 90], [10, 90]]]

[[net]]
name = "p1"
kind = "clock"
group = "phases"
routes = [[[0, 95], [30, 95]]]

[[pin]]
instance = "xb"
name = "dp"
net = "dp"
x = 50
y = 60
"""


def test_route_length_and_capacitance():
    plan = floorplan.parse(SMALL)
    assert plan.length("dp") == pytest.approx(20 + 50 + 10 + 5)
    assert plan.capacitance("dp") == pytest.approx(85 * 0.1e-15)


@pytest.mark.parametrize("first, second", [(10, 30), (30, 10)])
def test_matched_group_takes_its_longest_member(first, second):
    text = SMALL.replace("[[0, 90], [10, 90]]", f"[[0, 90], [{first}, 90]]")
    text = text.replace("[[0, 95], [30, 95]]", f"[[0, 95], [{second}, 95]]")
    plan = floorplan.parse(text)
    assert plan.length("p0") == plan.length("p1") == pytest.approx(30)


@pytest.mark.parametrize("change, message", [
    (("[40, 60], [50, 60]", "[40, 60], [50, 65]"), "Manhattan"),
    (("x = 50\ny = 50", "x = 10\ny = 10"), "overlap"),
    (("[[40, 30], [45, 30]]", "[[40, 30], [145, 30]]"), "outside"),
    (("kind = \"signal\"", "kind = \"wire\""), "kind"),
    (("x = 50\ny = 60", "x = 50\ny = 61"), "no route"),
    (("net = \"dp\"", "net = \"dq\""), "no net"),
    (("[lane]", "[lanes]"), "no \\[lane\\]"),
    (("width = 100", "width = \"wide\""), "number"),
    (("routes = [[[0, 90], [10, 90]]]", "routes = [[[0, 90]]]"), "two points"),
    (("[[net]]\nname = \"p1\"", "[[net]]\nname = \"p0\""), "twice"),
    (("[lane]", "[lane"), "parse"),
])
def test_bad_floorplans_fail(change, message):
    old, new = change
    assert old in SMALL
    with pytest.raises(FloorplanError, match=message):
        floorplan.parse(SMALL.replace(old, new, 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FloorplanError, match="no floorplan"):
        floorplan.load(tmp_path / "absent.toml")


def test_committed_wires_match_the_floorplan():
    plan = floorplan.load()
    assert (ROOT / "benches" / "wires.spice").read_text() == floorplan.wires_spice(plan)


def test_every_lane_net_between_blocks_is_in_the_floorplan():
    plan = floorplan.load()
    for net in lane.WIRED:
        assert plan.capacitance(net) > 0, net


def test_lane_deck_carries_each_wire():
    plan = floorplan.load()
    text = lane.deck(lane.LaneSetup(), "h", "n", "c", 10e-9, "d")
    for net, (node, ground) in lane.WIRED.items():
        assert f"cw_{net} {node} {ground} {plan.capacitance(net) * 1e15:.2f}f" in text.splitlines()
    bare = lane.deck(lane.LaneSetup(wires=False), "h", "n", "c", 10e-9, "d")
    assert "cw_" not in bare


# the drawn driver's port labels, against the pins that the floorplan routes to
READ_LABELS = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
box = top.bbox().to_dtype(layout.dbu)
labels = {}
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            text = shape.text.to_dtype(layout.dbu)
            labels[text.string] = (text.x - box.left, text.y - box.bottom)
print(json.dumps({"width": box.width(), "height": box.height(), "labels": labels}))
"""


def test_drawn_pins_match_the_layout():
    gds = ROOT / "build" / "layout" / "tx_driver.gds"
    if not gds.is_file():
        pytest.fail(f"no layout at {gds}; run make layout")
    result = subprocess.run([PYTHON_EXE, "-c", READ_LABELS, str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    drawn = json.loads(result.stdout)
    plan = floorplan.load()
    block = plan.block("xdrv")
    assert block.width == pytest.approx(drawn["width"], abs=0.01)
    assert block.height == pytest.approx(drawn["height"], abs=0.01)
    pins = [pin for pin in plan.pins if pin.instance == "xdrv"]
    assert {pin.name for pin in pins} >= {"dp", "dn", "pe_p", "pe_n", "pe_pb", "pe_nb", "outp", "outn",
                                         "vbn", "vcmfb", "vctr"}
    for pin in pins:
        x, y = drawn["labels"][pin.name]
        assert (pin.x, pin.y) == pytest.approx((block.x + x, block.y + y), abs=0.01), pin.name


def test_every_lane_decoupling_instance_is_placed():
    plan = floorplan.load()
    for instance in lane.DECOUPLED:
        assert plan.block(instance).cell == "tx_decap"
    placed = {block.instance for block in plan.blocks if block.cell == "tx_decap"}
    assert placed == set(lane.DECOUPLED)


def test_phase_deck_carries_each_wire():
    from mertx import phasebench

    plan = floorplan.load()
    text = phasebench.deck("h", "n", 1.8, phasebench.Timing()).splitlines()
    for net, node in phasebench.WIRED.items():
        assert f"cw_{net} {node} 0 {plan.capacitance(net) * 1e15:.2f}f" in text
        assert f" {node} " in " ".join(text)


def test_link_decks_carry_each_wire():
    from mertx import link

    plan = floorplan.load()
    lines = link.block_lines()
    for net, node in link.WIRED.items():
        assert f"cw_{net} {node} 0 {plan.capacitance(net) * 1e15:.2f}f" in lines


def test_plain_decks_name_the_wires_they_include():
    names = set(floorplan.wires_spice(floorplan.load()).split())
    for deck in ("boost", "pulse", "driver", "cmloop", "power", "serial"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert ".include wires.spice" in text, deck
        for used in set(re.findall(r"\{(cw_\w+)\}", text)):
            assert used in names, (deck, used)
