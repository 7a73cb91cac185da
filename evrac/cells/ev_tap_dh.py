from evrac import pcells, tech, template
from evrac.cells import common
from evrac.primitives import arrays

DEFAULTS = {"width_sites": "4"}


def least_width_sites():
    inner = 2 * (template.EDGE_BAND + tech.rule("pSD_d1")) + tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    return common.least_sites(inner)


least, width_sites = common.by_sites(DEFAULTS, least_width_sites)


def build(layout, name, values):
    cell, frame, figures = common.framed(layout, name, values, least_width_sites())
    width, top = frame["width"], frame["height"]
    half_tap = figures["tap_width"] / 2
    vdd_y = figures["rails"][1]
    well_low = figures["nwell"][0]

    # inner ties clear of the kit's edge implants
    left = tech.snap(template.EDGE_BAND + tech.rule("pSD_d1"))
    length = tech.snap(width - 2 * left)
    margin = tech.rule("Cnt_c") + common.strap_margin()
    psd_low = figures["psd"][1][0]
    ptap_top = tech.snap(psd_low - tech.rule("pSD_b") - tech.rule("pSD_c1"))
    ptap_top = min(ptap_top, tech.snap(well_low - tech.rule("NW_f")))
    ntap_low = tech.snap(well_low + tech.rule("NW_e"))

    strips = [
        ("ptap1", half_tap, ptap_top),
        ("ntap1", ntap_low, vdd_y - half_tap),
        ("ntap1", vdd_y + half_tap, tech.snap(top - ntap_low)),
        ("ptap1", tech.snap(top - ptap_top), top - half_tap),
    ]
    for kind, low, high in strips:
        strip = tech.snap(high - low)
        rows = arrays.fit(strip, margin)
        if rows < 1:
            continue
        pcells.instance(cell, kind, left, low, length=f"{length}u", width=f"{strip}u", rows=str(rows))
    return cell
