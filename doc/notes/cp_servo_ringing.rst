Pump servo rang at code 1
=========================

A 50 mV step on out overshot by 24 % at code 1.

Cause
  The Miller capacitor alone left too little phase margin in the replica servo at the smallest current.

Fix
  A 10 k rppd in series with the Miller capacitor adds a zero. Code 1 is now well damped at every corner,
  and code 31 settles with a time constant of 50 to 100 ns.
