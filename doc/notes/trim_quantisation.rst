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

The weakest gain on the drawn core
  With plant cases from the drawn core (``make plant-cases`` on 261218c) the weakest gain that a 230 to
  240 MHz reference uses is at ss, band 9 and 231.59 MHz, where the plant gives a count difference of
  24.74 and K over it is 21.02. The counts read 1523 and 1549, a difference of 26, and the code is 20.
  The code follows the rounding rule from the counts and the difference lies within 2.5 counts of the
  plant's, so the logic does what it should, but the case's check of one code from K over the plant's
  difference fails by 0.02 code. At 24.74 counts one count moves the code by 0.8, and the rounding adds up
  to half a code, so that check cannot hold here. The plan's stack takes at least 26 counts at the weakest
  gain, and the drawn core's weakest band gives fewer. The plants of commit 00d61dd had 23.8 counts at
  their weakest gain (ss band 8), where the counts happened to give code 21 against 21.84.

  The case stays in and fails. It is listed in ``tb/misses`` with its reason, so it runs in every logic
  bench and is printed as a listed miss, and it stands in ``signoff/pending``. The strongest gain (ff,
  band 5, 238.59 MHz, 27.85 counts) gives code 19 against 18.67 and passes. A gain window long enough for
  26 counts at the weakest gain, with K scaled with it, is the fix proposed. It lengthens the sequence by
  the added window twice and was not tried.

  With the bent plate resistors and the charge curve into the loaded filter, the plant cases of
  ``make plant-cases`` on f38a3e9 put the weakest gain at ss, band 9 and 231.42 MHz, with a difference
  of 24.66 counts and K over it 21.09. There the case passes (``python3 -m waimea.logic --jobs 6``), so
  it left ``tb/misses``, where a listed case that passes counts as a failure. Nothing in the logic
  changed: the weakest gain still gives fewer counts than the plan's 26, and the item stays in
  ``signoff/pending``.
