# Sizing study

The sizing study runs `clue size` over a grid of targets and simulates each sized schematic, so that you can see how far the sizing holds beyond the OTA's own targets. Each target file in tests/cases/targets sets the load, the slew and UGB rows, the supply budget and the reference currents that the sizing may choose from. Its ranges, lengths and floorplan are those of design/ota_targets.toml, and the files are written by tests/cases/targets/make_targets.py. For each target the study writes the design file and its netlist under build/sizing-study and runs the ac, step and op benches on the schematic at tt_3v3_27c, ss_3v0_125c, ff_3v6_m40c, with the target's own load and the reference current that the sizing chose. Each row is judged at its worst corner, and a missing figure counts as a miss.

The study also builds each design's layout in the same folder, as `make layout` builds the OTA's: `clue layout` writes the Magic script and batch Magic writes the GDS. `clue check-layout` then compares the GDS with the design file's floorplan, and signoff runs its own DRC and LVS on the GDS and the netlist, from a configuration (signoff.toml) that the study writes beside them and that includes signoff/ota.limits.toml. Each configuration has a name of its own (study-TARGET), so its logs and report.json are in build/signoff/study-TARGET. The area is signoff's figure ota.area_um2. A check that cannot run, such as a layout that Magic cannot build or a report without the check's section, fails its column.

The sizing predicts the phase margin at five corners and sizes for 60 deg and 5 deg of margin at each. Where the load alone cannot hold it, a grounded MIM capacitor (cap_mim_m3_1) is placed at OUT. The least load is the least capacitance outside the block at which the prediction still holds 60 deg.

You run the study with `make sizing-study`, which is not part of `make test`. It fails only when a run or a layout check does not complete, because a missed row, a failed layout check or a refusal by the sizing is a result of the study.

This page was written by `clue sizing-study --cases tests/cases/targets --tables build/tables --out build/sizing-study --doc doc/sizing-study.md --jobs 6` on 2026-12-25. Do not edit it by hand.

## Rows

| Row | Figure | Limit |
|---|---|---|
| dc_gain | ac.dc_gain_db | 55 dB or more |
| ugb | ac.ugb_mhz | the target's gb_mhz or more |
| phase_margin | ac.pm_deg | 60 deg or more |
| slew_rise | step.slew_rise_v_us | the target's slew_v_us or more |
| slew_fall | step.slew_fall_v_us | the target's slew_v_us or more |
| supply_current | op.supply_ua | the target's supply_ua or less |
| saturation_margin | op.sat_margin_mv | the target's margin_mv or more |

## Targets and sizing

| Target | Load (pF) | Slew (V/us) | UGB (MHz) | Supply budget (uA) | Reference (uA) | I3 / I4 (uA) | I3 bound by | Guaranteed fom_s (MHz pF/mA) |
|---|---|---|---|---|---|---|---|---|
| 00p5pf_02vus_02mhz_030ua | 0.5 | 2 | 2 | 30 | refused |  |  |  |
| 00p5pf_05vus_05mhz | 0.5 | 5 | 5 | 70 | 2.5 | 15 / 20 | slew | 51.9 |
| 00p5pf_05vus_05mhz_040ua | 0.5 | 5 | 5 | 40 | refused |  |  |  |
| 00p5pf_10vus_20mhz | 0.5 | 10 | 20 | 100 | refused |  |  |  |
| 01pf_05vus_05mhz | 1 | 5 | 5 | 80 | 2.5 | 15 / 20 | slew | 103.8 |
| 01pf_05vus_05mhz_050ua | 1 | 5 | 5 | 50 | refused |  |  |  |
| 01pf_05vus_05mhz_060ua | 1 | 5 | 5 | 60 | 2.5 | 15 / 20 | slew | 103.8 |
| 01pf_10vus_10mhz | 1 | 10 | 10 | 100 | 2.5 | 22.5 / 30 | slew | 149.9 |
| 01pf_20vus_30mhz | 1 | 20 | 30 | 180 | 2.5 | 47.5 / 60 | gm1 | 251.7 |
| 01pf_50vus_60mhz | 1 | 50 | 60 | 220 | refused |  |  |  |
| 02pf_10vus_20mhz | 2 | 10 | 20 | 220 | 2.5 | 55 / 70 | gm1 | 292.9 |
| 03pf_05vus_10mhz | 3 | 5 | 10 | 180 | 2.5 | 40 / 50 | gm1 | 297.8 |
| 03pf_20vus_20mhz | 3 | 20 | 20 | 350 | 10 | 80 / 100 | slew | 288.2 |
| 03pf_30vus_40mhz | 3 | 30 | 40 | 520 | 2.5 | 152.5 / 185 | gm1 | 355.1 |
| 05pf_10vus_15mhz | 5 | 10 | 15 | 350 | 2.5 | 92.5 / 115 | gm1 | 340.0 |
| 05pf_40vus_30mhz | 5 | 40 | 30 | 660 | 10 | 250 / 300 | slew | 269.8 |
| 10pf_05vus_05mhz | 10 | 5 | 5 | 250 | 2.5 | 60 / 75 | slew | 346.7 |
| 10pf_20vus_10mhz | 10 | 20 | 10 | 460 | refused |  |  |  |
| 10pf_50vus_20mhz | 10 | 50 | 20 | 1560 | 10 | 600 / 720 | slew | 155.9 |

