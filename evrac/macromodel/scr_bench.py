import os
import sys
from pathlib import Path

from evrac import tech
from evrac.macromodel import common, scr, scr_gds
from evrac.tlu.netlist import instance

FIGURE = "ev_scr_qn_dh_least_v"


def least_v(found):
    """The least on-branch voltage of a sweep; without a latch by its top, the least voltage on its way back down."""
    if found["latched"]:
        return found["hold_v"]
    middle = len(found["points"]) // 2
    return min(point["v"] for point in found["points"][middle:])


def beside(header, netlist, cell=scr_gds.CELL):
    """The extracted cell on the sweep's anode node, with the corner's models."""
    return f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{instance(netlist, cell, 'dut')}"


def setting(name, allowed):
    text = os.environ.get(name)
    if not text:
        raise tech.EvracError(f"{name}: not set, allowed: {allowed}")
    return text


def temperature():
    text = setting("SIGNOFF_TEMP", "the corner's temperature in C")
    try:
        return float(text)
    except ValueError:
        raise tech.EvracError(f"SIGNOFF_TEMP: {text!r}, allowed: a number in C") from None


def bench(gds=scr_gds.DEFAULT_GDS):
    """The signoff command: the scr_hold sweep at the corner's temperature of the model counted from the built GDS,
    beside the extracted cell."""
    folder = Path(setting("SIGNOFF_DIR", "the run folder"))
    extracted = beside(setting("SIGNOFF_HEADER", "the corner's header"), setting("SIGNOFF_NETLIST", "the cells' netlist that signoff writes"))
    temp = temperature()
    model = scr.model_for(scr_gds.counted(gds), folder / "model")
    found = scr.sweep(model, folder / "hold", scr.scr_hold.INSERTED, temp=temp, beside=extracted)
    print(f"{FIGURE} = {least_v(found):.4f}")
    print(f"ev_scr_qn_dh at {temp:g} C: share {scr.default_share(common.params(common.read_model(model))):.4f}, "
          f"{scr.scr_hold.text(found)}", file=sys.stderr)
    return 0


def main(argv):
    if argv:
        raise tech.EvracError(f"arguments: {' '.join(argv)}, allowed: none")
    return bench()


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
