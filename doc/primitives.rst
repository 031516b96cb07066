Primitives
==========

Each primitive call returns a cell that writes one GDS, one SPICE subcircuit
with its ports in order, one xschem symbol and one xschem schematic. We draw every shape with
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
  The label stands at the centre of the row's diffusion, halfway along the
  row and at half the finger width, where ``cabix check`` looks for the row.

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

W and L are in um and W is the width of one finger. nf counts the active
fingers of both sides, so it equals the pattern's length, and the pattern
holds as many A as B. The specification's call
``DiffPair(dev='pfet_01v8_lvt', w=2.0, l=0.35, nf=8, pattern='ABBAABBA', dummies=2)``
draws eight fingers, four per side, with two dummies at each end. The default ring
is ptap for an NMOS pair and nwell for a PMOS pair, ``ring="deep_nwell"`` marks
an NMOS row for a deep_nwell ring, and ``ring="none"`` asks for none.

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

``Mirror(dev="nfet_01v8_lvt", w=2.0, l=1.0, ratio=(1, 1), pattern="common_centroid", dummies=0, taps=True, ring=None)``

The defaults are the gallery's signed-off 1:4 mirror device, an LVT NMOS
finger of W 2 um and L 1 um, so ``Mirror(ratio=(1,4), pattern='common_centroid')``
draws that mirror. The ratio is input to output in fingers. ``common_centroid`` builds a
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

``GuardRing(around=None, kind="ptap" | "nwell" | "deep_nwell", name=None, opening=(5.0, 5.0))``

A closed ring of tap diffusion with licons, li1, mcons and met1 around a
primitive. Every met2 track of the cell runs through the ring to a pin
outside it, and a deep_nwell ring's tracks run through both of its rings.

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
   * - deep_nwell
     - a p+ tap ring on the isolated p-well ties to B, and an n-well ring
       over the deep n-well's edge is a new port NW
     - refused

A PMOS row has its own n-well, which would join the deep n-well and the NW
ring, so ``deep_nwell`` refuses it with a message, and it refuses an NMOS
cell that already sits in an nwell ring for the same reason.

Rings without a cell
~~~~~~~~~~~~~~~~~~~~

``GuardRing(kind=...)`` with no cell draws the ring around an empty opening,
5 x 5 um unless ``opening`` gives width and height in um. The ports are the
ring nets.

.. list-table::
   :header-rows: 1

   * - Ring
     - Ports
     - Least opening (um)
     - Set by
   * - ptap
     - SUB
     - 0.63
     - psdm hole, nsd.2
   * - nwell
     - NW
     - 1.82
     - n-well hole, nwell.2a
   * - deep_nwell
     - PW, NW
     - 0.63
     - psdm hole, nsd.2

A smaller opening is refused with the rule's name.

Deep n-well
~~~~~~~~~~~

We build the tub from the inside out.

- The p+ tap ring stands 0.4 um from the cell, as the ptap ring does. Inside
  the deep n-well it is the only tie of the isolated p-well, so the NMOS
  devices need no row taps.
- The n-well ring's hole keeps difftap.11 to the p+ tap ring, difftap.9 to
  the row's diffusion and, for the native device, hvi.5 to its thick-oxide
  diffusion and hvi marker.
- The deep n-well reaches nwell.6 beyond the hole, and the n-well ring
  nwell.5 beyond the deep n-well, so the ring straddles the deep n-well's
  edge as Magic's nwell.5a check asks.
- The n+ tap ring runs in the middle of the n-well ring, at least difftap.10
  inside its edges.

Placement is left to the block. Another deep n-well must stay dnwell.3 away
and an n-well on another net nwell.7 away from the deep n-well. The values
are in ``cabix/pdk/sky130.py``. The kit's KLayout deck numbers the deep
n-well width and spacing dnwell.1 and dnwell.2, and checks neither nwell.5
nor nwell.7. Magic checks both.

Magic extracts everything inside the n-well hole, with or without
diffusion over it, as one node, the isolated p-well. It takes the name of
the p+ tap ring's net, so the devices' body is B around a cell and PW
without one. The deep n-well and the n-well ring are NW. Magic extracts no
diode for the tub. Its junctions appear only as capacitances, and the
substrate under the tub, which these cells do not tap, is the node that
signoff calls untied_substrate.

