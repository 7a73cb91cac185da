import re
from pathlib import Path

import pytest

from evrac import tech
from evrac.macromodel import common, scr
from evrac.macromodel import report
from evrac.tlu import bench as tlu_bench
from macromodel_cases import TABLE, ggn_figures


# the SCR model

SCR_TEXT = common.read_model(scr.MODEL)
SCR_TABLE = common.params(SCR_TEXT)
SCR_SHARE = scr.default_share(SCR_TABLE)


def hold(volts, amps):
    """A latch whose branch rises at 0.1 ohm above its holding point and falls at 5 ohm below it, from 3 A down."""
    currents = sorted({3.0 * (amps / 30.0) ** (index / 200) for index in range(201)} | {amps}, reverse=True)
    branch = [{"i": current, "v": volts + (0.1 * (current - amps) if current >= amps else 5.0 * (amps - current))}
              for current in currents]
    return {"latched": True, "trigger_v": 7.0, "trigger_a": amps / 2, "hold_v": volts, "hold_a": amps,
            "top_a": 3.0, "top_v": branch[0]["v"], "branch": branch, "points": []}


NO_LATCH = {"latched": False, "top_a": 3.0, "top_v": 7.3, "peak_v": 7.3, "peak_a": 3.0, "points": []}


def test_scr_drawn_figures_match_the_layout():
    drawn = scr.drawn_figures()
    assert set(scr.DRAWN.values()) == set(drawn)
    for name, key in scr.DRAWN.items():
        assert SCR_TABLE[name] == pytest.approx(drawn[key], abs=1e-9), f"{name} against drawn()['{key}'] of ev_scr_qn_dh"


def test_scr_npn_is_the_ggn_npn():
    for name, ggn_name in scr.SAME_AS_GGN.items():
        assert SCR_TABLE[name] == TABLE[ggn_name], f"{name} against {ggn_name} of the ggn model"


def test_scr_kit_figures():
    assert SCR_TABLE["scr_n_junction_cap"] == pytest.approx(0.95e-15) and SCR_TABLE["scr_p_junction_cap"] == pytest.approx(0.85e-15)
    assert SCR_TABLE["scr_pwell_sheet"] == 3000
    assert (SCR_TABLE["scr_contact"], SCR_TABLE["scr_n_sheet"], SCR_TABLE["scr_p_sheet"]) == (17, 67, 79)
    assert (SCR_TABLE["scr_metal1_sheet"], SCR_TABLE["scr_metal1_tc"]) == (pytest.approx(0.11), pytest.approx(3.4e-3))


def test_every_scr_parameter_has_its_source():
    sources = {name: source for name, _, _, source in scr.SOURCES}
    assert set(SCR_TABLE) == set(sources)
    assumed = {name for name, source in sources.items() if source.startswith("assumed") or "assumed there" in source}
    assert assumed == set(scr.ASSUMED)
    assert {name for name, source in sources.items() if source.startswith("drawn")} == set(scr.DRAWN)


@pytest.mark.parametrize("line", [r"\.subckt\s+ev_scr_qn_dh_scr\s+VDD\s+VSS\s+series=\{scr_series\}",
                                  r"\.subckt\s+ev_scr_qn_dh_scr_qn\s+VDD\s+VSS\s+share=\{scr_share\}\s+series=\{scr_series\}"])
def test_scr_subcircuit_lines_that_the_tlu_bench_looks_for(line):
    assert re.search(r"^\s*" + line + r"\s*$", SCR_TEXT, re.I | re.M)


def test_scr_elements_as_ngspice_evaluates_them(tmp_path):
    found = common.evaluated(scr.MODEL, tmp_path, scr.scr_hold.INSERTED, scr.ELEMENTS)
    well, substrate = scr.resistances(SCR_TABLE)
    assert (found["well"], found["substrate"]) == pytest.approx((well, substrate), rel=1e-5)
    assert found["inserted_area"] / (found["inserted_area"] + found["npn_area"]) == pytest.approx(SCR_SHARE, rel=1e-5)
    assert found["inserted_area"] + found["npn_area"] == pytest.approx(SCR_TABLE["scr_halves"] * SCR_TABLE["scr_width"], rel=1e-5)


def test_supply_is_the_tlu_benchs():
    deck = tlu_bench.deck("cell", "cell.spice", 3, tlu_bench.BENCH_OHMS, "")
    assert float(re.search(r"^Rsupply supply feed (\S+)$", deck, re.M).group(1)) == scr.SUPPLY_OHM
    assert tlu_bench.VDD in scr.supplies()


