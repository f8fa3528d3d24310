Design review
=============

The plan was reviewed before design work by reading and hand calculation, with concrete failing cases
worked through it. A second reading of the plan and the specification added the last three cases. Each
row gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it.
Where that test or run does not exist yet, the row says so and the item stands in ``signoff/pending``.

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
     - Not built yet: the model and its crossover test on a known second-order loop (pending ``model``).
   * - 2
     - Kit flip-flops reset in 0.38 to 0.46 ns at ss, so the overlap reaches 0.45 to 0.7 ns and 15 %
       mismatch gives 68 to 108 ps of static phase error.
     - major
     - Hand-written PFD with at most 200 ps overlap at ss; replica-servoed pump.
     - ``bench/pfd.sp`` prints the overlap, held at every corner by the project's row pfd_overlap
       (114 ps at tt, 155 ps at ss). The pump bench with offset at three control voltages and mismatch
       samples is not built yet (pending ``pump``).
   * - 3
     - With counts off by one, the search can leave the lock point 0.85 of a step off centre, and a
       band tuning 4/3 of a step raises a false error.
     - major
     - Lock point placed from the gain counts, one band move and one repeat, error only when neither
       band brackets the target.
     - Not built yet: logic bench cases (pending ``logic``).
   * - 4
     - Sampling fb_clk with clk counts the beat, so the search reads slow in every band at ff.
     - critical
     - Gray counter on fb_clk, sampled through a synchroniser at window ends.
     - Not built yet: cocotb cases and flow slack on both clocks (pending ``logic``, ``flow``).
   * - 5
     - One count in 64 cycles is 1.4 band steps, so a loop stuck at a rail still reads as locked.
     - major
     - Running sum of (count - 64) over windows.
     - Not built yet: logic cases (pending ``logic``).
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
       corner by the project's row pump_mismatch. The model rows at the lowest and highest gain bands are
       not built yet (pending ``model``).
   * - 8
     - At ss the margin was 50.5 deg with the third pole at 60 MHz.
     - major
     - Third pole at 90 MHz.
     - Not built yet: model pm_deg at every band and lock point (pending ``model``). The filter bench
       shows that the varactor's control-side capacitance pulls the pole to 35 MHz at tt; see
       ``doc/notes/third_pole.rst``.
   * - 9
     - Tails from the beta multiplier go as 1/(mobility R^2), so CML swing moves from 0.20 to 0.46 V
       over temperature.
     - major
     - Every tail mirrors a V/R current, 0.4 vdd over rppd.
     - ``bench/bias.sp`` shows start-up from zero and the three output currents; ``bench/cml_div2.sp``
       prints the swing at tt. The divider bench over corners and crossings is not built yet.
   * - 10
     - The start voltage interpolated between VCO points is off by about 0.08 %, which uses the
       model's 20 % agreement.
     - minor
     - The model starts from the loop run's own initial state.
     - Not built yet: the model and its comparison (pending ``model_agreement``).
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
     - Not built yet: model lock_us (pending ``model``).
   * - 13
     - K needs 10 bits against 8-bit registers, which caps the code at 8.
     - major
     - K over two registers with its design value as reset default.
     - Not built yet: cocotb trim case (pending ``logic``).
   * - 14
     - Duty cycle and quadrature are judged on the schematic divider, so a drawn divider with unequal
       wiring could give 55 % duty while the rows pass, and nothing gates DRC or LVS.
     - major
     - The divider bench runs on the freshly extracted netlist, mismatch samples included, and the
       drawn divider gets a configuration of kind analog with DRC and LVS.
     - Not built yet: layout and divider bench (pending ``layout``, ``divider``).
   * - 15
     - At ss a search can end in band 0 while band 1 would lock near mid-range (238.5 MHz reference,
       95 MHz step), and the plan raises the error for an unbracketed end band.
     - major
     - In an end band the error rises only when the target lies beyond the outer end of the range;
       otherwise the inner neighbour is tried first, never stepping past band 0 or 15.
     - Not built yet: logic bench case with both code directions (pending ``logic``).
   * - 16
     - After 12 dropped reference pulses the running sum stays at +3 once the loop has relocked, so
       lock never returns without a reset.
     - major
     - The sum and the good-window count clear when the loop closes and whenever the sum reaches two.
     - Not built yet: logic bench case that slips cycles and relocks without recalibration (pending
       ``logic``).
