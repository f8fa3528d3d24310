Bias draws current while disabled
=================================

With en low the first cut still drew 46 uA.

Cause
  pgate, pulled to vdd, fed the amplifier pair backwards into its load.

Fix
  A foot switch on the reference divider lifts vref to vdd when disabled, leaving 4 to 10 nA. Its 160 ohm
  is taken out of the bottom resistor.
