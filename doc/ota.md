# Folded-cascode OTA

The OTA is the NMOS-input, single-ended folded cascode of Design of Folded-Cascode Operational Amplifier for High Frequency Application (Section II). M1 and M2 drive the folding nodes under the PMOS sources M4 and M5, the cascodes M6 to M9 carry the signal to OUT, and M10 and M11 form a wide-swing mirror whose gates sit on the drain of M6 and M8. Every device is `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5`. The load on OUT compensates the amplifier, so OUT needs 3 pF or more to ground.

A 10 uA reference enters IBIAS and is copied into three bias branches. VPB1 comes from a wide-swing reference, in which MB3 sits under MB8 and takes its gate from MB8's drain, so that MB3 copies M4 at nearly the same source-drain voltage. VPB2 and VNB2 come from the diodes MB5 and MB7, whose reduced aspect leaves room for the folding sources and the bottom mirror under the cascodes.

## Sizing

`clue size` (`make size`) writes design/ota.toml from the sizing targets in design/ota_targets.toml and the device sweeps of doc/devices.md. CI sizes the OTA again from fresh sweeps and fails when the result differs from the committed file. The sizing has three parts.

The eight steps of Design of Folded-Cascode Operational Amplifier for High Frequency Application (Section IV, design equations 1 to 10) come first, by the square law, with KN and KP fitted at tt and 27 C at each device's own length. The steps run at the lowest supply, 3.0 V, with the output between 0.5 V and 2.4 V, and the 50 mV margin of the saturation row comes off each device's share of the headroom, so M4 to M7 get a VDSAT of 0.25 V and M8 to M11 one of 0.20 V. I3 is 26 V/us into 3.4 pF, rounded up to nine reference units (90 uA), and I4 is 1.33 x I3, twelve units (120 uA). The code departs from the printed text in four places, each marked in clue/sizing/folded_cascode.py. The square root of step 6 covers I3/(KN S1) alone. Step 7 uses Vin(max) where the paper prints Vin(min). Step 4 sizes S8 to S11, where the printed heading names S3 to S6. The margin is taken off each share. Like the paper, the code sizes M6 to M11 for the full I4 that they carry while slewing.

The gm/ID correction keeps the procedure's currents and lengths and takes each width from the sweep tables at the device's estimated bias. Each width is worked out at the five corners of the sign-off (tt 27 C 3.3 V, ss 125 C 3.0 V, ff -40 C 3.6 V, ss -40 C 3.0 V, ff 125 C 3.0 V), and the widest is kept. M1 is sized for gm1 = 2 pi x 25 MHz x 3.4 pF = 534 uS with its source where the follower at VDD/2 puts it, M3 for an input floor of 1.30 V with VGS1 at the pair's real source voltage and the margin on M3, and the output devices for their VDSAT. The reduced-aspect diodes MB5 and MB7 are then sized for the greatest least margin of the two devices of their stacks over the five corners, from the tables with body effect. Widths are rounded up to whole fingers of 10 um, the width that the tables were swept at, because ngspice picks a different model bin for a narrower finger: near threshold a 4.55/0.5 um pfet carries 25 % more current per um than a 10/0.5 um one. A unit narrower than one finger keeps its own width.

The offset budget works out sigma of the input offset from the kit's matching coefficients (8.2 mV um for the nfet and 12 mV um for the pfet) and the gm of M1, M4 and M10 at tt. It would lengthen the pair that carries most of the variance at constant W/L until sigma is 2.2 mV or less. The corrected sizes already give 1.94 mV, so nothing is grown.

| Device | Square law | gm/ID, design/ota.toml | Bound at |
|---|---|---|---|
| M1, M2 | 4 x 5.8/1 um | 4 x 2 x 10/1 um | gm1 at ss 125 C |
| M3 | 9 x 5.3/2 um | 9 x 4.75/2 um | the floor at ss -40 C |
| M4, M5 | 12 x 2 x 10/2 um, from 180 um | 12 x 2 x 10/2 um | VDSAT at ss 125 C |
| M6, M7 | 4 x 10/0.5 um | 6 x 10/0.5 um | VDSAT at ss 125 C |
| M8, M9 | 6 x 10/1 um | 8 x 10/1 um | VDSAT at ss 125 C |
| M10, M11 | 12 x 10/2 um | 14 x 10/2 um | VDSAT at ss 125 C |
| MB5 | 3.8/2 um | 5.2/2 um | least margin of M5 and M7 |
| MB7 | 4.3/4 um | 4.6/4 um | least margin of M11 and M9 |

