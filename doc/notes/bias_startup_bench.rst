Start-up bench blind to a broken start-up
=========================================

With the start-up branch disconnected, the bias still started on the supply ramp, so a ramp-only bench
could not show a broken start-up circuit.

Fix
  The bias bench pulses en low from 3.0 to 3.5 us, which leaves the beta multiplier in its zero-current
  state, and prints the restart time. With the start-up branch disconnected the restart measure fails.
