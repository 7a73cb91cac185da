import pytest

from evrac.datasheet import figures as datasheet_figures
from evrac.datasheet.figures import Refusal
from evrac.tech import EvracError
from datasheet_cases import SLOW, TYP, write_run


# figures of signoff's runs


def test_figures_from_deck_and_post_step(tmp_path):
    write_run(tmp_path, "leak", "typ_1p20V_25C_vdd_1.2", "ev_clamp_rc_dh_na   =  2.47657e+00\n",
              post="io_clamp_na         =  1.66110e-02\n")
    assert datasheet_figures.figure("leak", "ev_clamp_rc_dh_na", TYP, tmp_path) == pytest.approx(2.47657)
    assert datasheet_figures.figure("leak", "io_clamp_na", TYP, tmp_path) == pytest.approx(0.016611)


def test_measure_with_its_time_is_read(tmp_path):
    write_run(tmp_path, "pulse", TYP, "ev_clamp_rc_dh_ion_a=  1.475400e-02 at=  2.001035e-05\n")
    assert datasheet_figures.figure("pulse", "ev_clamp_rc_dh_ion_a", TYP, tmp_path) == pytest.approx(0.014754)


def test_corners_are_not_mixed(tmp_path):
    write_run(tmp_path, "edge", TYP, "ev_clamp_rc_dh_hold_ns = 98.2\n")
    write_run(tmp_path, "edge", SLOW, "ev_clamp_rc_dh_hold_ns = 139.2\n")
    assert datasheet_figures.figure("edge", "ev_clamp_rc_dh_hold_ns", SLOW, tmp_path) == pytest.approx(139.2)
    assert datasheet_figures.figure("edge", "ev_clamp_rc_dh_hold_ns", TYP, tmp_path) == pytest.approx(98.2)


def test_cells_are_not_mixed(tmp_path):
    write_run(tmp_path, "pulse", TYP, "ev_clamp_rc_dh_x2_ion_ma = 18.44\nev_clamp_rc_dh_ion_ma = 14.75\n")
    assert datasheet_figures.cell_figure("pulse", "ev_clamp_rc_dh", "ion_ma", TYP, tmp_path) == pytest.approx(14.75)
    assert datasheet_figures.cell_figure("pulse", "ev_clamp_rc_dh_x2", "ion_ma", TYP, tmp_path) == pytest.approx(18.44)


def test_crossings_from_the_post_log(tmp_path):
    write_run(tmp_path, "pulse", TYP, "ev_clamp_fb_dh_ion_ma = 26.26\nngspice-45 done\n",
              post="ev_clamp_fb_dh_crossings = 1\nev_clamp_rc_dh_crossings = 2\n")
    assert datasheet_figures.cell_figure("pulse", "ev_clamp_fb_dh", "crossings", TYP, tmp_path) == 1
    assert datasheet_figures.cell_figure("pulse", "ev_clamp_rc_dh", "crossings", TYP, tmp_path) == 2


def test_figures_of_a_command_bench(tmp_path):
    folder = tmp_path / "spec" / "tlu" / "typ_1p20V_25C_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ev_clamp_rc_dh_latched = 0\nev_clamp_rc_dh_pos_v = 10000\n")
    assert datasheet_figures.figure("tlu", "ev_clamp_rc_dh_pos_v", TYP, tmp_path) == 10000


def test_guard_gives_the_reason(tmp_path):
    write_run(tmp_path, "pulse", SLOW, "ev_clamp_fb_dh_before_a=  3.215000e-06 at=  1.950000e-05\n"
                                       "ev_clamp_fb_dh draws over 1 uA before the edge: no figure\n"
                                       "ev_clamp_rc_dh_ion_ma = 17.71\n")
    for suffix in ("ion_ma", "hold_ns", "vpk_v", "crossings"):
        refused = datasheet_figures.cell_figure("pulse", "ev_clamp_fb_dh", suffix, SLOW, tmp_path)
        assert isinstance(refused, Refusal)
        assert str(refused) == "1 uA guard"
        assert "drew 3.22 uA in the 5 us before the edge of the pulse bench" in refused.sentence
    assert datasheet_figures.cell_figure("pulse", "ev_clamp_rc_dh", "ion_ma", SLOW, tmp_path) == pytest.approx(17.71)


