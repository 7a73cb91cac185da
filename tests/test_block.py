import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from evrac import spacing, tech

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build" / "block" / "6_final.gds"
ROW_PAIR = 7.56


@pytest.fixture(scope="module")
def routed():
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED.relative_to(ROOT)} is missing: make block writes it")
    return spacing.load(ROUTED)


def group_of(layout, top):
    """The lowest clamp and the guards on either side of it."""
    placed, _ = spacing.placements(layout, top)
    clamp = min((p for p in placed if p.name == "ev_clamp_rc_dh"), key=lambda p: (p.boundary.bottom, p.boundary.left))
    guards = [p for p in placed if p.name == spacing.GUARD and p.boundary.bottom == clamp.boundary.bottom
              and p.boundary.right in (clamp.boundary.left, clamp.boundary.right + p.boundary.width())]
    return clamp, guards


def moved_group(layout, top, rows):
    """The group's three instances shifted up by whole row pairs, onto logic."""
    clamp, guards = group_of(layout, top)
    members = {(p.name, p.boundary.left, p.boundary.bottom) for p in [clamp] + guards}
    layers = spacing.Layers(layout)
    shift = db.Trans(db.Vector(0, round(rows * ROW_PAIR / layout.dbu)))
    for inst in list(top.each_inst()):
        cell = layout.cell(inst.cell_index)
        box = layers.of(cell)[2].transformed(inst.cplx_trans)
        if (spacing._base(cell.name), box.left, box.bottom) in members:
            inst.transform(shift)
    return clamp, guards


def test_routed_block_meets_the_spacing_rule(routed):
    layout, top = routed
    result = spacing.check(layout, top)
    assert result["violations"] == []
    assert result["clamps"] >= 4 and result["guards"] == 2 * result["clamps"]


def test_routed_group_has_its_guards(routed):
    layout, top = routed
    _, guards = group_of(layout, top)
    assert len(guards) == 2


def test_group_moved_next_to_logic_fails(routed, tmp_path):
    layout, top = routed
    copy = db.Layout()
    copy.assign(layout)
    top_copy = copy.cell(top.name)
    moved_group(copy, top_copy, 2)
    path = tmp_path / "moved.gds"
    copy.write(str(path))
    run = subprocess.run([sys.executable, "evrac/spacing.py", str(path)], cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 1
    near = [line for line in run.stdout.splitlines() if line.startswith("spacing: ev_clamp_rc_dh") and " sg13g2_" in line]
    assert near, run.stdout
