Gate strap contacts without Metal1 end cap
==========================================

The first drawn divider failed DRC with 34 markers of M1.c1 (Metal1 end cap enclosure of Cont), one at
each end of every gate strap.

Cause
  The kit's nmos PCell draws the gate fingers but no gate contact, so the layout script adds a poly bar
  with one contact above each finger and a Metal1 strap over it. The strap stopped 0.03 um beyond the
  end contacts. At a Metal1 corner the deck wants one side of the contact treated as an end cap of
  0.05 um.

Fix
  The strap now runs 0.115 um past the outer gate edges, which leaves 0.05 um of Metal1 beyond the
  end contacts. The strap is 0.22 um tall, so its long sides keep the 0.03 um enclosure.
