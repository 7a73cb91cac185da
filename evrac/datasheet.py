import datetime
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from evrac import rst, spice, tech, tlu
from evrac.handcheck.trigger import check_tau

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "evrac"
CELL = "ev_clamp_rc_dh"
PLOT = "ev_clamp_rc_dh_pulse.png"

# bench, figure, words, unit, the pad clamp's figure
ROWS = (
    ("leak", "ev_clamp_rc_dh_na", "off-state supply current at 1.2 V", "nA", "io_clamp_na"),
    ("ramp", "ev_clamp_rc_dh_ipk_ua", "peak supply current, 0 to vdd in 10 us", "uA", None),
    ("pulse", "ev_clamp_rc_dh_ion_ma", "peak current in the first 30 ns, 10 ns edge", "mA", None),
    ("pulse", "ev_clamp_rc_dh_hold_ns", "time above 5 mA, 10 ns edge", "ns", None),
    ("pulse", "ev_clamp_rc_dh_vpk_v", "peak VDD, 10 ns edge", "V", None),
    ("edge", "ev_clamp_rc_dh_ion_ma", "peak current in the first 30 ns, 1 ns edge", "mA", None),
    ("edge", "ev_clamp_rc_dh_hold_ns", "time above 5 mA, 1 ns edge", "ns", None),
    ("edge", "ev_clamp_rc_dh_vpk_v", "peak VDD, 1 ns edge", "V", None),
    ("tlu", "ev_clamp_rc_dh_latched", "grid points latched, 200 pF through 5 ohm", "runs", None),
    ("tlu", "ev_clamp_rc_dh_pos_v", "lowest latching level, positive", "V", None),
    ("tlu", "ev_clamp_rc_dh_neg_v", "lowest latching level, negative", "V", None),
    ("tlu", "ev_clamp_rc_dh_vddpk_v", "highest VDD over the grid", "V", None),
)

FIGURE = re.compile(r"^(\w+)\s*=\s*(" + spice.FIGURE + r")", re.M)


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def limits(figure, path=spice.LIMITS):
    """The locked rows' bounds on a figure, as words, with the corners a row is limited to."""
    table = spice.read_limits(path)
    try:
        rows = [row for row in table.get("spec", []) if row.get("figure") == figure]
        words = []
        for row in rows:
            bounds = [f"{side} {number(row[key])}" for key, side in (("min", "at least"), ("max", "at most")) if key in row]
            where = f" ({', '.join(corner.split('_')[0] for corner in row['corners'])})" if "corners" in row else ""
            words.append(" and ".join(bounds) + where)
    except (KeyError, TypeError, AttributeError) as error:
        raise tech.EvracError(f"limits: {path} cannot be read ({type(error).__name__}: {error}), allowed: signoff's limits file")
    return ", ".join(words) or "none"


