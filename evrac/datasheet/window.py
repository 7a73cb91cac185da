import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from matplotlib.figure import Figure

from evrac import spice, tech
from evrac.datasheet.figures import CLAMPS, FIGURE, RUNS, Refusal, bounds, corner_word, lookup, refusals, run_folder
from evrac.datasheet.waves import AGREEMENT, rerun, signoff_init

RISES_NS = (1, 3, 10, 30, 100, 300)

RISE_LINE = re.compile(r"^\.param\s+(rise_\w+\s*=\s*\S+(?:\s+rise_\w+\s*=\s*\S+)*)\s*$", re.M | re.I)


def bench_rises(deck, cells=CLAMPS, source="deck"):
    """The rise in ns at which the window deck holds each clamp, from its '.param rise_CELL=' line."""
    found = RISE_LINE.search(deck)
    if not found:
        raise tech.EvracError(f"deck: {source} has no '.param rise_CELL=' line, allowed: the window bench")
    rises = {}
    for word in found.group(1).split():
        name, _, value = word.partition("=")
        rises[name[len("rise_"):]] = round(spice.spice_number(value) * 1e9, 6)
    missing = [cell for cell in cells if cell not in rises]
    if missing:
        raise tech.EvracError(f"deck: {source} sets no rise for {', '.join(missing)}, allowed: a rise for each of "
                              f"{', '.join(cells)}")
    return {cell: rises[cell] for cell in cells}


def rise_deck(deck, rise_ns, cells=CLAMPS, source="deck"):
    """The window deck with every clamp at one rise."""
    if rise_ns not in RISES_NS:
        raise tech.EvracError(f"rise_ns: {rise_ns!r}, allowed: one of {', '.join(str(rise) for rise in RISES_NS)}")
    bench_rises(deck, cells, source)
    line = ".param " + " ".join(f"rise_{cell}={rise_ns}n" for cell in cells)
    return RISE_LINE.sub(line, deck, count=1)


def read_run(text, rise_ns, corner, cells=CLAMPS):
    """Each clamp's peak current in mA over the whole pulse, or the refusal of its 1 uA guard."""
    values = {key: float(value) for key, value in FIGURE.findall(text)}
    refused = refusals(text, "window", corner, values)
    found = {}
    for cell in cells:
        if f"{cell}_window_ion_ma" not in values and cell in refused:
            found[cell] = refused[cell]
            continue
        rise = lookup(text, values, f"{cell}_window_rise_ns", "window", corner)
        if abs(rise - rise_ns) > 1e-6 * rise_ns:
            raise tech.EvracError(f"runs: window at {corner} ran {cell} at {rise:g} ns, allowed: the {rise_ns:g} ns "
                                  "that its deck was given")
        found[cell] = lookup(text, values, f"{cell}_window_ion_ma", "window", corner)
    return found


def run_rise(source, init, folder, rise_ns, corner, cells=CLAMPS):
    deck = rise_deck((source / "run.sp").read_text(), rise_ns, cells, source / "run.sp")
    return read_run(rerun(folder, source, init, deck, "run.sp", f"the window deck at {rise_ns} ns"), rise_ns, corner, cells)


def study(corners, folder, runs=RUNS, cells=CLAMPS, rises=RISES_NS, workers=None):
    """Signoff's own window deck rerun with every clamp at each listed rise, one ngspice run a folder:
    {corner: {rise_ns: {cell: mA or Refusal}}}."""
    init = signoff_init(runs)
    jobs = [(corner, rise) for corner in corners for rise in rises]
    sources = {corner: run_folder("window", corner, runs) for corner in corners}

    def one(job):
        corner, rise = job
        return run_rise(sources[corner], init, Path(folder) / corner / f"rise{rise}ns", rise, corner, cells)

    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        results = list(pool.map(one, jobs))
    table = {corner: {} for corner in corners}
    for (corner, rise), found in zip(jobs, results):
        table[corner][rise] = found
    return table


def ion_row(cell, rows=None):
    """The least current that the cell's ion rows ask under either edge, in mA."""
    rows = bounds(cell) if rows is None else rows
    lows = [low for key in (("pulse", "ion_ma"), ("edge", "ion_ma")) for _, low, _, _ in rows.get(key, []) if low is not None]
    if not lows:
        raise tech.EvracError(f"limits: no min on pulse.{cell}_ion_ma or edge.{cell}_ion_ma, allowed: the locked ion rows")
    return float(max(lows))


def window(table, cell, least_ma):
    """The slowest listed rise up to which every listed rise gives at least least_ma at every corner, or None."""
    corners = list(table)
    rises = sorted({rise for corner in corners for rise in table[corner]})
    if not corners or not rises:
        raise tech.EvracError(f"window: no runs of {cell}, allowed: the window study at each corner")
    widest = None
    for rise in rises:
        values = [table[corner].get(rise, {}).get(cell) for corner in corners]
        if any(value is None for value in values):
            raise tech.EvracError(f"window: no figure of {cell} at {rise} ns at every corner, allowed: the whole study")
        if not all(isinstance(value, float) and value >= least_ma for value in values):
            break
        widest = rise
    return widest


def agreed(windows, rises, source="window bench"):
    """The study's windows, where the window bench holds each clamp at exactly its window."""
    for cell, widest in windows.items():
        if widest is None:
            raise tech.EvracError(f"window: {cell} gives its ion row at no listed rise, allowed: a clamp with a window "
                                  f"of at least {RISES_NS[0]} ns")
        if abs(rises[cell] - widest) > 1e-6 * widest:
            raise tech.EvracError(f"window: the {source} holds {cell} at {rises[cell]:g} ns and the study found "
                                  f"{widest:g} ns, allowed: the bench at the study's window")
    return windows


def matches(table, rises, bench, agreement=AGREEMENT):
    """The study at each bench rise against signoff's own window figure: {cell: {corner: mA or Refusal}}."""
    for cell, by_corner in bench.items():
        for corner, value in by_corner.items():
            rerun = table[corner][rises[cell]][cell]
            if isinstance(value, Refusal) or isinstance(rerun, Refusal):
                if type(value) is not type(rerun):
                    raise tech.EvracError(f"window: {cell} at {corner} is {value} in the bench and {rerun} in the study, "
                                          "allowed: the same result")
                continue
            if abs(rerun - value) > agreement * abs(value):
                raise tech.EvracError(f"window: {cell} at {corner} gives {rerun:.4g} mA in the study and {value:.4g} mA in "
                                      f"the bench at {rises[cell]:g} ns, allowed: within {agreement:.0%}")
    return table


def plot(table, cells, least, target, words):
    shown = Figure(figsize=(8, 5))
    axes = shown.subplots()
    for number, cell in enumerate(cells):
        for corner, style in zip(table, ("-", "--")):
            rises = sorted(table[corner])
            points = [(rise, table[corner][rise][cell]) for rise in rises if isinstance(table[corner][rise][cell], float)]
            axes.plot([rise for rise, _ in points], [value for _, value in points], style, marker="o", color=f"C{number}",
                      label=f"{cell}, {corner_word(corner)}")
        axes.axhline(least[cell], color=f"C{number}", linestyle=":", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("rise time of the 2.5 V edge, ns")
    axes.set_ylabel("peak supply current over the pulse, mA")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    shown.suptitle(f"detection window, 2.5 V behind 50 ohm from a powered supply, {words}")
    shown.tight_layout()
    shown.savefig(target, dpi=110)

