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

benches/lif.sp runs the whole neuron with the levels and currents of the port table and a current into MEM. It prints five figures, in this order:

- rate_100n_khz, supply_ua and reset_error_mv, at 100 nA
- rate_1u_khz, at 1 uA
- rate_1n_khz, at 1 nA

The run starts in a reset with the timer empty, through .ic on Q and CT. At 100 nA it lasts 72 us with the step held to 1 ns. The rate is three periods over the time from the second to the fifth rising edge of SPIKE, and the supply current is the average current from VDD over the same time. The reset error is OUT less MEM 5 ns after each of the resets of the second to fifth spikes has ended, averaged and taken as a magnitude. It is read once the switch is fully open rather than at the reset's edge, where it depends on the time step. At 1 uA the run lasts 9 us with the same step, and the rate is taken in the same way. At 1 nA the run lasts 6 ms with steps of 100 ns, and the rate is two periods from the second to the fourth rising edge. The same 1 nA run with 10 ns steps, rerun in ngspice from the decks of the sign-off run, gave 1.00319 kHz at tt_3v3_27c, 1.13820 kHz at ff_3v6_m40c and 0.87968 kHz at ss_3v0_125c, against 1.00319, 1.13819 and 0.87969 kHz with 100 ns steps.

### Loop gain

benches/loop.sp measures the loop gain of the integrator cell alone, with Tian's probe (a series voltage source and a shunt current source) between INN and MEM, and prints pm_integrate_deg and pm_reset_deg. The log also holds the UGB of each state (ugb_integrate_hz and ugb_reset_hz). OUT carries the neuron's comparator as its load. A 10 Mohm resistor from OUT to MEM, with a current of (VRST - VTH) / 2 / 10 Mohm into MEM, holds OUT half way down the ramp (1.5 V) while the switch is open. 10 Mohm is some 2,500 times the impedance of the membrane capacitor at 40 MHz, so it leaves the loop near its unity gain alone. The bench sweeps from 10 Hz to 10 GHz with the switch gates held open, and again with them held closed.

## Sign-off

`make signoff-neuron` runs `signoff run signoff/neuron.toml` after the OTA's run, in both `make` and `make test`. The neuron has no layout yet, so lvs, drc, pex and lef report N/A, and the rows run on build/neuron/neuron.spice. The binding rows are held on the schematic until the neuron is laid out in the next release, and signoff/pending lists each of them (neuron:spec:NAME). The stretch rows supply_low (60 uA) and rate_spread are printed and gate nothing.

The lif and loop benches run at seven corners. The last four are the crossings that the ranges allow beyond the specification's three corners. The rate goes as 1/C, so the MIM crossings pair high capacitance with fast transistors and low capacitance with slow ones.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt_3v3_27c | tt | 3.3 V | 27 C | typical |
| ss_3v0_125c | ss | 3.0 V | 125 C | high |
| ff_3v6_m40c | ff | 3.6 V | -40 C | low |
| ss_3v0_m40c | ss | 3.0 V | -40 C | high |
| ff_3v0_125c | ff | 3.0 V | 125 C | low |
| ff_3v6_m40c_mim_high | ff | 3.6 V | -40 C | high |
| ss_3v0_125c_mim_low | ss | 3.0 V | 125 C | low |

Run: `signoff run signoff/neuron.toml`, signoff 1.6c, on the schematic of commit 18ece71 on 2026-12-26, with the sizes of this page (a first run at commit 04c4089, with the same design, gave the same figures). Its last line was `SIGNOFF OPEN neuron (not signed off): 2 passed; open: spec; not applicable: drc, lvs, pex, lef, rebuilt, goals`. Every binding row was met on the schematic at all seven corners, so spec is open only for the rows that wait for the layout, and the six faults of signoff/neuron.toml were each caught. The same figures came from `signoff sim signoff/neuron.toml lif --schematic --samples 0` and `signoff sim signoff/neuron.toml loop --schematic` on the same design.

