Settling run step control
=========================

The loop bench's settling run (1.95 us, the fitted oscillator and dividers around the transistor reference
path, PFD, pump, filter, preset and bias) ran at a largest step of 20 ps with ngspice's default
truncation-error tolerance (trtol of 7). The design review measured its feedback edges 2.8 ps rms away
from the same deck at 5 ps over the first 300 ns at tt, and the 20 ps step's gain fit read that noise as
gain: the gain ratio read 1.260 at tt at 20 ps, 1.067 with trtol=1 and 1.042 at 5 ps.

Cause
  With the default trtol, ngspice's local truncation error control lets the trapezoidal steps grow to the
  20 ps ceiling between edges, and each feedback edge of the fitted oscillator lands with an error of a
  few picoseconds that differs from cycle to cycle. The 20 ps step moves the edges by at most 20 ps, so a
  few picoseconds of that noise change its fitted gain by a quarter.

The study
  ``make loop-study CORNER=tt`` runs the loop bench's characterisation, probe and agreement plant once,
  then the settling run at every setting of ``STUDY_SETTINGS`` at once, one ngspice thread each, and
  judges each as the loop bench does: the peak-to-peak and mean edge offset over the last 16 cycles, the
  offset held before the first step, the model's error after the 20 ps and the 100 ps step, and the gain
  ratio from the 20 ps step. Each run's offsets at every reference edge are compared with the finest
  run's (5 ps with trtol=1), as an rms over the whole run and over its first 300 ns. The runs pair cycle by
  cycle: their buffered reference edges differ by up to 1.4 ps, at 20 ps against 5 ps, and that is part
  of the offsets.

  The rule: the cheapest setting whose edges stay within 0.5 ps rms of the finest over the run and whose
  gain ratio is within 0.02 of the finest's. The whole run is taken, because every figure reads cycles
  after the first 300 ns: the pull-in from the 0.5 ns start lag is read by none.

