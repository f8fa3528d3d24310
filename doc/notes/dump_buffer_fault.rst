Dump buffer fault hardly moved the static offset
================================================

With the dump buffer's input pair tied to the dump node instead of out, the pump bench still met the
static phase error row at every corner. The worst offset rose from 8.8 ps to 22.2 ps (ss, 0.8 V).

Cause
  The replica servo sets the up current equal to the down current at the voltage of out, so an undriven
  dump node settles where the two sources balance, close to out. It sits 50 to 92 mV away at the ends of
  the control range and within 12 mV in the middle. The source nodes then share about 25 aC per millivolt
  with the filter at each change-over, which moved the offset by 13 to 31 ps at 0.35 and 0.8 V.

Fix
  The pump bench prints the mean difference between dump and out over the locked cycles (dump_hold_mv),
  and a block row holds it to 25 mV. The intact buffer keeps it within 13 mV at every corner and within
  21 mV over ten mismatch samples at tt, which the row does not judge. The fault gives 68 to 92 mV, so the
  planted fault is judged by that row.

  The row and the fault have since moved to the dump bench, a short deck that locks the PFD and pump at
  the three control voltages (note "Pump bench and dump hold within the CPU budget"). With the fault it
  reads 103.3 mV at tt. At each corner's trimmed code and control load it reads 103.3, 103.4 and 89.5 mV
  with the fault at tt, ss and ff (note "Dump deck at each corner's trimmed code and control load").

======  ====================  ===========================
Corner  Intact (ps)           With the fault (ps)
======  ====================  ===========================
tt      -4.1, -6.8, -8.0      -16.9, -6.9, +13.5
ss      -5.1, -8.1, -8.8      -19.4, -6.2, +22.2
ff      -1.8, -2.6, -4.5      -15.4, -4.0, +8.3
======  ====================  ===========================

The offsets are given at 0.35, 0.575 and 0.8 V of control, from the schematic, by the pump bench
(`signoff sim signoff/waimea.toml pump --corner X --samples 0`).