## Figures at the worst corner

| Target | dc_gain (dB) | ugb (MHz) | phase_margin (deg) | slew_rise (V/us) | slew_fall (V/us) | supply_current (uA) | saturation_margin (mV) |
|---|---|---|---|---|---|---|---|
| 00p5pf_02vus_02mhz_030ua | refused: the least supply is 36.2 uA, over the budget of supply_ua = 30 uA: I3 of at least 2.1 uA (slew), raised to the 5 units of 2.5 uA that the quad's flanks take, I4 = 1.20 x I3 = 15 uA in each fold, and 6.3 uA of bias; lower slew_v_us, slew_margin_pct or load_pf, or raise supply_ua |  |  |  |  |  |  |
| 00p5pf_05vus_05mhz | 62.1 at ss_3v0_125c, met | 5.5 at ss_3v0_125c, met | 65.6 at ff_3v6_m40c, met | 7.5 at ss_3v0_125c, met | 7.0 at ss_3v0_125c, met | 55.8 at ff_3v6_m40c, met | 87.8 at ss_3v0_125c, met |
| 00p5pf_05vus_05mhz_040ua | refused: no attempt to hold the phase margin could be sized, the last because tests/cases/targets/00p5pf_05vus_05mhz_040ua.toml: the least supply is 46.2 uA, over the budget of supply_ua = 40 uA: I3 of at least 12.6 uA (slew), I4 = 1.33 x I3 = 20 uA in each fold, and 6.3 uA of bias; lower slew_v_us, slew_margin_pct or load_pf, or raise supply_ua |  |  |  |  |  |  |
| 00p5pf_10vus_20mhz | refused: the predicted phase margin reaches 55.9 deg at best, at ss -40 C, under the 60 deg and 5 deg of margin with I4/I3 up to 1.5 and up to 4.5 pF of MIM at OUT; lower gb_mhz or raise load_pf |  |  |  |  |  |  |
| 01pf_05vus_05mhz | 62.1 at ss_3v0_125c, met | 5.5 at ss_3v0_125c, met | 65.5 at ff_3v6_m40c, met | 7.5 at ss_3v0_125c, met | 7.0 at ss_3v0_125c, met | 55.8 at ff_3v6_m40c, met | 87.8 at ss_3v0_125c, met |
| 01pf_05vus_05mhz_050ua | refused: the design takes 55.4 uA, over the budget of supply_ua = 50 uA; lower the slew or the bandwidth, or raise supply_ua |  |  |  |  |  |  |
| 01pf_05vus_05mhz_060ua | 62.1 at ss_3v0_125c, met | 5.5 at ss_3v0_125c, met | 65.5 at ff_3v6_m40c, met | 7.5 at ss_3v0_125c, met | 7.0 at ss_3v0_125c, met | 55.8 at ff_3v6_m40c, met | 87.8 at ss_3v0_125c, met |
| 01pf_10vus_10mhz | 59.8 at ss_3v0_125c, met | 10.5 at ss_3v0_125c, met | 64.6 at ff_3v6_m40c, met | 14.1 at ss_3v0_125c, met | 12.0 at ss_3v0_125c, met | 77.1 at ff_3v6_m40c, met | 59.1 at ss_3v0_125c, met |
| 01pf_20vus_30mhz | 59.8 at ss_3v0_125c, met | 30.6 at ss_3v0_125c, met | 61.6 at ff_3v6_m40c, met | 39.8 at ss_3v0_125c, met | 31.5 at ff_3v6_m40c, met | 137.1 at ff_3v6_m40c, met | 70.4 at ss_3v0_125c, met |
| 01pf_50vus_60mhz | refused: the least supply is 236.2 uA, over the budget of supply_ua = 220 uA: I3 of at least 94.1 uA (gm1), I4 = 1.21 x I3 = 115 uA in each fold, and 6.2 uA of bias; lower gb_mhz or gb_margin_pct, or raise supply_ua |  |  |  |  |  |  |
| 02pf_10vus_20mhz | 58.8 at ss_3v0_125c, met | 24.6 at ss_3v0_125c, met | 69.2 at ff_3v6_m40c, met | 27.6 at ss_3v0_125c, met | 22.2 at ff_3v6_m40c, met | 156.9 at ff_3v6_m40c, met | 56.4 at ss_3v0_125c, met |
| 03pf_05vus_10mhz | 60.8 at ss_3v0_125c, met | 11.1 at ss_3v0_125c, met | 77.9 at ff_3v6_m40c, met | 13.2 at ss_3v0_125c, met | 11.2 at ff_3v6_m40c, met | 117.3 at ff_3v6_m40c, met | 84.1 at ss_3v0_125c, met |
| 03pf_20vus_20mhz | 61.9 at ss_3v0_125c, met | 23.6 at ss_3v0_125c, met | 73.3 at ff_3v6_m40c, met | 25.6 at ss_3v0_125c, met | 23.3 at ss_3v0_125c, met | 242.2 at ff_3v6_m40c, met | 68.8 at ff_3v6_m40c, met |
| 03pf_30vus_40mhz | 59.5 at ss_3v0_125c, met | 43.9 at ss_3v0_125c, met | 70.1 at ff_3v6_m40c, met | 49.8 at ss_3v0_125c, met | 38.9 at ff_3v6_m40c, met | 389.7 at ff_3v6_m40c, met | 56.8 at ss_3v0_125c, met |
| 05pf_10vus_15mhz | 63.4 at ss_3v0_125c, met | 18.2 at ss_3v0_125c, met | 82.0 at ff_3v6_m40c, met | 19.2 at ss_3v0_125c, met | 15.8 at ff_3v6_m40c, met | 255.2 at ff_3v6_m40c, met | 106.4 at ss_3v0_125c, met |
| 05pf_40vus_30mhz | 59.1 at ss_3v0_125c, met | 36.9 at ss_3v0_125c, met | 79.0 at ff_3v6_m40c, met | 53.3 at ss_3v0_125c, met | 38.9 at ff_3v6_m40c, missed | 646.5 at ff_3v6_m40c, met | 55.9 at ff_3v6_m40c, met |
| 10pf_05vus_05mhz | 58.9 at ss_3v0_125c, met | 6.1 at ss_3v0_125c, met | 84.1 at ff_3v6_m40c, met | 6.1 at ss_3v0_125c, met | 5.4 at ff_3v6_m40c, met | 166.9 at ff_3v6_m40c, met | 54.1 at ss_3v0_125c, met |
| 10pf_20vus_10mhz | refused: the least supply is 625.0 uA, over the budget of supply_ua = 460 uA: I3 of at least 239.2 uA (slew), I4 = 1.25 x I3 = 300 uA in each fold, and 25.0 uA of bias; lower slew_v_us, slew_margin_pct or load_pf, or raise supply_ua |  |  |  |  |  |  |
| 10pf_50vus_20mhz | 55.8 at ss_3v0_125c, met | 24.2 at ss_3v0_125c, met | 76.0 at ff_3v6_m40c, met | 67.7 at ss_3v0_125c, met | 28.4 at ff_3v6_m40c, missed | 1502.5 at ff_3v6_m40c, met | 54.7 at ff_3v6_m40c, met |

