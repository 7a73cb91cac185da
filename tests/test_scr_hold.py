import subprocess
import sys
from pathlib import Path

import pytest

from evrac import spice, tech

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "scr_hold.py"
CASES = ROOT / "tests" / "cases" / "scr_hold"

scr_hold = spice.bench_module("scr_hold")

SHORT = {"low": 1e-4, "top": 3.0, "steps": 100}


def data_text(up, down=None, sweep=SHORT):
    """wrdata lines of a sweep whose voltage is up(I) on the way up and down(I) on the way back."""
    down = down or up
    currents = scr_hold.forced(scr_hold.check_sweep(**sweep))
    middle = len(currents) // 2
    lines = []
    for index, current in enumerate(currents):
        volts = up(current) if index <= middle else down(current)
        lines.append(f"{index / sweep['steps']:.6e} {current:.9e} {index / sweep['steps']:.6e} {volts:.9e}")
    return "\n".join(lines) + "\n"


def snapping(current, hold_a=20e-3, hold_v=1.5):
    """5 V at 1 mA, then down to hold_v at hold_a and 0.5 ohm above it."""
    if current <= 1e-3:
        return 5.0 * current / 1e-3
    if current <= hold_a:
        return 5.0 - (5.0 - hold_v) * (current - 1e-3) / (hold_a - 1e-3)
    return hold_v + 0.5 * (current - hold_a)


def points(text, sweep=SHORT):
    return scr_hold.read_points(text, sweep)


# stand-ins run through the deck

def test_stand_in_with_a_known_holding_point(tmp_path):
    found = scr_hold.figures(scr_hold.run(tmp_path, CASES / "standin_table.lib", "standin_table"))
    assert found["latched"]
    assert (found["trigger_v"], found["trigger_a"]) == pytest.approx((5.0, 1e-3), rel=0.01)
    assert found["hold_v"] == pytest.approx(1.5, abs=1e-3) and found["hold_a"] == pytest.approx(20e-3, rel=0.01)


def test_stand_in_that_never_latches_reads_no_latch(tmp_path):
    found = scr_hold.figures(scr_hold.run(tmp_path, CASES / "standin_diode.lib", "standin_diode"))
    assert not found["latched"] and found["top_a"] == pytest.approx(3.0, rel=1e-3)
    assert scr_hold.text(found).startswith("no latch by 3 A, ")


def test_deck_holds_the_sweep_and_the_share():
    text = scr_hold.deck(scr_hold.MODEL, scr_hold.INSERTED, 0.5)
    assert "dc Vstep 0 2 0.0005" in text and "set num_threads=1" in text
    assert "Xdut dut 0 ev_scr_qn_dh_scr_qn share=0.5\n" in text
    assert "Xdut dut 0 ev_scr_qn_dh_scr\n" in scr_hold.deck(scr_hold.MODEL, scr_hold.PLAIN)


def test_forced_currents_run_up_and_back():
    currents = scr_hold.forced(SHORT)
    assert len(currents) == 201 and currents[0] == currents[-1] == pytest.approx(1e-4)
    assert currents[100] == pytest.approx(3.0) and currents[99] == currents[101]


# refused inputs, and no file written

