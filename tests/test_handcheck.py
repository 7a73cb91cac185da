import math
from pathlib import Path

import klayout.db as db
import pytest

from evrac import draw, handcheck, tech, tlu
from evrac.handcheck import CAPACITANCE_BAND, LEAK_BAND, LIBERTY_BAND, RESISTANCE_BAND, TAU_BAND

ROOT = Path(__file__).resolve().parent.parent
RATIO_LOW, RATIO_HIGH = CAPACITANCE_BAND

NETLIST = """* ev_clamp_rc_dh, extracted by Magic
.subckt ev_clamp_rc_dh VDD VSS
X0 VSS gate VDD VSS sg13_lv_nmos ad=0.494p pd=2.98u as=0.494p ps=2.98u w=2.6u l=0.13u pre_layout=0
X1 VSS rc VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=89.6952p ps=0.51815m w=2u l=4u pre_layout=0
X2 VDD gate VSS VSS sg13_lv_nmos ad=0.494p pd=2.98u as=0.494p ps=2.98u w=2.6u l=0.13u pre_layout=0
X4 net_8_23_1_91 VDD VSS rppd l=76u w=0.5u
X5 VSS rc VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=4u pre_layout=0
X8 n2 n1 VSS VSS sg13_lv_nmos ad=0.612p pd=4.28u as=0.612p ps=4.28u w=1.8u l=0.13u pre_layout=0
X19 net_8_23_0_55 net_84_66_1_23 VSS rppd l=76u w=0.5u
X25 net_8_23_1_91 net_84_66_1_23 VSS rppd l=76u w=0.5u
X31 net_8_23_0_55 rc VSS rppd l=76u w=0.5u
Cw10 VDD rc 9.63636e-15
.ends ev_clamp_rc_dh
"""

# simulated and hand figures of the first run on the built cell
CHECKS = {
    "resistor": ("resistance", "ohm", RESISTANCE_BAND, 154884.0, 158640.0),
    "trigger": ("time constant", "ns", TAU_BAND, 32.70, 27.11),
    "leakage tt": ("leakage", "nA", LEAK_BAND, 2.511, 1.993),
    "leakage ss": ("leakage", "nA", LEAK_BAND, 20.454, 16.460),
}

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


