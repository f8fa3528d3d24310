.subckt coil p n
* SERIES BRANCH
l1 p mid 1.0n
r1 mid n 4.52 ; trimmed so the whole model, shunt branch included, has Q = 10 at 7.5 GHz

* SHUNT BRANCH
* The two single-ended substrate paths (15 fF and 200 ohm at each end) are folded into one
* differential branch, so the model needs no ground pin.
c1 p shunt 7.5f
r2 shunt n 400
.ends coil
