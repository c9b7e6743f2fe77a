"""Each block's share of the output noise from the noise_parts bench's per-generator densities."""

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from apamir import extracted, netlist

FRONT_PREFIX = "xdut.xamp.xfront."

# GROUPS
# Schematic paths below xdut.xamp, first match wins
GROUPS = [
    ("pair1", r"xfront\.xdda\.xm1"),
    ("pair2", r"xfront\.xdda\.xm2"),
    ("tails", r"xfront\.xdda\.xt"),
    ("fold", r"xfront\.xload\.xf"),
    ("stacks", r"xfront\.xload\.xm5"),
    ("uppers", r"xfront\.xload\.xm6"),
    ("regulator", r"xfront\.xload\.xr"),
    ("divider", r"xdiv\."),
    ("output", r"xout\."),
    ("bias", r"xbias\."),
    ("switches", r"xtg\w\."),
    ("control", r"xctrl\."),
]
OTHER = "other"

# PSP103 and r3_cmc generator names, as ngspice prints them after the device
FLICKER = re.compile(r"flicker|1/f|1overf", re.I)
THERMAL = re.compile(r"^(idid|ididedge|igig)$|thermal|^r(gate|drain|source|bulk|well|juns|jund)$", re.I)
SUM_TOLERANCE = 0.01


class PartsError(ValueError):
    pass


def read_values(path):
    """{name: density} from ngspice's `print all` of the noise plot; PSP names two generators
    flicker, and those add in power."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PartsError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, number = line.rsplit(" = ", 1)
        try:
            value = float(number)
        except ValueError:
            raise PartsError(f"{path}: unreadable number in {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise PartsError(f"{path}: {name.strip()} = {number.strip()} is no noise density")
        name = name.strip().lower()
        values[name] = math.hypot(values[name], value) if name in values else value
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in values:
            raise PartsError(f"{path}: no {needed}")
    if values["onoise_spectrum"] <= 0 or values["inoise_spectrum"] <= 0:
        raise PartsError(f"{path}: zero total noise")
    return values


def generators(values):
    """[(device, generator)] for every generator density: a device is a name that other names
    extend by '_' and a generator; a name that none extends is a generator of its own."""
    names = [n[len("onoise_"):] for n in values if n.startswith("onoise_") and n != "onoise_spectrum"]
    devices = {n for n in names if any(o.startswith(n + "_") for o in names)}
    found = []
    for name in names:
        if name in devices:
            continue
        device = max((d for d in devices if name.startswith(d + "_")), key=len, default=None)
        found.append((name, "") if device is None else (device, name[len(device) + 1:]))
    return found


def kind(generator):
    if FLICKER.search(generator):
        return "flicker"
    if not generator or THERMAL.search(generator):
        return "thermal"
    return "shot"


def front_names(run_netlist, schematic=None, top=extracted.FRONT):
    """{drawn unit (x12): schematic device (xload.xm5a1.xn3)} of the drawn front in the run's
    netlist, or {} where the front is its schematic."""
    schematic = schematic or os.path.join(extracted.ROOT, "ip", top + ".spice")
    _, drawn = netlist.flatten(netlist.read_subcircuits(run_netlist), top, capacitors=True)
    if not all(len(device.path) == 1 for device in drawn):
        return {}
    _, devices = netlist.flatten(netlist.read_subcircuits(schematic), top)
    renamed = extracted.unlabelled_nets(devices, drawn)
    for device in drawn:
        device.nets = [renamed.get(n.lower(), n) for n in device.nets]
    names = {}
    for device, units in extracted.device_map(devices, drawn).items():
        for unit in units:
            names[unit] = device
    return names


def group(device, front):
    """The group of a device named as in the noise plot (n.xdut.xamp.xfront.x12.nsg13_lv_nmos)."""
    path = device.split(".", 1)[1] if re.match(r"[a-z]\.", device) else device
    if not path.startswith("xdut.xamp."):
        return "bench"
    if path.startswith(FRONT_PREFIX):
        unit = path[len(FRONT_PREFIX):].split(".")[0]
        if unit in front:
            path = FRONT_PREFIX + front[unit]
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return OTHER


def shares(values, front):
    """{group: {kind: share of the output noise power, in %}}, which must add up to 100 %."""
    total = values["onoise_spectrum"] ** 2
    table = defaultdict(lambda: defaultdict(float))
    for device, generator in generators(values):
        name = "onoise_" + device + ("_" + generator if generator else "")
        table[group(device, front)][kind(generator)] += 100 * values[name] ** 2 / total
    checked = sum(sum(kinds.values()) for kinds in table.values())
    if abs(checked - 100) > 100 * SUM_TOLERANCE:
        raise PartsError(f"the generators add to {checked:.2f} % of the output noise power")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m apamir.noise_parts",
                                     description="Print each block's share of the output noise power at the noise "
                                                 "bench's frequency, from noise_parts.txt and the run's netlist.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PartsError("no run folder: set SIGNOFF_DIR or give --dir")
        values = read_values(Path(folder) / "noise_parts.txt")
        table = shares(values, front_names(str(Path(folder) / "cells.spice")))
    except (PartsError, netlist.NetlistError, extracted.RunError) as error:
        print(f"apamir.noise_parts: {error}", file=sys.stderr)
        return 1
    print(f"en_nv = {1e9 * values['inoise_spectrum']:.5g}")
    for name in [g for g, _ in GROUPS] + [OTHER, "bench"]:
        kinds = table.get(name, {})
        print(f"{name}_pct = {sum(kinds.values()):.4g}")
    for kind_name in ("thermal", "flicker", "shot"):
        print(f"{kind_name}_pct = {sum(k.get(kind_name, 0) for k in table.values()):.4g}")
    for name in sorted(table, key=lambda g: -sum(table[g].values())):
        kinds = table[name]
        print(f"# {name}: {sum(kinds.values()):.2f} % ({kinds.get('thermal', 0):.2f} thermal, "
              f"{kinds.get('flicker', 0):.2f} flicker, {kinds.get('shot', 0):.2f} shot)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
