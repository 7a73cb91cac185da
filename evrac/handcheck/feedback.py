from pathlib import Path

from evrac import rst, spice, tech
from evrac.handcheck.common import ROOT, RUNS, band, compare
from evrac.handcheck.leakage import clamp_fingers
from evrac.handcheck.trigger import resistor_chain, simulate_resistance
from evrac.spice import corner_models, devices, ngspice, parse_figure, read_netlist
from evrac.tlu import bench
from evrac.tlu.netlist import supply_nodes, top_cells

CELL = "ev_clamp_fb_dh"
CELLS = (CELL,)

# bias of the sizing rules: the supply across the rppd and on the feedback gates, 0.1 V across the feedback devices
SUPPLY_V = 1.2
SENSE_V = 0.1
NMOS_FACTOR = 10.0
PMOS_FRACTION = 0.1

# the hand figures scale a reference device of the kit, 1 um of the nmos's length and 0.3 by 4 um of hv pmos
NMOS_REFERENCE_UM = 1.0
PMOS_REFERENCE_UM = (0.3, 4.0)

# a finger wider than the 1 um reference carries a few percent more per micron, and the long hv pmos
# a few percent less than W/L gives from 4 um
DEVICE_BAND = (0.9, 1.2)

# a clamp finger of 2.6 um carries a little more per micron than the 1 um reference
LATCH_BAND = (0.95, 1.25)

# the latched state as a DC solution: the gate near the supply, rc near VSS
LATCHED_GATE = 0.9
LATCHED_RC = 0.1


def feedback_pair(text, source="netlist"):
    """The feedback devices under gate: sg13_lv_nmos from rc to VSS and sg13_hv_pmos from VDD to rc."""
    found = {}
    for kind, model, rail in (("nmos", "sg13_lv_nmos", "VSS"), ("pmos", "sg13_hv_pmos", "VDD")):
        parts = [part for part in devices(text, model)
                 if part["nodes"][1:2] == ["gate"] and {part["nodes"][0], part["nodes"][2]} == {"rc", rail}]
        lengths = {round(part["l"], 4) for part in parts}
        if len(lengths) != 1:
            raise tech.EvracError(f"netlist: {source} has {len(lengths)} lengths of {model} from rc to {rail} under gate, "
                                  f"allowed: 1, the feedback {kind} of {CELL}")
        found[kind] = {"model": model, "parts": parts, "w_um": sum(part["w"] for part in parts), "l_um": lengths.pop(),
                       "fingers": sum(part["fingers"] for part in parts)}
    return found


def models(corner, kit):
    return corner_models(tech.kit_root(kit), corner["process"], corner["res"], corner["temp"], corner.get("cap", "typ"))


def drain_current(shapes, model, bias, corner, folder, name, kit=tech.DEFAULT_KIT):
    """Drain current in A of devices in parallel, each (w, l, fingers) in um, at drain, gate and source volts.

    The bulk is tied to the source, and the drain is swept 50 mV either side of its bias for the measure."""
    drain, gate, source = bias
    lines = [f"* hand check: {model} at {corner['process']}, {corner['temp']} C, drain {drain:g} V, gate {gate:g} V, "
             f"source {source:g} V", models(corner, kit),
             f"Vdrain drain 0 dc {drain:g}", f"Vgate gate 0 dc {gate:g}", f"Vsource source 0 dc {source:g}"]
    lines += [f"Xdevice{index} drain gate source source {model} w={width:g}u l={length:g}u ng={fingers}"
              for index, (width, length, fingers) in enumerate(shapes)]
    lines += [f".dc Vdrain {drain - 0.05:g} {drain + 0.05:g} 0.05",
              f".meas dc idrain find i(Vdrain) at={drain:g}",
              ".meas dc drain_ua param='abs(idrain)*1e6'",
              ".end", ""]
    output, returncode = ngspice(folder, name, "\n".join(lines), kit)
    return parse_figure(output, "drain_ua", returncode) * 1e-6


