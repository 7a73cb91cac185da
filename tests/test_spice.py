import re
from pathlib import Path

import pytest

from evrac import spice, tech

ROOT = Path(__file__).resolve().parent.parent


# figures of a log

def test_ngspice_output_without_figure_fails():
    with pytest.raises(tech.EvracError, match="^ngspice: "):
        spice.parse_figure("isense = -5.3e-07\n", "cap_ff", 0)


def test_ngspice_failed_run_fails():
    with pytest.raises(tech.EvracError):
        spice.parse_figure("cap_ff = 84.8\n", "cap_ff", 1)


def test_ngspice_output_parsed():
    assert spice.parse_figure("cap_ff              =  8.48350e+01\n", "cap_ff") == pytest.approx(84.835)


# netlists

def test_resistor_missing_netlist_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: .*missing"):
        spice.read_netlist(tmp_path / "none.spice")


def test_spice_numbers():
    assert spice.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert spice.spice_number("2.6U") == pytest.approx(2.6e-6)
    assert spice.spice_number("1meg") == pytest.approx(1e6)
    assert spice.spice_number("0.51815m") == pytest.approx(0.51815e-3)
    with pytest.raises(tech.EvracError, match="^netlist: 'abc'"):
        spice.spice_number("abc")


def test_devices_of_one_model():
    text = "X1 d g s b sg13_lv_nmos w=2.6u l=0.13u ng=2\n+ m=1\nX2 a b rppd w=0.5u l=76u\n"
    assert spice.devices(text, "sg13_lv_nmos") == [
        {"name": "X1", "nodes": ["d", "g", "s", "b"], "w": pytest.approx(2.6), "l": pytest.approx(0.13), "fingers": 2}]
    assert [part["name"] for part in spice.devices(text, "rppd")] == ["X2"]


# locked corners and the project's

def test_locked_corners_are_read():
    assert spice.LIMITS == ROOT / "signoff" / "evrac.limits.toml"
    found = spice.corners(ROOT / "signoff" / "evrac.limits.toml")
    assert found["typ_1p20V_25C"] == {"process": "tt", "res": "typ", "cap": "typ", "temp": 25, "vdd": 1.2}
    assert found["slow_1p08V_125C"] == {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 125, "vdd": 1.08}


def test_project_corner_follows_the_locked_ones():
    assert spice.CONFIG == ROOT / "signoff" / "evrac.toml"
    found = spice.corners()
    assert list(found) == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert found["fast_1p32V_m40C"] == {"process": "ff", "res": "bcs", "cap": "bcs", "temp": -40, "vdd": 1.32}
    assert list(spice.corners(config=None)) == ["typ_1p20V_25C", "slow_1p08V_125C"]


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "typ"\nvdd = 1.2\ntemp = 25\n', r"^process: None of corner typ in .*, allowed: tt, ss, ff, sf, fs$"),
    ('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n',
     r"^vdd: 'high' of corner typ in .*, allowed: a number from 0.5 to 2$"),
    ('kind = "cells"\n', r"^limits: .* has no corner, allowed: the locked typical and slow corners$"),
    ("corner = [\n", r"^limits: .* cannot be read \(TOMLDecodeError"),
    ('[[corner]]\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n', r"^corner: .* has a corner without a name"),
])
def test_garbled_corners_fail(tmp_path, text, message):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(tech.EvracError, match=message):
        spice.corners(tmp_path / "limits.toml")


FAST = '[[corner]]\nname = "fast"\nprocess = "ff"\nvdd = 1.32\ntemp = -40\nres = "bcs"\ncap = "bcs"\n'


@pytest.mark.parametrize("change, message", [
    (('"ff"', '"nokit"'), r"^process: 'nokit' of corner fast in .*, allowed: tt, ss, ff, sf, fs$"),
    (("vdd = 1.32\n", ""), r"^vdd: None of corner fast in .*, allowed: a number from 0.5 to 2$"),
    (("vdd = 1.32", "vdd = 2.01"), r"^vdd: 2.01 of corner fast in .*, allowed: a number from 0.5 to 2$"),
    (("temp = -40", "temp = -55.1"), r"^temp: -55.1 of corner fast in .*, allowed: a number from -55 to 150$"),
    (('res = "bcs"', 'res = "best"'), r"^res: 'best' of corner fast in .*, allowed: typ, bcs, wcs$"),
    (('name = "fast"', 'name = "typ_1p20V_25C"'), r"^corner: typ_1p20V_25C of .* is a locked corner too"),
])
def test_project_corner_that_cannot_be_read_fails(tmp_path, change, message):
    (tmp_path / "evrac.toml").write_text(FAST.replace(*change))
    with pytest.raises(tech.EvracError, match=message):
        spice.corners(config=tmp_path / "evrac.toml")


