import importlib.util
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from evrac import tech

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "evrac.limits.toml"
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "evrac.toml"

# the kit's corner sections: cornerMOSlv.lib and cornerMOShv.lib, cornerRES.lib and cornerCAP.lib
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")

# the temperatures that a corner or a bench may take
TEMP_RANGE_C = (-55.0, 150.0)
BENCHES = Path(__file__).resolve().parent.parent / "benches"
MODELS = "libs.tech/ngspice/models"
FIGURE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

# the stimulus of benches/leak.sp, since a clamp's DC operating point is not trusted
LEAK_DECK = """* leakage of {cell} at {corner}, {vdd} V
{models}.include {netlist}
Vdd vdd 0 pwl(0 0 100u {vdd})
Xdut {nodes} {cell}
.tran 1u 1m
.meas tran isupply find i(Vdd) at=1m
.meas tran leak_na param='-isupply*1e9'
.end
"""


def corner_models(root, process="tt", res="typ", temp=25, cap="typ"):
    models = root / MODELS
    return (f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".lib {models}/cornerMOShv.lib mos_{process}\n"
            f".lib {models}/cornerRES.lib res_{res}\n"
            f".lib {models}/cornerCAP.lib cap_{cap}\n"
            f".temp {temp}\n")


def ngspice(folder, name, deck, kit=tech.DEFAULT_KIT, init=True):
    """Runs one deck with one thread in its own folder; returns the output and exit code.

    Without init the start-up file is the caller's, as under signoff, which points ngspice at its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        root = tech.kit_root(kit)
        (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=root / "libs.tech/ngspice/osdi"))
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    return run.stdout, run.returncode


def fresh_run(folder, name, deck, start=None):
    """One deck in an emptied folder, with the given start-up file, such as signoff's, or the project's own; the log
    and the exit code."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if start:
        shutil.copy(start, folder / ".spiceinit")
    _, code = ngspice(folder, name, deck, init=not start)
    return (folder / f"{name}.log").read_text(), code


def line_numbers(text, word, count, source="log"):
    """The numbers of the one line of a log that begins with word, count of them and each finite."""
    lines = re.findall(r"^" + re.escape(word) + r"\b(.*)$", text, re.M)
    if len(lines) != 1:
        raise tech.EvracError(f"{source}: {len(lines)} {word} lines, allowed: one")
    try:
        numbers = [float(value) for value in lines[0].split()]
    except ValueError:
        numbers = []
    if len(numbers) != count or not all(math.isfinite(value) for value in numbers):
        raise tech.EvracError(f"{source}: {word} is '{lines[0].strip()}', allowed: {count} finite numbers")
    return numbers


def parse_figure(output, name, returncode=0):
    found = re.search(r"^" + re.escape(name) + r"\s*=\s*(" + FIGURE + r")\s*$", output, re.M)
    if returncode != 0 or not found:
        raise tech.EvracError(f"ngspice: no '{name} = number' line (exit {returncode}), allowed: a finished run")
    return float(found.group(1))


def bench_module(name, folder=BENCHES):
    """A bench script of benches/ as a module, loaded once for the whole process."""
    key = f"evrac_bench_{name}"
    if key not in sys.modules:
        path = Path(folder) / f"{name}.py"
        if not path.is_file():
            raise tech.EvracError(f"bench: {path} is missing, allowed: a bench script in {folder}")
        found = importlib.util.spec_from_file_location(key, path)
        module = importlib.util.module_from_spec(found)
        sys.modules[key] = module
        found.loader.exec_module(module)
    return sys.modules[key]


def refuse_failed_log(text, errors, source, bench):
    """Refuses an empty log, or one in which ngspice printed a line that the errors pattern finds."""
    if not text or not text.strip():
        raise tech.EvracError(f"{source}: empty, allowed: the log of a finished {bench} run")
    failed = errors.search(text)
    if failed:
        raise tech.EvracError(f"{source}: ngspice printed '{failed.group(0).strip()}', allowed: a run with no error")


