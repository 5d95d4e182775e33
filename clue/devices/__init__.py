"""Device sweeps and gm/ID tables of the kit's 5 V devices."""
