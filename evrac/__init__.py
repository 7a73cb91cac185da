from evrac.tech import EvracError


def place(layout, cell, **values):
    """Builds one Evrac cell into a klayout.db layout and returns it, flat."""
    # build loads klayout and every cell, which the bench and report scripts never need
    from evrac.build import make_cell

    return make_cell(layout, cell, values)


__all__ = ["EvracError", "place"]
