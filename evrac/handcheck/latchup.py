import json
import math
import re
from pathlib import Path

from evrac import rst, spice, tech
from evrac.handcheck.common import CLAMP, ROOT, RUNS, band, compare, shown
from evrac.spice import read_netlist
from evrac.tlu import bench
from evrac.tlu import report as tlu_report
from evrac.tlu import study as tlu_study
from evrac.tlu.netlist import supply_nodes, top_cells

FEEDBACK = "ev_clamp_fb_dh"
CELLS = (CLAMP, FEEDBACK)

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

# the bench's merged netlist against signoff's as extracted, at one latching point
MERGE_BAND = (0.99, 1.01)
MERGED_FIGURES = bench.FIGURES + ("imean",)


def ring_hand(ohms=bench.BENCH_OHMS, level=RING_LEVEL, vdd=bench.VDD):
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
    point = bench.grid_points(CLAMP, Path(netlist).resolve(), "typ", bench.header(corner), bench.VDD, bench.BENCH_OHMS, folder,
                            levels=[RING_LEVEL])[0]
    point["waves"] = True
    result = bench.run_point(point)
    period = ring_period(Path(result["folder"]) / "waves.txt")
    simulated_mhz = 1e3 / period
    dip = bench.VDD - result["vddmin"]
    return {**hand, "simulated_mhz": simulated_mhz, "simulated_vdd_v": result["vddmin"], "simulated_dip_v": dip,
            "ratio": compare(simulated_mhz, hand["mhz"], "ring frequency", "MHz", RING_BAND),
            "dip_ratio": compare(dip, hand["dip_v"], "VDD dip", "V", DIP_BAND)}


def study_against_signoff(corner_name, study=tlu_study.RUNS, signoff_runs=SIGNOFF_TLU):
    """One point of make tlu against the same point of signoff's tlu bench."""
    name = bench.folder_name({"label": CLAMP, "corner": corner_name, "ohms": bench.BENCH_OHMS, "level": POINT_LEVEL,
                            "step_ns": bench.MAX_STEP_NS})
    # signoff's corner folders carry the bench's vdd after the corner's name
    found = sorted(Path(signoff_runs).glob(f"{corner_name}*/{name}"))
    if len(found) != 1:
        raise tech.EvracError(f"tlu: {len(found)} signoff runs of {name} in {signoff_runs}, "
                              "allowed: 1, from signoff run --only spec")
    ours, _ = bench.finished_log(Path(study) / name)
    theirs, _ = bench.finished_log(found[0])
    ours["swing"], theirs["swing"] = (log["vddmax"] - log["vddmin"] for log in (ours, theirs))
    ratios = {key: compare(ours[key], theirs[key], key, "V", POINT_BAND) for key in ("vddmax", "swing")}
    return {"corner": corner_name, "level": POINT_LEVEL, "study": ours, "signoff": theirs, "ratios": ratios,
            "latched": (bench.judged(ours)["latched"], bench.judged(theirs)["latched"]), "signoff_folder": found[0]}


def fine_step(corners, study=tlu_study.RUNS, workers=None):
    """The planted fault's grid at the bench's step, from make tlu, against a fresh run at a 1 ns step."""
    results_path = Path(study) / "results.json"
    if not results_path.is_file():
        raise tech.EvracError(f"tlu: {results_path} is missing, allowed: the output of make tlu")
    try:
        coarse = json.loads(results_path.read_text())
    except ValueError as error:
        raise tech.EvracError(f"tlu: {results_path} cannot be read ({error}), allowed: the output of make tlu")
    netlist = Path(study) / "fault" / tlu_study.FAULT / "build" / "extracted" / f"{CLAMP}.spice"
    read_netlist(netlist)
    points = []
    for corner_name, corner in corners.items():
        points += bench.grid_points(CLAMP, netlist.resolve(), corner_name, bench.header(corner), bench.VDD, bench.BENCH_OHMS,
                                  Path(study) / "fine", step_ns=FINE_STEP_NS, label=tlu_study.FAULT_LABEL)
    return compare_steps(coarse, bench.run_all(points, workers), corners)


