Bent rppd: l is the length of one stripe
========================================

The 20 k gate resistors of the divider (rppd, w = 0.5 um, l = 40 um) are longer than the bias
capacitor beside them is tall. A trial of the kit's rppd PCell with w = 0.5u, l = 40u and b = 3, in a
scratch script, drew four stripes of about 40 um each, some 161 um of body.

Cause
  In the kit's rppd, l is the length of one stripe. The PCell repeats it for every bend, and the model
  does the same (leff = (b + 1) l plus the bends). A bent 20 k resistor is therefore b = 3 with
  l = 10u, which no longer reads as the schematic's single 40 um device.

First fix
  Each gate resistor was four unbent 10 um PCells joined in Metal1, which LVS merged in series and
  matched to the schematic's 40 um resistor; the VCO core's plate resistors were drawn the same way,
  six segments for 60 um.

What it cost
  Magic's extraction keeps every segment as one rppd instance, a three-terminal model with its own
  internal nodes, and gives every rppd PCell one floating net of its own (a piece at the PCell's origin,
  tied to ground through 1e15 ohm and coupled to its neighbours). The drawn VCO core holds 50 such
  instances and 50 floating nets, the divider held 12. In a matched pair of runs of the vco bench's
  harness (bias, extracted core and divider, the buffers' input stages and the coil, 10 ns at band 6,
  one ngspice thread each, pinned to two cores at once) the netlists with these segments took 30.5 s of
  CPU, and a copy with one bent resistor a plate and a gate, drawn and extracted, 20.3 s. Of the saving
  the floating nets alone take about three quarters: dropping them from the segmented netlist cut
  30.6 s to 22.5 s in another matched run. The divider bench's middle run (divider_middle, 10 ns),
  matched on two idle cores, took 161.8 s with the segments and 122.6 s with both blocks bent.

Fix, in the divider
  Each of the divider's gate resistors is now one bent PCell, and the schematic says so: w = 0.5u,
  l = 10u, b = 3 (about 21 k with the bends). Both ends of a bent resistor with an odd b lie at its foot,
  so the two hang upside down, their ends at the top meeting the clock plate and the ib bus. LVS matches
  b and l as drawn. The extracted divider holds 6 rppd, 6 floating nets and 107 capacitors (12, 12 and
  163 before). In the vco bench's harness at tt this moved the frequency by -0.6 MHz at 8.5 ns.

Fix, in the VCO core
  The same change in the VCO core, each plate resistor one rppd of six 10 um stripes (b = 5, 32.5 k at
  tt), passed DRC and LVS and leaves the core row at 4.519, 5.359 and 3.742 % (tt, ss, ff; was 3.922 %
  at ff), with 10 rppd, 10 floating nets and 183 capacitors in place of 50, 50 and 663. It lowers band 0
  by 14 to 16 MHz and band 8 by about 8 MHz at the VCO and leaves band 15 where it was. At ff the loop
  bench's choice of band, the one whose range holds the target nearest its middle, went from band 7
  (0.66 V) to band 6 (0.495 V), where the row loop_gain_ratio read 1.1086 against its 1.1 (``signoff sim
  signoff/waimea.toml loop --corner ff`` outside CI). The resistors stayed segmented until that was
  mended in the charge curve's load (note "The model's loop gain at low control voltage"), and they are
  bent since commit 147e9c4.

  Matched runs at tt on a loaded machine, old and new deck at once, each pinned to its own core, then
  the cores swapped, and the pair repeated (decks of the CI run of c79100c against the same decks on the
  bent core):

  ====================================  =====================  ==============================
  Deck                                  CPU change a run       Sum of the four runs
  ====================================  =====================  ==============================
  model bench tuning_0 (bands 0 and 8)  -5.7, -7.6, -16.2,     493.3 to 454.9 s (-7.8 %)
                                        -1.0 %
  divider bench divider_middle          -7.6, -1.6, -10.2,     466.7 to 428.6 s (-8.2 %)
                                        -12.6 %
  ====================================  =====================  ==============================

  The saving is about 8 %, far less than the harness's 30.5 to 20.3 s above, which bent the divider's
  gate resistors as well; these decks already had them bent. In the same runs the divider's output in
  band 8 at 0.66 V fell from 3.770159 to 3.765965 GHz.
