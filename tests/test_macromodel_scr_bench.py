import pytest

from evrac import build, tech
from evrac.cells import ev_scr_qn_dh
from evrac.macromodel import common, scr, scr_bench

CELL = """* extracted
.subckt ev_scr_qn_dh {ports}
Rleak VDD VSS 1e12
.ends
"""


def points(*volts):
    return [{"i": 1e-3 * (index + 1), "v": value} for index, value in enumerate(volts)]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path, _ = build.write_gds("ev_scr_qn_dh", {}, folder=tmp_path_factory.mktemp("gds"))
    return path


def signoff_env(monkeypatch, folder, temp="125", ports="VDD VSS"):
    netlist, header = folder / "cells.spice", folder / "header.spice"
    netlist.write_text(CELL.format(ports=ports))
    header.write_text("* corner\n")
    for name, value in (("SIGNOFF_DIR", folder / "run"), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_TEMP", temp)):
        monkeypatch.setenv(name, str(value))


# the figure

def test_least_v_of_a_latch_is_its_holding_voltage():
    assert scr_bench.least_v({"latched": True, "hold_v": 1.49, "points": points(1, 8, 1.2, 1.49, 0.5)}) == 1.49


@pytest.mark.parametrize("order", [1, -1])
def test_least_v_without_a_latch_is_the_least_on_the_way_down(order):
    down = [6.9, 6.5][::order]
    found = {"latched": False, "points": points(6.0, 6.4, 7.0, *down)}
    assert scr_bench.least_v(found) == 6.5


def test_model_for_the_count_holds_every_drawn_figure(tmp_path):
    counted = ev_scr_qn_dh.drawn()
    model = scr.model_for(counted, tmp_path)
    table = common.params(common.read_model(model))
    figures = scr.drawn_figures()
    assert all(table[name] == pytest.approx(figures[key]) for name, key in scr.DRAWN.items())


# the extracted cell beside the model

@pytest.mark.parametrize("ports, wired", [("VDD VSS", "Xcell dut 0 ev_scr_qn_dh"), ("VSS VDD", "Xcell 0 dut ev_scr_qn_dh")])
def test_extracted_cell_on_the_anode_node_in_its_own_port_order(tmp_path, ports, wired):
    (tmp_path / "cells.spice").write_text(CELL.format(ports=ports))
    lines = scr_bench.beside(tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    assert lines[0].startswith(".include ") and lines[2] == wired


@pytest.mark.parametrize("text, message", [
    (CELL.replace("ev_scr_qn_dh", "ev_tap_dh").format(ports="VDD VSS"), r"^netlist: .* holds no ev_scr_qn_dh, allowed: "),
    (CELL.format(ports="VDD VSS A"), r"^ports: ev_scr_qn_dh has VDD VSS A, allowed: VDD and VSS in either order$"),
])
def test_extracted_cell_refused(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(tech.EvracError, match=message):
        scr_bench.beside(tmp_path / "header.spice", tmp_path / "cells.spice")


# the command

def test_bench_prints_the_figure_of_the_counted_model(tmp_path, monkeypatch, capsys, gds):
    signoff_env(monkeypatch, tmp_path)
    assert scr_bench.bench(gds) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"{scr_bench.FIGURE} = ")
    hot = scr.sweep(scr.MODEL, tmp_path / "alone", scr.scr_hold.INSERTED, None, 125.0)
    assert float(out.split("=")[1]) == pytest.approx(hot["hold_v"], abs=2e-3)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_TEMP", "", r"^SIGNOFF_TEMP: not set, allowed: the corner's temperature in C$"),
    ("SIGNOFF_TEMP", "hot", r"^SIGNOFF_TEMP: 'hot', allowed: a number in C$"),
    ("SIGNOFF_DIR", "", r"^SIGNOFF_DIR: not set, allowed: the run folder$"),
    ("SIGNOFF_NETLIST", "", r"^SIGNOFF_NETLIST: not set, allowed: the cells' netlist that signoff writes$"),
])
def test_bench_without_its_settings_fails(tmp_path, monkeypatch, gds, name, value, message):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.setenv(name, value)
    with pytest.raises(tech.EvracError, match=message):
        scr_bench.bench(gds)


def test_bench_without_its_gds_fails(tmp_path, monkeypatch):
    signoff_env(monkeypatch, tmp_path)
    with pytest.raises(tech.EvracError, match=r"^gds: .*missing.gds is missing, allowed: "):
        scr_bench.bench(tmp_path / "missing.gds")
    assert not (tmp_path / "run").exists()


def test_bench_takes_no_arguments():
    with pytest.raises(tech.EvracError, match=r"^arguments: extra, allowed: none$"):
        scr_bench.main(["extra"])