def test_project_corner_at_its_limits(tmp_path):
    (tmp_path / "evrac.toml").write_text(FAST.replace("vdd = 1.32", "vdd = 2.0").replace("temp = -40", "temp = -55"))
    assert spice.corners(config=tmp_path / "evrac.toml")["fast"]["vdd"] == 2.0


def test_liberty_of_a_locked_corner_adds_no_corner(tmp_path):
    (tmp_path / "evrac.toml").write_text('[[corner]]\nname = "typ_1p20V_25C"\nlib = ["lib/x.lib"]\n')
    assert list(spice.corners(config=tmp_path / "evrac.toml")) == ["typ_1p20V_25C", "slow_1p08V_125C"]


def test_missing_limits_fail(tmp_path):
    with pytest.raises(tech.EvracError, match="^limits: .* is missing"):
        spice.corners(tmp_path / "none.toml")


def test_missing_config_fails(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^config: .* is missing, allowed: the project's signoff/evrac.toml$"):
        spice.corners(config=tmp_path / "none.toml")


@pytest.mark.parametrize("order", [1, -1])
def test_typical_corner_in_either_order(order):
    corners = dict(list(spice.corners().items())[::order])
    assert spice.typical(corners) == "typ_1p20V_25C"


@pytest.mark.parametrize("processes", [("ss", "ff"), ("tt", "tt")])
def test_typical_corner_missing_or_twice_fails(processes):
    corners = {f"corner{index}": {"process": process} for index, process in enumerate(processes)}
    with pytest.raises(tech.EvracError, match="^corners: .* with process tt, allowed: exactly 1$"):
        spice.typical(corners)


@pytest.mark.parametrize("text, message", [("", "^run.log: empty, allowed: the log of a finished tlu run$"),
                                           ("  \n", "^run.log: empty, allowed: "),
                                           ("x = 1\nError: no such vector\n", "^run.log: ngspice printed 'Error:'")])
def test_a_failed_log_is_refused(text, message):
    with pytest.raises(tech.EvracError, match=message):
        spice.refuse_failed_log(text, re.compile(r"^error:", re.I | re.M), "run.log", "tlu")


def test_a_clean_log_passes():
    assert spice.refuse_failed_log("x = 1\n", re.compile(r"^error:", re.I | re.M), "run.log", "tlu") is None


def test_a_bench_script_is_loaded_once():
    assert spice.bench_module("tlp") is spice.bench_module("tlp")
    assert spice.bench_module("scr_hold").tlp is spice.bench_module("tlp")


def test_a_missing_bench_script_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^bench: .*none.py is missing, allowed: a bench script in "):
        spice.bench_module("none", tmp_path)


# one line of numbers from a log

def test_line_numbers_of_one_line():
    assert spice.line_numbers("x\nsizing_point 1 2.5 -3e-3\n", "sizing_point", 3) == [1.0, 2.5, -3e-3]


@pytest.mark.parametrize("text, message", [
    ("sizing_point 1 2\n", r"^log: sizing_point is '1 2', allowed: 3 finite numbers$"),
    ("sizing_point 1 2 inf\n", r"^log: sizing_point is '1 2 inf', allowed: 3 finite numbers$"),
    ("sizing_point 1 2 x\n", r"^log: sizing_point is '1 2 x', allowed: 3 finite numbers$"),
    ("sizing_point 1 2 3\nsizing_point 1 2 3\n", r"^log: 2 sizing_point lines, allowed: one$"),
    ("sizing_points 1 2 3\n", r"^log: 0 sizing_point lines, allowed: one$"),
])
def test_line_numbers_refused(text, message):
    with pytest.raises(tech.EvracError, match=message):
        spice.line_numbers(text, "sizing_point", 3)


def test_fresh_run_empties_its_folder(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "stale.txt").write_text("old")
    text, code = spice.fresh_run(tmp_path / "run", "one", "* one\n.control\necho fresh_done\nquit\n.endc\n.end\n")
    assert code == 0 and "fresh_done" in text and not (tmp_path / "run" / "stale.txt").exists()
