Top frequency of the drawn divider at ss
========================================

The divider bench (``signoff sim signoff/waimea.toml divider --corner ss --samples 0``) drives the
extracted divider from the oscillating VCO. With band 0 at 0.8 V at ss the zero crossings of ip - in
came every 294 to 351 ps in place of 243 ps, while the lowest and middle points divided by two. An 8 ns
run of the same VCO deck outside the bench put the tank there at 8.21 GHz with 0.94 V peak to peak a
side, and the tail gates at 0.46 V peak to peak. Band 0 reaches 8.43 GHz at ss with bcs
passives, so the divider must divide from about 6.7 GHz (ff) up to about 8.45 GHz (ss).

Cause
  The latches ran far too slowly on their own. With the clock stopped, the extracted divider of
  commit 8b31b2b oscillated with a 410 ps output period at ss (2.44 GHz out, which matches a
  4.88 GHz clock), so at 8.2 GHz it followed neither its own rate nor the clock. Each output
  carried the 590 ohm load against the 16 um cross-coupled pair (drain and gate), the next latch's
  data pair, three buffers' input gates and 13.1 to 13.7 fF of wiring, and the strong hold pair held
  the stored state against the tracking pair.

Fix
  - The loads are 2.4 um wide (about 490 ohm), which shortens the output time constant.
  - The cross-coupled pairs have four fingers of 3 um (12 um) in place of 16 um. The weaker hold
    lets the latch track sooner and takes drain and gate capacitance off each output. The drawn
    outputs now carry 12.0 to 12.6 fF of wiring.
  - The bias mirror is 0.8 um (two 0.4 um fingers), so each 12 um tail rests at 15 times the bias
    current in place of 8, which keeps the swing across the lower loads.

  The clock side (tails, 38 fF coupling capacitors, 20k gate resistors) is unchanged, so the tank
  sees the same load and the clock nets carry 7.3 to 7.5 fF as before. With the clock stopped the
  new divider oscillates with a 257 ps output period at ss (7.78 GHz clock), near the middle of the
  band. The divider draws 3.26 mW at ss and 8.45 GHz (2.59 mW before).

Attempts
  Each attempt edited the sizes in a copy of the extracted netlist of commit 8b31b2b and drove it at
  ss from the tank-like source (100 ohm and 20 fF a side) at 8.45 GHz, with the six buffers as load,
  for 6 ns. Periods and swing are read after 3 ns. The wanted output period is 236.7 ps.

  .. list-table::
     :header-rows: 1

     * - Loads, hold pair, mirror
       - Amplitude (V a side)
       - Output period (ps)
       - ip swing (mV pp)
       - Power (mW)
     * - 590 ohm, 16 um, 1:8
       - 0.40
       - 356.2 to 356.7
       - 459
       - 2.59
     * - 590 ohm, 16 um, 1:8
       - 0.30
       - 367.0 to 397.9
       - 466
       - 2.57
     * - 454 ohm, 16 um, 1:10
       - 0.40
       - 236.7
       - 330
       - 3.08
     * - 454 ohm, 12 um, 1:10
       - 0.40
       - 236.7
       - 349
       - 3.04
     * - 454 ohm, 12 um, 1:13
       - 0.47
       - 236.7
       - 404
       - 3.28
     * - 492 ohm, 12 um, 1:13
       - 0.47
       - 236.7
       - 402
       - 3.16
     * - 492 ohm, 12 um, 1:15
       - 0.47
       - 236.7
       - 413
       - 3.24

  The lower loads alone divided but lost the swing (0.33 V peak to peak on ip), and a higher mirror
  ratio restored it. The last row was drawn. It also divided at 9.2 GHz (217.4 ps, 343 mV) and at
  6.7 GHz (298.5 ps, 536 mV) at ss, and at 6.5 GHz with 0.55 V a side at ff (307.7 ps, 812 mV).

Results
-------

The figures below come from the extracted netlist of the new drawing (commit e82db84), outside the
divider bench unless stated, with the tank-like source above.

.. list-table::
   :header-rows: 1

   * - Run
     - Clock
     - Output period (ps)
     - Duty of ip - in (%)
     - ip swing (mV pp)
   * - ss, tank-like source
     - 8.45 GHz, 0.47 V a side
     - 236.7
     - 49.97
     - 431
   * - ss, tank-like source
     - 8.45 GHz, 0.30 V a side
     - 236.7
     - 49.97
     - 384
   * - ff, tank-like source
     - 6.5 GHz, 0.55 V a side
     - 307.7
     - 50.00
     - 818
   * - ss, transistor VCO, band 0 at 0.8 V, 8 ns
     - 8.21 GHz from the tank
     - 243.5 to 244.0
     - 49.96
     - 483

The divider bench at ss on the same drawing (``signoff sim signoff/waimea.toml divider --corner ss
--samples 0``, the drawing of commit e82db84, run outside CI) now finds whole periods at every point. Its CML
figures below are read from the waveforms the bench saved (16 ns to 21.5 ns), the phase figures from
its printout. The bench still exits with the duty_cycle row missed at the highest point, where the
phases after the CML-to-CMOS buffers have 60.3 to 61.6 % duty. That is the buffer's failure at the
top band (see the note Phase duty at the top band at ss), not the divider's.

.. list-table::
   :header-rows: 1

   * - Point
     - Band, control
     - Output (GHz)
     - CML duty, ip - in and qp - qn (%)
     - ip and qp swing (mV pp)
     - Phase duty (%)
     - Quadrature error (deg)
   * - lowest
     - 15, 0.35 V
     - 3.3942
     - 49.97, 50.08
     - 566, 561
     - 49.04 to 49.12
     - 0.31
   * - middle
     - 6, 0.583 V
     - 3.7705
     - 49.97, 50.08
     - 525, 519
     - 49.73 to 49.94
     - 0.50
   * - highest
     - 0, 0.8 V
     - 4.1058
     - 49.96, 50.07
     - 482, 475
     - 60.34 to 61.60
     - 2.72

``signoff run signoff/cml_div2.toml -j 2`` ends SIGNOFF PASS (DRC clean, LVS matched, the planted
slave clock fault caught, 1219.3 um2), and its cml bench gives 49.98 to 50.08 % duty and a ratio of
2.000 at 7.36 and 7.68 GHz at tt, ss and ff. ``signoff sim signoff/waimea.toml cml_div2 --corner tt``
gives ratio_6g9 = 1.99988, ratio_8g2 = 1.99995 and cin_ff = 22.57, with 4.78 mW in the divider. The
clock side was not changed, and in the two 8 ns VCO runs at ss above the tank ran at 8.2065 GHz with
the old and the new divider alike, so the vco bench was not run again.

At ff (``signoff sim signoff/waimea.toml divider --corner ff --samples 0``, same drawing) the bench
passes. The phases have 49.95 to 50.21 % duty, the quadrature error is 0.18 to 0.24 deg and the
differential swing 1515 to 1610 mV over the three points. The CML outputs, read from the saved
waveforms, run at 3.442 GHz at the lowest point (290.51 ps, 49.99 and 50.07 % duty, 826 mV on ip)
and at 4.000 GHz at the highest (249.98 ps, 49.99 and 50.08 %, 779 mV).
