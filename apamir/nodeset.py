"""Write the DC benches' start-up hints from the settle bench's listings at every corner and crossing."""

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy

# The kit's process parameter sg13g2_lv_nmos_ctl: tt 1.208, ss 0.494, ff 1.431, sf 0.851, fs 1.320.
# Each process takes the values below its upper bound, in this order.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PROCESS_BOUNDS = (("ss", 0.7), ("sf", 1.0), ("tt", 1.26), ("fs", 1.375), ("ff", None))
# The temperature of each process at the four corners (fs is at crossings only)
DEFAULT_TEMPS = {"tt": 27, "ss": -20, "ff": 85, "sf": 85, "fs": 27}

# Common modes of the two listings of each point
VCM_LOW, VCM_HIGH = 0.0, 0.3
# A node whose level moves less than this (V per V of common mode) at every point of a process
# gets no common-mode term there: at most 3 mV over the range.
SLOPE_MIN = 0.01
# A fit that misses a listed level by more than this fails: the hints must hold exactly there
MISFIT = 0.005

# The fit's variables, each scaled to about 1 over the corners: temperature, supply and the
# kit's rhigh sheet resistance (which the res corners move)
VARIABLES = (("hint_t", "apamir_temp", 27, 100), ("hint_v", "vdd", 1.2, 0.12), ("hint_r", "rsh_rhigh", 1360, 340))
# Terms in the order they are taken, each only while it separates the listed points further
MONOMIALS = [combination for size in range(len(VARIABLES) + 1)
             for combination in itertools.combinations(range(len(VARIABLES)), size)]

FRONT = "xdut.xamp.xfront."
# The pins whose level the amplifier sets, not the bench: IREF is the bias diode's gate and every
# tail's gate, and is worth a hint as much as any node inside (doc/failures.md, item 21).
PINS = ("out", "iref")
RUNNING, SHUTDOWN, UNPOWERED = "running", "shutdown", "unpowered"
STATES = (RUNNING, SHUTDOWN, UNPOWERED)
VIEWS = ("extracted", "schematic")

# TEST MODES
# The nodes that each test pin sets, with their level in that mode: a rail, or the level of
# another listed node. TM_OFS reaches the switch controls with EN low as well, TM_ITAIL only
# through ON (running).
OFFSET_MODE = {
    "xdut.xamp.non": "low", "xdut.xamp.nonb": "high", "xdut.xamp.ton": "high", "xdut.xamp.tonb": "low",
    "xdut.xamp.xctrl.tm_ofsd1": "high", "xdut.xamp.xctrl.tm_ofsd": "high",
    "xdut.xamp.xctrl.xdly1.net1": "low", "xdut.xamp.xctrl.xdly1.net2": "high", "xdut.xamp.xctrl.xdly1.net3": "low",
    "xdut.xamp.xctrl.xdly2.net1": "low", "xdut.xamp.xctrl.xdly2.net2": "high", "xdut.xamp.xctrl.xdly2.net3": "low",
    "xdut.xamp.xctrl.xtonb.net1": "low", "xdut.xamp.g1p": "inn",
}
TAIL_MODE = {"xdut.xamp.ion": "high", "xdut.xamp.ionb": "low", "xdut.xamp.icopy": "itest"}
MODES = ((OFFSET_MODE, "offset_mode", (RUNNING, SHUTDOWN)), (TAIL_MODE, "tail_mode", (RUNNING,)))


class ListingError(ValueError):
    """A listing, or a set of them, from which no hints can be written."""


