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

from evrac import macromodel, rst, spice, tech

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

# ngspice can stop on the switch's edge with "timestep too small" at one maximum step and pass at
# another, so such a run is made again at these finer steps, each in a folder of its own
RETRY_STEPS_NS = (2.5, 1.0)

# JEDEC criterion as the book quotes it; the factor only matters above 25 mA
LATCH_FACTOR = 1.4
LATCH_MARGIN_A = 10e-3

# a run that draws more before the switch did not start from the off state
NOMINAL_LIMIT_A = 1e-6

# a cell that damps nothing leaves the ring of R = 0 running at 50 us, so the current read there swings by more
# than the latch margin with the ring's phase; a run whose current still swings by over a tenth of that margin
# in its last microsecond is refused
RING_LIMIT_A = 1e-3

# stands for "no latch up to 1 kV", beyond the grid so that no reader takes it for a level
NO_LATCH_V = 10000.0

# the bench's netlist with parallel devices merged, beside signoff's cells.spice in its run folder
BENCH_NETLIST = "cells_merged.spice"

# the two RC clamps have no feedback path; the feedback clamp is the latch of the book's Table 8.1
FEEDBACK_CLAMP = "ev_clamp_fb_dh"
SCR = "ev_scr_qn_dh"
CLAMPS = ("ev_clamp_rc_dh", "ev_clamp_rc_dh_x2", FEEDBACK_CLAMP, "ev_clamp_ggn_dh", SCR)
GROUNDED_GATE = "ev_clamp_ggn_dh"
FAULT = "rc_with_feedback"
FAULT_PATCH = ROOT / "tests" / "faults" / f"{FAULT}.patch"
FAULT_LABEL = f"ev_clamp_rc_dh with {FAULT}"

# the grounded-gate clamp conducts only through the parasitic NPN that the kit's models lack, so the study
# runs it a second time with the macromodel of models/ beside the extracted cell
MACROMODEL = macromodel.MODEL
MACROMODEL_CELL = macromodel.SUBCKT
MACROMODEL_LABEL = f"{GROUNDED_GATE} with its NPN macromodel"

# the SCR runs with its two-transistor model at the model's own share of the inserted NPN
SCR_LABEL = f"{SCR} with its SCR macromodel"

DECK = """* tlu: {cell}, 200 pF at {level:g} V through {ohms:g} ohm and 1.3 uH onto VDD
{header}
.include {netlist}

* supply behind 1 ohm and 1 uH, ramped from 0
Vsupply supply 0 pwl(0 0 10u {vdd:g})
Rsupply supply feed 1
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

.tran 1n 50u 0 {step:g}n
.meas tran inom find par('-i(Vsupply)') at=29.99u
.meas tran ilate find par('-i(Vsupply)') at=50u
.meas tran vddmax max v(vdd) from=29.99u to=50u
.meas tran vddmin min v(vdd) from=29.99u to=50u
.meas tran iswing pp par('-i(Vsupply)') from=49u to=50u

.control
set num_threads=1
run
{waves}quit
.endc
.end
"""

WAVES = "let isupply = -i(Vsupply)\nlet iring = i(Lring)\nwrdata waves.txt v(vdd) isupply iring\n"

# the four figures of a run, and the swing of its current in the last microsecond, which only judges it
FIGURES = ("inom", "ilate", "vddmax", "vddmin")
MEASURES = FIGURES + ("iswing",)
STALLED = re.compile(r"timestep too small", re.I)
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small"
                    r"|unknown subckt|could not find|no such command", re.I | re.M)


class NotOff(tech.EvracError):
    """A run whose supply current before the switch says the cell was not off, or whose ring has not died away
    when the current is read, so that its read says nothing either way."""


def deck(cell, netlist, level, ohms, header, vdd=VDD, step_ns=MAX_STEP_NS, waves=False, nodes="vdd 0"):
    if not level or abs(level) > GRID_V[-1]:
        raise tech.EvracError(f"level: {level!r} V, allowed: not 0, up to {GRID_V[-1]:g} V of either sign")
    if not 0 <= ohms <= 1e3:
        raise tech.EvracError(f"ohms: {ohms!r}, allowed: 0 to 1000")
    if not 0 < step_ns <= MAX_STEP_NS:
        raise tech.EvracError(f"step_ns: {step_ns!r}, allowed: above 0 up to {MAX_STEP_NS}")
    series = f"Rring ring coil {ohms:g}\n" if ohms else ""
    return DECK.format(cell=cell, netlist=netlist, level=level, ohms=ohms, header=header, vdd=vdd, step=step_ns,
                       ring="ring" if ohms else "coil", series=series, waves=WAVES if waves else "", nodes=nodes)


