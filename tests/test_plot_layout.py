import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "plot_layout.py"


# HELPERS

def write_gds(path, top="lna_core", width=40.0, height=25.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 4, 2))
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, 1))
    cell.shapes(layout.layer(10, 0)).insert(db.DBox(0, 0, 1, height))
    layout.write(str(path))
    return path


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# TESTS

def test_picture_is_small_and_keeps_the_aspect(tmp_path):
    png = tmp_path / "core.png"
    result = run_tool(write_gds(tmp_path / "core.gds"), "-o", png)
    assert result.returncode == 0, result.stderr
    width, height = png_size(png)
    assert width == 800
    assert abs(height - 800 * (25 + 1.6) / (40 + 1.6)) < 2  # margin of 0.8 um on every side
    assert png.stat().st_size < 300_000


def test_tall_cell_is_clamped(tmp_path):
    png = tmp_path / "tall.png"
    result = run_tool(write_gds(tmp_path / "tall.gds", width=2.0, height=100.0), "-o", png)
    assert result.returncode == 0, result.stderr
    assert png_size(png) == (800, 1200)


def test_missing_gds_fails(tmp_path):
    result = run_tool(tmp_path / "absent.gds", "-o", tmp_path / "absent.png")
    assert result.returncode != 0
    assert not (tmp_path / "absent.png").exists()


def test_missing_top_cell_fails(tmp_path):
    result = run_tool(write_gds(tmp_path / "other.gds", top="other"), "-o", tmp_path / "other.png")
    assert result.returncode != 0
    assert not (tmp_path / "other.png").exists()
