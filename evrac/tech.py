import json
import os
import re
import sys
from functools import lru_cache
from pathlib import Path

KITS = ("ihp-sg13g2",)
DEFAULT_KIT = "ihp-sg13g2"

LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"
RULES = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class EvracError(ValueError):
    pass


def command(run, status=1):
    """Runs a script's entry; an EvracError stops it with one line on stderr and the given status."""
    try:
        code = run()
    except EvracError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(status)
    sys.exit(code or 0)


def kit_root(kit=DEFAULT_KIT):
    if kit not in KITS:
        raise EvracError(f"kit: '{kit}' is not a known kit, allowed: {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise EvracError("PDK_ROOT: not set, allowed: a folder holding ihp-sg13g2")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise EvracError(f"PDK_ROOT: {root} is missing, allowed: a folder holding {kit}")
    return root


def kit_file(relative, kit=DEFAULT_KIT):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise EvracError(f"kit file: {path} is missing, allowed: an installed {kit} kit")
    return path


@lru_cache(maxsize=None)
def layers(kit=DEFAULT_KIT):
    """Kit layer names ('Activ', 'Metal1.pin') to (layer, datatype)."""
    text = kit_file(LAYER_MAP, kit).read_text()
    found = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<@]*)", text):
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
        if not match:
            continue
        number = (int(match.group(1)), int(match.group(2)))
        found[name] = number
        if name.endswith(".drawing"):
            found[name[: -len(".drawing")]] = number
    if "Activ" not in found:
        raise EvracError(f"kit file: {kit_file(LAYER_MAP, kit)} holds no Activ layer, allowed: the kit's layer map")
    return found


@lru_cache(maxsize=None)
def rules(kit=DEFAULT_KIT):
    path = kit_file(RULES, kit)
    try:
        params = json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError) as error:
        raise EvracError(f"kit file: {path} is not the pycell rule table ({error}), allowed: sg13g2_tech.json")
    return params


def layer(name, kit=DEFAULT_KIT):
    table = layers(kit)
    if name not in table:
        raise EvracError(f"layer: '{name}' is not in the kit's layer map, allowed: kit names such as Activ, GatPoly, Metal1.pin")
    return table[name]


def rule(name, kit=DEFAULT_KIT):
    """A rule value in um by its kit name, such as Cnt_a or NW_c."""
    table = rules(kit)
    if name not in table:
        raise EvracError(f"rule: '{name}' is not in the kit's rule table, allowed: kit names such as Cnt_a, Gat_a, NW_c")
    value = table[name]
    if isinstance(value, str):
        value = float(value.rstrip("u")) if re.fullmatch(r"[0-9.eE+-]+u?", value) else None
    if not isinstance(value, (int, float)):
        raise EvracError(f"rule: '{name}' has no number in the kit's rule table, allowed: a numeric rule")
    return float(value)


def grid(kit=DEFAULT_KIT):
    return rule("grid", kit)


DBU = 0.001


def snap(value, kit=DEFAULT_KIT):
    step = grid(kit)
    return round(round(value / step) * step, 6)


def snap_up(value, kit=DEFAULT_KIT):
    step = grid(kit)
    units = value / step
    return round((int(units) + (1 if units - int(units) > 1e-6 else 0)) * step, 6)