MB1, MB2 and MB4 are units of M3, MB3 and MB6 units of M4, and MB8 one unit of M6, so that it runs near the current density of M6 and MB3 sees the source-drain voltage of M4. Run: `clue size` on 2026-12-25, which printed the width that each corner needs. The input floor binds at ss and -40 C (42.9 um of M3 against 36.3 um at ss and 125 C), not at ss and 125 C as the plan expected, because the threshold of M1 is 0.2 V higher there while VDSAT3 shrinks less. gm1 needs 69.1 um of M1 at ss and 125 C against 30.1 um at tt, because hot devices reach a lower gm/ID.

### Prediction check

`clue check-prediction` (`make check-prediction`) simulates the operating point of both sizings at tt, 27 C and 3.3 V and compares each figure that the sizing claims with ngspice: gm1, I3, the slew rate I3/CL, and every device's drain current and VDSAT. A figure off by more than 30 % fails the check unless it stands with its reason in tests/cases/prediction_misses.txt, which may never hold gm1, I3, the slew rate or a device of M4 to M11. The corrected run must also hold I3, I4 and I6 within 10 %. doc/prediction.md is the generated side-by-side list. On this design no figure of either sizing is off by more than 30 %, so the list of misses is empty. Each square-law claim of VDSAT is carried to the width that rounding gives, and lies up to 20 % above ngspice's, because BSIM4 reaches saturation below the square law's overdrive. gm1 of the square-law pair falls 13 % short of its 534 uS. The corrected claims land within 7 %, except the drain current of MB6 and MB7, which is 11 % over the 10 uA that MB6 copies, because MB6 runs at about 2 V against the 0.3 V of MB3. Run: `make prediction-doc` on 2026-12-25.

The planted swap of KN and KP in the output-voltage steps (tests/faults/kn_kp_swapped.patch) leaves the claims unchanged and makes the output devices 2.5 to 3.9 times too narrow or too wide, so M4 to M11 miss by 42 % to 61 % and the check fails.

### Slewing

`clue check-slewing` steps the follower on the schematic from 1.4 V to 2.4 V and back, with 1 ns edges, at tt 27 C 3.3 V, ss 125 C 3.0 V and ff -40 C 3.6 V. It fails when I6 or I7 falls under 20 % of its quiescent current while the output slews, from 20 % to 80 % of the step. With I4 = 1.33 x I3 the cascode on the starved side keeps 30 uA to 35 uA, 39 % to 46 % of its quiescent 77 uA. The input edge itself, before the output moves, pulls the tail node up through the gate-source capacitance of the pair, and for about 2 ns the starved cascode falls to under 10 uA. That dip is printed by the check and not judged, because it is the 1 ns edge of the bench and not the slewing that step 2 of the procedure guards.

### Offset against Monte Carlo

`clue check-offset` compares the budget of design/ota.toml with 200 mismatch samples of the schematic follower at tt, with fixed seeds, and fails when the two sigmas differ by more than 25 %. The budget of the rounded sizes is 1.83 mV (M1 1.30 mV, M4 1.00 mV and M10 0.81 mV) and the samples give 2.01 mV, a ratio of 1.10, with a mean of -0.33 mV and the worst sample at -7.3 mV. Run: `make check-offset` on 2026-12-25.

## Netlist

`clue netlist` writes build/ota/ota.spice from design/ota.toml as an Hdl21 module, with the kit's devices from sky130-hdl21, in .venv-hdl21. Hdl21 and its kit package pin their own versions of pydantic, so they run in that venv as a subprocess of clue. The Jinja2 template of clue/netlist/templates stays as the fallback: when .venv-hdl21 is absent, `clue netlist` writes the template's netlist and says that it did. tests/test_hdl21.py holds the two netlists equal device by device, in nets, model, W, L and nf.