@pytest.mark.parametrize("nwell_low, found", [(3.78 - 1.495, False), (3.78 - 1.505, True)])
def test_nbulay_just_inside_and_past_its_least_nwell(nwell_low, found):
    buried = scr.nbulay(dict(SCR_TABLE, scr_nwell_low=nwell_low))
    assert (buried is not None) is found
    if found:
        assert buried == pytest.approx((nwell_low + 1.0, 2 * 3.78 - nwell_low - 1.0))


@pytest.mark.parametrize("amps, holds", [(0.1999, True), (0.2001, False)])
def test_supply_holds_just_inside_and_past_its_current(amps, holds):
    assert scr.held(hold(1.0, amps), 1.2) is holds


def test_supply_holds_below_the_holding_current_where_the_branch_falls_gently():
    # sums V + I: 2.2, 1.5, 1.26, 1.15, 1.1, 1.1, 1.55, so 1.2 V crosses between 0.3 and 0.2 A
    branch = [{"i": current, "v": volts} for current, volts in
              ((1.0, 1.2), (0.5, 1.0), (0.3, 0.96), (0.2, 0.95), (0.15, 0.95), (0.1, 1.0), (0.05, 1.5))]
    found = dict(hold(0.95, 0.15), branch=branch)
    assert scr.crossing(found, 1.2) == pytest.approx(0.3 - 0.1 * 0.06 / 0.11)
    assert scr.held(found, 1.1001) and not scr.held(found, 1.0999)
    assert scr.series_limit(found, 1.2) == pytest.approx(0.2 / 0.1 - 1.0)


def test_supply_never_holds_above_its_voltage():
    assert not scr.held(hold(1.25, 1e-6), 1.2) and not scr.held(NO_LATCH, 1.2)
    assert scr.supply_text(hold(1.25, 1e-3), 1.2) == "none, Vh above 1.2 V"
    assert scr.supply_text(hold(1.0, 0.1), 1.2) == "200.0 mA at Vh, holds at 190.9 mA"


def test_branch_that_ends_still_falling():
    found = dict(hold(1.0, 0.1), branch=[{"i": 1.0, "v": 1.1}, {"i": 0.5, "v": 1.05}, {"i": 0.2, "v": 1.0}])
    with pytest.raises(tech.EvracError, match=r"^branch: V \+ I x 1 ohm still falls at its end, 0.2 A, allowed: "):
        scr.crossing(found, 1.2)


