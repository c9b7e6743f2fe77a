"""The control logic's bench: its reset test in Icarus, and the RTL around the amplifier's model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apamir import liberty, measure
from apamir.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "apamir_ctrl.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
COSIM_TOP = ROOT / "benches" / "logic_cosim.sv"
DECK = ROOT / "benches" / "logic.sp"
OSDI = ROOT / "build" / "model" / "apamir.osdi"
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
# Fast corner: the least delays, where the break before make has its least gap.
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"
SDF = "apamir_ctrl.sdf"

OUTPUTS = ["on", "enb", "qset", "qsetb", "non", "nonb", "ton", "tonb", "ion", "ionb"]
PAIRS = [("on", "enb"), ("qset", "qsetb"), ("non", "nonb"), ("ton", "tonb"), ("ion", "ionb")]
RESET_PHASES = ["power-up", "inputs moving", "from running"]

RESPONSE = 2e-9       # s, the longest the logic may take to answer an input (bridges and cells)
START = 10e-9         # s, the co-simulation's outputs are zero until Icarus's first answer
MIN_GAP = 0.1e-9      # s, least break before make, about a switch control's own edge
ION_LAG = 0.1e-9      # s, ION may trail ON by a gate delay at most
WINDOW = (40e-6, 90e-6)  # s, the set window
SHORT_PULSE = 10e-9   # s, the run must show an EN-low pulse shorter than this
SETTLE = 150e-6       # s, the model's output is read only this long after its inputs last moved
SAMPLE_BEFORE = 1e-6  # s, reading point before the state ends
SENSE_STEP = 0.1e-3   # V, a move of VSENSE that starts a new settling
GAIN = 20.0
OUT_TOLERANCE = (1e-3, 0.015)  # V and share of 20 (VSENSE + Vos): the gain row's 1.5 %
ITEST_RANGE = (0.5e-6, 2e-6)   # A out of ITEST with the tail copy on
ITEST_OFF = 10e-9              # A, the most with it off
MODEL_VOS = 2e-3               # V, the model's offset in this bench


class RunError(RuntimeError):
    """The bench cannot give a figure."""


@dataclass
class Check:
    name: str
    passed: bool
    detail: str

    def line(self):
        return f"{'pass' if self.passed else 'FAIL'} {self.name}: {self.detail}"


# --------------------------------------------------------------------------
# Event records

class Signal:
    """A logic node's events: times in s, values '0', '1', 'x' or 'z'."""

    def __init__(self, name, times, values):
        self.name = name
        self.times = np.asarray(times, float)
        self.values = list(values)
        if len(self.times) != len(self.values) or not len(self.values):
            raise MeasureError(f"{name}: no events")
        if np.any(np.diff(self.times) < 0):
            raise MeasureError(f"{name}: events out of order")

    def at(self, time):
        index = int(np.searchsorted(self.times, time, side="right")) - 1
        return self.values[max(index, 0)]

    def edges(self, value):
        """Times at which the node turns to value from another."""
        return [float(t) for k, (t, v) in enumerate(zip(self.times, self.values))
                if v == value and k > 0 and self.values[k - 1] != value]

    def next_edge(self, value, after):
        """The first time at or after `after` at which the node turns to value, or None."""
        for time in self.edges(value):
            if time >= after:
                return time
        return None

    def unknown(self):
        return [float(t) for t, v in zip(self.times, self.values) if v not in "01"]


