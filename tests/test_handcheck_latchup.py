import math
from pathlib import Path

import pytest

from evrac import tech
from evrac.tlu import bench as tlu_bench
from evrac.tlu import study as tlu_study
from evrac.handcheck import latchup
from evrac.handcheck.common import compare
from tlu_cases import reading_text


# transient-latchup ring

def test_ring_hand_figures():
    hand = latchup.ring_hand(ohms=0, level=-2.0)
    # 1 / (2 pi sqrt(1.3 uH x 166.7 pF)); with no resistance the dip is twice the step over the capacitor ratio
    assert hand["mhz"] == pytest.approx(10.812, rel=1e-3)
    assert hand["dip_v"] == pytest.approx(2 * 3.2 / 6, rel=1e-6)
    assert latchup.ring_hand(ohms=5, level=-2.0)["dip_v"] < hand["dip_v"]


def waves(path, mhz, start_us=30.0, stop_us=31.0, step_ns=1.0):
    lines = []
    for index in range(int((stop_us - start_us) * 1e3 / step_ns)):
        time = start_us * 1e-6 + index * step_ns * 1e-9
        current = -math.sin(2 * math.pi * mhz * 1e6 * (time - start_us * 1e-6) + 0.3)
        lines.append(f" {time:.8e} 1.2 {time:.8e} 0 {time:.8e} {current:.8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("mhz", [9.0, 11.0])
def test_ring_period_of_a_known_sine(tmp_path, mhz):
    assert latchup.ring_period(waves(tmp_path / "waves.txt", mhz)) == pytest.approx(1e3 / mhz, rel=1e-3)


def test_ring_period_garbled_or_short_waves_fail(tmp_path):
    with pytest.raises(tech.EvracError, match="waves"):
        latchup.ring_period(tmp_path / "none.txt")
    (tmp_path / "garbled.txt").write_text(" 3.0e-05 1.2 3.0e-05\n")
    with pytest.raises(tech.EvracError, match="waves"):
        latchup.ring_period(tmp_path / "garbled.txt")
    with pytest.raises(tech.EvracError, match="crossings"):
        latchup.ring_period(waves(tmp_path / "short.txt", 10.0, stop_us=30.2))


@pytest.mark.parametrize("simulated, hand", [(0.49, 1.0), (1.0, 0.49), (2.05, 1.0)])
def test_ring_bands_refuse_a_factor_of_two(simulated, hand):
    for band in (latchup.RING_BAND, latchup.DIP_BAND):
        with pytest.raises(tech.EvracError, match="ratio"):
            compare(simulated, hand, "ring", "MHz", band)


# study against signoff

LOG = """inom                =  -1.449107e-09
ilate               =  -2.304386e-08
vddmax              =  {vddmax:e} at=  3.003143e-05
vddmin              =  -9.477480e-01 at=  3.009143e-05
iswing              =  2.489751e-07 from=  4.900000e-05 to=  5.000000e-05
"""


def point_logs(tmp_path, study_vddmax, signoff_vddmax):
    study = tmp_path / "tlu" / "ev_clamp_rc_dh" / "typ_1p20V_25C" / "r5_p10"
    signoff = tmp_path / "signoff" / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_rc_dh" / "typ_1p20V_25C" / "r5_p10"
    for folder, vddmax in ((study, study_vddmax), (signoff, signoff_vddmax)):
        folder.mkdir(parents=True)
        (folder / "tlu.log").write_text(LOG.format(vddmax=vddmax))
        (folder / tlu_bench.READING).write_text(reading_text(-2.1e-08))
    return tmp_path / "tlu", tmp_path / "signoff"


def test_study_point_matches_signoff(tmp_path):
    study, signoff = point_logs(tmp_path, 2.0428, 2.0430)
    found = latchup.study_against_signoff("typ_1p20V_25C", study, signoff)
    assert found["ratios"]["vddmax"] == pytest.approx(2.0428 / 2.0430)
    assert found["ratios"]["swing"] == pytest.approx((2.0428 + 0.947748) / (2.0430 + 0.947748))
    assert found["latched"] == (False, False)


@pytest.mark.parametrize("study_vddmax, signoff_vddmax", [(2.0, 2.03), (2.03, 2.0)])
def test_study_point_off_by_more_than_1_percent_fails(tmp_path, study_vddmax, signoff_vddmax):
    study, signoff = point_logs(tmp_path, study_vddmax, signoff_vddmax)
    with pytest.raises(tech.EvracError, match="ratio"):
        latchup.study_against_signoff("typ_1p20V_25C", study, signoff)


STALLED = "doAnalyses: TRAN:  Timestep too small; time = 3.00015e-05\nrun simulation(s) aborted\n"


def test_study_point_reads_the_run_made_again_after_a_stall(tmp_path):
    study, signoff = point_logs(tmp_path, 2.0428, 2.0430)
    stalled = signoff / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_rc_dh" / "typ_1p20V_25C" / "r5_p10"
    (stalled / "tlu.log").write_text(STALLED)
    with pytest.raises(tech.EvracError, match="r5_p10_step2.5ns/tlu.log is missing"):
        latchup.study_against_signoff("typ_1p20V_25C", study, signoff)
    retry = stalled.parent / "r5_p10_step2.5ns"
    retry.mkdir()
    (retry / "tlu.log").write_text(LOG.format(vddmax=2.0431))
    with pytest.raises(tech.EvracError, match=f"r5_p10_step2.5ns/{tlu_bench.READING} is missing"):
        latchup.study_against_signoff("typ_1p20V_25C", study, signoff)
    (retry / tlu_bench.READING).write_text(reading_text(-2.1e-08))
    assert latchup.study_against_signoff("typ_1p20V_25C", study, signoff)["signoff"]["vddmax"] == 2.0431


def test_study_point_without_signoff_run_fails(tmp_path):
    study, signoff = point_logs(tmp_path, 2.0, 2.0)
    with pytest.raises(tech.EvracError, match="signoff runs"):
        latchup.study_against_signoff("slow_1p08V_125C", study, signoff)


# planted fault at two steps

def grid(step, lowest_positive, lowest_negative, corner="typ"):
    results = []
    for level in tlu_bench.GRID_V:
        results.append({"label": tlu_study.FAULT_LABEL, "corner": corner, "ohms": 5, "step_ns": step, "level": level,
                        "latched": lowest_positive is not None and level >= lowest_positive})
        results.append({"label": tlu_study.FAULT_LABEL, "corner": corner, "ohms": 5, "step_ns": step, "level": -level,
                        "latched": lowest_negative is not None and level >= -lowest_negative})
    return results


def test_fault_steps_agree():
    found = latchup.compare_steps(grid(5, 3, -1.5), grid(1, 3, -1.5), {"typ": {}})
    assert found == {("typ", 1): [3, 3], ("typ", -1): [-1.5, -1.5]}


@pytest.mark.parametrize("coarse, fine", [((5, -1.5), (3, -1.5)), ((3, -1.5), (5, -1.5)), ((3, None), (3, -2))])
def test_fault_steps_that_differ_fail(coarse, fine):
    with pytest.raises(tech.EvracError, match="step"):
        latchup.compare_steps(grid(5, *coarse), grid(1, *fine), {"typ": {}})


def test_fault_steps_missing_runs_fail():
    with pytest.raises(tech.EvracError, match="grid runs"):
        latchup.compare_steps(grid(5, 3, -1.5)[:-1], grid(1, 3, -1.5), {"typ": {}})


# the feedback clamp against signoff's tlu run

FEEDBACK_LOG = """inom                =  {inom:e}
ilate               =  {ilate:e}
vddmax              =  2.5e+00 at=  3.003143e-05
vddmin              =  -1.0e+00 at=  3.009143e-05
iswing              =  3.0e-13 from=  4.900000e-05 to=  5.000000e-05
"""


def signoff_runs(tmp_path, lowest_positive=3, lowest_negative=-1.5, corners=("typ_1p20V_25C",), inom=-2.5e-9, skip=None,
                 cell="ev_clamp_fb_dh", ilate=27e-3, imean=27e-3):
    """signoff's tlu folders of a clamp, with a latch from the given levels outwards."""
    runs = tmp_path / "signoff"
    for corner in corners:
        top = runs / f"{corner}_vdd_1.2"
        top.mkdir(parents=True, exist_ok=True)
        (top / "cells.spice").write_text(".subckt ev_clamp_fb_dh VDD VSS\nX1 VDD VSS part\nX2 VDD VSS part\n.ends\n")
        (top / tlu_bench.BENCH_NETLIST).write_text(".subckt ev_clamp_fb_dh VDD VSS\nX1 VDD VSS part m=2\n.ends\n")
        (top / "header.spice").write_text(".temp 25\n")
        for point in tlu_bench.grid_points(cell, top / "cells.spice", corner, "", 1.2, 5, top):
            if point["level"] == skip:
                continue
            level = point["level"]
            latched = lowest_positive is not None and level >= lowest_positive if level > 0 else \
                lowest_negative is not None and level <= lowest_negative
            folder = Path(point["folder"])
            folder.mkdir(parents=True)
            (folder / "tlu.log").write_text(FEEDBACK_LOG.format(inom=inom, ilate=ilate if latched else inom))
            (folder / tlu_bench.READING).write_text(reading_text(imean if latched else inom))
    return runs


def feedback_grid(step, lowest_positive, lowest_negative):
    results = grid(step, lowest_positive, lowest_negative, corner="typ_1p20V_25C")
    for result in results:
        result["label"] = "ev_clamp_fb_dh"
    return results


def test_signoff_grid_of_feedback_clamp(tmp_path):
    runs = signoff_runs(tmp_path)
    results, inputs = latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, runs)
    assert len(results) == 2 * len(tlu_bench.GRID_V)
    assert inputs["typ_1p20V_25C"]["vdd"] == 1.2
    assert inputs["typ_1p20V_25C"]["netlist"] == runs / "typ_1p20V_25C_vdd_1.2" / tlu_bench.BENCH_NETLIST
    assert inputs["typ_1p20V_25C"]["extracted"] == runs / "typ_1p20V_25C_vdd_1.2" / "cells.spice"
    found = latchup.compare_steps(results, feedback_grid(1, 3, -1.5), {"typ_1p20V_25C": {}}, "ev_clamp_fb_dh")
    assert found == {("typ_1p20V_25C", 1): [3, 3], ("typ_1p20V_25C", -1): [-1.5, -1.5]}