def header(corner):
    """Models, seed and temperature of a locked corner, for runs outside signoff."""
    models = spice.corner_models(tech.kit_root(), corner["process"], corner["res"], corner["temp"], corner.get("cap", "typ"))
    return ".option seed=1\n" + models


def read_log(text, source="log"):
    """The measures of one run, in A and V; an empty, failed or garbled log is refused."""
    spice.refuse_failed_log(text, ERRORS, source, "tlu")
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


def judge(inom, ilate, iswing):
    """Latched or not; a run that was not off before the switch, or still rings when it is read, counts as neither."""
    if abs(inom) > NOMINAL_LIMIT_A:
        raise NotOff(f"inom: {inom * 1e6:.4g} uA, allowed: up to {NOMINAL_LIMIT_A * 1e6:g} uA in either sense")
    if iswing > RING_LIMIT_A:
        raise NotOff(f"iswing: {iswing * 1e3:.4g} mA from 49 to 50 us, allowed: up to {RING_LIMIT_A * 1e3:g} mA")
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


def tries(folder, step_ns):
    """Each step a run may be made at, with its folder, in the order tried."""
    steps = [step_ns, *(step for step in RETRY_STEPS_NS if step < step_ns)]
    return [(step, Path(folder if step == step_ns else f"{folder}_step{step:g}ns")) for step in steps]


def finished_log(folder, step_ns=MAX_STEP_NS):
    """The measures of a run that run_point made, from the try that finished, and that try's folder."""
    attempts = tries(folder, step_ns)
    for step, place in attempts:
        path = place / "tlu.log"
        if not path.is_file():
            raise tech.EvracError(f"tlu: {path} is missing, allowed: a run of the tlu bench or of make tlu")
        text = path.read_text()
        if step != attempts[-1][0] and STALLED.search(text):
            continue
        return read_log(text, path), place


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
        measured = read_log(log, folder / "tlu.log")
        break
    result = {key: value for key, value in point.items() if key not in ("header", "netlist")}
    result.update(measured)
    if step != point["step_ns"]:
        result.update(retry_step_ns=step, folder=str(folder))
    try:
        result["latched"] = judge(measured["inom"], measured["ilate"], measured["iswing"])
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


def grid_points(cell, netlist, corner, head, vdd, ohms, runs, step_ns=MAX_STEP_NS, levels=None, label=None, nodes="vdd 0"):
    points = []
    for level in levels or [sign * level for sign in (1, -1) for level in GRID_V]:
        point = {"cell": cell, "label": label or cell, "netlist": str(netlist), "corner": corner, "header": head,
                 "vdd": vdd, "ohms": ohms, "level": level, "step_ns": step_ns, "nodes": nodes}
        point["folder"] = str(Path(runs) / folder_name(point))
        points.append(point)
    return points


def top_cells(text, source="netlist"):
    """The top cells of a netlist and their ports, in the order defined.

    A subcircuit that another one instantiates is a part, not a cell. A second definition of a name is
    dropped, because ngspice keeps the first."""
    found, parts, inside = {}, set(), []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line.strip())[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1])
            found.setdefault(words[1].lower(), (words[1], words[2:]))
        elif first.startswith(".ends") and inside:
            inside.pop()
        elif inside and first[0] == "x" and len(words) > 1:
            parts.add(words[-1].lower())
    cells = dict(pair for key, pair in found.items() if key not in parts)
    if not cells:
        raise tech.EvracError(f"netlist: {source} defines no subcircuit, allowed: the cells that signoff extracted")
    return cells


def supply_nodes(cell, ports):
    """The deck's nodes for a cell's ports, VDD on vdd and VSS on ground, in the cell's own order."""
    wired = {"vdd": "vdd", "vss": "0"}
    if sorted(port.lower() for port in ports) != ["vdd", "vss"]:
        raise tech.EvracError(f"ports: {cell} has {' '.join(ports) or 'none'}, allowed: VDD and VSS in either order")
    return " ".join(wired[port.lower()] for port in ports)


# the kit's MOS and poly resistor subcircuits take m; others, such as cap_cmim and npn13G2, do not,
# so their instances are kept as they are
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
AREAS = ("ad", "as", "pd", "ps")
OTHER_END = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# the kit's MOS model computes all four areas from w, l and ng when as is at most this
GIVEN_AREA = 1e-50

PARAMETER = re.compile(r"([A-Za-z_]\w*)=(\S+)")


