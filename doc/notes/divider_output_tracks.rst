Wiring load on the drawn divider's outputs
==========================================

The drawn divider lost its division at ss. The cml bench on the extracted netlist
(``signoff sim signoff/cml_div2.toml cml --corner ss``) found only 13 rising zero crossings of
ip - in in the 5 ns after its 4 ns start at 7.36 GHz, where 18 were due, and its period measure
failed. At tt the divider bench of the models configuration
(``signoff sim signoff/waimea.toml cml_div2 --corner tt``) on the same drawing lost the division in
its 8.2 GHz run.

Cause
  Each output carried about 20 fF of extracted wiring, where the schematic had estimated 6 fF. The
  first drawing used the schematic's 1 um fingers (16 a pair device), so every gate strap and drain
  strap ran 8.5 um, and the four output tracks ran 41 um across both latches. With the clock nets at
  15 fF (5.4 fF of it between the two clock buses) the tail gates also swung less, 0.42 V peak to
  peak at ss against 0.52 V in the schematic without wire loads. Scratch runs of the same extracted
  netlist at ss and 7.36 GHz, outside signoff, divided by two with the output wiring capacitors
  scaled to 0.5 or 0.3, and failed with all of them, with or without the clock nets' capacitors.

Fix
  The pair devices now have four fingers of 4 um and the tail halves two fingers of 3 um, and the
  schematic gives the same finger counts. The latches are 17 um wide in place of 41 um, the tracks
  are 0.3 um wide and 0.9 um apart, and the clock buses are 0.8 um apart. The extracted outputs
  carry 13.1 to 13.7 fF and the clock nets 7.3 to 7.5 fF, and the cml bench at ss gives 49.98 to
  50.00% duty at 7.36 and 7.68 GHz. The divider bench at tt divides by 2.000 at 6.9 and
  8.2 GHz.

Attempts that did not work
  - Tracks 0.3 um apart in the order ip, in, qp, qn: 24.5 fF on ip and qn, 30.2 fF on in and qp,
    and 8.4 fF from in to qp.
  - Tracks 1.2 um apart in the order ip, qp, qn, in between two vss shields: balanced at 20.0 to
    20.2 fF, but the divider failed at ss as above.
  - The same tracks 0.2 um wide, or on Metal5: 18.4 to 19.5 fF, because the tracks carried only
    about 4 fF of the 20.
