import tomllib

import pytest

from evrac.datasheet import attempts as datasheet_attempts
from evrac.datasheet import figures as datasheet_figures
from evrac.datasheet.figures import Refusal
from evrac.tech import EvracError
from datasheet_cases import SLOW, TYP, attempt, write_run


# x2 attempts


def stand_in(folder, number, first, body="XR1 VDD rc VSS rppd w=0.5u l=304u\n"):
    path = folder / f"ev_clamp_rc_dh_x2_attempt{number}.spice"
    path.write_text(f"{first}\n.subckt ev_clamp_rc_dh_x2 VDD VSS\n{body}.ends ev_clamp_rc_dh_x2\n")
    return path


def test_attempts_in_number_order(tmp_path):
    stand_in(tmp_path, 10, "* x2 attempt 10: ten")
    stand_in(tmp_path, 2, "* x2 attempt 2: inverter pmos four times, nmos twice as long")
    found = datasheet_attempts.attempt_list(tmp_path)
    assert [(attempt["number"], attempt["change"]) for attempt in found] == [
        (2, "inverter pmos four times, nmos twice as long"), (10, "ten")]


@pytest.mark.parametrize("first", ["* x2 attempt 3: wrong number", "* the x2's second try", "* x2 attempt 2:"])
def test_attempt_without_its_line_fails(tmp_path, first):
    stand_in(tmp_path, 2, first)
    with pytest.raises(EvracError, match="^attempts: .* does not begin with"):
        datasheet_attempts.attempt_list(tmp_path)


def test_no_attempts_fail(tmp_path):
    with pytest.raises(EvracError, match="^attempts: .* holds no"):
        datasheet_attempts.attempt_list(tmp_path)


def test_drawn_attempt_ignores_comments(tmp_path):
    stand_in(tmp_path, 1, "* x2 attempt 1: short", "XR1 VDD rc VSS rppd w=0.5u l=304u\n")
    stand_in(tmp_path, 2, "* x2 attempt 2: long", "XR1 VDD rc VSS rppd w=0.5u l=608u\n")
    schematic = tmp_path / "drawn.spice"
    schematic.write_text("* ev_clamp_rc_dh_x2: drawn\n.subckt ev_clamp_rc_dh_x2 VDD VSS\nXR1  VDD rc VSS rppd w=0.5u l=608u\n\n"
                         ".ends ev_clamp_rc_dh_x2\n")
    assert datasheet_attempts.drawn_attempt(datasheet_attempts.attempt_list(tmp_path), schematic) == 2


def test_drawn_attempt_missing_fails(tmp_path):
    stand_in(tmp_path, 1, "* x2 attempt 1: short")
    schematic = tmp_path / "drawn.spice"
    schematic.write_text(".subckt ev_clamp_rc_dh_x2 VDD VSS\nXR1 VDD rc VSS rppd w=0.5u l=100u\n.ends ev_clamp_rc_dh_x2\n")
    with pytest.raises(EvracError, match="^attempts: 0 stand-ins match"):
        datasheet_attempts.drawn_attempt(datasheet_attempts.attempt_list(tmp_path), schematic)


BASE = """include = "signoff/evrac.limits.toml"
name = "evrac"

[library]
cells = ["ev_tap_dh", "ev_clamp_rc_dh", "ev_clamp_rc_dh_x2"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[fault]]
name = "rc_node_cut_lvs"
patch = "tests/faults/rc_node_cut.patch"
fails = "lvs:ev_clamp_rc_dh"

[spice]
init = ["set num_threads=1"]

[[fault]]
name = "guard_ring_gap"
command = "make spacing"
says = "is open"
"""


def test_attempt_config(tmp_path):
    base, cells = tmp_path / "evrac.toml", tmp_path / "cells"
    base.write_text(BASE)
    cells.mkdir()
    for cell in ("ev_tap_dh", "ev_clamp_rc_dh", "ev_clamp_rc_dh_x2"):
        (cells / f"{cell}.spice").write_text(f"* {cell} as drawn\n")
    attempt = stand_in(tmp_path, 4, "* x2 attempt 4: bootstrap")
    config = datasheet_attempts.attempt_config(4, attempt, tmp_path / "attempts" / "4", base, cells)

    table = tomllib.loads(config.read_text())
    assert table["name"] == "evrac_x2_attempt4"
    assert table["include"] == "signoff/evrac.limits.toml"
    assert "fault" not in table
    assert table["spice"]["init"] == ["set num_threads=1"]
    assert [bench["name"] for bench in table["bench"]] == ["pulse"]
    folder = (datasheet_figures.ROOT / table["library"]["schematic"].replace("/{cell}.spice", "")).resolve()
    assert folder == (tmp_path / "attempts" / "4" / "cells").resolve()
    assert (folder / "ev_clamp_rc_dh_x2.spice").read_text() == attempt.read_text()
    assert (folder / "ev_clamp_rc_dh.spice").read_text() == "* ev_clamp_rc_dh as drawn\n"


