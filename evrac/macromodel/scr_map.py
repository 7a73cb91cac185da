from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from matplotlib import colormaps
from matplotlib.figure import Figure

from evrac import rst, spice, tech
from evrac.cells import ev_scr_qn_dh
from evrac.macromodel import common, scr
from evrac.macromodel.common import heading, listing, params, read_model, workers

RUNS = common.RUNS / "scr_map"
PLOT = "macromodel_scr_map.png"

# the inserted N+ widened by these, in um, which moves the NWell edge away and raises the share
INSERTED_EXTRA = (0.0, 0.25, 0.5, 0.75, 1.0)

# SalBlock ballast on the anode or the cathode, in um: none, the kit's least SalBlock width and twice it
BALLASTS = ((0.0, 0.0), (0.42, 0.0), (0.84, 0.0), (0.0, 0.42), (0.0, 0.84))

# 100 ns pulses of the tlp bench; 1.3 A is the peak of a 2 kV human-body event
PULSES_A = (0.5, 1.3)

# the kit gives no breakdown of the lv gate oxide; its one voltage limit of an lv device is the lv nmos's
# drain breakdown, BVDSSN013, 2.0 V least and 2.7 V typical (SG13G2 Process Specifications, section 2.1)
CEILING_V = 2.0
CEILING_TYPICAL_V = 2.7

tlp = spice.bench_module("tlp")


def layouts():
    """Every point of the map as (inserted_extra, anode_ballast, cathode_ballast), the drawn cell first."""
    return [(extra, anode, cathode) for extra in INSERTED_EXTRA for anode, cathode in BALLASTS]


def point(folder, layout, model=scr.MODEL):
    """One layout of the map: its model copy, its sweeps at both temperatures and its pulses, or its shortfall."""
    extra, anode, cathode = layout
    room = ev_scr_qn_dh.anode_room(extra, anode, cathode)
    if room < 0:
        return {"layout": layout, "drawable": False, "short": -room}
    figures = scr.drawn_figures(inserted_extra=extra, anode_ballast=anode, cathode_ballast=cathode)
    changes = {name: figures[key] for name, key in scr.DRAWN.items()}
    copy = common.write_variant(folder, changes, model, scr.scr_hold.INSERTED)
    sweeps = [scr.sweep(copy, Path(folder) / f"hold_{temp:g}C", scr.scr_hold.INSERTED, None, temp) for temp in scr.TEMPS_C]
    pulses = tlp.run(Path(folder) / "pulses", copy, scr.scr_hold.INSERTED, PULSES_A, temp=scr.scr_hold.TEMP_C)
    for pulse in pulses:
        if not pulse["settled"]:
            raise tech.EvracError(f"pulse: {pulse['amplitude']:g} A in {folder} reads {pulse['vlow']:.3f} to {pulse['vhigh']:.3f} V "
                                  f"at {pulse['i']:.4g} A, allowed: a clamp that takes the pulse and holds flat from 70 to 90 ns")
    elements = common.evaluated(copy, Path(folder) / "evaluated", scr.scr_hold.INSERTED, scr.ELEMENTS)
    return {"layout": layout, "drawable": True, "share": scr.default_share(params(read_model(copy))), "sweeps": sweeps,
            "pulses": {pulse["amplitude"]: pulse["v"] for pulse in pulses}, "series": elements["anode_series"] + elements["cathode_series"],
            "free": scr.latch_free(sweeps)}


def study(runs=RUNS, model=scr.MODEL):
    found = list(layouts())

    def one(layout):
        return point(Path(runs) / "extra_{:g}_anode_{:g}_cathode_{:g}".format(*layout), layout, model)

    with ThreadPoolExecutor(max_workers=max(1, workers())) as pool:
        points = list(pool.map(one, found))
    return {"points": points, "choice": choose(points)}


def clamps(one, ceiling=CEILING_V):
    return one["pulses"][PULSES_A[-1]] <= ceiling


def choose(points, ceiling=CEILING_V):
    """The drawable point that is latch-free and clamps the last pulse at or below ceiling at the least voltage, if any,
    and the drawable point that clamps it at the least voltage."""
    drawable = [one for one in points if one["drawable"]]
    if not drawable:
        raise tech.EvracError(f"map: none of {len(points)} layouts can be drawn, allowed: a map with the drawn cell")
    top = PULSES_A[-1]
    wanted = [one for one in drawable if one["free"] and clamps(one, ceiling)]
    return {"both": min(wanted, key=lambda one: one["pulses"][top]) if wanted else None,
            "best_clamp": min(drawable, key=lambda one: one["pulses"][top]),
            "free": [one for one in drawable if one["free"]]}


