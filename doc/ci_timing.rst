CI timing
=========

We time CI as the review of the plan asks, on a clean clone with an empty
HOME, pinned to two cores::

    d=$(mktemp -d) && git clone -q . $d && cd $d
    CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

``.ci/run`` writes the time of each step to ``build/ci-steps.txt``.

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
