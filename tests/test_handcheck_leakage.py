import os
from pathlib import Path

import pytest

from evrac import spice, tech
from evrac.handcheck import leakage
from evrac.handcheck.common import compare
from evrac.handcheck.leakage import LEAK_BAND, LIBERTY_BAND, PAIR_BAND

ROOT = Path(__file__).resolve().parent.parent
NETLIST = (ROOT / "tests" / "cases" / "handcheck" / "ev_clamp_rc_dh.spice").read_text()

VALUES = """row,where,value,unit,netlist
leak_rc_typ,typ_1p20V_25C vdd=1.2,2.51069,nA,layout
leak_rc_slow,slow_1p08V_125C vdd=1.2,20.4542,nA,layout
cap_decap,typ_1p20V_25C,84.8345,fF,layout
"""

LIBRARY = """library (evrac_typ_1p20V_25C) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (ev_decap_dh) {
    cell_leakage_power : 645.937;
  }
  cell (ev_clamp_rc_dh) {
    cell_leakage_power : 2971.88;
  }
}
"""

TYPICAL = {"row": "leak_rc_typ", "process": "tt", "res": "typ", "temp": 25, "vdd": 1.2}

BENCH_NA = 2.47657


# off-state leakage

def test_clamp_fingers():
    assert leakage.clamp_fingers(NETLIST) == (2, 2.6, 0.13)


def test_netlist_without_clamp_fails():
    with pytest.raises(tech.EvracError, match="^netlist: .*0 finger shapes of clamp sg13_lv_nmos"):
        leakage.clamp_fingers(NETLIST.replace(" gate ", " n2 "))


def test_leak_corners_of_project():
    corners = leakage.leak_corners()
    assert corners["typ_1p20V_25C"] == {"row": "leak_rc_typ", "process": "tt", "res": "typ", "cap": "typ", "temp": 25, "vdd": 1.2}
    assert corners["slow_1p08V_125C"] == {"row": "leak_rc_slow", "process": "ss", "res": "wcs", "cap": "wcs", "temp": 125, "vdd": 1.2}


def test_leak_corners_garbled_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = \n")
    with pytest.raises(tech.EvracError, match="^limits: "):
        leakage.leak_corners(limits)


def test_leak_corners_missing_limits(tmp_path):
    with pytest.raises(tech.EvracError, match="^limits: .*missing"):
        leakage.leak_corners(tmp_path / "none.toml")


def test_signoff_leak_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    found = leakage.signoff_leak(leakage.leak_corners(), values)
    assert found == {"typ_1p20V_25C": pytest.approx(2.51069), "slow_1p08V_125C": pytest.approx(20.4542)}


def test_signoff_leak_missing_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.replace("leak_rc_slow,", "leak_tap,"))
    with pytest.raises(tech.EvracError, match="^values: .*leak_rc_slow at slow_1p08V_125C"):
        leakage.signoff_leak(leakage.leak_corners(), values)


def test_signoff_leak_garbled_value(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.replace("2.51069", "n/a"))
    with pytest.raises(tech.EvracError, match="^values: "):
        leakage.signoff_leak(leakage.leak_corners(), values)


def test_signoff_leak_missing_file(tmp_path):
    with pytest.raises(tech.EvracError, match="^values: .*missing"):
        leakage.signoff_leak(leakage.leak_corners(), tmp_path / "values.csv")


def test_leak_output_without_figure_fails():
    with pytest.raises(tech.EvracError, match="^ngspice: no 'off_na = number' line \\(exit 0\\)"):
        spice.parse_figure("idrain = -8.3e-11\n", "off_na")


# the typical Liberty against the leak bench

@pytest.fixture
def library(tmp_path):
    def write(text=LIBRARY):
        path = tmp_path / "evrac_typ_1p20V_25C.lib"
        path.write_text(text)
        return path
    return write


def test_liberty_leakage_read(library):
    watts, volts = leakage.liberty_leakage(library(), "ev_clamp_rc_dh")
    assert watts == pytest.approx(2971.88e-12)
    assert volts == 1.2


def test_liberty_against_bench(library):
    figures = leakage.check_liberty(library(), TYPICAL, BENCH_NA)
    assert figures["liberty_na"] == pytest.approx(2.476567, rel=1e-6)
    assert figures["ratio"] == pytest.approx(1.0, abs=1e-5)


def test_liberty_just_inside_each_end(library):
    current = 2971.88 / 1.2 / 1e3
    for ratio in (LIBERTY_BAND[0] * 1.001, LIBERTY_BAND[1] * 0.999):
        assert leakage.check_liberty(library(), TYPICAL, current / ratio)["ratio"] == pytest.approx(ratio)


def test_liberty_just_past_each_end(library):
    current = 2971.88 / 1.2 / 1e3
    for ratio in (LIBERTY_BAND[0] * 0.999, LIBERTY_BAND[1] * 1.001):
        with pytest.raises(tech.EvracError, match="^ratio: .* leakage, allowed: 0.95 to 1.05$"):
            leakage.check_liberty(library(), TYPICAL, current / ratio)


