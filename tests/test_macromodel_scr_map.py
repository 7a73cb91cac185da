import pytest

from evrac import tech
from evrac.cells import ev_scr_qn_dh
from evrac.macromodel import common, scr, scr_map


def sweep(volts):
    """A latch holding at volts, or None for a sweep without a latch by its top."""
    if volts is None:
        return {"latched": False, "top_a": 3.0, "top_v": 7.3, "peak_v": 7.3, "peak_a": 3.0}
    return {"latched": True, "hold_v": volts, "hold_a": 0.15, "top_a": 3.0, "top_v": volts + 0.3}


def point(layout, cold, hot, clamp, drawable=True, frozen=None):
    layout = ev_scr_qn_dh.layout_of(layout)
    if not drawable:
        return {"layout": layout, "drawable": False, "short": 0.2}
    sweeps = [sweep(cold), sweep(hot), sweep(frozen if frozen is not None else cold + 0.05)]
    return {"layout": layout, "drawable": True, "share": 0.857, "sweeps": sweeps, "pulses": {0.5: clamp - 0.3, 1.3: clamp},
            "series": 0.5, "free": scr.latch_free(sweeps)}


FIRST = scr_map.FIRST_RELEASE


def at(inserted=0.0, cathode=0.0, trim=0.0, **salblock):
    return dict(FIRST, inserted_extra=inserted, cathode_extra=cathode, anode_trim=trim, **salblock)


# verdict at 1.32 V

@pytest.mark.parametrize("volts, free", [(1.3199, False), (1.32, True)])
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


def test_free_text_names_every_temperature():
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

def test_drawn_layout_is_the_maps_first_and_the_first_release_second():
    found = scr_map.layouts()
    assert found[0] == ev_scr_qn_dh.LAYOUT and found[1] == FIRST
    assert len({scr_map.key(layout) for layout in found}) == len(found)
    assert ev_scr_qn_dh.drawn() == ev_scr_qn_dh.drawn(**ev_scr_qn_dh.LAYOUT)


def test_fine_map_holds_only_drawable_layouts():
    found = scr_map.fine()
    assert all(ev_scr_qn_dh.anode_room(**layout) >= 0 for layout in found)
    assert at(1.2) in found and at(1.3) not in found and at(0.5, 0.7) in found


def test_widened_inserted_n_plus_moves_the_nwell_and_the_anode():
    first, wide = ev_scr_qn_dh.drawn(**FIRST), ev_scr_qn_dh.drawn(**at(0.5))
    assert wide["nwell_low"] == pytest.approx(first["nwell_low"] + 0.5)
    assert wide["anode"][0] == pytest.approx(first["anode"][0] + 0.5) and wide["anode"][1] == first["anode"][1]
    assert wide["cathode"] == first["cathode"] and wide["anode_contacts"] < first["anode_contacts"]


def test_cathode_ballast_moves_everything_above_it():
    first, ballast = ev_scr_qn_dh.drawn(**FIRST), ev_scr_qn_dh.drawn(**at(cathode_ballast=0.42))
    rise = tech.rule("Sal_e") + 0.42 + tech.rule("Sal_d") - tech.rule("Cnt_f")
    assert ballast["cathode"][1] == pytest.approx(first["cathode"][1] + rise)
    assert ballast["nwell_low"] == pytest.approx(first["nwell_low"] + rise)
    assert ballast["cathode_reach"] == pytest.approx(tech.rule("Sal_e") + tech.rule("Sal_d"))


def test_widened_cathode_is_salicided_and_moves_everything_above_it():
    first, wide = ev_scr_qn_dh.drawn(**FIRST), ev_scr_qn_dh.drawn(**at(cathode=0.3))
    assert wide["cathode"][1] == pytest.approx(first["cathode"][1] + 0.3) and wide["nwell_low"] == pytest.approx(first["nwell_low"] + 0.3)
    assert wide["cathode_reach"] == pytest.approx(tech.rule("Cnt_f") + 0.3) and wide["cathode_ballast"] == 0


def test_trimmed_anode_keeps_the_nwell_edge():
    first, trimmed = ev_scr_qn_dh.drawn(**FIRST), ev_scr_qn_dh.drawn(**at(trim=0.4))
    assert trimmed["nwell_low"] == first["nwell_low"] and trimmed["anode"][0] == pytest.approx(first["anode"][0] + 0.4)


def test_anode_ballast_keeps_its_contacts_sal_e_away():
    ballast = ev_scr_qn_dh.drawn(**at(anode_ballast=0.42))
    assert ballast["anode_reach"] >= tech.rule("Sal_e") - 1e-9
    assert ballast["anode_contacts"] < ev_scr_qn_dh.drawn(**FIRST)["anode_contacts"]


