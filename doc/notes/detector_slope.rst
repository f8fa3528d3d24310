Detector and pump gain peaked near lock
=======================================

The charge that the reference buffers, the PFD and the pump deliver per reference cycle grew about
twice as fast with the phase offset near lock as at 100 ps: at tt and code 11 the local slope of the
charge was 2.14 times the pump's DC current at the lock point and 1.04 to 1.08 times at 100 ps.

Runs
----

All figures here come from the schematic, in scratch decks run with ngspice 45 outside the project's
configuration, one thread each and method=trap. The circuit before the fix is that of commit 6cec6d3.

Offset sweep
  One reference buffer on each input, the PFD, and the pump at code 11 into an output held at 0.575 V,
  driven at 235 MHz with 30 ps source edges through 50 ohm. The feedback edge moves against the reference
  edge by a different offset in every cycle after two aligned cycles (-108 to 108 ps, with 2 ps steps
  from -10 to 10 ps and 2 or 4 ps steps about -100, -50, -20, 20, 50 and 100 ps; 5 ps largest time
  step). The charge of a cycle is the mean current into the held output over that cycle times the
  period; a positive offset is a late feedback edge. The same deck also saves the PFD's outputs and
  internal nodes. An ascending and a descending sweep differ by up to 0.04 fC in the first cycle after
  each jump of 42 ps, which moves a local slope at 50 or 100 ps by about 0.05, so the charge slopes of
  the circuit before and after the fix are the mean of both; the other figures come from ascending
  sweeps.

PFD alone
  The same sweep with the PFD's outputs loaded by 5 fF each, as in the PFD bench, and no pump.

Pump alone
  The pump at code 11 driven by ideal complementary pulses with 20 ps edges: one side pulses once a
  cycle with a width from 60 to 340 ps while the other stays in dump.

