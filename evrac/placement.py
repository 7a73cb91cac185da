"""Placement lists, one `cell x y orientation [name=value ...]` a line, built into a layout.

(x, y) is the lower-left corner of the placed boundary in um, as in DEF.

    python3 evrac/placement.py LIST OUT.gds
"""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import build, draw, params, tech

# rotation and mirror about the x axis
ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}
KIT_PREFIX = "sg13g2_"
TOP = "placed"


def read(path):
    """Entries of a placement list; a garbled line stops with its number."""
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"placement list: {path} is missing, allowed: a text file of cell x y orientation lines")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path.name} line {number}"
        if len(words) < 4:
            raise tech.EvracError(f"{where}: '{line.strip()}' has {len(words)} fields, allowed: cell x y orientation [name=value ...]")
        cell, x, y, orient = words[:4]
        if not (cell.startswith("ev_") or cell.startswith(KIT_PREFIX)):
            raise tech.EvracError(f"{where}: cell '{cell}' is unknown, allowed: an Evrac cell or a {KIT_PREFIX} kit cell")
        values = {}
        for word in words[4:]:
            if "=" not in word or cell.startswith(KIT_PREFIX):
                raise tech.EvracError(f"{where}: '{word}' is not a parameter, allowed: name=value after an Evrac cell")
            key, value = word.split("=", 1)
            values[key] = value
        try:
            entry = {"cell": cell, "x": params.number("x", x, -100000, 100000),
                     "y": params.number("y", y, -100000, 100000),
                     "orient": params.choice("orientation", orient, ORIENTATIONS), "values": values}
        except tech.EvracError as error:
            raise tech.EvracError(f"{where}: {error}") from None
        entries.append(entry)
    if not entries:
        raise tech.EvracError(f"placement list: {path} places nothing, allowed: at least one cell x y orientation line")
    return entries


def _master(layout, entry, made, kit):
    key = (entry["cell"], tuple(sorted(entry["values"].items())))
    if key in made:
        return made[key]
    if entry["cell"].startswith(KIT_PREFIX):
        if kit[0] is None:
            kit[0] = db.Layout()
            kit[0].read(str(tech.kit_file(tech.STDCELL_GDS)))
        source = kit[0].cell(entry["cell"])
        if source is None:
            raise tech.EvracError(f"cell: '{entry['cell']}' is not in the kit's sg13g2_stdcell GDS, allowed: a kit standard cell")
        cell = layout.create_cell(entry["cell"])
        cell.copy_tree(source)
    else:
        cell = build.make_cell(layout, entry["cell"], entry["values"])
    made[key] = cell
    return cell


def layout_of(entries):
    """A layout whose top cell holds every entry."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(TOP)
    made, kit = {}, [None]
    for entry in entries:
        cell = _master(layout, entry, made, kit)
        boundary = draw.region(cell, "prBoundary.boundary").bbox()
        if boundary.empty():
            boundary = cell.bbox()
        turned = db.Trans(*ORIENTATIONS[entry["orient"]], 0, 0)
        corner = boundary.transformed(turned).p1
        shift = db.Vector(draw.dbu(entry["x"]) - corner.x, draw.dbu(entry["y"]) - corner.y)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift) * turned))
    return layout, top


def main(argv):
    if len(argv) != 2:
        raise tech.EvracError("arguments: expected LIST OUT.gds, allowed: a placement list and a GDS path")
    layout, _ = layout_of(read(argv[0]))
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]), status=2)
