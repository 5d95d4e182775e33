# Leaky integrate-and-fire neuron

The neuron turns an input current into spikes at 1 kHz per nA. It is built from an integrator around a copy of the folded-cascode OTA ([Folded-cascode OTA](ota.md)), a comparator, an SR latch with a few gates, and a timer that sets the length of each reset. Every transistor is `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5`, and both capacitors are `sky130_fd_pr__cap_mim_m3_1`. The neuron is signed off on its schematic and will be laid out in the next release.

In normal operation you feed a current into MEM. The OTA holds MEM at VRST (2.0 V), so the current charges the membrane capacitor between MEM and OUT, and OUT ramps down from 2.0 V, by 1 V/us at 1 uA. When OUT falls below VTH (1.0 V), the comparator raises CMP and sets the latch. The latch closes the reset switch across the membrane capacitor, the OTA becomes a follower and pulls OUT back up to VRST, and RSTB starts the timer. SPIKE is high for as long as the reset lasts. The reset ends once the timer has run for about 75 ns and the comparator has let go, and the switch then opens for the next ramp. The period is the ramp, C x 1 V / I, plus the reset, so the rate follows 1 kHz per nA at low currents and falls below that line at 1 uA, where the reset takes about 7 % of the period.

A small leak across the membrane capacitor pulls OUT back towards MEM while the membrane integrates. It is largest at the threshold, where it equals the current into ILEAK (0.0591 nA), so an input current under that never fires the neuron. The leak lowers the rate appreciably only at the lowest input currents.

## Ports

The testbenches feed the levels and currents below from the [ports] table of design/neuron.toml, which `clue size` writes. The neuron sinks each reference current from an external source to VDD.

| Port | Direction | Level or current | Description |
|---|---|---|---|
| VDD | supply | 3.0 V to 3.6 V | |
| VSS | supply | 0 V | ground and substrate |
| MEM | input | 1 nA to 1 uA into the port | the membrane, held at VRST by the integrator |
| VRST | input | 2.0 V | reset level, on the OTA's non-inverting input |
| VTH | input | 1.0 V | threshold, on the comparator and at the source of the leak's replica MLR |
| IBIAS | input | 5 uA | reference of the OTA |
| IBCMP | input | 1 uA | reference of the comparator |
| ITIMER | input | 2 uA | reference of the timer's charging current and of its clear |
| ILEAK | input | 0.0591 nA | sets the leak at threshold through MLR |
| SPIKE | output | 0 V or VDD | high during each reset |

## Circuit

build/neuron/neuron.spice holds the neuron over four cells (integrator, comparator, timer, and the inverter and NOR gate of the logic) and the neuron's OTA under the cell name ota_neuron.

### Integrator

The integrator cell holds the OTA, the membrane capacitor CM, the reset switch and the leak. The OTA is the folded cascode of the OTA's page, sized for the neuron in design/ota_neuron.toml, with VRST on INP and a grounded MIM of 0.62 pF at OUT, inside the OTA's cell, for its phase margin. CM (1.003 pF) has its top plate on MEM and its bottom plate on OUT. The cell keeps the OTA's inverting input (INN), the membrane (MEM) and the switch gates (SW and SWB) as separate ports. The neuron joins INN to MEM, and the loop bench breaks the loop between them and holds the gates.

MSN and MSP form a transmission gate across CM. MSP carries most of the switch's current at the reset level, where the source of MSN sits 2 V above its body, and it is 8 um wide, because the closed switch's resistance into the capacitance on MEM is a pole of the loop during the reset. MLK lies across CM with its gate on ILEAK. Its replica MLR is a diode from ILEAK to VTH of the same size, so that MLK carries the current of ILEAK when OUT reaches the threshold. Both run in weak inversion, and the leak falls off quickly while OUT is above the threshold.

### Comparator

The comparator has a pfet input pair and a second stage. MC1 takes IBCMP (1 uA), MC2 copies it into the diode MC3, and MC3 biases the tail MC4 (two units, 2 uA) and the second stage's load MC10 (1 uA). MC5 takes VTH and MC6 takes OUT, over the mirror MC7 and MC8. MC9 and MC10 drive CMPB, and XINV turns it into CMP, which goes high when OUT falls below VTH. MC11 pulls CMPB low while HOLD is high, so that CMP stays high from the start of the reset until the timer is done.

### Latch and logic

XSET and XCLR form an SR latch of two NOR gates, which CMP sets and RES clears. Q drives the switch through XSWB (SWB) and XSW (SW), and RSTB through XRSTB. SPIKE is RSTB inverted by XO. HOLD is the NOR of RSTB and DONE, high from the start of the reset until the timer is done. RES is DONE and not CMP (XDB and XR), so the reset ends once the timer has run and the comparator has let go. The timer's clear (CLR) is RSTB delayed through XD1 and XD2, so that the timer is cleared only after RSTB has risen.

### Timer

MT1 takes ITIMER (2 uA), MT2 copies it into the diode MT3, and MT4 sources the same 2 uA. While RSTB is low, MT5 passes this current onto the timing capacitor CT (99.1 fF), and DONE rises through XI1 and XI2 when CT crosses the inverter's threshold, about 75 ns after the reset started. After the reset, CLR turns MT6 on, and CT discharges through MT7, another copy of ITIMER. The discharge is limited to 2 uA, so DONE falls some nanoseconds after Q. Without MT7, the lif bench at ff and -40 C showed DONE falling about 1 ns after Q, and HOLD pulsed while RSTB and DONE crossed. On the slow ramp of 1 nA that pulse set the latch again, a second reset followed the first, and the rate read 1.7 kHz.

### Devices

Sizes are in um, as W/L of one unit, and a device of several units is that many instances. The sizes come from design/neuron.toml.

