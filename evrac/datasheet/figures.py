import re
from dataclasses import dataclass
from pathlib import Path

from evrac import spice, tech

ROOT = Path(__file__).resolve().parent.parent.parent

SCRATCH = ROOT / "build" / "datasheet"
RUNS = ROOT / "build" / "signoff" / "evrac"
CONFIG = ROOT / "signoff" / "evrac.toml"
INCLUDE = "signoff/evrac.limits.toml"

CELL = "ev_clamp_rc_dh"
X2 = "ev_clamp_rc_dh_x2"
FEEDBACK = "ev_clamp_fb_dh"
CLAMPS = (CELL, X2, FEEDBACK)
GROUNDED = "ev_clamp_ggn_dh"
SCR = "ev_scr_qn_dh"
PAD = "sg13g2_IOPadVdd"
PAD_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"

# bench, figure after the cell's name, words, unit
ROWS = (
    ("leak", "na", "off-state supply current at 1.2 V", "nA"),
    ("ramp", "ipk_ua", "peak supply current, 0 to vdd in 10 us", "uA"),
    ("pulse", "ion_ma", "peak current in the first 30 ns, 10 ns edge", "mA"),
    ("pulse", "hold_ns", "time above 5 mA, 10 ns edge", "ns"),
    ("pulse", "crossings", "passes through 5 mA, 10 ns edge", "times"),
    ("pulse", "vpk_v", "peak VDD, 10 ns edge", "V"),
    ("pulse", "on_ns", "time above 5 mA to 24 us, 10 ns edge", "ns"),
    ("pulse", "run_crossings", "passes through 5 mA to 24 us, 10 ns edge", "times"),
    ("pulse", "end_ua", "supply current from 23 to 24 us, 10 ns edge", "uA"),
    ("pulse", "release_v", "peak VDD after the release, 10 ns edge", "V"),
    ("edge", "ion_ma", "peak current in the first 30 ns, 1 ns edge", "mA"),
    ("window", "window_ion_ma", "peak current over the pulse, slowest rise of the window", "mA"),
    ("edge", "hold_ns", "time above 5 mA, 1 ns edge", "ns"),
    ("edge", "crossings", "passes through 5 mA, 1 ns edge", "times"),
    ("edge", "vpk_v", "peak VDD, 1 ns edge", "V"),
    ("tlu", "latched", "grid points latched, 200 pF through 5 ohm", "runs"),
    ("tlu", "pos_v", "lowest latching level, positive", "V"),
    ("tlu", "neg_v", "lowest latching level, negative", "V"),
    ("tlu", "vddpk_v", "highest VDD over the grid", "V"),
)
PAD_FIGURES = {("leak", "na"): "io_clamp_na"}

# the figures of the cells without a trigger on the kit's models; their turn-on rests on the macromodels
GROUNDED_ROWS = (
    ("leak", "na", "leakage at 1.2 V", "nA"),
    ("ramp", "ipk_ua", "ramp peak, 0 to vdd in 10 us", "uA"),
    ("pulse", "ion_ma", "kit models: current in 30 ns, 10 ns edge", "mA"),
    ("pulse", "vpk_v", "kit models: VDD peak, 10 ns edge", "V"),
    ("edge", "ion_ma", "kit models: current in 30 ns, 1 ns edge", "mA"),
    ("edge", "vpk_v", "kit models: VDD peak, 1 ns edge", "V"),
    ("scr_hold", "least_v", "macromodel: least on-branch voltage", "V"),
)

# the benches that run the SCR
SCR_BENCHES = ("leak", "ramp", "scr_hold")

NO_RELEASE = "no release"
FIGURE = re.compile(r"^(\w+)\s*=\s*(" + spice.FIGURE + r")(?=\s|$)", re.M)
GUARD = re.compile(r"^(\w+) draws over 1 uA before the edge: no figure", re.M)
NOT_OFF = re.compile(r"^(\w+): (\d+) runs refused, first at \S+ V \((\w+):", re.M)
TLU_REFUSALS = {"iswing": "still rang when the current was read", "settling": "were still settling when the current was read"}


@dataclass(frozen=True)
class Refusal:
    """A figure that a bench's 1 uA guard withheld, with the sentence that says why."""
    cell: str
    bench: str
    corner: str
    sentence: str

    def __str__(self):
        return "1 uA guard"


