import csv
import datetime
import json
import math
import re
import subprocess
import sys
import textwrap
from collections import Counter
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import draw, tech, tlu
from evrac.spice import FIGURE, MODELS, corner_models, corners as spice_corners, leak, ngspice, parse_figure, read_limits, read_netlist

ROOT = Path(__file__).resolve().parent.parent
PMOS_PARAMETERS = "sg13g2_moslv_parm.lib"
RESISTOR_MODELS = "resistors_mod.lib"
EPSILON0 = 8.8541878128e-12

CLAMP = "ev_clamp_rc_dh"
LIMITS = ROOT / "signoff" / "evrac.limits.toml"
VALUES = ROOT / "build" / "signoff" / "evrac" / "spec" / "values.csv"
LIBRARIES = ROOT / "lib"
LEAK_FIGURE = f"leak.{CLAMP}_na"

# inversion capacitance of a thin oxide lies below eps/tox, never near half or twice it
CAPACITANCE_BAND = (0.6, 1.0)

# the kit's model widens each body by 6 nm twice (weff and xw), so it reads a little below the drawn squares
RESISTANCE_BAND = (0.95, 1.0)

# gates, wiring and the resistor add to rc's load, while rc's coupling to VDD lifts it at the step
TAU_BAND = (0.9, 1.5)
TAU_LEAST_NS = 25.0
TRIGGER_STEP = 0.4
TRIGGER_FRACTION = 0.632
DEPLETION_BIASES = tuple(round(0.05 * step, 2) for step in range(11))

# the driver's off pmos and gate current add to the clamp's, never take from it
LEAK_BAND = (1.0, 1.5)

# the characteriser runs the leak bench's stimulus on the same netlist, so only rounding parts the two
LIBERTY_BAND = (0.95, 1.05)
POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}

# the ring of the transient-latchup bench
RING_PF = 200.0
DECOUPLING_PF = 1000.0
RING_UH = 1.3
RING_LEVEL = -2.0
RING_BAND = (0.9, 1.1)

# the supply's 1 uH feeds VDD during the first swing, so the dip reads below the ring alone
DIP_BAND = (0.7, 1.05)

# the study and signoff run the same deck with other model headers
POINT_LEVEL = 10.0
POINT_BAND = (0.99, 1.01)
FINE_STEP_NS = 1.0
SIGNOFF_TLU = ROOT / "build" / "signoff" / "evrac" / "spec" / "tlu"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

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

def read_gds(gds, cell):
    path = Path(gds)
    layout = draw.read_layout(path, "gds")
    top = layout.cell(cell)
    if top is None:
        raise tech.EvracError(f"gds: {path} has no cell {cell}, allowed: the cell it was built for")
    return layout, top


def gate_area(gds, cell, oxide=None):
    """Drawn gate area, GatPoly over Activ and inside the given oxide layer if any, in um2."""
    layout, top = read_gds(gds, cell)
    gates = draw.region(top, "GatPoly") & draw.region(top, "Activ")
    if oxide:
        gates &= draw.region(top, oxide)
    area = gates.area() * layout.dbu ** 2
    if area <= 0:
        where = f" inside {oxide}" if oxide else ""
        raise tech.EvracError(f"gds: {gds} holds no gate{where} in {cell}, allowed: a cell with such MOS gates")
    return area


def resistor_bodies(gds, cell):
    """Each rppd body, PolyRes over GatPoly, as its width in um and its squares."""
    layout, top = read_gds(gds, cell)
    bodies = []
    for polygon in (draw.region(top, "PolyRes") & draw.region(top, "GatPoly")).each():
        box = polygon.bbox()
        width = min(box.width(), box.height()) * layout.dbu
        bodies.append({"width": width, "squares": polygon.area() * layout.dbu ** 2 / width ** 2})
    if not bodies:
        raise tech.EvracError(f"gds: {gds} holds no PolyRes over GatPoly in {cell}, allowed: a cell with an rppd")
    return bodies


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


def head_resistance(kit=tech.DEFAULT_KIT):
    """rzspec of the kit's rppd, the resistance of one head times its width, in ohm m."""
    path = tech.kit_file(f"{MODELS}/{RESISTOR_MODELS}", kit)
    return head_resistance_from(path.read_text(), path)


def head_resistance_from(text, source="model text"):
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I)
    found = re.search(r"\brzspec\s*=\s*(" + FIGURE + r")", body.group(1)) if body else None
    if not found:
        raise tech.EvracError(f"model: {source} gives no rzspec for rppd, allowed: the kit's {RESISTOR_MODELS}")
    value = float(found.group(1))
    if not 1e-6 <= value <= 1e-3:
        raise tech.EvracError(f"model: rzspec of rppd is {value:g} ohm m, allowed: 1e-6 to 1e-3")
    return value


def hand_resistance(bodies, kit=tech.DEFAULT_KIT):
    """Sheet resistance times squares, and two heads for each body, in ohm."""
    sheet = tech.rule("rppdG2_rspec", kit)
    head = head_resistance(kit)
    return sum(sheet * body["squares"] + 2 * head / (body["width"] * 1e-6) for body in bodies)


