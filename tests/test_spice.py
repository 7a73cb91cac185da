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


# locked corners

def test_locked_corners_are_read():
    assert spice.LIMITS == ROOT / "signoff" / "evrac.limits.toml"
    found = spice.corners(ROOT / "signoff" / "evrac.limits.toml")
    assert found["typ_1p20V_25C"] == {"process": "tt", "res": "typ", "cap": "typ", "temp": 25, "vdd": 1.2}
    assert found["slow_1p08V_125C"] == {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 125, "vdd": 1.08}


@pytest.mark.parametrize("text, words", [
    ('[[corner]]\nname = "typ"\nvdd = 1.2\ntemp = 25\n', "cannot be read"),
    ('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n', "cannot be read"),
    ('kind = "cells"\n', "cannot be read"),
    ("corner = [\n", "cannot be read"),
])
def test_garbled_corners_fail(tmp_path, text, words):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(tech.EvracError, match=f"^limits: .*{words}"):
        spice.corners(tmp_path / "limits.toml")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(tech.EvracError, match="^limits: .* is missing"):
        spice.corners(tmp_path / "none.toml")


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
