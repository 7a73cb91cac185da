import pytest

from evrac.datasheet import __main__ as datasheet_main
from evrac.datasheet import figures as datasheet_figures
from evrac.datasheet import report as datasheet_report
from evrac.datasheet.figures import Refusal
from evrac import spice
from evrac.tech import EvracError
from datasheet_cases import EDGE, SLOW, TYP, attempt


# the report


def report_data():
    corners = [TYP, SLOW]
    refused = Refusal("ev_clamp_fb_dh", "pulse", SLOW, f"At {SLOW}, ev_clamp_fb_dh drew 3.2 uA in the 5 us before the edge "
                                                         "of the pulse bench, so the bench printed no figure for it.")
    values = {}
    for index, cell in enumerate(datasheet_figures.CLAMPS):
        values[cell] = {(bench, suffix): {corner: 10.0 + index for corner in corners} for bench, suffix, _, _ in datasheet_figures.ROWS}
    for bench, suffix, _, _ in datasheet_figures.ROWS:
        if bench == "pulse":
            values["ev_clamp_fb_dh"][bench, suffix][SLOW] = refused
    states = {cell: {corner: {"time": EDGE, "current": 0.015, "vdd": 1.75, "gate": 0.95, "r_on": 116.7} for corner in corners}
              for cell in datasheet_figures.CLAMPS}
    states["ev_clamp_fb_dh"][SLOW] = refused
    attempts = [attempt(number, 15.0 + number, 18.0 + number, 15.5 + number, 18.5 + number) for number in range(1, 7)]
    for item in attempts:
        figures = {("window", "window_ion_ma"): 30.2, ("ramp", "ipk_ua"): 0.3, ("leak", "na"): 5.5, ("tlu", "latched"): 0.0, ("pulse", "release_v"): 1.2,
                   ("pulse", "run_crossings"): 2.0, ("pulse", "end_ua"): 0.005}
        item.update(change=f"change {item['number']}", crossings=2.0,
                    values={(bench, suffix, corner): value for (bench, suffix), value in figures.items() for corner in corners},
                    misses=[] if item["number"] >= 5 else ["edge_rc_x2", "pulse_rc_x2"])
    return {
        "values": values, "pad": {("leak", "na"): {TYP: 0.0166, SLOW: 5.49}}, "corners": corners, "runs": datasheet_figures.RUNS,
        "run": {"version": "1.6c", "verdict": "open", "date": "2026-12-20"},
        "sources": {cell: {corner: "schematic" if cell != "ev_clamp_rc_dh" else "extracted" for corner in corners}
                    for cell in datasheet_figures.CLAMPS},
        "sizes": {"ev_clamp_rc_dh": (86.4, 7.56), "ev_clamp_rc_dh_x2": (172.8, 7.56), "ev_clamp_fb_dh": (90.24, 7.56)},
        "pad_size": (80.0, 180.0), "hand": 28.92,
        "devices": {cell: [("XMclamp", "sg13_lv_nmos", "w 62.4 um, l 0.13 um, 24 fingers")] for cell in datasheet_figures.CLAMPS},
        "states": states, "limits": [("pulse_rc_x2", "pulse.ev_clamp_rc_dh_x2_ion_ma", "at least 20", "locked")],
        "attempts": attempts, "drawn": 6, "version": "1.6c", "dates": "2026-12-20", "target_ma": 20.0,
        "study": {corner: {cell: {"ion_ma": 30.0, "hold_ns": 120.0} for cell in datasheet_figures.CLAMPS} for corner in corners},
        "untriggered": {
            "ev_clamp_ggn_dh": {(bench, suffix): {TYP: 1.0 + index, SLOW: 5.0 + index}
                                for index, (bench, suffix, _, _) in enumerate(datasheet_figures.GROUNDED_ROWS)},
            "ev_scr_qn_dh": {("leak", "na"): {TYP: 1.06, SLOW: 8.6}, ("ramp", "ipk_ua"): {TYP: 0.003, SLOW: 0.01}}},
        "grounded_size": (60.0, 7.56), "grounded_salblock": 3.0,
        "grounded_devices": [("XMclamp", "sg13_lv_nmos", "w 52.8 um, l 0.13 um, 24 fingers")],
        "scr_size": (11.52, 7.56), "scr_devices": [("XMdummy", "sg13_lv_nmos", "w 18.98 um, l 0.13 um, 2 fingers")],
        "scr_verdict": "By its macromodel no drawable layout of ev_scr_qn_dh is both latch-free and clamps 1.3 A at or below 2 V.",
        "window": {corner: {rise: {"ev_clamp_rc_dh": 20.0 - rise / 10 - index, "ev_clamp_rc_dh_x2": 30.0,
                                   "ev_clamp_fb_dh": 26.0 if rise < 300 else 0.01}
                            for rise in (1, 3, 10, 30, 100, 300)} for index, corner in enumerate(corners)},
        "least": {"ev_clamp_rc_dh": 10.0, "ev_clamp_rc_dh_x2": 20.0, "ev_clamp_fb_dh": 10.0},
        "windows": {"ev_clamp_rc_dh": 30, "ev_clamp_rc_dh_x2": 300, "ev_clamp_fb_dh": 100},
        "rises": {"ev_clamp_rc_dh": 30.0, "ev_clamp_rc_dh_x2": 300.0, "ev_clamp_fb_dh": 100.0},
        "settings": {TYP: {"process": "tt", "res": "typ", "cap": "typ", "temp": 25, "vdd": 1.2},
                     SLOW: {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 125, "vdd": 1.08}},
        "passive_sizes": {"ev_tap_dh": (1.92, 7.56), "ev_guard_dh": (5.28, 7.56), "ev_decap_dh": (3.84, 7.56)},
        "passive_devices": {"ev_tap_dh": [], "ev_guard_dh": [],
                            "ev_decap_dh": [("XMlow", "sg13_lv_pmos", "w 2.26 um, l 1.53 um")]},
        "kit_decap_size": (3.84, 3.78),
        "passive": {**{(cell, "leak", corner): 0.5 + index for index, cell in
                       enumerate(("ev_tap_dh", "ev_guard_dh", "ev_decap_dh", "sg13g2_decap_8")) for corner in corners},
                    **{("ev_decap_dh", "cap", corner): 84.8 for corner in corners},
                    **{("sg13g2_decap_8", "cap", corner): 35.7 for corner in corners}},
        "worst": {"corner": "fast_1p32V_125C", "setting": {"process": "ff", "res": "bcs", "cap": "bcs", "temp": 125, "vdd": 1.32},
                  "values": {(cell, volts): 600.0 + volts for volts in (1.2, 1.32)
                             for cell in ("ev_clamp_rc_dh", "sg13g2_decap_8", "sg13g2_IOPadVdd")}},
        "written": {"date": "2026-12-21", "commit": "abc1234"},
        "all_sizes": {"ev_clamp_rc_dh": (86.4, 7.56), "sg13g2_decap_8": (3.84, 3.78), "sg13g2_IOPadVdd": (80.0, 180.0)},
    }


