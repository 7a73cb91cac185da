import re
from pathlib import Path

from evrac import spice, tech
from evrac.macromodel import common, scr

SUBCKT = scr.scr_hold.INSERTED
MOST_AMPS = 3.0

# the sum of both instances' currents against the forced current
FORCED_FRACTION = 0.01

# the share of the current that marks one instance as carrying it alone
CARRIER_FRACTION = 0.99

tlp = spice.bench_module("tlp")

# the pulse and window of benches/tlp.sp, with each instance behind its own zero-volt source
DECK = """* scr_parallel: {subckt} at share {first:.6g} and {second:.6g} side by side, one 100 ns current pulse of {amps:.6g} A with a 10 ns rise
.include {model}
.option seed=1
.temp {temp:g}

Ipulse 0 pad pulse(0 {amps:.6g} 0 10n 10n 90n 1u)
Cprobe pad 0 10f
Vfirst pad first 0
Vsecond pad second 0
Xfirst first 0 {subckt} share={first:.6g}
Xsecond second 0 {subckt} share={second:.6g}

.tran 0.1n 90n 0 0.5n

.control
set num_threads=1
run
meas tran vlate avg v(pad) from=70n to=90n
meas tran vpeak max v(pad) from=0 to=90n
meas tran ifirst avg i(Vfirst) from=70n to=90n
meas tran isecond avg i(Vsecond) from=70n to=90n
echo "parallel_point $&vlate $&vpeak $&ifirst $&isecond"
echo parallel_done
quit
.endc
.end
"""


def check_shares(shares):
    allowed = "a pair of unequal shares, each from 0 up to below 1"
    if not isinstance(shares, (list, tuple)) or len(shares) != 2:
        raise tech.EvracError(f"shares: {shares!r}, allowed: {allowed}")
    for share in shares:
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share < 1:
            raise tech.EvracError(f"shares: {share!r} in {tuple(shares)!r}, allowed: {allowed}")
    if f"{shares[0]:.6g}" == f"{shares[1]:.6g}":
        raise tech.EvracError(f"shares: {shares[0]!r} twice, allowed: {allowed}")
    return tuple(float(share) for share in shares)


def check_amps(amps):
    if isinstance(amps, bool) or not isinstance(amps, (int, float)) or not 0 < amps <= MOST_AMPS:
        raise tech.EvracError(f"amps: {amps!r} A, allowed: above 0 up to {MOST_AMPS:g} A")
    return float(amps)


def deck(shares, amps, model=scr.MODEL, temp=scr.scr_hold.TEMP_C):
    first, second = check_shares(shares)
    amps = check_amps(amps)
    temp = scr.scr_hold.check_temp(temp)
    if not re.search(r"^\.subckt\s+" + SUBCKT + r"\s", common.read_model(model), re.M | re.I):
        raise tech.EvracError(f"subckt: {model} holds no .subckt {SUBCKT}, allowed: the SCR model of models/")
    return DECK.format(subckt=SUBCKT, first=first, second=second, amps=amps, temp=temp, model=Path(model).resolve())


def read_log(text, shares, amps, source="log"):
    """Both instances' currents and the anode's mean and peak voltage, from a log that is neither failed nor garbled."""
    shares = check_shares(shares)
    amps = check_amps(amps)
    spice.refuse_failed_log(text, tlp.ERRORS, source, "scr_parallel")
    if not re.search(r"^parallel_done\s*$", text, re.M):
        raise tech.EvracError(f"{source}: no parallel_done line, allowed: a run that went through the pulse")
    volts, peak, *currents = spice.line_numbers(text, "parallel_point", 4, source)
    if abs(sum(currents) - amps) > FORCED_FRACTION * amps:
        raise tech.EvracError(f"{source}: the instances carry {sum(currents):.6g} A together, "
                              f"allowed: the forced {amps:.6g} A within {FORCED_FRACTION:.0%}")
    return {"instances": [{"share": share, "i": current} for share, current in zip(shares, currents)],
            "v": volts, "peak_v": peak, "amps": amps}


def run(folder, shares, amps=1.3, model=scr.MODEL, temp=scr.scr_hold.TEMP_C):
    """Two SCRs in parallel under one pulse, run with one ngspice thread in its own folder."""
    text = deck(shares, amps, model, temp)
    _, code = spice.ngspice(folder, "scr_parallel", text, init=False)
    log = Path(folder) / "scr_parallel.log"
    found = read_log(log.read_text(), shares, amps, log)
    if code != 0:
        raise tech.EvracError(f"ngspice: exit {code} in {folder}, allowed: a finished run")
    return found


def carrier(result):
    """The share of the instance that carries at least 99 % of the current, or None."""
    total = sum(instance["i"] for instance in result["instances"])
    if total <= 0:
        return None
    for instance in result["instances"]:
        if instance["i"] >= CARRIER_FRACTION * total:
            return instance["share"]
    return None
