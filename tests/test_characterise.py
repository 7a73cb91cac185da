import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from evrac import characterise, tech

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef" / "evrac.lef"
LIBRARIES = sorted((ROOT / "lib").glob("*.lib"))
TYPICAL = {"process": "tt", "res": "typ", "cap": "typ", "temp": 25, "vdd": 1.2}
CELLS = characterise.library_cells()
CLAMPS = [cell for cell in CELLS if cell.startswith("ev_clamp_")]


def netlists(folder, cells=CELLS):
    folder.mkdir(exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} VDD VSS\n.ends {cell}\n")
    return folder


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def figures(text, cell):
    group = re.search(r"cell \(" + cell + r"\) \{(.*?)\n  \}", text, re.S).group(1)
    area = float(re.search(r"area : (\S+);", group).group(1))
    cell_leakage = float(re.search(r"cell_leakage_power : (\S+);", group).group(1))
    state_leakage = float(re.search(r"leakage_power \(\) \{\s*value : (\S+);", group).group(1))
    return area, cell_leakage, state_leakage


# refusals

def test_missing_netlist(tmp_path):
    folder = netlists(tmp_path / "extracted", CELLS[:-1])
    out = tmp_path / "lib"
    with pytest.raises(tech.EvracError) as error:
        characterise.characterise(folder, LEF, out, runs=tmp_path / "runs")
    assert re.fullmatch(r"netlist: .*" + re.escape(CELLS[-1]) + r"\.spice is missing, allowed: the output of signoff extract",
                        str(error.value))
    assert not out.exists()


def test_garbled_ngspice_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'leak_na = garbled'")
    out = tmp_path / "lib"
    with pytest.raises(tech.EvracError) as error:
        characterise.characterise(netlists(tmp_path / "extracted"), LEF, out, runs=tmp_path / "runs")
    assert re.fullmatch(r"ngspice: no 'leak_na = number' line \(exit 0\), allowed: a finished run", str(error.value))
    assert not out.exists()


