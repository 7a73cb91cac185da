import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from evrac import build, tech
from evrac.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
RUNNERS = ("klayout", "python3")


def command(runner, script, cell, values):
    pairs = [f"cell={cell}"] + [f"{key}={value}" for key, value in values.items()]
    if runner == "klayout":
        args = ["klayout", "-zz", "-r", str(script)]
        for pair in pairs:
            args += ["-rd", pair]
        return args
    return [sys.executable, str(script)] + pairs


def run(args):
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=120)


def run_all(jobs):
    # klayout takes seconds to start, so the runs share the cores
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        return dict(zip(jobs, pool.map(run, jobs.values())))


def project_copy(tmp_path_factory):
    copy = tmp_path_factory.mktemp("project")
    shutil.copytree(ROOT / "evrac", copy / "evrac", ignore=shutil.ignore_patterns("__pycache__"))
    return copy


@pytest.fixture(scope="module")
def refused(bad_inputs):
    jobs = {(runner, name): command(runner, ROOT / "evrac" / "build.py", cell, values)
            for runner in RUNNERS for name, (cell, values, _) in bad_inputs.items()}
    return run_all(jobs)


@pytest.fixture(scope="module")
def refused_in_copy(bad_inputs, tmp_path_factory):
    """The same runs from copies of evrac, whose build folders nothing else writes."""
    copies, jobs = {}, {}
    for runner in RUNNERS:
        for name, (cell, values, _) in bad_inputs.items():
            copy = project_copy(tmp_path_factory)
            copies[(runner, name)] = copy
            jobs[(runner, name)] = command(runner, copy / "evrac" / "build.py", cell, values)
    results = run_all(jobs)
    return {key: (results[key], copies[key]) for key in jobs}


@pytest.fixture(scope="module")
def accepted(tmp_path_factory):
    """Good runs from copies of evrac, so build/gds keeps the layouts that signoff reads."""
    widths, jobs = {}, {}
    for cell, module in CELLS.items():
        for label, values in (("least", module.least()), ("default", {})):
            copy = project_copy(tmp_path_factory)
            jobs[(cell, label)] = command("klayout", copy / "evrac" / "build.py", cell, values)
            widths[(cell, label)] = (copy, module.width_sites(values), build.cell_name(cell, values))
    results = run_all(jobs)
    return {key: (results[key], *widths[key]) for key in jobs}


@pytest.mark.parametrize("runner", RUNNERS)
def test_refusal_exits_non_zero(refused, runner, bad_input):
    assert refused[(runner, bad_input)].returncode != 0


@pytest.mark.parametrize("runner", RUNNERS)
def test_refusal_is_one_error_line(refused, runner, bad_input):
    lines = refused[(runner, bad_input)].stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("error: ")


@pytest.mark.parametrize("runner", RUNNERS)
def test_refusal_names_parameter(refused, runner, bad_input, bad_inputs):
    _, _, parameter = bad_inputs[bad_input]
    assert refused[(runner, bad_input)].stderr.startswith(f"error: {parameter}:")


@pytest.mark.parametrize("runner", RUNNERS)
def test_refusal_writes_no_file(refused_in_copy, runner, bad_input):
    result, copy = refused_in_copy[(runner, bad_input)]
    assert result.returncode != 0
    assert not (copy / "build").exists()


@pytest.mark.parametrize("label", ["least", "default"])
@pytest.mark.parametrize("cell", CELLS)
def test_build_exits_zero(accepted, cell, label):
    result, _, _, _ = accepted[(cell, label)]
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("label", ["least", "default"])
@pytest.mark.parametrize("cell", CELLS)
def test_build_prints_wrote(accepted, cell, label):
    result, _, _, name = accepted[(cell, label)]
    assert f"wrote build/gds/{name}.gds" in result.stdout
    assert (name == cell) is (label == "default" or CELLS[cell].least() == CELLS[cell].DEFAULTS)


@pytest.mark.parametrize("label", ["least", "default"])
@pytest.mark.parametrize("cell", CELLS)
def test_build_writes_gds_of_the_width(accepted, cell, label):
    _, copy, width_sites, name = accepted[(cell, label)]
    layout = db.Layout()
    layout.read(str(copy / "build" / "gds" / f"{name}.gds"))
    index = layout.find_layer(*tech.layer("prBoundary.boundary"))
    box = db.Region(layout.cell(name).begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
    assert box.width() == pytest.approx(width_sites * 0.48)
