import datetime
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from evrac import rst, spice, tech

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "tlu"
REPORT = ROOT / "doc" / "tlu.rst"
PLOT = "tlu_waves.png"

GRID_V = (1.5, 2, 3, 5, 10, 20, 50, 100, 200, 500, 1000)
STUDY_OHMS = (0, 5, 10, 20, 30)
BENCH_OHMS = 5
VDD = 1.2
MAX_STEP_NS = 5
BISECTIONS = 4

# JEDEC criterion as the book quotes it; the factor only matters above 25 mA
LATCH_FACTOR = 1.4
LATCH_MARGIN_A = 10e-3

# a run that draws more before the switch did not start from the off state
NOMINAL_LIMIT_A = 1e-6

# stands for "no latch up to 1 kV", beyond the grid so that no reader takes it for a level
NO_LATCH_V = 10000.0

CLAMPS = ("ev_clamp_rc_dh",)
FAULT = "rc_with_feedback"
FAULT_PATCH = ROOT / "tests" / "faults" / f"{FAULT}.patch"
FAULT_LABEL = f"ev_clamp_rc_dh with {FAULT}"

DECK = """* tlu: {cell}, 200 pF at {level:g} V through {ohms:g} ohm and 1.3 uH onto VDD
{header}
.include {netlist}

* supply behind 1 ohm and 1 uH, ramped from 0
Vsupply supply 0 pwl(0 0 10u {vdd:g})
Rsupply supply feed 1
Lsupply feed vdd 1u
Cdecouple vdd 0 1n
Xdut vdd 0 {cell}

* charged capacitor, switched onto VDD at 30 us
Ccharge charge 0 200p
.ic v(charge)={level:g}
Vclose close 0 pwl(0 0 30u 0 30.001u 1)
Sring charge {ring} close 0 ring_switch
.model ring_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
{series}Lring coil vdd 1.3u

.tran 1n 50u 0 {step:g}n
.meas tran inom find par('-i(Vsupply)') at=29.99u
.meas tran ilate find par('-i(Vsupply)') at=50u
.meas tran vddmax max v(vdd) from=29.99u to=50u
.meas tran vddmin min v(vdd) from=29.99u to=50u

.control
set num_threads=1
run
{waves}quit
.endc
.end
"""

WAVES = "let isupply = -i(Vsupply)\nlet iring = i(Lring)\nwrdata waves.txt v(vdd) isupply iring\n"

MEASURES = ("inom", "ilate", "vddmax", "vddmin")
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small"
                    r"|unknown subckt|could not find|no such command", re.I | re.M)


class NotOff(tech.EvracError):
    """A run whose supply current before the switch says the cell was not off."""


def deck(cell, netlist, level, ohms, header, vdd=VDD, step_ns=MAX_STEP_NS, waves=False):
    if not level or abs(level) > GRID_V[-1]:
        raise tech.EvracError(f"level: {level!r} V, allowed: not 0, up to {GRID_V[-1]:g} V of either sign")
    if not 0 <= ohms <= 1e3:
        raise tech.EvracError(f"ohms: {ohms!r}, allowed: 0 to 1000")
    if not 0 < step_ns <= MAX_STEP_NS:
        raise tech.EvracError(f"step_ns: {step_ns!r}, allowed: above 0 up to {MAX_STEP_NS}")
    series = f"Rring ring coil {ohms:g}\n" if ohms else ""
    return DECK.format(cell=cell, netlist=netlist, level=level, ohms=ohms, header=header, vdd=vdd, step=step_ns,
                       ring="ring" if ohms else "coil", series=series, waves=WAVES if waves else "")


def header(corner):
    """Models, seed and temperature of a locked corner, for runs outside signoff."""
    models = spice.corner_models(tech.kit_root(), corner["process"], corner["res"], corner["temp"], corner.get("cap", "typ"))
    return ".option seed=1\n" + models


