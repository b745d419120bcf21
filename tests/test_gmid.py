import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "gmid.py"

sys.path.insert(0, str(ROOT))
from tools import gmid  # noqa: E402

LINE = re.compile(r"gm/ID=(?P<gmid>[\d.]+) /V: ID/W=(?P<idw>[\d.e+-]+) uA/um VGS=(?P<vgs>[\d.]+) V "
                  r"fT=(?P<ft>[\d.e+-]+) GHz gm/gds=(?P<gain>[\d.e+-]+)$")


# HELPERS

def run_tool(*arguments, environment=None):
    # Keep numpy to one thread, because its pool would spin up on every call of the tool
    environment = dict(environment or os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(TOOL), *arguments], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=300)


def slices(table):
    for length in gmid.LENGTHS_UM:
        for drain in gmid.DRAIN_VOLTS:
            chosen = table[np.isclose(table[:, 0], length) & np.isclose(table[:, 2], drain)]
            yield length, drain, chosen


def row_at(table, length, drain, gate):
    chosen = table[np.isclose(table[:, 0], length) & np.isclose(table[:, 2], drain) & np.isclose(table[:, 3], gate)]
    assert len(chosen) == 1
    return dict(zip(gmid.COLUMNS, chosen[0]))


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("gmid")
    result = run_tool("--out", str(folder))
    assert result.returncode == 0, result.stderr
    return folder


# TABLES

def test_every_table_is_written(tables):
    points = round((gmid.GATE_STOP - gmid.GATE_START) / gmid.GATE_STEP) + 1
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            path = tables / f"{gmid.DEVICES[device]}_{corner}.csv"
            assert path.is_file()
            assert path.read_text().splitlines()[0] == ",".join(gmid.COLUMNS)
            table = gmid.read_table(device, corner, tables)
            assert table.shape == (len(gmid.LENGTHS_UM) * len(gmid.DRAIN_VOLTS) * points, len(gmid.COLUMNS))
            assert np.all(table[:, 1] == 10)


def test_gm_id_falls_as_vgs_rises(tables):
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            for length, drain, chosen in slices(gmid.read_table(device, corner, tables)):
                assert np.all(np.diff(chosen[:, 3]) > 0)
                gm_id = chosen[:, 5]
                assert np.all(np.diff(gm_id[np.argmax(gm_id):]) <= 1e-4 * gm_id.max())
                assert np.all(np.diff(gm_id[chosen[:, 3] >= 0.45]) < 0)
                assert gm_id.max() < 40


def test_nmos_current_density(tables):
    table = gmid.read_table("nmos", "tt", tables)
    row = row_at(table, 0.13, 0.6, 0.6)
    assert 15 < row["id_per_w_ua_um"] < 60
    assert 5 < row["gm_id_per_v"] < 15
    assert 20 < row["ft_ghz"] < 40
    assert 10 < row["gm_gds"] < 40
    assert 40 < np.max(table[np.isclose(table[:, 0], 0.13), 7]) < 150


def test_corners_and_devices_in_order(tables):
    current = {(device, corner): row_at(gmid.read_table(device, corner, tables), 0.13, 0.6, 0.6)["id_per_w_ua_um"]
               for device in gmid.DEVICES for corner in gmid.CORNERS}
    for device in gmid.DEVICES:
        assert current[device, "ss"] < current[device, "tt"] < current[device, "ff"]
    assert current["pmos", "tt"] < current["nmos", "tt"]


def test_longer_channel_is_slower(tables):
    short = gmid.lookup("nmos", "tt", 0.5, 0.6, 15, tables)
    long = gmid.lookup("nmos", "tt", 2, 0.6, 15, tables)
    assert long["ft_ghz"] < short["ft_ghz"]
    assert long["id_per_w_ua_um"] < short["id_per_w_ua_um"]
    assert long["gm_gds"] > short["gm_gds"]


# LOOKUP

@pytest.mark.parametrize("target", [10, 12, 14])
def test_lookup_prints_the_nearest_row(tables, target):
    result = run_tool("--out", str(tables), "--lookup", "nmos", "tt", "0.13", "0.6", "--gmid", str(target))
    assert result.returncode == 0, result.stderr
    match = LINE.search(result.stdout.strip())
    assert match, result.stdout
    assert float(match["gmid"]) == pytest.approx(target, rel=0.02)
    row = gmid.lookup("nmos", "tt", 0.13, 0.6, target, tables)
    assert float(match["vgs"]) == pytest.approx(row["vgs_v"], abs=1e-3)
    table = gmid.read_table("nmos", "tt", tables)
    chosen = table[np.isclose(table[:, 0], 0.13) & np.isclose(table[:, 2], 0.6)]
    branch = chosen[np.argmax(chosen[:, 5]):]
    assert abs(row["gm_id_per_v"] - target) == np.min(np.abs(branch[:, 5] - target))


