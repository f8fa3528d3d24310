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

## Drawn divider

The CML divide-by-two is the one drawn block (`layout/cml_div2.py`, a klayout.db script on the kit's
PCells). The slave latch is the master's mirror image with the clocks exchanged, each latch's two halves
are mirrored about its axis, and the four outputs leave on shielded tracks of equal length. The coupling
capacitors, gate resistors and bias capacitor sit below the latches.

![Layout of the CML divide-by-two](doc/cml_div2_layout.png)

Every bench of `signoff/waimea.toml` that instances the divider simulates its netlist extracted by signoff
(capacitance only); the other blocks are schematics with estimated wire loads. `signoff/cml_div2.toml`
checks the drawing with the kit's KLayout DRC deck and Magic and Netgen LVS, and judges the duty of the
divider's own outputs on the extracted netlist. Its planted fault, a slave latch whose track tail takes the
master's clock phase (`tests/faults/divider_slave_clock.patch`), is caught by LVS.

## Results

Each figure says where it comes from: the schematic (each block's hand-written subcircuit with the kit's
junction areas and estimated wire loads) or the model (the sampled loop model, fed by schematic simulations
at the same corner). No figure comes from an extracted layout yet, because the divider is not drawn. Unless
a row names another run, the figures come from one `signoff run signoff/waimea.toml` on a clean clone of
commit 0620480 (the run that `.ci/run` makes, started at 23:12 on 2026-12-20; the spec check took 57 minutes
beside other runs). Later commits raised the gain settle count, refreshed the logic bench's plant cases and
lengthened time-outs; they change no circuit.

### Specification rows

| Row | Limit | tt | ss | ff | View | Run |
|---|---|---|---|---|---|---|
| Lowest output frequency, every band, 0.35 to 0.8 V | ≤ 3.68 GHz | 3.430 | 3.392 | 3.439 | schematic | vco bench |
| Highest output frequency | ≥ 3.84 GHz | 4.073 | 4.104 | 3.998 | schematic | vco bench |
| Least overlap of adjacent bands | ≥ 0.333 step | 1.27 | 1.01 | 1.59 | schematic | vco bench |
| Loop bandwidth (crossover) after trim, every selectable band and lock point | 2.0 to 4.0 MHz | 2.90 to 3.45 | 3.14 to 3.55 | 2.84 to 3.53 | model | model bench |
| Phase margin after trim, worst | ≥ 50 deg | 53.6 | 51.9 | 54.2 | model | model bench |
| Integrated jitter, 10 kHz to 100 MHz | ≤ 1.5 ps | not built | | | | |
| Reference spur at the trimmed current | ≤ -42 dBc | -93.0 | -92.2 | -94.2 | schematic | pump bench |
| Static phase error, 0.35 to 0.8 V, worst magnitude | ≤ 50 ps | 7.9 | 8.4 | 4.7 | schematic | pump bench |
| Static phase error over 10 mismatch samples | ≤ 50 ps | 17.4 (worst sample) | | | schematic | pump bench |
| Duty cycle after the buffer, extracted divider | 47 to 53 % | not built | | | | |
| Power of the locked loop | ≤ 40 mW | 17.8 | | | schematic | loop bench, run started in lock |
| Lock at typical, peak-to-peak edge offset, last 16 cycles | ≤ 10 ps | 1.51 | | | schematic | loop bench, settling run |
| Lock at every corner | ≤ 10 ps | 1.51 | 1.47 | 1.09 | schematic | loop bench, settling run |
| Model against transistors, phase step | ≤ 20 % | 8.55 (ss 6.69, ff 8.50) | | | model and schematic | loop bench |
| Logic bench failures | 0 | 0 | | | RTL around the model | logic bench |
| Unknown outputs after reset | 0 | 0 | | | RTL | logic bench |
| Lock from reset at 230, 235, 240 MHz (stretch) | ≤ 80 us | 76.4, 74.7, 73.2 | 76.3, 74.7, 73.2 | 76.3, 74.6, not printed | model | model bench (ff at 240 MHz: below) |
| Quadrature error (stretch) | ≤ 2 deg | not built | | | | |

At ff the model bench printed its bandwidth, margin and first two lock times and was then stopped at its
30-minute limit, so sign-off counted that run as giving no value; the ff figures above are the ones it
printed, and the model bench runs that wrote the plant cases, on the same commit, printed the same. The
limit is now 60 minutes. With the final settle counts the model's lock time on the ff plant case is 77.4,
75.7 and 74.1 us at 230, 235 and 240 MHz (`waimea.model.lock_time` on `tests/cases/plant_ff.json`, commit
3cebcf6). The crossover is printed with the closed-loop -3 dB point beside it (4.97 to 6.01
MHz at tt). The model counts the charge that the transistor PFD and pump deliver per unit of phase error,
which is 1.64, 1.81 and 1.53 times the pump's DC current at tt, ss and ff (`doc/notes/loop_gain_pulse.rst`),
so the trim constant K is 390 and the trimmed codes are 10 and 11. The flow rows (routing, setup and hold
slack of the logic) are not built yet. Every open row stands in `signoff/pending` with its reason.

