"""The figures that a signoff run leaves in its spec folder."""

import csv
from pathlib import Path


class RunError(ValueError):
    pass


def values(table):
    """Each figure of spec/values.csv by its row and where it was taken."""
    table = Path(table)
    if not table.is_file():
        raise RunError(f"{table}: no per-corner values")
    found = {}
    for number, row in enumerate(csv.DictReader(table.read_text().splitlines()), 2):
        try:
            found[row["row"], row["where"]] = float(row["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise RunError(f"{table}:{number}: cannot read the row") from error
    return found
