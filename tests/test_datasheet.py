import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from tools import datasheet  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ROWS = [
    datasheet.Row("s21", "startup.s21_db", "S21", "dB", minimum=10),
    datasheet.Row("power", "power.p_mw", "power", "mW", maximum=11, corners=["tt"]),
    datasheet.Row("hold_track", "hold.hold_err_track_mv", "hold", "mV", minimum=0, maximum=3, samples=3),
    datasheet.Row("comparator_offset", "offset.offset_mv", "offset", "mV", maximum=4, samples=30,
                  statistic="sigma", corners=["tt", "ss_hot"]),
    datasheet.Row("mc_cal", "mc.within_1db", "mc", minimum=0.95, samples=200, statistic="mean",
                  corners=["ss_hot"]),
]


# HELPERS

def check(name):
    values = datasheet.read_values(CASES / name)
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    return datasheet.check_values(values, ROWS, CORNERS, pending, name)


def startup_run(tmp_path, logs):
    run = tmp_path / "build" / "signoff" / "osarel"
    for corner, name in logs.items():
        folder = run / "spec" / "startup" / corner
        folder.mkdir(parents=True)
        shutil.copyfile(CASES / name, folder / "command.log")
    return run


# VALUES OF A RUN

def test_complete_values_are_read():
    built, missing = check("datasheet_values.csv")
    assert built["s21"]["ss_cold"].value == pytest.approx(14.797)
    assert built["s21"]["ff_cold"].netlist == "configured"
    assert built["comparator_offset"]["ss_hot, sigma of 30 samples"].value == pytest.approx(2.6528, abs=1e-4)
    assert list(built["power"]) == ["tt"]
    assert [value.value for value in built["hold_track"].values()] == pytest.approx([1.7311, 1.4472, 1.6111])
    assert missing == ["mc_cal"]


def test_missing_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="row s21 has no value at ff_cold"):
        check("datasheet_values_no_corner.csv")


def test_missing_sample_fails():
    with pytest.raises(datasheet.DatasheetError, match="row hold_track has no value at tt sample 2"):
        check("datasheet_values_no_sample.csv")


def test_missing_statistic_fails():
    with pytest.raises(datasheet.DatasheetError, match="row comparator_offset has no value at ss_hot, sigma"):
        check("datasheet_values_no_statistic.csv")


def test_missing_row_that_is_not_pending_fails():
    with pytest.raises(datasheet.DatasheetError, match="row power is missing"):
        check("datasheet_values_no_row.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("name, message", [
    ("datasheet_values_short_line.csv", r":4: 4 fields"),
    ("datasheet_values_not_a_number.csv", r":6: not a number"),
    ("datasheet_values_bad_header.csv", r":1: the header"),
    ("datasheet_values_twice.csv", r":10: s21 at tt appears twice"),
])
def test_garbled_values_fail(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(CASES / name)


# CALIBRATED CODES

def test_codes_are_read_at_every_corner(tmp_path):
    run = startup_run(tmp_path, {corner: "datasheet_startup.log" for corner in CORNERS})
    assert datasheet.calibrated_codes(run, CORNERS) == {corner: (8, 19) for corner in CORNERS}


def test_corner_without_a_search_fails(tmp_path):
    run = startup_run(tmp_path, {corner: "datasheet_startup.log" for corner in CORNERS[:3]})
    with pytest.raises(datasheet.DatasheetError, match="no start-up search at ff_cold"):
        datasheet.calibrated_codes(run, CORNERS)


@pytest.mark.parametrize("name, message", [
    ("datasheet_startup_garbled.log", "not a 'name = value' line"),
    ("datasheet_startup_no_code.log", "no value for code"),
    ("datasheet_startup_bad_code.log", "not a bank code"),
])
def test_bad_search_log_fails(tmp_path, name, message):
    run = startup_run(tmp_path, {"tt": name})
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.calibrated_codes(run, ["tt"])


# CONFIGURATION

def test_corners_are_the_sign_off_corners():
    assert list(datasheet.corners()) == CORNERS


def test_every_row_of_the_sign_off_has_places():
    rows = datasheet.read_rows()
    assert {"s21", "nf", "s11", "mc_cal", "model_agree", "hold_track", "comparator_offset", "search_loss", "mc_ff",
            "mc_ff_loss", "hold_creep"} <= {r.name for r in rows}
    mc_ff = next(row for row in rows if row.name == "mc_ff")
    assert mc_ff.places(CORNERS) == ["ff_cold, mean of 50 samples"]
    offset = next(row for row in rows if row.name == "comparator_offset")
    assert offset.places(CORNERS) == ["tt, sigma of 30 samples", "ss_hot, sigma of 30 samples"]
    hold = next(row for row in rows if row.name == "hold_track")
    assert hold.places(CORNERS)[0] == "tt sample 1" and hold.places(CORNERS)[-1] == "ss_cold sample 30"
    assert len(hold.places(CORNERS)) == 60


# STATUS OF EACH ROW

def test_status_is_read_by_the_row_text():
    statuses = datasheet.read_statuses(CASES / "datasheet_table.md")
    assert statuses["stretch: noise figure at typical"] == "met (stretch)"
    assert len(statuses) == 2


def test_table_without_status_fails():
    with pytest.raises(datasheet.DatasheetError, match="no table of rows with a Status column"):
        datasheet.read_statuses(CASES / "datasheet_table_no_status.md")


# GAIN AGAINST CODE

def gain_curves():
    codes = np.arange(32)
    return {"tt": 15 - 0.02 * (codes - 19) ** 2, "ff_cold": 14 - 0.02 * (codes - 12) ** 2}


def test_gain_plot_marks_the_chosen_and_best_codes(tmp_path, monkeypatch):
    run = startup_run(tmp_path, {"tt": "datasheet_startup.log", "ff_cold": "datasheet_startup.log"})
    codes = datasheet.calibrated_codes(run, ["tt", "ff_cold"])
    gains = gain_curves()
    plt, canvas, axes = datasheet.codes_figure(gains, codes, "run")
    markers = {(line.get_marker(), line.get_fillstyle(), line.get_color()):
               (list(line.get_xdata()), list(line.get_ydata()))
               for line in axes.get_lines() if line.get_linestyle() in ("None", "none", "")}
    labels = [text.get_text() for text in axes.get_legend().get_texts()]
    plt.close(canvas)
    for index, corner in enumerate(gains):
        chosen, best = codes[corner]
        assert markers[("o", "full", f"C{index}")] == ([chosen], [pytest.approx(gains[corner][chosen])])
        assert markers[("D", "none", f"C{index}")] == ([best], [pytest.approx(gains[corner][best])])
    assert "chosen by the search" in labels and "best code" in labels
    assert "tt (chosen 8, best 19)" in labels

    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "PICTURES", tmp_path / "pictures")
    datasheet.plot_codes(gains, codes, "run")
    assert (tmp_path / "pictures" / "gain_codes.png").stat().st_size > 0


