Loop bench CPU against its two-core share
=========================================

The loop bench runs five parts at each corner: the VCO characterisation that picks the band and gives
its tuning curve, a 7 ns probe of the whole transistor loop for the divider delay, the agreement plant
(pump currents, charge curve, PFD overlap, loaded filter, control path), the settling run of 1.95 us with
the fitted oscillator and dividers, and ten reference cycles of the whole transistor loop started in
lock. Its share of the two-core budget is 700 s a corner. Every part prints its CPU as
``cpu_<part>_s``, the plant's measurements as ``cpu_plant_<measurement>_s``.

Band search
  The characterisation used to measure all sixteen bands at 0.35 and 0.8 V, 32 points of 11 to 17 s
  each, and then three inner points of the chosen band. The band that holds the target nearest its
  middle is now found on demand. Both ends of the bands fall with the band number (at every band in the
  full sweep of the run before), so the bands that hold the target are one run of neighbours. Bisection
  finds one of them, and the run is widened until a band on each side misses the target. For the next
  band out only its nearer end can decide, so that end is measured first and the other only if the band
  holds the target. Ends found out of that order, or a band measured at both ends that falls with its
  control, send the search to every band, and the choice is then the full sweep's.

  The points are the same transients as before, run in other groups. In the runs below the chosen band's
  five points came out the same to the last bit, the fitted oscillator (``oscillator_divider.sp``) is the
  same file, and the settling, probe and plant decks differ only in their run folder. Replayed on the
  point files of the earlier runs (the loop bench on 1191300 at tt and ss, on 74857a6 at ff), the search
  picks band 6, 6 and 5 as the full sweep did, from 8, 9 and 10 band ends.

Pump currents
  The plant takes the pump current of the trimmed code alone, and the full sweep also measured the other
  31 codes. The DC sweeps now run at the trimmed code and at full scale, which must still source and sink
  at every control voltage. The trimmed code's current moved by 4e-11 of itself (76.79379104 uA at tt),
  and it feeds only the model.