def spice_number(text):
    found = re.fullmatch(r"(" + FIGURE + r")(meg|[fpnumkgt])?", text.strip().lower())
    if not found:
        raise tech.EvracError(f"netlist: '{text}' is not a number, allowed: a SPICE value such as 0.5u")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def devices(text, model):
    """Instances of one subcircuit model: name, nodes, w and l in um, and fingers."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes or nodes[-1] != model:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found.append({
            "name": words[0],
            "nodes": nodes[:-1],
            "w": spice_number(values.get("w", "0")) * 1e6,
            "l": spice_number(values.get("l", "0")) * 1e6,
            "fingers": int(spice_number(values.get("ng", "1"))),
        })
    return found


def resistor_chain(text, source="netlist"):
    """The rppd devices and the two outer nodes of the chain they form."""
    parts = devices(text, "rppd")
    if not parts:
        raise tech.EvracError(f"netlist: {source} holds no rppd device, allowed: an extracted {CLAMP}")
    ends = Counter(node for part in parts for node in part["nodes"][:2])
    outer = sorted(node for node, count in ends.items() if count == 1)
    if len(outer) != 2 or any(count > 2 for count in ends.values()):
        raise tech.EvracError(f"netlist: the rppd devices of {source} end in {len(outer)} nodes, allowed: one chain with 2 ends")
    return parts, outer


def capacitor_finger(text, source="netlist"):
    """Width and length in um of one finger of the sg13_hv_nmos gates on rc."""
    shapes = {(round(part["w"] / part["fingers"], 4), round(part["l"], 4))
              for part in devices(text, "sg13_hv_nmos") if part["nodes"][1:2] == ["rc"]}
    if len(shapes) != 1:
        raise tech.EvracError(f"netlist: {source} has {len(shapes)} finger shapes of sg13_hv_nmos on rc, allowed: 1")
    return shapes.pop()


def clamp_fingers(text, source="netlist"):
    """Count, width and length in um of the clamp's fingers, sg13_lv_nmos from VDD to VSS under gate."""
    parts = [part for part in devices(text, "sg13_lv_nmos")
             if part["nodes"][1:2] == ["gate"] and sorted(part["nodes"][0:3:2]) == ["VDD", "VSS"]]
    shapes = {(round(part["w"] / part["fingers"], 4), round(part["l"], 4)) for part in parts}
    if len(shapes) != 1:
        raise tech.EvracError(f"netlist: {source} has {len(shapes)} finger shapes of clamp sg13_lv_nmos, allowed: 1")
    width, length = shapes.pop()
    return sum(part["fingers"] for part in parts), width, length


def simulate(netlist, cell, vdd=1.2, folder=None, kit=tech.DEFAULT_KIT):
    """Capacitance between VDD and VSS of an extracted netlist, in fF."""
    netlist = Path(netlist)
    read_netlist(netlist)
    folder = Path(folder) if folder else ROOT / "build" / "handcheck" / cell
    deck = DECK.format(cell=cell, vdd=vdd, models=tech.kit_root(kit) / MODELS, netlist=netlist.resolve())
    output, returncode = ngspice(folder, "cap", deck, kit)
    return parse_figure(output, "cap_ff", returncode)


def simulate_resistance(parts, outer, folder, kit=tech.DEFAULT_KIT):
    """DC resistance of the rppd chain alone at tt, 25 C, in ohm."""
    lines = [f"* hand check: rppd chain of {CLAMP} from {outer[0]} to {outer[1]} at tt, 25 C",
             corner_models(tech.kit_root(kit))]
    lines += [f"{part['name']} {part['nodes'][0]} {part['nodes'][1]} 0 rppd w={part['w']:g}u l={part['l']:g}u"
              for part in parts]
    lines += [f"Vtest {outer[0]} 0 dc 0.1",
              f"Vreturn {outer[1]} 0 dc 0",
              ".dc Vtest 0 0.1 0.05",
              ".meas dc itest find i(Vtest) at=0.1",
              ".meas dc resistance_ohm param='-0.1/itest'",
              ".end", ""]
    output, returncode = ngspice(folder, "resistor", "\n".join(lines), kit)
    return parse_figure(output, "resistance_ohm", returncode)


def depletion_capacitance(width, length, folder, kit=tech.DEFAULT_KIT):
    """Least small-signal capacitance per area of one sg13_hv_nmos finger from 0 to 0.5 V at tt, in fF/um2, and its bias."""
    lines = [f"* hand check: sg13_hv_nmos w={width:g}u l={length:g}u, gate against the rest, at tt, 25 C",
             corner_models(tech.kit_root(kit))]
    for index, bias in enumerate(DEPLETION_BIASES):
        lines += [f"Vgate{index} gate{index} 0 dc {bias} ac 1",
                  f"Xcap{index} 0 gate{index} 0 0 sg13_hv_nmos w={width:g}u l={length:g}u ng=1",
                  f"Hsense{index} sense{index} 0 Vgate{index} 1"]
    lines += [".ac lin 3 0.5meg 1.5meg", ".save all"]
    for index in range(len(DEPLETION_BIASES)):
        lines += [f".meas ac isense{index} find vi(sense{index}) at=1meg",
                  f".meas ac cap{index}_ff param='-isense{index}/(2*3.14159265358979*1e6)*1e15'"]
    lines += [".end", ""]
    output, returncode = ngspice(folder, "capacitor", "\n".join(lines), kit)
    per_area = [parse_figure(output, f"cap{index}_ff", returncode) / (width * length)
                for index in range(len(DEPLETION_BIASES))]
    least = min(range(len(per_area)), key=per_area.__getitem__)
    return per_area[least], DEPLETION_BIASES[least]


