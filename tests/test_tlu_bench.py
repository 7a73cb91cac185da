import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from evrac import spice, tech
from evrac.tlu import bench as tlu_bench
from evrac.tlu import netlist as tlu_netlist
from tlu_cases import LATCHING, RESISTOR, cell_of, judged_run, samples, sine, stand_in, wave_text

ROOT = Path(__file__).resolve().parent.parent

READING_TEXT = """imean = 2.5e-02
ifirst_half = 2.5e-02
isecond_half = 2.5e-02
mean_from = 4.5e-05
mean_to = 4.99e-05
periods = 53
"""

LOG = """
  Measurements for Transient Analysis

inom                =  -1.449107e-09
ilate               =  -2.304386e-08
vddmax              =  2.042830e+00 at=  3.003143e-05
vddmin              =  -9.477480e-01 at=  3.009143e-05
iswing              =  2.489751e-07 from=  4.900000e-05 to=  5.000000e-05

ngspice-45 done
"""

# a cell that draws through a resistor from 40 us on, whatever the ring did
LATE = """.subckt stand_in VDD VSS
Slate VDD late_node late 0 late_switch
Rlate late_node VSS {ohms}
Vlate late 0 pwl(0 0 40u 0 40.001u 1)
.model late_switch sw vt=0.5 ron=1m roff=1e12
.ends
"""

# a cell that draws a fixed current from 40 us on and damps nothing, so the ring of R = 0 runs on about it
SOURCE = """.subckt stand_in VDD VSS
Cstand VDD VSS 1p
Ilate VDD VSS pwl(0 0 40u 0 40.1u {ma}m)
.ends
"""

CAPACITOR = ".subckt stand_in VDD VSS\nCstand VDD VSS 1p\n.ends\n"

# criterion


def test_nominal_current_half_a_microamp_is_judged():
    assert tlu_bench.judge(0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6) is False
    assert tlu_bench.judge_at_50us(0.5e-6, 0.5e-6, 0.0) is False


@pytest.mark.parametrize("inom", [2e-6, -2e-6])
def test_nominal_current_of_two_microamps_is_refused(inom):
    with pytest.raises(tlu_bench.NotOff, match="^inom"):
        tlu_bench.judge(inom, 1.0, 1.0, 1.0)
    with pytest.raises(tlu_bench.NotOff, match="^inom"):
        tlu_bench.judge_at_50us(inom, 1.0, 0.0)


# the cell's own leakage, admitted before the switch

@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("inom_ua, refused", [(2.763, False), (2.764, True)])
def test_own_leakage_is_admitted_with_1_ua_more_in_either_sense(sense, inom_ua, refused):
    if refused:
        with pytest.raises(tlu_bench.NotOff, match=r"^inom: -?2\.764 uA, allowed: up to 2\.763 uA in either sense, "
                                                     r"1 uA above its own leakage of 1\.763 uA$"):
            tlu_bench.judge(sense * inom_ua * 1e-6, 1.0, 1.0, 1.0, own=1.763e-6)
    else:
        assert tlu_bench.judge(sense * inom_ua * 1e-6, 1e-6, 1e-6, 1e-6, own=1.763e-6) is False


@pytest.mark.parametrize("own_ua, refused", [(10.0, False), (10.001, True), (-10.001, True)])
def test_own_leakage_over_10_ua_is_refused(own_ua, refused):
    if refused:
        with pytest.raises(tlu_bench.NotOff, match=r"^own leakage: -?10 uA held at VDD, allowed: up to 10 uA$"):
            tlu_bench.judge(own_ua * 1e-6, 1.0, 1.0, 1.0, own=own_ua * 1e-6)
    else:
        assert tlu_bench.judge(own_ua * 1e-6, 1e-5, 1e-5, 1e-5, own=own_ua * 1e-6) is False


@pytest.mark.parametrize("above_ma, latched", [(10.0, True), (9.999, False)])
def test_own_leakage_leaves_the_latch_criterion_as_it_is(above_ma, latched):
    # Inom of 1.763 uA gives the criterion Inom + 10 mA, whatever the leakage admitted
    inom = 1.763e-6
    current = inom + above_ma * 1e-3
    assert tlu_bench.judge(inom, current, current, current, own=inom) is latched
    assert tlu_bench.threshold(inom) == inom + tlu_bench.LATCH_MARGIN_A


