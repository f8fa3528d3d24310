Earlier two-core runs
=====================

These are the two-core runs of ``.ci/run`` that the README's section "Sign-off budget" recorded before its
present one. All but the last, of dc2d9b0, came before the vco bench's tuning table moved into the model
bench and the deck cache was taken out. Two of them (23d01de and
06b750e) ran with that cache, in which a planted fault's reruns and the loop bench took the results of
identical decks of the spec check; benches share no results now, so their faults' figures are not the cost
of a run today (design review, row 72).


The two-core run of d498db1: ``HOME=<empty> CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`` on a
clean clone of commit d498db1, started at 16:42 UTC on 2026-12-23 with a copy of the shared folder beside
it and nothing else on those two cores (the machine's other cores ran matched runs of single benches for
about its first 15 minutes and its last 6, and were idle between), took 7673 s (127.9 minutes) of wall time
and 14,361 s of CPU (14,272.5 s user, 88.7 s system). It ended as the runs before it: cml_div2 and vco
SIGNOFF PASS, waimea SIGNOFF OPEN with only kvco_flatness failing, which is pending; ``make test`` passed
689. Against the two-core run of 0b2b324 (163.9 minutes, 18,593 s of CPU) it is 36.0 minutes and 4,232 s
of CPU less, and against the same run of e9f6db2 recorded by the design review (158.9 minutes, 18,012 s)
31.0 minutes less. It is still 27.9 minutes over the 100-minute budget, 37.9 over the 90-minute aim and
7.9 over CI's 120 minutes on two cores.

Read from the process list during the run and from the run folders' file times: signoff ran two jobs (a
bench at a corner or a sample) at a time, the benches in the order vco, model, pump, divider, loop, logic
and flow, and the planted faults after them, one job at a time. The waimea configuration's spec check took 5851 s and its faults 1563 s.

.. list-table::
   :header-rows: 1

   * - Configuration, bench, deck or fault
     - tt
     - ss
     - ff
     - Ten samples at tt
     - In all, d498db1, two cores
     - In all, 0b2b324, two cores
   * - waimea: vco
     - 560.5
     - 554.8
     - 540.7
     -
     - 1656
     - 3370
   * - waimea: model
     - 549.7
     - 520.9
     - 529.3
     -
     - 1600
     - 3307
   * - waimea: loop
     - 1373.0
     - 1332.2
     - 1297.0
     -
     - 4002
     - 3335
   * - waimea: pump
     - 66.4
     - 92.1
     - 78.6
     - 784.0
     - 1021
     - 1363
   * - waimea: divider
     - 292.2
     - 312.4
     - 344.0
     - 1253.8
     - 2202
     - 2729
   * - waimea: logic (no corner)
     - 159.8
     -
     -
     -
     - 160
     - 117
   * - waimea: flow (no corner)
     - 530.9
     -
     -
     -
     - 531
     - 460
   * - waimea: fault pump_dac_leg (model bench)
     - 703.3
     - 779.7
     - 697.4
     -
     - 2180
     - 2840
   * - waimea: fault band_search_direction (logic, stops at its first failure)
     - 14.8
     -
     -
     -
     - 15
     - 11
   * - Command benches and those faults
     -
     -
     -
     -
     - 13,367
     - 17,532
   * - Decks, fault dump_buffer_input, cml_div2, vco, ``make test``, ``make layout``
     -
     -
     -
     -
     - about 990
     - about 1060
   * - The run, summed CPU
     -
     -
     -
     -
     - 14,361
     - 18,593
   * - The run, wall time
     -
     -
     -
     -
     - 7673 s (127.9 minutes)
     - 9835 s (163.9 minutes)


The figures are each job's printed cpu_s. The two runs are of different commits on a machine whose CPU
seconds move from run to run by 10 % or more (the run of 0b2b324 had the six-core CI run beside it for
76 minutes), so they do not measure the changes between them; the matched runs in the notes do. The loop
bench is the one that rose: its settling run, which holds no VCO netlist and gains 2 % from KLU in a matched
run, read 839.5 s at tt here against 654.1 s pinned to one core of a loaded machine. Sharing a core does
not explain such spreads: on the machine of the run of 7f7b755, four copies of the model bench's tuning
deck of band 0 at tt run together on one core each took 41.8 to 41.9 s of CPU, against 42.4 s for one
copy alone on another core.

