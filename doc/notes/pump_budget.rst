Pump bench and dump hold within the CPU budget
==============================================

The pump bench first measures the VCO's gain by the logic's own band search and gain count, trims the pump
code, and then searches, at 0.35, 0.575 and 0.8 V of control, for the feedback offset at which the PFD, pump
and filter deliver no charge in a reference cycle. On commit 3cad830 it took 503.5 s of CPU at tt (run
pump_base) against the plan's share of 100 s, and the planted dump buffer fault reran the whole bench at
every corner.

We cut the bench in three places and moved the dump hold row, with its fault, to a short deck. No row,
corner, sample, time step or tolerance was changed.

Pump bench
----------

- The VCO points load the divider with the input pair and second gain stage of each of its six buffers
  (``cml2cmos_input`` in the bench), because only the input pairs load the divider. The buffers' inverters,
  drivers and 100 fF loads are left out. The eight points that the search visits moved by 0.03 to 0.05 MHz,
  about a hundredth of a count of the gain window (4.9 MHz), and band, counts, code and gain stayed exactly
  as they were (table below). Every point still runs 3.5 ns from the kick and is read from 1.5 ns, since the
  bank's switch plates drift the frequency by about 2.6 MHz a nanosecond through the whole run and a shorter
  or earlier window would move the counts.
- Each lock run simulates five reference cycles instead of seven and judges the last four. The edge offset
  repeats its two-cycle pattern from the second cycle on (1.06, 4.70, 2.87, 4.70, 2.88 ps in the first run
  at 0.35 V of the baseline), and the charge of cycles 2 to 5 differs from that of cycles 4 to 7 by 0.009
  fC, which is 0.13 ps of offset.
- The search starts at coincident edges, where the overlap is read, and places its second point at the root
  that the first point and 0.97 times the pump's measured DC current predict. In the baseline runs the
  charge slope over that range was 0.95 to 1.02 times the DC current. At tt the searches took 3, 2 and 2
  runs, against 4, 3 and 3 before. The search still ends only when the last point lies within 0.5 ps of the
  root of the last two, so a poor guess costs one more run and cannot move the figure. The feedback path
  guess is 89 ps, as measured in the baseline.

Every sample keeps its own mismatch in every block the figures depend on. The VCO, divider and buffer input
stages of the gain measurement, and the reference path, PFD, pump, bias, filter, preset and VCO of the lock
runs, are drawn in the sample's own run.

Dump bench
----------

``bench/dump.sp`` holds three copies of the reference buffers, PFD, bias, pump at code 14 and loop filter,
one for each control voltage, with 278 fF on each control node for the oscillating VCO. Code 14 is the code
that the trim gives at tt and ff, and the deck holds it at ss too, where the trim gives 15. Each copy is
locked by a sampled servo. The pump's output current is integrated on a 0.1 pF node, sampled mid-cycle, and
moves the feedback source's edge by 1.6 ps a millivolt until the charge a cycle is zero. The lock settles in
three cycles, and cycles 4 and 5 are judged. The deck prints the mean difference between the dump node and
the pump output at each control voltage, the residual charge, the lock offset and the largest magnitude as
``dump_hold_mv``. It prints no figure when a measure fails or the residual charge exceeds 0.2 fC a cycle,
which is 2.7 ps from the lock point and moves the hold by at most 0.3 mV. The row pump_dump_hold now reads
``dump.dump_hold_mv``, and the fault dump_buffer_input reruns this deck alone.

The pump bench still prints ``dump_hold_mv`` for information.

Results at tt
-------------

All runs are ``signoff sim signoff/waimea.toml BENCH --corner tt -j 2`` under ``taskset -c 2,3``, on the
extracted divider for the pump bench and on the schematic for the dump bench. The baseline is run
pump_base_cpu on commit 777ae7c, which is 3cad830 with the CPU of each part printed (its figures equal those
of pump_base, 503.5 s). The cut bench is run pump_final on commit 327a5fa.

