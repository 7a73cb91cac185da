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


@pytest.mark.parametrize("nf", ["1", "24"])
def test_clamp_labels_its_probes(nf):
    layout = fresh_layout()
    cell = evrac.place(layout, "ev_clamp_rc_dh", nf=nf)
    assert labels(cell) == ["VDD", "VSS", "VSS", "gate", "rc"]


@pytest.mark.parametrize("name", CELLS)
def test_placed_cell_is_flat(name):
    layout = fresh_layout()
    cell = evrac.place(layout, name)
    assert cell.child_cells() == 0


@pytest.mark.parametrize("name", CELLS)
def test_place_twice_gives_two_cells(name):
    layout = fresh_layout()
    first = evrac.place(layout, name)
    second = evrac.place(layout, name)
    assert first.cell_index() != second.cell_index()
    assert layout.cells() == 3
