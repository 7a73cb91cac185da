from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from matplotlib import colormaps
from matplotlib.figure import Figure

from evrac import rst, spice, tech, template
from evrac.cells import ev_scr_qn_dh
from evrac.macromodel import common
from evrac.macromodel.common import FACTORS, ROOT, heading, listing, milliamps, params, read_model, workers

MODEL = ROOT / "models" / "ev_scr_qn_dh_scr.lib"
RUNS = common.RUNS / "scr"
PLOT = "macromodel_scr.png"

scr_hold = spice.bench_module("scr_hold")

# model parameter and the key of drawn_figures() that it must equal
DRAWN = {"scr_halves": "halves", "scr_width": "width", "scr_ptap1_high": "ptap1_high", "scr_cathode_low": "cathode_low",
         "scr_cathode_high": "cathode_high", "scr_gate_l": "gate_l", "scr_inserted_low": "inserted_low",
         "scr_inserted_high": "inserted_high", "scr_nwell_low": "nwell_low", "scr_anode_low": "anode_low",
         "scr_anode_high": "anode_high", "scr_well_tie_low": "well_tie_low", "scr_anode_contacts": "anode_contacts",
         "scr_cathode_contacts": "cathode_contacts", "scr_inserted_contacts": "inserted_contacts", "scr_anode_reach": "anode_reach",
         "scr_cathode_reach": "cathode_reach", "scr_inserted_reach": "inserted_reach", "scr_anode_ballast": "anode_ballast",
         "scr_cathode_ballast": "cathode_ballast", "scr_anode_metal": "anode_metal", "scr_cathode_metal": "cathode_metal",
         "scr_inserted_metal": "inserted_metal"}

# the SCR's NPN and inserted junction take the values of the ggn model
SAME_AS_GGN = {"scr_npn_is": "ggn_is", "scr_npn_width": "ggn_finger_width", "scr_npn_beta": "ggn_beta",
               "scr_npn_reverse_beta": "ggn_reverse_beta", "scr_npn_tf": "ggn_tf", "scr_inserted_bv": "ggn_bv"}
ASSUMED = ("scr_pwell_sheet", "scr_nwell_sheet", "scr_npn_is", "scr_npn_beta", "scr_npn_reverse_beta", "scr_npn_tf",
           "scr_inserted_bv", "scr_pnp_is", "scr_pnp_beta", "scr_pnp_reverse_beta", "scr_pnp_tf", "scr_well_bv",
           "scr_well_cap", "scr_breakdown_current", "scr_salicide_sheet", "scr_salicide_tc", "scr_contact_tc", "scr_sheet_tc",
           "scr_well_tc", "scr_xti")
ELEMENTS = {"well": "r.xdut.xcore.rwell[resistance]", "substrate": "r.xdut.xcore.rsubstrate[resistance]",
            "inserted_area": "q.xdut.qinserted[area]", "npn_area": "q.xdut.xcore.qn[area]",
            "anode_series": "r.xdut.xseries.ranode[resistance]", "cathode_series": "r.xdut.xseries.rcathode[resistance]",
            "inserted_series": "r.xdut.rinserted[resistance]", "anode_tc": "r.xdut.xseries.ranode[tc1]",
            "cathode_tc": "r.xdut.xseries.rcathode[tc1]", "inserted_tc": "r.xdut.rinserted[tc1]"}

# Rsupply of the tlu bench in evrac/tlu/bench.py; its 1 uH does not limit a DC current
SUPPLY_OHM = 1.0

# the kit derives nBuLay inside every NWell of at least 3 um, 1 um in from its edges (SG13G2 Layout Rules, section 4.2)
NBULAY_LEAST_NWELL = 3.0
NBULAY_INSET = 1.0

# bisection steps between the last share in the list that latches and the first that does not
SHARE_BISECTIONS = 6

# latch-free by the model: the least on-branch voltage at least the supply plus 10 %, at the temperatures of the
# typical, slow and fast corners
LATCH_FREE_V = 1.32
HOT_C = 125.0
COLD_C = -40.0
TEMPS_C = (scr_hold.TEMP_C, HOT_C, COLD_C)

# the share is halved and doubled through 1 - share, since a doubled share past 1 has no meaning
SHARE_ROOM = "1 - share"



def value(table, name):
    return common.value(table, name, MODEL.name, scr_hold.INSERTED)


def flat(figures):
    """Figures shaped as ev_scr_qn_dh.drawn() gives them, with each (low, high) range as two keys."""
    found = {}
    for key, value in figures.items():
        if isinstance(value, tuple):
            found[f"{key}_low"], found[f"{key}_high"] = value
        else:
            found[key] = value
    return found


def drawn_figures(**layout):
    """ev_scr_qn_dh.drawn() with each (low, high) range as two keys, of the drawn cell or of the layout given."""
    return flat(ev_scr_qn_dh.drawn(**layout))


def changes_of(figures):
    """The model parameters of figures shaped as ev_scr_qn_dh.drawn() gives them."""
    found = flat(figures)
    return {name: found[key] for name, key in DRAWN.items()}


def model_for(figures, folder, model=MODEL):
    """A copy of the model with the figures of one layout, from the drawing or counted from a GDS."""
    return common.write_variant(folder, changes_of(figures), model, scr_hold.INSERTED)


