"""Tests of apamir.plots, the datasheet's plot generator."""

import numpy as np
import pytest

from apamir import plots


def _write(path, header, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_missing_run_folder_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "img"
    assert plots.main(["--spec", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not list(out.glob("*.png"))


def test_three_plots_from_run_folders(tmp_path):
    spec = tmp_path / "spec"
    t = np.linspace(0, 230e-6, 50)
    _write(spec / "enable/tt/enable.txt", ["time", "v(out)", "v(en)", "v(ref)"],
           [t, 0.2 + 0.4 * (t > 10e-6), 1.2 * (t > 10e-6), 0.2 + 0 * t])
    _write(spec / "enable/tt/qfg.txt",
           ["time", "v(xdut.xamp.qn)", "v(xdut.xamp.xbias.vqn)", "v(xdut.xamp.qp)", "v(xdut.xamp.xbias.vqp)",
            "v(xdut.xamp.qset)"],
           [t, 0.5 + 0 * t, 0.5 + 0 * t, 0.7 + 0 * t, 0.7 + 0 * t, 1.2 * (t < 60e-6)])
    f = np.logspace(-1, 8, 60)
    T = 2e4 / (1 + 1j * f / 1.0) / (1 + 1j * f / 3e5)
    _write(spec / "stability/tt_vsense_0/loop.txt", ["frequency", "tloop", "tloop", "beta", "beta"],
           [f, T.real, T.imag, 0.05 + 0 * f, 0 * f])
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "apamir_front.spice").write_text("* extracted\n")
    (tmp_path / "netlists" / "apamir_out.schematic.spice").write_text("* schematic\n")
    assert plots.netlists(spec) == "extracted apamir_front"
    out = tmp_path / "img"
    assert plots.main(["--spec", str(spec), "--out", str(out)]) == 0
    assert sorted(p.name for p in out.glob("*.png")) == ["enable.png", "loop.png", "qfg.png"]


def test_run_without_netlists_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.MeasureError, match="no netlists folder"):
        plots.netlists(tmp_path / "spec")


def test_empty_netlists_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists").mkdir()
    with pytest.raises(plots.MeasureError, match="no netlist"):
        plots.netlists(tmp_path / "spec")


def test_schematic_only_run_says_schematic(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "apamir_front.schematic.spice").write_text("* schematic\n")
    assert plots.netlists(tmp_path / "spec") == "schematic"