def nmos_current(pair, corner, folder, kit=tech.DEFAULT_KIT):
    """The feedback nmos sinking from rc at Vgs = 1.2 V and Vds = 0.1 V, and its hand figure, in A."""
    nmos = pair["nmos"]
    bias = (SENSE_V, SUPPLY_V, 0.0)
    shapes = [(part["w"], part["l"], part["fingers"]) for part in nmos["parts"]]
    simulated = drain_current(shapes, nmos["model"], bias, corner, folder, "nmos", kit)
    reference = drain_current([(NMOS_REFERENCE_UM, nmos["l_um"], 1)], nmos["model"], bias, corner, folder, "nmos_reference", kit)
    per_width = reference / NMOS_REFERENCE_UM
    return {"simulated_a": simulated, "per_width_a_um": per_width, "hand_a": per_width * nmos["w_um"]}


def pmos_conductance(pair, corner, folder, kit=tech.DEFAULT_KIT):
    """The feedback pmos's conductance from VDD to rc at Vsg = 1.2 V and Vsd = 0.1 V, and its hand figure, in S."""
    pmos = pair["pmos"]
    bias = (SUPPLY_V - SENSE_V, 0.0, SUPPLY_V)
    shapes = [(part["w"], part["l"], part["fingers"]) for part in pmos["parts"]]
    simulated = drain_current(shapes, pmos["model"], bias, corner, folder, "pmos", kit) / SENSE_V
    width, length = PMOS_REFERENCE_UM
    reference = drain_current([(width, length, 1)], pmos["model"], bias, corner, folder, "pmos_reference", kit) / SENSE_V
    return {"simulated_s": simulated, "reference_s": reference,
            "hand_s": reference * pmos["w_um"] / width * length / pmos["l_um"]}


def check_nmos(current, resistance, corner_name):
    """Ratio of the feedback nmos's current to ten times the rppd's pull-up; below 1 is refused."""
    pull_up = SUPPLY_V / resistance
    ratio = current / (NMOS_FACTOR * pull_up)
    if ratio < 1:
        raise tech.EvracError(f"feedback nmos: {current * 1e6:.4g} uA at {corner_name}, allowed: at least {NMOS_FACTOR:g} times "
                              f"the rppd's {pull_up * 1e6:.4g} uA")
    return ratio


def check_pmos(conductance, resistance, corner_name):
    """Ratio of the feedback pmos's conductance to a tenth of 1/R; above 1 is refused."""
    bound = PMOS_FRACTION / resistance
    ratio = conductance / bound
    if ratio > 1:
        raise tech.EvracError(f"feedback pmos: {conductance * 1e6:.4g} uS at {corner_name}, allowed: below {PMOS_FRACTION:g} "
                              f"of the rppd's {1e6 / resistance:.4g} uS")
    return ratio


def sizing(text, corner_name, corner, folder, source="netlist", kit=tech.DEFAULT_KIT):
    """The feedback pair against the rppd of the same netlist at one corner."""
    parts, outer = resistor_chain(text, source, CELL)
    pair = feedback_pair(text, source)
    folder = Path(folder)
    resistance = simulate_resistance(parts, outer, folder / "resistor", kit, corner, SUPPLY_V, CELL)
    nmos = nmos_current(pair, corner, folder / "nmos", kit)
    pmos = pmos_conductance(pair, corner, folder / "pmos", kit)
    return {
        "ends": outer, "resistance_ohm": resistance, "pull_up_a": SUPPLY_V / resistance,
        "nmos": {"w_um": pair["nmos"]["w_um"], "l_um": pair["nmos"]["l_um"], "fingers": pair["nmos"]["fingers"], **nmos,
                 "ratio": compare(nmos["simulated_a"], nmos["hand_a"], "feedback nmos current", "A", DEVICE_BAND),
                 "bound_ratio": check_nmos(nmos["simulated_a"], resistance, corner_name)},
        "pmos": {"w_um": pair["pmos"]["w_um"], "l_um": pair["pmos"]["l_um"], "fingers": pair["pmos"]["fingers"], **pmos,
                 "ratio": compare(pmos["simulated_s"], pmos["hand_s"], "feedback pmos conductance", "S", DEVICE_BAND),
                 "bound_ratio": check_pmos(pmos["simulated_s"], resistance, corner_name)},
    }


