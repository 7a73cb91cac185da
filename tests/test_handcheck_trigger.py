import math
from pathlib import Path

import klayout.db as db
import pytest

from evrac import draw, spice, tech
from evrac.handcheck import common, trigger
from evrac.handcheck.common import compare
from evrac.handcheck.trigger import RESISTANCE_BAND, TAU_BAND

ROOT = Path(__file__).resolve().parent.parent
NETLIST = (ROOT / "tests" / "cases" / "handcheck" / "ev_clamp_rc_dh.spice").read_text()

# simulated and hand figures of the first run on the built cell
SIMULATED_NS, HAND_NS = 32.70, 27.11


def write_gds(path, shapes, cell="ev_clamp_rc_dh"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(cell)
    for name, box in shapes:
        draw.rect(top, name, *box)
    layout.write(str(path))
    return path


# trigger resistor

def test_head_resistance_of_kit():
    assert trigger.head_resistance() == pytest.approx(35e-6)


def test_head_resistance_garbled_model():
    with pytest.raises(tech.EvracError, match="^model: .*rzspec"):
        trigger.head_resistance_from(".subckt rppd 1 2 bn\n.param w=0.5e-6 rz=abc\n.ends rppd\n")


def test_head_resistance_out_of_range():
    with pytest.raises(tech.EvracError, match="^model: rzspec of rppd is 35 ohm m, allowed: 1e-6 to 1e-3$"):
        trigger.head_resistance_from(".subckt rppd 1 2 bn\n+rzspec=35\n.ends rppd\n")


def test_hand_resistance_of_one_body():
    assert trigger.hand_resistance([{"width": 0.5, "squares": 20.0}]) == pytest.approx(260 * 20 + 2 * 70)


def test_resistor_bodies_from_gds(tmp_path):
    gds = write_gds(tmp_path / "bodies.gds", [
        ("GatPoly", (0, 0, 11, 0.5)), ("PolyRes", (0.5, 0, 10.5, 0.5)),
        ("GatPoly", (20, 0, 21, 9)), ("PolyRes", (20, 1, 21, 7)),
    ])
    bodies = sorted(trigger.resistor_bodies(gds, "ev_clamp_rc_dh"), key=lambda body: body["width"])
    assert [body["width"] for body in bodies] == pytest.approx([0.5, 1.0])
    assert [body["squares"] for body in bodies] == pytest.approx([20.0, 6.0])


def test_gds_without_rppd_fails(tmp_path):
    gds = write_gds(tmp_path / "plain.gds", [("GatPoly", (0, 0, 11, 0.5)), ("Activ", (0, 0, 2, 2))])
    with pytest.raises(tech.EvracError, match="^gds: .*PolyRes over GatPoly"):
        trigger.resistor_bodies(gds, "ev_clamp_rc_dh")


def test_resistor_missing_gds_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^gds: .*missing"):
        trigger.resistor_bodies(tmp_path / "none.gds", "ev_clamp_rc_dh")


def test_resistor_chain_ends():
    parts, outer = trigger.resistor_chain(NETLIST)
    assert outer == ["VDD", "rc"]
    assert sum(part["l"] / part["w"] for part in parts) == pytest.approx(608)


def test_netlist_without_rppd_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if " rppd " not in line)
    with pytest.raises(tech.EvracError, match="^netlist: .*no rppd device"):
        trigger.resistor_chain(text)


def test_rppd_fork_fails():
    text = NETLIST.replace("X31 net_8_23_0_55 rc", "X31 net_8_23_1_91 rc")
    with pytest.raises(tech.EvracError, match="^netlist: .*allowed: one chain with 2 ends"):
        trigger.resistor_chain(text)


def test_resistance_output_without_figure_fails():
    with pytest.raises(tech.EvracError, match="^ngspice: no 'resistance_ohm = number'"):
        spice.parse_figure("itest = -6.456451e-07\nresistance_ohm      =   failed\n", "resistance_ohm")


# trigger time constant

def test_tau_at_target_passes():
    assert trigger.check_tau(25.0) == 25.0


def test_tau_below_target_fails():
    with pytest.raises(tech.EvracError, match="^tau: hand figure 24.99 ns, allowed: 25 ns or more$"):
        trigger.check_tau(24.99)


def test_tau_read_on_wrong_edge_fails():
    early = SIMULATED_NS * -math.log(1 - 0.368)
    with pytest.raises(tech.EvracError, match="^ratio: "):
        compare(early, HAND_NS, "time constant", "ns", TAU_BAND)


def test_capacitor_finger():
    assert trigger.capacitor_finger(NETLIST) == (2.0, 4.0)


def test_netlist_without_capacitor_fails():
    text = NETLIST.replace("sg13_hv_nmos", "sg13_lv_nmos")
    with pytest.raises(tech.EvracError, match="^netlist: .*0 finger shapes of sg13_hv_nmos on rc"):
        trigger.capacitor_finger(text)


def test_thick_oxide_gate_area(tmp_path):
    gds = write_gds(tmp_path / "cap.gds", [
        ("Activ", (0, 0, 4, 2)), ("GatPoly", (1, -0.5, 3, 2.5)), ("ThickGateOx", (-1, -1, 5, 3)),
        ("Activ", (10, 0, 14, 2)), ("GatPoly", (11, -0.5, 12, 2.5)),
    ])
    assert common.gate_area(gds, "ev_clamp_rc_dh", oxide="ThickGateOx") == pytest.approx(4.0)


def test_gds_without_thick_oxide_fails(tmp_path):
    gds = write_gds(tmp_path / "thin.gds", [("Activ", (0, 0, 4, 2)), ("GatPoly", (1, -0.5, 3, 2.5))])
    with pytest.raises(tech.EvracError, match="^gds: .*no gate inside ThickGateOx"):
        common.gate_area(gds, "ev_clamp_rc_dh", oxide="ThickGateOx")


def test_trigger_missing_netlist_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: "):
        trigger.simulate_trigger(tmp_path / "none.spice", 27.0, tmp_path)


def test_trigger_output_without_figure_fails():
    output = "crossing            =   failed\ntau_ns              =   failed\n"
    with pytest.raises(tech.EvracError, match="^ngspice: no 'tau_ns = number'"):
        spice.parse_figure(output, "tau_ns")


# the built cell

@pytest.fixture(scope="module")
def netlist(extracted):
    return extracted("ev_clamp_rc_dh").read_text()


def test_clamp_resistor(trigger_figures, netlist):
    figures = trigger_figures["resistor"]
    parts, outer = trigger.resistor_chain(netlist)
    assert figures["ends"] == outer == ["VDD", "rc"]
    assert figures["squares"] == pytest.approx(sum(part["l"] / part["w"] for part in parts), rel=1e-6)
    assert RESISTANCE_BAND[0] <= figures["ratio"] <= RESISTANCE_BAND[1]


def test_clamp_trigger(trigger_figures, netlist):
    figures = trigger_figures["trigger"]
    capacitors = [part for part in spice.devices(netlist, "sg13_hv_nmos") if part["nodes"][1] == "rc"]
    assert figures["area_um2"] == pytest.approx(sum(part["w"] * part["l"] for part in capacitors), rel=1e-6)
    assert figures["hand_ns"] >= trigger.TAU_LEAST_NS
    assert TAU_BAND[0] <= figures["ratio"] <= TAU_BAND[1]
