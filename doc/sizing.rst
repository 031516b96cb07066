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

The tables are swept in ngspice's HSPICE compatibility mode, as the kit's
own start-up file and the sign-off runs have it. The mode decides the model
bin of a size that lies on a bin edge. ``nfet_03v3_nvt`` at L = 0.6 um takes
the longer bin only in that mode, and its current at VGS = 0 differs by more
than 10 % between the two (``test_native_bin_edge_follows_the_sign_off_mode``).
Every sweep, resistor run and check deck of ``cabix`` writes the same
``.spiceinit`` into its run folder.

Against a direct run
~~~~~~~~~~~~~~~~~~~~

``test_table_matches_a_direct_operating_point`` holds one table point of
``pfet_01v8_lvt`` at tt, one midway between grid points on all three voltage
axes at ff_hot and one of ``nfet_01v8_lvt`` against a direct ngspice run of
the same finger. GM_ID and GDS agree with its ``.op`` within 1 %, CGG with
the gate current of an ``.ac`` run within 1 %, and CDD, CGD and CDG with the
currents of a drain drive and a gate drive within 5 %.

xhigh_po corner values
----------------------

The receiver's loads are ``res_xhigh_po`` strips. One ngspice run per corner
measures a 5 um and a 15 um strip of the asked width and keeps the head
resistance, the body per um and the strip's capacitance to the substrate in
``build/lut/res_xhigh_po/wW/CORNER.json``. Each value comes in two views.

- kit, as ngspice runs the kit's model. ngspice drops tc1 and tc2 on the
  body and heads, whose values are expressions (design review, finding 13).
- tempco, with the kit's tc1 and tc2 read from its model file and applied
  to body and heads at the corner's temperature. The body's tc1 depends on
  the corner's sheet resistance.

The tempco factors match a hand calculation at -40 C and 125 C for 2000 and
2300 Ohm/sq (``test_finding_13_tempco_view_against_the_hand_calculation``).
A 1p41 strip of 8.225 um reads 12.2 kOhm at tt, 16.5 kOhm at ss_cold in the
tempco view and 8.2 kOhm at ff_hot in the tempco view (10.35 kOhm in the kit
view).

Sizers
------

Every sizer sizes once and holds that one set of sizes at every asked corner,
by default the seven of the specification. It prints the request, one row
per corner (and per resistor view for RCV-1), and the sizes. With no design
point it still prints the table of its best point, marks the corners that
fail, exits 1 with a message that names the device, the corner and the
shortfall, and writes no sizes file. A point that holds everywhere goes to
``build/size/STAGE/sizes.toml`` (``--out`` elsewhere), whose first line
names the command.

``--check`` runs one ngspice deck per corner with the sized devices as the
tables' one-finger device times the fingers, ideal sources for the bias the
sizer assumed, and one side of each pair held at the predicted bias by
voltage sources, so that its current is a prediction as well. It prints each
predicted figure beside the simulated one with the error in percent, and ends
with the largest error of each kind (``gain_err_pct``, ``current_err_pct``,
``bandwidth_err_pct``, ``voltage_err_pct``). A deck that fails or prints no
figure stops the sizer before the sizes file is written.

The printed tables below come from runs on commit d698547, with the tables
that ``make lut`` sweeps.

RCV-1
~~~~~

``cabix size rcv1`` runs Algorithm 1 with equations 1 to 3 on a
``pfet_01v8_lvt`` pair (W 4 um per finger, L 1.0 um, n-well on VDDRX) with
one ``res_xhigh_po`` 1p41 segment per side to VSS.

- At tt we sweep gm/ID from 10 to 20 S/A and, unless ``--voc`` is given,
  VOC from 0.15 to 0.6 V. For each point we solve equation 3 with
  VGS = VS1 - VIC, VDS = VS1 - VOC and VSB = VDD - VS1 together, then take
  the gain from equations 1 and 2, Av0 = (gm/ID) / (gds/ID + 1/VOC).
- ``--rl`` (12.2 kOhm) is the load at tt in the kit view, so the current
  per side is VOC / RL and the fingers are that current over one finger's.
  The load length follows from the xhigh_po table.