def simulate_trigger(netlist, tau_hand_ns, folder, kit=tech.DEFAULT_KIT):
    """Time in ns at which rc of the extracted cell reaches 63.2% of a fast VDD step."""
    netlist = Path(netlist)
    read_netlist(netlist)
    deck = f"""* hand check: rc of {CLAMP} after a {TRIGGER_STEP} V step on VDD at tt, 25 C
{corner_models(tech.kit_root(kit))}.include {netlist.resolve()}
Vdd vdd 0 pwl(0 0 10p {TRIGGER_STEP})
Xdut vdd 0 {CLAMP}
.tran {tau_hand_ns / 100:.4g}n {5 * tau_hand_ns:.4g}n
.meas tran crossing when v(xdut.rc)={TRIGGER_FRACTION * TRIGGER_STEP:.4f} rise=1
.meas tran tau_ns param='crossing*1e9'
.end
"""
    output, returncode = ngspice(folder, "trigger", deck, kit)
    return parse_figure(output, "tau_ns", returncode)


def check_tau(tau_ns):
    if tau_ns < TAU_LEAST_NS:
        raise tech.EvracError(f"tau: hand figure {tau_ns:.2f} ns, allowed: {TAU_LEAST_NS:g} ns or more")
    return tau_ns


def leak_corners(limits=LIMITS):
    """Corners of the leak figure's spec rows, by name: row, process, res, temp and the bench's vdd."""
    path = Path(limits)
    table = read_limits(path)
    try:
        corners = {corner["name"]: corner for corner in table.get("corner", [])}
        found = {}
        for row in table.get("spec", []):
            if row.get("figure") != LEAK_FIGURE:
                continue
            for name in row.get("corners", list(corners)):
                corner = corners[name]
                found[name] = {"row": row["name"], "process": corner["process"], "res": corner.get("res", "typ"),
                               "temp": corner["temp"], "vdd": row.get("at", {}).get("vdd", corner["vdd"])}
    except (KeyError, TypeError, AttributeError) as error:
        raise tech.EvracError(f"limits: {path} cannot be read ({type(error).__name__}: {error}), allowed: signoff's limits file")
    if not found:
        raise tech.EvracError(f"limits: {path} has no spec row for {LEAK_FIGURE}, allowed: a file with its leak rows")
    return found


def signoff_leak(corners, values=VALUES):
    """The leak bench's figure of the clamp at each corner, from signoff's values.csv, in nA."""
    path = Path(values)
    if not path.is_file():
        raise tech.EvracError(f"values: {path} is missing, allowed: the output of signoff run --only spec")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    found = {}
    for name, corner in corners.items():
        match = [row for row in rows if row.get("row") == corner["row"] and (row.get("where") or "").split()[:1] == [name]]
        try:
            found[name] = float(match[0]["value"])
        except (IndexError, KeyError, TypeError, ValueError):
            raise tech.EvracError(f"values: {path} has no number for {corner['row']} at {name}, allowed: a spec run that measured {LEAK_FIGURE}")
    return found


def simulate_leak(netlist, corner, folder, kit=tech.DEFAULT_KIT):
    """The leak bench's stimulus on the extracted clamp at one corner, in nA."""
    return leak(netlist, CLAMP, corner, folder, kit)


def off_current(width, length, corner, folder, kit=tech.DEFAULT_KIT):
    """Drain current of one sg13_lv_nmos finger at Vds = vdd and Vgs = 0, in nA."""
    vdd = corner["vdd"]
    deck = f"""* hand check: off current of sg13_lv_nmos w={width:g}u l={length:g}u at {corner['process']}, {vdd} V, {corner['temp']} C
{corner_models(tech.kit_root(kit), corner['process'], corner['res'], corner['temp'])}Vdrain drain 0 dc {vdd}
Xoff drain 0 0 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1
.dc Vdrain 0 {vdd} {vdd / 2:g}
.meas dc idrain find i(Vdrain) at={vdd}
.meas dc off_na param='-idrain*1e9'
.end
"""
    output, returncode = ngspice(folder, "off", deck, kit)
    return parse_figure(output, "off_na", returncode)


def liberty_leakage(path, cell):
    """A cell's cell_leakage_power in W and its library's nom_voltage in V."""
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"liberty: {path} is missing, allowed: the output of make lib")
    text = path.read_text()
    unit = re.search(r'^\s*leakage_power_unit\s*:\s*"(\d+)\s*(' + "|".join(POWER_UNITS) + r')"\s*;', text, re.M)
    voltage = re.search(r"^\s*nom_voltage\s*:\s*(" + FIGURE + r")\s*;", text, re.M)
    groups = {chunk.split(")", 1)[0].strip(' "'): chunk for chunk in re.split(r"^\s*cell\s*\(", text, flags=re.M)[1:]}
    found = re.search(r"^\s*cell_leakage_power\s*:\s*(" + FIGURE + r")\s*;", groups.get(cell, ""), re.M)
    if not unit or not voltage or not found:
        raise tech.EvracError(f"liberty: {path} gives no leakage_power_unit, nom_voltage and cell_leakage_power of {cell}, "
                              "allowed: a library written by evrac/characterise.py")
    return float(found.group(1)) * int(unit.group(1)) * POWER_UNITS[unit.group(2)], float(voltage.group(1))