.. list-table:: Tub capacitances from ``signoff run signoff/primitives.toml`` on commit 53e774a
   :header-rows: 1

   * - Cell
     - Isolated p-well to NW (fF)
     - NW to substrate (fF)
   * - dp_nlvt_abba_d2_dnw
     - 10.6
     - 16.2
   * - mir_nlvt_1to4_cc_d1_dnw
     - 15.6
     - 22.6
   * - dp_nvt_abba_d1_dnw
     - 15.8
     - 22.5
   * - spec_ring_deep_nwell
     - 6.3
     - 10.8

Views
-----

``cell.write(folder)`` writes four files per cell.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - NAME.gds
     - the layout
   * - NAME.spice
     - the subcircuit, ports in order, one kit subcircuit instance per device
   * - NAME.sym
     - xschem symbol of type subcircuit, pins in the order of the .spice
   * - NAME.sch
     - xschem schematic of the same devices and ports

The schematic places the kit's symbol of each device (``sky130_fd_pr`` under
``$PDK_ROOT/$PDK/libs.tech/xschem``) on a grid of six to a row, with the
device's attributes, which for a MOS are W, L, nf, mult and model. We read
the pin positions from the kit's .sym file each time a schematic is written,
so any kit symbol works, and each pin gets a short wire and a lab_pin that
names its net. Every port is an iopin, placed in port order and numbered with
``sim_pinnumber``. A cell records no port direction and its symbol declares
every pin inout. The writer stops with a message when a symbol file is
missing, when a device names a pin the symbol lacks or when it leaves one of
the symbol's pins unconnected.

A block schematic that places NAME.sym descends into NAME.sch beside it and
netlists the primitive as a .subckt with its devices.

``cabix.xschem.netlist`` netlists one schematic in batch with the kit's
xschemrc and a HOME of its own that holds an empty ``.xschem`` folder::

   xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
     --tcl "set undo_type memory; set spiceprefix 1; set lvs_netlist 1; set top_is_subckt 1" \
     -o OUT -N NAME.spice NAME.sch

- ``lvs_netlist`` takes each symbol's ``lvs_format``, which leaves out the
  junction areas, and writes the top level as a .subckt of its pins.
- The undo buffer in memory keeps xschem from exiting without a netlist when
  many runs share one HOME.
- A run that exits non-zero, writes no netlist or reports a symbol missing
  fails with xschem's message.

``tests/test_schematic.py`` netlists the schematic of every gallery cell and
compares it with the cell's .spice through ``cabix.netlist``. Both netlists
must agree in subcircuit name and port order, and each device in model, nets
in terminal order, W, L, nf and multiplicity (m, or the kit's mult where m is
left out). Numbers must agree to one part in 10^9. Stand-in devices for
res_xhigh_po_1p41 and cap_mim_m3_1 hold the writer for ResArray and MimArray
ahead of those primitives. ``tests/test_symbol.py`` netlists a block that
places a mirror's symbol and compares the mirror's .subckt in the block's
netlist with the mirror's .spice.

The kit's resistor symbols list pin M before P, so xschem writes the net of M
as the first terminal. A resistor's .spice line must follow the same order,
and the test fails a device that puts P first.

We don't check how the schematic is drawn (label overlaps, spacing). Sign-off
LVS still compares the layout with the .spice, not with the schematic's
netlist.

MimArray
--------

``MimArray(dev="cap_mim_m3_1", units=16, unit=(5.0, 5.0), dummies=False, name=None)``

The array is one capacitor of equal MIM units from TOP to BOT. unit is W x L
of one top plate in um, W along x. The default unit of 5 x 5 um is our own
choice, about 53 fF at tt. Only ``cap_mim_m3_1`` is built, and any other name
fails and names it.

- The rows and columns are the factor pair of the count nearest a square,
  with no more rows than columns. 16 units are drawn 4 x 4, 6 units 2 x 3, and
  a prime count is one row.
- One met3 sheet is the bottom plate of every unit. It reaches 0.43 um past
  the outer plates, room for a dummy's via3 cuts beside its plate.
