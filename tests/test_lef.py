import shutil
from pathlib import Path

import klayout.db as db
import pytest

import evrac
from evrac import build, draw, lef, tech
from evrac.cells import CELLS
from evrac.tech import EvracError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for cell in CELLS:
        build.write_gds(cell, {}, folder=folder)
    return folder


@pytest.fixture(scope="module")
def library(built):
    return lef.library(built)


@pytest.mark.parametrize("missing", CELLS)
def test_missing_gds_is_named(built, tmp_path, missing):
    for cell in CELLS:
        if cell != missing:
            shutil.copy(built / f"{cell}.gds", tmp_path)
    with pytest.raises(EvracError) as error:
        lef.library(tmp_path)
    assert str(tmp_path / f"{missing}.gds") in str(error.value)


def test_garbled_gds_is_refused(tmp_path):
    for cell in CELLS:
        (tmp_path / f"{cell}.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 40)
    with pytest.raises((EvracError, RuntimeError)):
        lef.library(tmp_path)


@pytest.mark.parametrize("text", ["SITE ev_dh_site", "SIZE 0.48 BY 7.56", "PIN VDD", "PIN VSS"])
def test_library_holds(library, text):
    assert text in library


@pytest.mark.parametrize("cell", CELLS)
def test_library_holds_macro(library, cell):
    assert f"MACRO {cell}\n" in library
    assert f"END {cell}\n" in library


@pytest.mark.parametrize("cell", CELLS)
def test_rails_joined_on_metal1_are_refused(cell):
    layout = db.Layout()
    layout.dbu = tech.DBU
    placed = evrac.place(layout, cell)
    draw.rect(placed, "Metal1", 0.0, 0.0, 0.2, 3.78)
    with pytest.raises(EvracError) as error:
        lef.macro(placed)
    assert "VDD" in str(error.value) and "VSS" in str(error.value)


def test_committed_lef_matches_fresh_build(library):
    assert (ROOT / "lef" / "evrac.lef").read_text() == library


# macro sizes

def test_macro_size_of_the_named_cell(tmp_path):
    path = tmp_path / "lib.lef"
    path.write_text("MACRO ev_tap_dh\n  SIZE 1.92 BY 7.56 ;\nEND ev_tap_dh\nMACRO ev_clamp_rc_dh\n  SIZE 86.4 BY 7.56 ;\n"
                    "END ev_clamp_rc_dh\nMACRO ev_clamp_rc_dh_x2\n  SIZE 172.8 BY 7.56 ;\n")
    assert lef.macro_size(path, "ev_clamp_rc_dh") == (86.4, 7.56)
    assert lef.macro_size(path, "ev_clamp_rc_dh_x2") == (172.8, 7.56)


def test_macro_missing_fails(tmp_path):
    path = tmp_path / "lib.lef"
    path.write_text("MACRO ev_tap_dh\n  SIZE 1.92 BY 7.56 ;\nEND ev_tap_dh\n")
    with pytest.raises(EvracError, match="^lef: "):
        lef.macro_size(path, "ev_clamp_rc_dh")