Slopes are local: dQ over the offset step between the neighbouring points (2 ps about 5 ps, 4 ps
about 20 ps, 8 ps about 50 and 100 ps); at the lock point it is the 2 ps segment in which the charge
changes sign. They are given in units of the DC current in the same netlist with one side held on:
57.2 uA at tt and 47.95 uA at ss (the review's 55 uA makes the figures 4 % larger).

Measurements before the fix
---------------------------

Charge slope, offset sweep, schematic, commit 6cec6d3:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point
     - at lock
     - -100
     - -50
     - -20
     - -5
     - +5
     - +20
     - +50
     - +100 ps
   * - tt
     - +4.7 ps
     - 2.14
     - 1.08
     - 1.29
     - 1.78
     - 2.20
     - 2.14
     - 1.75
     - 1.26
     - 1.04
   * - ss
     - +7.1 ps
     - 2.18
     - 1.23
     - 1.42
     - 2.00
     - 2.34
     - 2.25
     - 1.84
     - 1.35
     - 1.09

The slope splits into the PFD's part, the slope of the difference of the up and dn widths at half the
supply, and the pump's part. Width-difference slope at tt, commit 6cec6d3:

.. list-table::
   :header-rows: 1

   * - Load
     - 0
     - +-5
     - +-20
     - +-50
     - +-100 ps
   * - PFD alone, 5 fF
     - 1.33
     - 1.29 to 1.32
     - 1.20 to 1.23
     - 1.08 to 1.09
     - 1.01
   * - the pump
     - 1.56
     - 1.51 to 1.54
     - 1.34 to 1.35
     - 1.09 to 1.10
     - 1.01

With the pump as load, the pump's switch-gate windows (nand and nor outputs at half the supply) follow
the PFD's widths within 0.06, yet the charge slope is 1.45 times the window slope near lock and 1.02 to
1.08 times at 100 ps.

In the PFD the start edges of up and dn keep their delay within 0.9 ps at every offset, and the excess
comes from the end edges: the first-arriving pulse ends later than the second by 1.5 ps at 4 ps offset,
5.7 ps at 20 ps and 10.8 ps at 100 ps (PFD alone). The latch nodes already differ at their release
(by 8.4 ps at 100 ps), because the first latch has had longer to fall. At the moment reset_bar crosses
half the supply the latch nodes stand at (PFD alone, tt):

.. list-table::
   :header-rows: 1

   * - Offset
     - First latch, before
     - Second latch, before
     - First latch, after the fix
     - Second latch, after the fix
   * - 0 ps
     - 97 mV
     - 100 mV
     - -63 mV
     - -64 mV
   * - 4 ps
     - 91 mV
     - 105 mV
     - -62 mV
     - -62 mV
   * - 20 ps
     - 64 mV
     - 112 mV
     - -69 mV
     - -63 mV
   * - 50 ps
     - 18 mV
     - 116 mV
     - -69 mV
     - -56 mV
   * - 100 ps
     - -23 mV
     - 112 mV
     - -76 mV
     - -62 mV

The second latch is not cut short: its node reaches 100 to 116 mV at every offset. It is the first latch
that goes on falling for about 100 ps more, so a larger offset lets the first side settle deeper and
release later, and the difference saturates where the first side has settled.

Pump alone, charge per ps of added width in units of the DC current, tt, over the step of 10 ps (20 ps
at 200 ps, 40 ps at 300 ps) that ends at the width given:

.. list-table::
   :header-rows: 1

   * - Width
     - Up, before
     - Down, before
     - Up, after the fix
     - Down, after the fix
   * - 70 ps
     - 1.36
     - 1.63
     - 1.06
     - 1.08
   * - 110 ps
     - 1.17
     - 1.40
     - 1.03
     - 1.07
   * - 140 ps
     - 1.11
     - 1.25
     - 1.03
     - 1.03
   * - 200 ps
     - 1.06
     - 1.11
     - 1.00
     - 1.01
   * - 300 ps
     - 1.01
     - 1.03
     - 0.99
     - 0.99

Driven by the same ideal pulses with 110 ps of overlap and the offset swept as above, the pump alone
gave 1.24 to 1.35 near lock and 1.00 to 1.11 at 100 ps. Holding dump, up_bias or iref on an ideal source
changed none of this by more than 0.04.

Cause
-----

Nodes in the PFD and in the pump settle over times as long as the reset overlap (114 ps at tt). Near
lock both pulses end before their nodes have settled. At a larger offset the first pulse is older and
has settled, so it ends later and its pump side delivers its full current. The slope is therefore high
near lock and falls to the DC current where the first side has settled, 50 to 100 ps out.

In the PFD the three-high pull-down of 2 um devices (roughly 2.4 k in triode) drives the latch node,
which also carries the up_mid inverter and the pass gate with the output inverter behind it, an
estimated 30 fF, so the latch node takes about 100 ps to fall from 0.3 V to its floor. The output chain
behind it follows the same tail, and its release depends on how far it had fallen. With the pump as
load the output inverters rise more slowly still, which is why the PFD's part grows from 1.33 to 1.56.
The reset nand (3 um series pair into about 12 um of latch gates) makes a falling edge of about 65 ps,
which makes the release more sensitive to the latch depth. reset_bar fell 84 ps after the latch node
crossed half the supply, 6 ps after the up output did.

In the pump the down output switch is driven by a nor whose series pull-ups rise in about 80 ps, while
the nand on the down dump switch falls in about 30 ps. At turn-on the dump switch stops conducting
before the out switch starts, down_source is discharged by the current source, and it then recovers
through the out switch over some 100 ps with extra current drawn from the output. A pulse that ends
during that recovery has taken less than its share, so each added ps of width adds more than the DC
current. The up side has a milder case, with its slow nor on the dump switch.

Fix
---

PFD:

- the latch pull-down devices are 3 um, and each latch drives two small inverters, up_mid for the nand
  only and up_buf for the outputs, so the latch node falls to its floor within the overlap and the
  nand's kick when the other side fires does not reach the output edge;
- the outputs are taken from up_buf as before from the latch (two inverters to up, pass gate and
  inverter to upb), with 2 and 4 um output inverters for the pump's heavier inputs;
- the nand (6 um series pair) drives an inverter, whose output reset clears the charge nodes and drives
  a 6 and 12 um inverter that makes reset_bar; the latch pull-ups are 6 um. reset_bar now falls sharply
  126 ps after the second latch node crosses half the supply, 33 ps after the up output does, when both
  sides have settled.

Pump: the up nand is 4 um (from 2), the nors' pull-ups 8 um (from 2) and their pull-downs 2 um (from
0.5), and the down nand's pull-ups 4 um (from 1), so both switches of a pair change over in about the
time of the fast nand; the down nor's pull-downs end the down window as the up nand ends the up window.

waimea/noise.py lists the new edge path of the PFD (latch, up_buf, up_pre, up), and the loop's idle
preset includes reset_nand.

Attempts
--------

