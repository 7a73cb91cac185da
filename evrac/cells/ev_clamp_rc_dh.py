import math

from evrac import draw, params, pcells, tech, template

DEFAULTS = {"nf": "24"}

RESISTOR_WIDTH = 0.5
RESISTOR_SEGMENTS = 4
CAPACITOR_LENGTH = 4.0

# trigger sized for tau of at least 25 ns at the hv capacitor's depletion value, and one inverter
# from rc to the clamp gate, skewed to a high switching point; a chain of three gains enough
# through VDD that the clamp oscillates behind a 50 ohm source
DESIGN = {
    "resistor_length": 76.0,
    "capacitor_fingers": 16,
    "stages": ({"pmos_nf": 4, "nmos_w": 0.3, "nmos_l": 1.0},),
    "feedback": None,
}

CLAMP_L = 0.13
MOST_FINGERS = 400


def clamp_fingers(values):
    nf = params.count("nf", values["nf"], 1, MOST_FINGERS)
    return nf - nf // 2, nf // 2


def rows():
    """Vertical budget of both halves, from the frame and the kit's rules."""
    figures = template.frame_figures()
    vdd_y = figures["rails"][1]
    top = figures["height"]
    tap_half = figures["tap_width"] / 2
    rail_half = figures["rail_width"] / 2
    tap_implant = figures["psd"][0][1]
    well_high = tech.snap(vdd_y + tap_half + tech.rule("NW_e"))
    well_low = tech.snap(vdd_y - tap_half - tech.rule("NW_e"))
    bar = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_d")

    # clamp nmos of the lower half, bar toward VDD
    clamp_low = tech.snap(max(tap_implant + tech.rule("pSD_j"), tap_half + tech.rule("Gat_d") + tech.rule("Gat_c")))
    clamp_high = tech.snap(well_low - tech.rule("NW_d"))

    # driver devices of the upper half under one bar toward the outer rail
    well_top = tech.snap(top - tech.rule("NW_b1") / 2)
    driver_top = tech.snap(min(top - tap_half - 2 * tech.rule("Gat_d") - bar, well_top - tech.rule("NW_c")))

    # hv capacitor of the upper half, its oxide clear of a flipped neighbour's
    capacitor_low = tech.snap(well_high + tech.rule("NW_d1"))
    capacitor_high = tech.snap(min(top - tap_half - tech.rule("TGO_b"), top - tech.rule("TGO_e") / 2) - tech.rule("TGO_c"))

    # resistor of the lower half, clear of the VSS tap
    spacing = tech.rule("Sal_c") + tech.rule("Sal_d")
    return {
        "vdd": vdd_y,
        "top": top,
        "tap_implant": tap_implant,
        "clamp": (clamp_low, clamp_high),
        "driver_top": driver_top,
        "pmos_low": tech.snap(vdd_y + tap_half + tech.rule("pSD_d1") + tech.rule("pSD_i")),
        # hv feedback pmos: implant and oxide clear of the VDD tap, well merged with the tap's
        "feedback_low": tech.snap(vdd_y + tap_half + max(tech.rule("pSD_d1") + tech.rule("pSD_i1"),
                                                         tech.rule("TGO_b") + tech.rule("TGO_c"))),
        "capacitor": (capacitor_low, capacitor_high),
        "resistor_low": tech.snap(tap_half + spacing),
        "bus_low": tech.snap(vdd_y + rail_half + tech.rule("M1_e")),
        "bus_high": tech.snap(top - rail_half - tech.rule("M1_e")),
        "wire": tech.rule("M1_a"),
    }


def _metal(cell, box, name="Metal1"):
    draw.rect(cell, name, *box)


def via_size():
    return tech.snap(tech.rule("V1_a") + 2 * max(tech.rule("V1_c1"), tech.rule("Mn_c1")))


def _via(cell, x, y):
    """One Via1 with its Metal1 and Metal2 covers; (x, y) is the lower-left cover corner."""
    enclosure = max(tech.rule("V1_c1"), tech.rule("Mn_c1"))
    pcells.instance(cell, "via_array", tech.snap(x + enclosure), tech.snap(y + enclosure))
    return (x, y, tech.snap(x + via_size()), tech.snap(y + via_size()))