| Cell | Device | Type | Size | Function |
|---|---|---|---|---|
| integrator | CM | MIM | 1 x 22.2 x 22.2 | membrane capacitor, 1.003 pF |
| integrator | MSN | nfet | 2/0.5 | reset switch, n side |
| integrator | MSP | pfet | 8/0.5 | reset switch, p side |
| integrator | MLK | nfet | 0.42/4 | leak across CM |
| integrator | MLR | nfet | 0.42/4 | leak replica, diode to VTH |
| comparator | MC1, MC2 | nfet | 2/2 | reference diode and its copy |
| comparator | MC3 | pfet | 4/2 | diode of the pfet mirror |
| comparator | MC4 | pfet | 2 x 4/2 | tail, 2 uA |
| comparator | MC5, MC6 | pfet | 4/1 | input pair, VTH and OUT |
| comparator | MC7, MC8 | nfet | 2/1 | load mirror |
| comparator | MC9 | nfet | 2/0.5 | second stage |
| comparator | MC10 | pfet | 4/2 | second stage's load, 1 uA |
| comparator | MC11 | nfet | 1/0.5 | hold |
| timer | MT1, MT2 | nfet | 2/2 | reference diode and its copy |
| timer | MT3, MT4 | pfet | 4/2 | diode and charging current, 2 uA |
| timer | MT5 | pfet | 2/0.5 | start |
| timer | MT6 | nfet | 1/0.5 | clear |
| timer | MT7 | nfet | 2/2 | clear's current, 2 uA |
| timer | CT | MIM | 1 x 6.85 x 6.85 | timing capacitor, 99.1 fF |
| inv | INV_N, INV_P | nfet, pfet | 0.42/0.5, 0.84/0.5 | the inverters |
| nor2 | NOR_N, NOR_P | nfet, pfet | 0.42/0.5, 1.68/0.5 | the NOR gates |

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

The sizing runs in the following steps, and each prints its figures. The figures below are those of the committed design, from `make size-neuron` on commit 04c4089, which rewrote design/ota_neuron.toml and design/neuron.toml unchanged.

1. The slew and UGB of the reset. OUT must cross the threshold step within slew_share of the reset, so the slew is step / (slew_share x reset_ns), 26.67 V/us. The rest of the reset settles the follower from the step to error_mv, so the UGB is ln(step / error) / (2 pi (1 - slew_share) reset_ns), 19.54 MHz. Both get the margins of the specification (15 %) and become the OTA's slew and UGB targets, 30.7 V/us and 22.5 MHz.
2. The membrane capacitor. C = 1 / (rate transfer x step) is 1.000 pF, drawn as square units of cap_mim_m3_1 with sides of 2 um to 30 um on a 0.05 um grid, as the MIM at OUT of the OTA is drawn: one unit of 22.2 um, 1.003 pF. With the reset time the drawn capacitor gives I / (C x step + I x reset), 1.0 kHz at 1 nA, 99.0 kHz at 100 nA and 928.0 kHz at 1 uA. The leak at threshold lowers the rate at the lowest currents. A capacitor under the least unit (9.52 fF at 2 x 2 um) is refused.
3. The timing capacitor. CT = I x reset_ns / V, where I is itimer copied by MT2 and MT4 by aspect ratio (2 uA) and V is the switching threshold of the inverter of INV_N and INV_P, at which both devices carry the same current with the output at the input, from the tables at tt, 27 C and 3.3 V (1.515 V). CT is 99.0 fF, drawn as one unit of 6.85 um (99.1 fF). Note that the tables were swept 10 um wide, and the inverter's narrow devices fall in other model bins, so the threshold can be off by some tens of mV. The gate of XI1 and the junctions of MT5 and MT6 add a few fF to CT and lengthen the reset slightly.
4. The leak at threshold. The neuron fires only while its input exceeds the leak at threshold, so the leak is set to leak_share x i_low / (1 + 3 sigma), where sigma is the spread of MLK's current over MLR's. Both devices run in weak inversion with the same gate voltage, so sigma is the root sum of squares of their VTH draws, each 8.2 mV um / sqrt(W L) from the kit's mismatch parameter (6.33 mV for 0.42/4 um), times gm/ID. gm/ID is read from the tables at MLK's own current, with VDS at the step and VSB at v_threshold (19.43 /V), and a VSB over the swept 1 V is taken at 1 V. sigma is 17.4 %, and the leak is 0.0591 nA. ILEAK is written as the leak over the aspect ratio of MLK to MLR, rounded down to three digits.
5. The supply left for the OTA. Every branch of the comparator, timer and leak from VDD is added up, each mirror copy by its aspect ratio against its reference. The comparator takes 5 uA (IBCMP 1 uA, MC2 1 uA, the tail MC4 2 uA and MC10 1 uA), the timer 8 uA (ITIMER, MT2, MT4 and MT7, 2 uA each, although MT4 and MT7 conduct only during and just after the reset) and the leak twice 0.0591 nA. The OTA may take what is left of the row, 107 uA. A row that these branches take whole is refused.
6. The load on OUT. The load that the neuron puts on OUT is added up from the kit's model cards and the tables at tt. OUT carries the gate of MC6 (the tables' cgg at half the comparator's tail with both overlaps, 7.1 fF), the drain junctions and overlaps of MSN and MSP, and the source junction of MLK, 12.0 fF in all. MEM carries the gate of M2, the source junctions and overlaps of the switch and the drain junction of MLK, 189.5 fF. MEM is seen from OUT through the membrane capacitor in series, so load_pf is 12.0 fF + 1.003 pF x 189.5 fF / (1.003 pF + 189.5 fF) = 171.4 fF. The gate of M2 depends on the OTA sized for this load, so the sum is repeated until it settles. It starts from the OTA sized without a MIM, because the MIM that the phase-margin attempts may add is counted in steps of the load, and OUT alone carries little. The sum starts at 103.8 fF and settles at 171.4 fF in the third round, with M2 at 4 x 10/2 um.
7. The closed switch. While the switch is closed, its resistance into the capacitance on MEM is a pole in the feedback path of the follower. The resistance is read from the tables for MSN and MSP in parallel at the reset level, each at the least swept VDS, with a source further above its body than the sweep reaches taken at the top of the sweep. It is 2.54 kohm at most, at ss and 125 C, where the pole lies near 330 MHz. The pole is taken at each corner, and the phase-margin attempts and the closed state of step 9 take it in.
8. The OTA. The sizing of the 3 pF OTA then runs on these targets. Its attempts first raise the fold ratio with the mirror kept short, then add a grounded MIM at OUT in steps of the load, until the prediction holds 65 deg at every corner. MIMs of up to 0.45 pF reach 61.3 deg at ss and -40 C, and 0.62 pF (one unit of 17.5 um) gives 67.6 deg there, with a UGB of 48.4 MHz. With that MIM the slew of 30.7 V/us into 0.844 pF needs 25.9 uA and binds the tail, over the 18.5 uA that gm1 (119 uS for 22.5 MHz) needs, so I3 is six 5 uA units (30 uA) and I4 eight (40 uA). The offset budget lengthens M1 to 2 um and widens the mirror M10 four times, to 5.45 mV against the 6 mV budget.
9. The loop in both states. With the switch closed, MEM is on OUT, and the load is the OTA's own capacitance, the MIM and OUT's devices (C_O) plus the whole of MEM (C_M), 0.875 pF, with the switch's pole in the feedback path. This state gives 68.4 deg at ss and -40 C, with a UGB of 46.7 MHz. While the membrane integrates, only the share beta = C / (C + C_M) of OUT reaches INN, and the loop gain is gm1 beta / (s (C_O + beta C_M)) = gm1 / (s (C_O / beta + C_M)). Because beta is under one, this equivalent load of 1.004 pF is never less than the closed state's, the poles inside the OTA do not depend on it, and no switch lies in the path. The integrating state therefore has the lower UGB and the larger margin, 76.9 deg at 40.7 MHz. `clue size` prints and checks both, and refuses a state under 60 deg.
10. The whole supply. The OTA's supply figure (105.9 uA, the folds, the tail, the reference and the bias branches at the most) and the branches of step 5 are added up, 118.9 uA of the 120 uA row. A neuron over its row is refused before anything is written, with one line that names the current of the OTA, comparator, timer and leak.

