"""Release of ev_clamp_rc_dh_x2 after a pulse, a power-on ramp and a tlu discharge, at every crossing of supply and
temperature with tt, ss and ff, each with its own resistor and wiring corner, behind the pulse bench's 50 ohm and on
a stiff supply."""
import itertools
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from evrac import rst, spice, tech
from evrac.datasheet.figures import RUNS, X2, run_folder
from evrac.tlu import bench as tlu_bench
from evrac.tlu.netlist import merge_parallel

PROCESSES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
SUPPLIES_V = (1.08, 1.2, 1.32)
TEMPS_C = (-40, 25, 125)
SOURCES = {"50 ohm": 50, "stiff": 1}
STIMULI = ("pulse", "ramp", "tlu")
TLU_LEVELS_V = (3, -3, 100, -100)

# the event, and the run's end 40 us after it; the current is read as its mean over the last 5 us
EVENT_US = {"pulse": 20, "ramp": 0, "tlu": 30}
AFTER_US = 40
READ_US = 5
LEVEL_A = 5e-3

# off: at most the cell's own leakage with the margin that the tlu bench admits before its switch
OFF_MARGIN_A = tlu_bench.NOMINAL_LIMIT_A

STEPS_NS = {"pulse": 2, "ramp": 2, "tlu": 5}
RETRY_STEPS_NS = (1, 0.5)
STALLED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)

HEAD = """* release of {cell}: {stimulus} at {process}, {vdd:g} V, {temp:g} C behind {ohms:g} ohm
{models}.include {netlist}
"""

# the pulse deck's source; on a stiff supply the source is joined again through 1 ohm 0.28 us after the pulse
PULSE = """Vsrc esd 0 pwl(0 0 10u {vdd:g} 20u {vdd:g} 20.01u 2.5 20.21u 2.5 20.22u {vdd:g})
Rsrc esd vdd 50
{stiff}Xdut {nodes} {cell}
"""
STIFF = """Vhold hold 0 {vdd:g}
Rhold hold held {ohms:g}
Shold held vdd close 0 hold_switch
Vclose close 0 pwl(0 0 20.49u 0 20.5u 1)
.model hold_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
"""

RAMP = """Vsrc ramp 0 pwl(0 0 1u {vdd:g})
Rsrc ramp vdd {ohms:g}
Xdut {nodes} {cell}
"""

TAIL = """.tran 1n {end:g}u 0 {step:g}n
.control
run
let isupply = {current}
meas tran late avg isupply from={start:g}u to={end:g}u
let after = isupply * (time ge {event:g}u)
wrdata supply.txt after
quit
.endc
.end
"""


def points(cell=X2):
    """Every run of the study, one for each crossing, source, stimulus and tlu level."""
    found = []
    for process, vdd, temp, source, stimulus in itertools.product(PROCESSES, SUPPLIES_V, TEMPS_C, SOURCES, STIMULI):
        for level in (TLU_LEVELS_V if stimulus == "tlu" else (None,)):
            found.append({"cell": cell, "process": process, "vdd": vdd, "temp": temp, "source": source,
                          "stimulus": stimulus, "level": level})
    return found


def deck(point, netlist, step_ns, nodes="vdd 0"):
    stimulus, ohms = point["stimulus"], SOURCES.get(point["source"])
    if stimulus not in STIMULI:
        raise tech.EvracError(f"stimulus: {stimulus!r}, allowed: {', '.join(STIMULI)}")
    if ohms is None:
        raise tech.EvracError(f"source: {point['source']!r}, allowed: {', '.join(SOURCES)}")
    if point["process"] not in PROCESSES:
        raise tech.EvracError(f"process: {point['process']!r}, allowed: {', '.join(PROCESSES)}")
    spread = PROCESSES[point["process"]]
    models = spice.corner_models(tech.kit_root(), point["process"], spread, point["temp"], spread)
    values = dict(point, ohms=ohms, models=models, netlist=netlist, nodes=nodes)
    text = HEAD.format(**values)
    if stimulus == "pulse":
        text += PULSE.format(stiff=STIFF.format(**values) if ohms != 50 else "", **values)
    elif stimulus == "ramp":
        text += RAMP.format(**values)
    else:
        text += tlu_bench.stimulus(point["cell"], point["level"], tlu_bench.BENCH_OHMS, point["vdd"], nodes, ohms)
    event = EVENT_US[stimulus]
    end = event + AFTER_US
    return text + TAIL.format(end=end, start=end - READ_US, event=event, step=step_ns,
                              current={"pulse": "-i(Vsrc)-i(Vhold)" if ohms != 50 else "-i(Vsrc)", "ramp": "-i(Vsrc)",
                                       "tlu": "-i(Vsupply)"}[stimulus])


def read_late(text, source="log"):
    found = re.search(r"^late\s*=\s*(" + spice.FIGURE + r")", text, re.M)
    if not found:
        raise tech.EvracError(f"release: {source} has no 'late = number' line, allowed: a finished release run")
    return float(found.group(1))


def off(late, own):
    """Whether the late current is the cell's off current: at most its own leakage with 1 uA more, in either sense."""
    return abs(late) <= abs(own) + OFF_MARGIN_A


