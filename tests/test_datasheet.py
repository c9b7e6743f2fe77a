"""Tests of apamir.datasheet, the datasheet's table of characteristics."""

from pathlib import Path

import pytest

from apamir import datasheet
from apamir.table import config_rows

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "apamir.toml"


def _run(tmp_path, least="1.5", greatest="3", skip=(), missed=()):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    values = ["row,where,value,unit,netlist"]
    for name, about, _ in config_rows(CONFIG):
        if name in skip:
            continue
        lines.append(f"| {about.replace('|', chr(92) + '|')} | at most 9 | {greatest} | mV | ff_hot | {least} | "
                     f"{greatest} | {'missed' if name in missed else 'met'} on the schematic |")
        values += [f"{name},tt vcm=0,2.5,mV,schematic", f"{name},tt vcm=0.3,1.5,mV,schematic",
                   f"{name},tt vcm=0.15,2.0,mV,schematic", f"{name},ff_hot,3,mV,schematic"]
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    netlists = tmp_path / "run" / "netlists"
    netlists.mkdir()
    (netlists / "apamir_front.spice").write_text("* extracted\n")
    (netlists / "apamir_out.schematic.spice").write_text("* schematic\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n\n<!-- characteristics: begin -->\nstale line\n<!-- characteristics: end -->\n\n"
                     "<!-- pending: begin -->\n<!-- pending: end -->\nend\n")
    pending = tmp_path / "pending"
    pending.write_text("apamir:spec:gain_mismatch   19.667 V/V at tt\nmodel   not built: the model\n")
    return ["--run", str(tmp_path / "run"), "--config", str(CONFIG), "--datasheet", str(sheet),
            "--pending", str(pending)], sheet


def test_table_gives_least_median_at_tt_and_greatest(tmp_path):
    argv, sheet = _run(tmp_path)
    assert datasheet.main(argv) == 0
    text = sheet.read_text()
    gain = next(line for line in text.splitlines() if line.startswith("| Closed-loop gain |"))
    assert "| 1.5 | 2 | 3 | mV | at most 9 | extracted apamir_front |" in gain
    offset = next(line for line in text.splitlines() if line.startswith("| Input offset"))
    assert "| 1.5 | - | 3 |" in offset
    assert "stale line" not in text and text.endswith("end\n")


def test_pending_copied_word_for_word(tmp_path):
    argv, sheet = _run(tmp_path)
    assert datasheet.main(argv) == 0
    text = sheet.read_text()
    assert "- `apamir:spec:gain_mismatch`: 19.667 V/V at tt\n- `model`: not built: the model\n" in text


def test_row_missing_from_run_fails_and_leaves_sheet(tmp_path, capsys):
    argv, sheet = _run(tmp_path, skip={"aol"})
    before = sheet.read_text()
    assert datasheet.main(argv) == 1
    assert "no row aol" in capsys.readouterr().err
    assert sheet.read_text() == before


def test_garbled_least_fails(tmp_path, capsys):
    argv, sheet = _run(tmp_path, least="abc")
    assert datasheet.main(argv) == 1
    assert "is not a number" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    argv, _ = _run(tmp_path)
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    assert datasheet.main(argv) == 1
    assert "values.csv" in capsys.readouterr().err


def test_sheet_without_markers_fails(tmp_path, capsys):
    argv, sheet = _run(tmp_path)
    sheet.write_text("# Sheet\n")
    assert datasheet.main(argv) == 1
    assert "needs one line" in capsys.readouterr().err


def test_pending_row_without_reason_fails(tmp_path, capsys):
    argv, _ = _run(tmp_path)
    (tmp_path / "pending").write_text("model\n")
    assert datasheet.main(argv) == 1
    assert "gives no reason" in capsys.readouterr().err


def test_missed_stretch_row_listed_under_not_met(tmp_path):
    argv, sheet = _run(tmp_path, missed={"noise", "gain"})
    assert datasheet.main(argv) == 0
    text = sheet.read_text()
    assert "- `noise` (stretch row, gates nothing): missed, 3 mV at ff_hot (at most 9)" in text
    assert "`gain` (stretch row" not in text


def test_mirror_row_names_its_own_source(tmp_path):
    argv, sheet = _run(tmp_path)
    assert datasheet.main(argv) == 0
    line = next(l for l in sheet.read_text().splitlines() if l.startswith("| QFG-SC source's compliance"))
    assert line.endswith("| schematic (bias block and the fold source's devices) |")
