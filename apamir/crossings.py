"""The crossings table, doc/crossings.rst, from one signoff sim folder a crossing."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from apamir.table import TableError, config_rows, extracted_cells, read_table

CONFIG = "crossings/apamir_crossings.toml"
GENERATOR = "python3 -m apamir.crossings"
BOUND = re.compile(r"at (least|most) (\S+)$")
NO_VALUE = re.compile(r"row (\S+), not measured: .*? gave no value: (.*?)(; see .*)?$")


def crossings(config):
    """[corner table] of the configuration's own [[corner]] entries, in order."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    corners = data.get("corner", [])
    if not corners:
        raise TableError(f"{path}: no [[corner]] of its own")
    for corner in corners:
        missing = {"name", "process", "temp", "vdd"} - set(corner)
        if missing:
            raise TableError(f"{path}: a [[corner]] lacks {', '.join(sorted(missing))}")
    return corners


def limits(text):
    """(low, high) of signoff's limit text, such as 'at least 19.7, at most 20.3'; None where open."""
    low = high = None
    for part in text.split(","):
        match = BOUND.fullmatch(part.strip())
        if not match:
            raise TableError(f"limit {text!r} is not 'at least X' or 'at most Y'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"limit {text!r} has no number") from None
        if match.group(1) == "least":
            low = value
        else:
            high = value
    return low, high


def margin(value, low, high):
    """Distance to the nearer bound, negative outside the limit."""
    distances = [value - low] if low is not None else []
    if high is not None:
        distances.append(high - value)
    return min(distances)


def verdict(status):
    """('met' | 'missed' | 'measured' | 'no value', netlist or None) of a status of signoff's table."""
    text = status.lower()
    netlist = text.split(" on the ", 1)[1].strip() if " on the " in text else None
    if text.startswith("met"):
        return "met", netlist
    if text.startswith("missed"):
        return "missed", netlist
    if text.startswith("measured"):
        return "measured", netlist
    if text.startswith("not measured"):
        return "no value", None
    raise TableError(f"status {status!r} is neither met, missed nor not measured")


def read_crossing(runs, name, by_about):
    """{row name: (limit, unit, worst, where, verdict, netlist)} and the benches of one crossing."""
    spec = Path(runs) / name / "spec"
    # signoff's status says "on the schematic" while a cell runs extracted; the run's netlists
    # folder tells which cells were extracted (their files lack ".schematic")
    drawn = extracted_cells(Path(runs) / name) if (Path(runs) / name / "netlists").is_dir() else []
    results = {}
    for line in read_table(spec / "table.md"):
        about = line["Row"]
        if about not in by_about:
            raise TableError(f"{spec / 'table.md'}: no row of the configuration has the about text {about!r}")
        state, netlist = verdict(line["Status"])
        if drawn and netlist:
            netlist = "extracted " + ", ".join(drawn)
        worst = line["Worst"]
        if state != "no value":
            try:
                float(worst)
            except ValueError:
                raise TableError(f"{spec / 'table.md'}: worst {worst!r} of {by_about[about]} is no number") from None
        results[by_about[about]] = (line["Limit"], line["Unit"], worst, line["Where"], state, netlist)
    benches = sorted(p.name for p in spec.iterdir() if p.is_dir())
    return results, benches


def no_value_reasons(runs, name):
    """{row name: signoff's reason} of the rows that gave no value, from DIR/NAME.log."""
    path = Path(runs) / f"{name}.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    prefix = f"{Path(runs).resolve()}/{name}/"
    reasons = {}
    for line in lines:
        match = NO_VALUE.match(line.strip())
        if match:
            reasons[match.group(1)] = match.group(2).replace(prefix, "")
    return reasons


def worst_crossing(row, names, results):
    """The crossing with the least margin to the row's limit: no value counts as the least, None if no limit."""
    if all(results[name][row][0] == "no limit" for name in names):
        empty = [name for name in names if results[name][row][4] == "no value"]
        return empty[0] if empty else None
    def key(name):
        limit, _, worst, _, state, _ = results[name][row]
        if state == "no value":
            return -math.inf
        return margin(float(worst), *limits(limit))
    return min(names, key=key)


def _list_table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def render(config, corners, rows, results, benches, reasons):
    names = [corner["name"] for corner in corners]
    order = [name for name, _, _ in rows if name in results[names[0]]]
    for name in names:
        if set(results[name]) != set(order):
            raise TableError(f"crossing {name} has rows {sorted(results[name])}, crossing {names[0]} has {order}")
        if benches[name] != benches[names[0]]:
            raise TableError(f"crossing {name} ran {benches[name]}, crossing {names[0]} ran {benches[names[0]]}")
    netlists = sorted({results[n][r][5] for n in names for r in order if results[n][r][5]})

    conditions = [[c["name"], c["process"], f"{c['temp']} C", f"{c['vdd']} V",
                   f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"] for c in corners]
    figures = []
    for row in order:
        limit, unit = results[names[0]][row][:2]
        cells = [row, limit, unit or "-"]
        for name in names:
            other_limit, _, worst, _, state, _ = results[name][row]
            if other_limit != limit:
                raise TableError(f"row {row} has limit {limit!r} at {names[0]} and {other_limit!r} at {name}")
            cells.append("no value" if state == "no value" else worst if state in ("met", "measured")
                         else f"{worst} (missed)")
        least = worst_crossing(row, names, results)
        if least is None:
            cells.append("no limit")
        else:
            where, state = results[least][row][3], results[least][row][4]
            cells.append(f"{least} (no value)" if state == "no value" else where or least)
        figures.append(cells)
    missed = ["rows not met", "", ""]
    missed += [str(sum(results[n][r][4] in ("missed", "no value") for r in order)) for n in names] + [""]
    figures.append(missed)

    title = "Apamir at the crossings"
    text = [title, "=" * len(title), "",
            f"Generated by ``{GENERATOR}`` (``make crossings``) from the runs",
            f"``signoff sim {config} {' '.join(benches[names[0]])} --corner NAME --samples 0``,",
            "one a crossing. Every figure is signoff's worst over the bench's points at that crossing,",
            f"from the {' and the '.join(netlists) if netlists else 'runs'}. Rows that need mismatch samples"
            " are left out.", ""]
    text += _list_table("Crossings", ["crossing", "process", "temperature", "supply", "rhigh, cap_cmim"],
                        conditions)
    text += [""]
    text += _list_table("Rows at the crossings", ["row", "limit", "unit"] + names + ["worst at"], figures)

    failed = []
    for name in names:
        grouped = {}
        for row in order:
            if results[name][row][4] == "no value":
                if row not in reasons.get(name, {}):
                    raise TableError(f"row {row} gave no value at {name}, and the run's printout gives no reason")
                grouped.setdefault(reasons[name][row], []).append(row)
        failed += [f"- {name} ({', '.join(rows_)}): {reason}" for reason, rows_ in grouped.items()]
    if failed:
        text += ["", "Runs that gave no value, with signoff's reason:", ""] + failed
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR, formatter_class=argparse.RawDescriptionHelpFormatter,
        description="The crossings table, doc/crossings.rst, from one signoff sim folder a crossing.",
        epilog="Every value and verdict in the table is signoff's. For each row the generator only\n"
               "picks the crossing with the least margin to the row's limit, and for a row with no\n"
               "value it copies signoff's reason from the run's printout, RUNS/NAME.log.\n\n"
               "Exit status 1: a missing folder, a table line that does not parse, a status or limit\n"
               "that is not known, or a row that is not at every crossing. OUT is then left as it was.")
    parser.add_argument("action", choices=["names", "table"],
                        help="names: print the crossings, the [[corner]] entries of CONFIG itself (not "
                             "those of the files it includes). table: read RUNS/NAME/spec/table.md of each "
                             "crossing, as `signoff sim CONFIG BENCH... --corner NAME --out RUNS/NAME` "
                             "leaves it, and write OUT")
    parser.add_argument("--config", default=CONFIG, help="the crossings' configuration (default %(default)s)")
    parser.add_argument("--runs", default="build/crossings",
                        help="folder of the runs, one NAME folder and NAME.log a crossing (default %(default)s)")
    parser.add_argument("--out", default="doc/crossings.rst", help="the generated table (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        corners = crossings(args.config)
        if args.action == "names":
            print("\n".join(corner["name"] for corner in corners))
            return 0
        rows = config_rows(args.config)
        by_about = {}
        for name, about, _ in rows:
            by_about.setdefault(about, name)
        results, benches = {}, {}
        for corner in corners:
            try:
                results[corner["name"]], benches[corner["name"]] = read_crossing(args.runs, corner["name"], by_about)
            except OSError as error:
                raise TableError(str(error)) from None
        reasons = {}
        for name, rows_here in results.items():
            if any(result[4] == "no value" for result in rows_here.values()):
                reasons[name] = no_value_reasons(args.runs, name)
        text = render(args.config, corners, rows, results, benches, reasons)
        Path(args.out).write_text(text)
    except TableError as error:
        print(f"apamir.crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
