Design review table
===================

This table follows the design review of the architecture. In that review three
reviewers read the requirements and the plan and worked concrete cases by hand,
with no simulation. We give one row per finding with its failing case, the fix
we took into the plan and the test or run that covers it. A test that is not
built yet is named by its row in the sign-off pending list.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 8 28 26 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1. Receiver chain without a DC operating point
     - blocker
     - With a PMOS input pair and an NMOS mirror on RCV-2, the first pair has
       0.00 V across it at tt, and the ss_cold and ff_hot windows miss each
       other by about 0.35 V. At ff_hot the high level of RCV-2 (about 0.45 V)
       stays below the NAND2 trip point.
     - RCV-2 takes a native ``nfet_03v3_nvt`` input pair, so its tail node
       follows the input common mode. The sizer solves the whole chain at all
       seven corners together and places the NAND2 trip point above the low
       level of RCV-2.
     - Part built. ``cabix size rcv2 --topology lvt`` and ``--topology
       complementary`` exit non-zero and name the corner and the missing
       millivolts (``test_old_topologies_have_no_point``), and the native run
       prints why both have no point
       (``test_native_run_says_why_the_others_have_no_point``). ``rcv_ac``
       prints the node voltages at the balanced point, ``vs1_v`` to ``out3_v``,
       at all seven corners in ``signoff run signoff/rx_tile.toml`` on commit 0ec405a.
       They appear in signoff's ``spec/values.csv`` and in
       ``doc/receiver.rst``. ``rcv_eye`` at ss_cold and ff_hot is not built
       yet. Pending as ``cabix:review:1`` and ``rx_tile:spec:eye_opening``.
   * - 2. RCV-1 in triode at ff_hot
     - major
     - At ff_hot the source of the RCV-1 pair falls to about 0.33 V while the
       load still sets the output common mode at 0.24 to 0.30 V, so the pair
       runs in triode. Lowering the output common mode to fit caps the gain
       near 1.8.
     - A half-circuit replica servoes the RCV-1 tail so that the output common
       mode tracks the source voltage less VDSsat plus 50 mV, capped at
       0.40 V. The sizer picks device, L and well tie from the corner LUTs.
     - Built. The RCV-1 sizer on the ff_hot and ss_cold tables prints VS1 minus
       VOC1 and the pair's margin for a point that holds
       (``test_finding_2_point_that_holds_prints_vs1_minus_voc1_and_margin``)
       and names ff_hot for a VOC that leaves it in triode
       (``test_finding_2_voc_that_leaves_ff_hot_in_triode_names_ff_hot``).
       ``rcv_ac`` on the schematic-level receiver at ff_hot keeps the pair's
       margin at 90 mV or more and ``rcv1_gain`` at 2.5 or more in both views
       (``test_rcv1_at_ff_hot_keeps_its_margin_and_gain_in_both_views`` in
       ``tests/test_rcv_ac.py``). After extraction the rows ``pair_margin`` and
       ``rcv1_gain`` pass at all seven corners in ``signoff run
       signoff/rx_tile.toml`` on commit 0ec405a, and the pair keeps 104.6 mV of
       VS1 - VOC1 - VDSsat at ff_hot.
   * - 3. RCV-2 bandwidth and its load on RCV-1
     - major
     - Driving 50 fF at gain 5 and 350 MHz from 40 uA needs 27.5 S/A, above
       the 19 to 22 S/A the PMOS pair reaches at 125 C. A pair large enough
       puts 45 to 90 fF on the RCV-1 output and pulls its pole down to 170 to
       285 MHz.
     - RCV-2 is sized for its real load of about 20 fF (NAND2 input and
       wire). The RCV-1 bandwidth check counts the input capacitance of RCV-2
       from the LUT.
     - Part built. 50 fF under a 40 uA cap reports no design point at the three
       125 C corners and names the gm/ID ceiling
       (``test_50_ff_under_40_ua_has_no_point_at_125_c``). With RCV-2 as its
       load, RCV-1's -3 dB point from the bench's ``.ac`` after extraction is
       39 MHz at ss_hot and 62 MHz at ff_hot in ``signoff run
       signoff/rx_tile.toml`` on commit 0ec405a, short of 350 MHz. The same check on the
       schematic-level receiver
       (``test_rcv1_bandwidth_with_rcv2_is_350_mhz_at_the_hot_corners``) stays
       in as a listed miss beside the sizer's
       (``test_rcv1_bandwidth_with_the_sized_rcv2_is_350_mhz_at_the_hot_corners``).
       ``cabix size rcv2`` finds no point for the drawn RCV-2 at 350 MHz, so
       its sizes are pinned by hand and
       ``test_committed_rcv2_sizes_are_what_the_command_writes`` is a listed
       miss too. Pending as ``cabix:review:3``,
       ``cabix:miss:rcv1_bandwidth_with_rcv2`` and
       ``cabix:miss:rcv2_study_bandwidth``.
   * - 4. LDO droop above 60 mV
     - major
     - At 125 C the 200 um native pass device is in moderate inversion, so a
       200 to 600 uA step moves its VGS by 60 to 68 mV. With EN low only the
       bleed flows and a 0 to 400 uA step needs about 100 mV, which no width
       can fix.
     - Droop is judged in both EN states, and with EN low the receiver
       currents are steered into a dummy on VDDRX. The pass width comes from
       the LUT at every corner, the native LUT starts at VGS = -0.6 V and a
       fast gate path is added.
     - Part built. ``cabix size pass`` with a 30 mV budget at the three
       125 C corners fails and names ss_hot and its step at the finger cap
       (``test_droop_budget_below_the_floor_fails``). The ldo bench in both
       EN states and the ``pass_half`` run are not built yet. Pending as
       ``cabix:review:4`` and ``rx_tile:spec:droop``.
   * - 5. Planted faults that could not be caught
     - major
     - Removing a guard ring also removes what the ring check looks for.
       Opening one of six parallel load strips raises the gain, and halving a
       whole mirror keeps its ratio and current.
     - Each row marker names the ring it needs, and a marked row without it
       fails. ``load_open`` is split into a layout plant that must fail LVS
       and a schematic and layout plant that must fail the gain row, and
       ``tail_half`` halves only the output device of the RCV-2 tail mirror.
     - Built. Each row's marker names the ring it requires
       (``test_marker_names_primitive_pattern_and_ring``), and ``cabix check``
       finds the ring in the geometry, not in the marker. Its tests hold a ring
       present, gapped by one grid step and absent for ptap and nwell
       (``test_closed_ring_of_the_named_kind_passes``,
       ``test_ring_with_a_one_grid_gap_fails``, ``test_ring_absent_fails``) and
       for deep_nwell (``test_deep_nwell_with_its_rings_passes``,
       ``test_deep_nwell_with_a_gap_in_one_ring_fails``,
       ``test_deep_nwell_absent_fails``). ``signoff run signoff/primitives.toml
       --only faults`` shows ``pair_abab`` and ``ring_removed`` caught by
       ``make check`` on gallery pairs. ``signoff run signoff/rx_tile.toml`` on
       main catches the five receiver faults. ``tail_half`` halves the output
       device of the RCV-1 tail mirror and fails ``spec:rcv1_gain`` with
       1.73 V/V at ff_hot and 4 corners outside. ``load_open`` fails the same
       row with 0.10 V/V at ff_hot and all 7 corners outside, and
       ``load_open_layout`` fails ``lvs:receiver``. On the receiver's RCV-1
       pair ``make check`` catches ``pair_abab`` (``FAIL symmetry, dummies``)
       and ``ring_removed`` (``FAIL ring (marker asks nwell)``).
   * - 6. Sizers and LUT without a defined failure
     - major
     - Some requests have no answer and the plan did not say what happens
       then. ``cabix size rcv1 --areq 2.5 --voc 0.6`` has no design point, a
       native lookup at negative VGS falls outside the table, L = 1.0 um is
       outside the ``nfet_03v3_nvt`` bins and Algorithm 3 never ends for
       Rreq = 0.
     - A sizer with no design point exits non-zero, names device, corner and
       millivolts and writes no sizes file. Bins are checked before ngspice
       starts, and Algorithm 3 has a finger cap and rejects a zero or
       non-numeric Rreq.
     - Built. ``cabix lut --dev nfet_03v3_nvt --l 0.35,1.0`` fails before
       ngspice starts (``test_native_lengths_outside_the_bins_fail_at_once``),
       as does ``--dev nokit`` (``test_unknown_device_fails_naming_it``). A
       lookup at a VDS outside the table names the axis and its range
       (``test_lookup_outside_the_table_names_the_axis``), a garbled table
       fails (``test_a_garbled_table_fails``) and a native lookup at
       VGS = -0.1 V returns a value
       (``test_native_table_reaches_negative_gate_voltage``). ``cabix size
       rcv1 --areq 2.5 --voc 0.6`` exits non-zero, names the device, the
       corner and the millivolts and writes no sizes file
       (``test_example_has_no_design_point_and_names_device_corner_and_millivolts``).
       ``cabix size pass --rreq 0``, ``-5``, ``abc`` and ``nan`` fail before
       any table is read (``test_bad_rreq_fails_before_any_table``), and the
       finger cap ends the loop (``test_finger_cap_names_the_corner_and_its_ron``).
   * - 7. CI time over budget
     - major
     - Counted from the limits file, CI takes 66 to 77 minutes. The ldo bench
       has 40 mismatch samples (47 runs, not 7), four fault plants re-extract
       the tile and stretch rows still run.
     - The budget is rebuilt from the limits file at 58 minutes by shortening
       the benches, never by dropping rows, corners or samples. Every issue
       that adds runs records a CI run pinned to two cores with the time of
       each step.
     - A ``taskset -c 0,1`` CI run with step times, under 60 minutes. Part
       built. Our CI timing note records two-core runs of the primitives
       gallery, of the tables and sizers (300 s on commit 0d26526) and of the
       receiver. The LDO and tile runs are not built yet. Pending as
       ``cabix:review:7``.
   * - 8. LDO loop figures that did not agree
     - minor
     - A 20 uA OTA on a 2 to 3 pF gate reaches 7 to 16 MHz, not 10 to 30 MHz,
       and 30 MHz leaves about 29 degrees of phase margin at ss_hot. MIM on
       the gate gains no PSRR at 10 MHz, where the native drain conductance
       leaves about 3 dB of margin.
     - Unity-gain frequency of 8 to 12 MHz below the light-load pole, MIM on
       VDDRX, and native L up to 0.9 um where the LUT shows less than 3 dB of
       margin.
     - Loop gain and phase margin by ``.ac`` in both EN states at ss_hot and
       ff_cold, and ``psrr_10m`` at ss_cold and ss_hot. Not built yet.
       Pending as ``cabix:review:8`` and ``rx_tile:spec:psrr_10m``.
   * - 9. OUT parks low, not high
     - minor
     - With EN low the NAND2 outputs 1 and the inverter after it drives OUT
       to 0, so OUT cannot park high as the plan said.
     - The port table says that OUT parks low.
     - Built. With EN low ``rcv_ac`` prints the OUT level and the summed drain
       currents of each pair, judged by the rows ``en_low_out``,
       ``en_low_pair_current_rcv1`` and ``en_low_pair_current_rcv2``. In
       ``signoff run signoff/rx_tile.toml`` on commit 0ec405a OUT stays at 1.6 mV or less
       and the pair currents below 0.2 nA.

