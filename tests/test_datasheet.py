import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = ["tests/cases/datasheet_config.toml"]


@pytest.fixture
def run(tmp_path):
    """A sign-off run's folder, laid out as signoff leaves it, from the flat case files."""
    folder = tmp_path / "run"
    spec = folder / "tiny" / "spec"
    for corner in ("tt", "slow"):
        (spec / "amp" / f"{corner}_load_1e-12").mkdir(parents=True)
        shutil.copy(CASES / "datasheet_cells.spice", spec / "amp" / f"{corner}_load_1e-12" / "cells.spice")
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
    shutil.copy(CASES / "datasheet_report.json", folder / "tiny" / "report.json")
    shutil.copy(CASES / "datasheet_run.txt", folder / "run.txt")
    return folder


def lines(run):
    configs = [datasheet.read_config(path, ROOT) for path in CONFIG]
    found, _ = datasheet.table_lines(configs, run)
    return {line.row.name: line for line in found}


# ROWS WITHOUT A FIGURE

def test_row_without_figure_is_not_measured(run):
    row = lines(run)["offset"]
    assert row.corners == {"tt": "not measured", "slow": "not measured", "fast": "not measured"}
    assert (row.least, row.greatest) == ("", "")
    assert row.status == "pending, not measured"


def test_row_at_one_corner_leaves_the_others_blank(run):
    row = lines(run)["logic_bench"]
    assert row.corners == {"tt": "not measured", "slow": "", "fast": ""}
    assert row.source == "RTL"


def test_rows_without_figures_are_printed(run):
    table, block, *_ = datasheet.tables(run, CONFIG, ROOT)
    for name in ("offset", "logic_bench"):
        assert f"``{name}``" in table
        assert f"| `{name}` |" in block
    assert table.count("not measured") == 6
    assert "the working tree on top of 0123abc" in " ".join(table.split())


# LEAST AND GREATEST OVER AT POINTS

def test_span_over_at_points_in_both_orders(run):
    corners = lines(run)["gain"].corners
    assert corners["tt"] == "41.50 to 45.25"
    assert corners["slow"] == "40.75 to 43.20"
    assert corners["fast"] == "42.50 to 44.50"


def test_least_and_greatest_over_corners(run):
    gain, swing = lines(run)["gain"], lines(run)["swing"]
    assert (gain.least, gain.greatest) == ("40.75", "45.25")
    assert (swing.least, swing.greatest) == ("0.5875", "0.6375")
    assert swing.corners["tt"] == "0.6125"
    assert gain.status == "met" and gain.source == "extracted core"


def test_limits_in_words():
    rows = {row.name: row for row in datasheet.read_config(CONFIG[0], ROOT).rows}
    assert datasheet.limit_text(rows["gain"], "dB") == "at least 40 dB"
    assert datasheet.limit_text(rows["swing"], "V") == "0.5 to 0.7 V"
    assert datasheet.limit_text(rows["logic_bench"]) == "at most 0 at tt"
    assert rows["swing"].project and not rows["gain"].project


# MISSING OR GARBLED INPUTS

def test_missing_values_fail(run):
    (run / "tiny" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        lines(run)


def test_garbled_value_fails(run):
    values = run / "tiny" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("45.25", "4x.25"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        lines(run)


def test_row_missing_from_the_report_fails(run):
    report = run / "tiny" / "report.json"
    report.write_text(report.read_text().replace('"name": "swing"', '"name": "other"'))
    with pytest.raises(datasheet.DatasheetError, match="no item for row swing"):
        lines(run)


def test_notes_of_a_bench_stay_on_its_plot(run):
    with (run / "run.txt").open("a") as identity:
        identity.write("note drift = its curve comes from another run\nnote = one seed was rerun\n")
    identity = datasheet.read_identity(run)
    assert identity.notes_on("drift") == ["its curve comes from another run", "one seed was rerun"]
    assert identity.notes_on("psrr") == identity.notes_on(None) == ["one seed was rerun"]


def test_missing_run_identity_fails(run):
    (run / "run.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="run.txt is missing"):
        datasheet.tables(run, CONFIG, ROOT)


def test_main_fails_without_values(run, tmp_path):
    (run / "tiny" / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["--run", str(run), "--config", CONFIG[0], "--layout", str(tmp_path / "layout.png"),
                        "--doc", str(tmp_path), "--readme", str(tmp_path / "README.md")])
    assert "values.csv is missing" in str(stop.value.code)
    assert not list(tmp_path.glob("*.png")) and not (tmp_path / "datasheet_table.rst").exists()
