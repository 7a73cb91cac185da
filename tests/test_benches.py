import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
CLAMPS = ("ev_clamp_rc_dh", "ev_clamp_rc_dh_x2", "ev_clamp_fb_dh", "ev_clamp_ggn_dh")
# the SCR meets the leak and ramp benches only
RAMPED = CLAMPS + ("ev_scr_qn_dh",)
EDGE = 20e-6


def resistor(resistance):
    return f"Rstand VDD VSS {resistance}\n"


def switched(resistance, *toggles):
    """A resistor behind a switch that closes at the first time after the edge, opens at the next and so on."""
    points = ["0 0"]
    for index, toggle in enumerate(toggles):
        points.append(f"{EDGE + toggle} {index % 2} {EDGE + toggle + 0.1e-9} {(index + 1) % 2}")
    return f"Rstand VDD closed {resistance}\nSstand closed VSS control 0 closes\nVcontrol control 0 pwl({' '.join(points)})\n"


def run(folder, bench, stand_ins):
    """A bench deck at vdd = 1.2 with each cell replaced by the netlist given for it."""
    title, _, body = (ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    subcircuits = "".join(f".subckt {cell} VDD VSS\n{netlist}.ends\n" for cell, netlist in stand_ins.items())
    model = ".model closes sw vt=0.5 ron=1m roff=1e12\n"
    (folder / "deck.sp").write_text(f"{title}\n.param vdd=1.2\n{model}{subcircuits}{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def every(netlist):
    return {cell: netlist for cell in CLAMPS}


def level_time(rise, level):
    """Where a linear edge from 1.2 V to 2.5 V passes a level, from its start."""
    return (level - 1.2) / 1.3 * rise


@pytest.mark.parametrize("bench, rise", [("pulse", 10.0), ("edge", 1.0)])
def test_turn_on_figures_just_above_5_ma(tmp_path, bench, rise):
    _, figures = run(tmp_path, bench, every(switched(440, 0)))

    # 2.5 V behind 50 + 440 ohm gives 5.10 mA; the current passes 5 mA where the source is at 2.45 V
    rises = level_time(rise, 2.45)
    falls = rise + 200 + (2.5 - 2.45) / 1.3 * rise
    for cell in CLAMPS:
        assert figures[f"{cell}_ion_ma"] == pytest.approx(2.5 / 490 * 1e3, rel=1e-3)
        assert figures[f"{cell}_vpk_v"] == pytest.approx(2.5 * 440 / 490, rel=1e-3)
        # the indicator is integrated over the solver's own steps, so each edge may be off by half a step
        assert figures[f"{cell}_hold_ns"] == pytest.approx(falls - rises, abs=0.5)
        assert (tmp_path / f"{cell}.current").is_file()


@pytest.mark.parametrize("bench", ["pulse", "edge"])
def test_turn_on_figures_just_below_5_ma(tmp_path, bench):
    _, figures = run(tmp_path, bench, every(switched(460, 0)))
    for cell in CLAMPS:
        assert figures[f"{cell}_ion_ma"] == pytest.approx(2.5 / 510 * 1e3, rel=1e-3)
        assert figures[f"{cell}_hold_ns"] == 0


# 100 ohm behind the switch draws 2.5 V / 150 ohm = 16.7 mA on the pulse's top
@pytest.mark.parametrize("bench", ["pulse", "edge"])
@pytest.mark.parametrize("closes, ion_ma", [(28e-9, 2.5 / 150 * 1e3), (32e-9, 0), (40e-9, 0)])
def test_ion_is_read_in_the_first_30_ns_only(tmp_path, bench, closes, ion_ma):
    _, figures = run(tmp_path, bench, every(switched(100, closes, 150e-9)))
    for cell in CLAMPS:
        assert figures[f"{cell}_ion_ma"] == pytest.approx(ion_ma, rel=1e-3, abs=0.01)
        assert figures[f"{cell}_hold_ns"] == pytest.approx(150 - closes * 1e9, abs=1)


@pytest.mark.parametrize("bench", ["pulse", "edge"])
@pytest.mark.parametrize("refused", CLAMPS)
def test_cell_drawing_over_1_ua_before_the_edge_gets_no_figure(tmp_path, bench, refused):
    # 1.2 V behind 50 ohm and 1.19 Mohm draws 1.008 uA, behind 1.21 Mohm 0.992 uA
    stand_ins = {cell: resistor(1.19e6 if cell == refused else 1.21e6) for cell in CLAMPS}
    result, figures = run(tmp_path, bench, stand_ins)

    assert result.returncode == 0, result.stderr
    assert figures[f"{refused}_before_a"] == pytest.approx(1.2 / (1.19e6 + 50), rel=1e-3)
    assert f"{refused} draws over 1 uA before the edge: no figure" in result.stdout
    for name in ("ion_ma", "ion_a", "hold_ns", "hold_s", "vpk_v"):
        assert f"{refused}_{name}" not in figures
    assert not (tmp_path / f"{refused}.current").exists()

    for cell in CLAMPS:
        if cell == refused:
            continue
        assert figures[f"{cell}_before_a"] == pytest.approx(1.2 / (1.21e6 + 50), rel=1e-3)
        assert figures[f"{cell}_ion_ma"] == pytest.approx(2.5 / (1.21e6 + 50) * 1e3, rel=1e-3)
        assert figures[f"{cell}_vpk_v"] == pytest.approx(2.5 * 1.21e6 / (1.21e6 + 50), rel=1e-3)
        assert figures[f"{cell}_hold_ns"] == 0
        assert (tmp_path / f"{cell}.current").is_file()


@pytest.mark.parametrize("bench", ["pulse", "edge"])
@pytest.mark.parametrize("stops, refused", [(-5.1e-6, False), (-4.9e-6, True)])
def test_before_the_edge_is_read_from_15_us(tmp_path, bench, stops, refused):
    # 100 ohm switched in at 10 us draws 8 mA, and stops just before or just after 15 us
    _, figures = run(tmp_path, bench, every(switched(100, -10e-6, stops)))
    for cell in CLAMPS:
        assert (f"{cell}_ion_ma" not in figures) == refused
        assert (tmp_path / f"{cell}.current").exists() != refused


@pytest.mark.parametrize("resistances", [(1.19e6, 1.21e6, 1.19e6, 1.21e6, 1.19e6), (1.21e6, 1.19e6, 1.21e6, 1.19e6, 1.21e6)])
def test_ramp_peak_either_side_of_1_ua(tmp_path, resistances):
    _, figures = run(tmp_path, "ramp", {cell: resistor(value) for cell, value in zip(RAMPED, resistances)})
    for cell, resistance in zip(RAMPED, resistances):
        assert figures[f"{cell}_ipk_ua"] == pytest.approx(1.2 / resistance * 1e6, rel=1e-3)


def test_leak_reads_each_cell_on_its_own_source(tmp_path):
    cells = ("ev_tap_dh", "ev_guard_dh", "ev_decap_dh") + RAMPED + ("sg13g2_decap_8",)
    # 1 to 8 nA at 1.2 V, a different current for each cell
    resistances = {cell: 1.2 / (index * 1e-9) for index, cell in enumerate(cells, 1)}
    _, figures = run(tmp_path, "leak", {cell: resistor(value) for cell, value in resistances.items()})
    for index, cell in enumerate(cells, 1):
        assert figures[f"{cell}_na"] == pytest.approx(index, rel=1e-3)


@pytest.mark.parametrize("bench, missing", [(bench, cell) for bench in ("pulse", "edge") for cell in CLAMPS]
                         + [("ramp", cell) for cell in RAMPED])
def test_bench_without_its_cell_fails(tmp_path, bench, missing):
    result, figures = run(tmp_path, bench, {cell: switched(440, 0) for cell in RAMPED if cell != missing})
    assert result.returncode != 0
    assert not [name for name in figures if name.startswith("ev_")]
    assert re.search(rf"(?im)unknown subckt:.* {missing}$", result.stdout + result.stderr)


WINDOW_CLAMPS = ("ev_clamp_rc_dh", "ev_clamp_rc_dh_x2", "ev_clamp_fb_dh")


def window_rises():
    found = re.search(r"^\.param\s+(rise_.*)$", (ROOT / "benches" / "window.sp").read_text(), re.M)
    words = dict(word.split("=") for word in found.group(1).split())
    return {cell: float(words[f"rise_{cell}"].rstrip("n")) * 1e-9 for cell in WINDOW_CLAMPS}


def test_window_reads_a_peak_long_after_30_ns(tmp_path):
    # 100 ohm switched in 60 ns after the edge draws 2.5 V / 150 ohm on the pulse's top
    _, figures = run(tmp_path, "window", every(switched(100, 60e-9)))
    for cell, rise in window_rises().items():
        assert figures[f"{cell}_window_ion_ma"] == pytest.approx(2.5 / 150 * 1e3, rel=1e-3)
        assert figures[f"{cell}_window_rise_ns"] == pytest.approx(rise * 1e9)


@pytest.mark.parametrize("offset, inside", [(-5e-9, True), (5e-9, False)])
def test_window_ends_with_the_pulse(tmp_path, offset, inside):
    # the switch closes just before or just after the source is back at vdd
    stand_ins = {cell: switched(100, 2 * rise + 200e-9 + offset) for cell, rise in window_rises().items()}
    _, figures = run(tmp_path, "window", stand_ins)
    for cell, rise in window_rises().items():
        top = 1.2 + 1.3 * 5e-9 / rise
        expected = top / 150 * 1e3 if inside else 0.0
        assert figures[f"{cell}_window_ion_ma"] == pytest.approx(expected, rel=2e-2, abs=0.05)


@pytest.mark.parametrize("refused", WINDOW_CLAMPS)
def test_window_cell_drawing_over_1_ua_before_the_edge_gets_no_figure(tmp_path, refused):
    stand_ins = {cell: resistor(1.19e6 if cell == refused else 1.21e6) for cell in WINDOW_CLAMPS}
    result, figures = run(tmp_path, "window", stand_ins)
    assert f"{refused} draws over 1 uA before the edge: no figure" in result.stdout
    assert f"{refused}_window_ion_ma" not in figures
    for cell in WINDOW_CLAMPS:
        if cell != refused:
            assert figures[f"{cell}_window_ion_ma"] == pytest.approx(2.5 / (1.21e6 + 50) * 1e3, rel=1e-3)


@pytest.mark.parametrize("missing", WINDOW_CLAMPS)
def test_window_without_its_cell_fails(tmp_path, missing):
    result, figures = run(tmp_path, "window", {cell: switched(440, 0) for cell in WINDOW_CLAMPS if cell != missing})
    assert result.returncode != 0
    assert not [name for name in figures if name.startswith("ev_")]
