from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from matplotlib.figure import Figure

from evrac import pcells, rst, spice, tech
from evrac.cells import ev_clamp_ggn_dh, ev_clamp_rc_dh
from evrac.macromodel import common
from evrac.macromodel.common import COMMAND, FACTORS, ROOT, RUNS, milliamps, params, read_model, workers

MODEL = ROOT / "models" / "ev_clamp_ggn_dh_npn.lib"
SUBCKT = "ev_clamp_ggn_dh_npn"
FINGER = "ev_clamp_ggn_dh_npn_finger"
PLOT = "macromodel_tlp.png"

# It2 of a 200 um silicide-blocked GGNMOS, 2.7 A, in a 0.25 um 40 V process (the book, section 8.2.1.1)
FAILURE_A_PER_UM = 2.7 / 200

# the spec lists no salicided nSD-Activ, so RSNRSIL of salicided n+ GatPoly stands for it, since the film sets both
SILICIDED_SHEET = 7.0

FIRST = {"first": "i(v.xdut.xfirst.vdrain)"}

# model parameter and the key of drawn_figures() that it must equal
DRAWN = {"ggn_nf": "nf", "ggn_finger_width": "w", "ggn_drain_gate_space": "drain_gate_space",
         "ggn_salblock_length": "salblock_length", "ggn_activ_to_ptap1": "activ_to_ptap1", "ggn_finger_pitch": "pitch"}
ASSUMED = ("ggn_body_sheet", "ggn_bv", "ggn_exponent", "ggn_beta", "ggn_reverse_beta", "ggn_is", "ggn_seed",
           "ggn_spread", "ggn_tf")

# the report says the spread moves the case little when halving and doubling it stay within this ratio
SPREAD_LITTLE = 1.15

# least SalBlock length: bisection steps between the kit's least SalBlock width and the longest tried
LONGEST_SALBLOCK = 20.0
BISECTIONS = 8

tlp = spice.bench_module("tlp")


def value(table, name):
    return common.value(table, name, "model", SUBCKT)


def write_variant(folder, changes, model=MODEL):
    return common.write_variant(folder, changes, model, SUBCKT)


def drawn_figures():
    """The clamp's drawn figures that the model holds, from ballast() and the gate pitch of its mos."""
    figures = dict(ev_clamp_ggn_dh.ballast())
    device = ev_clamp_rc_dh.clamp_device(figures["w"], 3, **ev_clamp_ggn_dh.ballast_options())
    gates = pcells.geometry("mos", **device)["gates"]
    figures["pitch"] = tech.snap((gates[2][0] - gates[0][0]) / 2)
    return figures


def salblock_space():
    """drain_gate_space less the SalBlock strip: the silicided gaps to the gate and to the contact."""
    return tech.snap(tech.rule("Sal_d") + tech.rule("Sal_e"))


def silicided_changes():
    """The drain without SalBlock: the least gate-to-contact space, all of it silicided."""
    least = tech.rule("Cnt_f")
    return {"ggn_drain_sheet": SILICIDED_SHEET, "ggn_salblock_length": least, "ggn_drain_gate_space": least}


def salblock_changes(length):
    return {"ggn_salblock_length": length, "ggn_drain_gate_space": tech.snap(length + salblock_space())}


def failure_current(table):
    return FAILURE_A_PER_UM * value(table, "ggn_finger_width")


def second_trigger(points, failure):
    """The first finger's current when the other fingers trigger, the second snapback of the sweep.

    Without a second snapback the rest never triggered, and the figures are those of the last pulse."""
    steady = [point for point in points if point["settled"]]
    for point in steady:
        if not -1e-6 <= point["first"] <= point["i"] * (1 + tlp.SETTLE_FRACTION) + 1e-6:
            raise tech.EvracError(f"first finger: {point['first'] * 1e3:.4g} mA at {point['i'] * 1e3:.4g} mA into the clamp, "
                                  "allowed: 0 to the clamp's current")
    peaks = tlp.snapbacks(steady)
    triggered = len(peaks) >= 2
    point = steady[peaks[1]] if triggered else steady[-1]
    return {"triggered": triggered, "total_a": point["i"], "v": point["v"], "first_a": point["first"],
            "failure_a": failure, "made": triggered and point["first"] < failure}


def sweep(model, folder, values=None):
    return tlp.run(folder, model, SUBCKT, values if values is not None else tlp.amplitudes(), FIRST)


