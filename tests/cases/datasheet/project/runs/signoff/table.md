| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS-7 errors (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Far-end eye height (transistors) | at least 40 | 53.521 | mV | ss | 53.521 | 53.521 | met on the schematic |
| Energy per bit (transistors) | at most 0.8 | 0.19892 | pJ/bit | tt | 0.19892 | 0.19892 | met on the schematic |
| Model against lane | at most 20 | 40.59 | % | ss | 2.81 | 40.59 | missed on the schematic |
| Pull-up impedance (transistors) | at least 45, at most 55 | 48.85 | ohm | ss | 48.85 | 51.67 | met on the schematic |
| Cold training, long channel (model) | at most 50 | 10.586 | us | ss | 6.746 | 10.586 | met on the schematic |
| Failed logic cases | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Derate of the flow | at least 5 |  | % |  |  |  | not measured |
| Estimated error rate (model) | at most -12 | -132.89 | log10 | ss | -189.32 | -132.89 | met on the schematic (stretch) |
| Pull-up impedance, slow process at -40 C (transistors) | at least 45, at most 55 | 48.36 | ohm | ss temp=-40 | 48.36 | 49.41 | met on the schematic |
