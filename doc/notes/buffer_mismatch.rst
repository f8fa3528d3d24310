Phase duty and quadrature with mismatch
=======================================

The divider bench was run over the ten fixed-seed mismatch samples at tt
(``signoff sim -j 1 signoff/waimea.toml divider --corner tt --samples 10``, commit 781b78f, schematic
with estimated wire loads). Each sample drives the divider from the oscillating VCO at the lowest,
middle and highest points of the range, as in the corner runs (``divider_top_band_ss.rst``).

Sample 2 misses the duty row (46.99 to 52.32 %), and the other nine meet it (48.11 to 51.84 % in
all). Every sample misses the 2 deg of the quadrature stretch row at one point at least, by up to
10.54 deg (sample 4), and 26 of the 30 points miss it. The nominal run in the same invocation gives
49.999 to 50.321 % and 0.020 deg.

Cause
  The spread comes from the six CML-to-CMOS buffers, not from the divider. The bench's waveforms also
  hold the divider's outputs, and their zero crossings give the divider's own quadrature error, which
  stays at or below 1.82 deg in every sample, while the phases after the buffers reach 10.5 deg. In
  sample 2 at the middle point the divider's edges lie within 1.1 deg of quadrature, and the buffers
  shift the four phases by different delays, so the gaps after them are 94.6, 88.1, 81.8 and 95.5 deg.
  Their duty spreads in the same way (46.99 to 52.32 % in that sample), while the divider's own
  crossings stay within 49.67 to 50.39 % over all samples and points.

  Each buffer is a chain of five stages of 0.13 um devices, and a few picoseconds of delay difference
  between two buffers is enough for these errors (1 deg is 0.74 ps at 3.77 GHz). The kit's lv mismatch
  model gives each device a threshold offset of 3.9 mV (NMOS) or 2.2 mV (PMOS) over the square root of
  its area in um2, and a length that varies by 2 nm at any width. At 0.13 um that is 1.5 % of the
  length, which widening does not reduce. Which devices dominate was not simulated.

  One buffer alone shows the same spread. Fed at 3.77 GHz with the divider's swing at tt (0.296 V a
  side at 0.779 V, through the 590 ohm load) into 100 fF, ten mismatch samples gave 48.48 to 51.09 %
  duty and 188.0 to 195.9 ps of delay, a standard deviation of 2.2 ps (a scratch deck run with
  ``signoff sim`` outside the project's configuration). Two such buffers then differ by about 3.1 ps,
  or 4.2 deg, as one standard deviation. The same run with 0.26 um channels in the first two inverters
  of each path gave 24.0 to 46.8 % and 258 to 285 ps, so longer channels there only add delay.

Proposed fix
  A duty-correcting bias in each buffer would remove the duty error of the whole chain: the output is
  low-pass filtered (rppd and cap_cmim) and the difference from half the supply moves the first
  inverter's operating point. The same loop would also mend the top band at ss. The quadrature error
  needs matched delays, which a shorter chain or a per-phase delay trim could give. Longer channels in
  the first inverters are no answer, as the probe above shows. Either change must keep buffer_startup within 1 ns and the
  feedback_division row at 4.1 GHz. Neither was tried here.

Results
-------

Duty is the range over the four phases and three points of each sample. The divider's quadrature
error is taken from the CML outputs' zero crossings in the same waveforms, outside the bench.

.. list-table::
   :header-rows: 1

   * - Sample
     - Duty (%)
     - Quadrature error, lowest, middle, highest (deg)
     - Divider alone, worst (deg)
     - Smallest swing (mV)
     - CPU (s)
   * - 1
     - 48.726 to 51.119
     - 1.88, 2.07, 2.50
     - 0.52
     - 1054
     - 1100
   * - 2
     - 46.989 to 52.319
     - 7.05, 8.20, 10.37
     - 1.25
     - 1075
     - 845
   * - 3
     - 49.634 to 50.649
     - 1.80, 2.21, 2.92
     - 0.69
     - 1074
     - 874
   * - 4
     - 48.112 to 51.391
     - 8.06, 8.82, 10.54
     - 1.36
     - 1070
     - 803
   * - 5
     - 48.313 to 50.722
     - 5.00, 5.00, 5.28
     - 1.82
     - 1068
     - 865
   * - 6
     - 48.530 to 50.376
     - 1.52, 1.96, 2.83
     - 1.05
     - 1060
     - 1131
   * - 7
     - 48.730 to 51.223
     - 3.82, 4.20, 4.63
     - 0.52
     - 1080
     - 1045
   * - 8
     - 48.140 to 50.873
     - 2.41, 3.03, 3.99
     - 0.62
     - 1078
     - 999
   * - 9
     - 48.682 to 50.378
     - 4.34, 4.92, 5.88
     - 1.18
     - 1101
     - 1010
   * - 10
     - 49.260 to 51.838
     - 3.91, 3.68, 2.97
     - 0.85
     - 1059
     - 1109

The ten samples took 803 to 1131 s of CPU each (11,628 s with the nominal run), about 7 minutes of
wall time each with three ngspice runs side by side. A whole sign-off run of this bench is therefore
13 invocations and about 3.4 hours of CPU.

At ss
-----

The duty_cycle_mismatch row is judged at tt, where the specification places its samples. The same ten
seeds at ss (``signoff sim signoff/waimea.toml divider --corner ss``, commit 373049e, extracted divider,
middle point only) spread much further: 45.60 to 58.84 % duty and 5.3 to 20.6 deg of quadrature error,
with 8 of the 10 samples outside 47 to 53 % (sample 5 is the worst). The nominal devices in the same
invocation give 51.68 to 52.04 %. At 125 C and 1.14 V the buffers' inverters run slower with less
overdrive, so the same device offsets move their trip points and delays further. The duty-correcting
bias proposed above is the fix for this case too. It was not tried, and no row judges samples at ss.

With the larger inverters of the buffer (8 and 4 um, about 180 fF of coupling, commit 7aaa489) the same
seeds at ss (``signoff sim signoff/waimea.toml divider --corner ss`` on a clean clone of commit 810aec2)
give 50.54 to 53.82 % duty and 1.32 to 6.47 deg of quadrature error. Four samples (3, 6, 8 and 10) have
one phase above 53 %, by 0.09 to 0.82 %; the nominal devices give 51.99 to 52.26 %. At tt the ten
samples of the release run give 50.18 to 52.28 %, inside the row.

