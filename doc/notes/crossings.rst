Block benches at the crossings
==============================

The corners of the sign-off pair slow transistors with high temperature and low supply, and fast ones with
cold and high supply. We also ran each block bench once at the crossings that the specification's ranges
allow, with `make crossings` (``python3 -m waimea.crossings``), on commit 3cebcf6. It writes a scratch
configuration with these corners and runs every deck bench of ``signoff/waimea.toml`` through
``signoff sim``. After the buffer's inverters were enlarged and the tspc bench began to take its clock
from the divider (note CML-to-CMOS buffer at the top band at ss and -40 C), the tspc, cml2cmos and
cml_div2 benches were run again with ``python3 -m waimea.crossings tspc cml2cmos cml_div2`` on commit
7b8881c. The pfd, cp and dump benches were run again with ``make crossings BENCHES="pfd cp dump"`` on
commit 2dae757, after the dump deck began to take each corner's trimmed pump code and control load (note
"Dump deck at each corner's trimmed code and control load"). Every figure is from the schematic.

======================  =======  =====  ======  =========  =========
Crossing                Process  vdd    Temp    Resistors  Capacitors
======================  =======  =====  ======  =========  =========
ss_cold                 ss       1.14   -40 C   wcs        wcs
ff_hot_low              ff       1.14   125 C   bcs        bcs
ss_passives_bcs         ss       1.14   125 C   bcs        bcs
ff_passives_wcs         ff       1.26   -40 C   wcs        wcs
======================  =======  =====  ======  =========  =========

The dump deck recognises only the sign-off corners, and any other corner must give it the pump code and the
VCO's control load as params. Neither the pump bench's trim nor the vco bench was run at the crossings, so
each crossing gives those of the sign-off corner with its transistors: code 15 and 261 fF at the ss
crossings, code 14 and 292 fF at the ff crossings (README, table "Loop, pump and VCO figures"). The other
decks do not read these params.

Results
-------

=========  ===========================  =========================  =========================  =========================
Bench      ss_cold                      ff_hot_low                 ss_passives_bcs            ff_passives_wcs
=========  ===========================  =========================  =========================  =========================
bias       85.4, 87.3, 17.4 uA          104.1, 104.5, 20.9 uA      99.5, 102.8, 20.5 uA       101.6, 98.6, 19.7 uA
refbuf     75 ps, 50.05 %               52 ps, 49.99 %             74 ps, 50.03 %             45 ps, 50.01 %
tspc       16.000, 16.000 and 16.000    15.998, 15.998 and 15.998  16.000, 16.000 and 16.000  15.994, 15.993 and 15.994
div4       4 at 235 and 280 MHz         4 and 4                    4 and 4                    4 and 4
pfd        overlap 181.8 ps             128.0 ps                   189.7 ps                   101.3 ps
cp         mismatch 0.32 %              3.10 %                     0.51 %                     2.35 %
dump       hold 10.84 mV                18.50 mV                   13.60 mV                   12.57 mV
lpf        pole 107 MHz, -29.2 deg      79 MHz, -32.7 deg          96 MHz, -31.5 deg          64 MHz, -32.6 deg
preset     474 and 932 ns               179 and 573 ns             249 and 631 ns             283 and 842 ns
vco_tt     6.79 to 8.24 GHz, 967 mV     6.95 to 8.11 GHz, 920 mV   7.15 to 8.43 GHz, 932 mV   6.59 to 7.87 GHz, 1007 mV
cml_div2   50.96 %, 0.03 deg            50.51 %, 0.05 deg          51.74 %, 0.01 deg          50.48 %, 0.73 deg
cml2cmos   49.94 %, 0.71 ns             50.66 %, 0.34 ns           51.49 %, 0.42 ns           50.41 %, 0.34 ns
=========  ===========================  =========================  =========================  =========================

