import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run(tmp_path, bench, resistance, cells=("ev_clamp_rc_dh",)):
    """A bench deck with each cell replaced by a resistor from VDD to VSS, at vdd = 1.2."""
    title, _, body = (ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    stand_ins = "".join(f".subckt {cell} VDD VSS\nRstand VDD VSS {resistance}\n.ends\n" for cell in cells)
    deck = f"{title}\n.param vdd=1.2\n{stand_ins}{body}"
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def crossing(start, rise, level=2.45):
    """Where a linear edge from 1.2 V to 2.5 V passes a level."""
    return start + (level - 1.2) / 1.3 * rise


@pytest.mark.parametrize("bench, rise", [("pulse", 10.0), ("edge", 1.0)])
def test_turn_on_figures_just_above_5_ma(tmp_path, bench, rise):
    _, figures = run(tmp_path, bench, 440)
    # 2.5 V behind 50 + 440 ohm gives 5.10 mA; the current passes 5 mA where the source is at 2.45 V
    assert figures["ev_clamp_rc_dh_ion_ma"] == pytest.approx(2.5 / 490 * 1e3, rel=1e-3)
    assert figures["ev_clamp_rc_dh_vpk_v"] == pytest.approx(2.5 * 440 / 490, rel=1e-3)
    falls = 200 + rise + (2.5 - 2.45) / 2.5 * rise
    # the indicator is integrated over the solver's own steps, so each edge may be off by half a step
    assert figures["ev_clamp_rc_dh_hold_ns"] == pytest.approx(falls - crossing(0, rise), abs=0.5)


@pytest.mark.parametrize("bench", ["pulse", "edge"])
def test_turn_on_figures_just_below_5_ma(tmp_path, bench):
    _, figures = run(tmp_path, bench, 460)
    assert figures["ev_clamp_rc_dh_ion_ma"] == pytest.approx(2.5 / 510 * 1e3, rel=1e-3)
    assert figures["ev_clamp_rc_dh_hold_ns"] == 0


def test_ion_is_read_in_the_first_30_ns_only(tmp_path):
    title, _, body = (ROOT / "benches" / "pulse.sp").read_text().partition("\n")
    # a clamp that conducts from 40 to 150 ns only
    stand_in = ".subckt ev_clamp_rc_dh VDD VSS\nSlate VDD VSS late 0 late_switch\nVlate late 0 pwl(0 0 40n 0 41n 1 150n 1 151n 0)\n" \
               ".model late_switch sw vt=0.5 ron=100 roff=1e9\n.ends\n"
    (tmp_path / "deck.sp").write_text(f"{title}\n.param vdd=1.2\n{stand_in}{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert figures["ev_clamp_rc_dh_ion_ma"] < 0.01
    assert figures["ev_clamp_rc_dh_hold_ns"] == pytest.approx(110, abs=1)


@pytest.mark.parametrize("resistance, peak", [(1.19e6, 1.2 / 1.19), (1.21e6, 1.2 / 1.21)])
def test_ramp_peak_either_side_of_1_ua(tmp_path, resistance, peak):
    _, figures = run(tmp_path, "ramp", resistance)
    assert figures["ev_clamp_rc_dh_ipk_ua"] == pytest.approx(peak, rel=1e-3)


def test_leak_reads_each_cell_on_its_own_source(tmp_path):
    _, figures = run(tmp_path, "leak", 240e6, cells=("ev_tap_dh", "ev_guard_dh", "ev_decap_dh", "ev_clamp_rc_dh"))
    for cell in ("ev_tap_dh", "ev_guard_dh", "ev_decap_dh", "ev_clamp_rc_dh"):
        assert figures[f"{cell}_na"] == pytest.approx(5.0, rel=1e-3)


def test_bench_without_its_cell_fails(tmp_path):
    result, figures = run(tmp_path, "pulse", 440, cells=())
    assert "ev_clamp_rc_dh_ion_ma" not in figures
    assert re.search(r"(?i)error|unknown subckt", result.stdout + result.stderr)