def default_share(table):
    """The model's share: electrons split in inverse proportion to the base widths of both NPNs."""
    wide = value(table, "scr_nwell_low") - value(table, "scr_cathode_high")
    return wide / (wide + value(table, "scr_gate_l"))


def resistances(table):
    """NWell and substrate resistance of both halves in parallel, in ohm."""
    halves, width = value(table, "scr_halves"), value(table, "scr_width")
    well = value(table, "scr_nwell_sheet") * (value(table, "scr_well_tie_low") - value(table, "scr_anode_low"))
    substrate = value(table, "scr_pwell_sheet") * (value(table, "scr_cathode_high") - value(table, "scr_ptap1_high"))
    return well / width / halves, substrate / width / halves


def nbulay(table):
    """The nBuLay that the kit derives in the cell's NWell, as (low, high) in the lower half, or None."""
    vdd = template.frame_figures()["rails"][1]
    low = value(table, "scr_nwell_low")
    if 2 * (vdd - low) < NBULAY_LEAST_NWELL:
        return None
    return low + NBULAY_INSET, 2 * vdd - low - NBULAY_INSET


def load_sums(found):
    """V + I x SUPPLY_OHM along the on-branch, from the top down; a supply of at least the least sum holds the latch."""
    sums = [point["v"] + point["i"] * SUPPLY_OHM for point in found["branch"]]
    if min(sums) == sums[-1]:
        raise tech.EvracError(f"branch: V + I x {SUPPLY_OHM:g} ohm still falls at its end, {found['branch'][-1]['i']:.4g} A, "
                              "allowed: a branch that runs past its least")
    return sums


def crossing(found, vdd):
    """The current at which the tlu supply, vdd behind SUPPLY_OHM, holds the latch, or None where its load line misses.

    Behind a resistance the latch holds below the holding current, down to where the branch falls as steeply as the
    load line, so the stable crossing is the first one on the way down from the top."""
    if not found["latched"]:
        return None
    sums = load_sums(found)
    if sums[0] <= vdd:
        raise tech.EvracError(f"supply: {vdd:g} V behind {SUPPLY_OHM:g} ohm reaches past the sweep's top, "
                              f"{found['branch'][0]['i']:.4g} A, allowed: a sweep that runs past the supply's reach")
    if min(sums) > vdd:
        return None
    index = next(index for index, total in enumerate(sums) if total <= vdd)
    above, below = found["branch"][index - 1], found["branch"][index]
    fraction = (sums[index - 1] - vdd) / (sums[index - 1] - sums[index])
    return above["i"] + fraction * (below["i"] - above["i"])


def held(found, vdd):
    return crossing(found, vdd) is not None


def series_limit(found, vdd):
    """The series resistance in the SCR past which the tlu supply at vdd can no longer hold the latch, in ohm."""
    load_sums(found)
    return max((vdd - point["v"]) / point["i"] for point in found["branch"]) - SUPPLY_OHM


def sweep(model, folder, subckt, share=None, temp=scr_hold.TEMP_C, beside=""):
    points = scr_hold.run(folder, model, subckt, share, temp=temp, beside=beside)
    return {**scr_hold.figures(points), "points": points}


def least_on_branch(found):
    """The least holding voltage over sweeps at several temperatures and its sweep, or None where none latched."""
    latched = [one for one in found if one["latched"]]
    return min(latched, key=lambda one: one["hold_v"]) if latched else None


def latch_free(found, limit=LATCH_FREE_V):
    """True where every sweep that latched holds at limit or above; a sweep without a latch by its top has no on-branch."""
    if not found:
        raise tech.EvracError("sweeps: none, allowed: one sweep at each temperature")
    least = least_on_branch(found)
    return least is None or least["hold_v"] >= limit


def room_share(share, factor):
    """The share with 1 - share scaled by factor."""
    moved = 1 - (1 - share) * factor
    if not 0 <= moved < 1:
        raise tech.EvracError(f"factor: {factor!r} turns the share {share:g} into {moved:g}, allowed: a share from 0 up to below 1")
    return moved


def latch_bound(runs, model, shares, steps=SHARE_BISECTIONS):
    """The largest share that still latches by the sweep's top, bracketed by bisection between listed shares."""
    latching = [share for share, found in shares.items() if found["latched"]]
    if not latching:
        raise tech.EvracError(f"shares: none of {len(shares)} latches by {scr_hold.TOP_A:g} A, allowed: a model that latches")
    low = max(latching)
    above = [share for share in shares if share > low]
    if not above:
        return {"bracket": (low, None), "found": False}
    high = min(above)
    for _ in range(steps):
        middle = round((low + high) / 2, 6)
        found = sweep(model, Path(runs) / f"share_{middle:.6f}", scr_hold.INSERTED, middle)
        low, high = (middle, high) if found["latched"] else (low, middle)
    return {"bracket": (low, high), "found": True}


