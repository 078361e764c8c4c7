"""check-rings: active MIM units faced on all four sides, transistors inside closed tap rings.

A unit is one capm shape (merged, flattened).  It is ACTIVE when its top plate
(the capm, reached from met4 through via3 on capm) and its bottom plate (the
met3 under the capm) are two different nets that each carry a text label.
Every other unit is a DUMMY.  An active unit's edge is closed when some other
unit lies beyond it, at a gap of at most the edge's length, and spans the
whole edge.

A transistor is one merged piece of poly over diff, a pfet when it overlaps
nwell and an nfet otherwise.  An nfet is guarded when it lies wholly inside a
hole of the merged p+ tap (tap and psdm, outside nwell).  A pfet is guarded
when it lies wholly inside one nwell polygon and inside a hole of the merged
n+ tap (tap and nsdm) of that same polygon.  Tap pieces that touch only at a
corner are kept apart, so a ring closed by a corner point has no hole.

    python -m polnyq.checks.rings GDS CELL
"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from polnyq.layout.rules import (
    CAPM, DIFF, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_LABEL, NSDM, NWELL, POLY, PSDM,
    TAP, VIA2, VIA3,
)

SIDES = ("left", "right", "bottom", "top")
TAG = "check-rings"


class RingCheckError(Exception):
    """The input cannot be checked (missing file, bad GDS, missing cell, no capm and no gate)."""


@dataclass(frozen=True)
class Unit:
    box: kdb.Box          # bounding box of the capm shape, dbu
    active: bool
    top: str | None = None      # label of the top-plate net
    bottom: str | None = None   # label of the bottom-plate net


@dataclass(frozen=True)
class Transistor:
    box: kdb.Box          # bounding box of the gate, dbu
    kind: str             # nfet or pfet
    guarded: bool


@dataclass
class RingReport:
    cell: str
    dbu: float
    units: list[Unit]
    open_edges: list[str]
    transistors: list[Transistor] = field(default_factory=list)
    unguarded: list[str] = field(default_factory=list)

    @property
    def active(self) -> int:
        return sum(u.active for u in self.units)

    @property
    def dummies(self) -> int:
        return len(self.units) - self.active

    @property
    def guarded(self) -> int:
        return sum(t.guarded for t in self.transistors)

    @property
    def passed(self) -> bool:
        return not self.open_edges and not self.unguarded

    def summary(self) -> str:
        counts = []
        if self.passed:
            if self.units:
                counts.append(f"{self.active} active units, {self.dummies} dummy units")
            if self.transistors:
                counts.append(f"{len(self.transistors)} transistors, {self.guarded} guarded")
            return f"{TAG} PASS: " + ", ".join(counts)
        if self.units:
            counts.append(f"{len(self.open_edges)} open edges")
        if self.transistors:
            counts.append(f"{len(self.unguarded)} transistors without a guard ring")
        return f"{TAG} FAIL: " + ", ".join(counts)


def _load(gds_path: str, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not os.path.isfile(gds_path):
        raise RingCheckError(f"no such file: {gds_path}")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as exc:
        raise RingCheckError(f"cannot read {gds_path}: {str(exc).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise RingCheckError(f"cell {cell!r} not found in {gds_path}")
    # KLayout reads a reference to an undefined structure as an empty ghost cell, which
    # would hide its devices from the check, so we refuse such a file.
    ghosts = sorted(layout.cell(index).name for index in top.called_cells()
                    if layout.cell(index).is_ghost_cell())
    if ghosts:
        raise RingCheckError(f"cell {cell!r} places cells not defined in {gds_path}: {', '.join(ghosts)}")
    top.flatten(True)
    return layout, top


def _connectivity(layout: kdb.Layout, top: kdb.Cell):
    """Extract the nets; returns (l2n, capm layer, met3 layer)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    poly = {ld: l2n.make_polygon_layer(layout.layer(*ld), f"{ld[0]}_{ld[1]}")
            for ld in (CAPM, MET2, MET3, MET4, VIA2, VIA3)}
    capm, met2, met3, met4, via2, via3 = (poly[ld] for ld in (CAPM, MET2, MET3, MET4, VIA2, VIA3))
    via3_cap = via3 & capm          # top plate contact
    via3_m3 = via3 - capm           # ordinary met3-met4 via
    l2n.register(via3_cap, "via3_on_capm")
    l2n.register(via3_m3, "via3_off_capm")
    for layer in poly.values():
        l2n.connect(layer)
    for a, b in ((capm, via3_cap), (via3_cap, met4), (met3, via3_m3), (via3_m3, met4),
                 (met2, via2), (via2, met3)):
        l2n.connect(a, b)
    # labels: on the label purpose or as texts on the drawing layer itself
    for metal, drawing, label in ((met2, MET2, MET2_LABEL), (met3, MET3, MET3_LABEL),
                                  (met4, MET4, MET4_LABEL)):
        for ld in (drawing, label):
            texts = l2n.make_text_layer(layout.layer(*ld), f"text_{ld[0]}_{ld[1]}")
            l2n.connect(metal, texts)
    l2n.extract_netlist()
    return l2n, capm, met3


