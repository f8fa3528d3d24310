CML-to-CMOS buffer at the top band at ss
========================================

The buffer now has a second resistor-loaded NMOS pair between the input pair and the coupling
capacitors. Its 10 um devices are DC-coupled to the input pair's outputs, with 1.14 k rppd loads and a
160 ohm rppd tail (about 0.9 mA at tt). The input pair, the self-biased inverters, the keeper, the
driver, the output stage and the ports are unchanged.

Cause
  The divider bench found the phase outputs at ss (1.14 V, 125 C, res and cap wcs) stuck high with
  77.5 to 79.2 % duty when the VCO runs at the top of band 0 (4.107 GHz at the phases). The input pair
  alone gave the first inverters only about 0.38 V at 4.1 GHz, so each inverter stage swung short of
  the rails and moved the mean level of the next one with its unequal edges.

Fix
  The second stage nearly doubles the swing at 4.1 GHz at ss (0.33 V a side at the input pair's
  outputs, 0.58 V at its own), and the first inverters now see 0.53 V. Each stage then switches close
  to the rails, and the duty into 100 fF is within 49.5 to 51.0 % at every corner and at both 4.09 and
  3.76 GHz. The stage costs about 1 mW a buffer at tt (2.00 to 3.00 mW in the cml2cmos bench).

Scratch runs
------------

Each attempt ran one buffer at ss into 100 fF, fed through the divider's 590 ohm load (rppd, 2 by
4.4 um) with 0.165 V a side at a 0.805 V common level, as the divider delivers at the top band. The
decks ran ``signoff sim`` on a scratch configuration for 20 ns, and the duty was taken over 12 output
cycles from 14.5 ns, where it moved by under 0.01 % from the window before. The output period was
checked against the source. All figures are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Second stage
     - ss, 4.09 GHz
     - ss, 3.76 GHz
     - ss -40 C, 4.09 GHz
   * - none (previous buffer)
     - output 0.69 to 1.16 V, no crossing
     - 54.64 %
     - not run
   * - 5 um pair, 1.14 k loads, 325 ohm tail
     - 71.4 % (stage swings 0.43 V)
     - 49.20 %
     - not run
   * - 5 um pair, 1.56 k loads, 325 ohm tail
     - 49.84 %
     - not run
     - 91.1 %
   * - 10 um pair, 1.14 k loads, 160 ohm tail (chosen)
     - 49.47 %
     - 50.36 %
     - output 0 to 0.54 V, no crossing

The chosen stage gave 50.88 and 50.91 % at tt and 50.67 and 50.53 % at ff (4.09 and 3.76 GHz).

Results
-------

These figures come from ``signoff sim signoff/waimea.toml BENCH --corner X`` on the circuits of commit
794698c (later commits changed comments only). The cml_div2 bench drives the extracted divider, whose
quadrature error we have not run with the previous buffer, so the 0.43 to 0.51 deg cannot be set
against the earlier figures on the schematic divider.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
   * - cml2cmos
     - duty into 100 fF (%)
     - 50.99
     - 50.80
     - 50.61
   * - cml2cmos
     - delay (ps)
     - 213
     - 268
     - 168
   * - cml2cmos
     - power into 100 fF (mW)
     - 3.00
     - 2.37
     - 3.59
   * - cml2cmos
     - start-up, first full-swing toggle (ns)
     - 0.38
     - 0.71
     - 0.33
   * - cml2cmos
     - settling, every cycle full swing from (ns)
     - 0.13
     - 0.53
     - 0.13
   * - tspc
     - feedback_division at 4.1 GHz
     - 16.000
     - 16.000
     - 16.000
   * - cml_div2
     - duty of the four phases (%)
     - 50.97 to 50.98
     - 51.07 to 51.12
     - 50.39 to 50.42
   * - cml_div2
     - quadrature error (deg)
     - 0.51
     - 0.46
     - 0.43
   * - cml_div2
     - differential swing of the divider (mV)
     - 1176
     - 811
     - 1390
   * - cml_div2
     - divider and six buffers (mW)
     - 20.8
     - 15.9
     - 25.6