The loop bench judges lock in the two-run form, because the whole transistor loop takes hours a corner
(`doc/notes/loop_runtime.rst`). The settling run holds the reference buffer, PFD, pump, filter, preset and
bias on transistors and the oscillator and dividers behavioural, fitted at the corner to the VCO's tuning
curve, its control-path transfer and control-input network measured on the oscillating transistor VCO, and
the divider delay. It starts with the feedback 0.5 ns behind the reference, and after 64 locked cycles a 100
ps reference step is applied and compared with the model started from the run's own state. The run started
in lock holds every block on transistors for ten reference cycles and must count one feedback edge a
reference edge and correct its lag the right way.

The step response at ff, model against the settling run, is plotted in `doc/step_response_ff.png`
(`python3 -m waimea.model step --corner ff --phase-step` on commit 1ecd7fa, 8.5 % largest difference).

### Block rows of the project's configuration

| Row | Limit | tt | ss | ff | View | Run |
|---|---|---|---|---|---|---|
| PFD reset overlap | ≤ 200 ps | 113.8 | 154.6 | 83.0 | schematic | pfd bench |
| Pump up and down mismatch at code 20, 0.35 to 0.8 V | ≤ 5 % | 0.72 | 0.67 | 1.72 | schematic | cp bench |
| Halving stages behind the buffer at 4.1 GHz | 15.9 to 16.1 | 16.000 | 15.999 | 16.000 | schematic | tspc bench |
| CML-to-CMOS buffer start-up into 100 fF | ≤ 1 ns | 0.352 | 0.434 | 0.299 | schematic | cml2cmos bench |
| Loaded third pole of the filter | ≥ 40 MHz | 81.5 | 78.3 | 78.3 | schematic | lpf bench |
| VCO local gain against the secant, every band | ≤ 10 % | 5.95 | 8.17 | 7.02 | schematic | vco bench |
| Varactor peak gate-to-bulk voltage | ≤ 1.6 V | 1.19 | 1.10 | 1.27 | schematic | vco bench |
| Dump node held at the pump output | ≤ 25 mV | 9.3 | 13.0 | 10.9 | schematic | pump bench |
| Preset settling to one count of the search window | ≤ 533 ns | 260 | 335 | 202 | schematic | preset bench, commit 853f457 |
| Preset settling to one count of the gain window | ≤ 1067 ns | 727 | 905 | 578 | schematic | preset bench, commit 853f457 |

### Loop, pump and VCO figures

| Figure | tt | ss | ff | View | Run |
|---|---|---|---|---|---|
| Band and pump code that the trim picks for 235 MHz | 6, 11 | 6, 11 | 5, 10 | schematic | pump bench |
| VCO gain at the lock point | 424 MHz/V | 436 MHz/V | 415 MHz/V | schematic | vco bench |
| Control-path transfer at 3 MHz and 30 MHz | -0.20, -2.0 deg | -0.23, -2.2 deg | -0.21, -2.0 deg | schematic | vco bench |
| Control capacitance of the oscillating VCO | 277 fF | 263 fF | 290 fF | schematic | vco bench |
| Pulse gain of the PFD and pump | 1.641 | 1.805 | 1.526 | schematic | model bench |
| Pump current at 0.575 V, trimmed code (up, down) | 58.0, 57.9 uA | 48.1, 48.0 uA | 64.1, 63.9 uA | schematic | pump bench |
| PFD overlap in the pump bench | 121 ps | 165 ps | 88 ps | schematic | pump bench |
| Settling run: peak-to-peak edge offset, last 16 cycles | 1.51 ps | 1.47 ps | 1.09 ps | schematic | loop bench |
| Settling run: static offset after settling | -0.3 ps | 6.2 ps | -3.0 ps | schematic | loop bench |
| Model against the settling run after a 100 ps step | 8.55 % | 6.69 % | 8.50 % | model and schematic | loop bench |
| Run started in lock: count error, correction | 0, right way | 0, right way | 0, right way | schematic | loop bench |
| Run started in lock: offset at the second edge and at the end | 765, 319 ps | 1640, 1062 ps | 451, 95 ps | schematic | loop bench |
| Power of the locked loop | 17.8 mW | 13.0 mW | 22.2 mW | schematic | loop bench, run started in lock |
| Divider delay, tank to feedback | 587 ps | 782 ps | 445 ps | schematic | loop bench, probe run |
| CPU time of the loop bench | 1332 s | 1297 s | 1246 s | | loop bench |
| CPU time: vco, model, pump benches | 1054, 1353, 418 s | 1026, 1316, 520 s | 1073, timed out, 414 s | | the benches |

### Block benches at tt

