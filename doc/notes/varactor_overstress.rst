Varactor gates above the supply
===============================

The first varactor's gates were AC-coupled from the tank and held at vdd, so with about 1 V of
differential swing they peaked near 1.6 V, the VGB_MAX of the thin-oxide model card.

Cause
  The gate bias at vdd put the steep part of the NMOS C-V curve inside the 0.35 to 0.8 V control range,
  and the full tank swing rode on top of it.

Fix
  The varactor is now a PMOS in inversion with its gate on vctrl. Source, drain and well are AC-coupled
  to the tank and held at vdd, so the gate-to-bulk voltage is at most vdd plus the swing on the well node
  less the lowest control voltage. The kit's thick-oxide cards (sg13g2_hv_nmos_psp_rf and
  sg13g2_hv_pmos_psp_rf, chosen by rfmode=1 and drawn in ng fingers like the thin-oxide devices) set
  VGS_MAX, VGD_MAX and VGB_MAX to 3.0 V and VDB_MAX and VSB_MAX to 1.6 V. The thin-oxide part
  (sg13_lv_pmos) is rated for 1.6 V, so the vco bench holds varactor_vgb_peak_v, the peak over every
  band while oscillating, to 1.6 V. Each well is tied to its own source and drain, so the swing
  never forward-biases a junction. The vco bench (schematic) prints a peak of 1.19 V at tt, 1.10 V at ss
  and 1.27 V at ff.