def test_attempt_config_of_the_project(tmp_path):
    attempt = stand_in(tmp_path, 6, "* x2 attempt 6: as drawn")
    config = datasheet_attempts.attempt_config(6, attempt, tmp_path / "6")
    table = tomllib.loads(config.read_text())
    assert table["include"] == "signoff/evrac.limits.toml" and "fault" not in table
    assert table["library"]["cells"] == tomllib.loads(datasheet_figures.CONFIG.read_text())["library"]["cells"]


def test_attempt_config_without_the_include_fails(tmp_path):
    base, cells = tmp_path / "evrac.toml", tmp_path / "cells"
    base.write_text(BASE.replace('include = "signoff/evrac.limits.toml"\n', ""))
    cells.mkdir()
    for cell in ("ev_tap_dh", "ev_clamp_rc_dh"):
        (cells / f"{cell}.spice").write_text("*\n")
    with pytest.raises(EvracError, match="^config: .* allowed: .*signoff/evrac.limits.toml"):
        datasheet_attempts.attempt_config(1, stand_in(tmp_path, 1, "* x2 attempt 1: a"), tmp_path / "1", base, cells)


def test_attempt_config_with_a_missing_schematic_fails(tmp_path):
    base, cells = tmp_path / "evrac.toml", tmp_path / "cells"
    base.write_text(BASE)
    cells.mkdir()
    with pytest.raises(EvracError, match="^schematic: .*ev_tap_dh.spice is missing"):
        datasheet_attempts.attempt_config(1, stand_in(tmp_path, 1, "* x2 attempt 1: a"), tmp_path / "1", base, cells)


RUN = "ev_clamp_rc_dh_x2_on_ns = 480\nev_clamp_rc_dh_x2_run_crossings = 2\nev_clamp_rc_dh_x2_end_ua = 0.005\n"


def attempt_runs(root, ion, passes, release=RUN + "ev_clamp_rc_dh_x2_release_v = 1.2\n"):
    """Fake pulse and edge runs of the x2: ion and crossings by (bench, corner), and the pulse's release."""
    runs = {}
    for bench in ("pulse", "edge"):
        runs[bench] = root / bench
        for corner in (TYP, SLOW):
            value = ion[bench, corner]
            text = (f"ev_clamp_rc_dh_x2_ion_ma = {value}\n" if value is not None else
                    "ev_clamp_rc_dh_x2_before_a=  2.0e-06 at=  1.9e-05\nev_clamp_rc_dh_x2 draws over 1 uA before the edge: no figure\n")
            post = "" if value is None else f"ev_clamp_rc_dh_x2_crossings = {passes[bench, corner]}\n"
            if bench == "pulse" and value is not None:
                post += release
            write_run(runs[bench], bench, corner, text, post=post)
    return runs


@pytest.mark.parametrize("order", [(2, 4), (4, 2)])
def test_attempt_figures_keep_the_most_passes(tmp_path, order):
    ion = {("pulse", TYP): 18.44, ("pulse", SLOW): 21.72, ("edge", TYP): 18.59, ("edge", SLOW): 21.85}
    passes = {("pulse", TYP): order[0], ("pulse", SLOW): 2, ("edge", TYP): order[1], ("edge", SLOW): 2}
    found = datasheet_attempts.attempt_figures(attempt_runs(tmp_path, ion, passes), [TYP, SLOW])
    assert found["ion"] == ion
    assert found["crossings"] == 4
    assert datasheet_attempts.least_ion(found) == 18.44


