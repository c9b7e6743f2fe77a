"""The Verilog-A model's full input-range sweep, closed-loop response and step at every corner."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from apamir import measure, model, modelfit
from apamir.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "apamir.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot")
COMMON_MODES = (0.0, 0.15, 0.3)
STEP_EDGES = (20e-6, 120e-6)   # s, the input step's edges in model_sweep.sp
SETTLE_BAND = 0.01             # of the step
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_hot": "tab:orange"}
STYLES = {0.0: "-", 0.15: "--", 0.3: ":"}


def gain_bounds(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == "gain"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise MeasureError(f"{path}: no single row gain with min and max")
    return float(rows[0]["min"]), float(rows[0]["max"])


def judge(vsense, out, low, high):
    """[(v, gain, within)] for every v but v = 0, gain = (OUT(v) - OUT(0)) / v."""
    vsense = modelfit._finite(vsense, "VSENSE", 2)
    out = modelfit._finite(out, "OUT", 2)
    modelfit._same_length(vsense, out)
    zero = np.flatnonzero(np.abs(vsense) < 1e-9)
    if len(zero) != 1:
        raise MeasureError(f"the sweep holds v = 0 {len(zero)} times, expected once")
    points = []
    for v, o in zip(vsense, out):
        if abs(v) < 1e-9:
            continue
        gain = (o - out[zero[0]]) / v
        points.append((float(v), float(gain), bool(low <= gain <= high)))
    return points


def settling_time(time, out, edge, end, band=SETTLE_BAND):
    """Time from the input edge until OUT stays within band of the step, the step being the
    difference between OUT just before the edge and at the end of its segment. OUT must be flat
    (within a quarter of the band) over the segment's last tenth."""
    time = modelfit._finite(time, "time", 10)
    out = modelfit._finite(out, "OUT", 10)
    modelfit._same_length(time, out)
    if not time[0] < edge < end <= time[-1]:
        raise MeasureError(f"the edge at {edge} s and the end at {end} s lie outside the record")
    before = float(np.interp(edge, time, out))
    final = float(np.interp(end, time, out))
    step = final - before
    if abs(step) < 1e-3:
        raise MeasureError(f"a step of {step * 1e3:.3g} mV: nothing to settle")
    tail = (time >= end - 0.1 * (end - edge)) & (time <= end)
    if np.ptp(out[tail]) > 0.25 * band * abs(step):
        raise MeasureError("OUT still moves at the end of the segment: not settled")
    window = (time > edge) & (time <= end)
    outside = np.flatnonzero(np.abs(out[window] - final) > band * abs(step))
    if len(outside) == 0:
        return 0.0
    last = np.flatnonzero(window)[outside[-1]]
    if last + 1 >= len(time) or time[last + 1] > end:
        raise MeasureError("OUT has not settled by the end of the segment")
    a, b = out[last] - final, out[last + 1] - final
    limit = math.copysign(band * abs(step), a)
    t = time[last] + (a - limit) / (a - b) * (time[last + 1] - time[last])
    return float(t - edge)


def figures_of_run(runs):
    """{corner: gain_agree_pct} from the model bench's values.csv."""
    path = runs / "spec" / "values.csv"
    found = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                if row.get("row") == "model_gain":
                    found[row["where"].split()[0]] = float(row["value"])
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    return found


def run_corner(runs, corner):
    folder = runs / "spec" / "model" / corner
    card, header, osdi = folder / f"{model.CARD}.inc", folder / "header.spice", folder / "apamir.osdi"
    for path in (card, header, osdi):
        if not path.is_file():
            raise MeasureError(f"{path} is missing: run the model bench at {corner} first")
    work = folder / "sweep"
    work.mkdir(exist_ok=True)
    model.run_deck(work, "model_sweep", "model_sweep.sp", header, card,
                   extra=[".control", f"pre_osdi {osdi}", ".endc"])
    sweeps = {}
    for cm in COMMON_MODES:
        path = work / f"sweep_{cm:g}.txt"
        vsense, vectors = measure.read_wrdata(path)
        sweeps[cm] = (vsense, np.real(measure.vector(vectors, "v(out)", path)))
    freq, vectors = measure.read_wrdata(work / "response.txt", scale="frequency")
    response = measure.vector(vectors, "v(out)", work / "response.txt")
    time, vectors = measure.read_wrdata(work / "step.txt", scale="time")
    step = np.real(measure.vector(vectors, "v(out)", work / "step.txt"))
    return sweeps, (freq, response), (time, step)


