# Folded-cascode OTA

The OTA is the NMOS-input, single-ended folded cascode of Design of Folded-Cascode Operational Amplifier for High Frequency Application (Section II). M1 and M2 drive the folding nodes under the PMOS sources M4 and M5, the cascodes M6 to M9 carry the signal to OUT, and M10 and M11 form a wide-swing mirror whose gates sit on the drain of M6 and M8. Every device is `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5`. The load on OUT compensates the amplifier, so OUT needs 3 pF or more to ground.

A 10 uA reference enters IBIAS and is copied into three bias branches. VPB1 comes from a wide-swing reference, in which MB3 sits under MB8 and takes its gate from MB8's drain, so that MB3 copies M4 at nearly the same source-drain voltage. VPB2 and VNB2 come from the diodes MB5 and MB7, whose reduced aspect leaves room for the folding sources and the bottom mirror under the cascodes. These two branches carry no signal, so they run on less than a reference unit: their sinks MB4 and MB6 are units of M3 and M4 at a longer length, with their gates on the reference's.

## Sizing

You run `clue size` (`make size`) to write design/ota.toml from the sizing targets in design/ota_targets.toml and the device sweeps of the Device tables page. CI sizes the OTA again from fresh sweeps and fails when the result differs from the committed file. The sizing has five parts, and each of them works from the targets alone.

The targets give the rows rather than the design's own figures: the slew and UGB rows (20 V/us and 20 MHz), the margin that the sizing aims for over each (15 %), the benches' load (3 pF) and the output node's own capacitance (0.4 pF), the supply row as a budget (350 uA), and the reference currents that IBIAS may carry. The OTA's port takes 10 uA, so its targets allow that current alone, and a second OTA may allow several.

| Target | Value | Used for |
|---|---|---|
| slew_v_us, slew_margin_pct | 20 V/us, 15 % | I3 of at least 23 V/us x 3.4 pF |
| gb_mhz, gb_margin_pct | 20 MHz, 15 % | gm1 of 2 pi x 23 MHz x 3.4 pF = 491 uS at the corner with the lowest gm/ID |
| load_pf, own_pf | 3 pF, 0.4 pF | the load of every step and of the figures of merit |
| supply_ua | 350 uA | the budget that `clue size` refuses to exceed |
| ibias_ua | [10] | the reference currents allowed |
| fold_ratio | 1.2 | the I4/I3 that the whole units come nearest, within 1.2 to 1.5 |

The currents come first. I3 is the larger of two currents: the slew current SR x CL, and the current at which M1 reaches gm1 at 85 % of the tables' peak gm/ID at its length, with its source where the follower at VDD/2 puts it, at the corner where that peak is lowest. Above 85 % the pair sits in weak inversion, where gm/ID flattens and a few per cent of current cost much width. `clue size` says which of the two binds. For each reference current allowed it then takes the whole units of I3 (five or more, because four tail units flank the upper line of the quad and at least one the lower) and the even number of units of I4 that comes nearest the fold ratio within 1.2 to 1.5, after rounding, and keeps the choice with the least supply. It refuses a target whose least supply is over the budget before it writes anything, and the message names the figures and the targets to change. For the OTA the slew binds (78.2 uA, where gm1 needs 76.2 uA at 12.9 /V at ss and 125 C), so I3 is eight units (80 uA) and I4 ten (100 uA, a ratio of 1.25).

The eight steps of Design of Folded-Cascode Operational Amplifier for High Frequency Application (Section IV, design equations 1 to 10) then run by the square law, with KN and KP fitted at tt and 27 C at each device's own length. The steps run at the lowest supply, 3.0 V, with the output between 0.5 V and 2.4 V, and the 50 mV margin of the saturation row comes off each device's share of the headroom, so M4 to M7 get a VDSAT of 0.25 V and M8 to M11 one of 0.20 V. The code departs from the printed text in five places, each marked in the sizing code. Step 1 takes I3 from the bandwidth as well as the slew, in whole units chosen as above. The square root of step 6 covers I3/(KN S1) alone. Step 7 uses Vin(max) where the paper prints Vin(min). Step 4 sizes S8 to S11, where the printed heading names S3 to S6. The margin is taken off each share. Like the paper, the code sizes M6 to M11 for the full I4 that they carry while slewing.

The gm/ID correction keeps the procedure's currents and lengths and takes each width from the sweep tables at the device's estimated bias. Each width is worked out at the five corners of the sign-off (tt 27 C 3.3 V, ss 125 C 3.0 V, ff -40 C 3.6 V, ss -40 C 3.0 V, ff 125 C 3.0 V), and the widest is kept. M1 is sized for gm1 with its source where the follower at VDD/2 puts it, M3 for an input floor of 1.30 V with VGS1 at the pair's real source voltage and the margin on M3, and the output devices for their VDSAT.

Every finger is drawn 10 um wide, the width that the tables were swept at, and a small W/L is reached by length. ngspice picks a different model bin for a narrower finger (near threshold a 4.55/0.5 um pfet carries 25 % more current per um than a 10/0.5 um one), so a narrower finger would not carry the current that the tables give it. The sweeps were not extended to narrow widths, because every narrow device would then also need its own routing in the layout, where tracks run over the devices. A unit of M3 or M4 that would be narrower than one finger at its target length takes the longest swept length at which one finger still holds its W/L, and otherwise stays at its length with the W/L that one finger gives, which only lowers its VDSAT. Widths are rounded up to whole fingers. The cost is area and current in the bias network at low currents, where a diode cannot be made narrow and its branch must carry more current instead.

The offset budget works out sigma of the input offset from the kit's matching coefficients (8.2 mV um for the nfet and 12 mV um for the pfet) and the gm of M1, M4 and M10 at tt, and lengthens the pair that carries most of the variance at constant W/L until sigma is 2.2 mV or less. The mirror M10 and M11 starts at 1 um, the shortest length that the targets allow it, because its gate capacitance sets the pole of the mirror node. At 1 um the budget is 2.45 mV, with 1.74 mV from the mirror, so the mirror is lengthened to 2 um and the budget falls to 1.91 mV.

