import math

from evrac import params, tech, template


def sites(name, text, least, most=1000):
    return params.count(name, text, least, most)


def by_sites(defaults, least_width_sites):
    """least() and width_sites() of a cell whose width is its width_sites parameter."""

    def least():
        return {"width_sites": str(least_width_sites())}

    def width_sites(values):
        return sites("width_sites", dict(defaults, **values)["width_sites"], least_width_sites())

    return least, width_sites


def least_sites(width):
    """Sites needed for a drawn width."""
    return max(1, math.ceil(width / template.site_width() - 1e-9))


def strap_margin():
    """Space kept from a contact row of a merged rail tap to a new row."""
    return tech.rule("Cnt_b") - tech.rule("Cnt_c")


def framed(layout, name, values, least):
    """A new cell of width_sites sites with the template drawn in it."""
    width_sites = sites("width_sites", values["width_sites"], least)
    cell = layout.create_cell(name)
    frame = template.draw_frame(cell, width_sites)
    return cell, frame, frame["figures"]
