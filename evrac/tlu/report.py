from pathlib import Path

from matplotlib.figure import Figure

from evrac import rst, tech
from evrac.macromodel import scr
from evrac.tlu.bench import BENCH_OHMS, GRID_V, LEAST_CROSSINGS, MAX_STEP_NS, SETTLING_LIMIT_A, VDD, WINDOW_US, lowest
from evrac.tlu.study import (CLAMPS, FAULT, FAULT_LABEL, FEEDBACK_CLAMP, GROUNDED_GATE, MACROMODEL_LABEL, ROOT, SCR,
                             SCR_BARE_LABEL, SCR_LABEL, groups)

REPORT = ROOT / "doc" / "tlu.rst"
PLOT = "tlu_waves.png"


def level_text(level):
    return "none up to 1 kV" if level is None else f"{level:+.4g} V"


def rows(results, brackets):
    table = []
    for key, members in groups(results).items():
        grid = [member for member in members if abs(member["level"]) in GRID_V]
        label, corner, ohms, sign = key
        bisected = brackets.get(key)
        table.append({
            "label": label, "corner": corner, "ohms": ohms, "polarity": "+" if sign > 0 else "-",
            "grid": lowest(member["level"] for member in grid if member["latched"]),
            "bisected": bisected[1] if bisected else None,
            "vddmax": max(member["vddmax"] for member in members),
            "vddmin": min(member["vddmin"] for member in members),
            "refused": sum(1 for member in members if member.get("refused")),
        })
    return table


def row_text(row, key):
    if row["refused"]:
        return f"{row['refused']} run{'' if row['refused'] == 1 else 's'} refused"
    return level_text(row[key])


def table_lines(table, label):
    header = ("corner", "R (ohm)", "polarity", "lowest latching level, grid", "after bisection", "highest VDD", "lowest VDD")
    lines = [(row["corner"], f"{row['ohms']:g}", row["polarity"], row_text(row, "grid"), row_text(row, "bisected"),
              f"{row['vddmax']:.3g} V", f"{row['vddmin']:.3g} V")
             for row in table if row["label"] == label]
    if not lines:
        raise tech.EvracError(f"results: no row of {label}, allowed: the study of every design in the report")
    return rst.table(header, lines)


