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


Parts left out and a balanced start
-----------------------------------

The deck then still cost 889 s of CPU over the three corners, run one corner at a time with ``-j 1``. We
cut it in three ways and kept the 2 ps step, every frequency, both chains and every figure.

- Parts left out. The five phase buffers load the divider only through their input pairs, so each is cut
  to its input pair and second gain stage (``cml2cmos_input``, the devices of ``cml2cmos`` on those nodes),
  and their inverters, drivers and 100 fF loads are left out. The pfd behind the chain parks with ref low,
  reset low and dn high, and only its fb latch still moves, so it is cut to that latch, its reset_bar
  driver and the gates on dn_latch (``pfd_fb_input``). tests/test_decks.py holds both cuts to the devices
  of the cells' own subcircuits. The buffered and the rail chain share no node, so each run builds only
  one of them (``.if`` on the parameter ``buffered``): the buffered chain at the three frequencies, the
  rail chain at 4.1 and 4.21 GHz, where its ratios are read.
- A balanced start. An ``.ic`` of 1.1 and 0.9 V on ip and in started the divider, but it also unbalanced
  the feedback buffer's operating point, and its coupling capacitors then took about 3 ns to recover
  through the 15 kohm self-bias. The first clock edge came at 1.5 to 1.8 ns at tt and 2.6 to 3.3 ns at ss. A
  20 fC current pulse into ip after the operating point now starts the divider, and the first clock edge
  comes at 0.5 ns at ss.
- Shorter runs. The fourth output edge, the last that a ratio reads, now comes at 13.8 ns at 3.76 GHz,
  12.7 ns at 4.1 GHz and 12.4 ns at 4.21 GHz at ss, and on the rail chain by 12.4 ns. The runs stop at
  14.5 ns at 3.76 GHz and 13.5 ns otherwise. The clock's high level is read between the second and fourth
  output edges at 4.1 GHz, about 7.8 ns, instead of from 14 to 20 ns.

The runs are:

- before: ``signoff sim signoff/waimea.toml tspc --corner C -j 1 --out build/signoff/tspc_base_C`` on
  commit e0f463d,
- parts cut: the header and cell netlists of tspc_base_C with the parts left out as above, but with the
  former start and the 20 ns stops and a measure of each output edge added, run by ngspice (runs tspcB_tt,
  tspcB_ss and tspcB_ff, a deck that was not committed),
- after: ``signoff sim ... --out build/signoff/tspc_new_C`` on commit 64911d6.

Every run is on the extracted divider. The parts left out move no ratio by more than 0.0001, the delay by
at most 0.004 ps, the power by at most 0.014 % and the clock's high level by up to 0.9 mV:

===============  =========  ============  =========  ============  =========  ============
Figure           tt before  tt parts cut  ss before  ss parts cut  ff before  ff parts cut
===============  =========  ============  =========  ============  =========  ============
ratio_3g76       15.9973    15.9973       15.9996    15.9996       15.9974    15.9973
ratio_4g10       15.998     15.998        15.9998    15.9998       15.9972    15.9972
ratio_4g21       15.9981    15.9981       15.9998    15.9998       15.997     15.997
ratio_4g10_rail  16         16            16         16            16         16
ratio_4g21_rail  16         16            16         16            16         16
delay_ps         350.085    350.081       485.4      485.4         259.432    259.429
power_mw         0.187285   0.187259      0.162425   0.162445      0.213004   0.213015
clock_high_v     1.28323    1.28372       1.21903    1.21907       1.34395    1.34487
===============  =========  ============  =========  ============  =========  ============

With the balanced start the ratios read closer to 16. The second output edge now comes about 4 ns earlier,
and at that edge the delay through the chain at ss still differs from its settled value by 0.2 to 0.35 ps,
where before it still grew by 0.4 ps between the second and fourth edges. The largest change of a ratio is 0.0035 at ff
(ratio_4g10), against a tenth of the row's margin of 0.0098 (the row feedback_division allows 15.9 to
16.1 and read 15.998 at tt before). The delay moves by at most 0.04 ps, the power by 0.02 % and the
clock's high level by 0.9 mV:

===============  =========  ========  =========  ========  =========  ========
Figure           tt before  tt after  ss before  ss after  ff before  ff after
===============  =========  ========  =========  ========  =========  ========
ratio_3g76       15.9973    16.0007   15.9996    16.0002   15.9974    16.0005
ratio_4g10       15.998     16.0007   15.9998    16.0002   15.9972    16.0007
ratio_4g21       15.9981    16.0007   15.9998    16.0002   15.997     16.0007
ratio_4g10_rail  16         16        16         16        16         16
ratio_4g21_rail  16         16        16         16        16         16
delay_ps         350.085    350.089   485.4      485.437   259.432    259.428
power_mw         0.187285   0.187251  0.162425   0.162427  0.213004   0.212961
clock_high_v     1.28323    1.28373   1.21903    1.21907   1.34395    1.34488
===============  =========  ========  =========  ========  =========  ========

The stops leave at least 0.64 ns after the fourth output edge at the two slow crossings as well. On commit
1d4e378 ``python3 -m waimea.crossings tspc --crossing ss_cold --crossing ss_passives_bcs`` divided by 16
in every ratio at both (on the divider's schematic, which that script simulates), and the same decks with a measure of the fourth edge added, run by ngspice on
those runs' headers, put that edge at 12.1 to 13.8 ns (13.8 ns at 3.76 GHz and 12.9 ns at 4.21 GHz at
ss_cold, against stops of 14.5 and 13.5 ns). The fast crossings were not run.

The CPU of the deck, from ``/usr/bin/time`` over the same commands:

==========  ===========  ==========
Corner      Before (s)   After (s)
==========  ===========  ==========
tt          314.5        128.3
ss          285.5        124.6
ff          288.8        97.5
In all      888.8        350.4
==========  ===========  ==========

The machine was shared by other simulations in both sets of runs. For a fairer pair, we ran the run decks
of tspc_base_tt and tspc_new_tt again by ngspice at the same time on the same two cores: 281.9 s before
and 97.1 s after. The parts cut alone took 161.7 s at tt (tspcB_tt, with the 20 ns stops), so leaving out
the parts saved about half and the start and stops most of the rest.
