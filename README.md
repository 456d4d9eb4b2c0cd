# espalier-tx

espalier-tx is a 16 Gb/s NRZ transmitter slice for the SerDes ports of a switch ASIC, designed
at transistor level on the ASAP7 predictive FinFET models (nmos_lvt and pmos_lvt, l = 20 nm). The
logic supplies 8-bit words at 2 GHz for a main and a post tap. Each tap is serialised by CMOS
latch-muxes at 2 GHz and a quarter-rate 4:1 mux with pulsed windows, and a low-swing push-pull
driver with NMOS pull-up and pull-down legs in triode runs from a 0.45 V rail (Vs) with a 200 pF
on-die bypass. The driver is 64 equal units per side; a post code k from 0 to 22 moves k units to
the inverted previous bit, so the post-cursor weight is k/64 and the impedance does not change.
Binary trim legs set the pull-up and pull-down impedance to 50 ohm.

```
 logic (SystemVerilog)                     slice (SPICE, transistors)                          bench
 PRBS 32b @500M -> 2:1 @1G -> 2:1 @2G --dm[7:0]--> 4 latch-mux 2:1 -> 4:1 pulsed mux --+
                                   \---dp[7:0]--> 4 latch-mux 2:1 -> 4:1 pulsed mux --+--> FFE select, pre-driver -> 64-unit driver
                                                                                              | txp/txn, pads 200 fF
        ck2i, ck2q (2 GHz), ck4p0/90/180/270 (4 GHz) -> clock buffers                         v
                                                      vs: 1 nH, 0.2 ohm, 200 pF     channel -> pads 200 fF -> 2 x 50 ohm, slicer
```

## Results

Every figure below is from ngspice on the schematic (transistors) unless the source column says
otherwise. Runs are recorded under runs/.

| Figure | Value | Run | Corner | Source |
|---|---|---|---|---|
| PRBS-7 bits compared, long channel | 158 | `make lane CORNER=tt CHANNEL=long` (runs/lane_tt_long.txt) | tt | schematic |
| Errors | 0 | same | tt | schematic |
| Far-end eye height | 75.9 mV | same | tt | schematic |
| Far-end eye width | 0.78 UI | same | tt | schematic |
| Energy, 2:1 stage to pads, clocks and Vs | 0.345 pJ/bit | same | tt | schematic |
| Short channel: bits, errors, eye height, width | 177, 0, 117.9 mV, 0.74 UI | `make lane CORNER=tt CHANNEL=short` (runs/lane_tt_short.txt) | tt | schematic |
| Lane at ss, codes of tt: bits, errors | 157, 0 | `signoff run signoff/tx.toml` (lane at ss) | ss | schematic |
| Lane at ss, codes of tt: eye height, width | 16.7 mV (unmet, 40), 0.49 UI | same | ss | schematic |
| Lane at ss, trim codes of ss (109, 112): eye height, width | 22.0 mV, 0.54 UI | bench/lane.sh on the ss header (runs/lane_ss_long_sscodes.txt) | ss | schematic |
| Lane at ff, codes of tt: bits, errors | 158, 0 | `signoff run signoff/tx.toml` (lane at ff) | ff | schematic |
| Lane at ff, codes of tt: eye height, width | 100.9 mV, 0.80 UI | same | ff | schematic |
| Post code | 22 | `POST_CODES="10 14 18 22" signoff sim signoff/tx.toml lane --corner tt` (runs/lane_post_sweep_tt.txt) | tt | schematic |
| Trim codes (pull-up, pull-down) | 80, 81 | `make drvtrim CORNER=tt` (runs/drvtrim_tt.txt) | tt | schematic |
| Pull-up, pull-down impedance (dV/dI at vs/2) | 50.1, 50.0 ohm | same | tt | schematic |
| Serialiser windows, setup and hold of each at least | 59, 53, 56 ps | `make sertiming CORNER=tt` (ss, ff); runs/sertiming_tt.txt, _ss, _ff | tt, ss, ff | schematic |
| Word arrival window after the ck2i edge | -117 to +233 ps (ss: -118 to +220 ps) | same | tt, ff (ss) | schematic |
| Channel loss at 8 GHz (short, long) | 4.00, 14.00 dB | `make test` (test-channel) | none | channel model |

The lane runs at ss and ff in `signoff run` as well, with the trim and post codes found at tt.
It is error-free at all three corners, but the eye at ss is 16.7 mV high against 40 mV; that row
stays on the pending list until calibration and training supply per-corner codes. The specification's rows that are not met yet, and the parts
not built yet, are listed in signoff/pending.

## Commands

    make lane CORNER=tt CHANNEL=long    # transistor lane: bits sent, errors, far-end eye, eye plot
    make test                           # unit tests, channel checks, RTL lint and self-checks
    make check                          # the landing check: tools, tests, signoff run, pending list

`make check` is the test command of the project, and `.ci/run` runs it after installing the
packages it needs. Other targets: `make tables` (gm/ID and FO4 tables), `make sertiming` (the
serialiser timing bench), `make drvtrim` (driver impedance and trim codes), `make channel-plot`.

## Tools

The project needs `signoff`, the sign-off command of this machine. `make check` runs
`signoff run signoff/tx.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45
with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with read_slang, g++
and, from Debian, libfftw3-dev, doctest-dev and gnuplot-nox.

## Tree

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits |
| bench/ | ngspice benches and their scripts, channels, far end, clocks |
| rtl/ | SystemVerilog: PRBS generator and checker, serialiser |
| tools/ | C++: tables, channel check, words and PWL sources, eye and energy measurement |
| tables/ | generated gm/ID and FO4 tables (`make tables`) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, plots |
| runs/ | recorded runs |