def read_listing(text, origin="listing"):
    """{node: volts} from the last row of a wrdata table; currents and internal nodes left out."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise ListingError(f"{origin}: no row of values under the names")
    names, last = rows[0], rows[-1]
    if len(last) != len(names):
        raise ListingError(f"{origin}: the last row has {len(last)} values for {len(names)} names")
    nodes = {}
    for name, text_value in zip(names, last):
        try:
            value = float(text_value)
        except ValueError:
            raise ListingError(f"{origin}: {name} = {text_value!r} is not a number") from None
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if "#" in name or "(" in name or name.startswith("@"):
            continue
        nodes[name] = value
    if "vdd" not in nodes:
        raise ListingError(f"{origin}: no node vdd, so the supply is unknown")
    if not any(name.startswith("xdut.") for name in nodes):
        raise ListingError(f"{origin}: no node of the amplifier (xdut.*)")
    return nodes


CONDITIONS = ("settle_temp", "settle_vdd", "settle_vcm", "settle_nmos_ctl", "settle_rsh_rhigh")


def read_conditions(text, origin="conditions"):
    """(process, temperature, supply, rhigh sheet resistance, common mode) of one settle run."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ListingError(f"{origin}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    missing = [name for name in CONDITIONS if name not in found]
    if missing:
        raise ListingError(f"{origin}: no {', '.join(missing)}")
    if not 0.5 < found["settle_vdd"] < 2.0:
        raise ListingError(f"{origin}: vdd = {found['settle_vdd']} V is not a supply of this amplifier")
    vcm = found["settle_vcm"]
    if min(abs(vcm - VCM_LOW), abs(vcm - VCM_HIGH)) > 1e-9:
        raise ListingError(f"{origin}: common mode {vcm:g} V, where {VCM_LOW:g} and {VCM_HIGH:g} V are read")
    return (process_of(found["settle_nmos_ctl"]), found["settle_temp"], found["settle_vdd"],
            found["settle_rsh_rhigh"], VCM_LOW if abs(vcm - VCM_LOW) < 1e-9 else VCM_HIGH)


def process_of(nmos_ctl):
    for process, bound in PROCESS_BOUNDS:
        if bound is None or nmos_ctl < bound:
            return process
    raise AssertionError("the last bound is open")


def process_param():
    """The .param line that numbers the processes as PROCESSES does, from the kit's parameter."""
    expression = ""
    for process, bound in reversed(PROCESS_BOUNDS):
        index = PROCESSES.index(process)
        expression = str(index) if bound is None else f"sg13g2_lv_nmos_ctl < {bound:g} ? {index} : {expression}"
    return f".param apamir_process = {{{expression}}}"


def check_state(nodes, state, supply, origin):
    """A listing of the running state has ON high and the set window over, of shutdown ON low,
    both at the run's supply; an unpowered one has VDD at 0 V."""
    vdd = nodes["vdd"]
    on, qset = nodes.get("xdut.xamp.on"), nodes.get("xdut.xamp.qset")
    if on is None or qset is None:
        raise ListingError(f"{origin}: no xdut.xamp.on or xdut.xamp.qset, so its state is unknown")
    if state == UNPOWERED:
        if abs(vdd) > 1e-6:
            raise ListingError(f"{origin}: VDD at {vdd:g} V, not 0 V")
        return
    if abs(vdd - supply) > 1e-3:
        raise ListingError(f"{origin}: VDD {vdd:g} V, where the run's supply is {supply:g} V")
    if state == RUNNING and (on < 0.9 * vdd or qset > 0.1 * vdd):
        raise ListingError(f"{origin}: not the running state (ON {on:.3f} V, QSET {qset:.3f} V)")
    if state == SHUTDOWN and on > 0.1 * vdd:
        raise ListingError(f"{origin}: not shutdown (ON {on:.3f} V)")


def amp_nodes(nodes):
    return sorted(name for name in nodes if name.startswith("xdut.") or name in PINS)


def front_names(name):
    """The node's schematic name and, below the front's own nets, its flat one (x1.n becomes
    x1_n). A device's inner node (a cap_cmim's, named by a number) has no flat twin."""
    inner = name[len(FRONT):]
    if not name.startswith(FRONT) or "." not in inner or inner.rsplit(".", 1)[1].isdigit():
        return [name]
    return [name, FRONT + inner.replace(".", "_")]


def merge(extracted, schematic, origin="listing"):
    """One listing of both views: the extracted front's levels, with the schematic's names of the
    front's nodes (and their flat twins) added. Outside the front the two must hold the same nodes."""
    outside = {n for n in amp_nodes(extracted) if not n.startswith(FRONT)}
    if outside != {n for n in amp_nodes(schematic) if not n.startswith(FRONT)}:
        raise ListingError(f"{origin}: its nodes outside the front differ between the views")
    nodes = dict(extracted)
    for name, value in schematic.items():
        for each in front_names(name):
            nodes.setdefault(each, value)
    return nodes


