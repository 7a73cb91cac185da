from evrac import draw, params, tech
from evrac.primitives import arrays

DEFAULTS = {"length": "1.0u", "width": "0.3u", "rows": "1", "pitch": "0"}


def _implant(cell, kind, width, height):
    """pSD over a ptap1, NWell around an ntap1, from the origin."""
    name, grow = ("pSD", tech.rule("pSD_c1")) if kind == "ptap1" else ("NWell", tech.rule("NW_e"))
    draw.rect(cell, name, -grow, -grow, width + grow, height + grow)


def tap(cell, kind, **given):
    """An ntap1 or ptap1 strip, lower-left Activ corner at the origin."""
    values = dict(DEFAULTS, **given)
    params.known(given, DEFAULTS, kind)
    rules = arrays.cut_rules("Cont")
    size, enclosure = rules["size"], tech.rule("Cnt_c")
    least = size + 2 * enclosure
    length = params.number("length", values["length"], least, 10000)
    width = params.number("width", values["width"], least, 1000)
    step = params.number("pitch", values["pitch"], 0, 100)
    if 0 < step < size + rules["space"] - 1e-9:
        raise tech.EvracError(f"pitch: {step:g}u is below the contact pitch, allowed: 0 or at least {size + rules['space']:g}u")

    def fit(room, space):
        return max(1, arrays.fit(room, enclosure, space=space))

    # contacts on the given pitch, or as many as fit, wider spaced in a large array
    if step > 0:
        columns = int((length + 1e-9) / step)
        first = tech.snap((step - size) / 2)
        if first < enclosure - 1e-9:
            raise tech.EvracError(f"pitch: {step:g}u leaves under {enclosure:g}u of Activ around a contact, allowed: at least {size + 2 * enclosure:g}u")
    else:
        columns = fit(length, rules["space"])
    most_rows = fit(width, rules["space"])
    rows = params.count("rows", values["rows"], 1, most_rows)
    if rows > rules["array_above"] and columns > rules["array_above"]:
        most_rows = fit(width, rules["space_array"])
        rows = params.count("rows", values["rows"], 1, most_rows)
        if step == 0:
            columns = fit(length, rules["space_array"])
        elif step < size + rules["space_array"] - 1e-9:
            raise tech.EvracError(f"pitch: {step:g}u is below the pitch of an array over {rules['array_above']} by {rules['array_above']}, allowed: 0 or at least {size + rules['space_array']:g}u")
    row_step = arrays.pitch("Cont", rows, columns)
    if step == 0:
        step = row_step
        first = tech.snap((length - (columns - 1) * step - size) / 2)
    bottom = tech.snap((width - (rows - 1) * row_step - size) / 2)

    draw.rect(cell, "Activ", 0, 0, length, width)
    for row in range(rows):
        for column in range(columns):
            x = tech.snap(first + column * step)
            y = tech.snap(bottom + row * row_step)
            draw.rect(cell, "Cont", x, y, x + size, y + size)
    draw.rect(cell, "Metal1", 0, 0, length, width)

    _implant(cell, kind, length, width)
    return {"activ": (0, 0, length, width), "metal": (0, 0, length, width), "contacts": rows * columns}


def ntap1(cell, **given):
    return tap(cell, "ntap1", **given)


def ptap1(cell, **given):
    return tap(cell, "ptap1", **given)


RING_DEFAULTS = {"kind": "ptap1", "width": "2.0u", "height": "2.0u", "ring_width": "0.3u"}


def least_ring(ring_width, across=None):
    """Least outer width or height of a ring; given the other side, its opening also meets Act_e."""
    least = 2 * ring_width + tech.rule("Act_b")
    opening = None if across is None else across - 2 * ring_width
    if opening is not None and opening > 0:
        least = max(least, 2 * ring_width + tech.rule("Act_e") / opening)
    return tech.snap_up(least)


def _ring_side(name, text, least, ring):
    value = tech.snap(params.number(name, text, 0, 10000))
    if value < least - 1e-9:
        raise tech.EvracError(f"{name}: {value:g}u cannot close a ring of {ring:g}u legs, allowed: {least:g}u to 10000u")
    return value


def guard_ring(cell, **given):
    """A closed ptap1 or ntap1 ring, lower-left Activ corner at the origin."""
    values = dict(RING_DEFAULTS, **given)
    params.known(given, RING_DEFAULTS, "guard_ring")
    kind = params.choice("kind", values["kind"], ("ptap1", "ntap1"))
    size, enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_c")
    ring = tech.snap(params.number("ring_width", values["ring_width"], size + 2 * enclosure, 100))
    least = least_ring(ring)
    width, height = (_ring_side(name, values[name], least, ring) for name in ("width", "height"))
    wide = least_ring(ring, height)
    if width < wide - 1e-9:
        raise tech.EvracError(f"width: {width:g}u leaves an opening under the kit's Act_e at {height:g}u high, "
                              f"allowed: {wide:g}u to 10000u")
    space = tech.rule("Cnt_b")

    # legs: full-width bottom and top, sides between
    legs = [(0, 0, width, ring), (0, height - ring, width, height),
            (0, ring, ring, height - ring), (width - ring, ring, width, height - ring)]
    for name in ("Activ", "Metal1"):
        for leg in legs:
            draw.rect(cell, name, *leg)

    # one contact row along each leg, corners taken by the bottom and top rows
    def centred(length, count):
        first = tech.snap((length - count * size - (count - 1) * space) / 2)
        return [tech.snap(first + index * (size + space)) for index in range(count)]

    offset = tech.snap((ring - size) / 2)
    low = tech.snap(offset + size + space)
    along = centred(width, arrays.fit(width, enclosure))
    up = centred(height, arrays.fit(height - 2 * low, 0))
    spots = [(x, y) for y in (offset, height - ring + offset) for x in along]
    spots += [(x, y) for x in (offset, width - ring + offset) for y in up]
    for x, y in spots:
        draw.rect(cell, "Cont", x, y, x + size, y + size)

    _implant(cell, kind, width, height)
    return {"activ": (0, 0, width, height), "hole": (ring, ring, width - ring, height - ring),
            "metal": (0, 0, width, height), "contacts": len(spots)}
