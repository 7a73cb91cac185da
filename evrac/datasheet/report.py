import os
from pathlib import Path

from evrac import rst
from evrac import spice
from evrac.datasheet import pad, release, sizing
from evrac.datasheet.passive import leakage_worst_section, passive_sections
from evrac.datasheet.attempts import attempt_section
from evrac.datasheet.figures import (CELL, CLAMPS, FEEDBACK, GROUNDED, GROUNDED_ROWS, ROOT, ROWS, SCR, SCRATCH, X2,
                                    Refusal, corner_word, listed, shown)
from evrac.datasheet.waves import AGREEMENT
from evrac.tlu.bench import NO_LATCH_V

DOC = ROOT / "doc"
LEF = ROOT / "lef" / "evrac.lef"
PLOTS = {CELL: "ev_clamp_rc_dh_pulse.png", X2: "ev_clamp_rc_dh_x2_pulse.png", FEEDBACK: "ev_clamp_fb_dh_pulse.png"}

WINDOW_PLOT = "window.png"

# the pad clamp's figures from the copy of its netlist without the gate's antenna diode
PAD_BENCHES = ("pulse", "edge", "ramp")
PAD_MARK = "(a)"

# the x2's plot runs past its timer's release
PLOT_SPANS = {X2: 1e-6}
SITE_UM = 0.48


SPREAD_WORDS = {"typ": "the typical", "wcs": "the worst-case", "bcs": "the best-case"}
PROCESS_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "slow-fast", "fs": "fast-slow"}


def corner_sentence(settings):
    """Each corner of the run in words, in the corners' order."""
    words = []
    for name, corner in settings.items():
        spread = f", with {SPREAD_WORDS[corner['res']]} resistor and wiring" if corner["res"] != "typ" else ""
        words.append(f"the {PROCESS_WORDS[corner['process']]} corner {name} is {corner['process']} at {corner['vdd']:g} V and "
                     f"{corner['temp']} C{spread}")
    text = "; ".join(words)
    return text[0].upper() + text[1:] + "."


def comparison(values, pad, sizes, pad_size, sources, states, corners):
    """The rows of the comparison table: the bench figures, then the cells' sizes and on-state."""
    rows = []

    def pad_value(key, corner):
        if key not in pad:
            return "not run"
        value = pad[key][corner]
        return f"{shown(value)} {PAD_MARK}" if key[0] in PAD_BENCHES and not isinstance(value, Refusal) else shown(value)

    for bench, suffix, words, unit in ROWS:
        cells = [shown(values[cell][bench, suffix][corner]) for cell in CLAMPS for corner in corners]
        rows.append((words, unit, *cells, *(pad_value((bench, suffix), corner) for corner in corners)))

    def each(what):
        return [what(cell, corner) for cell in CLAMPS for corner in corners]

    def at_peak(key, scale=1.0):
        def read(cell, corner):
            state = states[cell][corner]
            return shown(state[key] * scale) if isinstance(state, dict) else str(state)
        return read

    def r_on_area(cell, corner):
        state = states[cell][corner]
        return shown(state["r_on"] * sizes[cell][0] * sizes[cell][1]) if isinstance(state, dict) else str(state)

    width, height = pad_size
    rows += [
        ("netlist simulated", "", *each(lambda cell, corner: sources[cell][corner]),
         *[f"kit netlist, {PAD_MARK} without one diode"] * len(corners)),
        ("width", "sites", *each(lambda cell, corner: f"{round(sizes[cell][0] / SITE_UM)}"), *["pad cell"] * len(corners)),
        ("area", "um2", *each(lambda cell, corner: f"{sizes[cell][0] * sizes[cell][1]:.1f}"), *[f"{width * height:.0f}"] * len(corners)),
        ("VDD at the 10 ns edge's peak current", "V", *each(at_peak("vdd")), *(pad_value(("pulse", "vdd_v"), corner) for corner in corners)),
        ("R_on, VDD over the peak current", "ohm", *each(at_peak("r_on")), *(pad_value(("pulse", "r_on_ohm"), corner) for corner in corners)),
        ("R_on times area", "ohm um2", *each(r_on_area), *(pad_value(("pulse", "r_on_area"), corner) for corner in corners)),
        ("clamp gate at the peak current", "V", *each(at_peak("gate")), *(pad_value(("pulse", "gate_v"), corner) for corner in corners)),
    ]
    header = ("figure", "unit", *(f"{cell}, {corner_word(corner)}" for cell in CLAMPS for corner in corners),
              *(f"pad clamp, {corner_word(corner)}" for corner in corners))
    return header, rows