def test_gain_plot_without_a_corners_code_fails():
    with pytest.raises(datasheet.DatasheetError, match="no calibrated code at ff_cold"):
        datasheet.codes_figure(gain_curves(), {"tt": (8, 19)}, "run")


# MODEL PLOTS

def test_model_trace_that_is_absent_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.plot_model_trace(tmp_path / "model_trace.txt")


def test_monte_carlo_that_is_absent_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="Monte Carlo is not built yet"):
        datasheet.plot_mc_loss(tmp_path, "run")


def test_document_without_marks_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Osarel\n")
    with pytest.raises(datasheet.DatasheetError, match="marks of the generated part"):
        datasheet.write_tables(["| a |"], document)


# NOISE FIGURE

def sweep_folder(folder, noise):
    for name, case in (("sweep_fwd.txt", "small_signal_fwd.txt"), ("sweep_rev.txt", "small_signal_rev.txt"),
                       ("sweep_noise.txt", noise)):
        shutil.copyfile(CASES / case, folder / name)
    return folder


def test_sweep_noise_figure_leaves_the_load_out(tmp_path):
    sweep = datasheet.read_sweep(sweep_folder(tmp_path, "small_signal_noise.txt"), 290.0)
    assert sweep.nf_db == pytest.approx(3.0103, abs=1e-3)


def test_sweep_noise_without_the_load_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="onoise_rload"):
        datasheet.read_sweep(sweep_folder(tmp_path, "small_signal_noise_no_load.txt"), 290.0)


def test_sweep_deck_writes_the_load_noise():
    text = (ROOT / "datasheet" / "sweep.sp").read_text().lower()
    assert re.search(r"^rload\s+load\s+rfout\s+50\s*$", text, re.MULTILINE)
    assert re.search(r"^wrdata sweep_noise\.txt .*\bonoise_rload\b", text, re.MULTILINE)



def test_bench_log_notes_are_passed_over(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 8\n# kept_codes: 8\nbest_code = 19\n")
    assert datasheet.read_bench_log(log, ["code", "best_code"]) == {"code": 8.0, "best_code": 19.0}
    log.write_text("code = 8\nkept codes: 8\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_bench_log(log, ["code"])
    log.write_text("code = 8\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_bench_log(log, ["code", "best_code"])
    log.write_text("code = 8\n# note\ncode = 9\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_bench_log(log, ["code"])
