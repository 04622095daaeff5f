#!/usr/bin/env python3
# Kit rule measurements on a GDS
# Python with klayout.db, because Tcl has no GDS reader.
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# LU.b: greatest distance from N+ active outside n-well to a substrate tie (um)
LATCHUP_DISTANCE = 20.0

# wide-metal spacing: kit rule, layer, least space, width above, parallel run above (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

LATCHUP_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "Cont"]

# The disk of the latch-up distance is a 128-gon inscribed in the circle: its vertices lie on
# the axes and diagonals, so it is exact there and errs at most 6 nm short of 20 um elsewhere.
DISK_VERTICES = 128


class RuleError(Exception):
    pass


def say(text):
    print(text, flush=True)


# Read the kit's layer numbers
def kit_layers(path):
    if not os.path.isfile(path):
        raise RuleError(f"no kit layer file {path}")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise RuleError(f"kit layer file {path} unreadable: {error}")
    layers = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if not name or not source:
            continue
        number, _, datatype = source.split("@")[0].partition("/")
        try:
            pair = (int(number), int(datatype))
        except ValueError:
            raise RuleError(f"kit layer file {path}: layer {name} has source '{source}'")
        if layers.get(name, pair) != pair:
            raise RuleError(f"kit layer file {path}: layer {name} defined twice")
        layers[name] = pair
    return layers


def drawing_layer(layers, name, path):
    key = name if "." in name else f"{name}.drawing"
    if key not in layers:
        raise RuleError(f"layer {key} is not defined in {path}")
    return layers[key]


# Read the layout
def read_layout(gds, top_name):
    if not os.path.isfile(gds):
        raise RuleError(f"no GDS {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RuleError(f"GDS {gds} unreadable: {str(error).splitlines()[0]}")
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"no cell {top_name} in {gds}")
    if top.bbox().empty():
        raise RuleError(f"cell {top_name} in {gds} holds no shapes")
    return layout, top


def flat_region(layout, top, pair):
    index = layout.find_layer(pair[0], pair[1])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
              for k in range(DISK_VERTICES)]
    return db.Polygon(points)


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def counted(count):
    return f"{count} violation" + ("" if count == 1 else "s")


# Measure LU.b
def latchup(layout, top, pairs):
    dbu = layout.dbu
    activ, psd, nsd_block, nwell, pwell_block, cont = (flat_region(layout, top, pairs[name])
                                                       for name in LATCHUP_LAYERS)
    nplus = (activ - psd - nsd_block) - nwell
    ties = (((activ & psd) - nwell) - pwell_block).interacting(cont)
    if nplus.is_empty():
        return 0, "LU.b    0 violations (no N+ active outside n-well)"

    def uncovered(distance_um):
        return nplus - ties.minkowski_sum(disk(distance_um / dbu))

    if ties.is_empty():
        count = nplus.count()
        return count, f"LU.b    {counted(count)}, no substrate tie in the cell, N+ at {where(nplus.bbox(), dbu)}"

    # Subtract the covered area instead of testing whole N+ shapes, so that a strip reaching
    # beyond 20 um counts even where its near end lies close to a tie.
    rest = uncovered(LATCHUP_DISTANCE)
    if rest.is_empty():
        return 0, "LU.b    0 violations"
    count = rest.count()

    # Find the farthest N+ point by bisection on the tie distance, in database units
    span = nplus.bbox() + ties.bbox()
    low, high = round(LATCHUP_DISTANCE / dbu), round(math.hypot(span.width(), span.height())) + 1
    worst = rest
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(middle * dbu)
        if left.is_empty():
            high = middle
        else:
            low, worst = middle, left
    return count, f"LU.b    {counted(count)}, worst {high * dbu:.3f} um from a substrate tie at {where(worst.bbox(), dbu)}"


# Measure a wide-metal spacing rule
def spacing(layout, top, pair, rule):
    name, layer, space, width, run = rule
    dbu = layout.dbu
    metal = flat_region(layout, top, pair)
    if metal.is_empty():
        return 0, f"{name:<7} 0 violations (no {layer})"
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Check with shielding off. With it on, a wide line's own edge hides it from its neighbour
    # whenever both lines are wide (the kit's deck misses two 1 um Metal1 lines 0.2 um apart).
    pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                  shielded=False)
    if pairs.is_empty():
        return 0, f"{name:<7} 0 violations"
    markers = db.Region()
    for edge_pair in pairs.each():
        markers.insert(edge_pair.polygon(1))
    markers.merge()
    count = markers.count()
    worst = min(pairs.each(), key=lambda edge_pair: (edge_pair.distance(), edge_pair.bbox().center().x,
                                                    edge_pair.bbox().center().y))
    return count, (f"{name:<7} {counted(count)}, worst {worst.distance() * dbu:.3f} um "
                   f"at {where(worst.bbox(), dbu)}")


def main():
    if len(sys.argv) != 3:
        raise RuleError("usage: kit_rules.py GDS TOPCELL")
    gds, top_name = sys.argv[1:]

    # Take every layer from the kit before reading the layout
    if "KIT_LAYER_FILE" in os.environ:
        layer_file = os.environ["KIT_LAYER_FILE"]
    elif os.environ.get("PDK_ROOT"):
        layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    else:
        raise RuleError("PDK_ROOT is not set")
    layers = kit_layers(layer_file)
    pairs = {name: drawing_layer(layers, name, layer_file)
             for name in LATCHUP_LAYERS + [rule[1] for rule in SPACING_RULES]}
    layout, top = read_layout(gds, top_name)
    say(f"kit_rules: {top_name} in {gds}, layers from {layer_file}")

    # Measure each rule
    total, failed = 0, 0
    results = [lambda: latchup(layout, top, pairs)]
    results += [lambda rule=rule: spacing(layout, top, pairs[rule[1]], rule) for rule in SPACING_RULES]
    for measure in results:
        count, line = measure()
        say(line)
        total += count
        failed += count > 0
    rules = len(results)
    if total:
        say(f"kit_rules: FAIL, {counted(total)} in {failed} of {rules} rules")
        return 1
    say(f"kit_rules: PASS, 0 violations in {rules} rules")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuleError as error:
        say(f"kit_rules: ERROR, {error}")
        sys.exit(2)
    except Exception as error:
        say(f"kit_rules: ERROR, {type(error).__name__}: {error}")
        sys.exit(2)
