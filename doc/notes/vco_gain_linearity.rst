VCO gain uneven over the control range
======================================

The plan holds the varactor's local gain within 10 % of its secant over the lock window. On band 8 at tt
the first VCO's thin-oxide NMOS varactor gave 306 and 385 MHz/V over the lower and upper halves of the
control range, and at ff 178 and 375 MHz/V.

Cause
  The C-V step of the thin-oxide NMOS sat above the middle of the control range, and its gates could not
  be biased above vdd (see the note on varactor overstress).

Attempts
  The vco bench now prints kvco_flatness_pct, the worst over every band of the local gain (central
  differences at 0.44, 0.53, 0.62 and 0.71 V) against the secant over 0.35 to 0.8 V. While choosing the
  varactor we measured band 8 alone, one transient a control voltage, on the schematic:

  .. list-table::
     :header-rows: 1

     * - Varactor
       - tt
       - ss
       - ff
     * - Thick-oxide NMOS 60/0.45 um, gates at vdd through 1.4 k, Cc 0.3 pF
       - 24 %
       -
       -
     * - Thick-oxide PMOS 80/0.45 um, gate on vctrl, well at vdd through 1.4 k, Cc 0.3 pF
       - 12.4 %
       -
       -
     * - As above with Cc 0.45 pF
       - 12.7 %
       -
       -
     * - Thick-oxide PMOS 56 um and thin-oxide PMOS 16/0.25 um, Cc 0.3 pF
       - 7.8 %
       - 7.6 %
       - 15.8 %
     * - 60 um and 14 um, Cc 0.4 pF, Rb 1.2 k
       - 6.2 %
       - 7.8 %
       - 9.3 %
     * - 58 um and 12 um, Cc 0.5 pF, Rb 1.3 k (kept)
       - 6.0 %
       - 8.1 %
       - 5.8 %

  The thick-oxide NMOS steps near vctrl = 0.45 V once the swing is averaged, because the body effect
  raises its threshold as vctrl rises, so its gain falls away above 0.6 V. The thick-oxide PMOS alone
  also steps near 0.45 V. The thin-oxide PMOS steps near 0.8 V, and the sum of the two is nearly even.
  At ff the thin-oxide part moves up more than the thick-oxide part, which a larger coupling capacitor
  (a wider swing on the well node) and a smaller thin-oxide share correct.

Fix
  The varactor is a thick-oxide PMOS (58/0.45 um) beside a thin-oxide PMOS (12/0.25 um) on each side,
  gates on vctrl, wells AC-coupled through 0.5 pF and held at vdd through 1.3 k. The vco bench
  (``signoff sim signoff/waimea.toml vco``, schematic) prints kvco_flatness_pct of 5.8 % at tt, 8.2 % at
  ss and 6.8 % at ff over all sixteen bands, and the project's row kvco_flatness holds it to 10 %. The
  secant is now higher than the plan's 350 MHz/V (404 MHz/V on the band nearest the lock point at tt),
  which the trim absorbs with a lower pump code.
