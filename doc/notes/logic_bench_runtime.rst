Logic bench takes about 16 minutes of CPU
=========================================

We aimed at about 5 minutes on one core for the whole logic bench. The first full run of its 34 cases
took 16.4 minutes of CPU (9.3 minutes of wall time on two simulator processes) with the provisional plant
data of the plan.

Cause
  Each case closes the loop around the sampled model, which takes 0.5 to 1.1 ms of CPU a reference period
  on this machine, and a calibration from reset to lock covers 25,000 to 36,000 reference periods (the
  sequence of 4360 cycles of clk, or about 7500 with a band move, then 16 lock windows). 25 cases run the
  sequence at least once. In lock_tt_235 the model took 38 s of the case's 48 s.

Attempts
  - The filter step of the model recomputes its decay factors for every piece of a period. The bench keeps
    them for durations that recur and checks every 512th step against the model's own, which must agree
    exactly. This cut the model's time in the preset phases from 1.17 to 0.46 ms a period in a standalone
    timing, and little in the closed loop, where the piece durations rarely repeat.
  - The bench reads the logic's outputs only after a rising edge of clk and waits on signal changes rather
    than on every edge of clk. The cocotb share of lock_tt_235 fell from about 10 s to a few seconds.
  - The slip, rail and manual cases start from a loop closed in manual mode, about 1200 cycles of clk in
    place of a calibration from reset.

Fix
  Open until the advance was rewritten (see "Kept factors in the model" below). The model's advance sets
  the bench's time, and 5 minutes would need about 0.2 ms a reference period. ``--jobs 2`` runs the
  cases in two simulator processes, which is how ``make logic`` and the sign-off bench run them. The last run, under ``signoff sim`` with the plant cases of the model, took
  16.3 minutes of CPU and 9.6 minutes of wall time.

A process a case
  A simulator process that runs many cases slows down case after case. midband_count_above took 30 s
  alone and 112 s as the eleventh case of its process, and trim_weakest_gain 37 s against 163 s; the
  cause within the process was not looked into. Each case now runs in its own simulator process, two
  at a time. With the machine shared by other simulations (load average near 17 on eight cores) the
  whole bench took 696.8 s of CPU on 752c2fd, against about 1800 s for the two processes of the run
  before it on the same plant cases, and 929.7 s in the CI run of 475c329, which shared the machine
  with every other bench.

  Sign-off runs the bench with ``--first-failure``: no case starts after a failure, and the cases
  left are printed and counted as failed. A clean run still runs every case. The planted band search
  fault stops after its first two cases (85 s of CPU in the CI run of 475c329).

