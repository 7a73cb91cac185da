import json
import tomllib
from pathlib import Path

import pytest

from evrac import datasheet
from evrac.datasheet import Refusal
from evrac.tech import EvracError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
EDGE = 20e-6


def write_run(root, bench, corner, text, post=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def waves(points, cell="ev_clamp_rc_dh"):
    """Rows of time, VDD, current and gate, with rc at 1 V."""
    return {"time": [point[0] for point in points], "vdd": [point[1] for point in points],
            "current": [point[2] for point in points], "gate": [point[3] for point in points], "rc": [1.0] * len(points)}


# figures of signoff's runs

def test_figures_from_deck_and_post_step(tmp_path):
    write_run(tmp_path, "leak", "typ_1p20V_25C_vdd_1.2", "ev_clamp_rc_dh_na   =  2.47657e+00\n",
              post="io_clamp_na         =  1.66110e-02\n")
    assert datasheet.figure("leak", "ev_clamp_rc_dh_na", TYP, tmp_path) == pytest.approx(2.47657)
    assert datasheet.figure("leak", "io_clamp_na", TYP, tmp_path) == pytest.approx(0.016611)


def test_measure_with_its_time_is_read(tmp_path):
    write_run(tmp_path, "pulse", TYP, "ev_clamp_rc_dh_ion_a=  1.475400e-02 at=  2.001035e-05\n")
    assert datasheet.figure("pulse", "ev_clamp_rc_dh_ion_a", TYP, tmp_path) == pytest.approx(0.014754)


def test_corners_are_not_mixed(tmp_path):
    write_run(tmp_path, "edge", TYP, "ev_clamp_rc_dh_hold_ns = 98.2\n")
    write_run(tmp_path, "edge", SLOW, "ev_clamp_rc_dh_hold_ns = 139.2\n")
    assert datasheet.figure("edge", "ev_clamp_rc_dh_hold_ns", SLOW, tmp_path) == pytest.approx(139.2)
    assert datasheet.figure("edge", "ev_clamp_rc_dh_hold_ns", TYP, tmp_path) == pytest.approx(98.2)


def test_cells_are_not_mixed(tmp_path):
    write_run(tmp_path, "pulse", TYP, "ev_clamp_rc_dh_x2_ion_ma = 18.44\nev_clamp_rc_dh_ion_ma = 14.75\n")
    assert datasheet.cell_figure("pulse", "ev_clamp_rc_dh", "ion_ma", TYP, tmp_path) == pytest.approx(14.75)
    assert datasheet.cell_figure("pulse", "ev_clamp_rc_dh_x2", "ion_ma", TYP, tmp_path) == pytest.approx(18.44)


def test_crossings_from_the_post_log(tmp_path):
    write_run(tmp_path, "pulse", TYP, "ev_clamp_fb_dh_ion_ma = 26.26\nngspice-45 done\n",
              post="ev_clamp_fb_dh_crossings = 1\nev_clamp_rc_dh_crossings = 2\n")
    assert datasheet.cell_figure("pulse", "ev_clamp_fb_dh", "crossings", TYP, tmp_path) == 1
    assert datasheet.cell_figure("pulse", "ev_clamp_rc_dh", "crossings", TYP, tmp_path) == 2


def test_figures_of_a_command_bench(tmp_path):
    folder = tmp_path / "spec" / "tlu" / "typ_1p20V_25C_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ev_clamp_rc_dh_latched = 0\nev_clamp_rc_dh_pos_v = 10000\n")
    assert datasheet.figure("tlu", "ev_clamp_rc_dh_pos_v", TYP, tmp_path) == 10000


def test_guard_gives_the_reason(tmp_path):
    write_run(tmp_path, "pulse", SLOW, "ev_clamp_fb_dh_before_a=  3.215000e-06 at=  1.950000e-05\n"
                                       "ev_clamp_fb_dh draws over 1 uA before the edge: no figure\n"
                                       "ev_clamp_rc_dh_ion_ma = 17.71\n")
    for suffix in ("ion_ma", "hold_ns", "vpk_v", "crossings"):
        refused = datasheet.cell_figure("pulse", "ev_clamp_fb_dh", suffix, SLOW, tmp_path)
        assert isinstance(refused, Refusal)
        assert str(refused) == "1 uA guard"
        assert "drew 3.22 uA in the 5 us before the edge of the pulse bench" in refused.sentence
    assert datasheet.cell_figure("pulse", "ev_clamp_rc_dh", "ion_ma", SLOW, tmp_path) == pytest.approx(17.71)


@pytest.mark.parametrize("reason, words", [
    ("inom: 2.1 uA, allowed: up to 1 uA in either sense", "drew over 1 uA before the switch closed"),
    ("iswing: 9.93 mA from 49 to 50 us, allowed: up to 1 mA", "still rang when the current was read")])
