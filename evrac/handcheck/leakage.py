import csv
import re
from pathlib import Path

from evrac import rst, spice, tech
from evrac.handcheck.common import CLAMP, LIBRARIES, ROOT, RUNS, VALUES, band, compare, shown
from evrac.spice import FIGURE, corner_models, devices, leak, ngspice, parse_figure, read_netlist

CELLS = (CLAMP,)
LEAK_FIGURE = f"leak.{CLAMP}_na"

# the driver's off pmos and gate current add to the clamp's, never take from it
LEAK_BAND = (1.0, 1.5)

# the characteriser runs the leak bench's stimulus on the same netlist, so only rounding parts the two
LIBERTY_BAND = (0.95, 1.05)
POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}


def clamp_fingers(text, source="netlist"):
    """Count, width and length in um of the clamp's fingers, sg13_lv_nmos from VDD to VSS under gate."""
    parts = [part for part in devices(text, "sg13_lv_nmos")
             if part["nodes"][1:2] == ["gate"] and sorted(part["nodes"][0:3:2]) == ["VDD", "VSS"]]
    shapes = {(round(part["w"] / part["fingers"], 4), round(part["l"], 4)) for part in parts}
    if len(shapes) != 1:
        raise tech.EvracError(f"netlist: {source} has {len(shapes)} finger shapes of clamp sg13_lv_nmos, allowed: 1")
    width, length = shapes.pop()
    return sum(part["fingers"] for part in parts), width, length


def leak_corners(limits=spice.LIMITS):
    """The locked corners of the leak figure's spec rows, by name, each with its row and the bench's vdd."""
    table = spice.read_limits(limits)
    corners = spice.corners_of(table, limits)
    found = {}
    try:
        for row in table.get("spec", []):
            if row.get("figure") != LEAK_FIGURE:
                continue
            for name in row.get("corners", list(corners)):
                found[name] = {"row": row["name"], **corners[name], "vdd": float(row.get("at", {}).get("vdd", corners[name]["vdd"]))}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise tech.EvracError(f"limits: {limits} cannot be read ({type(error).__name__}: {error}), allowed: signoff's limits file")
    if not found:
        raise tech.EvracError(f"limits: {limits} has no spec row for {LEAK_FIGURE}, allowed: a file with its leak rows")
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


def run(folder=RUNS, values=VALUES, limits=spice.LIMITS, libraries=LIBRARIES, kit=tech.DEFAULT_KIT):
    gds = ROOT / "build" / "gds" / f"{CLAMP}.gds"
    netlist = ROOT / "build" / "extracted" / f"{CLAMP}.spice"
    text = read_netlist(netlist)
    folder = Path(folder) / CLAMP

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

    # the typical library against the leak bench
    typical = spice.typical(corners)
    path = Path(libraries) / f"evrac_{typical}.lib"
    return {
        "leakage": {"fingers": count, "finger_um": (finger_width, finger_length), "source": source, "corners": leakage},
        "liberty": {"corner": typical, **check_liberty(path, corners[typical], cell_leak[typical])},
    }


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
    return rst.section("Off-state leakage", text, ("figure", *names), rows)


def liberty_section(figures):
    text = f"""
        The typical library, {shown(figures['path'])}, is written by evrac/characterise.py (make lib), which runs the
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
    return rst.section("Liberty leakage", text, ("figure", "value"), rows)


def sections(figures):
    return leakage_section(figures["leakage"]) + liberty_section(figures["liberty"])


def ratios(figures):
    lines = [f"leak ratio {name} = {corner['ratio']:.4f}" for name, corner in figures["leakage"]["corners"].items()]
    return lines + [f"liberty ratio {figures['liberty']['corner']} = {figures['liberty']['ratio']:.4f}"]
