import json
import math
from pathlib import Path

from evrac import rst, spice, tech, tlu
from evrac.handcheck.common import CLAMP, ROOT, RUNS, band, compare, shown
from evrac.spice import read_netlist

CELLS = (CLAMP,)

# the ring of the transient-latchup bench
RING_PF = 200.0
DECOUPLING_PF = 1000.0
RING_UH = 1.3
RING_LEVEL = -2.0
RING_BAND = (0.9, 1.1)

# the supply's 1 uH feeds VDD during the first swing, so the dip reads below the ring alone
DIP_BAND = (0.7, 1.05)

# the study and signoff run the same deck with other model headers
POINT_LEVEL = 10.0
POINT_BAND = (0.99, 1.01)
FINE_STEP_NS = 1.0
SIGNOFF_TLU = ROOT / "build" / "signoff" / "evrac" / "spec" / "tlu"


def ring_hand(ohms=tlu.BENCH_OHMS, level=RING_LEVEL, vdd=tlu.VDD):
    """Ring frequency of 200 pF in series with 1 nF against 1.3 uH, and the lowest VDD after half a period."""
    series = RING_PF * DECOUPLING_PF / (RING_PF + DECOUPLING_PF) * 1e-12
    inductance = RING_UH * 1e-6
    omega = 1 / (inductance * series) ** 0.5
    decay = math.exp(-ohms / (2 * inductance) * math.pi / omega)
    dip = (level - vdd) * series / (DECOUPLING_PF * 1e-12) * (1 + decay)
    return {"series_pf": series * 1e12, "mhz": omega / (2 * math.pi) / 1e6, "decay": decay, "vdd_v": vdd + dip, "dip_v": -dip}


def ring_period(path, start_us=30.0, cycles=3):
    """Mean period in ns of the ring current's first rising zero crossings after the switch, interpolated."""
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"waves: {path} is missing, allowed: a tlu run with waves")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            rows.append((float(words[0]), float(words[5])))
        except (IndexError, ValueError):
            raise tech.EvracError(f"waves: {path} has the line '{line.strip()}', allowed: time and three signals from wrdata")
    crossings = [time - current * (time - earlier) / (current - before)
                 for (time, current), (earlier, before) in zip(rows[1:], rows) if earlier > start_us * 1e-6 and before < 0 <= current]
    if len(crossings) < cycles + 1:
        raise tech.EvracError(f"waves: {path} has {len(crossings)} rising crossings after {start_us} us, allowed: {cycles + 1} or more")
    return (crossings[cycles] - crossings[0]) / cycles * 1e9


def ring(netlist, corner, folder):
    """The bench's ring on the extracted clamp against the hand figures."""
    hand = ring_hand()
    point = tlu.grid_points(CLAMP, Path(netlist).resolve(), "typ", tlu.header(corner), tlu.VDD, tlu.BENCH_OHMS, folder,
                            levels=[RING_LEVEL])[0]
    point["waves"] = True
    result = tlu.run_point(point)
    period = ring_period(Path(result["folder"]) / "waves.txt")
    simulated_mhz = 1e3 / period
    dip = tlu.VDD - result["vddmin"]
    return {**hand, "simulated_mhz": simulated_mhz, "simulated_vdd_v": result["vddmin"], "simulated_dip_v": dip,
            "ratio": compare(simulated_mhz, hand["mhz"], "ring frequency", "MHz", RING_BAND),
            "dip_ratio": compare(dip, hand["dip_v"], "VDD dip", "V", DIP_BAND)}


def tlu_log(folder):
    path = Path(folder) / "tlu.log"
    if not path.is_file():
        raise tech.EvracError(f"tlu: {path} is missing, allowed: the runs of make tlu and of signoff's tlu bench")
    return tlu.read_log(path.read_text(), path)


