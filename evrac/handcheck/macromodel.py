import math
from pathlib import Path

from evrac import draw, rst, spice, tech, template
from evrac.handcheck.common import ROOT, RUNS, band, compare, read_gds, shown
from evrac.macromodel import common, ggn, scr

CELL = "ev_clamp_ggn_dh"
SCR_CELL = "ev_scr_qn_dh"

# the checks read the built GDS and the model, so no cell is extracted for them
CELLS = ()

GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
BUILD = f"klayout -zz -r evrac/build.py -rd cell={CELL}"
SCR_GDS = ROOT / "build" / "gds" / f"{SCR_CELL}.gds"
SCR_BUILD = f"klayout -zz -r evrac/build.py -rd cell={SCR_CELL}"

# ngspice evaluates the same sheet resistance and length, so only a wrong count of strips or squares moves it
BALLAST_BAND = (0.98, 1.02)

# the DC sweep steps by 0.5 % of its top, and the hand curve is exact for the model's own equations
HOLD_BAND = (0.95, 1.05)
SWEEP_TOP_A = 50e-3
SWEEP_STEPS = 2000

# the TLP slope is read on pulses a few percent apart, and the hand slope on the same span
ON_BAND = (0.9, 1.1)
ON_POINTS = 200

# ngspice's nominal temperature, where the models' saturation currents hold as written, and kT/q there
NOMINAL_C = 27.0
THERMAL_V = 1.380649e-23 * (NOMINAL_C + 273.15) / 1.602176634e-19

# the same sheet resistances and distances, so only a wrong count of halves or squares moves it
WELL_BAND = (0.98, 1.02)

# the scr_hold sweep steps by 0.6 % of its current, and the hand curve solves the model's own equations
SCR_HOLD_BAND = (0.97, 1.03)

# the hand curve follows the NPN's base voltage down the on-branch past the holding point
SCR_BASE_TOP_V = 1.0
SCR_BASE_LOW_V = 0.7
SCR_BASE_STEP_V = 0.5e-3
SCR_RISE_V = 0.05
NEWTON_STEPS = 60
NEWTON_LIMIT_V = 0.02

# the same counts, lengths and sheets as the model, so only a missed half, contact or length moves it
SERIES_BAND = (0.98, 1.02)

# the junction edge of each region in the lower half, and the rail its Metal1 runs to
JUNCTIONS = {"anode": ("low", "VDD"), "cathode": ("high", "VSS"), "inserted": ("low", "VDD")}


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
    """Hand holding current and voltage of the first finger, on a grid of 2000 collector currents a decade."""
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
        f"* hand check: {ggn.FINGER} of the first finger, current swept down from {SWEEP_TOP_A:g} A",
        f".include {Path(model).resolve()}",
        ".option seed=1",
        "Iforce 0 drain dc 0",
        f"Xfinger drain 0 {ggn.FINGER} count=1 bv={{ggn_bv - ggn_spread}}",
        ".control", "set num_threads=1",
        f"dc Iforce {SWEEP_TOP_A:g} {step:g} {-step:g}",
        "wrdata hold.txt v(drain)",
        "quit", ".endc", ".end", ""])
    common.read_model(model)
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


def boxes(region, layout, what, gds):
    """The rectangles of a merged region, as (left, bottom, right, top) in um."""
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise tech.EvracError(f"gds: the {what} at {box.left * layout.dbu:g}, {box.bottom * layout.dbu:g} um in {gds} "
                                  "is not a rectangle, allowed: rectangular SCR regions")
        found.append(tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)))
    return found


