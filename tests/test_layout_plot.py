"""Tests of the layout picture"""

import os
import struct
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the klayout module lives in the EDA tools' own interpreter
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

WRITE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("two_boxes")
if sys.argv[2] == "boxes":
    metal = layout.layer(68, 20)
    cell.shapes(metal).insert(db.DBox(0, 0, 10, 2))
    cell.shapes(metal).insert(db.DBox(0, 4, 10, 6))
layout.write(sys.argv[1])
"""


def make_gds(path, content):
    subprocess.run([PYTHON, "-c", WRITE_GDS, str(path), content], check=True, timeout=60)


def plot(gds, png):
    return subprocess.run([PYTHON, "layout/plot.py", str(gds), str(png)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_plot_draws_two_boxes(tmp_path):
    print("two met1 boxes")
    gds, png = tmp_path / "two_boxes.gds", tmp_path / "two_boxes.png"
    make_gds(gds, "boxes")
    done = plot(gds, png)
    assert done.returncode == 0, done.stderr
    assert "two_boxes" in done.stdout and "met1" in done.stdout
    width, height = png_size(png)
    assert width == 640 and 100 < height < 900
    assert png.stat().st_size < 150 * 1024


def test_plot_fails_on_an_empty_cell(tmp_path):
    print("a cell with no shapes")
    gds = tmp_path / "empty.gds"
    make_gds(gds, "empty")
    done = plot(gds, tmp_path / "empty.png")
    assert done.returncode != 0 and "empty" in done.stderr


def test_plot_fails_on_a_missing_layout(tmp_path):
    print("no layout file")
    done = plot(tmp_path / "missing.gds", tmp_path / "missing.png")
    assert done.returncode != 0 and "missing layout" in done.stderr
    assert not (tmp_path / "missing.png").exists()
