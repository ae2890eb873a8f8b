# ==============================================================================
# make_rule_cases.py  writes the GDS cases of the rule_check tests
# ==============================================================================
"""The cases are written afresh for each test session (tests/test_rule_check.py)
and are not committed. Each case is a top cell of its own name in <name>.gds.
It needs klayout.db, so it runs under $PYTHON_EXE:
$PYTHON_EXE tests/cases/make_rule_cases.py OUT_DIR"""
import random
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":      (1, 0),
    "nSDblock":   (7, 21),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "PWellblock": (46, 21),
    "Metal4":     (50, 0),
    "Metal5":     (67, 0),
    "TopMetal2":  (134, 0),
}


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, out_dir):
        self.layout.write(str(Path(out_dir) / f"{self.cell.name}.gds"))


# ---- common parts --------------------------------------------------------------
# Every case holds a substrate tie at (0, 0) to (2, 2) with a Metal1 pad and an N+
# area 2 um beside it, so that the required layers are present and LU.b is met.
def tie(case, left, bottom, right, top):
    case.box("Activ", left, bottom, right, top)
    case.box("pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def base(name):
    case = Case(name)
    tie(case, 0, 0, 2, 2)
    case.box("Metal1", 0.5, 0.5, 1.5, 1.5)
    case.box("Activ", 4, 0, 6, 2)
    return case


# a wide line at (10, 10) um and a narrower neighbour beside it over the given run
def pair(name, layer, width, space, run, neighbour=0.3, length=30.0):
    case = base(name)
    left, bottom = 10.0, 10.0
    case.box(layer, left, bottom, left + width, bottom + length)
    case.box(layer, left + width + space, bottom, left + width + space + neighbour, bottom + run)
    return case


# ---- LU.b ----------------------------------------------------------------------
def latchup_cases():
    cases = []

    # N+ beside the tie along x with its far edge 20.1 um out fails, 19.9 um passes
    case = base("lu_far")
    case.box("Activ", 20.1, 0, 22.1, 2)
    cases.append(case)
    case = base("lu_near")
    case.box("Activ", 19.9, 0, 21.9, 2)
    cases.append(case)

    # Corner to corner, a far corner 15 um out on each axis is 21.2 um away and one 14 um
    # out on each is 19.8 um away. A square reach of 20 um would pass both.
    case = base("lu_diagonal_far")
    case.box("Activ", 15, 15, 17, 17)
    cases.append(case)
    case = base("lu_diagonal_near")
    case.box("Activ", 14, 14, 16, 16)
    cases.append(case)

    # one strip from 2 um to 24 um away: its far end alone fails
    case = base("lu_strip")
    case.box("Activ", 4, 0, 26, 2)
    cases.append(case)

    # far N+ inside NWell is a well tie, not a substrate device
    case = base("lu_in_nwell")
    case.box("Activ", 27, 0, 29, 2)
    case.box("NWell", 26, -1, 30, 3)
    cases.append(case)

    # p+ inside NWell is no substrate tie
    case = base("lu_tie_in_nwell")
    tie(case, 30, 0, 32, 2)
    case.box("NWell", 29, -1, 33, 3)
    case.box("Activ", 34, 0, 36, 2)
    cases.append(case)

    # a second tie brings far N+ back within reach
    case = base("lu_second_tie")
    tie(case, 30, 0, 32, 2)
    case.box("Activ", 27, 0, 29, 2)
    cases.append(case)

    # Activ under nSD block or PWell block is no N+ substrate area
    case = base("lu_nsd_block")
    case.box("Activ", 27, 0, 29, 2)
    case.box("nSDblock", 26.8, -0.2, 29.2, 2.2)
    cases.append(case)
    case = base("lu_pwell_block")
    case.box("Activ", 27, 0, 29, 2)
    case.box("PWellblock", 26, -1, 30, 3)
    cases.append(case)
    return cases


# ---- wide-metal spacing ----------------------------------------------------------
# per metal: layer, then far, near and edge space beside a 1 um line, then the width
# at and over the limit and the space for the width and run cases
METALS = {
    # prefix  layer      far    near   edge   at     over   space
    "m1":    ("Metal1",  0.15,  0.23,  0.22,  0.30,  0.31,  0.19),
    "m2":    ("Metal2",  0.22,  0.25,  0.24,  0.39,  0.40,  0.22),
    "m3":    ("Metal3",  0.22,  0.25,  0.24,  0.39,  0.40,  0.22),
    "m4":    ("Metal4",  0.22,  0.25,  0.24,  0.39,  0.40,  0.22),
    "m5":    ("Metal5",  0.22,  0.25,  0.24,  0.39,  0.40,  0.22),
}


def spacing_cases():
    cases = []
    for prefix, (layer, far, near, edge, width_at, width_over, space) in METALS.items():
        cases += [
            # beside a 1 um line over 5 um
            pair(f"{prefix}_space_far",  layer, 1.0, far, 5.0),
            pair(f"{prefix}_space_near", layer, 1.0, near, 5.0),
            pair(f"{prefix}_space_edge", layer, 1.0, edge, 5.0),

            # width and run, each at its limit and just over it
            pair(f"{prefix}_width_at",   layer, width_at, space, 5.0),
            pair(f"{prefix}_width_over", layer, width_over, space, 5.0),
            pair(f"{prefix}_run_at",     layer, 1.0, space, 1.0),
            pair(f"{prefix}_run_over",   layer, 1.0, space, 1.1),

            # long run beside a 12 um line, 0.6 um limit above 10 um of run
            pair(f"{prefix}_long_far",   layer, 12.0, 0.30, 20.0),
            pair(f"{prefix}_long_near",  layer, 12.0, 0.61, 20.0),
            pair(f"{prefix}_long_run",   layer, 12.0, 0.30, 10.0),
            pair(f"{prefix}_long_width", layer, 10.0, 0.30, 20.0),
        ]

    # TopMetal2 beside a 6 um line, 5 um limit above 50 um of run
    cases += [
        pair("tm2_far",      "TopMetal2", 6.0, 2.5, 60.0, neighbour=2.0, length=80.0),
        pair("tm2_near",     "TopMetal2", 6.0, 5.1, 60.0, neighbour=2.0, length=80.0),
        pair("tm2_edge",     "TopMetal2", 6.0, 5.0, 60.0, neighbour=2.0, length=80.0),
        pair("tm2_run_at",   "TopMetal2", 6.0, 2.5, 50.0, neighbour=2.0, length=80.0),
        pair("tm2_width_at", "TopMetal2", 5.0, 2.5, 60.0, neighbour=2.0, length=80.0),
    ]

    # a notch 0.15 um wide and 4.5 um deep between two wide arms of one polygon
    case = base("m1_notch")
    case.box("Metal1", 10, 10, 15, 11)
    case.box("Metal1", 10, 11.15, 15, 12.15)
    case.box("Metal1", 10, 10, 10.5, 12.15)
    cases.append(case)

    # narrow fingers 0.2 um apart off a wide spine
    case = base("m1_comb")
    case.box("Metal1", 10, 10, 11, 15)
    for k in range(5):
        bottom = 10 + 0.4 * k
        case.box("Metal1", 11, bottom, 14, bottom + 0.2)
    cases.append(case)

    # A narrow line with a wide stub 0.2 um from its neighbour: 0.8 um of stub is no
    # parallel run above 1 um, 1.2 um is.
    for name, stub in (("m1_stub_short", 0.8), ("m1_stub_long", 1.2)):
        case = base(name)
        case.box("Metal1", 10, 10, 20, 10.2)
        case.box("Metal1", 14, 10, 14 + stub, 10.5)
        case.box("Metal1", 10, 10.7, 20, 10.9)
        cases.append(case)

    # two placements of one strap 0.15 um apart, and a mirrored N+ child far out
    case = base("hierarchy")
    strap = case.layout.create_cell("strap")
    strap.shapes(case.layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 10))
    device = case.layout.create_cell("device")
    device.shapes(case.layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 2, 2))
    for x in (10, 11.15):
        case.cell.insert(db.DCellInstArray(strap.cell_index(), db.DTrans(db.DVector(x, 10))))
    mirrored = db.DTrans(db.DTrans.M90, db.DVector(32, 0))
    case.cell.insert(db.DCellInstArray(device.cell_index(), mirrored))
    cases.append(case)
    return cases


