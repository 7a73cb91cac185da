import math

import pytest

from evrac import tech
from evrac.handcheck import timer
from evrac.handcheck.common import compare
from evrac.handcheck.timer import PEAK_BAND, TIMER_BAND
from evrac.handcheck import common
from evrac.handcheck.trigger import capacitor_finger, resistor_bodies
import test_handcheck_trigger as trigger_cases

CELL = "ev_clamp_rc_dh_x2"


def write_gds(path, shapes):
    return trigger_cases.write_gds(path, shapes, CELL)


# rails on Metal1 at 0, 3.78 and 7.56 um, as the frame draws them
RAILS = [("Metal1", (0.0, -0.22, 20.0, 0.22)), ("Metal1", (0.0, 3.56, 20.0, 4.0)), ("Metal1", (0.0, 7.34, 20.0, 7.78))]


def test_timer_bodies_and_area_of_the_halves(tmp_path):
    # a timer rppd of 20 squares above, the trigger's of 40 below, a 2 by 2 um thick-oxide gate below and one above
    shapes = RAILS + [("PolyRes", (1.0, 5.0, 11.0, 5.5)), ("GatPoly", (0.5, 5.0, 11.5, 5.5)),
                      ("PolyRes", (7.0, 1.0, 27.0, 1.5)), ("GatPoly", (6.5, 1.0, 27.5, 1.5)),
                      ("Activ", (1.0, 0.5, 5.0, 2.5)), ("GatPoly", (2.0, 0.3, 4.0, 2.7)), ("ThickGateOx", (0.5, 0.2, 5.5, 2.8)),
                      ("Activ", (14.0, 5.0, 18.0, 7.0)), ("GatPoly", (15.0, 4.8, 18.0, 7.2)), ("ThickGateOx", (13.5, 4.7, 18.5, 7.3))]
    path = write_gds(tmp_path / "x2.gds", shapes)
    assert resistor_bodies(path, CELL, half="upper") == [{"width": pytest.approx(0.5), "squares": pytest.approx(20.0)}]
    assert resistor_bodies(path, CELL, half="lower") == [{"width": pytest.approx(0.5), "squares": pytest.approx(40.0)}]
    assert len(resistor_bodies(path, CELL)) == 2
    assert common.gate_area(path, CELL, oxide="ThickGateOx", half="lower") == pytest.approx(4.0)
    assert common.gate_area(path, CELL, oxide="ThickGateOx", half="upper") == pytest.approx(6.0)
    assert common.gate_area(path, CELL, oxide="ThickGateOx") == pytest.approx(10.0)


def test_no_timer_in_the_halves_fails(tmp_path):
    path = write_gds(tmp_path / "x2.gds", RAILS + [("PolyRes", (1.0, 1.0, 21.0, 1.5)), ("GatPoly", (0.5, 1.0, 21.5, 1.5))])
    with pytest.raises(tech.EvracError, match="^gds: .* holds no PolyRes over GatPoly in the upper half of ev_clamp_rc_dh_x2"):
        resistor_bodies(path, CELL, half="upper")
    with pytest.raises(tech.EvracError, match="^gds: .* holds no gate inside ThickGateOx in the lower half in ev_clamp_rc_dh_x2"):
        common.gate_area(path, CELL, oxide="ThickGateOx", half="lower")
    with pytest.raises(tech.EvracError, match=r"^half: 'middle', allowed: upper, lower or None$"):
        resistor_bodies(path, CELL, half="middle")


# the integral of the discharge