def scr_regions(gds=SCR_GDS, cell=SCR_CELL):
    """Each half's ptap1 strip, cathode, inserted N+, anode and contacts and the shared well tie, mirrored into the
    lower half's coordinates."""
    layout, top = read_gds(gds, cell)
    activ, psd, nwell, poly = (draw.region(top, name) for name in ("Activ", "pSD", "NWell", "GatPoly"))
    ties = boxes((activ - psd) & nwell, layout, "well tie", gds)
    if len(ties) != 1:
        raise tech.EvracError(f"gds: {len(ties)} N+ Activ regions in NWell in {gds}, allowed: the one well tie under the VDD rail")
    tie = ties[0]
    axis = (tie[1] + tie[3]) / 2
    kinds = {"ptap1": (activ & psd) - nwell, "anode": activ & psd & nwell, "n_plus": activ - psd - nwell - poly}
    found = {kind: boxes(region, layout, kind, gds) for kind, region in kinds.items()}
    contacts = boxes(draw.region(top, "Cont"), layout, "contact", gds)
    halves = []
    for side in (-1, 1):
        def mirrored(box):
            return box if side < 0 else (box[0], 2 * axis - box[3], box[2], 2 * axis - box[1])

        def own(shapes):
            return sorted(mirrored(box) for box in shapes if side * ((box[1] + box[3]) / 2 - axis) > 0)

        mine = {kind: own(shapes) for kind, shapes in found.items()}
        counts = {kind: len(shapes) for kind, shapes in mine.items()}
        where = "lower" if side < 0 else "upper"
        if counts != {"ptap1": 1, "anode": 1, "n_plus": 2}:
            raise tech.EvracError(f"gds: the {where} half of {cell} in {gds} holds {counts}, allowed: one ptap1 strip, one "
                                  "anode and two N+ regions beside the dummy gate")
        cathode, inserted = sorted(mine["n_plus"], key=lambda box: box[1])
        halves.append({"half": where, "ptap1": mine["ptap1"][0], "cathode": cathode, "inserted": inserted,
                       "anode": mine["anode"][0], "tie": tie, "contacts": own(contacts)})
    return halves


def scr_squares(half):
    """Squares of substrate and of NWell in one half, each from the emitter's inner edge to its tie along its length."""
    cathode, anode = half["cathode"], half["anode"]
    return ((cathode[3] - half["ptap1"][3]) / (cathode[2] - cathode[0]),
            (half["tie"][1] - anode[1]) / (anode[2] - anode[0]))


def hand_scr_resistances(halves, pwell_sheet, nwell_sheet):
    """Substrate and NWell resistance of all halves in parallel, sheet resistance times squares, in ohm."""
    squares = [scr_squares(half) for half in halves]
    return (parallel(*(pwell_sheet * substrate for substrate, _ in squares)),
            parallel(*(nwell_sheet * well for _, well in squares)))


def scr_series_paths(half, rail_width, gds=SCR_GDS):
    """Contacts, salicided Activ from the nearest contact edge to the junction, and Metal1 from the middle of the
    contact rows to the rail's edge, of the anode, cathode and inserted N+ of one half, lengths in um."""

    # the rails lie centred over the tap strips
    vss, vdd = (half["ptap1"][1] + half["ptap1"][3]) / 2, (half["tie"][1] + half["tie"][3]) / 2
    if not (isinstance(rail_width, (int, float)) and 0 < rail_width < vdd - vss):
        raise tech.EvracError(f"rail_width: {rail_width!r} um, allowed: above 0 and below the {vdd - vss:g} um between the rails")
    edges = {"VSS": vss + rail_width / 2, "VDD": vdd - rail_width / 2}
    paths = {}
    for kind, (junction, rail) in JUNCTIONS.items():
        region = half[kind]
        contacts = [box for box in half["contacts"] if region[0] <= box[0] and box[2] <= region[2]
                    and region[1] <= box[1] and box[3] <= region[3]]
        if not contacts:
            raise tech.EvracError(f"gds: the {kind} of the {half['half']} half in {gds} holds no contact, allowed: at least one "
                                  "Cont on each anode, cathode and inserted N+")
        low, high = min(box[1] for box in contacts), max(box[3] for box in contacts)
        paths[kind] = {"contacts": len(contacts), "reach": low - region[1] if junction == "low" else region[3] - high,
                       "metal": abs(edges[rail] - (low + high) / 2), "width": region[2] - region[0]}
    return paths


