PFD and pump deck CPU
=====================

The pfd deck drives three copies of the PFD, each behind two reference buffers, with coincident edges, a
100 ps feedback lag and a 100 ps feedback lead, and reads the widths and edge times at one reference
edge and the supply charge of the aligned case. The cp deck solves the held pump at its three output voltages for the row
pump_mismatch, then runs the pulsed pump into the loop filter for 24 reference cycles and reads the net
charge and power over cycles 21 to 24. Neither deck prints its CPU. Both keep their time steps (1 ps in
the pfd deck, 5 ps in the cp deck), every case and every figure.

Every run below is ``signoff sim signoff/waimea.toml DECK --corner C -j 1 --out build/signoff/NAME`` under
``/usr/bin/time`` and ``taskset`` on two cores, on the schematic:

- pfd before: commit e0f463d, runs pfd_base_tt, pfd_base_ss and pfd_base_ff, and the tt run repeated as
  pfd_base2_tt with the deck of e0f463d put back on commit 85f67b1,
- pfd after: commit 345c5e2, runs pfd_new2_tt, pfd_new2_ss and pfd_new2_ff, and the first step alone on
  commit d2229d7, runs pfd_new_tt, pfd_new_ss and pfd_new_ff,
- cp before: commit e0f463d, runs cp_base_tt, cp_base_ss and cp_base_ff,
- cp after: commit 85f67b1, runs cp_new_tt, cp_new_ss and cp_new_ff.

PFD deck
--------

The deck read its figures from the fifth reference edge (17.0 ns) and ran to 26 ns. The operating point
leaves the latch nodes at about 1.01 V at tt (1.11 V at ss), where the first edge finds them, while from
the first reset on they sit at about 1.24 V at tt. We ran the run decks of pfd_base_tt and pfd_base_ss by
ngspice with the widths of every case read at each of the first five edges (runs pfdX_tt and pfdX_ss).
The first edge read 140.95 ps of overlap at tt against 137.67 ps at the others (193.89 and 190.02 ps at
ss). The second to fifth edges agreed within 0.001 ps in every width and within 0.001 fC in the charge of
a period, at tt and at ss. The figures are now read from the second edge. As a first step the charge was
still taken over two periods, with the run stopped at 13.3 ns (commit d2229d7). Since the charge of one
period repeats within 0.001 fC, the power is now read over the one period that the second edge starts,
and the run stops at 9 ns. Both steps gave the same figures to the printed digits at every corner; the
table gives the second.

==================  =========  ========  =========  ========  =========  ========
Figure              tt before  tt after  ss before  ss after  ff before  ff after
==================  =========  ========  =========  ========  =========  ========
overlap_up_ps       137.47     137.471   189.791    189.791   100.949    100.95
overlap_dn_ps       137.669    137.67    190.021    190.021   101.14     101.14
overlap_ps          137.669    137.67    190.021    190.021   101.14     101.14
lag_difference_ps   100.079    100.079   100.305    100.305   100.003    100.003
lead_difference_ps  -100.776   -100.776  -101.059   -101.059  -100.66    -100.66
skew_up_rise_ps     -3.68      -3.676    -4.83      -4.832    -1.92      -1.924
skew_up_fall_ps     2.69       2.695     3.4        3.403     1.55       1.546
skew_dn_rise_ps     -3.74      -3.747    -4.92      -4.92     -1.98      -1.979
skew_dn_fall_ps     2.69       2.687     3.39       3.39      1.54       1.539
skew_up_ps          3.68       3.676     4.83       4.832     1.92       1.924
skew_dn_ps          3.74       3.747     4.92       4.92      1.98       1.979
input_skew_ps       0          0         0          0         0          0
delay_ps            136.73     136.735   191.51     191.511   102.06     102.058
power_mw            0.135973   0.135973  0.119939   0.119939  0.154677   0.154677
==================  =========  ========  =========  ========  =========  ========