def run_folder(bench, corner, runs=RUNS):
    """The folder of one bench run that signoff kept, for a corner with or without its vdd suffix."""
    found = sorted(path for path in (Path(runs) / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if len(found) != 1:
        raise tech.EvracError(f"runs: {len(found)} folders of bench {bench} at {corner} under {runs}/spec, allowed: 1, from signoff run --only spec")
    return found[0]


def bench_figures(bench, corner, runs=RUNS):
    """Figures that a deck and its post step, or a command, printed."""
    folder = run_folder(bench, corner, runs)
    log = folder / "run.log"
    if not log.is_file() and (folder / "command.log").is_file():
        log = folder / "command.log"
    if not log.is_file():
        raise tech.EvracError(f"runs: {log} is missing, allowed: the log of a finished signoff run")
    text = log.read_text()
    if (folder / "post.log").is_file():
        text += (folder / "post.log").read_text()
    return {name: float(value) for name, value in FIGURE.findall(text)}


def figure(bench, name, corner, runs=RUNS):
    values = bench_figures(bench, corner, runs)
    if name not in values:
        raise tech.EvracError(f"runs: bench {bench} at {corner} printed no {name}, allowed: a run of the current benches")
    return values[name]


def signoff_run(runs=RUNS):
    """Version, verdict and date of the signoff run whose logs are read."""
    path = Path(runs) / "report.json"
    if not path.is_file():
        raise tech.EvracError(f"report: {path} is missing, allowed: the output of signoff run")
    try:
        report = json.loads(path.read_text())
        version, verdict = report["version"], report["verdict"]
    except (ValueError, KeyError) as error:
        raise tech.EvracError(f"report: {path} cannot be read ({error}), allowed: signoff's report.json")
    day = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return {"version": version, "verdict": verdict, "date": day}


def macro_size(lef, cell=CELL):
    text = Path(lef).read_text()
    found = re.search(r"MACRO " + re.escape(cell) + r"\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.S)
    if not found:
        raise tech.EvracError(f"lef: {lef} has no SIZE for {cell}, allowed: the library LEF with the cell")
    return float(found.group(1)), float(found.group(2))


def waveforms(folder, runs=RUNS):
    """Reruns signoff's own pulse deck at the typical corner, writing VDD, rc, gate and the supply current."""
    source = run_folder("pulse", spice.typical(spice.corners()), runs)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    deck = (folder / "run.sp").read_text()
    if "\nquit\n" not in deck:
        raise tech.EvracError(f"deck: {source}/run.sp has no quit line to write the waveforms before, allowed: the pulse bench")
    deck = deck.replace("\nquit\n", "\nwrdata waves.txt v(vdd_rc) v(xrc.rc) v(xrc.gate) i(Vsense_rc)\nquit\n")
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=tech.kit_root() / "libs.tech/ngspice/osdi"))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "waves.log").write_text(run.stdout + run.stderr)
    data = folder / "waves.txt"
    if run.returncode != 0 or not data.is_file():
        raise tech.EvracError(f"ngspice: the pulse deck in {folder} wrote no waves.txt (exit {run.returncode}), allowed: a finished run")
    rows = [[float(value) for value in line.split()] for line in data.read_text().splitlines() if line.strip()]
    # wrdata writes a time column before each vector
    return {"time": [row[0] for row in rows], "vdd": [row[1] for row in rows], "rc": [row[3] for row in rows],
            "gate": [row[5] for row in rows], "current": [row[7] for row in rows]}


def plot(waves, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = [value * 1e9 for value in waves["time"]]
    figure_, (volts, amps) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    volts.plot(time, waves["vdd"], label="VDD")
    volts.plot(time, waves["rc"], label="rc")
    volts.plot(time, waves["gate"], label="gate")
    volts.set_ylabel("V")
    volts.legend(loc="upper right")
    volts.grid(True, alpha=0.3)
    amps.plot(time, [value * 1e3 for value in waves["current"]], color="black")
    amps.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    amps.set_ylabel("supply current, mA")
    amps.set_xlabel("time, ns")
    amps.grid(True, alpha=0.3)
    figure_.suptitle(f"{CELL}, 2.5 V behind 50 ohm, 10 ns edge, tt, 25 C, extracted netlist")
    figure_.tight_layout()
    figure_.savefig(target, dpi=110)
    plt.close(figure_)


def schematic_devices(path=ROOT / "cells" / f"{CELL}.spice"):
    """Each device of the schematic as its name, model and size, in the schematic's order."""
    text = spice.read_netlist(path)
    found = []
    for model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "rppd"):
        for part in spice.devices(text, model):
            fingers = f", {part['fingers']} fingers" if part["fingers"] > 1 else ""
            found.append((part["name"], model, f"w {part['w']:g} um, l {part['l']:g} um{fingers}"))
    if not found:
        raise tech.EvracError(f"schematic: {path} holds no device, allowed: the schematic of {CELL}")
    order = text.index
    return sorted(found, key=lambda device: order(device[0] + " "))


