..
   ----------------------------------------------------------------------------
   design_review.rst  Faults found in the plan and their coverage
   ----------------------------------------------------------------------------

=====================
Taflo design review
=====================

1. Findings
===========

The findings below are faults found in the plan before design work, by
reading the specification and the plan. Each finding has a failing case, a
severity, the fix taken and the test or run that covers it in this project.
Rows named in the last column are rows of ``signoff/taflo.toml``. A run
marked as later belongs to a part that is not built yet and is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 0
     - Any series or parallel mix of high-poly and generic-poly resistance
       rises by at least 2.2 % from 27 to 70 °C, so the frequency falls by
       as much.
     - Blocks the frequency after trim
     - R_EFF = R_H − M·R_G, with R_G under the bottom plate of C and C_H,
       and k = M·R_G/R_H set by simulation.
     - Bench ``core_tc`` at every corner (rows ``reff_drift_cold`` and
       ``reff_drift_hot``), and ``f_trimmed`` at 0 and 70 °C.
   * - 1
     - With C_H returned to ground, charge sharing passes through R_G and
       moves only 0.28 of the error per update, which costs phase margin.
     - Blocks the step overshoot row
     - C_H returns to node B, so sharing passes only the transfer switch.
     - Bench ``converter`` at 1.62 and 1.98 V (row ``converter_share``), and
       ``step_overshoot`` at codes 2, 30 and 57 (``make step``, outside CI).
   * - 2
     - Make-before-break at the end of charge shorts C through both steering
       switches, and the loss moves with the supply.
     - Degrades the frequency after trim
     - Break-before-make at the end of charge, make-before-break only at its
       start.
     - Bench ``converter`` at 1.62 and 1.98 V (row ``converter_supply``,
       the change of charge per window between the two), and
       ``f_trimmed`` at both supply ends.
   * - 3
     - A phase decode gated by the first half of CLK re-asserts TRANSFER and
       RESET for a clock-to-Q at state changes.
     - Risk to the frequency after trim
     - TRANSFER and RESET gated by CLK high. The counter moves only inside
       CLK_B, a phase that never overlaps CLK, so the end of RESET and the
       start of CHARGE are two ring stage delays apart.
     - Bench ``divider`` at every corner (row ``divider_gap``).
   * - 4
     - A precharge switch on C_H leaks about 1 nA at ff and 70 °C, 1 % of
       frequency.
     - Blocks the frequency after trim at ff_hot
     - No precharge. The floor current keeps the ring running and the loop
       has one equilibrium.
     - Bench ``lock`` from C_H empty (row ``lock_time``) and from C_H at VDD
       (row ``lock_from_full_hold``).
   * - 5
     - A model fitted only at 1.8 V and 27 °C misses the drift of the mirror,
       offset, timing and injection.
     - Likely blocks model agreement
     - The model's prediction at a point uses block benches at that point's
       supply and temperature.
     - Row ``model_agreement`` from bench ``trimmed``, which compares the
       model fitted at six supply and temperature points of the core's
       block bench, with the charge that the rotation takes from VREF
       measured at the point, against the loop. Still missed at ff_hot,
       0 °C, 1.62 V (``signoff/pending``).
   * - 6
     - The transistor corner moves the poly width and so k, which brings back
       a first-order temperature coefficient with narrow strips.
     - Degrades the frequency after trim
     - R_H at least 1.41 µm wide and R_G at least 1.0 µm wide.
     - Bench ``core_tc`` at every corner, and ``f_trimmed`` at 0 and 70 °C.
   * - 7
     - The locked corners did not reach the ends of the trim range.
     - Blocks the trim search and the frequency after trim
     - Locked corners ss with low passives and ff with high passives, wide
       strips, R_BASE and k set from all ten corner combinations.
     - ``f_trimmed`` at ss_cold and ff_hot. The ten combinations were run
       once on the core's block bench while it was designed (ff with high
       passives needs code 0.65, ss with low passives code 61.5). Row
       ``trim_search`` from bench ``model`` at every corner.
   * - 8
     - The loop gain moves 0.5 to 2.3 times, and the step was tested at one
       code.
     - Risk to the step rows
     - Step rows at codes 2, 30 and 57 at every corner, constant-gm input
       bias, degenerated V-to-I and a zero resistor.
     - ``step_overshoot`` and ``step_settle`` at codes 2, 30 and 57
       (``make step``, outside CI).

