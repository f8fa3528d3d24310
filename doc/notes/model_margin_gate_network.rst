Phase margin below 50 deg with the AC-coupled varactor
======================================================

The first model run at tt was made on the VCO with the thin-oxide varactor, whose gates were AC-coupled
from the tank and biased through 42 k, and on the filter with R2 = 8.8 k and a drawn C3. It gave
46.4 deg of phase margin at the worst lock point (band 8, code 21, 0.625 V) against the 50 deg row, with
the crossover at 2.83 to 3.22 MHz. That run used the static tuning curve, because the VCO bench did not
yet measure the control path, so the real margin was lower still.

Cause
  The loaded filter was measured as a two-port with the VCO joined at vctrl. The VCO's control input
  fell from 396 fF at 1 MHz to 275 fF at 30 MHz in that AC run, the gate network's corner lying inside
  the loop band. The lpf bench had shown the same load as -39.0 deg at 3 MHz against -30.9 deg bare.

Fix
  The VCO now has a thick-oxide varactor with its well biased through 1.4 k, so vctrl sees a plain
  capacitance well above the loop band, and the filter counts that capacitance as C3 (R2 = 6.0 k). The
  model bench at tt on the merged circuits gives 54.2 deg at the worst lock point (band 5, code 21,
  0.467 V), with the measured control-path zero and pole (0.60 and 0.81 ns) in the loop gain.
