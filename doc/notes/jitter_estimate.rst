Jitter estimate of the locked loop
==================================

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter
(row jitter, model.jitter_ps, at most 1.5 ps rms from 10 kHz to 100 MHz at the output) is an estimate. The
model bench builds it from simulated sensitivities and device noise at its own corner, and shapes every
source by the model's open-loop gain G at that corner. The code is in ``waimea/noise.py``.

VCO
---

We follow the impulse sensitivity function (ISF) of Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators".

- One transient of the oscillating transistor VCO, with its bias, coil and the quadrature divider, runs at
  the band and control voltage of the lock point at 235 MHz. The six buffers that the vco bench hangs on
  the divider are left out, which moved the free VCO's noise at 1 MHz by 0.02 dB and jitter_ps by
  0.0001 ps (model budget note). A current pulse of 4 ps into tp carries about 2 % of that node's own
  charge swing (9 fC), which is about 1 % of qmax below, twenty times, 1 ns apart. The kicks are placed so that they walk once round the cycle.
- Each kick's phase jump comes from the zero crossings of v(tp,tn) in the nanosecond around it. One
  trajectory with a slow quadratic drift and a jump at the kick is fitted to the crossings before the kick
  and to those from 0.3 ns after it, so the jump is taken against the unkicked projection while the
  amplitude disturbance decays. The ISF is then Gamma(x) = dphi qmax / dq. As Hajimiri and Lee define it,
  qmax is the charge swing of the node that the kick goes into, taken here on the voltage whose phase is
  measured: the charge into tp that moves v(tp,tn) by its amplitude A. Only half of a charge into one
  node is differential, so a charge dq steps v(tp,tn) by dq / (2 C_d), with C_d the capacitance across
  the tank (from the coil and the frequency), and qmax = 2 C_d A, the node's capacitance to ground times
  the measured differential amplitude. An ideal LC tank then has a sinusoidal ISF of rms 1/sqrt(2).
- The tank, tail and varactor nodes are pinned through 1 kH at their voltages at 12 phases of the last
  unkicked cycle, and ``.noise`` refers all device noise at each phase to one current into tp. The
  density at the carrier gives the white noise; a run from 1 kHz to 100 MHz with the coil opened gives
  each phase's flicker as a ratio to its own floor at 100 MHz, and that ratio scales the white density.
- The effective ISF is Gamma alpha, where alpha at each phase is the root of that phase's density. Its
  rms over the cycle carries the white noise, and its mean carries the flicker upconversion.
- The loop filter's noise on vctrl (``.noise`` of the filter with its idle pump, released preset and the
  VCO's control input, biased through a noiseless 1 G resistor) reaches the phase through the measured
  VCO gain.

Both VCO sources are high-passed by 1/(1 + G).

Detector, pump and dividers
---------------------------

- The pump's output current noise is simulated with up and down both on, at the trimmed code and the lock
  voltage. In the loop it reaches the output only for its on-time share d, the PFD overlap over the
  reference period (about 0.027 at tt). A noise current gated for a share d of each period keeps d of
  its white part, the mean of the squared gate, because the gate's harmonics fold all of a broad noise
  back into the band. Its flicker is slow against the period and passes only the gate's mean, so it
  keeps d squared. The measured density S is therefore split into a white floor S_w, from a fit of
  S_w + K/f over the offsets from 10 kHz to 100 MHz, and the flicker S - S_w above it, and the pump's
  density in the loop is d S_w + d^2 (S - S_w). A density that the fit misses by more than a factor
  1.5 at any point stops the estimate. Divided by the charge per radian (the pump current with the pulse
  gain) it is a phase noise at the detector.
