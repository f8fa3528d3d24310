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
  K's reset default is now 390, set from the measured pulse gain. With the final VCO (about 400 MHz/V)
  the trim picks codes 10 and 11, where one code step is 9 to 10 % of the current. The model bench then
  gives 2.90 to 3.45 MHz and 53.6 deg at tt, 3.14 to 3.55 MHz and 51.9 deg at ss, and 2.84 to 3.53 MHz
  and 54.2 deg at ff, on the schematic of commit 0620480 (``signoff sim signoff/waimea.toml model --corner
  X``). The planted DAC fault moved from the top leg, which codes below 16 leave idle, to bit 3, the
  heaviest leg that codes 10 and 11 use.

  Why the pump's charge per unit of phase error exceeds its DC current is not found yet. The pulse gain
  varies from 1.53 at ff to 1.81 at ss and the trim does not see it, so it takes part of the bandwidth
  window. A pump whose pulse charge equals its DC current would give that margin back.

Superseded
  The secant above missed where the loop runs: near the lock point and at the trimmed codes the slope was
  2.14 of the DC current at tt. The model now takes the measured charge curve and its slope at the lock
  point, the PFD and pump were mended so that the slope is flat within about 15 % from -100 to +100 ps,
  and K is 520 (``doc/notes/detector_charge_curve.rst``, ``doc/notes/detector_slope.rst``).
