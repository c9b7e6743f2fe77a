"""The control logic through the kit's stock OpenROAD flow, as the command bench flow."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from apamir import ctrl_equiv

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "apamir_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
DERATE = {"early": 0.95, "late": 1.05}
NO_PATH = 1e20  # OpenSTA's slack where nothing is constrained is about 1e30
CONTROL_SPICE = ROOT / "ip" / "apamir_ctrl.spice"

_SLACK = re.compile(r"worst_slack (\S+) (\S+) (\S+)$")
_COUNT = re.compile(r"(unrouted_nets|unconstrained_outputs|untimed_switches) (\d+)$")
_ROUTER = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


class FlowError(RuntimeError):
    pass


def read_report(text):
    """({(corner, delay): slack}, {count name: n}) from flow/report.tcl's report.

    Lines up to the first path listing must each be understood; every corner and delay
    must have a slack of a constrained path.
    """
    slacks, counts = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("paths "):
            break
        if not line:
            continue
        slack, count = _SLACK.match(line), _COUNT.match(line)
        if slack:
            corner, delay, value = slack.groups()
            try:
                number = float(value)
            except ValueError:
                raise FlowError(f"slack not a number: {line!r}") from None
            if corner not in CORNERS or delay not in DELAYS:
                raise FlowError(f"slack of an unknown corner or delay: {line!r}")
            if (corner, delay) in slacks:
                raise FlowError(f"slack given twice: {line!r}")
            if not math.isfinite(number) or abs(number) >= NO_PATH:
                raise FlowError(f"no constrained {delay} path at the {corner} corner: {line!r}")
            slacks[corner, delay] = number
        elif count:
            counts[count.group(1)] = int(count.group(2))
        else:
            raise FlowError(f"line not understood: {line!r}")
    missing = [f"{c} {d}" for c in CORNERS for d in DELAYS if (c, d) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    for name in ("unrouted_nets", "unconstrained_outputs", "untimed_switches"):
        if name not in counts:
            raise FlowError(f"the report gives no {name}")
    return slacks, counts


def router_violations(log_text, drc_text):
    """The detailed router's last count of violations, which its DRC report must list."""
    counts = _ROUTER.findall(log_text)
    if not counts:
        raise FlowError("the detailed route log gives no count of violations")
    violations = int(counts[-1])
    listed = len(_DRC_ENTRY.findall(drc_text))
    if listed != violations:
        raise FlowError(f"the router counts {violations} violations, its DRC report lists {listed}")
    return violations


def check_derate(sdc_text):
    """The finished layout's SDC must carry the 5% derate, early and late."""
    for edge, value in DERATE.items():
        found = re.findall(rf"^set_timing_derate\s+-{edge}\s+(\S+)\s*$", sdc_text, re.M)
        if len(found) != 1 or not math.isclose(float(found[0]), value):
            raise FlowError(f"the SDC does not derate {edge} paths by exactly {value}")


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def figures(work):
    """(slack_ns, violations, slacks) of a finished run in work."""
    tail = Path(PLATFORM, DESIGN, "base")
    reports, logs, results = (Path(work, part, tail) for part in ("reports", "logs", "results"))
    slacks, counts = read_report(_read(reports / "apamir_ctrl_flow.rpt"))
    if counts["unconstrained_outputs"]:
        raise FlowError(f"{counts['unconstrained_outputs']} outputs have no constrained path")
    if counts["untimed_switches"]:
        raise FlowError(f"{counts['untimed_switches']} switch controls are not reached through the delay "
                        "cells, so their break before make is not timed")
    check_derate(_read(results / "6_final.sdc"))
    violations = router_violations(_read(logs / "5_2_route.log"), _read(reports / "5_route_drc.rpt"))
    try:
        ctrl_equiv.check(results / "1_2_yosys.v", CONTROL_SPICE, Path(work, "ctrl_equiv"))
    except ctrl_equiv.EquivError as error:
        raise FlowError(f"ip/apamir_ctrl.spice against the flow's netlist: {error}") from None
    return min(slacks.values()), violations + counts["unrouted_nets"], slacks


def run_flow(work):
    """flow/flow.sh into work, its output in work/flow.log; CPU seconds of the run."""
    Path(work).mkdir(parents=True, exist_ok=True)
    log = Path(work, "flow.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        status = subprocess.call([str(ROOT / "flow" / "flow.sh"), str(work)], cwd=ROOT,
                                 stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status:
        lines = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"flow/flow.sh stopped with status {status} (log in {log}):\n" + "\n".join(lines))
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main(argv=None):
    parser = argparse.ArgumentParser(
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="The control logic through the kit's stock OpenROAD flow, as the command bench flow.",
        epilog="Figures go to stdout as `name = number`: slack_ns, the worst of the setup and hold slacks\n"
               "at the slow and fast corners from flow/report.tcl, and violations, the detailed router's\n"
               "violations plus the unrouted nets. The run must also carry the 5% derate, constrain every\n"
               "output, reach every switch control through the delay cells, and synthesise the same logic\n"
               "as ip/apamir_ctrl.spice (apamir.ctrl_equiv).\n\n"
               "Exit status 1, said on stderr: anything missing, garbled or different.")
    parser.add_argument("--work", help="folder of the flow's run (default $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--read", action="store_true",
                        help="read a finished run in WORK instead of running flow/flow.sh into it")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(args.work or (Path(folder, "flow") if folder else ROOT / "build" / "flow")).resolve()
    try:
        if not args.read:
            print(f"flow CPU time: {run_flow(work):.0f} s (log in {work / 'flow.log'})")
        slack, violations, slacks = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for (corner, delay), value in slacks.items():
        print(f"worst {'setup' if delay == 'max' else 'hold'} slack at the {corner} corner: {value:.4f} ns")
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