## Layout

`clue layout` writes build/ota/ota.tcl, which batch Magic runs with the kit's magicrc to give build/ota/ota.gds. Every device comes from the kit's device generator, with its own guard ring turned off, and one cell of each shape is placed as often as the floorplan needs. The block is 146.0 um x 123.0 um (17,957 um^2).

| Row | Ring | Devices |
|---|---|---|
| 1 | n-tap, with a tap strip across it to keep every p-diffusion within 15 um of a tap | M4 and M5 interleaved ABBA between two dummies; below the strip MB3, MB8, MB5 and MB6 |
| 2 | n-tap, in the same n-well as row 1 | M6 and M7, mirrored about the centre line |
| 3 | p-tap | M8 and M9, mirrored about the centre line |
| 4 | p-tap | M1 and M2 as a common-centroid quad, ABBA over BAAB with a dummy at each end of both lines; M3 and MB1 on both sides |
| 5 | p-tap | M10 and M11 interleaved ABBA between two dummies; below them MB2, MB4 and MB7 |

Dummies have gate, source and drain on their rail. Source and drain stripes join horizontal metal2 tracks over the devices, gate contacts join metal2 tracks in a channel beside each line, and each net runs between rows on one vertical metal3 trunk. Matched nets have their trunks at equal distances from the centre line. Every port is a labelled metal3 shape at the block's edge, VDD at the top and the others at the bottom, and metal4 and above stay free. build/ota/ota.layout.json declares each ring and each dummy finger for the checks that read them.

## Signed-off figures

Every figure below is on the netlist that `signoff` extracts from the layout with resistance and capacitance. Run: `signoff run signoff/ota.toml`, signoff 1.6c, on 2026-12-25, with the sizes and layout of this page. The last two corners are the crossings of the ranges that the specification's three corners leave out.

| Row | Limit | tt_3v3_27c | ss_3v0_125c | ff_3v6_m40c | ss_3v0_m40c | ff_3v0_125c |
|---|---|---|---|---|---|---|
| ac.dc_gain_db | >= 55 dB | 63.6 | 60.0 | 65.8 | 63.7 | 60.3 |
| ac.ugb_mhz | >= 20 MHz | 32.8 | 24.9 | 41.7 | 39.6 | 25.5 |
| ac.pm_deg | >= 60 deg | 71.4 | 73.1 | 70.1 | 70.3 | 73.1 |
| op.supply_ua | <= 350 uA | 281.0 | 280.9 | 281.6 | 279.6 | 281.2 |
| op.sat_margin_mv | >= 50 mV | 82.0 | 71.5 | 89.6 | 69.4 | 77.3 |
| step.slew_rise_v_us | >= 20 V/us | 28.42 | 27.96 | 28.52 | 28.29 | 28.08 |
| step.slew_fall_v_us | >= 20 V/us | 25.68 | 25.42 | 25.80 | 25.50 | 25.68 |
| step.settle_ns (stretch) | <= 150 ns | 47.8 | 52.8 | 45.1 | 45.8 | 51.8 |

The least saturation margin falls on one unit of M5 at four corners and on one unit of M7 at ff and 125 C, each with the input at its highest. The schematic of the same sizes keeps 72 mV on M5 at ss and -40 C and 82 mV on M7 at ff and 125 C, so extraction costs 3 mV to 5 mV there. The offset row and the stretch rows other than settling wait for their benches and stand in signoff/pending.

## Step response

benches/step.sp drives the follower's INP from 1.4 V to 2.4 V and back with 1 ns edges, holding each level for 1 us, and then steps it by 10 mV at VDD/2. The slew rate of each edge is taken from 20 % to 80 % of the output step, and the settling time is the later of the two edges to come within 1 mV of the level's end. A level whose output still moves by more than 0.5 mV in its last 100 ns has not settled, and the run is voided. The small step gives the loop's time constant as the area between the normalised response and its final value, which is 1/(2 pi UGB) for a loop with one dominant pole. The figures are in the table above.