def study_point(model, folder, failure, values=None):
    """Figures of one model: the sweep's own and the first finger at the second trigger."""
    points = sweep(model, folder, values)
    result = {"points": points, "case": second_trigger(points, failure)}
    try:
        result["figures"] = tlp.figures(points)
    except tech.EvracError as error:
        result["figures"], result["refused"] = None, str(error)
    return result


def bisection_values():
    return tlp.amplitudes(top=0.2, low=1e-4, per_decade=10)


def least_salblock(runs, failure, low, high=LONGEST_SALBLOCK, steps=BISECTIONS):
    """The least SalBlock length whose ballast lets the rest trigger below the failure current."""
    def made(length):
        folder = Path(runs) / f"salblock_{length:.4f}"
        model = write_variant(folder, salblock_changes(length))
        return second_trigger(sweep(model, folder, bisection_values()), failure)["made"]

    if made(low):
        return {"length": low, "bracket": (low, low), "found": True}
    if not made(high):
        return {"length": None, "bracket": (high, None), "found": False}
    for _ in range(steps):
        middle = tech.snap((low + high) / 2)
        if middle in (low, high):
            break
        low, high = (low, middle) if made(middle) else (middle, high)
    return {"length": high, "bracket": (low, high), "found": True}


def study(runs=RUNS, model=MODEL):
    table = params(read_model(model))
    failure = failure_current(table)
    jobs = {("drawn", 1.0): None, ("silicided", 1.0): silicided_changes()}
    for name in ASSUMED:
        for factor in FACTORS:
            jobs[(name, factor)] = {name: value(table, name) * factor}

    def one(key):
        folder = Path(runs) / (key[0] if key[1] == 1.0 else f"{key[0]}_x{key[1]:g}")
        copy = model if jobs[key] is None else write_variant(folder, jobs[key], model)
        return study_point(copy, folder, failure)

    with ThreadPoolExecutor(max_workers=max(1, workers())) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    drawn = results[("drawn", 1.0)]
    if drawn["figures"] is None:
        raise tech.EvracError(f"drawn model: {drawn['refused']}, allowed: a sweep that gives every figure")
    least = least_salblock(Path(runs) / "bisection", failure, tech.rule("Sal_a"))
    return {"params": table, "failure_a": failure, "results": results, "least": least}


# element values that evaluated() reads, by name, as ngspice paths below Xdut
ELEMENTS = {"ballast_first": "r.xdut.xfirst.rballast[resistance]", "ballast_rest": "r.xdut.xrest.rballast[resistance]",
            "body_first": "r.xdut.xfirst.rbody[resistance]", "body_rest": "r.xdut.xrest.rbody[resistance]"}


def evaluated(folder=RUNS / "evaluated", model=MODEL):
    """Ballast and body resistance of the first and the lumped fingers as ngspice evaluates them, in ohm."""
    return common.evaluated(model, folder, SUBCKT, ELEMENTS)


# each plain parameter of the model with its unit, the scale to that unit, and its source
SOURCES = (
    ("ggn_nf", "", 1, "drawn, fingers of the clamp, ev_clamp_ggn_dh.ballast()"),
    ("ggn_finger_width", "um", 1, "drawn, w of one finger, ballast()"),
    ("ggn_drain_gate_space", "um", 1, "drawn, gate to drain contact, ballast()"),
    ("ggn_salblock_length", "um", 1, "drawn, SalBlock strip along the current, ballast()"),
    ("ggn_activ_to_ptap1", "um", 1, "drawn, finger's Activ edge to the ptap1 under VSS, ballast()"),
    ("ggn_finger_pitch", "um", 1, "drawn, gate pitch of the mos primitive"),
    ("ggn_drain_sheet", "ohm/sq", 1, "kit, RSNSD0 typical (55 to 79), SG13G2 Process Specifications, section 2.13"),
    ("ggn_junction_cap", "fF/um2", 1e15, "kit, CJUNCTIONN, SG13G2 Process Specifications, section 2.1"),
    ("ggn_body_sheet", "ohm/sq", 1, "assumed, PWell average for voltage drops, SG13G2 Layout Rules, section 6.5, note 4"),
    ("ggn_bv", "V", 1, "assumed, avalanche voltage of the gated drain junction"),
    ("ggn_exponent", "", 1, "assumed, exponent n of the multiplication"),
    ("ggn_beta", "", 1, "assumed, current gain of the lateral NPN"),
    ("ggn_reverse_beta", "", 1, "assumed, reverse current gain of the lateral NPN"),
    ("ggn_is", "A", 1, "assumed, saturation current of one finger's NPN"),
    ("ggn_seed", "A", 1, "assumed, seed current of one finger"),
    ("ggn_spread", "V", 1, "assumed, the first finger's BV below the others"),
    ("ggn_tf", "ps", 1e12, "assumed, forward transit time of the NPN"),
)