Each attempt was measured by the offset sweep at tt and ss, and the overlap by the PFD bench. Attempts
1 and 2 are ascending sweeps only; in attempt 1 the -108 ps cycle did not yet precede -104 ps, which may
account for its -100 ps figure at ss.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Lock point
     - at lock
     - -100
     - -50
     - -20
     - -5
     - +5
     - +20
     - +50
     - +100 ps
     - Overlap
   * - 1: 3 um latch stack, 6 um latch pull-ups, nand and two inverters in the reset path, outputs
       from up_mid; down nor pull-ups 4 um, down dump nand 2 um up and 1 um down, up dump nor
       pull-downs 1 um
     - tt
     - +20.9 ps
     - 1.34
     - 1.04
     - 1.04
     - 1.13
     - 1.27
     - 1.36
     - 1.33
     - 1.13
     - 0.99
     - 138.2 ps
   * -
     - ss
     - +31.0 ps
     - 1.29
     - 1.22
     - 1.00
     - 1.08
     - 1.26
     - 1.34
     - 1.29
     - 1.15
     - 0.94
     - 190.9 ps
   * - 2: as 1 with separate nand and output inverters on each latch; down nor pull-downs 1 um and up
       dump nor pull-ups 4 um to balance the windows
     - tt
     - +5.4 ps
     - 1.30
     - 1.02
     - 1.08
     - 1.22
     - 1.33
     - 1.30
     - 1.17
     - 1.01
     - 0.98
     - 132.8 ps
   * -
     - ss
     - +6.3 ps
     - 1.28
     - 1.08
     - 1.05
     - 1.20
     - 1.33
     - 1.32
     - 1.18
     - 0.98
     - 0.92
     - 183.6 ps
   * - 3: as 2 with a 3 and 6 um up_buf, 2 and 4 um PFD output inverters and every steering gate of
       the pump twice as wide (the fix)
     - tt
     - +7.0 ps
     - 1.11
     - 0.98
     - 1.02
     - 1.08
     - 1.12
     - 1.15
     - 1.09
     - 0.98
     - 0.96
     - 137.7 ps
   * -
     - ss
     - +11.1 ps
     - 1.09
     - 0.98
     - 0.97
     - 1.04
     - 1.11
     - 1.12
     - 1.03
     - 0.95
     - 0.94
     - 190.0 ps

Attempt 1 moved the lock point to 21 ps: with the wider down nor the down switch's gate window at half
the supply was 21 ps longer than the up one (163.7 against 142.4 ps at zero offset).
Attempts 1 and 2 still had a PFD part of 1.13 to 1.19 and 1.08 with the pump as load: in attempt 1 the
nand's kick on up_mid, then the output edge, delayed the up edge by 4 ps when dn fired with it, and the
pump's gates still changed over slowly. Attempt 3 was first run with single-finger pump gates, within
0.06 of the figures above in ascending sweeps.

The probes that located the cause, each one sweep at tt: a 4 um latch stack alone brought the PFD's part
(with the pump) from 1.56 to 1.26 and widened the overlap by 30 ps; two inverters after the
nand alone brought it to 1.05 with 180 ps of overlap at tt, too much for 200 ps at ss; stronger output
inverters alone gave 1.28; moving the reset_bar device to the top of the latch stack did not reduce
the latch's difference (8.8 against 8.4 ps at 100 ps).

Results
-------

Attempt 3 at tt and ss, on the schematic of the commit that adds this note:

- slope within 0.86 to 1.03 times the slope at the lock point from -100 to 100 ps at tt, and 0.87 to
  1.03 times at ss (before the fix 0.49 to 1.03 and 0.50 to 1.07);
- PFD width-difference slope 1.01 to 1.03 alone and 1.03 to 1.05 with the pump near lock;
- pfd_overlap 137.7 ps at tt and 190.0 ps at ss (``signoff sim signoff/waimea.toml pfd --corner ss``),
  against 113.8 and 154.6 ps before;
- pump_mismatch 0.716 % at tt and 0.666 % at ss (``signoff sim signoff/waimea.toml cp``), unchanged,
  as the DC currents do not change; the cp bench's charge from coincident 120 ps pulses at code 20 is
  -0.65 fC at tt and -0.68 fC at ss, against -0.08 and 0.87 fC before;
- PFD power 0.136 mW at tt and 0.120 mW at ss, against 0.060 and 0.054 mW; the pump's pulsed power
  rises from 0.310 to 0.317 mW at tt;
- the lock point of the sweep (the static phase error at code 11 and 0.575 V) moves from 4.7 to 7.0 ps
  at tt and from 7.1 to 11.1 ps at ss.

The detector gain near lock is now about half of what it was (1.11 against 2.14 times the DC current
at tt, and 1.07 against 1.69 over +-50 ps). The model's own pulse deck (code 20, feedback 50 ps late and
early, run alone) gives a pulse gain of 1.06 against 1.64 at tt. K's reset default of 390 was set from the
old pulse gain (design review, row 26, and the note "Crossover above 4 MHz once the pump's pulse gain is
counted"), so with this circuit the crossover falls by roughly a third, towards the 2 MHz edge of the
loop_bandwidth row; in proportion K near 600 would restore it. K, the plant cases and the loop rows are
to be set and judged again with the model and loop benches, which were not run here.