def clamp_device(w, nf, **options):
    return dict(type="nmos", flavour="lv", w=f"{w}u", l=f"{CLAMP_L}u", nf=str(nf), gate_contact="top",
                gate_strap="right", **options)


def clamp(cell, left, fingers, figures, **options):
    """Clamp nmos in both halves, gate columns on the right joined by a Metal2 jumper."""
    low, high = figures["clamp"]
    w = tech.snap(high - low)
    top, vdd_y = figures["top"], figures["vdd"]
    halves = {}
    for side, nf in zip(("bottom", "top"), fingers):
        if nf < 1:
            continue
        if side == "bottom":
            info = pcells.instance(cell, "mos", left, low, **clamp_device(w, nf, **options))
            length = info["activ"][2]
        else:
            # right-aligned with the lower half, so both gate columns line up
            shift = tech.snap(length - pcells.geometry("mos", **clamp_device(w, nf, **options))["activ"][2])
            info = pcells.instance(cell, "mos", tech.snap(left + shift), tech.snap(top - low), orient="M0",
                                   **clamp_device(w, nf, **options))
        halves[side] = info

        # sources to the outer rail, drains to VDD
        for region in info["regions"]:
            x1, y1, x2, y2 = pcells.moved(info, region["metal"])
            outer = region["role"] == "source"
            if side == "bottom":
                _metal(cell, (x1, 0.0 if outer else y1, x2, y2 if outer else vdd_y))
            else:
                _metal(cell, (x1, y1 if outer else vdd_y, x2, top if outer else y2))

    # gate columns, a via on each, one jumper over the VDD rail
    pads = {side: pcells.moved(info, info["gate_metal"][0]) for side, info in halves.items()}
    bottom_pad = pads["bottom"]
    top_pad = pads.get("top", _mirror_box(bottom_pad, top))
    if "top" not in pads:
        _metal(cell, top_pad)
    size = via_size()
    vias = [_via(cell, bottom_pad[0], tech.snap((bottom_pad[1] + bottom_pad[3] - size) / 2)),
            _via(cell, top_pad[0], tech.snap((top_pad[1] + top_pad[3] - size) / 2))]
    _metal(cell, (vias[0][0], vias[0][1], vias[0][2], vias[1][3]), "Metal2")
    right = max(max(pcells.moved(info, info["activ"])[2] for info in halves.values()), vias[0][2])
    return {"right": right, "top_pad": top_pad, "bottom_pad": bottom_pad, "top_via": vias[1]}


def _mirror_box(box, top):
    return (box[0], tech.snap(top - box[3]), box[2], tech.snap(top - box[1]))


