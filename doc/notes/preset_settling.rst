Preset settling takes 1.8 us
============================

The plan allows 32 cycles of clk (0.54 us) for the control preset to settle to 1 mV. The preset bench
measures 1.83 us at tt, 2.23 us at ss and 1.44 us at ff.

Cause
  The preset drives vctrl, and vctrl reaches C1 only through R2 and R1 (27.3 k), so the time constant is
  at least 0.3 us. A ladder four times stiffer still took 1.45 us.

Fix
  The settle counts of the sequencer now come from the settling to one count of the window that follows,
  not from 1 mV. The preset bench prints that settling with the VCO as load, at the lowest reference
  (230 MHz, where a count is smallest) and the steepest local gain (470 MHz/V): one count is 61 mV for
  the band search and 10.2 mV for the gain windows. After the filter change it measured 0.26, 0.33 and
  0.20 us for the search and 0.73, 0.90 and 0.58 us for the gain steps at tt, ss and ff
  (``signoff sim signoff/waimea.toml preset --corner X``). SEARCH_FIRST_SETTLE stays at 32 cycles
  (0.53 us at a 240 MHz reference) and GAIN_SETTLE rose from 32 to 64 cycles (1.07 us). The rows
  preset_search_settle and preset_gain_settle hold the bench to those counts at every corner.
