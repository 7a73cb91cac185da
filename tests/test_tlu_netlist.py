import re

import pytest

from evrac import spice, tech
from evrac.tlu import bench as tlu_bench
from evrac.tlu import netlist as tlu_netlist
from evrac.tlu import study as tlu_study
from tlu_cases import cell_of, instances


def test_top_cells_leave_out_parts_and_second_definitions():
    text = (".SUBCKT inner a b\nR1 a b 1\n.ENDS inner\n"
            ".subckt ev_clamp_rc_dh VDD VSS params: w=1\nX1 VDD\n+ VSS inner w=2\n.ends\n"
            ".subckt ev_clamp_fb_dh VSS VDD\n.ends\n.subckt EV_CLAMP_RC_DH VSS VDD\n.ends\n")
    assert tlu_netlist.top_cells(text) == {"ev_clamp_rc_dh": ["VDD", "VSS"], "ev_clamp_fb_dh": ["VSS", "VDD"]}


@pytest.mark.parametrize("text", ["", "* no cell\nR1 a b 1\n"])
def test_netlist_without_a_subcircuit_fails(text):
    with pytest.raises(tech.EvracError, match="^netlist: .* defines no subcircuit"):
        tlu_netlist.top_cells(text)


@pytest.mark.parametrize("ports, nodes", [(["VDD", "VSS"], "vdd 0"), (["vss", "vdd"], "0 vdd")])
def test_supply_nodes_follow_the_port_names(ports, nodes):
    assert tlu_netlist.supply_nodes("cell", ports) == nodes
    assert f"Xdut {nodes} cell" in tlu_bench.deck("cell", "cell.spice", 3, 5, "", nodes=nodes)


@pytest.mark.parametrize("ports", [[], ["VDD"], ["VDD", "VDD"], ["VDD", "VSS", "OUT"], ["VDD", "GND"]])
def test_supply_nodes_refuse_other_ports(ports):
    with pytest.raises(tech.EvracError, match="^ports: cell has .*, allowed: VDD and VSS in either order"):
        tlu_netlist.supply_nodes("cell", ports)



# parallel devices


FINGER = "X{index} VSS gate VDD VSS sg13_lv_nmos ad={ad}p pd={pd}u as=0.494p ps=2.98u w=2.6u l=0.13u pre_layout=0"


def totals(text):
    """Each MOS model's areas and perimeters on each node, and its fingers, from m and the instance's own values."""
    found = {}
    for line in instances(text):
        device = tlu_netlist.device_line(line, "test")
        parameters = device["parameters"]
        count = float(parameters.get("m", "1"))
        found[device["model"], "fingers"] = found.get((device["model"], "fingers"), 0) + count
        if device["model"] not in tlu_netlist.MOS_MODELS:
            continue
        drain, _, source, _ = device["nodes"]
        for node, names in ((drain, ("ad", "pd")), (source, ("as", "ps"))):
            for name in names:
                key = device["model"], node, name[0]
                found[key] = found.get(key, 0.0) + count * spice.spice_number(parameters[name])
    return found


def test_two_parallel_fingers_merge_with_their_sums_kept():
    text = cell_of(FINGER.format(index=1, ad=0.884, pd=5.88), FINGER.format(index=2, ad=0.494, pd=2.98), "Cw0 VDD VSS 8.7e-15")
    merged = tlu_netlist.merge_parallel(text)
    assert instances(merged) == ["X1 VSS gate VDD VSS sg13_lv_nmos ad=6.89e-13 pd=4.43e-06 as=4.94e-13 ps=2.98e-06 w=2.6u "
                                 "l=0.13u pre_layout=0 m=2"]
    assert totals(merged) == pytest.approx(totals(text))
    assert "Cw0 VDD VSS 8.7e-15" in merged.splitlines() and merged.splitlines()[-1] == ".ends cell"


def test_drain_and_source_swapped_merge_with_the_areas_on_their_nodes():
    swapped = "X2 VDD gate VSS VSS sg13_lv_nmos ad=0.494p pd=2.98u as=0.884p ps=5.88u w=2.6u l=0.13u pre_layout=0"
    text = cell_of(FINGER.format(index=1, ad=0.494, pd=2.98), swapped)
    merged = tlu_netlist.merge_parallel(text)
    assert len(instances(merged)) == 1 and instances(merged)[0].startswith("X1 VSS gate VDD VSS sg13_lv_nmos ")
    assert totals(merged) == pytest.approx(totals(text))
    assert totals(merged)["sg13_lv_nmos", "VDD", "a"] == pytest.approx(0.494e-12 + 0.884e-12)