def limits(figure, path=spice.LIMITS):
    """The locked rows' bounds on a figure, as words, with the corners a row is limited to."""
    table = spice.read_limits(path)
    try:
        words = [bound_words(row) for row in table.get("spec", []) if row.get("figure") == figure]
    except (KeyError, TypeError, AttributeError) as error:
        raise tech.EvracError(f"limits: {path} cannot be read ({type(error).__name__}: {error}), allowed: signoff's limits file")
    return ", ".join(words) or "none"


def limit_rows(cells=CLAMPS, locked=spice.LIMITS, project=CONFIG):
    """Every row of the locked and the project's specification on a clamp or on the pad clamp."""
    names = tuple(f"{cell}_" for cell in cells) + ("io_clamp_",)
    found = []
    for path, source in ((locked, "locked"), (project, "project")):
        table = spice.read_limits(path)
        try:
            for row in table.get("spec", []):
                figure = row["figure"].split(".", 1)[-1]
                if figure.startswith(names):
                    found.append((row["name"], row["figure"], bound_words(row), source))
        except (KeyError, TypeError, AttributeError) as error:
            raise tech.EvracError(f"limits: {path} cannot be read ({type(error).__name__}: {error}), allowed: a signoff specification")
    return found


def bounds(cell, locked=spice.LIMITS, project=CONFIG):
    """The bounds of every row on a cell's figures that gates, as (bench, suffix): [(name, min, max, corners)]."""
    found = {}
    for path in (locked, project):
        table = spice.read_limits(path)
        try:
            for row in table.get("spec", []):
                bench, _, name = row["figure"].partition(".")
                if row.get("stretch") or not name.startswith(f"{cell}_"):
                    continue
                suffix = name[len(cell) + 1:]
                found.setdefault((bench, suffix), []).append((row["name"], row.get("min"), row.get("max"),
                                                              row.get("corners")))
        except (KeyError, TypeError, AttributeError) as error:
            raise tech.EvracError(f"limits: {path} cannot be read ({type(error).__name__}: {error}), allowed: a signoff specification")
    return found


def misses(values, rows, corners):
    """The rows that a set of figures by (bench, suffix, corner) does not meet, by name; a withheld figure misses."""
    missed = []
    for (bench, suffix), entries in rows.items():
        for name, low, high, only in entries:
            for corner in only or corners:
                value = values.get((bench, suffix, corner))
                if not isinstance(value, float) or (low is not None and value < low) or (high is not None and value > high):
                    missed.append(name)
                    break
    return sorted(set(missed))