def parameter_rows(table, drawn):
    rows = [(name, f"{value(table, name) * scale:g} {unit}".strip(), source) for name, unit, scale, source in SOURCES]
    width, space = value(table, "ggn_finger_width"), value(table, "ggn_drain_gate_space")
    ballast = value(table, "ggn_drain_sheet") * value(table, "ggn_salblock_length") / width
    body = value(table, "ggn_body_sheet") * (value(table, "ggn_activ_to_ptap1") + width / 2) / value(table, "ggn_finger_pitch")
    capacitance = value(table, "ggn_junction_cap") * width * space
    rows += [
        ("ggn_ballast", f"{ballast:.4g} ohm", "ggn_drain_sheet x ggn_salblock_length / ggn_finger_width"),
        ("ggn_body", f"{body:.4g} ohm", "ggn_body_sheet x (ggn_activ_to_ptap1 + ggn_finger_width / 2) / ggn_finger_pitch"),
        ("ggn_cjc", f"{capacitance * 1e15:.3g} fF", "ggn_junction_cap x ggn_finger_width x ggn_drain_gate_space"),
        ("failure current", f"{FAILURE_A_PER_UM * 1e3:g} mA/um, {milliamps(FAILURE_A_PER_UM * drawn['w'])} a finger",
         "It2 of the book, section 8.2.1.1, another process"),
        ("silicided drain", f"{SILICIDED_SHEET:g} ohm/sq over {tech.rule('Cnt_f'):g} um",
         "RSNRSIL, section 2.7, over the least gate-to-contact space Cnt_f"),
    ]
    return rows


def tlp_rows(figures):
    return [
        ("trigger voltage, highest before the first snapback", f"{figures['trigger_v']:.3f} V at {milliamps(figures['trigger_a'])}"),
        ("holding voltage, least on the on-branch", f"{figures['hold_v']:.3f} V at {milliamps(figures['hold_a'])}"),
        ("on-resistance, least-squares slope",
         f"{figures['on_ohm']:.3f} ohm from {figures['fit_a'][0]:.3g} to {figures['fit_a'][1]:.3g} A ({figures['fit_points']} pulses)"),
        ("pulses, of which unsettled", f"{figures['pulses']}, {len(figures['unsettled'])}"),
    ]


def trigger_text(points, figures, case):
    """What the drawn sweep shows at the first and the second trigger and at its end, from its points."""
    trigger = next(point for point in points if point["settled"] and point["i"] == figures["trigger_a"])
    last = [point for point in points if point["settled"]][-1]
    text = (f"The first finger triggers at {figures['trigger_v']:.2f} V, when it carries {milliamps(trigger['first'])} "
            f"and the lumped fingers {milliamps(trigger['i'] - trigger['first'])} of avalanche current. ")
    if case["triggered"]:
        text += (f"The other fingers trigger at the second snapback, {case_text(case)}, with the first finger at "
                 f"{milliamps(case['first_a'])}. ")
    return text + (f"At the sweep's end, {last['i']:.3g} A, the first finger carries {milliamps(last['first'])} "
                   f"and the others {milliamps(last['i'] - last['first'])}.")


def spread_text(results):
    cases = [results[("ggn_spread", factor)]["case"] for factor in FACTORS]
    if not all(case["triggered"] for case in cases):
        return "With ggn_spread halved or doubled, the other fingers do not trigger within the sweep."
    currents = [case["first_a"] for case in cases]
    text = (f"With ggn_spread halved and doubled, the first finger carries {milliamps(currents[0])} and "
            f"{milliamps(currents[1])} when the others trigger.")
    if max(currents) < SPREAD_LITTLE * min(currents):
        text += (" The spread moves it little, because the first finger must lift VDD from its own holding voltage"
                 " to the others' trigger voltage through its ballast, and that gap is mostly its own snapback.")
    return text


