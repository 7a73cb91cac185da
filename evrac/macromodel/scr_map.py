from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from matplotlib import colormaps
from matplotlib.figure import Figure

from evrac import rst, spice, tech
from evrac.cells import ev_scr_qn_dh
from evrac.macromodel import common, scr, scr_parallel
from evrac.macromodel.common import heading, params, read_model, workers

RUNS = common.RUNS / "scr_map"
PLOT = "macromodel_scr_map.png"

# coarse map: the inserted N+ widened, and SalBlock ballast on the anode or the cathode, none, the kit's least
# SalBlock width and twice it
INSERTED_EXTRA = (0.0, 0.25, 0.5, 0.75, 1.0)
BALLASTS = ({}, {"anode_ballast": 0.42}, {"anode_ballast": 0.84}, {"cathode_ballast": 0.42}, {"cathode_ballast": 0.84})

# fine map: the inserted N+ widened, the cathode widened and the anode trimmed apart, in steps of 0.1 um,
# each without SalBlock and with the least strip on the cathode or the anode
FINE_STEP = 0.1
FINE_STEPS = 13
FINE_SALBLOCK = ({}, {"cathode_ballast": 0.42}, {"anode_ballast": 0.42})

# the layout of the first release, before the redraw
FIRST_RELEASE = {name: 0.0 for name in ev_scr_qn_dh.LAYOUT}

# 100 ns pulses of the tlp bench; 1.3 A is the peak of a 2 kV human-body event
PULSES_A = (0.5, 1.3)

# anode voltages at the top pulse within this of the lowest count as equal, and of those the layout with the
# widest margin above the latch-free voltage is drawn
TIE_V = 0.01

# two drawn cells side by side, the second with its share 1 % lower
SIDE_BY_SIDE = 0.99

# the kit gives no breakdown of the lv gate oxide; its one voltage limit of an lv device is the lv nmos's
# drain breakdown, BVDSSN013, 2.0 V least and 2.7 V typical (SG13G2 Process Specifications, section 2.1)
CEILING_V = 2.0
CEILING_TYPICAL_V = 2.7

tlp = spice.bench_module("tlp")


def key(layout):
    return tuple(layout[name] for name in ev_scr_qn_dh.LAYOUT)


def coarse():
    return [ev_scr_qn_dh.layout_of(dict(FIRST_RELEASE, inserted_extra=extra, **ballast))
            for extra in INSERTED_EXTRA for ballast in BALLASTS]


def fine():
    """The drawable layouts of the fine map."""
    steps = [round(index * FINE_STEP, 3) for index in range(FINE_STEPS + 1)]
    found = []
    for salblock in FINE_SALBLOCK:
        for extra in steps:
            for cathode in steps:
                for trim in steps:
                    layout = dict(FIRST_RELEASE, inserted_extra=extra, cathode_extra=cathode, anode_trim=trim, **salblock)
                    if ev_scr_qn_dh.anode_room(**layout) >= 0:
                        found.append(ev_scr_qn_dh.layout_of(layout))
    return found


def layouts():
    """The drawn layout first, then the first release's, the coarse map and the fine map, each layout once."""
    found = {}
    for layout in [dict(ev_scr_qn_dh.LAYOUT), FIRST_RELEASE] + coarse() + fine():
        found.setdefault(key(layout), layout)
    return list(found.values())


def folder_name(layout):
    return "_".join(f"{name}_{value:g}" for name, value in layout.items() if value) or "first_release"


