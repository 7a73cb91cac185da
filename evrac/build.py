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


def canonical(value):
    """A parameter's value as a name says it: a whole number without sign, point or leading zeros."""
    text = str(value).strip()
    try:
        number = float(text)
    except ValueError:
        return text
    return str(int(number)) if number.is_integer() and number >= 0 else text


def cell_name(cell, values):
    """The library's name at the default parameters, and otherwise the name followed by each parameter that differs,
    as the kit names its widths (sg13g2_decap_4, sg13g2_decap_8): ev_guard_dh_20, ev_clamp_ggn_dh_nf48."""
    module = CELLS[cell]
    merged = dict(module.DEFAULTS, **values)
    parts = []
    for key, default in module.DEFAULTS.items():
        value = canonical(merged[key])
        if value != canonical(default):
            parts.append(value if key == "width_sites" else f"{key}{value}")
    return "_".join([cell, *parts])


def signature(cell, values):
    module = CELLS[cell]
    return f"{cell} " + " ".join(f"{key}={canonical(value)}" for key, value in sorted(dict(module.DEFAULTS, **values).items()))


def make_cell(layout, cell, values):
    """Builds a cell in a scratch layout, so bad input leaves the caller's layout untouched, and names it by its
    parameters; the same parameters give the same cell in one layout."""
    if cell not in CELLS:
        raise tech.EvracError(f"cell: '{cell}' is unknown, allowed: {', '.join(CELLS)}")
    module = CELLS[cell]
    values = {key: str(value) for key, value in values.items()}
    params.known(values, module.DEFAULTS, cell)
    scratch = db.Layout()
    scratch.dbu = tech.DBU
    built = module.build(scratch, cell, dict(module.DEFAULTS, **values))
    name = cell_name(cell, values)
    key = f"evrac.{name}"
    existing = layout.cell(name)
    if existing is not None:
        if layout.meta_info_value(key) == signature(cell, values):
            return existing
        raise tech.EvracError(f"cell: '{name}' is already in the layout and is no {cell} of these parameters, "
                              "allowed: a layout without another cell of that name")
    built.flatten(True)
    target = layout.create_cell(name)
    target.copy_tree(built)
    layout.add_meta_info(db.LayoutMetaInfo(key, signature(cell, values)))
    return target


def write_gds(cell, values, folder=None):
    layout = db.Layout()
    layout.dbu = tech.DBU
    built = make_cell(layout, cell, values)
    folder = Path(folder) if folder else ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{built.name}.gds"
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