def check_liberty(path, corner, bench_na):
    """The library's leakage of the clamp over its supply, against the leak bench's current at that corner."""
    watts, volts = liberty_leakage(path, CLAMP)
    if abs(volts - corner["vdd"]) > 1e-6:
        raise tech.EvracError(f"liberty: {path} has nom_voltage {volts:g} V, allowed: the leak bench's {corner['vdd']:g} V")
    current = watts / volts * 1e9
    return {"path": path, "pw": watts * 1e12, "vdd": volts, "liberty_na": current, "bench_na": bench_na,
            "ratio": compare(current, bench_na, "leakage", "nA", LIBERTY_BAND)}


def compare(simulated, hand, quantity="capacitance", unit="fF", band=CAPACITANCE_BAND):
    """Ratio of simulated to hand figure, refused outside its band."""
    if hand <= 0 or simulated <= 0:
        raise tech.EvracError(f"{quantity}: simulated {simulated:g} {unit} and hand {hand:g} {unit}, allowed: both above 0")
    ratio = simulated / hand
    low, high = band
    if not low <= ratio <= high:
        raise tech.EvracError(f"ratio: {ratio:.3f} of simulated to hand {quantity}, allowed: {low} to {high}")
    return ratio


def signoff_extract(cell):
    run = subprocess.run(["signoff", "extract", "signoff/evrac.toml", cell], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise tech.EvracError(f"signoff extract: exit {run.returncode} for {cell}, allowed: a clean extraction")


def decap(extract=True):
    cell = "ev_decap_dh"
    if extract:
        signoff_extract(cell)
    area = gate_area(ROOT / "build" / "gds" / f"{cell}.gds", cell)
    per_area = oxide_capacitance()
    hand = area * per_area
    simulated = simulate(ROOT / "build" / "extracted" / f"{cell}.spice", cell)
    return {"area_um2": area, "cox_ff_um2": per_area, "hand_ff": hand, "simulated_ff": simulated,
            "ratio": compare(simulated, hand)}


def clamp(extract=True, folder=None, values=VALUES, limits=LIMITS, libraries=LIBRARIES, kit=tech.DEFAULT_KIT):
    if extract:
        signoff_extract(CLAMP)
    gds = ROOT / "build" / "gds" / f"{CLAMP}.gds"
    netlist = ROOT / "build" / "extracted" / f"{CLAMP}.spice"
    text = read_netlist(netlist)
    folder = Path(folder) if folder else ROOT / "build" / "handcheck" / CLAMP
    figures = {}

    # trigger resistor
    bodies = resistor_bodies(gds, CLAMP)
    parts, outer = resistor_chain(text, netlist)
    resistance_hand = hand_resistance(bodies, kit)
    resistance_simulated = simulate_resistance(parts, outer, folder / "resistor", kit)
    figures["resistor"] = {
        "bodies": len(bodies), "squares": sum(body["squares"] for body in bodies),
        "width_um": bodies[0]["width"], "sheet_ohm": tech.rule("rppdG2_rspec", kit),
        "rzspec_ohm_um": head_resistance(kit) * 1e6, "devices": len(parts), "ends": outer,
        "hand_ohm": resistance_hand, "simulated_ohm": resistance_simulated,
        "ratio": compare(resistance_simulated, resistance_hand, "resistance", "ohm", RESISTANCE_BAND),
    }

    # trigger time constant
    area = gate_area(gds, CLAMP, oxide="ThickGateOx")
    width, length = capacitor_finger(text, netlist)
    per_area, bias = depletion_capacitance(width, length, folder / "capacitor", kit)
    tau_hand = check_tau(resistance_hand * area * per_area * 1e-6)
    tau_simulated = simulate_trigger(netlist, tau_hand, folder / "trigger", kit)
    figures["trigger"] = {
        "area_um2": area, "finger": (width, length), "per_area_ff_um2": per_area, "bias_v": bias,
        "capacitance_ff": area * per_area, "hand_ns": tau_hand, "simulated_ns": tau_simulated,
        "ratio": compare(tau_simulated, tau_hand, "time constant", "ns", TAU_BAND),
    }

    # off-state leakage at each corner of the leak bench
    corners = leak_corners(limits)
    count, finger_width, finger_length = clamp_fingers(text, netlist)
    # signoff's figure counts only if its spec run came after the last build of the layout
    values = Path(values)
    if values.is_file() and values.stat().st_mtime > gds.stat().st_mtime:
        source, cell_leak = "signoff", signoff_leak(corners, values)
    else:
        source = "bench"
        cell_leak = {name: simulate_leak(netlist, corner, folder / f"leak_{name}", kit) for name, corner in corners.items()}
    leakage = {}
    for name, corner in corners.items():
        per_width = off_current(finger_width, finger_length, corner, folder / f"off_{name}", kit) / finger_width
        hand = per_width * count * finger_width
        leakage[name] = {**corner, "per_width_na_um": per_width, "hand_na": hand, "cell_na": cell_leak[name],
                         "ratio": compare(cell_leak[name], hand, "leakage", "nA", LEAK_BAND)}
    figures["leakage"] = {"fingers": count, "finger_um": (finger_width, finger_length), "source": source,
                          "corners": leakage}

    # the typical library against the leak bench
    typical = next((name for name, corner in corners.items() if corner["process"] == "tt"), None)
    if typical is None:
        raise tech.EvracError(f"limits: {limits} has no tt corner in the leak rows, allowed: a typical and a slow corner")
    path = Path(libraries) / f"evrac_{typical}.lib"
    figures["liberty"] = {"corner": typical, **check_liberty(path, corners[typical], cell_leak[typical])}
    return figures


def ring_hand(ohms=tlu.BENCH_OHMS, level=RING_LEVEL, vdd=tlu.VDD):
    """Ring frequency of 200 pF in series with 1 nF against 1.3 uH, and the lowest VDD after half a period."""
    series = RING_PF * DECOUPLING_PF / (RING_PF + DECOUPLING_PF) * 1e-12
    inductance = RING_UH * 1e-6
    omega = 1 / (inductance * series) ** 0.5
    decay = math.exp(-ohms / (2 * inductance) * math.pi / omega)
    dip = (level - vdd) * series / (DECOUPLING_PF * 1e-12) * (1 + decay)
    return {"series_pf": series * 1e12, "mhz": omega / (2 * math.pi) / 1e6, "decay": decay, "vdd_v": vdd + dip, "dip_v": -dip}


def ring_period(path, start_us=30.0, cycles=3):
    """Mean period in ns of the ring current's first rising zero crossings after the switch, interpolated."""
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"waves: {path} is missing, allowed: a tlu run with waves")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            rows.append((float(words[0]), float(words[5])))
        except (IndexError, ValueError):
            raise tech.EvracError(f"waves: {path} has the line '{line.strip()}', allowed: time and three signals from wrdata")
    crossings = [time - current * (time - earlier) / (current - before)
                 for (time, current), (earlier, before) in zip(rows[1:], rows) if earlier > start_us * 1e-6 and before < 0 <= current]
    if len(crossings) < cycles + 1:
        raise tech.EvracError(f"waves: {path} has {len(crossings)} rising crossings after {start_us} us, allowed: {cycles + 1} or more")
    return (crossings[cycles] - crossings[0]) / cycles * 1e9