@pytest.mark.parametrize("reason, words", [
    ("inom: 2.1 uA, allowed: up to 1 uA in either sense", "drew over 1 uA before the switch closed"),
    ("iswing: 9.93 mA from 49 to 50 us, allowed: up to 1 mA", "still rang when the current was read"),
    ("settling: the halves' means differ by 1.2 mA, allowed: up to 1 mA", "were still settling when the current was read")])
def test_tlu_guard_gives_the_reason(tmp_path, reason, words):
    folder = tmp_path / "spec" / "tlu" / "slow_1p08V_125C_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"ev_clamp_fb_dh: 3 runs refused, first at +1.5 V ({reason}), so no figure is printed\n")
    refused = datasheet_figures.cell_figure("tlu", "ev_clamp_fb_dh", "latched", SLOW, tmp_path)
    assert isinstance(refused, Refusal)
    assert f"3 transient-latchup runs of ev_clamp_fb_dh {words}, so the bench" in refused.sentence


def test_missing_run_fails(tmp_path):
    with pytest.raises(EvracError, match="^runs: 0 folders"):
        datasheet_figures.figure("pulse", "ev_clamp_rc_dh_ion_ma", TYP, tmp_path)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "pulse", TYP, "Error: no such vector i(vsense_rc)\n")
    with pytest.raises(EvracError, match="printed no ev_clamp_rc_dh_ion_ma"):
        datasheet_figures.figure("pulse", "ev_clamp_rc_dh_ion_ma", TYP, tmp_path)


def test_missing_figure_quotes_the_error_of_its_log(tmp_path):
    folder = tmp_path / "spec" / "tlu" / "slow_1p08V_125C_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("error: r5_p1000/tlu.log: no 'inom = number' line, allowed: a finished tlu run\n")
    with pytest.raises(EvracError, match="printed no ev_clamp_rc_dh_latched \\(its log says 'error: r5_p1000/tlu.log: no"):
        datasheet_figures.cell_figure("tlu", "ev_clamp_rc_dh", "latched", SLOW, tmp_path)


def test_missing_figure_without_a_reason_fails(tmp_path):
    write_run(tmp_path, "edge", TYP, "ev_clamp_rc_dh_ion_ma = 15.49\n")
    with pytest.raises(EvracError, match="^runs: bench edge at typ_1p20V_25C printed no ev_clamp_fb_dh_ion_ma"):
        datasheet_figures.cell_figure("edge", "ev_clamp_fb_dh", "ion_ma", TYP, tmp_path)


def test_missing_crossings_fail(tmp_path):
    write_run(tmp_path, "pulse", TYP, "ev_clamp_rc_dh_ion_ma = 14.75\n",
              post="error: ev_clamp_rc_dh.current: line 3 is not two numbers, allowed: lines of time and current\n")
    with pytest.raises(EvracError, match="printed no ev_clamp_rc_dh_crossings"):
        datasheet_figures.cell_figure("pulse", "ev_clamp_rc_dh", "crossings", TYP, tmp_path)


@pytest.mark.parametrize("garbled", ["1.4.7", "nan", "14,75"])
def test_garbled_figure_fails(tmp_path, garbled):
    write_run(tmp_path, "pulse", TYP, f"ev_clamp_rc_dh_ion_ma = {garbled}\n")
    with pytest.raises(EvracError, match=f"printed ev_clamp_rc_dh_ion_ma as '{garbled}', allowed: a number"):
        datasheet_figures.cell_figure("pulse", "ev_clamp_rc_dh", "ion_ma", TYP, tmp_path)


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "ramp" / "typ_1p20V_25C_vdd_1.2").mkdir(parents=True)
    with pytest.raises(EvracError, match="run.log is missing"):
        datasheet_figures.figure("ramp", "ev_clamp_rc_dh_ipk_ua", TYP, tmp_path)


@pytest.mark.parametrize("head, source", [("* ev_clamp_fb_dh, extracted by Magic", "extracted"), ("* ev_clamp_fb_dh", "schematic")])
def test_netlist_source(tmp_path, head, source):
    (tmp_path / "cells.spice").write_text(f"* The cells of bench pulse\n* ev_clamp_rc_dh\n.subckt ev_clamp_rc_dh VDD VSS\n.ends\n"
                                          f"{head}\n.subckt ev_clamp_fb_dh VDD VSS\n.ends\n")
    assert datasheet_figures.netlist_source(tmp_path, "ev_clamp_fb_dh") == source