def features(point):
    """The fit's variables at (temperature, supply, rhigh sheet resistance)."""
    return tuple((value - centre) / scale for value, (_, _, centre, scale) in zip(point, VARIABLES))


def terms(points):
    """The monomials that the points of one process can tell apart, as many as they allow."""
    rows = [features(point) for point in points]
    chosen, columns = [], []
    for monomial in MONOMIALS:
        column = [float(numpy.prod([row[k] for k in monomial])) for row in rows]
        trial = numpy.array(columns + [column]).T
        if numpy.linalg.matrix_rank(trial, tol=1e-9) > len(chosen):
            chosen.append(monomial)
            columns.append(column)
    return chosen, numpy.array(columns).T


class Fit:
    """Each node's level, in each state, as terms in temperature, supply and rhigh for each
    process, plus the common mode times such terms; fitted exactly through every listed point."""

    def __init__(self, listings):
        """listings: {(state, process, temperature, supply, rsh, vcm): {node: volts}}."""
        self.listings = listings
        self.points = {}
        for state, process, temp, vdd, rsh, vcm in listings:
            self.points.setdefault((state, process), set()).add((temp, vdd, rsh))
        for state in STATES:
            for process in PROCESSES:
                if (state, process) not in self.points:
                    raise ListingError(f"no {state} listing of process {process}")
                for point in sorted(self.points[(state, process)]):
                    for vcm in (VCM_LOW, VCM_HIGH):
                        if (state, process, *point, vcm) not in listings:
                            raise ListingError(f"no {state} listing of {process} at {point[0]:g} C, "
                                               f"{point[1]:g} V, rhigh {point[2]:g} at common mode {vcm:g} V")
        self.nodes = amp_nodes(next(iter(listings.values())))
        levels = {level for rules, _, _ in MODES for level in rules.values()} - {"high", "low"}
        named = {name for rules, _, _ in MODES for name in rules} | levels
        for key, nodes in listings.items():
            if amp_nodes(nodes) != self.nodes:
                odd = sorted(set(self.nodes) ^ set(amp_nodes(nodes)))
                raise ListingError(f"the {key[0]} listing of {key[1]} at {key[2]:g} C, {key[3]:g} V, "
                                   f"common mode {key[5]:g} V has other nodes than the first: {odd[:3]}")
            if named - set(nodes):
                raise ListingError(f"the test-mode hints name {sorted(named - set(nodes))[0]}, which the {key[0]} "
                                   f"listing of {key[1]} at {key[2]:g} C lacks")
        self.terms = {key: terms(sorted(points)) for key, points in self.points.items()}
        self.fits = {}
        for state in STATES:
            for process in PROCESSES:
                for node in self.nodes + sorted(levels):
                    self.fits[(state, process, node)] = self.fitted(state, process, node)

    def level(self, state, process, node):
        return self.fits[(state, process, node)]

    def fitted(self, state, process, node):
        """(supply form, [(coefficient, monomial)], [(slope coefficient, monomial)]) of one node;
        the supply form gives VDD minus the terms."""
        points = sorted(self.points[(state, process)])
        chosen, matrix = self.terms[(state, process)]
        low = numpy.array([self.listings[(state, process, *p, VCM_LOW)][node] for p in points])
        high = numpy.array([self.listings[(state, process, *p, VCM_HIGH)][node] for p in points])
        vdd = numpy.array([p[1] for p in points])
        supply = state != UNPOWERED and bool(numpy.mean(low > vdd / 2) > 0.5)
        if supply:
            low, high = vdd - low, vdd - high
        slope = (high - low) / (VCM_HIGH - VCM_LOW)
        if numpy.all(numpy.abs(slope) < SLOPE_MIN):
            slope = numpy.zeros_like(slope)
        fitted = []
        # a slope's miss counts over the whole common-mode range
        for values, scale in ((low, 1.0), (slope, VCM_HIGH - VCM_LOW)):
            coefficients = numpy.linalg.lstsq(matrix, values, rcond=None)[0]
            miss = numpy.abs(matrix @ coefficients - values) * scale
            if numpy.max(miss) > MISFIT:
                worst = points[int(numpy.argmax(miss))]
                raise ListingError(f"{node}, {state}, {process}: the fit misses the point at {worst[0]:g} C, "
                                   f"{worst[1]:g} V by {1000 * numpy.max(miss):.1f} mV")
            fitted.append([(float(c), m) for c, m in zip(coefficients, chosen)])
        return supply, fitted[0], fitted[1]

    def value(self, state, node, process, temp, vdd, rsh, vcm):
        """The hint's value at a point, as the written expression gives it."""
        supply, level, slope = self.level(state, process, node)
        variables = features((temp, vdd, rsh))

        def total(terms_):
            return sum(c * numpy.prod([variables[k] for k in m]) for c, m in terms_)

        found = total(level) + vcm * total(slope)
        return vdd - found if supply else found


