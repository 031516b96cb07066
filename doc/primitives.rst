Primitives
==========

Each primitive call returns a cell that writes one GDS, one SPICE subcircuit
with its ports in order and one xschem symbol. We draw every shape with
klayout.db from the rule table in ``cabix/pdk/sky130.py``. No kit macro or
PCell is used.

Design
------

A primitive is one finger row of one device.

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

The fault ``tests/faults/mirror_short_output.patch`` drops one output finger
from the common-centroid mirror in layout and schematic alike. LVS still
matches, and the ratio row must fail.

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
pytest and sign-off. The list holds every pair with dummies in a ring and
every common-centroid mirror in a ring, and
``test_checked_cells_are_every_cell_of_their_kind`` fails when a new gallery
cell of that kind is missing from it. ``dp_nlvt_aba_bab_nwell`` stays out,
since ABABAB has three fingers a side and can't hold a common centroid.
``cabix check`` fails it on symmetry.

The list names cells rather than picking them by what they draw, because
both faults below redraw a listed cell so that it no longer looks like one of
its kind. ``make check`` runs ``python -m cabix.cli`` with PYTHONPATH set to
its own folder, so it checks the code beside the Makefile even where the
editable install in .venv names another folder.

.. list-table:: ``make check`` on commit 00674c6
   :header-rows: 1

   * - Cell
     - reads
     - B-A (nm)
     - Dummies
     - Enclosing
     - Verdict
   * - dp_nlvt_abba_d2_ptap
     - DDABBADD
     - (0.0, 0.0)
     - 2/2
     - ptap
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
either end, and each error above. deep_nwell and ResArray rows are checked
only on GDS that the test draws, since neither primitive is built on this
branch.

Limits of what is checked
-------------------------

- Magic's extraction gives no diffusion length to the models, so the ratio
  row sees no stress effect of the island cuts. It measures the wiring and
  the geometry of the fingers only.
- The primitives are not simulated with mismatch.
- Antenna rules are not run.
- ``cabix check`` traces rows that run left to right only. A row rotated by
  90 degrees can't be traced and is an error.