def device_line(line, source):
    """Name, nodes, model and parameters of one X line; any other shape is refused."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, named = words[:first], words[first:]
    refused = tech.EvracError(f"netlist: {source} has the line '{line.strip()}', "
                              "allowed: Xname, its nodes, its model and name=value parameters")
    if len(positional) < 3:
        raise refused
    parameters = {}
    for word in named:
        found = PARAMETER.fullmatch(word)
        if not found or found.group(1).lower() in parameters:
            raise refused
        parameters[found.group(1).lower()] = found.group(2)
    model = positional[-1].lower()
    if model in MOS_MODELS and len(positional) != 6:
        raise refused
    numbers = ("m", *AREAS) if model in MOS_MODELS else ("m",) if model in RESISTOR_MODELS else ()
    for name in numbers:
        try:
            spice.spice_number(parameters.get(name, "0"))
        except tech.EvracError:
            raise refused
    return {"line": line, "name": positional[0], "nodes": positional[1:-1], "model": positional[-1],
            "parameters": parameters}


def value_key(text):
    try:
        return spice.spice_number(text)
    except tech.EvracError:
        return text.lower()


def orientations(device):
    """The ways a device may be written: as it is and, for a MOS whose areas are both given, with drain and source swapped."""
    found = [device]
    parameters = device["parameters"]
    if device["model"].lower() in MOS_MODELS and all(spice.spice_number(parameters.get(name, "0")) > GIVEN_AREA
                                                     for name in ("ad", "as")):
        drain, gate, source, bulk = device["nodes"]
        swapped = {OTHER_END.get(name, name): value for name, value in parameters.items()}
        found.append({**device, "nodes": [source, gate, drain, bulk], "parameters": swapped})
    return found


def merge_key(device):
    model = device["model"].lower()
    parameters = device["parameters"]
    kept = tuple(sorted((name, value_key(value)) for name, value in parameters.items()
                        if model not in MOS_MODELS or name not in AREAS))
    given = model in MOS_MODELS and spice.spice_number(parameters.get("as", "0")) > GIVEN_AREA
    return model, tuple(node.lower() for node in device["nodes"]), kept, given


def merged_line(devices):
    """One instance for parallel devices: m times their number, and each area their mean, which keeps the sums."""
    if len(devices) == 1:
        return devices[0]["line"]
    first = devices[0]
    parameters = dict(first["parameters"])
    if first["model"].lower() in MOS_MODELS:
        for name in AREAS:
            if any(name in device["parameters"] for device in devices):
                total = sum(spice.spice_number(device["parameters"].get(name, "0")) for device in devices)
                parameters[name] = f"{total / len(devices):.10g}"
    parameters["m"] = f"{spice.spice_number(parameters.get('m', '1')) * len(devices):.10g}"
    words = [first["name"], *first["nodes"], first["model"], *(f"{name}={value}" for name, value in parameters.items())]
    return " ".join(words)


def merge_parallel(text, source="netlist"):
    """The netlist with the parallel devices of each subcircuit merged into one instance.

    Only instances of one MOS or poly resistor model with the same nodes and parameters merge. A MOS
    whose ad and as are both given may match with drain and source swapped, its areas going with their
    nodes. One with as = 0, whose areas the kit's model computes from the geometry, merges only with
    others of as = 0. Lines outside a subcircuit and every other line are kept."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    output, groups, scopes = [], {}, []
    for number, line in enumerate(lines):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            scopes.append(number)
        elif first.startswith(".ends") and scopes:
            scopes.pop()
        elif scopes and first.startswith("x"):
            device = device_line(line, source)
            if device["model"].lower() in MOS_MODELS + RESISTOR_MODELS:
                written = {}
                for way in orientations(device):
                    written.setdefault((scopes[-1], merge_key(way)), way)
                key = next((key for key in written if key in groups), None)
                if key is None:
                    key = next(iter(written))
                    groups[key] = []
                    output.append(groups[key])
                groups[key].append(written[key])
                continue
        output.append(line)
    return "\n".join(item if isinstance(item, str) else merged_line(item) for item in output) + "\n"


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
    points = []
    for cell, nodes in wiring.items():
        points += grid_points(cell, reduced.resolve(), corner, head, vdd, BENCH_OHMS, runs, nodes=nodes)
    started = datetime.datetime.now()
    results = run_all(points, own_init=False)
    for line in cell_lines(cells, results):
        print(line)
    for line in retry_lines(results):
        print(line, file=sys.stderr)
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


