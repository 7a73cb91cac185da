from evrac import draw, pcells, stdcell, tech

SITE = "ev_dh_site"
EDGE_BAND = 0.48


def frame_figures(kit=tech.DEFAULT_KIT):
    agreed, _ = stdcell.measure(kit)
    frame = dict(agreed, row_height=agreed["height"])
    frame.update(stdcell.double_height(agreed))
    return frame


def site_width():
    return frame_figures()["site_width"]


def height():
    return frame_figures()["height"]


def draw_frame(cell, width_sites):
    """Rails, rail taps, edge wells and implants, boundary and pins of the double-height frame."""
    figures = frame_figures()
    width = round(width_sites * figures["site_width"], 3)
    top = figures["height"]
    half_rail = figures["rail_width"] / 2
    tap = figures["tap_width"]

    draw.rect(cell, "prBoundary.boundary", 0, 0, width, top)

    # rails, pins and labels
    rails = (("VSS", figures["rails"][0]), ("VDD", figures["rails"][1]), ("VSS", figures["rails"][2]))
    for net, y in rails:
        for name in ("Metal1", "Metal1.pin"):
            draw.rect(cell, name, 0, y - half_rail, width, y + half_rail)
        draw.label(cell, "Metal1.text", net, width / 2, y)

    # rail taps on the kit's contact grid
    for net, y in rails:
        primitive = "ntap1" if net == "VDD" else "ptap1"
        pcells.instance(cell, primitive, 0, tech.snap(y - tap / 2), length=f"{width}u", width=f"{tap}u",
                        rows="1", pitch=f"{figures['contact_pitch']}u")

    # wells and implants as the kit draws them at the side edges
    overhang_well, overhang_implant = figures["nwell_overhang"], figures["psd_overhang"]
    well_low, well_high = figures["nwell"]
    for left, right in ((-overhang_well, EDGE_BAND), (width - EDGE_BAND, width + overhang_well)):
        draw.rect(cell, "NWell", left, well_low, right, well_high)
    tap_bands = (figures["psd"][0], figures["psd"][3])
    well_bands = (figures["psd"][1], figures["psd"][2])
    for low, high in tap_bands:
        draw.rect(cell, "pSD", -overhang_implant, low, width + overhang_implant, high)
    for low, high in well_bands:
        for left, right in ((-overhang_implant, EDGE_BAND), (width - EDGE_BAND, width + overhang_implant)):
            draw.rect(cell, "pSD", left, low, right, high)
    return {"width": width, "height": top, "rails": rails, "figures": figures}
