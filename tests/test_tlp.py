import subprocess
import sys
from pathlib import Path

import pytest

from evrac import spice, tech

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tlp.py"
CASES = ROOT / "tests" / "cases" / "macromodel"
PULSES = [2e-4, 5e-4, 1e-3, 1.5e-3, 2e-3, 5e-3, 0.1, 0.2, 0.3, 0.4]

tlp = spice.bench_module("tlp")


def point(current, volts, **extra):
    found = {"amplitude": current, "v": volts, "vhigh": volts, "vlow": volts, "i": current, **extra}
    found["settled"] = tlp.settled(found)
    return found


def sweep(pairs):
    return [point(current, volts) for current, volts in pairs]


def log_lines(points):
    lines = [f"tlp_point {p['amplitude']:g} {p['v']:g} {p['vhigh']:g} {p['vlow']:g} {p['i']:g}" for p in points]
    return "\n".join(["Circuit: * tlp", *lines, "tlp_done", ""])


# a snapback, then the on-branch to 0.4 A at 2 ohm
KNOWN = [(2e-4, 1.0), (1e-3, 5.0), (2e-3, 3.0), (5e-3, 3.006), (0.2, 3.396), (0.3, 3.596), (0.4, 3.796)]


# stand-ins run through the deck

@pytest.fixture(scope="module")
def table_points(tmp_path_factory):
    return tlp.run(tmp_path_factory.mktemp("table"), CASES / "standin_table.lib", "standin_table", PULSES)


def test_table_stand_in_points(table_points):
    expected = [1.0, 2.5, 5.0, 4.0, 3.0, 3.006, 3.196, 3.396, 3.596, 3.796]
    assert [p["v"] for p in table_points] == pytest.approx(expected, abs=1e-3)
    assert all(p["settled"] for p in table_points)


def test_table_stand_in_figures(table_points):
    found = tlp.figures(table_points)
    assert (found["trigger_v"], found["trigger_a"]) == pytest.approx((5.0, 1e-3), abs=1e-4)
    assert (found["hold_v"], found["hold_a"]) == pytest.approx((3.0, 2e-3), abs=1e-4)
    assert found["on_ohm"] == pytest.approx(2.0, rel=1e-3)
    assert found["fit_a"] == pytest.approx((0.2, 0.4)) and found["fit_points"] == 3


def test_diode_stand_in_never_snaps_back(tmp_path):
    points = tlp.run(tmp_path, CASES / "standin_diode.lib", "standin_diode", PULSES)
    assert points[-1]["v"] == pytest.approx(2 * 0.4 + 0.81, abs=0.05)
    with pytest.raises(tech.EvracError, match=r"^sweep: no fall of 0.05 V after a peak up to 0.4 A, allowed: "):
        tlp.figures(points)


def test_deck_holds_the_pulse_and_the_window():
    text = tlp.deck(CASES / "standin_table.lib", "standin_table", PULSES, {"inner": "v(xdut.inner)"})
    assert "pulse(0 {amplitude} 0 10n 10n 90n 1u)" in text and "set num_threads=1" in text
    assert "meas tran inner avg v(xdut.inner) from=70n to=90n" in text
    assert "$&ilate $&inner\"" in text and "foreach amplitude 0.0002 0.0005 0.001 " in text


# refused inputs, and no file written

def test_missing_model_writes_nothing(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^model: .* is missing, allowed: "):
        tlp.run(tmp_path / "run", tmp_path / "none.lib", "standin_table", PULSES)
    assert not (tmp_path / "run").exists()


def test_unknown_subckt(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^subckt: .* holds no .subckt nothing, allowed: "):
        tlp.run(tmp_path / "run", CASES / "standin_table.lib", "nothing", PULSES)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("values", [[], [1e-3, 1e-3], [2e-3, 1e-3], [0.0, 1e-3], [1e-3, 10.01], [1e-4 * (k + 1) for k in range(401)]])
def test_amplitudes_refused(values):
    with pytest.raises(tech.EvracError, match=r"^amplitudes: .*, allowed: "):
        tlp.check_amplitudes(values)


def test_amplitudes_at_the_limits():
    assert len(tlp.check_amplitudes([1e-4 * (k + 1) for k in range(400)])) == 400
    assert tlp.check_amplitudes([1e-3, 10.0]) == [1e-3, 10.0]


def test_default_amplitudes():
    values = tlp.amplitudes()
    assert values[0] == 1e-5 and values[-1] == 0.75 and 1e-3 in values and 0.1 in values
    assert len(values) == 40 + 100 + 18
    with pytest.raises(tech.EvracError, match=r"^amplitudes: .*, allowed: 0 < low < step < knee < top <= 10 A"):
        tlp.amplitudes(top=0.05)


def test_bad_probe_name():
    with pytest.raises(tech.EvracError, match=r"^probe: 'First' is not a name, allowed: "):
        tlp.check_probes({"First": "i(vx)"})


# reading the log

def test_log_round_trip():
    points = tlp.read_log(log_lines(sweep(KNOWN)), [current for current, _ in KNOWN])
    assert [p["v"] for p in points] == [volts for _, volts in KNOWN]


def test_garbled_log():
    text = (CASES / "garbled_tlp.log").read_text()
    with pytest.raises(tech.EvracError, match=r"^log: tlp_point 2 is '0.002 3.0 abc 3.0 0.002', allowed: 5 finite numbers$"):
        tlp.read_log(text, [1e-3, 2e-3])


@pytest.mark.parametrize("change, message", [
    (lambda text: "", r"^log: empty, allowed: "),
    (lambda text: text.replace("tlp_done\n", ""), r"^log: no tlp_done line, allowed: "),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", r"^log: ngspice printed 'Timestep too small', allowed: "),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tlp_point 0.4")), r"^log: 6 tlp_point lines, allowed: one for each of 7 pulses$"),
    (lambda text: text.replace("tlp_point 0.3 ", "tlp_point 0.31 "), r"^log: tlp_point 6 is for 0.31 A, allowed: 0.3 A$"),
    (lambda text: text.replace("tlp_point 0.3 3.596", "tlp_point 0.3 nan"), r"^log: tlp_point 6 is .*, allowed: 5 finite numbers$"),
])
def test_broken_logs(change, message):
    with pytest.raises(tech.EvracError, match=message):
        tlp.read_log(change(log_lines(sweep(KNOWN))), [current for current, _ in KNOWN])


