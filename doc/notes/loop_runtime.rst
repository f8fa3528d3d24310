Whole transistor loop runs for hours
====================================

The plan expected 10 to 20 minutes a corner for 1.2 us of the whole transistor loop. A 10 ns run of the
whole loop at tt took 90 s of CPU, which puts 1.2 us near 3 hours a corner.

Cause
  The loop holds about 450 PSP transistors, and every time step (2.5 ps, 50 a VCO cycle) costs about
  20 ms of device evaluation on one thread. KLU instead of the default solver saved 5 %. The six
  CML-to-CMOS buffers (132 devices) and the pump with its DAC legs and servo (98) are the largest shares.

Fix
  The loop rows are judged by the two-run form that the specification allows past 30 minutes a corner: a
  settling run with the oscillator and dividers behavioural, fitted at the corner to the VCO's own tuning
  curve and to the divider delay measured on transistors, and ten reference cycles of the whole transistor
  loop started in lock, which must show the right count and a correction of the right sign. The whole run
  stays a make target (``make loop``), whose results are recorded in the README. One whole run of 0.6 us
  at tt took 5511 s of CPU for its transient, 9.2 s a nanosecond.
