# Own checks and their faults

clue's own checks (the layout check, the prediction, slewing and offset checks, the cross-check, the Monte Carlo summary, the op and swing bench scripts, and the readers of ngspice output and of signoff's values) are product code, and each is held by short tests. Each test gives the check a case just inside and a case just past its limit, gives unequal values in both orders wherever the check picks a least or greatest, and gives it a missing or garbled input, which must fail.

A test that nothing can fail holds nothing, so every check also carries planted faults. Each fault is a patch in tests/faults/ whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project and runs the command of its `[[fault]]` entry in signoff/ota.toml, which must pass on a clean copy and fail on the patched one, printing the text that the entry names. The list is fixed and runs in every sign-off. You run the faults alone with `signoff run signoff/ota.toml --only faults`.

## Faults in the design and its layout

These are caught by signoff's own checks or by the layout check.

| Fault | Planted change | Caught by |
|---|---|---|
| tail_halved_rise, tail_halved_fall | the tail's own width halved in design/ota.toml | spec:slew_rise and spec:slew_fall |
| kn_kp_swapped | KN and KP swapped in steps 3 and 4 of the square-law procedure | `make check-prediction` |
| bias_short | VPB2 strapped to OUT on metal4 | lvs |
| finger_narrowed | one unit of M1 narrowed by 1 um a finger | lvs |
| metal_spacing | metal2 tracks 0.1 um apart | drc |
| ring_deleted | the guard ring of row 3 left out | `make check-layout` |
| dummy_deleted | the right-hand end dummy of line 5a left out | `make check-layout` |
| unit_moved | one unit of M11 placed 0.2 um off its slot, its vias left in place | `make check-layout`, on the mirror image and the pitch |
| lef_stale | the OUT pin of the committed LEF 1 um further up its metal3 trunk than the layout build writes it | signoff's rebuilt check |

## Faults in the own checks

Each of these turns off or bends one part of a check, and the unit tests of that check must fail. The command of each entry runs only those tests.

| Check | Planted change | Fault |
|---|---|---|
| cross-check | the verdict never fails | crosscheck_verdict_never_fails |
| signoff's values | two rows of one figure keep the last | runs_keeps_the_last_duplicate |
| signoff's values | nan and inf accepted | runs_accepts_nonfinite |
| ngspice figures | a nan or inf figure dropped without a word | spice_drops_nonfinite |
| ngspice figures | a line such as `vos_mv = -0.4 1.2` dropped without a word | spice_drops_garbled |
| ngspice figures | a figure printed twice with two values keeps the last | spice_keeps_the_last_duplicate |
| Monte Carlo summary | the 1e-3 tolerance on sigma widened to 2e-3 | montecarlo_tolerance_loose |
| slewing check | the verdict never fails | slewing_verdict_never_fails |
| slewing check | the least cascode current read as the greatest | slewing_least_as_greatest |
| offset check | the verdict never fails | offset_verdict_never_fails |
| prediction check | the simulated gm1 doubled | predict_gm1_doubled |
| prediction check | gm1 from the tables not scaled from the swept width to M1's | predict_gm1_width_scaling_dropped |
| prediction check | the square-law gm1 not carried to the rounded width | predict_gm1_sqrt_scaling_dropped |
| layout check | an n-tap ring outside the n-well not flagged | check_ntap_outside_well |
| layout check | a p-tap ring inside the n-well not flagged | check_ptap_inside_well |
| layout check | li1 short of the ring not flagged | check_li1_cover |
| layout check | metal1 short of the ring not flagged | check_met1_cover |
| layout check | a ring whose implant falls short not flagged | check_ring_implant |
| layout check | a dummy tied to the other rail counted as good | check_dummy_wrong_rail |
| layout check | a dummy on the centre line not flagged | check_dummy_on_centre |
| layout check | a device outside the ring beside it not flagged | check_device_outside_ring |
| layout check | an island of both pfets and nfets not refused | check_mixed_island |
| swing bench | a repeated VIN accepted | swing_repeated_vin |
| swing bench | VDD changing along the sweep accepted | swing_vdd_changing |
| swing bench | missing rows accepted | swing_missing_rows |
| swing bench | the 1 mV span tolerance widened to 100 mV | swing_span_tolerance |
| swing bench | OUT crossing VDD/2 more than once accepted | swing_multiple_crossings |
| op bench | the sweep points not compared with those asked for | op_sweep_point |
| op bench | the operating point not checked to be at INP = VDD/2 | op_point_inp |
| op bench | duplicate device names accepted | op_duplicate_names |
| op bench | an M line with a model that is not the kit's accepted | op_nonkit_model |
| op bench | a netlist that ends inside a .subckt accepted | op_unclosed_subckt |
| op bench | VDD of zero or less accepted | op_vdd_not_positive |
| op bench | MOS devices inside a child subcircuit skipped | op_child_subckt_skipped |
| symbol | the INP and INN pin boxes of views/ota.sym swapped | symbol_pins_swapped |
| model writer | the model slews an internal node of 3 pF plus cout at a fixed rate and copies it to OUT | model_fixed_slew |
| model writer | the rising and falling slewing currents swapped | model_edges_swapped |

