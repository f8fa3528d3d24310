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
  which match the cells' pins, and a global routing layer adjustment of 0.3 (``flow/fastroute.tcl``).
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
     - 1.7445
     - slow corner, OpenSTA on the final database
   * - hold_slack_ns
     - 0.1013
     - fast corner, OpenSTA on the final database
   * - wall time
     - 631 s
     - whole bench, four cores
   * - CPU time
     - 1651 s
     - whole bench

The figures come from ``signoff sim signoff/waimea.toml flow`` with four cores (commit 3d75128's
flow settings), and two runs with two cores gave the same three figures (1200 and 1227 s wall, 2153 and
2186 s CPU). Four cores were chosen because the bench starts late in a sign-off run, when cores come free. The
slack at the other corner was 9.64 ns setup (fast) and 0.32 ns hold (slow). The flow's own final
report, with both corners in one session, gives the same worst setup slack (1.74 ns). Detailed routing
takes 852 s of the flow's 1146 s, global routing with its repair 83 s and synthesis 56 s.

Not run
-------

The stock ``make lvs`` compares nothing as installed. The platform names no KLayout LVS deck, so the
target writes "LVS not supported on this platform" into ``6_lvs.lvsdb`` and exits with 0. We leave it
out of the script, because sign-off judges no layout of the logic. The flow's ``make drc`` is not run
either, for the same reason.
