Link model
==========

The link model (``build/bin/tx_model``, C++ in model/) runs the Verilated ``tx_top`` with its
loops closed: the driver, the channel and the far-end slicer behind dm and dp, a 100 ns back
channel into the fe_* ports, and the replica and comparator behind cmp_out. The blocks come
from tables that ngspice writes at one corner, or from the architecture's equations in the
ideal-block mode. The model calibrates, trains and runs long PRBS sequences, and prints its
figures as ``name = number`` lines together with the noise and jitter that it assumes.

Lane
----

The logic is stepped on a 125 ps tick, with ck500, ck1g and ck2i rising together every 2 ns. At
each ck2i edge the 8 bits of dm go out in order, bit 0 first, and each dp bit must equal the dm
bit before it. The post code is decoded from post_seg with the segment weights 1, 2, 4, 8 and 8,
and a post_seg that is not the decode of a code from 0 to 23 is counted as illegal.

Each UI n carries the symbol

.. math::

   a_n = s_n \frac{(64 - k)(2 d_n - 1) - k (2 p_n - 1)}{64}

with d_n the dm bit, p_n the dp bit and k the post code, which is the post tap by superposition
with weights (64-k)/64 and -k/64. The scale s_n is the ratio of the driver's differential swing
at the current pu_code and pd_code to its swing at the codes of the pad steps (both solved from
the leg tables into 100 ohm), times 1 + dVs_n/vs. It is 0 while idle is asserted. The far-end
sample of UI m at the cursor time tau is

