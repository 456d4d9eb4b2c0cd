Design review
=============

The plan of the slice was reviewed before design work by reading and arithmetic, and each
finding below changed the plan. A second reading of the plan raised five more cases (S1 to S5).
After the first transistor lane, its cells, benches and waveforms were read again (F1 to F8), and
the revised plan was worked through by arithmetic (P1 to P8). A third round followed when the
whole specification stood (below the first table). The tables keep each failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Where that test or
run is not built yet, the table says so, and the item is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Latch-muxes 0 and 2 on ck2i and 1 and 3 on ck2q made streams 0 and 2 change together, so no
       ck4 phase left 20 ps of setup and 20 ps of hold at every window.
     - serious
     - Latch-muxes 0 and 1 on ck2i, 2 and 3 on ck2q, window k for stream k, ck4p0 rising 62.5 ps
       after stream 0 changes.
     - The serialiser timing bench (``make sertiming CORNER=tt``, runs/sertiming_tt.txt): the
       ck4p0 edge may sit from -9.6 to 165.4 ps after the ck2i edge, and every window has at least
       59.7 ps of setup and of hold at the nominal phase (tt, schematic); at ss the range is 2.1 to
       164.6 ps with at least 53.1 ps (``make sertiming CORNER=ss``, runs/sertiming_ss.txt), and at
       ff -15.4 to 165.9 ps with at least 56.1 ps (runs/sertiming_ff.txt). The lane is error-free
       at tt, ss and ff (runs/lane_*_long.txt), and at 20 Gb/s with the ck4 offset scaled to 56 ps
       over 136, 136 and 137 bits at tt, ss and ff (``make lane20 CORNER=C``,
       runs/lane20_*_long.txt, schematic).
   * - R2
     - A 7-bit trim could not hold the calibration pass shifted by a 35 mV comparator offset for an
       untrimmed 75 ohm driver at ss, so the SAR saturated.
     - serious
     - 8-bit trim, base of 64 LSB, untrimmed design point at code 81.
     - The logic bench's eight cases at 35 and 75 ohm untrimmed with comparator offsets of +35 and
       -35 mV, at vs of tt and of ss, calibrate without cal_fail (runs/logic_bench.txt), and the
       zout bench's nine mismatch cases each calibrate on their own replica and comparator
       (runs/zout_tt.txt, runs/zout_ss.txt, runs/zout_ff.txt).
   * - R3
     - Pull-down calibration at the zq pad put the external resistor in parallel with the replica
       pull-down, so both passes ran to code 0.
     - serious
     - A second replica pull-up (PU2) stacks on the replica pull-down at an inner node.
     - The zout bench's pull-down figures, 50.1 to 50.6 ohm over the nine cases at ss
       (runs/zout_ss.txt), and the logic bench's untrimmed cases, whose pull-down also starts at 35
       and 75 ohm (runs/logic_bench.txt).
   * - R4
     - The calibration error table left out rounding, the reduced overdrive of the switch, the
       replica's tracking and the errors that the pull-down inherits (9.4% with rounding).
     - moderate
     - Half-LSB leg, rounded geometric mean, switch share of 15%, 0.5 mV comparator resolution.
     - The zout bench with mismatch cases (runs/zout_*.txt), the logic bench's rounding cases with
       unequal pass codes in both orders (runs/logic_bench.txt), and the model's unit tests of the
       SAR's decisions (``make test``, test-model).
   * - R5
     - The model's Vs ripple was to come from a lane waveform that its own bench never makes.
     - moderate
     - The model computes the ripple from the Vs current of block runs through the Vs network.
     - The lane prints model_vs_ripple_mv beside its own vs_ripple_mv (runs/lane_*_long.txt).
   * - R6
     - A word-half select that starts at reset release takes either phase, so the halves of the
       serial word could go out swapped.
     - moderate
     - Each fast stage's select is derived from the slower domain.
     - ``make test`` (test-words): reset released at each of the four ck2i phases gives the same
       bit order, alignment and latency for PRBS-7 and PRBS-31; the logic bench releases tx_top's
       reset at each ck1g and ck2i phase (runs/logic_bench.txt).
   * - S1
     - At ss the pull-up's source is the pad, so its resistance falls with the pad voltage, and
       the small-signal impedance (dV/dI) lies below the ratio V/I that the SAR nulls.
     - serious
     - Output impedance is defined as dV/dI at vs/2 in every bench. Calibration must correct its
       target for the difference, or the pull-up switch share must be cut.
     - The zout bench prints both for every case. The replica's divider tap sits at
       (vs - Voff)/2 (P1), so over the nine cases the pull-up calibrates to 48.9 to 49.6 ohm by dV/dI at ss
       (about 54 ohm by V/I), 49.8 to 50.5 at tt and 50.9 to 51.7 at ff (runs/zout_*.txt), inside
       the 45 to 55 ohm row.
   * - S2
     - The hand-off of the 2 GHz words from the logic to the latch-muxes had no stated capture edge
       or arrival window, so words could interleave at one corner and fail setup at another.
     - serious
     - Bits 0, 1, 4 and 5 of a word are taken on the ck2i falling edge and bits 2, 3, 6 and 7 on the
       ck2q falling edge. A word may arrive from -117 to +233 ps after the ck2i rising edge at tt
       and at ff, and from -117 to +221 ps at ss (-116.7 to +220.8 ps since the static 4:1 mux,
       whose clock buffers were resized).
     - The serialiser timing bench sweeps the word launch and prints the window
       (runs/sertiming_tt.txt, runs/sertiming_ss.txt and runs/sertiming_ff.txt). The logic's
       SDC (flow/tx_top.sdc) constrains dm and dp to that window, each bit against its own
       capture edge, and the routed logic places every word 73.9 to 195.2 ps after the ck2i
       rising edge over its slow and fast corners with a 5% derate (``make flow``,
       runs/flow.txt, routed layout with extracted parasitics). The lane at ss with the words
       arriving at 73.9 and at 195.2 ps compares 134 and 136 bits without error, with eyes of
       82.3 and 82.3 mV (``make lane-window``, runs/lane_window_ss_early.txt and
       runs/lane_window_ss_late.txt, schematic).
   * - S3
     - A far-end return of error signs alone cannot serve both preset selection (counts of wrong
       bits) and sign-sign refinement (level-error sign), and it is not aligned to the bits.
     - serious
     - The slicer returns the sliced bit and the level-error sign of the same UI, words are
       aligned before use, and training completes only near the model's best code.
     - The logic bench's cold and warm training on both channels each end within two codes of the
       model's best code (runs/logic_bench.txt); the model bench trains on ngspice tables at tt, ss
       and ff (runs/model_bench_*.txt).
   * - S4
     - Codes taken from each corner's nominal replica tables ignore replica mismatch, so the zout
       bench would read the driver's own shift only and pass a failing part.
     - serious
     - Each mismatch case simulates its own replica and comparator, runs the SAR on them, and
       applies the codes to a driver with the same offsets.
     - The zout bench: every case runs calibration on its own replica and comparator simulation
       with the case's offsets and drives a driver with the same offsets (runs/zout_*.txt).
   * - S5
     - With the half-weight leg on, a SAR that keeps a bit while the leg is weak ends 0.5 to 1.5 LSB
       low, so the pull-down total reaches 10.3% against 10%.
     - serious
     - Each trial is decided at the code less half an LSB (trial code minus one with the half leg
       on), and PU2's half leg is off during pull-down calibration.
     - The model's unit tests of the SAR's decisions (``make test``, test-model) and the zout
       bench (runs/zout_*.txt).
   * - F1
     - The post segments switched later than the main segment, by 9.8 to 19.7 ps at ss depending on
       the main bit, because a post unit had to charge the stack node between its data and select
       devices, which a main unit held at vdd.
     - serious
     - Two identical tri-state branches per segment, select devices next to the output.
     - The skew bench prints main_post_skew_ps, worst over both main-bit states and both edges:
       0.95 ps at tt, 0.99 at ss and 1.64 at ff (runs/skew_*.txt). The project row main_post_skew
       (at most 2 ps, every corner) holds it in ``signoff run``. With every wire load doubled it
       reads 2.12 ps at tt and 5.88 ps at ss (runs/wireload/skew_*.txt), which the datasheet
       states (doc/failures.rst, Wire loads).
   * - F2
     - The driver hung more capacitance on each pad than the pad itself (369 fF at ss with the
       pull-up on), which cut de-emphasis at mid-bit to 6.9 dB in the ss lane.
     - serious
     - One base and eight binary trim legs per segment and side, sized by conductance for the
       segment's unit count; post codes 0 to 23.
     - The swing bench prints the driver's own capacitance on each pad, 167 fF with the pull-up on
       and 90 fF with the pull-down on at ss (runs/swing_ss.txt), held by the project rows
       driver_cap_pullup and driver_cap_pulldown (at most 270 fF at ss). The deemph bench at
       mid-bit reaches 10.70 dB at code 23 at ss (runs/deemph_ss.txt).
   * - F3
     - The serial data nets carried one wire load where they run past 64 pre-driver inputs, and
       the 4:1 mux output inverter was sized for 7.4 fF.
     - moderate
     - 64 x 0.15 fF on each serial net; the 4:1 mux output is taken through two inverters, whose
       first stage has a low switching point so that the slow-rising merge node does not delay the
       rising edge (15 ps of duty distortion at ss before that change).
     - The serialiser timing bench at tt, ss and ff (runs/sertiming_*.txt), which now prints the
       serial nets' edges and serial_duty_distortion_ps. The netlist check (``make netcheck``, run
       by ``make test``) fails on any local net without its wire load and on a net that runs past
       k instances of one block with less than k loads, and the fault wire_load_missing
       (tests/faults/) is caught by it in ``signoff run``.
   * - F4
     - At ss the idle keeper lost to the leakage of the off legs, 29.6 to 34 mV below vs/2.
     - moderate
     - Keeper legs of about 4.7 kohm, 36 uA at ss against 1.73 uA of leakage on a pad.
     - The wake bench prints idle_offset_p_mv and idle_offset_n_mv, -5.10 mV at ss
       (runs/wake_ss.txt), held by the project rows idle_offset_p and idle_offset_n (within
       10 mV at ss).
   * - F5
     - The lane started the bench inductor at the FFE-off current, so a 1.5 mA step rang the Vs
       network through the compared bits.
     - moderate
     - A short run of the slice alone gives the mean Vs current of the lane's post code; the Vs
       network starts so that the inductor carries it when the data arrive.
     - The lane prints vs_start_ma and vs_current_ma (runs/lane_*_long.txt).
   * - F6
     - The lane's Vs ripple was 14 to 33 mV, several times the plan's figure.
     - moderate
     - The model takes the ripple from the Vs current per pattern through the Vs network, and the
       lane prints both.
     - The lane prints vs_ripple_mv and model_vs_ripple_mv: 4.8, 3.7 and 7.5 mV in the lane at tt, ss and ff against 4.4, 3.4 and 6.9 mV from the model (runs/lane_*_long.txt).
   * - F7
     - The lane's eye was not shown to be converged in time step, and the ff lane needed a 1 ps
       ceiling.
     - moderate
     - The ff failure was ngspice's charge tolerance (1e-14 C against 0.15 fF nets), mended with
       chgtol 1e-16 and trtol 28; the lane runs with a 2 ps ceiling.
     - runs/lane_convergence_ss.txt: 1 ps against 2 ps moved the ss eye by 0.05 mV, and 4 ps lost
       1.47 mV; runs/lane_timestep_ff.txt. The lane takes 12.7, 11.2 and 14.6 CPU minutes at
       tt, ss and ff after its tables (runs/lane_*_long.txt and runs/lane_cpu_ff_1.txt,
       lane_cpu_s).
   * - F8
     - The trim bench sampled the impedance 68 ps after a pad step, before the off legs' tails
       settled.
     - moderate
     - Each forced level is held 445 ps before its sample.
     - The zout bench (bench/zout/run.sh), which also prints the drift between two holds of each
       case (hold_drift_pct, under 0.002%).
   * - P1
     - The calibration divider tap sat above vs/2, which landed the pull-up at 43.8 ohm and needed
       code 296 for a 75 ohm part with +35 mV of comparator offset.
     - serious
     - Tap at (vs - Voff)/2, ratio 0.482 of vs.
     - The replica bench (runs/replica_*.txt), the zout bench at every corner (runs/zout_*.txt)
       and the logic bench's untrimmed cases at 35 and 75 ohm with offsets of both signs
       (runs/logic_bench.txt).
   * - P2
     - The sign-sign update carried no gradient, because e = sign(y*d - level) is unchanged when all
       bits invert while d(k-1) flips.
     - serious
     - e(k) = sign(y(k) - level*d(k)), update by e(k)*d(k-1).
     - The logic bench's training cases end within two codes of the model's best code on both
       channels (runs/logic_bench.txt), and the model's unit tests check the loop's decisions in
       both orders (``make test``, test-model).
   * - P3
     - The completion rule could not fire, since a window sum of exactly zero twice running is rare.
     - serious
     - A dead zone of 3 sqrt(N) holds the code; training completes after two held windows.
     - The logic bench's cold and warm cases with their times (runs/logic_bench.txt), and the model
       bench at tt, ss and ff (runs/model_bench_*.txt): cold training 7.8 to 10.6 us, warm 0.43 to
       0.69 us.
   * - P4
     - The planned model-row fault could not be caught, because an uncancelled comparator offset
       moves nothing at the nominal corners.
     - serious
     - A replica slip that the tables carry into cold training and that ends in cal_fail.
     - The fault replica_base_slip (tests/faults/) on train_cold_long in ``signoff run``.
   * - P5
     - The divider residual at ss was undercounted, and the pull-down inherited it.
     - moderate
     - The pull-down nulls at the same tap and inherits none of it.
     - The zout bench at ss: pull-down 50.1 to 50.6 ohm over the nine cases (runs/zout_ss.txt).
   * - P6
     - CI could not fit 30 minutes with the planned benches.
     - moderate
     - CI planned at 40 to 45 minutes; the lane at a 2 ps ceiling with a recorded convergence run;
       faults aimed at short benches.
     - CI's own time, recorded in the closing note of each working step.
   * - P7
     - The de-emphasis fault's named row could pass, because the smallest step is exactly 0 dB.
     - moderate
     - The fault is caught by the largest step.
     - The fault drv_post_select (tests/faults/) on deemphasis_step in ``signoff run``; the patched
       driver gives a largest step of 2.49 dB at ss (2.51 dB on the pre-driver before its select stages).
   * - P8
     - The model built its pulse response itself.
     - moderate
     - Far-end pulse responses from ngspice at the same corner, the post tap by superposition.
     - The model's agreement with the lane (model_agreement): 6.1%, 7.0% and 6.2% at tt, ss and
       ff, met (runs/lane_*_long.txt) since the static 4:1 mux (D1 below); 40.9% at ss before.
       Superposition itself was checked against a transistor run at ss with post code 20, within
       0.43 mV of a 106 mV peak (Design failures, Lane).