def run_folder(bench, corner, runs=RUNS):
    """The folder of one bench run that signoff kept, for a corner with or without its vdd suffix."""
    found = sorted(path for path in (Path(runs) / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if len(found) != 1:
        raise tech.EvracError(f"runs: {len(found)} folders of bench {bench} at {corner} under {runs}/spec, allowed: 1, from signoff run --only spec")
    return found[0]


def bench_log(bench, corner, runs=RUNS):
    """What a deck and its post step, or a command, printed at one corner."""
    folder = run_folder(bench, corner, runs)
    log = folder / "run.log"
    if not log.is_file() and (folder / "command.log").is_file():
        log = folder / "command.log"
    if not log.is_file():
        raise tech.EvracError(f"runs: {log} is missing, allowed: the log of a finished signoff run")
    text = log.read_text()
    if (folder / "post.log").is_file():
        text += "\n" + (folder / "post.log").read_text()
    return text


def refusals(text, bench, corner, values):
    """The cells that a bench's 1 uA guard refused, by name."""
    found = {}
    for match in GUARD.finditer(text):
        cell = match.group(1)
        before = values.get(f"{cell}_before_a")
        amount = f"{before * 1e6:.3g} uA" if before is not None else "over 1 uA"
        found[cell] = Refusal(cell, bench, corner, f"At {corner}, {cell} drew {amount} in the 5 us before the edge "
                                                    f"of the {bench} bench, so the bench printed no figure for it.")
    for match in NOT_OFF.finditer(text):
        cell, count, measure = match.groups()
        why = TLU_REFUSALS.get(measure, "drew over 1 uA before the switch closed")
        found[cell] = Refusal(cell, bench, corner, f"At {corner}, {count} transient-latchup runs of {cell} {why}, "
                                                    "so the bench printed no figure for it.")
    return found


def lookup(text, values, name, bench, corner):
    if name in values:
        return values[name]
    garbled = re.search(r"^" + re.escape(name) + r"\s*=\s*(\S*)", text, re.M)
    if garbled:
        raise tech.EvracError(f"runs: bench {bench} at {corner} printed {name} as '{garbled.group(1)}', allowed: a number")
    said = re.search(r"^\s*(error\b.*?)\s*$", text, re.M | re.I)
    told = f" (its log says '{said.group(1)[:160]}')" if said else ""
    raise tech.EvracError(f"runs: bench {bench} at {corner} printed no {name}{told}, allowed: a run of the current benches")


def figure(bench, name, corner, runs=RUNS):
    text = bench_log(bench, corner, runs)
    return lookup(text, {key: float(value) for key, value in FIGURE.findall(text)}, name, bench, corner)


def cell_figure(bench, cell, suffix, corner, runs=RUNS):
    """One cell's figure, or the refusal that a 1 uA guard printed in its place, or NO_RELEASE where the post step saw
    no release."""
    text = bench_log(bench, corner, runs)
    values = {key: float(value) for key, value in FIGURE.findall(text)}
    refused = refusals(text, bench, corner, values)
    name = f"{cell}_{suffix}"
    if name not in values and cell in refused:
        return refused[cell]
    if name not in values and suffix == "release_v" and re.search(r"^" + re.escape(cell) + r": no release\b", text, re.M):
        return NO_RELEASE
    return lookup(text, values, name, bench, corner)


def netlist_source(folder, cell):
    """Whether signoff simulated a cell's extracted netlist or its schematic, from the head of cells.spice."""
    path = Path(folder) / "cells.spice"
    text = path.read_text() if path.is_file() else ""
    found = re.search(r"^\*\s*" + re.escape(cell) + r"(,\s*extracted by \S+)?\s*$", text, re.M)
    if not found:
        raise tech.EvracError(f"runs: {path} names no {cell}, allowed: the cells that signoff simulated")
    return "extracted" if found.group(1) else "schematic"


def schematic_devices(path=ROOT / "cells" / f"{CELL}.spice", cell=None, empty=False):
    """Each device of the schematic as its name, model and size, in the schematic's order; none only where empty."""
    text = spice.read_netlist(path)
    found = []
    for model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd"):
        for part in spice.devices(text, model):
            fingers = f", {part['fingers']} fingers" if part["fingers"] > 1 else ""
            found.append((part["name"], model, f"w {part['w']:g} um, l {part['l']:g} um{fingers}"))
    if not found and not empty:
        raise tech.EvracError(f"schematic: {path} holds no device, allowed: the schematic of {cell or Path(path).stem}")
    order = text.index
    return sorted(found, key=lambda device: order(device[0] + " "))


def hand_tau():
    """The hand time constant that doc/hand_checks.rst gives."""
    text = (ROOT / "doc" / "hand_checks.rst").read_text()
    found = re.search(r"^hand time constant\s+(" + spice.FIGURE + r") ns", text, re.M)
    if not found:
        raise tech.EvracError("hand checks: doc/hand_checks.rst gives no hand time constant, allowed: the output of make handcheck")
    return float(found.group(1))


def x2_target(path=spice.LIMITS):
    """The least ion that the locked rows ask of the x2 over both edge benches."""
    table = spice.read_limits(path)
    bounds = [row["min"] for row in table.get("spec", []) if row.get("figure") in (f"pulse.{X2}_ion_ma", f"edge.{X2}_ion_ma")
              and isinstance(row.get("min"), (int, float))]
    if not bounds:
        raise tech.EvracError(f"limits: {path} has no min on pulse.{X2}_ion_ma or edge.{X2}_ion_ma, allowed: the locked x2 rows")
    return float(max(bounds))


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def shown(value):
    return number(value) if isinstance(value, float) else str(value)


def bound_words(row):
    bounds = [f"{side} {number(row[key])}" for key, side in (("min", "at least"), ("max", "at most")) if key in row]
    where = f" ({', '.join(corner.split('_')[0] for corner in row['corners'])})" if "corners" in row else ""
    return (" and ".join(bounds) or "recorded only") + where


def listed(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def corner_word(corner):
    return corner.split("_")[0]
