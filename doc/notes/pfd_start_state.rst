Loop start consumed the first reference edge
============================================

The first settling runs pulled vctrl from 0.56 V to 0.07 V within 40 ns although the feedback edge was
placed 0.5 ns after the reference edge, and the loop slipped cycles before it recovered.

Cause
  The feedback input of the PFD started high while its charge node was preset to the idle level. The
  latch then fired a down pulse at once, the first reference edge only reset it, and the real feedback
  edge that followed was read as leading by almost a whole period.

Fix
  Every loop run starts with fb low: the behavioural divider's phase and the halving stages' count
  (START_COUNT = 7, so fb rises on the eighth edge of the feedback buffer) are chosen for it, and the
  settling run refuses a start with the divider output high.
