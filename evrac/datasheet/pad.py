import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from evrac import lef, spice, tech
from evrac.datasheet.figures import PAD, PAD_LEF, RUNS, SCRATCH, Refusal, run_folder
from evrac.datasheet.waves import ION_WINDOW_S, PLOT_WINDOW_S, edge_time, ngspice, on_state, signoff_init
from evrac.datasheet.waves import read_waves as read_clamp_waves

NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
CLAMP = "sg13g2_Clamp_N43N43D4R"
ANTENNA = "dantenna"
GATE = "gate"
ANTENNAS_ON_GATE = 1

BENCHES = ("pulse", "edge", "ramp")
EDGES = ("pulse", "edge")
GUARD_A = 1e-6
GUARD_WINDOW_S = 5e-6

# The darea part of the kit's antenna diode has nbv = 48.9, which puts ngspice's breakdown voltage near -24 V,
# so its current steps by some 35 pA at 25 C where the forward branch ends, 3 n Vt below zero, and with
# tt = 0.7 us so does the charge on its 0.3 fF internal node. The supply ramp leaves the clamp gate at that
# step, and ngspice 45 stalls there under every option tried.
HOW = ("The kit's pad clamp runs the pulse, edge and ramp benches from a copy of the kit's sg13g2_io.spi, written "
       f"at run time, that leaves out the antenna diode on the gate of its clamp transistor ({CLAMP}). With that "
       "diode, ngspice 45 stalls on the supply ramp under every option tried.")
NOTE = "kit netlist without the gate's antenna diode"

DECK = """* {bench}: sg13g2_IOPadVdd on the bench's own source, {note}
{header}
.include {netlist}
.global sub!
Vsub sub! 0 0
Viovdd iovdd 0 3.3
{params}
{source}
Vsense source vdd_pad 0
Xpad 0 vdd_pad 0 iovdd sg13g2_IOPadVdd
{tran}
.control
run
set wr_singlescale
set wr_vecnames
wrdata pad.waves {vectors}
quit
.endc
.end
"""

VECTORS = ("v(vdd_pad)", "i(vsense)", "v(xpad.ngate)", "v(xpad.res_cap)")
ERRORS = re.compile(r"^.*(\berror\b|timestep too small|simulation\(s\) aborted).*$", re.M | re.I)


def bench_of(folder):
    bench = Path(folder).parent.name
    if bench not in BENCHES:
        raise tech.EvracError(f"folder: {folder} is not a run of the {', '.join(BENCHES)} benches, allowed: "
                              "build/signoff/evrac/spec/BENCH/CORNER")
    return bench


def read_deck(folder):
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise tech.EvracError(f"folder: {folder} holds no run.sp, allowed: signoff's run folder of the pulse, edge or ramp bench")
    return path.read_text()


def without_gate_antenna(text, source="netlist"):
    """The kit's netlist with the antenna diode on the gate of the pad's clamp transistor left out."""
    lines = text.splitlines(keepends=True)
    inside, found = False, []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == CLAMP
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1].lower() == ANTENNA and GATE in nodes[:-1]:
                found.append(index)
    if len(found) != ANTENNAS_ON_GATE:
        raise tech.EvracError(f"netlist: {source} has {len(found)} {ANTENNA} on node {GATE} of {CLAMP}, "
                              f"allowed: {ANTENNAS_ON_GATE}")
    dropped = set(found)
    # a continuation line belongs to the instance above it
    for index in found:
        following = index + 1
        while following < len(lines) and lines[following].lstrip().startswith("+"):
            dropped.add(following)
            following += 1
    return "".join(line for index, line in enumerate(lines) if index not in dropped)


def pad_deck(deck, bench, netlist, source="deck"):
    """The pad clamp on the models, corner, source and time step of one of signoff's bench decks."""
    header, found, body = deck.partition("\n.include cells.spice\n")
    if not found:
        raise tech.EvracError(f"deck: {source} has no '.include cells.spice' line, allowed: a deck that signoff wrote")

    # the bench's source
    waves = set(re.findall(r"^V\S+\s+\S+\s+0\s+(pwl\(.*\))\s*$", body, re.M | re.I))
    if len(waves) != 1:
        raise tech.EvracError(f"deck: {source} has {len(waves)} different pwl sources, allowed: 1, the same for every cell")
    series = set(re.findall(r"^R\S+\s+esd_\S+\s+source_\S+\s+(\S+)\s*$", body, re.M | re.I))
    if len(series) != (1 if bench in EDGES else 0):
        raise tech.EvracError(f"deck: {source} has {len(series)} different source resistors, allowed: "
                              f"{'1 for the pulse and edge benches' if bench in EDGES else 'none for the ramp bench'}")
    if series:
        stimulus = f"Vpad esd 0 {waves.pop()}\nRpad esd source {series.pop()}"
    else:
        stimulus = f"Vpad source 0 {waves.pop()}"

    # the pulse bench runs on to 24 us for the x2's release; the pad's figures end 400 ns after the edge
    tran = re.findall(r"^\.tran\s+(.*?)\s*$", body, re.M | re.I)
    if len(tran) != 1 or len(tran[0].split()) < 2:
        raise tech.EvracError(f"deck: {source} has {len(tran)} .tran lines, allowed: 1 with a step and a stop time")
    words = tran[0].split()
    if bench in EDGES:
        stop = min(spice.spice_number(words[1]), edge_time(body, source) + PLOT_WINDOW_S)
        words[1] = f"{stop:.6g}"
    params = "\n".join(re.findall(r"^\.param\s.*$", body, re.M | re.I))
    return DECK.format(bench=bench, note=NOTE, header=header, netlist=netlist, params=params, source=stimulus,
                       tran=".tran " + " ".join(words), vectors=" ".join(VECTORS))


