import re
from pathlib import Path

import pytest

from evrac import macromodel, tech
from evrac.cells import ev_clamp_ggn_dh

MODEL_TEXT = macromodel.read_model()
TABLE = macromodel.params(MODEL_TEXT)
COARSE = macromodel.tlp.amplitudes(low=1e-4, step=2e-3, per_decade=10)


def point(current, volts, first):
    return {"amplitude": current, "i": current, "v": volts, "vhigh": volts, "vlow": volts, "first": first, "settled": True}


# drawn, kit and model figures

def test_drawn_figures_match_the_layout():
    drawn = macromodel.drawn_figures()
    for name, key in macromodel.DRAWN.items():
        assert TABLE[name] == pytest.approx(drawn[key], abs=1e-9), f"{name} against ballast()['{key}'] of ev_clamp_ggn_dh"


def test_centre_distance_is_edge_and_half_width():
    drawn = ev_clamp_ggn_dh.ballast()
    assert TABLE["ggn_activ_to_ptap1"] + TABLE["ggn_finger_width"] / 2 == pytest.approx(drawn["centre_to_ptap1"], abs=1e-9)


def test_salblock_strip_and_drain_space():
    assert TABLE["ggn_drain_gate_space"] - macromodel.salblock_space() == pytest.approx(TABLE["ggn_salblock_length"], abs=1e-9)


def test_kit_figures():
    assert TABLE["ggn_drain_sheet"] == 67 and TABLE["ggn_junction_cap"] == pytest.approx(0.95e-15)
    assert macromodel.SILICIDED_SHEET == 7.0
    assert macromodel.failure_current(TABLE) == pytest.approx(13.5e-3 * TABLE["ggn_finger_width"])


def test_every_parameter_has_its_source():
    sources = {name: source for name, _, _, source in macromodel.SOURCES}
    assert set(TABLE) - {"ggn_ceiling"} == set(sources)
    assert {name for name, source in sources.items() if source.startswith("assumed")} == set(macromodel.ASSUMED)
    assert {name for name, source in sources.items() if source.startswith("drawn")} == set(macromodel.DRAWN)


def test_subcircuit_line_that_the_tlu_bench_looks_for():
    assert re.search(r"^\s*\.subckt\s+ev_clamp_ggn_dh_npn\s+VDD\s+VSS\s*$", MODEL_TEXT, re.I | re.M)


def test_elements_as_ngspice_evaluates_them(tmp_path):
    found = macromodel.evaluated(folder=tmp_path)
    ballast = TABLE["ggn_drain_sheet"] * TABLE["ggn_salblock_length"] / TABLE["ggn_finger_width"]
    body = TABLE["ggn_body_sheet"] * (TABLE["ggn_activ_to_ptap1"] + TABLE["ggn_finger_width"] / 2) / TABLE["ggn_finger_pitch"]
    rest = TABLE["ggn_nf"] - 1
    assert found["ballast_first"] == pytest.approx(ballast, rel=1e-5)
    assert found["ballast_rest"] == pytest.approx(ballast / rest, rel=1e-5)
    assert found["body_first"] == pytest.approx(body, rel=1e-5)
    assert found["body_rest"] == pytest.approx(body / rest, rel=1e-5)


# parameters and copies

def test_variant_replaces_one_value():
    text = macromodel.variant(MODEL_TEXT, {"ggn_bv": 3.0})
    assert macromodel.params(text)["ggn_bv"] == 3.0
    assert {name: value for name, value in macromodel.params(text).items() if name != "ggn_bv"} == \
        {name: value for name, value in TABLE.items() if name != "ggn_bv"}


def test_variant_refuses_an_unknown_name():
    with pytest.raises(tech.EvracError, match=r"^model: no .param ggn_nothing, allowed: the parameters of ev_clamp_ggn_dh_npn$"):
        macromodel.variant(MODEL_TEXT, {"ggn_nothing": 1.0})


def test_unknown_change_writes_nothing(tmp_path):
    with pytest.raises(tech.EvracError):
        macromodel.write_variant(tmp_path / "copy", {"ggn_nothing": 1.0})
    assert not (tmp_path / "copy").exists()


def test_garbled_param():
    with pytest.raises(tech.EvracError, match=r"^model: .param ggn_bv = six is not a number, allowed: "):
        macromodel.params(".param ggn_bv = six\n")


