Unequal loads on the divider outputs
====================================

The first extraction of the drawn divider (``signoff extract signoff/cml_div2.toml cml_div2``, wire
capacitance summed per net) gave 24.5 fF on ip and qn but 30.2 fF on in and 30.0 fF on
qp, and 8.4 fF of coupling from in to qp. The schematic's estimate had been 6 fF on each output.

Cause
  The four outputs run on full-width Metal4 tracks, about 41 um long, which the latches' gate and
  drain jumpers reach from below. The tracks were first drawn 0.3 um apart in the order ip, in, qp,
  qn. Each pair of neighbours then coupled by about 9 fF, the two inner tracks had two neighbours and
  the outer ones one, and the I and Q pairs coupled through in and qp.

Fix
  The tracks now lie 1.2 um apart in the order ip, qp, qn, in, between two vss shields. Each output
  then has two neighbours, ip and in mirror each other, and so do qp and qn. The extracted loads are
  20.15 fF (ip), 20.11 fF (in), 19.95 fF (qp) and 20.12 fF (qn), with 2.4 fF between ip and in and
  about 3.1 fF from each I line to its Q neighbour.
