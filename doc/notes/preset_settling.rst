Preset settling takes 1.8 us
============================

The plan allows 32 cycles of clk (0.54 us) for the control preset to settle to 1 mV. The preset bench
measures 1.83 us at tt, 2.23 us at ss and 1.44 us at ff.

Cause
  The preset drives vctrl, and vctrl reaches C1 only through R2 and R1 (27.3 k), so the time constant is
  at least 0.3 us. A ladder four times stiffer still took 1.45 us.

Fix
  Open, for the logic's sequence. 1 mV is about 0.35 MHz at the VCO, far below one count of the band
  search, so the search does not need 1 mV. The settle counts of the start-up sequencer must be set from
  the settling to the count resolution, not to 1 mV, or the preset must drive the cp node.