def test_attempt_figures_with_a_refusal(tmp_path):
    ion = {("pulse", TYP): 18.44, ("pulse", SLOW): None, ("edge", TYP): 18.59, ("edge", SLOW): 21.85}
    found = datasheet_attempts.attempt_figures(attempt_runs(tmp_path, ion, dict.fromkeys(ion, 2)), [TYP, SLOW])
    assert isinstance(found["ion"]["pulse", SLOW], Refusal)
    assert isinstance(found["crossings"], Refusal)
    assert datasheet_attempts.least_ion(found) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_best_attempt_has_the_highest_least_ion(reverse):
    # attempt 5 has the higher mean, attempt 6 the higher least
    attempts = [attempt(5, 17.67, 25.0, 17.83, 25.0), attempt(6, 18.44, 21.72, 18.59, 21.85)]
    assert datasheet_attempts.best_attempt(attempts[::-1] if reverse else attempts) == 6


@pytest.mark.parametrize("reverse", [False, True])
def test_best_attempt_least_is_over_both_edges_and_corners(reverse):
    attempts = [attempt(1, 19.0, 21.0, 17.0, 21.0), attempt(2, 18.0, 21.0, 18.5, 21.0)]
    assert datasheet_attempts.best_attempt(attempts[::-1] if reverse else attempts) == 2


def test_best_attempt_skips_a_refused_one():
    refused = Refusal("ev_clamp_rc_dh_x2", "edge", SLOW, "refused")
    assert datasheet_attempts.best_attempt([attempt(1, 30.0, 30.0, 30.0, refused), attempt(2, 16.0, 19.0, 16.5, 19.5)]) == 2


def test_best_attempt_tie_goes_to_the_lower_number():
    assert datasheet_attempts.best_attempt([attempt(3, 18.0, 20.0, 18.5, 20.5), attempt(2, 18.0, 21.0, 18.2, 21.0)]) == 2


def test_best_attempt_of_none_fails():
    refused = Refusal("ev_clamp_rc_dh_x2", "edge", SLOW, "refused")
    with pytest.raises(EvracError, match="^attempts: none printed ion"):
        datasheet_attempts.best_attempt([attempt(1, 30.0, 30.0, 30.0, refused)])


def test_attempt_without_a_release_reads_no_release(tmp_path):
    ion = {("pulse", TYP): 30.2, ("pulse", SLOW): 28.6, ("edge", TYP): 30.2, ("edge", SLOW): 28.6}
    words = "ev_clamp_rc_dh_x2: no release, its current never falls through 5 mA or is still above it at the end of the run\n"
    found = datasheet_attempts.attempt_figures(attempt_runs(tmp_path, ion, dict.fromkeys(ion, 1), release=RUN + words),
                                               [TYP, SLOW])
    assert found["values"]["pulse", "release_v", TYP] == datasheet_figures.NO_RELEASE
    assert found["values"]["pulse", "release_v", SLOW] == datasheet_figures.NO_RELEASE


def test_attempt_with_a_garbled_release_fails(tmp_path):
    ion = {("pulse", TYP): 30.2, ("pulse", SLOW): 28.6, ("edge", TYP): 30.2, ("edge", SLOW): 28.6}
    with pytest.raises(EvracError, match="printed ev_clamp_rc_dh_x2_release_v as 'high'"):
        datasheet_attempts.attempt_figures(attempt_runs(tmp_path, ion, dict.fromkeys(ion, 1),
                                                        release=RUN + "ev_clamp_rc_dh_x2_release_v = high\n"), [TYP, SLOW])


def test_attempt_figures_read_the_whole_pulse_run(tmp_path):
    ion = {("pulse", TYP): 30.2, ("pulse", SLOW): 28.6, ("edge", TYP): 30.2, ("edge", SLOW): 28.6}
    found = datasheet_attempts.attempt_figures(attempt_runs(tmp_path, ion, dict.fromkeys(ion, 1)), [TYP, SLOW])
    assert found["values"]["pulse", "run_crossings", SLOW] == 2 and found["values"]["pulse", "end_ua", TYP] == 0.005


FAST = "fast_1p32V_m40C"
HOT = {("tlu_hot", "latched"): [("tlu_rc_x2_hot", None, 0, [FAST])],
       ("tlu", "latched"): [("tlu_rc_x2", None, 0, None)], ("leak", "na"): [("leak_rc_x2_typ", None, 10, [TYP])]}


@pytest.mark.parametrize("bench, suffix, read", [("tlu_hot", "latched", [FAST]), ("tlu", "latched", [TYP, SLOW, FAST]),
                                                 ("leak", "na", [TYP, SLOW, FAST]), ("pulse", "ion_ma", [TYP, SLOW, FAST])])
