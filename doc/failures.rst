Design failures
===============

Each entry gives what failed, the cause, the fix and the figure. Runs are named with their
command and corner; all figures are from ngspice on the schematic (transistors) unless the entry
says otherwise.

Simulator and kit
-----------------

Subcircuit multiplier ignored by the OSDI devices
   An ``m=4`` on a subcircuit instance gave the current of one device (17.3 uA against 69.0 uA
   for ``m=4`` on the device line, tt, vgs 0.7 V, vds 0.1 V). ngspice does not pass an
   instance multiplier down to OSDI BSIM-CMG devices. Fix: every subcircuit that stands for
   several equal units takes a ``mult`` parameter and writes ``m={mult}`` on each device,
   resistor and local capacitor inside it.

Kit buffer operating point and stall
   Decks with eight or more kit buffers (BUFx4_ASAP7_75t_L, extracted view) stalled at
   femtosecond time steps under ngspice's default Sparse 1.3 solver; a single buffer needed
   about 310k Newton iterations for its operating point. Fix: ``.options klu`` in
   bench/lib/rules.sp, which every deck includes (22 buffers over 500 ps then ran in 5 s),
   and an explicit maximum time step in transient runs.

Extracted kit buffer too slow for clocked benches
   Six clock buffers of the extracted view took 31 s of CPU for 1 ns at tt, against 1 s for the
   kit's schematic (CDL) view of the same cell. Fix: bench/lib/kitcell.sh takes the buffer from
   the kit's CDL netlist, in the port order of the extracted netlist.

Drain current resolution at ff
   The drain current read through the bench source was resolved in steps of about 1.1e-13 A,
   which gave gds = 0 in eight subthreshold rows of the ff table at -40 C. Fix: the tables take
   the model's own channel current (``ids``); gm and gds then agree with the model's values
   within 0.2% at every corner (``make tables``).

Singular-matrix warnings read as failures
   The first transistor lane at tt ran to its end but was reported as failed, because the
   runner treated ngspice's singular-matrix warnings during gmin stepping as errors. Fix: the
   runner fails on errors, aborted or interrupted analyses and a transient that stops short of
   its end time, and no longer on that warning.

Channels
--------

Ladder end sections
   A ladder of plain L sections had a return loss of only -21 to -24 dB at 8 GHz, from the
   unmatched half section at each end. Fix: pi-shaped end sections with half shunts; the
   return loss is -39 dB (short) and -44 dB (long) at 8 GHz (analytic S21 and S11 of the channel
   check, ``make test-channel``; no corner).

Far-end check driven by current sources
   A check deck that drove the far end from current sources stopped on a singular matrix,
   because the termination's common node has a DC path only through the two 50 ohm
   resistors. Fix: the far end is driven through the channel or a resistive source.

Driver
------

Slow operating point of the driver
   The driver's DC operating point needed over 2,000 Newton iterations (40 to 70 s a run), and
   source stepping failed, because about 1,700 BSIM-CMG devices in high-gain logic chains start
   from zero. Fix: the trim bench ramps the supplies in a transient and steps the forced pad,
   10 to 25 s a run. The lane keeps its operating point (about 80 s at tt), because an initial
   state without one would ring the Vs network for many nanoseconds.

Ringing of an ideal forcing source
   An ideal source forcing the 200 fF pad rang by 70 uA under trapezoidal integration and read
   57 ohm where the impedance was 47 ohm (the trim bench's zout deck, bench/drvtrim; its corner
   was not recorded). Fix: gear integration, forcing through 1 ohm, and the
   voltage read at the pad.

Slow tail after a data flip
   The P and N pull-ups first disagreed by 0.8% (49.84 against 50.22 ohm), because the inner nodes
   of 1-fin trim legs that have just turned off settle through 110 to 460 kohm (about 100 ps;
   the trim bench, bench/drvtrim, schematic; its corner was not recorded).
   Fix: the impedance is sampled 750 ps after the flip; P and N agree within 0.01%. The tail is
   real and is a small ISI term.

Pull-up off centre
   Code 81 first gave a 47.1 ohm pull-up, because the pull-up switch's small-signal resistance
   (about 3.1 kohm a fin) is far below its static ratio (7.6 kohm a fin), its gm acting from the
   pad. Fix: the pull-up resistors are sized from dV/dI; code 81 gives 49.7 ohm at tt
   (``make drvtrim CORNER=tt``).

Leg-gate edges at ss
   Gates of 1-fin legs rose in 15.7 to 16.1 ps at ss against the 15 ps budget, dominated by the
   local wire and the last inverter's own load. Fix: final inverters of 2/1 fins for 1 to 3-fin
   legs and 3/2 fins for 4 to 10-fin legs; the slowest edge is 13.2 ps at ss (the trim bench's
   gate_rise_ps and gate_fall_ps, ``signoff sim signoff/tx.toml drvtrim --corner ss``, schematic).

Pre-driver energy over its budget (resolved)
   The first pre-driver took about 0.21 pJ/bit at tt against its 0.08 to 0.10 pJ/bit share of the
   energy budget, because every one of the 64 units had its own gating NAND and inverter for each
   of its nine legs. Fix: one pre-driver per segment, sized for the segment's own leg gates. It
   takes 0.079 pJ/bit at tt, 0.082 at ss and 0.086 at ff (``make drvtrim CORNER=tt``, ss, ff;
   runs/drvtrim_*.txt, schematic).

Input capacitance at ff (resolved)
   The first pre-drivers presented 9.0 fF on a serial input at ff against the 8 fF that the 4:1
   mux was designed to drive. Fix: one pre-driver per segment. The input is 4.2 fF at tt, 3.8 fF
   at ss and 5.0 fF at ff (``make drvtrim``, runs/drvtrim_*.txt, schematic).

Driver capacitance on each pad
   With legs in every unit the driver hung 369 fF on a pad at ss with the pull-up on (126 fF of
   junctions, 121 fF of wire on 1,152 leg inner nodes, 122 fF of gate overlap and channel), and
   de-emphasis at mid-bit reached only 8.66 dB at code 22 at tt. Fix: one base and eight binary
   trim legs per segment and side, sized by conductance for the segment's unit count, so a pad
   carries 108 leg inner nodes. The driver's own capacitance is 167 fF with the pull-up on and
   90 fF with the pull-down on at ss (``make swing CORNER=ss``, runs/swing_ss.txt, schematic),
   and de-emphasis at code 23 is 10.69 dB at ss (``make deemph``, runs/deemph_ss.txt).

Post segments late against the main segment
   In the first pre-driver a post unit had to charge the stack node between its data and select
   devices, which a main unit held at vdd, so the post tap lagged by 9.8 to 19.7 ps at ss. Two
   identical tri-state branches per segment, with the select devices next to the output, first
   gave 10.6 ps of skew at tt, because the small segments' nodes are dominated by the fixed
   0.15 fF wire and their drains, which the stage sizing ignored. Fix: each stage counts 6 fins of
   wire and drains in its load, and the tri-state 12. The skew at the pads is 0.95 ps at tt,
   0.99 ps at ss and 1.64 ps at ff against 2 ps, at the calibrated codes (``make skew CORNER=tt``, ss, ff;
   runs/skew_*.txt, schematic). Timing the main tap from dm and the post tap from dp had first
   hidden about 2 ps, because it mixed the buffers' rise and fall delays; each tap is now timed
   from its own differential input.

Leg gates of the 1-unit segment
   The pull-down base inverter of the 1-unit segment rounded down to 1 fin, and its gate rose in
   15.1 ps at tt. Fix: fin counts round up and count the wire, pull-downs at fan-out 1.8. The
   slowest leg gate rises in 14.5 ps at ss (runs/drvtrim_ss.txt).

Switch share at the top code
   With 0.123 pull-up fins an LSB, the switch took 15.07% of the leg at code 255 at ss. Fix:
   0.126 fins an LSB; 14.6% at ss (runs/drvtrim_ss.txt).

Idle keeper at ss
   The first keeper (4 fins, 20 kohm) held each pad 29.6 mV below vs/2 at ss against the leakage
   of the off legs (the wake bench's operating point, first driver, codes 109 and 112). Fix: 12
   and 9 fins with about 4.7 kohm a leg, 36 uA at ss against 1.73 uA of leakage on a pad. The
   offset is -5.10 mV on each pad (``make wake CORNER=ss``, runs/wake_ss.txt, schematic).

Time step of the driver benches
   The trim bench stopped at ff with a collapsed time step at dm under a 10 ps ceiling, and the
   zout case with negative P-to-N offsets stopped at tt at the data flip. Fix: a 5 ps ceiling and
   the serial-net wire load on the bench side; the trim bench's forcing steps are kept apart from
   the data edges (1620 and 1650 ps).

Wake transient from the operating point
   A wake run that started from the operating point with the bench's Vs network stopped 0.13 ns
   after the wake at ss with "timestep too small" at the inductor's node (first driver, 10.5 CPU
   minutes to that point), while the same deck ran with an ideal vs or from power-up. Fix: the
   wake run starts from power-up with the pads, bypass and inductor set where an idle run left
   them. Settling is 0.091 ns at ss (runs/wake_ss.txt).