The bias row gives the VCO, CML and pump currents, the preset row the settling to one count of the search
and of the gain windows (limits 533 and 1067 ns), the vco_tt row band 15 at 0.35 V to band 0 at 0.8 V at
the VCO with the differential amplitude, the tspc row the division at 3.76, 4.1 and 4.21 GHz
(ratio_3g76, ratio_4g10 and ratio_4g21, from two output periods), the cml_div2 row the worst duty of the
four phases and the quadrature error, and the cml2cmos row the duty into 100 fF and the first full-swing
toggle, the pfd row the overlap (overlap_ps), the cp row the largest mismatch at code 20
(mismatch_max_pct) and the dump row the largest dump hold (dump_hold_mv). Every other figure of the decks
lies within the block's own rows. The bias, refbuf, div4, lpf, preset and vco_tt rows are those of commit
3cebcf6, and the pfd, cp and dump rows those of commit 2dae757. At ff_passives_wcs the quadrature error of the
cml_div2 bench rose from 0.01 to 0.73 deg with the larger inverters, and the phases at 180 and 270 deg
now run 0.2 % longer than those at 0 and 90 deg. The error is within the 2 deg of the quadrature stretch
row, and its cause was not looked into.

The tspc bench does not measure the duty of its phase buffers. In a scratch deck with the divider and six
buffers driven from the same tank-like source, the phases gave 50.36 to 50.37 % at 4.1 GHz and 49.96 to
49.97 % at 4.21 GHz at ss_cold (note CML-to-CMOS buffer at the top band at ss and -40 C).

PFD, pump and dump hold
-----------------------

All three are within their rows at every crossing. The reset overlap reads 101.3 to 189.7 ps against the
200 ps of pfd_overlap; the least margin is 10.3 ps at ss_passives_bcs, where slow transistors meet 125 C
and 1.14 V as at ss (190.0 ps in the CI run of 475c329). The pump mismatch reads 0.32 to 3.10 % against
the 5 % of pump_mismatch, largest at ff_hot_low and 0.35 V. The dump hold reads 10.84 to 18.50 mV against
the 25 mV of pump_dump_hold, largest at ff_hot_low and 0.35 V, above the 12.9 mV of the worst sign-off
corner (ss).

The full figures of the dump deck, at 0.35, 0.575 and 0.8 V:

================  ==========================  ==========================  =========================
Crossing          Hold (mV)                   Residual charge (fC)        Lock offset (ps)
================  ==========================  ==========================  =========================
ss_cold           6.4981, -2.0231, -10.837    -0.0018, 0.0035, -0.0027    -0.32, 21.34, 34.42
ff_hot_low        18.497, -0.69662, -11.705   -0.0003, -0.0069, 0.0016    -17.53, 1.05, 7.16
ss_passives_bcs   9.9439, -1.9489, -13.603    -0.00001, -0.0004, 0.0032   -3.10, 9.91, 19.26
ff_passives_wcs   12.572, 1.0662, -7.0748     0.0050, 0.0028, -0.0264     -15.62, 1.66, 8.75
================  ==========================  ==========================  =========================

The deck before that change (commit db8ffee, ``python3 -m waimea.crossings dump`` in a clone) held code 14
and 278 fF of the kit's ``cparasitic`` at every crossing, which the capacitor corner made 306 fF with wcs
and 250 fF with bcs. It read 10.846, 18.502, 13.755 and 12.571 mV at ss_cold, ff_hot_low, ss_passives_bcs
and ff_passives_wcs. The pfd and cp decks did not change, and were not run on that commit for this note.
The 12 runs of ``make crossings BENCHES="pfd cp dump"`` took 268 s of CPU (user time) on a machine that
other long runs shared.

Failures
--------
None of the tspc, cml2cmos and cml_div2 figures fails at the crossings. Two failures of the first
run were met:

- At ss_cold the previous buffer stayed short of full swing at the top band. Its phase outputs gave
  42.1 % duty at 4.1 GHz in the scratch deck above, and the tspc bench's old source (0.18 V a side at
  1.0 V through 210 ohm) stopped its chain at 3.76 GHz. The larger inverters and the divider as the
  bench's source met both.
- At ss_passives_bcs band 0 reaches 8.43 GHz at the VCO, so the first halving stage can see 4.21 GHz.
  The tspc bench now divides by 16 there (ratio_4g21). At the sign-off corners the vco bench's highest
  output is 4.100 GHz (ss), so ratio_4g21 is printed but not judged, and the feedback_division row
  stays at 4.1 GHz.

The vco command bench, the pump, model, loop and logic benches were not run at the crossings.