def with_macromodel(netlist, folder, cell=GROUNDED_GATE, model=MACROMODEL, model_cell=MACROMODEL_CELL, combined=None):
    """A netlist holding the extracted cell and the macromodel side by side in one subcircuit; its cell and path."""
    model = Path(model)
    if not model.is_file():
        raise tech.EvracError(f"macromodel: {model} is missing, allowed: the ESD macromodel in models/")
    if not re.search(r"^\s*\.subckt\s+" + re.escape(model_cell) + r"\s+VDD\s+VSS(\s+\w+=\S+)*\s*$", model.read_text(), re.I | re.M):
        raise tech.EvracError(f"macromodel: {model} defines no subcircuit '{model_cell} VDD VSS', allowed: the clamp's macromodel")
    text = spice.read_netlist(netlist)
    if cell not in top_cells(text, netlist):
        raise tech.EvracError(f"netlist: {netlist} has no top cell {cell}, allowed: a netlist whose top cells include {cell}")
    combined = combined or f"{cell}_esd"
    wrapper = (f"{text.rstrip()}\n\n* the parasitic bipolars beside the kit's devices\n.include {model.resolve()}\n"
               f".subckt {combined} VDD VSS\nXcell VDD VSS {cell}\nXnpn VDD VSS {model_cell}\n.ends {combined}\n")
    path = Path(folder) / f"{combined}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(wrapper)
    return combined, path


def groups(results):
    """Results by cell, corner, resistance and polarity."""
    found = {}
    for result in results:
        key = (result["label"], result["corner"], result["ohms"], 1 if result["level"] > 0 else -1)
        found.setdefault(key, []).append(result)
    return found


def bracket(results):
    """Highest unlatched and lowest latching level of one polarity's grid, or None where nothing latched.

    A grid with a refused run has no bracket, since a refused run says nothing either way."""
    if any(result.get("refused") for result in results):
        return None
    hit = lowest(result["level"] for result in results if result["latched"])
    if hit is None:
        return None
    below = [result["level"] for result in results if abs(result["level"]) < abs(hit)]
    return (max(below, key=abs) if below else 0.0), hit


def own_copies(designs, folder):
    """Each design's netlist copied into folder as extracted and with its parallel devices merged; the merged copies
    and each cell's supply nodes.

    The runs include the copies, so that a later signoff extract cannot change a netlist under them."""
    texts, wiring = {}, {}
    for label, (cell, netlist) in designs.items():
        text = spice.read_netlist(netlist)
        cells = top_cells(text, netlist)
        if cell not in cells:
            raise tech.EvracError(f"netlist: {netlist} has no top cell {cell}, allowed: a netlist whose top cells include {cell}")
        wiring[label] = supply_nodes(cell, cells[cell])
        texts[label] = text, merge_parallel(text, netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = {}
    for label, (text, merged) in texts.items():
        copy_path(folder, label).write_text(text)
        copy_path(folder, label, "_merged").write_text(merged)
        copies[label] = designs[label][0], copy_path(folder, label, "_merged").resolve()
    return copies, wiring


def copy_path(folder, label, suffix=""):
    return Path(folder) / f"{label.replace(' ', '_')}{suffix}.spice"


def study(designs, corners, ohms=STUDY_OHMS, runs=RUNS, workers=None, progress=None):
    """Every design at every corner and resistance, the grid of both polarities, then bisection below each latch."""

    designs, wiring = own_copies(designs, Path(runs) / "netlists")

    def points_of(label, corner_name, resistance, levels=None):
        cell, netlist = designs[label]
        return grid_points(cell, netlist, corner_name, header(corners[corner_name]), VDD, resistance, runs, levels=levels,
                           label=label, nodes=wiring[label])

    points = [point for label in designs for corner_name in corners for resistance in ohms
              for point in points_of(label, corner_name, resistance)]
    results = run_all(points, workers, progress)

    # four bisection steps below each lowest latching level, all groups at once
    brackets = {key: found for key, members in groups(results).items() if (found := bracket(members))}
    for _ in range(BISECTIONS):
        probes = [(key, points_of(*key[:3], levels=[round((low + high) / 2, 4)])[0]) for key, (low, high) in brackets.items()]
        for (key, _), result in zip(probes, run_all([point for _, point in probes], workers, progress)):
            results.append(result)

            # a refused probe ends the bisection of its row, and the row shows the refusal
            if result.get("refused"):
                del brackets[key]
                continue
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
            "refused": sum(1 for member in members if member.get("refused")),
        })
    return table


def row_text(row, key):
    if row["refused"]:
        return f"{row['refused']} run{'' if row['refused'] == 1 else 's'} refused"
    return level_text(row[key])


def table_lines(table, label):
    header = ("corner", "R (ohm)", "polarity", "lowest latching level, grid", "after bisection", "highest VDD", "lowest VDD")
    lines = [(row["corner"], f"{row['ohms']:g}", row["polarity"], row_text(row, "grid"), row_text(row, "bisected"),
              f"{row['vddmax']:.3g} V", f"{row['vddmin']:.3g} V")
             for row in table if row["label"] == label]
    if not lines:
        raise tech.EvracError(f"results: no row of {label}, allowed: the study of every design in the report")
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


def find_row(table, label, corner, ohms, polarity):
    found = [row for row in table
             if (row["label"], row["corner"], row["ohms"], row["polarity"]) == (label, corner, ohms, polarity)]
    if len(found) != 1:
        raise tech.EvracError(f"results: {len(found)} rows of {label} at {corner}, {ohms:g} ohm, polarity {polarity}, "
                              "allowed: exactly 1")
    return found[0]