def test_lookup_rises_in_vgs_as_gm_id_falls(tables):
    rows = [gmid.lookup("nmos", "tt", 0.13, 0.6, target, tables) for target in (14, 12, 10)]
    assert rows[0]["vgs_v"] < rows[1]["vgs_v"] < rows[2]["vgs_v"]
    assert rows[0]["id_per_w_ua_um"] < rows[1]["id_per_w_ua_um"] < rows[2]["id_per_w_ua_um"]


def test_lookup_stays_above_the_gm_id_maximum(tables):
    table = gmid.read_table("nmos", "tt", tables)
    chosen = table[np.isclose(table[:, 0], 0.13) & np.isclose(table[:, 2], 0.6)]
    peak = np.argmax(chosen[:, 5])
    assert peak > 0
    row = gmid.lookup("nmos", "tt", 0.13, 0.6, chosen[0, 5], tables)
    assert row["vgs_v"] > chosen[peak, 3]


@pytest.mark.parametrize("arguments, message", [
    (["--lookup", "nokit", "tt", "0.13", "0.6", "--gmid", "10"], "unknown device"),
    (["--lookup", "nmos", "nokit", "0.13", "0.6", "--gmid", "10"], "unknown corner"),
    (["--lookup", "nmos", "tt", "0.3", "0.6", "--gmid", "10"], "no L=0.3"),
    (["--lookup", "nmos", "tt", "0.13", "0.45", "--gmid", "10"], "VDS=0.45"),
    (["--lookup", "nmos", "tt", "0.13", "0.6", "--gmid", "45"], "outside"),
    (["--lookup", "nmos", "tt", "0.13", "0.6", "--gmid", "0.5"], "outside"),
    (["--lookup", "nmos", "tt", "short", "0.6", "--gmid", "10"], "short"),
    (["--lookup", "nmos", "tt", "0.13", "0.6"], "needs --gmid"),
])
def test_lookup_rejects(tables, arguments, message):
    result = run_tool("--out", str(tables), *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_lookup_without_a_table(tmp_path):
    result = run_tool("--out", str(tmp_path), "--lookup", "nmos", "tt", "0.13", "0.6", "--gmid", "10")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_lookup_rejects_a_garbled_table(tables, tmp_path):
    source = tables / "sg13_lv_nmos_tt.csv"
    lines = source.read_text().splitlines()
    cases = {
        "header": ["l_um,w_um,vds_v"] + lines[1:],
        "number": lines[:5] + [lines[5].replace("0.13", "0.1x", 1)] + lines[6:],
        "fields": lines[:5] + [lines[5] + ",1"] + lines[6:],
        "finite": lines[:5] + [lines[5].rsplit(",", 1)[0] + ",nan"] + lines[6:],
        "empty": lines[:1],
    }
    for name, text in cases.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / source.name).write_text("\n".join(text) + "\n")
        with pytest.raises(gmid.TableError):
            gmid.lookup("nmos", "tt", 0.13, 0.6, 10, folder)


# BUILD FAILURES

@pytest.mark.parametrize("arguments, message", [
    (["--device", "nokit"], "unknown device"),
    (["--corner", "nokit"], "unknown corner"),
])
def test_build_rejects_names(tmp_path, arguments, message):
    result = run_tool("--out", str(tmp_path), *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list(tmp_path.glob("*.csv"))


def test_build_without_the_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_tool("--out", str(tmp_path), "--device", "nmos", "--corner", "tt", environment=environment)
    assert result.returncode != 0
    assert "cornerMOSlv.lib not found" in result.stderr
    assert not list(tmp_path.glob("*.csv"))


def test_failed_build_leaves_no_old_table(tables, tmp_path):
    shutil.copy(tables / "sg13_lv_nmos_tt.csv", tmp_path)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_tool("--out", str(tmp_path), "--device", "nmos", "--corner", "tt", environment=environment)
    assert result.returncode != 0
    assert not (tmp_path / "sg13_lv_nmos_tt.csv").exists()