def point(folder, layout, model=scr.MODEL):
    """One layout of the map: its model copy, its sweeps at every temperature and its pulses, or its shortfall."""
    room = ev_scr_qn_dh.anode_room(**layout)
    if room < 0:
        return {"layout": layout, "drawable": False, "short": -room}
    copy = scr.model_for(ev_scr_qn_dh.drawn(**layout), folder, model)
    sweeps = [scr.sweep(copy, Path(folder) / f"hold_{temp:g}C", scr.scr_hold.INSERTED, None, temp) for temp in scr.TEMPS_C]
    pulses = tlp.run(Path(folder) / "pulses", copy, scr.scr_hold.INSERTED, PULSES_A, temp=scr.scr_hold.TEMP_C)
    elements = common.evaluated(copy, Path(folder) / "evaluated", scr.scr_hold.INSERTED, scr.ELEMENTS)
    return {"layout": layout, "drawable": True, "share": scr.default_share(params(read_model(copy))), "sweeps": sweeps,
            "pulses": {pulse["amplitude"]: pulse["v"] if pulse["settled"] else None for pulse in pulses}, "series": elements["anode_series"] + elements["cathode_series"],
            "free": scr.latch_free(sweeps)}


def study(runs=RUNS, model=scr.MODEL):
    found = layouts()

    def one(layout):
        return point(Path(runs) / folder_name(layout), layout, model)

    with ThreadPoolExecutor(max_workers=max(1, workers())) as pool:
        points = list(pool.map(one, found))
    return {"points": points, "choice": choose(points), "side_by_side": side_by_side(Path(runs) / "side_by_side", model)}


def side_by_side(folder, model=scr.MODEL):
    """The drawn cell beside one whose share is 1 % lower, in both orders, under each pulse."""
    share = scr.default_share(params(read_model(model)))
    pairs = ((share, share * SIDE_BY_SIDE), (share * SIDE_BY_SIDE, share))
    return [scr_parallel.run(Path(folder) / f"{amps:g}A_{index}", pair, amps, model)
            for amps in PULSES_A for index, pair in enumerate(pairs)]


def margin(one):
    least = scr.least_on_branch(one["sweeps"])
    return float("inf") if least is None else least["hold_v"]


def choose(points, tie=TIE_V):
    """The drawable latch-free layout that clamps the top pulse lowest, taking those within tie of it as equal and
    the widest margin of those, and the drawable layout that clamps it lowest of all. A layout whose top pulse did
    not settle has no voltage there and is not chosen."""
    top = PULSES_A[-1]
    drawable = [one for one in points if one["drawable"] and one["pulses"][top] is not None]
    if not drawable:
        raise tech.EvracError(f"map: none of {len(points)} layouts can be drawn with a settled pulse at {top:g} A, "
                              "allowed: a map with the drawn cell")
    free = [one for one in drawable if one["free"]]
    chosen = None
    if free:
        lowest = min(one["pulses"][top] for one in free)
        chosen = max((one for one in free if one["pulses"][top] <= lowest + tie), key=margin)
    return {"chosen": chosen, "best_clamp": min(drawable, key=lambda one: one["pulses"][top]), "free": free}


def find(map_figures, layout):
    wanted = key(layout)
    return next((one for one in map_figures["points"] if key(one["layout"]) == wanted), None)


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
    if layout["anode_ballast"]:
        return f"anode {layout['anode_ballast']:g} um"
    if layout["cathode_ballast"]:
        return f"cathode {layout['cathode_ballast']:g} um"
    return "none"


def least_words(found):
    return f"{found['hold_v']:.3f} V" if found["latched"] else "no latch"


def trigger_words(found):
    return f"{found['trigger_v']:.2f} V at {found['trigger_a'] * 1e3:.0f} mA" if found["latched"] else "no latch"


def named(one):
    layout = one["layout"]
    parts = [f"the inserted N+ widened by {layout['inserted_extra']:g} um (share {one['share']:.3f})"]
    if layout["cathode_extra"]:
        parts.append(f"the cathode widened by {layout['cathode_extra']:g} um")
    if layout["anode_trim"]:
        parts.append(f"the anode trimmed by {layout['anode_trim']:g} um")
    ballast = ballast_words(layout)
    parts.append("no SalBlock" if ballast == "none" else f"SalBlock ballast on the {ballast}")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def figure_cells(one):
    return (f"{one['series']:.3f}", *(least_words(sweep) for sweep in one["sweeps"]), "latch-free" if one["free"] else "latches",
            *(pulse_words(one, amps) for amps in PULSES_A))


