import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from evrac import spice, tech

TEMPLATE = Path(__file__).resolve().with_suffix(".sp")
MODEL = ROOT / "models" / "ev_clamp_ggn_dh_npn.lib"
SUBCKT = "ev_clamp_ggn_dh_npn"
RUNS = ROOT / "build" / "tlp"

MOST_PULSES = 400

LEAST_TEMP_C, MOST_TEMP_C = spice.TEMP_RANGE_C
MOST_AMPLITUDE_A = 10.0

# a snapback is a fall of at least this much below the last peak
DROP_V = 0.05

# a point is quasi-static when the clamp takes the forced current and its voltage is flat in the window
SETTLE_FRACTION = 0.01
SETTLE_V = 0.01

# the on-resistance is fitted on the on-branch from half the highest current up
FIT_FRACTION = 0.5
LEAST_FIT = 3

ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small"
                    r"|unknown subckt|could not find|no such command", re.I | re.M)
NAME = re.compile(r"[a-z]\w*")


def amplitudes(top=0.75, low=10e-6, step=1e-3, knee=0.1, per_decade=20):
    """Pulse currents in A: per_decade a decade up to step, every step up to knee, then per_decade a decade to top."""
    if not 0 < low < step < knee < top <= MOST_AMPLITUDE_A:
        raise tech.EvracError(f"amplitudes: low {low:g}, step {step:g}, knee {knee:g}, top {top:g} A, "
                              f"allowed: 0 < low < step < knee < top <= {MOST_AMPLITUDE_A:g} A")
    values = [low * 10 ** (k / per_decade) for k in range(int(per_decade * math.log10(step / low) + 1e-9))]
    values += [step * k for k in range(1, int(round(knee / step)) + 1)]
    values += [knee * 10 ** (k / per_decade) for k in range(1, int(per_decade * math.log10(top / knee) + 1e-9) + 1)]
    if values[-1] < top * (1 - 1e-9):
        values.append(top)
    return [float(f"{value:.5g}") for value in values]


def check_amplitudes(values):
    values = list(values)
    if not 1 <= len(values) <= MOST_PULSES:
        raise tech.EvracError(f"amplitudes: {len(values)} pulses, allowed: 1 to {MOST_PULSES}")
    for low, high in zip([0.0] + values, values):
        if not low < high <= MOST_AMPLITUDE_A:
            raise tech.EvracError(f"amplitudes: {high!r} A after {low!r} A, allowed: rising, above 0 up to {MOST_AMPLITUDE_A:g} A")
    return values


def check_probes(probes):
    for name in probes:
        if not NAME.fullmatch(name):
            raise tech.EvracError(f"probe: '{name}' is not a name, allowed: a lower-case letter, then letters, digits or _")
    return dict(probes)


def check_temp(temp):
    if temp is not None and not (isinstance(temp, (int, float)) and LEAST_TEMP_C <= temp <= MOST_TEMP_C):
        raise tech.EvracError(f"temp: {temp!r} C, allowed: none, ngspice's nominal 27 C, or {LEAST_TEMP_C:g} to {MOST_TEMP_C:g} C")
    return temp


def deck(model, subckt, values, probes=None, temp=None):
    """The tlp deck for one sweep, with each probe, a name and an ngspice expression, averaged in the window."""
    values = check_amplitudes(values)
    temp = check_temp(temp)
    probes = check_probes(probes or {})
    model = Path(model)
    if not model.is_file():
        raise tech.EvracError(f"model: {model} is missing, allowed: a SPICE file that holds .subckt {subckt}")
    if not re.search(r"^\.subckt\s+" + re.escape(subckt) + r"\s", model.read_text(), re.M | re.I):
        raise tech.EvracError(f"subckt: {model} holds no .subckt {subckt}, allowed: a subcircuit of the model file")
    measures = "".join(f"  meas tran {name} avg {expression} from=70n to=90n\n" for name, expression in probes.items())
    return TEMPLATE.read_text().format(model=model.resolve(), subckt=subckt, amplitudes=" ".join(f"{value:.6g}" for value in values),
                                       probe_measures=measures, probe_values="".join(f" $&{name}" for name in probes),
                                       temperature="" if temp is None else f".temp {temp:g}\n")


def read_log(text, values, probes=(), source="log"):
    """One point for each pulse in the order given, from a log that is neither failed, short nor garbled."""
    values = check_amplitudes(values)
    spice.refuse_failed_log(text, ERRORS, source, "tlp")
    if not re.search(r"^tlp_done\s*$", text, re.M):
        raise tech.EvracError(f"{source}: no tlp_done line, allowed: a tlp run that went through every pulse")
    lines = re.findall(r"^tlp_point\b(.*)$", text, re.M)
    if len(lines) != len(values):
        raise tech.EvracError(f"{source}: {len(lines)} tlp_point lines, allowed: one for each of {len(values)} pulses")
    names = ("amplitude", "v", "vhigh", "vlow", "i", *probes)
    points = []
    for number, (line, amplitude) in enumerate(zip(lines, values), 1):
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            numbers = []
        if len(numbers) != len(names) or not all(math.isfinite(value) for value in numbers):
            raise tech.EvracError(f"{source}: tlp_point {number} is '{line.strip()}', allowed: {len(names)} finite numbers")
        point = dict(zip(names, numbers))
        if abs(point["amplitude"] - amplitude) > 1e-5 * amplitude:
            raise tech.EvracError(f"{source}: tlp_point {number} is for {point['amplitude']:g} A, allowed: {amplitude:g} A")
        point["settled"] = settled(point)
        points.append(point)
    return points


