Stock OpenROAD flow on the control logic
=========================================

The control logic (``waimea_ctrl``) goes through the kit's stock OpenROAD flow for ihp-sg13g2 by
``flow/run.sh``, with its own ``flow/config.mk`` and ``flow/waimea_ctrl.sdc``. The script clears
``build/flow``, runs the flow's ``finish`` target (synthesis, floorplan, placement, clock tree, global
and detailed routing, fill, final report and GDS) with four cores, and then times the final database with
its extracted parasitics in OpenSTA, once for each corner with only that corner's Liberty loaded.
``make flow`` and the sign-off bench ``flow`` (``python3 -m waimea.flow``) run it and print
route_violations, setup_slack_ns and hold_slack_ns. Every output of the flow lies under
``build/flow``.

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - clk
     - 60 MHz (16.667 ns)
   * - fb_clk
     - 70 MHz (14.286 ns), the top of the search
   * - clk and fb_clk
     - asynchronous groups, because the count crosses as a Gray code into a two-flop synchroniser
   * - uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
   * - register port inputs
     - 0.5 to 6.0 ns after clk
   * - outputs
     - 0.0 to 5.0 ns before clk
   * - drive and load
     - sg13g2_buf_4 on every input, 10 fF on every output
   * - rst_n
     - false path, released through the reset synchroniser of each domain