@pytest.mark.parametrize("given, message", [
    ({"anode_ballast": 0.41}, r"^anode_ballast: 0.41u, allowed: 0, or 0.42u to 2u$"),
    ({"cathode_ballast": 2.01}, r"^cathode_ballast: 2.01u, allowed: 0, or 0.42u to 2u$"),
    ({"inserted_extra": -0.01}, r"^inserted_extra: -0.01u, allowed: 0 to 1.5u$"),
    ({"cathode_extra": 1.51}, r"^cathode_extra: 1.51u, allowed: 0 to 1.5u$"),
    ({"anode_trim": "0.1"}, r"^anode_trim: '0.1'u, allowed: 0 to 1.5u$"),
    ({"gate_extra": 0.1}, r"^layout: gate_extra, allowed: inserted_extra, cathode_extra, cathode_ballast, anode_trim, anode_ballast$"),
    ({"inserted_extra": 1.0, "anode_ballast": 0.42}, r"^layout: inserted_extra 1u, .* short of one contact row"),
])
def test_layouts_past_their_limits(given, message):
    with pytest.raises(tech.EvracError, match=message):
        ev_scr_qn_dh.drawn(**dict(FIRST, **given))


@pytest.mark.parametrize("layout, drawable", [(at(1.2), True), (at(1.21), True), (at(1.215), False), (at(0.75, anode_ballast=0.42), False)])
def test_anode_room_either_side_of_drawable(layout, drawable):
    assert (ev_scr_qn_dh.anode_room(**layout) >= 0) is drawable


def test_cell_refuses_a_layout_it_does_not_draw(monkeypatch):
    monkeypatch.setattr(ev_scr_qn_dh, "LAYOUT", at(0.5, cathode_ballast=0.42))
    with pytest.raises(tech.EvracError, match=r"^LAYOUT: cathode_ballast set, allowed: inserted_extra and anode_trim, the figures"):
        ev_scr_qn_dh.build(None, "ev_scr_qn_dh", {})


# the choice of the drawn point

