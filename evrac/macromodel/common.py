import os
import re
from pathlib import Path

from evrac import spice, tech

ROOT = Path(__file__).resolve().parent.parent.parent
RUNS = ROOT / "build" / "macromodel"
REPORT = ROOT / "doc" / "macromodel.rst"
COMMAND = "python3 -m evrac.macromodel"

FACTORS = (0.5, 2.0)

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M | re.I)


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise tech.EvracError(f"model: {path} is missing, allowed: the macromodel of models/")
    return path.read_text()


def params(text, source="model"):
    """Every .param of a plain number, by name."""
    found = {}
    for name, value in PARAM.findall(text):
        if not value.startswith("{"):
            try:
                found[name.lower()] = spice.spice_number(value)
            except tech.EvracError:
                raise tech.EvracError(f"{source}: .param {name} = {value} is not a number, allowed: a number or a {{expression}}") from None
    return found


def value(table, name, source, subckt):
    if name not in table:
        raise tech.EvracError(f"{source}: no .param {name}, allowed: the parameters of {subckt}")
    return table[name]


def variant(text, changes, source, subckt):
    """The model text with some plain .param values replaced."""
    known = params(text, source)
    for name, number in changes.items():
        value(known, name, source, subckt)
        text = re.sub(r"^(\.param\s+" + name + r"\s*=\s*)\S+", lambda match: f"{match.group(1)}{number:.6g}", text, flags=re.M | re.I)
    return text


def write_variant(folder, changes, model, subckt):
    """A copy of the model in its own folder, with the changes named in its first line."""
    words = ", ".join(f"{name} = {number:.6g}" for name, number in changes.items()) or "unchanged"
    text = variant(read_model(model), changes, Path(model).name, subckt)
    path = Path(folder) / "model.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* written by {COMMAND}: {Path(model).name} with {words}\n{text}")
    return path


def workers():
    return len(os.sched_getaffinity(0))


def evaluated(model, folder, subckt, names):
    """Element values of the model as ngspice evaluates them, by name, from {name: ngspice path below Xdut}."""
    lines = [f"* {subckt}: element values as ngspice evaluates them", f".include {Path(model).resolve()}", ".option seed=1",
             "Vdd vdd 0 0", f"Xdut vdd 0 {subckt}", ".control", "set num_threads=1", "op"]
    lines += [f'echo "{name} = $&@{path}"' for name, path in names.items()]
    lines += ["quit", ".endc", ".end", ""]
    read_model(model)
    output, code = spice.ngspice(folder, "evaluated", "\n".join(lines), init=False)
    return {name: spice.parse_figure(output, name, code) for name in names}


def milliamps(amps):
    return f"{amps * 1e3:.1f} mA"


def listing(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} or {words[-1]}"


def heading(title):
    return [title, "-" * len(title), ""]
