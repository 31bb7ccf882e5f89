| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Deck row | at most 200 | 44.1 | uV | tt | 44.1 | 44.1 | met |
| Model row | at most 200 |  | uV |  |  |  | not measured |
| Stretch row | at most 35 | 48.7 | nV/rtHz | ff_hot | 34.3 | 48.7 | missed (stretch) |
