from evrac.build import make_cell
from evrac.tech import EvracError


def place(layout, cell, **values):
    """Builds one Evrac cell into a klayout.db layout and returns it, flat."""
    return make_cell(layout, cell, values)


__all__ = ["EvracError", "place"]
