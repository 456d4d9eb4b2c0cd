Logic
=====

The logic of the slice is synthesisable SystemVerilog in rtl/. It sends PRBS words to the
serialiser, calibrates the driver's pull-up and pull-down against the external resistor through
the replica and the comparator, and trains the post tap from the far-end slicer's returns. The
top module is ``tx_top``.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - tx_top
     - reset synchronisers, the blocks below, register read-back
   * - tx_regs
     - register block: codes, presets, control, status, time-out limits, far-end level
   * - tx_prbs
     - PRBS-7 and PRBS-31 generator and checker, error injection, lock to the far-end returns
   * - tx_ser
     - 32 bits at 500 MHz to 16 at 1 GHz to 8 at 2 GHz, main and post sets
   * - tx_zcal
     - SAR impedance loop, pull-up then pull-down, two swapped passes each
   * - tx_ffe
     - preset selection, then sign-sign refinement of the post code and the far-end level
   * - tx_train
     - wake and training sequencer, cold, warm and calibration-only runs, time-outs

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Domain
     - Function
   * - ck500, ck1g, ck2i
     - in
     - 1
     -
     - 500 MHz, 1 GHz and 2 GHz clocks, rising edges aligned
   * - rst_n
     - in
     - 1
     - async
     - reset, low active
   * - reg_wr
     - in
     - 1
     - ck500
     - write strobe, sampled on the rising edge
   * - reg_addr
     - in
     - 6
     - ck500
     - register address (word address)
   * - reg_wdata
     - in
     - 32
     - ck500
     - write data
   * - reg_rdata
     - out
     - 32
     - ck500
     - register at reg_addr, registered, so it is valid one ck500 cycle after the address
   * - dm, dp
     - out
     - 8
     - ck2i
     - main and post data words to the latch-muxes, bit 0 sent first, dp one bit later
   * - idle
     - out
     - 1
     - ck500
     - electrical idle of the driver
   * - post_seg
     - out
     - 5
     - ck500
     - post0 to post4 of the driver, decoded from the post code (never above 23)
   * - pu_code, pd_code
     - out
     - 8
     - ck500
     - trim codes of the driver
   * - rep_en
     - out
     - 1
     - ck500
     - replica enable, high during calibration
   * - rep_mode
     - out
     - 1
     - ck500
     - 0: pull-up calibration (zq), 1: pull-down calibration (ri)
   * - rep_pu, rep_pd
     - out
     - 8
     - ck500
     - replica codes (PU1 in mode 0, PU2 in mode 1, PD in mode 1)
   * - rep_pu_half, rep_pd_half
     - out
     - 1
     - ck500
     - half-weight legs of PU1 and PD
   * - cmp_en
     - out
     - 1
     - ck500
     - comparator evaluation, one cycle a decision
   * - cmp_swap
     - out
     - 1
     - ck500
     - comparator inputs swapped (second pass)
   * - cmp_out
     - in
     - 1
     - ck500
     - decision, sampled on the rising edge that ends the cmp_en cycle
   * - fe_valid
     - in
     - 1
     - ck500
     - a word of far-end returns is present
   * - fe_d
     - in
     - 32
     - ck500
     - sliced bit of each UI, bit 0 the oldest
   * - fe_e
     - in
     - 32
     - ck500
     - 1 when y_k > level*d_k (d as +1 or -1), else 0
   * - fe_level
     - out
     - 8
     - ck500
     - slicer error level in mV
   * - train_busy
     - out
     - 1
     - ck500
     - a run is in progress
   * - train_done
     - out
     - 1
     - ck500
     - the last run ended with training complete
   * - cal_fail
     - out
     - 1
     - ck500
     - the last calibration saturated a pass

Clocks and reset
----------------

The register block, the sequencer, calibration, training and the PRBS generator and checker run
on ck500. The serialiser's first 2:1 stage runs on ck1g and its second on ck2i. Every flop is
reset asynchronously. ``rst_n`` is asserted asynchronously and released through a two-flop
synchroniser in each domain. The word-half select of each fast stage is derived from the ck500
toggle as seen in the faster domain, so the bit order does not depend on the phase at which reset
is released.

