Two reference steps in the settling run at the trimmed code
===========================================================

The loop bench's settling run used to run the pump at code 20 and step the reference once, by 100 ps, at
cycle 164. It now runs at the code that the trim gives and steps twice, by 100 ps and by 20 ps, and each
step must find the 64 cycles before it within 10 ps peak to peak (LOCK_PP), so that the comparison starts
from a held lock.

Cause
  The trimmed loop crosses over near 3 MHz, not near 5 MHz as at code 20, and the b = 14 filter's zero
  (R1 C1 of about 200 ns, some 48 reference cycles) leaves a slow tail after every disturbance: after
  the 0.5 ns start lag the offset falls from -90 ps to -5 ps only by cycle 160, and after a 100 ps step
  it overshoots by about 18 ps and is still 2 to 4 ps away 100 cycles later.

Attempts
  1. The 100 ps step at cycle 164 and the 20 ps step at cycle 260, on the old detector at code 11
     (``signoff sim signoff/waimea.toml loop --corner tt`` with the loop code of commit b939cb3): the 64 cycles before the
     first step held 12.1 ps peak to peak, and the bench stopped.
  2. The 100 ps step at cycle 232 and the 20 ps step 112 cycles later, 1.82 us in all: at tt on the old
     detector (commit 053a8b1) both steps ran (4.65 and 18.56 % with the model at its own lock point;
     2.92 and 10.87 % once it took the run's settled offset, replayed on that run), but on the settled detector in ``.ci/run`` on a clean clone of
     98a9ca4 the 64 cycles before the 20 ps step held 16.5, 13.0 and 12.4 ps at tt, ss and ff, the tail
     of the 100 ps step, and the bench stopped at every corner. The 64 cycles before the first step held
     8.5 ps at tt, little margin.
  3. The 20 ps step first, at cycle 264, and the 100 ps step 96 cycles later, 1.95 us in all. From the
     run of attempt 2, the cycles before cycle 264 hold well under 8.5 ps, and the 20 ps step's tail, a
     fifth of the 100 ps step's, holds the 64 cycles before the second step within about 3 ps. Lock is
     judged over the last 16 cycles, 82 to 98 cycles after the 100 ps step, where attempt 2's run moved
     by 1.8 to 3.3 ps.

  The model is compared at the run's own offset, the mean of the 16 cycles before the first step, since
  the detector's static offset follows its inputs' edges and those of the fitted divider are not the
  curve deck's; at tt the curve put it at +6.3 ps and the run at +2.4 ps.

Cost
  The settling run grows from 1.2 us to 1.95 us of simulated time.

  ``signoff sim signoff/waimea.toml loop --corner tt,ss,ff`` on commit 1191300 (attempt 3) ran at every
  corner: lock over the last 16 cycles 3.26, 3.27 and 2.07 ps at tt, ss and ff; the 20 ps step within
  15.58, 5.80 and 13.85 %; the 100 ps step within 2.12, 3.35 and 6.52 %.

The gain ratio
  The project's row loop_gain_ratio holds the model's detector gain within 10 % of the gain that best
  fits the 20 ps step. Three attempts, each on the run named:

  1. The model at its own lock point, the old detector at code 11 (commit 053a8b1, tt):
     the best fit takes the model's gain times 0.920, a ratio of 1.087, with the 100 ps step in order
     (its fit 0.982).
  2. The model at the run's settled offset (the same run, replayed): 0.904, a ratio of 1.106.
  3. The settled detector at the trimmed code, the model at the offset held before the first step
     (commit 1191300): ratios of 1.260, 1.011 and 1.218 at tt, ss and ff.

  The row stays open in ``signoff/pending``. The first suspect was the detector's gain with the
  fitted divider's feedback edge, which reaches the PFD through 100 ohm without a reference buffer,
  against the charge-curve deck's buffered inputs. It is ruled out: the curve deck at tt and code 15
  with the feedback driven that way (the deck of commit 1923cfe with its feedback buffer taken out and
  100 ohm in its place, the netlist of the CI run of 98a9ca4) gives a slope of 1.099 of the DC current
  at its lock point against 1.124 with the buffer, 2 % apart, while the fit asks for 21 to 26 %. What
  makes the transistor loop's small-signal gain lower than the model's at tt and ff is not found; the
  filter's fit (3.8 % largest misfit) and the settling run's own ripple (3.3 ps peak to peak against the
  20 ps step) are the next to look at.

  Two replays of that run (the agreement plant and settling waveforms it kept, no new simulation) narrow
  it down. Moving the model's lock point by 2 ps moves the tt ratio from 1.14 through 1.26 to 1.41, so
  the comparison is sensitive to it; but a lock point fitted to the 32 cycles before each step, where no
  step acts, lands within 0.2 to 1.4 ps of the held offset and leaves the 20 ps step's ratio at 1.25,
  1.03 and 1.21 (tt, ss, ff), while the 100 ps step fits at 1.03, 1.05 and 1.06. The transistor loop
  thus responds to a 20 ps step as if its detector had nearly its large-offset slope, without the 10 to
  15 % rise near the lock point that the curve deck shows.

  Cause found (note "Settling run step control"): the settling run's edges sat at a numerical floor.
  At 20 ps with ngspice's default trtol they lay 1.6 to 2.7 ps rms from the finest run at tt, and the 20 ps
  step's fit read that noise as gain. At 10 ps with trtol=1, chosen by a convergence study at tt, the
  ratio reads 1.037, 0.993 and 1.090 at tt, ss and ff (the loop bench on commit e5d0e4e), within the
  row, and the item left ``signoff/pending``.