- Each candidate is then held at every corner in both resistor views. With
  ``--tail replica`` (the architecture's bias, I = VSET / Rrep) VOC1 stays
  put and the current follows the load. With ``--tail mirror`` the current
  stays put and VOC1 follows the load.
- A point holds where ``|VDS1| >= VDSsat + 90 mV`` and the gain is at least
  ``--areq`` at every corner in both views. Of those we take the least
  current, then the larger worst margin.
- The -3 dB point counts the output pole, 1/(2 pi (RL || ro) C), and the
  zero at gm / CDG from the pair's drain-gate transcapacitance, which lifts
  it by about half at ff_hot. C is CDD of the fingers, half the strip's own
  capacitance and RCV-2's input (``--cload``, the CGG of an RCV-2 sizes file
  given with ``--rcv2``, or by default the planning RCV-2 pair). It gates
  nothing, and the output names the corners under 350 MHz.

The specification's example ``cabix size rcv1 --areq 2.5 --voc 0.6`` has no
design point, as finding 6 expects. It exits 1 with::

   cabix size rcv1: pfet_01v8_lvt has no design point: VOC 0.600 V leaves the pair in or near triode at tt, tt_hot, ss_hot, ff_cold, ff_hot: |VDS1| short of VDSsat + 90 mV by 299 mV at ff_hot (kit view)

and prints the best point of tt at every corner:

.. code-block:: text

   best point of tt: gm/ID 10.0 S/A at design, VOC 0.600 V, 18 fingers per side
   corner   view    RL kOhm  VOC V  ID uA  gm/ID  |VGS| V  VS1 V  VS1-VOC1 V  VDSsat V  margin mV  gain   f-3dB MHz  result
   -------  ------  -------  -----  -----  -----  -------  -----  ----------  --------  ---------  -----  ---------  -------------------
   tt          kit    12.20  0.600   49.2   10.0    0.701  0.791       0.191     0.163        -62  3.003        837        FAIL headroom
   tt       tempco    12.14  0.600   49.4   10.0    0.701  0.791       0.191     0.163        -62  3.003        842        FAIL headroom
   tt_cold     kit    12.19  0.600   49.2   12.7    0.783  0.873       0.273     0.129         54  5.653        430                 pass
   tt_cold  tempco    14.26  0.600   42.1   13.3    0.774  0.864       0.264     0.121         53  5.862        366                 pass
   tt_hot      kit    12.17  0.600   49.3    6.1    0.616  0.706       0.106     0.240       -224  0.722        inf  FAIL headroom, gain
   tt_hot   tempco     9.50  0.600   63.1    5.8    0.635  0.725       0.125     0.257       -222  0.805        inf  FAIL headroom, gain
   ss_cold     kit    14.02  0.600   42.8   13.6    0.844  0.934       0.334     0.115        129  6.644        321                 pass
   ss_cold  tempco    16.54  0.600   36.3   14.3    0.834  0.924       0.324     0.107        127  6.916        273                 pass
   ss_hot      kit    14.00  0.600   42.9    7.8    0.648  0.738       0.138     0.198       -150  1.387        inf  FAIL headroom, gain
   ss_hot   tempco    10.72  0.600   56.0    7.3    0.669  0.759       0.159     0.217       -147  1.479        inf  FAIL headroom, gain
   ff_cold     kit    10.37  0.600   57.9   11.3    0.728  0.818       0.218     0.148        -21  4.087        757        FAIL headroom
   ff_cold  tempco    12.03  0.600   49.9   11.9    0.718  0.808       0.208     0.139        -22  4.192        632        FAIL headroom
   ff_hot      kit    10.35  0.600   58.0    4.7    0.599  0.689       0.089     0.297       -299  0.430        inf  FAIL headroom, gain
   ff_hot   tempco     8.23  0.600   72.9    4.5    0.615  0.705       0.105     0.313       -298  0.491        inf  FAIL headroom, gain

``cabix size rcv1 --areq 2.5 --voc 0.28 --check`` holds at every corner in
both views with 25 fingers a side and 23 uA a side at tt. The ff_hot corner
sets it. With VOC 0.29 V no point holds the gain in the tempco view at
ff_hot, and with 0.30 V the pair is 3 mV short of its headroom there.