def sources_sentence(sources, runs):
    where = os.path.relpath(Path(runs) / "spec", ROOT)
    kinds = {cell: set(by_corner.values()) for cell, by_corner in sources.items()}
    extracted = [cell for cell in CLAMPS if kinds[cell] == {"extracted"}]
    schematic = [cell for cell in CLAMPS if kinds[cell] == {"schematic"}]
    if len(extracted) == len(CLAMPS):
        return f"read from the bench logs it kept under {where}, on the netlists that signoff extract wrote."
    parts = []
    if extracted:
        parts.append(f"{listed(extracted)} on the netlist that signoff extract wrote")
    if schematic:
        parts.append(f"{listed(schematic)} on {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    mixed = [cell for cell in CLAMPS if len(kinds[cell]) > 1]
    if mixed:
        parts.append(f"{listed(mixed)} on different netlists at different corners")
    return f"read from the bench logs it kept under {where}, with {', and '.join(parts)}."


def device_section(cell, words, devices, size, extra=()):
    width, height = size
    lines = [cell, "-" * len(cell), ""]
    for paragraph in words:
        lines += rst.paragraph(paragraph)
    lines += rst.table(("device", "schematic", "size"), [*devices, *extra,
                       ("cell", "", f"{width:g} by {height:g} um, {round(width / SITE_UM)} sites of ev_dh_site, {width * height:.1f} um2")])
    return lines


def study_section(study, corners):
    rows = [(cell, *(shown(study[corner][cell][suffix]) for suffix in ("ion_ma", "hold_ns") for corner in corners))
            for cell in CLAMPS]
    header = ("cell", *(f"{words}, {corner_word(corner)}" for words in ("peak current in 30 ns, mA", "time above 5 mA, ns")
                        for corner in corners))
    lines = ["Unpowered turn-on", "-----------------", ""]
    lines += rst.paragraph(
        "The book verifies a clamp's turn-on with a 10 ns edge from 0 to 2.5 V behind 50 ohm on an unpowered supply "
        "(Transient-Induced Latchup in CMOS Integrated Circuits, section 8.1.3.1). That case is run here as a study, "
        "on the cells, models and corners of the pulse runs above, with a deck of the datasheet's own whose source "
        "rises from 0 V at 0 s, holds 2.5 V for 200 ns and falls to 0 V. It gates nothing, because from an unpowered "
        "start a feedback clamp without its trigger capacitor still turns on (design review, finding 8). The deck and "
        "its logs are kept under build/datasheet/unpowered.")
    lines += rst.table(header, rows)
    return lines


def window_section(table, least, windows, rises, corners, folder):
    """The window study: each clamp's peak current over the pulse against the rise, and the window it gives."""
    cells = list(least)
    lines = ["Detection window", "----------------", ""]
    lines += rst.paragraph(
        "An RC trigger sees an edge by how far rc lags VDD, so each RC clamp has a slowest rise that still turns it "
        "on. The window study reruns the window deck of the signoff run named under Figures, at each corner, with "
        "every clamp at rises of "
        f"{listed(sorted(table[corners[0]]))} ns, from the powered start of the pulse bench, 2.5 V behind 50 ohm for "
        "200 ns. It reads the peak supply current over the whole pulse, from the edge to the end of its fall. The "
        "first 30 ns that the pulse and edge benches read would miss a slow rise, because at a 100 ns rise the "
        "source is still near 1.6 V when they end (design review, finding 19). The runs are kept under "
        f"{folder}.")
    header = ("rise, ns", *(f"{cell}, {corner_word(corner)}, mA" for cell in cells for corner in corners))
    listed_rises = sorted(table[corners[0]])
    lines += rst.table(header, [(f"{rise:g}", *(shown(table[corner][rise][cell]) for cell in cells for corner in corners))
                                for rise in listed_rises])
    lines += rst.paragraph(
        "The window of a clamp is the slowest listed rise up to which every listed rise gives the current of its "
        "ion rows at every corner. A window at the slowest listed rise may reach further. The window bench of "
        "signoff holds each clamp at its window in the rows window_rc, window_rc_x2 and window_fb, and the "
        "datasheet is not written when the bench's rise and the study's window differ.")
    lines += rst.table(("cell", "ion row, mA", "window, ns", "rise of the window bench, ns"),
                       [(cell, shown(least[cell]), "none" if windows[cell] is None else f"{windows[cell]:g}",
                         f"{rises[cell]:g}") for cell in cells])
    lines += [f".. image:: {WINDOW_PLOT}", ""]
    lines += rst.paragraph("The plot gives the peak current against the rise at every corner, with each clamp's ion "
                           "row dotted.")
    return lines


def grounded_section(devices, size, salblock):
    """ev_clamp_ggn_dh, which conducts only by avalanche and its parasitic NPN."""
    return device_section(GROUNDED, [
        "ev_clamp_ggn_dh is a grounded-gate rail clamp with no trigger circuit. The gates of its sg13_lv_nmos "
        "fingers are tied to VSS through rppd, so the clamp stays off in normal operation and conducts only by "
        "drain avalanche and the parasitic lateral NPN under each finger. Every drain finger carries "
        f"{salblock:g} um of SalBlock between gate and contact, which gives each finger its own ballast resistance, so that the "
        "first finger to snap back cannot hold VDD below the trigger voltage of the others.",
        "The fingers are split between both halves as in ev_clamp_rc_dh, with the drains on the middle VDD rail "
        "and the sources on the outer VSS rails, and the gate resistor lies beside them in the lower half.",
    ], devices, size)


def scr_section(devices, size, verdict, model=None):
    """ev_scr_qn_dh, whose SCR is parasitic and whose only device is its dummy gate, with its macromodel's verdict,
    its figures beside the first release's, and the words on cells side by side."""
    lines = device_section(SCR, [
        "ev_scr_qn_dh is the SCR with an inserted NPN of the letter (A Latchup-Immune and Robust SCR Device for "
        "ESD Protection, section II). In each half the NWell holds the P+ anode, and the VDD rail's ntap1 strip "
        "is its well tie. The substrate holds the N+ cathode on VSS, tied by the outer rail's ptap1 strip. A "
        "dummy lv nmos gate tied to the cathode separates it from the inserted N+, which metal joins to the "
        "anode. The inserted NPN carries current from the anode to the cathode past the NWell resistance, so it "
        "weakens the SCR's regenerative loop.",
        "The SCR is parasitic and is not extracted. The kit's LVS sees only the dummy gate, as an sg13_lv_nmos "
        "with its drain on VDD and its gate, source and bulk on VSS, one in each half.",
        f"{verdict} The map of layouts behind this is in doc/macromodel.rst, and this datasheet's run repeats it.",
    ], devices, size)
    if model:
        lines += rst.paragraph("The macromodel's figures of the drawn layout and of the first release's come from the "
                               "same run. The trigger is the peak of the DC sweep before it snaps back, and the voltages "
                               "at 0.5 and 1.3 A are the means from 70 to 90 ns of 100 ns current pulses.")
        lines += rst.table(*model["table"])
        lines += rst.paragraph(model["side_by_side"])
    return lines


def untriggered_table(values, corners):
    """The figures of the two cells without a trigger, on the kit's models, with the reason they gate nothing."""
    lines = rst.paragraph(
        "The kit's models hold no avalanche and no parasitic bipolar. The pulse and edge figures of ev_clamp_ggn_dh "
        "below are the displacement and off currents of its fingers on the kit's models, and are no pass mark for "
        "its turn-on, and the pulse and edge benches do not run the SCR. The leakage and ramp figures of both cells "
        "are judged by the rows below, and so is the SCR's least on-branch voltage, the one row that rests on a "
        "macromodel, swept at each corner's temperature on the model counted from the built GDS. Their turn-on and holding are studied with the macromodels of models/ in "
        "doc/macromodel.rst, and in the transient-latchup study of doc/tlu.rst. The figures come from the same "
        "signoff run as those above.")
    rows = []
    for bench, suffix, words, unit in GROUNDED_ROWS:
        row = [words, unit]
        for cell in (GROUNDED, SCR):
            found = values[cell].get((bench, suffix))
            row += [shown(found[corner]) if found else "not run" for corner in corners]
        rows.append(tuple(row))
    header = ("quantity", "unit", *(f"{cell}, {corner_word(corner)}" for cell in (GROUNDED, SCR) for corner in corners))
    return lines + rst.table(header, rows)


def report(data):
    """The datasheet's text from every figure read, run and rerun."""
    values, sizes, devices, corners = data["values"], data["sizes"], data["devices"], data["corners"]
    run, attempts = data["run"], data["attempts"]
    header, rows = comparison(values, data["pad"], sizes, data["pad_size"], data["sources"], data["states"], corners)
    refused = sorted({value for by_figure in values.values() for by_corner in by_figure.values()
                      for value in by_corner.values() if isinstance(value, Refusal)},
                     key=lambda refusal: (CLAMPS.index(refusal.cell), refusal.bench, refusal.corner))
    pad_width, pad_height = data["pad_size"]
    lines = [
        "Datasheet",
        "=========",
        "",
        ".. generated by python3 -m evrac.datasheet (make corners); do not edit",
        "",
    ]
    lines += rst.paragraph(
        f"This datasheet was written on {data['written']['date']} by python3 -m evrac.datasheet (make corners) at commit "
        f"{data['written']['commit']}. Each table names the run that its figures come from.")
    lines += device_section(CELL, [
        "ev_clamp_rc_dh is an RC-triggered rail clamp. An rppd resistor from VDD charges the trigger node rc, "
        "which a thick-oxide sg13_hv_nmos capacitor holds to VSS. One lv inverter, skewed to a high switching "
        "point by a long, narrow nmos, drives the gate of the sg13_lv_nmos clamp. A fast edge on VDD leaves rc "
        "behind, the inverter pulls the gate up and the clamp conducts until rc catches up. A power-on ramp of "
        "microseconds is followed by rc, and the gate stays low.",
        "The clamp is split between both halves of the double-height cell, with half of the nf fingers under "
        "each outer VSS rail and the drains on the middle VDD rail. The resistor fills the lower half and the "
        "capacitor the upper half, beside the inverter. The gate and rc cross the VDD rail on Metal2, which the "
        "LEF lists as obstruction.",
    ], devices[CELL], sizes[CELL],
        [("trigger", "", f"tau {data['hand']:.1f} ns from the drawn R and C at the capacitor's depletion value (doc/hand_checks.rst)")])
    lines += rst.paragraph(
        "A chain of three inverters was drawn first, in commit de314ae. Behind the 50 ohm source of the pulse "
        "bench it oscillated, because the loop from VDD through three gain stages and back through the clamp "
        "has too much gain. In a rerun of signoff's pulse deck on that layout at tt, 25 C on 2026-12-19, the "
        "supply current crossed 5 mA 1334 times and VDD swung between 1.17 and 2.45 V from 60 to 190 ns. That "
        "deck started from the DC operating point at the corner's supply, before the benches ramped VDD. One "
        "inverter gives a loop with a single gain stage, which settles, at the cost of a lower peak current "
        "(26.6 mA with three stages in that deck).")
    lines += device_section(X2, [
        "ev_clamp_rc_dh_x2 has twice the clamp width of ev_clamp_rc_dh, nf = 48, and a monostable trigger, in the "
        "manner of the book's power-rail clamp with NMOS reset (Transient-Induced Latchup in CMOS Integrated "
        f"Circuits, section 8.1.3). It is attempt {data['drawn']} below. One inverter drives the clamp gate from rc, as "
        "in ev_clamp_rc_dh. From a powered start that alone cannot pass 20 mA, because the inverter's pmos needs "
        "about 0.46 V between VDD and rc, so the clamp settles where VDD is rc plus that drive (design review, "
        "finding 8).",
        "The feedback nmos XMfn therefore pulls rc to VSS while the clamp gate is high, through the release nmos "
        "XMrel in series, so the gate latches at VDD. XMrel is gated by arm, which follows the clamp gate, inverted "
        "by XMpt and XMnt, through the timer's rppd XRt and hv capacitor XCt. Once the gate is high, arm falls, XMrel "
        "opens the feedback, and rc recharges through XR1. The timer's inverter, a 0.3 by 20 um pmos against a 1.8 um "
        "nmos, switches far below the threshold of XMfn, so arm stays low while the clamp gate can still turn XMfn on, "
        "and the feedback is armed again only once rc has recovered and the gate is off (design review, finding 26). "
        "The clamp lets go gradually as rc recovers rather than at once. A release that is short and sudden rings "
        "the supply's inductance and fires the feedback again (design review, finding 16).",
    ], devices[X2], sizes[X2])
    lines += device_section(FEEDBACK, [
        "ev_clamp_fb_dh is ev_clamp_rc_dh with the NMOS and PMOS feedback of the book's power-rail clamp "
        "(Transient-Induced Latchup in CMOS Integrated Circuits, section 8.1.1.3). Both feedback devices are "
        "gated by the clamp gate. While the gate is high, the feedback nmos XMfn pulls rc to VSS, so the inverter "
        "holds the clamp on after the trigger has timed out, which lengthens the on-time without a larger RC. "
        "While the gate is low, the thick-oxide feedback pmos XMfp pulls rc to VDD and holds the clamp off.",
        "XMfn must sink at least ten times the rppd's pull-up current at ss with the worst-case resistor, or the "
        "latch is lost at the slow corner. The on-conductance of XMfp must stay below a tenth of 1/R, or it "
        "shunts the trigger resistor and the clamp no longer turns on under a 10 ns edge at tt (design review, "
        "finding 10). The same book reports that this circuit stays latched on after a supply transient "
        "(section 8.1.2, Table 8.1), and the transient-latchup figures below give the result for this cell.",
    ], devices[FEEDBACK], sizes[FEEDBACK])

    lines += ["Figures", "-------", ""]
    lines += rst.paragraph(
        f"All figures come from signoff run signoff/evrac.toml (signoff {run['version']}) of {run['date']}, "
        + sources_sentence(data["sources"], data["runs"])
        + f" {corner_sentence(data['settings'])} "
        "The leak and ramp benches hold VDD at 1.2 V at every corner. The pulse and edge benches ramp VDD from 0 to "
        "the corner's supply over 10 us, and at 20 us a source rises from that supply to 2.5 V behind 50 ohm and "
        "stays there for 200 ns, so each clamp meets the edge from its powered off state. A cell that draws over "
        "1 uA in the 5 us before the edge gets no figure from these benches. The time above 5 mA, the peak VDD and "
        "the passes through 5 mA, either way, are read over the 400 ns after the edge, and over the whole pulse run "
        "the time above 5 mA and the passes to 24 us, the mean current from 23 to 24 us and the peak VDD after the "
        "release.")
    lines += rst.paragraph(
        "The kit's pad clamp sg13g2_IOPadVdd stands in the last columns, with sub! tied to VSS. Its area is that of "
        f"the pad cell in the kit's LEF, {pad_width:g} by {pad_height:g} um. Its leakage comes from the leak bench on "
        f"the kit's own netlist, and every figure marked {PAD_MARK} from a copy of that netlist without one diode.")
    lines += rst.table(header, rows)
    lines += rst.paragraph(
        f"{PAD_MARK} {pad.HOW} In scratch runs of 2026-12-20 the unchanged netlist stalled during the supply ramp, "
        "at 1.78 us at tt, with the default options and with method gear, klu, looser reltol, chgtol, gmin, trtol, "
        "itl4, interp, noinit and fixed steps. With cshunt or rshunt it stalled later, or drew over 1 uA before the "
        "edge. The stall comes from the breakdown of the diode's area part, whose current steps by tens of pA near "
        "0.08 V with a 0.7 us transit time. Without the diode the leak bench reads 16.603 pA against 16.611 pA at tt, "
        "and 5.494 nA in both at ss. The copy and the runs are kept under build/datasheet/pad.")
    lines += rst.paragraph(
        "From a powered supply the pad clamp hardly turns on under these edges. Its trigger node starts at VDD, and "
        "the clamp gate reaches only the value in the table at the peak, so the current is mostly that of its "
        "trigger inverter. In a DC operating point of the same copy with VDD and the trigger node held at their "
        "values at the peak (scratch run of 2026-12-20), the pad draws 2.50 mA at tt and 3.09 mA at ss, 2.5 and 3.6 % "
        "under its ion, of which the trigger inverter carries 2.50 and 2.74 mA and the clamp transistor 0.17 nA and "
        "0.45 mA. With its gate at VDD the clamp transistor alone carries 188 mA at tt. The pad's R_on is therefore "
        "that of its trigger inverter, and not of its clamp.")
    if refused:
        lines += rst.paragraph("A figure marked 1 uA guard was withheld by its bench. " + " ".join(r.sentence for r in refused))
    lines += rst.paragraph(
        "R_on is VDD over the supply current at the instant of the greatest current in the first 30 ns after the "
        "10 ns edge, and the clamp gate is v(xCELL.gate) at the same instant. Both come from a second run of "
        "signoff's pulse deck at each corner with the waveforms written out, whose peak current must match the "
        f"bench's own to {AGREEMENT:.0%}. The supply current includes the cell's own displacement current. R_on "
        "times area multiplies R_on by the cell's area from the LEF.")
    lines += rst.paragraph(
        f"The transient-latchup bench gives {NO_LATCH_V:.0f} V as the lowest latching level of a polarity "
        f"in which no grid point up to 1 kV latched, and -{NO_LATCH_V:.0f} V for the negative one. The bench "
        "and its study at five resistances are described in doc/tlu.rst.")
    lines += rst.paragraph(
        "A clamp that has turned off before the 200 ns pulse ends lets VDD rise to the source's own 2.5 V, which "
        "is then its peak VDD. A clamp that still conducts holds VDD lower for the whole pulse.")
    for cell in PLOTS:
        lines += [f".. image:: {PLOTS[cell]}", ""]
    lines += rst.paragraph(
        f"The plots show {CELL}, {X2} and {FEEDBACK} at tt from the second run of the pulse deck, over 400 ns from "
        f"the edge at 20 us, and over {PLOT_SPANS[X2] * 1e9:.0f} ns for {X2}, so that its release is seen. The plot of "
        "the feedback clamp shows how long its feedback holds it on.")
    lines += grounded_section(data["grounded_devices"], data["grounded_size"], data["grounded_salblock"])
    lines += scr_section(data["scr_devices"], data["scr_size"], data["scr_verdict"], data.get("scr_model"))
    lines += untriggered_table(data["untriggered"], corners)
    lines += passive_sections(data, corners)
    lines += leakage_worst_section(data["worst"], data["all_sizes"], data["written"])
    lines += ["Limits", "------", ""]
    lines += rst.paragraph(
        "These rows of the specification judge the figures above. Locked rows come from signoff/evrac.limits.toml "
        "and the project's own from signoff/evrac.toml.")
    lines += rst.table(("row", "figure", "bound", "source"), data["limits"])
    lines += attempt_section(attempts, data["drawn"], corners, data["version"], data["dates"], data["target_ma"])
    if "release" in data:
        lines += release.section(data["release"], os.path.relpath(SCRATCH / "release", ROOT))
    lines += study_section(data["study"], corners)
    lines += window_section(data["window"], data["least"], data["windows"], data["rises"], corners,
                            os.path.relpath(SCRATCH / "window", ROOT))
    if "sizing" in data:
        lines += sizing.section(data["sizing"], corners, os.path.relpath(SCRATCH / "sizing", ROOT), corner_word)
    return "\n".join(lines).rstrip("\n") + "\n"
