import pytest

from evrac import tech
from evrac.cells import ev_scr_qn_dh
from evrac.macromodel import common, scr, scr_map


def sweep(volts):
    """A latch holding at volts, or None for a sweep without a latch by its top."""
    if volts is None:
        return {"latched": False, "top_a": 3.0, "top_v": 7.3, "peak_v": 7.3, "peak_a": 3.0}
    return {"latched": True, "hold_v": volts, "hold_a": 0.15, "top_a": 3.0, "top_v": volts + 0.3}


def point(layout, cold, hot, clamp, drawable=True):
    if not drawable:
        return {"layout": layout, "drawable": False, "short": 0.2}
    sweeps = [sweep(cold), sweep(hot)]
    return {"layout": layout, "drawable": True, "share": 0.857, "sweeps": sweeps, "pulses": {0.5: clamp - 0.3, 1.3: clamp},
            "series": 0.5, "free": scr.latch_free(sweeps)}


DRAWN = (0.0, 0.0, 0.0)


# verdict at 1.32 V

@pytest.mark.parametrize("volts, free", [(1.32, False), (1.3201, True)])
def test_latch_free_just_at_and_past_its_voltage(volts, free):
    assert scr.latch_free([sweep(volts), sweep(1.5)]) is free
    assert scr.latch_free([sweep(1.5), sweep(volts)]) is free


@pytest.mark.parametrize("order", [1, -1])
def test_least_on_branch_is_the_lower_temperature_either_way(order):
    assert scr.least_on_branch([sweep(1.1), sweep(1.0)][::order])["hold_v"] == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_a_sweep_without_a_latch_has_no_on_branch(order):
    assert scr.least_on_branch([sweep(None), sweep(1.4)][::order])["hold_v"] == 1.4
    assert scr.latch_free([sweep(None), sweep(1.0)][::order]) is False
    assert scr.least_on_branch([sweep(None), sweep(None)]) is None
    assert scr.latch_free([sweep(None), sweep(None)]) is True


def test_latch_free_of_no_sweeps_fails():
    with pytest.raises(tech.EvracError, match=r"^sweeps: none, allowed: one sweep at each temperature$"):
        scr.latch_free([])


def test_free_text_names_both_temperatures():
    assert scr.free_text([sweep(1.081), sweep(1.003)]) == "latches, 1.081 V, 1.003 V"
    assert scr.free_text([sweep(1.4), sweep(None)]) == "latch-free, 1.400 V, no latch"
    assert scr.free_text([sweep(None), sweep(None)]) == "latch-free, no latch by 3 A"


# the share through 1 - share

def test_share_halved_and_doubled_through_its_room():
    assert scr.room_share(0.857, 0.5) == pytest.approx(0.9285)
    assert scr.room_share(0.857, 2.0) == pytest.approx(0.714)


@pytest.mark.parametrize("factor", [7.1, -0.1])
def test_room_share_past_its_range(factor):
    with pytest.raises(tech.EvracError, match=r"^factor: .* turns the share 0.857 into .*, allowed: a share from 0 up to below 1$"):
        scr.room_share(0.857, factor)


def test_changes_hold_the_share_through_its_room():
    found = scr.changes()
    assert (scr.SHARE_ROOM, 0.5) in found and (scr.SHARE_ROOM, 2.0) in found
    assert ("scr_share", 2.0) not in found and len(found) == 2 * (len(scr.ASSUMED) + 1)


def test_changes_that_turn_the_verdict_at_1p32_v():
    results = {}
    for name, factor in [("model", 1.0)] + scr.changes():
        cold = 1.4 if (name, factor) == ("scr_nwell_sheet", 0.5) else 1.1
        results[(name, factor, "default")], results[(name, factor, "hot")] = sweep(cold), sweep(cold - 0.05)
    assert scr.turning_free({"results": results}) == ["scr_nwell_sheet x 0.5"]


# the layouts of the map

def test_drawn_layout_is_the_maps_first():
    assert scr_map.layouts()[0] == DRAWN
    assert ev_scr_qn_dh.drawn() == ev_scr_qn_dh.drawn(inserted_extra=0.0, anode_ballast=0.0, cathode_ballast=0.0)


