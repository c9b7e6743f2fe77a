"""The datasheet's table of electrical characteristics, from the last whole sign-off run."""

import argparse
import csv
import statistics
import sys
from pathlib import Path

from apamir.table import TableError, config_rows, extracted_cells, read_run, replace_between, source_of

BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"
PENDING_BEGIN = "<!-- pending: begin -->"
PENDING_END = "<!-- pending: end -->"
ENABLE_BEGIN = "<!-- enable: begin -->"
ENABLE_END = "<!-- enable: end -->"

# row, parameter, conditions, typical column (False for a row whose figure is a statistic)
CHARACTERISTICS = [
    ("gain", "Closed-loop gain", "VSENSE -5 to +35 mV, common mode 0, 0.15 and 0.3 V", True),
    ("gain_mismatch", "Closed-loop gain, mean -/+ 3 sigma", "30 mismatch samples, common mode 0 and 0.3 V, "
     "tt, ff_hot and sf_hot", False),
    ("function", "Output error in a transient", "VSENSE -5, 0, 20, 35 mV, share of the 0.8 V span", True),
    ("offset", "Input offset, mean -/+ 3 sigma", "30 mismatch samples, common mode 0 and 0.3 V", False),
    ("aol", "Open-loop DC gain", "VSENSE 20 mV", True),
    ("phase_margin", "Phase margin", "gain of 20, 20 pF load, VSENSE -5, 0 and 35 mV", True),
    ("bandwidth", "Closed-loop bandwidth (-3 dB)", "VSENSE 20 mV, common mode 0.1 V, 20 pF load", True),
    ("psrr_dc", "Supply rejection at DC, input-referred", "VSENSE 20 mV, ripple on VDD", True),
    ("psrr_1k", "Supply rejection at 1 kHz, input-referred", "VSENSE 20 mV, ripple on VDD", True),
    ("swing_low", "Output swing to VSS (OUT - VSS)", "input overdriven to VSENSE -80 mV, 20 pF load", True),
    ("swing_high", "Output swing to VDD (VDD - OUT)", "input overdriven to VSENSE +100 mV, 20 pF load", True),
    ("inp_current", "INP input current, positive into the pin", "normal mode, VSENSE 0 and 35 mV, "
     "common mode 0 and 0.3 V", True),
    ("inn_current", "INN input current, positive into the pin", "normal mode, VSENSE 0 and 35 mV, "
     "common mode 0 and 0.3 V", True),
    ("enable_settling", "Error 200 us after EN rises", "VSENSE 20 mV, share of the final OUT - REF", True),
    ("set_window", "Set window after EN rises", "", True),
    ("enable_out_min", "Lowest OUT during enable", "EN's rise to 200 us after it, VSENSE 20 mV", True),
    ("enable_out_max", "Highest OUT during enable", "EN's rise to 200 us after it, VSENSE 20 mV", True),
    ("offset_testmode", "TM_OFS reading against the zero-input output", "VSENSE -5 and +35 mV applied", True),
    ("supply_current", "Supply current", "tt, 1.2 V, 27 C, VSENSE 35 mV", True),
    ("shutdown_current", "Supply current in shutdown", "EN low", True),
    ("ref_current", "REF pin current", "VSENSE 35 mV", True),
    ("tail_copy", "ITEST against tail 1's current", "TM_ITAIL high, ITEST at 0.6 V", True),
    ("noise", "Input noise density at 1 kHz", "VSENSE 20 mV", True),
    ("cmrr", "DC common-mode rejection", "common mode 0 to 0.3 V", True),
    ("model_gain", "Model's closed-loop gain against the transistors'", "same loop, sources and points", True),
    ("qfgsc_rout", "QFG-SC source's output resistance over a plain self-cascode's",
     "the fold source's devices, VSD 0.3 V", True),
    ("qfgsc_compliance", "QFG-SC source's compliance", "the fold source's devices, 99 % of its current at VSD 0.6 V",
     True),
]


def read_values(values_path):
    """[(line number, {column: text})] of signoff's values.csv, whose header must name row, where and value."""
    try:
        handle = open(values_path, newline="")
    except OSError as error:
        raise TableError(f"{values_path}: {error}") from None
    with handle:
        reader = csv.DictReader(handle)
        need = {"row", "where", "value"}
        if not need <= set(reader.fieldnames or ()):
            raise TableError(f"{values_path}: the header lacks {', '.join(sorted(need - set(reader.fieldnames or ())))}")
        return list(enumerate(reader, 2))


def typical(values, values_path, names):
    """{row: median of its values at tt} from values.csv's lines (read_values)."""
    at_tt = {}
    for number, line in values:
        if line["row"] not in names or line["where"].split()[0] != "tt":
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{values_path}, line {number}: value {line['value']!r} is not a number") from None
        at_tt.setdefault(line["row"], []).append(value)
    return {name: statistics.median(values) for name, values in at_tt.items()}


def enable_block(values, values_path, date):
    """Beside the enable curve: the lowest and highest OUT during enable at each corner, from values.csv's lines."""
    found = {"enable_out_min": {}, "enable_out_max": {}}
    for number, line in values:
        if line.get("row") in found:
            try:
                found[line["row"]][line["where"]] = f"{float(line['value']):.4g} {line['unit']}"
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{values_path}, line {number}: value {line.get('value')!r} is not a number") from None
    low, high = found["enable_out_min"], found["enable_out_max"]
    if not low or set(low) != set(high):
        raise TableError(f"{values_path}: enable_out_min at {sorted(low) or 'no corner'} and enable_out_max at "
                         f"{sorted(high) or 'no corner'}, not the same corners")
    out = [f"Lowest and highest OUT from EN's rise to 200 us after it, VSENSE 20 mV (bench enable, rows "
           f"enable_out_min and enable_out_max of the whole run of {date}); OUT settles at about 0.6 V. "
           "Written by `python3 -m apamir.datasheet` (make datasheet).", "",
           "| corner | lowest OUT | highest OUT |", "|---|---|---|"]
    out += [f"| {where} | {low[where]} | {high[where]} |" for where in low]
    return "\n".join(out)