2. Second reading
=================

A second reading of the plan gave two more cases. The table below gives
their outcome in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The search runs at each power-up at whatever supply and temperature
       the die has, while ``f_trimmed`` holds the code picked at 1.8 V and
       27 °C. A die within the plan's ±1.9 % of drift, trimmed cold and run
       hot, can leave ±3 %.
     - Blocks the ±3 % requirement after a power-up away from 27 °C
     - Bound the drift at one code across every supply and temperature
       point, 27 °C included, so that the highest over the lowest
       frequency is at most 1.02 at every corner, and budget the drift to
       it.
     - Row ``trim_spread`` (bench ``trimmed``) holds the drift of each
       point from the loop run at 1.8 V and 27 °C at the same code within
       ±0.99 %, at 1.62 and 1.98 V and at 0 and 70 °C at every corner,
       which keeps the highest over the lowest frequency at most 1.02.
       Its figures are in the README.
   * - 10
     - The trim leaves about 0.2 % of reach at the end corners, so a 1 %
       mirror mismatch at the end of the range is not trimmed out.
     - Blocks the trim search at the end corners under mismatch
     - Trim ratio raised to 1.913 (steps of 0.995 % of the range centre,
       from 69 base strips and 63 trim strips in each string). Mismatch
       runs of the search at both end corners come with the search.
     - Row ``trim_reach`` (bench ``reach``, five seeds at ss_cold and
       ff_hot), the corner-span and mismatch tables of
       ``doc/corners.rst``, and the closed-loop runs at the end corners
       under mismatch (``make end_mismatch``, README section 3.2). The
       mismatch cancellation of case 11 brought the frequency sigma at a
       code from 3.6 % to 0.09 % (ten seeds at tt, schematic,
       ``doc/corners.rst`` section 4).

3. Review of the first cut
==========================

The first cut was run with decks and a frequency measurement kept outside
the project. The table below gives the three cases found there and their
outcome in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - At ff_hot the loop at code 0 locked at 4.004 MHz and at ss_cold
       code 63 gave 3.927 MHz, while ten seeds of the core's block bench
       at tt gave a frequency sigma of 3.4 %, about ten codes at three
       sigma. Dies at the end corners stay outside ±3 % after trim.
     - Blocks the ±3 % requirement at the process ends
     - The six mirror units rotate in three pairs, once per converter
       period, and the op-amp is chopped once per VCO cycle, both clocked
       from the divider. The strips were shortened by 0.8 % to centre the
       range between the end corners.
     - Row ``trim_reach`` (bench ``reach``, five seeds at ss_cold and
       ff_hot), the mismatch and corner-span tables of
       ``doc/corners.rst``, and the closed-loop runs at the end corners
       under mismatch (``make end_mismatch``).
   * - 12
     - The sign-off took about 230 CPU-minutes, more than CI's 120 minutes
       on a two-core machine.
     - Blocks every landing on such a machine
     - The lock bench ends at 60 µs in place of 120 µs, the step bench
       runs at a charge tolerance of 0.1 fC with time steps of at most 1 ns
       in place of 0.01 fC (1 fC left a numerical wander at ff_hot,
       ``doc/failures.rst`` 6.10), and the trimmed bench's loop runs end at 55 µs
       in place of 60 µs. C_C at half its first value makes the loop at
       ff_hot twice as fast (``doc/failures.rst`` 6.5). The step now
       comes 75 µs after EN (``doc/failures.rst`` 6.7). The trimmed bench
       runs its loop run at 1.8 V and 27 °C once for each corner and
       mismatch sample (``doc/failures.rst`` 6.9). On the machine that CI
       runs on a step run takes one to two hours, so the step bench runs
       each span until the loop has settled and runs outside CI
       (``make step``), with both step rows open. The trimmed bench ends
       each loop run once its reading has settled, shares the fit's block
       runs with the model bench and runs no loop at 1.8 V and 27 °C for a
       mismatch sample (``doc/failures.rst`` 10.4 and 10.5). The budget is
       not met yet.
     - The user plus system CPU time of each CI run, recorded in the
       README, and the open item ``ci_time`` in ``signoff/pending``.
   * - 13
     - A supply step from 1.80 to 1.70 V in 1 µs raises the frequency by
       about 5 % for about 15 µs.
     - Degrades the clock during supply steps
     - Measured at every corner and stated in the datasheet. No cheap
       change was taken: a ring current that follows the supply would
       move most of the ring's current off CTRL and change the loop gain
       that the step and lock rows hold.
     - Bench ``line`` at every corner with the stretch row
       ``line_stretch`` (1 %), in ``runs/records.toml`` and run by
       ``make line`` outside CI, because a run takes 17 to 28
       CPU-minutes. It steps the supply by 100 mV in 1 µs toward the
       middle of the range and back, 42 µs after EN. Development runs of
       the extracted core gave 3.36 % at tt, 3.23 % at ss_cold and 2.96 %
       at ff_hot, back within 1 % in 12 to 21 µs. The stretch row is
       missed.

