Model bench tuning curves cut to the bands the figures read
============================================================

The model bench used to measure the whole tuning table, sixteen bands at six control voltages, in one
stepped transient a band. That was 1128.4 s of its 1807.9 s of CPU at tt. Most bands are never read
by any figure, so the bench now measures a band's curve only when a figure reads it. A band is still
measured as a whole curve with the same stepped deck in its own ngspice process, so every band that is
measured holds exactly the numbers of the full table.

The bench has since gone back to one full table a corner, which the range rows read too (section "One
table a corner" below).

What each figure reads
  Every read of the tuning table was traced on the plant of the baseline run at tt.

  .. list-table::
     :header-rows: 1

     * - Figure
       - What it reads
       - Bands at tt
     * - bw_mhz, cl_bw_mhz, pm_deg, the trimmed codes
       - at 230 to 240 MHz in 0.5 MHz steps, the search's trials at the middle preset, the gain
         counts of the kept band and of the neighbour it tries at the low and high presets, and the
         lock point and local slope of the kept band
       - 4 to 8 over the whole curve, 9, 10 and 12 at 0.54 and 0.65 V
     * - jitter_ps
       - the same at 235 MHz
       - 6 over the whole curve, 4, 7 and 8 at 0.54 and 0.65 V
     * - lock_us, lock_flag_us
       - the logic's sequence from reset, which holds band 0 while the middle preset pulls vctrl up
         from 0 V, then the trials, the kept band and any neighbour over the whole preset span
       - 0 from 0.32 to 0.54 V, the kept band (8, 6 or 4) over the whole curve, the trials at 0.54 and
         0.65 V
     * - characterised band
       - the band nearest 7.52 GHz at 0.54 V, where the control path, filters, preset, probe and VCO
         noise are measured
       - 6 (in that run bisection visited 8, 4, 6 and 7)
     * - direction of the band code
       - two bands at 0.65 V
       - 0 and 15 before, now the outermost bands measured

The trial bands cannot be cut to one point at the middle preset. The lock time is set by the feedback
phase at release, which the whole search history fixes. Scaling the curves of bands 9, 10 and 12 by
1 + 1e-4 in the sampled model, on the plant of the baseline run, moved lock_us at 230 MHz from 77.17 to
77.47 us, more than a tenth of its 2.83 us margin. The same change on band 0 moved it to 77.15 us.

What is measured now
  * Bands 0 and 8 first, the logic's band out of reset and its first trial.
  * The band nearest the target at 0.54 V, found on whole curves, first by bisection and now by a
    search that interpolates between the measured bands (section "Band search by interpolation"). A
    band next to the target on both sides is measured, so the choice is the full table's.
  * Rounds of the settled search, place and trim at each bandwidth reference. Every band that a
    reference reads and the plant lacks is measured in the next round, until none is missing.
  * A band that the sampled lock sequence reads and the plant lacks is measured, and that reference is
    run again. This did not happen at tt.

  The plant written beside the log holds null for a band that was not measured, and reading such a band
  raises an error. ``make plant-cases`` runs the bench's plant command, which still measures every band
  in the old grouping, so the plant cases in ``tests/cases`` and the logic bench are unchanged. The plant
  command was not run for this change.

Comparison at tt
  Before is the run of main at 777682d with the per-part CPU print of 3cad830
  (``signoff sim signoff/waimea.toml model --corner tt``). After is the same command on 392e5a0. Both are
  the model on schematic blocks. The nine rows measured after are bit-identical to the full table, and
  every other entry of the plant, the codes and every printed figure but the CPU came out the same.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Before
       - After
     * - bw_mhz, lowest and highest
       - 2.7485, 3.1020
       - 2.7485, 3.1020
     * - cl_bw_mhz
       - 4.6355, 5.3267
       - 4.6355, 5.3267
     * - pm_deg
       - 54.47
       - 54.47
     * - jitter_ps
       - 0.3332
       - 0.3332
     * - lock_us at 230, 235, 240 MHz
       - 77.17, 75.91, 74.06
       - 77.17, 75.91, 74.06
     * - lock_flag_us at 230, 235, 240 MHz
       - 94.75, 92.73, 90.80
       - 94.75, 92.73, 90.80
     * - codes the trim gives
       - 13, 14, 15
       - 13, 14, 15
     * - bands measured
       - 16
       - 9

  .. list-table::
     :header-rows: 1

     * - CPU (s)
       - Before
       - After
     * - tuning
       - 1128.4
       - 603.8
     * - control path, pump table, preset, PFD, probe
       - 80.2, 40.0, 11.9, 12.5, 65.0
       - 90.8, 35.3, 11.5, 14.5, 62.5
     * - VCO noise, edge noise, pump noise, filter noise
       - 105.5, 50.0, 0.8, 1.2
       - 121.0, 51.2, 1.5, 2.5
     * - charge curves (codes 13, 14, 15), filters
       - 242.4, 5.8
       - 369.1, 8.5
     * - Python
       - 64.1
       - 75.5
     * - cpu_s
       - 1807.9
       - 1447.7

  The after run shared the machine at a load average near 17 on eight cores, and the unchanged decks
  took up to half as long again (the charge curves 369.1 s against 242.4 s). The tuning took 67 s a
  band against 70.5 s before, so on the earlier load the cut saves about 490 s at tt (seven bands) and
  about 350 s at ff, where eleven bands are read.
  A second run of the same command on fb47124 gave the same figures and rows, with 685.5 s for the
  tuning and 1515.1 s in all.

The planted pump DAC fault
  The fault still fails loop_bandwidth at tt with this change (``signoff sim signoff/waimea.toml model
  --corner tt`` on 1fb1cc6 with the patch applied to a copy). The trim gave codes 13, 14 and 15 as
  before, and the bandwidth came out at 1.2805 to 1.6560 MHz with 49.59 deg of margin, so both
  loop_bandwidth and phase_margin are missed. The bench measured the same nine bands.

Other corners
  The bench was not run at ss or ff. On the committed plant cases of ss and ff, which hold every band,
  the same rounds pick bands 0 and 4 to 10 and 12 at ss and bands 0, 2 to 10 and 12 at ff. The sampled
  model on those partial plants gave the same selectable cases, codes (14 to 16 at ss, 13 and 14 at
  ff) and lock times at 230, 235 and 240 MHz as on the full plants, and its lock sequences read no band
  outside them.

Not changed
  The charge curves are still measured at every code the trim gives, as the resolution of design review
  finding 41 requires. Their slope gains at the lock point differ by 0.2 % between codes 13 and 15 at
  tt, so one measured code scaled by the DC current would move the bandwidth by about 0.1 %, within a
  tenth of its margin, but that has not been run. Stopping the stepped transient of a trial band after
  its 0.65 V window would save about 17 s a band, but at tt band 5 is first read as a trial and later
  kept, which would cost it a second run of 70 s, so that was not tried.


Model bench measurements beside the tuning curves
=================================================

Beside the tuning curves, the model bench spent about 780 s of CPU at tt on the charge curves, control
path, probe, VCO noise, edge noise, pump table and its own Python. We cut these without changing a time
step, a tolerance, an offset of the charge curve or a code it is measured at. The decks that the loop
bench shares keep their defaults, so the loop bench is unchanged.

What changed
  * The sampled loop projects the filter state and drive on the eigenvectors once a piece, for both the
    half and the whole piece, and keeps the decay factors of each piece length, since most pieces are a
    whole or half substep. The arithmetic is the same, so the results are bit-identical. The lock
    sequence at 240 MHz on the plant case of tt took 18.2 s before and 6.6 s after, with the same
    ``lock_s``. Most of the bench's Python was the three lock sequences.
  * The control path's stepped pair and the VCO noise decks (the kicked ISF run and the held-phase noise
    runs) hold the VCO, its bias, the coil and the quadrature divider, without the six phase buffers. The
    buffers load only the divider's outputs, and the tank does not see them at the level the figures
    resolve (table below).
  * The divider delay comes from a divider probe instead of the whole loop. The probe is the loop's own
    subcircuit without the reference buffer and divider, pump and preset. It keeps the VCO, bias, coil,
    divider with its six buffers, the halving chain, the feedback divider by four and the PFD, whose
    reference input is held low, so that fb carries its own load. The bias's pump output gets the diode
    load of the vco bench. The run stops at 6.5 ns instead of 7 ns. The delay is read at the second
    feedback edge (5.31 ns at tt), and the probe fails when that edge has not come. The halving chain
    is slower at ss, where the loop bench measured 774 ps against 583 ps at tt, which is why the stop is
    not cut to 6 ns.
  * The charge curve starts 0.2 ns after the operating point, not 1 ns, with one aligned cycle instead
    of two. At tt in the baseline run the first aligned cycle's charge differed from a later aligned
    cycle's by 0.010 fC and the second by 0.0001 fC. Every offset and code is measured as before, at the
    reference period and with the same 5 ps step limit. The loop bench keeps two cycles.

