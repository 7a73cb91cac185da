from evrac import draw, pcells, tech, template
from evrac.cells import common
from evrac.primitives import taps

DEFAULTS = {"width_sites": "11"}


def _margin():
    return template.EDGE_BAND + tech.rule("pSD_d1")


def least_width_sites():
    ring = template.frame_figures()["tap_width"]
    lowest = min(y2 - y1 for _, _, (_, y1, _, y2) in rings(10.0))
    return common.least_sites(2 * _margin() + taps.least_ring(ring, lowest))


least, width_sites = common.by_sites(DEFAULTS, least_width_sites)


def rings(width):
    """Kind, net rail and Activ box of each ring, from the bottom up."""
    figures = template.frame_figures()
    top = figures["height"]
    half_tap = figures["tap_width"] / 2
    vss_y, vdd_y = figures["rails"][0], figures["rails"][1]
    well_low = figures["nwell"][0]
    space = tech.rule("Act_b")
    left, right = tech.snap(_margin()), tech.snap(width - _margin())

    # substrate ring clear of the rail tap, the NWell and the kit's edge pSD
    ptap_low = tech.snap(vss_y + half_tap + space)
    ptap_high = tech.snap(figures["psd"][1][0] - tech.rule("pSD_b") - tech.rule("pSD_c1"))
    ptap_high = min(ptap_high, tech.snap(well_low - tech.rule("NW_f")))
    # well ring inside the NWell, clear of the VDD rail tap
    ntap_low = tech.snap(well_low + tech.rule("NW_e"))
    ntap_high = tech.snap(vdd_y - half_tap - space)

    below = [("ptap1", vss_y, (left, ptap_low, right, ptap_high)),
             ("ntap1", vdd_y, (left, ntap_low, right, ntap_high))]
    above = [(kind, top - rail, (x1, tech.snap(top - y2), x2, tech.snap(top - y1)))
             for kind, rail, (x1, y1, x2, y2) in reversed(below)]
    return below + above


def build(layout, name, values):
    cell, frame, figures = common.framed(layout, name, values, least_width_sites())
    width, top = frame["width"], frame["height"]
    ring_width = figures["tap_width"]
    grow = tech.rule("pSD_c1")

    # the NWell band across the cell
    well_low, well_high = figures["nwell"]
    draw.rect(cell, "NWell", 0, well_low, width, well_high)

    for kind, rail, (x1, y1, x2, y2) in rings(width):
        pcells.instance(cell, "guard_ring", x1, y1, kind=kind, width=f"{tech.snap(x2 - x1)}u",
                        height=f"{tech.snap(y2 - y1)}u", ring_width=f"{ring_width}u")
        # ring metal into its rail
        near = y1 if rail < y1 else y2
        draw.rect(cell, "Metal1", x1, min(rail, near), x2, max(rail, near))
        # ring pSD into the rail's tap band
        if kind == "ptap1":
            draw.rect(cell, "pSD", x1 - grow, min(rail, near), x2 + grow, max(rail, near))
    return cell