The cascode bias branches come next. The sink of each branch (MB4 for VPB2, MB6 for VNB2) is a device of whole fingers with its gate on the reference's (MB1's or MB3's), at the length of the unit that it copies or longer, so it can carry less or more than a reference unit. `clue size` tries the sinks from the least current up, and for each sink the diode of the branch (MB5 or MB7) in whole fingers at every swept length from the length of the targets up, and keeps the first sink for which a diode keeps the saturation margin of both devices of its stack at every corner, with the diode of the greatest margin. Of two sinks with one W/L the shorter is tried, because it is the smaller. The VPB2 branch takes a sink of 3 x 10/8 um and 7.6 uA, with MB5 at 2 x 10/8 um and 67 mV of margin, and the VNB2 branch a sink of 2 x 10/2 um and 10.9 uA, with MB7 at 10/8 um and 62 mV of margin.

The phase margin comes last. The load alone compensates the OTA, so the sizing predicts the non-dominant poles from the tables' gm and gate capacitances at each device's bias at the five corners, with the overlap and junction capacitances of the kit's model cards: the folding node on the output side (gm of M7 over its node), the source of M9, and the gate node of the bottom mirror, whose doublet has its zero at twice its pole. The phase margin at each corner is 90 deg less the phase of each at the UGB, gm1 over the load. Where the worst corner falls under 65 deg (60 deg and a margin of 5 deg for the prediction), `clue size` sizes again with more cascode current (I4/I3 up to 1.5), then with the mirror kept at its shortest length and widened rather than lengthened for the offset, which costs its pole less, and then with a grounded cap_mim_m3_1 at OUT, drawn inside the block, in steps of a quarter of the load. It refuses a target that none of these holds. For the OTA the first attempt holds: 73.2 deg at ss and -40 C, where the UGB is highest (38.8 MHz), against the mirror's pole at 107 MHz and the folding node's at 753 MHz. With the sizes fixed, `clue size` also finds the least load outside the block at which every corner holds 60 deg and writes it into the [output] table of the design file with any MIM: 1.33 pF for the OTA, which needs no MIM. The datasheet takes the load range of the OTA from there.

| Device | Square law | gm/ID, design/ota.toml | Bound at |
|---|---|---|---|
| M1, M2 | 4 x 10/1 um | 4 x 2 x 10/1 um | gm1 at ss 125 C |
| M3 | 8 x 10/2 um | 8 x 10/2 um | the floor at ss -40 C, one finger |
| M4, M5 | 10 x 2 x 10/2 um | 10 x 2 x 10/2 um | VDSAT at ss 125 C |
| M6, M7 | 4 x 10/0.5 um | 6 x 10/0.5 um | VDSAT at ss 125 C |
| M8, M9 | 4 x 10/1 um | 6 x 10/1 um | VDSAT at ss 125 C |
| M10, M11 | 4 x 10/1 um | 6 x 2 x 10/2 um | VDSAT at ss 125 C, then the offset |
| MB4 | 10/2 um, a unit of M3 | 3 x 10/8 um | the least branch current |
| MB5 | 10/2 um | 2 x 10/8 um | least margin of M5 and M7 |
| MB6 | 2 x 10/2 um, a unit of M4 | 2 x 10/2 um | the least branch current |
| MB7 | 10/4 um | 10/8 um | least margin of M11 and M9 |

MB1 and MB2 are units of M3, MB3 a unit of M4, and MB8 one unit of M6, so that it runs near the current density of M6 and MB3 sees the source-drain voltage of M4. `clue size` ends by printing the final width of every device, the supply that the design takes at the most, 239.4 uA, its guaranteed figures of merit, the UGB and slew that it is sized for into the 3 pF load over that supply (fom_s of 288.2 MHz pF/mA and fom_l of 294.8 V/us pF/mA), the predicted phase margin and the least load. Run: `clue size` on 2026-12-25.

### Sizing study

`clue sizing-study` (`make sizing-study`) sizes nineteen targets from 0.5 pF to 10 pF, 2 V/us to 50 V/us and 2 MHz to 60 MHz, each with its own supply budget (eight of them at 100 uA or less), and simulates each sized schematic at tt_3v3_27c, ss_3v0_125c and ff_3v6_m40c with the ac, step and op benches at its own load. It also lays out each sized design and runs the layout check and signoff's DRC and LVS on it. The targets are in tests/cases/targets, and the Sizing study page gives the whole table. Run: `clue sizing-study --jobs 6` on 2026-12-25.

Eleven of the nineteen targets meet every row at the three corners, and every one of the thirteen designs that the sizing writes builds a layout clean in DRC, LVS and the layout check. Four designs carry a MIM at OUT (0.35 pF to 1.3 pF), and the phase margin predicted at the worst of five corners lies within 4.3 deg of the simulated one at the worst of three corners, but for the 1 pF target at 10 V/us, where the simulation is 5.4 deg lower. Six targets are refused: four for their supply budgets, among them the budgets of 30 uA and 50 uA that the tail's floor of five reference units and the MIM that the phase margin needs put out of reach, one (0.5 pF at 10 V/us and 20 MHz) because no attempt holds the phase margin, and one because every attempt to hold the phase margin goes over its budget of 40 uA.

| Target | Row missed | Value at the worst corner | What was seen |
|---|---|---|---|
| 5 pF, 40 V/us, 30 MHz | falling slew | 38.9 V/us at ff_3v6_m40c | the falling edge runs 16 % under I3/CL, where the rising edge holds 53.3 V/us; the cause was not traced |
| 10 pF, 50 V/us, 20 MHz | falling slew | 28.4 V/us at ff_3v6_m40c | the falling edge runs about half of I3/CL, where the rising edge holds 67.7 V/us; the cause was not traced |

Both misses are on the falling edge at ff and -40 C with tail currents of 250 uA and 600 uA, and the OTA's own falling edge also runs under its rising one (22.3 V/us against 26.1 V/us at the worst corner), so a design at high current should be checked on the falling edge before it is used.

### Prediction check

