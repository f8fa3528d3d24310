Third pole pulled down by the varactor
======================================

The filter alone put its third pole, R2 with C3, at 90 MHz at tt. Loaded by the first VCO, the lpf bench
measured 35 MHz, and the filter's phase at 3 MHz fell from -30.9 to -39.0 deg.

Cause
  The varactor gates were AC-coupled and held at vdd through 42 k, so vctrl saw each varactor in series
  with a network whose corner was near 5 MHz, inside the loop band. The same network made the
  control-to-frequency gain lag by about 7 deg at 3 MHz.

Fix
  The varactor wells are now held through 1.3 k, which puts the coupling network's corner near 180 MHz.
  Below it vctrl sees the varactor as a plain capacitance, about 0.28 pF at tt from the vco bench's
  control step on the oscillating VCO, and C3 is made of that capacitance and 15 fF of wiring alone. With
  C1 kept at 11.1 pF, b = 14 asks for 0.79 pF on cp and vctrl together, so C2 is drawn at 0.45 pF beside
  the pump output (30 fF) and its wiring (20 fF), and R2 is 6.0 k for a pole near 90 MHz. The lpf bench is
  an AC deck, so it sees the varactor at its DC bias, with about a tenth more capacitance than the
  oscillating VCO presents, and prints the lower pole. The project's row loaded_third_pole holds that
  figure at 40 MHz or more at every corner. The lpf bench (schematic) prints a loaded third pole of 81.5,
  78.3 and 78.3 MHz at tt, ss and ff, and -31.3, -31.1 and -33.0 deg at 3 MHz. The vco bench's control
  step gives a gain lag of 0.21 deg at 3 MHz and 2.0 deg at 30 MHz at tt.
