import bisect
import datetime
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from evrac import spice, tech
from evrac.tlu.netlist import merge_parallel, supply_nodes, top_cells

GRID_V = (1.5, 2, 3, 5, 10, 20, 50, 100, 200, 500, 1000)
BENCH_OHMS = 5
VDD = 1.2
MAX_STEP_NS = 5

# ngspice can stop on the switch's edge with "timestep too small" at one maximum step and pass at
# another, so such a run is made again at these finer steps, each in a folder of its own
RETRY_STEPS_NS = (2.5, 1.0)

# JEDEC criterion as the book quotes it; the factor only matters above 25 mA
LATCH_FACTOR = 1.4
LATCH_MARGIN_A = 10e-3

# a run that draws more before the switch than this above the cell's own leakage did not start from the off state
NOMINAL_LIMIT_A = 1e-6

# the cell's own leakage, held at VDD after a slow ramp as the leak bench holds it, is admitted before the switch up
# to this; a cell that draws more held so is not off at all
OWN_LEAK_LIMIT_A = 10e-6

# the supply current is read as a meter reads it, its mean over the last 5 us, because a cell that damps little
# still rings at 50 us with R = 0, where a read at one instant follows the ring's phase
WINDOW_US = (45, 50)

# halves of the window whose means differ by more than a tenth of the latch margin hold a current still settling
SETTLING_LIMIT_A = 1e-3

# the deck's largest step of 5 ns leaves at least 1000 samples in the window
LEAST_SAMPLES = 1000
END_TOLERANCE_S = 1e-12

# a ring needs two whole periods, one for each half, and upward crossings of its mean over at least half the window;
# a settling current with numerical jitter where it passes its mean crosses it upward several times within a few
# nanoseconds, and a window of those alone would hide the settling
LEAST_CROSSINGS = 3
LEAST_SPAN = 0.5

# the old reading, the current at 50 us with a run refused whose current swings by over 1 mA from 49 to 50 us;
# only the hand check sets it against the mean
RING_LIMIT_A = 1e-3

# stands for "no latch up to 1 kV", beyond the grid so that no reader takes it for a level
NO_LATCH_V = 10000.0

# the bench's netlist with parallel devices merged, beside signoff's cells.spice in its run folder
BENCH_NETLIST = "cells_merged.spice"

# the supply and the charged capacitor, which the release study of the datasheet also puts behind 50 ohm
STIMULUS = """* supply behind {supply_ohms:g} ohm and 1 uH, ramped from 0
Vsupply supply 0 pwl(0 0 10u {vdd:g})
Rsupply supply feed {supply_ohms:g}
Lsupply feed vdd 1u
Cdecouple vdd 0 1n
Xdut {nodes} {cell}

* charged capacitor, switched onto VDD at 30 us
Ccharge charge 0 200p
.ic v(charge)={level:g}
Vclose close 0 pwl(0 0 30u 0 30.001u 1)
Sring charge {ring} close 0 ring_switch
.model ring_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
{series}Lring coil vdd 1.3u
"""

DECK = """* tlu: {cell}, 200 pF at {level:g} V through {ohms:g} ohm and 1.3 uH onto VDD
{header}
.include {netlist}

{stimulus}
.tran 1n 50u 0 {step:g}n
.meas tran inom find par('-i(Vsupply)') at=29.99u
.meas tran ilate find par('-i(Vsupply)') at=50u
.meas tran vddmax max v(vdd) from=29.99u to=50u
.meas tran vddmin min v(vdd) from=29.99u to=50u
.meas tran iswing pp par('-i(Vsupply)') from=49u to=50u

* the supply current from the last sample before {start:g} us, for its mean; wrdata writes a vector against its plot's
* scale, so the slice gets a scale of its own, after the waves
.control
set num_threads=1
run
let isupply = -i(Vsupply)
{waves}let first = floor(length(time) * mean(time lt {start:g}u) + 0.5) - 1
let last = length(time) - 1
let late_time = time[first, last]
let late_current = isupply[first, last]
setscale late_time
wrdata {late} late_current
quit
.endc
.end
"""

WAVES = "let iring = i(Lring)\nwrdata waves.txt v(vdd) isupply iring\n"

# the supply current's late part, deleted once its reading is written
LATE_WAVE = "supply_late.txt"
READING = "supply_mean.txt"

# the four figures of a run, and the swing of its current in the last microsecond, which only the old reading uses
FIGURES = ("inom", "ilate", "vddmax", "vddmin")
MEASURES = FIGURES + ("iswing",)

