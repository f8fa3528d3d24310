CML-to-CMOS buffer at the top band at ss and -40 C
==================================================

The self-biased inverters and the second inverters of both paths of the buffer are now 8/4 um
(PMOS/NMOS) in place of 4/2 um. The coupling capacitors grew with them from 8 by 8 um (96 fF) to
11 by 11 um (about 180 fF), so that the larger gates take the same share of the second gain stage's
swing. The input pair, the second gain stage, the keeper, the driver, the output stage and the ports
are unchanged.

Bench source
------------

The tspc bench fed its buffer 0.18 V a side at a 1.0 V common level through 210 ohm, which is not
what the divider delivers. At ss and -40 C (1.14 V, res and cap wcs) the cml_div2 bench measured the
divider's outputs at 1179 mV differential peak to peak about a 0.726 V common level at 3.76 GHz. The
tspc bench now contains the divider itself, driven at twice the halving stages' clock from the same
tank-like source as the cml_div2 bench (0.5 V a side through 100 ohm and 20 fF), with its bias
resistor and all six buffers. The feedback buffer drives the halving chain, and the four phase buffers
drive 100 fF each. The buffer therefore sees the divider's own levels, edges and output impedance at
every corner, and in the sign-off runs the divider is the extracted one. The bench also divides at
4.21 GHz (ratio_4g21), because band 0 reaches 8.43 GHz at the VCO at ss with bcs passives. The rail
chain is unchanged.

With the real source the previous buffer divided by 16 at 3.76, 4.1 and 4.21 GHz at ss and -40 C
(``python3 -m waimea.crossings tspc --crossing ss_cold`` on commit 2b7d80b). The bench takes about
8.5 minutes of CPU a corner in place of 2.5. With the larger inverters the deck's operating point did
not converge at ss and -40 C within ngspice's default limits, so the bench raises itl1 and itl6 to
1000.

Cause
-----

The phase buffers were still short at the top band. In a scratch deck with the divider and six buffers
driven from the tank-like source at ss and -40 C, the previous buffer gave 42.1 % duty into 100 fF at
4.1 GHz with the outputs reaching only 1.00 V, and 34.1 % at 4.21 GHz with 0.83 V. As at ss, the
inverters have little overdrive at their trip points, and less at -40 C (note CML-to-CMOS buffer
without gain at ss). In the lone-buffer deck of the attempts below, the 4/2 um second inverter,
loaded by the driver, swung only 0.15 to 0.96 V at 4.1 GHz, the driver's output sat 0.06 V above
mid-supply on average, and the output stage stayed low for longer than it stayed high.

Fix
---

With twice the current the inverters switch from rail to rail at 4.2 GHz, so the mean level of each
stage no longer drifts with its edge rates. The buffer's power into 100 fF at tt rose by about 8 %, from
3.00 mW (commit 794698c) to 3.23 mW.

Attempts
--------

Each attempt changed a copy of the buffer and ran it alone at ss and -40 C into 100 fF, fed with
0.28 V a side at a 0.736 V common level through the divider's 490 ohm load and 25 fF, for 14 ns. The
duty was taken over 16 output cycles from 8 ns. This source is harsher than the divider itself (the
previous buffer gives 35.9 % at 4.1 GHz in place of 42.1 %), so it was only used to rank the changes.

.. list-table::
   :header-rows: 1

   * - Change
     - 4.1 GHz
     - 4.21 GHz
     - 3.76 GHz
   * - none (previous buffer)
     - 35.94 %
     - 16.37 %
     - 49.46 %
   * - duty-correcting bias: the driver output, low-passed by 30 k and 0.5 pF, into the amp_p path's
       first gate through 15 k beside its own 15 k, and the output the same way into the other path
     - skips cycles (gaps of 1.0 to 1.7 ns)
     - skips cycles
     - 49.59 %
   * - second gain stage loads 1.56 k (rppd 1 by 6 um)
     - 53.04 %
     - 51.73 %
     - 53.14 %
   * - inverters 8/4 um, coupling 180 fF (chosen)
     - 50.88 %
     - 50.18 %
     - 51.85 %

The 1.56 k loads gave 52.36, 52.54 and 52.17 % at ss (125 C) in the same deck, so they leave little
room within 47 to 53 %. The duty-correcting bias holds the output's mean near mid-supply, but the
inverters still lack the bandwidth to follow every cycle.

