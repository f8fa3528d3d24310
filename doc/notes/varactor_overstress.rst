Varactor gates above the supply
===============================

The varactor gates are AC-coupled from the tank and held at vdd, so with about 1 V of differential swing
they peak near 1.6 V. That stresses the thin oxide of an lv device.

Cause
  The gate bias at vdd puts the steep part of the C-V curve inside the 0.35 to 0.8 V control range, and
  the full tank swing rides on top of it.

Fix
  Open. A lower gate bias with a control range shifted to match, or a smaller coupling ratio, would keep
  the gates within the supply; neither has been simulated yet.