def on_current(length, corner, folder, kit=tech.DEFAULT_KIT):
    """Drain current per width of a 1 um sg13_lv_nmos of the clamp's length at Vgs = Vds = 1.2 V, in A/um."""
    bias = (SUPPLY_V, SUPPLY_V, 0.0)
    return drain_current([(NMOS_REFERENCE_UM, length, 1)], "sg13_lv_nmos", bias, corner, folder, "on", kit) / NMOS_REFERENCE_UM


def latched_current(netlist, corner, folder, kit=tech.DEFAULT_KIT):
    """Supply current of the cell held at 1.2 V in its latched state, from a DC operating point, in A, with gate and rc."""
    netlist = Path(netlist)
    cells = top_cells(read_netlist(netlist), netlist)
    if CELL not in cells:
        raise tech.EvracError(f"netlist: {netlist} has no top cell {CELL}, allowed: an extracted {CELL}")
    deck = f"""* hand check: {CELL} latched at {SUPPLY_V:g} V, {corner['process']}, {corner['temp']} C
{models(corner, kit)}.include {netlist.resolve()}
Vdd vdd 0 dc {SUPPLY_V:g}
Xdut {supply_nodes(CELL, cells[CELL])} {CELL}
.nodeset v(xdut.gate)={SUPPLY_V:g} v(xdut.rc)=0
.control
op
let latched_a = -i(Vdd)
let gate_v = v(xdut.gate)
let rc_v = v(xdut.rc)
print latched_a gate_v rc_v
.endc
.end
"""
    output, returncode = ngspice(folder, "latched", deck, kit)
    figures = {name: parse_figure(output, name, returncode) for name in ("latched_a", "gate_v", "rc_v")}
    return check_latched(figures, corner)


def check_latched(figures, corner):
    if figures["gate_v"] < LATCHED_GATE * SUPPLY_V or figures["rc_v"] > LATCHED_RC * SUPPLY_V:
        raise tech.EvracError(f"latch: gate at {figures['gate_v']:.3g} V and rc at {figures['rc_v']:.3g} V at {corner['process']}, "
                              f"allowed: gate above {LATCHED_GATE * SUPPLY_V:g} V and rc below {LATCHED_RC * SUPPLY_V:g} V")
    if figures["latched_a"] < bench.LATCH_MARGIN_A:
        raise tech.EvracError(f"latched current: {figures['latched_a'] * 1e3:.4g} mA at {corner['process']}, "
                              f"allowed: above the latch criterion's {bench.LATCH_MARGIN_A * 1e3:g} mA")
    return figures


def latch(netlist, text, corner, folder, source="netlist", kit=tech.DEFAULT_KIT):
    """The latched supply current against the clamp width times the kit's on current per micron."""
    count, width, length = clamp_fingers(text, source)
    folder = Path(folder)
    per_width = on_current(length, corner, folder / "on", kit)
    hand = per_width * count * width
    figures = latched_current(netlist, corner, folder / "latched", kit)
    return {"fingers": count, "finger_um": (width, length), "per_width_a_um": per_width, "hand_a": hand, **figures,
            "ratio": compare(figures["latched_a"], hand, "latched current", "A", LATCH_BAND)}


def check(netlist, corners, folder, kit=tech.DEFAULT_KIT):
    """Both checks of one netlist at every corner."""
    text = read_netlist(netlist)
    folder = Path(folder)
    return {
        "sizing": {name: {**corner, **sizing(text, name, corner, folder / f"sizing_{name}", netlist, kit)}
                   for name, corner in corners.items()},
        "latch": {name: {**corner, **latch(netlist, text, corner, folder / f"latch_{name}", netlist, kit)}
                  for name, corner in corners.items()},
    }


