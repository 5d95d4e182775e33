# Folded-cascode OTA

The OTA is the NMOS-input, single-ended folded cascode of Design of Folded-Cascode Operational Amplifier for High Frequency Application (Section II). M1 and M2 drive the folding nodes under the PMOS sources M4 and M5, the cascodes M6 to M9 carry the signal to OUT, and M10 and M11 form a wide-swing mirror whose gates sit on the drain of M6 and M8. Every device is `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5`. The load on OUT compensates the amplifier, so OUT needs 3 pF or more to ground.

A 10 uA reference enters IBIAS and is copied into three bias branches. VPB1 comes from a wide-swing reference, in which MB3 sits under MB8 and takes its gate from MB8's drain, so that MB3 copies M4 at nearly the same source-drain voltage. VPB2 and VNB2 come from the diodes MB5 and MB7, whose reduced aspect leaves room for the folding sources and the bottom mirror under the cascodes.

## First-cut sizes

design/ota.toml holds the sizes. They come from a hand calculation with the square law, KN = 145 uA/V^2 and KP = 46 uA/V^2 at tt, and the design point of the plan at VDD = 3.0 V with the output between 0.5 V and 2.4 V. The sizing tool replaces them later.

| Step | Working | Result |
|---|---|---|
| Tail | I3 = 26 V/us x 3.4 pF = 88 uA, rounded to nine 10 uA units | M3 = 9 x 7/2 um, VDSAT about 0.2 V at tt so that M3 keeps its margin at 1.4 V in at ss and 125 C |
| Folding sources | I4 = I5 = 1.33 x I3 = 120 uA, twelve units | M4, M5 = 12 x 20/2 um |
| Headroom above OUT | (3.0 V - 2.4 V)/2 = 0.3 V for each of M5 and M7, less 50 mV, gives VDSAT = 0.25 V and S = 2 x 120 uA/(46 uA/V^2 x 0.25^2) = 83 | widened to S = 120 for M5 and S = 192 for M7, see below |
| Headroom below OUT | 0.5 V/2 = 0.25 V for each of M9 and M11, less 50 mV, gives VDSAT = 0.2 V and S = 2 x 120 uA/(145 uA/V^2 x 0.2^2) = 41 | M8, M9 = 2 x 2 x 10/1 um; M10, M11 = 8 x 10/2 um |
| Input pair | gm1 = 2 pi x 30 MHz x 3.4 pF = 0.64 mS; the square law gives S1 = gm1^2/(KN I3) = 32, which moderate inversion does not reach | M1, M2 = 4 x 2 x 10/1 um, the 80/1 um of finding R9 of the design review, sized for the 3.4 pF that OUT carries |
| Bias | 10 uA per branch from units of M3 and M4 | MB2, MB4 = 7/2 um; MB3, MB6 = 20/2 um; MB8 = 2 x 8/0.5 um |
| Cascode diodes | VSG of MB5 = VSD5 + VSG7 with M7's body effect; VGS of MB7 = VGS8 + VDS10 | MB5 = 6/2 um, MB7 = 3/4 um |

The square-law share of 0.25 V each for M5 and M7 does not fit at ss and 125 C, where VDSAT grows by about a fifth and the two shares with their margins need more than the 0.6 V between OUT at 2.4 V and VDD at 3.0 V. To first order the margin of M7 depends only on VPB2 and the threshold of M7, while the margin of M5 falls by the overdrive of M7. The first cut therefore widens M5 to S = 120 and M7 to 96/0.5 um, then sets MB5 so that the smaller of the two margins is as large as the temperature drift of VPB2 allows. MB5, MB8 and the widths of M6 and M7 were chosen from schematic DC sweeps of the follower at tt 27 C, ss 125 C, ff -40 C, ss -40 C and ff 125 C, run while this first cut was drawn up; that script is not kept, and the sign-off figures below are the record of the result. MB8 is two units of the M6 size, so that it runs at about the current density of M6 and MB3 sees the source-drain voltage of M4.

| Budget at tt, 3.3 V, 27 C | Design | Sign-off run |
|---|---|---|
| I3 | 90 uA | not printed by a bench yet |
| I4 = I5 | 120 uA | not printed by a bench yet |
| Supply current with the reference | 280 uA | 286.7 uA |

## Layout