- Each top plate (capm) carries via3 cuts at the least pitch, 0.14 um inside
  its edge, under a met4 plate. The met4 plates of neighbouring units are
  joined by 1 um straps along every row and every column.
- Neighbouring top plates stand 1.05 um apart, more than capm.2a asks. Magic's
  met4.5a takes the met4 within 0.4 um of a plate wider than 3 um as a halo,
  and a strap that holds two halos less than 0.4 um apart is a violation, so
  the met4 plates stand 1.2 um apart.
- With ``dummies=True`` a ring of dummy units surrounds the array. The met4
  plate of each dummy runs outward in a tab and drops to the sheet through
  via3, so both its plates are on BOT.
- The SPICE subcircuit has one line per active unit, such as
  ``XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1``, with the
  attribute names of the kit's symbol ``cap_mim_m3_1.sym`` (c0 on TOP).
  Magic extracts each dummy from BOT to BOT and LVS drops it as shorted, so
  dummies stay out of the subcircuit. We also ran LVS once with the dummies
  listed from BOT to BOT, and it matched them and passed as well.

A unit under the least top plate width of capm.1 in W or L fails at once and
names the rule, as does a unit off the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Function
   * - TOP
     - met4
     - top plates, pin on the plate of the lower left active unit
   * - BOT
     - met3
     - bottom plate, pin on the lower edge of the sheet

Gallery
-------

``signoff/primitives.toml`` lists the gallery of ``cabix/gallery.py``. It
spans the five devices, L at the ends of the model bins, odd and even finger
counts, ABBA and ABAB patterns, zero to two dummies per end, ratios 1:1, 1:2
and 1:4 and all three ring kinds. DRC (the kit's KLayout deck and Magic's full
rules), LVS and extraction run on every cell at tt, ss_cold and ff_hot.

The deep_nwell cells hold the receiver's LVT pair and mirror and a native
pair, and neither deck flags the native device inside the deep n-well. The
gallery also holds the specification's calls as typed, named ``spec_*``.
Three of them are rings without a cell, whose schematics hold no device, so
signoff's LVS refuses them and ``signoff/pending`` lists them. Their DRC and
extraction pass, and ``test_empty_ring_is_one_net_on_its_port`` checks their
nets instead.

.. list-table:: Gallery cells, areas from ``signoff run signoff/primitives.toml`` on commit 53e774a
and 1:4 and both ring kinds. The MIM arrays span four to sixteen units, the
least unit of 1 x 1 um, a unit longer than wide, a 2 x 3 array, and arrays
with and without a dummy ring. DRC (the kit's KLayout deck and Magic's full
rules), LVS and extraction run on every cell at tt, ss_cold and ff_hot.

.. list-table:: Gallery cells, areas from ``signoff run signoff/primitives.toml`` in the CI run on commit b120c71, the MIM arrays from the same command on commit 03062a6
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
   * - dp_nlvt_abba_d2_dnw
     - nfet_01v8_lvt
     - 2 x 0.35
     - ABBA
     - 2
     - deep_nwell
     - 120.1
   * - mir_nlvt_1to4_cc_d1_dnw
     - nfet_01v8_lvt
     - 2 x 1
     - 1:4 common centroid
     - 1
     - deep_nwell
     - 168.7
   * - dp_nvt_abba_d1_dnw
     - nfet_03v3_nvt
     - 4 x 0.9
     - ABBA
     - 1
     - deep_nwell
     - 169.4
   * - mim_4_1x1_d
     - cap_mim_m3_1
     - 1 x 1
     - 2 x 2 array
     - ring
     - none
     - 64.2
   * - mim_4_4x6
     - cap_mim_m3_1
     - 4 x 6
     - 2 x 2 array
     - 0
     - none
     - 137.8
   * - mim_6_3x2_d
     - cap_mim_m3_1
     - 3 x 2
     - 2 x 3 array
     - ring
     - none
     - 240.9
   * - mim_16_2p5x2p5
     - cap_mim_m3_1
     - 2.5 x 2.5
     - 4 x 4 array
     - 0
     - none
     - 196.3
   * - mim_16_5x5_d
     - cap_mim_m3_1
     - 5 x 5
     - 4 x 4 array
     - ring
     - none
     - 1303.9
   * - spec_mimarray
     - cap_mim_m3_1
     - 5 x 5
     - 4 x 4 array
     - 0
     - none
     - 576.5

