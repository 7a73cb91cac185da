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
