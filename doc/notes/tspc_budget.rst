Halving-stage deck cut to 20 ns
===============================

The tspc deck drives the extracted divider, its six buffers and both halving chains at 3.76, 4.1 and
4.21 GHz, and reads each division from the second to the fourth rising edge of the chain's output. Its
three transients ran to 28 ns at a 2 ps step, 1666 s of CPU over the three corners. The fourth output edge
comes at 13.9 to 16.1 ns at every frequency and corner (16.05 ns at 3.76 GHz at ss, the latest), so each
run now stops at 20 ns, about one output period later, and the clock's high level at 4.1 GHz is read from
14 to 20 ns in place of 14 to 28 ns.

Both runs are ``signoff sim signoff/waimea.toml tspc -j 3`` at tt, ss and ff on the extracted divider:
before on 475c329, after on the commit of this change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before and after
     - ss, before and after
     - ff, before and after
   * - ratio_4g10 (row feedback_division)
     - 15.998, 15.998
     - 15.9998, 15.9998
     - 15.9972, 15.9972
   * - ratio_3g76, ratio_4g21
     - 15.9973 and 15.9981, the same
     - 15.9996 and 15.9998, the same
     - 15.9974 and 15.997, the same
   * - delay_ps, power_mw
     - 350.085 and 0.187285, the same
     - 485.4 and 0.162425, the same
     - 259.432 and 0.213004, the same
   * - clock_high_v
     - 1.28323, 1.28323
     - 1.21903, 1.21903
     - 1.34395, 1.34395
   * - CPU over the three corners
     - 1666.3 s before, 1132.9 s after (``/usr/bin/time`` over the command)
     -
     -

Every figure came out the same to the digits printed. The before run shared the machine with the end
of a CI run, so part of the CPU difference is load; the transients are 20/28 of their former length.