def hand_scr_series(paths, contact, salicide_sheet, metal1_sheet):
    """Series resistance of each region, its contacts, salicided Activ and Metal1 in series and all halves in
    parallel, in ohm, from scr_series_paths() of each half."""
    for name, number in (("scr_contact", contact), ("scr_salicide_sheet", salicide_sheet), ("scr_metal1_sheet", metal1_sheet)):
        if not number > 0:
            raise tech.EvracError(f"model: {name} = {number:g}, allowed: above 0")
    return {kind: parallel(*(contact / half[kind]["contacts"] + (salicide_sheet * half[kind]["reach"]
                                                                 + metal1_sheet * half[kind]["metal"]) / half[kind]["width"]
                             for half in paths))
            for kind in JUNCTIONS}


def scr_device(table):
    """The plain SCR's resistances, saturation currents and gains, from the model's parameters."""
    for name in ("scr_halves", "scr_width", "scr_pwell_sheet", "scr_nwell_sheet", "scr_npn_is", "scr_npn_width", "scr_npn_beta",
                 "scr_npn_reverse_beta", "scr_pnp_is", "scr_pnp_beta", "scr_pnp_reverse_beta"):
        if not common.value(table, name, "model", scr.scr_hold.PLAIN) > 0:
            raise tech.EvracError(f"model: {name} = {table[name]:g}, allowed: above 0")
    length = table["scr_halves"] * table["scr_width"]
    well, substrate = scr.resistances(table)
    return {"well_ohm": well, "substrate_ohm": substrate,
            "npn_is": table["scr_npn_is"] / table["scr_npn_width"] * length, "npn_beta": table["scr_npn_beta"],
            "npn_reverse_beta": table["scr_npn_reverse_beta"],
            "pnp_is": table["scr_pnp_is"] * length * (table["scr_anode_high"] - table["scr_anode_low"]),
            "pnp_beta": table["scr_pnp_beta"], "pnp_reverse_beta": table["scr_pnp_reverse_beta"]}


def transistor(saturation, beta, reverse_beta, forward, reverse):
    """Collector and base current of a transistor from its junction voltages, ngspice's model without its extras."""
    forward_part = math.expm1(min(forward / THERMAL_V, 200.0))
    reverse_part = math.expm1(min(reverse / THERMAL_V, 200.0))
    collector = saturation * (forward_part - reverse_part) - saturation / reverse_beta * reverse_part
    return collector, saturation / beta * forward_part + saturation / reverse_beta * reverse_part


def scr_balance(device, base, well, anode):
    """Currents left over at the NWell and at the substrate, and the anode current, for the three node voltages."""
    npn_collector, npn_base = transistor(device["npn_is"], device["npn_beta"], device["npn_reverse_beta"], base, base - well)
    pnp_collector, pnp_base = transistor(device["pnp_is"], device["pnp_beta"], device["pnp_reverse_beta"], anode - well,
                                         base - well)
    drop = (anode - well) / device["well_ohm"]
    return (drop + pnp_base - npn_collector, pnp_collector - npn_base - base / device["substrate_ohm"],
            drop + pnp_collector + pnp_base)


def scr_solve(device, base, well, anode):
    """NWell and anode voltage for a base voltage, by Newton steps from a guess."""
    step = 1e-8
    for _ in range(NEWTON_STEPS):
        first, second, _ = scr_balance(device, base, well, anode)
        by_well = [(value - own) / step for value, own in zip(scr_balance(device, base, well + step, anode), (first, second))]
        by_anode = [(value - own) / step for value, own in zip(scr_balance(device, base, well, anode + step), (first, second))]
        determinant = by_well[0] * by_anode[1] - by_anode[0] * by_well[1]
        if determinant == 0 or not math.isfinite(determinant):
            break
        well_move = (-first * by_anode[1] + second * by_anode[0]) / determinant
        anode_move = (-second * by_well[0] + first * by_well[1]) / determinant
        largest = max(abs(well_move), abs(anode_move))
        scale = min(1.0, NEWTON_LIMIT_V / largest) if largest else 1.0
        well, anode = well + well_move * scale, anode + anode_move * scale
        if largest < 1e-10:
            return well, anode
    raise tech.EvracError(f"hand curve: no solution at a base of {base:.4f} V in {NEWTON_STEPS} Newton steps, "
                          "allowed: a model whose on-branch reaches that base voltage")