Tried and left out
  * Swept cycles closer together than the reference period, with the clocks' high time kept. The pump
    remembers the previous cycle for several nanoseconds. At code 14, cycles 2.6 ns apart moved the charge
    by up to 0.15 fC (0.026 fC at zero offset) and 1.9 ns apart by up to 0.28 fC, so the curve keeps the
    reference period.
  * The pump table of all codes as 32 pumps in one pair of DC sweeps, which saves the operating point
    with gmin stepping of each of the 64 sweeps. It took about 65 s against 44 s.
  * Stopping the edge-noise transient at 10.5 ns instead of 13.5 ns gave bit-identical switching points
    at tt and saved about 7 s. The halving chain starts in no set state there, so the phase of fb
    relative to the window can differ at ss and ff, and the stop was kept.
  * The control step's frequency change settled within 0.6 % of its final value 4 ns after the step,
    against a 9 ns window. The final value is the mean of the window's last quarter, and the after run's
    waveforms cut at 6.5 ns after the step gave a zero of 0.579 ns and a pole of 0.759 ns against 0.638
    and 0.829 ns, with the fitted coupling capacitance 10 % lower, so the window was kept.

Comparison at tt
  Before is ``signoff sim signoff/waimea.toml model --corner tt -j 2`` on e0f463d. After is the same
  command on 1220922, which holds every change above. Two later commits change no figure. One adds a
  branch for a stage wrapped by the logic harness, which the bench does not use, and the lock sequence
  at 240 MHz gives the same ``lock_s`` with it. The other builds the divider probe from the loop's
  subcircuit instead of a copy of its lines, and on the netlist of the before run it gave 581.41 ps, the
  581.4 ps of the after run. The runs are the model on schematic blocks, on a machine loaded to an
  average of 9 to 18 on eight cores. The tuning rows, preset, pump table, PFD overlap and the bands
  and codes are identical.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Before
       - After
       - A tenth of the margin
     * - bw_mhz, lowest and highest
       - 2.7485, 3.1020
       - 2.7484, 3.1019
       - 0.075, 0.090
     * - cl_bw_mhz
       - 4.6355, 5.3267
       - 4.6347, 5.3256
       -
     * - pm_deg
       - 54.47
       - 54.48
       - 0.45
     * - jitter_ps
       - 0.3332
       - 0.3331
       - 0.117
     * - jitter_vco_ps, jitter_pump_ps
       - 0.0890, 0.2168
       - 0.0887, 0.2167
       -
     * - other parts of jitter_ps
       - control 0.1404, reference buffer 0.0267, PFD 0.0761, feedback buffer 0.0551, feedback
         divider 0.1516, output buffer 0.0625
       - the same
       -
     * - isf_rms, isf_mean, kick_share_pct, vco_free_dbc_1mhz
       - 0.7702, -0.1341, 0.9742, -109.41
       - 0.7699, -0.1343, 0.9758, -109.43
       -
     * - phase noise at 10 kHz to 100 MHz (dBc/Hz)
       - -99.35, -108.63, -112.28, -125.51, -143.50
       - -99.35, -108.63, -112.28, -125.52, -143.50
       -
     * - lock_us at 230, 235, 240 MHz
       - 77.17, 75.91, 74.06
       - 77.17, 75.91, 74.06
       - 0.28
     * - lock_flag_us at 230, 235, 240 MHz
       - 94.75, 92.73, 90.80
       - 94.75, 92.73, 90.80
       -
     * - lock_offset_ps, codes 13, 14, 15
       - 6.90, 6.87, 6.84
       - 6.90, 6.87, 6.84
       -
     * - slope_gain, codes 13, 14, 15
       - 1.1266, 1.1254, 1.1240
       - 1.1266, 1.1254, 1.1240
       -
     * - largest change of Q(dt), codes 13, 14, 15
       -
       - 0.0008, 0.0008, 0.0009 fC
       -
     * - control path zero, pole
       - 0.791 ns, 0.990 ns
       - 0.638 ns, 0.829 ns
       -
     * - divider_delay_ps
       - 582.5
       - 581.4
       -
     * - pfd_overlap_ps
       - 137.7
       - 137.7
       -

  Every printed figure is in the table or unchanged. Of the printed charges, only Q(+50 ps) at code 13
  moved in its last digit (3.050 to 3.051 fC), and every printed slope is unchanged. The zero and the
  pole of the control path both moved by about 0.16 ns. Their difference, which sets the phase lag at
  the crossover, went from 0.199 to 0.191 ns, about 0.01 deg at 3 MHz. The fitted control input moved
  by less than 1.3 % in each element. The lock times did not move.

  .. list-table::
     :header-rows: 1

     * - CPU (s)
       - Before
       - After
       - After, again
     * - tuning (deck unchanged)
       - 564.2
       - 593.9
       - 576.1
     * - charge curves (codes 13, 14, 15)
       - 326.8
       - 265.5
       - 342.8
     * - control path, probe, VCO noise
       - 78.4, 57.2, 103.0
       - 36.0, 36.2, 52.2
       - 43.4, 42.9, 61.0
     * - edge noise, pump table, preset, PFD, filters (decks unchanged)
       - 60.2, 43.8, 11.7, 15.9, 7.8
       - 55.8, 39.4, 10.6, 12.8, 8.7
       - 36.0, 26.9, 13.2, 8.6, 11.0
     * - pump noise, filter noise (decks unchanged)
       - 1.2, 2.0
       - 0.8, 1.5
       - 1.0, 2.1
     * - Python
       - 77.6
       - 23.6
       - 35.3
     * - cpu_s
       - 1349.7
       - 1137.0
       - 1200.2

  The second after run is the same command on 04d325d, whose later commits change only notes and a
  comment. It printed every figure of the first after run unchanged.

  The unchanged decks show how much the load moved the CPU between runs: the edge noise took 36.0 to
  60.2 s and the pump table 26.9 to 43.8 s with the same decks. Run alone on the files of the before
  run, the charge curve at code 14 took 95.0 s with two aligned cycles (before the other changes, at a
  lighter load) and 103.5 s with one (at the heaviest load). The simulated time of each curve fell from
  149.9 to 144.9 ns, nearly all of it at the 5 ps step limit, so the curves' share falls by about 3 %.
  Outside the tuning, the bench went from 785.5 s to 543.1 s and 624.1 s in the two after runs. The
  changed decks alone (control path, probe, VCO noise) went from 238.6 s to 124.4 s and 147.3 s, and
  the Python from 77.6 s to 23.6 s and 35.3 s.

