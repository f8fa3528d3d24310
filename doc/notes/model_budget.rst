Model bench tuning curves cut to the bands the figures read
============================================================

The model bench used to measure the whole tuning table, sixteen bands at six control voltages, in one
stepped transient a band. That was 1128.4 s of its 1807.9 s of CPU at tt. Most bands are never read
by any figure, so the bench now measures a band's curve only when a figure reads it. A band is still
measured as a whole curve with the same stepped deck in its own ngspice process, so every band that is
measured holds exactly the numbers of the full table.

What each figure reads
  We traced every read of the tuning table on the plant of the baseline run at tt.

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
       - 6 (bisection visits 8, 4, 6 and 7)
     * - direction of the band code
       - two bands at 0.65 V
       - 0 and 15 before, now the outermost bands measured

The trial bands cannot be cut to one point at the middle preset. The lock time is set by the feedback
phase at release, which the whole search history fixes. Scaling the curves of bands 9, 10 and 12 by
1 + 1e-4 in the sampled model, on the plant of the baseline run, moved lock_us at 230 MHz from 77.17 to
77.47 us, more than a tenth of its 2.83 us margin. The same change on band 0 moved it to 77.15 us.

What is measured now
  * Bands 0 and 8 first, the logic's band out of reset and its first trial.
  * The band nearest the target at 0.54 V by bisection on whole curves. A band next to the target on
    both sides is measured, so the choice is the full table's.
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