def hand_scr_hold(table):
    """Hand holding current and voltage of the plain SCR, down its on-branch in steps of the NPN's base voltage.

    The walk stops once the anode has risen by SCR_RISE_V above its least voltage, or where the branch turns
    too steep to follow after it has risen at all, which is past the holding point either way."""
    device = scr_device(table)
    well, anode = 0.1, 1.0
    curve = []
    steps = int(round((SCR_BASE_TOP_V - SCR_BASE_LOW_V) / SCR_BASE_STEP_V))
    for index in range(steps + 1):
        base = SCR_BASE_TOP_V - SCR_BASE_STEP_V * index
        try:
            well, anode = scr_solve(device, base, well, anode)
        except tech.EvracError:
            if curve and curve[-1][1] > min(volts for _, volts in curve):
                break
            raise
        curve.append((scr_balance(device, base, well, anode)[2], anode))
        if anode > min(volts for _, volts in curve) + SCR_RISE_V:
            break
    return holding_point(curve[::-1], "hand curve")


def scr_run(folder, gds=SCR_GDS, model=scr.MODEL):
    """The SCR model's resistances against the built layout and its holding current against the hand curve."""
    gds = Path(gds)
    if not gds.is_file():
        raise tech.EvracError(f"gds: {gds} is missing, allowed: the built cell ({SCR_BUILD})")
    table = common.params(common.read_model(model))

    # NWell and substrate
    halves = scr_regions(gds)
    pwell_sheet = scr.value(table, "scr_pwell_sheet")
    nwell_sheet = scr.value(table, "scr_nwell_sheet")
    hand_substrate, hand_well = hand_scr_resistances(halves, pwell_sheet, nwell_sheet)
    elements = common.evaluated(model, Path(folder) / "scr_evaluated", scr.scr_hold.INSERTED, scr.ELEMENTS)
    wells = {"gds": shown(gds), "halves": len(halves), "squares": [scr_squares(half) for half in halves],
             "pwell_sheet": pwell_sheet, "nwell_sheet": nwell_sheet, "hand_substrate": hand_substrate, "hand_well": hand_well,
             "substrate": elements["substrate"], "well": elements["well"],
             "substrate_ratio": compare(elements["substrate"], hand_substrate, "substrate resistance", "ohm", WELL_BAND),
             "well_ratio": compare(elements["well"], hand_well, "NWell resistance", "ohm", WELL_BAND)}

    # series path
    rail_width = template.frame_figures()["rail_width"]
    paths = [scr_series_paths(half, rail_width, gds) for half in halves]
    sheets = {name: scr.value(table, f"scr_{name}") for name in ("contact", "salicide_sheet", "metal1_sheet")}
    hand = hand_scr_series(paths, sheets["contact"], sheets["salicide_sheet"], sheets["metal1_sheet"])
    rails = elements["anode_series"] + elements["cathode_series"]
    metal = sum(parallel(*(sheets["metal1_sheet"] * path[kind]["metal"] / path[kind]["width"] for path in paths))
                for kind in ("anode", "cathode"))
    series = {"gds": shown(gds), "halves": [half["half"] for half in halves], "paths": paths, "rail_width": rail_width,
              **sheets, "hand": hand, "model": {kind: elements[f"{kind}_series"] for kind in JUNCTIONS},
              "metal_share": metal / (hand["anode"] + hand["cathode"]),
              "rails_ratio": compare(rails, hand["anode"] + hand["cathode"], "SCR anode and cathode series resistance", "ohm",
                                     SERIES_BAND),
              "inserted_ratio": compare(elements["inserted_series"], hand["inserted"], "SCR inserted N+ series resistance", "ohm",
                                        SERIES_BAND)}

    # holding point of the plain SCR, without its series path, at the hand curve's temperature
    hand_current, hand_voltage = hand_scr_hold(table)
    bare = common.write_variant(Path(folder) / "scr_hold", {"scr_series": 0}, model, scr.scr_hold.PLAIN)
    found = scr.scr_hold.figures(scr.scr_hold.run(Path(folder) / "scr_hold", bare, temp=NOMINAL_C))
    if not found["latched"]:
        raise tech.EvracError(f"plain SCR: {scr.scr_hold.text(found)}, allowed: a model that latches")
    device = scr_device(table)
    resistances = {factor: hand_scr_hold(dict(table, scr_pwell_sheet=table["scr_pwell_sheet"] * factor,
                                              scr_nwell_sheet=table["scr_nwell_sheet"] * factor)) for factor in (0.5, 2.0)}
    hold = {**{name: device[name] for name in ("well_ohm", "substrate_ohm", "npn_beta", "pnp_beta")}, "resistances": resistances,
            "hand_a": hand_current, "hand_v": hand_voltage, "simulated_a": found["hold_a"], "simulated_v": found["hold_v"],
            "ratio": compare(found["hold_a"], hand_current, "SCR holding current", "A", SCR_HOLD_BAND)}
    return {"wells": wells, "series": series, "hold": hold}


