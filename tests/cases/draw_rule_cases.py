#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

METALN = {"m2": METAL2, "m3": METAL3, "m4": METAL4, "m5": METAL5}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y, contacted=True):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.3, y - 0.3, x + 1.3, y + 1.3)
        if contacted:
            self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def device(self):
        # Contacted tie with an N+ area 1 um beside it, so LU.b passes.
        self.tie(0, 0)
        self.box(ACTIV, 2, 0, 3, 1)

    def pair(self, layer, width, run, space, y=10, other_width=None):
        self.box(layer, 0, y, run, y + width)
        top = y + width + space
        self.box(layer, 0, top, run, top + (other_width or width))

    def write(self, folder):
        path = Path(folder) / f"{self.top.name}.gds"
        self.layout.write(str(path))
        return path


# LU.b

def lu_near(drawing):
    drawing.tie(0, 0)
    drawing.box(ACTIV, 15, 0, 16, 1)


def lu_far(drawing):
    drawing.tie(0, 0)
    drawing.box(ACTIV, 25, 0, 26, 1)


def lu_partial(drawing):
    drawing.tie(0, 0)
    drawing.box(ACTIV, 19, 0, 26, 1)


def lu_diagonal_near(drawing):
    drawing.tie(0, 0)
    drawing.box(ACTIV, 14, 14, 14.5, 14.5)


def lu_diagonal_far(drawing):
    drawing.tie(0, 0)
    drawing.box(ACTIV, 15, 15, 15.5, 15.5)


def lu_uncontacted(drawing):
    drawing.tie(0, 0, contacted=False)
    drawing.box(ACTIV, 15, 0, 16, 1)


def lu_tie_in_nwell(drawing):
    drawing.tie(0, 0)
    drawing.box(NWELL, -1, -1, 2, 2)
    drawing.box(ACTIV, 15, 0, 16, 1)


def lu_gate_on_tie(drawing):
    drawing.tie(0, 0)
    drawing.box(GATPOLY, -0.2, -0.2, 1.2, 1.2)
    drawing.box(ACTIV, 15, 0, 16, 1)


def lu_ntap_far(drawing):
    drawing.device()
    drawing.box(NWELL, 40, -2, 46, 4)
    drawing.box(ACTIV, 42, 0, 43, 1)


# METAL1

def m1_space_020(drawing):
    drawing.device()
    drawing.pair(METAL1, 0.5, 2, 0.20)


def m1_space_022(drawing):
    drawing.device()
    drawing.pair(METAL1, 0.5, 2, 0.22)


def m1_narrow_018(drawing):
    drawing.device()
    drawing.pair(METAL1, 0.25, 2, 0.18)


def m1_width_030(drawing):
    drawing.device()
    drawing.pair(METAL1, 0.3, 2, 0.18)


def m1_run_1(drawing):
    drawing.device()
    drawing.pair(METAL1, 0.5, 1, 0.20)


def m1_wide_beside_narrow(drawing):
    drawing.device()
    drawing.pair(METAL1, 0.5, 2, 0.20, other_width=0.2)


def m1_notch(drawing):
    drawing.device()
    points = [(0, 10), (1.2, 10), (1.2, 12.5), (0.7, 12.5), (0.7, 10.5),
              (0.5, 10.5), (0.5, 12.5), (0, 12.5)]
    polygon = db.DPolygon([db.DPoint(x, y) for x, y in points])
    drawing.top.shapes(drawing.layout.layer(*METAL1)).insert(polygon)


def m1_merged(drawing):
    drawing.device()
    drawing.box(METAL1, 0, 10, 2, 10.25)
    drawing.box(METAL1, 0, 10.25, 2, 10.5)
    drawing.box(METAL1, 0, 10.7, 2, 11.2)


def m1_hierarchy(drawing):
    drawing.device()
    line = drawing.layout.create_cell("m1_line")
    drawing.box(METAL1, 0, 0, 2, 0.5, cell=line)
    drawing.box(METAL1, 0, 10, 2, 10.5)
    offset = db.DCplxTrans(db.DVector(0, 10.7))
    drawing.top.insert(db.DCellInstArray(line.cell_index(), offset))