def write_gds(path, shapes, cell="ev_clamp_rc_dh"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(cell)
    for name, box in shapes:
        draw.rect(top, name, *box)
    layout.write(str(path))
    return path


# decoupling capacitance

def test_ratio_inside_band():
    assert handcheck.compare(80.0, 100.0) == pytest.approx(0.8)


def test_ratio_just_below_band():
    with pytest.raises(tech.EvracError, match="^ratio: .*allowed"):
        handcheck.compare(RATIO_LOW * 100.0 - 0.01, 100.0)


def test_ratio_just_above_band():
    with pytest.raises(tech.EvracError, match="^ratio: "):
        handcheck.compare(RATIO_HIGH * 100.0 + 0.01, 100.0)


def test_factor_two_either_way_is_caught():
    for simulated in (0.7 * 121.0 * 2, 0.7 * 121.0 / 2):
        with pytest.raises(tech.EvracError):
            handcheck.compare(simulated, 121.0)


def test_values_swapped_are_caught():
    with pytest.raises(tech.EvracError):
        handcheck.compare(121.2, 84.8)


def test_zero_capacitance_refused():
    with pytest.raises(tech.EvracError, match="^capacitance: "):
        handcheck.compare(0.0, 100.0)


def test_oxide_capacitance_of_kit_pmos():
    assert handcheck.oxide_capacitance() == pytest.approx(8.8541878128e-12 * 3.9 / 1.9704e-9 * 1e3, rel=1e-6)


def test_oxide_capacitance_garbled_model():
    with pytest.raises(tech.EvracError, match="^model: "):
        handcheck.oxide_capacitance_from("+ toxo = 'abc*sg13g2_lv_pmos_toxo'", "sg13g2_lv_pmos")


def test_oxide_capacitance_missing_device():
    text = "+ toxo = '2.2404e-09*sg13g2_lv_nmos_toxo' epsroxo = 3.9"
    with pytest.raises(tech.EvracError):
        handcheck.oxide_capacitance_from(text, "sg13g2_lv_pmos")


def test_ngspice_output_without_figure_fails():
    with pytest.raises(tech.EvracError, match="^ngspice: "):
        handcheck.parse_figure("isense = -5.3e-07\n", "cap_ff", 0)


def test_ngspice_failed_run_fails():
    with pytest.raises(tech.EvracError):
        handcheck.parse_figure("cap_ff = 84.8\n", "cap_ff", 1)


def test_ngspice_output_parsed():
    assert handcheck.parse_figure("cap_ff              =  8.48350e+01\n", "cap_ff") == pytest.approx(84.835)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^gds: "):
        handcheck.gate_area(tmp_path / "none.gds", "ev_decap_dh")


def test_garbled_gds_fails(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"\x00\x01not a gds file" * 10)
    with pytest.raises(tech.EvracError):
        handcheck.gate_area(junk, "ev_decap_dh")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: "):
        handcheck.simulate(tmp_path / "none.spice", "ev_decap_dh", folder=tmp_path)


def test_decap_against_oxide_capacitance():
    figures = handcheck.decap()
    assert RATIO_LOW <= figures["ratio"] <= RATIO_HIGH
    assert figures["area_um2"] == pytest.approx(2 * 2.26 * 1.53, rel=1e-3)


# bands of the clamp's checks

@pytest.mark.parametrize("check", CHECKS)
def test_first_run_inside_band(check):
    quantity, unit, band, simulated, hand = CHECKS[check]
    assert handcheck.compare(simulated, hand, quantity, unit, band) == pytest.approx(simulated / hand)


@pytest.mark.parametrize("check", CHECKS)
def test_just_inside_each_limit(check):
    quantity, unit, band, _, hand = CHECKS[check]
    for ratio in (band[0] * 1.001, band[1] * 0.999):
        assert handcheck.compare(ratio * hand, hand, quantity, unit, band) == pytest.approx(ratio)


@pytest.mark.parametrize("check", CHECKS)
def test_just_past_each_limit(check):
    quantity, unit, band, _, hand = CHECKS[check]
    for ratio in (band[0] * 0.999, band[1] * 1.001):
        with pytest.raises(tech.EvracError, match=f"^ratio: .* {quantity}, allowed: {band[0]} to {band[1]}$"):
            handcheck.compare(ratio * hand, hand, quantity, unit, band)


@pytest.mark.parametrize("check", CHECKS)
def test_factor_two_each_way(check):
    quantity, unit, band, simulated, hand = CHECKS[check]
    for wrong in ((2 * simulated, hand), (simulated / 2, hand), (simulated, 2 * hand), (simulated, hand / 2)):
        with pytest.raises(tech.EvracError, match="^ratio: "):
            handcheck.compare(*wrong, quantity, unit, band)


@pytest.mark.parametrize("check", CHECKS)
def test_values_swapped(check):
    quantity, unit, band, simulated, hand = CHECKS[check]
    handcheck.compare(simulated, hand, quantity, unit, band)
    with pytest.raises(tech.EvracError, match="^ratio: "):
        handcheck.compare(hand, simulated, quantity, unit, band)


@pytest.mark.parametrize("check", CHECKS)
def test_figure_of_zero_refused(check):
    quantity, unit, band, simulated, _ = CHECKS[check]
    with pytest.raises(tech.EvracError, match=f"^{quantity}: .*allowed: both above 0$"):
        handcheck.compare(simulated, 0.0, quantity, unit, band)


# trigger resistor

def test_head_resistance_of_kit():
    assert handcheck.head_resistance() == pytest.approx(35e-6)


def test_head_resistance_garbled_model():
    with pytest.raises(tech.EvracError, match="^model: .*rzspec"):
        handcheck.head_resistance_from(".subckt rppd 1 2 bn\n.param w=0.5e-6 rz=abc\n.ends rppd\n")


def test_head_resistance_out_of_range():
    with pytest.raises(tech.EvracError, match="^model: rzspec of rppd is 35 ohm m, allowed: 1e-6 to 1e-3$"):
        handcheck.head_resistance_from(".subckt rppd 1 2 bn\n+rzspec=35\n.ends rppd\n")


def test_hand_resistance_of_one_body():
    assert handcheck.hand_resistance([{"width": 0.5, "squares": 20.0}]) == pytest.approx(260 * 20 + 2 * 70)


def test_resistor_bodies_from_gds(tmp_path):
    gds = write_gds(tmp_path / "bodies.gds", [
        ("GatPoly", (0, 0, 11, 0.5)), ("PolyRes", (0.5, 0, 10.5, 0.5)),
        ("GatPoly", (20, 0, 21, 9)), ("PolyRes", (20, 1, 21, 7)),
    ])
    bodies = sorted(handcheck.resistor_bodies(gds, "ev_clamp_rc_dh"), key=lambda body: body["width"])
    assert [body["width"] for body in bodies] == pytest.approx([0.5, 1.0])
    assert [body["squares"] for body in bodies] == pytest.approx([20.0, 6.0])


def test_gds_without_rppd_fails(tmp_path):
    gds = write_gds(tmp_path / "plain.gds", [("GatPoly", (0, 0, 11, 0.5)), ("Activ", (0, 0, 2, 2))])
    with pytest.raises(tech.EvracError, match="^gds: .*PolyRes over GatPoly"):
        handcheck.resistor_bodies(gds, "ev_clamp_rc_dh")


def test_resistor_missing_gds_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^gds: .*missing"):
        handcheck.resistor_bodies(tmp_path / "none.gds", "ev_clamp_rc_dh")


def test_resistor_chain_ends():
    parts, outer = handcheck.resistor_chain(NETLIST)
    assert outer == ["VDD", "rc"]
    assert sum(part["l"] / part["w"] for part in parts) == pytest.approx(608)


def test_netlist_without_rppd_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if " rppd " not in line)
    with pytest.raises(tech.EvracError, match="^netlist: .*no rppd device"):
        handcheck.resistor_chain(text)