The port budgets count from the mean clock arrival at the registers once the tree is built
(``at_mean_arrival`` of the sign-off tool's ``sdc.tcl``). The SDC is therefore read again after clock
tree synthesis, before timing repair.

Settings
--------

- ``SYNTH_HDL_FRONTEND = slang``, because the stock Verilog reader stops at the package import in a
  module header.
- ``CORNERS = slow fast`` with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, so that
  repair sees both corners. ``HOLD_SLACK_MARGIN`` is 0.1 ns and ``SETUP_SLACK_MARGIN`` 0.3 ns.
- ``SKIP_CTS_REPAIR_TIMING = 1`` and ``flow/post_cts.tcl``, which reads the SDC again with the tree
  built and then repairs timing and legalises.
- ``CTS_CLUSTER_SIZE = 8``, because the Liberty fanout limit of 8 binds the tree too, and
  ``CTS_BUF_DISTANCE = 100``.
- Routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (``flow/make_tracks.tcl``),
  which match the cells' pins, and a global routing layer adjustment of 0.3 (``flow/fastroute.tcl``),
  which placement's congestion estimate uses.
- A layer adjustment of 0.9 on Metal2 in global routing (``flow/global_route.tcl``, the stock
  ``PRE_GLOBAL_ROUTE_TCL``), with Metal3 to Metal5 kept at 0.3. See "Metal2 in global routing".
- ``FILL_CELLS`` without decaps, because the stock flow places fill after detailed routing.
- ``CORE_UTILIZATION = 35``, ``PLACE_DENSITY = 0.50`` and one free site beside every cell in both
  placers.

The logic maps to 7712 cells before fill (96,080 um2, 434 registers) in a die of 566 um by 566 um.
The longest paths run from the gain counts through the place step's cross products to
``place.result_band``, and every setup repair of the flow worked on them.

Routing density
---------------

The first run, at 45 % utilisation and a placement density of 0.60, left 2850 violations after the
first detailed routing iteration, nearly all Metal2 spacing and shorts. Every pin is reached by a Via1
landing on Metal2, the lowest routing layer, and crowded cells put landings on neighbouring tracks. Each
iteration took about 7 minutes on two cores, and three iterations still left 1074, so the run was
stopped. A free site beside every cell at 40 % and 0.65 still left 2591 after the first iteration, and
that run was stopped too. At 35 % utilisation, a density of 0.50 and a free site beside every cell, the first iteration
left 2378, the second 743, and the router finished clean after five iterations in 14 minutes.

The spread placement costs setup slack on the long path. After global routing, repair reported
-1.12 ns before it inserted 51 buffers and 0.31 ns after. The setup margin of 0.3 ns in repair
was set after the first run, which reached only 0.09 ns after global routing.

Metal2 in global routing
------------------------

With 0.3 on every layer, global routing used Metal2 for 35 % of its capacity, Metal3 for 25 %, Metal4 for
2 % and Metal5 hardly at all. The detailed router then laid 140 mm of wire on Metal2 across the pins'
Via1 landings and began from 2400 violations, 826 of them Metal2 shorts and 696 Metal2 spacing. Each of
its first three iterations cost 330 to 600 s of CPU, and the router took 1296 and 1721 s of the bench's
1749 and 2211 s (runs flow-base and flow-base-again below).

At 0.9 on Metal2 global routing keeps to Metal2 little beyond the pin landings (69 % of what the
adjustment leaves) and takes the long vertical runs to Metal4 (28 %). Detailed routing lays 58 mm on
Metal2 and 90 mm on Metal4, with 6 % more vias and the same total length (274 mm). The first iteration
leaves 1208 violations, 51 of them Metal2 shorts, and the second already comes down to 145.

.. list-table:: Detailed routing, violations after each iteration (CPU of the iteration in two runs)
   :header-rows: 1
   :widths: 16 42 42

   * - Iteration
     - Metal2 at 0.3
     - Metal2 at 0.9
   * - 0
     - 2400 (401 s, 600 s)
     - 1208 (224 s, 170 s)
   * - 1
     - 911 (400 s, 538 s)
     - 145 (235 s, 165 s)
   * - 2
     - 713 (329 s, 347 s)
     - 79 (147 s, 89 s)
   * - 3
     - 4 (107 s, 141 s)
     - 4 (guide tiles, 5 s, 3 s)
   * - 4
     - 0 (guide tiles, 1 s, 2 s)
     - 0 (guide tiles, under 1 s)

.. list-table:: CPU of each stage in s (``cpu_<stage>_s`` of the bench)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Stage
     - flow-base
     - flow-base-again
     - flow-grt09
     - flow-grt09-again
   * - synthesis
     - 66.4
     - 52.9
     - 45.5
     - 50.2
   * - floorplan
     - 11.3
     - 10.4
     - 7.5
     - 7.7
   * - placement
     - 111.7
     - 103.1
     - 91.3
     - 75.1
   * - clock tree
     - 44.0
     - 44.0
     - 33.8
     - 34.1
   * - global routing with repair
     - 122.8
     - 165.8
     - 115.2
     - 106.4
   * - detailed routing
     - 1296.1
     - 1721.1
     - 683.1
     - 484.4
   * - fill cells, density fill, GDS
     - 6.6
     - 7.9
     - 8.2
     - 5.3
   * - final report with extraction
     - 31.3
     - 42.2
     - 37.7
     - 27.2
   * - OpenSTA at two corners
     - not timed
     - 15.3
     - 14.9
     - 9.2
   * - bench in all (``cpu_s``)
     - 1749
     - 2211
     - 1081
     - 837

Every run is ``signoff sim signoff/waimea.toml flow -j 1`` under ``taskset -c 6,7``, four threads on two
cores, while other jobs loaded the machine's remaining cores. flow-base ran commit e0f463d. flow-grt09
and flow-grt09-again ran the flow of commit 68f5833, and flow-base-again the same commit with
``PRE_GLOBAL_ROUTE_TCL`` left out of ``flow/config.mk``. flow-base's stage figures come from the same
reading of its logs, and its OpenSTA runs were not timed. From its third iteration on, flow-base shared
the two cores with the trials below.

The runs with the same settings gave the same violations after every iteration and the same slack, and
flow-base, flow-base-again and flow-grt09 wrote the same clock tree database. Their CPU still differs by
up to 40 %, which is the spread of CPU time on this machine under the other jobs' load. Detailed routing
took 1296 and 1721 s at 0.3 and 683 and 484 s at 0.9, and the bench 1749 and 2211 s against 1081 and
837 s.

.. list-table:: Figures
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Metal2 at 0.3
     - Metal2 at 0.9
   * - route_violations
     - 0
     - 0
   * - setup slack, slow and fast (ns)
     - 1.8938 and 9.5521
     - 1.8131 and 9.5674
   * - hold slack, slow and fast (ns)
     - 0.3218 and 0.1039
     - 0.3199 and 0.1059
   * - buffers from repair after global routing
     - 35
     - 32
   * - wall time on two cores
     - 1482 s and 1256 s
     - 660 s and 527 s

The trials ran global and detailed routing alone from flow-base's clock tree database, three detailed
routing iterations each, two or three at a time on the same two cores:

- Metal2 at 0.6 left 1580 violations after the first iteration, and at 0.8 1298.
- Metal2 at 0.8 and Metal3 at 0.5 moved little to Metal5 and left 1300, 126 and 66, against 1208, 145
  and 79 at 0.9 alone.
- Via-in-pin on Metal1 (the stock ``VIA_IN_PIN_MIN_LAYER`` and ``VIA_IN_PIN_MAX_LAYER``) stopped pin
  access, which found no access point for pin A of ``sg13g2_nand4_1`` (DRT-0073).

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - route_violations
     - 0
     - detailed router's log
   * - setup_slack_ns
     - 1.8131
     - slow corner, OpenSTA on the final database
   * - hold_slack_ns
     - 0.1059
     - fast corner, OpenSTA on the final database
   * - wall time
     - 660 s
     - whole bench, two cores
   * - CPU time
     - 1081 s
     - whole bench

The figures come from runs flow-grt09 and flow-grt09-again above, which gave the same three figures
(wall and CPU time from flow-grt09). The bench also prints the CPU of each stage of the stock
flow, from the time line that the flow writes at the end of each stage's log, and of the two OpenSTA
runs. The flow runs four threads because the bench starts late in a sign-off run, when cores come
free. Earlier runs with Metal2 at 0.3 gave 1.7445 ns setup and 0.1013 ns hold on commit 3d75128's flow
settings, with four cores. The flow's own final report, with both corners in one session, gave the
same worst setup slack as OpenSTA on that commit.

Not run
-------

The stock ``make lvs`` compares nothing as installed. The platform names no KLayout LVS deck, so the
target writes "LVS not supported on this platform" into ``6_lvs.lvsdb`` and exits with 0. We leave it
out of the script, because sign-off judges no layout of the logic. The flow's ``make drc`` is not run
either, for the same reason.