def _inside_point(region: kdb.Region, dbu: float) -> kdb.DPoint | None:
    """A point strictly inside the region's first polygon (vertex mean of a convex piece)."""
    for polygon in region.each():
        piece = polygon.decompose_convex()[0]
        pts = list(piece.each_point())
        x = sum(p.x for p in pts) / len(pts)
        y = sum(p.y for p in pts) / len(pts)
        return kdb.DPoint(x * dbu, y * dbu)
    return None


def _labelled_net(l2n, region: kdb.Region, point: kdb.DPoint | None):
    net = l2n.probe_net(region, point) if point is not None else None
    return net if net is not None and net.name else None


def _faces(box: kdb.Box, side: str, others: list[kdb.Box]) -> bool:
    length = box.height() if side in ("left", "right") else box.width()
    for o in others:
        if side == "left":
            gap, covers = box.left - o.right, o.bottom <= box.bottom and o.top >= box.top
        elif side == "right":
            gap, covers = o.left - box.right, o.bottom <= box.bottom and o.top >= box.top
        elif side == "bottom":
            gap, covers = box.bottom - o.top, o.left <= box.left and o.right >= box.right
        else:
            gap, covers = o.bottom - box.top, o.left <= box.left and o.right >= box.right
        if 0 <= gap <= length and covers:
            return True
    return False


def _um(value: float) -> str:
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _flat(layout: kdb.Layout, top: kdb.Cell, ld: tuple[int, int]) -> kdb.Region:
    return kdb.Region(top.begin_shapes_rec(layout.layer(*ld)))


def _mim_units(layout: kdb.Layout, top: kdb.Cell, shapes: kdb.Region, cell: str):
    """Classify the MIM units and list the open edges of the active ones."""
    dbu = layout.dbu
    l2n, capm, met3 = _connectivity(layout, top)
    met3_flat = _flat(layout, top, MET3)

    units = []
    for polygon in shapes.each():
        unit = kdb.Region(polygon)
        top_net = _labelled_net(l2n, capm, _inside_point(unit, dbu))
        bottom_net = _labelled_net(l2n, met3, _inside_point(met3_flat & unit, dbu))
        active = (top_net is not None and bottom_net is not None
                  and top_net.cluster_id != bottom_net.cluster_id)
        units.append(Unit(polygon.bbox(), active, top_net and top_net.name, bottom_net and bottom_net.name))
    if not any(unit.active for unit in units):
        raise RingCheckError(f"cell {cell!r} has no active MIM unit (none with both plates on labelled nets)")

    problems = []
    for unit in units:
        if not unit.active:
            continue
        others = [u.box for u in units if u is not unit]
        b = unit.box
        x, y = (b.left + b.right) / 2, (b.bottom + b.top) / 2
        for order, side in enumerate(SIDES):
            if not _faces(b, side, others):
                line = (f"open edge: active unit at ({_um(x * dbu)}, {_um(y * dbu)}) um, "
                        f"{side} side faces no unit")
                problems.append(((x, y, order), line))
    return units, [line for _, line in sorted(problems)]


