Pump up window wider than the down window
=========================================

The first pump cut delivered +0.96 fC a cycle with coincident 120 ps up and down pulses.

Cause
  The up switch window was 21 ps wider than the down one, because the NAND that drives the up output
  switch pulled up slowly.

Fix
  The NAND's pull-ups were widened from 1 to 2 um, which brought the net charge to about 0.08 fC at tt.
