Receiver
========

The receiver recovers near-ground-signalling data on DQ against VREF and
drives OUT at CMOS levels on the regulated rail VDDRX. It is the chain of the
reference paper's section II.A. RCV-1 is a PMOS pair with xhigh_po loads,
RCV-2 a native pair with a PMOS mirror load, and a NAND2 and an inverter
restore a full-swing edge and park OUT low when EN is low. This note covers
the blocks, their sizes, the bias loop, the layout, the ``rcv_ac`` bench and
the figures after extraction. The receiver as drawn fails row 2 of the
specification: it does not recover 500 Mb/s PRBS7 data, and its eye is
closed at tt, ss_cold and ff_hot (see Bandwidth).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDRX
     - supply
     - 1.2 V
     - every device of the receiver, and every n-well
   * - VSS
     - ground
     - 0 V
     - the loads, the bias strings and every p-tap
   * - DQ
     - input
     - 0 to 180 mV
     - data, gate of RCV-1's side A
   * - VREF
     - input
     - 90 mV
     - reference, gate of RCV-1's side B and of the replica pair device
   * - EN
     - input
     - VDDRX CMOS
     - high to receive, low to steer the tails into their dummy paths
   * - IBIAS
     - input
     - 10 uA sunk
     - bias reference into a PMOS diode on VDDRX
   * - OUT
     - output
     - VDDRX CMOS
     - recovered data, low with EN low

Design
------

Chain
~~~~~

.. code-block:: text

   DQ, VREF -> RCV-1 (PMOS pair, 1p41 loads)  OUTA, OUTB
            -> RCV-2 (native pair, PMOS mirror) OUT2
            -> output stage (PMOS on OUT2, NMOS load)  OUT3
            -> NAND2 (OUT3, EN) -> inverter -> OUT

- RCV-1 is a ``pfet_01v8_lvt`` pair, W 4 um, L 1 um, 48 fingers a side, with
  its n-well on VDDRX. Each output has one xhigh_po 1p41 segment of 8.225 um
  (12.2 kOhm at tt) to VSS. Its gain is about (gm/ID) x VOC1.
- RCV-2 is a native ``nfet_03v3_nvt`` pair, W 4 um, L 0.57 um, 6 fingers a
  side, on a ``pfet_01v8_lvt`` mirror, W 2 um, L 1 um, 32 fingers a side,
  with an 80 uA ``nfet_01v8`` tail on NB. The native pair's gate-source
  voltage near zero lets its tail node follow VOC1.
- The output stage is a PMOS of the mirror's device at a quarter of its
  fingers and an NMOS load of the tail's device at an eighth of its fingers,
  both at the mirror's and the tail's current density. Its trip point
  therefore sits on RCV-2's balanced output, VDDRX - VSG3, at every corner,
  and the systematic offset stays under 0.5 mV (against up to 20 mV with the
  NAND2 on OUT2 in the schematic study).
- The NAND2 and the inverters are LVT devices. Regular-threshold gates on
  1.2 V switch slowly at ss_cold.
- NB comes from IBIAS: a ``pfet_01v8_lvt`` diode on IBIAS mirrors 10 uA into
  an ``nfet_01v8`` diode, 5 uA a finger, which biases the OTA's tail, RCV-2's
  tail and the output stage's load.

Tail bias
~~~~~~~~~

RCV-1's tail current comes from replicas of its load resistor, so VOC1 does
not move with the resistor's process or temperature spread (design review,
findings 17 and 23). An OTA forces VDR = VSET across a replica string of
8 load segments, which a replica pair device (6 fingers, gate VREF, source
VSR) carries. A tracking string of 6 load segments from VSR to VSS draws a
current proportional to VSR, which is about VS1. The replica tail (4 fingers)
carries both currents, and the main tail (17 fingers, same gate) mirrors it:

.. code-block:: text

   VOC1 = 17 / 4 / 2 x RL x (VSET / Rrep + VSR / Rtrack)
        = 0.080 V + 0.354 x VSR

- VSET = VDDRX x 4 / 16, a tap of a 16-segment string on VDDRX.
- Every resistor is the load's own strip, so VOC1 is the same in the kit's
  view and with the xhigh_po temperature coefficients applied.
- VOC1 rises with VS1, from 0.249 V at ff_hot to 0.367 V at ss_cold, which
  keeps the pair 104 mV or more above its saturation edge at ff_hot and
  keeps RCV-2's pair out of triode at ss_cold.
