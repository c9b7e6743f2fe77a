"""The README's table of results, from the last whole sign-off run."""

import argparse
import datetime
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


# Rows whose bench simulates no drawn block, or no transistors at all; every other row's figure
# comes from the run's netlists, {view}.
SOURCES = {
    "logic_bench": "RTL in Icarus around the model",
    "logic_slack": "stock OpenROAD flow on the RTL",
    "logic_routed": "stock OpenROAD flow on the RTL",
    "model_gain": "model against the transistors, {view}",
    "model_gain_vv": "model fitted to block runs, {view}",
    "qfgsc_rout": "schematic (bias block and the fold source's devices)",
    "qfgsc_compliance": "schematic (bias block and the fold source's devices)",
    "break_before_make": "schematic (control and switches)",
}


class TableError(ValueError):
    """Input from which no table can be written."""


def source_of(name, view):
    """Where a row's figure comes from: SOURCES' words for it, else the run's netlists."""
    return SOURCES.get(name, "{view}").format(view=view)


def config_rows(config):
    """[(name, about, stretch)] of the configuration and the files it includes, in order."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else (include or []):
        rows += config_rows(name)
    for spec in data.get("spec", []):
        rows.append((spec["name"], spec.get("about", ""), bool(spec.get("stretch", False))))
    return rows


def pending_rows(path):
    """{row name: reason} of the pending list's keys NAME:spec:ROW."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
    return rows


def _cells(line):
    # split on | not preceded by a backslash (table.md escapes | inside a cell)
    cells, cell, escaped = [], "", False
    for char in line.strip()[1:-1]:
        if char == "|" and not escaped:
            cells.append(cell.strip())
            cell = ""
        else:
            cell += char
        escaped = char == "\\"
    cells.append(cell.strip())
    return [c.replace("\\|", "|") for c in cells]


def read_table(path):
    """[{column: cell}] from signoff's spec/table.md."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if len(lines) < 3 or not lines[0].startswith("|"):
        raise TableError(f"{path}: not a table with a header and at least one row")
    header = _cells(lines[0])
    need = {"Row", "Limit", "Worst", "Unit", "Where", "Status"}
    if not need <= set(header):
        raise TableError(f"{path}: the header lacks {', '.join(sorted(need - set(header)))}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if len(cells) != len(header):
            raise TableError(f"{path}, line {number}: {len(cells)} cells under a header of {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def state(status, name, stretch, pending):
    status = status.lower()
    if status.startswith("met"):
        return "met"
    if status.startswith("measured"):
        return "measured (stretch row, no limit)"
    if "not measured" in status or "no value" in status:
        return "not measured, pending" if name in pending else "not measured"
    if stretch:
        return "missed (stretch row, gates nothing)"
    return "missed, pending" if name in pending else "missed"


def extracted_cells(run):
    """The cells whose extracted netlist the run simulated, from its netlists folder.

    signoff's status words say "on the schematic" for every row, because they name the top level,
    which has no layout, so the netlists are read from this folder instead. A cell that ran
    extracted has its file CELL.spice there, beside the other blocks' CELL.schematic.spice."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise TableError(f"{folder}: no netlists folder, so the netlists of the run are unknown")
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise TableError(f"{folder}: no netlist in the netlists folder")
    return sorted(p.name[:-len(".spice")] for p in files if not p.name.endswith(".schematic.spice"))


def render(table, rows, pending, date, extracted=()):
    by_about = {}
    for name, about, stretch in rows:
        by_about.setdefault(about, (name, stretch))
    if extracted:
        views = (f"with the extracted netlist of {', '.join(extracted)} (drawn and extracted, its wiring "
                 "capacitance included) and every other analog block on its schematic, with estimated wire loads")
        source = "extracted " + ", ".join(extracted)
    else:
        views = "from the schematic (every analog block on transistors, estimated wire loads)"
        source = "schematic"
    out = [f"From the whole run `signoff run signoff/apamir.toml` of {date}; every figure is signoff's,",
           f"{views}. Written by `python3 -m apamir.table` (make table).", "",
           "| row | limit | worst | where | state | from |", "|---|---|---|---|---|---|"]
    for line in table:
        about = line["Row"]
        if about not in by_about:
            raise TableError(f"no row of the configuration has the about text {about!r}")
        name, stretch = by_about[about]
        status = line["Status"]
        netlist = source_of(name, source) if line["Worst"] not in ("", "-") else "-"
        worst = f"{line['Worst']} {line['Unit']}".strip() if line["Worst"] not in ("", "-") else "-"
        out.append(f"| {name} | {line['Limit']} | {worst} | {line['Where'] or '-'} | "
                   f"{state(status, name, stretch, pending)} | {netlist} |")
    return "\n".join(out)


def replace_between(body, begin, end, text, where):
    """body with the lines between its one line `begin` and its one line `end` replaced by text."""
    if body.count(begin) != 1 or body.count(end) != 1 or body.index(begin) > body.index(end):
        raise TableError(f"{where}: needs one line {begin} and, after it, one line {end}")
    head, rest = body.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{text}\n{end}{tail}"


def read_run(run):
    """(table, date) of a whole run: signoff's spec/table.md and the day it was written."""
    table_path = Path(run) / "spec" / "table.md"
    table = read_table(table_path)
    return table, datetime.date.fromtimestamp(table_path.stat().st_mtime).isoformat()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.table", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="The README's table of results, from the last whole sign-off run.",
        epilog="Each line of RUN/spec/table.md is a row, keyed by its about text, which names a row of the\n"
               "configuration. The table goes between the README's lines\n"
               f"{BEGIN} and {END}, with the run's date. Every figure is\n"
               "signoff's and nothing is recomputed here. The from column names the run's netlists, from\n"
               "RUN/netlists.\n\n"
               "Exit status 1: a missing file, a table line that does not parse, or a row of the table\n"
               "that no configuration row's about names. The README is then left as it was.")
    parser.add_argument("--run", default="build/signoff/apamir",
                        help="folder of the whole run `signoff run signoff/apamir.toml` (default %(default)s)")
    parser.add_argument("--config", default="signoff/apamir.toml",
                        help="the configuration and the limits file it includes (default %(default)s)")
    parser.add_argument("--readme", default="README.md", help="the README (default %(default)s)")
    parser.add_argument("--pending", default="signoff/pending",
                        help="the pending list, whose rows are marked pending (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        table, date = read_run(args.run)
        text = render(table, config_rows(args.config), pending_rows(args.pending), date,
                      extracted_cells(args.run))
        readme = Path(args.readme)
        try:
            body = readme.read_text()
        except OSError as error:
            raise TableError(f"{readme}: {error}") from None
        readme.write_text(replace_between(body, BEGIN, END, text, readme))
    except TableError as error:
        print(f"apamir.table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
