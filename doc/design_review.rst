Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic
only. Each finding below names the case that broke the first plan, how bad it
was, what the design now does, and the test or run that covers it. Where the
part that covers a finding is not built yet, the entry says so and the item
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The error slicer read the CTLE output, ahead of the taps, so sign(e) times
       d(k-1) was positive on almost every sample and the taps ran to full scale,
       over-cancelling and leaving about half the trained eye.
     - high
     - The error latch reads the phase-0 summer output, beside L1 of phase 0.
     - ``make dfe-errlevel``: the error decision moves with the h1 and dLev codes.
       Logic bench cases ``r1_taps_0`` and ``r1_taps_63``: training from taps at
       zero and at full scale ends within 2 LSB of the same codes on the model.
   * - R2
     - h3 was taken from L2, which holds d(k-1) while phase 0 evaluates bit k,
       so h1 and h3 both acted on d(k-1) and h3 stayed uncancelled.
     - high
     - A third latch L3 on each phase; h3 comes from L3 of the other phase.
     - ``make dfe-pulse``: isolated-pulse transient of the DFE core with its
       retimers; each tap pair switches 1, 2 and 3 UI after its bit. The lane's
       model agreement row comes with the model (pending).
   * - R3
     - Without a data filter, every zero gives e = -1 and d = -1, so dLev climbs
       past the ones and saturates, and the taps then random-walk.
     - high
     - Data-filtered sign-sign LMS: a sample counts only when d(k) has the
       threshold's sign.
     - The budget's LMS and its unit test on a d(k) = -1 sample. Logic bench
       cases ``r3_zeros`` (a run of zeros moves neither dLev nor the taps),
       ``r3_dlev_0`` and ``r3_dlev_63`` (dLev from 0 and from full scale ends
       within 2 LSB of the main cursor), and a unit test of the update on a
       d(k) = -1 sample (``tests/test_logic.py``).
   * - R4
     - Checking the error slot at the trained threshold fails a correct design,
       and aligning each stream on its own misses a two-UI slip between phases.
     - medium
     - The lane runs the first half of its window at zero threshold and the
       second half at the trained dLev; all eight streams are reassembled in one
       documented order at one latency.
     - The compare test with a planted slip between the phases, and one between
       the two deserialisers (``tests/test_lanecheck.py``). The lane bench rows
       ``lane_err_zero_threshold`` (error latch against L1 0 at zero threshold)
       and ``lane_err_threshold`` (error latch against the summer output at the
       trained dLev, read at the error latch's own sampling instant). On the
       logic's codes the first is met at tt, slow and fast; the second is met
       at fast and missed at tt (2 of 107) and slow (1 of 113) after three
       recorded attempts (pending, with its failure note).
       The slot of ``rx_err`` in the words is checked by ``make cmos`` (12 words);
       the lane's half window holds only four words, too few to single out one
       slot of 32.
   * - R5
     - An AC-coupled bench charges its coupling capacitors to the first bit at
       the operating point and shifts the pattern for microseconds.
     - high
     - The bench transmitter is DC-coupled at the termination centre tap, so
       nothing charges to a pattern. The lane solves no
       operating point: the transmitter holds half its swing through the 6 us
       power-up, and the line settles in nanoseconds after the first bit.
     - Lane bench ``pad_mean_abs_mv`` over four whole PRBS7 periods (own row,
       under 5 mV) with zero bit errors, met at tt, slow and fast (3.4 to
       3.7 mV).
   * - R6
     - An emitter follower between linear stages puts about 1.9 V across the next
       pair at -40 C, and no load drop meets both the Vce limit and the tail
       headroom.
     - high
     - CTLE1, CTLE2 and the summer couple collector to base.
     - ``make headroom``: the CTLE, summer and L1 chain at 2.375 V and 2.625 V,
       -40 C and 105 C, with a run of 31 ones and full-scale codes, recorded in
       ``doc/headroom.md``. The L1 tails keep 0.424 V at 2.375 V/-40 C; the tap
       pairs' Vce and the error preamplifier's Vce at full-scale codes are listed
       (third review, T6).
   * - R7
     - A divider reset driven from a clk125 flop stops clk125 and hangs training.
     - high
     - The dividers free-run with no reset; the PRBS checker does not care where
       the word starts and the logic finds the error slot.
     - The clock tree bench starts both dividers from power-up
       (``make clocks-powerup``). The lane powers up from zero before its
       transient, so its dividers take whatever state the ramp leaves, and the
       compare accepts any word boundary at one latency for all streams. Logic
       bench cases ``r7_seed_2`` to ``r7_seed_5``: the model's divider state
       drawn from the seed, training finishes and the slot found is the true
       one.
   * - R8
     - HBT offset grows with absolute temperature while a flat trim does not, so
       an offset trimmed cold returns hot.
     - medium
     - PTAT trim references; the model takes each slicer's offset slope from
       the block bench.
     - ``make dac``: the trim reference's PTAT slope. The model bench measures
       the trim step's slope (3.9e-3 /K at tt) and each slicer's offset slope and
       runs the ramp with them. The offset bench (trim cold, read hot) is
       pending.
   * - R9
     - The first CPU budget left most of CI's work uncounted.
     - high
     - A budget per bench; no planted fault re-runs a lane; the lane trains but
       does not run the ramp.
     - The lane bench prints the CPU time of every step, and ``.ci/run`` its
       own CPU minutes. The block benches that feed the model now start their
       operating points from a solved seed and are paced by sines, which took
       their sum down by 44 to 72% a corner. In the clean-clone CI of this tree
       the lane bench took 43, 45 and 48 CPU minutes at tt, slow and fast (4.4
       to 5.0 CPU seconds a compared bit in the transient), and the whole
       ``.ci/run`` 174 CPU minutes and 58 minutes of wall time on 8 cores,
       inside the 180 CPU minutes that two cores allow with little margin; the
       aim of 30 minutes of wall time is missed (listed as ``ci_time``). The
       lane's time-out is 100 minutes.
   * - R10
     - The h1 loop was budgeted at typical only; slow resistors alone use most
       of the margin.
     - medium
     - h1 loop budgeted at the slow corner on the extracted core, to 95%
       settling, with a duty-cycle limit.
     - ``make dfe-h1loop CORNER=slow`` on the schematic, with the clock through
       ``clk_buffer``, 1010 and 1100 patterns and 48/52% duty: 66.6 ps, not met
       (third review, T2). The extracted bench comes with the DFE core layout
       (pending).
   * - R11
     - On a skin-effect channel with one high-frequency CTLE zero, the ISI
       beyond h3 is 26 to 37% of the main cursor.
     - medium
     - CTLE1 carries a low-frequency zero, CTLE2 the high one; dLev range 0 to
       350 mV.
     - ``make budget``: h0, h1 to h3 and the residual for every CTLE code pair.
       The model stops (exit 3) when dLev is above 56 codes, 90% of full scale,
       in MISSION.
   * - R12
     - A trim injected in the summer is divided by the summer gain, so the
       planned range fell under 30 mV at the summer input.
     - medium
     - Trim range of 50 mV at the summer input at the highest summer gain.
     - The DFE core's trim LSB and the DAC's full scale (``doc/dfe.md``). The
       30-sample offset bench comes with the offset bench (pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``mute`` zeroes the difference at the summer input, so offset calibration
       trims only the summer and latch offsets. The CTLE's own mismatch returns
       when mute is released: 8 mV from one stage against a 13 mV half-eye at
       the slow corner.
     - high
     - After adaptation the logic settles dLev at both threshold signs and moves
       the data and error trims by half the difference. The offset bench and the
       model include CTLE mismatch.
     - Not built yet: the logic, the offset bench and the model are pending.
   * - S2
     - The deserialiser and the gearbox using the same clk250 edge can fail hold
       by the clock tree's delay, while an input delay taken as 20% of the period
       reports positive slack.
     - high
     - ``rx_data`` and ``rx_err`` launch on the falling edge of clk250; the
       clk250 to clk125 phase is stated; the flow will be constrained with the
       delays measured on the transistors.
     - ``make cmos``: launch delays measured on the deserialiser. The flow's
       constraints come with the logic (pending).

Third review
------------

A review of the first transistor lane read the netlists and ran the block benches.
Each finding is a case that it showed. Where a fix is marked open, the committed
cells still carry the fault and it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Every CTLE code pair held the DC gain at -2.3 dB, so at the budget's
       codes (5, 7) h0 was 312 mV and a run of ones sat at +-299 mV at the summer
       input, where the summer output is 0.72 (fast) to 0.87 (slow) of its
       linear extrapolation. The codes also over-equalised, because the ranking
       had no noise term.
     - high
     - CTLE1 degeneration 2 x 180 ohm (cascade DC gain -6.4 dB at tt). The code
       search keeps the largest PRBS7 level under the summer's 10% compression
       level (252 mV tt, 282 mV slow, 222 mV fast), holds the residual under 20%
       and scores the eye less 2 x 7.03 sigma. At the chosen codes the level is
       0.84, 0.77 and 0.97 of the 10% level.
     - ``make summer-range``, ``make frontend-levels``; the lane at tt carries
       PRBS7 with a 190 mV summer eye at codes 2 and 3.
   * - T2
     - ``make dfe-h1loop CORNER=slow`` gave 86.0 ps against 56.25 ps, from a bench
       that drove the latch clock straight from 50 ohm, timed clock-to-Q from the
       opening edge with a full input and had no 1010 or 1100 pattern or duty
       skew.
     - high
     - The bench now takes its clock through ``clk_buffer`` at 48 and 52% duty,
       judges +-20 mV marginal decisions on 1100 and 1010 patterns, and L1's
       pairs are Nx=2. The direct loop still reads 66.6 ps at slow, with 4 wrong
       decisions in 21 at 48% duty. Open: a speculative first tap needs a review
       of the changed plan.
     - ``make dfe-h1loop CORNER=slow``; pending ``r10_slow``.
   * - T3
     - The hv pmos across the CTLE2 outputs leaves 82% of the difference under
       mute (about 0.75 kohm, not 200 ohm), so calibration with the far end
       transmitting lands wherever the data balance puts it.
     - high
     - Both CTLEs have a ``mute`` port that steers each tail into its own loads
       through an HBT pair on the emitters; in mission a divider holds the
       steering bases 0.3 V forward. PRBS7 through the channel leaves 0.21 to 0.31 mV
       at the summer input against a 0.8 mV trim step, and the common mode moves
       by 3 to 9 mV. The lane's CTLE instances take ``mute_h`` with the lane
       rewrite.
     - ``make mute CORNER=...`` (175.1 mV at tt before); ``make ctle-op``.
   * - T4
     - ``bench/ctle_ac.py`` looked for a 3 dB drop below the DC gain above the
       peak, found none on a peaked stage and returned ``inf`` for every pair.
     - medium
     - The bandwidth is taken 3 dB under the peak over a sweep to 100 GHz, and a
       missing crossing raises an error. CTLE2 is loaded by the DFE core.
     - ``tests/test_frontend.py``; ``make ctle-ac`` (26.3 to 43.2 GHz at tt).
   * - T5
     - The second-stage gate node of ``cml2cmos`` (and its copy in
       ``err_subsampler``) reached 1.342 V at tt and 1.396 V at ff, at 2.625 V
       and 105 C, against 1.32 V. The fast corner is cold, so no bench saw it.
     - high
     - The gate level comes from an rppd divider, two thirds of the follower
       output: 1.272 V worst at 2.625 V/105 C. The CMOS bench checks every
       sg13_lv terminal pair at that point. Open: the level follows vcc, not vdd.
     - ``make cmos-converter``, ``make cmos``; pending ``cml2cmos_level``.
   * - T6
     - The headroom bench applied the 0.3 V floor at low supply only and passed
       an h3 pair at 0.207 V Vce at 2.625 V/105 C.
     - medium
     - The bench applies every floor at every point and adds 2.375 V/105 C and
       2.375 V/-40 C with full-scale codes. Open: tap pairs read 0.229 V at
       2.625 V/105 C and 0.195 V at 2.375 V/105 C.
     - ``make headroom``; pending ``tap_headroom``.
   * - T7
     - L1's track and hold pairs carried the full 3 mA at Nx=1, one at 3.02 mA
       with +0.61 V internal Vbc; ``cml_latch`` showed +0.51 V at 2 mA.
     - medium
     - L1's pairs and the ``cml_latch`` hold pair are Nx=2, inside the model's
       current range. Open: internal Vbc stays +0.20 to +0.59 V, which a CML hold
       device cannot avoid in this topology.
     - ``make headroom``; pending ``l1_vbc``.
   * - T8
     - ``bit_errors`` counted the converter outputs as the bench sampled them
       (within 2.2 ps of their clk2g edge), not the deserialisers' words.
     - high
     - The compare reads every stream at the deserialiser's own falling clk2g
       edge and adds the two transistor deserialisers' words at one latency.
       The CMOS bench states the capture's setup and hold margin (240 and 256 ps
       at tt, 242 and 232 ps at slow).
     - Lane bench ``bit_errors`` and ``stream_margin_ps`` (242 ps at tt);
       ``tests/test_lanecheck.py``, ``tests/test_lane_steps.py``; ``make cmos``.
   * - T9
     - Lesser findings: an error-latch trim step of 3.0 to 4.5 mV, no dummy load
       on the phase-1 summer, ideal loads in the CTLE AC bench, comments that no
       bench confirms, untested lane steps and budget codes, PRBS tests without a
       polynomial, a pending-list print whose failure was ignored, and the
       README calling generated cells hand-written.
     - low
     - The error latch's trim path divides its current (0.85 to 1.27 mV at the
       summer input), the phase-1 summer carries a copy of the error latch's
       input stage, the CTLE AC bench loads CTLE2 with the DFE core, the lane
       steps and the budget's codes have tests with known answers, the PRBS7
       test pins x^7 + x^6 + 1 and its first word, the pending list's print fails
       CI, and the README names the generated cells. Open: the trim step is
       still above 0.8 mV.
     - ``make dfe-gains``; ``tests/test_lane_steps.py``,
       ``tests/test_budget.py``; pending ``review_lesser``.