def pulse_words(one, amps):
    return "unsettled" if one["pulses"][amps] is None else f"{one['pulses'][amps]:.2f} V"


def unsettled(points):
    return [one for one in points if one["drawable"] and None in one["pulses"].values()]


def unsettled_words(points):
    found = unsettled(points)
    if not found:
        return "Every pulse settled."
    return (f"In {len(found)} of them a pulse does not settle, its voltage moving by more than the tlp bench allows from "
            "70 to 90 ns, so it has no figure and the layout is not chosen.")


def coarse_rows(map_figures):
    found = []
    for layout in coarse():
        one = find(map_figures, layout)
        extra = layout["inserted_extra"]
        if not one["drawable"]:
            found.append((f"{extra:g} um", ballast_words(layout), "-", "-", "-", "-", f"anode {one['short']:.2f} um short", "-", "-"))
            continue
        found.append((f"{extra:g} um, {one['share']:.3f}", ballast_words(layout), *figure_cells(one)))
    return found


def edge_rows(map_figures):
    """For each widening of the inserted N+, the latch-free layout of the fine map that clamps the top pulse lowest."""
    top = PULSES_A[-1]
    wanted = {key(layout) for layout in fine()}
    found = []
    steps = sorted({one["layout"]["inserted_extra"] for one in map_figures["points"] if key(one["layout"]) in wanted})
    for extra in steps:
        free = [one for one in map_figures["points"] if key(one["layout"]) in wanted and one["free"]
                and one["layout"]["inserted_extra"] == extra]
        if not free:
            found.append((f"{extra:g} um", "-", "-", "-", "none latch-free", "-", "-", "-", "-", "-", "-"))
            continue
        settled = [one for one in free if one["pulses"][top] is not None] or free
        best = min(settled, key=lambda one: one["pulses"][top] if one["pulses"][top] is not None else float("inf"))
        layout = best["layout"]
        found.append((f"{extra:g} um, {best['share']:.3f}", f"{layout['cathode_extra']:g} um", f"{layout['anode_trim']:g} um",
                      ballast_words(layout), *figure_cells(best)))
    return found


def verdict_text(map_figures):
    """The map's verdict on the drawn layout in one paragraph, for this document, doc/tlu.rst and the datasheet."""
    chosen, drawn = map_figures["choice"]["chosen"], map_figures["points"][0]
    top = PULSES_A[-1]
    temps = ", ".join(f"{temp:g}" for temp in scr.TEMPS_C[:-1]) + f" and {scr.TEMPS_C[-1]:g} C"
    if chosen is None:
        return (f"By its macromodel no drawable layout of ev_scr_qn_dh is latch-free, with its least on-branch voltage at "
                f"least {scr.LATCH_FREE_V:g} V at {temps}, so the cell as drawn, {named(drawn)}, "
                f"{'is latch-free' if drawn['free'] else 'latches'}.")
    words = (f"By its macromodel ev_scr_qn_dh, drawn with {named(drawn)}, "
             f"{'is latch-free' if drawn['free'] else 'latches'}, with a least on-branch voltage of "
             f"{', '.join(least_words(sweep) for sweep in drawn['sweeps'])} at {temps}, and reads "
             f"{pulse_words(drawn, top)} at {top:g} A.")
    if chosen is not drawn:
        words += f" The map chooses another layout, {named(chosen)}, so the drawing and the map differ."
    return words


def drawn_table(map_figures):
    """Header and rows of the drawn layout beside the first release's, for this document and the datasheet."""
    temps = [f"{temp:g} C" for temp in scr.TEMPS_C]
    first, drawn = find(map_figures, FIRST_RELEASE), map_figures["points"][0]
    rows = [(words, f"{one['share']:.3f}", f"{one['series']:.3f}", *(least_words(sweep) for sweep in one["sweeps"]),
             trigger_words(one["sweeps"][0]), *(pulse_words(one, amps) for amps in PULSES_A))
            for words, one in (("first release", first), ("drawn", drawn))]
    header = ("layout", "share", "series (ohm)", *(f"least V, {temp}" for temp in temps), f"trigger, {temps[0]}",
              *(f"V at {amps:g} A" for amps in PULSES_A))
    return header, rows