Data path and checker
---------------------

The generator sends PRBS-7 or PRBS-31 (CTRL.PRBS31), 32 bits a ck500 cycle, bit 0 first. INJECT
inverts bit 0 of one word. The serialiser delivers dm at 2 GHz and dp, the same stream one bit
later, for the post tap.

The checker takes the far-end sliced bits (fe_d) whenever fe_valid is high. It loads one received
word as the state of a free-running copy of the generator and compares every later word with that
copy. A copy whose bits at the taps are all zero (its newest 7 bits for PRBS-7, its newest 31 for
PRBS-31) is in the stuck state of the recursion, which the generator never sends; it is dropped at
the next word, with the lock, and the checker reseeds. That covers a seed from an all-zero word and
a locked PRBS-31 copy that a change to PRBS-7 leaves with seven zeros at its taps. Lock is declared
when a window of 16 words (512 bits) holds at most 16 errors, and is dropped when a window holds
more than 128. Any other copy runs the transmitted sequence at some shift, about half of whose bits
are ones, so a wrong seed (another shift) and a far end that returns only zeros or only ones each
give about half the bits in error and do not lock, and training on a dead link ends on the lock
time-out. The lock is not dropped while the post code is being trained, because the copy runs free
and keeps its alignment while a poor preset raises the error rate. Once locked, the copy is the
transmitted sequence aligned to the returns, whatever the bit offset of the channel and the back
channel, and the training uses it in place of the sliced bits. Because the copy runs free, one
injected error is counted once. The error count (PRBS register) runs only while locked and
saturates at 65535. CLEAR resets it.

The lane's word source (tx_src) uses the same generator with a self-synchronising checker, in
which one wrong bit is counted three times. It is not part of tx_top.

Calibration
-----------

Calibration finds the pull-up code, then the pull-down code, each by two 8-bit SAR passes. The
first pass (A) has the comparator direct and the second (B) has its inputs swapped, so that the
comparator's offset moves the two passes in opposite directions.

Each trial code t is decided at t less half an LSB, with the replica set to t - 1 and its
half-weight leg on. The bit is kept when the leg is still too weak, which for the pull-up is zq
below the tap and for the pull-down is ri above the tap. The pass therefore ends on the nearest
code to the balance point. During pull-down calibration (rep_mode 1) PU2 is set to the pull-up
result with its half leg off, and the PD carries the trial.

Each decision takes SETTLE ck500 cycles (32 by default). The trial code is applied at the start,
cmp_en is high during the last cycle, and cmp_out is taken on the rising edge that ends that
cycle. Without the swap cmp_out is 1 when the replica node is above the tap, and with it when
the node is below. cmp_swap and rep_mode are stable through every decision of a pass.

The result of a pair of passes is the rounded geometric mean of their conductances,
c = round(sqrt((64 + cA)(64 + cB))) - 64. It is computed exactly in integers: a bit-serial square
root of the 17-bit product p gives r = floor(sqrt(p)) in nine cycles, and r + 1 is taken when
p > r(r + 1). The square root of an integer is never an odd multiple of one half, so a tie cannot
occur. For example passes 10 and 11 give p = 5550 = 74 x 75, sqrt(p) = 74.498 and c = 10, where
an arithmetic mean would round to 11.

A pass that ends at 0 or 255 has saturated. Calibration then stops, cal_fail is set, and the
stored codes in CODES are kept. The codes of every pass that ran can be read in CAL_PU and
CAL_PD, and the means in CAL_RESULT with a valid bit for each side.

Post-tap training
-----------------

Training works on the far-end returns after the checker has locked. For each UI k the slicer
returns d_k and e_k, where e_k is the sign of y_k - level*d_k with d as +1 or -1. The logic uses
the checker's aligned copy of the transmitted bits as d.