def read_log(text, source="log"):
    """The four measures of one run, in A and V; an empty, failed or garbled log is refused."""
    if not text or not text.strip():
        raise tech.EvracError(f"{source}: empty, allowed: the log of a finished tlu run")
    failed = ERRORS.search(text)
    if failed:
        raise tech.EvracError(f"{source}: ngspice printed '{failed.group(0).strip()}', allowed: a run with no error")
    found = {}
    for name in MEASURES:
        match = re.search(r"^\s*" + name + r"\s*=\s*(" + spice.FIGURE + r")(?:\s|$)", text, re.M)
        if not match:
            raise tech.EvracError(f"{source}: no '{name} = number' line, allowed: a finished tlu run")
        found[name] = float(match.group(1))
    return found


def threshold(inom):
    return max(LATCH_FACTOR * inom, inom + LATCH_MARGIN_A)


def latched(inom, ilate):
    return ilate >= threshold(inom)


def judge(inom, ilate):
    """Latched or not; a run that was not off before the switch counts as neither."""
    if abs(inom) > NOMINAL_LIMIT_A:
        raise NotOff(f"inom: {inom * 1e6:.4g} uA, allowed: up to {NOMINAL_LIMIT_A * 1e6:g} uA in either sense")
    return latched(inom, ilate)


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


def folder_name(point):
    sign = "p" if point["level"] > 0 else "n"
    step = "" if point["step_ns"] == MAX_STEP_NS else f"_step{point['step_ns']:g}ns"
    return f"{point['label'].replace(' ', '_')}/{point['corner']}/r{point['ohms']:g}_{sign}{abs(point['level']):.4g}{step}"


def run_point(point, own_init=True):
    """One ngspice run in its own folder; returns the point with its measures and verdict."""
    folder = Path(point["folder"])
    text = deck(point["cell"], point["netlist"], point["level"], point["ohms"], point["header"], point["vdd"],
                point["step_ns"], point.get("waves", False))
    if folder.exists():
        shutil.rmtree(folder)
    output, code = spice.ngspice(folder, "tlu", text, init=own_init)
    if code != 0:
        raise tech.EvracError(f"ngspice: exit {code} in {folder}, allowed: a finished run")
    measured = read_log(output, folder / "tlu.log")
    result = {key: value for key, value in point.items() if key not in ("header", "netlist")}
    result.update(measured)
    try:
        result["latched"] = judge(measured["inom"], measured["ilate"])
    except NotOff as error:
        result["latched"], result["refused"] = None, str(error)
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


def grid_points(cell, netlist, corner, head, vdd, ohms, runs, step_ns=MAX_STEP_NS, levels=None, label=None):
    points = []
    for level in levels or [sign * level for sign in (1, -1) for level in GRID_V]:
        point = {"cell": cell, "label": label or cell, "netlist": str(netlist), "corner": corner, "header": head,
                 "vdd": vdd, "ohms": ohms, "level": level, "step_ns": step_ns}
        point["folder"] = str(Path(runs) / folder_name(point))
        points.append(point)
    return points


def subcircuits(netlist):
    path = Path(netlist)
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", spice.read_netlist(path))
    if not names:
        raise tech.EvracError(f"netlist: {path} defines no subcircuit, allowed: the cells that signoff extracted")
    return names


def bench():
    """The signoff command: the grid at R = 5 ohm for every cell of $SIGNOFF_NETLIST at one corner."""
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

    cells = subcircuits(netlist)
    points = [point for cell in cells for point in grid_points(cell, netlist.resolve(), corner, head, vdd, BENCH_OHMS, runs)]
    started = datetime.datetime.now()
    results = run_all(points, own_init=False)
    for cell in cells:
        mine = [result for result in results if result["cell"] == cell]
        refused = [result for result in mine if result.get("refused")]
        if refused:
            print(f"{cell}: {len(refused)} runs not off before the switch, first at {refused[0]['level']:+g} V "
                  f"({refused[0]['refused']}), so no figure is printed")
            continue
        for name, value in figures(cell, mine).items():
            print(f"{name} = {value:.6g}")
    seconds = (datetime.datetime.now() - started).total_seconds()
    print(f"tlu at {corner}: {len(points)} runs in {seconds:.0f} s", file=sys.stderr)
    return 0


