import math

from evrac.tlu import bench

# a cell that switches on above 1.5 V and off below 0.5 V, so it holds whichever state it was pushed into
LATCHING = """.subckt stand_in VDD VSS
Shold VDD VSS VDD VSS hold_switch
.model hold_switch sw vt=1.0 vh=0.5 ron=50 roff=1e12
.ends
"""

RESISTOR = ".subckt stand_in VDD VSS\nRstand VDD VSS {ohms}\n.ends\n"


def stand_in(tmp_path, text, level, ohms=bench.BENCH_OHMS):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(text)
    point = bench.grid_points("stand_in", netlist, "typ", "", bench.VDD, ohms, tmp_path / "runs", levels=[level])[0]
    return bench.run_point(point)


def cell_of(*lines, name="cell"):
    return f"* {name}, extracted by Magic\n.subckt {name} VDD VSS\n" + "\n".join(lines) + f"\n.ends {name}\n"


def instances(text):
    return [line for line in text.splitlines() if line[:1] in "xX"]


def judged_run(level, latched, cell="cell", refused=False, vddmax=1.3):
    result = {"cell": cell, "level": level, "latched": None if refused else latched, "vddmax": vddmax}
    if refused:
        result["refused"] = "inom: 2 uA, allowed: up to 1 uA in either sense"
    return result


def samples(current, start_us=44.995, stop_us=50.0, step_ns=5.0):
    """A current given as a function of time, sampled at a fixed step as the deck's late wave."""
    count = round((stop_us - start_us) * 1e3 / step_ns)
    times = [(start_us + (stop_us - start_us) * index / count) * 1e-6 for index in range(count + 1)]
    return [(time, current(time)) for time in times]


def sine(offset, amplitude, mhz=10.8, phase=0.3):
    return lambda time: offset + amplitude * math.sin(2 * math.pi * mhz * 1e6 * time + phase)


def wave_text(found):
    return "".join(f" {time:.8e} {current:.8e} \n" for time, current in found)


def reading_text(imean, first_half=None, second_half=None, periods=0):
    """A reading as the bench writes it beside a run's log, flat unless its halves are given."""
    values = {"imean": imean, "ifirst_half": imean if first_half is None else first_half,
              "isecond_half": imean if second_half is None else second_half, "mean_from": 45e-6, "mean_to": 50e-6,
              "periods": periods}
    return "".join(f"{name} = {value:.12g}\n" for name, value in values.items())
