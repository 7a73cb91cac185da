from evrac import draw, pcells, tech, template
from evrac.cells import ev_clamp_rc_dh as single

DEFAULTS = {"nf": "48"}

# twice the trigger of ev_clamp_rc_dh and a monostable: a feedback nmos from rc, in series with a release
# nmos whose gate arm follows the inverted clamp gate through a second rppd and hv capacitor, so the
# feedback latches the clamp on until arm falls; the timer's inverter, a 0.3 by 20 um pmos against a
# 1.8 um nmos, switches so low that arm comes back only once the clamp gate can no longer turn the
# feedback nmos on (doc/datasheet.rst)
DESIGN = dict(single.DESIGN, resistor_length=152.0, capacitor_fingers=32,
              stages=({"pmos_nf": 8, "nmos_w": 0.3, "nmos_l": 4.0},),
              timer={"feedback": {"w": 1.0, "l": 0.13, "nf": 2}, "release": {"w": 1.0, "l": 0.13},
                     "inverter": {"pmos_nf": 1, "pmos_w": 0.3, "pmos_l": 20.0, "nmos_w": 1.8, "nmos_l": 0.13},
                     "resistor_length": 152.0, "capacitor_fingers": 32})

least = single.least


def width_sites(values):
    scratch = pcells.db.Layout()
    scratch.dbu = tech.DBU
    return draw_devices(scratch.create_cell("probe"), single.clamp_fingers(dict(DEFAULTS, **values)), DESIGN)


def build(layout, name, values):
    cell = layout.create_cell(name)
    template.draw_frame(cell, draw_devices(cell, single.clamp_fingers(values), DESIGN))
    return cell


def draw_devices(cell, fingers, design):
    parts = single.draw_trigger(cell, fingers, design)
    arm = draw_timer(cell, parts, design["timer"])
    return single.finish(cell, parts, labels=(("arm", arm),))


def _series_nmos(cell, left, device, figures, mirrored):
    """One lv nmos under the driver row, gate column on its left, or on its right when mirrored."""
    values = dict(type="nmos", flavour="lv", w=f"{device['w']}u", l=f"{device['l']}u", nf=str(device.get("nf", 1)),
                  gate_contact="top", gate_strap="left")
    low = tech.snap(figures["driver_top"] - device["w"])
    if mirrored:
        length = pcells.geometry("mos", **values)["activ"][2]
        info = pcells.instance(cell, "mos", tech.snap(left + length), low, orient="M90", **values)
    else:
        info = pcells.instance(cell, "mos", left, low, **values)
    regions = [(region["role"], pcells.moved(info, region["metal"])) for region in info["regions"]]
    return {"regions": regions, "column": pcells.moved(info, info["gate_metal"][0]),
            "right": pcells.moved(info, info["activ"])[2]}