def test_discharge_time_of_a_constant_capacitance_is_r_c():
    curve = [(round(0.05 * index, 2), 2.0) for index in range(25)]
    # 100 kohm and 2 fF/um2 over 100 um2 is 20 ns, and the fall to 36.8% takes ln(1/0.368) of it
    assert timer.discharge_time(100e3, 100.0, curve) == pytest.approx(20e-9 * math.log(1 / 0.368), rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_discharge_time_follows_a_rising_capacitance_given_in_either_order(order):
    # C = 1 + v fF/um2: the integral of (1 + v) / v from e to 1.2 is ln(1.2 / e) + 1.2 - e
    curve = [(round(0.01 * index, 2), 1.0 + 0.01 * index) for index in range(1, 121)][::order]
    end = 0.368 * 1.2
    exact = (math.log(1.2 / end) + 1.2 - end) * 1e-15 * 100e3 * 100.0
    assert timer.discharge_time(100e3, 100.0, curve) == pytest.approx(exact, rel=1e-3)


def test_discharge_time_of_a_falling_capacitance_differs_from_a_rising_one():
    rising = [(round(0.01 * index, 2), 1.0 + 0.01 * index) for index in range(1, 121)]
    falling = [(bias, 2.2 - value) for bias, value in rising]
    assert timer.discharge_time(100e3, 100.0, falling) < timer.discharge_time(100e3, 100.0, rising)


@pytest.mark.parametrize("curve", [[(0.5, 2.0), (1.2, 2.0)], [(0.0, 2.0), (1.1, 2.0)]])
def test_discharge_time_of_a_curve_short_of_the_swing_fails(curve):
    with pytest.raises(tech.EvracError, match=r"^curve: biases from .* allowed: a curve from 0.442 V or lower to 1.2 V "
                                              r"or higher$"):
        timer.discharge_time(100e3, 100.0, curve)


@pytest.mark.parametrize("ratio, passes", [(0.899, False), (0.9, True), (1.3, True), (1.301, False)])
def test_timer_band_edges(ratio, passes):
    if passes:
        assert compare(ratio * 200.0, 200.0, "timer", "ns", TIMER_BAND) == pytest.approx(ratio)
    else:
        with pytest.raises(tech.EvracError, match="^ratio: .* timer, allowed: 0.9 to 1.3$"):
            compare(ratio * 200.0, 200.0, "timer", "ns", TIMER_BAND)


@pytest.mark.parametrize("ratio, passes", [(0.899, False), (0.9, True), (1.2, True), (1.201, False), (2.0, False), (0.5, False)])
def test_peak_band_edges(ratio, passes):
    if passes:
        assert compare(ratio * 30e-3, 30e-3, "peak current", "A", PEAK_BAND) == pytest.approx(ratio)
    else:
        with pytest.raises(tech.EvracError, match="^ratio: .* peak current, allowed: 0.9 to 1.2$"):
            compare(ratio * 30e-3, 30e-3, "peak current", "A", PEAK_BAND)


# devices of the extracted netlist

@pytest.mark.parametrize("order", [1, -1])
def test_clamp_fingers_either_way_round(order):
    lines = ["X1 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u", "X2 VSS gate VDD VSS sg13_lv_nmos w=2.6u l=0.13u",
             "X3 fbs gate rc VSS sg13_lv_nmos w=1u l=0.13u"][::order]
    assert timer.clamp_fingers("\n".join(lines)) == (pytest.approx(5.2), 2.6, 0.13)


@pytest.mark.parametrize("text", ["X1 fbs gate rc VSS sg13_lv_nmos w=1u l=0.13u\n",
                                  "X1 VDD gate VSS VSS sg13_lv_nmos w=2.6u l=0.13u\nX2 VSS gate VDD VSS sg13_lv_nmos w=2.2u l=0.13u\n"])
def test_clamp_fingers_of_none_or_two_shapes_fail(text):
    with pytest.raises(tech.EvracError, match="^netlist: .* finger shapes of clamp nmos"):
        timer.clamp_fingers(text)


def test_timer_finger():
    text = "X1 VSS arm VSS VSS sg13_hv_nmos w=2u l=4u\nX2 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u\n"
    assert capacitor_finger(text, node="arm") == (2.0, 4.0)
    with pytest.raises(tech.EvracError, match="^netlist: .* 0 finger shapes of sg13_hv_nmos on arm"):
        capacitor_finger("X2 VSS rc VSS VSS sg13_hv_nmos w=2u l=4u\n", node="arm")
