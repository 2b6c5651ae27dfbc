Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a failing case
that was worked by hand or with small scripts, then fixed in the plan. The last column
names the bench, row or pytest case that now covers the case; "still to come" marks the
ones whose check belongs to a part that is not built yet. Rows ``R1`` to ``R10`` come from
the first review; ``S1`` onwards from a second reading of the plan against the
specification.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop sign. With the comparator's inputs the other way round, D = 1 for OUT above VCM
       while D = 1 also raises OUT, so at tt and dC = +0.5 pF the output runs away and the
       count is 0 at every dC.
     - blocker
     - The comparator takes VCM on INP and OUT on INN, so D = 1 when OUT is below VCM.
       The same convention holds in the netlist and, later, in the model.
     - Rows ``conv_pos``, ``conv_neg``, ``conv_full_pos``, ``conv_full_neg`` at tt;
       project rows ``loop_sign_density`` and ``loop_sign_swing`` (bench ``loop``: the first
       16 decisions at dC = +0.5 pF have 11 to 13 ones and OUT stays within 0.3 V of VCM).
       The model test of the first two cycles is still to come.
   * - R2
     - Settling. The full-scale packet of up to 7.13 pC with a 40 uA tail and 330 uS takes
       420 to 540 ns to reach 0.1 % against 400 ns, because slewing alone is Q/I.
     - blocker
     - A clocked boost doubles tail and folding sources for the first 120 ns of P2 (slew at
       least 70 uA at every corner), gm at least 440 uS at the slow corners, input-node
       switch at most 300 Ohm.
     - Bench ``settle`` (row ``settling``) at every corner, full-scale packet, 0.1 % band
       from a 2.5 us P2; it also prints how long SUM stays outside the pair's linear range.
   * - R3
     - Supply current. A beta multiplier gives 0.53 to 0.70 of its tt current at ss_cold,
       so meeting the slew with static current alone puts tt at 183 to 229 uA.
     - major
     - The boost carries the slew, so the static tail stays at 50 uA at tt.
     - Row ``conv_current`` at tt; bench ``startup`` prints ``ibias_ua`` at every corner.
   * - R4
     - Swing. The kick at the plate edge takes OUT 0.36 to 0.46 V from 0.9 V, and the
       settled step at 1.98 V with low cap is 308 mV.
     - major
     - Cf is 28 pF, and the plate drivers are slope-limited: a res_high_po sets a 15 ns time
       constant, and a clamp closes about 100 ns into P2.
     - Row ``swing`` at tt (peak over 128 cycles at +-0.8 pF), still missed at 313 mV and on
       the pending list; ``conv`` prints the extremes of OUT and SUM at every corner.
   * - R5
     - Start-up origin. Counting from the start of a 20 us ramp fails by construction, and
       a bias that never starts is within 1 % of its own last sample.
     - major
     - Time counts from AVDD at 99 %, for a 20 us and a 1 ms ramp, on the bias current. A
       bias that ends below half of its started operating point gives no value.
     - Rows ``startup`` and ``wakeup`` at every corner; pytest ``tests/test_startup.py``
       (never starts, settles at 3 us, settles at 12 us).
   * - R6
     - Power-up with PD low leaves the counters arbitrary; a cycle counter at 129 with
       OSR = 00 runs to 131071 before the first EOC.
     - major
     - PD must be high while the supplies rise. The controller ends a conversion at
       count >= N and sends every unused state to power-down.
     - In the RTL now. The logic bench from random initial states is still to come.
   * - R7
     - Offset from the input-node switches. Their charge injection has the same sign every
       cycle and is not chopped: 400 to 600 uV referred to the 15 pF input node.
     - major
     - Identical VCM and SUM switches with matched edges and half-size dummies, each dummy
       clocked by the local inverse of its own switch's gate.
     - Bench ``offset`` (row ``offset``, 24 mismatch samples at every corner, still missed and
       on the pending list); the same bench without mismatch, chopper running and frozen, in
       the design notes.
   * - R8
     - Stability outside P2. In P1 and reset the OTA drives about 0.6 pF and crosses over
       at 55 to 80 MHz with about 21 degrees of margin.
     - major
     - SUM keeps a 3 pF minimum load; input chopper switches of at most 780 Ohm; margin
       checked in P2, P1 and reset, both chopper states.
     - Bench ``ota_ac`` (row ``stability``), six loop set-ups, worst printed.
   * - R9
     - CPU time. Rerunning the transistor conversion inside the model bench puts CI at 34
       to 39 minutes on 8 cores.
     - major
     - The model is split into a short ``model`` bench and an ``agree`` bench; a 128-cycle
       conversion must take at most 2 minutes on one thread.
     - Conversion times at tt and ss_cold and the whole CI time are in the README. The
       model and agree benches are still to come.
   * - R10
     - Minor sequences. OSR sampled without a synchroniser, the strobe of the reset cycle
       racing the release of RST, and DOUT replaced every N + 1 cycles.
     - minor
     - OSR passes two flops and is sampled in the reset cycle; STB is gated off in reset;
       DOUT holds from one EOC to the next.
     - In the RTL and the clock generator now. The logic bench cases are still to come.
   * - S1
     - Baseline array never exercised. No bench sets BASE away from 0, so plates wired with
       the wrong polarity (dC = +0.5 pF against a 1.0 pF baseline counting about 128 instead
       of 64), a dead group or a misweighted group would pass every row. Reference codes
       run only from about 85 to 120, so REF[7] is never used either.
     - major
     - A conversion with the baseline in use, and a charge check of every bit of both
       arrays on its own. The model's charge equation gets Cbase.
     - Project rows ``conv_base`` (dC = +0.5 pF, BASE = 100, 64 +- 2 at tt) and
       ``ref_bits`` and ``base_bits`` (bench ``bits``: each bit alone against 2^bit units,
       within 5 %, at tt). Cbase in the model is still to come with the model.
