The drawn VCO core
==================

``layout/vco.py`` draws every device of ``circuit/vco.sp`` about the axis x = 0 (the plan is the note
"Layout plan of the VCO core", read once by an independent reviewer before drawing; its findings are rows
56 to 65 of the design review). The cell is 84.8 by 169.1 um (14,340 um2, ``signoff/vco.toml``): the tail
mirror and its capacitors at the bottom, then the cross-coupled pairs, the varactors with their coupling
capacitors, the fixed capacitors and the four bank bits, the largest nearest the coil edge at the top,
where tp and tn leave on TopMetal1 and TopMetal2. The plot is ``doc/vco_layout.png``, made by
``layout/plot.py vco``.

What the drawing changed in the schematic
  The schematic takes the drawn fingers (tail 25 fingers of 20 um, mirror one of 20 um, pairs 8 fingers,
  bank switches 7.5 um fingers, hv varactor 8 fingers of 7.25 um at L 0.4 um and lv varactor 3 of 6 um),
  since each extracted finger is one device and long fingers keep the count down: the extracted core holds
  118 transistors, 10 rppd and 14 MIM capacitors (section "Cost of the extracted core"). The
  fixed capacitors are 2.75 um squares (section "The extracted capacitance, and the fixed capacitors").
  Its estimated wire loads (15 fF on tp and tn, 10 fF on tail, 5 fF on vctrl) left it. So did the
  estimated n-well capacitance of the varactor wells (40 fF a side): LVS refuses an ideal element, and
  Magic's extraction gives no well junction, so neither view now carries it (pending item
  ``vco_well_junction``).

Even tuning gain
  The schematic's hv and lv varactors were balanced for an even gain (the row kvco_flatness, at most
  10 %), with each device one model instance of 29 and 6 fingers. On the extracted core each finger is a
  one-finger instance of the kit's RF model, whose parameters change with the finger count, and the
  balance moved. Three attempts, each judged by the vco bench (``signoff sim signoff/waimea.toml vco``)
  on the drawn and extracted core with the mirror's fix:

  =============================================  ===========  ===========  ===========
  Varactors a side                               tt           ss           ff
  =============================================  ===========  ===========  ===========
  hv 8 x 7.25 um, L 0.45; lv 2 x 6 um (df9285d)  10.87 %      13.81 %      7.15 %
  hv 8 x 7.25 um, L 0.40; lv 4 x 6 um            8.93 %       10.46 %      not run
  hv 8 x 7.25 um, L 0.40; lv 3 x 6 um (kept)     7.53 %       9.21 %       10.26 %
  =============================================  ===========  ===========  ===========

  The first attempt's worst was the droop at 0.71 V at ss (-13.8 %), which more lv lifts; the third's
  worst is the low gain at 0.44 V in band 15 at ff (-10.3 %) beside a bump of +9.3 % at 0.53 V at ss, so
  one more or one less lv finger moves one corner over the row to bring the other under. Core-only decks
  (one transient at each of the six levels) were used to choose among further variants (lv L 0.2 and
  0.3 um, hv fingers of 6.5 to 6.75 um, the well capacitance put back): none came under 8 % at both ss
  and tt in band 15. The row stands in ``signoff/pending`` with the third attempt's figures; a third
  varactor element with its step between the two is the fix proposed. The same runs read the range
  rows met: fout_min 3.519, 3.485 and 3.526 GHz and fout_max 4.077, 4.110 and 4.004 GHz, overlap 0.90,
  0.64 and 1.19 steps.

Static gain at the lock point
  In the CI run of 9789fbb the loop bench read the oscillating VCO's fitted static gain at 298.3 MHz/V
  in band 7 at ss against the tuning table's local slope of 277.6 MHz/V there, 7.45 % apart against the
  project row vco_static_gain's 5 % (1.99 % at tt, 1.11 % at ff). The drawn core's curve bends more than
  the schematic's (see "Even tuning gain"), and the table is counted while the bank's plates still drift
  (pending item tuning_table_settling), so a local slope from the table and a small step at the lock point
  differ more. No attempt at the row has been made yet; it stands in ``signoff/pending``.

