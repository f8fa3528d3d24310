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

The deck has since taken each corner's trimmed code and control load: codes 14, 15 and 14 and 276, 261 and
292 fF at tt, ss and ff (note "Dump deck at each corner's trimmed code and control load").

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

Lock runs of three cycles
=========================

After the cuts above the pump bench still took 249.7 to 271.2 s of CPU at tt, of which the lock runs took
185 s. We cut the lock runs again, left the VCO points as they were, and changed the search's second point
and the ripple's fit. No row, corner, sample, time step or tolerance was changed.

Changes
-------

- Each lock run simulates three reference cycles and judges the last two, one whole period of the
  dividers' alternate-edge load, and its first reference edge comes at 0.4 ns instead of 1 ns. Judged
  over cycles 2 and 3 instead of 2 to 5, the waveforms of pump_base give offsets within 0.001 ps at every
  point of the searches, and charges within 0.0016 fC (0.02 ps of offset) at the points next to the
  roots. At coincident edges, where the charge is 0.2 to 1.2 fC, it moved by at most 1 %.
- The lock deck holds the stopped VCO only for the capacitance it puts on vctrl. It is cut to the
  varactors, their coupling capacitors, bias resistors and wells, the NMOS pair, the fixed tank
  capacitors and the wiring (``vco_control``). The tail mirror, the PMOS pair, the band decode and the
  bank are left out. The preset, which the lock runs hold at code 0, is cut to its six transmission
  gates with their gates and taps at the code-0 levels (``preset_gates``). The kept devices are read
  from the blocks' own subcircuits, so their sizes follow them.
- The second search point is placed by 0.95 times the pump's DC current instead of 0.97. In pump_cut
  the charge slope between the first two points was 0.95, 1.00 and 0.89 times the DC current at 0.35,
  0.575 and 0.8 V, and the feedback path read 0.31 to 0.34 ps longer once fb led ref. At 0.35 V the
  second point then missed the root by 0.69 ps and a third run was needed. With 0.95 each search ends
  after two runs at tt. The search still ends only when the last point lies within 0.5 ps of the root.
- The ripple's fundamental is now fitted together with the straight trend, and not read from the
  waveform after the trend has been removed. Over two periods a trend removed first takes part of the
  sine with it, and a pure 50 uV sine read 47.1 uV. The joint fit reads it within 0.2 %.

Mismatch
--------

Every mismatch sample keeps its own mismatch in every block that the figures depend on. The reference
path, dividers, PFD, pump, bias, filter, the preset's gates and the VCO's control side are drawn in the
sample's own lock runs, and the VCO, divider and buffer input stages in its own gain measurement.

The kit draws mismatch device by device in the order of the deck, so a part left out ahead of the pump
would give every later block another draw. The cut parts therefore come after the pump, and the dividers
by four are kept whole, because they come ahead of it. One lock run at 0.35 V in a sample drawn with seed
3 (a header like signoff's, written by a short script) shows this. The whole deck read -21.3843 ps and
-0.6466 fC, and the deck with the VCO and preset cut read -21.3843 ps and -0.6465 fC. With each divider
also cut to its first stage, the same run read -22.7912 ps and -0.4469 fC, which is another sample.
Runs pump_cut, pump_final and pump_fit below held that divider cut, and pump_keep does not.

Comparisons
-----------

One lock run at 0.35 V, at the clock edge of the last run of pump_base's search, was run by a short
script with the header and cells of pump_base, three cycles judged over two, the first edge at 1 ns and
the ripple read by the joint fit.

=====================  =============================  =============================
Figure                 Whole deck (e0f463d)           Cut deck (b16b056)
=====================  =============================  =============================
Offset                 -19.1311 ps                    -19.1311 ps
Charge a cycle         0.0012 fC                      0.0013 fC
Up and down widths     135.781, 141.506 ps            135.781, 141.506 ps
Ripple                 49.05 uV                       47.65 uV
=====================  =============================  =============================

The ripple of pump_base's final runs, read by the joint fit, is 40.27, 36.70 and 43.28 uV at 0.35, 0.575
and 0.8 V, against 38.93, 35.44 and 41.77 uV read the old way. The two-cycle window of the cut bench
reads 48.0 to 53.8 uV, probably because a short window takes in more of the control's settling after
the start. The spur therefore reads up to 2.2 dB higher, on the side of caution.

Results at tt
-------------

All runs are ``signoff sim signoff/waimea.toml pump --corner tt --samples 0 -j 2`` under ``taskset -c
4,5``, on a machine that other simulations shared. The baseline is pump_base on commit e0f463d, and
pump_base2 is the same commit rerun under the load of the cut runs. The cut bench is pump_keep on commit
b16b056. Earlier states of the cut bench took 120.3 s (pump_cut, af4c036, with 3, 2 and 2 runs), 110.9
s (pump_final, 41f5125) and 119.8 s (pump_fit, 9be19cc).

==========================================  ============================  ============================
Figure                                      Baseline (pump_base)          Cut (pump_keep)
==========================================  ============================  ============================
Band, counts, code                          6, 1518 and 1554, 14          6, 1518 and 1554, 14
VCO gain                                    388.21 MHz/V                  388.21 MHz/V
Offset at 0.35, 0.575, 0.8 V                -19.172, -5.791, +2.441 ps    -19.120, -5.768, +2.449 ps
Overlap at 0.35, 0.575, 0.8 V               147.20, 147.21, 147.22 ps     147.20, 147.21, 147.22 ps
Residual charge                             0.0025, 0.0056, -0.0097 fC    0.0208, 0.0008, -0.0087 fC
Ripple at 0.35, 0.575, 0.8 V                38.93, 35.44, 41.77 uV        47.98, 48.69, 53.78 uV
Spur at 0.35, 0.575, 0.8 V                  -95.88, -96.69, -95.26 dBc    -94.06, -93.93, -93.07 dBc
Dump hold at 0.35, 0.575, 0.8 V             9.395, 0.389, 9.200 mV        9.361, 0.389, 9.178 mV
Lock runs at 0.35, 0.575, 0.8 V             3, 2, 2                       2, 2, 2
CPU, VCO gain (``cpu_vco_gain_s``)          80.1 s                        62.9 s
CPU, preset levels and currents             7.5 s                         5.3 s
CPU, lock runs at 0.35 V                    80.5 s                        20.8 s
CPU, lock runs at 0.575 V                   58.8 s                        20.6 s
CPU, lock runs at 0.8 V                     44.4 s                        18.4 s
CPU, whole bench (``cpu_s``)                271.2 s                       128.0 s
==========================================  ============================  ============================

The largest change of offset is 0.052 ps against a tenth of its margin of 3.1 ps, and the worst spur rose
by 2.2 dB against a tenth of its margin of 5.3 dB. The overlap did not move. The VCO points are the same
runs as before, and their CPU moved with the machine's load only (59.6 s in pump_base2, 49.1 to 62.9 s in
the cut runs, 80.1 s in pump_base). A lock run now takes 9.1 to 11.1 s, against 17.5 to 30.6 s in
pump_base and 23.5 to 28.6 s in pump_base2 (249.7 s in all).

