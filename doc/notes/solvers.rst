Solvers
=======

ngspice here solves with Sparse 1.3 unless a deck asks for KLU (kit notes; every bench log said "Using
SPARSE 1.3 as Direct Linear Solver"). Since commit d498db1 every transient deck that the project writes,
and every block deck with a transient, asks for KLU with ``.option klu``; no noise deck does, since KLU
breaks ``.noise``. ``waimea/spice.py`` holds the option line. ``tests/test_solver.py`` reads every
block deck, and builds the command benches' transient decks (the tuning harness, which the control step,
the control source and the divider's judged runs share, and every other transient writer) and the held
VCO, pump and filter noise decks; it does not build the held edge circuits' noise deck.

Which solver each deck takes
  .. list-table::
     :header-rows: 1

     * - Deck
       - Analyses
       - Solver
     * - The tuning harness (``waimea/tuning.py``): the vco bench's stepped tuning, the fixed points of
         the loop, divider and pump benches, the control step, the control source comparison, the
         divider bench's judged runs and the VCO's ISF run
       - tran
       - KLU
     * - The VCO held at its phases for ``.noise`` (the same harness with ``klu=False``)
       - noise
       - Sparse 1.3
     * - The pump's lock runs and its VCO points (``waimea/pump.py``)
       - tran
       - KLU
     * - The pump's held currents, the preset levels of the pump bench, the model's pump table
       - op, dc
       - Sparse 1.3
     * - The PFD overlap, the charge curve, the preset's settling, the divider probe, the run started in
         lock and the whole loop (``waimea/characterise.py``)
       - tran
       - KLU
     * - The loaded filter two-port (``waimea/characterise.py``)
       - ac
       - Sparse 1.3
     * - The settling run (``waimea/loop.py``), with its trtol
       - tran
       - KLU
     * - The edge circuits switching (``waimea/noise.py``)
       - tran
       - KLU
     * - The edge circuits, pump and filter held for ``.noise`` (``waimea/noise.py``)
       - noise
       - Sparse 1.3
     * - The core bench of the VCO core's configuration (``waimea/core.py``)
       - tran
       - KLU
     * - Block decks bias, cml, cml2cmos, div4, dump, pfd, preset, refbuf, tspc_div2 and vco
       - tran
       - KLU
     * - Block decks cml_div2 and cp
       - ac at one point, then tran
       - KLU for both
     * - Block deck lpf
       - ac
       - Sparse 1.3

Matched runs at tt
  Before is a working copy of commit e9f6db2; after is the same copy with the KLU lines of d498db1 alone
  (without its module move and its charge curve cut). Each pair ran at the same time, each side pinned to
  its own core with ``taskset -c N signoff sim signoff/waimea.toml BENCH --corner tt`` (``--samples 0``
  for the pump and divider benches), while other runs held the machine's other cores. The CPU is what
  each bench prints (cpu_s, with its parts), or for the block decks the user and system time of the deck
  that signoff wrote, rerun by ngspice pinned to its own core beside its pair.

  .. list-table::
     :header-rows: 1

     * - Bench or deck
       - CPU before (s)
       - CPU after (s)
       - Printed figures
     * - vco (16 bands of stepped tuning)
       - 1020.8
       - 636.4 (-37.7 %)
       - every line of the bench's log the same but the CPU
     * - model
       - 1149.5
       - 853.9 (-25.7 %)
       - every line the same but the CPU and the run folder's path
     * - loop (two-run form)
       - 1246.7
       - 1116.5 (-10.4 %)
       - every line the same but the CPU
     * - pump, nominal devices
       - 90.7
       - 69.1 (-23.8 %)
       - every line the same but the CPU
     * - divider, nominal devices, three points
       - 493.8
       - 351.5 (-28.8 %)
       - every line the same but the CPU
     * - core (the VCO core's configuration)
       - 24.3
       - 16.8 (-30.9 %)
       - the same
     * - bias, refbuf, tspc, div4, pfd, cp
       - 2.6, 26.1, 50.2, 7.5, 14.9, 23.5
       - 2.6, 26.4, 49.5, 7.4, 14.9, 23.8
       - the same
     * - preset
       - 29.3
       - 20.0
       - the same but i_off_na, 2.8535 against 2.8536 nA (no row reads it)
     * - vco_tt, cml_div2, cml2cmos, dump
       - 77.8, 148.0, 5.9, 21.4
       - 51.6, 147.2, 5.8, 16.6
       - the same
     * - cml (the divider's configuration)
       - 95.9
       - 90.9
       - the same

  The parts show where KLU pays: on the decks that hold the extracted VCO core and divider. The model
  bench's tuning went from 592.0 to 355.1 s, its control path from 71.7 to 45.8 s, its divider probe
  from 36.7 to 27.2 s and its VCO noise runs from 87.6 to 62.8 s, while its charge curves (PFD and pump
  alone, 279.5 against 284.3 s), pump table and edge noise did not move. The loop bench's settling run,
  a fitted behavioural oscillator around the transistor reference path, detector, pump, filter and
  preset, went from 665.9 to 654.1 s; rerun alone, pinned beside its pair, its deck took 706.7 s with
  Sparse and 690.6 s with KLU on the same 203,631 time points. Its run started in lock went from 224.0
  to 181.1 s. The small block decks on schematic blocks cost the same with either solver, and keep KLU
  so that every transient deck is solved alike.

  The only printed difference is the preset deck's off current, one count in its fifth digit, a leakage
  of 2.85 nA read where the solvers round differently; no row reads it. The preset rows' figures
  (t_count_search_ns and t_count_gain_ns) are the same.

Not run
  The ss and ff corners and the mismatch samples were not compared in matched runs; the two-core run of
  the README's section "Sign-off budget" runs them all with KLU.
