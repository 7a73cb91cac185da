import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from matplotlib.figure import Figure

from evrac import lef, rst, spice, tech
from evrac.datasheet.figures import PAD, PAD_LEF, ROOT, RUNS, SCRATCH, run_folder
from evrac.datasheet.pad import NETLIST as PAD_NETLIST
from evrac.datasheet.pad import without_gate_antenna
from evrac.macromodel import scr, scr_gds
from evrac.macromodel.scr_map import CEILING_V
from evrac.tlu.netlist import instance

# 100 ns current pulses of a transmission-line pulse tester; 1.3 A is the peak of a 2 kV human-body event
LEVELS_A = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.3)
TARGET_A = LEVELS_A[-1]

# the kit's MOS models hold no drain breakdown or snapback, so their cells are not read past this
MODEL_LIMIT_V = 5.0

# the current through the probe against the forced current
FORCED_FRACTION = 0.01

# a snapback is a fall of more than this from one level to a higher one
SNAPBACK_V = 0.1

MOS_CELLS = ("ev_clamp_rc_dh", "ev_clamp_rc_dh_x2", "ev_clamp_fb_dh")
GGN, SCR = "ev_clamp_ggn_dh", "ev_scr_qn_dh"
GGN_MODEL = ROOT / "models" / "ev_clamp_ggn_dh_npn.lib"
CELLS = MOS_CELLS + (GGN, SCR)
LEF = ROOT / "lef" / "evrac.lef"
PLOT = "sizing.png"

DECK = """* sizing: {cell} at {amps:g} A, one 100 ns current pulse with a 10 ns rise into the unpowered VDD
{header}
{includes}
Ipulse 0 pad pulse(0 {amps:.6g} 0 10n 10n 90n 1u)
Cprobe pad 0 10f
Vsense pad vdd 0
{instances}

.tran 0.1n 90n 0 0.5n

.control
set num_threads=1
run
meas tran vlate avg v(pad) from=70n to=90n
meas tran ilate avg i(Vsense) from=70n to=90n
meas tran vpeak max v(pad) from=0 to=90n
echo "sizing_point $&vlate $&ilate $&vpeak"
echo sizing_done
quit
.endc
.end
"""

ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small"
                    r"|unknown subckt|could not find|no such command|measure.*failed", re.I | re.M)


