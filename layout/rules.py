import math
import os

import klayout.db as db

LAYER = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# (width above, parallel run above, least space), um
WIDE_SPACING = {
    "Metal1": [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}


class MeasureError(RuntimeError):
    pass


def load(path, top):
    if not os.path.isfile(path):
        raise MeasureError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path} is no readable layout: {error}") from error
    cell = layout.cell(top)
    if cell is None:
        raise MeasureError(f"{path} has no cell {top}")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYER[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius):
    """Polygon inside a circle of `radius` (dbu), so that coverage is never overstated."""
    points = 256
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / points)),
                                int(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def lu_b(layout, cell):
    """Largest distance (um) from N+ Activ outside every n-well to a contacted substrate tie."""
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    cont = region(layout, cell, "Cont")
    nplus = (activ - psd - nwell).merged()
    if nplus.is_empty():
        raise MeasureError("no N+ Activ outside the n-wells: LU.b has nothing to measure")
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    if ties.is_empty():
        return math.inf

    def covered(distance_um):
        reach = ties.minkowski_sum(disc(distance_um / layout.dbu)) + ties
        return (nplus - reach).is_empty()

    box = nplus.bbox() + ties.bbox()
    high = (box.width() + box.height()) * layout.dbu
    if not covered(high):
        raise MeasureError("LU.b search did not close")
    low = 0.0
    while high - low > 0.005:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_spacing(layout, cell):
    """For every layer and rule: violations and the closest space found beside a wide line."""
    results = []
    for name, rules in WIDE_SPACING.items():
        metal = region(layout, cell, name).merged()
        if metal.is_empty():
            continue
        for width, run, space in rules:
            half = int(round(width / 2 / layout.dbu))
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                results.append((name, width, run, space, 0, None))
                continue
            window = int(round((space + 1.0) / layout.dbu))
            # Unshielded, because a wide line's own edge would otherwise shield it from a wide
            # neighbour; a pair between two wide lines then comes twice and is counted once.
            pairs = metal.separation_check(wide, window, False, db.Metrics.Projection, None,
                                           int(round(run / layout.dbu)) + 1, None, False)
            found = {}
            for pair in pairs.each():
                key = tuple(sorted(tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)])) for e in (pair.first, pair.second)))
                found[key] = pair.distance() * layout.dbu
            distances = sorted(found.values())
            violations = sum(1 for d in distances if d < space - 1e-9)
            results.append((name, width, run, space, violations, distances[0] if distances else None))
    if not results:
        raise MeasureError("no metal on any layer: the wide-metal spacing has nothing to measure")
    return results


def check_layout(path, top):
    """Prints both rules' figures; returns 0 when both hold, 1 when one is broken or can't be measured."""
    try:
        layout, cell = load(path, top)
        worst = lu_b(layout, cell)
        spacing = wide_spacing(layout, cell)
    except MeasureError as error:
        print(f"rules: cannot measure: {error}")
        return 1
    failed = []
    print(f"lu_b_worst_um = {worst:.3f}")
    if not worst <= LU_B_UM:
        failed.append(f"LU.b: N+ lies {worst:.2f} um from the nearest substrate tie (at most {LU_B_UM:g})")
    total = 0
    for name, width, run, space, violations, closest in spacing:
        found = "no neighbour within reach" if closest is None else f"closest {closest:.3f} um"
        print(f"wide spacing {name} (wider than {width:g} um, run above {run:g} um, {space:g} um): "
              f"{violations} violations, {found}")
        total += violations
        if violations:
            failed.append(f"{name}: {violations} spaces under {space:g} um beside lines wider than {width:g} um")
    print(f"wide_space_violations = {total}")
    for line in failed:
        print(f"rules: FAILED {line}")
    return 1 if failed else 0