Second review of the plan
-------------------------

A second review read the plan and the specification and simulated nothing.
Two cases stand for the plan. The severities in this table are our own grading.

.. list-table::
   :header-rows: 1
   :widths: 14 8 28 26 24

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1. Eye figures pass on wrong data
     - major
     - ``rcv_eye`` judges eye width and swing on OUT alone. A bit lost in every
       period (RCV-2 too slow for a lone 1 at ss_hot, so the NAND2 never
       trips) or an inverted OUT still gives a wide, full-swing eye.
     - The eye script samples OUT at the eye centre and compares all 127
       PRBS7 bits with the sent pattern at one fixed latency and true
       polarity. Any bit error sets both ``eye_ui_pct`` and ``swing_pct`` to
       zero.
     - Measurement unit tests with a waveform that misses one bit and with an
       inverted waveform, both giving zero, and ``rcv_eye`` at ss_hot. Not
       built yet. Pending as ``cabix:review:10``, ``rx_tile:spec:eye_opening``
       and ``rx_tile:spec:eye_swing``, with their ``_mc`` rows.
   * - 2. No bench for LDO stability
     - major
     - The plan asks for 45 degrees of phase margin at every corner in both EN
       states, but no bench measures it. PSRR at 100 kHz and 10 MHz and a
       short droop transient can all pass while the main loop or the fast
       gate path rings or oscillates.
     - The ldo bench runs loop gain of the main loop and of the fast gate path
       at all seven corners, with EN low and high, at 0 and 400 uA external
       load, and fails below 45 degrees.
     - The phase-margin rows at all seven corners and a measurement unit test
       on a two-pole loop whose margin is worked out by hand. Not built yet.
       Pending as ``cabix:review:8``, ``cabix:review:11`` and
       ``cabix:block:ldo``.