@pytest.mark.parametrize("coarse, fine", [((3, -1.5), (5, -1.5)), ((5, -1.5), (3, -1.5)), ((3, -2), (3, -1.5))])
def test_feedback_steps_that_differ_fail(tmp_path, coarse, fine):
    results, _ = latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, signoff_runs(tmp_path, *coarse))
    with pytest.raises(tech.EvracError, match="^step: lowest latching level"):
        latchup.compare_steps(results, feedback_grid(1, *fine), {"typ_1p20V_25C": {}}, "ev_clamp_fb_dh")


def test_feedback_run_not_off_before_the_switch_fails(tmp_path):
    results, _ = latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, signoff_runs(tmp_path, inom=-2e-6))
    assert all(result["refused"] for result in results)
    with pytest.raises(tech.EvracError, match="was refused, allowed: runs that started off and settled"):
        latchup.compare_steps(results, feedback_grid(1, 3, -1.5), {"typ_1p20V_25C": {}}, "ev_clamp_fb_dh")


def test_signoff_grid_reads_the_runs_made_again_after_a_stall(tmp_path):
    runs = signoff_runs(tmp_path, lowest_positive=5)
    corner = runs / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_fb_dh" / "typ_1p20V_25C"
    (corner / "r5_p3" / "tlu.log").write_text(STALLED)
    (corner / "r5_p3_step2.5ns").mkdir()
    (corner / "r5_p3_step2.5ns" / "tlu.log").write_text(STALLED)
    (corner / "r5_p3_step1ns").mkdir()
    (corner / "r5_p3_step1ns" / "tlu.log").write_text(FEEDBACK_LOG.format(inom=-2.5e-9, ilate=27e-3))
    (corner / "r5_p3_step1ns" / tlu_bench.READING).write_text(reading_text(27e-3))
    results, _ = latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, runs)
    found = next(result for result in results if result["level"] == 3)
    assert found["latched"] is True and found["log_folder"] == corner / "r5_p3_step1ns"
    assert latchup.compare_steps(results, feedback_grid(1, 3, -1.5), {"typ_1p20V_25C": {}}, "ev_clamp_fb_dh")


