from evrac import draw, pcells, tech, template
from evrac.cells import common

DEFAULTS = {"width_sites": "8"}


def _margin():
    return template.EDGE_BAND + tech.rule("NW_c")


def least_width_sites():
    return common.least_sites(2 * _margin() + tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))


least, width_sites = common.by_sites(DEFAULTS, least_width_sites)


def device(width):
    """The pmos of each half, gates running along the row."""
    figures = template.frame_figures()
    tap_half = figures["tap_width"] / 2
    vdd_y = figures["rails"][1]

    # stacked cells see a different NWell net across the row edge
    well_bottom = max(tap_half + tech.rule("NW_f"), tech.rule("NW_b1") / 2)
    activ_bottom = tech.snap(well_bottom + tech.rule("NW_c"))
    activ_top = tech.snap(vdd_y - tap_half - tech.rule("pSD_d1") - tech.rule("pSD_c"))
    activ_top = min(activ_top, tech.snap(vdd_y - tap_half - tech.rule("Act_b")))
    end = tech.rule("Cnt_c") + tech.rule("Cnt_a") + tech.rule("Cnt_f")
    length = tech.snap(activ_top - activ_bottom - 2 * end)
    w = tech.snap(width - 2 * _margin())
    return {"w": w, "l": length, "activ_bottom": activ_bottom, "activ_top": activ_top}


def build(layout, name, values):
    cell, frame, figures = common.framed(layout, name, values, least_width_sites())
    width, top = frame["width"], frame["height"]
    vdd_y = figures["rails"][1]
    half_rail = figures["rail_width"] / 2
    sizes = device(width)
    left = tech.snap(_margin())

    # thin-oxide pmos in inversion, gate on VSS, which leaks far less through the gate than an nmos
    pmos = dict(type="pmos", flavour="lv", w=f"{sizes['w']}u", l=f"{sizes['l']}u", nf="1")
    halves = (
        ("bottom", pcells.instance(cell, "mos", left, sizes["activ_top"], orient="R270", **pmos)),
        ("top", pcells.instance(cell, "mos", left, tech.snap(top - sizes["activ_top"]), orient="M45", **pmos)),
    )

    for side, info in halves:
        rail_vss = (0.0, half_rail) if side == "bottom" else (top - half_rail, top)
        rail_vdd = vdd_y - half_rail if side == "bottom" else vdd_y + half_rail

        # gate to the outer rail
        for box in info["gate_metal"]:
            x1, y1, x2, y2 = pcells.moved(info, box)
            if side == "bottom":
                draw.rect(cell, "Metal1", x1, rail_vss[0], x2, y2)
            else:
                draw.rect(cell, "Metal1", x1, y1, x2, rail_vss[1])

        # source and drain plate to the middle rail
        plates = [pcells.moved(info, region["metal"]) for region in info["regions"] if region["metal"]]
        x1 = min(box[0] for box in plates)
        x2 = max(box[2] for box in plates)
        if side == "bottom":
            draw.rect(cell, "Metal1", x1, min(box[1] for box in plates), x2, rail_vdd)
        else:
            draw.rect(cell, "Metal1", x1, rail_vdd, x2, max(box[3] for box in plates))

    # pmos implant joined to the rail tap's, inside the edge bands
    inner = (template.EDGE_BAND, tech.snap(width - template.EDGE_BAND))
    grow = tech.rule("pSD_c")
    draw.rect(cell, "pSD", inner[0], 0, inner[1], tech.snap(sizes["activ_top"] + grow))
    draw.rect(cell, "pSD", inner[0], tech.snap(top - sizes["activ_top"] - grow), inner[1], top)
    return cell
