CML-to-CMOS buffer without gain at ss
=====================================

The buffer turns one CML output pair of the divider into a rail-to-rail clock. It now has a
resistor-loaded NMOS pair ahead of the inverters. The pair is DC-coupled to the divider, has rppd loads
of 2.6 k and a 610 ohm rppd tail, and swings about 0.55 V a side at ss. Each side is coupled through
96 fF into a self-biased inverter (15 k feedback), a second inverter follows, and a weak cross-coupled
keeper joins the two second stages. The amp_p path, which follows inp, drives a 5/10 um driver and a
12/24 um output stage. The port list is unchanged.

Cause
  The first buffer coupled the divider straight into self-biased inverters, five a side. At ss
  (1.14 V, 125 C, res and cap wcs) the thresholds are 0.46 V (NMOS) and 0.44 V (PMOS), so an inverter
  held at its trip point has about 0.11 V of overdrive. Each stage then has a gain of 1 to 1.7 at
  3.76 GHz, the chain needs a large input before it switches, and in the loop bench's run at ss the
  buffer toggled about 3.5 ns after the tank started, too late for the feedback divider's first count.

Fix
  The resistor-loaded pair gives the first inverters about 0.5 V at their gates, so they switch rather
  than amplify near their trip points. The first inverters are 2/4 um because smaller ones are
  dominated by their fixed feedback and gate loads. The keeper averages the edges of the two paths and
  centres the duty cycle. The pair's 5 um width and 2.6 k loads are a compromise between the load on
  the divider and gain at 4.1 GHz.

Attempts that did not work
  - 1/2 um first inverters, the previous size, behind the pair: at ss their output swing stayed near
    their 0.5 V input and the chain did not reach the rails.
  - A keeper on the first stage, even at 0.3/0.6 um: it latched at ss.
  - A single path without keeper: duty between 42 and 54% at ss, moving by several percent with a 20%
    change of the output PMOS.
  - A mirrored current tail in place of the resistor: about 0.3 V of swing, too little at ss.
  - 3.9 k loads and a 850 ohm tail: the buffer lost the 4.1 GHz clock of the tspc bench at ss, whose
    feedback_division row was met before.

Results
-------

All figures are from the schematic (the kit's devices with estimated wire loads), run with
``signoff sim signoff/waimea.toml BENCH --corner X`` on the circuits of commit 7c3f0e4.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
   * - cml2cmos
     - duty into 100 fF (%)
     - 49.75
     - 49.70
     - 50.06
   * - cml2cmos
     - delay (ps)
     - 191
     - 244
     - 147
   * - cml2cmos
     - power into 100 fF (mW)
     - 2.00
     - 1.60
     - 2.30
   * - cml2cmos
     - start-up, first full-swing toggle (ns)
     - 0.35
     - 0.43
     - 0.30
   * - cml2cmos
     - settling, every cycle full swing from (ns)
     - 0.13
     - 2.53
     - 0.13
   * - tspc
     - feedback_division at 4.1 GHz
     - 16.000
     - 15.999
     - 16.000
   * - cml_div2
     - duty of the four phases (%)
     - 50.32 to 50.33
     - 48.72 to 48.74
     - 50.51
   * - cml_div2
     - quadrature error (deg)
     - 0.03
     - 0.01
     - 0.003
   * - cml_div2
     - differential swing of the divider (mV)
     - 1123
     - 755
     - 1343
   * - cml_div2
     - divider and six buffers (mW)
     - 14.2
     - 10.4
     - 17.4

The previous buffer gave 50.4% duty, 275 ps and 2.1 mW at tt in the cml2cmos bench, and 52.0% and
1.70 mW at ss. The cml_div2 bench now measures from 10 ns, because at ss the phase outputs into
100 fF swing fully from 3.5 to 4.7 ns and take about 8 ns to settle within 1% of duty. The feedback
copy, loaded by the first halving stage, swings fully from 2.4 ns (a 10 ns run of the same deck at ss,
outside signoff). At ss the bench still fails in its 8.2 GHz run: the buffers stay
latched while the loaded divider swings 0.32 V a side. The previous buffer stays latched there too.

Crossings
---------

Each bench was run once at the two crossings of the specification's ranges:

- ``signoff sim signoff/waimea.toml BENCH --corner ss --at temp=-40``
- ``signoff sim signoff/waimea.toml BENCH --corner ff --at temp=125 --at vdd=1.14``

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, -40 C
     - ff, 125 C, 1.14 V
   * - cml2cmos
     - fails: out swings 0 to 0.96 V (1.026 V needed), duty 47.3%, 1.20 mW, settles beyond 4 ns
     - duty 50.66%, 168 ps, 1.96 mW, start-up 0.33 ns
   * - tspc
     - fails at 4.1 GHz (no toggle behind the buffer); 15.998 at 3.76 GHz
     - 16.000
   * - cml_div2
     - fails: the phase outputs do not toggle in the measured window
     - duty 50.91 to 50.92%, quadrature error 0.03 deg, swing 1008 mV, 14.0 mW, divides by 2 at 6.9 and 8.2 GHz

At ss and -40 C the buffer still lacks gain, because the thresholds rise further. The previous buffer
does not toggle at all there (the cml2cmos and tspc decks with the previous circuit, run outside
signoff), so the case is not new, but it is open. Two more attempts at that crossing did not help: a
3/6 um second stage (output 0 to 0.30 V) and a dummy driver that balances the second stage's load
(output stuck low).

Loop at ss
----------

``signoff sim signoff/waimea.toml loop --corner ss`` ran the two-run form with today's VCO (band 7,
vctrl 0.544 V at the start). The settling run gave phase_pp_ps = 1.549 (mean 5.1 ps), so lock_corners
now has its ss figure. The run started in lock, with every block on transistors, counted one feedback
edge a reference edge (count_error = 0) and corrected its lag the right way (correction_sign = 1): the
offset fell from 1385 ps at the second edge to 974 ps at the end. The divider delay from the probe run
was 785 ps, the power of the locked loop 12.99 mW, and the bench took 1273 s of CPU.

Open
----

- The buffer fails at ss and -40 C, as above.
- At ss the cml_div2 bench fails in its 8.2 GHz run, so the top band at ss is not shown to divide
  behind the buffers.
- The power is below the previous 2.1 mW at tt only by 5%, and reaches 2.3 mW at ff. The 100 fF load
  alone takes about 0.54 mW at tt (C V^2 f), and the output stage must be large for ss.
