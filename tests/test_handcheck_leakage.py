from pathlib import Path

import pytest

from evrac import spice, tech
from evrac.handcheck import leakage
from evrac.handcheck.leakage import LEAK_BAND, LIBERTY_BAND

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
