Lock time past 80 us after a band move
======================================

The model runs the start-up and calibration sequence from reset with the counts of the logic package and
takes the lock time as the moment from which the phase error stays within 50 ps. At tt (model bench,
``signoff sim signoff/waimea.toml model --corner tt``, after the thick-oxide varactor) it gives 76.3 us
at 230 MHz but 128.2 us at 235 MHz and 125.4 us at 240 MHz, against the 80 us stretch row. Both slow
cases moved one band in the place step, which repeats the 3136-cycle gain step.

Cause
  Two separate effects lead to a band move.

  * The first search window starts 32 clk cycles (0.54 us) after the preset is set to middle. The model
    fits the preset's approach with a 0.33 us time constant, so vctrl is still about 0.1 V low when the
    count starts. One count of the 256-cycle window is 29 MHz, so the search can settle one band too
    fast. At 235 MHz it chose band 6 (lock point 0.14), and the place step moved to band 7 (0.65).
  * The binary search keeps the slowest band that still counts at or above the target at the middle
    preset, so the target always lies in the lower half of the chosen band. Where it falls in the lowest
    fifth the place step must move. At 240 MHz band 4 gives 0.15 even with every preset settled, and
    band 5 gives 0.66.

Attempts
  Each line is the model at tt on the same plant (the tt plant of the run above), with only the settle
  counts changed in the Python copy of the sequence.

  ======================================  =========  =========  =========
  Settle counts (first search, gain)      230 MHz    235 MHz    240 MHz
  ======================================  =========  =========  =========
  32, 32 (as in the package)              76.3 us    128.2 us   125.4 us
  128, 32                                 77.8 us    129.8 us   127.1 us
  160, 96                                 80.8 us    78.9 us    131.8 us
  ======================================  =========  =========  =========

Fix
  Open, in the logic. Longer settle counts remove the first cause but lengthen every case, and the
  second cause remains. A search that ends on the band whose middle lies nearest the target (one more
  comparison of the two candidates), or a place step that starts from the lock point of both neighbours,
  would avoid most moves. The lock-time row is a stretch row, so this gates nothing; the model prints
  every case with its band move.
