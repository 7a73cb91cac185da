_START = [name for name in list(globals()) if not name.startswith("__")]

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import params, tech
from evrac.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent


def make_cell(layout, cell, values):
    """Builds a cell in a scratch layout, so bad input leaves the caller's layout untouched."""
    if cell not in CELLS:
        raise tech.EvracError(f"cell: '{cell}' is unknown, allowed: {', '.join(CELLS)}")
    module = CELLS[cell]
    values = {key: str(value) for key, value in values.items()}
    params.known(values, module.DEFAULTS, cell)
    scratch = db.Layout()
    scratch.dbu = tech.DBU
    built = module.build(scratch, cell, dict(module.DEFAULTS, **values))
    built.flatten(True)
    target = layout.create_cell(cell)
    target.copy_tree(built)
    return target


def write_gds(cell, values, folder=None):
    layout = db.Layout()
    layout.dbu = tech.DBU
    built = make_cell(layout, cell, values)
    folder = Path(folder) if folder else ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path, built


NOT_PARAMETERS = {"pya", "sys", "_getattr_with_child_objects", "_qt_signal", "_qt_slot"}


def _given():
    """Parameters from klayout -rd name=value, or from name=value arguments."""
    if __name__ == "__main__" and "cell" not in globals() and len(sys.argv) > 1:
        pairs = {}
        for argument in sys.argv[1:]:
            if "=" not in argument:
                raise tech.EvracError(f"argument: '{argument}' is not name=value, allowed: cell=NAME and the cell's parameters")
            key, value = argument.split("=", 1)
            pairs[key] = value
        return pairs
    return {key: str(globals()[key]) for key in _START if key not in NOT_PARAMETERS}


def main():
    given = _given()
    if "cell" not in given:
        raise tech.EvracError(f"cell: not given, allowed: {', '.join(CELLS)}")
    cell = given.pop("cell")
    path, _ = write_gds(cell, given)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


if __name__ == "__main__" or "cell" in globals():
    try:
        main()
    except tech.EvracError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