Kept factors in the model
  A cProfile of lock_tt_235 on f8e8340 put 85 % of the case's Python time in the model's advance, 56 % in
  the filter step alone and 17 % in reading the tuning table. Cocotb and the rest of the closed loop took
  the other 15 %. The step built about fifteen small numpy arrays, twice for each piece of a period, and
  the bench's cached stage saved only the factors, and only when a piece's length recurred.

  The advance now does the same arithmetic with less around it:

  - Each stage keeps exp(s t) and (exp(s t) - 1) / s of its poles for the half and the whole of a piece,
    from one call of ``np.exp``, in a table by duration (4096 entries, emptied when full), and the drive in
    the eigenvector basis by value.
  - The state is taken into the eigenvector basis once a piece, not four times. The products with the
    eigenvectors are summed in Python. numpy multiplies this matrix, a strided view of the complex result
    of ``eig``, by plain sums in column order, and the Python sums repeat that order.
  - The tuning table is read directly, and the frequency at the end of a piece is kept as the next
    piece's first.

  The new advance gives the same feedback edges, filter state, VCO phase and detector state as the old one
  to the last bit. ``tests/test_model_advance.py`` holds the old advance and runs both from reset through
  the band search, the three presets, a pumped release, a slip of 12 cycles and a rail on each plant case
  in ``tests/cases``, with the bench's clip after every period. It also checks that one unit in the last
  place of one factor is caught. The model bench's lock sequence (``lock_time`` at 230, 235 and 240 MHz at
  tt, ss and ff) gave the same result to the last bit with both advances, in 44.6 s of CPU against
  197.4 s (a script run once on 03ac34e, not committed). The sums hold for the numpy in use; a numpy that
  multiplied a strided matrix in another order would fail the test, and the model would then need the
  matmul back.

  The bench's cached stage, now redundant, is removed. Its closed loop holds the signal handles, sets its
  timers in simulator steps (1 fs, checked when the loop starts), merges the reference edge into the
  sorted feedback edges without a sort of tagged tuples, and clips the filter only when a node is at or
  past a rail, which gives the same bytes as ``np.clip`` (-0 included). In lock_tt_235 on 03ac34e, timed
  once with ``time.process_time`` around each advance (not committed), the model took 4.5 s of the 7.2 s
  that the simulator process had used by its 22,528th period.

  Each case's simulator process writes its own CPU as it ends, and the bench prints it as
  ``cpu_<case>_s``. A case that writes none, or a garbled figure, fails the bench. On f8e8340 the bench
  ran a Python process a case to take its CPU from ``wait4``, which adds about 0.4 s a case to that
  run's figures.

  The runs below are ``taskset -c 2,3 signoff sim signoff/waimea.toml logic -j 1 --out
  build/signoff/NAME``, each from a copy of its commit, both started together on cores 2 and 3 while the
  machine ran other benches (load average 17 to 20). The run on 03ac34e ended after 9 minutes, and the
  later cases of f8e8340 shared the cores with the lock sequence comparison and a profile instead, so the
  figure of one case is good to about a third. Both passed every case with ``reset_unknowns = 0``. Run
  alone at other times under a similar load, the bench took 601.0 s on f8e8340 (logic_f8e8340) and
  290.4 s on 03ac34e (logic_03ac34e). The planted band search fault, applied by hand to a copy of
  03ac34e, failed lock_tt_230 and lock_tt_235 and stopped with 34 failures counted, in 26.4 s of CPU
  (``python3 -m waimea.logic --jobs 2 --first-failure``).

  .. list-table::
     :header-rows: 1

     * - Case
       - Before, f8e8340 (s)
       - After, 03ac34e (s)
     * - lock_tt_230
       - 18.9
       - 7.4
     * - lock_tt_235
       - 23.0
       - 7.7
     * - lock_tt_240
       - 22.6
       - 9.2
     * - lock_ss_230
       - 19.7
       - 9.0
     * - lock_ss_235
       - 26.5
       - 7.9
     * - lock_ss_240
       - 24.8
       - 8.0
     * - lock_ff_230
       - 20.0
       - 7.9
     * - lock_ff_235
       - 29.6
       - 7.9
     * - lock_ff_240
       - 27.8
       - 8.7
     * - no_band_reaches
       - 19.1
       - 7.3
     * - end_fast_beyond
       - 27.6
       - 6.2
     * - end_slow_beyond
       - 18.4
       - 6.3
     * - end_fast_kept
       - 28.0
       - 9.4
     * - end_slow_kept
       - 25.4
       - 8.3
     * - end_inner_neighbour
       - 44.4
       - 13.1
     * - end_fast_beyond_rising
       - 25.3
       - 7.7
     * - end_slow_beyond_rising
       - 17.4
       - 7.5
     * - end_fast_kept_rising
       - 25.4
       - 9.4
     * - end_slow_kept_rising
       - 23.4
       - 8.8
     * - end_inner_neighbour_rising
       - 44.2
       - 12.5
     * - midband_count_above
       - 23.6
       - 7.8
     * - midband_count_below
       - 22.6
       - 8.9
     * - trim_weakest_gain
       - 24.1
       - 11.1
     * - trim_strongest_gain
       - 25.2
       - 8.2
     * - manual_band_and_code
       - 5.5
       - 2.5
     * - slip_relock
       - 10.2
       - 4.2
     * - stuck_at_rail
       - 12.2
       - 5.8
     * - restart_relocks
       - 23.4
       - 11.7
     * - slip_recalibrates
       - 41.0
       - 19.3
     * - registers
       - 1.3
       - 1.1
     * - asynchronous_plus
       - 1.9
       - 2.1
     * - asynchronous_minus
       - 2.1
       - 2.1
     * - asynchronous_fast
       - 2.0
       - 2.2
     * - same_frequency_random_phase
       - 5.0
       - 5.9
     * - All cases
       - 711.6
       - 263.1
     * - Bench, cpu_s
       - 712.0
       - 268.6

  The table's runs are logic_f8e8340_ab and logic_03ac34e_ab.
