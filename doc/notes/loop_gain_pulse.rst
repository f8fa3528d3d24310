Crossover above 4 MHz once the pump's pulse gain is counted
===========================================================

The trim sets the pump code from K / (count_high - count_low) with K = 640, chosen so that code 20
(100 uA of DC current) gives a 3 MHz crossover at 350 MHz/V. The model bench first used the pump's DC
current as its gain and found 2.82 to 3.40 MHz and 54.2 deg at tt. The transistor PFD and pump deliver
1.53 to 1.80 times that current in charge per unit of phase error over the corners (see the note on the
model's agreement with the settling run). With that gain counted the model bench gives crossovers up to
5.4 MHz and margins down to 43.7 deg, outside both rows at every corner.

Cause
  K holds the product of pump current and VCO gain for the DC current. The loop gain is the charge per
  cycle per unit of phase error, which the PFD's pulse widths and the pump's switching raise by 53 to
  80 %. The margin falls because the crossover moves above the b = 14 filter's phase peak near 3 MHz.

Attempts
  =======================================================  ================  ==========
  Model                                                    Crossover         Margin
  =======================================================  ================  ==========
  tt, DC current, K = 640 (model bench)                    2.82 to 3.40 MHz  54.2 deg
  tt, pulse gain 1.641, K = 640 (model bench)              4.32 to 5.19 MHz  48.0 deg
  ss, pulse gain 1.805, K = 640 (model bench)              4.53 to 5.29 MHz  43.7 deg
  ff, pulse gain 1.526, K = 640 (model bench)              3.95 to 5.41 MHz  49.5 deg
  tt, pulse gain 1.641, K = 390 (replay on the plant file) 2.92 to 3.48 MHz  54.2 deg
  ss, pulse gain 1.805, K = 390 (replay on the plant file) 3.14 to 3.59 MHz  52.1 deg
  ff, pulse gain 1.526, K = 390 (replay on the plant file) 2.64 to 3.50 MHz  54.2 deg
  =======================================================  ================  ==========

  The replay computes the loop gain from the plant file's five fitted filter elements and its pump
  currents at 0.575 V rather than the bench's measured transimpedance and current at each lock point,
  so with K = 640 it reads 4.46 to 5.15 MHz and 48.1 deg at tt, 4.62 to 5.27 MHz and 43.8 deg at ss,
  and 4.06 to 5.21 MHz and 49.8 deg at ff.

Fix
  Open. Either K's reset default drops to about 390 (codes 11 to 14, where one code step is 7 to 9 % of
  the current), or the pump's pulse charge is brought to its DC current. Note that codes below 16 leave
  the DAC's top leg idle, so the planted fault on that leg would then need to move to a leg that the
  trimmed codes use. Until then the fault cannot be judged either: a replay on the plant files with every
  code from 16 up short of 40 uA reads 2.85 to 3.42 MHz at tt, 3.08 to 3.73 MHz at ss and 2.54 to
  3.44 MHz at ff, inside the window that the fault-free design now misses. K lives in the logic
  package, which the model reads and does not change.
