The model reads the tuning table through a spline
=================================================

Failure
  The project row vco_static_gain compares the oscillating VCO's static gain, fitted to a small step of
  vctrl at the lock point (loop bench, control path), with the slope of the tuning table there, which
  the model and the settling run's fitted oscillator use. In the CI run of 9789fbb it read 7.45 % at ss
  (298.3 against 277.6 MHz/V in band 7) against the row's 5 %. On a copy of the drawn core with its plate
  resistors bent (note "Bent rppd: l is the length of one stripe"), which moved every band by about
  6 MHz, the same bench at ss read 1.41 % (``signoff sim signoff/waimea.toml loop --corner ss``, 303.2
  against 307.5 MHz/V), with the lock point at 0.4645 V.

Cause
  The model read the table as straight lines between its five points (0.35 to 0.8 V, 0.1125 V apart),
  so its slope at the lock point was the chord of the piece holding it. The drawn core's curve bends:
  in band 7 at ss the chords read 277.1, 307.5, 290.1 and 240.6 MHz/V, so a lock point just below
  0.4625 V takes 277 and one just above takes 307. Whether the row was met depended on which side of a
  measured point the lock fell, and the bent resistors, which moved every band by a few megahertz, moved
  the lock point across 0.4625 V.

Fix
  ``waimea/plant.py`` reads the table through the cubic spline with not-a-knot ends, which holds a
  cubic exactly and keeps every measured point, and straight on beyond the ends with the spline's end
  slopes (``tuning_frequency``, ``tuning_gain``). The plant's gain, the model's time steps, its trim and
  lock points, the loop bench's start voltage (``loop.control_for``) and the settling run's fitted
  oscillator, whose source takes the spline every 5 mV (``tuning_points``, within 20 kHz of it), all
  read the same curve. On the table above the spline's slope at 0.4645 V is 301.5 MHz/V, 0.56 % from
  the fitted 303.2 MHz/V; a natural spline (zero curvature at the ends) gave 295.0 MHz/V there and was
  not taken. ``tests/test_tuning_curve.py`` holds its known answers.

  On that copy of the core the loop bench read 3.74 % at tt (283.4 against 273.2 MHz/V in band 8 at
  0.682 V, where the chord gives 286.5), 0.56 % at ss and 0.20 % at ff, against 1.1 % (estimated from the
  chord), 1.41 % and 1.37 % with straight lines; loop_gain_ratio moved by less than 0.001 at ss and ff.
  The spline does not always sit nearer the small-step gain than the chord, but it has no jump at a
  measured point, so the row no longer turns on the side of a point the lock falls. The figures of the
  drawn core as it is kept are those of the CI run named in the README.
