VCO gain uneven over the control range
======================================

The plan holds the varactor's local gain within 10 % of its secant over the middle 70 % of the preset
span. On band 8 at tt the lower and upper halves of the control range give 306 and 385 MHz/V, and at ff
178 and 375 MHz/V.

Cause
  The C-V transition sits above the middle of the control range, and the gates cannot be biased above
  vdd.

Fix
  Open. Splitting the varactor into two halves with different gate biases would flatten the gain; it has
  not been tried. The bandwidth rows are judged by the model, which is not built yet.
