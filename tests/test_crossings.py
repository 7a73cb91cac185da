import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_benches import CLAMPS, FIGURE, every, run, switched

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "crossings.py"
ALLOWED = "allowed: lines of time and current as wrdata writes them"

spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def passes(result):
    return [line for line in result.stdout.splitlines() if "_crossings = " in line and "_run_crossings" not in line]


def wave(folder, cell, text):
    path = folder / f"{cell}.current"
    path.write_text(text)
    return path


# 100 ohm behind the switch still draws 1.2 V / 150 ohm = 8 mA once the pulse is over
ONCE = switched(100, 0)
TWICE = switched(440, 0)
THRICE = switched(100, 0, 100e-9, 300e-9)


@pytest.mark.parametrize("bench", ["pulse", "edge"])
@pytest.mark.parametrize("netlists", [(ONCE, TWICE, THRICE, TWICE), (THRICE, ONCE, TWICE, ONCE)])
def test_counts_each_cell_on_its_own(tmp_path, bench, netlists):
    deck, _ = run(tmp_path, bench, dict(zip(CLAMPS, netlists)))
    assert deck.returncode == 0, deck.stderr

    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    counts = {ONCE: 1, TWICE: 2, THRICE: 3}
    assert sorted(passes(result)) == sorted(f"{cell}_crossings = {counts[netlist]}" for cell, netlist in zip(CLAMPS, netlists))


def test_passes_before_the_guard_window_are_not_counted(tmp_path):
    # 8 mA from 10 to 14.9 us, then on at the edge and off 100 ns later
    run(tmp_path, "pulse", {cell: switched(100, -10e-6, -5.1e-6, 0, 100e-9) for cell in CLAMPS})
    result = post(tmp_path)
    assert passes(result) == [f"{cell}_crossings = 2" for cell in sorted(CLAMPS)]


def test_reads_wrdata_lines(tmp_path):
    path = wave(tmp_path, "ev_clamp_rc_dh", " 0.00000000e+00  1.20000000e-12 \n 2.00000100e-05  6.00000000e-03 \n")
    assert crossings.read(path) == [[0.0, 1.2e-12], [2.000001e-05, 6e-3]]


@pytest.mark.parametrize("current, count", [("5.00000000e-03", 0), ("5.00000100e-03", 2)])
def test_level_itself_is_not_above(tmp_path, current, count):
    path = wave(tmp_path, "ev_clamp_rc_dh", f"0 0\n1e-9 {current}\n2e-9 0\n")
    assert crossings.crossings(crossings.read(path)) == count


def test_counts_a_fall_from_above(tmp_path):
    assert crossings.crossings([[0, 6e-3], [1e-9, 6e-3], [2e-9, 1e-3]]) == 1


GARBLED = {
    "text line": ("time current\n0 0\n1e-9 1e-3\n", "line 1 is not two numbers"),
    "three columns": ("0 0\n1e-9 1e-3 7\n", "line 2 is not two numbers"),
    "one column": ("0 0\n1e-9\n", "line 2 is not two numbers"),
    "blank line": ("0 0\n\n1e-9 1e-3\n", "line 2 is not two numbers"),
    "not finite": ("0 0\n1e-9 nan\n", "line 2 holds a value that is not finite"),
    "time going back": ("0 0\n2e-9 1e-3\n1e-9 0\n", "line 3 goes back in time"),
    "one point": ("0 0\n", "holds fewer than two points"),
    "empty": ("", "holds fewer than two points"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_fails_in_one_line(tmp_path, case):
    text, problem = GARBLED[case]
    path = wave(tmp_path, "ev_clamp_rc_dh", text)
    with pytest.raises(crossings.Garbled, match=problem):
        crossings.read(path)

    # a good file sorted ahead of the garbled one must not get its figure printed either
    wave(tmp_path, "ev_clamp_fb_dh", "0 0\n1e-9 6e-3\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"error: ev_clamp_rc_dh.current: {problem}, {ALLOWED}"]


def test_unreadable_file_fails_in_one_line(tmp_path):
    (tmp_path / "ev_clamp_rc_dh.current").mkdir()
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"error: ev_clamp_rc_dh.current: can't be read (IsADirectoryError), {ALLOWED}"]


def test_empty_run_folder_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"error: SIGNOFF_DIR: {tmp_path} holds no CELL.current, allowed: the folder of a pulse or edge run"]


def test_missing_run_folder_fails(tmp_path):
    result = post(tmp_path / "none")
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"error: SIGNOFF_DIR: {tmp_path / 'none'} is not a folder, allowed: the run folder that signoff gives a post step"]


