import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from evrac import draw, placement, spacing, tech

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spacing"
PLACED = sorted(path for path in CASES.glob("*.place") if not path.name.startswith("garbled_"))
GARBLED = sorted(CASES.glob("garbled_*.place"))

# cases that fail today, each with its reason; they run and do not fail CI
MISSES = {}


def directives(path, word):
    return [line.split(None, 2)[2].strip() for line in path.read_text().splitlines()
            if line.startswith(f"# {word} ")]


def built(path):
    """The case's layout, with any cut line erased from the guard's Activ."""
    layout, top = placement.layout_of(placement.read(path))
    activ = layout.layer(*tech.layer("Activ"))
    for cut in directives(path, "cut"):
        box = draw.box(*(float(value) for value in cut.split()))
        for cell in layout.each_cell():
            if cell.name.startswith(spacing.GUARD):
                kept = db.Region(cell.shapes(activ)) - db.Region(box)
                cell.shapes(activ).clear()
                cell.shapes(activ).insert(kept)
    return layout, top


def found(result):
    """Kind and distance, or kind and fault, of every violation."""
    kinds = []
    for line in result["violations"]:
        kind = line.split(":", 1)[0]
        measured = re.search(r": (\d+\.\d+) um", line)
        kinds.append(f"{kind} {measured.group(1)}" if measured else f"{kind} {line.rsplit(' ', 1)[-1]}")
    return sorted(kinds)


@pytest.mark.parametrize("path", PLACED, ids=lambda path: path.stem)
def test_case(path):
    if path.stem in MISSES:
        pytest.xfail(MISSES[path.stem])
    layout, top = built(path)
    result = spacing.check(layout, top)
    assert found(result) == sorted(directives(path, "expect"))
    lines = spacing.report(result, layout.dbu)
    for nearest in directives(path, "nearest"):
        assert f"nearest: {nearest}" in lines


def test_every_case_expects_something_or_is_clean():
    for path in PLACED:
        expected = directives(path, "expect")
        assert all(re.fullmatch(r"(spacing|guard) \d+\.\d{3}|ring open", line) for line in expected), path.name


@pytest.mark.parametrize("path", GARBLED, ids=lambda path: path.stem)
def test_garbled_list_fails(path):
    with pytest.raises(tech.EvracError) as error:
        placement.layout_of(placement.read(path))
    assert "\n" not in str(error.value) and "allowed:" in str(error.value)


def test_garbled_list_writes_no_file(tmp_path):
    out = tmp_path / "placed.gds"
    run = subprocess.run([sys.executable, "evrac/placement.py", str(CASES / "garbled_number.place"), str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0 and not out.exists()
    assert run.stderr.startswith("error: garbled_number.place line 1: x:")


def test_missing_list_fails():
    with pytest.raises(tech.EvracError, match="^placement list: .* is missing"):
        placement.read(CASES / "none.place")


# command line

def check_command(*arguments):
    return subprocess.run([sys.executable, "evrac/spacing.py", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def written(tmp_path, name):
    out = tmp_path / f"{name}.gds"
    layout, _ = built(CASES / f"{name}.place")
    layout.write(str(out))
    return out


def test_command_passes_clean_group(tmp_path):
    run = check_command(written(tmp_path, "clamp_group"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("spacing check: 0 violations; 1 clamps")


def test_command_fails_each_violation(tmp_path):
    run = check_command(written(tmp_path, "nearest_right"))
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert len([line for line in lines if line.startswith(("spacing:", "guard:"))]) == 4
    assert lines[-1].startswith("spacing check: 4 violations")


def test_command_fails_open_ring(tmp_path):
    run = check_command(written(tmp_path, "ring_gap"))
    assert run.returncode == 1
    assert "guard ring at (0.51, 0.36; 4.77, 1.42) is open" in run.stdout


@pytest.mark.parametrize("content", [None, b"", b"not a layout\n"], ids=["missing", "empty", "text"])
def test_command_fails_unreadable_layout(tmp_path, content):
    path = tmp_path / "layout.gds"
    if content is not None:
        path.write_bytes(content)
    run = check_command(path)
    assert run.returncode == 2 and run.stdout == ""
    assert run.stderr.startswith("error: layout:") and run.stderr.count("\n") == 1


def test_command_needs_a_named_top_among_many(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(path))
    assert check_command(path).stderr.startswith("error: top: two.gds has 2 top cells")
    assert check_command(path, "three").stderr.startswith("error: top: 'three' is not in two.gds")
    assert check_command(path, "one").returncode == 0


# distance between regions, against hand figures

def boxes(*corners):
    region = db.Region()
    for corner in corners:
        region.insert(draw.box(*corner))
    return region


@pytest.mark.parametrize("a, b, expected", [
    (boxes((0, 0, 1, 1)), boxes((4, 5, 6, 6)), 5.0),
    (boxes((4, 5, 6, 6)), boxes((0, 0, 1, 1)), 5.0),
    (boxes((0, 0, 1, 1)), boxes((3.5, 0.5, 4, 2)), 2.5),
    (boxes((0, 0, 1, 1)), boxes((1, 0, 2, 1)), 0.0),
    (boxes((0, 0, 1, 1)), boxes((0.5, 0.5, 2, 2)), 0.0),
    (boxes((0, 0, 1, 1), (10, 0, 11, 1)), boxes((6, 0, 7, 1)), 3.0),
    (boxes((0, 0, 1, 1), (10, 0, 11, 1)), boxes((4, 0, 5, 1)), 3.0),
], ids=["corner", "corner swapped", "side", "touching", "overlap", "nearer right", "nearer left"])
def test_distance(a, b, expected):
    assert spacing.distance(a, b) * tech.DBU == pytest.approx(expected, abs=1e-3)


def test_distance_inside_a_ring():
    ring = boxes((0, 0, 10, 10)) - boxes((1, 1, 9, 9))
    assert spacing.distance(ring, boxes((4, 4, 5, 5))) * tech.DBU == pytest.approx(3.0)


def test_distance_to_nothing_is_infinite():
    assert spacing.distance(boxes((0, 0, 1, 1)), db.Region()) == math.inf


@pytest.mark.parametrize("name, base", [("ev_guard_dh_20", "ev_guard_dh"), ("ev_clamp_rc_dh_x2", "ev_clamp_rc_dh_x2"),
                                        ("ev_clamp_rc_dh_x2_nf24", "ev_clamp_rc_dh_x2"), ("ev_clamp_ggn_dh_nf48", "ev_clamp_ggn_dh"),
                                        ("ev_guard_dh$1", "ev_guard_dh"), ("sg13g2_decap_4", "sg13g2_decap_4"),
                                        ("sg13g2_fill_1", "sg13g2_fill_1")])
def test_library_name_of_a_placed_cell(name, base):
    assert spacing._base(name) == base
