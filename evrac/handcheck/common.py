import subprocess
from pathlib import Path

from evrac import draw, tech

ROOT = Path(__file__).resolve().parent.parent.parent
CLAMP = "ev_clamp_rc_dh"
VALUES = ROOT / "build" / "signoff" / "evrac" / "spec" / "values.csv"
LIBRARIES = ROOT / "lib"
RUNS = ROOT / "build" / "handcheck"


def compare(simulated, hand, quantity, unit, band):
    """Ratio of simulated to hand figure, refused outside its band."""
    if hand <= 0 or simulated <= 0:
        raise tech.EvracError(f"{quantity}: simulated {simulated:g} {unit} and hand {hand:g} {unit}, allowed: both above 0")
    ratio = simulated / hand
    low, high = band
    if not low <= ratio <= high:
        raise tech.EvracError(f"ratio: {ratio:.3f} of simulated to hand {quantity}, allowed: {low} to {high}")
    return ratio


def band(limits):
    return f"{limits[0]} to {limits[1]}"


def shown(path):
    """A path as the report names it, relative to the project where it lies inside."""
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_gds(gds, cell):
    path = Path(gds)
    layout = draw.read_layout(path, "gds")
    top = layout.cell(cell)
    if top is None:
        raise tech.EvracError(f"gds: {path} has no cell {cell}, allowed: the cell it was built for")
    return layout, top


def of_half(region, top, half=None):
    """The polygons of a region whose centre lies in the upper or the lower half of the cell, parted at the middle of
    its Metal1, the VDD rail; the whole region for None."""
    if half is None:
        return region
    if half not in ("upper", "lower"):
        raise tech.EvracError(f"half: {half!r}, allowed: upper, lower or None")
    middle = draw.region(top, "Metal1").bbox().center().y
    found = draw.db.Region()
    for polygon in region.each():
        if (polygon.bbox().center().y >= middle) == (half == "upper"):
            found.insert(polygon)
    return found


def gate_area(gds, cell, oxide=None, half=None):
    """Drawn gate area, GatPoly over Activ and inside the given oxide layer if any, of one half if named, in um2."""
    layout, top = read_gds(gds, cell)
    gates = draw.region(top, "GatPoly") & draw.region(top, "Activ")
    if oxide:
        gates &= draw.region(top, oxide)
    area = of_half(gates, top, half).area() * layout.dbu ** 2
    if area <= 0:
        where = (f" inside {oxide}" if oxide else "") + (f" in the {half} half" if half else "")
        raise tech.EvracError(f"gds: {gds} holds no gate{where} in {cell}, allowed: a cell with such MOS gates")
    return area


def signoff_extract(cell):
    run = subprocess.run(["signoff", "extract", "signoff/evrac.toml", cell], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise tech.EvracError(f"signoff extract: exit {run.returncode} for {cell}, allowed: a clean extraction")
