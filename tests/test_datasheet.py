"""Tests of apamir.datasheet, the datasheet's table of characteristics."""

import shutil
from pathlib import Path

from apamir import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"


def _run(tmp_path):
    """A copy of the case: a configuration with every characteristic's row, a run, a sheet."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    argv = ["--run", str(folder / "run"), "--config", str(folder / "apamir.toml"),
            "--datasheet", str(folder / "datasheet.md"), "--pending", str(folder / "pending")]
    return argv, folder


def _line(sheet, parameter):
    return next(line for line in sheet.read_text().splitlines() if line.startswith(f"| {parameter} |"))


def _drop_row(folder, name):
    table = folder / "run" / "spec" / "table.md"
    lines = table.read_text().splitlines(keepends=True)
    table.write_text("".join(line for line in lines if not line.startswith(f"| about {name.replace('_', ' ')} |")))


def test_table_gives_least_median_at_tt_and_greatest(tmp_path):
    argv, folder = _run(tmp_path)
    assert datasheet.main(argv) == 0
    sheet = folder / "datasheet.md"
    assert _line(sheet, "Closed-loop bandwidth (-3 dB)").endswith(
        "| 57.18 | 65.59 | 70.07 | kHz | no limit | extracted apamir_front |")
    # the median of the four values at tt (-0.1115), not their mean (-0.1223) nor any one value
    assert "| -0.8238 | -0.1115 | -0.02438 | nA | no limit |" in _line(sheet, "INP input current, positive into the pin")
    assert "| -0.001112 | -0.001112 | 0.1092 | V |" in _line(sheet, "Lowest OUT during enable")
    assert "| 0.0123 | 0.0123 | 0.456 | uA |" in _line(sheet, "Supply current in shutdown")
    assert "| -2.558 | - | 2.3 | mV |" in _line(sheet, "Input offset, mean -/+ 3 sigma")
    text = sheet.read_text()
    assert "stale line" not in text and text.endswith("end\n")


def test_every_characteristic_is_written_once(tmp_path):
    argv, folder = _run(tmp_path)
    assert datasheet.main(argv) == 0
    text = (folder / "datasheet.md").read_text()
    for _, parameter, *_ in datasheet.CHARACTERISTICS:
        assert text.count(f"| {parameter} |") == 1, parameter
    assert "about qfg set" not in text


def test_pending_copied_word_for_word(tmp_path):
    argv, folder = _run(tmp_path)
    assert datasheet.main(argv) == 0
    text = (folder / "datasheet.md").read_text()
    assert "- `apamir:spec:gain_mismatch`: 19.667 V/V at tt\n- `model`: not built: the model\n" in text


def test_row_missing_from_run_fails_and_leaves_sheet(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    _drop_row(folder, "shutdown_current")
    before = (folder / "datasheet.md").read_text()
    assert datasheet.main(argv) == 1
    assert "no row shutdown_current (in the configuration, not in the run)" in capsys.readouterr().err
    assert (folder / "datasheet.md").read_text() == before


def test_every_missing_row_is_named(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    _drop_row(folder, "psrr_1k")
    _drop_row(folder, "aol")
    assert datasheet.main(argv) == 1
    error = capsys.readouterr().err
    assert "aol (in the configuration, not in the run), psrr_1k (in the configuration, not in the run)" in error


def test_row_missing_from_configuration_is_named_so(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    _drop_row(folder, "shutdown_current")
    config = folder / "apamir.toml"
    config.write_text(config.read_text().replace('name = "shutdown_current"', 'name = "standby_current"'))
    assert datasheet.main(argv) == 1
    assert "no row shutdown_current (not in the configuration)" in capsys.readouterr().err


def test_typical_without_a_tt_value_fails(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    lines = values.read_text().splitlines(keepends=True)
    values.write_text("".join(line for line in lines if not line.startswith("bandwidth,tt,")))
    assert datasheet.main(argv) == 1
    assert "bandwidth has a value but none at tt" in capsys.readouterr().err


def test_row_without_value_reads_not_measured(tmp_path):
    argv, folder = _run(tmp_path)
    table = folder / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| about swing high | at most 9 | 13 | mV | ff_hot | 11 | 13 | met",
                                               "| about swing high | at most 9 | - | mV | - | - | - | not measured"))
    assert datasheet.main(argv) == 0
    line = _line(folder / "datasheet.md", "Output swing to VDD (VDD - OUT)")
    assert "| not measured | not measured | not measured | mV |" in line


def test_garbled_least_fails(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    table = folder / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 57.18 |", "| 57.l8 |"))
    assert datasheet.main(argv) == 1
    assert "Least of 'about bandwidth' is not a number" in capsys.readouterr().err


def test_garbled_typical_fails(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("bandwidth,tt,65.59", "bandwidth,tt,65.5.9"))
    assert datasheet.main(argv) == 1
    assert "is not a number" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    (folder / "run" / "spec" / "values.csv").unlink()
    assert datasheet.main(argv) == 1
    assert "values.csv" in capsys.readouterr().err


def test_sheet_without_markers_fails(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    (folder / "datasheet.md").write_text("# Sheet\n")
    assert datasheet.main(argv) == 1
    assert "needs one line" in capsys.readouterr().err


def test_pending_row_without_reason_fails(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    (folder / "pending").write_text("model\n")
    assert datasheet.main(argv) == 1
    assert "gives no reason" in capsys.readouterr().err


def test_missed_stretch_row_listed_under_not_met(tmp_path):
    argv, folder = _run(tmp_path)
    assert datasheet.main(argv) == 0
    text = (folder / "datasheet.md").read_text()
    assert "- `noise` (stretch row, gates nothing): missed, 174.9 nV/rtHz at sf_hot (at most 150)" in text
    assert "`bandwidth` (stretch row" not in text and "`gain` (stretch row" not in text


def test_mirror_row_names_its_own_source(tmp_path):
    argv, folder = _run(tmp_path)
    assert datasheet.main(argv) == 0
    line = _line(folder / "datasheet.md", "QFG-SC source's compliance")
    assert line.endswith("| schematic (bias block and the fold source's devices) |")


def test_enable_out_at_each_corner_beside_the_curve(tmp_path):
    argv, folder = _run(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines(keepends=True) if not line.startswith("enable_out_")]
    # min and max in opposite orders of corner, with unequal values
    values.write_text("".join(lines) + "enable_out_min,tt,-0.001112,V,schematic\n"
                      "enable_out_min,sf_hot,0.1458,V,schematic\nenable_out_max,sf_hot,0.7243,V,schematic\n"
                      "enable_out_max,tt,0.79,V,schematic\n")
    assert datasheet.main(argv) == 0
    text = (folder / "datasheet.md").read_text()
    assert "stale enable line" not in text
    assert "| tt | -0.001112 V | 0.79 V |\n| sf_hot | 0.1458 V | 0.7243 V |\n" in text


def test_enable_out_missing_at_a_corner_fails(tmp_path, capsys):
    argv, folder = _run(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines(keepends=True)
             if not line.startswith("enable_out_max,ff_hot")]
    values.write_text("".join(lines))
    before = (folder / "datasheet.md").read_text()
    assert datasheet.main(argv) == 1
    assert "not the same corners" in capsys.readouterr().err
    assert (folder / "datasheet.md").read_text() == before
