VCO tail without headroom
=========================

The first VCO cut left 20 mV across its tail and needed 0.92 V across the mirror's diode.

Cause
  Both cross-coupled pairs and the tail must fit under 1.2 V with thresholds near 0.45 to 0.5 V, and the
  first pairs and mirror were narrow.

Fix
  The mirror was widened (20 um and 500 um at 0.3 um) and the pairs too (NMOS 48 um, PMOS 96 um). The
  tail runs near triode with 0.17 V across it and delivers 2.2 mA rather than 2.5 mA.