def test_rppd_fork_fails():
    text = NETLIST.replace("X31 net_8_23_0_55 rc", "X31 net_8_23_1_91 rc")
    with pytest.raises(tech.EvracError, match="^netlist: .*allowed: one chain with 2 ends"):
        handcheck.resistor_chain(text)


def test_resistor_missing_netlist_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: .*missing"):
        handcheck.read_netlist(tmp_path / "none.spice")


def test_resistance_output_without_figure_fails():
    with pytest.raises(tech.EvracError, match="^ngspice: no 'resistance_ohm = number'"):
        handcheck.parse_figure("itest = -6.456451e-07\nresistance_ohm      =   failed\n", "resistance_ohm")


def test_spice_numbers():
    assert handcheck.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert handcheck.spice_number("2.6U") == pytest.approx(2.6e-6)
    assert handcheck.spice_number("1meg") == pytest.approx(1e6)
    assert handcheck.spice_number("0.51815m") == pytest.approx(0.51815e-3)
    with pytest.raises(tech.EvracError, match="^netlist: 'abc'"):
        handcheck.spice_number("abc")


# trigger time constant

def test_tau_at_target_passes():
    assert handcheck.check_tau(25.0) == 25.0


def test_tau_below_target_fails():
    with pytest.raises(tech.EvracError, match="^tau: hand figure 24.99 ns, allowed: 25 ns or more$"):
        handcheck.check_tau(24.99)


def test_tau_read_on_wrong_edge_fails():
    _, unit, band, simulated, hand = CHECKS["trigger"]
    early = simulated * -math.log(1 - 0.368)
    with pytest.raises(tech.EvracError, match="^ratio: "):
        handcheck.compare(early, hand, "time constant", unit, band)


def test_capacitor_finger():
    assert handcheck.capacitor_finger(NETLIST) == (2.0, 4.0)


def test_netlist_without_capacitor_fails():
    text = NETLIST.replace("sg13_hv_nmos", "sg13_lv_nmos")
    with pytest.raises(tech.EvracError, match="^netlist: .*0 finger shapes of sg13_hv_nmos on rc"):
        handcheck.capacitor_finger(text)


