"""Benches that name the front's devices, run on the netlist that signoff simulates."""

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict

from apamir import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FRONT = "apamir_front"
PREFIX = "xdut.xamp.xfront."
_REFERENCE = re.compile(r"@n\.xdut\.xamp\.xfront\.((?:x\w+\.)*x\w+)\.(nsg13_lv_[np]mos)\[(\w+)\]", re.I)
_NODE = re.compile(r"\bv\(xdut\.xamp\.xfront\.([\w.]+)\)", re.I)
_NAME = re.compile(r"(?<![.\w])((?:xdda|xload)\.x\w+)\b", re.I)
CURRENTS = {"ids", "id", "idb", "ids0"}


class RunError(RuntimeError):
    pass


def key(device):
    """What finds a schematic device among the drawn ones: model, L, gate, body, source and drain.

    The extraction renumbers the devices and may draw one as several units, but its nets keep the
    schematic's names, once unlabelled_nets has named those the match left unnamed."""
    nets = [n.lower() for n in device.nets]
    return (device.model, round(device.length, 4), nets[1], nets[3], frozenset((nets[0], nets[2])))


def unlabelled_nets(schematic_devices, run_devices):
    """{extracted net: schematic net} for the nets that the extraction could not name.

    Where the drawing has interchangeable parts (the tails' four strings), the match cannot tell
    which string's midpoint is which and leaves Magic's names (net_...). Such a net is named
    after a schematic net that the extraction lacks, through a device that has it as its one
    unknown net: the schematic devices and the drawn ones with that device's model, L and other
    nets are paired in sorted order, the smallest such group first, one group a round.
    Interchangeable parts are alike, so any such pairing is a valid one, and naming the net (not
    the device) keeps both devices of a string together.
    """
    def nets_of(devices):
        return {n.lower() for d in devices if d.model != "cap_cmim" for n in d.nets}

    schematic_nets, run_nets = nets_of(schematic_devices), nets_of(run_devices)
    renamed = {}
    while True:
        known = schematic_nets - run_nets - set(renamed.values())
        unknown = run_nets - schematic_nets - set(renamed)
        groups = defaultdict(lambda: (set(), set()))
        for device in schematic_devices:
            nets = [n.lower() for n in device.nets]
            hidden = [n for n in nets if n in known]
            if device.model == "cap_cmim" or len(set(hidden)) != 1:
                continue
            shape = (device.model, round(device.length, 4), tuple("?" if n in known else n for n in nets))
            groups[shape][0].add(hidden[0])
        for device in run_devices:
            nets = [renamed.get(n.lower(), n.lower()) for n in device.nets]
            hidden = [n for n in nets if n in unknown]
            if device.model == "cap_cmim" or len(set(hidden)) != 1:
                continue
            for order in (nets, [nets[2], nets[1], nets[0], nets[3]]):
                shape = (device.model, round(device.length, 4), tuple("?" if n in unknown else n for n in order))
                if shape in groups:
                    groups[shape][1].add(hidden[0])
        # the smallest group first: a device whose other nets single its part out (a string's
        # upper unit, on its own tail node) names the net before a shape that all parts share
        for shape, (names, found) in sorted(groups.items(), key=lambda item: (len(item[1][0]), item[0])):
            names, found = sorted(names - set(renamed.values())), sorted(found - set(renamed))
            if names and len(names) == len(found):
                renamed.update(zip(found, names))
                break
        else:
            return renamed


def rename_nets(text, renamed):
    """The netlist's text with each unlabelled net under its schematic name."""
    if not renamed:
        return text
    pattern = re.compile(r"(?<![\w.])(" + "|".join(re.escape(n) for n in sorted(renamed, key=len, reverse=True))
                         + r")(?![\w.])", re.I)
    return pattern.sub(lambda m: renamed[m.group(1).lower()], text)


def device_map(schematic_devices, run_devices):
    """{schematic path (xdda.xm1a): [run paths]} for the MOS devices of the front, each schematic
    device matched with its whole width."""
    found = defaultdict(list)
    for device in run_devices:
        if device.model != "cap_cmim":
            found[key(device)].append(device)
    widths = defaultdict(float)
    for device in schematic_devices:
        if device.model != "cap_cmim":
            widths[key(device)] += device.width
    mapping = {}
    for device in schematic_devices:
        if device.model == "cap_cmim":
            continue
        matched = found.get(key(device), [])
        drawn = sum(d.width for d in matched)
        if abs(drawn - widths[key(device)]) > 0.01 * widths[key(device)]:
            raise RunError(f"{'.'.join(device.path)}: {drawn:g} um of W matched by its nets, "
                           f"{widths[key(device)]:g} um in the schematic")
        mapping[".".join(device.path).lower()] = [".".join(d.path).lower() for d in matched]
    return mapping


def orient(text, schematic_devices, top=FRONT):
    """The run's netlist with each MOS of the flat front turned to its schematic's drain and source.

    The extraction names drain and source as it finds them; a unit drawn the other way round
    is the same device, but reads a negative VDS (sdint -1), so its drain and source nodes, areas
    and perimeters are exchanged back. Returns the text and the count of units turned."""
    drains = {}
    for device in schematic_devices:
        if device.model != "cap_cmim":
            drains.setdefault(key(device), device.nets[0].lower())
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    out, inside, turned = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == top.lower()
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX" and len(words) > 5 and words[5].lower() in ("sg13_lv_pmos", "sg13_lv_nmos"):
            device = netlist.Device([words[0]], words[5].lower(), words[1:5],
                                    dict(w.lower().split("=", 1) for w in words[6:] if "=" in w))
            drain = drains.get(key(device))
            if drain is not None and words[1].lower() != drain and words[3].lower() == drain:
                params = [swap.get(w.split("=")[0].lower(), w.split("=")[0]) + "=" + w.split("=", 1)[1]
                          if "=" in w else w for w in words[6:]]
                line = " ".join([words[0], words[3], words[2], words[1], words[4], words[5]] + params)
                turned += 1
        out.append(line)
    return "\n".join(out) + "\n", turned