def draw_timer(cell, parts, timer):
    """Feedback and release nmos, the timer inverter and rppd in the upper half, the timer capacitor in the lower."""
    figures = parts["figures"]
    top = figures["top"]
    size = single.via_size()
    m2_space = tech.rule("Mn_b")
    line = parts["clamp"]["top_via"]
    cap = parts["cap"]

    # timer inverter from the clamp gate, right of the trigger capacitor's oxide
    oxide_edge = tech.snap(pcells.moved(cap, cap["activ"])[2] + tech.rule("TGO_a") + tech.rule("TGO_b"))
    rc_via = parts["rc_via"]
    inverter_left = tech.snap(max(oxide_edge, rc_via[2] + m2_space) + tech.rule("M1_e"))
    inverter = single.inverter(cell, inverter_left, timer["inverter"], figures)
    pad = inverter["input"]
    single._via(cell, pad[0], line[1])
    gate_right = tech.snap(pad[0] + size)

    # feedback nmos: drains to rc on a Metal2 line from the rc jumper, sources to the series node
    feedback = timer["feedback"]
    reach = single.feedback_nmos_reach(feedback)
    feedback_left = tech.snap(max(gate_right + tech.rule("M1_b") + reach,
                                  inverter["well_right"] + tech.rule("NW_d")))
    fbn = _series_nmos(cell, feedback_left, feedback, figures, mirrored=False)
    single._via(cell, tech.snap(fbn["column"][2] - size), line[1])
    gate_right = tech.snap(fbn["column"][2])
    _metal = single._metal
    _metal(cell, (line[0], line[1], gate_right, line[3]), "Metal2")

    strap_low = tech.snap(figures["bus_high"] - figures["wire"])
    drains = [box for role, box in fbn["regions"] if role == "drain"]
    sources = [box for role, box in fbn["regions"] if role == "source"]
    rc_low = rc_via[1]
    rc_end = rc_via[2]
    for drain in drains:
        middle = tech.snap((drain[0] + drain[2] - size) / 2)
        _metal(cell, (drain[0], rc_low, drain[2], drain[3]))
        single._via(cell, middle, rc_low)
        rc_end = max(rc_end, tech.snap(middle + size))
    _metal(cell, (rc_via[0], rc_via[1], rc_end, rc_via[3]), "Metal2")
    for source in sources:
        _metal(cell, (source[0], source[1], source[2], figures["bus_high"]))

    # release nmos, mirrored: drain on the left to the series node, source to the outer rail, gate column on the right
    release = _series_nmos(cell, tech.snap(fbn["right"] + tech.rule("Act_b") + tech.rule("M1_b")), timer["release"],
                           figures, mirrored=True)
    for role, box in release["regions"]:
        if role == "drain":
            _metal(cell, (box[0], box[1], box[2], figures["bus_high"]))
            series_right = box[2]
        else:
            _metal(cell, (box[0], box[1], box[2], top))
    _metal(cell, (min(box[0] for box in sources), strap_low, series_right, figures["bus_high"]))

    # timer rppd in the upper half, mirrored about x so its terminals face the release nmos
    column = release["column"]
    jumper_x = tech.snap(column[2] + tech.rule("M1_b"))
    values = single.resistor_values({"resistor_length": timer["resistor_length"]})
    sample = pcells.geometry("rppd", **values)
    resistor_left = tech.snap(jumper_x + size + tech.rule("Sal_c") + tech.rule("Sal_d") - sample["extent"][0])
    info = pcells.instance(cell, "rppd", resistor_left, tech.snap(top - figures["resistor_low"]), orient="M0", **values)
    terminals = sorted((pcells.moved(info, box) for box in info["terminals"]), key=lambda box: box[1])
    arm_end, drive_end = terminals
    implant = pcells.moved(info, info["psd"])
    draw.rect(cell, "pSD", implant[0], implant[3], implant[2], tech.snap(top - figures["tap_implant"]))

    # arm: release gate column, the rppd's lower terminal and the capacitor jumper on one bar
    bar_low, bar_high = parts["rc_bar"][1], parts["rc_bar"][3]
    _metal(cell, (column[0], bar_low, column[2], column[3]))
    _metal(cell, (column[0], bar_low, arm_end[2], bar_high))
    _metal(cell, (arm_end[0], bar_low, arm_end[2], arm_end[3]))

    # drive: inverter output to the rppd's upper terminal on Metal2
    output = inverter["output"]
    drive_y = tech.snap((drive_end[1] + drive_end[3] - size) / 2)
    single._via(cell, output[0], drive_y)
    _metal(cell, (output[0], drive_y, tech.snap(output[0] + size), figures["bus_high"]))
    single._via(cell, tech.snap(drive_end[2] - size), drive_y)
    _metal(cell, (output[0], drive_y, drive_end[2], tech.snap(drive_y + size)), "Metal2")

    # timer capacitor in the lower half right of the trigger resistor, bar toward the VDD rail
    cap_left = tech.snap(parts["resistor"]["psd"][2] + tech.rule("EXTB_c") + tech.rule("TGO_c"))
    timer_cap, arm_bar = single.capacitor(cell, cap_left, timer["capacitor_fingers"], figures, upper=False)
    low_via = single._via(cell, jumper_x, tech.snap((arm_bar[1] + arm_bar[3] - size) / 2))
    high_via = single._via(cell, jumper_x, tech.snap((bar_low + bar_high - size) / 2))
    _metal(cell, (jumper_x, low_via[1], low_via[2], high_via[3]), "Metal2")
    _metal(cell, (column[0], bar_low, high_via[2], bar_high))

    parts["right"] = max(parts["right"], tech.snap(implant[2] + tech.rule("EXTB_c")))
    parts["lower_right"] = max(parts["lower_right"],
                               tech.snap(pcells.moved(timer_cap, timer_cap["activ"])[2] + tech.rule("NW_d1")))
    return ((arm_end[0] + arm_end[2]) / 2, (bar_low + bar_high) / 2)
