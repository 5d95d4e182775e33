Design review of the OTA plan
=============================

Two sets of findings were raised against the plan of the OTA before its
first layout. Findings R1 to R10 came from cases worked on a schematic of the
plan's square-law sizes. Cases S1 to S3 came from a reading of the plan and
the specification, without simulation; the table says which of them was run
here and what it showed. This table keeps each finding,
what was done about it, and the test or sign-off run that covers it. When a
finding's part is not built yet, its row says so, and you will find it in
signoff/pending until it is.

The sign-off figures named below come from ``signoff run signoff/ota.toml``
(signoff 1.6c) on the extracted netlist, as recorded in Folded-cascode OTA
(Signed-off figures), and you can repeat them with the same command.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With resistance extracted, a dummy's gate, source and drain land on
       pieces such as VSS and VSS__2, so the saturation check keeps the
       dummies and reads about -40 mV on a good design.
     - high
     - The op bench compares nets by the name before the double underscore,
       counts the dummies it finds against the number that the layout
       declares (build/ota/ota.layout.json, one entry a finger) and fails on
       a difference. A device that carries no current is kept.
     - tests/test_op.py (``test_dummy_on_vss_pieces_is_left_out_and_counted``,
       ``test_collapsed_device_is_kept_and_gives_least_margin``,
       ``test_dummy_count_differing_from_declaration_fails``); the op row on the extracted
       netlist at all five corners.
   * - R2
     - No step sizes the devices for the 3 mV offset row; the load devices
       carry most of the offset.
     - high
     - The offset budget of ``clue size`` works out sigma from the kit's
       matching coefficients and the gm ratios and would lengthen the pair
       with the largest share at constant W/L; it lengthens the mirror from
       1 um to 2 um, the rounded sizes give 1.82 mV against the 2.2 mV
       budget, and 200 mismatch samples of the schematic give 1.89 mV. benches/offset.sp runs on 30 samples of the
       extracted netlist in every sign-off, and ``make mc500`` on 500.
     - tests/test_sizing.py (``test_budget_against_a_hand_calculation``,
       ``test_growth_takes_the_greatest_share``); ``make check-offset``;
       the offset row on the extracted netlist at tt, 30 samples.
   * - R3
     - The tail sized at ff and -40 C leaves M3 in triode at an input of
       1.4 V at ss and 125 C.
     - high
     - The gm/ID correction sizes M3 for a 1.30 V floor at each of the five
       corners, with VGS1 at the pair's real source voltage and the 50 mV
       margin on M3, and keeps the widest. The floor binds at ss and
       -40 C, not at ss and 125 C as the finding expected, because the
       threshold of M1 is 0.2 V higher there.
     - the op row on the extracted netlist at 1.4 V and all five corners,
       including ss_3v0_m40c.
   * - R4
     - The cascode bias ignores the body effect of M6 to M9, which sit 0.2 V
       to 0.3 V off their body, so M4 and M5 lose their margin.
     - high
     - The sweeps carry VSB from 0 V to 1.0 V. ``clue size`` sizes MB5 and
       MB7 from the tables, with the body effect of M7 and M9, for the
       greatest least margin of both devices of each stack over the five
       corners (67 mV and 62 mV by the tables). Every finger is 10 um
       wide, the swept width, because a narrower finger falls in another
       model bin and the tables then misjudge VSG7 by about 15 mV.
     - the op row on the extracted netlist at all five corners;
       tests/test_tables.py (``test_tables_hold_the_body_axis``).
   * - R5
     - Diode references sit at 1.0 V to 1.2 V while their copies run at 0.2 V
       to 0.6 V, so I3 and I4 come out 10 % to 25 % low and the cascode
       branches can cut off while slewing.
     - medium
     - VPB1 comes from the wide-swing reference, with MB3 under MB8; MB8 is
       two units of the M6 size, so that MB3 runs near the VSD of M4. M3,
       MB1, M4, M5 and MB3 have L = 2 um, and I3 and I4 are whole units.
       ``clue check-prediction`` holds I3, I4 and I6 within 10 % on the
       corrected sizes (0.8 %, 1.3 % and 2.5 %), and ``clue check-slewing``
       finds the starved cascode at 30 % to 41 % of its quiescent current
       while the output slews at three corners.
     - tests/test_netlist.py (``test_wide_swing_reference_sits_under_mb8``,
       ``test_tail_current_is_eight_reference_units``),
       tests/test_design.py (``test_long_devices_keep_two_microns``),
       ``make check-prediction`` and ``make check-slewing``.
   * - R6
     - A tail-halved fault planted in the unit that M3 shares with MB1 scales
       the whole bias network and leaves I3 unchanged.
     - medium
     - The tail is its own table in design/ota.toml, with its own width.
     - tests/test_design.py
       (``test_tail_is_eight_units_of_its_own_field_at_the_reference_size``);
       tests/faults/tail_halved.patch halves that field alone, and the two
       fault entries tail_halved_rise and tail_halved_fall of the sign-off
       must fail spec:slew_rise and spec:slew_fall; tests/test_faults.py
       (``test_tail_halved_fault_halves_the_tail_current_alone``) holds the
       patched tail near half of its 80 uA with the reference still at
       10 uA.
   * - R7
     - The gm/ID correction erases a swap of KN and KP, so the prediction
       check cannot see it after correction.
     - medium
     - ``clue check-prediction`` runs the square-law sizes and the corrected
       sizes and fails when either run misses. The swap shows in the
       square-law run, where M4 to M11 miss their claimed VDSAT by 42 % to
       61 %.
     - the kn_kp_swapped fault entry of signoff/ota.toml
       (``make check-prediction``); tests/test_sizing.py.
   * - R8
     - The CI budget does not close on 2 cores on paper.
     - medium
     - CI is timed on 8 cores and on 2 cores at this landing.
     - CI time
   * - R9
     - The UGB at the slow corner was sized for 3 pF while the output node
       carries about 3.4 pF.
     - medium
     - The gm/ID correction sizes M1 for 23 MHz, the 20 MHz row and its
       15 % margin, into 3.4 pF at each corner and keeps the widest, which is
       ss and 125 C (70.7 um, rounded to 80 um).
     - the ugb row on the extracted netlist at ss_3v0_125c.
   * - R10
     - MB6, a pfet, was placed in an NMOS row.
     - low
     - MB6 sits in row 1, in the n-well, beside MB3.
     - drc and lvs of every sign-off run; tests/test_layout.py
       (``test_pfets_sit_in_the_wells_and_mb6_among_them``).
   * - S1
     - Only the 3 pF load compensates the OTA, but in the neuron OUT sees
       about 0.65 pF, so the loop would cross near 75 MHz with about 30 deg
       and ring after each reset.
     - high
     - The case holds: the ac bench at 0.65 pF on the extracted netlist gives
       less phase margin than the 60 deg row (Folded-cascode OTA, Light loads). The
       port table now states 3 pF as the least load. The neuron is not built
       yet; its rows carry the rule that a grounded MIM capacitor at OUT
       brings the load to 3 pF or more and that its loop gain is run while
       integrating and in reset.
     - open (clue:neuron-sizing, clue:neuron-study)
   * - S2
     - The crossings were to be closed by the op bench, a DC run that sees no
       capacitance and no dynamic row.
     - medium
     - The transistor crossings ss at -40 C and 3.0 V and ff at 125 C and
       3.0 V are corners of signoff/ota.toml, so every row but the offset,
       which is taken at tt, runs there in each sign-off. The MIM crossings
       belong to the neuron, which is not built.
     - every row but the offset at ss_3v0_m40c and ff_3v0_125c; open for
       the neuron (clue:crossings).
   * - S3
     - A Verilog-A view with a fixed pole and a fixed slew rate agrees with
       the extracted netlist at 3 pF and nowhere else.
     - medium
     - Not built yet; the view's row carries the rule that the output is a
       transconductance limited to I3 into the output resistance and the
       OTA's own capacitance, compared at a second load and with a resistive
       load.
     - open (clue:view:veriloga)