def wide_end(drawing, length):
    drawing.device()
    drawing.box(METAL1, 0, 10, length, 10.5)
    drawing.box(METAL1, length, 10.3, 3, 10.5)
    drawing.box(METAL1, 0, 10.7, 3, 10.9)


def m1_wide_end_1(drawing):
    wide_end(drawing, 1)


def m1_wide_end_15(drawing):
    wide_end(drawing, 1.5)


def m1_stub(drawing):
    drawing.device()
    drawing.box(METAL1, 0, 10, 5, 10.5)
    drawing.box(METAL1, 2, 10.5, 2.2, 12.5)
    drawing.box(METAL1, 2.38, 10.8, 2.58, 12.5)


def diagonal_pair(drawing, space):
    drawing.device()
    turn = db.DCplxTrans(1, 45, False, 0, 10)
    layer = drawing.layout.layer(*METAL1)
    for bottom, top in ((0, 0.5), (0.5 + space, 0.7 + space)):
        line = db.DPolygon(db.DBox(0, bottom, 3, top)).transformed(turn)
        drawing.top.shapes(layer).insert(line)


def m1_diagonal_020(drawing):
    diagonal_pair(drawing, 0.20)


def m1_diagonal_025(drawing):
    diagonal_pair(drawing, 0.25)


def m1_huge_060(drawing):
    drawing.device()
    drawing.pair(METAL1, 12, 12, 0.6)


def m1_huge_050(drawing):
    drawing.device()
    drawing.pair(METAL1, 12, 12, 0.5)


def m1_huge_run_10(drawing):
    drawing.device()
    staggered_pair(drawing, METAL1, 12, 10, 0.5)


def m1_huge_width_10(drawing):
    drawing.device()
    drawing.box(METAL1, 0, 10, 10, 22)
    drawing.box(METAL1, 10.5, 10, 20.5, 22)


# METAL2 TO METAL5

def metaln_space_023(layer):
    def draw(drawing):
        drawing.device()
        drawing.pair(layer, 0.5, 2, 0.23)
    return draw


def m2_space_024(drawing):
    drawing.device()
    drawing.pair(METAL2, 0.5, 2, 0.24)


def m2_narrow_022(drawing):
    drawing.device()
    drawing.pair(METAL2, 0.35, 2, 0.22)


def m3_huge_050(drawing):
    drawing.device()
    drawing.pair(METAL3, 12, 12, 0.5)


# TOPMETAL2

def tm2_run_60(drawing):
    drawing.device()
    drawing.pair(TOPMETAL2, 6, 60, 4)


def tm2_run_40(drawing):
    drawing.device()
    drawing.pair(TOPMETAL2, 6, 40, 4)


def tm2_space_5(drawing):
    drawing.device()
    drawing.pair(TOPMETAL2, 6, 60, 5)


def tm2_width_4(drawing):
    drawing.device()
    drawing.pair(TOPMETAL2, 4, 60, 4)


# EACH LIMIT
# For every wide-spacing rule, a pair that breaks it (1.2 x width, 1.5 x run,
# 0.9 x space) and three pairs that meet it by one limit each.

LIMITS = {
    "m1e": (METAL1, 0.3, 1.0, 0.22),
    "m1f": (METAL1, 10.0, 10.0, 0.6),
    "m2e": (METAL2, 0.39, 1.0, 0.24),
    "m2f": (METAL2, 10.0, 10.0, 0.6),
    "m3e": (METAL3, 0.39, 1.0, 0.24),
    "m3f": (METAL3, 10.0, 10.0, 0.6),
    "m4e": (METAL4, 0.39, 1.0, 0.24),
    "m4f": (METAL4, 10.0, 10.0, 0.6),
    "m5e": (METAL5, 0.39, 1.0, 0.24),
    "m5f": (METAL5, 10.0, 10.0, 0.6),
    "tm2br": (TOPMETAL2, 5.0, 50.0, 5.0),
}