def _holes(ring: kdb.Region) -> list[kdb.Region]:
    # min coherence splits pieces that only kiss at a corner, so such a ring keeps no hole
    holes = []
    for polygon in ring.merged(True, 0).each():
        for n in range(polygon.holes()):
            holes.append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(n)))))
    return holes


def _enclosed(gate: kdb.Region, holes: list[kdb.Region]) -> bool:
    return any((gate - hole).is_empty() for hole in holes)


def _guard_rings(layout: kdb.Layout, top: kdb.Cell, gates: kdb.Region):
    """Classify the gates and list those outside a closed tap ring of their type."""
    dbu = layout.dbu
    nwell = _flat(layout, top, NWELL).merged(True, 0)
    wells = [kdb.Region(polygon) for polygon in nwell.each()]
    tap = _flat(layout, top, TAP)
    ptap_holes = _holes((tap & _flat(layout, top, PSDM)) - nwell)
    ntap = tap & _flat(layout, top, NSDM)
    ntap_holes = {}

    transistors, problems = [], []
    for polygon in gates.each():
        gate = kdb.Region(polygon)
        if (gate & nwell).is_empty():
            kind, ring = "nfet", "p+ tap ring"
            guarded = _enclosed(gate, ptap_holes)
        else:
            # a gate straddling the well edge finds no well and fails
            kind, ring = "pfet", "n+ tap ring in its n-well"
            guarded = False
            for index, well in enumerate(wells):
                if (gate - well).is_empty():
                    if index not in ntap_holes:
                        ntap_holes[index] = _holes(ntap & well)
                    guarded = _enclosed(gate, ntap_holes[index])
                    break
        b = polygon.bbox()
        transistors.append(Transistor(b, kind, guarded))
        if not guarded:
            x, y = (b.left + b.right) / 2, (b.bottom + b.top) / 2
            line = (f"no guard ring: {kind} gate at ({_um(x * dbu)}, {_um(y * dbu)}) um "
                    f"is not enclosed by a closed {ring}")
            problems.append(((x, y), line))
    return transistors, [line for _, line in sorted(problems)]


def check_rings(gds_path: str, cell: str) -> RingReport:
    """Check the MIM units and the guard rings of the transistors of `cell`."""
    layout, top = _load(str(gds_path), cell)
    shapes = _flat(layout, top, CAPM).merged()
    gates = (_flat(layout, top, POLY) & _flat(layout, top, DIFF)).merged()
    if shapes.is_empty() and gates.is_empty():
        raise RingCheckError(f"cell {cell!r} has no MIM unit and no transistor "
                             f"(no capm shape on {CAPM[0]}/{CAPM[1]}, no poly over diff)")

    units, open_edges = ([], []) if shapes.is_empty() else _mim_units(layout, top, shapes, cell)
    transistors, unguarded = _guard_rings(layout, top, gates)
    return RingReport(cell, layout.dbu, units, open_edges, transistors, unguarded)


def run(gds: str, cell: str) -> int:
    """CLI body: print open edges, unguarded gates and a verdict line; 0 pass, 1 fail, 2 error."""
    try:
        report = check_rings(gds, cell)
    except RingCheckError as exc:
        print(f"{TAG} ERROR: {exc}")
        return 2
    for line in report.open_edges + report.unguarded:
        print(line)
    print(report.summary())
    return 0 if report.passed else 1


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 2:
        print(f"{TAG} ERROR: usage: python -m polnyq.checks.rings GDS CELL")
        return 2
    return run(args[0], args[1])


if __name__ == "__main__":
    sys.exit(main())
