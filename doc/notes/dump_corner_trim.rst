Dump deck at each corner's trimmed code and control load
========================================================

The dump deck, which the row pump_dump_hold and the planted fault dump_buffer_input read, held the pump at
code 14 and the control node at 278 fF at every corner (design review finding 40). The trim gives code 15 at
ss. The 278 fF, the oscillating VCO's control capacitance at tt, was drawn as the kit's ``cparasitic``,
which scales its value by the passives corner, so the deck held 305.8 fF at ss (wcs) and 250.2 fF at ff
(bcs), against 261 and 292 fF measured on the VCO at those corners.

Which code
  Two benches trim the pump at 235 MHz (README, table "Loop, pump and VCO figures"): the pump bench gives
  14, 15 and 14 at tt, ss and ff, and the loop bench's settling run 15, 15 and 14. The deck takes the pump
  bench's codes. That bench trims as the chip does, by the logic's band search and gain count on the
  transistor VCO with the extracted divider as load, and the row pump_dump_hold first read that bench's own
  dump hold (note "Pump bench and dump hold within the CPU budget"). The settling run reads the band's
  tuning curve, measured at five control voltages, straight between them at the presets' nominal levels
  (0.292 and 0.667 of vdd), and rounds the counts, where the logic's counter truncates them and the pump
  bench simulates the VCO at the preset ladder's own levels. At tt the pump bench's count lies one count
  above the change to 15 (same note), so the two differ there by the one count that such a reading can
  move.

Which load
  The vco bench's control capacitance of the oscillating VCO at the lock point, 276, 261 and 292 fF at tt,
  ss and ff (CI run of 475c329, same table). It already holds the corner's passives, so the deck now draws
  it as an ideal capacitor. The loop bench fits a five-element network of the same input at each corner;
  its elements are not recorded per corner and the loop bench was not run for this note, so the deck keeps
  a single capacitance, as before.

