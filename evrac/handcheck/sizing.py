import math
import re
from pathlib import Path

from evrac import rst, spice, tech
from evrac.datasheet import sizing as study
from evrac.datasheet.figures import RUNS as SIGNOFF_RUNS
from evrac.datasheet.figures import run_folder
from evrac.handcheck.common import CLAMP, RUNS, band, compare, shown
from evrac.handcheck.leakage import clamp_fingers
from evrac.macromodel.scr_map import CEILING_V
from evrac.tlu.netlist import instance

CELLS = (CLAMP,)

# at 50 mA and above the gate sits within a few percent of VDD, where a swap of gate and drain hardly shows
LEVEL_A = 0.01
INSTANT_NS = 80.0
GATE_FRACTION = 0.9
GATE_NODE = "gate"

# the inverter's through current, the rppd into rc and displacement currents only add to the clamp's, and stay
# below 1% at 10 mA; the transient's tolerance of about 1 mV on the gate moves the hand figure by about 0.4%
INSTANT_BAND = (0.98, 1.03)

# the cell's gate lies a few percent below VDD around 2 V, and each percent takes about 1.5% from the current
CEILING_BAND = (0.9, 1.02)

PROBES = """meas tran gate_at find v(xcell.{node}) at={ns:g}n
meas tran vdd_at find v(vdd) at={ns:g}n
meas tran current_at find i(Vsense) at={ns:g}n
echo "instant_point $&gate_at $&vdd_at $&current_at"
"""

DRAIN_DECK = """* hand check: sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers}, gate at {gate}, drain at {drain:.6g} V
{header}
{sources}
Xhand drain {gate_node} 0 0 sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers}

.control
set num_threads=1
op
let current = -vdrain#branch
echo "drain_current $&current"
quit
.endc
.end
"""


def subcircuit(text, cell, source="netlist"):
    """The lines of one subcircuit of a netlist."""
    found = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s.*?^\.ends\b", re.sub(r"\n\+", " ", text),
                      re.M | re.S | re.I)
    if not found:
        raise tech.EvracError(f"netlist: {source} holds no .subckt {cell}, allowed: a netlist with the cell")
    return found.group(0)


def inverter_nmos(text, source="netlist"):
    """Width and length in um of the inverter's sg13_lv_nmos, from gate to VSS under rc."""
    parts = [part for part in spice.devices(text, "sg13_lv_nmos") if part["nodes"][:3] == ["gate", "rc", "VSS"]]
    lengths = {round(part["l"], 4) for part in parts}
    if len(lengths) != 1:
        raise tech.EvracError(f"netlist: {source} has {len(lengths)} lengths of inverter sg13_lv_nmos, allowed: 1")
    return sum(part["w"] for part in parts), lengths.pop()


def finished(code, folder):
    if code != 0:
        raise tech.EvracError(f"ngspice: exit {code} in {folder}, allowed: a finished run")


def instant_deck(amps, header, includes, instances, ns=INSTANT_NS):
    """The study's deck with the gate, VDD and the current read at one instant before its last line."""
    ending = "echo sizing_done\n"
    deck = study.deck(CLAMP, amps, header, includes, instances)
    return deck.replace(ending, PROBES.format(node=GATE_NODE, ns=ns) + ending)


def read_instant(text, amps, source="log"):
    """Gate, VDD and current at the instant, from a sizing log that also passes the study's own reading."""
    study.read_log(text, amps, source)
    gate, vdd, current = spice.line_numbers(text, "instant_point", 3, source)
    return {"gate": gate, "vdd": vdd, "current": current}


def check_gate(gate, vdd, limit=GATE_FRACTION):
    fraction = gate / vdd if vdd > 0 else math.inf
    if not 0 < fraction <= limit:
        raise tech.EvracError(f"gate: {gate:.4g} V against VDD {vdd:.4g} V, {fraction:.1%}, "
                              f"allowed: above 0 up to {limit:.0%} of VDD")
    return fraction


def drain_deck(header, width, length, fingers, gate, drain):
    """One sg13_lv_nmos with source and bulk at 0 V; a gate of None is tied to the drain."""
    sources = [f"Vdrain drain 0 {drain:.6g}"]
    if gate is not None:
        sources.append(f"Vgate gate 0 {gate:.6g}")
    return DRAIN_DECK.format(width=width, length=length, fingers=fingers, drain=drain, header=header,
                             sources="\n".join(sources), gate="its drain" if gate is None else f"{gate:.6g} V",
                             gate_node="drain" if gate is None else "gate")


def read_drain(text, source="log"):
    spice.refuse_failed_log(text, study.ERRORS, source, "operating point")
    return spice.line_numbers(text, "drain_current", 1, source)[0]