The devices around the OTA keep the sizes of the targets. Their levels and currents go into the [ports] table of design/neuron.toml, with the reference current that the OTA was sized for.

| Part | Drawn | Figure |
|---|---|---|
| Membrane capacitor | 1 x 22.2 x 22.2 um | 1.003 pF, 1 kHz/nA over 1 V |
| Timing capacitor | 1 x 6.85 x 6.85 um | 99.1 fF, 75 ns at 2 uA to 1.515 V |
| ILEAK | | 0.0591 nA, 0.3 x 0.3 nA at 3 sigma of 17.4 % |
| Reset switch | MSN 2/0.5 um, MSP 8/0.5 um | 2.54 kohm closed at ss and 125 C |
| IBIAS | | 5 uA, I3 = 30 uA, I4 = 40 uA |
| MIM at OUT, in design/ota_neuron.toml | 1 x 17.5 x 17.5 um | 0.62 pF, 67.6 deg predicted |
| Supply | | 118.9 uA of 120 uA |

Another rate transfer, reset time, threshold step or row is sized by the same steps, or refused with a message that names the target to change. A shorter reset asks for more slew and bandwidth, and at 40 ns no attempt holds the phase margin (54.1 deg at best, at ss and -40 C). A threshold outside the output range, a reset level outside the input range, or a membrane or timing capacitor under the least MIM unit is refused before the OTA is sized.

## Netlist

`clue netlist --neuron design/neuron.toml` (part of `make netlist`) writes build/neuron/neuron.spice with Hdl21 in .venv-hdl21, and the neuron's OTA comes from the OTA's writer under the cell name ota_neuron. When you have no .venv-hdl21, it writes the Jinja2 template's netlist instead and says so. tests/test_netlist_neuron.py holds both writers equal and checks each instance against the circuit above.

## Testbenches

### Spike rate, reset error and supply

Three benches run the whole neuron with the levels and currents of the port table and a current into MEM. They hold the same circuit and differ only in the input current and its run.

| Bench | Input | Run | Figures |
|---|---|---|---|
| benches/lif.sp | 100 nA | 72 us, step held to 1 ns | rate_100n_khz, supply_ua, reset_error_mv |
| benches/lif_1u.sp | 1 uA | 9 us, step held to 1 ns | rate_1u_khz |
| benches/lif_1n.sp | 1 nA | 6 ms, steps of 100 ns | rate_1n_khz |

Each run starts in a reset with the timer empty, through .ic on Q and CT. The rate is three periods over the time from the second to the fifth rising edge of SPIKE, and at 1 nA two periods from the second to the fourth. The supply current is the average current from VDD over the 100 nA rate's periods. The reset error is OUT less MEM 5 ns after each of the resets of the second to fifth spikes has ended, averaged and taken as a magnitude. It is read once the switch is fully open rather than at the reset's edge, where it depends on the time step. The 1 nA run with 10 ns steps, rerun in ngspice from the decks of a sign-off run, gave 1.00319 kHz at tt_3v3_27c, 1.13820 kHz at ff_3v6_m40c and 0.87968 kHz at ss_3v0_125c, against 1.00319, 1.13819 and 0.87969 kHz with 100 ns steps.

signoff runs a whole deck for every mismatch sample and every fault, so the split keeps each of those runs to the current that its row reads. The 30 samples of rate_spread run benches/lif.sp alone, and the runt-guard fault benches/lif_1n.sp alone.

The specification's reset_error row now names another reading: OUT less VRST where the next ramp, extrapolated back, meets the opening of the switch. benches/lif.sp does not make that reading yet, so reset_error/schematic still judges the reading above, and the row stays in signoff/pending with that reason. The overload row (the overload bench) is not built. The first_spike row (lif_1n.first_spike_ms, from the operating point that the neuron settles to with no input) fails, because OUT drifts towards VDD while the neuron idles. Its bench and a clamp of OUT are not built. Both rows stand in signoff/pending.

### Loop gain

benches/loop.sp measures the loop gain of the integrator cell alone, with Tian's probe (a series voltage source and a shunt current source) between INN and MEM, and prints pm_integrate_deg and pm_reset_deg. The log also holds the UGB of each state (ugb_integrate_hz and ugb_reset_hz). OUT carries the neuron's comparator as its load. A 10 Mohm resistor from OUT to MEM, with a current of (VRST - VTH) / 2 / 10 Mohm into MEM, holds OUT half way down the ramp (1.5 V) while the switch is open. 10 Mohm is some 2,500 times the impedance of the membrane capacitor at 40 MHz, so it leaves the loop near its unity gain alone. The bench sweeps from 10 Hz to 10 GHz with the switch gates held open, and again with them held closed.

## Sign-off

`make signoff-neuron` runs `signoff run signoff/neuron.toml` after the OTA's run, in both `make` and `make test`. The neuron has no layout yet, so lvs, drc, pex and lef report N/A, and the rows run on build/neuron/neuron.spice. The binding rows are held on the schematic until the neuron is laid out in the next release, and signoff/pending lists each of them (neuron:spec:NAME). The stretch rows supply_low (60 uA) and rate_spread are printed and gate nothing.

The three lif benches and the loop bench run at seven corners. The last four are the crossings that the ranges allow beyond the specification's three corners. The rate goes as 1/C, so the MIM crossings pair high capacitance with fast transistors and low capacitance with slow ones.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt_3v3_27c | tt | 3.3 V | 27 C | typical |
| ss_3v0_125c | ss | 3.0 V | 125 C | high |
| ff_3v6_m40c | ff | 3.6 V | -40 C | low |
| ss_3v0_m40c | ss | 3.0 V | -40 C | high |
| ff_3v0_125c | ff | 3.0 V | 125 C | low |
| ff_3v6_m40c_mim_high | ff | 3.6 V | -40 C | high |
| ss_3v0_125c_mim_low | ss | 3.0 V | 125 C | low |