# the mean, the means of its halves and the bounds of its window
READINGS = ("imean", "ifirst_half", "isecond_half", "mean_from", "mean_to", "periods")

STALLED = re.compile(r"timestep too small", re.I)
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small"
                    r"|unknown subckt|could not find|no such command", re.I | re.M)


class NotOff(tech.EvracError):
    """A run whose supply current before the switch says the cell was not off, or whose current was still settling
    when it was read, so that its reading says nothing either way."""


def deck(cell, netlist, level, ohms, header, vdd=VDD, step_ns=MAX_STEP_NS, waves=False, nodes="vdd 0"):
    if not level or abs(level) > GRID_V[-1]:
        raise tech.EvracError(f"level: {level!r} V, allowed: not 0, up to {GRID_V[-1]:g} V of either sign")
    if not 0 <= ohms <= 1e3:
        raise tech.EvracError(f"ohms: {ohms!r}, allowed: 0 to 1000")
    if not 0 < step_ns <= MAX_STEP_NS:
        raise tech.EvracError(f"step_ns: {step_ns!r}, allowed: above 0 up to {MAX_STEP_NS}")
    return DECK.format(cell=cell, netlist=netlist, level=level, ohms=ohms, header=header, step=step_ns,
                       stimulus=stimulus(cell, level, ohms, vdd, nodes), waves=WAVES if waves else "",
                       start=WINDOW_US[0], late=LATE_WAVE)


def stimulus(cell, level, ohms, vdd=VDD, nodes="vdd 0", supply_ohms=1):
    """The supply and the capacitor charged to level, switched onto VDD through ohms and 1.3 uH at 30 us."""
    series = f"Rring ring coil {ohms:g}\n" if ohms else ""
    return STIMULUS.format(cell=cell, level=level, vdd=vdd, nodes=nodes, supply_ohms=supply_ohms,
                           ring="ring" if ohms else "coil", series=series)


def header(corner):
    """Models, seed and temperature of a locked corner, for runs outside signoff."""
    models = spice.corner_models(tech.kit_root(), corner["process"], corner["res"], corner["temp"], corner.get("cap", "typ"))
    return ".option seed=1\n" + models


def numbers_in(text, names, source, allowed):
    found = {}
    for name in names:
        match = re.search(r"^\s*" + name + r"\s*=\s*(" + spice.FIGURE + r")(?:\s|$)", text, re.M)
        if not match:
            raise tech.EvracError(f"{source}: no '{name} = number' line, allowed: {allowed}")
        found[name] = float(match.group(1))
    return found


def read_log(text, source="log"):
    """The measures of one run, in A and V; an empty, failed or garbled log is refused."""
    spice.refuse_failed_log(text, ERRORS, source, "tlu")
    return numbers_in(text, MEASURES, source, "a finished tlu run")


def read_wave(path):
    """Time and supply current of each sample of the late wave."""
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"wave: {path} is missing, allowed: the supply current that the tlu deck writes "
                              f"from {WINDOW_US[0]} us")
    samples = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            time, current = (float(word) for word in line.split())
        except ValueError:
            time = current = math.nan
        if not (math.isfinite(time) and math.isfinite(current)):
            raise tech.EvracError(f"wave: {path} has the line '{line.strip()}', allowed: a time and a current, "
                                  "as wrdata writes them")
        samples.append((time, current))
    return samples


def value_at(times, currents, time):
    """The current at one time, on a straight line between the samples either side."""
    index = bisect.bisect_left(times, time)
    if index == 0:
        return currents[0]
    if index == len(times):
        return currents[-1]
    earlier, later = times[index - 1], times[index]
    if later == earlier:
        return currents[index]
    return currents[index - 1] + (currents[index] - currents[index - 1]) * (time - earlier) / (later - earlier)


def average(times, currents, start, stop):
    """Mean current from start to stop, by the trapezoids between the samples."""
    points = [(start, value_at(times, currents, start))]
    points += [(time, current) for time, current in zip(times, currents) if start < time < stop]
    points.append((stop, value_at(times, currents, stop)))
    area = sum((later - time) * (current + following) / 2
               for (time, current), (later, following) in zip(points, points[1:]))
    return area / (stop - start)