def drain_current(folder, header, width, length, fingers, gate, drain, init=None):
    """Drain current in A of an sg13_lv_nmos in a DC operating point."""
    log, code = spice.fresh_run(folder, "drain", drain_deck(header, width, length, fingers, gate, drain), init)
    current = read_drain(log, Path(folder) / "drain.log")
    finished(code, folder)
    return current


def instant_check(netlist, header, folder, init=None, amps=LEVEL_A):
    """The clamp's current at one instant of a sizing pulse, against one finger at that gate and VDD."""
    folder = Path(folder)
    body = subcircuit(spice.read_netlist(netlist), CLAMP, netlist)
    count, width, length = clamp_fingers(body, netlist)
    inverter_width, inverter_length = inverter_nmos(body, netlist)

    deck = instant_deck(amps, header, [f".include {Path(netlist).resolve()}"], [instance(netlist, CLAMP)])
    log, code = spice.fresh_run(folder / "instant", "sizing", deck, init)
    point = read_instant(log, amps, folder / "instant" / "sizing.log")
    finished(code, folder / "instant")
    fraction = check_gate(point["gate"], point["vdd"])

    finger = drain_current(folder / "finger", header, width, length, 1, point["gate"], point["vdd"], init)
    swapped = drain_current(folder / "swapped", header, width, length, 1, point["vdd"], point["gate"], init)
    inverter = drain_current(folder / "inverter", header, inverter_width, inverter_length, 1, point["vdd"],
                             point["gate"], init)
    per_um = finger / width
    hand = per_um * count * width
    return {"amps": amps, "ns": INSTANT_NS, **point, "fraction": fraction, "fingers": count, "finger_um": (width, length),
            "width_um": count * width, "finger_a": finger, "per_um_a": per_um, "hand_a": hand,
            "swapped_a": swapped * count, "inverter_um": (inverter_width, inverter_length), "inverter_a": inverter,
            "ratio": compare(point["current"] * 1e3, hand * 1e3, "clamp current", "mA", INSTANT_BAND)}


def bracket(points, volts=CEILING_V):
    below = [point for point in points if point["v"] <= volts]
    above = [point for point in points if point["v"] >= volts]
    return below[-1] if below else None, above[0] if above else None


def ceiling_check(netlist, header, folder, init=None, levels=study.LEVELS_A):
    """The study's current at 2 V against a bare nmos of the clamp's width with its gate on its drain at 2 V."""
    folder = Path(folder)
    count, width, length = clamp_fingers(subcircuit(spice.read_netlist(netlist), CLAMP, netlist), netlist)
    includes, instances = [f".include {Path(netlist).resolve()}"], [instance(netlist, CLAMP)]
    points = [study.run_level(folder / "levels" / f"{amps * 1e3:g}mA", CLAMP, amps, header, includes, instances, init)
              for amps in levels]
    read, _ = study.levels_read(points, False)
    at = study.current_at(read)
    if "amps" not in at:
        raise tech.EvracError(f"levels: the current of {CLAMP} at {CEILING_V:g} V is {study.current_words(at)}, "
                              f"allowed: levels whose voltages lie on both sides of {CEILING_V:g} V")
    bare = drain_current(folder / "bare", header, count * width, length, count, None, CEILING_V, init)
    low, high = bracket(read)
    return {"volts": CEILING_V, "points": read, "below": low, "above": high, "study_a": at["amps"], "fingers": count,
            "finger_um": (width, length), "width_um": count * width, "bare_a": bare,
            "ratio": compare(at["amps"] * 1e3, bare * 1e3, "current at 2 V", "mA", CEILING_BAND)}


def run(folder=RUNS, runs=SIGNOFF_RUNS):
    corner = spice.typical(spice.corners(config=None))
    leak = run_folder("leak", corner, runs)
    header = study.header_of(leak)
    netlist = leak / "cells.spice"
    init = Path(runs) / "spice" / ".spiceinit"
    if not init.is_file():
        raise tech.EvracError(f"runs: {init} is missing, allowed: the start-up file that signoff writes beside its runs")
    folder = Path(folder) / CLAMP / "sizing"
    return {"corner": corner, "leak": leak, "folder": folder,
            "instant": instant_check(netlist, header, folder, init),
            "ceiling": ceiling_check(netlist, header, folder, init)}


def milliamps(amps):
    return f"{amps * 1e3:.3f} mA"