# ---- clean design ----------------------------------------------------------------
def clean_case():
    case = base("clean")
    tie(case, 40, 0, 42, 2)
    case.box("Activ", 21, 0, 23, 2)
    case.box("Activ", 8, 8, 20, 9)
    case.box("NWell", 50, -1, 54, 3)
    case.box("Activ", 51, 0, 53, 2)
    case.box("pSD", 50.8, -0.2, 53.2, 2.2)

    for layer, space in (("Metal1", 0.22), ("Metal2", 0.24), ("Metal3", 0.24),
                         ("Metal4", 0.24), ("Metal5", 0.24)):
        case.box(layer, 10, 10, 11, 40)
        case.box(layer, 11 + space, 10, 11.3 + space, 20)
        case.box(layer, 20, 10, 32, 40)
        case.box(layer, 32.6, 10, 33.6, 35)
    case.box("TopMetal2", 40, 10, 46, 100)
    case.box("TopMetal2", 51, 10, 53, 90)
    return case


# ---- files that are not a usable layout -----------------------------------------------
def broken_files(out_dir, clean_path):
    out_dir = Path(out_dir)
    data = clean_path.read_bytes()
    (out_dir / "truncated.gds").write_bytes(data[:len(data) // 2])
    generator = random.Random(7)
    (out_dir / "garbled.gds").write_bytes(bytes(generator.randrange(256) for _ in range(4096)))

    # metal without diffusion
    case = Case("no_activ")
    case.box("Metal1", 0, 0, 1, 10)
    case.write(out_dir)

    # an instance of a cell that the file never defines
    case = base("ghost")
    ghost = case.layout.create_cell("missing_child")
    case.cell.insert(db.DCellInstArray(ghost.cell_index(), db.DTrans(db.DVector(50, 50))))
    ghost.ghost_cell = True
    case.write(out_dir)


def write_cases(out_dir):
    """Write every case as <name>.gds into out_dir."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    clean = clean_case()
    clean.write(out_dir)
    for case in latchup_cases() + spacing_cases():
        case.write(out_dir)
    broken_files(out_dir, out_dir / "clean.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE tests/cases/make_rule_cases.py OUT_DIR")
    write_cases(sys.argv[1])