def upward_crossings(times, currents, level, start, stop):
    """Times at which the current rises through level between start and stop, each on a straight line."""
    points = [(time, current) for time, current in zip(times, currents) if start <= time <= stop]
    return [time - (current - level) * (time - earlier) / (current - before)
            for (earlier, before), (time, current) in zip(points, points[1:]) if before < level <= current]


def middle_crossing(crossings):
    """The inner crossing nearest the middle of the first and the last."""
    middle = (crossings[0] + crossings[-1]) / 2
    return min(crossings[1:-1], key=lambda time: abs(time - middle))


def mean_reading(samples, source="wave"):
    """The supply current's mean from 45 to 50 us and the means of its halves.

    Where the current rings the window runs from its first to its last upward crossing of its own mean and splits
    at the middle crossing, so that the window and each half hold whole periods."""
    if len(samples) < LEAST_SAMPLES:
        raise tech.EvracError(f"wave: {source} holds {len(samples)} samples, allowed: {LEAST_SAMPLES} or more")
    times = [time for time, _ in samples]
    currents = [current for _, current in samples]
    if any(later < time for time, later in zip(times, times[1:])):
        raise tech.EvracError(f"wave: {source} goes back in time, allowed: samples in the order of time")
    start, stop = (value / 1e6 for value in WINDOW_US)
    if times[0] > start:
        raise tech.EvracError(f"wave: {source} starts at {times[0] * 1e6:.6g} us, allowed: a window from "
                              f"{WINDOW_US[0]} us or earlier")
    if times[-1] < stop - END_TOLERANCE_S:
        raise tech.EvracError(f"wave: {source} ends at {times[-1] * 1e6:.6g} us, allowed: a window reaching "
                              f"{WINDOW_US[1]} us")

    crossings = upward_crossings(times, currents, average(times, currents, start, stop), start, stop)
    periods = 0
    if len(crossings) >= LEAST_CROSSINGS and crossings[-1] - crossings[0] >= LEAST_SPAN * (stop - start):
        start, middle, stop = crossings[0], middle_crossing(crossings), crossings[-1]
        periods = len(crossings) - 1
    else:
        middle = (start + stop) / 2
    return {"imean": average(times, currents, start, stop), "ifirst_half": average(times, currents, start, middle),
            "isecond_half": average(times, currents, middle, stop), "mean_from": start, "mean_to": stop,
            "periods": periods}


def write_reading(folder):
    """The reading of a run's late wave, written beside its log; the wave is deleted once it has been read."""
    wave = Path(folder) / LATE_WAVE
    found = mean_reading(read_wave(wave), wave)
    (Path(folder) / READING).write_text("".join(f"{name} = {found[name]:.12g}\n" for name in READINGS))
    wave.unlink()
    return found


def read_reading(folder):
    path = Path(folder) / READING
    if not path.is_file():
        raise tech.EvracError(f"tlu: {path} is missing, allowed: the reading that the tlu bench writes after each run")
    found = numbers_in(path.read_text(), READINGS, path, "the reading that the tlu bench writes")
    found["periods"] = int(found["periods"])
    return found


def threshold(inom):
    return max(LATCH_FACTOR * inom, inom + LATCH_MARGIN_A)


def latched(inom, current):
    return current >= threshold(inom)


def refuse_not_off(inom, own=0.0):
    if abs(own) > OWN_LEAK_LIMIT_A:
        raise NotOff(f"own leakage: {own * 1e6:.4g} uA held at VDD, allowed: up to {OWN_LEAK_LIMIT_A * 1e6:g} uA")
    limit = NOMINAL_LIMIT_A + abs(own)
    if abs(inom) > limit:
        beside = f", {NOMINAL_LIMIT_A * 1e6:g} uA above its own leakage of {own * 1e6:.4g} uA" if own else ""
        raise NotOff(f"inom: {inom * 1e6:.4g} uA, allowed: up to {limit * 1e6:.4g} uA in either sense{beside}")


def judge(inom, imean, first_half, second_half, own=0.0):
    """Latched or not by the mean; a run that was not off before the switch, or was still settling when it was read,
    counts as neither."""
    refuse_not_off(inom, own)
    if abs(first_half - second_half) > SETTLING_LIMIT_A:
        raise NotOff(f"settling: the halves' means differ by {abs(first_half - second_half) * 1e3:.4g} mA, "
                     f"allowed: up to {SETTLING_LIMIT_A * 1e3:g} mA")
    return latched(inom, imean)


