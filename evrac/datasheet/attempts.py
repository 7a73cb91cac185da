import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from evrac import record, rst, spice, tech
from evrac.datasheet.figures import (CONFIG, INCLUDE, ROOT, SCRATCH, X2, bounds, cell_figure, corner_word, listed, misses,
                                     number, run_folder, shown)

STAND_INS = ROOT / "benches" / "stand_ins"

# the benches that judge the x2, and the figures read from each
READ = {"pulse": ("ion_ma", "crossings", "release_v", "run_crossings", "end_ua"), "edge": ("ion_ma", "crossings"),
        "window": ("window_ion_ma",), "ramp": ("ipk_ua",), "leak": ("na",), "tlu": ("latched",), "tlu_hot": ("latched",)}


def attempt_list(folder=STAND_INS):
    """The x2's stand-ins by number, each with the change that its first line names."""
    found = []
    for path in sorted(Path(folder).glob(f"{X2}_attempt*.spice")):
        name = re.fullmatch(re.escape(X2) + r"_attempt(\d+)\.spice", path.name)
        first = path.read_text().partition("\n")[0]
        words = re.fullmatch(r"\*\s*x2 attempt (\d+):\s*(\S.*?)\s*", first)
        if not name or not words or words.group(1) != name.group(1):
            raise tech.EvracError(f"attempts: {path} does not begin with '* x2 attempt N: change', allowed: its own number N")
        found.append({"number": int(name.group(1)), "path": path, "change": words.group(2)})
    if not found:
        raise tech.EvracError(f"attempts: {folder} holds no {X2}_attemptN.spice, allowed: the x2's stand-ins")
    return sorted(found, key=lambda attempt: attempt["number"])


def body(text):
    """A schematic's lines without comments and blank lines, for comparing two of them."""
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def drawn_attempt(attempts, schematic=ROOT / "cells" / f"{X2}.spice"):
    drawn = body(spice.read_netlist(schematic))
    found = [attempt["number"] for attempt in attempts if body(attempt["path"].read_text()) == drawn]
    if len(found) != 1:
        raise tech.EvracError(f"attempts: {len(found)} stand-ins match {schematic}, allowed: exactly 1, the attempt drawn")
    return found[0]


def toml_blocks(text):
    """The lines of a TOML file cut where each table begins, each with its header."""
    blocks = [["", []]]
    for line in text.splitlines():
        header = re.fullmatch(r"\s*(\[\[?\s*[\w.]+\s*\]\]?)\s*(#.*)?", line)
        if header:
            blocks.append([re.sub(r"\s", "", header.group(1)), []])
        blocks[-1][1].append(line)
    return blocks


