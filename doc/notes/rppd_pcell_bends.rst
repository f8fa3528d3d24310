Bent rppd: l is the length of one stripe
========================================

The 20 k gate resistors of the divider (rppd, w = 0.5 um, l = 40 um) are longer than the bias
capacitor beside them is tall. A trial of the kit's rppd PCell with w = 0.5u, l = 40u and b = 3, in a
scratch script, drew four stripes of about 40 um each, some 161 um of body.

Cause
  In the kit's rppd, l is the length of one stripe. The PCell repeats it for every bend, and the model
  does the same (leff = (b + 1) l plus the bends). A bent 20 k resistor is therefore b = 3 with
  l = 10u, which no longer reads as the schematic's single 40 um device.

Fix
  Each gate resistor is four unbent 10 um PCells joined in Metal1. LVS merges the four in series and
  matches them to the schematic's 40 um resistor. The extracted netlist keeps four devices, each with
  its own end resistance, which adds a few hundred ohms to a resistor that only sets the bias corner
  of the clock coupling.
