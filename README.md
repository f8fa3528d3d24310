# waimea-clock

waimea-clock is a 3.7 GHz integer-N LC charge-pump PLL for IHP SG13G2, the general clock generator of a
system on chip. An LC VCO at 7.36 to 7.68 GHz is halved by a CML master-slave divider into four phases at
3.68 to 3.84 GHz, and a chain of TSPC halving stages closes the loop to a 230 to 240 MHz reference with
N = 32. It runs from 1.2 V ±5 % over -40 to 125 °C. The loop keeps the phase-margin-optimised third-order
passive filter of the 434 MHz quadrature synthesizer it ports (capacitor ratio b = 14), and a pump-current
trim holds the 3 MHz crossover at that filter's phase-margin peak in every band and corner.

## Block diagram

```
ref_in -- refbuf --+-------------------------------> PFD -- CP --+-- LPF --+-- VCO ==> CML /2 ==> 4 x CML2CMOS --> clk_0/90/180/270
                   |                                  ^  (5-bit) |         | (4-bit    ||
                   +-- /4 -- clk --> logic            |          |  preset-+  bank)    ++==> fb buffer (+ dummy) -- TSPC /2 x4 --+
                                      ^  |            +----------|------------------------------------------------- fb --------+
                           fb /4 -----+  +-- band, icp, cp_en, preset, lock, error
bias: beta multiplier with start-up --> V/R reference (0.4 vdd over rppd) --> every tail and the pump DAC
```

Every block is one hand-written subcircuit in `circuit/` on the kit's devices, and `circuit/waimea_pll.sp`
joins them. The coil is a pi model with Q = 10, the one element outside the kit. The control logic in `rtl/`
(SystemVerilog) picks the band, trims the pump current and watches lock; its ports and registers are in
`doc/logic.rst`. The sampled z-domain model in `waimea/model.py` takes its parameters from block simulations
at each corner.

## Results

Each figure says where it comes from: the schematic (each block's hand-written subcircuit with the kit's
junction areas and estimated wire loads), the extracted divider and VCO core (both drawn blocks from
their layouts, capacitance only, the other blocks from their schematics), the extracted divider alone
(where a bench instances the divider but not the core), the model (the sampled loop model, fed by
simulations at the same corner), the RTL or the logic's flow. Every bench of `signoff/waimea.toml` that
instances a drawn block simulates its extracted netlist: the vco, vco_source, divider, pump, model and
loop benches take both, and the tspc deck the divider.

Unless a row names another run, the figures come from the CI run of commit 0b2b324: `.ci/run` on a
clean clone with an empty HOME, pinned to six cores (`taskset -c 2-7`), started at 06:44 UTC on
2026-12-23 and ended after 4567 s, with the two-core run of the same commit on the machine's other two
cores. cml_div2 and vco ended SIGNOFF PASS and waimea SIGNOFF OPEN: of its rows only kvco_flatness
failed, which stands in `signoff/pending`. The two-core run of dc2d9b0, where the model bench measures the
whole tuning table and prints the range rows, the DAC fault has its own short bench and the logic bench
runs on plant cases of the drawn core, gave every other row's figure the same; the figures that moved are in the
table "Figures that moved with one table a corner" below. The two-core run of 431da4b, with the VCO core's
plate resistors drawn as one bent rppd each and the charge curve measured with the pump driving the loaded
filter, moved the figures in the table "Figures that moved with the loaded charge curve and the bent plate
resistors"; the other rows' figures moved by less than a tenth of a percent.
`doc/datasheet.md` and its tuning and lock plots are generated from the eight-core CI run of 438c9cd,
whose datasheet figures are the same as those of the two-core run of 431da4b; the phase-noise plot
and the step response plots are generated from the two-core run of 431da4b. The figures of the two-core run of e7a70cd, on the schematic VCO core, and of the CI run
of 9789fbb, before the model read the tuning table through its spline and before the divider's gate
resistors became one device each, are in the tables "Figures that moved with the drawn core" and "Figures
that moved with the spline" below.

### Specification rows