def test_liberty_factor_two_and_unit_caught(library):
    for text in (LIBRARY.replace("2971.88", "5943.76"), LIBRARY.replace("2971.88", "1485.94"), LIBRARY.replace('"1pW"', '"1nW"')):
        with pytest.raises(tech.EvracError, match="^ratio: "):
            leakage.check_liberty(library(text), TYPICAL, BENCH_NA)


def test_liberty_slow_library_refused(library):
    slow = LIBRARY.replace("nom_voltage : 1.2", "nom_voltage : 1.08").replace("2971.88", "20014.9")
    with pytest.raises(tech.EvracError, match="^liberty: .*nom_voltage 1.08 V, allowed: the leak bench's 1.2 V$"):
        leakage.check_liberty(library(slow), TYPICAL, BENCH_NA)


def test_liberty_without_clamp_refused(library):
    with pytest.raises(tech.EvracError, match="^liberty: .*cell_leakage_power of ev_clamp_rc_dh"):
        leakage.check_liberty(library(LIBRARY.replace("ev_clamp_rc_dh", "ev_other")), TYPICAL, BENCH_NA)


def test_liberty_missing_refused(tmp_path):
    with pytest.raises(tech.EvracError, match="^liberty: .*missing, allowed: the output of make lib$"):
        leakage.liberty_leakage(tmp_path / "none.lib", "ev_clamp_rc_dh")


# the x2 against twice the single clamp

CASES = ROOT / "tests" / "cases" / "handcheck"
SINGLE = (CASES / "ev_clamp_rc_dh_nf24.spice").read_text()
DOUBLE = (CASES / "ev_clamp_rc_dh_x2.spice").read_text()

# the leak bench on the schematics, by signoff sim
SINGLE_NA = {"typ_1p20V_25C": 2.50002, "slow_1p08V_125C": 20.0921}
DOUBLE_NA = {"typ_1p20V_25C": 7.24638, "slow_1p08V_125C": 62.9064}

DOUBLE_VALUES = VALUES + """leak_rc_x2_typ,typ_1p20V_25C vdd=1.2,7.24638,nA,schematic
leak_rc_x2_slow,slow_1p08V_125C vdd=1.2,62.9064,nA,schematic
"""


def test_inverter_pmos():
    assert leakage.inverter_pmos(SINGLE) == (4, 2.09, 0.13)
    assert leakage.inverter_pmos(DOUBLE) == (32, 2.09, 0.13)


def test_inverter_pmos_of_schematic():
    assert leakage.inverter_pmos((ROOT / "cells" / "ev_clamp_rc_dh_x2.spice").read_text()) == (8, 2.09, 0.13)


def test_netlist_without_inverter_pmos_fails():
    with pytest.raises(tech.EvracError, match="^netlist: .*0 finger shapes of inverter sg13_lv_pmos, allowed: 1$"):
        leakage.inverter_pmos(NETLIST)


def test_inverter_pmos_of_two_shapes_fails():
    text = DOUBLE.replace("X40 gate rc VDD VDD sg13_lv_pmos w=2.09u", "X40 gate rc VDD VDD sg13_lv_pmos w=4.18u")
    assert text != DOUBLE
    with pytest.raises(tech.EvracError, match="^netlist: .*2 finger shapes of inverter sg13_lv_pmos"):
        leakage.inverter_pmos(text)


def test_pair_corners_of_project():
    single, double = leakage.pair_corners()
    assert [corner["row"] for corner in double.values()] == ["leak_rc_x2_typ", "leak_rc_x2_slow"]
    assert set(single) == set(double)


def test_pair_corners_that_differ_fail(tmp_path):
    text = spice.LIMITS.read_text()
    rows = text.split("[[spec]]")
    slow = next(row for row in rows if 'name = "leak_rc_x2_slow"' in row)
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace("[[spec]]" + slow, ""))
    with pytest.raises(tech.EvracError, match="^limits: .*leak rows of ev_clamp_rc_dh_x2 at typ_1p20V_25C, allowed: those of"):
        leakage.pair_corners(limits)