def test_thick_oxide_gate_area(tmp_path):
    gds = write_gds(tmp_path / "cap.gds", [
        ("Activ", (0, 0, 4, 2)), ("GatPoly", (1, -0.5, 3, 2.5)), ("ThickGateOx", (-1, -1, 5, 3)),
        ("Activ", (10, 0, 14, 2)), ("GatPoly", (11, -0.5, 12, 2.5)),
    ])
    assert handcheck.gate_area(gds, "ev_clamp_rc_dh", oxide="ThickGateOx") == pytest.approx(4.0)


def test_gds_without_thick_oxide_fails(tmp_path):
    gds = write_gds(tmp_path / "thin.gds", [("Activ", (0, 0, 4, 2)), ("GatPoly", (1, -0.5, 3, 2.5))])
    with pytest.raises(tech.EvracError, match="^gds: .*no gate inside ThickGateOx"):
        handcheck.gate_area(gds, "ev_clamp_rc_dh", oxide="ThickGateOx")


def test_trigger_missing_netlist_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: "):
        handcheck.simulate_trigger(tmp_path / "none.spice", 27.0, tmp_path)


def test_trigger_output_without_figure_fails():
    output = "crossing            =   failed\ntau_ns              =   failed\n"
    with pytest.raises(tech.EvracError, match="^ngspice: no 'tau_ns = number'"):
        handcheck.parse_figure(output, "tau_ns")


# off-state leakage

def test_clamp_fingers():
    assert handcheck.clamp_fingers(NETLIST) == (2, 2.6, 0.13)


def test_netlist_without_clamp_fails():
    with pytest.raises(tech.EvracError, match="^netlist: .*0 finger shapes of clamp sg13_lv_nmos"):
        handcheck.clamp_fingers(NETLIST.replace(" gate ", " n2 "))


def test_leak_corners_of_project():
    corners = handcheck.leak_corners()
    assert corners["typ_1p20V_25C"] == {"row": "leak_rc_typ", "process": "tt", "res": "typ", "temp": 25, "vdd": 1.2}
    assert corners["slow_1p08V_125C"] == {"row": "leak_rc_slow", "process": "ss", "res": "wcs", "temp": 125, "vdd": 1.2}


def test_leak_corners_garbled_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = \n")
    with pytest.raises(tech.EvracError, match="^limits: "):
        handcheck.leak_corners(limits)


def test_leak_corners_missing_limits(tmp_path):
    with pytest.raises(tech.EvracError, match="^limits: .*missing"):
        handcheck.leak_corners(tmp_path / "none.toml")


def test_signoff_leak_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    found = handcheck.signoff_leak(handcheck.leak_corners(), values)
    assert found == {"typ_1p20V_25C": pytest.approx(2.51069), "slow_1p08V_125C": pytest.approx(20.4542)}


def test_signoff_leak_missing_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.replace("leak_rc_slow,", "leak_tap,"))
    with pytest.raises(tech.EvracError, match="^values: .*leak_rc_slow at slow_1p08V_125C"):
        handcheck.signoff_leak(handcheck.leak_corners(), values)


def test_signoff_leak_garbled_value(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.replace("2.51069", "n/a"))
    with pytest.raises(tech.EvracError, match="^values: "):
        handcheck.signoff_leak(handcheck.leak_corners(), values)


def test_signoff_leak_missing_file(tmp_path):
    with pytest.raises(tech.EvracError, match="^values: .*missing"):
        handcheck.signoff_leak(handcheck.leak_corners(), tmp_path / "values.csv")


def test_leak_output_without_figure_fails():
    with pytest.raises(tech.EvracError, match="^ngspice: no 'off_na = number' line \\(exit 0\\)"):
        handcheck.parse_figure("idrain = -8.3e-11\n", "off_na")


# the typical Liberty against the leak bench

@pytest.fixture
def library(tmp_path):
    def write(text=LIBRARY):
        path = tmp_path / "evrac_typ_1p20V_25C.lib"
        path.write_text(text)
        return path
    return write


def test_liberty_leakage_read(library):
    watts, volts = handcheck.liberty_leakage(library(), "ev_clamp_rc_dh")
    assert watts == pytest.approx(2971.88e-12)
    assert volts == 1.2