def test_netlist_source_of_a_missing_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench pulse\n* ev_clamp_rc_dh\n")
    with pytest.raises(EvracError, match="^runs: .* names no ev_clamp_rc_dh_x2"):
        datasheet_figures.netlist_source(tmp_path, "ev_clamp_rc_dh_x2")


# sizes, schematics and limits


def test_schematic_devices_in_order(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt ev_clamp_fb_dh VDD VSS\nXR1 VDD rc VSS rppd w=0.5u l=304u\n"
                     "XMfp rc gate VDD VDD sg13_hv_pmos w=0.3u l=15u ng=1 m=1\n"
                     "XMclamp VDD gate VSS VSS sg13_lv_nmos w=62.4u l=0.13u ng=24 m=1\n.ends\n")
    assert datasheet_figures.schematic_devices(spice) == [("XR1", "rppd", "w 0.5 um, l 304 um"),
                                                  ("XMfp", "sg13_hv_pmos", "w 0.3 um, l 15 um"),
                                                  ("XMclamp", "sg13_lv_nmos", "w 62.4 um, l 0.13 um, 24 fingers")]


def test_schematic_without_devices_fails(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt ev_clamp_rc_dh VDD VSS\n.ends\n")
    with pytest.raises(EvracError, match="^schematic: "):
        datasheet_figures.schematic_devices(spice)


def test_limits_of_the_locked_rows():
    assert datasheet_figures.limits("leak.ev_clamp_rc_dh_na") == "at most 5 (typ), at most 50 (slow)"
    assert datasheet_figures.limits("pulse.ev_clamp_rc_dh_ion_ma") == "at least 10"
    assert datasheet_figures.limits("pulse.ev_clamp_rc_dh_x2_ion_ma") == "at least 20"
    assert datasheet_figures.limits("pulse.ev_clamp_rc_dh_hold_ns") == "none"


def test_limits_missing_file_fails(tmp_path):
    with pytest.raises(EvracError, match="^limits: "):
        datasheet_figures.limits("leak.ev_clamp_rc_dh_na", tmp_path / "none.toml")


def test_limits_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nfigure = "leak.ev_clamp_rc_dh_na"\nmax = \n')
    with pytest.raises(EvracError, match="^limits: "):
        datasheet_figures.limits("leak.ev_clamp_rc_dh_na", path)


def test_limit_rows_of_the_clamps_and_the_pad(tmp_path):
    locked, project = tmp_path / "locked.toml", tmp_path / "project.toml"
    locked.write_text('[[spec]]\nname = "pulse_rc_x2"\nfigure = "pulse.ev_clamp_rc_dh_x2_ion_ma"\nmin = 20\n'
                      '[[spec]]\nname = "leak_ggn_typ"\nfigure = "leak.ev_clamp_ggn_dh_na"\nmax = 5\n')
    project.write_text('[[spec]]\nname = "io_clamp_typ"\nfigure = "leak.io_clamp_na"\nstretch = true\ncorners = ["typ_1p20V_25C"]\n'
                       '[[spec]]\nname = "leak_tap"\nfigure = "leak.ev_tap_dh_na"\nmax = 0.1\n')
    assert datasheet_figures.limit_rows(locked=locked, project=project) == [
        ("pulse_rc_x2", "pulse.ev_clamp_rc_dh_x2_ion_ma", "at least 20", "locked"),
        ("io_clamp_typ", "leak.io_clamp_na", "recorded only (typ)", "project")]


def test_limit_rows_without_a_figure_fail(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "pulse_rc_x2"\nmin = 20\n')
    with pytest.raises(EvracError, match="^limits: "):
        datasheet_figures.limit_rows(locked=locked, project=locked)


def test_x2_target_of_the_locked_rows(tmp_path):
    assert datasheet_figures.x2_target() == 20
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "pulse_rc"\nfigure = "pulse.ev_clamp_rc_dh_ion_ma"\nmin = 10\n')
    with pytest.raises(EvracError, match="^limits: .* no min on pulse.ev_clamp_rc_dh_x2_ion_ma"):
        datasheet_figures.x2_target(path)