Preset selection tries the eight presets in order. For each, the post code is set, the logic
waits WAIT cycles for the back channel, and then counts the samples inside the level
(e_k*d_k < 0) over 4096 bits. The level is held at LEVEL. The preset with the fewest samples
inside wins, and a tie keeps the earlier preset. LEVEL must lie inside the eye that the best
preset is expected to give, so that the count separates the presets.

Refinement starts from the winning preset in a cold run, and from the stored post code and the
trained level in a warm run. Each window of 2048 bits gives two sums, the post sum of e_k*d_(k-1)
and the level sum of e_k*d_k. A sum within the dead zone of 136 (3 sqrt(2048), rounded up) holds. A
post sum above 136 moves the post code one step up, and one below -136 moves it one step down. At
code 0 or 23 a step past the end is not taken and the window counts as held. A level sum above the
dead zone raises the level and one below lowers it, within 1 to 255 mV. The level step starts at 8
mV in a cold run and at 1 mV in a warm run, which starts from the trained level. It doubles while
the level keeps moving one way (up to 32 mV) until the level first turns back, and from then on it
halves at every turn (down to 1 mV) and never grows again. A step that could grow again after a
halving would overshoot the amplitude on both sides for ever. The level is not fixed during
refinement because a level far from the mean amplitude makes e_k independent of d_(k-1), and the
post sum then holds at any code.

A step of the post code moves the level with it. Of the driver's 64 units, 64 - K send the bit
and K the inverted bit before it, so the far end's mean amplitude is in proportion to 64 - K. A
step up from code K lowers the level by level/(64 - K), rounded to the nearest mV (an exact half
down), and a step down from K raises it by as much; a turn that steps back moves it the same
way. At 135 mV and code 8 that is 2 mV. The logic takes the quotient from a ROM of
16384/(64 - K), 9 bits for each code. When the level sum of the same window moves the level
too, the two moves add.

A post sum that asks to reverse the last step is a turn: it brackets the zero-forced code
between two neighbouring codes. The code then settles on whichever of the two gave the sum of
smaller magnitude, stepping back when that is the code it came from, and it moves no more in
that run. A turn is needed because both neighbours can give sums beyond the dead zone, which is
sized for random errors alone. With the slicer away from its best phase one code step changes
the post sum by several times the dead zone, and with PRBS-7 and little noise the few distinct
samples correlate e_k with d_(k-1) through the later cursors, so that a code's sum can move by
several times the dead zone as the level moves by 2 mV. Without the turn the code would step to
and fro until the step cap or the time-out ended the run.

A run that ends done keeps its bracket, the code at which it settled and the side of its
neighbour. A warm run from the same stored code starts as if it had just stepped in from that
side, so a first sum that asks for the neighbour settles the code at once and costs no step,
no wait and no new walk of the level. A warm run from any other code (after a CODES write, for
example) starts without a bracket.

A window is held when the post code did not step (a turn counts as held) and the level either
did not move or turned at the 1 mV step. The second case brackets the amplitude within 1 mV, and
is needed because with little noise no level may give a level sum inside the dead zone. After
that turn the level is fixed until the post code moves: near the amplitude, the level sum of
PRBS-7 with little noise falls in and out of the dead zone from window to window, and a level that
went on moving by 1 mV would seldom give two held windows in a row. A code step moves a fixed level
with the code, as above, and starts a new walk from the 1 mV step. Training
is complete after two held windows in a row, and the second one moves nothing, so a turn that
steps back is followed by at least one more window. After a window that moved the post code or
the level, the logic waits WAIT cycles before it counts again, because the returns of the old
setting are still in the back channel. After a window that moved nothing it counts on at once. A
window that would step the post code once more after the step cap (STEPCAP, counted in post
steps) ends the run with END = 3 and leaves the code where it is.

Sequencer
---------

