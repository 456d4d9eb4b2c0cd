# espalier-tx

espalier-tx is a 16 Gb/s NRZ transmitter slice for the SerDes ports of a switch ASIC, designed
at transistor level on the ASAP7 predictive FinFET models (nmos_lvt and pmos_lvt, l = 20 nm). The
logic supplies 8-bit words at 2 GHz for a main and a post tap. Each tap is serialised by CMOS
latch-muxes at 2 GHz and a static quarter-rate 4:1 mux on window pulses that the clock buffers
form once per phase, and a low-swing push-pull
driver with NMOS pull-up and pull-down legs in triode runs from a 0.45 V rail (Vs) with a 200 pF
on-die bypass. The driver is six segments of 41, 1, 2, 4, 8 and 8 units; a post code k from 0 to
23 moves k units to the inverted previous bit, so the post-cursor weight is k/64 and the impedance
does not change. One base and eight binary trim legs per segment and side set the pull-up and
pull-down impedance to 50 ohm. A replica of the legs and a StrongARM comparator calibrate the trim
against an external 50 ohm resistor, and the logic (SystemVerilog) runs the calibration, trains
the post code against a far-end slicer and holds the registers. A C++ link model wraps the
Verilated logic and takes its tables from ngspice at the same corner.

```
 logic (SystemVerilog)                     slice (SPICE, transistors)                          bench
 PRBS 32b @500M -> 2:1 @1G -> 2:1 @2G --dm[7:0]--> 4 latch-mux 2:1 -> 4:1 static mux --+
                                   \---dp[7:0]--> 4 latch-mux 2:1 -> 4:1 static mux --+--> FFE select, pre-driver -> 64-unit driver
                                                                                              | txp/txn, pads 200 fF
        ck2i, ck2q (2 GHz), ck4p0/90/180/270 (4 GHz) -> clock buffers                         v
                                                      vs: 1 nH, 0.2 ohm, 200 pF     channel -> pads 200 fF -> 2 x 50 ohm, slicer
```

## Results

Figures are from ngspice on the schematic (transistors) unless the source column says otherwise.
No analog block is drawn on this kit, so only the logic's flow figures come from a routed layout
with extracted parasitics. Codes are those
that calibration and training found at the same corner: the logic's SAR on the replica and
comparator tables, and cold training on the model's lane. Runs are recorded under runs/.

### The lane: PRBS-7 through the long channel

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Bits compared, errors | 134, 0 | 133, 0 | 134, 0 | schematic |
| Far-end eye height (specification: 40 mV at ss) | 89.1 mV | 82.2 mV | 96.8 mV | schematic |
| Far-end eye width (specification: 0.40 UI at ss) | 0.84 UI | 0.85 UI | 0.84 UI | schematic |
| Energy, 2:1 stage to pads, clocks and Vs | 0.219 pJ/bit | 0.211 pJ/bit | 0.237 pJ/bit | schematic |
| Vs ripple over the compared bits | 5.1 mV | 4.3 mV | 7.6 mV | schematic |
| Trim codes, post code | 81, 81, 21 | 115, 113, 21 | 50, 51, 20 | calibration and training on the model |
| Model's eye height on the same bits and codes | 88.6 mV | 81.0 mV | 96.1 mV | model on the slice's own edges (schematic tables) |
| Model against lane (specification: within 20%) | 0.57% | 1.48% | 0.75% | |
| Model's Vs ripple | 4.9 mV | 3.9 mV | 7.3 mV | model on schematic tables |
| CPU of the lane after its tables; of its tables | 5.8; 4.6 min | 5.7; 4.4 min | 6.1; 4.8 min | |

