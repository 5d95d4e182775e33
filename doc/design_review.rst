Design review of the OTA plan
=============================

Two sets of findings were raised against the plan of the OTA before its
first layout. Findings R1 to R10 came from cases worked on a schematic of the
plan's square-law sizes. Cases S1 to S3 came from a reading of the plan and
the specification, without simulation; the table says which of them was run
here and what it showed. This table keeps each finding,
what was done about it, and the test or sign-off run that covers it. A finding
whose part is not built yet says so and stays in signoff/pending.

The sign-off figures named below come from ``signoff run signoff/ota.toml``
(signoff 1.6c) on the extracted netlist, as recorded in doc/ota.md.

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
     - Not built yet: the offset budget comes with the sizing tool, and the
       offset bench with its 30 mismatch samples is not written.
     - open (ota:spec:offset_sigma and clue:procedure in signoff/pending)
   * - R3
     - The tail sized at ff and -40 C leaves M3 in triode at an input of
       1.4 V at ss and 125 C.
     - high
     - The first cut gives M3 a VDSAT of about 0.2 V at tt, so that it keeps
       its margin at ss and 125 C; the sizing tool will size it there.
     - the op row on the extracted netlist at 1.4 V and all five corners,
       including ss_3v0_m40c; the tool's own sizing is open.
   * - R4
     - The cascode bias ignores the body effect of M6 to M9, which sit 0.2 V
       to 0.3 V off their body, so M4 and M5 lose their margin.
     - high
     - The first cut sets the reduced-aspect diodes MB5 and MB7 by schematic
       runs at tt, ss and ff and at -40 C and 125 C, and widens M6 and M7 so
       that the margin left in the 0.6 V above the output is larger. The VSB
       tables come with the device sweeps.
     - the op row on the extracted netlist at all five corners; the test that
       the tables hold VSB is open (clue:sweeps).
   * - R5
     - Diode references sit at 1.0 V to 1.2 V while their copies run at 0.2 V
       to 0.6 V, so I3 and I4 come out 10 % to 25 % low and the cascode
       branches can cut off while slewing.
     - medium
     - VPB1 comes from the wide-swing reference, with MB3 under MB8; MB8 is
       two units of the M6 size, so that MB3 runs near the VSD of M4. M3,
       MB1, M4, M5 and MB3 have L = 2 um, and I3 and I4 are whole units.
     - tests/test_netlist.py (``test_wide_swing_reference_sits_under_mb8``,
       ``test_tail_current_is_nine_reference_units``) and
       tests/test_design.py (``test_long_devices_keep_two_microns``);
       check-prediction and check-slewing are open.
   * - R6
     - A tail-halved fault planted in the unit that M3 shares with MB1 scales
       the whole bias network and leaves I3 unchanged.
     - medium
     - The tail is its own table in design/ota.toml, with its own width.
     - tests/test_design.py
       (``test_tail_is_nine_units_of_its_own_field_at_the_reference_size``);
       the fault entries are open (clue:fault:tail-halved).
   * - R7
     - The gm/ID correction erases a swap of KN and KP, so the prediction
       check cannot see it after correction.
     - medium
     - Not built yet: the prediction check comes with the sizing tool.
     - open (clue:prediction, clue:fault:kn-kp-swapped)
   * - R8
     - The CI budget does not close on 2 cores on paper.
     - medium
     - CI is timed on 8 cores and on 2 cores at this landing.
     - doc/ci.md
   * - R9
     - The UGB at the slow corner was sized for 3 pF while the output node
       carries about 3.4 pF.
     - medium
     - The first cut keeps M1 and M2 at 80/1 um, sized for the larger load;
       the sizing tool will set GB at ss and 125 C.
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
       less phase margin than the 60 deg row (doc/ota.md, Light loads). The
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
       3.0 V are corners of signoff/ota.toml, so every bench and row runs
       there in each sign-off. The step bench will run there once it is
       built. The MIM crossings belong to the neuron, which is not built.
     - the ac and op rows at ss_3v0_m40c and ff_3v0_125c; open for the step
       bench and the neuron (clue:crossings).
   * - S3
     - A Verilog-A view with a fixed pole and a fixed slew rate agrees with
       the extracted netlist at 3 pF and nowhere else.
     - medium
     - Not built yet; the view's row carries the rule that the output is a
       transconductance limited to I3 into the output resistance and the
       OTA's own capacitance, compared at a second load and with a resistive
       load.
     - open (clue:view:veriloga)
