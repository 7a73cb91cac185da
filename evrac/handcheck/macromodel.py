import math
from pathlib import Path

from evrac import draw, macromodel, rst, spice, tech
from evrac.handcheck.common import ROOT, RUNS, band, compare, read_gds, shown

CELL = "ev_clamp_ggn_dh"

# the checks read the built GDS and the model, so no cell is extracted for them
CELLS = ()

GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
BUILD = f"klayout -zz -r evrac/build.py -rd cell={CELL}"

# ngspice evaluates the same sheet resistance and length, so only a wrong count of strips or squares moves it
BALLAST_BAND = (0.98, 1.02)

# the DC sweep steps by 0.5 % of its top, and the hand curve is exact for the model's own equations
HOLD_BAND = (0.95, 1.05)
SWEEP_TOP_A = 50e-3
SWEEP_STEPS = 2000

# the TLP slope is read on pulses a few percent apart, and the hand slope on the same span
ON_BAND = (0.9, 1.1)
ON_POINTS = 200

# kT/q at ngspice's default 27 C
THERMAL_V = 1.380649e-23 * 300.15 / 1.602176634e-19


def salblock_strips(gds=GDS, cell=CELL):
    """Each SalBlock strip over Activ: its length along the current, across the gate in x, and its width."""
    layout, top = read_gds(gds, cell)
    strips = []
    for polygon in (draw.region(top, "SalBlock") & draw.region(top, "Activ")).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise tech.EvracError(f"gds: a SalBlock strip over Activ at {box.left * layout.dbu:g}, {box.bottom * layout.dbu:g} um "
                                  f"in {cell} is not a rectangle, allowed: rectangular ballast strips")
        strips.append({"length": box.width() * layout.dbu, "width": box.height() * layout.dbu})
    if not strips:
        raise tech.EvracError(f"gds: {gds} holds no SalBlock over Activ in {cell}, allowed: a clamp with drain ballast")
    return strips


def hand_ballast(strips, sheet):
    """Ballast of all strips in parallel, sheet resistance times squares, in ohm."""
    return 1 / sum(strip["width"] / (sheet * strip["length"]) for strip in strips)


def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def finger_curve(table, bv, collector_currents):
    """Drain current and voltage of one finger for each collector current, from the model's own equations."""
    ballast = table["ggn_drain_sheet"] * table["ggn_salblock_length"] / table["ggn_finger_width"]
    body = table["ggn_body_sheet"] * (table["ggn_activ_to_ptap1"] + table["ggn_finger_width"] / 2) / table["ggn_finger_pitch"]
    curve = []
    for collector in collector_currents:
        base_emitter = THERMAL_V * math.log(1 + collector / table["ggn_is"])
        avalanche = collector / table["ggn_beta"] + base_emitter / body
        gain = avalanche / (collector + table["ggn_seed"])
        collector_base = bv * (gain / (1 + gain)) ** (1 / table["ggn_exponent"])
        current = collector + avalanche
        curve.append((current, current * ballast + collector_base + base_emitter))
    return curve


def holding_point(curve, source="curve"):
    """The least voltage after the first peak of a curve in rising current, and its current."""
    index = 1
    while index < len(curve) and curve[index][1] >= curve[index - 1][1]:
        index += 1
    while index < len(curve) and curve[index][1] <= curve[index - 1][1]:
        index += 1
    if index >= len(curve):
        raise tech.EvracError(f"{source}: no rise after a fall in {len(curve)} points, allowed: a curve through its holding point")
    return curve[index - 1]


def hand_hold(table):
    """Holding current and voltage of the first finger by hand, on a grid of 2000 collector currents a decade."""
    bv = table["ggn_bv"] - table["ggn_spread"]
    currents = [10 ** (exponent / 2000) for exponent in range(-9 * 2000, 1)]
    return holding_point(finger_curve(table, bv, currents), "hand curve")


def hand_on_resistance(table, low, high, points=ON_POINTS):
    """Least-squares slope of V over I of nf equal fingers at ggn_bv, from low to high clamp current in A."""
    if not 0 < low < high:
        raise tech.EvracError(f"span: {low:g} to {high:g} A, allowed: 0 < low < high")
    fingers = table["ggn_nf"]
    collectors = [(low + (high - low) * index / (points - 1)) / fingers for index in range(points)]
    curve = [(current * fingers, voltage) for current, voltage in finger_curve(table, table["ggn_bv"], collectors)]
    curve = [(current, voltage) for current, voltage in curve if low <= current <= high]
    if len(curve) < 3:
        raise tech.EvracError(f"span: {len(curve)} hand points from {low:g} to {high:g} A, allowed: at least 3")
    mean_i = sum(current for current, _ in curve) / len(curve)
    mean_v = sum(voltage for _, voltage in curve) / len(curve)
    return (sum((current - mean_i) * (voltage - mean_v) for current, voltage in curve)
            / sum((current - mean_i) ** 2 for current, _ in curve))