The figures are those of the lane bench in the clean-clone run of `.ci/run` on commit 5530249
(runs/lane_C_long.txt, doc/eye_C_long.png, the rows in runs/signoff/values.csv); `make lane
CORNER=C CHANNEL=long` runs it at one corner. The lane takes a supply for each CMOS block, so it
also gives the energy of the clock buffers, the serialiser taps, the pre-drivers and the driver
legs apart (doc/datasheet.rst). The model rows come from the link model on the lane's own bits and
codes, built from the slice's own rising and falling steps and edge placement table at the same
corner. The first 4:1 mux moved each edge by up to 5 ps with the data, and the eye at ss was
53.4 mV, 40.9% under the model's; the static mux took the eye at ss to 79.6 mV on the same bits
(doc/failures.rst, Serialiser and Lane), and the model from the slice's edges agrees with the
lane within 1.5% at every corner.

### Driver, calibration and serialiser

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| Calibrated trim codes (pull-up, pull-down) | 81, 81 | 115, 113 | 50, 51 | `make model-bench CORNER=C` (runs/model_bench_*.txt) | schematic tables, logic's SAR in the model |
| Pull-up impedance, nine mismatch cases (dV/dI at vs/2) | 49.8 to 50.5 ohm | 48.9 to 49.6 ohm | 50.9 to 51.7 ohm | `signoff run signoff/tx.toml` in `.ci/run` (runs/signoff/values.csv); `make zout CORNER=C` runs one corner | schematic |
| Pull-down impedance, nine mismatch cases | 50.0 to 50.4 ohm | 50.1 to 50.6 ohm | 50.0 to 50.6 ohm | same | schematic |
| Swing into 100 ohm, FFE off | | 0.411 Vppd | | same; `make swing CORNER=ss` (runs/swing_ss.txt) | schematic |
| Driver's own pad capacitance, pull-up on and pull-down on | | 167, 90 fF | | same | schematic |
| De-emphasis at mid-bit, code 23 | | 10.69 dB | | same; `make deemph CORNER=ss` (runs/deemph_ss.txt) | schematic |
| Largest and smallest step between codes | | 0.90, 0.28 dB | | same | schematic |
| Wake from idle, codes held; at -40 C | | 0.112 ns; 0.104 ns | | `signoff run signoff/tx.toml` in `.ci/run` (runs/signoff/values.csv); `make wake CORNER=ss` runs it | schematic |
| Idle common-mode offset of each pad | | -5.10 mV | | same | schematic |
| Main to post tap skew at the pads | 0.34 ps | 0.19 ps | 0.46 ps | `make skew CORNER=C` (runs/skew_*.txt) | schematic |
| Replica against driver, worst over codes 0 to 160 | 0.093% | 0.103% | 0.076% | `make replica CORNER=C` (runs/replica_*.txt) | schematic |
| Comparator offset before the swap, worst case; resolution | 30.5 mV; 0.0625 mV | 33.2 mV; 0.0625 mV | | `make cmp CORNER=C` (runs/cmp_*.txt) | schematic |
| Serialiser: bits through both taps, errors; window pulse | 40, 0; 101.8% | 40, 0; 101.3% | 40, 0; 102.2% | `make sertiming CORNER=C` (runs/sertiming_*.txt) | schematic |
| Serialiser: least setup and hold at the 4:1 mux windows | 60.4, 56.4 ps | 51.5, 59.5 ps | 66.3, 53.6 ps | same | schematic |
| Serial nets: 10-90% rise and fall; single-ended duty distortion | 9.6, 9.0 ps; -0.54 ps | 14.6, 13.3 ps; 0.50 ps | 6.6, 6.4 ps; -1.08 ps | same | schematic |
| Word arrival window after the ck2i rising edge | -117 to +233 ps | -117 to +221 ps | -117 to +234 ps | same | schematic |
| Serial pairs' crossings: window offset; duty distortion | 0.117; -0.003 ps | 0.019; -0.007 ps | -0.028; 0.011 ps | `make seredge CORNER=C` (runs/seredge_*.txt) | schematic |
| Serial pairs' crossings: data dependence, peak to peak and rms | 0.089, 0.025 ps | 0.111, 0.037 ps | 0.099, 0.033 ps | same | schematic |
| Clock buffers' phase error against their inputs | 0.48 ps | 0.32 ps | 0.35 ps | same | schematic |
| Channel loss at 8 GHz (short, long) | 4.00, 14.00 dB | | | `make test` (test-channel) | channel model |

