from pathlib import Path

import pytest

from evrac.datasheet import window as datasheet_window
from evrac.datasheet.figures import Refusal
from evrac.tech import EvracError
from datasheet_cases import SLOW, TYP

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ev_clamp_rc_dh", "ev_clamp_rc_dh_x2", "ev_clamp_fb_dh")
DECK = ".param edge=20u width=200n\n.param rise_ev_clamp_rc_dh=30n rise_ev_clamp_rc_dh_x2=300n rise_ev_clamp_fb_dh=100n\n"


def log(rise_ns, currents):
    return "".join(f"{cell}_window_ion_ma = {current}\n{cell}_window_rise_ns = {rise_ns}\n"
                   for cell, current in zip(CELLS, currents))


def table(rows):
    """{corner: {rise: {cell: mA}}} with one cell, from (rise, typ, slow) rows."""
    return {corner: {rise: {"cell": values[index]} for rise, *values in rows} for index, corner in enumerate((TYP, SLOW))}


# the deck's rises


def test_bench_rises_of_the_committed_deck():
    rises = datasheet_window.bench_rises((ROOT / "benches" / "window.sp").read_text(), CELLS)
    assert set(rises) == set(CELLS)
    assert all(rise in datasheet_window.RISES_NS for rise in rises.values())


def test_bench_rises_read_each_cell():
    assert datasheet_window.bench_rises(DECK, CELLS) == pytest.approx(
        {"ev_clamp_rc_dh": 30, "ev_clamp_rc_dh_x2": 300, "ev_clamp_fb_dh": 100})


@pytest.mark.parametrize("deck", ["", ".param edge=20u width=200n\n", ".param rise_ev_clamp_rc_dh=30n\n"])
def test_bench_rises_without_every_cell_fail(deck):
    with pytest.raises(EvracError, match="deck: "):
        datasheet_window.bench_rises(deck, CELLS)


def test_rise_deck_sets_every_cell():
    edited = datasheet_window.rise_deck(DECK, 3, CELLS)
    assert datasheet_window.bench_rises(edited, CELLS) == pytest.approx({cell: 3 for cell in CELLS})
    assert ".param edge=20u width=200n" in edited


@pytest.mark.parametrize("rise", [0, 2, 1000])
def test_rise_deck_refuses_an_unlisted_rise(rise):
    with pytest.raises(EvracError, match="rise_ns: .* allowed: one of 1, 3, 10, 30, 100, 300"):
        datasheet_window.rise_deck(DECK, rise, CELLS)


# the log of a run


def test_read_run_gives_each_cell():
    found = datasheet_window.read_run(log(100, (7.1, 30.2, 26.3)), 100, TYP, CELLS)
    assert found == {"ev_clamp_rc_dh": 7.1, "ev_clamp_rc_dh_x2": 30.2, "ev_clamp_fb_dh": 26.3}


def test_read_run_keeps_the_guard_refusal():
    text = log(100, (7.1, 30.2, 26.3)).replace("ev_clamp_rc_dh_window_ion_ma = 7.1\n", "")
    text += "ev_clamp_rc_dh draws over 1 uA before the edge: no figure\nev_clamp_rc_dh_before_a = 2e-06\n"
    found = datasheet_window.read_run(text, 100, TYP, CELLS)
    assert isinstance(found["ev_clamp_rc_dh"], Refusal)
    assert found["ev_clamp_fb_dh"] == 26.3


@pytest.mark.parametrize("text, match", [
    ("", "printed no ev_clamp_rc_dh_window_rise_ns"),
    (log(100, ("7.1x", 30.2, 26.3)), "printed ev_clamp_rc_dh_window_ion_ma as '7.1x'"),
    (log(100, ("nan", 30.2, 26.3)), "as 'nan'"),
    (log(100, (7.1, 30.2, 26.3)).replace("ev_clamp_fb_dh_window_ion_ma = 26.3\n", ""), "printed no ev_clamp_fb_dh_window_ion_ma"),
    (log(30, (7.1, 30.2, 26.3)), "ran ev_clamp_rc_dh at 30 ns, allowed: the 100 ns"),
])
def test_read_run_refuses_a_garbled_log(text, match):
    with pytest.raises(EvracError, match=match):
        datasheet_window.read_run(text, 100, TYP, CELLS)


# the window


def test_window_is_the_slowest_rise_met_at_both_corners():
    rows = [(1, 15.6, 18.5), (3, 15.4, 18.3), (10, 14.8, 17.7), (30, 12.9, 16.0), (100, 7.1, 10.4), (300, 0.02, 0.25)]
    assert datasheet_window.window(table(rows), "cell", 10.0) == 30


@pytest.mark.parametrize("typ, slow, widest", [(10.0, 10.0, 100), (9.99, 10.0, 30), (10.0, 9.99, 30)])
def test_window_at_the_row_either_corner(typ, slow, widest):
    rows = [(30, 12.0, 12.0), (100, typ, slow), (300, 1.0, 1.0)]
    assert datasheet_window.window(table(rows), "cell", 10.0) == widest


