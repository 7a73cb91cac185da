from pathlib import Path

from evrac import rst, tech
from evrac.handcheck.common import ROOT, RUNS, band, compare, gate_area
from evrac.handcheck.trigger import (capacitance_curve, capacitor_finger, hand_resistance, head_resistance,
                                     resistor_bodies)
from evrac.spice import corner_models, devices, ngspice, parse_figure, read_netlist

CELL = "ev_clamp_rc_dh_x2"
CELLS = (CELL,)
SUPPLY_V = 1.2

# once the clamp gate is high the timer's nmos holds drive low, and arm falls from VDD through the timer's rppd; the
# hand figure integrates the capacitor's own curve over that swing, and the drive nmos, the release gate and the
# wiring add a little; arm's rise through the weak drive pmos is slower by design and is not the timer's time
TIMER_FRACTION = 0.368
TIMER_BAND = (0.9, 1.3)
BIAS_STEP = 0.05

# the peak of the pulse deck's 10 ns edge: the supply current includes the clamp gate's displacement current and
# the cell's other devices, and the clamp's own wiring drops a little of VDD
PEAK_BAND = (0.9, 1.2)
EDGE_S = 20e-6
ION_WINDOW_S = 30e-9

# the peak is read where the current first reaches this share of it, since a flat top need not cross its own maximum
PEAK_SHARE = 0.9999
TYPICAL = {"process": "tt", "res": "typ", "cap": "typ", "temp": 25}


def capacitor_curve(width, length, folder, kit=tech.DEFAULT_KIT, top=SUPPLY_V, step=BIAS_STEP):
    """The capacitor's curve per area from 0 to top, as (bias, fF/um2) pairs."""
    biases = [round(step * index, 4) for index in range(int(round(top / step)) + 1)]
    return capacitance_curve(width, length, biases, folder, kit)


def discharge_time(resistance, area, curve, supply=SUPPLY_V, fraction=TIMER_FRACTION):
    """Time for a node of the curve's capacitance times area to fall from the supply to the fraction of it through the
    resistance into 0 V: the integral of R C(v) / v over the swing, by the trapezoid rule on the curve's biases."""
    end = fraction * supply
    low, high = min(bias for bias, _ in curve), max(bias for bias, _ in curve)
    if low > end or high < supply:
        raise tech.EvracError(f"curve: biases from {low:g} to {high:g} V, allowed: a curve from "
                              f"{end:.3g} V or lower to {supply:g} V or higher")
    points = [(bias, per_area) for bias, per_area in curve if end < bias < supply]
    for edge in (end, supply):
        below = max((point for point in curve if point[0] <= edge), key=lambda point: point[0])
        above = min((point for point in curve if point[0] >= edge), key=lambda point: point[0])
        share = 0.0 if above[0] == below[0] else (edge - below[0]) / (above[0] - below[0])
        points.append((edge, below[1] + share * (above[1] - below[1])))
    points.sort()
    total = 0.0
    for (v0, c0), (v1, c1) in zip(points, points[1:]):
        total += (v1 - v0) * (c0 / v0 + c1 / v1) / 2
    return resistance * area * 1e-15 * total


def simulate_timer(netlist, hand_ns, folder, kit=tech.DEFAULT_KIT):
    """Time in ns at which arm of the extracted cell, held at VDD with the clamp gate for its operating point, falls to
    36.8% of VDD."""
    netlist = Path(netlist)
    read_netlist(netlist)
    deck = f"""* hand check: arm of {CELL} falling from {SUPPLY_V:g} V with the clamp gate high, tt, 25 C
{corner_models(tech.kit_root(kit))}.include {netlist.resolve()}
Vdd vdd 0 dc {SUPPLY_V:g}
Xdut vdd 0 {CELL}
.ic v(xdut.arm)={SUPPLY_V:g} v(xdut.gate)={SUPPLY_V:g}
.tran {hand_ns / 200:.4g}n {5 * hand_ns:.4g}n
.meas tran crossing when v(xdut.arm)={TIMER_FRACTION * SUPPLY_V:.4f} fall=1
.meas tran timer_ns param='crossing*1e9'
.end
"""
    output, returncode = ngspice(folder, "timer", deck, kit)
    return parse_figure(output, "timer_ns", returncode)


def clamp_fingers(text, source="netlist"):
    """Total width, finger width and length in um of the lv nmos from VDD to VSS gated by the clamp gate."""
    parts = [part for part in devices(text, "sg13_lv_nmos")
             if part["nodes"][1] == "gate" and sorted(part["nodes"][::2][:2]) == ["VDD", "VSS"]]
    shapes = {(round(part["w"] / part["fingers"], 4), round(part["l"], 4)) for part in parts}
    if len(shapes) != 1:
        raise tech.EvracError(f"netlist: {source} has {len(shapes)} finger shapes of clamp nmos from VDD to VSS gated by "
                              "gate, allowed: 1")
    finger, length = shapes.pop()
    return sum(part["w"] for part in parts), finger, length