def read_vcd(path):
    """{name: Signal} from ngspice's eprvcd, one-bit nodes named d_*; the prefix is dropped."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not match:
        raise MeasureError(f"{path}: no $timescale")
    unit = int(match.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                                  "fs": 1e-15}[match.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[code] = name[2:] if name.startswith("d_") else name
    if not codes:
        raise MeasureError(f"{path}: no one-bit $var")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError(f"{path}: no $enddefinitions")
    events = {name: ([], []) for name in codes.values()}
    time = None
    for token in body[1].split()[2:]:
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                time = int(token[1:]) * unit
            except ValueError:
                raise MeasureError(f"{path}: bad time {token!r}") from None
            continue
        value, code = token[0].lower(), token[1:]
        if value not in "01xz" or code not in codes:
            raise MeasureError(f"{path}: unreadable change {token!r}")
        times, values = events[codes[code]]
        times.append(0.0 if time is None else time)
        values.append(value)
    return {name: Signal(name, times, values) for name, (times, values) in events.items()}


# --------------------------------------------------------------------------
# Checks on the logic's events

def _us(time):
    return f"{time * 1e6:.3f} us"


def _ns(span):
    return f"{span * 1e9:.2f} ns"


def enable_checks(s, end):
    """Each EN rise: ON rises once the timer reads empty, QSET stays high until TDONE, and
    the window after ON rises lies within WINDOW."""
    checks = []
    for rise in s["en"].edges("1"):
        fall = s["en"].next_edge("0", rise) or end
        name = f"enable at {_us(rise)}"
        empty = rise if s["tempty"].at(rise) == "1" else s["tempty"].next_edge("1", rise)
        on_rise = s["on"].next_edge("1", rise)
        if empty is None or empty >= fall:
            checks.append(Check(name, s["on"].at(fall - RESPONSE) == "0",
                                "the timer never read empty while EN was high, and ON must stay low"))
            continue
        if on_rise is None or on_rise >= fall:
            checks.append(Check(name, False, "ON never rose while EN was high and the timer empty"))
            continue
        problems = []
        start = max(rise, empty)
        if on_rise < start:
            problems.append(f"ON rose {_ns(start - on_rise)} before EN high and the timer empty")
        elif on_rise > start + RESPONSE:
            problems.append(f"ON rose {_ns(on_rise - start)} after EN high and the timer empty")
        if s["qset"].at(rise) != "1":
            problems.append("QSET was not high at the EN rise")
        if s["tdone"].at(on_rise) != "0":
            problems.append("TDONE was high when ON rose: the timer did not restart")
        done = s["tdone"].next_edge("1", on_rise)
        qset_fall = s["qset"].next_edge("0", rise)
        if done is not None and done < fall:
            if qset_fall is None or qset_fall < done:
                problems.append("QSET fell before TDONE" if qset_fall is not None else "QSET never fell")
                window = None
            elif qset_fall > done + RESPONSE:
                problems.append(f"QSET fell {_ns(qset_fall - done)} after TDONE")
                window = None
            else:
                window = qset_fall - on_rise
                if not WINDOW[0] <= window <= WINDOW[1]:
                    problems.append(f"window {_us(window)} outside {_us(WINDOW[0])} to {_us(WINDOW[1])}")
            summary = (f"ON rose {_ns(on_rise - start)} after EN and an empty timer, QSET high until "
                       f"TDONE, window {_us(window) if window is not None else 'not measured'}")
        else:
            if qset_fall is not None and qset_fall < fall:
                problems.append(f"QSET fell at {_us(qset_fall)} before TDONE")
            summary = (f"ON rose {_ns(on_rise - start)} after EN and an empty timer, QSET high until "
                       f"EN fell again at {_us(fall)} before TDONE")
        checks.append(Check(name, not problems, "; ".join(problems) or summary))
    return checks


def en_low_checks(s, end):
    """Each EN fall, however short the low pulse: ON falls at once, QSET rises, and ON stays
    low until EN is high again and the timer has read empty."""
    checks = []
    for fall in s["en"].edges("0"):
        rise = s["en"].next_edge("1", fall)
        width = (rise if rise is not None else end) - fall
        name = f"EN low at {_us(fall)} for {_ns(width) if width < 1e-6 else _us(width)}"
        problems = []
        on_fall = fall if s["on"].at(fall) == "0" else s["on"].next_edge("0", fall)
        if on_fall is None or on_fall > fall + RESPONSE:
            problems.append("ON did not fall with EN")
        if s["qset"].at(fall + RESPONSE) != "1":
            problems.append("QSET not high in shutdown")
        if s["ion"].at(fall + RESPONSE) != "0":
            problems.append("ION still high in shutdown")
        empty = fall if s["tempty"].at(fall) == "1" else s["tempty"].next_edge("1", fall)
        on_again = s["on"].next_edge("1", fall)
        held = None
        if on_again is not None:
            held = on_again - fall
            if rise is None or on_again < rise:
                problems.append(f"ON rose at {_us(on_again)} while EN was still low")
            if empty is None or on_again < empty:
                problems.append(f"ON rose at {_us(on_again)} before the timer read empty")
        elif rise is not None:
            problems.append("ON never rose again after EN returned")
        if not problems:
            detail = (f"ON fell after {_ns(on_fall - fall)}"
                      + (f" and was held low {_ns(held) if held < 1e-6 else _us(held)}, "
                         f"until EN was high and the timer empty" if held is not None else
                         ", shutdown to the end of the run"))
        else:
            detail = "; ".join(problems)
        checks.append(Check(name, not problems, detail))
    return checks


def break_before_make_checks(s):
    """Each TM_OFS edge: the switch that was on turns off MIN_GAP or more before the other
    turns on. Then tg n and tg t over the whole run: never on together."""
    checks = []
    for value, off, on in (("1", "non", "ton"), ("0", "ton", "non")):
        for edge in s["tm_ofs"].edges(value):
            name = f"break before make, TM_OFS {'rise' if value == '1' else 'fall'} at {_us(edge)}"
            broken = s[off].next_edge("0", edge)
            made = s[on].next_edge("1", edge)
            if broken is None or broken > edge + RESPONSE or made is None or made > edge + RESPONSE:
                checks.append(Check(name, False, f"{off.upper()} fall or {on.upper()} rise missing within "
                                                 f"{_ns(RESPONSE)} of the edge"))
                continue
            gap = made - broken
            checks.append(Check(name, gap >= MIN_GAP,
                                f"{off.upper()} fell, then {on.upper()} rose {_ns(gap)} later "
                                f"(at least {_ns(MIN_GAP)})"))
    overlap = _both_high(s["non"], s["ton"])
    checks.append(Check("tg n and tg t never on together", not overlap,
                        "no time with NON and TON both high" if not overlap else
                        f"{len(overlap)} spans with both high, the longest {_ns(max(overlap))}"))
    return checks


def _both_high(first, second, tolerance=0.0):
    """Spans (s) longer than tolerance during which both nodes are high."""
    times = np.union1d(first.times, second.times)
    spans, start = [], None
    for time in times:
        both = first.at(time) == "1" and second.at(time) == "1"
        if both and start is None:
            start = time
        elif not both and start is not None:
            spans.append(time - start)
            start = None
    return [span for span in spans if span > tolerance]


def ion_checks(s):
    """ION only while the part runs, and it follows TM_ITAIL while it does."""
    running_off = Signal("not_on", s["on"].times, ["1" if v == "0" else "0" for v in s["on"].values])
    overlap = _both_high(s["ion"], running_off, ION_LAG)
    checks = [Check("ION only while ON", not overlap,
                    "ION never high while ON low" if not overlap else
                    f"{len(overlap)} spans of ION high with ON low, the longest "
                    f"{_ns(max(overlap)) if max(overlap) < 1e-6 else _us(max(overlap))}")]
    for value in "10":
        for edge in s["tm_itail"].edges(value):
            if s["on"].at(edge) != "1":
                continue
            name = f"ION follows TM_ITAIL {'rise' if value == '1' else 'fall'} at {_us(edge)}"
            follows = s["ion"].at(edge + RESPONSE) == value
            checks.append(Check(name, follows, f"ION {'followed' if follows else 'did not follow'} "
                                               f"within {_ns(RESPONSE)}"))
    for edge in s["on"].edges("1"):
        if s["tm_itail"].at(edge) != "1":
            continue
        name = f"ION returns with ON at {_us(edge)}"
        follows = s["ion"].at(edge + RESPONSE) == "1"
        checks.append(Check(name, follows, "TM_ITAIL high, ION rose with ON" if follows else
                            "TM_ITAIL high, ION stayed low"))
    return checks


def complement_checks(s):
    checks = []
    for first, second in PAIRS:
        times = np.union1d(s[first].times, s[second].times)
        bad = [t for t in times if t >= START
               and {s[first].at(t + RESPONSE), s[second].at(t + RESPONSE)} != {"0", "1"}]
        checks.append(Check(f"{second.upper()} is the complement of {first.upper()}", not bad,
                            f"at all {len(times)} of their events" if not bad else
                            f"not at {len(bad)} events, the first at {_us(bad[0])}"))
    return checks


def unknown_checks(s):
    checks = []
    for name in OUTPUTS:
        found = s[name].unknown()
        checks.append(Check(f"{name.upper()} never unknown", not found,
                            f"{len(s[name].times)} events, all 0 or 1" if not found else
                            f"{len(found)} unknown values, the first at {_us(found[0])}"))
    return checks


def logic_checks(s, end):
    """Every check on the logic's events. The run's inputs must show each case that a check
    needs; what the logic does with them is checked, not assumed."""
    missing = [name for name in ["en", "tm_ofs", "tm_itail", "tdone", "tempty"] + OUTPUTS if name not in s]
    if missing:
        raise RunError(f"the event record lacks {', '.join(missing)}")
    coverage = []
    falls = s["en"].edges("0")
    widths = [(s["en"].next_edge("1", f) or end) - f for f in falls]
    if not s["en"].edges("1"):
        coverage.append("no EN rise")
    if not widths or min(widths) >= SHORT_PULSE:
        coverage.append(f"no EN-low pulse shorter than {_ns(SHORT_PULSE)}")
    for value in "10":
        if not [t for t in s["tm_ofs"].edges(value) if s["en"].at(t) == "1"]:
            coverage.append(f"no TM_OFS {'rise' if value == '1' else 'fall'} with EN high")
    if not [t for t in s["tm_itail"].edges("1") if s["en"].at(t) == "1"]:
        coverage.append("no TM_ITAIL rise with EN high")
    if not [f for f in falls if s["tm_itail"].at(f) == "1"]:
        coverage.append("no EN fall with TM_ITAIL high")
    if coverage:
        raise RunError("the run shows " + ", ".join(coverage) + ": the checks that need it cannot run")
    return (enable_checks(s, end) + en_low_checks(s, end) + break_before_make_checks(s)
            + ion_checks(s) + complement_checks(s) + unknown_checks(s))


# --------------------------------------------------------------------------
# Checks on the model's output

def _sense_moves(time, sense):
    """Times at which VSENSE has moved SENSE_STEP or more from its level at the last such time."""
    moves, level = [], sense[0]
    for t, value in zip(time, sense):
        if abs(value - level) >= SENSE_STEP:
            moves.append(float(t))
            level = value
    return moves


def _segments(s, moves, end):
    """[(start, stop, on, ton, ion)]: spans in which the model's logic inputs and VSENSE hold still."""
    bounds = sorted({0.0, end, *moves, *(float(t) for name in ("on", "ton", "ion") for t in s[name].times)})
    segments = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop > start:
            state = tuple(s[name].at(start) for name in ("on", "ton", "ion"))
            segments.append((start, stop, *state))
    return segments


