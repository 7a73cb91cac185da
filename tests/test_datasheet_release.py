import pytest

from evrac.datasheet import release
from evrac.tech import EvracError

RESISTOR = ".subckt stand_in VDD VSS\nRstand VDD VSS 6e5\n.ends\n"

# a peak detector that keeps 150 ohm across the rails once it has passed 0.8 V, which the pulse's 2.5 V brings it to
LATCHING = (".subckt stand_in VDD VSS\nDpeak VDD mid peak_diode\nRpeak mid peak 1k\nCpeak peak VSS 100p\n"
            "Bhold VDD VSS i=v(VDD,VSS)/150*0.5*(1+tanh(20*(v(peak,VSS)-0.8)))\n"
            ".model peak_diode d is=1e-14\n.ends\n")


def point(stimulus="pulse", source="50 ohm", process="tt", level=None):
    return {"cell": "stand_in", "process": process, "vdd": 1.2, "temp": 25, "source": source, "stimulus": stimulus,
            "level": level}


# the verdict


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("late_ua, off", [(2.78, True), (2.7801, False)])
def test_off_is_the_own_leakage_with_1_ua_more_in_either_sense(sense, late_ua, off):
    assert release.off(sense * late_ua * 1e-6, 1.78e-6) is off


def run(late, own, stimulus="pulse", source="50 ohm", process="tt"):
    return dict(point(stimulus, source, process), late=late, own=own, passes=2, off=release.off(late, own))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_run_furthest_above_its_own_leakage_in_either_order(order):
    # the larger current has the larger own leakage, so it stands nearer to off
    found = [run(5e-6, 4.5e-6, process="ff"), run(3e-6, 1e-6, process="ss")][::order]
    assert release.worst(found)["process"] == "ss"


def test_worst_of_no_runs_fails():
    with pytest.raises(EvracError, match="^release: no runs"):
        release.worst([])


def test_table_gives_every_event_and_source():
    found = [run(1e-6, 1e-6, stimulus, source) for stimulus in release.STIMULI for source in release.SOURCES]
    found[0] = dict(found[0], late=3e-3, off=False, passes=9)
    rows = release.table(found)
    assert [row[:2] for row in rows] == [(stimulus, source) for stimulus in release.STIMULI for source in release.SOURCES]
    assert rows[0][2:5] == ("0 of 1", "9", "3e+03")
    assert rows[1][2] == "1 of 1"


def test_table_without_an_event_fails():
    found = [run(1e-6, 1e-6, stimulus, source) for stimulus in release.STIMULI for source in release.SOURCES][1:]
    with pytest.raises(EvracError, match="^release: no runs of pulse behind 50 ohm"):
        release.table(found)


def test_points_cover_every_crossing_source_event_and_level():
    found = release.points()
    assert len(found) == 27 * 2 * (2 + len(release.TLU_LEVELS_V))
    assert {(item["process"], item["vdd"], item["temp"]) for item in found} == {
        (process, vdd, temp) for process in ("tt", "ss", "ff") for vdd in (1.08, 1.2, 1.32) for temp in (-40, 25, 125)}


# decks


def test_stiff_pulse_is_joined_by_the_supply_after_the_pulse():
    stiff = release.deck(point(source="stiff"), "cell.spice", 2)
    assert "Rhold hold held 1\n" in stiff and "pwl(0 0 20.49u 0 20.5u 1)" in stiff and "-i(Vsrc)-i(Vhold)" in stiff
    loose = release.deck(point(), "cell.spice", 2)
    assert "Vhold" not in loose and "Rsrc esd vdd 50\n" in loose


@pytest.mark.parametrize("stimulus, source, line", [("ramp", "50 ohm", "Rsrc ramp vdd 50\n"), ("ramp", "stiff", "Rsrc ramp vdd 1\n"),
                                                    ("tlu", "50 ohm", "Rsupply supply feed 50\n"), ("tlu", "stiff", "Rsupply supply feed 1\n")])
def test_ramp_and_tlu_supplies_stand_behind_their_source(stimulus, source, line):
    assert line in release.deck(point(stimulus, source, level=3), "cell.spice", 2)


def test_deck_reads_the_last_5_us_of_40_after_the_event():
    tlu = release.deck(point("tlu", level=3), "cell.spice", 5)
    assert "meas tran late avg isupply from=65u to=70u" in tlu and "let isupply = -i(Vsupply)" in tlu
    assert "Rring ring coil 5\n" in tlu and ".ic v(charge)=3\n" in tlu
    assert "meas tran late avg isupply from=35u to=40u" in release.deck(point("ramp"), "cell.spice", 2)


@pytest.mark.parametrize("key, value, words", [("stimulus", "spike", "^stimulus: 'spike', allowed: pulse, ramp, tlu$"),
                                               ("source", "10 ohm", "^source: '10 ohm', allowed: 50 ohm, stiff$"),
                                               ("process", "nokit", "^process: 'nokit', allowed: tt, ss, ff$")])
def test_deck_refuses_a_bad_point_in_one_line(key, value, words):
    with pytest.raises(EvracError, match=words):
        release.deck(dict(point(), **{key: value}), "cell.spice", 2)


@pytest.mark.parametrize("text", ["", "late = high\n", "early = 1e-6\n"])
def test_a_log_without_its_late_current_fails(text):
    with pytest.raises(EvracError, match="^release: log has no 'late = number' line"):
        release.read_late(text)


# stand-ins through ngspice


def test_resistor_reads_its_ohms_law_current_and_is_off(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(RESISTOR)
    found = release.run_point(point(), netlist, tmp_path / "run")
    own = release.own_leakage("tt", 1.2, 25, netlist, tmp_path / "leak", cell="stand_in")
    assert found["late"] == pytest.approx(1.2 / 6e5, rel=1e-3) and own == pytest.approx(1.2 / 6e5, rel=1e-3)
    assert found["passes"] == 0 and release.off(found["late"], own)
    assert not (tmp_path / "run" / "supply.txt").exists()


def test_latching_stand_in_stays_on_after_the_pulse(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(LATCHING)
    found = release.run_point(point(), netlist, tmp_path / "run")
    assert found["late"] == pytest.approx(1.2 / 200, rel=1e-2) and found["passes"] == 1
    assert not release.off(found["late"], 0.0)


def test_a_missing_cell_fails(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(RESISTOR.replace("stand_in", "other"))
    with pytest.raises(EvracError, match="^ngspice: exit"):
        release.run_point(point(), netlist, tmp_path / "run")


def test_study_without_signoffs_runs_fails(tmp_path):
    with pytest.raises(EvracError, match="^runs: 0 folders of bench pulse"):
        release.study(tmp_path / "scratch", tmp_path / "none")
