import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "io_clamp.py"


def post(folder, **changes):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.update(changes)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_missing_run_folder_fails(tmp_path):
    result = post(tmp_path / "none")
    assert result.returncode != 0
    assert result.stderr.startswith("error: SIGNOFF_DIR:")


def test_unset_run_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.splitlines() == ["error: SIGNOFF_DIR: not set, allowed: the run folder that signoff gives a post step"]


def test_deck_without_cells_line_fails_and_writes_nothing(tmp_path):
    (tmp_path / "run.sp").write_text("* leak\n.temp 25\nXrc vdd 0 ev_clamp_rc_dh\n.end\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "'.include cells.spice'" in result.stderr
    assert not (tmp_path / "io_clamp.sp").exists()


@pytest.fixture
def leak_run(tmp_path):
    """A leak run folder as signoff writes it, at tt with vdd = 1.2."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = "\n".join([
        "* run at tt, 1.2 V, 25 C",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".temp 25",
        ".param vdd=1.2",
    ])
    (tmp_path / "run.sp").write_text(header + "\n.include cells.spice\nVrc vdd 0 1.2\n.end\n")
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    return tmp_path


def test_pad_clamp_read_at_tt(leak_run):
    result = post(leak_run, SPICE_USERINIT_DIR=str(leak_run))
    assert result.returncode == 0, result.stderr
    found = re.search(r"^io_clamp_na\s*=\s*(\S+)", result.stdout, re.M)
    assert found
    # a few pA from the pad's core clamp at tt, never near the 20 uA of the unsettled start
    assert 1e-3 < float(found.group(1)) < 1.0


def test_pad_clamp_against_its_operating_point(leak_run):
    """The ramped read and a plain operating point of the same netlist, with sub! tied, agree."""
    result = post(leak_run, SPICE_USERINIT_DIR=str(leak_run))
    ramped = float(re.search(r"^io_clamp_na\s*=\s*(\S+)", result.stdout, re.M).group(1))
    deck = (leak_run / "io_clamp.sp").read_text()
    deck = re.sub(r"(?m)^Vio .*$", "Vio vdd_io 0 dc 1.2", deck)
    deck = re.sub(r"(?ms)^\.tran.*?^\.end", ".op\n.end", deck)
    (leak_run / "op.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=leak_run, env=dict(os.environ, SPICE_USERINIT_DIR=str(leak_run)),
                         capture_output=True, text=True, timeout=120)
    found = re.search(r"^\s*vio#branch\s+(\S+)", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout[-2000:]
    steady = -float(found.group(1)) * 1e9
    assert steady == pytest.approx(ramped, rel=0.25)