def test_unset_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.splitlines() == ["error: SIGNOFF_DIR: not set, allowed: the run folder that signoff gives a post step"]


# the release and the on-time, read over the whole run

def test_passes_after_the_window_are_not_counted():
    points = [[20e-6, 6e-3], [20.39e-6, 6e-3], [20.41e-6, 1e-3], [21e-6, 6e-3]]
    assert crossings.crossings(points) == 0
    assert crossings.crossings(points, end=21e-6) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_release_is_the_peak_vdd_after_the_last_fall(order):
    points = [[0, 0], [1e-9, 6e-3], [2e-9, 1e-3], [3e-9, 6e-3], [4e-9, 1e-3], [5e-9, 1e-3], [6e-9, 1e-3]]
    after = [1.3, 1.25][::order]
    vdd = [[0, 1.2], [1e-9, 2.0], [2e-9, 1.9], [3e-9, 1.0], [4e-9, 1.1], [5e-9, after[0]], [6e-9, after[1]]]
    assert crossings.release(points, vdd) == 1.3


@pytest.mark.parametrize("current, found", [("5e-3", 1.4), ("5.000001e-3", None)])
def test_release_falls_to_the_level_itself(current, found):
    points = [[0, 6e-3], [1e-9, float(current)], [2e-9, float(current)]]
    assert crossings.release(points, [[0, 1.0], [1e-9, 1.4], [2e-9, 1.2]]) == found


@pytest.mark.parametrize("points", [[[0, 1e-3], [1e-9, 2e-3]], [[0, 1e-3], [1e-9, 6e-3], [2e-9, 1e-3], [3e-9, 6e-3]]])
def test_no_release_when_never_on_or_still_on(points):
    assert crossings.release(points, [[time, 1.2] for time, _ in points]) is None


@pytest.mark.parametrize("points", [[[0, 6e-3], [1e-9, 1e-3]], [[0, 1e-3], [1e-9, 6e-3]]])
def test_release_with_vdd_at_other_times_fails(points):
    # with or without a release, a VDD file that does not match its current is refused
    with pytest.raises(crossings.Garbled, match="its VDD is written at other times than its current"):
        crossings.release(points, [[0, 1.2], [2e-9, 1.2]])


def test_on_time_places_each_pass_between_its_samples():
    # up through 5 mA a quarter into the first step, at 1 ns, down through it three quarters into the third, at 11 ns
    points = [[0, 4e-3], [4e-9, 8e-3], [8e-9, 8e-3], [12e-9, 4e-3], [16e-9, 4e-3]]
    assert crossings.on_time(points) == pytest.approx(10e-9)
    assert crossings.on_time([[0, 5e-3], [1e-9, 5e-3]]) == 0.0
    assert crossings.on_time([[0, 5.000001e-3], [1e-9, 5.000001e-3]]) == pytest.approx(1e-9)


def test_pulse_post_step_against_the_decks_own_hold_and_the_source(tmp_path):
    # on at the edge, off 300 ns later: once off, VDD is the source's 1.2 V, since no current crosses its 50 ohm
    deck, figures = run(tmp_path, "pulse", every(switched(100, 0, 300e-9)))
    assert deck.returncode == 0, deck.stderr
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    for cell in CLAMPS:
        assert found[f"{cell}_on_ns"] == pytest.approx(figures[f"{cell}_hold_ns"], abs=1.0)
        assert found[f"{cell}_release_v"] == pytest.approx(1.2, abs=1e-3)


def test_pulse_post_step_names_a_clamp_still_on_at_the_end(tmp_path):
    run(tmp_path, "pulse", every(switched(100, 0)))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in CLAMPS:
        assert f"{cell}: no release, its current never falls through 5 mA or is still above it at the end of the run" in result.stdout


