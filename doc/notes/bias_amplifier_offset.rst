Bias amplifier offset and mirror error
======================================

The first bias cut held the V/R reference 9 mV (2 %) low, and ib_vco came out 11 % high.

Cause
  The amplifier's NMOS load diode sat at 0.38 V while its output sat at 0.61 V, and the NMOS output
  mirror's diode sat at 0.42 V against 0.66 V on its drain.

Fix
  Narrow, long loads (1 um by 2 um) bring the diode to 0.52 V and the offset to 2 mV. A 2 um mirror
  length lifts its diode to 0.57 V and the error below 1 %.
