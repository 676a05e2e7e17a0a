Flow over its CPU budget
========================

The flow bench places and routes ``lovsa_ctrl`` on ASAP7 in one OpenROAD run from the RTL. The plan
gives it about 10 CPU-minutes. It took 18.8 in the CI run of ``.ci/run`` on commit 38ff3a8 on eight
cores and 16.3 on two cores at commit e816542.

Cause
-----

The detailed router takes three quarters of the flow. The bench was measured once on commit b3fa92b
with

.. code-block:: sh

   nice -n 15 /usr/bin/time -v signoff sim signoff/lovsa.toml flow --corner tt --out build/signoff/flow_base

which gave 909.6 s user and 58.5 s system time (16.1 CPU-minutes) and 16 minutes 25 s of wall
time, with another sign-off holding every core of the machine. The steps' own logs give the split
below, in CPU-seconds (user and system).

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - CPU-seconds
   * - Synthesis
     - 25
   * - Floorplan, taps and power grid
     - 23
   * - Placement
     - 69
   * - Clock tree
     - 25
   * - Global routing and its repair
     - 44
   * - Detailed routing
     - 710
   * - Fill, merge and final reports
     - 47

The steps add up to 945 of the 968 CPU-seconds, and the rest is the flow's make and scripts. Inside
the detailed router, pin access took 16 s, the first pass 287 s, the second 325 s, the third 57 s
and the fourth 5 s. The first pass routes all 196 tiles of the block (7 by 7 of the 97 by 97 routing
cells). The second and third passes rip up and reroute every net of each tile that holds a
violation, and only a tile without one is skipped. The first pass leaves 1117 violations, mostly
end-of-line keep-out on metal 2 (441), markers kept for a recheck (326) and spacing on metal 1
(116). The second pass took as long as the first, so nearly every tile held one of them. The third
pass starts from 78 violations and skips most tiles, and the fourth ends at zero. The antenna check
found no violation, so no repair and second routing run followed.

Attempts
--------

Each attempt changed ``flow/config.mk`` in the working tree of commit b3fa92b and ran the same
command as above, with ``--out build/signoff/flow_a1``, ``flow_a2`` and ``flow_a3``, one at a time
on the same busy machine. CPU is user and system time from ``/usr/bin/time``. The first-pass
column gives the violations the router's first pass left.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 10 8 8 8 8 8

   * - Run
     - Setting
     - CPU-minutes
     - Routing CPU-seconds
     - First pass
     - Cells
     - Violations
     - Setup slack (ns)
     - Hold slack (ns)
   * - Base
     - As committed
     - 16.1
     - 710
     - 1117
     - 7811
     - 0
     - 0.547
     - 0.0224
   * - 1
     - Two sites of padding beside every cell in global and detailed placement, placement
       density 0.55
     - 16.3
     - 735
     - 1197
     - 7813
     - 0
     - 0.535
     - 0.0215
   * - 2
     - Global router withholds 70% of each layer's tracks (``ROUTING_LAYER_ADJUSTMENT`` 0.7)
     - 15.6
     - 702
     - 1187
     - 7813
     - 0
     - 0.529
     - 0.0226
   * - 3
     - Adders left to the general mapping (``ADDER_MAP_FILE`` empty), so no ``HAxp5`` or
       ``FAx1`` cell is placed
     - 17.9
     - 812
     - 1430
     - 8445
     - 0
     - 0.753
     - 0.0213

The wider padding left the placement at 49.6% utilisation against 41.4%, but the first pass left
more violations, not fewer. Withholding more tracks moved global routing demand from metals 2 and 3
onto 4 and 5 (usage 50 and 52% of the remaining tracks on metals 2 and 3, 34 and 27% on 4 and 5)
and made the first pass 18 s shorter, while it still left 1187 violations and the second pass
still rerouted nearly every tile. The third attempt tested whether the small adder cells, whose
pins are close together, caused the first pass's violations. Without them synthesis gave 7381 cells
against 6701, the die grew from 3117 to 3564 um², the routed wire from 28.5 to 33.0 mm, and the
first pass left 1430 violations.

The wall times were 16 minutes 25 s, 16 minutes 27 s, 15 minutes 42 s and 18 minutes 2 s for the
base run and the three attempts.

A synthesis run alone with ABC's area script (``ABC_AREA`` 1) gave 6720 cells against 6701, so that
setting was not routed.

Result
------

Not fixed. The best attempt, the global router withholding 70% of each layer, took 15.6
CPU-minutes, 3.5% under the base run in a single run each, far from the fifth that a change of the
committed flow would need. No setting was kept, so ``flow/config.mk`` is as on commit b3fa92b. Every
run met the flow's rows (zero violations, setup and hold slack above zero), and no DRC or antenna
check was skipped. The flow stays on the pending list as ``budget-flow-cpu``.