def rewrite(text, mapping, flat=True):
    """The deck's device and node names below xdut.xamp.xfront, as the run's netlist names them
    (a node xdda.xt1 of the schematic is xdda_xt1 in a flat, extracted front).

    A name in a list (set pdevs = ( ... )) becomes the names of all the units that match it. An
    operating-point reference becomes the sum over the units for a current (ids), and must match
    exactly one unit for any other quantity."""
    def reference(match):
        name, model, quantity = match.group(1).lower(), match.group(2), match.group(3)
        if name not in mapping:
            raise RunError(f"the deck reads {name}, which is no device of the schematic front")
        units = [f"@n.{PREFIX}{unit}.{model}[{quantity}]" for unit in mapping[name]]
        if len(units) > 1 and quantity.lower() not in CURRENTS:
            raise RunError(f"{name} is drawn as {len(units)} units, and its {quantity} has no sum")
        return units[0] if len(units) == 1 else "(" + " + ".join(units) + ")"

    def name(match):
        found = match.group(1).lower()
        if found not in mapping:
            raise RunError(f"the deck names {found}, which is no device of the schematic front")
        return " ".join(mapping[found])

    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            lines.append(line)
            continue
        line = _REFERENCE.sub(reference, line)
        if flat:
            line = _NODE.sub(lambda m: f"v({PREFIX}{m.group(1).replace('.', '_')})", line)
        if re.match(r"\s*set\s+\w+\s*=\s*\(", line):
            line = _NAME.sub(name, line)
            names = line[line.index("(") + 1:line.rindex(")")].split()
            line = line[:line.index("(") + 1] + " " + " ".join(dict.fromkeys(names)) + " )"
        lines.append(line)
    return "\n".join(lines) + "\n"


def assemble(deck_path, text, header, netlist_path):
    """The deck after the header and the netlist, with absolute includes.

    The deck's own .param lines lose the names the header sets, and the header's .param lines
    come again before .end, so they also win over the defaults of an included file (the shared
    sources' vdd), as signoff's own lines do at the end of a plain deck."""
    with open(header) as handle:
        header_text = handle.read()
    defined = set(re.findall(r"^\s*\.param\s+(\w+)\s*=", header_text, re.M | re.I))
    restated = [line.strip() for line in header_text.splitlines() if re.match(r"\s*\.param\s", line, re.I)]
    folder = os.path.dirname(os.path.abspath(deck_path))
    lines = text.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist_path}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            out.append(f".include {os.path.join(folder, words[1])}")
        elif words and words[0].lower() == ".param":
            kept = [w for w in re.findall(r"(\w+\s*=\s*\S+)", line[len(".param"):])
                    if w.split("=")[0].strip().lower() not in {d.lower() for d in defined}]
            if kept:
                out.append(".param " + " ".join(kept))
        else:
            out.append(line)
    ends = [i for i, line in enumerate(out) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(out)
    out[at:at] = restated
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.extracted", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Run a deck that reads the input stage's devices by name on the netlist that signoff\n"
                    "simulates, as a command bench.",
        epilog="The deck names the devices below xdut.xamp.xfront as in the schematic (xdda.xm1a). They are\n"
               "found on the extracted front by their nets, and the deck is run by ngspice in $SIGNOFF_DIR\n"
               "after $SIGNOFF_HEADER and a copy of $SIGNOFF_NETLIST with each unit turned back to its\n"
               "schematic device's drain and source. ngspice's output goes to stdout for signoff.\n\n"
               "Exit status 1, said on stderr: a missing input, a device that can't be matched, or an\n"
               "ngspice error.")
    parser.add_argument("deck", help="the bench deck, such as benches/headroom.sp")
    deck = parser.parse_args(argv).deck
    try:
        missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(v)]
        if missing:
            raise RunError(f"not run by signoff: {', '.join(missing)} unset")
        header, run_netlist, folder = (os.environ[v] for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        with open(deck) as handle:
            text = handle.read()
        _, schematic = netlist.flatten(netlist.read_subcircuits(os.path.join(ROOT, "ip", FRONT + ".spice")), FRONT)
        _, drawn = netlist.flatten(netlist.read_subcircuits(run_netlist), FRONT, capacitors=True)
        renamed = unlabelled_nets(schematic, drawn)
        for found, name in sorted(renamed.items()):
            print(f"apamir.extracted: net {found} is {name}")
        for device in drawn:
            device.nets = [renamed.get(n.lower(), n) for n in device.nets]
        mapping = device_map(schematic, drawn)
        for name, units in mapping.items():
            print(f"apamir.extracted: {name} is {' '.join(units)}")
        with open(run_netlist) as handle:
            oriented, _ = orient(rename_nets(handle.read(), renamed), schematic)
        oriented_path = os.path.join(folder, "oriented.spice")
        with open(oriented_path, "w") as handle:
            handle.write(oriented)
        run_deck = os.path.join(folder, "deck.sp")
        with open(run_deck, "w") as handle:
            flat = all(len(device.path) == 1 for device in drawn)
            handle.write(assemble(deck, rewrite(text, mapping, flat), header, oriented_path))
        result = subprocess.run(["ngspice", "-b", run_deck], cwd=folder, capture_output=True, text=True)
    except (OSError, netlist.NetlistError, RunError) as error:
        print(f"apamir.extracted: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        print(f"apamir.extracted: ngspice failed: {errors[0] if errors else f'exit {result.returncode}'}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
