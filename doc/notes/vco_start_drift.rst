VCO frequency drifts for nanoseconds after the start
====================================================

The first control-step run at tt read a low-frequency gain of 955 MHz/V on band 7, where the tuning
table gives about 350 MHz/V, with -1.2 deg at 3 MHz and -11 deg at 30 MHz.

Cause
  The frequency keeps rising for more than 10 ns after the oscillation starts: by 8 MHz between 1 and
  3.5 ns and still by about 0.2 MHz a nanosecond at 15 ns. The bank's switch plates are held through
  31 k resistors and settle with a time constant of several nanoseconds, and with the PMOS varactor the
  frequency also follows the amplitude while it settles. A 20 mV step moves the frequency by only 7 MHz,
  so the drift after the step was read as part of the response. The varactor wells also dip by about
  25 mV as the swing builds and take about 2 ns to return to vdd, which shifted the first level of the
  stepped tuning run.

Fix
  The control step is run twice from the same start, once stepped and once held with the same
  breakpoint, and the transfer and admittance are taken from the difference of the two, in which the
  drift cancels. Repeated on the same case, the pair gave 354 MHz/V, -0.24 deg at 3 MHz and -2.2 deg at
  30 MHz. A test adds a slow drift to a synthetic frequency-modulated tank and checks that the held run
  removes it.

  The stepped tuning run measures its levels in rising order, so the drift adds to every rise from one
  level to the next.
  The held run at ss still rose by 4.6 MHz between 4 and 12 ns at a constant control, and with the
  first level counted at 4 ns the drift raised the gains early in the sweep more than late, which read
  as 1.4 points of extra flatness error at tt (7.2 % against 5.8 %). The run now holds a lead-in level,
  one step below the first, for 5.6 ns, so every measured level is reached by the same step after the
  wells have recovered and most of the drift has passed.