def case_text(case):
    if not case["triggered"]:
        return f"not by {case['total_a']:.3g} A, the sweep's end"
    return f"at {case['total_a'] * 1e3:.1f} mA and {case['v']:.3f} V"


def ballast_rows(study_figures):
    results = study_figures["results"]
    table = study_figures["params"]
    rows = []
    for key, words, sheet, length in (("drawn", "drawn, SalBlock", value(table, "ggn_drain_sheet"), value(table, "ggn_salblock_length")),
                                      ("silicided", "silicided, no SalBlock", SILICIDED_SHEET, tech.rule("Cnt_f"))):
        case = results[(key, 1.0)]["case"]
        rows.append((words, f"{sheet * length / value(table, 'ggn_finger_width'):.3g} ohm", case_text(case),
                     milliamps(case["first_a"]), f"{case['first_a'] / case['failure_a']:.2f}", "yes" if case["made"] else "no"))
    return rows


def sensitivity_rows(study_figures):
    results = study_figures["results"]
    rows = []
    for (name, factor), result in results.items():
        if name == "silicided":
            continue
        label = "none, the model as drawn" if name == "drawn" else f"{name} x {factor:g}"
        figures = result["figures"]
        case = result["case"]
        first = milliamps(case["first_a"]) if case["triggered"] else f"> {milliamps(case['first_a'])}"
        if figures is None:
            rows.append((label, result["refused"], "", "", first))
            continue
        rows.append((label, f"{figures['trigger_v']:.3f}", f"{figures['hold_v']:.3f} at {milliamps(figures['hold_a'])}",
                     f"{figures['on_ohm']:.3f}", first))
    return rows


def least_text(least, drawn_length):
    if not least["found"]:
        return (f"No SalBlock length up to {LONGEST_SALBLOCK:g} um lets the other fingers trigger before the first "
                "finger reaches its failure current in this model.")
    least_drawable = tech.rule("Sal_a")
    if least["length"] == least_drawable:
        return f"The least SalBlock that the kit allows, {least_drawable:g} um, already makes the case."
    length = least["length"]
    return (f"The least SalBlock length that makes the case lies between {least['bracket'][0]:.3f} and {length:.3f} um "
            f"({BISECTIONS} bisection steps from the kit's least SalBlock width, {least_drawable:g} um, to "
            f"{LONGEST_SALBLOCK:g} um), which the mos primitive would draw with drain_gate_space "
            f"{length + salblock_space():.3f} um. The drawn {drawn_length:g} um is {drawn_length / length:.2f} times that length.")


def intro(run):
    return rst.paragraph(f"""
        ev_clamp_ggn_dh conducts an ESD event only by drain avalanche and the parasitic lateral NPN of its
        fingers, which the kit's models do not hold. models/ev_clamp_ggn_dh_npn.lib holds that bipolar
        part as the subcircuit {SUBCKT} with the ports VDD and VSS. It is used beside the kit's MOS of the
        cell, which adds the channel, the gate and the junctions' leakage. Its figures are a study and are
        recorded and compared, never a pass mark. The figures below were written on {run['date']} by
        {COMMAND} (make macromodel) at commit {run['commit']}, and every deck and log of the run is kept
        under build/macromodel/.""")