def study(runs=RUNS, model=MODEL):
    """The plain SCR, each listed share and the model's own, and both again with each assumed parameter halved and doubled."""
    table = params(read_model(model))
    cases = {"plain": (scr_hold.PLAIN, None), "default": (scr_hold.INSERTED, None), "hot": (scr_hold.INSERTED, None, HOT_C)}
    jobs = {("model", 1.0, case): (model, *job) for case, job in cases.items()}
    jobs.update({("model", 1.0, share): (model, scr_hold.INSERTED, share) for share in scr_hold.SHARES})
    for name in ASSUMED:
        for factor in FACTORS:
            copy = common.write_variant(Path(runs) / f"{name}_x{factor:g}", {name: value(table, name) * factor}, model,
                                        scr_hold.INSERTED)
            jobs.update({(name, factor, case): (copy, *job) for case, job in cases.items()})
    for factor in FACTORS:
        share = room_share(default_share(table), factor)
        jobs[(SHARE_ROOM, factor, "default")] = (model, scr_hold.INSERTED, share)
        jobs[(SHARE_ROOM, factor, "hot")] = (model, scr_hold.INSERTED, share, HOT_C)

    def one(key):
        name, factor, case = key
        variant_folder = "model" if name == "model" else f"{'share_room' if name == SHARE_ROOM else name}_x{factor:g}"
        case_folder = case if isinstance(case, str) else f"share_{case:g}"
        return sweep(jobs[key][0], Path(runs) / variant_folder / case_folder, *jobs[key][1:])

    with ThreadPoolExecutor(max_workers=max(1, workers())) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    if not results[("model", 1.0, "plain")]["latched"]:
        raise tech.EvracError(f"plain SCR: {scr_hold.text(results[('model', 1.0, 'plain')])}, allowed: a model that latches")
    shares = {share: results[("model", 1.0, share)] for share in scr_hold.SHARES}
    bound = latch_bound(Path(runs) / "bisection", model, shares)
    return {"params": table, "results": results, "shares": shares, "bound": bound,
            "elements": common.evaluated(model, Path(runs) / "evaluated", scr_hold.INSERTED, ELEMENTS)}


# each plain parameter of the SCR model with its unit, the scale to that unit, and its source
SOURCES = (
    ("scr_halves", "", 1, "drawn, halves of the cell, each one SCR, ev_scr_qn_dh.drawn()"),
    ("scr_width", "um", 1, "drawn, length of every region along the rails, drawn()"),
    ("scr_ptap1_high", "um", 1, "drawn, inner edge of the ptap1 strip under the outer VSS rail, drawn()"),
    ("scr_cathode_low", "um", 1, "drawn, N+ cathode, outer edge, drawn()"),
    ("scr_cathode_high", "um", 1, "drawn, N+ cathode, edge at the dummy gate, drawn()"),
    ("scr_gate_l", "um", 1, "drawn, dummy gate length, the inserted NPN's base width, drawn()"),
    ("scr_inserted_low", "um", 1, "drawn, inserted N+, edge at the dummy gate, drawn()"),
    ("scr_inserted_high", "um", 1, "drawn, inserted N+, inner edge, drawn()"),
    ("scr_nwell_low", "um", 1, "drawn, NWell edge, drawn()"),
    ("scr_anode_low", "um", 1, "drawn, P+ anode, edge towards the NWell edge, drawn()"),
    ("scr_anode_high", "um", 1, "drawn, P+ anode, inner edge, drawn()"),
    ("scr_well_tie_low", "um", 1, "drawn, edge of the ntap1 strip under the VDD rail, drawn()"),
    ("scr_anode_contacts", "", 1, "drawn, contacts on the anode, drawn()"),
    ("scr_cathode_contacts", "", 1, "drawn, contacts on the cathode, one row, drawn()"),
    ("scr_inserted_contacts", "", 1, "drawn, contacts on the inserted N+, one row, drawn()"),
    ("scr_anode_reach", "um", 1, "drawn, salicided Activ from the anode's contacts to its edge towards the NWell edge, drawn()"),
    ("scr_cathode_reach", "um", 1, "drawn, salicided Activ from the cathode's contacts to the dummy gate, drawn()"),
    ("scr_inserted_reach", "um", 1, "drawn, salicided Activ from the inserted N+'s contacts to the dummy gate, drawn()"),
    ("scr_anode_ballast", "um", 1, "drawn, SalBlock Activ between the anode's contacts and its edge, none, drawn()"),
    ("scr_cathode_ballast", "um", 1, "drawn, SalBlock Activ between the cathode's contacts and the dummy gate, none, drawn()"),
    ("scr_anode_metal", "um", 1, "drawn, Metal1 from the middle of the anode's contacts to the VDD rail, drawn()"),
    ("scr_cathode_metal", "um", 1, "drawn, Metal1 from the cathode's contacts to the VSS rail, drawn()"),
    ("scr_inserted_metal", "um", 1, "drawn, Metal1 from the inserted N+'s contacts to the VDD rail, drawn()"),
    ("scr_series", "", 1, "1 with the series path in the model, 0 without it, for the model without series resistance"),
    ("scr_n_junction_cap", "fF/um2", 1e15, "kit, CJUNCTIONN, SG13G2 Process Specifications, section 2.1"),
    ("scr_p_junction_cap", "fF/um2", 1e15, "kit, CJUNCTIONP, SG13G2 Process Specifications, section 2.2"),
    ("scr_contact", "ohm", 1, "kit, RCM1NSD and RCM1PSD typical (8 to 22), Metal1 to salicided Activ, SG13G2 Process Specifications, section 2.14"),
    ("scr_n_sheet", "ohm/sq", 1, "kit, RSNSD0 typical (55 to 79), unsalicided nSD-Activ, section 2.13"),
    ("scr_p_sheet", "ohm/sq", 1, "kit, RSPSD0 typical (69 to 89), unsalicided pSD-Activ, section 2.13"),
    ("scr_metal1_sheet", "ohm/sq", 1, "kit, RSMET1 typical (0.085 to 0.135), section 2.13"),
    ("scr_metal1_tc", "ppm/K", 1e6, "kit, TC1RSMET1, section 2.13"),
    ("scr_npn_is", "A", 1, "as ggn_is, for one emitter of scr_npn_width, assumed there"),
    ("scr_npn_width", "um", 1, "as ggn_finger_width, the emitter that scr_npn_is is given for"),
    ("scr_npn_beta", "", 1, "as ggn_beta, assumed there"),
    ("scr_npn_reverse_beta", "", 1, "as ggn_reverse_beta, assumed there"),
    ("scr_npn_tf", "ps", 1e12, "as ggn_tf, assumed there"),
    ("scr_inserted_bv", "V", 1, "as ggn_bv, the same N+ junction beside a grounded gate, assumed there"),
    ("scr_pwell_sheet", "ohm/sq", 1, "assumed, PWell average for voltage drops, SG13G2 Layout Rules, section 6.5, note 4"),
    ("scr_nwell_sheet", "ohm/sq", 1, "assumed, the kit's documents give no NWell sheet resistance"),
    ("scr_pnp_is", "A/um2", 1, "assumed, saturation current of the vertical PNP per um2 of anode"),
    ("scr_pnp_beta", "", 1, "assumed, current gain of the vertical PNP"),
    ("scr_pnp_reverse_beta", "", 1, "assumed, reverse current gain of the vertical PNP"),
    ("scr_pnp_tf", "ns", 1e9, "assumed, forward transit time of the vertical PNP"),
    ("scr_well_bv", "V", 1, "assumed, NWell to substrate avalanche, BVNPW (N+ to PWell), section 2.1"),
    ("scr_well_cap", "fF/um2", 1e15, "assumed, NWell to substrate junction capacitance"),
    ("scr_breakdown_current", "A/um2", 1, "assumed, avalanche current at BV of both junctions"),
    ("scr_salicide_sheet", "ohm/sq", 1, "assumed, the kit gives none for salicided Activ; RSNRSIL of salicided GatPoly, section 2.7"),
    ("scr_salicide_tc", "ppm/K", 1e6, "assumed, TC1NRSIL of salicided GatPoly, section 2.7"),
    ("scr_contact_tc", "ppm/K", 1e6, "assumed, the kit gives none for its contacts"),
    ("scr_sheet_tc", "ppm/K", 1e6, "assumed, the kit gives none for unsalicided Activ"),
    ("scr_well_tc", "ppm/K", 1e6, "assumed, NWell and substrate, the kit gives none"),
    ("scr_xti", "", 1, "assumed, saturation current's temperature exponent of every transistor, ngspice's default"),
    ("scr_eg", "eV", 1, "silicon's band gap, ngspice's default, for every transistor"),
)


