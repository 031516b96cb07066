Tables and sizing
=================

We size the receiver and the LDO's pass device from gm/ID look-up tables, as
the reference paper does in section II, and hold every size at the seven
corners of the specification. ``cabix lut`` makes the tables, and
``cabix size rcv1 | rcv2 | pass`` runs Algorithms 1, 2 and 3 on them. Each
sizer prints a table of the chosen point at every corner and checks it
against its own ngspice run with ``--check``.

Tables
------

``cabix lut --dev pfet_01v8_lvt --l 0.35,0.5,1.0 --vdd 1.2`` sweeps one
finger of the device at each gate length and corner and writes one table per
device, finger width and corner.

- The finger is the kit's subcircuit with nf = 1 at the width per finger
  that the layout draws (``--w``, default 2 um, the finger width of the
  specification's DiffPair and Mirror calls). Its junctions are those that
  the kit's xschem symbol writes for one finger, AD = AS = 0.29 W and
  PD = PS = 2 (W + 0.29).
- One ngspice process per length and corner, one thread each, as many at a
  time as the machine has cores. Each process loops over VSB and runs one
  nested ``.dc`` of VGS and VDS per VSB. A progress line goes to stderr.
- The axes are VGS from 0 to ``--vdd`` in 10 mV steps (from -0.6 V for the
  native device), VDS from 20 mV to ``--vdd`` in 20 mV steps and VSB from 0
  to ``--vsb`` (default 0.6 V) in 100 mV steps.
- The models and corner files are the ones the sign-off runs include, read
  from the specification's limits file, so a table at ss_cold is the kit at
  ss with high passives and -40 C.
- L and W are checked against the kit's model bins before ngspice starts.
  Nothing is written unless every sweep came back whole, and a table is
  replaced by a file rename, so a failed run leaves no table behind.

Each table is ``build/lut/DEV/wW/CORNER.npz``, for example
``build/lut/pfet_01v8_lvt/w2p00/tt.npz``, and holds these values per
finger on the axes L x VSB x VDS x VGS.

.. list-table::
   :header-rows: 1

   * - Name
     - Value
   * - ID, GM, GDS, GMB
     - drain current and conductances
   * - VTH, VDSAT
     - threshold and saturation voltage as BSIM4 reports them
   * - CGG, CGS, CGD
     - gate capacitances, with the overlap capacitance of the bin's cgso
       and cgdo added, since BSIM4's own cgg, cgs and cgd leave it out
   * - CDD
     - drain capacitance, BSIM4's cdd plus the gate-drain overlap and the
       drain junction
   * - CDG
     - the drain's transcapacitance from the gate, BSIM4's cdg with its sign
       turned plus the gate-drain overlap

PMOS values are stored as magnitudes, and so are its VGS, VDS and VSB axes.
A sweep of the same length into an existing table of the same axes adds the
length to it.

Lookup
------

``Table.lookup`` follows pygmid's ``lookup``. It returns a stored quantity
or a ratio of two (``GM_ID``, ``ID_W``, ``GM_GDS``, ``CGG_W`` and the rest,
with W the finger width) at a given L, VDS and VSB and one of VGS,
``GM_ID`` or ``ID_W``.

.. code-block:: python

   from cabix import lut

   table = lut.load("build/lut/pfet_01v8_lvt/w2p00/tt.npz")
   table.lookup("VGS", L=1.0, VDS=0.3, VSB=0.4, GM_ID=15)
   table.lookup("GM_GDS", L=1.0, VDS=[0.2, 0.3], VSB=0.4, GM_ID=15)

Values are interpolated linearly in all four axes. A gm/ID input is solved
for VGS on the falling branch of gm/ID, above its peak. A point outside the
table is an error that names the axis and its range, and a missing or
garbled table file is an error too. Nothing is extrapolated.
