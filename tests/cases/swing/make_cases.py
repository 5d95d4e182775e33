#!/usr/bin/env python3
# Swing bench cases

import math
import sys
from pathlib import Path

VDD = 3.3
STEP = 0.005
COUNT = 661
HEADER = " vin_sweep       v(out)          v(vdd)         \n"


def wrdata(rows):
    """Format (VIN, OUT) rows as ngspice's wrdata writes them with wr_singlescale and wr_vecnames."""
    return HEADER + "".join(f" {vin:.8e}  {out:.8e}  {VDD:.8e} \n" for vin, out in rows)


def sweep(transfer):
    return [(index * STEP, transfer(index * STEP)) for index in range(COUNT)]


def knee(vin):
    # Slope -1 from OUT 2.7 V down to 0.4 V, a soft knee above (slope -exp(-(0.6 - VIN)/1 V))
    # and a hard one below (slope -0.5)
    if vin < 0.6:
        return 2.7 + (1 - math.exp(-(0.6 - vin)))
    if vin > 2.9:
        return 0.4 - 0.5 * (vin - 2.9)
    return VDD - vin


def band_edge(slope):
    # Slope -1 from OUT 2.9 V down to 0.4 V, the given slope for the next 0.1 V of VIN on each side,
    # then -0.5
    def transfer(vin):
        if vin < 0.3:
            return 2.9 - slope * 0.1 - 0.5 * (vin - 0.3)
        if vin < 0.4:
            return 2.9 + slope * (vin - 0.4)
        if vin <= 2.9:
            return VDD - vin
        if vin <= 3.0:
            return 0.4 + slope * (vin - 2.9)
        return 0.4 + slope * 0.1 - 0.5 * (vin - 3.0)
    return transfer


def straight(vin):
    return VDD / 2 - 0.998 * (vin - VDD / 2)


def main(folder):
    folder = Path(folder)
    knee_rows = sweep(knee)
    knee_text = wrdata(knee_rows)
    knee_lines = knee_text.splitlines(keepends=True)
    cases = {
        "knee.txt": knee_text,
        "knee_descending.txt": wrdata(reversed(knee_rows)),
        "band_edge_inside.txt": wrdata(sweep(band_edge(-0.991))),
        "band_edge_outside.txt": wrdata(sweep(band_edge(-0.989))),
        "never_leaves.txt": wrdata(sweep(straight)),
        # Cut inside line 401, then after line 400
        "truncated.txt": "".join(knee_lines[:400]) + knee_lines[400][:20],
        "short.txt": "".join(knee_lines[:400]),
        "garbled.txt": knee_text.replace(" 1.00000000e+00  2.30000000e+00", " 1.00000000e+00  2.3000x000e+00"),
        "missing_column.txt": knee_text.replace(" 2.00000000e+00  1.30000000e+00  3.30000000e+00 ",
                                                " 2.00000000e+00  1.30000000e+00 "),
    }
    for name, text in cases.items():
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
