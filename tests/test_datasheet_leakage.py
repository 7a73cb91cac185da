from pathlib import Path

import pytest

from evrac import characterise, tech
from evrac.datasheet import leakage

ROOT = Path(__file__).resolve().parent.parent
CORNER = characterise.LEAKAGE_WORST["fast_1p32V_125C"]


def liberty(folder, pairs):
    cells = {cell: {"area": 10.0, "leakage": pw} for cell, pw in pairs.items()}
    path = folder / "evrac_fast_1p32V_125C.lib"
    path.write_text(characterise.library_text("fast_1p32V_125C", CORNER, cells))
    return folder


def study(values):
    return {"corner": "fast_1p32V_125C", "setting": CORNER, "values": {(cell, 1.32): na for cell, na in values.items()}}


def test_liberty_leakage_reads_every_cell(tmp_path):
    liberty(tmp_path, {"ev_clamp_rc_dh": 889754.0, "ev_decap_dh": 4.5})
    assert leakage.liberty_leakage(tmp_path / "evrac_fast_1p32V_125C.lib") == {"ev_clamp_rc_dh": 889754.0, "ev_decap_dh": 4.5}


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0102, False), (0.9901, True), (0.9899, False)])
def test_liberty_match_just_inside_and_past_one_percent_either_way(tmp_path, scale, passes):
    # the fraction is of the Liberty's own figure
    # 674.056 nA at 1.32 V is 889.754 nW, 889754 pW
    liberty(tmp_path, {"ev_clamp_rc_dh": 889754 * scale})
    found = study({"ev_clamp_rc_dh": 674.056})
    if passes:
        assert leakage.matches(found, ["ev_clamp_rc_dh"], tmp_path)
    else:
        with pytest.raises(tech.EvracError, match=r"^liberty: ev_clamp_rc_dh leaks 889754 pW here and .* allowed: within 1%"):
            leakage.matches(found, ["ev_clamp_rc_dh"], tmp_path)


def test_cell_missing_from_the_liberty_fails(tmp_path):
    liberty(tmp_path, {"ev_decap_dh": 4.5})
    with pytest.raises(tech.EvracError, match=r"^liberty: evrac_fast_1p32V_125C.lib has no ev_clamp_rc_dh"):
        leakage.matches(study({"ev_clamp_rc_dh": 1.0}), ["ev_clamp_rc_dh"], tmp_path)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^liberty: .* is missing, allowed: the output of make lib$"):
        leakage.liberty_leakage(tmp_path / "none.lib")
    (tmp_path / "garbled.lib").write_text("library (x) {\n  cell (ev_tap_dh) {\n")
    with pytest.raises(tech.EvracError, match=r"^liberty: .* holds no cell_leakage_power"):
        leakage.liberty_leakage(tmp_path / "garbled.lib")


def test_pad_deck_holds_the_corner_and_its_diodes():
    deck = leakage.pad_deck(dict(CORNER, vdd=1.2), 1.2)
    assert "cornerMOShv.lib mos_ff" in deck and "cornerDIO.lib dio_ff" in deck and "cornerRES.lib res_bcs" in deck
    assert "\n.temp 125\n" in deck and "\n.param vdd=1.2\n" in deck and "sg13g2_IOPadVdd" in deck
    assert "dio_tt" in leakage.pad_deck(dict(CORNER, process="tt"), 1.2)


def test_leakage_worst_run(tmp_path):
    # on the schematic, since the tests run before signoff extract
    found = leakage.worst(["ev_decap_dh"], tmp_path / "runs", netlists=ROOT / "cells", workers=2)
    assert set(found["values"]) == {(cell, volts) for cell in ("ev_decap_dh", leakage.KIT_DECAP, "sg13g2_IOPadVdd")
                                    for volts in leakage.VOLTS}
    # more leakage at the higher supply, and the kit's pad clamp above the decaps
    for cell in ("ev_decap_dh", leakage.KIT_DECAP, "sg13g2_IOPadVdd"):
        assert found["values"][cell, 1.32] > found["values"][cell, 1.2] > 0
