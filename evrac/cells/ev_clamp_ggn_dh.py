from evrac import draw, params, pcells, tech, template
from evrac.cells import ev_clamp_rc_dh as rc

DEFAULTS = {"nf": "24"}

# every drain finger carries silicide-blocked ballast from gate to contact, so that the first finger to
# snap back cannot hold VDD below the trigger voltage of the others; the gate resistor is two
# straight rppd bodies to the outer rail
DESIGN = {
    "drain_gate_space": 3.4,
    "resistor_length": 10.0,
    "resistor_segments": 2,
}

least = rc.least
clamp_fingers = rc.clamp_fingers


def ballast_options(design=DESIGN):
    return {"drain_gate_space": f"{design['drain_gate_space']}u", "drain_salblock": "1"}


def rows():
    """The clamp rows of ev_clamp_rc_dh, narrowed so the SalBlock clears the rail tap and the gate bar."""
    figures = dict(rc.rows())
    low, high = figures["clamp"]
    push = tech.rule("Sal_c") + tech.rule("Sal_d") - tech.rule("Gat_d")
    tap_edge = template.frame_figures()["tap_width"] / 2
    low = max(low, tap_edge + tech.rule("Sal_c") + tech.rule("Sal_d"))
    figures["clamp"] = (tech.snap(low), tech.snap(high - push))
    return figures


def resistor_values(design=DESIGN):
    return dict(w=f"{rc.RESISTOR_WIDTH}u", l=f"{design['resistor_length']}u", segments=str(design["resistor_segments"]))


def finger_width():
    low, high = rows()["clamp"]
    return tech.snap(high - low)


def width_sites(values, design=DESIGN):
    scratch = pcells.db.Layout()
    scratch.dbu = tech.DBU
    return draw_devices(scratch.create_cell("probe"), clamp_fingers(dict(DEFAULTS, **values)), design)


def build(layout, name, values, design=DESIGN):
    cell = layout.create_cell(name)
    template.draw_frame(cell, draw_devices(cell, clamp_fingers(values), design))
    return cell


def ballast(values=None, design=DESIGN):
    """Drawn figures of the clamp that the ESD macromodel reads: one finger of the lower half."""
    values = dict(DEFAULTS, **(values or {}))
    nf = params.count("nf", values["nf"], 1, rc.MOST_FINGERS)
    w = finger_width()
    device = pcells.geometry("mos", **rc.clamp_device(w, 2, **ballast_options(design)))
    scratch = pcells.db.Layout()
    scratch.dbu = tech.DBU
    cell = scratch.create_cell("probe")
    draw_devices(cell, clamp_fingers(values), design)
    low = rows()["clamp"][0]
    extension = tech.rule("Sal_c")
    strips = []
    shapes = cell.begin_shapes_rec(scratch.layer(*tech.layer("SalBlock")))
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        if abs(box.bottom * tech.DBU - (low - extension)) < 1e-6 and abs(box.top * tech.DBU - (low + w + extension)) < 1e-6:
            strips.append(tech.snap(box.width() * tech.DBU))
        shapes.next()
    tap_edge = template.frame_figures()["tap_width"] / 2
    return {
        "nf": nf,
        "w": w,
        "l": rc.CLAMP_L,
        "drain_gate_space": tech.snap(device["regions"][1]["contact_x"] - device["gates"][0][1]),
        "salblock_length": min(strips),
        "strips_lower_half": len(strips),
        "activ_to_ptap1": tech.snap(low - tap_edge),
        "centre_to_ptap1": tech.snap(low + w / 2 - tap_edge),
    }


def draw_devices(cell, fingers, design):
    """Everything inside the frame; returns the cell width in sites."""
    figures = rows()

    # clamp in both halves, sources out, drains on VDD, ballast on every drain
    left = tech.snap(template.EDGE_BAND + tech.rule("NW_d"))
    clamp_info = rc.clamp(cell, left, fingers, figures, **ballast_options(design))

    # gate resistor right of the clamp, terminals facing the gate column
    values = resistor_values(design)
    extent = pcells.geometry("rppd", **values)["extent"]
    resistor_left = tech.snap(clamp_info["right"] + tech.rule("Sal_c") + tech.rule("Sal_d"))
    low = figures["resistor_low"]
    info = pcells.instance(cell, "rppd", tech.snap(resistor_left - extent[0]), low, **values)
    terminals = sorted((pcells.moved(info, box) for box in info["terminals"]), key=lambda box: box[1])
    implant = pcells.moved(info, info["psd"])
    draw.rect(cell, "pSD", implant[0], figures["tap_implant"], implant[2], implant[1])

    # lower terminal to the VSS rail, upper terminal into the gate column
    vss_end, gate_end = terminals[0], terminals[-1]
    draw.rect(cell, "Metal1", vss_end[0], 0.0, vss_end[2], vss_end[3])
    pad = clamp_info["bottom_pad"]
    draw.rect(cell, "Metal1", pad[0], gate_end[1], gate_end[2], gate_end[3])

    gate_pad = clamp_info["top_pad"]
    draw.label(cell, "Metal1.text", "gate", (gate_pad[0] + gate_pad[2]) / 2, (gate_pad[1] + gate_pad[3]) / 2)
    right = tech.snap(resistor_left + extent[2] - extent[0] + tech.rule("EXTB_c"))
    return rc.sites_for(max(right, clamp_info["right"]))
