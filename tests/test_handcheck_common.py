import pytest

from evrac import tech
from evrac.handcheck import common
from evrac.handcheck.decap import CAPACITANCE_BAND
from evrac.handcheck.leakage import LEAK_BAND
from evrac.handcheck.trigger import RESISTANCE_BAND, TAU_BAND

RATIO_LOW, RATIO_HIGH = CAPACITANCE_BAND

CHECKS = {
    "resistor": ("resistance", "ohm", RESISTANCE_BAND, 154884.0, 158640.0),
    "trigger": ("time constant", "ns", TAU_BAND, 32.70, 27.11),
    "leakage tt": ("leakage", "nA", LEAK_BAND, 2.511, 1.993),
    "leakage ss": ("leakage", "nA", LEAK_BAND, 20.454, 16.460),
}


def capacitance(simulated, hand):
    return common.compare(simulated, hand, "capacitance", "fF", CAPACITANCE_BAND)


# ratio of simulated to hand

def test_ratio_inside_band():
    assert capacitance(80.0, 100.0) == pytest.approx(0.8)


def test_ratio_just_below_band():
    with pytest.raises(tech.EvracError, match="^ratio: .*allowed"):
        capacitance(RATIO_LOW * 100.0 - 0.01, 100.0)


def test_ratio_just_above_band():
    with pytest.raises(tech.EvracError, match="^ratio: "):
        capacitance(RATIO_HIGH * 100.0 + 0.01, 100.0)


def test_factor_two_either_way_is_caught():
    for simulated in (0.7 * 121.0 * 2, 0.7 * 121.0 / 2):
        with pytest.raises(tech.EvracError):
            capacitance(simulated, 121.0)


def test_values_swapped_are_caught():
    with pytest.raises(tech.EvracError):
        capacitance(121.2, 84.8)


def test_zero_capacitance_refused():
    with pytest.raises(tech.EvracError, match="^capacitance: "):
        capacitance(0.0, 100.0)


# bands of the clamp's checks

@pytest.mark.parametrize("check", CHECKS)
def test_first_run_inside_band(check):
    quantity, unit, band, simulated, hand = CHECKS[check]
    assert common.compare(simulated, hand, quantity, unit, band) == pytest.approx(simulated / hand)


@pytest.mark.parametrize("check", CHECKS)
def test_just_inside_each_limit(check):
    quantity, unit, band, _, hand = CHECKS[check]
    for ratio in (band[0] * 1.001, band[1] * 0.999):
        assert common.compare(ratio * hand, hand, quantity, unit, band) == pytest.approx(ratio)


@pytest.mark.parametrize("check", CHECKS)
def test_just_past_each_limit(check):
    quantity, unit, band, _, hand = CHECKS[check]
    for ratio in (band[0] * 0.999, band[1] * 1.001):
        with pytest.raises(tech.EvracError, match=f"^ratio: .* {quantity}, allowed: {band[0]} to {band[1]}$"):
            common.compare(ratio * hand, hand, quantity, unit, band)


@pytest.mark.parametrize("check", CHECKS)
def test_factor_two_each_way(check):
    quantity, unit, band, simulated, hand = CHECKS[check]
    for wrong in ((2 * simulated, hand), (simulated / 2, hand), (simulated, 2 * hand), (simulated, hand / 2)):
        with pytest.raises(tech.EvracError, match="^ratio: "):
            common.compare(*wrong, quantity, unit, band)


@pytest.mark.parametrize("check", CHECKS)
def test_values_swapped(check):
    quantity, unit, band, simulated, hand = CHECKS[check]
    common.compare(simulated, hand, quantity, unit, band)
    with pytest.raises(tech.EvracError, match="^ratio: "):
        common.compare(hand, simulated, quantity, unit, band)


@pytest.mark.parametrize("check", CHECKS)
def test_figure_of_zero_refused(check):
    quantity, unit, band, simulated, _ = CHECKS[check]
    with pytest.raises(tech.EvracError, match=f"^{quantity}: .*allowed: both above 0$"):
        common.compare(simulated, 0.0, quantity, unit, band)


# drawn gate area

def test_missing_gds_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^gds: "):
        common.gate_area(tmp_path / "none.gds", "ev_decap_dh")


def test_garbled_gds_fails(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"\x00\x01not a gds file" * 10)
    with pytest.raises(tech.EvracError):
        common.gate_area(junk, "ev_decap_dh")