def fault_netlist(runs=RUNS, patch=FAULT_PATCH, cell="ev_clamp_rc_dh"):
    """The clamp with the planted feedback fault, built and extracted in a patched copy of the project."""
    patch = Path(patch)
    if not patch.is_file():
        raise tech.EvracError(f"patch: {patch} is missing, allowed: a planted fault in tests/faults")
    copy = Path(runs) / "fault" / patch.stem
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    steps = (["patch", "-p1", "--quiet", "-i", str(patch.resolve())],
             ["klayout", "-zz", "-r", "evrac/build.py", "-rd", f"cell={cell}"],
             ["signoff", "extract", "signoff/evrac.toml", cell])
    for step in steps:
        done = subprocess.run(step, cwd=copy, capture_output=True, text=True)
        if done.returncode != 0:
            raise tech.EvracError(f"fault copy: '{' '.join(step[:2])}' exit {done.returncode} in {copy}, allowed: a clean build")
    return copy / "build" / "extracted" / f"{cell}.spice"


def groups(results):
    """Results by cell, corner, resistance and polarity."""
    found = {}
    for result in results:
        key = (result["label"], result["corner"], result["ohms"], 1 if result["level"] > 0 else -1)
        found.setdefault(key, []).append(result)
    return found


def bracket(results):
    """Highest unlatched and lowest latching level of one polarity's grid, or None where nothing latched."""
    hit = lowest(result["level"] for result in results if result["latched"])
    if hit is None:
        return None
    below = [result["level"] for result in results if abs(result["level"]) < abs(hit)]
    return (max(below, key=abs) if below else 0.0), hit


def study(designs, corners, ohms=STUDY_OHMS, runs=RUNS, workers=None, progress=None):
    """Every design at every corner and resistance, the grid of both polarities, then bisection below each latch."""

    # own copies, so that a later signoff extract cannot change a netlist under the runs
    copies = Path(runs) / "netlists"
    copies.mkdir(parents=True, exist_ok=True)
    for label, (cell, netlist) in list(designs.items()):
        copy = copies / f"{label.replace(' ', '_')}.spice"
        copy.write_text(spice.read_netlist(netlist))
        designs = {**designs, label: (cell, copy)}

    points = []
    for label, (cell, netlist) in designs.items():
        for corner_name, corner in corners.items():
            head = header(corner)
            for resistance in ohms:
                points += grid_points(cell, Path(netlist).resolve(), corner_name, head, VDD, resistance, runs, label=label)
    results = run_all(points, workers, progress)

    # four bisection steps below each lowest latching level, all groups at once
    brackets = {key: found for key, members in groups(results).items() if (found := bracket(members))}
    for _ in range(BISECTIONS):
        probes = []
        for key, (low, high) in brackets.items():
            label, corner_name, resistance, _ = key
            cell, netlist = designs[label]
            probes += [(key, point) for point in grid_points(cell, Path(netlist).resolve(), corner_name, header(corners[corner_name]),
                                                            VDD, resistance, runs, levels=[round((low + high) / 2, 4)], label=label)]
        for (key, _), result in zip(probes, run_all([point for _, point in probes], workers, progress)):
            results.append(result)
            low, high = brackets[key]
            brackets[key] = (low, result["level"]) if result["latched"] else (result["level"], high)
    return results, brackets


