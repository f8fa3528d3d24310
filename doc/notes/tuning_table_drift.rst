Why the tuning table's points drift
===================================

The tuning table counts each level 1.8 to 2.4 ns after its step, after a lead-in of 5.6 ns, and the VCO
still drifts upwards then (pending item ``tuning_table_settling``). The cause was looked for on the
extracted core in the vco bench's harness (a copy of the core with its plate resistors bent, note "Bent
rppd: l is the length of one stripe", about 33 k in place of 31 k): bias, core, coil, extracted divider
and the buffers' input stages, at tt, band 6 (bits 1 and 2 closed), vctrl held at 0.562 V through the
bench's 1 k, 24 ns at the bench's 2.4 ps step, with the bench's kick. These were runs of ngspice on
decks written for the purpose outside CI, one thread each; the figures are from the schematic of the
harness with the extracted core, and are not judged by any row.

What moves
  Counted over 1.5 ns windows, the frequency rises from 7.6144 GHz at 1 ns to 7.6251 at 7 ns and
  7.6275 at 23.5 ns. Over the same time:

  - the plates of the open bit 3 start about 70 mV low (b3p 1.129 V at 1 ns) and climb towards the
    1.2 V that their resistors hold, with about 9 ns, the 33 k times the plate's capacitance (about
    190 fF of MIM capacitor and the switch's junctions; the 31 k of the drawn segments gives about 8 ns);
  - the plates of the closed bits start 30 to 40 mV below ground and return within a few nanoseconds;
  - the tail's gate node (ib_vco) starts 11 mV low, 0.5727 V against 0.5834 V, and relaxes in about
    2.5 ns.

Cause
  The kick holds tp and tn at vdd/2 +- 50 mV for the operating point, a common mode of 0.60 V. The
  operating point without it sits at 0.552 V, and the oscillating tank's mean at about 0.50 V. When the
  kick lets go, the tank's common mode falls by about 0.1 V, the open plates follow through their
  capacitors, and their resistors bring them back slowly; the junction capacitance of the open switch,
  in series with the plate's capacitor, is at its smallest only when the plate is back at 1.2 V. The
  swing's growth also pulls the tail's gate node through the tail's drain overlap, which the mirror
  restores.

What a kick about the right common mode does
  The same run with the kick about 0.552 V (the operating point) and about 0.500 V:

  ============  ===============  ===============  ====================  ========================
  Kick about    f at 7 ns, GHz   f at 23.5 ns     drift left after 7 ns  b3p at 1 ns, V
  ============  ===============  ===============  ====================  ========================
  0.600 V       7.62512          7.62746          2.3 MHz               1.129
  0.552 V       7.62596          7.62751          1.6 MHz               1.155
  0.500 V       7.62688          7.62763          0.7 MHz               1.184
  ============  ===============  ===============  ====================  ========================

  Between the first two levels of the table (2.4 ns apart, a step of about 25 MHz) the 0.60 V kick
  leaves about 1.1 MHz of drift, 4 % of the step, and the 0.50 V kick about 0.4 MHz. The tail's gate
  dip remains with every kick. The oscillating common mode moves with corner, band and control, so a
  fixed kick is not the fix; a kick about the oscillating common mode at each corner is proposed and was
  not made in any bench. Every transistor VCO bench uses the same kick, so its change would move the
  table, the model and the figures they feed, and was left for a change of its own.
