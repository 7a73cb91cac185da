import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from evrac import spacing

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build" / "block" / "6_final.gds"
ROUTED_DB = ROOT / "build" / "block" / "6_final.odb"
FLOORPLAN = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "evrac_block" / "base" / "2_2_floorplan_macro.odb"
PLACE_CLAMPS = ROOT / "block" / "place_clamps.tcl"
ROW_PAIR = 7.56
SITE = 0.48
MASTERS = ("ev_clamp_rc_dh", "ev_scr_qn_dh", "ev_clamp_fb_dh", "ev_clamp_ggn_dh", "ev_clamp_rc_dh_x2")
NEIGHBOURS = ("ev_tap_dh", "ev_decap_dh")

# row pairs and sites by which the lowest group moves onto logic, found by trying moves on the routed block: the
# placer keeps the logic right of about 212 um, so every group but the x2's, which spans the core, moves right
MOVES = {"ev_clamp_rc_dh": (2, 200), "ev_scr_qn_dh": (-2, 350), "ev_clamp_fb_dh": (-4, 150), "ev_clamp_ggn_dh": (-4, 300),
         "ev_clamp_rc_dh_x2": (2, 0)}


@pytest.fixture(scope="module")
def routed():
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED.relative_to(ROOT)} is missing: make block writes it")
    return spacing.load(ROUTED)


def group_of(layout, top, master):
    """The lowest clamp of a master and the guards on either side of it."""
    placed, _ = spacing.placements(layout, top)
    clamps = [p for p in placed if p.name == master]
    if not clamps:
        pytest.fail(f"the block holds no {master}")
    clamp = min(clamps, key=lambda p: (p.boundary.bottom, p.boundary.left))
    guards = [p for p in placed if p.name == spacing.GUARD and p.boundary.bottom == clamp.boundary.bottom
              and p.boundary.right in (clamp.boundary.left, clamp.boundary.right + p.boundary.width())]
    return clamp, guards, placed


def moved_group(layout, top, master, rows, sites=0):
    """The group's three instances shifted by whole row pairs and sites."""
    clamp, guards, _ = group_of(layout, top, master)
    members = {(p.name, p.boundary.left, p.boundary.bottom) for p in [clamp] + guards}
    layers = spacing.Layers(layout)
    shift = db.Trans(db.Vector(round(sites * SITE / layout.dbu), round(rows * ROW_PAIR / layout.dbu)))
    for inst in list(top.each_inst()):
        cell = layout.cell(inst.cell_index)
        box = layers.of(cell)[2].transformed(inst.cplx_trans)
        if (spacing._base(cell.name), box.left, box.bottom) in members:
            inst.transform(shift)
    return clamp, guards


def nearest_logic(clamp, placed):
    """Least distance in um from the clamp's device diffusion to that of any non-Evrac cell."""
    logic = [p for p in placed if not p.name.startswith(spacing.EVRAC) and not p.name.startswith(spacing.FILL)
             and not p.device.is_empty()]
    best = math.inf
    for bound, other in sorted(((spacing._box_apart(clamp.device.bbox(), p.device.bbox()), p) for p in logic),
                               key=lambda item: item[0]):
        if bound >= best:
            break
        best = min(best, spacing.distance(clamp.device, other.device))
    return best


def openroad(script):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=300)


# routed block

def test_routed_block_meets_the_spacing_rule(routed):
    layout, top = routed
    result = spacing.check(layout, top)
    assert result["violations"] == []
    assert result["guards"] == 2 * result["clamps"]


