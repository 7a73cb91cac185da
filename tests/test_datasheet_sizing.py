import pytest

from evrac import tech
from evrac.datasheet import sizing
from evrac.tlu.netlist import instance

LOG = "Circuit: * sizing\nsizing_point {volts} {amps} 7.3\nsizing_done\n"

# a 2 ohm stand-in, which holds every level below the ceiling up to 1 A
RESISTOR = """* stand-in
.subckt ev_clamp_rc_dh VSS VDD
R1 VDD VSS 2
.ends
"""


def points(*pairs):
    return [{"amps": amps, "v": volts, "i": amps, "peak_v": volts} for amps, volts in pairs]


# reading a level

def test_level_read_from_its_log():
    assert sizing.read_log(LOG.format(volts=1.26, amps=0.01), 0.01) == {"v": 1.26, "i": 0.01, "peak_v": 7.3, "amps": 0.01}


@pytest.mark.parametrize("amps, refused", [(0.0101, False), (0.01011, True), (0.0099, False), (0.00989, True)])
def test_current_just_inside_and_past_the_forced_one(amps, refused):
    if refused:
        with pytest.raises(tech.EvracError, match=r"^log: the cell carries .* A, allowed: the forced 0.01 A within 1%$"):
            sizing.read_log(LOG.format(volts=1.26, amps=amps), 0.01)
    else:
        assert sizing.read_log(LOG.format(volts=1.26, amps=amps), 0.01)["i"] == amps


@pytest.mark.parametrize("text, message", [
    ("Circuit: * sizing\nsizing_done\n", r"^log: 0 sizing_point lines, allowed: one$"),
    ("Circuit: * sizing\nsizing_point 1.2 0.01\nsizing_done\n", r"^log: sizing_point is '1.2 0.01', allowed: 3 finite numbers$"),
    ("Circuit: * sizing\nsizing_point 1.2 nan 7\nsizing_done\n", r"^log: sizing_point is .*, allowed: 3 finite numbers$"),
    ("Circuit: * sizing\nsizing_point 1.2 0.01 7\n", r"^log: no sizing_done line, allowed: a run that went through the pulse$"),
    ("Circuit: * sizing\nError: unknown subckt: xcell\nsizing_done\n", r"^log: "),
    ("", r"^log: "),
])
def test_missing_or_garbled_level_fails(text, message):
    with pytest.raises(tech.EvracError, match=message):
        sizing.read_log(text, 0.01)


@pytest.mark.parametrize("amps", [0, 3.01, "1"])
def test_level_past_its_range(amps):
    with pytest.raises(tech.EvracError, match=r"^amps: .*, allowed: above 0 up to 3 A$"):
        sizing.deck("ev_clamp_rc_dh", amps, "", [], [])


# the cut-off of the kit's models

@pytest.mark.parametrize("volts, beyond", [(4.999, False), (5.001, True)])
def test_level_just_inside_and_past_5_v(volts, beyond):
    found, past = sizing.levels_read(points((0.1, 2.4), (0.2, volts), (0.5, 6.0), (1.0, 7.0)), macromodel=False)
    if beyond:
        assert past["v"] == volts and [point["amps"] for point in found] == [0.1, 0.2]
    else:
        assert past["v"] == 6.0 and [point["amps"] for point in found] == [0.1, 0.2, 0.5]


def test_macromodel_is_read_at_every_level():
    found, past = sizing.levels_read(points((0.01, 6.5), (1.0, 8.2), (1.3, 9.3)), macromodel=True)
    assert past is None and len(found) == 3


# the read at the ceiling

@pytest.mark.parametrize("order", [1, -1])
def test_read_between_the_bracketing_levels_either_way(order):
    found = sizing.current_at(points((0.05, 1.6), (0.1, 2.4))[::order])
    assert found["amps"] == pytest.approx(0.05 + 0.05 * 0.4 / 0.8)


