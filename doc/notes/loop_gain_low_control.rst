The model's loop gain at low control voltage
============================================

The loop bench fits the model's detector gain to the settling run's 20 ps reference step, and the row
loop_gain_ratio holds the model's loop gain to 0.9 to 1.1 of the run's. At ff it read 1.081 in band 7 at
0.665 V on the segmented core, and 1.109 in band 6 at 0.495 V on a copy with bent plate resistors
(note "Bent rppd: l is the length of one stripe"), against about 1.05 at tt and 1.03 at ss. The settling
run holds the transistor reference buffer, PFD, pump, filter, preset and bias around the fitted
oscillator and dividers, so the departure had to lie in one of those, in the model's view of them, or in
the run's numerics.

Candidates
  Each candidate but the control path was checked by a run at ff on the decks of the CI run of c79100c
  (segmented core, band 7, code 19, 0.6645 V), one ngspice thread each, outside CI; the pump's reference
  was compared at tt and ss as well. The control path was ruled out by construction only.

  ===========================================  =============================================  ==========
  Candidate                                    Run and result                                 Cause
  ===========================================  =============================================  ==========
  The settling run's numerical floor           ``make loop-study CORNER=ff``: gain ratio      no
                                               1.081 at 10 ps with trtol=1, 1.082 at 5 ps
                                               with and without trtol=1
  The pump's reference                         DC sweep of the pump at code 19 fed by the      no
                                               curve deck's rppd and by the bias block:
                                               the bias block's current over the rppd's is
                                               1.0009 at ff (1.0128 at tt, 1.0028 at ss),
                                               flat over 0.35 to 0.85 V
  The pump's current against control voltage   vctrl moves by at most 7.8 mV in the 64         no
                                               cycles after the 20 ps step, where the
                                               current changes by about 0.13 %
  The VCO's gain and the fitted oscillator     the fitted oscillator reads the model's own    no
                                               table, and the run's held vctrl (0.66448 V)
                                               gives 235.0001 MHz from it
  The control path                             the same zero and pole (share 0.245, 0.63 ns)  no
                                               in the model and the stand-in; not run apart
  The loaded filter                            the five fitted elements against the two-port  no
                                               loaded with the fitted input: 0.9999 of its
                                               transimpedance at 3.16 MHz, 1.0005 at 10 MHz,
                                               within 0.04 deg
  The detector's edges                         the curve deck with the settling run's         no
                                               inputs (fitted tanh edge through 100 ohm,
                                               both dividers by four) into a held output:
                                               133.7 against 132.9 uA over 40 ps of lag at
                                               0.6645 V, 127.3 against 126.6 uA at 0.495 V;
                                               only the lock point moves
  The detector into the loaded filter          the curve deck with the pump driving the       yes
                                               filter, the idle preset and the VCO's fitted
                                               control input: 0.923 of the held output's
                                               charge slope over -20 to +20 ps
  ===========================================  =============================================  ==========

Cause
  The curve deck measured the detector and pump into a held output, and the model took its charge slope
  at the lock point. Driving the filter, the pump delivers less charge per unit of phase error, and less
  again at low control voltage. Over -20 to +20 ps of lag:

  ======  =======  ======================  ======================  =====
  corner  vctrl    held output (uA)        loaded filter (uA)      ratio
  ======  =======  ======================  ======================  =====
  ff      0.6645   132.9                   122.7                   0.923
  ff      0.495    126.6                   113.5                   0.897
  tt      0.6529   111.9                   106.6                   0.952
  ss      0.454    93.1                    87.1                    0.936
  ======  =======  ======================  ======================  =====

  Over -100 to +100 ps the ratio is 0.86 to 0.89. Each ratio is close to the inverse of the gain ratio
  that the loop bench read at that point (1.081, 1.109, about 1.05 and 1.03). The settling run confirms
  it: with a 0 V source in series with its pump output, the charge of each cycle after both steps is 0.910
  of what the held curve gives at the same phase error (least squares over the cycles more than 3 ps from
  the held offset). The lock point moves by 0.3 to 1.0 ps, which the bench's agreement replaces with the
  run's own held offset in any case.

Fix
  The curve deck now loads the pump with the filter, the idle preset and the VCO's control input as
  fitted from the oscillating VCO, starts them at the control voltage, and counts the charge through
  vprobe. The model bench and the loop bench both wait for the control path before they run it. The
  charge slope at the lock point over the DC current falls by 5 to 11 % (at ff in the model bench from
  1.139 to 1.043), and the model's crossover and bandwidth figures with it; the pump's DC currents and the
  trim are unchanged.

The control path at low control voltage
  With the bent plates the model bench characterises ff in band 6 at 0.44 V, where the oscillating VCO's
  transfer lags by 1.55 deg at 30 MHz while its magnitude rises by 0.3 % (257.65 to 258.46 MHz/V). The
  free fit of one zero and one pole gave both in the right half plane (tz -0.672 ns, tp -0.528 ns) and
  the bench stopped (``make plant-cases`` on 147e9c4). The fit now holds both at or above zero, and gives
  258 MHz/V, no zero and a pole of 0.142 ns there, within 0.4 % of every measured point; where the free
  fit was already in the left half plane (ff on the segmented core, 0.295 and 0.445 ns) it is the same.

Judged
  ``signoff sim signoff/waimea.toml loop --corner <corner>`` on commit 147e9c4 (bent plate resistors,
  curve into the loaded filter), outside CI, one bench a corner at once:

  ======  ====  ======  ======  ==============  ===========  ==========  =====================
  corner  band  vctrl   code    slope gain      held offset  gain ratio  step error 20, 100 ps
  ======  ====  ======  ======  ==============  ===========  ==========  =====================
  tt      8     0.6823  21      1.044           3.64 ps      1.0085      2.30, 2.28 %
  ss      7     0.4646  22      1.033           2.83 ps      0.9747      4.25, 2.54 %
  ff      6     0.4964  19      1.015           -7.86 ps     1.0133      2.08, 1.31 %
  ======  ====  ======  ======  ==============  ===========  ==========  =====================

  Before the fix the same point at ff read 1.1086 (note "Bent rppd: l is the length of one stripe"), and
  on the segmented core it read 1.081 at ff, about 1.05 at tt and 1.03 at ss.

  The lowest selectable lock point at ff, from the plant that ``make plant-cases`` on 147e9c4 wrote before
  it stopped, is band 8 at 232.0 MHz and 0.487 V. The loop bench's own points of band 8, counted 1.5 to
  3.5 ns after the start with the six phase buffers as load, read 16 MHz below the table at 0.575 V
  (pending item ``tuning_table_settling``), so the bench was run at 231.5 MHz, where its own curve puts
  the lock at 0.484 V. There it reads code 20, slope gain 1.004, held offset -8.38 ps, gain ratio 1.0083
  and step errors of 1.71 and 1.31 % (a script outside the project that forces the band and sets the
  reference in ``waimea.loop``, on the header and netlist of the ff run above; the run started in lock
  counted no edge wrong and corrected the right way).

  The row is met with the same margin at the bench's own lock point and at the lowest selectable one,
  so the departure that grew at low control voltage is gone. The two-core run in the README's section
  "Sign-off budget" prints the row at every corner in CI.