def signoff_grid(cell, corners, signoff_runs=SIGNOFF_TLU):
    """signoff's tlu grid of one cell at each corner, judged from its logs, with the netlists, header and vdd of each run.

    The bench ran on its merged netlist, and signoff's own netlist as extracted lies beside it."""
    results, inputs = [], {}
    for corner_name in corners:
        found = sorted(path for path in Path(signoff_runs).glob(f"{corner_name}_vdd_*") if path.is_dir())
        if len(found) != 1:
            raise tech.EvracError(f"tlu: {len(found)} signoff runs at {corner_name} in {signoff_runs}, "
                                  "allowed: 1, from signoff run --only spec")
        folder = found[0]
        vdd = float(re.fullmatch(r".*_vdd_(" + spice.FIGURE + ")", folder.name).group(1))
        inputs[corner_name] = {"netlist": folder / bench.BENCH_NETLIST, "extracted": folder / "cells.spice",
                               "header": folder / "header.spice", "vdd": vdd}
        for point in bench.grid_points(cell, inputs[corner_name]["netlist"], corner_name, "", vdd, bench.BENCH_OHMS, folder):
            log, place = bench.finished_log(point["folder"])
            result = {key: point[key] for key in ("label", "corner", "ohms", "level", "step_ns")}
            result.update(log, log_folder=place)
            result.update(bench.judged(log))
            results.append(result)
    return results, inputs


def fine_signoff(cell, corners, folder, signoff_runs=SIGNOFF_TLU, workers=None):
    """A cell's grid from signoff's tlu run against a fresh run at a 1 ns step on the same netlist and header."""
    coarse, inputs = signoff_grid(cell, corners, signoff_runs)
    points = []
    for corner_name, found in inputs.items():
        for path in (found["netlist"], found["header"]):
            if not path.is_file():
                raise tech.EvracError(f"tlu: {path} is missing, allowed: the netlist and header of signoff's tlu run")
        cells = top_cells(read_netlist(found["netlist"]), found["netlist"])
        if cell not in cells:
            raise tech.EvracError(f"tlu: {found['netlist']} has no top cell {cell}, allowed: the cells of signoff's tlu run")
        head = f".include {found['header'].resolve()}\n"
        points += bench.grid_points(cell, found["netlist"].resolve(), corner_name, head, found["vdd"], bench.BENCH_OHMS,
                                  Path(folder) / "tlu" / "fine", step_ns=FINE_STEP_NS, nodes=supply_nodes(cell, cells[cell]))
    return compare_steps(coarse, bench.run_all(points, workers), corners, cell)


def instance_count(text, cell):
    """The X lines in a cell's own subcircuit."""
    count, inside = 0, False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif first.startswith(".ends"):
            inside = False
        elif inside and first.startswith("x"):
            count += 1
    if not count:
        raise tech.EvracError(f"netlist: no instance in {cell}, allowed: a netlist that holds the cell's devices")
    return count


def agreement(merged, extracted, quantity):
    """Ratio of the merged netlist's figure to that of the netlist as extracted, refused outside MERGE_BAND."""
    ratio = merged / extracted if extracted else math.inf
    low, high = MERGE_BAND
    if not low <= ratio <= high:
        raise tech.EvracError(f"ratio: {ratio:.4f} of merged to extracted {quantity}, allowed: {low} to {high}")
    return ratio


def merged_against_extracted(typical, folder, signoff_runs=SIGNOFF_TLU):
    """The feedback clamp's lowest latching positive grid point of signoff's tlu bench, read from the bench's run on
    the merged netlist, against a second run on signoff's netlist as extracted with the same header and vdd."""
    results, inputs = signoff_grid(FEEDBACK, {typical: None}, signoff_runs)
    found = inputs[typical]
    for path in (found["extracted"], found["netlist"], found["header"]):
        if not path.is_file():
            raise tech.EvracError(f"tlu: {path} is missing, allowed: the netlists and header of signoff's tlu run")
    level = bench.lowest(result["level"] for result in results if result["latched"] and result["level"] > 0)
    if level is None:
        raise tech.EvracError(f"tlu: no positive grid level latched {FEEDBACK} at {typical} in signoff's tlu run, "
                              "allowed: a feedback clamp that latches")
    bench_run = next(result for result in results if result["level"] == level)
    merged = {name: bench_run[name] for name in MERGED_FIGURES}
    extracted_text = read_netlist(found["extracted"])
    cells = top_cells(extracted_text, found["extracted"])
    if FEEDBACK not in cells:
        raise tech.EvracError(f"tlu: {found['extracted']} has no top cell {FEEDBACK}, allowed: the cells of signoff's tlu run")
    head = f".include {found['header'].resolve()}\n"
    point = bench.grid_points(FEEDBACK, found["extracted"].resolve(), typical, head, found["vdd"], bench.BENCH_OHMS,
                            Path(folder) / "tlu" / "merge", levels=[level], nodes=supply_nodes(FEEDBACK, cells[FEEDBACK]))[0]
    again = bench.run_point(point)
    if again["latched"] is not True:
        state = "was refused" if again.get("refused") else "did not latch"
        raise tech.EvracError(f"tlu: {FEEDBACK} at {level:+g} V latched on the merged netlist and {state} as extracted, "
                              "allowed: both latched")
    ratios = {name: agreement(merged[name], again[name], name) for name in MERGED_FIGURES}
    return {"corner": typical, "level": level, "merged": merged, "extracted": {name: again[name] for name in MERGED_FIGURES},
            "ratios": ratios, "bench_folder": bench_run["log_folder"], "folder": Path(again["folder"]),
            "instances": (instance_count(read_netlist(found["netlist"]), FEEDBACK), instance_count(extracted_text, FEEDBACK))}


