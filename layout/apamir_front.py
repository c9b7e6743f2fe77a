import argparse
import fnmatch
import os
import sys
from collections import defaultdict

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.dirname(os.path.abspath(__file__)), ROOT]

import klayout.db as db  # noqa: E402

from apamir import netlist  # noqa: E402
from rules import check_layout  # noqa: E402

TOP = "apamir_front"

# PLACEMENT
# One line a row, bottom to top: the devices by instance path below apamir_dda and apamir_load
# (XM5A1.XN3), and how they are cut. A device is cut into units of `unit` um of width; a series
# stack keeps its segments and is cut into `chain` pieces, and stacks alike in nets and sizes form
# one group. `lines` spreads a row over that many lines, every other one with its groups in
# reverse order. Each pMOS row sits in an n-well on its body net, and rows on one net share their
# wells and the tap strips between them.
ROWS = [
    ("stacks", ["XM5A*", "XM5B*"], {"chain": 2}),
    ("pair2", ["XM2A*", "XM2B*"], {"unit": 12.5, "lines": 4}),
    ("pair1", ["XM1A*", "XM1B*"], {"unit": 12.5, "lines": 4}),
    ("tails", ["XT1[A-D]*", "XT2[A-D]*", "XTC[A-D]*"], {"chain": 1, "lines": 2}),
    ("uppers_n", ["XM6A*", "XM6B*", "XRDA*", "XRNO*"], {"chain": 1}),
    ("sources", ["XFAL*", "XFBL*", "XRTL"], {"unit": 10}),
    ("uppers_p", ["XT1U", "XT2U", "XTCU", "XFAU", "XFBU", "XRTU", "XRA", "XRB"], {"unit": 2}),
]
MIM_DEVICES = ["XCQN", "XCR"]   # placed in this order

# GRID AND RULES
DBU = 0.001
GATE_IN = 0.34          # the MOS PCell's Activ edge to its gate
STRIP_IN = 0.15         # the MOS PCell's Activ edge to its contact strip's centre
SHARED = 0.30           # the segments of a stack overlap by one contact strip
UNIT_GAP = 0.6          # Activ to Activ between separate units
ROW_GAP = 2.4           # band to band; more than NW.b1 (1.8) between wells of different nets
TRACK_PITCH = 0.6       # Metal2 tracks, 0.3 wide
TRACK_WIDTH = 0.3
SPINE_PITCH = 0.7       # Metal3 spines, 0.3 wide
SPINE_WIDTH = 0.3
CHANNEL_MARGIN = 0.5    # device edge to the first track
TAP_HEIGHT = 1.0        # ntap1 must be 1 um across (NBL.a)
TAP_CLEAR = 0.8         # last gate track to the tap strip
WELL_ENCLOSURE = 0.31   # NW.c on P+ Activ
VIA = 0.19
PAD = 0.29              # Metal1 or Metal2 pad around a Via1 or Via2
STACK_PAD = 0.38        # Metal2 to Metal5 landing pads (Mn.d area)
CONT = 0.16
STRIP_M1_MIN = 0.6      # a lone strip's Metal1 is made this tall at least (M1.d, 0.09 um2)
POLY_PAD = 0.30         # poly landing for one gate contact
POLY_PAD_Y = 0.18       # the PCell's endcap; the landing starts above it
GATE_M1_PAD = 0.26
MIM_CLEAR = 4.0         # a MIM's edge to rows, straps and other MIMs
MIM_STRAP = 4.0         # a MIM's top to its TopMetal1 strap
GATE_TOP = POLY_PAD_Y + POLY_PAD / 2 + GATE_M1_PAD / 2     # Activ top to the gate pads' top

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


def um(value):
    return int(round(value / DBU))


# SCHEMATIC
KIND = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "cap_cmim": "cmim"}


def read_schematic(path):
    ports, devices = netlist.flatten(netlist.read_subcircuits(path), TOP)
    for device in devices:
        device.kind = KIND[device.model]
        device.label = ".".join(device.path[1:])
        if int(device.params.get("ng", "1")) != 1 or int(device.params.get("m", "1")) != 1:
            raise ValueError(f"{device.label}: give fingers and copies as separate instances")
    return ports, devices


# GROUPING
class Unit:
    """A run of Activ: strips carry nets, gates sit between strips."""

    def __init__(self, kind, width, length, strips, gates, label):
        self.kind = kind
        self.width = width
        self.length = length
        self.strips = strips
        self.gates = gates
        self.label = label

    @property
    def pitch(self):
        return self.length + 2 * GATE_IN - SHARED

    @property
    def span(self):
        return len(self.gates) * self.pitch + SHARED