- The OTA is a native pair (2 fingers a side) with a PMOS mirror load on
  VDDRX and a 10 uA tail on NB. Its output, PBIAS, drives both tails' gates.
- Two ``pfet_01v8_lvt`` switches steer the main tail's drain, TD1, into the
  pair's source (EN high) or into VSS (EN low). RCV-2's tail is steered the
  same way by two NMOS switches, into the pair or from VDDRX. The replica
  loop runs in both states, so the receiver's supply current changes only by
  the output stage and the buffer.

Loop compensation and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As first planned the loop had no compensation. The OTA's output sees about
1 pF of tail gates, the replica stage from PBIAS to VDR has a gain of about
30, and at schematic level the loop's phase margin was -2 to -30 degrees.
A Miller network from PBIAS to VDR splits the two poles: a MIM capacitor of
four 11 um units (about 1 pF) in series with one load segment (12.2 kOhm),
which moves the network's zero into the left half plane. At schematic level
1 pF alone gave 30 to 37 degrees and 1 pF with 10 kOhm gave 69 to 82
degrees. After extraction the margin is 63 to 119 degrees (row ``bias_pm``).

VSET comes from VDDRX and stands at zero tail current, so with no current
VDR sits below VSET and the OTA pulls PBIAS down. The loop starts by itself,
and the bench shows it from zero supply (row ``bias_start``).

Sizes
-----

``blocks/rcv1/sizes.toml`` is written by ``cabix size rcv1 --areq 2.5
--tail tracking --fingers 48`` (the tracking tail of doc/sizing.rst). The
sizer sizes the pair and the load from the tables and checks the headroom
rule and the gain in both resistor views. It writes the switches, the OTA
and the Miller network from its options as given.

``cabix size rcv2`` finds no point with RCV-2's pins (mirror L 1 um,
32 fingers, tail 16 fingers). The mirror's own capacitance holds the
bandwidth at 151 MHz at ss_hot against the sizer's 350 MHz. So
``blocks/rcv2/sizes.toml`` holds the sizes of the schematic study, pinned by
hand, and says so in its first line (``cabix:miss:rcv2_study_bandwidth``).
``blocks/nand_buffer/sizes.toml`` and ``blocks/receiver/sizes.toml`` are
chosen by hand too. No sizer covers the buffer or the IBIAS mirror.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Model
     - W x L (um)
     - Fingers
   * - RCV-1
     - input pair
     - pfet_01v8_lvt
     - 4 x 1
     - 48 + 48
   * - RCV-1
     - loads
     - res_xhigh_po 1p41
     - 1.41 x 8.225
     - 1 + 1
   * - RCV-1
     - main tail, replica tail
     - pfet_01v8_lvt
     - 4 x 1
     - 17, 4
   * - RCV-1
     - steering switches
     - pfet_01v8_lvt
     - 4 x 0.35
     - 4 + 4
   * - RCV-1
     - replica pair device
     - pfet_01v8_lvt
     - 4 x 1
     - 6
   * - RCV-1
     - replica, tracking and VSET strings, zero
     - res_xhigh_po 1p41
     - 1.41 x 8.225
     - 8, 6, 16, 1
   * - RCV-1
     - OTA pair, load, tail
     - nfet_03v3_nvt, pfet_01v8_lvt, nfet_01v8
     - 4 x 0.57, 2 x 1, 2 x 1
     - 2 + 2, 2 + 2, 2
   * - RCV-1
     - Miller capacitor
     - cap_mim_m3_1
     - 11 x 11
     - 4
   * - RCV-2
     - input pair
     - nfet_03v3_nvt
     - 4 x 0.57
     - 6 + 6
   * - RCV-2
     - mirror load
     - pfet_01v8_lvt
     - 2 x 1
     - 32 + 32
   * - RCV-2
     - tail, output stage load
     - nfet_01v8
     - 2 x 1
     - 16, 2
   * - RCV-2
     - output stage PMOS
     - pfet_01v8_lvt
     - 2 x 1
     - 8
   * - RCV-2
     - steering switches
     - nfet_01v8
     - 2 x 0.15
     - 1 + 1
   * - NAND buffer
     - NAND2, inverters
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 1 x 0.35 (inverter 2 x 0.35), 1 x 0.15
     - 1 each
   * - receiver
     - IBIAS mirror, NB diode
     - pfet_01v8_lvt, nfet_01v8
     - 2 x 1
     - 2 + 2, 2