| Row | Limit | tt | ss | ff | View | Run |
|---|---|---|---|---|---|---|
| Lowest output frequency, every band, 0.35 to 0.8 V | ≤ 3.68 GHz | 3.519 | 3.485 | 3.526 | extracted divider and VCO core | vco bench (now the model bench's table) |
| Highest output frequency | ≥ 3.84 GHz | 4.076 | 4.109 | 4.004 | extracted divider and VCO core | vco bench (now the model bench's table) |
| Least overlap of adjacent bands | ≥ 0.333 step | 0.90 | 0.64 | 1.20 | extracted divider and VCO core | vco bench (now the model bench's table) |
| Loop bandwidth (crossover) after trim, every selectable band and lock point | 2.0 to 4.0 MHz | 2.63 to 3.14 | 2.41 to 3.02 | 2.74 to 3.42 | model | model bench |
| Phase margin after trim, worst | ≥ 50 deg | 55.8 | 55.1 | 55.0 | model | model bench |
| Integrated jitter, 10 kHz to 100 MHz (estimate from .noise and the VCO's ISF) | ≤ 1.5 ps | 0.295 | 0.437 | 0.218 | model | model bench |
| Reference spur at the trimmed current | ≤ -42 dBc | -95.9 | -95.0 | -95.7 | extracted divider and VCO core | pump bench |
| Static phase error, 0.35 to 0.8 V, worst magnitude | ≤ 50 ps | 15.3 | 18.0 | 16.6 | extracted divider and VCO core | pump bench |
| Static phase error over 10 mismatch samples | ≤ 50 ps | 20.6 (worst sample) | | | extracted divider and VCO core | pump bench |
| Duty cycle of the four phases after the buffers, whole range | 47 to 53 % | 51.15 to 51.60 | 52.04 to 52.24 | 50.12 to 50.37 | extracted divider and VCO core | divider bench |
| Duty cycle over 10 mismatch samples, middle point | 47 to 53 % | 50.40 to 52.74 | | | extracted divider and VCO core | divider bench |
| Power of the locked loop | ≤ 40 mW | 27.2 | | | extracted divider and VCO core | loop bench, run started in lock |
| Lock at typical, peak-to-peak edge offset, last 16 cycles | ≤ 10 ps | 4.29 | | | fitted stand-ins | loop bench, settling run |
| Lock at every corner | ≤ 10 ps | 4.29 | 3.90 | 4.21 | fitted stand-ins | loop bench |
| Model against transistors, 20 and 100 ps phase steps | ≤ 20 % | 4.11, 2.99 | 4.56, 4.72 | 4.60, 5.20 | model and fitted stand-ins | loop bench |
| Logic bench failures | 0 | 0 | | | RTL around the model | logic bench |
| Unknown outputs after reset | 0 | 0 | | | RTL | logic bench |
| Routing violations of the logic, stock OpenROAD flow | 0 | 0 | | | flow | flow bench |
| Setup slack of the logic, worst of slow and fast, 5 % derate | ≥ 0 ns | 1.813 (slow) | | | flow | flow bench |
| Hold slack of the logic, worst of slow and fast, 5 % derate | ≥ 0 ns | 0.106 (fast) | | | flow | flow bench |
| Lock from reset at 230, 235, 240 MHz (stretch) | ≤ 80 us | 74.2 to 77.6 | 74.5 to 133.2 | 74.2 to 77.0 | model | model bench |
| Quadrature error (stretch) | ≤ 2 deg | 0.44 to 0.60; samples 1.90 to 6.28 | 0.56 to 0.68 | 0.31 to 0.44 | extracted divider and VCO core | divider bench |

Every row of the specification is met at every corner with both drawn blocks extracted, except the duty
cycle with mismatch at ss (53.82 % over ten samples, pending item duty_mismatch_ss). The two stretch
rows, which gate nothing, are not: at ss and 230 MHz the lock point needs one band move, which costs
about 55 us (133.2 us; on the schematic core the same miss stood at ff; with the bent plate resistors
the lock at tt and 235 MHz needs one too, 130.3 us in the two-core run of 431da4b), and over the
mismatch samples the quadrature error reaches 4.10 deg (6.28 deg before the bent plate resistors), from
the buffers' delay mismatch (`doc/notes/buffer_mismatch.rst`;
the samples drew other mismatch once the divider's gate resistors became one device each, and read 1.84
to 5.42 deg before). One project row of `signoff/waimea.toml` is missed on the drawn core and stands in
`signoff/pending`: kvco_flatness, 11.37 % at ff (two-core run of 431da4b) against 10 % after three recorded attempts (note "The
drawn VCO core", section "Even tuning gain"). The row vco_static_gain, 7.45 % at ss in the CI run of
9789fbb, is met: 3.74, 0.56 and 0.28 % at tt, ss and ff in the two-core run of 431da4b, since the model reads the tuning table through
a spline and no longer takes the chord of the piece that holds the lock point (note "The model reads the
tuning table through a spline"). The project's other items in `signoff/pending`: at ss the duty row's ten
seeds gave 50.54 to 53.82 % duty, with four samples above 53 % by up to 0.82 % (`signoff sim
signoff/waimea.toml divider --corner ss` on commit 810aec2, schematic core; not rerun on the drawn
core), while sign-off runs the samples at tt alone; the PFD's overlap with the pump's gates as load; the tuning table counted before the
VCO's bank has settled, whose cause is now known (note "Why the tuning table's points drift"); the
varactor wells' junction capacitance, which neither view of the drawn core holds. The model's loop gain
at low control voltage at ff, which missed the row loop_gain_ratio on the bent plate resistors, is
mended: the charge curve is now measured with the pump driving the loaded filter, as in the loop (note
"The model's loop gain at low control voltage").

### Figures that moved with the loaded charge curve and the bent plate resistors

The CI run of c79100c (the last commit before these changes, `.ci/run` on eight cores) against the
two-core run of 431da4b. Between them each plate resistor of the VCO core
became one bent rppd (note "Bent rppd: l is the length of one stripe"), the charge curve is measured with
the pump driving the filter, the idle preset and the VCO's fitted control input in place of a held
output, the control path's fit keeps its zero and pole in the left half plane (note "The model's loop gain
at low control voltage"), the settling run keeps only the first halving stage of each divider by four
(note "Settling run step control"), and the plant cases come from the new core. Every figure is the
bench's own print, from the extracted divider and VCO core except where the row says model or fitted
stand-ins.

| Figure | c79100c, tt / ss / ff | 431da4b, tt / ss / ff |
|---|---|---|
| Highest output frequency | 4.076 / 4.109 / 4.004 GHz | 4.068 / 4.101 / 3.996 GHz |
| Least band overlap | 0.89 / 0.63 / 1.17 | 0.89 / 0.64 / 1.18 |
| Gain flatness (project row, at most 10 %) | 7.56 / 9.24 / 11.30 % | 7.53 / 9.23 / 11.37 % |
| Charge slope at the lock point over the DC current (model bench) | 1.117 / 1.086 / 1.139 | 1.057 / 1.054 / 1.043 |
| Crossover, every band and lock point (model) | 2.60-3.20 / 2.37-3.01 / 2.81-3.49 MHz | 2.53-3.06 / 2.34-2.96 / 2.65-3.23 MHz |
| Phase margin, worst (model) | 55.9 / 55.2 / 55.0 deg | 55.4 / 55.3 / 54.4 deg |
| Jitter estimate (model) | 0.295 / 0.436 / 0.218 ps | 0.298 / 0.439 / 0.224 ps |
| Lock from reset at 230, 235 and 240 MHz (model; stretch row at most 80 us) | 77.5, 75.4, 74.0 / 133.4, 75.5, 74.4 / 77.4, 75.9, 74.3 us | 77.6, 130.3, 74.2 / 133.4, 75.7, 74.3 / 77.3, 75.7, 74.1 us |
| Loop bench's band, start control and trimmed code | 8, 0.653 V, 20 / 7, 0.454 V, 21 / 7, 0.665 V, 19 | 8, 0.682 V, 21 / 7, 0.465 V, 22 / 6, 0.496 V, 19 |
| Model's loop gain over the settling run's (project row, 0.9 to 1.1) | 1.053 / 1.026 / 1.081 | 1.009 / 0.975 / 1.013 |
| Model against the settling run, 20 and 100 ps steps (row model_agreement, at most 20 %) | 4.11, 2.99 / 4.56, 4.72 / 4.60, 5.20 % | 2.30, 2.28 / 4.25, 2.54 / 2.08, 1.31 % |
| Settling run, edge offset peak to peak over the last 16 cycles (fitted stand-ins) | 4.29 / 3.90 / 4.21 ps | 4.27 / 3.57 / 4.66 ps |
| Oscillating VCO's static gain against the table's slope (project row, at most 5 %) | 3.52 / 0.15 / 2.38 % | 3.74 / 0.56 / 0.28 % |
| Phase duty over the ten samples at tt, worst | 52.74 % | 52.48 % |
| Quadrature error over the ten samples at tt (stretch row, at most 2 deg) | 1.90 to 6.28 deg (two-core run of dc2d9b0; not kept from the CI run of c79100c) | 2.05 to 4.10 deg |
| Least range margin of the core (row core_range, vco configuration) | 4.519 / 5.359 / 3.922 % | 4.519 / 5.359 / 3.742 % |
| Logic bench | 33 of 34 cases, trim_weakest_gain a listed miss | 34 of 34 cases |

At tt the model's lock at 235 MHz now needs one band move after the search, as at ss and 230 MHz, which
costs about 55 us (note "Lock time past 80 us after a band move"); the stretch row gates
nothing and stands in `signoff/pending`. The charge slope fell by 3 to 8 % in the model bench and by up to
11 % at the loop bench's lock point at ff, which lowered the crossovers and moved the loop gain ratio to
within 0.03 of 1 at every corner. The loop bench at ff now runs in band 6 at 0.496 V, and at the lowest
selectable lock point there (band 8, 0.484 V) the same bench read 1.0083 outside CI (note "The model's loop
gain at low control voltage").

### Figures that moved with one table a corner

The CI run of 0b2b324 against the two-core run of dc2d9b0, on the same drawn blocks. Between them the
range, overlap, gain flatness and varactor rows moved from the vco bench to the model bench's table of every
band at 0.26 to 0.89 V, read over 0.35 to 0.8 V, whose levels of 0.35 to 0.8 V are counted 2.4 ns later
after the start; the model reads that table. The row pump_dac_term is new. Every figure is the bench's own
print; the other rows' figures, read from both runs' tables, are the same in both.

| Figure | 0b2b324, tt / ss / ff | dc2d9b0, tt / ss / ff |
|---|---|---|
| Lowest and highest output frequency | 3.519 / 3.485 / 3.526, 4.076 / 4.109 / 4.004 GHz | 3.519 / 3.485 / 3.526, 4.076 / 4.109 / 4.004 GHz |
| Least band overlap | 0.90 / 0.64 / 1.20 | 0.89 / 0.63 / 1.17 |
| Gain flatness (project row, at most 10 %) | 7.56 / 9.23 / 10.28 % | 7.56 / 9.24 / 11.30 % |
| Varactor peak gate-to-bulk voltage (row varactor_stress, at most 1.6 V) | 1.24 / 1.15 / 1.31 V | 1.24 / 1.15 / 1.31 V, read over 0.35 to 0.8 V; 1.33 / 1.24 / 1.41 V over every level of the table, 0.26 to 0.89 V, as the bench reads it since |
| Crossover, every band and lock point | 2.63-3.14 / 2.41-3.02 / 2.74-3.42 MHz | 2.60-3.20 / 2.37-3.01 / 2.81-3.49 MHz |
| Phase margin, worst | 55.8 / 55.1 / 55.0 deg | 55.9 / 55.2 / 55.0 deg |
| Jitter estimate | 0.295 / 0.437 / 0.218 ps | 0.295 / 0.436 / 0.218 ps |
| Lock from reset, worst (stretch) | 77.6 / 133.2 / 77.0 us | 77.5 / 133.4 / 77.4 us |
| Pump DAC's crossover departure (project row pump_dac_term, at most 3 %) | | 2.70 / 2.95 / 2.32 % |
| Logic bench | 34 of 34 cases | 33 of 34 cases, trim_weakest_gain a listed miss |

The gain flatness at ff rose by a point because the drift that is left at 0.35 and 0.53 V differs when
both are counted later; the row was missed there before and stays pending (note "Model bench tuning curves
cut to the bands the figures read", section "One table a corner"). Since that run the bench reads the
varactor's peak at every level of its table, because the preset's low level lies at 0.33 V at ss and the
varactor is stressed most at the lowest control. The figures over every level in the table were read from
that run's own band files with the bench's function, not printed by a bench; the datasheet keeps the
run's printed 1.3147 V.

### Figures that moved with the drawn core

The two-core CI run of e7a70cd (schematic VCO core with estimated wire loads, extracted divider) against
the CI run of 9789fbb (both drawn blocks extracted). Every figure is the bench's own print.

| Figure | e7a70cd, tt / ss / ff | 9789fbb, tt / ss / ff |
|---|---|---|
| Lowest and highest output frequency | 3.429 / 3.390 / 3.438, 4.071 / 4.100 / 3.996 GHz | 3.519 / 3.485 / 3.526, 4.077 / 4.110 / 4.004 GHz |
| Least band overlap | 1.27 / 1.01 / 1.60 | 0.90 / 0.64 / 1.19 |
| Gain flatness (project row, at most 10 %) | 5.85 / 8.25 / 6.92 % | 7.53 / 9.21 / 10.26 % |
| Varactor peak gate-to-bulk voltage | 1.19 / 1.10 / 1.27 V | 1.24 / 1.15 / 1.31 V |
| Oscillating VCO's static gain against the table's slope (project row, at most 5 %) | 2.44 / 2.09 / 2.94 % | 1.99 / 7.45 / 1.11 % |
| Crossover, every band and lock point | 2.72-3.11 / 2.56-2.91 / 2.77-3.44 MHz | 2.64-3.23 / 2.49-2.98 / 2.81-3.48 MHz |
| Phase margin, worst | 54.5 / 54.5 / 54.1 deg | 55.7 / 55.0 / 55.0 deg |
| Jitter estimate | 0.333 / 0.484 / 0.246 ps | 0.296 / 0.441 / 0.218 ps |
| Static phase error, worst | 19.1 / 21.4 / 19.8 ps | 15.3 / 18.0 / 16.6 ps |
| Settling run: lock, gain ratio | 3.43 / 3.32 / 3.93 ps, 1.037 / 0.993 / 1.090 | 4.24 / 4.21 / 4.12 ps, 1.053 / 1.030 / 1.082 |
| Lock from reset, worst | 77.5 / 77.1 / 133.1 us | 77.5 / 133.1 / 77.3 us |
| Power, run started in lock | 27.2 mW (tt) | 27.2 mW (tt) |

The drawn core tunes less (its extracted wiring sits on the tank and on the varactors' nodes), so the
bands overlap less and the trim picks other codes; the table and the model follow it, and the rows of
the model hold.

### Figures that moved with the spline

The CI run of 9789fbb against the CI run of 0b2b324, on the same drawn core: between them the model took
to reading the tuning table through its not-a-knot spline (the plant's gain, the model's steps, the loop
bench's start voltage and the settling run's fitted oscillator), and the divider's gate resistors became
one bent rppd each, which moved the bands by about -0.6 MHz. Every figure is the bench's own print.

| Figure | 9789fbb, tt / ss / ff | 0b2b324, tt / ss / ff |
|---|---|---|
| Oscillating VCO's static gain against the table's slope (project row, at most 5 %) | 1.99 / 7.45 / 1.11 % | 3.52 / 0.15 / 2.38 % |
| Loop bench's band and start voltage | 8 at 0.652 V / 7 at 0.451 V / 7 at 0.663 V | 8 at 0.653 V / 7 at 0.454 V / 7 at 0.665 V |
| Crossover, every band and lock point | 2.64-3.23 / 2.49-2.98 / 2.81-3.48 MHz | 2.63-3.14 / 2.41-3.02 / 2.74-3.42 MHz |
| Phase margin, worst | 55.7 / 55.0 / 55.0 deg | 55.8 / 55.1 / 55.0 deg |
| Jitter estimate | 0.296 / 0.441 / 0.218 ps | 0.295 / 0.437 / 0.218 ps |
| Settling run: lock, gain ratio | 4.24 / 4.21 / 4.12 ps, 1.053 / 1.030 / 1.082 | 4.29 / 3.90 / 4.21 ps, 1.053 / 1.026 / 1.081 |
| Model against transistors, 20 and 100 ps steps | 4.06, 2.98 / 4.23, 4.89 / 4.66, 5.19 % | 4.11, 2.99 / 4.56, 4.72 / 4.60, 5.20 % |
| Lock from reset, worst | 77.5 / 133.1 / 77.3 us | 77.6 / 133.2 / 77.0 us |
| Gain flatness (project row, at most 10 %) | 7.53 / 9.21 / 10.26 % | 7.56 / 9.23 / 10.28 % |
| Quadrature error over the mismatch samples (stretch) | 1.84 to 5.42 deg | 1.90 to 6.28 deg |

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. The VCO's impulse sensitivity comes from charge kicks in one transient of the oscillating
transistor VCO at the lock point, its device noise from `.noise` at held bias points of the cycle, and the
pump, filter, reference buffer, PFD, feedback buffer and halving stages add their own `.noise`, referred
through the model's closed loop at each corner (`doc/notes/jitter_estimate.rst`). The pump's noise is
gated: its white part counts with the on-share d of the period and its flicker part with d squared. At ss
the pump (0.29 ps), the halving stages (0.25 ps) and the control path (0.18 ps) lead; the VCO's own share
is 0.09 to 0.10 ps.

![Output phase noise by source at tt, an estimate from the model](doc/phase_noise.png)

The divider bench drives the extracted divider from the oscillating transistor VCO, with the six buffers,
100 fF on each phase and 3 fF in place of the halving stages behind the feedback buffer
(note "Divider bench CPU"), at the lowest band at 0.35 V, the highest band at 0.8 V (3.39 to 4.11 GHz at
the outputs over the corners) and at 7.52 GHz at the VCO. The
ten mismatch samples are judged at the middle point alone, because three points for each sample cost over
three hours of CPU; the range ends are judged at every corner on the nominal devices. The crossover is
printed with the closed-loop -3 dB point beside it. The model takes the charge that the transistor
reference buffers, PFD and pump deliver in a reference cycle as a curve Q(dt) of the feedback's lag, from
-100 to +100 ps, at every code that the trim can give at the corner; the loop locks where Q = 0, and the
slope there, 1.09 to 1.15 times the pump's DC current over the corners, sets the crossover and the margin,
while the curve itself drives the sampled loop (`doc/notes/detector_charge_curve.rst`). The PFD and pump
were mended so that the slope stays within about 15 % of that value from -100 to +100 ps
(`doc/notes/detector_slope.rst`), and the trim constant K = 520 then gives codes 19 to 22 at tt, 19 to
23 at ss and 17 to 21 at ff on the drawn core (model bench, CI run of 438c9cd).
The logic's flow is described in `doc/notes/flow.rst`; its `make lvs` compares
nothing as installed and is left out, because sign-off judges no layout of the logic.

### Drawn divider figures

| Row or figure | Limit | tt | ss | ff | View | Run |
|---|---|---|---|---|---|---|
| Duty of the divider's own outputs at 7.36 and 7.68 GHz (row cml_duty) | 47 to 53 % | 49.99 to 50.07 | 49.98 to 50.06 | 49.99 to 50.07 | extracted divider | `signoff/cml_div2.toml`, cml bench |
| DRC errors, kit's KLayout deck | 0 | 0 | | | layout | `signoff/cml_div2.toml` |
| LVS against circuit/cml_div2.sp | match | match | | | layout | `signoff/cml_div2.toml` |
| Area | | 1219.3 um2 (27.4 by 44.5 um) | | | layout | `signoff/cml_div2.toml` |
| Wiring capacitance, extracted | | 90.8 fF (95.1 fF with the gate resistors in four segments, CI run of 9789fbb) | | | layout | `signoff/cml_div2.toml` |
| Planted fault, slave track tail on the master's clock | caught | caught by LVS | | | layout | `signoff/cml_div2.toml` |
| Smallest CML swing over the range | | 1279 mV | 944 mV | 1502 mV | extracted divider | divider bench |
| Tank load of the divider, a side | | 22.6 fF | | | extracted divider | cml_div2 bench, commit 010e348 |

### Drawn VCO core figures

From `signoff run signoff/vco.toml` in the two-core run of 431da4b (section "Sign-off budget"), which
ended SIGNOFF PASS, with each plate resistor one bent rppd. The core bench drives the extracted core with the bias block, the coil's pi model and 23 fF a
side for the divider's clock input.

| Row or figure | Limit | tt | ss | ff | View | Run |
|---|---|---|---|---|---|---|
| Least range margin beyond 7.36 and 7.68 GHz at the VCO (row core_range) | ≥ 3 % | 4.519 | 5.359 | 3.742 | extracted VCO core | `signoff/vco.toml`, core bench |
| Band 15 at 0.35 V, band 0 at 0.8 V | | 7.027, 8.120 GHz | 6.966, 8.195 GHz | 7.038, 7.967 GHz | extracted VCO core | core bench |
| DRC errors, kit's KLayout deck | 0 | 0 | | | layout | `signoff/vco.toml` |
| LVS against circuit/vco.sp | match | match | | | layout | `signoff/vco.toml` |
| Area | | 14,340 um2 (84.8 by 169.1 um) | | | layout | `signoff/vco.toml` |
| Wiring capacitance, extracted, in all | | 494.9 fF | | | layout | `signoff/vco.toml` |
| Wiring capacitance on tp and tn (18.9 fF between them), on vctrl | | 80.71 and 80.45 fF, 33.1 fF | | | layout | `signoff extract` on df9285d |
| Planted fault, n side of the tail without its drain strap | caught | caught by LVS | | | layout | `signoff/vco.toml` |
| Tank Q with the drawn wiring, coil Q 10 (hand estimate, band 6) | | about 8.2 | | | layout | note "The drawn VCO core" |

### The whole transistor loop

`make loop CORNER=<corner> EXTRACTED=1 STOP=0.8e-6` ran every block on transistors, the divider from its
layout, from the preset start at code 20 in the band and at the control voltage that the loop bench's
characterisation gives, for 0.8 us at each corner, outside CI. The runs were made on commit db8ffee; the
decks that the final commit's code writes for the same band and start voltage are the same to the byte
but for the repository's path (checked by writing each corner's deck with the final `waimea/loop.py` into
the run's own folder), and no circuit changed since. The figures are those that the bench printed, and
the ripple figures come from `python3 -m waimea.whole_plot` over the runs' `loop.txt`:

| Figure, last 16 reference cycles | tt | ss | ff |
|---|---|---|---|
| Band, start voltage | 6, 0.562 V | 6, 0.569 V | 5, 0.580 V |
| First feedback edge against its reference edge | -215.0 ps | -104.2 ps | -291.1 ps |
| Peak-to-peak edge offset (lock row, 10 ps) | 2.67 ps | 4.89 ps | 1.60 ps |
| Mean edge offset, feedback late positive | -9.03 ps | -15.69 ps | -6.68 ps |
| Power | 27.19 mW | 21.29 mW | 33.63 mW |
| vctrl mean, and its peak to peak | 0.537 V, 122.9 mV | 0.557 V, 100.5 mV | 0.542 V, 127.4 mV |
| Strongest line of vctrl's ripple | 15.04 GHz | 15.04 GHz | 15.04 GHz |
| CPU, characterisation and transient | 2963 s | 2778 s | 3073 s |

![The whole transistor loop's lock transient at three corners](doc/whole_loop_lock.png)

On the drawn VCO core, `make loop CORNER=ss EXTRACTED=1 STOP=0.5e-6` ran on commit 9789fbb (both drawn
blocks from their layouts, outside CI, one thread): band 7 from 0.451 V, first feedback edge -104.2 ps
against its reference edge, 2641 s of CPU in all. The run was cut to 0.5 us to end within this work's
time, and the loop had not settled by then: after crossing zero at 0.11 us and undershooting to
-202 ps at 0.21 us, it was relaxing through the R1 C1 tail, from -110.6 ps at 0.41 us to -67.5 ps at
0.5 us. Over its last 16 reference cycles it reads 29.9 ps peak to peak and a mean of -81.8 ps, which is
not lock in the lock row's sense (the row judges the settling run, which reads 4.21 ps at ss in the CI
run); power 21.26 mW, vctrl 0.428 V with 56 mV of ripple at 15.04 GHz. The figures come from the bench's
own print and `waimea.whole_plot` over its `loop.txt`. The schematic-core runs above locked within 0.8 us.

The loop pulls in from 350 to 900 ps within 0.15 us, undershoots by 130 to 190 ps through the filter's
zero, and settles through the R1 C1 tail; over the last 16 cycles it holds within 1.6 to 4.9 ps. The mean
offset of -6.7 to -15.7 ps is the static phase error of the transistor PFD and pump with the whole
divider's edges (the pump bench's row reads 19.2 to 21.5 ps at its worst control voltage).

vctrl's ripple is at 15.04 GHz, twice the VCO's frequency: the tank's common mode moves at twice the
oscillation, and the varactors' gates, AC-coupled to the tank and held by their bias resistors, pass it
through the varactor's control network to vctrl. It is 100 to 127 mV peak to peak at the three corners,
but it is the same through the vco bench's control source: the vco_source bench (`signoff sim
signoff/waimea.toml vco_source --corner tt` on commit 422f64f, schematic with the extracted divider) drives
band 6 at 0.537 and 0.562 V once through the tuning runs' 1 kohm from an ideal source and once through the
loop filter from an ideal source on its pump node, which at these frequencies is what the filter's C2
does. Over 6 to 12 ns the filter gives 136 and 141 mV peak to peak against 142 and 148 mV through the
resistor, a mean vctrl 1.2 mV higher, and a frequency 1.2 and 1.4 MHz lower, about 1.7 MHz lower at the
same mean vctrl: a tenth of the band step is 8.3 MHz, so the control source does not move the table.

What does move it is time. The loop locks at 0.537 V at tt where the loop bench's tuning curve puts
235 MHz at 0.562 V, 25 mV or about 10 MHz apart. The curve's points are counted 1.5 to 3.5 ns after the
VCO starts, while the bank's switch plates, held through their resistors, still drift: through the same
resistor at 0.562 V the VCO reads 7.5201 GHz at 1.5 to 3.5 ns, 7.5261 at 3.5 to 6 ns, 7.5304 at 6 to 9 ns
and 7.5324 GHz at 9 to 12 ns (read from the vco_source bench's waveforms), still rising. The loop
bench's probe, the whole loop with its pump off, finds the VCO fast as well: the feedback's period after
its second edge is 4.2442 ns at tt at the start voltage, a VCO at 7.540 GHz against the curve's 7.520. The table therefore reads 10 MHz or more low
against the settled VCO, over the plan's tenth of a band step; the fix proposed is initial conditions on
the bank's plates at their settled voltage, and it moves the table and every model figure read from it,
so it stands in `signoff/pending` (item tuning_table_settling).

The loop bench judges lock in the two-run form, because the whole transistor loop takes hours a corner
(`doc/notes/loop_runtime.rst`). The settling run holds the reference buffer, PFD, pump, filter, preset and
bias on transistors, with the pump at the code that the trim gives on its band. Its oscillator and
dividers are behavioural stand-ins, not the extracted divider: they are fitted at the corner to the VCO's
tuning curve, its control-path transfer and control-input network measured on the oscillating transistor
VCO with the extracted divider as load, and the divider delay. Its figures (lock, agreement, gain ratio)
therefore carry the view "fitted stand-ins". It starts with the feedback 0.5 ns behind the reference; after
264 cycles, when the R1 C1 tail of that start has held 64 cycles within 10 ps, a 20 ps reference step is
applied, where the small-signal gain at the lock point sets the response, and 96 cycles later a 100 ps
step. Each is compared with the model started from the run's own state, at the run's own offset held
before the first step, and the factor on the model's detector gain that best fits the 20 ps step is
printed as the gain ratio. Lock is judged over the last 16 cycles, 82 to 98 cycles after the 100 ps step. The oscillating VCO's fitted static gain is held to the tuning table's local slope, since both sides
of the comparison use that table. The run started in lock holds every block on transistors for ten
reference cycles at code 20 and must count one feedback edge a reference edge and correct its lag the
right way. Its probe, with the pump off, measures the feedback's first edges: the divider chain's first
period is 4.93, 5.25 and 4.88 ns at tt, ss and ff from its start state, against a steady 4.244, 4.247 and
4.241 ns after it. Each reference edge is placed 100 ps before its feedback edge, the first against the
first, the second against the second, and the later ones at the feedback's steady period, so that the run
starts in lock in frequency as well as in phase (a reference of 235.4 to 235.8 MHz, within the
specification's range). The offset is printed at every cycle.

The settling run's step control was chosen by a convergence study at tt (`make loop-study CORNER=tt`,
`doc/notes/settling_step_control.rst`): 10 ps with trtol=1 keeps its edges within 0.32 ps rms of the
finest run (5 ps with trtol=1) and its gain ratio within 0.005 of it, where 20 ps with the default trtol
left 1.6 ps rms and read a gain ratio of 1.21, and 20 ps with trtol=1 read 0.028 above the finest. The settling run keeps the logic's dividers by four and the whole preset, since a matched run
without them moved the held offset by 2.6 ps.

The 100 ps step response, model against the settling run, is plotted at tt and ff in
`doc/step_response_tt.png` and `doc/step_response_ff.png` (`python3 -m waimea.model step --corner <corner>
--phase-step --from <the loop bench's folder>` on the two-core CI run of e7a70cd, largest difference 4.05
and 6.22 %).

### Block rows of the project's configuration

| Row | Limit | tt | ss | ff | View | Run |
|---|---|---|---|---|---|---|
| PFD reset overlap | ≤ 200 ps | 137.7 | 190.0 | 101.1 | schematic | pfd bench |
| Pump up and down mismatch at code 20, 0.35 to 0.8 V | ≤ 5 % | 0.72 | 0.67 | 1.72 | schematic | cp bench |
| Halving stages behind the buffer at 4.1 GHz | 15.9 to 16.1 | 16.001 | 16.000 | 16.001 | schematic | tspc bench |
| CML-to-CMOS buffer start-up into 100 fF | ≤ 1 ns | 0.371 | 0.441 | 0.321 | schematic | cml2cmos bench |
| Loaded third pole of the filter | ≥ 40 MHz | 91.2 | 88.0 | 90.0 | schematic | lpf bench |
| VCO local gain against the secant, every band | ≤ 10 % | 7.53 | 9.21 | 10.26 (pending) | extracted divider and VCO core | vco bench |
| Varactor peak gate-to-bulk voltage | ≤ 1.6 V | 1.24 | 1.15 | 1.31 | extracted divider and VCO core | vco bench |
| Dump node held at the pump output, PFD and pump locked by a sampled servo, at each corner's trimmed code and control load | ≤ 25 mV | 9.4 | 12.9 | 11.6 | schematic | dump deck (note "Dump deck at each corner's trimmed code and control load") |
| Preset settling to one count of the search window | ≤ 533 ns | 260 | 335 | 202 | schematic | preset bench |
| Preset settling to one count of the gain window | ≤ 1067 ns | 727 | 905 | 578 | schematic | preset bench |

### Loop, pump and VCO figures

This table is from the two-core CI run of e7a70cd and the runs that its rows name, all on the schematic
VCO core; it was not regenerated on the drawn core (see "Figures that moved with the drawn core").

| Figure | tt | ss | ff | View | Run |
|---|---|---|---|---|---|
| Band and pump code that the trim picks for 235 MHz | 6, 14 | 6, 15 | 5, 14 | extracted divider | pump bench |
| Static gain of the oscillating VCO, fitted to its control path at the model bench's band and control | 425.7 MHz/V | 434.8 MHz/V | 417.5 MHz/V | extracted divider | model bench, plant command (`make plant-cases` on commit 00d61dd) |
| Control path of the oscillating VCO: fitted zero and pole; phase at 3 MHz and 30 MHz | 0.637, 0.827 ns; -0.21, -2.0 deg | 0.972, 1.187 ns; -0.23, -2.2 deg | 0.584, 0.773 ns; -0.21, -2.0 deg | extracted divider | model bench, plant command (`make plant-cases` on commit 00d61dd) |
| Codes the trim can give, any reference, band and lock point (K = 520) | 13 to 15 | 14 to 16 | 13 to 15 | model | model bench |
| Charge slope at the lock point over the DC current, first code | 1.127 | 1.089 | 1.151 | schematic | model bench |
| Lock point of the charge curve (feedback late), first code | 6.9 ps | 10.4 ps | 3.3 ps | schematic | model bench |
| PFD overlap in the pump bench, with the pump's gates as load | 147 ps | 191 to 206 ps | 104 to 110 ps | schematic | pump bench |
| Settling run: trimmed code | 15 | 15 | 14 | fitted stand-ins | loop bench |
| Settling run: peak-to-peak edge offset, last 16 cycles | 3.43 ps | 3.32 ps | 3.93 ps | fitted stand-ins | loop bench |
| Settling run: offset held before the first step, and over the last 16 cycles | -0.3, 6.7 ps | 7.2, 15.8 ps | -6.1, -0.9 ps | fitted stand-ins | loop bench |
| Model against the settling run after a 20 ps and a 100 ps step | 3.49, 4.05 % | 4.61, 2.17 % | 4.97, 6.22 % | model and fitted stand-ins | loop bench |
| Model's detector gain over the gain that best fits the 20 ps step (project row, 0.9 to 1.1) | 1.037 | 0.993 | 1.090 | model and fitted stand-ins | loop bench |
| Oscillating VCO's fitted static gain against the tuning table's local slope (project row, at most 5 %) | 2.44 % | 2.09 % | 2.94 % | extracted divider | loop bench |
| Run started in lock: count error, correction | 0, right way | 0, right way | 0, right way | extracted divider | loop bench |
| Run started in lock: reference at the feedback's steady period | 235.61 MHz | 235.44 MHz | 235.77 MHz | extracted divider | loop bench, probe run |
| Run started in lock: edge offset at cycles 1, 2, 6 and 11, feedback late positive | 99.7, 97.1, 85.0, 61.3 ps | 99.7, 97.2, 90.7, 69.5 ps | 99.6, 96.7, 79.7, 53.3 ps | extracted divider | loop bench |
| Power of the locked loop | ≤ 40 mW | 27.2 | | | extracted divider and VCO core | loop bench, run started in lock |
| Divider delay, tank to feedback | 578 ps | 768 ps | 445 ps | extracted divider | loop bench, probe run with the pump off |
| Jitter estimate, share of the pump and of the VCO | 0.217, 0.090 ps | 0.289, 0.102 ps | 0.162, 0.090 ps | model | model bench |

The vco bench no longer runs a control step at its lock point, since none of its figures fed a row
(`doc/notes/vco_budget.rst`, section "Control step cut from the vco bench"). Its last figures, in the CI run
of 475c329, were a gain of 425, 433 and 415 MHz/V at the lock point, a control-path phase of -0.22 and
-2.1, -0.23 and -2.2, and -0.17 and -1.7 deg at 3 and 30 MHz, and a control capacitance of the oscillating
VCO of 276, 261 and 292 fF, at tt, ss and ff. The same pair of control-step runs is made by the model bench
at its characterisation point, with no phase buffer on the divider, and by the loop bench at the settling
run's band and start control, with the six buffers. The model bench prints the fitted zero and pole of the
control path (`control path:`) and writes the measured transfer at 1, 2, 3, 10 and 30 MHz to its plant file.
The two rows above are from the plant files of `make plant-cases` on commit 00d61dd (then in
`tests/cases`, since replaced by those of 261218c): the zero and pole are those the plant command printed, and the
static gain and phase were computed from the stored transfer with `waimea.plant.fit_control_path`, the
function the loop bench uses. The loop bench prints the static gain of the oscillating VCO beside the
tuning table's local slope (`static gain of the oscillating VCO`; since 0b2b324 the slope of the table's
spline), which the row vco_static_gain judges. The control capacitance is no longer printed as one figure:
the model bench and the loop bench fit a network to the oscillating VCO's control input and print its
elements (`control input of the VCO (oscillating):`, c_direct, r_direct, c_varactor, c_couple and r_bias),
which the model and the settling run use.

### Block benches at tt

| Block | Figures | Run |
|---|---|---|
| Bias | 100.7, 101.0 and 20.2 uA out; starts 0.91 us into a 1 us supply ramp; restarts in 52 ns after en; 0.26 mW | `signoff sim signoff/waimea.toml bias --corner tt`, first loop |
| VCO | 6.86 to 8.15 GHz at the VCO, bands 0 to 15; 345 MHz/V on band 8; 1.01 V differential amplitude; 2.76 mW | `signoff sim signoff/waimea.toml vco_tt --corner tt` (bands 0, 8 and 15), commit 15c51a5 |
| CML divider and six buffers | extracted divider with the final buffers: worst phase duty 51.27 %; quadrature error 0.62 deg; swing 1297 mV; divider 4.78 mW, buffers 18.46 mW; output period over ten cycles 1.994 input periods at 6.9 and 8.2 GHz, against 2.000 with the one-stage buffers; a missed edge would move it by a tenth, and the cause of the 0.3 % was not looked into | `signoff sim signoff/waimea.toml cml_div2 --corner tt`, commit 7b8881c |
| CML-to-CMOS buffer | two stages and 8/4 um inverters: duty 51.11 %; 200 ps delay; 3.23 mW into 100 fF; first full swing 0.37 ns after the source starts | cml2cmos bench in the release run |
| PFD | overlap 138 ps; a 100 ps lag reads +100.1 ps, a lead -100.8 ps (+111 and -112 ps before the detector was settled); 0.14 mW | pfd bench in the CI run of 98a9ca4 |
| Reference buffer | 57 ps delay; 27 and 25 ps edges; 50.05 % duty | `signoff sim signoff/waimea.toml refbuf --corner tt`, first loop |
| Charge pump | 101.6 and 101.4 uA at 0.575 V and code 20; -0.08 fC a cycle with coincident 120 ps pulses; 0.31 mW | `signoff sim signoff/waimea.toml cp --corner tt`, first loop |
| Loop filter | 17.0 kohm at -31.3 deg at 3 MHz with the VCO as load; 11.94 pF in all; third pole 81.5 MHz loaded | lpf bench |
| Control preset | 0.350, 0.575 and 0.800 V; 1.72 us to settle to 1 mV into the filter; 0.26 and 0.73 us to one count | `signoff sim signoff/waimea.toml preset --corner tt`, commit 853f457 |
| Halving stages and divide by four | fed by the extracted divider and its feedback buffer: divide by 16 at 3.76, 4.1 and 4.21 GHz; 347 ps through four stages; 0.19 mW | tspc bench in the release run; `div4`, first loop |

The runs named "first loop" were made on the circuits of the first loop, which this work left unchanged
(bias, PFD, reference buffer, pump and halving stages).

### Logic

The logic bench runs 34 cocotb cases on Icarus around the sampled model, with the plant data of each corner
in `tests/cases/plant_{tt,ss,ff}.json`, and an Icarus reset test. The plant cases are those of `make
plant-cases` on f38a3e9, with the drawn divider and the VCO core with its bent plate resistors extracted
and the charge curve measured into the loaded filter, and each names its run and view. On them all 34
cases pass and no output is unknown after reset (`python3 -m waimea.logic --jobs 6`). The weakest gain
that a 230 to 240 MHz reference uses (ss, band 9, 231.42 MHz) still gives 24.66 counts, fewer than the
plan's 26, where one count moves the code by 0.8. On the plant cases of 261218c the case
trim_weakest_gain failed by 0.02 code at its weakest point (231.59 MHz, 24.74 counts, code 20 against
21.02) and was a listed miss; on these it passes, so it left `tb/misses`, where a listed case that passes counts as a failure. The count shortfall
stays in `signoff/pending` (note "Trim code more than one from K over the gain", section "The weakest
gain on the drawn core"). Cases listed in `tb/misses` run in every bench and are printed as listed
misses (`listed_misses`) that the row logic_bench does not count. The planted band-search fault (a search that steps the wrong way on a high count) made
18 of 34 cases fail when it was applied by hand to a copy; sign-off applies it in every run.

Each case runs in its own simulator process, since a process that ran many cases slowed down case after
case (midband_count_above took 30 s alone and 112 s as the eleventh case of its process). Sign-off runs the
bench with `--first-failure`: no case is started after a failure, and the cases left are printed and
counted as failed, so a clean run runs every case and the planted fault stops after its first cases. On
commit 752c2fd, with the machine shared by other runs, the clean bench took 696.8 s of CPU, and the planted
fault, applied by hand to a copy, failed lock_tt_230 and lock_tt_235 and stopped with 34 failures counted
in 75.4 s (`python3 -m waimea.logic --jobs 2 --first-failure` in both).

The model's advance now keeps its filter factors and sums the eigenvector products in numpy's own order,
and gives the same edges and state as before to the last bit. Run together on two shared cores, the clean
bench took 712.0 s of CPU on f8e8340 and 268.6 s on 03ac34e, every case passing, and the planted fault
stopped in 26.4 s. Each case's CPU is printed as `cpu_<case>_s` (note "Logic bench takes about 16 minutes
of CPU", section "Kept factors in the model").

### Crossings

Each block's shortest bench was also run outside CI at the crossings of the specification's ranges (slow and
cold, fast and hot at low supply, and the passives against the other transistor corner) by `make crossings`.
The results are in `doc/notes/crossings.rst`. On commit 7b8881c the tspc, cml2cmos and cml_div2 benches pass
at all four crossings, and the halving stages divide by 16 at 3.76, 4.1 and 4.21 GHz behind the divider at
ss and -40 C (`python3 -m waimea.crossings tspc cml2cmos cml_div2`). On commit 2dae757 the pfd, cp and dump
benches hold their rows at all four crossings (`make crossings BENCHES="pfd cp dump"`): a reset overlap of
101.3 to 189.7 ps, a pump mismatch of 0.32 to 3.10 % and a dump hold of 10.84 to 18.50 mV. The other
benches were not run at the crossings.

## Sign-off budget

A machine for CI may have two cores, where CI must end within 120 minutes, so the two-core run of a clean
`.ci/run` is held to 100 minutes and aims at 90, with no row, corner, sample, fault, view, time step or
tolerance eased. It does not fit yet: the item stands in `signoff/pending` as ci_two_core_budget. Every
bench that instances the VCO core or the divider simulates Magic's netlist. Benches share no results and
write no cache, so every figure comes from decks that its own bench simulated in that run, the planted
faults' included.

The two-core run of 431da4b: `HOME=<empty> CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a
clean clone of commit 431da4b, with a copy of the shared folder beside it, started at 23:35 UTC on
2026-12-24 on an eight-core AMD EPYC machine. For its first ten minutes one loop bench run outside CI (the
lowest lock point of the note "The model's loop gain at low control voltage") ran pinned to the other six
cores, and those cores were idle after that but for editing. It took **6484 s (108.1 minutes)** of wall
time and 12,775 s of CPU (12,684.0 s user, 90.7 s system), exit 0. cml_div2 and vco ended SIGNOFF PASS,
and waimea SIGNOFF OPEN with 32 of 33 items, only kvco_flatness failing, which is pending, and 3 of 3
faults caught. `make test` passed 724. The waimea configuration's spec check took 6057 s and its faults
98 s. The run is 8.1 minutes over the 100-minute budget, 18.1 over the 90-minute aim and 11.9 minutes
within CI's 120.

| Configuration, bench, sample set or fault | tt | ss | ff | Ten samples at tt | In all | dc2d9b0 |
|---|---|---|---|---|---|---|
| waimea: model (every block and the whole tuning table) | 1186.5 | 1167.0 | 1119.0 | | 3473 | 3531 |
| waimea: dac | 27.2 | 24.8 | 26.0 | | 78 | 72 |
| waimea: loop | 1125.1 | 1097.0 | 1316.0 | | 3538 | 3736 |
| waimea: pump | 95.7 | 118.8 | 103.1 | 955.3 | 1273 | 1390 |
| waimea: divider | 343.3 | 356.4 | 352.3 | 1272.9 | 2325 | 2563 |
| waimea: logic (no corner) | 280.1 | | | | 280 | 145 |
| waimea: flow (no corner) | 577.7 | | | | 578 | 563 |
| waimea: fault pump_dac_leg (dac bench) | 26.5 | 26.8 | 25.5 | | 79 | 77 |
| waimea: fault band_search_direction (logic, stops at its first failure) | 18.2 | | | | 18 | 15 |
| Command benches and those faults | | | | | 11,641 | 12,092 |
| Block decks, fault dump_buffer_input, cml_div2 (spec 228 s of wall time), vco (spec 45 s), `make test`, `make layout` | | | | | about 1134 | about 1071 |
| The run, summed CPU | | | | | 12,775 | 13,163 |
| The run, wall time | | | | | 6484 s (108.1 minutes) | 6667 s (111.1 minutes) |

The figures are each job's printed cpu_s, and the last lines the run's own `time`. The block decks print
no CPU, so their share is what is left of the run's CPU. The planted DAC fault fails the row pump_dac_term
at every corner in its own run (60.65, 61.43 and 59.46 % at tt, ss and ff against at most 3 %; 2.70, 2.95
and 2.32 % on the healthy pump).

Against the two-core run of dc2d9b0 the run is 3.0 minutes and 388 s of CPU shorter. What each change
did, each measured in matched runs before the next was chosen (finding 53 of the plan's design review):

- The core's plate resistors, one bent rppd each, cut the model bench's tuning deck by 7.8 % and the
  divider bench's middle run by 8.2 % in matched runs at tt (note "Bent rppd: l is the length of one
  stripe"). In the run the divider took 238 s less, the pump 117 s and the model 58 s; the model's
  tuning table took 818 to 850 s a corner.
- The settling run's dividers by four keep only their first halving stage: 629 against 680 s in a
  matched run at tt, with no figure moved by more than 0.01 ps or 0.0003 (note "Settling run step
  control", section "The dividers' second stages"). With the bent plates the loop bench took 198 s less.
- The charge curve into the loaded filter costs more than into a held output: its deck took 72 to 85 s a
  corner in the model bench and 68 to 72 s in the loop bench, against 58 to 68 s in the CI run of c79100c
  (not a matched run), about 90 s in all.
- The logic bench took 280 s against 145 s. Two of its cases, run one after the other on a quiet machine,
  took 28.3 s on the new plant cases and 21.4 s on those of 261218c, so the rise comes with the plants
  and not with the logic or its harness.

The earlier two-core runs, with their tables, are in the note "Earlier two-core runs".

What is left, and what the next changes add:

- The spec check, at 6057 s of wall time on two cores, is nearly all of the run. The decks that oscillate
  the extracted VCO core hold about 9,050 s of the CPU of a run (note "What the pairs' rf cards cost").
- Every tuning run waits out the start's drift, 5.6 ns of lead-in a band, and the divider bench 10 ns
  before its window, because the kick holds the tank's common mode at vdd/2 (note "Why the tuning table's
  points drift"). A start at the oscillating common mode, found within each bench, is the next cut; it
  moves the tuning table and every figure it feeds, and was not made in this change.
- The pairs' rf cards, which the next change adds, would cost about 6,760 s of CPU with the present 32
  fingers and 3,350 s with 16 of twice the width, 59 and 29 minutes on two cores (note "What the pairs'
  rf cards cost"). With either the run would end past CI's 120 minutes, so the decks that oscillate the
  core must be cut before the cards go in.
- The divider's and the pump's ten samples (1273 and 955 s) repeat their bench's band search.

## Drawn blocks

Two blocks are drawn, each by one klayout.db script on the kit's PCells with hand-placed wiring, and each
has a configuration of its own that checks the drawing and judges one row on the extracted block alone.
Every bench of `signoff/waimea.toml` that instances either block simulates its netlist extracted by
signoff (capacitance only); the other blocks are schematics with estimated wire loads.

### Divider

The CML divide-by-two (`layout/cml_div2.py`). The slave latch is the master's mirror image with the clocks exchanged, each latch's two halves
are mirrored about its axis, and the four outputs leave on shielded tracks of equal length. The coupling
capacitors, gate resistors and bias capacitor sit below the latches. Each gate resistor is one rppd bent
into four 10 um stripes (b = 3), hung upside down so that both its ends meet the clock plate and the ib
bus above it: one device in place of four segments, since every rppd PCell costs the benches a model
instance and a floating net of Magic's netlist (note "Bent rppd: l is the length of one stripe").

![Layout of the CML divide-by-two](doc/cml_div2_layout.png)

`signoff/cml_div2.toml` checks the drawing with the kit's KLayout DRC deck and Magic and Netgen LVS, and judges the duty of the
divider's own outputs on the extracted netlist. Its planted fault, a slave latch whose track tail takes the
master's clock phase (`tests/faults/divider_slave_clock.patch`), is caught by LVS.

### VCO core

The VCO core (`layout/vco.py`) is drawn about one vertical axis, the tp side left and the tn side right:
the tail mirror at the bottom (the tail's two halves mirrored about the mirror device), the cross-coupled
pairs in one row each in the order A B B A B A A B (common centroid and mirrored) facing each other across
the two tank tracks, then the varactors with their coupling capacitors, the fixed capacitors and the four
bank bits, the largest nearest the coil. Every tank capacitor's top plate joins its line, 4 um of
TopMetal1 and TopMetal2, which runs up its side to the coil edge at the top, where tp and tn leave at
equal length; each bank switch sits on the axis between its bit's bottom plates, and the plate resistors,
each one rppd bent into six stripes, and the band decoders stand outside the lines. The coil stays outside the cell as its pi model. The plan was
read once by a reviewer who had no part in it before drawing (design review rows 56 to 65); the drawing,
the failures met, the extracted capacitance and a hand estimate of the wiring's loss of Q are in
`doc/notes/vco_core_layout.rst`.

![Layout of the VCO core](doc/vco_layout.png)

`signoff/vco.toml` includes the locked `signoff/vco.limits.toml` and checks the drawing with the kit's
KLayout DRC deck and Magic and Netgen LVS. Its core bench (`python3 -m waimea.core`) drives the extracted
core with the bias block, the coil's pi model across tp and tn and 23 fF a side for the divider's clock
input, and prints core.range_margin_pct from band 15 at 0.35 V and band 0 at 0.8 V (the least and the most
open bank, so the range's two ends). Its planted fault, the n side half of the tail drawn without its
drain strap (`tests/faults/vco_tail_strap.patch`), is caught by LVS.

## Use

Two commands set up and exercise the project on a fresh machine; both install the Python packages they need
from `requirements.txt`:

| Command | What it does |
|---|---|
| `make test` | short tests of the measurement code |
| `make loop CORNER=tt` | the whole loop on transistors for 1.2 us at a corner, through `signoff sim` (hours) |
| `make loop-two-run CORNER=tt` | the loop bench that signoff judges: settling run and the run started in lock |
| `make loop-study CORNER=tt` | the settling run at every step control of the convergence study, judged as the loop bench judges it (about 45 minutes of CPU at tt) |
| `python3 -m waimea.whole_plot tt=DIR ss=DIR ff=DIR --label "..."` | the whole loop's figures and `doc/whole_loop_lock.png` from the folders of `make loop` runs (`build/signoff/waimea.sim.loop_whole/spec/loop_whole/<corner>`) |
| `signoff sim signoff/waimea.toml vco_source --corner tt` | the VCO at its lock band through the tuning runs' control resistor and through the loop filter |
| `make vco CORNER=tt` | every band at six control voltages with the divider as load, gain flatness, varactor stress |
| `make model CORNER=tt` | the block characterisation and the sampled loop model at a corner |
| `make plant-cases` | the model bench's plant command at tt, ss and ff, copying each corner's plant data, which names its run and view, into `tests/cases` |
| `make logic` | the cocotb bench of the logic around the model, and the Icarus reset test |
| `make crossings` | each block bench at the crossings of the specification's ranges |
| `python3 -m waimea.model step --corner ff --phase-step` | the model against the settling run after a phase step, as a PNG in `doc/` |
| `make layout` | the divide-by-two's and the VCO core's GDS in `build/layout` from `layout/cml_div2.py` and `layout/vco.py` |
| `make layout-plot` | both layouts' PNGs in `doc/` |
| `signoff sim signoff/vco.toml core --corner tt` | the drawn core's range with the coil model and the divider's load, on its extracted netlist |
| `make flow` | the control logic through the kit's stock OpenROAD flow, with slack at the slow and fast corners (about 11 minutes on four cores) |
| `make phase-noise-plot` | the model bench at tt, then `doc/phase_noise.png`, the output phase noise by source (an estimate from the model) |
| `make signoff` | the whole sign-off of the three configurations, as CI runs it |
| `make datasheet` | `doc/datasheet.md` with its tuning and lock plots, from the recorded sign-off runs in `build/signoff`; runs sign-off first where no run is there (hours) |

`make loop CORNER=zz` stops with the list of known corners. `make loop` simulates every block from its
schematic; `make loop CORNER=ss EXTRACTED=1` takes the divide-by-two and the VCO core from their layouts, and `STOP=0.6e-6`
shortens the run. Every target that simulates builds the layout first.

The project needs the machine's `signoff` command, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`,
Icarus Verilog, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, Yosys with its built-in
`read_slang`, OpenROAD with the stock flow in `$FLOW_HOME`, and Python 3.11 (cocotb,
numpy, scipy and matplotlib come from PyPI through `requirements.txt`). `signoff run` is the project's
sign-off, on three configurations: `signoff/cml_div2.toml` checks the drawn divider (DRC, LVS, extraction and
its duty on the extracted netlist), `signoff/vco.toml` the drawn VCO core (DRC, LVS, extraction and its
range on the extracted netlist), and `signoff/waimea.toml` runs every bench at the typical, slow and fast
corners and holds each figure to the specification's locked limits. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuit | one subcircuit a block, the coil model and the top level |
| bench | ngspice decks of the blocks, and the behavioural stand-ins used while closing the loop |
| rtl | the control logic in SystemVerilog, one module a file, with the package of shared constants |
| tb | the cocotb bench and the Icarus reset test of the logic |
| waimea | the model, the loop, VCO, pump, pump DAC and logic benches and their measurements (Python); `waimea/tuning.py` holds the VCO's tuning runs that the vco, model, pump, loop, divider and noise benches share, and `waimea/spice.py` the solver every deck takes and the view of the netlist that signoff hands a bench |
| layout | the klayout.db drawing scripts of the divide-by-two and the VCO core, and the script of their pictures |
| flow | the OpenROAD configuration, constraints and run script of the logic |
| signoff | the three configurations, the copied limits and the pending list |
| doc | datasheet (generated), design review, the logic's note, design notes, pins and changes tables, plots |
| tests | short tests of the measurement code, plant cases in tests/cases, planted faults in tests/faults |
