import pytest

from evrac import handcheck, tech
from evrac.handcheck import RATIO_HIGH, RATIO_LOW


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
        handcheck.parse_capacitance("isense = -5.3e-07\n", 0)


def test_ngspice_failed_run_fails():
    with pytest.raises(tech.EvracError):
        handcheck.parse_capacitance("cap_ff = 84.8\n", 1)


def test_ngspice_output_parsed():
    assert handcheck.parse_capacitance("cap_ff              =  8.48350e+01\n") == pytest.approx(84.835)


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