def test_window_stops_at_the_first_miss_from_the_fast_end():
    # a clamp that misses at 30 ns and meets the row again at 100 ns has a window of 10 ns
    rows = [(10, 12.0, 12.0), (30, 9.0, 12.0), (100, 12.0, 12.0)]
    assert datasheet_window.window(table(rows), "cell", 10.0) == 10


def test_window_of_a_clamp_missing_at_every_rise_is_none():
    assert datasheet_window.window(table([(1, 9.0, 12.0), (3, 9.0, 12.0)]), "cell", 10.0) is None


def test_window_counts_a_refusal_as_a_miss():
    refused = Refusal("cell", "window", TYP, "drew 2 uA")
    rows = {TYP: {1: {"cell": 12.0}, 3: {"cell": refused}}, SLOW: {1: {"cell": 12.0}, 3: {"cell": 12.0}}}
    assert datasheet_window.window(rows, "cell", 10.0) == 1


def test_window_without_a_corner_of_a_rise_fails():
    rows = {TYP: {1: {"cell": 12.0}, 3: {"cell": 12.0}}, SLOW: {1: {"cell": 12.0}}}
    with pytest.raises(EvracError, match="window: no figure of cell at 3 ns"):
        datasheet_window.window(rows, "cell", 10.0)


def test_window_without_runs_fails():
    with pytest.raises(EvracError, match="window: no runs of cell"):
        datasheet_window.window({}, "cell", 10.0)


# the bench against the study


def test_agreed_windows_pass():
    assert datasheet_window.agreed({"cell": 30}, {"cell": 30.0}) == {"cell": 30}


@pytest.mark.parametrize("bench", [10.0, 100.0])
def test_bench_off_the_window_fails(bench):
    with pytest.raises(EvracError, match=f"holds cell at {bench:g} ns and the study found 30 ns"):
        datasheet_window.agreed({"cell": 30}, {"cell": bench})


def test_clamp_without_a_window_fails():
    with pytest.raises(EvracError, match="gives its ion row at no listed rise"):
        datasheet_window.agreed({"cell": None}, {"cell": 30.0})


# the ion row


@pytest.mark.parametrize("pulse, edge", [(10, 20), (20, 10)])
def test_ion_row_takes_the_greater_least_of_either_edge(pulse, edge):
    rows = {("pulse", "ion_ma"): [("pulse_x", pulse, None, None)], ("edge", "ion_ma"): [("edge_x", edge, None, None)]}
    assert datasheet_window.ion_row("cell", rows) == 20.0


def test_ion_row_of_the_locked_rows():
    assert datasheet_window.ion_row("ev_clamp_rc_dh") == 10.0
    assert datasheet_window.ion_row("ev_clamp_rc_dh_x2") == 20.0


def test_cell_without_an_ion_row_fails():
    with pytest.raises(EvracError, match="limits: no min on pulse.cell_ion_ma"):
        datasheet_window.ion_row("cell", {("leak", "na"): [("leak_x", None, 5, None)]})


# the study against the bench


def study_table(typ, slow):
    return {TYP: {30: {"cell": typ}}, SLOW: {30: {"cell": slow}}}


@pytest.mark.parametrize("bench", [(12.0, 16.0), (12.11, 16.0), (12.0, 15.85)])
def test_study_within_one_percent_of_the_bench_passes(bench):
    table = study_table(12.0, 16.0)
    assert datasheet_window.matches(table, {"cell": 30}, {"cell": {TYP: bench[0], SLOW: bench[1]}}) is table


@pytest.mark.parametrize("bench, match", [((12.13, 16.0), "cell at typ_1p20V_25C gives 12 mA in the study and 12.13 mA"),
                                          ((12.0, 15.83), "cell at slow_1p08V_125C gives 16 mA in the study and 15.83 mA")])
def test_study_off_the_bench_fails(bench, match):
    with pytest.raises(EvracError, match=match):
        datasheet_window.matches(study_table(12.0, 16.0), {"cell": 30}, {"cell": {TYP: bench[0], SLOW: bench[1]}})


def test_refusal_in_the_bench_only_fails():
    refused = Refusal("cell", "window", TYP, "drew 2 uA")
    with pytest.raises(EvracError, match="is 1 uA guard in the bench and 12.0 in the study"):
        datasheet_window.matches(study_table(12.0, 16.0), {"cell": 30}, {"cell": {TYP: refused, SLOW: 16.0}})


def test_plot_writes_the_figure(tmp_path):
    refused = Refusal("ev_clamp_fb_dh", "window", SLOW, "drew 2 uA")
    rows = {corner: {rise: {"ev_clamp_rc_dh": 15.0 - rise / 30, "ev_clamp_fb_dh": refused if corner == SLOW else 26.0}
                     for rise in (1, 10, 100)} for corner in (TYP, SLOW)}
    target = tmp_path / "window.png"
    datasheet_window.plot(rows, ("ev_clamp_rc_dh", "ev_clamp_fb_dh"), {"ev_clamp_rc_dh": 10.0, "ev_clamp_fb_dh": 10.0},
                          target, "extracted netlists")
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