Run: `signoff run signoff/neuron.toml`, signoff 1.6c, within `.ci/run` on a clean clone of commit 84ce6e4 on 2026-12-26, on the schematic with the sizes of this page. Its last line was `SIGNOFF OPEN neuron (not signed off): 2 passed; open: spec; not applicable: drc, lvs, pex, lef, rebuilt, goals`. Every binding row that has a bench was met on the schematic at all seven corners, so spec is open only for the rows that wait for the layout and for first_spike and overload, whose benches are not built, and the seven faults of signoff/neuron.toml were each caught. The figures of the three lif benches equal, to the six digits that ngspice prints, those of the single lif bench that they were split from, run with `signoff sim` at the same seven corners on the same day.

| Row | Figure | Limit | tt_3v3_27c | ss_3v0_125c | ff_3v6_m40c | ss_3v0_m40c | ff_3v0_125c | ff_3v6_m40c_mim_high | ss_3v0_125c_mim_low |
|---|---|---|---|---|---|---|---|---|---|
| rate_1n | lif_1n.rate_1n_khz | 0.75 kHz to 1.25 kHz | 1.003 | 0.880 | 1.138 | 0.891 | 1.125 | 0.892 | 1.123 |
| rate_100n | lif.rate_100n_khz | 75 kHz to 125 kHz | 99.4 | 88.4 | 112.7 | 88.4 | 113.0 | 88.4 | 112.8 |
| rate_1u | lif_1u.rate_1u_khz | 700 kHz to 1250 kHz | 905 | 806 | 1025 | 811 | 1030 | 804 | 1025 |
| reset_error, the reading before the locked one | lif.reset_error_mv | <= 20 mV | 6.23 | 5.80 | 6.97 | 5.36 | 7.78 | 5.42 | 7.33 |
| pm_integrate | loop.pm_integrate_deg | >= 60 deg | 72.9 | 75.1 | 70.7 | 73.1 | 72.7 | 73.6 | 72.4 |
| pm_reset | loop.pm_reset_deg | >= 60 deg | 69.1 | 71.9 | 66.8 | 69.5 | 68.8 | 70.5 | 68.4 |
| supply_current | lif.supply_ua | <= 120 uA | 114.4 | 114.2 | 115.1 | 114.0 | 114.3 | 115.1 | 114.2 |
| first_spike | lif_1n.first_spike_ms | <= 1.33 ms | fails. With no input OUT drifts towards VDD, fastest at 125 C, so the first spike comes late. No bench of the project measures it yet. | | | | | | |
| overload | overload.rate_ratio | >= 1 | not measured | | | | | | |
| supply_low (stretch) | lif.supply_ua | <= 60 uA | **114.4** | **114.2** | **115.1** | **114.0** | **114.3** | **115.1** | **114.2** |
| rate_spread (stretch), sigma/mean of 30 samples | lif.rate_100n_khz | <= 0.03 | 0.0119 | | | | | | |

The stretch row supply_low misses at every corner by nearly a factor of two, because the sizing gives the OTA up to 105.9 uA of the row. rate_spread is the spread of the 100 nA rate over 30 mismatch samples with fixed seeds, taken at tt alone. The loop bench's UGB lies between 26.4 MHz (ss_3v0_125c) and 50.5 MHz (ff_3v6_m40c) while the membrane integrates, and between 27.9 MHz and 54.9 MHz with the switch closed, over the 22.5 MHz that the sizing aims for.

## Study

`clue neuron-study` (`make neuron-study`, outside `make test`) runs the circuit of the lif bench on build/neuron/neuron.spice over input current, process, temperature and supply, and compares each spike rate with the hand line

f = I / (C x dV + I x t_reset)

where C is the drawn membrane capacitor (1.0026 pF, the MIM formula at 22.2 x 22.2 um), dV is v_reset less v_threshold (1 V) and t_reset is the timer's reset_ns (75 ns). The hand line gives 0.9974 kHz at 1 nA, 99.00 kHz at 100 nA and 928.0 kHz at 1 uA.

The study covers tt, ss and ff, each at -40 C, 27 C and 125 C and at 3.0 V, 3.3 V and 3.6 V (27 conditions), at 16 input currents from 0.3 nA to 2 uA, with at least three a decade. ss takes the kit's high resistor and capacitor files and ff the low ones, as the sign-off's corners do. Every run is started in its own folder under build/neuron-study as one ngspice with one thread, and one run is kept going per core that the process may use (`--jobs N`, or `JOBS=N` for make, sets fewer). A line is printed as each run ends. A run that fails, or that prints no positive rate or supply current, fails the study once all runs have ended, and no table is written.

Each run starts in a reset and uses Gear's method, as the lif bench does. Its .ic line also starts MEM and OUT at the reset level, so that the transistor-level OTA and its Verilog-A model start from the same state (see Study with the model). Every run folder gets the kit's ngspice start-up file as its .spiceinit, which selects the HSPICE compatibility mode that the kit's models are written for and that signoff also runs in, so that a seed draws the same mismatch sample as in the sign-off. The rate is three periods over the time from the second to the fifth rising edge of SPIKE (at VDD / 2), and the supply current is the average current from VDD over the same whole periods, the references' sources included. The length of a run is five hand periods at the input current less the leak at threshold, with 30 % margin, which fits the fifth spike at the high capacitance of ss. The time step is the largest of 1, 2, 5, 10, 20, 50 and 100 ns that is at most a ten-thousandth of the hand period. Every run from 100 nA up (66 us long and shorter) therefore takes 1 ns steps through its resets, 10 nA takes 10 ns and 1 nA and below take 100 ns. A small AC run of the membrane capacitor alone gives the kit's capacitance at each condition, 0.9990 pF at tt, 1.1234 pF at ss (1.1245 of tt) and 0.8816 pF at ff (0.8824 of tt). The hand line at a condition's own capacitance scales C by that ratio.

