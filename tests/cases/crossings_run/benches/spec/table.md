| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mixer-input voltage over half the source EMF, lowest from 3.1 to 10.6 GHz (transistors) | at least 10 | 16.83 | dB | slow_hot | 16.83 | 16.83 | met on the schematic |
| input reflection at the pad, highest from 3.1 to 10.6 GHz, pad included (transistors) | at most -7 | -9.3573 | dB | slow_hot | -9.3573 | -9.3573 | met on the schematic |