def ring(netlist, corner, folder):
    """The bench's ring on the extracted clamp against the hand figures."""
    hand = ring_hand()
    point = tlu.grid_points(CLAMP, Path(netlist).resolve(), "typ", tlu.header(corner), tlu.VDD, tlu.BENCH_OHMS, folder,
                            levels=[RING_LEVEL])[0]
    point["waves"] = True
    result = tlu.run_point(point)
    period = ring_period(Path(result["folder"]) / "waves.txt")
    simulated_mhz = 1e3 / period
    dip = tlu.VDD - result["vddmin"]
    return {**hand, "simulated_mhz": simulated_mhz, "simulated_vdd_v": result["vddmin"], "simulated_dip_v": dip,
            "ratio": compare(simulated_mhz, hand["mhz"], "ring frequency", "MHz", RING_BAND),
            "dip_ratio": compare(dip, hand["dip_v"], "VDD dip", "V", DIP_BAND)}


def tlu_log(folder):
    path = Path(folder) / "tlu.log"
    if not path.is_file():
        raise tech.EvracError(f"tlu: {path} is missing, allowed: the runs of make tlu and of signoff's tlu bench")
    return tlu.read_log(path.read_text(), path)


def study_against_signoff(corner_name, study=tlu.RUNS, signoff_runs=SIGNOFF_TLU):
    """One point of make tlu against the same point of signoff's tlu bench."""
    name = tlu.folder_name({"label": CLAMP, "corner": corner_name, "ohms": tlu.BENCH_OHMS, "level": POINT_LEVEL,
                            "step_ns": tlu.MAX_STEP_NS})
    # signoff's corner folders carry the bench's vdd after the corner's name
    found = sorted(Path(signoff_runs).glob(f"{corner_name}*/{name}"))
    if len(found) != 1:
        raise tech.EvracError(f"tlu: {len(found)} signoff runs of {name} in {signoff_runs}, "
                              "allowed: 1, from signoff run --only spec")
    ours = tlu_log(Path(study) / name)
    theirs = tlu_log(found[0])
    ours["swing"], theirs["swing"] = (log["vddmax"] - log["vddmin"] for log in (ours, theirs))
    ratios = {key: compare(ours[key], theirs[key], key, "V", POINT_BAND) for key in ("vddmax", "swing")}
    return {"corner": corner_name, "level": POINT_LEVEL, "study": ours, "signoff": theirs, "ratios": ratios,
            "latched": (tlu.latched(ours["inom"], ours["ilate"]), tlu.latched(theirs["inom"], theirs["ilate"])),
            "signoff_folder": found[0]}


def fine_step(corners, study=tlu.RUNS):
    """The planted fault's grid at the bench's step, from make tlu, against a fresh run at a 1 ns step."""
    results_path = Path(study) / "results.json"
    if not results_path.is_file():
        raise tech.EvracError(f"tlu: {results_path} is missing, allowed: the output of make tlu")
    try:
        coarse = json.loads(results_path.read_text())
    except ValueError as error:
        raise tech.EvracError(f"tlu: {results_path} cannot be read ({error}), allowed: the output of make tlu")
    netlist = Path(study) / "fault" / tlu.FAULT / "build" / "extracted" / f"{CLAMP}.spice"
    read_netlist(netlist)
    points = []
    for corner_name, corner in corners.items():
        points += tlu.grid_points(CLAMP, netlist.resolve(), corner_name, tlu.header(corner), tlu.VDD, tlu.BENCH_OHMS,
                                  Path(study) / "fine", step_ns=FINE_STEP_NS, label=tlu.FAULT_LABEL)
    return compare_steps(coarse, tlu.run_all(points), corners)