Results
-------

All figures are from the schematic with estimated wire loads, except where the extracted divider is
named. The scratch deck ran the divider (schematic) and six buffers from the tank-like source for
17 ns and took the duty over 16 output cycles from 10 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Previous buffer
     - Chosen buffer
   * - scratch deck, phase duty at 4.1 GHz
     - ss, -40 C
     - 42.07 to 42.09 %
     - 50.36 to 50.37 %
   * - scratch deck, phase duty at 4.21 GHz
     - ss, -40 C
     - 34.10 to 34.12 %
     - 49.96 to 49.97 %
   * - scratch deck, phase duty at 4.1 GHz
     - ss
     - not run
     - 51.47 %
   * - scratch deck, phase duty at 4.21 GHz
     - ss
     - not run
     - 51.40 to 51.41 %

The benches below ran with ``signoff sim signoff/waimea.toml BENCH --corner X`` on commit 7b8881c
(circuits of commit 7aaa489). The tspc and cml_div2 benches drive the extracted divider.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
   * - cml2cmos
     - duty into 100 fF (%)
     - 51.11
     - 50.93
     - 50.39
   * - cml2cmos
     - delay (ps)
     - 200
     - 251
     - 159
   * - cml2cmos
     - power into 100 fF (mW)
     - 3.23
     - 2.61
     - 3.85
   * - cml2cmos
     - start-up, first full-swing toggle (ns)
     - 0.37
     - 0.44
     - 0.32
   * - cml2cmos
     - settling, every cycle full swing from (ns)
     - 0.13
     - 0.27
     - 0.13
   * - tspc
     - division at 3.76, 4.1 and 4.21 GHz
     - 15.997, 15.998, 15.998
     - 16.000, 16.000, 16.000
     - 15.997, 15.997, 15.997
   * - tspc
     - delay through four stages (ps)
     - 347
     - 482
     - 257
   * - tspc
     - power of the four stages (mW)
     - 0.187
     - 0.162
     - 0.212
   * - cml_div2
     - duty of the four phases (%)
     - 51.21 to 51.27
     - 51.59 to 51.69
     - 50.27 to 50.30
   * - cml_div2
     - quadrature error (deg)
     - 0.62
     - 0.66
     - 0.36
   * - cml_div2
     - differential swing of the divider (mV)
     - 1297
     - 989
     - 1504
   * - cml_div2
     - divider and six buffers (mW)
     - 23.2
     - 18.2
     - 28.5

In the cml_div2 bench at tt the six buffers take 18.5 mW, against 17.0 mW with the previous buffer
(note CML-to-CMOS buffer at the top band at ss), so the locked loop should draw about 27 mW against
the 40 mW of the power row. The loop bench was not run. The bench divides by 1.994 and 1.996 at
8.2 GHz at tt and ff, from ten output periods early in the run.

``signoff sim signoff/waimea.toml divider --corner ss --samples 0`` on commit 7b8881c (one ngspice run
at a time, 998 s of CPU) met duty_cycle at ss with the oscillating VCO and the extracted divider:

.. list-table::
   :header-rows: 1

   * - Point
     - Output (GHz)
     - Duty (%)
     - Quadrature error (deg)
     - Swing (mV)
   * - lowest, band 15 at 0.35 V
     - 3.3941
     - 52.00 to 52.04
     - 0.535
     - 1097
   * - middle, band 6 at 0.583 V
     - 3.7703
     - 52.19 to 52.26
     - 0.567
     - 1023
   * - highest, band 0 at 0.8 V
     - 4.1056
     - 52.14 to 52.21
     - 0.568
     - 944

The previous buffer gave 51.77 to 52.09 % there, so the margin to 53 % fell from 0.91 to 0.74 %. At tt
the same command (two ngspice runs side by side, 722 s of CPU) gave 51.09 to 51.10 % at the lowest
point (3.4331 GHz), 51.34 to 51.36 % at the middle (3.7726 GHz) and 51.58 to 51.61 % at the highest
(4.0759 GHz), with 0.42 to 0.51 deg of quadrature error and 1280 to 1403 mV of swing, against 51.07 to
51.44 % with the previous buffer. The divider bench was not run at ff, and the mismatch samples of
duty_cycle_mismatch were not run with the new buffer.