def parameter_rows(study_figures):
    table = study_figures["params"]
    elements = study_figures["elements"]
    rows = [(name, f"{value(table, name) * scale:g} {unit}".strip(), source) for name, unit, scale, source in SOURCES]
    share = elements["inserted_area"] / (elements["inserted_area"] + elements["npn_area"])
    rows += [
        ("scr_share", f"{share:.3f}",
         "assumed, (scr_nwell_low - scr_cathode_high) / (scr_nwell_low - scr_cathode_high + scr_gate_l)"),
        ("scr_well", f"{elements['well']:.4g} ohm",
         "scr_nwell_sheet x (scr_well_tie_low - scr_anode_low) / scr_width / scr_halves"),
        ("scr_substrate", f"{elements['substrate']:.4g} ohm",
         "scr_pwell_sheet x (scr_cathode_high - scr_ptap1_high) / scr_width / scr_halves"),
    ]
    return rows


def supplies():
    """The supply voltage of each locked corner, highest first."""
    return sorted({corner["vdd"] for corner in spice.corners(config=None).values()}, reverse=True)


def supply_text(found, vdd):
    if not found["latched"]:
        return "no latch"
    room = (vdd - found["hold_v"]) / SUPPLY_OHM
    if room <= 0:
        return f"none, Vh above {vdd:g} V"
    current = crossing(found, vdd)
    return f"{milliamps(room)} at Vh, {'drops' if current is None else f'holds at {milliamps(current)}'}"


def trigger_words(found):
    return f"{found['trigger_v']:.2f} V at {milliamps(found['trigger_a'])}" if found["latched"] else f"peak {found['peak_v']:.2f} V"


def share_cases(study_figures, share):
    """The plain SCR, then each listed share with the model's own in its place, as (share or None, figures)."""
    results = study_figures["results"]
    cases = sorted([*study_figures["shares"].items(), (share, results[("model", 1.0, "default")])], key=lambda case: case[0])
    return [(None, results[("model", 1.0, "plain")])] + cases


def share_rows(study_figures, share):
    rows = []
    for key, found in share_cases(study_figures, share):
        words = "plain SCR" if key is None else f"{key:.3f}, the model's own" if key == share else f"{key:g}"
        rows.append((words, trigger_words(found), scr_hold.text(found), *(supply_text(found, vdd) for vdd in supplies())))
    return rows