def test_own_leakage_of_a_resistor_through_ngspice(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(RESISTOR.format(ohms=6e5))
    found = tlu_bench.own_leakage("stand_in", netlist, "", 1.2, tmp_path / "leak")
    assert found == pytest.approx(2e-6, rel=1e-3)


def test_own_leakage_wires_the_ports_by_name(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(".subckt stand_in VSS VDD\nRstand VDD VSS 6e5\nDstand VSS VDD diode\n.model diode d is=1e-9\n.ends\n")
    assert tlu_bench.own_leakage("stand_in", netlist, "", 1.2, tmp_path / "leak", nodes="0 vdd") == pytest.approx(
        2e-6, rel=1e-2)


def test_own_leakage_of_a_missing_cell_fails(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(RESISTOR.format(ohms=6e5))
    with pytest.raises(tech.EvracError, match=r"^ngspice: no 'leak_na = number' line"):
        tlu_bench.own_leakage("other", netlist, "", 1.2, tmp_path / "leak")


@pytest.mark.parametrize("ilate", [20e-3, 1e-9])
def test_current_still_swinging_by_over_1_ma_is_refused(ilate):
    assert tlu_bench.judge_at_50us(1e-9, ilate, 0.99e-3) is (ilate > 10e-3)
    with pytest.raises(tlu_bench.NotOff, match=r"^iswing: 1.01 mA from 49 to 50 us, allowed: up to 1 mA$"):
        tlu_bench.judge_at_50us(1e-9, ilate, 1.01e-3)


@pytest.mark.parametrize("imean", [20e-3, 1e-9])
@pytest.mark.parametrize("order", [1, -1])
def test_halves_apart_by_over_1_ma_are_refused_in_either_order(imean, order):
    close, apart = (imean, imean + 0.99e-3)[::order], (imean, imean + 1.01e-3)[::order]
    assert tlu_bench.judge(1e-9, imean, *close) is (imean > 10e-3)
    with pytest.raises(tlu_bench.NotOff, match=r"^settling: the halves' means differ by 1.01 mA, allowed: up to 1 mA$"):
        tlu_bench.judge(1e-9, imean, *apart)


@pytest.mark.parametrize("inom, limit", [(0.0, 10e-3), (0.5e-6, 10.0005e-3), (-0.5e-6, 9.9995e-3)])
def test_mean_either_side_of_the_threshold(inom, limit):
    for imean, latched in ((limit + 1e-5, True), (limit - 1e-5, False)):
        assert tlu_bench.judge(inom, imean, imean, imean) is latched


@pytest.mark.parametrize("ohms, refused", [(0, True), (5, False)])
def test_an_undamped_ring_refused_at_50us_is_read_by_its_mean(tmp_path, ohms, refused):
    # a capacitor alone damps nothing, so the ring of R = 0 still runs at 50 us; the old read refuses it, and the
    # mean reads the ring's own mean near zero
    result = stand_in(tmp_path, CAPACITOR, 50, ohms)
    assert (result["iswing"] > tlu_bench.RING_LIMIT_A) == refused
    if refused:
        with pytest.raises(tlu_bench.NotOff, match="^iswing"):
            tlu_bench.judge_at_50us(result["inom"], result["ilate"], result["iswing"])
        assert result["periods"] > 40
    assert result.get("refused") is None and result["latched"] is False
    assert result["imean"] == pytest.approx(0, abs=0.1e-3)


@pytest.mark.parametrize("inom, limit", [(0.0, 10e-3), (20e-3, 30e-3), (25e-3, 35e-3), (30e-3, 42e-3)])
def test_latch_threshold_either_side(inom, limit):
    assert tlu_bench.threshold(inom) == pytest.approx(limit)
    assert not tlu_bench.latched(inom, limit - 1e-5)
    assert tlu_bench.latched(inom, limit + 1e-5)


def test_factor_takes_over_above_25_ma():
    assert tlu_bench.threshold(24e-3) == pytest.approx(34e-3)
    assert tlu_bench.threshold(26e-3) == pytest.approx(1.4 * 26e-3)


@pytest.mark.parametrize("levels, found", [([5, 3, 10], 3), ([10, 3, 5], 3), ([-5, -2], -2), ([-2, -5], -2), ([], None)])
def test_lowest_latching_level_in_either_order(levels, found):
    assert tlu_bench.lowest(levels) == found


def test_lowest_refuses_mixed_polarities():
    with pytest.raises(tech.EvracError, match="levels"):
        tlu_bench.lowest([3, -5])


def point(level, latched, vddmax=1.3):
    return {"level": level, "latched": latched, "vddmax": vddmax}


def test_figures_without_a_latch_give_the_stated_value():
    found = tlu_bench.figures("cell", [point(5, False), point(-5, False)])
    assert found == {"cell_latched": 0, "cell_pos_v": tlu_bench.NO_LATCH_V, "cell_neg_v": -tlu_bench.NO_LATCH_V, "cell_vddpk_v": 1.3}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_lowest_levels_and_highest_vdd_in_either_order(order):
    points = [point(10, True, 4.0), point(3, True, 2.5), point(2, False, 1.9), point(-20, True, 1.5), point(-5, True, 1.4)]
    found = tlu_bench.figures("cell", points[::order])
    assert found == {"cell_latched": 4, "cell_pos_v": 3, "cell_neg_v": -5, "cell_vddpk_v": 4.0}


# the mean over the last 5 us


def flat(value):
    return lambda time: value


@pytest.mark.parametrize("phase", [0.0, 0.3, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
@pytest.mark.parametrize("offset, latched", [(25e-3, True), (0.0, False)])
def test_a_ring_is_read_by_its_mean_at_every_phase(phase, offset, latched):
    # 60 mA from peak to peak moves the current at 50 us by up to 30 mA, three times the latch margin
    found = tlu_bench.mean_reading(samples(sine(offset, 30e-3, phase=phase)))
    assert found["imean"] == pytest.approx(offset, abs=1e-6)
    assert found["periods"] >= 50 and found["mean_to"] - found["mean_from"] == pytest.approx(found["periods"] / 10.8e6, abs=0.1e-9)
    assert tlu_bench.judge(0.0, found["imean"], found["ifirst_half"], found["isecond_half"]) is latched


@pytest.mark.parametrize("phase", [0.0, 1.5, 3.0, 4.5])
def test_a_ring_of_an_ampere_is_read_within_a_microamp(phase):
    # over the whole window instead of whole periods, a part period of this ring moves the mean by up to 6 mA
    found = tlu_bench.mean_reading(samples(sine(5e-3, 1.0, phase=phase)))
    assert found["imean"] == pytest.approx(5e-3, abs=1e-6)
    assert abs(found["ifirst_half"] - found["isecond_half"]) < 10e-6


def test_halves_of_a_ring_are_whole_periods_either_side_of_the_middle_crossing():
    found = tlu_bench.mean_reading(samples(sine(25e-3, 30e-3, mhz=1.1, phase=0.3), step_ns=1.0))
    period = 1 / 1.1e6
    assert found["periods"] == 5
    assert found["mean_to"] - found["mean_from"] == pytest.approx(5 * period, rel=1e-4)
    assert found["ifirst_half"] == pytest.approx(25e-3, abs=1e-6) and found["isecond_half"] == pytest.approx(25e-3, abs=1e-6)


@pytest.mark.parametrize("crossings, middle", [([1.0, 2.0, 2.9, 4.0], 2.9), ([1.0, 2.1, 3.0, 4.0], 2.1),
                                               ([1.0, 2.4, 2.45, 4.0], 2.45), ([1.0, 2.55, 2.6, 4.0], 2.55)])
def test_middle_crossing_is_the_inner_one_nearest_the_middle(crossings, middle):
    assert tlu_bench.middle_crossing(crossings) == middle


@pytest.mark.parametrize("offset, latched", [(10.01e-3, True), (9.99e-3, False)])
def test_mean_of_a_ring_either_side_of_10_ma(offset, latched):
    found = tlu_bench.mean_reading(samples(sine(offset, 30e-3)))
    assert tlu_bench.judge(0.0, found["imean"], found["ifirst_half"], found["isecond_half"]) is latched


@pytest.mark.parametrize("step_ma, refused", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("sense", [1, -1])
def test_a_step_between_the_halves_either_side_of_1_ma(step_ma, refused, sense):
    # the trapezoid across the step, which lands on the 47.5 us sample, takes a thousandth off the step
    found = tlu_bench.mean_reading(samples(lambda time: 20e-3 + (sense * step_ma * 1e-3 if time >= 47.5e-6 else 0)))
    assert found["periods"] == 0 and (found["mean_from"], found["mean_to"]) == (45e-6, 50e-6)
    assert found["isecond_half"] - found["ifirst_half"] == pytest.approx(sense * step_ma * 1e-3 * 0.999, rel=1e-6)
    if refused:
        with pytest.raises(tlu_bench.NotOff, match="^settling: "):
            tlu_bench.judge(0.0, found["imean"], found["ifirst_half"], found["isecond_half"])
    else:
        assert tlu_bench.judge(0.0, found["imean"], found["ifirst_half"], found["isecond_half"]) is True


@pytest.mark.parametrize("tau_us, refused", [(3.0, True), (1.0, False)])
def test_a_settling_current_is_refused_until_it_has_settled(tau_us, refused):
    # 20 mA and 30 mA more that falls away from 40 us: with 3 us the halves lie 2.2 mA apart, with 1 us 0.07 mA
    found = tlu_bench.mean_reading(samples(lambda time: 20e-3 + 30e-3 * math.exp(-(time - 40e-6) / (tau_us * 1e-6))))
    assert found["periods"] == 0
    if refused:
        with pytest.raises(tlu_bench.NotOff, match=r"^settling: the halves' means differ by 2\.17\d mA"):
            tlu_bench.judge(0.0, found["imean"], found["ifirst_half"], found["isecond_half"])
    else:
        assert tlu_bench.judge(0.0, found["imean"], found["ifirst_half"], found["isecond_half"]) is True


def test_jitter_where_a_settling_current_passes_its_mean_does_not_hide_the_settling():
    # 0.2 mA of jitter where the current passes its mean crosses it upward several times within 100 ns, and a window
    # of those alone would hold halves that agree
    mean = 30e-3 * 2 / 5 * (1 - math.exp(-2.5))

    def current(time):
        settling = 30e-3 * math.exp(-(time - 45e-6) / 2e-6)
        return settling + (0.2e-3 if round(time * 1e9) % 2 else -0.2e-3) * (abs(settling - mean) < 0.5e-3)

    found = samples(current)
    crossings = tlu_bench.upward_crossings(*zip(*found), tlu_bench.average(*zip(*found), 45e-6, 50e-6), 45e-6, 50e-6)
    assert len(crossings) >= tlu_bench.LEAST_CROSSINGS and crossings[-1] - crossings[0] < 0.2e-6
    reading = tlu_bench.mean_reading(found)
    assert reading["periods"] == 0 and (reading["mean_from"], reading["mean_to"]) == (45e-6, 50e-6)
    with pytest.raises(tlu_bench.NotOff, match="^settling: "):
        tlu_bench.judge(0.0, reading["imean"], reading["ifirst_half"], reading["isecond_half"])


def test_a_flat_current_is_read_over_the_whole_window():
    found = tlu_bench.mean_reading(samples(flat(23.5e-3)))
    assert found == {"imean": pytest.approx(23.5e-3), "ifirst_half": pytest.approx(23.5e-3),
                     "isecond_half": pytest.approx(23.5e-3), "mean_from": 45e-6, "mean_to": 50e-6, "periods": 0}


@pytest.mark.parametrize("count, allowed", [(999, False), (1000, True)])
def test_too_few_samples_fail(count, allowed):
    found = samples(flat(1e-3), step_ns=5e3 / (count - 1), start_us=45.0)
    assert len(found) == count
    if allowed:
        assert tlu_bench.mean_reading(found)["imean"] == pytest.approx(1e-3)
    else:
        with pytest.raises(tech.EvracError, match=r"^wave: wave holds 999 samples, allowed: 1000 or more$"):
            tlu_bench.mean_reading(found)


@pytest.mark.parametrize("start_us, stop_us, words", [(45.001, 50.0, r"starts at 45\.001 us, allowed: a window from 45 us"),
                                                      (44.995, 49.99, r"ends at 49\.99 us, allowed: a window reaching 50 us")])
def test_a_window_short_of_45_to_50_us_fails(start_us, stop_us, words):
    with pytest.raises(tech.EvracError, match=f"^wave: wave {words}"):
        tlu_bench.mean_reading(samples(flat(1e-3), start_us=start_us, stop_us=stop_us, step_ns=4.0))


def test_samples_out_of_time_order_fail():
    found = samples(flat(1e-3))
    found[500], found[501] = found[501], found[500]
    with pytest.raises(tech.EvracError, match="^wave: wave goes back in time"):
        tlu_bench.mean_reading(found)


def test_wave_is_read_as_wrdata_writes_it(tmp_path):
    (tmp_path / "late.txt").write_text(wave_text(samples(flat(2e-3))) + "\n")
    found = tlu_bench.read_wave(tmp_path / "late.txt")
    assert len(found) == 1002 and found[0] == (44.995e-6, 2e-3) and found[-1] == (50e-6, 2e-3)


@pytest.mark.parametrize("line", [" 4.5e-05 abc", " 4.5e-05", " 4.5e-05 1e-3 2e-3", " 4.5e-05 nan", " 4.5.0e-05 1e-3"])
def test_garbled_wave_line_fails(tmp_path, line):
    found = wave_text(samples(flat(2e-3))).splitlines()
    found[300] = line
    (tmp_path / "late.txt").write_text("\n".join(found))
    with pytest.raises(tech.EvracError, match=f"^wave: .*late.txt has the line '{re.escape(line.strip())}', allowed: a time and a current"):
        tlu_bench.read_wave(tmp_path / "late.txt")


def test_missing_wave_fails_and_a_garbled_one_is_kept(tmp_path):
    with pytest.raises(tech.EvracError, match=f"^wave: .*{tlu_bench.LATE_WAVE} is missing, allowed: the supply current"):
        tlu_bench.write_reading(tmp_path)
    (tmp_path / tlu_bench.LATE_WAVE).write_text(wave_text(samples(flat(2e-3))[:900]))
    with pytest.raises(tech.EvracError, match="holds 900 samples"):
        tlu_bench.write_reading(tmp_path)
    assert (tmp_path / tlu_bench.LATE_WAVE).is_file() and not (tmp_path / tlu_bench.READING).exists()


def test_reading_is_written_and_read_back_and_the_wave_deleted(tmp_path):
    (tmp_path / tlu_bench.LATE_WAVE).write_text(wave_text(samples(sine(25e-3, 30e-3))))
    written = tlu_bench.write_reading(tmp_path)
    assert not (tmp_path / tlu_bench.LATE_WAVE).exists()
    assert tlu_bench.read_reading(tmp_path) == {name: pytest.approx(value, rel=1e-9) for name, value in written.items()}
    assert written["imean"] == pytest.approx(25e-3, abs=1e-6)


@pytest.mark.parametrize("text", ["", "imean = 1e-3\n", READING_TEXT.replace("2.5e-02", "2.5.0e-02"),
                                  READING_TEXT.replace("periods = 53", "periods = many")])
def test_missing_or_garbled_reading_fails(tmp_path, text):
    with pytest.raises(tech.EvracError, match="supply_mean.txt is missing"):
        tlu_bench.read_reading(tmp_path)
    (tmp_path / tlu_bench.READING).write_text(text)
    with pytest.raises(tech.EvracError, match=r"supply_mean.txt: no '\w+ = number' line, allowed: the reading"):
        tlu_bench.read_reading(tmp_path)


# log reading


def test_log_is_read():
    assert tlu_bench.read_log(LOG) == {"inom": -1.449107e-09, "ilate": -2.304386e-08, "vddmax": 2.04283, "vddmin": -0.947748,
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
        tlu_bench.read_log(text)


# deck


def test_deck_holds_one_thread_and_the_step():
    text = tlu_bench.deck("cell", "cell.spice", 10, 5, "")
    assert "set num_threads=1" in text
    assert re.search(r"^\.tran 1n 50u 0 5n$", text, re.M)
    assert "Rring ring coil 5" in text and ".ic v(charge)=10" in text


def test_deck_at_zero_ohm_has_the_switch_alone():
    text = tlu_bench.deck("cell", "cell.spice", -3, 0, "")
    assert "Rring" not in text and "Sring charge coil close 0" in text and ".ic v(charge)=-3" in text


@pytest.mark.parametrize("values, name", [
    ({"level": 0}, "level"), ({"level": 1001}, "level"), ({"ohms": -1}, "ohms"),
    ({"step_ns": 6}, "step_ns"), ({"step_ns": 0}, "step_ns"),
])
def test_deck_refuses_values_out_of_range(values, name):
    arguments = {"level": 10, "ohms": 5, "step_ns": 5} | values
    with pytest.raises(tech.EvracError, match=f"^{name}:"):
        tlu_bench.deck("cell", "cell.spice", arguments["level"], arguments["ohms"], "", step_ns=arguments["step_ns"])


# stand-ins through ngspice


@pytest.mark.parametrize("ohms, latched", [(100, True), (130, False)])
def test_late_current_either_side_of_10_ma(tmp_path, ohms, latched):
    # 1.2 V over 100 ohm is 12 mA and over 130 ohm 9.2 mA, against Inom + 10 mA
    result = stand_in(tmp_path, LATE.format(ohms=ohms), 1.5)
    assert abs(result["inom"]) < 1e-8
    assert result["ilate"] == pytest.approx(1.2 / (ohms + 1), rel=0.01)
    assert result["latched"] is latched


@pytest.mark.parametrize("level", [10, -1000])
@pytest.mark.parametrize("ma, latched", [(20, True), (11, True), (9, False)])
def test_a_ring_about_a_latched_current_is_read_by_its_mean_at_zero_ohm(tmp_path, level, ma, latched):
    result = stand_in(tmp_path, SOURCE.format(ma=ma), level, 0)
    assert result["iswing"] > tlu_bench.RING_LIMIT_A and result["periods"] > 40
    with pytest.raises(tlu_bench.NotOff, match="^iswing"):
        tlu_bench.judge_at_50us(result["inom"], result["ilate"], result["iswing"])
    # the ring's own mean drifts by well under a milliampere, even from 1 kV
    assert result["imean"] == pytest.approx(ma * 1e-3, abs=0.7e-3)
    assert result.get("refused") is None and result["latched"] is latched
    assert (Path(result["folder"]) / tlu_bench.READING).is_file() and not (Path(result["folder"]) / tlu_bench.LATE_WAVE).exists()


def test_the_deck_writes_the_late_wave_from_the_last_sample_before_45_us(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(SOURCE.format(ma=20))
    folder = tmp_path / "run"
    spice.ngspice(folder, "tlu", tlu_bench.deck("stand_in", netlist, 10, 0, ""), init=False)
    found = tlu_bench.read_wave(folder / tlu_bench.LATE_WAVE)
    assert 44.99e-6 < found[0][0] < 45e-6 <= found[1][0] and found[-1][0] == 50e-6
    assert len(found) >= tlu_bench.LEAST_SAMPLES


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
        if log == LOG:
            (Path(folder) / tlu_bench.LATE_WAVE).write_text(wave_text(samples(lambda time: -2.304386e-08)))
        return "", 0

    return ngspice


def fake_point(tmp_path, step_ns=tlu_bench.MAX_STEP_NS):
    return tlu_bench.grid_points("cell", "cell.spice", "slow", "", tlu_bench.VDD, 5, tmp_path, step_ns=step_ns, levels=[1000])[0]


def test_a_stalled_run_is_made_again_at_the_next_finer_step(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "ngspice", fake_ngspice({5.0}, calls))
    result = tlu_bench.run_point(fake_point(tmp_path))
    assert calls == [("r5_p1000", 5.0), ("r5_p1000_step2.5ns", 2.5)]
    assert result["retry_step_ns"] == 2.5 and result["step_ns"] == tlu_bench.MAX_STEP_NS
    assert result["folder"].endswith("r5_p1000_step2.5ns") and result["ilate"] == -2.304386e-08
    assert tlu_bench.retry_lines([result]) == [f"cell at slow, 5 ohm, +1000 V: timestep too small at 5 ns, run again at 2.5 ns "
                                         f"in {result['folder']}"]


def test_the_finished_log_is_found_behind_a_stalled_one(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice", fake_ngspice({5.0}, []))
    result = tlu_bench.run_point(fake_point(tmp_path))
    measured, folder = tlu_bench.finished_log(tmp_path / "cell" / "slow" / "r5_p1000")
    assert str(folder) == result["folder"] and measured["ilate"] == result["ilate"]


def test_a_run_leaves_its_reading_and_no_wave(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(set(), []))
    result = tlu_bench.run_point(fake_point(tmp_path))
    folder = Path(result["folder"])
    assert sorted(path.name for path in folder.iterdir()) == [tlu_bench.READING, "tlu.log"]
    measured, _ = tlu_bench.finished_log(folder)
    assert measured["imean"] == pytest.approx(-2.304386e-08) and measured["periods"] == 0
    assert result["imean"] == pytest.approx(measured["imean"], rel=1e-9) and result["latched"] is False


def test_a_finished_log_without_its_reading_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(set(), []))
    result = tlu_bench.run_point(fake_point(tmp_path))
    (Path(result["folder"]) / tlu_bench.READING).unlink()
    with pytest.raises(tech.EvracError, match=f"^tlu: .*{tlu_bench.READING} is missing, allowed: the reading"):
        tlu_bench.finished_log(result["folder"])


def test_a_finished_log_at_the_first_step_is_taken_as_it_is(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(set(), []))
    result = tlu_bench.run_point(fake_point(tmp_path))
    assert tlu_bench.finished_log(tmp_path / "cell" / "slow" / "r5_p1000")[1] == Path(result["folder"])


def test_a_stalled_log_without_its_retry_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice", fake_ngspice({5.0}, []))
    tlu_bench.run_point(fake_point(tmp_path))
    retry = tmp_path / "cell" / "slow" / "r5_p1000_step2.5ns" / "tlu.log"
    retry.unlink()
    with pytest.raises(tech.EvracError, match=f"^tlu: {re.escape(str(retry))} is missing"):
        tlu_bench.finished_log(tmp_path / "cell" / "slow" / "r5_p1000")


def test_a_finished_log_stalled_at_every_step_fails(tmp_path):
    for name in ("r5_p1000", "r5_p1000_step2.5ns", "r5_p1000_step1ns"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "tlu.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.00015e-05\n")
    with pytest.raises(tech.EvracError, match=r"r5_p1000_step1ns/tlu.log: ngspice printed 'Timestep too small'"):
        tlu_bench.finished_log(tmp_path / "r5_p1000")


def test_a_run_that_stalls_at_every_step_fails_at_the_last(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "ngspice", fake_ngspice({5.0, 2.5, 1.0}, calls))
    with pytest.raises(tech.EvracError, match=r"r5_p1000_step1ns/tlu.log: ngspice printed 'Timestep too small'"):
        tlu_bench.run_point(fake_point(tmp_path))
    assert [step for _, step in calls] == [5.0, 2.5, 1.0]


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(set(), calls, other_error=True))
    with pytest.raises(tech.EvracError, match="r5_p1000/tlu.log: ngspice printed 'Error'"):
        tlu_bench.run_point(fake_point(tmp_path))
    assert len(calls) == 1


def test_a_run_at_the_finest_step_is_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "ngspice", fake_ngspice({1.0}, calls))
    with pytest.raises(tech.EvracError, match="Timestep too small"):
        tlu_bench.run_point(fake_point(tmp_path, step_ns=1.0))
    assert calls == [("r5_p1000_step1ns", 1.0)]


def test_the_feedback_clamp_that_stalls_at_5_ns_finishes_at_2_5_ns(tmp_path):
    corner = {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 125}
    netlist = ROOT / "tests" / "cases" / "tlu" / "fb_stalls_at_5ns.spice"
    point = tlu_bench.grid_points("ev_clamp_fb_dh", netlist, "slow", tlu_bench.header(corner), tlu_bench.VDD, 5, tmp_path, levels=[1000])[0]
    result = tlu_bench.run_point(point)
    assert "Timestep too small" in (tmp_path / "ev_clamp_fb_dh" / "slow" / "r5_p1000" / "tlu.log").read_text()
    assert result["retry_step_ns"] == 2.5 and result["latched"] is True


def test_missing_netlist_fails(tmp_path):
    point = tlu_bench.grid_points("stand_in", tmp_path / "none.spice", "typ", "", tlu_bench.VDD, 5, tmp_path / "runs", levels=[3])[0]
    with pytest.raises(tech.EvracError):
        tlu_bench.run_point(point)


# the signoff command


def bench(tmp_path, netlist_text, env=None):
    (tmp_path / "cells.spice").write_text(netlist_text)
    (tmp_path / "header.spice").write_text("* no models\n")
    environment = {**os.environ, "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_DIR": str(tmp_path / "runs"),
                   "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2"} | (env or {})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment["SPICE_USERINIT_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, "-m", "evrac.tlu.bench"], cwd=ROOT, env=environment, capture_output=True,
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
    assert re.search(r"^on: 22 runs refused, first at \+1\.5 V \(own leakage: 12 uA held at VDD, allowed: up to 10 uA\), "
                     r"so no figure is printed$", done.stdout, re.M)


def test_bench_admits_a_cell_that_draws_its_own_leakage_before_the_switch(tmp_path):
    # 2 uA through 600 kohm: refused by 1 uA alone, judged once its own leakage is admitted
    done = bench(tmp_path, RESISTOR.format(ohms=6e5))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0, done.stderr
    assert figures["stand_in_latched"] == "0"
    assert "stand_in held at 1.2 V draws 2 uA, admitted before the switch with 1 uA more" in done.stderr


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
    merged = tmp_path / "runs" / tlu_bench.BENCH_NETLIST
    assert merged.read_text() == tlu_netlist.merge_parallel(text)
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


# the bench's lines


def good_grid(cell):
    return [judged_run(level, level >= 3 or level <= -1.5, cell) for level in (1.5, 2, 3, -1.5, -2)]


@pytest.mark.parametrize("order", [1, -1])
def test_cell_lines_refuse_one_cell_and_keep_the_other_in_either_order(order):
    refused = [judged_run(1.5, False, "on"), judged_run(2, False, "on", refused=True), judged_run(-3, False, "on", refused=True)]
    cells = ["good", "on"][::order]
    lines = tlu_bench.cell_lines(cells, (good_grid("good") + refused)[::order])
    assert [line for line in lines if line.startswith("good_")] == [
        "good_latched = 3", "good_pos_v = 3", "good_neg_v = -1.5", "good_vddpk_v = 1.3"]
    refusal = [line for line in lines if line.startswith("on")]
    assert len(refusal) == 1 and refusal[0].startswith("on: 2 runs refused, first at ")
    assert refusal[0].endswith("so no figure is printed") and not any(line.startswith("on_") for line in lines)
    assert lines[0].startswith(cells[0])


def test_cell_lines_without_results_of_a_cell_fail():
    with pytest.raises(tech.EvracError, match="^results: none of missing"):
        tlu_bench.cell_lines(["good", "missing"], good_grid("good"))


def test_bench_command_takes_no_arguments():
    with pytest.raises(tech.EvracError, match=r"^arguments: study, allowed: none$"):
        tlu_bench.main(["study"])


# a release shorter than the supply's ring (design review, finding 16)

@pytest.mark.parametrize("name, latched", [("short_release", True), ("long_release", False)])
def test_release_shorter_than_the_ring_latches_again(tmp_path, name, latched):
    corner = spice.corners()["typ_1p20V_25C"]
    netlist = ROOT / "tests" / "cases" / "tlu" / f"{name}.spice"
    point = tlu_bench.grid_points(name, netlist, "typ", tlu_bench.header(corner), corner["vdd"], tlu_bench.BENCH_OHMS,
                                  tmp_path / "runs", levels=[3])[0]
    result = tlu_bench.run_point(point)
    assert result["latched"] is latched
    assert result["vddmax"] > 2.0