The gallery's mirror row is the extracted 1:4 mirror ``mir_nlvt_1to4_cc_d1``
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

The MIM row ``mimarray_ratio`` runs ``benches/mimarray_ratio.sp`` on the
extracted ``spec_mimarray``, the specification's call. The deck drives the
array and sixteen kit devices of 5 x 5 um side by side at 1 MHz, each from its
own 1 V source with its bottom plate on ground, and reads C = Im(I) / (2 pi f V)
for each. The row asks for a ratio of 0.97 to 1.03.

.. list-table:: MIM array against sixteen kit units from ``signoff run signoff/primitives.toml`` on commit 03062a6
   :header-rows: 1

   * - Corner
     - Array (pF)
     - Kit units (pF)
     - Ratio
   * - tt
     - 0.9004
     - 0.8487
     - 1.0608
   * - ss_cold
     - 1.0332
     - 0.9816
     - 1.0526
   * - ff_hot
     - 0.7794
     - 0.7278
     - 1.0710

By hand at tt we get the kit's figure from two sources in the kit.

- The simulated model (``libs.tech/combined/continuous/models_capacitors.spice``)
  takes a unit as sw_cap_mim_ca (W + dw) (L + dw), with 2.0 fF/um2 and
  dw = 0.15 um at tt from ``continuous/parameters_cap_nom.spice``. Sixteen
  units give 16 x 2.0 x 5.15 x 5.15 = 848.7 fF, the bench's kit figure.
- The kit's area and fringe capacitance, 2.00 fF/um2 and 0.19 fF/um of
  perimeter (camimc and cpmimc in
  ``libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice``, the same
  figures as the symbol's value text and the Magic PCell's defaults), give
  16 x (25 x 2.00 + 20 x 0.19) = 860.8 fF. The model's dw stands in for the
  fringe with 3.0 fF per unit against 3.8 fF, so the two differ by 1.4 %.

The extracted array holds the same sixteen units and 51.6 fF of wiring that
Magic extracts, 48.6 fF from TOP to BOT and 3.0 fF from TOP to the substrate.
The wiring does not move with the corner, so the ratio is highest at ff_hot,
where the kit's capacitance is least.

The row fails at every corner and stands open in ``signoff/pending``. Of the
48.6 fF, 30.6 fF is the tech file's met4-to-met3 area capacitance
(84.03 aF/um2) under the 364 um2 of met4 that lies on the top plates, and most
of the rest is the fringe of those plates' edges. Magic keeps capm on a plane
of its own outside the metal plane order, so it lets met4 see met3 through the
top plate, which is on TOP and shields them from each other. The met4 over
bare met3, the straps across the gaps, is 25.2 um2 or about 2.1 fF. We keep
the met4 and via3 over the whole plate, as the kit's own PCell draws it and as
the kit's older model (``libs.ref/sky130_fd_pr/spice``) assumes for its via3
resistance, rather than thin the met4 for the extraction's sake.

Until the extraction shields met3 under the plates, a test of our own stands
in for the row. ``test_wiring_outside_the_plates_stays_within_the_ratio_row``
takes the met4 of ``spec_mimarray`` that lies outside the plates and over
met3, 25.2 um2 with 98.4 um of edge, and prices it with the tech file's
met4-to-met3 area and edge coefficients at 9.1 fF. Against the model's
848.7 fF that is a ratio of 1.011. It leaves out the fringe from the plates'
own edges, so it is an estimate, not an extraction.

GDS check
---------

``cabix check GDS...`` reads each GDS alone and judges every row that
carries a marker. It uses the shapes and the pin labels only, never what the
generator knew. The GDS is flattened and KLayout traces its nets through
diffusion, poly, taps, wells and the metal stack.

Finding the row
~~~~~~~~~~~~~~~

- The diffusion islands that cross the marker's horizontal line are chained
  left to right while neighbours stand no more than 0.30 um apart
  (difftap.15a, the wider of our two island spacings). The chain that holds
  the marker is the row.
- The gates of the row (diffusion under poly) are its fingers, left to right.
  Their count must equal the length of the marker's pattern.
