"""Write the DC benches' start-up hints from the settled running state of each corner.

    python3 -m apamir.nodeset --out benches/apamir_nodeset.inc \
        --amp-out benches/apamir_nodeset_amp.inc PROCESS:VCM:LISTING ...

Each LISTING is the settle bench's settle.txt (ngspice wrdata with vector
names, one scale): the last row is the amplifier's running state, reached by
transient from shutdown at one corner (PROCESS tt, ss, ff or sf) and one
input common mode VCM. `make nodeset` runs the bench at the four corners and
at common mode 0 and 0.3 V, on the extracted front and on the schematic, and
this script. The first listing of a process and common mode gives every
node's level (the extracted front's: the levels differ at ff_hot, with the
drawn junctions' leakage); a second adds the front's nodes under the
schematic's names.

Each node of the amplifier (names starting xdut.), and the OUT and IREF pins, gets one
`.nodeset` line whose value is picked by the kit's process corner and follows
the input common mode: a + b * vcm, with a and b for each process from its
two listings. A level above half that listing's VDD is written from the
supply, vdd - d, so that it holds at another supply. The process is read from
the kit's corner parameter sg13g2_lv_nmos_ctl (tt 1.208, ss 0.494, ff 1.431,
sf 0.851, fs 1.320); fs takes tt's hints.

The drawn input stage's nodes (xdut.xamp.xfront.*) get a second line under
their extracted names (xdut.xamp.xfront.xdda.s1 is xdut.xamp.xfront.xdda_s1
in the extracted netlist). ngspice warns of a .nodeset on a node that is not
in the circuit when its value is a number, but stops when it is an
expression: these hints are plain numbers, in .if blocks for each process
and each 0.05 V bin of the common mode. --amp-out writes the same hints for the benches that
instantiate apamir_amp as xdut (xdut.xamp.a becomes xdut.a).

Left out: device-internal nodes (names holding '#'), currents, and the
nodes that the bench's sources set. A listing that is not a table of numbers under one
row of names, one with no vdd, no row or no node of the amplifier, a missing
process or common mode, or a node that is in one listing and not in another
stops the script with exit status 1 and nothing is written.

Why (doc/failures.md, items 5 and 18): the kit's PSP models have no voltage
limiting, so Newton diverges unless it starts near the solution, and the
control latch and the timer have more than one DC solution. Hints of one
corner (tt) mislead at another, and hints on the logic nodes alone leave the
input stage's high-impedance nodes to gmin or source stepping. With every
node hinted at its own corner, Newton converges at once.
"""

import argparse
import sys

PROCESSES = ("tt", "ss", "ff", "sf")
# Common modes of the two listings of each process.
VCM_LOW, VCM_HIGH = 0.0, 0.3
# A slope below this (V per V of common mode) is written as none.
SLOPE_MIN = 0.01
# Width of the common-mode bins of the drawn front's hints: S1 follows the common mode at about
# 0.87 V/V, so a bin of 0.05 V leaves it at most 22 mV off.
BIN = 0.05
FRONT = "xdut.xamp.xfront."
PROCESS_PARAM = ".param apamir_proc = {sg13g2_lv_nmos_ctl < 0.7 ? 1 : sg13g2_lv_nmos_ctl < 1.0 ? 3 : sg13g2_lv_nmos_ctl > 1.4 ? 2 : 0}"
HINT_FUNC = ".func apamir_hint(t, s, f, x) = {apamir_proc == 1 ? s : apamir_proc == 2 ? f : apamir_proc == 3 ? x : t}"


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
    if not 0.5 < nodes["vdd"] < 2.0:
        raise ListingError(f"{origin}: vdd = {nodes['vdd']} V is not a supply of this amplifier")
    if not any(name.startswith("xdut.") for name in nodes):
        raise ListingError(f"{origin}: no node of the amplifier (xdut.*)")
    return nodes


def merge(nodes, more, origin="listing"):
    """Add a second view's listing of one process and common mode (the schematic's beside the
    extracted front's): the first keeps every node the two share; the second adds the front's
    nodes under its names. Outside the front the two must hold the same nodes."""
    if nodes:
        outside = {n for n in amp_nodes(nodes) if not n.startswith(FRONT)}
        if outside != {n for n in amp_nodes(more) if not n.startswith(FRONT)}:
            raise ListingError(f"{origin}: its nodes outside the front differ from the first listing's")
    for name, value in more.items():
        nodes.setdefault(name, value)
    return nodes


# The pins whose level the amplifier sets, not the bench: IREF is the bias diode's gate, every
# tail's gate, and is worth a hint as much as any node inside (doc/failures.md, item 21).
PINS = ("out", "iref")


def amp_nodes(nodes):
    return sorted(name for name in nodes if name.startswith("xdut.") or name in PINS)


def term(value, vdd):
    """A level as written in a hint: from VSS, or from the supply above half of it."""
    if value > vdd / 2:
        return f"vdd-{vdd - value:.6f}"
    return f"{value:.6f}"


def front_names(name):
    """The node's schematic name and, below the front's own nets, its extracted one (x1.n becomes
    x1_n). A device's inner node (a cap_cmim's, named by a number) has no extracted twin."""
    inner = name[len(FRONT):]
    if "." not in inner or inner.rsplit(".", 1)[1].isdigit():
        return [name]
    return [name, FRONT + inner.replace(".", "_")]