def compare_steps(coarse, fine, corners, label=None):
    """Lowest latching grid level of each corner and polarity at both steps; they must be equal."""
    label = label or tlu_study.FAULT_LABEL
    found = {}
    for corner_name in corners:
        for sign in (1, -1):
            levels = []
            for results, step in ((coarse, bench.MAX_STEP_NS), (fine, FINE_STEP_NS)):
                mine = [result for result in results if result.get("label") == label and result.get("corner") == corner_name
                        and result.get("ohms") == bench.BENCH_OHMS and result.get("step_ns") == step
                        and result["level"] * sign > 0 and abs(result["level"]) in bench.GRID_V]
                if len(mine) != len(bench.GRID_V):
                    raise tech.EvracError(f"tlu: {len(mine)} grid runs of {label} at {corner_name} and {step:g} ns, "
                                          f"allowed: {len(bench.GRID_V)}")
                if any(result.get("refused") for result in mine):
                    raise tech.EvracError(f"tlu: a grid run of {label} at {corner_name} was refused, "
                                          "allowed: runs that started off and settled")
                levels.append(bench.lowest(result["level"] for result in mine if result["latched"]))
            if levels[0] != levels[1]:
                raise tech.EvracError(f"step: lowest latching level {tlu_report.level_text(levels[0])} at {bench.MAX_STEP_NS} ns and "
                                      f"{tlu_report.level_text(levels[1])} at {FINE_STEP_NS:g} ns, {corner_name}, allowed: the same grid level")
            found[corner_name, sign] = levels
    return found


def state_of(judge, *values):
    try:
        return "latched" if judge(*values) else "not latched"
    except bench.NotOff:
        return "refused"


def mean_against_read_at_50us(corners, signoff_runs=SIGNOFF_TLU):
    """Each grid point of signoff's tlu run, of each clamp at each corner, judged by the mean and by the old read at
    50 us; the two verdicts must agree."""
    points = []
    for cell in CELLS:
        results, _ = signoff_grid(cell, corners, signoff_runs)
        for result in results:
            point = {key: result[key] for key in ("label", "corner", "level", "ilate", "imean", "periods")}
            point["halves"] = result["isecond_half"] - result["ifirst_half"]
            point["mean"] = state_of(bench.judge, result["inom"], result["imean"], result["ifirst_half"], result["isecond_half"])
            point["read_at_50us"] = state_of(bench.judge_at_50us, result["inom"], result["ilate"], result["iswing"])
            points.append(point)
    for point in points:
        if point["mean"] != point["read_at_50us"]:
            raise tech.EvracError(f"verdict: {point['label']} at {point['corner']}, {point['level']:+g} V, "
                                  f"{point['read_at_50us']} by the read at 50 us and {point['mean']} by the mean, "
                                  "allowed: the same verdict")
    return points


