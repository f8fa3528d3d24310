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

RESULTS_TABLE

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
