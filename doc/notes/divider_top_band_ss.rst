Phase duty at the top band at ss
================================

The divider bench (``python3 -m waimea.divider``) drives the CML divide-by-two from the tank of the
oscillating transistor VCO, with the coil, the bias, the six CML-to-CMOS buffers, 100 fF on each phase
and the first two halving stages behind the feedback buffer. A short survey run first measures bands 0
and 15 at 0.35 and 0.8 V, takes the slowest and fastest of the four as the range ends, and finds the
band and control that put the VCO at 7.52 GHz. Each point is then run for 21.5 ns at 0.5 ps steps.
Duty, quadrature and swing are judged over 16 output cycles from 16 ns, because at ss the phase duty
still moves by 0.3 % between 10 and 16 ns and by under 0.1 % after that (a 32 ns run of the same
circuit at ss, outside the bench).

At ss the phase buffers fail at the top of the range. With band 0 at 0.8 V the outputs run at
4.107 GHz, no longer swing below 0.46 V, and their duty is 77.5 to 79.2 %. The divider itself is
sound there: its outputs swing 632 mV differential and cross zero with 50.00 % duty (the same run's
waveforms). Near the middle of the
range (3.77 GHz) the same corner gives 49.26 to 49.30 %, and at the bottom 50.04 %.

Cause
  At ss (1.14 V, 125 C, res and cap wcs) the inverters of the buffer sit near their trip points with
  about 0.1 V of overdrive and have little gain at 4.1 GHz. The input pair gives the first inverter
  0.38 V at its gate, the first and second inverters swing only 0.28 to 0.87 V, and every stage's
  unequal rise and fall moves the mean level of the next. The output stage into 100 fF then never
  reaches ground and stays high for most of the period. The cml_div2 bench saw the same failure at
  8.2 GHz with its tank-like source (``cml2cmos_gain.rst``).

Attempts
  Each attempt changed ``circuit/cml2cmos.sp`` in a copy and ran one buffer at ss into 100 fF, fed
  at 4.09 GHz with 0.165 V a side at a 0.805 V common level through the divider's 590 ohm load, as the
  divider delivers at the top band. The unchanged buffer there swings 0.70 to 1.16 V and never crosses
  half the supply, and at 3.76 GHz with the same input it gives 54.6 %.

  - Second inverters doubled to 4/8 um: output stuck low (0 to 0.15 V).
  - Input pair loads halved to 1.3 k with the tail resistor halved: the pair's swing stayed at 0.38 V
    and the output stuck high (0.94 to 1.17 V).
  - Input pair doubled to 10 um: the pair swings 0.47 V and the output toggles (0.23 to 1.12 V), with
    60.7 % duty.
  - The 10 um pair with an 18 um output NMOS and a 3.5 um predriver NMOS: output stuck low.

  None of them brings the duty near 50 %, and each moves the duty by tens of percent, so the buffer is
  left unchanged. A fix needs more than resizing: a second resistor-loaded stage, so that the first
  inverter switches from rail to rail at 4.1 GHz, or a duty-correcting bias that low-pass filters the
  output and moves the first inverter's operating point until the output's mean is half the supply.
  Either one costs power in all six buffers and must keep buffer_startup within 1 ns.

Results
-------

All figures come from the schematic (estimated wire loads) and from
``signoff sim -j 1 signoff/waimea.toml divider --corner X --samples 0`` on commit 781b78f. Duty is
given as the range over the four phases, swing is the smaller of the two differential pairs
(peak-to-peak), and the quadrature error is the largest departure of the four rising-edge gaps from
90 deg.

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Band, control
     - Output (GHz)
     - Duty (%)
     - Quadrature error (deg)
     - Swing (mV)
   * - tt
     - lowest
     - 15, 0.35 V
     - 3.4347
     - 50.320 to 50.321
     - 0.012
     - 1224
   * - tt
     - middle
     - 7, 0.757 V
     - 3.7728
     - 50.217 to 50.221
     - 0.019
     - 1151
   * - tt
     - highest
     - 0, 0.8 V
     - 4.0787
     - 49.999 to 50.010
     - 0.020
     - 1072
   * - ss
     - lowest
     - 15, 0.35 V
     - 3.3959
     - 50.037 to 50.043
     - 0.010
     - 878
   * - ss
     - middle
     - 7, 0.789 V
     - 3.7696
     - 49.264 to 49.297
     - 0.041
     - 767
   * - ss
     - highest
     - 0, 0.8 V
     - 4.1069
     - 77.457 to 79.177
     - 3.349
     - 632
   * - ff
     - lowest
     - 15, 0.35 V
     - 3.4436
     - 50.592 to 50.596
     - 0.009
     - 1437
   * - ff
     - middle
     - 6, 0.746 V
     - 3.7739
     - 50.571 to 50.575
     - 0.009
     - 1380
   * - ff
     - highest
     - 0, 0.8 V
     - 4.0018
     - 50.562 to 50.569
     - 0.013
     - 1336

The duty moved by at most 0.054 % between the two halves of the window, except at the top band at ss
(1.21 %). The bench took 1029, 819 and 989 s of CPU at tt, ss and ff, about 7.5 minutes of wall time
on three ngspice runs side by side. The tt run was made before the drift figure took its final form,
and its waveforms give the same figures with the committed code.