Design review of the neuron plan
================================

Findings N1 to N5 were raised against the neuron's plan and its
specification table before the neuron was built, from cases worked with the
kit's models on a schematic probe. No limit of the neuron's table was eased
for them. The table below keeps each finding, the fix as built, and the test
or sign-off run that covers it.

The sign-off figures named below are those of the runs recorded in
Leaky integrate-and-fire neuron (Sign-off), on the neuron's schematic, and
you can repeat them with the commands named there.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - N1
     - With 10 uA bias units and I3 = 30 uA, the OTA's folds take 80 uA and
       its bias network and reference 40 uA, so the 120 uA supply row is
       spent before the comparator and the timer add about 10 uA.
     - high
     - The neuron's targets set a 5 uA reference unit. ``clue size`` hands
       the OTA only what the comparator, timer and leak leave of the row,
       each branch counted by its aspect ratio, then adds the OTA's supply
       at its most to those branches (118.9 uA of the row in this design)
       and refuses a neuron over its row before it writes anything, with one
       line that names the current of each part.
     - tests/test_sizing_neuron.py
       (``test_the_neuron_just_over_its_row_is_refused``,
       ``test_the_run_refuses_a_neuron_over_its_row_before_writing``,
       ``test_every_branch_copies_by_aspect``); the fault
       neuron_supply_never_refused of signoff/neuron.toml; the
       supply_current row at all seven corners, 114.0 uA to 115.1 uA.
   * - N2
     - A leak sized at the lowest current that the study counts stops the
       neuron there. With 1 nA in and 1 nA of leak at threshold, OUT stalls
       short of the threshold and no spike comes.
     - high
     - The leak at threshold is leak_share (0.3) of the study's lowest
       current (0.3 nA) at three sigma of the spread of MLK over its
       replica MLR. ``clue size`` works out that spread from the kit's
       mismatch coefficient and the gm/ID of the tables at the leak's own
       current and body voltage (17.4 %) and writes ILEAK as 0.0591 nA.
     - tests/test_sizing_neuron.py (``test_the_leak_by_hand``,
       ``test_a_longer_replica_draws_less_sigma``,
       ``test_the_leak_at_threshold_takes_the_tables_at_its_own_bias``,
       ``test_a_threshold_over_the_swept_body_takes_the_top_of_the_sweep``);
       the fault neuron_leak_mismatch_dropped of signoff/neuron.toml; the
       rate_1n row at all seven corners, 0.880 kHz to 1.138 kHz. Over the
       30 mismatch samples of the neuron study the 1 nA rate spreads by a
       sigma/mean of 0.0130 (Leaky integrate-and-fire neuron, Study).
   * - N3
     - The reset error read at the reset's edge depends on the time step.
       At ss_3v0_125c with a starved OTA it read 37.6, 37.6 and 14.4 mV on
       three resets at the default step, and 21.7 mV to 21.9 mV with a 1 ns
       step.
     - medium
     - benches/lif.sp reads OUT less MEM 5 ns after each reset has ended,
       once the switch is fully open, on the resets of the second to fifth
       spikes, and averages them. The 100 nA run and the 1 uA run of
       benches/lif_1u.sp hold the step to 1 ns. Each lif bench starts in a
       reset, through .ic on Q and CT, and uses Gear's method, because the
       trapezoidal rule rang on the logic's edges with long steps and
       miscounted the 1 nA rate.
     - tests/test_lif_bench.py; reset_error/schematic at all seven
       corners, 5.36 mV to 7.78 mV. The locked row now names the next
       ramp's start extrapolated back to the switch's opening, which the
       bench does not read yet (signoff/pending).
   * - N4
     - In a neuron of one cell the membrane and the OTA's inverting input
       are one net and the timer drives the switch, so no bench can insert
       Tian's probe or hold the switch closed.
     - medium
     - The integrator is a cell of its own (the OTA with its grounded MIM,
       the membrane capacitor, the switch and the leak), with INN, MEM, SW
       and SWB as ports. The neuron joins INN to MEM, and benches/loop.sp
       puts the probe between them and holds the gates open and then
       closed. ``clue size`` predicts both states, with the closed switch's
       resistance into the capacitance on MEM as a pole of the feedback
       path, and MSP is 8 um wide for that pole.
     - tests/test_netlist_neuron.py
       (``test_subcircuits_come_in_order_with_their_ports_in_order``,
       ``test_every_instance_joins_the_nets_of_the_circuit``);
       tests/test_sizing_neuron.py
       (``test_the_phase_margin_with_a_feedback_pole_by_hand``,
       ``test_the_feedback_poles_by_hand``,
       ``test_a_switch_pole_that_takes_the_closed_loop_under_60_deg_is_refused``);
       the fault neuron_feedback_pole_dropped of signoff/neuron.toml; the
       loop bench's pm_integrate and pm_reset rows at all seven corners,
       70.7 deg to 75.1 deg and 66.8 deg to 71.9 deg.
   * - N5
     - The study would compare the neuron with the Verilog-A model of the
       3 pF OTA, whose tail carries 80 uA against the neuron OTA's 30 uA.
       The rate curves can still agree, because the timer and not the OTA
       sets the reset time, and would seem to confirm the wrong model.
     - medium
     - ``clue model --neuron`` writes views/ota_neuron.va from the neuron
       OTA's own schematic runs at tt with its 5 uA reference and the
       171.4 fF that the neuron puts on OUT, and
       ``clue check-model --neuron`` holds it there, at twice that load and
       with 100 kohm, before ``make neuron-study-model`` uses it. At the
       neuron's load the 3 pF OTA's set gives a UGB of 129.6 MHz and slew
       rates of 174 V/us and 148 V/us against 33.8 MHz, 38.0 V/us and
       30.1 V/us on the schematic, and still gives rates within 1.1 % of
       the transistor level.
     - tests/test_model_neuron.py
       (``test_the_3_pf_set_misses_the_neurons_ota_at_its_load``,
       ``test_each_parameter_follows_the_neurons_own_run``); the fault
       model_neuron_from_3pf of signoff/neuron.toml; ``make
       check-model-neuron`` in ``make test``.

Found while the neuron study was run
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - N6
     - clue's own ngspice runs go without the kit's start-up file, which
       selects the HSPICE compatibility mode (``ngbehavior=hsa``) that the
       kit's models are written for and that signoff runs in. The same
       study deck gave 1867.6 kHz without the mode and 1845.4 kHz with it
       at ff_3v6_125c and 2 uA (1.2 %), and 0.8907 kHz against 0.8781 kHz
       at ss_3v0_m40c and 1 nA (1.4 %). The neuron OTA's ac and step decks
       at tt differ by 0.10 dB and 0.7 % at most. A seed also draws another
       mismatch sample in each mode.
     - medium
     - ``clue neuron-study`` writes the kit's start-up file into each run
       folder, so its rates and mismatch samples are those of the mode
       that signoff uses, and its 100 nA spread equals the sign-off's
       rate_spread. The other runs of clue/spice.py still go without it,
       and their committed figures (the prediction, the offset check, the
       model checks) were not rerun in that mode.
     - open for clue/spice.py; tests/test_neuron_study.py
       (``test_the_short_study_runs_end_to_end`` reads the mode from each
       run's log, and
       ``test_the_kit_start_up_file_missing_or_without_its_mode_fails``).
