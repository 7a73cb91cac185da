import math
import re

import pytest

from evrac import draw, tech
from evrac.build import db, write_gds
from evrac.handcheck import common
from evrac.handcheck import macromodel as check
from evrac.handcheck.macromodel import BALLAST_BAND, HOLD_BAND, ON_BAND, SCR_HOLD_BAND, SERIES_BAND, WELL_BAND
from evrac.macromodel import common as model_common
from evrac.macromodel import ggn, scr

TABLE = model_common.params(model_common.read_model(ggn.MODEL))
SCR_TABLE = model_common.params(model_common.read_model(scr.MODEL))


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path, _ = write_gds(check.CELL, {}, tmp_path_factory.mktemp("gds"))
    return path


@pytest.fixture(scope="module")
def scr_gds(tmp_path_factory):
    path, _ = write_gds(check.SCR_CELL, {}, tmp_path_factory.mktemp("scr_gds"))
    return path


@pytest.fixture(scope="module")
def figures(gds, scr_gds, tmp_path_factory):
    return check.run(tmp_path_factory.mktemp("runs"), gds=gds, scr_gds=scr_gds)


# ballast

def test_strips_of_the_built_cell(gds):
    strips = check.salblock_strips(gds)
    assert len(strips) == TABLE["ggn_nf"]
    assert {(strip["length"], strip["width"]) for strip in strips} == {(TABLE["ggn_salblock_length"], TABLE["ggn_finger_width"])}


def test_hand_ballast_of_known_strips():
    strips = [{"length": 2.0, "width": 1.0}, {"length": 1.0, "width": 1.0}]
    assert check.hand_ballast(strips, 50.0) == pytest.approx(1 / (1 / 100 + 1 / 50))


def test_ballast_against_the_model(figures):
    ballast = figures["ballast"]
    assert BALLAST_BAND[0] <= ballast["ratio"] <= BALLAST_BAND[1]
    assert ballast["strips"] == 24 and ballast["first_ohm"] == pytest.approx(ballast["rest_ohm"] * 23, rel=1e-5)


@pytest.mark.parametrize("quantity, limits", [("ballast resistance", BALLAST_BAND), ("NWell resistance", WELL_BAND)])
@pytest.mark.parametrize("ratio, passes", [(0.979, False), (0.981, True), (1.019, True), (1.021, False)])
def test_resistance_band_edges(quantity, limits, ratio, passes):
    if passes:
        assert common.compare(ratio * 3.0, 3.0, quantity, "ohm", limits) == pytest.approx(ratio)
    else:
        with pytest.raises(tech.EvracError, match=rf"^ratio: .* of simulated to hand {quantity}, allowed: 0.98 to 1.02$"):
            common.compare(ratio * 3.0, 3.0, quantity, "ohm", limits)


@pytest.mark.parametrize("which, cell", [("gds", "ev_clamp_ggn_dh"), ("scr_gds", "ev_scr_qn_dh")])
def test_missing_gds(tmp_path, which, cell):
    with pytest.raises(tech.EvracError, match=rf"^gds: .* is missing, allowed: the built cell \(klayout -zz .*cell={cell}\)$"):
        check.run(tmp_path / "runs", **{which: tmp_path / "none.gds"})
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("reader", [check.salblock_strips, check.scr_regions])
def test_garbled_gds(tmp_path, reader):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout")
    with pytest.raises(tech.EvracError, match=r"^gds: .* is unreadable .*, allowed: a GDS or OASIS file$"):
        reader(path)