def run(folder=RUNS, gds=GDS, model=ggn.MODEL, scr_gds=SCR_GDS, scr_model=scr.MODEL):
    gds = Path(gds)
    if not gds.is_file():
        raise tech.EvracError(f"gds: {gds} is missing, allowed: the built cell ({BUILD})")
    if not Path(scr_gds).is_file():
        raise tech.EvracError(f"gds: {scr_gds} is missing, allowed: the built cell ({SCR_BUILD})")
    folder = Path(folder) / "macromodel"
    table = common.params(common.read_model(model))

    # ballast
    strips = salblock_strips(gds)
    sheet = ggn.value(table, "ggn_drain_sheet")
    elements = ggn.evaluated(folder / "evaluated", model)
    simulated = parallel(elements["ballast_first"], elements["ballast_rest"])
    hand = hand_ballast(strips, sheet)
    ballast = {"gds": shown(gds), "strips": len(strips), "squares": sum(strip["length"] / strip["width"] for strip in strips),
               "sheet_ohm": sheet, "first_ohm": elements["ballast_first"], "rest_ohm": elements["ballast_rest"],
               "nf": ggn.value(table, "ggn_nf"), "hand_ohm": hand, "simulated_ohm": simulated,
               "ratio": compare(simulated, hand, "ballast resistance", "ohm", BALLAST_BAND)}

    # holding point of the first finger
    hand_current, hand_voltage = hand_hold(table)
    simulated_current, simulated_voltage = simulated_hold(model, folder / "hold")
    hold = {"bv": table["ggn_bv"] - table["ggn_spread"], "beta": table["ggn_beta"], "hand_a": hand_current, "hand_v": hand_voltage,
            "simulated_a": simulated_current, "simulated_v": simulated_voltage,
            "ratio": compare(simulated_current, hand_current, "holding current", "A", HOLD_BAND)}

    # on-resistance of the whole clamp
    found = ggn.tlp.figures(ggn.tlp.run(folder / "tlp", model))
    hand_ohm = hand_on_resistance(table, *found["fit_a"])
    on = {"span": found["fit_a"], "pulses": found["fit_points"], "nf": table["ggn_nf"], "hand_ohm": hand_ohm,
          "simulated_ohm": found["on_ohm"], "parallel_ballast": table["ggn_drain_sheet"] * table["ggn_salblock_length"]
          / table["ggn_finger_width"] / table["ggn_nf"],
          "ratio": compare(found["on_ohm"], hand_ohm, "on-resistance", "ohm", ON_BAND)}
    return {"ballast": ballast, "hold": hold, "on": on, "scr": scr_run(folder, scr_gds, scr_model)}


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
        The hand figure of the holding current of the macromodel's first finger is calculated in Python from the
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


