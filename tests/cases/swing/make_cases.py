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
    """Format (VIN, OUT) or (VIN, OUT, VDD) rows as ngspice's wrdata writes them with wr_singlescale and
    wr_vecnames."""
    rows = [row if len(row) == 3 else (*row, VDD) for row in rows]
    return HEADER + "".join(f" {vin:.8e}  {out:.8e}  {vdd:.8e} \n" for vin, out, vdd in rows)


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


def knee_with(vin, *rows):
    """The knee sweep with its row at VIN replaced by the given rows, none, one or more."""
    index = round(vin / STEP)
    knee_rows = sweep(knee)
    return wrdata(knee_rows[:index] + list(rows) + knee_rows[index + 1:])


def on_knee(vin):
    return vin, knee(vin)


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
        # The row at VIN 1 V twice, then beside one 10 nV on, the least step that the format holds
        "repeated_vin.txt": knee_with(1.0, on_knee(1.0), on_knee(1.0)),
        "near_repeated_vin.txt": knee_with(1.0, on_knee(1.0), on_knee(1.00000001)),
        # VDD off by 0.9 and 1.1 uV on the row at VIN 2 V, either side of the 1 uV limit
        "vdd_step_inside.txt": knee_with(2.0, (*on_knee(2.0), VDD + 0.9e-6)),
        "vdd_step_outside.txt": knee_with(2.0, (*on_knee(2.0), VDD + 1.1e-6)),
        # The row at VIN 1 V moved to give a step of 1.4 and 1.6 typical steps, then dropped
        "gap_inside.txt": knee_with(1.0, on_knee(1.002)),
        "gap_outside.txt": knee_with(1.0, on_knee(1.003)),
        "missing_row.txt": knee_with(1.0),
        # VIN starting 0.9 and 1.1 mV above 0 V and ending as far below VDD
        "start_inside.txt": knee_with(0.0, on_knee(0.0009)),
        "start_outside.txt": knee_with(0.0, on_knee(0.0011)),
        "end_inside.txt": knee_with(VDD, on_knee(VDD - 0.0009)),
        "end_outside.txt": knee_with(VDD, on_knee(VDD - 0.0011)),
        # OUT at VIN 1.7 V lifted to 0.1 mV below VDD/2, then 0.1 mV above, which crosses it twice more
        "glitch_below_mid.txt": knee_with(1.7, (1.7, VDD / 2 - 1e-4)),
        "glitch_above_mid.txt": knee_with(1.7, (1.7, VDD / 2 + 1e-4)),
    }
    for name, text in cases.items():
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
