Design review
=============

The plan was reviewed before design work by reading and hand calculation, with concrete failing cases
worked through it. A second reading of the plan and the specification added rows 14 to 16. The first
loop on transistors was then read as netlists and its benches rerun, and a further reading of the revised
plan checked each claim against the circuits and the kit's model cards (rows 17 to 25). Rows 26 to 28 were
found by the benches built since. Rows 29 to 35 come from drawing the divider, a second reading of the
layout plan, and the divider bench on the extracted divider. Rows 36 to 40 come from the jitter
estimate, the logic's flow and the crossing runs that closed the last open rows. Rows 41 to 47 are the
findings 23 to 26, 29, 30 and 35 of the plan's design review, section "Review of the release", and rows
48 and 49 its findings 27 and 34. Rows 50 to 55 are the findings 36 to 41 of its section "Review after the
loop gain". Rows 56 to 65 come from one reading of the VCO core's layout plan (note "Layout plan of the
VCO core") by a reviewer who had no part in it and was given only the plan and the circuit, before the
core was drawn. Rows 66 to 71 are the findings 42 to 47 of the plan's design review, section "Review of the
drawn VCO core", and rows 72 to 78 its findings 48 to 54 of the section "Review of the budget", in
the order 48, 50, 51, 52, 49, 53 and 54. Each row gives the failing case, its severity, the fix taken into the
plan, and the test or run that covers it. Where that test or run does not exist yet, the row says so and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The bandwidth row was worded as closed-loop, while 3 MHz sits at the open-loop crossover; the
       closed-loop -3 dB point is 5.1 MHz there, outside 2 to 4 MHz.
     - major
     - The row judges the crossover; the closed-loop figure is printed beside it.
     - ``tests/test_loop_gain.py`` checks the crossover (1.554 fn) and closed-loop bandwidth (2.058 fn)
       of a known second-order loop, so the two cannot be swapped. The model bench prints bw_mhz with
       cl_bw_mhz beside it.
   * - 2
     - Kit flip-flops reset in 0.38 to 0.46 ns at ss, so the overlap reaches 0.45 to 0.7 ns and 15 %
       mismatch gives 68 to 108 ps of static phase error.
     - major
     - Hand-written PFD with at most 200 ps overlap at ss; replica-servoed pump.
     - ``bench/pfd.sp`` prints the overlap, held at every corner by the project's row pfd_overlap
       (114 ps at tt, 155 ps at ss). The pump bench prints the static phase error at three control
       voltages and over ten mismatch samples (rows static_phase_error and its mismatch row).
   * - 3
     - With counts off by one, the search can leave the lock point 0.85 of a step off centre, and a
       band tuning 4/3 of a step raises a false error.
     - major
     - Lock point placed from the gain counts, one band move and one repeat, error only when neither
       band brackets the target.
     - Logic bench cases midband_count_above and midband_count_below (target one count either side of a
       midpoint), end_inner_neighbour in both directions, and no_band_reaches (reference 3 % above the
       top band). A band tuning exactly 4/3 of a step is not a case yet.
   * - 4
     - Sampling fb_clk with clk counts the beat, so the search reads slow in every band at ff.
     - critical
     - Gray counter on fb_clk, sampled through a synchroniser at window ends.
     - Logic bench cases asynchronous_plus and asynchronous_minus (fb_clk at plus and minus 0.2 %),
       asynchronous_fast (67.5 MHz) and same_frequency_random_phase, every count within one. fb_clk at
       0.9 and 1.1 times clk is not a case yet; flow slack is not built (pending ``flow``).
   * - 5
     - One count in 64 cycles is 1.4 band steps, so a loop stuck at a rail still reads as locked.
     - major
     - Running sum of (count - 64) over windows.
     - Logic bench cases stuck_at_rail (lock clears) and no_band_reaches (lock stays low). A 0.3-step
       drift after lock and 1 ms of coincident edges are not cases yet.
   * - 6
     - With a 4/3-step varactor the overlap falls to 0.16 of a step at ss.
     - major
     - Varactor secant of 350 MHz/V, 1.85 steps at tt.
     - The vco bench prints overlap_steps and kvco_mhz_v at every corner.
   * - 7
     - The bandwidth stack left out the pump's current over the control range and its mismatch.
     - major
     - Replica servo within 5 %, local varactor gain within 10 % of the secant, 1536-cycle windows.
     - ``bench/cp.sp`` prints up and down currents at 0.35, 0.575 and 0.8 V, held within 5 % at every
       corner by the project's row pump_mismatch. The model bench prints the crossover and margin at every
       selectable band and lock point.
   * - 8
     - At ss the margin was 50.5 deg with the third pole at 60 MHz.
     - major
     - Third pole at 90 MHz.
     - The model bench prints pm_deg at every selectable band and lock point; the lpf bench holds the
       loaded third pole above 40 MHz at every corner (row loaded_third_pole, see row 17).
   * - 9
     - Tails from the beta multiplier go as 1/(mobility R^2), so CML swing moves from 0.20 to 0.46 V
       over temperature.
     - major
     - Every tail mirrors a V/R current, 0.4 vdd over rppd.
     - ``bench/bias.sp`` shows start-up from zero and the three output currents; ``bench/cml_div2.sp``
       prints the swing at tt. The divider bench prints the swing at every corner over the whole range
       (swing_mv); it has not been run at the crossings.
   * - 10
     - The start voltage interpolated between VCO points is off by about 0.08 %, which uses the
       model's 20 % agreement.
     - minor
     - The model starts from the loop run's own initial state.
     - The loop bench starts the model from the settling run's own state and prints step_error_pct.
   * - 11
     - About 400 devices for 2 us could take 16 to 34 minutes a corner.
     - major
     - 1.2 us runs, the hand PFD, and the two-run method past 20 minutes.
     - The loop bench prints cpu_s; the README's results table records it. The whole loop measured
       about 8.5 s of CPU a nanosecond at tt, so the loop rows use the specification's two-run form (see
       ``doc/notes/loop_runtime.rst``).
   * - 12
     - The sequence took 78 us at 230 MHz, with no slack against 80 us.
     - minor
     - Recounted at 76 us; band-move cases printed by the model.
     - The model bench prints lock_us and lock_flag_us at 230, 235 and 240 MHz. A band move takes the
       sequence past 80 us (``doc/notes/lock_time_band_move.rst``); the row is a stretch row.
   * - 13
     - K needs 10 bits against 8-bit registers, which caps the code at 8.
     - major
     - K over two registers with its design value as reset default.
     - Logic bench cases trim_weakest_gain and trim_strongest_gain with the default K, each within one
       code of K over the count difference and above what K cut to eight bits would give.
   * - 14
     - Duty cycle and quadrature are judged on the schematic divider, so a drawn divider with unequal
       wiring could give 55 % duty while the rows pass, and nothing gates DRC or LVS.
     - major
     - The divider bench runs on the freshly extracted netlist, mismatch samples included, and the
       drawn divider gets a configuration of kind analog with DRC and LVS.
     - Divider bench on the extracted netlist at every corner and over ten samples (rows duty_cycle,
       duty_cycle_mismatch, stretch row quadrature); ``signoff/cml_div2.toml`` with DRC, LVS and row
       cml_duty.
   * - 15
     - At ss a search can end in band 0 while band 1 would lock near mid-range (238.5 MHz reference,
       95 MHz step), and the plan raises the error for an unbracketed end band.
     - major
     - In an end band the error rises only when the target lies beyond the outer end of the range;
       otherwise the inner neighbour is tried first, never stepping past band 0 or 15.
     - Logic bench end-band cases, ten in all, with band code rising and falling in frequency.
   * - 16
     - After 12 dropped reference pulses the running sum stays at +3 once the loop has relocked, so
       lock never returns without a reset.
     - major
     - The sum and the good-window count clear when the loop closes and whenever the sum reaches two.
     - Logic bench case slip_relock: twelve slipped cycles with recalibration off, lock returns in the
       same band and code.

   * - 17
     - The varactor's gate network (42 k, 0.44 pF) puts a corner near 5 MHz in the loop band. The loaded
       filter is -39.0 deg at 3 MHz against -30.9 deg bare, and its third pole falls to 35 MHz.
     - major
     - PMOS varactors with the gate on vctrl and their wells held at vdd through 1.3 k, so vctrl sees a
       plain capacitance. That capacitance is C3, with R2 = 6.0 k and C2 = 0.45 pF for b = 14.
     - lpf bench, row loaded_third_pole (at least 40 MHz): 81.5, 78.3 and 78.3 MHz at tt, ss and ff.
   * - 18
     - The varactor's local gain is 306 and 385 MHz/V over the halves of the range at tt and 178 and
       375 MHz/V at ff, against 10 % about the secant.
     - major
     - A thick-oxide and a small thin-oxide PMOS in parallel, whose C-V steps sit at the two ends of the
       range.
     - vco bench, row kvco_flatness (at most 10 %): 5.8, 8.2 and 6.8 % at tt, ss and ff.
   * - 19
     - The CML-to-CMOS buffer has a gain of 1 to 1.7 a stage at ss and starts 3.5 ns after the tank, so
       the run started in lock at ss loses a feedback edge.
     - major
     - A resistor-loaded NMOS pair ahead of the inverters.
     - Row buffer_startup (at most 1 ns) at every corner, the tspc row feedback_division, and
       lock_corners at ss.
   * - 20
     - The preset settles in 1.8 to 2.2 us to 1 mV, not in the 32 cycles planned.
     - major
     - Settle counts from the settling to one count of the following window, GAIN_SETTLE raised to 64.
     - preset bench, rows preset_search_settle and preset_gain_settle at every corner (0.34 and 0.90 us
       at ss against 0.53 and 1.07 us).
   * - 21
     - The gate network's gain lag alone takes the ss margin below 50 deg even with 6 k.
     - major
     - Well bias of 1.3 k, so the control path lags 0.2 deg at 3 MHz.
     - vco bench prints the control transfer at 1, 3 and 30 MHz; the model's pm_deg includes it.
   * - 22
     - The model and the fitted oscillator use a static tuning curve, so no lag of the control path
       shows in the margin or the agreement.
     - major
     - The vco bench measures the control-to-frequency transfer and the control-input admittance on the
       oscillating VCO, and both the model and the settling run use them.
     - vco bench (transfer and control capacitance at every corner), model bench, loop bench.
   * - 23
     - The agreement metric counts the static offset as model error.
     - minor
     - Step after 64 locked cycles, each trajectory relative to its own mean over the 32 cycles before.
     - ``tests/test_loop_gain.py`` on two trajectories that differ only by an offset (error 0); loop
       bench step_error_pct.
   * - 24
     - The thin-oxide varactor gates reach the lv card's VGB_MAX of 1.6 V.
     - major
     - Gates on vctrl, wells and diffusions at vdd plus the swing, so the gate sees at most about 1.3 V.
     - vco bench, row varactor_stress (at most 1.6 V): 1.19, 1.10 and 1.27 V at tt, ss and ff.
   * - 25
     - The lock-time budget stopped when the pump was enabled, 16 windows before the lock flag.
     - minor
     - The row ends when the phase error stays within 50 ps; the flag's time is printed beside it.
     - model bench lock_us and lock_flag_us at 230, 235 and 240 MHz.
   * - 26
     - The PFD and pump deliver 1.53 to 1.80 times the pump's DC current in charge per unit of phase
       error, so K = 640 put the crossover near 5 MHz and the margin down to 43.7 deg at ss.
     - major
     - K_DEFAULT lowered to 390 from the measured pulse gain. Superseded by rows 41 and 46, which find
       the cause and set K from the slope at the lock point.
     - model bench (pulse_gain printed at every corner), rows loop_bandwidth and phase_margin;
       ``doc/notes/loop_gain_pulse.rst``.
   * - 27
     - The dump buffer's input tied to its own output moves the static phase error by only 13 to 31 ps,
       because the replica servo balances the undriven dump node near the output.
     - minor
     - Row pump_dump_hold holds the dump node within 25 mV of the output; the planted fault is judged
       there.
     - pump bench; ``doc/notes/dump_buffer_fault.rst``.
   * - 28
     - At ss and -40 C the CML-to-CMOS buffer does not reach full swing and the feedback chain loses the
       4.1 GHz clock.
     - major
     - The second buffer stage of row 34, then the larger inverters of row 37. The tspc bench now feeds
       the feedback buffer from the divider itself, and at ss and -40 C the chain divides by 16 at 3.76,
       4.1 and 4.21 GHz.
     - ``make crossings BENCHES="tspc cml2cmos cml_div2"`` on commit 7b8881c, recorded in
       ``doc/notes/crossings.rst`` and ``doc/notes/cml2cmos_cold_top_band.rst``.
   * - 29
     - The first drawing of the divider, with the schematic's 1 um fingers, put about 20 fF of wiring on
       each output against the 6 fF estimated; the extracted divider stopped dividing at 7.36 GHz at ss.
     - critical
     - Pair devices drawn as four 4 um fingers and tail halves as two 3 um fingers, so the latches are
       17 um wide and each output carries 13.1 to 13.7 fF.
     - Row cml_duty of the divider's own configuration at every corner; ``doc/notes/divider_output_tracks.rst``.
   * - 30
     - The plan gave the divider no frequency margin against its drawn loads. With the clock stopped, the
       extracted divider oscillated at a rate that matches a 4.88 GHz clock at ss, and at the top of band
       0 (8.21 GHz at ss), which the band search can select, its outputs ran 294 to 351 ps apart in place
       of 243 ps.
     - critical
     - Loads of 490 ohm, cross-coupled pairs of 12 um and tails at 15 times the bias current, so the free
       rate matches a 7.78 GHz clock at ss and the divider divides from 6.5 GHz (ff) to 9.2 GHz (ss) with
       a tank-like source.
     - divider bench at every corner over the whole range, row duty_cycle; row cml_duty of the divider's
       own configuration; ``doc/notes/divider_top_frequency.rst``.
   * - 31
     - The estimates of the routes from the divider's ports to the six buffers left with the divider's wire
       loads, although those routes lie outside the drawn block.
     - minor
     - Each buffer input carries a 1 fF route estimate in the buffer's schematic.
     - divider bench and the cml_div2 bench, both with the extracted divider and the buffers.
   * - 32
     - The drawn divider's input capacitance loads the tank, so the VCO's range moves with the layout.
     - minor
     - None needed: 23.1 fF a side extracted against 21.6 fF in the bare schematic at tt, and the clock
       side was left unchanged by the fix of row 30.
     - vco bench with the extracted divider at every corner, rows range_low, range_high and band_overlap.
   * - 33
     - The quadrature error rises from 0.03 deg in the schematic to 0.39 deg extracted at tt, because the
       four output tracks differ by up to 0.7 fF.
     - minor
     - Open; within the 2 deg of the stretch row on the nominal devices.
     - divider bench, stretch row quadrature.
   * - 34
     - At the top of the range at ss the CML-to-CMOS buffers gave 77 to 79 % duty at 4.107 GHz, because
       their inverters got about 0.38 V of drive and did not switch from rail to rail.
     - major
     - A second resistor-loaded stage in each buffer, about 1 mW a buffer.
     - divider bench, row duty_cycle; ``doc/notes/divider_top_band_ss.rst``,
       ``doc/notes/cml2cmos_top_band.rst``.
   * - 35
     - The buffers' delay and duty mismatch sets the phases' errors. Over ten samples on the schematic
       divider with the one-stage buffers, one sample gave 46.99 % and the quadrature error reached
       10.5 deg, while the divider's own crossings stayed within 1.82 deg. A 20 % change of one driver
       device moves the duty at the top band at ss from 49.5 to 65.1 %.
     - major
     - The duty holds with the two-stage buffers on the extracted divider (50.18 to 52.28 % over the ten
       samples with the larger inverters of row 37, in the release run of commit 810aec2). The quadrature
       error stays open at 1.43 to 5.01 deg over the samples; a duty-correcting bias in each buffer, and
       matched delays by a shorter chain or a trim, are the fixes proposed.
     - divider bench over ten samples at tt, rows duty_cycle_mismatch and quadrature (stretch);
       ``doc/notes/buffer_mismatch.rst``.
   * - 36
     - The plan's jitter budget (VCO at -108 dBc/Hz at 1 MHz, an in-band floor of -112 dBc/Hz, 0.5 ps
       aimed at) had no simulation behind it, and ngspice has no periodic noise analysis.
     - minor
     - The model bench estimates the jitter from the VCO's impulse sensitivity, taken from charge kicks
       in the oscillating transistor VCO, from .noise at held bias points of the cycle, and from the other
       blocks' .noise referred through the model's closed loop. The free VCO comes out at -108.8 to
       -109.4 dBc/Hz at 1 MHz.
     - ``tests/test_noise.py`` (closed-form integrals, loop shaping of known inputs, the ISF of a known
       kick pattern); model bench at every corner, row jitter; ``doc/notes/jitter_estimate.rst``.
   * - 37
     - At ss and -40 C the phase buffers gave 42.1 % duty at 4.1 GHz and 34.1 % at 4.21 GHz with outputs
       short of the rail, and the tspc bench fed its buffer 0.18 V a side through 210 ohm, not the
       divider's levels.
     - major
     - The buffer's inverters were doubled to 8 and 4 um and its coupling capacitors enlarged to about
       180 fF. A duty-correcting bias skipped cycles, and larger second-stage loads left little margin
       at ss.
     - Crossing runs on commit 7b8881c; divider bench, row duty_cycle; tspc bench, row
       feedback_division; ``doc/notes/cml2cmos_cold_top_band.rst``.
   * - 38
     - At ss with bcs passives band 0 reaches 8.43 GHz at the VCO, so the feedback chain can see
       4.21 GHz, which no bench checked.
     - minor
     - The tspc bench also divides at 4.21 GHz and prints ratio_4g21 at every corner.
     - tspc bench at every corner and at the crossings (16.000 at ss with bcs passives).
   * - 39
     - The logic at 45 % utilisation left 1074 Metal2 violations after three detailed-routing
       iterations, because every pin lands on Metal2 and crowded cells put the landings on neighbouring
       tracks.
     - minor
     - 35 % utilisation, a placement density of 0.50 and a free site beside every cell. The spread
       placement lengthens the gain-count path, which repair brings from -1.12 to +0.31 ns after global
       routing.
     - flow bench, rows flow_routing, flow_setup and flow_hold; ``doc/notes/flow.rst``.
   * - 40
     - The ten mismatch seeds at ss spread the phase duty to 45.60 to 58.84 % and the quadrature error to
       20.6 deg with the two-stage buffers as they stood before row 37, against 49.40 to 52.53 % at tt.
     - major
     - The larger inverters of row 37 narrow it to 50.54 to 53.82 % and 6.47 deg, with four samples
       above 53 % by up to 0.82 %. Open, because no row judges samples at ss. The duty-correcting bias of
       row 35 is the fix proposed; the form tried for row 37 skipped cycles at the top band.
     - divider bench at ss over the ten samples, commits 373049e and 810aec2;
       ``doc/notes/buffer_mismatch.rst``.
   * - 41
     - The loop does not run at the gain that the model and the trim assumed. The model took a +-50 ps
       secant at code 20 (1.64 of the DC current at tt, 1.81 at ss); at the trimmed codes near the lock
       point the charge slope was 2.14 at tt, so the crossover was 3.74 to 4.33 MHz at tt, not 2.96 to
       3.44. The PFD's latch and output chain and the pump's steering gates had not settled within the
       114 ps overlap, so the first-arriving side ended later and delivered more.
     - major
     - The model bench measures Q(dt) from -100 to +100 ps (2 ps apart within +-20 ps) at the middle
       code of those the trim gives, and scales it to the others by their DC currents (at every code
       until commit d498db1; note "Model bench tuning curves cut to the bands the figures read", section
       "One charge curve a corner"); the slope at the lock point sets the crossover and margin, and the curve drives
       the sampled loop. The PFD gained a 3 um latch stack, separate nand and output inverters and a
       sharp two-inverter reset driver, and the pump wider steering gates: the slope now stays within
       0.86 to 1.03 of its lock-point value from -100 to +100 ps at tt and 0.87 to 1.03 at ss, with
       190.0 ps of overlap at ss.
     - model bench, slope_gain_codeN and lock_offset_ps_codeN of the measured code at every corner, rows loop_bandwidth and
       phase_margin; ``tests/test_loop_gain.py`` (a tanh curve locked off zero, a shifted curve, a small
       step against a line of the same slope); ``doc/notes/detector_charge_curve.rst`` and
       ``doc/notes/detector_slope.rst``.
   * - 42
     - The agreement tested another loop and could not see a gain error: the settling run ran at code 20
       (a crossover near 5 MHz) with a 100 ps step, and both sides used the same tuning table.
     - major
     - The settling run runs at the trimmed code, with a 20 ps step 112 cycles after the 100 ps one; the
       model takes the run's settled offset, the gain factor that best fits the 20 ps step is printed as
       gain_ratio, and the oscillating VCO's fitted static gain is held to the table's local slope.
     - loop bench, rows model_agreement (both steps), loop_gain_ratio (0.9 to 1.1) and vco_static_gain
       (at most 5 %); ``tests/test_loop.py`` fits a model 30 % off and finds 1.3 and 0.7.
   * - 43
     - Gated flicker was scaled by the on-share d, not d squared, which put the pump's flicker about
       15.7 dB too high.
     - minor
     - The gated density's white floor is scaled by d and the flicker above it by d squared, from a white
       plus 1/f fit that fails when it misses the run by more than a factor 1.5.
     - ``tests/test_noise.py`` (white, 1/f and mixed sources gated at d = 0.1); model bench, row jitter.
   * - 44
     - The printed ISF was normalised to the single-ended charge swing, so an ideal tank printed 0.354.
     - minor
     - qmax is the charge into one node that moves v(tp, tn) by its amplitude; the phase noise, where
       qmax cancels, is unchanged.
     - ``tests/test_noise.py`` (an ideal tank prints 0.707); model bench isf_rms.
   * - 45
     - The agreement row claimed the extracted divider, while the settling run holds only a fitted
       oscillator and dividers.
     - minor
     - The README and datasheet name the settling run's figures (phase_pp_ps, step_error_pct,
       gain_ratio) as from fitted stand-ins.
     - ``tests/test_datasheet.py`` (views of the loop figures); README results table.
   * - 46
     - K = 295 from the old slope would trim codes 7 and 8, whose steps are 12 to 14 %, and code 7 would
       leave the faulted DAC leg idle; a flattened detector at K = 390 would cross over near 2 MHz.
     - major
     - K_DEFAULT = 520, set from the settled detector's slope at its lock point: the trim gives codes 13
       to 16, where a step is at most 8 %. The planted DAC fault puts bit 3's switches on bit 4's control,
       which every trimmed code feels.
     - model bench (the trimmed codes and the slope at each corner), rows loop_bandwidth and
       phase_margin; planted fault pump_dac_leg on loop_bandwidth.
   * - 47
     - The loop bench at ff gave 2.259 ps and 8.57 % on e63dc55 against 1.83 ps and 6.98 % on 810aec2
       with nothing changed: the fit of the oscillating VCO's control input had no single minimum at ff,
       and where it stopped followed the processor's BLAS kernels; the settling run sits at its noise
       floor, so the sixth digit in its deck moved the figures.
     - minor
     - A weak pull towards the nominal network and tight tolerances pick one point of the fit, and the
       deck takes four digits; two clean clones then repeated every file of the ff run.
     - ``tests/test_repeat.py`` (twenty fits through noise in the last bits give one deck);
       ``doc/notes/loop_repeat.rst``.
   * - 48
     - Sign-off did not fit CI's time on a two-core machine: a clean ``.ci/run`` cost about 31,000 s of
       CPU, over four hours on two cores against CI's 120 minutes.
     - major
     - A budget by bench with nothing eased. The model bench measures only the tuning curves that its
       figures read, the loop bench finds its band by a search on demand, the pump bench loads the
       divider with the buffers' input stages and runs five-cycle lock runs, the divider bench surveys
       the VCO and divider alone with 3 fF for the halving stages, and the logic bench runs a simulator process a
       case. Each cut is compared before and after in its note (``doc/notes/model_budget.rst``,
       ``loop_budget.rst``, ``pump_budget.rst``, ``divider_budget.rst``).
     - The README's budget table, from the CPU that each bench prints in ``.ci/run`` on a clean clone
       of 475c329. The total is still above 12,000 s and the two-core run was not made; the item
       ci_two_core_budget stands in ``signoff/pending``.
   * - 49
     - The CPU table of the plan did not close: its shares left out the flow's real CPU, the model-row
       fault, the block decks and the cml_div2 configuration.
     - minor
     - Every configuration, bench, block deck and fault gets a row in the README's budget table; the
       DAC fault stays on loop_bandwidth, the dump buffer fault moves to the short dump deck (project
       row pump_dump_hold), and the band search fault to a logic run that starts no case after its
       first failure.
     - README budget table; ``bench/dump.sp`` with fault dump_buffer_input; logic bench
       ``--first-failure`` with fault band_search_direction; ``tests/test_logic.py`` (the case queue).
   * - 50
     - The settling run's feedback edges sat at a numerical floor that the 20 ps step's gain fit read as
       gain: at 20 ps with ngspice's default trtol they lay 1.6 to 2.8 ps rms from the same deck at 5 ps,
       and the gain ratio read 1.21 to 1.31 at tt (finding 36).
     - major
     - The settling run's step control chosen by a convergence study at tt: 20 ps with the default trtol,
       20 ps and 10 ps with trtol=1, 5 ps, and 5 ps with trtol=1 as the finest. The cheapest setting
       whose edges stay within 0.5 ps rms of the finest over the run and whose gain ratio is within 0.02
       of it is 10 ps with trtol=1; the loop bench runs it at every corner.
     - ``make loop-study CORNER=tt`` (bench loop_study) and ``doc/notes/settling_step_control.rst``;
       the loop bench at tt, ss and ff; row loop_gain_ratio.
   * - 51
     - The run started in lock was not in lock after its first edge: the divider chain's first period is
       4.93 ns at tt against 4.24 ns after it, so the second feedback edge lagged its reference by 768 ps
       (finding 37).
     - minor
     - The probe runs with the pump disabled to the third feedback edge. Each reference edge is placed
       100 ps before its feedback edge: the first against the first, the second against the second, and
       the later ones at the feedback's steady period (235.4 to 235.8 MHz over the corners). The offset
       is printed at every cycle, and vctrl's move is taken between cycle means, since its ripple is over
       100 mV.
     - ``tests/test_loop.py`` (placement, per-cycle offsets, the correction sign through the ripple); the
       loop bench at three corners.
   * - 52
     - CPU seconds read on the shared eight cores under CI's load overstated the two-core run two to three
       times (finding 38).
     - minor
     - The budget is the two-core run on a clean clone: its wall time and summed CPU, and each bench's
       ``cpu_s`` from it.
     - The README's section "Sign-off budget", from ``taskset -c 0,1 bash .ci/run`` on a clean clone.
   * - 53
     - The vco bench's largest step of 2.5 ps gave 48.8 steps a cycle at 8.20 GHz at ss, under the kit
       notes' 50 for frequency (finding 39).
     - minor
     - 2.4 ps, 50 steps a cycle up to 8.33 GHz; a frequency measured above that fails.
     - ``tests/test_vco.py`` (the step rule in either order); the vco bench at ss before and after
       (``doc/notes/vco_budget.rst``).
   * - 54
     - Figures that no longer stood were committed: the step response plots predated the trimmed code,
       the datasheet's divider figures came from a window taken back, and the dump deck held tt's code
       and control load at every corner (finding 40).
     - minor
     - The plots, the datasheet and the README's figures from one named run; the dump deck takes each
       corner's trimmed code (14, 15, 14) and the vco bench's control capacitance, and fails at a corner
       it does not know.
     - The two-core CI run named in the README; dump deck at three corners and the crossings
       (``doc/notes/dump_corner_trim.rst``, ``doc/notes/crossings.rst``).
   * - 55
     - The tuning table is taken with another control source than the loop's: the whole transistor loop
       locks at 0.537 V at tt where the table puts 235 MHz at 0.562 V, and vctrl carries 100 to 127 mV
       peak to peak at 15.04 GHz, twice the VCO's frequency (finding 41).
     - minor
     - Measured: the loop filter as the control source moves the frequency by 1.2 to 1.7 MHz at the same
       mean vctrl, far less than the 25 mV (about 10 MHz) difference, and the ripple is set by the
       varactor's own control network (136 to 148 mV through either source). The difference comes from
       the table's counting 1.5 to 3.5 ns after the start, while the bank's switch plates still drift
       the frequency up by 12 MHz by 12 ns. Initial conditions on the plates are the fix proposed; the
       item tuning_table_settling stands in ``signoff/pending``.
     - The vco_source bench at tt; the whole transistor loop at three corners (README, section "The
       whole transistor loop").
   * - 56
     - The pairs' own capacitance (about 388 fF a side, a third of the tank) draws its current through the Metal3 tracks, which met their lines through one stack at one end: about 6.3 Ohm in series, tank Q from 10 to 6.9.
     - major
     - Each track has a 1.8 um TopMetal1 strap above it, joined by 22 stacks along the row, that runs on to its line; two cuts at each end of every drain and gate riser.
     - Hand estimate in the note "The drawn VCO core": the pairs' paths add 0.011 to 1/Q, and the drawn tank wiring as a whole takes Q from about 9.6 to 8.2. No bench simulates wire resistance (extraction is capacitance only); the item stands in the note.
   * - 57
     - The plan gave no via count between the bank's plates and switches: with four cuts a level bit 3 (Ron 5.4 Ohm) would fall from a branch Q of 37 to 10.7; crossing collectors would add to the off capacitance.
     - major
     - Each plate joins its switch through two stacks of nine cuts a level at the same height on either side; the source bar and the drain bar leave on their own sides, so no collector crosses the other net.
     - Hand estimate in the note (about 2.7 Ohm a side); LVS match; extracted plates b3p 25.09 fF and b3n 24.79 fF.
   * - 58
     - The two fixed capacitors' crossings ran on the same layer at the same height and would short tp to tn.
     - major
     - The crossings run on Metal4 at two heights (99.9 and 102.4 um), 1.6 um wide with four cuts a level at each end.
     - LVS match in ``signoff/vco.toml``; extracted tp 80.71 fF and tn 80.45 fF (commit df9285d).
   * - 59
     - Ideal elements (estimated wire and well loads) cannot be drawn, and kept beside the extraction they would count the wiring twice; the 40 fF well capacitance is not extracted; netgen drops rfmode; a bent rppd does not match its l.
     - major
     - The wire and well estimates left ``circuit/vco.sp`` (LVS refuses ideal elements); the plate resistors are six straight 10 um segments. The extracted netlist keeps rfmode=1 (signoff carries it over). The well junction is in neither view.
     - LVS match; pending item ``vco_well_junction`` (about 31 fF a side at 1.2 V by the reviewer's estimate from the kit's well diode).
   * - 60
     - Metal fill is not addressed: fill under the 4 um lines would add up to 15 fF a line and is not mirrored.
     - major
     - Not fixed: the cell draws no fill and no fill-blocking layer, and signoff runs no density rule on it. The kit's metal nofill markers (datatype 23) over the cell were tried: DRC and LVS still passed, but Magic's extraction then read 10.48 fF on tp against 80.55 fF without them (commit 4038290), so they would hide wiring from every bench and were left out.
     - None; written down in the note "The drawn VCO core", section "Not covered".
   * - 61
     - The plate resistors and band lines would not fit outside the lines as planned, and the varactor bias had no vdd.
     - minor
     - Resistor columns of six 1.5 um-pitched segments outside each line, a decoder per bit at the p edge, vdd spines on Metal4 down both edges feeding the decoders and the bias resistors.
     - DRC clean and LVS match in ``signoff/vco.toml``.
   * - 62
     - Bank switches with even finger counts put both outer stripes on the p plate: about 0.65 fF a unit more on p, 2 to 3 fF of tp/tn imbalance.
     - minor
     - Not changed: each switch has an even count of 7.5 um fingers, as the schematic's device does, so the extracted and schematic views agree on the asymmetry.
     - Extracted b0p 7.65 and b0n 7.69 fF, b3p 25.09 and b3n 24.79 fF; tp 80.71 against tn 80.45 fF (commit df9285d).
   * - 63
     - The tp and tn tracks lie one above the other, so their surroundings differ.
     - minor
     - Kept, with both tracks spanning the same row and TopMetal1 straps of equal length to their lines.
     - Extracted tp 80.71 fF against tn 80.45 fF (0.26 fF apart, commit df9285d).
   * - 64
     - Tail capacitor place, vss return width, via counts on the tail path and the pair well's taps were not given.
     - minor
     - xct beside the tail on the p side, its top plate joined to the tail's Metal3; the tail climbs on 2 um of Metal3 a side with four-cut stacks; mirror and tail in 20 um fingers; the vss return is the NMOS bus (1.2 um of Metal1 and 0.8 um of Metal2) to both edge straps; the pair well shares the tail's well and its rail tap, with n-taps beside the pair row.
     - DRC and LVS of ``signoff/vco.toml``; the core bench at three corners. The tail's IR drop was not extracted.
   * - 65
     - vctrl and the band lines along the axis were unplanned, and off-axis lines couple unequally to the two sides.
     - minor
     - vctrl runs on Metal4 on the axis; the band lines run across the cell in the gaps between bank rows on Metal3; no guard ring around the varactor wells.
     - Extracted vctrl 33.1 fF in all (commit df9285d); the coupling of vctrl to tp and to tn was not compared.
   * - 66
     - The cross-coupled pairs carry no gate resistance in either view: they run at rfmode=0, where the
       kit's PSP cards set none, the extraction is capacitance only, and each pair finger is contacted at
       one end. The review's decks with the pairs at rfmode=1 and the one-ended contact's extra series
       resistance lost 14 to 18 % of the swing and widened band 15's gain departure to 14.06 % at ss and
       22.18 % at ff.
     - major
     - Not fixed yet: pair gates contacted at both ends, fingers sized by the gate's resistance at
       7.5 GHz, the pairs at rfmode=1 in both views, the varactors rebalanced.
     - None yet; the issue on the VCO core's losses in its views (after the sign-off budget) takes it.
   * - 67
     - No figure watches device stress: at ff in band 0 the off bank plate b3n peaks at 1.612 V against the
       lv card's 1.6 V, and the thin-oxide varactor passes 1.6 V gate-to-bulk below vctrl of about 0.08 V,
       which the pump reaches when the reference is lost.
     - major
     - Not fixed yet: switch and varactor stress printed over every band and from the pump's floor to
       0.8 V, each a project row at the card's limit; the circuit fixed where one fails.
     - None yet; the issue on the VCO core's losses takes it, and the issue on loss of the reference holds
       the pump off before vctrl falls.
   * - 68
     - The tail keeps 0.165 V at ss and 125 C in band 15, and the VCO pushes -684 MHz/V with vdd at tt in
       band 7, 2.3 times its tuning gain, since the varactor wells sit at vdd.
     - major
     - Not fixed yet: swing, headroom and pushing printed at every corner, the pushing and the jitter a
       stated ripple adds in the datasheet, a varactor bias from a filtered node proposed.
     - None yet; the issue on the VCO core's losses takes it.
   * - 69
     - Sign-off no longer fits CI's time on two cores: the two-core run of 0b2b324 took 163.9 minutes,
       and ngspice solved every deck with Sparse 1.3.
     - major
     - Every transient deck and block deck solves with KLU and every noise deck with Sparse 1.3 (note
       "Solvers"); the model bench measures one charge curve a corner (note "Model bench tuning curves cut
       to the bands the figures read", section "One charge curve a corner").
     - Matched runs of every bench at tt in the note "Solvers"; the two-core ``.ci/run`` of the README's
       section "Sign-off budget". Pending item ``ci_two_core_budget`` while it is over 90 minutes.
   * - 70
     - The whole transistor loop on both drawn blocks had not been shown locked; the review's runs of
       1.0 us locked at every corner but ended 12 to 48 mV below the tuning table's start point.
     - major
     - Recorded by the review (finding 46); the runs on this project's own final commit and the table's
       settling (pending item ``tuning_table_settling``) belong to the issue on the VCO core's losses.
     - None run by the project since e9f6db2; ``make loop CORNER=<corner> EXTRACTED=1 STOP=1.0e-6``.
   * - 71
     - The lock flag holds when the reference stops: the logic runs on the reference divided by four, and
       the PFD then pumps vctrl to the pump's floor.
     - major
     - Not fixed yet: a reference-loss detector clocked from the feedback path that drops lock, raises a
       sticky flag and holds the pump off.
     - None yet; the issue on loss of the reference takes it.
   * - 72
     - A cache of deck results stood in the product: the loop bench took the model bench's PFD deck at
       every corner, and the DAC fault's reruns took 18 of the model bench's 26 decks a corner from the
       spec check, found through signoff's folders.
     - major
     - The cache, its tests and its note are gone. Every figure comes from decks that its own bench
       simulated in that run, and the DAC fault moved to a short bench (row 74).
     - The two-core ``.ci/run`` of the README's section "Sign-off budget".
   * - 73
     - The VCO was characterised twice a corner: the vco bench ran 16 bands at 0.35 to 0.80 V and the
       model bench 9 to 11 bands of the same deck at 0.32 to 0.87 V. Merged on the model's levels, range
       and overlap would be read over a wider span, which flatters both.
     - minor
     - The model bench measures every band once at 0.26 to 0.89 V in 90 mV steps, which hold 0.35 and
       0.8 V, the lock-window points and the model's span, and reads range, overlap and gain flatness over
       0.35 to 0.8 V only, and the varactor's peak over every level, since the preset's low level lies
       below 0.35 V at ss. The locked range rows read the model bench, and the vco bench judges no row.
     - Matched runs at tt, ss and ff against the vco and model benches of 06b750e (note "Model bench
       tuning curves cut to the bands the figures read", section "One table a corner");
       ``tests/test_vco.py`` checks that the levels outside 0.35 to 0.8 V move no row's figure.
   * - 74
     - Without the cache the DAC fault reruns the whole model bench, and one trimmed case may not catch
       it: at tt the case of 235 MHz in band 8 at code 19 rises only to 3.59 to 3.84 MHz.
     - major
     - The project row pump_dac_term on the short dac bench: the crossover departure that the pump's
       measured currents leave over codes 12 to 31 against a DAC in proportion to its code, at most 3 %
       (note "The pump DAC's term of the bandwidth stack"). The fault fails it.
     - The fault's own run at tt, ss and ff in every ``.ci/run`` (60.7, 61.4 and 59.5 % against 2.70,
       2.95 and 2.32 % on the healthy pump); ``tests/test_dac.py``.
   * - 75
     - The logic bench ran on plants from before the drawn core (commit 00d61dd, codes 13 to 15 against
       18 to 22 now), and every plant called itself schematic.
     - minor
     - The plant cases are regenerated with ``make plant-cases`` from the drawn design and name their
       run and commit. A plant's view names the cells that signoff's netlist took from their layouts.
     - The logic bench on the new cases in every ``.ci/run``, where trim_weakest_gain fails by 0.02 code
       and is a listed miss (note "Trim code more than one from K over the gain", section "The weakest
       gain on the drawn core"; pending item ``logic_trim_weakest_gain``); ``tests/test_model.py`` checks
       the cases' view and run and the view of a netlist.
   * - 76
     - The model's loop gain departed from the settling run's at low control voltage: at ff the row
       loop_gain_ratio read 1.081 in band 7 at 0.665 V and 1.109 in band 6 at 0.495 V on the bent
       plates, against 1.1.
     - major
     - The curve deck measured the detector into a held output. Driving the loaded filter, the pump
       gives 0.897 to 0.952 of that charge slope, the least at low control voltage at ff. The curve deck
       now drives the filter, the idle preset and the VCO's fitted control input, in the model and loop
       benches. Every other candidate was checked by a run and ruled out (note "The model's loop gain at
       low control voltage").
     - The loop bench at ff on the bent plates, at the bench's own lock point and at the lowest
       control voltage that a band reaches at 235 MHz, and at tt and ss (note "The model's loop gain at
       low control voltage", section "Judged"); ``tests/test_model_parts.py`` checks the curve deck's load.
   * - 77
     - The budget's arithmetic assumed both cores busy, while runs keep about 1.9 cores busy on average.
     - minor
     - Each cut is measured in a matched run before the next is chosen, and the two-core run is
       recorded with its own wall time and CPU.
     - The two-core run of 431da4b in the README, section "Sign-off budget" (108.1 minutes, 12,775 s of
       CPU), with the matched runs of the bent plate resistors (note "Bent rppd: l is the length of one
       stripe") and of the settling run's dividers (note "Settling run step control"); the budget is
       not met yet and stands in ``signoff/pending``.
   * - 78
     - The pairs' rf cards double the CPU of every deck that oscillates the core (33.9 and 36.9 s
       against 74.5 and 91.6 s for one tuning deck at tt).
     - major
     - The rf cards' cost is measured in every bench that oscillates the core, for the present finger
       count and for fewer, wider fingers with the gate resistance of each, before the next issue
       chooses its fingers.
     - Matched runs of one deck a bench at tt, for 32 fingers and for 16 of twice the width: about
       6,760 and 3,350 s of CPU added to a run (note "What the pairs' rf cards cost"); the pairs stay at
       rfmode=0 in both views until the next change.