.. code-block:: text

   corner   view    RL kOhm  VOC V  ID uA  gm/ID  |VGS| V  VS1 V  VS1-VOC1 V  VDSsat V  margin mV  gain   f-3dB MHz  result
   -------  ------  -------  -----  -----  -----  -------  -----  ----------  --------  ---------  -----  ---------  ------
   tt          kit    12.20  0.280   23.0   14.6    0.618  0.708       0.428     0.098        239  3.770        278    pass
   tt       tempco    12.14  0.280   23.1   14.6    0.618  0.708       0.428     0.099        239  3.767        280    pass
   tt_cold     kit    12.19  0.280   23.0   17.2    0.718  0.808       0.528     0.079        359  4.427        280    pass
   tt_cold  tempco    14.26  0.280   19.6   17.7    0.711  0.801       0.521     0.075        356  4.540        238    pass
   tt_hot      kit    12.17  0.280   23.0   12.5    0.479  0.569       0.289     0.126         73  3.069        312    pass
   tt_hot   tempco     9.50  0.280   29.5   11.9    0.496  0.586       0.306     0.138         78  2.936        431    pass
   ss_cold     kit    14.02  0.280   20.0   17.6    0.782  0.872       0.592     0.071        431  4.536        233    pass
   ss_cold  tempco    16.54  0.280   16.9   18.0    0.775  0.865       0.585     0.067        428  4.626        197    pass
   ss_hot      kit    14.00  0.280   20.0   13.1    0.542  0.632       0.352     0.115        146  3.333        236    pass
   ss_hot   tempco    10.72  0.280   26.1   12.4    0.559  0.649       0.369     0.127        152  3.178        322    pass
   ff_cold     kit    10.37  0.280   27.0   16.4    0.654  0.744       0.464     0.089        286  4.222        351    pass
   ff_cold  tempco    12.03  0.280   23.3   16.9    0.647  0.737       0.457     0.084        283  4.339        299    pass
   ff_hot      kit    10.35  0.280   27.1   11.7    0.421  0.511       0.231     0.140          0  2.603        535    pass
   ff_hot   tempco     8.23  0.280   34.0   11.0    0.437  0.527       0.247     0.153          4  2.504        873    pass

RCV-2
~~~~~

``cabix size rcv2`` runs Algorithm 2 with equations 4 and 5 on the native
``nfet_03v3_nvt`` pair (W 4 um per finger, L 0.9 um unless ``--l``) with a
``pfet_01v8_lvt`` mirror load (W 2 um, L 0.5 um) and an ``nfet_01v8`` tail
(W 2 um, L 1.0 um) that is checked for headroom only.

- The ladder follows equation 5. The tail node sits at VT = VIC - VGS1,
  which is also the pair's VSB, the diode sets abs VDS3 = abs VGS3 and
  VDS1 = VDD - abs VGS3 - VT. Pair, mirror and tail each hold
  VDS >= VDSsat + 50 mV.
- Steps 4 and 5 pick gm3/ID where gds3/ID is least, steps 6 to 17 give A,
  Fu = BW x A, gm1 = 2 pi CL_total Fu and ID = gm1 / (gm1/ID), and step 22
  takes self-loading to a fixed point. BW is 0.7 times the bit rate,
  350 MHz.
- One set of sizes is then held at every corner with the fingers and the
  current per side fixed. The least current that holds everywhere is
  searched over gm1/ID from 10 to 20 S/A and gm3/ID from 4 S/A, since the
  paper's gm3/ID of 10.5 S/A leaves the mirror short of headroom at ff_hot.
- Gain and bandwidth at the corners come from the stage's small-signal
  model with the diode node, since equation 4 and the output pole alone
  read 2 to 8 % high in gain and up to 16 % high in bandwidth against
  ngspice. The output prints both.
- VIC is ``--vic`` (0.31 V) at every corner, or RCV-1's VOC1 per corner and
  view from its sizes file with ``--rcv1``.
- ``--topology lvt`` and ``--topology complementary`` size the two stages of
  the first plan and fail with their corner and millivolts (finding 1). The
  native run prints one line for each.

The specification's example ``cabix size rcv2 --areq 5 --cl 50f`` has no
design point at L 0.9 um. It exits 1 with::

   cabix size rcv2: no design point: nfet_03v3_nvt pair at ss_hot: self-loading holds the bandwidth under 129 MHz at any current, 221 MHz short of 350 MHz (gm1/ID 16.7 S/A)

and prints the candidate with the most headroom at finding 3's 40 uA tail,
held at every corner, beside the gm/ID ceiling of the pair at the hot
corners (26.6, 26.5 and 26.6 S/A at tt_hot, ss_hot and ff_hot against the
27.5 S/A that 40 uA needs):