A cold run calibrates, wakes the driver, locks the checker, selects a preset and refines. A
warm run wakes the driver, locks and refines from the stored codes and the trained level. A CAL
run only calibrates. The driver is woken by clearing CTRL.IDLE, and stays awake after the run.
Calibration does not need the driver, so the driver stays idle through it.

In the lock state the sequencer waits WAIT cycles for the returns of the awake driver, reseeds
the checker and then waits for lock. Reseeding keeps a lock taken on older words from counting.

Every state but idle has its own time-out (TO_CAL, TO_LOCK, TO_PRESET, and TO_REFINE or TO_WARM
for refinement), counted in ck500 cycles from the entry into the state. A time-out stops the
block in use and ends the run. STATUS.END then reports what ended the run, train_busy falls and
train_done is set only when the run ended with done. On any end other than done the post code
and the trained level are kept from before the run, and the driver returns to the stored post
code. The pull-up and pull-down codes are stored as soon as calibration succeeds, even when a
later state of the same run fails.

TRAIN_CYCLES holds the ck500 cycles from the start command to the end of the last run, and
TRAIN_RESULT the code, level, post steps and refinement windows at its end.

Training budget
---------------

With the reset values (SETTLE 32, WAIT 64) the states take the times below. A window that
follows a change of the post code or the level takes WAIT + 64 + 2 cycles, and a window after
one that moved nothing 65 cycles.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles
     - Time
     - Time-out (reset value)
   * - calibrate: 32 decisions of 32 cycles, two means of 10 cycles
     - 1046
     - 2.09 us
     - 1536 cycles, 3.07 us
   * - lock: WAIT, reseed, one seed word and a window of 16 words
     - 84
     - 0.17 us
     - 200 cycles, 0.40 us
   * - presets: 8 x (WAIT + 128 words)
     - 1538
     - 3.08 us
     - 2048 cycles, 4.10 us
   * - refine, cold: up to 32 steps of 130 cycles, a turn that steps back (130) and a held
       window
     - 4355
     - 8.71 us
     - 6144 cycles, 12.3 us
   * - refine, warm: no step, two held windows
     - 130
     - 0.26 us
     - 800 cycles, 1.60 us
   * - refine, warm: one step, one window in which only the level moves, two held windows
     - 390
     - 0.78 us
     - same
   * - refine, warm: up to 4 steps, a turn that steps back and a held window
     - 715
     - 1.43 us
     - same

The longest cold run that ends done thus takes about 7020 cycles (14.0 us), a run that reaches
the step cap ends sooner, and every cold run ends within the sum of its time-outs, 19.9 us,
against the specification's 50 us. With the lock, a warm run takes 214 cycles (0.43 us) with no
step and 474 cycles (0.95 us) with one step and one window of the level alone, and each further
window in which only the level moves adds 130 cycles (0.26 us). A warm run with four steps and a
step back takes about 799 cycles (1.60 us) and leaves no room for a window of the level alone
before TO_WARM, and TO_LOCK and TO_WARM end any warm run within 1000 cycles (2.0 us). Refinement
windows in which only the level moves are not steps, so a run whose level starts far from the
amplitude can end on its time-out rather than its cap. TO_CAL must be raised with SETTLE, to at
least 32 x SETTLE + 30.

Registers
---------