Not run
  The bench was not run at ss or ff, nor under the planted pump DAC fault, with these changes. The
  fault's leg is in the pump, whose table and curves are measured at the same codes as before.

One charge curve a corner
-------------------------

The bench measured the detector's charge curve Q(dt) at every code the trim gives, five codes at tt
(18 to 22), each a transient of the reference buffers, PFD and pump of about 145 ns at a 5 ps step
limit. KLU does not shorten these decks, which hold neither the VCO nor the divider, and after it they
were a third of the bench's CPU at tt. The curves of neighbouring codes have one shape: over codes 18 to
22 at tt the slope at the lock point over the DC current ran from 1.1197 to 1.1134 and the lock point
from 6.75 to 6.62 ps. Since commit d498db1 the bench measures the curve at the middle code of those the
trim gives (the lower of two middles), and the plant takes every other code's curve from it scaled by
the ratio of their DC currents, which the plant already did for a code it had not measured
(``ChargeCurve.measured``). The pump table, which gives those currents, is still measured at every code.

Matched run at tt. Before is a working copy of e9f6db2 with the KLU lines of d498db1 alone; after is
d498db1. Both ran at the same time, each pinned to its own core with ``signoff sim
signoff/waimea.toml model --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Row and a tenth of its margin at tt
   * - bw_mhz, lowest and highest
     - 2.6252, 3.1379
     - 2.6218, 3.1419
     - loop_bandwidth, 2 to 4 MHz: 0.0625 and 0.0862 MHz; moved 0.0034 and 0.0040 MHz
   * - cl_bw_mhz
     - 4.3797, 5.3538
     - 4.3732, 5.3617
     - none
   * - pm_deg
     - 55.83
     - 55.83
     - phase_margin, at least 50 deg: 0.58 deg
   * - jitter_ps
     - 0.2952
     - 0.2953
     - jitter, at most 1.5 ps: 0.12 ps
   * - lock_us at 230, 235 and 240 MHz
     - 74.2 to 77.61
     - 74.2 to 77.61, each the same
     - lock_time (stretch), at most 80 us
   * - lock_offset_ps_codeN, slope_gain_codeN
     - codes 18 to 22
     - code 20 alone, 6.68 ps and 1.1165 as before
     - none
   * - charge curves' CPU
     - 221.1 s
     - 43.2 s
     -
   * - cpu_s
     - 759.2 s
     - 577.7 s (-23.9 %)
     -