Failures met while drawing, with cause and fix
  - In a scratch cell the first extractions read one varactor finger as a 1.28 um by 80 nm device.
    Cause: ``db.DTrans(-4, 0)`` with integer arguments is a rotation code, not a displacement, so the
    substrate tap landed on the origin, over the device. Fix: ``Side.place`` passes floats.
  - tp and tn were shorted to vss: the NMOS pair's drain stripes ended at y = 56.0, where the vss bus
    began. Fix: the bus starts 0.4 um above the devices and only the source stripes reach it.
  - band0 to band3 were shorted to vdd: the decoder's input ran in Metal1 over the PMOS source. Fix:
    band drops to the PMOS gate strap inside the output's Metal2.
  - DRC: Via1 to Via4 in 2 by 2 arrays at 0.40 um pitch are 0.21 um apart (V*.b, 0.22): pitch 0.42.
    A tap inside thick oxide needs 0.62 um of n-well and 0.27 um of thick oxide around it (NW.e1,
    TGO.a). The two-cut pads left Metal2 notches; a 2 by 2 stack's TopMetal1 pad was wider than the
    1.8 um strap it stands in; a stack's TopVia2 merged with the line's own column (TV2.a): the stacks
    into the lines stop at TopMetal1. Each was mended until the kit's deck found nothing.
  - LVS refused the two ideal well capacitances (see above).
  - The tuning lost its even gain: the CI run of commit 9deda3c (stopped after its vco and pump benches)
    read kvco_flatness 27.9, 32.6 and 38.3 % at tt, ss and ff against the row's 10 %. Cause: the mirror
    was drawn in two 10 um fingers and the tail in 25 um fingers, and the current a micrometre differs
    between the two widths, so the tail ran low; the swing fell, and the even gain comes from the
    varactors' C-V curves averaged over the swing. On the core's deck at band 6 and tt (one transient
    for each of the vco bench's six control levels, gain judged as the row judges it) the schematic read
    4.2 % with the fingers of the schematic before drawing, 20.5 % with the drawn fingers, and 4.9 to
    5.0 % with the mirror's and the tail's fingers equal (ten or twenty micrometres); the well
    capacitances and the varactors' fingers moved it by less than 1 %. Fix: every finger of mirror and
    tail is 20 um (xmb one finger, xmt 25: two mirrored halves of 12 and one on the axis beside xmb).
    The extracted core then reads 7.0 % on the same deck.

The extracted capacitance, and the fixed capacitors
  The extraction puts 80.71 fF on tp and 80.45 fF on tn (18.9 fF of it between them), 19.4 fF on varp
  and on varn, and 33.1 fF on vctrl (commit df9285d). Against the schematic without wire loads, it lowered band 0 at 0.8 V on the core bench from
  8.612 to 7.900 GHz at ss and from 8.551 to 7.959 GHz at ff (with the 4.5 um fixed capacitors of the
  schematic then): 8.3 and 6.9 %, more than the wiring alone, since the varactors are simulated finger
  by finger. The core row then read 2.88 % at ss, under its 3 %. The fixed capacitors were cut to
  3.8 um (43 fF between tp and tn in place of 61); no row was touched. On commit 4038290 the core row
  read 5.567 % at tt, 5.048 % at ss and 4.274 % at ff, and with the varactors redrawn (commit 9deda3c,
  section "Cost of the extracted core") 5.499, 5.428 and 3.853 %. The mirror's fix (above) raised the
  tail current and the swing, which lowered every band: ff read 1.837 % (its highest frequency 7.821 GHz).
  The fixed capacitors were cut again, to 2.75 um (22.7 fF between tp and tn). On commit df9285d the core
  row reads 4.217 % at tt, 5.079 % at ss and 4.083 % at ff (``signoff sim signoff/vco.toml core`` at each
  corner): 7.050 to 8.162, 6.986 to 8.234 and 7.060 to 8.011 GHz. The highest frequency, 8.234 GHz at
  ss, stays under the 8.33 GHz up to which the vco bench's 2.4 ps steps give 50 steps a cycle. With the
  varactors of the third attempt below (hv L 0.4 um, lv 3 fingers a side) the core row reads 4.519 % at
  tt, 5.359 % at ss and 3.922 % at ff: 7.027 to 8.135, 6.966 to 8.211 and 7.038 to 7.981 GHz. With each
  plate resistor one bent rppd (below), ``signoff run signoff/vco.toml`` on a copy of commit c79100c with
  that change reads 4.519, 5.359 and 3.742 %: 7.027 to 8.120, 6.966 to 8.195 and 7.038 to 7.967 GHz.

  The core bench counts from 5 to 7 ns. A run counting from 5 to 12 ns at ss gave 7.900 GHz in band 0,
  the same as counting from 1.5 to 3.5 ns (7.9008 GHz), so the window does not move the figure.

Cost of the extracted core
  Magic's netlist holds each finger as one device, and the varactors run the kit's non-quasi-static
  model (rfmode=1), so the first drawing (varactors in 29 and 6 fingers of 2 um a side, 162 transistors)
  cost 14.4 s of CPU for 3 ns of the core bench's deck at band 15, against 1.4 to 2.0 s for the
  schematic. Merging parallel fingers in a copy of the netlist was tried as a measurement only: it moved
  the frequency by 0.6 % (varactors alone) to 4.4 % (every device), so the project simulates the netlist
  as Magic writes it. The varactors were redrawn instead as 8 fingers of 7.25 um and 2 of 6 um a side,
  each strapped at both ends, so that the poly's path and the gate resistance stay those of the shorter
  fingers; the core's deck then costs 5.4 to 6.8 s (same deck, both on this machine, single runs, so
  within about 20 %), and band 15 at 0.35 V moved from 6.934 to 6.963 GHz.

  In the vco bench's harness (bias, core, coil, extracted divider and the buffers' input stages, one band
  for 4 ns, 1693 time points in both), the extracted core costs 13.0 to 13.9 s against 4.2 to 4.8 s for
  the schematic core with the same fingers: about 2.9 times, in matched runs pinned to one core beside
  other work. Of the difference, the extracted capacitors took about 1.8 s, the 48 plate-resistor segments
  of that drawing about 1.5 s (each is one r3_cmc instance of the kit's rppd), and the transistors' fingers the rest.

  Every rppd PCell also brings one floating net of its own into Magic's netlist, tied to ground through
  1e15 ohm and coupled to its neighbours, and these cost more than the resistors: in the same harness
  for 10 ns at band 6 (4204 time points, matched runs, one core each), dropping the 50 floating nets of
  the core and the 12 of the divider cut 30.6 s to 22.5 s. A copy of the core with each plate resistor
  drawn as one rppd bent into six stripes held 10 rppd, 10 floating nets and 183 capacitors, and the
  harness, with the divider's gate resistors bent as well, cost 20.3 s against 30.5 s. It waited until
  the model's loop gain was mended at the lower control voltage that it moves the loop bench to at ff
  (note "The model's loop gain at low control voltage"), and each plate resistor is now one rppd of six
  10 um stripes (w = 0.5 um, l = 10 um, b = 5, 32.5 k at tt), as the divider's gate resistors are one of
  four. Wiring capacitance fell from 525.4 to 494.9 fF. The bends lower band 0 by 14 to 16 MHz and band 8
  by about 8 MHz at the VCO, and leave band 15 where it was. The saving is in the note "Bent rppd: l is
  the length of one stripe".

  What is left is the fingers. Merging every group of parallel fingers in a copy of the bent netlist, as a
  measurement only, cut the same harness from 16.4 s (that netlist, in later matched runs) to 9.1 s; the
  varactors' 22 fingers alone (each a non-quasi-static instance with internal nodes) to 12.5 s, the other
  96 to 13.5 s, in matched runs. Longer varactor fingers would cut the count but raise the gate resistance
  four times for twice the length, which the capacitance-only extraction would not show and the tank's Q
  would pay; they were not drawn. The budget's measured figures are in the README, section "Sign-off
  budget".

Loss in the drawn tank wiring, by hand
  Extraction is capacitance only, so the series resistance of the tank's paths was estimated from the
  drawn widths and lengths, with the kit's process specification's typical values: Metal1 110, Metal2 to
  Metal5 88 and TopMetal1 18 mOhm/sq, 9 Ohm a cut of Via1 to Via4, 2.2 Ohm a TopVia1; TopMetal2 was taken
  at TopMetal1's sheet resistance, which overstates it. At 7.52 GHz the tank holds about 896 fF a side
  (coil of 1.0 nH). A series resistance R in a branch of capacitance C adds w R C^2 / Ctotal to 1/Q:

  ==================  =========  ==========  ============
  Branch (one side)   C, fF      R, Ohm      adds to 1/Q
  ==================  =========  ==========  ============
  pair gates          253        2.71        0.0091
  pair drains         127        2.09        0.0018
  varactor path       170        2.10        0.0032
  fixed capacitors    87         3.70        0.0015
  bit 2 closed        97         2.70        0.0013
  bit 1 closed        50         2.70        0.0004
  ==================  =========  ==========  ============

  The split of the pairs' capacitance between gates and drains is an estimate. The wiring adds about
  0.018 to the coil's 0.1 and the switches' own 0.004 (band 6), so the tank's Q falls from about 9.6 to
  8.2, about 14 %. That matters against the coil's Q of 10: at the same tail current the swing falls by
  about as much and the VCO's phase noise rises by about 1.3 dB, though the VCO's share of the jitter
  estimate is 0.09 to 0.10 ps of 0.25 to 0.48 ps. The largest share is the pairs' gates (the 22 stacks
  from the Metal3 tracks to their TopMetal1 straps, 0.92 Ohm, and one riser a gate). A first drawing had
  one cut a level from the varp bus and at the fixed capacitors' crossings, which gave 0.019 and 0.010
  on their own; these were widened before the numbers above. No bench simulates this resistance.

Not covered
  - Metal fill: the cell draws no fill and no fill-blocking layer. Fill placed at chip level under the
    4 um lines would add capacitance to tp and tn (the reviewer's estimate: up to 15 fF a line) and was
    not extracted here. The kit's metal nofill markers (datatype 23) over the cell were tried and left
    out: with them Magic's extraction read 10.48 fF on tp against 80.55 fF without them (commit 4038290).
  - The bench simulates neither the well junctions nor the wiring's resistance (above).