def no_latch_text(table, label, cause="so its netlist must be checked for a feedback path"):
    """What the rows of a clamp without feedback show, in the report's words."""
    mine = [row for row in table if row["label"] == label]
    latched = sum(1 for row in mine if row["grid"] is not None)
    refused = sum(1 for row in mine if row["refused"])
    if not latched and not refused:
        return "Its rows read none up to 1 kV at every corner and resistance."
    words = []
    if latched:
        words.append(f"{latched} of its {len(mine)} rows show a latch, {cause}.")
    if refused:
        words.append(f"{refused} of its {len(mine)} rows hold refused runs.")
    return " ".join(words)


def peak_vdd(table, label, corner, ohms=BENCH_OHMS):
    return max(find_row(table, label, corner, ohms, polarity)["vddmax"] for polarity in "+-")


def spread(values, unit, scale=1.0):
    low, high = (f"{value * scale:.3g}" for value in (min(values), max(values)))
    return f"{low} {unit}" if low == high else f"{low} to {high} {unit}"


def latched_current_text(results, label):
    """The current that a latched design draws at 50 us, by corner."""
    by_corner = {}
    for result in results:
        if result["label"] == label and result["latched"]:
            by_corner.setdefault(result["corner"], []).append(result["ilate"])
    if not by_corner:
        return "No run latched."
    found = [f"{spread(values, 'mA', 1e3)} at {corner}" for corner, values in by_corner.items()]
    return f"A latched run draws {' and '.join(found)} at 50 us."


def feedback_levels_text(table, typical):
    """The feedback clamp's bisected levels at the bench's point and their range over every row that latched."""
    at_bench = [row_text(find_row(table, FEEDBACK_CLAMP, typical, BENCH_OHMS, polarity), "bisected") for polarity in "+-"]
    text = f"At R = {BENCH_OHMS} ohm and {typical} its bisected levels are {at_bench[0]} and {at_bench[1]}."
    for polarity, name in (("+", "positive"), ("-", "negative")):
        mine = [row for row in table if row["label"] == FEEDBACK_CLAMP and row["polarity"] == polarity]
        levels = sorted((row["bisected"] for row in mine if row["bisected"] is not None and not row["refused"]), key=abs)
        if not levels:
            text += f" No {name} row latched without a refused run."
            continue
        rows_words = f"every {name} row" if len(levels) == len(mine) else f"{len(levels)} of the {len(mine)} {name} rows"
        if levels[0] == levels[-1]:
            text += f" Over {rows_words} they are {level_text(levels[0])}."
        else:
            text += f" Over {rows_words} they run from {level_text(levels[0])} to {level_text(levels[-1])}."
    return text