def test_cell_without_ballast(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    draw.rect(layout.create_cell(check.CELL), "Activ", 0, 0, 2, 2)
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(tech.EvracError, match=r"^gds: .* holds no SalBlock over Activ in ev_clamp_ggn_dh, allowed: "):
        check.salblock_strips(path)


def test_strip_that_is_no_rectangle(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(check.CELL)
    draw.rect(cell, "Activ", 0, 0, 4, 4)
    draw.rect(cell, "SalBlock", 1, 1, 3, 2)
    draw.rect(cell, "SalBlock", 1, 1, 2, 3)
    path = tmp_path / "bent.gds"
    layout.write(str(path))
    with pytest.raises(tech.EvracError, match=r"^gds: a SalBlock strip over Activ at 1, 1 um in ev_clamp_ggn_dh is not a rectangle"):
        check.salblock_strips(path)


# holding current

def test_hold_against_the_model(figures):
    hold = figures["hold"]
    assert HOLD_BAND[0] <= hold["ratio"] <= HOLD_BAND[1]
    assert 1e-3 < hold["hand_a"] < 30e-3 and hold["hand_v"] == pytest.approx(hold["simulated_v"], abs=0.01)


@pytest.mark.parametrize("name", ["ggn_beta", "ggn_body_sheet", "ggn_drain_sheet", "ggn_exponent"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_hold_catches_a_factor_of_two(figures, name, factor):
    changed = dict(TABLE, **{name: TABLE[name] * factor})
    current, _ = check.hand_hold(changed)
    with pytest.raises(tech.EvracError, match=r"^ratio: .* holding current, allowed: 0.95 to 1.05$"):
        common.compare(figures["hold"]["simulated_a"], current, "holding current", "A", HOLD_BAND)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_hold_misses_a_factor_of_two_in_is(figures, factor):
    current, _ = check.hand_hold(dict(TABLE, ggn_is=TABLE["ggn_is"] * factor))
    assert common.compare(figures["hold"]["simulated_a"], current, "holding current", "A", HOLD_BAND) == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(4.0, 4.5), (4.5, 4.0)])
def test_holding_point_is_the_first_valley(first, second):
    curve = [(1e-3, 5.0), (2e-3, 6.0), (3e-3, first), (4e-3, 6.2), (5e-3, second), (6e-3, 7.0)]
    assert check.holding_point(curve) == (3e-3, first)


def test_holding_point_needs_a_rise_after_the_fall():
    with pytest.raises(tech.EvracError, match=r"^hand curve: no rise after a fall in 3 points, allowed: "):
        check.holding_point([(1e-3, 5.0), (2e-3, 6.0), (3e-3, 4.0)], "hand curve")


def test_hold_of_a_missing_model(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^model: .* is missing, allowed: "):
        check.simulated_hold(tmp_path / "none.lib", tmp_path / "hold")
    assert not (tmp_path / "hold").exists()


# on-resistance

def test_on_resistance_against_the_model(figures):
    on = figures["on"]
    assert ON_BAND[0] <= on["ratio"] <= ON_BAND[1]
    assert on["hand_ohm"] == pytest.approx(on["parallel_ballast"], rel=0.2)


@pytest.mark.parametrize("name, factor", [("ggn_drain_sheet", 0.5), ("ggn_drain_sheet", 2.0), ("ggn_nf", 0.5), ("ggn_nf", 2.0)])
def test_on_resistance_catches_a_factor_of_two(figures, name, factor):
    changed = dict(TABLE, **{name: TABLE[name] * factor})
    hand = check.hand_on_resistance(changed, *figures["on"]["span"])
    with pytest.raises(tech.EvracError, match=r"^ratio: .* on-resistance, allowed: 0.9 to 1.1$"):
        common.compare(figures["on"]["simulated_ohm"], hand, "on-resistance", "ohm", ON_BAND)


@pytest.mark.parametrize("low, high", [(0.5, 0.5), (0.6, 0.5), (0.0, 0.5)])
def test_on_resistance_of_an_empty_span_fails(low, high):
    with pytest.raises(tech.EvracError, match=r"^span: .* allowed: 0 < low < high$"):
        check.hand_on_resistance(TABLE, low, high)


# report

def test_sections(figures):
    text = "\n".join(check.sections(figures))
    assert "Ballast of the ggn macromodel" in text and "Holding current of the ggn macromodel" in text
    assert "On-resistance of the ggn macromodel" in text and check.ratios(figures)[2].startswith("ggn on-resistance ratio = ")
    assert "Well and substrate resistance of the SCR macromodel" in text and "Holding current of the SCR macromodel" in text
    assert check.ratios(figures)[0].startswith("ggn ballast ratio = ")
    assert "Series resistance of the SCR macromodel" in text
    assert [line.split(" = ")[0] for line in check.ratios(figures)[3:]] == [
        "scr substrate ratio", "scr well ratio", "scr series ratio", "scr inserted series ratio", "scr hold ratio"]
    assert check.CELLS == ()


# the SCR's well and substrate

def layout_of(tmp_path, shapes, name="scr.gds"):
    """A one-cell layout of ev_scr_qn_dh from (layer, x1, y1, x2, y2) rectangles."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(check.SCR_CELL)
    for shape in shapes:
        draw.rect(cell, *shape)
    path = tmp_path / name
    layout.write(str(path))
    return path


# one half as drawn, mirrored about the VDD rail at 3.78 um
HALF = [("Activ", 0, -0.15, 11.52, 0.15), ("pSD", 0, -0.18, 11.52, 0.18), ("Activ", 1.24, 0.36, 10.73, 1.17),
        ("GatPoly", 0.77, 0.7, 10.91, 0.83), ("Activ", 1.24, 1.79, 10.73, 3.3), ("pSD", 1.06, 1.49, 10.91, 3.6)]
FRAME = [("NWell", -0.24, 1.48, 11.76, 6.08), ("Activ", 0, 3.63, 11.52, 3.93)]


def mirrored(shapes):
    return [(layer, x1, round(7.56 - y2, 6), x2, round(7.56 - y1, 6)) for layer, x1, y1, x2, y2 in shapes]


def test_scr_regions_of_the_built_cell(scr_gds):
    halves = check.scr_regions(scr_gds)
    assert len(halves) == 2
    for half in halves:
        substrate, well = check.scr_squares(half)
        assert substrate == pytest.approx((SCR_TABLE["scr_cathode_high"] - SCR_TABLE["scr_ptap1_high"]) / SCR_TABLE["scr_width"])
        assert well == pytest.approx((SCR_TABLE["scr_well_tie_low"] - SCR_TABLE["scr_anode_low"]) / SCR_TABLE["scr_width"])


def test_scr_regions_of_known_shapes(tmp_path):
    halves = check.scr_regions(layout_of(tmp_path, HALF + mirrored(HALF) + FRAME))
    for half in halves:
        assert half["cathode"] == pytest.approx((1.24, 0.36, 10.73, 0.7)) and half["anode"][1] == pytest.approx(1.79)
    assert check.hand_scr_resistances(halves, 3000, 1000) == pytest.approx((3000 * 0.55 / 9.49 / 2, 1000 * 1.84 / 9.49 / 2))


def test_wells_against_the_model(figures):
    wells = figures["scr"]["wells"]
    assert wells["halves"] == 2
    assert WELL_BAND[0] <= wells["substrate_ratio"] <= WELL_BAND[1] and WELL_BAND[0] <= wells["well_ratio"] <= WELL_BAND[1]


def test_one_half_counted_is_caught(figures, scr_gds):
    one = check.hand_scr_resistances(check.scr_regions(scr_gds)[:1], SCR_TABLE["scr_pwell_sheet"], SCR_TABLE["scr_nwell_sheet"])
    for hand, name in zip(one, ("substrate", "well")):
        with pytest.raises(tech.EvracError, match=r"^ratio: 0.500 of simulated to hand "):
            common.compare(figures["scr"]["wells"][name], hand, f"{name} resistance", "ohm", WELL_BAND)


def test_half_without_an_anode(tmp_path):
    shapes = [shape for shape in HALF if shape[2] != 1.79] + mirrored(HALF) + FRAME
    message = r"^gds: the lower half of ev_scr_qn_dh in .* holds \{'ptap1': 1, 'anode': 0, 'n_plus': 2\}, allowed: "
    with pytest.raises(tech.EvracError, match=message):
        check.scr_regions(layout_of(tmp_path, shapes))


def test_scr_without_a_well_tie(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^gds: 0 N\+ Activ regions in NWell in .*, allowed: the one well tie under the VDD rail$"):
        check.scr_regions(layout_of(tmp_path, HALF + mirrored(HALF) + FRAME[:1]))


def test_scr_region_that_is_no_rectangle(tmp_path):
    shapes = HALF + mirrored(HALF) + FRAME + [("Activ", 2.0, 3.3, 3.0, 3.5)]
    with pytest.raises(tech.EvracError, match=r"^gds: the anode at 1.24, 1.79 um in .* is not a rectangle, allowed: "):
        check.scr_regions(layout_of(tmp_path, shapes))


# the SCR's series path

# one contact on the cathode, the inserted N+ and the anode of HALF
CONTACTS = {"cathode": ("Cont", 2.0, 0.43, 2.16, 0.59), "inserted": ("Cont", 2.0, 0.94, 2.16, 1.1),
            "anode": ("Cont", 2.0, 1.955, 2.16, 2.115)}


def test_series_against_the_model(figures):
    series = figures["scr"]["series"]
    assert SERIES_BAND[0] <= series["rails_ratio"] <= SERIES_BAND[1]
    assert SERIES_BAND[0] <= series["inserted_ratio"] <= SERIES_BAND[1]
    for path in series["paths"]:
        for kind in check.JUNCTIONS:
            assert path[kind]["contacts"] == SCR_TABLE[f"scr_{kind}_contacts"]
            assert path[kind]["reach"] == pytest.approx(SCR_TABLE[f"scr_{kind}_reach"])
            assert path[kind]["metal"] == pytest.approx(SCR_TABLE[f"scr_{kind}_metal"])


@pytest.mark.parametrize("kinds, quantity", [(("anode", "cathode"), "SCR anode and cathode series resistance"),
                                             (("inserted",), "SCR inserted N+ series resistance")])
def test_series_of_one_half_is_caught(figures, kinds, quantity):
    series = figures["scr"]["series"]
    one = check.hand_scr_series(series["paths"][:1], series["contact"], series["salicide_sheet"], series["metal1_sheet"])
    with pytest.raises(tech.EvracError, match=rf"^ratio: 0.500 of simulated to hand {re.escape(quantity)}, allowed: 0.98 to 1.02$"):
        common.compare(sum(series["model"][kind] for kind in kinds), sum(one[kind] for kind in kinds), quantity, "ohm",
                       SERIES_BAND)


def test_series_paths_of_known_shapes(tmp_path):
    contacts = list(CONTACTS.values())
    halves = check.scr_regions(layout_of(tmp_path, HALF + contacts + mirrored(HALF + contacts) + FRAME))
    expected = {"anode": (1, 0.165, 1.525, 9.49), "cathode": (1, 0.11, 0.29, 9.49), "inserted": (1, 0.11, 2.54, 9.49)}
    for half in halves:
        for kind, path in check.scr_series_paths(half, 0.44).items():
            assert (path["contacts"], path["reach"], path["metal"], path["width"]) == pytest.approx(expected[kind])


@pytest.mark.parametrize("kind", ["anode", "cathode", "inserted"])
def test_series_of_a_region_without_contacts(tmp_path, kind):
    lower = [shape for name, shape in CONTACTS.items() if name != kind]
    path = layout_of(tmp_path, HALF + lower + mirrored(HALF + list(CONTACTS.values())) + FRAME)
    message = (rf"^gds: the {kind} of the lower half in .* holds no contact, "
               r"allowed: at least one Cont on each anode, cathode and inserted N\+$")
    with pytest.raises(tech.EvracError, match=message):
        check.scr_series_paths(check.scr_regions(path)[0], 0.44, path)


@pytest.mark.parametrize("changes, message", [({"contact": 0.0}, r"^model: scr_contact = 0, allowed: above 0$"),
                                              ({"rail_width": 4.0}, r"^rail_width: 4.0 um, allowed: above 0 and below the 3.78 um ")])
def test_series_of_bad_figures(scr_gds, changes, message):
    half = check.scr_regions(scr_gds)[0]
    with pytest.raises(tech.EvracError, match=message):
        paths = [check.scr_series_paths(half, changes.get("rail_width", 0.44), scr_gds)]
        check.hand_scr_series(paths, changes.get("contact", 17.0), 7.0, 0.11)


def test_series_of_a_missing_gds(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^gds: .* is missing, allowed: the built cell \(klayout -zz .*cell=ev_scr_qn_dh\)$"):
        check.scr_run(tmp_path / "runs", tmp_path / "none.gds")
    assert not (tmp_path / "runs").exists()


# the SCR's holding current

def test_scr_hold_against_the_model(figures):
    hold = figures["scr"]["hold"]
    assert SCR_HOLD_BAND[0] <= hold["ratio"] <= SCR_HOLD_BAND[1]
    assert hold["hand_v"] == pytest.approx(hold["simulated_v"], abs=0.005)
    assert hold["resistances"][0.5][0] > 1.9 * hold["hand_a"] and hold["resistances"][2.0][0] < 0.55 * hold["hand_a"]
    assert all(abs(volts / hold["hand_v"] - 1) < 0.05 for _, volts in hold["resistances"].values())


@pytest.mark.parametrize("name", ["scr_nwell_sheet", "scr_pwell_sheet", "scr_npn_beta", "scr_pnp_beta"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scr_hold_catches_a_factor_of_two(figures, name, factor):
    current, _ = check.hand_scr_hold(dict(SCR_TABLE, **{name: SCR_TABLE[name] * factor}))
    with pytest.raises(tech.EvracError, match=r"^ratio: .* SCR holding current, allowed: 0.97 to 1.03$"):
        common.compare(figures["scr"]["hold"]["simulated_a"], current, "SCR holding current", "A", SCR_HOLD_BAND)


@pytest.mark.parametrize("name", ["scr_npn_is", "scr_pnp_is", "scr_npn_reverse_beta", "scr_pnp_reverse_beta"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scr_hold_misses_a_factor_of_two_in_is_and_reverse_gain(figures, name, factor):
    current, _ = check.hand_scr_hold(dict(SCR_TABLE, **{name: SCR_TABLE[name] * factor}))
    low, high = SCR_HOLD_BAND
    assert low <= common.compare(figures["scr"]["hold"]["simulated_a"], current, "SCR holding current", "A", SCR_HOLD_BAND) <= high


def test_scr_transistor_forward_only():
    collector, base = check.transistor(1e-17, 10, 0.1, 0.7, 0.0)
    assert collector == pytest.approx(1e-17 * math.expm1(0.7 / check.THERMAL_V)) and base == pytest.approx(collector / 10)


def test_scr_hand_curve_that_cannot_start():
    with pytest.raises(tech.EvracError, match=r"^hand curve: no solution at a base of 1.0000 V in 60 Newton steps, allowed: "):
        check.hand_scr_hold(dict(SCR_TABLE, scr_pnp_is=1e-40))


@pytest.mark.parametrize("name", ["scr_npn_beta", "scr_pnp_reverse_beta", "scr_nwell_sheet", "scr_pnp_is"])
def test_scr_hand_curve_of_a_garbled_model(name):
    with pytest.raises(tech.EvracError, match=rf"^model: {name} = 0, allowed: above 0$"):
        check.hand_scr_hold(dict(SCR_TABLE, **{name: 0.0}))

