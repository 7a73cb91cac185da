import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from evrac import spice, tech

TEMPLATE = Path(__file__).resolve().with_suffix(".sp")
MODEL = ROOT / "models" / "ev_scr_qn_dh_scr.lib"
PLAIN = "ev_scr_qn_dh_scr"
INSERTED = "ev_scr_qn_dh_scr_qn"
RUNS = ROOT / "build" / "scr_hold"

# the inserted NPN's share of the cathode's electrons, from none to past the last share that latches by 3 A
SHARES = (0.0, 0.25, 0.5, 0.75, 0.8, 0.85, 0.9, 0.95, 0.97, 0.98, 0.99)

LOW_A = 1e-5
TOP_A = 3.0
STEPS = 2000

# 25 C, and 125 C of the slow corner
TEMP_C = 25.0
LEAST_TEMP_C, MOST_TEMP_C = spice.TEMP_RANGE_C

# the sweep must reach 3 A, because below that a share that latches late still reads its avalanche voltage
LEAST_TOP_A = 3.0
MOST_TOP_A = 10.0
LEAST_STEPS = 100
MOST_STEPS = 20000

# a latch is a fall of more than this below the last peak; the avalanche branch dips by less
LATCH_DROP_V = 0.5

# the current through the probe against the forced current
FORCED_FRACTION = 1e-3


tlp = spice.bench_module("tlp")

# the tlp bench's errors, and a DC point that no stepping could reach
ERRORS = re.compile(tlp.ERRORS.pattern + r"|gmin stepping failed", re.I | re.M)


def check_sweep(low=LOW_A, top=TOP_A, steps=STEPS):
    if not (isinstance(steps, int) and LEAST_STEPS <= steps <= MOST_STEPS):
        raise tech.EvracError(f"steps: {steps!r}, allowed: a whole number from {LEAST_STEPS} to {MOST_STEPS}")
    if not (isinstance(top, (int, float)) and LEAST_TOP_A <= top <= MOST_TOP_A):
        raise tech.EvracError(f"top: {top!r} A, allowed: {LEAST_TOP_A:g} to {MOST_TOP_A:g} A")
    if not (isinstance(low, (int, float)) and 0 < low < top / 10):
        raise tech.EvracError(f"low: {low!r} A, allowed: above 0 and below a tenth of the top, {top / 10:g} A")
    return {"low": low, "top": top, "steps": steps}


def check_share(share):
    if share is not None and not (isinstance(share, (int, float)) and 0 <= share < 1):
        raise tech.EvracError(f"share: {share!r}, allowed: none, or 0 up to below 1")
    return share


def check_temp(temp):
    if not (isinstance(temp, (int, float)) and LEAST_TEMP_C <= temp <= MOST_TEMP_C):
        raise tech.EvracError(f"temp: {temp!r} C, allowed: {LEAST_TEMP_C:g} to {MOST_TEMP_C:g} C")
    return temp


def forced(sweep):
    """The current forced at each point, up and back down."""
    low, top, steps = sweep["low"], sweep["top"], sweep["steps"]
    up = [low * (top / low) ** (index / steps) for index in range(steps + 1)]
    return up + up[-2::-1]


def deck(model, subckt, share=None, sweep=None, temp=TEMP_C, beside=""):
    """The sweep's deck; beside holds more lines on the anode node dut, such as a cell's extracted netlist."""
    sweep = check_sweep(**(sweep or {}))
    share = check_share(share)
    temp = check_temp(temp)
    model = Path(model)
    if not model.is_file():
        raise tech.EvracError(f"model: {model} is missing, allowed: a SPICE file that holds .subckt {subckt}")
    if not re.search(r"^\.subckt\s+" + re.escape(subckt) + r"\s", model.read_text(), re.M | re.I):
        raise tech.EvracError(f"subckt: {model} holds no .subckt {subckt}, allowed: a subcircuit of the model file")
    instance = "" if share is None else f" share={share:.6g}"
    return TEMPLATE.read_text().format(model=model.resolve(), subckt=subckt, instance=instance, increment=1 / sweep["steps"],
                                       temp=temp, beside=beside, **sweep)


