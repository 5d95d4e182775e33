"""The figures that a signoff run leaves in its spec folder."""

import csv
import math
from pathlib import Path


class RunError(ValueError):
    pass


def values(table):
    """Each figure of spec/values.csv by its row and where it was taken."""
    table = Path(table)
    if not table.is_file():
        raise RunError(f"{table}: no per-corner values")
    reader = csv.DictReader(table.read_text().splitlines())
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise RunError(f"{table}:1: no row, where and value columns")
    found = {}
    lines = {}
    for row in reader:
        number = reader.line_num
        try:
            key = row["row"], row["where"]
            value = float(row["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise RunError(f"{table}:{number}: cannot read the row") from error
        if None in key:
            raise RunError(f"{table}:{number}: cannot read the row")
        if not math.isfinite(value):
            raise RunError(f"{table}:{number}: {key[0]} at {key[1]} is {row['value']}, not a finite number")
        if key in lines:
            raise RunError(f"{table}:{number}: {key[0]} at {key[1]} again, first on line {lines[key]}")
        found[key] = value
        lines[key] = number
    return found
