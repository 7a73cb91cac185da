import math
import os
import sys
from pathlib import Path

LEVEL = 5e-3

# the decks' edge comes at 20 us, and their figures are read in the 400 ns after it
WINDOW_END_S = 20.4e-6

# a clamp that has let go draws its off current over the run's last microsecond
END_SPAN_S = 1e-6


class Garbled(Exception):
    pass


def read(path):
    """Time and value pairs as ngspice's wrdata writes them."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise Garbled(f"can't be read ({problem.__class__.__name__})")

    points = []
    for number, line in enumerate(text.splitlines(), 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != 2:
            raise Garbled(f"line {number} is not two numbers")
        if not all(math.isfinite(value) for value in values):
            raise Garbled(f"line {number} holds a value that is not finite")
        if points and values[0] < points[-1][0]:
            raise Garbled(f"line {number} goes back in time")
        points.append(values)
    if len(points) < 2:
        raise Garbled("holds fewer than two points")
    return points


def crossings(points, level=LEVEL, end=WINDOW_END_S):
    """How often the current passes the level up to the window's end, either way; a current at the level is not above it."""
    above = [current > level for time, current in points if time <= end]
    return sum(1 for before, after in zip(above, above[1:]) if before != after)


def end_current(points, span=END_SPAN_S):
    """Mean current over the last span of the run, by the trapezoids between the samples, the first of them placed
    on a straight line between the samples either side of it."""
    stop = points[-1][0]
    start = stop - span
    if points[0][0] > start:
        raise Garbled(f"covers {(stop - points[0][0]) * 1e6:.6g} us, less than the {span * 1e6:g} us of its end")
    inside = [(time, current) for time, current in points if time > start]
    before = max(index for index, (time, _) in enumerate(points) if time <= start)
    (t0, i0), (t1, i1) = points[before], points[before + 1]
    first = i0 if t1 == t0 else i0 + (i1 - i0) * (start - t0) / (t1 - t0)
    joined = [(start, first)] + inside
    return sum((later - time) * (current + following) / 2
               for (time, current), (later, following) in zip(joined, joined[1:])) / span


def on_time(points, level=LEVEL):
    """The time the current spends above the level over the whole run, each pass placed on a straight line between
    the samples either side of it."""
    total = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if i0 > level and i1 > level:
            total += t1 - t0
        elif (i0 > level) != (i1 > level):
            passed = t0 + (level - i0) / (i1 - i0) * (t1 - t0)
            total += (t1 - passed) if i1 > level else (passed - t0)
    return total


def release(points, vdd, level=LEVEL):
    """The peak VDD from the last fall of the current through the level to the end of the run, or None where the
    current never falls through it, or is still above it at the end."""
    if [time for time, _ in vdd] != [time for time, _ in points]:
        raise Garbled("its VDD is written at other times than its current")
    falls = [after[0] for before, after in zip(points, points[1:]) if before[1] > level >= after[1]]
    if not falls or points[-1][1] > level:
        return None
    return max(volts for time, volts in vdd if time >= falls[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR: not set, allowed: the run folder that signoff gives a post step")
    if not Path(folder).is_dir():
        sys.exit(f"error: SIGNOFF_DIR: {folder} is not a folder, allowed: the run folder that signoff gives a post step")
    waves = sorted(Path(folder).glob("*.current"))
    if not waves:
        sys.exit(f"error: SIGNOFF_DIR: {folder} holds no CELL.current, allowed: the folder of a pulse or edge run")

    # every file is read before any figure is printed, so a garbled one leaves no partial set
    counts, releases = {}, {}
    for path in waves:
        volts = path.with_suffix(".vdd")
        try:
            points = read(path)
            counts[path.stem] = crossings(points)
            whole = (crossings(points, end=math.inf), end_current(points)) if volts.exists() else None
        except Garbled as problem:
            sys.exit(f"error: {path.name}: {problem}, allowed: lines of time and current as wrdata writes them")
        if whole:
            try:
                releases[path.stem] = (on_time(points), release(points, read(volts)), *whole)
            except Garbled as problem:
                sys.exit(f"error: {volts.name}: {problem}, allowed: lines of time and VDD at the current's times")
    for cell, count in counts.items():
        print(f"{cell}_crossings = {count}")
    for cell, (on, peak, whole, end) in releases.items():
        print(f"{cell}_on_ns = {on * 1e9:.6g}")
        print(f"{cell}_run_crossings = {whole}")
        print(f"{cell}_end_ua = {end * 1e6:.6g}")
        print(f"{cell}_release_v = {peak:.6g}" if peak is not None else f"{cell}: no release, its current never falls "
              "through 5 mA or is still above it at the end of the run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
