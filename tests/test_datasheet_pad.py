import subprocess

import pytest

from evrac import tech
from evrac.datasheet import pad
from evrac.datasheet import waves as datasheet_waves
from evrac.datasheet.figures import Refusal
from evrac.tech import EvracError
from datasheet_cases import EDGE, SLOW, TYP

SIZE = (80.0, 180.0)

CLAMP_NETLIST = """* made-up clamp cells
.subckt sg13g2_Clamp_N43N43D4R iovss iovdd pad gate
Xclamp_g0_r0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
XOuterRing iovdd sg13g2_GuardRing_N16000W4884HFF
XDPAD iovss pad dantenna l=0.64um w=0.48um
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends sg13g2_Clamp_N43N43D4R

.subckt sg13g2_Clamp_N2N2D iovss iovdd pad gate
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends sg13g2_Clamp_N2N2D
"""

HEADER = """* run at tt, 1.2 V, 25 C
.lib /kit/models/cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.2"""

PULSE = HEADER + """
.include cells.spice
.param edge=20u rise=10n width=200n
Va esd_a 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise} 2.5 {edge+rise+width} 2.5 {edge+2*rise+width} {vdd})
Ra esd_a source_a 50
Vsense_a source_a vdd_a 0
Xa vdd_a 0 a
Vb esd_b 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise} 2.5 {edge+rise+width} 2.5 {edge+2*rise+width} {vdd})
Rb esd_b source_b 50
Vsense_b source_b vdd_b 0
Xb vdd_b 0 b
.tran 0.1n 24u 0 1n
.control
run
quit
.endc
.param vdd=1.2
.end
"""

RAMP = HEADER + """
.include cells.spice
Va vdd_a 0 pwl(0 0 10u {vdd})
Xa vdd_a 0 a
.tran 10n 20u
.end
"""


def one_line(error):
    return "\n" not in str(error.value)


# the antenna diode on the clamp gate


def test_drops_the_one_antenna_on_the_clamp_gate():
    kept = pad.without_gate_antenna(CLAMP_NETLIST)
    clamp = kept.split(".ends sg13g2_Clamp_N43N43D4R")[0]
    assert "XDGATE" not in clamp
    # the pad's own antenna, and the gate antenna of another clamp cell, stay
    assert "XDPAD iovss pad dantenna" in clamp
    assert kept.count("XDGATE iovss gate dantenna") == 1
    assert len(kept.splitlines()) == len(CLAMP_NETLIST.splitlines()) - 1


def test_no_antenna_on_the_clamp_gate_fails():
    text = CLAMP_NETLIST.replace("XDGATE iovss gate dantenna l=0.64um w=0.48um\n.ends sg13g2_Clamp_N43N43D4R",
                                 ".ends sg13g2_Clamp_N43N43D4R")
    with pytest.raises(EvracError, match=r"^netlist: netlist has 0 dantenna on node gate of sg13g2_Clamp_N43N43D4R, "
                                         r"allowed: 1$") as error:
        pad.without_gate_antenna(text)
    assert one_line(error)


def test_two_antennas_on_the_clamp_gate_fail():
    text = CLAMP_NETLIST.replace("XDGATE iovss", "XDGATE2 iovss gate dantenna l=0.64um w=0.48um\nXDGATE iovss", 1)
    with pytest.raises(EvracError, match=r"^netlist: netlist has 2 dantenna .*allowed: 1$") as error:
        pad.without_gate_antenna(text)
    assert one_line(error)


def test_continuation_of_the_antenna_goes_with_it():
    text = CLAMP_NETLIST.replace("XDGATE iovss gate dantenna l=0.64um w=0.48um\n.ends sg13g2_Clamp_N43N43D4R",
                                 "XDGATE iovss gate dantenna\n+ l=0.64um w=0.48um\n.ends sg13g2_Clamp_N43N43D4R")
    kept = pad.without_gate_antenna(text)
    assert "+ l=0.64um" not in kept
    assert "XDPAD" in kept