def scr_well_section(figures):
    squares = figures["squares"]
    text = f"""
        The SCR macromodel of {SCR_CELL} (models/ev_scr_qn_dh_scr.lib) lumps both halves of the cell into one
        NWell resistance, from the anode's outer edge to the well tie, and one substrate resistance, from the
        ptap1 strip to the cathode's edge at the dummy gate. The hand figures count these squares in
        {figures['gds']}, half by half, from the Activ, pSD, NWell and GatPoly shapes: the cathode is the N+
        Activ outside NWell and off the gate that lies nearer the outer rail, the anode the P+ Activ in NWell,
        the well tie the N+ Activ in NWell and the ptap1 strip the P+ Activ outside it. Each distance is
        divided by the length of its emitter, the sheet resistances are the model's own, and the halves are
        in parallel. The simulated figures are both resistors as ngspice evaluates the model's parameters. A
        half missed or counted twice, or a factor of 2 in a drawn distance that the model holds, falls
        outside the band."""
    rows = [
        ("halves found", f"{figures['halves']}"),
        ("substrate squares, each half", ", ".join(f"{substrate:.4f}" for substrate, _ in squares)),
        ("NWell squares, each half", ", ".join(f"{well:.4f}" for _, well in squares)),
        ("substrate, hand and model", f"{figures['hand_substrate']:.4g} ohm at {figures['pwell_sheet']:g} ohm/sq, "
                                      f"{figures['substrate']:.4g} ohm"),
        ("NWell, hand and model", f"{figures['hand_well']:.4g} ohm at {figures['nwell_sheet']:g} ohm/sq, {figures['well']:.4g} ohm"),
        ("ratios, model to hand", f"{figures['substrate_ratio']:.4f}, {figures['well_ratio']:.4f}"),
        ("band", band(WELL_BAND)),
    ]
    return rst.section("Well and substrate resistance of the SCR macromodel", text, ("figure", "value"), rows)


def scr_series_section(figures):
    names = {"anode": "anode", "cathode": "cathode", "inserted": "inserted N+"}
    text = f"""
        The SCR macromodel puts a series resistance between each rail and the anode, the cathode and the
        inserted N+, with both halves of the cell in parallel. The hand figures count the Cont shapes of
        {figures['gds']} on each of these regions, half by half, with the regions found as in the section
        above. Each contact takes RCM1NSD or RCM1PSD of {figures['contact']:g} ohm (SG13G2 Process
        Specifications, section 2.14). The salicided Activ runs from the nearest contact edge to the
        junction, which is the anode's edge towards the NWell edge and the dummy-gate edge of the cathode and
        of the inserted N+, at the model's assumed {figures['salicide_sheet']:g} ohm per square. The cell draws
        no SalBlock. The Metal1 runs from the middle of the contact rows to the edge of the rail, VSS for the
        cathode and VDD for the others, with each rail {figures['rail_width']:g} um wide and centred over its
        tap strip, at RSMET1 of {figures['metal1_sheet']:g} ohm per square (section
        2.13). Both lengths are divided by the region's length along the rail. The simulated figures are the
        series resistors as ngspice evaluates the model's parameters. A half or a region's contacts missed,
        or a factor of 2 in the contact count or in the salicided length, falls outside the band. The Metal1
        of the anode and the cathode is {figures['metal_share'] * 100:.1f} % of their sum, so a factor of 2 there is
        not caught."""
    rows = []
    for kind, name in names.items():
        for half, path in zip(figures["halves"], figures["paths"]):
            rows.append((f"{name}, {half} half",
                         f"{path[kind]['contacts']} contacts, {path[kind]['reach']:.3f} um of Activ, "
                         f"{path[kind]['metal']:.3f} um of Metal1 over {path[kind]['width']:.2f} um"))
        rows.append((f"{name}, hand and model", f"{figures['hand'][kind]:.4g} ohm, {figures['model'][kind]:.4g} ohm"))
    rows += [
        ("anode and cathode in series, hand and model", f"{figures['hand']['anode'] + figures['hand']['cathode']:.4g} ohm, "
                                                        f"{figures['model']['anode'] + figures['model']['cathode']:.4g} ohm"),
        ("ratio of anode and cathode, model to hand", f"{figures['rails_ratio']:.4f}"),
        ("ratio of inserted N+, model to hand", f"{figures['inserted_ratio']:.4f}"),
        ("band", band(SERIES_BAND)),
    ]
    return rst.section("Series resistance of the SCR macromodel", text, ("figure", "value"), rows)


