Pump servo compared against out, not the dump node
==================================================

With up or down held on for the pump's DC points, the dump node fell to about 0.03 V, and the replica
servo, which first compared against the dump node, drove the up source far off.

Cause
  The unity buffer that holds the dump node can only source or sink about 15 uA, far below the 100 uA of
  a held branch.

Fix
  The servo compares the replica's middle node with out directly. The buffer still holds the dump node
  within 3 mV of out during normal pulses. During long acquisition pulses the dump node drifts, so some
  charge sharing remains until lock.
