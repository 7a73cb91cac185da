from evrac import draw, pcells, tech, template
from evrac.cells import common

DEFAULTS = {"width_sites": "24"}

# the dummy gate sets the base width of the inserted NPN at the kit's least lv gate length
GATE_L = 0.13
LEAST_DEVICE = 1.0

# the layout as drawn; the macromodel's map varies each figure apart
LAYOUT = {"inserted_extra": 1.2, "cathode_extra": 0.0, "cathode_ballast": 0.0, "anode_trim": 0.0, "anode_ballast": 0.0}

# the figures that the cell draws; the others are the map's alone
DRAWS = ("inserted_extra", "anode_trim")

# the map's layouts that the cell does not draw
EXTRA_MOST = 1.5
BALLAST_MOST = 2.0


def layout_of(given=None):
    """The drawn layout with the figures given, each checked, in um."""
    given = dict(given or {})
    unknown = sorted(set(given) - set(LAYOUT))
    if unknown:
        raise tech.EvracError(f"layout: {', '.join(unknown)}, allowed: {', '.join(LAYOUT)}")
    found = dict(LAYOUT, **given)
    for name, value in found.items():
        if name.endswith("_ballast"):
            if not (isinstance(value, (int, float)) and (value == 0 or tech.rule("Sal_a") <= value <= BALLAST_MOST)):
                raise tech.EvracError(f"{name}: {value!r}u, allowed: 0, or {tech.rule('Sal_a'):g}u to {BALLAST_MOST:g}u")
        elif not (isinstance(value, (int, float)) and 0 <= value <= EXTRA_MOST):
            raise tech.EvracError(f"{name}: {value!r}u, allowed: 0 to {EXTRA_MOST:g}u")
    return found


def rows(**given):
    """Each half from its outer VSS rail inwards: cathode, dummy gate, inserted N+, NWell edge, anode.

    inserted_extra widens the inserted N+, cathode_ballast puts a SalBlock strip between the cathode's contacts
    and the dummy gate, and cathode_extra widens the cathode's salicided Activ there; all three push the NWell
    edge towards the VDD rail. anode_trim takes that much off the anode at its edge towards the NWell edge."""
    layout = layout_of(given)
    figures = template.frame_figures()
    vdd_y = figures["rails"][1]
    tap_half = figures["tap_width"] / 2
    probe = pcells.geometry("dummy_gate", w=f"{LEAST_DEVICE}u", l=f"{GATE_L}u")
    cathode_low = tech.snap(tap_half + tech.rule("Act_b"))
    gate = tuple(tech.snap(cathode_low + cathode_space(layout) - tech.rule("Cnt_f") + value) for value in probe["gate"])
    inserted_high = tech.snap(gate[1] + probe["activ"][3] - probe["gate"][1] + layout["inserted_extra"])
    nwell_low = tech.snap(inserted_high + tech.rule("NW_d"))
    anode_low = tech.snap(nwell_low + tech.rule("NW_c") + layout["anode_trim"])
    anode_high = tech.snap(vdd_y - tap_half - tech.rule("pSD_d1") - tech.rule("pSD_i"))
    return {
        "vdd": vdd_y,
        "top": figures["height"],
        "tap_half": tap_half,
        "rail_half": figures["rail_width"] / 2,
        "cathode_low": cathode_low,
        "gate": gate,
        "inserted_high": inserted_high,
        "nwell_low": nwell_low,
        "anode": (anode_low, anode_high),
    }


def cathode_space(layout):
    """From the cathode's contacts to the dummy gate: salicided, or past a SalBlock strip, and widened by cathode_extra."""
    ballast = layout["cathode_ballast"]
    space = tech.rule("Sal_e") + ballast + tech.rule("Sal_d") if ballast else tech.rule("Cnt_f")
    return tech.snap(space + layout["cathode_extra"])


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
    undrawn = [name for name, value in LAYOUT.items() if value and name not in DRAWS]
    if undrawn:
        raise tech.EvracError(f"LAYOUT: {', '.join(undrawn)} set, allowed: {' and '.join(DRAWS)}, the figures that the cell draws")
    cell, frame, figures = common.framed(layout, name, values, least_width_sites())
    place = rows(**LAYOUT)
    left, right = margins()
    width = tech.snap(frame["width"] - left - right)
    for half in ("bottom", "top"):
        draw_half(cell, half, left, width, frame["width"], place)
    return cell


def anode_contacts(width, anode, ballast=0.0):
    """The anode's contact array over its whole area, or from Sal_e past a SalBlock strip of ballast at its low edge."""
    shrink = tech.snap(tech.rule("Cnt_c") - tech.rule("M1_c1"))
    low = tech.snap(anode[0] + ballast + tech.rule("Sal_e") - tech.rule("M1_c1")) if ballast else tech.snap(anode[0] + shrink)
    box = (shrink, low, tech.snap(width - shrink), tech.snap(anode[1] - shrink))
    return box, pcells.geometry("contact_array", width=f"{tech.snap(box[2] - box[0])}u", height=f"{tech.snap(box[3] - box[1])}u")