def polynomial(terms_):
    """A sum of terms as written in a hint, zero terms left out."""
    text = ""
    for coefficient, monomial in terms_:
        rounded = round(coefficient, 6)
        if rounded == 0:
            continue
        factor = "".join(f"*{VARIABLES[k][0]}" for k in monomial)
        text += f"{rounded:+.6f}{factor}"
    return text.lstrip("+") or "0"


def expression(fit, state, node):
    """The hint of one node in one state: picked by process, in temperature, supply, rhigh and
    the common mode."""
    picks = []
    for process in PROCESSES:
        supply, level, slope = fit.level(state, process, node)
        text = polynomial(level)
        if any(round(c, 6) for c, _ in slope):
            text = f"apamir_vcm*({polynomial(slope)})" if text == "0" else f"{text}+apamir_vcm*({polynomial(slope)})"
        picks.append(("vdd" if text == "0" else f"vdd-({text})") if supply else text)
    if len(set(picks)) == 1:
        return picks[0]
    return f"apamir_pick({', '.join(picks)})"


def with_modes(fit, state, node, text):
    """The hint with the test modes' levels of the nodes that a test pin sets, chosen by 0 or 1
    times each: offset_mode and tail_mode are the shared sources' parameters."""
    for rules, param, states in MODES:
        if node in rules and state in states:
            level = {"high": "vdd", "low": "0"}.get(rules[node]) or expression(fit, state, rules[node])
            text = f"{param}*({level})+(1-{param})*({text})"
    return text


def hint_lines(fit):
    """The hint file's lines from a Fit."""
    lines = [
        "* PROCESS, TEMPERATURE AND STATE",
        process_param(),
        ".func apamir_pick(" + ", ".join(f"p_{p}" for p in PROCESSES) + ") = {"
        + " : ".join(f"apamir_process == {i} ? p_{p}" for i, p in enumerate(PROCESSES[1:], 1)) + f" : p_{PROCESSES[0]}}}",
        ".param apamir_temp = {" + " : ".join(f"apamir_process == {PROCESSES.index(p)} ? {DEFAULT_TEMPS[p]}"
                                              for p in PROCESSES[1:]) + f" : {DEFAULT_TEMPS[PROCESSES[0]]}}}",
        ".param " + " ".join(f"{name} = {{({param} - {centre:g})/{scale:g}}}" for name, param, centre, scale in VARIABLES),
        "* The input common mode of the shared sources, apart so that a deck can sweep from another",
        ".param apamir_vcm = {vcm}",
        "* EN's DC level picks the running state or shutdown, the state of an .op with EN high and of",
        "* a transient's first point with EN low; a transient that starts at VDD 0 V (a power-up) takes",
        "* that state's levels.",
        ".param apamir_running = {en_dc > 0.5} apamir_powered = {supply_start > 0.5*vdd}",
        "",
        "* THE TEMPERATURE OF A CROSSING",
        "* The four corners' temperatures follow from their processes. Anywhere else (a crossing, a row",
        "* at another temperature) the deck reads the temperature that signoff gave with .temp, before",
        "* any analysis, and alterparam and reset read the deck again with the hints at that",
        "* temperature (the run's mismatch sample stays). That serves every corner, crossing and row",
        "* with no parameter of its own to keep in step with its temp.",
        ".csparam apamir_hint_temp = {apamir_temp}",
        ".control",
        "if $?temp",
        "  if abs($temp - apamir_hint_temp) > 0.01",
        "    alterparam apamir_temp = $temp",
        "    reset",
        "  end",
        "end",
        ".endc",
        "",
        "* HINTS",
    ]
    for node in fit.nodes:
        running, shutdown, unpowered = (with_modes(fit, state, node, expression(fit, state, node)) for state in STATES)
        lines.append(f".nodeset v({node})={{apamir_running*({running})+(1-apamir_running)*"
                     f"(apamir_powered*({shutdown})+(1-apamir_powered)*({unpowered}))}}")
    lines += [
        "",
        "* THE FRONT'S NODES IN BOTH VIEWS",
        "* ngspice stops on a .nodeset with an expression on a node that is not in the circuit (it only",
        "* warns for a plain number), and the extracted front and the schematic name its nodes apart. A",
        "* 1e15 ohm resistor to VSS makes every such name a node, far below the 1 pS of rshunt.",
    ]
    front = [node for node in fit.nodes if node.startswith(FRONT)]
    lines += [f"rhint{index} {node} 0 1e15" for index, node in enumerate(front, 1)]
    return lines