.. code-block:: text

   corner   VIC V  VT V   VGS1 V  VDS1 V  |VGS3| V  pair mV  mirror mV  tail mV  gm1/ID  gm3/ID  ID uA  gain   BW MHz  CL fF  holds
   -------  -----  -----  ------  ------  --------  -------  ---------  -------  ------  ------  -----  -----  ------  -----  ------------
   tt       0.310  0.262   0.048   0.436     0.502     +318       +295      +71   20.14   10.49  20.00  11.65      60   89.2         NO bw
   tt_cold  0.310  0.204   0.106   0.382     0.615     +278       +442      +40   23.24   12.36  20.00  11.69      69   88.7         NO bw
   tt_hot   0.310  0.342  -0.032   0.509     0.350     +370        +90     +115   16.98    8.78  20.00   9.54      59   90.0         NO bw
   ss_cold  0.310  0.174   0.136   0.319     0.707     +213       +543       +8   23.07   12.68  20.00  11.27      69   91.3         NO bw
   ss_hot   0.310  0.312  -0.002   0.449     0.439     +308       +193      +82   16.86    9.18  20.00  10.87      51   92.3         NO bw
   ff_cold  0.310  0.234   0.076   0.443     0.524     +341       +341      +72   23.36   11.96  20.00  11.97      70   86.0         NO bw
   ff_hot   0.310  0.372  -0.062   0.564     0.264     +428        -12     +148   17.14    8.08  20.00   6.88      80   88.0  NO bw,mirror

With ``--imax 40u`` the same request exits 1 with::

   cabix size rcv2: no design point under --imax 40 uA: nfet_03v3_nvt pair at tt_hot, ss_hot, ff_hot: 50 fF at gain 5 and 350 MHz needs gm/ID of at least 27.5 S/A at 20 uA per side, and the table reaches 26.5 S/A at most at ss_hot; it has no point at any current: nfet_03v3_nvt pair at ss_hot: self-loading holds the bandwidth under 129 MHz at any current, 221 MHz short of 350 MHz (gm1/ID 16.7 S/A)

For the real load of about 20 fF (the NAND2 input and its wire) only
L = 0.56 to 0.59 um holds. L 0.55 um and shorter miss the gain at ff_hot,
L 0.6 um takes the longer model bin and misses the tail's headroom at
ss_cold, and L 0.7 to 0.9 um miss the mirror's or the tail's headroom by
12 to 19 mV. ``cabix size rcv2 --areq 5 --cl 20f --l 0.57 --rcv1
build/size/rcv1/sizes.toml --check`` with RCV-1's VOC1 of 0.28 V holds with
6 pair fingers, 4 mirror fingers and 43.7 uA a side:

.. code-block:: text

   corner   VIC V  VT V   VGS1 V  VDS1 V  |VGS3| V  pair mV  mirror mV  tail mV  gm1/ID  gm3/ID  ID uA  gain  BW MHz  CL fF  holds
   -------  -----  -----  ------  ------  --------  -------  ---------  -------  ------  ------  -----  ----  ------  -----  -----
   tt       0.280  0.276   0.004   0.227     0.697      +90       +340      +85   17.14    5.93  43.71  6.22     433   38.9    yes
   tt_cold  0.280  0.223   0.057   0.198     0.779      +79       +483      +58   20.77    7.05  43.71  6.42     512   38.8    yes
   tt_hot   0.280  0.357  -0.077   0.266     0.577     +106       +134     +128   13.65    4.84  43.71  5.57     373   39.0    yes
   ss_cold  0.280  0.181   0.099   0.152     0.867      +27       +585      +14   20.13    7.24  43.71  5.84     509   41.4    yes
   ss_hot   0.280  0.311  -0.031   0.227     0.662      +59       +238      +79   13.51    5.04  43.71  5.73     353   40.7    yes
   ff_cold  0.280  0.265   0.015   0.241     0.694     +128       +381     +103   21.23    6.79  43.71  6.76     519   37.1    yes
   ff_hot   0.280  0.403  -0.123   0.301     0.497     +148        +30     +177   13.75    4.54  43.71  5.08     405   37.7    yes

RCV-1 tracking tail
~~~~~~~~~~~~~~~~~~~

