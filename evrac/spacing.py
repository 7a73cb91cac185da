"""The 5 um device-diffusion rule around Evrac clamps, and guard ring closure, on a placed layout.

    python3 evrac/spacing.py LAYOUT.gds [TOP]
"""
import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import draw, tech

LIMIT = 5.0
CLAMPS = ("ev_clamp_", "ev_scr_")
GUARD = "ev_guard_dh"
EVRAC = "ev_"
FILL = "sg13g2_fill_"
ORIENTS = {0: "R0", 1: "R90", 2: "R180", 3: "R270", 4: "MX", 5: "M45", 6: "MY", 7: "M135"}


# an Evrac cell at other parameters than its default carries them after its library name: ev_guard_dh_20
PARAMETERS = re.compile(r"(_(\d+|nf\d+))+$")


def _base(name):
    """A cell's library name, without KLayout's $N suffix for variants or an Evrac cell's parameters."""
    name = name.split("$", 1)[0]
    return PARAMETERS.sub("", name) if name.startswith(EVRAC) else name


class Placed:
    def __init__(self, cell, trans, boundary, device):
        self.name = _base(cell.name)
        self.cell = cell
        self.trans = trans
        self.boundary = boundary
        self.device = device

    def where(self, dbu):
        corner = self.boundary.p1
        return f"{self.name} at ({corner.x * dbu:g}, {corner.y * dbu:g}) {ORIENTS[self.trans.rot()]}"


def _region(cell, index):
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


class Layers:
    def __init__(self, layout):
        self.layout = layout
        self.index = {name: layout.find_layer(*tech.layer(name))
                      for name in ("Activ", "pSD", "NWell", "prBoundary.boundary")}
        self.cache = {}

    def of(self, cell):
        if cell.cell_index() not in self.cache:
            activ = _region(cell, self.index["Activ"])
            psd = _region(cell, self.index["pSD"])
            nwell = _region(cell, self.index["NWell"])
            device = ((activ - psd - nwell) + (activ & psd & nwell)).merged()
            boundary = _region(cell, self.index["prBoundary.boundary"]).bbox()
            self.cache[cell.cell_index()] = (activ, device, boundary if not boundary.empty() else cell.bbox())
        return self.cache[cell.cell_index()]


def placements(layout, top):
    """Every instance of the top cell, array members one by one."""
    layers = Layers(layout)
    found = []
    for inst in top.each_inst():
        cell = layout.cell(inst.cell_index)
        _, device, boundary = layers.of(cell)
        members = inst.cell_inst.each_cplx_trans() if inst.is_complex() else inst.cell_inst.each_trans()
        for trans in members:
            trans = db.ICplxTrans(trans)
            found.append(Placed(cell, trans, boundary.transformed(trans), device.transformed(trans)))
    return found, layers


