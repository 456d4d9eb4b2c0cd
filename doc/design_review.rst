Design review
=============

The plan of the slice was reviewed before design work by reading and arithmetic, and each
finding below changed the plan. A second reading of the plan raised five more cases (S1 to S5).
The table keeps each failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Where that test or run is not built yet, the table says so, and the item is
listed in signoff/pending.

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
       ck4p0 edge may sit from -9.7 to 165.4 ps after the ck2i edge, and every window has at least
       59 ps of setup and of hold at the nominal phase (tt, schematic); at ss the range is 2.1 to
       164.6 ps with at least 53 ps of setup and of hold (``make sertiming CORNER=ss``,
       runs/sertiming_ss.txt), and at ff -15.4 to 165.9 ps with at least 56 ps
       (runs/sertiming_ff.txt). The lane is error-free at tt, ss and ff (``signoff run
       signoff/tx.toml``).
   * - R2
     - A 7-bit trim could not hold the calibration pass shifted by a 35 mV comparator offset for an
       untrimmed 75 ohm driver at ss, so the SAR saturated.
     - serious
     - 8-bit trim, base of 64 LSB, untrimmed design point at code 81.
     - Logic bench cases at 35 and 75 ohm untrimmed with offsets of both signs, and the zout bench's
       mismatch cases. Not built yet.
   * - R3
     - Pull-down calibration at the zq pad put the external resistor in parallel with the replica
       pull-down, so both passes ran to code 0.
     - serious
     - A second replica pull-up (PU2) stacks on the replica pull-down at an inner node.
     - The zout bench's pull-down figure and a logic bench case with the pull-down untrimmed at
       35 and 75 ohm. Not built yet.
   * - R4
     - The calibration error table left out rounding, the reduced overdrive of the switch, the
       replica's tracking and the errors that the pull-down inherits (9.4% with rounding).
     - moderate
     - Half-LSB leg, rounded geometric mean, switch share of 15%, 0.5 mV comparator resolution.
     - The zout bench with mismatch cases and a unit test of the SAR's rounding with unequal pass
       codes in both orders. Not built yet.
   * - R5
     - The model's Vs ripple was to come from a lane waveform that its own bench never makes.
     - moderate
     - The model computes the ripple from the Vs current of block runs through the Vs network.
     - The lane prints the model's ripple beside its own. Not built yet (the model comes later).
   * - R6
     - A word-half select that starts at reset release takes either phase, so the halves of the
       serial word could go out swapped.
     - moderate
     - Each fast stage's select is derived from the slower domain.
     - ``make test`` (test-words): reset released at each of the four ck2i phases gives the same
       bit order, alignment and latency for PRBS-7 and PRBS-31.
   * - S1
     - At ss the pull-up's source is the pad, so its resistance falls with the pad voltage, and
       the small-signal impedance (dV/dI) lies below the ratio V/I that the SAR nulls.
     - serious
     - Output impedance is defined as dV/dI at vs/2 in every bench. Calibration must correct its
       target for the difference, or the pull-up switch share must be cut.
     - The trim bench prints both. At the code that gives 50.1 ohm by dV/dI, the pull-up reads
       53.5 ohm by V/I at tt (``make drvtrim CORNER=tt``, runs/drvtrim_tt.txt) and 54.6 ohm at ss
       (``signoff sim signoff/tx.toml drvtrim --corner ss``), so the case holds with a 9% gap at
       ss. The calibration loop and the zout bench are not built yet.
   * - S2
     - The hand-off of the 2 GHz words from the logic to the latch-muxes had no stated capture edge
       or arrival window, so words could interleave at one corner and fail setup at another.
     - serious
     - Bits 0, 1, 4 and 5 of a word are taken on the ck2i falling edge and bits 2, 3, 6 and 7 on the
       ck2q falling edge. A word may arrive from -117 to +233 ps after the ck2i rising edge at tt
       and at ff, and from -118 to +220 ps at ss.
     - The serialiser timing bench sweeps the word launch and prints the window
       (runs/sertiming_tt.txt, runs/sertiming_ss.txt and runs/sertiming_ff.txt). The flow's
       output constraint and lane runs at both ends of the window are not built yet.
   * - S3
     - A far-end return of error signs alone cannot serve both preset selection (counts of wrong
       bits) and sign-sign refinement (level-error sign), and it is not aligned to the bits.
     - serious
     - The slicer returns the sliced bit and the level-error sign of the same UI, words are
       aligned before use, and training completes only near the model's best code.
     - Not built yet (training logic and model).
   * - S4
     - Codes taken from each corner's nominal replica tables ignore replica mismatch, so the zout
       bench would read the driver's own shift only and pass a failing part.
     - serious
     - Each mismatch case simulates its own replica and comparator, runs the SAR on them, and
       applies the codes to a driver with the same offsets.
     - Not built yet (zout bench).
   * - S5
     - With the half-weight leg on, a SAR that keeps a bit while the leg is weak ends 0.5 to 1.5 LSB
       low, so the pull-down total reaches 10.3% against 10%.
     - serious
     - Each trial is decided at the code less half an LSB (trial code minus one with the half leg
       on), and PU2's half leg is off during pull-down calibration.
     - A unit test of the SAR's decisions and the zout bench. Not built yet.