Review of the landed lanes and of the speculative revision
----------------------------------------------------------

A fourth review read the circuits and ran short block benches at slow, and a fifth read
the revised plan. The speculative first tap that answers U1 to U4 and V1 to V4 is not
built yet; those entries stand open with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1, U2
     - The trim and tap DAC outputs (105 to 118 fF) sit on the summer outputs
       and tap emitters, which takes the summer's bandwidth at slow from 12.3 to
       5.0 GHz and the h1 loop to 82 ps.
     - high
     - Open: DAC outputs behind a common-base npn13G2 in the speculative core.
     - Pending ``r10_slow``.
   * - U3
     - The DFE block benches load the DAC nodes with 10 fF, so their figures
       flatter the lane.
     - high
     - Done in the benches: every DFE block bench now loads the core and the
       error latch with the lane's ``idac`` cells at its own codes. With them
       the error-decision bench fails at tt, where it passed with the 10 fF
       sinks, and the h1 loop, pulse and headroom figures moved (DFE page).
     - Pending ``err_decisions_dac_load``, ``r10_slow``.
   * - U4
     - The direct first-tap loop does not close at slow, and the loop bench
       timed only right decisions.
     - high
     - Open: speculative first tap.
     - Pending ``r10_slow``.
   * - U5
     - Summer and tap pairs run with forward internal Vbc.
     - medium
     - Open, with the speculative core's level plan.
     - Pending ``tap_headroom``, ``l1_vbc``.
   * - U6
     - The budget took a code pair that failed its own rules without a word.
     - medium
     - The budget reports whether any pair meets its residual and compression
       rules, and the lane and model benches stop where none does. It takes the
       front-end noise and the summer's compression level that the same bench
       run measured.
     - ``tests/test_budget.py`` and ``tests/test_lane_steps.py``: a case where
       no pair meets the rules, missing and garbled noise and levels.
   * - U7
     - Cold training takes CTLE1 to its lowest code with positive h2 and h3.
     - medium
     - The CTLE search scores each pair by a probe threshold that starts at the
       settled dLev and walks down to where about one usable one in 16 falls
       below it, with the taps held, so pairs are ranked by where their lowest
       ones sit in threshold codes and a lagging dLev scores low.
     - Logic bench cases ``ctle_search_cold_1`` to ``_8`` and
       ``ctle_search_warm_1`` to ``_8``: seeds 1 to 8 at -40 and 25 C on the
       model bench's tt parameters each end with at least 260 mV of inner eye
       (two of them failed on the search before). ``tests/test_logic.py`` runs
       the probe's walk in Icarus.
   * - V1 to V4
     - Error samples from the other branch, selectors that select each other,
       calibration of a latch that a selector hides, and the sign alternation
       that books every constant into h1.
     - high
     - Open: the speculative core, its error latch and its logic.
     - Not covered yet.
   * - V5
     - A one-UI slip would hide a phase-1 capture failure.
     - high
     - No slip in the gearbox; the lane keeps its fixed-order compare at one
       latency, writes every clock delay and stimulus time at full precision,
       and prints the setup and hold of each phase's first demultiplexer stage.
     - The lane at tt, slow and fast: eight streams in the designed order with
       no error, phase-1 setup 36 to 38 ps; ``tests/test_lanecheck.py`` for the
       margins and the planted slips.