def sections(study_figures):
    table = study_figures["params"]
    drawn = drawn_figures()
    results = study_figures["results"]
    figures = results[("drawn", 1.0)]["figures"]
    drawn_case = results[("drawn", 1.0)]["case"]
    failure = study_figures["failure_a"]
    lines = ["Circuit", "-------", ""]
    lines += rst.paragraph(f"""
        One finger ({FINGER}) is a lateral NPN whose collector is the drain inside the ballast, whose base
        is the body under the channel and whose emitter is the source on VSS. The ballast resistor
        ggn_ballast joins the drain contact on VDD to the collector. The body resistor ggn_body joins the
        base to the ptap1 strip under the VSS rail. An avalanche current source from collector to base
        carries (M - 1) times the sum of the collector current and a seed current, with
        M = 1 / (1 - (Vcb / BV)^n). A finger takes count, so one instance can stand for several fingers
        in parallel, with the resistors divided and the NPN's area multiplied by count.""")
    lines += rst.paragraph(f"""
        {SUBCKT} holds two instances. Xfirst is one finger whose BV lies ggn_spread below ggn_bv, so it
        triggers first. Xrest lumps the other ggn_nf - 1 fingers at ggn_bv. Each finger carries a zero-volt
        source Vdrain at its drain, so a bench reads the first finger's current as
        i(v.xdut.xfirst.vdrain). Below the trigger the model conducts nothing but the multiplied seed.""")
    lines += rst.paragraph(f"""
        The multiplication is held finite near BV. Past M = {1 / (1 - value(table, 'ggn_ceiling')):,.0f} it
        runs on along its tangent, Vcb / BV is held below 1.5, a negative collector current is not
        multiplied, and the model card's cjc and tf give the internal nodes a charge. Without that charge ngspice cannot follow the snapback, and its
        time step collapses at the base. The kit's MOS holds the same drain junction to VSS, so a netlist
        with both counts the drain capacitance twice, by a few fF a finger.""")

    lines += ["Parameters", "----------", ""]
    lines += rst.paragraph(f"""
        The drawn figures are the model's own parameters, and tests/test_macromodel_ggn.py fails when they
        differ from ev_clamp_ggn_dh.ballast() and the mos primitive. The body resistance uses the
        distance to the finger's centre, because a hole current generated evenly along the finger raises
        its far end by exactly the drop of the whole current over that distance. The PWell figure is
        given for the isolated PWell of nmosi. The clamp sits in the same PWell, which the kit derives
        everywhere outside NWell (SG13G2 Layout Rules, section 4.2), and the substrate below (RSBLK 50 ohm cm, SG13G2 Process Specifications, section 2.13) would add only
        about 250 kohm per square over a 2 um depth. The avalanche voltage ggn_bv is taken between
        BVDSSN013 (2.7 V typical at 10 nA/um with VGS = VBS = 0, a leakage-defined breakdown) and
        BVNPW (12 V at 1 mA/cm2 for the S/D-to-body junction), both in section 2.1 with their conditions
        in Attachment A. The failure current is the It2 of a silicide-blocked GGNMOS of 200 um in a
        0.25 um 40 V process (Transient-Induced Latchup in CMOS Integrated Circuits, section 8.2.1.1),
        2.7 A or {FAILURE_A_PER_UM * 1e3:g} mA per um of finger width. It comes from another process and
        is taken only as a scale. Every parameter marked assumed is a placeholder, and the halve-and-double
        table below shows what each one moves.""")
    lines += rst.table(("parameter", "value", "source"), parameter_rows(table, drawn))

    lines += ["TLP bench", "---------", ""]
    lines += rst.paragraph(f"""
        benches/tlp.sp and benches/tlp.py force 100 ns current pulses with a 10 ns rise into the clamp, as
        in the book's TLP (section 8.2.1.1), across 10 fF of probe. Each pulse gives one quasi-static point,
        the mean voltage and current from 70 to 90 ns. A pulse counts only when the clamp takes the forced
        current within {tlp.SETTLE_FRACTION:.0%} and its voltage moves by at most {tlp.SETTLE_FRACTION:.0%}
        (or {tlp.SETTLE_V * 1e3:g} mV) in the window. The others are listed and left out, because a finger
        that triggers late in the pulse gives no steady point. The pulses rise in {len(tlp.amplitudes())}
        steps from 10 uA, 20 a decade to 1 mA, every 1 mA to 100 mA and 20 a decade to 0.75 A, just above
        the failure current of all {value(table, 'ggn_nf'):g} fingers
        ({milliamps(failure * value(table, 'ggn_nf'))}). A snapback is a fall of more than
        {tlp.DROP_V:g} V below the last peak. The on-resistance is the least-squares slope of V over I on
        the on-branch from half the highest current up. Each new pulse starts from an open clamp, so the
        on-branch is seen only above the current at which the first finger triggers. The first finger's
        own holding point lies below that current, and the hand checks find it with a DC sweep down its
        on-branch (doc/hand_checks.rst, section Holding current of the ggn macromodel). Near the trigger
        current a pulse may trigger late or not at all within its 100 ns, and round-off can decide which.
        The trigger voltage therefore holds to one pulse step, and the on-resistance, which depends on
        whether the first finger is on in the top pulses, to a few percent.""")
    silicided_figures = results[("silicided", 1.0)]["figures"]
    columns = [tlp_rows(figures)] + ([tlp_rows(silicided_figures)] if silicided_figures else [])
    lines += rst.table(("figure", "as drawn", "silicided copy")[:len(columns) + 1],
                       [(row[0], *(column[index][1] for column in columns)) for index, row in enumerate(columns[0])])
    for key, words in (("drawn", "as drawn"), ("silicided", "silicided")):
        result = results[(key, 1.0)]
        if result["figures"] is None:
            lines += rst.paragraph(f"The sweep {words} gives no TLP figures: {result['refused']}.")
        elif result["figures"]["unsettled"]:
            left_out = ", ".join(f"{amplitude * 1e3:.4g} mA" for amplitude in result["figures"]["unsettled"])
            lines += rst.paragraph(f"Unsettled pulses {words}, left out: {left_out}.")
    lines += rst.paragraph(trigger_text(results[("drawn", 1.0)]["points"], figures, drawn_case))

    lines += ["Ballast", "-------", ""]
    lines += rst.paragraph(f"""
        The whole-clamp model runs twice through the same sweep, as drawn and with a copy in build/ whose
        drains carry no SalBlock. That copy sets the ballast to the least gate-to-contact space,
        Cnt_f = {tech.rule('Cnt_f'):g} um, at the silicided sheet resistance, and also scales the collector
        capacitance to it. With ballast, the other fingers must trigger before the first finger reaches its
        failure current of {milliamps(failure)}. The table gives the first finger's current at the last pulse
        before the second snapback, or at the sweep's end when there is none.""")
    lines += rst.table(("drain", "ballast a finger", "other fingers trigger", "first finger", "of failure", "case made"),
                       ballast_rows(study_figures))
    silicided = results[("silicided", 1.0)]["case"]
    lines += rst.paragraph(f"""
        As drawn, the first finger carries {milliamps(drawn_case['first_a'])} when the others trigger,
        {drawn_case['first_a'] / failure:.2f} times its failure current, so the drawn ballast
        {'makes' if drawn_case['made'] else 'misses'} the case. Silicided, the first finger takes the whole
        current, {milliamps(silicided['first_a'])} at {silicided['total_a']:.3g} A, which is
        {silicided['first_a'] / failure:.0f} times its failure current.
        {least_text(study_figures['least'], value(table, 'ggn_salblock_length'))}""")
    lines += rst.paragraph(spread_text(results))
    lines += [f".. image:: {PLOT}", "   :width: 90%", ""]
    lines += rst.paragraph(f"""
        The plot shows both sweeps (quasi-static V against I) and the first finger's current, with its
        failure current, from the same run.""")

    lines += ["Assumed parameters halved and doubled", "--------------------------------------", ""]
    lines += rst.paragraph(f"""
        Each assumed parameter is halved and doubled in its own copy of the model, and the whole sweep is
        run again. The last column is the first finger's current when the other fingers trigger, against
        a failure current of {milliamps(failure)}, and a value after > means that they did not trigger in the
        sweep.""")
    lines += rst.table(("change", "trigger (V)", "holding (V)", "on-resistance (ohm)", "first finger at second trigger"),
                       sensitivity_rows(study_figures))

    lines += ["Limits", "------", ""]
    lines += rst.paragraph("""
        The model holds no heating, no second breakdown and no Kirk effect, and it leaves the channel and
        any coupling through the gate to the kit's MOS beside it. The failure current is the book's figure
        from another process. BV, n, both gains, IS, the seed, the PWell sheet resistance, the spread and tf are
        placeholders, so the figures show how the drawn ballast and the finger spread trade against each
        other, not what silicon will do.""")
    return lines


def plot(study_figures, target):
    failure = study_figures["failure_a"]
    figure = Figure(figsize=(8, 3.4))
    left, right = figure.subplots(1, 2)
    for key, words in (("drawn", "drawn SalBlock"), ("silicided", "silicided drain")):
        points = [point for point in study_figures["results"][(key, 1.0)]["points"] if point["settled"]]
        left.plot([point["v"] for point in points], [point["i"] * 1e3 for point in points], ".-", markersize=3, label=words)
        right.plot([point["i"] * 1e3 for point in points], [point["first"] * 1e3 for point in points], ".-", markersize=3, label=words)
    right.axhline(failure * 1e3, color="grey", linestyle="--", label="failure, one finger")
    left.set_xlabel("V (V)")
    left.set_ylabel("I (mA)")
    left.set_yscale("log")
    right.set_xlabel("clamp current (mA)")
    right.set_ylabel("first finger (mA)")
    right.set_xlim(0, 100)
    right.set_ylim(0, 100)
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