def share_table(runs, model=MODEL, count=None):
    """Rows of the plain SCR, the model's own share and each listed share, each set against the tlu supply."""
    table = params(read_model(model))
    cases = {"plain": (scr_hold.PLAIN, None), "default": (scr_hold.INSERTED, None)}
    cases.update({share: (scr_hold.INSERTED, share) for share in scr_hold.SHARES})

    def one(key):
        folder = Path(runs) / (key if isinstance(key, str) else f"share_{key:g}")
        return sweep(model, folder, *cases[key])

    with ThreadPoolExecutor(max_workers=max(1, min(count or workers(), len(cases)))) as pool:
        found = dict(zip(cases, pool.map(one, cases)))
    figures = {"results": {("model", 1.0, "plain"): found["plain"], ("model", 1.0, "default"): found["default"]},
               "shares": {share: found[share] for share in scr_hold.SHARES}}
    return share_rows(figures, default_share(table))


def verdict(found, vdd):
    current = crossing(found, vdd)
    return "drops" if current is None else f"holds at {milliamps(current)}"


def free_text(found):
    """The verdict at LATCH_FREE_V over the sweeps given, one a temperature."""
    least = least_on_branch(found)
    if least is None:
        return "latch-free, no latch by 3 A"
    words = ", ".join(f"{one['hold_v']:.3f} V" if one["latched"] else "no latch" for one in found)
    return f"{'latch-free' if latch_free(found) else 'latches'}, {words}"


def changes():
    """Every halved and doubled change of the table, as (name, factor)."""
    return [(name, factor) for name in ASSUMED + (SHARE_ROOM,) for factor in FACTORS]


def sensitivity_rows(study_figures, vdd):
    results = study_figures["results"]
    rows = []
    for name, factor in [("model", 1.0)] + changes():
        label = "none, the model as drawn" if name == "model" else f"{name} x {factor:g}"
        plain = results.get((name, factor, "plain"))
        own, hot = results[(name, factor, "default")], results[(name, factor, "hot")]
        rows.append((label, scr_hold.text(plain) if plain else "not run", scr_hold.text(own), verdict(own, vdd),
                     free_text([own, hot])))
    return rows


def turning(study_figures, vdd):
    """The changes that turn the tlu supply's verdict on the model's own share, as 'name x factor' words."""
    results = study_figures["results"]
    own = held(results[("model", 1.0, "default")], vdd)
    return [f"{name} x {factor:g}" for name, factor in changes() if held(results[(name, factor, "default")], vdd) is not own]


def turning_free(study_figures):
    """The changes that turn the verdict at LATCH_FREE_V on the model's own share, as 'name x factor' words."""
    results = study_figures["results"]

    def free(name, factor):
        return latch_free([results[(name, factor, "default")], results[(name, factor, "hot")]])

    own = free("model", 1.0)
    return [f"{name} x {factor:g}" for name, factor in changes() if free(name, factor) is not own]


def swing(study_figures, case, names):
    """The largest relative change of the holding voltage and current over the named parameters halved and doubled."""
    results = study_figures["results"]
    nominal = results[("model", 1.0, case)]
    moved = [results[(name, factor, case)] for name in names for factor in FACTORS]
    moved = [found for found in moved if found["latched"]]
    if not nominal["latched"] or not moved:
        return None
    return (max(abs(found["hold_v"] / nominal["hold_v"] - 1) for found in moved),
            max(abs(found["hold_a"] / nominal["hold_a"] - 1) for found in moved))


def bound_text(bound):
    low, high = bound["bracket"]
    if not bound["found"]:
        return f"Every listed share up to {low:g} latches by {scr_hold.TOP_A:g} A."
    return (f"The largest share that still latches by {scr_hold.TOP_A:g} A lies between {low:.5g} and {high:.5g} "
            f"({SHARE_BISECTIONS} bisection steps between the listed shares).")


def rail_text(cases, vdd):
    """Which shares the tlu supply at vdd holds, from (share, figures) pairs in rising share."""
    holding = [share or 0.0 for share, found in cases if held(found, vdd)]
    dropping = [share or 0.0 for share, found in cases if found["latched"] and not held(found, vdd)]
    if not holding:
        return f"At {vdd:g} V the supply holds none of the latches."
    if not dropping:
        return f"At {vdd:g} V the supply holds every latch of the table."
    if max(holding) < min(dropping):
        return f"At {vdd:g} V the supply holds the latch up to a share of {max(holding):.3g} and drops it from {min(dropping):.3g} on."
    return (f"At {vdd:g} V the supply holds the latch at the shares {', '.join(f'{share:.3g}' for share in holding)} "
            f"and drops it at {', '.join(f'{share:.3g}' for share in dropping)}.")


def intro():
    return rst.paragraph("""
        The SCR of ev_scr_qn_dh, whose two transistors the kit's models do not hold either, follows from
        section SCR circuit on, with models/ev_scr_qn_dh_scr.lib and the bench scr_hold, from the same
        run.""")