def _segment_point(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def _crosses(a, b, c, d):
    def side(p, q, r):
        value = (q.x - p.x) * (r.y - p.y) - (q.y - p.y) * (r.x - p.x)
        return (value > 0) - (value < 0)

    return side(a, b, c) * side(a, b, d) <= 0 and side(c, d, a) * side(c, d, b) <= 0


def _edges_apart(e, f):
    if _crosses(e.p1, e.p2, f.p1, f.p2) and (e.bbox().overlaps(f.bbox()) or e.bbox().touches(f.bbox())):
        return 0.0
    return min(_segment_point(e.p1.x, e.p1.y, f.p1.x, f.p1.y, f.p2.x, f.p2.y),
               _segment_point(e.p2.x, e.p2.y, f.p1.x, f.p1.y, f.p2.x, f.p2.y),
               _segment_point(f.p1.x, f.p1.y, e.p1.x, e.p1.y, e.p2.x, e.p2.y),
               _segment_point(f.p2.x, f.p2.y, e.p1.x, e.p1.y, e.p2.x, e.p2.y))


def _box_apart(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def distance(a, b):
    """Least distance in database units between two regions; 0 where they touch or overlap."""
    if a.is_empty() or b.is_empty():
        return math.inf
    if not (a & b).is_empty() or not a.interacting(b).is_empty():
        return 0.0
    pairs = sorted(((_box_apart(p.bbox(), q.bbox()), p, q) for p in a.each() for q in b.each()),
                   key=lambda item: item[0])
    best = math.inf
    for bound, p, q in pairs:
        if bound >= best:
            break
        for e in p.each_edge():
            for f in q.each_edge():
                best = min(best, _edges_apart(e, f))
    return best


def _shared_rows(a, b):
    low, high = max(a.bottom, b.bottom), min(a.top, b.top)
    return (low, high) if high > low else None


def _guarded(clamp, other, guards, rows):
    low, high = rows
    if other.boundary.left >= clamp.boundary.right:
        span = (clamp.boundary.right, other.boundary.left)
    elif other.boundary.right <= clamp.boundary.left:
        span = (other.boundary.right, clamp.boundary.left)
    else:
        return False
    return any(span[0] <= g.boundary.left and g.boundary.right <= span[1]
               and g.boundary.bottom <= low and g.boundary.top >= high for g in guards)


def _ring_faults(activ, boundary):
    """Activ loops of a guard that are not one closed ring; rail tap strips run edge to edge."""
    faults = []
    rings = [polygon for polygon in activ.each()
             if not (polygon.bbox().left <= boundary.left and polygon.bbox().right >= boundary.right)]
    if not rings:
        return [(None, "holds no guard ring")]
    for polygon in rings:
        if polygon.holes() == 0:
            faults.append((polygon.bbox(), "is open"))
        elif polygon.holes() > 1:
            faults.append((polygon.bbox(), f"has {polygon.holes()} openings inside, allowed: one closed loop"))
    return faults


def _box_text(box, dbu):
    return f"({box.left * dbu:g}, {box.bottom * dbu:g}; {box.right * dbu:g}, {box.top * dbu:g})"


def check(layout, top):
    """Violations as lines, the nearest clamp-to-cell pair, and counts."""
    dbu = layout.dbu
    limit = LIMIT / dbu - 0.5
    placed, layers = placements(layout, top)
    clamps = [p for p in placed if p.name.startswith(CLAMPS)]
    guards = [p for p in placed if p.name == GUARD]
    others = [p for p in placed
              if not p.name.startswith(EVRAC) and not p.name.startswith(FILL) and not p.device.is_empty()]
    lines, nearest = [], None

    for clamp in clamps:
        if clamp.device.is_empty():
            lines.append(f"spacing: {clamp.where(dbu)} has no device diffusion, allowed: a clamp with devices")
            continue
        # nearest first; exact distances only where they can matter
        ranked = sorted(others, key=lambda other: _box_apart(clamp.device.bbox(), other.device.bbox()))
        for other in ranked:
            bound = _box_apart(clamp.device.bbox(), other.device.bbox())
            rows = _shared_rows(clamp.boundary, other.boundary)
            unguarded = rows and not _guarded(clamp, other, guards, rows)
            if bound >= limit and not unguarded and nearest is not None and bound >= nearest[0]:
                continue
            apart = distance(clamp.device, other.device)
            if nearest is None or apart < nearest[0]:
                nearest = (apart, clamp, other)
            if apart < limit:
                lines.append(f"spacing: {clamp.where(dbu)} and {other.where(dbu)}: {apart * dbu:.3f} um, "
                             f"allowed: at least {LIMIT:g} um")
            if unguarded:
                lines.append(f"guard: {clamp.where(dbu)} and {other.where(dbu)} share a row with no {GUARD} "
                             f"between: {apart * dbu:.3f} um")

    for guard in guards:
        activ, _, boundary = layers.of(guard.cell)
        for box, fault in _ring_faults(activ, boundary):
            at = "" if box is None else " at " + _box_text(box.transformed(guard.trans), dbu)
            lines.append(f"ring: {guard.where(dbu)}: guard ring{at} {fault}")

    return {"violations": lines, "nearest": nearest, "clamps": len(clamps), "cells": len(others), "guards": len(guards)}


def load(path, top_name=None):
    path = Path(path)
    layout = draw.read_layout(path, "layout")
    tops = [cell for cell in layout.top_cells()]
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise tech.EvracError(f"top: '{top_name}' is not in {path.name}, allowed: {', '.join(c.name for c in tops)}")
    elif len(tops) != 1:
        raise tech.EvracError(f"top: {path.name} has {len(tops)} top cells, allowed: one, or name it")
    else:
        top = tops[0]
    return layout, top


def report(result, dbu):
    lines = list(result["violations"])
    if result["nearest"] is not None:
        apart, clamp, other = result["nearest"]
        lines.append(f"nearest: {clamp.where(dbu)} and {other.where(dbu)}: {apart * dbu:.3f} um")
    lines.append(f"spacing check: {len(result['violations'])} violations; {result['clamps']} clamps, "
                 f"{result['cells']} other cells with device diffusion, {result['guards']} guards")
    return lines


def main(argv):
    if len(argv) not in (1, 2):
        raise tech.EvracError("arguments: expected LAYOUT [TOP], allowed: a GDS or OASIS file and an optional top cell")
    layout, top = load(*argv)
    result = check(layout, top)
    print("\n".join(report(result, layout.dbu)))
    return 1 if result["violations"] else 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]), status=2)