def test_only_a_bench_run_at_its_rows_corners_is_read_there_alone(bench, suffix, read):
    # the leak bench runs at every corner though each of its rows names one
    assert datasheet_attempts.read_corners(bench, suffix, [TYP, SLOW, FAST], HOT) == read


def test_tlu_hot_with_a_row_at_every_corner_is_read_at_every_corner():
    rows = {("tlu_hot", "latched"): [("tlu_rc_x2_hot", None, 0, [FAST]), ("tlu_any", None, 0, None)]}
    assert datasheet_attempts.read_corners("tlu_hot", "latched", [TYP, FAST], rows) == [TYP, FAST]


# rows that an attempt meets

ROWS = {("pulse", "ion_ma"): [("pulse_rc_x2", 20, None, None)],
        ("leak", "na"): [("leak_rc_x2_typ", None, 10, [TYP]), ("leak_rc_x2_slow", None, 100, [SLOW])]}


def values_of(ion_typ=30.0, leak_typ=5.0, leak_slow=40.0):
    return {("pulse", "ion_ma", TYP): ion_typ, ("pulse", "ion_ma", SLOW): 28.0,
            ("leak", "na", TYP): leak_typ, ("leak", "na", SLOW): leak_slow}


@pytest.mark.parametrize("ion, missed", [(20.0, []), (19.99, ["pulse_rc_x2"])])
def test_misses_a_min_just_past_it(ion, missed):
    assert datasheet_figures.misses(values_of(ion_typ=ion), ROWS, [TYP, SLOW]) == missed


@pytest.mark.parametrize("leak_typ, leak_slow, missed", [(10.0, 100.0, []), (10.01, 40.0, ["leak_rc_x2_typ"]),
                                                         (40.0, 5.0, ["leak_rc_x2_typ"]), (5.0, 100.01, ["leak_rc_x2_slow"])])
def test_misses_a_max_at_its_own_corner_only(leak_typ, leak_slow, missed):
    assert datasheet_figures.misses(values_of(leak_typ=leak_typ, leak_slow=leak_slow), ROWS, [TYP, SLOW]) == missed


def test_a_withheld_or_missing_figure_misses():
    values = values_of()
    values["pulse", "ion_ma", SLOW] = Refusal("ev_clamp_rc_dh_x2", "pulse", SLOW, "refused")
    del values["leak", "na", TYP]
    assert datasheet_figures.misses(values, ROWS, [TYP, SLOW]) == ["leak_rc_x2_typ", "pulse_rc_x2"]


def test_bounds_of_the_x2_leave_out_stretch_rows(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "pulse_rc_x2"\nfigure = "pulse.ev_clamp_rc_dh_x2_ion_ma"\nmin = 20\n'
                      '[[spec]]\nname = "pulse_rc"\nfigure = "pulse.ev_clamp_rc_dh_ion_ma"\nmin = 10\n')
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "release_rc_x2"\nfigure = "pulse.ev_clamp_rc_dh_x2_release_v"\nstretch = true\n'
                       '[[spec]]\nname = "leak_rc_x2_typ"\nfigure = "leak.ev_clamp_rc_dh_x2_na"\nmax = 10\n'
                       'corners = ["typ_1p20V_25C"]\n')
    assert datasheet_figures.bounds("ev_clamp_rc_dh_x2", locked, project) == {
        ("pulse", "ion_ma"): [("pulse_rc_x2", 20, None, None)], ("leak", "na"): [("leak_rc_x2_typ", None, 10, [TYP])]}


def test_bounds_of_a_garbled_row_fail(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "pulse_rc_x2"\nmin = 20\n')
    with pytest.raises(EvracError, match="^limits: .* cannot be read"):
        datasheet_figures.bounds("ev_clamp_rc_dh_x2", locked, locked)


@pytest.mark.parametrize("release, missed", [((1.2, 1.08), []), (("no release", 1.08), ["never lets go at typ"]),
                                             ((1.2, "no release"), ["never lets go at slow"])])
def test_an_attempt_that_never_lets_go_is_named_by_corner(release, missed):
    values = {("pulse", "release_v", TYP): release[0], ("pulse", "release_v", SLOW): release[1]}
    assert datasheet_attempts.held_on(values, [TYP, SLOW]) == missed