def compare_steps(coarse, fine, corners, label=None):
    """Lowest latching grid level of each corner and polarity at both steps; they must be equal."""
    label = label or tlu.FAULT_LABEL
    found = {}
    for corner_name in corners:
        for sign in (1, -1):
            levels = []
            for results, step in ((coarse, tlu.MAX_STEP_NS), (fine, FINE_STEP_NS)):
                mine = [result for result in results if result.get("label") == label and result.get("corner") == corner_name
                        and result.get("ohms") == tlu.BENCH_OHMS and result.get("step_ns") == step
                        and result["level"] * sign > 0 and abs(result["level"]) in tlu.GRID_V]
                if len(mine) != len(tlu.GRID_V):
                    raise tech.EvracError(f"tlu: {len(mine)} grid runs of {label} at {corner_name} and {step:g} ns, "
                                          f"allowed: {len(tlu.GRID_V)}")
                if any(result.get("refused") for result in mine):
                    raise tech.EvracError(f"tlu: a grid run of {label} at {corner_name} was not off before the switch, "
                                          "allowed: runs that started off")
                levels.append(tlu.lowest(result["level"] for result in mine if result["latched"]))
            if levels[0] != levels[1]:
                raise tech.EvracError(f"step: lowest latching level {tlu.level_text(levels[0])} at {tlu.MAX_STEP_NS} ns and "
                                      f"{tlu.level_text(levels[1])} at {FINE_STEP_NS:g} ns, {corner_name}, allowed: the same grid level")
            found[corner_name, sign] = levels
    return found


def table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def section(title, text, header, rows):
    return [title, "-" * len(title), "", *textwrap.wrap(" ".join(text.split()), 95), ""] + table(header, rows)


def band(limits):
    return f"{limits[0]} to {limits[1]}"


def decap_section(figures):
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
    return section("Decoupling capacitance", text, ("figure", "value"), rows)


def resistor_section(figures):
    text = f"""
        The trigger of {CLAMP} charges rc from VDD through an rppd serpentine. The hand figure is the
        kit's sheet resistance of rppd, read from sg13g2_tech.json, times the squares drawn on
        build/gds/{CLAMP}.gds, plus two heads for each body of rzspec over the width, with rzspec read
        from the kit's {RESISTOR_MODELS}. The simulated figure is a DC run at tt, 25 C of the rppd
        devices of the extracted netlist alone, between the chain's ends {figures['ends'][0]} and
        {figures['ends'][1]}. The kit's model widens each body by 6 nm twice, as weff and as xw, so it
        reads a few percent below the drawn squares. A factor of 2 either way, or the two figures
        swapped, falls outside the band."""
    rows = [
        ("rppd bodies, PolyRes over GatPoly", f"{figures['bodies']}, {figures['width_um']:g} um wide"),
        ("drawn squares", f"{figures['squares']:.1f}"),
        ("sheet resistance, rppdG2_rspec", f"{figures['sheet_ohm']:g} ohm/sq"),
        ("head, rzspec of rppd", f"{figures['rzspec_ohm_um']:g} ohm um at each end"),
        ("hand figure", f"{figures['hand_ohm'] / 1e3:.2f} kohm"),
        (f"{figures['devices']} extracted rppd devices, DC at tt, 25 C", f"{figures['simulated_ohm'] / 1e3:.2f} kohm"),
        ("ratio, simulated to hand", f"{figures['ratio']:.3f}"),
        ("band", band(RESISTANCE_BAND)),
    ]
    return section("Trigger resistor", text, ("figure", "value"), rows)


def trigger_section(figures, resistor):
    width, length = figures["finger"]
    text = f"""
        The hand time constant is the hand resistance above times the drawn thick-oxide gate area times
        the least small-signal capacitance per area of one capacitor finger of sg13_hv_nmos, gate against
        source, drain and bulk, simulated at tt, 25 C from 0 to 0.5 V in steps of 50 mV. It must reach
        {TAU_LEAST_NS:g} ns. The extracted netlist is then run with VDD stepped from 0 to {TRIGGER_STEP} V
        in 10 ps, which keeps the capacitor in depletion, and the simulated figure is the time at which rc
        reaches {TRIGGER_FRACTION:.1%} of the step. The driver's gates, the wiring and the resistor
        add to the load on rc, while rc's coupling to VDD lifts it at the step. A factor of 2 either way,
        the two figures swapped, or a reading at 36.8% of the step falls outside the band."""
    rows = [
        ("thick-oxide gate area (GatPoly over Activ in ThickGateOx)", f"{figures['area_um2']:.2f} um2"),
        (f"least capacitance of a {width:g} by {length:g} um sg13_hv_nmos finger, 0 to 0.5 V",
         f"{figures['per_area_ff_um2']:.3f} fF/um2 at {figures['bias_v']:g} V"),
        ("hand capacitance", f"{figures['capacitance_ff']:.1f} fF"),
        ("hand resistance", f"{resistor['hand_ohm'] / 1e3:.2f} kohm"),
        ("hand time constant", f"{figures['hand_ns']:.2f} ns"),
        (f"extracted netlist, rc at {TRIGGER_FRACTION:.1%} of a {TRIGGER_STEP} V step", f"{figures['simulated_ns']:.2f} ns"),
        ("ratio, simulated to hand", f"{figures['ratio']:.3f}"),
        ("band", band(TAU_BAND)),
    ]
    return section("Trigger time constant", text, ("figure", "value"), rows)


