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
  (count 0, so fb rises on the first edge of the feedback buffer) are chosen for it, and the
  settling run refuses a start with the divider output high.

A first preset at count 7 also gave a stray feedback edge 2.2 ns early in the run started in lock, which
then counted one edge too many. A halving stage whose clock starts high overrides its preset, so every
run now starts the feedback stages at count 0, where each stage's clock starts low.
