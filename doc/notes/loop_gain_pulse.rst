Crossover above 4 MHz once the pump's pulse gain is counted
===========================================================

The trim sets the pump code from K / (count_high - count_low) with K = 640, chosen so that code 20
(100 uA of DC current) gives a 3 MHz crossover at 350 MHz/V. The model bench first used the pump's DC
current as its gain and found 2.82 to 3.40 MHz and 54.2 deg at tt. The transistor PFD and pump deliver
1.64 times that current in charge per unit of phase error (see the note on the model's agreement with the
settling run), and with that gain counted the model bench at tt gives 4.32 to 5.19 MHz and 48.0 deg at
the worst lock point, outside both rows.

Cause
  K holds the product of pump current and VCO gain for the DC current. The loop gain is the charge per
  cycle per unit of phase error, which the PFD's pulse widths and the pump's switching raise by 64 % at
  tt. The margin falls because the crossover moves above the b = 14 filter's phase peak near 3 MHz.

Attempts
  ==========================================================  ================  ==========
  Model at tt                                                 Crossover         Margin
  ==========================================================  ================  ==========
  DC current, K = 640 (model bench before the pulse gain)     2.82 to 3.40 MHz  54.2 deg
  Pulse gain 1.641, K = 640 (model bench)                     4.32 to 5.19 MHz  48.0 deg
  Pulse gain 1.641, K = 390 (replay on the tt plant file)     2.92 to 3.48 MHz  54.2 deg
  ==========================================================  ================  ==========

  The replay computes the loop gain from the plant file's five fitted filter elements and its pump
  currents at 0.575 V rather than the bench's measured transimpedance and current at each lock point,
  so with K = 640 it reads 4.46 to 5.15 MHz and 48.1 deg.

Fix
  Open. Either K's reset default drops to about 390 (codes 12 and 13 at tt, where one code step is 8 %
  of the current), or the pump's pulse charge is brought to its DC current. K lives in the logic
  package, which the model reads and does not change.
