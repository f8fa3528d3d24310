| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest output frequency over every band | at most 3.68 | 3.438 | GHz | ff | 3.3899 | 3.438 | met on the schematic |
| highest output frequency over every band | at least 3.84 | 3.9961 | GHz | ff | 3.9961 | 4.1002 | met on the schematic |
| duty cycle of each phase after the buffer | at least 47, at most 53 | 52.089 | % | ss | 50.325 | 52.089 | met on the schematic |
| integrated rms jitter of the output | at most 1.5 |  | ps |  |  |  | not measured |
| time from reset to lock | at most 80 | 132.9 | us | ff | 74.01 | 132.9 | missed on the schematic (stretch) |
| reset overlap of the PFD | at most 200 | 154.56 | ps | ss | 83.043 | 154.56 | met on the schematic |