def run_point(point, netlist, folder, nodes="vdd 0"):
    """One run in its own folder, made again at finer steps where ngspice stalls; the point with its late current,
    its passes through 5 mA after the event and its step."""
    crossings = spice.bench_module("crossings")
    steps = (STEPS_NS[point["stimulus"]], *RETRY_STEPS_NS)
    for step in steps:
        log, code = spice.fresh_run(folder, "release", deck(point, netlist, step, nodes))
        if STALLED.search(log) and step != steps[-1]:
            continue
        if code != 0 or STALLED.search(log):
            raise tech.EvracError(f"ngspice: exit {code} in {folder}, allowed: a finished run")
        break
    wave = Path(folder) / "supply.txt"
    try:
        passes = crossings.crossings(crossings.read(wave), LEVEL_A, math.inf)
    except crossings.Garbled as problem:
        raise tech.EvracError(f"release: {wave} {problem}, allowed: the supply current that the release deck writes")
    wave.unlink()
    return dict(point, late=read_late(log, Path(folder) / "release.log"), passes=passes, step_ns=step)


def own_leakage(process, vdd, temp, netlist, folder, cell=X2):
    """The cell's supply current in A held at vdd after the leak bench's ramp, at one crossing."""
    spread = PROCESSES[process]
    models = spice.corner_models(tech.kit_root(), process, spread, temp, spread)
    return spice.held_current(cell, netlist, models, vdd, folder, f"{process}, {temp:g} C")


def folder_of(point, scratch):
    level = "" if point["level"] is None else f"_{point['level']:+g}V"
    return (Path(scratch) / f"{point['process']}_{point['vdd']:g}V_{point['temp']:g}C" /
            f"{point['stimulus']}{level}_{point['source'].replace(' ', '')}")


def study(scratch, runs=RUNS, cell=X2, workers=None, chosen=None):
    """Every run of the study on the cell's extracted netlist from signoff's pulse run, merged as the tlu bench merges
    it; returns the runs, each judged against its crossing's own leakage."""
    source = run_folder("pulse", next(iter(spice.corners())), runs) / "cells.spice"
    text = spice.read_netlist(source)
    scratch = Path(scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    netlist = scratch / "cells_merged.spice"
    netlist.write_text(merge_parallel(text, source))
    chosen = chosen or points(cell)
    crossings = sorted({(point["process"], point["vdd"], point["temp"]) for point in chosen})
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(chosen)))) as pool:
        owns = dict(zip(crossings, pool.map(
            lambda key: own_leakage(*key, netlist.resolve(), scratch / f"{key[0]}_{key[1]:g}V_{key[2]:g}C" / "leak", cell),
            crossings)))
        found = list(pool.map(lambda point: run_point(point, netlist.resolve(), folder_of(point, scratch)), chosen))
    for point in found:
        point["own"] = owns[point["process"], point["vdd"], point["temp"]]
        point["off"] = off(point["late"], point["own"])
    return found


def worst(found):
    """The run whose late current stands furthest above its own leakage, the first on a tie."""
    if not found:
        raise tech.EvracError("release: no runs, allowed: the study's runs")
    return max(found, key=lambda point: abs(point["late"]) - abs(point["own"]))


def crossing_words(point):
    level = "" if point["level"] is None else f" at {point['level']:+g} V"
    return f"{point['process']}, {point['vdd']:g} V, {point['temp']:g} C{level}"


def table(found):
    """One row for each stimulus and source: runs off of all, the most passes, and the run furthest from off."""
    rows = []
    for stimulus, source in itertools.product(STIMULI, SOURCES):
        mine = [point for point in found if point["stimulus"] == stimulus and point["source"] == source]
        if not mine:
            raise tech.EvracError(f"release: no runs of {stimulus} behind {source}, allowed: every stimulus and source")
        far = worst(mine)
        rows.append((stimulus, source, f"{sum(point['off'] for point in mine)} of {len(mine)}",
                     str(max(point["passes"] for point in mine)),
                     f"{(abs(far['late']) - abs(far['own'])) * 1e6:.3g}", crossing_words(far)))
    return rows


def section(found, folder):
    lines = ["Release of ev_clamp_rc_dh_x2", "----------------------------", ""]
    crossings = len({(point["process"], point["vdd"], point["temp"]) for point in found})
    lines += rst.paragraph(
        f"ev_clamp_rc_dh_x2 is run on its extracted netlist, merged as the tlu bench merges it, at {crossings} "
        f"crossings of {', '.join(PROCESSES)} with their own resistor and wiring corners, "
        f"{', '.join(f'{vdd:g}' for vdd in SUPPLIES_V)} V and {', '.join(f'{temp:g}' for temp in TEMPS_C)} C. Each "
        "crossing takes three events: the pulse deck's 2.5 V pulse behind 50 ohm at 20 us, a power-on ramp from 0 to "
        "the supply in 1 us, and the tlu bench's 200 pF discharge at 30 us at "
        f"{', '.join(f'{level:+g}' for level in TLU_LEVELS_V)} V. Behind 50 ohm the source stays behind that resistance "
        "for the whole run; on a stiff supply the ramp and the tlu supply are behind 1 ohm, and the pulse source is "
        "joined by the supply through 1 ohm 0.28 us after the pulse. Each run goes on 40 us past its event, and its "
        "supply current is read as its mean over the last 5 us. A run is off where that current is at most the "
        "cell's own leakage at the crossing, held at the supply after the leak bench's ramp, with 1 uA more, as the "
        f"tlu bench admits before its switch. Every ngspice run has one thread and a folder of its own under {folder}.")
    lines += rst.table(("event", "source", "runs off", "most passes through 5 mA after the event",
                        "largest current above own leakage, uA", "at"), table(found))
    held = [point for point in found if not point["off"]]
    if held:
        lines += rst.paragraph(
            f"{len(held)} of {len(found)} runs do not return to the off current; the first is {held[0]['stimulus']} "
            f"behind {held[0]['source']} at {crossing_words(held[0])}, with {held[0]['late'] * 1e6:.4g} uA.")
    else:
        lines += rst.paragraph(f"All {len(found)} runs return to the off current.")
    return lines