def study_against_signoff(corner_name, study=tlu.RUNS, signoff_runs=SIGNOFF_TLU):
    """One point of make tlu against the same point of signoff's tlu bench."""
    name = tlu.folder_name({"label": CLAMP, "corner": corner_name, "ohms": tlu.BENCH_OHMS, "level": POINT_LEVEL,
                            "step_ns": tlu.MAX_STEP_NS})
    # signoff's corner folders carry the bench's vdd after the corner's name
    found = sorted(Path(signoff_runs).glob(f"{corner_name}*/{name}"))
    if len(found) != 1:
        raise tech.EvracError(f"tlu: {len(found)} signoff runs of {name} in {signoff_runs}, "
                              "allowed: 1, from signoff run --only spec")
    ours = tlu_log(Path(study) / name)
    theirs = tlu_log(found[0])
    ours["swing"], theirs["swing"] = (log["vddmax"] - log["vddmin"] for log in (ours, theirs))
    ratios = {key: compare(ours[key], theirs[key], key, "V", POINT_BAND) for key in ("vddmax", "swing")}
    return {"corner": corner_name, "level": POINT_LEVEL, "study": ours, "signoff": theirs, "ratios": ratios,
            "latched": (tlu.latched(ours["inom"], ours["ilate"]), tlu.latched(theirs["inom"], theirs["ilate"])),
            "signoff_folder": found[0]}


def fine_step(corners, study=tlu.RUNS):
    """The planted fault's grid at the bench's step, from make tlu, against a fresh run at a 1 ns step."""
    results_path = Path(study) / "results.json"
    if not results_path.is_file():
        raise tech.EvracError(f"tlu: {results_path} is missing, allowed: the output of make tlu")
    try:
        coarse = json.loads(results_path.read_text())
    except ValueError as error:
        raise tech.EvracError(f"tlu: {results_path} cannot be read ({error}), allowed: the output of make tlu")
    netlist = Path(study) / "fault" / tlu.FAULT / "build" / "extracted" / f"{CLAMP}.spice"
    read_netlist(netlist)
    points = []
    for corner_name, corner in corners.items():
        points += tlu.grid_points(CLAMP, netlist.resolve(), corner_name, tlu.header(corner), tlu.VDD, tlu.BENCH_OHMS,
                                  Path(study) / "fine", step_ns=FINE_STEP_NS, label=tlu.FAULT_LABEL)
    return compare_steps(coarse, tlu.run_all(points), corners)


def compare_steps(coarse, fine, corners, label=None):
    """Lowest latching grid level of each corner and polarity at both steps; they must be equal."""
    label = label or tlu.FAULT_LABEL
    found = {}
    for corner_name in corners:
        for sign in (1, -1):
            levels = []
            for results, step in ((coarse, tlu.MAX_STEP_NS), (fine, FINE_STEP_NS)):
                mine = [result for result in results if result.get("label") == label and result.get("corner") == corner_name
                        and result.get("ohms") == tlu.BENCH_OHMS and result.get("step_ns") == step
                        and result["level"] * sign > 0 and abs(result["level"]) in tlu.GRID_V]
                if len(mine) != len(tlu.GRID_V):
                    raise tech.EvracError(f"tlu: {len(mine)} grid runs of {label} at {corner_name} and {step:g} ns, "
                                          f"allowed: {len(tlu.GRID_V)}")
                if any(result.get("refused") for result in mine):
                    raise tech.EvracError(f"tlu: a grid run of {label} at {corner_name} was not off before the switch, "
                                          "allowed: runs that started off")
                levels.append(tlu.lowest(result["level"] for result in mine if result["latched"]))
            if levels[0] != levels[1]:
                raise tech.EvracError(f"step: lowest latching level {tlu.level_text(levels[0])} at {tlu.MAX_STEP_NS} ns and "
                                      f"{tlu.level_text(levels[1])} at {FINE_STEP_NS:g} ns, {corner_name}, allowed: the same grid level")
            found[corner_name, sign] = levels
    return found


def run(folder=RUNS, limits=spice.LIMITS):
    corners = spice.corners(limits)
    typical = spice.typical(corners)
    netlist = ROOT / "build" / "extracted" / f"{CLAMP}.spice"
    read_netlist(netlist)
    return {"ring": ring(netlist, corners[typical], Path(folder) / "tlu" / "ring"), "point": study_against_signoff(typical),
            "step": fine_step(corners)}