Every other figure the bench prints came out the same. The loop bench measures its own charge curve at
its own code, as before.

Planted pump DAC fault: the patch moves bit 3's switches onto bit 4's control, so each of the codes 18 to
22 runs 8 units high. The pump table reads every code's current with the fault, and the one measured
curve is measured with it. On a copy of d498db1 with the patch applied, ``signoff sim
signoff/waimea.toml model --corner tt`` read bw_mhz 3.4904 to 4.091 MHz (lock_offset_ps_code20 6.44,
slope_gain_code20 1.1031), so loop_bandwidth is missed at tt as the fault asks. The fault at ss and ff
runs only in sign-off.


Band search by interpolation
----------------------------

The bench picks the band nearest the target at 0.54 V, where it characterises the control path, probe,
filters and VCO noise, from whole tuning curves measured one band a process. It measured bands 0 and 8
and then bisected, one band a round. Each round is a 20 ns stepped transient of the extracted core
that runs alone on its core, and when a planted fault reruns the bench with little beside it the other
core waits. A band's value at one control moves one way with the band, so the search now interpolates
the target's place between the nearest measured band on each side and measures the two bands about it
in one round; while one side is still past the table's end it takes the middle band, as before. The
answer is still the nearer of the two adjacent bands about the target, which is the full table's
argmin (``nearest_band`` in ``waimea/model_bench.py``; its tests in ``tests/test_model.py`` hold a table
with even steps, which takes one round after the seeds, and one with uneven steps, each against the
argmin of the whole table).