The two-core run of 7f7b755, which holds the model bench's band search by interpolation: the same command
on a clean clone of commit 7f7b755, started at 23:13 UTC on 2026-12-23 on another machine of this
project's kind (AMD EPYC, eight cores) with a copy of the shared folder beside it, pinned to cores 0 and 1.
For its first 61 minutes a second clean clone ran ``.ci/run`` pinned to the other six cores; after that,
five copies of a tuning deck ran on two of them for 3 minutes and one copy of the settling deck on one of
them for 11 minutes, and they were idle for the rest. It took 8064 s (134.4 minutes)
of wall time and 15,545 s of CPU (15,451.1 s user, 94.4 s system), and ended as the runs before it:
cml_div2 and vco SIGNOFF PASS, waimea SIGNOFF OPEN with only kvco_flatness failing, which is pending;
``make test`` passed 702. The spec check took 6546 s and the faults 1147 s; from the run folders' file times
the DAC fault's model runs at tt and ss started together and the one at ff when the one at ss had ended.
The run is 6.5 minutes longer than that of d498db1, but the two runs were on different machines and do
not move together: the vco and model benches took 42 and 41 % more CPU here (2350 against 1656 s, 2252
against 1600 s) and the pump 27 % more (1301 against 1021 s), while the divider, which also simulates
the extracted VCO core, took 2 % less (2157 against 2202 s) and the loop bench 5 % less (3792 against
4002 s). So the two runs do not measure the change between them; the matched runs in the note do, and
there the model bench's CPU did not change.

.. list-table::
   :header-rows: 1

   * - Configuration, bench or fault, 7f7b755, two cores
     - tt
     - ss
     - ff
     - Ten samples at tt
     - In all
   * - waimea: vco
     - 793.0
     - 786.2
     - 770.8
     -
     - 2350
   * - waimea: model
     - 764.0
     - 737.7
     - 750.2
     -
     - 2252
   * - waimea: loop
     - 1207.3
     - 1232.0
     - 1352.6
     -
     - 3792
   * - waimea: pump
     - 88.5
     - 118.9
     - 95.0
     - 998.4
     - 1301
   * - waimea: divider
     - 315.7
     - 308.5
     - 312.2
     - 1221.0
     - 2157
   * - waimea: logic (no corner)
     - 163.6
     -
     -
     -
     - 164
   * - waimea: flow (no corner)
     - 554.4
     -
     -
     -
     - 554
   * - waimea: fault pump_dac_leg (model bench)
     - 596.5
     - 579.0
     - 662.1
     -
     - 1838
   * - waimea: fault band_search_direction (logic, stops at its first failure)
     - 10.9
     -
     -
     -
     - 11
   * - Command benches and those faults
     -
     -
     -
     -
     - 14,419
   * - Decks, fault dump_buffer_input, cml_div2, vco, ``make test``, ``make layout``
     -
     -
     -
     -
     - about 1127
   * - The run, summed CPU
     -
     -
     -
     -
     - 15,545
   * - The run, wall time
     -
     -
     -
     -
     - 8064 s (134.4 minutes)


The clean clone beside it, ``HOME=<empty> CI=true taskset -c 2-7 bash .ci/run`` on 7f7b755, took 3653 s
(60.9 minutes) and 16,903 s of CPU with the same verdicts, its faults 582 s.

