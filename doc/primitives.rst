Primitives
==========

Each primitive call returns a cell that writes one GDS, one SPICE subcircuit
with its ports in order and one xschem symbol. We draw every shape with
klayout.db from the rule table in ``cabix/pdk/sky130.py``. No kit macro or
PCell is used.

Design
------

A DiffPair or a Mirror is one finger row of one device.

- Each letter of the pattern is one finger. Neighbouring fingers share their
  diffusion where the nets allow it. Fingers of different letters can share
  only the source, so the row is cut into diffusion islands wherever a run of
  fingers would end on a drain next to another letter.
- A pattern that reads the same both ways is cut at mirrored places, so the
  gate positions stay symmetric about the centre.
- Dummies stand on islands of their own at both row ends. Gate, source and
  drain of every dummy are on the body, so LVS drops them as shorted devices.
- Row taps (``taps=True``) tie the body. They form a U of tap diffusion, one
  tap at each row end and a strip under the row, so no diffusion lies more
  than W plus 0.27 um from a tap (0.37 um for the native device). A finger
  wider than about 14.7 um would break the 15 um latch-up distance, so such
  a row is refused with taps and goes into a GuardRing instead. Inside a
  GuardRing that is the body contact, the row can go without taps.
- Gate nets run on met2 tracks above the row, source and drain nets on met2
  tracks below it. A net on both sides, such as the diode of a mirror, is
  joined by a met1 strap at the left end. Each track carries its port label
  on met2 at its left end.
- Every row carries a text label on layer 200/0 that names the primitive, the
  finger pattern read left to right with dummies as D, and the guard ring the
  row requires, for example ``cabix DiffPair pattern=DDABBADD ring=ptap``.

Sizes are checked before anything is drawn. The model bins of W per finger
and L come from the kit's model file, so a size that ngspice would refuse
fails at once and names the limit. L must lie on the 10 nm grid so that each
gate has its centre on the 5 nm grid.

The native ``nfet_03v3_nvt`` carries hvi, lvtn and the native marker (81/60)
over its row, which Magic needs to extract it under its own name. Its taps
stand 0.37 um from the diffusion, as the thick-oxide rule asks.

DiffPair
--------

``DiffPair(dev, w, l, nf, pattern, dummies=0, taps=True, ring=None)``

W and L are in um, nf is the number of fingers per side and the pattern
holds nf letters A and nf letters B. The default ring is ptap for an NMOS
pair and nwell for a PMOS pair, and ``ring="none"`` asks for none.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - DA
     - drain of side A
   * - DB
     - drain of side B
   * - GA
     - gate of side A
   * - GB
     - gate of side B
   * - S
     - common source
   * - B
     - body

Mirror
------

``Mirror(dev, w, l, ratio, pattern="common_centroid", dummies=0, taps=True, ring=None)``

The ratio is input to output in fingers. ``common_centroid`` builds a
palindrome, and where both counts are odd it doubles them first, so (1, 1)
is drawn ABBA and (1, 4) is drawn BBABB. ``interdigitated`` spreads the two
letters evenly and keeps no common centroid.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - diode-connected input, drain and gate of A and gate of B
   * - OUT
     - drain of the output B
   * - S
     - common source
   * - B
     - body

ResArray
--------

``ResArray(dev="res_xhigh_po", w=0.35, length=5.0, segments=6, dummies=True, connect="series", points=None, taps=True, ring=None)``

A row of equal xhigh_po strips side by side, 0.48 um apart (poly.9). W is
one of the kit's drawn widths, 0.35, 0.69, 1.41, 2.85 or 5.73 um, and any
other fails at once. The length is the body of one strip in um. The
default of 5 um makes the specification's call
``ResArray('res_xhigh_po', segments=6, dummies=True)`` a 0.35 um meander of
about 220 kOhm at tt by the hand calculation of the gallery's resistor row,
a bias resistor.

- Each strip follows the kit's construction. Poly runs the body and a
  2.08 um terminal at each end. The poly resistor id layer (66/13) covers the
  body only and ends on the licon slots. Each terminal holds the kit's count
  of 0.19 x 2 um licon slots (rpm.1g to rpm.1k) under li, mcons and met1.
  psdm, npc and urpm cover all strips.
- ``series`` joins alternate ends on met1, a meander from P at the bottom of
  the first strip to M. ``parallel`` joins every bottom terminal to P and
  every top terminal to M.
- ``points={"MID": 3}`` adds a port on the node after segment 3. Tap points
  exist only in a series array.
- With ``dummies=True`` a dummy strip stands at each end. A met1 plate covers
  each dummy from end to end and ties it to B, so LVS drops it as shorted.
- Row taps (``taps=True``) are two p+ substrate taps beside the outer strips.
  Without them the array goes into a ptap GuardRing, whose ring is then B.
  GuardRing treats the array as an NMOS row, and the marker asks for ptap
  unless ``ring`` says otherwise, for example
  ``cabix ResArray series pattern=DRRRRRRD ring=ptap``.