def run(folder=RUNS, limits=spice.LIMITS, workers=None):
    corners = spice.corners(limits, config=None)
    typical = spice.typical(corners)
    netlist = ROOT / "build" / "extracted" / f"{CLAMP}.spice"
    read_netlist(netlist)
    return {"ring": ring(netlist, corners[typical], Path(folder) / "tlu" / "ring"), "point": study_against_signoff(typical),
            "merge": merged_against_extracted(typical, folder), "reading": mean_against_read_at_50us(corners),
            "step": {tlu_study.FAULT_LABEL: fine_step(corners, workers=workers),
                     FEEDBACK: fine_signoff(FEEDBACK, corners, folder, workers=workers)}}


def ring_section(figures):
    text = f"""
        The transient-latchup bench switches 200 pF onto VDD through {bench.BENCH_OHMS} ohm and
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
        make tlu (python3 -m evrac.tlu) and signoff's tlu bench write the same deck, with the
        study's own model header and signoff's. The point at {figures['level']:+g} V and {bench.BENCH_OHMS} ohm
        at {figures['corner']} is read from both runs' logs, build/tlu/{CLAMP}/{figures['corner']} and
        {shown(figures['signoff_folder'])}.
        The highest VDD and the swing from the highest to the lowest must agree within 1%, and both runs
        must give the same verdict."""
    study, signoff = figures["study"], figures["signoff"]
    rows = [
        ("Inom", f"{study['inom'] * 1e9:.3f} nA", f"{signoff['inom'] * 1e9:.3f} nA", ""),
        ("current at 50 us", f"{study['ilate'] * 1e9:.3f} nA", f"{signoff['ilate'] * 1e9:.3f} nA", ""),
        ("mean current, 45 to 50 us", f"{study['imean'] * 1e9:.3f} nA", f"{signoff['imean'] * 1e9:.3f} nA", ""),
        ("highest VDD", f"{study['vddmax']:.4f} V", f"{signoff['vddmax']:.4f} V", f"{figures['ratios']['vddmax']:.4f}"),
        ("lowest VDD", f"{study['vddmin']:.4f} V", f"{signoff['vddmin']:.4f} V", ""),
        ("swing", f"{study['swing']:.4f} V", f"{signoff['swing']:.4f} V", f"{figures['ratios']['swing']:.4f}"),
        ("latched", *("yes" if value else "no" for value in figures["latched"]), ""),
    ]
    return rst.section("Transient-latchup study against signoff", text, ("figure", "make tlu", "signoff", "ratio"), rows)


def merge_section(figures):
    merged, extracted = figures["merged"], figures["extracted"]
    text = f"""
        signoff extract writes every finger as a device of its own, so the tlu bench merges the fingers
        of one model with the same nodes and parameters into one instance of m = N before its decks
        include the netlist. A merged instance takes the mean drain and source areas and perimeters of
        its fingers, which keeps their sums, and capacitors and series rppd bodies are kept as extracted.
        This takes {FEEDBACK} from {figures['instances'][1]} instances to {figures['instances'][0]}. The bench
        latched {FEEDBACK} first at {figures['level']:+g} V of the positive grid through {bench.BENCH_OHMS} ohm at
        {figures['corner']}. That point is read from the bench's log in {shown(figures['bench_folder'])} and
        simulated again on signoff's netlist as extracted, with the same header, in
        {shown(figures['folder'])}. The ratio of each measure, merged to extracted, must lie between
        {MERGE_BAND[0]} and {MERGE_BAND[1]}, and both runs must latch. A factor of 2 in any measure falls far
        outside that band. The table shows that the merged netlist gives the latch, its current at 50 us, its
        mean current from 45 to 50 us and the VDD extremes that the bench reports within that band."""
    rows = [
        ("instances in the cell", f"{figures['instances'][0]}", f"{figures['instances'][1]}", ""),
        ("Inom", f"{merged['inom'] * 1e9:.4f} nA", f"{extracted['inom'] * 1e9:.4f} nA", f"{figures['ratios']['inom']:.5f}"),
        ("current at 50 us", f"{merged['ilate'] * 1e3:.4f} mA", f"{extracted['ilate'] * 1e3:.4f} mA",
         f"{figures['ratios']['ilate']:.5f}"),
        ("mean current, 45 to 50 us", f"{merged['imean'] * 1e3:.4f} mA", f"{extracted['imean'] * 1e3:.4f} mA",
         f"{figures['ratios']['imean']:.5f}"),
        ("highest VDD", f"{merged['vddmax']:.4f} V", f"{extracted['vddmax']:.4f} V", f"{figures['ratios']['vddmax']:.5f}"),
        ("lowest VDD", f"{merged['vddmin']:.4f} V", f"{extracted['vddmin']:.4f} V", f"{figures['ratios']['vddmin']:.5f}"),
        ("latched", "yes", "yes", ""),
    ]
    return rst.section("Merged parallel fingers", text, ("figure", "merged, bench", "as extracted", "ratio"), rows)