@pytest.mark.parametrize("first, found", [(2.001, {"below": 0.01}), (1.999, None)])
def test_ceiling_just_below_the_first_level(first, found):
    read = sizing.current_at(points((0.01, first), (0.02, 2.5)))
    assert read == found if found else "amps" in read


@pytest.mark.parametrize("last, found", [(1.999, {"above": 1.3}), (2.001, None)])
def test_ceiling_just_above_the_last_level(last, found):
    read = sizing.current_at(points((1.0, 1.5), (1.3, last)))
    assert read == found if found else read["amps"] == pytest.approx(1.0 + 0.3 * 0.5 / 0.501)


def test_no_level_read_fails():
    with pytest.raises(tech.EvracError, match=r"^levels: none read, allowed: at least one$"):
        sizing.current_at([])


# snapback and count

@pytest.mark.parametrize("fall, fired", [(0.11, True), (0.09, False)])
def test_trigger_just_past_and_inside_the_snapback(fall, fired):
    found = sizing.trigger(points((0.01, 6.5), (0.02, 6.5 - fall), (0.05, 6.6)))
    assert (found is not None and found["v"] == 6.5) is fired


@pytest.mark.parametrize("trigger, cells", [(1.999, 1), (2.001, None)])
def test_snapback_cell_whose_trigger_lies_either_side_of_2_v(trigger, cells):
    found = sizing.figures(points((0.01, 1.0), (0.5, trigger), (1.0, 1.2), (1.3, 1.4)), True, 100.0)
    assert found["trigger"]["v"] == trigger
    assert (found["count"] or {}).get("cells") == cells


def test_snapback_cell_above_the_ceiling_at_1p3_a_counts_none():
    found = sizing.figures(points((0.01, 1.0), (0.5, 1.8), (1.0, 1.2), (1.3, 2.001)), True, 100.0)
    assert found["count"] is None


@pytest.mark.parametrize("amps, cells", [(0.0736, 18), (0.065, 20), (0.0651, 20), (0.0649, 21)])
def test_cells_on_the_kit_models_share_the_current(amps, cells):
    found = {"at_ceiling": {"amps": amps}}
    assert sizing.count_for(found, False, 653.18) == {"cells": cells, "area": cells * 653.18}


def test_counts_of_a_curve_beyond_the_levels():
    assert sizing.count_for({"at_ceiling": {"above": 1.3}}, False, 10.0) == {"cells": 1, "area": 10.0}
    assert sizing.count_for({"at_ceiling": {"below": 0.01}}, False, 10.0) == {"more_than": 130, "area": None}
    assert sizing.count_words(None) == "none" and sizing.count_words({"more_than": 130, "area": None}) == "more than 130"


# the cell in the deck

@pytest.mark.parametrize("ports, wired", [("VDD VSS", "Xcell vdd 0 ev_clamp_rc_dh"), ("VSS VDD", "Xcell 0 vdd ev_clamp_rc_dh")])
def test_cell_wired_in_its_own_port_order(tmp_path, ports, wired):
    (tmp_path / "cells.spice").write_text(RESISTOR.replace("VSS VDD", ports))
    assert instance(tmp_path / "cells.spice", "ev_clamp_rc_dh") == wired


def test_header_without_its_netlist_line_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp 25\n")
    with pytest.raises(tech.EvracError, match=r"^runs: .*run.sp has no '.include cells.spice' line, allowed: "):
        sizing.header_of(tmp_path)


@pytest.mark.parametrize("amps, volts", [(0.01, 0.02), (1.0, 2.0)])
def test_level_runs_on_a_resistor(tmp_path, amps, volts):
    (tmp_path / "cells.spice").write_text(RESISTOR)
    point = sizing.run_level(tmp_path / "run", "ev_clamp_rc_dh", amps, ".temp 25", [f".include {tmp_path / 'cells.spice'}"],
                             [instance(tmp_path / "cells.spice", "ev_clamp_rc_dh")], None)
    assert point["v"] == pytest.approx(volts, rel=0.01) and point["i"] == pytest.approx(amps, rel=0.01)
