The detector's charge curve, measured where the loop runs
=========================================================

The model took the detector and pump gain from a secant: the charge a cycle with the feedback 50 ps late
minus that with it 50 ps early, at code 20, over 100 ps and the DC current. That gave 1.64 of the DC
current at tt and 1.81 at ss. The loop in lock works within a few picoseconds of its static phase error and
at the trimmed codes 10 and 11, where the charge slope is larger, so the loop crossed over higher than the
model printed (the plan's design review, section "Review of the release").

Measurement
  ``characterise.curve_deck`` holds one reference buffer on each input, the PFD and the pump at one code
  into a held output at 0.575 V. The feedback's lag behind the reference steps once a reference period
  through -100 to +100 ps, 2 ps apart within +-20 ps and 10 to 20 ps apart beyond, after aligned cycles
  that start the dynamic latches and the pump's servo (two in the loop bench, one in the model bench, see
  the model budget note). The charge of each cycle is the mean of
  i(vhold) over one period centred on its edges, times the period. The model bench measures the curve at
  every code that the trim can give at its corner, one deck a code on its worker pool.

  Two checks, at tt and code 11 with the schematic of commit 6cec6d3, show that no cycle remembers the one
  before it:

  ==========================================  ===========  ===========  ===========
  Charge a cycle (fC)                         -5 ps        0 ps         +5 ps
  ==========================================  ===========  ===========  ===========
  separate instances (the old pulse deck)     -1.218       -0.584       +0.041
  swept, rising order                         -1.218       -0.584       +0.040
  ==========================================  ===========  ===========  ===========

  A falling sweep gave the same 37 charges within 0.005 fC. At a 20 ps maximum step the curve carried
  about 0.2 fC of step noise (the charge at -8 ps came out below that at -10 ps), so the deck keeps 5 ps.
  One code costs about 80 s of CPU, against 72 s for the three-instance pulse deck of one code.

What the model does with it
  The plant holds Q(dt) for each measured code (``charge_curve`` in the plant file); a code without its
  own curve takes the nearest measured code's, scaled by the ratio of the DC currents. The loop locks
  where Q = 0, and the slope there, a line fitted over +-4 ps, is the detector's small-signal gain: the
  bandwidth and margin figures use it, with the DC current's dependence on vctrl kept. The sampled loop
  runs the pump at its DC current while up or down is held and adds the rest of the measured charge,
  Q(dt) - I dt, to the pump node at each reset, so that every cycle delivers the measured Q(dt) at its
  own lag; beyond the measured span each further second adds the DC current's charge.

  ``tests/test_loop_gain.py`` holds a known nonlinear curve (a line plus a tanh of 10 ps) whose lock
  point lies off zero, a curve shifted so that the sampled loop locks at +4 ps, and a case where the
  nonlinear curve and a line of its slope at the lock point give the same 2 ps step response while the
  DC current alone does not.

First figures
  On the detector of commit 6cec6d3, K = 390 (``signoff sim signoff/waimea.toml model --corner tt``,
  schematic, 27 C):

  ======  ================  ================  ==================================================
  Code    Lock point        Slope there       Incremental slope at -100, -50, -20, +20, +50, +100 ps
  ======  ================  ================  ==================================================
  10      +4.75 ps          2.14              1.15, 1.30, 1.83, 1.79, 1.27, 1.12
  11      +4.68 ps          2.14              1.15, 1.30, 1.83, 1.79, 1.26, 1.11
  ======  ================  ================  ==================================================

  With that slope the crossover at tt is 3.74 to 4.33 MHz and the worst margin 50.75 deg, against 2.96
  to 3.44 MHz and 53.66 deg from the old secant: the loop bandwidth row is missed at tt until K is set
  again from the slope at the lock point.

With the settled detector
  The PFD and pump were then mended (``doc/notes/detector_slope.rst``), and K was set last from the
  slope at the lock point: K = 520, where the trim gives codes 13 to 16 and a code step is at most
  7.7 %. ``signoff sim signoff/waimea.toml model --corner tt,ss,ff`` on commit ac9ebfb (schematic;
  the extracted divider in the VCO's tuning) gave:

  - tt: codes 13, 14 and 15; lock point +6.9 ps; slope there 1.127 of the DC current; incremental
    slope 1.01, 1.03, 1.09, 1.09, 1.00 and 0.98 at -100, -50, -20, +20, +50 and +100 ps (code 13);
    crossover 2.75 to 3.10 MHz, margin 54.5 deg.
  - ss: codes 14, 15 and 16; lock point +10.4 ps; slope 1.089; incremental 1.05, 1.03, 1.05, 1.07,
    1.00 and 0.97 (code 14); crossover 2.56 to 2.96 MHz, margin 54.6 deg.
  - ff: codes 13 and 14; lock point +3.3 ps; slope 1.152; incremental 0.98, 1.02, 1.06, 1.07, 0.99 and
    0.97 (code 13); crossover 2.73 to 3.45 MHz, margin 54.1 deg.

  Every incremental slope from -100 to +100 ps lies within 0.84 to 1.01 of the slope at the lock point.
  The model bench's CPU at tt went from 1556 s (before, commit 6cec6d3) to 1823 s with two curves on the
  old detector. Each curve costs about 80 s and up to three codes are measured where the pulse deck was
  one deck of 72 s; the rest of the rise was not separated from the load of the runs beside it.