Layout
------

Each block's ``layout.py`` draws its device groups as rows of our primitives
and joins them in one routing channel (``cabix.route.Channel``). The
receiver's script takes the rows of all three blocks and the IBIAS mirror
and routes them in one channel of its own, so the receiver is one flat
layout and not an assembly of the block layouts.

- Rows stand in two lines that face the channel. Each net with two
  terminals or more rises from each of its met2 tracks on a met3 column to a
  met4 line of its own, and the ports are labelled on met4. Columns that run
  beside each other never share an x, and a column keeps clear of met3 that
  its row draws itself. VDDRX and VSS lines are 1 um wide.
- Matched rows are primitives with markers: RCV-1's and RCV-2's pairs and
  the OTA pair are DiffPairs (ABBA repeated, dummies at both ends), the
  tails, RCV-2's load and the OTA load are Mirrors (common centroid), and
  the strips are one ResArray. Each stands in the guard ring that its
  marker asks for, nwell on VDDRX for PMOS and ptap on VSS for NMOS and the
  strips. Switches, the replica pair device and the logic are plain rows of
  our own transistors.
- One ResArray holds every xhigh_po strip of RCV-1: the zero's segment, the
  tracking string, load A, the replica string, load B and the VSET string,
  with a dummy at each end. The loads stand one strip from each end of the
  replica string, symmetric about it.
- The Miller capacitor is a MimArray whose TOP and BOT come down to two met2
  tracks along its lower edge, so it stands in the line above the channel.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Checked
   * - rcv1
     - 174.8 x 53.3 um
     - DRC, LVS, extraction; cabix check on 5 rows
   * - rcv2
     - 87.3 x 30.0 um
     - DRC, LVS, extraction; cabix check on 3 rows
   * - nand_buffer
     - 25.3 x 21.1 um
     - DRC, LVS, extraction; no matched row
   * - receiver
     - 309.4 x 54.0 um
     - DRC, LVS, extraction; cabix check on 9 rows

The LVS reference of each cell is xschem's netlist of its committed
schematic (``blocks/NAME/NAME.sch``), which the layout script writes with
``--schematic`` from its device records. A test of each block keeps the
committed schematic equal to what the script writes now.

The rcv_ac bench
----------------