def test_signoff_grid_without_corner_run_fails(tmp_path):
    runs = signoff_runs(tmp_path)
    with pytest.raises(tech.EvracError, match="^tlu: 0 signoff runs at slow_1p08V_125C in .*, allowed: 1, from signoff run --only spec$"):
        latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}, "slow_1p08V_125C": {}}, runs)


def test_signoff_grid_with_missing_log_fails(tmp_path):
    runs = signoff_runs(tmp_path, skip=-20)
    with pytest.raises(tech.EvracError, match="^tlu: .*r5_n20/tlu.log is missing"):
        latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, runs)


def test_signoff_grid_judges_by_the_mean(tmp_path):
    # the current at 50 us says latched at every point, the mean says so only from the given levels outwards
    runs = signoff_runs(tmp_path)
    for folder in (runs / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_fb_dh" / "typ_1p20V_25C").iterdir():
        (folder / "tlu.log").write_text(FEEDBACK_LOG.format(inom=-2.5e-9, ilate=27e-3))
    results, _ = latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, runs)
    assert {result["level"] for result in results if result["latched"]} == {
        level for level in tlu_bench.GRID_V if level >= 3} | {-level for level in tlu_bench.GRID_V}


def test_signoff_grid_without_a_reading_fails(tmp_path):
    runs = signoff_runs(tmp_path)
    (runs / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_fb_dh" / "typ_1p20V_25C" / "r5_n2" / tlu_bench.READING).unlink()
    with pytest.raises(tech.EvracError, match=f"^tlu: .*r5_n2/{tlu_bench.READING} is missing"):
        latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, runs)