def model_checks(s, time, waves, end):
    """OUT in each state that the run holds long enough, and the tail copy at ITEST."""
    out, ref = waves["out"], waves["ref"]
    sense = waves["inp"] - waves["inn"]
    itest = waves["itest"]
    checks, seen = [], set()
    for start, stop, on, ton, ion in _segments(s, _sense_moves(time, sense), end):
        if not {on, ton, ion} <= {"0", "1"}:
            continue
        at = stop - SAMPLE_BEFORE
        if at - start < SETTLE:
            continue
        final = float(np.interp(at, time, sense))
        vout, vref, isource = (float(np.interp(at, time, w)) for w in (out, ref, itest))
        if on == "0":
            state, expected = "shutdown", vref
        elif ton == "1":
            state, expected = "offset mode", vref + GAIN * MODEL_VOS
        else:
            state, expected = f"normal, VSENSE {final * 1e3:.1f} mV", vref + GAIN * (final + MODEL_VOS)
        tolerance = OUT_TOLERANCE[0] + OUT_TOLERANCE[1] * abs(expected - vref)
        error = vout - expected
        seen.add(state.split(",")[0])
        checks.append(Check(f"OUT at {_us(at)}, {state}", abs(error) <= tolerance,
                            f"OUT - REF {(vout - vref) * 1e3:.2f} mV, expected {(expected - vref) * 1e3:.2f} mV "
                            f"within {tolerance * 1e3:.2f} mV"))
        copy = on == "1" and ion == "1"
        seen.add("copy on" if copy else "copy off")
        if copy:
            passed = ITEST_RANGE[0] <= isource <= ITEST_RANGE[1]
            detail = (f"{isource * 1e6:.4f} uA, expected {ITEST_RANGE[0] * 1e6:.1f} to "
                      f"{ITEST_RANGE[1] * 1e6:.1f} uA out of the pin")
        else:
            passed = abs(isource) <= ITEST_OFF
            detail = f"{isource * 1e9:.3f} nA, expected at most {ITEST_OFF * 1e9:.0f} nA"
        checks.append(Check(f"ITEST at {_us(at)}, tail copy {'on' if copy else 'off'}", passed, detail))
    for state in ("shutdown", "normal", "offset mode", "copy on", "copy off"):
        if state not in seen:
            checks.append(Check(f"model in {state}", False,
                                f"the logic never held this state for {_us(SETTLE)}, so it was not read"))
    return checks