``benches/rcv_ac.py`` is a command bench on the extracted receiver. signoff
runs it once per corner and once per mismatch sample. It writes its deck,
drives one ngspice process (one thread, the kit's HSPICE mode) through its
pipe and reads each result from a binary raw file.

.. list-table::
   :header-rows: 1

   * - Pin
     - Drive
   * - VDDRX
     - 1.2 V source of the bench, until the LDO exists
   * - DQ, VREF
     - each through 50 Ohm, VREF at 90 mV; DQ swept for the offset
   * - EN
     - 1.2 V, and 0 V in the EN-low case
   * - IBIAS
     - 10 uA sink

Operating point
~~~~~~~~~~~~~~~

The xhigh_po voltage coefficient can lead ngspice's gmin stepping to a false
operating point, so every point is seeded and checked.

- ``.nodeset`` of the main nodes at the study's values, then S1, VSR, OUTA,
  OUTB, VDR, VSET and PBIAS held to ranges with 50 mV or more to spare at
  every corner. A point out of range is solved again by source stepping. A
  point between the rails is measured if the other solve agrees or lands
  beyond the rails, so a planted fault gives failing figures. Otherwise the
  run fails and names the nodes.
- ``.ac`` solves its own operating point, which at tt_cold landed on a false
  one after a good ``.op`` (rcv1_gain 6700, rcv2_gain 0.026). Both gains
  must therefore agree within 10 % with the DC gains of the finest offset
  sweep, a straight-line fit over 0.9 mV or less about the crossing, and the
  ``.ac`` is solved again with gmin stepping, then source stepping, until
  they do. This also holds each gain to a second simulation at every run.
- The start-up transient at ss_hot stopped on a time step too small at the
  ramp's end. It is run again with 1 TOhm from every node to ground.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is taken
   * - offset_mv
     - DQ - VREF at the pins where OUT first crosses VDDRX/2, from three
       ``.dc`` sweeps of 11 points (VREF +/- 45 mV, then the step that
       crossed, twice), so within 0.045 mV
   * - rcv1_gain, rcv2_gain
     - abs(v(OUTA) - v(OUTB)) over v(DQ) - v(VREF), and abs(v(OUT2)) over
       abs(v(OUTA) - v(OUTB)), ``.ac`` at 1 MHz with DQ's source set to the
       crossing; at DQ = VREF where OUT never crosses
   * - rcv1_bw_mhz
     - -3 dB point of RCV-1's gain in the same ``.ac``, 1 MHz to 10 GHz,
       10 points a decade, with RCV-2 as its load
   * - vs1_v ... out3_v
     - ``.op`` at the balanced point
   * - margin_mv
     - VS1 - VOC1 - VDSsat of one RCV-1 pair finger
   * - supply_ua
     - current from the 1.2 V source at the balanced point; the output stage
       and the buffer sit at their trip points there, so it includes their
       crossover current
   * - en_low_*
     - ``.op`` with EN at 0 V: OUT, the summed drain currents of each pair's
       fingers, the supply current
   * - start_err_mv
     - larger difference of VS1 and VOC1 from their ``.op`` values at the end
       of 3 us, with VDDRX, EN and IBIAS ramped from zero over 1 us
   * - bias_pm_deg
     - phase margin of the bias loop, opened between the OTA's output devices
       and the tail gates, Middlebrook's voltage and current injections
       combined, ``.ac`` 1 kHz to 1 GHz
   * - \*_tc
     - the same figures in the tempco view

The start-up, the loop gain and the tempco view run in corner runs only.
signoff leaves ``SIGNOFF_SEED`` empty there and sets it in a mismatch run.

Tempco view
~~~~~~~~~~~

ngspice drops tc1 and tc2 of the xhigh_po body, whose value is an expression
of the voltage across it, and keeps the heads' own (design review,
finding 13). For every xhigh_po device of the extracted netlist the bench
writes ``l={L*(1+tcview*(F-1))}``, with F such that the body alone takes the
kit's body factor at the corner's sheet resistance and temperature. After
the kit view it runs ``alterparam tcview=1`` and ``reset`` in the same
process and measures again. The body's parasitic capacitance follows l,
which the view leaves as it is.
``test_tempco_view_gives_the_kit_coefficients_at_cold_and_hot`` holds the
resistance that ngspice gives to a hand calculation at ss_cold and ff_hot
within 0.5 %.

Results
-------

All figures are from ``signoff run signoff/rx_tile.toml`` on commit
0ec405a, on the receiver extracted by Magic, at the seven corners and
40 mismatch samples at tt.

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - rcv1_gain
     - at least 2.5
     - 2.782
     - ff_hot
     - 11.3 %
   * - rcv1_gain_tempco
     - at least 2.5
     - 2.731
     - ff_hot
     - 9.2 %
   * - rcv2_gain
     - at least 5
     - 6.334
     - ff_hot
     - 26.7 %
   * - rcv2_gain_tempco
     - at least 5
     - 6.323
     - ff_hot
     - 26.5 %
   * - rcv1_gain_mc
     - at least 2.5
     - 4.303
     - tt sample 40
     - 72 %
   * - rcv2_gain_mc
     - at least 5
     - 7.237
     - tt sample 24
     - 45 %
   * - offset_sigma
     - at most 8 mV
     - 1.705 mV
     - tt, 40 samples
     - 6.3 mV
   * - pair_margin, pair_margin_tempco
     - at least 90 mV
     - 104.6, 107.7 mV
     - ff_hot
     - 14.6 mV
   * - bias_pm
     - at least 45 degrees
     - 62.8
     - ff_hot
     - 17.8 degrees
   * - bias_start
     - at most 5 mV
     - 0.157 mV
     - tt_hot
     - 4.8 mV
   * - en_low_out
     - at most 0.06 V
     - 1.6 mV
     - ff_hot
     - 58 mV
   * - en_low_pair_current_rcv1, _rcv2
     - at most 0.1 uA
     - 0.17, 0.04 nA
     - ff_hot
     -