def report(values, pad, run, size, hand, devices):
    width, height = size
    site = 0.48
    rows = []
    for (bench, name, words, unit, pad_name), corner_values in zip(ROWS, values):
        pad_values = pad if pad_name else ("not run", "not run")
        rows.append((words, unit, limits(f"{bench}.{name}"), *(number(value) for value in corner_values),
                     *(number(value) if isinstance(value, float) else value for value in pad_values)))
    header = ("figure", "unit", "limit", "typ", "slow", "pad clamp, typ", "pad clamp, slow")
    lines = [
        "Datasheet",
        "=========",
        "",
        ".. generated by evrac/datasheet.py (make corners); do not edit",
        "",
        "ev_clamp_rc_dh",
        "--------------",
        "",
        "ev_clamp_rc_dh is an RC-triggered rail clamp. An rppd resistor from VDD charges the trigger node rc,",
        "which a thick-oxide sg13_hv_nmos capacitor holds to VSS. One lv inverter, skewed to a high switching",
        "point by a long, narrow nmos, drives the gate of the sg13_lv_nmos clamp. A fast edge on VDD leaves rc",
        "behind, the inverter pulls the gate up and the clamp conducts until rc catches up. A power-on ramp of",
        "microseconds is followed by rc, and the gate stays low.",
        "",
        "The clamp is split between both halves of the double-height cell, with half of the nf fingers under",
        "each outer VSS rail and the drains on the middle VDD rail. The resistor fills the lower half and the",
        "capacitor the upper half, beside the inverter. The gate and rc cross the VDD rail on Metal2, which the",
        "LEF lists as obstruction.",
        "",
    ]
    lines += rst.table(("device", "schematic", "size"), [(name, model, shape) for name, model, shape in devices] + [
        ("trigger", "", f"tau {hand:.1f} ns from the drawn R and C at the capacitor's depletion value (doc/hand_checks.rst)"),
        ("cell", "", f"{width:g} by {height:g} um, {round(width / site)} sites of ev_dh_site, {width * height:.1f} um2"),
    ])
    lines += [
        "A chain of three inverters was drawn first, in commit de314ae. Behind the 50 ohm source of the pulse",
        "bench it oscillated, because the loop from VDD through three gain stages and back through the clamp",
        "has too much gain. In a rerun of signoff's pulse deck on that layout at tt, 25 C on 2026-12-19, the supply current",
        "crossed 5 mA 1334 times and VDD swung between 1.17 and 2.45 V from 60 to 190 ns. One inverter gives a",
        "loop with a single gain stage, which settles, at the cost of a lower peak current (26.6 mA with three",
        "stages).",
        "",
        "Figures",
        "-------",
        "",
        f"All figures come from signoff run signoff/evrac.toml (signoff {run['version']}) of {run['date']}, read",
        "from the bench logs it kept under build/signoff/evrac/spec, on the netlist that signoff extract wrote.",
        "The typical corner is tt at 25 C, the slow corner ss at 125 C with the worst-case resistor and wiring.",
        "The leak and ramp benches hold VDD at 1.2 V at both corners. The pulse and edge benches drive VDD from",
        "a source that rises from the corner's supply to 2.5 V behind 50 ohm and stays there for 200 ns, so the",
        "clamp meets the edge in its powered off state. The kit's pad clamp sg13g2_IOPadVdd runs from its own",
        "netlist in the leak bench only, with sub! tied to VSS. Under the pulse bench's source its time step",
        "stalled at 9.16 ns, and a scratch run of 2026-12-19 did not finish in 300 s.",
        "",
    ]
    lines += rst.table(header, rows)
    lines += [
        f"The transient-latchup bench gives {tlu.NO_LATCH_V:.0f} V as the lowest latching level of a polarity",
        f"in which no grid point up to 1 kV latched, and -{tlu.NO_LATCH_V:.0f} V for the negative one. The bench",
        "and its study at five resistances are described in doc/tlu.rst.",
        "",
        "The peak VDD of both edges is the source's own 2.5 V: the clamp has turned off before the pulse ends,",
        "as rc reaches the inverter's switching point, and the supply returns to the open-circuit level.",
        "",
        f".. image:: {PLOT}",
        "",
        "The plot is made by a second run of signoff's pulse deck at the typical corner, with the waveforms",
        "written out. The supply current is the clamp current to within the cell's own displacement current.",
        "",
    ]
    return "\n".join(lines)


def main(runs=RUNS):
    corners = list(spice.corners())
    values = [[figure(bench, name, corner, runs) for corner in corners] for bench, name, *_ in ROWS]
    pad = [figure("leak", "io_clamp_na", corner, runs) for corner in corners]
    run = signoff_run(runs)
    size = macro_size(ROOT / "lef" / "evrac.lef")
    hand = check_tau(hand_tau())
    plot(waveforms(ROOT / "build" / "datasheet" / "pulse", runs), ROOT / "doc" / PLOT)
    target = ROOT / "doc" / "datasheet.rst"
    target.write_text(report(values, pad, run, size, hand, schematic_devices()))
    print(f"wrote {target}")


def hand_tau():
    """The hand time constant that doc/hand_checks.rst gives."""
    text = (ROOT / "doc" / "hand_checks.rst").read_text()
    found = re.search(r"^hand time constant\s+(" + spice.FIGURE + r") ns", text, re.M)
    if not found:
        raise tech.EvracError("hand checks: doc/hand_checks.rst gives no hand time constant, allowed: the output of make handcheck")
    return float(found.group(1))


if __name__ == "__main__":
    tech.command(main)
