from pathlib import Path

import pytest

from evrac import spice, tech
from evrac.handcheck import feedback, trigger
from evrac.handcheck.common import compare
from evrac.handcheck.feedback import DEVICE_BAND, LATCH_BAND

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "handcheck" / "ev_clamp_fb_dh.spice"
NETLIST = STAND_IN.read_text()
SLOW = {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 125, "vdd": 1.08}

# simulated and hand figures of the first run on the schematic, typical then slow
CHECKS = {
    "nmos tt": ("feedback nmos current", "A", DEVICE_BAND, 273.42e-6, 257.16e-6),
    "nmos ss": ("feedback nmos current", "A", DEVICE_BAND, 212.03e-6, 198.49e-6),
    "pmos tt": ("feedback pmos conductance", "S", DEVICE_BAND, 0.467e-6, 0.482e-6),
    "pmos ss": ("feedback pmos conductance", "S", DEVICE_BAND, 0.339e-6, 0.347e-6),
    "latch tt": ("latched current", "A", LATCH_BAND, 27.03e-3, 25.03e-3),
    "latch ss": ("latched current", "A", LATCH_BAND, 19.52e-3, 18.11e-3),
}

LATCHED = {"latched_a": 27.03e-3, "gate_v": 1.2, "rc_v": 2.6e-3}


def variant(tmp_path, old, new):
    assert old in NETLIST
    path = tmp_path / "ev_clamp_fb_dh.spice"
    path.write_text(NETLIST.replace(old, new))
    return path


# the feedback pair in the netlist

def test_feedback_pair_of_stand_in():
    pair = feedback.feedback_pair(NETLIST)
    assert (pair["nmos"]["w_um"], pair["nmos"]["l_um"], pair["nmos"]["fingers"]) == (2.0, 0.13, 1)
    assert (pair["pmos"]["w_um"], pair["pmos"]["l_um"], pair["pmos"]["fingers"]) == (0.3, 15.0, 1)


def test_feedback_pair_of_schematic():
    pair = feedback.feedback_pair((ROOT / "cells" / "ev_clamp_fb_dh.spice").read_text())
    assert [part["name"] for part in pair["nmos"]["parts"]] == ["XMfn"]
    assert [part["name"] for part in pair["pmos"]["parts"]] == ["XMfp"]


def test_netlist_without_feedback_pmos_fails():
    text = NETLIST.replace("sg13_hv_pmos", "sg13_hv_nmos")
    with pytest.raises(tech.EvracError, match="^netlist: .*0 lengths of sg13_hv_pmos from rc to VDD under gate, allowed: 1"):
        feedback.feedback_pair(text)


def test_netlist_without_feedback_nmos_fails():
    text = NETLIST.replace("X25 rc gate VSS", "X25 rc n1 VSS")
    with pytest.raises(tech.EvracError, match="^netlist: .*0 lengths of sg13_lv_nmos from rc to VSS"):
        feedback.feedback_pair(text)


def test_feedback_nmos_of_two_lengths_fails():
    text = NETLIST.replace(".ends", "X99 VSS gate rc VSS sg13_lv_nmos w=1u l=0.5u\n.ends")
    with pytest.raises(tech.EvracError, match="^netlist: .*2 lengths of sg13_lv_nmos"):
        feedback.feedback_pair(text)


def test_rppd_chain_of_stand_in():
    parts, outer = trigger.resistor_chain(NETLIST, cell=feedback.CELL)
    assert outer == ["VDD", "rc"]
    assert sum(part["l"] / part["w"] for part in parts) == pytest.approx(608)


def test_netlist_without_rppd_names_the_cell():
    text = "\n".join(line for line in NETLIST.splitlines() if " rppd " not in line)
    with pytest.raises(tech.EvracError, match="allowed: an extracted ev_clamp_fb_dh$"):
        trigger.resistor_chain(text, cell=feedback.CELL)


# bounds of the sizing rules

def test_nmos_at_its_bound_passes():
    resistance = 173.42e3
    assert feedback.check_nmos(10 * 1.2 / resistance, resistance, "slow") == pytest.approx(1.0)


def test_nmos_just_below_its_bound_fails():
    resistance = 173.42e3
    with pytest.raises(tech.EvracError, match="^feedback nmos: .* at slow, allowed: at least 10 times the rppd's 6.92 uA$"):
        feedback.check_nmos(0.999 * 10 * 1.2 / resistance, resistance, "slow")


