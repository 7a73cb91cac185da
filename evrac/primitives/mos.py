from evrac import draw, params, tech
from evrac.primitives import arrays

DEFAULTS = {
    "type": "nmos",
    "flavour": "lv",
    "w": "1.0u",
    "l": "0.13u",
    "nf": "1",
    "source_contacts": "1",
    "drain_contacts": "1",
    "gate_contact": "bottom",
    "gate_strap": "bar",
    "drain_gate_space": "0",
    "drain_salblock": "0",
}

MODELS = {("nmos", "lv"): "sg13_lv_nmos", ("pmos", "lv"): "sg13_lv_pmos",
          ("nmos", "hv"): "sg13_hv_nmos", ("pmos", "hv"): "sg13_hv_pmos"}


def least_length(kind, flavour):
    if flavour == "lv":
        return tech.rule("Gat_a1" if kind == "nmos" else "Gat_a2")
    return tech.rule("Gat_a3" if kind == "nmos" else "Gat_a4")


def mos(cell, **given):
    """Straight-gate MOS, source first; the lower-left Activ corner is the origin."""
    values = dict(DEFAULTS, **given)
    params.known(given, DEFAULTS, "mos")
    kind = params.choice("type", values["type"], ("nmos", "pmos"))
    flavour = params.choice("flavour", values["flavour"], ("lv", "hv"))
    contacts = {"source": params.choice("source_contacts", values["source_contacts"], ("0", "1")) == "1",
                "drain": params.choice("drain_contacts", values["drain_contacts"], ("0", "1")) == "1"}
    gate_side = params.choice("gate_contact", values["gate_contact"], ("bottom", "top", "both", "none"))
    strap = params.choice("gate_strap", values["gate_strap"], ("bar", "left", "right", "none"))
    if strap != "bar" and gate_side not in ("bottom", "top"):
        raise tech.EvracError(f"gate_strap: '{strap}' needs one bar, allowed: bar, or gate_contact bottom or top")
    salblock = params.choice("drain_salblock", values["drain_salblock"], ("0", "1")) == "1"

    cont, cont_space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    cont_activ, cont_gate = tech.rule("Cnt_c"), tech.rule("Cnt_f")
    metal_end = tech.rule("M1_c1")
    least_w = cont + 2 * cont_activ if any(contacts.values()) else tech.rule("Act_a")
    w = params.number("w", values["w"], least_w, 1000)
    l = params.number("l", values["l"], least_length(kind, flavour), 100)
    nf = params.count("nf", values["nf"], 1, 1000)
    least_drain = cont_gate
    if salblock:
        least_drain = max(cont_gate, tech.rule("Sal_d") + tech.rule("Sal_a") + tech.rule("Sal_e"))
    drain_gate = params.number("drain_gate_space", values["drain_gate_space"], 0, 100)
    if drain_gate == 0:
        drain_gate = least_drain
    elif drain_gate < least_drain - 1e-9:
        raise tech.EvracError(f"drain_gate_space: {drain_gate:g}u is below the least, allowed: 0 or {least_drain:g}u to 100u")
    w, l, drain_gate = tech.snap(w), tech.snap(l), tech.snap(drain_gate)

    # diffusion regions between and beside the gates
    regions = []
    x = 0.0
    gates = []
    for index in range(nf + 1):
        role = "source" if index % 2 == 0 else "drain"
        gap = cont_gate if role == "source" else drain_gate
        end = index in (0, nf)
        width = (cont_activ + cont + gap) if end else (2 * gap + cont)
        width = tech.snap(width)
        left = x
        contact_left = left + (cont_activ if index == 0 else gap)
        regions.append({"role": role, "x1": left, "x2": tech.snap(left + width), "contact_x": tech.snap(contact_left)})
        x = tech.snap(left + width)
        if index < nf:
            gates.append((x, tech.snap(x + l)))
            x = tech.snap(x + l)
    length = x
    draw.rect(cell, "Activ", 0, 0, length, w)

    # contacts and metal on source and drain, long enough for the Metal1 area rule
    rows = max(1, arrays.fit(w, cont_activ))
    column_bottom = tech.snap((w - rows * cont - (rows - 1) * cont_space) / 2)
    metal_bottom = tech.snap(column_bottom - metal_end)
    metal_top = tech.snap(column_bottom + rows * cont + (rows - 1) * cont_space + metal_end)
    least_area = tech.rule("M1_d")
    short = tech.snap_up(least_area / cont) - (metal_top - metal_bottom)
    if short > 1e-9 and any(contacts.values()):
        if gate_side == "both":
            raise tech.EvracError(f"w: {w:g}u leaves source and drain Metal1 under {least_area:g} um2 with gate contacts on both sides, allowed: a wider w or one gate contact side")
        if gate_side == "bottom":
            metal_top = tech.snap(metal_top + short)
        elif gate_side == "top":
            metal_bottom = tech.snap(metal_bottom - short)
        else:
            metal_bottom = tech.snap(metal_bottom - tech.snap_up(short / 2))
            metal_top = tech.snap(metal_top + tech.snap_up(short / 2))
    for region in regions:
        region["metal"] = None
        if not contacts[region["role"]]:
            continue
        left = region["contact_x"]
        for row in range(rows):
            bottom = tech.snap(column_bottom + row * (cont + cont_space))
            draw.rect(cell, "Cont", left, bottom, left + cont, bottom + cont)
        region["metal"] = (left, metal_bottom, tech.snap(left + cont), metal_top)
        draw.rect(cell, "Metal1", *region["metal"])

    # ballast: silicide blocked between gate and drain contact
    extension, clearance, gate_clearance = tech.rule("Sal_c"), tech.rule("Sal_e"), tech.rule("Sal_d")
    if salblock:
        for index, region in enumerate(regions):
            if region["role"] != "drain":
                continue
            if index > 0:
                draw.rect(cell, "SalBlock", tech.snap(region["x1"] + gate_clearance), -extension,
                          tech.snap(region["contact_x"] - clearance), w + extension)
            if index < nf:
                draw.rect(cell, "SalBlock", tech.snap(region["contact_x"] + cont + clearance), -extension,
                          tech.snap(region["x2"] - gate_clearance), w + extension)

    # gates, joined by a contacted poly bar
    endcap = tech.rule("Gat_c")
    poly_cont = tech.rule("Cnt_d")
    # wide-metal space, since cells often widen the source and drain metal into plates
    space_to_metal = max(tech.rule("M1_b"), tech.rule("M1_e"))
    cont_top = min(-tech.rule("Cnt_e"), column_bottom - metal_end - space_to_metal - metal_end)
    if salblock:
        cont_top = min(cont_top, -extension - max(tech.rule("Sal_d") + poly_cont, clearance))
    cont_top = tech.snap(cont_top)
    bar_low = (tech.snap(cont_top - cont - poly_cont), tech.snap(cont_top + poly_cont))
    bar_high = (tech.snap(w - bar_low[1]), tech.snap(w - bar_low[0]))
    bars = {"bottom": [bar_low], "top": [bar_high], "both": [bar_low, bar_high], "none": []}[gate_side]
    low = min([bar[0] for bar in bars] + [-endcap]) if strap == "bar" else -endcap
    high = max([bar[1] for bar in bars] + [w + endcap]) if strap == "bar" else w + endcap
    gate_metal = []
    if bars and strap == "bar":
        for left, right in gates:
            draw.rect(cell, "GatPoly", left, low, right, high)
        span_left = gates[0][0]
        span_right = gates[-1][1]
        if span_right - span_left < cont + 2 * poly_cont:
            middle = (span_left + span_right) / 2
            span_left = tech.snap(middle - cont / 2 - poly_cont)
            span_right = tech.snap(span_left + cont + 2 * poly_cont)
        count = max(1, arrays.fit(span_right - span_left, poly_cont))
        first = tech.snap(span_left + (span_right - span_left - count * cont - (count - 1) * cont_space) / 2)
        metal_left = tech.snap(first - metal_end)
        metal_right = tech.snap(first + count * cont + (count - 1) * cont_space + metal_end)
        short = tech.snap_up(least_area / (cont + 2 * metal_end)) - (metal_right - metal_left)
        if short > 1e-9:
            metal_left = tech.snap(metal_left - tech.snap_up(short / 2))
            metal_right = tech.snap(metal_right + tech.snap_up(short / 2))
        for bottom, top in bars:
            draw.rect(cell, "GatPoly", span_left, bottom, span_right, top)
            cont_bottom = tech.snap(bottom + poly_cont)
            for index in range(count):
                left = tech.snap(first + index * (cont + cont_space))
                draw.rect(cell, "Cont", left, cont_bottom, left + cont, cont_bottom + cont)
            box = (metal_left, tech.snap(cont_bottom - metal_end), metal_right, tech.snap(cont_bottom + cont + metal_end))
            draw.rect(cell, "Metal1", *box)
            gate_metal.append(box)

    # uncontacted bar, so source and drain metal can cross it
    elif bars:
        bar_width = cont + 2 * poly_cont
        field_space = tech.rule("Gat_d")
        if salblock:
            field_space = max(field_space, extension + gate_clearance)
        bar = (tech.snap(-field_space - bar_width), -field_space) if gate_side == "bottom" else (
            tech.snap(w + field_space), tech.snap(w + field_space + bar_width))
        low, high = min(low, bar[0]), max(high, bar[1])
        for left, right in gates:
            draw.rect(cell, "GatPoly", left, low, right, high)
        span = [gates[0][0], gates[-1][1]]

        # contacted column beside the outer diffusion
        if strap in ("left", "right"):
            offset = max(tech.rule("Cnt_e"), space_to_metal - cont_activ)
            pad_rows = arrays.fit(w, metal_end, space=cont_space)
            if pad_rows < 1:
                raise tech.EvracError(f"w: {w:g}u holds no gate contact beside the device, allowed: at least {cont + 2 * metal_end:g}u")
            if strap == "right":
                cont_left = tech.snap(length + offset)
            else:
                cont_left = tech.snap(-offset - cont)
            pad = (tech.snap(cont_left - poly_cont), tech.snap(cont_left + cont + poly_cont))
            draw.rect(cell, "GatPoly", pad[0], low if gate_side == "bottom" else 0.0, pad[1], w if gate_side == "bottom" else high)
            span = [min(span[0], pad[0]), max(span[1], pad[1])]
            first = tech.snap((w - pad_rows * cont - (pad_rows - 1) * cont_space) / 2)
            for row in range(pad_rows):
                bottom = tech.snap(first + row * (cont + cont_space))
                draw.rect(cell, "Cont", cont_left, bottom, cont_left + cont, bottom + cont)
            column = (tech.snap(first - metal_end), tech.snap(first + pad_rows * cont + (pad_rows - 1) * cont_space + metal_end))
            short = tech.snap_up(least_area / cont) - (column[1] - column[0])
            if short > 1e-9:
                column = (tech.snap(column[0] - tech.snap_up(short / 2)), tech.snap(column[1] + tech.snap_up(short / 2)))
            box = (cont_left, column[0], tech.snap(cont_left + cont), column[1])
            draw.rect(cell, "Metal1", *box)
            gate_metal.append(box)
        draw.rect(cell, "GatPoly", span[0], bar[0], span[1], bar[1])
    else:
        for left, right in gates:
            draw.rect(cell, "GatPoly", left, low, right, high)

    # implant, well and oxide
    if kind == "pmos":
        grow_x, grow_y = tech.rule("pSD_c"), max(tech.rule("pSD_c"), tech.rule("pSD_i1" if flavour == "hv" else "pSD_i"))
        draw.rect(cell, "pSD", -grow_x, -grow_y, length + grow_x, w + grow_y)
        grow = tech.rule("NW_c1" if flavour == "hv" else "NW_c")
        draw.rect(cell, "NWell", -grow, -grow, length + grow, w + grow)
    if flavour == "hv":
        grow_x, grow_y = tech.rule("TGO_a"), tech.rule("TGO_c")
        draw.rect(cell, "ThickGateOx", -grow_x, -grow_y, length + grow_x, w + grow_y)

    return {
        "model": MODELS[(kind, flavour)],
        "activ": (0.0, 0.0, length, w),
        "gates": gates,
        "regions": regions,
        "contact_rows": rows,
        "gate_metal": gate_metal,
        "poly_y": (low, high),
        "w": w,
        "l": l,
        "nf": nf,
    }