def report(table, results, run, plot_name, shares):
    runs = len(results)
    largest = max(abs(result["inom"]) for result in results) * 1e9
    typical = run["typical"]
    text = f"""
        The transient-latchup bench follows the component-level setup of the book (Transient-Induced
        Latchup in CMOS Integrated Circuits, sections 3.2 and 3.6). A 1.2 V supply behind 1 ohm and 1 uH
        ramps VDD from 0 in 10 us. VDD carries the cell under test and 1 nF of decoupling, which stands
        for the rest of a chip. At 30 us a 200 pF capacitor, charged to the level under test, is switched
        onto VDD through R and 1.3 uH. Inom is the supply current at 29.99 us and the current is read
        again at 50 us, after the ring has died away. A cell counts as latched when that current is at
        least max(1.4 x Inom, Inom + 10 mA), the JEDEC criterion as the book quotes it (sections 6.2.2
        and 6.2.3). A run whose Inom exceeds 1 uA in either sense did not start from the off state and is
        refused. A run whose supply current still swings by more than 1 mA from 49 to 50 us, a tenth of
        the latch margin, is refused as well, because its ring has not died away and the read at 50 us
        then depends on the ring's phase. The grid is 1.5, 2, 3, 5, 10, 20, 50, 100, 200, 500 and 1000 V of each polarity, the
        maximum time step is {MAX_STEP_NS} ns, and every ngspice run uses one thread in its own folder.
        signoff extract writes every finger as a device of its own, so the bench merges the fingers of one
        model with the same nodes and parameters into one instance of m = N before a deck includes the
        netlist. Each merged instance takes the mean drain and source areas and perimeters of its fingers,
        which keeps their sums, and capacitors and series resistor bodies are kept as extracted."""
    models = """
        The kit's models hold no parasitic bipolar, so a clamp with no feedback path cannot latch in them.
        ev_clamp_rc_dh and ev_clamp_rc_dh_x2 each have one DC state at 1.2 V. Their rows record the bench
        and the peak VDD that the cells see, and are no evidence of latchup immunity in silicon, where the
        clamp's parasitic NPN and the wells' PNP are present. ev_clamp_fb_dh holds a feedback loop, and
        its rows show the latch that the book measured on that circuit."""
    bisection = """
        signoff runs the grid at R = 5 ohm as the spec rows tlu_*. This study adds R = 0, 10, 20 and
        30 ohm and, in every row that latched, four bisection steps between the highest level that did
        not latch and the lowest that did. Below the first grid level the bisection starts from 0 V, a
        discharged capacitor, so a level between 0 and 1.2 V is a step below the supply. With R = 0 the
        switch's 1 mohm is the only series resistance. The highest and lowest VDD are taken over every
        run of a row. A row with a refused run is not bisected, and its levels give the number of
        refused runs instead."""
    rc = f"""
        ev_clamp_rc_dh has no feedback path, so it has no latching path in the kit's models.
        {no_latch_text(table, "ev_clamp_rc_dh")}"""
    x2 = f"""
        ev_clamp_rc_dh_x2 is ev_clamp_rc_dh with twice the clamp width (nf = 48). Like ev_clamp_rc_dh it
        has no feedback path, so it has no latching path in the kit's models.
        {no_latch_text(table, "ev_clamp_rc_dh_x2")} Its highest VDD at R = {BENCH_OHMS} ohm and
        {typical} is {peak_vdd(table, "ev_clamp_rc_dh_x2", typical):.3g} V, against
        {peak_vdd(table, "ev_clamp_rc_dh", typical):.3g} V for ev_clamp_rc_dh."""
    feedback = f"""
        ev_clamp_fb_dh is the RC clamp with the NMOS and PMOS feedback of the book's power-rail clamp
        (Transient-Induced Latchup in CMOS Integrated Circuits, section 8.1.1.3). XMfn pulls rc to VSS
        while the clamp gate is high, and XMfp pulls rc to VDD while the gate is low, so the cell has
        two stable states at 1.2 V. A ring that lifts the gate far enough leaves the clamp on after the
        trigger has timed out. This is the TLU-like failure that the book measured on this circuit
        (section 8.1.2). {feedback_levels_text(table, typical)} {latched_current_text(results, FEEDBACK_CLAMP)}"""
    book = f"""
        Table 8.1 of the book gives the lowest charge level that latched each clamp in a 0.18 um process
        at 1.8 V. Its RC clamp held beyond 1 kV of either polarity, and its clamp with NMOS and PMOS
        feedback latched at +12 V and -4 V. The table below sets these beside the bisected levels of
        this bench at R = {BENCH_OHMS} ohm and {typical}. The process, the supply and the bench differ,
        and silicon holds the parasitic bipolars that the models lack, so the levels compare in kind and
        not in value."""
    book_rows = [("RC-based detection", "book, Table 8.1", "> +1 kV", "> -1 kV"),
                 ("NMOS + PMOS feedback", "book, Table 8.1", "+12 V", "-4 V")]
    book_rows += [(label, f"this bench, {BENCH_OHMS} ohm, {typical}",
                   *(row_text(find_row(table, label, typical, BENCH_OHMS, polarity), "bisected") for polarity in "+-"))
                  for label in CLAMPS if label not in (GROUNDED_GATE, SCR)]
    grounded = f"""
        ev_clamp_ggn_dh is a grounded-gate clamp with no trigger circuit. Its gate is tied to VSS through
        rppd, and the kit's models hold no avalanche, so in them it carries only its off current and the
        displacement current of its junctions, and it has no latching path. {no_latch_text(table, GROUNDED_GATE)} Its highest VDD at
        R = {BENCH_OHMS} ohm and {typical} is {peak_vdd(table, GROUNDED_GATE, typical):.3g} V."""
    macromodel_words = f"""
        In silicon the same clamp turns on by drain avalanche and its parasitic lateral NPN. The rows
        below run the extracted cell with the NPN macromodel of models/ beside it (doc/macromodel.rst),
        which adds the avalanche source, the drain ballast and the substrate resistance of every finger.
        These rows are a study of that model, never a pass mark. A latch needs the NPN to hold with VDD
        at the supply, so it needs a holding voltage below 1.2 V.
        {no_latch_text(table, MACROMODEL_LABEL, "so the model's NPN holds at the supply")}
        Its highest VDD at R = {BENCH_OHMS} ohm and {typical} is
        {peak_vdd(table, MACROMODEL_LABEL, typical):.3g} V, against
        {peak_vdd(table, GROUNDED_GATE, typical):.3g} V with the kit's models alone."""
    scr = f"""
        ev_scr_qn_dh is the SCR with an inserted NPN of the letter (A Latchup-Immune and Robust SCR Device
        for ESD Protection, section II). Its SCR is parasitic, and in the kit's models its only device is the
        dummy-gate nmos, held off with its gate on VSS, so it has no latching path in them.
        {no_latch_text(table, SCR)} Its highest VDD at R = {BENCH_OHMS} ohm and {typical} is
        {peak_vdd(table, SCR, typical):.3g} V."""
    scr_model = f"""
        The rows below run the extracted cell with the two-transistor model of models/ev_scr_qn_dh_scr.lib
        beside it, {macromodel.scr_hold.INSERTED} at the model's own share of the inserted NPN
        (doc/macromodel.rst). They are a study of that model, never a pass mark.
        {no_latch_text(table, SCR_LABEL, "so the model's SCR holds at the supply")} Its highest VDD at
        R = {BENCH_OHMS} ohm and {typical} is {peak_vdd(table, SCR_LABEL, typical):.3g} V."""
    share_words = f"""
        The next table gives the holding point of the plain SCR and of the model at each share of the
        cathode's electron current that the inserted N+ collects, from a DC current sweep to
        {macromodel.scr_hold.TOP_A:g} A (benches/scr_hold.py), and sets it against the tlu supply of each
        corner behind {macromodel.SUPPLY_OHM:g} ohm: first the current that the supply can deliver at the
        holding voltage, then whether the load line crosses the swept on-branch, which is where a latch
        holds. A lumped two-transistor model holds near V_EB + V_CE,sat once both transistors saturate, so
        the inserted NPN moves its holding current far more than its holding voltage (design review, finding
        12). Whether the SCR can latch on a 1.2 V rail therefore rests on the share, on the NWell sheet
        resistance, which the kit's documents do not give and the model assumes, on the nBuLay that the kit
        derives under the wide NWell and the model leaves out, on the PWell sheet resistance, which the kit
        gives for voltage drops in its isolated PWell, and on the gains of both transistors
        (doc/macromodel.rst)."""
    caption = f"""
        VDD and supply current of ev_clamp_fb_dh and ev_clamp_rc_dh at the same point, {run['plot']}.
        At 50 us the feedback clamp draws {run['plot_ma']:.3g} mA and ev_clamp_rc_dh {run['plot_na']:.3g} nA."""
    fault = f"""
        The planted fault {FAULT} (tests/faults/{FAULT}.patch) gives ev_clamp_rc_dh a feedback nmos from
        rc to VSS, gated by gate, without the feedback pmos of ev_clamp_fb_dh. Once the clamp gate rises,
        that nmos holds rc low, so the clamp stays on after the trigger has timed out. Its rows show that
        the bench can see a latch in ev_clamp_rc_dh, and signoff's fault entry {FAULT} must fail the row
        tlu_rc."""
    run_text = f"""
        These tables were written on {run['date']} by python3 evrac/tlu.py study (make tlu) at commit
        {run['commit']}, from {runs} ngspice runs and two more for the figure, on the netlists that
        signoff extract writes, with the kit's models at each locked corner. No run was refused, and the
        largest |Inom| was {largest:.3g} nA."""
    retried = [result["retry_step_ns"] for result in results if result.get("retry_step_ns")]
    if retried:
        run_text += f""" {len(retried)} run{'s' if len(retried) > 1 else ''} stopped with a time step too small at
            {MAX_STEP_NS} ns and {'were' if len(retried) > 1 else 'was'} made again at
            {' and '.join(f'{step:g}' for step in sorted(set(retried), reverse=True))} ns."""
    refused = sum(1 for result in results if result.get("refused"))
    if refused:
        run_text = run_text.replace("No run was refused", f"{refused} run{'s were' if refused > 1 else ' was'} refused")
        run_text += " " + refusal_text(results)

    lines = ["Transient latchup", "=================", "",
             ".. generated by evrac/tlu.py (make tlu); do not edit", ""]
    lines += rst.paragraph(text) + rst.paragraph(models) + rst.paragraph(bisection)
    for label, words in (("ev_clamp_rc_dh", rc), ("ev_clamp_rc_dh_x2", x2), (FEEDBACK_CLAMP, feedback)):
        lines += [label, "-" * len(label), ""] + rst.paragraph(words) + table_lines(table, label)
    lines += [f".. image:: {plot_name}", ""] + rst.paragraph(caption)
    lines += [GROUNDED_GATE, "-" * len(GROUNDED_GATE), ""] + rst.paragraph(grounded) + table_lines(table, GROUNDED_GATE)
    lines += rst.paragraph(macromodel_words) + table_lines(table, MACROMODEL_LABEL)
    lines += [SCR, "-" * len(SCR), ""] + rst.paragraph(scr) + table_lines(table, SCR)
    lines += rst.paragraph(scr_model) + table_lines(table, SCR_LABEL)
    lines += rst.paragraph(share_words)
    lines += rst.table(("share", "trigger", "holding point", *(f"supply at {vdd:g} V" for vdd in macromodel.supplies())),
                       shares)
    lines += ["Beside the book", "---------------", ""] + rst.paragraph(book)
    lines += rst.table(("clamp", "source", "positive TLU level", "negative TLU level"), book_rows)
    lines += [f"Planted fault {FAULT}", "-" * len(f"Planted fault {FAULT}"), ""] + rst.paragraph(fault)
    lines += table_lines(table, FAULT_LABEL)
    lines += ["Run", "---", ""] + rst.paragraph(run_text)
    return "\n".join(lines)