def for_amp(lines):
    """The same hints for a bench whose DUT is apamir_amp itself (xdut.xamp.n becomes xdut.n)."""
    return [line.replace("xdut.xamp.", "xdut.") for line in lines]


# The bias block's ports as apamir_amp names their nets, less those that the control drives
BIAS = "xdut.xamp.xbias."
BIAS_PORTS = ("iref", "xdut.xamp.qp", "xdut.xamp.qn", "xdut.xamp.tdone", "xdut.xamp.tempty")


def for_bias(lines):
    """The running state's hints of the bias block alone, for a bench that instantiates apamir_bias
    as xbias on the nets of apamir_amp's names (xdut.xamp.xbias.n becomes xbias.n) and drives the
    control's nets itself."""
    kept = []
    for line in lines:
        match = re.match(r"\.nodeset v\(([^)]*)\)", line)
        if line.startswith(".param apamir_running"):
            line = ".param apamir_running = 1 apamir_powered = 1"
        elif line.startswith(".param apamir_vcm"):
            # a bench of the bias block alone has no input common mode: the levels at 0 V
            line = ".param apamir_vcm = 0"
        elif line.startswith("rhint") or match and not (match.group(1).startswith(BIAS) or match.group(1) in BIAS_PORTS):
            continue
        kept.append(line.replace("xdut.xamp.", ""))
    return kept


HEADER = """\
* Generated by `python3 -m apamir.nodeset` (make nodeset) from the settle bench's listings at every
* corner and crossing, at common mode 0 and 0.3 V, on the extracted front and on the schematic{amp}:
* do not edit. Start-up hints for the DC benches and for the first point of every transient that
* starts in shutdown, on every node of the amplifier, as exact fits through the listed levels in
* temperature, supply and rhigh sheet resistance for each process, following {{vcm}} and the test
* modes. Levels above VDD/2 are given from the supply.
"""


def front_nets(cells_text, origin="cells.spice"):
    """Every node path below the front (xdut.xamp.xfront.), from the apamir_front of a run's cells.spice
    and the subcircuits it holds. A kit device's inner nodes are kept by its instance's path."""
    subckts, current = {}, None
    for line in cells_text.replace("\n+", " ").splitlines():
        tokens = line.lower().split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            current = subckts.setdefault(tokens[1], {"ports": [t for t in tokens[2:] if "=" not in t], "cards": []})
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and not tokens[0].startswith("."):
            current["cards"].append(tokens)
    if "apamir_front" not in subckts:
        raise ListingError(f"{origin}: no subcircuit apamir_front")
    nets, devices = set(), set()

    def walk(name, prefix):
        body = subckts[name]
        for card in body["cards"]:
            args = [t for t in card[1:] if "=" not in t]
            if card[0].startswith("x"):
                pins, model = args[:-1], args[-1]
                if model in subckts:
                    walk(model, f"{prefix}{card[0]}.")
                else:
                    devices.add(f"{prefix}{card[0]}")
            else:
                pins = args[:2]
            nets.update(f"{prefix}{pin}" for pin in pins if pin not in body["ports"] and pin != "0")
    walk("apamir_front", FRONT)
    return nets, devices