def test_pmos_at_its_bound_passes():
    resistance = 154.46e3
    assert feedback.check_pmos(0.1 / resistance, resistance, "typ") == pytest.approx(1.0)


def test_pmos_just_above_its_bound_fails():
    resistance = 154.46e3
    with pytest.raises(tech.EvracError, match="^feedback pmos: .* at typ, allowed: below 0.1 of the rppd's 6.474 uS$"):
        feedback.check_pmos(1.001 * 0.1 / resistance, resistance, "typ")


# bands of the device and latch figures

@pytest.mark.parametrize("check", CHECKS)
def test_first_run_inside_band(check):
    quantity, unit, band, simulated, hand = CHECKS[check]
    assert band[0] <= compare(simulated, hand, quantity, unit, band) <= band[1]


@pytest.mark.parametrize("check", CHECKS)
def test_just_inside_each_limit(check):
    quantity, unit, band, _, hand = CHECKS[check]
    for ratio in (band[0] * 1.001, band[1] * 0.999):
        assert compare(ratio * hand, hand, quantity, unit, band) == pytest.approx(ratio)


@pytest.mark.parametrize("check", CHECKS)
def test_just_past_each_limit(check):
    quantity, unit, band, _, hand = CHECKS[check]
    for ratio in (band[0] * 0.999, band[1] * 1.001):
        with pytest.raises(tech.EvracError, match=f"^ratio: .* {quantity}, allowed: {band[0]} to {band[1]}$"):
            compare(ratio * hand, hand, quantity, unit, band)


@pytest.mark.parametrize("check", CHECKS)
def test_factor_two_each_way(check):
    quantity, unit, band, simulated, hand = CHECKS[check]
    for wrong in ((2 * simulated, hand), (simulated / 2, hand), (simulated, 2 * hand), (simulated, hand / 2)):
        with pytest.raises(tech.EvracError, match="^ratio: "):
            compare(*wrong, quantity, unit, band)


# the latched state

def test_latched_state_passes():
    assert feedback.check_latched(LATCHED, SLOW) == LATCHED


@pytest.mark.parametrize("name, inside, outside", [("gate_v", 1.081, 1.079), ("rc_v", 0.119, 0.121)])
def test_latched_state_just_past_each_limit(name, inside, outside):
    feedback.check_latched({**LATCHED, name: inside}, SLOW)
    with pytest.raises(tech.EvracError, match="^latch: gate at .* allowed: gate above 1.08 V and rc below 0.12 V$"):
        feedback.check_latched({**LATCHED, name: outside}, SLOW)


def test_latched_current_below_the_criterion_fails():
    feedback.check_latched({**LATCHED, "latched_a": 10.01e-3}, SLOW)
    with pytest.raises(tech.EvracError, match="^latched current: 9.99 mA at ss, allowed: above the latch criterion's 10 mA$"):
        feedback.check_latched({**LATCHED, "latched_a": 9.99e-3}, SLOW)


def test_latched_current_missing_netlist_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: .*missing"):
        feedback.latched_current(tmp_path / "none.spice", SLOW, tmp_path)
    assert not list(tmp_path.iterdir())


def test_latched_output_without_figure_fails():
    with pytest.raises(tech.EvracError, match="^ngspice: no 'latched_a = number' line \\(exit 1\\)"):
        spice.parse_figure("latched_a = 2.7e-02\n", "latched_a", 1)