OTHER = {
    "w": FINGER.format(index=2, ad=0.494, pd=2.98).replace("w=2.6u", "w=2.4u"),
    "nets": FINGER.format(index=2, ad=0.494, pd=2.98).replace("VSS gate VDD VSS", "VSS rc VDD VSS"),
    "bulk": FINGER.format(index=2, ad=0.494, pd=2.98).replace("VSS gate VDD VSS", "VSS gate VDD VDD"),
    "model": FINGER.format(index=2, ad=0.494, pd=2.98).replace("sg13_lv_nmos", "sg13_hv_nmos"),
    "pre_layout": FINGER.format(index=2, ad=0.494, pd=2.98).replace("pre_layout=0", "pre_layout=1"),
    "m": FINGER.format(index=2, ad=0.494, pd=2.98) + " m=2",
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("differs", sorted(OTHER))
def test_fingers_that_differ_do_not_merge_in_either_order(differs, order):
    lines = [FINGER.format(index=1, ad=0.494, pd=2.98), OTHER[differs]][::order]
    merged = tlu_netlist.merge_parallel(cell_of(*lines))
    assert instances(merged) == lines


@pytest.mark.parametrize("order", [1, -1])
def test_a_finger_whose_model_computes_its_areas_stays_apart_in_either_order(order):
    # as=0 makes the kit's model compute every area from the geometry, so a mean would change the device
    computed = "X2 VSS rc VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=4u pre_layout=0"
    given = "X3 VSS rc VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.10591n ps=0.59321m w=2u l=4u pre_layout=0"
    lines = [computed, given][::order]
    assert instances(tlu_netlist.merge_parallel(cell_of(*lines))) == lines
    twice = instances(tlu_netlist.merge_parallel(cell_of(computed, computed.replace("X2", "X4"), given)))
    assert twice == ["X2 VSS rc VSS VSS sg13_hv_nmos ad=3.8e-13 pd=2.38e-06 as=0 ps=0 w=2u l=4u pre_layout=0 m=2", given]


def test_existing_m_is_multiplied():
    finger = FINGER.format(index=1, ad=0.494, pd=2.98) + " m=3"
    merged = tlu_netlist.merge_parallel(cell_of(finger, finger.replace("X1", "X2")))
    assert instances(merged) == [finger.replace("m=3", "m=6").replace("0.494p", "4.94e-13").replace("2.98u", "2.98e-06")]


def test_series_rppd_bodies_stay_apart():
    lines = ["X5 net_1 VDD VSS rppd l=76u w=0.5u", "X20 net_0 net_84 VSS rppd l=76u w=0.5u",
             "X26 net_1 net_84 VSS rppd l=76u w=0.5u", "X32 net_0 rc VSS rppd l=76u w=0.5u"]
    assert instances(tlu_netlist.merge_parallel(cell_of(*lines))) == lines


def test_parallel_rppd_bodies_merge_only_with_every_parameter_equal():
    body = "X5 rc VDD VSS rppd l=76u w=0.5u"
    assert instances(tlu_netlist.merge_parallel(cell_of(body, body.replace("X5", "X6")))) == [body + " m=2"]
    for other in ("X6 rc VDD VSS rppd l=38u w=0.5u", "X6 VDD rc VSS rppd l=76u w=0.5u", "X6 rc VDD VSS rppd l=76u w=0.5u b=1"):
        for lines in ([body, other], [other, body]):
            assert instances(tlu_netlist.merge_parallel(cell_of(*lines))) == lines


def test_parallel_capacitors_and_other_lines_are_kept():
    lines = ["Cw0 VDD VSS 8.7e-15", "Cw1 VDD VSS 8.7e-15", "Rfloat0 net_8 0 1e15",
             "X7 VDD VSS cap_cmim w=7u l=7u", "X8 VDD VSS cap_cmim w=7u l=7u"]
    assert tlu_netlist.merge_parallel(cell_of(*lines)) == cell_of(*lines)


def test_devices_of_two_subcircuits_do_not_merge():
    text = cell_of(FINGER.format(index=1, ad=0.494, pd=2.98)) + cell_of(FINGER.format(index=1, ad=0.494, pd=2.98), name="other")
    assert tlu_netlist.merge_parallel(text) == text


def test_continued_lines_are_read():
    finger = FINGER.format(index=1, ad=0.494, pd=2.98)
    continued = finger.replace(" w=2.6u", "\n+ w=2.6u").replace("X1", "X2")
    assert instances(tlu_netlist.merge_parallel(cell_of(finger, continued)))[0].endswith(" m=2")


@pytest.mark.parametrize("line", [
    "X1 VSS gate VDD sg13_lv_nmos w=2.6u l=0.13u",
    "X1 VSS gate VDD VSS sg13_lv_nmos w=2.6u l",
    "X1 VSS gate VDD VSS sg13_lv_nmos w=2.6u l = 0.13u",
    "X1 VSS gate VDD VSS sg13_lv_nmos w=2.6u w=2.4u",
    "X1 VSS gate VDD VSS sg13_lv_nmos ad=big w=2.6u",
    "X1 rc VDD VSS rppd l=76u w=0.5u m=two",
    "X1 sg13_lv_nmos",
    "X1 VSS gate VDD VSS sg13_lv_nmos w=2.6u $ clamp",
])
def test_a_garbled_instance_fails_naming_its_line(line):
    text = cell_of(FINGER.format(index=2, ad=0.494, pd=2.98), line)
    with pytest.raises(tech.EvracError, match=f"^netlist: cells.spice has the line '{re.escape(line)}', allowed: "):
        tlu_netlist.merge_parallel(text, "cells.spice")


def test_the_extracted_clamps_keep_their_sums(extracted):
    # the SCR holds only its dummy gate, one instance a half, which merge into one
    for cell in tlu_study.CLAMPS:
        text = extracted(cell).read_text()
        merged = tlu_netlist.merge_parallel(text)
        if cell == tlu_study.SCR:
            assert len(instances(merged)) == 1 < len(instances(text)) == 2
        elif cell == "ev_clamp_rc_dh_x2":
            # its monostable adds four transistors, a capacitor and the four bodies of its timer's rppd
            assert len(instances(merged)) <= 18 < len(instances(text))
        else:
            assert len(instances(merged)) <= 12 < len(instances(text))
        assert totals(merged) == pytest.approx(totals(text))
        assert [line for line in merged.splitlines() if line[:1] in "CR"] == [line for line in text.splitlines() if line[:1] in "CR"]


def test_the_feedback_clamp_gives_the_same_verdicts_merged_and_as_extracted(extracted, tmp_path):
    text = extracted(tlu_study.FEEDBACK_CLAMP).read_text()
    (tmp_path / "extracted.spice").write_text(text)
    (tmp_path / "merged.spice").write_text(tlu_netlist.merge_parallel(text))
    corner = {"process": "tt", "res": "typ", "cap": "typ", "temp": 25}
    points = [tlu_bench.grid_points(tlu_study.FEEDBACK_CLAMP, tmp_path / f"{name}.spice", "typ", tlu_bench.header(corner), tlu_bench.VDD, 5,
                              tmp_path / name, levels=[3, 2])
              for name in ("extracted", "merged")]
    extracted_runs, merged_runs = (tlu_bench.run_all(found, workers=2) for found in points)
    assert [run["latched"] for run in merged_runs] == [run["latched"] for run in extracted_runs]
    assert merged_runs[0]["latched"] is True
    assert "m=24" in (tmp_path / "merged.spice").read_text()


@pytest.mark.parametrize("ports, line", [("VDD VSS", "Xcell dut 0 ev_scr_qn_dh"), ("VSS VDD", "Xcell 0 dut ev_scr_qn_dh")])
def test_instance_on_a_named_supply_node_in_the_cells_port_order(tmp_path, ports, line):
    (tmp_path / "cells.spice").write_text(f".subckt ev_scr_qn_dh {ports}\nR1 VDD VSS 1\n.ends\n")
    assert tlu_netlist.instance(tmp_path / "cells.spice", "EV_SCR_QN_DH", "dut") == line


def test_instance_of_a_cell_not_in_the_netlist_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt ev_tap_dh VDD VSS\n.ends\n")
    with pytest.raises(tech.EvracError, match=r"^netlist: .* holds no ev_scr_qn_dh, allowed: a cells' netlist that signoff "):
        tlu_netlist.instance(tmp_path / "cells.spice", "ev_scr_qn_dh")
