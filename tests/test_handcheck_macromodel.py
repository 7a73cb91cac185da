import pytest

from evrac import draw, macromodel, tech
from evrac.build import db, write_gds
from evrac.handcheck import common
from evrac.handcheck import macromodel as check
from evrac.handcheck.macromodel import BALLAST_BAND, HOLD_BAND, ON_BAND

TABLE = macromodel.params(macromodel.read_model())


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path, _ = write_gds(check.CELL, {}, tmp_path_factory.mktemp("gds"))
    return path


@pytest.fixture(scope="module")
def figures(gds, tmp_path_factory):
    return check.run(tmp_path_factory.mktemp("runs"), gds=gds)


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


@pytest.mark.parametrize("ratio, passes", [(0.979, False), (0.981, True), (1.019, True), (1.021, False)])
def test_ballast_band_edges(ratio, passes):
    if passes:
        assert common.compare(ratio * 3.0, 3.0, "ballast resistance", "ohm", BALLAST_BAND) == pytest.approx(ratio)
    else:
        with pytest.raises(tech.EvracError, match=r"^ratio: .* of simulated to hand ballast resistance, allowed: 0.98 to 1.02$"):
            common.compare(ratio * 3.0, 3.0, "ballast resistance", "ohm", BALLAST_BAND)


def test_missing_gds(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^gds: .* is missing, allowed: the built cell \(klayout -zz "):
        check.run(tmp_path / "runs", gds=tmp_path / "none.gds")
    assert not (tmp_path / "runs").exists()


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout")
    with pytest.raises(tech.EvracError, match=r"^gds: .* is unreadable .*, allowed: a GDS or OASIS file$"):
        check.salblock_strips(path)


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
    assert check.ratios(figures)[0].startswith("ggn ballast ratio = ")
    assert check.CELLS == ()