.. math::

   y_m = c + \sum_j \left(h(\tau + jT) + \delta_m h'(\tau + jT)\right) a_{m-j}
         + s_m \left(r_{w,S}(\tau) + \delta_m r'_{w,S}(\tau)\right) + n_m

where h is the far-end pulse of the mean step (below), c the level with every symbol at zero,
r the edge correction of the sampled bit's window w and the state S of its last five bits,
delta_m the random jitter and n_m the Gaussian noise. The slicer returns d = (y > 0) and
e = (y > level d), with d taken as +1 or -1 and the level from fe_level. Its cursor time is the
best phase of the current post code: within half a UI of the peak of h, the time where the
worst-case eye over every pattern, 2 g_0 less twice the sum of the magnitudes of g_j (j not 0),
is largest, with g the symbol-spaced response including the post tap. The same figure over post
codes 0 to 23 gives the model's best post code. Both are found on h alone. With
``--slicer-phase-ui P`` (``train`` and ``seeds``) the cursor time is held at P UI from the peak of h
for every post code, and the best code at that phase is the one whose worst-case eye there is
largest.
With the channel open (the logic bench's dead far end) no signal reaches the slicer: y is the
slicer's offset plus n_m.

Edges
~~~~~

The far end is built from the edges of the whole driver at post code 0. The rising and falling
pad steps R_p(t) and F_p(t) (steps.txt, 0 to +D and 0 to -D) are each convolved with the
derivative of the channel's step response C(t) (channel_short.txt or channel_long.txt):

.. math::

   R(t) = \sum_i \left(R_p(t_i) - R_p(t_{i-1})\right) C\left(t - t_i + \tfrac{1}{2}\Delta + 0.5\,\mathrm{ps}\right)

and F(t) alike, on the pad steps' grid t_i = t_0 + i Delta with R_p(t_{-1}) = 0. The half step
places each increment at the middle of its interval, and the 0.5 ps takes out half of the 1 ps
source ramp of the channel run. Time is counted from the edge's ideal grid time, so that each
step carries its own direction's mean placement, and the duty distortion lies in the steps
alone.

The mean step M = (R - F)/2 and the odd step O = (R + F)/2 split each edge into a part that is
linear in the symbols and a part that is not. The linear part is the pulse

.. math::

   h(t) = \frac{M(t) - M(t - T)}{2}, \qquad c = -\frac{M(\infty)}{2} + \sum_j h(\tau + jT)

so that a transition of the symbol from -1 to +1 places M. The model keeps h as a pulse table
whose all-zeros level is -M(infinity)/2. The taps, the best phase, the post code sweep and the
far end's word boundary are found on h alone.

Each transition of the main stream at UI n places its own direction's step, weighted (64-k)/64,
at nT + e_n, and each transition of the post stream places the opposite direction's step,
weighted k/64, at nT plus the deviation of the main edge of the same bit. The deviation e_n is
taken from the edge table (edges.txt) by the bit's window (n mod 4), its direction and the bit
that the same window sent four UI earlier, d_{n-4}. For the transitions inside the last five bits
of the sampled bit m (main transitions into bits m to m-3, post transitions in UIs m to m-2) the
edge correction holds what these steps add beyond the linear part:

.. math::

   r_{w,S}(\tau) = \sum_{\text{main}} \frac{64 - k}{64} \left(X(\tau + iT - e) - \sigma M(\tau + iT)\right)
                 + \sum_{\text{post}} \frac{k}{64} \left(X(\tau + iT - e) - \sigma M(\tau + iT)\right)

with i the transition's age in UI, X its own step (R or F) and sigma +1 for a rising and -1 for a
falling step. Only the newest main edge has its earlier bit among the five. Every other edge of
the sum takes the mean of its table cell's two entries. The odd part and the deviation of every
older transition, and of the transitions of later bits (the precursors), are left out. r' is the
slope of r against tau, taken by central differences on the steps' grid. The window of the
sampled bit is its place in the logic's 8-bit words modulo 4, counted from the lane's first bit,
which starts a word.

The residual of the edge table (jitter.txt, the rms of the second period's crossings against the
table fitted on the first) is held as the transmitter's random jitter. The model's lane does not
apply it, because its slicer jitter is the jitter_ps_rms that every report states. The table's
duty distortion is reported only, because the steps carry it.

The sliced bits are grouped into 32-bit words on the far end's own word boundary, which lies
round(t_peak / UI) mod 32 bits after the sent words' (t_peak measured from the ideal edge time of the
bit), and each word reaches fe_d and fe_e 50 ck500 cycles (100 ns) after its last bit was
sliced, with fe_valid high for one cycle.

Vs network
~~~~~~~~~~

The mean Vs current of each UI is taken from the Vs current table by the pattern of the last
three main bits and the post code, times the swing ratio. It drives the bench's 1 nH and
0.2 ohm onto the 200 pF bypass scaled by cscale, stepped exactly over each UI with the current
held. The inductor starts at the mean current of the post code in use at the start. The ripple
is the peak-to-peak bypass voltage after 3 ns (48 UI). It enters the far-end samples as
amplitude modulation through s_n. Its common mode is rejected by the differential slicer and
is not applied.

Replica and comparator
~~~~~~~~~~~~~~~~~~~~~~

In pull-up calibration (rep_mode 0) the zq voltage is solved where PU1 at rep_pu, with its half
leg at rep_pu_half, meets the external resistor to vss. In pull-down calibration (rep_mode 1)
the ri voltage is solved where PU2 at rep_pu (no half leg) meets the PD at rep_pd and
rep_pd_half. Both are solved from the replica tables by bisection. While cmp_en is high the
comparator decides from v(node) - v(tap) through the decision table of the swap state in use:
the probability of a one is interpolated from the table, and a probability between 0 and 1
draws a seeded random decision. cmp_out is set after the ck500 edge that raised cmp_en and holds
otherwise. The tables are used as they are, so a slip in a replica or comparator table (for
example the comparator's outputs swapped at its latch) reaches the logic and shows up as
cal_fail.

Error rate
~~~~~~~~~~

A long run keeps its symbols, bits and amplitudes and reports, from noise-free samples with
their edge corrections, the eye height (lowest one less highest zero) at the slicer's cursor time and the eye width (the span of cursor times over
which the height stays positive, found in 4 ps steps and bisected to 0.25 ps). The error rate is
an estimate, the mean over the bits of Q(m_k / sigma_k), with m_k the sample's margin on the
right side of zero and sigma_k^2 = sigma_n^2 + (sigma_j y'_k)^2. It is printed as its log10.

.. list-table:: Assumptions stated in every report
   :header-rows: 1

   * - Figure
     - Default
     - Option
   * - noise_mv_rms (Gaussian, at the slicer)
     - 1 mV
     - ``--noise-mv``
   * - jitter_ps_rms (random, at the slicer)
     - 0.625 ps (0.01 UI)
     - ``--jitter-ps``
   * - seed of noise, jitter and comparator draws
     - 1
     - ``--seed``

The model bench and the bathtub take their rate from the statistical eye below, and ``prbs``
keeps the estimate over its own bits.

Statistical eye
~~~~~~~~~~~~~~~

The sample of bit n, taken at time t after its launch, is written from the cursors of its
serialiser window w (the position of the bit in its byte, modulo 4) as

.. math::

   y = c_w + \sum_{j \ge 0} h_{w,j} d_{n-j} + r_w(s) + \sum_{m \ge 1} p_{w,m} d_{n+m}

with every d either +1 or -1, s the state of the last five bits (bit i of s is set when
d_{n-i} = +1), r_w(s) what the transitions inside those bits add beyond the linear cursors, and
p_{w,m} the later bits' cursors. The state's own part is

.. math::

   \mu_{w,s} = c_w + \sum_{i=0}^{4} h_{w,i} d_{n-i} + r_w(s)

and the rest, X_w, is the sum of h_{w,j} d_{n-j} over j >= 5 and of every p_{w,m} d_{n+m}, with every
bit equally likely to be either. Its distribution P_w is built by convolution on a grid of
0.01 mV: starting from a unit mass at zero, each cursor a moves half the mass by +a and half by -a.
A shift that falls between grid points is split between the two points around it in proportion,
which keeps the mean exact and widens the distribution by at most one grid step a cursor.

Noise and jitter are Gaussian. The slicer's jitter sigma_s and the transmitter's random jitter
sigma_t add in quadrature and act through the slope of the state's own part:

.. math::

   \sigma_{w,s}^2 = \sigma_n^2 + (\sigma_s^2 + \sigma_t^2) \left(\frac{d\mu_{w,s}}{dt}\right)^2

This is an approximation, because the slopes of the cursors in X_w are left out. The 32 states of
each of the 4 windows are taken as equally likely, and the estimate is the mean over those 128
and over the distribution:

.. math::

   \mathrm{BER}(t) = \frac{1}{128} \sum_{w,s} \sum_k P_w(x_k)\, Q\!\left(\frac{\pm(\mu_{w,s} + x_k)}{\sigma_{w,s}}\right)

with the plus sign for a one (d_n = +1) and the minus sign for a zero, so that the argument is
the margin from the slicer's threshold at zero. The sums are taken in logs, so that a deep eye
does not underflow, and the printed log10 is floored at -40 because smaller figures mean nothing.
The output says when a figure is floored and gives the estimate before the floor.

The rate is swept from half a UI before to half a UI after the slicer's phase (the phase that the
lane's slicer takes for the post code) in steps of 1/64 UI. The best phase is the phase of the
lowest rate, and every other figure is taken there. The eye width at 1e-12 or 1e-15 is the span of
phase around the best phase over which log10 BER stays below the target, each crossing
interpolated linearly in log10 between swept phases. A width that reaches an end of the sweep is
cut there, and the output says so. The eye height at a probability P is v_1 - v_0, where the one
rail's lower contour v_1 and the zero rail's upper contour v_0 solve

.. math::

   \frac{1}{64} \sum_{w,\,s\ \mathrm{one}} \sum_k P_w(x_k)\, Q\!\left(\frac{\mu_{w,s} + x_k - v_1}{\sigma_{w,s}}\right) = P,
   \qquad
   \frac{1}{64} \sum_{w,\,s\ \mathrm{zero}} \sum_k P_w(x_k)\, Q\!\left(\frac{v_0 - \mu_{w,s} - x_k}{\sigma_{w,s}}\right) = P

each found by bisection. The worst-case eye is noise-free: the lowest one, the minimum over the
one states and windows of mu_{w,s} - T_w, less the highest zero, the maximum over the zero states
and windows of mu_{w,s} + T_w, where T_w is the sum of the magnitudes of every h_{w,j} for j >= 5
and of every p_{w,m}.

The cursors are those of the edge model (Edges above) at the post code, in each window, scaled by
the driver's swing ratio at the trim codes in use: h_{w,j} and the later bits' p_{w,m} from the mean
step with the post tap, r_w from the edges inside the last five bits, and their slopes. The
transmitter's random jitter is the edge table's residual (jitter.txt). The Vs ripple is left out.

.. list-table:: Assumptions of the statistical eye
   :header-rows: 1

   * - Quantity
     - Value
     - Option
   * - noise at the slicer
     - 1 mV rms
     - ``--noise-mv``
   * - slicer's random jitter
     - 0.625 ps rms (0.01 UI at 16 Gb/s)
     - ``--jitter-ps``
   * - transmitter's random jitter
     - residual_rms_s of jitter.txt, 0 on ideal blocks
     -
   * - states
     - 32 in each of 4 windows, equally likely
     -
   * - grid of the convolution
     - 0.01 mV
     -
   * - phase step
     - 1/64 UI
     - ``--steps`` (bathtub only)
   * - floor of log10 BER
     - -40
     -

Every figure is printed after a comment line that states these assumptions, with the number of
cursors convolved and their span.

.. list-table:: Figures of the model bench (long channel, trained codes)
   :header-rows: 1

   * - Figure
     - Meaning
   * - log10_ber_long
     - log10 BER at the best phase, floored at -40
   * - eye_height_1e12_long_mv, eye_height_1e15_long_mv
     - v_1 - v_0 at 1e-12 and 1e-15, mV
   * - eye_width_1e12_long_ui, eye_width_1e15_long_ui
     - span of phase below 1e-12 and 1e-15, UI
   * - worst_eye_long_mv
     - worst-case eye at the best phase, mV

The bench's eye_height_long_mv and eye_width_long_ui stay the noise-free eye of its PRBS-31 run.
``tx_model bathtub`` trains cold and prints log10 BER at every swept phase (``bathtub_phase_ui_K``
and ``bathtub_log10_ber_K``, floored at -40), the best phase (``bathtub_lowest_phase_ui``) and both
widths, then the figures above without the suffix.

Worst-case sequence
~~~~~~~~~~~~~~~~~~~

``tx_model worst --channel CH --post-code K --out FILE`` writes the worst history for a one and
for a zero at the tables' codes, at the best phase of the statistical eye. The one's state and
window are those of the lowest one in the worst-case eye, and the zero's those of the highest zero.
The history reaches back to J, the smallest index for which the magnitudes of h_j over j > J sum to
under 2 mV. Bit n-i for i < 5 comes from the state, and bit n-j for j from 5 to J is the one whose d is
minus the sign of h_j for the one, and the sign of h_j for the zero (a zero when h_j is zero).

Each target is followed by its later bits up to P, the smallest count for which the magnitudes of
the later bits' cursors beyond it sum to under 2 mV, each at minus the sign of its cursor for the
one and at its sign for the zero. Without them the one would be followed by the zero's history,
which on a channel with a positive tail is ones and lifts the one.

The file holds one line of the characters 0 and 1, as ``tx_model lane --bits`` reads it: the one's
history oldest first, the one and its later bits, then the zero's history, the zero and its later
bits. The lane's bits start on a word boundary, so a target's window is its index modulo 4. Each
half is therefore padded at its start with the older bits of its own history (j = J + 1 and on, by
the same rule) until its target falls in its window, and the output gives both pads.

.. list-table:: Figures of ``tx_model worst``
   :header-rows: 1

   * - Figure
     - Meaning
   * - worst_bits
     - length of the sequence
   * - worst_cursors
     - J
   * - worst_later_bits
     - P
   * - worst_one_mv, worst_zero_mv
     - noise-free samples of the two targets on the sequence, from the threshold, with the bits
       before and after the sequence taken as zeros
   * - worst_eye_mv
     - worst_one_mv - worst_zero_mv, the model's worst-case eye on the sequence

The tails beyond J and P make worst_eye_mv differ from the worst-case eye of the statistical eye
by up to twice their sum. The model's eye on the sequence as the lane sends it is
``tx_model lane --bits FILE``, which, like the lane's eye tool, takes the phase that opens the
compared bits widest. On the sequence that phase lies later than the statistical eye's, because a
one after a long run of zeros and a zero after a long run of ones both favour late sampling, so
that eye exceeds worst_eye_mv (80.1 against 67.1 mV at ss, runs/lane_worst_ss.txt, schematic and
model).

Tables from ngspice
-------------------

At a corner the tables come from ngspice on the schematic, in the run that uses them. Calibration
(bench/lib/calibrate.sh) writes the three calibration tables and runs ``cal`` on them, and
bench/lib/tables.sh adds the link tables at the codes that ``cal`` found. Both take the corner from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and calibration takes the replica's and the comparator's
mismatch from DVT_PU1, DVT_PU2, DVT_PD, DVT_CMP_IN and DVT_CMP_LOAD (volts, 0 when unset).

.. list-table::
   :header-rows: 1

   * - Table
     - Simulation
   * - replica_iv.txt, replica_setup.txt
     - DC sweeps of zq (PU1) and ri (PU2 and PD) from 0 to vs in vs/128 steps with every leg on,
       each current read in the leg's resistor. The tap is read from the divider during the
       sweep, and the external resistor is the bench's exact 50 ohm.
   * - comparator.txt
     - transient staircases of 17 levels, one decision a 2 ns ck500 cycle, the plus input at
       the tap plus the level and the minus input at the tap, each through 5.5 kohm, and cmp_out
       taken by the kit's flop. For each swap state the first staircase spans +-64 mV and each
       next one the last bracket widened by a step either side, down to steps under 60 uV. The
       swapped search starts 1 mV either side of the direct threshold mirrored, and at +-64 mV
       when no threshold lies there.
   * - setup.txt
     - the corner's supplies and passive scales, and the codes that ``cal`` found
   * - driver_iv.txt
     - a DC sweep of both pads together from 0 to vs in vs/90 steps, data 0 and every trim leg
       on; the N side's pull-up legs and the P side's pull-down legs, each group summed over the
       six segments and divided by 64
   * - driver_cap.txt
     - AC at 6 GHz with data 0, each pad held at its level into 100 ohm (a quarter and three
       quarters of vs), as the swing bench measures it
   * - steps.txt, edges.txt, jitter.txt
     - one transient of the slice (serialiser, pre-driver and driver at the calibrated codes,
       post code 0, data words through kit buffers) into the pads and 100 ohm, with a 32-bit
       pattern that holds every five-bit history once and one edge in every cell of the edge
       table, sent twice after a lead of 16 bits, under a 2 ps step ceiling. The steps and the
       edge table are fitted on the first period and the residual is taken on the second; the run
       is noiseless and repeats itself, so the residual is about 0.0002 ps rms. Vs is ideal,
       because the model applies the Vs ripple itself.
   * - channel_short.txt, channel_long.txt
     - a transient of an ideal differential source (2 V step with a 1 ps ramp from time 0)
       through 50 ohm on each side into the channel and the far end, divided by 1 V. Each pad
       carries the near end's capacitance, the pad and the driver's own capacitance (the mean of
       the two columns of driver_cap.txt), so the wave that comes back from the far end is
       reflected again as at the driver. A current source gives that capacitance the charge of
       the 1 ps ramp, so the wave launched into the channel is the ideal source's; the pad steps
       already carry the near end's pole, and the pads must hold 1 V within 0.5% from 2 to 500
       ps, before any wave comes back, or the table is refused.
   * - vs_current.txt
     - a transient into 100 ohm with the pads, vs ideal and its current read in its source, the
       pattern 00010111 repeated (every 3-bit window once) and the post code stepped through
       0, 8, 16 and 23, each held 3 bits and then 8 measured bits, with a 2 ps step ceiling.
       Each bit's window starts a quarter UI before the pads would cross for it (the driver's
       delay from the first edge).

Some columns are derived rather than simulated:

- vs_current.txt holds simulated currents at post codes 0, 8, 16 and 23 only. Every other code is
  the quadratic through the three nearest simulated codes. In a run of the same deck at codes 0,
  6, 12, 18 and 23 (tt, 8 lead bits), the quadratic through 0, 6 and 18 or through 6, 18 and 23
  gave every pattern's current at code 12 within 0.2% of the simulated one.
- comparator.txt holds every level of every staircase, and each swap state is decided only at
  its own levels. At a level that a state did not decide, its share of ones is interpolated
  between that state's nearest decided levels, as the model interpolates between rows.

Every driver deck starts from the state of one power-up transient at the calibrated codes, whose
node voltages are given to the deck's operating point as nodesets. The driver's operating point
found from nothing takes about 1700 Newton iterations (30 s at tt), and from the nodesets a few.
The CPU time of tables.sh is printed as tables_cpu_s.

Ideal-block mode
----------------

``--ideal`` builds every table from the architecture's equations, with no ngspice. The legs are
linear: a pull-up unit carries g (vs - Voff - v) and a pull-down unit g v, with g = (64 + c) LSB
per unit, 1 LSB = (50 / R_u) / 464 kohm, so that the whole driver is R_u at code 81. The pad
steps are a straight data edge through one pole: per line, a source of the average pull-up and
pull-down resistance at the calibrated codes into 50 ohm and the near-end pads with the
driver's own capacitance, rising and falling alike and placed with their 50% point at time
zero. The edge table and the random jitter are zero. The channel steps come from the channels'
analytic model (the channel tool's T line and RLGC ladder) behind a 50 ohm source with the
near-end pads and the driver's own capacitance, charged by a current of s C V/2 as in the channel
run of the tables, with 200 fF and 50 ohm at the far end, by an FFT of a source pulse half the transform's 16.4 ns period
long, whose response before its falling edge is the step response. The Vs current is the resistive current of each state
plus the charge of the near-end capacitance on a rising pad. The replica is 64 units of the
same legs with half legs of 0.5 code LSB, the tap is 0.484 vs, and the comparator's decisions
ramp from 0 to 1 over plus and minus its resolution around its offset, referred to its plus
input.

.. list-table:: Ideal blocks
   :header-rows: 1

   * - Parameter
     - Default
     - Option
   * - vs
     - 0.45 V
     - ``--vs``
   * - pull-up offset Voff
     - 14.4 mV
     - ``--pullup-offset-mv``
   * - untrimmed pull-up and pull-down (code 81)
     - 50 ohm
     - ``--untrimmed-pu-ohm``, ``--untrimmed-pd-ohm``
   * - external resistor
     - 50 ohm
     - ``--r-ext-ohm``
   * - comparator offset and resolution
     - 0 mV, 0.5 mV
     - ``--cmp-offset-mv``, ``--cmp-resolution-mv``
   * - pads, each end (times cscale)
     - 200 fF
     - ``--cscale``
   * - driver's own capacitance, each pad
     - 200 fF
     - ``--driver-cap-ff``
   * - data edge at the source, 0 to 100%
     - 15 ps
     - ``--edge-ps``

``tx_model tables --out FOLDER`` writes the ideal tables in the format below.

Table files
-----------

A corner's tables are the twelve files below in one folder (``--tables FOLDER``). Each is plain
text. The first line is a comment (``#`` and text) saying what the table is and the conditions
it was made at, in this form and order, comma-separated:

``corner ss, temp 25 C, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, rate 16 Gb/s``

Text may come before the corner field and after the rate field. A table that does not depend on
the codes or the rate gives ``pu_code any, pd_code any`` or ``rate any``.

.. list-table:: Conditions that each table states
   :header-rows: 1

   * - Table
     - Codes
     - Rate
   * - setup.txt, driver_cap.txt
     - its codes
     - any
   * - steps.txt, edges.txt, jitter.txt, vs_current.txt
     - its codes
     - its rate
   * - driver_iv.txt, channel_short.txt, channel_long.txt, and the calibration tables
     - any
     - any

The model refuses a set in which a table's corner, temp, vdd or vs differs from those of
setup.txt (or, for the calibration tables read alone, of replica_setup.txt), in which a table's
codes differ from the codes in the row of setup.txt, or in which a table's rate differs from
the rate of the run, and it refuses a first line without one of the fields. The message names
the table, the field and the table it disagrees with. Further comment lines may follow anywhere. One header line names the columns exactly as listed,
in order, then come the rows, one number per column separated by white space, and the last line
is ``# end``. A missing file, a blank line inside the table, a wrong header, a field that is not
a finite number, a row of the wrong length, a first column that does not increase where the
table says so, a row count out of range, a missing ``# end`` line or text after it stops the
model with the file and line. No table has a default. Currents are in A, voltages in V,
capacitances in F, times in s.

setup.txt, one row:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - vdd_v, vs_v
     - supplies of the corner, 0 < vs < vdd
   * - cscale, rscale
     - passive scales of the corner
   * - pu_code, pd_code
     - trim codes (0 to 255) at which the pad steps, the edge table and the Vs currents were
       simulated

driver_iv.txt, at least 11 rows, v_pad_v increasing from 0 to vs:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - v_pad_v
     - pad voltage
   * - pu_base_a, pu_bit0_a to pu_bit7_a
     - pull-up current of the base leg and of each trim leg, from vs into the pad, per unit
       (the segment's current over its unit count)
   * - pd_base_a, pd_bit0_a to pd_bit7_a
     - pull-down current of the same groups, from the pad to vss, per unit

driver_cap.txt, one row: c_pullup_on_f and c_pulldown_on_f, the driver's own capacitance on
one pad with its pull-up or its pull-down on, each between 0 and 10 pF.

steps.txt, time_s increasing in one uniform step of 0.5 ps or less from -30 ps or earlier to
4 UI or later:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - time_s
     - time from the edge's ideal grid time (the launch grid plus the mean delay of every edge
       of both directions)
   * - rising_v
     - differential pad voltage of a rising edge less the low level, from 0 to +D, where D is
       the high level less the low level
   * - falling_v
     - the same for a falling edge less the high level, from 0 to -D

Both start within 2% of D from zero, and the last row holds exactly D and -D.

edges.txt, 16 rows, one for each cell:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - window
     - position of the bit in its 8-bit word (bit 0 sent first) modulo 4
   * - direction
     - 1 rising, 0 falling
   * - earlier
     - the bit that the same window sent four UI before
   * - deviation_s
     - mean, over the cell's edges in the first period, of the differential zero crossing less
       the ideal grid time and its own direction's mean placement, within half a UI
   * - count
     - edges of the cell in the first period, at least 1

jitter.txt, one row:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - residual_rms_s, residual_pp_s
     - rms and peak-to-peak, over the second period, of each crossing less its ideal grid time,
       its direction's mean placement and its table deviation
   * - fit_edges, check_edges
     - edges of the first period (at least 16) and of the second
   * - duty_distortion_s
     - mean rising less mean falling placement

channel_short.txt and channel_long.txt, time_s from 0 in one uniform step of 1 ps or less,
spanning at least 32 UI:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - time_s
     - time from the start of the source's 1 ps ramp
   * - volts
     - far-end differential voltage per volt of differential step at the pads into a matched
       load; the change over the last UI must be under 2% of the largest change over one UI

vs_current.txt, 24 rows, post_code 0 to 23 in order:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - post_code
     - post code k
   * - i_000_a to i_111_a
     - mean Vs current over bit n for the pattern d(n-2) d(n-1) d(n), at the codes of setup.txt

replica_iv.txt, at least 11 rows, v_node_v increasing from 0 to vs:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - v_node_v
     - node voltage (zq for PU1, ri for PU2 and PD)
   * - pu1_base_a, pu1_bit0_a to pu1_bit7_a, pu1_half_a
     - PU1 currents from vs into zq, whole 64-unit group
   * - pu2_base_a, pu2_bit0_a to pu2_bit7_a
     - PU2 currents from vs into ri (its half leg is tied off)
   * - pd_base_a, pd_bit0_a to pd_bit7_a, pd_half_a
     - PD currents from ri to vss

replica_setup.txt, one row: v_tap_v, the divider tap (between 0 and vs), r_ext_ohm, the
external resistor, and vs_v, the vs of the replica tables, which must equal that of setup.txt when
both are read.

comparator.txt, at least 5 rows, v_in_v increasing and spanning at least -20 to +20 mV:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - v_in_v
     - v(replica node) - v(tap), as applied to the unswapped plus and minus inputs
   * - p_direct
     - share of decisions with cmp_out = 1, cmp_swap low
   * - p_swapped
     - share of decisions with cmp_out = 1, cmp_swap high

The model prints the comparator's offset (half the distance between the two curves' 50% points)
and its resolution (half the band between the last input with no ones and the first with all
ones).

Commands
--------

Every command takes ``--tables FOLDER`` or ``--ideal`` with the ideal options, and the noise
options. A run that does not end as it should (calibration not done, training not done, the
checker not locked) exits with status 1 after printing its figures, except ``bench``, whose
figures carry the failure (below).

.. list-table::
   :header-rows: 1

   * - Command
     - Run and figures
   * - ``cal``
     - calibration only: cal_us, cal_fail, end_cal, pu_code, pd_code, the four pass codes,
       pullup_ohm and pulldown_ohm (dV/dI at vs/2 of the replica's PU1 and PD at the codes found),
       the comparator's offset and resolution
   * - ``train --channel C [--trace FILE] [--slicer-phase-ui P]``
     - cold then warm training: train_cold_C_us, train_warm_C_us (command write to the fall of
       train_busy), end_*, post_code_*, level_mv_*, steps_*, best_post_code_C, pu_code, pd_code,
       dp_mismatches, post_seg_illegal; FILE receives a trace of both runs (below)
   * - ``seeds --channel C [--count N] [--slicer-phase-ui P]``
     - cold training and then a warm run from idle, once for each noise seed from ``--seed``
       (default 48 seeds), one comment line a seed: seed_runs, seed_not_done, seed_cold_worst_us,
       seed_warm_worst_us and seed_code_off_worst (below)
   * - ``seeds``
     - the seed sweep of ``bench`` alone, with a comment line for each channel and slicer phase
   * - ``prbs --channel C [--bits N] [--poly 7|31]``
     - cold training, then N bits (default 1e6) of PRBS at the trained codes: bits,
       eye_height_mv, eye_width_ui, log10_ber, vs_ripple_mv, checker_errors, run_seconds
   * - ``bathtub --channel C [--steps N]``
     - cold training, then the statistical eye at the trained codes at steps + 1 phases from -0.5
       to +0.5 UI around the slicer's phase (default 64 steps, even): noise_mv, jitter_ps (both
       jitters in quadrature), slicer_jitter_ps, transmitter_jitter_ps, bathtub_phase_ui_K and
       bathtub_log10_ber_K, bathtub_lowest_phase_ui, bathtub_width_1e12_ui,
       bathtub_width_1e15_ui, and the statistical eye's figures at the best phase
   * - ``sweep --channel C``
     - eye_mv_0 to eye_mv_23 and best_post_code
   * - ``bench [--bits N] [--wake-seeds N]``
     - both channels: train_{cold,warm}_{short,long}_us and their end reasons and post codes,
       PRBS-31 on the long channel with eye_height_long_mv, eye_width_long_ui and
       vs_ripple_long_mv, the statistical eye at the trained codes on the long channel
       (log10_ber_long, eye_height_1e12_long_mv, eye_width_1e12_long_ui, eye_height_1e15_long_mv,
       eye_width_1e15_long_ui, worst_eye_long_mv), the trim codes, and the seed sweep:
       seeds_runs, seeds_not_done, seeds_cold_worst_us, seeds_warm_worst_us and
       seeds_code_off_worst; with ``--wake-seeds N`` the wake sweep too, the same five figures
       under wake_seeds_
   * - ``worst --channel C --post-code N --out FILE``
     - the worst-case sequence at the tables' codes, written to FILE: worst_bits, worst_cursors,
       worst_one_mv, worst_zero_mv, worst_eye_mv
   * - ``logic``
     - the logic bench below, ideal blocks
   * - ``tables --out FOLDER``
     - writes the ideal blocks' tables
   * - ``lane --channel C --bits FILE --lead-in N --compare N --pu-code N --pd-code N --post-code N``
     - the transistor lane's eye on its own bits and codes (below): bits, errors, eye_height_mv,
       eye_width_ui, latency_ps, vs_ripple_mv, swing_ratio; ``--samples FILE`` receives each
       compared bit's sample at the chosen latency (columns bit, sent, y_v)

``cal`` reads the three calibration tables alone (replica_iv.txt, replica_setup.txt and
comparator.txt) and runs the logic with only its calibration loop closed, so it needs no link
table. Every other command that takes --tables reads all twelve tables.

Agreement with the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lane`` reads the bits that the transistor lane sent (bits.txt of tx_words, one character 0 or 1
a bit, white space ignored) and forms their symbols as a long run does, with the swing ratio of
the given trim codes, the post tap by superposition and the Vs network started at the mean current
of the post code. The symbols before the first bit are zero, because the lane starts its channel
at rest at the pads' common mode. The bits from the lead-in on, as many as the lane's eye tool
compared, are sampled noise-free, and the eye is measured by the tool's rules: every latency
within a UI of the peak of h in 0.5 ps steps, the fewest errors and then the largest height
(lowest one less highest zero) chosen, the middle of the longest run of equal heights taken, and
the width counted in 0.5 ps steps while the eye stays open without errors. The Vs ripple is the
peak-to-peak bypass deviation over the compared bits. A missing file, a character other than 0,
1 or white space, a file shorter than the lead-in and the compared bits, or compared bits that
are all ones or all zeros stop the command with a message that names the file (and the line of a
bad character).

Each compared bit adds its own edge correction (see Edges) for the window of its place in the
file, whose first bit starts a word, so that the model's eye carries the slice's duty distortion
and the edge placements of its table. A bit before the file counts as a zero in the state of the
last five bits. The latency is counted from the bit's ideal edge time at the pads, the time axis
of the pad steps.

END values are those of the logic's STATUS register, -1 when the run had not ended after
100 us. A training run that does not end done never trained, so its time is printed as the
model's limit of 100 us, and no row can pass on it. ``bench`` exits 0 once every figure is
printed, and runs_not_done is 1 when a training run did not end done or the PRBS checker did not
lock; a row that reads the figures then fails on them, as it must for a planted fault.

The seed sweep of ``bench`` runs cold training and then a warm run from idle on each channel for
noise seeds 1 to 48, with the slicer at each code's best phase and held at -6/64, -4/64, -2/64,
0, +2/64 and +4/64 UI from the peak of h, 1344 runs in all. A run that does not end done counts
in seeds_not_done and at the model's limit of 100 us in the worst times. seeds_code_off_worst is
the largest distance of a done run's post code from the best code at the slicer's phase. The
sweep takes about 30 CPU seconds at a corner.

The wake sweep of ``bench --wake-seeds N`` runs cold training, electrical idle and a warm run
from the stored codes on the short channel, with the slicer at each code's best phase, for noise
seeds 1 to N, and prints its figures under wake_seeds_. On the short channel the wave that the
far-end pads reflect is reflected again at the near end and reaches the slicer about 1.1 ns (17
to 19 UI) after the main cursor. Under PRBS-7 those cursors correlate e_k with d_(k-1) and
spread a code's post sum, so that now and then a warm run starts with a step (1 of 1000 at ss,
``tx_model seeds --channel short --count 1000`` on the tables of the model bench, model on
schematic tables). The model bench runs the sweep with 1000 seeds at every corner, about 45 CPU
seconds a corner.

The trace of ``train --trace`` is a table in the format above with the columns run (0 cold,
1 warm), time_us (from the run command), state (STATUS.STATE), post_code, level_mv (fe_level),
post_sum (SUMS[15:0], the post sum of the last refinement window), preset and fom. A row is taken
every 32 ck500 cycles. preset and fom are -1 except on the row where the logic has moved on from a
preset, which gives that preset's index and its count of samples inside the level (FOM).

Make targets
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Target
     - Run and record
   * - ``make model CHANNEL=C CORNER=K``
     - the tables at the corner (the command bench ``tables``), then ``prbs`` with 1e6 bits;
       runs/model_C_K.txt holds the model's output, its own CPU time (model_cpu_seconds) and
       tables_cpu_s of the tables run. ``TABLES=FOLDER`` takes an existing folder instead
       (runs/model_C_tables.txt).
   * - ``make train CORNER=K``
     - the tables as above, then ``train`` on both channels: runs/train_K.txt, and
       doc/train_K.png with the post code, the presets' counts and the refinement's post sums
       against time
   * - ``make bathtub CORNER=K CHANNEL=C``
     - the tables as for ``make model``, then ``bathtub`` with 64 steps;
       runs/bathtub_K_C.txt holds the output with model_cpu_seconds and tables_cpu_s, and
       doc/bathtub_K_C.png the plot
   * - ``make model-bench CORNER=K``
     - the command bench ``model`` through signoff, recorded in runs/model_bench_K.txt
   * - ``make train-seeds CORNER=K``
     - the tables as for ``make model``, then ``seeds``: runs/train_seeds_K.txt with
       model_cpu_seconds (``TABLES=FOLDER``: runs/train_seeds_tables.txt)

Logic bench
-----------

``tx_model logic`` (the command bench ``logic``, through bench/logic/run.sh, which then runs the
reset test in Icarus) runs each case on the ideal blocks and prints pass or FAIL with the case's
name and details, then ``failures = N`` and ``cases = N``. A case that fails stays in the count.

.. list-table::
   :header-rows: 1

   * - Case
     - Pass when
   * - train_cold_C, train_warm_C (short and long)
     - the run ends done, its post code is within two codes of the best post code by sweep,
       every dp bit is the dm bit before it and every post_seg is a decoded code
   * - train_phase_P_64_C (P from -6 to +4 in steps of 2, short and long)
     - with the slicer held at P/64 UI from the peak of h, cold then warm training for noise seeds
       1 to 8: every run ends done, the cold runs within 50 us and the warm runs within 2 us, at
       post codes within two codes of the best code at that phase
   * - dead_far_end_all_B_prbsP (B 0 and 1, P 7 and 31)
     - with the channel open, the far-end slicer decides on an offset of -20 mV (B = 0) or
       +20 mV (B = 1) and 1 mV rms noise, so fe_d is B in every bit and fe_e follows the slicer;
       with a reference of 50 ohm and CTRL.PRBS31 as P, neither the cold run nor the warm run
       after it ends done, both end on the lock time-out, and STATUS never reports the checker
       locked (read at each cycle of the runs)
   * - cal_reference_20_ohm, cal_reference_150_ohm
     - a cold run with the external resistor outside the calibration range ends on its own with
       END = cal_fail, cal_fail set, done clear, and CODES and the driver codes as written before
   * - cal_untrimmed_R_ohm_offset_V_mv (35 and 75 ohm, +35 and -35 mV)
     - calibration ends done without cal_fail, both codes within one code of the nearest code to
       50 ohm, and both impedances within 1.5 ohm of 50
   * - cal_untrimmed_R_ohm_offset_V_mv_vs_ss
     - the same at vs = 0.4275 V with the pull-up offset of ss (17.6 mV), where the tap of tt
       leaves the pull-up about 2% low, so only the impedances are checked
   * - cal_rounding_offset_V_mv (+35.8 and -35.8 mV)
     - the passes are 40 and 138 in either order (PU) and the reverse (PD), and both codes are 81
   * - registers
     - reset values, write and read-back, out-of-range writes saturated with SATURATED set,
       refused writes (read-only and unassigned addresses, two run commands, a write during a
       run) with REFUSED set and the register kept, W1C of both flags
   * - prbs7_injected_error, prbs31_injected_error
     - after lock and CLEAR the checker counts 0, one INJECT counts exactly 1, and still 1 later
   * - reset_release_phase_0 to 3
     - with reset released one tick after each ck2i edge of a ck500 cycle, every dm bit after
       the first data follows the PRBS-7 recurrence and dp is dm one bit later

The rounding case is worked by hand. With the ideal blocks, zq = Ve x / (1 + x) with
x = (63.5 + c) / 145 at trial code c, against a tap of Ve / 2. An offset of 35.8 mV on the plus
input ends the direct pass at 40 (the decision at 41 is 0.45 mV from the threshold) and the
swapped pass at 138. The mean is round(sqrt(104 x 202)) - 64 = round(144.94) - 64 = 81, where a
floored root would give 80. The comparator resolution of this case is 0.1 mV.