``--tail tracking`` sizes RCV-1 with the tail of the receiver plan. An OTA
holds the drain VDR of a replica pair device at VSET, a tap of a load string
on VDDRX, so the replica device carries VSET / Rrep into a replica string.
A tracking string from the replica's source VSR to VSS draws VSR / Rtrack.
The replica tail carries both currents and the tail mirrors it. Every
resistor is a load segment, so

   VOC1 = (tail / replica tail) / 2 x (VSET / replica segments + VSR / track segments)

holds in both resistor views and moves only with VSR.

- At each corner and view we solve VSR from the replica device's own
  current and its drain at VSET, then VOC1 from the equation above,
  ID = VOC1 / RL and VS1 from the pair, as ``--tail replica`` does.
- We don't take VSR as VS1. At ff_hot the replica device's VDS is 37 mV
  below the pair's (0.175 against 0.212 V), and VSR = VS1 puts VOC1 7 mV
  under the simulated network, on the optimistic side of the headroom
  rule. Solved from the replica device, VOC1 comes within 1.3 mV there.
- ``--fingers N`` pins the pair's fingers in every tail mode. Without it the
  gm/ID sweep sets them as before.
- The OTA and the EN switches are not sized from the tables. The sizer
  writes them from their options and says so in the printed request.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Sets
   * - ``--ratio``
     - 17:4
     - fingers of the tail and of the replica tail, W and L from ``--tail-size`` (4:1)
   * - ``--replica``, ``--track``
     - 8, 6
     - load segments of the replica and tracking strings
   * - ``--vset-tap``
     - 4:16
     - VSET as a tap 4 segments above VSS of a 16-segment string, 0.3 V
   * - ``--replica-fingers``
     - 6
     - fingers of the replica pair device, at the pair's W and L
   * - ``--switch``
     - 4:0.35:4
     - W:L:fingers of each steering switch, pfet_01v8_lvt
   * - ``--ota-pair``, ``--ota-load``, ``--ota-tail``
     - 4:0.57:2, 2:1:2, 2:1:2
     - the OTA's nfet_03v3_nvt pair, pfet_01v8_lvt mirror and nfet_01v8 tail on NB
   * - ``--miller``
     - 4:11:1
     - the bias loop's Miller network: MIM units, their side in um, and the load segments of its zero

The sizes file gains ``[rcv1.tail]``, ``[rcv1.switch]``, ``[rcv1.replica]``,
``[rcv1.ota]`` and ``[rcv1.compensation]``, and VSR, the tail current and
the tail gate per corner and view. The check deck holds the Miller network
too, which is open at DC.

``cabix size rcv1 --areq 2.5 --tail tracking --fingers 48`` on commit
fbea8c5 holds at every corner in both views and wrote
``blocks/rcv1/sizes.toml``. VOC1 runs from 0.248 to 0.380 V and ff_hot sets
both rows.

.. code-block:: text

   corner   view    RL kOhm  VSR V  VOC V  ID uA  gm/ID  |VGS| V  VS1 V  VS1-VOC1 V  VDSsat V  margin mV  gain   f-3dB MHz  result
   -------  ------  -------  -----  -----  -----  -----  -------  -----  ----------  --------  ---------  -----  ---------  ------
   tt          kit    12.20  0.677  0.319   26.2   16.0    0.591  0.681       0.361     0.082        189  4.537        161    pass
   tt       tempco    12.14  0.677  0.319   26.3   16.0    0.591  0.681       0.361     0.082        189  4.535        161    pass
   tt_cold     kit    12.19  0.782  0.356   29.2   18.4    0.700  0.790       0.434     0.069        275  5.785        163    pass
   tt_cold  tempco    14.26  0.775  0.354   24.8   18.8    0.693  0.783       0.429     0.065        274  5.833        140    pass
   tt_hot      kit    12.17  0.534  0.269   22.1   14.2    0.437  0.527       0.258     0.100         68  3.283        174    pass
   tt_hot   tempco     9.50  0.549  0.274   28.9   13.6    0.453  0.543       0.269     0.109         69  3.221        229    pass
   ss_cold     kit    14.02  0.847  0.380   27.1   18.5    0.768  0.858       0.479     0.064        325  6.179        135    pass
   ss_cold  tempco    16.54  0.840  0.377   22.8   18.9    0.761  0.851       0.474     0.060        323  6.230        115    pass
   ss_hot      kit    14.00  0.598  0.292   20.8   14.5    0.506  0.596       0.305     0.095        120  3.731        135    pass
   ss_hot   tempco    10.72  0.613  0.297   27.7   13.9    0.523  0.613       0.316     0.104        122  3.656        179    pass
   ff_cold     kit    10.37  0.717  0.334   32.2   18.0    0.633  0.723       0.389     0.075        224  5.304        204    pass
   ff_cold  tempco    12.03  0.711  0.331   27.6   18.4    0.626  0.716       0.384     0.070        224  5.376        176    pass
   ff_hot      kit    10.35  0.475  0.248   24.0   13.8    0.370  0.460       0.212     0.107         15  2.766        253    pass
   ff_hot   tempco     8.23  0.489  0.253   30.7   13.2    0.385  0.475       0.222     0.116         16  2.723        342    pass

