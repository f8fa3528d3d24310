Loop bench figures that did not repeat at ff
============================================

The loop bench at ff gave phase_pp_ps 2.259 and step_error_pct 8.57 on commit e63dc55, against 1.83 and
6.98 in the release run of 810aec2, with the same circuits, benches and loop code.

What repeats
  Two loop benches at ff on one machine, each from a fresh clone of 6cec6d3 (which adds only
  signoff/vco.limits.toml to e63dc55) with its own layout and extraction, agree to the last digit with
  each other and with the release run (phase_pp_ps 1.830, step_error_pct 6.98). Every deck, netlist and
  result file of the two run folders is the same but for the clone's path; only the CPU times differ
  (1705 and 1498 s). Magic writes the divider's coupling capacitors in another order on each
  extraction, but signoff sorts them, so the simulated netlist is the same. The GDS of two layout runs
  differs only in its time stamps. No result of the bench depends on the order in which its ngspice
  runs end, on a set's order or on a time.

Cause
  The settling run sits at its numerical noise floor at ff. In five settling runs whose
  oscillator_divider.sp differed from the first run's in one to four values, mostly by one in the last
  digit written, phase_pp_ps went from 1.830 to between 1.41 and 2.53 ps and step_error_pct from 6.98 to between 8.03
  and 9.22 %. That file carried the fitted control input of the oscillating VCO to six digits. With the
  gate node's corner near 300 MHz, ten times above the highest measured frequency, the direct
  capacitance, the varactor and the bias resistor trade against each other at the same misfit and the
  leak is barely resolved, so where the fit stopped followed the last bits of the arithmetic.

  These bits differ between processors: OpenBLAS picks its kernels, and numpy its vector loops, for the
  processor it runs on. Rebuilding the deck from the first run's result files with OpenBLAS's Haswell
  kernels and numpy without AVX-512, as on a processor that lacks AVX-512, changed c_direct and
  c_couple by one in their sixth digit. The settling run on that deck, judged with the plant fitted
  on the same kernels, gave phase_pp_ps 2.259 and step_error_pct 8.57, the figures of e63dc55.
  OpenBLAS's Haswell kernels alone moved the leak from 164 to 49 Gohm. Noise of 1e-12 on the measured
  admittance moves the fit as far, and once in 150 draws to c_direct 6.5 instead of 11.6 fF at the
  same misfit. With those kernels the fits at tt and ss move in their sixth digit too; their settling
  runs were not repeated.

Fix
  The fit of the control input takes a weak pull towards the nominal network (weight 1e-3 on the log
  of each element), which picks one point of the valley for about 5e-4 of misfit, and runs to
  tolerances of 1e-12. The fitted oscillator writes the control input to four digits. The deck is then
  the same with every kernel and vector width tried, at tt, ss and ff. tests/test_repeat.py fits an
  ff-like input with 1e-12 noise twenty times and requires the same deck each time; the old fit fails
  it.

  The fitted values change (at ff c_direct 5.70 fF, c_varactor 281 fF, r_bias 625 ohm, leak
  1.29 Gohm), so this commit no longer prints the release run's loop figures at any corner. At ff the
  loop bench now gives phase_pp_ps 1.845, step_error_pct 8.34, power 33.701 mW and count error 0 (CPU
  1411 s); tt and ss were not run, and the loop rows need a new run.
