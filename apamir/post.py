"""Figures that the loop and enable benches print after ngspice has run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from apamir import measure
from apamir.measure import MeasureError

PHASE_NOTE_DEG = 10.0  # T's phase at the lowest frequency beyond which A_OL reads below its DC value


def _folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    if not Path(folder).is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return Path(folder)


def _env_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} = {text!r} is not finite")
    return value


def loop(args):
    path = _folder(args) / "loop.txt"
    freq, vectors = measure.read_wrdata(path, scale="frequency")
    T = measure.vector(vectors, "tloop", path)
    beta = measure.vector(vectors, "beta", path)
    figures = {
        "aol_db": measure.aol_db(T, beta),
        "pm_deg": measure.phase_margin(freq, T),
        "ugf_hz": measure.crossover(freq, T),
        "beta": float(abs(beta[0])),
    }
    phase = abs(float(np.degrees(np.angle(T[0]))))
    if phase > PHASE_NOTE_DEG:
        print(f"note: T has phase {phase:.1f} deg at {freq[0]:.4g} Hz, the lowest frequency: "
              "if the sweep starts above the dominant pole, aol_db reads below the DC gain", file=sys.stderr)
    return figures


def bandwidth(args):
    path = _folder(args) / "closed.txt"
    freq, vectors = measure.read_wrdata(path, scale="frequency")
    return {"bw_khz": measure.bandwidth(freq, measure.vector(vectors, "gain", path)) / 1e3}


def settle(args):
    folder = _folder(args)
    vdd = args.vdd if args.vdd is not None else _env_number("SIGNOFF_VDD")
    time, record = measure.read_wrdata(folder / "enable.txt", scale="time")
    out = measure.vector(record, "v(out)", folder / "enable.txt")
    en = measure.vector(record, "v(en)", folder / "enable.txt")

    _, op = measure.read_wrdata(folder / "final.txt")
    final = {name: measure.vector(op, f"v({name})", folder / "final.txt") for name in ("out", "ref", "en")}
    if len(final["out"]) != 1:
        raise MeasureError(f"{folder / 'final.txt'}: {len(final['out'])} rows, expected the one row of an .op")
    if not final["en"][0] > vdd / 2:
        raise MeasureError(f"{folder / 'final.txt'}: EN = {final['en'][0]:.4g} V in the .op, not high "
                           f"(VDD = {vdd:.4g} V): the final value must be the state with EN high")

    error = measure.settle_error_pct(time, out, en, float(final["out"][0]), float(final["ref"][0]), vdd, args.after)
    return {"settle_err_pct": error, "t_en_us": measure.enable_time(time, en, vdd) * 1e6}


def gain(args):
    path = _folder(args) / "gains.txt"
    _, record = measure.read_wrdata(path)
    columns = [name for name in record if name.startswith("gain_")]
    if not columns:
        raise MeasureError(f"{path}: no gain_* column (columns: {', '.join(record) or 'none'})")
    values = []
    for name in columns:
        column = record[name]
        if len(column) != 1:
            raise MeasureError(f"{path}: {name} has {len(column)} rows, expected one")
        values.append(float(np.real(column[0])))
    return {"gain_worst": measure.worst_gain(values)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.post", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Figures that the loop and enable benches print after ngspice has run.",
        epilog="Figures go to stdout as `name = number`, and only once all of them are known.\n\n"
               "Exit status 0: figures printed. 1: no figure can be given (missing file or column, garbled\n"
               "or non-finite number, too few points, undecidable result), said on stderr. 2: bad command\n"
               "line.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text, details in (
            ("loop", loop, "phase margin, crossover and open-loop gain from loop.txt",
             "Reads DIR/loop.txt (frequency, tloop and beta, both complex) and prints aol_db, pm_deg,\n"
             "ugf_hz and beta."),
            ("bandwidth", bandwidth, "the closed-loop -3 dB frequency from closed.txt",
             "Reads DIR/closed.txt (frequency, gain = OUT / (INP - INN), complex) and prints bw_khz, the\n"
             "-3 dB frequency."),
            ("settle", settle, "settling error after enable from enable.txt and final.txt",
             "Reads DIR/enable.txt (time, v(out), v(en)) and DIR/final.txt (the .op with EN high: v(out),\n"
             "v(ref), v(en)) and prints settle_err_pct and t_en_us."),
            ("gain", gain, "the gain farthest from 20 V/V from gains.txt",
             "Reads DIR/gains.txt (one row of gain_* columns, the gain at each input point) and prints\n"
             "gain_worst, the one farthest from 20 V/V.")):
        command = commands.add_parser(name, help=text, description=details,
                                      formatter_class=argparse.RawDescriptionHelpFormatter)
        command.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
        command.set_defaults(function=function)
        if name == "settle":
            command.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
            command.add_argument("--after", type=float, default=200e-6,
                                 help="time after EN rises, s (default 200e-6, Apamir specification, section 8)")
    args = parser.parse_args(argv)
    try:
        figures = args.function(args)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"apamir.post {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