The bandwidth column uses the planning RCV-2 pair as the load, since the
command names no ``--rcv2`` file.

With ``--check`` the tracking deck runs the whole network in place of the
ideal tail source. It holds the OTA with its tail on NB, fed from a diode at
5 uA a finger, the three strings segment by segment, the tail mirror and both
switches with EN high, and seeds VS1, VSR, VDR and the tail gate. The largest
errors over the seven corners on the same commit are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest error
   * - gain
     - 1.84 % (ss_cold)
   * - VOC1 and the tail current
     - 2.91 % (ss_cold)
   * - VS1
     - 0.17 % (ff_hot)
   * - VSR
     - 0.68 % (ff_hot)
   * - tail gate
     - 0.23 % (ff_hot)
   * - VDR against VSET
     - 3.45 % (ss_hot)
   * - f-3dB
     - 0.13 % (ff_hot)

- The sizer takes the mirror at 17:4, but the main tail's drain sits a
  switch drop below the replica tail's. Its smaller VDS takes a few percent
  off the tail current at the cold corners, so VOC1 reads high there.
- The OTA holds VDR up to 10.7 mV above VSET at the hot corners, which the
  sizer leaves out. At ff_hot it lifts VOC1 by about 1 % and nearly cancels
  the tail's loss there, which is why VOC1 at ff_hot agrees within 0.52 %.

RCV-2 with its tail on NB
~~~~~~~~~~~~~~~~~~~~~~~~~

``--tail-fingers N`` puts the tail on NB at 5 uA a finger (``--nb``), which
fixes the current at N x 2.5 uA a side. ``--mirror-fingers`` needs it,
``--mirror-l`` sets the mirror's length, and the pair's fingers are swept
from 1 to 64 at that current. We take the count that leaves the most margin
on the nearer of gain and bandwidth at its worst row. With nothing held, the
sizer prints the count nearest to holding and its worst miss.

The sizes file gains ``[rcv2.stage]`` with the output stage's PMOS at a
quarter of the mirror's fingers and its NMOS at an eighth of the tail's, on
the same devices, and ``[rcv2.switch]`` (nfet_01v8, W 2 um, L 0.15 um, one
finger, ``--switch``). Pinned counts that don't divide fail at once.

``cabix size rcv2 --areq 5 --cl 20f --l 0.57 --rcv1 blocks/rcv1/sizes.toml
--mirror-l 1.0 --mirror-fingers 32 --tail-fingers 16`` on commit fbea8c5
has no design point and writes no sizes file:

.. code-block:: text

   cabix size rcv2: no design point: nfet_03v3_nvt pair at ss_hot: bandwidth 151 MHz into 72.4 fF at 40.00 uA per side (7 pair, 32 mirror and 16 tail fingers), 199 MHz short of 350 MHz

- At the nearest count, 7 pair fingers, gain and headroom hold at every
  corner in both views (gain 6.20 at ss_cold, 32 mV of pair headroom). The
  bandwidth fails at every corner, 151 to 261 MHz, and no count from 1 to
  64 holds it. The ``--check`` run puts the bandwidth within 2.4 % of the
  prediction.
- The output carries 72 fF at ss_hot against the 20 fF load. The rest is
  the drains and gate-drain capacitance of the 32 mirror fingers and the
  pair. Algorithm 2 at tt, with this mirror at gm3/ID 11.5 S/A, finds that
  self-loading holds the stage under 204 MHz at any current.
- The output stage's PMOS gate adds 57 to 68 fF to the output, which
  ``--cl 20f`` does not hold, so the real bandwidth is lower still.
