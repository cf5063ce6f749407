#!/usr/bin/env python3
# Latch-up tie and wide-metal spacing check

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LATCHUP_RANGE_UM = 20.0

# (layer, line wider than, parallel run above, space), all in um
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

LATCHUP_LAYERS = ["Activ", "pSD", "NWell", "Cont"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


def rule_name(layer, width, run, space):
    return f"{layer} space {space:g} beside width>{width:g} run>{run:g}"


def kit_layers(table):
    """Drawing layer numbers by name from the kit's KLayout layer table."""
    try:
        root = ElementTree.parse(table).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer table {table}: {error}")
    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name") or ""
        source = properties.findtext("source") or ""
        match = re.match(r"(\d+)/(\d+)", source)
        if name.endswith(".drawing") and match:
            layers[name[: -len(".drawing")]] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in LATCHUP_LAYERS + METALS if name not in layers]
    if missing:
        raise RuleError(f"layer table {table} has no drawing layer for {', '.join(missing)}")
    return layers


def read_layout(path, layers):
    """Flat merged regions of every layer that the rules read."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    regions = {}
    for name in LATCHUP_LAYERS + METALS:
        number, datatype = layers[name]
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(tops[0].begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    if regions["Activ"].is_empty():
        raise RuleError(f"{path}: no shapes on Activ, so the tie rule cannot run")
    if all(regions[name].is_empty() for name in METALS):
        raise RuleError(f"{path}: no shapes on any metal layer, so the spacing rules cannot run")
    return layout.dbu, regions


def circle(radius):
    # Circumscribed polygon, so the check is never stricter than the rule
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = [
        db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)),
                 round(outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def latchup(dbu, regions):
    """Parts of N+ active outside an n-well further than the range from a substrate tie."""
    nplus = (regions["Activ"] - regions["pSD"]) - regions["NWell"]
    ties = ((regions["Activ"] & regions["pSD"]) - regions["NWell"]).interacting(regions["Cont"])
    print(f"rules: {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties")
    if nplus.is_empty():
        return []
    reach = ties.minkowski_sum(circle(LATCHUP_RANGE_UM / dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    far = nplus - reach
    return [polygon.bbox() for polygon in far.each()]


def wide_spacing(dbu, region, width, run, space):
    """Edge pairs closer than the space beside lines wider than the width over a run above the run."""
    half = round(width / 2 / dbu)
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return []
    pairs = region.separation_check(
        wide, round(space / dbu), metrics=db.Metrics.Projection,
        min_projection=round(run / dbu) + 1)
    return [pair for pair in pairs.each()]


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check(path, layers):
    """Print every violation in one layout and return the count per rule."""
    dbu, regions = read_layout(path, layers)
    counts = {}

    # Substrate ties within reach of every N+ area
    far = latchup(dbu, regions)
    for box in far:
        print(f"{path}: LU.b: N+ active at {box_text(box, dbu)} lies over "
              f"{LATCHUP_RANGE_UM:g} um from a substrate tie")
    counts["LU.b"] = len(far)

    # Space beside wide lines
    for layer, width, run, space in WIDE_SPACING:
        name = rule_name(layer, width, run, space)
        pairs = wide_spacing(dbu, regions[layer], width, run, space)
        for pair in pairs:
            print(f"{path}: {name}: {pair.distance() * dbu:.3f} um at {box_text(pair.bbox(), dbu)}")
        counts[name] = len(pairs)
    return counts


def main():
    parser = argparse.ArgumentParser(description="Latch-up tie and wide-metal spacing check of GDS layouts")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", help="the kit's KLayout layer table (.lyp)")
    arguments = parser.parse_args()

    table = arguments.layers
    if table is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("rules: PDK_ROOT is not set and no --layers was given", file=sys.stderr)
            return 2
        table = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    status = 0
    try:
        layers = kit_layers(table)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for path in arguments.gds:
        print(f"rules: checking {path}")
        try:
            counts = check(path, layers)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 2
            continue
        for name, count in counts.items():
            print(f"{path}: {name}: {count} violations")
        total = sum(counts.values())
        print(f"{path}: {'FAIL' if total else 'PASS'} with {total} violations")
        if total and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