Operating point of the swing bench's AC deck at -40 C
   The AC deck that gives the driver's own pad capacitance failed its operating point through gmin
   and source stepping at ss (-40 C) and at ff with rscale and cscale 1.2 (ngspice ended with a NaN
   or 2.8e31 A in the vdd source), while the bench's transient ran. Fix: ``rshunt=1e9`` in that
   deck, 1 nS from every node to ground, which adds only a real part to the current read at a pad
   held by a source. At ss (-40 C) the swing is 0.409 Vppd and the pad capacitance 166 fF with the
   pull-up on and 90 fF with the pull-down on (``signoff sim signoff/tx.toml swing --corner ss --at
   temp=-40``, runs/crossed_swing_ss_cold_mended.txt, schematic). At ff with rscale and cscale 1.2
   the swing is 0.459 Vppd and the pad capacitance 206 and 96 fF
   (runs/crossed_swing_ff_rc12_mended.txt). At ss the figures did not move (0.411 Vppd, 166.5 and
   90.0 fF, runs/crossed_swing_ss_rerun.txt).

Idle operating point at ss and -40 C
   The wake bench's idle run started from the operating point of the driver, which failed at ss
   (-40 C) through gmin stepping, source stepping and the transient operating point, ngspice
   naming vsl, the inductor's node (codes 110 and 108, runs/crossed_wake_ss_cold.txt,
   schematic). With 1 pS from every node to ground (``rshunt=1e12``), and with an ideal vs on the
   bypass in place of the bench network, gmin and source stepping failed in the same way and the
   transient operating point had not ended after 7 and 2.5 CPU minutes
   (runs/crossed_wake_ss_cold_idle_op.txt), so the Vs network is not the cause. At -40 C the off legs and gates carry only femtoamperes, and
   Newton iteration from zero bias does not reach the solution. The circuit holds its idle state
   there. Started from power-up with the pads at vs/2 and the bypass at vs, the pads first fall
   up to 70 mV below vs/2 as the supplies ramp and the legs' inner nodes charge, and the keeper
   then returns them with a time constant of about 1 ns (-18.8, -7.0, -2.5, -1.1 and -0.4 mV
   over the first five nanoseconds) to within 0.05 mV of vs/2, and the wake settles in
   0.084 ns (codes 110 and 108 given, runs/crossed_wake_ss_cold_powerup_codes.txt, which read
   its offset too early at -0.56 mV). Fix: the idle run starts from power-up, reads the offset
   from 8 to 10.8 ns, and fails when the two halves of that window differ by more than 0.1 mV.
   At ss (-40 C) the offset is -0.04 mV on each pad and settling 0.084 ns
   (``signoff sim signoff/tx.toml wake --corner ss --at temp=-40``,
   runs/crossed_wake_ss_cold_mended.txt, 8.2 CPU minutes). At ss the figures did not move
   (-5.107 against -5.099 mV, 0.0907 ns, codes 115 and 113, runs/crossed_wake_ss_rerun.txt), and
   the bench takes 6.8 CPU minutes there against the 3 minutes planned for it.

Wake bench run time (unmet aim)
   The wake bench took 6.8 CPU minutes at ss against the 3 planned. Alone on one thread,
   calibration took about 50 s, the idle run 170 s at a 2 ps ceiling and the wake run 140 s.

   1. 5 ps ceilings in both runs: 112 and 95 s, offset -5.1072 mV (was -5.1065), settling
      0.0916 ns (was 0.0907).
   2. A 20 ps idle run with the data held and a 10 ps wake run: 160.7 s at ss with the offset
      within 3 uV, but at ss (-40 C) the idle run stopped in the supply ramp at 29 ps on a
      collapsed step, and at 145 ps with the ramp slowed to 200 ps.
   3. 10 ps in both runs: 153.8 s at ss, but at ss (-40 C) the wake run stopped 0.5 ns after the
      wake; with ``chgtol=1e-16`` it ran, in 100 s against 69 s at 5 ps.
   4. The wake run started from the whole idle state that ngspice wrote (``wrnodev``): the
      devices' internal nodes are not in that state, and the run had not ended after 3.4 CPU
      minutes. Rejected.

   The bench now runs the idle at a 10 ps ceiling, with the data held until 1 ns before the
   offset window, and the wake at 5 ps. It takes 3.5 CPU minutes at ss (211.5 s), with the offset
   at -5.108 mV and settling 0.0916 ns, and at ss (-40 C) -0.044 mV and 0.0842 ns
   (runs/wake_cpu_ss.txt, runs/wake_ss.txt, runs/crossed_wake_ss_cold_cpu.txt, schematic).
   Calibration (about 50 s), a 5.85 ns wake run at the 5 ps ceiling that ss (-40 C) allows (about
   95 s) and the 10.8 ns idle run at 10 ps (about 51 s) already come to about 195 s. Less would
   need a shorter horizon, which sets the final swing, a shorter keeper settle, which the 1 ns
   time constant of the power-up dip fixes, or a cheaper calibration, and each of those weakens
   the bench. The aim stays unmet.

Calibration
-----------

Kit flop stall in the comparator benches
   The kit flop that samples the comparator (DFFHQNx1, schematic view) stopped with "timestep too
   small" under a 10 ps ceiling at ss, because the kit netlist gives no junction areas and its
   stack nodes hold almost no charge. Fix: the calibration benches give every kit device the
   project's junction rule; the flop then runs at 10 ps. The comparator decks themselves need a
   5 ps ceiling.

Comparator inputs, first cut
   With 100 fF on each gate behind source resistances of about 5 and 11 kohm, the inputs had not
   settled by the next decision and staircase decisions came out of order at ss. Fix: 20 fF gates
   and equal 5.5 kohm sources (the replica's output resistor matches the tap's). Alternating
   levels of plus and minus 50 uV then decide right at ss.

Comparator offset from the latch pairs
   With an 8-fin input pair, an 8-fin tail and 4-fin latches, 12.5 mV on the latch pairs alone
   gave 16 to 24 mV of input offset and the aligned worst case reached 40 to 48 mV at ss, beyond
   the 35 mV that the trim range is planned for, because the pair's gain before the latch engages
   is only about 2. Fix: a 32-fin pair on a 2-fin tail with 2-fin latches; the worst case is
   33.2 mV at ss and 30.5 mV at tt, cancelled to 10 uV by the swapped passes (``make cmp``,
   runs/cmp_*.txt, schematic).

Replica operating point
   The replica's operating point with the 50 ohm reference failed at tt through gmin stepping,
   source stepping and the transient operating point, and a code sweep through behavioural bit
   sources stopped at the bit edges. Fix: each leg's I-V is swept with its node forced, and zq
   and ri are found by KCL on those tables; the calibration check's transient agrees with them to
   0.05 and 2.2 uV at tt.

Offset search floor
   Staircases in 10 uV steps never flipped at tt, because near its threshold a decision moves by
   about 10 uV with its history. Fix: the search stops below 60 uV steps and widens each stage by
   one step either side.

Replica on the old unit legs
   A replica built from 64 copies of the first driver's unit legs stepped backward at code 224 at
   ss, so its null could not be found. Fix: the replica follows the segment rule of the reworked
   driver; no code steps backward at any corner (``make replica CORNER=ss``).

Pull-up after calibration at ss and ff
   The divider tap corrects the pull-up's offset of tt (16.1 mV measured, a tap at 0.4821 of vs),
   so at ss (19.8 mV) the pull-up lands at 48.85 ohm and at ff (12.3 mV) at 51.12 ohm, 2.3% and
   2.2% from 50 ohm against the 2% entry of the calibration error table; part of it is the
   rounding of the null to a code (114.89 to 115 at ss). The row allows 10% (``make replica
   CORNER=ss``, ff; runs/replica_*.txt, schematic).

Replica leg sweep at -40 C
   At ss and -40 C the replica bench's leg sweep stopped at a zq voltage of 0.274 V with a collapsed
   step, and in calibration at ff with rscale and cscale 1.2 (-40 C) and the seed1 offsets the
   sweep's operating point failed through gmin and source stepping. ngspice named mode_b, a static
   node; its singular-matrix warnings pointed at the inner drain nodes and stack nodes of off
   switches, which carry only femtoamperes at -40 C. The circuit is static and its tables are
   continuous: with more sweep iterations alone the ss (-40 C) sweep ran, and with nodesets it gave
   the same currents within 0.06%. Fix: both leg sweeps (the replica bench and calibration) allow
   500 iterations a sweep step. Nodesets at the replica's PU-calibration levels were tried as well
   and taken out again (Replica nodesets in the PD sweep, below). At ss
   (-40 C) the pull-up lands at 48.90 ohm and the pull-down at 50.20 ohm (codes 110 and 108), one
   crossing each and no backward step (``signoff sim signoff/tx.toml replica --corner ss --at
   temp=-40``, runs/crossed_replica_ss_cold_mended.txt, schematic).

Comparator bench at -40 C
   The comparator bench stopped at ss (-40 C) because the operating point of a staircase failed,
   ngspice naming ck, with the inputs 0.45 mV apart in the swapped search. A clocked latch near
   balance has no single DC solution. At ff with rscale and cscale 1.2 a staircase stopped with a
   collapsed step. Calibration already ran these decisions from power-up under the trapezoidal
   rule, and the bench had not followed. Fix: the bench's deck is the calibration's (supplies
   ramped from power-up, trapezoidal rule, bench wires, the first staircase shifted by 1 uV off
   exact balance). At ss (-40 C) the worst offset is 28.6 mV, cancelled to 16 uV by the swap, the
   resolution 62.5 uV and the slowest decision 105 ps (runs/crossed_cmp_ss_cold_mended.txt,
   schematic).

