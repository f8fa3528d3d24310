Trim code more than one from K over the gain
============================================

The first full run of the logic bench checked every lock case for a pump code within one of K over the
plant's count difference. Two cases at tt, 235 MHz, band 8 failed it with code 21 against 19.97.

Cause
  The count difference was 31 where the plant gives 32.04. Each gain window can read one count either
  way, and the preset's settling tail after the 32-cycle settle takes about 0.2 count off count_high, so
  the difference can be two counts off. At a difference of 32 one count moves the code by 0.6, and the
  rounding adds up to half a code. The plan's bandwidth stack already carries this term (8 % at the
  weakest gain).

Fix
  None in the logic, because the windows and the rounding rule are shared constants. The bench now
  checks that the code follows the rounding rule from the counts read back through the registers, and
  that the difference lies within 2.5 counts of the plant's. The two trim cases, at the weakest and
  strongest gain with the default K, keep the check within one of K over the plant's difference.
