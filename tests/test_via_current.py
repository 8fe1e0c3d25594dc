import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# small driver stand-in, coordinates in nm
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[2])

def draw(cell, layer, datatype, *box):
    cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))

# via2 array of four cuts and a stray cut overlapping its rectangle
for x in (0, 400):
    for y in (0, 400):
        draw(top, 69, 44, x, y, x + 200, y + 200)
draw(top, 69, 44, 650, -250, 850, -50)

# via array drawn as one large cut
draw(top, 68, 44, 5000, 0, 6000, 1000)

# mcon cut in a subcell placed as a 3 by 2 array
contact = layout.create_cell("contact")
draw(contact, 67, 44, 0, 0, 170, 170)
top.insert(db.CellInstArray(contact.cell_index(), db.Trans(10000, 0),
                            db.Vector(400, 0), db.Vector(0, 400), 3, 2))

# met3 strap 2 um wide drawn as two abutting pieces
draw(top, 70, 20, 0, 10000, 5000, 12000)
draw(top, 70, 20, 5000, 10000, 10000, 12000)

# met1 strap 1 um wide, met5 strap 3 um wide, met2 strap 2 um wide
draw(top, 68, 20, 0, 20000, 1000, 25000)
draw(top, 72, 20, 0, 30000, 20000, 33000)
draw(top, 69, 20, 0, 40000, 4000, 42000)

layout.write(sys.argv[1])
"""

VIA2 = "cut via2_array via2 -0.1 -0.1 0.7 0.7 1.0"
LARGE_CUT = "cut via_block via 4.9 -0.1 6.1 1.1 0.1"
MCON = "cut mcon_array mcon 9.9 -0.1 11.1 0.7 0.6"
MET3 = "strap met3_strap met3 0 10 10 12 6.8"
MET1 = "strap met1_strap met1 0 20 1 25 0.7"
MET5 = "strap met5_strap met5 0 30 20 33 10"
MET2_OVERHANG = "strap met2_strap met2 0 40 5 42 1"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "tx_driver.gds"
    subprocess.run([PYTHON_EXE, "-c", MAKE_GDS, str(path), "tx_driver"], check=True)
    return path


def run_check(gds_path, tmp_path, lines, *options):
    manifest = tmp_path / "tx_driver.vias"
    manifest.write_text("".join(line + "\n" for line in lines))
    return subprocess.run([PYTHON_EXE, str(ROOT / "scripts" / "via_current.py"), str(gds_path), str(manifest),
                           *options], capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def table(stdout):
    rows = {}
    for line in stdout.splitlines()[1:]:
        fields = line.split()
        if len(fields) == 8:
            rows[fields[1]] = [float(field) for field in fields[3:]]
    return rows


def assert_fails(result, message):
    assert result.returncode != 0
    assert not figures(result.stdout)
    assert message in result.stderr


def test_known_answers(gds, tmp_path):
    result = run_check(gds, tmp_path, [VIA2, LARGE_CUT, MCON, MET3, MET1, MET5])
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)

    # the stray cut has its centre outside the rectangle
    assert rows["via2_array"] == pytest.approx([4, 1.0, 0.25, 0.24, 1.0417], abs=1e-3)
    assert rows["via_block"] == pytest.approx([1, 0.1, 0.1, 0.145, 0.6897], abs=1e-3)
    assert rows["mcon_array"] == pytest.approx([6, 0.6, 0.1, 0.18, 0.5556], abs=1e-3)
    assert rows["met3_strap"] == pytest.approx([2, 6.8, 3.4, 3.4, 1.0], abs=1e-3)
    assert rows["met1_strap"] == pytest.approx([1, 0.7, 0.7, 1.4, 0.5], abs=1e-3)
    assert rows["met5_strap"] == pytest.approx([3, 10, 3.3333, 5.085, 0.6555], abs=1e-3)

    assert figures(result.stdout) == pytest.approx(
        {"via_current_ratio": 1.0417, "strap_current_ratio": 1.0, "via_arrays": 3, "straps": 3}, abs=1e-3)


def test_limit_fails_after_the_report(gds, tmp_path):
    over = run_check(gds, tmp_path, [VIA2, MCON, MET3, MET1], "--limit", "1")
    assert over.returncode == 1
    assert figures(over.stdout)["via_current_ratio"] == pytest.approx(1.0417, abs=1e-3)
    assert "via2_array via2 is over the rating" in over.stderr and "met3_strap" not in over.stderr

    within = run_check(gds, tmp_path, [MCON, MET1], "--limit", "1")
    assert within.returncode == 0, within.stderr


@pytest.mark.parametrize("lines", [[VIA2, MCON, MET3, MET1], [MCON, VIA2, MET1, MET3]])
def test_worst_item_wins_in_either_order(gds, tmp_path, lines):
    result = run_check(gds, tmp_path, lines)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"via_current_ratio": 1.0417, "strap_current_ratio": 1.0, "via_arrays": 2, "straps": 2}, abs=1e-3)


@pytest.mark.parametrize("line, message", [
    ("cut via2_array via2 -0.1 -0.1 0.7 0.7", "garbled"),
    ("cut via2_array via2 -0.1 -0.1 0.7 0.7 1mA", "garbled"),
    ("via via2_array via2 -0.1 -0.1 0.7 0.7 1.0", "garbled"),
    ("", "garbled"),
    ("cut via2_array met3 -0.1 -0.1 0.7 0.7 1.0", "unknown"),
    ("strap poly_strap poly 0 0 1 1 1.0", "unknown"),
    ("cut via2_array via2 -0.1 -0.1 0.7 0.7 -1.0", "negative"),
    ("cut empty_array via3 -0.1 -0.1 0.7 0.7 1.0", "no via3 cut"),
    (MET2_OVERHANG, "does not cover"),
])
def test_bad_item_fails(gds, tmp_path, line, message):
    result = run_check(gds, tmp_path, [VIA2, MET3, line])
    assert_fails(result, message)


@pytest.mark.parametrize("lines, message", [
    ([], "no cut items"),
    ([VIA2, MCON], "no strap items"),
    ([MET3], "no cut items"),
])
def test_missing_kind_fails(gds, tmp_path, lines, message):
    assert_fails(run_check(gds, tmp_path, lines), message)


def test_missing_gds_fails(tmp_path):
    assert_fails(run_check(tmp_path / "none.gds", tmp_path, [VIA2, MET3]), "no readable GDS")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a stream file")
    assert_fails(run_check(path, tmp_path, [VIA2, MET3]), "cannot read GDS")


def test_missing_manifest_fails(gds, tmp_path):
    result = subprocess.run([PYTHON_EXE, str(ROOT / "scripts" / "via_current.py"), str(gds),
                             str(tmp_path / "none.vias")], capture_output=True, text=True)
    assert_fails(result, "cannot read manifest")


def test_missing_top_cell_fails(gds, tmp_path):
    assert_fails(run_check(gds, tmp_path, [VIA2, MET3], "--top", "tx_lane"), "no cell tx_lane")
