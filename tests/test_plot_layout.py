import os
import struct
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "plot_layout.py"
# klayout's python module lives in the eda python, not in the one running pytest
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

SQUARE_GDS = """
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("square")
metal1 = layout.layer(68, 20)
top.shapes(metal1).insert(db.Box(0, 0, 10000, 10000))
layout.write({path!r})
"""


def run_tool(*args):
    return subprocess.run([KLAYOUT_PYTHON, str(TOOL), *map(str, args)], capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_square_renders_at_the_asked_size(tmp_path):
    gds = tmp_path / "square.gds"
    made = subprocess.run([KLAYOUT_PYTHON, "-c", SQUARE_GDS.format(path=str(gds))], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    png = tmp_path / "square.png"
    result = run_tool(gds, png, "--width", 300, "--height", 200)
    assert result.returncode == 0, result.stderr
    assert png_size(png) == (300, 200)


def test_missing_layout_fails(tmp_path):
    result = run_tool(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert "no layout" in result.stderr + result.stdout
    assert not (tmp_path / "none.png").exists()


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a layout\n")
    result = run_tool(gds, tmp_path / "garbled.png")
    assert result.returncode != 0