def plot(results, bounds, img):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8})
    source = "Verilog-A model, parameters from block runs at each corner (extracted apamir_front)"

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner, result in results.items():
        for cm, points in result["points"].items():
            v = np.array([p[0] for p in points]) * 1e3
            error = (np.array([p[1] for p in points]) / 20 - 1) * 100
            axes.plot(v, error, STYLES[cm], color=COLOURS[corner], lw=1,
                      label=f"{corner}, INN {cm:g} V")
    for bound in bounds:
        axes.axhline((bound / 20 - 1) * 100, color="grey", lw=0.8)
    axes.set_xlabel("VSENSE (mV)")
    axes.set_ylabel("gain error (%)")
    axes.set_title(f"Gain (OUT(v) - OUT(0)) / v against 20 V/V\n{source}")
    axes.grid(alpha=0.3)
    axes.legend(ncol=4, fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(img / "gain_error.png")
    plt.close(figure)

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for corner, result in results.items():
        freq, response = result["response"]
        magnitude.semilogx(freq, 20 * np.log10(np.abs(response)), color=COLOURS[corner], lw=1,
                           label=f"{corner}, {result['bandwidth'] / 1e3:.1f} kHz")
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(response))), color=COLOURS[corner], lw=1)
    magnitude.set_ylabel("OUT / VSENSE (dB)")
    magnitude.set_ylim(-40, 35)
    magnitude.set_title(f"Closed-loop response, 20 pF, VSENSE 15 mV, INN 0.15 V\n{source}")
    magnitude.legend(fontsize=7, title="-3 dB bandwidth", title_fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(img / "model_bandwidth.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner, result in results.items():
        time, out = result["step"]
        axes.plot(time * 1e6, out, color=COLOURS[corner], lw=1, label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"Input step 0 to 35 mV and back, 20 pF, INN 0.15 V\n{source}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(img / "model_step.png")
    plt.close(figure)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "model", "apamir", "benches", "ip"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def write_rst(path, results, bounds, agreement, made_at):
    low, high = bounds
    total = sum(len(points) for r in results.values() for points in r["points"].values())
    misses = [(corner, cm, v, g) for corner, r in results.items() for cm, points in r["points"].items()
              for v, g, ok in points if not ok]
    lines = [
        ".. Generated by python3 -m apamir.linearity (make linearity); do not edit.",
        "",
        "Linearity of the model over the input range",
        "===========================================",
        "",
        "We sweep the Verilog-A model (model/apamir.va) over the whole input range at each corner,",
        "with the parameters that the model bench fitted from block runs at that corner on the",
        "extracted apamir_front (the other blocks on their schematics). VSENSE runs from -5 to +35 mV",
        "in 0.5 mV steps at INN = 0, 0.15 and 0.3 V, with the sources and the 20 pF load of every",
        "Apamir bench. Each point is judged as the gain row judges its five (Apamir specification,",
        f"section 12): the gain (OUT(v) - OUT(0)) / v must lie within {low:g} to {high:g} V/V, v = 0 left out.",
        "",
        "Every figure here is the model's. The model's own agreement with the transistors is the",
        "model bench's gain_agree_pct at the same corner (row model_gain, at most 0.5 %). The",
        "transistors themselves were not swept.",
        "",
        f"Run: ``make linearity`` on {made_at}.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - INN (V)",
        "     - points",
        "     - lowest gain (V/V)",
        "     - highest gain (V/V)",
        "     - misses",
        "     - model_gain (%)",
    ]
    for corner, result in results.items():
        for cm, points in result["points"].items():
            gains = [(g, v) for v, g, _ in points]
            lowest, highest = min(gains), max(gains)
            lines += [f"   * - {corner}", f"     - {cm:g}", f"     - {len(points)}",
                      f"     - {lowest[0]:.4f} at {lowest[1] * 1e3:g} mV",
                      f"     - {highest[0]:.4f} at {highest[1] * 1e3:g} mV",
                      f"     - {sum(1 for _, _, ok in points if not ok)}",
                      f"     - {agreement[corner]:.3f}" if corner in agreement else "     - not in the run"]
    lines.append("")
    if misses:
        lines += [f"{len(misses)} of the {total} points miss the bounds:", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - corner", "     - INN (V)", "     - VSENSE (mV)", "     - gain (V/V)"]
        for corner, cm, v, g in misses:
            lines += [f"   * - {corner}", f"     - {cm:g}", f"     - {v * 1e3:g}", f"     - {g:.4f}"]
        lines.append("")
    else:
        lines += [f"None of the {total} points misses the bounds.", ""]
    lines += [
        ".. image:: img/gain_error.png",
        "",
        "Closed-loop response and step",
        "-----------------------------",
        "",
        "The same runs give the model's closed-loop response at VSENSE 15 mV (INN 0.15 V, 20 pF) and",
        "its answer to an input step from 0 to 35 mV and back. The model bench fits the Miller",
        "capacitance so that the model's -3 dB bandwidth equals the transistors' at the same corner.",
        "The rising step is slew-limited by the pull-up's current into 20 pF.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - -3 dB bandwidth (kHz)",
        "     - settling to 1 %, rising step (us)",
        "     - settling to 1 %, falling step (us)",
    ]
    for corner, result in results.items():
        lines += [f"   * - {corner}", f"     - {result['bandwidth'] / 1e3:.1f}",
                  f"     - {result['settle'][0] * 1e6:.1f}", f"     - {result['settle'][1] * 1e6:.1f}"]
    lines += ["", ".. image:: img/model_bandwidth.png", "", ".. image:: img/model_step.png", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.linearity", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="The full input-range sweep on the Verilog-A model at every corner, judged point by point\n"
                    "as the gain row judges its five, and the model's closed-loop response and step, for\n"
                    "doc/linearity.rst and doc/img.",
        epilog="RUNS is the folder of `signoff sim signoff/apamir.toml model --corner tt,ss_cold,ff_hot,sf_hot\n"
               "--out RUNS`. Each corner's RUNS/spec/model/CORNER holds the corner's header.spice, the\n"
               "compiled model apamir.osdi and the fitted card apamir_fit.inc, and RUNS/spec/values.csv\n"
               "holds the model bench's figures. benches/model_sweep.sp runs on each card in\n"
               "RUNS/spec/model/CORNER/sweep. The gain's bounds are the locked row gain's\n"
               "(signoff/apamir.limits.toml).\n\n"
               "Exit status 1: a corner without its card, a failed run, or a sweep without the point v = 0.")
    parser.add_argument("--runs", required=True, help="the --out folder of the model bench's signoff sim")
    parser.add_argument("--rst", required=True, help="the generated document")
    parser.add_argument("--img", required=True, help="folder of the PNG plots")
    args = parser.parse_args(argv)
    runs, img = Path(args.runs).resolve(), Path(args.img)
    try:
        bounds = gain_bounds()
        agreement = figures_of_run(runs)
        results = {}
        for corner in CORNERS:
            sweeps, (freq, response), (time, step) = run_corner(runs, corner)
            points = {cm: judge(v, out, *bounds) for cm, (v, out) in sweeps.items()}
            settle = (settling_time(time, step, STEP_EDGES[0], STEP_EDGES[1]),
                      settling_time(time, step, STEP_EDGES[1], time[-1]))
            results[corner] = {"points": points, "response": (freq, response),
                               "bandwidth": modelfit.bandwidth(freq, response), "step": (time, step),
                               "settle": settle}
        img.mkdir(parents=True, exist_ok=True)
        plot(results, bounds, img)
        write_rst(args.rst, results, bounds, agreement, commit())
    except (OSError, MeasureError, model.RunError) as error:
        print(f"apamir.linearity: {error}", file=sys.stderr)
        return 1
    for corner, result in results.items():
        misses = sum(1 for points in result["points"].values() for _, _, ok in points if not ok)
        gains = [g for points in result["points"].values() for _, g, _ in points]
        print(f"{corner}: gain {min(gains):.4f} to {max(gains):.4f} V/V, {misses} misses, "
              f"bandwidth {result['bandwidth'] / 1e3:.1f} kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
