#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py  LU.b and wide-line spacing on drawn blocks
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

try:
    import klayout.db as db
except ImportError as problem:
    print(f"rules: error: the klayout module is missing ({problem})", file=sys.stderr)
    sys.exit(2)

# ---------------------------------------------------------------- rules
TIE_DISTANCE_UM = 20.0
DISK_SIDES      = 256

# rule, layer, line wider than (um), run longer than (um), space (um)
SPACING_RULES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
]

# Every space below this multiple of the rule is measured, so a passing
# block still reports its closest approach.
SEARCH_FACTOR = 2.0

# ---------------------------------------------------------------- layer map
# GDS numbers come from the layer properties of the kit's KLayout technology
# (sg13g2, "IHP SiGe 130nm technology"). The kit's EDI stream layer mapping
# table lists only the metal and via layers, so it cannot serve LU.b.
LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing"] + sorted(
    {f"{layer}.drawing" for _, layer, _, _, _ in SPACING_RULES})


class RuleError(Exception):
    pass


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set and no --layer-map was given")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layer map {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as problem:
        raise RuleError(f"layer map {path} is unreadable ({problem})")

    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None or source is None:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\S+)?\s*", source)
        if match:
            found[name.strip()] = (int(match.group(1)), int(match.group(2)))

    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"layer map {path} has no entry for {', '.join(missing)}")
    return {name: found[name] for name in LAYER_NAMES}