def run(folder=RUNS, limits=spice.LIMITS, kit=tech.DEFAULT_KIT):
    return check(ROOT / "build" / "extracted" / f"{CELL}.spice", spice.corners(limits, config=None), Path(folder) / CELL, kit)


def fingers(count):
    return f"{count} finger" + ("s" if count != 1 else "")


def corner_title(corner):
    return f"{corner['process']}, {corner['temp']} C, res_{corner['res']}"


def sizing_section(figures):
    names = list(figures)
    first = figures[names[0]]
    nmos, pmos = first["nmos"], first["pmos"]
    reference_width, reference_length = PMOS_REFERENCE_UM
    text = f"""
        The feedback nmos of {CELL} holds rc low once the clamp gate is up, against the rppd that pulls rc
        to VDD. It must sink at least {NMOS_FACTOR:g} times the rppd's pull-up current, {SUPPLY_V:g} V over
        the chain's resistance, or the latch is lost at the slow corner. The feedback hv pmos from VDD to
        rc must conduct less than {PMOS_FRACTION:g} of 1/R, or it shunts the rppd and the clamp no longer
        turns on under a 10 ns edge. R is a DC run of the extracted rppd devices from
        {first['ends'][0]} to {first['ends'][1]} at {SUPPLY_V:g} V. The nmos current is a DC run of the
        extracted feedback nmos at Vgs = {SUPPLY_V:g} V and Vds = {SENSE_V:g} V, and the pmos conductance
        is the current of the extracted feedback pmos at Vsg = {SUPPLY_V:g} V and Vsd = {SENSE_V:g} V over
        {SENSE_V:g} V. The nmos rule is written for the slow corner with the worst-case resistor and the
        pmos rule for the 10 ns edge at tt, and both bounds are checked at every corner. The hand
        figures scale a reference device run at the same bias and corner. The nmos figure is the
        current per width of a {NMOS_REFERENCE_UM:g} um wide nmos of the feedback nmos's length times
        the extracted width, and the pmos figure is the conductance of a {reference_width:g} by
        {reference_length:g} um hv pmos scaled by W/L. A factor of 2 in either device figure falls
        outside the band."""
    rows = [
        ("corner", *(corner_title(figures[name]) for name in names)),
        (f"rppd chain, DC at {SUPPLY_V:g} V", *(f"{figures[name]['resistance_ohm'] / 1e3:.2f} kohm" for name in names)),
        (f"pull-up current, {SUPPLY_V:g} V over R", *(f"{figures[name]['pull_up_a'] * 1e6:.3f} uA" for name in names)),
        (f"{NMOS_REFERENCE_UM:g} by {nmos['l_um']:g} um nmos, per micron",
         *(f"{figures[name]['nmos']['per_width_a_um'] * 1e6:.2f} uA/um" for name in names)),
        (f"hand nmos current, times {nmos['w_um']:g} um", *(f"{figures[name]['nmos']['hand_a'] * 1e6:.2f} uA" for name in names)),
        (f"feedback nmos, {nmos['w_um']:g} by {nmos['l_um']:g} um in {fingers(nmos['fingers'])}",
         *(f"{figures[name]['nmos']['simulated_a'] * 1e6:.2f} uA" for name in names)),
        ("ratio, simulated to hand", *(f"{figures[name]['nmos']['ratio']:.3f}" for name in names)),
        ("band", *(band(DEVICE_BAND) for name in names)),
        (f"ratio to {NMOS_FACTOR:g} times the pull-up, at least 1",
         *(f"{figures[name]['nmos']['bound_ratio']:.3f}" for name in names)),
        (f"{reference_width:g} by {reference_length:g} um hv pmos", *(f"{figures[name]['pmos']['reference_s'] * 1e6:.3f} uS" for name in names)),
        (f"hand pmos conductance, W/L of {pmos['w_um']:g} by {pmos['l_um']:g} um",
         *(f"{figures[name]['pmos']['hand_s'] * 1e6:.3f} uS" for name in names)),
        (f"feedback pmos, {pmos['w_um']:g} by {pmos['l_um']:g} um in {fingers(pmos['fingers'])}",
         *(f"{figures[name]['pmos']['simulated_s'] * 1e6:.3f} uS" for name in names)),
        ("ratio, simulated to hand", *(f"{figures[name]['pmos']['ratio']:.3f}" for name in names)),
        ("band", *(band(DEVICE_BAND) for name in names)),
        (f"{PMOS_FRACTION:g} of 1/R", *(f"{PMOS_FRACTION / figures[name]['resistance_ohm'] * 1e6:.3f} uS" for name in names)),
        (f"ratio to {PMOS_FRACTION:g} of 1/R, at most 1", *(f"{figures[name]['pmos']['bound_ratio']:.3f}" for name in names)),
    ]
    return rst.section("Feedback pair sizing", text, ("figure", *names), rows)