def test_liberty_against_bench(library):
    figures = handcheck.check_liberty(library(), TYPICAL, BENCH_NA)
    assert figures["liberty_na"] == pytest.approx(2.476567, rel=1e-6)
    assert figures["ratio"] == pytest.approx(1.0, abs=1e-5)


def test_liberty_just_inside_each_end(library):
    current = 2971.88 / 1.2 / 1e3
    for ratio in (LIBERTY_BAND[0] * 1.001, LIBERTY_BAND[1] * 0.999):
        assert handcheck.check_liberty(library(), TYPICAL, current / ratio)["ratio"] == pytest.approx(ratio)


def test_liberty_just_past_each_end(library):
    current = 2971.88 / 1.2 / 1e3
    for ratio in (LIBERTY_BAND[0] * 0.999, LIBERTY_BAND[1] * 1.001):
        with pytest.raises(tech.EvracError, match="^ratio: .* leakage, allowed: 0.95 to 1.05$"):
            handcheck.check_liberty(library(), TYPICAL, current / ratio)


def test_liberty_factor_two_and_unit_caught(library):
    for text in (LIBRARY.replace("2971.88", "5943.76"), LIBRARY.replace("2971.88", "1485.94"), LIBRARY.replace('"1pW"', '"1nW"')):
        with pytest.raises(tech.EvracError, match="^ratio: "):
            handcheck.check_liberty(library(text), TYPICAL, BENCH_NA)


def test_liberty_slow_library_refused(library):
    slow = LIBRARY.replace("nom_voltage : 1.2", "nom_voltage : 1.08").replace("2971.88", "20014.9")
    with pytest.raises(tech.EvracError, match="^liberty: .*nom_voltage 1.08 V, allowed: the leak bench's 1.2 V$"):
        handcheck.check_liberty(library(slow), TYPICAL, BENCH_NA)


def test_liberty_without_clamp_refused(library):
    with pytest.raises(tech.EvracError, match="^liberty: .*cell_leakage_power of ev_clamp_rc_dh"):
        handcheck.check_liberty(library(LIBRARY.replace("ev_clamp_rc_dh", "ev_other")), TYPICAL, BENCH_NA)


def test_liberty_missing_refused(tmp_path):
    with pytest.raises(tech.EvracError, match="^liberty: .*missing, allowed: the output of make lib$"):
        handcheck.liberty_leakage(tmp_path / "none.lib", "ev_clamp_rc_dh")


# the built cell

@pytest.fixture(scope="module")
def clamp_figures(tmp_path_factory):
    return handcheck.clamp(folder=tmp_path_factory.mktemp("clamp"))


@pytest.fixture(scope="module")
def extracted(clamp_figures):
    return (ROOT / "build" / "extracted" / "ev_clamp_rc_dh.spice").read_text()


def test_clamp_resistor(clamp_figures, extracted):
    figures = clamp_figures["resistor"]
    parts, outer = handcheck.resistor_chain(extracted)
    assert figures["ends"] == outer == ["VDD", "rc"]
    assert figures["squares"] == pytest.approx(sum(part["l"] / part["w"] for part in parts), rel=1e-6)
    assert RESISTANCE_BAND[0] <= figures["ratio"] <= RESISTANCE_BAND[1]


def test_clamp_trigger(clamp_figures, extracted):
    figures = clamp_figures["trigger"]
    capacitors = [part for part in handcheck.devices(extracted, "sg13_hv_nmos") if part["nodes"][1] == "rc"]
    assert figures["area_um2"] == pytest.approx(sum(part["w"] * part["l"] for part in capacitors), rel=1e-6)
    assert figures["hand_ns"] >= handcheck.TAU_LEAST_NS
    assert TAU_BAND[0] <= figures["ratio"] <= TAU_BAND[1]


