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

Pre-driver energy over its budget (unmet)
   The pre-driver takes about 0.21 pJ/bit at tt (``make drvtrim CORNER=tt``) against its
   0.08 pJ/bit share of the energy budget. The leg gates and their wires alone take about
   0.066 pJ/bit; the rest is the local-net load on every switching gate net and the gating NAND
   of each leg. The lane's total at tt stays under the specification's 0.8 pJ/bit (README).

Input capacitance at ff (unmet)
   The pre-drivers present 9.0 fF on a serial input at ff against the 8 fF that the 4:1 mux was
   designed to drive (7.3 fF at tt, 6.2 fF at ss). The floor is one 1-fin pair a unit times 64
   units plus Miller; a first stage shared per segment would cut it at the cost of unequal delay
   between segments.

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
   and a four-high stack driving 8 fF would need about 60 fins. The 4:1 mux uses clocked branches
   on one shared node and a 20-fin output inverter.

Timing bench arithmetic
   A time helper passed unevaluated sums to awk, so the bit check started three words early
   (21 false errors, the serialiser timing bench, ``make sertiming``, schematic; its corner was
   not recorded) and the energy window had zero length, and the energy was divided by 64 UI
   instead of 32 (a factor of 2). Both were fixed, and the checker's unit tests compare in
   picoseconds, because doctest's default approximate scale passed any value in seconds.

Lane
----

Long channel without FFE
   The behavioural lane (an ideal 50 ohm driver, pads, long channel and far end, tt) made one
   error in 179 bits with the post tap off, and its eye was 2.3 mV high. With a post weight of
   10/64 the eye opened to 51 mV and 0.58 UI, and with 22/64 to 94 mV and 0.84 UI. The post tap
   is needed on the long channel.

Lane run time (unmet plan)
   The first transistor lane at tt needed about 14 CPU minutes for 200 bits, against about six
   planned: the driver's 1,774 simulated devices cost about 44 s of CPU a nanosecond and its
   operating point about 80 s. With the 1 ps step ceiling that the ff corner needs (below), a
   lane takes about 25 minutes on one thread with five runs on the machine. Kept for the first
   lane: signoff runs the three corners at once, and the lane bench is allowed 45 minutes.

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

Gear integration at ff with a 4 ps step ceiling
   With gear and a 4 ps maximum step, the ff lane (-40 C) stopped at 1.48 ns with a time step of
   5e-24 s, ngspice naming a data input that was not switching (``signoff run
   signoff/tx.toml``, ff). Each variant was run to 2.5 ns on the same ff deck: a 1e12 ohm shunt
   on every node took away the singular-matrix warnings but stopped at 1.48 ns; reltol 1e-4
   stopped at 1.23 ns; gmin 1e-15 with abstol 1e-13, the Sparse solver in place of KLU and
   maxord 2 stopped at 1.48 ns; trtol 1 stopped at 2.23 ns. The same deck at 27 C ran, and
   step ceilings of 2 ps and 1 ps ran. Cause: not isolated; the stop depends on the temperature
   of the ff models and on the step ceiling, not on the solver. Fix: a 1 ps step ceiling at every
   corner. The whole ff lane then ran: 158 bits, 0 errors, 100.9 mV, 0.80 UI (``signoff run
   signoff/tx.toml``, ff, schematic). At tt the 1 ps ceiling moved the eye from 73.9 mV
   and 0.76 UI to 75.9 mV and 0.78 UI (post code 22), so the 4 ps runs were also 3% off.

Eye at ss with the codes of tt (unmet)
   With the trim and post codes found at tt, the lane at ss is error-free but its eye is
   16.7 mV high and 0.49 UI wide (``signoff run signoff/tx.toml``, ss, 1 ps step ceiling;
   15.9 mV and 0.48 UI with the earlier operating-point start), against the specification's
   40 mV. At ss the trim bench finds codes 109 and 112 in place of 80 and 81 (``signoff sim
   signoff/tx.toml drvtrim --corner ss``), so the driver runs about 20% above 50 ohm
   (conductance 144 against 173 LSB). With those ss codes and post code 22 the eye is
   22.0 mV and 0.54 UI (runs/lane_ss_long_sscodes.txt, ss, schematic), still short of 40 mV, so
   calibration alone will not close the row: the driver's edges and the largest post weight
   (22/64) at ss are the next things to examine. Calibrated and trained codes per corner come
   with the logic and the model.
