Design review
=============

The plan was reviewed before design work by readers who had only the
specification, the locked limits and the plan, and who worked concrete cases
through it by hand. A second reading of the plan added R12 to R14, and a reading
of the rewritten band-select plan added R15 to R18. R19 to R22 come from a
reading of the first cut's netlists and waveforms. The table keeps each
finding that held, its severity, the fix, and the bench, row or run that
covers it. Findings whose part is not built yet name the part that will carry
them; those parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pair sized for G_active = 2.5 G_tank at the slow hot corner needs
       hundreds of micrometres of width, whose capacitance eats the tuning
       range.
     - serious
     - Tail at 2.4 mA, pair (200 um a side) sized for 2.5 at typical in code 3
       and above 2.2 at slow_hot. The fixed cap_cmim (0.60 pF) absorbs the
       pair's capacitance.
     - ``loopgain`` bench: locked row ``loop_gain`` at slow_hot and project
       row ``loop_gain_typical`` at tt; planted fault F1 (tail at half its
       units) fails ``loop_gain``; ``tune`` bench ``range_pct`` at every
       corner.
   * - R2
     - Bias settling stated for vbt at 5% leaves the tail current far from
       final at 60 ns, so t90 passes 200 ns.
     - serious
     - Fast charge from a boosted replica diode during a one-shot after en,
       so it ends near the final vbt whatever the corner (the tail current is
       within -6% to +11% of final when the one-shot ends, in the ``bias``
       bench), and a filter time constant of about 10 ns settles the rest.
     - ``bias`` bench: project rows ``bias_settle`` (tail current within 3%
       by 60 ns) and ``bias_early``; ``startup`` bench ``t90_ns`` at every
       corner, with a 400 ns run and a 50 ns final window.
   * - R3
     - Growth and decay time constants were off by two, and a slow bias lets
       the 1 uV seed decay into solver noise.
     - minor
     - Bias passes G_tank within about 20 ns of enable.
     - ``startup`` bench prints ``min_seed_uv``, the smallest envelope after
       enable.
   * - R4
     - Switch on-resistance at slow_hot with wcs cap_cmim at code 1's top
       frequency gives bank Q near 20.
     - serious
     - 64 um switches at minimum length per bit-0 unit.
     - ``bank_q`` bench: project rows ``bank_q_bit0`` and ``bank_q_bit1``
       at every corner, at 2.62 and 2.52 GHz.
   * - R5
     - The bench reference keeps drawing current, or forces current into an
       open pin, in power-down.
     - blocking
     - The bench reference is a transistor source gated by en and counted in
       both currents; iref is pulled to vss inside in power-down.
     - ``supply`` bench: ``supply_current`` at tt and ``powerdown_current``
       at fast_hot.
   * - R6
     - With a varactor range that falls at the corners and a bank step that
       grows with wcs cap_cmim, adjacent codes overlap by less than 20%.
     - serious
     - Varactor of 170 um a side (0.33 pF large-signal at typical, 0.25 pF at
       fast_hot) against a 0.13 pF bit-0 step.
     - ``tune`` bench, ``overlap`` and ``coverage`` rows at every corner and
       under mismatch. The crossings run is not run yet (pending).
   * - R7
     - A model built from AC alone reads 3 to 7% high in frequency.
     - blocking
     - Model's fixed C and amplitude from a transient driven at the
       oscillation amplitude.
     - Not built yet: the model and its bench (pending).
   * - R8
     - Picking the nearest count at mid-range vtune can choose a code that
       does not hold the target, and no oscillation never ends the window.
     - serious
     - Counter measures both tune limits and picks the code that holds the
       target furthest from its ends. A window time-out asserts fail.
     - Not built yet: the band-select counter and its bench (pending).
   * - R9
     - The buffer's typical target equalled its ideal ceiling.
     - minor
     - Loads of about 560 ohm for 0.5 V of I.R.
     - ``top`` bench, ``function_typical`` and ``function`` rows.
   * - R10
     - The planned number of whole-circuit timesteps only fits CI's time at
       under 0.8 ms a step.
     - minor
     - One tune transient a code with the bias on from the start, and the
       4 ps step only in the tune bench.
     - The whole CI run, timed in each closing note.
   * - R11
     - At the fast corners the varactor oxide and the off switch see more
       than the 1.5 V rating at the swing peaks.
     - minor
     - A device-stress bench at the fast corners.
     - Not built yet: the device-stress bench (pending).
   * - R12
     - A band-select that holds one fixed frequency can choose a code that
       misses channels at a band edge when the overlap is narrow.
     - serious
     - The tuning plan gives each code about 250 MHz against the 83.5 MHz
       band, so the chosen code holds every channel. The counter will take a
       target count for the wanted channel, defined against clk_ref and its
       window, and will be tested at 2.400 and 2.4835 GHz with narrow ranges.
     - ``tune`` bench: project row ``chosen_code_band`` at every corner. The
       counter part is pending.
   * - R13
     - The plan's swing formula, (4/pi) I Rp with a differential Rp, is twice
       what a switched tail gives, so swing, buffer drive and phase noise were
       budgeted at the wrong amplitude.
     - serious
     - The amplitude is (2/pi) I Rp(diff). Varactor range, buffer and bank
       were sized from transients at the real swing (about 0.55 to 0.75 V
       peak differential at typical), within the 4 mA supply limit.
     - ``startup`` bench: project row ``tank_swing`` at every corner;
       ``supply_current`` row.
   * - R14
     - The counter raises its tune request and counts with no sign that vtune
       has settled, so a slow loop filter shrinks the measured ranges.
     - serious
     - A vtune_ready input, asserted after each vtune_req change before the
       window opens; vtune_req encoding defined; the bench delays vtune.
     - Not built yet: the band-select counter (pending).
