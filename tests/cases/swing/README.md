# Swing bench cases

Every `.txt` file here was written by `python3 tests/cases/swing/make_cases.py`, which holds the transfer curve of each case. The files follow the layout of ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames` (columns VIN, OUT and VDD), so they carry no comment line.