def instant_section(figures):
    one = figures["instant"]
    width, length = one["finger_um"]
    inverter_width, inverter_length = one["inverter_um"]
    text = f"""
        The ESD sizing study forces a current pulse of 100 ns with a 10 ns rise into VDD of the unpowered
        {CLAMP}. Its deck is run here at {study.level_words(one['amps'])} on the netlist of signoff's leak run at
        {figures['corner']}, {shown(figures['leak'])}, with that run's model header and signoff's start-up file,
        and the clamp gate (xcell.{GATE_NODE}), VDD and the current into VDD are read at {one['ns']:g} ns. The gate
        must lie at or below {GATE_FRACTION:.0%} of VDD. From 50 mA up it follows VDD within a few percent, and there
        a swap of gate and drain would move the hand figure by only a few percent. The hand figure is the drain
        current of one {width:g} by {length:g} um sg13_lv_nmos finger at that gate and VDD, with source and bulk at
        0 V, in a DC operating point with the same header, per um of width and times the {one['width_um']:g} um of
        the clamp's {one['fingers']} fingers. The cell's current also holds the trigger inverter's through current,
        the current of the rppd into rc, displacement currents and leakage, which all add to the clamp's. The
        inverter's {inverter_width:g} by {inverter_length:g} um nmos passes at most the current given in the table,
        with its gate at VDD, the rppd chain of about 155 kohm passes a few uA, and the displacement currents are
        below 1 uA this late in the pulse. The ratio is therefore expected up to 1% above 1. A gate voltage 1 mV
        off, about the transient's tolerance, moves the hand figure by about 0.4%. A factor of 2 in the width, or
        the gate and drain swapped, falls outside the band. The runs are kept under {shown(figures['folder'])}."""
    rows = [
        ("level, instant", f"{study.level_words(one['amps'])}, {one['ns']:g} ns"),
        ("VDD", f"{one['vdd']:.4f} V"),
        ("clamp gate", f"{one['gate']:.4f} V, {one['fraction']:.1%} of VDD"),
        ("cell current", milliamps(one["current"])),
        (f"one {width:g} by {length:g} um finger at that gate and VDD", f"{one['finger_a'] * 1e6:.1f} uA"),
        ("per um of width", f"{one['per_um_a'] * 1e6:.2f} uA/um"),
        (f"hand figure, times {one['fingers']} fingers of {width:g} um", milliamps(one["hand_a"])),
        ("ratio, cell to hand", f"{one['ratio']:.4f}"),
        ("band", band(INSTANT_BAND)),
        ("hand figure with gate and drain swapped", milliamps(one["swapped_a"])),
        (f"inverter nmos, {inverter_width:g} by {inverter_length:g} um, gate at VDD", f"{one['inverter_a'] * 1e6:.1f} uA"),
    ]
    return rst.section("Clamp current under a sizing pulse", text, ("figure", "value"), rows)


def ceiling_section(figures):
    one = figures["ceiling"]
    width, length = one["finger_um"]
    low, high = one["below"], one["above"]
    text = f"""
        The sizing study reads each cell's current at {one['volts']:g} V on a straight line between the two levels
        whose mean voltages from 70 to 90 ns bracket it. {CLAMP} is run here at every level of the study at
        {figures['corner']}, on the same netlist, header and start-up file as above, and read as the datasheet
        reads it. At these levels the trigger holds the clamp gate close to VDD, so the clamp acts as an nmos with
        its gate on its drain. The second figure is a bare sg13_lv_nmos of the clamp's {one['width_um']:g} um in
        {one['fingers']} fingers of {width:g} by {length:g} um, with source and bulk at 0 V and gate and drain at
        {one['volts']:g} V, in a DC operating point with the same header. The cell's gate lies a few percent below
        VDD, because the inverter's pmos drops part of it, and each percent takes about 1.5% from the current, so the
        ratio is expected a little below 1. The straight line between the levels lies within 1% of the nmos's own
        curve there, and the trigger's other currents are below 0.1% of the clamp's. A factor of 2 in the width of
        either falls outside the band."""
    rows = [
        (f"level below {one['volts']:g} V", f"{study.level_words(low['amps'])} at {low['v']:.3f} V"),
        (f"level above {one['volts']:g} V", f"{study.level_words(high['amps'])} at {high['v']:.3f} V"),
        (f"study, current at {one['volts']:g} V", milliamps(one["study_a"])),
        (f"bare nmos, {one['width_um']:g} by {length:g} um, gate on drain at {one['volts']:g} V", milliamps(one["bare_a"])),
        ("ratio, study to bare nmos", f"{one['ratio']:.4f}"),
        ("band", band(CEILING_BAND)),
    ]
    return rst.section(f"Clamp current at {one['volts']:g} V", text, ("figure", "value"), rows)


def sections(figures):
    return instant_section(figures) + ceiling_section(figures)


def ratios(figures):
    return [f"sizing instant ratio {figures['corner']} = {figures['instant']['ratio']:.4f}",
            f"sizing ratio at {CEILING_V:g} V {figures['corner']} = {figures['ceiling']['ratio']:.4f}"]
