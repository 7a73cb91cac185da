import math

import pytest

from evrac import tech, tlu
from evrac.handcheck import latchup
from evrac.handcheck.common import compare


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
"""


def point_logs(tmp_path, study_vddmax, signoff_vddmax):
    study = tmp_path / "tlu" / "ev_clamp_rc_dh" / "typ_1p20V_25C" / "r5_p10"
    signoff = tmp_path / "signoff" / "typ_1p20V_25C_vdd_1.2" / "ev_clamp_rc_dh" / "typ_1p20V_25C" / "r5_p10"
    for folder, vddmax in ((study, study_vddmax), (signoff, signoff_vddmax)):
        folder.mkdir(parents=True)
        (folder / "tlu.log").write_text(LOG.format(vddmax=vddmax))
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


def test_study_point_without_signoff_run_fails(tmp_path):
    study, signoff = point_logs(tmp_path, 2.0, 2.0)
    with pytest.raises(tech.EvracError, match="signoff runs"):
        latchup.study_against_signoff("slow_1p08V_125C", study, signoff)


# planted fault at two steps

def grid(step, lowest_positive, lowest_negative, corner="typ"):
    results = []
    for level in tlu.GRID_V:
        results.append({"label": tlu.FAULT_LABEL, "corner": corner, "ohms": 5, "step_ns": step, "level": level,
                        "latched": lowest_positive is not None and level >= lowest_positive})
        results.append({"label": tlu.FAULT_LABEL, "corner": corner, "ohms": 5, "step_ns": step, "level": -level,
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