def test_widened_inserted_n_plus_moves_the_nwell_and_the_anode():
    drawn, wide = ev_scr_qn_dh.drawn(), ev_scr_qn_dh.drawn(inserted_extra=0.5)
    assert wide["nwell_low"] == pytest.approx(drawn["nwell_low"] + 0.5)
    assert wide["anode"][0] == pytest.approx(drawn["anode"][0] + 0.5) and wide["anode"][1] == drawn["anode"][1]
    assert wide["cathode"] == drawn["cathode"] and wide["anode_contacts"] < drawn["anode_contacts"]


def test_cathode_ballast_moves_everything_above_it():
    drawn, ballast = ev_scr_qn_dh.drawn(), ev_scr_qn_dh.drawn(cathode_ballast=0.42)
    rise = tech.rule("Sal_e") + 0.42 + tech.rule("Sal_d") - tech.rule("Cnt_f")
    assert ballast["cathode"][1] == pytest.approx(drawn["cathode"][1] + rise)
    assert ballast["nwell_low"] == pytest.approx(drawn["nwell_low"] + rise)
    assert ballast["cathode_reach"] == pytest.approx(tech.rule("Sal_e") + tech.rule("Sal_d"))


def test_anode_ballast_keeps_its_contacts_sal_e_away():
    ballast = ev_scr_qn_dh.drawn(anode_ballast=0.42)
    assert ballast["anode_reach"] >= tech.rule("Sal_e") - 1e-9
    assert ballast["anode_contacts"] < ev_scr_qn_dh.drawn()["anode_contacts"]


@pytest.mark.parametrize("given, message", [
    ({"anode_ballast": 0.41}, r"^anode_ballast: 0.41u, allowed: 0, or 0.42u to 2u$"),
    ({"cathode_ballast": 2.01}, r"^cathode_ballast: 2.01u, allowed: 0, or 0.42u to 2u$"),
    ({"inserted_extra": -0.01}, r"^inserted_extra: -0.01u, allowed: 0 to 1.5u$"),
    ({"inserted_extra": 1.51}, r"^inserted_extra: 1.51u, allowed: 0 to 1.5u$"),
    ({"inserted_extra": 1.0, "anode_ballast": 0.42}, r"^inserted_extra, cathode_ballast, anode_ballast: .* short of one contact row"),
])
def test_layouts_past_their_limits(given, message):
    with pytest.raises(tech.EvracError, match=message):
        ev_scr_qn_dh.drawn(**given)


@pytest.mark.parametrize("layout, drawable", [((0.75, 0.0, 0.0), True), ((0.75, 0.42, 0.0), False)])
def test_anode_room_either_side_of_drawable(layout, drawable):
    assert (ev_scr_qn_dh.anode_room(*layout) >= 0) is drawable


# the choice of the drawn point

def test_choice_is_the_latch_free_point_that_clamps_lowest_either_way():
    first, second = point((0.5, 0.0, 0.42), 1.4, 1.35, 1.9), point((0.25, 0.0, 0.42), 1.5, 1.4, 1.8)
    for points in ([point(DRAWN, 1.0, 0.9, 1.5), first, second], [point(DRAWN, 1.0, 0.9, 1.5), second, first]):
        assert scr_map.choose(points)["both"] is next(one for one in points if one["pulses"][1.3] == 1.8)


@pytest.mark.parametrize("clamp, chosen", [(2.0, True), (2.0001, False)])
def test_choice_at_and_past_the_ceiling(clamp, chosen):
    points = [point(DRAWN, 1.0, 0.9, 1.5), point((0.5, 0.0, 0.42), 1.4, 1.35, clamp)]
    assert (scr_map.choose(points)["both"] is not None) is chosen


def test_no_choice_keeps_the_best_clamp_either_way():
    drawn, other = point(DRAWN, 1.0, 0.9, 1.5), point((0.5, 0.0, 0.0), 1.1, 1.0, 1.52)
    for points in ([drawn, other], [other, drawn]):
        found = scr_map.choose(points)
        assert found["both"] is None and found["best_clamp"] is drawn


def test_map_without_a_drawable_point_fails():
    with pytest.raises(tech.EvracError, match=r"^map: none of 1 layouts can be drawn, allowed: a map with the drawn cell$"):
        scr_map.choose([point(DRAWN, 1.0, 0.9, 1.5, drawable=False)])