Findings of the feasibility runs and of the revised plan's review
-----------------------------------------------------------------

Two schematic-level studies ran the receiver and the LDO at all seven corners
on the kit's models, and a further review re-ran copies of their decks and
worked cases by hand. Findings 12 to 16 come from the studies, 17 to 21 from
that review, and 22 and 23 from a second round of the studies.

.. list-table::
   :header-rows: 1
   :widths: 14 8 28 26 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 12. Servo target on the saturation edge
     - major
     - Setting VOC1 to VS1 less VDSsat plus 50 mV leaves the RCV-1 pair
       where its output resistance collapses. Pairs at L 0.5 um held
       about 1.9 of gain at ff_hot whatever their width or current, and
       a pair at L 0.35 um sits in triode there.
     - RCV-1 takes ``pfet_01v8_lvt`` at L 1.0 um with its n-well on
       VDDRX. The servo stays a fallback whose target keeps 90 mV of
       margin.
     - Built. ``rcv_ac`` prints VS1 - VOC1 - VDSsat of the pair at every
       corner, held at 90 mV or more by the row ``pair_margin`` and at the six
       corners away from 27 C by ``pair_margin_tempco``. In ``signoff run
       signoff/rx_tile.toml`` on commit 0ec405a the tempco view keeps 107.7 mV at ff_hot.
       The schematic-level test and ``rcv1_gain`` at ff_hot are those of
       finding 2.
   * - 13. xhigh_po without its temperature coefficient
     - major
     - The kit writes the xhigh_po body as a resistor whose value is an
       expression, and ngspice drops the model's tc1 and tc2 on it. The
       load spread from ss_cold to ff_hot then shows as 1.35 where the
       kit's coefficients give about 2.0.
     - The receiver rows are also held at the six corners away from 27 C
       with the kit's coefficients applied to every xhigh_po device of
       the extracted netlist, as rows of our own at the same limits.
     - Part built. The kit's tc1 and tc2, read from its model file and applied
       to body and heads, match a hand calculation at -40 C and 125 C for 2000
       and 2300 Ohm/sq
       (``test_finding_13_tempco_view_against_the_hand_calculation``). The
       bench's rewrite of the xhigh_po lines gives the kit's coefficients in
       ngspice at ss_cold and ff_hot
       (``test_tempco_view_gives_the_kit_coefficients_at_cold_and_hot``). After
       extraction the rows ``rcv1_gain_tempco``, ``rcv2_gain_tempco`` and
       ``pair_margin_tempco`` pass at the six corners away from 27 C in
       ``signoff run signoff/rx_tile.toml`` on commit 0ec405a. The eye rows in the tempco
       view are not built yet. Pending as ``cabix:review:13``.
   * - 14. Narrow load strips and the offset row
     - major
     - A 12 kOhm load in 0p35 strips has about 0.6 um2 of body and about
       6 % sigma, which alone gives 6 to 7 mV of input offset against
       the 8 mV row.
     - The loads are 1p41 strips with about 1.4 % sigma, and the offset
       budget counts the loads through ID/gm.
     - Part built. ``offset_sigma`` is 1.70 mV over 40 samples after extraction
       in ``signoff run signoff/rx_tile.toml`` on commit 0ec405a, against the 8 mV row.
       The budget by source in ``doc/receiver.rst`` is a hand estimate from the
       kit's mismatch coefficients, not a run. Pending as ``cabix:review:14``.
   * - 15. Droop with EN low and the fast gate path
     - major
     - From a 10 uA bleed the 0 to 400 uA step droops 105 to 167 mV.
       From 250 uA the native's weak-inversion VGS step alone gives 51
       to 54 mV at 125 C, and the small-signal fast path hardly moves
       it.
     - The pass device always carries at least 250 uA. A standing load
       tops up the receiver, and EN low steers the tail currents into a
       matched dummy. Droop margin comes from the standing current or a
       capacitively coupled gate push.
     - Droop at the three 125 C corners in both EN states, with the
       worst droop and its margin in the datasheet. Not built yet.
       Pending as ``cabix:review:15`` and ``rx_tile:spec:droop``.
   * - 16. PSRR at 10 MHz of a plain follower
     - major
     - The native's intrinsic gain of about 14 at L 0.5 um rejects VIN
       by only about 23 dB. The feasibility design reached 18.5 dB at
       ss_hot, and a longer native loses about 0.3 V of threshold
       headroom across the L = 0.6 um bin edge.
     - More rejection at 10 MHz from loop gain, a cascode or a feed-
       forward, chosen by a study at all seven corners, with native L in
       0.5 to 0.6 um.
     - ``psrr_10m`` at every corner and 40 samples, at 250 and 650 uA.
       Not built yet. Pending as ``cabix:review:16`` and
       ``rx_tile:spec:psrr_10m``.
   * - 17. RCV-1 gain on the kit's own models
     - blocker
     - Judged on the kit's models as signoff runs them, the ff_hot load
       is 10.44 kOhm rather than 8.32, so VOC1 rises to 0.347 V, the
       pair keeps 24 mV of margin and the gain is 2.30 against 2.5.
     - The RCV-1 tail is biased from a replica of the load resistor, so
       VOC1 does not follow the resistor's spread in either view. The
       sizer checks headroom and gain in both views.
     - Built. In the sizer a replica tail keeps VOC1 equal in both views
       (``test_replica_tail_holds_voc_in_both_views``) and a mirrored tail puts
       the ff_hot VOC1 of the tempco view at 0.8 of the kit's
       (``test_mirror_tail_puts_ff_hot_voc_lower_in_the_tempco_view``).
       ``rcv_ac`` prints the gain and VS1 - VOC1 - VDSsat in both views
       (findings 2 and 12). In ``signoff run signoff/rx_tile.toml`` on commit 0ec405a
       ``rcv1_gain`` is worst at ff_hot with 2.78 and ``rcv1_gain_tempco`` with
       2.73, against 2.5.
   * - 18. pass_half and the droop row
     - major
     - Halving the native lowered droop at every corner run, since the
       weak-inversion VGS step does not depend on width. Only
       ``psrr_100k`` at ss_cold with 400 uA of external load failed.
     - The ldo bench prints PSRR as the worst of the standing load and
       400 uA more. The ``pass_half`` entry names ``spec:droop`` and
       stays a listed miss unless the final design shows otherwise, and
       a second entry names the row that a pre-run shows failing.
     - The ``pass_half`` pre-run and both fault entries. Not built yet.
       Pending as ``cabix:review:18`` and ``cabix:fault:pass_half``.
   * - 19. Drain-to-gate coupling and PSRR at 10 MHz
     - major
     - At 650 uA PSRR at 10 MHz improves as the native narrows, which a
       drain-conductance path alone would not do. Every 100 fF more from
       gate to VIN costs about 2 dB.
     - The PSRR study counts the gate-to-VIN capacitance. The gate net
       runs shielded from VIN by VSS, and its extracted capacitance to
       VIN is reported.
     - ``psrr_10m`` at every corner after extraction, and the extracted
       gate-to-VIN capacitance in the datasheet. Not built yet. Pending
       as ``cabix:review:19``.
   * - 20. Tile current with 350 uA standing
     - major
     - Holding 350 uA at ss_cold needs a dummy of about 240 uA, which
       puts the tile at 441 to 453 uA at ff_hot against the 450 uA row.
     - The standing load tops the receiver up to a fixed total near 250
       uA, and droop margin is sought from the gate push first.
     - ``tile_current`` at ff_hot in both EN states. Not built yet.
       Pending as ``cabix:review:20`` and ``rx_tile:spec:tile_current``.
   * - 21. CI budget without the tempco runs
     - minor
     - The tempco variants of ``rcv_ac`` and ``rcv_eye`` at six corners
       add about 2.2 minutes and take the budget to 60 minutes.
     - The corrected runs share the plain run's ngspice process where
       the bench allows, and each fault re-runs only its row.
     - A two-core CI run with each step's time. Part built. The ``rcv_ac``
       tempco view runs in the same ngspice process as the plain run, and our
       CI timing note gives signoff's time for the whole spec check. The
       ``rcv_eye`` tempco runs are not built yet. Pending as
       ``cabix:review:21``.
   * - 22. The cascoded pass device
     - major
     - A second native in series with a static replica gate bias raised
       PSRR at 10 MHz to 22.3 dB at ss_hot, but droop rose to 71.2 mV at
       ff_hot and PSRR at 100 kHz fell to 36.3 dB at ss_cold and 650 uA.
     - The study of PSRR at 10 MHz weighs a low-impedance gate buffer, a
       capacitive feed-forward and a cascode whose gate rises during the
       step, each at all seven corners with droop and PSRR at 100 kHz in
       the same table. After three recorded attempts out of reach, the
       row is printed unmet with its best figure.
     - The study's table in the LDO datasheet, and ``psrr_10m``,
       ``psrr_100k`` and ``droop`` at every corner after extraction. Not
       built yet. Pending as ``cabix:review:16``,
       ``rx_tile:spec:psrr_10m``, ``rx_tile:spec:psrr_100k`` and
       ``rx_tile:spec:droop``.
   * - 23. RCV-1 gain margin with a fixed VSET
     - major
     - With VSET at a quarter of VDDRX every row passed in both views,
       but RCV-1 gain at ff_hot was 2.54 and the ss_cold eye 60.5 % with
       the tempco applied, and ``tail_half`` missed its row by 3 %. One
       operating point at ss_cold was false.
     - VSET tracks VS1 and the pair grows to 48 to 64 fingers per side.
       The bias loop gets a start-up path and a loop-gain check, and
       every bench seeds its operating point and checks it for range.
     - Part built. VSET tracks VS1 and the RCV-1 pair has 48 fingers a side. In
       ``signoff run signoff/rx_tile.toml`` on commit 0ec405a ``rcv1_gain`` keeps 11 %
       over its limit at ff_hot (finding 17) and ``tail_half`` misses it by
       31 % (finding 5). The row ``bias_start`` holds VS1 and VOC1 within
       0.16 mV of their operating point after a start from zero supply. The
       bias loop as planned had no compensation and -2 to -30 degrees of phase
       margin at schematic level. A Miller network from PBIAS to VDR, 1 pF of
       MIM in four 11 um units in series with one 12.2 kOhm load segment, gives
       it 62.8 degrees at ff_hot and up to 119 degrees at the other corners
       after extraction (row ``bias_pm``). ``eye_opening`` in both views is not
       built yet. Pending as ``rx_tile:spec:eye_opening``.