def dc_at(found, amps):
    """The on-branch voltage of a DC sweep at amps, read between its points on the way down."""
    branch = found["branch"] if found["latched"] else []
    above = [one for one in branch if one["i"] >= amps]
    below = [one for one in branch if one["i"] <= amps]
    if not above or not below:
        raise tech.EvracError(f"branch: no on-branch around {amps:g} A, allowed: a latch whose branch spans it")
    high, low = min(above, key=lambda one: one["i"]), max(below, key=lambda one: one["i"])
    if high["i"] == low["i"]:
        return low["v"]
    return low["v"] + (high["v"] - low["v"]) * (amps - low["i"]) / (high["i"] - low["i"])


def ballast_words(layout):
    _, anode, cathode = layout
    if anode:
        return f"anode {anode:g} um"
    if cathode:
        return f"cathode {cathode:g} um"
    return "none"


def least_words(found):
    return f"{found['hold_v']:.3f} V" if found["latched"] else "no latch"


def rows(map_figures):
    found = []
    for one in map_figures["points"]:
        extra, _, _ = one["layout"]
        if not one["drawable"]:
            found.append((f"{extra:g} um", ballast_words(one["layout"]), "-", "-", "-",
                          f"anode {one['short']:.2f} um short", "-", "-"))
            continue
        found.append((f"{extra:g} um, {one['share']:.3f}", ballast_words(one["layout"]), f"{one['series']:.3f}",
                      *(least_words(sweep) for sweep in one["sweeps"]), "latch-free" if one["free"] else "latches",
                      *(f"{one['pulses'][amps]:.2f} V" for amps in PULSES_A)))
    return found


def named(one):
    extra, _, _ = one["layout"]
    return f"the inserted N+ widened by {extra:g} um (share {one['share']:.3f}) with ballast {ballast_words(one['layout'])}"


def verdict_text(map_figures):
    """The map's verdict on the drawn point in one paragraph, for this document, doc/tlu.rst and the datasheet."""
    choice = map_figures["choice"]
    top = PULSES_A[-1]
    if choice["both"]:
        return (f"By its macromodel the layout of ev_scr_qn_dh with {named(choice['both'])} is latch-free, with its least "
                f"on-branch voltage above {scr.LATCH_FREE_V:g} V at {scr.TEMPS_C[0]:g} and {scr.TEMPS_C[1]:g} C, and clamps "
                f"{top:g} A at {choice['both']['pulses'][top]:.2f} V, at or below {CEILING_V:g} V.")
    best = choice["best_clamp"]
    kept = best is map_figures["points"][0]
    return (f"By its macromodel no drawable layout of ev_scr_qn_dh is both latch-free, with its least on-branch voltage "
            f"above {scr.LATCH_FREE_V:g} V at {scr.TEMPS_C[0]:g} and {scr.TEMPS_C[1]:g} C, and clamps {top:g} A at or below "
            f"{CEILING_V:g} V, the least drain breakdown of the kit's lv nmos (the kit's documents give no breakdown "
            f"voltage for the lv gate oxide). The cell {'stays as drawn, the layout' if kept else 'is not the layout'} that "
            f"clamps best, {best['pulses'][top]:.2f} V at {top:g} A, with a least on-branch voltage of "
            f"{least_words(best['sweeps'][0])} at {scr.TEMPS_C[0]:g} C and {least_words(best['sweeps'][1])} at "
            f"{scr.TEMPS_C[1]:g} C.")


