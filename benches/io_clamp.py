import os
import subprocess
import sys
from pathlib import Path

# iovdd reaches only the pad's empty guard-ring subcircuit, so its level never enters the read;
# it sits at the pad ring's 3.3 V all the same. sub!, the body of the kit's rppd, is made global
# and tied to VSS: left local to each subcircuit it floats, and the read is 27 times high at tt.
CIRCUIT = """
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
.global sub!
Vsub sub! 0 0

Vio vdd_io 0 pwl(0 0 100u {{vdd}})
Viovdd iovdd 0 3.3
Xio 0 vdd_io 0 iovdd sg13g2_IOPadVdd

.tran 1u 1m
.meas tran iio find i(Vio) at=1m
.meas tran io_clamp_na param='-iio*1e9'
.end
"""

ALLOWED = {"SIGNOFF_DIR": "the run folder that signoff gives a post step", "PDK_ROOT": "the folder holding ihp-sg13g2"}


def main():
    for name, allowed in ALLOWED.items():
        if not os.environ.get(name):
            sys.exit(f"error: {name}: not set, allowed: {allowed}")

    # the corner's models, temperature and vdd, as signoff wrote them for the leak deck
    run = Path(os.environ["SIGNOFF_DIR"])
    deck = run / "run.sp"
    if not deck.is_file():
        sys.exit(f"error: SIGNOFF_DIR: {run} holds no run.sp, allowed: the folder of a leak run")
    header, found, _ = deck.read_text().partition("\n.include cells.spice\n")
    if not found:
        sys.exit(f"error: SIGNOFF_DIR: {deck} has no '.include cells.spice' line, allowed: a deck that signoff wrote")

    pad = run / "io_clamp.sp"
    pad.write_text(header + CIRCUIT.format(pdk=os.environ["PDK_ROOT"]))
    done = subprocess.run(["ngspice", "-b", pad.name], cwd=run, capture_output=True, text=True)
    (run / "io_clamp.log").write_text(done.stdout + done.stderr)
    print(done.stdout + done.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