`clue check-prediction` (`make check-prediction`) simulates the operating point of both sizings at tt, 27 C and 3.3 V and compares each figure that the sizing claims with ngspice: gm1, I3, the slew rate I3/CL, and every device's drain current and VDSAT. A figure off by more than 30 % fails the check unless you list it with its reason in tests/cases/prediction_misses.txt, which may never hold gm1, I3, the slew rate or a device of M4 to M11. The corrected run must also hold I3, I4 and I6 within 10 %. doc/prediction.md is the generated side-by-side list. On this design no figure of either sizing is off by more than 30 %, so the list of misses is empty. Each square-law claim of VDSAT is carried to the width that rounding gives, and lies up to 22 % above ngspice's (193 mV against 158 mV for the units of M3), because BSIM4 reaches saturation below the square law's overdrive. gm1 of the square-law pair falls 16 % short of its claim. The corrected claims land within 4 %, the currents of the cascode bias branches included (MB4 0.1 % over its 7.60 uA and MB6 2.6 % over its 10.86 uA), because the tables give each sink's current at its own length. The check also runs the ac bench at tt on the corrected schematic and holds the predicted UGB within 15 % and the predicted phase margin within 5 deg of it: 31.0 MHz against 31.4 MHz predicted and 73.8 deg against 73.3 deg. Run: `make prediction-doc` on 2026-12-25.

The planted swap of KN and KP in the output-voltage steps (tests/faults/kn_kp_swapped.patch) leaves the claims unchanged and makes the output devices 2.5 to 3.9 times too narrow or too wide, so M4 to M11 miss by 42 % to 61 % and the check fails.

### Slewing

`clue check-slewing` steps the follower on the schematic from 1.4 V to 2.4 V and back, with 1 ns edges, at tt 27 C 3.3 V, ss 125 C 3.0 V and ff -40 C 3.6 V. It fails when I6 or I7 falls under 20 % of its quiescent current while the output slews, from 20 % to 80 % of the step. With I4 = 1.25 x I3 the cascode on the starved side keeps 18.7 uA to 25.4 uA, 30 % to 41 % of its quiescent 62 uA (run: `make check-slewing` on 2026-12-25). The input edge itself, before the output moves, pulls the tail node up through the gate-source capacitance of the pair, and for about 2 ns the starved cascode falls to under 10 uA. That dip is printed by the check and not judged, because it is the 1 ns edge of the bench and not the slewing that step 2 of the procedure guards.

### Offset against Monte Carlo

`clue check-offset` compares the budget of design/ota.toml with 200 mismatch samples of the schematic follower at tt, with fixed seeds, and fails when the two sigmas differ by more than 25 %. The budget of the rounded sizes is 1.82 mV (M1 1.30 mV, M4 1.00 mV and M10 0.79 mV) and the samples give 1.90 mV, a ratio of 1.04, with a mean of -0.42 mV and the worst sample at -5.3 mV. Run: `make check-offset` on 2026-12-25.

## Netlist

`clue netlist` writes build/ota/ota.spice from design/ota.toml as an Hdl21 module, with the kit's devices from sky130-hdl21, in .venv-hdl21. Hdl21 and its kit package pin their own versions of pydantic, so they run in that venv as a subprocess of clue. The Jinja2 template of clue/netlist/templates stays as the fallback: when you have no .venv-hdl21, `clue netlist` writes the template's netlist and says that it did. tests/test_hdl21.py holds the two netlists equal device by device, in nets, model, W, L and nf.

## Layout

`clue layout` writes build/ota/ota.tcl, which batch Magic runs with the kit's magicrc to give build/ota/ota.gds. `make layout` fails when Magic's log reports an error or a problem, such as a via too small to hold a contact cut, which Magic writes into the GDS without its cut. Every device comes from the kit's device generator, with its own guard ring turned off, and one cell of each shape is placed as often as the floorplan needs. The block is 124.1 um x 128.3 um (15,918 um^2).

| Row | Ring | Devices |
|---|---|---|
| 1 | n-tap, with a tap strip across it to keep every p-diffusion within 15 um of a tap | M4 and M5 interleaved ABBA between two dummies; below the strip MB3, MB8, MB5 and MB6 |
| 2 | n-tap, in the same n-well as row 1 | M6 and M7, mirrored about the centre line |
| 3 | p-tap | M8 and M9, mirrored about the centre line |
| 4 | p-tap | M1 and M2 as a common-centroid quad, ABBA over BAAB with a dummy at each end of both lines; M3 and MB1 on both sides |
| 5 | p-tap | M10 and M11 interleaved ABBA between two dummies; below them MB2, MB4 and MB7 |

Dummies have gate, source and drain on their rail. Source and drain stripes join horizontal metal2 tracks over the devices, gate contacts join metal2 tracks in a channel beside each line, and each net runs between rows on one vertical metal3 trunk. Matched nets have their trunks at equal distances from the centre line. Every port is a labelled metal3 shape at the block's edge, VDD at the top and the others at the bottom, and metal4 and above stay free.

The rows, the kind of each ring, and for each matched line (1a, 2, 3, 4a, 4b and 5a) its arrangement and the number of dummies at each end come from the [layout] table of design/ota.toml, which `clue size` carries over from design/ota_targets.toml, so you change them there. Lines 1a, 4a, 4b and 5a are interleaved, so that each device's units are symmetric about the line's centre, and lines 2 and 3 are mirrored, so that M7 and M9 are the mirror images of M6 and M8. The generator draws from that table and refuses one whose rows or arrangements differ from its floorplan, or that leaves a matched line out. A design that the generator cannot draw (matched units in unequal or odd numbers, or fingers too narrow to leave a free track for a net) stops `clue layout` with one line that names the device, and exit status 2. build/ota/ota.layout.json declares each ring and each dummy finger drawn, for the op bench, which leaves the dummies out of the saturation row.

### Layout check

DRC and LVS cannot see a missing guard ring or dummy, because the dummies are not in the schematic and a ring only ties the substrate or well to a rail that is already connected. `clue check-layout` (`make check-layout`) reads build/ota/ota.gds with KLayout's Python module and finds both from the geometry alone. A ring is a closed loop of tap diffusion, covered by li1 and metal1 along its whole length, with licon and mcon cuts within 1 um of every point, under the implant of its kind and, for an n-tap ring, inside the n-well. A dummy is a diffusion island whose every gate, source and drain lies on the rail of its row, as the nets that KLayout extracts from the layout say. The check holds both against the [layout] table and never reads build/ota/ota.layout.json. It fails on a ring that is missing, broken or of the wrong kind, and on a dummy that is missing, untied or extra. Dummies are counted on each side of x = 0, the centre of every matched array. An island whose gates lie on the rail while its source or drain shares a signal net with other devices is not taken for a dummy, and the check reports the gate net as shorted to the rail.