def test_supply_that_reaches_past_the_top():
    with pytest.raises(tech.EvracError, match=r"^supply: 5 V behind 1 ohm reaches past the sweep's top, 3 A, allowed: "):
        scr.crossing(hold(1.0, 0.1), 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_rail_text_either_order(order):
    cases = [(0.0, hold(1.0, 0.05)), (0.5, hold(1.0, 0.15)), (0.9, hold(1.05, 0.3)), (0.99, NO_LATCH)][::order]
    assert scr.rail_text(sorted(cases, key=lambda case: case[0]), 1.2) == \
        "At 1.2 V the supply holds the latch up to a share of 0.5 and drops it from 0.9 on."
    assert scr.rail_text(cases, 1.0) == "At 1 V the supply holds none of the latches."


def test_swing_is_the_largest_change_either_way():
    results = {("model", 1.0, "plain"): hold(1.0, 0.1)}
    for name, pair in (("a", (hold(1.01, 0.2), hold(0.98, 0.05))), ("b", (hold(0.97, 0.04), hold(1.02, 0.3)))):
        results.update({(name, factor, "plain"): found for factor, found in zip(common.FACTORS, pair)})
    for names in (("a", "b"), ("b", "a")):
        assert scr.swing({"results": results}, "plain", names) == pytest.approx((0.03, 2.0))


def test_scr_variant_names_the_scr_model():
    message = r"^ev_scr_qn_dh_scr.lib: no .param scr_nothing, allowed: the parameters of ev_scr_qn_dh_scr_qn$"
    with pytest.raises(tech.EvracError, match=message):
        common.write_variant(Path("unused"), {"scr_nothing": 1.0}, scr.MODEL, scr.scr_hold.INSERTED)


@pytest.fixture(scope="module")
def scr_plain(tmp_path_factory):
    return scr.sweep(scr.MODEL, tmp_path_factory.mktemp("plain"), scr.scr_hold.PLAIN)


def test_plain_scr_latches_near_a_junction_and_a_saturation(scr_plain):
    assert scr_plain["latched"] and 0.8 < scr_plain["hold_v"] < 1.2 and scr_plain["trigger_v"] > SCR_TABLE["scr_well_bv"]


def test_share_zero_holds_where_the_plain_scr_does(scr_plain, tmp_path):
    found = scr.sweep(scr.MODEL, tmp_path, scr.scr_hold.INSERTED, 0.0)
    assert found["hold_a"] == pytest.approx(scr_plain["hold_a"], rel=1e-3)
    assert found["trigger_v"] < scr_plain["trigger_v"]


def test_latch_bound_brackets(tmp_path):
    bound = scr.latch_bound(tmp_path, scr.MODEL, {0.9: hold(1.0, 0.3), 0.99: NO_LATCH}, steps=1)
    assert bound == {"bracket": (0.945, 0.99), "found": True}


def test_latch_bound_with_every_share_latching(tmp_path):
    assert scr.latch_bound(tmp_path, scr.MODEL, {0.5: hold(1.0, 0.1)}) == {"bracket": (0.5, None), "found": False}
    assert not tmp_path.joinpath("share_0.750000").exists()


def test_latch_bound_of_a_model_that_never_latches(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^shares: none of 2 latches by 3 A, allowed: a model that latches$"):
        scr.latch_bound(tmp_path, scr.MODEL, {0.5: NO_LATCH, 0.9: NO_LATCH})


def scr_figures(result):
    keys = [("model", 1.0, "plain"), ("model", 1.0, "default"), ("model", 1.0, "hot")]
    keys += [("model", 1.0, share) for share in scr.scr_hold.SHARES]
    keys += [(name, factor, case) for name in scr.ASSUMED for factor in common.FACTORS for case in ("plain", "default", "hot")]
    keys += [(scr.SHARE_ROOM, factor, case) for factor in common.FACTORS for case in ("default", "hot")]
    results = dict.fromkeys(keys, result)
    shares = {share: (result if share < 0.9 else NO_LATCH) for share in scr.scr_hold.SHARES}
    results.update({("model", 1.0, share): found for share, found in shares.items()})
    length = SCR_TABLE["scr_halves"] * SCR_TABLE["scr_width"]
    well, substrate = scr.resistances(SCR_TABLE)
    return {"params": SCR_TABLE, "results": results, "shares": shares, "bound": {"bracket": (0.85, 0.9), "found": True},
            "elements": {"well": well, "substrate": substrate, "inserted_area": SCR_SHARE * length,
                         "npn_area": (1 - SCR_SHARE) * length, "anode_series": 0.143, "cathode_series": 0.346,
                         "inserted_series": 0.359, "anode_tc": 3.06e-3, "cathode_tc": 3.02e-3, "inserted_tc": 3.05e-3}}


def test_scr_report_from_one_result(drawn_points):
    text = report.report(ggn_figures(drawn_points), {"date": "2026-12-20", "commit": "abc1234"}, scr_figures(hold(1.0, 0.05)))
    lines = text.splitlines()
    titles = [line for line, rule in zip(lines, lines[1:]) if rule and set(rule) == {"-"}]
    assert titles[-7:] == ["SCR circuit", "SCR parameters", "scr_hold bench", "Holding point against the share",
                           "Latching on a 1.2 V rail", "SCR assumed parameters halved and doubled", "SCR limits"]
    words = " ".join(text.split())
    assert "moves its holding current far more than its holding voltage (design review, finding 12)" in words
    assert "lies between 0.85 and 0.9 (6 bisection steps" in words and "nBuLay" in words
    assert f"{SCR_SHARE:.3f}, the model's own" in text and "scr_breakdown_current x 2" in text
    halved, doubled = scr.room_share(SCR_SHARE, 0.5), scr.room_share(SCR_SHARE, 2.0)
    assert "1 - share x 0.5" in text and f"to {halved:.3f} and {doubled:.3f}" in words and "Ranode is 0.143 ohm" in words
    assert not re.search(r"\w-$", text, re.M)


def test_changes_that_turn_the_verdict():
    results = {("model", 1.0, "default"): hold(1.0, 0.15)}
    for name, factor in scr.changes():
        results[(name, factor, "default")] = hold(1.0, 0.25 if (name, factor) == ("scr_pnp_beta", 0.5) else 0.15)
    assert scr.turning({"results": results}, 1.2) == ["scr_pnp_beta x 0.5"]
    assert common.listing(["a x 2", "b x 0.5", "c x 2"]) == "a x 2, b x 0.5 or c x 2"


def test_share_table_holds_the_plain_scr_first_and_the_models_own_share_in_order(tmp_path):
    rows = scr.share_table(tmp_path)
    assert len(rows) == len(scr.scr_hold.SHARES) + 2
    assert rows[0][0] == "plain SCR" and sum(row[0].endswith("the model's own") for row in rows) == 1
    shares = [float(row[0].split(",")[0]) for row in rows[1:]]
    assert shares == sorted(shares)