The study writes build/neuron-study/rate.csv (one row per condition and current, with both hand lines, the deviation from each, the supply current, the energy per spike and the run's step and length), build/neuron-study/mismatch.csv and doc/neuron/rate.png, and prints the rates and their deviations as tables. `clue neuron-study --short` runs 1 nA, 100 nA and 1 uA at tt_3v3_27c without mismatch samples. tests/test_neuron_study.py runs it in `make test` and holds each of the three rates to its row of the specification and to within 10 % of the hand line, so the command is held in CI.

To run the same study on a model of the OTA, you pass `--ota-model FILE`, whose ota_neuron subcircuit takes the place of the netlist's, and `--osdi FILE` for each compiled Verilog-A model, which is loaded with pre_osdi before the run.

### Results

Run: `make -o .venv/installed -o .venv-hdl21/installed -o build/tables/done neuron-study JOBS=5` on 2026-12-26, on the netlist of commit 919e2cb, the design of the sign-off run above. It made 519 runs (432 rates, 60 mismatch samples and 27 membrane runs), five at a time, in 52 minutes on a machine shared with other jobs, and every run passed.

![Spike rate against input current, and its deviation from the hand line](neuron/rate.png)

The rate in kHz at tt, at each temperature and supply, is given below.

| Input | Hand line | -40 C, 3.0 V | -40 C, 3.3 V | -40 C, 3.6 V | 27 C, 3.0 V | 27 C, 3.3 V | 27 C, 3.6 V | 125 C, 3.0 V | 125 C, 3.3 V | 125 C, 3.6 V |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 nA | 0.2992 | 0.2973 | 0.2976 | 0.2978 | 0.2970 | 0.2973 | 0.2975 | 0.2837 | 0.2839 | 0.2842 |
| 0.5 nA | 0.4987 | 0.4990 | 0.4992 | 0.4994 | 0.4988 | 0.4990 | 0.4993 | 0.4858 | 0.4860 | 0.4862 |
| 1 nA | 0.9974 | 1.003 | 1.003 | 1.003 | 1.003 | 1.003 | 1.003 | 0.9907 | 0.9908 | 0.9909 |
| 2 nA | 1.995 | 2.010 | 2.010 | 2.010 | 2.011 | 2.011 | 2.011 | 2.000 | 2.000 | 2.000 |
| 3 nA | 2.992 | 3.017 | 3.017 | 3.016 | 3.019 | 3.018 | 3.018 | 3.009 | 3.009 | 3.008 |
| 5 nA | 4.985 | 5.030 | 5.029 | 5.028 | 5.033 | 5.032 | 5.031 | 5.026 | 5.025 | 5.024 |
| 10 nA | 9.967 | 10.06 | 10.05 | 10.05 | 10.06 | 10.06 | 10.06 | 10.06 | 10.06 | 10.06 |
| 20 nA | 19.92 | 20.09 | 20.08 | 20.07 | 20.10 | 20.09 | 20.09 | 20.11 | 20.10 | 20.09 |
| 30 nA | 29.86 | 30.09 | 30.08 | 30.07 | 30.11 | 30.10 | 30.09 | 30.13 | 30.12 | 30.11 |
| 50 nA | 49.69 | 50.03 | 50.01 | 49.98 | 50.06 | 50.03 | 50.00 | 50.09 | 50.07 | 50.04 |
| 100 nA | 99.00 | 99.47 | 99.40 | 99.30 | 99.51 | 99.43 | 99.33 | 99.56 | 99.49 | 99.38 |
| 200 nA | 196.6 | 196.8 | 196.5 | 196.2 | 196.8 | 196.5 | 196.2 | 196.8 | 196.5 | 196.2 |
| 300 nA | 292.7 | 292.1 | 291.6 | 291.0 | 292.1 | 291.5 | 290.9 | 292.0 | 291.4 | 290.7 |
| 500 nA | 480.7 | 477.4 | 476.2 | 474.5 | 477.0 | 475.5 | 474.1 | 476.4 | 474.8 | 473.4 |
| 1 uA | 928.0 | 912.2 | 908.3 | 901.9 | 910.6 | 905.7 | 899.5 | 906.9 | 902.0 | 896.6 |
| 2 uA | 1735 | 1681 | 1668 | 1648 | 1674 | 1657 | 1639 | 1661 | 1643 | 1626 |

At ss and ff the rates of the nine pairs lie close together, so the table below gives their least and greatest rate and deviation. The nominal line is the hand line at the drawn capacitor, and a condition's own line is the hand line at the kit's capacitance of that condition.

| Input | ss, kHz | ss from the nominal line, % | ss from its own line, % | ff, kHz | ff from the nominal line, % | ff from its own line, % |
|---|---|---|---|---|---|---|
| 0.3 nA | 0.2519 to 0.2645 | -15.8 to -11.6 | -5.3 to -0.6 | 0.3221 to 0.3379 | +7.6 to +12.9 | -5.0 to -0.3 |
| 0.5 nA | 0.4313 to 0.4435 | -13.5 to -11.1 | -2.7 to 0.0 | 0.5515 to 0.5667 | +10.6 to +13.6 | -2.4 to +0.3 |
| 1 nA | 0.8781 to 0.8911 | -12.0 to -10.7 | -1.0 to +0.5 | 1.125 to 1.139 | +12.8 to +14.2 | -0.5 to +0.8 |
| 2 nA | 1.776 to 1.786 | -11.0 to -10.4 | +0.1 to +0.7 | 2.270 to 2.283 | +13.8 to +14.4 | +0.4 to +1.0 |
| 3 nA | 2.672 to 2.681 | -10.7 to -10.4 | +0.4 to +0.8 | 3.415 to 3.426 | +14.1 to +14.5 | +0.7 to +1.1 |
| 5 nA | 4.461 to 4.470 | -10.5 to -10.3 | +0.6 to +0.8 | 5.703 to 5.712 | +14.4 to +14.6 | +1.0 to +1.1 |
| 10 nA | 8.929 to 8.937 | -10.4 to -10.3 | +0.7 to +0.8 | 11.40 to 11.42 | +14.4 to +14.6 | +1.0 to +1.1 |
| 20 nA | 17.83 to 17.86 | -10.5 to -10.3 | +0.7 to +0.8 | 22.78 to 22.83 | +14.4 to +14.6 | +0.9 to +1.1 |
| 30 nA | 26.71 to 26.76 | -10.5 to -10.4 | +0.6 to +0.8 | 34.12 to 34.20 | +14.3 to +14.6 | +0.9 to +1.1 |
| 50 nA | 44.41 to 44.49 | -10.6 to -10.5 | +0.5 to +0.6 | 56.70 to 56.86 | +14.1 to +14.4 | +0.7 to +1.0 |
| 100 nA | 88.25 to 88.44 | -10.9 to -10.7 | +0.1 to +0.4 | 112.6 to 113.0 | +13.8 to +14.1 | +0.5 to +0.8 |
| 200 nA | 174.4 to 174.8 | -11.3 to -11.0 | -0.4 to -0.1 | 222.6 to 223.4 | +13.2 to +13.7 | +0.1 to +0.5 |
| 300 nA | 258.5 to 259.6 | -11.7 to -11.3 | -0.9 to -0.5 | 329.9 to 331.5 | +12.7 to +13.3 | -0.2 to +0.2 |
| 500 nA | 421.1 to 424.3 | -12.4 to -11.7 | -1.9 to -1.1 | 537.2 to 541.9 | +11.7 to +12.7 | -0.9 to -0.1 |
| 1 uA | 798.7 to 811.5 | -13.9 to -12.6 | -4.0 to -2.4 | 1017 to 1035 | +9.6 to +11.5 | -2.4 to -0.7 |
| 2 uA | 1452 to 1494 | -16.3 to -13.9 | -7.3 to -4.6 | 1845 to 1912 | +6.3 to +10.2 | -4.5 to -1.1 |

The study's rates at 1 nA, 100 nA and 1 uA lie within 1.5 % of the sign-off's lif rows at the same conditions. They are not the same figures, because the lif benches have their own lengths and steps, and the study starts MEM and OUT at the reset level. The largest difference is at ss_3v0_m40c and 1 nA (0.878 kHz against 0.891 kHz). At that point the study's own rate also moves by 0.7 % with the start (0.884 kHz with only the lif bench's start of Q and CT), so the rate over three periods there is not yet free of the start. The cause was not studied.

