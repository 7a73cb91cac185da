import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from evrac import tech, tlu

ROOT = Path(__file__).resolve().parent.parent

LOG = """
  Measurements for Transient Analysis

inom                =  -1.449107e-09
ilate               =  -2.304386e-08
vddmax              =  2.042830e+00 at=  3.003143e-05
vddmin              =  -9.477480e-01 at=  3.009143e-05
iswing              =  2.489751e-07 from=  4.900000e-05 to=  5.000000e-05

ngspice-45 done
"""

# a cell that switches on above 1.5 V and off below 0.5 V, so it holds whichever state it was pushed into
LATCHING = """.subckt stand_in VDD VSS
Shold VDD VSS VDD VSS hold_switch
.model hold_switch sw vt=1.0 vh=0.5 ron=50 roff=1e12
.ends
"""

# a cell that draws through a resistor from 40 us on, whatever the ring did
LATE = """.subckt stand_in VDD VSS
Slate VDD late_node late 0 late_switch
Rlate late_node VSS {ohms}
Vlate late 0 pwl(0 0 40u 0 40.001u 1)
.model late_switch sw vt=0.5 ron=1m roff=1e12
.ends
"""

RESISTOR = ".subckt stand_in VDD VSS\nRstand VDD VSS {ohms}\n.ends\n"


def stand_in(tmp_path, text, level, ohms=tlu.BENCH_OHMS):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(text)
    point = tlu.grid_points("stand_in", netlist, "typ", "", tlu.VDD, ohms, tmp_path / "runs", levels=[level])[0]
    return tlu.run_point(point)


# criterion

def test_nominal_current_half_a_microamp_is_judged():
    assert tlu.judge(0.5e-6, 0.5e-6, 0.0) is False


@pytest.mark.parametrize("inom", [2e-6, -2e-6])
def test_nominal_current_of_two_microamps_is_refused(inom):
    with pytest.raises(tlu.NotOff, match="inom"):
        tlu.judge(inom, 1.0, 0.0)


@pytest.mark.parametrize("ilate", [20e-3, 1e-9])
def test_current_still_swinging_by_over_1_ma_is_refused(ilate):
    assert tlu.judge(1e-9, ilate, 0.99e-3) is (ilate > 10e-3)
    with pytest.raises(tlu.NotOff, match=r"^iswing: 1.01 mA from 49 to 50 us, allowed: up to 1 mA$"):
        tlu.judge(1e-9, ilate, 1.01e-3)


@pytest.mark.parametrize("ohms, refused", [(0, True), (5, False)])
def test_an_undamped_ring_is_refused_at_zero_ohm(tmp_path, ohms, refused):
    # a capacitor alone damps nothing, so the ring of R = 0 still runs at 50 us
    result = stand_in(tmp_path, ".subckt stand_in VDD VSS\nCstand VDD VSS 1p\n.ends\n", 50, ohms)
    assert (result.get("refused") is not None) == refused
    assert (result["iswing"] > tlu.RING_LIMIT_A) == refused


@pytest.mark.parametrize("inom, limit", [(0.0, 10e-3), (20e-3, 30e-3), (25e-3, 35e-3), (30e-3, 42e-3)])
def test_latch_threshold_either_side(inom, limit):
    assert tlu.threshold(inom) == pytest.approx(limit)
    assert not tlu.latched(inom, limit - 1e-5)
    assert tlu.latched(inom, limit + 1e-5)


def test_factor_takes_over_above_25_ma():
    assert tlu.threshold(24e-3) == pytest.approx(34e-3)
    assert tlu.threshold(26e-3) == pytest.approx(1.4 * 26e-3)


@pytest.mark.parametrize("levels, found", [([5, 3, 10], 3), ([10, 3, 5], 3), ([-5, -2], -2), ([-2, -5], -2), ([], None)])
def test_lowest_latching_level_in_either_order(levels, found):
    assert tlu.lowest(levels) == found


def test_lowest_refuses_mixed_polarities():
    with pytest.raises(tech.EvracError, match="levels"):
        tlu.lowest([3, -5])


def point(level, latched, vddmax=1.3):
    return {"level": level, "latched": latched, "vddmax": vddmax}


def test_figures_without_a_latch_give_the_stated_value():
    found = tlu.figures("cell", [point(5, False), point(-5, False)])
    assert found == {"cell_latched": 0, "cell_pos_v": tlu.NO_LATCH_V, "cell_neg_v": -tlu.NO_LATCH_V, "cell_vddpk_v": 1.3}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_lowest_levels_and_highest_vdd_in_either_order(order):
    points = [point(10, True, 4.0), point(3, True, 2.5), point(2, False, 1.9), point(-20, True, 1.5), point(-5, True, 1.4)]
    found = tlu.figures("cell", points[::order])
    assert found == {"cell_latched": 4, "cell_pos_v": 3, "cell_neg_v": -5, "cell_vddpk_v": 4.0}


# log reading

def test_log_is_read():
    assert tlu.read_log(LOG) == {"inom": -1.449107e-09, "ilate": -2.304386e-08, "vddmax": 2.04283, "vddmin": -0.947748,
                                 "iswing": 2.489751e-07}


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    LOG.replace("ilate               =  -2.304386e-08\n", ""),
    LOG.replace("iswing", "swing"),
    LOG.replace("-2.304386e-08", "nan"),
    LOG.replace("inom                =  -1.449107e-09", "inom = 1.4.4e-09x"),
    LOG + "Error: measure ilate failed\n",
    "doAnalyses: TRAN:  Timestep too small; time = 3.0001e-05\n" + LOG,
])
def test_missing_empty_or_garbled_log_fails(text):
    with pytest.raises(tech.EvracError):
        tlu.read_log(text)


# deck

def test_deck_holds_one_thread_and_the_step():
    text = tlu.deck("cell", "cell.spice", 10, 5, "")
    assert "set num_threads=1" in text
    assert re.search(r"^\.tran 1n 50u 0 5n$", text, re.M)
    assert "Rring ring coil 5" in text and ".ic v(charge)=10" in text


def test_deck_at_zero_ohm_has_the_switch_alone():
    text = tlu.deck("cell", "cell.spice", -3, 0, "")
    assert "Rring" not in text and "Sring charge coil close 0" in text and ".ic v(charge)=-3" in text


@pytest.mark.parametrize("values, name", [
    ({"level": 0}, "level"), ({"level": 1001}, "level"), ({"ohms": -1}, "ohms"),
    ({"step_ns": 6}, "step_ns"), ({"step_ns": 0}, "step_ns"),
])
def test_deck_refuses_values_out_of_range(values, name):
    arguments = {"level": 10, "ohms": 5, "step_ns": 5} | values
    with pytest.raises(tech.EvracError, match=f"^{name}:"):
        tlu.deck("cell", "cell.spice", arguments["level"], arguments["ohms"], "", step_ns=arguments["step_ns"])


# stand-ins through ngspice

