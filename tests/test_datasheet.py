import json

import pytest

from evrac import datasheet
from evrac.tech import EvracError


def write_run(root, bench, corner, text, post=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_figures_from_deck_and_post_step(tmp_path):
    write_run(tmp_path, "leak", "typ_1p20V_25C_vdd_1.2", "ev_clamp_rc_dh_na   =  2.47657e+00\n",
              post="io_clamp_na         =  1.66110e-02\n")
    assert datasheet.figure("leak", "ev_clamp_rc_dh_na", "typ_1p20V_25C", tmp_path) == pytest.approx(2.47657)
    assert datasheet.figure("leak", "io_clamp_na", "typ_1p20V_25C", tmp_path) == pytest.approx(0.016611)


def test_measure_with_its_time_is_read(tmp_path):
    write_run(tmp_path, "pulse", "typ_1p20V_25C", "ev_clamp_rc_dh_ion_ma=  1.471967e+01 at=  2.4e-08\n")
    assert datasheet.figure("pulse", "ev_clamp_rc_dh_ion_ma", "typ_1p20V_25C", tmp_path) == pytest.approx(14.71967)


def test_corners_are_not_mixed(tmp_path):
    write_run(tmp_path, "edge", "typ_1p20V_25C", "ev_clamp_rc_dh_hold_ns = 98.2\n")
    write_run(tmp_path, "edge", "slow_1p08V_125C", "ev_clamp_rc_dh_hold_ns = 139.2\n")
    assert datasheet.figure("edge", "ev_clamp_rc_dh_hold_ns", "slow_1p08V_125C", tmp_path) == pytest.approx(139.2)
    assert datasheet.figure("edge", "ev_clamp_rc_dh_hold_ns", "typ_1p20V_25C", tmp_path) == pytest.approx(98.2)


def test_figures_of_a_command_bench(tmp_path):
    folder = tmp_path / "spec" / "tlu" / "typ_1p20V_25C_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ev_clamp_rc_dh_latched = 0\nev_clamp_rc_dh_pos_v = 10000\n")
    assert datasheet.figure("tlu", "ev_clamp_rc_dh_pos_v", "typ_1p20V_25C", tmp_path) == 10000


def test_missing_run_fails(tmp_path):
    with pytest.raises(EvracError, match="^runs: 0 folders"):
        datasheet.figure("pulse", "ev_clamp_rc_dh_ion_ma", "typ_1p20V_25C", tmp_path)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "pulse", "typ_1p20V_25C", "Error: no such vector i(vsense_rc)\n")
    with pytest.raises(EvracError, match="printed no ev_clamp_rc_dh_ion_ma"):
        datasheet.figure("pulse", "ev_clamp_rc_dh_ion_ma", "typ_1p20V_25C", tmp_path)


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "ramp" / "typ_1p20V_25C_vdd_1.2").mkdir(parents=True)
    with pytest.raises(EvracError, match="run.log is missing"):
        datasheet.figure("ramp", "ev_clamp_rc_dh_ipk_ua", "typ_1p20V_25C", tmp_path)


def test_report_of_the_run(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "open"}))
    run = datasheet.signoff_run(tmp_path)
    assert (run["version"], run["verdict"]) == ("1.6c", "open")


@pytest.mark.parametrize("text", ["{not json", json.dumps({"verdict": "open"})])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(EvracError, match="^report: "):
        datasheet.signoff_run(tmp_path)


def test_macro_size_of_the_named_cell(tmp_path):
    lef = tmp_path / "lib.lef"
    lef.write_text("MACRO ev_tap_dh\n  SIZE 1.92 BY 7.56 ;\nEND ev_tap_dh\nMACRO ev_clamp_rc_dh\n  SIZE 86.4 BY 7.56 ;\n")
    assert datasheet.macro_size(lef) == (86.4, 7.56)


def test_macro_missing_fails(tmp_path):
    lef = tmp_path / "lib.lef"
    lef.write_text("MACRO ev_tap_dh\n  SIZE 1.92 BY 7.56 ;\nEND ev_tap_dh\n")
    with pytest.raises(EvracError, match="^lef: "):
        datasheet.macro_size(lef)


def test_schematic_devices_in_order(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt ev_clamp_rc_dh VDD VSS\nXR1 VDD rc VSS rppd w=0.5u l=304u\n"
                     "XMclamp VDD gate VSS VSS sg13_lv_nmos w=62.4u l=0.13u ng=24 m=1\n.ends\n")
    assert datasheet.schematic_devices(spice) == [("XR1", "rppd", "w 0.5 um, l 304 um"),
                                                  ("XMclamp", "sg13_lv_nmos", "w 62.4 um, l 0.13 um, 24 fingers")]


def test_schematic_without_devices_fails(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt ev_clamp_rc_dh VDD VSS\n.ends\n")
    with pytest.raises(EvracError, match="^schematic: "):
        datasheet.schematic_devices(spice)


def test_limits_of_the_locked_rows():
    assert datasheet.limits("leak.ev_clamp_rc_dh_na") == "at most 5 (typ), at most 50 (slow)"
    assert datasheet.limits("pulse.ev_clamp_rc_dh_ion_ma") == "at least 10"
    assert datasheet.limits("pulse.ev_clamp_rc_dh_hold_ns") == "none"


def test_limits_missing_file_fails(tmp_path):
    with pytest.raises(EvracError, match="^limits: "):
        datasheet.limits("leak.ev_clamp_rc_dh_na", tmp_path / "none.toml")


def test_limits_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nfigure = "leak.ev_clamp_rc_dh_na"\nmax = \n')
    with pytest.raises(EvracError, match="^limits: "):
        datasheet.limits("leak.ev_clamp_rc_dh_na", path)
