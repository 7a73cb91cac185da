import re
from collections import Counter
from pathlib import Path

from evrac import draw, rst, tech
from evrac.handcheck.common import CLAMP, ROOT, RUNS, band, compare, gate_area, of_half, read_gds
from evrac.spice import FIGURE, MODELS, corner_models, devices, ngspice, parse_figure, read_netlist

CELLS = (CLAMP,)
RESISTOR_MODELS = "resistors_mod.lib"

# the kit's model widens each body by 6 nm twice (weff and xw), so it reads a little below the drawn squares
RESISTANCE_BAND = (0.95, 1.0)

# gates, wiring and the resistor add to rc's load, while rc's coupling to VDD lifts it at the step
TAU_BAND = (0.9, 1.5)
TAU_LEAST_NS = 25.0
TRIGGER_STEP = 0.4
TRIGGER_FRACTION = 0.632
DEPLETION_BIASES = tuple(round(0.05 * step, 2) for step in range(11))
TYPICAL = {"process": "tt", "res": "typ", "cap": "typ", "temp": 25}


def resistor_bodies(gds, cell, half=None):
    """Each rppd body, PolyRes over GatPoly, of one half if named, as its width in um and its squares."""
    layout, top = read_gds(gds, cell)
    bodies = []
    for polygon in of_half(draw.region(top, "PolyRes") & draw.region(top, "GatPoly"), top, half).each():
        box = polygon.bbox()
        width = min(box.width(), box.height()) * layout.dbu
        bodies.append({"width": width, "squares": polygon.area() * layout.dbu ** 2 / width ** 2})
    if not bodies:
        where = f" in the {half} half of" if half else " in"
        raise tech.EvracError(f"gds: {gds} holds no PolyRes over GatPoly{where} {cell}, allowed: a cell with an rppd")
    return bodies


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


def resistor_chain(text, source="netlist", cell=CLAMP):
    """The rppd devices and the two outer nodes of the chain they form."""
    parts = devices(text, "rppd")
    if not parts:
        raise tech.EvracError(f"netlist: {source} holds no rppd device, allowed: an extracted {cell}")
    ends = Counter(node for part in parts for node in part["nodes"][:2])
    outer = sorted(node for node, count in ends.items() if count == 1)
    if len(outer) != 2 or any(count > 2 for count in ends.values()):
        raise tech.EvracError(f"netlist: the rppd devices of {source} end in {len(outer)} nodes, allowed: one chain with 2 ends")
    return parts, outer


def capacitor_finger(text, source="netlist", node="rc"):
    """Width and length in um of one finger of the sg13_hv_nmos gates on a node, rc by default."""
    shapes = {(round(part["w"] / part["fingers"], 4), round(part["l"], 4))
              for part in devices(text, "sg13_hv_nmos") if part["nodes"][1:2] == [node]}
    if len(shapes) != 1:
        raise tech.EvracError(f"netlist: {source} has {len(shapes)} finger shapes of sg13_hv_nmos on {node}, allowed: 1")
    return shapes.pop()


def simulate_resistance(parts, outer, folder, kit=tech.DEFAULT_KIT, corner=TYPICAL, volts=0.1, cell=CLAMP):
    """DC resistance of the rppd chain alone at one corner, volts over the current they drive, in ohm."""
    models = corner_models(tech.kit_root(kit), corner["process"], corner["res"], corner["temp"], corner.get("cap", "typ"))
    lines = [f"* hand check: rppd chain of {cell} from {outer[0]} to {outer[1]} at {corner['process']}, "
             f"{corner['temp']} C, res_{corner['res']}", models]
    lines += [f"{part['name']} {part['nodes'][0]} {part['nodes'][1]} 0 rppd w={part['w']:g}u l={part['l']:g}u"
              for part in parts]
    lines += [f"Vtest {outer[0]} 0 dc {volts:g}",
              f"Vreturn {outer[1]} 0 dc 0",
              f".dc Vtest 0 {volts:g} {volts / 2:g}",
              f".meas dc itest find i(Vtest) at={volts:g}",
              f".meas dc resistance_ohm param='-{volts:g}/itest'",
              ".end", ""]
    output, returncode = ngspice(folder, "resistor", "\n".join(lines), kit)
    return parse_figure(output, "resistance_ohm", returncode)


def capacitance_curve(width, length, biases, folder, kit=tech.DEFAULT_KIT):
    """Small-signal capacitance per area of one sg13_hv_nmos finger, gate against the rest, at tt and each bias, as
    (bias, fF/um2) pairs."""
    lines = [f"* hand check: sg13_hv_nmos w={width:g}u l={length:g}u, gate against the rest, at tt, 25 C",
             corner_models(tech.kit_root(kit))]
    for index, bias in enumerate(biases):
        lines += [f"Vgate{index} gate{index} 0 dc {bias} ac 1",
                  f"Xcap{index} 0 gate{index} 0 0 sg13_hv_nmos w={width:g}u l={length:g}u ng=1",
                  f"Hsense{index} sense{index} 0 Vgate{index} 1"]
    lines += [".ac lin 3 0.5meg 1.5meg", ".save all"]
    for index in range(len(biases)):
        lines += [f".meas ac isense{index} find vi(sense{index}) at=1meg",
                  f".meas ac cap{index}_ff param='-isense{index}/(2*3.14159265358979*1e6)*1e15'"]
    lines += [".end", ""]
    output, returncode = ngspice(folder, "capacitor", "\n".join(lines), kit)
    return [(bias, parse_figure(output, f"cap{index}_ff", returncode) / (width * length)) for index, bias in enumerate(biases)]


def depletion_capacitance(width, length, folder, kit=tech.DEFAULT_KIT):
    """Least small-signal capacitance per area of one sg13_hv_nmos finger from 0 to 0.5 V at tt, in fF/um2, and its bias."""
    bias, per_area = min(capacitance_curve(width, length, DEPLETION_BIASES, folder, kit), key=lambda point: point[1])
    return per_area, bias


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


def run(folder=RUNS, kit=tech.DEFAULT_KIT):
    gds = ROOT / "build" / "gds" / f"{CLAMP}.gds"
    netlist = ROOT / "build" / "extracted" / f"{CLAMP}.spice"
    text = read_netlist(netlist)
    folder = Path(folder) / CLAMP

    # trigger resistor
    bodies = resistor_bodies(gds, CLAMP)
    parts, outer = resistor_chain(text, netlist)
    resistance_hand = hand_resistance(bodies, kit)
    resistance_simulated = simulate_resistance(parts, outer, folder / "resistor", kit)
    resistor = {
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
    trigger = {
        "area_um2": area, "finger": (width, length), "per_area_ff_um2": per_area, "bias_v": bias,
        "capacitance_ff": area * per_area, "hand_ns": tau_hand, "simulated_ns": tau_simulated,
        "ratio": compare(tau_simulated, tau_hand, "time constant", "ns", TAU_BAND),
    }
    return {"resistor": resistor, "trigger": trigger}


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
    return rst.section("Trigger resistor", text, ("figure", "value"), rows)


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
    return rst.section("Trigger time constant", text, ("figure", "value"), rows)


def sections(figures):
    return resistor_section(figures["resistor"]) + trigger_section(figures["trigger"], figures["resistor"])


def ratios(figures):
    return [f"rppd ratio = {figures['resistor']['ratio']:.4f}", f"tau ratio = {figures['trigger']['ratio']:.4f}"]