Replayed on the committed plant cases (``tests/cases/plant_tt.json`` and those of ss and ff, schematic
core, every band measured), bisection and interpolation pick the same band as the whole table (6, 6 and
5); the rounds after the seeds go from 3 to 1 at tt and from 3 to 2 at ss and ff.

Matched runs at tt on the extracted core. Before is a copy of aa4d321, after the same copy with this
change. Both ran ``signoff sim signoff/waimea.toml model --corner tt`` under ``/usr/bin/time -v`` at the
same time, each pinned to two cores of an eight-core machine whose other cores were idle, and a second
time with the core pairs swapped. The wall time includes signoff's extraction of the two drawn blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (first, second run)
     - After (first, second run)
   * - tuning rounds
     - 0 and 8, 4, 6, 7, then 5 and 12, 10, 9 and 11 (7 rounds)
     - 0 and 8, 7, then 4 and 12, 6 and 10, 5, 9 and 11 (5 rounds)
   * - characterised band, control
     - 8, 0.616 V
     - 8, 0.616 V
   * - bw_mhz, cl_bw_mhz, pm_deg, jitter_ps
     - 2.6218 to 3.1419, 4.3732 to 5.3617, 55.83, 0.2953
     - the same
   * - lock_us, lock_flag_us at 230, 235 and 240 MHz
     - 77.61, 75.86, 74.20; 94.75, 92.73, 90.80
     - the same
   * - plant_tt.json
     - written
     - the same to the byte as before, in both pairs
   * - cpu_tuning_s
     - 475.1, 443.5
     - 498.1, 476.0
   * - cpu_s
     - 828.4, 801.5
     - 891.0, 799.2
   * - wall time
     - 556.2 s, 534.6 s
     - 521.4 s, 488.5 s