def refusal_text(results):
    """The refused runs by cause, and where the ringing ones lie."""
    ringing = [result for result in results if str(result.get("refused", "")).startswith("iswing")]
    others = sum(1 for result in results if result.get("refused")) - len(ringing)
    words = []
    if ringing:
        labels = sorted({result["label"] for result in ringing})
        ohms = sorted({result["ohms"] for result in ringing})
        words.append(f"{len(ringing)} still rang at 50 us, all at R = {' and '.join(f'{value:g}' for value in ohms)} ohm, "
                     f"in the rows of {', '.join(labels)}.")
    if others:
        words.append(f"{others} {'were' if others > 1 else 'was'} not off before the switch.")
    return " ".join(words)


def state_text(result):
    return "refused" if result.get("refused") else ("latched" if result["latched"] else "not latched")


def plot_pair(table, designs, corners, typical, runs=RUNS / "plot"):
    """The feedback clamp latched and ev_clamp_rc_dh not, at the feedback clamp's lowest latching grid level.

    The level is that of the typical corner at the bench's resistance, positive where one latched."""
    chosen = [row["grid"] for row in table if row["label"] == FEEDBACK_CLAMP and row["corner"] == typical
              and row["ohms"] == BENCH_OHMS and row["grid"] is not None and not row["refused"]]
    if not chosen:
        raise tech.EvracError(f"{FEEDBACK_CLAMP}: no latch at {typical} and {BENCH_OHMS} ohm, "
                              "allowed: a feedback clamp that latches")
    level = lowest([level for level in chosen if level > 0] or chosen)
    labels = (FEEDBACK_CLAMP, "ev_clamp_rc_dh")
    copies, wiring = own_copies({label: designs[label] for label in labels}, Path(runs) / "netlists")
    pair = []
    for label in labels:
        cell, netlist = copies[label]
        point = grid_points(cell, netlist, typical, header(corners[typical]), VDD, BENCH_OHMS, runs,
                            levels=[level], label=label, nodes=wiring[label])[0]
        point["waves"] = True
        pair.append(run_point(point))
    if pair[0]["latched"] is not True or pair[1]["latched"] is not False:
        states = ", ".join(f"{result['label']} {state_text(result)}" for result in pair)
        raise tech.EvracError(f"plot: {states} at {level:+g} V, allowed: {FEEDBACK_CLAMP} latched and ev_clamp_rc_dh not")
    return pair