- ``--mirror-l 0.5 --mirror-fingers 16 --tail-fingers 32`` on the same
  request holds at every corner in both views with 14 pair fingers at
  80 uA a side. Its mirror keeps 7 mV of headroom at ff_hot.

``test_committed_rcv2_sizes_are_what_the_command_writes`` stays in as the
listed miss ``cabix:miss:rcv2_study_bandwidth``.

``tests/test_size_tracking.py`` holds the network at ff_hot against a hand
calculation (VOC1 = 0.0797 V + 0.354 x VSR), ``--areq`` 0.001 over and under
the least gain (2.723, ff_hot tempco), garbled tracking options, the check
deck at ff_hot, RCV-2 on the tracking file, and the committed
``blocks/rcv1/sizes.toml`` against a fresh run of its command. On commit
fbea8c5 the tracking sizer took 1.6 s (3.8 s with ``--check --jobs 2``) and
the pinned RCV-2 4.4 s (6.3 s), medians of three on 8 shared cores.

LDO pass device
~~~~~~~~~~~~~~~

``cabix size pass`` sizes the native follower from VIN to VDDRX in fingers
of 100 um at L 0.5 um, with its body at VSS, so VSB = 1.2 V.

- Algorithm 3. At each corner VIN is the corner's supply, VDS = VIN - 1.2 V
  and the gate sits at VIN - 0.15 V. Ron = VDS / (JDS x fingers), and
  fingers are added from one while Ron is above ``--rreq`` at any corner.
- The droop sizing. The static step VGS(I2 / W) - VGS(I1 / W) from 250 uA
  to 650 uA at each corner is printed at the chosen width and at half of
  it, and fingers are added while any corner's step is above ``--droop``
  (60 mV).
- Both loops stop at 32 fingers, 3.2 mm. From 16 to 32 fingers the step
  at the hot corners falls by only about 2 mV while the drain-to-gate
  capacitance that sets PSRR at 10 MHz doubles. A budget under the step at
  the cap fails and names that floor (finding 4).
- An Rreq of zero, below zero or not a number, an unknown device, a PMOS
  device or a native L above 0.6 um fails before any table is read.

``cabix size pass --dev nfet_03v3_nvt --rreq 646 --check`` holds with 5
fingers, 500 um. One finger already meets the Rreq (186 Ohm at ss_cold), so
the width comes from the droop step, which leaves 1.8 mV of the budget at
ss_hot.

.. code-block:: text

   corner   VIN V  VDS V  VGS V  JDS mA/finger  Ron Ohm  Ron  VGS I1 V  VGS I2 V  step mV  step W/2 mV  nUt ln mV  step
   -------  -----  -----  -----  -------------  -------  ---  --------  --------  -------  -----------  ---------  ----
   tt        1.80   0.60   0.45          6.521     92.0   ok   -0.1326   -0.0904     42.3         48.0       32.6    ok
   tt_cold   1.80   0.60   0.45          6.421     93.4   ok   -0.0259    0.0064     32.4         36.8       25.3    ok
   tt_hot    1.80   0.60   0.45          6.547     91.6   ok   -0.2962   -0.2402     56.0         63.7       43.6    ok
   ss_cold   1.62   0.42   0.27          2.255    186.3   ok    0.0321    0.0660     33.9         39.7       25.0    ok
   ss_hot    1.62   0.42   0.27          3.376    124.4   ok   -0.2158   -0.1576     58.2         66.6       42.8    ok
   ff_cold   1.98   0.78   0.63         11.034     70.7   ok   -0.0819   -0.0503     31.5         34.7       25.7    ok
   ff_hot    1.98   0.78   0.63         10.031     77.8   ok   -0.3759   -0.3218     54.1         60.4       44.5    ok

Check errors
~~~~~~~~~~~~

The largest error of each kind over the seven corners, from the three
``--check`` runs above on commit d698547. The current rows are those of the
side held at the predicted bias. Every other current of the decks is set by
an ideal source and agrees by construction.