def judge_at_50us(inom, ilate, iswing):
    """The old verdict, by the current at 50 us, refused where it still swings by over 1 mA from 49 to 50 us."""
    refuse_not_off(inom)
    if iswing > RING_LIMIT_A:
        raise NotOff(f"iswing: {iswing * 1e3:.4g} mA from 49 to 50 us, allowed: up to {RING_LIMIT_A * 1e3:g} mA")
    return latched(inom, ilate)


def judged(measured, own=0.0):
    """The verdict of a run's measures and reading, or its refusal."""
    try:
        return {"latched": judge(measured["inom"], measured["imean"], measured["ifirst_half"], measured["isecond_half"],
                                 own)}
    except NotOff as error:
        return {"latched": None, "refused": str(error)}


def lowest(levels):
    """The latching level nearest 0 V of one polarity, or None."""
    levels = list(levels)
    if not levels:
        return None
    if len({level > 0 for level in levels}) > 1:
        raise tech.EvracError(f"levels: {levels} mix both polarities, allowed: one polarity")
    return min(levels, key=abs)


def figures(cell, points):
    """The bench's figures of one cell from its judged grid points."""
    hits = [point["level"] for point in points if point["latched"]]
    positive = lowest(level for level in hits if level > 0)
    negative = lowest(level for level in hits if level < 0)
    return {
        f"{cell}_latched": len(hits),
        f"{cell}_pos_v": NO_LATCH_V if positive is None else positive,
        f"{cell}_neg_v": -NO_LATCH_V if negative is None else negative,
        f"{cell}_vddpk_v": max(point["vddmax"] for point in points),
    }


def own_leakage(cell, netlist, head, vdd, folder, nodes="vdd 0", own_init=True):
    """The cell's supply current in A, held at vdd after the leak bench's slow ramp, in its own folder."""
    return spice.held_current(cell, netlist, head, vdd, folder, "the header's corner", nodes, own_init)


def folder_name(point):
    sign = "p" if point["level"] > 0 else "n"
    step = "" if point["step_ns"] == MAX_STEP_NS else f"_step{point['step_ns']:g}ns"
    return f"{point['label'].replace(' ', '_')}/{point['corner']}/r{point['ohms']:g}_{sign}{abs(point['level']):.4g}{step}"


def tries(folder, step_ns):
    """Each step a run may be made at, with its folder, in the order tried."""
    steps = [step_ns, *(step for step in RETRY_STEPS_NS if step < step_ns)]
    return [(step, Path(folder if step == step_ns else f"{folder}_step{step:g}ns")) for step in steps]


def finished_log(folder, step_ns=MAX_STEP_NS):
    """The measures and reading of a run that run_point made, from the try that finished, and that try's folder."""
    attempts = tries(folder, step_ns)
    for step, place in attempts:
        path = place / "tlu.log"
        if not path.is_file():
            raise tech.EvracError(f"tlu: {path} is missing, allowed: a run of the tlu bench or of make tlu")
        text = path.read_text()
        if step != attempts[-1][0] and STALLED.search(text):
            continue
        return {**read_log(text, path), **read_reading(place)}, place


def run_point(point, own_init=True):
    """One ngspice run in its own folder; returns the point with its measures and verdict.

    A run that stalls is made again at each finer step of RETRY_STEPS_NS until one finishes; the result
    then names that step and its folder."""
    attempts = tries(point["folder"], point["step_ns"])
    for step, folder in attempts:
        text = deck(point["cell"], point["netlist"], point["level"], point["ohms"], point["header"], point["vdd"],
                    step, point.get("waves", False), point.get("nodes", "vdd 0"))
        if folder.exists():
            shutil.rmtree(folder)
        _, code = spice.ngspice(folder, "tlu", text, init=own_init)

        # ngspice prints its errors on stderr, so the whole log is read
        log = (folder / "tlu.log").read_text()
        if step != attempts[-1][0] and STALLED.search(log):
            continue
        if code != 0:
            raise tech.EvracError(f"ngspice: exit {code} in {folder}, allowed: a finished run")
        measured = {**read_log(log, folder / "tlu.log"), **write_reading(folder)}
        break
    result = {key: value for key, value in point.items() if key not in ("header", "netlist")}
    result.update(measured)
    if step != point["step_ns"]:
        result.update(retry_step_ns=step, folder=str(folder))
    result.update(judged(measured, point.get("own_a", 0.0)))
    return result