def chains(devices, ports, all_devices):
    """Series stacks: devices joined source to drain through nets that nothing else touches."""
    touches = defaultdict(int)
    for device in all_devices:
        for position, net in enumerate(device.nets):
            touches[net] += 1 if position in (0, 2) else 2
    inner = {net for net, count in touches.items() if count == 2 and net not in ports}
    result, left = [], list(devices)
    while left:
        chain = [left.pop(0)]
        grown = True
        while grown:
            grown = False
            for device in list(left):
                ends = {chain[0].nets[0], chain[0].nets[2], chain[-1].nets[0], chain[-1].nets[2]}
                shared = {device.nets[0], device.nets[2]} & ends & inner
                if shared:
                    left.remove(device)
                    chain.append(device)
                    grown = True
        result.append(order_chain(chain, inner))
    return result


def order_chain(chain, inner):
    count = defaultdict(int)
    for device in chain:
        count[device.nets[0]] += 1
        count[device.nets[2]] += 1
    ends = sorted(n for n, c in count.items() if c == 1 or n not in inner)
    start = next(n for n in ends if n not in inner and count[n] == 1)
    nodes, ordered, left = [start], [], list(chain)
    while left:
        device = next(d for d in left if nodes[-1] in (d.nets[0], d.nets[2]))
        left.remove(device)
        ordered.append(device)
        nodes.append(device.nets[2] if device.nets[0] == nodes[-1] else device.nets[0])
    for device in ordered:
        if (device.width, device.length, device.nets[1], device.nets[3], device.kind) != \
                (ordered[0].width, ordered[0].length, ordered[0].nets[1], ordered[0].nets[3], ordered[0].kind):
            raise ValueError(f"stack of {ordered[0].label} mixes sizes, gates or bodies")
    return nodes, ordered


def centroid_order(counts):
    """Symmetric sequence of group indices: each group's centroid at the middle where its count allows."""
    half = [c // 2 for c in counts]
    total = sum(half)
    placed = [0] * len(counts)
    left = []
    for position in range(total):
        need = [(half[g] * (position + 1) / total - placed[g], -g) for g in range(len(counts)) if placed[g] < half[g]]
        group = -max(need)[1]
        placed[group] += 1
        left.append(group)
    middle = [g for g, c in enumerate(counts) if c % 2]
    return left + middle + left[::-1]


def row_units(row, devices, ports, all_devices):
    name, patterns, cut = row
    groups = []
    if "chain" in cut:
        alike = defaultdict(list)
        for nodes, ordered in chains(devices, ports, all_devices):
            pieces = cut["chain"]
            if len(ordered) % pieces:
                raise ValueError(f"row {name}: a stack of {len(ordered)} segments is not cut in {pieces}")
            size = len(ordered) // pieces
            first = ordered[0]
            key = (first.kind, first.width, first.length, len(ordered), first.nets[1], first.nets[3],
                   nodes[0], nodes[-1])
            for piece in range(pieces):
                segs = ordered[piece * size:(piece + 1) * size]
                strips = nodes[piece * size:(piece + 1) * size + 1]
                alike[key].append(Unit(segs[0].kind, segs[0].width, segs[0].length, strips,
                                       [d.nets[1] for d in segs], segs[0].label))
        groups = sorted(alike.values(), key=lambda units: units[0].label)
    else:
        identity = defaultdict(list)
        for device in devices:
            key = (device.kind, device.length, device.nets[1], device.nets[3],
                   tuple(sorted((device.nets[0], device.nets[2]))))
            identity[key].append(device)
        for key, members in sorted(identity.items(), key=lambda item: item[1][0].label):
            drain, source = members[0].nets[0], members[0].nets[2]
            units = []
            for device in members:
                count = device.width / cut["unit"]
                if abs(count - round(count)) > 1e-6:
                    raise ValueError(f"row {name}: {device.label} has W {device.width} um, no multiple of {cut['unit']}")
                units += [Unit(key[0], cut["unit"], key[1], [source, drain], [key[2]], device.label)
                          for _ in range(int(round(count)))]
            groups.append(units)
    lines = cut.get("lines", 1)
    rail = well_net(name, devices)
    result = []
    for line in range(lines):
        parts = []
        for group in groups:
            if len(group) % lines:
                raise ValueError(f"row {name}: {group[0].label} has {len(group)} units, not spread over {lines} lines")
            size = len(group) // lines
            parts.append(group[line * size:(line + 1) * size])
        order = centroid_order([len(part) for part in parts])
        if line % 2:
            order = [len(parts) - 1 - g for g in centroid_order([len(part) for part in parts[::-1]])]
        taken = [0] * len(parts)
        units = []
        for position, group in enumerate(order):
            unit = parts[group][taken[group]]
            taken[group] += 1
            if position >= len(order) / 2:
                unit.strips = unit.strips[::-1]
            units.append(unit)
        dummies = [Unit(u.kind, u.width, u.length, [rail, rail], [rail], "dummy") for u in (units[0], units[-1])]
        result.append([dummies[0]] + units + [dummies[1]])
    return result


def well_net(name, devices):
    bodies = {d.nets[3] for d in devices}
    if len(bodies) != 1:
        raise ValueError(f"row {name}: bodies {sorted(bodies)} in one row")
    return bodies.pop()


# DRAWING
class Drawing:
    def __init__(self):
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
            if cell is None or cell.bbox().empty():
                raise RuntimeError(f"the kit's PCell {name} {params} drew nothing")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                                         um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".text"]).insert(db.Text(text, db.Trans(um(x), um(y))))
        self.square(layer + ".pin", x, y, SPINE_WIDTH)