Third round
-----------

When every part of the specification stood and the model's agreement at ss was the one open row,
the serialiser and driver netlists, the lane's waveforms at every corner, the logic, the link
model and the tree were read again, and the revised plan was worked through by arithmetic. The
findings of that round that concern the slice's circuits are below. Their labels are those of
that round, so its S1 is not the S1 above.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The pulsed 4:1 mux remembered earlier bits. In a closed window the off stack's inner nodes
       sat on the merge node through its on clock device with the charge of that window's earlier
       bits, so the serial edges moved with the bit four UI earlier: 11.6 ps peak to peak and
       3.21 ps rms within a window and direction at ss, and the lane's eye at ss 40.9% under the
       model's.
     - serious
     - Window pulses formed once per phase in the clock buffers, and a static mux of NAND2
       branches merged through folded NAND2 and NOR2 gates, so that every node is driven in every
       state.
     - The serialiser edge bench (seredge) and its rows at tt, ss and ff: data dependence 0.09 to
       0.11 ps peak to peak and 0.025 to 0.037 ps rms, window offsets 0.12 ps at most, duty
       distortion 0.011 ps at most (runs/seredge_*.txt; the first mux in
       runs/seredge_first_mux_*.txt). The lane at ss: 79.6 mV against 53.4 mV on the same PRBS-7
       bits, model agreement 7.0% (runs/lane_ss_long.txt); at 20 Gb/s and ss 50.7 mV against
       3.4 mV (runs/lane20_ss_long.txt). All schematic.
   * - W1
     - The post tap lagged at doubled wire loads, because every pre-driver net carried the same
       wire however few units its segment drives: main_post_skew 2.12 ps at tt and 5.88 ps at ss
       with wl = 2, against 2 ps.
     - moderate
     - The select and data path of each segment built from one stage cell, as many stages as its
       leg gates' load needs, and one gate-stage cell a leg whose nets carry a wire load for each
       unit of leg width.
     - The project row main_post_skew_doubled_wire at ss with wl = 2: 0.96 ps
       (runs/wireload/skew_ss.txt); main_post_skew at wl = 1: 0.34, 0.19 and 0.46 ps at tt, ss
       and ff (runs/skew_*.txt). Schematic.
   * - S1
     - The replica retyped the driver's sizing results as numbers, so a change of the driver
       would not reach it, and no row ran the replica bench.
     - moderate
     - Leg fins and resistors of the driver and the replica from one set of sizing rules, written
       once in the decks' shared rules.
     - The project row replica_tracking at tt: replica against driver within 1% over codes,
       0.093% (runs/replica_tt.txt, schematic).
   * - Q3
     - One 3 ps budget for the serial-net edges could not be met while the clock buffers had 3 ps
       of phase error and the serial nets 4.2 ps of duty distortion.
     - serious
     - The serial pairs' crossings against the bench's ideal clock grid, split into window
       offsets (1 ps), duty distortion (1.5 ps) and data dependence (2 ps peak to peak, 0.7 ps
       rms), each a row, and the clock buffers' phase error within 1 ps.
     - The rows serial_window_offset, serial_duty_distortion, serial_data_pp and serial_data_rms
       at every corner, and the edge bench's phase_error_ps: 0.48, 0.32 and 0.35 ps at tt, ss and
       ff (runs/seredge_*.txt, schematic). The measurement's tests: ``make test``
       (test-sertiming).
   * - M1
     - The error-rate estimate carried no transmitter jitter: 1 mV rms of noise and 0.625 ps
       rms of slicer jitter only, log10 -133 at ss.
     - serious
     - The model places every edge of the last five bits with the edge placement table from
       the slice's own run, and a statistical eye holds those placements as bounded terms and
       the table's residual as random transmitter jitter.
     - The model bench's statistical eye at every corner (log10_ber_long, eye at 1e-12 and
       1e-15, each printed after its assumptions, the edge table and its residual named among
       them); ``make test`` (test-model): a known edge shift moves exactly the samples of its
       cell, and the statistical eye with a window-dependent shift agrees with exhaustive
       enumeration.
   * - M2
     - The specification's eye was measured on 133 bits of PRBS-7, which never excite the
       long channel's tail.
     - serious
     - The model writes a worst-case sequence for the channel, corner and trained post code
       (``tx_model worst``): each target's history to the cursor whose remaining tail is under
       2 mV and its later bits by the same rule, each at the sign that hurts it. The transistor
       lane at ss sends it through the serialiser RTL in place of PRBS-7 and compares every bit.
     - Project rows worst_case_eye (at least 40 mV), worst_case_errors, worst_case_bits_all and
       worst_case_model_agreement (within 20%) at ss, bench lane_worst; ``make test``
       (test-model): the worst-case sequence of a worked response, and (test-words) a known
       sequence out of the serialiser RTL bit for bit.
   * - M3
     - The estimate averaged 1e6 sampled bits over an ISI span of 80 to 130 UI.
     - moderate
     - Statistical eye: the last five bits enumerated in each of the four serialiser windows,
       every other cursor convolved over random data on a 0.01 mV grid, log10 floored at -40.
     - ``make test`` (test-model): the statistical eye of an 8-cursor response with unequal
       rising and falling parts against all 256 histories, within 0.02 decade at five phases;
       a doubled noise and a dropped jitter term each show.
   * - M4
     - The pulse table could carry neither duty distortion nor data-dependent edges: it drove
       the driver from kit buffers and applied one pulse to both edge directions.
     - serious
     - One run of the slice itself (serialiser, pre-driver and driver at the calibrated codes,
       post code 0) into the pads and 100 ohm gives the rising and the falling step and the
       edge placement table; each channel enters linearly from its own ngspice step response
       with an ideal source.
     - The lane's model_agreement at every corner; ``make test`` (test-linktable): steps, duty
       distortion and cell shifts of a synthetic waveform given back, and (test-model) far-end
       steps through an ideal wire equal to the pad steps.
   * - M5
     - Tables of another corner or code were accepted without a word.
     - moderate
     - Every table's first line names corner, temperature, supplies, codes and rate, and the
       model refuses a set that disagrees or lacks a field.
     - ``make test`` (test-model): a set with one table of another corner, one of other codes,
       a missing field and a rate mismatch each fail, naming both files and the field.
   * - Q1
     - The CI budget did not add up, and steps through the long channel's tail from
       transistor runs in every table set would have cost 115 to 210 CPU minutes.
     - serious
     - The slice's steps and edges from one run into the pads and 100 ohm, the channels added
       linearly from their own ngspice step responses (about 4 CPU s for both). The slice run
       still costs more than the two kit-buffer pulse decks it replaced (Design failures,
       Continuous integration).
     - The CPU of every bench in the closing clean-clone run (doc/failures.rst, Continuous
       integration); tables_cpu_s and slice_cpu_s in every table set.
   * - Q2
     - A worst-case sequence for one rail did not fit the lane.
     - serious
     - The sequence holds both halves over the cursors whose remaining tail is under 2 mV, and
       the lane compares as many bits as it holds.
     - worst_case_bits_all at ss; the model's eye on the same sequence is the comparison
       (worst_case_model_agreement).
   * - Q4
     - The model would have counted duty distortion twice.
     - serious
     - The edge table holds each edge's deviation from its own direction's mean placement, and
       the steps, placed on the ideal grid, carry the duty distortion.
     - ``make test`` (test-model): rising steps 3 ps late and falling 3 ps early give far-end
       crossings 6 ps apart, not 12; (test-linktable) the synthetic waveform's duty distortion
       appears in the steps and not in the table.
   * - Q5
     - The statistical eye could not be a per-cursor convolution with separate rising and
       falling steps.
     - moderate
     - The last five bits enumerated (32 states in each window) and the earlier cursors
       convolved.
     - The enumeration test of M3.
   * - Q6
     - The model bench had no source for its random jitter.
     - moderate
     - The slice run holds its pattern twice: the table is fitted on the first period and the
       residual on the second is the random transmitter jitter. The run is noiseless and its
       second period repeats the first, so the residual (about 0.0002 ps rms) measures only the
       repetition of the simulation; device and supply noise are not simulated, which the
       model's reports state.
     - jitter.txt in every table set, named in the model bench's statistical eye.