Registers are 32 bits wide at word addresses. Bits that no field names read as 0 and are ignored
on write. A register of one field (LEVEL, WAIT, SETTLE and the time-outs) takes the whole 32-bit
write value, so any value above its range saturates. Fields of CODES, STEPCAP and the presets are
taken from their own bits.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CTRL
     - RW
     - 0x00000008
     - run commands and data path control, see below
   * - 0x01
     - CODES
     - RW
     - 0x00005151
     - stored codes: [7:0] pull-up, [15:8] pull-down, [20:16] post (0 to 23)
   * - 0x02
     - LEVEL
     - RW
     - 50
     - far-end level in mV during preset selection, 1 to 255
   * - 0x03
     - WAIT
     - RW
     - 64
     - ck500 cycles waited after every post code change before returns are counted, 50 to 255
   * - 0x04
     - SETTLE
     - RW
     - 32
     - ck500 cycles per comparator decision, 8 to 255
   * - 0x05
     - STEPCAP
     - RW
     - 0x00000420
     - [7:0] post steps allowed in a cold run, [15:8] in a warm run, each 1 to 63
   * - 0x08 to 0x0F
     - PRESET0 to PRESET7
     - RW
     - 2, 5, 8, 11, 14, 17, 20, 23
     - [4:0] post code of each preset, 0 to 23
   * - 0x10
     - TO_CAL
     - RW
     - 1536
     - time-out of calibration in ck500 cycles, 16 to 65535
   * - 0x11
     - TO_LOCK
     - RW
     - 200
     - time-out of the wake and lock state
   * - 0x12
     - TO_PRESET
     - RW
     - 2048
     - time-out of preset selection
   * - 0x13
     - TO_REFINE
     - RW
     - 6144
     - time-out of refinement in a cold run
   * - 0x14
     - TO_WARM
     - RW
     - 800
     - time-out of refinement in a warm run
   * - 0x20
     - STATUS
     - RO, W1C
     - 0x00000040
     - status and end reason, see below
   * - 0x21
     - CAL_RESULT
     - RO
     - 0
     - [7:0] pull-up and [15:8] pull-down code of the last calibration, [16] pull-up valid,
       [17] pull-down valid
   * - 0x22
     - CAL_PU
     - RO
     - 0
     - pull-up passes: [7:0] pass A (direct), [15:8] pass B (swapped)
   * - 0x23
     - CAL_PD
     - RO
     - 0
     - pull-down passes: [7:0] pass A, [15:8] pass B
   * - 0x24
     - TRAIN_RESULT
     - RO
     - 0
     - [4:0] post code and [15:8] level (mV) at the end of the last run, [21:16] post steps taken,
       [31:24] refinement windows
   * - 0x25
     - TRAIN_CYCLES
     - RO
     - 0
     - ck500 cycles from the start command to the end of the last run
   * - 0x26
     - PRBS
     - RO
     - 0
     - [15:0] checker error count (saturates at 65535), [16] checker locked
   * - 0x27
     - SUMS
     - RO
     - 0
     - sums of the last refinement window, signed: [15:0] post sum, [31:16] level sum
   * - 0x28 to 0x2F
     - FOM0 to FOM7
     - RO
     - 0
     - [12:0] figure of merit of each preset in the last cold run (samples inside the level out
       of 4096)

CTRL
~~~~

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Kind
     - Function
   * - 0
     - COLD
     - pulse
     - cold run: calibrate, wake, lock, presets, refine
   * - 1
     - WARM
     - pulse
     - warm run: wake, lock, refine from the stored codes and level
   * - 2
     - CAL
     - pulse
     - calibration only
   * - 3
     - IDLE
     - level
     - electrical idle request; a cold or warm run clears it when it wakes the driver
   * - 4
     - PRBS31
     - level
     - 1: PRBS-31, 0: PRBS-7, for the generator and the checker
   * - 5
     - INJECT
     - pulse
     - flips one transmitted bit
   * - 6
     - CLEAR
     - pulse
     - clears the checker's error count

Pulse bits read as 0.

Write rules
~~~~~~~~~~~

A write that cannot be taken is refused: the register keeps its value and STATUS.REFUSED is set.
A write is refused when it goes to a read-only or unassigned address (STATUS excepted), when it
goes to any RW register while a run is in progress, and when a CTRL write sets more than one of
COLD, WARM and CAL. A value outside a field's range is saturated to the nearest end of the range,
written, and STATUS.SATURATED is set. Saturation covers post codes above 23 (CODES and presets),
LEVEL 0, WAIT below 50, SETTLE below 8, step caps of 0 or above 63, time-outs below 16 and every
single-field value above its maximum. Both flags are sticky and are cleared by writing 1 to them.

STATUS
~~~~~~