The check also holds every matched line to its arrangement. Between the line's outer dummies, devices are told apart by their nets and drawn size, and the mirror image of each unit about the centre of the units must be a unit of the same size, of the same device on an interleaved line and of the other device on a mirrored one. Every gap between neighbours, end dummies included, must equal the others. Both hold within less than one step of the 0.005 um grid, so a unit moved by 0.005 um fails and one moved by 0.004 um passes. A unit moved on its own fails twice, once as off its mirror image and once as off the array's pitch, and an end unit of a line with dummies fails on the pitch alone. Run: `make check-layout` within `.ci/run` on commit a58cc4e on 2026-12-25, 0.5 s.

| Row | Ring found | Line | Dummies found, left and right | Arrangement found |
|---|---|---|---|---|
| 1 | n-tap on VDD, closed, two holes (the tap strip) | 1a | 1 and 1, pfet of 2 fingers | interleaved, 20 units of 2 devices |
| 1 | | 1b | none | not matched |
| 2 | n-tap on VDD, closed | 2 | none | mirrored, 12 units of 2 devices |
| 3 | p-tap on VSS, closed | 3 | none | mirrored, 12 units of 2 devices |
| 4 | p-tap on VSS, closed | 4a, 4b | 1 and 1 on each line, nfet of 2 fingers | interleaved, 4 units of 2 devices on each line |
| 5 | p-tap on VSS, closed | 5a | 1 and 1, nfet of 2 fingers | interleaved, 12 units of 2 devices |
| 5 | | 5b | none | not matched |

Three faults of the sign-off are planted in the generator for this check. tests/faults/unit_moved.patch places one unit of M11 (M11_3, line 5a) 0.2 um to the right of its slot while its vias stay put, and the check prints "row 5 line 5a: unit off its mirror image" for that unit and its image and "unit off the array's pitch" for the two gaps beside it. tests/faults/ring_deleted.patch leaves out the ring of row 3, and the check prints "row 3: no ring round the devices at" the extent of that row's devices, followed by "plan has a p-tap ring". tests/faults/dummy_deleted.patch leaves the right-hand dummy of the M10/M11 line out of the Magic script and takes out the script's own placement check, and the check prints "row 5 line 5a: 0 dummies at the right end, plan has 1 (1 missing)". tests/test_layout_check.py runs the check on small GDS cases that tests/cases/layout/make_cases.py writes into a temporary folder (a ring with a 1 um gap, a missing ring, a ring of the wrong kind, a dummy with its gate on a signal net, one dummy fewer and one more, and others). No GDS is committed, so the script writes the cases afresh at each run. A ring open in two places is rejoined only when each gap is 4 um or less, and two neighbouring rows that have both lost their rings read as one row, so the check then fails on the row count rather than naming each missing ring.

## Signed-off figures

Every figure below is on the netlist that `signoff` extracts from the layout with resistance and capacitance. Run: `signoff run signoff/ota.toml`, signoff 1.6c, within `.ci/run` on a clean clone of commit a58cc4e on 2026-12-25, with the sizes and layout of this page. Its last line was `SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals`, and it recorded an area of 15,918 um^2. The last two corners are the crossings of the ranges that the specification's three corners leave out.

| Row | Limit | tt_3v3_27c | ss_3v0_125c | ff_3v6_m40c | ss_3v0_m40c | ff_3v0_125c |
|---|---|---|---|---|---|---|
| ac.dc_gain_db | >= 55 dB | 64.0 | 61.8 | 65.1 | 64.1 | 61.3 |
| ac.ugb_mhz | >= 20 MHz | 30.2 | 23.0 | 38.4 | 36.6 | 23.5 |
| ac.pm_deg | >= 60 deg | 72.2 | 73.7 | 71.3 | 71.1 | 73.9 |
| op.supply_ua | <= 350 uA | 240.5 | 241.0 | 240.3 | 239.7 | 240.5 |
| op.sat_margin_mv | >= 50 mV | 77.8 | 79.3 | 68.8 | 65.9 | 88.4 |
| step.slew_rise_v_us | >= 20 V/us | 26.52 | 26.06 | 26.66 | 26.51 | 26.10 |
| step.slew_fall_v_us | >= 20 V/us | 22.49 | 22.44 | 22.48 | 22.30 | 22.59 |
| step.settle_ns (stretch) | <= 150 ns | 54.4 | 59.3 | 51.8 | 52.1 | 59.0 |
| offset.vos_mv, sigma of 30 samples | <= 3 mV | 1.97 | | | | |
| cmrr.cmrr_db (stretch) | >= 70 dB | 91.0 | 88.5 | 91.9 | 89.0 | 89.8 |
| psrr.psrr_vdd_db (stretch) | >= 60 dB | 77.7 | 74.3 | 79.0 | 79.2 | 74.0 |
| psrr.psrr_vss_db (stretch) | >= 60 dB | 66.5 | 64.7 | 67.6 | 66.3 | 64.1 |
| swing.vout_low_v (stretch) | <= 0.5 V | 0.357 | 0.433 | 0.303 | 0.306 | 0.433 |
| swing.vout_high_v (stretch) | >= 2.8 V | 2.871 | **2.482** | 3.231 | **2.625** | **2.489** |
| noise.vn_1mhz_nv (stretch) | <= 30 nV/rtHz | 15.2 | 19.7 | 12.3 | 12.4 | 19.7 |

The least saturation margin falls on a pfet at every corner, with the input at 2.4 V to 3.0 V, at the top of its sweep. Extraction renumbers the devices, so the bench names them by their extracted instances (x46 and x70) and not as M5 or M7. The offset row is taken at tt alone, on 30 mismatch samples, as the specification asks.

The ac bench holds INP at VDD/2. With INP at VDD - 0.6 V and a 3.0 V supply, the DC gain fails the 55 dB of its row, because M5 and M7 then share 0.6 V.

The stretch row swing_high misses at the three corners of 3.0 V, where the highest output within the 1 % band is 2.48 V to 2.63 V against the row's 2.8 V. The output can rise only to VDD less the saturation voltages of M5 and M7 and their margins, and the eight steps sized that stack for an output of 2.4 V at 3.0 V, the extreme that the procedure takes from the saturation row, so the row cannot be met at 3.0 V without a different output stage. The row is a stretch row and gates nothing.