# the pad's deck from signoff's bench deck


def test_pulse_deck_takes_the_source_header_and_step():
    deck = pad.pad_deck(PULSE, "pulse", "pad_netlist.spi")
    assert deck.count(".lib /kit/models/cornerMOShv.lib mos_tt") == 1
    assert "Vpad esd 0 pwl(0 0 10u {vdd} {edge} {vdd} {edge+rise} 2.5" in deck
    assert "Rpad esd source 50\n" in deck
    assert ".param edge=20u rise=10n width=200n" in deck
    # the edge benches stop 400 ns after the edge, the end of their figures' window
    assert ".tran 0.1n 2.04e-05 0 1n\n" in deck
    assert ".include pad_netlist.spi" in deck and "cells.spice" not in deck


def test_ramp_deck_drives_the_pad_directly():
    deck = pad.pad_deck(RAMP, "ramp", "pad_netlist.spi")
    assert "Vpad source 0 pwl(0 0 10u {vdd})\n" in deck
    assert "Rpad" not in deck
    assert ".tran 10n 20u\n" in deck


def test_deck_without_cells_line_fails():
    with pytest.raises(EvracError, match=r"^deck: deck has no '.include cells.spice' line") as error:
        pad.pad_deck(PULSE.replace(".include cells.spice\n", ""), "pulse", "pad_netlist.spi")
    assert one_line(error)


def test_deck_with_two_sources_fails():
    with pytest.raises(EvracError, match=r"^deck: deck has 2 different pwl sources, allowed: 1"):
        pad.pad_deck(PULSE.replace("2.5 {edge+rise+width} 2.5", "2.4 {edge+rise+width} 2.4", 1), "pulse", "pad.spi")


def test_deck_without_a_transient_fails():
    with pytest.raises(EvracError, match=r"^deck: deck has 0 .tran lines, allowed: 1 with a step and a stop time$"):
        pad.pad_deck(PULSE.replace(".tran 0.1n 24u 0 1n\n", ""), "pulse", "pad.spi")


@pytest.mark.parametrize("bench, text", [("pulse", PULSE.replace("Ra esd_a source_a 50\n", "")
                                                           .replace("Rb esd_b source_b 50\n", "")),
                                          ("pulse", PULSE.replace("Rb esd_b source_b 50", "Rb esd_b source_b 51")),
                                          ("ramp", RAMP.replace("Xa vdd_a", "Ra esd_a source_a 50\nXa vdd_a"))])
def test_deck_source_resistor_must_fit_the_bench(bench, text):
    with pytest.raises(EvracError, match=r"^deck: deck has \d different source resistors, allowed: "):
        pad.pad_deck(text, bench, "pad.spi")


def test_missing_run_deck_fails_and_writes_nothing(tmp_path):
    folder = tmp_path / "spec" / "pulse" / TYP
    folder.mkdir(parents=True)
    scratch = tmp_path / "scratch"
    with pytest.raises(EvracError, match=r"^folder: .* holds no run.sp, allowed: signoff's run folder of the pulse, "
                                         r"edge or ramp bench$") as error:
        pad.run(folder, scratch)
    assert one_line(error)
    assert not scratch.exists()


def test_run_of_another_bench_fails(tmp_path):
    folder = tmp_path / "spec" / "leak" / TYP
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(RAMP)
    with pytest.raises(EvracError, match=r"^folder: .* is not a run of the pulse, edge, ramp benches"):
        pad.run(folder, tmp_path / "scratch")
    assert not (tmp_path / "scratch").exists()


@pytest.fixture
def pulse_run(tmp_path):
    folder = tmp_path / "spec" / "pulse" / TYP
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(PULSE)
    init = tmp_path / ".spiceinit"
    init.write_text("set num_threads=1\n")
    return folder, init


