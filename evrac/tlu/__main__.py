import json
import sys

from evrac import record, spice, tech
from evrac.macromodel import common, scr, scr_map
from evrac.tlu.report import PLOT, REPORT, plot, report, rows
from evrac.tlu.study import (BENCH_OHMS, CLAMPS, FAULT_LABEL, GROUNDED_GATE, MACROMODEL_LABEL, ROOT, RUNS, SCR, SCR_BARE_LABEL,
                             SCR_LABEL,
                             copy_path, fault_netlist, plot_pair, state_text, study, with_macromodel)


def main(argv):
    if argv:
        raise tech.EvracError(f"arguments: {' '.join(argv)}, allowed: none")

    corners = spice.corners()
    typical = spice.typical(corners)
    designs = {cell: (cell, ROOT / "build" / "extracted" / f"{cell}.spice") for cell in CLAMPS}
    for cell, netlist in designs.values():
        spice.read_netlist(netlist)
    designs[FAULT_LABEL] = ("ev_clamp_rc_dh", fault_netlist())
    designs[MACROMODEL_LABEL] = with_macromodel(designs[GROUNDED_GATE][1], RUNS / "macromodel")
    designs[SCR_LABEL] = with_macromodel(designs[SCR][1], RUNS / "macromodel", cell=SCR, model=scr.MODEL,
                                         model_cell=scr.scr_hold.INSERTED, combined=f"{SCR}_esd")
    bare = common.write_variant(RUNS / "bare_model", {"scr_series": 0}, scr.MODEL, scr.scr_hold.INSERTED)
    designs[SCR_BARE_LABEL] = with_macromodel(designs[SCR][1], RUNS / "macromodel", cell=SCR, model=bare,
                                              model_cell=scr.scr_hold.INSERTED, combined=f"{SCR}_esd_bare")

    # the run is named by the tree it started from
    run = record.run(typical=typical)

    def progress(count, total, result):
        print(f"[{count}/{total}] {result['label']} {result['corner']} {result['ohms']:g} ohm "
              f"{result['level']:+.4g} V: {state_text(result)}", file=sys.stderr, flush=True)

    results, brackets = study(designs, corners, progress=progress)
    table = rows(results, brackets)

    # the plot runs on the study's own copies, never on a netlist extracted since
    copies = {label: (cell, copy_path(RUNS / "netlists", label)) for label, (cell, _) in designs.items()}
    latched, clean = plot_pair(table, copies, corners, typical)
    plot(latched, clean, ROOT / "doc" / PLOT)

    run.update({"plot": f"{latched['level']:+g} V through {BENCH_OHMS} ohm at {typical}",
                "plot_ma": latched["imean"] * 1e3, "plot_na": clean["imean"] * 1e9})
    verdict = scr_map.verdict_text(scr_map.study(RUNS / "scr_map"))
    REPORT.write_text(report(table, results, run, PLOT, scr.share_table(RUNS / "scr_hold"), verdict))
    (RUNS / "results.json").write_text(json.dumps(results, indent=1))
    print(f"wrote {REPORT.relative_to(ROOT)} and doc/{PLOT} from {len(results)} runs")
    return 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
