import re
from pathlib import Path

import pytest

from evrac import tech
from evrac.tlu import bench as tlu_bench
from evrac.tlu import netlist as tlu_netlist
from evrac.tlu import report as tlu_report
from evrac.tlu import study as tlu_study
from evrac.tlu import __main__ as tlu_main
from tlu_cases import LATCHING, RESISTOR, instances, judged_run

ROOT = Path(__file__).resolve().parent.parent

# study


def judged(level, latched):
    return {"level": level, "latched": latched}


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_below_the_lowest_latch_in_either_order(order):
    results = [judged(2, False), judged(3, True), judged(10, True), judged(1.5, False)][::order]
    assert tlu_study.bracket(results) == (2, 3)
    assert tlu_study.bracket([judged(-5, True), judged(-1.5, True), judged(-20, True)][::order]) == (0.0, -1.5)
    assert tlu_study.bracket([judged(5, False), judged(3, False)][::order]) is None


def test_study_bisects_below_each_lowest_latch(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(LATCHING)
    corners = {"typ": {"process": "tt", "res": "typ", "temp": 25}}
    results, brackets = tlu_study.study({"stand_in": ("stand_in", netlist)}, corners, ohms=(5,), runs=tmp_path / "runs")
    assert len(results) == 2 * len(tlu_bench.GRID_V) + 2 * tlu_study.BISECTIONS
    low, high = brackets["stand_in", "typ", 5, 1]
    # each step halves the bracket from 2 to 3 V
    assert 2 < low < high < 3 and high - low == pytest.approx(1 / 2 ** tlu_study.BISECTIONS, abs=1e-3)
    low, high = brackets["stand_in", "typ", 5, -1]
    assert -1.5 < high < low <= 0 and low - high == pytest.approx(1.5 / 2 ** tlu_study.BISECTIONS, abs=1e-3)
    table = tlu_report.rows(results, brackets)
    assert {(row["polarity"], row["grid"], row["bisected"]) for row in table} == {("+", 3, high_of(brackets, 1)), ("-", -1.5, high_of(brackets, -1))}


def high_of(brackets, sign):
    return brackets["stand_in", "typ", 5, sign][1]


def test_bracket_of_a_grid_with_a_refused_run_is_none():
    assert tlu_study.bracket([judged(3, True), judged(2, False)]) == (2, 3)
    assert tlu_study.bracket([judged_run(3, True), judged_run(2, False, refused=True)]) is None


# the grounded-gate clamp beside its macromodel


MODEL = ".subckt ev_clamp_ggn_dh_npn VDD VSS\nRnpn VDD VSS {ohms}\n.ends ev_clamp_ggn_dh_npn\n"
CELL = ".subckt ev_clamp_ggn_dh VDD VSS\nRcell VDD VSS 1.2g\n.ends ev_clamp_ggn_dh\n"


def macromodel_pair(tmp_path, model=MODEL.format(ohms="1.2g"), cell=CELL):
    (tmp_path / "model.lib").write_text(model)
    (tmp_path / "cell.spice").write_text(cell)
    return tlu_study.with_macromodel(tmp_path / "cell.spice", tmp_path / "runs", model=tmp_path / "model.lib")


def test_macromodel_stands_beside_the_extracted_cell(tmp_path):
    combined, path = macromodel_pair(tmp_path)
    text = path.read_text()
    assert combined == "ev_clamp_ggn_dh_esd"
    assert tlu_netlist.top_cells(text) == {"ev_clamp_ggn_dh_esd": ["VDD", "VSS"]}
    assert "Xcell VDD VSS ev_clamp_ggn_dh\nXnpn VDD VSS ev_clamp_ggn_dh_npn" in text
    assert tlu_netlist.merge_parallel(text).count("Rcell") == 1


@pytest.mark.parametrize("ohms, latched", [(125, True), (1.2e9, False)])
def test_the_macromodel_decides_the_latch_beside_a_cell_that_cannot(tmp_path, ohms, latched):
    # a model that switches on above 1.5 V latches; a high resistor does not
    model = LATCHING.replace("stand_in", "ev_clamp_ggn_dh_npn") if ohms < 1e3 else MODEL.format(ohms=ohms)
    combined, path = macromodel_pair(tmp_path, model=model)
    point = tlu_bench.grid_points(combined, path, "typ", "", tlu_bench.VDD, tlu_bench.BENCH_OHMS, tmp_path / "points", levels=[10])[0]
    assert tlu_bench.run_point(point)["latched"] is latched


def test_macromodel_with_a_parameter_takes_its_default_and_the_given_name(tmp_path):
    (tmp_path / "model.lib").write_text(MODEL.format(ohms="{1e6 / share}").replace("VDD VSS\nR", "VDD VSS share=1\nR"))
    (tmp_path / "cell.spice").write_text(CELL)
    combined, path = tlu_study.with_macromodel(tmp_path / "cell.spice", tmp_path / "runs", model=tmp_path / "model.lib",
                                         combined="plain")
    assert combined == "plain" and path.name == "plain.spice"
    assert "Xnpn VDD VSS ev_clamp_ggn_dh_npn\n" in path.read_text()


def test_missing_macromodel_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(CELL)
    with pytest.raises(tech.EvracError, match="^macromodel: .* is missing"):
        tlu_study.with_macromodel(tmp_path / "cell.spice", tmp_path / "runs", model=tmp_path / "none.lib")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("model", ["* empty\n", MODEL.format(ohms=1).replace("VDD VSS\nR", "VDD VSS OUT\nR"),
                                   MODEL.format(ohms=1).replace("ev_clamp_ggn_dh_npn", "other_npn")])
def test_macromodel_without_its_subcircuit_fails(tmp_path, model):
    with pytest.raises(tech.EvracError, match="^macromodel: .* defines no subcircuit 'ev_clamp_ggn_dh_npn VDD VSS'"):
        macromodel_pair(tmp_path, model=model)
    assert not (tmp_path / "runs").exists()


def test_netlist_without_the_grounded_gate_clamp_fails(tmp_path):
    with pytest.raises(tech.EvracError, match="^netlist: .* has no top cell ev_clamp_ggn_dh"):
        macromodel_pair(tmp_path, cell=CELL.replace("ev_clamp_ggn_dh", "ev_clamp_rc_dh"))
    assert not (tmp_path / "runs").exists()


# study without ngspice


CORNERS = {"typ_1p20V_25C": {"process": "tt", "res": "typ", "temp": 25},
           "slow_1p08V_125C": {"process": "ss", "res": "wcs", "temp": 125}}


def fake_runs(thresholds, refused_levels=(), per_ohm=0.0):
    """A run_all that latches each label at or beyond its threshold of each polarity, moved out by per_ohm V an ohm."""
    started = []

    def run_all(points, workers=None, progress=None, own_init=True):
        started.append(len(points))
        found = []
        for point in points:
            result = {key: value for key, value in point.items() if key not in ("header", "netlist")}
            positive, negative = (level and level + per_ohm * point["ohms"] * (1 if level > 0 else -1)
                                  for level in thresholds.get(point["label"], (None, None)))
            latched = bool(positive and point["level"] >= positive or negative and point["level"] <= negative)
            current = 25e-3 if latched else 1e-9
            result.update(inom=1e-9, ilate=current, imean=current, ifirst_half=current, isecond_half=current,
                          periods=53 if point["ohms"] == 0 else 0, vddmax=1.2 + abs(point["level"]) / 100,
                          vddmin=1.2 - abs(point["level"]) / 100, latched=latched)
            if point["level"] in refused_levels:
                result.update(latched=None, refused="inom: 2 uA, allowed: up to 1 uA in either sense")
            found.append(result)
        return found

    return run_all, started


def designs_in(tmp_path, names):
    found = {}
    for name in names:
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(f".subckt {name} VDD VSS\nR1 VDD VSS 1e9\n.ends\n")
        found[name] = (name, netlist)
    return found


def test_study_bisects_every_design_that_latches_in_both_polarities(tmp_path, monkeypatch):
    run_all, started = fake_runs({"fb": (2.7, -0.4), "fault": (4.2, -1.6)})
    monkeypatch.setattr(tlu_study, "run_all", run_all)
    monkeypatch.setattr(tlu_study, "header", lambda corner: "")
    results, brackets = tlu_study.study(designs_in(tmp_path, ["rc", "fb", "fault"]), CORNERS, runs=tmp_path / "runs")
    grid = 3 * len(CORNERS) * len(tlu_study.STUDY_OHMS) * 2 * len(tlu_bench.GRID_V)
    latching = 2 * len(CORNERS) * len(tlu_study.STUDY_OHMS) * 2
    assert started == [grid] + [latching] * tlu_study.BISECTIONS and len(results) == grid + latching * tlu_study.BISECTIONS
    assert {key[0] for key in brackets} == {"fb", "fault"}
    for corner in CORNERS:
        for ohms in tlu_study.STUDY_OHMS:
            assert brackets["fb", corner, ohms, 1] == (2.6875, 2.75)
            assert brackets["fb", corner, ohms, -1] == (-0.375, -0.4688)
            assert brackets["fault", corner, ohms, 1] == (4.125, 4.25)
            assert brackets["fault", corner, ohms, -1] == (-1.5938, -1.625)
    table = tlu_report.rows(results, brackets)
    assert len(table) == 3 * len(CORNERS) * len(tlu_study.STUDY_OHMS) * 2
    assert {(row["polarity"], row["grid"], row["bisected"]) for row in table if row["label"] == "fb"} == {
        ("+", 3, 2.75), ("-", -1.5, -0.4688)}
    assert {(row["polarity"], row["grid"], row["bisected"]) for row in table if row["label"] == "fault"} == {
        ("+", 5, 4.25), ("-", -2, -1.625)}
    assert all(row["grid"] is None and row["bisected"] is None for row in table if row["label"] == "rc")


def test_study_runs_on_merged_copies_and_keeps_the_extracted_ones(tmp_path, monkeypatch):
    seen = set()
    run_all, _ = fake_runs({})

    def recording(points, workers=None, progress=None, own_init=True):
        seen.update(point["netlist"] for point in points)
        return run_all(points, workers, progress, own_init)

    monkeypatch.setattr(tlu_study, "run_all", recording)
    monkeypatch.setattr(tlu_study, "header", lambda corner: "")
    designs = designs_in(tmp_path, ["rc"])
    text = designs["rc"][1].read_text().replace("R1 VDD VSS 1e9", "X1 rc VDD VSS rppd l=76u w=0.5u\nX2 rc VDD VSS rppd l=76u w=0.5u")
    designs["rc"][1].write_text(text)
    tlu_study.study(designs, {"typ": CORNERS["typ_1p20V_25C"]}, ohms=(5,), runs=tmp_path / "runs")
    copies = tmp_path / "runs" / "netlists"
    assert seen == {str((copies / "rc_merged.spice").resolve())}
    assert (copies / "rc.spice").read_text() == text
    assert instances((copies / "rc_merged.spice").read_text()) == ["X1 rc VDD VSS rppd l=76u w=0.5u m=2"]


def test_study_stops_the_bisection_of_a_row_at_a_refused_probe(tmp_path, monkeypatch):
    # the first probe below +3 V is 2.5 V, refused; the row keeps its grid runs and shows the refusal
    run_all, _ = fake_runs({"fb": (2.7, -1.5)}, refused_levels=(2.5,))
    monkeypatch.setattr(tlu_study, "run_all", run_all)
    monkeypatch.setattr(tlu_study, "header", lambda corner: "")
    results, brackets = tlu_study.study(designs_in(tmp_path, ["fb"]), {"typ": CORNERS["typ_1p20V_25C"]}, ohms=(5,),
                                  runs=tmp_path / "runs")
    assert ("fb", "typ", 5, 1) not in brackets and ("fb", "typ", 5, -1) in brackets
    assert len(results) == 2 * len(tlu_bench.GRID_V) + 1 + tlu_study.BISECTIONS
    positive = tlu_report.find_row(tlu_report.rows(results, brackets), "fb", "typ", 5, "+")
    assert positive["refused"] == 1 and tlu_report.row_text(positive, "grid") == "1 run refused"


def test_study_refuses_a_netlist_without_its_cell_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(tlu_study, "run_all", fake_runs({})[0])
    designs = designs_in(tmp_path, ["rc"])
    designs["fb"] = ("fb", designs["rc"][1])
    with pytest.raises(tech.EvracError, match="^netlist: .* has no top cell fb"):
        tlu_study.study(designs, CORNERS, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# report on fake results


TYPICAL = "typ_1p20V_25C"
RUN = {"date": "2026-01-01", "commit": "abc1234", "typical": TYPICAL, "plot": f"+3 V through 5 ohm at {TYPICAL}",
       "plot_ma": 25.5, "plot_na": 1.34}


def study_of(tmp_path, monkeypatch, thresholds, refused_levels=(), labels=None):
    run_all, _ = fake_runs(thresholds, refused_levels, per_ohm=0.1)
    monkeypatch.setattr(tlu_study, "run_all", run_all)
    monkeypatch.setattr(tlu_study, "header", lambda corner: "")
    designs = designs_in(tmp_path, [label for label in labels or tlu_study.CLAMPS])
    designs[tlu_study.FAULT_LABEL] = designs_in(tmp_path, ["ev_clamp_rc_dh"])["ev_clamp_rc_dh"]
    designs[tlu_study.MACROMODEL_LABEL] = designs_in(tmp_path, ["ev_clamp_ggn_dh_esd"])["ev_clamp_ggn_dh_esd"]
    designs[tlu_study.SCR_LABEL] = designs_in(tmp_path, ["ev_scr_qn_dh_esd"])["ev_scr_qn_dh_esd"]
    designs[tlu_study.SCR_BARE_LABEL] = designs_in(tmp_path, ["ev_scr_qn_dh_esd_bare"])["ev_scr_qn_dh_esd_bare"]
    results, brackets = tlu_study.study(designs, CORNERS, runs=tmp_path / "runs")
    return tlu_report.rows(results, brackets), results


SHARES = [("plain SCR", "7.42 V at 0.1 mA", "0.977 V at 34.3 mA", "223 mA at Vh, holds at 188 mA", "103 mA at Vh, holds at 86.9 mA"),
          ("0.857, the model's own", "7.4 V at 0.1 mA", "1.019 V at 213.6 mA", "181 mA at Vh, holds at 180 mA", "61 mA at Vh, drops")]


VERDICT = "By its macromodel no drawable layout of ev_scr_qn_dh is both latch-free and clamps 1.3 A at or below 2 V."


def report_of(tmp_path, monkeypatch, thresholds, refused_levels=(), labels=None):
    table, results = study_of(tmp_path, monkeypatch, thresholds, refused_levels, labels)
    return tlu_report.report(table, results, RUN, "tlu_waves.png", SHARES, VERDICT), table


LATCHES = {"ev_clamp_fb_dh": (2.7, -0.4), tlu_study.FAULT_LABEL: (2.7, -0.1)}


def section(text, title):
    start = text.index(f"\n{title}\n{'-' * len(title)}\n")
    following = re.search(r"\n[^\n]+\n-{3,}\n", text[start + 1:])
    return text[start:start + 1 + following.start()] if following else text[start:]


def test_report_has_the_sections_in_order(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES)
    titles = ["ev_clamp_rc_dh", "ev_clamp_rc_dh_x2", "ev_clamp_fb_dh", "ev_clamp_ggn_dh", "ev_scr_qn_dh", "Beside the book",
              f"Planted fault {tlu_study.FAULT}", "Run"]
    places = [text.index(f"\n{title}\n{'-' * len(title)}\n") for title in titles]
    assert places == sorted(places)
    assert places[2] < text.index(".. image:: tlu_waves.png") < places[3]
    # 9 designs, 2 corners, 5 resistances and 22 levels, then 4 probes in each of the 40 latching rows
    assert "from 2140 ngspice runs and two more for the figure" in " ".join(text.split())


def test_report_of_the_grounded_gate_clamp_gives_both_models(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES)
    words = " ".join(section(text, "ev_clamp_ggn_dh").split())
    assert "and it has no latching path. Its rows read none up to 1 kV" in words
    assert "a holding voltage below 1.2 V. Its rows read none up to 1 kV" in words
    assert words.count("none up to 1 kV none up to 1 kV") == 40


def test_report_names_a_latch_of_the_macromodel(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, {**LATCHES, tlu_study.MACROMODEL_LABEL: (3, -3)})
    words = " ".join(section(text, "ev_clamp_ggn_dh").split())
    assert "20 of its 20 rows show a latch, so the model's NPN holds at the supply." in words
    assert "and it has no latching path. Its rows read none up to 1 kV" in words


def test_report_of_the_rc_clamps_says_they_read_no_latch(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES)
    for title, words_of in (("ev_clamp_rc_dh", "has no feedback path, so it has no latching path in the kit's models"),
                            ("ev_clamp_rc_dh_x2", "so its rows show whether the timer lets go after each discharge "
                                                  "(design review, findings 16 and 26)")):
        words = " ".join(section(text, title).split())
        assert words_of in words
        assert "Its rows read none up to 1 kV at every corner and resistance." in words
        assert words.count("none up to 1 kV none up to 1 kV") == 20
    words = " ".join(section(text, "ev_clamp_rc_dh_x2").split())
    assert re.search(r"Its highest VDD at R = 5 ohm and typ_1p20V_25C is 11\.2 V, against 11\.2 V for ev_clamp_rc_dh\.", words)


def test_report_of_the_feedback_clamp_gives_its_levels_and_the_book(tmp_path, monkeypatch):
    text, table = report_of(tmp_path, monkeypatch, LATCHES)
    words = " ".join(section(text, "ev_clamp_fb_dh").split())
    assert "section 8.1.1.3" in words and "section 8.1.2" in words
    assert "Table 8.1 of the book" in " ".join(section(text, "Beside the book").split())
    at_bench = [tlu_report.find_row(table, "ev_clamp_fb_dh", TYPICAL, 5, polarity)["bisected"] for polarity in "+-"]
    assert f"At R = 5 ohm and {TYPICAL} its bisected levels are {at_bench[0]:+.4g} V and {at_bench[1]:+.4g} V." in words
    positive = sorted(row["bisected"] for row in table if row["label"] == "ev_clamp_fb_dh" and row["polarity"] == "+")
    assert f"Over every positive row they run from {positive[0]:+.4g} V to {positive[-1]:+.4g} V." in words
    assert "A latched run draws a mean of 25 mA at typ_1p20V_25C and 25 mA at slow_1p08V_125C from 45 to 50 us." in words
    assert re.search(r"NMOS \+ PMOS feedback +book, Table 8\.1 +\+12 V +-4 V", text)
    assert re.search(r"RC-based detection +book, Table 8\.1 +> \+1 kV +> -1 kV", text)
    assert re.search(rf"ev_clamp_fb_dh +this bench, 5 ohm, {TYPICAL} +\{at_bench[0]:+.4g} V +{at_bench[1]:+.4g} V", text)
    assert re.search(rf"ev_clamp_rc_dh_x2 +this bench, 5 ohm, {TYPICAL} +none up to 1 kV +none up to 1 kV", text)
    assert "From 45 to 50 us the feedback clamp draws a mean of 25.5 mA and ev_clamp_rc_dh 1.34 nA." in words


def test_report_names_a_latch_in_a_clamp_without_feedback(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, {**LATCHES, "ev_clamp_rc_dh": (200, -500)})
    words = " ".join(section(text, "ev_clamp_rc_dh").split())
    assert "20 of its 20 rows show a latch, so its netlist must be checked for a feedback path." in words
    assert "Its rows read none" not in words
    assert "Its rows read none up to 1 kV" in " ".join(section(text, "ev_clamp_rc_dh_x2").split())


def test_report_names_a_latch_that_the_x2_timer_did_not_release(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, {**LATCHES, "ev_clamp_rc_dh_x2": (200, -500)})
    words = " ".join(section(text, "ev_clamp_rc_dh_x2").split())
    assert "20 of its 20 rows show a latch, so its timer did not release it." in words
    assert "Its rows read none" not in words


def test_report_shows_refused_rows(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES, refused_levels=(1000, -1000))
    words = " ".join(text.split())
    assert "20 of its 20 rows hold refused runs." in words
    # every row of the nine tables, and the three clamps' rows of the book's table
    assert words.count("1 run refused 1 run refused") == 180 + 3
    assert "No positive row latched without a refused run." in words
    assert "180 runs were refused" in words and "No run was refused" not in words
    assert "180 were not off before the switch." in words


@pytest.mark.parametrize("order", [1, -1])
def test_runs_read_over_whole_periods_are_counted_by_resistance_in_either_order(order):
    results = [{"ohms": 0, "periods": 53}, {"ohms": 0, "periods": 0}, {"ohms": 0}, {"ohms": 5, "periods": 21},
               {"ohms": 30, "periods": 0}][::order]
    assert tlu_report.ringing_text(results) == (
        "The current of 1 of the 3 runs at R = 0 and of 1 of the 2 runs at the other resistances crossed its own mean "
        "upward over at least half the window and was read over whole periods.")


def test_report_tells_the_reading_and_the_runs_read_over_whole_periods(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, LATCHES)
    words = " ".join(text.split())
    assert "as its mean over the last 5 us of the run, from 45 to 50 us" in words
    assert "differ in their means by more than 1 mA, a tenth of the latch margin, is refused" in words
    assert "49 to 50 us" not in words
    # 9 designs, 2 corners and 22 levels at R = 0, and 4 probes in each of the 8 latching rows there
    assert "The current of 428 of the 428 runs at R = 0 and of 0 of the 1712 runs at the other resistances" in words


@pytest.mark.parametrize("order", [1, -1])
def test_one_row_is_told_in_the_singular_in_either_order(order):
    rows = [{"label": "scr", "grid": 3, "refused": 1}, {"label": "scr", "grid": None, "refused": 0},
            {"label": "scr", "grid": None, "refused": 0}][::order]
    assert tlu_report.no_latch_text(rows, "scr", "so it holds") == (
        "1 of its 3 rows shows a latch, so it holds. 1 of its 3 rows holds refused runs.")
    rows[0 if order == 1 else -1]["refused"] = 0
    rows[1]["grid"], rows[1]["refused"] = 5, 2
    assert tlu_report.no_latch_text(rows, "scr", "so it holds") == (
        "2 of its 3 rows show a latch, so it holds. 1 of its 3 rows holds refused runs.")


def test_report_names_the_runs_made_again(tmp_path, monkeypatch):
    table, results = study_of(tmp_path, monkeypatch, LATCHES)
    assert "stopped with a time step" not in tlu_report.report(table, results, RUN, "tlu_waves.png", SHARES, VERDICT)
    for result, step in zip(results[::100], (2.5, 1.0, 2.5)):
        result["retry_step_ns"] = step
    words = " ".join(tlu_report.report(table, results, RUN, "tlu_waves.png", SHARES, VERDICT).split())
    assert "3 runs stopped with a time step too small at 5 ns and were made again at 2.5 and 1 ns." in words
    results[100]["retry_step_ns"] = None
    words = " ".join(tlu_report.report(table, results, RUN, "tlu_waves.png", SHARES, VERDICT).split())
    assert "2 runs stopped with a time step too small at 5 ns and were made again at 2.5 ns." in words


def test_report_without_the_x2_fails(tmp_path, monkeypatch):
    with pytest.raises(tech.EvracError, match="^results: "):
        report_of(tmp_path, monkeypatch, LATCHES, labels=["ev_clamp_rc_dh", "ev_clamp_fb_dh"])


@pytest.mark.parametrize("order", [1, -1])
def test_latched_current_by_corner_in_either_order(order):
    results = [{"label": "fb", "corner": corner, "latched": latched, "imean": imean, "ilate": 40e-3}
               for corner, latched, imean in [("typ", True, 25.5e-3), ("typ", True, 25.1e-3), ("typ", False, 1e-9),
                                              ("slow", True, 18.8e-3), ("slow", None, 30e-3)]][::order]
    text = tlu_report.latched_current_text(results, "fb")
    assert "25.1 to 25.5 mA at typ" in text and "18.8 mA at slow" in text
    assert tlu_report.latched_current_text(results, "other") == "No run latched."


def test_find_row_needs_exactly_one():
    row = {"label": "fb", "corner": "typ", "ohms": 5, "polarity": "+"}
    assert tlu_report.find_row([row], "fb", "typ", 5, "+") is row
    for table in ([], [row, dict(row)]):
        with pytest.raises(tech.EvracError, match="^results: [02] rows of fb"):
            tlu_report.find_row(table, "fb", "typ", 5, "+")


# the figure's pair through ngspice


def plot_designs(tmp_path, feedback, clean):
    found = {}
    for label, text in ((tlu_study.FEEDBACK_CLAMP, feedback), ("ev_clamp_rc_dh", clean)):
        netlist = tmp_path / f"{label}.spice"
        netlist.write_text(text.replace("stand_in", label))
        found[label] = (label, netlist)
    return found


def plot_table(grid=3, refused=0):
    return [{"label": tlu_study.FEEDBACK_CLAMP, "corner": "typ", "ohms": 5, "polarity": "+", "grid": grid, "refused": refused}]


def test_plot_pair_runs_both_clamps_at_the_feedback_clamps_level(tmp_path):
    designs = plot_designs(tmp_path, LATCHING, RESISTOR.format(ohms=1e8))
    latched, clean = tlu_study.plot_pair(plot_table(), designs, {"typ": CORNERS["typ_1p20V_25C"]}, "typ", tmp_path / "plot")
    assert (latched["label"], latched["level"], latched["latched"]) == (tlu_study.FEEDBACK_CLAMP, 3, True)
    assert (clean["label"], clean["level"], clean["latched"]) == ("ev_clamp_rc_dh", 3, False)
    assert all((Path(run["folder"]) / "waves.txt").is_file() for run in (latched, clean))
    merged = (tmp_path / "plot" / "netlists" / "ev_clamp_fb_dh_merged.spice").resolve()
    assert f".include {merged}\n" in (Path(latched["folder"]) / "tlu.sp").read_text()


def test_plot_pair_refuses_a_latched_rc_clamp(tmp_path):
    designs = plot_designs(tmp_path, LATCHING, LATCHING)
    with pytest.raises(tech.EvracError, match="^plot: ev_clamp_fb_dh latched, ev_clamp_rc_dh latched at \\+3 V"):
        tlu_study.plot_pair(plot_table(), designs, {"typ": CORNERS["typ_1p20V_25C"]}, "typ", tmp_path / "plot")


@pytest.mark.parametrize("table", [plot_table(grid=None), plot_table(refused=1), []])
def test_plot_pair_needs_a_latch_of_the_feedback_clamp(tmp_path, table):
    designs = plot_designs(tmp_path, LATCHING, RESISTOR.format(ohms=1e8))
    with pytest.raises(tech.EvracError, match="^ev_clamp_fb_dh: no latch at typ and 5 ohm"):
        tlu_study.plot_pair(table, designs, {"typ": CORNERS["typ_1p20V_25C"]}, "typ", tmp_path / "plot")
    assert not (tmp_path / "plot").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_refusals_are_told_by_cause_in_either_order(order):
    results = [{"label": "ggn", "ohms": 0, "refused": "settling: the halves' means differ by 3.3 mA, allowed: up to 1 mA"},
               {"label": "rc", "ohms": 10, "refused": "settling: the halves' means differ by 1.2 mA, allowed: up to 1 mA"},
               {"label": "fb", "ohms": 5, "refused": "inom: 2 uA, allowed: up to 1 uA in either sense"},
               {"label": "fb", "ohms": 5, "latched": True}][::order]
    assert tlu_report.refusal_text(results) == ("2 were still settling when the current was read, at R = 0 and 10 ohm, "
                                                "in the rows of ggn, rc. 1 was not off before the switch.")
    assert tlu_report.refusal_text(results[:1] if order == 1 else results[-1:]) == (
        "1 was still settling when the current was read, at R = 0 ohm, in the rows of ggn.")


def test_report_of_the_scr_gives_its_shares_against_the_supply(tmp_path, monkeypatch):
    text, _ = report_of(tmp_path, monkeypatch, {**LATCHES, tlu_study.SCR_LABEL: (20, -50)})
    words = " ".join(section(text, "ev_scr_qn_dh").split())
    assert "dummy-gate nmos, held off with its gate on VSS, so it has no latching path in them. Its rows read none" in words
    assert "20 of its 20 rows show a latch, so the model's SCR holds at the supply." in words
    assert "finding 12" in words
    assert re.search(r"0\.857, the model's own +7\.4 V at 0\.1 mA +1\.019 V at 213\.6 mA +181 mA at Vh, holds at 180 mA", text)
    assert "supply at 1.2 V" in text and "supply at 1.08 V" in text


def test_study_command_takes_no_arguments():
    with pytest.raises(tech.EvracError, match=r"^arguments: bench, allowed: none$"):
        tlu_main.main(["bench"])


@pytest.mark.parametrize("order", [1, -1])
def test_corner_text_counts_the_latched_rows_of_each_corner(order):
    rows = [{"label": "scr", "corner": corner, "grid": grid} for corner, grid in
            (("typ", None), ("typ", None), ("slow", 500.0), ("slow", None), ("slow", -200.0))][::order]
    words = tlu_report.corner_text(rows + [{"label": "other", "corner": "typ", "grid": 3.0}], "scr")
    assert "0 of its 2 rows at typ" in words and "2 of its 3 rows at slow" in words
