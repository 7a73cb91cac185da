import re
import shutil
import subprocess
from pathlib import Path

from evrac import spice, tech
from evrac.macromodel import ggn
from evrac.tlu.bench import BENCH_OHMS, VDD, grid_points, header, lowest, run_all, run_point
from evrac.tlu.netlist import merge_parallel, supply_nodes, top_cells

ROOT = Path(__file__).resolve().parent.parent.parent
RUNS = ROOT / "build" / "tlu"
STUDY_OHMS = (0, 5, 10, 20, 30)
BISECTIONS = 4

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
MACROMODEL = ggn.MODEL
MACROMODEL_CELL = ggn.SUBCKT
MACROMODEL_LABEL = f"{GROUNDED_GATE} with its NPN macromodel"

# the SCR runs with its two-transistor model at the model's own share of the inserted NPN, with its series
# path and without it
SCR_LABEL = f"{SCR} with its SCR macromodel"
SCR_BARE_LABEL = f"{SCR} with its SCR macromodel without series resistance"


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