def simulate_peak(netlist, folder, kit=tech.DEFAULT_KIT):
    """The greatest supply current of the extracted cell in 30 ns after the pulse deck's 10 ns edge, at tt, with VDD
    and the clamp gate at that instant."""
    netlist = Path(netlist)
    read_netlist(netlist)
    deck = f"""* hand check: {CELL} at the peak of the pulse deck's 10 ns edge, tt, 25 C
{corner_models(tech.kit_root(kit))}.include {netlist.resolve()}
Vsource esd 0 pwl(0 0 10u {SUPPLY_V:g} 20u {SUPPLY_V:g} 20.01u 2.5 20.21u 2.5 20.22u {SUPPLY_V:g})
Rsource esd source 50
Vsense source vdd 0
Xdut vdd 0 {CELL}
.tran 0.1n 20.04u 0 0.2n
.control
set num_threads=1
run
meas tran peak_a max i(Vsense) from={EDGE_S} to={EDGE_S + ION_WINDOW_S}
let near = peak_a * {PEAK_SHARE}
meas tran peak_s when i(Vsense)=$&near rise=1 from={EDGE_S} to={EDGE_S + ION_WINDOW_S}
meas tran vdd_v find v(vdd) at=peak_s
meas tran gate_v find v(xdut.gate) at=peak_s
echo "peak_current_a = $&peak_a"
quit
.endc
.end
"""
    output, returncode = ngspice(folder, "peak", deck, kit)
    found = {name: parse_figure(output, name, returncode) for name in ("vdd_v", "gate_v")}
    return {"peak_a": parse_figure(output, "peak_current_a", returncode), **found}


def drain_current(width, length, gate_v, vdd_v, folder, kit=tech.DEFAULT_KIT):
    """The kit's drain current per um of one lv nmos finger of the clamp's shape at the given gate and drain voltage."""
    deck = f"""* hand check: sg13_lv_nmos w={width:g}u l={length:g}u at vgs {gate_v:.4g} V, vds {vdd_v:.4g} V, tt, 25 C
{corner_models(tech.kit_root(kit))}Vd d 0 dc {vdd_v:.6g}
Vg g 0 dc {gate_v:.6g}
Xn d g 0 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1
.op
.control
set num_threads=1
run
let per_um = -i(Vd)/{width:g}
echo "per_um_a = $&per_um"
quit
.endc
.end
"""
    output, returncode = ngspice(folder, "drain", deck, kit)
    return parse_figure(output, "per_um_a", returncode)


def run(folder=RUNS, kit=tech.DEFAULT_KIT):
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    text = read_netlist(netlist)
    folder = Path(folder) / CELL

    # timer time constant from the drawn rppd and capacitor
    bodies = resistor_bodies(gds, CELL, half="upper")
    resistance = hand_resistance(bodies, kit)
    area = gate_area(gds, CELL, oxide="ThickGateOx", half="lower")
    width, length = capacitor_finger(text, netlist, "arm")
    curve = capacitor_curve(width, length, folder / "capacitor", kit)
    hand_ns = discharge_time(resistance, area, curve) * 1e9
    simulated_ns = simulate_timer(netlist, hand_ns, folder / "timer", kit)
    ends = {bias: simulated_ns / (discharge_time(resistance, area, [(0.0, per_area), (SUPPLY_V, per_area)]) * 1e9)
            for bias, per_area in (min(curve), max(curve))}
    timer = {"bodies": len(bodies), "squares": sum(body["squares"] for body in bodies), "resistance_ohm": resistance,
             "area_um2": area, "finger": (width, length), "low_ff_um2": curve[0][1], "high_ff_um2": curve[-1][1],
             "rzspec_ohm_um": head_resistance(kit) * 1e6, "hand_ns": hand_ns, "simulated_ns": simulated_ns,
             "end_ratios": ends, "ratio": compare(simulated_ns, hand_ns, "timer", "ns", TIMER_BAND)}

    # the peak current against the clamp's width at the gate and VDD of that instant
    total, finger, clamp_l = clamp_fingers(text, netlist)
    peak = simulate_peak(netlist, folder / "peak", kit)
    per_um = drain_current(finger, clamp_l, peak["gate_v"], peak["vdd_v"], folder / "drain", kit)
    hand_a = total * per_um
    current = {"width_um": total, "length_um": clamp_l, "finger_um": finger, **peak, "per_um_a": per_um,
               "hand_a": hand_a, "ratio": compare(peak["peak_a"], hand_a, "peak current", "A", PEAK_BAND)}
    return {"timer": timer, "current": current}


