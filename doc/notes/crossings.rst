Block benches at the crossings
==============================

The corners of the sign-off pair slow transistors with high temperature and low supply, and fast ones with
cold and high supply. We also ran each block bench once at the crossings that the specification's ranges
allow, with `make crossings` (``python3 -m waimea.crossings``), on commit 3cebcf6. It writes a scratch
configuration with these corners and runs every deck bench of ``signoff/waimea.toml`` through
``signoff sim``. Every figure is from the schematic.

======================  =======  =====  ======  =========  =========
Crossing                Process  vdd    Temp    Resistors  Capacitors
======================  =======  =====  ======  =========  =========
ss_cold                 ss       1.14   -40 C   wcs        wcs
ff_hot_low              ff       1.14   125 C   bcs        bcs
ss_passives_bcs         ss       1.14   125 C   bcs        bcs
ff_passives_wcs         ff       1.26   -40 C   wcs        wcs
======================  =======  =====  ======  =========  =========

Results
-------

=========  ===========================  =========================  =========================  =========================
Bench      ss_cold                      ff_hot_low                 ss_passives_bcs            ff_passives_wcs
=========  ===========================  =========================  =========================  =========================
bias       85.4, 87.3, 17.4 uA          104.1, 104.5, 20.9 uA      99.5, 102.8, 20.5 uA       101.6, 98.6, 19.7 uA
refbuf     75 ps, 50.05 %               52 ps, 49.99 %             74 ps, 50.03 %             45 ps, 50.01 %
tspc       fails at 4.1 GHz             16 at 3.76 and 4.1 GHz     16 and 15.999              16 and 16
div4       4 at 235 and 280 MHz         4 and 4                    4 and 4                    4 and 4
pfd        overlap 149 ps               105 ps                     156 ps                     82 ps
cp         mismatch 0.32 %              3.10 %                     0.51 %                     2.35 %
lpf        pole 107 MHz, -29.2 deg      79 MHz, -32.7 deg          96 MHz, -31.5 deg          64 MHz, -32.6 deg
preset     474 and 932 ns               179 and 573 ns             249 and 631 ns             283 and 842 ns
vco_tt     6.79 to 8.24 GHz, 967 mV     6.95 to 8.11 GHz, 920 mV   7.15 to 8.43 GHz, 932 mV   6.59 to 7.87 GHz, 1007 mV
cml_div2   phases do not toggle         50.92 %, 0.03 deg          50.09 %, 0.05 deg          50.39 %, 0.01 deg
cml2cmos   no output edge               50.66 %, 0.33 ns           49.80 %, 0.42 ns           49.93 %, 0.31 ns
=========  ===========================  =========================  =========================  =========================

The bias row gives the VCO, CML and pump currents, the preset row the settling to one count of the search
and of the gain windows (limits 533 and 1067 ns), the vco_tt row band 15 at 0.35 V to band 0 at 0.8 V at
the VCO with the differential amplitude, and the cml_div2 row the worst duty of the four phases and the
quadrature error. Every other figure of the decks lies within the block's own rows.

Failures
--------
- At ss_cold the CML-to-CMOS buffer never reaches full swing into 100 fF (the cml2cmos bench finds no
  output edge), the halving stages behind it do not toggle at 4.1 GHz, and the divider bench's phase
  outputs do not toggle. The buffer before the change failed there too. The attempts are recorded in
  ``doc/notes/cml2cmos_gain.rst``. The case is listed in ``signoff/pending`` as crossing_buffer_ss_cold.
- At ss_passives_bcs band 0 reaches 8.43 GHz at the VCO, so the first halving stage would see 4.21 GHz
  if the search visits band 0 there. The tspc bench checks 4.1 GHz only. Not run at 4.21 GHz.

The vco command bench, the pump, model, loop and logic benches were not run at the crossings.