Comparator staircases at ff
   In the calibration's comparator runs at ff (-40 C), gear integration stopped with a collapsed
   time step on decisions near balance, and the operating point of some staircases failed. A
   matched comparator at exact balance stays metastable, so the run has no smooth solution there.
   Fix: the supplies ramp from power-up, the trapezoidal rule integrates, the bench nets carry
   their wire load (without the one on ck the run still stopped), and the first staircase is
   shifted by 1 uV off balance. Calibration at ff ends on codes 50 and 51
   (``make model-bench CORNER=ff``, runs/model_bench_ff.txt, schematic tables).

First comparator decision after power-up
   In calibration at ss (-40 C), the zout cases pn_plus and rd_minus stopped with "staircase
   cmp_s1_2 holds no threshold". The first stage of the swapped search had bracketed the threshold
   between -29.156 and -29.031 mV. The second stage decided its first level, -29.281 mV, as above
   the threshold, and then decided every level right, flipping between -29.117 and -29.094 mV.
   The first decision after power-up starts from the state that the supply ramp leaves in the
   comparator rather than from a previous decision, and it was off by more than 0.19 mV. Fix:
   every staircase of the calibration decides its first level once more in a lead-in cycle that
   is not read. Both cases then calibrate, to codes 110 and 109 and to 111 and 108, the nominal
   codes stay at 110 and 108, and the pull-up lies from 48.36 to 49.41 ohm and the pull-down from
   49.82 to 50.49 ohm over the nine cases (``signoff sim signoff/tx.toml zout --corner ss --at
   temp=-40``, runs/crossed_zout_ss_cold_mended.txt, schematic; the failing run is
   runs/crossed_zout_ss_cold.txt). The comparator bench's own staircases have no lead-in yet;
   they ran at ss (-40 C) (runs/crossed_cmp_ss_cold_mended.txt).

Comparator decisions at ff
   At ff (-40 C) the calibration's comparator staircases could stop with a collapsed time step,
   ngspice naming ck, in mismatch cases. At ff with rscale and cscale 1.2 the zout bench lost
   seed3 this way, and case pn_plus stopped at its data flip (1.76 ns) with a collapsed step at an
   inner node of a kit buffer (runs/crossed_zout_ff_rc12.txt). With ``chgtol=1e-16`` in the zout
   deck, for the reason found in the lane (Time step at ff and -40 C, below), the data flip ran,
   and it stays there. Then seed4 stopped in its calibration, and seed1's second swapped staircase
   decided 0 at -2.490 mV above a 1 at -2.514 mV, a history effect larger than its 23 uV step
   (runs/crossed_zout_ff_rc12_mended.txt). At the locked ff corner seed2 stopped with one form
   of the calibration and seed4 with another, and a staircase that stops in one variant runs in
   another (runs/crossed_zout_ff_calibration_trials.txt). The seed4 staircase stopped in the same
   cycle at 19.08 ns with its levels raised by 2.67 mV, so the stop depends on the time points and
   not on the level. Fix: a staircase that stops runs once more with a 2 ps step ceiling in place
   of 5 ps, and the bench prints a line that says so; the seed4 staircase then ran in 29 s.
   The zout bench then completes at every corner: pull-up 49.8 to 50.5 ohm at tt, 48.9 to
   49.6 at ss and 50.9 to 51.7 at ff over the nine cases (``make zout CORNER=C``,
   runs/zout_*.txt, schematic), and 48.4 to 49.4 ohm at ss and -40 C
   (runs/crossed_zout_ss_cold_final.txt).

Replica nodesets in the PD sweep
   At ff the replica leg sweep of zout case rd_plus failed its operating point at the start of the
   inner-node sweep, ngspice naming xrep.mode_b (runs/crossed_zout_ff_rerun.txt). That sweep runs
   with mode at vdd for PD calibration, while the nodesets added for -40 C (Replica leg sweep at
   -40 C, above) held the replica's PU-calibration levels, mode_b among them. Without the nodesets
   the same deck ran in 5 s, and more iterations did not help
   (runs/crossed_replica_legs_ff_rd_plus.txt). Fix: the nodesets were first taken out of both leg
   sweeps, which keep 500 iterations a sweep step. Calibration at ff with rscale and cscale 1.2
   then lost case seed1, whose PU sweep's operating point failed through gmin stepping, source
   stepping and the transient operating point, ngspice naming xrep.mode_b
   (runs/crossed_zout_ff_rc12_final.txt). Each mode now sweeps in a deck of its own from nodesets
   at its own logic levels, the PU sweep with mode at 0 and the PD sweep with mode at vdd, and
   calibration, the replica bench and the calibration check share these decks. Seed1's PU sweep
   then ran in 1.5 s, and its PD sweep gave the single deck's currents within 0.05%. All nine
   cases calibrate at ff with rscale and cscale 1.2, seed1 to codes 100 and 100, with the pull-up
   from 51.81 to 52.35 ohm and the pull-down from 49.80 to 50.44 ohm (``signoff sim
   signoff/tx.toml zout --corner ff --at rscale=1.2 --at cscale=1.2``,
   runs/crossed_zout_ff_rc12_modes.txt, schematic). At tt, ss, ff and ss (-40 C) every case's
   impedance is unchanged (runs/zout_*.txt, runs/crossed_zout_ss_cold_modes.txt), and the
   replica bench at ss (-40 C) lands at 48.90 and 50.20 ohm on codes 110 and 108
   (runs/crossed_replica_ss_cold_modes.txt).

Link model
----------

Operating point of the driver tables
   From nothing, the driver's operating point in each table deck took about 1,700 Newton
   iterations (30 s at tt). Fix: one power-up transient at the calibrated codes gives nodesets
   for every driver deck, from which the operating point takes a few iterations; the tables take
   about 210 to 290 CPU seconds a corner (tables_cpu_s in runs/model_bench_*.txt and
   runs/lane_*_long.txt).

Vs current deck at ff
   The deck that tables the Vs current per post code and pattern stopped at ff (-40 C) on a
   collapsed time step after a post-code step under a 5 ps ceiling. Fix: a 2 ps ceiling.

Worst-case sequence with favourable later bits
   The first worst-case sequence held each target's history alone, so the one was followed by
   the zero's history, which on a channel with a positive tail is ones and lifts the one through
   the precursors, and the zero by the bits after the sequence. Its eye lay 22.7 mV above the
   worst case on the ideal blocks' long channel at post code 21 (``tx_model worst --ideal
   --channel long --post-code 21``, model, ideal blocks). Fix: each target is followed by its
   later bits up to the count whose remaining precursor tail is under 2 mV, each at the sign that
   hurts it; on the same blocks the sequence's eye is then 71.8 mV against 94.2 mV before.

Worst-case lane at the sequence's own phase
   The lane's eye tool takes the sampling phase that opens the compared bits widest. On the
   49-bit worst-case sequence at ss that phase lies at 0.544 UI against 0.624 UI on the lane's
   PRBS-7 bits, and the eye there is 80.1 mV (0 errors, the model 80.1 mV on the same bits),
   while the model places the same two targets 67.1 mV apart at the best phase of its statistical
   eye (runs/lane_worst_ss.txt, ``signoff sim signoff/tx.toml lane_worst --corner ss``, schematic
   and model). The sequence is worst at the model's phase, and its late-sampling patterns (a one
   after a long run of zeros, a zero after a long run of ones) favour a later phase, which no
   other pattern in it holds back. Not changed: both figures are printed, worst_eye_mv beside the
   lane's eye, and the datasheet gives both.

Random transmitter jitter of the edge table
   The slice run that gives the steps and the edge table is noiseless, and its second period
   repeats the first, so the residual of the second period's edges against the table fitted on
   the first is about 0.0002 ps rms at tt and ss (jitter.txt, ``signoff sim signoff/tx.toml
   tables --corner ss``, schematic). It measures the repetition of the simulation, not a random
   jitter of the slice. Not changed: device and supply noise are not simulated, the model's
   reports give the residual as it is, and the slicer's 0.625 ps rms remains the jitter of the
   statistical eye.

Logic
-----

Far-end level limit cycle in refinement
   Cold and warm training on the short channel first ended on the refinement time-out after
   17.6 and 2.1 us: the post code had settled, but the far-end level cycled 170, 154, 122 and
   138 mV, because its step halved at each turn and doubled again on the next window in the same
   direction, so no window was ever held. Fix: the step never grows after the level's first turn,
   a turn at the 1 mV step counts as held, and a warm run starts with a 1 mV step. Cold training
   ends in 8.92 us and warm in 0.43 us (``build/bin/tx_model train --ideal --channel short``,
   model, ideal blocks).

Preset fields
   A write of 24 to a preset read back 0 with no saturation flag, because the presets took the
   post-code field of the codes register (bits 20 to 16). Fix: presets take bits 4 to 0 of their
   own register (the register unit test).

Replica released late
   rep_en and cmp_swap stayed high for one cycle after calibration ended. Fix: they are released
   on the same edge as done (the calibration unit test).

Refinement short of the best code
   Sign-sign refinement settles where the post-cursor sum enters its dead zone, and the second
   post-cursor that the post tap itself creates moves that point below the code of the best eye.
   On the long channel the model trains to code 21 against a best of 23, exactly at the two-code
   limit of the training cases, although the worst-case eye there is flat (67.97 mV at code 21,
   69.82 mV at 23; ``tx_model bench --ideal``, model, ideal blocks). Not changed; the logic
   bench holds the two-code rule.

