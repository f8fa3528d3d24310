Charge sharing in the TSPC output stage
=======================================

With the clocked NMOS at the foot of the output stack, a held high output lost charge every low half of
the clock.

Cause
  Precharging hold joined outb to a discharged node in the stack.

Fix
  The clocked NMOS sits next to outb instead.
