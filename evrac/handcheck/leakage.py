import csv
import re
from pathlib import Path

from evrac import rst, spice, tech
from evrac.handcheck.common import CLAMP, LIBRARIES, ROOT, RUNS, VALUES, band, compare, shown
from evrac.spice import FIGURE, corner_models, devices, leak, ngspice, parse_figure, read_netlist

DOUBLE = "ev_clamp_rc_dh_x2"
CELLS = (CLAMP, DOUBLE)
LEAK_FIGURE = f"leak.{CLAMP}_na"
DOUBLE_FIGURE = f"leak.{DOUBLE}_na"

# the driver's off pmos and gate current add to the clamp's, never take from it
LEAK_BAND = (1.0, 1.5)

# the characteriser runs the leak bench's stimulus on the same netlist, so only rounding parts the two
LIBERTY_BAND = (0.95, 1.05)
POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}

# the x2's inverter nmos is on in this state, and the gate current of its larger gate and the off current of its
# monostable's nmos are left out of the hand figure
PAIR_BAND = (0.95, 1.25)

# terminals of the off device on the swept supply: drain, gate, source, bulk
OFF_TERMINALS = {"sg13_lv_nmos": "supply 0 0 0", "sg13_lv_pmos": "0 supply supply supply"}


def clamp_fingers(text, source="netlist"):
    """Count, width and length in um of the clamp's fingers, sg13_lv_nmos from VDD to VSS under gate."""
    parts = [part for part in devices(text, "sg13_lv_nmos")
             if part["nodes"][1:2] == ["gate"] and sorted(part["nodes"][0:3:2]) == ["VDD", "VSS"]]
    shapes = {(round(part["w"] / part["fingers"], 4), round(part["l"], 4)) for part in parts}
    if len(shapes) != 1:
        raise tech.EvracError(f"netlist: {source} has {len(shapes)} finger shapes of clamp sg13_lv_nmos, allowed: 1")
    width, length = shapes.pop()
    return sum(part["fingers"] for part in parts), width, length


def inverter_pmos(text, source="netlist"):
    """Count, width and length in um of the inverter's fingers, sg13_lv_pmos from VDD to gate under rc."""
    parts = [part for part in devices(text, "sg13_lv_pmos")
             if part["nodes"][1:2] == ["rc"] and {part["nodes"][0], part["nodes"][2]} == {"VDD", "gate"}]
    shapes = {(round(part["w"] / part["fingers"], 4), round(part["l"], 4)) for part in parts}
    if len(shapes) != 1:
        raise tech.EvracError(f"netlist: {source} has {len(shapes)} finger shapes of inverter sg13_lv_pmos, allowed: 1")
    width, length = shapes.pop()
    return sum(part["fingers"] for part in parts), width, length


def leak_corners(limits=spice.LIMITS, figure=LEAK_FIGURE):
    """The locked corners of a leak figure's spec rows, by name, each with its row and the bench's vdd."""
    table = spice.read_limits(limits)
    corners = spice.corners_of(table, limits)
    found = {}
    try:
        for row in table.get("spec", []):
            if row.get("figure") != figure:
                continue
            for name in row.get("corners", list(corners)):
                found[name] = {"row": row["name"], **corners[name], "vdd": float(row.get("at", {}).get("vdd", corners[name]["vdd"]))}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise tech.EvracError(f"limits: {limits} cannot be read ({type(error).__name__}: {error}), allowed: signoff's limits file")
    if not found:
        raise tech.EvracError(f"limits: {limits} has no spec row for {figure}, allowed: a file with its leak rows")
    return found


def signoff_leak(corners, values=VALUES, figure=LEAK_FIGURE):
    """The leak bench's figure of a clamp at each corner, from signoff's values.csv, in nA."""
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
            raise tech.EvracError(f"values: {path} has no number for {corner['row']} at {name}, allowed: a spec run that measured {figure}")
    return found