@pytest.mark.parametrize("ohms, latched", [(100, True), (130, False)])
def test_late_current_either_side_of_10_ma(tmp_path, ohms, latched):
    # 1.2 V over 100 ohm is 12 mA and over 130 ohm 9.2 mA, against Inom + 10 mA
    result = stand_in(tmp_path, LATE.format(ohms=ohms), 1.5)
    assert abs(result["inom"]) < 1e-8
    assert result["ilate"] == pytest.approx(1.2 / (ohms + 1), rel=0.01)
    assert result["latched"] is latched


@pytest.mark.parametrize("ohms, refused", [(1.1e6, True), (1.3e6, False)])
def test_nominal_current_either_side_of_1_ua(tmp_path, ohms, refused):
    result = stand_in(tmp_path, RESISTOR.format(ohms=ohms), 10)
    assert result["inom"] == pytest.approx(1.2 / ohms, rel=0.01)
    assert bool(result.get("refused")) is refused
    assert result["latched"] is (None if refused else False)


# the ring lifts VDD by about a third of the charge step, on the first swing of a positive charge and on the
# rebound of a negative one, and the switch holds 1.2 V over 50 + 1 ohm once it is on
@pytest.mark.parametrize("level, latched", [(1.5, False), (2, False), (3, True), (10, True), (-1.5, True)])
def test_hysteretic_stand_in_latches_once_pushed_on(tmp_path, level, latched):
    result = stand_in(tmp_path, LATCHING, level)
    assert result["latched"] is latched
    assert result["ilate"] == (pytest.approx(1.2 / 51, rel=0.01) if latched else pytest.approx(0, abs=1e-6))


# runs that stall

def fake_ngspice(stalls_at, calls, other_error=False):
    """An ngspice that writes LOG, or a stall at each maximum step in stalls_at, into the run's log."""

    def ngspice(folder, name, deck, init=True):
        step = float(re.search(r"^\.tran 1n 50u 0 (\S+)n$", deck, re.M).group(1))
        calls.append((Path(folder).name, step))
        Path(folder).mkdir(parents=True, exist_ok=True)
        log = LOG
        if step in stalls_at:
            log = "doAnalyses: TRAN:  Timestep too small; time = 3.00015e-05\nrun simulation(s) aborted\n"
        if other_error:
            log = "Error: unknown subckt: xdut vdd 0 cell\n"
        (Path(folder) / f"{name}.log").write_text(log)
        return "", 0

    return ngspice


def fake_point(tmp_path, step_ns=tlu.MAX_STEP_NS):
    return tlu.grid_points("cell", "cell.spice", "slow", "", tlu.VDD, 5, tmp_path, step_ns=step_ns, levels=[1000])[0]


def test_a_stalled_run_is_made_again_at_the_next_finer_step(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(tlu.spice, "ngspice", fake_ngspice({5.0}, calls))
    result = tlu.run_point(fake_point(tmp_path))
    assert calls == [("r5_p1000", 5.0), ("r5_p1000_step2.5ns", 2.5)]
    assert result["retry_step_ns"] == 2.5 and result["step_ns"] == tlu.MAX_STEP_NS
    assert result["folder"].endswith("r5_p1000_step2.5ns") and result["ilate"] == -2.304386e-08
    assert tlu.retry_lines([result]) == [f"cell at slow, 5 ohm, +1000 V: timestep too small at 5 ns, run again at 2.5 ns "
                                         f"in {result['folder']}"]


def test_the_finished_log_is_found_behind_a_stalled_one(tmp_path, monkeypatch):
    monkeypatch.setattr(tlu.spice, "ngspice", fake_ngspice({5.0}, []))
    result = tlu.run_point(fake_point(tmp_path))
    measured, folder = tlu.finished_log(tmp_path / "cell" / "slow" / "r5_p1000")
    assert str(folder) == result["folder"] and measured["ilate"] == result["ilate"]


def test_a_finished_log_at_the_first_step_is_taken_as_it_is(tmp_path, monkeypatch):
    monkeypatch.setattr(tlu.spice, "ngspice", fake_ngspice(set(), []))
    result = tlu.run_point(fake_point(tmp_path))
    assert tlu.finished_log(tmp_path / "cell" / "slow" / "r5_p1000")[1] == Path(result["folder"])


def test_a_stalled_log_without_its_retry_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tlu.spice, "ngspice", fake_ngspice({5.0}, []))
    tlu.run_point(fake_point(tmp_path))
    retry = tmp_path / "cell" / "slow" / "r5_p1000_step2.5ns" / "tlu.log"
    retry.unlink()
    with pytest.raises(tech.EvracError, match=f"^tlu: {re.escape(str(retry))} is missing"):
        tlu.finished_log(tmp_path / "cell" / "slow" / "r5_p1000")


def test_a_finished_log_stalled_at_every_step_fails(tmp_path):
    for name in ("r5_p1000", "r5_p1000_step2.5ns", "r5_p1000_step1ns"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "tlu.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.00015e-05\n")
    with pytest.raises(tech.EvracError, match=r"r5_p1000_step1ns/tlu.log: ngspice printed 'Timestep too small'"):
        tlu.finished_log(tmp_path / "r5_p1000")