def simulated_hold(model, folder):
    """Holding current and voltage of the model's first finger from a DC current sweep down its on-branch."""
    step = SWEEP_TOP_A / SWEEP_STEPS
    deck = "\n".join([
        f"* hand check: {macromodel.FINGER} of the first finger, current swept down from {SWEEP_TOP_A:g} A",
        f".include {Path(model).resolve()}",
        ".option seed=1",
        "Iforce 0 drain dc 0",
        f"Xfinger drain 0 {macromodel.FINGER} count=1 bv={{ggn_bv - ggn_spread}}",
        ".control", "set num_threads=1",
        f"dc Iforce {SWEEP_TOP_A:g} {step:g} {-step:g}",
        "wrdata hold.txt v(drain)",
        "quit", ".endc", ".end", ""])
    macromodel.read_model(model)
    _, code = spice.ngspice(folder, "hold", deck, init=False)
    path = Path(folder) / "hold.txt"
    if code != 0 or not path.is_file():
        raise tech.EvracError(f"ngspice: exit {code} and no {path.name} in {folder}, allowed: a finished DC sweep")
    try:
        curve = [tuple(float(word) for word in line.split()[:2]) for line in path.read_text().splitlines() if line.strip()]
    except ValueError:
        raise tech.EvracError(f"sweep: {path} holds a line that is not two numbers, allowed: wrdata output") from None
    if len(curve) != SWEEP_STEPS:
        raise tech.EvracError(f"sweep: {len(curve)} points in {path}, allowed: {SWEEP_STEPS}")
    return holding_point(sorted(curve), path)


def run(folder=RUNS, gds=GDS, model=macromodel.MODEL):
    gds = Path(gds)
    if not gds.is_file():
        raise tech.EvracError(f"gds: {gds} is missing, allowed: the built cell ({BUILD})")
    folder = Path(folder) / "macromodel"
    table = macromodel.params(macromodel.read_model(model))

    # ballast
    strips = salblock_strips(gds)
    sheet = macromodel.value(table, "ggn_drain_sheet")
    elements = macromodel.evaluated(model, folder / "evaluated")
    simulated = parallel(elements["ballast_first"], elements["ballast_rest"])
    hand = hand_ballast(strips, sheet)
    ballast = {"gds": shown(gds), "strips": len(strips), "squares": sum(strip["length"] / strip["width"] for strip in strips),
               "sheet_ohm": sheet, "first_ohm": elements["ballast_first"], "rest_ohm": elements["ballast_rest"],
               "nf": macromodel.value(table, "ggn_nf"), "hand_ohm": hand, "simulated_ohm": simulated,
               "ratio": compare(simulated, hand, "ballast resistance", "ohm", BALLAST_BAND)}

    # holding point of the first finger
    hand_current, hand_voltage = hand_hold(table)
    simulated_current, simulated_voltage = simulated_hold(model, folder / "hold")
    hold = {"bv": table["ggn_bv"] - table["ggn_spread"], "beta": table["ggn_beta"], "hand_a": hand_current, "hand_v": hand_voltage,
            "simulated_a": simulated_current, "simulated_v": simulated_voltage,
            "ratio": compare(simulated_current, hand_current, "holding current", "A", HOLD_BAND)}

    # on-resistance of the whole clamp
    found = macromodel.tlp.figures(macromodel.tlp.run(folder / "tlp", model))
    hand_ohm = hand_on_resistance(table, *found["fit_a"])
    on = {"span": found["fit_a"], "pulses": found["fit_points"], "nf": table["ggn_nf"], "hand_ohm": hand_ohm,
          "simulated_ohm": found["on_ohm"], "parallel_ballast": table["ggn_drain_sheet"] * table["ggn_salblock_length"]
          / table["ggn_finger_width"] / table["ggn_nf"],
          "ratio": compare(found["on_ohm"], hand_ohm, "on-resistance", "ohm", ON_BAND)}
    return {"ballast": ballast, "hold": hold, "on": on}