def read_log(text, source="log"):
    spice.refuse_failed_log(text, ERRORS, source, "scr_hold")
    if not re.search(r"^scr_hold_done\s*$", text, re.M):
        raise tech.EvracError(f"{source}: no scr_hold_done line, allowed: a run that went through the whole sweep")


def read_points(text, sweep=None, source="data"):
    """Current and voltage of every point, up and back down, from the wrdata lines of one run."""
    sweep = check_sweep(**(sweep or {}))
    currents = forced(sweep)
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != len(currents):
        raise tech.EvracError(f"{source}: {len(lines)} points, allowed: {len(currents)}, {sweep['steps']} steps each way and the top")
    points = []
    for number, (line, current) in enumerate(zip(lines, currents), 1):
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            numbers = []
        if len(numbers) != 4 or not all(math.isfinite(value) for value in numbers):
            raise tech.EvracError(f"{source}: point {number} is '{line.strip()}', allowed: 4 finite numbers")
        if abs(numbers[1] - current) > FORCED_FRACTION * current:
            raise tech.EvracError(f"{source}: point {number} carries {numbers[1]:.6g} A, allowed: the forced {current:.6g} A")
        points.append({"i": numbers[1], "v": numbers[3]})
    return points


def run(folder, model=MODEL, subckt=PLAIN, share=None, sweep=None, temp=TEMP_C, beside=""):
    """The points of one sweep, run with one ngspice thread in its own folder."""
    text = deck(model, subckt, share, sweep, temp, beside)
    _, code = spice.ngspice(folder, "scr_hold", text, init=False)
    log = Path(folder) / "scr_hold.log"
    read_log(log.read_text(), log)
    if code != 0:
        raise tech.EvracError(f"ngspice: exit {code} in {folder}, allowed: a finished run")
    data = Path(folder) / "hold.txt"
    if not data.is_file():
        raise tech.EvracError(f"data: {data} is missing, allowed: the wrdata file of a finished run")
    return read_points(data.read_text(), sweep, data)


def figures(points, drop=LATCH_DROP_V):
    """Trigger and holding point of one sweep; a sweep that never snaps back by its top reads as no latch."""
    if len(points) < 3 or len(points) % 2 == 0:
        raise tech.EvracError(f"sweep: {len(points)} points, allowed: an odd count of at least 3, up and back down")
    middle = len(points) // 2
    up, down = points[:middle + 1], points[middle:]
    peaks = tlp.snapbacks(up, drop)
    if not peaks:
        peak = max(up, key=lambda point: point["v"])
        return {"latched": False, "top_a": up[-1]["i"], "top_v": up[-1]["v"], "peak_v": peak["v"], "peak_a": peak["i"]}

    # down from the top along the on-branch, until the voltage rises by more than drop above its least
    least = down[0]
    for count, point in enumerate(down[1:], 1):
        if point["v"] > least["v"] + drop:
            break
        least = min(least, point, key=lambda candidate: candidate["v"])
    else:
        raise tech.EvracError(f"sweep: the on-branch runs down to {down[-1]['i']:.4g} A, allowed: a branch that ends inside the sweep")
    trigger = up[peaks[0]]
    return {"latched": True, "trigger_v": trigger["v"], "trigger_a": trigger["i"], "hold_v": least["v"], "hold_a": least["i"],
            "top_a": up[-1]["i"], "top_v": up[-1]["v"], "branch": down[:count]}


def text(found):
    if not found["latched"]:
        return f"no latch by {found['top_a']:.3g} A, {found['top_v']:.3f} V there"
    return f"{found['hold_v']:.3f} V at {found['hold_a'] * 1e3:.1f} mA"


def main(argv):
    if len(argv) > 1:
        raise tech.EvracError(f"arguments: {' '.join(argv)}, allowed: none, or MODEL")
    model = Path(argv[0]) if argv else MODEL
    print(f"{PLAIN}: {text(figures(run(RUNS / PLAIN, model, PLAIN)))}")
    for share in SHARES:
        folder = RUNS / f"{INSERTED}_share{share:g}"
        print(f"{INSERTED} share={share:g}: {text(figures(run(folder, model, INSERTED, share)))}")
    print(f"runs in {RUNS}")
    return 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
