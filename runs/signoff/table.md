| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS-7, 16 Gb/s, long channel, typical corner: errors (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS-7, 16 Gb/s, long channel, typical corner: bits compared (transistors) | at least 127 | 134 | bits | tt | 134 | 134 | met on the schematic |
| PRBS-7, 16 Gb/s, long channel, trained taps: errors (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS-7, 16 Gb/s, long channel, trained taps: bits compared per corner (transistors) | at least 127 | 133 | bits | ss | 133 | 134 | met on the schematic |
| Far-end eye height at the termination, long channel, trained taps (transistors) | at least 40 | 82.234 | mV | ss | 82.234 | 82.234 | met on the schematic |
| Far-end eye width at the termination, long channel, trained taps (transistors) | at least 0.4 | 0.848 | UI | ss | 0.848 | 0.848 | met on the schematic |
| Energy from the CMOS 2:1 stage to the pads, clock buffers and Vs rail included (transistors) | at most 0.8 | 0.21909 | pJ/bit | tt | 0.21909 | 0.21909 | met on the schematic |
| Link model against the transistor lane: far-end eye height, same bits and codes | at most 20 | 1.475 | % | ss | 0.5728 | 1.475 | met on the schematic |
| Differential swing into 100 ohm with FFE off (transistors) | at least 0.34 | 0.41109 | V | ss | 0.41109 | 0.41109 | met on the schematic |
| Pull-up impedance at mid-swing after calibration, mismatch seeds included (transistors) | at least 45, at most 55 | 51.673 | ohm | ff | 48.85 | 51.673 | met on the schematic |
| Pull-down impedance at mid-swing after calibration, mismatch seeds included (transistors) | at least 45, at most 55 | 50.637 | ohm | ss | 49.99 | 50.637 | met on the schematic |
| Post-cursor de-emphasis at the largest post code (transistors) | at least 9 | 10.693 | dB | ss | 10.693 | 10.693 | met on the schematic |
| Largest de-emphasis step between adjacent post codes (transistors) | at most 1 | 0.90411 | dB | ss | 0.90411 | 0.90411 | met on the schematic |
| Smallest de-emphasis step between adjacent post codes: none falls (transistors) | at least 0 | 0.28152 | dB | ss | 0.28152 | 0.28152 | met on the schematic |
| Wake from electrical idle, codes held, to within 10% of final swing (transistors) | at most 4 | 0.1119 | ns | ss | 0.1119 | 0.1119 | met on the schematic |
| Training from wake with stored codes, short channel (model) | at most 2 | 0.43 | us | tt | 0.43 | 0.43 | met on the schematic |
| Training from wake with stored codes, long channel (model) | at most 2 | 0.43 | us | tt | 0.43 | 0.43 | met on the schematic |
| Training from cold, calibration included, short channel (model) | at most 50 | 9.434 | us | ff | 8.026 | 9.434 | met on the schematic |
| Training from cold, calibration included, long channel (model) | at most 50 | 7.582 | us | ss | 7.292 | 7.582 | met on the schematic |
| Failed cases of the logic's self-checking bench, loops closed around the model | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Cases run: cold and warm training on each channel, a reference outside the calibration range, registers, PRBS with an injected error | at least 7 | 39 | cases | tt | 39 | 39 | met |
| Output bits unknown after reset (Icarus) | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow corner, 5% derate | at least 0 | 0.0048 | ns | tt | 0.0048 | 0.0048 | met |
| Worst hold slack of the routed logic, slow corner, 5% derate | at least 0 | 0.05399 | ns | tt | 0.05399 | 0.05399 | met |
| Worst setup slack of the routed logic, fast corner, 5% derate | at least 0 | 0.10677 | ns | tt | 0.10677 | 0.10677 | met |
| Worst hold slack of the routed logic, fast corner, 5% derate | at least 0 | 0.01917 | ns | tt | 0.01917 | 0.01917 | met |
| Violations of the routed logic in the router's check | at most 0 | 0 | markers | tt | 0 | 0 | met |
| On-chip variation derate applied when the slacks were timed | at least 5 | 5 | % | tt | 5 | 5 | met |
| Estimated error rate, long channel, at the model's stated jitter and noise (model) | at most -12 | -40 | log10 | tt | -40 | -40 | met on the schematic (stretch) |
| PRBS-7 at 20 Gb/s through the long channel: errors (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic (stretch) |
| PRBS-7 at 20 Gb/s through the long channel: bits compared (transistors) | at least 127 | 135 | bits | ss | 135 | 137 | met on the schematic (stretch) |
| Main to post tap lag at the pads, worst over both main-bit states, rising and falling (transistors) | at most 2 | 0.45585 | ps | ff | 0.18667 | 0.45585 | met on the schematic |
| Main to post tap lag at the pads with every wire load doubled, worst over both main-bit states, rising and falling (transistors) | at most 2 | 0.95823 | ps | ss wl=2 | 0.95823 | 0.95823 | met on the schematic |
| Replica against the driver's pull-up and pull-down at equal codes, worst over codes 0, 40, 81, 160 and 255, dV/dI and V/I (transistors) | at most 1 | 0.092538 | % | tt | 0.092538 | 0.092538 | met on the schematic |
| Driver's own capacitance on a pad with its pull-up on, AC at 6 GHz (transistors) | at most 270 | 166.69 | fF | ss | 166.69 | 166.69 | met on the schematic |
| Driver's own capacitance on a pad with its pull-down on, AC at 6 GHz (transistors) | at most 270 | 90.015 | fF | ss | 90.015 | 90.015 | met on the schematic |
| Idle common-mode offset of txp from vs/2, keeper against the leakage of every off leg (transistors) | at least -10, at most 10 | -5.1038 | mV | ss | -5.1038 | -5.1038 | met on the schematic |
| Idle common-mode offset of txn from vs/2, keeper against the leakage of every off leg (transistors) | at least -10, at most 10 | -5.1038 | mV | ss | -5.1038 | -5.1038 | met on the schematic |
| Serial pairs' window offsets: each 4:1 mux window's mean differential crossing against the ideal clock grid, less the mean of the four windows, worst pair (transistors) | at least -1, at most 1 | -0.0247 | ps | tt | -0.0247 | 0.0185 | met on the schematic |
| Serial pairs' duty distortion: mean rising less mean falling differential crossing against the ideal clock grid, worst pair (transistors) | at least -1.5, at most 1.5 | -0.0077 | ps | ss | -0.0077 | -0.0013 | met on the schematic |
| Serial pairs' data dependence: crossings less their window and direction mean, largest peak to peak of a window and direction, every five-bit stream history, worst pair (transistors) | at most 2 | 0.1168 | ps | ss | 0.034 | 0.1168 | met on the schematic |
| Serial pairs' data dependence: crossings less their window and direction mean, rms over every edge of a pair, worst pair (transistors) | at most 0.7 | 0.0385 | ps | ss | 0.0071 | 0.0385 | met on the schematic |
| Cold and warm training runs that did not end done, noise seeds 1 to 48 on each channel, slicer at each code's best phase and held at -6/64 to +4/64 UI from the pulse's peak (model) | at most 0 | 0 | runs | tt | 0 | 0 | met on the schematic |
| Longest cold training over the same seeds and slicer phases, a run not done counted at the model's limit of 100 us (model) | at most 50 | 10.202 | us | ff | 8.7 | 10.202 | met on the schematic |
| Longest warm training from wake with stored codes over the same seeds and slicer phases, a run not done counted at the model's limit of 100 us (model) | at most 2 | 1.198 | us | tt | 1.07 | 1.198 | met on the schematic |
| Largest distance of a trained post code from the code of the widest worst-case eye at the slicer's phase, over the same seeds and phases (model) | at most 2 | 2 | codes | ss | 1 | 2 | met on the schematic |
| Cold training, idle and warm training on the short channel, slicer at each code's best phase, noise seeds 1 to 1000: runs that did not end done (model) | at most 0 | 0 | runs | tt | 0 | 0 | met on the schematic |
| Longest warm training from wake with stored codes over the same 1000 seeds, a run not done counted at the model's limit of 100 us (model) | at most 2 | 1.454 | us | tt | 0.942 | 1.454 | met on the schematic |
| Far-end eye height on the link model's worst-case sequence, long channel, trained taps (transistors) | at least 40 | 80.752 | mV | ss | 80.752 | 80.752 | met on the schematic |
| Errors on the link model's worst-case sequence, long channel, trained taps (transistors) | at most 0 | 0 | bits | ss | 0 | 0 | met on the schematic |
| Every bit of the worst-case sequence compared after the lead-in, 1 or 0 (transistors) | at least 1 | 1 | flag | ss | 1 | 1 | met on the schematic |
| Link model against the transistor lane: far-end eye height on the worst-case sequence, same bits and codes | at most 20 | 0.7745 | % | ss | 0.7745 | 0.7745 | met on the schematic |
| Pull-up impedance at mid-swing after calibration, mismatch cases included, slow process at -40 C (transistors) | at least 45, at most 55 | 48.36 | ohm | ss temp=-40 | 48.36 | 49.413 | met on the schematic |
| Pull-down impedance at mid-swing after calibration, mismatch cases included, slow process at -40 C (transistors) | at least 45, at most 55 | 50.494 | ohm | ss temp=-40 | 49.815 | 50.494 | met on the schematic |
| Wake from electrical idle, codes held, slow process at -40 C (transistors) | at most 4 | 0.10355 | ns | ss temp=-40 | 0.10355 | 0.10355 | met on the schematic |