def settled(point):
    current = abs(point["i"] - point["amplitude"]) <= SETTLE_FRACTION * point["amplitude"]
    flat = point["vhigh"] - point["vlow"] <= max(SETTLE_V, SETTLE_FRACTION * abs(point["v"]))
    return current and flat


def run(folder, model=MODEL, subckt=SUBCKT, values=None, probes=None, temp=None):
    """The points of one sweep, run with one ngspice thread in its own folder."""
    values = check_amplitudes(values if values is not None else amplitudes())
    probes = check_probes(probes or {})
    text = deck(model, subckt, values, probes, temp)
    _, code = spice.ngspice(folder, "tlp", text, init=False)
    log = Path(folder) / "tlp.log"
    points = read_log(log.read_text(), values, probes, log)
    if code != 0:
        raise tech.EvracError(f"ngspice: exit {code} in {folder}, allowed: a finished run")
    return points


def snapbacks(points, drop=DROP_V):
    """Indices of each peak that the voltage then falls below by more than drop, in order of current."""
    peaks = []
    peak, valley, falling = 0, 0, False
    for index, point in enumerate(points):
        if not falling:
            if point["v"] >= points[peak]["v"]:
                peak = index
            elif point["v"] < points[peak]["v"] - drop:
                peaks.append(peak)
                valley, falling = index, True
        elif point["v"] <= points[valley]["v"]:
            valley = index
        elif point["v"] > points[valley]["v"] + drop:
            peak, falling = index, False
    return peaks


def figures(points, drop=DROP_V):
    """Trigger, holding point and on-resistance of one sweep, from its quasi-static points."""
    steady = [point for point in points if point["settled"]]
    if not steady:
        raise tech.EvracError(f"sweep: none of {len(points)} pulses settled, allowed: a sweep with quasi-static points")
    peaks = snapbacks(steady, drop)
    if not peaks:
        raise tech.EvracError(f"sweep: no fall of {drop:g} V after a peak up to {steady[-1]['i']:.4g} A, "
                              "allowed: a sweep that snaps back")
    trigger = steady[peaks[0]]
    branch = steady[peaks[0] + 1:]
    hold = min(branch, key=lambda point: point["v"])
    top = max(point["i"] for point in steady)
    fit = [point for point in branch if point["i"] >= FIT_FRACTION * top]
    if len(fit) < LEAST_FIT:
        raise tech.EvracError(f"sweep: {len(fit)} on-branch points from {FIT_FRACTION:g} of {top:.4g} A up, "
                              f"allowed: at least {LEAST_FIT}")
    mean_i = sum(point["i"] for point in fit) / len(fit)
    mean_v = sum(point["v"] for point in fit) / len(fit)
    spread = sum((point["i"] - mean_i) ** 2 for point in fit)
    slope = sum((point["i"] - mean_i) * (point["v"] - mean_v) for point in fit) / spread
    if slope <= 0:
        raise tech.EvracError(f"on-resistance: {slope:.4g} ohm from {fit[0]['i']:.4g} to {fit[-1]['i']:.4g} A, allowed: above 0")
    return {
        "trigger_v": trigger["v"], "trigger_a": trigger["i"],
        "hold_v": hold["v"], "hold_a": hold["i"],
        "on_ohm": slope, "fit_a": (fit[0]["i"], fit[-1]["i"]), "fit_points": len(fit),
        "peaks": [steady[index] for index in peaks],
        "unsettled": [point["amplitude"] for point in points if not point["settled"]],
        "pulses": len(points),
    }


def main(argv):
    if len(argv) not in (0, 2):
        raise tech.EvracError(f"arguments: {' '.join(argv)}, allowed: none, or MODEL SUBCKT")
    model, subckt = (Path(argv[0]), argv[1]) if argv else (MODEL, SUBCKT)
    folder = RUNS / subckt
    found = figures(run(folder, model, subckt))
    print(f"trigger_v = {found['trigger_v']:.4f}\ntrigger_a = {found['trigger_a']:.4g}\n"
          f"hold_v = {found['hold_v']:.4f}\nhold_a = {found['hold_a']:.4g}\non_ohm = {found['on_ohm']:.4f}")
    print(f"on-resistance fitted on {found['fit_points']} points from {found['fit_a'][0]:.4g} to {found['fit_a'][1]:.4g} A, "
          f"{len(found['unsettled'])} of {found['pulses']} pulses unsettled, run in {folder}")
    return 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
