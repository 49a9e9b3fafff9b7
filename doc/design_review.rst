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
       The model's convergence from zero and full-scale taps comes with the
       model (pending).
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
     - The budget's LMS and its unit test on a d(k) = -1 sample. The logic and
       model tests come with those parts (pending).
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
       trained dLev), met at tt; slow and fast are pending with the corners.
       The slot of ``rx_err`` in the words is checked by ``make cmos`` (12 words);
       the lane's half window holds only four words, too few to single out one
       slot of 32.
   * - R5
     - An AC-coupled bench charges its coupling capacitors to the first bit at
       the operating point and shifts the pattern for microseconds.
     - high
     - The bench transmitter is DC-coupled at the termination centre tap and
       idles at zero difference through the operating point.
     - Lane bench ``pad_mean_abs_mv`` over four whole PRBS7 periods (own row,
       under 5 mV) with zero bit errors, met at tt.
   * - R6
     - An emitter follower between linear stages puts about 1.9 V across the next
       pair at -40 C, and no load drop meets both the Vce limit and the tail
       headroom.
     - high
     - CTLE1, CTLE2 and the summer couple collector to base.
     - ``make headroom``: the CTLE, summer and L1 chain at 2.375 V/-40 C,
       2.625 V/-40 C and 2.625 V/105 C with a run of 31 ones, recorded in
       ``doc/headroom.md``. It still fails at 2.375 V/-40 C, where the L1 tails
       reach 0.289 V (listed).
   * - R7
     - A divider reset driven from a clk125 flop stops clk125 and hangs training.
     - high
     - The dividers free-run with no reset; the PRBS checker does not care where
       the word starts and the logic finds the error slot.
     - The clock tree bench starts both dividers from power-up
       (``make clocks-powerup``). The lane powers up from zero before its
       transient, so its dividers take whatever state the ramp leaves, and the
       compare accepts any word boundary at one latency for all streams. The
       model run with a random divider state comes with the model (pending).
   * - R8
     - HBT offset grows with absolute temperature while a flat trim does not, so
       an offset trimmed cold returns hot.
     - medium
     - PTAT trim references; the model takes each slicer's offset slope from
       the block bench.
     - ``make dac``: the trim reference's PTAT slope. The offset bench (trim
       cold, read hot) comes with the offset bench (pending).
   * - R9
     - The first CPU budget left most of CI's work uncounted.
     - high
     - A budget per bench; no planted fault re-runs a lane; the lane trains but
       does not run the ramp.
     - The lane bench prints the CPU time of every step. At tt the whole bench
       takes about 53 CPU minutes, 48 of them in the 38.6 ns lane transient (75
       CPU seconds a nanosecond, about 4.7 CPU seconds a bit), against the plan's
       18 CPU minutes, and about 71 CPU minutes at fast. With the three corners
       side by side CI takes over an hour, beyond its aim of 30 minutes; the
       lane's time-out is 100 minutes.
   * - R10
     - The h1 loop was budgeted at typical only; slow resistors alone use most
       of the margin.
     - medium
     - h1 loop budgeted at the slow corner on the extracted core, to 95%
       settling, with a duty-cycle limit.
     - ``make dfe-h1loop`` at typical on the schematic. The slow, extracted bench
       comes with the DFE core layout (pending).
   * - R11
     - On a skin-effect channel with one high-frequency CTLE zero, the ISI
       beyond h3 is 26 to 37% of the main cursor.
     - medium
     - CTLE1 carries a low-frequency zero, CTLE2 the high one; dLev range 0 to
       350 mV.
     - ``make budget``: h0, h1 to h3 and the residual for every CTLE code pair.
       The model's dLev assertion comes with the model (pending).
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