def inverter(cell, left, stage, figures):
    """nmos, then pmos in its own well, under one bar that ends in the pmos gate column."""
    top = figures["driver_top"]
    nmos_w = stage["nmos_w"]
    nmos = pcells.instance(cell, "mos", left, tech.snap(top - nmos_w), type="nmos", flavour="lv",
                           w=f"{nmos_w}u", l=f"{stage['nmos_l']}u", gate_contact="top", gate_strap="none")
    nmos_activ = pcells.moved(nmos, nmos["activ"])

    # the pmos fills the row unless a narrower one is asked for, hung from the same top, its well still reaching
    # down into the VDD band
    full = tech.snap(top - figures["pmos_low"])
    pmos_w = stage.get("pmos_w", full)
    pmos_left = tech.snap(nmos_activ[2] + tech.rule("NW_d") + tech.rule("NW_c"))
    pmos = pcells.instance(cell, "mos", pmos_left, tech.snap(top - pmos_w), type="pmos", flavour="lv",
                           w=f"{pmos_w}u", l=f"{stage.get('pmos_l', 0.13)}u", nf=str(stage["pmos_nf"]), gate_contact="top",
                           gate_strap="right")
    if pmos_w < full:
        activ = pcells.moved(pmos, pmos["activ"])
        grow = tech.rule("NW_c")
        draw.rect(cell, "NWell", activ[0] - grow, figures["pmos_low"] - grow, activ[2] + grow, activ[1])

    # bar joining both devices
    bar_low = tech.snap(top + tech.rule("Gat_d"))
    bar_high = tech.snap(bar_low + tech.rule("Cnt_a") + 2 * tech.rule("Cnt_d"))
    draw.rect(cell, "GatPoly", nmos["gates"][0][0] + left, bar_low, pmos["gates"][0][1] + pmos_left, bar_high)

    # nmos source to the outer rail, drain column between both buses
    bus_low, bus_high, wire = figures["bus_low"], figures["bus_high"], figures["wire"]
    for region in nmos["regions"]:
        x1, y1, x2, y2 = pcells.moved(nmos, region["metal"])
        if region["role"] == "source":
            _metal(cell, (x1, y1, x2, figures["top"]))
        else:
            drain = (x1, bus_low, x2, bus_high)
            _metal(cell, drain)

    # pmos sources to VDD, drains to the top bus
    drains = []
    for region in pmos["regions"]:
        x1, y1, x2, y2 = pcells.moved(pmos, region["metal"])
        if region["role"] == "source":
            _metal(cell, (x1, figures["vdd"], x2, y2))
        else:
            _metal(cell, (x1, y1, x2, bus_high))
            drains.append(x2)
    _metal(cell, (drain[0], tech.snap(bus_high - wire), max(drains), bus_high))

    pad = pcells.moved(pmos, pmos["gate_metal"][0])
    return {"input": pad, "output": drain, "right": pad[2],
            "well_right": tech.snap(pcells.moved(pmos, pmos["activ"])[2] + tech.rule("NW_c"))}


def _bus(cell, figures, pad, drain):
    """Bottom bus from a drain column left to a gate column, and up into it."""
    low, wire = figures["bus_low"], figures["wire"]
    _metal(cell, (pad[0], low, drain[2], tech.snap(low + wire)))
    _metal(cell, (pad[0], low, pad[2], tech.snap(pad[1] + wire)))


def resistor_values(design):
    return dict(w=f"{RESISTOR_WIDTH}u", l=f"{design['resistor_length']}u", segments=str(RESISTOR_SEGMENTS))


def resistor(cell, left, figures, design):
    """rppd serpentine of the lower half, both terminals on the right."""
    low = figures["resistor_low"]
    values = resistor_values(design)
    extent = pcells.geometry("rppd", **values)["extent"]

    # mirrored about the y axis, so both terminals land on the right
    info = pcells.instance(cell, "rppd", tech.snap(left + extent[2]), low, orient="M90", **values)
    terminals = [pcells.moved(info, box) for box in info["terminals"]]
    return {"terminals": terminals, "psd": pcells.moved(info, info["psd"])}


def capacitor(cell, left, fingers, figures, upper=True):
    """hv nmos capacitor, the mirror of each other in either half: fingers to the outer rail, the gate bar toward
    VDD; returns the instance and its bar."""
    low, high = figures["capacitor"]
    width = tech.snap(high - low)
    y, contact, rail = (low, "bottom", figures["top"]) if upper else (tech.snap(figures["top"] - high), "top", 0.0)
    cap = pcells.instance(cell, "mos", left, y, type="nmos", flavour="hv", w=f"{width}u", l=f"{CAPACITOR_LENGTH}u",
                          nf=str(fingers), gate_contact=contact)
    for region in cap["regions"]:
        x1, y1, x2, y2 = pcells.moved(cap, region["metal"])
        _metal(cell, (x1, y1, x2, rail) if upper else (x1, rail, x2, y2))
    return cap, pcells.moved(cap, cap["gate_metal"][0])


def feedback_nmos(cell, left, device, figures):
    """Feedback nmos with its gate column on the left, sources to the outer rail."""
    values = dict(type="nmos", flavour="lv", w=f"{device['w']}u", l=f"{device['l']}u", nf=str(device["nf"]),
                  gate_contact="top", gate_strap="left")
    info = pcells.instance(cell, "mos", left, tech.snap(figures["driver_top"] - device["w"]), **values)
    drains = []
    for region in info["regions"]:
        x1, y1, x2, y2 = pcells.moved(info, region["metal"])
        if region["role"] == "source":
            _metal(cell, (x1, y1, x2, figures["top"]))
        else:
            drains.append((x1, y1, x2, y2))
    return {"drains": drains, "column": pcells.moved(info, info["gate_metal"][0]),
            "right": pcells.moved(info, info["activ"])[2]}