How the deck knows its corner
  signoff tells a deck its corner only through the header that it writes ahead of it: the kit's corner
  sections, ``.temp`` and ``vdd``. The deck recognises tt, ss and ff by all of them (the transistors' and
  passives' corner parameters of the kit, the supply, and the temperature in the control section) and takes
  their code and load from its own table. Any other corner must give ``pump_code`` and ``vco_control_c`` as
  its own params. A corner that does neither, or gives only one of them or a code that is not a whole number
  from 1 to 31, stops the deck before its transient with an error line, so signoff voids the run and the row
  fails. The crossings of ``make crossings`` now give the code and load of the sign-off corner with their
  transistors (note "Block benches at the crossings").

  Scratch corners tried it on commit 2dae757, each by ``signoff sim build/scratch/corners.toml dump --corner
  NAME`` with a scratch configuration (not committed) that holds the library of ``signoff/waimea.toml``, the
  dump bench alone and these corners: ss at -40 C without params, tt with code 14.5, and tt with a load
  alone each stopped with the error after about 2 s of CPU.

The deck prints the code and load that it ran with as ``pump_code`` and ``control_load_ff``.

Results
-------

Before is commit db8ffee, after is commit 2dae757, both ``signoff sim signoff/waimea.toml dump --corner C``
under ``/usr/bin/time``, on the schematic (the deck instances no drawn cell), on a machine that other long
runs shared. Every figure that the deck prints is given. The before runs printed no code or load; the table
gives what the deck held.

===================  ===========  ===========  ===========  ===========  ===========  ===========
Figure               tt before    tt after     ss before    ss after     ff before    ff after
===================  ===========  ===========  ===========  ===========  ===========  ===========
pump_code            (14)         14           (14)         15           (14)         14
control_load_ff      (278)        276          (305.8)      261          (250.2)      292
hold_035             0.0094446    0.0094447    0.010095     0.010145     0.011649     0.011648
current_035          -5.4283e-10  -5.4425e-10  7.8436e-10   5.2723e-10   2.3224e-10   2.6376e-10
ref_edge_035         1.8082e-08   1.8082e-08   1.8102e-08   1.8102e-08   1.8069e-08   1.8069e-08
fb_edge_035          1.8075e-08   1.8075e-08   1.8096e-08   1.8096e-08   1.8058e-08   1.8058e-08
dump_error_035_mv    9.4446       9.4447       10.095       10.145       11.649       11.648
residual_035_fc      -0.0023099   -0.002316    0.0033377    0.0022435    0.00098824   0.0011224
lock_offset_035_ps   -6.96        -6.96        -6.23        -5.31        -10.98       -10.97
hold_0575            -0.00038574  -0.00038581  -0.001782    -0.0017521   0.0010319    0.0010321
current_0575         -9.668e-10   -9.6565e-10  2.6428e-10   3.063e-10    -8.2986e-10  -8.5786e-10
ref_edge_0575        1.8082e-08   1.8082e-08   1.8102e-08   1.8102e-08   1.8069e-08   1.8069e-08
fb_edge_0575         1.8088e-08   1.8088e-08   1.8112e-08   1.8112e-08   1.8071e-08   1.8071e-08
dump_error_0575_mv   -0.38574     -0.38581     -1.782       -1.7521      1.0319       1.0321
residual_0575_fc     -0.004114    -0.0041092   0.0011246    0.0013034    -0.0035313   -0.0036505
lock_offset_0575_ps  6.19         6.19         10.08        9.98         1.83         1.82
hold_080             -0.0093165   -0.0093168   -0.013051    -0.012945    -0.0071829   -0.0071819
current_080          1.1417e-09   1.1456e-09   -2.657e-09   -1.9214e-09  -5.9069e-09  -5.9391e-09
ref_edge_080         1.8082e-08   1.8082e-08   1.8102e-08   1.8102e-08   1.8069e-08   1.8069e-08
fb_edge_080          1.8097e-08   1.8097e-08   1.8123e-08   1.8122e-08   1.8078e-08   1.8078e-08
dump_error_080_mv    -9.3165      -9.3168      -13.052      -12.945      -7.1829      -7.1819
residual_080_fc      0.0048582    0.004875     -0.011307    -0.0081762   -0.025136    -0.025273
lock_offset_080_ps   14.66        14.66        21.26        20.28        9.07         9.05
dump_hold_mv         9.4446       9.4447       13.052       12.945       11.649       11.648
CPU (user)           22.9 s       26.3 s       20.5 s       24.1 s       21.8 s       23.5 s
===================  ===========  ===========  ===========  ===========  ===========  ===========

The row holds at every corner, and the worst corner is still ss, now 12.945 mV against 25 mV. The hold
hardly depends on the code or the load. Two more scratch corners of the same configuration give the
sign-off corner's process, supply, temperature and passives with the code and load as params. At ss with
code 14 and 261 fF the deck read 13.063 mV, so the code moved the figure by 0.12 mV and the load by about
0.01 mV. At tt with code 15, the loop bench's code, and 276 fF it read 9.482 mV (9.482, -0.35893 and
-9.2416 mV at the three voltages) against 9.4447 mV at code 14. The deck simulates the same circuit and
time as before; its CPU moved with the machine's load.

Planted fault
-------------

``tests/faults/dump_buffer_input.patch`` applies to commit 2dae757 unchanged, since it changes only the
pump's subcircuit. In a clone of 2dae757 with the patch applied by ``patch -p1`` and the layout built, the
dump deck read, with the same command:

======  =======================================  ====================  ===========
Corner  Hold at 0.35, 0.575, 0.8 V (mV)          dump_hold_mv          Row
======  =======================================  ====================  ===========
ss      55.559, -15.271, -103.36                 103.36                missed
tt      58.495, -3.389, -103.31                  103.31                missed
ff      78.754, 9.2749, -89.468                  89.468                missed
======  =======================================  ====================  ===========

The residual charges with the fault were 0.080, -0.006 and -0.132 fC at ss, within the lock bound of
0.2 fC, so every figure was printed and the row failed on its value.

Not run
-------

The fault was run through ``signoff sim`` on the patched clone, not by the faults check of ``signoff run``.
The pump, loop and vco benches were not rerun, and the deck was not run over mismatch samples.
