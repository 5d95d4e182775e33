# Leaky integrate-and-fire neuron

## Sizing

You run `clue size --targets design/neuron_targets.toml --out design/ota_neuron.toml --neuron design/neuron.toml` (`make size-neuron`) to write the neuron's OTA and the neuron's design file in one run, from the targets and the device sweeps. The OTA is sized by the same eight steps, gm/ID correction, offset budget and phase-margin attempts as the 3 pF OTA, and design/ota_neuron.toml has the same format as design/ota.toml. design/neuron.toml carries the port levels and currents, the membrane and timing capacitors and the sizes of every device around the OTA. CI sizes the neuron again in `make check-sizing` and fails when either file differs from the committed one. The rerun writes into build/sizing/, so the [ota] line that names the OTA's design file is compared as the committed file gives it.

The targets file keeps the OTA's [specification] keys that still apply, with the neuron's own values, and the [length], [units] and floorplan tables of the OTA. A [neuron] table takes the place of slew_v_us, gb_mhz, load_pf and supply_ua, which `clue size` works out from it. A file that gives one of those four keys as well as [neuron] is refused, and so are targets with [neuron] but no `--neuron` file and targets without [neuron] but with one.

| Field | Value | Used for |
|---|---|---|
| rate_khz_per_na | 1.0 | the rate transfer, which sets the membrane capacitor |
| v_reset, v_threshold | 2.0 V, 1.0 V | the threshold step that OUT ramps down through, and the level that both inputs of the OTA sit on |
| reset_ns | 75 | the timer's reset time, which sets the timing capacitor, the slew and the UGB |
| slew_share | 0.5 | the share of the reset within which OUT must cross the step back up |
| error_mv | 10 | the error left at the end of the reset, 1 % of the step |
| i_low_na, leak_share | 0.3 nA, 0.3 | the lowest input current of the study, and the share of it that the leak at threshold may take at three sigma |
| supply_ua | 120 | the supply row of the whole neuron |
| icmp_ua, itimer_ua | 1 uA, 2 uA | the references of the comparator and the timer |
| [neuron.device.NAME] | | the sizes of the switch, leak, comparator, timer and logic devices, carried into design/neuron.toml |

The [specification] of the neuron differs from the OTA's in five values. The output range is 0.6 V to 2.2 V, which keeps 0.4 V under the threshold for the comparator's delay at the highest input currents and 0.2 V over the reset level for the follower's overshoot. The input range is 1.6 V to 2.2 V around v_reset, because both inputs sit on it. When the switch closes, INN falls by charge sharing, but INP stays on v_reset and the tail node follows it. The reference unit is 5 uA rather than 10 uA, because with 10 uA units the OTA's bias network and reference alone take 40 uA of the 120 uA row. own_pf is 0.05 pF, for the drains of M7 and M9 (19.6 fF in this design) and the wiring of OUT. offset_mv is 6 mV, because the OTA's offset only shifts the start of each ramp, by 0.6 % of the step, which is less than the comparator's own input pair (MC5 and MC6 at 4/1 um) contributes.

The sizing runs in the following steps, and each prints its figures. The figures below are those of the committed design.

