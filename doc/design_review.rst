Design review
=============

The plan was reviewed before design work by readers who had only the
specification, the locked limits and the plan, and who worked concrete cases
through it by hand. A second reading of the plan added R12 to R14, and a reading
of the rewritten band-select plan added R15 to R18. R19 to R22 come from a
reading of the first cut's netlists and waveforms. R23 to R34 come from a
reading of the signed core, model and counter, with runs of the reviewers'
own on the extracted core in the kit's RF MOS card, and R35 to R39 from a
reading of the plan as changed for them (hand estimates). R40 to R52 come
from a reading of the design on the RF card with runs of the reviewers' own
and of the plan as changed for R44, and R53 from a reading of the datasheet
against the specification with runs of the reviewers' own. The table keeps
each finding that held, its severity, the fix, and the bench, row or run that
covers it. Findings whose fix is left to the next piece of work stand in
``signoff/pending`` under ``review_R<number>``.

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
       and above 2.2 at slow_hot. The fixed cap_cmim (0.38 pF after R20 and
       R22) absorbs the pair's capacitance.
     - ``loopgain`` bench: locked row ``loop_gain`` at slow_hot and project
       row ``loop_gain_typical`` at tt; planted fault F1 (bias diode of two
       units, so the tails carry half their current) fails ``loop_gain``; ``tune`` bench ``range_pct`` at every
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
       at every corner, at 2.87 and 2.72 GHz, above both tops of the
       extracted core at every corner and crossing.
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
       under mismatch, on the extracted core; the crossings run
       (``doc/crossings.rst``).
   * - R7
     - A model built from AC alone reads 3 to 7% high in frequency.
     - blocking
     - Model's fixed C and amplitude from a transient driven at the
       oscillation amplitude. The ``model`` bench drives the extracted core
       across the tank at four swings at mid tune and two at each tune end,
       for every code, with the spirals in
       place, and takes each code's capacitance and the loss from the
       fundamental current at the swing where it feeds the spiral's loss.
       In a run of the bench at tt while designing, the small-signal
       capacitance at mid tune was 0.09 to 0.10 pF above the driven one.
     - ``model`` bench: locked row ``model_agreement`` at every corner, every
       code at vtune 0.2, 0.6 and 1.0 V against the extracted core's own
       transients; project rows ``model_coverage``, ``model_overlap`` and
       ``model_tuning_range`` on the model's own curves; fault F2 (bank units
       at a quarter of their capacitance) fails ``model_coverage``.
   * - R8
     - Picking the nearest count at mid-range vtune can choose a code that
       does not hold the target, and no oscillation never ends the window.
     - serious
     - Counter measures both tune limits and picks the code that holds the
       target furthest from its ends. A window time-out asserts fail.
     - ``bandsel`` bench (row ``bandsel_bench``): searches at 2.400, 2.4418
       and 2.4835 GHz on the tt, slow_hot and fast_hot model sets and on a
       narrow set; cases ``stop`` and ``stall`` (fdiv stopped after the first
       code and in mid-window) and ``outside`` (a target no code holds) must
       end with done and fail.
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
     - A device-stress bench at the fast corners. The varactor's gate to
       channel, the tank against vss and the off bank switch's gate to drain
       stay above 1.5 V there, and are listed as exceptions in
       ``signoff/pending`` with their figures.
     - ``stress`` bench: project rows ``stress_*`` (1.5 V) on the extracted
       core, at the fast corners or at every corner.
   * - R12
     - A band-select that holds one fixed frequency can choose a code that
       misses channels at a band edge when the overlap is narrow.
     - serious
     - The tuning plan gives each code about 250 MHz against the 83.5 MHz
       band, so the chosen code holds every channel. The counter will take a
       target count for the wanted channel, defined against clk_ref and its
       window, and is tested at 2.400, 2.4418 and 2.4835 GHz.
     - ``tune`` bench: project row ``chosen_code_band`` at every corner.
       ``bandsel`` bench: the narrow set (tt with 40% of the varactor's swing
       and 0.2 pF more fixed capacitance), where the code chosen for 2.4418
       GHz misses 2.400 GHz, and each channel must get a code that holds it.
   * - R13
     - The plan's swing formula, (4/pi) I Rp with a differential Rp, is twice
       what a switched tail gives, so swing, buffer drive and phase noise were
       budgeted at the wrong amplitude.
     - serious
     - The amplitude is (2/pi) I Rp(diff). Varactor range, buffer and bank
       were sized from transients at the real swing (about 0.55 to 0.75 V
       peak differential at typical), within the 4 mA supply limit.
     - ``startup`` bench: project row ``tank_swing`` at every corner;
       ``supply_current`` row; the ``pnoise`` bench takes its swing from a
       transient of the extracted core at every code and corner.
   * - R14
     - The counter raises its tune request and counts with no sign that vtune
       has settled, so a slow loop filter shrinks the measured ranges.
     - serious
     - A vtune_req/vtune_ack handshake before each window; the bench delays
       vtune by at least 1 us.
     - ``bandsel`` bench: vtune reaches the model through a 1 us first-order
       lag, and the radio answers 8 time constants after the request; the
       bench also checks that code and vtune_level hold while vtune_req is
       high.
   * - R15
     - A stopped fdiv never returns the window enable, so a search hangs with
       vtune_hold high or reads the count of an earlier window.
     - serious
     - The clk_ref side latches that the returned enable rose; a window
       without it, or without its fall within 8 cycles, is no oscillation. The
       counter is cleared before each window.
     - ``bandsel`` bench cases ``stop`` (fdiv stopped after the first code)
       and ``stall`` (fdiv stopped in mid-window): done, fail and vtune_hold
       low, code unchanged.
   * - R16
     - An ack left high by a stuck radio or by a search cut by reset opens the
       first window at once and can pick the wrong code. The wait for the fall
       had no time-out.
     - serious
     - Wait for ack low before every rise of vtune_req; all three waits time
       out into fail; every search ends with done and vtune_hold low.
     - ``bandsel`` bench cases ``stuck`` (ack held high), ``noanswer``,
       ``norelease`` and ``reset`` (a reset in code 1's level-1 window, then
       a new search with the ack still high, which must pick the best code);
       fault F4 (vtune_req raised without the wait for ack low) fails
       ``bandsel_bench`` in the stuck and reset cases.
   * - R17
     - The choice rule is finer than one count (500 kHz), so two codes whose
       margins differ by less than that trade places with the fdiv phase.
     - moderate
     - A bench accepts any code that holds the target within 2 counts of the
       best margin.
     - ``bandsel`` bench, every search.
   * - R18
     - 2.4835 GHz is 4967 counts, not 4966.
     - minor
     - Corrected in the plan.
     - ``bandsel`` bench: targets are round(f / 16 · W / f_ref), so with the
       bench's W of 256 the band edges are 1200 and 1242 counts.
   * - R19
     - The varactor's channel pumps vtune at twice the oscillation frequency;
       1 pF of decoupling behind 10 kohm let tens of millivolts through and
       moved the frequency by up to 0.8% from that with an ideal vtune.
     - serious
     - Decoupling of eight 43 um cap_cmim squares, about 22 pF. The ``tune``
       bench now runs one transient per code and end with vtune settled.
     - ``tune`` bench prints ``vtune_ripple_mv``, held under 10 mV by the
       project row ``vtune_ripple`` at every corner. A run with vtune from an
       ideal source (schematic with 0.45 pF of fixed capacitance, tt and
       fast_hot, every code at both ends) gave frequencies within 0.14% of the
       bench's. The ``model`` bench drives vtune through the same 10 kohm, and
       its agreement row holds at every corner.
   * - R20
     - Tuning range at fast_hot was 19.98% against 18% before drawing, and
       the drawn core adds tank capacitance.
     - serious
     - Fixed capacitance cut from 0.60 to 0.45 pF before drawing (23.3% at
       fast_hot on the schematic, overlap 48.8% or more), and to 0.38 pF after
       the first extraction.
     - ``tune`` bench, ``tuning_range`` and ``overlap`` rows on the extracted
       core; ``core`` bench, ``core_tuning_range`` row; ``bank_q`` rows at
       2.87 and 2.72 GHz.
   * - R21
     - The 1 uV seed decays below ngspice's default vntol before growth at
       slow_hot, so the start might come from solver error.
     - minor
     - None needed. The ``startup`` bench at slow_hot with vntol and abstol
       100 times tighter gave t90 of 25.57 ns, as with the defaults.
     - One run of the ``startup`` bench at slow_hot on the schematic, with
       and without the tighter options.
   * - R22
     - At ff, 1.32 V, 85 C with wcs passives the band top sat 35 MHz above
       2.4835 GHz, with 200 MHz to spare at the bottom, and the drawn core
       lowers the top further.
     - serious
     - Re-centred with R20's cut of fixed capacitance. That crossing is the
       corner ``fast_hot_wcs`` of ``signoff/altank.toml``.
     - ``tune`` bench at ``fast_hot_wcs`` (``coverage`` and every other row
       without its own corners); the crossings run.
   * - R23
     - The tank's devices ran in the kit's quasi-static MOS card, which has
       no gate resistance and no non-quasi-static channel, so the varactor
       was nearly loss-free (Q 400 to 1900). On the RF card its Q falls to
       7.8 where the channel is weakly inverted, and the loop gain at
       slow_hot fell below 2.
     - serious
     - Pair, varactor and bank switches on the RF card (rfmode 1) as
       one-finger instances with m, in the xschem leaves and, through
       signoff's extraction and ``scripts/merge_fingers.py``, in the merged
       extraction. Varactor fingers shortened from 0.5 to 0.35 um (96 a
       side). Loop gain judged at the worst tune level.
     - ``loopgain`` bench over vtune 0.2 to 1.0 V in 0.05 V steps (rows
       ``loop_gain`` at slow_hot and ``loop_gain_typical`` at tt);
       ``varactor_q`` design bench (``benches/design.toml``) for the C and Q
       table in ``doc/failures.rst``; every bench on the extracted core.
   * - R24
     - The spiral's series loss had no temperature coefficient, so its Q
       stayed 10.0 at 85 C.
     - serious
     - TopMetal2's 3800 ppm/K (process specification, section 2.13) on the
       series resistance, referenced to 27 C.
     - ``spiral_q`` row at tt (10.02); the bench prints 8.26 at slow_hot and
       13.29 at fast_cold; ``loopgain`` at slow_hot.
   * - R25
     - Device stress was read only in settled oscillation, not over the
       enable transient, whose overshoot takes the off switch and the
       varactor past the kit's limits.
     - serious
     - The stress bench steps en and takes its peaks from the enable edge.
       The fast charge's output mirror is 3.3 times its input instead of 4,
       with a shorter one-shot, so the tail lands 1 to 15% below its final
       current and the envelope no longer overshoots (1.137 times its
       settled value at fast_cold before). The off switch's nodes sit at
       0.7 vdd (R38). The varactor's oxide (1.607 V) and the tank against
       vss (1.810 V) at fast_cold stay over 1.5 V with three attempts
       recorded in ``doc/failures.rst``.
     - ``stress`` bench from enable at slow_cold, fast_cold and fast_hot
       (extracted core, commit 6454d90); row ``bias_landing``; the two
       rows left carry ``out_of_reach`` and stay in ``signoff/pending``.
   * - R26
     - The centre tap sat on an ideal supply with almost no decoupling, and
       the pushing was not given.
     - serious
     - Package of 1 nH and 0.2 ohm in every whole-circuit bench; 44 pF of
       cap_cmim from vdd to vss drawn in the core (22 pF left 10.6 mV of
       ripple at tt at mid tune).
     - Rows ``supply_ripple`` (start-up bench, at the varactor's loss peak)
       and ``supply_resonance`` (``supply_z`` bench); ``make pushing`` for
       the datasheet.
   * - R27
     - The model's agreement was judged only at its fit points.
     - serious
     - The core runs free at every code at vtune 0.2 to 1.0 V in 0.1 V
       steps, which set the model's large-signal loss and capacitance
       tables; the model is judged on a grid at 0.25, 0.45, 0.65, 0.85 and
       0.95 V, where nothing is fitted, with the fit points' errors printed
       apart. The parabola is gone: what the small-signal C-V misses is a
       table in vtune read from the core beside the varactor's C-V averaged
       over the swing and the pair's capacitance against swing. The
       model's gain stays above zero except at slow_cold: in code 2 near
       0.895 V, 37 MHz above the band, where the core's own gain is zero,
       and in code 3 at 0.895 V (-3.4 MHz/V, 2 MHz below the band); four
       attempts are recorded in ``doc/failures.rst``.
     - ``model`` bench rows ``model_agreement`` (grid), ``model_gain`` (out
       of reach, in ``signoff/pending``) and ``model_amplitude``; runs of
       commit 26b5b29 and the CI run named in the README.
   * - R28
     - The phase-noise estimate took Rs and F at the balanced DC point, and
       its tank loss needed more fundamental current than the tail gives.
     - moderate
     - F from .noise with the pair and tail held at the time-averaged node
       voltages of the settled oscillation; Rs from the pair's fundamental
       current at the settled swing; the balanced-point figure printed
       beside it; tuning gain and the vtune noise that adds 1 dB printed.
     - ``pnoise`` bench, rows ``phase_noise`` and ``phase_noise_typical``.
   * - R29
     - The band-select bench counts windows of W = 256, the product W = 1024.
     - serious
     - Searches at W = 1024 at 2.400 and 2.4835 GHz (4800 and 4967 counts)
       on every model set, and one at the fdiv limit of 180 MHz (5760
       counts) from an ideal source that only a 13-bit count resolves; the
       tolerance is printed in Hz (2 counts are 1 MHz at W = 1024). The
       reset test runs at W = 1024.
     - ``bandsel`` bench (row ``bandsel_bench``); copies with an 11-bit and
       a 12-bit count failed all nine W = 1024 cases (run by hand).
   * - R30
     - The count bus into the clk_ref domain is not timed.
     - moderate
     - False paths only into the two synchronizers' first flops, and a
       maximum delay of three clk_ref periods (93.75 ns, the RTL's settling
       budget between the window's close and the read) on the count bus.
     - ``bandsel_flow`` bench: slack rows and the count bus's own slack at
       both corners.
   * - R31
     - tankp and tankn take different routes, and their extracted
       capacitances are not compared.
     - moderate
     - The middle bank unit is drawn mirrored, the tail's drops cross both
       tank buses alike, and the fixed capacitors, vdd, voff, vtune, vbt and
       en run the same way on both sides. Bit 0 is a single unit and cannot
       be mirrored against itself.
     - ``tank_balance`` bench and row in ``signoff/core.toml`` (0.33% at
       most 1%, extracted core).
   * - R32
     - Tank buses on 1 um Metal1 fed at one point and single-cut via stacks
       in the tail path, with no resistance or current-density check.
     - moderate
     - Each pair bus fed at both rails from a TopMetal1 strip, each varactor
       bus at its quarter points, via arrays on the feeds and the tail
       path, and the foot's return on Metal5 instead of the 1 um substrate
       ties.
     - Current-density table in the datasheet against the process
       specification's maximum current densities (hand calculation on the
       drawn cut counts); DRC, LVS and ``core_rules``.
   * - R33
     - The finger merge grouped fingers across subcircuits.
     - minor
     - Groups restart at each subcircuit.
     - ``tests/test_merge_fingers.py``, two subcircuits with identical
       fingers (``tests/cases/fingers_two_cells.spice``).
   * - R34
     - The rules row stood as a 'tool:' exception in the analog
       configuration.
     - minor
     - The rules bench and its row moved to ``signoff/altank.toml`` as a
       command with no cell and no corners.
     - ``rules`` bench, row ``core_rules``; ``signoff run signoff/core.toml``
       with nothing pending.
   * - R35
     - With both loss changes the loop gain would be about 1.9 at slow_hot at
       the varactor's Q minimum, and neither the tail nor the pair alone can
       restore it within the supply and range limits.
     - serious
     - Varactor fingers of 0.35 um, 96 a side (the loss at its peak falls to
       about a third); tail and pair unchanged.
     - ``loopgain`` bench at slow_hot over tune levels (2.11, lowest at
       0.2 V, CI run of commit 8092cc4), at tt (2.86); ``tune`` rows at
       every corner; the crossings run.
   * - R36
     - The model's varactor loss is a parabola through three tune levels.
     - serious
     - The varactor's loss is its AC conductance from the C-V sweep, tabled
       at 0.1 V of gate to channel voltage, interpolated piecewise and
       averaged over the swing. That table fell two to five times short of
       the large-signal loss near the threshold (0.10 against 0.77 mS at
       tt, code 3, vtune 0.85 V), so a large-signal table in vtune, 0.1 V
       apart and per code, is read from the free-running core beside it.
     - ``model`` bench (``model_amplitude`` row, at most 5%);
       ``doc/failures.rst``, Model loss from the small-signal conductance
       alone.
   * - R37
     - One RF instance a finger would make CI run for hours, and one
       instance with ng leaves the gate-resistance offset undivided.
     - serious
     - ng = 1 with m = N after the merge, which now also joins fingers that
       differ only in junction area (seven RF instances); chgtol of 1e-13 C
       for the off switches' charges.
     - The whole CI run, timed in the closing note; merge tests.
   * - R38
     - The fast_cold swing rises with the spiral's lower loss when cold, and
       the off switch biased at vdd then peaks past the limits.
     - serious
     - The bias resistors of the off switch's nodes return to voff, 0.7 vdd
       (0.92 V at 1.32 V) from a divider of ten 2.5 kohm rppd switched by
       en, low enough in impedance to bring the nodes down from vdd before
       the envelope peaks. The switch gates are driven from full-swing
       complements of the code.
     - ``stress`` bench at fast_cold: gate to drain 1.476 V from enable,
       1.338 V settled (extracted core, commit 6454d90); ``bank_q`` rows.
   * - R39
     - At the varactor's Q minimum the estimate rises, the 10 kohm's noise on
       vtune is of the same order, and small decoupling at the tap would
       resonate at f0 or 2 f0.
     - moderate
     - The estimate is judged at every code's lowest tank Q as well as both
       tune ends; 44 pF at the tap (resonance near 0.73 GHz).
     - ``pnoise`` bench; ``supply_z`` bench and ``supply_resonance`` row.
   * - R40
     - The settled swing spreads from 424 mV to 990 mV over corners and codes because the tail current is fixed; on re-enable at fast_cold the tank and the varactor's gate peak higher still.
     - serious
     - Open: the tail is still fixed. A static tail that follows the tank's loss was not built; the stress bench runs from enable, and the enable-toggle bench runs re-enable after 5, 20 and 50 ns at slow_hot and fast_cold for start-up only.
     - ``signoff/pending`` (``review_R40``).
   * - R41
     - The supply pushes the frequency by -409 to -552 MHz/V at tt, because the varactor's gate sits on vdd.
     - moderate
     - The pushing at the chosen code for 2.4418 GHz (one more run at vdd + 2%) and the vdd noise density at 1 MHz that adds 1 dB to the estimate are printed by the phase-noise bench in CI and given in the datasheet as the supply regulation that the radio must provide. The varactor still sits on vdd.
     - ``pnoise`` bench (``pushing_mhz_per_v``, ``vdd_noise_nv_rthz``); datasheet.
   * - R42
     - The tuning gain spreads 5.5 times over corners and codes, and a 150 ohm resistor's noise on vtune adds 1 dB to the estimate.
     - moderate
     - The tuning gain is read at each channel's own tune level and printed with the vtune noise that adds 1 dB; the datasheet gives the tuning gain per code and the phase noise from the benches' 10 kohm loop-filter source beside the estimate. A lower, flatter tuning gain (a segmented varactor or a finer bank) was not built.
     - ``pnoise`` bench; datasheet; ``signoff/pending`` (``review_R42``).
   * - R43
     - The pair's noise factor at the mean operating point reads lower than the closed form of Rael and Abidi.
     - moderate
     - The closed form ("Physical processes of phase noise in differential LC oscillators") is printed beside the estimate for every code, for a pair gamma of 2/3 and 1, labelled as a cross-check; the estimate is kept as the specification defines it.
     - ``pnoise`` bench; datasheet.
   * - R44
     - The estimate omits the tail current's noise near DC, which moves the frequency through the swing (about -106 dBc/Hz near the band top in code 2 at tt).
     - serious
     - The tail gates sit behind 500 kohm of rhigh and 32 pF of cap_cmim (a pole near 9 kHz), which takes the tail current noise at 1 MHz from 280 to 310 pA/√Hz to 24 to 30. The tail term (K_I from a central difference of the tail current, times the tail-noise density, as narrowband FM) and its power sum with the estimate are printed at the chosen code for 2.402, 2.4418 and 2.480 GHz, and the sum is held as a row.
     - ``tail_noise`` bench and row; ``pnoise`` bench, row ``pn_with_tail``.
   * - R45
     - The phase-noise bench places the channel by linear interpolation across a convex tuning curve, 49 MHz off at tt.
     - moderate
     - Each channel's tune level at the chosen code is found by secant steps on short transients of the core until its own frequency is within 5 MHz, and the tuning gain, the tail gain and the pushing are read there.
     - ``pnoise`` bench.
   * - R46
     - A 32 pF tail filter needs a larger fast charge than the boost gives.
     - serious
     - The boost gives about 2 mA (30 times a 2-unit mirror into a 60-unit replica) for a one-shot of 38 to 62 ns, which takes the tail past 40% within 20 ns at every corner and lets it land at ss with bcs passives, 1.08 V and 85 C. Its landing error follows the supply (R47).
     - ``bias`` bench, row ``bias_early``.
   * - R47
     - The replica's landing error persists behind a slow tail filter.
     - serious
     - A second one-shot of about 1 us closes a switch across the filter resistor, so the landing error settles with the filter capacitor over the diode's transconductance, about 110 ns. The landing itself is not within 3.5%: the mirror's drain follows vdd, and no cascode fits at 1.08 V, so the tail lands about 6% low at the slow corners, 2% high at tt and 9 to 11% high at the fast ones (six attempts in ``doc/failures.rst``), and start-up at slow_hot takes 53 ns instead of 37 ns.
     - ``bias`` bench, rows ``bias_landing``, ``bias_landing_low``, ``bias_landing_mismatch``, ``bias_settle``; ``signoff/pending``.
   * - R48
     - The bias and start-up benches take their final values inside the run, where a slow residual reads as settled.
     - serious
     - The bias bench judges the tail against the operating point with en high and runs 11 us, printing the tail at 1 and 10 us after enable. The start-up, swing and enable-toggle benches take their final swing from a run with en high from the start.
     - ``bias``, ``startup``, ``startup_q53``, ``swing``, ``toggle`` benches.
   * - R49
     - After a short power-down no fast charge follows, because the one-shot's delay node recharges slowly.
     - serious
     - Both one-shots' delay nodes are recharged by a PMOS while en is low, within about 1 ns, and vbt is pulled to vss through a stacked pair. Start-up after en low for 5, 20 and 50 ns is held at slow_hot and fast_cold.
     - ``toggle`` bench, rows ``startup_toggle_5``, ``startup_toggle_20``, ``startup_toggle_50``.
   * - R50
     - The amplitude-to-frequency gain from a 2% step lies below the frequency reader's accuracy.
     - moderate
     - The gain is a central difference of +-10% of the tail current in one deck with identical options, with the zero-step run printed beside it, and the frequency reader is tested on two sines 100 kHz apart.
     - ``pnoise`` bench; ``tests/test_wave.py``.
   * - R51
     - Leakage on vbt drops across a large filter resistor.
     - moderate
     - The pull-down on vbt is a stacked pair and the fast charge's switch onto vbt is a T-switch whose middle is held at vdiode, so the tail with the resistor bypassed and at its operating point differ by under 1%, held as a row.
     - ``bias`` bench, row ``bias_leakage``; ``supply`` bench, row ``powerdown_current``.
   * - R52
     - The filter resistor's and the tail's own noise leave no room under a 20 dB cut of the tail noise.
     - minor
     - The filter capacitor is 32 pF, and the tail current noise at 1 MHz is held at 45 pA/√Hz or less, with the shares of the reference, the mirror, the filter resistor and the tail printed.
     - ``tail_noise`` bench and row.
   * - R53
     - The datasheet named no loop-gain ratio, and en rising with vdd fires no fast charge, so the tail settles through its filter.
     - serious
     - Datasheet defines the ratio; en rises after vdd.
     - Datasheet ports and Start-up; no bench ramps vdd.