def staggered_pair(drawing, layer, width, run, space, y=10):
    # Stagger the second line so the run can be shorter than the width.
    length = 2 * max(width, run)
    drawing.box(layer, 0, y, length, y + width)
    top = y + width + space
    drawing.box(layer, length - run, top, 2 * length - run, top + width)


def limit_case(layer, width, run, space):
    def draw(drawing):
        drawing.device()
        staggered_pair(drawing, layer, round(width, 3), round(run, 3), round(space, 3))
    return draw


def limit_cases():
    cases = {}
    for label, (layer, width, run, space) in LIMITS.items():
        cases[f"{label}_break"] = limit_case(layer, 1.2 * width, 1.5 * run, 0.9 * space)
        cases[f"{label}_at_space"] = limit_case(layer, 1.2 * width, 1.5 * run, space)
        cases[f"{label}_at_run"] = limit_case(layer, 1.2 * width, run, 0.9 * space)
        cases[f"{label}_at_width"] = limit_case(layer, width, 1.5 * run, 0.9 * space)
    return cases


# EVERY RULE MET

def all_pass(drawing):
    drawing.device()
    drawing.box(ACTIV, 15, 0, 16, 1)
    drawing.box(NWELL, 40, -2, 46, 4)
    drawing.box(ACTIV, 42, 0, 43, 1)
    drawing.pair(METAL1, 0.5, 2, 0.22)
    drawing.pair(METAL1, 0.25, 2, 0.18, y=15)
    drawing.pair(METAL1, 12, 12, 0.6, y=20)
    for layer in METALN.values():
        drawing.pair(layer, 0.5, 2, 0.24)
    drawing.pair(METAL5, 12, 12, 0.6, y=20)
    drawing.pair(TOPMETAL2, 6, 60, 5)


CASES = {
    "all_pass": all_pass,
    "lu_near": lu_near,
    "lu_far": lu_far,
    "lu_partial": lu_partial,
    "lu_diagonal_near": lu_diagonal_near,
    "lu_diagonal_far": lu_diagonal_far,
    "lu_uncontacted": lu_uncontacted,
    "lu_tie_in_nwell": lu_tie_in_nwell,
    "lu_gate_on_tie": lu_gate_on_tie,
    "lu_ntap_far": lu_ntap_far,
    "m1_space_020": m1_space_020,
    "m1_space_022": m1_space_022,
    "m1_narrow_018": m1_narrow_018,
    "m1_width_030": m1_width_030,
    "m1_run_1": m1_run_1,
    "m1_wide_beside_narrow": m1_wide_beside_narrow,
    "m1_notch": m1_notch,
    "m1_merged": m1_merged,
    "m1_hierarchy": m1_hierarchy,
    "m1_wide_end_1": m1_wide_end_1,
    "m1_wide_end_15": m1_wide_end_15,
    "m1_stub": m1_stub,
    "m1_diagonal_020": m1_diagonal_020,
    "m1_diagonal_025": m1_diagonal_025,
    "m1_huge_060": m1_huge_060,
    "m1_huge_050": m1_huge_050,
    "m1_huge_run_10": m1_huge_run_10,
    "m1_huge_width_10": m1_huge_width_10,
    **{f"{name}_space_023": metaln_space_023(layer) for name, layer in METALN.items()},
    "m2_space_024": m2_space_024,
    "m2_narrow_022": m2_narrow_022,
    "m3_huge_050": m3_huge_050,
    "tm2_run_60": tm2_run_60,
    "tm2_run_40": tm2_run_40,
    "tm2_space_5": tm2_space_5,
    "tm2_width_4": tm2_width_4,
    **limit_cases(),
}


def draw_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, draw in CASES.items():
        drawing = Drawing(name)
        draw(drawing)
        paths[name] = drawing.write(folder)
    return paths


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent
    for path in draw_all(target).values():
        print(path)
