import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from evrac import rst, spice, tech, tlu
from evrac.cells import ev_clamp_ggn_dh
from evrac.handcheck.trigger import check_tau

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "evrac"
SCRATCH = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CONFIG = ROOT / "signoff" / "evrac.toml"
LEF = ROOT / "lef" / "evrac.lef"
PAD_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
STAND_INS = ROOT / "benches" / "stand_ins"
INCLUDE = "signoff/evrac.limits.toml"

CELL = "ev_clamp_rc_dh"
X2 = "ev_clamp_rc_dh_x2"
FEEDBACK = "ev_clamp_fb_dh"
CLAMPS = (CELL, X2, FEEDBACK)
GROUNDED = "ev_clamp_ggn_dh"
SCR = "ev_scr_qn_dh"
PAD = "sg13g2_IOPadVdd"
PLOTS = {CELL: "ev_clamp_rc_dh_pulse.png", FEEDBACK: "ev_clamp_fb_dh_pulse.png"}
SITE_UM = 0.48
ION_WINDOW_S = 30e-9
PLOT_WINDOW_S = 400e-9
# the rerun's peak current must match the bench's own ion to this fraction
AGREEMENT = 0.01

# bench, figure after the cell's name, words, unit
ROWS = (
    ("leak", "na", "off-state supply current at 1.2 V", "nA"),
    ("ramp", "ipk_ua", "peak supply current, 0 to vdd in 10 us", "uA"),
    ("pulse", "ion_ma", "peak current in the first 30 ns, 10 ns edge", "mA"),
    ("pulse", "hold_ns", "time above 5 mA, 10 ns edge", "ns"),
    ("pulse", "crossings", "passes through 5 mA, 10 ns edge", "times"),
    ("pulse", "vpk_v", "peak VDD, 10 ns edge", "V"),
    ("edge", "ion_ma", "peak current in the first 30 ns, 1 ns edge", "mA"),
    ("edge", "hold_ns", "time above 5 mA, 1 ns edge", "ns"),
    ("edge", "crossings", "passes through 5 mA, 1 ns edge", "times"),
    ("edge", "vpk_v", "peak VDD, 1 ns edge", "V"),
    ("tlu", "latched", "grid points latched, 200 pF through 5 ohm", "runs"),
    ("tlu", "pos_v", "lowest latching level, positive", "V"),
    ("tlu", "neg_v", "lowest latching level, negative", "V"),
    ("tlu", "vddpk_v", "highest VDD over the grid", "V"),
)
PAD_FIGURES = {("leak", "na"): "io_clamp_na"}

# the figures of the cells without a trigger on the kit's models; their turn-on rests on the macromodels
GROUNDED_ROWS = (
    ("leak", "na", "leakage at 1.2 V", "nA"),
    ("ramp", "ipk_ua", "ramp peak, 0 to vdd in 10 us", "uA"),
    ("pulse", "ion_ma", "kit models: current in 30 ns, 10 ns edge", "mA"),
    ("pulse", "vpk_v", "kit models: VDD peak, 10 ns edge", "V"),
    ("edge", "ion_ma", "kit models: current in 30 ns, 1 ns edge", "mA"),
    ("edge", "vpk_v", "kit models: VDD peak, 1 ns edge", "V"),
)

FIGURE = re.compile(r"^(\w+)\s*=\s*(" + spice.FIGURE + r")(?=\s|$)", re.M)
GUARD = re.compile(r"^(\w+) draws over 1 uA before the edge: no figure", re.M)
NOT_OFF = re.compile(r"^(\w+): (\d+) runs refused, first at \S+ V \((\w+):", re.M)
WAVES = ("time", "vdd", "current", "gate", "rc")

STUDY = """* unpowered turn-on: 0 to 2.5 V in 10 ns behind 50 ohm, 200 ns wide
{header}.include cells.spice
{circuits}
.tran 0.1n 400n 0 0.5n

.control
run
foreach cell {cells}
  meas tran {{$cell}}_ion_a max i(Vsense_$cell) from=0 to=30n
  let above = i(Vsense_$cell) gt 5e-3
  meas tran {{$cell}}_hold_s integ above from=0 to=400n
  let ion_ma = {{$cell}}_ion_a*1e3
  let hold_ns = {{$cell}}_hold_s*1e9
  echo {{$cell}}_ion_ma = $&ion_ma
  echo {{$cell}}_hold_ns = $&hold_ns
end
quit
.endc
.end
"""

STUDY_SOURCE = """V{cell} esd_{cell} 0 pwl(0 0 10n 2.5 210n 2.5 220n 0)
R{cell} esd_{cell} source_{cell} 50
Vsense_{cell} source_{cell} vdd_{cell} 0
X{cell} vdd_{cell} 0 {cell}
"""


@dataclass(frozen=True)
class Refusal:
    """A figure that a bench's 1 uA guard withheld, with the sentence that says why."""
    cell: str
    bench: str
    corner: str
    sentence: str

    def __str__(self):
        return "1 uA guard"


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def shown(value):
    return number(value) if isinstance(value, float) else str(value)


def bound_words(row):
    bounds = [f"{side} {number(row[key])}" for key, side in (("min", "at least"), ("max", "at most")) if key in row]
    where = f" ({', '.join(corner.split('_')[0] for corner in row['corners'])})" if "corners" in row else ""
    return (" and ".join(bounds) or "recorded only") + where


def limits(figure, path=spice.LIMITS):
    """The locked rows' bounds on a figure, as words, with the corners a row is limited to."""
    table = spice.read_limits(path)
    try:
        words = [bound_words(row) for row in table.get("spec", []) if row.get("figure") == figure]
    except (KeyError, TypeError, AttributeError) as error:
        raise tech.EvracError(f"limits: {path} cannot be read ({type(error).__name__}: {error}), allowed: signoff's limits file")
    return ", ".join(words) or "none"


