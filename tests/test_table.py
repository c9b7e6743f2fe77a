"""Tests of apamir.table, the writer of the README's table of results."""

import pytest

from apamir import table
from apamir.table import TableError

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain about, \\|x\\| | at least 19.7, at most 20.3 | 18.156 | V/V | ff_hot vcm=0 | 18.156 | 20.007 | missed on the schematic |
| aol about | at least 70 | 76.341 | dB | ff_hot | 76.341 | 99.457 | met on the schematic |
| noise about | at most 150 | 410.26 | nV/rtHz | sf_hot | 349.43 | 410.26 | missed on the schematic (stretch) |
| model about | at most 0.5 |  | % |  |  |  | not measured |
"""

LIMITS = '''
[[spec]]
name = "gain"
figure = "gain.gain"
about = "gain about, |x|"
[[spec]]
name = "aol"
figure = "aol.aol_db"
about = "aol about"
[[spec]]
name = "noise"
figure = "noise.en_nv"
stretch = true
about = "noise about"
[[spec]]
name = "model_gain"
figure = "model.x"
about = "model about"
'''


@pytest.fixture
def project(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "table.md").write_text(TABLE)
    (tmp_path / "run" / "netlists").mkdir()
    (tmp_path / "run" / "netlists" / "apamir_out.schematic.spice").write_text("* schematic\n")
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "apamir.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "pending").write_text("apamir:spec:gain  18.2 at ff_hot\nmodel  not built\n")
    (tmp_path / "README.md").write_text("head\n<!-- results: begin -->\nold\n<!-- results: end -->\ntail\n")
    return tmp_path


def _run(project):
    return table.main(["--run", str(project / "run"), "--config", str(project / "apamir.toml"),
                       "--readme", str(project / "README.md"), "--pending", str(project / "pending")])


def test_rows_named_and_states_from_status_and_pending(project):
    assert _run(project) == 0
    text = (project / "README.md").read_text()
    assert text.startswith("head\n<!-- results: begin -->\n") and text.endswith("<!-- results: end -->\ntail\n")
    assert "old" not in text
    assert "| gain | at least 19.7, at most 20.3 | 18.156 V/V | ff_hot vcm=0 | missed, pending | schematic |" in text
    assert "| aol | at least 70 | 76.341 dB | ff_hot | met | schematic |" in text
    assert "| noise | at most 150 | 410.26 nV/rtHz | sf_hot | missed (stretch row, gates nothing) | schematic |" in text
    assert "| model_gain | at most 0.5 | - | - | not measured | - |" in text


def test_extracted_cell_of_the_run_named_in_every_measured_row(project):
    (project / "run" / "netlists" / "apamir_front.spice").write_text("* extracted\n")
    assert _run(project) == 0
    text = (project / "README.md").read_text()
    assert "| aol | at least 70 | 76.341 dB | ff_hot | met | extracted apamir_front |" in text
    assert "with the extracted netlist of apamir_front" in text
    assert "| model_gain | at most 0.5 | - | - | not measured | - |" in text


def test_run_without_netlists_folder_fails(project):
    import shutil
    shutil.rmtree(project / "run" / "netlists")
    assert _run(project) == 1


def test_missed_row_not_on_pending_list_says_missed_only(project):
    (project / "pending").write_text("")
    assert _run(project) == 0
    assert "| 18.156 V/V | ff_hot vcm=0 | missed | schematic |" in (project / "README.md").read_text()


def test_unknown_row_fails_and_leaves_readme(project):
    (project / "limits.toml").write_text(LIMITS.replace('about = "aol about"', 'about = "other"'))
    before = (project / "README.md").read_text()
    assert _run(project) == 1
    assert (project / "README.md").read_text() == before


def test_garbled_table_line_fails(project):
    (project / "run" / "spec" / "table.md").write_text(TABLE + "| only | two |\n")
    assert _run(project) == 1


def test_missing_table_fails(project):
    (project / "run" / "spec" / "table.md").unlink()
    assert _run(project) == 1


def test_readme_without_markers_fails(project):
    (project / "README.md").write_text("no markers\n")
    assert _run(project) == 1


def test_pending_keys_other_than_spec_rows_ignored(project):
    rows = table.pending_rows(project / "pending")
    assert rows == {"gain": "18.2 at ff_hot"}


def test_escaped_bar_kept_in_cell():
    assert table._cells("| a \\| b | c |") == ["a | b", "c"]
    with pytest.raises(TableError):
        table.read_table("/nonexistent/table.md")


def test_empty_netlists_folder_fails(project):
    (project / "run" / "netlists" / "apamir_out.schematic.spice").unlink()
    assert _run(project) == 1


def test_schematic_only_run_says_schematic(project):
    assert _run(project) == 0
    assert "| aol | at least 70 | 76.341 dB | ff_hot | met | schematic |" in (project / "README.md").read_text()


def test_rows_without_transistors_name_their_own_source():
    assert table.source_of("logic_bench", "extracted apamir_front") == "RTL in Icarus around the model"
    assert table.source_of("model_gain", "extracted apamir_front") == "model against the transistors, extracted apamir_front"
    assert table.source_of("aol", "extracted apamir_front") == "extracted apamir_front"
    assert table.source_of("aol", "schematic") == "schematic"