def anode_room(**given):
    """The anode's height beyond one contact row and its ballast, in um; below 0 the layout cannot be drawn."""
    return room_of(rows(**given)["anode"], layout_of(given)["anode_ballast"])


def room_of(anode, anode_ballast):
    least = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c") + (anode_ballast + tech.rule("Sal_e") if anode_ballast else 0.0)
    return tech.snap(anode[1] - anode[0] - least)


def drawn(values=None, **given):
    """The drawn figures of the SCR that its macromodel reads, for the lower half in um.

    The keyword figures of LAYOUT give a layout that the cell does not draw, for the macromodel's map."""
    values = dict(DEFAULTS, **(values or {}))
    sites = width_sites(values)
    layout = layout_of(given)
    left, right = margins()
    width = tech.snap(sites * template.site_width() - left - right)
    place = rows(**layout)
    room = room_of(place["anode"], layout["anode_ballast"])
    if room < -1e-9:
        words = ", ".join(f"{name} {value:g}u" for name, value in layout.items())
        raise tech.EvracError(f"layout: {words} leave an anode {-room:.2f}u short of one contact row past its ballast, "
                              "allowed: a layout with room for it")
    probe = pcells.geometry("dummy_gate", w=f"{width}u", l=f"{GATE_L}u")
    box, array = anode_contacts(width, place["anode"], layout["anode_ballast"])
    cut_low = tech.snap(box[1] + array["cuts"][1])
    cut_high = tech.snap(box[1] + array["cuts"][3])
    row_middle = tech.snap(place["cathode_low"] + tech.rule("Cnt_c") + tech.rule("Cnt_a") / 2)
    inserted_middle = tech.snap(place["gate"][1] + tech.rule("Cnt_f") + tech.rule("Cnt_a") / 2)
    rail_in, rail_vdd = place["rail_half"], tech.snap(place["vdd"] - place["rail_half"])
    return {
        "width": width,
        "halves": 2,
        "cathode": (place["cathode_low"], place["gate"][0]),
        "gate_l": tech.snap(place["gate"][1] - place["gate"][0]),
        "inserted": (place["gate"][1], place["inserted_high"]),
        "nwell_low": place["nwell_low"],
        "anode": place["anode"],
        "well_tie_low": tech.snap(place["vdd"] - place["tap_half"]),
        "ptap1_high": place["tap_half"],
        "anode_contacts": array["rows"] * array["columns"],
        "cathode_contacts": probe["contacts"],
        "inserted_contacts": probe["contacts"],
        "anode_reach": tech.snap(cut_low - place["anode"][0] - layout["anode_ballast"]),
        "cathode_reach": tech.snap(cathode_space(layout) - layout["cathode_ballast"]),
        "inserted_reach": tech.rule("Cnt_f"),
        "anode_ballast": layout["anode_ballast"],
        "cathode_ballast": layout["cathode_ballast"],
        "anode_metal": tech.snap(rail_vdd - (cut_low + cut_high) / 2),
        "cathode_metal": tech.snap(row_middle - rail_in),
        "inserted_metal": tech.snap(rail_vdd - inserted_middle),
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

    # inserted N+ widened past its contacts
    activ_high = tech.snap(low + gate["activ"][3])
    if place["inserted_high"] > activ_high:
        rect("Activ", left, activ_high, tech.snap(left + width), place["inserted_high"])

    # anode in NWell, contacted over its whole area and joined with the inserted N+ to the VDD rail
    anode_low, anode_high = place["anode"]
    rect("Activ", left, anode_low, tech.snap(left + width), anode_high)
    # the implant runs on into the frame's edge band on the right, which lies nearer than pSD.b
    rect("pSD", tech.snap(left - tech.rule("pSD_c")), tech.snap(anode_low - tech.rule("pSD_i")),
         tech.snap(cell_width - template.EDGE_BAND), tech.snap(anode_high + tech.rule("pSD_i")))
    rect("NWell", template.EDGE_BAND, place["nwell_low"], tech.snap(cell_width - template.EDGE_BAND), place["vdd"])
    box, _ = anode_contacts(width, place["anode"])
    fill = dict(width=f"{tech.snap(box[2] - box[0])}u", height=f"{tech.snap(box[3] - box[1])}u")
    if half == "bottom":
        pcells.instance(cell, "contact_array", tech.snap(left + box[0]), box[1], **fill)
    else:
        pcells.instance(cell, "contact_array", tech.snap(left + box[0]), tech.snap(top - box[3]), **fill)
    rect("Metal1", inserted[0], inserted[1], inserted[2], place["vdd"])
