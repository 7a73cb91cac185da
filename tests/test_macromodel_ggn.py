import re

import pytest

from evrac import tech
from evrac.cells import ev_clamp_ggn_dh
from evrac.macromodel import ggn
from evrac.macromodel import __main__ as macromodel_main
from evrac.macromodel import report
from macromodel_cases import COARSE, MODEL_TEXT, TABLE, ggn_figures


def point(current, volts, first):
    return {"amplitude": current, "i": current, "v": volts, "vhigh": volts, "vlow": volts, "first": first, "settled": True}


# drawn, kit and model figures


def test_drawn_figures_match_the_layout():
    drawn = ggn.drawn_figures()
    for name, key in ggn.DRAWN.items():
        assert TABLE[name] == pytest.approx(drawn[key], abs=1e-9), f"{name} against ballast()['{key}'] of ev_clamp_ggn_dh"


def test_centre_distance_is_edge_and_half_width():
    drawn = ev_clamp_ggn_dh.ballast()
    assert TABLE["ggn_activ_to_ptap1"] + TABLE["ggn_finger_width"] / 2 == pytest.approx(drawn["centre_to_ptap1"], abs=1e-9)


def test_salblock_strip_and_drain_space():
    assert TABLE["ggn_drain_gate_space"] - ggn.salblock_space() == pytest.approx(TABLE["ggn_salblock_length"], abs=1e-9)


def test_kit_figures():
    assert TABLE["ggn_drain_sheet"] == 67 and TABLE["ggn_junction_cap"] == pytest.approx(0.95e-15)
    assert ggn.SILICIDED_SHEET == 7.0
    assert ggn.failure_current(TABLE) == pytest.approx(13.5e-3 * TABLE["ggn_finger_width"])


def test_every_parameter_has_its_source():
    sources = {name: source for name, _, _, source in ggn.SOURCES}
    assert set(TABLE) - {"ggn_ceiling"} == set(sources)
    assert {name for name, source in sources.items() if source.startswith("assumed")} == set(ggn.ASSUMED)
    assert {name for name, source in sources.items() if source.startswith("drawn")} == set(ggn.DRAWN)


def test_subcircuit_line_that_the_tlu_bench_looks_for():
    assert re.search(r"^\s*\.subckt\s+ev_clamp_ggn_dh_npn\s+VDD\s+VSS\s*$", MODEL_TEXT, re.I | re.M)


def test_elements_as_ngspice_evaluates_them(tmp_path):
    found = ggn.evaluated(folder=tmp_path)
    ballast = TABLE["ggn_drain_sheet"] * TABLE["ggn_salblock_length"] / TABLE["ggn_finger_width"]
    body = TABLE["ggn_body_sheet"] * (TABLE["ggn_activ_to_ptap1"] + TABLE["ggn_finger_width"] / 2) / TABLE["ggn_finger_pitch"]
    rest = TABLE["ggn_nf"] - 1
    assert found["ballast_first"] == pytest.approx(ballast, rel=1e-5)
    assert found["ballast_rest"] == pytest.approx(ballast / rest, rel=1e-5)
    assert found["body_first"] == pytest.approx(body, rel=1e-5)
    assert found["body_rest"] == pytest.approx(body / rest, rel=1e-5)


# second trigger


def snapping(first_at_peak):
    return [point(1e-3, 6.5, 0.5e-3), point(10e-3, 5.1, 10e-3), point(40e-3, 6.7, first_at_peak),
            point(50e-3, 6.0, 20e-3), point(0.2, 6.5, 10e-3)]


@pytest.mark.parametrize("first, made", [(0.99, True), (1.01, False)])
def test_case_just_inside_and_past_failure(first, made):
    failure = 30e-3
    case = ggn.second_trigger(snapping(first * failure), failure)
    assert case["triggered"] and case["made"] is made
    assert case["first_a"] == pytest.approx(first * failure) and case["total_a"] == 40e-3


def test_no_second_trigger_reads_the_last_pulse():
    points = [point(1e-3, 6.5, 0.5e-3), point(10e-3, 4.3, 10e-3), point(0.5, 4.5, 0.5)]
    case = ggn.second_trigger(points, 30e-3)
    assert not case["triggered"] and not case["made"] and case["first_a"] == 0.5


# the model through the tlp bench


def test_drawn_model_snaps_back_twice(drawn_points):
    figures = ggn.tlp.figures(drawn_points)
    assert TABLE["ggn_bv"] - TABLE["ggn_spread"] < figures["trigger_v"] < TABLE["ggn_bv"] + 1.0
    assert figures["hold_v"] < figures["trigger_v"] - 1.0
    assert len(figures["peaks"]) >= 2
    case = ggn.second_trigger(drawn_points, ggn.failure_current(TABLE))
    assert case["triggered"] and 10e-3 < case["first_a"] < 100e-3


def test_first_finger_never_above_the_clamp(drawn_points):
    assert all(-1e-6 <= p["first"] <= p["i"] * 1.01 + 1e-6 for p in drawn_points if p["settled"])


def test_silicided_copy_takes_the_whole_current(tmp_path):
    model = ggn.write_variant(tmp_path, ggn.silicided_changes())
    points = ggn.sweep(model, tmp_path, COARSE)
    case = ggn.second_trigger(points, ggn.failure_current(TABLE))
    assert not case["triggered"] and case["first_a"] == pytest.approx(COARSE[-1], rel=0.01)


def test_drawn_ballast_makes_the_case(drawn_points):
    assert ggn.second_trigger(drawn_points, ggn.failure_current(TABLE))["made"]


def test_least_salblock_brackets(tmp_path):
    failure = ggn.failure_current(TABLE)
    least = ggn.least_salblock(tmp_path, failure, 0.42, 6.0, steps=1)
    assert least["found"] and least["bracket"] == (0.42, 3.21)


# report


def test_report_from_one_result(drawn_points):
    text = report.report(ggn_figures(drawn_points), {"date": "2026-12-20", "commit": "abc1234"})
    titles = [line for line, rule in zip(text.splitlines(), text.splitlines()[1:]) if rule and set(rule) == {"-"}]
    assert titles == ["Circuit", "Parameters", "TLP bench", "Ballast", "Assumed parameters halved and doubled", "Limits"]
    assert "on 2026-12-20 by python3 -m evrac.macromodel (make macromodel) at commit abc1234" in " ".join(text.split())
    assert "drain_gate_space 3.155 um" in " ".join(text.split()) and "ggn_tf x 2" in text
    assert not re.search(r"\w-$", text, re.M)


def test_command_takes_no_arguments():
    with pytest.raises(tech.EvracError, match=r"^arguments: now, allowed: none$"):
        macromodel_main.main(["now"])


@pytest.mark.parametrize("first, passes", [(-0.9e-6, True), (-1.1e-6, False), (40.399e-3, True), (40.402e-3, False)])
def test_first_finger_just_inside_and_outside_the_clamp_current(first, passes):
    points = snapping(20e-3)
    points[2]["first"] = first
    if passes:
        assert ggn.second_trigger(points, 30e-3)["first_a"] == first
    else:
        with pytest.raises(tech.EvracError, match=r"^first finger: .* mA at 40 mA into the clamp, allowed: 0 to the clamp's current$"):
            ggn.second_trigger(points, 30e-3)