def stop_time(deck):
    found = re.search(r"^\.tran\s+\S+\s+(\S+)", deck, re.M | re.I)
    return spice.spice_number(found.group(1))


def read_waves(path):
    """Time, VDD, supply current, gate and the trigger's rc node of the pad clamp."""
    return read_clamp_waves(path, PAD, VECTORS)


def read_log(path):
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    spice.refuse_failed_log(text, ERRORS, f"log: {path}", "pad clamp")
    return text


def guard(waves, edge, bench="pulse", corner="corner"):
    """The greatest current drawn in the 5 us before the edge; over 1 uA withholds the figures."""
    inside = [abs(current) for time, current in zip(waves["time"], waves["current"]) if edge - GUARD_WINDOW_S <= time <= edge]
    if not inside:
        raise tech.EvracError(f"waves: no sample from {edge - GUARD_WINDOW_S:g} s to {edge:g} s, allowed: a run through "
                              "the 5 us before the edge")
    before = max(inside)
    if before > GUARD_A:
        return before, Refusal(PAD, bench, corner, f"At {corner}, {PAD} drew {before * 1e6:.3g} uA in the 5 us before "
                                                   f"the edge of the {bench} bench, so it has no figure there.")
    return before, None


def figures(waves, bench, edge=None, stop=None, corner="corner", size=None):
    """The pad clamp's figures from its waves: ion, VDD, R_on and R_on times area at the peak, or the ramp's peak."""
    if stop is not None and waves["time"][-1] < stop * (1 - 1e-6):
        raise tech.EvracError(f"waves: the run ends at {waves['time'][-1]:g} s, allowed: a run to its stop time {stop:g} s")
    if bench not in EDGES:
        return {"ipk_ua": max(waves["current"]) * 1e6}
    before, refused = guard(waves, edge, bench, corner)
    if refused:
        return {"before_ua": before * 1e6, "ion_ma": refused, "vdd_v": refused, "r_on_ohm": refused,
                "r_on_area": refused, "gate_v": refused}
    state = on_state(waves, edge, ION_WINDOW_S)
    width, height = size or pad_size()
    return {"before_ua": before * 1e6, "ion_ma": state["current"] * 1e3, "vdd_v": state["vdd"], "r_on_ohm": state["r_on"],
            "r_on_area": state["r_on"] * width * height, "gate_v": state["gate"]}


def pad_size():
    return lef.macro_size(tech.kit_file(PAD_LEF), PAD)


def run(folder, scratch, init=None):
    """The pad clamp through the source of one of signoff's pulse, edge or ramp runs, at that run's corner."""
    folder = Path(folder)
    bench = bench_of(folder)
    deck = read_deck(folder)
    init = Path(init) if init else signoff_init(folder.parent.parent.parent)
    kit = tech.kit_file(NETLIST)
    netlist = without_gate_antenna(kit.read_text(), kit)
    text = pad_deck(deck, bench, "pad_netlist.spi", folder / "run.sp")
    edge = edge_time(deck, folder / "run.sp") if bench in EDGES else None
    size = pad_size()

    scratch = Path(scratch)
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    (scratch / "pad_netlist.spi").write_text(netlist)
    (scratch / "pad.sp").write_text(text)
    shutil.copy(init, scratch / ".spiceinit")
    ngspice(scratch, "pad.sp", f"the pad clamp's {bench} run")
    read_log(scratch / "pad.log")
    return figures(read_waves(scratch / "pad.waves"), bench, edge, stop_time(text), folder.name, size)


def all_figures(corners, runs=RUNS, scratch=SCRATCH / "pad", workers=None):
    """The pad clamp's figures by (bench, figure) and corner, as the comparison table takes the leak bench's;
    one ngspice run a worker."""
    jobs = [(bench, corner) for bench in BENCHES for corner in corners]
    folders = {job: run_folder(job[0], job[1], runs) for job in jobs}
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        results = list(pool.map(lambda job: run(folders[job], Path(scratch) / job[0] / job[1]), jobs))
    found = {}
    for (bench, corner), figures_found in zip(jobs, results):
        for key, value in figures_found.items():
            found.setdefault((bench, key), {})[corner] = value
    return found