The two-core run of 23d01de, in which a planted fault's reruns take the spec check's identical decks (a
cache removed since): the same command on a clean clone of commit
23d01de, started at 05:31 UTC on 2026-12-24 on the machine of the run of 7f7b755, pinned to cores 0 and 1,
with a second clean clone running ``.ci/run`` pinned to the other six cores for its first 59 minutes and
those cores idle after that. It took 7667 s (127.8 minutes) of wall time and 15,001 s of CPU (14,902.6 s
user, 98.5 s system), and ended as the runs before it: cml_div2 and vco SIGNOFF PASS, waimea SIGNOFF OPEN
with only kvco_flatness failing, which is pending; ``make test`` passed 719. The faults took 266 s against
1147 s, the DAC fault's three model runs 263 s from the first one's start to the last one's end, with 18
decks a corner taken from the spec check and the eight that hold the pump run. The spec check took
7003 s against 6546 s, although no bench in it changed but for the loop bench's PFD deck, which it now
takes from the model bench at each corner: the divider bench took 26 % more CPU than in the run of
7f7b755 (2708 against 2157 s) and the vco bench 16 % more (2722 against 2350 s), and the loop bench 6 %
less. So on this machine, too, the benches' CPU moves from run to run by more than the cut, and the
run is 6.6 minutes shorter than that of 7f7b755, where the matched runs of the fault's command give
about 15 minutes. It is 27.8 minutes over the 100-minute budget and 7.8 over CI's 120 minutes on two
cores.

.. list-table::
   :header-rows: 1

   * - Configuration, bench or fault, 23d01de, two cores
     - tt
     - ss
     - ff
     - Ten samples at tt
     - In all
   * - waimea: vco
     - 936.8
     - 920.4
     - 864.3
     -
     - 2722
   * - waimea: model
     - 914.9
     - 795.4
     - 736.8
     -
     - 2447
   * - waimea: loop
     - 1188.4
     - 1147.3
     - 1221.9
     -
     - 3558
   * - waimea: pump
     - 103.6
     - 120.6
     - 106.2
     - 1039.1
     - 1370
   * - waimea: divider
     - 396.4
     - 391.1
     - 410.9
     - 1509.3
     - 2708
   * - waimea: logic (no corner)
     - 147.3
     -
     -
     -
     - 147
   * - waimea: flow (no corner)
     - 514.8
     -
     -
     -
     - 515
   * - waimea: fault pump_dac_leg (model bench)
     - 110.3
     - 107.3
     - 107.2
     -
     - 325
   * - waimea: fault band_search_direction (logic, stops at its first failure)
     - 13.0
     -
     -
     -
     - 13
   * - Command benches and those faults
     -
     -
     -
     -
     - 13,803
   * - Decks, fault dump_buffer_input, cml_div2, vco, ``make test``, ``make layout``
     -
     -
     -
     -
     - about 1198
   * - The run, summed CPU
     -
     -
     -
     -
     - 15,001
   * - The run, wall time
     -
     -
     -
     -
     - 7667 s (127.8 minutes)


The clean clone beside it, ``HOME=<empty> CI=true taskset -c 2-7 bash .ci/run`` on 23d01de, took 3519 s
(58.6 minutes) and 17,160 s of CPU with the same verdicts, its faults 168 s against 582 s.

What the run spends, and what is left to cut:

- The loop bench is now the largest (4002 s), and its settling run alone is about 2500 s of it: a fitted
  behavioural oscillator around the transistor reference buffer, PFD, pump, filter, preset, bias and the
  logic's dividers by four, at the 10 ps step and trtol of the convergence study. KLU does not shorten it.
  A copy of its deck at tt from the six-core run of 7f7b755, run alone on one core with ngspice's ``rusage
  all`` in place of its ``wrdata``, took 682.3 s: 209,063 time points (5432 rejected) and 543,645 Newton
  iterations on 1046 equations, with 624.0 s in loading the devices, 23.2 s in factoring and 8.1 s in
  solving. Nine tenths of it is the devices' evaluation, so no solver can shorten it much; only fewer
  device evaluations can. Counted from that deck and its netlist (a count of instances, not a profile of
  each): 255 transistors, 98 of them in the pump, 48 in the PFD, 44 in the two dividers by four, 33 in
  the preset, 26 in the bias, 4 in the reference buffer and two diodes that load the bias's VCO and
  divider currents, beside 14 resistors and 6 MIM capacitors of the kit.