| Row | Figure | Limit | tt_3v3_27c | ss_3v0_125c | ff_3v6_m40c | ss_3v0_m40c | ff_3v0_125c | ff_3v6_m40c_mim_high | ss_3v0_125c_mim_low |
|---|---|---|---|---|---|---|---|---|---|
| rate_1n | lif.rate_1n_khz | 0.75 kHz to 1.25 kHz | 1.003 | 0.880 | 1.138 | 0.891 | 1.125 | 0.892 | 1.123 |
| rate_100n | lif.rate_100n_khz | 75 kHz to 125 kHz | 99.4 | 88.4 | 112.7 | 88.4 | 113.0 | 88.4 | 112.8 |
| rate_1u | lif.rate_1u_khz | 700 kHz to 1250 kHz | 905 | 806 | 1025 | 811 | 1030 | 804 | 1025 |
| reset_error | lif.reset_error_mv | <= 20 mV | 6.23 | 5.80 | 6.97 | 5.36 | 7.78 | 5.42 | 7.33 |
| pm_integrate | loop.pm_integrate_deg | >= 60 deg | 72.9 | 75.1 | 70.7 | 73.1 | 72.7 | 73.6 | 72.4 |
| pm_reset | loop.pm_reset_deg | >= 60 deg | 69.1 | 71.9 | 66.8 | 69.5 | 68.8 | 70.5 | 68.4 |
| supply_current | lif.supply_ua | <= 120 uA | 114.4 | 114.2 | 115.1 | 114.0 | 114.3 | 115.1 | 114.2 |
| supply_low (stretch) | lif.supply_ua | <= 60 uA | **114.4** | **114.2** | **115.1** | **114.0** | **114.3** | **115.1** | **114.2** |
| rate_spread (stretch), sigma/mean of 30 samples | lif.rate_100n_khz | <= 0.03 | 0.0119 | | | | | | |

The stretch row supply_low misses at every corner by nearly a factor of two, because the sizing gives the OTA up to 105.9 uA of the row. rate_spread is the spread of the 100 nA rate over 30 mismatch samples with fixed seeds, taken at tt alone. The loop bench's UGB lies between 26.4 MHz (ss_3v0_125c) and 50.5 MHz (ff_3v6_m40c) while the membrane integrates, and between 27.9 MHz and 54.9 MHz with the switch closed, over the 22.5 MHz that the sizing aims for.

## Known limits

- HOLD is redundant in this design. With MC11 taken out of the schematic, the lif and loop benches met every row at all seven corners, because the SR latch holds the reset on its own. With MC11 and the latch's feedback (Q on the B input of XSET) both taken out, the lif bench read 1.50 kHz at 1 nA and a reset error of 125 mV at tt. The sign-off therefore plants both changes together as its fault of the design (tests/faults/neuron_runt_guard_removed.patch, caught by rate_1n on the schematic), and HOLD alone is a listed miss: tests/faults/neuron_hold_removed.patch runs in the strict xfail test `test_the_neuron_without_its_hold_misses_the_rate_at_1_na` of tests/test_lif_bench.py, which read 0.987 kHz at 1 nA at tt, inside the row. No row of the specification catches it; a bench that started a reset with the latch's feedback held open would.
- The reset error is read 5 ns after SPIKE falls, when OUT has already ramped by I x 5 ns / C, 0.5 mV at 100 nA. The reading is biased by that much towards negative errors, so the neuron's own error, which is negative, reads up to 0.5 mV large.
- The lif bench depends on its .ic and on Gear's method. Without the .ic, the operating point can balance the latch, the switch and the comparator half way, and a transient without noise stays there. With the trapezoidal rule the logic's edges ring when the step is long, and the 1 nA rate was miscounted.
- The supply has a margin of about 4 % to its row. The sizing's figure, 118.9 uA, is an upper bound, because it counts MT4 and MT7 as always on and the OTA at its most, and the sizing refuses a neuron over 120 uA. A larger reference for the comparator or the timer, or a shorter reset, can take the neuron over its row, which `clue size` then refuses.
- The rates follow the MIM's capacitance rather than the transistors. ss_3v0_125c and ff_3v6_m40c_mim_high, both with high capacitance, give nearly the same rates, and so do ff_3v6_m40c and ss_3v0_125c_mim_low with low capacitance. The 1 nA rate keeps about 9 % from its upper limit at low capacitance.
- The predicted phase margins are optimistic. The loop bench gives its least margins at ff_3v6_m40c, 66.8 deg closed and 70.7 deg integrating, against 68.4 deg and 76.9 deg predicted at ss and -40 C. The rows, not the prediction, hold the margin.
- The spike rate against input current over temperature and supply is not simulated yet, and signoff/pending lists it as clue:neuron-study.