- The edge circuits are simulated switching once (reference buffer and PFD from a 235 MHz source through
  50 ohm, the feedback buffer, the four halving stages and the PFD from a CML source through the
  divider's load resistance). At each stage's mid-rail crossing, its output is pinned through 1 kH and
  every other node of the path directly, and ``.noise`` gives the output's voltage density. That density
  over the edge's slew is taken as time jitter. Below half the reference it passes as it is; the part
  above folds into the band once a cycle. The stages add in power. An edge samples its noise at one
  instant of the cycle rather than passing it for a share of the cycle, so the on-time rule of the pump
  does not apply to it: its flicker passes whole and its white part folds.
- The reference buffer, PFD, pump and feedback path are low-passed by N G/(1 + G) with N = 32.
- One output buffer (the CML-to-CMOS buffer into 100 fF) lies outside the loop. Its edges come once an
  output cycle and its noise passes unshaped.

The output runs at half the VCO, so its phase noise lies 6 dB below the VCO's. The model bench prints the
jitter of each source and the total for every band and trim code that calibration can give at 235 MHz,
and judges the worst.

What it leaves out
------------------

- Supply and substrate noise.
- The CML divide-by-two's own noise, in both the feedback and the output paths.
- The bias block's noise on the pump (the pump's reference in the noise run is an rppd resistor, as in
  the model's pump table). The VCO's run does include the bias block.
- The sign of each source over the cycle. alpha is the root of a density, never negative, which is the
  theory's noise-modulating function for one source a node. The tail's current changes sides over the
  cycle, so its upconversion can be over- or understated.
- Cross-correlation of the held phases.
- The images of the pump's flicker at the harmonics of the reference.
- A fall of the pump's white floor between 100 MHz and the gate's bandwidth (about 1/overlap, near 9 GHz
  at tt). The factor d of the white part takes the floor as flat up to there, so such a fall would
  make the pump's white noise an overstatement.
- The reference source's own noise.
- Other bands. The ISF and the VCO's noise are measured at the band and lock point that the bench
  characterises, and stand for every band that calibration can give at 235 MHz.

Figures
-------

The model bench (``signoff sim signoff/waimea.toml model --corner X`` on commit 2dac34d) printed these on
the extracted divider and the other blocks' schematics, at the worst band and trim code at 235 MHz. Every
figure is an estimate from the model. Jitter is in ps rms from 10 kHz to 100 MHz at the output.

The figures predate two corrections, and the estimate is to be rerun at every corner before they are
used:

- The pump's noise was scaled by d as a whole, so its flicker stood 1/d (about 15.7 dB at tt) too high.
  jitter_pump_ps and jitter_ps, and the output phase noise in the loop's band, can only fall with the
  gated flicker; by how much depends on the flicker's share of the pump's noise in the band.
- The ISF was normalised to one node's charge swing, while its phase is that of v(tp,tn), so an ideal
  tank would have printed half of 1/sqrt(2). The rms and mean of the ISF print about twice the figures
  below with qmax as defined above. The phase noise does not change with it, because it uses the
  phase step per unit charge and the noise current into the same node, in which qmax cancels.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Worst case (band, code, vctrl)
     - 6, 10, 0.537 V
     - 6, 11, 0.560 V
     - 5, 10, 0.541 V
   * - jitter_vco_ps
     - 0.087
     - 0.092
     - 0.087
   * - jitter_control_ps (loop filter on vctrl)
     - 0.137
     - 0.162
     - 0.112
   * - jitter_pump_ps
     - 0.202
     - 0.236
     - 0.165
   * - jitter_reference_buffer_ps
     - 0.027
     - 0.056
     - 0.016
   * - jitter_pfd_ps
     - 0.127
     - 0.227
     - 0.083
   * - jitter_feedback_buffer_ps
     - 0.070
     - 0.150
     - 0.042
   * - jitter_feedback_divider_ps
     - 0.151
     - 0.260
     - 0.096
   * - jitter_output_buffer_ps
     - 0.076
     - 0.168
     - 0.044
   * - jitter_ps (row jitter, at most 1.5)
     - 0.343
     - 0.513
     - 0.259
   * - Free VCO at 1 MHz, at the VCO (dBc/Hz)
     - -109.4
     - -108.8
     - -109.2
   * - Output at 10 kHz, 100 kHz, 1 MHz, 10 MHz (dBc/Hz)
     - -96.8, -106.5, -112.3, -125.9
     - -92.5, -102.3, -109.3, -122.7
     - -99.9, -109.6, -115.0, -127.4
   * - ISF rms and mean
     - 0.386, -0.067
     - 0.375, -0.044
     - 0.410, -0.106
   * - noise_cpu_s
     - 130.5
     - 179.9
     - 148.4

On these figures the row is met at every corner, with ss the worst at 0.51 ps. The pump, the halving chain and the PFD
lead there, all of them in the band that the loop passes. The VCO's own noise counts for little, because
the loop removes it below the 3 MHz crossover and the output divider takes 6 dB off it.

.. image:: ../phase_noise.png

``make phase-noise-plot`` runs the model bench at tt and draws ``doc/phase_noise.png`` from its output
(``waimea/noise_plot.py``). The plot in the repository comes from the tt run of the table.

The added runs cost 131 to 180 s of CPU a corner (noise_cpu_s), of which the kicked transient takes
about half. They run in the bench's pool beside its other characterisation runs, at most three ngspice
processes at once. The planted pump fault reruns the model bench at every corner, so it pays the same
again.
