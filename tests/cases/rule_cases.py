#!/usr/bin/env python3
# Test layouts of the rule check
#
# Each case is a regular pattern typed out here and written as GDS into the
# folder given. Every case holds a substrate tie with an N+ area beside it and
# a narrow Metal1 line, so it fails only on the rule that it aims at.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import rules  # noqa: E402


def base(shapes):
    """Substrate tie at the origin, an N+ area 2 um beside it and a Metal1 line."""
    shapes["Activ"] += [(0, 0, 1, 1), (3, 0, 4, 1)]
    shapes["pSD"] += [(-0.2, -0.2, 1.2, 1.2)]
    shapes["Cont"] += [(0.42, 0.42, 0.58, 0.58)]
    shapes["Metal1"] += [(0.25, 0.25, 0.75, 0.75), (3, -3, 8, -2.8)]


def latchup_pass(shapes):
    # far edge 18 um from the tie, and N+ in a well further out
    shapes["Activ"] += [(5, 0, 19, 1), (30, 0, 32, 1)]
    shapes["NWell"] += [(29, -1, 33, 2)]


def latchup_fail(shapes):
    # each strip reaches 21 um from the tie, one on either side
    shapes["Activ"] += [(5, 0, 22, 1), (-21, 0, -5, 1)]


def metal1_pass(shapes):
    # 0.4 um line at 0.23 um, 0.3 um line at 0.19 um, 0.4 um line at 0.2 um over a 0.9 um run
    shapes["Metal1"] += [(10, 5, 10.4, 10), (10.63, 5, 10.83, 10)]
    shapes["Metal1"] += [(12, 5, 12.3, 10), (12.49, 5, 12.69, 10)]
    shapes["Metal1"] += [(14, 5, 14.4, 10), (14.6, 9.1, 14.8, 10)]


def metal1_fail(shapes):
    # 0.4 um line with a 0.2 um line 0.21 um away on each side
    shapes["Metal1"] += [(10, 5, 10.4, 10), (10.61, 5, 10.81, 10), (9.59, 5, 9.79, 10)]


def metal3_pass(shapes):
    # 11 um plate with a 1 um line 0.65 um away over 12 um
    shapes["Metal3"] += [(10, 5, 21, 17), (21.65, 5, 22.65, 17)]


def metal3_fail(shapes):
    # the same line 0.5 um away: clear of 0.24 um, short of 0.6 um
    shapes["Metal3"] += [(10, 5, 21, 17), (21.5, 5, 22.5, 17)]


def topmetal2_pass(shapes):
    # 6 um line with a 2 um line 5.2 um away over 60 um, and one 4 um away over 40 um
    shapes["TopMetal2"] += [(10, 5, 16, 65), (21.2, 5, 23.2, 65), (4, 5, 6, 45)]


def topmetal2_fail(shapes):
    # the 2 um line 4.8 um away over 60 um
    shapes["TopMetal2"] += [(10, 5, 16, 65), (20.8, 5, 22.8, 65)]


def no_active(shapes):
    shapes.clear()
    shapes["Metal1"] = [(0, 0, 1, 1)]


CASES = {
    "latchup_pass": latchup_pass,
    "latchup_fail": latchup_fail,
    "metal1_pass": metal1_pass,
    "metal1_fail": metal1_fail,
    "metal3_pass": metal3_pass,
    "metal3_fail": metal3_fail,
    "topmetal2_pass": topmetal2_pass,
    "topmetal2_fail": topmetal2_fail,
    "no_active": no_active,
}


def write_case(name, folder, layers):
    shapes = {layer: [] for layer in rules.LATCHUP_LAYERS + rules.METALS}
    base(shapes)
    CASES[name](shapes)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layers[layer])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    table = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    layers = rules.kit_layers(table)
    for name in CASES:
        print(f"rule_cases: wrote {write_case(name, folder, layers)}")


if __name__ == "__main__":
    main()