- Each finger has a gate net, a net on each side and a body net. The body is
  the n-well under a PMOS gate, and under an NMOS gate the p-well inside a
  deep n-well or else the substrate. A p+ tap (tap under psdm, outside
  n-well) joins the substrate or p-well, and an n+ tap (tap under nsdm, in
  n-well) joins the n-well.
- A finger whose gate and both sides are on its body is a dummy, D.
- A DiffPair's A and B are its two gate nets, taken from the first fingers
  that the marker calls A and B. A Mirror's A is a finger with a side on its
  own gate net (the diode, drain on IN), and B every other finger on that
  gate net. Any other finger reads ``?``.
- A ResArray row is the run of pattern-many poly strips that cross the
  marker's line, centred on the marker. ResArray draws its strips side by
  side and puts its marker at their centre for this.

Rules
~~~~~

.. list-table::
   :header-rows: 1

   * - Rule
     - Rows
     - Passes when
   * - symmetry
     - DiffPair, Mirror ``common_centroid``
     - the A and B gate centroids, each finger weighted by its width, are less
       than one 5 nm grid step apart in x and in y
   * - pattern
     - DiffPair, Mirror
     - every finger that the marker calls A or B reads so
   * - dummies
     - DiffPair
     - at least one dummy stands at each end
   * - dummies
     - DiffPair, Mirror
     - every finger that the marker calls D is a dummy
   * - ring
     - every row whose marker names a ring
     - a closed ring of that kind encloses all of the row's diffusion (the
       strips of a ResArray)

An interdigitated Mirror is not held to a centroid. The ring kinds are read
from the geometry.

- ptap is a closed ring of p+ tap outside n-well.
- nwell is a closed ring of n+ tap inside n-well.
- deep_nwell is deep n-well (64/18) under the whole row, a closed n-well ring
  around the row that covers the deep n-well's edge all the way round, a
  closed ring of n+ tap inside that n-well ring, and a closed ring of p+ tap
  inside its opening.

A ring with a gap has no hole, so it is not closed. ``ring=none`` asks for
no ring.

Output
~~~~~~

One line per marked row, for example::

   build/check/dp_nlvt_abba_d2_ptap.gds  "cabix DiffPair pattern=DDABBADD ring=ptap"  reads=DDABBADD  A=(3225.0, 1000.0) B=(3225.0, 1000.0) B-A=(0.0, 0.0) nm  dummies=2/2  enclosing=ptap  pass

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - path and marker
     - the GDS as given and the marker's text
   * - reads
     - the row as the geometry reads it, D, A, B or ``?`` per finger
   * - A, B, B-A
     - gate centroids and their difference in nm, in the GDS's coordinates,
       with ``(not held)`` after an interdigitated Mirror
   * - dummies
     - dummies found at the left and right ends
   * - strips
     - a ResArray row's strip count, in place of the three fields above
   * - enclosing
     - the closed rings found around the row: deep_nwell, ptap, nwell,
       nwell+ptap or none
   * - verdict
     - ``pass``, or ``FAIL`` and the failing rules, some with a detail

The exit status is 0 when every row passes, 1 when a row fails and 2 on an
error. An error is printed with its message and never counts as a pass.

- For a file, a missing file, a file without a GDS header, an unreadable
  GDS, a database unit other than 1 nm, more than one top cell, or no
  marker on layer 200/0.
- For a row, printed as ``ERROR`` on its line, a garbled marker (unknown
  primitive, style or ring, letters other than A, B and D (R and D in a ResArray), dummies
  inside the pattern), no row at the marker, a finger count unlike the
  pattern's, a gate that is not a rectangle, a gate without diffusion on both
  sides, or fewer strips than a ResArray pattern.

make check
~~~~~~~~~~

``make check`` draws the cells named by ``gallery.CHECKED`` into build/check
and runs ``cabix check`` on them. It is a step of ``make test``, between
pytest and sign-off. The list holds every pair with dummies in a ring,
every common-centroid mirror in a ring and every resistor array in a ring, and
``test_checked_cells_are_every_cell_of_their_kind`` fails when a new gallery
cell of that kind is missing from it. ``dp_nlvt_aba_bab_nwell`` stays out,
since ABABAB has three fingers a side and can't hold a common centroid.
``cabix check`` fails it on symmetry.