def test_missing_model_writes_nothing(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^model: .* is missing, allowed: "):
        scr_hold.run(tmp_path / "run", tmp_path / "none.lib", "standin_table")
    assert not (tmp_path / "run").exists()


def test_unknown_subckt_writes_nothing(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^subckt: .* holds no .subckt nothing, allowed: "):
        scr_hold.run(tmp_path / "run", CASES / "standin_table.lib", "nothing")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("sweep, message", [
    ({"top": 2.999}, r"^top: 2.999 A, allowed: 3 to 10 A$"),
    ({"top": 10.001}, r"^top: 10.001 A, allowed: 3 to 10 A$"),
    ({"top": "3"}, r"^top: '3' A, allowed: 3 to 10 A$"),
    ({"low": None}, r"^low: None A, allowed: above 0 and below a tenth of the top, 0.3 A$"),
    ({"steps": 99}, r"^steps: 99, allowed: a whole number from 100 to 20000$"),
    ({"steps": 20001}, r"^steps: 20001, allowed: a whole number from 100 to 20000$"),
    ({"steps": 2000.0}, r"^steps: 2000.0, allowed: a whole number from 100 to 20000$"),
    ({"low": 0.0}, r"^low: 0.0 A, allowed: above 0 and below a tenth of the top, 0.3 A$"),
    ({"low": 0.3}, r"^low: 0.3 A, allowed: above 0 and below a tenth of the top, 0.3 A$"),
])
def test_sweep_just_past_each_limit(sweep, message, tmp_path):
    with pytest.raises(tech.EvracError, match=message):
        scr_hold.run(tmp_path / "run", CASES / "standin_table.lib", "standin_table", sweep=sweep)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("sweep", [{"top": 3.0}, {"top": 10.0}, {"steps": 100}, {"steps": 20000}, {"low": 0.2999}])
def test_sweep_at_each_limit(sweep):
    assert scr_hold.check_sweep(**sweep)


@pytest.mark.parametrize("share", [-0.001, 1.0, "0.5", float("nan")])
def test_share_refused(share, tmp_path):
    with pytest.raises(tech.EvracError, match=r"^share: .*, allowed: none, or 0 up to below 1$"):
        scr_hold.run(tmp_path / "run", scr_hold.MODEL, scr_hold.INSERTED, share)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("share", [None, 0.0, 0.999])
def test_share_at_its_limits(share):
    assert scr_hold.check_share(share) == share


# reading the log and the points

def test_points_round_trip():
    found = points(data_text(snapping))
    assert len(found) == 201 and found[100]["i"] == pytest.approx(3.0)
    assert found[100]["v"] == pytest.approx(snapping(3.0))


def test_garbled_point():
    lines = data_text(snapping).splitlines()
    lines[6] = lines[6].replace(lines[6].split()[3], "1.2.3")
    with pytest.raises(tech.EvracError, match=r"^data: point 7 is '.* 1.2.3', allowed: 4 finite numbers$"):
        points("\n".join(lines))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], r"^data: 200 points, allowed: 201, 100 steps each way and the top$"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0] + " nan"] + lines[4:], r"^data: point 4 is .*, allowed: 4 finite numbers$"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], r"^data: point 4 is .*, allowed: 4 finite numbers$"),
])
def test_broken_points(change, message):
    with pytest.raises(tech.EvracError, match=message):
        points("\n".join(change(data_text(snapping).splitlines())))


@pytest.mark.parametrize("fraction, passes", [(0.999e-3, True), (1.001e-3, False)])
def test_current_just_inside_and_past_the_forced_one(fraction, passes):
    lines = data_text(snapping).splitlines()
    words = lines[50].split()
    words[1] = f"{float(words[1]) * (1 + fraction):.12e}"
    lines[50] = " ".join(words)
    if passes:
        assert len(points("\n".join(lines))) == 201
    else:
        with pytest.raises(tech.EvracError, match=r"^data: point 51 carries .* A, allowed: the forced .* A$"):
            points("\n".join(lines))


@pytest.mark.parametrize("text, message", [
    ("", r"^log: empty, allowed: "),
    ("Circuit: * scr_hold\n", r"^log: no scr_hold_done line, allowed: "),
    ("Circuit: * scr_hold\nWarning: Dynamic gmin stepping failed\nscr_hold_done\n", r"^log: ngspice printed 'gmin stepping failed', "),
    ("Circuit: * scr_hold\nError: no such vector v(anode)\nscr_hold_done\n", r"^log: ngspice printed 'Error', allowed: "),
])
def test_broken_logs(text, message):
    with pytest.raises(tech.EvracError, match=message):
        scr_hold.read_log(text)


def test_finished_log():
    assert scr_hold.read_log("Circuit: * scr_hold\nscr_hold_done\n") is None


# trigger, latch and holding point