Post code stepping between two codes
   With the slicer held at a fixed phase near the best, the post sums of two neighbouring codes
   both lay outside the dead zone (+350 at code 6 and -220 at code 7, short channel at tt, slicer
   at the pulse's peak). With PRBS-7 and 1 mV of noise a code's sum also swung with the level:
   +452 at 146 mV and -392 at 144 mV at code 8 with the slicer 2/64 UI before the peak (ideal
   blocks, short channel, ``tx_model train --ideal --seed 1 --slicer-phase-ui -0.03125 --trace``).
   Refinement then stepped between the two codes until the step cap or the time-out,
   and a warm run that had to find the pair again ran out of TO_WARM while the level walked back
   1 mV a window after each step. The model bench's seed sweep left 361, 334 and 291 of its 1344
   runs not done at tt, ss and ff (``tx_model seeds`` on the tables of ``signoff sim
   signoff/tx.toml tables --corner K``, runs/train_seeds_before_K.txt), and 5 of the logic bench's
   12 held-phase cases failed (runs/logic_bench_before_bracket.txt), all on the model. The model
   bench's own runs, one seed at each code's best phase, had all ended done. Attempts:

   1. Training on PRBS-31 (CTRL.PRBS31 set for the cold and the warm run). Every run at the
      pulse's peak on the short channel at tt still ended on the cap or the time-out (20 of 20,
      ten seeds, ``tx_model seeds --slicer-phase-ui 0``, model). Not taken.
   2. A turn settles the code on whichever of the pair gave the smaller sum, for the rest of the
      run. Every cold run then ended done, but 3 of 16 and 2 of 16 warm runs still ended on
      TO_WARM at -2/64 and -6/64 UI on the short channel (ideal blocks, eight seeds).
   3. As 2, and a run that ends done keeps its bracket for the next warm run from the same code.
      Landed: no run of the sweep is left not done at tt, ss or ff, the longest cold run takes
      9.69, 10.40 and 9.82 us and the longest warm run 0.94, 1.33 and 1.20 us, and every trained
      code lies within two codes of the best code at its phase (``make model-bench CORNER=K``,
      runs/model_bench_K.txt, model on schematic tables). The model bench's runs at seed 1 kept
      their codes and times.

   With every wire load doubled the same sweep at ss leaves 64 runs not done, all on the long
   channel with the slicer held 6/64 UI before the peak, where 32 of the 48 cold runs end on the
   lock time-out at post code 0 and the warm runs after them do not end done (``make wireload``, runs/wireload/model_ss.txt, model on the
   wl = 2 tables). That is the lock at the reset post code of the entry Cold training at ss with
   doubled wire loads, not the refinement, and it stays on signoff/pending.

A dead far end trained as done
   With the channel open and the far-end slicer returning only zeros (offset -20 mV, 1 mV rms
   noise, reference of 50 ohm), the checker took an all-zero word as its seed. That is the stuck
   state of both the PRBS-7 and the PRBS-31 recursion, so the copy stayed at zero, matched every
   later word, and lock came with no error; the cold run ended done after 8.15 us and the warm
   run after 0.43 us, at post code 0 (the logic bench's dead_far_end_all_0_prbs7 and _prbs31,
   runs/logic_bench_before_seed.txt, model). A slicer returning only ones did not lock: an
   all-one seed starts a true sequence. Every earlier case had a live far end.
   Attempts:

   1. A word whose bits at the taps are all zero (the newest 7 for PRBS-7, the newest 31 for
      PRBS-31) is not taken as a seed. The four dead far-end cases ended on the lock time-out
      with no lock reported. A locked PRBS-31 copy that a change to PRBS-7 left with its seven
      taps at zero still held lock on a far end of zeros (tb_prbs, 400 of 400 cycles locked), so
      the guard sat on the seed and not on the copy's state.
   2. A copy whose taps are all zero is dropped at the next word, with the lock, whether it came
      from the seed or from a change of polynomial. Landed: tb_prbs passes, the four dead
      far-end cases end on the lock time-out with no lock reported, the other 35 cases keep their
      figures (runs/logic_bench.txt), and the model bench's figures at tt, ss and ff are
      unchanged (``make model-bench CORNER=K``, model on schematic tables).

Warm training after one step on the short channel
   The model's channel steps came from an ideal source through 50 ohm with nothing at the near
   end, so its pulse had no echo. With the pads and the driver's own capacitance at the near end
   (the channel run of the tables), the wave that the far-end pads reflect is reflected again and
   reaches the slicer 17 to 19 UI after the main cursor: +2.9 and -3.4 mV at cursors 17 and 18 at
   ss on the short channel, close to the +3.0 and -3.6 mV of the slice's own transistor step
   through the same channel. Under PRBS-7 those cursors correlate e_k with d_(k-1), so a code's
   post sum spreads past the dead zone, and one warm run in 1000 (seed 553) started with a step.
   The level then walked 1 mV a window after the amplitude, which the step had moved by 2 to
   4 mV, and the run ended on TO_WARM after 1.77 us (the wake sweep,
   ``signoff sim signoff/tx.toml model --corner ss`` on the refinement of 464fa9b,
   runs/model_bench_ss_before_level.txt, model on schematic tables). A check variant with 200 fF
   beside the ideal sources and no charge current, which also slows the launched wave, stepped in
   44 warm runs of 1000 and left 35 not done, and 2 of the model bench's 1344 runs
   (runs/wake_seeds_attempts_ss.txt, both from ``tx_model seeds``, model). The logic document's warm budget counted no window of the
   level alone. Attempts, each on 1000 seeds at ss on both sets of tables
   (runs/wake_seeds_attempts_ss.txt):

   1. A code step moves the level by level/(64 - K). None of 1000 not done on the tables, longest
      warm run 1.454 us; 1 of 1000 on the variant (seed 350), whose level turned at the 1 mV step
      1 mV short of the amplitude, moved on by 1 mV, which is no turn and so not held, and held
      twice in a row only after TO_WARM.
   2. As 1, and a level that turns at the 1 mV step is fixed until the code moves. Landed: none
      of 1000 not done on either set, longest warm run 1.454 and 1.582 us, and none of the model
      bench's 1344 runs on the variant. The wake sweep at tt, ss and ff ends all 2000 runs done,
      longest warm run 1.454, 1.454 and 0.942 us (``make model-bench CORNER=K``,
      runs/model_bench_K.txt, model on schematic tables).
   3. As 2, and a window that holds the level or moves the code ends the level's doubling run.
      1 of 1000 not done on the variant (seed 298): after the step the level moved 1 mV and
      then, its step doubled, 2 mV past the amplitude, and turned too late. Not taken.

Serialiser
----------

Solver tolerance with the kit's parasitic resistors
   With ngspice's default 1 pA current tolerance, the milliohm parasitic resistors of the
   extracted kit cells forced about nine Newton iterations a step (36 s against 8 s for 0.25 ns, the serialiser timing
   bench, bench/sertiming, schematic; its corner was not recorded).
   Fix: ``abstol=1e-11`` in the serialiser timing bench.

Operating point of the taps
   The operating point of the serialiser taps failed even after gmin and source stepping,
   because the latch loops stall it. Fix: the timing bench starts from zero bias (``uic``).

Latch-mux and 4:1 mux at ss, first cut
   Clock to out was 29.6 ps against 35 ps, and the window pulse reached 93% of vdd against 90%,
   leaving little margin. Fix: the mux gate, output inverter, branches and clock drivers were
   resized; clock to out is 27.4 ps and the pulse reaches 97.5% at ss
   (``signoff sim signoff/tx.toml sertiming --corner ss``, runs/sertiming_ss.txt).

NAND form of the 4:1 mux rejected
   By analysis, a NAND3 window gate rises faster than it falls, which would glitch runs of ones,
   and a four-high stack driving 8 fF would need about 60 fins. The first 4:1 mux therefore used
   clocked branches on one shared node and a 20-fin output inverter. That reason concerned a
   clocked three-high stack in every branch. The static mux that later replaced it (Memory of the
   first 4:1 mux, below) takes each window as a pulse formed once per phase, so no gate has a
   clocked stack.

Timing bench arithmetic
   A time function passed unevaluated sums to awk, so the bit check started three words early
   (21 false errors, the serialiser timing bench, ``make sertiming``, schematic; its corner was
   not recorded) and the energy window had zero length, and the energy was divided by 64 UI
   instead of 32 (a factor of 2). Both were fixed, and the checker's unit tests compare in
   picoseconds, because doctest's default approximate scale passed any value in seconds.

