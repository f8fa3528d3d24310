Feedback chain fails at ss with the real buffer
===============================================

Driven by the CML-to-CMOS buffer at ss (1.14 V, 125 C) and 4.1 GHz, the first halving stage did not
divide, while the same stages divided by 16 from a rail-to-rail 25 ps clock in the same deck.

Cause
  The buffer's output peaked at only 1.06 V of the 1.14 V supply at that rate, and its duty cycle there
  was not measured, so it is not yet known whether the swing or a short high phase breaks the stage.

Fix
  Open. The band search visits the top band, so the chain must divide there at every corner.
