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
    assert tlu.judge(0.5e-6, 0.5e-6) is False


@pytest.mark.parametrize("inom", [2e-6, -2e-6])
def test_nominal_current_of_two_microamps_is_refused(inom):
    with pytest.raises(tlu.NotOff, match="inom"):
        tlu.judge(inom, 1.0)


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
    assert tlu.read_log(LOG) == {"inom": -1.449107e-09, "ilate": -2.304386e-08, "vddmax": 2.04283, "vddmin": -0.947748}


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    LOG.replace("ilate               =  -2.304386e-08\n", ""),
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
