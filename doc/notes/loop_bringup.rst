Closing the loop block by block
===============================

The loop was first closed with every block behavioural (``bench/behavioural``), then the blocks were
taken to transistors one at a time with the loop held in lock at each step. All runs are at tt and 1.2 us
long, judged over the last 16 reference cycles. Step 1 started with the feedback 1.86 ns ahead of the
reference, the others with it 0.5 ns behind.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks on transistors
     - phase_pp_ps
     - phase_mean_ps
   * - 1
     - none: whole loop behavioural, ``python -m waimea.loop --whole --behavioural`` with every block
     - 0.00
     - 0.7
   * - 2
     - PFD, with the oscillator and dividers behavioural and fitted at tt (the settling run)
     - 0.81
     - -16.9
   * - 3
     - and bias
     - 1.95
     - -16.6
   * - 4
     - and reference buffer
     - 1.22
     - -7.9
   * - 5
     - and charge pump
     - 1.63
     - -1.8
   * - 6
     - and loop filter
     - 1.55
     - -1.8
   * - 7
     - and control preset
     - 1.63
     - -1.8

Steps 2 to 7 ran through ``waimea.loop.settling_run`` with the ``--behavioural`` stand-ins of the
remaining blocks, sharing one characterisation of the VCO and one probe of the transistor dividers. The
VCO, coil, CML divider, its buffers and the halving stages went to transistors together, in the run
started in lock (ten reference cycles of the whole transistor loop), not one at a time: a whole-loop run
with the XSPICE stand-ins of the dividers beside transistor blocks had not finished 1.2 us after 25
minutes, and an .ic beside those stand-ins crashes ngspice (see ``ic_beside_xspice.rst``).

The whole loop on transistors was then run once at tt for 0.6 us from the preset start: it settled to
2.24 ps peak-to-peak over its last 16 cycles with a static offset of -7.9 ps (README, loop runs at tt).