def test_signoff_grid_with_garbled_log_fails(tmp_path):
    runs = signoff_runs(tmp_path)
    log = runs / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_fb_dh" / "typ_1p20V_25C" / "r5_p3" / "tlu.log"
    log.write_text("inom = -2.5e-09\nilate = failed\n")
    with pytest.raises(tech.EvracError, match="no 'ilate = number' line"):
        latchup.signoff_grid("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, runs)


def test_fine_run_without_signoff_netlist_fails(tmp_path):
    runs = signoff_runs(tmp_path)
    (runs / "typ_1p20V_25C_vdd_1.2" / tlu_bench.BENCH_NETLIST).unlink()
    with pytest.raises(tech.EvracError, match=f"^tlu: .*{tlu_bench.BENCH_NETLIST} is missing, allowed: the netlist and header of signoff's tlu run$"):
        latchup.fine_signoff("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, tmp_path / "fine", runs)
    assert not (tmp_path / "fine").exists()


def test_fine_run_without_the_cell_in_signoff_netlist_fails(tmp_path):
    runs = signoff_runs(tmp_path)
    (runs / "typ_1p20V_25C_vdd_1.2" / tlu_bench.BENCH_NETLIST).write_text(".subckt ev_clamp_rc_dh VDD VSS\n.ends\n")
    with pytest.raises(tech.EvracError, match=f"^tlu: .*{tlu_bench.BENCH_NETLIST} has no top cell ev_clamp_fb_dh"):
        latchup.fine_signoff("ev_clamp_fb_dh", {"typ_1p20V_25C": {}}, tmp_path / "fine", runs)
    assert not (tmp_path / "fine").exists()


def test_step_section_holds_both_designs():
    figures = {tlu_study.FAULT_LABEL: {("typ_1p20V_25C", 1): [3, 3]}, "ev_clamp_fb_dh": {("typ_1p20V_25C", -1): [-1.5, -1.5]}}
    text = "\n".join(latchup.step_section(figures))
    assert "Feedback clamps at a 1 ns step" in text
    assert f"{tlu_study.FAULT_LABEL} typ_1p20V_25C +" in " ".join(text.split())
    assert "ev_clamp_fb_dh typ_1p20V_25C -" in " ".join(text.split())


# merged netlist against the netlist as extracted

MERGED_LOG = """inom                =  -1.351363e-09
ilate               =  2.549992e-02
vddmax              =  1.654342e+00 at=  3.021740e-05
vddmin              =  6.327844e-01 at=  3.009740e-05
iswing              =  3.053113e-13 from=  4.900000e-05 to=  5.000000e-05
"""

AS_EXTRACTED = {"inom": -1.351329e-09, "ilate": 2.549992e-02, "imean": 2.549990e-02, "vddmax": 1.654342, "vddmin": 0.6327844}


def merge_runs(tmp_path, monkeypatch, extracted=None, latched=True, refused=False):
    """signoff's tlu folders of the feedback clamp, latching from +3 V, and a run_point that gives the figures
    of the netlist as extracted."""
    runs = signoff_runs(tmp_path)
    log = runs / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_fb_dh" / "typ_1p20V_25C" / "r5_p3" / "tlu.log"
    log.write_text(MERGED_LOG)
    (log.parent / tlu_bench.READING).write_text(reading_text(2.549990e-02))
    calls = []

    def run_point(point, own_init=True):
        calls.append(point)
        result = {**point, **AS_EXTRACTED, **(extracted or {}), "latched": latched}
        if refused:
            result.update(latched=None, refused="inom: 2 uA, allowed: up to 1 uA in either sense")
        return result

    monkeypatch.setattr(tlu_bench, "run_point", run_point)
    return runs, calls


def test_merged_netlist_matches_the_netlist_as_extracted(tmp_path, monkeypatch):
    runs, calls = merge_runs(tmp_path, monkeypatch)
    found = latchup.merged_against_extracted("typ_1p20V_25C", tmp_path / "check", runs)
    assert found["level"] == 3 and found["instances"] == (1, 2) and found["ratios"]["imean"] == pytest.approx(1.0)
    assert found["merged"]["inom"] == -1.351363e-09 and found["extracted"]["ilate"] == 2.549992e-02
    assert found["ratios"]["inom"] == pytest.approx(1.351363 / 1.351329)
    assert len(calls) == 1 and calls[0]["netlist"] == str((runs / "typ_1p20V_25C_vdd_1.2" / "cells.spice").resolve())
    assert calls[0]["level"] == 3 and calls[0]["header"].startswith(".include ") and calls[0]["vdd"] == 1.2
    text = " ".join("\n".join(latchup.merge_section(found)).split())
    assert "Merged parallel fingers" in text and "from 2 instances to 1" in text
    assert "first at +3 V of the positive grid" in text


@pytest.mark.parametrize("name, factor", [("inom", 2.0), ("ilate", 0.5), ("vddmax", 2.0), ("vddmin", 0.5),
                                          ("ilate", 1.0 / 1.011), ("vddmax", 1.0 / 0.989), ("inom", -1.0),
                                          ("imean", 1.0 / 1.011), ("imean", 1.0 / 0.989)])
def test_merged_netlist_off_the_band_fails(tmp_path, monkeypatch, name, factor):
    runs, _ = merge_runs(tmp_path, monkeypatch, {name: AS_EXTRACTED[name] * factor})
    with pytest.raises(tech.EvracError, match=f"^ratio: .* of merged to extracted {name}, allowed: 0.99 to 1.01$"):
        latchup.merged_against_extracted("typ_1p20V_25C", tmp_path / "check", runs)


@pytest.mark.parametrize("factor", [1.009, 0.991])
def test_merged_netlist_just_inside_the_band_passes(tmp_path, monkeypatch, factor):
    runs, _ = merge_runs(tmp_path, monkeypatch, {"ilate": 2.549992e-02 / factor})
    assert latchup.merged_against_extracted("typ_1p20V_25C", tmp_path / "check", runs)["ratios"]["ilate"] == pytest.approx(factor)


@pytest.mark.parametrize("latched, refused, state", [(False, False, "did not latch"), (None, True, "was refused")])
def test_merged_netlist_whose_extracted_run_does_not_latch_fails(tmp_path, monkeypatch, latched, refused, state):
    runs, _ = merge_runs(tmp_path, monkeypatch, latched=latched, refused=refused)
    with pytest.raises(tech.EvracError, match=f"^tlu: ev_clamp_fb_dh at \\+3 V latched on the merged netlist and {state}"):
        latchup.merged_against_extracted("typ_1p20V_25C", tmp_path / "check", runs)


def test_merged_netlist_without_a_latch_in_the_bench_fails(tmp_path, monkeypatch):
    runs, calls = merge_runs(tmp_path, monkeypatch)
    for folder in (runs / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_fb_dh" / "typ_1p20V_25C").iterdir():
        if folder.name.startswith("r5_p"):
            (folder / "tlu.log").write_text(FEEDBACK_LOG.format(inom=-2.5e-9, ilate=-2.5e-9))
            (folder / tlu_bench.READING).write_text(reading_text(-2.5e-9))
    with pytest.raises(tech.EvracError, match="^tlu: no positive grid level latched ev_clamp_fb_dh"):
        latchup.merged_against_extracted("typ_1p20V_25C", tmp_path / "check", runs)
    assert not calls


def test_merged_netlist_without_signoffs_own_netlist_fails(tmp_path, monkeypatch):
    runs, calls = merge_runs(tmp_path, monkeypatch)
    (runs / "typ_1p20V_25C_vdd_1.2" / "cells.spice").unlink()
    with pytest.raises(tech.EvracError, match="^tlu: .*/cells.spice is missing, allowed: the netlists and header"):
        latchup.merged_against_extracted("typ_1p20V_25C", tmp_path / "check", runs)
    assert not calls and not (tmp_path / "check").exists()


def test_instances_are_counted_in_the_cell_alone():
    text = ".subckt part a b\nX1 a b x\n.ends\n.subckt cell VDD VSS\nX1 VDD\n+ VSS part\nX2 VDD VSS part\nC1 VDD VSS 1f\n.ends\n"
    assert latchup.instance_count(text, "cell") == 2
    with pytest.raises(tech.EvracError, match="^netlist: no instance in other"):
        latchup.instance_count(text, "other")


# the mean against the read at 50 us

CORNERS = {"typ_1p20V_25C": {}, "slow_1p08V_125C": {}}


def both_clamps(tmp_path, rc=(None, None), fb=(3, -1.5), **values):
    signoff_runs(tmp_path, *rc, corners=tuple(CORNERS), cell="ev_clamp_rc_dh", **values)
    return signoff_runs(tmp_path, *fb, corners=tuple(CORNERS), **values)


def test_mean_and_read_at_50us_agree_at_every_grid_point(tmp_path):
    points = latchup.mean_against_read_at_50us(CORNERS, both_clamps(tmp_path))
    assert len(points) == 2 * len(CORNERS) * 2 * len(tlu_bench.GRID_V)
    assert {point["label"] for point in points} == {"ev_clamp_rc_dh", "ev_clamp_fb_dh"}
    assert sum(point["mean"] == "latched" for point in points) == 2 * (9 + 11)
    assert all(point["mean"] == point["read_at_50us"] for point in points)
    text = " ".join("\n".join(latchup.reading_section(points)).split())
    assert "Mean reading against the read at 50 us" in text
    assert "40 of the 88 points latched, and at 0 of the 88 the current crossed its own mean upward" in text
    assert "ev_clamp_fb_dh typ_1p20V_25C +3 V 27 mA 27 mA 0 nA latched latched" in text
    assert "ev_clamp_rc_dh slow_1p08V_125C -1000 V -2.5 nA -2.5 nA 0 nA not latched not latched" in text


@pytest.mark.parametrize("ilate, imean, old, new", [(27e-3, 9.99e-3, "latched", "not latched"),
                                                    (9.99e-3, 10.01e-3, "not latched", "latched")])
def test_mean_and_read_at_50us_that_differ_fail(tmp_path, ilate, imean, old, new):
    runs = both_clamps(tmp_path)
    log = runs / "slow_1p08V_125C_vdd_1.2" / "ev_clamp_fb_dh" / "slow_1p08V_125C" / "r5_p5"
    (log / "tlu.log").write_text(FEEDBACK_LOG.format(inom=-2.5e-9, ilate=ilate))
    (log / tlu_bench.READING).write_text(reading_text(imean))
    with pytest.raises(tech.EvracError, match=f"^verdict: ev_clamp_fb_dh at slow_1p08V_125C, \\+5 V, {old} by the read at "
                                              f"50 us and {new} by the mean, allowed: the same verdict$"):
        latchup.mean_against_read_at_50us(CORNERS, runs)


@pytest.mark.parametrize("halves, iswing, agree", [((27e-3, 28.01e-3), 3.0e-13, False), ((27e-3, 28.01e-3), 1.01e-3, True),
                                                   ((27e-3, 27.99e-3), 1.01e-3, False)])
def test_a_refusal_by_one_reading_alone_fails(tmp_path, halves, iswing, agree):
    runs = both_clamps(tmp_path)
    log = runs / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_rc_dh" / "typ_1p20V_25C" / "r5_n20"
    (log / "tlu.log").write_text(FEEDBACK_LOG.format(inom=-2.5e-9, ilate=27e-3).replace("3.0e-13", f"{iswing:e}"))
    (log / tlu_bench.READING).write_text(reading_text(27.5e-3, *halves))
    if agree:
        point = next(point for point in latchup.mean_against_read_at_50us(CORNERS, runs)
                     if (point["label"], point["corner"], point["level"]) == ("ev_clamp_rc_dh", "typ_1p20V_25C", -20))
        assert point["mean"] == point["read_at_50us"] == "refused"
    else:
        with pytest.raises(tech.EvracError, match="^verdict: ev_clamp_rc_dh at typ_1p20V_25C, -20 V, .*refused"):
            latchup.mean_against_read_at_50us(CORNERS, runs)


@pytest.mark.parametrize("amperes, text", [(27.5e-3, "27.5 mA"), (-1.2e-3, "-1.2 mA"), (0.9e-3, "900 uA"),
                                           (2.5e-9, "2.5 nA"), (-0.5e-6, "-500 nA"), (0.0, "0 nA")])
def test_current_text_picks_its_unit(amperes, text):
    assert latchup.current_text(amperes) == text