def side_by_side_words(map_figures):
    """The side-by-side verdict in one paragraph, for this document and the datasheet."""
    runs = [found for found in map_figures["side_by_side"] if found["amps"] == PULSES_A[-1]]
    carried = {scr_parallel.carrier(found) for found in runs}
    if len(carried) == 1 and None not in carried:
        words = (f"Under {PULSES_A[-1]:g} A, two drawn cells whose shares differ by {1 - SIDE_BY_SIDE:.0%} give the whole "
                 f"current to the one of share {carried.pop():.4f} in either order, and the other carries at most "
                 f"{max(min(one['i'] for one in found['instances']) for found in runs):.2g} A.")
    else:
        words = f"Under {PULSES_A[-1]:g} A, two drawn cells whose shares differ by {1 - SIDE_BY_SIDE:.0%} share the current."
    return (f"An SCR's current is not shared by cells side by side: the first to fire carries it all (design review, "
            f"finding 22). {words} So this cell alone clamps nothing within {CEILING_V:g} V at any count, because the "
            f"anode must first reach the trigger of the cell that fires.")


def sections(map_figures):
    choice = map_figures["choice"]
    drawn = map_figures["points"][0]
    first = find(map_figures, FIRST_RELEASE)
    top = PULSES_A[-1]
    temps = [f"{temp:g} C" for temp in scr.TEMPS_C]
    temp_words = ", ".join(f"{temp:g}" for temp in scr.TEMPS_C[:-1]) + f" and {scr.TEMPS_C[-1]:g} C"
    columns = ("series (ohm)", *(f"least V, {temp}" for temp in temps), f"at {scr.LATCH_FREE_V:g} V",
               *(f"V at {amps:g} A" for amps in PULSES_A))
    lines = heading("SCR map of share and series resistance")
    lines += rst.paragraph(f"""
        The map runs ev_scr_qn_dh_scr_qn over layouts of the cell, each given to the model through the
        figures that ev_scr_qn_dh.drawn() gives for it, so that the share, the anode, Rwell and the series
        path all follow the layout. The share rises where the inserted N+ is widened, which moves the NWell
        edge and the anode towards the VDD rail. The series resistance rises with SalBlock ballast on the
        anode, between its contacts and its edge towards the NWell edge, or on the cathode, between its
        contacts and the dummy gate, which moves everything above it towards the VDD rail as well. The
        layouts other than the drawn one are figured from the same rules and not drawn, and a layout that
        leaves no room for a contact row on the anode is named with its shortfall. The least on-branch
        voltage comes from the scr_hold sweep to {scr.scr_hold.TOP_A:g} A and back at {temp_words},
        with the series path in the model, because it slides the least point down the snapback (design
        review, finding 17). A layout is latch-free by its model where that voltage is at least
        {scr.LATCH_FREE_V:g} V at every temperature. The anode voltage at
        {' and '.join(f'{amps:g} A' for amps in PULSES_A)} is the mean from 70 to 90 ns of a 100 ns current
        pulse of the tlp bench at {scr.scr_hold.TEMP_C:g} C; {top:g} A is the peak of a 2 kV human-body event.
        The series column is Ranode plus Rcathode as ngspice evaluates them. The coarse map below widens the
        inserted N+ and adds SalBlock of none, the kit's least width of
        {BALLASTS[1]['anode_ballast']:g} um and twice it; its first row is the layout of the first
        release.""")
    lines += rst.table(("inserted N+ widened, share", "SalBlock ballast", *columns), coarse_rows(map_figures))
    lines += rst.paragraph(f"""
        As a second simulation of the pulses' read, the DC sweep of the first release's layout at
        {scr.TEMPS_C[0]:g} C reads {dc_at(first['sweeps'][0], top):.3f} V on its on-branch at {top:g} A, against
        {first['pulses'][top]:.3f} V from the {top:g} A pulse.""")

    lines += heading("SCR latch-free edge")
    fine_keys = {key(layout) for layout in fine()}
    fine_points = [one for one in map_figures["points"] if key(one["layout"]) in fine_keys]
    free = [one for one in fine_points if one["free"]]
    bare = [one for one in free if ballast_words(one["layout"]) == "none"]
    lines += rst.paragraph(f"""
        The fine map varies the geometry apart from the SalBlock, because the margin comes from the
        geometry that a ballast strip pushes more than from the strip itself (design review, finding 21):
        the inserted N+ widened, the cathode widened between its contacts and the dummy gate with its Activ
        salicided, and the anode trimmed at its edge towards the NWell edge, each from 0 to
        {FINE_STEP * FINE_STEPS:g} um in steps of {FINE_STEP:g} um, without SalBlock and with the least strip of
        {FINE_SALBLOCK[1]['cathode_ballast']:g} um on the cathode or the anode. Of its {len(fine_points)} drawable
        layouts {len(free)} are latch-free, {len(bare)} of them without SalBlock. {unsettled_words(fine_points)} The table gives, for each
        widening of the inserted N+, the latch-free layout that clamps {top:g} A lowest.""")
    lines += rst.table(("inserted N+ widened, share", "cathode widened", "anode trimmed", "SalBlock ballast", *columns),
                       edge_rows(map_figures))
    lines += [f".. image:: {PLOT}", "   :width: 90%", ""]
    lines += rst.paragraph(f"""
        The plot sets the least on-branch voltage of each drawable layout of both maps, the lowest over the
        temperatures, against its anode voltage at {top:g} A, from the same run. A layout without a latch by
        {scr.scr_hold.TOP_A:g} A stands at the right edge. The dashed lines are {scr.LATCH_FREE_V:g} V and the
        ceiling of {CEILING_V:g} V.""")

    lines += heading("SCR drawn point")
    lines += rst.paragraph(f"""
        The drawn point is the latch-free layout that clamps {top:g} A lowest. Anode voltages within
        {TIE_V * 1e3:g} mV of the lowest are taken as equal, because they differ by less than any assumption
        of the model moves them, and of those the layout with the widest margin above
        {scr.LATCH_FREE_V:g} V is drawn.""")
    if choice["chosen"] is None:
        lines += rst.paragraph("No drawable layout of the map is latch-free by the model.")
    else:
        chosen = choice["chosen"]
        lowest = min(one["pulses"][top] for one in choice["free"])
        lines += rst.paragraph(f"""
            {len(choice['free'])} drawable layouts are latch-free. The lowest of them reads {lowest:.3f} V at
            {top:g} A, and the drawn point is {named(chosen)}, at {chosen['pulses'][top]:.3f} V with a least
            on-branch voltage of {', '.join(least_words(sweep) for sweep in chosen['sweeps'])} at
            {temp_words}. {'The cell is drawn there.' if chosen is drawn else 'The cell is drawn elsewhere, at ' + named(drawn) + '.'}""")
    lines += rst.paragraph(f"""
        The table sets the drawn layout beside the first release's. The trigger is the peak of the DC
        sweep at {scr.TEMPS_C[0]:g} C before it snaps back.""")
    lines += rst.table(*drawn_table(map_figures))
    lines += rst.paragraph(f"""
        The kit's documents give no breakdown voltage for the lv gate oxide. The SG13G2 Process
        Specifications give its thickness and, as the one voltage limit of an lv device, the lv nmos's
        drain breakdown BVDSSN013, {CEILING_V:g} V least and {CEILING_TYPICAL_V:g} V typical (section 2.1).
        Above {CEILING_V:g} V every lv drain on the rail is past its breakdown. The redrawn SCR reads
        {pulse_words(drawn, top)} at {top:g} A once it has fired, but it fires only at
        {trigger_words(drawn['sweeps'][0])}, far above that ceiling, and it does not fire at all under the
        {PULSES_A[0]:g} A pulse, where it reads {pulse_words(drawn, PULSES_A[0])}.""")
    return lines + side_by_side_section(map_figures)


