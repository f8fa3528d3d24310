Initial conditions crash ngspice beside XSPICE stand-ins
========================================================

The first behavioural loop crashed ngspice 45 with a segmentation fault at the first time step whenever
the deck held an .ic, on any node.

Cause
  The crash appears only with the XSPICE stand-ins of the dividers and the PFD in the deck; a small deck
  with one adc_bridge and an .ic runs, so the exact trigger was not isolated.

Fix
  With XSPICE stand-ins the behavioural filter holds its capacitors at the start voltage through clamps
  that act only at the operating point, and the loop deck has no .ic. The transistor loop uses .ic.