def test_missing_model(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^model: .* is missing, allowed: the macromodel of models/$"):
        macromodel.read_model(tmp_path / "none.lib")


def test_copy_names_its_command(tmp_path):
    path = macromodel.write_variant(tmp_path, macromodel.silicided_changes())
    first = path.read_text().splitlines()[0]
    assert first.startswith("* written by python3 -m evrac.macromodel: ev_clamp_ggn_dh_npn.lib with ggn_drain_sheet = 7")
    copied = macromodel.params(path.read_text())
    assert copied["ggn_salblock_length"] == copied["ggn_drain_gate_space"] == tech.rule("Cnt_f")


# second trigger

def snapping(first_at_peak):
    return [point(1e-3, 6.5, 0.5e-3), point(10e-3, 5.1, 10e-3), point(40e-3, 6.7, first_at_peak),
            point(50e-3, 6.0, 20e-3), point(0.2, 6.5, 10e-3)]


@pytest.mark.parametrize("first, made", [(0.99, True), (1.01, False)])
def test_case_just_inside_and_past_failure(first, made):
    failure = 30e-3
    case = macromodel.second_trigger(snapping(first * failure), failure)
    assert case["triggered"] and case["made"] is made
    assert case["first_a"] == pytest.approx(first * failure) and case["total_a"] == 40e-3


def test_no_second_trigger_reads_the_last_pulse():
    points = [point(1e-3, 6.5, 0.5e-3), point(10e-3, 4.3, 10e-3), point(0.5, 4.5, 0.5)]
    case = macromodel.second_trigger(points, 30e-3)
    assert not case["triggered"] and not case["made"] and case["first_a"] == 0.5


# the model through the tlp bench

@pytest.fixture(scope="module")
def drawn_points(tmp_path_factory):
    return macromodel.sweep(macromodel.MODEL, tmp_path_factory.mktemp("drawn"), COARSE)


def test_drawn_model_snaps_back_twice(drawn_points):
    figures = macromodel.tlp.figures(drawn_points)
    assert TABLE["ggn_bv"] - TABLE["ggn_spread"] < figures["trigger_v"] < TABLE["ggn_bv"] + 1.0
    assert figures["hold_v"] < figures["trigger_v"] - 1.0
    assert len(figures["peaks"]) >= 2
    case = macromodel.second_trigger(drawn_points, macromodel.failure_current(TABLE))
    assert case["triggered"] and 10e-3 < case["first_a"] < 100e-3


def test_first_finger_never_above_the_clamp(drawn_points):
    assert all(-1e-6 <= p["first"] <= p["i"] * 1.01 + 1e-6 for p in drawn_points if p["settled"])


def test_silicided_copy_takes_the_whole_current(tmp_path):
    model = macromodel.write_variant(tmp_path, macromodel.silicided_changes())
    points = macromodel.sweep(model, tmp_path, COARSE)
    case = macromodel.second_trigger(points, macromodel.failure_current(TABLE))
    assert not case["triggered"] and case["first_a"] == pytest.approx(COARSE[-1], rel=0.01)


def test_drawn_ballast_makes_the_case(drawn_points):
    assert macromodel.second_trigger(drawn_points, macromodel.failure_current(TABLE))["made"]


def test_least_salblock_brackets(tmp_path):
    failure = macromodel.failure_current(TABLE)
    least = macromodel.least_salblock(tmp_path, failure, 0.42, 6.0, steps=1)
    assert least["found"] and least["bracket"] == (0.42, 3.21)


# report

def ggn_figures(drawn_points):
    """The study's figures with every sweep the drawn one."""
    result = {"points": drawn_points, "figures": macromodel.tlp.figures(drawn_points),
              "case": macromodel.second_trigger(drawn_points, macromodel.failure_current(TABLE))}
    keys = [("drawn", 1.0), ("silicided", 1.0)] + [(name, factor) for name in macromodel.ASSUMED for factor in macromodel.FACTORS]
    return {"params": TABLE, "failure_a": macromodel.failure_current(TABLE), "results": dict.fromkeys(keys, result),
            "least": {"length": 2.755, "bracket": (2.685, 2.755), "found": True}}


def test_report_from_one_result(drawn_points):
    text = macromodel.report(ggn_figures(drawn_points), {"date": "2026-12-20", "commit": "abc1234"})
    titles = [line for line, rule in zip(text.splitlines(), text.splitlines()[1:]) if rule and set(rule) == {"-"}]
    assert titles == ["Circuit", "Parameters", "TLP bench", "Ballast", "Assumed parameters halved and doubled", "Limits"]
    assert "on 2026-12-20 by python3 -m evrac.macromodel (make macromodel) at commit abc1234" in " ".join(text.split())
    assert "drain_gate_space 3.155 um" in " ".join(text.split()) and "ggn_tf x 2" in text
    assert not re.search(r"\w-$", text, re.M)


def test_command_takes_no_arguments():
    with pytest.raises(tech.EvracError, match=r"^arguments: now, allowed: none$"):
        macromodel.main(["now"])


@pytest.mark.parametrize("first, passes", [(-0.9e-6, True), (-1.1e-6, False), (40.399e-3, True), (40.402e-3, False)])
def test_first_finger_just_inside_and_outside_the_clamp_current(first, passes):
    points = snapping(20e-3)
    points[2]["first"] = first
    if passes:
        assert macromodel.second_trigger(points, 30e-3)["first_a"] == first
    else:
        with pytest.raises(tech.EvracError, match=r"^first finger: .* mA at 40 mA into the clamp, allowed: 0 to the clamp's current$"):
            macromodel.second_trigger(points, 30e-3)


# the SCR model

SCR_TEXT = macromodel.read_model(macromodel.SCR_MODEL)
SCR_TABLE = macromodel.params(SCR_TEXT)
SCR_SHARE = macromodel.default_share(SCR_TABLE)


def hold(volts, amps):
    """A latch whose branch rises at 0.1 ohm above its holding point and falls at 5 ohm below it, from 3 A down."""
    currents = sorted({3.0 * (amps / 30.0) ** (index / 200) for index in range(201)} | {amps}, reverse=True)
    branch = [{"i": current, "v": volts + (0.1 * (current - amps) if current >= amps else 5.0 * (amps - current))}
              for current in currents]
    return {"latched": True, "trigger_v": 7.0, "trigger_a": amps / 2, "hold_v": volts, "hold_a": amps,
            "top_a": 3.0, "top_v": branch[0]["v"], "branch": branch, "points": []}


NO_LATCH = {"latched": False, "top_a": 3.0, "top_v": 7.3, "peak_v": 7.3, "peak_a": 3.0, "points": []}


def test_scr_drawn_figures_match_the_layout():
    drawn = macromodel.scr_drawn_figures()
    assert set(macromodel.SCR_DRAWN.values()) == set(drawn)
    for name, key in macromodel.SCR_DRAWN.items():
        assert SCR_TABLE[name] == pytest.approx(drawn[key], abs=1e-9), f"{name} against drawn()['{key}'] of ev_scr_qn_dh"


def test_scr_npn_is_the_ggn_npn():
    for name, ggn in macromodel.SAME_AS_GGN.items():
        assert SCR_TABLE[name] == TABLE[ggn], f"{name} against {ggn} of the ggn model"


def test_scr_kit_figures():
    assert SCR_TABLE["scr_n_junction_cap"] == pytest.approx(0.95e-15) and SCR_TABLE["scr_p_junction_cap"] == pytest.approx(0.85e-15)
    assert SCR_TABLE["scr_pwell_sheet"] == 3000


def test_every_scr_parameter_has_its_source():
    sources = {name: source for name, _, _, source in macromodel.SCR_SOURCES}
    assert set(SCR_TABLE) == set(sources)
    assumed = {name for name, source in sources.items() if source.startswith("assumed") or "assumed there" in source}
    assert assumed == set(macromodel.SCR_ASSUMED)
    assert {name for name, source in sources.items() if source.startswith("drawn")} == set(macromodel.SCR_DRAWN)


@pytest.mark.parametrize("line", [r"\.subckt\s+ev_scr_qn_dh_scr\s+VDD\s+VSS",
                                  r"\.subckt\s+ev_scr_qn_dh_scr_qn\s+VDD\s+VSS\s+share=\{scr_share\}"])
def test_scr_subcircuit_lines_that_the_tlu_bench_looks_for(line):
    assert re.search(r"^\s*" + line + r"\s*$", SCR_TEXT, re.I | re.M)


def test_scr_elements_as_ngspice_evaluates_them(tmp_path):
    found = macromodel.evaluated(macromodel.SCR_MODEL, tmp_path, macromodel.scr_hold.INSERTED, macromodel.SCR_ELEMENTS)
    well, substrate = macromodel.scr_resistances(SCR_TABLE)
    assert (found["well"], found["substrate"]) == pytest.approx((well, substrate), rel=1e-5)
    assert found["inserted_area"] / (found["inserted_area"] + found["npn_area"]) == pytest.approx(SCR_SHARE, rel=1e-5)
    assert found["inserted_area"] + found["npn_area"] == pytest.approx(SCR_TABLE["scr_halves"] * SCR_TABLE["scr_width"], rel=1e-5)


def test_supply_is_the_tlu_benchs():
    from evrac import tlu

    assert float(re.search(r"^Rsupply supply feed (\S+)$", tlu.DECK, re.M).group(1)) == macromodel.SUPPLY_OHM
    assert tlu.VDD in macromodel.supplies()


@pytest.mark.parametrize("nwell_low, found", [(3.78 - 1.495, False), (3.78 - 1.505, True)])
def test_nbulay_just_inside_and_past_its_least_nwell(nwell_low, found):
    buried = macromodel.nbulay(dict(SCR_TABLE, scr_nwell_low=nwell_low))
    assert (buried is not None) is found
    if found:
        assert buried == pytest.approx((nwell_low + 1.0, 2 * 3.78 - nwell_low - 1.0))


@pytest.mark.parametrize("amps, holds", [(0.1999, True), (0.2001, False)])
def test_supply_holds_just_inside_and_past_its_current(amps, holds):
    assert macromodel.held(hold(1.0, amps), 1.2) is holds


def test_supply_holds_below_the_holding_current_where_the_branch_falls_gently():
    # sums V + I: 2.2, 1.5, 1.26, 1.15, 1.1, 1.1, 1.55, so 1.2 V crosses between 0.3 and 0.2 A
    branch = [{"i": current, "v": volts} for current, volts in
              ((1.0, 1.2), (0.5, 1.0), (0.3, 0.96), (0.2, 0.95), (0.15, 0.95), (0.1, 1.0), (0.05, 1.5))]
    found = dict(hold(0.95, 0.15), branch=branch)
    assert macromodel.crossing(found, 1.2) == pytest.approx(0.3 - 0.1 * 0.06 / 0.11)
    assert macromodel.held(found, 1.1001) and not macromodel.held(found, 1.0999)
    assert macromodel.series_limit(found, 1.2) == pytest.approx(0.2 / 0.1 - 1.0)


def test_supply_never_holds_above_its_voltage():
    assert not macromodel.held(hold(1.25, 1e-6), 1.2) and not macromodel.held(NO_LATCH, 1.2)
    assert macromodel.supply_text(hold(1.25, 1e-3), 1.2) == "none, Vh above 1.2 V"
    assert macromodel.supply_text(hold(1.0, 0.1), 1.2) == "200.0 mA at Vh, holds at 190.9 mA"


def test_branch_that_ends_still_falling():
    found = dict(hold(1.0, 0.1), branch=[{"i": 1.0, "v": 1.1}, {"i": 0.5, "v": 1.05}, {"i": 0.2, "v": 1.0}])
    with pytest.raises(tech.EvracError, match=r"^branch: V \+ I x 1 ohm still falls at its end, 0.2 A, allowed: "):
        macromodel.crossing(found, 1.2)


def test_supply_that_reaches_past_the_top():
    with pytest.raises(tech.EvracError, match=r"^supply: 5 V behind 1 ohm reaches past the sweep's top, 3 A, allowed: "):
        macromodel.crossing(hold(1.0, 0.1), 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_rail_text_either_order(order):
    cases = [(0.0, hold(1.0, 0.05)), (0.5, hold(1.0, 0.15)), (0.9, hold(1.05, 0.3)), (0.99, NO_LATCH)][::order]
    assert macromodel.rail_text(sorted(cases, key=lambda case: case[0]), 1.2) == \
        "At 1.2 V the supply holds the latch up to a share of 0.5 and drops it from 0.9 on."
    assert macromodel.rail_text(cases, 1.0) == "At 1 V the supply holds none of the latches."


def test_swing_is_the_largest_change_either_way():
    results = {("model", 1.0, "plain"): hold(1.0, 0.1)}
    for name, pair in (("a", (hold(1.01, 0.2), hold(0.98, 0.05))), ("b", (hold(0.97, 0.04), hold(1.02, 0.3)))):
        results.update({(name, factor, "plain"): found for factor, found in zip(macromodel.FACTORS, pair)})
    for names in (("a", "b"), ("b", "a")):
        assert macromodel.swing({"results": results}, "plain", names) == pytest.approx((0.03, 2.0))


def test_scr_variant_names_the_scr_model():
    message = r"^ev_scr_qn_dh_scr.lib: no .param scr_nothing, allowed: the parameters of ev_scr_qn_dh_scr_qn$"
    with pytest.raises(tech.EvracError, match=message):
        macromodel.write_variant(Path("unused"), {"scr_nothing": 1.0}, macromodel.SCR_MODEL, macromodel.scr_hold.INSERTED)


@pytest.fixture(scope="module")
def scr_plain(tmp_path_factory):
    return macromodel.scr_sweep(macromodel.SCR_MODEL, tmp_path_factory.mktemp("plain"), macromodel.scr_hold.PLAIN)


def test_plain_scr_latches_near_a_junction_and_a_saturation(scr_plain):
    assert scr_plain["latched"] and 0.8 < scr_plain["hold_v"] < 1.2 and scr_plain["trigger_v"] > SCR_TABLE["scr_well_bv"]


def test_share_zero_holds_where_the_plain_scr_does(scr_plain, tmp_path):
    found = macromodel.scr_sweep(macromodel.SCR_MODEL, tmp_path, macromodel.scr_hold.INSERTED, 0.0)
    assert found["hold_a"] == pytest.approx(scr_plain["hold_a"], rel=1e-3)
    assert found["trigger_v"] < scr_plain["trigger_v"]


def test_latch_bound_brackets(tmp_path):
    bound = macromodel.latch_bound(tmp_path, macromodel.SCR_MODEL, {0.9: hold(1.0, 0.3), 0.99: NO_LATCH}, steps=1)
    assert bound == {"bracket": (0.945, 0.99), "found": True}


def test_latch_bound_with_every_share_latching(tmp_path):
    assert macromodel.latch_bound(tmp_path, macromodel.SCR_MODEL, {0.5: hold(1.0, 0.1)}) == {"bracket": (0.5, None), "found": False}
    assert not tmp_path.joinpath("share_0.750000").exists()


def test_latch_bound_of_a_model_that_never_latches(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^shares: none of 2 latches by 3 A, allowed: a model that latches$"):
        macromodel.latch_bound(tmp_path, macromodel.SCR_MODEL, {0.5: NO_LATCH, 0.9: NO_LATCH})


def scr_figures(result):
    keys = [("model", 1.0, "plain"), ("model", 1.0, "default")]
    keys += [("model", 1.0, share) for share in macromodel.scr_hold.SHARES]
    keys += [(name, factor, case) for name in macromodel.SCR_ASSUMED for factor in macromodel.FACTORS for case in ("plain", "default")]
    results = dict.fromkeys(keys, result)
    shares = {share: (result if share < 0.9 else NO_LATCH) for share in macromodel.scr_hold.SHARES}
    results.update({("model", 1.0, share): found for share, found in shares.items()})
    length = SCR_TABLE["scr_halves"] * SCR_TABLE["scr_width"]
    well, substrate = macromodel.scr_resistances(SCR_TABLE)
    return {"params": SCR_TABLE, "results": results, "shares": shares, "bound": {"bracket": (0.85, 0.9), "found": True},
            "elements": {"well": well, "substrate": substrate, "inserted_area": SCR_SHARE * length,
                         "npn_area": (1 - SCR_SHARE) * length}}


def test_scr_report_from_one_result(drawn_points):
    text = macromodel.report(ggn_figures(drawn_points), {"date": "2026-12-20", "commit": "abc1234"}, scr_figures(hold(1.0, 0.05)))
    lines = text.splitlines()
    titles = [line for line, rule in zip(lines, lines[1:]) if rule and set(rule) == {"-"}]
    assert titles[-7:] == ["SCR circuit", "SCR parameters", "scr_hold bench", "Holding point against the share",
                           "Latching on a 1.2 V rail", "SCR assumed parameters halved and doubled", "SCR limits"]
    words = " ".join(text.split())
    assert "moves its holding current far more than its holding voltage (design review, finding 12)" in words
    assert "lies between 0.85 and 0.9 (6 bisection steps" in words and "nBuLay" in words
    assert "0.857, the model's own" in text and "scr_breakdown_current x 2" in text
    assert not re.search(r"\w-$", text, re.M)


def test_changes_that_turn_the_verdict():
    results = {("model", 1.0, "default"): hold(1.0, 0.15)}
    for name in macromodel.SCR_ASSUMED:
        for factor in macromodel.FACTORS:
            results[(name, factor, "default")] = hold(1.0, 0.25 if (name, factor) == ("scr_pnp_beta", 0.5) else 0.15)
    assert macromodel.turning({"results": results}, 1.2) == ["scr_pnp_beta x 0.5"]
    assert macromodel.listing(["a x 2", "b x 0.5", "c x 2"]) == "a x 2, b x 0.5 or c x 2"


def test_share_table_holds_the_plain_scr_first_and_the_models_own_share_in_order(tmp_path):
    rows = macromodel.share_table(tmp_path)
    assert len(rows) == len(macromodel.scr_hold.SHARES) + 2
    assert rows[0][0] == "plain SCR" and sum(row[0].endswith("the model's own") for row in rows) == 1
    shares = [float(row[0].split(",")[0]) for row in rows[1:]]
    assert shares == sorted(shares)