def leakage_section(figures):
    corners = figures["corners"]
    names = list(corners)
    width, length = figures["finger_um"]
    source = {
        "signoff": ("as build/signoff/evrac/spec/values.csv gives it, written by signoff run signoff/evrac.toml "
                    "--only spec after the layout was last built"),
        "bench": (f"simulated by this run with the leak bench's stimulus on build/extracted/{CLAMP}.spice, "
                  "because signoff's values.csv was missing or older than the layout"),
    }[figures["source"]]
    text = f"""
        The hand figure is the kit's off current per width of one clamp finger of sg13_lv_nmos, with
        gate, source and bulk at 0 V and the leak bench's supply on the drain, times the clamp width that the extracted netlist
        gives. It is simulated at each corner of the leak bench's spec rows. The cell's figure is the leak
        bench's, {source}. The driver's off pmos and the gate current of its on nmos add
        to the clamp's, so the ratio lies above 1. A factor of 2 either way, or the two figures swapped,
        falls outside the band at either corner."""
    rows = [
        ("corner", *(f"{corners[name]['process']}, {corners[name]['temp']} C, res_{corners[name]['res']}" for name in names)),
        ("supply", *(f"{corners[name]['vdd']:g} V" for name in names)),
        (f"off current per width of a {width:g} by {length:g} um finger",
         *(f"{corners[name]['per_width_na_um'] * 1e3:.2f} pA/um" for name in names)),
        (f"hand figure, times {figures['fingers']} fingers of {width:g} um", *(f"{corners[name]['hand_na']:.3f} nA" for name in names)),
        (f"leak bench, {CLAMP}_na", *(f"{corners[name]['cell_na']:.3f} nA" for name in names)),
        ("ratio, cell to hand", *(f"{corners[name]['ratio']:.3f}" for name in names)),
        ("band", *(band(LEAK_BAND) for name in names)),
    ]
    return section("Off-state leakage", text, ("figure", *names), rows)


def liberty_section(figures):
    path = figures["path"].relative_to(ROOT) if figures["path"].is_relative_to(ROOT) else figures["path"]
    text = f"""
        The typical library, {path}, is written by evrac/characterise.py (make lib), which runs the
        leak bench's stimulus on the netlist of signoff extract at the library's nom_voltage. Its cell_leakage_power of {CLAMP}
        over that supply is set against the leak bench's {CLAMP}_na at {figures['corner']} above. The two
        differ only by rounding, so a factor of 2 or a wrong unit falls outside the band, and a library of
        another nom_voltage, such as the slow one, is refused before the comparison."""
    rows = [
        ("nom_voltage", f"{figures['vdd']:g} V"),
        (f"cell_leakage_power of {CLAMP}", f"{figures['pw']:.6g} pW"),
        ("over nom_voltage", f"{figures['liberty_na']:.4f} nA"),
        (f"leak bench, {CLAMP}_na", f"{figures['bench_na']:.4f} nA"),
        ("ratio, Liberty to leak bench", f"{figures['ratio']:.4f}"),
        ("band", band(LIBERTY_BAND)),
    ]
    return section("Liberty leakage", text, ("figure", "value"), rows)


def ring_section(figures):
    text = f"""
        The transient-latchup bench switches 200 pF onto VDD through {tlu.BENCH_OHMS} ohm and
        {RING_UH:g} uH, against the 1 nF of decoupling on VDD. The hand frequency is that of the series
        capacitance against the inductance, and the hand dip is the charge that one half period moves
        onto the decoupling, 2 (V0 - VDD) Cs / Cdec, scaled by (1 + d)/2 for the decay d of the series
        resistance over that half period. The simulated figures come from one run of the bench's deck on
        the extracted {CLAMP} at tt, 25 C, with the capacitor at {RING_LEVEL:+g} V, where the clamp stays off.
        The frequency is read from the first three periods of the ring current and the dip from the
        lowest VDD. The supply's 1 uH feeds VDD during the first swing, which makes the dip shallower
        than the ring alone gives. A factor of 2 in either figure falls outside its band."""
    rows = [
        ("series capacitance, 200 pF with 1 nF", f"{figures['series_pf']:.1f} pF"),
        ("hand ring frequency", f"{figures['mhz']:.2f} MHz"),
        ("simulated ring frequency", f"{figures['simulated_mhz']:.2f} MHz"),
        ("ratio, simulated to hand", f"{figures['ratio']:.3f}"),
        ("band", band(RING_BAND)),
        ("decay over half a period, 5 ohm", f"{figures['decay']:.3f}"),
        ("hand lowest VDD", f"{figures['vdd_v']:.3f} V"),
        ("simulated lowest VDD", f"{figures['simulated_vdd_v']:.3f} V"),
        ("ratio of the dips below 1.2 V, simulated to hand", f"{figures['dip_ratio']:.3f}"),
        ("band", band(DIP_BAND)),
    ]
    return section("Transient-latchup ring", text, ("figure", "value"), rows)