4. Review of the mismatch cancellation
======================================

The plan's mismatch cancellation was read against the specification and
the rest of the plan. The table below gives the five cases found and their
outcome in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - A make-before-break rotation moves several femtocoulombs a period
       from VREF to FEED, against about 0.03 fC of allowed variation.
     - Blocks the frequency after trim
     - Break-before-make selection gates with a gap of 6 to 10 ns, and the
       rotation moves late in the charge window while FEED is near VREF.
     - Bench ``vref_charge`` at every corner prints the charge leaving VREF
       per period at 1.62 and 1.98 V and at 0 and 70 °C, against the same
       run with the rotation held (row ``vref_charge``), and bench
       ``divider`` prints the selection gap
       and checks the rotation order (``select_gap_ns``,
       ``select_errors``).
   * - 15
     - A six-period frequency window reads a 35 % overshoot near the
       fastest loop's crossover as about 24 %.
     - The step overshoot row stops catching failures
     - Overshoot from single converter periods with the ripple pattern
       recorded before the step subtracted, settling from the mean over
       the twelve-cycle modulation cycle.
     - Known-answer test with a synthetic 35 % overshoot under a
       twelve-cycle ripple pattern in ``tests/test_measure.py``, and the
       rows ``step_overshoot`` and ``step_settle`` (``make step``, outside
       CI).
   * - 16
     - Rotation and chopping leave the systematic shifts, from the 0.2 V
       drain difference between VREF and FEED units and from a first stage
       whose output sits away from its diode voltage.
     - Keeps trim reach short by about a code
     - Long stage-2, bias and load devices in the op-amp keep the first
       stage within about 2 mV of balance over the locked CTRL range, and
       the span is broken into its parts.
     - Bench ``cascode`` prints the current of a copy of the core's
       mirror unit with its drain at 0.26 V against 0.46 V (row
       ``cascode_gain``, ±0.05 %). Rows ``amplifier_balance`` and
       ``chopped_offset``, row ``trim_reach``, and the corner-span table
       of ``doc/corners.rst``.
   * - 17
     - The chopped offset and the zero resistor's proportional path put a
       deterministic ripple of about four times its ±0.5 % budget on
       single output periods.
     - Degrades single periods
     - Chopping once per VCO cycle, clear of TRANSFER, and an offset
       reduced by chopping to a sigma of about 0.2 mV on the amplifier's
       own bench.
     - Stretch row ``ripple_stretch`` on the lock bench at every corner,
       and the ripple run on five seeds at ss_cold (``make ripple``), the
       fastest loop (``doc/failures.rst`` 6.5). That run, at the trim
       code 62 (extracted core, C_C 0.8 pF), gave 0.97 to 1.20 % on the
       five seeds and 1.11 % with no mismatch, so the stretch row is
       missed by about twice its budget.
   * - 18
     - Six off selection switches leak between VREF and FEED at ff and
       70 °C, about 1.5 % of frequency per nanoampere.
     - Risk to the frequency after trim at ff_hot
     - An off switch has its gate at VSS and both terminals at 0.26 V or
       more, so minimum-length switches leak about 0.5 pA through their
       junctions. The plan's long channel was not needed and would have
       added channel charge.
     - Bench ``switch_leakage`` at every corner (row ``switch_leakage``,
       5 pA), and ``f_trimmed`` at 70 °C.
