import klayout.db as db
import pytest

import evrac
from evrac import tech
from evrac.cells import CELLS
from evrac.tech import EvracError

SITE_WIDTH = 0.48
HEIGHT = 7.56


def fresh_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.create_cell("TOP")
    return layout


def boundary(cell):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("prBoundary.boundary"))))
    box = region.bbox().to_dtype(layout.dbu)
    return box.left, box.bottom, box.right, box.top


def labels(cell):
    layer = cell.layout().layer(*tech.layer("Metal1.text"))
    return sorted(shape.text_string for shape in cell.shapes(layer).each(db.Shapes.STexts))


def test_place_refuses_with_one_line(bad_input, bad_inputs):
    cell, values, _ = bad_inputs[bad_input]
    with pytest.raises(EvracError) as error:
        evrac.place(fresh_layout(), cell, **values)
    assert "\n" not in str(error.value)
    assert "allowed:" in str(error.value)


def test_place_refusal_names_parameter(bad_input, bad_inputs):
    cell, values, parameter = bad_inputs[bad_input]
    with pytest.raises(EvracError) as error:
        evrac.place(fresh_layout(), cell, **values)
    assert str(error.value).startswith(f"{parameter}:")


def test_place_refusal_adds_no_cell(bad_input, bad_inputs):
    cell, values, _ = bad_inputs[bad_input]
    layout = fresh_layout()
    with pytest.raises(EvracError):
        evrac.place(layout, cell, **values)
    assert layout.cells() == 1


@pytest.mark.parametrize("name", CELLS)
def test_place_accepts_least_width(name):
    values = CELLS[name].least()
    layout = fresh_layout()
    cell = evrac.place(layout, name, **values)
    assert boundary(cell) == pytest.approx((0, 0, CELLS[name].width_sites(values) * SITE_WIDTH, HEIGHT))


@pytest.mark.parametrize("name", CELLS)
def test_default_boundary_spans_the_sites(name):
    width_sites = CELLS[name].width_sites({})
    layout = fresh_layout()
    cell = evrac.place(layout, name)
    assert boundary(cell) == pytest.approx((0, 0, width_sites * SITE_WIDTH, HEIGHT))


@pytest.mark.parametrize("name", CELLS)
def test_default_labels_one_vdd_two_vss(name):
    layout = fresh_layout()
    cell = evrac.place(layout, name)
    assert [text for text in labels(cell) if text in ("VDD", "VSS")] == ["VDD", "VSS", "VSS"]


@pytest.mark.parametrize("name, probes", [("ev_clamp_rc_dh", ["gate", "rc"]), ("ev_clamp_rc_dh_x2", ["arm", "gate", "rc"]),
                                          ("ev_clamp_fb_dh", ["gate", "rc"])])
@pytest.mark.parametrize("nf", ["1", "24"])
def test_clamp_labels_its_probes(name, probes, nf):
    layout = fresh_layout()
    cell = evrac.place(layout, name, nf=nf)
    assert labels(cell) == ["VDD", "VSS", "VSS", *probes]


@pytest.mark.parametrize("nf", ["1", "2", "24"])
def test_grounded_gate_clamp_labels_its_gate(nf):
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_clamp_ggn_dh", nf=nf)
    assert labels(cell) == ["VDD", "VSS", "VSS", "gate"]


@pytest.mark.parametrize("nf", ["0", "401", "2.5", "x"])
def test_grounded_gate_clamp_refuses_a_finger_count(nf):
    with pytest.raises(EvracError, match="^nf: "):
        evrac.place(fresh_layout(), "ev_clamp_ggn_dh", nf=nf)


@pytest.mark.parametrize("sites, refused", [("6", True), ("7", False), ("24", False)])
def test_scr_width_either_side_of_its_least(sites, refused):
    if refused:
        with pytest.raises(EvracError, match="^width_sites: "):
            evrac.place(fresh_layout(), "ev_scr_qn_dh", width_sites=sites)
    else:
        layout = fresh_layout()
        cell = evrac.place(layout, "ev_scr_qn_dh", width_sites=sites)
        assert boundary(cell)[2] == pytest.approx(int(sites) * SITE_WIDTH)


@pytest.mark.parametrize("name, sites", [("ev_clamp_rc_dh", 180), ("ev_clamp_rc_dh_x2", 727), ("ev_clamp_fb_dh", 218),
                                         ("ev_clamp_ggn_dh", 125), ("ev_scr_qn_dh", 24)])
def test_clamp_default_width(name, sites):
    assert CELLS[name].width_sites({}) == sites


@pytest.mark.parametrize("name", CELLS)
def test_placed_cell_is_flat(name):
    layout = fresh_layout()
    cell = evrac.place(layout, name)
    assert cell.child_cells() == 0


@pytest.mark.parametrize("name", CELLS)
def test_place_twice_gives_one_cell(name):
    layout = fresh_layout()
    first = evrac.place(layout, name)
    second = evrac.place(layout, name)
    assert first.cell_index() == second.cell_index() and first.name == name
    assert layout.cells() == 2


def merged(cell, name):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name))))
    return region.merged()


def guard_rings(cell):
    """Activ polygons short of the full width, from the bottom up; the rail taps span it."""
    width = boundary(cell)[2]
    rings = [polygon for polygon in merged(cell, "Activ").each() if polygon.bbox().width() * tech.DBU < width - 1e-9]
    return sorted(rings, key=lambda polygon: polygon.bbox().bottom)