Duty distortion of the serial nets
   With the 4:1 mux output taken through two inverters of 12 and 10 fins and then 56 and 48, the
   serial nets rose 15.3 ps later than they fell at ss (7.2 ps at tt, 3.9 ps at ff; the timing
   bench's nominal deck, schematic), because each
   merge node rises through three PMOS in series and falls through three NMOS, and an inverter
   of balanced edges detects the slow rise late. The pre-driver takes its true data from smb and
   its complement from sm, so each pad turned on late and off early, and the driver's
   differential edge spread over the gap. It was found when the lane at ss fell short of the
   link model, whose pulse response is driven from clean buffered edges (Lane, below). A first
   stage of 6 and 16 fins overshot to -7.2 ps at ss. Fix: 8 and 13 fins, which put the switching
   point low; the distortion is 4.2 ps at ss, -1.5 ps at tt and -2.5 ps at ff, which the bench
   now prints as serial_duty_distortion_ps (``make sertiming CORNER=C``, runs/sertiming_*.txt,
   schematic, with the clock and data nets of the bench loaded as in the slice), and every window
   keeps at least 53.1 ps of setup and of hold at ss.

Memory of the first 4:1 mux
   In each branch of the first 4:1 mux the NMOS and PMOS stacks were clock, clock and data, the
   clock devices next to the merge node. In a closed window one clock device was on, so the stack's
   inner nodes sat on the merge node with the charge of that window's earlier bits. On the serial
   edge bench the differential crossings of each serial pair spread over 11.6 ps peak to peak
   (3.21 ps rms) within a window and direction at ss, 6.86 ps (2.05 ps) at tt and 4.71 ps
   (1.41 ps) at ff, and the window offsets reached 1.18 ps at ss, against 2 ps, 0.7 ps and 1 ps
   (``make seredge CORNER=C``, runs/seredge_first_mux_*.txt, schematic, the serial nets loaded by
   the whole driver). An edge after a change of its stream came 4.6 to 5.7 ps later at ss than one
   without, in both directions, and the bit four UI earlier alone explained about 60% of the
   variance, with the window about 80%. Reordering the stacks had already been tried (Lane, Model
   against the lane at ss, attempt 3). Fix: each window is a pulse, phase k and phase k+3 of the
   ck4 clocks through a NAND2 and an inverter in the clock buffers, formed once for both taps and
   both polarities. Each branch is a NAND2 of its stream and its window, with the stream device
   next to the output and a 1-fin PMOS that holds the inner node at vdd while the window is
   closed, and the branches merge through folded NAND2 and NOR2 gates into two inverters. Every
   node is driven in every state, and the true and complement trees are equal, so the duty
   distortion of each pair cancels at its crossing. The edges now spread 0.09 to 0.11 ps peak to
   peak (0.025 to 0.037 ps rms), the window offsets are 0.12 ps at most and the duty distortion
   0.011 ps at most at tt, ss and ff (``make seredge CORNER=C``, runs/seredge_*.txt, schematic).
   Without the holding PMOS the branches gave 0.18 ps and 0.038 ps at ss, and a single-ended
   duty distortion of 6.1 ps; a plain NAND2 with the window on top gave 0.133 ps and 0.043 ps
   (copies of the timing bench's nominal deck with the de Bruijn pattern and the whole driver,
   ss, schematic).

Window pulses, first cut
   With a 4-fin PMOS in the window NAND and an 8/10-fin inverter after it, a window rose 13.3 ps
   and fell 19.2 ps after its phases at ss, a phase error of 2.99 ps against the 1 ps budget. Fix:
   6-fin PMOS and a 10/10-fin inverter, sized so that the rise through the stack and the fall
   through one PMOS take equal time; the phase error is 0.33 ps at ss (a copy of the timing bench's
   nominal deck, schematic).

Complement 2 GHz clocks early
   The complement of each 2 GHz clock passes an always-on transmission gate where the true clock
   passes an inverter. At 6 fins it arrived 2.4 to 2.9 ps early at ss, most of the clock buffers'
   1.82 ps phase error. Transmission gates of 4, 3 and 2 fins gave 0.80, 1.12 and 2.95 ps, and
   the true clock's first inverter with an 8-fin PMOS overshot to 0.74 ps. Fix: 4 fins and a 7-fin
   PMOS in the first inverter, which evens its rise and fall; the clock buffers' phase error is
   0.48 ps at tt, 0.32 ps at ss and 0.35 ps at ff (``make seredge CORNER=C``, runs/seredge_*.txt,
   schematic).

First output inverter of the static mux
   The first cut kept the old 13/8-fin first stage, whose low switching point suited the old
   merge node, and the serial nets fell 6.5 ps after they rose at ss (stand-in load). With the
   whole driver as load, 10/10, 8/12 and 6/14 fins (NMOS/PMOS) gave -0.73, +4.01 and +9.65 ps at
   ss, and 10/10 fins -1.40 ps at tt and -1.71 ps at ff. Fix: 10/11 fins; the single-ended duty
   distortion is -0.54, 0.50 and -1.08 ps at tt, ss and ff (``make sertiming CORNER=C``,
   runs/sertiming_*.txt, schematic), and the differential figure of the edge bench 0.011 ps at
   most. Every window keeps at least 51.5 ps of setup and 59.5 ps of hold at ss.

Edge bench run time
   With the whole driver as the serial nets' load, the edge bench took 466, 492 and 590 CPU s at
   tt, ss and ff against an aim of 180 s, four fifths of it in the driver. A 4 ps step ceiling
   saved 14% and moved edges by 0.42 ps (runs/seredge_convergence_ss.txt). Fix: the serial nets
   are loaded by their next stage alone, the driver's select stages of every segment with the
   wire of their data nets. On the first mux at tt this moved no figure by more than 0.07 ps and
   took 150 against 604 CPU s (runs/seredge_load_tt.txt, schematic). The bench takes 155 to 207
   CPU s a corner (runs/seredge_*.txt), so the aim is missed at ff only.

Lane
----

Long channel without FFE
   The behavioural lane (an ideal 50 ohm driver, pads, long channel and far end, tt) made one
   error in 179 bits with the post tap off, and its eye was 2.3 mV high. With a post weight of
   10/64 the eye opened to 51 mV and 0.58 UI, and with 22/64 to 94 mV and 0.84 UI. The post tap
   is needed on the long channel.

Lane run time
   The first transistor lane at tt needed about 14 CPU minutes for 200 bits, against about six
   planned: the driver's 1,774 simulated devices cost about 44 s of CPU a nanosecond and its
   operating point about 80 s. With the 1 ps step ceiling that the ff corner then needed, a lane
   took about 25 minutes on one thread. With the solver settings below, a 2 ps ceiling, no
   operating point and a run that ends 2.5 ns after the last compared bit (133 or 134 compared
   bits), the first lane's slice took 14.6 CPU minutes at ss, 17.2 at tt and 21.7 at ff, against
   an aim of 15. On the repaired driver the lane takes 12.7 CPU minutes at tt, 11.2 at ss and
   16.2 at ff after its tables (lane_cpu_s in runs/lane_tt_long.txt, runs/lane_ss_long.txt and
   runs/lane_ff_long.txt, schematic), so the aim is missed at ff only. The ceiling is set by the
   channel ladder under gear integration (below). Run again with no more than one other
   simulation beside it, the ff lane took 14.6 CPU minutes after its tables on unchanged figures
   (``signoff sim signoff/tx.toml lane --corner ff``, runs/lane_cpu_ff_1.txt), so the 17.0 minutes
   of the sign-off run came from crowded cores, and the aim is met. A truncation factor of 56
   saved 17% at ff but cost 0.39 mV of eye at ss (runs/lane_cpu_ff_2.txt,
   runs/lane_cpu_ss_trtol56.txt) and was not taken.

Operating point of the whole lane at ff
   At ff (-40 C) the operating point of the lane failed after gmin and source stepping and the
   transient operating point ("timestep too small" at a data input), while tt and ss converged
   (the lane bench in ``signoff run signoff/tx.toml --only spec``, schematic).
   Fix: the lane starts at power-up (``uic``) with the vs bypass charged to vs and the bench
   inductor carrying vs/200 ohm, so that the vs network does not ring through the compared bits.

Trapezoidal integration at ff
   Started from power-up, the ff lane (the lane bench on the ff header of ``signoff run``,
   schematic) stopped at 0.86 ns with a time step of 5e-24 s on a data
   input under the trapezoidal rule; a solver tolerance of 1e-11 A did not help, gear
   integration did. Fix: the lane runs with ``method=gear``.

Time step at ff and -40 C
   With gear and a 4 ps ceiling, the ff lane stopped at 1.477 ns with a 5e-24 s step, ngspice
   naming dm0, a data input that was not switching. The named node is only the first free node in
   ngspice's ordering: it became the inductor's node when the data sources were declared after
   the slice. A shunt on every node, reltol 1e-4, gmin 1e-15 with abstol 1e-13, the Sparse solver,
   maxord 2, itl4 100, 1 fF on dm0 and junctions on the kit buffers all stopped, and 2 ps and 1 ps
   ceilings ran. Cause: ngspice's default charge tolerance, 1e-14 C, is about a hundred times the
   charge of a 0.15 fF net at 0.7 V, so the truncation-error check passed every step and only the
   ceiling limited it. Just before the stop the steps grew to 3.4 ps while the slice's 20-fin
   clock inverters were mid-edge, and the next step never converged. Fix: ``chgtol=1e-16`` with
   ``trtol=28``; the first 1.6 ns at ff then run at a 4 ps ceiling in 92 s
   (runs/lane_timestep_ff.txt, ff, schematic).

Step ceiling of the lane
   With the charge tolerance mended, the ceiling is set by the channel: the channel and far end
   alone, driven by an ideal source under gear, differ from a 0.5 ps run by 1.99, 0.52 and
   0.11 mV at 4, 2 and 1 ps. The lane runs at 2 ps. At ss, halving it to 1 ps moved the eye by
   0.05 mV and 0 UI, while 4 ps lost 1.47 mV and 0.024 UI (runs/lane_convergence_ss.txt, first
   lane's slice with codes 109 and 112, schematic).

Start of the lane rang Vs and charged the channel from Vs
   With the bench inductor started at vs/200 (2.14 mA at ss) and the channel and far end at zero,
   the Vs ripple over the compared bits was 19.7 mV at ss and the mean Vs current 3.15 mA, because
   the mean current at post code 22 is 2.86 mA, the driver charged about 36 pF of line a pad and
   the 10 pF far-end node from Vs, and the serialiser's equal start-up outputs draw 8.2 to
   11.5 mA through both legs of every unit for about 350 ps. Fix: a 1.4 ns run of the slice alone
   gives the mean Vs current, the pads' common mode and the start-up current; the channel and far
   end start at rest at that common mode, and the Vs network is integrated backward over the
   start-up current so that the inductor carries the mean current when the data arrive. The
   ripple is 5.25 mV and the energy 0.332 against 0.352 pJ/bit at ss (runs/lane_start_ss.txt,
   doc/lane_vs_start_ss.png, schematic). The first start overstated the tt energy too (0.345
   against 0.327 pJ/bit).

Idle-held start stalled (rejected)
   Holding the driver idle until the data arrived, with the lines preset at the common mode,
   stalled at tt at 522 ps with steps of 1 to 10 fs, the keeper pull-up's inner node flipping on
   every step; 5 CPU minutes did not pass 523.5 ps. The same deck ran without the presets or
   without idle. The start-up current is taken into the Vs start instead.

Eye at ss with the codes of tt (resolved)
   With the trim and post codes found at tt, the first lane at ss was error-free but its eye was
   16.7 mV high and 0.49 UI wide (``signoff run signoff/tx.toml``, ss, first lane), against the
   specification's 40 mV, and 22.0 mV with the trim codes of ss (runs/lane_ss_long_sscodes.txt).
   The driver's repairs (post segments in step with the main segment, less capacitance on each
   pad, codes up to 23) and codes from calibration and training at ss closed it: 50.7 mV on the
   first serialiser output stage, then 44.6 mV once the serial nets carried their 64 wire loads,
   and 53.5 mV and 0.712 UI with the duty distortion of the serial nets removed
   (``make lane CORNER=ss CHANNEL=long``, runs/lane_ss_long.txt, codes 115, 113 and 20,
   schematic).

Model against the lane at ss (resolved)
   The link model's eye on the lane's own bits and codes must lie within 20% of the lane's. It
   does at tt (82.5 against 74.6 mV, 10.5%) and ff (89.4 against 86.9 mV, 2.8%), but not at ss
   (runs/lane_*_long.txt, schematic lane, model on schematic tables at the same corner).

   1. Trained lane with the serial nets loaded by 64 wire segments and the 4:1 mux output taken
      through 12/10 and 56/48-fin inverters: model 75.2 mV, lane 44.6 mV, 68.5% (before that
      load and stage, 75.2 against 50.7 mV, 48.4%). Per-bit samples showed that the lane's bits
      just after a change fell short of the model's by 11 to 17 mV, in both polarities. The
      model's own inputs were checked: the pulse deck at the lane's 2 ps ceiling and charge
      tolerance gave 80.1 mV, a weaker kit buffer on the serial inputs 80.2 mV, and the
      driver's superposition with post code 20 matched a transistor run within 0.43 mV of a
      106 mV peak, all at ss. The serial nets rose 15 ps later than they fell at ss.
   2. First stage of the 4:1 mux output at 8 and 13 fins, duty distortion 3.9 ps at ss
      (Serialiser, above): lane 53.5 mV, model 75.2 mV, 40.6%
      (``make lane CORNER=ss CHANNEL=long``).
   3. Stacks of the 4:1 mux reordered, the data device next to the merge node, so that a branch's
      inner nodes would not carry its previous bit: the serial nets' jitter within a window and
      edge direction went from 2.7 to 1.9 ps rms on dm but from 2.3 to 2.5 ps on dp, and the duty
      distortion rose to 7.2 ps (the serialiser timing bench's nominal deck at ss, schematic).
      Rejected; the lane was not run on it.

   Cause: the near-end mid-bit levels of the lane agree with the model's superposition within
   4 mV of 200 mV, but the lane's near-end zero crossings move from the model's by -5 to +5 ps
   (2.9 ps rms) with the data. Applied to the model's far-end samples through the slope of its
   step response, those deviations bring the model's eye to 53.8 mV against the lane's 53.5 mV,
   so the whole difference is the slice's data-dependent jitter at ss, which a pulse-response
   model does not carry. At the serial nets at ss about 80% of that jitter follows the edge's
   direction and the bit that the same window sent four UI earlier (a branch of the 4:1 mux
   switching after a change of its stream is late by about 5 ps); at tt the jitter is 1.4 ps rms
   and at ff 0.9 ps. A four-entry table of that dependence, taken from the serialiser's own run
   and applied the same way, estimates the model's eye at 64.9 mV, 21% above the lane. The
   near-end comparison and both estimates were computed from the lane's waveform and the
   serialiser's nominal run at ss by short scripts outside the project, not by the model. With
   the 2 GHz clock nets at four wire loads (Wire loads, below) it was 40.9%
   (``signoff run signoff/tx.toml --only spec``, ss, schematic).

   Fix: the static 4:1 mux on window pulses (Serialiser, Memory of the first 4:1 mux), with the
   pre-driver built from select stages (Wire loads). The lane gives 79.6 mV and 0.848 UI at ss
   and the model 74.0 mV, 7.0%; at tt 88.0 against 82.7 mV (6.1%) and at ff 95.4 against 89.5 mV
   (6.2%) (``make lane CORNER=C CHANNEL=long``, runs/lane_*_long.txt, codes 115, 113 and 20 at
   ss, schematic lane, model on schematic tables). The eye at ss rose by 26.2 mV on the same
   PRBS-7 bits. The model now lies 6 to 7% below the lane at every corner. Its pulse table is
   driven from kit buffers rather than from the serialiser; the cause of the difference was not
   traced further. The row is met.

Wire loads
----------

Loads missing outside the cells
   The netlist check (``make netcheck``) found seven local nets without a wire load when it was
   first run: the six source nets of the bench clocks and the output of the serialiser bench's
   stand-in load. Reading the benches against it showed that the serialiser timing bench loaded
   none of its clock and data nets, which tx_slice and the lane load, and that tx_slice gave each
   2 GHz clock net one load for each tap although it runs past two latch-muxes in each. Fix: the
   loads were added (the bench sources are ideal, so no figure moves there), each 2 GHz net in the
   slice and in the timing bench carries four and each 4 GHz phase two. The timing bench was run
   again at every corner (runs/sertiming_*.txt, schematic).

Main to post skew at doubled wire loads
   With every wire load doubled (``make wireload``, runs/wireload/skew_*.txt, schematic) the lag
   of the post tap behind the main tap at the pads is 2.12 ps at tt and 5.88 ps at ss, against
   the project's budget of 2 ps (0.95 and 0.99 ps at wl = 1); at ff it is 0.36 ps. At ss the main
   tap's delay grows by about 5 ps and the post tap's by about 9 ps. Cause: each net of the
   pre-driver carries the same 0.15 fF however many units its segment drives, so in the post
   segments of 1 to 8 units, whose select and data stages are a few fins, the wire is a far larger
   share of each node's load than in the 41-unit main segment; the tri-state select node alone
   carries five wired nets. Attempt: the pre-driver sized for doubled wire (2.5 fins of wire
   counted as 5, 6 as 8.5 and the tri-state's 12 as 24), which cut the growth of the post tap's
   delay at ss from 9 to 7 ps: skew 1.85 ps at ss and 2.08 ps at tt at wl = 1, 3.08 and 0.86 ps
   at wl = 2 (``signoff sim signoff/tx.toml skew --corner C --at wl=W``, schematic). It broke the
   row at tt at wl = 1 and still missed at ss at wl = 2, so it was not kept.

   Fix: the select and data path of every segment is built from one stage (tx_ffesel), as many
   stages as the segment's leg gates load its data nets, and every leg's gate stage is one cell
   (tx_leggate) whose gate net, NAND output and stack node carry one wire load for each unit of
   leg width. Every node of a post segment then sees the main segment's load and wire in
   proportion, and the skew is 0.34, 0.19 and 0.46 ps at tt, ss and ff at wl = 1, and 0.19 and
   0.96 ps at tt and ss at wl = 2 (``make skew CORNER=C``, runs/skew_*.txt;
   ``signoff sim signoff/tx.toml skew --corner C --at wl=2``, runs/wireload/skew_*.txt;
   schematic). The attempts on the way, each on a copy of the skew deck at fixed codes with the
   stage nodes probed (schematic):

   1. One stage of one unit for every unit of the segment (m = u), leg gates as before: 6.89 ps
      at ss and 7.45 ps at ss with wl = 2. Each data net feeds 18 leg-gate NANDs, and the small
      legs hold them at their least size, 72 fins in the 1-unit segment and 42, 27.8 and 20.3 fins
      a unit in the 2-, 4- and 8-unit segments against 14.2 in the main segment, so the small
      segments' data edges lagged by 2.3 to 17.6 ps. Fix: stages counted from the leg gates' load.
   2. Stages counted from the load, each leg-gate net at one wire load: 0.55 ps at ss and 2.62 ps
      at ss with wl = 2, the post leg gates 1.2 to 3.2 ps late. Fix: leg-gate wire scaled with leg
      width (1.51 ps at ss with wl = 2, but 43% more energy at ss with the first stage sizes).
   3. One wire load on each stage net: 2.04 ps at ss with wl = 2, the gates rising 1.1 ps before
      they fell, so that the post tap's delay moved by 2 ps with the main bit. Fix: a data
      inverter of 4/3 fins (NMOS/PMOS).
   4. Without the stage's first data inverter: 1.45 ps at tt and 1.59 ps at ss with wl = 2, rise
      and fall 4 ps apart; with a 5/3-fin data inverter, 0.37 ps at tt and 1.35 ps at ss with
      wl = 2 for 2.4% less energy. Not kept.
   5. NANDs at an effort of 5: 2.34 ps at ss with wl = 2. Not kept.
   6. A NAND-NAND select, the branch not selected held static: 3.19 ps at tt, the gates rising
      10 ps before they fell, for 5% less energy. Not kept.
   7. NAND data device 1.5 and enable 3 times larger: 3.6% less energy, 0.79 ps at tt with the post
      pull-down gates 0.8 ps early. Not pursued.

Cold training at ss with doubled wire loads (resolved by the model from the slice's edges)
   With every wire load doubled, the model's cold training on the long channel at ss ended on the
   lock time-out after 2.494 us at post code 0, and the warm run did the same, so the lane of the
   wire-load study stopped before its transient (``make wireload``, lane at ss, model on the wl = 2
   tables of the lane bench). With the staged pre-driver at wl = 2 the checker's lock at the reset
   post code no longer holds, although the noise-free worst-case eye at post code 0 is closed at
   wl = 1 too (-73.0 mV at wl = 1, -57.2 mV at wl = 2, ``tx_model sweep`` on the same tables). From
   the top preset (``--start-post-code 23``, as at 20 Gb/s) training ends done, but at post code
   14: preset selection at the register's level of 50 mV picks preset 0 (post code 2, 1070 samples
   inside the level against 2067 at post code 23), because de-emphasis lowers the amplitude, and
   refinement holds at 14 once the window sum (108) falls inside the dead zone (136), where the
   model's best code is 21 (worst-case eye 22.7 mV at 14 against 57.8 mV at 21). At wl = 1 cold
   training from post code 0 ends done at code 20 at every corner. The study's lane at ss then ran
   at the calibrated trim codes and the model's best post code, given as a design run
   (runs/wireload/lane_ss.txt says so): 132 PRBS-7 bits, 0 errors, 78.8 mV, 0.872 UI, model 10.5% under
   the lane (``PU_CODE=115 PD_CODE=113 POST_CODE=21 signoff sim signoff/tx.toml lane --corner ss
   --at wl=2``, schematic). The lock at the reset code, the preset figure of merit at a
   fixed level and the dead zone belong to the logic and were not changed here. On the model
   built from the slice's own steps and edge table, cold and warm training at ss with wl = 2 end
   done on both channels from post code 0 (long channel: cold 7.198 us at post code 21, warm
   0.43 us; short: cold 8.538 us at post code 8; ``make wireload`` with ``WIRELOAD_ONLY='^model
   ss'``, runs/wireload/model_ss.txt, model on schematic tables), so the item left
   signoff/pending. The worst-case lane at ss and wl = 2, on the codes given as a design run, gave
   47 bits, 0 errors, 68.2 mV against the model's 64.7 mV on the same bits
   (runs/wireload/lane_worst_ss.txt, schematic).

Wake reader at doubled wire loads
   The wake bench's reader placed the driver's delay by matching each zero crossing of the final
   period to the pattern's change in its UI or the one before, so it took the delay to be under
   2 UI and picked the nearer change. With the staged pre-driver at ss and wl = 2 the delay is
   longer, the crossings matched the wrong changes and the run failed ("bit 0 of the final period
   reads -0.0588 V", ``make wireload``, wake at ss). Fix: the whole-UI part of the delay is the one
   shift of the pattern, up to 4 UI, under which every crossing falls on a change of its own
   direction, and a set of crossings that no shift or more than one shift explains fails (unit
   tests at 1.76 and 2.88 UI and with a crossing that no shift explains, ``make test``). The wake at
   ss is 0.112 ns, and 0.104 ns at -40 C (``signoff sim signoff/tx.toml wake --corner ss``,
   schematic); at wl = 2, 0.135 ns and 0.126 ns at -40 C (``make wireload``, wake at ss,
   runs/wireload/wake_ss*.txt, schematic).

Pre-driver energy with the staged select (unmet aim)
   The staged pre-driver takes 0.102 pJ/bit at tt against the 0.10 pJ/bit of its budget (0.079
   before), with 5.4 fF on a serial input at tt against 4.2 fF before, 4.9 fF at ss and 6.3 fF at
   ff, under the 8 fF that the 4:1 mux drives (``signoff sim signoff/tx.toml drvtrim --corner
   C``, schematic). The cost is the wire of 46 select stages and the wider leg-gate stages.
   Attempts 4, 6 and 7 above cut 2.4 to 5% and each broke the skew. The lane's energy at tt is
   0.218 pJ/bit against the specification's 0.8 (runs/lane_tt_long.txt).

Model against the lane at doubled wire loads (resolved)
   On the first 4:1 mux, at wl = 2 the model's eye at ss was 49.8% above the lane's (73.0 against
   48.8 mV, ``make wireload``, schematic), against 40.9% at wl = 1, because the serialiser's
   data-dependent jitter grows with the load on its nets (Lane). The static 4:1 mux removed that
   jitter (Serialiser, Memory of the first 4:1 mux); the figures at wl = 2 are in
   runs/wireload/lane_*.txt and the datasheet.

Logic flow
----------

Each entry is from the stock OpenROAD flow on the logic (``make flow``, routed layout with
extracted parasitics, slow Liberty corner with the 5% derate unless it says otherwise).

Comparator input budget
   With cmp_out given an input delay of 1400 ps, repair after the floorplan ended at -673 ps on
   the SAR's product register, because a decision runs into the 9 x 9 multiply of the geometric
   mean and the budget left it about 600 ps. Fix: the budget follows the chain that sets it,
   cmp_en's own output budget (400 ps) and twice the comparator's slowest decision at ss (118 ps,
   runs/cmp_ss.txt), 700 ps in all. The routed path holds +213 ps.

Training level path on ripple adders
   The far-end level update (a count, a compare, then the level plus or minus its step, all in one
   ck500 cycle) missed by 183 ps after the clock tree and 278 ps after global routing. Cause: the
   platform's adder map left ripple chains of full and half adders that ABC cannot restructure.
   Fix: no adder map, so ABC maps the adders. The worst register-to-register path holds +273 ps.

Output buffers on dm and dp
   dp5 missed by 18.7 ps at global routing: 65 ps of ck2i tree, 94 ps from clock to output of the
   flop, 27 ps of inverter and 31 ps of the port buffer, against the 200 ps that the latch-muxes'
   window leaves after 20 ps of uncertainty. Fix: ports are buffered on the inputs only. dp5 held
   +5.1 ps; the worst output path now holds +4.8 ps, dm1 into dm1 (runs/flow.txt). The flop is
   DFFASRHQNx1 because the serialiser's output registers are reset asynchronously, and that cell
   comes in one drive strength only. A synchronous reset there would map to the stronger flops and
   give about 20 ps more.

Comparator enable budget
   cmp_en with a 300 ps budget missed by 48 ps after the clock tree and 57 ps after global
   routing, because the ck500 tree alone takes about 195 ps at ss. Fix: a 400 ps budget, which
   the comparator's input budget above includes. The routed path holds +80.3 ps.

Output pins on one edge (rejected)
   Placing ck2i, dm and dp on the edge that faces the slice gave -5.2 ps at global routing against
   -3.35 ps without, so the pins were left to the placer.

Report capture in the timing session
   ``report_cell_usage`` redirected to a file stopped with STA-0566, and ``report_design_area``
   prints only through the logger. Fix: each section of the timing report is captured through the
   logger's string redirection.

Layout picture
   Drawn with the platform's layer colours, the routed block's PNG was 312 KB and unreadable,
   because the pale fills of the lower layers wash out the metal. Fix: M1 to M7 in strong colours,
   the layers below M1 hidden (119 KB).

Lane at 20 Gb/s
---------------

Cold training at 20 Gb/s did not lock
   On the long channel the model's cold training ended on the lock time-out at post code 0 after
   1.995 us, and the warm run did the same (``tx_model train --channel long --rate-gbps 20`` on
   the tt tables of ``make lane20 CORNER=tt``, model). The lock state runs at the post code of the
   codes register, 0 after reset, and with FFE off the long channel's worst-case eye at 20 Gb/s is
   -125 mV at tt. Fix: at 20 Gb/s the bench writes the top preset, 23, to the codes register
   before the cold run (``--start-post-code 23``). Training then ends done at code 21 after
   8.47 us at tt and at code 20 after 8.26 us at ff, in ck500 cycles of 1.6 ns. The logic is not
   changed. The model's best code is 23, the top of the range.

Vs current table at ss
   At 20 Gb/s and ss the table of Vs current per pattern was refused ("the pads cross 5.63e-11 s
   after the input, more than a UI") because the driver's delay, 56.3 ps, exceeds the 50 ps UI.
   The reader only needs the crossing to belong to the first rising bit, which holds until the
   pattern's next rise two UI later. Fix: the reader bounds the delay by that distance (its test
   covers a delay of 1.3 UI and refuses one past the next rise).

Eye at ss (resolved)
   At 20 Gb/s and ss the lane was error-free over 136 bits, but its eye was 3.4 mV high and
   0.22 UI wide, against 44.3 mV and 0.61 UI from the model on the same bits and codes
   (``make lane20 CORNER=ss``, runs/lane20_ss_long.txt, schematic; codes 115, 113 and 22). At tt
   and ff the lane's eye is 37.9 and 45.4 mV. The model agrees within 14% at ff and is 32% high
   at tt. The cause is the serialiser's data-dependent jitter, as for the model at 16 Gb/s and ss
   (Lane), which is a larger share of a 50 ps UI. The rows at 20 Gb/s are a stretch of the
   specification and gate nothing. With the static 4:1 mux the eye is 55.7, 50.7 and 61.1 mV and
   0.82, 0.85 and 0.82 UI at tt, ss and ff over 136, 135 and 137 bits without error, against the
   model's 49.6, 44.0 and 55.9 mV (``make lane20 CORNER=C``, runs/lane20_*_long.txt, schematic).

Continuous integration
----------------------

Flow time-out in a clean-clone run
   In a clean-clone run of ``.ci/run`` on commit 6faca1b (8 cores, every bench sharing them) the
   flow bench had not finished after its 45 minutes, so its six rows gave no value and the run
   failed. The flow starts only when the first eight benches free a core, and its detailed router
   then ran at about 1.7 threads. The same flow alone took 44.6 minutes and 79 CPU minutes
   (``make flow``, runs/flow.txt), against 22 minutes and 39.6 CPU minutes on an earlier day,
   with every figure of the routed layout the same to the digit: the host was slower, not the
   flow heavier. In the same run the ff lane took 37 minutes and the ff lane at 20 Gb/s 34, under
   their 45. Fix: time-outs of 90 minutes for the flow and 60 for the two lanes
   (signoff/tx.toml); no limit moved.

CPU of the whole run against the figure before the static mux
   The run above took 369 CPU minutes (366.2 user, 2.8 system, ``time bash .ci/run``) in 83.6
   minutes, against the 273 CPU minutes measured before the static mux, on an earlier day. The
   host was slower that day by a factor measured on the same work: the tree before the static mux
   (commit a338f2f) gave its ss lane in 1448 CPU s against 866.5 s in its own record (x 1.67), and
   the flow took 79 against 39.6 CPU minutes (x 2.0). Run side by side on the same host, the lane
   at ss after the static mux and the staged pre-driver took 1382 CPU s against 1448 s before
   (runs/lane_cpu_host_ss.txt, schematic). At x 1.67 the 273 minutes stand for about 456 on that
   host, but the whole run before the static mux was not repeated there, so the comparison is an
   estimate from those two benches. The benches added to the run took, in it, 291, 270 and 369
   CPU s (edge bench at tt, ss and ff, bench_cpu_s), and the replica and the skew at wl = 2 each a
   single run of their benches. Attempt: calibration in the zout bench takes a comparator
   staircase already run in the bench's own folder when its deck and every file it includes are
   the same (the cases rd_plus and rd_minus repeat the comparator offsets of pn_minus and
   pn_plus), so 12 of a corner's 54 staircases are not simulated again; ``signoff sim
   signoff/tx.toml zout --corner tt`` (tt and tt at -40 C) then took 33.6 CPU minutes, its
   figures at tt the same to the digit as in the run above. With it and the longer time-outs, a
   clean-clone run of ``.ci/run`` on commit 73d81bd took 390 CPU minutes (385.6 user, 4.6 system)
   in 74.2 minutes on 8 cores: spec 42 of 42 items in 3558 s, faults 4 of 4 in 634 s, SIGNOFF
   PASS, exit 0. In it the six lanes took 1433, 1333 and 1740 CPU s (16 Gb/s at tt, ss, ff) and
   1293, 1172 and 1636 CPU s (20 Gb/s), the edge bench 239, 219 and 307 CPU s; alone on that host
   the skew bench at ss and wl = 2 took 3.7 CPU minutes and the replica bench at tt 1.6. The whole
   run stays over the 180 CPU minutes that CI allows; the item is on signoff/pending.

Tables from the slice run
   The slice run that replaced the two kit-buffer pulse decks costs more than they did: the
   tables bench at ss took 669 CPU s, 437 of them in the slice run (64 UI of pattern after a lead
   of 16 UI, 2 ps step ceiling), against 296 CPU s before on the same host
   (runs/tables_cpu_before_ss.txt, runs/tables_cpu_after_ss.txt, ``signoff sim signoff/tx.toml tables
   --corner ss``, schematic). A table set is made in each of the six lanes, the worst-case lane,
   the three model benches and the replica fault's three reruns. Attempts: a 3 ps step ceiling
   saves 13% of the slice run but moves the edge table by up to 0.31 ps against 0.5 ps, against
   0.11 ps at 2 ps (runs/tables_convergence_ss.txt), so 2 ps is kept; a shorter lead is not
   possible, because the step fit needs every edge of its first period to have a full step of
   history behind it (16 UI at the step's 4.5 UI span); the post tap's words held static, since at
   post code 0 no segment takes them, left the slice run's CPU as it was (446 against 437 CPU s at
   ss on the same deck, the device evaluations dominating); the model bench's tables stop after a
   calibration that does not end done (TABLES_ON_CAL_FAIL=stop), so the replica fault's three
   reruns no longer make driver, slice or link tables.

CPU of the whole run with the slice run's tables
   A clean-clone run of ``.ci/run`` on commit aa44a80 (8 cores, empty HOME, ../shared beside it)
   took 503.7 CPU minutes (498.4 user, 5.3 system) in 92.6 minutes: spec 46 of 46 items in 4385 s,
   faults 4 of 4 in 802 s, SIGNOFF PASS, exit 0. Against the 390 CPU minutes of the run on 73d81bd
   the same day, the ten table sets of the lanes, the worst-case lane and the model benches took
   7338 CPU s (tables_cpu_s 653.7 to 900.6 a set), 4850 of them in the slice run (slice_cpu_s 412
   to 610), where the pulse decks had cost about 78 CPU s a set; the worst-case lane took 1366.6
   CPU s (692.5 of tables, 672.2 of lane, 49 compared bits); the six lanes took 1898.9, 1798.0 and
   2257.7 CPU s (16 Gb/s at tt, ss and ff) and 1767.8, 1601.4 and 2326.6 CPU s (20 Gb/s). The
   replica fault's reruns stopped after calibration at every corner, as intended. The run is
   therefore larger than before by about 114 CPU minutes, most of it the slice run (Tables from
   the slice run, above); the item stays on signoff/pending.


CPU table of the tree before the lean lane
   The CPU table (``make cputable``) of a clean-clone run of ``.ci/run`` on commit 6ae9728, which
   holds the circuits and benches of 4956958 and the benches' own CPU figures, gives 281.3 CPU
   minutes (277.9 user, 3.4 system) in 70.8 minutes on 8 cores, SIGNOFF PASS. Two other runs of
   design work shared the host, so its figures lie above those of an idle host. The six lanes and
   their tables took 116.8 CPU minutes, the worst-case lane 11.4, the model benches 24.3, zout 38.0
   (calibration 22.6 of it, 36 runs), the flow 40.0 and the fault reruns 9.3. The lane's own
   transient cost 4.02, 3.75 and 4.88 CPU s a simulated UI at tt, ss and ff (lane_cpu_s 751.7,
   701.2 and 914.0 over 187.2 UI). The table is runs/cpu_table_before.rst.

Solver settings of the lane and the slice run
   The bench clocks and data became behavioural sources whose edges are smooth functions of
   time, so that no source corner cuts the step, and the solver settings of every transient that
   runs the slice deck moved to one place (bench/lib/solver.sh). Each variant of ``make
   convergence CORNER=ss`` (schematic, long channel, trim codes 115 and 113, post code 21 from the
   run's own calibration and training) was compared with the same run at a 1 ps ceiling and the
   default tolerances, of its own integration method (runs/convergence_ss.txt). The rule is the
   eye height within 0.5 mV, the width within 0.01 UI and the slice run's edge table within 0.1 ps.

   - The smooth sources alone, Gear at 2 ps with trtol 28 as before: 32.6 points a UI against 42
     with breakpoints, but the eye 1.19 mV from the Gear reference. Gear at 2 ps had moved the
     eye as much before, which the old reference at 0.5 ps with the same tolerances did not show.
   - Gear at 2 ps and 2.5 ps with reltol 5e-3: 1.41 and 2.28 mV. Gear is rejected.
   - Trapezoidal at 1 ps and default tolerances lies 0.16 mV and 0.025 ps from the Gear reference,
     and is the reference of the trapezoidal variants.
   - Trapezoidal at 2.5 ps (reltol 5e-3 or 2e-3): 0.52 and 0.51 mV, over the rule. At 3 ps the edge
     table moved by 0.18 ps, at 4 ps by 0.28 ps and 1.66 mV.
   - Trapezoidal at 2 ps with reltol 5e-3: 0.32 mV, 0 UI, 0.051 ps, 3.41 iterations a point.
   - Trapezoidal at 2 ps with reltol 1e-2, vntol 100 uV and abstol 100 pA: 0.36 mV, 0 UI,
     0.040 ps, 31.3 points a UI and 3.24 iterations a point, the cheapest variant within the rule
     (1.91 CPU s a simulated UI on the shared host, against 5.25 for the reference and 3.21 for
     the sources alone). These are the settings of every such bench.

CPU of the whole run with the smooth sources and solver settings
   A clean-clone run of ``.ci/run`` on commit c05a95c (8 cores, idle host, empty HOME, ../shared
   beside it) took 191.7 CPU minutes (188.6 user, 3.2 system) in 41.4 minutes, SIGNOFF PASS
   (doc/cpu.rst). The lane's transient took 1.92, 1.87 and 2.00 CPU s a simulated UI at tt, ss and
   ff with 31.4 points a UI and 3.24 to 3.48 iterations a point. Against the run before, the lane's
   eye at ss moved from 81.52 to 82.23 mV, within the 1.19 mV by which Gear at 2 ps had stood off
   the reference (Solver settings of the lane and the slice run), and the energy at tt from
   0.21900 to 0.21909 pJ a bit, by 0.04%, which the smooth edges of the bench data sources at the
   kit buffers' inputs account for. The whole run and the lane stay over their aims; both items
   are on signoff/pending.