Fourth round
------------

After every row was met, the cost of CI, the driver's structure and the model's stated terms were
worked through by arithmetic against the clean-clone runs. The findings below are those that
the lane's cost and the driver's trim concern, and they keep that round's labels.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E2
     - CI could not land on the standard 2-core machine. A clean-clone run on 6ae9728 (the
       circuits of 4956958 with every bench printing its CPU) took 281.3 CPU minutes on a shared
       8-core host against 180, the lane's transient 3.75 to 4.88 CPU s a simulated UI.
     - serious
     - The CPU table, generated from a clean-clone run's own times. Bench sources without
       breakpoints and the solver settings of a recorded convergence run: 31.3 points a UI and
       3.24 iterations a point at ss, against 42 and 3.8. The leaner driver is not landed yet, so
       the item stays on signoff/pending (ci_cpu, lane_cpu).
     - doc/cpu.rst (``make cputable``, a clean-clone run of ``.ci/run``), runs/cpu_table_before.rst,
       ``make convergence CORNER=ss`` (runs/convergence_ss.txt).
   * - V1
     - The lane's aim of 1.5 CPU s a compared bit was out of reach of its levers, because the
       lane simulates 187 UI to compare 133 bits.
     - serious
     - The lane prints its cost a simulated UI and a compared bit (cpu_per_ui_s, cpu_per_bit_s),
       with points a UI and iterations a point from the simulator's own counts, and the aim is
       1.8 CPU s a simulated UI.
     - The lane bench at every corner in CI; the figures are in the CPU table's run.
   * - V3
     - Thinning a post segment's trim by its share of the impedance would break the
       de-emphasis step, because the 1-unit segment alone sets the step from code 22 to 23.
     - serious
     - Every post segment within 9% of its share at every corner and untrimmed value, mismatch
       included, with a deemph row at ff for a driver whose segments lose trim bits. The driver
       in CI keeps every trim bit in every segment; the leaner driver that would drop the low
       bits of the post segments is not landed, so neither the segment check nor the ff row is
       built yet (signoff/pending, lean_driver).
     - Not built yet.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The post code stepped between two codes whose sums both exceeded the dead zone, until
       the cap or time-out.
     - serious
     - A turn settles the code, and warm runs keep its bracket.
     - train_seeds_* rows; the logic bench's held-phase cases.
   * - U2
     - A far end returning only zeros seeded the checker with the stuck all-zero state; it locked
       and training ended done.
     - moderate
     - A copy whose taps are all zero is dropped.
     - The logic bench's dead_far_end cases; tb_prbs.
   * - U3
     - The short channel's echo at the near end made some warm runs step once; the level then
       walked until TO_WARM.
     - serious
     - The level follows each code step, and is fixed after its 1 mV turn.
     - train_wake_seeds_* rows; tb_ffe.