def test_negative_leakage(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'leak_na = -3.5'")
    out = tmp_path / "lib"
    with pytest.raises(tech.EvracError, match=r"^leakage: ev_tap_dh at \S+ draws -3.5 nA, allowed: 0 nA or more$"):
        characterise.characterise(netlists(tmp_path / "extracted"), LEF, out, runs=tmp_path / "runs")
    assert not out.exists()


@pytest.mark.parametrize("cells, named", [('["ev_tap_dh", "ev_nothing"]', "ev_nothing"), ("[]", "none")])
def test_config_with_unknown_or_no_cells(tmp_path, cells, named):
    config = tmp_path / "evrac.toml"
    config.write_text(f"[library]\ncells = {cells}\n")
    with pytest.raises(tech.EvracError) as error:
        characterise.library_cells(config)
    assert str(error.value) == f"cells: {named} in {config}, allowed: {', '.join(characterise.CLASSES)}"


def test_missing_config(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^config: .*evrac\.toml is missing, allowed: the project's signoff/evrac\.toml$"):
        characterise.library_cells(tmp_path / "evrac.toml")


def test_wrong_arguments():
    run = subprocess.run([sys.executable, "evrac/characterise.py", "build/extracted"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr == "error: arguments: 1 given, allowed: none or NETLISTS LEF OUT\n"


# writer

def test_unit_conversion():
    # 2.47657 nA at 1.2 V is 2.971884 nW
    assert characterise.leakage_pw(2.47657, 1.2) == pytest.approx(2971.884)
    assert characterise.LEAKAGE_UNIT == "1pW"


@pytest.mark.parametrize("order", [("ev_decap_dh", "ev_clamp_rc_dh"), ("ev_clamp_rc_dh", "ev_decap_dh")])
def test_each_cell_keeps_its_figures(order, tmp_path, monkeypatch):
    # the clamp draws 2.5 nA and the decap 0.5 nA at either corner
    fake_ngspice(tmp_path, monkeypatch, "if grep -q ev_clamp_rc_dh leak.sp; then echo 'leak_na = 2.5'; else echo 'leak_na = 0.5'; fi")
    out = tmp_path / "lib"
    characterise.characterise(netlists(tmp_path / "extracted"), LEF, out, cells=list(order), runs=tmp_path / "runs")
    typical = (out / "evrac_typ_1p20V_25C.lib").read_text()
    slow = (out / "evrac_slow_1p08V_125C.lib").read_text()
    assert re.findall(r"cell \((\w+)\)", typical) == list(order)
    assert figures(typical, "ev_decap_dh") == pytest.approx((3.84 * 7.56, 600, 600))
    assert figures(typical, "ev_clamp_rc_dh") == pytest.approx((86.4 * 7.56, 3000, 3000))
    assert figures(slow, "ev_decap_dh") == pytest.approx((3.84 * 7.56, 540, 540))
    assert figures(slow, "ev_clamp_rc_dh") == pytest.approx((86.4 * 7.56, 2700, 2700))
    for name in ("fast_1p32V_m40C", "fast_1p32V_125C"):
        text = (out / f"evrac_{name}.lib").read_text()
        assert figures(text, "ev_decap_dh") == pytest.approx((3.84 * 7.56, 660, 660))
        assert figures(text, "ev_clamp_rc_dh") == pytest.approx((86.4 * 7.56, 3300, 3300))


def test_liberty_corners_are_signoffs_then_the_leakage_worst():
    found = characterise.liberty_corners()
    assert list(found) == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C", "fast_1p32V_125C"]
    assert found["fast_1p32V_125C"] == {"process": "ff", "res": "bcs", "cap": "bcs", "temp": 125, "vdd": 1.32}


def test_leakage_worst_corner_is_no_signoff_corner(monkeypatch):
    monkeypatch.setattr(characterise, "LEAKAGE_WORST", {"typ_1p20V_25C": dict(characterise.LEAKAGE_WORST["fast_1p32V_125C"])})
    with pytest.raises(tech.EvracError, match=r"^corner: typ_1p20V_25C is a signoff corner, allowed: a characterisation corner"):
        characterise.liberty_corners()


def test_every_library_cell_has_a_group():
    cells = {cell: {"area": 1.0, "leakage": 1.0} for cell in CELLS}
    text = characterise.library_text("typ_1p20V_25C", TYPICAL, cells)
    assert re.findall(r"cell \((\w+)\)", text) == CELLS
    assert {"ev_clamp_rc_dh", "ev_clamp_rc_dh_x2", "ev_clamp_fb_dh"} <= set(CLAMPS)
    for clamp in CLAMPS:
        group = re.search(r"cell \(" + clamp + r"\) \{(.*?)\n  \}", text, re.S).group(1)
        assert "dont_use : true;" in group and "dont_touch : true;" in group
        assert "is_decap_cell" not in group


def test_header_is_deterministic():
    cells = {"ev_clamp_rc_dh": {"area": 653.184, "leakage": 2971.88}}
    first = characterise.library_text("typ_1p20V_25C", TYPICAL, cells)
    assert first == characterise.library_text("typ_1p20V_25C", TYPICAL, dict(cells))
    assert first.startswith(characterise.HEADER)
    assert "generated by evrac/characterise.py" in characterise.HEADER
    assert not re.search(r"\d", characterise.HEADER)
    for path in LIBRARIES:
        assert path.read_text().startswith(characterise.HEADER)


# readers

def test_committed_libraries():
    assert [path.name for path in LIBRARIES] == ["evrac_fast_1p32V_125C.lib", "evrac_fast_1p32V_m40C.lib", "evrac_slow_1p08V_125C.lib",
                                                 "evrac_typ_1p20V_25C.lib"]


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.name)
def test_opensta_reads_without_warning(path, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty "{path}"\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"(?im)^\[?(warning|error)", output), output
    assert f"CELLS {len(CELLS)}" in output


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.name)
def test_yosys_reads_without_warning(path):
    run = subprocess.run(["yosys", "-p", f'read_liberty -lib "{path}"'], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"(?im)^\s*(warning|error)", output), output
    assert f"Imported {len(CELLS)} cell types" in output
