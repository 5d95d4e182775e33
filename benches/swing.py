#!/usr/bin/env python3
# Output swing bench

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

SWEEP_NAME = "swing_sweep.txt"
COLUMNS = ("vin_sweep", "v(out)", "v(vdd)")
BAND = 0.01
# VIN must start within this of 0 V and end within this of VDD, V
SPAN_TOLERANCE = 1e-3
# A VIN step longer than this many typical steps means rows are missing. It stays below 2, since a
# single lost row doubles the step and must not rest on rounding.
GAP_LIMIT = 1.5


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    vin: float
    out: float
    vdd: float
    line: int


@dataclass(frozen=True)
class Swing:
    low: float
    high: float
    slope: float
    notes: tuple


def read_sweep(path):
    """Read the wrdata file of benches/swing.sp and return its points in rising VIN."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: the sweep file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read the sweep file ({error})") from None

    lines = text.splitlines()
    if not lines:
        raise SweepError(f"{path}: the sweep file is empty")
    if not text.endswith("\n"):
        raise SweepError(f"{path}, line {len(lines)}: the last line is unfinished, so the file is truncated")

    # Check the header
    header = [name.lower() for name in lines[0].split()]
    if header != list(COLUMNS):
        raise SweepError(f"{path}, line 1: expected the columns {' '.join(COLUMNS)}, found '{lines[0].strip()}'")

    # Read the rows
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{path}, line {number}: {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}, line {number}: a value is not finite in '{line.strip()}'")
        points.append(Point(*values, number))
    if len(points) < 3:
        raise SweepError(f"{path}: {len(points)} points, too few for a sweep")

    # Check the order, the supply and the span
    points.sort(key=lambda point: point.vin)
    for before, after in zip(points, points[1:]):
        if after.vin == before.vin:
            raise SweepError(f"{path}, lines {before.line} and {after.line}: VIN {after.vin} V appears twice")
        if abs(after.vdd - points[0].vdd) > 1e-6:
            raise SweepError(f"{path}, line {after.line}: VDD {after.vdd} V differs from {points[0].vdd} V "
                             f"on line {points[0].line}")
    steps = sorted(after.vin - before.vin for before, after in zip(points, points[1:]))
    typical = steps[len(steps) // 2]
    for before, after in zip(points, points[1:]):
        if after.vin - before.vin > GAP_LIMIT * typical:
            raise SweepError(f"{path}, lines {before.line} and {after.line}: VIN jumps from {before.vin} V "
                             f"to {after.vin} V, so rows are missing")
    vdd = points[0].vdd
    if points[0].vin > SPAN_TOLERANCE or points[-1].vin < vdd - SPAN_TOLERANCE:
        raise SweepError(f"{path}: VIN runs from {points[0].vin} V to {points[-1].vin} V, short of 0 V to "
                         f"VDD {vdd} V, so the file is truncated")
    return points


def swing(points, where="sweep"):
    """Return the OUT range around VDD/2 in which dOUT/dVIN stays within 1 % of its value at VDD/2."""
    mid = points[0].vdd / 2
    slopes = [(after.out - before.out) / (after.vin - before.vin) for before, after in zip(points, points[1:])]

    # Find the segment that holds OUT = VDD/2
    crossings = [index for index, (before, after) in enumerate(zip(points, points[1:]))
                 if (before.out >= mid) != (after.out >= mid)]
    if len(crossings) != 1:
        raise SweepError(f"{where}: OUT crosses VDD/2 = {mid} V {len(crossings)} times, expected once")
    centre = crossings[0]
    slope = slopes[centre]
    if slope == 0:
        raise SweepError(f"{where}, line {points[centre].line}: the slope at VDD/2 is zero")

    # Walk outward from the centre until a segment leaves the band
    def in_band(index):
        return abs(slopes[index] - slope) <= BAND * abs(slope)

    first = centre
    while first > 0 and in_band(first - 1):
        first -= 1
    last = centre
    while last < len(slopes) - 1 and in_band(last + 1):
        last += 1
    ends = [(points[first].out, first == 0), (points[last + 1].out, last == len(slopes) - 1)]

    # Report the sweep's end for a side that never leaves the band. The true limit lies beyond it,
    # so the figure errs toward failing its row, and a note says it is a bound.
    notes = []
    (low, low_open), (high, high_open) = sorted(ends)
    if low_open:
        notes.append(f"the slope stays within 1 % down to the end of the sweep, so vout_low_v = {low:.4f} V "
                     f"is an upper bound")
    if high_open:
        notes.append(f"the slope stays within 1 % up to the end of the sweep, so vout_high_v = {high:.4f} V "
                     f"is a lower bound")
    return Swing(low, high, slope, tuple(notes))


def measure(path):
    return swing(read_sweep(path), str(path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / SWEEP_NAME
    else:
        print("swing: SIGNOFF_DIR is not set and no sweep file was given", file=sys.stderr)
        return 2

    try:
        result = measure(path)
    except SweepError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    for note in result.notes:
        print(f"note: {note}")
    print(f"slope_mid = {result.slope:.6f}")
    print(f"vout_low_v = {result.low:.4f}")
    print(f"vout_high_v = {result.high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
