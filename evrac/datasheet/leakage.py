import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from evrac import spice, tech
from evrac.characterise import LEAKAGE_WORST, PICOWATTS_PER_NANOWATT
from evrac.datasheet.figures import PAD, ROOT, SCRATCH

KIT_DECAP = "sg13g2_decap_8"
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "lib"

# the leak rows' 1.2 V and the corner's own 1.32 V, at which the Liberty gives the leakage
VOLTS = (1.2, 1.32)

# the datasheet's run and make lib's run simulate the same netlists at the same corner
LIBERTY_FRACTION = 0.01

io_clamp = spice.bench_module("io_clamp")


def pad_deck(corner, volts, kit=tech.DEFAULT_KIT):
    """The kit's pad clamp held at volts, as benches/io_clamp.py runs it after each leak run."""
    models = spice.corner_models(tech.kit_root(kit), corner["process"], corner["res"], corner["temp"], corner["cap"])
    # the pad's antenna diodes, at the diode corner that signoff takes for the process
    diodes = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    models += f".lib {tech.kit_root(kit) / spice.MODELS}/cornerDIO.lib dio_{diodes}\n"
    pdk = tech.kit_root(kit).parent
    return f"* {PAD} held at {volts:g} V, {corner['process']}, {corner['temp']} C\n{models}.param vdd={volts:g}\n" + \
        io_clamp.CIRCUIT.format(pdk=pdk)


def run_pad(corner, volts, folder):
    output, code = spice.ngspice(folder, "pad", pad_deck(corner, volts))
    return spice.parse_figure(output, "io_clamp_na", code)


def worst(cells, folder=SCRATCH / "leakage", netlists=EXTRACTED, workers=None):
    """Every cell, the kit's sg13g2_decap_8 and its pad clamp at the leakage-worst corner, at each of VOLTS, in nA."""
    (name, corner), = LEAKAGE_WORST.items()
    kit_cells = tech.kit_root() / KIT_CELLS
    jobs = [(cell, volts) for volts in VOLTS for cell in (*cells, KIT_DECAP, PAD)]

    def one(job):
        cell, volts = job
        place = Path(folder) / f"{cell}_{volts:g}V"
        held = dict(corner, vdd=volts)
        if cell == PAD:
            return run_pad(held, volts, place)
        netlist = kit_cells if cell == KIT_DECAP else Path(netlists) / f"{cell}.spice"
        return spice.leak(netlist, cell, held, place)

    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), workers or len(jobs)))) as pool:
        found = dict(zip(jobs, pool.map(one, jobs)))
    return {"corner": name, "setting": corner, "values": found}


LEAKAGE = re.compile(r"cell \((\w+)\) \{.*?cell_leakage_power : (" + spice.FIGURE + r");", re.S)


def liberty_leakage(path):
    """Leakage of every cell of a Liberty written by make lib, in pW."""
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"liberty: {path} is missing, allowed: the output of make lib")
    found = {cell: float(value) for cell, value in LEAKAGE.findall(path.read_text())}
    if not found:
        raise tech.EvracError(f"liberty: {path} holds no cell_leakage_power, allowed: a library that make lib wrote")
    return found


def matches(study, cells, liberty=LIBERTY):
    """Each cell's leakage at the corner's own supply against make lib's Liberty of that corner, within LIBERTY_FRACTION."""
    name, volts = study["corner"], study["setting"]["vdd"]
    written = liberty_leakage(Path(liberty) / f"evrac_{name}.lib")
    for cell in cells:
        if cell not in written:
            raise tech.EvracError(f"liberty: evrac_{name}.lib has no {cell}, allowed: every cell of the library")
        ours = study["values"][cell, volts] * volts * PICOWATTS_PER_NANOWATT
        if abs(ours - written[cell]) > LIBERTY_FRACTION * max(abs(written[cell]), 1.0):
            raise tech.EvracError(f"liberty: {cell} leaks {ours:.6g} pW here and {written[cell]:.6g} pW in evrac_{name}.lib, "
                                  f"allowed: within {LIBERTY_FRACTION:.0%}; run make lib again")
    return True
