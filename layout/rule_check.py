#!/usr/bin/env python3
# ==============================================================================
# rule_check.py  LU.b and wide-metal spacing on a flat GDS
# ==============================================================================
"""Usage: $PYTHON_EXE layout/rule_check.py GDS TOP_CELL

Exit status 0 when clean, 1 on any violation, 2 when the check cannot run."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ---- layers (GDS layer, datatype) ------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSDblock":    (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWellblock":  (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# A layout without diffusion or Metal1 is not a circuit, so an empty one means the
# wrong cell or a broken layer map rather than a clean result.
REQUIRED = ("Activ", "Metal1")

# ---- rules (um) ------------------------------------------------------------------
LU_B_DISTANCE = 20.0

# space below the limit is a violation beside a line wider than width, over a
# parallel run longer than run
SPACING = [
    # rule      layer        space   width   run
    ("M1.e",   "Metal1",     0.22,   0.30,   1.0),
    ("M1.f",   "Metal1",     0.60,  10.00,  10.0),
    ("Mn.e",   "Metal2",     0.24,   0.39,   1.0),
    ("Mn.f",   "Metal2",     0.60,  10.00,  10.0),
    ("Mn.e",   "Metal3",     0.24,   0.39,   1.0),
    ("Mn.f",   "Metal3",     0.60,  10.00,  10.0),
    ("Mn.e",   "Metal4",     0.24,   0.39,   1.0),
    ("Mn.f",   "Metal4",     0.60,  10.00,  10.0),
    ("Mn.e",   "Metal5",     0.24,   0.39,   1.0),
    ("Mn.f",   "Metal5",     0.60,  10.00,  10.0),
    ("TM2.bR", "TopMetal2",  5.00,   5.00,  50.0),
]

# The tie reach is a polygon inscribed in the 20 um circle, so the check errs by at
# most 20 * (1 - cos(pi / 64)) = 2.4 nm towards a violation. A vertex sits on each
# axis, which keeps the reach exact along x and y.
CIRCLE_POINTS = 64


class CheckError(Exception):
    pass


class Violation:
    def __init__(self, rule, layer, box, detail):
        self.rule = rule
        self.layer = layer
        self.box = box
        self.detail = detail

    def line(self, dbu):
        center = self.box.center()
        return (f"{self.rule:<7} {self.layer:<10} at ({center.x * dbu:10.3f}, "
                f"{center.y * dbu:10.3f}) um  {self.detail}")


# ---- reading ---------------------------------------------------------------------
def read_top(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise CheckError(f"cannot read {path}: {failure}") from None
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"cell {top_name} is not in {path}")

    ghosts = [layout.cell(index).name for index in top.called_cells()
              if layout.cell(index).is_ghost_cell()]
    if ghosts:
        raise CheckError(f"cells referenced but not defined in {path}: {' '.join(sorted(ghosts))}")
    return layout, top


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            region = db.Region()
        else:
            region = db.Region(top.begin_shapes_rec(index))
            region.merge()
        regions[name] = region

    for name in REQUIRED:
        if regions[name].is_empty():
            layer, datatype = LAYERS[name]
            raise CheckError(f"layer {name} ({layer}/{datatype}) holds no shapes under {top.name}")
    return regions


def to_dbu(value, dbu):
    return int(round(value / dbu))


# ---- LU.b --------------------------------------------------------------------------
def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def check_latchup(regions, dbu):
    substrate_side = regions["NWell"] + regions["PWellblock"]
    activ = regions["Activ"] - substrate_side
    nplus = activ - regions["pSD"] - regions["nSDblock"]
    ties = activ & regions["pSD"]

    reach = ties.minkowski_sum(circle(to_dbu(LU_B_DISTANCE, dbu))).merged()
    far = nplus - reach
    violations = []
    for polygon in far.each():
        box = polygon.bbox()
        detail = (f"N+ part {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um "
                  f"beyond {LU_B_DISTANCE:g} um of a substrate tie")
        violations.append(Violation("LU.b", "Activ", box, detail))
    return violations


# ---- wide-metal spacing ------------------------------------------------------------
def check_spacing(metal, rule, layer, space, width, run, dbu):
    space_dbu, width_dbu, run_dbu = (to_dbu(value, dbu) for value in (space, width, run))

    # An opening by half the width keeps exactly the parts wider than the width.
    wide = metal.sized(-(width_dbu // 2)).sized(width_dbu // 2)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    # Each pair is a facing stretch under the space limit. The run counts only the
    # stretch that lies on a wide part's outline, so a short wide stub on a long narrow
    # line does not make the whole line wide.
    pairs = metal.space_check(space_dbu, False, db.Metrics.Projection).interacting(wide)
    violations = []
    for pair in pairs.each():
        wide_run = max((db.Edges([edge]) & wide_edges).length()
                       for edge in (pair.first, pair.second))
        if wide_run <= run_dbu:
            continue
        detail = (f"space {pair.distance() * dbu:.3f} < {space:g} um beside a line wider "
                  f"than {width:g} um over {wide_run * dbu:.3f} um")
        violations.append(Violation(rule, layer, pair.bbox(), detail))
    return violations


# ---- main --------------------------------------------------------------------------
def run_checks(path, top_name):
    layout, top = read_top(path, top_name)
    dbu = layout.dbu
    regions = flat_regions(layout, top)

    results = [("LU.b", check_latchup(regions, dbu))]
    for rule, layer, space, width, run in SPACING:
        found = check_spacing(regions[layer], rule, layer, space, width, run, dbu)
        results.append((f"{rule}/{layer}", found))
    counts = {name: len(regions[name]) for name in LAYERS}
    return dbu, results, counts


def print_rules():
    print(f"LU.b   Activ      distance {LU_B_DISTANCE:g}")
    for rule, layer, space, width, run in SPACING:
        print(f"{rule:<6} {layer:<10} space {space:g} width {width:g} run {run:g}")


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a flat GDS")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--rules", action="store_true", help="print the rule table and exit")
    arguments = parser.parse_args()
    if arguments.rules:
        print_rules()
        return 0
    if arguments.gds is None or arguments.top is None:
        parser.error("GDS and TOP_CELL are required")

    try:
        dbu, results, counts = run_checks(arguments.gds, arguments.top)
    except CheckError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 2

    total = 0
    for _, violations in results:
        for violation in violations:
            print(violation.line(dbu))
        total += len(violations)

    print("polygons   " + "  ".join(f"{name} {count}" for name, count in counts.items()))
    print(f"summary    {arguments.top} {total} violations  "
          + "  ".join(f"{name} {len(violations)}" for name, violations in results))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