def test_run_that_stalls_fails(pulse_run, tmp_path, monkeypatch):
    said = "doAnalyses: TRAN:  Timestep too small; time = 1.78e-06\nsimulation(s) aborted\n"
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args[0], 0, said, ""))
    folder, init = pulse_run
    with pytest.raises(EvracError, match=r"Timestep too small"):
        pad.run(folder, tmp_path / "scratch", init)


def test_run_that_ngspice_ends_with_an_error_fails(pulse_run, tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args[0], 1, "", "oops"))
    folder, init = pulse_run
    with pytest.raises(EvracError, match=r"^ngspice: the pad clamp's pulse run in .* ended with exit 1"):
        pad.run(folder, tmp_path / "scratch", init)
    assert (tmp_path / "scratch" / "pad.log").read_text() == "oops"


# the run's output


WAVES_HEADER = " time            v(vdd_pad)      i(vsense)       v(xpad.ngate)   v(xpad.res_cap)\n"


def write_waves(path, rows):
    path.write_text(WAVES_HEADER + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_waves_are_read_by_their_names(tmp_path):
    waves = pad.read_waves(write_waves(tmp_path / "pad.waves", [(0.0, 0.0, 0.0, 0.0, 0.0), (1e-9, 0.1, 1e-9, 0.0, 0.1)]))
    assert waves["time"] == [0.0, 1e-9]
    assert waves["current"] == [0.0, 1e-9]
    assert waves["rc"] == [0.0, 0.1]


def test_missing_waves_fail(tmp_path):
    with pytest.raises(EvracError, match=r"^waves: .*pad.waves does not begin with 'time v\(vdd_pad\)") as error:
        pad.read_waves(tmp_path / "pad.waves")
    assert one_line(error)


def test_garbled_waves_fail(tmp_path):
    path = write_waves(tmp_path / "pad.waves", [(0.0, 0.0, 0.0, 0.0, 0.0), (1e-9, 0.1, 1e-9, 0.0, 0.1)])
    path.write_text(path.read_text().replace("1.000000000e-09", "1.0e-0x", 1))
    with pytest.raises(EvracError, match=r"^waves: .* line 3 is not 5 numbers, allowed: wrdata rows$"):
        pad.read_waves(path)


def test_waves_going_back_in_time_fail(tmp_path):
    path = write_waves(tmp_path / "pad.waves", [(2e-9, 0.0, 0.0, 0.0, 0.0), (1e-9, 0.1, 1e-9, 0.0, 0.1)])
    with pytest.raises(EvracError, match=r"line 3 goes back in time"):
        pad.read_waves(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(EvracError, match=r"^log: .*pad.log: empty, allowed: the log of a finished pad clamp run$") as error:
        pad.read_log(tmp_path / "pad.log")
    assert one_line(error)


def test_log_with_a_stalled_step_fails(tmp_path):
    (tmp_path / "pad.log").write_text("Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 2.02105e-05, "
                                      "timestep = 1.25e-21: trouble with node \"d.xpad.xnclamp.xdgate.d1#internal\"\n"
                                      "run simulation(s) aborted\n")
    with pytest.raises(EvracError, match=r"^log: .*: ngspice printed 'doAnalyses: TRAN:  Timestep too small;") as error:
        pad.read_log(tmp_path / "pad.log")
    assert one_line(error)


def test_clean_log_passes(tmp_path):
    (tmp_path / "pad.log").write_text("Note: No compatibility mode selected!\nNo. of Data Rows : 20426\nngspice-45 done\n")
    assert "ngspice-45 done" in pad.read_log(tmp_path / "pad.log")


# the figures


def edge_waves(points):
    """Waves with a quiet supply at 1.2 V from 15 us, then (time after the edge, VDD, current, gate) points."""
    rows = [(EDGE - 5e-6 + step * 1e-6, 1.2, 1e-9, 0.0, 1.2) for step in range(6)]
    rows += [(EDGE + offset, vdd, current, gate, 1.3) for offset, vdd, current, gate in points]
    rows.append((EDGE + 400e-9, 1.2, 0.0, 0.0, 1.3))
    return {name: [row[index] for row in rows] for index, name in enumerate(datasheet_waves.WAVES)}


def test_figures_at_the_peak():
    waves = edge_waves([(5e-9, 2.0, 1e-3, 0.05), (10e-9, 2.37, 2.5e-3, 0.12), (20e-9, 2.4, 2e-3, 0.1)])
    found = pad.figures(waves, "pulse", EDGE, EDGE + 400e-9, TYP, SIZE)
    assert found["ion_ma"] == pytest.approx(2.5)
    assert found["vdd_v"] == pytest.approx(2.37)
    # VDD over current, not its inverse
    assert found["r_on_ohm"] == pytest.approx(948.0)
    assert found["r_on_area"] == pytest.approx(948.0 * 80 * 180)
    assert found["gate_v"] == pytest.approx(0.12)
    assert found["before_ua"] == pytest.approx(1e-3)


@pytest.mark.parametrize("currents", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_peak_picks_the_greater_current_in_either_order(currents):
    waves = edge_waves([(5e-9, 2.0, currents[0], 0.1), (10e-9, 2.4, currents[1], 0.1)])
    found = pad.figures(waves, "edge", EDGE, None, TYP, SIZE)
    assert found["ion_ma"] == pytest.approx(3.0)
    assert found["vdd_v"] == (2.0 if currents[0] > currents[1] else 2.4)


@pytest.mark.parametrize("offset, inside", [(29.9e-9, True), (30.1e-9, False)])
def test_peak_window_ends_30_ns_after_the_edge(offset, inside):
    waves = edge_waves([(10e-9, 2.4, 2e-3, 0.1), (offset, 2.3, 5e-3, 0.2)])
    assert pad.figures(waves, "pulse", EDGE, None, TYP, SIZE)["ion_ma"] == pytest.approx(5.0 if inside else 2.0)


@pytest.mark.parametrize("before, refused", [(0.99e-6, False), (1.0e-6, False), (1.01e-6, True)])
def test_guard_just_below_and_above_1_ua(before, refused):
    waves = edge_waves([(10e-9, 2.4, 2e-3, 0.1)])
    waves["current"][3] = before
    found = pad.figures(waves, "pulse", EDGE, None, TYP, SIZE)
    assert found["before_ua"] == pytest.approx(before * 1e6)
    assert isinstance(found["ion_ma"], Refusal) == refused
    if refused:
        assert found["r_on_ohm"] is found["ion_ma"]
        assert str(found["ion_ma"]) == "1 uA guard"
        assert found["ion_ma"].sentence == ("At typ_1p20V_25C, sg13g2_IOPadVdd drew 1.01 uA in the 5 us before the edge "
                                            "of the pulse bench, so it has no figure there.")
    else:
        assert found["ion_ma"] == pytest.approx(2.0)


@pytest.mark.parametrize("currents", [(0.5e-6, 1.5e-6), (1.5e-6, 0.5e-6)])
def test_guard_takes_the_greatest_current_in_either_order(currents):
    waves = edge_waves([(10e-9, 2.4, 2e-3, 0.1)])
    waves["current"][2], waves["current"][3] = currents
    found = pad.figures(waves, "pulse", EDGE, None, TYP, SIZE)
    assert found["before_ua"] == pytest.approx(1.5)
    assert isinstance(found["ion_ma"], Refusal)


@pytest.mark.parametrize("offset, counted", [(-5.1e-6, False), (-4.9e-6, True), (0.0, True), (1e-9, False)])
def test_guard_window_is_the_5_us_before_the_edge(offset, counted):
    rows = [(EDGE - 6e-6, 1.2, 1e-9, 0.0, 1.2), (EDGE - 5e-6, 1.2, 1e-9, 0.0, 1.2), (EDGE + offset, 1.2, 2e-6, 0.0, 1.2),
            (EDGE + 10e-9, 2.4, 2e-3, 0.1, 1.3)]
    waves = {name: [row[index] for row in sorted(rows)] for index, name in enumerate(datasheet_waves.WAVES)}
    found = pad.figures(waves, "pulse", EDGE, None, TYP, SIZE)
    assert isinstance(found["ion_ma"], Refusal) == counted


def test_guard_without_a_sample_before_the_edge_fails():
    waves = {name: [0.0, 0.0] for name in datasheet_waves.WAVES}
    waves["time"] = [EDGE + 1e-9, EDGE + 2e-9]
    waves["current"] = [1e-3, 2e-3]
    with pytest.raises(EvracError, match=r"^waves: no sample from 1.5e-05 s to 2e-05 s, allowed: a run through the 5 us"):
        pad.figures(waves, "pulse", EDGE, None, TYP, SIZE)


@pytest.mark.parametrize("end, passes", [(EDGE + 400e-9, True), (EDGE + 399e-9, False)])
def test_run_must_reach_its_stop_time(end, passes):
    waves = edge_waves([(10e-9, 2.4, 2e-3, 0.1)])
    waves["time"][-1] = end
    if passes:
        assert pad.figures(waves, "pulse", EDGE, EDGE + 400e-9, TYP, SIZE)["ion_ma"] == pytest.approx(2.0)
    else:
        with pytest.raises(EvracError, match=r"^waves: the run ends at 2.0399e-05 s, allowed: a run to its stop time"):
            pad.figures(waves, "pulse", EDGE, EDGE + 400e-9, TYP, SIZE)


@pytest.mark.parametrize("currents", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_ramp_peak_in_either_order(currents):
    waves = {"time": [0.0, 5e-6, 10e-6], "vdd": [0.0, 0.6, 1.2], "current": [0.0, *currents], "gate": [0.0] * 3,
             "rc": [0.0] * 3}
    assert pad.figures(waves, "ramp", stop=10e-6) == {"ipk_ua": pytest.approx(0.5)}


def test_all_figures_by_bench_figure_and_corner(tmp_path, monkeypatch):
    for bench in pad.BENCHES:
        for corner in (TYP, SLOW):
            (tmp_path / "spec" / bench / corner).mkdir(parents=True)
    ion = {(TYP, "pulse"): 2.5, (SLOW, "pulse"): 3.2, (TYP, "edge"): 3.0, (SLOW, "edge"): 3.5}
    monkeypatch.setattr(pad, "run", lambda folder, scratch: {"ipk_ua": 0.7} if folder.parent.name == "ramp"
                        else {"ion_ma": ion[folder.name, folder.parent.name]})
    found = pad.all_figures([TYP, SLOW], tmp_path, tmp_path / "scratch")
    assert found == {("pulse", "ion_ma"): {TYP: 2.5, SLOW: 3.2}, ("edge", "ion_ma"): {TYP: 3.0, SLOW: 3.5},
                     ("ramp", "ipk_ua"): {TYP: 0.7, SLOW: 0.7}}


def test_short_ramp_through_ngspice(tmp_path):
    """The deck, the generated netlist and the waves' names hold together on the kit's models, over 1 us."""
    root = tech.kit_root()
    models = root / "libs.tech/ngspice/models"
    header = "\n".join(["* run at tt, 1.2 V, 25 C", f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
                        f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerDIO.lib dio_tt", ".temp 25",
                        ".param vdd=1.2"])
    folder = tmp_path / "spec" / "ramp" / TYP
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(RAMP.replace(HEADER, header).replace(".tran 10n 20u", ".tran 10n 1u"))
    init = tmp_path / ".spiceinit"
    osdi = root / "libs.tech/ngspice/osdi"
    init.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
    found = pad.run(folder, tmp_path / "scratch", init)
    # 0.12 V at 1 us: the pad's capacitance and leakage draw well under a microampere
    assert 0 < found["ipk_ua"] < 1
    assert "XDGATE iovss gate dantenna" not in (tmp_path / "scratch" / "pad_netlist.spi").read_text().split(
        ".ends sg13g2_Clamp_N43N43D4R")[0].split(".subckt sg13g2_Clamp_N43N43D4R")[1]