def read_netlist(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise tech.EvracError(f"netlist: {path} is missing, allowed: the output of signoff extract")
    return path.read_text()


def read_toml(path, what, allowed):
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"{what}: {path} is missing, allowed: the project's {allowed}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise tech.EvracError(f"{what}: {path} cannot be read ({type(error).__name__}: {error}), allowed: {allowed}")


def read_config(config=CONFIG):
    return read_toml(config, "config", "signoff/evrac.toml")


def read_limits(limits=LIMITS):
    return read_toml(limits, "limits", "signoff/evrac.limits.toml")


def corners(limits=LIMITS, config=CONFIG):
    """Every corner of signoff by name, the locked ones and then the project's: process, res, cap, temp and vdd.

    A [[corner]] of the configuration that names a locked corner only adds its Liberty, so it is left out here."""
    found = corners_of(read_limits(limits), limits)
    if config is not None:
        listed = read_config(config).get("corner", [])
        own = [corner for corner in listed if not (isinstance(corner, dict) and corner.get("name") in found
                                                   and set(corner) <= {"name", "lib"})]
        for name, corner in corners_of({"corner": own}, config, least=0).items():
            if name in found:
                raise tech.EvracError(f"corner: {name} of {config} is a locked corner too, allowed: a name of its own")
            found[name] = corner
    return found


def corners_of(table, source="limits", least=1):
    """The corners of a limits or configuration table already read, as corners() gives them."""
    listed = table.get("corner", [])
    if not isinstance(listed, list):
        raise tech.EvracError(f"corner: {source} has corner = {listed!r}, allowed: [[corner]] tables")
    found = {}
    for corner in listed:
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name:
            raise tech.EvracError(f"corner: {source} has a corner without a name, allowed: name, process, vdd and temp in each")
        found[name] = corner_setting(corner, name, source)
    if len(found) < least:
        raise tech.EvracError(f"limits: {source} has no corner, allowed: the locked typical and slow corners")
    return found


def corner_setting(corner, name, source="limits"):
    """One corner checked: the kit's process and spreads, a supply and a temperature."""
    process = corner.get("process")
    if process not in PROCESSES:
        raise tech.EvracError(f"process: {process!r} of corner {name} in {source}, allowed: {', '.join(PROCESSES)}")
    spreads = {key: corner.get(key, "typ") for key in ("res", "cap")}
    for key, value in spreads.items():
        if value not in SPREADS:
            raise tech.EvracError(f"{key}: {value!r} of corner {name} in {source}, allowed: {', '.join(SPREADS)}")
    values = {}
    for key, low, high in (("vdd", 0.5, 2.0), ("temp", *TEMP_RANGE_C)):
        value = corner.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise tech.EvracError(f"{key}: {value!r} of corner {name} in {source}, allowed: a number from {low:g} to {high:g}")
        values[key] = value
    return {"process": process, **spreads, "temp": values["temp"], "vdd": float(values["vdd"])}


def typical(corners):
    """The name of the tt corner."""
    found = [name for name, corner in corners.items() if corner["process"] == "tt"]
    if len(found) != 1:
        raise tech.EvracError(f"corners: {len(found)} with process tt, allowed: exactly 1")
    return found[0]


def spice_number(text):
    found = re.fullmatch(r"(" + FIGURE + r")(meg|[fpnumkgt])?", text.strip().lower())
    if not found:
        raise tech.EvracError(f"netlist: '{text}' is not a number, allowed: a SPICE value such as 0.5u")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def devices(text, model):
    """Instances of one subcircuit model: name, nodes, w and l in um, and fingers."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes or nodes[-1] != model:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found.append({
            "name": words[0],
            "nodes": nodes[:-1],
            "w": spice_number(values.get("w", "0")) * 1e6,
            "l": spice_number(values.get("l", "0")) * 1e6,
            "fingers": int(spice_number(values.get("ng", "1"))),
        })
    return found


def held_current(cell, netlist, models, vdd, folder, words, nodes="vdd 0", init=True, kit=tech.DEFAULT_KIT):
    """Supply current in A of a cell held at vdd after the leak bench's ramp, in an emptied folder; words name the
    models in the deck's title."""
    deck = LEAK_DECK.format(cell=cell, corner=words, vdd=vdd, models=models, netlist=netlist, nodes=nodes)
    if Path(folder).exists():
        shutil.rmtree(folder)
    output, returncode = ngspice(folder, "leak", deck, kit, init)
    return parse_figure(output, "leak_na", returncode) * 1e-9


def leak(netlist, cell, corner, folder, kit=tech.DEFAULT_KIT):
    """Supply current of an extracted cell held at the corner's vdd, in nA."""
    netlist = Path(netlist)
    read_netlist(netlist)
    models = corner_models(tech.kit_root(kit), corner["process"], corner["res"], corner["temp"], corner.get("cap", "typ"))
    return held_current(cell, netlist.resolve(), models, corner["vdd"], folder,
                        f"{corner['process']}, {corner['temp']} C", kit=kit) * 1e9
