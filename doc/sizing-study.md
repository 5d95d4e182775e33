# Sizing study

The sizing study runs `clue size` over a grid of targets and simulates each sized schematic, so that you can see how far the sizing holds beyond the OTA's own targets. Each target file in tests/cases/targets sets the load, the slew and UGB rows, the supply budget and the reference currents that the sizing may choose from. Its ranges, lengths and floorplan are those of design/ota_targets.toml, and the files are written by tests/cases/targets/make_targets.py. For each target the study writes the design file and its netlist under build/sizing-study and runs the ac, step and op benches on the schematic at tt_3v3_27c, ss_3v0_125c, ff_3v6_m40c, with the target's own load and the reference current that the sizing chose. Each row is judged at its worst corner, and a missing figure counts as a miss.

You run the study with `make sizing-study`, which is not part of `make test`. It fails only when a run does not complete, because a missed row or a refusal by the sizing is a result of the study.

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
| 01pf_05vus_05mhz | 1 | 5 | 5 | 80 | 2.5 | 12.5 / 15 | slew | 143.3 |
| 01pf_20vus_30mhz | 1 | 20 | 30 | 180 | 2.5 | 47.5 / 60 | gm1 | 264.9 |
| 01pf_50vus_60mhz | 1 | 50 | 60 | 220 | refused |  |  |  |
| 02pf_10vus_20mhz | 2 | 10 | 20 | 220 | 2.5 | 55 / 70 | gm1 | 306.1 |
| 03pf_05vus_10mhz | 3 | 5 | 10 | 180 | 2.5 | 40 / 50 | gm1 | 312.9 |
| 03pf_20vus_20mhz | 3 | 20 | 20 | 350 | 10 | 80 / 100 | slew | 302.4 |
| 03pf_30vus_40mhz | 3 | 30 | 40 | 520 | 2.5 | 152.5 / 185 | gm1 | 362.9 |
| 05pf_10vus_15mhz | 5 | 10 | 15 | 350 | 2.5 | 92.5 / 115 | gm1 | 359.0 |
| 05pf_40vus_30mhz | 5 | 40 | 30 | 660 | 10 | 250 / 300 | slew | 274.6 |
| 10pf_05vus_05mhz | 10 | 5 | 5 | 250 | 2.5 | 60 / 75 | slew | 358.8 |
| 10pf_20vus_10mhz | 10 | 20 | 10 | 460 | refused |  |  |  |
| 10pf_50vus_20mhz | 10 | 50 | 20 | 1560 | 10 | 600 / 720 | slew | 156.3 |

## Figures at the worst corner