def limit_rows(cells=CLAMPS, locked=spice.LIMITS, project=CONFIG):
    """Every row of the locked and the project's specification on a clamp or on the pad clamp."""
    names = tuple(f"{cell}_" for cell in cells) + ("io_clamp_",)
    found = []
    for path, source in ((locked, "locked"), (project, "project")):
        table = spice.read_limits(path)
        try:
            for row in table.get("spec", []):
                figure = row["figure"].split(".", 1)[-1]
                if figure.startswith(names):
                    found.append((row["name"], row["figure"], bound_words(row), source))
        except (KeyError, TypeError, AttributeError) as error:
            raise tech.EvracError(f"limits: {path} cannot be read ({type(error).__name__}: {error}), allowed: a signoff specification")
    return found


def run_folder(bench, corner, runs=RUNS):
    """The folder of one bench run that signoff kept, for a corner with or without its vdd suffix."""
    found = sorted(path for path in (Path(runs) / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if len(found) != 1:
        raise tech.EvracError(f"runs: {len(found)} folders of bench {bench} at {corner} under {runs}/spec, allowed: 1, from signoff run --only spec")
    return found[0]


def bench_log(bench, corner, runs=RUNS):
    """What a deck and its post step, or a command, printed at one corner."""
    folder = run_folder(bench, corner, runs)
    log = folder / "run.log"
    if not log.is_file() and (folder / "command.log").is_file():
        log = folder / "command.log"
    if not log.is_file():
        raise tech.EvracError(f"runs: {log} is missing, allowed: the log of a finished signoff run")
    text = log.read_text()
    if (folder / "post.log").is_file():
        text += "\n" + (folder / "post.log").read_text()
    return text


def refusals(text, bench, corner, values):
    """The cells that a bench's 1 uA guard refused, by name."""
    found = {}
    for match in GUARD.finditer(text):
        cell = match.group(1)
        before = values.get(f"{cell}_before_a")
        amount = f"{before * 1e6:.3g} uA" if before is not None else "over 1 uA"
        found[cell] = Refusal(cell, bench, corner, f"At {corner}, {cell} drew {amount} in the 5 us before the edge "
                                                    f"of the {bench} bench, so the bench printed no figure for it.")
    for match in NOT_OFF.finditer(text):
        cell, count, measure = match.groups()
        why = "still rang when the current was read" if measure == "iswing" else "drew over 1 uA before the switch closed"
        found[cell] = Refusal(cell, bench, corner, f"At {corner}, {count} transient-latchup runs of {cell} {why}, "
                                                    "so the bench printed no figure for it.")
    return found


def lookup(text, values, name, bench, corner):
    if name in values:
        return values[name]
    garbled = re.search(r"^" + re.escape(name) + r"\s*=\s*(\S*)", text, re.M)
    if garbled:
        raise tech.EvracError(f"runs: bench {bench} at {corner} printed {name} as '{garbled.group(1)}', allowed: a number")
    said = re.search(r"^\s*(error\b.*?)\s*$", text, re.M | re.I)
    told = f" (its log says '{said.group(1)[:160]}')" if said else ""
    raise tech.EvracError(f"runs: bench {bench} at {corner} printed no {name}{told}, allowed: a run of the current benches")


def figure(bench, name, corner, runs=RUNS):
    text = bench_log(bench, corner, runs)
    return lookup(text, {key: float(value) for key, value in FIGURE.findall(text)}, name, bench, corner)


def cell_figure(bench, cell, suffix, corner, runs=RUNS):
    """One cell's figure, or the refusal that a 1 uA guard printed in its place."""
    text = bench_log(bench, corner, runs)
    values = {key: float(value) for key, value in FIGURE.findall(text)}
    refused = refusals(text, bench, corner, values)
    name = f"{cell}_{suffix}"
    if name not in values and cell in refused:
        return refused[cell]
    return lookup(text, values, name, bench, corner)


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


def signoff_version():
    run = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    found = re.search(r"signoff (\S+)", run.stdout)
    if run.returncode != 0 or not found:
        raise tech.EvracError(f"signoff: --version printed '{run.stdout.strip()}' (exit {run.returncode}), allowed: 'signoff VERSION'")
    return found.group(1)


def macro_size(lef, cell=CELL):
    text = Path(lef).read_text()
    found = re.search(r"MACRO " + re.escape(cell) + r"\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.S)
    if not found:
        raise tech.EvracError(f"lef: {lef} has no SIZE for {cell}, allowed: the library LEF with the cell")
    return float(found.group(1)), float(found.group(2))


def netlist_source(folder, cell):
    """Whether signoff simulated a cell's extracted netlist or its schematic, from the head of cells.spice."""
    path = Path(folder) / "cells.spice"
    text = path.read_text() if path.is_file() else ""
    found = re.search(r"^\*\s*" + re.escape(cell) + r"(,\s*extracted by \S+)?\s*$", text, re.M)
    if not found:
        raise tech.EvracError(f"runs: {path} names no {cell}, allowed: the cells that signoff simulated")
    return "extracted" if found.group(1) else "schematic"


def edge_time(deck, source="deck"):
    found = re.search(r"^\.param\b.*\bedge\s*=\s*(\S+)", deck, re.M | re.I)
    if not found:
        raise tech.EvracError(f"deck: {source} has no '.param edge=', allowed: the pulse bench")
    return spice.spice_number(found.group(1))


def wave_vectors(cell):
    return [f"v(vdd_{cell})", f"i(Vsense_{cell})", f"v(x{cell}.gate)", f"v(x{cell}.rc)"]


def read_waves(path, cell):
    """Time, VDD, supply current, gate and rc of one clamp, by the names in the file's header."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    expected = ["time"] + [name.lower() for name in wave_vectors(cell)]
    if not lines or lines[0].lower().split() != expected:
        raise tech.EvracError(f"waves: {path} does not begin with '{' '.join(expected)}', allowed: wrdata with "
                              "wr_singlescale and wr_vecnames")
    columns = [[] for _ in expected]
    for index, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(expected):
            raise tech.EvracError(f"waves: {path} line {index} is not {len(expected)} numbers, allowed: wrdata rows")
        if columns[0] and values[0] < columns[0][-1]:
            raise tech.EvracError(f"waves: {path} line {index} goes back in time, allowed: rising time")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise tech.EvracError(f"waves: {path} holds fewer than two rows, allowed: a finished transient")
    return dict(zip(WAVES, columns))


def peak(waves, edge, window=ION_WINDOW_S):
    """The sample of greatest supply current from the edge to the end of the window."""
    inside = [index for index, time in enumerate(waves["time"]) if edge <= time <= edge + window]
    if not inside:
        raise tech.EvracError(f"waves: no sample from {edge:g} s to {edge + window:g} s, allowed: a run past the edge")
    return max(inside, key=lambda index: waves["current"][index])


def on_state(waves, edge, window=ION_WINDOW_S):
    """VDD, current, gate and VDD over current at the instant of the peak current."""
    index = peak(waves, edge, window)
    current, vdd = waves["current"][index], waves["vdd"][index]
    if current <= 0:
        raise tech.EvracError(f"waves: peak current {current:g} A after the edge, allowed: a current into the cell")
    return {"time": waves["time"][index], "current": current, "vdd": vdd, "gate": waves["gate"][index], "r_on": vdd / current}


def agree(state, ion_a, cell, corner):
    if abs(state["current"] - ion_a) > AGREEMENT * abs(ion_a):
        raise tech.EvracError(f"waves: peak of {cell} at {corner} is {state['current'] * 1e3:.4g} mA against the bench's "
                              f"{ion_a * 1e3:.4g} mA, allowed: within {AGREEMENT:.0%}")
    return state


def signoff_init(runs=RUNS):
    path = Path(runs) / "spice" / ".spiceinit"
    if not path.is_file():
        raise tech.EvracError(f"runs: {path} is missing, allowed: the start-up file that signoff writes beside its runs")
    return path


def ngspice(folder, deck_name, what):
    run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{Path(deck_name).stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise tech.EvracError(f"ngspice: {what} in {folder} ended with exit {run.returncode}, allowed: a finished run")
    return run.stdout


def waves_deck(deck, cells=CLAMPS, source="deck"):
    """The pulse deck with each clamp's VDD, current, gate and rc written out before it quits."""
    if "\nquit\n" not in deck:
        raise tech.EvracError(f"deck: {source} has no quit line to write the waveforms before, allowed: the pulse bench")
    written = ["set wr_singlescale", "set wr_vecnames"] + [f"wrdata {cell}.waves {' '.join(wave_vectors(cell))}" for cell in cells]
    return deck.replace("\nquit\n", "\n" + "\n".join(written) + "\nquit\n", 1)


def waveforms(corner, folder, runs=RUNS, cells=CLAMPS):
    """Reruns signoff's own pulse deck at one corner, writing each clamp's VDD, current, gate and rc."""
    source = run_folder("pulse", corner, runs)
    init = signoff_init(runs)
    deck = (source / "run.sp").read_text()
    edited = waves_deck(deck, cells, source / "run.sp")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    (folder / "run.sp").write_text(edited)
    shutil.copy(init, folder / ".spiceinit")
    ngspice(folder, "run.sp", "the pulse deck with its waveforms")
    return {cell: read_waves(folder / f"{cell}.waves", cell) for cell in cells}, edge_time(deck, source / "run.sp")


def study_deck(deck, cells=CLAMPS, source="deck"):
    """The unpowered turn-on on the models, corner and cells of a pulse deck that signoff wrote."""
    header, found, _ = deck.partition("\n.include cells.spice\n")
    if not found:
        raise tech.EvracError(f"deck: {source} has no '.include cells.spice' line, allowed: a deck that signoff wrote")
    circuits = "\n".join(STUDY_SOURCE.format(cell=cell) for cell in cells)
    return STUDY.format(header=header + "\n", circuits=circuits, cells=" ".join(cells))


def unpowered(corner, folder, runs=RUNS, cells=CLAMPS):
    """The book's turn-on from an unpowered supply, on the cells and corner of a pulse run."""
    source = run_folder("pulse", corner, runs)
    deck = study_deck((source / "run.sp").read_text(), cells, source / "run.sp")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(signoff_init(runs), folder / ".spiceinit")
    (folder / "study.sp").write_text(deck)
    text = ngspice(folder, "study.sp", "the unpowered turn-on")
    values = {name: float(value) for name, value in FIGURE.findall(text)}
    return {cell: {suffix: lookup(text, values, f"{cell}_{suffix}", "study", corner) for suffix in ("ion_ma", "hold_ns")}
            for cell in cells}


def plot(waves, edge, cell, words, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = [index for index, time in enumerate(waves["time"]) if edge <= time <= edge + PLOT_WINDOW_S]
    time = [(waves["time"][index] - edge) * 1e9 for index in window]
    figure_, (volts, amps) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    # the gate is dashed because a clamp held on drives it to VDD, which would hide the VDD trace
    for name, label, style in (("vdd", "VDD", "-"), ("rc", "rc", "-"), ("gate", "gate", "--")):
        volts.plot(time, [waves[name][index] for index in window], style, label=label)
    volts.set_ylabel("V")
    volts.legend(loc="upper right")
    volts.grid(True, alpha=0.3)
    amps.plot(time, [waves["current"][index] * 1e3 for index in window], color="black")
    amps.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    amps.set_ylabel("supply current, mA")
    amps.set_xlabel(f"time from the edge at {edge * 1e6:g} us, ns")
    amps.grid(True, alpha=0.3)
    figure_.suptitle(f"{cell}, 2.5 V behind 50 ohm, 10 ns edge, {words}")
    figure_.tight_layout()
    figure_.savefig(target, dpi=110)
    plt.close(figure_)


def schematic_devices(path=ROOT / "cells" / f"{CELL}.spice", cell=None):
    """Each device of the schematic as its name, model and size, in the schematic's order."""
    text = spice.read_netlist(path)
    found = []
    for model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd"):
        for part in spice.devices(text, model):
            fingers = f", {part['fingers']} fingers" if part["fingers"] > 1 else ""
            found.append((part["name"], model, f"w {part['w']:g} um, l {part['l']:g} um{fingers}"))
    if not found:
        raise tech.EvracError(f"schematic: {path} holds no device, allowed: the schematic of {cell or Path(path).stem}")
    order = text.index
    return sorted(found, key=lambda device: order(device[0] + " "))


def hand_tau():
    """The hand time constant that doc/hand_checks.rst gives."""
    text = (ROOT / "doc" / "hand_checks.rst").read_text()
    found = re.search(r"^hand time constant\s+(" + spice.FIGURE + r") ns", text, re.M)
    if not found:
        raise tech.EvracError("hand checks: doc/hand_checks.rst gives no hand time constant, allowed: the output of make handcheck")
    return float(found.group(1))


def attempt_list(folder=STAND_INS):
    """The x2's stand-ins by number, each with the change that its first line names."""
    found = []
    for path in sorted(Path(folder).glob(f"{X2}_attempt*.spice")):
        name = re.fullmatch(re.escape(X2) + r"_attempt(\d+)\.spice", path.name)
        first = path.read_text().partition("\n")[0]
        words = re.fullmatch(r"\*\s*x2 attempt (\d+):\s*(\S.*?)\s*", first)
        if not name or not words or words.group(1) != name.group(1):
            raise tech.EvracError(f"attempts: {path} does not begin with '* x2 attempt N: change', allowed: its own number N")
        found.append({"number": int(name.group(1)), "path": path, "change": words.group(2)})
    if not found:
        raise tech.EvracError(f"attempts: {folder} holds no {X2}_attemptN.spice, allowed: the x2's stand-ins")
    return sorted(found, key=lambda attempt: attempt["number"])


def body(text):
    """A schematic's lines without comments and blank lines, for comparing two of them."""
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def drawn_attempt(attempts, schematic=ROOT / "cells" / f"{X2}.spice"):
    drawn = body(spice.read_netlist(schematic))
    found = [attempt["number"] for attempt in attempts if body(attempt["path"].read_text()) == drawn]
    if len(found) != 1:
        raise tech.EvracError(f"attempts: {len(found)} stand-ins match {schematic}, allowed: exactly 1, the attempt drawn")
    return found[0]


def toml_blocks(text):
    """The lines of a TOML file cut where each table begins, each with its header."""
    blocks = [["", []]]
    for line in text.splitlines():
        header = re.fullmatch(r"\s*(\[\[?\s*[\w.]+\s*\]\]?)\s*(#.*)?", line)
        if header:
            blocks.append([re.sub(r"\s", "", header.group(1)), []])
        blocks[-1][1].append(line)
    return blocks


def attempt_config(number, stand_in, folder, base=CONFIG, cells=ROOT / "cells"):
    """A scratch copy of the project's configuration that simulates one stand-in as the x2, without the faults."""
    base, folder = Path(base), Path(folder)
    try:
        library = tomllib.loads(base.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise tech.EvracError(f"config: {base} cannot be read ({type(error).__name__}: {error}), allowed: signoff/evrac.toml")
    if X2 not in library:
        raise tech.EvracError(f"config: {base} does not list {X2} in [library] cells, allowed: the project's cells")
    schematics = folder / "cells"
    if schematics.exists():
        shutil.rmtree(schematics)
    schematics.mkdir(parents=True)
    for cell in library:
        source = Path(stand_in) if cell == X2 else cells / f"{cell}.spice"
        if not source.is_file():
            raise tech.EvracError(f"schematic: {source} is missing, allowed: a schematic for every cell of {base}")
        shutil.copy(source, schematics / f"{cell}.spice")

    name = f"evrac_x2_attempt{number}"
    pattern = os.path.relpath(schematics, ROOT) + "/{cell}.spice"
    lines = []
    for header, block in toml_blocks(base.read_text()):
        if header == "[[fault]]":
            continue
        if header == "":
            block = [f'name = "{name}"' if re.match(r"\s*name\s*=", line) else line for line in block]
        if header == "[library]":
            block = [f'schematic = "{pattern}"' if re.match(r"\s*schematic\s*=", line) else line for line in block]
        lines += block
    config = folder / "attempt.toml"
    config.write_text("\n".join(lines) + "\n")

    written = tomllib.loads(config.read_text())
    wanted = {"name": name, "include": INCLUDE, "schematic": pattern}
    seen = {"name": written.get("name"), "include": written.get("include"), "schematic": written["library"].get("schematic")}
    if seen != wanted or "fault" in written:
        raise tech.EvracError(f"config: {config} holds {seen}, allowed: {wanted} and no [[fault]]")
    return config


def simulate(config, bench, log):
    """signoff sim of one bench on the schematics; returns the folder that holds its spec runs."""
    run = subprocess.run(["signoff", "sim", str(config), bench, "--schematic"], cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(run.stdout + run.stderr)
    found = re.search(r"runs in (\S+?)/spec\s*$", run.stdout, re.M)
    if not found:
        raise tech.EvracError(f"signoff: sim {bench} of {config} named no runs (exit {run.returncode}, see {log}), "
                              "allowed: a finished signoff sim")
    return ROOT / found.group(1)


def attempt_figures(runs, corners, cell=X2):
    """ion of both edge benches at every corner and the most passes through 5 mA, from one attempt's runs."""
    ion, passes = {}, []
    for bench in ("pulse", "edge"):
        for corner in corners:
            ion[bench, corner] = cell_figure(bench, cell, "ion_ma", corner, runs[bench])
            passes.append(cell_figure(bench, cell, "crossings", corner, runs[bench]))
    counted = [value for value in passes if isinstance(value, float)]
    refused = [value for value in passes if not isinstance(value, float)]
    return {"ion": ion, "crossings": refused[0] if refused else max(counted)}


def least_ion(figures):
    values = list(figures["ion"].values())
    return min(values) if values and all(isinstance(value, float) for value in values) else None


def best_attempt(attempts):
    """The attempt of the highest least ion over both edges and both corners, the lower number on a tie."""
    scored = [(least_ion(attempt), -attempt["number"]) for attempt in attempts if least_ion(attempt) is not None]
    if not scored:
        raise tech.EvracError("attempts: none printed ion at every bench and corner, allowed: at least one")
    return -max(scored)[1]


def run_attempts(corners, folder=SCRATCH / "attempts", stand_ins=STAND_INS):
    attempts = attempt_list(stand_ins)
    dates = set()
    for attempt in attempts:
        scratch = Path(folder) / str(attempt["number"])
        config = attempt_config(attempt["number"], attempt["path"], scratch)
        runs = {bench: simulate(config, bench, scratch / f"{bench}.log") for bench in ("pulse", "edge")}
        attempt.update(attempt_figures(runs, corners))
        log = run_folder("pulse", corners[0], runs["pulse"]) / "run.log"
        dates.add(datetime.date.fromtimestamp(log.stat().st_mtime).isoformat())
        print(f"{X2} attempt {attempt['number']}: least ion {least_ion(attempt)} mA")
    return attempts, " to ".join(sorted(dates))


def listed(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def corner_word(corner):
    return corner.split("_")[0]


def comparison(values, pad, sizes, pad_size, sources, states, corners):
    """The rows of the comparison table: the bench figures, then the cells' sizes and on-state."""
    rows = []
    for bench, suffix, words, unit in ROWS:
        cells = [shown(values[cell][bench, suffix][corner]) for cell in CLAMPS for corner in corners]
        pad_values = [shown(pad[bench, suffix][corner]) if (bench, suffix) in pad else "not run" for corner in corners]
        rows.append((words, unit, *cells, *pad_values))

    def each(what):
        return [what(cell, corner) for cell in CLAMPS for corner in corners]

    def at_peak(key, scale=1.0):
        def read(cell, corner):
            state = states[cell][corner]
            return shown(state[key] * scale) if isinstance(state, dict) else str(state)
        return read

    def r_on_area(cell, corner):
        state = states[cell][corner]
        return shown(state["r_on"] * sizes[cell][0] * sizes[cell][1]) if isinstance(state, dict) else str(state)

    width, height = pad_size
    rows += [
        ("netlist simulated", "", *each(lambda cell, corner: sources[cell][corner]), *["kit netlist"] * len(corners)),
        ("width", "sites", *each(lambda cell, corner: f"{round(sizes[cell][0] / SITE_UM)}"), *["pad cell"] * len(corners)),
        ("area", "um2", *each(lambda cell, corner: f"{sizes[cell][0] * sizes[cell][1]:.1f}"), *[f"{width * height:.0f}"] * len(corners)),
        ("VDD at the 10 ns edge's peak current", "V", *each(at_peak("vdd")), *["not run"] * len(corners)),
        ("R_on, VDD over the peak current", "ohm", *each(at_peak("r_on")), *["not run"] * len(corners)),
        ("R_on times area", "ohm um2", *each(r_on_area), *["not run"] * len(corners)),
        ("clamp gate at the peak current", "V", *each(at_peak("gate")), *["not run"] * len(corners)),
    ]
    header = ("figure", "unit", *(f"{cell}, {corner_word(corner)}" for cell in CLAMPS for corner in corners),
              *(f"pad clamp, {corner_word(corner)}" for corner in corners))
    return header, rows


def sources_sentence(sources, runs):
    where = os.path.relpath(Path(runs) / "spec", ROOT)
    kinds = {cell: set(by_corner.values()) for cell, by_corner in sources.items()}
    extracted = [cell for cell in CLAMPS if kinds[cell] == {"extracted"}]
    schematic = [cell for cell in CLAMPS if kinds[cell] == {"schematic"}]
    if len(extracted) == len(CLAMPS):
        return f"read from the bench logs it kept under {where}, on the netlists that signoff extract wrote."
    parts = []
    if extracted:
        parts.append(f"{listed(extracted)} on the netlist that signoff extract wrote")
    if schematic:
        parts.append(f"{listed(schematic)} on {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    mixed = [cell for cell in CLAMPS if len(kinds[cell]) > 1]
    if mixed:
        parts.append(f"{listed(mixed)} on different netlists at the two corners")
    return f"read from the bench logs it kept under {where}, with {', and '.join(parts)}."


def device_section(cell, words, devices, size, extra=()):
    width, height = size
    lines = [cell, "-" * len(cell), ""]
    for paragraph in words:
        lines += rst.paragraph(paragraph)
    lines += rst.table(("device", "schematic", "size"), [*devices, *extra,
                       ("cell", "", f"{width:g} by {height:g} um, {round(width / SITE_UM)} sites of ev_dh_site, {width * height:.1f} um2")])
    return lines


def attempt_section(attempts, drawn, corners, version, dates, target_ma):
    best = best_attempt(attempts)
    least = {attempt["number"]: least_ion(attempt) for attempt in attempts}
    rows = []
    for attempt in attempts:
        ion = [f"{value:.2f}" if isinstance(value, float) else str(value) for value in attempt["ion"].values()]
        mark = "yes" if attempt["number"] == drawn else "no"
        if attempt["number"] == drawn and drawn == best:
            mark = "yes, highest least ion"
        rows.append((str(attempt["number"]), attempt["change"], *ion, shown(attempt["crossings"]),
                     f"{least[attempt['number']]:.2f}" if least[attempt["number"]] is not None else "1 uA guard", mark))
    header = ("attempt", "change", *(f"{bench} ion, {corner_word(corner)}, mA" for bench in ("pulse", "edge") for corner in corners),
              "most passes", "least ion, mA", "drawn")
    lines = ["Trigger attempts for ev_clamp_rc_dh_x2", "--------------------------------------", ""]
    lines += rst.paragraph(
        f"The trigger of ev_clamp_rc_dh_x2 was drawn after {len(attempts)} schematic stand-ins, each kept in "
        "benches/stand_ins with its change from the others in its first line. Each attempt is run again through "
        f"signoff's own pulse and edge benches with signoff sim on the schematics (signoff {version}, {dates}). "
        "The scratch configuration is signoff/evrac.toml without its planted faults, with a schematic folder that "
        "holds the attempt as ev_clamp_rc_dh_x2 and the other cells' own schematics, and it is kept with its logs "
        "under build/datasheet/attempts. The passes through 5 mA are the most of the four runs of an attempt.")
    lines += rst.table(header, rows)
    met = [attempt["number"] for attempt in attempts if least[attempt["number"]] is not None and least[attempt["number"]] >= target_ma]
    choice = (f"Attempt {best} gives the highest least ion over both edges and both corners, {least[best]:.2f} mA, "
              f"and is the one drawn in cells/{X2}.spice.")
    if drawn != best:
        choice = (f"Attempt {best} gives the highest least ion over both edges and both corners, {least[best]:.2f} mA, "
                  f"while cells/{X2}.spice holds attempt {drawn}.")
    if met:
        choice += (f" {'Attempt' if len(met) == 1 else 'Attempts'} {listed(met)} "
                   f"{'reaches' if len(met) == 1 else 'reach'} {number(target_ma)} mA at every edge and corner.")
    else:
        choice += (f" None reaches {number(target_ma)} mA at every edge and corner, because from a powered start VDD "
                   "cannot fall below rc plus the drive of the inverter's pmos (design review, finding 8).")
    lines += rst.paragraph(choice)
    return lines


def study_section(study, corners):
    rows = [(cell, *(shown(study[corner][cell][suffix]) for suffix in ("ion_ma", "hold_ns") for corner in corners))
            for cell in CLAMPS]
    header = ("cell", *(f"{words}, {corner_word(corner)}" for words in ("peak current in 30 ns, mA", "time above 5 mA, ns")
                        for corner in corners))
    lines = ["Unpowered turn-on", "-----------------", ""]
    lines += rst.paragraph(
        "The book verifies a clamp's turn-on with a 10 ns edge from 0 to 2.5 V behind 50 ohm on an unpowered supply "
        "(Transient-Induced Latchup in CMOS Integrated Circuits, section 8.1.3.1). That case is run here as a study, "
        "on the cells, models and corners of the pulse runs above, with a deck of the datasheet's own whose source "
        "rises from 0 V at 0 s, holds 2.5 V for 200 ns and falls to 0 V. It gates nothing, because from an unpowered "
        "start a feedback clamp without its trigger capacitor still turns on (design review, finding 8). The deck and "
        "its logs are kept under build/datasheet/unpowered.")
    lines += rst.table(header, rows)
    return lines


def grounded_section(devices, size, salblock):
    """ev_clamp_ggn_dh, which conducts only by avalanche and its parasitic NPN."""
    return device_section(GROUNDED, [
        "ev_clamp_ggn_dh is a grounded-gate rail clamp with no trigger circuit. The gates of its sg13_lv_nmos "
        "fingers are tied to VSS through rppd, so the clamp stays off in normal operation and conducts only by "
        "drain avalanche and the parasitic lateral NPN under each finger. Every drain finger carries "
        f"{salblock:g} um of SalBlock between gate and contact, which gives each finger its own ballast resistance, so that the "
        "first finger to snap back cannot hold VDD below the trigger voltage of the others.",
        "The fingers are split between both halves as in ev_clamp_rc_dh, with the drains on the middle VDD rail "
        "and the sources on the outer VSS rails, and the gate resistor lies beside them in the lower half.",
    ], devices, size)


def scr_section(devices, size):
    """ev_scr_qn_dh, whose SCR is parasitic and whose only device is its dummy gate."""
    return device_section(SCR, [
        "ev_scr_qn_dh is the SCR with an inserted NPN of the letter (A Latchup-Immune and Robust SCR Device for "
        "ESD Protection, section II). In each half the NWell holds the P+ anode, and the VDD rail's ntap1 strip "
        "is its well tie. The substrate holds the N+ cathode on VSS, tied by the outer rail's ptap1 strip. A "
        "dummy lv nmos gate tied to the cathode separates it from the inserted N+, which metal joins to the "
        "anode. The inserted NPN carries current from the anode to the cathode past the NWell resistance, so it "
        "weakens the SCR's regenerative loop.",
        "The SCR is parasitic and is not extracted. The kit's LVS sees only the dummy gate, as an sg13_lv_nmos "
        "with its drain on VDD and its gate, source and bulk on VSS, one in each half.",
    ], devices, size)


def untriggered_table(values, corners):
    """The figures of the two cells without a trigger, on the kit's models, with the reason they gate nothing."""
    lines = rst.paragraph(
        "The kit's models hold no avalanche and no parasitic bipolar. The pulse and edge figures of ev_clamp_ggn_dh "
        "below are the displacement and off currents of its fingers on the kit's models, and are no pass mark for "
        "its turn-on, and the pulse and edge benches do not run the SCR. The leakage and ramp figures of both cells "
        "are judged by the rows below. Their turn-on and holding are studied with the macromodels of models/ in "
        "doc/macromodel.rst, and in the transient-latchup study of doc/tlu.rst. The figures come from the same "
        "signoff run as those above.")
    rows = []
    for bench, suffix, words, unit in GROUNDED_ROWS:
        row = [words, unit]
        for cell in (GROUNDED, SCR):
            found = values[cell].get((bench, suffix))
            row += [shown(found[corner]) if found else "not run" for corner in corners]
        rows.append(tuple(row))
    header = ("quantity", "unit", *(f"{cell}, {corner_word(corner)}" for cell in (GROUNDED, SCR) for corner in corners))
    return lines + rst.table(header, rows)


def report(data):
    """The datasheet's text from every figure read, run and rerun."""
    values, sizes, devices, corners = data["values"], data["sizes"], data["devices"], data["corners"]
    run, attempts = data["run"], data["attempts"]
    header, rows = comparison(values, data["pad"], sizes, data["pad_size"], data["sources"], data["states"], corners)
    refused = sorted({value for by_figure in values.values() for by_corner in by_figure.values()
                      for value in by_corner.values() if isinstance(value, Refusal)},
                     key=lambda refusal: (CLAMPS.index(refusal.cell), refusal.bench, refusal.corner))
    pad_width, pad_height = data["pad_size"]
    lines = [
        "Datasheet",
        "=========",
        "",
        ".. generated by evrac/datasheet.py (make corners); do not edit",
        "",
    ]
    lines += device_section(CELL, [
        "ev_clamp_rc_dh is an RC-triggered rail clamp. An rppd resistor from VDD charges the trigger node rc, "
        "which a thick-oxide sg13_hv_nmos capacitor holds to VSS. One lv inverter, skewed to a high switching "
        "point by a long, narrow nmos, drives the gate of the sg13_lv_nmos clamp. A fast edge on VDD leaves rc "
        "behind, the inverter pulls the gate up and the clamp conducts until rc catches up. A power-on ramp of "
        "microseconds is followed by rc, and the gate stays low.",
        "The clamp is split between both halves of the double-height cell, with half of the nf fingers under "
        "each outer VSS rail and the drains on the middle VDD rail. The resistor fills the lower half and the "
        "capacitor the upper half, beside the inverter. The gate and rc cross the VDD rail on Metal2, which the "
        "LEF lists as obstruction.",
    ], devices[CELL], sizes[CELL],
        [("trigger", "", f"tau {data['hand']:.1f} ns from the drawn R and C at the capacitor's depletion value (doc/hand_checks.rst)")])
    lines += rst.paragraph(
        "A chain of three inverters was drawn first, in commit de314ae. Behind the 50 ohm source of the pulse "
        "bench it oscillated, because the loop from VDD through three gain stages and back through the clamp "
        "has too much gain. In a rerun of signoff's pulse deck on that layout at tt, 25 C on 2026-12-19, the "
        "supply current crossed 5 mA 1334 times and VDD swung between 1.17 and 2.45 V from 60 to 190 ns. That "
        "deck started from the DC operating point at the corner's supply, before the benches ramped VDD. One "
        "inverter gives a loop with a single gain stage, which settles, at the cost of a lower peak current "
        "(26.6 mA with three stages in that deck).")
    lines += device_section(X2, [
        "ev_clamp_rc_dh_x2 is the circuit of ev_clamp_rc_dh with twice the clamp width, nf = 48, driven by one "
        f"trigger and one inverter. Its trigger resistor, capacitor and inverter are those of attempt {data['drawn']} "
        "below" + (", the stand-in that gave the highest least ion." if data["drawn"] == best_attempt(attempts) else "."),
        "From a powered start the clamp regulates VDD rather than shorting it. The inverter's pmos needs about "
        "0.46 V between VDD and rc to drive the gate, so VDD cannot fall below rc plus that drive, and a 2.5 V "
        "source behind 50 ohm can then deliver only about 16 to 18 mA at tt, whatever the clamp width (design "
        "review, finding 8).",
    ], devices[X2], sizes[X2])
    lines += device_section(FEEDBACK, [
        "ev_clamp_fb_dh is ev_clamp_rc_dh with the NMOS and PMOS feedback of the book's power-rail clamp "
        "(Transient-Induced Latchup in CMOS Integrated Circuits, section 8.1.1.3). Both feedback devices are "
        "gated by the clamp gate. While the gate is high, the feedback nmos XMfn pulls rc to VSS, so the inverter "
        "holds the clamp on after the trigger has timed out, which lengthens the on-time without a larger RC. "
        "While the gate is low, the thick-oxide feedback pmos XMfp pulls rc to VDD and holds the clamp off.",
        "XMfn must sink at least ten times the rppd's pull-up current at ss with the worst-case resistor, or the "
        "latch is lost at the slow corner. The on-conductance of XMfp must stay below a tenth of 1/R, or it "
        "shunts the trigger resistor and the clamp no longer turns on under a 10 ns edge at tt (design review, "
        "finding 10). The same book reports that this circuit stays latched on after a supply transient "
        "(section 8.1.2, Table 8.1), and the transient-latchup figures below give the result for this cell.",
    ], devices[FEEDBACK], sizes[FEEDBACK])

    lines += ["Figures", "-------", ""]
    lines += rst.paragraph(
        f"All figures come from signoff run signoff/evrac.toml (signoff {run['version']}) of {run['date']}, "
        + sources_sentence(data["sources"], data["runs"])
        + " The typical corner is tt at 25 C, the slow corner ss at 125 C with the worst-case resistor and wiring. "
        "The leak and ramp benches hold VDD at 1.2 V at both corners. The pulse and edge benches ramp VDD from 0 to "
        "the corner's supply over 10 us, and at 20 us a source rises from that supply to 2.5 V behind 50 ohm and "
        "stays there for 200 ns, so each clamp meets the edge from its powered off state. A cell that draws over "
        "1 uA in the 5 us before the edge gets no figure from these benches. The time above 5 mA and the peak VDD "
        "are read over 400 ns from the edge, and the passes through 5 mA, either way, over the whole run.")
    lines += rst.paragraph(
        "The kit's pad clamp sg13g2_IOPadVdd runs from its own netlist in the leak bench only, with sub! tied to "
        "VSS. Under the pulse bench's source its time step stalled at 9.16 ns, and a scratch run of 2026-12-19 did "
        f"not finish in 300 s. Its area is that of the pad cell in the kit's LEF, {pad_width:g} by {pad_height:g} um.")
    lines += rst.table(header, rows)
    if refused:
        lines += rst.paragraph("A figure marked 1 uA guard was withheld by its bench. " + " ".join(r.sentence for r in refused))
    lines += rst.paragraph(
        "R_on is VDD over the supply current at the instant of the greatest current in the first 30 ns after the "
        "10 ns edge, and the clamp gate is v(xCELL.gate) at the same instant. Both come from a second run of "
        "signoff's pulse deck at each corner with the waveforms written out, whose peak current must match the "
        f"bench's own to {AGREEMENT:.0%}. The supply current includes the cell's own displacement current. R_on "
        "times area multiplies R_on by the cell's area from the LEF.")
    lines += rst.paragraph(
        f"The transient-latchup bench gives {tlu.NO_LATCH_V:.0f} V as the lowest latching level of a polarity "
        f"in which no grid point up to 1 kV latched, and -{tlu.NO_LATCH_V:.0f} V for the negative one. The bench "
        "and its study at five resistances are described in doc/tlu.rst.")
    lines += rst.paragraph(
        "A clamp that has turned off before the 200 ns pulse ends lets VDD rise to the source's own 2.5 V, which "
        "is then its peak VDD. A clamp that still conducts holds VDD lower for the whole pulse.")
    for cell in (CELL, FEEDBACK):
        lines += [f".. image:: {PLOTS[cell]}", ""]
    lines += rst.paragraph(
        f"The plots show {CELL} and {FEEDBACK} at tt from the second run of the pulse deck, over 400 ns from the "
        "edge at 20 us. The plot of the feedback clamp shows how long its feedback holds it on.")
    lines += grounded_section(data["grounded_devices"], data["grounded_size"], data["grounded_salblock"])
    lines += scr_section(data["scr_devices"], data["scr_size"])
    lines += untriggered_table(data["untriggered"], corners)
    lines += ["Limits", "------", ""]
    lines += rst.paragraph(
        "These rows of the specification judge the figures above. Locked rows come from signoff/evrac.limits.toml "
        "and the project's own from signoff/evrac.toml. Rows on cells that are not in this datasheet are left out.")
    lines += rst.table(("row", "figure", "bound", "source"), data["limits"])
    lines += attempt_section(attempts, data["drawn"], corners, data["version"], data["dates"], data["target_ma"])
    lines += study_section(data["study"], corners)
    return "\n".join(lines).rstrip("\n") + "\n"


def x2_target(path=spice.LIMITS):
    """The least ion that the locked rows ask of the x2 over both edge benches."""
    table = spice.read_limits(path)
    bounds = [row["min"] for row in table.get("spec", []) if row.get("figure") in (f"pulse.{X2}_ion_ma", f"edge.{X2}_ion_ma")
              and isinstance(row.get("min"), (int, float))]
    if not bounds:
        raise tech.EvracError(f"limits: {path} has no min on pulse.{X2}_ion_ma or edge.{X2}_ion_ma, allowed: the locked x2 rows")
    return float(max(bounds))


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
    corners = list(spice.corners())
    typical = spice.typical(spice.corners())
    data = {"runs": runs, "corners": corners}

    # bench figures
    values = {cell: {(bench, suffix): {corner: cell_figure(bench, cell, suffix, corner, runs) for corner in corners}
                     for bench, suffix, _, _ in ROWS} for cell in CLAMPS}
    data["values"] = values
    data["pad"] = {key: {corner: figure(key[0], name, corner, runs) for corner in corners} for key, name in PAD_FIGURES.items()}
    data["run"] = signoff_run(runs)
    data["sources"] = {cell: {corner: netlist_source(run_folder("pulse", corner, runs), cell) for corner in corners}
                       for cell in CLAMPS}
    data["limits"] = limit_rows(CLAMPS + (GROUNDED, SCR))
    data["untriggered"] = {cell: {(bench, suffix): {corner: cell_figure(bench, cell, suffix, corner, runs) for corner in corners}
                                  for bench, suffix, _, _ in GROUNDED_ROWS if cell == GROUNDED or bench in ("leak", "ramp")}
                           for cell in (GROUNDED, SCR)}
    data["grounded_size"] = macro_size(LEF, GROUNDED)
    data["scr_size"] = macro_size(LEF, SCR)
    data["scr_devices"] = schematic_devices(ROOT / "cells" / f"{SCR}.spice", SCR)
    data["grounded_salblock"] = ev_clamp_ggn_dh.ballast()["salblock_length"]
    data["grounded_devices"] = schematic_devices(ROOT / "cells" / f"{GROUNDED}.spice", GROUNDED)
    data["target_ma"] = x2_target()

    # sizes and devices
    data["sizes"] = {cell: macro_size(LEF, cell) for cell in CLAMPS}
    data["pad_size"] = macro_size(tech.kit_file(PAD_LEF), PAD)
    data["devices"] = {cell: schematic_devices(ROOT / "cells" / f"{cell}.spice", cell) for cell in CLAMPS}
    data["hand"] = check_tau(hand_tau())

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

    # unpowered study and the x2 attempts
    data["study"] = {corner: unpowered(corner, SCRATCH / "unpowered" / corner, runs) for corner in corners}
    data["attempts"], data["dates"] = run_attempts(corners)
    data["drawn"] = drawn_attempt(data["attempts"])
    data["version"] = signoff_version()

    text = report(data)
    doc.mkdir(parents=True, exist_ok=True)
    for cell, name in PLOTS.items():
        setting = spice.corners()[typical]
        words = f"{setting['process']}, {setting['temp']} C, {data['sources'][cell][typical]} netlist"
        plot(waves[typical][cell], edges[typical], cell, words, doc / name)
    target = doc / "datasheet.rst"
    target.write_text(text)
    print(f"wrote {target}")


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