## Phase margin and layout

The predicted phase margin is the least over the sizing's five corners, and the simulated one the ac bench's worst over the study's three. A failed check gives its first problem.

| Target | MIM at OUT (pF) | Least load (pF) | Predicted phase margin (deg) | Simulated phase margin (deg) | Layout check | DRC | LVS | Area (um^2) |
|---|---|---|---|---|---|---|---|---|
| 00p5pf_02vus_02mhz_030ua | refused |  |  |  |  |  |  |  |
| 00p5pf_05vus_05mhz | 1.3 | 0.00 | 68.0 at ff_3v6_m40c | 65.6 at ff_3v6_m40c | pass | pass | pass | 36675 |
| 00p5pf_05vus_05mhz_040ua | refused |  |  |  |  |  |  |  |
| 00p5pf_10vus_20mhz | refused |  |  |  |  |  |  |  |
| 01pf_05vus_05mhz | 0.79 | 0.16 | 68.0 at ff_3v6_m40c | 65.5 at ff_3v6_m40c | pass | pass | pass | 35956 |
| 01pf_05vus_05mhz_050ua | refused |  |  |  |  |  |  |  |
| 01pf_05vus_05mhz_060ua | 0.79 | 0.16 | 68.0 at ff_3v6_m40c | 65.5 at ff_3v6_m40c | pass | pass | pass | 35956 |
| 01pf_10vus_10mhz | 0.35 | 0.32 | 70.0 at ss_3v0_m40c | 64.6 at ff_3v6_m40c | pass | pass | pass | 34231 |
| 01pf_20vus_30mhz | 0 | 0.74 | 65.2 at ss_3v0_m40c | 61.6 at ff_3v6_m40c | pass | pass | pass | 25652 |
| 01pf_50vus_60mhz | refused |  |  |  |  |  |  |  |
| 02pf_10vus_20mhz | 0 | 1.12 | 70.0 at ss_3v0_m40c | 69.2 at ff_3v6_m40c | pass | pass | pass | 27061 |
| 03pf_05vus_10mhz | 0 | 0.68 | 79.5 at ss_3v0_m40c | 77.9 at ff_3v6_m40c | pass | pass | pass | 21535 |
| 03pf_20vus_20mhz | 0 | 1.33 | 73.2 at ss_3v0_m40c | 73.3 at ff_3v6_m40c | pass | pass | pass | 15918 |
| 03pf_30vus_40mhz | 0 | 2.17 | 67.1 at ss_3v0_m40c | 70.1 at ff_3v6_m40c | pass | pass | pass | 74779 |
| 05pf_10vus_15mhz | 0 | 1.18 | 81.1 at ss_3v0_m40c | 82.0 at ff_3v6_m40c | pass | pass | pass | 44537 |
| 05pf_40vus_30mhz | 0 | 2.00 | 76.3 at ff_3v6_m40c | 79.0 at ff_3v6_m40c | pass | pass | pass | 43980 |
| 10pf_05vus_05mhz | 0 | 1.41 | 84.2 at ss_3v0_m40c | 84.1 at ff_3v6_m40c | pass | pass | pass | 29415 |
| 10pf_20vus_10mhz | refused |  |  |  |  |  |  |  |
| 10pf_50vus_20mhz | 0 | 5.34 | 71.7 at ff_3v0_125c | 76.0 at ff_3v6_m40c | pass | pass | pass | 163447 |

## Result

11 of 19 targets meet every row at the three corners. Of the others, 6 are refused by the sizing and 2 miss one row or more.

13 of 13 designs build a layout clean in DRC, LVS and the layout check.

## Misses

- 05pf_40vus_30mhz
  - slew_fall 38.9 V/us at ff_3v6_m40c, under the limit of 40 V/us
- 10pf_50vus_20mhz
  - slew_fall 28.4 V/us at ff_3v6_m40c, under the limit of 50 V/us

## Layout problems

No design has a layout problem.