# settling, just inside and just past each limit

@pytest.mark.parametrize("current, expected", [(0.991e-3, True), (0.989e-3, False), (1.009e-3, True), (1.011e-3, False)])
def test_settled_current(current, expected):
    assert tlp.settled({"amplitude": 1e-3, "i": current, "v": 5.0, "vhigh": 5.0, "vlow": 5.0}) is expected


@pytest.mark.parametrize("volts, swing, expected", [(5.0, 0.049, True), (5.0, 0.051, False), (0.5, 0.0099, True), (0.5, 0.0101, False)])
def test_settled_voltage(volts, swing, expected):
    assert tlp.settled({"amplitude": 1e-3, "i": 1e-3, "v": volts, "vhigh": volts + swing / 2, "vlow": volts - swing / 2}) is expected


def test_unsettled_points_are_left_out_and_listed():
    points = sweep(KNOWN)
    points.insert(2, {**point(1.5e-3, 9.0), "vhigh": 9.5, "settled": False})
    found = tlp.figures(points)
    assert found["trigger_v"] == 5.0 and found["unsettled"] == [1.5e-3] and found["pulses"] == 8


def test_no_settled_point():
    points = [{**p, "settled": False} for p in sweep(KNOWN)]
    with pytest.raises(tech.EvracError, match=r"^sweep: none of 7 pulses settled, allowed: "):
        tlp.figures(points)


# snapback, trigger and holding point

@pytest.mark.parametrize("fall, peaks", [(0.049, 0), (0.051, 1)])
def test_snapback_just_inside_and_past_the_drop(fall, peaks):
    points = sweep([(1e-3, 5.0), (2e-3, 5.0 - fall), (3e-3, 6.0)])
    assert len(tlp.snapbacks(points)) == peaks


@pytest.mark.parametrize("first, second", [(6.0, 7.0), (7.0, 6.0)])
def test_trigger_is_the_first_peak_either_way(first, second):
    points = sweep([(1e-3, first), (2e-3, 4.0), (3e-3, second), (4e-3, 4.5), (0.2, 5.0), (0.3, 5.2), (0.4, 5.4)])
    found = tlp.figures(points)
    assert found["trigger_v"] == first and [p["v"] for p in found["peaks"]] == [first, second]


@pytest.mark.parametrize("first, second", [(4.0, 4.5), (4.5, 4.0)])
def test_holding_is_the_least_on_the_branch_either_way(first, second):
    points = sweep([(1e-3, 6.0), (2e-3, first), (3e-3, 6.5), (4e-3, second), (0.2, 5.0), (0.3, 5.2), (0.4, 5.4)])
    found = tlp.figures(points)
    assert found["hold_v"] == 4.0 and found["hold_a"] == (2e-3 if first < second else 4e-3)


@pytest.mark.parametrize("count", [2, 3])
def test_fit_needs_three_points(count):
    tail = [(0.4 - 0.05 * k, 5.0 - 0.1 * k) for k in range(count)][::-1]
    points = sweep([(1e-3, 6.0), (2e-3, 4.0), (0.05, 4.2)] + tail)
    if count < 3:
        with pytest.raises(tech.EvracError, match=r"^sweep: 2 on-branch points from 0.5 of 0.4 A up, allowed: at least 3$"):
            tlp.figures(points)
    else:
        assert tlp.figures(points)["on_ohm"] == pytest.approx(2.0)


def test_falling_branch_refused():
    points = sweep([(1e-3, 6.0), (2e-3, 4.0), (0.2, 5.0), (0.3, 4.99), (0.4, 4.98)])
    with pytest.raises(tech.EvracError, match=r"^on-resistance: -0.1 ohm from 0.2 to 0.4 A, allowed: above 0$"):
        tlp.figures(points)


# the command

def test_command_refuses_one_argument():
    run = subprocess.run([sys.executable, str(SCRIPT), "model.lib"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stderr.strip() == "error: arguments: model.lib, allowed: none, or MODEL SUBCKT"


@pytest.mark.parametrize("temp", [-55.1, 150.1, "25", float("nan")])
def test_temperature_refused(temp, tmp_path):
    with pytest.raises(tech.EvracError, match=r"^temp: .* C, allowed: none, ngspice's nominal 27 C, or -55 to 150 C$"):
        tlp.run(tmp_path / "run", values=[0.1], temp=temp)
    assert not (tmp_path / "run").exists()


def test_temperature_only_where_given():
    assert ".temp" not in tlp.deck(tlp.MODEL, tlp.SUBCKT, [0.1])
    assert "\n.temp 125\n" in tlp.deck(tlp.MODEL, tlp.SUBCKT, [0.1], temp=125.0)
