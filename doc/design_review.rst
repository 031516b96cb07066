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
     - ``cabix size rcv2`` refusing the old topologies with corner and
       millivolts, ``rcv_ac`` node voltages at all seven corners and
       ``rcv_eye`` at ss_cold and ff_hot. Not built yet. Pending as
       ``cabix:review:1`` and ``rx_tile:spec:eye_opening``.
   * - 2. RCV-1 in triode at ff_hot
     - major
     - At ff_hot the source of the RCV-1 pair falls to about 0.33 V while the
       load still sets the output common mode at 0.24 to 0.30 V, so the pair
       runs in triode. Lowering the output common mode to fit caps the gain
       near 1.8.
     - A half-circuit replica servoes the RCV-1 tail so that the output common
       mode tracks the source voltage less VDSsat plus 50 mV, capped at
       0.40 V. The sizer picks device, L and well tie from the corner LUTs.
     - A sizer unit test on the ff_hot and ss_cold tables and ``rcv_ac`` at
       ff_hot printing VS1 minus VOC1. Not built yet. Pending as
       ``cabix:review:2`` and ``rx_tile:spec:rcv1_gain``.
   * - 3. RCV-2 bandwidth and its load on RCV-1
     - major
     - Driving 50 fF at gain 5 and 350 MHz from 40 uA needs 27.5 S/A, above
       the 19 to 22 S/A the PMOS pair reaches at 125 C. A pair large enough
       puts 45 to 90 fF on the RCV-1 output and pulls its pole down to 170 to
       285 MHz.
     - RCV-2 is sized for its real load of about 20 fF (NAND2 input and
       wire). The RCV-1 bandwidth check counts the input capacitance of RCV-2
       from the LUT.
     - A unit test in which 50 fF at 40 uA reports no design point at 125 C
       and names the gm/ID ceiling, and ``cabix size rcv1 --check`` showing
       350 MHz or more at ss_hot and ff_hot. Not built yet. Pending as
       ``cabix:review:3``.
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
     - The ldo bench at the three 125 C corners in both EN states, a pass
       sizer test that fails below the floor and the ``pass_half`` fault run.
       Not built yet. Pending as ``cabix:review:4`` and
       ``rx_tile:spec:droop``.
   * - 5. Planted faults that could not be caught
     - major
     - Removing a guard ring also removes what the ring check looks for.
       Opening one of six parallel load strips raises the gain, and halving a
       whole mirror keeps its ratio and current.
     - Each row marker names the ring it needs, and a marked row without it
       fails. ``load_open`` is split into a layout plant that must fail LVS
       and a schematic and layout plant that must fail the gain row, and
       ``tail_half`` halves only the output device of the RCV-2 tail mirror.
     - Part built. The primitive tests show that a GuardRing is a closed ring
       of tap around the cell (``test_ring_is_closed_around_the_cell``) and
       that every DiffPair and Mirror finger row carries a marker naming the
       primitive, its finger pattern and the ring it requires
       (``test_marker_names_primitive_pattern_and_ring``). The ring,
       ``load_open`` and ``tail_half`` plants are not built yet. Pending as
       ``cabix:review:5``.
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
     - Part built. The kit tests show that a size outside the model bins
       fails at once and names the limit, for ``pfet_01v8_lvt`` at
       L = 0.30 um (``test_pfet_lvt_short_gate_names_the_limit``) and for
       ``nfet_03v3_nvt`` at L = 1.0 um
       (``test_native_long_gate_names_the_limit``). The sizers and the LUT are
       not built yet. Pending as ``cabix:review:6``.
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
       built. Our CI timing note records a two-core run of the first issue
       only (the primitives gallery). The tile runs are not built yet.
       Pending as ``cabix:review:7``.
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
     - An ``rcv_ac`` case with EN low that checks the OUT level and that no
       tail current reaches the pairs. Not built yet. Pending as
       ``cabix:review:9``.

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
     - Not built yet. Pending as ``rx_tile:spec:eye_opening`` and
       ``rx_tile:spec:eye_swing``, with their ``_mc`` rows.
   * - 2. No bench for LDO stability
     - major
     - The plan asks for 45 degrees of phase margin at every corner in both EN
       states, but no bench measures it. PSRR at 100 kHz and 10 MHz and a
       short droop transient can all pass while the main loop or the fast
       gate path rings or oscillates.
     - The ldo bench runs loop gain of the main loop and of the fast gate path
       at all seven corners, with EN low and high, at 0 and 400 uA external
       load, and fails below 45 degrees.
     - Not built yet. Pending as ``cabix:review:8`` and
       ``cabix:block:ldo``.