| Target | dc_gain (dB) | ugb (MHz) | phase_margin (deg) | slew_rise (V/us) | slew_fall (V/us) | supply_current (uA) | saturation_margin (mV) |
|---|---|---|---|---|---|---|---|
| 01pf_05vus_05mhz | 64.3 at ss_3v0_125c, met | 5.0 at ss_3v0_125c, met | 66.4 at ff_3v6_m40c, met | 9.7 at ss_3v0_125c, met | 9.5 at ss_3v0_125c, met | 41.3 at ff_3v6_m40c, met | 100.9 at ss_3v0_125c, met |
| 01pf_20vus_30mhz | 62.0 at ss_3v0_125c, met | 29.7 at ss_3v0_125c, missed | 61.7 at ff_3v6_m40c, met | 38.0 at ss_3v0_125c, met | 32.6 at ss_3v0_125c, met | 133.7 at ff_3v6_m40c, met | 86.0 at ss_3v0_125c, met |
| 01pf_50vus_60mhz | refused: the least supply is 236.2 uA, over the budget of supply_ua = 220 uA: I3 of at least 94.1 uA (gm1), I4 = 1.21 x I3 = 115 uA in each fold, and 6.2 uA of bias; lower gb_mhz or gb_margin_pct, or raise supply_ua |  |  |  |  |  |  |
| 02pf_10vus_20mhz | 61.3 at ss_3v0_125c, met | 20.3 at ss_3v0_125c, met | 71.7 at ff_3v6_m40c, met | 23.9 at ss_3v0_125c, met | 21.6 at ss_3v0_125c, met | 154.1 at ff_3v6_m40c, met | 80.5 at ss_3v0_125c, met |
| 03pf_05vus_10mhz | 62.2 at ss_3v0_125c, met | 11.0 at ss_3v0_125c, met | 78.9 at ff_3v6_m40c, met | 12.0 at ss_3v0_125c, met | 11.6 at ss_3v0_125c, met | 113.4 at ff_3v6_m40c, met | 91.8 at ss_3v0_125c, met |
| 03pf_20vus_20mhz | 61.5 at ss_3v0_125c, met | 23.2 at ss_3v0_125c, met | 72.9 at ff_3v6_m40c, met | 24.5 at ss_3v0_125c, met | 23.8 at ss_3v0_125c, met | 231.1 at ff_3v6_m40c, met | 78.0 at ff_3v6_m40c, met |
| 03pf_30vus_40mhz | 61.6 at ss_3v0_125c, met | 43.8 at ss_3v0_125c, met | 73.6 at ff_3v6_m40c, met | 50.8 at ss_3v0_125c, met | 38.0 at ff_3v6_m40c, met | 390.3 at ff_3v6_m40c, met | 78.7 at ss_3v0_125c, met |
| 05pf_10vus_15mhz | 61.2 at ss_3v0_125c, met | 17.7 at ss_3v0_125c, met | 83.2 at ff_3v6_m40c, met | 18.0 at ss_3v0_125c, met | 16.1 at ss_3v0_125c, met | 246.1 at ff_3v6_m40c, met | 76.1 at ss_3v0_125c, met |
| 05pf_40vus_30mhz | 59.7 at ss_3v0_125c, met | 36.8 at ss_3v0_125c, met | 78.9 at ff_3v6_m40c, met | 52.5 at ss_3v0_125c, met | 39.6 at ff_3v6_m40c, missed | 634.6 at ff_3v6_m40c, met | 67.4 at ss_3v0_125c, met |
| 10pf_05vus_05mhz | 61.8 at ss_3v0_125c, met | 6.0 at ss_3v0_125c, met | 84.8 at ff_3v6_m40c, met | 5.7 at ss_3v0_125c, met | 5.6 at ss_3v0_125c, met | 164.3 at ff_3v6_m40c, met | 77.7 at ss_3v0_125c, met |
| 10pf_20vus_10mhz | refused: the least supply is 625.0 uA, over the budget of supply_ua = 460 uA: I3 of at least 239.2 uA (slew), I4 = 1.25 x I3 = 300 uA in each fold, and 25.0 uA of bias; lower slew_v_us, slew_margin_pct or load_pf, or raise supply_ua |  |  |  |  |  |  |
| 10pf_50vus_20mhz | 47.5 at ss_3v0_125c, missed | 23.2 at ss_3v0_125c, met | 76.5 at ff_3v6_m40c, met | 66.3 at ss_3v0_125c, met | 27.9 at ff_3v6_m40c, missed | 1498.4 at ff_3v6_m40c, met | 0.7 at ff_3v6_m40c, missed |

## Result

7 of 12 targets meet every row at the three corners. Of the others, 2 are refused by the sizing and 3 miss one row or more.

## Misses

- 01pf_20vus_30mhz
  - ugb 29.7 MHz at ss_3v0_125c, under the limit of 30 MHz
- 05pf_40vus_30mhz
  - slew_fall 39.6 V/us at ff_3v6_m40c, under the limit of 40 V/us
- 10pf_50vus_20mhz
  - dc_gain 47.5 dB at ss_3v0_125c, under the limit of 55 dB
  - slew_fall 27.9 V/us at ff_3v6_m40c, under the limit of 50 V/us
  - saturation_margin 0.7 mV at ff_3v6_m40c, under the limit of 50 mV