Review of the lanes at every corner
-----------------------------------

A sixth review read the blocks that stay beside the new core, the lane bench and the
model, and ran short decks on the kit's corner headers, a profile of the tt lane deck
and two channels past the specification's. W2, W3, W7 and W8 belong to the margins
work and W6 to the speculative core; they stand open with those.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - ``cml2cmos`` stops with vcc at 2.625 V and vdd at 1.14 V at ss and 105 C:
       the pair's gates follow vcc through the follower divider while its mirror
       follows vdd, so ``clk2g`` sits at 1.12 to 1.16 V and ``clk250`` never
       toggles.
     - high
     - The converter has no follower. Each gate hangs from its CML input
       through an rhigh resistor whose sink carries (vcc - vdd) / R, so the
       gates sit a fixed drop under vdd; two mirror amplifiers with crossed
       inputs keep the duty cycle centred.
     - ``make crossed CROSSED_BLOCKS=converter``: four split-supply cases and
       the four crossed cases, ``clk2g`` at 48.1 to 54.4%; ``make
       cmos-converter`` at tt, slow, fast and under stress.
   * - W2
     - The model's margin takes the inner eye, in which a slicer offset cancels.
     - high
     - Open, with the margins work.
     - Pending ``w2_margin_offset``.
   * - W3
     - The model's jitter is the clock buffer's thermal noise alone.
     - medium
     - Open, with the margins work.
     - Pending ``w3_source_jitter``.
   * - W4
     - The latches' thermal memory makes the offset search stop up to 18 codes
       late.
     - high
     - ``rx_offset_cal`` dithers 64 majorities past the first flip and keeps
       their mean; the error latch's search starts when L1 0's is done. The
       latches themselves are not resized yet.
     - Logic bench case ``memory`` (10 mV of memory on every slicer: 9 codes or
       more off with the old search, within 1.05 codes with the new one over
       eight seeds); the offset bench in sign-off; pending ``thermal_memory``.
   * - W5
     - The two transistor deserialisers cost half of the lane's CPU.
     - medium
     - ``cmos_deser18`` is hand-written with dynamic shift flops and static word
       latches, 182 MOSFETs against 624.
     - ``make cmos`` at tt, slow and fast; the lane's ``lane_cpu_per_bit_s``.
   * - W6
     - The error latch samples about 12 ps ahead of L1.
     - medium
     - Open, with the speculative core.
     - Pending ``err_latch_phase``.
   * - W7
     - The front end's model-parameter decks still solve an operating point by
       Newton.
     - medium
     - Open, with the margins work.
     - Pending ``w7_bench_start``.
   * - W8
     - Past the specification's channel nothing trains.
     - low
     - Open, with the margins work.
     - Pending ``w8_budget_gate``.