# --------------------------------------------------------------------------
# Reset test

_PHASE = re.compile(r"^reset (.+?): (pass|FAIL), (\d+) outputs checked, (\d+) unknown, (\d+) wrong$")
_TOTAL = re.compile(r"^reset total: (\d+) outputs checked, (\d+) unknown, (\d+) wrong$")


def reset_results(text):
    """(checks, unknown outputs, detail lines) from the reset test's output."""
    phases, total, details = {}, None, []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("reset "):
            continue
        if match := _TOTAL.match(line):
            total = tuple(int(g) for g in match.groups())
        elif match := _PHASE.match(line):
            name = match.group(1)
            if name in phases:
                raise RunError(f"reset test: phase {name} reported twice")
            phases[name] = tuple(int(g) for g in match.groups()[2:])
            if (match.group(2) == "pass") != (phases[name][1:] == (0, 0)):
                raise RunError(f"reset test: phase {name} says {match.group(2)} against its counts")
        else:
            details.append(line)
    missing = [p for p in RESET_PHASES if p not in phases]
    if missing or total is None:
        raise RunError("reset test: no result for " + ", ".join(missing or ["the total"]))
    if set(phases) != set(RESET_PHASES):
        raise RunError(f"reset test: unknown phases {', '.join(sorted(set(phases) - set(RESET_PHASES)))}")
    sums = tuple(sum(values[k] for values in phases.values()) for k in range(3))
    if sums != total:
        raise RunError(f"reset test: the phases add up to {sums}, the total says {total}")
    if any(values[0] == 0 for values in phases.values()):
        raise RunError("reset test: a phase checked no output")
    checks = [Check(f"reset {name}, shutdown values", wrong == 0,
                    f"{checked - unknown} known outputs, {wrong} not at their shutdown value")
              for name, (checked, unknown, wrong) in phases.items()]
    return checks, total[1], details