def timer_section(figures):
    width, length = figures["finger"]
    text = f"""
        The timer of {CELL} sets the clamp's on-time: once the clamp gate is high, the timer inverter's
        nmos holds drive low, and arm falls from VDD through an rppd serpentine in the upper half off the hv
        capacitor in the lower half. The hand resistance is the kit's sheet resistance times the squares
        drawn in the upper half of build/gds/{CELL}.gds, plus two heads of rzspec over the width for each
        body. The hand time is the integral of R C(v) / v from {SUPPLY_V:g} V down to {TIMER_FRACTION:.1%} of it,
        with C(v) the drawn thick-oxide gate area of the lower half times the small-signal capacitance per area
        of one {width:g} by {length:g} um finger of sg13_hv_nmos, simulated at tt, 25 C in steps of
        {BIAS_STEP * 1e3:g} mV. The extracted netlist is then run at {SUPPLY_V:g} V with arm and the clamp gate
        held at {SUPPLY_V:g} V for its operating point, and the simulated figure is the time at which arm falls
        to {TIMER_FRACTION:.1%} of {SUPPLY_V:g} V. The drive nmos, the release nmos's gate and the wiring add a
        little. The rise of arm through the timer's weak pmos, which keeps the feedback disarmed until the clamp gate
        is off, is slower by design and is not this time. A factor of 2 either way falls outside the band, and
        the table gives the ratio with the capacitance of either end of the curve alone."""
    rows = [
        ("rppd bodies of the upper half, drawn squares", f"{figures['bodies']}, {figures['squares']:.1f}"),
        ("hand resistance", f"{figures['resistance_ohm'] / 1e3:.2f} kohm"),
        ("thick-oxide gate area of the lower half", f"{figures['area_um2']:.2f} um2"),
        ("capacitance per area at 0 and at 1.2 V",
         f"{figures['low_ff_um2']:.3f} and {figures['high_ff_um2']:.3f} fF/um2"),
        (f"hand time to {TIMER_FRACTION:.1%} of {SUPPLY_V:g} V", f"{figures['hand_ns']:.1f} ns"),
        (f"extracted netlist, arm from {SUPPLY_V:g} V", f"{figures['simulated_ns']:.1f} ns"),
        ("ratio, simulated to hand", f"{figures['ratio']:.3f}"),
        (f"ratio with the capacitance at 0 and at {SUPPLY_V:g} V alone",
         " and ".join(f"{ratio:.3f}" for _, ratio in sorted(figures["end_ratios"].items()))),
        ("band", band(TIMER_BAND)),
    ]
    return rst.section("Timer of the x2", text, ("figure", "value"), rows)


def current_section(figures):
    text = f"""
        The extracted {CELL} is run through the pulse deck's stimulus at tt, 25 C: VDD ramped to
        {SUPPLY_V:g} V in 10 us, then 2.5 V in 10 ns behind 50 ohm at 20 us. The simulated figure is the
        greatest supply current in the 30 ns after the edge, and VDD and the clamp gate are read where the
        current first reaches {PEAK_SHARE:.2%} of it. The hand figure is the clamp's extracted width times the kit's drain current per um of
        one {figures['finger_um']:g} by {figures['length_um']:g} um finger of sg13_lv_nmos at that gate
        voltage and VDD, from a DC operating point of the kit's model. The supply current also charges the
        clamp gate and feeds the trigger, and the clamp's wiring drops a little of VDD. A factor of 2 either
        way, or gate and VDD swapped, falls outside the band."""
    rows = [
        ("clamp width, extracted", f"{figures['width_um']:.1f} um"),
        ("VDD and clamp gate at the peak", f"{figures['vdd_v']:.3f} V and {figures['gate_v']:.3f} V"),
        ("kit's drain current per um at that bias", f"{figures['per_um_a'] * 1e6:.1f} uA/um"),
        ("hand figure", f"{figures['hand_a'] * 1e3:.2f} mA"),
        ("extracted netlist, peak supply current", f"{figures['peak_a'] * 1e3:.2f} mA"),
        ("ratio, simulated to hand", f"{figures['ratio']:.3f}"),
        ("band", band(PEAK_BAND)),
    ]
    return rst.section("Peak current of the x2", text, ("figure", "value"), rows)


def sections(figures):
    return timer_section(figures["timer"]) + current_section(figures["current"])


def ratios(figures):
    return [f"x2 timer ratio = {figures['timer']['ratio']:.4f}", f"x2 peak ratio = {figures['current']['ratio']:.4f}"]