1. The slew and UGB of the reset. OUT must cross the threshold step within slew_share of the reset, so the slew is step / (slew_share x reset_ns), 26.67 V/us. The rest of the reset settles the follower from the step to error_mv, so the UGB is ln(step / error) / (2 pi (1 - slew_share) reset_ns), 19.54 MHz. Both get the margins of the specification (15 %) and become the OTA's slew and UGB targets, 30.7 V/us and 22.5 MHz.
2. The membrane capacitor. C = 1 / (rate transfer x step) is 1.000 pF, drawn as square units of cap_mim_m3_1 with sides of 2 um to 30 um on a 0.05 um grid, as the MIM at OUT of the OTA is drawn: one unit of 22.2 um, 1.003 pF. With the reset time the drawn capacitor gives I / (C x step + I x reset), 1.0 kHz at 1 nA, 99.0 kHz at 100 nA and 928.0 kHz at 1 uA. The leak at threshold lowers the rate at the lowest currents. A capacitor under the least unit (9.52 fF at 2 x 2 um) is refused.
3. The timing capacitor. CT = I x reset_ns / V, where I is itimer copied by MT2 and MT4 by aspect ratio (2 uA) and V is the switching threshold of the inverter of INV_N and INV_P, at which both devices carry the same current with the output at the input, from the tables at tt, 27 C and 3.3 V (1.515 V). CT is 99.0 fF, drawn as one unit of 6.85 um (99.1 fF). Note that the tables were swept 10 um wide, and the inverter's narrow devices fall in other model bins, so the threshold can be off by some tens of mV. The gate of XI1 and the junctions of MT5 and MT6 add a few fF to CT and lengthen the reset slightly.
4. The leak at threshold. The neuron fires only while its input exceeds the leak at threshold, so the leak is set to leak_share x i_low / (1 + 3 sigma), where sigma is the spread of MLK's current over MLR's. Both devices run in weak inversion with the same gate voltage, so sigma is the root sum of squares of their VTH draws, each 8.2 mV um / sqrt(W L) from the kit's mismatch parameter (6.33 mV for 0.42/4 um), times gm/ID. gm/ID is read from the tables at MLK's own current, with VDS at the step and VSB at v_threshold (19.43 /V), and a VSB over the swept 1 V is taken at 1 V. sigma is 17.4 %, and the leak is 0.0591 nA. ILEAK is written as the leak over the aspect ratio of MLK to MLR, rounded down to three digits.
5. The supply left for the OTA. Every branch of the comparator, timer and leak from VDD is added up, each mirror copy by its aspect ratio against its reference: the comparator 5 uA (IBCMP 1 uA, MC2 1 uA, the tail MC4 2 uA and MC10 1 uA), the timer 6 uA (ITIMER, MT2 and MT4, 2 uA each, although MT4 only conducts during the reset) and the leak twice, 0.12 nA. The OTA may take what is left of the row, 109 uA. A row that these branches take whole is refused.
6. The load on OUT. The load that the neuron puts on OUT is added up from the kit's model cards and the tables at tt. OUT carries the gate of MC6 (the tables' cgg at half the comparator's tail with both overlaps, 7.1 fF), the drain junctions and overlaps of MSN and MSP, and the source junction of MLK, 10.2 fF in all. MEM carries the gate of M2, the source junctions and overlaps of the switch and the drain junction of MLK, 187.4 fF. MEM is seen from OUT through the membrane capacitor in series, so load_pf is 10.2 fF + 1.003 pF x 187.4 fF / (1.003 pF + 187.4 fF) = 168.1 fF. The gate of M2 depends on the OTA sized for this load, so the sum is repeated until it settles. It starts from the OTA sized without a MIM, because the MIM that the phase-margin attempts may add is counted in steps of the load, and OUT alone carries little. The sum starts at 100.5 fF and settles at 168.1 fF, with M2 at 4 x 10/2 um.
7. The OTA. The sizing of the 3 pF OTA then runs on these targets. The tail's floor of five units binds I3 at 25 uA, over the 20.4 uA that the slew needs into 0.666 pF and the 14.6 uA that gm1 (94 uS) needs, and I4 is 30 uA. M1 of one 10 um finger a unit already gives far more gm1 than the reset needs, so without a MIM the UGB would be 206.6 MHz and the phase margin 39.7 deg. Where the gm/ID that gm1 asks of M1 lies beyond the tables, M1 is drawn at this least width, because rounding would take it there anyway. The attempts add a grounded MIM at OUT until the prediction holds 65 deg: 0.45 pF (one unit of 14.8 um) gives 68.6 deg at ss and -40 C, with a UGB of 54.3 MHz. The offset budget lengthens M1 to 2 um and widens the mirror four times, to 5.60 mV.
8. The loop in both states. The attempts predict the follower into own_pf, the MIM and load_pf, the least of the loads that OUT sees. With the switch closed, MEM is on OUT, and the load is the OTA's own capacitance, the MIM and OUT's devices (C_O) plus the whole of MEM (C_M): 0.695 pF, 69.4 deg. While the membrane integrates, only the share beta = C / (C + C_M) of OUT reaches INN, and the loop gain is gm1 beta / (s (C_O + beta C_M)) = gm1 / (s (C_O / beta + C_M)). Because beta is under one, this equivalent load of 0.790 pF is never less than the closed state's, and the poles inside the OTA do not depend on it, so the integrating state has the lower UGB and the larger margin, 71.8 deg. `clue size` prints and checks both, and refuses a state under 60 deg.
9. The whole supply. The OTA's own supply figure (83.1 uA, the folds, the tail, the reference and the bias branches at the most) and the branches of step 5 are added up, 94.1 uA of the 120 uA row. A neuron over its row is refused before anything is written, with one line that names the current of the OTA, comparator, timer and leak.

The devices around the OTA keep the sizes of the targets. Their levels and currents go into the [ports] table of design/neuron.toml, with the reference current that the OTA was sized for.

| Part | design/neuron.toml | Figure |
|---|---|---|
| Membrane capacitor | 1 x 22.2 x 22.2 um | 1.003 pF, 1 kHz/nA over 1 V |
| Timing capacitor | 1 x 6.85 x 6.85 um | 99.1 fF, 75 ns at 2 uA to 1.515 V |
| ILEAK | 0.0591 nA | 0.3 x 0.3 nA at 3 sigma of 17.4 % |
| IBIAS | 5 uA | I3 = 25 uA, I4 = 30 uA |
| MIM at OUT, in design/ota_neuron.toml | 1 x 14.8 x 14.8 um | 0.45 pF, 68.6 deg predicted |
| Supply | | 94.1 uA of 120 uA |

Another rate transfer, reset time, threshold step or row is sized by the same steps, or refused with a message that names the target to change. A shorter reset asks for more slew and bandwidth, and at 40 ns no attempt holds the phase margin. A threshold outside the output range, a reset level outside the input range, or a membrane or timing capacitor under the least MIM unit is refused before the OTA is sized.
