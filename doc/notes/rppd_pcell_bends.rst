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
  matched to the schematic's 40 um resistor; the VCO core's plate resistors are drawn the same way, six
  segments for 60 um.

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

The VCO core's plate resistors, drawn bent and not kept
  The same change in the VCO core (each plate resistor one rppd of six 10 um stripes, b = 5, about
  33 k) passed DRC and LVS and left the core row at 4.519, 5.359 and 3.742 % (tt, ss, ff; was 3.922 %
  at ff), with 10 rppd, 10 floating nets and 183 capacitors in place of 50, 50 and 663. It lowered every
  band by about 6 MHz, and at ff the loop bench's choice of band, the one whose range holds the target
  nearest its middle, went from band 7 (0.66 V) to band 6 (0.495 V), where the row loop_gain_ratio read
  1.1086 against its 1.1 (``signoff sim signoff/waimea.toml loop --corner ff``, tuning table read as
  straight lines; 1.1081 with the spline of the note "The model reads the tuning table through a
  spline"), with model_agreement at 7.1 to 7.2 %. In band 7 at 0.663 V the same row reads 1.082. So
  the model's loop gain departs from the settling run's by more at the lower control voltage at ff,
  which the bench had not met; the core's resistors stay segmented until that is mended (pending item
  ``loop_gain_ratio_low_control``).