def test_a_run_that_stalls_at_every_step_fails_at_the_last(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(tlu.spice, "ngspice", fake_ngspice({5.0, 2.5, 1.0}, calls))
    with pytest.raises(tech.EvracError, match=r"r5_p1000_step1ns/tlu.log: ngspice printed 'Timestep too small'"):
        tlu.run_point(fake_point(tmp_path))
    assert [step for _, step in calls] == [5.0, 2.5, 1.0]


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(tlu.spice, "ngspice", fake_ngspice(set(), calls, other_error=True))
    with pytest.raises(tech.EvracError, match="r5_p1000/tlu.log: ngspice printed 'Error'"):
        tlu.run_point(fake_point(tmp_path))
    assert len(calls) == 1


def test_a_run_at_the_finest_step_is_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(tlu.spice, "ngspice", fake_ngspice({1.0}, calls))
    with pytest.raises(tech.EvracError, match="Timestep too small"):
        tlu.run_point(fake_point(tmp_path, step_ns=1.0))
    assert calls == [("r5_p1000_step1ns", 1.0)]


def test_the_feedback_clamp_that_stalls_at_5_ns_finishes_at_2_5_ns(tmp_path):
    corner = {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 125}
    netlist = ROOT / "tests" / "cases" / "tlu" / "fb_stalls_at_5ns.spice"
    point = tlu.grid_points("ev_clamp_fb_dh", netlist, "slow", tlu.header(corner), tlu.VDD, 5, tmp_path, levels=[1000])[0]
    result = tlu.run_point(point)
    assert "Timestep too small" in (tmp_path / "ev_clamp_fb_dh" / "slow" / "r5_p1000" / "tlu.log").read_text()
    assert result["retry_step_ns"] == 2.5 and result["latched"] is True


def test_missing_netlist_fails(tmp_path):
    point = tlu.grid_points("stand_in", tmp_path / "none.spice", "typ", "", tlu.VDD, 5, tmp_path / "runs", levels=[3])[0]
    with pytest.raises(tech.EvracError):
        tlu.run_point(point)


# the signoff command

def bench(tmp_path, netlist_text, env=None):
    (tmp_path / "cells.spice").write_text(netlist_text)
    (tmp_path / "header.spice").write_text("* no models\n")
    environment = {**os.environ, "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_DIR": str(tmp_path / "runs"),
                   "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2"} | (env or {})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment["SPICE_USERINIT_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, "evrac/tlu.py", "bench"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=600)


def test_bench_prints_the_figures_of_each_cell(tmp_path):
    done = bench(tmp_path, LATCHING + RESISTOR.format(ohms=1e8).replace("stand_in", "quiet"))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0, done.stderr
    assert figures["stand_in_latched"] == "20" and figures["stand_in_pos_v"] == "3"
    assert figures["stand_in_neg_v"] == "-1.5"
    assert figures["quiet_latched"] == "0" and figures["quiet_pos_v"] == "10000"


def test_bench_prints_no_figure_for_a_cell_that_was_on_before_the_switch(tmp_path):
    done = bench(tmp_path, RESISTOR.format(ohms=1e5))
    assert done.returncode == 0, done.stderr
    assert "stand_in_latched" not in done.stdout and "no figure is printed" in done.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_bench_refuses_the_cell_that_was_on_and_prints_its_neighbour(tmp_path, order):
    cells = [LATCHING, RESISTOR.format(ohms=1e5).replace("stand_in", "on")][::order]
    done = bench(tmp_path, "".join(cells))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0, done.stderr
    assert figures["stand_in_latched"] == "20" and "on_latched" not in figures
    assert re.search(r"^on: 22 runs refused, first at \+1\.5 V \(inom: .*no figure is printed$", done.stdout, re.M)


def test_bench_runs_top_cells_only_and_wires_ports_by_name(tmp_path):
    # the part's ports are not VDD and VSS, so running it as a cell would fail the bench
    netlist = (".subckt part a b\nRpart a b 1e8\n.ends\n"
               ".subckt stand_in VSS VDD\nXpart VDD VSS part\nShold VDD VSS VDD VSS hold_switch\n"
               ".model hold_switch sw vt=1.0 vh=0.5 ron=50 roff=1e12\n.ends\n")
    done = bench(tmp_path, netlist)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0, done.stderr
    assert set(figures) == {"stand_in_latched", "stand_in_pos_v", "stand_in_neg_v", "stand_in_vddpk_v"}
    assert figures["stand_in_latched"] == "20" and figures["stand_in_pos_v"] == "3"
    assert (tmp_path / "runs" / "stand_in" / "typ" / "r5_p3" / "tlu.sp").read_text().count("Xdut 0 vdd stand_in") == 1


def test_bench_decks_include_the_merged_netlist_in_the_run_folder(tmp_path):
    text = LATCHING + cell_of("X1 VDD VSS part", "X2 VDD VSS part", name="quiet") + ".subckt part a b\nRpart a b 1e9\n.ends\n"
    done = bench(tmp_path, text)
    assert done.returncode == 0, done.stderr
    merged = tmp_path / "runs" / tlu.BENCH_NETLIST
    assert merged.read_text() == tlu.merge_parallel(text)
    assert f".include {merged}\n" in (tmp_path / "runs" / "quiet" / "typ" / "r5_n2" / "tlu.sp").read_text()


def test_bench_refuses_a_garbled_instance_and_writes_nothing(tmp_path):
    done = bench(tmp_path, LATCHING + cell_of("X1 VDD VSS sg13_lv_nmos w=1u", name="garbled"))
    assert done.returncode != 0
    assert done.stderr.strip().splitlines()[-1].startswith(
        f"error: netlist: {tmp_path / 'cells.spice'} has the line 'X1 VDD VSS sg13_lv_nmos w=1u', allowed:")
    assert not (tmp_path / "runs").exists()


def test_bench_refuses_a_cell_with_other_ports(tmp_path):
    done = bench(tmp_path, ".subckt three VDD VSS OUT\nRthree VDD OUT 1e8\n.ends\n")
    assert done.returncode != 0
    assert done.stderr.strip().splitlines()[-1].startswith("error: ports: three has VDD VSS OUT, allowed:")
    assert not (tmp_path / "runs").exists()


def test_bench_without_its_netlist_variable_fails(tmp_path):
    done = bench(tmp_path, LATCHING, {"SIGNOFF_NETLIST": ""})
    assert done.returncode != 0
    assert done.stderr.strip().splitlines()[-1].startswith("error: SIGNOFF_NETLIST: not set, allowed:")


# study

def judged(level, latched):
    return {"level": level, "latched": latched}


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_below_the_lowest_latch_in_either_order(order):
    results = [judged(2, False), judged(3, True), judged(10, True), judged(1.5, False)][::order]
    assert tlu.bracket(results) == (2, 3)
    assert tlu.bracket([judged(-5, True), judged(-1.5, True), judged(-20, True)][::order]) == (0.0, -1.5)
    assert tlu.bracket([judged(5, False), judged(3, False)][::order]) is None


def test_study_bisects_below_each_lowest_latch(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(LATCHING)
    corners = {"typ": {"process": "tt", "res": "typ", "temp": 25}}
    results, brackets = tlu.study({"stand_in": ("stand_in", netlist)}, corners, ohms=(5,), runs=tmp_path / "runs")
    assert len(results) == 2 * len(tlu.GRID_V) + 2 * tlu.BISECTIONS
    low, high = brackets["stand_in", "typ", 5, 1]
    # each step halves the bracket from 2 to 3 V
    assert 2 < low < high < 3 and high - low == pytest.approx(1 / 2 ** tlu.BISECTIONS, abs=1e-3)
    low, high = brackets["stand_in", "typ", 5, -1]
    assert -1.5 < high < low <= 0 and low - high == pytest.approx(1.5 / 2 ** tlu.BISECTIONS, abs=1e-3)
    table = tlu.rows(results, brackets)
    assert {(row["polarity"], row["grid"], row["bisected"]) for row in table} == {("+", 3, high_of(brackets, 1)), ("-", -1.5, high_of(brackets, -1))}


def high_of(brackets, sign):
    return brackets["stand_in", "typ", 5, sign][1]


def judged_run(level, latched, cell="cell", refused=False, vddmax=1.3):
    result = {"cell": cell, "level": level, "latched": None if refused else latched, "vddmax": vddmax}
    if refused:
        result["refused"] = "inom: 2 uA, allowed: up to 1 uA in either sense"
    return result


def test_bracket_of_a_grid_with_a_refused_run_is_none():
    assert tlu.bracket([judged(3, True), judged(2, False)]) == (2, 3)
    assert tlu.bracket([judged_run(3, True), judged_run(2, False, refused=True)]) is None


# the bench's lines

def good_grid(cell):
    return [judged_run(level, level >= 3 or level <= -1.5, cell) for level in (1.5, 2, 3, -1.5, -2)]


@pytest.mark.parametrize("order", [1, -1])
def test_cell_lines_refuse_one_cell_and_keep_the_other_in_either_order(order):
    refused = [judged_run(1.5, False, "on"), judged_run(2, False, "on", refused=True), judged_run(-3, False, "on", refused=True)]
    cells = ["good", "on"][::order]
    lines = tlu.cell_lines(cells, (good_grid("good") + refused)[::order])
    assert [line for line in lines if line.startswith("good_")] == [
        "good_latched = 3", "good_pos_v = 3", "good_neg_v = -1.5", "good_vddpk_v = 1.3"]
    refusal = [line for line in lines if line.startswith("on")]
    assert len(refusal) == 1 and refusal[0].startswith("on: 2 runs refused, first at ")
    assert refusal[0].endswith("so no figure is printed") and not any(line.startswith("on_") for line in lines)
    assert lines[0].startswith(cells[0])


def test_cell_lines_without_results_of_a_cell_fail():
    with pytest.raises(tech.EvracError, match="^results: none of missing"):
        tlu.cell_lines(["good", "missing"], good_grid("good"))


# netlists

def test_top_cells_leave_out_parts_and_second_definitions():
    text = (".SUBCKT inner a b\nR1 a b 1\n.ENDS inner\n"
            ".subckt ev_clamp_rc_dh VDD VSS params: w=1\nX1 VDD\n+ VSS inner w=2\n.ends\n"
            ".subckt ev_clamp_fb_dh VSS VDD\n.ends\n.subckt EV_CLAMP_RC_DH VSS VDD\n.ends\n")
    assert tlu.top_cells(text) == {"ev_clamp_rc_dh": ["VDD", "VSS"], "ev_clamp_fb_dh": ["VSS", "VDD"]}


@pytest.mark.parametrize("text", ["", "* no cell\nR1 a b 1\n"])
def test_netlist_without_a_subcircuit_fails(text):
    with pytest.raises(tech.EvracError, match="^netlist: .* defines no subcircuit"):
        tlu.top_cells(text)


@pytest.mark.parametrize("ports, nodes", [(["VDD", "VSS"], "vdd 0"), (["vss", "vdd"], "0 vdd")])
def test_supply_nodes_follow_the_port_names(ports, nodes):
    assert tlu.supply_nodes("cell", ports) == nodes
    assert f"Xdut {nodes} cell" in tlu.deck("cell", "cell.spice", 3, 5, "", nodes=nodes)


@pytest.mark.parametrize("ports", [[], ["VDD"], ["VDD", "VDD"], ["VDD", "VSS", "OUT"], ["VDD", "GND"]])
def test_supply_nodes_refuse_other_ports(ports):
    with pytest.raises(tech.EvracError, match="^ports: cell has .*, allowed: VDD and VSS in either order"):
        tlu.supply_nodes("cell", ports)



# the grounded-gate clamp beside its macromodel

MODEL = ".subckt ev_clamp_ggn_dh_npn VDD VSS\nRnpn VDD VSS {ohms}\n.ends ev_clamp_ggn_dh_npn\n"
CELL = ".subckt ev_clamp_ggn_dh VDD VSS\nRcell VDD VSS 1.2g\n.ends ev_clamp_ggn_dh\n"


def macromodel_pair(tmp_path, model=MODEL.format(ohms="1.2g"), cell=CELL):
    (tmp_path / "model.lib").write_text(model)
    (tmp_path / "cell.spice").write_text(cell)
    return tlu.with_macromodel(tmp_path / "cell.spice", tmp_path / "runs", model=tmp_path / "model.lib")


def test_macromodel_stands_beside_the_extracted_cell(tmp_path):
    combined, path = macromodel_pair(tmp_path)
    text = path.read_text()
    assert combined == "ev_clamp_ggn_dh_esd"
    assert tlu.top_cells(text) == {"ev_clamp_ggn_dh_esd": ["VDD", "VSS"]}
    assert "Xcell VDD VSS ev_clamp_ggn_dh\nXnpn VDD VSS ev_clamp_ggn_dh_npn" in text
    assert tlu.merge_parallel(text).count("Rcell") == 1


@pytest.mark.parametrize("ohms, latched", [(125, True), (1.2e9, False)])
def test_the_macromodel_decides_the_latch_beside_a_cell_that_cannot(tmp_path, ohms, latched):
    # a model that switches on above 1.5 V latches; a high resistor does not
    model = LATCHING.replace("stand_in", "ev_clamp_ggn_dh_npn") if ohms < 1e3 else MODEL.format(ohms=ohms)
    combined, path = macromodel_pair(tmp_path, model=model)
    point = tlu.grid_points(combined, path, "typ", "", tlu.VDD, tlu.BENCH_OHMS, tmp_path / "points", levels=[10])[0]
    assert tlu.run_point(point)["latched"] is latched


def test_macromodel_with_a_parameter_takes_its_default_and_the_given_name(tmp_path):
    (tmp_path / "model.lib").write_text(MODEL.format(ohms="{1e6 / share}").replace("VDD VSS\nR", "VDD VSS share=1\nR"))
    (tmp_path / "cell.spice").write_text(CELL)
    combined, path = tlu.with_macromodel(tmp_path / "cell.spice", tmp_path / "runs", model=tmp_path / "model.lib",
                                         combined="plain")
    assert combined == "plain" and path.name == "plain.spice"
    assert "Xnpn VDD VSS ev_clamp_ggn_dh_npn\n" in path.read_text()


def test_missing_macromodel_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(CELL)
    with pytest.raises(tech.EvracError, match="^macromodel: .* is missing"):
        tlu.with_macromodel(tmp_path / "cell.spice", tmp_path / "runs", model=tmp_path / "none.lib")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("model", ["* empty\n", MODEL.format(ohms=1).replace("VDD VSS\nR", "VDD VSS OUT\nR"),
                                   MODEL.format(ohms=1).replace("ev_clamp_ggn_dh_npn", "other_npn")])
def test_macromodel_without_its_subcircuit_fails(tmp_path, model):
    with pytest.raises(tech.EvracError, match="^macromodel: .* defines no subcircuit 'ev_clamp_ggn_dh_npn VDD VSS'"):
        macromodel_pair(tmp_path, model=model)
    assert not (tmp_path / "runs").exists()


def test_netlist_without_the_grounded_gate_clamp_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: .* has no top cell ev_clamp_ggn_dh"):
        macromodel_pair(tmp_path, cell=CELL.replace("ev_clamp_ggn_dh", "ev_clamp_rc_dh"))
    assert not (tmp_path / "runs").exists()


# parallel devices

FINGER = "X{index} VSS gate VDD VSS sg13_lv_nmos ad={ad}p pd={pd}u as=0.494p ps=2.98u w=2.6u l=0.13u pre_layout=0"


def cell_of(*lines, name="cell"):
    return f"* {name}, extracted by Magic\n.subckt {name} VDD VSS\n" + "\n".join(lines) + f"\n.ends {name}\n"


def instances(text):
    return [line for line in text.splitlines() if line[:1] in "xX"]


def totals(text):
    """Each MOS model's areas and perimeters on each node, and its fingers, from m and the instance's own values."""
    found = {}
    for line in instances(text):
        device = tlu.device_line(line, "test")
        parameters = device["parameters"]
        count = float(parameters.get("m", "1"))
        found[device["model"], "fingers"] = found.get((device["model"], "fingers"), 0) + count
        if device["model"] not in tlu.MOS_MODELS:
            continue
        drain, _, source, _ = device["nodes"]
        for node, names in ((drain, ("ad", "pd")), (source, ("as", "ps"))):
            for name in names:
                key = device["model"], node, name[0]
                found[key] = found.get(key, 0.0) + count * tlu.spice.spice_number(parameters[name])
    return found


def test_two_parallel_fingers_merge_with_their_sums_kept():
    text = cell_of(FINGER.format(index=1, ad=0.884, pd=5.88), FINGER.format(index=2, ad=0.494, pd=2.98), "Cw0 VDD VSS 8.7e-15")
    merged = tlu.merge_parallel(text)
    assert instances(merged) == ["X1 VSS gate VDD VSS sg13_lv_nmos ad=6.89e-13 pd=4.43e-06 as=4.94e-13 ps=2.98e-06 w=2.6u "
                                 "l=0.13u pre_layout=0 m=2"]
    assert totals(merged) == pytest.approx(totals(text))
    assert "Cw0 VDD VSS 8.7e-15" in merged.splitlines() and merged.splitlines()[-1] == ".ends cell"


def test_drain_and_source_swapped_merge_with_the_areas_on_their_nodes():
    swapped = "X2 VDD gate VSS VSS sg13_lv_nmos ad=0.494p pd=2.98u as=0.884p ps=5.88u w=2.6u l=0.13u pre_layout=0"
    text = cell_of(FINGER.format(index=1, ad=0.494, pd=2.98), swapped)
    merged = tlu.merge_parallel(text)
    assert len(instances(merged)) == 1 and instances(merged)[0].startswith("X1 VSS gate VDD VSS sg13_lv_nmos ")
    assert totals(merged) == pytest.approx(totals(text))
    assert totals(merged)["sg13_lv_nmos", "VDD", "a"] == pytest.approx(0.494e-12 + 0.884e-12)


OTHER = {
    "w": FINGER.format(index=2, ad=0.494, pd=2.98).replace("w=2.6u", "w=2.4u"),
    "nets": FINGER.format(index=2, ad=0.494, pd=2.98).replace("VSS gate VDD VSS", "VSS rc VDD VSS"),
    "bulk": FINGER.format(index=2, ad=0.494, pd=2.98).replace("VSS gate VDD VSS", "VSS gate VDD VDD"),
    "model": FINGER.format(index=2, ad=0.494, pd=2.98).replace("sg13_lv_nmos", "sg13_hv_nmos"),
    "pre_layout": FINGER.format(index=2, ad=0.494, pd=2.98).replace("pre_layout=0", "pre_layout=1"),
    "m": FINGER.format(index=2, ad=0.494, pd=2.98) + " m=2",
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("differs", sorted(OTHER))
def test_fingers_that_differ_do_not_merge_in_either_order(differs, order):
    lines = [FINGER.format(index=1, ad=0.494, pd=2.98), OTHER[differs]][::order]
    merged = tlu.merge_parallel(cell_of(*lines))
    assert instances(merged) == lines


@pytest.mark.parametrize("order", [1, -1])
def test_a_finger_whose_model_computes_its_areas_stays_apart_in_either_order(order):
    # as=0 makes the kit's model compute every area from the geometry, so a mean would change the device
    computed = "X2 VSS rc VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=4u pre_layout=0"
    given = "X3 VSS rc VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.10591n ps=0.59321m w=2u l=4u pre_layout=0"
    lines = [computed, given][::order]
    assert instances(tlu.merge_parallel(cell_of(*lines))) == lines
    twice = instances(tlu.merge_parallel(cell_of(computed, computed.replace("X2", "X4"), given)))
    assert twice == ["X2 VSS rc VSS VSS sg13_hv_nmos ad=3.8e-13 pd=2.38e-06 as=0 ps=0 w=2u l=4u pre_layout=0 m=2", given]


def test_existing_m_is_multiplied():
    finger = FINGER.format(index=1, ad=0.494, pd=2.98) + " m=3"
    merged = tlu.merge_parallel(cell_of(finger, finger.replace("X1", "X2")))
    assert instances(merged) == [finger.replace("m=3", "m=6").replace("0.494p", "4.94e-13").replace("2.98u", "2.98e-06")]


def test_series_rppd_bodies_stay_apart():
    lines = ["X5 net_1 VDD VSS rppd l=76u w=0.5u", "X20 net_0 net_84 VSS rppd l=76u w=0.5u",
             "X26 net_1 net_84 VSS rppd l=76u w=0.5u", "X32 net_0 rc VSS rppd l=76u w=0.5u"]
    assert instances(tlu.merge_parallel(cell_of(*lines))) == lines


def test_parallel_rppd_bodies_merge_only_with_every_parameter_equal():
    body = "X5 rc VDD VSS rppd l=76u w=0.5u"
    assert instances(tlu.merge_parallel(cell_of(body, body.replace("X5", "X6")))) == [body + " m=2"]
    for other in ("X6 rc VDD VSS rppd l=38u w=0.5u", "X6 VDD rc VSS rppd l=76u w=0.5u", "X6 rc VDD VSS rppd l=76u w=0.5u b=1"):
        for lines in ([body, other], [other, body]):
            assert instances(tlu.merge_parallel(cell_of(*lines))) == lines


def test_parallel_capacitors_and_other_lines_are_kept():
    lines = ["Cw0 VDD VSS 8.7e-15", "Cw1 VDD VSS 8.7e-15", "Rfloat0 net_8 0 1e15",
             "X7 VDD VSS cap_cmim w=7u l=7u", "X8 VDD VSS cap_cmim w=7u l=7u"]
    assert tlu.merge_parallel(cell_of(*lines)) == cell_of(*lines)


def test_devices_of_two_subcircuits_do_not_merge():
    text = cell_of(FINGER.format(index=1, ad=0.494, pd=2.98)) + cell_of(FINGER.format(index=1, ad=0.494, pd=2.98), name="other")
    assert tlu.merge_parallel(text) == text


def test_continued_lines_are_read():
    finger = FINGER.format(index=1, ad=0.494, pd=2.98)
    continued = finger.replace(" w=2.6u", "\n+ w=2.6u").replace("X1", "X2")
    assert instances(tlu.merge_parallel(cell_of(finger, continued)))[0].endswith(" m=2")


@pytest.mark.parametrize("line", [
    "X1 VSS gate VDD sg13_lv_nmos w=2.6u l=0.13u",
    "X1 VSS gate VDD VSS sg13_lv_nmos w=2.6u l",
    "X1 VSS gate VDD VSS sg13_lv_nmos w=2.6u l = 0.13u",
    "X1 VSS gate VDD VSS sg13_lv_nmos w=2.6u w=2.4u",
    "X1 VSS gate VDD VSS sg13_lv_nmos ad=big w=2.6u",
    "X1 rc VDD VSS rppd l=76u w=0.5u m=two",
    "X1 sg13_lv_nmos",
    "X1 VSS gate VDD VSS sg13_lv_nmos w=2.6u $ clamp",
])
def test_a_garbled_instance_fails_naming_its_line(line):
    text = cell_of(FINGER.format(index=2, ad=0.494, pd=2.98), line)
    with pytest.raises(tech.EvracError, match=f"^netlist: cells.spice has the line '{re.escape(line)}', allowed: "):
        tlu.merge_parallel(text, "cells.spice")


def test_the_extracted_clamps_keep_their_sums(extracted):
    # the SCR holds only its dummy gate, one instance a half, which merge into one
    for cell in tlu.CLAMPS:
        text = extracted(cell).read_text()
        merged = tlu.merge_parallel(text)
        if cell == tlu.SCR:
            assert len(instances(merged)) == 1 < len(instances(text)) == 2
        else:
            assert len(instances(merged)) <= 12 < len(instances(text))
        assert totals(merged) == pytest.approx(totals(text))
        assert [line for line in merged.splitlines() if line[:1] in "CR"] == [line for line in text.splitlines() if line[:1] in "CR"]


def test_the_feedback_clamp_gives_the_same_verdicts_merged_and_as_extracted(extracted, tmp_path):
    text = extracted(tlu.FEEDBACK_CLAMP).read_text()
    (tmp_path / "extracted.spice").write_text(text)
    (tmp_path / "merged.spice").write_text(tlu.merge_parallel(text))
    corner = {"process": "tt", "res": "typ", "cap": "typ", "temp": 25}
    points = [tlu.grid_points(tlu.FEEDBACK_CLAMP, tmp_path / f"{name}.spice", "typ", tlu.header(corner), tlu.VDD, 5,
                              tmp_path / name, levels=[3, 2])
              for name in ("extracted", "merged")]
    extracted_runs, merged_runs = (tlu.run_all(found, workers=2) for found in points)
    assert [run["latched"] for run in merged_runs] == [run["latched"] for run in extracted_runs]
    assert merged_runs[0]["latched"] is True
    assert "m=24" in (tmp_path / "merged.spice").read_text()

# study without ngspice

CORNERS = {"typ_1p20V_25C": {"process": "tt", "res": "typ", "temp": 25},
           "slow_1p08V_125C": {"process": "ss", "res": "wcs", "temp": 125}}


def fake_runs(thresholds, refused_levels=(), per_ohm=0.0):
    """A run_all that latches each label at or beyond its threshold of each polarity, moved out by per_ohm V an ohm."""
    started = []

    def run_all(points, workers=None, progress=None, own_init=True):
        started.append(len(points))
        found = []
        for point in points:
            result = {key: value for key, value in point.items() if key not in ("header", "netlist")}
            positive, negative = (level and level + per_ohm * point["ohms"] * (1 if level > 0 else -1)
                                  for level in thresholds.get(point["label"], (None, None)))
            latched = bool(positive and point["level"] >= positive or negative and point["level"] <= negative)
            result.update(inom=1e-9, ilate=25e-3 if latched else 1e-9, vddmax=1.2 + abs(point["level"]) / 100,
                          vddmin=1.2 - abs(point["level"]) / 100, latched=latched)
            if point["level"] in refused_levels:
                result.update(latched=None, refused="inom: 2 uA, allowed: up to 1 uA in either sense")
            found.append(result)
        return found

    return run_all, started


def designs_in(tmp_path, names):
    found = {}
    for name in names:
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(f".subckt {name} VDD VSS\nR1 VDD VSS 1e9\n.ends\n")
        found[name] = (name, netlist)
    return found


def test_study_bisects_every_design_that_latches_in_both_polarities(tmp_path, monkeypatch):
    run_all, started = fake_runs({"fb": (2.7, -0.4), "fault": (4.2, -1.6)})
    monkeypatch.setattr(tlu, "run_all", run_all)
    monkeypatch.setattr(tlu, "header", lambda corner: "")
    results, brackets = tlu.study(designs_in(tmp_path, ["rc", "fb", "fault"]), CORNERS, runs=tmp_path / "runs")
    grid = 3 * len(CORNERS) * len(tlu.STUDY_OHMS) * 2 * len(tlu.GRID_V)
    latching = 2 * len(CORNERS) * len(tlu.STUDY_OHMS) * 2
    assert started == [grid] + [latching] * tlu.BISECTIONS and len(results) == grid + latching * tlu.BISECTIONS
    assert {key[0] for key in brackets} == {"fb", "fault"}
    for corner in CORNERS:
        for ohms in tlu.STUDY_OHMS:
            assert brackets["fb", corner, ohms, 1] == (2.6875, 2.75)
            assert brackets["fb", corner, ohms, -1] == (-0.375, -0.4688)
            assert brackets["fault", corner, ohms, 1] == (4.125, 4.25)
            assert brackets["fault", corner, ohms, -1] == (-1.5938, -1.625)
    table = tlu.rows(results, brackets)
    assert len(table) == 3 * len(CORNERS) * len(tlu.STUDY_OHMS) * 2
    assert {(row["polarity"], row["grid"], row["bisected"]) for row in table if row["label"] == "fb"} == {
        ("+", 3, 2.75), ("-", -1.5, -0.4688)}
    assert {(row["polarity"], row["grid"], row["bisected"]) for row in table if row["label"] == "fault"} == {
        ("+", 5, 4.25), ("-", -2, -1.625)}
    assert all(row["grid"] is None and row["bisected"] is None for row in table if row["label"] == "rc")


def test_study_runs_on_merged_copies_and_keeps_the_extracted_ones(tmp_path, monkeypatch):
    seen = set()
    run_all, _ = fake_runs({})

    def recording(points, workers=None, progress=None, own_init=True):
        seen.update(point["netlist"] for point in points)
        return run_all(points, workers, progress, own_init)

    monkeypatch.setattr(tlu, "run_all", recording)
    monkeypatch.setattr(tlu, "header", lambda corner: "")
    designs = designs_in(tmp_path, ["rc"])
    text = designs["rc"][1].read_text().replace("R1 VDD VSS 1e9", "X1 rc VDD VSS rppd l=76u w=0.5u\nX2 rc VDD VSS rppd l=76u w=0.5u")
    designs["rc"][1].write_text(text)
    tlu.study(designs, {"typ": CORNERS["typ_1p20V_25C"]}, ohms=(5,), runs=tmp_path / "runs")
    copies = tmp_path / "runs" / "netlists"
    assert seen == {str((copies / "rc_merged.spice").resolve())}
    assert (copies / "rc.spice").read_text() == text
    assert instances((copies / "rc_merged.spice").read_text()) == ["X1 rc VDD VSS rppd l=76u w=0.5u m=2"]


def test_study_stops_the_bisection_of_a_row_at_a_refused_probe(tmp_path, monkeypatch):
    # the first probe below +3 V is 2.5 V, refused; the row keeps its grid runs and shows the refusal
    run_all, _ = fake_runs({"fb": (2.7, -1.5)}, refused_levels=(2.5,))
    monkeypatch.setattr(tlu, "run_all", run_all)
    monkeypatch.setattr(tlu, "header", lambda corner: "")
    results, brackets = tlu.study(designs_in(tmp_path, ["fb"]), {"typ": CORNERS["typ_1p20V_25C"]}, ohms=(5,),
                                  runs=tmp_path / "runs")
    assert ("fb", "typ", 5, 1) not in brackets and ("fb", "typ", 5, -1) in brackets
    assert len(results) == 2 * len(tlu.GRID_V) + 1 + tlu.BISECTIONS
    positive = tlu.find_row(tlu.rows(results, brackets), "fb", "typ", 5, "+")
    assert positive["refused"] == 1 and tlu.row_text(positive, "grid") == "1 run refused"


def test_study_refuses_a_netlist_without_its_cell_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(tlu, "run_all", fake_runs({})[0])
    designs = designs_in(tmp_path, ["rc"])
    designs["fb"] = ("fb", designs["rc"][1])
    with pytest.raises(tech.EvracError, match="^netlist: .* has no top cell fb"):
        tlu.study(designs, CORNERS, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# report on fake results

TYPICAL = "typ_1p20V_25C"
RUN = {"date": "2026-01-01", "commit": "abc1234", "typical": TYPICAL, "plot": f"+3 V through 5 ohm at {TYPICAL}",
       "plot_ma": 25.5, "plot_na": 1.34}


def study_of(tmp_path, monkeypatch, thresholds, refused_levels=(), labels=None):
    run_all, _ = fake_runs(thresholds, refused_levels, per_ohm=0.1)
    monkeypatch.setattr(tlu, "run_all", run_all)
    monkeypatch.setattr(tlu, "header", lambda corner: "")
    designs = designs_in(tmp_path, [label for label in labels or tlu.CLAMPS])
    designs[tlu.FAULT_LABEL] = designs_in(tmp_path, ["ev_clamp_rc_dh"])["ev_clamp_rc_dh"]
    designs[tlu.MACROMODEL_LABEL] = designs_in(tmp_path, ["ev_clamp_ggn_dh_esd"])["ev_clamp_ggn_dh_esd"]
    designs[tlu.SCR_LABEL] = designs_in(tmp_path, ["ev_scr_qn_dh_esd"])["ev_scr_qn_dh_esd"]
    results, brackets = tlu.study(designs, CORNERS, runs=tmp_path / "runs")
    return tlu.rows(results, brackets), results


SHARES = [("plain SCR", "7.42 V at 0.1 mA", "0.977 V at 34.3 mA", "223 mA at Vh, holds at 188 mA", "103 mA at Vh, holds at 86.9 mA"),
          ("0.857, the model's own", "7.4 V at 0.1 mA", "1.019 V at 213.6 mA", "181 mA at Vh, holds at 180 mA", "61 mA at Vh, drops")]


def report_of(tmp_path, monkeypatch, thresholds, refused_levels=(), labels=None):
    table, results = study_of(tmp_path, monkeypatch, thresholds, refused_levels, labels)
    return tlu.report(table, results, RUN, "tlu_waves.png", SHARES), table


LATCHES = {"ev_clamp_fb_dh": (2.7, -0.4), tlu.FAULT_LABEL: (2.7, -0.1)}


def section(text, title):
    start = text.index(f"\n{title}\n{'-' * len(title)}\n")
    following = re.search(r"\n[^\n]+\n-{3,}\n", text[start + 1:])
    return text[start:start + 1 + following.start()] if following else text[start:]


def test_report_has_the_sections_in_order(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES)
    titles = ["ev_clamp_rc_dh", "ev_clamp_rc_dh_x2", "ev_clamp_fb_dh", "ev_clamp_ggn_dh", "ev_scr_qn_dh", "Beside the book",
              f"Planted fault {tlu.FAULT}", "Run"]
    places = [text.index(f"\n{title}\n{'-' * len(title)}\n") for title in titles]
    assert places == sorted(places)
    assert places[2] < text.index(".. image:: tlu_waves.png") < places[3]
    # 8 designs, 2 corners, 5 resistances and 22 levels, then 4 probes in each of the 40 latching rows
    assert "from 1920 ngspice runs and two more for the figure" in " ".join(text.split())


def test_report_of_the_grounded_gate_clamp_gives_both_models(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES)
    words = " ".join(section(text, "ev_clamp_ggn_dh").split())
    assert "and it has no latching path. Its rows read none up to 1 kV" in words
    assert "a holding voltage below 1.2 V. Its rows read none up to 1 kV" in words
    assert words.count("none up to 1 kV none up to 1 kV") == 40


def test_report_names_a_latch_of_the_macromodel(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, {**LATCHES, tlu.MACROMODEL_LABEL: (3, -3)})
    words = " ".join(section(text, "ev_clamp_ggn_dh").split())
    assert "20 of its 20 rows show a latch, so the model's NPN holds at the supply." in words
    assert "and it has no latching path. Its rows read none up to 1 kV" in words


def test_report_of_the_rc_clamps_says_they_read_no_latch(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES)
    for title in ("ev_clamp_rc_dh", "ev_clamp_rc_dh_x2"):
        words = " ".join(section(text, title).split())
        assert "has no feedback path, so it has no latching path in the kit's models" in words
        assert "Its rows read none up to 1 kV at every corner and resistance." in words
        assert words.count("none up to 1 kV none up to 1 kV") == 20
    words = " ".join(section(text, "ev_clamp_rc_dh_x2").split())
    assert re.search(r"Its highest VDD at R = 5 ohm and typ_1p20V_25C is 11\.2 V, against 11\.2 V for ev_clamp_rc_dh\.", words)


def test_report_of_the_feedback_clamp_gives_its_levels_and_the_book(tmp_path, monkeypatch):
    text, table = report_of(tmp_path, monkeypatch, LATCHES)
    words = " ".join(section(text, "ev_clamp_fb_dh").split())
    assert "section 8.1.1.3" in words and "section 8.1.2" in words
    assert "Table 8.1 of the book" in " ".join(section(text, "Beside the book").split())
    at_bench = [tlu.find_row(table, "ev_clamp_fb_dh", TYPICAL, 5, polarity)["bisected"] for polarity in "+-"]
    assert f"At R = 5 ohm and {TYPICAL} its bisected levels are {at_bench[0]:+.4g} V and {at_bench[1]:+.4g} V." in words
    positive = sorted(row["bisected"] for row in table if row["label"] == "ev_clamp_fb_dh" and row["polarity"] == "+")
    assert f"Over every positive row they run from {positive[0]:+.4g} V to {positive[-1]:+.4g} V." in words
    assert "A latched run draws 25 mA at typ_1p20V_25C and 25 mA at slow_1p08V_125C at 50 us." in words
    assert re.search(r"NMOS \+ PMOS feedback +book, Table 8\.1 +\+12 V +-4 V", text)
    assert re.search(r"RC-based detection +book, Table 8\.1 +> \+1 kV +> -1 kV", text)
    assert re.search(rf"ev_clamp_fb_dh +this bench, 5 ohm, {TYPICAL} +\{at_bench[0]:+.4g} V +{at_bench[1]:+.4g} V", text)
    assert re.search(rf"ev_clamp_rc_dh_x2 +this bench, 5 ohm, {TYPICAL} +none up to 1 kV +none up to 1 kV", text)
    assert "At 50 us the feedback clamp draws 25.5 mA and ev_clamp_rc_dh 1.34 nA." in words


def test_report_names_a_latch_in_a_clamp_without_feedback(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, {**LATCHES, "ev_clamp_rc_dh_x2": (200, -500)})
    words = " ".join(section(text, "ev_clamp_rc_dh_x2").split())
    assert "20 of its 20 rows show a latch, so its netlist must be checked for a feedback path." in words
    assert "Its rows read none" not in words
    assert "Its rows read none up to 1 kV" in " ".join(section(text, "ev_clamp_rc_dh").split())


def test_report_shows_refused_rows(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES, refused_levels=(1000, -1000))
    words = " ".join(text.split())
    assert "20 of its 20 rows hold refused runs." in words
    # every row of the eight tables, and the three clamps' rows of the book's table
    assert words.count("1 run refused 1 run refused") == 160 + 3
    assert "No positive row latched without a refused run." in words
    assert "160 runs were refused" in words and "No run was refused" not in words
    assert "160 were not off before the switch." in words


def test_report_names_the_runs_made_again(tmp_path, monkeypatch):
    table, results = study_of(tmp_path, monkeypatch, LATCHES)
    assert "stopped with a time step" not in tlu.report(table, results, RUN, "tlu_waves.png", SHARES)
    for result, step in zip(results[::100], (2.5, 1.0, 2.5)):
        result["retry_step_ns"] = step
    words = " ".join(tlu.report(table, results, RUN, "tlu_waves.png", SHARES).split())
    assert "3 runs stopped with a time step too small at 5 ns and were made again at 2.5 and 1 ns." in words
    results[100]["retry_step_ns"] = None
    words = " ".join(tlu.report(table, results, RUN, "tlu_waves.png", SHARES).split())
    assert "2 runs stopped with a time step too small at 5 ns and were made again at 2.5 ns." in words


def test_report_without_the_x2_fails(tmp_path, monkeypatch):
    with pytest.raises(tech.EvracError, match="^results: "):
        report_of(tmp_path, monkeypatch, LATCHES, labels=["ev_clamp_rc_dh", "ev_clamp_fb_dh"])


@pytest.mark.parametrize("order", [1, -1])
def test_latched_current_by_corner_in_either_order(order):
    results = [{"label": "fb", "corner": corner, "latched": latched, "ilate": ilate}
               for corner, latched, ilate in [("typ", True, 25.5e-3), ("typ", True, 25.1e-3), ("typ", False, 1e-9),
                                              ("slow", True, 18.8e-3), ("slow", None, 30e-3)]][::order]
    text = tlu.latched_current_text(results, "fb")
    assert "25.1 to 25.5 mA at typ" in text and "18.8 mA at slow" in text
    assert tlu.latched_current_text(results, "other") == "No run latched."


def test_find_row_needs_exactly_one():
    row = {"label": "fb", "corner": "typ", "ohms": 5, "polarity": "+"}
    assert tlu.find_row([row], "fb", "typ", 5, "+") is row
    for table in ([], [row, dict(row)]):
        with pytest.raises(tech.EvracError, match="^results: [02] rows of fb"):
            tlu.find_row(table, "fb", "typ", 5, "+")


# the figure's pair through ngspice

def plot_designs(tmp_path, feedback, clean):
    found = {}
    for label, text in ((tlu.FEEDBACK_CLAMP, feedback), ("ev_clamp_rc_dh", clean)):
        netlist = tmp_path / f"{label}.spice"
        netlist.write_text(text.replace("stand_in", label))
        found[label] = (label, netlist)
    return found


def plot_table(grid=3, refused=0):
    return [{"label": tlu.FEEDBACK_CLAMP, "corner": "typ", "ohms": 5, "polarity": "+", "grid": grid, "refused": refused}]


def test_plot_pair_runs_both_clamps_at_the_feedback_clamps_level(tmp_path):
    designs = plot_designs(tmp_path, LATCHING, RESISTOR.format(ohms=1e8))
    latched, clean = tlu.plot_pair(plot_table(), designs, {"typ": CORNERS["typ_1p20V_25C"]}, "typ", tmp_path / "plot")
    assert (latched["label"], latched["level"], latched["latched"]) == (tlu.FEEDBACK_CLAMP, 3, True)
    assert (clean["label"], clean["level"], clean["latched"]) == ("ev_clamp_rc_dh", 3, False)
    assert all((Path(run["folder"]) / "waves.txt").is_file() for run in (latched, clean))
    merged = (tmp_path / "plot" / "netlists" / "ev_clamp_fb_dh_merged.spice").resolve()
    assert f".include {merged}\n" in (Path(latched["folder"]) / "tlu.sp").read_text()


def test_plot_pair_refuses_a_latched_rc_clamp(tmp_path):
    designs = plot_designs(tmp_path, LATCHING, LATCHING)
    with pytest.raises(tech.EvracError, match="^plot: ev_clamp_fb_dh latched, ev_clamp_rc_dh latched at \\+3 V"):
        tlu.plot_pair(plot_table(), designs, {"typ": CORNERS["typ_1p20V_25C"]}, "typ", tmp_path / "plot")


@pytest.mark.parametrize("table", [plot_table(grid=None), plot_table(refused=1), []])
def test_plot_pair_needs_a_latch_of_the_feedback_clamp(tmp_path, table):
    designs = plot_designs(tmp_path, LATCHING, RESISTOR.format(ohms=1e8))
    with pytest.raises(tech.EvracError, match="^ev_clamp_fb_dh: no latch at typ and 5 ohm"):
        tlu.plot_pair(table, designs, {"typ": CORNERS["typ_1p20V_25C"]}, "typ", tmp_path / "plot")
    assert not (tmp_path / "plot").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_refusals_are_told_by_cause_in_either_order(order):
    results = [{"label": "ggn", "ohms": 0, "refused": "iswing: 33 mA from 49 to 50 us, allowed: up to 1 mA"},
               {"label": "rc", "ohms": 0, "refused": "iswing: 9.9 mA from 49 to 50 us, allowed: up to 1 mA"},
               {"label": "fb", "ohms": 5, "refused": "inom: 2 uA, allowed: up to 1 uA in either sense"},
               {"label": "fb", "ohms": 5, "latched": True}][::order]
    assert tlu.refusal_text(results) == ("2 still rang at 50 us, all at R = 0 ohm, in the rows of ggn, rc. "
                                         "1 was not off before the switch.")


def test_report_of_the_scr_gives_its_shares_against_the_supply(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, {**LATCHES, tlu.SCR_LABEL: (20, -50)})
    words = " ".join(section(text, "ev_scr_qn_dh").split())
    assert "dummy-gate nmos, held off with its gate on VSS, so it has no latching path in them. Its rows read none" in words
    assert "20 of its 20 rows show a latch, so the model's SCR holds at the supply." in words
    assert "finding 12" in words
    assert re.search(r"0\.857, the model's own +7\.4 V at 0\.1 mA +1\.019 V at 213\.6 mA +181 mA at Vh, holds at 180 mA", text)
    assert "supply at 1.2 V" in text and "supply at 1.08 V" in text