At ss and ff the bench was run on commit 9be19cc, whose dividers were cut to their first stage, which
moved the offsets at tt by 0.006 ps at most. At ss (pump_fit_ss) it took 161.9 s with 3 runs at each
control and read 21.404 ps, -92.50 dBc and an overlap of 191.04 to 206.22 ps. At ff (pump_fit_ff) it took 162.2 s
with 2, 2 and 3 runs and read 19.791 ps, -91.24 dBc and 103.57 to 109.51 ps. The CI run of 475c329 gave
21.5 and 19.8 ps, -94.6 and -93.8 dBc, 190.7 to 206.2 and 104 to 110 ps, and 318 and 350 s. At ss the
path guess of 89 ps puts the first search point 37.6 ps from coincident edges, so the searches need a
third run there, and the overlap is read at the point nearest coincidence, as before.

Mismatch samples
----------------

Both states were run with ``--samples 10`` at tt: the baseline as pump_base_s10 (commit e0f463d) and the
cut bench as pump_keep_s10 (commit b16b056). Every sample chose the same band and code in both runs. The
table gives the signed offsets at 0.35, 0.575 and 0.8 V and the worst spur.

==========  ==================================  ==================================  ================
Sample      Offset, baseline (ps)               Offset, cut (ps)                    Spur (dBc)
==========  ==================================  ==================================  ================
1           -13.238, -0.953, +9.336             -13.234, -0.930, +9.348             -92.17, -90.42
2           -24.754, -15.448, -9.541            -24.692, -15.429, -9.534            -94.66, -92.75
3           -11.045, -3.705, +1.247             -11.016, -3.682, +1.258             -95.02, -92.88
4           -22.350, -9.756, -2.310             -22.321, -9.727, -2.302             -95.62, -93.11
5           -27.784, -11.661, -8.191            -27.755, -11.634, -8.187            -94.70, -92.53
6           -3.563, +4.921, +17.186             -3.533, +4.944, +17.195             -95.87, -92.99
7           -20.764, -10.130, -3.294            -20.739, -10.106, -3.287            -93.57, -91.18
8           -7.181, +5.289, +17.966             -7.151, +5.314, +17.974             -95.64, -93.57
9           -23.555, -5.112, +1.081             -23.526, -5.089, +1.087             -95.22, -92.80
10          -28.018, -12.035, -3.041            -27.693, -12.019, -3.038            -96.86, -94.72
==========  ==================================  ==================================  ================

The worst offset over the samples is 28.018 ps (sample 10) in the baseline and 27.755 ps (sample 5) in
the cut bench. The largest change is 0.325 ps at sample 10 and 0.35 V, probably because the searches
ended at different points within their 0.5 ps tolerance. Every other offset moved by 0.062 ps or less. The worst
spur of a sample rose by 1.8 to 2.9 dB, and the overlap moved by 0.02 ps at most. A sample took 199.1 to
257.6 s in the baseline and 110.9 to 201.2 s in the cut bench, the later samples of the cut run sharing
the machine with more load. The searches took 6 or 7 lock runs a sample in the cut bench and 7 to 9 in
the baseline.

Weighed and not taken
---------------------

- ICs for the VCO points. In an 8 ns run of band 6 at the middle level (a short script with the header
  and cells of pump_base) the frequency rose from 7.522 to 7.535 GHz. The tail, the tail mirror and the closed switches' plates settle over several ns. With the
  tail and mirror started at their settled levels the frequency fell from 7.548 to 7.537 GHz over 3.5 ns,
  because the start still pulls the closed plates about 40 mV below ground and they relax through 31 k.
  Neither run settles within a shorter window, and the reading at 7.5 ns lies 11 MHz (two counts) above
  today's and still rises. Code 14 is given by a difference of 36 counts, one count above the change to
  15, so any change of reading can move the code.
- Buffer input pairs without their second stage moved the band 6 points by 0.7 and 0.8 MHz, a sixth of
  a count, for 7 % less CPU.
- Lock runs started from a state saved in a short run. The judged window already starts half a cycle
  after the first edge, and a run started from a saved state would still need a lead to its first judged
  edge. We estimate the saving at under a fifth of each later run, less the short run, and did not build
  it.

Not run
-------

The cut bench on b16b056 was run at tt and over the ten mismatch samples, and commit 9be19cc at ss and
ff. Commit b16b056 was not run at ss or ff.
