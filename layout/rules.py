#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# LATCH-UP LIMITS
TIE_REACH = 20.0  # um, LU.b
DISK_SIDES = 256  # inscribed polygon, at most 3 nm short of the circle at 20 um
DISTANCE_STEP = 0.002  # um, resolution of the reported distances

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class WideSpacing:
    name: str
    layer: str
    gds: tuple
    width: float  # um, a line must be wider than this
    run: float  # um, the parallel run must be longer than this
    space: float  # um, least space beside the wide part


WIDE_SPACING = [
    WideSpacing("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    WideSpacing("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    WideSpacing("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    WideSpacing("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    WideSpacing("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    WideSpacing("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    WideSpacing("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    WideSpacing("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    WideSpacing("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    WideSpacing("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    WideSpacing("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


# RESULTS

def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def um_box(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")


@dataclass
class Uncovered:
    box: db.Box
    farthest: float | None  # um from the nearest tie, None without any tie


@dataclass
class LatchupResult:
    cell: str
    dbu: float
    areas: int
    ties: int
    farthest: float | None
    uncovered: list

    name = "LU.b"

    @property
    def passed(self):
        return not self.uncovered

    def lines(self):
        if self.passed:
            if self.areas == 0:
                return [f"LU.b: pass, no N+ area outside a well in {self.cell}"]
            return [f"LU.b: pass, {counted(self.areas, 'N+ area')}, "
                    f"farthest {self.farthest:.2f} um from a tie"]
        ties = counted(self.ties, "contacted tie") if self.ties else "no contacted tie"
        lines = [f"LU.b: FAIL, {counted(len(self.uncovered), 'N+ piece')} beyond {TIE_REACH:g} um "
                 f"of a substrate tie ({counted(self.areas, 'N+ area')}, {ties})"]
        for piece in self.uncovered:
            where = um_box(piece.box, self.dbu)
            if piece.farthest is None:
                lines.append(f"  N+ at {where}, no contacted substrate tie in {self.cell}")
            else:
                lines.append(f"  N+ at {where}, reaches {piece.farthest:.2f} um from the nearest tie")
        return lines


@dataclass
class Unjudged:
    name: str
    reason: str

    passed = False

    def lines(self):
        return [f"{self.name}: FAIL, {self.reason}"]


@dataclass
class Violation:
    space: float  # um
    run: float  # um, parallel run of the wide part
    pair: db.EdgePair


@dataclass
class SpacingResult:
    rule: WideSpacing
    dbu: float
    shapes: int
    violations: list

    @property
    def name(self):
        return self.rule.name

    @property
    def passed(self):
        return not self.violations

    def lines(self):
        title = f"{self.rule.name} wide spacing"
        if self.shapes == 0:
            return [f"{title}: pass, no {self.rule.layer} shapes"]
        if self.passed:
            return [f"{title}: pass"]
        lines = [f"{title}: FAIL, {counted(len(self.violations), 'space')} below "
                 f"{self.rule.space:g} um beside {self.rule.layer} wider than {self.rule.width:g} um"]
        for violation in self.violations:
            lines.append(f"  {violation.space:.3f} um over {violation.run:.3f} um "
                         f"at {um_box(violation.pair.bbox(), self.dbu)}")
        return lines


# INPUT

def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"no cell {cell} in {path}")
        return layout, top
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleError(f"{path} has several top cells ({names}), name one with --cell")
    return layout, tops[0]


def layer_region(layout, cell, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{value:g} um is no whole number of the database unit {dbu:g} um")
    return round(steps)


# LU.b

def disk(radius):
    # Vertices are truncated toward the centre, so the polygon lies inside the circle.
    points = []
    for k in range(DISK_SIDES):
        angle = 2 * math.pi * k / DISK_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    if radius <= 0:
        return ties
    return ties.minkowski_sum(disk(radius)).merged()


def farthest(targets, ties, low, high, step):
    while high - low > step:
        middle = (low + high) / 2
        if (targets - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = layer_region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {cell.name}, nothing to judge")
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL)
    gatpoly = layer_region(layout, cell, GATPOLY)
    cont = layer_region(layout, cell, CONT)

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell - gatpoly).overlapping(cont)
    limit = to_dbu(TIE_REACH, dbu)
    step = max(1, round(DISTANCE_STEP / dbu))

    if ties.is_empty():
        pieces = [Uncovered(polygon.bbox(), None) for polygon in nplus.each()]
        return LatchupResult(cell.name, dbu, nplus.count(), 0, None, pieces)

    outside = nplus - reach(ties, limit)
    pieces = []
    for polygon in outside.each():
        span = polygon.bbox() + ties.bbox()
        bound = math.ceil(math.hypot(span.width(), span.height())) + step
        distance = farthest(db.Region(polygon), ties, limit, bound, step)
        pieces.append(Uncovered(polygon.bbox(), distance * dbu))

    worst = None
    if not pieces and not nplus.is_empty():
        worst = farthest(nplus, ties, 0, limit, step) * dbu
    return LatchupResult(cell.name, dbu, nplus.count(), ties.count(), worst, pieces)


# WIDE-LINE SPACING

def projected_overlap(part, other):
    length = other.length()
    if length == 0:
        return 0.0
    dx, dy = other.dx() / length, other.dy() / length
    ends = sorted((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy
                  for point in (part.p1, part.p2))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def wide_run(edge, other, wide):
    run = 0.0
    for part in (db.Edges([edge]) & wide).each():
        run = max(run, projected_overlap(part, other))
    return run


def is_manhattan(edge):
    return edge.dx() == 0 or edge.dy() == 0


def check_wide_spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = layer_region(layout, cell, rule.gds)
    half = to_dbu(rule.width / 2, dbu)
    run = to_dbu(rule.run, dbu)
    space = to_dbu(rule.space, dbu)

    # Sizing back restores Manhattan edges exactly, but a slanted edge of the wide
    # part, and each end of a slanted violation, can land a unit off the metal's
    # edge. Slanted edges are therefore clipped to the wide part grown by two units.
    wide = metal.sized(-half).sized(half) & metal
    slanted_wide = wide.sized(2)

    violations = []
    if not wide.is_empty():
        pairs = metal.space_check(space, False, db.Region.Projection, None, run + 1, None)
        for pair in pairs.each():
            parallel = 0.0
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                clip = wide if is_manhattan(edge) else slanted_wide
                parallel = max(parallel, wide_run(edge, other, clip))
            if parallel > run:
                violations.append(Violation(pair.distance() * dbu, parallel * dbu, pair))
    violations.sort(key=lambda violation: (violation.space, violation.pair.bbox().left))
    return SpacingResult(rule, dbu, metal.count(), violations)


# ALL RULES

def check_layout(layout, cell):
    try:
        results = [check_latchup(layout, cell)]
    except RuleError as error:
        results = [Unjudged("LU.b", str(error))]
    for rule in WIDE_SPACING:
        results.append(check_wide_spacing(layout, cell, rule))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="top cell, needed when the file has several")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
        results = check_layout(layout, top)
    except RuleError as error:
        print(f"rules: cannot check: {error}", file=sys.stderr)
        print("rules: FAIL")
        return 2

    for result in results:
        for line in result.lines():
            print(line)
    passed = all(result.passed for result in results)
    print("rules: PASS" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