def attempt_config(number, stand_in, folder, base=CONFIG, cells=ROOT / "cells"):
    """A scratch copy of the project's configuration that simulates one stand-in as the x2, without the faults."""
    base, folder = Path(base), Path(folder)
    try:
        library = tomllib.loads(base.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise tech.EvracError(f"config: {base} cannot be read ({type(error).__name__}: {error}), allowed: signoff/evrac.toml")
    if X2 not in library:
        raise tech.EvracError(f"config: {base} does not list {X2} in [library] cells, allowed: the project's cells")
    schematics = folder / "cells"
    if schematics.exists():
        shutil.rmtree(schematics)
    schematics.mkdir(parents=True)
    for cell in library:
        source = Path(stand_in) if cell == X2 else cells / f"{cell}.spice"
        if not source.is_file():
            raise tech.EvracError(f"schematic: {source} is missing, allowed: a schematic for every cell of {base}")
        shutil.copy(source, schematics / f"{cell}.spice")

    name = f"evrac_x2_attempt{number}"
    pattern = os.path.relpath(schematics, ROOT) + "/{cell}.spice"
    lines = []
    for header, block in toml_blocks(base.read_text()):
        if header == "[[fault]]":
            continue
        if header == "":
            block = [f'name = "{name}"' if re.match(r"\s*name\s*=", line) else line for line in block]
        if header == "[library]":
            block = [f'schematic = "{pattern}"' if re.match(r"\s*schematic\s*=", line) else line for line in block]
        lines += block
    config = folder / "attempt.toml"
    config.write_text("\n".join(lines) + "\n")

    written = tomllib.loads(config.read_text())
    wanted = {"name": name, "include": INCLUDE, "schematic": pattern}
    seen = {"name": written.get("name"), "include": written.get("include"), "schematic": written["library"].get("schematic")}
    if seen != wanted or "fault" in written:
        raise tech.EvracError(f"config: {config} holds {seen}, allowed: {wanted} and no [[fault]]")
    return config


def simulate(config, bench, log):
    """signoff sim of one bench on the schematics; returns the folder that holds its spec runs."""
    run = subprocess.run(["signoff", "sim", str(config), bench, "--schematic"], cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(run.stdout + run.stderr)
    found = re.search(r"runs in (\S+?)/spec\s*$", run.stdout, re.M)
    if not found:
        raise tech.EvracError(f"signoff: sim {bench} of {config} named no runs (exit {run.returncode}, see {log}), "
                              "allowed: a finished signoff sim")
    return ROOT / found.group(1)


# benches that signoff runs only at the corners of their rows
ROW_CORNERS_ONLY = ("tlu_hot",)


def read_corners(bench, suffix, corners, rows):
    """The corners at which a figure is read: every corner, or for a bench run only at its rows' corners, those."""
    entries = rows.get((bench, suffix), [])
    if bench in ROW_CORNERS_ONLY and entries and all(only for _, _, _, only in entries):
        return [corner for corner in corners if any(corner in only for _, _, _, only in entries)]
    return list(corners)


def attempt_figures(runs, corners, cell=X2, rows=None):
    """Every figure that the benches run give, ion of both edge benches at every corner, and the most passes through
    5 mA, from one attempt's runs."""
    rows = bounds(cell) if rows is None else rows
    values = {(bench, suffix, corner): cell_figure(bench, cell, suffix, corner, runs[bench])
              for bench, suffixes in READ.items() if bench in runs for suffix in suffixes
              for corner in read_corners(bench, suffix, corners, rows)}
    ion = {(bench, corner): values[bench, "ion_ma", corner] for bench in ("pulse", "edge") for corner in corners}
    passes = [values[bench, "crossings", corner] for bench in ("pulse", "edge") for corner in corners]
    counted = [value for value in passes if isinstance(value, float)]
    refused = [value for value in passes if not isinstance(value, float)]
    return {"ion": ion, "crossings": refused[0] if refused else max(counted), "values": values}


def least_ion(figures):
    values = list(figures["ion"].values())
    return min(values) if values and all(isinstance(value, float) for value in values) else None


def best_attempt(attempts):
    """The attempt of the highest least ion over both edges and every corner, the lower number on a tie."""
    scored = [(least_ion(attempt), -attempt["number"]) for attempt in attempts if least_ion(attempt) is not None]
    if not scored:
        raise tech.EvracError("attempts: none printed ion at every bench and corner, allowed: at least one")
    return -max(scored)[1]


def held_on(values, corners):
    """The corners at which the pulse run saw no release, as words of the attempts table."""
    return [f"never lets go at {corner_word(corner)}" for corner in corners
            if not isinstance(values.get(("pulse", "release_v", corner)), float)]


def run_attempts(corners, folder=SCRATCH / "attempts", stand_ins=STAND_INS):
    attempts = attempt_list(stand_ins)
    dates = set()
    for attempt in attempts:
        scratch = Path(folder) / str(attempt["number"])
        config = attempt_config(attempt["number"], attempt["path"], scratch)
        runs = {bench: simulate(config, bench, scratch / f"{bench}.log") for bench in READ}
        attempt.update(attempt_figures(runs, corners))
        attempt["misses"] = misses(attempt["values"], bounds(X2), corners) + held_on(attempt["values"], corners)
        log = run_folder("pulse", corners[0], runs["pulse"]) / "run.log"
        dates.add(record.day_of(log))
        print(f"{X2} attempt {attempt['number']}: least ion {least_ion(attempt)} mA, misses {listed(attempt['misses']) if attempt['misses'] else 'none'}")
    return attempts, " to ".join(sorted(dates))


def shown_value(value, digits=2):
    if isinstance(value, float):
        return f"{value:.{digits}f}" if abs(value) < 100 else f"{value:.0f}"
    return str(value)


def attempt_section(attempts, drawn, corners, version, dates, target_ma):
    least = {attempt["number"]: least_ion(attempt) for attempt in attempts}
    qualified = [attempt["number"] for attempt in attempts if not attempt["misses"]]
    rows, others, releases = [], [], []
    hot = sorted({corner for attempt in attempts for bench, _, corner in attempt["values"] if bench == "tlu_hot"})
    for attempt in attempts:
        ion = [shown_value(value) for value in attempt["ion"].values()]
        mark = "yes" if attempt["number"] == drawn else "no"
        rows.append((str(attempt["number"]), attempt["change"], *ion, shown(attempt["crossings"]),
                     f"{least[attempt['number']]:.2f}" if least[attempt["number"]] is not None else "1 uA guard", mark))
        values = attempt["values"]
        others.append((str(attempt["number"]),
                       *(shown_value(values[bench, suffix, corner], digits) for bench, suffix, digits in
                         (("window", "window_ion_ma", 2), ("ramp", "ipk_ua", 3), ("leak", "na", 2), ("tlu", "latched", 0))
                         for corner in corners),
                       "yes" if not attempt["misses"] else f"no: {', '.join(attempt['misses'])}"))
        releases.append((str(attempt["number"]),
                         *(shown_value(values[bench, suffix, corner], digits) for bench, suffix, digits in
                           (("pulse", "run_crossings", 0), ("pulse", "end_ua", 3), ("pulse", "release_v", 3))
                           for corner in corners),
                         *(shown_value(values.get(("tlu_hot", "latched", corner), "not run"), 0) for corner in hot)))
    header = ("attempt", "change", *(f"{bench} ion, {corner_word(corner)}, mA" for bench in ("pulse", "edge") for corner in corners),
              "most passes", "least ion, mA", "drawn")
    other_header = ("attempt", *(f"{words}, {corner_word(corner)}" for words in ("window ion, mA", "ramp peak, uA", "leakage, nA",
                                                                                  "tlu points latched")
                                 for corner in corners), "meets every row and lets go")
    release_header = ("attempt", *(f"{words}, {corner_word(corner)}" for words in
                                   ("passes over the pulse run", "current at the run's end, uA", "VDD after release, V")
                                   for corner in corners),
                      *(f"tlu points latched, {corner_word(corner)} models at 1.32 V and 125 C" for corner in hot))
    lines = ["Trigger attempts for ev_clamp_rc_dh_x2", "--------------------------------------", ""]
    lines += rst.paragraph(
        f"The trigger of ev_clamp_rc_dh_x2 was drawn after {len(attempts)} schematic stand-ins, each kept in "
        "benches/stand_ins with its change from the others in its first line. Each attempt is run again through "
        "signoff's own pulse, edge, window, ramp, leak and tlu benches with signoff sim on the schematics "
        f"(signoff {version}, {dates}). The scratch configuration is signoff/evrac.toml without its planted faults, "
        "with a schematic folder that holds the attempt as ev_clamp_rc_dh_x2 and the other cells' own schematics, and "
        "it is kept with its logs under build/datasheet/attempts. The passes through 5 mA are the most of the four "
        "runs of an attempt. The second table gives the other figures of every row of the x2, and names each row "
        "that an attempt misses at any corner, where a withheld figure misses its row, and each corner at which its "
        "current never falls back through 5 mA by the pulse run's end at 24 us. The third gives the figures of its "
        "release: the passes through 5 mA from the edge to the end of the pulse run, the mean current over the run's "
        "last microsecond, the peak VDD after the last fall through 5 mA, and the tlu grid at 1.32 V and 125 C.")
    lines += rst.table(header, rows)
    lines += rst.table(other_header, others)
    lines += rst.table(release_header, releases)
    if qualified:
        best = best_attempt([attempt for attempt in attempts if attempt["number"] in qualified])
        if len(qualified) == 1:
            choice = (f"Attempt {best} alone meets every row of the x2 and lets go at every corner, with a least ion "
                      f"of {least[best]:.2f} mA.")
        else:
            choice = (f"Attempts {listed(qualified)} meet every row of the x2 and let go at every corner, and of them "
                      f"attempt {best} gives the highest least ion, {least[best]:.2f} mA.")
        choice += (f" cells/{X2}.spice holds attempt {drawn}." if drawn in qualified
                   else f" cells/{X2}.spice holds attempt {drawn}, which does not meet every row or does not let go.")
    else:
        choice = (f"No attempt meets every row of the x2 and lets go at every corner, and cells/{X2}.spice holds attempt {drawn}. "
                  f"None of the stable triggers reaches {number(target_ma)} mA at every edge and corner, because from a "
                  "powered start VDD cannot fall below rc plus the drive of the inverter's pmos (design review, finding 8).")
    lines += rst.paragraph(choice)
    return lines
