Third pole pulled down by the varactor
======================================

The filter alone puts its third pole, R2 with C3, at 90 MHz at tt. Loaded by the VCO, the lpf bench
measures 35 MHz, and the filter's phase at 3 MHz falls from -30.9 to -39.0 deg.

Cause
  The varactor gates are AC-coupled and biased from vctrl through a 42 k resistor, so vctrl sees about
  0.3 pF of varactor-side capacitance in parallel with the 0.18 pF drawn C3. Shrinking the drawn C3
  cannot recover 90 MHz.

Fix
  Open. Either the VCO isolates vctrl from the coupling network (a larger bias resistor or a buffer), or
  R2 and C3 are re-chosen with the VCO's input capacitance counted in C3. The phase margin row is judged
  by the model, which is not built yet; the lpf bench prints the loaded and unloaded figures side by side.