Every one of these 37 planted changes is caught, as are the 10 faults in the design, its layout and its views, in the faults-only sign-off run of 2026-12-25 on the model's commit. No case of the own checks is a listed miss.

## Faults of the neuron

signoff/neuron.toml plants these in the neuron's sizing, its design loader, its writers and the writer of its OTA's Verilog-A model.

| Where | Planted change | Fault | Caught by |
|---|---|---|---|
| neuron's writers | the hold of the reset (MC11) and the latch's feedback both dropped, so every reset ends as soon as the comparator lets go | neuron_runt_guard_removed | spec:rate_1n on the schematic |
| neuron sizing | a neuron over its supply row never refused | neuron_supply_never_refused | tests/test_sizing_neuron.py |
| neuron sizing | the closed switch's pole left out of the phase margin | neuron_feedback_pole_dropped | tests/test_sizing_neuron.py |
| neuron sizing | the leak at threshold set without the leak's mismatch | neuron_leak_mismatch_dropped | tests/test_sizing_neuron.py |
| neuron sizing | the membrane capacitor doubled | neuron_membrane_doubled | tests/test_sizing_neuron.py |
| neuron design loader | an unknown device accepted | neuron_loader_accepts_unknown_device | tests/test_netlist_neuron.py |
| model writer of the neuron's OTA | every parameter taken from views/ota.va, the 3 pF OTA's set | model_neuron_from_3pf | tests/test_model_neuron.py |

One planted change is a listed miss. tests/faults/neuron_hold_removed.patch drops MC11 alone, and no row fails, because the latch holds each reset by itself. It runs in the strict xfail test `test_the_neuron_without_its_hold_misses_the_rate_at_1_na`, which tests/test_faults.py accepts in place of a `[[fault]]` entry.

## Hand figures

Four figures that signoff does not simulate are each compared once with a hand calculation, tightly enough that a factor of 2 or a swapped sense fails.

| Figure | Hand figure | Test |
|---|---|---|
| the least current of M6 while the follower slews, at tt | I4 - I3, 20 uA, within 10 % (18.8 uA simulated; the greatest over the same window, 26.9 uA, falls outside) | tests/test_sizing.py |
| gm1 of the prediction check | the table's gm times the width of M1 over the swept 10 um, and the sum over M1's units | tests/test_sizing.py |
| spike rate, supply current and energy per spike of `clue neuron-study` | a stand-in neuron whose period and charge per spike are known by hand, within 0.5 % for the rate and the current and 1 % for the energy | tests/test_neuron_study.py |
| input noise at 1 MHz | thermal noise of the pair, folding sources and mirror, with the simulated power 1 to 2 times the hand power | tests/test_noise.py |
