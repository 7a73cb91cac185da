from evrac import draw, params, tech
from evrac.primitives import arrays

DEFAULTS = {"w": "0.5u", "l": "0.5u", "segments": "1", "space": "0.18u"}


def least_values():
    return {"w": max(tech.rule("Rppd_a"), tech.rule("rppd_minW")),
            "l": max(tech.rule("Rppd_e"), tech.rule("rppd_minL")),
            "space": max(tech.rule("rppd_minPS"), tech.rule("Gat_b"))}


def rppd(cell, **given):
    """Straight rppd segments along x, joined in series by Metal1 at alternate ends; the first segment's lower-left GatPoly corner is the origin."""
    values = dict(DEFAULTS, **given)
    params.known(given, DEFAULTS, "rppd")
    least = least_values()
    w = tech.snap(params.number("w", values["w"], least["w"], 1000))
    l = tech.snap(params.number("l", values["l"], least["l"], 10000))
    segments = params.count("segments", values["segments"], 1, 1000)
    space = tech.snap(params.number("space", values["space"], least["space"], tech.rule("rppd_maxPS")))

    cont, cont_space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    poly_cont, metal_end = tech.rule("Cnt_d"), tech.rule("M1_c1")

    # place contacts exactly Rppd_c from SalBlock, since the kit's deck holds that space as both least and most
    head = tech.snap(poly_cont + cont + tech.rule("Rppd_c"))
    length = tech.snap(2 * head + l)
    pitch = tech.snap(w + space)
    top = tech.snap((segments - 1) * pitch + w)

    # contact column in each head
    rows = max(1, arrays.fit(w, poly_cont))
    column = rows * cont + (rows - 1) * cont_space
    first = tech.snap((w - column) / 2)
    cont_x = {"left": poly_cont, "right": tech.snap(length - poly_cont - cont)}

    # head metal, taller where one contact leaves it under the Metal1 area rule
    metal_x = {end: (tech.snap(x - metal_end), tech.snap(x + cont + metal_end)) for end, x in cont_x.items()}
    metal_low, metal_high = tech.snap(first - metal_end), tech.snap(first + column + metal_end)
    short = tech.snap_up(tech.rule("M1_d") / (cont + 2 * metal_end)) - (metal_high - metal_low)
    if short > 1e-9:
        grow = tech.snap_up(short / 2)
        metal_low, metal_high = tech.snap(metal_low - grow), tech.snap(metal_high + grow)

    # bodies, heads and contacts
    bodies = []
    for index in range(segments):
        bottom = tech.snap(index * pitch)
        draw.rect(cell, "GatPoly", 0, bottom, length, bottom + w)
        body = (head, bottom, tech.snap(head + l), tech.snap(bottom + w))
        draw.rect(cell, "PolyRes", *body)
        bodies.append(body)
        for x in cont_x.values():
            for row in range(rows):
                y = tech.snap(bottom + first + row * (cont + cont_space))
                draw.rect(cell, "Cont", x, y, x + cont, y + cont)

    # series joins at alternate ends
    def metal(end, low_index, high_index):
        box = (metal_x[end][0], tech.snap(low_index * pitch + metal_low),
               metal_x[end][1], tech.snap(high_index * pitch + metal_high))
        draw.rect(cell, "Metal1", *box)
        return box

    joins = [metal("right" if index % 2 == 0 else "left", index, index + 1) for index in range(segments - 1)]
    last_end = "right" if segments % 2 else "left"
    terminals = [metal("left", 0, 0), metal(last_end, segments - 1, segments - 1)]

    # one SalBlock, pSD and EXTBlock over all segments
    salblock_grow = tech.rule("Sal_c")
    salblock = (head, -salblock_grow, tech.snap(head + l), tech.snap(top + salblock_grow))
    psd_grow, extblock_grow = tech.rule("Rppd_b"), tech.rule("Rppd_d")
    psd = (-psd_grow, -psd_grow, tech.snap(length + psd_grow), tech.snap(top + psd_grow))
    extblock = (-extblock_grow, -extblock_grow, tech.snap(length + extblock_grow), tech.snap(top + extblock_grow))
    draw.rect(cell, "SalBlock", *salblock)
    draw.rect(cell, "pSD", *psd)
    draw.rect(cell, "EXTBlock", *extblock)

    boxes = [salblock, psd, extblock] + joins + terminals
    extent = (min(box[0] for box in boxes), min(box[1] for box in boxes),
              max(box[2] for box in boxes), max(box[3] for box in boxes))
    return {
        "model": "rppd",
        "terminals": terminals,
        "joins": joins,
        "bodies": bodies,
        "salblock": salblock,
        "psd": psd,
        "extblock": extblock,
        "extent": extent,
        "squares": round(segments * l / w, 6),
        "w": w,
        "l": l,
        "segments": segments,
        "space": space,
        "length": length,
    }
