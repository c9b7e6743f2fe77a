"""The datasheet's plots, drawn from the run folders of a sign-off run.

    python3 -m apamir.plots [--spec DIR] [--out DIR]

reads, under DIR (default build/signoff/apamir/spec, the folders that
`signoff run signoff/apamir.toml` leaves):
    enable/tt/enable.txt             time, v(out), v(en), v(ref)   (bench enable)
    enable/tt/qfg.txt                time, QN, VQN, QP, VQP, QSET  (bench enable)
    stability/tt_vsense_0/loop.txt   frequency, tloop, beta      (bench stability)
and writes doc/img/enable.png, doc/img/qfg.png and doc/img/loop.png (small
PNGs, committed with this generator). Each plot's title names its bench and
corner, and the netlists of the run: "extracted apamir_front" where the run
simulated that cell's extracted netlist (its file in DIR/../netlists), else
"schematic".

A folder or file that is missing, or a file that read_wrdata refuses, stops
the script with exit status 1 and no plot is written.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from apamir import measure
from apamir.measure import MeasureError
from apamir.table import TableError, extracted_cells


def _find(spec, row, point, name):
    path = Path(spec) / row / point / name
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (run `signoff run signoff/apamir.toml` first)")
    return path


def _figure(plt, size=(6.0, 3.4)):
    fig, ax = plt.subplots(figsize=size, dpi=100)
    ax.grid(True, alpha=0.3)
    return fig, ax


def _twin_legend(ax, other, loc):
    """One legend for the lines of ax and of its twin axis other."""
    lines, labels = ax.get_legend_handles_labels()
    more, more_labels = other.get_legend_handles_labels()
    ax.legend(lines + more, labels + more_labels, fontsize=8, loc=loc)


def enable_plot(plt, spec, out, view):
    path = _find(spec, "enable", "tt", "enable.txt")
    t, v = measure.read_wrdata(path, scale="time")
    fig, ax = _figure(plt)
    ax.plot(1e6 * t, measure.vector(v, "v(en)", path), label="EN", lw=1)
    ax.plot(1e6 * t, measure.vector(v, "v(out)", path), label="OUT", lw=1.5)
    ax.plot(1e6 * t, measure.vector(v, "v(ref)", path), label="REF", lw=1, ls="--")
    ax.set_xlabel("time [us]")
    ax.set_ylabel("V")
    ax.set_title(f"Enable at VSENSE 20 mV (bench enable, tt, {view})", fontsize=10)
    ax.legend(fontsize=8, loc="center right")
    fig.tight_layout()
    fig.savefig(out / "enable.png")
    plt.close(fig)


def qfg_plot(plt, spec, out, view):
    path = _find(spec, "enable", "tt", "qfg.txt")
    t, v = measure.read_wrdata(path, scale="time")
    fig, ax = _figure(plt)
    qn = measure.vector(v, "v(xdut.xamp.qn)", path) - measure.vector(v, "v(xdut.xamp.xbias.vqn)", path)
    qp = measure.vector(v, "v(xdut.xamp.qp)", path) - measure.vector(v, "v(xdut.xamp.xbias.vqp)", path)
    qset = measure.vector(v, "v(xdut.xamp.qset)", path)
    ax.plot(1e6 * t, 1e3 * qn, label="QN - VQN", lw=1.5)
    ax.plot(1e6 * t, 1e3 * qp, label="QP - VQP", lw=1.5)
    ax.set_ylim(-20, 20)
    ax.set_xlabel("time [us]")
    ax.set_ylabel("node - level [mV]")
    top = ax.twinx()
    top.plot(1e6 * t, qset, color="grey", lw=0.8, ls=":", label="QSET")
    top.set_ylabel("QSET [V]")
    ax.set_title(f"Quasi-floating gates against their levels (bench enable, tt, {view})", fontsize=10)
    _twin_legend(ax, top, "lower right")
    fig.tight_layout()
    fig.savefig(out / "qfg.png")
    plt.close(fig)


def loop_plot(plt, spec, out, view):
    path = _find(spec, "stability", "tt_vsense_0", "loop.txt")
    f, v = measure.read_wrdata(path, scale="frequency")
    T = measure.vector(v, "tloop", path)
    fig, ax = _figure(plt)
    ax.semilogx(f, 20 * np.log10(np.abs(T)), label="|T| [dB]", lw=1.5)
    ax.set_xlabel("frequency [Hz]")
    ax.set_ylabel("|T| [dB]")
    ax.axhline(0, color="k", lw=0.5)
    phase = ax.twinx()
    phase.semilogx(f, np.degrees(np.unwrap(np.angle(T))), color="C1", lw=1, label="phase [deg]")
    phase.set_ylabel("phase of T [deg]")
    ax.set_title(f"Loop gain at VSENSE 0 (bench stability, tt, {view})", fontsize=10)
    _twin_legend(ax, phase, "lower left")
    fig.tight_layout()
    fig.savefig(out / "loop.png")
    plt.close(fig)


def netlists(spec):
    """The words for the run's netlists: the extracted cells, or schematic."""
    if not Path(spec).is_dir():
        raise MeasureError(f"{spec}: no such file (run `signoff run signoff/apamir.toml` first)")
    try:
        drawn = extracted_cells(Path(spec).parent)
    except TableError as error:
        raise MeasureError(str(error)) from None
    return "extracted " + ", ".join(drawn) if drawn else "schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m apamir.plots", description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default="build/signoff/apamir/spec")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        view = netlists(args.spec)
        for plot in (enable_plot, qfg_plot, loop_plot):
            plot(plt, args.spec, out, view)
    except MeasureError as error:
        print(f"apamir.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