def test_tlu_guard_gives_the_reason(tmp_path, reason, words):
    folder = tmp_path / "spec" / "tlu" / "slow_1p08V_125C_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"ev_clamp_fb_dh: 3 runs refused, first at +1.5 V ({reason}), so no figure is printed\n")
    refused = datasheet.cell_figure("tlu", "ev_clamp_fb_dh", "latched", SLOW, tmp_path)
    assert isinstance(refused, Refusal)
    assert f"3 transient-latchup runs of ev_clamp_fb_dh {words}, so the bench" in refused.sentence


def test_missing_run_fails(tmp_path):
    with pytest.raises(EvracError, match="^runs: 0 folders"):
        datasheet.figure("pulse", "ev_clamp_rc_dh_ion_ma", TYP, tmp_path)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "pulse", TYP, "Error: no such vector i(vsense_rc)\n")
    with pytest.raises(EvracError, match="printed no ev_clamp_rc_dh_ion_ma"):
        datasheet.figure("pulse", "ev_clamp_rc_dh_ion_ma", TYP, tmp_path)


def test_missing_figure_quotes_the_error_of_its_log(tmp_path):
    folder = tmp_path / "spec" / "tlu" / "slow_1p08V_125C_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("error: r5_p1000/tlu.log: no 'inom = number' line, allowed: a finished tlu run\n")
    with pytest.raises(EvracError, match="printed no ev_clamp_rc_dh_latched \\(its log says 'error: r5_p1000/tlu.log: no"):
        datasheet.cell_figure("tlu", "ev_clamp_rc_dh", "latched", SLOW, tmp_path)


def test_missing_figure_without_a_reason_fails(tmp_path):
    write_run(tmp_path, "edge", TYP, "ev_clamp_rc_dh_ion_ma = 15.49\n")
    with pytest.raises(EvracError, match="^runs: bench edge at typ_1p20V_25C printed no ev_clamp_fb_dh_ion_ma"):
        datasheet.cell_figure("edge", "ev_clamp_fb_dh", "ion_ma", TYP, tmp_path)


def test_missing_crossings_fail(tmp_path):
    write_run(tmp_path, "pulse", TYP, "ev_clamp_rc_dh_ion_ma = 14.75\n",
              post="error: ev_clamp_rc_dh.current: line 3 is not two numbers, allowed: lines of time and current\n")
    with pytest.raises(EvracError, match="printed no ev_clamp_rc_dh_crossings"):
        datasheet.cell_figure("pulse", "ev_clamp_rc_dh", "crossings", TYP, tmp_path)


@pytest.mark.parametrize("garbled", ["1.4.7", "nan", "14,75"])
def test_garbled_figure_fails(tmp_path, garbled):
    write_run(tmp_path, "pulse", TYP, f"ev_clamp_rc_dh_ion_ma = {garbled}\n")
    with pytest.raises(EvracError, match=f"printed ev_clamp_rc_dh_ion_ma as '{garbled}', allowed: a number"):
        datasheet.cell_figure("pulse", "ev_clamp_rc_dh", "ion_ma", TYP, tmp_path)


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "ramp" / "typ_1p20V_25C_vdd_1.2").mkdir(parents=True)
    with pytest.raises(EvracError, match="run.log is missing"):
        datasheet.figure("ramp", "ev_clamp_rc_dh_ipk_ua", TYP, tmp_path)


def test_report_of_the_run(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "open"}))
    run = datasheet.signoff_run(tmp_path)
    assert (run["version"], run["verdict"]) == ("1.6c", "open")


@pytest.mark.parametrize("text", ["{not json", json.dumps({"verdict": "open"})])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(EvracError, match="^report: "):
        datasheet.signoff_run(tmp_path)


@pytest.mark.parametrize("head, source", [("* ev_clamp_fb_dh, extracted by Magic", "extracted"), ("* ev_clamp_fb_dh", "schematic")])
def test_netlist_source(tmp_path, head, source):
    (tmp_path / "cells.spice").write_text(f"* The cells of bench pulse\n* ev_clamp_rc_dh\n.subckt ev_clamp_rc_dh VDD VSS\n.ends\n"
                                          f"{head}\n.subckt ev_clamp_fb_dh VDD VSS\n.ends\n")
    assert datasheet.netlist_source(tmp_path, "ev_clamp_fb_dh") == source


def test_netlist_source_of_a_missing_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench pulse\n* ev_clamp_rc_dh\n")
    with pytest.raises(EvracError, match="^runs: .* names no ev_clamp_rc_dh_x2"):
        datasheet.netlist_source(tmp_path, "ev_clamp_rc_dh_x2")


# sizes, schematics and limits

def test_macro_size_of_the_named_cell(tmp_path):
    lef = tmp_path / "lib.lef"
    lef.write_text("MACRO ev_tap_dh\n  SIZE 1.92 BY 7.56 ;\nEND ev_tap_dh\nMACRO ev_clamp_rc_dh\n  SIZE 86.4 BY 7.56 ;\n"
                   "END ev_clamp_rc_dh\nMACRO ev_clamp_rc_dh_x2\n  SIZE 172.8 BY 7.56 ;\n")
    assert datasheet.macro_size(lef) == (86.4, 7.56)
    assert datasheet.macro_size(lef, "ev_clamp_rc_dh_x2") == (172.8, 7.56)