def point_section(figures):
    text = f"""
        make tlu (python3 evrac/tlu.py study) and signoff's tlu bench write the same deck, with the
        study's own model header and signoff's. The point at {figures['level']:+g} V and {tlu.BENCH_OHMS} ohm
        at {figures['corner']} is read from both runs' logs, build/tlu/{CLAMP}/{figures['corner']} and
        {figures['signoff_folder'].relative_to(ROOT) if figures['signoff_folder'].is_relative_to(ROOT) else figures['signoff_folder']}.
        The highest VDD and the swing from the highest to the lowest must agree within 1%, and both runs
        must give the same verdict."""
    study, signoff = figures["study"], figures["signoff"]
    rows = [
        ("Inom", f"{study['inom'] * 1e9:.3f} nA", f"{signoff['inom'] * 1e9:.3f} nA", ""),
        ("current at 50 us", f"{study['ilate'] * 1e9:.3f} nA", f"{signoff['ilate'] * 1e9:.3f} nA", ""),
        ("highest VDD", f"{study['vddmax']:.4f} V", f"{signoff['vddmax']:.4f} V", f"{figures['ratios']['vddmax']:.4f}"),
        ("lowest VDD", f"{study['vddmin']:.4f} V", f"{signoff['vddmin']:.4f} V", ""),
        ("swing", f"{study['swing']:.4f} V", f"{signoff['swing']:.4f} V", f"{figures['ratios']['swing']:.4f}"),
        ("latched", *("yes" if value else "no" for value in figures["latched"]), ""),
    ]
    return section("Transient-latchup study against signoff", text, ("figure", "make tlu", "signoff", "ratio"), rows)


def step_section(figures):
    text = f"""
        The planted fault {tlu.FAULT} gives {CLAMP} a feedback nmos, so it latches. Its grid at
        {tlu.BENCH_OHMS} ohm is run again with a maximum step of {FINE_STEP_NS:g} ns against the bench's
        {tlu.MAX_STEP_NS} ns, on the netlist that make tlu extracted from the patched copy, and the lowest
        latching level of each polarity must be the same grid level. A step coarse enough to miss the
        latch moves that level up the grid."""
    rows = [(corner, "+" if sign > 0 else "-", tlu.level_text(levels[0]), tlu.level_text(levels[1]))
            for (corner, sign), levels in figures.items()]
    header = ("corner", "polarity", f"{tlu.MAX_STEP_NS} ns step", f"{FINE_STEP_NS:g} ns step")
    return section("Planted feedback fault at a 1 ns step", text, header, rows)


def report(decap_figures, clamp_figures, tlu_figures):
    text = """
        Two Evrac cells are checked here: ev_decap_dh, a MOS decoupling capacitor, and ev_clamp_rc_dh,
        an RC-triggered rail clamp whose rppd resistor and sg13_hv_nmos capacitor hold its sg13_lv_nmos
        clamp on through a fast edge. The last three sections check the transient-latchup bench on
        ev_clamp_rc_dh and on its planted feedback fault. Each check sets a figure of an extracted Evrac cell against a hand calculation from the drawn
        layout and the kit's own parameters, or against a second simulation. These tables were written on {date} by
        python3 evrac/handcheck.py, which make handcheck runs after the cells and signoff's spec run. It
        extracted each cell again with signoff extract, and every ngspice deck and log of its run is kept
        under build/handcheck/."""
    lines = ["Hand checks", "===========", "", ".. generated by evrac/handcheck.py (make handcheck); do not edit", ""]
    lines += [*textwrap.wrap(" ".join(text.format(date=datetime.date.today().isoformat()).split()), 95), ""]
    lines += decap_section(decap_figures)
    lines += resistor_section(clamp_figures["resistor"])
    lines += trigger_section(clamp_figures["trigger"], clamp_figures["resistor"])
    lines += leakage_section(clamp_figures["leakage"])
    lines += liberty_section(clamp_figures["liberty"])
    lines += ring_section(tlu_figures["ring"])
    lines += point_section(tlu_figures["point"])
    lines += step_section(tlu_figures["step"])
    return "\n".join(lines)


def transient(folder=None):
    folder = Path(folder) if folder else ROOT / "build" / "handcheck" / "tlu"
    corners = spice_corners(LIMITS)
    typical = next(name for name, corner in corners.items() if corner["process"] == "tt")
    netlist = ROOT / "build" / "extracted" / f"{CLAMP}.spice"
    read_netlist(netlist)
    return {"ring": ring(netlist, corners[typical], folder / "ring"), "point": study_against_signoff(typical),
            "step": fine_step(corners)}


def main():
    decap_figures = decap()
    clamp_figures = clamp()
    tlu_figures = transient()
    target = ROOT / "doc" / "hand_checks.rst"
    target.write_text(report(decap_figures, clamp_figures, tlu_figures))
    print(f"decap ratio = {decap_figures['ratio']:.4f}")
    print(f"rppd ratio = {clamp_figures['resistor']['ratio']:.4f}")
    print(f"tau ratio = {clamp_figures['trigger']['ratio']:.4f}")
    for name, corner in clamp_figures["leakage"]["corners"].items():
        print(f"leak ratio {name} = {corner['ratio']:.4f}")
    print(f"liberty ratio {clamp_figures['liberty']['corner']} = {clamp_figures['liberty']['ratio']:.4f}")
    print(f"ring ratio = {tlu_figures['ring']['ratio']:.4f}, dip ratio = {tlu_figures['ring']['dip_ratio']:.4f}")
    print(f"wrote {target}")


if __name__ == "__main__":
    tech.command(main)
