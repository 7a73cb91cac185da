import re

import klayout.db as db
import pytest

from evrac import build, tech
from evrac.cells import ev_scr_qn_dh
from evrac.macromodel import scr_gds
from evrac.tech import EvracError

DRAWN = ev_scr_qn_dh.drawn()
LEFT, _ = ev_scr_qn_dh.margins()


@pytest.fixture(scope="module")
def shipped(tmp_path_factory):
    path, _ = build.write_gds("ev_scr_qn_dh", {}, folder=tmp_path_factory.mktemp("gds"))
    return path


def edited(source, target, name, change):
    """A copy of the layout with one layer's region replaced by change(region)."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell("ev_scr_qn_dh")
    index = layout.layer(*tech.layer(name))
    region = change(db.Region(cell.begin_shapes_rec(index)))
    layout.clear_layer(index)
    cell.shapes(index).insert(region)
    layout.write(str(target))
    return target


def box(left, low, right, high):
    return db.Region(db.Box(*(round(value / tech.DBU) for value in (left, low, right, high))))


def band(low, high):
    return box(-10, low, 30, high)


def test_count_of_the_shipped_layout_is_drawn(shipped):
    assert scr_gds.counted(shipped) == DRAWN


def test_count_follows_the_width(tmp_path):
    path, _ = build.write_gds("ev_scr_qn_dh", {"width_sites": "30"}, folder=tmp_path)
    assert path.name == "ev_scr_qn_dh_30.gds"
    found = scr_gds.counted(path, "ev_scr_qn_dh_30")
    assert found == ev_scr_qn_dh.drawn({"width_sites": "30"})
    assert found["width"] > DRAWN["width"]


@pytest.mark.parametrize("layout", [{"inserted_extra": 0.5}, {"inserted_extra": 0.8, "anode_trim": 0.3}, {"inserted_extra": 0.0}])
def test_count_follows_the_drawing(tmp_path, monkeypatch, layout):
    drawn = dict(ev_scr_qn_dh.LAYOUT, **layout)
    monkeypatch.setattr(ev_scr_qn_dh, "LAYOUT", drawn)
    path, _ = build.write_gds("ev_scr_qn_dh", {}, folder=tmp_path)
    found = scr_gds.counted(path)
    assert found == ev_scr_qn_dh.drawn(**drawn) and found != DRAWN


# a SalBlock strip on the cathode against the gate, the NWell edge raised, the inserted N+ widened
CHANGES = {
    "cathode_ballast": ("SalBlock", lambda region: region + band(DRAWN["cathode"][1] - 0.08, DRAWN["cathode"][1]),
                        {"cathode_ballast": 0.08, "cathode_reach": tech.snap(DRAWN["cathode_reach"] - 0.08)}),
    "nwell_low": ("NWell", lambda region: region - band(DRAWN["nwell_low"], DRAWN["nwell_low"] + 0.1),
                  {"nwell_low": tech.snap(DRAWN["nwell_low"] + 0.1)}),
    "inserted_extra": ("Activ", lambda region: region + box(LEFT, DRAWN["inserted"][1] - 0.1, LEFT + DRAWN["width"],
                                                            DRAWN["inserted"][1] + 0.2),
                       {"inserted": (DRAWN["inserted"][0], tech.snap(DRAWN["inserted"][1] + 0.2))}),
}


@pytest.mark.parametrize("change", CHANGES)
def test_count_follows_a_change_in_the_layers(shipped, tmp_path, change):
    name, edit, expected = CHANGES[change]
    path = edited(shipped, tmp_path / "edited.gds", name, edit)
    assert scr_gds.counted(path) == dict(DRAWN, **expected)


def test_missing_gds_is_one_line(tmp_path):
    path = tmp_path / "none.gds"
    message = f"gds: {path} is missing, allowed: a GDS of ev_scr_qn_dh, such as the one make cells writes"
    with pytest.raises(EvracError, match=f"^{re.escape(message)}$"):
        scr_gds.counted(path)


def test_cell_not_in_the_gds_is_one_line(shipped):
    with pytest.raises(EvracError, match=f"^cell: 'ev_tap_dh' is not in {re.escape(str(shipped))}, allowed: ev_scr_qn_dh$"):
        scr_gds.counted(shipped, cell="ev_tap_dh")


@pytest.mark.parametrize("name", ["NWell", "Cont"])
def test_missing_layer_is_one_line(shipped, tmp_path, name):
    path = edited(shipped, tmp_path / "edited.gds", name, lambda region: db.Region())
    message = (f"layer: {name} has no shapes in ev_scr_qn_dh of {path}, "
               "allowed: a layout with Activ, GatPoly, Cont, NWell, pSD, Metal1 drawn")
    with pytest.raises(EvracError, match=f"^{re.escape(message)}$"):
        scr_gds.counted(path)


def test_one_gate_is_one_line(shipped, tmp_path):
    path = edited(shipped, tmp_path / "edited.gds", "GatPoly", lambda region: region & band(0, 3))
    message = ("gates: 1 of GatPoly over Activ in ev_scr_qn_dh, 1 below the VDD rail and 0 above, "
               "allowed: two, one in each half")
    with pytest.raises(EvracError, match=f"^{re.escape(message)}$"):
        scr_gds.counted(path)