def ballast_section(figures):
    text = f"""
        The macromodel of {CELL} (models/ev_clamp_ggn_dh_npn.lib) holds the drain ballast of its first
        finger and of the other fingers lumped. The hand figure is the SalBlock over Activ of
        {figures['gds']}, each strip counted in squares along the current, across the gate, at RSNSD0
        of {figures['sheet_ohm']:g} ohm per square (SG13G2 Process Specifications, section 2.13), with all
        strips in parallel. The simulated figure is both ballast resistors as ngspice evaluates the
        model's parameters, in parallel. A strip missed or counted twice, a finger count off by one or a
        factor of 2 in the squares falls outside the band."""
    rows = [
        ("SalBlock strips over Activ", f"{figures['strips']}, {figures['squares']:.3f} squares in all"),
        ("hand figure, all strips in parallel", f"{figures['hand_ohm']:.4g} ohm"),
        ("model, first finger", f"{figures['first_ohm']:.4g} ohm"),
        (f"model, the other {figures['nf'] - 1:g} fingers lumped", f"{figures['rest_ohm']:.4g} ohm"),
        ("model, both in parallel", f"{figures['simulated_ohm']:.4g} ohm"),
        ("ratio, model to hand", f"{figures['ratio']:.4f}"),
        ("band", band(BALLAST_BAND)),
    ]
    return rst.section("Ballast of the ggn macromodel", text, ("figure", "value"), rows)


def hold_section(figures):
    text = f"""
        The holding current of the macromodel's first finger is worked out by hand in Python from the
        model's own parameters. For each collector current the NPN's base takes Ic / beta and the body
        resistor takes Vbe / Rbody, with Vbe = kT/q ln(1 + Ic / IS) at 27 C. The avalanche current must
        supply both, which sets M - 1 = (Ib + Vbe / Rbody) / (Ic + seed) and so
        Vcb = BV ((M - 1) / M)^(1/n). The drain voltage is Vcb + Vbe + I Rballast, and the holding point
        is the least voltage after the trigger peak, on a grid of 2000 collector currents a decade. The
        simulated figure drives the first finger's subcircuit alone with a DC current swept down from
        {SWEEP_TOP_A * 1e3:g} mA in {SWEEP_STEPS} steps, so it follows the conducting branch through the
        holding point. A factor of 2 in beta, the body resistance, the ballast or the exponent n moves
        the holding current by 15 % or more, outside the band, while a factor of 2 in IS moves it by
        about 1 % and is not caught."""
    rows = [
        ("first finger, BV and beta", f"{figures['bv']:g} V, {figures['beta']:g}"),
        ("hand holding point", f"{figures['hand_a'] * 1e3:.3f} mA at {figures['hand_v']:.4f} V"),
        ("model, DC sweep down", f"{figures['simulated_a'] * 1e3:.3f} mA at {figures['simulated_v']:.4f} V"),
        ("ratio of holding currents, model to hand", f"{figures['ratio']:.4f}"),
        ("band", band(HOLD_BAND)),
    ]
    return rst.section("Holding current of the ggn macromodel", text, ("figure", "value"), rows)


def on_section(figures):
    low, high = figures["span"]
    text = f"""
        The on-resistance that the TLP bench reports for the whole clamp (benches/tlp.sp, the drawn
        model, {figures['pulses']} pulses from {low:.3g} to {high:.3g} A) is set against the slope of the
        hand curve above over the same span, with all {figures['nf']:g} fingers at ggn_bv sharing the
        current equally. Most of it is the fingers' ballast in parallel, {figures['parallel_ballast']:.3g}
        ohm, less the fall of Vcb as the collector current rises. A factor of 2 in the ballast or in the
        finger count falls outside the band."""
    rows = [
        ("hand slope", f"{figures['hand_ohm']:.4g} ohm"),
        ("TLP bench", f"{figures['simulated_ohm']:.4g} ohm"),
        ("ratio, bench to hand", f"{figures['ratio']:.4f}"),
        ("band", band(ON_BAND)),
    ]
    return rst.section("On-resistance of the ggn macromodel", text, ("figure", "value"), rows)


def sections(figures):
    return ballast_section(figures["ballast"]) + hold_section(figures["hold"]) + on_section(figures["on"])


def ratios(figures):
    return [f"ggn ballast ratio = {figures['ballast']['ratio']:.4f}", f"ggn hold ratio = {figures['hold']['ratio']:.4f}",
            f"ggn on-resistance ratio = {figures['on']['ratio']:.4f}"]
