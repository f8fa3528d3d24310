Planted faults take the spec check's identical decks
======================================================

signoff plants each fault in a copy of the project and reruns the benches of the row the fault names,
after every bench of the spec check, with the fault's run folders inside the sign-off run's own. The pump
DAC fault (``tests/faults/pump_dac_leg.patch``) reruns the whole model bench at tt, ss and ff, and in the
two-core run of 7f7b755 its three runs took 1838 s of CPU and most of the faults' 1147 s of wall time.
The fault changes one subcircuit, the pump's, so most of the decks that its reruns write are the spec
check's decks again, to the byte, around the same blocks: the tuning curves, the control step, the probe,
the PFD and the VCO and edge noise runs instance no pump.

What changed
  ``waimea/reuse.py`` keys a deck by all that ngspice reads for it, and ``spice.run`` records each deck
  that runs clean in the sign-off run's folder (``deck_index``, beside ``spec``). Before it runs a deck,
  it looks in the index of its own run and in those of the runs whose folders hold its own; where an
  identical deck has run, it checks the earlier log, error file and written files against the hashes
  kept with them, copies them beside the deck, logs a line "deck NAME: results taken from the identical
  deck ..." in the bench's log and counts no CPU for it. signoff empties the run's folder at the start
  of every run, so nothing is taken from an earlier sign-off run.

  The key holds the deck's text, in-line comments included, with each include named by the order in
  which its file is first met, the top-level lines of every file that the deck includes or reads a
  library section from (the kit's files whole), the control block, ngspice's start-up files (the kit's
  spinit, the run's ``.spiceinit`` without its sourcepath line), the compiled models and code models
  that they load, the ngspice program, the environment variables it reads and the locale. Of the
  subcircuits that the files define it holds only those that the deck instances, directly or through
  others, so a block that a deck does not instance does not enter its key: the planted pump in
  ``cells.spice`` leaves the key of a tuning deck alone. Where any of that cannot be read (an include
  not found beside the file that names it, an instance of a subcircuit that no file read defines, a
  control command that the module does not know, a redirection, a written file outside the run folder,
  or a netlist line that may read a file, such as a quoted path or ``file=``), the deck is always run.
  ``tests/test_reuse.py`` covers each.

Why an unused subcircuit cannot move a result
  ngspice expands only the subcircuits that are instanced. To check it on this project's decks, two
  decks were run on one core each with ``cells.spice`` of the spec check and with that of the planted
  copy, which differ only in the pump: the divider bench's survey deck of mismatch sample 1 at tt
  (mismatch drawn device by device) and the model bench's PFD deck at tt. The written waveforms were
  the same to the byte, and the survey's was also the same to the byte as the one in the eight-core CI
  run of 7f8bbb5.

  Over the 454 decks of that CI run's spec check, every one gave a key; the only decks that share a
  key are the loop bench's PFD deck and the model bench's at each corner, so the spec check itself
  takes three decks of 6 s. Of the planted fault's decks at tt, every deck that holds no pump has the
  key of the spec check's deck (the divider probe once its include of ``circuit/div4.sp`` is read in
  the copy), and every deck that holds the pump has another.

  The matched runs below ran on the first form of the key. In-line comments and the locale were added
  to it after them, at review (commit after 5ff1754); the key checks of this section were repeated on
  that form, with the same result, and the CI run of that commit holds it; its two-core cost was not
  measured again.

Matched runs
  Before is a copy of 7f8bbb5, after the change, each with the fault's patch applied. First ``signoff
  sim signoff/waimea.toml model --out OUT -j 2`` ran on each side (after: 2268.9 s of CPU, 20.5 minutes,
  pinned to two cores), and its printed figures were those of the eight-core CI run of 7f8bbb5 at tt,
  ss and ff, but for the CPU lines and paths. Then the fault's own command, ``signoff run
  signoff/waimea.toml --only =spec --out OUT/faults/pump_dac_leg/run -j 2 --seed 0
  --items=loop_bandwidth``, ran in each patched copy, the two pinned to two cores each at the same
  time.

  .. list-table::
     :header-rows: 1

     * - Fault's rerun of the model bench, two cores
       - Before
       - After
     * - wall time of the command
       - 1464.8 s (24:25.1)
       - 246.9 s (4:06.9)
     * - CPU of the command
       - 2712.3 s
       - 424.1 s
     * - cpu_s at tt, ss, ff
       - 998.3, 973.0, 733.6
       - 146.6, 151.8, 120.2
     * - decks run at tt
       - 26
       - 8: the charge curve, the three filters, the preset, the pump table, the pump's and filter's
         noise
     * - row loop_bandwidth
       - 4.5063 MHz at ff, 6 values from 3.1604 to 4.5063, 2 outside: failed
       - the same

  Every printed figure but the CPU lines and the plant, written to ``plant_<corner>.json``, came out
  the same to the byte at all three corners. A first before run, on two cores beside the after side's
  model bench, took 1207.6 s (20:07.6) and 2248.3 s of CPU.

What it saves in the two-core run
  The faults run after the spec check, one fault at a time, with the DAC fault's three model runs two
  at a time. In the two-core run of 7f7b755 the faults took 1147 s of wall time, and in the matched
  runs above the fault's command went from 1207.6 and 1464.8 s to 246.9 s, so the change should take
  about 900 s (15 minutes) off a two-core run. Its CPU seconds moved by a third between the two before
  runs (746.9 and 998.3 s at tt), on the same cores of the same machine, so the two-core run of the
  whole CI measures the change only roughly. In the two-core run of the whole CI on 23d01de (README,
  section "Sign-off budget") the faults took 266 s against 1147 s in that of 7f7b755, and the DAC
  fault's three model runs 263 s from the first one's start to the last one's end; the run as a whole
  was 6.6 minutes shorter, since its spec check, in which no bench changed but for the loop bench
  taking its PFD deck from the model bench, took 457 s longer.

What it does not do
  No deck of the spec check is taken from another run, and no deck that holds the planted block is
  taken at all; the fault's row is judged on decks that ran with the fault in place. The reuse looks
  only in run folders that hold the bench's own, so it relies on signoff placing a fault's run folders
  inside the sign-off run's, as ``signoff 1.6c`` does; if a later signoff placed them elsewhere, every
  deck would run again, as before.