def ring_section(figures):
    text = f"""
        The transient-latchup bench switches 200 pF onto VDD through {tlu.BENCH_OHMS} ohm and
        {RING_UH:g} uH, against the 1 nF of decoupling on VDD. The hand frequency is that of the series
        capacitance against the inductance, and the hand dip is the charge that one half period moves
        onto the decoupling, 2 (V0 - VDD) Cs / Cdec, scaled by (1 + d)/2 for the decay d of the series
        resistance over that half period. The simulated figures come from one run of the bench's deck on
        the extracted {CLAMP} at tt, 25 C, with the capacitor at {RING_LEVEL:+g} V, where the clamp stays off.
        The frequency is read from the first three periods of the ring current and the dip from the
        lowest VDD. The supply's 1 uH feeds VDD during the first swing, which makes the dip shallower
        than the ring alone gives. A factor of 2 in either figure falls outside its band."""
    rows = [
        ("series capacitance, 200 pF with 1 nF", f"{figures['series_pf']:.1f} pF"),
        ("hand ring frequency", f"{figures['mhz']:.2f} MHz"),
        ("simulated ring frequency", f"{figures['simulated_mhz']:.2f} MHz"),
        ("ratio, simulated to hand", f"{figures['ratio']:.3f}"),
        ("band", band(RING_BAND)),
        ("decay over half a period, 5 ohm", f"{figures['decay']:.3f}"),
        ("hand lowest VDD", f"{figures['vdd_v']:.3f} V"),
        ("simulated lowest VDD", f"{figures['simulated_vdd_v']:.3f} V"),
        ("ratio of the dips below 1.2 V, simulated to hand", f"{figures['dip_ratio']:.3f}"),
        ("band", band(DIP_BAND)),
    ]
    return rst.section("Transient-latchup ring", text, ("figure", "value"), rows)


def point_section(figures):
    text = f"""
        make tlu (python3 evrac/tlu.py study) and signoff's tlu bench write the same deck, with the
        study's own model header and signoff's. The point at {figures['level']:+g} V and {tlu.BENCH_OHMS} ohm
        at {figures['corner']} is read from both runs' logs, build/tlu/{CLAMP}/{figures['corner']} and
        {shown(figures['signoff_folder'])}.
        The highest VDD and the swing from the highest to the lowest must agree within 1%, and both runs
        must give the same verdict."""
    study, signoff = figures["study"], figures["signoff"]
    rows = [
        ("Inom", f"{study['inom'] * 1e9:.3f} nA", f"{signoff['inom'] * 1e9:.3f} nA", ""),
        ("current at 50 us", f"{study['ilate'] * 1e9:.3f} nA", f"{signoff['ilate'] * 1e9:.3f} nA", ""),
        ("highest VDD", f"{study['vddmax']:.4f} V", f"{signoff['vddmax']:.4f} V", f"{figures['ratios']['vddmax']:.4f}"),
        ("lowest VDD", f"{study['vddmin']:.4f} V", f"{signoff['vddmin']:.4f} V", ""),
        ("swing", f"{study['swing']:.4f} V", f"{signoff['swing']:.4f} V", f"{figures['ratios']['swing']:.4f}"),
        ("latched", *("yes" if value else "no" for value in figures["latched"]), ""),
    ]
    return rst.section("Transient-latchup study against signoff", text, ("figure", "make tlu", "signoff", "ratio"), rows)


def step_section(figures):
    text = f"""
        The planted fault {tlu.FAULT} gives {CLAMP} a feedback nmos, so it latches. Its grid at
        {tlu.BENCH_OHMS} ohm is run again with a maximum step of {FINE_STEP_NS:g} ns against the bench's
        {tlu.MAX_STEP_NS} ns, on the netlist that make tlu extracted from the patched copy, and the lowest
        latching level of each polarity must be the same grid level. A step coarse enough to miss the
        latch moves that level up the grid."""
    rows = [(corner, "+" if sign > 0 else "-", tlu.level_text(levels[0]), tlu.level_text(levels[1]))
            for (corner, sign), levels in figures.items()]
    header = ("corner", "polarity", f"{tlu.MAX_STEP_NS} ns step", f"{FINE_STEP_NS:g} ns step")
    return rst.section("Planted feedback fault at a 1 ns step", text, header, rows)


def sections(figures):
    return ring_section(figures["ring"]) + point_section(figures["point"]) + step_section(figures["step"])


def ratios(figures):
    return [f"ring ratio = {figures['ring']['ratio']:.4f}, dip ratio = {figures['ring']['dip_ratio']:.4f}"]