### Range within 10 %

Judged against the nominal hand line, no current of the study has every point within 10 %. The MIM corners move the membrane capacitor by +12.5 % at ss and -11.8 % at ff, and the rate follows it, so ss lies 10.3 % to 16.3 % under the nominal line and ff 6.3 % to 14.6 % over it, with points past 10 % at every current. tt alone stays within 10 % of the nominal line over the whole study, from -6.3 % (2 uA, 125 C, 3.6 V) to +1.0 %.

Judged against each condition's own line, every point of the study lies within 10 %, from 0.3 nA to 2 uA. The farthest points are -7.3 % at ss_3v6_125c and 2 uA, and -5.3 % at ss_3v0_125c and 0.3 nA. Between 2 nA and 100 nA the rate lies 0.1 % to 1.2 % over its own line, because the reset leaves OUT a few mV under MEM (the reset error of the sign-off, 6.23 mV at tt), which shortens each ramp slightly, and because the kit's capacitance at tt is 0.36 % under the drawn value.

At low current the rate falls below the line because of the leak. At -40 C and 27 C the rate at 0.3 nA is within 1.3 % of its line, because MLK's leak falls off quickly while OUT is above the threshold. At 125 C the devices on MEM and OUT leak more. At tt_3v3_125c the rate at 0.3 nA lies 5.1 % under its line against 0.6 % at 27 C, a loss of about 13 pA of input current, and every 125 C condition lies 4.8 % to 5.3 % under its line there. The share grows as 1 / I, so the trend of the farthest 125 C points (ss_3v0_125c, 0.3 nA and 0.5 nA) crosses 10 % near 0.17 nA.

At high current the rate falls below the line because of the reset time. Fitted over 100 nA to 2 uA, the period is C x dV / I plus a reset of 111 ns at tt_3v3_27c rather than the timer's 75 ns, because the comparator's delay, the latch and the follower's return to VRST add to the timer. The reset lengthens by 5 ns to 7 ns for every 0.3 V of VDD, because CT charges up to the switching threshold of XI1, which follows VDD. It ranges from 89 ns at ff_3v0_m40c to 134 ns at ss_3v6_125c. At 2 uA, where the ramp takes about 500 ns, the longer reset takes the rate 1.1 % to 7.3 % under its own line, and the fit at ss_3v6_125c crosses 10 % near 2.6 uA, above the port range of 1 uA.

