import re
import shutil
import subprocess
from pathlib import Path

from matplotlib.figure import Figure

from evrac import spice, tech
from evrac.datasheet.figures import CLAMPS, FIGURE, RUNS, lookup, run_folder

ION_WINDOW_S = 30e-9
PLOT_WINDOW_S = 400e-9

# the rerun's peak current must match the bench's own ion to this fraction
AGREEMENT = 0.01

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


def edge_time(deck, source="deck"):
    found = re.search(r"^\.param\b.*\bedge\s*=\s*(\S+)", deck, re.M | re.I)
    if not found:
        raise tech.EvracError(f"deck: {source} has no '.param edge=', allowed: the pulse bench")
    return spice.spice_number(found.group(1))


def wave_vectors(cell):
    return [f"v(vdd_{cell})", f"i(Vsense_{cell})", f"v(x{cell}.gate)", f"v(x{cell}.rc)"]


def read_waves(path, cell, vectors=None):
    """Time, VDD, supply current, gate and rc of one clamp, by the names in the file's header; vectors names them
    where they are not the pulse deck's own."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    expected = ["time"] + [name.lower() for name in vectors or wave_vectors(cell)]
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


def rerun(folder, source, init, deck, name, what):
    """A deck of the datasheet's own on the cells of one of signoff's run folders, in a fresh folder; ngspice's output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(source) / "cells.spice", folder / "cells.spice")
    shutil.copy(init, folder / ".spiceinit")
    (folder / name).write_text(deck)
    return ngspice(folder, name, what)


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
    text = rerun(folder, source, signoff_init(runs), deck, "study.sp", "the unpowered turn-on")
    values = {name: float(value) for name, value in FIGURE.findall(text)}
    return {cell: {suffix: lookup(text, values, f"{cell}_{suffix}", "study", corner) for suffix in ("ion_ma", "hold_ns")}
            for cell in cells}


def plot(waves, edge, cell, words, target, span=PLOT_WINDOW_S):
    window = [index for index, time in enumerate(waves["time"]) if edge <= time <= edge + span]
    time = [(waves["time"][index] - edge) * 1e9 for index in window]
    figure_ = Figure(figsize=(8, 5.5))
    volts, amps = figure_.subplots(2, 1, sharex=True)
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
