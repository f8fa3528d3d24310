Feedback chain at ss behind the real buffer
===========================================

Driven by the first CML-to-CMOS buffer at ss (1.14 V, 125 C) and 4.1 GHz, the first halving stage did not
divide, while the same stages divided by 16 from a rail-to-rail 25 ps clock in the same deck.

Cause
  The buffer's output reached only 0.1 to 0.89 V into its load at ss, and its self-biased front stages
  have a gain of only 1 to 1.7 each there.

Fix
  A larger predriver (5 um and 10 um) and output stage (16 um and 26 um) restored the steady-state
  division: the tspc bench now divides by 16 at 4.1 GHz at every corner. The start-up is still open: at ss
  the buffer toggles only about 3.5 ns after the tank starts, so the feedback chain loses an edge and the
  loop bench's run started in lock cannot be aligned (pending lock_corners). A resistor-loaded differential
  pre-amplifier ahead of the inverters would add the missing gain.