## Offset

benches/offset.sp holds the follower at VDD/2 with 3 pF on OUT and prints OUT minus INP. The offset row runs it on 30 mismatch samples with fixed seeds at tt, and the sigma of those samples must be 3 mV or less. In the sign-off run of this page the 30 samples give 1.97 mV.

You can run the same bench on 500 samples of the extracted netlist at tt through `signoff sim` with `make mc500`, and `clue mc-summary` prints their sigma, their mean, the sample farthest from zero and the share of samples within 3 mV. It also holds its sigma against the one that signoff printed for the same samples. The target takes about 5 minutes on 8 cores and is not part of `make test`.

| Figure | 500 samples |
|---|---|
| sigma | 1.822 mV |
| mean | -0.366 mV |
| worst sample | -5.924 mV |
| within 3 mV | 89.8 % |

The 200 schematic samples of `clue check-offset` give 1.89 mV, within the spread of a sigma estimated from 200 or 500 samples (5 % and 3 %). The mean of -0.37 mV is the systematic offset of the follower, close to the -0.42 mV of the schematic samples. Run: `make mc500` on the build of commit a58cc4e on 2026-12-25.

## Step response

benches/step.sp drives the follower's INP from 1.4 V to 2.4 V and back with 1 ns edges, holding each level for 1 us, and then steps it by 10 mV at VDD/2. The slew rate of each edge is taken from 20 % to 80 % of the output step, and the settling time is the later of the two edges to come within 1 mV of the level's end. A level whose output still moves by more than 0.5 mV in its last 100 ns has not settled, and the run is voided. The small step gives the loop's time constant as the area between the normalised response and its final value, which is 1/(2 pi UGB) for a loop with one dominant pole. The figures are in the table above.

The rising edge is about 17 % faster than the falling one at every corner, while the two slewing currents of the schematic differ by less than 1 % (see below). The difference grew from about 10 % with the sizes of commit d966da2 (I4/I3 of 1.33 and a tail unit of 4.75/2 um), and the sizing study finds the falling edge short at higher currents too. Its cause has not been traced.

## Cross-checks

Once you have a sign-off run in build/signoff/ota, `clue crosscheck` (`make crosscheck`) holds its figures against two simple models. Each slew edge at tt must lie within 20 % of its slewing current over the load. The output can source I5 - I4 + I3 and sink I3 + I4 - I5, both taken from the schematic operating point at tt, 27 C and 3.3 V, and the load is the bench's 3 pF plus the 0.40 pF that the sizing targets give the output node itself. The ac UGB at each corner must lie within 15 % of the small-step figure of the step bench. A halved tail current moves a slew ratio by far more than 20 %, and a UGB off by a factor of 2 moves its ratio by far more than 15 %. The two edges swapped are caught only where their currents differ by more than the tolerance, as in the check's unit test (30 V/us against 20 V/us). On this design the source and sink currents are within 1 % of each other, so a swap of the two edges would pass the check unseen. Run: `make crosscheck` within `.ci/run` on commit a58cc4e on 2026-12-25, after the sign-off of the same run.

| Figure | Measured | Model | Ratio |
|---|---|---|---|
| slew_rise at tt | 26.52 V/us | 79.1 uA / 3.4 pF = 23.28 V/us | 1.140 |
| slew_fall at tt | 22.49 V/us | 79.6 uA / 3.4 pF = 23.41 V/us | 0.961 |
| ugb at tt_3v3_27c | 30.19 MHz | 32.64 MHz | 0.925 |
| ugb at ss_3v0_125c | 23.04 MHz | 24.62 MHz | 0.936 |
| ugb at ff_3v6_m40c | 38.39 MHz | 42.16 MHz | 0.911 |
| ugb at ss_3v0_m40c | 36.60 MHz | 39.93 MHz | 0.917 |
| ugb at ff_3v0_125c | 23.49 MHz | 25.12 MHz | 0.935 |

The small-step figure lies 7 % to 10 % above the ac UGB at every corner, because the non-dominant poles near the phase margin of 71 deg to 74 deg shorten the area of the step response a little.

The sign-off also plants tests/faults/tail_halved.patch, which halves the width of M3 in its own table of design/ota.toml and leaves the reference unit of MB1 alone. In the same run both slew rows failed at every corner, slew_rise at 11.35 V/us to 12.03 V/us and slew_fall at 11.30 V/us to 11.94 V/us.


## Rejection and noise

benches/cmrr.sp and benches/psrr.sp close the follower at DC only, through a 1 GH inductor from OUT to INN and a 1 F capacitor from INN to a common-mode source. The two resonate at 5 uHz, so the operating point is that of the follower at VDD/2 while the loop is open at 100 Hz. A resistor in place of the inductor would carry the common-mode drive into OUT and hide part of the OTA's own common-mode gain. Each rejection is the differential gain at 100 Hz over the gain from the disturbance to OUT at 100 Hz. The VSS ripple drives the OTA's own VSS pin alone, and every other part of the bench stays on ground. tests/test_rejection.py runs both decks on a linear stand-in of known transconductances and holds the three figures to a hand calculation within 0.01 dB.

benches/noise.sp runs ngspice's noise analysis on the follower and prints the input-referred density at 1 MHz. It runs without `.options klu`, because ngspice refuses a noise analysis under KLU. tests/test_noise.py compares the figure at tt on the schematic with the thermal noise of M1, M2, M4, M5, M10 and M11 referred to the input through their gm, taken from the schematic operating point: vn^2 = 2 x 4kT gamma / gm1 x (1 + gm4/gm1 + gm10/gm1). With gamma = 1 the hand figure is 12.73 nV/rtHz against 15.23 nV/rtHz simulated, a ratio of 1.20 in density and 1.43 in power. The test compares power, which must lie from 1 to 2 times the hand figure, because the hand figure leaves out flicker noise and so sits below the simulation. Half or twice the simulated power falls outside. The value of gamma was chosen after looking at the kit's thermal-noise model and the per-device noise of a run on the sizes of commit d966da2, which gave an effective gamma of about 1.3 for M1 and M2 and about 0.6 for M4 and M5, so the comparison is not independent of the simulation in gamma. In that run flicker noise was about 31 % of the simulated noise power at 1 MHz, and the split was not taken again on the present sizes. Run: `pytest tests/test_noise.py` on 2026-12-25, on the sizes of this page.