Before the change the cml2cmos bench gave 49.75 %, 191 ps, 2.00 mW and a 0.35 ns start-up at tt (the
same command on commit d715b0c). At ss the start-up is now 0.71 ns against the 1 ns of buffer_startup,
and the settling fell from 2.53 to 0.53 ns. In its 8.2 GHz run at ss the cml_div2 bench now divides
(ratio_8g2 = 1.977, from ten output periods early in the run), where the previous buffer stayed
latched. At tt and ff the same run gives 1.999. The divider bench (``python3 -m waimea.divider``)
was not run with the new buffer.

Crossing at ss and -40 C
------------------------

- ``signoff sim signoff/waimea.toml cml2cmos --corner ss --at temp=-40`` now reaches full swing
  (-0.04 to 1.16 V), with 46.90 % duty, 278 ps, 2.28 mW and a 0.73 ns start-up. The previous buffer
  swung 0 to 0.96 V there.
- ``signoff sim signoff/waimea.toml cml_div2 --corner ss --at temp=-40`` now toggles, with 49.38 to
  49.74 % duty, 0.78 deg of quadrature error and 936 mV of divider swing at 3.76 GHz. The previous
  buffer's phase outputs did not toggle there.
- ``signoff sim signoff/waimea.toml tspc --corner ss --at temp=-40`` fails already at 3.76 GHz (the
  output does not toggle). The previous buffer divided by 16 there and failed at 4.1 GHz.
- In the scratch deck the buffer stays low at 4.09 GHz (output 0 to 0.54 V) and gives 45.73 % at
  3.76 GHz. With the tspc bench's source (0.18 V a side at 1.0 V through 210 ohm) and 3.76 GHz it stays
  low too (0 to 0.46 V), where the previous buffer gave 55.38 %.

In the failing cold cases the front stages reach 0.2 to 0.95 V, but the driver's output does not
fall below 0.3 V and its mean sits about 0.13 V above mid-supply, so the output stage into 100 fF
stays low. The attempts below were made on the chosen design, in the scratch deck at 4.09 GHz at ss
(125 C) and at ss with -40 C.

- Second inverters doubled to 4/8 um: 22.5 % at -40 C, 52.7 % at 125 C.
- Output PMOS 32 um: output 0 to 0.53 V at -40 C.
- Driver 7/14 um: output 0 to 0.32 V at -40 C.
- Driver NMOS 7 um: 82.3 % (0.51 to 1.18 V) at -40 C. With 6 um: 58.9 % at -40 C and 65.1 % at 125 C.
- Second inverters 3/6 um with the 7/14 um driver: 35.5 % at 125 C, output stuck at -40 C.
- Output stage 10/20 um: 48.6 % at 125 C, 13.1 % at -40 C.
- A second driver on the other path, with a matching unloaded output stage and a 1/2 um keeper
  between the two driver outputs: 26.6 % at 125 C, output stuck at -40 C.
- The first inverter's bias resistor taken from the driver output in place of its own output: the
  buffer oscillated by itself near 1.36 GHz at -40 C.
- Second stage with 780 ohm loads and a 117 ohm tail, or with a 20 um pair: output stuck with the tspc
  bench's source at -40 C.

Open
----

- The buffer failed at ss and -40 C behind the tspc bench's source and at the divider's
  top-band level, as above. Since the driver NMOS moves the duty the same way at
  both temperatures, no driver ratio serves both. Larger inverters have since met that case, and the
  tspc bench now takes its source from the divider itself (note CML-to-CMOS buffer at the top band at
  ss and -40 C).
- A 20 % larger driver NMOS moves the duty at ss and 4.09 GHz from 49.5 to 65.1 %, so the margin at
  the top band is small. The mismatch samples of the extracted_duty row will show whether it holds.
- The loop's power was not run. In the cml_div2 bench at tt the six buffers take 17.0 mW, about 6 mW
  more than before, so the loop should stay near 24 mW against the 40 mW of the power row.