Every figure at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - rcv1_gain
     - 4.502
     - 5.696
     - 3.294
     - 6.058
     - 3.724
     - 5.259
     - 2.782
   * - rcv1_gain_tc
     - 4.500
     - 5.772
     - 3.222
     - 6.139
     - 3.634
     - 5.340
     - 2.731
   * - rcv2_gain
     - 7.421
     - 7.138
     - 6.986
     - 6.376
     - 7.089
     - 7.823
     - 6.334
   * - rcv2_gain_tc
     - 7.421
     - 7.143
     - 6.970
     - 6.370
     - 7.077
     - 7.834
     - 6.323
   * - rcv1_bw_mhz
     - 43.9
     - 44.5
     - 47.0
     - 39.1
     - 39.4
     - 51.3
     - 61.7
   * - offset_mv
     - 0.23
     - 0.23
     - 0.31
     - 0.32
     - 0.49
     - 0.14
     - 0.05
   * - offset_mv_tc
     - 0.23
     - 0.23
     - 0.31
     - 0.32
     - 0.49
     - 0.14
     - 0.05
   * - margin_mv
     - 283
     - 373
     - 159
     - 427
     - 212
     - 321
     - 105
   * - margin_mv_tc
     - 284
     - 371
     - 163
     - 423
     - 217
     - 319
     - 108
   * - vs1_v
     - 0.680
     - 0.790
     - 0.528
     - 0.858
     - 0.597
     - 0.722
     - 0.461
   * - voc1_v
     - 0.315
     - 0.348
     - 0.269
     - 0.367
     - 0.290
     - 0.328
     - 0.249
   * - vsr_v
     - 0.678
     - 0.782
     - 0.537
     - 0.848
     - 0.600
     - 0.718
     - 0.479
   * - vdr_v
     - 0.304
     - 0.301
     - 0.310
     - 0.301
     - 0.310
     - 0.300
     - 0.310
   * - vset_v
     - 0.300
     - 0.300
     - 0.300
     - 0.300
     - 0.300
     - 0.300
     - 0.300
   * - pbias_v
     - 0.591
     - 0.471
     - 0.765
     - 0.392
     - 0.686
     - 0.546
     - 0.840
   * - s2_v
     - 0.329
     - 0.299
     - 0.377
     - 0.273
     - 0.352
     - 0.322
     - 0.405
   * - x2_v
     - 0.641
     - 0.530
     - 0.793
     - 0.446
     - 0.712
     - 0.614
     - 0.872
   * - out2_v
     - 0.633
     - 0.521
     - 0.786
     - 0.434
     - 0.699
     - 0.608
     - 0.871
   * - out3_v
     - 0.611
     - 0.650
     - 0.670
     - 0.675
     - 0.709
     - 0.589
     - 0.631
   * - supply_ua
     - 181.0
     - 185.9
     - 189.0
     - 174.1
     - 168.6
     - 197.1
     - 217.6
   * - en_low_supply_ua
     - 172.5
     - 178.2
     - 165.4
     - 169.9
     - 158.5
     - 188.7
     - 175.1
   * - en_low_out_v
     - 7e-6
     - 4e-8
     - 5e-4
     - 3e-9
     - 1e-4
     - 1e-6
     - 1.6e-3
   * - start_err_mv
     - 0.077
     - 2e-4
     - 0.157
     - 8e-5
     - 0.005
     - 0.001
     - 9e-5
   * - bias_pm_deg
     - 75.3
     - 119.4
     - 66.9
     - 93.7
     - 72.6
     - 75.7
     - 62.8

- VDR follows VSET within 10 mV, the OTA's offset at the hot corners.
- OUT2 sits within 10 mV of X2, RCV-2's balanced output, and OUT3 near the
  buffer's trip point, so the offset is set by mismatch, not by the trip
  point.

Mismatch
~~~~~~~~

Forty samples at tt, same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - rcv1_gain
     - 4.490
     - 0.088
     - 4.303
     - 4.657
   * - rcv2_gain
     - 7.416
     - 0.075
     - 7.237
     - 7.564
   * - offset_mv
     - 0.317
     - 1.705
     - -2.205
     - 4.095
   * - margin_mv
     - 284.4
     - 8.6
     - 266.4
     - 301.2
   * - supply_ua
     - 184.8
     - 4.4
     - 176.7
     - 192.6

``make mc SAMPLES=200`` runs the same bench on more samples outside CI
(``signoff sim``), which prints each figure's range and sigma.

Offset budget
~~~~~~~~~~~~~

A hand estimate from the kit's mismatch coefficients (threshold
A / sqrt(W L) per finger, xhigh_po body 4.64 % / sqrt(W L)), each finger an
independent device as Magic extracts it, with the gains of the tt run. It is
not a run.