def simulate_leak(netlist, corner, folder, kit=tech.DEFAULT_KIT, cell=CLAMP):
    """The leak bench's stimulus on an extracted clamp at one corner, in nA."""
    return leak(netlist, cell, corner, folder, kit)


def newer(values, layouts):
    """Whether signoff's values.csv was written after every layout was last built."""
    for layout in layouts:
        if not Path(layout).is_file():
            raise tech.EvracError(f"gds: {layout} is missing, allowed: the output of make cells")
    values = Path(values)
    return values.is_file() and values.stat().st_mtime > max(Path(layout).stat().st_mtime for layout in layouts)


def off_current(width, length, corner, folder, kit=tech.DEFAULT_KIT, model="sg13_lv_nmos"):
    """Current of one finger with its gate on its source and vdd across it, in nA."""
    vdd = corner["vdd"]
    deck = f"""* hand check: off current of {model} w={width:g}u l={length:g}u at {corner['process']}, {vdd} V, {corner['temp']} C
{corner_models(tech.kit_root(kit), corner['process'], corner['res'], corner['temp'])}Vsupply supply 0 dc {vdd}
Xoff {OFF_TERMINALS[model]} {model} w={width:g}u l={length:g}u ng=1
.dc Vsupply 0 {vdd} {vdd / 2:g}
.meas dc isupply find i(Vsupply) at={vdd}
.meas dc off_na param='-isupply*1e9'
.end
"""
    output, returncode = ngspice(folder, "off", deck, kit)
    return parse_figure(output, "off_na", returncode)


def pair(single_text, double_text, corners, single_na, double_na, folder, sources=("netlist", "netlist"), kit=tech.DEFAULT_KIT):
    """The x2's leakage against twice the single clamp's plus the off current of its extra inverter pmos width."""
    single_count, single_width, _ = inverter_pmos(single_text, sources[0])
    count, width, length = inverter_pmos(double_text, sources[1])
    extra = count * width - 2 * single_count * single_width
    found = {}
    for name, corner in corners.items():
        per_width = off_current(width, length, corner, Path(folder) / f"pmos_off_{name}", kit, "sg13_lv_pmos") / width
        hand = 2 * single_na[name] + extra * per_width
        found[name] = {**corner, "single_na": single_na[name], "per_width_na_um": per_width, "extra_na": extra * per_width,
                       "hand_na": hand, "double_na": double_na[name],
                       "ratio": compare(double_na[name], hand, "x2 leakage", "nA", PAIR_BAND)}
    return {"inverter": {"single": (single_count, single_width), "double": (count, width), "length_um": length,
                         "extra_um": extra},
            "corners": found}