## Output swing

benches/swing.sp is the inverting unity-gain stage of the specification, with 10 Mohm input and feedback resistors about VDD/2 and 3 pF on OUT. Its input ramps from 0 V to VDD in 4 ms, and ngspice resamples the result onto even steps of VIN (about 4 mV). benches/swing.py then finds the slope dOUT/dVIN at mid-supply and walks outward from it until the slope leaves a band of 1 %, and prints the lowest and highest output inside the band. A side on which the slope never leaves the band prints the end of the sweep, a bound that errs toward failing its row, and says so in a note. The ramp replaces a dc sweep, because a dc sweep of the extracted netlist under signoff's simulator settings fell back to gmin stepping at nearly every point and took 13 to 25 minutes a corner. On the schematic at tt the ramp and a dc sweep in 5 mV steps give limits within 2 mV of each other (0.365 V and 2.850 V against 0.367 V and 2.851 V), which tests/test_swing.py holds within 10 mV, and the same slope at mid-supply within 1e-4. A ramp of 1 ms put the upper limit 10 mV above the dc sweep's, because OUT lags as it leaves the rail at the start of the ramp.

The dc sweep was also run once on the extracted netlist at every corner, with `signoff sim signoff/ota.toml swing --corner C` on 2026-12-25, with the deck and the sizes of commit d966da2, and gave the limits below. The ramp of that commit's sign-off lay within 8 mV of them at every corner. The dc sweep was not run again on the present sizes, whose ramp gives limits within 26 mV of these.

| Corner | vout_low_v, dc sweep | vout_high_v, dc sweep |
|---|---|---|
| tt_3v3_27c | 0.3667 | 2.8458 |
| ss_3v0_125c | 0.4468 | 2.4601 |
| ff_3v6_m40c | 0.3116 | 3.2061 |
| ss_3v0_m40c | 0.3117 | 2.6064 |
| ff_3v0_125c | 0.4417 | 2.4702 |

## Figure of merit

Every sign-off run records the small-signal figure of merit fom_s = UGB x CL / supply current and the large-signal figure of merit fom_l = SR x CL / supply current in report.json, with CL = 3 pF, the load of the benches, and SR the slower of the two slew edges. signoff takes each figure at its own worst corner, so fom_s and fom_l are the figures that the block guarantees, not ones that any single corner reaches. The figure gates nothing. Run: `signoff run signoff/ota.toml`, signoff 1.6c, within `.ci/run` on commit a58cc4e on 2026-12-25, with the sizes and layout of this page.

| Figure | UGB | Supply current | Value |
|---|---|---|---|
| fom_s, worst corners | 23.04 MHz (ss_3v0_125c) | 241.0 uA (ss_3v0_125c) | 286.8 MHz pF/mA |
| FoM_S at tt_3v3_27c alone | 30.19 MHz | 240.5 uA | 376.6 MHz pF/mA |

| Figure | Slower slew edge | Supply current | Value |
|---|---|---|---|
| fom_l, worst corners | 22.30 V/us (slew_fall, ss_3v0_m40c) | 241.0 uA (ss_3v0_125c) | 277.6 V/us pF/mA |
| FoM_L at tt_3v3_27c alone | 22.49 V/us (slew_fall) | 240.5 uA | 280.5 V/us pF/mA |

The sizes of commit d966da2 gave 265.7 MHz pF/mA and 270.9 V/us pF/mA, with I3 = 90 uA, I4 = 120 uA and every bias branch on one 10 uA unit, and those of commit 9f5e484, whose bias diodes were narrower than one finger, 296.1 MHz pF/mA and 300.6 V/us pF/mA. The present sizes keep every finger 10 um wide, which costs the two cascode bias branches about 11 uA more current and the falling edge about 3 %, so both figures fall back part of the way. `clue size` gives 288.2 MHz pF/mA and 294.8 V/us pF/mA as the figures that it guarantees, from the UGB and slew that it sizes for.

The tt figures are worked out by hand from that corner's figures in the same run's spec/values.csv, and are not recorded by signoff.

## Light loads

Only the load compensates this OTA, so its phase margin falls as the load shrinks. `clue size` predicts that every corner holds 60 deg with 1.33 pF or more on OUT and writes that least load into design/ota.toml. Run: `signoff sim signoff/ota.toml ac --corner tt_3v3_27c --at cload=0.65p,1.5p,3p`, on the extracted netlist of commit a58cc4e, 2026-12-25.

| Load on OUT | UGB | Phase margin |
|---|---|---|
| 0.65 pF | 80.8 MHz | 51.1 deg |
| 1.5 pF | 50.6 MHz | 62.0 deg |
| 3 pF | 30.2 MHz | 72.2 deg |

If your circuit drives less than the least load, as the neuron's integrator does, you must add a grounded capacitor at OUT, or size the OTA for your own load with `clue size`, which then draws a MIM at OUT where the load alone cannot hold the margin.

## Behavioural model

views/ota.va is a Verilog-A model of the OTA for system simulation, such as arrays of neurons. You compile it with OpenVAF (`openvaf ota.va -o ota.osdi`), load it in ngspice with `pre_osdi ota.osdi` in a .control section, and place it through a subcircuit with the cell's ports, which the model's header gives. The model is generated by `clue model` (`make model`) from the sign-off run in build/signoff/ota, the schematic operating point at tt, 27 C and 3.3 V, the device tables and the 500 offset samples of the extracted netlist. Every parameter is written by that command, and none is typed by hand.

