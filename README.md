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
joins them. The coil is a pi model with Q = 10, the one element outside the kit.

## Results

Every figure below is from the schematic: each block's hand-written subcircuit with the kit's junction
areas and estimated wire loads. No figure comes from the model or an extracted layout yet, because neither
exists. The specification rows come from `signoff run signoff/waimea.toml`; the block rows of the project's
own configuration come from the same run; the rest name their bench.

### Specification rows

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest output frequency, every band, 0.35 to 0.8 V | ≤ 3.68 GHz | 3.457 | 3.426 | 3.466 | vco bench |
| Highest output frequency | ≥ 3.84 GHz | 4.110 | 4.163 | 4.020 | vco bench |
| Least overlap of adjacent bands | ≥ 0.333 step | 1.00 | 0.98 | 0.93 | vco bench |
| Lock at typical, peak-to-peak edge offset, last 16 cycles | ≤ 10 ps | 1.63 | | | loop bench, settling run |
| Lock at every corner | ≤ 10 ps | 1.63 | no figure (settling run 1.43) | 2.20 | loop bench, settling run |
| Power of the locked loop | ≤ 40 mW | 18.7 | | | loop bench, run started in lock (22.9 at ff, not a row) |

The loop bench judges lock in the two-run form, because the whole transistor loop takes hours a corner
(`doc/notes/loop_runtime.rst`). The settling run holds the reference buffer, PFD, pump, filter, preset and
bias on transistors and the oscillator and dividers behavioural, fitted at the corner to the VCO's own
tuning curve, its control-input capacitance and the divider delay measured on transistors. It starts with
the feedback 0.5 ns behind the reference. The run started in lock holds every block on transistors for ten
reference cycles and must count one feedback edge a reference edge and correct its lag the right way; it
did both at tt and ff. At ss the CML-to-CMOS buffer starts toggling late, the run started in lock loses a
feedback edge and the bench exits without a figure, so lock_corners stays in the pending list.

Every other row of the specification is open and listed in `signoff/pending`: the model rows (bandwidth,
phase margin, jitter, lock time), the pump rows (spur, static phase error), the divider rows (duty cycle,
quadrature), the model agreement and the logic and flow rows.

### Block rows of the project's configuration

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PFD reset overlap | ≤ 200 ps | 113.8 | 154.6 | 83.0 | pfd bench |
| Pump up and down mismatch at code 20, 0.35 to 0.8 V | ≤ 5 % | 0.72 | 0.67 | 1.72 | cp bench |
| Halving stages behind the buffer at 4.1 GHz, from two output periods | 15.9 to 16.1 | 16.000 | 15.999 | 16.000 | tspc bench |

### Loop runs at tt

| Figure | Value | Run |
|---|---|---|
| Start offset of the settling run | 500 ps (feedback late) | loop bench |
| Static offset after settling | -1.8 ps | loop bench, settling run |
| Run started in lock: feedback edges against reference edges | equal, 10 of 10 | loop bench |
| Run started in lock: offset at the second edge and at the end | 833 ps, 542 ps | loop bench |
| Divider delay, tank to feedback | 659 ps | loop bench, probe run |
| Control-input capacitance of the VCO | 395 fF | loop bench |
| CPU time of the loop bench | 1601 s, of which 590 s VCO characterisation (ff 1612 s) | loop bench |
| Whole loop on transistors for 0.6 us: peak-to-peak edge offset, last 16 cycles | 2.24 ps | whole run |
| Whole run: start offset, static offset at the end | -191 ps (feedback early), -7.9 ps | whole run |
| Whole run: power, vctrl at the end | 18.6 mW, 0.614 V | whole run |
| Whole run: CPU time | 6062 s, of which 5511 s the 0.6 us transient | whole run |

The whole run is `python3 -m waimea.loop --whole --stop 0.6e-6` in the environment that `signoff sim`
gives the loop_whole bench at tt, on the circuits of commit e2f4297 (the later commits change no device).
It stops at 0.6 us rather than the 1.2 us of `make loop`, because 1.2 us takes about three hours and the
settling run holds the edge offset within 10 ps peak-to-peak from 350 ns on. Every block in it is on
transistors, and it reached lock from the divider's preset count with no stand-in of any kind.

### Block benches at tt

| Block | Figures | Run |
|---|---|---|
| Bias | 100.7, 101.0 and 20.2 uA out; starts 0.91 us into a 1 us supply ramp; restarts in 52 ns after en; 0.26 mW | `signoff sim signoff/waimea.toml bias --corner tt` |
| VCO | 6.92 to 8.21 GHz at the VCO, bands 0 to 15; 345 MHz/V on band 8; 1.02 V differential amplitude; 2.73 mW | `signoff sim signoff/waimea.toml vco_tt --corner tt` (bands 0, 8 and 15) |
| CML divider and six buffers | duty 51.4 to 51.6 %; quadrature error 0.63 deg; swing 1128 mV; 15.0 mW | `signoff sim signoff/waimea.toml cml_div2 --corner tt` |
| CML-to-CMOS buffer | duty 50.4 %; 275 ps delay; 2.1 mW into 100 fF | `signoff sim signoff/waimea.toml cml2cmos --corner tt` |
| PFD | overlap 114 ps; a 100 ps lag reads +111 ps, a lead -112 ps; 0.06 mW | `signoff sim signoff/waimea.toml pfd --corner tt` |
| Reference buffer | 57 ps delay; 27 and 25 ps edges; 50.05 % duty | `signoff sim signoff/waimea.toml refbuf --corner tt` |
| Charge pump | 101.6 and 101.4 uA at 0.575 V; -0.08 fC a cycle with coincident 120 ps pulses; 0.31 mW | `signoff sim signoff/waimea.toml cp --corner tt` |
| Loop filter | 15.7 kohm at -39.0 deg at 3 MHz with the VCO as load; third pole 35 MHz loaded, 90 MHz alone | `signoff sim signoff/waimea.toml lpf --corner tt` |
| Control preset | 0.350, 0.575 and 0.800 V; 1.83 us to settle to 1 mV into the filter | `signoff sim signoff/waimea.toml preset --corner tt` |
| Halving stages and divide by four | divide by 16 at 3.76 and 4.1 GHz; 350 ps through four stages; 0.19 mW | `signoff sim signoff/waimea.toml tspc --corner tt`, `div4` |

Every block bench above was run once at tt on the files as committed.

## Use

Two commands set up and exercise the project on a fresh machine; both install the Python packages they
need from `requirements.txt`:

| Command | What it does |
|---|---|
| `make test` | short tests of the measurement code |
| `make loop CORNER=tt` | the whole loop on transistors for 1.2 us at a corner, through `signoff sim` (hours) |
| `make loop-two-run CORNER=tt` | the loop bench that signoff judges: settling run and the run started in lock |
| `make vco CORNER=tt` | every band at 0.35 and 0.8 V with the divider as load |
| `make signoff` | the whole sign-off, as CI runs it |

`make loop CORNER=zz` stops with the list of known corners. `make loop EXTRACTED=1` stops, because the
divider has no layout yet.

The project needs the machine's `signoff` command, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`,
and Python 3.11. `signoff run signoff/waimea.toml` is the project's sign-off: it runs every bench at the
typical, slow and fast corners and holds each figure to the specification's locked limits. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuit | one subcircuit a block, the coil model and the top level |
| bench | ngspice decks of the blocks, and the behavioural stand-ins used while closing the loop |
| waimea | the loop and VCO benches and their measurements (Python) |
| signoff | the configuration, the copied limits and the pending list |
| doc | design review and design notes |
| tests | short tests of the measurement code |