def test_choice_is_the_latch_free_point_that_clamps_lowest_either_way():
    first, second = point(at(0.5, cathode_ballast=0.42), 1.4, 1.35, 1.9), point(at(0.25, cathode_ballast=0.42), 1.5, 1.4, 1.8)
    for points in ([point(FIRST, 1.0, 0.9, 1.5), first, second], [point(FIRST, 1.0, 0.9, 1.5), second, first]):
        assert scr_map.choose(points)["chosen"] is next(one for one in points if one["pulses"][1.3] == 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_within_the_tie_takes_the_widest_margin_either_way(order):
    lowest, wider = point(at(1.0, trim=0.1), 1.39, 1.322, 1.5933), point(at(1.2), 1.494, 1.426, 1.5933 + 0.0099)
    past = point(at(1.1, cathode=0.1), 1.49, 1.45, 1.5933 + 0.0101)
    points = [point(FIRST, 1.0, 0.9, 1.5)] + [lowest, wider, past][::order]
    assert scr_map.choose(points)["chosen"] is wider


@pytest.mark.parametrize("frozen, chosen", [(1.3199, False), (1.32, True)])
def test_choice_needs_every_temperature(frozen, chosen):
    points = [point(FIRST, 1.0, 0.9, 1.5), point(at(1.2), 1.49, 1.42, 1.6, frozen=frozen)]
    assert (scr_map.choose(points)["chosen"] is not None) is chosen


def test_unsettled_top_pulse_is_never_chosen():
    unsettled = point(at(1.2), 1.49, 1.42, 1.6)
    unsettled["pulses"][1.3] = None
    points = [point(FIRST, 1.0, 0.9, 1.5), unsettled, point(at(1.1), 1.41, 1.35, 1.7)]
    assert scr_map.choose(points)["chosen"]["layout"] == at(1.1)
    assert scr_map.unsettled(points) == [unsettled]


def test_no_choice_keeps_the_best_clamp_either_way():
    first, other = point(FIRST, 1.0, 0.9, 1.5), point(at(0.5), 1.1, 1.0, 1.52)
    for points in ([first, other], [other, first]):
        found = scr_map.choose(points)
        assert found["chosen"] is None and found["best_clamp"] is first


def test_map_without_a_drawable_point_fails():
    with pytest.raises(tech.EvracError, match=r"^map: none of 1 layouts can be drawn with a settled pulse at 1.3 A, allowed: "):
        scr_map.choose([point(FIRST, 1.0, 0.9, 1.5, drawable=False)])


def test_verdict_texts():
    none = [point(FIRST, 1.081, 1.003, 1.53), point(at(1.2), 1.2, 1.1, 1.6)]
    words = scr_map.verdict_text({"points": none, "choice": scr_map.choose(none)})
    assert words.startswith("By its macromodel no drawable layout of ev_scr_qn_dh is latch-free") and "latches." in words
    drawn = [point(at(1.2), 1.494, 1.426, 1.60, frozen=1.527), point(FIRST, 1.081, 1.003, 1.53)]
    words = scr_map.verdict_text({"points": drawn, "choice": scr_map.choose(drawn)})
    assert "widened by 1.2 um" in words and "is latch-free" in words and "1.494 V, 1.426 V, 1.527 V at 25, 125 and -40 C" in words
    assert "the drawing and the map differ" not in words
    other = [point(FIRST, 1.081, 1.003, 1.53), point(at(1.2), 1.494, 1.426, 1.60)]
    words = scr_map.verdict_text({"points": other, "choice": scr_map.choose(other)})
    assert "latches" in words and "the drawing and the map differ" in words


def test_named_layout_words():
    one = point(at(1.0, 0.2, 0.1, cathode_ballast=0.42), 1.5, 1.4, 3.6)
    assert scr_map.named(one) == ("the inserted N+ widened by 1 um (share 0.857), the cathode widened by 0.2 um, the anode "
                                  "trimmed by 0.1 um and SalBlock ballast on the cathode 0.42 um")


@pytest.mark.parametrize("order", [1, -1])
def test_side_by_side_rows_name_the_carrier_either_way(order):
    instances = [{"share": 0.9384, "i": 4.5e-8}, {"share": 0.929, "i": 1.3}][::order]
    rows = scr_map.side_by_side_rows([{"instances": instances, "amps": 1.3, "v": 1.594, "peak_v": 7.70}])
    assert rows[0][-1] == "share 0.9290" and rows[0][4:6] == ("1.59 V", "7.70 V")
    shared = [{"share": 0.9384, "i": 0.25}, {"share": 0.929, "i": 0.25}]
    assert scr_map.side_by_side_rows([{"instances": shared, "amps": 0.5, "v": 7.41, "peak_v": 7.41}])[0][-1] == "neither alone"


def test_side_by_side_words_name_the_carrier_or_the_split():
    alone = [{"instances": [{"share": 0.9384, "i": 4.5e-8}, {"share": 0.929, "i": 1.3}], "amps": 1.3, "v": 1.59, "peak_v": 7.7},
             {"instances": [{"share": 0.929, "i": 1.3}, {"share": 0.9384, "i": 4.5e-8}], "amps": 1.3, "v": 1.59, "peak_v": 7.7}]
    words = scr_map.side_by_side_words({"side_by_side": alone})
    assert "to the one of share 0.9290 in either order" in words and "at most 4.5e-08 A" in words
    assert "clamps nothing within 2 V at any count" in words
    split = [{"instances": [{"share": 0.857, "i": 0.65}, {"share": 0.848, "i": 0.65}], "amps": 1.3, "v": 1.28, "peak_v": 7.3}]
    assert "share the current" in scr_map.side_by_side_words({"side_by_side": split})


# runs

def test_drawn_point_runs(tmp_path):
    found = scr_map.point(tmp_path / "drawn", ev_scr_qn_dh.LAYOUT)
    assert found["drawable"] and found["share"] == pytest.approx(scr.default_share(common.params(common.read_model(scr.MODEL))))
    assert len(found["sweeps"]) == 3 and found["free"]
    # the pulse's read at 1.3 A against the DC sweep's on-branch there, a second simulation
    assert found["pulses"][1.3] == pytest.approx(scr_map.dc_at(found["sweeps"][0], 1.3), rel=0.05)


def test_layout_that_cannot_be_drawn_runs_nothing(tmp_path):
    found = scr_map.point(tmp_path / "short", at(1.0, anode_ballast=0.42))
    assert not found["drawable"] and found["short"] > 0 and not (tmp_path / "short").exists()


def test_unsettled_pulse_has_no_figure(tmp_path, monkeypatch):
    def unsettled(folder, model, subckt, values, temp=None):
        return [{"amplitude": amps, "v": 1.5, "vhigh": 1.7, "vlow": 1.3, "i": amps, "settled": amps < 1.0} for amps in values]

    monkeypatch.setattr(scr_map.tlp, "run", unsettled)
    found = scr_map.point(tmp_path / "drawn", ev_scr_qn_dh.LAYOUT)
    assert found["pulses"] == {0.5: 1.5, 1.3: None} and scr_map.pulse_words(found, 1.3) == "unsettled"


def test_bare_model_at_27_c_is_the_model_without_its_series_path(tmp_path):
    changes = scr.changes_of(ev_scr_qn_dh.drawn(**FIRST))
    bare = common.write_variant(tmp_path / "bare", dict(changes, scr_series=0), scr.MODEL, scr.scr_hold.INSERTED)
    found = scr.sweep(bare, tmp_path / "run", scr.scr_hold.INSERTED, None, 27.0)
    # the figures of the first release's model before it gained its series path, doc/tlu.rst of make tlu at 0cb6b3a
    assert (round(found["hold_v"], 3), round(found["hold_a"] * 1e3, 1)) == (1.019, 213.6)
    series = common.write_variant(tmp_path / "series", changes, scr.MODEL, scr.scr_hold.INSERTED)
    with_series = scr.sweep(series, tmp_path / "series", scr.scr_hold.INSERTED, None, 27.0)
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