# ---------------------------------------------------------------- layout input
def read_block(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise RuleError(f"{path} is unreadable ({str(problem).splitlines()[0]})")
    cell = layout.cell(cell_name)
    if cell is None or not cell.is_top():
        raise RuleError(f"{path} has no top cell {cell_name}")
    return layout, cell


def flat_region(layout, cell, layer_map, name):
    layer, datatype = layer_map[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# ---------------------------------------------------------------- LU.b
def disk(radius):
    points = []
    for step in range(DISK_SIDES):
        angle = 2.0 * math.pi * step / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.SimplePolygon(points)


def reach(pieces, radius):
    # The disk's corners lie on the radius, so a point counted as reached is
    # within it to the rounding of one database unit. Sums are taken per
    # convex piece because a tie ring with a hole is slow to sum whole.
    shape = disk(radius)
    region = db.Region()
    for piece in pieces:
        region.insert(piece.minkowski_sum(shape, False))
    region.merge()
    return region


def farthest_from(nplus, pieces, start):
    low, high = 0, start
    while not (nplus - reach(pieces, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell, layer_map):
    # N+ is Activ under neither pSD nor nSD:block, and P+ is Activ under pSD,
    # as in the kit's DRC deck. Outside NWell, P+ is a substrate tie.
    activ     = flat_region(layout, cell, layer_map, "Activ.drawing")
    psd       = flat_region(layout, cell, layer_map, "pSD.drawing")
    nsd_block = flat_region(layout, cell, layer_map, "nSD.block")
    nwell     = flat_region(layout, cell, layer_map, "NWell.drawing")
    nplus = activ - psd - nsd_block - nwell
    ties  = (activ & psd) - nwell
    nplus.merge()
    ties.merge()

    if nplus.is_empty():
        return 0, None, "no N+ active outside NWell"
    if ties.is_empty():
        return nplus.count(), None, "no substrate tie"

    pieces = []
    for polygon in ties.each_merged():
        pieces.extend(db.Polygon(piece) for piece in polygon.decompose_convex())
    limit = round(TIE_DISTANCE_UM / layout.dbu)
    beyond = nplus - reach(pieces, limit)
    beyond.merge()
    worst = farthest_from(nplus, pieces, limit) * layout.dbu
    return beyond.count(), worst, None


# ---------------------------------------------------------------- wide-line spacing
def line_key(edge):
    dx, dy = edge.x2 - edge.x1, edge.y2 - edge.y1
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.y1 - dy * edge.x1


def index_lines(edges):
    index = {}
    for edge in edges.each():
        if edge.length() > 0:
            index.setdefault(line_key(edge), []).append(edge)
    return index


def wide_parts(side, index):
    # Parts of a side that lie on the boundary of a wide part, with touching
    # pieces joined so that a run split at a vertex is judged whole.
    key = line_key(side)
    dx, dy, _ = key
    norm = math.hypot(dx, dy)
    along = lambda x, y: (x * dx + y * dy) / norm
    start, end = sorted((along(side.x1, side.y1), along(side.x2, side.y2)))
    spans = []
    for edge in index.get(key, ()):
        low, high = sorted((along(edge.x1, edge.y1), along(edge.x2, edge.y2)))
        low, high = max(low, start), min(high, end)
        if high > low:
            spans.append([low, high])
    spans.sort()
    joined = []
    for span in spans:
        if joined and span[0] <= joined[-1][1]:
            joined[-1][1] = max(joined[-1][1], span[1])
        else:
            joined.append(span)

    base = along(side.x1, side.y1)
    ux, uy = dx / norm, dy / norm
    for low, high in joined:
        yield (side.x1 + (low - base) * ux, side.y1 + (low - base) * uy,
               side.x1 + (high - base) * ux, side.y1 + (high - base) * uy)


def projection(part, edge):
    x1, y1, x2, y2 = edge.x1, edge.y1, edge.x2, edge.y2
    length = math.hypot(x2 - x1, y2 - y1)
    if length == 0:
        return 0.0
    ux, uy = (x2 - x1) / length, (y2 - y1) / length
    first = (part[0] - x1) * ux + (part[1] - y1) * uy
    second = (part[2] - x1) * ux + (part[3] - y1) * uy
    return max(0.0, min(max(first, second), length) - max(min(first, second), 0.0))


def check_spacing(layout, cell, layer_map, rule):
    name, layer, width_um, run_um, space_um = rule
    dbu = layout.dbu
    metal = flat_region(layout, cell, layer_map, f"{layer}.drawing")
    half = round(width_um / 2 / dbu)
    run = round(run_um / dbu)
    space = round(space_um / dbu)

    # Shrinking by half the width and growing back keeps exactly the parts
    # wider than the width.
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None, f"no {layer} line wider than {width_um:g} um"
    index = index_lines(wide.edges() & metal.edges())

    # The run is judged on the wide part of each side alone, because a side
    # that narrows keeps one edge past the end of its wide part.
    pairs = metal.space_check(round(SEARCH_FACTOR * space_um / dbu), False,
                              db.Metrics.Euclidian, None, run + 1, None)
    distances = []
    for pair in pairs.each():
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if side.length() > 0 and any(projection(part, other) > run
                                         for part in wide_parts(side, index)):
                distances.append(pair.distance())
                break

    if not distances:
        return 0, None, f"no space under {SEARCH_FACTOR * space_um:g} um"
    violations = sum(1 for distance in distances if distance < space)
    return violations, min(distances) * dbu, None


# ---------------------------------------------------------------- report
def report(cell_name, rule, violations, worst, note):
    figure = "none" if worst is None else f"{worst:.3f}"
    line = f"{cell_name} {rule} violations = {violations} worst_um = {figure}"
    if note:
        line += f" ({note})"
    print(line, flush=True)
    return violations == 0


def check_file(path, layer_map):
    cell_name = Path(path).stem
    layout, cell = read_block(path, cell_name)
    passed = report(cell_name, "LU.b", *check_latchup(layout, cell, layer_map))
    for rule in SPACING_RULES:
        passed &= report(cell_name, rule[0], *check_spacing(layout, cell, layer_map, rule))
    return passed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on drawn blocks")
    parser.add_argument("gds", nargs="+", help="block GDS, top cell named as the file")
    parser.add_argument("--layer-map", help="KLayout layer properties (default: the kit's)")
    options = parser.parse_args(arguments)

    try:
        layer_map = read_layer_map(options.layer_map or default_layer_map())
    except RuleError as problem:
        print(f"rules: error: {problem}", file=sys.stderr)
        return 2

    errors = 0
    violated = False
    for path in options.gds:
        try:
            violated |= not check_file(path, layer_map)
        except RuleError as problem:
            print(f"{Path(path).stem} error: {problem}", file=sys.stderr, flush=True)
            errors += 1
        except Exception as problem:
            print(f"{Path(path).stem} error: {type(problem).__name__}: {problem}",
                  file=sys.stderr, flush=True)
            errors += 1

    if errors:
        return 2
    return 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main())