def test_clamp_leakage(clamp_figures):
    figures = clamp_figures["leakage"]
    schematic = handcheck.devices((ROOT / "cells" / "ev_clamp_rc_dh.spice").read_text(), "sg13_lv_nmos")
    clamp = next(part for part in schematic if part["nodes"][1] == "gate" and "VDD" in part["nodes"])
    assert figures["fingers"] == clamp["fingers"]
    assert figures["fingers"] * figures["finger_um"][0] == pytest.approx(clamp["w"])
    assert set(figures["corners"]) == {"typ_1p20V_25C", "slow_1p08V_125C"}
    for corner in figures["corners"].values():
        assert LEAK_BAND[0] <= corner["ratio"] <= LEAK_BAND[1]


def test_clamp_liberty(clamp_figures):
    figures = clamp_figures["liberty"]
    assert figures["corner"] == "typ_1p20V_25C"
    assert figures["path"] == ROOT / "lib" / "evrac_typ_1p20V_25C.lib"
    assert LIBERTY_BAND[0] <= figures["ratio"] <= LIBERTY_BAND[1]


TLU_FIGURES = {
    "ring": {**handcheck.ring_hand(), "simulated_mhz": 10.77, "simulated_vdd_v": 0.41, "simulated_dip_v": 0.79,
             "ratio": 0.996, "dip_ratio": 0.773},
    "point": {"corner": "typ_1p20V_25C", "level": 10.0, "signoff_folder": ROOT / "build" / "signoff",
              "study": {"inom": 0.0, "ilate": 0.0, "vddmax": 2.04, "vddmin": -0.95, "swing": 2.99},
              "signoff": {"inom": 0.0, "ilate": 0.0, "vddmax": 2.04, "vddmin": -0.95, "swing": 2.99},
              "ratios": {"vddmax": 1.0, "swing": 1.0}, "latched": (False, False)},
    "step": {("typ_1p20V_25C", 1): [3, 3], ("typ_1p20V_25C", -1): [-1.5, -1.5]},
}


def test_clamp_report(clamp_figures):
    decap = {"area_um2": 6.916, "cox_ff_um2": 17.53, "hand_ff": 121.2, "simulated_ff": 84.8, "ratio": 0.7}
    text = handcheck.report(decap, clamp_figures, TLU_FIGURES)
    for title in ("Decoupling capacitance", "Trigger resistor", "Trigger time constant", "Off-state leakage", "Liberty leakage",
                  "Transient-latchup ring", "Transient-latchup study against signoff", "Planted feedback fault at a 1 ns step"):
        assert f"\n{title}\n{'-' * len(title)}\n" in text
    assert "generated by evrac/handcheck.py" in text


# transient-latchup ring

def test_ring_hand_figures():
    hand = handcheck.ring_hand(ohms=0, level=-2.0)
    # 1 / (2 pi sqrt(1.3 uH x 166.7 pF)); with no resistance the dip is twice the step over the capacitor ratio
    assert hand["mhz"] == pytest.approx(10.812, rel=1e-3)
    assert hand["dip_v"] == pytest.approx(2 * 3.2 / 6, rel=1e-6)
    assert handcheck.ring_hand(ohms=5, level=-2.0)["dip_v"] < hand["dip_v"]