### Training and the link model

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| Cold training, short and long channel | 8.03, 7.29 us | 8.79, 7.58 us | 9.43, 7.29 us | `make model-bench CORNER=C` (runs/model_bench_C.txt); the rows run in `signoff run signoff/tx.toml` in `.ci/run` | model on schematic tables |
| Warm training, short and long channel | 0.43, 0.43 us | 0.43, 0.43 us | 0.43, 0.43 us | same | model on schematic tables |
| Trained post code, short and long channel | 7, 21 | 8, 21 | 7, 20 | same | model on schematic tables |
| Training over noise seeds 1 to 48 and seven slicer phases, both channels: runs not done of 1344; longest cold run; longest warm run; largest distance from the best code | 0; 8.70 us; 1.20 us; 1 | 0; 10.14 us; 1.07 us; 2 | 0; 10.20 us; 1.20 us; 1 | same | model on schematic tables |
| Wake sweep, short channel, noise seeds 1 to 1000: runs not done of 2000; longest warm run from wake with stored codes; longest cold run | 0; 1.45 us; 8.54 us | 0; 1.45 us; 9.56 us | 0; 0.94 us; 9.43 us | same | model on schematic tables |
| Statistical eye, long channel, at 1e-12: height; width (1 mV rms noise, 0.625 ps rms slicer jitter, the slice's edges) | 64.4 mV; 0.659 UI | 57.6 mV; 0.648 UI | 70.4 mV; 0.657 UI | `make model-bench CORNER=C` (runs/model_bench_C.txt) | model on schematic tables |
| Statistical eye, long channel, at 1e-15: height; width | 61.6 mV; 0.633 UI | 54.9 mV; 0.621 UI | 67.6 mV; 0.632 UI | same | model on schematic tables |
| Noise-free eye, long channel: PRBS-31, 1e6 bits; worst case, every cursor at its worst sign | 76.6; 70.5 mV | 69.0; 63.9 mV | 80.8; 76.4 mV | same | model on schematic tables |
| Estimated error rate, long channel (log10, floored at -40; the estimate before the floor) | -40 (-263.6) | -40 (-218.9) | -40 (-291.4) | same; the bathtub from the same statistical eye in `make bathtub CORNER=C CHANNEL=long` (runs/bathtub_C_long.txt, doc/bathtub_C_long.png) | model on schematic tables |
| Worst-case sequence on the transistor lane: bits, errors; eye; model on the same bits; model's worst-case eye at its own phase | | 49, 0; 80.1 mV; 80.1 mV; 67.1 mV | | `signoff sim signoff/tx.toml lane_worst --corner ss` (runs/lane_worst_ss.txt, doc/eye_worst_ss.png) | schematic, model |
| Model run time, 1e6 bits, short channel | 1.0 s | | | `make model CHANNEL=short` (runs/model_short_tt.txt) | model |
| Logic bench: cases, failures, unknown outputs after reset | 39, 0, 0 | | | `signoff sim signoff/tx.toml logic` (runs/logic_bench.txt) | Verilated RTL, ideal blocks |

### Wire loads doubled

No analog block is drawn on this kit, so the layout step is a study in which every estimated wire
load is doubled (wl = 2). `make wireload` runs every transistor bench again at the corners of its
rows, on codes from calibration and training on the model at wl = 2, and records each run under
runs/wireload/. The margin of every row at wl = 1 and wl = 2 is tabulated in the datasheet,
[doc/datasheet.rst](doc/datasheet.rst), which `make datasheet` generates from the recorded runs.

The first figure of each pair is from the lane, skew, serialiser and edge records at wl = 1
(runs/lane_C_long.txt, runs/skew_C.txt, runs/sertiming_C.txt, runs/seredge_C.txt); the second
from `make wireload` (runs/wireload/BENCH_C.txt). All are from the schematic.

| Figure at wl = 1 and wl = 2 (schematic) | tt | ss | ff |
|---|---|---|---|
| Far-end eye height, long channel, PRBS-7 | 89.1, 88.9 mV | 82.2, 79.6 mV (codes given) | 96.8, 96.2 mV |
| Energy per bit | 0.219, 0.242 pJ | 0.211, 0.236 pJ (codes given) | 0.237, 0.257 pJ |
| Main to post tap skew (project budget 2 ps) | 0.34, 0.19 ps | 0.19, 0.96 ps | 0.46, 0.28 ps |
| Serial pairs' data dependence, peak to peak (project budget 2 ps) | 0.089, 0.071 ps | 0.111, 0.242 ps | 0.099, 0.225 ps |
| Least setup and hold at the 4:1 mux windows (budget 20 ps at ss) | 60.4, 57.0 ps; 56.4, 57.3 ps | 51.5, 45.5 ps; 59.5, 61.6 ps | 66.3, 64.4 ps; 53.6, 54.1 ps |

Every transistor row holds at wl = 2: no errors at any corner, pull-up and pull-down impedance
from 48.36 to 51.67 ohm over the nine mismatch cases (ss at -40 C included), swing 0.411 Vppd,
the driver's own pad capacitance 179 and 93 fF, de-emphasis 10.65 dB with a largest step of
0.83 dB and a smallest of 0.21 dB, replica against driver 0.092% at tt, wake 0.135 ns at ss
(0.126 ns at -40 C), the serial pairs' window offsets within 0.07 ps and duty distortion
within 0.02 ps. The pre-driver's segments are built from one unit stage, so each segment's wire
load grows with its units and the main to post skew stays under 1 ps at wl = 2 (at wl = 2 the
first pre-driver gave 5.88 ps at ss; doc/failures.rst, Wire loads).

On the model from the slice's edges, cold and warm training at ss with wl = 2 end done on both
channels (runs/wireload/model_ss.txt); on the model before it they ended on the lock time-out on
the long channel (doc/failures.rst, Cold training at ss with doubled wire loads). The model
bench's seed sweep at wl = 2 ends every run done at tt and ff, and leaves 64 of its 1344 runs not
done at ss, all on the long channel with the slicer held 6/64 UI before the pulse's peak, where the
eye at post code 0 is too closed for the checker to lock: 32 of the 48 cold runs end on the lock
time-out before any preset opens it, and the warm runs after them do not end done either (runs/wireload/model_ss.txt, signoff/pending). The wake
sweep at wl = 2 ends all its 2000 runs done at each corner, the longest warm run 1.07, 1.45 and
1.45 us at tt, ss and ff (runs/wireload/model_C.txt). The ss lanes of the study are design runs on the codes that calibration found and the model's best post code
(`PU_CODE=115 PD_CODE=113 POST_CODE=21`, named in each record's command). The worst-case lane at
ss and wl = 2 gave 54 bits, 0 errors and 67.2 mV, the model 63.4 mV on the same bits
(runs/wireload/lane_worst_ss.txt). The model against the lane on PRBS-7 was 1.0% at tt, 3.3% at
ss and 0.6% at ff at wl = 2 (runs/wireload/lane_*.txt).

### The logic's flow and its output window

The logic (tx_top) goes through the PDK's stock OpenROAD flow (OpenROAD-flow-scripts, platform
asap7) by one script, flow/run.sh, with flow/config.mk and the SDC flow/tx_top.sdc beside it. The
flow bench times the routed database with its extracted parasitics at the slow and the fast
Liberty corner, one corner at a time, with a 5% derate on cells and nets. The SDC holds the dm and
dp outputs to the window in which the latch-muxes take a word, -116 to +220 ps after the ck2i
rising edge (the ss window of the serialiser timing bench rounded inward), each bit against its
own capture edge. `make lane-window` then runs the ss lane with
the words arriving at the earliest and at the latest time that the routed logic gives.

| Figure | Value | Run | Source |
|---|---|---|---|
| Cells, area | 10319, 1309 um2 | `make flow` (runs/flow.txt, doc/flow_layout.png) | routed layout, extracted parasitics |
| Worst setup and hold slack, slow corner, 5% derate | +4.8 ps, +54.0 ps | same | routed layout, extracted parasitics |
| Worst setup and hold slack, fast corner, 5% derate | +106.8 ps, +19.2 ps | same | routed layout, extracted parasitics |
| Violations after detailed routing | 0 | same | routed layout |
| dm and dp arrival after the ck2i rising edge, both corners | 73.9 to 195.2 ps | same | routed layout, extracted parasitics |
| Lane at ss, words arriving at 73.9 ps: PRBS-7 bits, errors, eye | 134, 0, 82.3 mV, 0.84 UI | `make lane-window` (runs/lane_window_ss_early.txt) | schematic |
| Lane at ss, words arriving at 195.2 ps: PRBS-7 bits, errors, eye | 136, 0, 82.3 mV, 0.85 UI | same (runs/lane_window_ss_late.txt) | schematic |

The worst setup path is the serialiser's last stage into dm1 at the slow corner. Its flops are
reset asynchronously, which in this library leaves only the single-strength DFFASRHQNx1
(doc/failures.rst, Logic flow).

### 20 Gb/s (stretch)

The same circuits run at 20 Gb/s with the clocks at 2.5 and 5 GHz, on trim codes from calibration
and a post code from cold training on the model at 20 Gb/s (the lane20 bench in the clean-clone
run of `.ci/run` on commit aa44a80; `make lane20 CORNER=C` runs one corner; runs/lane20_C_long.txt,
doc/eye20_C_long.png, schematic, long channel, PRBS-7).

| Figure | tt | ss | ff |
|---|---|---|---|
| Bits compared, errors | 136, 0 | 135, 0 | 137, 0 |
| Far-end eye height and width | 58.0 mV, 0.81 UI | 51.4 mV, 0.84 UI | 64.0 mV, 0.82 UI |
| Energy per bit | 0.202 pJ | 0.193 pJ | 0.220 pJ |
| Trim codes, post code | 81, 81, 23 | 115, 113, 23 | 50, 51, 23 |
| Model's eye height on the same bits and codes | 58.8 mV | 50.3 mV | 65.0 mV |

On the first 4:1 mux the eye at ss was 3.4 mV, nearly closed by the serialiser's data-dependent
jitter (doc/failures.rst, Lane at 20 Gb/s).

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project; its row, or the
check named, must then fail.

| Fault | Patch | Caught by |
|---|---|---|
| The 1-unit post segment takes the 2-unit segment's select | tests/faults/drv_post_select.patch | deemphasis_step at ss (largest step 2.49 dB on the patched copy) |
| The post-code update of the FFE loop moves against its sign | tests/faults/ffe_post_sign.patch | logic_failures (the training cases) |
| The replica's PU1 base resistor written a decade low | tests/faults/replica_base_slip.patch | train_cold_long: calibration ends in cal_fail at every corner |
| The true mux node of the latch-mux left without its wire load | tests/faults/wire_load_missing.patch | the netlist check, `make netcheck` |

The error rate is an estimate from the model's statistical eye with the Gaussian noise and jitter
stated, the slice's own edges and the Vs ripple left out; it is not a measured rate. The lane's eye
on the worst-case sequence is taken at the phase that suits that sequence best (0.544 UI against
0.624 UI on PRBS-7 at ss), which is why it lies above the model's worst-case eye at the phase of its
statistical eye (doc/failures.rst, Worst-case lane at the sequence's own phase). The specification's rows that are not met yet, and the parts
not built yet, are listed in signoff/pending. The figures at the crossed corners (ss at -40 C, ff
at 105 C and low supply, and both with the passives spread the other way) are recorded in
runs/crossed_*.txt; the cases that first failed there and were mended (zout and wake at ss and
-40 C) are held as rows of signoff/tx.toml.

## Commands

    make lane CORNER=ss CHANNEL=long    # transistor lane on trained codes: bits, errors, eye, model eye
    make test                           # unit tests, channel checks, RTL lint and self-checks
    make check                          # the landing check: tools, tests, signoff run, pending list

`make check` is the test command of the project, and `.ci/run` runs it after installing the
packages it needs; `make` itself installs the missing Debian packages of the build. The tools
are compiled on every core (a second make with `-j` and the core count) unless make is given a
`-j` of its own, and the bench targets still run one at a time. Other
targets, each recording its figures under runs/: `make model CHANNEL=short` (1e6 bits of PRBS-31
after cold training on the model), `make train` (cold and warm training on both channels, with
doc/train_C.png), `make train-seeds` (the model bench's training sweep over noise seeds and
slicer phases), `make model-bench`, `make wake`, `make swing`, `make deemph`, `make zout`,
`make skew`, `make replica`, `make cmp`, `make sertiming` (the serialiser timing bench),
`make seredge` (the serial pairs' edges against the ideal clock grid),
`make tables` (gm/ID and FO4 tables), `make bathtub` (the model's statistical eye across the
UI, doc/bathtub_C_long.png), `make lane-worst` (the transistor lane on the model's worst-case
sequence, doc/eye_worst_C.png) and `make channel-plot`; each takes `CORNER=tt|ss|ff`. `make wireload`
runs the wire-load study and `make datasheet` writes doc/datasheet.rst from the recorded runs;
`make netcheck` (part of `make test`) checks that every local net of the cells carries its wire
load. `make flow` runs the logic's OpenROAD flow and records its figures and picture,
`make lane-window` runs the ss lane at both ends of the logic's output window, `make lane20
CORNER=C` runs the lane at 20 Gb/s, and `make release-check` runs `signoff run signoff/tx.toml
--release` and prints what stays open.

### CPU of CI

CI must stay under 180 CPU minutes. The CPU table, [doc/cpu.rst](doc/cpu.rst), gives the times that
a clean-clone run of `.ci/run` measured itself: every bench at each corner (`bench_cpu_s`, which
each command bench prints), the calibrations within them, each fault's reruns, the build, the unit
tests, their sum and the whole run as bash's `times` reports it. `mk/cpustep.sh` times each step
into build/cpu/, and at its end `.ci/run` times itself and runs `make cpu-record`, which copies the
step records and the benches' CPU figures into runs/ci/ and writes the table from that copy.
`make cputable` writes the table again from runs/ci/ (`RUN=build` reads a run left in build/).

The same table of the tree before the lean driver and the smooth sources, a clean-clone run on
commit 6ae9728 that took 281.3 CPU minutes, is [runs/cpu_table_before.rst](runs/cpu_table_before.rst)
(`make cputable RUN=runs/ci_before OUT=runs/cpu_table_before.rst`). Two other workers shared the
8 cores during that run, so its CPU figures are higher than an idle host gives.

## Tools

The project needs `signoff`, the sign-off command of this machine. `make check` runs
`signoff run signoff/tx.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45
with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform asap7), KLayout's Python module
under `$PYTHON_EXE` (the routed layout's picture), g++
and, from Debian, libfftw3-dev, doctest-dev, gnuplot-nox, python3 (the datasheet's generator) and time (the run time that `make flow` records).

## Tree

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits |
| bench/ | ngspice benches and their scripts, channels, far end, clocks |
| rtl/ | SystemVerilog: registers, calibration SAR, FFE training, sequencer, PRBS, serialiser, top |
| flow/ | the logic's OpenROAD flow script, its configuration and SDC, the timing script and the layout picture |
| model/ | C++ link model around the Verilated logic, its tests and the logic bench |
| tools/ | C++ measurements: tables, channel check, words and PWL sources, eye, energy, supply, driver, calibration, serialiser timing, the flow's report reader, the wire-load netlist check and the CPU table's generator; the datasheet's generator (Python) |
| tests/ | test inputs (cases/) and the planted faults (faults/) |
| tables/ | generated gm/ID and FO4 tables (`make tables`) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and CPU table (generated), design review, design failures, logic and model manuals, plots |
| runs/ | recorded runs; runs/ci/ holds the CPU records of the last clean-clone run of CI |