def pair_corners(limits=spice.LIMITS):
    """The corners of the leak rows of both clamps, which must be the same."""
    corners = leak_corners(limits)
    double = leak_corners(limits, DOUBLE_FIGURE)
    if set(corners) != set(double):
        raise tech.EvracError(f"limits: {limits} has leak rows of {DOUBLE} at {', '.join(double)}, "
                              f"allowed: those of {CLAMP}, {', '.join(corners)}")
    return corners, double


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
    if newer(values, [gds]):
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
    liberty = {"corner": typical, **check_liberty(path, corners[typical], cell_leak[typical])}

    # the x2 against twice the single clamp, both figures from the same source
    double_gds = ROOT / "build" / "gds" / f"{DOUBLE}.gds"
    double_netlist = ROOT / "build" / "extracted" / f"{DOUBLE}.spice"
    double_text = read_netlist(double_netlist)
    double_folder = folder.parent / DOUBLE
    single_corners, double_corners = pair_corners(limits)
    if newer(values, [gds, double_gds]):
        pair_source = "signoff"
        single_na = signoff_leak(single_corners, values)
        double_na = signoff_leak(double_corners, values, DOUBLE_FIGURE)
    else:
        pair_source = "bench"
        single_na = cell_leak if source == "bench" else {
            name: simulate_leak(netlist, corner, folder / f"leak_{name}", kit) for name, corner in corners.items()}
        double_na = {name: simulate_leak(double_netlist, corner, double_folder / f"leak_{name}", kit, DOUBLE)
                     for name, corner in double_corners.items()}
    double = pair(text, double_text, double_corners, single_na, double_na, double_folder, (netlist, double_netlist), kit)
    return {
        "leakage": {"fingers": count, "finger_um": (finger_width, finger_length), "source": source, "corners": leakage},
        "liberty": liberty,
        "double": {"source": pair_source, **double},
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


def double_section(figures):
    corners = figures["corners"]
    names = list(corners)
    inverter = figures["inverter"]
    single_count, single_width = inverter["single"]
    count, width = inverter["double"]
    length = inverter["length_um"]
    source = {
        "signoff": "as build/signoff/evrac/spec/values.csv gives them, written after both layouts were last built",
        "bench": ("simulated by this run with the leak bench's stimulus on both extracted netlists, because "
                  "signoff's values.csv was missing or older than a layout"),
    }[figures["source"]]
    text = f"""
        {DOUBLE} has twice the clamp, trigger resistor and trigger capacitor of {CLAMP}, and its
        inverter pmos, which is off in this state, may differ from twice the single clamp's. The hand
        figure is therefore I_x2 = 2 I_single + (W_x2 - 2 W_single) I_off, where I_single is the leak bench's
        figure of {CLAMP}, W_x2 and W_single are the inverter pmos widths of the two extracted
        netlists ({count * width:g} um in {count} fingers and {single_count * single_width:g} um in
        {single_count}), and I_off is the off current per width of one {width:g} by {length:g} um
        sg13_lv_pmos finger of the x2, with gate, source and bulk at the leak bench's supply and the
        drain at 0 V, simulated at each corner. Both cells' figures are the leak bench's, {source}.
        The x2's inverter nmos is on in this state, and the gate current of its larger gate is left out
        of the hand figure, as is the off current of its monostable's feedback nmos and timer inverter
        nmos, 3.8 um of sg13_lv_nmos beside the clamp's 124.8 um, so the ratio lies a little above 1. A
        factor of 2 either way falls outside the band at either corner."""
    rows = [
        ("corner", *(f"{corners[name]['process']}, {corners[name]['temp']} C, res_{corners[name]['res']}" for name in names)),
        (f"leak bench, {CLAMP}_na", *(f"{corners[name]['single_na']:.3f} nA" for name in names)),
        (f"off current per width of a {width:g} by {length:g} um pmos finger",
         *(f"{corners[name]['per_width_na_um'] * 1e3:.2f} pA/um" for name in names)),
        (f"off current of the extra {inverter['extra_um']:g} um of inverter pmos",
         *(f"{corners[name]['extra_na']:.3f} nA" for name in names)),
        ("hand figure", *(f"{corners[name]['hand_na']:.3f} nA" for name in names)),
        (f"leak bench, {DOUBLE}_na", *(f"{corners[name]['double_na']:.3f} nA" for name in names)),
        ("ratio, x2 to hand", *(f"{corners[name]['ratio']:.3f}" for name in names)),
        ("band", *(band(PAIR_BAND) for name in names)),
    ]
    return rst.section("Off-state leakage of the x2", text, ("figure", *names), rows)


def sections(figures):
    return leakage_section(figures["leakage"]) + liberty_section(figures["liberty"]) + double_section(figures["double"])


def ratios(figures):
    lines = [f"leak ratio {name} = {corner['ratio']:.4f}" for name, corner in figures["leakage"]["corners"].items()]
    lines += [f"liberty ratio {figures['liberty']['corner']} = {figures['liberty']['ratio']:.4f}"]
    return lines + [f"x2 leak ratio {name} = {corner['ratio']:.4f}" for name, corner in figures["double"]["corners"].items()]
