CI timing
=========

We time CI as the review of the plan asks, on a clean clone with an empty
HOME, pinned to two cores::

    d=$(mktemp -d) && git clone -q . $d && cd $d
    CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

``.ci/run`` calls ``make -k test``, the README's test command. Each step of
the Makefile writes its time to ``build/steps.txt``, which CI prints with the
whole run's time.

Run on commit 0ec405a
---------------------

This is the receiver blocks' CI. It adds ``make rx_tile``, the receiver's
four cells, the ``rcv_ac`` bench at seven corners (both resistor views,
start-up and loop gain) and 40 mismatch samples, and five faults.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Time
   * - gallery
     - the 36 gallery cells, after the Python environment
     - 2 s
   * - lut
     - as before
     - 155 s
   * - rx_tile
     - layouts of rcv1, rcv2, nand_buffer and receiver, and xschem's netlist
       of each committed schematic
     - 6 s
   * - pytest
     - 669 cases and 4 listed misses
     - 89 s
   * - check
     - ``cabix check`` on the 9 checked gallery cells and on rcv1, rcv2 and
       receiver
     - 3 s
   * - signoff-primitives
     - as before
     - 46 s
   * - blocks
     - the ``lut_devices`` cell
     - 1 s
   * - signoff-rx_tile
     - ``signoff run signoff/rx_tile.toml``: DRC (15 s), LVS (24 s) and
       extraction (24 s) of five cells, the spec check (163 s) with rcv_ac
       at 7 corners and 40 samples and the lut bench at 7 corners, and the
       faults (117 s): tail_half and load_open re-extract the receiver and
       re-run rcv1_gain at 7 corners, load_open_layout re-runs LVS, and
       pair_abab and ring_removed run ``make check``
     - 281 s
   * - total
     - wall time of ``make -k test``, with the Python environment
     - 600 s

The checks of a sign-off run overlap, so their times add up to more than the
step's. rcv_ac with its tempco view takes under 3 minutes of the 7 that the
plan's budget gives rcv_ac and the tempco runs, so no bench was shortened.

Run on commit 0d26526
---------------------

This is the tables issue's CI. It adds ``make lut`` (the specification's
sweep and the three sizers' examples, which sweep every table they read),
the sizer tests, the ``lut_devices`` cell and the ``lut`` bench at seven
corners.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Time
   * - gallery
     - the 36 gallery cells, after the Python environment
     - 2 s
   * - lut
     - ``cabix lut`` of the specification, 21 sweeps, then ``cabix size
       rcv1``, ``rcv2`` and ``pass`` with the lut bench's requests, which
       run 63 more sweeps and measure the xhigh_po strip at 7 corners. Seven
       of them sweep the RCV-2 pair's table again, since RCV-2 asks it for
       a larger VSB range than RCV-1 does
     - 166 s
   * - pytest
     - 435 cases and 1 listed miss, with the tables that the sizer tests
       read beyond those of ``make lut``
     - 68 s
   * - check
     - ``cabix check`` on the 9 checked cells
     - 2 s
   * - signoff-primitives
     - ``signoff run signoff/primitives.toml``, as before
     - 25 s
   * - blocks
     - the ``lut_devices`` cell
     - 1 s
   * - signoff-rx_tile
     - ``signoff run signoff/rx_tile.toml``, DRC, LVS and extraction of
       ``lut_devices`` and the ``lut`` bench at 7 corners
     - 23 s
   * - total
     - wall time of ``make -k test``, with the Python environment
     - 300 s

Run on commit a7b14a9
---------------------

This is the primitives issue's CI. It adds ResArray, MimArray, the deep
n-well ring, the schematic view and ``make check``. The gallery grew from 15
to 36 cells and signs off two more rows and two more faults.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Time
   * - gallery
     - the 36 gallery cells, after the Python environment
     - 1 s
   * - pytest
     - 322 cases, with one xschem netlist per gallery schematic
     - 15 s
   * - check
     - ``cabix check`` on the 9 checked cells
     - 1 s
   * - signoff-primitives
     - ``signoff run signoff/primitives.toml``, DRC, LVS and extraction of 36
       cells, three rows at 3 corners and three faults
     - 29 s
   * - signoff-rx_tile
     - ``signoff run signoff/rx_tile.toml``, no cell drawn and no bench built
     - 1 s
   * - total
     - wall time of ``make -k test``, with the Python environment
     - 66 s

Run on commit b120c71
---------------------

This is the first issue's CI, the primitive gallery and the open tile.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Time
   * - build
     - Python environment and the 15 gallery cells
     - 17 s
   * - pytest
     - 58 cases
     - 3 s
   * - primitives
     - ``signoff run signoff/primitives.toml``, DRC, LVS and extraction of 15 cells, the mirror ratio at 3 corners and one fault
     - 20 s
   * - rx_tile
     - ``signoff run signoff/rx_tile.toml``, no cell drawn and no bench built
     - 1 s
   * - total
     - wall time of ``.ci/run``
     - 41 s

Against the plan's budget of 58 minutes this leaves the whole budget to the
tile. The tile's layout, benches, mismatch samples and faults are not built,
so the run above says nothing yet about the steps that the budget is made of.
