try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import draw, params, tech
from evrac.primitives import mos

DEFAULTS = {"l": "0.13u", "w": "1.0u", "gate_contact": "left"}


def dummy_gate(cell, **given):
    """One lv nmos gate along x across w of N+ Activ, contacted N+ below and above it, and the gate contacted at
    one end; the lower-left Activ corner is the origin."""
    values = dict(DEFAULTS, **given)
    params.known(given, DEFAULTS, "dummy_gate")
    side = params.choice("gate_contact", values["gate_contact"], ("left", "right"))

    # drawn as a one-finger mos along x, then turned a quarter so the gate runs along x
    info = mos.mos(cell, type="nmos", flavour="lv", w=values["w"], l=values["l"], nf="1",
                   gate_contact="top" if side == "left" else "bottom")
    trans = db.Trans(1, False, draw.dbu(info["w"]), 0)
    layout = cell.layout()
    for index in layout.layer_indexes():
        cell.shapes(index).transform(trans)

    def turned(box):
        placed = draw.box(*box).transformed(trans)
        return tuple(round(value * tech.DBU, 3) for value in (placed.left, placed.bottom, placed.right, placed.top))

    low, high = (turned(region["metal"]) for region in info["regions"])
    gate = turned((info["gates"][0][0], 0.0, info["gates"][0][1], info["w"]))
    return {
        "model": info["model"],
        "activ": turned(info["activ"]),
        "gate": (gate[1], gate[3]),
        "low_metal": low,
        "high_metal": high,
        "gate_metal": turned(info["gate_metal"][0]),
        "contacts": info["contact_rows"],
        "w": info["w"],
        "l": info["l"],
    }
