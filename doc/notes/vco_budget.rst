VCO tuning runs loaded by the buffers' input stages
===================================================

The vco bench steps vctrl through six levels in one transient a band, on all sixteen bands, and then ran
a stepped and a held control step at the lock point (cut on commit d515ec8, see "Control step cut from the
vco bench"). Every run held the bias, the VCO, the extracted CML
divider and its six complete CML-to-CMOS buffers with their 100 fF loads, and the buffers were 120 of the
deck's 219 transistors.

The divider sees the buffers only through their input pairs. The tuning runs and the control step of the
vco bench therefore load the divider with each buffer's input pair and second gain stage
(``cml2cmos_input``), as the pump bench's VCO points do, and the deck holds 123 transistors. The devices are
read from the buffer's own subcircuit, so their sizes follow it. The inverters, coupling capacitors,
drivers and 100 fF loads are left out. The schedule, time step, windows and levels are unchanged. ``vco.harness`` keeps the whole buffers by
default, so the loop, divider and noise runs and the model bench's control path, probe and noise runs are
unchanged.

Results at tt
-------------

All runs are ``signoff sim signoff/waimea.toml vco --corner tt -j 2`` under ``taskset -c 0,1``, with the
extracted divider and schematic bias, VCO, coil and buffers. Before is run base_vco on commit e0f463d, after
is run vco_inputs on commit 87a5178. The margin is the distance to the row's limit in the before run.

=========================  ==========  ==========  ==========  ==========
Figure                     Before      After       Change      Margin
=========================  ==========  ==========  ==========  ==========
fout_min_ghz               3.428704    3.428713    +9 kHz      251 MHz
fout_max_ghz               4.070975    4.070998    +23 kHz     231 MHz
overlap_steps              1.26974     1.26983     +0.0001     0.937
kvco_flatness_pct          5.8338      5.8358      +0.0020     4.166
varactor_vgb_peak_v        1.188790    1.188786    -0.005 mV   0.411 V
kvco_mhz_v                 404.150     404.159     +0.009      no row
band_step_mhz              73.607      73.608      +0.002      no row
lock_band                  6           6           none        no row
lock_control_v             0.53638     0.53628     -0.1 mV     no row
kvco_lock_mhz_v            425.020     425.023     +0.003      no row
transfer_mag_1mhz          1.0000      1.0000      none        no row
transfer_deg_1mhz          -0.0724     -0.0723     +0.0001     no row
transfer_mag_3mhz          0.9999      0.9999      none        no row
transfer_deg_3mhz          -0.2172     -0.2169     +0.0003     no row
transfer_mag_30mhz         0.9939      0.9939      none        no row
transfer_deg_30mhz         -2.1071     -2.1040     +0.0031     no row
control_capacitance_ff     275.76      275.83      +0.07       no row
=========================  ==========  ==========  ==========  ==========

The figures of the tuning table were computed again from each run's waveform files with the bench's own
functions, to more digits than the log prints.
Every entry of the tuning table rose by 0.019 to 0.078 MHz at the VCO (3e-6 to 1e-5 of the frequency), and
each band's varactor peak moved by -0.034 to +0.015 mV. Each row's change is under a thousandth of its
margin.

The control step's own share of the change was found by running the before run's two control-step decks
again, under the same taskset, with the whole buffers replaced by the input stages and nothing else
changed. At the before run's lock point, kvco_lock_mhz_v went from 425.020 to 425.009 MHz/V,
transfer_deg_30mhz from -2.1071 to -2.1033 deg and control_capacitance_ff from 275.76 to 275.93 fF. The
unchanged decks run again gave the before run's figures exactly.

=====================  ==========  ==========
CPU (s)                Before      After
=====================  ==========  ==========
cpu_tuning_s           about 993   621.2
cpu_control_step_s     about 78    58.9
cpu_s                  1070.9      680.1
=====================  ==========  ==========

The before run printed no CPU of its parts. Its two control-step decks, run again one after the other on
an otherwise loaded machine, took 38.9 and 39.3 s, and the after run's decks run the same way took 23.2
and 18.4 s, so the tuning took about 993 s before. Both bench runs shared the machine at a load average
near 20 on eight cores. A second run of the same decks (run vco_final on commit a367155, at a load average
near 15) gave the same figures with 626.0 s for the tuning and 46.0 s for the control step, 672.0 s in all.

Model bench
-----------

The model bench reads its tuning curves from the same stepped deck, in the bands that its figures read.
With the same load in those runs (run model_inputs, ``signoff sim signoff/waimea.toml model --corner tt
-j 2`` on commit ed41d0e, which is 87a5178 with the model bench's tuning runs given the input stages,
against run base_model on e0f463d), the nine measured bands were the same and their entries rose by 0.024
to 0.066 MHz. Both runs are the model on schematic blocks with the extracted divider in the VCO runs.

=================================  ========================  ========================  =========
Figure                             Before                    After                     Margin
=================================  ========================  ========================  =========
bw_mhz, lowest and highest         2.7485, 3.1020            2.7483, 3.1020            0.7485
cl_bw_mhz                          4.6355, 5.3267            4.6352, 5.3267            no row
pm_deg                             54.47                     54.47                     4.47
jitter_ps                          0.3332                    0.3332                    1.1668
lock_us at 230, 235, 240 MHz       77.165, 75.915, 74.063    77.313, 75.617, 73.942    2.835
lock_flag_us at 230, 235, 240 MHz  94.75, 92.73, 90.80       94.75, 92.73, 90.80       no row
codes the trim gives               13, 14, 15                13, 14, 15                no row
lock sequence, band and code       8/14, 6/14, 4/14          8/14, 6/14, 4/13          no row
bands measured                     0, 4 to 10, 12            0, 4 to 10, 12            no row
cpu_tuning_s                       543.7                     347.5
cpu_s                              1220.4                    1091.5
=================================  ========================  ========================  =========

The lock times are given to three decimals from the sampled model's lock sequence on each run's plant
file. The worst lock time, which the lock_time row judges, moved by 0.15 us, but the lock time at 235 MHz moved
by 0.30 us, which is more than a tenth of the row's margin (0.28 us), and the sequence at 240 MHz ended on
code 13 instead of 14. The lock time follows the whole search history and does not move smoothly with the
curves. Shifting every measured curve of the base_model plant by -0.02, -0.04, -0.05 and +0.04 MHz gave
77.22, 77.27, 77.29 and 77.30 us at 230 MHz and 75.91, 75.90, 75.89 and 75.63 us at 235 MHz.

On this commit the model bench's tuning runs, and the plant command's full table, carry the input stages
as well. They save about 196 s of the model bench's CPU at tt, and as much again in each run of the pump DAC
fault. Whether the move at 235 MHz and the code at 240 MHz are accepted is open, since the model bench's
figures then no longer hold the before run's lock times within a tenth of the row's margin. The plant cases
in tests/cases were not made again.

The planted pump DAC fault still fails loop_bandwidth and phase_margin with the input stages (run
model_inputs_fault, ``signoff sim signoff/waimea.toml model --corner tt -j 2`` on a copy of commit e3e6d3b
with the patch applied). The trim gave codes 13, 14 and 15, the bandwidth came out at 1.2806 to 1.6560 MHz
with 49.59 deg of margin, the same nine bands were measured, and the run took 913.1 s of CPU, 280.7 s of
it in the tuning.

Not run
-------

Neither bench was run with this load at ss or ff, and the pump DAC fault was run at tt only.

Control step cut from the vco bench
-----------------------------------

After its tuning runs the vco bench ran a stepped and a held control-step transient at its lock point and
printed lock_band, lock_control_v, kvco_lock_mhz_v, transfer_mag and transfer_deg at 1, 3 and 30 MHz and
control_capacitance_ff. No row of the configuration reads them, so commit d515ec8 takes the pair out of
the bench, which now prints the tuning figures alone. The model bench and the loop bench still run the same
pair of decks for their control path.

The vco bench was run at ss on both sides at the same time, twice:
``/usr/bin/time -v signoff sim signoff/waimea.toml vco --corner ss``. Before is commit dbde6a3 in a clone of
its own, after is commit d515ec8 (the run was made from its working tree before the commit, with
waimea/vco.py as committed; the commit's other files are not read by the bench). ``make deps layout`` built
the divider's layout in each tree, and the two extracted divider netlists were the same. Both runs hold the
bias, the VCO, the coil and the buffers' input stages from their schematics and the divider extracted from
its layout (Magic), at ss: mos_ss, the resistors, capacitors and HBTs at wcs, 125 C and 1.14 V.

Before carries the older largest step of 2.5 ps and after the 2.4 ps of commit db8ffee. The tuning decks of
the two runs differ in that step alone, so every change of a tuning figure below comes from the step. The
second pair of runs gave the same figures as the first to every printed digit.

Results at ss
~~~~~~~~~~~~~

The figures of the tuning table were computed again from each run's waveform files with that tree's own
bench functions, to more digits than the log prints. The margin is the distance to the row's limit in the
before run.

=========================  ==========  ============  ==========  ==============
Figure                     Before      After         Change      Margin
=========================  ==========  ============  ==========  ==============
fout_min_ghz               3.3898688   3.3901236     +0.255 MHz  290.1 MHz
fout_max_ghz               4.1002654   4.1007000     +0.435 MHz  260.3 MHz
overlap_steps              1.0127642   1.0124304     -0.00033    0.680
kvco_flatness_pct          8.2631479   8.2492749     -0.0139     1.737
varactor_vgb_peak_v        1.1013907   1.1012889     -0.102 mV   0.499 V
kvco_mhz_v                 406.5355    406.5848      +0.049      no row
band_step_mhz              82.5957     82.6181       +0.022      no row
lock_band                  6           not printed               no row
lock_control_v             0.5587      not printed               no row
kvco_lock_mhz_v            433.1555    not printed               no row
transfer_mag_1mhz          1.0000      not printed               no row
transfer_deg_1mhz          -0.0772     not printed               no row
transfer_mag_3mhz          0.9999      not printed               no row
transfer_deg_3mhz          -0.2316     not printed               no row
transfer_mag_30mhz         0.9921      not printed               no row
transfer_deg_30mhz         -2.2242     not printed               no row
control_capacitance_ff     261.0953    not printed               no row
=========================  ==========  ============  ==========  ==============

Every entry of the tuning table rose by 0.51 to 0.87 MHz at the VCO (7.5e-5 to 1.1e-4 of the frequency),
and each band's varactor peak moved by -0.24 to +0.26 mV. The largest change against its margin is
kvco_flatness_pct, at 0.8 % of its margin; every other row moved by less than 0.2 % of its margin. The
highest frequency at the VCO, 8.2014 GHz on band 0 at 0.8 V, gets 50.8 steps of 2.4 ps a cycle.

======================  ==========  ==========  ==========  ==========
CPU (s)                 Before, 1   After, 1    Before, 2   After, 2
======================  ==========  ==========  ==========  ==========
cpu_tuning_s            261.6       277.6       323.6       327.9
cpu_control_step_s      23.0        none        22.3        none
cpu_s                   284.6       277.6       345.9       327.9
user time of the run    285.7       278.3       346.8       329.2
wall time of the run    2:03        1:53        3:01        2:50
======================  ==========  ==========  ==========  ==========

The user time is that of ``/usr/bin/time`` over the whole ``signoff sim``, its own Python included. The
first pair started at 19:00 UTC, at a load average near 3 from three whole-loop runs of other sessions; the
second started at 19:18 UTC at a load average near 5, with two more runs of other sessions on the machine.
The cut saves the control step's 22 to 23 s. The tuning took 16.0 s (6.1 %) more in the first pair and
4.3 s (1.3 %) more in the second, which is the 4.2 % more steps that 2.4 ps asks where the step is at its
largest, within the spread of CPU seconds on the shared machine. cpu_s fell by 7.0 s in the first pair and
by 18.0 s in the second.

Neither side was run at tt or ff, nor on two cores. The model bench and the loop bench, which keep the
control step, were not run for this change.