def probe(x, y):
    return db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(tech.DBU))


GUARD_RAILS = (("ptap1", 0.0), ("ntap1", 3.78), ("ntap1", 3.78), ("ptap1", 7.56))


def test_guard_default_is_eleven_sites():
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_guard_dh")
    assert boundary(cell) == pytest.approx((0, 0, 5.28, HEIGHT))


def test_guard_least_is_five_sites():
    assert CELLS["ev_guard_dh"].least() == {"width_sites": "5"}
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_guard_dh", width_sites="5")
    assert boundary(cell) == pytest.approx((0, 0, 5 * SITE_WIDTH, HEIGHT))


@pytest.mark.parametrize("width_sites", ["5", "6", "11", "20"])
def test_guard_four_rings_of_one_hole(width_sites):
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_guard_dh", width_sites=width_sites)
    rings = guard_rings(cell)
    assert len(rings) == 4
    assert [ring.holes() for ring in rings] == [1, 1, 1, 1]


@pytest.mark.parametrize("width_sites", ["5", "11"])
def test_guard_ring_kinds_by_well(width_sites):
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_guard_dh", width_sites=width_sites)
    well, implant = merged(cell, "NWell"), merged(cell, "pSD")
    for ring, (kind, _) in zip(guard_rings(cell), GUARD_RAILS, strict=True):
        ring = db.Region(ring)
        if kind == "ntap1":
            assert (ring - well).is_empty()
        else:
            assert (ring & well).is_empty()
            assert (ring - implant).is_empty()


@pytest.mark.parametrize("width_sites", ["5", "11", "20"])
def test_guard_ring_metal_reaches_its_own_rail(width_sites):
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_guard_dh", width_sites=width_sites)
    middle = boundary(cell)[2] / 2
    metal = merged(cell, "Metal1")
    for ring, (_, rail) in zip(guard_rings(cell), GUARD_RAILS, strict=True):
        joined = metal.interacting(db.Region(ring))
        reached = {y for _, y in GUARD_RAILS if not joined.interacting(probe(middle, y)).is_empty()}
        assert reached == {rail}


def test_guard_holds_no_gate_poly():
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_guard_dh")
    assert merged(cell, "GatPoly").is_empty()


@pytest.mark.parametrize("width_sites", ["5", "6", "11", "20"])
def test_guard_ring_openings_meet_enclosed_area(width_sites):
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_guard_dh", width_sites=width_sites)
    for ring in guard_rings(cell):
        opening = db.Region(ring).holes()
        assert opening.area() * tech.DBU ** 2 >= tech.rule("Act_e") - 1e-9


# names by parameters

def test_default_twice_is_one_cell_of_the_librarys_name():
    layout = fresh_layout()
    first, second = evrac.place(layout, "ev_guard_dh"), evrac.place(layout, "ev_guard_dh", width_sites="11")
    assert first.name == "ev_guard_dh" and first.cell_index() == second.cell_index() and layout.cells() == 2


@pytest.mark.parametrize("order", [1, -1])
def test_two_widths_either_way_are_two_cells_named_by_width(order):
    layout = fresh_layout()
    made = {sites: evrac.place(layout, "ev_guard_dh", width_sites=sites) for sites in ["6", "20"][::order]}
    assert {sites: cell.name for sites, cell in made.items()} == {"6": "ev_guard_dh_6", "20": "ev_guard_dh_20"}
    assert boundary(made["6"])[2] == pytest.approx(6 * SITE_WIDTH) and boundary(made["20"])[2] == pytest.approx(20 * SITE_WIDTH)
    assert evrac.place(layout, "ev_guard_dh", width_sites=20).cell_index() == made["20"].cell_index() and layout.cells() == 3


@pytest.mark.parametrize("cell, values, name", [("ev_clamp_ggn_dh", {"nf": "48"}, "ev_clamp_ggn_dh_nf48"),
                                                ("ev_clamp_rc_dh_x2", {"nf": "24"}, "ev_clamp_rc_dh_x2_nf24"),
                                                ("ev_decap_dh", {"width_sites": "16"}, "ev_decap_dh_16"),
                                                ("ev_scr_qn_dh", {"width_sites": "48"}, "ev_scr_qn_dh_48")])
def test_name_says_the_parameter(cell, values, name):
    assert evrac.place(fresh_layout(), cell, **values).name == name


def test_name_that_would_collide_is_refused():
    layout = fresh_layout()
    layout.create_cell("ev_guard_dh_6")
    with pytest.raises(EvracError, match=r"^cell: 'ev_guard_dh_6' is already in the layout and is no ev_guard_dh of these "
                                         r"parameters, allowed: a layout without another cell of that name$"):
        evrac.place(layout, "ev_guard_dh", width_sites="6")
    assert layout.cells() == 2


@pytest.mark.parametrize("name", CELLS)
def test_no_name_holds_a_dollar(name):
    layout = fresh_layout()
    for values in ({}, CELLS[name].least(), {}, CELLS[name].least()):
        assert "$" not in evrac.place(layout, name, **values).name
    assert layout.cells() == (2 if CELLS[name].least() == CELLS[name].DEFAULTS else 3)