def latch_section(figures):
    names = list(figures)
    first = figures[names[0]]
    width, length = first["finger_um"]
    text = f"""
        Once latched, {CELL} holds its clamp gate at VDD and rc at VSS, so the supply current is that of
        the clamp fully on. The hand figure is the clamp width of the extracted netlist times the drain
        current per micron of a 1 um sg13_lv_nmos of the clamp's length at Vgs = Vds = {SUPPLY_V:g} V,
        simulated at each corner. The simulated figure is a DC operating point of the extracted cell held
        at {SUPPLY_V:g} V, with a nodeset of gate at {SUPPLY_V:g} V and rc at 0 V to start it in the
        latched state. The solution must keep gate above {LATCHED_GATE * SUPPLY_V:g} V and rc below
        {LATCHED_RC * SUPPLY_V:g} V, and its current must exceed the {bench.LATCH_MARGIN_A * 1e3:g} mA of
        the transient-latchup bench's latch criterion. A finger of {width:g} um carries a little more per
        micron than the 1 um reference, which sets the ratio a little above 1, while the rppd's current
        through the feedback nmos adds only microamperes. A factor of 2 either way falls outside the band
        at either corner."""
    rows = [
        ("corner", *(corner_title(figures[name]) for name in names)),
        (f"1 by {length:g} um sg13_lv_nmos on current", *(f"{figures[name]['per_width_a_um'] * 1e3:.3f} mA/um" for name in names)),
        (f"hand figure, times {first['fingers']} fingers of {width:g} um", *(f"{figures[name]['hand_a'] * 1e3:.2f} mA" for name in names)),
        ("latched operating point, gate", *(f"{figures[name]['gate_v']:.3f} V" for name in names)),
        ("latched operating point, rc", *(f"{figures[name]['rc_v'] * 1e3:.1f} mV" for name in names)),
        (f"latched supply current at {SUPPLY_V:g} V", *(f"{figures[name]['latched_a'] * 1e3:.2f} mA" for name in names)),
        ("ratio, simulated to hand", *(f"{figures[name]['ratio']:.3f}" for name in names)),
        ("band", *(band(LATCH_BAND) for name in names)),
    ]
    return rst.section("Feedback clamp latched current", text, ("figure", *names), rows)


def sections(figures):
    return sizing_section(figures["sizing"]) + latch_section(figures["latch"])


def ratios(figures):
    lines = []
    for name, corner in figures["sizing"].items():
        lines.append(f"feedback nmos {name}: ratio {corner['nmos']['ratio']:.4f}, to bound {corner['nmos']['bound_ratio']:.4f}")
        lines.append(f"feedback pmos {name}: ratio {corner['pmos']['ratio']:.4f}, to bound {corner['pmos']['bound_ratio']:.4f}")
    return lines + [f"latched ratio {name} = {corner['ratio']:.4f}" for name, corner in figures["latch"].items()]