| Block | Figures | Run |
|---|---|---|
| Bias | 100.7, 101.0 and 20.2 uA out; starts 0.91 us into a 1 us supply ramp; restarts in 52 ns after en; 0.26 mW | `signoff sim signoff/waimea.toml bias --corner tt`, first loop |
| VCO | 6.86 to 8.15 GHz at the VCO, bands 0 to 15; 345 MHz/V on band 8; 1.01 V differential amplitude; 2.76 mW | `signoff sim signoff/waimea.toml vco_tt --corner tt` (bands 0, 8 and 15), commit 15c51a5 |
| CML divider and six buffers | duty 50.32 to 50.33 %; quadrature error 0.03 deg; swing 1123 mV; 14.2 mW | `signoff sim signoff/waimea.toml cml_div2 --corner tt`, commit 7c3f0e4 |
| CML-to-CMOS buffer | duty 49.7 %; 191 ps delay; 2.0 mW into 100 fF; first full swing 0.35 ns after the source starts | cml2cmos bench |
| PFD | overlap 114 ps; a 100 ps lag reads +111 ps, a lead -112 ps; 0.06 mW | `signoff sim signoff/waimea.toml pfd --corner tt`, first loop |
| Reference buffer | 57 ps delay; 27 and 25 ps edges; 50.05 % duty | `signoff sim signoff/waimea.toml refbuf --corner tt`, first loop |
| Charge pump | 101.6 and 101.4 uA at 0.575 V and code 20; -0.08 fC a cycle with coincident 120 ps pulses; 0.31 mW | `signoff sim signoff/waimea.toml cp --corner tt`, first loop |
| Loop filter | 17.0 kohm at -31.3 deg at 3 MHz with the VCO as load; 11.94 pF in all; third pole 81.5 MHz loaded | lpf bench |
| Control preset | 0.350, 0.575 and 0.800 V; 1.72 us to settle to 1 mV into the filter; 0.26 and 0.73 us to one count | `signoff sim signoff/waimea.toml preset --corner tt`, commit 853f457 |
| Halving stages and divide by four | divide by 16 at 3.76 and 4.1 GHz; 350 ps through four stages; 0.19 mW | `signoff sim signoff/waimea.toml tspc --corner tt`, `div4`, first loop |

The runs named "first loop" were made on the circuits of the first loop, which this work left unchanged
(bias, PFD, reference buffer, pump and halving stages).

### Logic

The logic bench runs 34 cocotb cases on Icarus around the sampled model, with the plant data of each corner
in `tests/cases/plant_{tt,ss,ff}.json` (written by `make plant-cases` from the model bench), and an Icarus
reset test. Every case passed and no output was unknown after reset, in that run and again on the final
plant cases and settle counts (`signoff sim signoff/waimea.toml logic`, commit 3cebcf6 with the new plant
cases, 728 s of CPU). The planted band-search fault (a search that steps the wrong way on a high count) made
18 of 34 cases fail when it was applied by hand to a copy; sign-off applies it in every run.

### Crossings

Each block's shortest bench was also run outside CI at the crossings of the specification's ranges (slow and
cold, fast and hot at low supply, and the passives against the other transistor corner) by `make crossings`.
The results and what failed are in `doc/notes/crossings.rst`.

## Use

Two commands set up and exercise the project on a fresh machine; both install the Python packages they need
from `requirements.txt`:

| Command | What it does |
|---|---|
| `make test` | short tests of the measurement code |
| `make loop CORNER=tt` | the whole loop on transistors for 1.2 us at a corner, through `signoff sim` (hours) |
| `make loop-two-run CORNER=tt` | the loop bench that signoff judges: settling run and the run started in lock |
| `make vco CORNER=tt` | every band at six control voltages with the divider as load, gain flatness, control path |
| `make model CORNER=tt` | the block characterisation and the sampled loop model at a corner |
| `make plant-cases` | the model bench at tt, ss and ff, copying each corner's plant data into `tests/cases` |
| `make logic` | the cocotb bench of the logic around the model, and the Icarus reset test |
| `make crossings` | each block bench at the crossings of the specification's ranges |
| `python3 -m waimea.model step --corner ff --phase-step` | the model against the settling run after a phase step, as a PNG in `doc/` |
| `make layout` | the divide-by-two's GDS in `build/layout` from `layout/cml_div2.py` |
| `make layout-plot` | the layout's PNG in `doc/` |
| `make signoff` | the whole sign-off of both configurations, as CI runs it |

`make loop CORNER=zz` stops with the list of known corners. `make loop` simulates every block from its
schematic; `make loop CORNER=ss EXTRACTED=1` takes the divide-by-two from its layout, and `STOP=0.6e-6`
shortens the run. Every target that simulates builds the layout first.

The project needs the machine's `signoff` command, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`,
Icarus Verilog, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, and Python 3.11 (cocotb,
numpy, scipy and matplotlib come from PyPI through `requirements.txt`). `signoff run` is the project's
sign-off, on two configurations: `signoff/cml_div2.toml` checks the drawn divider (DRC, LVS, extraction and
its duty on the extracted netlist), and `signoff/waimea.toml` runs every bench at the typical, slow and fast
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
| waimea | the model, the loop, VCO, pump and logic benches and their measurements (Python) |
| layout | the divide-by-two's klayout.db drawing script and the script of its picture |
| signoff | the two configurations, the copied limits and the pending list |
| doc | design review, the logic's note, design notes and plots |
| tests | short tests of the measurement code, plant cases in tests/cases, planted faults in tests/faults |