class Row:
    def __init__(self, name, units):
        self.name = name
        self.units = units
        self.well = units[0].kind == "pmos"
        self.height = max(u.width for u in units)
        self.strips = []   # (x, net, unit)
        self.gates = []    # (x, length, net, unit)
        x = 0.0
        for unit in units:
            for k, net in enumerate(unit.strips):
                self.strips.append((x + STRIP_IN + k * unit.pitch, net, unit))
            for k, net in enumerate(unit.gates):
                self.gates.append((x + GATE_IN + unit.length / 2 + k * unit.pitch, unit.length, net, unit))
            unit.x = x
            x += unit.span + UNIT_GAP
        self.length = x - UNIT_GAP

    def nets(self, which):
        items = self.strips if which == "sd" else self.gates
        return sorted({item[-2] for item in items})


def build(schematic):
    ports, devices = read_schematic(schematic)
    by_label = {d.label: d for d in devices}
    if len(by_label) != len(devices):
        raise ValueError("two devices share an instance path below the sub-blocks")
    used = set()
    rows = []
    for spec in ROWS:
        members = [d for d in devices if any(fnmatch.fnmatchcase(d.label, p) for p in spec[1])]
        if not members:
            raise ValueError(f"row {spec[0]}: no device matches {spec[1]}")
        twice = used & {d.label for d in members}
        if twice:
            raise ValueError(f"row {spec[0]}: {sorted(twice)} already placed")
        used |= {d.label for d in members}
        lines = row_units(spec, members, ports, devices)
        for k, units in enumerate(lines):
            rows.append(Row(spec[0] if len(lines) == 1 else f"{spec[0]}{k + 1}", units))
    mims = [by_label.get(name) for name in MIM_DEVICES]
    for name, mim in zip(MIM_DEVICES, mims):
        if mim is None or mim.kind != "cmim":
            raise ValueError(f"no MIM capacitor {name} in the schematic")
        used.add(mim.label)
    missing = sorted(d.label for d in devices if d.label not in used)
    if missing:
        raise ValueError(f"devices in no row of the placement table: {missing}")

    # nets that leave their channel get a spine
    channels = defaultdict(int)
    for row in rows:
        for which in ("sd", "gate"):
            for net in row.nets(which):
                channels[net] += 1
    rails = {row.units[0].strips[0] for row in rows}
    spine_nets = sorted({n for n, c in channels.items() if c > 1} | set(ports) | rails,
                        key=lambda n: (n not in ports, ports.index(n) if n in ports else 0, n))
    for mim in mims:
        if not set(mim.nets) <= set(spine_nets):
            raise ValueError(f"{mim.label}: a MIM's nets must be ports or reach other rows")

    drawing = Drawing()
    spine_x = {net: -1.5 - SPINE_PITCH * k for k, net in enumerate(reversed(spine_nets))}
    spine_span = {net: [None, None] for net in spine_nets}

    def reach(net, y):
        low, high = spine_span[net]
        spine_span[net] = [y if low is None else min(low, y), y if high is None else max(high, y)]

    def via_stack(x, y, lower, upper):
        """Vias from metal `lower` to metal `upper` (1 = Metal1) at one point, with landing pads."""
        names = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
        for level in range(lower, upper):
            drawing.square(f"Via{level}", x, y, VIA)
            drawing.square(names[level], x, y, PAD if level == 1 else STACK_PAD)
            drawing.square(names[level + 1], x, y, STACK_PAD)

    def track(net, y, xs):
        xs = list(xs)
        if net in spine_x:
            xs.append(spine_x[net])
            via_stack(spine_x[net], y, 2, 3)
            reach(net, y)
        drawing.box("Metal2", min(xs) - PAD / 2, y - TRACK_WIDTH / 2, max(xs) + PAD / 2, y + TRACK_WIDTH / 2)

    y = 0.0
    bands = []
    taps = {}   # strip's y: [length, n-well, net]
    for row in rows:
        rail = row.units[0].strips[0]

        # a row on the same well net as the row below shares that row's upper tap strip and well
        if bands and (bands[-1][0].well, bands[-1][0].units[0].strips[0]) == (row.well, rail):
            y = bands[-1][2] - TAP_HEIGHT
        sd_nets = [n for n in row.nets("sd") if n in spine_x or sum(1 for s in row.strips if s[1] == n) > 1]
        gate_nets = row.nets("gate")
        tap_ys = [y]
        y += TAP_HEIGHT + TAP_CLEAR
        base = y + CHANNEL_MARGIN + len(sd_nets) * TRACK_PITCH
        sd_track = {n: base - CHANNEL_MARGIN - k * TRACK_PITCH for k, n in enumerate(sd_nets)}
        top = base + row.height
        gate_track = {n: top + GATE_TOP + CHANNEL_MARGIN + k * TRACK_PITCH for k, n in enumerate(gate_nets)}
        tap_y = top + GATE_TOP + CHANNEL_MARGIN + len(gate_nets) * TRACK_PITCH + TAP_CLEAR
        tap_ys.append(tap_y)

        # devices
        for unit in row.units:
            for k in range(len(unit.gates)):
                cell = drawing.pcell(unit.kind, w=f"{unit.width:g}u", l=f"{unit.length:g}u", ng="1")
                drawing.place(cell, unit.x + k * unit.pitch, base)

        # one pSD over the row: the PCells' own pieces would leave gaps under pSD.b
        if row.well:
            drawing.box("pSD", -0.18, base - 0.30, row.length + 0.18, top + 0.30)

        # source and drain strips down to their tracks
        for x, net, unit in row.strips:
            if net not in sd_track:
                if unit.width < STRIP_M1_MIN:
                    drawing.box("Metal1", x - CONT / 2, base, x + CONT / 2, base + STRIP_M1_MIN)
                continue
            ty = sd_track[net]
            drawing.box("Metal1", x - CONT / 2, ty, x + CONT / 2, base + 0.2)
            drawing.square("Metal1", x, ty, PAD)
            drawing.square("Via1", x, ty, VIA)
        for net in sd_nets:
            track(net, sd_track[net], [s[0] for s in row.strips if s[1] == net])

        # gate contacts up to their tracks
        for x, length, net, unit in row.gates:
            pad = max(length, POLY_PAD)
            gy = top + POLY_PAD_Y + POLY_PAD / 2
            drawing.box("GatPoly", x - length / 2, base + unit.width, x + length / 2, top + POLY_PAD_Y)
            drawing.box("GatPoly", x - pad / 2, top + POLY_PAD_Y, x + pad / 2, top + POLY_PAD_Y + POLY_PAD)
            drawing.square("Cont", x, gy, CONT)
            drawing.square("Metal1", x, gy, GATE_M1_PAD)
            ty = gate_track[net]
            drawing.box("Metal1", x - CONT / 2, gy, x + CONT / 2, ty)
            drawing.square("Metal1", x, ty, PAD)
            drawing.square("Via1", x, ty, VIA)
        for net in gate_nets:
            track(net, gate_track[net], [g[0] for g in row.gates if g[2] == net])

        for strip_y in tap_ys:
            strip = taps.setdefault(round(strip_y, 3), [0.0, row.well, rail])
            strip[0] = max(strip[0], row.length)
        bands.append((row, tap_ys[0], tap_y + TAP_HEIGHT))
        y = tap_y + TAP_HEIGHT + ROW_GAP

    # tap strips above and below every row, their Metal1 out to the rail's spine; the lower one
    # keeps tall devices within 20 um of a tie (LU.a, LU.b)
    for strip_y, (length, well, rail) in sorted(taps.items()):
        drawing.place(drawing.pcell("ntap1" if well else "ptap1", w=f"{length:.2f}u", l=f"{TAP_HEIGHT:g}u"), 0, strip_y)
        ty = strip_y + TAP_HEIGHT / 2
        drawing.box("Metal1", spine_x[rail], ty - 0.2, 0.5, ty + 0.2)
        via_stack(spine_x[rail], ty, 1, 3)
        reach(rail, ty)

    # an n-well for each pMOS row, over its devices and taps
    for row, band_bottom, band_top in bands:
        if row.well:
            drawing.box("NWell", -WELL_ENCLOSURE, band_bottom - 0.24, row.length + WELL_ENCLOSURE, band_top + 0.24)

    # the MIMs beside the shorter rows where they fit, else above; each plate out to its spine
    # on a strap that crosses the rows in Metal5 or TopMetal1, which the rows do not use
    taken = []
    for mim in mims:
        cw, cl = mim.width, mim.length
        mim_x, mim_y = place_mim(cw, cl, bands, taken, y)
        taken.append((mim_y - MIM_CLEAR, mim_y + cl + MIM_STRAP + MIM_CLEAR))
        drawing.place(drawing.pcell("cmim", w=f"{cw:g}u", l=f"{cl:g}u"), mim_x, mim_y)
        top_net, bottom_net = mim.nets
        bottom_y = mim_y + cl / 2
        drawing.box("Metal5", spine_x[bottom_net] - STACK_PAD / 2, bottom_y - 1.0, mim_x, bottom_y + 1.0)
        via_stack(spine_x[bottom_net], bottom_y, 3, 5)
        reach(bottom_net, bottom_y)
        top_y = mim_y + cl + MIM_STRAP
        x_top = spine_x[top_net]
        drawing.box("TopMetal1", x_top - 0.9, top_y - 0.9, mim_x + cw / 2 + 0.9, top_y + 0.9)
        drawing.box("TopMetal1", mim_x + cw / 2 - 0.9, mim_y + cl - 1.0, mim_x + cw / 2 + 0.9, top_y)
        via_stack(x_top, top_y, 3, 5)
        drawing.square("TopVia1", x_top, top_y, 0.42)
        drawing.square("Metal5", x_top, top_y, 0.62)
        reach(top_net, top_y)

    # spines, labelled at their lower ends where they are ports
    for net in spine_nets:
        low, high = spine_span[net]
        if low is None:
            raise ValueError(f"net {net} reaches no row")
        x = spine_x[net]
        bottom = low - 1.0 if net in ports else low
        drawing.box("Metal3", x - SPINE_WIDTH / 2, bottom - SPINE_WIDTH / 2, x + SPINE_WIDTH / 2, high + SPINE_WIDTH / 2)
        if net in ports:
            drawing.label("Metal3", net, x, bottom)
    missing = [p for p in ports if p not in spine_x]
    if missing:
        raise ValueError(f"ports with no metal: {missing}")
    return drawing, rows


