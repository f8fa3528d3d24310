Logic bench takes about 16 minutes of CPU
=========================================

We aimed at about 5 minutes on one core for the whole logic bench. The first full run of its 34 cases
took 16.4 minutes of CPU (9.3 minutes of wall time on two simulator processes) with the provisional plant
data of the plan.

Cause
  Each case closes the loop around the sampled model, which takes 0.5 to 1.1 ms of CPU a reference period
  on this machine, and a calibration from reset to lock covers 25,000 to 36,000 reference periods (the
  sequence of 4360 cycles of clk, or about 7500 with a band move, then 16 lock windows). 25 cases run the
  sequence at least once. In lock_tt_235 the model took 38 s of the case's 48 s.

Attempts
  - The filter step of the model recomputes its decay factors for every piece of a period. The bench keeps
    them for durations that recur and checks every 512th step against the model's own, which must agree
    exactly. This cut the model's time in the preset phases from 1.17 to 0.46 ms a period in a standalone
    timing, and little in the closed loop, where the piece durations rarely repeat.
  - The bench reads the logic's outputs only after a rising edge of clk and waits on signal changes rather
    than on every edge of clk. The cocotb share of lock_tt_235 fell from about 10 s to a few seconds.
  - The slip, rail and manual cases start from a loop closed in manual mode, about 1200 cycles of clk in
    place of a calibration from reset.

Fix
  Open. The model's advance sets the bench's time, and 5 minutes would need about 0.2 ms a reference
  period. ``--jobs 2`` runs the cases in two simulator processes, which is how ``make logic`` and the
  sign-off bench run them. The last run, under ``signoff sim`` with the plant cases of the model, took
  16.3 minutes of CPU and 9.6 minutes of wall time.

A process a case
  A simulator process that runs many cases slows down case after case. midband_count_above took 30 s
  alone and 112 s as the eleventh case of its process, and trim_weakest_gain 37 s against 163 s; the
  cause within the process was not looked into. Each case now runs in its own simulator process, two
  at a time. With the machine shared by other simulations (load average near 17 on eight cores) the
  whole bench took 696.8 s of CPU on 752c2fd, against about 1800 s for the two processes of the run
  before it on the same plant cases, and 929.7 s in the CI run of 475c329, which shared the machine
  with every other bench.

  Sign-off runs the bench with ``--first-failure``: no case starts after a failure, and the cases
  left are printed and counted as failed. A clean run still runs every case. The planted band search
  fault stops after its first two cases (85 s of CPU in the CI run of 475c329).
