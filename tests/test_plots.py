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


def _more_runs(spec):
    f = np.logspace(1, 6, 30)
    for corner in plots.CORNERS:
        _write(spec / f"noise/{corner}/noise.txt", ["frequency", "inoise_spectrum"], [f, 1e-7 * (1 + 1e3 / f)])
    vsd = np.linspace(0, 1, 40)
    _write(spec / "mirror/tt/mirror.txt", ["v-sweep", "iqfg", "isc"],
           [vsd, 5e-7 * np.tanh(vsd / 0.05), 3.8e-7 * np.tanh(vsd / 0.1)])
    for corner in ("tt", "ff_hot"):
        for k in range(1, 4):
            run = spec / f"offset/{corner}_vcm_0.3_sample_{k}/run.log"
            run.parent.mkdir(parents=True)
            run.write_text(f"Circuit: offset\nvos_mv = {0.5 * k - 1:.6e}\n")


def test_six_plots_from_run_folders(tmp_path):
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
    _more_runs(spec)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "apamir_front.spice").write_text("* extracted\n")
    (tmp_path / "netlists" / "apamir_out.schematic.spice").write_text("* schematic\n")
    assert plots.netlists(spec) == "extracted apamir_front"
    out = tmp_path / "img"
    assert plots.main(["--spec", str(spec), "--out", str(out)]) == 0
    assert sorted(p.name for p in out.glob("*.png")) == ["enable.png", "loop.png", "mirror.png", "noise.png", "offset.png",
                                                            "qfg.png"]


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


def test_offsets_gathered_by_corner_and_common_mode(tmp_path):
    _more_runs(tmp_path)
    found = plots.offsets(tmp_path)
    assert sorted(found) == [("ff_hot", "0.3"), ("tt", "0.3")]
    assert found[("tt", "0.3")] == pytest.approx([-0.5, 0.0, 0.5])


def test_printed_reads_every_value_of_its_name_only(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_mv_abs = 9\nvos_mv = -1.5e+00\nvos_mv = 2\n")
    assert plots.printed(log, "vos_mv") == [-1.5, 2.0]


@pytest.mark.parametrize("text, message", [("vos_mv = abc\n", "not a number"), ("vos_mv = nan\n", "is nan")])
def test_printed_garbled_value_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plots.MeasureError, match=message):
        plots.printed(log, "vos_mv")


def test_offset_sample_without_value_fails(tmp_path):
    run = tmp_path / "offset/tt_vcm_0_sample_1/run.log"
    run.parent.mkdir(parents=True)
    run.write_text("Error: no such vector\n")
    with pytest.raises(plots.MeasureError, match="printed 0 times"):
        plots.offsets(tmp_path)


def test_no_offset_samples_fails(tmp_path):
    (tmp_path / "offset").mkdir()
    with pytest.raises(plots.MeasureError, match="no sample folders"):
        plots.offsets(tmp_path)
