from evrac import draw, params, tech

CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4")

DEFAULTS = {"cut": "Cont", "rows": "1", "columns": "1", "width": "0", "height": "0"}
VIA_DEFAULTS = dict(DEFAULTS, cut="Via1")


def cut_rules(cut):
    """Cut size, space, space in a large array, the count above which it applies, enclosures."""
    if cut == "Cont":
        return {"size": tech.rule("Cnt_a"), "space": tech.rule("Cnt_b"), "space_array": tech.rule("Cnt_b1"),
                "array_above": int(tech.rule("Cnt_b1_nr")), "below": None, "above": "Metal1",
                "enclosure": {"Metal1": tech.rule("M1_c1")}}
    number = int(cut[3:])
    prefix = "V1" if number == 1 else "Vn"
    below, above = f"Metal{number}", f"Metal{number + 1}"
    return {"size": tech.rule(f"{prefix}_a"), "space": tech.rule(f"{prefix}_b"),
            "space_array": tech.rule(f"{prefix}_b1"), "array_above": int(tech.rule(f"{prefix}_b1_nr")),
            "below": below, "above": above,
            "enclosure": {below: tech.rule(f"{prefix}_c1"), above: tech.rule("Mn_c1")}}


def pitch(cut, rows, columns):
    rules = cut_rules(cut)
    big = rows > rules["array_above"] and columns > rules["array_above"]
    return rules["size"] + (rules["space_array"] if big else rules["space"])


def fit(length, enclosure, cut="Cont", space=None):
    """Cuts that fit in a length with an enclosure at each end."""
    rules = cut_rules(cut)
    space = rules["space"] if space is None else space
    return max(0, int((length - 2 * enclosure + space) / (rules["size"] + space) + 1e-9))


def fill_count(cut, length, space=None):
    """Cuts that fit in a metal length, with their enclosure."""
    return fit(length, max(cut_rules(cut)["enclosure"].values()), cut, space)


def draw_cuts(cell, cut, x, y, rows, columns, metals=True):
    """A rows by columns array with its lower-left cut at (x, y); returns the metal box."""
    rules = cut_rules(cut)
    step = pitch(cut, rows, columns)
    size = rules["size"]
    for row in range(rows):
        for column in range(columns):
            left = tech.snap(x + column * step)
            bottom = tech.snap(y + row * step)
            draw.rect(cell, cut, left, bottom, left + size, bottom + size)
    right = tech.snap(x + (columns - 1) * step + size)
    top = tech.snap(y + (rows - 1) * step + size)
    covers = {}
    if metals:
        for metal, enclosure in rules["enclosure"].items():
            if metal is None:
                continue
            covers[metal] = (x - enclosure, y - enclosure, right + enclosure, top + enclosure)
            draw.rect(cell, metal, *covers[metal])
    return {"cuts": (x, y, right, top), "metal": covers, "rows": rows, "columns": columns}


def contact_array(cell, **given):
    values = dict(DEFAULTS, **given)
    params.known(given, DEFAULTS, "contact_array")
    cut = params.choice("cut", values["cut"], CUTS)
    width = params.number("width", values["width"], 0, 1000)
    height = params.number("height", values["height"], 0, 1000)
    if width > 0 or height > 0:
        columns, rows = fill_count(cut, width), fill_count(cut, height)
        rules = cut_rules(cut)
        if columns > rules["array_above"] and rows > rules["array_above"]:
            columns = fill_count(cut, width, rules["space_array"])
            rows = fill_count(cut, height, rules["space_array"])
        if columns < 1 or rows < 1:
            rules = cut_rules(cut)
            least = rules["size"] + 2 * max(rules["enclosure"].values())
            raise tech.EvracError(f"width, height: {width:g}u by {height:g}u holds no {cut}, allowed: at least {least:g}u each")
        step = pitch(cut, rows, columns)
        size = cut_rules(cut)["size"]
        x = tech.snap((width - (columns - 1) * step - size) / 2)
        y = tech.snap((height - (rows - 1) * step - size) / 2)
        return draw_cuts(cell, cut, x, y, rows, columns)
    rows = params.count("rows", values["rows"], 1, 1000)
    columns = params.count("columns", values["columns"], 1, 1000)
    return draw_cuts(cell, cut, 0.0, 0.0, rows, columns)


def via_array(cell, **given):
    values = dict(VIA_DEFAULTS, **given)
    params.known(given, VIA_DEFAULTS, "via_array")
    params.choice("cut", values["cut"], CUTS[1:])
    return contact_array(cell, **values)
