import sys
from pathlib import Path

if __name__ == "__main__" or __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import draw, tech
from evrac.primitives import PRIMITIVES, arrays, dummy_gate, mos, rppd, taps

LIBRARY = "Evrac"

DEFAULTS = {
    "mos": mos.DEFAULTS,
    "ntap1": taps.DEFAULTS,
    "ptap1": taps.DEFAULTS,
    "guard_ring": taps.RING_DEFAULTS,
    "contact_array": arrays.DEFAULTS,
    "via_array": arrays.VIA_DEFAULTS,
    "rppd": rppd.DEFAULTS,
    "dummy_gate": dummy_gate.DEFAULTS,
}


def _declaration(name):
    defaults = DEFAULTS[name]

    class Primitive(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            for key, value in defaults.items():
                self.param(key, self.TypeString, key, default=value)

        def display_text_impl(self):
            return name + "(" + ",".join(f"{key}={getattr(self, key)}" for key in defaults) + ")"

        def produce_impl(self):
            PRIMITIVES[name](self.cell, **{key: getattr(self, key) for key in defaults})

    Primitive.__name__ = name
    return Primitive()


def register():
    """Registers the Evrac library once per process."""
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found
    library = db.Library()
    library.description = "Evrac primitive PCells for IHP SG13G2"
    for name in DEFAULTS:
        library.layout().register_pcell(name, _declaration(name))
    library.layout().dbu = tech.DBU
    library.register(LIBRARY)
    return library


def geometry(name, **given):
    """Checks a primitive's parameters and returns its geometry, drawing nothing that stays."""
    if name not in PRIMITIVES:
        raise tech.EvracError(f"primitive: '{name}' is unknown, allowed: {', '.join(PRIMITIVES)}")
    scratch = db.Layout()
    scratch.dbu = tech.DBU
    return PRIMITIVES[name](scratch.create_cell(name), **given)


ORIENTATIONS = {"R0": 0, "R90": 1, "R180": 2, "R270": 3, "M0": 4, "M45": 5, "M90": 6, "M135": 7}


def instance(parent, name, x, y, orient="R0", **given):
    """Places one primitive at (x, y) as a PCell of the Evrac library; returns its geometry."""
    if orient not in ORIENTATIONS:
        raise tech.EvracError(f"orient: '{orient}' is unknown, allowed: {', '.join(ORIENTATIONS)}")
    info = geometry(name, **given)
    register()
    layout = parent.layout()
    variant = layout.create_cell(name, LIBRARY, dict(DEFAULTS[name], **given))
    code = ORIENTATIONS[orient]
    trans = db.Trans(code % 4, code >= 4, draw.dbu(x), draw.dbu(y))
    parent.insert(db.CellInstArray(variant.cell_index(), trans))
    info["trans"] = trans
    return info


def moved(info, box):
    """A box of a primitive's geometry, in the coordinates of the cell that holds it."""
    placed = draw.box(*box).transformed(info["trans"])
    return tuple(round(value * tech.DBU, 3) for value in (placed.left, placed.bottom, placed.right, placed.top))


def listing():
    register()
    library = db.Library.library_by_name(LIBRARY)
    lines = [f"library {LIBRARY}"]
    for name in DEFAULTS:
        declaration = library.layout().pcell_declaration(name)
        parts = [f"{item.name}={item.default!r}" for item in declaration.get_parameters()]
        lines.append(f"{name}: " + " ".join(parts))
    return "\n".join(lines)


# klayout -rd list=1 sets a global; python3 takes list=1 as an argument
if str(globals().get("list", "")) == "1" or (__name__ == "__main__" and "list=1" in sys.argv[1:]):
    print(listing())
elif __name__ == "__main__":
    register()
