import sys
from functools import lru_cache
from pathlib import Path

if __name__ == "__main__" and __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import draw, tech

MEASURED_CELLS = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_decap_4")


def _um(value):
    return round(value * tech.DBU, 3)


def _measure_cell(cell):
    boundary = draw.region(cell, "prBoundary.boundary").bbox()
    if boundary.empty():
        raise tech.EvracError(f"cell: {cell.name} has no prBoundary, allowed: a kit cell with a boundary")
    width, height = boundary.width(), boundary.height()

    def touching(name, y):
        return [box for box in (polygon.bbox() for polygon in draw.region(cell, name).each())
                if box.bottom <= y <= box.top and box.width() >= width]

    rails = {}
    for rail, y in (("VSS", 0), ("VDD", height)):
        shapes = touching("Metal1.pin", y)
        if len(shapes) != 1:
            raise tech.EvracError(f"cell: {cell.name} has {len(shapes)} Metal1 pin rails at y = {_um(y)}, allowed: 1")
        rails[rail] = shapes[0]

    # a tap merged with device diffusion is not measured
    taps = {}
    for rail, y in (("VSS", 0), ("VDD", height)):
        shapes = touching("Activ", y)
        if len(shapes) != 1:
            raise tech.EvracError(f"cell: {cell.name} has {len(shapes)} tap diffusions at y = {_um(y)}, allowed: 1")
        box = shapes[0]
        taps[rail] = box if box.top - y == y - box.bottom else None
    plain = taps["VSS"] or taps["VDD"]
    contacts = [polygon.bbox() for polygon in draw.region(cell, "Cont").each()
                if plain and plain.contains(polygon.bbox().center())]
    xs = sorted(box.left for box in contacts)
    nwell = draw.region(cell, "NWell").bbox()
    psd = sorted((polygon.bbox() for polygon in draw.region(cell, "pSD").each()), key=lambda box: box.bottom)
    if len(psd) != 2:
        raise tech.EvracError(f"cell: {cell.name} has {len(psd)} pSD regions, allowed: 2")

    return {
        "height": _um(height),
        "width": _um(width),
        "rail_width": _um(rails["VSS"].height()),
        "rail_centre_vss": _um(rails["VSS"].center().y),
        "rail_centre_vdd": _um(rails["VDD"].center().y),
        "tap_width": _um(plain.height()) if plain else None,
        "tap_centre_vss": _um(taps["VSS"].center().y) if taps["VSS"] else None,
        "tap_centre_vdd": _um(taps["VDD"].center().y) if taps["VDD"] else None,
        "contact_size": _um(contacts[0].width()) if contacts else None,
        "contact_pitch": _um(xs[1] - xs[0]) if len(xs) > 1 else None,
        "contact_offset": _um(xs[0]) if xs else None,
        "nwell_bottom": _um(nwell.bottom),
        "nwell_top": _um(nwell.top),
        "nwell_overhang": _um(-nwell.left),
        "psd_tap_bottom": _um(psd[0].bottom),
        "psd_tap_top": _um(psd[0].top),
        "psd_well_bottom": _um(psd[1].bottom),
        "psd_well_top": _um(psd[1].top),
        "psd_overhang": _um(-psd[0].left),
    }


@lru_cache(maxsize=None)
def measure(kit=tech.DEFAULT_KIT):
    """Template figures of the kit's rows, agreed by every measured cell."""
    layout = db.Layout()
    layout.read(str(tech.kit_file(tech.STDCELL_GDS, kit)))
    per_cell = {}
    for name in MEASURED_CELLS:
        cell = layout.cell(name)
        if cell is None:
            raise tech.EvracError(f"cell: {name} is not in the kit's sg13g2_stdcell GDS, allowed: {', '.join(MEASURED_CELLS)}")
        per_cell[name] = _measure_cell(cell)
    agreed = {}
    for key in per_cell[MEASURED_CELLS[0]]:
        if key == "width":
            continue
        values = {per_cell[name][key] for name in MEASURED_CELLS if per_cell[name][key] is not None}
        if len(values) != 1:
            raise tech.EvracError(f"template: {key} differs between kit cells ({sorted(values)}), allowed: one value")
        agreed[key] = values.pop()
    agreed["site_width"] = per_cell["sg13g2_fill_1"]["width"]
    return agreed, per_cell


