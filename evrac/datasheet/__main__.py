import sys
from pathlib import Path

from evrac import lef, record, spice, tech
from evrac.cells import ev_clamp_ggn_dh
from evrac.characterise import library_cells
from evrac.datasheet import leakage, pad, release, sizing, window
from evrac.datasheet.attempts import drawn_attempt, run_attempts
from evrac.datasheet.figures import (CLAMPS, GROUNDED, GROUNDED_ROWS, PAD, PAD_FIGURES, PAD_LEF, ROOT, ROWS, RUNS, SCR,
                                     SCR_BENCHES, SCRATCH, Refusal, cell_figure, figure, hand_tau, limit_rows, netlist_source, run_folder,
                                     schematic_devices, x2_target)
from evrac.datasheet.passive import DECAP, PASSIVE
from evrac.datasheet.report import DOC, LEF, PLOT_SPANS, PLOTS, WINDOW_PLOT, report
from evrac.datasheet.waves import PLOT_WINDOW_S, agree, on_state, plot, unpowered, waveforms
from evrac.handcheck.trigger import check_tau
from evrac.macromodel import scr_map


KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def arguments(argv):
    options = {"--runs": RUNS, "--doc": DOC}
    words = list(argv)
    while words:
        key = words.pop(0)
        if key not in options or not words:
            raise tech.EvracError(f"argument: '{key}', allowed: --runs FOLDER (default {RUNS}), --doc FOLDER (default {DOC})")
        options[key] = Path(words.pop(0))
    return options["--runs"], options["--doc"]