def table_row(text, first, which=None):
    """The cells of the one table row that begins with the given words, or of the which-th such row counted from 1,
    cut where the rule above cuts."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(first)]
    if which is None:
        assert len(found) == 1, first
        which = 1
    assert len(found) >= which, first
    row = found[which - 1]
    rule = next(lines[index] for index in range(row, -1, -1) if set(lines[index]) == {"=", " "})
    starts = [index for index, mark in enumerate(rule) if mark == "=" and (index == 0 or rule[index - 1] == " ")]
    ends = starts[1:] + [None]
    return [lines[row][start:end].strip() for start, end in zip(starts, ends)]


def prose(text):
    return " ".join(text.split())


def test_report_holds_every_clamp_and_the_pad():
    text = datasheet_report.report(report_data())
    for cell in datasheet_figures.CLAMPS:
        assert f"\n{cell}\n{'-' * len(cell)}\n" in text
    assert table_row(text, "figure ")[2:] == [f"{cell}, {corner}" for cell in (*datasheet_figures.CLAMPS, "pad clamp")
                                              for corner in ("typ", "slow")]
    assert ("ev_clamp_rc_dh on the netlist that signoff extract wrote, and ev_clamp_rc_dh_x2 and ev_clamp_fb_dh on "
            "their schematics") in prose(text)
    assert ".. image:: ev_clamp_rc_dh_pulse.png" in text and ".. image:: ev_clamp_fb_dh_pulse.png" in text


def test_report_gives_the_reason_in_place_of_a_figure():
    text = datasheet_report.report(report_data())
    assert table_row(text, "peak current in the first 30 ns, 10 ns edge")[2:] == [
        "10", "10", "11", "11", "12", "1 uA guard", "not run", "not run"]
    assert table_row(text, "R_on, VDD over the peak current")[2:] == [
        "117", "117", "117", "117", "117", "1 uA guard", "not run", "not run"]
    assert table_row(text, "off-state supply current at 1.2 V")[-2:] == ["0.0166", "5.49"]
    assert "ev_clamp_fb_dh drew 3.2 uA in the 5 us before the edge of the pulse bench" in prose(text)
    assert " nan" not in text


def test_report_marks_the_pad_figures_of_the_copy_without_its_diode():
    data = report_data()
    refused = Refusal("sg13g2_IOPadVdd", "edge", SLOW, f"At {SLOW}, sg13g2_IOPadVdd drew 2 uA in the 5 us before the edge.")
    data["pad"].update({("pulse", "ion_ma"): {TYP: 2.566, SLOW: 3.21}, ("pulse", "vdd_v"): {TYP: 2.372, SLOW: 2.34},
                        ("pulse", "r_on_ohm"): {TYP: 924.0, SLOW: 729.0}, ("pulse", "r_on_area"): {TYP: 1.33e7, SLOW: 1.05e7},
                        ("pulse", "gate_v"): {TYP: 0.12, SLOW: 0.635}, ("edge", "ion_ma"): {TYP: 3.061, SLOW: refused},
                        ("ramp", "ipk_ua"): {TYP: 0.711, SLOW: 0.696}})
    text = datasheet_report.report(data)
    assert table_row(text, "peak current in the first 30 ns, 10 ns edge")[-2:] == ["2.57 (a)", "3.21 (a)"]
    assert table_row(text, "peak current in the first 30 ns, 1 ns edge")[-2:] == ["3.06 (a)", "1 uA guard"]
    assert table_row(text, "peak supply current, 0 to vdd in 10 us")[-2:] == ["0.711 (a)", "0.696 (a)"]
    assert table_row(text, "R_on, VDD over the peak current")[-2:] == ["924 (a)", "729 (a)"]
    assert table_row(text, "R_on times area")[-2:] == ["13300000 (a)", "10500000 (a)"]
    assert table_row(text, "off-state supply current at 1.2 V")[-2:] == ["0.0166", "5.49"]
    assert table_row(text, "time above 5 mA, 10 ns edge")[-2:] == ["not run", "not run"]
    assert "leaves out the antenna diode on the gate of its clamp transistor" in prose(text)


def test_report_r_on_times_area():
    text = datasheet_report.report(report_data())
    assert table_row(text, "R_on times area")[2:6] == [f"{116.7 * area:.0f}" for area in (86.4 * 7.56, 86.4 * 7.56,
                                                                                        172.8 * 7.56, 172.8 * 7.56)]


def test_report_names_the_drawn_attempt():
    text = datasheet_report.report(report_data())
    assert ("Attempts 5 and 6 meet every row of the x2 and let go at every corner, and of them attempt 6 gives the "
            "highest least ion, 21.00 mA. cells/ev_clamp_rc_dh_x2.spice holds attempt 6.") in prose(text)
    assert table_row(text, "6 ", 1) == ["6", "change 6", "21.00", "24.00", "21.50", "24.50", "2", "21.00", "yes"]
    assert table_row(text, "5 ", 1)[-1] == "no"
    assert table_row(text, "6 ", 2)[-1] == "yes"
    assert table_row(text, "4 ", 2) == ["4", "30.20", "30.20", "0.300", "0.300", "5.50", "5.50", "0", "0",
                                        "no: edge_rc_x2, pulse_rc_x2"]
    assert table_row(text, "4 ", 3) == ["4", "2", "2", "0.005", "0.005", "1.200", "1.200"]
    assert "It is attempt 6 below." in prose(text)


def test_report_says_when_no_attempt_meets_the_rows():
    data = report_data()
    for item in data["attempts"]:
        item["misses"] = ["tlu_rc_x2"]
    text = prose(datasheet_report.report(data))
    assert ("No attempt meets every row of the x2 and lets go at every corner, and cells/ev_clamp_rc_dh_x2.spice holds "
            "attempt 6.") in text
    assert "None of the stable triggers reaches 20 mA at every edge and corner" in text


def test_report_names_the_one_attempt_that_meets_the_rows():
    data = report_data()
    for item in data["attempts"]:
        if item["number"] == 5:
            item["misses"] = ["end_rc_x2", "never lets go at fast"]
    text = prose(datasheet_report.report(data))
    assert ("Attempt 6 alone meets every row of the x2 and lets go at every corner, with a least ion of 21.00 mA. "
            "cells/ev_clamp_rc_dh_x2.spice holds attempt 6.") in text


def test_report_says_when_the_drawn_attempt_misses_a_row():
    data = report_data()
    data["drawn"] = 3
    text = datasheet_report.report(data)
    assert "cells/ev_clamp_rc_dh_x2.spice holds attempt 3, which does not meet every row or does not let go." in prose(text)
    assert "It is attempt 3 below." in prose(text)
    assert table_row(text, "3 ", 1)[-1] == "yes"
    assert table_row(text, "6 ", 1)[-1] == "no"
    assert table_row(text, "3 ", 2)[-1] == "no: edge_rc_x2, pulse_rc_x2"


def test_report_gives_the_window_of_each_clamp():
    text = datasheet_report.report(report_data())
    text = text[text.index("Detection window"):]
    assert table_row(text, "rise, ns")[1:3] == ["ev_clamp_rc_dh, typ, mA", "ev_clamp_rc_dh, slow, mA"]
    assert table_row(text, "100 ")[1:] == ["10", "9", "30", "30", "26", "26"]
    assert table_row(text, "300 ")[1:] == ["-10", "-11", "30", "30", "0.01", "0.01"]
    assert table_row(text, "ev_clamp_fb_dh ", 1) == ["ev_clamp_fb_dh", "10", "100", "100"]
    assert ".. image:: window.png" in text
    assert "rises of 1, 3, 10, 30, 100 and 300 ns" in prose(text)


def test_unknown_argument_fails():
    with pytest.raises(EvracError, match="^argument: '--lef', allowed: --runs FOLDER"):
        datasheet_main.arguments(["--lef", "x.lef"])


def test_grounded_gate_figures_stand_in_their_corner_columns():
    text = datasheet_report.report(report_data())
    assert table_row(text, "leakage at 1.2 V") == ["leakage at 1.2 V", "nA", "1", "5", "1.06", "8.6"]
    assert table_row(text, "kit models: VDD peak, 1 ns edge") == ["kit models: VDD peak, 1 ns edge", "V", "6", "10",
                                                                  "not run", "not run"]
    assert "24 sites of ev_dh_site" in text and "\nev_scr_qn_dh\n------------\n" in text
    assert "ev_clamp_ggn_dh" in text and "125 sites of ev_dh_site" in text
    assert "Every drain finger carries 3 um of SalBlock" in " ".join(text.split())
    scr = text[text.index("\nev_scr_qn_dh\n"):]
    assert "no drawable layout of ev_scr_qn_dh is both latch-free and clamps 1.3 A" in " ".join(scr.split())


def test_grounded_gate_without_a_figure_fails(monkeypatch, tmp_path):
    folder = tmp_path / "spec" / "leak" / f"{TYP}_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ev_clamp_rc_dh_na = 2.5\n")
    with pytest.raises(EvracError, match="^runs: bench leak at .* printed no ev_clamp_ggn_dh_na"):
        datasheet_figures.cell_figure("leak", datasheet_figures.GROUNDED, "na", TYP, tmp_path)


def test_report_gives_the_tap_the_guard_and_the_decap_beside_the_kits_decap():
    text = datasheet_report.report(report_data())
    for cell in ("ev_tap_dh", "ev_guard_dh", "ev_decap_dh"):
        assert f"\n{cell}\n{'-' * len(cell)}\n" in text
    assert table_row(text, "supply current held at 1.2 V")[2:] == ["0.5", "0.5", "1.5", "1.5", "2.5", "2.5", "3.5", "3.5"]
    assert table_row(text, "capacitance between the rails")[2:] == ["none", "none", "none", "none", "84.8", "84.8", "35.7", "35.7"]
    # 84.8 fF over 3.84 by 7.56 um, 35.7 fF over 3.84 by 3.78 um
    assert table_row(text, "capacitance per area")[6:] == ["2.92", "2.92", "2.46", "2.46"]
    assert "sg13g2_decap_8, slow" in text and "no device" in text


def test_report_gives_the_leakage_worst_corner_with_the_kits_cells():
    text = datasheet_report.report(report_data())
    section = text[text.index("\nLeakage-worst corner\n"):text.index("\nLimits\n")]
    assert "design review, finding 20" in prose(section) and "lib/evrac_fast_1p32V_125C.lib" in section
    assert "run of 2026-12-21 at commit abc1234" in prose(section)
    assert "written on 2026-12-21 by python3 -m evrac.datasheet (make corners) at commit abc1234" in prose(text)
    assert table_row(section, "sg13g2_IOPadVdd ") == ["sg13g2_IOPadVdd", "601", "601", "14400.0"]
    assert table_row(section, "ev_clamp_rc_dh  ") == ["ev_clamp_rc_dh", "601", "601", "653.2"]


def test_corner_sentence_names_each_corner_in_order():
    settings = report_data()["settings"]
    settings["fast_1p32V_m40C"] = {"process": "ff", "res": "bcs", "cap": "bcs", "temp": -40, "vdd": 1.32}
    words = datasheet_report.corner_sentence(settings)
    assert words.startswith("The typical corner typ_1p20V_25C is tt at 1.2 V and 25 C;")
    assert "the slow corner slow_1p08V_125C is ss at 1.08 V and 125 C, with the worst-case resistor and wiring" in words
    assert words.endswith("the fast corner fast_1p32V_m40C is ff at 1.32 V and -40 C, with the best-case resistor and wiring.")


def test_report_names_the_window_of_the_passes_that_crossings_counts():
    crossings = spice.bench_module("crossings")
    text = prose(datasheet_report.report(report_data()))
    assert crossings.WINDOW_END_S == pytest.approx(20e-6 + 400e-9)
    assert "the peak VDD and the passes through 5 mA, either way, are read over the 400 ns after the edge," in text
    assert "over the whole pulse run the time above 5 mA and the passes to 24 us, the mean current from 23 to 24 us" in text