ROWS = (
    ("height", "row height"),
    ("site_width", "cell width, site from sg13g2_fill_1"),
    ("rail_width", "Metal1 rail width"),
    ("rail_centre_vss", "VSS rail centre"),
    ("rail_centre_vdd", "VDD rail centre"),
    ("tap_width", "tap Activ width"),
    ("tap_centre_vss", "VSS tap centre"),
    ("tap_centre_vdd", "VDD tap centre"),
    ("contact_size", "tap Cont size"),
    ("contact_pitch", "tap Cont pitch"),
    ("contact_offset", "first tap Cont from the left edge"),
    ("nwell_bottom", "NWell bottom"),
    ("nwell_top", "NWell top"),
    ("nwell_overhang", "NWell past each side edge"),
    ("psd_tap_bottom", "pSD over the VSS tap, bottom"),
    ("psd_tap_top", "pSD over the VSS tap, top"),
    ("psd_well_bottom", "pSD in NWell, bottom"),
    ("psd_well_top", "pSD in NWell, top"),
    ("psd_overhang", "pSD past each side edge"),
)


def double_height(agreed):
    """The same figures mirrored into the two-row frame."""
    height = 2 * agreed["height"]
    return {
        "height": height,
        "rails": (0.0, agreed["height"], height),
        "nwell": (agreed["nwell_bottom"], round(height - agreed["nwell_bottom"], 3)),
        "psd": (
            (agreed["psd_tap_bottom"], agreed["psd_tap_top"]),
            (agreed["psd_well_bottom"], agreed["psd_well_top"]),
            (round(height - agreed["psd_well_top"], 3), round(height - agreed["psd_well_bottom"], 3)),
            (round(height - agreed["psd_tap_top"], 3), round(height - agreed["psd_tap_bottom"], 3)),
        ),
    }


def report(kit=tech.DEFAULT_KIT):
    agreed, per_cell = measure(kit)
    frame = double_height(agreed)
    width = max(len(label) for _, label in ROWS) + 2
    columns = [width] + [max(len(name), 6) + 2 for name in MEASURED_CELLS] + [8]

    def line(char="-"):
        return " ".join(char * size for size in columns)

    def row(cells):
        return " ".join(str(text).ljust(size) for text, size in zip(cells, columns)).rstrip()

    out = [
        "Double-height template",
        "======================",
        "",
        ".. generated by evrac/stdcell.py (klayout -zz -r evrac/stdcell.py); do not edit",
        "",
        "The double-height frame is drawn from figures measured on the kit's own cells.",
        f"The run that made this page read {tech.STDCELL_GDS} of {kit} under PDK_ROOT",
        "with evrac/stdcell.py, and every figure below is taken from that GDS.",
        "All values are in um, with y measured from the cell's bottom edge.",
        "",
        "Kit cells",
        "---------",
        "",
        line("="),
        row(["figure"] + list(MEASURED_CELLS) + ["agreed"]),
        line("="),
    ]
    for key, label in ROWS:
        if key == "site_width":
            values = [per_cell[name]["width"] for name in MEASURED_CELLS]
        else:
            values = [per_cell[name][key] for name in MEASURED_CELLS]
        out.append(row([label] + ["-" if value is None else f"{value:.3f}" for value in values] + [f"{agreed[key]:.3f}"]))
    out += [line("="), ""]
    rails = ", ".join(f"{value:.2f}" for value in frame["rails"])
    psd = ", ".join(f"{low:.2f} to {high:.2f}" for low, high in frame["psd"])
    out += [
        "Double-height frame",
        "-------------------",
        "",
        "The upper row is the lower one mirrored about the VDD rail.",
        "",
        "=============== ==========================================================",
        "item            ev_dh_site frame",
        "=============== ==========================================================",
        f"height          {frame['height']:.2f}",
        f"site            ev_dh_site, {agreed['site_width']:.2f} by {frame['height']:.2f}, CLASS CORE, SYMMETRY X Y",
        f"Metal1 rails    {agreed['rail_width']:.2f} wide, centred on y = {rails} (VSS, VDD, VSS)",
        f"tap diffusion   Activ {agreed['tap_width']:.2f} wide under each rail, Cont {agreed['contact_size']:.2f} at {agreed['contact_pitch']:.2f} pitch",
        f"NWell           y = {frame['nwell'][0]:.2f} to {frame['nwell'][1]:.2f}, {agreed['nwell_overhang']:.2f} past each side edge",
        f"pSD             y = {psd}",
        "=============== ==========================================================",
        "",
    ]
    return "\n".join(out)


def main(argv=None):
    target = Path(__file__).resolve().parent.parent / "doc" / "template.rst"
    text = report()
    target.parent.mkdir(exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except tech.EvracError as error:
        sys.exit(f"error: {error}")