At ss and ff one pair each ran at the same time as each other, the four runs pinned to two cores each
of the same machine with nothing else on it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, ss
     - After, ss
     - Before, ff
     - After, ff
   * - tuning rounds
     - 8
     - 6
     - 8
     - 6
   * - bands measured
     - 0, 4 to 12
     - the same
     - 0, 4 to 12
     - the same
   * - characterised band, control
     - 7, 0.444 V
     - the same
     - 7, 0.611 V
     - the same
   * - bw_mhz, cl_bw_mhz
     - 2.4075 to 3.0212, 4.0639 to 5.2317
     - the same
     - 2.7322 to 3.4258, 4.5038 to 5.8350
     - the same
   * - pm_deg, jitter_ps
     - 55.07, 0.4376
     - the same
     - 54.99, 0.2176
     - the same
   * - lock_us at 230, 235 and 240 MHz
     - 133.16, 75.93, 74.49
     - the same
     - 76.95, 75.77, 74.18
     - the same
   * - plant written
     - written
     - the same to the byte
     - written
     - the same to the byte
   * - cpu_s
     - 640.5
     - 660.0
     - 676.1
     - 684.0
   * - wall time
     - 470.9 s
     - 406.2 s
     - 482.5 s
     - 411.3 s

Every printed figure but the CPU came out the same at both corners, and the same as in the clean-clone
runs of 7f7b755 (README, section "Sign-off budget").

The same bands are measured with the same decks, so the cut is in wall time alone: 35 and 46 s at tt,
65 s at ss and 71 s at ff, from the rounds of one band. The CPU of the same decks read up to 7.6 % apart
between the pairs at tt, where the mean over both runs is 3.7 % higher after and the second pair
differs by 2.3 s; at ss and ff it read 3.0 and 1.2 % higher after. In the spec check, where two jobs
share two cores, the saving is small, since the other job takes the idle core. In the planted DAC
fault, which reruns this bench at every corner after the spec check with at most one other job beside
it, it shortens each run.


One table a corner
------------------

The vco bench and the model bench both ran the stepped tuning deck at every corner: the vco bench all
sixteen bands at 0.35 to 0.80 V for the range, overlap, gain flatness and varactor rows, and the model
bench nine to eleven bands at 0.32 to 0.87 V for the model. The model bench now measures every band once,
two bands a deck in eight decks, at 0.26 to 0.89 V in the same 90 mV steps. The levels hold 0.35 and
0.8 V, the lock-window points 0.44 to 0.71 V of the gain flatness, and the model's span, and every level
is still reached by a step of the same size. The bench prints the range rows and the gain flatness from
that table, read over 0.35 to 0.8 V only, since a wider span would flatter the range and the overlap. The vco bench judges no row and stays a make target. The band search over the measured
bands, the rounds and the lock sequence's extra band are gone, since every band is in the plant.

Each level of 0.35 to 0.8 V is now counted 2.4 ns later after the start than in the vco bench, because the
0.26 V level comes first. The bank's switch plates still drift there (note "Why the tuning table's points
drift"), so the rows' figures move a little with the new levels.