The input difference, less the mean offset, passes through the folding node's pole, the mirror's doublet (half the signal through the mirror's pole, so its zero lies at twice the pole) and the pole at the source of M9. The large-signal law of a MOS pair then turns it into the output current, gm x v x sqrt(1 - (gm v / 2I)^2) up to the limit I, where I is islew_rise while OUT rises and islew_fall while it falls. That current drives rout and cout, the OTA's own capacitance, in parallel with your load, so the slew rate follows the load as the block's does. gm and both limits fall off as a device leaving saturation does (over VDSAT of M3 or M1) once the higher input is outside the op bench's range of 1.4 V to VDD - 0.6 V, and each limit closes over VDSAT of M7 or M9 as OUT reaches the swing bench's limit. The supply draws the extracted current, IBIAS sinks the reference current through a square-law diode at the voltage that the operating point gives, and the output current is drawn from VDD and returned to VSS.

| Parameter | Value | Source |
|---|---|---|
| gm | 669.7 uS | gm of M1 at the operating point |
| rout | 2.43 Mohm | M7 over M5 and M2, parallel with M9 over M11, from gm, gmbs and gds at the operating point |
| cout | 0.337 pF | the capacitance that puts the unity gain at the extracted 30.19 MHz with the non-dominant poles below, less the bench's 3 pF |
| fold_hz, mirror_hz, source_hz | 589 MHz, 77.7 MHz, 373 MHz | clue.sizing.poles at the operating point's currents (666 MHz, 87.8 MHz, 422 MHz), times 0.886, the one factor that gives the extracted phase margin of 72.2 deg |
| islew_rise, islew_fall | 88.5 uA, 75.0 uA | (3 pF + cout) x the extracted slew of each edge at 3 pF |
| vos | -0.366 mV | mean OUT - INP of the 500 offset samples |
| isupply | 230.5 uA | the extracted supply current less the 10 uA that the bench's reference draws from VDD |
| ibranch | 61.5 uA | drain current of M7 at the operating point |
| vcm_low, cm_headroom | 1.4 V, 0.6 V | the op bench's input range |
| vout_low, vout_high | 0.357 V, 2.871 V | the extracted swing limits |
| vdsat_tail, vdsat_pair, vdsat_top, vdsat_bottom, vdsat_bias | 158 mV, 94 mV, 126 mV, 117 mV, 158 mV | VDSAT of M3, M1, M7, M9 and MB1 at the operating point |
| ibias_ref, vbias_ref | 10 uA, 0.980 V | the design's reference current and IBIAS at the operating point |

The slewing currents are not those of the operating point. There the output can source I3 + I5 - I4 = 79.1 uA and sink I3 + I4 - I5 = 79.6 uA, which over 3.4 pF miss the rising edge by 12 %. The step bench on the schematic shows why. When INP steps to 2.4 V the tail node jumps by 0.7 V, and the gate-drain capacitance of M3 lifts IBIAS by 18 mV, so I3 rises from 78.5 uA to 94 uA and relaxes with a time constant of about 10 ns. The mirror, whose gate swings down with the input edge, also undershoots and sinks less than I4 - I3 for some 20 ns. Over the 20 % to 80 % window the OTA sources 83 uA with 3 pF and 89 uA with 1.5 pF. On the falling edge IBIAS is pulled down instead, and the tail node follows OUT down and takes part of I3, so the OTA sinks 74 uA. Each limit of the model is therefore the current that the extracted netlist itself delivers into its whole output node while it slews with 3 pF, its slew rate times 3 pF plus cout. Because the kick lasts only some 10 ns, the rising edge runs faster than a fixed current predicts once the load is light enough to end the slew within it, and the model is 8.5 % slow there with 1.5 pF.

### Model check

`clue check-model` (`make check-model`, part of `make test` after the sign-off) holds the committed model to what `clue model` writes from the last sign-off run, compiles it into build/views/ota.osdi with OpenVAF, and runs the sign-off run's own ac and step decks at tt on the model and on the extracted netlist with three loads: 3 pF, 1.5 pF, and 3 pF in parallel with 100 kohm to VDD/2. Each deck runs with one thread, one per core, in its own folder under build/model-check. The run of the extracted netlist with 3 pF must give the sign-off run's figures within 1 %. The model must hold the DC gain within 1 dB, the UGB within 10 %, the phase margin within 5 deg and each slew edge within 10 %. A missing figure, a garbled log, a model that OpenVAF refuses or a committed model that differs from the writer's fails the check. Run: `make check-model` on 2026-12-25, with the sign-off run of signoff 1.6c that ended SIGNOFF PASS in build/signoff/ota.

| Load | Figure | Model | Extracted | Difference | Limit | Verdict |
|---|---|---|---|---|---|---|
| 3 pF | dc_gain | 64.22 dB | 63.99 dB | +0.23 dB | 1 dB | held |
| 3 pF | ugb | 30.19 MHz | 30.19 MHz | +0.0 % | 10 % | held |
| 3 pF | phase_margin | 72.24 deg | 72.24 deg | +0.00 deg | 5 deg | held |
| 3 pF | slew_rise | 26.49 V/us | 26.52 V/us | -0.1 % | 10 % | held |
| 3 pF | slew_fall | 22.52 V/us | 22.49 V/us | +0.1 % | 10 % | held |
| 1.5 pF | dc_gain | 64.22 dB | 63.99 dB | +0.23 dB | 1 dB | held |
| 1.5 pF | ugb | 50.52 MHz | 50.59 MHz | -0.1 % | 10 % | held |
| 1.5 pF | phase_margin | 62.42 deg | 61.99 deg | +0.42 deg | 5 deg | held |
| 1.5 pF | slew_rise | 48.13 V/us | 52.62 V/us | -8.5 % | 10 % | held |
| 1.5 pF | slew_fall | 40.92 V/us | 40.10 V/us | +2.0 % | 10 % | held |
| 3 pF and 100 kohm to VDD/2 | dc_gain | 36.17 dB | 35.98 dB | +0.19 dB | 1 dB | held |
| 3 pF and 100 kohm to VDD/2 | ugb | 30.19 MHz | 30.19 MHz | -0.0 % | 10 % | held |
| 3 pF and 100 kohm to VDD/2 | phase_margin | 73.15 deg | 73.16 deg | -0.01 deg | 5 deg | held |
| 3 pF and 100 kohm to VDD/2 | slew_rise | 25.73 V/us | 25.66 V/us | +0.3 % | 10 % | held |
| 3 pF and 100 kohm to VDD/2 | slew_fall | 23.26 V/us | 23.19 V/us | +0.3 % | 10 % | held |

The 3 pF rows of the slew rates hold by construction, since the limits are taken there. The 1.5 pF and resistive rows are the model's own prediction. On the offset and swing benches at tt the model gives -0.366 mV, 240.5 uA from VDD with the reference, and a swing of 0.360 V to 2.868 V against the extracted 0.357 V to 2.871 V. The model has no noise, no supply or common-mode rejection and no temperature, and it holds only with the 10 uA reference.

tests/test_model.py runs the check on the stand-in of tests/cases/model, a single pole of 1 mS that sources 90 uA and sinks 45 uA (30 V/us and 15 V/us with 3 pF). The model written for it holds at each load, the same model with its edges swapped fails both slew rows, and tests/cases/model/fixed_slew.va, which slews at a fixed 30 V/us and 15 V/us whatever its load, holds with 3 pF and fails both slew rows with 1.5 pF. A figure that a bench does not print, a garbled figure in a log and tests/cases/model/bad.va, which OpenVAF refuses, each fail. Two faults of the sign-off are planted in the writer: tests/faults/model_fixed_slew.patch charges an internal node of 3 pF plus cout and copies it to OUT, and tests/faults/model_edges_swapped.patch swaps the two limits.

### Study at the extreme corners

The model is of tt alone. `clue check-model --study ss_3v0_125c ff_3v6_m40c` prints the same table at the two extreme corners of the specification against the extracted netlist there, without judging it, so that you know where to trust the model. The slew rates stay within 5 % but for the rising edge with 1.5 pF at ff, 11 % slow, because the extracted slewing currents barely move with the corner. The UGB does not follow the corner: the model is 31 % fast at ss and 125 C and 21 % slow at ff and -40 C, where gm1 and the UGB move with temperature and process. The DC gain is 2.4 dB high at ss and 1.0 dB low at ff, and 2.6 dB and 1.9 dB off with the resistive load, while the phase margin stays within 1.6 deg. If your system depends on the bandwidth at a corner, simulate the extracted netlist there. Run: `clue check-model --study ss_3v0_125c ff_3v6_m40c` on 2026-12-25, on the same sign-off run. The reruns of the extracted netlist at these corners lie within 0.5 % of the sign-off run's own figures.

At ss_3v0_125c:

| Load | Figure | Model | Extracted | Difference | Limit | Verdict |
|---|---|---|---|---|---|---|
| 3 pF | dc_gain | 64.22 dB | 61.80 dB | +2.41 dB | 1 dB | beyond |
| 3 pF | ugb | 30.19 MHz | 23.03 MHz | +31.1 % | 10 % | beyond |
| 3 pF | phase_margin | 72.24 deg | 73.54 deg | -1.30 deg | 5 deg | within |
| 3 pF | slew_rise | 26.47 V/us | 26.06 V/us | +1.6 % | 10 % | within |
| 3 pF | slew_fall | 22.54 V/us | 22.45 V/us | +0.4 % | 10 % | within |
| 1.5 pF | dc_gain | 64.22 dB | 61.80 dB | +2.41 dB | 1 dB | beyond |
| 1.5 pF | ugb | 50.52 MHz | 38.96 MHz | +29.7 % | 10 % | beyond |
| 1.5 pF | phase_margin | 62.42 deg | 63.62 deg | -1.20 deg | 5 deg | within |
| 1.5 pF | slew_rise | 48.10 V/us | 50.29 V/us | -4.4 % | 10 % | within |
| 1.5 pF | slew_fall | 40.95 V/us | 40.00 V/us | +2.4 % | 10 % | within |
| 3 pF and 100 kohm to VDD/2 | dc_gain | 36.17 dB | 33.58 dB | +2.59 dB | 1 dB | beyond |
| 3 pF and 100 kohm to VDD/2 | ugb | 30.19 MHz | 23.03 MHz | +31.1 % | 10 % | beyond |
| 3 pF and 100 kohm to VDD/2 | phase_margin | 73.15 deg | 74.75 deg | -1.60 deg | 5 deg | within |
| 3 pF and 100 kohm to VDD/2 | slew_rise | 25.26 V/us | 24.69 V/us | +2.3 % | 10 % | within |
| 3 pF and 100 kohm to VDD/2 | slew_fall | 23.73 V/us | 23.58 V/us | +0.6 % | 10 % | within |

At ff_3v6_m40c:

| Load | Figure | Model | Extracted | Difference | Limit | Verdict |
|---|---|---|---|---|---|---|
| 3 pF | dc_gain | 64.22 dB | 65.22 dB | -1.00 dB | 1 dB | within |
| 3 pF | ugb | 30.19 MHz | 38.48 MHz | -21.5 % | 10 % | beyond |
| 3 pF | phase_margin | 72.24 deg | 71.59 deg | +0.66 deg | 5 deg | within |
| 3 pF | slew_rise | 26.51 V/us | 26.66 V/us | -0.5 % | 10 % | within |
| 3 pF | slew_fall | 22.50 V/us | 22.47 V/us | +0.2 % | 10 % | within |
| 1.5 pF | dc_gain | 64.22 dB | 65.22 dB | -1.00 dB | 1 dB | within |
| 1.5 pF | ugb | 50.52 MHz | 64.29 MHz | -21.4 % | 10 % | beyond |
| 1.5 pF | phase_margin | 62.42 deg | 61.07 deg | +1.35 deg | 5 deg | within |
| 1.5 pF | slew_rise | 48.17 V/us | 54.36 V/us | -11.4 % | 10 % | beyond |
| 1.5 pF | slew_fall | 40.89 V/us | 40.04 V/us | +2.1 % | 10 % | within |
| 3 pF and 100 kohm to VDD/2 | dc_gain | 36.17 dB | 38.06 dB | -1.90 dB | 1 dB | beyond |
| 3 pF and 100 kohm to VDD/2 | ugb | 30.19 MHz | 38.48 MHz | -21.5 % | 10 % | beyond |
| 3 pF and 100 kohm to VDD/2 | phase_margin | 73.15 deg | 72.31 deg | +0.84 deg | 5 deg | within |
| 3 pF and 100 kohm to VDD/2 | slew_rise | 26.20 V/us | 26.32 V/us | -0.5 % | 10 % | within |
| 3 pF and 100 kohm to VDD/2 | slew_fall | 22.79 V/us | 22.73 V/us | +0.3 % | 10 % | within |

The model's own figures move a little between the corners, because the benches there run at 3.0 V and 3.6 V, which moves the output branch's reference of VDD/2 and the resistive load's.
