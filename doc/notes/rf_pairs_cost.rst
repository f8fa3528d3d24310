What the pairs' rf cards cost
=============================

The core's cross-coupled pairs run the kit's PSP cards at rfmode=0 in both views, where the gate
resistance is zero (design review, row 66). The next change puts them at rfmode=1, so we measured what
that costs in every bench that oscillates the core before choosing the fingers. These were runs of the
CI run's own decks outside CI, on commit c79100c's extracted core (segmented plate resistors), at tt.

Versions
  - a: the core as extracted. Its 32 pair fingers are ng=1 instances: 16 PMOS of 12 um and 16 NMOS of
    6 um, L 0.13 um.
  - b: the same 32 fingers with ``rfmode=1``.
  - c: half as many fingers, each twice as wide, at rfmode=1. Each device's fingers were merged two at a
    time in a copy of the netlist, with w and the junction areas and perimeters summed, the extracted
    capacitors untouched.
  - d: a quarter of the fingers, merged the same way.

Gate resistance
  At rfmode=1 the lv cards set rshg to 20 ohm/sq (PMOS) and 3 ohm/sq (NMOS), rgo to 22 and 40 ohm, with
  ngcon=2. The kit's PSP source gives a finger's gate resistance as
  rshg (w_f / (3 ngcon) + xgw) / (ngcon l) + rint / (w_f l) + nf rgo, and ngspice's operating-point
  ``rg`` of a one-finger deck gave the same values to the digit.

  ========  ====================  ====================  ===============  ===============
  Version   PMOS finger (ohm)     NMOS finger (ohm)     PMOS device      NMOS device
  ========  ====================  ====================  ===============  ===============
  a         0.4                   16.7                  0.05             2.1
  b         126.7                 69.4                  15.8             8.7
  c         225.9                 72.6                  56.5             18.2
  d         424.5                 91.5                  212              45.7
  ========  ====================  ====================  ===============  ===============

  The per-finger rgo appears once in every extracted finger, so the extracted view puts eight in
  parallel where a schematic instance of ng=8 holds one (43.7 ohm NMOS, 35.1 ohm PMOS in that form).
  With the gate contacted at one end only (ngcon=1, finding 42 of the plan's design review) b would read
  430 and 105 ohm a finger.

Matched runs
  One deck a bench, the three versions at once, each pinned to its own core, then rotated twice so that
  every version ran on every core. CPU is user and system time of the ngspice process.

  ============================  ======  ======  ============================================
  Deck                          b / a   c / a   View's change, b and c against a
  ============================  ======  ======  ============================================
  model tuning_0 (bands 0, 8)   2.05    1.55    band 8: +6.6 and +28.0 MHz, swing -5.5 and
                                                -21 %
  loop locked                   1.74    1.42    vctrl at the end 0.6866 and 0.7263 V against
                                                0.6946 V
  pump vco_1_0                  2.24    1.65    +0.3 and +25.5 MHz, swing -4.6 and -18 %
  divider divider_middle        1.24    1.04    +2.9 and +18.7 MHz at the divider's output
  core core_low (band 15)       1.81    1.42    +3.0 and +9.3 MHz, swing -4.7 and -19 %
  ============================  ======  ======  ============================================

  The divider deck caps its step at 1 ps, so every version takes the same 6501 time points; the others
  take 38 to 58 % more time points at rfmode=1, from five collocation points a finger. Version d stops
  oscillating in the core and pump decks (swing below 0.02 V within 2.5 ns), so its CPU was not scaled.
  The machine was shared while these ran, and single ratios spread by up to 0.6 (model b / a 1.86 to
  2.38), so the increments below are good to about 15 %.

What it adds to a run
  The decks that oscillate the core held 9,051 s of the CPU of the CI run of c79100c (model 3,563,
  divider 2,935, loop 1,601, pump 882 with its samples, core 70), read from each bench's printed parts.
  Scaled by each bench's ratio:

  ========  ===================  ===================
  Bench     b, 32 fingers (s)    c, 16 fingers (s)
  ========  ===================  ===================
  model     3,740                1,966
  loop      1,177                669
  pump      1,096                569
  divider   692                  116
  core      57                   30
  all       6,762                3,350
  ========  ===================  ===================

  At the 1.9 cores a two-core run keeps busy, that is about 59 minutes for b and 29 minutes for c.
  Scaling each part by the deck most like it, rather than by its bench's deck (the divider's survey
  decks are tuning decks), gives 7,660 and 3,850 s. That CI run was not pinned to two cores, so on two
  cores the increments fall in proportion to the oscillating CPU there.

  The wider fingers halve the cost but double the PMOS gate resistance and take 18 to 22 % of the swing.
  Not run: ss and ff, the samples, every deck but one a bench, and the layout's one-ended contact.
