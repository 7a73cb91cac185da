import pytest

from evrac import tech
from evrac.handcheck import decap
from evrac.handcheck.decap import CAPACITANCE_BAND

RATIO_LOW, RATIO_HIGH = CAPACITANCE_BAND


# oxide capacitance

def test_oxide_capacitance_of_kit_pmos():
    assert decap.oxide_capacitance() == pytest.approx(8.8541878128e-12 * 3.9 / 1.9704e-9 * 1e3, rel=1e-6)


def test_oxide_capacitance_garbled_model():
    with pytest.raises(tech.EvracError, match="^model: "):
        decap.oxide_capacitance_from("+ toxo = 'abc*sg13g2_lv_pmos_toxo'", "sg13g2_lv_pmos")


def test_oxide_capacitance_missing_device():
    text = "+ toxo = '2.2404e-09*sg13g2_lv_nmos_toxo' epsroxo = 3.9"
    with pytest.raises(tech.EvracError):
        decap.oxide_capacitance_from(text, "sg13g2_lv_pmos")


# the built cell

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: "):
        decap.simulate(tmp_path / "none.spice", "ev_decap_dh", folder=tmp_path)


def test_decap_against_oxide_capacitance(extracted, tmp_path):
    extracted("ev_decap_dh")
    figures = decap.run(tmp_path)
    assert RATIO_LOW <= figures["ratio"] <= RATIO_HIGH
    assert figures["area_um2"] == pytest.approx(2 * 2.26 * 1.53, rel=1e-3)