The rising edge is about 10 % faster than the falling one at every corner, while the two slewing currents of the schematic differ by less than 1 % (see below). The cause of that difference has not been studied.

## Cross-checks

`clue crosscheck` (`make crosscheck`) reads the sign-off run in build/signoff/ota and holds its figures against two simple models. Each slew edge at tt must lie within 20 % of its slewing current over the load. The output can source I5 - I4 + I3 and sink I3 + I4 - I5, both taken from the schematic operating point at tt, 27 C and 3.3 V, and the load is the bench's 3 pF plus the 0.40 pF that the sizing targets give the output node itself. The ac UGB at each corner must lie within 15 % of the small-step figure of the step bench. A halved tail current moves a slew ratio by far more than 20 %, and a UGB off by a factor of 2 moves its ratio by far more than 15 %. The two edges swapped are caught only where their currents differ by more than the tolerance, as in the check's unit test (30 V/us against 20 V/us). On this design the source and sink currents are within 1 % of each other, so a swap of the two edges would pass the check unseen. Run: `make crosscheck` on 2026-12-25, after `signoff run signoff/ota.toml` on the same day.

| Figure | Measured | Model | Ratio |
|---|---|---|---|
| slew_rise at tt | 28.42 V/us | 88.6 uA / 3.4 pF = 26.06 V/us | 1.090 |
| slew_fall at tt | 25.68 V/us | 89.1 uA / 3.4 pF = 26.22 V/us | 0.979 |
| ugb at tt_3v3_27c | 32.81 MHz | 35.40 MHz | 0.927 |
| ugb at ss_3v0_125c | 24.93 MHz | 26.56 MHz | 0.939 |
| ugb at ff_3v6_m40c | 41.73 MHz | 45.55 MHz | 0.916 |
| ugb at ss_3v0_m40c | 39.59 MHz | 43.00 MHz | 0.921 |
| ugb at ff_3v0_125c | 25.50 MHz | 27.30 MHz | 0.934 |

The small-step figure lies 6 % to 9 % above the ac UGB at every corner, because the non-dominant poles near the phase margin of 70 deg shorten the area of the step response a little.

The sign-off also plants tests/faults/tail_halved.patch, which halves the width of M3 in its own table of design/ota.toml and leaves the reference unit of MB1 alone. In the same run both slew rows failed at every corner, slew_rise at 12.75 V/us to 13.87 V/us and slew_fall at 12.83 V/us to 13.74 V/us.


## Figure of merit

Every sign-off run records the small-signal figure of merit fom_s = UGB x CL / supply current in report.json, with CL = 3 pF, the load of the benches. signoff takes the UGB and the supply current each at its own worst corner, so fom_s is the figure that the block guarantees, not one that any single corner reaches. The figure gates nothing. Run: `signoff run signoff/ota.toml`, signoff 1.6c, on 2026-12-25, with the sizes and layout of this page.

| Figure | UGB | Supply current | Value |
|---|---|---|---|
| fom_s, worst corners | 24.93 MHz (ss_3v0_125c) | 281.6 uA (ff_3v6_m40c) | 265.7 MHz pF/mA |
| FoM_S at tt_3v3_27c alone | 32.81 MHz | 281.0 uA | 350.3 MHz pF/mA |

The tt figure is worked out by hand from that corner's two figures in the same run's spec/values.csv, and is not recorded by signoff.

## Light loads

Only the load compensates this OTA, so its phase margin falls as the load shrinks. Run: `signoff sim signoff/ota.toml ac --corner tt_3v3_27c --at cload=0.65p,1.5p,3p`, on the extracted netlist, 2026-12-25.

| Load on OUT | UGB | Phase margin |
|---|---|---|
| 0.65 pF | 84.8 MHz | 49.8 deg |
| 1.5 pF | 54.3 MHz | 60.6 deg |
| 3 pF | 32.8 MHz | 71.4 deg |

A circuit that drives less than 3 pF, such as the neuron's integrator, must add a grounded capacitor at OUT.