def scr_hold_section(figures):
    text = f"""
        The hand figure of the holding current of the plain SCR (ev_scr_qn_dh_scr) is calculated in Python from the
        model's own resistances, saturation currents and gains, and not its holding voltage, which moves
        far less than the current when both resistances are halved or doubled and so could not catch a
        factor of 2 (design review, finding 14, and the hand rows below). Each transistor carries the transport
        currents of ngspice's model without its extras, Ic = IS (e^(Vbe/Vt) - e^(Vbc/Vt)) - IS / beta_r
        (e^(Vbc/Vt) - 1) and Ib = IS / beta (e^(Vbe/Vt) - 1) + IS / beta_r (e^(Vbc/Vt) - 1), at {NOMINAL_C:g} C.
        For each base voltage of the NPN, stepped down by {SCR_BASE_STEP_V * 1e3:g} mV from {SCR_BASE_TOP_V:g} V,
        Newton steps solve the currents at the NWell and the substrate for the NWell and anode voltages. The
        holding point is the least anode voltage on that curve. The simulated figure is the scr_hold bench's
        holding point on the plain SCR, run on a copy of the model with scr_series = 0, so without the series
        path that the hand curve leaves out, and at {NOMINAL_C:g} C, ngspice's nominal temperature, where the
        model's saturation currents hold as written. A factor of 2 in either resistance or in either gain moves
        the holding current by 4 % or more, outside the band, while a factor of 2 in a saturation current or a
        reverse gain moves it by 1 % or less and is not caught."""
    rows = [
        ("NWell and substrate resistance", f"{figures['well_ohm']:.4g} ohm, {figures['substrate_ohm']:.4g} ohm"),
        ("NPN and PNP gain", f"{figures['npn_beta']:g}, {figures['pnp_beta']:g}"),
        ("hand holding point", f"{figures['hand_a'] * 1e3:.3f} mA at {figures['hand_v']:.4f} V"),
        *((f"hand, both resistances x {factor:g}", f"{current * 1e3:.3f} mA at {volts:.4f} V")
          for factor, (current, volts) in figures["resistances"].items()),
        ("model, scr_hold bench", f"{figures['simulated_a'] * 1e3:.3f} mA at {figures['simulated_v']:.4f} V"),
        ("ratio of holding currents, model to hand", f"{figures['ratio']:.4f}"),
        ("band", band(SCR_HOLD_BAND)),
    ]
    return rst.section("Holding current of the SCR macromodel", text, ("figure", "value"), rows)


def sections(figures):
    return (ballast_section(figures["ballast"]) + hold_section(figures["hold"]) + on_section(figures["on"])
            + scr_well_section(figures["scr"]["wells"]) + scr_series_section(figures["scr"]["series"])
            + scr_hold_section(figures["scr"]["hold"]))


def ratios(figures):
    scr = figures["scr"]
    return [f"ggn ballast ratio = {figures['ballast']['ratio']:.4f}", f"ggn hold ratio = {figures['hold']['ratio']:.4f}",
            f"ggn on-resistance ratio = {figures['on']['ratio']:.4f}",
            f"scr substrate ratio = {scr['wells']['substrate_ratio']:.4f}", f"scr well ratio = {scr['wells']['well_ratio']:.4f}",
            f"scr series ratio = {scr['series']['rails_ratio']:.4f}",
            f"scr inserted series ratio = {scr['series']['inserted_ratio']:.4f}", f"scr hold ratio = {scr['hold']['ratio']:.4f}"]