`clue layout` writes build/ota/ota.tcl, which batch Magic runs with the kit's magicrc to give build/ota/ota.gds. Every device comes from the kit's device generator, with its own guard ring turned off, and one cell of each shape is placed as often as the floorplan needs. The block is 95.6 um x 130.5 um (12,473 um^2).

| Row | Ring | Devices |
|---|---|---|
| 1 | n-tap, with a tap strip across it to keep every p-diffusion within 15 um of a tap | MB3, M4 and M5 interleaved ABBA between two dummies, MB6; below the strip MB5 and MB8 |
| 2 | n-tap, in the same n-well as row 1 | M6 and M7, mirrored about the centre line |
| 3 | p-tap | M8 and M9, mirrored about the centre line |
| 4 | p-tap | M1 and M2 as a common-centroid quad, ABBA over BAAB with a dummy at each end of both lines; M3 and MB1 on both sides |
| 5 | p-tap | M10 and M11 interleaved ABBA between two dummies; below them MB2, MB4 and MB7 |

Dummies have gate, source and drain on their rail. Source and drain stripes join horizontal metal2 tracks over the devices, gate contacts join metal2 tracks in a channel beside each line, and each net runs between rows on one vertical metal3 trunk. Matched nets have their trunks at equal distances from the centre line. Every port is a labelled metal3 shape at the block's edge, VDD at the top and the others at the bottom, and metal4 and above stay free. build/ota/ota.layout.json declares each ring and each dummy finger for the checks that read them.

## Signed-off figures

Every figure below is on the netlist that `signoff` extracts from the layout with resistance and capacitance. Run: `signoff run signoff/ota.toml`, signoff 1.6c, on 2026-12-25, with the sizes and layout of this page. The last two corners are the crossings of the ranges that the specification's three corners leave out.

| Row | Limit | tt_3v3_27c | ss_3v0_125c | ff_3v6_m40c | ss_3v0_m40c | ff_3v0_125c |
|---|---|---|---|---|---|---|
| ac.dc_gain_db | >= 55 dB | 63.8 | 60.4 | 65.9 | 64.0 | 60.6 |
| ac.ugb_mhz | >= 20 MHz | 33.9 | 25.7 | 43.3 | 41.2 | 26.2 |
| ac.pm_deg | >= 60 deg | 74.6 | 75.9 | 73.5 | 73.6 | 76.0 |
| op.supply_ua | <= 350 uA | 286.7 | 285.6 | 288.2 | 286.1 | 286.1 |
| op.sat_margin_mv | >= 50 mV | 84.3 | 74.1 | 92.4 | 71.0 | 93.0 |

The least saturation margin falls on one unit of M5 at every corner, with the input at its highest. The slew, offset and stretch rows wait for their benches and stand in signoff/pending.

## Figure of merit

Every sign-off run records the small-signal figure of merit fom_s = UGB x CL / supply current in report.json, with CL = 3 pF, the load of the benches. signoff takes the UGB and the supply current each at its own worst corner, so fom_s is the figure that the block guarantees, not one that any single corner reaches. The figure gates nothing. Run: `signoff run signoff/ota.toml`, signoff 1.6c, on 2026-12-25, with the sizes and layout of this page.

| Figure | UGB | Supply current | Value |
|---|---|---|---|
| fom_s, worst corners | 25.73 MHz (ss_3v0_125c) | 288.2 uA (ff_3v6_m40c) | 267.8 MHz pF/mA |
| FoM_S at tt_3v3_27c alone | 33.94 MHz | 286.7 uA | 355.2 MHz pF/mA |

The tt figure is worked out by hand from that corner's two figures in the same run's spec/values.csv, and is not recorded by signoff.

## Light loads

Only the load compensates this OTA, so its phase margin falls as the load shrinks. Run: `signoff sim signoff/ota.toml ac --corner tt_3v3_27c --at cload=0.65p,1.5p,3p`, on the extracted netlist, 2026-12-25.

| Load on OUT | UGB | Phase margin |
|---|---|---|
| 0.65 pF | 96.0 MHz | 50.9 deg |
| 1.5 pF | 58.5 MHz | 64.1 deg |
| 3 pF | 33.9 MHz | 74.6 deg |

A circuit that drives less than 3 pF, such as the neuron's integrator, must add a grounded capacitor at OUT.