def place_mim(width, length, bands, taken, rows_top):
    """The place right of the rows, or above them, that leaves the block least tall and no wider."""
    limit = max(row.length for row, _, _ in bands)
    above = max([rows_top] + [high for _, high in taken])
    choices = [(above + length + MIM_STRAP + MIM_CLEAR, 2.0, above + MIM_CLEAR)]
    for start in sorted({bottom for _, bottom, _ in bands} | {high for _, high in taken}):
        low, high = start, start + length + MIM_STRAP + 2 * MIM_CLEAR
        if any(low < top and bottom < high for bottom, top in taken):
            continue
        beside = [row.length for row, bottom, top in bands if low < top and bottom < high]
        x = max(beside, default=0.0) + MIM_CLEAR
        if x + width + MIM_CLEAR <= limit:
            choices.append((max(high, above), x, start + MIM_CLEAR))
    _, x, y = min(choices, key=lambda choice: (choice[0], choice[2]))
    return x, y


def main():
    parser = argparse.ArgumentParser(description="draws apamir_front and checks LU.b and the wide-metal spacing")
    parser.add_argument("--schematic", default=os.path.join(ROOT, "ip", "apamir_front.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "apamir_front.gds"))
    args = parser.parse_args()
    drawing, rows = build(args.schematic)
    for row in rows:
        print(f"row {row.name}: " + " ".join(u.label for u in row.units))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    drawing.layout.write(args.out)
    box = drawing.top.dbbox()
    print(f"apamir_front: {box.width():.1f} x {box.height():.1f} um, written to {args.out}")
    return check_layout(args.out, TOP)


if __name__ == "__main__":
    sys.exit(main())
