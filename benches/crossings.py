import math
import os
import sys
from pathlib import Path

LEVEL = 5e-3


class Garbled(Exception):
    pass


def read(path):
    """Time and current pairs as ngspice's wrdata writes them."""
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


def crossings(points, level=LEVEL):
    """How often the current passes the level, either way; a current at the level is not above it."""
    above = [current > level for _, current in points]
    return sum(1 for before, after in zip(above, above[1:]) if before != after)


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
    counts = {}
    for path in waves:
        try:
            counts[path.stem] = crossings(read(path))
        except Garbled as problem:
            sys.exit(f"error: {path.name}: {problem}, allowed: lines of time and current as wrdata writes them")
    for cell, count in counts.items():
        print(f"{cell}_crossings = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