def waves(path, mhz, start_us=30.0, stop_us=31.0, step_ns=1.0):
    lines = []
    for index in range(int((stop_us - start_us) * 1e3 / step_ns)):
        time = start_us * 1e-6 + index * step_ns * 1e-9
        current = -math.sin(2 * math.pi * mhz * 1e6 * (time - start_us * 1e-6) + 0.3)
        lines.append(f" {time:.8e} 1.2 {time:.8e} 0 {time:.8e} {current:.8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("mhz", [9.0, 11.0])
def test_ring_period_of_a_known_sine(tmp_path, mhz):
    assert handcheck.ring_period(waves(tmp_path / "waves.txt", mhz)) == pytest.approx(1e3 / mhz, rel=1e-3)


def test_ring_period_garbled_or_short_waves_fail(tmp_path):
    with pytest.raises(tech.EvracError, match="waves"):
        handcheck.ring_period(tmp_path / "none.txt")
    (tmp_path / "garbled.txt").write_text(" 3.0e-05 1.2 3.0e-05\n")
    with pytest.raises(tech.EvracError, match="waves"):
        handcheck.ring_period(tmp_path / "garbled.txt")
    with pytest.raises(tech.EvracError, match="crossings"):
        handcheck.ring_period(waves(tmp_path / "short.txt", 10.0, stop_us=30.2))


@pytest.mark.parametrize("simulated, hand", [(0.49, 1.0), (1.0, 0.49), (2.05, 1.0)])
def test_ring_bands_refuse_a_factor_of_two(simulated, hand):
    for band in (handcheck.RING_BAND, handcheck.DIP_BAND):
        with pytest.raises(tech.EvracError, match="ratio"):
            handcheck.compare(simulated, hand, "ring", "MHz", band)


# study against signoff

LOG = """inom                =  -1.449107e-09
ilate               =  -2.304386e-08
vddmax              =  {vddmax:e} at=  3.003143e-05
vddmin              =  -9.477480e-01 at=  3.009143e-05
"""


def point_logs(tmp_path, study_vddmax, signoff_vddmax):
    study = tmp_path / "tlu" / "ev_clamp_rc_dh" / "typ_1p20V_25C" / "r5_p10"
    signoff = tmp_path / "signoff" / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_rc_dh" / "typ_1p20V_25C" / "r5_p10"
    for folder, vddmax in ((study, study_vddmax), (signoff, signoff_vddmax)):
        folder.mkdir(parents=True)
        (folder / "tlu.log").write_text(LOG.format(vddmax=vddmax))
    return tmp_path / "tlu", tmp_path / "signoff"


def test_study_point_matches_signoff(tmp_path):
    study, signoff = point_logs(tmp_path, 2.0428, 2.0430)
    found = handcheck.study_against_signoff("typ_1p20V_25C", study, signoff)
    assert found["ratios"]["vddmax"] == pytest.approx(2.0428 / 2.0430)
    assert found["ratios"]["swing"] == pytest.approx((2.0428 + 0.947748) / (2.0430 + 0.947748))
    assert found["latched"] == (False, False)


@pytest.mark.parametrize("study_vddmax, signoff_vddmax", [(2.0, 2.03), (2.03, 2.0)])
def test_study_point_off_by_more_than_1_percent_fails(tmp_path, study_vddmax, signoff_vddmax):
    study, signoff = point_logs(tmp_path, study_vddmax, signoff_vddmax)
    with pytest.raises(tech.EvracError, match="ratio"):
        handcheck.study_against_signoff("typ_1p20V_25C", study, signoff)


def test_study_point_without_signoff_run_fails(tmp_path):
    study, signoff = point_logs(tmp_path, 2.0, 2.0)
    with pytest.raises(tech.EvracError, match="signoff runs"):
        handcheck.study_against_signoff("slow_1p08V_125C", study, signoff)


# planted fault at two steps

def grid(step, lowest_positive, lowest_negative, corner="typ"):
    results = []
    for level in tlu.GRID_V:
        results.append({"label": tlu.FAULT_LABEL, "corner": corner, "ohms": 5, "step_ns": step, "level": level,
                        "latched": lowest_positive is not None and level >= lowest_positive})
        results.append({"label": tlu.FAULT_LABEL, "corner": corner, "ohms": 5, "step_ns": step, "level": -level,
                        "latched": lowest_negative is not None and level >= -lowest_negative})
    return results


def test_fault_steps_agree():
    found = handcheck.compare_steps(grid(5, 3, -1.5), grid(1, 3, -1.5), {"typ": {}})
    assert found == {("typ", 1): [3, 3], ("typ", -1): [-1.5, -1.5]}


@pytest.mark.parametrize("coarse, fine", [((5, -1.5), (3, -1.5)), ((3, -1.5), (5, -1.5)), ((3, None), (3, -2))])
def test_fault_steps_that_differ_fail(coarse, fine):
    with pytest.raises(tech.EvracError, match="step"):
        handcheck.compare_steps(grid(5, *coarse), grid(1, *fine), {"typ": {}})


def test_fault_steps_missing_runs_fail():
    with pytest.raises(tech.EvracError, match="grid runs"):
        handcheck.compare_steps(grid(5, 3, -1.5)[:-1], grid(1, 3, -1.5), {"typ": {}})
