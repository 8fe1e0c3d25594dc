import os
import struct
import subprocess
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")
metal1 = layout.layer(68, 20)
top.shapes(metal1).insert(db.Box(0, 0, 40000, 10000))
layout.write(sys.argv[1])
"""


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    return width, height


def run_png(*args):
    return subprocess.run([PYTHON_EXE, str(ROOT / "scripts" / "layout_png.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_png_keeps_the_aspect_of_the_cell(tmp_path):
    gds = tmp_path / "block.gds"
    subprocess.run([PYTHON_EXE, "-c", MAKE_GDS, str(gds)], check=True)
    png = tmp_path / "block.png"
    result = run_png(gds, png, "--width", 400)
    assert result.returncode == 0, result.stderr
    width, height = png_size(png)
    assert width == 400
    assert height == pytest.approx(100, abs=2)


def test_missing_gds_fails(tmp_path):
    result = run_png(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(zlib.compress(b"not a stream file"))
    result = run_png(gds, tmp_path / "bad.png")
    assert result.returncode != 0