The overlap moves by at most 0.001 ps, against a tenth of the row's margin of 1.0 ps at ss. The skews move
by up to 0.007 ps, since edge times near 5 ns carry one more printed digit than those near 18 ns.

Pump deck
---------

The held pump and the pulsed pump share only ideal sources (supplies, code, enable and the reference
supply, which feeds each pump through its own resistor). The transient reads only the pulsed pump, so the
deck now builds the held pump under ``.if (held == 1)`` and sets ``held=0`` with ``alterparam`` and
``reset`` before the transient, so that it runs on half the devices. The operating points and the AC point
still solve both pumps as before.

The window was left as it is. We ran the new deck on the run deck of cp_base_tt by ngspice with the
charge of each single cycle added (run cpX2_tt). It still drifts by about 0.0004 fC a cycle at cycles 20
to 23 (-0.6587 to -0.6574 fC) and was -0.6640 fC at cycle 8, so an earlier or shorter window would move
the figure. The replica servo settled with a time constant of 50 to 100 ns at code 31 (note "Pump servo
rang at code 1"), and a drift this slow is consistent with it.

=================  =========  =========  =========  =========  =========  =========
Figure             tt before  tt after   ss before  ss after   ff before  ff after
=================  =========  =========  =========  =========  =========  =========
iref_ua            20.0777    20.0777    17.0379    17.0379    24.1643    24.1643
static_power_mw    0.29597    0.29597    0.234343   0.234343   0.385066   0.385066
c_out_ff           33.9865    33.9865    36.3938    36.3938    33.1179    33.1179
i_up_035_ua        94.433     94.433     80.3277    80.3277    115.59     115.59
i_dn_035_ua        93.7593    93.7593    79.7947    79.7947    113.624    113.624
mismatch_035_pct   0.715971   0.715971   0.665717   0.665717   1.71514    1.71514
i_up_0575_ua       101.562    101.562    84.9089    84.9089    125.098    125.098
i_dn_0575_ua       101.39     101.39     84.7955    84.7955    124.739    124.739
mismatch_0575_pct  0.169575   0.169575   0.133679   0.133679   0.28768    0.28768
i_up_080_ua        103.222    103.222    86.034     86.034     128.238    128.238
i_dn_080_ua        103.119    103.119    85.9454    85.9454    128.048    128.048
mismatch_080_pct   0.0993729  0.0993729  0.10303    0.10303    0.14834    0.14834
mismatch_max_pct   0.715971   0.715971   0.665717   0.665717   1.71514    1.71514
net_charge_fc      -0.653494  -0.653493  -0.682028  -0.682028  -0.452247  -0.452247
power_mw           0.316649   0.316649   0.253423   0.253423   0.407705   0.407705
=================  =========  =========  =========  =========  =========  =========

Every figure came out the same to the printed digits at every corner, but for the last digit of the net
charge at tt.

CPU
---

=========  ====================  ==========  ==========
Deck       tt, before and after  ss          ff
=========  ====================  ==========  ==========
pfd        120.7, 30.0           74.7, 29.8  79.1, 27.2
cp         73.5, 41.2            80.9, 41.1  86.1, 49.6
=========  ====================  ==========  ==========

Over the three corners the pfd deck takes 87 s in place of 274 s (158 s after the first step), and
the cp deck 132 s in place of 241 s. The machine was shared by other simulations throughout. The pfd deck of e0f463d at tt took 120.7 s
in pfd_base_tt and 94.5 s in pfd_base2_tt (248 s over the corners with the latter), so each CPU figure is
good to about a fifth.

For a fairer pair at tt, we ran the run decks of pfd_base_tt and pfd_new2_tt, and of cp_base_tt and
cp_new_tt, again by ngspice one after the other on the same two cores, while the tspc pair below shared
them. The pfd deck took 80.0 s before and 27.4 s after, the cp deck 72.6 s and 38.0 s.
