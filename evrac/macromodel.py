import datetime
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from evrac import pcells, rst, spice, tech, template
from evrac.cells import ev_clamp_ggn_dh, ev_clamp_rc_dh, ev_scr_qn_dh

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "models" / "ev_clamp_ggn_dh_npn.lib"
SUBCKT = "ev_clamp_ggn_dh_npn"
FINGER = "ev_clamp_ggn_dh_npn_finger"
RUNS = ROOT / "build" / "macromodel"
REPORT = ROOT / "doc" / "macromodel.rst"
PLOT = "macromodel_tlp.png"
COMMAND = "python3 -m evrac.macromodel"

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
FACTORS = (0.5, 2.0)

# the report says the spread moves the case little when halving and doubling it stay within this ratio
SPREAD_LITTLE = 1.15

# least SalBlock length: bisection steps between the kit's least SalBlock width and the longest tried
LONGEST_SALBLOCK = 20.0
BISECTIONS = 8

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M | re.I)


tlp = spice.bench_module("tlp")
scr_hold = spice.bench_module("scr_hold")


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


def read_model(path=MODEL):
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"model: {path} is missing, allowed: the macromodel of models/")
    return path.read_text()


def params(text, source="model"):
    """Every .param of a plain number, by name."""
    found = {}
    for name, value in PARAM.findall(text):
        if not value.startswith("{"):
            try:
                found[name.lower()] = spice.spice_number(value)
            except tech.EvracError:
                raise tech.EvracError(f"{source}: .param {name} = {value} is not a number, allowed: a number or a {{expression}}") from None
    return found


def value(table, name, source="model", subckt=SUBCKT):
    if name not in table:
        raise tech.EvracError(f"{source}: no .param {name}, allowed: the parameters of {subckt}")
    return table[name]


def variant(text, changes, source="model", subckt=SUBCKT):
    """The model text with some plain .param values replaced."""
    known = params(text, source)
    for name, number in changes.items():
        value(known, name, source, subckt)
        text = re.sub(r"^(\.param\s+" + name + r"\s*=\s*)\S+", lambda match: f"{match.group(1)}{number:.6g}", text, flags=re.M | re.I)
    return text


def write_variant(folder, changes, model=MODEL, subckt=SUBCKT):
    """A copy of the model in its own folder, with the changes named in its first line."""
    words = ", ".join(f"{name} = {number:.6g}" for name, number in changes.items()) or "unchanged"
    text = variant(read_model(model), changes, Path(model).name, subckt)
    path = Path(folder) / "model.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* written by {COMMAND}: {Path(model).name} with {words}\n{text}")
    return path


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


def workers():
    return len(os.sched_getaffinity(0))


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


def evaluated(model=MODEL, folder=RUNS / "evaluated", subckt=SUBCKT, names=ELEMENTS):
    """Element values of the model as ngspice evaluates them; for the ggn, ballast and body resistance in ohm."""
    lines = [f"* {subckt}: element values as ngspice evaluates them", f".include {Path(model).resolve()}", ".option seed=1",
             "Vdd vdd 0 0", f"Xdut vdd 0 {subckt}", ".control", "set num_threads=1", "op"]
    lines += [f'echo "{name} = $&@{path}"' for name, path in names.items()]
    lines += ["quit", ".endc", ".end", ""]
    read_model(model)
    output, code = spice.ngspice(folder, "evaluated", "\n".join(lines), init=False)
    return {name: spice.parse_figure(output, name, code) for name in names}


def commit():
    from evrac import tlu

    return tlu.commit()


def milliamps(amps):
    return f"{amps * 1e3:.1f} mA"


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


