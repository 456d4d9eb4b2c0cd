| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS-7, 16 Gb/s, long channel, typical corner: errors (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS-7, 16 Gb/s, long channel, typical corner: bits compared (transistors) | at least 127 | 134 | bits | tt | 134 | 134 | met on the schematic |
| PRBS-7, 16 Gb/s, long channel, trained taps: errors (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS-7, 16 Gb/s, long channel, trained taps: bits compared per corner (transistors) | at least 127 | 133 | bits | ss | 133 | 134 | met on the schematic |
| Far-end eye height at the termination, long channel, trained taps (transistors) | at least 40 | 53.392 | mV | ss | 53.392 | 53.392 | met on the schematic |
| Far-end eye width at the termination, long channel, trained taps (transistors) | at least 0.4 | 0.712 | UI | ss | 0.712 | 0.712 | met on the schematic |
| Energy from the CMOS 2:1 stage to the pads, clock buffers and Vs rail included (transistors) | at most 0.8 | 0.19909 | pJ/bit | tt | 0.19909 | 0.19909 | met on the schematic |
| Link model against the transistor lane: far-end eye height, same bits and codes | at most 20 | 40.93 | % | ss | 2.918 | 40.93 | missed on the schematic |
| Differential swing into 100 ohm with FFE off (transistors) | at least 0.34 | 0.41109 | V | ss | 0.41109 | 0.41109 | met on the schematic |
| Pull-up impedance at mid-swing after calibration, mismatch seeds included (transistors) | at least 45, at most 55 | 51.673 | ohm | ff | 48.85 | 51.673 | met on the schematic |
| Pull-down impedance at mid-swing after calibration, mismatch seeds included (transistors) | at least 45, at most 55 | 50.637 | ohm | ss | 49.99 | 50.637 | met on the schematic |
| Post-cursor de-emphasis at the largest post code (transistors) | at least 9 | 10.7 | dB | ss | 10.7 | 10.7 | met on the schematic |
| Largest de-emphasis step between adjacent post codes (transistors) | at most 1 | 0.92065 | dB | ss | 0.92065 | 0.92065 | met on the schematic |
| Smallest de-emphasis step between adjacent post codes: none falls (transistors) | at least 0 | 0.28001 | dB | ss | 0.28001 | 0.28001 | met on the schematic |
| Wake from electrical idle, codes held, to within 10% of final swing (transistors) | at most 4 | 0.091642 | ns | ss | 0.091642 | 0.091642 | met on the schematic |
| Training from wake with stored codes, short channel (model) | at most 2 | 0.686 | us | ff | 0.43 | 0.686 | met on the schematic |
| Training from wake with stored codes, long channel (model) | at most 2 | 0.43 | us | tt | 0.43 | 0.43 | met on the schematic |
| Training from cold, calibration included, short channel (model) | at most 50 | 10.33 | us | ss | 7.77 | 10.33 | met on the schematic |
| Training from cold, calibration included, long channel (model) | at most 50 | 10.586 | us | ss | 6.746 | 10.586 | met on the schematic |
| Failed cases of the logic's self-checking bench, loops closed around the model | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Cases run: cold and warm training on each channel, a reference outside the calibration range, registers, PRBS with an injected error | at least 7 | 23 | cases | tt | 23 | 23 | met |
| Output bits unknown after reset (Icarus) | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow corner, 5% derate | at least 0 | 0.00508 | ns | tt | 0.00508 | 0.00508 | met |
| Worst hold slack of the routed logic, slow corner, 5% derate | at least 0 | 0.05441 | ns | tt | 0.05441 | 0.05441 | met |
| Worst setup slack of the routed logic, fast corner, 5% derate | at least 0 | 0.1071 | ns | tt | 0.1071 | 0.1071 | met |
| Worst hold slack of the routed logic, fast corner, 5% derate | at least 0 | 0.01801 | ns | tt | 0.01801 | 0.01801 | met |
| Violations of the routed logic in the router's check | at most 0 | 0 | markers | tt | 0 | 0 | met |
| On-chip variation derate applied when the slacks were timed | at least 5 | 5 | % | tt | 5 | 5 | met |
| Estimated error rate, long channel, at the model's stated jitter and noise (model) | at most -12 | -132.89 | log10 | ss | -189.32 | -132.89 | met on the schematic (stretch) |
| PRBS-7 at 20 Gb/s through the long channel: errors (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic (stretch) |
| PRBS-7 at 20 Gb/s through the long channel: bits compared (transistors) | at least 127 | 136 | bits | tt | 136 | 137 | met on the schematic (stretch) |
| Main to post tap lag at the pads, worst over both main-bit states, rising and falling (transistors) | at most 2 | 1.6418 | ps | ff | 0.95008 | 1.6418 | met on the schematic |
| Driver's own capacitance on a pad with its pull-up on, AC at 6 GHz (transistors) | at most 270 | 166.53 | fF | ss | 166.53 | 166.53 | met on the schematic |
| Driver's own capacitance on a pad with its pull-down on, AC at 6 GHz (transistors) | at most 270 | 90.017 | fF | ss | 90.017 | 90.017 | met on the schematic |
| Idle common-mode offset of txp from vs/2, keeper against the leakage of every off leg (transistors) | at least -10, at most 10 | -5.1082 | mV | ss | -5.1082 | -5.1082 | met on the schematic |
| Idle common-mode offset of txn from vs/2, keeper against the leakage of every off leg (transistors) | at least -10, at most 10 | -5.1082 | mV | ss | -5.1082 | -5.1082 | met on the schematic |
| Pull-up impedance at mid-swing after calibration, mismatch cases included, slow process at -40 C (transistors) | at least 45, at most 55 | 48.36 | ohm | ss temp=-40 | 48.36 | 49.413 | met on the schematic |
| Pull-down impedance at mid-swing after calibration, mismatch cases included, slow process at -40 C (transistors) | at least 45, at most 55 | 50.494 | ohm | ss temp=-40 | 49.815 | 50.494 | met on the schematic |
| Wake from electrical idle, codes held, slow process at -40 C (transistors) | at most 4 | 0.084163 | ns | ss temp=-40 | 0.084163 | 0.084163 | met on the schematic |
