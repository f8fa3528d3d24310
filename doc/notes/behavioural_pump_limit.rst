Behavioural pump gave no current
================================

The first behavioural loop never moved vctrl, although the PFD produced up and down pulses.

Cause
  The stand-in pump wrote its switch law with limit(), which ngspice's B-source did not evaluate as
  intended, and the source delivered no current without an error.

Fix
  The law is written with min() and max(). The loop bench's lock figure caught it, since the phase error
  did not move from its start value.