.. list-table::
   :header-rows: 1

   * - Bits
     - Name
     - Function
   * - 0
     - BUSY
     - a run is in progress (train_busy)
   * - 1
     - DONE
     - the last run ended with training complete (train_done)
   * - 2
     - CAL_FAIL
     - the last calibration saturated a pass at 0 or 255 (cal_fail)
   * - 3
     - SATURATED
     - a write was saturated, W1C
   * - 4
     - REFUSED
     - a write was refused, W1C
   * - 5
     - LOCKED
     - the checker is locked to the far-end returns
   * - 6
     - IDLE
     - the driver is in electrical idle
   * - 7
     - WARM
     - the last run was a warm run
   * - 11:8
     - END
     - what ended the last run, see below
   * - 14:12
     - STATE
     - state of the sequencer: 0 idle, 1 calibrate, 2 lock, 3 presets, 4 refine
   * - 18:16
     - BEST
     - preset chosen in the last cold run

.. list-table::
   :header-rows: 1

   * - END
     - Meaning
   * - 0
     - no run has ended since reset
   * - 1
     - done: training complete (two held windows), or calibration complete in a CAL run
   * - 2
     - cal_fail: a calibration pass saturated, stored codes kept
   * - 3
     - step cap reached without two held windows
   * - 4
     - time-out in calibration
   * - 5
     - time-out in wake and lock
   * - 6
     - time-out in preset selection
   * - 7
     - time-out in refinement (TO_REFINE in a cold run, TO_WARM in a warm run)

The stored codes in CODES change only when a run succeeds, the pull-up and pull-down codes when
calibration ends without cal_fail and the post code when training ends with done. The trained
level is kept in the same way and drives fe_level between runs. Before the first completed
training fe_level is LEVEL.

Testbenches
-----------

``make test`` lints the logic (Verilator -Wall, Icarus, Yosys read_slang and synth with
check -assert) and runs the unit testbenches in tests/rtl/ under Icarus. Each prints its checks
and fails on any miss. The expected values are worked by hand in the testbench comments.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Checks
   * - tb_zcal
     - trial codes of a pass (127, 63, 95, 111, 103, 99, 101, 100 for a balance at 100.3) with the
       half leg on, 100.6 giving 101, PU2 at the pull-up code with its half leg off, rounded
       geometric means of passes 10 and 11, 20 and 200, 40 and 180 in both orders, saturation at
       0 and at 255, 1046 cycles for a calibration
   * - tb_ffe
     - post sums of +144 and -144 step up and down, +136 and -136 hold, two held windows end the
       run, the level's first step, its doubling, halving and 1 mV bracket, the level fixed after
       its turn at 1 mV, the level following each code step (from codes 10 and 22, and a step
       back), the step cap, preset figures of merit and the tie rule, a turn that steps back (+144
       then -200) and one that stays (+200 then -144), the bracket kept for a warm run from the
       same code and not for another code
   * - tb_regs
     - reset values, saturation of every ranged field with STATUS.SATURATED, refusal of writes to
       read-only and unassigned addresses, while busy and with two commands, W1C of the flags
   * - tb_top
     - a cold run, a warm run, an injected error counted once through a 100 ns back channel at a
       13 UI offset, cal_fail with the codes kept, a calibration time-out and a lock time-out, on
       behavioural replica, comparator and two-tap channel
   * - tb_prbs
     - the aligned checker on its own generator's words: lock within 20 words with no error for
       PRBS-7 and PRBS-31, no lock in 400 cycles of a far end with only zeros or only ones for
       either polynomial, and a locked PRBS-31 copy changed to PRBS-7 just after a word whose
       newest 7 bits are zero (its taps then all zero, the far end dead from then) dropped at the
       next word and not locked again in 400 cycles

The reset test (bench/reset, the reset bench of the sign-off configuration) resets tx_top in
Icarus with its inputs held at 0 and prints reset_unknown_outputs, the number of the 103 output
bits that are X or Z while reset is held, just after its release or 120 ns later.