Matched runs: ``signoff sim signoff/waimea.toml vco`` and ``model`` on a clean clone of 06b750e and
``signoff sim signoff/waimea.toml model`` on a clean clone of 311a78f, one run a corner and bench, all nine
at the same time on the machine's eight cores (before on cores 4 to 7, after on cores 0 to 3), the
extracted divider and VCO core in each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - fout_min_ghz
     - at most 3.68
     - 3.5185
     - 3.5189
     - 3.4848
     - 3.4850
     - 3.5256
     - 3.5261
   * - fout_max_ghz
     - at least 3.84
     - 4.0761
     - 4.0762
     - 4.1094
     - 4.1094
     - 4.0035
     - 4.0035
   * - overlap_steps
     - at least 0.333
     - 0.9019
     - 0.8905
     - 0.6413
     - 0.6326
     - 1.1988
     - 1.1747
   * - kvco_flatness_pct
     - at most 10
     - 7.5618
     - 7.5623
     - 9.2281
     - 9.2377
     - 10.2751
     - 11.2998
   * - varactor_vgb_peak_v
     - at most 1.6
     - 1.2363
     - 1.2365
     - 1.1484
     - 1.1482
     - 1.3149
     - 1.3147
   * - bw_mhz, lowest and highest
     - 2.0 to 4.0
     - 2.6218, 3.1419
     - 2.5984, 3.2029
     - 2.4075, 3.0212
     - 2.3696, 3.0134
     - 2.7322, 3.4258
     - 2.8071, 3.4894
   * - pm_deg
     - at least 50
     - 55.83
     - 55.86
     - 55.07
     - 55.15
     - 54.99
     - 55.02
   * - jitter_ps
     - at most 1.5
     - 0.2953
     - 0.2952
     - 0.4376
     - 0.4360
     - 0.2176
     - 0.2175
   * - lock_us, worst (stretch row)
     - at most 80
     - 77.61
     - 77.47
     - 133.16
     - 133.37
     - 76.95
     - 77.39
   * - cpu_s, vco and model before, model after
     -
     - 755.5 + 697.8
     - 1227.4
     - 730.9 + 704.0
     - 1205.0
     - 742.7 + 734.9
     - 1236.6

- The range rows moved by less than a thousandth of their margins, and the varactor's peak, read then over
  0.35 to 0.8 V, by 0.2 mV.
- The least overlap fell by 0.011, 0.009 and 0.024 steps, 2 to 3 % of its margin.
- The gain flatness at ff rose from 10.28 to 11.30 % (band 15 at 0.44 V). The row was already missed
  there and stands in ``signoff/pending``. At tt and ss it moved by 0.01 points. The local gain at 0.44 V
  is the difference between 0.35 and 0.53 V, so the drift that is left differs between those two
  levels when both are counted later.
- The model's crossover moved by up to 0.075 MHz (the lowest at ff, a tenth of its 0.73 MHz margin to
  2 MHz), since the trim reads the table at the preset levels (0.33 to 0.84 V) and the table's ends moved.
  The phase margin, jitter, detector, divider and PFD figures moved by far less than a tenth of their
  margins.
- The corner's CPU fell by 226, 230 and 241 s (16 %). The tuning table alone took 923.5, 902.1 and
  916.7 s against 755.5 + 404.2, 730.9 + 407.9 and 742.7 + 428.3 s for the vco bench and the model's
  tuning rounds. The figures are CPU seconds of runs that shared their cores with the others, so they
  are larger than on two quiet cores.

Varactor stress over every level
  The varactor's gate-to-bulk voltage is largest at the lowest control, and the preset's low level lies
  at 0.33 V at ss, below the 0.35 V where the runs above read it. The bench therefore reads the peak at
  every level of its table, 0.26 to 0.89 V. On the band files of the two-core run of dc2d9b0, read with
  the bench's own function over every window, the peak is 1.3311, 1.2416 and 1.4104 V at tt, ss and ff
  (1.2365, 1.1482 and 1.3147 V over 0.35 to 0.8 V), against 1.6 V. The largest stands at 0.26 V in every
  corner. No bench run printed these figures before the change; the next sign-off run prints them.

