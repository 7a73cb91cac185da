from pathlib import Path

import pytest

from evrac import spice, tech
from evrac.handcheck import sizing
from evrac.handcheck.common import compare
from evrac.handcheck.sizing import CEILING_BAND, INSTANT_BAND

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ev_clamp_rc_dh.spice"

# the first run on signoff's leak netlist at typ_1p20V_25C: 10 mA at 80 ns, and the study at 2 V
VDD_V, GATE_V, CELL_A = 1.260411, 0.8695853, 9.99994e-3
FINGERS, FINGER_UM, LENGTH_UM = 24, 2.6, 0.13
STUDY_A = 73.58e-3

LOG = """vlate               =  1.260982e+00 from=  7.000000e-08 to=  9.000000e-08
ilate               =  9.999940e-03 from=  7.000000e-08 to=  9.000000e-08
sizing_point 1.26098 0.00999994 1.32015
gate_at             =  8.695853e-01
instant_point 0.869585 1.26041 0.00999994
sizing_done
"""


@pytest.fixture(scope="module")
def header():
    return spice.corner_models(tech.kit_root())


@pytest.fixture(scope="module")
def hand(header, tmp_path_factory):
    def current(gate, drain, width=FINGERS * FINGER_UM):
        finger = sizing.drain_current(tmp_path_factory.mktemp("finger"), header, FINGER_UM, LENGTH_UM, 1, gate, drain)
        return finger / FINGER_UM * width
    return current


def check_instant(cell, hand_a):
    return compare(cell * 1e3, hand_a * 1e3, "clamp current", "mA", INSTANT_BAND)


# one instant at 10 mA

def test_hand_figure_of_first_run(hand):
    assert check_instant(CELL_A, hand(GATE_V, VDD_V)) == pytest.approx(1.0018, abs=1e-3)


def test_swapped_gate_and_drain_fall_outside(hand):
    with pytest.raises(tech.EvracError, match=r"^ratio: 0\.3\d+ of simulated to hand clamp current"):
        check_instant(CELL_A, hand(VDD_V, GATE_V))


def test_width_twice_or_half_falls_outside(hand):
    for width in (2 * FINGERS * FINGER_UM, FINGERS * FINGER_UM / 2):
        with pytest.raises(tech.EvracError, match="^ratio: "):
            check_instant(CELL_A, hand(GATE_V, VDD_V, width))


@pytest.mark.parametrize("limits, quantity", [(INSTANT_BAND, "clamp current"), (CEILING_BAND, "current at 2 V")])
def test_band_just_inside_and_past_each_end(limits, quantity):
    for ratio in (limits[0] * 1.001, limits[1] * 0.999):
        assert compare(ratio * 10.0, 10.0, quantity, "mA", limits) == pytest.approx(ratio)
    for ratio in (limits[0] * 0.999, limits[1] * 1.001):
        with pytest.raises(tech.EvracError, match=f"^ratio: .* {quantity}, allowed: {limits[0]} to {limits[1]}$"):
            compare(ratio * 10.0, 10.0, quantity, "mA", limits)


def test_gate_well_below_vdd():
    assert sizing.check_gate(GATE_V, VDD_V) == pytest.approx(0.69, abs=0.01)
    assert sizing.check_gate(0.899 * VDD_V, VDD_V) == pytest.approx(0.899)


@pytest.mark.parametrize("gate", [0.901 * VDD_V, 0.0])
def test_gate_near_vdd_or_at_ground_refused(gate):
    with pytest.raises(tech.EvracError, match="^gate: .*, allowed: above 0 up to 90% of VDD$"):
        sizing.check_gate(gate, VDD_V)


def test_instant_log_read():
    assert sizing.read_instant(LOG, 0.01) == {"gate": 0.869585, "vdd": 1.26041, "current": 0.00999994}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("instant_point 0.869585 1.26041 0.00999994\n", ""), "0 instant_point lines, allowed: one"),
    (LOG.replace("1.26041 0.00999994\n", "1.26041\n"), "instant_point is '0.869585 1.26041', allowed: 3 finite numbers"),
    (LOG.replace("0.869585", "nan"), "allowed: 3 finite numbers"),
    (LOG.replace("sizing_done\n", ""), "no sizing_done line"),
    ("", "empty"),
    (LOG + "Error: unknown subckt: xcell\n", "ngspice printed"),
])
def test_instant_log_missing_or_garbled_fails(text, message):
    with pytest.raises(tech.EvracError) as caught:
        sizing.read_instant(text, 0.01, "sizing.log")
    assert str(caught.value).startswith("sizing.log: ") and message in str(caught.value)
    assert "\n" not in str(caught.value)


def test_drain_log_read_and_refused():
    assert sizing.read_drain("drain_current 0.000415912\n") == pytest.approx(0.000415912)
    for text in ("", "drain_current\n", "drain_current abc\n", "no figure\n"):
        with pytest.raises(tech.EvracError, match="^drain.log: (empty|0 drain_current lines|drain_current is)"):
            sizing.read_drain(text, "drain.log")


def test_stand_in_without_inverter_nmos_fails():
    text = (ROOT / "tests" / "cases" / "handcheck" / "ev_clamp_rc_dh.spice").read_text()
    with pytest.raises(tech.EvracError, match="^netlist: stand-in has 0 lengths of inverter sg13_lv_nmos, allowed: 1$"):
        sizing.inverter_nmos(text, "stand-in")


def test_netlist_without_cell_fails():
    with pytest.raises(tech.EvracError, match="^netlist: none.spice holds no .subckt ev_clamp_rc_dh, allowed: "):
        sizing.subcircuit(".subckt ev_decap_dh VDD VSS\n.ends\n", "ev_clamp_rc_dh", "none.spice")


# the current at 2 V

def test_bare_nmos_at_two_volts(header, tmp_path):
    bare = sizing.drain_current(tmp_path, header, FINGERS * FINGER_UM, LENGTH_UM, FINGERS, None, 2.0)
    assert compare(STUDY_A * 1e3, bare * 1e3, "current at 2 V", "mA", CEILING_BAND) == pytest.approx(0.955, abs=0.01)
    for wrong in (2 * bare, bare / 2):
        with pytest.raises(tech.EvracError, match="^ratio: "):
            compare(STUDY_A * 1e3, wrong * 1e3, "current at 2 V", "mA", CEILING_BAND)


# the schematic through the same decks

def test_schematic_instant_and_two_volts(header, tmp_path):
    instant = sizing.instant_check(SCHEMATIC, header, tmp_path)
    assert instant["fingers"] == FINGERS and instant["fraction"] <= sizing.GATE_FRACTION
    assert INSTANT_BAND[0] <= instant["ratio"] <= INSTANT_BAND[1]
    ceiling = sizing.ceiling_check(SCHEMATIC, header, tmp_path, levels=(0.05, 0.1))
    assert (ceiling["below"]["amps"], ceiling["above"]["amps"]) == (0.05, 0.1)
    assert CEILING_BAND[0] <= ceiling["ratio"] <= CEILING_BAND[1]


def test_schematic_at_50_ma_refused(header, tmp_path):
    with pytest.raises(tech.EvracError, match="^gate: .* allowed: above 0 up to 90% of VDD$"):
        sizing.instant_check(SCHEMATIC, header, tmp_path, amps=0.05)


def test_levels_all_below_two_volts_refused(header, tmp_path):
    with pytest.raises(tech.EvracError, match="^levels: the current of ev_clamp_rc_dh at 2 V is above 0.02 A, allowed: "):
        sizing.ceiling_check(SCHEMATIC, header, tmp_path, levels=(0.01, 0.02))