def run_all(points, workers=None, progress=None, own_init=True):
    """Every point, one ngspice thread a worker, in the order given."""
    workers = workers or len(os.sched_getaffinity(0))
    done = []

    def one(point):
        result = run_point(point, own_init)
        done.append(result)
        if progress:
            progress(len(done), len(points), result)
        return result

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(points)))) as pool:
        return list(pool.map(one, points))


def grid_points(cell, netlist, corner, head, vdd, ohms, runs, step_ns=MAX_STEP_NS, levels=None, label=None, nodes="vdd 0"):
    points = []
    for level in levels or [sign * level for sign in (1, -1) for level in GRID_V]:
        point = {"cell": cell, "label": label or cell, "netlist": str(netlist), "corner": corner, "header": head,
                 "vdd": vdd, "ohms": ohms, "level": level, "step_ns": step_ns, "nodes": nodes}
        point["folder"] = str(Path(runs) / folder_name(point))
        points.append(point)
    return points


def cell_lines(cells, results):
    """What the bench prints: each cell's figures, or one line saying why it has none."""
    lines = []
    for cell in cells:
        mine = [result for result in results if result["cell"] == cell]
        if not mine:
            raise tech.EvracError(f"results: none of {cell}, allowed: the grid of every cell")
        refused = [result for result in mine if result.get("refused")]
        if refused:
            lines.append(f"{cell}: {len(refused)} runs refused, first at {refused[0]['level']:+g} V "
                         f"({refused[0]['refused']}), so no figure is printed")
            continue
        lines += [f"{name} = {value:.6g}" for name, value in figures(cell, mine).items()]
    return lines


def retry_lines(results):
    return [f"{result['label']} at {result['corner']}, {result['ohms']:g} ohm, {result['level']:+g} V: timestep too small "
            f"at {result['step_ns']:g} ns, run again at {result['retry_step_ns']:g} ns in {result['folder']}"
            for result in results if result.get("retry_step_ns")]


def bench():
    """The signoff command: the grid at R = 5 ohm for every cell of $SIGNOFF_NETLIST at one corner.

    The decks include the netlist with its parallel devices merged, written beside signoff's own in $SIGNOFF_DIR."""
    needed = {"SIGNOFF_NETLIST": "the cells' netlist that signoff writes", "SIGNOFF_HEADER": "the corner's header",
              "SIGNOFF_DIR": "the run folder", "SIGNOFF_CORNER": "the corner's name", "SIGNOFF_VDD": "the supply in V"}
    for name, allowed in needed.items():
        if not os.environ.get(name):
            raise tech.EvracError(f"{name}: not set, allowed: {allowed}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    head = f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}\n"
    corner, runs = os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise tech.EvracError(f"SIGNOFF_VDD: {os.environ['SIGNOFF_VDD']!r}, allowed: a number in V")

    text = spice.read_netlist(netlist)
    cells = top_cells(text, netlist)
    wiring = {cell: supply_nodes(cell, ports) for cell, ports in cells.items()}
    merged = merge_parallel(text, netlist)
    runs.mkdir(parents=True, exist_ok=True)
    reduced = runs / BENCH_NETLIST
    reduced.write_text(merged)
    started = datetime.datetime.now()
    with ThreadPoolExecutor(max_workers=max(1, min(len(wiring), len(os.sched_getaffinity(0))))) as pool:
        owns = dict(zip(wiring, pool.map(lambda cell: own_leakage(cell, reduced.resolve(), head, vdd, runs / cell / "leak",
                                                                    wiring[cell], own_init=False), wiring)))
    points = []
    for cell, nodes in wiring.items():
        print(f"{cell} held at {vdd:g} V draws {owns[cell] * 1e6:.4g} uA, admitted before the switch with "
              f"{NOMINAL_LIMIT_A * 1e6:g} uA more", file=sys.stderr)
        cell_points = grid_points(cell, reduced.resolve(), corner, head, vdd, BENCH_OHMS, runs, nodes=nodes)
        points += [dict(point, own_a=owns[cell]) for point in cell_points]
    results = run_all(points, own_init=False)
    for line in cell_lines(cells, results):
        print(line)
    for line in retry_lines(results):
        print(line, file=sys.stderr)
    seconds = (datetime.datetime.now() - started).total_seconds()
    print(f"tlu at {corner}: {len(points)} runs in {seconds:.0f} s", file=sys.stderr)
    return 0


def main(argv):
    if argv:
        raise tech.EvracError(f"arguments: {' '.join(argv)}, allowed: none")
    return bench()


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