def _number(text):
    return f"{float(text):.4g}"


def missing_rows(found, rows):
    """The characteristics whose row the run lacks, each with its reason, in the table's order."""
    configured = {name for name, *_ in rows}
    return [f"{name} ({'in the configuration, not in the run' if name in configured else 'not in the configuration'})"
            for name, *_ in CHARACTERISTICS if name not in found]


def render(table, rows, typ, date, extracted):
    by_about = {about: name for name, about, _ in rows}
    found = {}
    for line in table:
        if line["Row"] not in by_about:
            raise TableError(f"no row of the configuration has the about text {line['Row']!r}")
        found[by_about[line["Row"]]] = line
    missing = missing_rows(found, rows)
    if missing:
        raise TableError(f"the run has no row {', '.join(missing)}")
    view = "extracted " + ", ".join(extracted) if extracted else "schematic"
    out = [f"From the whole run `signoff run signoff/apamir.toml` of {date} at the corners tt, ss_cold, "
           "ff_hot and sf_hot (min and max over them, typ the median at tt). "
           "Written by `python3 -m apamir.datasheet` (make datasheet).", "",
           "| parameter | conditions | min | typ | max | unit | limit | source |",
           "|---|---|---|---|---|---|---|---|"]
    for name, parameter, conditions, with_typ in CHARACTERISTICS:
        line = found[name]
        if line["Worst"] in ("", "-"):
            low = mid = high = "not measured"
        else:
            low, high = _number(line["Least"]), _number(line["Greatest"])
            if with_typ and name not in typ:
                raise TableError(f"the row {name} has a value but none at tt, for its typical column")
            mid = _number(typ[name]) if with_typ else "-"
        source = source_of(name, view)
        out.append(f"| {parameter} | {conditions or '-'} | {low} | {mid} | {high} | {line['Unit']} | "
                   f"{line['Limit'] or 'none'} | {source} |")
    return "\n".join(out)


def pending_block(path):
    """The pending list as a Markdown block, each row's key and reason word for word."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    out = []
    for line in lines:
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise TableError(f"{path}: the row {key} gives no reason")
        out.append(f"- `{key}`: {reason.strip()}")
    return "\n".join(out) if out else "Nothing: every row is met and every part is built."


def stretch_misses(table, rows):
    """Lines for the stretch rows that the run missed, each with its worst figure."""
    stretch = {about: name for name, about, is_stretch in rows if is_stretch}
    out = []
    for line in table:
        name = stretch.get(line["Row"])
        if name and line["Status"].lower().startswith("missed"):
            out.append(f"- `{name}` (stretch row, gates nothing): missed, {line['Worst']} {line['Unit']} at "
                       f"{line['Where']} ({line['Limit']})")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.datasheet", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="The datasheet's table of electrical characteristics, from the last whole sign-off run.",
        epilog="Each row's min and max are the least and greatest values over the corners and points in\n"
               "RUN/spec/table.md, and its typ is the median of its values at tt in RUN/spec/values.csv.\n"
               "The source column names the netlists of the run, from RUN/netlists, as apamir.table does.\n"
               f"The table goes between the datasheet's lines {BEGIN} and\n"
               f"{END}, and the pending list, word for word, between\n"
               f"{PENDING_BEGIN} and {PENDING_END}. The lowest and highest OUT during enable at each\n"
               f"corner go between {ENABLE_BEGIN} and {ENABLE_END}.\n\n"
               "Exit status 1: a missing file, a line that does not parse, a characteristic whose row the\n"
               "configuration or the run lacks (every such row is named), or a typical column with no\n"
               "value at tt. The datasheet is then left as it was.")
    parser.add_argument("--run", default="build/signoff/apamir",
                        help="folder of the whole run `signoff run signoff/apamir.toml` (default %(default)s)")
    parser.add_argument("--config", default="signoff/apamir.toml",
                        help="the configuration, for each row's about text (default %(default)s)")
    parser.add_argument("--datasheet", default="doc/datasheet.md", help="the datasheet (default %(default)s)")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        table, date = read_run(args.run)
        for line in table:
            if line["Worst"] not in ("", "-"):
                for column in ("Least", "Greatest"):
                    try:
                        float(line[column])
                    except (KeyError, ValueError):
                        raise TableError(f"{Path(args.run) / 'spec' / 'table.md'}: {column} of {line['Row']!r} "
                                         "is not a number") from None
        rows = config_rows(args.config)
        values_path = Path(args.run) / "spec" / "values.csv"
        values = read_values(values_path)
        typ = typical(values, values_path, {name for name, *_ in CHARACTERISTICS})
        text = render(table, rows, typ, date, extracted_cells(args.run))
        sheet = Path(args.datasheet)
        try:
            body = sheet.read_text()
        except OSError as error:
            raise TableError(f"{sheet}: {error}") from None
        body = replace_between(body, BEGIN, END, text, sheet)
        body = replace_between(body, ENABLE_BEGIN, ENABLE_END,
                               enable_block(values, values_path, date), sheet)
        misses = "\n".join(stretch_misses(table, rows))
        block = pending_block(args.pending) + ("\n" + misses if misses else "")
        body = replace_between(body, PENDING_BEGIN, PENDING_END, block, sheet)
        sheet.write_text(body)
    except TableError as error:
        print(f"apamir.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