def test_known_curve():
    found = scr_hold.figures(points(data_text(snapping)))
    assert found["latched"] and found["trigger_v"] == pytest.approx(5.0, rel=0.02)
    assert found["hold_v"] == pytest.approx(1.5, abs=0.02) and found["hold_a"] == pytest.approx(20e-3, rel=0.07)
    branch = found["branch"]
    assert branch[0]["i"] == pytest.approx(3.0) and branch[-1]["i"] < found["hold_a"] and branch[-1]["v"] < found["hold_v"] + 0.5


@pytest.mark.parametrize("fall, latched", [(0.49, False), (0.51, True)])
def test_latch_just_inside_and_past_the_drop(fall, latched):
    def curve(current):
        return 5.0 - fall if 5e-3 < current < 8e-3 else 5.0
    assert scr_hold.figures(points(data_text(curve)))["latched"] is latched


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_holding_is_the_least_on_the_way_down_either_way(first, second):
    def down(current):
        if 9e-3 < current < 11e-3:
            return first
        if 0.09 < current < 0.11:
            return second
        return snapping(current, 5e-3, 1.6) if current > 5e-3 else snapping(current)
    found = scr_hold.figures(points(data_text(snapping, down)))
    assert found["hold_v"] == 1.2
    assert 9e-3 < found["hold_a"] < 11e-3 if first < second else 0.09 < found["hold_a"] < 0.11


def test_holding_comes_from_the_way_down_where_the_branches_part():
    # up, the curve snaps back at 50 mA; down, the on-branch runs on to 5 mA before it turns off
    def up(current):
        return 5.0 if current < 50e-3 else 1.5 + 0.5 * current

    def down(current):
        return 1.5 + 0.5 * current if current >= 5e-3 else 5.0
    found = scr_hold.figures(points(data_text(up, down)))
    assert found["trigger_a"] < 50e-3 and found["hold_a"] == pytest.approx(5e-3, rel=0.1)


def test_on_branch_that_never_ends():
    def down(current):
        return 1.5 + 0.5 * current
    with pytest.raises(tech.EvracError, match=r"^sweep: the on-branch runs down to 0.0001 A, allowed: "):
        scr_hold.figures(points(data_text(snapping, down)))


@pytest.mark.parametrize("count", [2, 200])
def test_sweep_of_an_even_count(count):
    with pytest.raises(tech.EvracError, match=rf"^sweep: {count} points, allowed: an odd count of at least 3"):
        scr_hold.figures([{"i": 1e-3, "v": 1.0}] * count)


# the command

def test_command_refuses_two_arguments():
    run = subprocess.run([sys.executable, str(SCRIPT), "a.lib", "b.lib"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stderr.strip() == "error: arguments: a.lib b.lib, allowed: none, or MODEL"


@pytest.mark.parametrize("temp", [-55.1, 150.1, "25", None, float("nan")])
def test_temperature_refused(temp, tmp_path):
    with pytest.raises(tech.EvracError, match=r"^temp: .* C, allowed: -55 to 150 C$"):
        scr_hold.run(tmp_path / "run", scr_hold.MODEL, scr_hold.INSERTED, temp=temp)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("temp", [-55.0, 25.0, 125, 150.0])
def test_temperature_at_its_limits_reaches_the_deck(temp):
    assert f"\n.temp {temp:g}\n" in scr_hold.deck(scr_hold.MODEL, scr_hold.INSERTED, temp=temp)


def test_deck_runs_at_25_c_unless_told():
    assert "\n.temp 25\n" in scr_hold.deck(scr_hold.MODEL, scr_hold.INSERTED)


def test_hot_sweep_holds_lower(tmp_path):
    cold = scr_hold.figures(scr_hold.run(tmp_path / "cold", scr_hold.MODEL, scr_hold.INSERTED, temp=25.0))
    hot = scr_hold.figures(scr_hold.run(tmp_path / "hot", scr_hold.MODEL, scr_hold.INSERTED, temp=125.0))
    assert cold["latched"] and hot["latched"]
    # V_EB falls by about 2 mV/K, so 100 K lowers the holding voltage by tens of mV, never by half
    assert 0.02 < cold["hold_v"] - hot["hold_v"] < 0.3
