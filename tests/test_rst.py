from evrac import rst


def test_table_columns_take_the_widest_cell():
    lines = rst.table(("figure", "value"), [("hand", "1.0 nA"), ("extracted netlist", "2 nA")])
    assert lines == [
        "================= ======",
        "figure            value",
        "================= ======",
        "hand              1.0 nA",
        "extracted netlist 2 nA",
        "================= ======",
        "",
    ]


def test_paragraph_wraps_and_ends_in_a_blank_line():
    lines = rst.paragraph("word " * 40)
    assert lines[-1] == ""
    assert all(len(line) <= rst.WIDTH for line in lines)
    assert " ".join(lines).split() == ["word"] * 40


def test_section_has_title_rule_text_and_table():
    lines = rst.section("Trigger resistor", "  The   chain. ", ("figure", "value"), [("hand", "1")])
    assert lines[:5] == ["Trigger resistor", "----------------", "", "The chain.", ""]
    assert lines[5].startswith("=")


def test_paragraph_never_ends_a_line_in_a_hyphen():
    # a plain wrap at 95 columns would end the first line in 'quasi-'
    lines = rst.paragraph("x" * 83 + " quasi-static point")
    assert lines == ["x" * 83, "quasi-static point", ""]