def bins():
    """(lower bound, upper bound, centre) of the common-mode bins of the front's hints."""
    centres = [VCM_LOW + k * BIN for k in range(round((VCM_HIGH - VCM_LOW) / BIN) + 1)]
    edges = [None] + [(a + b) / 2 for a, b in zip(centres, centres[1:])] + [None]
    return list(zip(edges, edges[1:], centres))


def hint_lines(listings):
    """The .nodeset lines from {(process, vcm): nodes}."""
    for process in PROCESSES:
        for vcm in (VCM_LOW, VCM_HIGH):
            if (process, vcm) not in listings:
                raise ListingError(f"no listing for process {process} at common mode {vcm:g} V")
    reference = amp_nodes(listings[("tt", VCM_LOW)])
    for key, nodes in listings.items():
        if amp_nodes(nodes) != reference:
            missing = sorted(set(reference) ^ set(amp_nodes(nodes)))
            raise ListingError(f"the listings of {key[0]} at {key[1]:g} V differ from tt's in their nodes: {missing[:3]}")

    def level_slope(name, process):
        low, high = listings[(process, VCM_LOW)], listings[(process, VCM_HIGH)]
        slope = (high[name] - low[name]) / (VCM_HIGH - VCM_LOW)
        return low[name], (slope if abs(slope) >= SLOPE_MIN else 0.0), low["vdd"]

    lines = [PROCESS_PARAM, HINT_FUNC]
    for name in reference:
        if name.startswith(FRONT):
            continue
        levels, slopes = [], []
        for process in PROCESSES:
            level, slope, vdd = level_slope(name, process)
            levels.append(term(level, vdd))
            slopes.append(slope)
        expression = f"apamir_hint({', '.join(levels)})"
        if any(slopes):
            expression += f" + apamir_hint({', '.join(f'{s:.4f}' for s in slopes)})*vcm"
        lines.append(f".nodeset v({name})={{{expression}}}")

    # The drawn front's nodes have other names in its extracted netlist, and ngspice stops on a
    # .nodeset with an expression on a node that is not in the circuit (it only warns for a plain
    # number): plain numbers, in blocks that .if picks by process and common mode.
    front = [name for name in reference if name.startswith(FRONT)]
    for index, process in enumerate(PROCESSES):
        found = {name: level_slope(name, process) for name in front}
        flat = [n for n in front if found[n][1] == 0.0]
        moving = [n for n in front if found[n][1] != 0.0]
        lines.append(f".if (apamir_proc == {index})")
        for name in flat:
            lines += [f".nodeset v({each})={found[name][0]:.6f}" for each in front_names(name)]
        lines.append(".endif")
        for lower, upper, centre in bins():
            condition = [f"apamir_proc == {index}"]
            if lower is not None:
                condition.append(f"vcm >= {lower:g}")
            if upper is not None:
                condition.append(f"vcm < {upper:g}")
            lines.append(f".if ({' && '.join(condition)})")
            for name in moving:
                level, slope, _ = found[name]
                lines += [f".nodeset v({each})={level + slope * centre:.6f}" for each in front_names(name)]
            lines.append(".endif")
    return lines


def for_amp(lines):
    """The same hints for a bench whose DUT is apamir_amp itself (xdut.xamp.n becomes xdut.n)."""
    return [line.replace("v(xdut.xamp.", "v(xdut.") for line in lines]


HEADER = """\
* Generated by `python3 -m apamir.nodeset` (make nodeset) from the settle bench's running state at
* each corner and at common mode 0 and 0.3 V (the extracted front's levels, with the schematic's
* names of the front's nodes added{amp}): do not edit. Start-up hints for the
* DC benches, on every node of the amplifier, picked by the kit's process corner and following
* {{vcm}}; levels above VDD/2 are given from the supply. The drawn front's nodes appear twice, under
* their schematic and their extracted names, as numbers in .if blocks by process and common mode."""


def parse_spec(spec):
    parts = spec.split(":", 2)
    if len(parts) != 3 or parts[0] not in PROCESSES:
        raise ListingError(f"{spec!r} is not PROCESS:VCM:LISTING with PROCESS one of {', '.join(PROCESSES)}")
    try:
        vcm = float(parts[1])
    except ValueError:
        raise ListingError(f"{spec!r}: common mode {parts[1]!r} is not a number") from None
    if vcm not in (VCM_LOW, VCM_HIGH):
        raise ListingError(f"{spec!r}: common mode {vcm:g} V, where {VCM_LOW:g} and {VCM_HIGH:g} V are read")
    return parts[0], vcm, parts[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m apamir.nodeset")
    parser.add_argument("--out", required=True)
    parser.add_argument("--amp-out", required=True)
    parser.add_argument("listings", nargs="+", metavar="PROCESS:VCM:LISTING")
    args = parser.parse_args(argv)
    try:
        listings = {}
        for spec in args.listings:
            process, vcm, path = parse_spec(spec)
            with open(path, encoding="ascii") as handle:
                merge(listings.setdefault((process, vcm), {}), read_listing(handle.read(), path), path)
        lines = hint_lines(listings)
    except (OSError, UnicodeDecodeError, ListingError) as error:
        print(f"apamir.nodeset: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="ascii") as handle:
        handle.write(HEADER.format(amp="") + "\n" + "\n".join(lines) + "\n")
    with open(args.amp_out, "w", encoding="ascii") as handle:
        handle.write(HEADER.format(amp="; for a bench whose DUT is apamir_amp") + "\n"
                     + "\n".join(for_amp(lines)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