def test_macro_missing_fails(tmp_path):
    lef = tmp_path / "lib.lef"
    lef.write_text("MACRO ev_tap_dh\n  SIZE 1.92 BY 7.56 ;\nEND ev_tap_dh\n")
    with pytest.raises(EvracError, match="^lef: "):
        datasheet.macro_size(lef)


def test_schematic_devices_in_order(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt ev_clamp_fb_dh VDD VSS\nXR1 VDD rc VSS rppd w=0.5u l=304u\n"
                     "XMfp rc gate VDD VDD sg13_hv_pmos w=0.3u l=15u ng=1 m=1\n"
                     "XMclamp VDD gate VSS VSS sg13_lv_nmos w=62.4u l=0.13u ng=24 m=1\n.ends\n")
    assert datasheet.schematic_devices(spice) == [("XR1", "rppd", "w 0.5 um, l 304 um"),
                                                  ("XMfp", "sg13_hv_pmos", "w 0.3 um, l 15 um"),
                                                  ("XMclamp", "sg13_lv_nmos", "w 62.4 um, l 0.13 um, 24 fingers")]


def test_schematic_without_devices_fails(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt ev_clamp_rc_dh VDD VSS\n.ends\n")
    with pytest.raises(EvracError, match="^schematic: "):
        datasheet.schematic_devices(spice)


def test_limits_of_the_locked_rows():
    assert datasheet.limits("leak.ev_clamp_rc_dh_na") == "at most 5 (typ), at most 50 (slow)"
    assert datasheet.limits("pulse.ev_clamp_rc_dh_ion_ma") == "at least 10"
    assert datasheet.limits("pulse.ev_clamp_rc_dh_x2_ion_ma") == "at least 20"
    assert datasheet.limits("pulse.ev_clamp_rc_dh_hold_ns") == "none"


def test_limits_missing_file_fails(tmp_path):
    with pytest.raises(EvracError, match="^limits: "):
        datasheet.limits("leak.ev_clamp_rc_dh_na", tmp_path / "none.toml")


def test_limits_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nfigure = "leak.ev_clamp_rc_dh_na"\nmax = \n')
    with pytest.raises(EvracError, match="^limits: "):
        datasheet.limits("leak.ev_clamp_rc_dh_na", path)


def test_limit_rows_of_the_clamps_and_the_pad(tmp_path):
    locked, project = tmp_path / "locked.toml", tmp_path / "project.toml"
    locked.write_text('[[spec]]\nname = "pulse_rc_x2"\nfigure = "pulse.ev_clamp_rc_dh_x2_ion_ma"\nmin = 20\n'
                      '[[spec]]\nname = "leak_ggn_typ"\nfigure = "leak.ev_clamp_ggn_dh_na"\nmax = 5\n')
    project.write_text('[[spec]]\nname = "io_clamp_typ"\nfigure = "leak.io_clamp_na"\nstretch = true\ncorners = ["typ_1p20V_25C"]\n'
                       '[[spec]]\nname = "leak_tap"\nfigure = "leak.ev_tap_dh_na"\nmax = 0.1\n')
    assert datasheet.limit_rows(locked=locked, project=project) == [
        ("pulse_rc_x2", "pulse.ev_clamp_rc_dh_x2_ion_ma", "at least 20", "locked"),
        ("io_clamp_typ", "leak.io_clamp_na", "recorded only (typ)", "project")]


def test_limit_rows_without_a_figure_fail(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "pulse_rc_x2"\nmin = 20\n')
    with pytest.raises(EvracError, match="^limits: "):
        datasheet.limit_rows(locked=locked, project=locked)


def test_x2_target_of_the_locked_rows(tmp_path):
    assert datasheet.x2_target() == 20
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "pulse_rc"\nfigure = "pulse.ev_clamp_rc_dh_ion_ma"\nmin = 10\n')
    with pytest.raises(EvracError, match="^limits: .* no min on pulse.ev_clamp_rc_dh_x2_ion_ma"):
        datasheet.x2_target(path)


# on-state at the pulse's peak

def test_on_state_of_the_waves_case():
    data = datasheet.read_waves(CASES / "ev_clamp_rc_dh.waves", "ev_clamp_rc_dh")
    state = datasheet.on_state(data, EDGE)
    # the peak of the window is 15 mA at 20.010 us: the samples of 60 mA before the edge and 40 mA
    # 31 ns after it are outside, and VDD over current is 1.75 V / 15 mA, not its inverse
    assert state["time"] == pytest.approx(20.010e-6)
    assert state["current"] == pytest.approx(15e-3)
    assert state["vdd"] == pytest.approx(1.75)
    assert state["r_on"] == pytest.approx(116.667, rel=1e-4)
    assert state["gate"] == pytest.approx(0.95)


@pytest.mark.parametrize("currents", [(10e-3, 20e-3), (20e-3, 10e-3)])
def test_peak_picks_the_greater_current_in_either_order(currents):
    data = waves([(EDGE + 5e-9, 2.0, currents[0], 0.6), (EDGE + 10e-9, 1.8, currents[1], 0.9)])
    state = datasheet.on_state(data, EDGE)
    assert state["current"] == 20e-3
    assert state["vdd"] == (2.0 if currents[0] > currents[1] else 1.8)


@pytest.mark.parametrize("offset, inside", [(29.9e-9, True), (30.1e-9, False), (-0.1e-9, False)])
def test_peak_window_limits(offset, inside):
    data = waves([(EDGE, 2.5, 1e-3, 0.0), (EDGE + offset, 1.7, 30e-3, 1.0), (EDGE + 25e-9, 1.8, 15e-3, 0.9)])
    assert datasheet.on_state(data, EDGE)["current"] == (30e-3 if inside else 15e-3)


def test_peak_without_a_sample_in_the_window_fails():
    with pytest.raises(EvracError, match="^waves: no sample"):
        datasheet.on_state(waves([(EDGE - 1e-9, 1.2, 0.0, 0.0), (EDGE + 40e-9, 2.5, 1e-3, 0.0)]), EDGE)


def test_peak_of_no_current_fails():
    with pytest.raises(EvracError, match="^waves: peak current"):
        datasheet.on_state(waves([(EDGE, 1.2, -1e-9, 0.0), (EDGE + 1e-9, 1.3, 0.0, 0.0)]), EDGE)


@pytest.mark.parametrize("ion_a, passes", [(15e-3 * 1.009, True), (15e-3 * 0.991, True), (15e-3 * 1.012, False),
                                           (15e-3 * 0.989, False)])
def test_rerun_must_match_the_bench(ion_a, passes):
    state = {"current": 15e-3}
    if passes:
        assert datasheet.agree(state, ion_a, "ev_clamp_rc_dh", TYP) is state
    else:
        with pytest.raises(EvracError, match="^waves: peak of ev_clamp_rc_dh at typ_1p20V_25C .* allowed: within 1%"):
            datasheet.agree(state, ion_a, "ev_clamp_rc_dh", TYP)


def test_waves_with_vdd_and_current_swapped_fail(tmp_path):
    lines = (CASES / "ev_clamp_rc_dh.waves").read_text().splitlines()
    names = lines[0].split()
    names[1], names[2] = names[2], names[1]
    path = tmp_path / "swapped.waves"
    path.write_text("\n".join([" ".join(names)] + lines[1:]) + "\n")
    with pytest.raises(EvracError, match="^waves: .* does not begin with 'time v\\(vdd_ev_clamp_rc_dh\\) i\\(vsense"):
        datasheet.read_waves(path, "ev_clamp_rc_dh")


def test_waves_of_another_cell_fail():
    with pytest.raises(EvracError, match="does not begin with"):
        datasheet.read_waves(CASES / "ev_clamp_rc_dh.waves", "ev_clamp_fb_dh")


@pytest.mark.parametrize("row, problem", [(" 2.0e-05 1.2 0.01 0.9", "is not 5 numbers"),
                                          (" 2.0e-05 1.2 0.01 0.9 x", "is not 5 numbers"),
                                          (" 1.0e-05 1.2 0.01 0.9 1.0", "goes back in time")])
def test_garbled_waves_fail(tmp_path, row, problem):
    lines = (CASES / "ev_clamp_rc_dh.waves").read_text().splitlines()
    path = tmp_path / "garbled.waves"
    path.write_text("\n".join(lines[:4] + [row] + lines[4:]) + "\n")
    with pytest.raises(EvracError, match=f"line 5 {problem}"):
        datasheet.read_waves(path, "ev_clamp_rc_dh")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(EvracError, match="^waves: "):
        datasheet.read_waves(tmp_path / "none.waves", "ev_clamp_rc_dh")


DECK = """* run at tt, 1.2 V, 25 C
.temp 25
.param vdd=1.2
.include cells.spice
.param edge=20u rise=10n width=200n
.control
run
quit
.endc
.end
"""


def test_waves_deck_writes_every_clamp_before_quit():
    deck = datasheet.waves_deck(DECK)
    written = deck.split("\nrun\n")[1].split("\nquit\n")[0].splitlines()
    assert written == ["set wr_singlescale", "set wr_vecnames",
                       "wrdata ev_clamp_rc_dh.waves v(vdd_ev_clamp_rc_dh) i(Vsense_ev_clamp_rc_dh) v(xev_clamp_rc_dh.gate) v(xev_clamp_rc_dh.rc)",
                       "wrdata ev_clamp_rc_dh_x2.waves v(vdd_ev_clamp_rc_dh_x2) i(Vsense_ev_clamp_rc_dh_x2) "
                       "v(xev_clamp_rc_dh_x2.gate) v(xev_clamp_rc_dh_x2.rc)",
                       "wrdata ev_clamp_fb_dh.waves v(vdd_ev_clamp_fb_dh) i(Vsense_ev_clamp_fb_dh) v(xev_clamp_fb_dh.gate) v(xev_clamp_fb_dh.rc)"]


def test_waves_deck_without_quit_fails():
    with pytest.raises(EvracError, match="^deck: .* no quit line"):
        datasheet.waves_deck(DECK.replace("quit\n", ""))


def test_study_deck_keeps_the_corner_and_starts_from_0_v():
    deck = datasheet.study_deck(DECK)
    assert deck.startswith("* unpowered turn-on")
    assert ".temp 25\n.param vdd=1.2\n.include cells.spice\n" in deck
    assert "Vev_clamp_fb_dh esd_ev_clamp_fb_dh 0 pwl(0 0 10n 2.5 210n 2.5 220n 0)" in deck
    assert "{vdd}" not in deck and "edge" not in deck


def test_study_deck_without_the_cells_fails():
    with pytest.raises(EvracError, match="^deck: .* no '.include cells.spice'"):
        datasheet.study_deck(DECK.replace(".include cells.spice\n", ""))


def test_edge_time_of_the_deck():
    assert datasheet.edge_time(".param vdd=1.2\n.param edge=20u rise=10n width=200n\n") == pytest.approx(20e-6)
    with pytest.raises(EvracError, match="^deck: .* no '.param edge='"):
        datasheet.edge_time(".param rise=10n\n")


# x2 attempts

def stand_in(folder, number, first, body="XR1 VDD rc VSS rppd w=0.5u l=304u\n"):
    path = folder / f"ev_clamp_rc_dh_x2_attempt{number}.spice"
    path.write_text(f"{first}\n.subckt ev_clamp_rc_dh_x2 VDD VSS\n{body}.ends ev_clamp_rc_dh_x2\n")
    return path


def test_attempts_in_number_order(tmp_path):
    stand_in(tmp_path, 10, "* x2 attempt 10: ten")
    stand_in(tmp_path, 2, "* x2 attempt 2: inverter pmos four times, nmos twice as long")
    found = datasheet.attempt_list(tmp_path)
    assert [(attempt["number"], attempt["change"]) for attempt in found] == [
        (2, "inverter pmos four times, nmos twice as long"), (10, "ten")]


@pytest.mark.parametrize("first", ["* x2 attempt 3: wrong number", "* the x2's second try", "* x2 attempt 2:"])
def test_attempt_without_its_line_fails(tmp_path, first):
    stand_in(tmp_path, 2, first)
    with pytest.raises(EvracError, match="^attempts: .* does not begin with"):
        datasheet.attempt_list(tmp_path)


def test_no_attempts_fail(tmp_path):
    with pytest.raises(EvracError, match="^attempts: .* holds no"):
        datasheet.attempt_list(tmp_path)


def test_drawn_attempt_ignores_comments(tmp_path):
    stand_in(tmp_path, 1, "* x2 attempt 1: short", "XR1 VDD rc VSS rppd w=0.5u l=304u\n")
    stand_in(tmp_path, 2, "* x2 attempt 2: long", "XR1 VDD rc VSS rppd w=0.5u l=608u\n")
    schematic = tmp_path / "drawn.spice"
    schematic.write_text("* ev_clamp_rc_dh_x2: drawn\n.subckt ev_clamp_rc_dh_x2 VDD VSS\nXR1  VDD rc VSS rppd w=0.5u l=608u\n\n"
                         ".ends ev_clamp_rc_dh_x2\n")
    assert datasheet.drawn_attempt(datasheet.attempt_list(tmp_path), schematic) == 2


def test_drawn_attempt_missing_fails(tmp_path):
    stand_in(tmp_path, 1, "* x2 attempt 1: short")
    schematic = tmp_path / "drawn.spice"
    schematic.write_text(".subckt ev_clamp_rc_dh_x2 VDD VSS\nXR1 VDD rc VSS rppd w=0.5u l=100u\n.ends ev_clamp_rc_dh_x2\n")
    with pytest.raises(EvracError, match="^attempts: 0 stand-ins match"):
        datasheet.drawn_attempt(datasheet.attempt_list(tmp_path), schematic)


BASE = """include = "signoff/evrac.limits.toml"
name = "evrac"

[library]
cells = ["ev_tap_dh", "ev_clamp_rc_dh", "ev_clamp_rc_dh_x2"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[fault]]
name = "rc_node_cut_lvs"
patch = "tests/faults/rc_node_cut.patch"
fails = "lvs:ev_clamp_rc_dh"

[spice]
init = ["set num_threads=1"]

[[fault]]
name = "guard_ring_gap"
command = "make spacing"
says = "is open"
"""


def test_attempt_config(tmp_path):
    base, cells = tmp_path / "evrac.toml", tmp_path / "cells"
    base.write_text(BASE)
    cells.mkdir()
    for cell in ("ev_tap_dh", "ev_clamp_rc_dh", "ev_clamp_rc_dh_x2"):
        (cells / f"{cell}.spice").write_text(f"* {cell} as drawn\n")
    attempt = stand_in(tmp_path, 4, "* x2 attempt 4: bootstrap")
    config = datasheet.attempt_config(4, attempt, tmp_path / "attempts" / "4", base, cells)

    table = tomllib.loads(config.read_text())
    assert table["name"] == "evrac_x2_attempt4"
    assert table["include"] == "signoff/evrac.limits.toml"
    assert "fault" not in table
    assert table["spice"]["init"] == ["set num_threads=1"]
    assert [bench["name"] for bench in table["bench"]] == ["pulse"]
    folder = (datasheet.ROOT / table["library"]["schematic"].replace("/{cell}.spice", "")).resolve()
    assert folder == (tmp_path / "attempts" / "4" / "cells").resolve()
    assert (folder / "ev_clamp_rc_dh_x2.spice").read_text() == attempt.read_text()
    assert (folder / "ev_clamp_rc_dh.spice").read_text() == "* ev_clamp_rc_dh as drawn\n"


def test_attempt_config_of_the_project(tmp_path):
    attempt = stand_in(tmp_path, 6, "* x2 attempt 6: as drawn")
    config = datasheet.attempt_config(6, attempt, tmp_path / "6")
    table = tomllib.loads(config.read_text())
    assert table["include"] == "signoff/evrac.limits.toml" and "fault" not in table
    assert table["library"]["cells"] == tomllib.loads(datasheet.CONFIG.read_text())["library"]["cells"]


def test_attempt_config_without_the_include_fails(tmp_path):
    base, cells = tmp_path / "evrac.toml", tmp_path / "cells"
    base.write_text(BASE.replace('include = "signoff/evrac.limits.toml"\n', ""))
    cells.mkdir()
    for cell in ("ev_tap_dh", "ev_clamp_rc_dh"):
        (cells / f"{cell}.spice").write_text("*\n")
    with pytest.raises(EvracError, match="^config: .* allowed: .*signoff/evrac.limits.toml"):
        datasheet.attempt_config(1, stand_in(tmp_path, 1, "* x2 attempt 1: a"), tmp_path / "1", base, cells)


def test_attempt_config_with_a_missing_schematic_fails(tmp_path):
    base, cells = tmp_path / "evrac.toml", tmp_path / "cells"
    base.write_text(BASE)
    cells.mkdir()
    with pytest.raises(EvracError, match="^schematic: .*ev_tap_dh.spice is missing"):
        datasheet.attempt_config(1, stand_in(tmp_path, 1, "* x2 attempt 1: a"), tmp_path / "1", base, cells)


def attempt_runs(root, ion, passes):
    """Fake pulse and edge runs of the x2: ion and crossings by (bench, corner)."""
    runs = {}
    for bench in ("pulse", "edge"):
        runs[bench] = root / bench
        for corner in (TYP, SLOW):
            value = ion[bench, corner]
            text = (f"ev_clamp_rc_dh_x2_ion_ma = {value}\n" if value is not None else
                    "ev_clamp_rc_dh_x2_before_a=  2.0e-06 at=  1.9e-05\nev_clamp_rc_dh_x2 draws over 1 uA before the edge: no figure\n")
            write_run(runs[bench], bench, corner, text, post="" if value is None else f"ev_clamp_rc_dh_x2_crossings = {passes[bench, corner]}\n")
    return runs


@pytest.mark.parametrize("order", [(2, 4), (4, 2)])
def test_attempt_figures_keep_the_most_passes(tmp_path, order):
    ion = {("pulse", TYP): 18.44, ("pulse", SLOW): 21.72, ("edge", TYP): 18.59, ("edge", SLOW): 21.85}
    passes = {("pulse", TYP): order[0], ("pulse", SLOW): 2, ("edge", TYP): order[1], ("edge", SLOW): 2}
    found = datasheet.attempt_figures(attempt_runs(tmp_path, ion, passes), [TYP, SLOW])
    assert found["ion"] == ion
    assert found["crossings"] == 4
    assert datasheet.least_ion(found) == 18.44


def test_attempt_figures_with_a_refusal(tmp_path):
    ion = {("pulse", TYP): 18.44, ("pulse", SLOW): None, ("edge", TYP): 18.59, ("edge", SLOW): 21.85}
    found = datasheet.attempt_figures(attempt_runs(tmp_path, ion, dict.fromkeys(ion, 2)), [TYP, SLOW])
    assert isinstance(found["ion"]["pulse", SLOW], Refusal)
    assert isinstance(found["crossings"], Refusal)
    assert datasheet.least_ion(found) is None


def attempt(number, *ion):
    return {"number": number, "ion": dict(zip([("pulse", TYP), ("pulse", SLOW), ("edge", TYP), ("edge", SLOW)], ion))}


@pytest.mark.parametrize("reverse", [False, True])
def test_best_attempt_has_the_highest_least_ion(reverse):
    # attempt 5 has the higher mean, attempt 6 the higher least
    attempts = [attempt(5, 17.67, 25.0, 17.83, 25.0), attempt(6, 18.44, 21.72, 18.59, 21.85)]
    assert datasheet.best_attempt(attempts[::-1] if reverse else attempts) == 6


@pytest.mark.parametrize("reverse", [False, True])
def test_best_attempt_least_is_over_both_edges_and_corners(reverse):
    attempts = [attempt(1, 19.0, 21.0, 17.0, 21.0), attempt(2, 18.0, 21.0, 18.5, 21.0)]
    assert datasheet.best_attempt(attempts[::-1] if reverse else attempts) == 2


def test_best_attempt_skips_a_refused_one():
    refused = Refusal("ev_clamp_rc_dh_x2", "edge", SLOW, "refused")
    assert datasheet.best_attempt([attempt(1, 30.0, 30.0, 30.0, refused), attempt(2, 16.0, 19.0, 16.5, 19.5)]) == 2


def test_best_attempt_tie_goes_to_the_lower_number():
    assert datasheet.best_attempt([attempt(3, 18.0, 20.0, 18.5, 20.5), attempt(2, 18.0, 21.0, 18.2, 21.0)]) == 2


def test_best_attempt_of_none_fails():
    refused = Refusal("ev_clamp_rc_dh_x2", "edge", SLOW, "refused")
    with pytest.raises(EvracError, match="^attempts: none printed ion"):
        datasheet.best_attempt([attempt(1, 30.0, 30.0, 30.0, refused)])


# the report

def report_data():
    corners = [TYP, SLOW]
    refused = Refusal("ev_clamp_fb_dh", "pulse", SLOW, f"At {SLOW}, ev_clamp_fb_dh drew 3.2 uA in the 5 us before the edge "
                                                         "of the pulse bench, so the bench printed no figure for it.")
    values = {}
    for index, cell in enumerate(datasheet.CLAMPS):
        values[cell] = {(bench, suffix): {corner: 10.0 + index for corner in corners} for bench, suffix, _, _ in datasheet.ROWS}
    for bench, suffix, _, _ in datasheet.ROWS:
        if bench == "pulse":
            values["ev_clamp_fb_dh"][bench, suffix][SLOW] = refused
    states = {cell: {corner: {"time": EDGE, "current": 0.015, "vdd": 1.75, "gate": 0.95, "r_on": 116.7} for corner in corners}
              for cell in datasheet.CLAMPS}
    states["ev_clamp_fb_dh"][SLOW] = refused
    attempts = [attempt(number, 15.0 + number, 18.0 + number, 15.5 + number, 18.5 + number) for number in range(1, 7)]
    for item in attempts:
        item.update(change=f"change {item['number']}", crossings=2.0)
    return {
        "values": values, "pad": {("leak", "na"): {TYP: 0.0166, SLOW: 5.49}}, "corners": corners, "runs": datasheet.RUNS,
        "run": {"version": "1.6c", "verdict": "open", "date": "2026-12-20"},
        "sources": {cell: {corner: "schematic" if cell != "ev_clamp_rc_dh" else "extracted" for corner in corners}
                    for cell in datasheet.CLAMPS},
        "sizes": {"ev_clamp_rc_dh": (86.4, 7.56), "ev_clamp_rc_dh_x2": (172.8, 7.56), "ev_clamp_fb_dh": (90.24, 7.56)},
        "pad_size": (80.0, 180.0), "hand": 28.92,
        "devices": {cell: [("XMclamp", "sg13_lv_nmos", "w 62.4 um, l 0.13 um, 24 fingers")] for cell in datasheet.CLAMPS},
        "states": states, "limits": [("pulse_rc_x2", "pulse.ev_clamp_rc_dh_x2_ion_ma", "at least 20", "locked")],
        "attempts": attempts, "drawn": 6, "version": "1.6c", "dates": "2026-12-20", "target_ma": 20.0,
        "study": {corner: {cell: {"ion_ma": 30.0, "hold_ns": 120.0} for cell in datasheet.CLAMPS} for corner in corners},
        "untriggered": {
            "ev_clamp_ggn_dh": {(bench, suffix): {TYP: 1.0 + index, SLOW: 5.0 + index}
                                for index, (bench, suffix, _, _) in enumerate(datasheet.GROUNDED_ROWS)},
            "ev_scr_qn_dh": {("leak", "na"): {TYP: 1.06, SLOW: 8.6}, ("ramp", "ipk_ua"): {TYP: 0.003, SLOW: 0.01}}},
        "grounded_size": (60.0, 7.56), "grounded_salblock": 3.0,
        "grounded_devices": [("XMclamp", "sg13_lv_nmos", "w 52.8 um, l 0.13 um, 24 fingers")],
        "scr_size": (11.52, 7.56), "scr_devices": [("XMdummy", "sg13_lv_nmos", "w 18.98 um, l 0.13 um, 2 fingers")],
    }


def table_row(text, first):
    """The cells of the one table row that begins with the given words, cut where the rule above cuts."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(first)]
    assert len(found) == 1, first
    rule = next(lines[index] for index in range(found[0], -1, -1) if set(lines[index]) == {"=", " "})
    starts = [index for index, mark in enumerate(rule) if mark == "=" and (index == 0 or rule[index - 1] == " ")]
    ends = starts[1:] + [None]
    return [lines[found[0]][start:end].strip() for start, end in zip(starts, ends)]


def prose(text):
    return " ".join(text.split())


def test_report_holds_every_clamp_and_the_pad():
    text = datasheet.report(report_data())
    for cell in datasheet.CLAMPS:
        assert f"\n{cell}\n{'-' * len(cell)}\n" in text
    assert table_row(text, "figure ")[2:] == [f"{cell}, {corner}" for cell in (*datasheet.CLAMPS, "pad clamp")
                                              for corner in ("typ", "slow")]
    assert ("ev_clamp_rc_dh on the netlist that signoff extract wrote, and ev_clamp_rc_dh_x2 and ev_clamp_fb_dh on "
            "their schematics") in prose(text)
    assert ".. image:: ev_clamp_rc_dh_pulse.png" in text and ".. image:: ev_clamp_fb_dh_pulse.png" in text


def test_report_gives_the_reason_in_place_of_a_figure():
    text = datasheet.report(report_data())
    assert table_row(text, "peak current in the first 30 ns, 10 ns edge")[2:] == [
        "10", "10", "11", "11", "12", "1 uA guard", "not run", "not run"]
    assert table_row(text, "R_on, VDD over the peak current")[2:] == [
        "117", "117", "117", "117", "117", "1 uA guard", "not run", "not run"]
    assert table_row(text, "off-state supply current at 1.2 V")[-2:] == ["0.0166", "5.49"]
    assert "ev_clamp_fb_dh drew 3.2 uA in the 5 us before the edge of the pulse bench" in prose(text)
    assert " nan" not in text


def test_report_r_on_times_area():
    text = datasheet.report(report_data())
    assert table_row(text, "R_on times area")[2:6] == [f"{116.7 * area:.0f}" for area in (86.4 * 7.56, 86.4 * 7.56,
                                                                                        172.8 * 7.56, 172.8 * 7.56)]


def test_report_names_the_drawn_attempt():
    text = datasheet.report(report_data())
    assert "Attempt 6 gives the highest least ion over both edges and both corners, 21.00 mA, and is the one drawn" in prose(text)
    assert "Attempts 5 and 6 reach 20 mA at every edge and corner." in prose(text)
    assert table_row(text, "6 ") == ["6", "change 6", "21.00", "24.00", "21.50", "24.50", "2", "21.00", "yes, highest least ion"]
    assert table_row(text, "5 ")[-1] == "no"
    assert "are those of attempt 6 below, the stand-in that gave the highest least ion." in prose(text)


def test_report_says_when_no_attempt_reaches_the_rows():
    data = report_data()
    data["target_ma"] = 21.5
    assert "None reaches 21.5 mA at every edge and corner" in prose(datasheet.report(data))


def test_report_says_when_the_drawn_attempt_is_not_the_best():
    data = report_data()
    data["drawn"] = 3
    text = datasheet.report(data)
    assert "while cells/ev_clamp_rc_dh_x2.spice holds attempt 3" in prose(text)
    assert "are those of attempt 3 below." in prose(text)
    assert table_row(text, "3 ")[-1] == "yes"
    assert table_row(text, "6 ")[-1] == "no"


def test_unknown_argument_fails():
    with pytest.raises(EvracError, match="^argument: '--lef', allowed: --runs FOLDER"):
        datasheet.arguments(["--lef", "x.lef"])


def test_grounded_gate_figures_stand_in_their_corner_columns():
    text = datasheet.report(report_data())
    assert table_row(text, "leakage at 1.2 V") == ["leakage at 1.2 V", "nA", "1", "5", "1.06", "8.6"]
    assert table_row(text, "kit models: VDD peak, 1 ns edge") == ["kit models: VDD peak, 1 ns edge", "V", "6", "10",
                                                                  "not run", "not run"]
    assert "24 sites of ev_dh_site" in text and "\nev_scr_qn_dh\n------------\n" in text
    assert "ev_clamp_ggn_dh" in text and "125 sites of ev_dh_site" in text
    assert "Every drain finger carries 3 um of SalBlock" in " ".join(text.split())


def test_grounded_gate_without_a_figure_fails(monkeypatch, tmp_path):
    folder = tmp_path / "spec" / "leak" / f"{TYP}_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ev_clamp_rc_dh_na = 2.5\n")
    with pytest.raises(EvracError, match="^runs: bench leak at .* printed no ev_clamp_ggn_dh_na"):
        datasheet.cell_figure("leak", datasheet.GROUNDED, "na", TYP, tmp_path)