def test_latched_current_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.replace("ev_clamp_fb_dh", "ev_other"))
    with pytest.raises(tech.EvracError, match="^netlist: .*has no top cell ev_clamp_fb_dh, allowed: an extracted ev_clamp_fb_dh$"):
        feedback.latched_current(netlist, SLOW, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_latched_current_with_ports_in_either_order(tmp_path):
    swapped = variant(tmp_path, ".subckt ev_clamp_fb_dh VDD VSS", ".subckt ev_clamp_fb_dh VSS VDD")
    figures = feedback.latched_current(swapped, SLOW, tmp_path / "run")
    assert figures["latched_a"] == pytest.approx(19.52e-3, rel=0.01)


def test_clamp_without_feedback_does_not_hold_the_latch(tmp_path):
    plain = ROOT / "tests" / "cases" / "handcheck" / "ev_clamp_rc_dh_nf24.spice"
    netlist = tmp_path / "plain.spice"
    netlist.write_text(plain.read_text().replace("ev_clamp_rc_dh", feedback.CELL))
    with pytest.raises(tech.EvracError, match="^latch: gate at "):
        feedback.latched_current(netlist, SLOW, tmp_path / "run")


# feedback devices that design review finding 10 refuses

def test_minimum_length_pmos_fails_its_bound(tmp_path):
    text = variant(tmp_path, "sg13_hv_pmos w=0.3u l=15u", "sg13_hv_pmos w=0.3u l=0.45u").read_text()
    with pytest.raises(tech.EvracError, match="^feedback pmos: "):
        feedback.sizing(text, "slow", SLOW, tmp_path / "run")


def test_long_thin_nmos_fails_its_bound(tmp_path):
    text = variant(tmp_path, "X25 rc gate VSS VSS sg13_lv_nmos w=2u l=0.13u", "X25 rc gate VSS VSS sg13_lv_nmos w=0.15u l=5u").read_text()
    with pytest.raises(tech.EvracError, match="^feedback nmos: "):
        feedback.sizing(text, "slow", SLOW, tmp_path / "run")


# the stand-in at both corners

@pytest.fixture(scope="module")
def stand_in_figures(tmp_path_factory):
    return feedback.check(STAND_IN, spice.corners(config=None), tmp_path_factory.mktemp("feedback"))


def test_stand_in_sizing(stand_in_figures):
    figures = stand_in_figures["sizing"]
    assert set(figures) == {"typ_1p20V_25C", "slow_1p08V_125C"}
    slow = figures["slow_1p08V_125C"]
    assert slow["res"] == "wcs"
    assert slow["resistance_ohm"] > figures["typ_1p20V_25C"]["resistance_ohm"]
    for corner in figures.values():
        assert corner["ends"] == ["VDD", "rc"]
        assert corner["nmos"]["bound_ratio"] >= 1
        assert corner["pmos"]["bound_ratio"] <= 1
        for device in ("nmos", "pmos"):
            assert DEVICE_BAND[0] <= corner[device]["ratio"] <= DEVICE_BAND[1]


def test_stand_in_latch(stand_in_figures):
    for corner in stand_in_figures["latch"].values():
        assert corner["fingers"] == 24
        assert corner["finger_um"] == (2.6, 0.13)
        assert LATCH_BAND[0] <= corner["ratio"] <= LATCH_BAND[1]
    assert stand_in_figures["latch"]["typ_1p20V_25C"]["per_width_a_um"] == pytest.approx(0.40e-3, rel=0.02)
    assert stand_in_figures["latch"]["slow_1p08V_125C"]["per_width_a_um"] == pytest.approx(0.29e-3, rel=0.02)


def test_stand_in_sections(stand_in_figures):
    text = "\n".join(feedback.sections(stand_in_figures))
    for title in ("Feedback pair sizing", "Feedback clamp latched current"):
        assert f"\n{title}\n{'-' * len(title)}\n" in f"\n{text}"
    assert "1 finger " in text and "1 fingers" not in text
    assert len(feedback.ratios(stand_in_figures)) == 6


# the built cell

@pytest.fixture(scope="module")
def built_figures(extracted, tmp_path_factory):
    extracted(feedback.CELL)
    return feedback.run(tmp_path_factory.mktemp("built"))


def test_clamp_feedback_pair(built_figures):
    schematic = feedback.feedback_pair((ROOT / "cells" / "ev_clamp_fb_dh.spice").read_text())
    for corner in built_figures["sizing"].values():
        for device in ("nmos", "pmos"):
            assert corner[device]["w_um"] == pytest.approx(schematic[device]["w_um"])
            assert corner[device]["l_um"] == schematic[device]["l_um"]
            assert DEVICE_BAND[0] <= corner[device]["ratio"] <= DEVICE_BAND[1]
        assert corner["nmos"]["bound_ratio"] >= 1
        assert corner["pmos"]["bound_ratio"] <= 1


def test_clamp_latched_current(built_figures):
    for corner in built_figures["latch"].values():
        assert corner["fingers"] * corner["finger_um"][0] == pytest.approx(62.4)
        assert LATCH_BAND[0] <= corner["ratio"] <= LATCH_BAND[1]