def main(argv):
    if argv[:1] == ["bench"] and len(argv) == 1:
        return bench()
    if argv[:1] != ["study"] or len(argv) != 1:
        raise tech.EvracError(f"arguments: {' '.join(argv) or 'none'}, allowed: bench or study")

    corners = spice.corners()
    typical = spice.typical(corners)
    designs = {cell: (cell, ROOT / "build" / "extracted" / f"{cell}.spice") for cell in CLAMPS}
    for cell, netlist in designs.values():
        spice.read_netlist(netlist)
    designs[FAULT_LABEL] = ("ev_clamp_rc_dh", fault_netlist())
    designs[MACROMODEL_LABEL] = with_macromodel(designs[GROUNDED_GATE][1], RUNS / "macromodel")
    designs[SCR_LABEL] = with_macromodel(designs[SCR][1], RUNS / "macromodel", cell=SCR, model=macromodel.SCR_MODEL,
                                         model_cell=macromodel.scr_hold.INSERTED, combined=f"{SCR}_esd")

    # the run is named by the tree it started from
    run = {"date": datetime.date.today().isoformat(), "commit": commit(), "typical": typical}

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
                "plot_ma": latched["ilate"] * 1e3, "plot_na": clean["ilate"] * 1e9})
    REPORT.write_text(report(table, results, run, PLOT, macromodel.share_table(RUNS / "scr_hold")))
    (RUNS / "results.json").write_text(json.dumps(results, indent=1))
    print(f"wrote {REPORT.relative_to(ROOT)} and doc/{PLOT} from {len(results)} runs")
    return 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