The list names cells rather than picking them by what they draw, because
both faults below redraw a listed cell so that it no longer looks like one of
its kind. ``make check`` runs ``python -m cabix.cli`` with PYTHONPATH set to
its own folder, so it checks the code beside the Makefile even where the
editable install in .venv names another folder.

.. list-table:: ``make check`` on commit 7cb161c
   :header-rows: 1

   * - Cell
     - reads
     - B-A (nm)
     - Dummies
     - Enclosing
     - Verdict
   * - dp_nlvt_abba_d2_dnw
     - DDABBADD
     - (0.0, 0.0)
     - 2/2
     - deep_nwell
     - pass
   * - dp_nlvt_abba_d2_ptap
     - DDABBADD
     - (0.0, 0.0)
     - 2/2
     - ptap
     - pass
   * - dp_nvt_abba_d1_dnw
     - DABBAD
     - (0.0, 0.0)
     - 1/1
     - deep_nwell
     - pass
   * - dp_nvt_abba_d1_lmin
     - DABBAD
     - (0.0, 0.0)
     - 1/1
     - ptap
     - pass
   * - dp_plvt_abba_ptap
     - DABBAD
     - (0.0, 0.0)
     - 1/1
     - ptap
     - pass
   * - mir_n_1to2_cc_ptap
     - DBABD
     - (0.0, 0.0)
     - 1/1
     - ptap
     - pass
   * - mir_nlvt_1to4_cc_d1_dnw
     - DBBABBD
     - (0.0, 0.0)
     - 1/1
     - deep_nwell
     - pass
   * - res_xhpo_0p35_s5_d_mid_ptap
     - 7 strips
     -
     -
     - ptap
     - pass
   * - res_xhpo_1p41_s2_ptap
     - 2 strips
     -
     -
     - ptap
     - pass

Two faults in ``signoff/primitives.toml`` run ``make check`` on a copy of
the project with the patch applied. It must pass on the clean copy and fail
on the patched one with the given words.

.. list-table:: Faults from ``signoff run signoff/primitives.toml --only faults`` on commit 00674c6
   :header-rows: 1

   * - Fault
     - Patch
     - make check prints
   * - pair_abab
     - ``dp_nlvt_abba_d2_ptap`` drawn ABAB with no dummies
     - ``FAIL symmetry, dummies`` (B-A 630 nm, dummies 0/0)
   * - ring_removed
     - ``dp_plvt_abba_ptap`` drawn without its ptap ring, its marker still
       asking for one
     - ``FAIL ring (marker asks ptap)``

Both were caught.

What was run
~~~~~~~~~~~~

``tests/test_check.py`` covers each rule from GDS drawn in the test and
edited with klayout.db. It holds rings present, cut by a 5 nm slot and absent
for ptap and nwell, centroids one grid step apart in both orders in x and y,
and differences under one step that pass. It also checks a hand-worked ABAB
whose centroids lie one finger pitch (780 nm) apart, dummies off the body at
either end, and each error above. The deep_nwell rings present, cut and
absent, and ResArray rows, are tested on GDS that the test draws. ``make
check`` runs the gallery's own deep_nwell and ResArray cells.

Limits of what is checked
-------------------------

- Magic's extraction gives no diffusion length to the models, so the ratio
  row sees no stress effect of the island cuts. It measures the wiring and
  the geometry of the fingers only.
- The primitives are not simulated with mismatch.
- The deep n-well's junction diodes are not extracted, so no simulation sees
  their leakage or a forward-biased tub.
- The MIM array's wiring is judged on Magic's extraction, which counts the
  met4 on the top plates as coupling to met3.
- The resistor row runs without the body's temperature coefficient, as
  ngspice does with the kit's model.
- A ring drawn with no cell inside holds no device, and signoff's LVS fails
  every cell whose schematic holds none. The three such gallery rings stand
  open on signoff/pending with a ``tool:`` reason. Their DRC and extraction
  pass, and ``test_empty_ring_is_one_net_on_its_port`` checks in the GDS that
  each ring is closed and carries its port's label.
- Antenna rules are not run.
- ``cabix check`` traces rows that run left to right only. A row rotated by
  90 degrees can't be traced and is an error.