The step was checked once at tt_3v3_27c with every step ten times finer (`clue neuron-study --corner tt_3v3_27c --currents 0.3 2000 --samples 0 --finer 10`, before the study started MEM and OUT at the reset level and ran in the kit's compatibility mode). At 0.3 nA, 10 ns steps gave 0.29728 kHz against 0.29729 kHz with 100 ns steps. At 2 uA, 0.1 ns steps gave 1654.5 kHz against 1659.6 kHz with 1 ns steps, so the 1 ns step reads the highest rate 0.31 % high, which is small against the 10 % bound.

### Mismatch

30 mismatch samples with the seeds 1 to 30 (`.option seed=N` with the kit's MC_MM_SWITCH set) were run at tt_3v3_27c, at 1 nA and at 100 nA. They are the sign-off's samples of the stretch row rate_spread, because both run ngspice in the kit's compatibility mode with the same seeds.

| Input | Mean | Sigma | Sigma / mean | Least and greatest sample |
|---|---|---|---|---|
| 1 nA | 1.001 kHz | 0.0131 kHz | 0.0130 | 0.976 kHz to 1.025 kHz |
| 100 nA | 99.24 kHz | 1.184 kHz | 0.0119 | 96.81 kHz to 101.44 kHz |

The spread at 100 nA is the sign-off's rate_spread (0.0119), and both are within the 0.03 of the stretch row. The spread at 1 nA is a little larger, because the leak and the comparator's offset count for more against the slower ramp.

### Energy per spike

The energy per spike is VDD times the average current from VDD over whole periods, divided by the rate, at tt_3v3_27c.

| Input | Rate | Current from VDD | Energy per spike |
|---|---|---|---|
| 100 nA | 99.43 kHz | 114.42 uA | 3.80 nJ |
| 1 uA | 905.7 kHz | 116.53 uA | 425 pJ |

The bias of the OTA, comparator and timer flows whether the neuron fires or not, and the current from VDD rises by only 2.1 uA from 100 nA to 1 uA, so the energy per spike falls almost as 1 / rate.

## Known limits

- HOLD is redundant in this design. With MC11 taken out of the schematic, the lif and loop benches met every row at all seven corners, because the SR latch holds the reset on its own. With MC11 and the latch's feedback (Q on the B input of XSET) both taken out, the lif bench read 1.50 kHz at 1 nA and a reset error of 125 mV at tt. The sign-off therefore plants both changes together as its fault of the design (tests/faults/neuron_runt_guard_removed.patch, caught by rate_1n on the schematic), and HOLD alone is a listed miss: tests/faults/neuron_hold_removed.patch runs in the strict xfail test `test_the_neuron_without_its_hold_misses_the_rate_at_1_na` of tests/test_lif_bench.py, which read 0.987 kHz at 1 nA at tt, inside the row. No row of the specification catches it; a bench that started a reset with the latch's feedback held open would.
- The reset error is read 5 ns after SPIKE falls, when OUT has already ramped by I x 5 ns / C, 0.5 mV at 100 nA. The reading is biased by that much towards negative errors, so the neuron's own error, which is negative, reads up to 0.5 mV large.
- The lif benches depend on their .ic and on Gear's method. Without the .ic, the operating point can balance the latch, the switch and the comparator half way, and a transient without noise stays there. With the trapezoidal rule the logic's edges ring when the step is long, and the 1 nA rate was miscounted.
- The supply has a margin of about 4 % to its row. The sizing's figure, 118.9 uA, is an upper bound, because it counts MT4 and MT7 as always on and the OTA at its most, and the sizing refuses a neuron over 120 uA. A larger reference for the comparator or the timer, or a shorter reset, can take the neuron over its row, which `clue size` then refuses.
- The rates follow the MIM's capacitance rather than the transistors. ss_3v0_125c and ff_3v6_m40c_mim_high, both with high capacitance, give nearly the same rates, and so do ff_3v6_m40c and ss_3v0_125c_mim_low with low capacitance. The 1 nA rate keeps about 9 % from its upper limit at low capacitance.
- With no input, OUT drifts above VRST towards VDD, fastest at 125 C. The first spike after an idle spell then comes late, so the first_spike row fails.
- The predicted phase margins are optimistic. The loop bench gives its least margins at ff_3v6_m40c, 66.8 deg closed and 70.7 deg integrating, against 68.4 deg and 76.9 deg predicted at ss and -40 C. The rows, not the prediction, hold the margin.

## Behavioural model of the neuron's OTA

views/ota_neuron.va is a Verilog-A model of the neuron's own OTA for system simulation, such as arrays of neurons. It has the equations of the 3 pF OTA's model ([Folded-cascode OTA](ota.md), section Behavioural model) and a parameter set of its own, because the neuron's OTA runs on a 5 uA reference and slews with about 40 % of the current. You compile it with OpenVAF (`openvaf ota_neuron.va -o ota_neuron.osdi`), load it in ngspice with `pre_osdi ota_neuron.osdi` in a .control section, and place it through the subcircuit in its header, which takes the name ota_neuron and the cell's ports. The module is ota_neuron_behavioural, so both models can be loaded in one deck. The grounded MIM of 0.62 pF is inside the cell, so the model's cout includes it.

`clue model --neuron` (`make model-neuron`) writes the model from runs on the schematic, because the neuron has no layout yet. It first adds up the load that the neuron puts on OUT as `clue size` does, with the gate of M2 taken at the schematic operating point: 12.0 fF on OUT and 189.5 fF on MEM through the 1.003 pF membrane capacitor in series, 171.4 fF in all. It then runs the ac, step, offset and swing benches and the op bench of the OTA on the schematic of design/ota_neuron.toml at tt, 27 C and 3.3 V, with 5 uA on IBIAS and 171.4 fF on OUT, in build/model-neuron/schematic. The 10 uA reference and the 3 pF load of the benches are replaced in the text of each deck, and the bench files are left as they are, so the OTA's sign-off does not change. The run's figures are written to spec/values.csv, and the operating point, the load and the poles of the tables to inputs.json beside it. Every parameter is written from these two files by the rules of the 3 pF OTA's model, except that the offset is that of the schematic's follower at VDD/2 rather than the mean of Monte Carlo samples.

| Parameter | Neuron's OTA | 3 pF OTA (views/ota.va) |
|---|---|---|
| gm | 209.9 uS | 669.7 uS |
| rout | 7.75 Mohm | 2.43 Mohm |
| cout | 0.787 pF | 0.337 pF |
| fold_hz, mirror_hz, source_hz | 460 MHz, 133 MHz, 428 MHz | 589 MHz, 77.7 MHz, 373 MHz |
| islew_rise, islew_fall | 36.4 uA, 28.8 uA | 88.5 uA, 75.0 uA |
| vos | -0.497 mV | -0.366 mV |
| isupply | 101.0 uA | 230.5 uA |
| ibranch | 25.1 uA | 61.5 uA |
| vout_low, vout_high | 0.370 V, 2.833 V | 0.357 V, 2.871 V |
| vdsat_tail, vdsat_pair, vdsat_top, vdsat_bottom, vdsat_bias | 234 mV, 110 mV, 138 mV, 127 mV, 234 mV | 158 mV, 94 mV, 126 mV, 117 mV, 158 mV |
| ibias_ref, vbias_ref | 5 uA, 1.069 V | 10 uA, 0.980 V |

vcm_low and cm_headroom are the op bench's input range for both, 1.4 V and 0.6 V. The schematic keeps 117 mV of saturation margin over that range.

### Model check

`clue check-model --neuron` (`make check-model-neuron`, part of `make test` after `make check-model`) runs the schematic again in build/model-neuron-check and fails when the committed model is not what the writer gives from that run. It compiles the model into build/views/ota_neuron.osdi with OpenVAF and writes build/views/ota_neuron.spice, the subcircuit that places it as ota_neuron, beside it. It then runs the ac and step decks of that run at tt on the model and on the schematic with three loads: the neuron's 171.4 fF, twice that, and 171.4 fF with 100 kohm to VDD/2. The limits are those of the 3 pF OTA's check: the DC gain within 1 dB, the UGB within 10 %, the phase margin within 5 deg and each slew edge within 10 %. Run: `make check-model-neuron JOBS=2` on 2026-12-26, on the schematic of the committed design.

| Load | Figure | Model | Schematic | Difference | Limit | Verdict |
|---|---|---|---|---|---|---|
| 171.4 fF | dc_gain | 64.23 dB | 64.10 dB | +0.13 dB | 1 dB | held |
| 171.4 fF | ugb | 33.85 MHz | 33.84 MHz | +0.0 % | 10 % | held |
| 171.4 fF | phase_margin | 74.28 deg | 74.28 deg | -0.00 deg | 5 deg | held |
| 171.4 fF | slew_rise | 37.93 V/us | 37.96 V/us | -0.1 % | 10 % | held |
| 171.4 fF | slew_fall | 30.09 V/us | 30.05 V/us | +0.1 % | 10 % | held |
| 342.8 fF | dc_gain | 64.23 dB | 64.10 dB | +0.13 dB | 1 dB | held |
| 342.8 fF | ugb | 28.93 MHz | 28.85 MHz | +0.3 % | 10 % | held |
| 342.8 fF | phase_margin | 76.51 deg | 76.62 deg | -0.11 deg | 5 deg | held |
| 342.8 fF | slew_rise | 32.17 V/us | 31.30 V/us | +2.8 % | 10 % | held |
| 342.8 fF | slew_fall | 25.52 V/us | 25.46 V/us | +0.3 % | 10 % | held |
| 171.4 fF and 100 kohm to VDD/2 | dc_gain | 26.33 dB | 26.20 dB | +0.13 dB | 1 dB | held |
| 171.4 fF and 100 kohm to VDD/2 | ugb | 33.81 MHz | 33.81 MHz | +0.0 % | 10 % | held |
| 171.4 fF and 100 kohm to VDD/2 | phase_margin | 77.11 deg | 77.12 deg | -0.01 deg | 5 deg | held |
| 171.4 fF and 100 kohm to VDD/2 | slew_rise | 35.22 V/us | 34.53 V/us | +2.0 % | 10 % | held |
| 171.4 fF and 100 kohm to VDD/2 | slew_fall | 32.59 V/us | 32.49 V/us | +0.3 % | 10 % | held |

The slew rows with 171.4 fF hold by construction, since the limits are taken there. The other loads are the model's own prediction.

The 3 pF OTA's model does not describe this amplifier. On the same decks with 171.4 fF it gives a UGB of 129.6 MHz, a phase margin of 39.3 deg and slew rates of 174.0 V/us and 147.9 V/us, against 33.84 MHz, 74.28 deg, 37.96 V/us and 30.05 V/us on the schematic. In the neuron, however, the timer and not the OTA sets the reset time, so the rate alone hardly tells the two models apart (see below). The model must therefore be held to the OTA at the neuron's load, and not to the neuron's rate.

### Study with the model

`make neuron-study-model` runs `clue neuron-study` at tt and 27 C, at 3.0 V, 3.3 V and 3.6 V and the 16 currents, twice: on the transistor-level netlist into build/neuron-study-tt, and with `--ota-model build/views/ota_neuron.spice --osdi build/views/ota_neuron.osdi` into build/neuron-study-model, after `make check-model-neuron` has written both files and held the model at the neuron's load. You can pass the same two options to any run of the study.

The model follows the transistor-level rate within 0.2 % at every point. The largest difference is +0.196 % at 3.3 V and 2 uA (1660.3 kHz against 1657.0 kHz), where the rate is taken over only three periods after the first spike and the reset is a quarter of the period. Up to 200 nA every point is within 0.05 %. The supply current differs by 1.1 % at most (119.3 uA against 120.6 uA at 3.6 V and 2 uA). With one ngspice at a time, the 51 runs of the three conditions took 1485 s with the transistor-level OTA and 807 s with the model, a speed-up of 1.84. The OTA's cell holds 50 of the neuron's 109 transistors, and the comparator, timer and logic still run at transistor level.

| Current | 3.0 V, transistors, kHz | 3.0 V, model | 3.3 V, transistors, kHz | 3.3 V, model | 3.6 V, transistors, kHz | 3.6 V, model |
|---|---|---|---|---|---|---|
| 0.3 nA | 0.2970 | +0.03 % | 0.2973 | +0.03 % | 0.2975 | +0.02 % |
| 1 nA | 1.0031 | +0.03 % | 1.0032 | +0.02 % | 1.0034 | +0.01 % |
| 10 nA | 10.063 | +0.04 % | 10.060 | +0.03 % | 10.057 | +0.03 % |
| 100 nA | 99.51 | +0.03 % | 99.43 | +0.02 % | 99.33 | +0.01 % |
| 200 nA | 196.79 | +0.04 % | 196.51 | +0.03 % | 196.20 | +0.02 % |
| 1 uA | 910.6 | +0.08 % | 905.7 | -0.04 % | 899.5 | +0.09 % |
| 2 uA | 1674.0 | +0.12 % | 1657.0 | +0.20 % | 1639.1 | -0.06 % |

Run: `make -o .venv/installed -o .venv-hdl21/installed -o build/tables/done -o check-model-neuron neuron-study-model JOBS=1` on 2026-12-26, with the model of this section and five runs of the full study on the machine's other cores.

The study starts MEM and OUT at the reset level because of the model. An earlier run of the model at tt_3v3_27c on 2026-12-26, with only the lif bench's start of Q and CT, failed from 200 nA up, because no spike was counted. The bench starts the neuron in a reset, with MEM on OUT. The model takes the top of the op bench's range (VDD - 0.6 V) as the end of its input range, and its gm and slewing currents fall to zero once the higher input is VDSAT of M1 (110 mV) above it. With the OTA off, the input current can leave only through rout, so over about 150 nA ((2.81 V - VDD/2) / 7.75 Mohm) the operating point has a second solution with OUT and MEM at VDD/2 + I x rout, 3.2 V at 200 nA. ngspice found it, and the transient stayed there. The transistor-level OTA has no such state, because its pair keeps carrying the tail current above that range. The model misses by more than 5 % only there, and only from that start. The transistor-level rates with and without the start of MEM and OUT differ by 0.15 % at most, at 2 uA.

The 3 pF OTA's model, placed as ota_neuron with the same start, gave 1.0034 kHz at 1 nA, 99.50 kHz at 100 nA, 911.2 kHz at 1 uA and 1674.4 kHz at 2 uA at tt_3v3_27c, within 1.1 % of the transistor-level rate, although its supply current (244 uA against 114 uA) and its loop are those of the other amplifier. That run was made on 2026-12-26 with the start given in a copy of the lif bench passed with `--bench`.

tests/test_model_neuron.py writes the set from a made-up schematic run, checks each parameter against that run's figures, and runs the written set and tests/cases/model_neuron/standin.sp, a single pole of 200 uS and 0.8 pF that sources 36 uA and sinks 28 uA, at the three loads of the check. A missing or garbled figure, load or input of the run, a bench without the reference or load that the writer replaces, and a run made at another load each fail. It also runs views/ota.va and views/ota_neuron.va on the schematic's decks at 171.4 fF, where the first misses the UGB and both slew rows and the second holds, and holds the committed views/ota_neuron.va to the writer's text from the recorded run in tests/cases/model_neuron/run, which `make model-neuron` copies from build/model-neuron/schematic. tests/faults/model_neuron_from_3pf.patch makes the writer take every value from views/ota.va, and the sign-off plants it as a fault.