Final deck
  ``make loop-study CORNER=tt`` on commit 9c467b7 (the settling deck as the loop bench runs it, with the
  logic's dividers by four and the whole preset), schematic blocks with the fitted oscillator; CPU on the
  shared eight cores, the five runs at once:

  ==============  ======  ========  =======  ======  =========  ======  ========  =========  ==========
  setting         cpu_s   pp (ps)   mean     held    20 ps (%)  ratio   100 ps    rms (ps)   rms 300 ns
  ==============  ======  ========  =======  ======  =========  ======  ========  =========  ==========
  20 ps           383.5   1.875     6.270    -0.569  14.28      1.213   3.603     1.614      2.063
  20 ps, trtol=1  483.5   4.273     6.507    0.051   6.802      1.070   4.108     0.311      0.381
  10 ps, trtol=1  680.7   3.431     6.674    -0.285  3.493      1.037   4.049     0.317      0.561
  5 ps            1225.0  3.518     6.555    -0.019  3.516      1.042   3.778     0.011      0.013
  5 ps, trtol=1   1217.0  3.513     6.547    -0.025  3.482      1.042   3.783     0          0
  ==============  ======  ========  =======  ======  =========  ======  ========  =========  ==========

  pp and mean are the edge offset's peak to peak and mean over the last 16 cycles, held the offset held
  before the first step, 20 ps and 100 ps the model's error after each step, ratio the gain ratio, rms the
  offsets' difference from the finest run over the whole run and over its first 300 ns, all in ps or %.

  20 ps with trtol=1 keeps its edges within 0.31 ps rms but reads a gain ratio of 1.070, 0.028 from the
  finest's 1.042, and fails the rule. 10 ps with trtol=1 keeps its edges within 0.32 ps rms and its gain
  ratio within 0.005, and it is the setting taken: 1.77 times the CPU of 20 ps with the default trtol in
  these matched runs, against 3.2 times for 5 ps. Over the first 300 ns alone it reads 0.56 ps rms. The
  lock ripple is not numerical: the finest runs read 3.5 ps peak to peak.

First study, on a cut deck
  The first study ran on a deck without the dividers by four and with the preset cut to its six
  transmission gates (commit 8cee642, ``make loop-study CORNER=tt``; the run of commit 411d4a1 made the
  same five transients and stopped at its check that two runs' reference edges pair within 1 ps, which
  was too tight, and its figures replayed through the mended analysis are the same to the digit):

  ==============  ======  ========  =======  ======  =========  ======  ========  =========  ==========
  setting         cpu_s   pp (ps)   mean     held    20 ps (%)  ratio   100 ps    rms (ps)   rms 300 ns
  ==============  ======  ========  =======  ======  =========  ======  ========  =========  ==========
  20 ps           247.3   3.374     5.537    -1.236  15.74      1.307   5.053     2.727      3.630
  20 ps, trtol=1  334.2   3.462     4.103    -2.533  4.235      1.057   3.903     0.362      0.529
  10 ps, trtol=1  459.7   3.074     3.732    -2.951  3.549      1.074   3.856     0.347      0.579
  5 ps            796.0   2.991     3.856    -2.709  2.921      1.052   3.670     0.011      0.010
  5 ps, trtol=1   789.3   3.006     3.847    -2.714  2.923      1.052   3.660     0          0
  ==============  ======  ========  =======  ======  =========  ======  ========  =========  ==========

  On that deck the rule picked 20 ps with trtol=1 and missed 10 ps with trtol=1 by its gain ratio (0.022
  from the finest); on the final deck the two trade places. At edges within about 0.3 ps rms the gain fit
  itself moves by 0.02 to 0.03 from deck to deck, which is the spread of the rule's second test.

The cut that was not made
  The design review proposed to leave out the settling run's two dividers by four, whose outputs no
  figure reads, and its preset at code 0. A matched run at 20 ps with trtol=1 (the same commit with the
  deck restored, one setting; commit 8cee642 with the patch of that restoration) read against the cut
  deck:

  ==================  ======  ========  =======  ======  =========  ======  ========
  deck                cpu_s   pp (ps)   mean     held    20 ps (%)  ratio   100 ps
  ==================  ======  ========  =======  ======  =========  ======  ========
  whole               472.1   4.273     6.507    0.051   6.802      1.070   4.108
  reference divider   374.1   3.454     6.771    0.154   5.806      1.061   3.657
  cut                 334.2   3.462     4.103    -2.533  4.235      1.057   3.903
  ==================  ======  ========  =======  ======  =========  ======  ========

  The reference divider's input loads the buffered reference, so without it the reference edge comes
  earlier and the held offset moves by 2.6 ps; with the reference divider kept and the rest cut, the lock
  ripple still moved by 0.8 ps, more than a tenth of its row's margin. The whole deck stays, and the
  settling run keeps both dividers and the whole preset. The "whole" row is the loop bench's own deck.

Three corners
  ``signoff sim signoff/waimea.toml loop --corner <corner>`` on commit e5d0e4e, 10 ps with trtol=1, CPU on
  the shared eight cores with the three corners at once:

  ======  ====  ========  =======  ======  =========  ======  ========  ============
  corner  code  pp (ps)   mean     held    20 ps (%)  ratio   100 ps    cpu_settling
  ======  ====  ========  =======  ======  =========  ======  ========  ============
  tt      15    3.431     6.674    -0.28   3.49       1.037   4.05      675.4
  ss      15    3.322     15.785   7.18    4.61       0.993   2.17      649.9
  ff      14    3.929     -0.948   -6.10   4.97       1.090   6.22      707.1
  ======  ====  ========  =======  ======  =========  ======  ========  ============

  The project's row loop_gain_ratio (0.9 to 1.1) is met at every corner, and it leaves
  ``signoff/pending``; ff keeps the least margin, 0.010. At 20 ps with trtol=1 (commit 9c467b7, the same
  command) the ratio read 1.070, 1.000 and 1.055, and the 20 ps step's error 6.80, 7.56 and 5.58 %.

The held offset and the curve's lock point
  The model's charge curve puts its lock point (Q = 0) at 6.25, 9.92 and 3.43 ps at tt, ss and ff; the
  settling run holds -0.28, 7.18 and -6.10 ps before its first step, 6.5, 2.7 and 9.5 ps earlier. The
  curve deck drives both PFD inputs through the transistor reference buffers, while in the settling run
  the feedback comes from the fitted divider's tanh edge through 100 ohm, whose shape does not follow
  the corner. The PFD's feedback input reaches its threshold at another point of an edge of another
  shape, so the loop rests where the charge is zero for those edges: a static offset that belongs to the
  bench's stand-in, not to the loop. No run isolated the edge shape at each corner, so why ff differs
  most is not shown. It is not a gain error: the model is
  compared at the run's own held offset, and the static phase error row is judged by the pump bench on
  the transistor divider's edges (19.2 to 21.5 ps at its worst control voltage).

Cost
  In the final deck's matched runs the chosen setting costs 1.77 times the settling run's CPU at 20 ps with
  the default trtol (680.7 against 383.5 s), and 5 ps would cost 3.2 times. Its increment on two cores is
  in the README's section "Sign-off budget".

The dividers' second stages
  Nothing reads the outputs of the settling run's two dividers by four; only the reference divider's
  input loads the buffered reference, and the feedback divider's input the fitted divider's edge. The
  second halving stage of each was left out, its clock gates (5 um of gate) standing as 5 fF on the
  first stage's output. A matched run at tt on commit 147e9c4 (the loop bench's own settling deck and its
  copy, each pinned to its own core at once, on a loaded machine), judged with the bench's own functions:

  ==============  ======  ========  =======  ======  =========  ======  ========
  deck            cpu_s   pp (ps)   mean     held    20 ps (%)  ratio   100 ps
  ==============  ======  ========  =======  ======  =========  ======  ========
  whole           679.5   4.264     11.623   3.636   2.300      1.0085  2.281
  first stages    629.1   4.268     11.631   3.637   2.300      1.0088  2.281
  ==============  ======  ========  =======  ======  =========  ======  ========

  The cut saves 7 % of the settling run and moves no figure by more than 0.01 ps or 0.0003, so the
  settling run keeps only the first stages (``loop.DIVIDER_INPUT_STAGE``).
