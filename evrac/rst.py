import textwrap

WIDTH = 95


def paragraph(text):
    """One paragraph of reStructuredText from loosely spaced words, and the blank line after it.

    A line never ends in a hyphen, which reST would read as a hyphen and a space."""
    return [*textwrap.wrap(" ".join(text.split()), WIDTH, break_on_hyphens=False), ""]


def table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def section(title, text, header, rows):
    return [title, "-" * len(title), "", *paragraph(text)] + table(header, rows)
