import re
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import draw, tech

ROOT = Path(__file__).resolve().parent.parent
MODELS = "libs.tech/ngspice/models"
PMOS_PARAMETERS = "sg13g2_moslv_parm.lib"
EPSILON0 = 8.8541878128e-12

# inversion capacitance of a thin oxide lies below eps/tox, never near half or twice it
RATIO_LOW = 0.6
RATIO_HIGH = 1.0

DECK = """* hand check: small-signal capacitance of {cell} at tt, {vdd} V, 25 C
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 {cell}
Hsense sense 0 Vdd 1
.ac lin 3 0.5meg 1.5meg
.save all
.meas ac isense find vi(sense) at=1meg
.meas ac cap_ff param='-isense/(2*3.14159265358979*1e6)*1e15'
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


def gate_area(gds, cell):
    """Drawn gate area, GatPoly over Activ, in um2."""
    path = Path(gds)
    if not path.is_file():
        raise tech.EvracError(f"gds: {path} is missing, allowed: a GDS written by make cells")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise tech.EvracError(f"gds: {path} cannot be read ({str(error).splitlines()[0]}), allowed: a GDS file")
    top = layout.cell(cell)
    if top is None:
        raise tech.EvracError(f"gds: {path} has no cell {cell}, allowed: the cell it was built for")

    area = (draw.region(top, "GatPoly") & draw.region(top, "Activ")).area() * layout.dbu ** 2
    if area <= 0:
        raise tech.EvracError(f"gds: {path} holds no gate in {cell}, allowed: a cell with MOS gates")
    return area


def oxide_capacitance(device="sg13g2_lv_pmos", kit=tech.DEFAULT_KIT):
    """The kit's eps/tox for a device, in fF/um2."""
    path = tech.kit_file(f"{MODELS}/{PMOS_PARAMETERS}", kit)
    return oxide_capacitance_from(path.read_text(), device, path)


def oxide_capacitance_from(text, device, source="model text"):
    thickness = re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*" + re.escape(device) + r"_toxo'", text)
    permittivity = re.search(r"epsroxo\s*=\s*([0-9.eE+-]+)", text[thickness.start():] if thickness else "")
    if not thickness or not permittivity:
        raise tech.EvracError(f"model: {source} gives no toxo and epsroxo for {device}, allowed: the kit's PSP parameter file")
    tox = float(thickness.group(1))
    if not 0.5e-9 < tox < 20e-9:
        raise tech.EvracError(f"model: toxo of {device} is {tox:g} m, allowed: 0.5e-9 to 20e-9")
    return EPSILON0 * float(permittivity.group(1)) / tox * 1e3


def simulate(netlist, cell, vdd=1.2, folder=None, kit=tech.DEFAULT_KIT):
    """Capacitance between VDD and VSS of an extracted netlist, in fF."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise tech.EvracError(f"netlist: {netlist} is missing, allowed: the output of signoff extract")
    folder = Path(folder) if folder else ROOT / "build" / "handcheck" / cell
    folder.mkdir(parents=True, exist_ok=True)
    root = tech.kit_root(kit)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=root / "libs.tech/ngspice/osdi"))
    deck = folder / "cap.sp"
    deck.write_text(DECK.format(cell=cell, vdd=vdd, models=root / MODELS, netlist=netlist.resolve()))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "cap.log").write_text(run.stdout + run.stderr)
    return parse_capacitance(run.stdout, run.returncode)


def parse_capacitance(output, returncode=0):
    found = re.search(r"^cap_ff\s*=\s*([0-9.eE+-]+)\s*$", output, re.M)
    if returncode != 0 or not found:
        raise tech.EvracError(f"ngspice: no 'cap_ff = number' line (exit {returncode}), allowed: a finished AC run")
    return float(found.group(1))


def compare(simulated, hand):
    """Ratio of simulated to hand capacitance, refused outside its band."""
    if hand <= 0 or simulated <= 0:
        raise tech.EvracError(f"capacitance: simulated {simulated:g} fF and hand {hand:g} fF, allowed: both above 0")
    ratio = simulated / hand
    if not RATIO_LOW <= ratio <= RATIO_HIGH:
        raise tech.EvracError(f"ratio: {ratio:.3f} of simulated to hand capacitance, allowed: {RATIO_LOW} to {RATIO_HIGH}")
    return ratio


def decap(extract=True):
    cell = "ev_decap_dh"
    if extract:
        run = subprocess.run(["signoff", "extract", "signoff/evrac.toml", cell], cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            raise tech.EvracError(f"signoff extract: exit {run.returncode} for {cell}, allowed: a clean extraction")
    area = gate_area(ROOT / "build" / "gds" / f"{cell}.gds", cell)
    per_area = oxide_capacitance()
    hand = area * per_area
    simulated = simulate(ROOT / "build" / "extracted" / f"{cell}.spice", cell)
    return {"area_um2": area, "cox_ff_um2": per_area, "hand_ff": hand, "simulated_ff": simulated,
            "ratio": compare(simulated, hand)}


def report(figures):
    rows = [
        ("drawn gate area (GatPoly over Activ)", f"{figures['area_um2']:.3f} um2"),
        ("oxide capacitance, eps/toxo of sg13g2_lv_pmos", f"{figures['cox_ff_um2']:.2f} fF/um2"),
        ("hand figure, area times oxide capacitance", f"{figures['hand_ff']:.1f} fF"),
        ("extracted netlist, ngspice AC at tt, 1.2 V, 25 C", f"{figures['simulated_ff']:.1f} fF"),
        ("ratio, simulated to hand", f"{figures['ratio']:.3f}"),
    ]
    width = max(len(label) for label, _ in rows)
    rule = "=" * width + " " + "=" * 14
    lines = [
        "Hand checks",
        "===========",
        "",
        ".. generated by evrac/handcheck.py (make handcheck); do not edit",
        "",
        "Decoupling capacitance",
        "----------------------",
        "",
        "The capacitance of an 8-site ev_decap_dh is compared with its drawn gate area times the",
        "oxide capacitance of the kit's model parameters. The run that made this table measured the",
        "gate area on build/gds/ev_decap_dh.gds, read toxo and epsroxo from the kit's",
        f"{PMOS_PARAMETERS}, and simulated the netlist written by signoff extract.",
        f"The check accepts a ratio from {RATIO_LOW} to {RATIO_HIGH}. Inversion capacitance lies below",
        "eps/tox because of poly depletion and the inversion layer's own capacitance, and",
        "a factor of 2 either way falls outside the band.",
        "",
        rule,
        f"{'figure'.ljust(width)} value",
        rule,
    ]
    lines += [f"{label.ljust(width)} {value}" for label, value in rows]
    lines += [rule, ""]
    return "\n".join(lines)


def main():
    figures = decap()
    target = ROOT / "doc" / "hand_checks.rst"
    target.write_text(report(figures))
    print(f"ratio = {figures['ratio']:.4f}")
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except tech.EvracError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