def step_section(figures):
    text = f"""
        The planted fault {tlu_study.FAULT} gives {CLAMP} a feedback nmos, so it latches, and {FEEDBACK}
        latches by design. The grid of each at {bench.BENCH_OHMS} ohm is run again with a maximum step of
        {FINE_STEP_NS:g} ns against the bench's {bench.MAX_STEP_NS} ns. The fault runs on the netlist that
        make tlu extracted from the patched copy and is set against make tlu's grid. {FEEDBACK} runs on
        the merged netlist and the model header of signoff's tlu run at each corner and is set against
        that run's grid. The lowest latching level of each polarity must be the same grid level at both steps. A
        step coarse enough to miss the latch moves that level up the grid."""
    rows = [(label, corner, "+" if sign > 0 else "-", tlu_report.level_text(levels[0]), tlu_report.level_text(levels[1]))
            for label, found in figures.items() for (corner, sign), levels in found.items()]
    header = ("design", "corner", "polarity", f"{bench.MAX_STEP_NS} ns step", f"{FINE_STEP_NS:g} ns step")
    return rst.section("Feedback clamps at a 1 ns step", text, header, rows)


def current_text(amperes):
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA")):
        if abs(amperes) >= scale:
            return f"{amperes / scale:.4g} {unit}"
    return f"{amperes * 1e9:.4g} nA"


def reading_section(points):
    latched = [point for point in points if point["mean"] == "latched"]
    apart = max(points, key=lambda point: abs(point["imean"] - point["ilate"]))
    settling = max(points, key=lambda point: abs(point["halves"]))
    ringing = sum(1 for point in points if point["periods"])
    text = f"""
        The tlu bench reads the supply current as its mean from {bench.WINDOW_US[0]} to {bench.WINDOW_US[1]} us,
        taken over whole periods where the current still rings, and refuses a run whose two halves differ in
        their means by more than {bench.SETTLING_LIMIT_A * 1e3:g} mA. It read the current at 50 us before and
        refused a run whose current swung by more than {bench.RING_LIMIT_A * 1e3:g} mA from 49 to 50 us. Both
        verdicts are taken here from the same logs and readings of signoff's tlu bench at R = {bench.BENCH_OHMS}
        ohm, for every grid point of {CLAMP} and {FEEDBACK} at both corners, and they must be the same at every
        point. {len(latched)} of the {len(points)} points latched, and at {ringing} of the {len(points)} the current
        crossed its own mean upward over at least half the window and was read over whole periods. The mean and
        the current at 50 us lie furthest apart at
        {apart['label']}, {apart['corner']} and {apart['level']:+g} V, by
        {current_text(abs(apart['imean'] - apart['ilate']))}, and the halves' means lie furthest apart at
        {settling['label']}, {settling['corner']} and {settling['level']:+g} V, by
        {current_text(abs(settling['halves']))}."""
    header = ("design", "corner", "level", "current at 50 us", "mean, 45 to 50 us", "second half less first",
              "by the read at 50 us", "by the mean")
    rows = [(point["label"], point["corner"], f"{point['level']:+g} V", current_text(point["ilate"]),
             current_text(point["imean"]), current_text(point["halves"]), point["read_at_50us"], point["mean"])
            for point in points]
    return rst.section("Mean reading against the read at 50 us", text, header, rows)


def sections(figures):
    return (ring_section(figures["ring"]) + point_section(figures["point"]) + merge_section(figures["merge"])
            + reading_section(figures["reading"]) + step_section(figures["step"]))


def ratios(figures):
    agreeing = sum(1 for point in figures["reading"] if point["mean"] == point["read_at_50us"])
    return [f"ring ratio = {figures['ring']['ratio']:.4f}, dip ratio = {figures['ring']['dip_ratio']:.4f}",
            f"merged to extracted ilate ratio = {figures['merge']['ratios']['ilate']:.5f}",
            f"mean and read at 50 us agree at {agreeing} of {len(figures['reading'])} grid points"]