@pytest.mark.parametrize("master", MASTERS)
def test_routed_clamp_is_guarded_and_kept_from_logic(routed, master):
    layout, top = routed
    clamp, guards, placed = group_of(layout, top, master)
    assert len(guards) == 2
    assert nearest_logic(clamp, placed) >= spacing.LIMIT / layout.dbu

    # taps and decaps on both neighbouring rows, one site past each guard
    site = round(SITE / layout.dbu)
    left = min(g.boundary.left for g in guards) - site
    right = max(g.boundary.right for g in guards) + site
    height = clamp.boundary.height()
    for bottom in (clamp.boundary.bottom - height, clamp.boundary.top):
        covered = db.Region([p.boundary for p in placed if p.name in NEIGHBOURS and p.boundary.bottom == bottom])
        needed = db.Region(db.Box(left, bottom, right, bottom + height))
        assert (needed - covered).is_empty(), f"{master}: row at {bottom * layout.dbu:g} um"


def box_gap(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def test_routed_via_stacks_clear_the_clamps_upper_shapes(tmp_path):
    if not ROUTED_DB.is_file():
        pytest.fail(f"{ROUTED_DB.relative_to(ROOT)} is missing: make block writes it")
    script = tmp_path / "pads_and_clamps.tcl"
    script.write_text(f"""read_db {ROUTED_DB}
set block [ord::get_db_block]
foreach net [$block getNets] {{
  foreach swire [$net getSWires] {{
    foreach box [$swire getWires] {{
      if {{ ![$box isVia] }} {{ continue }}
      set via [$box getBlockVia]
      if {{ $via == "NULL" }} {{ set via [$box getTechVia] }}
      lassign [$box getViaXY] x y
      foreach pad [$via getBoxes] {{
        set layer [$pad getTechLayer]
        if {{ [$layer getRoutingLevel] >= 2 }} {{
          puts "pad [$layer getName] [expr {{$x + [$pad xMin]}}] [expr {{$y + [$pad yMin]}}] [expr {{$x + [$pad xMax]}}] [expr {{$y + [$pad yMax]}}]"
        }}
      }}
    }}
  }}
}}
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{ ![string match ev_clamp_* [$master getName]] && ![string match ev_scr_* [$master getName]] }} {{ continue }}
  puts "clamp [$master getName] [$inst getOrient] [$inst getLocation] [$master getHeight]"
  set boxes [$master getObstructions]
  foreach mterm [$master getMTerms] {{
    foreach mpin [$mterm getMPins] {{
      lappend boxes {{*}}[$mpin getGeometry]
    }}
  }}
  foreach box $boxes {{
    set layer [$box getTechLayer]
    if {{ $layer != "NULL" && [$layer getRoutingLevel] >= 2 }} {{
      puts "shape [$layer getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }}
  }}
}}
""")
    run = openroad(script)
    assert run.returncode == 0, run.stdout + run.stderr
    pads, shapes, masters = {}, [], set()
    for words in (line.split() for line in run.stdout.splitlines()):
        if words[:1] == ["pad"]:
            pads.setdefault(words[1], []).append(tuple(int(value) for value in words[2:6]))
        elif words[:1] == ["clamp"]:
            master, orient, x, y, height = words[1], words[2], int(words[3]), int(words[4]), int(words[5])
            assert orient in ("R0", "MX"), words
            masters.add(master)
        elif words[:1] == ["shape"]:
            left, bottom, right, top = (int(value) for value in words[2:6])
            if orient == "MX":
                bottom, top = height - top, height - bottom
            shapes.append((master, words[1], (x + left, y + bottom, x + right, y + top)))
    assert pads and shapes
    assert masters == set(MASTERS)

    # Metal2 to Metal5 spacing of the kit
    spacing_dbu = 210
    near = [(master, layer, shape, pad) for master, layer, shape in shapes for pad in pads.get(layer, [])
            if box_gap(shape, pad) < spacing_dbu]
    assert near == []


@pytest.mark.parametrize("master", MASTERS)
def test_group_moved_next_to_logic_fails(routed, tmp_path, master):
    layout, top = routed
    copy = db.Layout()
    copy.assign(layout)
    top_copy = copy.cell(top.name)
    moved_group(copy, top_copy, master, *MOVES[master])
    path = tmp_path / "moved.gds"
    copy.write(str(path))
    run = subprocess.run([sys.executable, "evrac/spacing.py", str(path)], cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 1
    near = [line for line in run.stdout.splitlines() if line.startswith(f"spacing: {master} at") and " sg13g2_" in line]
    assert near, run.stdout


# place_clamps.tcl on the block's floorplan, with stand-in clamps

STAND_INS = {
    # 792 sites is the widest clamp whose group fits the 816-site core
    "ev_clamp_wide_dh": (380.16, None),
    "ev_clamp_wider_dh": (380.64, None),
    "ev_clamp_odd_dh": (86.5, None),
    # a group that fits one stripe pitch of 157.5 sites
    "ev_clamp_narrow_dh": (50.4, None),
    # across the VDD rail, the gap between stripes less the clearance either side is 34.6 um
    "ev_clamp_gap_dh": (86.4, (1.0, 3.0, 35.0, 4.5)),
    "ev_clamp_nogap_dh": (86.4, (1.0, 3.0, 35.7, 4.5)),
    # 80 um along the row, just outside and just inside 0.81 um of the VDD rail's centre line at 3.78 um
    "ev_clamp_apart_dh": (86.4, (5.0, 4.6, 85.0, 4.9)),
    "ev_clamp_near_dh": (86.4, (5.0, 4.58, 85.0, 4.88)),
    # a jumper on the VDD stripe at 20.16 um, with the nearest clear place below or above
    "ev_clamp_low_dh": (86.4, (25.56, 3.0, 25.86, 4.5)),
    "ev_clamp_high_dh": (86.4, (26.96, 3.0, 27.26, 4.5)),
}


def stand_in_lef(path):
    text = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
            "END UNITS", ""]
    for name, (width, metal2) in STAND_INS.items():
        text += [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  SIZE {width} BY 7.56 ;",
                 "  SYMMETRY X Y ;", "  SITE ev_dh_site ;"]
        if metal2:
            text += ["  OBS", "    LAYER Metal2 ;", f"      RECT {' '.join(str(value) for value in metal2)} ;", "  END"]
        text += [f"END {name}", ""]
    path.write_text("\n".join(text + ["END LIBRARY", ""]))
    return path


def place_clamps(tmp_path, clamp_rows):
    if not FLOORPLAN.is_file():
        pytest.fail(f"{FLOORPLAN.relative_to(ROOT)} is missing: make block writes it")
    lef = stand_in_lef(tmp_path / "stand_in.lef")
    script = tmp_path / "place.tcl"
    script.write_text(f"read_db {FLOORPLAN}\nread_lef -library {lef}\nset clamp_rows {{{clamp_rows}}}\n"
                      f"source {PLACE_CLAMPS}\n")
    run = openroad(script)
    output = run.stdout + run.stderr
    errors = re.findall(r"^\[ERROR (FLW-\d+)\] (.*)$", output, re.M)
    placed = re.findall(r"^place_clamps: row (\d+), (\S+) \((\d+) sites\) in (\d+) groups? from (\S+) um", output, re.M)
    return run.returncode, errors, placed, output


@pytest.mark.parametrize("clamp_rows, placed", [
    ("1 ev_clamp_rc_dh 17 ev_clamp_rc_dh", [("1", "ev_clamp_rc_dh", "180", "2", "20.16"),
                                          ("17", "ev_clamp_rc_dh", "180", "2", "20.16")]),
    ("3 ev_clamp_rc_dh 6 ev_clamp_rc_dh", [("3", "ev_clamp_rc_dh", "180", "2", "20.16"),
                                          ("6", "ev_clamp_rc_dh", "180", "2", "20.16")]),
    ("3 ev_clamp_wide_dh", [("3", "ev_clamp_wide_dh", "792", "1", "0.48")]),
    ("3 ev_clamp_gap_dh", [("3", "ev_clamp_gap_dh", "180", "2", "9.12")]),
    ("3 ev_clamp_apart_dh", [("3", "ev_clamp_apart_dh", "180", "2", "20.16")]),
    ("3 ev_clamp_low_dh", [("3", "ev_clamp_low_dh", "180", "2", "18.24")]),
    ("3 ev_clamp_high_dh", [("3", "ev_clamp_high_dh", "180", "2", "21.12")]),
], ids=["outermost rows", "rows 3 apart", "widest", "stripe gap", "away from rails", "nearest below", "nearest above"])
def test_place_clamps_places(tmp_path, clamp_rows, placed):
    returncode, errors, found, output = place_clamps(tmp_path, clamp_rows)
    assert returncode == 0 and errors == [], output
    assert found[:len(placed)] == placed


def test_place_clamps_steps_groups_by_whole_sites(tmp_path):
    returncode, errors, found, output = place_clamps(tmp_path, "3 ev_clamp_narrow_dh")
    assert returncode == 0 and errors == [], output
    assert found == [("3", "ev_clamp_narrow_dh", "105", "3", "20.16")]
    apart = float(re.search(r"ev_clamp_narrow_dh .* (\S+) um apart", output).group(1))
    assert apart == pytest.approx(151.2)
    assert (apart / SITE) == pytest.approx(round(apart / SITE))


@pytest.mark.parametrize("clamp_rows, code, message", [
    ("3 ev_clamp_wider_dh", "FLW-0908",
     "place_clamps: ev_clamp_wider_dh is 793 sites wide, allowed: at most 792 sites (380.16 um) to fit the core with its guards"),
    ("3 ev_clamp_odd_dh", "FLW-0907", "place_clamps: ev_clamp_odd_dh is 86.5 um wide, allowed: whole sites of 0.48 um"),
    ("3 ev_clamp_nogap_dh", "FLW-0909",
     "place_clamps: ev_clamp_nogap_dh has Metal2 or above under a stripe's via stack wherever it stands, "
     "allowed: upper shapes near a rail that leave 3.2 um free every 37.8 um"),
    ("3 ev_clamp_near_dh", "FLW-0909",
     "place_clamps: ev_clamp_near_dh has Metal2 or above under a stripe's via stack wherever it stands, "
     "allowed: upper shapes near a rail that leave 3.2 um free every 37.8 um"),
    ("0 ev_clamp_rc_dh", "FLW-0903", "place_clamps: clamp row 0 is not one with a row on both sides, allowed: 1 to 17"),
    ("18 ev_clamp_rc_dh", "FLW-0903", "place_clamps: clamp row 18 is not one with a row on both sides, allowed: 1 to 17"),
    ("three ev_clamp_rc_dh", "FLW-0903",
     "place_clamps: clamp row three is not one with a row on both sides, allowed: 1 to 17"),
    ("3 ev_clamp_rc_dh 5 ev_clamp_fb_dh", "FLW-0906",
     "place_clamps: clamp row 5 shares row 4 with another clamp row, allowed: clamp rows at least 3 apart"),
    ("3", "FLW-0910", "place_clamps: clamp_rows is {3}, allowed: pairs of row and clamp master"),
    ("", "FLW-0910", "place_clamps: clamp_rows is {}, allowed: pairs of row and clamp master"),
    ("3 ev_decap_dh", "FLW-0911",
     "place_clamps: row 3 names ev_decap_dh, allowed: a clamp (ev_clamp_*, ev_scr_*), as evrac/spacing.py knows them"),
    ("3 ev_clamp_nothing_dh", "FLW-0901",
     "place_clamps: master ev_clamp_nothing_dh is not in the LEF, allowed: the cells of lef/evrac.lef"),
], ids=["one site too wide", "not whole sites", "no stripe gap", "near a rail", "row 0", "top row", "garbled row", "shared row",
        "odd list", "empty list", "not a clamp", "unknown master"])
def test_place_clamps_refuses(tmp_path, clamp_rows, code, message):
    returncode, errors, found, output = place_clamps(tmp_path, clamp_rows)
    assert returncode != 0
    assert errors == [(code, message)], output
    assert found == []