def report(study_figures, run, scr_figures=None):
    table = study_figures["params"]
    drawn = drawn_figures()
    results = study_figures["results"]
    figures = results[("drawn", 1.0)]["figures"]
    drawn_case = results[("drawn", 1.0)]["case"]
    failure = study_figures["failure_a"]
    lines = ["ESD macromodels of ev_clamp_ggn_dh and ev_scr_qn_dh", "===================================================", "",
             f".. generated by {COMMAND} (make macromodel); do not edit", ""]

    lines += rst.paragraph(f"""
        ev_clamp_ggn_dh conducts an ESD event only by drain avalanche and the parasitic lateral NPN of its
        fingers, which the kit's models do not hold. models/ev_clamp_ggn_dh_npn.lib holds that bipolar
        part as the subcircuit {SUBCKT} with the ports VDD and VSS. It is used beside the kit's MOS of the
        cell, which adds the channel, the gate and the junctions' leakage. Its figures are a study and are
        recorded and compared, never a pass mark. The figures below were written on {run['date']} by
        {COMMAND} (make macromodel) at commit {run['commit']}, and every deck and log of the run is kept
        under build/macromodel/.""")
    if scr_figures:
        lines += rst.paragraph(f"""
            The SCR of ev_scr_qn_dh, whose two transistors the kit's models do not hold either, follows from
            section SCR circuit on, with models/ev_scr_qn_dh_scr.lib and the bench scr_hold, from the same
            run.""")

    lines += ["Circuit", "-------", ""]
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
        The drawn figures are the model's own parameters, and tests/test_macromodel.py fails when they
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
    if scr_figures:
        lines += scr_report(scr_figures)
    return "\n".join(lines)


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise tech.EvracError("matplotlib: not installed, allowed: make deps installs it")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot(study_figures, target):
    plt = pyplot()

    failure = study_figures["failure_a"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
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
    plt.close(figure)


SCR_MODEL = ROOT / "models" / "ev_scr_qn_dh_scr.lib"
SCR_RUNS = RUNS / "scr"
SCR_PLOT = "macromodel_scr.png"

# model parameter and the key of scr_drawn_figures() that it must equal
SCR_DRAWN = {"scr_halves": "halves", "scr_width": "width", "scr_ptap1_high": "ptap1_high", "scr_cathode_low": "cathode_low",
             "scr_cathode_high": "cathode_high", "scr_gate_l": "gate_l", "scr_inserted_low": "inserted_low",
             "scr_inserted_high": "inserted_high", "scr_nwell_low": "nwell_low", "scr_anode_low": "anode_low",
             "scr_anode_high": "anode_high", "scr_well_tie_low": "well_tie_low"}

# the SCR's NPN and inserted junction take the values of the ggn model
SAME_AS_GGN = {"scr_npn_is": "ggn_is", "scr_npn_width": "ggn_finger_width", "scr_npn_beta": "ggn_beta",
               "scr_npn_reverse_beta": "ggn_reverse_beta", "scr_npn_tf": "ggn_tf", "scr_inserted_bv": "ggn_bv"}
SCR_ASSUMED = ("scr_pwell_sheet", "scr_nwell_sheet", "scr_npn_is", "scr_npn_beta", "scr_npn_reverse_beta", "scr_npn_tf",
               "scr_inserted_bv", "scr_pnp_is", "scr_pnp_beta", "scr_pnp_reverse_beta", "scr_pnp_tf", "scr_well_bv",
               "scr_well_cap", "scr_breakdown_current")
SCR_ELEMENTS = {"well": "r.xdut.xcore.rwell[resistance]", "substrate": "r.xdut.xcore.rsubstrate[resistance]",
                "inserted_area": "q.xdut.qinserted[area]", "npn_area": "q.xdut.xcore.qn[area]"}

# Rsupply of the tlu bench in evrac/tlu.py; its 1 uH does not limit a DC current
SUPPLY_OHM = 1.0

# the kit derives nBuLay inside every NWell of at least 3 um, 1 um in from its edges (SG13G2 Layout Rules, section 4.2)
NBULAY_LEAST_NWELL = 3.0
NBULAY_INSET = 1.0

# bisection steps between the last share in the list that latches and the first that does not
SHARE_BISECTIONS = 6


def scr_value(table, name):
    return value(table, name, SCR_MODEL.name, scr_hold.INSERTED)


def scr_drawn_figures():
    """ev_scr_qn_dh.drawn() with each (low, high) range as two keys."""
    figures = {}
    for key, found in ev_scr_qn_dh.drawn().items():
        if isinstance(found, tuple):
            figures[f"{key}_low"], figures[f"{key}_high"] = found
        else:
            figures[key] = found
    return figures


def default_share(table):
    """The model's share: electrons split in inverse proportion to the base widths of both NPNs."""
    wide = scr_value(table, "scr_nwell_low") - scr_value(table, "scr_cathode_high")
    return wide / (wide + scr_value(table, "scr_gate_l"))


def scr_resistances(table):
    """NWell and substrate resistance of both halves in parallel, in ohm."""
    halves, width = scr_value(table, "scr_halves"), scr_value(table, "scr_width")
    well = scr_value(table, "scr_nwell_sheet") * (scr_value(table, "scr_well_tie_low") - scr_value(table, "scr_anode_low"))
    substrate = scr_value(table, "scr_pwell_sheet") * (scr_value(table, "scr_cathode_high") - scr_value(table, "scr_ptap1_high"))
    return well / width / halves, substrate / width / halves


def nbulay(table):
    """The nBuLay that the kit derives in the cell's NWell, as (low, high) in the lower half, or None."""
    vdd = template.frame_figures()["rails"][1]
    low = scr_value(table, "scr_nwell_low")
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


def scr_sweep(model, folder, subckt, share=None):
    points = scr_hold.run(folder, model, subckt, share)
    return {**scr_hold.figures(points), "points": points}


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
        found = scr_sweep(model, Path(runs) / f"share_{middle:.6f}", scr_hold.INSERTED, middle)
        low, high = (middle, high) if found["latched"] else (low, middle)
    return {"bracket": (low, high), "found": True}


def scr_study(runs=SCR_RUNS, model=SCR_MODEL):
    """The plain SCR, each listed share and the model's own, and both again with each assumed parameter halved and doubled."""
    table = params(read_model(model))
    cases = {"plain": (scr_hold.PLAIN, None), "default": (scr_hold.INSERTED, None)}
    jobs = {("model", 1.0, case): (model, *job) for case, job in cases.items()}
    jobs.update({("model", 1.0, share): (model, scr_hold.INSERTED, share) for share in scr_hold.SHARES})
    for name in SCR_ASSUMED:
        for factor in FACTORS:
            copy = write_variant(Path(runs) / f"{name}_x{factor:g}", {name: scr_value(table, name) * factor}, model, scr_hold.INSERTED)
            jobs.update({(name, factor, case): (copy, *job) for case, job in cases.items()})

    def one(key):
        name, factor, case = key
        variant_folder = "model" if name == "model" else f"{name}_x{factor:g}"
        case_folder = case if isinstance(case, str) else f"share_{case:g}"
        return scr_sweep(jobs[key][0], Path(runs) / variant_folder / case_folder, *jobs[key][1:])

    with ThreadPoolExecutor(max_workers=max(1, workers())) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    if not results[("model", 1.0, "plain")]["latched"]:
        raise tech.EvracError(f"plain SCR: {scr_hold.text(results[('model', 1.0, 'plain')])}, allowed: a model that latches")
    shares = {share: results[("model", 1.0, share)] for share in scr_hold.SHARES}
    bound = latch_bound(Path(runs) / "bisection", model, shares)
    return {"params": table, "results": results, "shares": shares, "bound": bound,
            "elements": evaluated(model, Path(runs) / "evaluated", scr_hold.INSERTED, SCR_ELEMENTS)}


# each plain parameter of the SCR model with its unit, the scale to that unit, and its source
SCR_SOURCES = (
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
    ("scr_n_junction_cap", "fF/um2", 1e15, "kit, CJUNCTIONN, SG13G2 Process Specifications, section 2.1"),
    ("scr_p_junction_cap", "fF/um2", 1e15, "kit, CJUNCTIONP, SG13G2 Process Specifications, section 2.2"),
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
)


def scr_parameter_rows(study_figures):
    table = study_figures["params"]
    elements = study_figures["elements"]
    rows = [(name, f"{scr_value(table, name) * scale:g} {unit}".strip(), source) for name, unit, scale, source in SCR_SOURCES]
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
    return sorted({corner["vdd"] for corner in spice.corners().values()}, reverse=True)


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


def share_table(runs, model=SCR_MODEL, count=None):
    """Rows of the plain SCR, the model's own share and each listed share, each set against the tlu supply."""
    table = params(read_model(model))
    cases = {"plain": (scr_hold.PLAIN, None), "default": (scr_hold.INSERTED, None)}
    cases.update({share: (scr_hold.INSERTED, share) for share in scr_hold.SHARES})

    def one(key):
        folder = Path(runs) / (key if isinstance(key, str) else f"share_{key:g}")
        return scr_sweep(model, folder, *cases[key])

    with ThreadPoolExecutor(max_workers=max(1, min(count or workers(), len(cases)))) as pool:
        found = dict(zip(cases, pool.map(one, cases)))
    study = {"results": {("model", 1.0, "plain"): found["plain"], ("model", 1.0, "default"): found["default"]},
             "shares": {share: found[share] for share in scr_hold.SHARES}}
    return share_rows(study, default_share(table))


def verdict(found, vdd):
    current = crossing(found, vdd)
    return "drops" if current is None else f"holds at {milliamps(current)}"


def scr_sensitivity_rows(study_figures, vdd):
    results = study_figures["results"]
    rows = []
    for name in ("model",) + SCR_ASSUMED:
        for factor in ((1.0,) if name == "model" else FACTORS):
            label = "none, the model as drawn" if name == "model" else f"{name} x {factor:g}"
            plain, own = results[(name, factor, "plain")], results[(name, factor, "default")]
            rows.append((label, scr_hold.text(plain), scr_hold.text(own), verdict(own, vdd)))
    return rows


def listing(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} or {words[-1]}"


def turning(study_figures, vdd):
    """The changes that turn the tlu supply's verdict on the model's own share, as 'name x factor' words."""
    results = study_figures["results"]
    own = held(results[("model", 1.0, "default")], vdd)
    return [f"{name} x {factor:g}" for name in SCR_ASSUMED for factor in FACTORS
            if held(results[(name, factor, "default")], vdd) is not own]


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


def heading(title):
    return [title, "-" * len(title), ""]


def scr_report(study_figures):
    table = study_figures["params"]
    elements = study_figures["elements"]
    results = study_figures["results"]
    share = elements["inserted_area"] / (elements["inserted_area"] + elements["npn_area"])
    plain = results[("model", 1.0, "plain")]
    own = results[("model", 1.0, "default")]
    vdd = supplies()
    buried = nbulay(table)
    length = scr_value(table, "scr_halves") * scr_value(table, "scr_width")
    cathode = scr_value(table, "scr_cathode_high") - scr_value(table, "scr_cathode_low")
    doubled = scr_value(table, "scr_n_junction_cap") * length * cathode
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
        In {scr_hold.INSERTED} the inserted N+ on VDD collects a part of the electrons that the cathode
        emits into the substrate, the share, and the NWell collects the rest. Qn then takes 1 - share of the
        cathode's area, and the inserted NPN Qinserted, from VDD to the cathode with the substrate as base,
        takes share of it, so both together draw the base current of the plain SCR's Qn. The inserted N+
        brings its own avalanche diode to the substrate at scr_inserted_bv. The share is an instance
        parameter, from 0 up to below 1. The NPN is that of models/ev_clamp_ggn_dh_npn.lib, whose parameter
        values are copied rather than included, so that a copy of one model can change its own values and a
        deck that holds both models defines no name twice. tests/test_macromodel.py fails when the values
        differ.""")
    lines += rst.paragraph(f"""
        ngspice 45 scales a transistor's collector-base current by areab or areac on top of area, and both
        default to area, so a saturated transistor of area n would carry n times the reverse current of n
        parallel devices. Every transistor of the model sets both to 1. The extracted dummy NMOS of the cell
        holds the cathode and the inserted N+ junctions as well, so a netlist with both counts each of their
        capacitances twice, by about {doubled * 1e15:.0f} fF.""")

    lines += heading("SCR parameters")
    lines += rst.paragraph("""
        The drawn figures are the model's own parameters, and tests/test_macromodel.py fails when they
        differ from ev_scr_qn_dh.drawn(). Each resistance runs from the emitter edge that faces the other
        transistor to its own tie, because the whole current of the other transistor crosses under the
        emitter to that tie, and that edge turns on first. Rwell therefore spans the NWell from the anode's
        outer edge to the ntap1 strip, and Rsubstrate the substrate from the ptap1 strip to the cathode's edge
        at the dummy gate, each over scr_width and with both halves in parallel. The kit's documents give no
        NWell sheet resistance. The SG13G2 Process Specifications list none in section 2.13, and the
        SG13G2 Layout Rules give a figure for PWell only.""")
    if buried:
        lines += rst.paragraph(f"""
            The NWell of the cell runs from {scr_value(table, 'scr_nwell_low'):g} to
            {2 * template.frame_figures()['rails'][1] - scr_value(table, 'scr_nwell_low'):g} um across the VDD rail,
            so the kit derives nBuLay in it from {buried[0]:.2f} to {buried[1]:.2f} um (SG13G2 Layout Rules,
            section 4.2), which lowers the resistance of the NWell (section 5.3). It lies under the inner
            {max(0.0, scr_value(table, 'scr_anode_high') - buried[0]):.2f} um of each anode and under the well tie,
            and the model leaves it out. A lower Rwell raises the holding current, and so does a lower PNP
            gain, which more donors in the PNP's base would give.""")
    lines += rst.paragraph("""
        The share is taken from the base widths, with the electrons split in inverse proportion to the
        distance from the cathode to each collector, the dummy gate for the inserted N+ and the gap to the
        NWell edge for the NWell. The inserted N+ lies between the cathode and the NWell, so it may collect
        more than that. Junction capacitances and transit times matter only in a transient, and the
        avalanche figures only set the trigger, so none of them moves a holding point.""")
    lines += rst.table(("parameter", "value", "source"), scr_parameter_rows(study_figures))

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
        missing or garbled point or a current other than the forced one is refused.""")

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
    lines += [f".. image:: {SCR_PLOT}", "   :width: 90%", ""]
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
    limit = (f""" A series resistance R of the contacts, the Activ or the metal, which the model does not hold,
        lifts the branch by its current times R, so the {vdd[0]:g} V supply drops the latch once R exceeds the
        largest ({vdd[0]:g} V - V) / I - {SUPPLY_OHM:g} ohm along the branch. That is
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
        the same sweep again.""" + (f""" Halving or doubling a sheet resistance moves the plain SCR's holding
        current by up to {moved[1]:.0%} and its holding voltage by up to {moved[0]:.1%}.""" if moved else ""))
    turned = turning(study_figures, vdd[0])
    change = "No change turns it."
    if turned:
        change = f"It {'drops' if held(own, vdd[0]) else 'holds'} the latch with {listing(turned)}, and no other change turns it."
    lines += rst.paragraph(f"The last column is the {vdd[0]:g} V supply's verdict on the model's own share. {change}")
    lines += rst.table(("change", "plain SCR", f"share {share:.3f}", f"at {vdd[0]:g} V"), scr_sensitivity_rows(study_figures, vdd[0]))

    lines += heading("SCR limits")
    lines += rst.paragraph("""
        The model lumps both halves and the whole length of each region into one SCR, so current crowding
        along the rails and between the halves is not seen. It holds no heating, no high injection, no
        series resistance and no coupling through the dummy gate, whose channel the kit's NMOS beside it
        carries. Its gains, saturation currents, NWell sheet resistance, share and avalanche figures are
        placeholders, so the figures show how the inserted NPN trades holding current against holding
        voltage, not what silicon will do.""")
    return lines


def plot_scr(study_figures, target):
    plt = pyplot()

    shares = study_figures["shares"]
    runs = [("plain", "black", study_figures["results"][("model", 1.0, "plain")])]
    runs += [(f"share {share:g}", plt.cm.viridis(index / max(1, len(shares) - 1)), found)
             for index, (share, found) in enumerate(shares.items())]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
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
    plt.close(figure)


def main(argv):
    if argv:
        raise tech.EvracError(f"arguments: {' '.join(argv)}, allowed: none")
    run = {"date": datetime.date.today().isoformat(), "commit": commit()}
    found = study()
    scr = scr_study()
    plot(found, ROOT / "doc" / PLOT)
    plot_scr(scr, ROOT / "doc" / SCR_PLOT)
    REPORT.write_text(report(found, run, scr))
    print(f"wrote {REPORT.relative_to(ROOT)}, doc/{PLOT} and doc/{SCR_PLOT}")
    return 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