- The faults run after every bench, and in the run of d498db1 the DAC fault's three model runs took most of
  its 1563 s of wall time with one core often idle (1147 s in the run of 7f7b755, with its tt and ss runs
  side by side). Their timeline at tt in the run of d498db1 (from the run folder's files) holds 113 s of
  single-band bisection rounds and 53 s of the one charge curve with nothing beside them. The model bench
  now finds its band by a search that interpolates between the measured bands: it measures the same ten
  bands at tt in 5 rounds instead of 7 (6 instead of 8 at ss and ff) and writes the same plant to the
  byte. In two matched runs at tt (two cores each, pairs swapped) its wall time fell by 35 and 46 s, and
  in one at ss and one at ff by 65 and 71 s, every figure the same and its CPU within the runs' spread
  (note "Model bench tuning curves cut to the bands the figures read", section "Band search by
  interpolation"). That is wall time in the faults, where the bench runs with at most one other job,
  and next to nothing in the spec check; the run of 7f7b755 holds it, that of d498db1 does not.
  Of the DAC fault's model run at tt in the run of 7f7b755 (596.5 s), the decks that instance no pump
  (tuning 353.2 s, control path 41.6, VCO noise 52.0, edge noise 24.9, probe 24.6, PFD 6.4) took 502.7 s;
  the pump table, charge curve, preset, filters and the pump's and filter's noise decks, which instance
  the pump, and the model's Python took 93.7 s. Since the change of the note "Planted faults take the
  spec check's identical decks", a note removed with the cache, a deck of the fault's reruns that is the
  spec check's deck to the byte, around the same subcircuits, takes that deck's results, and the fault
  runs only the decks that hold the pump. In matched runs of the fault's own command on two cores each,
  it took 246.9 s of wall time and 424.1 s of CPU against 1464.8 s and 2712.3 s, with every figure and
  plant the same.
- The divider's ten samples (1254 s) and the pump's (784 s) each repeat their bench's band search
  (1221 and 998 s in the run of 7f7b755).
- With the faults at 266 s, what is left is the spec check, and its CPU is the decks' own: about 13,500 s
  in the run of 23d01de, of which the decks that oscillate the extracted VCO core (the vco bench, the
  model bench's tuning, control path, probe and noise runs, the pump's VCO points, the divider bench and
  the loop bench's points, probe, control path and run started in lock) hold about 9,500 s by the
  benches' printed parts. The largest cut in sight is the core's plate resistors: drawn as one bent rppd a
  plate, in place of six segments with a floating net each, they cut the vco bench's harness from 30.5
  to 20.3 s of CPU (note "Bent rppd: l is the length of one stripe"); the decks with the whole
  buffers or the whole loop gain less than a third, so over those decks it would be about 2,000 to
  3,000 s of CPU, some 17 to 25 minutes on two cores (an estimate, not a run). It waits on the pending item
  loop_gain_ratio_low_control: with them the loop bench at ff moves to band 6 at 0.495 V, where the
  model's loop gain reads 1.1086 of the settling run's against the row's 1.1. At ff the row already
  reads 1.0806 in band 7 (run of 23d01de), against 1.0534 at tt and 1.0262 at ss, so the model's loop
  gain departs from the transistors' at ff wherever the loop runs, and that is to be found first. Even
  with that cut the run would stand near 100 to 110 minutes, and the settling run, nine tenths of it the
  devices' evaluation, does not shorten without a change to what it simulates.

What changed to bring the run within two cores since the release, each with its comparison in a note:

- A planted fault's reruns took the results of every deck that was the spec check's deck again: the
  same text and every file it reads, of which only the subcircuits that it instances count, so the pump
  DAC fault ran only the eight decks a corner that hold the pump. Its command took 246.9 s against
  1464.8 s in a matched run on two cores each, with the same figures, and it failed loop_bandwidth as
  before. That cache has since been removed.

- Every transient deck and block deck solves with KLU, every noise deck with Sparse 1.3 (note "Solvers").
  In matched runs at tt the vco bench went from 1020.8 to 636.4 s, the model bench from 1149.5 to 853.9 s,
  the divider from 493.8 to 351.5 s, the pump from 90.7 to 69.1 s and the loop from 1246.7 to 1116.5 s,
  each printing every figure the same.
- The model bench measures the charge curve at the middle code of those the trim gives and scales it to
  the others (note "Model bench tuning curves cut to the bands the figures read", section "One charge curve
  a corner"): at tt 759.2 against 577.7 s in a matched run, bw_mhz moved by 0.0034 and 0.0040 MHz against a
  tenth of the row's margin of 0.0625 MHz, and every other row's figure stayed.

- The model bench measures a band's tuning curve only when one of its figures reads it, nine or eleven
  bands of sixteen, and its tuning runs, control step and VCO noise runs load the divider with the
  buffers' input stages or leave the buffers out. Its probe is built from the divider path alone, its
  charge curves start with one aligned cycle, and the sampled model keeps its filter factors. At tt the
  worst lock_us moved by 0.15 us (a stretch row) and every other figure by far less than a tenth of its
  margin (``doc/notes/model_budget.rst``, ``doc/notes/vco_budget.rst``).
- The vco bench loads the divider with the buffers' input stages in its tuning runs. At tt every figure
  moved by less than a thousandth of its margin (``doc/notes/vco_budget.rst``). It no longer runs the control
  step at the lock point, whose figures fed no row; at ss that saves its 22 to 23 s of CPU
  (``doc/notes/vco_budget.rst``, section "Control step cut from the vco bench").
- The loop bench finds its band by a search on demand, 8 to 10 band ends instead of 32, and measures the
  pump at its trimmed code and full scale only (``doc/notes/loop_budget.rst``). Its settling run keeps its
  dividers by four and its whole preset, since a matched run without them moved its figures (note
  "Settling run step control").
- The pump bench loads the divider with the buffers' input stages while it counts the VCO, runs lock runs
  of three cycles judged over two with the stopped VCO and the preset cut to the devices that load vctrl,
  and the dump hold moved to the short dump deck with its fault (``doc/notes/pump_budget.rst``).
- The divider bench surveys the VCO and divider alone and puts 3 fF in place of the halving stages, and its
  judged window stays from 10 ns (``doc/notes/divider_budget.rst``).
- The logic bench runs a simulator process a case, stops at its first failure in sign-off, and runs on a
  sampled model whose advance gives the same results to the last bit at about a quarter of its CPU
  (see "Logic").
- The tspc deck cuts the phase buffers to their input stages and the pfd to its fb latch and stops each run
  0.7 ns after its last edge at ss. The pfd deck reads from the second reference edge and stops at 9 ns, and the
  cp deck runs its transient without the held pump (``doc/notes/tspc_budget.rst``, ``doc/notes/deck_budget.rst``).
- The flow's global router takes Metal2 at an adjustment of 0.9, so that detailed routing starts from half
  the violations and ends at none in the same four iterations (``doc/notes/flow.rst``).

The two-core run of dc2d9b0
---------------------------

The two-core run of dc2d9b0: ``HOME=<empty> CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`` on a
clean clone of commit dc2d9b0, with a copy of the shared folder beside it, started at 18:12 UTC on
2026-12-24 on an eight-core AMD EPYC machine. A second clean clone ran ``.ci/run`` pinned to the other six
cores for its first 48 minutes, and those cores were idle after that. It took 6667 s (111.1 minutes)
of wall time and 13,163 s of CPU (13,076.1 s user, 87.2 s system), exit 0. cml_div2 and vco ended SIGNOFF
PASS, and waimea SIGNOFF OPEN with 32 of 33 items, only kvco_flatness failing, which is pending, and 3 of 3
faults caught. ``make test`` passed 720. The waimea configuration's spec check took 6268 s and its faults
87 s. The run is 11.1 minutes over the 100-minute budget, 21.1 over the 90-minute aim and 8.9 minutes
within CI's 120.

.. list-table::
   :header-rows: 1

   * - Configuration, bench, sample set or fault
     - tt
     - ss
     - ff
     - Ten samples at tt
     - In all
   * - waimea: model (every block and the whole tuning table)
     - 1204.3
     - 1186.9
     - 1139.3
     -
     - 3531
   * - waimea: dac
     - 24.5
     - 21.6
     - 26.0
     -
     - 72
   * - waimea: loop
     - 1246.1
     - 1195.9
     - 1293.6
     -
     - 3736
   * - waimea: pump
     - 93.1
     - 124.8
     - 105.2
     - 1067.2
     - 1390
   * - waimea: divider
     - 382.3
     - 378.0
     - 386.8
     - 1416.2
     - 2563
   * - waimea: logic (no corner)
     - 145.3
     -
     -
     -
     - 145
   * - waimea: flow (no corner)
     - 562.9
     -
     -
     -
     - 563
   * - waimea: fault pump_dac_leg (dac bench)
     - 24.1
     - 24.2
     - 29.0
     -
     - 77
   * - waimea: fault band_search_direction (logic, stops at its first unlisted failure)
     - 14.5
     -
     -
     -
     - 15
   * - Command benches and those faults
     -
     -
     -
     -
     - 12,092
   * - Block decks, fault dump_buffer_input, cml_div2 (spec 219 s, DRC 115 s of wall time), vco (spec 42 s, DRC 19 s), ``make test``, ``make layout``
     -
     -
     -
     -
     - about 1071
   * - The run, summed CPU
     -
     -
     -
     -
     - 13,163
   * - The run, wall time
     -
     -
     -
     -
     - 6667 s (111.1 minutes)


The figures are each job's printed cpu_s, and the last lines the run's own ``time``. The block decks print
no CPU, so their share is what is left of the run's CPU. The planted DAC fault now reruns the dac bench
alone, two short decks a corner, and fails the row pump_dac_term at every corner in its own run (60.65,
61.43 and 59.46 % at tt, ss and ff against at most 3 %; 2.70, 2.95 and 2.32 % on the healthy pump).

Against the two-core run of 23d01de (127.8 minutes, 15,001 s of CPU, on the same kind of machine), the run
is 16.7 minutes and 1,838 s of CPU shorter. The vco bench left the sign-off (2722 s there), and the model
bench, which now measures every band once, took 3531 s against 2447 s. The DAC fault took 77 s against
325 s, which was already cut by the deck cache; without the cache it would have rerun the whole model bench
at three corners, about 2,000 s. The matched runs of the model bench against the vco and model benches of
06b750e (note "Model bench tuning curves cut to the bands the figures read", section "One table a corner")
give 226 to 241 s less CPU a corner for the merge. The loop bench took 5 % more and the divider 5 % less than
in the run of 23d01de, within the spread of CPU from run to run on this machine. The earlier two-core runs,
with their tables, are above.

What is left:

- The spec check, at 6268 s of wall time on two cores, is nearly all of the run. The decks that oscillate
  the extracted VCO core (the model bench's tuning table, control path, probe and noise runs, the pump's
  VCO points, the divider bench and the loop bench's points, probe, control path and run started in lock)
  held about 9,500 s of its CPU in the run of 23d01de by the benches' printed parts; this run's parts
  were not summed that way. The core's plate resistors drawn as one bent rppd a plate cut the vco bench's
  harness from 30.5 to 20.3 s of CPU (note "Bent rppd: l is the length of one stripe"), and they wait on
  the pending item loop_gain_ratio_low_control.
- Every tuning run waits out the start's drift, 5.6 ns of lead-in a band, because the kick holds the
  tank's common mode at vdd/2 (note "Why the tuning table's points drift"). A start at the oscillating
  common mode would shorten the lead-in and the divider bench's 10 ns before its window.
- The loop bench's settling run (2064 s of the loop bench's 3558 s in the run of 23d01de) is nine tenths
  the devices' evaluation of 255 transistors, and shortens only with fewer devices, for example the dividers by four as behavioural
  stand-ins loaded by their own input stages.
- The divider's and the pump's ten samples (1416 and 1067 s) each repeat their bench's band search.