def header_of(run):
    """The corner's models and temperature from one of signoff's leak runs, every line above its netlist."""
    deck = Path(run) / "run.sp"
    if not deck.is_file():
        raise tech.EvracError(f"runs: {deck} is missing, allowed: a leak run that signoff kept")
    lines = deck.read_text().splitlines()
    ending = next((index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"), None)
    if ending is None:
        raise tech.EvracError(f"runs: {deck} has no '.include cells.spice' line, allowed: a deck that signoff wrote")
    return "\n".join(lines[1:ending])


def check_amps(amps):
    if not (isinstance(amps, (int, float)) and 0 < amps <= 3):
        raise tech.EvracError(f"amps: {amps!r}, allowed: above 0 up to 3 A")
    return amps


def deck(cell, amps, header, includes, instances):
    return DECK.format(cell=cell, amps=check_amps(amps), header=header, includes="\n".join(includes), instances="\n".join(instances))


def read_log(text, amps, source="log"):
    """Voltage, current and peak of one level; a failed, short or garbled log, or a current off the forced one, is refused."""
    spice.refuse_failed_log(text, ERRORS, source, "sizing")
    if not re.search(r"^sizing_done\s*$", text, re.M):
        raise tech.EvracError(f"{source}: no sizing_done line, allowed: a run that went through the pulse")
    point = dict(zip(("v", "i", "peak_v"), spice.line_numbers(text, "sizing_point", 3, source)), amps=amps)
    if abs(point["i"] - amps) > FORCED_FRACTION * amps:
        raise tech.EvracError(f"{source}: the cell carries {point['i']:.6g} A, allowed: the forced {amps:g} A within "
                              f"{FORCED_FRACTION:.0%}")
    return point


def run_level(folder, cell, amps, header, includes, instances, init):
    text, code = spice.fresh_run(folder, "sizing", deck(cell, amps, header, includes, instances), init)
    point = read_log(text, amps, Path(folder) / "sizing.log")
    if code != 0:
        raise tech.EvracError(f"ngspice: exit {code} in {folder}, allowed: a finished run")
    return point


def levels_read(points, macromodel):
    """The points that count, in order of level: a cell on the kit's MOS models is read up to its first level past
    MODEL_LIMIT_V, which is kept as beyond the models, and not above; a macromodel cell at every level."""
    ordered = sorted(points, key=lambda point: point["amps"])
    if macromodel:
        return ordered, None
    beyond = next((index for index, point in enumerate(ordered) if point["v"] > MODEL_LIMIT_V), None)
    if beyond is None:
        return ordered, None
    return ordered[:beyond + 1], ordered[beyond]


def trigger(points):
    """The level before the first fall of more than SNAPBACK_V to the next, or None where the curve never snaps back."""
    for low, high in zip(points, points[1:]):
        if high["v"] < low["v"] - SNAPBACK_V:
            return low
    return None


def current_at(points, volts=CEILING_V):
    """The current at volts, read on a straight line between the two levels that bracket it, or the words for a curve
    that lies above it from the first level or below it to the last."""
    ordered = sorted(points, key=lambda point: point["amps"])
    if not ordered:
        raise tech.EvracError("levels: none read, allowed: at least one")
    if ordered[0]["v"] > volts:
        return {"below": ordered[0]["amps"]}
    for low, high in zip(ordered, ordered[1:]):
        if low["v"] <= volts <= high["v"]:
            if high["v"] == low["v"]:
                return {"amps": low["amps"]}
            return {"amps": low["amps"] + (high["amps"] - low["amps"]) * (volts - low["v"]) / (high["v"] - low["v"])}
    if ordered[-1]["v"] <= volts:
        return {"above": ordered[-1]["amps"]}
    return {"below": ordered[0]["amps"]}


def count_for(found, snapback, area, target=TARGET_A, ceiling=CEILING_V):
    """Cells that hold target at or below ceiling, and their area: shared equally on the kit's models, and one cell
    carrying it all, or none, for a snapback cell."""
    if snapback:
        fired = found["trigger"]
        top = next((point for point in found["points"] if point["amps"] == target), None)
        if top is None or (fired is not None and fired["v"] > ceiling) or top["v"] > ceiling:
            return None
        return {"cells": 1, "area": area}
    at = found["at_ceiling"]
    if "above" in at:
        return {"cells": 1, "area": area}
    if "below" in at:
        return {"more_than": math.floor(target / at["below"] + 1e-9), "area": None}
    cells = math.ceil(target / at["amps"] - 1e-9)
    return {"cells": cells, "area": cells * area}


def figures(points, macromodel, area):
    read, beyond = levels_read(points, macromodel)
    fired = trigger(read) if macromodel else None
    branch = read
    if fired is not None and fired["v"] > CEILING_V:
        branch = [point for point in read if point["amps"] <= fired["amps"]]
    found = {"points": read, "beyond": beyond, "trigger": fired, "at_ceiling": current_at(branch), "area": area}
    found["per_um2"] = found["at_ceiling"]["amps"] / area if "amps" in found["at_ceiling"] else None
    found["count"] = count_for(found, macromodel, area)
    return found


def setups(corner, runs, folder):
    """Each cell's includes and instances at one corner, on the netlists of signoff's leak run there."""
    leak = run_folder("leak", corner, runs)
    netlist = (leak / "cells.spice").resolve()
    if not netlist.is_file():
        raise tech.EvracError(f"runs: {netlist} is missing, allowed: the cells' netlist of a signoff leak run")
    found = {cell: ([f".include {netlist}"], [instance(netlist, cell)], False) for cell in MOS_CELLS}
    found[GGN] = ([f".include {netlist}", f".include {GGN_MODEL.resolve()}"],
                  [instance(netlist, GGN), "Xmodel vdd 0 ev_clamp_ggn_dh_npn"], True)
    model = scr.model_for(scr_gds.counted(), Path(folder) / "scr_model")
    found[SCR] = ([f".include {netlist}", f".include {model.resolve()}"],
                  [instance(netlist, SCR), f"Xmodel vdd 0 {scr.scr_hold.INSERTED}"], True)
    kit = tech.kit_file(PAD_NETLIST)
    pad = Path(folder) / "pad_netlist.spi"
    pad.parent.mkdir(parents=True, exist_ok=True)
    pad.write_text(without_gate_antenna(kit.read_text(), kit))
    found[PAD] = ([f".include {pad.resolve()}", ".global sub!", "Vsub sub! 0 0", "Viovdd iovdd 0 0"],
                  ["Xpad 0 vdd 0 iovdd sg13g2_IOPadVdd"], False)
    return header_of(leak), found


def areas():
    sizes = {cell: lef.macro_size(LEF, cell) for cell in CELLS}
    sizes[PAD] = lef.macro_size(tech.kit_file(PAD_LEF), PAD)
    return {cell: width * height for cell, (width, height) in sizes.items()}


def study(corners, runs=RUNS, scratch=SCRATCH / "sizing", init=None, workers=None):
    """Every cell and the pad clamp at every level and corner, one ngspice run a level in its own folder."""
    scratch = Path(scratch)
    init = Path(init) if init else Path(runs) / "spice" / ".spiceinit"
    if not init.is_file():
        raise tech.EvracError(f"runs: {init} is missing, allowed: the start-up file that signoff writes beside its runs")
    jobs, setup = [], {}
    for corner in corners:
        header, cells = setups(corner, runs, scratch / corner)
        setup[corner] = cells
        for cell, (includes, instances, _) in cells.items():
            for amps in LEVELS_A:
                jobs.append((corner, cell, amps, header, includes, instances))

    def one(job):
        corner, cell, amps, header, includes, instances = job
        return run_level(scratch / corner / cell / f"{amps * 1e3:g}mA", cell, amps, header, includes, instances, init)

    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        points = list(pool.map(one, jobs))
    areas_um2 = areas()
    found = {}
    for corner in corners:
        found[corner] = {}
        for cell, (_, _, macromodel) in setup[corner].items():
            mine = [point for job, point in zip(jobs, points) if job[0] == corner and job[1] == cell]
            found[corner][cell] = figures(mine, macromodel, areas_um2[cell])
    return found


def level_words(amps):
    return f"{amps * 1e3:g} mA" if amps < 1 else f"{amps:g} A"


def volts_words(found, amps):
    point = next((point for point in found["points"] if point["amps"] == amps), None)
    if point is None:
        return "not read"
    if found["beyond"] is point:
        return f"beyond, {point['v']:.2f} V"
    return f"{point['v']:.2f} V"


def current_words(at):
    if "below" in at:
        return f"below {at['below'] * 1e3:g} mA"
    if "above" in at:
        return f"above {at['above']:g} A"
    return f"{at['amps'] * 1e3:.1f} mA"


def count_words(count):
    if count is None:
        return "none"
    if "more_than" in count:
        return f"more than {count['more_than']}"
    return f"{count['cells']}, {count['area']:,.0f} um2"


def trigger_words(found, macromodel):
    if not macromodel:
        return "kit models, none"
    fired = found["trigger"]
    return "no snapback" if fired is None else f"{fired['v']:.2f} V at {level_words(fired['amps'])}"


def section(found, corners, folder, word=lambda corner: corner):
    """The sizing study's section of the datasheet: the voltage at every level, and the current at the ceiling."""
    cells = list(next(iter(found.values())))
    macromodels = (GGN, SCR)
    lines = ["ESD sizing", "----------", ""]
    lines += rst.paragraph(f"""
        The sizing study drives each clamp as a transmission-line pulse tester does. The cell is unpowered
        and alone on VDD, and a current pulse of 100 ns with a 10 ns rise is forced into VDD at
        {', '.join(level_words(amps) for amps in LEVELS_A[:-1])} and {level_words(LEVELS_A[-1])}, one
        ngspice run a level in its own folder, one thread a run. The voltage and the current are read as their
        means from 70 to 90 ns. {', '.join(MOS_CELLS)} run on the extracted netlists of the signoff run named
        under Figures and the kit's models. {GGN} and {SCR} run with their macromodels of models/ beside their
        extracted netlists, the SCR's model with its figures counted from its built GDS. {PAD} runs from the copy
        of the kit's netlist without the antenna diode on its clamp gate, with iovdd at 0 V. A run with an ngspice
        error, a missing or garbled reading, or a current more than {FORCED_FRACTION:.0%} off the forced one is
        refused, and the datasheet is not written. The runs are kept under {folder}.""")
    lines += rst.paragraph(f"""
        The kit's MOS models hold no drain breakdown or snapback, so for the cells on them the first level whose
        voltage passes {MODEL_LIMIT_V:g} V is given as beyond the models, with its value, and the levels above it
        are not read. A macromodel cell is read at every level, and its trigger is the level before the first fall
        of more than {SNAPBACK_V:g} V to the next (design review, finding 23).""")
    for corner in corners:
        rows = [(cell, *(volts_words(found[corner][cell], amps) for amps in LEVELS_A)) for cell in cells]
        lines += rst.paragraph(f"Voltage at each level, {word(corner)}:")
        lines += rst.table(("cell", *(level_words(amps) for amps in LEVELS_A)), rows)
    lines += rst.paragraph(f"""
        The ceiling is {CEILING_V:g} V, the least drain breakdown of the kit's lv nmos, BVDSSN013 (SG13G2 Process
        Specifications, section 2.1). It is a figure defined by leakage and is taken as a conservative ceiling,
        because the kit's documents give no breakdown voltage for the lv gate oxide. The cells and the kit's pad
        clamp are compared at that equal voltage (design review, finding 24): the current at {CEILING_V:g} V, read
        on a straight line between the two levels that bracket it, and that current per um2 of cell. A snapback
        cell whose trigger lies above the ceiling is read on its curve below the trigger. The cells on the kit's
        models share the current equally, so the count that holds {TARGET_A:g} A at or below {CEILING_V:g} V is the
        current over the current at {CEILING_V:g} V, rounded up. A snapback cell counts as one cell carrying the
        whole current, because the first to fire carries it all, and where its trigger or its voltage at
        {TARGET_A:g} A lies above the ceiling its count is none (design review, finding 22).""")
    rows = []
    for cell in cells:
        for corner in corners:
            one = found[corner][cell]
            rows.append((cell, word(corner), current_words(one["at_ceiling"]),
                         "-" if one["per_um2"] is None else f"{one['per_um2'] * 1e6:.1f}",
                         trigger_words(one, cell in macromodels), count_words(one["count"])))
    lines += rst.table(("cell", "corner", f"current at {CEILING_V:g} V", "uA per um2", "trigger",
                        f"cells for {TARGET_A:g} A, area"), rows)
    lines += [f".. image:: {PLOT}", "   :width: 80%", ""]
    lines += rst.paragraph(f"""
        The plot gives the current against the voltage at every level read at {word(corners[0])}, as a pulse
        tester's curve is read, with the ceiling of {CEILING_V:g} V marked.""")
    return lines


def plot(found, corner, target):
    figure = Figure(figsize=(6.5, 4))
    axis = figure.subplots()
    for cell, one in found[corner].items():
        points = one["points"]
        axis.plot([point["v"] for point in points], [point["i"] for point in points], marker="o", markersize=3,
                  linewidth=0.8, label=cell)
    axis.axvline(CEILING_V, color="k", linestyle="--", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xlabel("V, mean from 70 to 90 ns (V)")
    axis.set_ylabel("I (A)")
    axis.set_title(corner, fontsize=8)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
