Feedback chain at ss behind the real buffer
===========================================

Driven by the first CML-to-CMOS buffer at ss (1.14 V, 125 C) and 4.1 GHz, the first halving stage did not
divide, while the same stages divided by 16 from a rail-to-rail 25 ps clock in the same deck.

Cause
  The buffer's output reached only 0.1 to 0.89 V into its load at ss, and its self-biased front stages
  have a gain of only 1 to 1.7 each there.

Fix
  A larger predriver (5 um and 10 um) and output stage (16 um and 26 um) restored the steady-state
  division: the tspc bench now divides by 16 at 4.1 GHz at every corner. The start-up stayed open: at ss
  the buffer toggled only about 3.5 ns after the tank started, so the feedback chain lost an edge and the
  loop bench's run started in lock could not be aligned.

  A resistor-loaded input pair ahead of the inverters now adds the missing gain (``cml2cmos_gain.rst``).
  The tspc bench still divides by 16 at 4.1 GHz at every corner. In ``signoff sim signoff/waimea.toml loop
  --corner ss`` the run started in lock now counts one feedback edge a reference edge and corrects its lag
  the right way, so lock_corners has its ss figure (1.549 ps from the settling run).