What stays
  - The settling run. It sits at its numerical noise floor (note "Loop bench figures that did not
    repeat at ff"). There a change in the last digit of a few values in its deck moved phase_pp_ps by
    up to 0.7 ps and step_error_pct by up to 2.2 %, against a tenth of their margins of 0.67 ps and
    0.44 % at tt. Its deck, and every measurement that writes a value into it (the chosen band's
    points, the probe's divider delay, the control path and input), must stay as they are.
  - The run started in lock. The specification asks for ten reference cycles on transistors. Its first
    reference edge comes 0.27 ns into 44.9 ns, so initial conditions from a short run would save under
    1 % of it. Replayed on its waveforms of the run on 1191300 at tt, five cycles would give the same
    power (27.297 mW against 27.302 mW), but the window stays at ten cycles.
  - The charge curve at the trimmed code. It shapes the model's detector near the lock point, and the
    gain ratio at tt moves from 1.26 to 1.14 or 1.41 when the lock point moves by 2 ps either way (note
    "Two reference steps in the settling run at the trimmed code"), so fewer offsets were not tried.
  - The PFD overlap and the filter's two-port, which cost 13 to 17 s and 3 to 4 s.

Runs
  ``taskset -c 4,5 signoff sim signoff/waimea.toml loop --corner tt -j 2`` on commit 9d4deba (before,
  with the CPU of each part printed) and on fb0718e (after). Both ran on a machine whose eight cores were
  shared by four benches (load average near 13). The parts whose decks did not change took between 10 %
  less and 42 % more CPU in the second run, so one part's CPU is good to about a third. The two cuts
  took 462 s off the bench (426 s of band ends, 36 s of pump sweeps), and cpu_s fell by 457 s.

  Every figure is the same to the digits printed. The settling and locked waveform files of the two runs
  are the same to the byte, and the model's trajectories differ by at most 2e-18 s, from the pump
  current.

  .. list-table::
     :header-rows: 1

     * - Part (tt)
       - Before, 9d4deba
       - After, fb0718e
     * - Characterisation: band ends
       - 534.6 s (32 points)
       - 108.8 s (8 points)
     * - Characterisation: chosen band's inner points
       - 45.6 s
       - 53.5 s
     * - Probe run
       - 79.0 s
       - 83.2 s
     * - Plant: pump currents
       - 39.6 s
       - 3.4 s
     * - Plant: charge curve
       - 108.4 s
       - 136.7 s
     * - Plant: PFD overlap
       - 13.1 s
       - 17.2 s
     * - Plant: filter two-port
       - 2.6 s
       - 3.7 s
     * - Plant: control path
       - 92.9 s
       - 118.5 s
     * - Settling run
       - 828.9 s
       - 743.7 s
     * - Run started in lock
       - 418.6 s
       - 437.6 s
     * - Bench (cpu_s)
       - 2163.2 s
       - 1706.3 s

  .. list-table::
     :header-rows: 1

     * - Figure (tt)
       - Before, 9d4deba
       - After, fb0718e
     * - band
       - 6
       - 6
     * - vctrl_start_v
       - 0.5636
       - 0.5636
     * - divider_delay_ps
       - 582.5
       - 582.5
     * - trimmed_code
       - 15
       - 15
     * - lock_offset_ps, slope_gain
       - 6.32, 1.1237
       - 6.32, 1.1237
     * - static_gain_error_pct
       - 2.35
       - 2.35
     * - phase_pp_ps, phase_mean_ps
       - 3.261, 5.289
       - 3.261, 5.289
     * - start_offset_ps, vctrl_end_v
       - 499.908, 0.564
       - 499.908, 0.564
     * - step_error_pct, 20 and 100 ps steps
       - 15.58, 2.12
       - 15.58, 2.12
     * - gain_ratio
       - 1.2598
       - 1.2598
     * - count_error, correction_sign
       - 0, 1
       - 0, 1
     * - locked_offset_second_ps, _start_ps, _end_ps
       - 768.036, 99.656, 340.357
       - 768.036, 99.656, 340.357
     * - power_mw
       - 27.302
       - 27.302

  At ff the bench ran once on commit bc73d9b (the loop code of fb0718e) with the same command. The search
  measured 10 band ends and picked band 5, and every figure printed is the same as in the run of 74857a6
  at ff (phase_pp_ps 2.652, step_error_pct 9.10 and 7.28, gain_ratio 1.0857, static_gain_error_pct 2.85,
  count_error 0, power 33.806 mW), with the same fitted oscillator file. The characterisation took
  180.6 s against 443.1 s there, and cpu_s was 1990.1 s against 2048.6 s. The settling run alone took
  1029.5 s, under the same shared load.

Open
  The bench does not fit its share. The settling run and the run started in lock alone took 1181 s at
  tt in the run after, and the measurements that write into the settling run's deck (probe, control
  path, the chosen band's inner points) another 255 s. Neither run can be cut without easing a time step
  or the ten cycles, or without a comparison that the settling run's noise floor would fail. ss was not
  run on the new code, only the replay of the band search above.

Step control and the steady start
  Two changes of the design review's findings 36 and 37 add CPU to the bench. The settling run runs at
  10 ps with trtol=1, chosen by the convergence study (note "Settling run step control"): in the study's
  matched runs at tt it costs 680.7 s against 383.5 s at 20 ps with the default trtol. The probe runs
  10.5 ns of the whole loop instead of 7 ns, with the pump off, to reach the third feedback edge, whose
  period places the run started in lock; its CPU read 37 to 56 s a corner on the shared machine (the
  loop bench on commit e5d0e4e). The two-core increment of the whole bench is in the README's section
  "Sign-off budget". The dividers by four and the preset stay in the settling run, since the matched run
  without them moved its figures (same note).