# --------------------------------------------------------------------------
# Running

def _run(command, folder, what, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{what}: {error}") from None
    (Path(folder) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = [line for line in (result.stderr or result.stdout).splitlines() if line.strip()][-3:]
        raise RunError(f"{what} failed (exit {result.returncode}): {' | '.join(last)}")
    return result.stdout


def compile_logic(folder, pdk_root, rtl=RTL):
    models = Path(pdk_root) / CELLS / "verilog"
    liberty_path = Path(pdk_root) / LIBERTY
    for path in (rtl, RESET_BENCH, COSIM_TOP, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v",
                 liberty_path):
        if not Path(path).is_file():
            raise RunError(f"{path}: no such file")
    try:
        text = liberty_path.read_text()
        instances = liberty.rtl_instances(Path(rtl).read_text())
        (Path(folder) / SDF).write_text(liberty.sdf("apamir_ctrl", instances, text))
    except liberty.LibertyError as error:
        raise RunError(f"cell delays: {error}") from None
    library = ["-l", str(models / "sg13g2_stdcell.v"), "-l", str(models / "sg13g2_udp.v")]
    for top, bench, output in (("apamir_ctrl_reset", RESET_BENCH, "reset.vvp"),
                               ("apamir_ctrl_cosim", COSIM_TOP, "apamir_ctrl_cosim.vvp")):
        # The bench comes first: its `timescale then holds for the RTL, which has none.
        _run(["iverilog", "-g2012", "-gspecify", "-s", top, "-o", output, str(bench), str(rtl)] + library,
             folder, f"iverilog {top}", f"{top}.log")
    return instances


def write_deck(folder, osdi, vdd, header):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    for mark in ("$OSDI", "$VOS"):
        if mark not in body:
            raise RunError(f"{DECK}: no {mark} to fill in")
    body = body.replace("$OSDI", str(osdi)).replace("$VOS", f"{MODEL_VOS:g}")
    lines = [title, f".include {header}" if header else f".param vdd={vdd}", body]
    path = Path(folder) / "logic_run.sp"
    path.write_text("\n".join(lines))
    return path


def run_spice(folder, deck):
    output = _run(["ngspice", "-b", str(deck)], folder, "ngspice", "ngspice.log")
    log = (Path(folder) / "ngspice.log").read_text()
    # An instance or model parameter that the model lacks is only warned about, and ignored.
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|unrecognized parameter", line, re.I)]
    if errors:
        raise RunError(f"ngspice: {errors[0]}")
    return output


def read_waves(path):
    time, vectors = measure.read_wrdata(path, scale="time")
    waves = {name: measure.vector(vectors, name, path) for name in ("out", "ref", "inp", "inn")}
    waves["itest"] = measure.vector(vectors, "i(vtest)", path)
    if len(time) < measure.MIN_POINTS or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: too few points or time out of order")
    return time, waves


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.logic", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="The control logic's bench, run by signoff as the command bench logic: its reset test in\n"
                    "Icarus, and the RTL in Icarus around the amplifier's model in ngspice (d_cosim), with\n"
                    "every sequence checked from what the run shows.",
        epilog="Each check prints one line that starts with pass or FAIL. The figure is\n"
               "failures = failed checks + unknown outputs of the reset test.\n\n"
               "Exit status 1, with no figure: a tool, file or report that is missing, a simulation that\n"
               "fails, or a run that never shows a case that a check needs.")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply, V (default $SIGNOFF_VDD)")
    parser.add_argument("--osdi", default=str(OSDI), help="the compiled model (default build/model/apamir.osdi)")
    parser.add_argument("--rtl", default=str(RTL), help="the control logic (default rtl/apamir_ctrl.sv)")
    args = parser.parse_args(argv)
    try:
        folder = args.out or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RunError("no run folder: give --out or set SIGNOFF_DIR")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise RunError("no supply: give --vdd or set SIGNOFF_VDD")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RunError("PDK_ROOT is not set")
        for tool in ("iverilog", "vvp", "ngspice"):
            if not shutil.which(tool):
                raise RunError(f"{tool} is not installed")
        if not Path(args.osdi).is_file():
            raise RunError(f"{args.osdi}: no compiled model (make model)")

        compile_logic(folder, pdk_root, args.rtl)
        reset_output = _run(["vvp", "-n", "reset.vvp"], folder, "vvp reset test", "reset.log")
        reset_checks, reset_unknown, details = reset_results(reset_output)

        deck = write_deck(folder, Path(args.osdi).resolve(), float(vdd), os.environ.get("SIGNOFF_HEADER"))
        run_spice(folder, deck)
        signals = read_vcd(Path(folder) / "logic.vcd")
        time, waves = read_waves(Path(folder) / "logic.txt")
        end = float(time[-1])
        checks = logic_checks(signals, end) + model_checks(signals, time, waves, end)
    except (RunError, MeasureError, OSError, ValueError) as error:
        print(f"apamir.logic: {error}", file=sys.stderr)
        return 1

    for check in reset_checks:
        print(check.line())
    for line in details:
        print(f"  {line}")
    print(f"{'pass' if reset_unknown == 0 else 'FAIL'} reset unknown outputs: {reset_unknown}")
    for check in checks:
        print(check.line())
    failed = sum(not c.passed for c in reset_checks + checks)
    total = len(reset_checks) + len(checks)
    print(f"logic: {failed} of {total} checks failed, {reset_unknown} unknown outputs in the reset test")
    print(f"failures = {failed + reset_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
