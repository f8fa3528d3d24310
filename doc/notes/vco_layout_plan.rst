Layout plan of the VCO core
===========================

The plan as written before drawing and as the independent reviewer read it. The drawing departs from
it where the review's findings (design review rows 56 to 65) and the kit's rules led; the note "The drawn
VCO core" says what was drawn. It draws every device of
``circuit/vco.sp``; the coil stays outside the cell as its pi model, joined at tp and tn.

Axis and sides
  The cell is drawn about one vertical axis, x = 0. The tp side is left and the tn side right: every
  device of the p side (xcvp, xrvp, xvhp, xvlp, xc0p to xc3p, xr0p to xr3p) has its n twin at the
  mirrored place. Devices that join the two sides (the cross-coupled pairs, the bank switches, the fixed
  capacitors, the tail) sit on the axis.

Coil edge and tank lines
  tp and tn leave at the top edge on TopMetal1, as two vertical lines of equal length and width (about
  4 um) at the left and right edges of the tank region, 2 to 3 um inside the cell edge. Every tank
  capacitor is a cap_cmim whose top plate (TopMetal1) is on the tank: its top plate joins its line
  directly, and its bottom plate (Metal5) faces the axis, where its switch or varactor sits. The lines
  run down past every capacitor row to the pairs at the bottom of the tank region.

Rows, top to bottom
  1. Varactors: xcvp and xcvn (18.3 um square) against the lines, their bottom plates (varp, varn) on
     Metal5 towards the axis, where the two varactor groups sit: the hv pmos (58 um, 29 fingers of
     2 um) and the lv pmos (12 um, 6 fingers) of each side in one n-well of their own, tapped to varp
     or varn, with source, drain and tap on one Metal1 bus. The gates of both sides meet vctrl on a
     Metal2 line along the axis. The bias resistors xrvp, xrvn (rppd 1 x 4.75 um) sit between the
     varactor wells and a vdd strap.
  2. Fixed capacitors: xcf1 (top plate tp) left and xcf2 (top plate tn) right, each bottom plate
     reaching the opposite line on Metal5 with a TopVia1 stack, so both crossings are equal.
  3. Bank bits 3, 2, 1, 0 (largest nearest the varactors, smallest nearest the pairs): per bit the p
     and n capacitors against their lines, bottom plates towards the axis, and the switch on the axis
     between them, drawn as units of 12 fingers stacked in y; its even stripes go to the p plate, its
     odd stripes to the n plate, each over its own Metal2 bar. The plate resistors (rppd 0.5 x 60 um,
     drawn as four 15 um segments in series, since the kit's rppd repeats l for every bend) stand
     outside the tank lines on the same side as their plate, joined under the line on Metal3.
  4. Cross-coupled pairs: the NMOS pair (2 x 48 um, 2 um fingers) and the PMOS pair (2 x 96 um), each
     split into 8 units in one row in the order A B B A B A A B, which is both common centroid and
     mirrored (A on tp at x, B on tn at -x). Drains reach two Metal3 tracks, tp and tn, that run the
     width of the row and join the tank lines at their ends; gates cross on Metal2 to the other track.
     The NMOS sources go to a vss strap with substrate taps; the PMOS sources to the tail strap.
Bottom
  The tail mirror: xmt as 10 units of 50 um (25 fingers of 2 um, l = 0.3 um) in two columns mirrored
  about the axis, xmb (20 um) on the axis between them, so mirror and tail share one centroid; one
  n-well at vdd with taps. xct (25 um square, top plate tail) and xcb (15 um square, top plate ib) to
  the sides, the tail cap mirrored as two halves of the same area is not possible with one device, so
  it sits on the axis under the mirror. The band decoders (four inverters) at the bottom-left corner,
  their outputs band0b to band3b routed on Metal2 up both sides to the plate resistors. vdd and vss
  straps on Metal1 and Metal2 along the bottom; ports vctrl, band0 to band3, ib, vdd, vss labelled at
  the bottom edge.

Current density
  The tail carries about 2.5 mA: the tail strap and the PMOS pair's source strap are Metal2 and
  Metal3 of at least 3 um, the vdd feed to the tail at least 3 um. Each pair device carries its half
  of the tail plus the tank's circulating current only through the coil, so the drain straps are
  Metal2 of 0.4 um per unit stripe and Metal3 tracks of 2 um.

Parasitics
  The tank lines are wide TopMetal1 (low resistance, but the widest source of capacitance to the
  substrate); crossings of the tank by other nets are on Metal3 or lower and kept short. The
  extraction is capacitance only, so the lines' and tracks' series resistance is estimated by hand from
  the drawn widths and lengths and the kit's sheet resistances and stated as a loss of Q against the
  coil's Q of 10. The extracted capacitance lowers every band; the fixed capacitors, then the bank's,
  take it back.

Checks
  DRC with the kit's KLayout deck and LVS by Magic and netgen through ``signoff run signoff/vco.toml``;
  the core bench prints core.range_margin_pct on the extracted core with the coil's pi model and the
  divider's 23 fF a side.