- Ports run on met2 tracks with their pins at the left end. P and the bottom
  nodes run below the array, M, the top nodes and B above it.
- urpm reaches half an implant spacing beyond the psdm at the terminals, so
  the implant of a ring beside the cell keeps its spacing.

The kit's model takes l as the body between the terminals. Magic reads the
body 0.08 um short at each end, where its terminal begins, and extracts
l + 0.16 um, so the extracted l equals the drawn body and the schematic's l.
The shortest body is 0.51 um. Magic holds the body it reads to the narrowest
width in both directions, so the lmin of 0.50 um in the kit's own device
generator fails Magic's DRC, as a 1p41 strip drawn by that generator at its
lmin showed.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - P
     - end of the first segment
   * - M
     - end of the last segment in series, the other end of every strip in
       parallel
   * - B
     - body: the substrate under the strips, the taps and the dummies
   * - each name in ``points``
     - node after the numbered segment

GuardRing
---------

``GuardRing(cell, kind="ptap" | "nwell")``

A closed ring of tap diffusion with licons, li1, mcons and met1 around a
primitive. Every met2 track of the cell runs through the ring to a pin
outside it.

.. list-table::
   :header-rows: 1

   * - Ring
     - Around NMOS
     - Around PMOS
   * - ptap
     - the ring is the body and ties to B
     - the ring is the substrate, a new port SUB, and the row needs its taps
   * - nwell
     - a separate n-well ring on a new port NW, and the row needs its taps
     - the n-well fills the ring, which is the body and ties to B

``deep_nwell`` is not built yet.

Gallery
-------

``signoff/primitives.toml`` lists the gallery of ``cabix/gallery.py``. It
spans the five devices, L at the ends of the model bins, odd and even finger
counts, ABBA and ABAB patterns, zero to two dummies per end, ratios 1:1, 1:2
and 1:4 and both ring kinds. DRC (the kit's KLayout deck and Magic's full
rules), LVS and extraction run on every cell at tt, ss_cold and ff_hot.

.. list-table:: Gallery cells, areas from ``signoff run signoff/primitives.toml`` in the CI run on commit b120c71
   :header-rows: 1

   * - Cell
     - Device
     - W x L (um)
     - Pattern
     - Dummies
     - Ring
     - Area (um2)
   * - dp_nlvt_abba_d2_ptap
     - nfet_01v8_lvt
     - 2 x 0.35
     - ABBA
     - 2
     - ptap
     - 65.1
   * - dp_plvt_ababab_nwell
     - pfet_01v8_lvt
     - 2 x 0.35
     - ABABAB
     - 0
     - nwell
     - 57.6
   * - dp_n_abab_d1_lmin
     - nfet_01v8
     - 1 x 0.15
     - ABAB
     - 1
     - row taps
     - 32.5
   * - dp_p_aabbbbaa_d1
     - pfet_01v8
     - 1 x 0.15
     - AABBBBAA
     - 1
     - row taps
     - 39.4
   * - dp_nvt_abba_d1_lmin
     - nfet_03v3_nvt
     - 5 x 0.5
     - ABBA
     - 1
     - ptap
     - 90.1
   * - dp_nvt_ab_lmax
     - nfet_03v3_nvt
     - 2 x 0.9
     - AB
     - 0
     - row taps
     - 29.0
   * - dp_nlvt_aba_bab_nwell
     - nfet_01v8_lvt
     - 1 x 0.5
     - ABABAB
     - 1
     - row taps and nwell
     - 114.6
   * - dp_plvt_abba_ptap
     - pfet_01v8_lvt
     - 1.5 x 1
     - ABBA
     - 1
     - row taps and ptap
     - 92.0
   * - mir_nlvt_1to1_cc_d1
     - nfet_01v8_lvt
     - 1 x 0.5
     - 1:1 common centroid
     - 1
     - row taps
     - 39.1
   * - mir_nlvt_1to2_id
     - nfet_01v8_lvt
     - 1 x 0.5
     - 1:2 interdigitated
     - 0
     - row taps
     - 28.6
   * - mir_nlvt_1to4_cc_d1
     - nfet_01v8_lvt
     - 2 x 1
     - 1:4 common centroid
     - 1
     - row taps
     - 77.5
   * - mir_plvt_1to4_id_nwell
     - pfet_01v8_lvt
     - 2 x 0.35
     - 1:4 interdigitated
     - 0
     - nwell
     - 54.2
   * - mir_n_1to2_cc_ptap
     - nfet_01v8
     - 1 x 0.15
     - 1:2 common centroid
     - 1
     - ptap
     - 45.6
   * - mir_p_1to1_id_d2
     - pfet_01v8
     - 0.42 x 0.15
     - 1:1 interdigitated
     - 2
     - row taps
     - 26.4
   * - mir_nvt_1to2_cc
     - nfet_03v3_nvt
     - 4 x 0.6
     - 1:2 common centroid
     - 1
     - row taps
     - 74.9

The ResArray cells span both connections, three widths, one to six segments,
a tap point, with and without dummies, and row taps or a ptap ring.
``res_xhpo_0p35_par3_d`` draws the shortest body.