def main(argv=()):
    runs, doc = arguments(argv)
    settings = spice.corners()
    corners = list(settings)
    typical = spice.typical(settings)
    data = {"runs": runs, "corners": corners, "settings": settings, "written": record.run()}

    # bench figures
    values = {cell: {(bench, suffix): {corner: cell_figure(bench, cell, suffix, corner, runs) for corner in corners}
                     for bench, suffix, _, _ in ROWS} for cell in CLAMPS}
    data["values"] = values
    data["pad"] = {key: {corner: figure(key[0], name, corner, runs) for corner in corners} for key, name in PAD_FIGURES.items()}
    data["pad"].update(pad.all_figures(corners, runs))
    data["run"] = record.signoff_run(runs)
    data["sources"] = {cell: {corner: netlist_source(run_folder("pulse", corner, runs), cell) for corner in corners}
                       for cell in CLAMPS}
    data["limits"] = limit_rows(CLAMPS + (GROUNDED, SCR) + PASSIVE)
    data["untriggered"] = {cell: {(bench, suffix): {corner: cell_figure(bench, cell, suffix, corner, runs) for corner in corners}
                                  for bench, suffix, _, _ in GROUNDED_ROWS
                                  if (cell == SCR and bench in SCR_BENCHES) or (cell == GROUNDED and bench != "scr_hold")}
                           for cell in (GROUNDED, SCR)}
    cells = library_cells()
    sizes = {cell: lef.macro_size(LEF, cell) for cell in cells}
    data["grounded_size"], data["scr_size"] = sizes[GROUNDED], sizes[SCR]
    data["scr_devices"] = schematic_devices(ROOT / "cells" / f"{SCR}.spice", SCR)
    scr_found = scr_map.study(SCRATCH / "scr_map")
    data["scr_verdict"] = scr_map.verdict_text(scr_found)
    data["scr_model"] = {"table": scr_map.drawn_table(scr_found), "side_by_side": scr_map.side_by_side_words(scr_found)}
    data["grounded_salblock"] = ev_clamp_ggn_dh.ballast()["salblock_length"]
    data["grounded_devices"] = schematic_devices(ROOT / "cells" / f"{GROUNDED}.spice", GROUNDED)
    data["target_ma"] = x2_target()

    # sizes and devices
    data["sizes"] = {cell: sizes[cell] for cell in CLAMPS}
    data["pad_size"] = lef.macro_size(tech.kit_file(PAD_LEF), PAD)
    data["devices"] = {cell: schematic_devices(ROOT / "cells" / f"{cell}.spice", cell) for cell in CLAMPS}
    data["hand"] = check_tau(hand_tau())

    # the tap, the guard and the decap beside the kit's decap
    data["passive_sizes"] = {cell: sizes[cell] for cell in PASSIVE}
    data["passive_devices"] = {cell: schematic_devices(ROOT / "cells" / f"{cell}.spice", cell, empty=cell != DECAP)
                               for cell in PASSIVE}
    data["kit_decap_size"] = lef.macro_size(tech.kit_file(KIT_LEF), leakage.KIT_DECAP)
    data["passive"] = {(cell, "leak", corner): figure("leak", f"{cell}_na", corner, runs)
                       for cell in (*PASSIVE, leakage.KIT_DECAP) for corner in corners}
    data["passive"].update({(cell, "cap", corner): figure("cap", f"{cell}_ff", corner, runs)
                            for cell in (DECAP, leakage.KIT_DECAP) for corner in corners})

    # the leakage-worst corner, with the kit's pad clamp and decap in the same run
    data["worst"] = leakage.worst(cells, SCRATCH / "leakage")
    leakage.matches(data["worst"], cells)
    data["all_sizes"] = {**sizes, leakage.KIT_DECAP: data["kit_decap_size"], PAD: data["pad_size"]}

    # on-state at the pulse's peak
    states, waves, edges = {cell: {} for cell in CLAMPS}, {}, {}
    for corner in corners:
        waves[corner], edges[corner] = waveforms(corner, SCRATCH / "pulse" / corner, runs)
        for cell in CLAMPS:
            ion = values[cell]["pulse", "ion_ma"][corner]
            if isinstance(ion, Refusal):
                states[cell][corner] = ion
                continue
            state = on_state(waves[corner][cell], edges[corner])
            states[cell][corner] = agree(state, figure("pulse", f"{cell}_ion_a", corner, runs), cell, corner)
    data["states"] = states

    # detection window
    data["window"] = window.study(corners, SCRATCH / "window", runs)
    data["least"] = {cell: window.ion_row(cell) for cell in CLAMPS}
    found = {cell: window.window(data["window"], cell, data["least"][cell]) for cell in CLAMPS}
    deck = run_folder("window", typical, runs) / "run.sp"
    data["rises"] = window.bench_rises(deck.read_text(), CLAMPS, deck)
    data["windows"] = window.agreed(found, data["rises"])
    window.matches(data["window"], data["rises"], {cell: values[cell]["window", "window_ion_ma"] for cell in CLAMPS})

    # ESD sizing under current pulses
    data["sizing"] = sizing.study(corners, runs, SCRATCH / "sizing")

    # the x2's release at every crossing
    data["release"] = release.study(SCRATCH / "release", runs)

    # unpowered study and the x2 attempts
    data["study"] = {corner: unpowered(corner, SCRATCH / "unpowered" / corner, runs) for corner in corners}
    data["attempts"], data["dates"] = run_attempts(corners)
    data["drawn"] = drawn_attempt(data["attempts"])
    data["version"] = record.signoff_version()

    text = report(data)
    doc.mkdir(parents=True, exist_ok=True)
    for cell, name in PLOTS.items():
        setting = settings[typical]
        words = f"{setting['process']}, {setting['temp']} C, {data['sources'][cell][typical]} netlist"
        plot(waves[typical][cell], edges[typical], cell, words, doc / name, PLOT_SPANS.get(cell, PLOT_WINDOW_S))
    window.plot(data["window"], CLAMPS, data["least"], doc / WINDOW_PLOT, f"{data['sources'][CLAMPS[0]][typical]} netlists")
    sizing.plot(data["sizing"], typical, doc / sizing.PLOT)
    target = doc / "datasheet.rst"
    target.write_text(text)
    print(f"wrote {target}")


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
