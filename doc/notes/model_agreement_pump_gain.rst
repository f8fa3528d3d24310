Model slower than the settling run after a phase step
=====================================================

The loop bench at tt (``signoff sim signoff/waimea.toml loop --corner tt``) applied a 100 ps reference
step after the settling run had held lock, and started the model from the run's own state 32 cycles
before it. The run crossed zero about 16 cycles after the step and the model about 23, and the largest
difference was 25.0 % of the step against the 20 % row (the plot then committed as ``doc/step_response_tt.png`` showed both, with this first model; that file now holds a later run). That
model took the pump's DC current at code 20 (101.9 uA at the run's 0.671 V) as its pump gain.

Cause
  The charge that the transistor PFD and pump deliver per cycle grows faster with the phase error than
  the DC current predicts. In the settling run itself the charge added to the filter in the first cycles
  after the step was 14.5 fC for 104.7 ps of error, and 5.0 fC for 27.0 ps, about 1.3 to 1.6 times the
  DC current. A separate run of two reference buffers, the PFD and the pump at code 20 into a held output
  gives 7.30 fC a cycle with the feedback 50 ps late and -9.32 fC with it 50 ps early, 166 uA of charge
  per unit of phase error against 101.3 uA of DC current at 0.575 V. The PFD's output pulses differ by
  more than its input offset, and the pump's switching adds charge at each edge.

Attempts
  Each line replays the model on the same settling run, with its trajectory and start state as the loop
  bench recorded them, and only the pump gain changed. The replay rebuilds the plant from the fit that
  the bench printed, so its first line reads 25.3 % where the bench printed 25.0 %.

  ==========================================================  ================
  Pump gain of the model                                      Step error
  ==========================================================  ================
  DC current at code 20 (as the loop bench ran)               25.3 %
  DC current times 1.3                                        10.7 %
  DC current times 1.631, the pulse gain measured at 0.671 V  7.3 %
  ==========================================================  ================

Fix
  The model bench and the loop bench now measure the pulse gain at the corner (PFD and pump at code 20,
  feedback 50 ps either side) and the model scales the pump current by it, in the loop gain and in the
  sampled loop alike. The plant file carries it as ``pulse_gain``. The loop bench has not been rerun
  since, so its own printed figure is still the 25.0 % above.
