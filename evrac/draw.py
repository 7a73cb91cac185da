from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import tech


def dbu(value):
    return int(round(value / tech.DBU))


def box(x1, y1, x2, y2):
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def layer_index(layout, name):
    return layout.layer(*tech.layer(name))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer_index(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def label(cell, name, text, x, y):
    cell.shapes(layer_index(cell.layout(), name)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def region(cell, name):
    """Merged shapes of a kit layer in a cell and below it; empty where the layer is absent."""
    index = cell.layout().find_layer(*tech.layer(name))
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def read_layout(path, parameter):
    """A layout read from a file; a missing or unreadable file stops with one line naming the parameter."""
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"{parameter}: {path} is missing, allowed: a GDS or OASIS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise tech.EvracError(f"{parameter}: {path} is unreadable ({str(error).splitlines()[0]}), allowed: a GDS or OASIS file") from None
    return layout
