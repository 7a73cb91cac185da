import re
from pathlib import Path

from evrac import rst, tech
from evrac.handcheck.common import ROOT, RUNS, band, compare, gate_area
from evrac.spice import MODELS, ngspice, parse_figure, read_netlist

CELL = "ev_decap_dh"
CELLS = (CELL,)
PMOS_PARAMETERS = "sg13g2_moslv_parm.lib"
EPSILON0 = 8.8541878128e-12

# inversion capacitance of a thin oxide lies below eps/tox, never near half or twice it
CAPACITANCE_BAND = (0.6, 1.0)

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
    read_netlist(netlist)
    folder = Path(folder) if folder else RUNS / cell
    deck = DECK.format(cell=cell, vdd=vdd, models=tech.kit_root(kit) / MODELS, netlist=netlist.resolve())
    output, returncode = ngspice(folder, "cap", deck, kit)
    return parse_figure(output, "cap_ff", returncode)


def run(folder=RUNS):
    area = gate_area(ROOT / "build" / "gds" / f"{CELL}.gds", CELL)
    per_area = oxide_capacitance()
    hand = area * per_area
    simulated = simulate(ROOT / "build" / "extracted" / f"{CELL}.spice", CELL, folder=Path(folder) / CELL)
    return {"area_um2": area, "cox_ff_um2": per_area, "hand_ff": hand, "simulated_ff": simulated,
            "ratio": compare(simulated, hand, "capacitance", "fF", CAPACITANCE_BAND)}


def sections(figures):
    text = f"""
        The capacitance of an 8-site ev_decap_dh is compared with its drawn gate area times the oxide
        capacitance of the kit's model parameters. The run measured the gate area on
        build/gds/ev_decap_dh.gds, read toxo and epsroxo from the kit's {PMOS_PARAMETERS}, and simulated
        the netlist written by signoff extract. Inversion capacitance lies below eps/tox because of poly
        depletion and the inversion layer's own capacitance, and a factor of 2 either way falls outside
        the band."""
    rows = [
        ("drawn gate area (GatPoly over Activ)", f"{figures['area_um2']:.3f} um2"),
        ("oxide capacitance, eps/toxo of sg13g2_lv_pmos", f"{figures['cox_ff_um2']:.2f} fF/um2"),
        ("hand figure, area times oxide capacitance", f"{figures['hand_ff']:.1f} fF"),
        ("extracted netlist, ngspice AC at tt, 1.2 V, 25 C", f"{figures['simulated_ff']:.1f} fF"),
        ("ratio, simulated to hand", f"{figures['ratio']:.3f}"),
        ("band", band(CAPACITANCE_BAND)),
    ]
    return rst.section("Decoupling capacitance", text, ("figure", "value"), rows)


def ratios(figures):
    return [f"decap ratio = {figures['ratio']:.4f}"]