def test_verdict_texts():
    kept = [point(DRAWN, 1.081, 1.003, 1.53), point((0.0, 0.0, 0.84), 1.9, 1.7, 5.5), point((1.0, 0.0, 0.0), 0, 0, 0, False)]
    words = scr_map.verdict_text({"points": kept, "choice": scr_map.choose(kept)})
    assert words.startswith("By its macromodel no drawable layout of ev_scr_qn_dh is both latch-free")
    assert "stays as drawn" in words and "1.53 V at 1.3 A" in words and "1.081 V at 25 C and 1.003 V at 125 C" in words
    both = [point(DRAWN, 1.081, 1.003, 1.53), point((0.5, 0.0, 0.42), 1.5, 1.4, 1.9)]
    words = scr_map.verdict_text({"points": both, "choice": scr_map.choose(both)})
    assert "is latch-free" in words and "1.90 V" in words and "0.5 um" in words


def test_rows_name_a_layout_that_cannot_be_drawn():
    rows = scr_map.rows({"points": [point(DRAWN, 1.0, 0.9, 1.5), point((1.0, 0.42, 0.0), 0, 0, 0, False)]})
    assert rows[0][:3] == ("0 um, 0.857", "none", "0.500") and rows[0][5] == "latches"
    assert rows[1][1] == "anode 0.42 um" and rows[1][5] == "anode 0.20 um short"


# runs

def test_drawn_point_runs(tmp_path):
    found = scr_map.point(tmp_path / "drawn", DRAWN)
    assert found["drawable"] and found["share"] == pytest.approx(scr.default_share(common.params(common.read_model(scr.MODEL))))
    # the pulse's read at 1.3 A against the DC sweep's on-branch there, a second simulation
    branch = found["sweeps"][0]["branch"]
    above = min((one for one in branch if one["i"] >= 1.3), key=lambda one: one["i"])
    below = max((one for one in branch if one["i"] <= 1.3), key=lambda one: one["i"])
    dc = below["v"] + (above["v"] - below["v"]) * (1.3 - below["i"]) / (above["i"] - below["i"] or 1.0)
    assert found["pulses"][1.3] == pytest.approx(dc, rel=0.05)


def test_layout_that_cannot_be_drawn_runs_nothing(tmp_path):
    found = scr_map.point(tmp_path / "short", (1.0, 0.42, 0.0))
    assert not found["drawable"] and found["short"] > 0 and not (tmp_path / "short").exists()


def test_unsettled_pulse_fails(tmp_path, monkeypatch):
    def unsettled(folder, model, subckt, values, temp=None):
        return [{"amplitude": amps, "v": 1.5, "vhigh": 1.7, "vlow": 1.3, "i": amps, "settled": False} for amps in values]

    monkeypatch.setattr(scr_map.tlp, "run", unsettled)
    with pytest.raises(tech.EvracError, match=r"^pulse: 0.5 A in .* reads 1.300 to 1.700 V at 0.5 A, allowed: a clamp that takes"):
        scr_map.point(tmp_path / "drawn", DRAWN)


def test_bare_model_at_27_c_is_the_model_without_its_series_path(tmp_path):
    bare = common.write_variant(tmp_path / "bare", {"scr_series": 0}, scr.MODEL, scr.scr_hold.INSERTED)
    found = scr.sweep(bare, tmp_path / "run", scr.scr_hold.INSERTED, None, 27.0)
    # the figures of the model before it gained its series path, doc/tlu.rst of make tlu at 0cb6b3a
    assert (round(found["hold_v"], 3), round(found["hold_a"] * 1e3, 1)) == (1.019, 213.6)
    with_series = scr.sweep(scr.MODEL, tmp_path / "series", scr.scr_hold.INSERTED, None, 27.0)
    assert with_series["hold_v"] > found["hold_v"] + 0.03


def branch(*pairs):
    return {"latched": True, "branch": [{"i": amps, "v": volts} for amps, volts in pairs]}


@pytest.mark.parametrize("order", [1, -1])
def test_dc_at_reads_between_the_points_either_way(order):
    assert scr_map.dc_at(branch(*[(2.0, 2.0), (1.0, 1.0)][::order]), 1.3) == pytest.approx(1.3)
    assert scr_map.dc_at(branch((1.3, 1.5), (1.0, 1.0)), 1.3) == 1.5


@pytest.mark.parametrize("found", [branch((2.0, 2.0), (1.5, 1.8)), {"latched": False}])
def test_dc_at_outside_the_branch_fails(found):
    with pytest.raises(tech.EvracError, match=r"^branch: no on-branch around 1.3 A, allowed: a latch whose branch spans it$"):
        scr_map.dc_at(found, 1.3)