.. list-table:: ResArray gallery cells, areas from ``signoff run signoff/primitives.toml`` on commit cfa0586
   :header-rows: 1

   * - Cell
     - W x L (um)
     - Connection
     - Dummies
     - Ring
     - Area (um2)
   * - res_xhpo_1p41_s6_d
     - 1.41 x 1.4
     - 6 in series
     - 1
     - row taps
     - 122.7
   * - res_xhpo_1p41_par4
     - 1.41 x 2
     - 4 in parallel
     - 0
     - row taps
     - 75.0
   * - res_xhpo_1p41_s2_ptap
     - 1.41 x 2
     - 2 in series
     - 0
     - ptap
     - 60.0
   * - res_xhpo_0p35_s5_d_mid_ptap
     - 0.35 x 3
     - 5 in series, MID after segment 2
     - 1
     - ptap
     - 92.7
   * - res_xhpo_0p35_par3_d
     - 0.35 x 0.51
     - 3 in parallel
     - 1
     - row taps
     - 39.4
   * - res_xhpo_5p73_s2_d
     - 5.73 x 1
     - 2 in series
     - 1
     - row taps
     - 180.7
   * - spec_resarray
     - 0.35 x 5
     - 6 in series
     - 1
     - row taps
     - 94.5

The gallery's own row is the extracted 1:4 mirror ``mir_nlvt_1to4_cc_d1``
(``nfet_01v8_lvt``, W 2 um, L 1 um). The bench ``benches/mirror_ratio.sp``
forces OUT to the diode's voltage and reads output over input current with
20 uA in. The row asks for 3.92 to 4.08.

.. list-table:: Mirror ratio from ``signoff run signoff/primitives.toml --only spec`` on commit b120c71
   :header-rows: 1

   * - Corner
     - Ratio
   * - tt
     - 4.0000
   * - ss_cold
     - 4.0000
   * - ff_hot
     - 4.0000

The extracted fingers are equal and the wires carry no resistance in this
extraction (parasitics "c"), so the ratio is four to the fifth digit. The row
guards against a wrong finger count or a broken diode connection, not
against mismatch.

The second row, ``resarray_ratio``, holds the extracted
``res_xhpo_1p41_s6_d`` against the kit. Its six 1.4 um segments in series
come to about the RCV-1 load. ``benches/resarray_ratio.sp`` puts 0.1 V
across the array and across six of the kit's
``sky130_fd_pr__res_xhigh_po_1p41`` with l = 1.4 um in series, body on 0,
and reads each resistance as voltage over current. The row asks for a ratio
of 0.99 to 1.01.

.. list-table:: Resistor array from ``signoff run signoff/primitives.toml`` on commit cfa0586
   :header-rows: 1

   * - Corner
     - Array (Ohm)
     - Kit chain (Ohm)
     - Ratio
   * - tt
     - 12698.9
     - 12699.0
     - 0.999996
   * - ss_cold
     - 14559.4
     - 14559.5
     - 0.999996
   * - ff_hot
     - 10691.5
     - 10691.5
     - 0.999996

A hand calculation from the kit's files gives the tt value.

- The sheet resistance is 2000 Ohm per square,
  ``sw_sky130_fd_pr__res_xhigh_po_rs`` in
  ``libs.tech/combined/continuous/parameters_res_nom.spice``.
- The subcircuit ``sky130_fd_pr__res_xhigh_po`` in
  ``libs.tech/combined/continuous/models_resistors.spice`` makes the body
  Rs (l - 0.0592) / (w - 0.056), 1980.5 Ohm, and each terminal
  188.2 / (w - 0.056 + 1.41), 68.1 Ohm.
- Six segments give 6 x (1980.5 + 2 x 68.1) = 12700 Ohm. The bench reads
  0.01 % less, from the terminals' temperature coefficient between 25 C and
  27 C and from the voltage coefficient.

The ss_cold and ff_hot values follow from the sheet resistance of 2300 and
1700 Ohm per square and the terminal factor of 1.125 and 0.875 in the kit's
high and low resistor files, with the terminals' temperature coefficient.
ngspice leaves out the body's coefficient (see the architecture's note on
the resistor), so these values hold process spread only in the body. Magic
writes some strips with r0 and r1 the other way round, and the model's
substrate term reads the voltage at r1, which moves the ratio in the sixth
digit. The row catches a wrong extracted length or width, a missing or
extra segment and a dummy on a signal net. It does not see wire resistance.

The fault ``tests/faults/mirror_short_output.patch`` drops one output finger
from the common-centroid mirror in layout and schematic alike. LVS still
matches, and the ratio row must fail.

Limits of what is checked
-------------------------

- Magic's extraction gives no diffusion length to the models, so the ratio
  row sees no stress effect of the island cuts. It measures the wiring and
  the geometry of the fingers only.
- The primitives are not simulated with mismatch.
- The resistor row runs without the body's temperature coefficient, as
  ngspice does with the kit's model.
- Antenna rules are not run.
