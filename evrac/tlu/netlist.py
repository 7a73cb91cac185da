import re

from evrac import spice, tech


def top_cells(text, source="netlist"):
    """The top cells of a netlist and their ports, in the order defined.

    A subcircuit that another one instantiates is a part, not a cell. A second definition of a name is
    dropped, because ngspice keeps the first."""
    found, parts, inside = {}, set(), []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line.strip())[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1])
            found.setdefault(words[1].lower(), (words[1], words[2:]))
        elif first.startswith(".ends") and inside:
            inside.pop()
        elif inside and first[0] == "x" and len(words) > 1:
            parts.add(words[-1].lower())
    cells = dict(pair for key, pair in found.items() if key not in parts)
    if not cells:
        raise tech.EvracError(f"netlist: {source} defines no subcircuit, allowed: the cells that signoff extracted")
    return cells


def supply_nodes(cell, ports, vdd="vdd"):
    """The deck's nodes for a cell's ports, VDD on vdd and VSS on ground, in the cell's own order."""
    wired = {"vdd": vdd, "vss": "0"}
    if sorted(port.lower() for port in ports) != ["vdd", "vss"]:
        raise tech.EvracError(f"ports: {cell} has {' '.join(ports) or 'none'}, allowed: VDD and VSS in either order")
    return " ".join(wired[port.lower()] for port in ports)


def instance(netlist, cell, vdd="vdd", name="Xcell"):
    """An instance line of one top cell of a netlist file, VDD on vdd and VSS on ground."""
    cells = {found.lower(): (found, ports) for found, ports in top_cells(spice.read_netlist(netlist), netlist).items()}
    if cell.lower() not in cells:
        raise tech.EvracError(f"netlist: {netlist} holds no {cell}, allowed: a cells' netlist that signoff writes with {cell}")
    found, ports = cells[cell.lower()]
    return f"{name} {supply_nodes(found, ports, vdd)} {found}"


# the kit's MOS and poly resistor subcircuits take m; others, such as cap_cmim and npn13G2, do not,
# so their instances are kept as they are
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
AREAS = ("ad", "as", "pd", "ps")
OTHER_END = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# the kit's MOS model computes all four areas from w, l and ng when as is at most this
GIVEN_AREA = 1e-50

PARAMETER = re.compile(r"([A-Za-z_]\w*)=(\S+)")


def device_line(line, source):
    """Name, nodes, model and parameters of one X line; any other shape is refused."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, named = words[:first], words[first:]
    refused = tech.EvracError(f"netlist: {source} has the line '{line.strip()}', "
                              "allowed: Xname, its nodes, its model and name=value parameters")
    if len(positional) < 3:
        raise refused
    parameters = {}
    for word in named:
        found = PARAMETER.fullmatch(word)
        if not found or found.group(1).lower() in parameters:
            raise refused
        parameters[found.group(1).lower()] = found.group(2)
    model = positional[-1].lower()
    if model in MOS_MODELS and len(positional) != 6:
        raise refused
    numbers = ("m", *AREAS) if model in MOS_MODELS else ("m",) if model in RESISTOR_MODELS else ()
    for name in numbers:
        try:
            spice.spice_number(parameters.get(name, "0"))
        except tech.EvracError:
            raise refused
    return {"line": line, "name": positional[0], "nodes": positional[1:-1], "model": positional[-1],
            "parameters": parameters}


def value_key(text):
    try:
        return spice.spice_number(text)
    except tech.EvracError:
        return text.lower()


def orientations(device):
    """The ways a device may be written: as it is and, for a MOS whose areas are both given, with drain and source swapped."""
    found = [device]
    parameters = device["parameters"]
    if device["model"].lower() in MOS_MODELS and all(spice.spice_number(parameters.get(name, "0")) > GIVEN_AREA
                                                     for name in ("ad", "as")):
        drain, gate, source, bulk = device["nodes"]
        swapped = {OTHER_END.get(name, name): value for name, value in parameters.items()}
        found.append({**device, "nodes": [source, gate, drain, bulk], "parameters": swapped})
    return found


def merge_key(device):
    model = device["model"].lower()
    parameters = device["parameters"]
    kept = tuple(sorted((name, value_key(value)) for name, value in parameters.items()
                        if model not in MOS_MODELS or name not in AREAS))
    given = model in MOS_MODELS and spice.spice_number(parameters.get("as", "0")) > GIVEN_AREA
    return model, tuple(node.lower() for node in device["nodes"]), kept, given


def merged_line(devices):
    """One instance for parallel devices: m times their number, and each area their mean, which keeps the sums."""
    if len(devices) == 1:
        return devices[0]["line"]
    first = devices[0]
    parameters = dict(first["parameters"])
    if first["model"].lower() in MOS_MODELS:
        for name in AREAS:
            if any(name in device["parameters"] for device in devices):
                total = sum(spice.spice_number(device["parameters"].get(name, "0")) for device in devices)
                parameters[name] = f"{total / len(devices):.10g}"
    parameters["m"] = f"{spice.spice_number(parameters.get('m', '1')) * len(devices):.10g}"
    words = [first["name"], *first["nodes"], first["model"], *(f"{name}={value}" for name, value in parameters.items())]
    return " ".join(words)


def merge_parallel(text, source="netlist"):
    """The netlist with the parallel devices of each subcircuit merged into one instance.

    Only instances of one MOS or poly resistor model with the same nodes and parameters merge. A MOS
    whose ad and as are both given may match with drain and source swapped, its areas going with their
    nodes. One with as = 0, whose areas the kit's model computes from the geometry, merges only with
    others of as = 0. Lines outside a subcircuit and every other line are kept."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    output, groups, scopes = [], {}, []
    for number, line in enumerate(lines):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            scopes.append(number)
        elif first.startswith(".ends") and scopes:
            scopes.pop()
        elif scopes and first.startswith("x"):
            device = device_line(line, source)
            if device["model"].lower() in MOS_MODELS + RESISTOR_MODELS:
                written = {}
                for way in orientations(device):
                    written.setdefault((scopes[-1], merge_key(way)), way)
                key = next((key for key in written if key in groups), None)
                if key is None:
                    key = next(iter(written))
                    groups[key] = []
                    output.append(groups[key])
                groups[key].append(written[key])
                continue
        output.append(line)
    return "\n".join(item if isinstance(item, str) else merged_line(item) for item in output) + "\n"