def real_nodes(nodes, front):
    """The listing without the front's names that the run's own front (front_nets) lacks: the nodes that
    the hints' 1e15 ohm resistors made for the other view, or for a front drawn before."""
    nets, devices = front
    return {name: value for name, value in nodes.items()
            if not name.startswith(FRONT) or name in nets or name.rsplit(".", 1)[0] in devices}


def read_run(view, folder):
    """The listings of one settle run folder, keyed as Fit takes them: the last row of each."""
    folder = Path(folder)
    try:
        conditions = read_conditions((folder / "conditions.txt").read_text(encoding="ascii"), folder / "conditions.txt")
        front = front_nets((folder / "cells.spice").read_text(encoding="ascii"), folder / "cells.spice")
        found = {}
        for state, name in ((RUNNING, "settle.txt"), (SHUTDOWN, "shutdown.txt"), (UNPOWERED, "unpowered.txt")):
            path = folder / name
            nodes = real_nodes(read_listing(path.read_text(encoding="ascii"), path), front)
            check_state(nodes, state, conditions[2], path)
            found[state] = nodes
    except (OSError, UnicodeDecodeError) as error:
        raise ListingError(f"{folder}: {error}") from None
    return {(state, *conditions): nodes for state, nodes in found.items()}


def merged_listings(runs):
    """{key: nodes} from [(view, {key: nodes})], both views of each key merged."""
    views = {}
    for view, listings in runs:
        for key, nodes in listings.items():
            if key in views.setdefault(view, {}):
                raise ListingError(f"two {view} runs at {key[1]}, {key[2]:g} C, {key[3]:g} V, common mode {key[5]:g} V")
            views[view][key] = nodes
    extracted, schematic = views.get("extracted", {}), views.get("schematic", {})
    if set(extracted) != set(schematic):
        odd = sorted(set(extracted) ^ set(schematic))[0]
        raise ListingError(f"the {odd[0]} listing of {odd[1]} at {odd[2]:g} C, {odd[3]:g} V, common mode "
                           f"{odd[5]:g} V is in one view only")
    return {key: merge(extracted[key], schematic[key], f"{key[1]} at {key[2]:g} C") for key in extracted}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.nodeset",
        description="Write the DC benches' start-up hints from settle run folders (settle.txt, shutdown.txt and "
                    "conditions.txt of benches/settle.sp), one at each corner, crossing and common mode (0 and 0.3 V) "
                    "in each view. Every node of the amplifier, and the OUT and IREF pins, get one .nodeset line, "
                    "exact at every listed point. A missing or garbled listing, a listing outside its state, a "
                    "point without both common modes or views, or a node in one listing and not another stops "
                    "the script with exit status 1, and nothing is written.")
    parser.add_argument("--out", required=True, help="the hints for benches on apamir")
    parser.add_argument("--amp-out", required=True, help="the same for benches on apamir_amp")
    parser.add_argument("--bias-out", required=True, help="the bias block's, for benches on apamir_bias alone")
    parser.add_argument("runs", nargs="+", metavar="VIEW:FOLDER", help="VIEW is extracted or schematic")
    args = parser.parse_args(argv)
    try:
        runs = []
        for spec in args.runs:
            view, _, folder = spec.partition(":")
            if view not in VIEWS or not folder:
                raise ListingError(f"{spec!r} is not VIEW:FOLDER with VIEW one of {', '.join(VIEWS)}")
            runs.append((view, read_run(view, folder)))
        lines = hint_lines(Fit(merged_listings(runs)))
    except ListingError as error:
        print(f"apamir.nodeset: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="ascii") as handle:
        handle.write(HEADER.format(amp="") + "\n".join(lines) + "\n")
    with open(args.amp_out, "w", encoding="ascii") as handle:
        handle.write(HEADER.format(amp=", for a bench whose DUT is apamir_amp") + "\n".join(for_amp(lines)) + "\n")
    with open(args.bias_out, "w", encoding="ascii") as handle:
        handle.write(HEADER.format(amp=", the bias block's alone in its running state") + "\n".join(for_bias(lines)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