def side_by_side_rows(runs):
    rows = []
    for found in runs:
        first, second = found["instances"]
        carried = scr_parallel.carrier(found)
        rows.append((f"{found['amps']:g} A", f"{first['share']:.4f}, {second['share']:.4f}", f"{first['i']:.3g} A",
                     f"{second['i']:.3g} A", f"{found['v']:.2f} V", f"{found['peak_v']:.2f} V",
                     "neither alone" if carried is None else f"share {carried:.4f}"))
    return rows


def side_by_side_section(map_figures):
    runs = map_figures["side_by_side"]
    lines = heading("SCR cells side by side")
    lines += rst.paragraph(f"""
        An SCR's current is not shared by cells side by side: the first to fire carries it all (design
        review, finding 22). Two models of the drawn cell stand in parallel, the second with its share
        {1 - SIDE_BY_SIDE:.0%} lower, and one current pulse of the tlp bench drives both, in both orders of the
        two. The currents and the voltage are the means from 70 to 90 ns, the peak is the highest anode
        voltage of the pulse, and a cell carries the pulse alone where it takes at least
        {scr_parallel.CARRIER_FRACTION:.0%} of it.""")
    lines += rst.table(("pulse", "shares, first and second", "first carries", "second carries", "V", "peak V", "carried by"),
                       side_by_side_rows(runs))
    idle = [found for found in runs if scr_parallel.carrier(found) is None and found["v"] > CEILING_V]
    if idle:
        lines += rst.paragraph(f"""
            Under the {idle[0]['amps']:g} A pulse neither cell fires, and both hold it on the avalanche of their
            inserted junctions at {idle[0]['v']:.2f} V.""")
    lines += rst.paragraph(f"""
        The cell that fires takes the whole current, so a second cell adds nothing until the first has
        failed, and the anode must first reach the trigger of the cell that fires. This cell alone
        therefore clamps nothing within {CEILING_V:g} V at any count. A trigger of its own, as in an
        RC-triggered SCR, is what would make it a clamp.""")
    return lines