def plot(latched_run, unlatched_run, target):
    figure = Figure(figsize=(7, 5))
    top, bottom = figure.subplots(2, 1, sharex=True)
    for run, words in ((unlatched_run, "not latched"), (latched_run, "latched")):
        waves = Path(run["folder"]) / "waves.txt"
        if not waves.is_file():
            raise tech.EvracError(f"waves: {waves} is missing, allowed: a run with waves=True")
        columns = [line.split() for line in waves.read_text().splitlines() if line.strip()]
        time = [float(column[0]) * 1e6 for column in columns]
        words = f"{run['label']}, {words}"
        top.plot(time, [float(column[1]) for column in columns], label=words)
        bottom.plot(time, [float(column[3]) * 1e3 for column in columns], label=words)
    top.set_ylabel("VDD (V)")
    bottom.set_ylabel("supply current (mA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(29.5, 50)
    top.legend(fontsize=8)
    top.set_title(f"{latched_run['level']:+g} V, {latched_run['ohms']:g} ohm, {latched_run['corner']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def find_row(table, label, corner, ohms, polarity):
    found = [row for row in table
             if (row["label"], row["corner"], row["ohms"], row["polarity"]) == (label, corner, ohms, polarity)]
    if len(found) != 1:
        raise tech.EvracError(f"results: {len(found)} rows of {label} at {corner}, {ohms:g} ohm, polarity {polarity}, "
                              "allowed: exactly 1")
    return found[0]


def no_latch_text(table, label, cause="so its netlist must be checked for a feedback path"):
    """What the rows of a clamp without feedback show, in the report's words."""
    mine = [row for row in table if row["label"] == label]
    latched = sum(1 for row in mine if row["grid"] is not None)
    refused = sum(1 for row in mine if row["refused"])
    if not latched and not refused:
        return "Its rows read none up to 1 kV at every corner and resistance."
    words = []
    if latched:
        words.append(f"{latched} of its {len(mine)} rows {'shows' if latched == 1 else 'show'} a latch, {cause}.")
    if refused:
        words.append(f"{refused} of its {len(mine)} rows {'holds' if refused == 1 else 'hold'} refused runs.")
    return " ".join(words)


def corner_text(table, label):
    """How many rows latched at each corner, in the corners' order in the table."""
    corners = list(dict.fromkeys(row["corner"] for row in table if row["label"] == label))
    words = []
    for corner in corners:
        mine = [row for row in table if row["label"] == label and row["corner"] == corner]
        latched = sum(1 for row in mine if row["grid"] is not None)
        words.append(f"{latched} of its {len(mine)} rows at {corner}")
    return f"A latch shows in {' and '.join(words)}."


def peak_vdd(table, label, corner, ohms=BENCH_OHMS):
    return max(find_row(table, label, corner, ohms, polarity)["vddmax"] for polarity in "+-")


def spread(values, unit, scale=1.0):
    low, high = (f"{value * scale:.3g}" for value in (min(values), max(values)))
    return f"{low} {unit}" if low == high else f"{low} to {high} {unit}"


def latched_current_text(results, label):
    """The mean current that a latched design draws at the end of its runs, by corner."""
    by_corner = {}
    for result in results:
        if result["label"] == label and result["latched"]:
            by_corner.setdefault(result["corner"], []).append(result["imean"])
    if not by_corner:
        return "No run latched."
    found = [f"{spread(values, 'mA', 1e3)} at {corner}" for corner, values in by_corner.items()]
    return f"A latched run draws a mean of {' and '.join(found)} from {WINDOW_US[0]} to {WINDOW_US[1]} us."


def feedback_levels_text(table, typical):
    """The feedback clamp's bisected levels at the bench's point and their range over every row that latched."""
    at_bench = [row_text(find_row(table, FEEDBACK_CLAMP, typical, BENCH_OHMS, polarity), "bisected") for polarity in "+-"]
    text = f"At R = {BENCH_OHMS} ohm and {typical} its bisected levels are {at_bench[0]} and {at_bench[1]}."
    for polarity, name in (("+", "positive"), ("-", "negative")):
        mine = [row for row in table if row["label"] == FEEDBACK_CLAMP and row["polarity"] == polarity]
        levels = sorted((row["bisected"] for row in mine if row["bisected"] is not None and not row["refused"]), key=abs)
        if not levels:
            text += f" No {name} row latched without a refused run."
            continue
        rows_words = f"every {name} row" if len(levels) == len(mine) else f"{len(levels)} of the {len(mine)} {name} rows"
        if levels[0] == levels[-1]:
            text += f" Over {rows_words} they are {level_text(levels[0])}."
        else:
            text += f" Over {rows_words} they run from {level_text(levels[0])} to {level_text(levels[-1])}."
    return text


def report(table, results, run, plot_name, shares, verdict):
    runs = len(results)
    largest = max(abs(result["inom"]) for result in results) * 1e9
    typical = run["typical"]
    text = f"""
        The transient-latchup bench follows the component-level setup of the book (Transient-Induced
        Latchup in CMOS Integrated Circuits, sections 3.2 and 3.6). A 1.2 V supply behind 1 ohm and 1 uH
        ramps VDD from 0 in 10 us. VDD carries the cell under test and 1 nF of decoupling, which stands
        for the rest of a chip. At 30 us a 200 pF capacitor, charged to the level under test, is switched
        onto VDD through R and 1.3 uH. Inom is the supply current at 29.99 us. The supply current is read
        as a meter reads it, as its mean over the last 5 us of the run, from {WINDOW_US[0]} to {WINDOW_US[1]} us,
        because with R = 0 the ring of a cell that damps little still runs at 50 us, and a read at one
        instant would follow the ring's phase. Where the current crosses its own mean upward at least
        {LEAST_CROSSINGS} times over at least half of that window, it still rings, and the mean is taken
        from the first to the last of those crossings, so that it holds whole periods of the ring. A cell
        counts as latched when that mean is at least max(1.4 x Inom, Inom + 10 mA), the JEDEC criterion as
        the book quotes it (sections 6.2.2 and 6.2.3). A run whose Inom exceeds 1 uA in either sense did
        not start from the off state and is refused. The window is split at the crossing nearest its
        middle where the current rings, and at its middle where it does not. A run whose two halves differ
        in their means by more than {SETTLING_LIMIT_A * 1e3:g} mA, a tenth of the latch margin, is refused
        as well, because its current was still settling when it was read. The grid is 1.5, 2, 3, 5, 10, 20, 50, 100, 200, 500 and 1000 V of each polarity, the
        maximum time step is {MAX_STEP_NS} ns, and every ngspice run uses one thread in its own folder.
        signoff extract writes every finger as a device of its own, so the bench merges the fingers of one
        model with the same nodes and parameters into one instance of m = N before a deck includes the
        netlist. Each merged instance takes the mean drain and source areas and perimeters of its fingers,
        which keeps their sums, and capacitors and series resistor bodies are kept as extracted."""
    models = """
        The kit's models hold no parasitic bipolar, so a clamp with no feedback path cannot latch in them.
        ev_clamp_rc_dh has one DC state at 1.2 V. ev_clamp_rc_dh_x2 has a second, held on by its feedback
        while armed, which its timer leaves by disarming the feedback. The rows of both record the bench
        and the peak VDD that the cells see, and are no evidence of latchup immunity in silicon, where the
        clamp's parasitic NPN and the wells' PNP are present. ev_clamp_fb_dh holds a feedback loop, and
        its rows show the latch that the book measured on that circuit."""
    bisection = """
        signoff runs the grid at R = 5 ohm as the spec rows tlu_*. This study adds R = 0, 10, 20 and
        30 ohm and, in every row that latched, four bisection steps between the highest level that did
        not latch and the lowest that did. Below the first grid level the bisection starts from 0 V, a
        discharged capacitor, so a level between 0 and 1.2 V is a step below the supply. With R = 0 the
        switch's 1 mohm is the only series resistance, so the ring of a cell that damps little runs on
        to the end of the run. The highest and lowest VDD are taken over every
        run of a row. A row with a refused run is not bisected, and its levels give the number of
        refused runs instead."""
    rc = f"""
        ev_clamp_rc_dh has no feedback path, so it has no latching path in the kit's models.
        {no_latch_text(table, "ev_clamp_rc_dh")}"""
    x2 = f"""
        ev_clamp_rc_dh_x2 has twice the clamp width of ev_clamp_rc_dh (nf = 48) and a monostable trigger.
        Its feedback nmos holds rc low while the clamp gate is high, through a release nmos that a timer
        opens about half a microsecond later. The timer arms the feedback again only once the clamp gate
        can no longer turn the feedback nmos on, so its rows show whether the timer lets go after each
        discharge (design review, findings 16 and 26).
        {no_latch_text(table, "ev_clamp_rc_dh_x2", "so its timer did not release it")} Its highest VDD at R = {BENCH_OHMS} ohm and
        {typical} is {peak_vdd(table, "ev_clamp_rc_dh_x2", typical):.3g} V, against
        {peak_vdd(table, "ev_clamp_rc_dh", typical):.3g} V for ev_clamp_rc_dh."""
    feedback = f"""
        ev_clamp_fb_dh is the RC clamp with the NMOS and PMOS feedback of the book's power-rail clamp
        (Transient-Induced Latchup in CMOS Integrated Circuits, section 8.1.1.3). XMfn pulls rc to VSS
        while the clamp gate is high, and XMfp pulls rc to VDD while the gate is low, so the cell has
        two stable states at 1.2 V. A ring that lifts the gate far enough leaves the clamp on after the
        trigger has timed out. This is the TLU-like failure that the book measured on this circuit
        (section 8.1.2). {feedback_levels_text(table, typical)} {latched_current_text(results, FEEDBACK_CLAMP)}"""
    book = f"""
        Table 8.1 of the book gives the lowest charge level that latched each clamp in a 0.18 um process
        at 1.8 V. Its RC clamp held beyond 1 kV of either polarity, and its clamp with NMOS and PMOS
        feedback latched at +12 V and -4 V. The table below sets these beside the bisected levels of
        this bench at R = {BENCH_OHMS} ohm and {typical}. The process, the supply and the bench differ,
        and silicon holds the parasitic bipolars that the models lack, so the levels compare in kind and
        not in value."""
    book_rows = [("RC-based detection", "book, Table 8.1", "> +1 kV", "> -1 kV"),
                 ("NMOS + PMOS feedback", "book, Table 8.1", "+12 V", "-4 V")]
    book_rows += [(label, f"this bench, {BENCH_OHMS} ohm, {typical}",
                   *(row_text(find_row(table, label, typical, BENCH_OHMS, polarity), "bisected") for polarity in "+-"))
                  for label in CLAMPS if label not in (GROUNDED_GATE, SCR)]
    grounded = f"""
        ev_clamp_ggn_dh is a grounded-gate clamp with no trigger circuit. Its gate is tied to VSS through
        rppd, and the kit's models hold no avalanche, so in them it carries only its off current and the
        displacement current of its junctions, and it has no latching path. {no_latch_text(table, GROUNDED_GATE)} Its highest VDD at
        R = {BENCH_OHMS} ohm and {typical} is {peak_vdd(table, GROUNDED_GATE, typical):.3g} V."""
    macromodel_words = f"""
        In silicon the same clamp turns on by drain avalanche and its parasitic lateral NPN. The rows
        below run the extracted cell with the NPN macromodel of models/ beside it (doc/macromodel.rst),
        which adds the avalanche source, the drain ballast and the substrate resistance of every finger.
        These rows are a study of that model, never a pass mark. A latch needs the NPN to hold with VDD
        at the supply, so it needs a holding voltage below 1.2 V.
        {no_latch_text(table, MACROMODEL_LABEL, "so the model's NPN holds at the supply")}
        Its highest VDD at R = {BENCH_OHMS} ohm and {typical} is
        {peak_vdd(table, MACROMODEL_LABEL, typical):.3g} V, against
        {peak_vdd(table, GROUNDED_GATE, typical):.3g} V with the kit's models alone."""
    scr_words = f"""
        ev_scr_qn_dh is the SCR with an inserted NPN of the letter (A Latchup-Immune and Robust SCR Device
        for ESD Protection, section II). Its SCR is parasitic, and in the kit's models its only device is the
        dummy-gate nmos, held off with its gate on VSS, so it has no latching path in them.
        {no_latch_text(table, SCR)} Its highest VDD at R = {BENCH_OHMS} ohm and {typical} is
        {peak_vdd(table, SCR, typical):.3g} V."""
    scr_model = f"""
        The rows below run the extracted cell with the two-transistor model of models/ev_scr_qn_dh_scr.lib
        beside it, {scr.scr_hold.INSERTED} at the model's own share of the inserted NPN, with the series
        resistance of its drawn contacts, Activ and Metal1 (doc/macromodel.rst). They are a study of that
        model, never a pass mark. {no_latch_text(table, SCR_LABEL, "so the model's SCR holds at the supply")}
        {corner_text(table, SCR_LABEL)} Its highest VDD at R = {BENCH_OHMS} ohm and {typical} is {peak_vdd(table, SCR_LABEL, typical):.3g} V.
        {verdict} make tlu runs the map of doc/macromodel.rst again for this verdict. These rows stay a
        printed record and cannot gate (design review, finding 21), because the {VDD:g} V supply behind
        {scr.SUPPLY_OHM:g} ohm drops many latching branches, so a layout that latches by the criterion can pass
        every row. The first release's layout, whose least on-branch voltage is 1.081 V at 25 C, latched in
        none of its rows at typ_1p20V_25C and in 7 of 10 at slow_1p08V_125C, and without its series path in
        none of its rows at fast_1p32V_m40C (make tlu at a431147). signoff judges
        the criterion itself in its row scr_least_on_branch, on the model counted from the built GDS at each
        corner's temperature."""
    scr_bare = f"""
        The rows below run the same cell with the model's series path left out (scr_series = 0), which is
        the model of the earlier study with temperature coefficients on its NWell and substrate.
        {no_latch_text(table, SCR_BARE_LABEL, "so the bare model's SCR holds at the supply")}
        {corner_text(table, SCR_BARE_LABEL)}
        Its highest VDD at R = {BENCH_OHMS} ohm and {typical} is {peak_vdd(table, SCR_BARE_LABEL, typical):.3g} V."""
    share_words = f"""
        The next table gives the holding point of the plain SCR and of the model at each share of the
        cathode's electron current that the inserted N+ collects, from a DC current sweep to
        {scr.scr_hold.TOP_A:g} A (benches/scr_hold.py), and sets it against the tlu supply of each
        corner behind {scr.SUPPLY_OHM:g} ohm: first the current that the supply can deliver at the
        holding voltage, then whether the load line crosses the swept on-branch, which is where a latch
        holds. A lumped two-transistor model holds near V_EB + V_CE,sat once both transistors saturate, so
        the inserted NPN moves its holding current far more than its holding voltage (design review, finding
        12). Whether the SCR can latch on a 1.2 V rail therefore rests on the share, on the NWell sheet
        resistance, which the kit's documents do not give and the model assumes, on the nBuLay that the kit
        derives under the wide NWell and the model leaves out, on the PWell sheet resistance, which the kit
        gives for voltage drops in its isolated PWell, and on the gains of both transistors
        (doc/macromodel.rst)."""
    caption = f"""
        VDD and supply current of ev_clamp_fb_dh and ev_clamp_rc_dh at the same point, {run['plot']}.
        From {WINDOW_US[0]} to {WINDOW_US[1]} us the feedback clamp draws a mean of {run['plot_ma']:.3g} mA
        and ev_clamp_rc_dh {run['plot_na']:.3g} nA."""
    fault = f"""
        The planted fault {FAULT} (tests/faults/{FAULT}.patch) gives ev_clamp_rc_dh a feedback nmos from
        rc to VSS, gated by gate, without the feedback pmos of ev_clamp_fb_dh. Once the clamp gate rises,
        that nmos holds rc low, so the clamp stays on after the trigger has timed out. Its rows show that
        the bench can see a latch in ev_clamp_rc_dh, and signoff's fault entry {FAULT} must fail the row
        tlu_rc."""
    run_text = f"""
        These tables were written on {run['date']} by python3 -m evrac.tlu (make tlu) at commit
        {run['commit']}, from {runs} ngspice runs and two more for the figure, on the netlists that
        signoff extract writes, with the kit's models at each signoff corner. No run was refused, and the
        largest |Inom| was {largest:.3g} nA. {ringing_text(results)}"""
    retried = [result["retry_step_ns"] for result in results if result.get("retry_step_ns")]
    if retried:
        run_text += f""" {len(retried)} run{'s' if len(retried) > 1 else ''} stopped with a time step too small at
            {MAX_STEP_NS} ns and {'were' if len(retried) > 1 else 'was'} made again at
            {' and '.join(f'{step:g}' for step in sorted(set(retried), reverse=True))} ns."""
    refused = sum(1 for result in results if result.get("refused"))
    if refused:
        run_text = run_text.replace("No run was refused", f"{refused} run{'s were' if refused > 1 else ' was'} refused")
        run_text += " " + refusal_text(results)

    lines = ["Transient latchup", "=================", "",
             ".. generated by python3 -m evrac.tlu (make tlu); do not edit", ""]
    lines += rst.paragraph(text) + rst.paragraph(models) + rst.paragraph(bisection)
    for label, words in (("ev_clamp_rc_dh", rc), ("ev_clamp_rc_dh_x2", x2), (FEEDBACK_CLAMP, feedback)):
        lines += [label, "-" * len(label), ""] + rst.paragraph(words) + table_lines(table, label)
    lines += [f".. image:: {plot_name}", ""] + rst.paragraph(caption)
    lines += [GROUNDED_GATE, "-" * len(GROUNDED_GATE), ""] + rst.paragraph(grounded) + table_lines(table, GROUNDED_GATE)
    lines += rst.paragraph(macromodel_words) + table_lines(table, MACROMODEL_LABEL)
    lines += [SCR, "-" * len(SCR), ""] + rst.paragraph(scr_words) + table_lines(table, SCR)
    lines += rst.paragraph(scr_model) + table_lines(table, SCR_LABEL)
    lines += rst.paragraph(scr_bare) + table_lines(table, SCR_BARE_LABEL)
    lines += rst.paragraph(share_words)
    lines += rst.table(("share", "trigger", "holding point", *(f"supply at {vdd:g} V" for vdd in scr.supplies())),
                       shares)
    lines += ["Beside the book", "---------------", ""] + rst.paragraph(book)
    lines += rst.table(("clamp", "source", "positive TLU level", "negative TLU level"), book_rows)
    lines += [f"Planted fault {FAULT}", "-" * len(f"Planted fault {FAULT}"), ""] + rst.paragraph(fault)
    lines += table_lines(table, FAULT_LABEL)
    lines += ["Run", "---", ""] + rst.paragraph(run_text)
    return "\n".join(lines)


def ringing_text(results):
    """How many runs at R = 0 and at the other resistances were read over whole periods of a ring."""
    counts = []
    for at_zero in (True, False):
        mine = [result for result in results if (result["ohms"] == 0) == at_zero]
        counts.append((sum(1 for result in mine if result.get("periods")), len(mine)))
    (zero, zero_runs), (other, other_runs) = counts
    return (f"The current of {zero} of the {zero_runs} runs at R = 0 and of {other} of the {other_runs} runs at the other "
            "resistances crossed its own mean upward over at least half the window and was read over whole periods.")


def refusal_text(results):
    """The refused runs by cause, and where the settling ones lie."""
    settling = [result for result in results if str(result.get("refused", "")).startswith("settling")]
    others = sum(1 for result in results if result.get("refused")) - len(settling)
    words = []
    if settling:
        labels = sorted({result["label"] for result in settling})
        ohms = sorted({result["ohms"] for result in settling})
        words.append(f"{len(settling)} {'were' if len(settling) > 1 else 'was'} still settling when the current was "
                     f"read, at R = {' and '.join(f'{value:g}' for value in ohms)} ohm, in the rows of {', '.join(labels)}.")
    if others:
        words.append(f"{others} {'were' if others > 1 else 'was'} not off before the switch.")
    return " ".join(words)