BESIDE_VDD = {
    "garbled vdd": ("0 6e-3\n1e-9 1e-3\n2e-6 1e-3\n", "0 1.2\n1e-9\n2e-6 1.2\n",
                    "error: ev_clamp_rc_dh.vdd: line 2 is not two numbers, allowed: lines of time and VDD at the current's times"),
    "short current": ("23.5e-6 6e-3\n24e-6 1e-3\n", "23.5e-6 1.2\n24e-6 1.2\n",
                      f"error: ev_clamp_rc_dh.current: covers 0.5 us, less than the 1 us of its end, {ALLOWED}"),
}


@pytest.mark.parametrize("case", BESIDE_VDD)
def test_a_bad_file_beside_its_vdd_fails_in_one_line(tmp_path, case):
    current, volts, error = BESIDE_VDD[case]
    wave(tmp_path, "ev_clamp_rc_dh", current)
    (tmp_path / "ev_clamp_rc_dh.vdd").write_text(volts)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [error]


# the passes and the current over the whole run

def test_run_crossings_count_past_the_window():
    points = [[20e-6, 0.0], [20.1e-6, 6e-3], [20.41e-6, 1e-3], [21e-6, 6e-3], [23e-6, 6e-3], [24e-6, 1e-3]]
    assert crossings.crossings(points) == 1
    assert crossings.crossings(points, end=math.inf) == 4


def test_end_current_is_the_mean_of_the_last_microsecond():
    # 2 uA until 23.5 us, then 4 uA: a straight step between samples 1 ns apart
    points = [[20e-6, 5e-3], [23e-6, 2e-6], [23.5e-6, 2e-6], [23.501e-6, 4e-6], [24e-6, 4e-6]]
    assert crossings.end_current(points) == pytest.approx(3e-6, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_end_current_places_its_start_between_the_samples_either_side(order):
    # a line from a to b over 22.5 to 23.5 us, read from 23 us: its value there is the mean of a and b
    a, b = [1e-6, 3e-6][::order]
    points = [[20e-6, 0.0], [22.5e-6, a], [23.5e-6, b], [24e-6, b]]
    assert crossings.end_current(points) == pytest.approx(((a + b) / 2 + b) / 2 * 0.5 + b * 0.5, rel=1e-9)


@pytest.mark.parametrize("start_us, fails", [(23.0, False), (23.001, True)])
def test_end_current_needs_a_whole_microsecond(start_us, fails):
    points = [[start_us * 1e-6, 1e-6], [24e-6, 1e-6]]
    if fails:
        with pytest.raises(crossings.Garbled, match=r"^covers 0\.999 us, less than the 1 us of its end$"):
            crossings.end_current(points)
    else:
        assert crossings.end_current(points) == pytest.approx(1e-6)


def test_pulse_post_step_prints_the_passes_and_the_end_current_of_the_whole_run(tmp_path):
    # on at the edge, off at 300 ns, on again at 1 us and off at 1.5 us: four passes, none drawn at the end
    deck, _ = run(tmp_path, "pulse", every(switched(100, 0, 300e-9, 1e-6, 1.5e-6)))
    assert deck.returncode == 0, deck.stderr
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    for cell in CLAMPS:
        assert found[f"{cell}_crossings"] == 2 and found[f"{cell}_run_crossings"] == 4
        assert abs(found[f"{cell}_end_ua"]) < 1e-3


def test_pulse_post_step_end_current_of_a_clamp_still_on(tmp_path):
    # 1.2 V over 150 ohm once the pulse is over
    run(tmp_path, "pulse", every(switched(100, 0)))
    result = post(tmp_path)
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    for cell in CLAMPS:
        assert found[f"{cell}_end_ua"] == pytest.approx(1.2 / 150 * 1e6, rel=1e-3)
        assert found[f"{cell}_run_crossings"] == 1


def test_edge_post_step_prints_no_figure_of_the_whole_run(tmp_path):
    run(tmp_path, "edge", every(switched(100, 0, 300e-9)))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "_run_crossings" not in result.stdout and "_end_ua" not in result.stdout
