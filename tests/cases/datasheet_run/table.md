| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset after calibration, gain 32, inputs at REF through the Hall plate model, typical corner (whole circuit) | at most 200 | 27.112 | uV | tt | 27.112 | 27.112 | met |
| Offset after calibration for every mismatch sample (model fed each sample's transistor offset, gain, pole, weights and comparator offset) | at most 200 |  | uV |  |  |  | not measured |
| Input-referred noise at 10 kHz, gain 32, from .noise on the schematic (an estimate: ngspice has no periodic noise analysis) | at most 35 | 48.789 | nV/rtHz | ff_hot | 34.497 | 48.789 | missed (stretch) |
| Worst offset change at -40 and 125 C with the code held from a 27 C calibration, every mismatch sample at the typical corner (op-amp as follower through the reset switches) | at most 100 | 57.358 | uV | tt sample 1 | 17.811 | 314.05 | measured (stretch) |
