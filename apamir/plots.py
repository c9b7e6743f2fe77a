"""The datasheet's plots, drawn from the run folders of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from apamir import measure
from apamir.measure import MeasureError
from apamir.table import TableError, extracted_cells

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot")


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


def noise_plot(plt, spec, out, view):
    fig, ax = _figure(plt)
    for corner in CORNERS:
        path = _find(spec, "noise", corner, "noise.txt")
        f, v = measure.read_wrdata(path, scale="frequency")
        ax.loglog(f, 1e9 * np.abs(measure.vector(v, "inoise_spectrum", path)), lw=1.2, label=corner)
    ax.axvline(1e3, color="k", lw=0.5, ls=":")
    ax.set_xlabel("frequency [Hz]")
    ax.set_ylabel("input noise [nV/rtHz]")
    ax.set_title(f"Input-referred noise at VSENSE 20 mV (bench noise, {view})", fontsize=10)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "noise.png")
    plt.close(fig)


def mirror_plot(plt, spec, out, view):
    path = _find(spec, "mirror", "tt", "mirror.txt")
    vsd, v = measure.read_wrdata(path, scale="v-sweep")
    fig, ax = _figure(plt)
    ax.plot(1e3 * vsd, 1e9 * measure.vector(v, "iqfg", path), lw=1.5, label="QFG-SC (upper gate on QP)")
    ax.plot(1e3 * vsd, 1e9 * measure.vector(v, "isc", path), lw=1.5, label="plain self-cascode (upper gate on PB)")
    ax.set_xlabel("VSD of the source [mV]")
    ax.set_ylabel("output current [nA]")
    ax.set_title("Fold source, QFG-SC against plain self-cascode (bench mirror, tt, schematic)", fontsize=10)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "mirror.png")
    plt.close(fig)


def offsets(spec):
    """{(corner, common mode): [vos_mv of each sample]} from the offset bench's run logs."""
    folders = sorted(Path(spec, "offset").glob("*_sample_*"))
    if not folders:
        raise MeasureError(f"{Path(spec, 'offset')}: no sample folders (run `signoff run signoff/apamir.toml` first)")
    found = {}
    for folder in folders:
        match = re.fullmatch(r"(\w+?)_vcm_([\d.]+)_sample_\d+", folder.name)
        if not match:
            raise MeasureError(f"{folder}: not a sample folder of the offset bench")
        values = printed(folder / "run.log", "vos_mv")
        if len(values) != 1:
            raise MeasureError(f"{folder / 'run.log'}: vos_mv printed {len(values)} times, expected once")
        found.setdefault((match.group(1), match.group(2)), []).extend(values)
    return found


def printed(path, name):
    """Every value printed as 'name = number' in a run log."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    values = []
    for line in text.splitlines():
        left, equal, right = line.partition("=")
        if equal and left.strip() == name:
            try:
                value = float(right.strip())
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number: {right.strip()!r}") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path}: {name} is {right.strip()}")
            values.append(value)
    return values


def offset_plot(plt, spec, out, view):
    found = offsets(spec)
    fig, ax = _figure(plt)
    every = np.concatenate([np.asarray(v) for v in found.values()])
    bins = np.linspace(np.floor(every.min()), np.ceil(every.max()), 25)
    stacked = [(f"{corner}, vcm {vcm} V", found[(corner, vcm)]) for corner, vcm in sorted(found)]
    ax.hist([v for _, v in stacked], bins=bins, stacked=True, label=[k for k, _ in stacked])
    ax.set_xlabel("input offset [mV]")
    ax.set_ylabel("samples")
    ax.set_title(f"Offset, {len(every)} fixed-seed mismatch runs (bench offset, {view})", fontsize=10)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "offset.png")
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
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.plots", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="The datasheet's plots, drawn from the run folders of a sign-off run.",
        epilog="Inputs, under SPEC:\n"
               "  enable/tt/enable.txt             time, v(out), v(en), v(ref)   (bench enable)\n"
               "  enable/tt/qfg.txt                time, QN, VQN, QP, VQP, QSET  (bench enable)\n"
               "  stability/tt_vsense_0/loop.txt   frequency, tloop, beta        (bench stability)\n"
               "  noise/CORNER/noise.txt           frequency, inoise_spectrum    (bench noise)\n"
               "  mirror/tt/mirror.txt             v-sweep (VSD), iqfg, isc      (bench mirror)\n"
               "  offset/*_sample_*/run.log        vos_mv = number               (bench offset)\n\n"
               "Outputs, in OUT: enable.png, qfg.png, loop.png, noise.png, mirror.png and offset.png. Each\n"
               "plot's title names its bench and corner, and the netlists of the run: \"extracted\n"
               "apamir_front\" where the run simulated that cell's extracted netlist (its file in\n"
               "SPEC/../netlists), else \"schematic\".\n\n"
               "Exit status 1: a folder or file that is missing, or a file that read_wrdata refuses.")
    parser.add_argument("--spec", default="build/signoff/apamir/spec",
                        help="the spec folder that `signoff run signoff/apamir.toml` leaves (default %(default)s)")
    parser.add_argument("--out", default="doc/img", help="folder of the PNG plots (default %(default)s)")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        view = netlists(args.spec)
        for plot in (enable_plot, qfg_plot, loop_plot, noise_plot, mirror_plot, offset_plot):
            plot(plt, args.spec, out, view)
    except MeasureError as error:
        print(f"apamir.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