.. list-table::
   :header-rows: 1

   * - Source
     - Coefficient
     - At the input (sigma)
   * - RCV-1 pair, 48 fingers of 4 x 1 um a side
     - 10.89 mV um
     - 1.11 mV
   * - RCV-1 loads, 1.41 x 8.225 um, through ID / gm = 1 / 16 V
     - 4.64 % um
     - 1.20 mV
   * - RCV-2 pair, 6 fingers of 4 x 0.57 um a side, over rcv1_gain
     - 6.0 mV um
     - 0.51 mV
   * - RCV-2 mirror, 32 fingers of 2 x 1 um a side, through gm3 / gm1
     - 10.89 mV um
     - 0.15 mV
   * - output stage against the mirror
     - 10.89 mV um
     - 0.08 mV
   * - sum in quadrature
     -
     - 1.72 mV

The 1p41 loads keep their share near the pair's. The 40-sample sigma after
extraction is 1.70 mV, and the systematic offset 0.05 to 0.49 mV over the
corners.

Bandwidth
~~~~~~~~~

RCV-1's -3 dB point with RCV-2 as its load is 39 MHz at ss_hot and 62 MHz at
ff_hot after extraction, against the 350 MHz that the design review asks at
those corners (finding 3, ``cabix:miss:rcv1_bandwidth_with_rcv2``). The
load's 12.2 kOhm sees about 260 fF: the 48-finger pair's drains and overlap,
RCV-2's input and some 90 fF of wiring on each output. The pair runs in weak
inversion at about 0.5 uA a finger, so RL times its own drain capacitance
alone is some 1.5 ns, and neither a wider pair nor a smaller load at the same
density gets round it. A shorter pair is faster but loses rcv1_gain at
ff_hot (1.96 at L 0.5 um, 24 fingers, in the schematic study).

A schematic-level transient with a 64-bit pattern at 500 Mb/s, 180 mV, with
the chain's wiring estimated, recovered no open eye at the cold corners and
at ss_hot in any of the variants tried (48 or 24 fingers, L 1 or 0.5 um,
RCV-2's mirror at L 1 or 0.5 um, with and without the output stage). RCV-2's
output also slews slowly from the rail, since the output stage's PMOS gate
puts some 70 fF on it. These runs were scratch studies and are not in the
project. The drawn receiver, extracted, fails the same way at tt, ss_cold
and ff_hot. The eye is the next step of the receiver, and it starts from a
faster RCV-1 and RCV-2.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - tail_half
     - RCV-1's main tail at 8 fingers in the sizes file and both schematics
     - spec:rcv1_gain, 1.727 at ff_hot, four corners under 2.5
   * - load_open
     - load A's VSS end opened in the layout and both schematics
     - spec:rcv1_gain, 0.101 at ff_hot, all seven corners under 2.5
   * - load_open_layout
     - the same end opened in the layout only
     - lvs:receiver, a res_xhigh_po end missing on VSS
   * - pair_abab
     - RCV-1's pair drawn ABAB with no dummies
     - make check, FAIL symmetry, dummies
   * - ring_removed
     - RCV-1's pair without its n-well ring
     - make check, FAIL ring (marker asks nwell)

All five are caught in the same run. The patches are under ``tests/faults/``.

Tests
-----

- ``tests/test_block_rcv1.py``, ``test_block_rcv2.py``,
  ``test_block_nand_buffer.py``, ``test_block_receiver.py``: each block's
  devices against the plan, its committed schematic against the script and
  against xschem's netlist, ``cabix check`` on its GDS, and garbled or
  missing sizes.
- ``tests/test_rcv_ac.py``: the tempco view against the hand calculation,
  the netlist reader, the operating-point choice, corner and sample runs of
  the bench on the schematic-level receiver in ``tests/cases``, an open load
  that gives failing figures, and the review's findings 2, 12 and 17
  (``test_rcv1_at_ff_hot_keeps_its_margin_and_gain_in_both_views``) and 3
  (``test_rcv1_bandwidth_with_rcv2_is_350_mhz_at_the_hot_corners``, a listed
  miss).
- ``tests/test_measure.py``: the crossing, offset, gain, bandwidth,
  loop-gain, phase-margin and node readers against hand calculations, limits
  and garbled input.
- ``tests/test_route.py``: the channel router's joins, spacing and refusals.