def feedback_nmos_reach(device):
    """Extent of the feedback nmos left of its Activ: gate column, poly pad and via cover."""
    probe = pcells.geometry("mos", type="nmos", flavour="lv", w=f"{device['w']}u", l=f"{device['l']}u",
                            nf=str(device["nf"]), gate_contact="top", gate_strap="left")
    column = probe["gate_metal"][0]
    return tech.snap(max(-column[0] + tech.rule("Cnt_d"), -column[2] + via_size()))


def feedback_pmos(cell, left, device, figures):
    """hv feedback pmos over the VDD tap's well, gate bar above."""
    values = dict(type="pmos", flavour="hv", w=f"{device['w']}u", l=f"{device['l']}u", gate_contact="top")
    length = pcells.geometry("mos", **values)["activ"][2]

    # mirrored, so the drain faces the rc bar and the source the cell edge
    info = pcells.instance(cell, "mos", tech.snap(left + length), figures["feedback_low"], orient="M90", **values)
    source, drain = (pcells.moved(info, region["metal"]) for region in info["regions"])
    _metal(cell, (source[0], figures["vdd"], source[2], source[3]))
    return {"drain": drain, "bar": pcells.moved(info, info["gate_metal"][0]),
            "right": tech.snap(left + length)}


def least():
    return {"nf": "1"}


def floorplan(fingers):
    """Clamp and resistor positions."""
    figures = rows()
    clamp_left = tech.snap(template.EDGE_BAND + tech.rule("NW_d"))
    probe = pcells.geometry("mos", **clamp_device(tech.snap(figures["clamp"][1] - figures["clamp"][0]), fingers[0]))
    pad_right = tech.snap(clamp_left + probe["gate_metal"][0][0] + via_size())
    resistor_left = tech.snap(pad_right + tech.rule("Sal_c") + tech.rule("Sal_d"))
    return {"figures": figures, "clamp_left": clamp_left, "resistor_left": resistor_left}


def sites_for(right):
    """Sites for a cell whose drawing ends at right, inside the edge band."""
    return math.ceil((right + template.EDGE_BAND) / template.site_width() - 1e-9)


def width_sites(values, defaults=DEFAULTS, design=DESIGN):
    scratch = pcells.db.Layout()
    scratch.dbu = tech.DBU
    return draw_devices(scratch.create_cell("probe"), clamp_fingers(dict(defaults, **values)), design)


def build(layout, name, values, design=DESIGN):
    cell = layout.create_cell(name)
    template.draw_frame(cell, draw_devices(cell, clamp_fingers(values), design))
    return cell


def draw_devices(cell, fingers, design):
    """Everything inside the frame; returns the cell width in sites."""
    parts = draw_trigger(cell, fingers, design)
    if design["feedback"]:
        draw_feedback(cell, parts, design["feedback"])
    return finish(cell, parts)


