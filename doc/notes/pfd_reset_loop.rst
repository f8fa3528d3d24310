PFD reset loop too slow
=======================

The first PFD gave 250 ps of overlap at tt, and still 150 to 160 ps with its reset delay removed.

Cause
  The NOR reset acted only on the charge nodes, so the loop that sets the overlap ran through five stages
  of 30 to 40 ps each.

Fix
  reset_bar pulls each latch node up directly, which shortens the loop to three stages. The overlap is
  114 ps at tt, 155 ps at ss and 83 ps at ff.