.. list-table::
   :header-rows: 1

   * - Run
     - Gain
     - Current
     - Bandwidth
     - Voltage
   * - ``rcv1 --areq 2.5 --voc 0.28``
     - 0.45 % (ff_cold)
     - 1.52 % (ss_cold)
     - 0.61 % (ff_hot)
     - 0.09 % (VS1)
   * - ``rcv2 --areq 5 --cl 20f --l 0.57``
     - 0.47 % (ss_cold)
     - 1.00 % (ff_cold)
     - 1.14 % (ss_cold)
     - 0.14 % (tail node)
   * - ``rcv2 --areq 5 --cl 50f``, the point shown
     - 0.50 % (ff_hot)
     - 2.19 % (ss_cold)
     - 1.10 % (tt_cold)
     - 0.44 % (tail node)
   * - ``pass --dev nfet_03v3_nvt --rreq 646``
     - 0.01 % (follower gain)
     - 0.00 %
     -
     - 0.56 % (VGS step, ff_cold)

The pass device's current at the gate rule falls on a table point, so it
agrees to the last digit. The receiver's bias currents fall between points
on all three voltage axes, so theirs show the tables' interpolation error,
which stays under 2.2 %.

The chain
---------

The sizers solve the receiver in order. RCV-2 reads RCV-1's VOC1 per corner
and view as its VIC, and RCV-1 reads RCV-2's sized pair as its load.

- With the RCV-2 of the 20 fF run as its load, RCV-1 of the 0.28 V run
  reaches 174 MHz at ss_hot and 331 MHz at ff_hot in its ``--check`` run.
  Finding 3 asks for 350 MHz or more at both, so
  ``test_rcv1_bandwidth_with_the_sized_rcv2_is_350_mhz_at_the_hot_corners``
  stays in as the listed miss ``cabix:miss:rcv1_bandwidth_with_rcv2``. The
  25 fingers a side and the 12.2 kOhm loads set it. The eye bench will show
  whether the receiver needs more.
- RCV-1 at VOC1 = 0.28 V holds the gain at ff_hot with 0 mV of headroom
  margin in the kit view and 0.004 of gain in the tempco view. The
  architecture's tracking VSET and larger pair are the way to margin there.
- RCV-2's only lengths with a point, 0.56 to 0.59 um, lie in the native's
  shorter model bin, 10 to 40 nm from its edge.
- RCV-2 draws 87 uA of tail current for the 20 fF load, above the planning
  figure of 52 to 55 uA. Its bandwidth at ss_hot sets that current.

Sign-off rows
-------------

The stretch rows ``lut_gain_err`` and ``lut_current_err`` come from the
``lut`` bench of ``signoff/rx_tile.toml``. At each corner,
``benches/lut.sh`` runs the three sizers with the requests above, each
with ``--check`` at that corner on ``$SIGNOFF_HEADER``, and prints the
largest gain and current errors of the three.

signoff measures a bench on a cell, so the bench measures ``lut_devices``,
one finger a side of each device the sizers check (the RCV-1 pair, the
RCV-2 pair and mirror and the pass device) drawn from our DiffPair and
GuardRing. signoff runs DRC, LVS and extraction on it, and the check decks
take each finger's drain and source junctions from its extracted netlist.
``test_lut_devices_draws_every_finger_the_bench_checks`` keeps the cell in
step with the bench's requests.

In the two-core CI run on commit 0d26526 both rows print at all seven
corners. ``lut_gain_err_pct`` reads 0.19 to 0.47 % and
``lut_current_err_pct`` 0.18 to 1.52 %, both worst at ss_cold, against the
stretch bar of 5 %.

Speed
-----

Wall times on this machine's 8 cores, median of three runs on commit
d698547.

.. list-table::
   :header-rows: 1

   * - Command
     - Time
   * - ``cabix lut --dev pfet_01v8_lvt --l 0.35,0.5,1.0 --vdd 1.2``, 21
       sweeps
     - 5.9 s (17.8 s pinned to two cores)
   * - ``cabix size rcv1 --areq 2.5 --voc 0.6`` from cached tables
     - 0.94 s
   * - ``cabix size rcv1 --areq 2.5 --voc 0.28``
     - 0.92 s
   * - ``cabix size rcv2 --areq 5 --cl 50f``
     - 2.6 s
   * - ``cabix size rcv2 --areq 5 --cl 20f --l 0.57 --rcv1 ...``
     - 2.3 s
   * - ``cabix size pass --dev nfet_03v3_nvt --rreq 646``
     - 0.80 s

The sweep meets its aim of 90 s. RCV-1 and the pass device meet the aim of
1 s per sizer and RCV-2 does not. It holds three topologies at seven corners
from 42 tables, and most of its time goes to Newton steps on the tables and
to reading one length of each. A table is mapped from its file and read one
length at a time, so a sizer reads only the lengths it sizes.