def plot(map_figures, target):
    drawable = [one for one in map_figures["points"] if one["drawable"]]
    markers = {"none": "o", "anode": "^", "cathode": "s"}
    figure = Figure(figsize=(6, 4))
    axis = figure.subplots()
    top = PULSES_A[-1]
    right = max([scr.LATCH_FREE_V + 0.2] + [least["hold_v"] + 0.1 for one in drawable
                                             if (least := scr.least_on_branch(one["sweeps"]))])
    widest = max(one["layout"]["inserted_extra"] for one in drawable) or 1.0
    for one in drawable:
        if one["pulses"][top] is None:
            continue
        least = scr.least_on_branch(one["sweeps"])
        kind = ballast_words(one["layout"]).split()[0]
        colour = colormaps["viridis"](one["layout"]["inserted_extra"] / widest)
        axis.scatter([least["hold_v"] if least else right], [one["pulses"][top]], color=colour, marker=markers[kind], s=10)
    chosen = map_figures["choice"]["chosen"]
    if chosen:
        axis.scatter([margin(chosen)], [chosen["pulses"][top]], facecolors="none", edgecolors="red", s=80, label="drawn point")
    for extra in (0.0, widest):
        axis.scatter([], [], color=colormaps["viridis"](extra / widest), marker="o", s=10, label=f"inserted N+ +{extra:g} um")
    for kind, marker in markers.items():
        axis.scatter([], [], color="grey", marker=marker, s=10, label=f"SalBlock: {kind}")
    axis.axvline(scr.LATCH_FREE_V, color="k", linestyle="--", linewidth=0.8)
    axis.axhline(CEILING_V, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel(f"least on-branch voltage, lowest of {', '.join(f'{temp:g}' for temp in scr.TEMPS_C)} C (V)")
    axis.set_ylabel(f"anode voltage at {top:g} A (V)")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