def sections(map_figures):
    choice = map_figures["choice"]
    drawn = map_figures["points"][0]
    top = PULSES_A[-1]
    hot = scr.TEMPS_C[1]
    lines = heading("SCR map of share and series resistance")
    lines += rst.paragraph(f"""
        The map runs ev_scr_qn_dh_scr_qn over layouts of the cell, each given to the model through the
        figures that ev_scr_qn_dh.drawn() gives for it, so that the share, the anode, Rwell and the series
        path all follow the layout. The share rises where the inserted N+ is widened, which moves the NWell
        edge and the anode towards the VDD rail. The series resistance rises with SalBlock ballast on the
        anode, between its contacts and its edge towards the NWell edge, or on the cathode, between its
        contacts and the dummy gate, which moves everything above it towards the VDD rail as well. The
        ballast lengths are none, the kit's least SalBlock width of {BALLASTS[1][0]:g} um and twice it. Only
        the first row of the table is drawn; the others are figured from the same rules and not drawn, and a
        layout that leaves no room for a contact row on the anode is named with its shortfall. The least
        on-branch voltage comes from the scr_hold sweep to {scr.scr_hold.TOP_A:g} A and back at
        {scr.TEMPS_C[0]:g} and {hot:g} C, with the series path in the model, because it slides the least
        point down the snapback (design review, finding 17). A layout is latch-free by its model where that
        voltage lies above {scr.LATCH_FREE_V:g} V at both temperatures. The anode voltage at
        {' and '.join(f'{amps:g} A' for amps in PULSES_A)} is the mean from 70 to 90 ns of a 100 ns current
        pulse of the tlp bench at {scr.scr_hold.TEMP_C:g} C; {top:g} A is the peak of a 2 kV human-body event.
        The series column is Ranode plus Rcathode as ngspice evaluates them, from the same run as the rest
        of this document.""")
    lines += rst.table(("inserted N+ widened, share", "SalBlock ballast", "series (ohm)", f"least V, {scr.TEMPS_C[0]:g} C",
                        f"least V, {hot:g} C", f"at {scr.LATCH_FREE_V:g} V", *(f"V at {amps:g} A" for amps in PULSES_A)),
                       rows(map_figures))
    lines += rst.paragraph(f"""
        As a second simulation of the pulses' read, the DC sweep of the drawn layout at
        {scr.TEMPS_C[0]:g} C reads {dc_at(drawn['sweeps'][0], top):.3f} V on its on-branch at {top:g} A, against
        {drawn['pulses'][top]:.3f} V from the {top:g} A pulse.""")
    lines += [f".. image:: {PLOT}", "   :width: 90%", ""]
    lines += rst.paragraph(f"""
        The plot sets the least on-branch voltage of each drawable layout, the lower of both temperatures,
        against its anode voltage at {top:g} A, from the same run. A layout without a latch by
        {scr.scr_hold.TOP_A:g} A stands at the right edge. The dashed lines are {scr.LATCH_FREE_V:g} V and the
        ceiling of {CEILING_V:g} V.""")

    lines += heading("SCR drawn point")
    lines += rst.paragraph(f"""
        The kit's documents give no breakdown voltage for the lv gate oxide. The SG13G2 Process
        Specifications give its thickness and, as the one voltage limit of an lv device, the lv nmos's
        drain breakdown BVDSSN013, {CEILING_V:g} V least and {CEILING_TYPICAL_V:g} V typical (section 2.1). The
        study takes {CEILING_V:g} V as the ceiling for the anode at {top:g} A, because above it every lv drain
        on the rail is past its breakdown.""")
    free = choice["free"]
    free_words = (f"{len(free)} drawable layouts are latch-free by the model; the one that clamps {top:g} A lowest, "
                  f"{named(min(free, key=lambda one: one['pulses'][top]))}, reads "
                  f"{min(one['pulses'][top] for one in free):.2f} V there." if free else
                  "No drawable layout of the map is latch-free by the model.")
    if choice["both"]:
        chosen = choice["both"]
        lines += rst.paragraph(f"""
            {free_words} The drawn point is {named(chosen)}: it is latch-free by its model and clamps {top:g} A
            at {chosen['pulses'][top]:.2f} V, the lowest of the latch-free layouts at or below {CEILING_V:g} V.""")
    else:
        best = choice["best_clamp"]
        kept = best is drawn
        lines += rst.paragraph(f"""
            {free_words} No drawable point of the map is both latch-free by its model and clamps {top:g} A at or
            below {CEILING_V:g} V. The cell {'stays as drawn' if kept else 'should be redrawn'}, because
            {'it is' if kept else named(best) + ' is'} the layout that clamps best, {best['pulses'][top]:.2f} V at
            {top:g} A. As drawn, its least on-branch voltage is {least_words(drawn['sweeps'][0])} at
            {scr.TEMPS_C[0]:g} C and {least_words(drawn['sweeps'][1])} at {hot:g} C, so by its model the SCR latches
            on a rail that holds {scr.LATCH_FREE_V:g} V. Whether a supply behind a resistance holds that latch is
            the load line's question of section Holding point against the share, and doc/tlu.rst runs the drawn
            cell with this model in the transient-latchup bench.""")
    return lines


def plot(map_figures, target):
    drawable = [one for one in map_figures["points"] if one["drawable"]]
    shares = sorted({one["layout"][0] for one in drawable})
    markers = {"none": "o", "anode": "^", "cathode": "s"}
    figure = Figure(figsize=(6, 4))
    axis = figure.subplots()
    top = PULSES_A[-1]
    right = max([scr.LATCH_FREE_V + 0.2] + [least["hold_v"] + 0.1 for one in drawable
                                             if (least := scr.least_on_branch(one["sweeps"]))])
    for one in drawable:
        least = scr.least_on_branch(one["sweeps"])
        kind = ballast_words(one["layout"]).split()[0]
        colour = colormaps["viridis"](shares.index(one["layout"][0]) / max(1, len(shares) - 1))
        axis.scatter([least["hold_v"] if least else right], [one["pulses"][top]], color=colour, marker=markers[kind], s=24)
    for extra in shares:
        colour = colormaps["viridis"](shares.index(extra) / max(1, len(shares) - 1))
        axis.scatter([], [], color=colour, marker="o", s=24, label=f"inserted N+ +{extra:g} um")
    for kind, marker in markers.items():
        axis.scatter([], [], color="grey", marker=marker, s=24, label=f"ballast: {kind}")
    axis.axvline(scr.LATCH_FREE_V, color="k", linestyle="--", linewidth=0.8)
    axis.axhline(CEILING_V, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("least on-branch voltage, lower of 25 and 125 C (V)")
    axis.set_ylabel(f"anode voltage at {top:g} A (V)")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
