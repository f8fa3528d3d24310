The pump DAC's term of the bandwidth stack
==========================================

The trim sets the pump code so that the code times the VCO gain stays constant, which holds the crossover
only while the pump's current is in proportion to its code. The dac bench measures what the real DAC
leaves. It runs two short decks at the corner: the pump's up and down DC currents at every code, and the
loop filter loaded by the VCO's control input at rest in band 8. The unit current is the least-squares
slope through the origin of the current over codes 12 to 31, where the trimmed codes must stay. At each
code the VCO gain is chosen so that the loop with the code times the unit current crosses over at
3 MHz, and the same loop with the measured current gives the departure. The row pump_dac_term holds the
largest departure to 3 %. The window of 2 to 4 MHz allows 33 % either side of 3 MHz, the stack of the
plan uses 27 % (varactor gain 10 %, count quantisation 8 %, the DAC step 4 %, the pump over control and
mismatch 5 %), and 3 % keeps half of what is left. The code's quantisation is the trim's integer
arithmetic and is not in this figure.

The model bench's loaded filter takes the oscillating VCO's input, scaled from one control step. This
bench takes the input at rest, so that it needs no oscillating deck; the two were not compared on this
figure.

The planted DAC fault (bit 3's switches take bit 4's control) used to move loop_bandwidth, which reran
the whole model bench at every corner. It now fails this row in its own run of two decks a corner.

.. list-table::
   :header-rows: 1

   * - Two-core ``.ci/run`` of dc2d9b0, spec check and the fault's own run
     - tt
     - ss
     - ff
   * - bw_departure_pct, healthy
     - 2.70 (code 12)
     - 2.95 (code 12)
     - 2.32 (code 12)
   * - bw_departure_pct, with the fault
     - 60.65 (code 12)
     - 61.43 (code 12)
     - 59.46 (code 12)
   * - cpu_s, healthy
     - 24.5
     - 21.6
     - 26.0
   * - cpu_s, with the fault
     - 24.1
     - 24.2
     - 29.0

On the healthy pump the current sits a little above the fitted line at low codes and a little below at
high codes, so code 12 is the worst, 3.1 % high at tt. With the fault code 12 carries a third of its
twelve units, and the bench also reports the current falling from code 7 to 8 and from 23 to 24.

The margin at ss is 0.05 points. The row is the pump's own, so a change of the DAC's mirrors or of the
unit current shows here before it shows in the model's crossover.