def sections(study_figures):
    table = study_figures["params"]
    elements = study_figures["elements"]
    results = study_figures["results"]
    share = elements["inserted_area"] / (elements["inserted_area"] + elements["npn_area"])
    plain = results[("model", 1.0, "plain")]
    own = results[("model", 1.0, "default")]
    vdd = supplies()
    buried = nbulay(table)
    length = value(table, "scr_halves") * value(table, "scr_width")
    cathode = value(table, "scr_cathode_high") - value(table, "scr_cathode_low")
    doubled = value(table, "scr_n_junction_cap") * length * cathode
    cases = share_cases(study_figures, share)
    latched = [found for _, found in cases if found["latched"]]

    lines = heading("SCR circuit")
    lines += rst.paragraph(f"""
        ev_scr_qn_dh is an SCR whose two transistors are parasitic, so the kit extracts only its dummy-gate
        NMOS. models/ev_scr_qn_dh_scr.lib holds the bipolar part in two subcircuits with the ports VDD and
        VSS, {scr_hold.PLAIN} for the plain SCR and {scr_hold.INSERTED} with the inserted NPN of the
        latchup-immune SCR (A Latchup-Immune and Robust SCR Device for ESD Protection, section II). Both halves of the
        cell are lumped into one SCR. The vertical PNP Qp has the P+ anode as emitter, the NWell as base and
        the substrate as collector. The lateral NPN Qn has the NWell as collector, the substrate as base and
        the N+ cathode as emitter. Rwell joins the PNP's base to the ntap1 strip under the VDD rail, and
        Rsubstrate joins the NPN's base to the ptap1 strip under the VSS rail. A diode from substrate to
        NWell carries the avalanche that triggers the plain SCR.""")
    lines += rst.paragraph(f"""
        Every current of the on-branch also crosses a series path, which both subcircuits hold in
        ev_scr_qn_dh_scr_series: Ranode from the VDD rail to the anode and Rcathode from the cathode to the
        VSS rail, and in {scr_hold.INSERTED} Rinserted from the VDD rail to the inserted N+. Each is the sum
        of the region's contacts, the kit's resistance of one Activ contact over their drawn count, of the
        Activ from the contacts to the junction, salicided and under SalBlock, by squares and sheet
        resistance, and of the Metal1 from the contacts to the rail, with both halves in parallel. Each part
        has its own temperature coefficient, and each resistor takes their mean weighted by the parts'
        resistances, which is exact for linear coefficients. As drawn, Ranode is {elements['anode_series']:.3f} ohm,
        Rcathode {elements['cathode_series']:.3f} ohm and Rinserted {elements['inserted_series']:.3f} ohm, with
        coefficients of {elements['anode_tc'] * 1e6:.0f}, {elements['cathode_tc'] * 1e6:.0f} and
        {elements['inserted_tc'] * 1e6:.0f} ppm/K. The parameter scr_series = 0 leaves the series path out,
        for the model without series resistance that doc/tlu.rst sets beside the model. Rwell and
        Rsubstrate take scr_well_tc, and every transistor takes scr_xti and scr_eg, so the model runs at any
        temperature from its own coefficients; its values hold at ngspice's nominal 27 C.""")
    lines += rst.paragraph(f"""
        In {scr_hold.INSERTED} the inserted N+ on VDD collects a part of the electrons that the cathode
        emits into the substrate, the share, and the NWell collects the rest. Qn then takes 1 - share of the
        cathode's area, and the inserted NPN Qinserted, from VDD to the cathode with the substrate as base,
        takes share of it, so both together draw the base current of the plain SCR's Qn. The inserted N+
        brings its own avalanche diode to the substrate at scr_inserted_bv. The share is an instance
        parameter, from 0 up to below 1. The NPN is that of models/ev_clamp_ggn_dh_npn.lib, whose parameter
        values are copied rather than included, so that a copy of one model can change its own values and a
        deck that holds both models defines no name twice. tests/test_macromodel_scr.py fails when the values
        differ.""")
    lines += rst.paragraph(f"""
        ngspice 45 scales a transistor's collector-base current by areab or areac on top of area, and both
        default to area, so a saturated transistor of area n would carry n times the reverse current of n
        parallel devices. Every transistor of the model sets both to 1. The extracted dummy NMOS of the cell
        holds the cathode and the inserted N+ junctions as well, so a netlist with both counts each of their
        capacitances twice, by about {doubled * 1e15:.0f} fF.""")

    lines += heading("SCR parameters")
    lines += rst.paragraph("""
        The drawn figures are the model's own parameters, and tests/test_macromodel_scr.py fails when they
        differ from ev_scr_qn_dh.drawn(). Each resistance runs from the emitter edge that faces the other
        transistor to its own tie, because the whole current of the other transistor crosses under the
        emitter to that tie, and that edge turns on first. Rwell therefore spans the NWell from the anode's
        outer edge to the ntap1 strip, and Rsubstrate the substrate from the ptap1 strip to the cathode's edge
        at the dummy gate, each over scr_width and with both halves in parallel. The kit's documents give no
        NWell sheet resistance. The SG13G2 Process Specifications list none in section 2.13, and the
        SG13G2 Layout Rules give a figure for PWell only.""")
    if buried:
        lines += rst.paragraph(f"""
            The NWell of the cell runs from {value(table, 'scr_nwell_low'):g} to
            {2 * template.frame_figures()['rails'][1] - value(table, 'scr_nwell_low'):g} um across the VDD rail,
            so the kit derives nBuLay in it from {buried[0]:.2f} to {buried[1]:.2f} um (SG13G2 Layout Rules,
            section 4.2), which lowers the resistance of the NWell (section 5.3). It lies under the inner
            {max(0.0, value(table, 'scr_anode_high') - buried[0]):.2f} um of each anode and under the well tie,
            and the model leaves it out. A lower Rwell raises the holding current, and so does a lower PNP
            gain, which more donors in the PNP's base would give.""")
    lines += rst.paragraph("""
        The share is taken from the base widths, with the electrons split in inverse proportion to the
        distance from the cathode to each collector, the dummy gate for the inserted N+ and the gap to the
        NWell edge for the NWell. The inserted N+ lies between the cathode and the NWell, so it may collect
        more than that. Junction capacitances and transit times matter only in a transient, and the
        avalanche figures only set the trigger, so none of them moves a holding point.""")
    lines += rst.table(("parameter", "value", "source"), parameter_rows(study_figures))

    lines += heading("scr_hold bench")
    lines += rst.paragraph(f"""
        benches/scr_hold.sp and benches/scr_hold.py force a DC current into the anode, never a voltage,
        because a voltage-forced sweep of an S-shaped characteristic lands on whichever branch the solver
        finds (design review, finding 13). One DC sweep runs the current from {scr_hold.LOW_A * 1e6:g} uA up
        to {scr_hold.TOP_A:g} A and back down in {scr_hold.STEPS} geometric steps each way, so each point
        starts from the solution of the last and the solver follows the snapback. A latch is a fall of more
        than {scr_hold.LATCH_DROP_V:g} V below the last peak on the way up, and the trigger is that peak.
        The holding point is the least voltage on the way back down from {scr_hold.TOP_A:g} A, up to the
        point where the voltage rises by more than {scr_hold.LATCH_DROP_V:g} V above it, so it lies on the
        on-branch even where the way up and the way down differ. A sweep that does not snap back by
        {scr_hold.TOP_A:g} A is reported as no latch, with its voltage there, and not as an error, because
        the share at which the latch is lost is what the sweep looks for. A run with an ngspice error, a
        missing or garbled point or a current other than the forced one is refused. Each sweep runs at a
        set temperature, {scr_hold.TEMP_C:g} C unless its table names {HOT_C:g} C, the slow corner's.""")

    lines += heading("Holding point against the share")
    lines += rst.paragraph(f"""
        The table gives the trigger and the holding point of the plain SCR and of {scr_hold.INSERTED} at
        each share, with the model's own share in its place. The last columns set each holding point
        against the tlu supply behind {SUPPLY_OHM:g} ohm at each corner's voltage,
        {' and '.join(f'{supply:g} V' for supply in vdd)}, first with the current that the supply can deliver
        at the holding voltage. Behind a resistance the latch holds a little below the holding current, down
        to where the branch falls as steeply as the load line, so whether it holds is read where the load
        line, V = supply - I x {SUPPLY_OHM:g} ohm, first crosses the swept on-branch on the way down from
        {scr_hold.TOP_A:g} A, and the current there is given. The supply's 1 uH does not limit a DC current
        and is left out.""")
    lines += rst.table(("share", "trigger", "holding point", *(f"supply at {supply:g} V" for supply in vdd)),
                       share_rows(study_figures, share))
    rise_v = max(found["hold_v"] for found in latched) / plain["hold_v"]
    rise_a = max(found["hold_a"] for found in latched) / plain["hold_a"]
    lines += rst.paragraph(f"""
        A lumped two-transistor model holds near V_EB + V_CE,sat once both transistors saturate, so the
        inserted NPN moves its holding current far more than its holding voltage (design review, finding
        12). From the plain SCR to the largest share that latches, the holding voltage rises by
        {rise_v - 1:.0%} and the holding current by a factor of {rise_a:.0f}. {bound_text(study_figures['bound'])} Past it the
        inserted junction's avalanche carries the current, and the voltage at {scr_hold.TOP_A:g} A is that
        avalanche, not a holding voltage.""")
    lines += [f".. image:: {PLOT}", "   :width: 90%", ""]
    lines += rst.paragraph("""
        The plot shows every sweep of the table but the model's own share, up and back down, on the right
        near the holding points with the tlu supply's load line at each corner, from the same run. A latch
        holds where the load line crosses the on-branch.""")

    lines += heading("Latching on a 1.2 V rail")
    low_v, high_v = min(found["hold_v"] for found in latched), max(found["hold_v"] for found in latched)
    lines += rst.paragraph(f"""
        The holding voltages of the table range from {low_v:.3f} to {high_v:.3f} V,
        {'all' if high_v < vdd[0] else 'not all'} below {vdd[0]:g} V, so the holding voltage alone does not
        keep this model off a {vdd[0]:g} V rail. The plain SCR holds at {plain['hold_v']:.3f} V and
        {milliamps(plain['hold_a'])}, and with the model's own share of {share:.3f} it holds at
        {own['hold_v']:.3f} V and {milliamps(own['hold_a'])}. {' '.join(rail_text(cases, supply) for supply in vdd)}""")
    holding = [(key or 0.0, found) for key, found in cases if held(found, vdd[0])]
    widest = max(holding, key=lambda case: case[0]) if holding else None
    limit = (f""" A series resistance R beyond the drawn one lifts the branch by its current times R, so the
        {vdd[0]:g} V supply drops the latch once R exceeds the largest ({vdd[0]:g} V - V) / I - {SUPPLY_OHM:g} ohm along the branch. That is
        {series_limit(plain, vdd[0]):.2g} ohm for the plain SCR and {series_limit(widest[1], vdd[0]):.2g} ohm at
        a share of {widest[0]:.3g}, the largest of the table that the supply holds.""" if widest else "")
    lines += rst.paragraph(f"""
        Whether the SCR can latch on the rail is therefore decided by its current against what the supply
        can deliver, and that current rests on assumptions: the share from the base widths, the NWell sheet
        resistance without a kit figure, the derived nBuLay that the model leaves out, the PWell figure
        given for another well and both gains.{limit} The table below shows how far each assumption moves
        both figures.""")

    lines += heading("SCR assumed parameters halved and doubled")
    moved = swing(study_figures, "plain", ("scr_pwell_sheet", "scr_nwell_sheet"))
    lines += rst.paragraph(f"""
        Each assumed parameter, and each one copied from the ggn model, is halved and doubled in its own
        copy of the model, and the plain SCR and {scr_hold.INSERTED} at the model's own share run through
        the same sweep again, the latter at {scr_hold.TEMP_C:g} and at {HOT_C:g} C. The share is halved and
        doubled through {SHARE_ROOM}, to {room_share(share, FACTORS[0]):.3f} and {room_share(share, FACTORS[1]):.3f},
        because a doubled share past 1 has no meaning (design review, finding 18); those rows run the model's
        own copy with the share given on the instance, and the plain SCR, which has no share, is not run
        for them.""" + (f""" Halving or doubling a sheet resistance moves the plain SCR's holding
        current by up to {moved[1]:.0%} and its holding voltage by up to {moved[0]:.1%}.""" if moved else ""))
    turned = turning(study_figures, vdd[0])
    change = "No change turns it."
    if turned:
        change = f"It {'drops' if held(own, vdd[0]) else 'holds'} the latch with {listing(turned)}, and no other change turns it."
    turned_free = turning_free(study_figures)
    own_free = latch_free([own, study_figures["results"][("model", 1.0, "hot")]])
    change_free = "No change turns it."
    if turned_free:
        change_free = (f"It turns {'to latching' if own_free else 'latch-free'} with {listing(turned_free)}, and no other "
                       "change turns it.")
    lines += rst.paragraph(f"""
        The fourth column is the {vdd[0]:g} V supply's verdict on the model's own share at {scr_hold.TEMP_C:g} C.
        {change} The last column is the verdict at {LATCH_FREE_V:g} V: latch-free where the least on-branch
        voltage is at least {LATCH_FREE_V:g} V at {scr_hold.TEMP_C:g} C and at {HOT_C:g} C, with that voltage at
        each temperature. The model as drawn {'is latch-free' if own_free else 'latches'} by it. {change_free}""")
    lines += rst.table(("change", "plain SCR", f"share {share:.3f}", f"at {vdd[0]:g} V", f"at {LATCH_FREE_V:g} V"),
                       sensitivity_rows(study_figures, vdd[0]))

    lines += heading("SCR limits")
    lines += rst.paragraph("""
        The model lumps both halves and the whole length of each region into one SCR, so current crowding
        along the rails and between the halves is not seen. It holds no heating, no high injection and no
        coupling through the dummy gate, whose channel the kit's NMOS beside it carries. Its series path is
        lumped as well: every contact of a region carries the same current, and the anode's current leaves
        from its edge towards the NWell edge, while the part of it that the anode injects straight down
        under its contacts would bypass a SalBlock strip at that edge. The gains do not move with
        temperature. Its gains, saturation currents, NWell sheet resistance, share, avalanche figures and
        temperature coefficients are placeholders, so the figures show how the inserted NPN and the series
        path trade holding current against holding voltage, not what silicon will do.""")
    return lines


def plot(study_figures, target):
    shares = study_figures["shares"]
    runs = [("plain", "black", study_figures["results"][("model", 1.0, "plain")])]
    runs += [(f"share {share:g}", colormaps["viridis"](index / max(1, len(shares) - 1)), found)
             for index, (share, found) in enumerate(shares.items())]
    figure = Figure(figsize=(9, 3.6))
    left, right = figure.subplots(1, 2)
    for words, colour, found in runs:
        points = found["points"]
        for axis in (left, right):
            axis.plot([point["v"] for point in points], [point["i"] for point in points], color=colour, linewidth=0.8,
                      label=words)
    currents = [10 ** (exponent / 10) for exponent in range(-30, 6)]
    for supply in supplies():
        right.plot([supply - current * SUPPLY_OHM for current in currents], currents, "k--", linewidth=0.8)
        right.annotate(f"{supply:g} V, {SUPPLY_OHM:g} ohm", (supply, 1.5e-3), fontsize=6, ha="right")
    for axis in (left, right):
        axis.set_yscale("log")
        axis.set_xlabel("V (V)")
        axis.set_ylabel("I (A)")
    right.set_xlim(0.9, 1.3)
    right.set_ylim(1e-3, 4)
    left.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