==========================================  ============================  ============================
Figure                                      Baseline                      Cut
==========================================  ============================  ============================
Band, counts, code                          6, 1518 and 1554, 14          6, 1518 and 1554, 14
VCO gain                                    388.21 MHz/V                  388.21 MHz/V
VCO at band 8 and band 6, middle            7.38023, 7.52464 GHz          7.38026, 7.52469 GHz
Offset at 0.35, 0.575, 0.8 V                -19.197, -5.819, +2.423 ps    -19.172, -5.791, +2.441 ps
Overlap at 0.35, 0.575, 0.8 V               147.39, 147.39, 147.40 ps     147.20, 147.21, 147.22 ps
Spur at 0.35, 0.575, 0.8 V                  -96.25, -97.19, -95.54 dBc    -95.88, -96.69, -95.26 dBc
Dump hold at 0.35, 0.575, 0.8 V             9.404, 0.391, 9.236 mV        9.395, 0.389, 9.200 mV
Lock runs at 0.35, 0.575, 0.8 V             4, 3, 3                       3, 2, 2
CPU, VCO gain                               123.3 s                       79.9 s
CPU, currents and preset levels             8.6 s                         8.4 s
CPU, lock runs at 0.35 V                    151.0 s                       98.8 s
CPU, lock runs at 0.575 V                   120.5 s                       65.3 s
CPU, lock runs at 0.8 V                     100.9 s                       64.4 s
CPU, whole bench (cpu_s)                    504.4 s                       316.9 s
==========================================  ============================  ============================

The largest changes are 0.03 ps of offset against a margin of 30.8 ps, 0.5 dB of spur against 53 dB and 0.04
mV of dump hold against 15.6 mV, each far below a tenth of its margin. The overlap moved by 0.19 ps. The
spur moved because the five-cycle runs read a 4 % larger ripple.

The CPU of one lock run depends on the machine's load, which other benches shared. The five-cycle runs cost
20 to 27 s each in an earlier, uncommitted state of the cut bench whose searches started near the roots at
tt (pump_cut1, 229.5 s in all), and 32 to 33 s in pump_final. The baseline's seven-cycle runs cost 28 to 43
s. The bench therefore remains two to three times the plan's share of 100 s. The lock runs are most of it,
because every run holds the reference path, both dividers by four, the halving stage, PFD, pump, bias,
filter, preset and the stopped VCO, and the VCO points cannot be shortened while the bank's drift moves the
counts.

The dump bench gives the hold below, from run dump_final on commit c9f63b3, next to the pump bench's figure
from pump_base. The lock offsets differ from the pump bench's, because the dump bench's feedback edge comes
from a reference buffer and not from a halving stage, but the charge a cycle is zero in both.

======================  ============================  ============================
Figure                  Pump bench (pump_base)        Dump bench (dump_final)
======================  ============================  ============================
Dump hold at 0.35 V     9.404 mV                      9.445 mV
Dump hold at 0.575 V    -0.391 mV                     -0.386 mV
Dump hold at 0.8 V      -9.236 mV                     -9.316 mV
Lock offset             -19.2, -5.8, +2.4 ps          -7.0, +6.2, +14.7 ps
Residual charge         0.003, 0.016, 0.005 fC        -0.002, -0.004, 0.005 fC
CPU                     504.4 s (whole bench)         63.3 s (user time of signoff sim)
======================  ============================  ============================

The largest difference, 0.08 mV at 0.8 V, is under a tenth of the row's margin (1.56 mV). With the dump
buffer's input pair tied to the dump node (the planted fault applied to a copy of commit b3abf77 with the
deck of c9f63b3, layout rebuilt), the dump bench read 58.5, -3.4 and -103.3 mV, with residual charges of
0.086, -0.007 and -0.107 fC, and the row failed at 103.3 mV. The servo had not fully settled with the fault
(residual charges near 0.1 fC), which the lock bound of 0.2 fC admits.

Not run
-------

The cut pump bench and the dump bench were run at tt only. Neither was run at ss or ff, over the ten
mismatch samples, or under the fault at ss and ff.
