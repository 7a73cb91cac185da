from evrac import draw, pcells, tech, template
from evrac.cells import common

DEFAULTS = {"width_sites": "24"}

# the dummy gate sets the base width of the inserted NPN at the kit's least lv gate length
GATE_L = 0.13
LEAST_DEVICE = 1.0


def rows():
    """Each half from its outer VSS rail inwards: cathode, dummy gate, inserted N+, NWell edge, anode."""
    figures = template.frame_figures()
    vdd_y = figures["rails"][1]
    tap_half = figures["tap_width"] / 2
    probe = pcells.geometry("dummy_gate", w=f"{LEAST_DEVICE}u", l=f"{GATE_L}u")
    cathode_low = tech.snap(tap_half + tech.rule("Act_b"))
    inserted_high = tech.snap(cathode_low + probe["activ"][3])
    nwell_low = tech.snap(inserted_high + tech.rule("NW_d"))
    anode_low = tech.snap(nwell_low + tech.rule("NW_c"))
    anode_high = tech.snap(vdd_y - tap_half - tech.rule("pSD_d1") - tech.rule("pSD_i"))
    return {
        "vdd": vdd_y,
        "top": figures["height"],
        "tap_half": tap_half,
        "cathode_low": cathode_low,
        "gate": tuple(tech.snap(cathode_low + value) for value in probe["gate"]),
        "inserted_high": inserted_high,
        "nwell_low": nwell_low,
        "anode": (anode_low, anode_high),
    }


def margins():
    """Device Activ from each side edge: the edge band, then room for the gate column on the left."""
    probe = pcells.geometry("dummy_gate", w=f"{LEAST_DEVICE}u", l=f"{GATE_L}u")
    reach = -min(probe["gate_metal"][0], -tech.rule("Cnt_d") - tech.rule("Cnt_a") - tech.rule("Gat_d"))
    left = tech.snap(template.EDGE_BAND + tech.rule("NW_d") + reach)
    right = tech.snap(template.EDGE_BAND + tech.rule("NW_d"))
    return left, right


def least_width_sites():
    left, right = margins()
    return common.least_sites(left + right + LEAST_DEVICE)


least, width_sites = common.by_sites(DEFAULTS, least_width_sites)


def build(layout, name, values):
    cell, frame, figures = common.framed(layout, name, values, least_width_sites())
    place = rows()
    left, right = margins()
    width = tech.snap(frame["width"] - left - right)
    for half in ("bottom", "top"):
        draw_half(cell, half, left, width, frame["width"], place)
    return cell


def drawn(values=None):
    """The drawn figures of the SCR that its macromodel reads, for the lower half in um."""
    values = dict(DEFAULTS, **(values or {}))
    sites = width_sites(values)
    left, right = margins()
    place = rows()
    return {
        "width": tech.snap(sites * template.site_width() - left - right),
        "halves": 2,
        "cathode": (place["cathode_low"], place["gate"][0]),
        "gate_l": tech.snap(place["gate"][1] - place["gate"][0]),
        "inserted": (place["gate"][1], place["inserted_high"]),
        "nwell_low": place["nwell_low"],
        "anode": place["anode"],
        "well_tie_low": tech.snap(place["vdd"] - place["tap_half"]),
        "ptap1_high": place["tap_half"],
    }


def draw_half(cell, half, left, width, cell_width, place):
    """One half of the SCR, drawn in the lower half's coordinates; the upper half mirrors it about the VDD rail."""
    top = place["top"]

    def rect(layer, x1, low, x2, high):
        if half == "top":
            low, high = tech.snap(top - high), tech.snap(top - low)
        draw.rect(cell, layer, x1, low, x2, high)

    def at(box, x, y):
        return tech.snap(box[0] + x), tech.snap(box[1] + y), tech.snap(box[2] + x), tech.snap(box[3] + y)

    # cathode, dummy gate and inserted N+, the gate tied to the cathode
    values = dict(w=f"{width}u", l=f"{GATE_L}u", gate_contact="left")
    low = place["cathode_low"]
    if half == "bottom":
        gate = pcells.instance(cell, "dummy_gate", left, low, **values)
    else:
        gate = pcells.instance(cell, "dummy_gate", left, tech.snap(top - low), orient="M0", **values)
    cathode, inserted, column = (at(gate[key], left, low) for key in ("low_metal", "high_metal", "gate_metal"))
    rect("Metal1", cathode[0], 0.0, cathode[2], cathode[3])
    rect("Metal1", column[0], 0.0, column[2], column[3])

    # anode in NWell, contacted over its whole area and joined with the inserted N+ to the VDD rail
    anode_low, anode_high = place["anode"]
    rect("Activ", left, anode_low, tech.snap(left + width), anode_high)
    # the implant runs on into the frame's edge band on the right, which lies nearer than pSD.b
    rect("pSD", tech.snap(left - tech.rule("pSD_c")), tech.snap(anode_low - tech.rule("pSD_i")),
         tech.snap(cell_width - template.EDGE_BAND), tech.snap(anode_high + tech.rule("pSD_i")))
    rect("NWell", template.EDGE_BAND, place["nwell_low"], tech.snap(cell_width - template.EDGE_BAND), place["vdd"])
    shrink = tech.snap(tech.rule("Cnt_c") - tech.rule("M1_c1"))
    fill = dict(width=f"{tech.snap(width - 2 * shrink)}u", height=f"{tech.snap(anode_high - anode_low - 2 * shrink)}u")
    if half == "bottom":
        pcells.instance(cell, "contact_array", tech.snap(left + shrink), tech.snap(anode_low + shrink), **fill)
    else:
        pcells.instance(cell, "contact_array", tech.snap(left + shrink), tech.snap(top - anode_high + shrink), **fill)
    rect("Metal1", inserted[0], inserted[1], inserted[2], place["vdd"])
