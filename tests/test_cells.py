import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from mertx import lane  # noqa: E402


def numbered(prefix, count):
    return [f"{prefix}{k}" for k in range(count)]


PORTS = {
    "tx_gearbox": numbered("w", 16) + ["clk250", "rst_n", "wsync"] + numbered("b", 8),
    "tx_mux84": numbered("b", 8) + ["clk250"] + numbered("q", 4),
    "tx_clkbuf": ["ck"] + numbered("t", 6) + ["cko", "ckob"],
    "tx_mux4": numbered("q", 4) + numbered("p", 4) + numbered("pb", 4) + ["y"],
    "tx_predrv": ["y", "dp", "dn"],
    "tx_pulsegen": ["dp", "dn", "d0", "d1", "d2", "pe_en", "pe_p", "pe_n", "pe_pb", "pe_nb"],
    "tx_driver": ["dp", "dn", "pe_p", "pe_n", "pe_pb", "pe_nb", "s0", "s1", "s2", "i0", "i1", "en",
                  "vbn", "vcmfb", "outp", "outn", "vctr"],
    "tx_cmfb": ["vctr", "vcmref", "vbn", "en", "vcmfb"],
    "tx_bias": ["iref", "en", "vbn"],
    "tx_pad": ["pad"],
    "tx_decap": [],
}

KIT_DEVICE = re.compile(r"^sky130_fd_(pr|sc_hd)__\w+$")
MOS = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$")


def cell_file(cell):
    if cell == "tx_gearbox":
        return ROOT / "build" / "gearbox" / "tx_gearbox.spice"
    return ROOT / "cells" / f"{cell}.spice"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parameters(words):
    return {word.split("=")[0].lower() for word in words if "=" in word}


def offending_elements(text, own_cells):
    """Ideal elements in a cell file: everything but kit devices, own cells and cw_* wire loads."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        name = words[0].lower()
        if name.startswith("."):
            continue
        kind = name[0]
        if kind == "c" and name.startswith("cw_"):
            continue
        if kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1] if positional else ""
            if KIT_DEVICE.match(model) or model in own_cells:
                if MOS.match(model) and not {"ad", "as", "pd", "ps"} <= parameters(words):
                    found.append(f"{words[0]}: MOS without junction areas")
                continue
            found.append(f"{words[0]}: subcircuit {model} is neither a kit device nor a project cell")
            continue
        if kind == "d":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) >= 3 and KIT_DEVICE.match(positional[2]):
                continue
        found.append(f"{words[0]}: ideal element")
    return found


def subckt_ports(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    return None


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_is_transistors(cell):
    path = cell_file(cell)
    assert path.is_file(), f"{path} is missing"
    text = path.read_text()
    own = set(PORTS) | set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I))
    assert offending_elements(text, own) == []


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_ports(cell):
    text = cell_file(cell).read_text()
    assert subckt_ports(text, cell) == PORTS[cell] + ["vdd", "vss"]


def test_checker_finds_ideal_elements():
    text = "\n".join([
        ".subckt bad a b vdd vss",
        "r1 a b 50",
        "cw_a a vss 1f",
        "c2 a vss 1f",
        "e1 a 0 b 0 10",
        "b1 a 0 v=1",
        "xm a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "xok a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xr a b sky130_fd_pr__res_generic_po w=1 l=2",
        "xu a b vdd vss ideal_buffer",
        ".ends",
    ])
    found = offending_elements(text, {"bad"})
    assert [entry.split(":")[0] for entry in found] == ["r1", "c2", "e1", "b1", "xm", "xu"]


def test_lane_deck_holds_no_standin():
    text = lane.deck(lane.LaneSetup(), "header.spice", "cells.spice", "trace.spice", 10e-9, "lane.dat")
    assert "behavioural" not in text
    for cell in PORTS:
        assert re.search(rf"\s{cell}$", text, flags=re.M), f"{cell} is not in the lane"