def draw_trigger(cell, fingers, design):
    """Clamp, resistor, driver, capacitor and the rc jumper; returns what later parts join."""
    plan = floorplan(fingers)
    figures = plan["figures"]
    top = figures["top"]
    clamp_left, resistor_left = plan["clamp_left"], plan["resistor_left"]

    # clamp in both halves
    clamp_info = clamp(cell, clamp_left, fingers, figures)

    # resistor from VDD to rc
    res = resistor(cell, resistor_left, figures, design)
    first, last = res["terminals"]
    vdd_end, rc_end = (first, last) if first[1] > last[1] else (last, first)
    _metal(cell, (vdd_end[0], vdd_end[1], vdd_end[2], figures["vdd"]))
    implant = res["psd"]
    draw.rect(cell, "pSD", implant[0], figures["tap_implant"], implant[2], implant[1])

    # driver, last stage next to the clamp
    x = tech.snap(clamp_info["right"] + tech.rule("M1_e"))
    stages = []
    for stage in reversed(design["stages"]):
        built = inverter(cell, x, stage, figures)
        stages.append(built)
        x = tech.snap(built["right"] + tech.rule("NW_d") + tech.rule("M1_e"))
    stages.reverse()
    inputs = [stage["input"] for stage in stages[1:]] + [clamp_info["top_pad"]]
    for stage, pad in zip(stages, inputs):
        _bus(cell, figures, pad, stage["output"])

    # hv capacitor from rc to VSS in the upper half
    cap_left = tech.snap(max(stages[0]["right"], stages[0]["well_right"]) + tech.rule("NW_d1"))
    cap, rc_bar = capacitor(cell, cap_left, design["capacitor_fingers"], figures)
    pad = stages[0]["input"]
    _metal(cell, (pad[0], rc_bar[1], rc_bar[2], rc_bar[3]))
    _metal(cell, (pad[0], rc_bar[1], pad[2], max(pad[1], rc_bar[3])))

    # rc jumper from the resistor over the VDD rail
    size = via_size()
    via_x = tech.snap(rc_end[2] - size)
    low_via = _via(cell, via_x, tech.snap((rc_end[1] + rc_end[3] - size) / 2))
    high_via = _via(cell, via_x, tech.snap((rc_bar[1] + rc_bar[3] - size) / 2))
    _metal(cell, (via_x, low_via[1], low_via[2], high_via[3]), "Metal2")
    return {"plan": plan, "figures": figures, "clamp": clamp_info, "resistor": res, "stages": stages, "cap": cap,
            "rc_bar": rc_bar, "rc_via": high_via, "rc_right": max(rc_bar[2], via_x + size),
            "right": tech.snap(pcells.moved(cap, cap["activ"])[2] + tech.rule("NW_d1")),
            "lower_right": tech.snap(res["psd"][2] + tech.rule("EXTB_c"))}


def draw_feedback(cell, parts, feedback):
    """Feedback pair right of the capacitor, gates on one Metal2 line from the clamp gate."""
    figures, cap, rc_bar = parts["figures"], parts["cap"], parts["rc_bar"]
    size = via_size()
    oxide_edge = tech.snap(pcells.moved(cap, cap["activ"])[2] + tech.rule("TGO_a") + tech.rule("TGO_b"))
    nmos_left = tech.snap(oxide_edge + feedback_nmos_reach(feedback["nmos"]))
    nmos = feedback_nmos(cell, nmos_left, feedback["nmos"], figures)
    for drain in nmos["drains"]:
        _metal(cell, (drain[0], rc_bar[1], drain[2], drain[3]))
    pmos_left = tech.snap(nmos["right"] + tech.rule("NW_d") + tech.rule("NW_c1"))
    pmos = feedback_pmos(cell, pmos_left, feedback["pmos"], figures)
    parts["rc_right"] = max(parts["rc_right"], pmos["drain"][2])

    line = parts["clamp"]["top_via"]
    _via(cell, tech.snap(nmos["column"][2] - size), line[1])
    bar = pmos["bar"]
    _metal(cell, (bar[0], bar[1], tech.snap(bar[0] + size), line[3]))
    _via(cell, bar[0], line[1])
    _metal(cell, (line[0], line[1], tech.snap(bar[0] + size), line[3]), "Metal2")
    parts["right"] = tech.snap(pmos["right"] + tech.rule("NW_c1") + tech.rule("NW_b"))


def finish(cell, parts, labels=()):
    """The rc bar to its rightmost tap, the probe labels, and the cell width in sites."""
    rc_bar = parts["rc_bar"]
    _metal(cell, (rc_bar[0], rc_bar[1], parts["rc_right"], rc_bar[3]))
    draw.label(cell, "Metal1.text", "rc", (rc_bar[0] + rc_bar[2]) / 2, (rc_bar[1] + rc_bar[3]) / 2)
    gate_pad = parts["clamp"]["top_pad"]
    draw.label(cell, "Metal1.text", "gate", (gate_pad[0] + gate_pad[2]) / 2, (gate_pad[1] + gate_pad[3]) / 2)
    for name, (x, y) in labels:
        draw.label(cell, "Metal1.text", name, x, y)
    return sites_for(max(parts["right"], parts["lower_right"]))