def test_signoff_leak_of_the_x2(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(DOUBLE_VALUES)
    _, double = leakage.pair_corners()
    assert leakage.signoff_leak(double, values, leakage.DOUBLE_FIGURE) == pytest.approx(DOUBLE_NA)


def test_signoff_leak_without_the_x2_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    _, double = leakage.pair_corners()
    with pytest.raises(tech.EvracError, match="^values: .*leak_rc_x2_typ at typ_1p20V_25C, allowed: a spec run that measured "
                                              "leak.ev_clamp_rc_dh_x2_na$"):
        leakage.signoff_leak(double, values, leakage.DOUBLE_FIGURE)


@pytest.mark.parametrize("older", [0, 1])
def test_values_older_than_either_layout(tmp_path, older):
    layouts = [tmp_path / "a.gds", tmp_path / "b.gds"]
    values = tmp_path / "values.csv"
    for path in (*layouts, values):
        path.write_text("x")
    os.utime(values, (1000, 1000))
    os.utime(layouts[older], (2000, 2000))
    os.utime(layouts[1 - older], (500, 500))
    assert not leakage.newer(values, layouts)
    os.utime(values, (3000, 3000))
    assert leakage.newer(values, layouts)


def test_values_against_missing_layout_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    with pytest.raises(tech.EvracError, match="^gds: .*none.gds is missing, allowed: the output of make cells$"):
        leakage.newer(values, [tmp_path / "none.gds"])


def test_pmos_off_current_output_without_figure_fails():
    with pytest.raises(tech.EvracError, match="^ngspice: no 'off_na = number' line"):
        spice.parse_figure("isupply = -7.7e-11\noff_na = failed\n", "off_na")


@pytest.fixture(scope="module")
def pair_figures(tmp_path_factory):
    _, double = leakage.pair_corners()
    return leakage.pair(SINGLE, DOUBLE, double, SINGLE_NA, DOUBLE_NA, tmp_path_factory.mktemp("pair"))


def test_pair_of_stand_ins(pair_figures):
    assert pair_figures["inverter"]["extra_um"] == pytest.approx(66.88 - 2 * 8.36)
    for name, corner in pair_figures["corners"].items():
        assert corner["hand_na"] == pytest.approx(2 * SINGLE_NA[name] + corner["extra_na"])
        assert PAIR_BAND[0] <= corner["ratio"] <= PAIR_BAND[1]
    assert "Off-state leakage of the x2" in leakage.double_section({"source": "signoff", **pair_figures})


def test_pair_band_just_past_each_limit(pair_figures):
    for corner in pair_figures["corners"].values():
        hand = corner["hand_na"]
        for ratio in (PAIR_BAND[0] * 1.001, PAIR_BAND[1] * 0.999):
            assert compare(ratio * hand, hand, "x2 leakage", "nA", PAIR_BAND) == pytest.approx(ratio)
        for ratio in (PAIR_BAND[0] * 0.999, PAIR_BAND[1] * 1.001):
            with pytest.raises(tech.EvracError, match="^ratio: .* x2 leakage, allowed: 0.95 to 1.25$"):
                compare(ratio * hand, hand, "x2 leakage", "nA", PAIR_BAND)


def test_pair_factor_two_each_way(pair_figures):
    for corner in pair_figures["corners"].values():
        simulated, hand = corner["double_na"], corner["hand_na"]
        for wrong in ((2 * simulated, hand), (simulated / 2, hand), (simulated, 2 * hand), (simulated, hand / 2)):
            with pytest.raises(tech.EvracError, match="^ratio: "):
                compare(*wrong, "x2 leakage", "nA", PAIR_BAND)


def test_pair_without_inverter_term_is_caught(pair_figures):
    for corner in pair_figures["corners"].values():
        with pytest.raises(tech.EvracError, match="^ratio: "):
            compare(corner["double_na"], 2 * corner["single_na"], "x2 leakage", "nA", PAIR_BAND)


def test_pair_with_x2_leaking_twice_fails(tmp_path):
    _, double = leakage.pair_corners()
    doubled = {name: 2 * value for name, value in DOUBLE_NA.items()}
    with pytest.raises(tech.EvracError, match="^ratio: .* x2 leakage"):
        leakage.pair(SINGLE, DOUBLE, double, SINGLE_NA, doubled, tmp_path)


# the built cell

def test_clamp_leakage(leakage_figures):
    figures = leakage_figures["leakage"]
    schematic = spice.devices((ROOT / "cells" / "ev_clamp_rc_dh.spice").read_text(), "sg13_lv_nmos")
    clamp = next(part for part in schematic if part["nodes"][1] == "gate" and "VDD" in part["nodes"])
    assert figures["fingers"] == clamp["fingers"]
    assert figures["fingers"] * figures["finger_um"][0] == pytest.approx(clamp["w"])
    assert set(figures["corners"]) == {"typ_1p20V_25C", "slow_1p08V_125C"}
    for corner in figures["corners"].values():
        assert LEAK_BAND[0] <= corner["ratio"] <= LEAK_BAND[1]


def test_clamp_liberty(leakage_figures):
    figures = leakage_figures["liberty"]
    assert figures["corner"] == "typ_1p20V_25C"
    assert figures["path"] == ROOT / "lib" / "evrac_typ_1p20V_25C.lib"
    assert LIBERTY_BAND[0] <= figures["ratio"] <= LIBERTY_BAND[1]


def test_clamp_x2_leakage(leakage_figures):
    figures = leakage_figures["double"]
    assert figures["inverter"]["extra_um"] == pytest.approx(16.72 - 2 * 8.36)
    assert set(figures["corners"]) == {"typ_1p20V_25C", "slow_1p08V_125C"}
    for corner in figures["corners"].values():
        assert PAIR_BAND[0] <= corner["ratio"] <= PAIR_BAND[1]