def commit():
    """The commit of the run, and whether the tree held changes beside it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise tech.EvracError(f"git: no commit in {ROOT}, allowed: a clone of the project")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def level_text(level):
    return "none up to 1 kV" if level is None else f"{level:+.4g} V"


def rows(results, brackets):
    table = []
    for key, members in groups(results).items():
        grid = [member for member in members if abs(member["level"]) in GRID_V]
        label, corner, ohms, sign = key
        bisected = brackets.get(key)
        table.append({
            "label": label, "corner": corner, "ohms": ohms, "polarity": "+" if sign > 0 else "-",
            "grid": lowest(member["level"] for member in grid if member["latched"]),
            "bisected": bisected[1] if bisected else None,
            "vddmax": max(member["vddmax"] for member in members),
            "vddmin": min(member["vddmin"] for member in members),
        })
    return table


def table_lines(table, label):
    header = ("corner", "R (ohm)", "polarity", "lowest latching level, grid", "after bisection", "highest VDD", "lowest VDD")
    lines = [(row["corner"], f"{row['ohms']:g}", row["polarity"], level_text(row["grid"]), level_text(row["bisected"]),
              f"{row['vddmax']:.3g} V", f"{row['vddmin']:.3g} V")
             for row in table if row["label"] == label]
    return rst.table(header, lines)


def plot(latched_run, unlatched_run, target):
    try:
        import matplotlib
    except ImportError:
        raise tech.EvracError("matplotlib: not installed, allowed: make tlu installs it")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for run, words in ((unlatched_run, "not latched"), (latched_run, "latched")):
        waves = Path(run["folder"]) / "waves.txt"
        if not waves.is_file():
            raise tech.EvracError(f"waves: {waves} is missing, allowed: a run with waves=True")
        columns = [line.split() for line in waves.read_text().splitlines() if line.strip()]
        time = [float(column[0]) * 1e6 for column in columns]
        words = f"{run['label']}, {words}"
        top.plot(time, [float(column[1]) for column in columns], label=words)
        bottom.plot(time, [float(column[3]) * 1e3 for column in columns], label=words)
    top.set_ylabel("VDD (V)")
    bottom.set_ylabel("supply current (mA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(29.5, 50)
    top.legend(fontsize=8)
    top.set_title(f"{latched_run['level']:+g} V, {latched_run['ohms']:g} ohm, {latched_run['corner']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def report(table, results, run, plot_name):
    runs = len(results)
    largest = max(abs(result["inom"]) for result in results) * 1e9
    text = f"""
        The transient-latchup bench follows the component-level setup of the book (Transient-Induced
        Latchup in CMOS Integrated Circuits, sections 3.2 and 3.6). A 1.2 V supply behind 1 ohm and 1 uH
        ramps VDD from 0 in 10 us. VDD carries the cell under test and 1 nF of decoupling, which stands
        for the rest of a chip. At 30 us a 200 pF capacitor, charged to the level under test, is switched
        onto VDD through R and 1.3 uH. Inom is the supply current at 29.99 us and the current is read
        again at 50 us, after the ring has died away. A cell counts as latched when that current is at
        least max(1.4 x Inom, Inom + 10 mA), the JEDEC criterion as the book quotes it (sections 6.2.2
        and 6.2.3). A run whose Inom exceeds 1 uA in either sense did not start from the off state and is
        refused. The grid is 1.5, 2, 3, 5, 10, 20, 50, 100, 200, 500 and 1000 V of each polarity, the
        maximum time step is {MAX_STEP_NS} ns, and every ngspice run uses one thread in its own folder."""
    models = """
        The kit's models hold no parasitic bipolar, so a clamp with no feedback path cannot latch in them.
        ev_clamp_rc_dh has one DC state at 1.2 V, and its rows read none up to 1 kV at every corner and
        resistance. They record the bench and the peak VDD that the cell sees, and are no evidence of
        latchup immunity in silicon, where the clamp's parasitic NPN and the wells' PNP are present."""
    bisection = """
        signoff runs the grid at R = 5 ohm as the spec rows tlu_*. This study adds R = 0, 10, 20 and
        30 ohm and four bisection steps between the highest level that did not latch and the lowest
        that did, of each polarity. Below the first grid level the bisection starts from 0 V, a
        discharged capacitor, so a level between 0 and 1.2 V is a step below the supply. With R = 0
        the switch's 1 mohm is the only series resistance. The highest and lowest VDD are taken over
        every run of a row."""
    fault = f"""
        The planted fault {FAULT} (tests/faults/{FAULT}.patch) gives ev_clamp_rc_dh a feedback nmos from
        rc to VSS, gated by gate. Once the clamp gate rises, that nmos holds rc low, so the clamp stays
        on after the trigger has timed out. Its rows show that the bench can see a latch, and signoff's
        fault entry {FAULT} must fail the row tlu_rc."""
    run_text = f"""
        These tables were written on {run['date']} by python3 evrac/tlu.py study (make tlu) at commit
        {run['commit']}, from {runs} ngspice runs on the netlists that signoff extract writes, with the
        kit's models at each locked corner. No run was refused, and the largest |Inom| was
        {largest:.3g} nA."""
    refused = sum(1 for result in results if result.get("refused"))
    if refused:
        run_text = run_text.replace("No run was refused", f"{refused} runs were refused")

    lines = ["Transient latchup", "=================", "",
             ".. generated by evrac/tlu.py (make tlu); do not edit", ""]
    lines += rst.paragraph(text) + rst.paragraph(models) + rst.paragraph(bisection)
    lines += ["ev_clamp_rc_dh", "--------------", ""] + table_lines(table, "ev_clamp_rc_dh")
    lines += [f"Planted fault {FAULT}", "-" * len(f"Planted fault {FAULT}"), ""] + rst.paragraph(fault)
    lines += table_lines(table, FAULT_LABEL)
    lines += [f".. image:: {plot_name}", "", *rst.paragraph(f"""
        VDD and supply current of ev_clamp_rc_dh and of the planted fault at the same point,
        {run['plot']}. The fault's supply current stays near 25 mA after the ring, the clean clamp's
        returns to its leakage.""")]
    lines += ["Run", "---", ""] + rst.paragraph(run_text)
    return "\n".join(lines)


def main(argv):
    if argv[:1] == ["bench"] and len(argv) == 1:
        return bench()
    if argv[:1] != ["study"] or len(argv) != 1:
        raise tech.EvracError(f"arguments: {' '.join(argv) or 'none'}, allowed: bench or study")

    corners = spice.corners()
    designs = {cell: (cell, ROOT / "build" / "extracted" / f"{cell}.spice") for cell in CLAMPS}
    for cell, netlist in designs.values():
        spice.read_netlist(netlist)
    designs[FAULT_LABEL] = ("ev_clamp_rc_dh", fault_netlist())

    # the run is named by the tree it started from
    run = {"date": datetime.date.today().isoformat(), "commit": commit()}

    def progress(count, total, result):
        state = "refused" if result.get("refused") else ("latched" if result["latched"] else "not latched")
        print(f"[{count}/{total}] {result['label']} {result['corner']} {result['ohms']:g} ohm "
              f"{result['level']:+.4g} V: {state}", file=sys.stderr, flush=True)

    results, brackets = study(designs, corners, progress=progress)
    table = rows(results, brackets)

    # one latched and one clean run at the fault's lowest latching grid level, typical corner, bench resistance
    typical = next(name for name, corner in corners.items() if corner["process"] == "tt")
    chosen = [row for row in table if row["label"] == FAULT_LABEL and row["corner"] == typical
              and row["ohms"] == BENCH_OHMS and row["grid"] is not None]
    if not chosen:
        raise tech.EvracError(f"{FAULT}: no latch at {typical} and {BENCH_OHMS} ohm, allowed: a fault that latches")
    level = lowest([row["grid"] for row in chosen if row["grid"] > 0] or [row["grid"] for row in chosen])
    pair = []
    for label in (FAULT_LABEL, "ev_clamp_rc_dh"):
        cell, netlist = designs[label]
        point = grid_points(cell, Path(netlist).resolve(), typical, header(corners[typical]), VDD, BENCH_OHMS,
                            RUNS / "plot", levels=[level], label=label)[0]
        point["waves"] = True
        pair.append(run_point(point))
    plot(pair[0], pair[1], ROOT / "doc" / PLOT)

    run["plot"] = f"{level:+g} V through {BENCH_OHMS} ohm at {typical}"
    REPORT.write_text(report(table, results, run, PLOT))
    (RUNS / "results.json").write_text(json.dumps(results, indent=1))
    print(f"wrote {REPORT.relative_to(ROOT)} and doc/{PLOT} from {len(results)} runs")
    return 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
