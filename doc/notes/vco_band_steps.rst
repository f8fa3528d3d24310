Uneven VCO band steps
=====================

The first bank gave an 86 MHz step at the 7 to 8 code change against about 70 MHz for its neighbours,
which left 0.81 of a step of overlap, and the whole range sat at 9.0 to 9.2 GHz in band 0.

Cause
  Every bit carries the same bias resistors, whose parasitic weighs most on the smallest bit. The range
  came from hand estimates of the varactor and bank capacitance.

Fix
  The varactor and coupling capacitors were sized from the measured capacitance per band, a fixed
  differential MIM pair was added, and bits 0 and 1 were drawn a few percent large. The worst overlap at
  tt is now 0.93 of a step.
