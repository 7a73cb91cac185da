from pathlib import Path

import pytest

from evrac.datasheet import waves as datasheet_waves
from evrac.tech import EvracError
from datasheet_cases import EDGE, TYP

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def wave_rows(points, cell="ev_clamp_rc_dh"):
    """Rows of time, VDD, current and gate, with rc at 1 V."""
    return {"time": [point[0] for point in points], "vdd": [point[1] for point in points],
            "current": [point[2] for point in points], "gate": [point[3] for point in points], "rc": [1.0] * len(points)}


# on-state at the pulse's peak


def test_on_state_of_the_waves_case():
    data = datasheet_waves.read_waves(CASES / "ev_clamp_rc_dh.waves", "ev_clamp_rc_dh")
    state = datasheet_waves.on_state(data, EDGE)
    # the peak of the window is 15 mA at 20.010 us: the samples of 60 mA before the edge and 40 mA
    # 31 ns after it are outside, and VDD over current is 1.75 V / 15 mA, not its inverse
    assert state["time"] == pytest.approx(20.010e-6)
    assert state["current"] == pytest.approx(15e-3)
    assert state["vdd"] == pytest.approx(1.75)
    assert state["r_on"] == pytest.approx(116.667, rel=1e-4)
    assert state["gate"] == pytest.approx(0.95)


@pytest.mark.parametrize("currents", [(10e-3, 20e-3), (20e-3, 10e-3)])
def test_peak_picks_the_greater_current_in_either_order(currents):
    data = wave_rows([(EDGE + 5e-9, 2.0, currents[0], 0.6), (EDGE + 10e-9, 1.8, currents[1], 0.9)])
    state = datasheet_waves.on_state(data, EDGE)
    assert state["current"] == 20e-3
    assert state["vdd"] == (2.0 if currents[0] > currents[1] else 1.8)


@pytest.mark.parametrize("offset, inside", [(29.9e-9, True), (30.1e-9, False), (-0.1e-9, False)])
def test_peak_window_limits(offset, inside):
    data = wave_rows([(EDGE, 2.5, 1e-3, 0.0), (EDGE + offset, 1.7, 30e-3, 1.0), (EDGE + 25e-9, 1.8, 15e-3, 0.9)])
    assert datasheet_waves.on_state(data, EDGE)["current"] == (30e-3 if inside else 15e-3)


def test_peak_without_a_sample_in_the_window_fails():
    with pytest.raises(EvracError, match="^waves: no sample"):
        datasheet_waves.on_state(wave_rows([(EDGE - 1e-9, 1.2, 0.0, 0.0), (EDGE + 40e-9, 2.5, 1e-3, 0.0)]), EDGE)


def test_peak_of_no_current_fails():
    with pytest.raises(EvracError, match="^waves: peak current"):
        datasheet_waves.on_state(wave_rows([(EDGE, 1.2, -1e-9, 0.0), (EDGE + 1e-9, 1.3, 0.0, 0.0)]), EDGE)


@pytest.mark.parametrize("ion_a, passes", [(15e-3 * 1.009, True), (15e-3 * 0.991, True), (15e-3 * 1.012, False),
                                           (15e-3 * 0.989, False)])
def test_rerun_must_match_the_bench(ion_a, passes):
    state = {"current": 15e-3}
    if passes:
        assert datasheet_waves.agree(state, ion_a, "ev_clamp_rc_dh", TYP) is state
    else:
        with pytest.raises(EvracError, match="^waves: peak of ev_clamp_rc_dh at typ_1p20V_25C .* allowed: within 1%"):
            datasheet_waves.agree(state, ion_a, "ev_clamp_rc_dh", TYP)


def test_waves_with_vdd_and_current_swapped_fail(tmp_path):
    lines = (CASES / "ev_clamp_rc_dh.waves").read_text().splitlines()
    names = lines[0].split()
    names[1], names[2] = names[2], names[1]
    path = tmp_path / "swapped.waves"
    path.write_text("\n".join([" ".join(names)] + lines[1:]) + "\n")
    with pytest.raises(EvracError, match="^waves: .* does not begin with 'time v\\(vdd_ev_clamp_rc_dh\\) i\\(vsense"):
        datasheet_waves.read_waves(path, "ev_clamp_rc_dh")


def test_waves_of_another_cell_fail():
    with pytest.raises(EvracError, match="does not begin with"):
        datasheet_waves.read_waves(CASES / "ev_clamp_rc_dh.waves", "ev_clamp_fb_dh")


@pytest.mark.parametrize("row, problem", [(" 2.0e-05 1.2 0.01 0.9", "is not 5 numbers"),
                                          (" 2.0e-05 1.2 0.01 0.9 x", "is not 5 numbers"),
                                          (" 1.0e-05 1.2 0.01 0.9 1.0", "goes back in time")])
def test_garbled_waves_fail(tmp_path, row, problem):
    lines = (CASES / "ev_clamp_rc_dh.waves").read_text().splitlines()
    path = tmp_path / "garbled.waves"
    path.write_text("\n".join(lines[:4] + [row] + lines[4:]) + "\n")
    with pytest.raises(EvracError, match=f"line 5 {problem}"):
        datasheet_waves.read_waves(path, "ev_clamp_rc_dh")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(EvracError, match="^waves: "):
        datasheet_waves.read_waves(tmp_path / "none.waves", "ev_clamp_rc_dh")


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
    deck = datasheet_waves.waves_deck(DECK)
    written = deck.split("\nrun\n")[1].split("\nquit\n")[0].splitlines()
    assert written == ["set wr_singlescale", "set wr_vecnames",
                       "wrdata ev_clamp_rc_dh.waves v(vdd_ev_clamp_rc_dh) i(Vsense_ev_clamp_rc_dh) v(xev_clamp_rc_dh.gate) v(xev_clamp_rc_dh.rc)",
                       "wrdata ev_clamp_rc_dh_x2.waves v(vdd_ev_clamp_rc_dh_x2) i(Vsense_ev_clamp_rc_dh_x2) "
                       "v(xev_clamp_rc_dh_x2.gate) v(xev_clamp_rc_dh_x2.rc)",
                       "wrdata ev_clamp_fb_dh.waves v(vdd_ev_clamp_fb_dh) i(Vsense_ev_clamp_fb_dh) v(xev_clamp_fb_dh.gate) v(xev_clamp_fb_dh.rc)"]


def test_waves_deck_without_quit_fails():
    with pytest.raises(EvracError, match="^deck: .* no quit line"):
        datasheet_waves.waves_deck(DECK.replace("quit\n", ""))


def test_study_deck_keeps_the_corner_and_starts_from_0_v():
    deck = datasheet_waves.study_deck(DECK)
    assert deck.startswith("* unpowered turn-on")
    assert ".temp 25\n.param vdd=1.2\n.include cells.spice\n" in deck
    assert "Vev_clamp_fb_dh esd_ev_clamp_fb_dh 0 pwl(0 0 10n 2.5 210n 2.5 220n 0)" in deck
    assert "{vdd}" not in deck and "edge" not in deck


def test_study_deck_without_the_cells_fails():
    with pytest.raises(EvracError, match="^deck: .* no '.include cells.spice'"):
        datasheet_waves.study_deck(DECK.replace(".include cells.spice\n", ""))


def test_edge_time_of_the_deck():
    assert datasheet_waves.edge_time(".param vdd=1.2\n.param edge=20u rise=10n width=200n\n") == pytest.approx(20e-6)
    with pytest.raises(EvracError, match="^deck: .* no '.param edge='"):
        datasheet_waves.edge_time(".param rise=10n\n")
