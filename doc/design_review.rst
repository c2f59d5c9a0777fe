Design review
=============

The plan was read before design work by reviewers who had no part in it and worked concrete
cases through it (DR1 to DR11). A second reading of the plan added four cases (R1 to R4). After
the first closed loop on transistors had run at tt, where it ended before lock, the loop, its
benches and its failure notes were read in a separate review (L1 to L10), and a later reading
of the revised plan against the budgets added L11 to L17. A review of the drawn divider, the
corners and the flow gave M1 to M16, in two tables: one on the output path (M1, M2, M3, M9, M12,
M13 and M15), and one on the logic's pipeline and power, the model's agreement, CI's time and the
whole loop (M4 to M8, M10, M11, M14 and M16). A review of the release candidate gave N1 to N12, of
which the table here holds those on CI's cost and the TDC (N1, N9 and N10); N2 to N8, N11 and N12 have no
fix or covering run yet. Each row gives the failing case, its severity, the fix as built, and the test or run that
covers it.

The tests named below run in three places. The unit benches of the logic (``tests/rtl``) and the
Python tests (``tests/test_*.py``) run with ``make test``. The cocotb cases around the event-level
plant (``tests/cocotb/sequencer_cases.py``) run with ``make cocotb`` and again in the logic bench
(``benches/logic.py``), which gives the rows ``logic_bench`` and ``logic_reset``. The block
benches, the model bench (``benches/model_bench.py``) and the loop bench (``benches/loop.py``)
give the specification rows under sign-off at each corner. A row that is built but not yet met,
or that has no test yet, says so, and the open item is on the pending list. The run figures in
the last column come from bench runs on the schematic netlists with estimated wire loads, up to
the CI run of commit 1353ed5. From commit 2ec77ad the divider is drawn, and every bench that
includes it simulates its extracted layout; the README gives the rows that moved.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - BAND resolves 3.1 % and FREQ's 16-cycle exit leaves up to 6.25 %, while the TDC window is
       2.8 % of the reference period. TRACK starts saturated in most starts, a saturated TDC has
       no frequency sense, and a 2 % residual never locked. TRACK had no exit.
     - blocks cold start
     - Unwrapped detector (the accumulated feedback-minus-reference count signs a saturated
       sample), acquisition gear with slip kicks, a FREQ exit after 64 cycles without a slip and
       16 unsaturated samples, TRACK time-out back to FREQ and ``acq_fail`` after three tries.
     - The logic bench's ``acquisition`` cases (row ``logic_bench``) run 192 cold starts from
       ±6 % at 16 start phases on six typed-in plants with K of 0.10 to 1.11. Each must lock
       within 40 µs with K within 15 % and no flag. ``tb_unwrap`` checks the sign of slipped
       cycles, and the fault ``logic_saturated_sign`` must fail ``logic_bench``. ``cold_start``
       comes from the model bench, which runs the RTL's cold start around each corner's fitted
       plant (``model/coldstart.py``); in the CI run of commit 335488d it gave 16.8 to 22.6 µs at the five
       corners. The fitted K at ff
       is 1.11 for N = 16; with the first acquisition gains that start locked only after the
       third FREQ time-out (77 µs, ``acq_fail`` set, ``make model CORNER=ff``), and the gains
       were halved for it (design failure notes); the plant ``k111`` now carries that gain.
   * - DR2
     - GAIN ran on saturated codes after FREQ, K spreads 6×, a short fit was off by −41 to +18 %,
       and the loop deck could not preset K.
     - blocks bandwidth and cold start
     - FREQ, TRACK at preset gains, GAIN around the locked point with the integrator frozen,
       TRACK again. K is a writable register.
     - The ``acquisition`` cases on the plants ``k010``, ``k062`` and ``k111`` (K = 0.10, 0.62 and 1.11) require
       the K that GAIN writes to lie within 15 % of the plant's. ``loop_bandwidth`` is taken from
       the K and coefficients that the RTL's GAIN produces around each corner's fitted plant. A
       model bench gave 1.180 to 1.230 MHz at the five corners in the CI run of commit 335488d (the loop model notes,
       Results).
   * - DR3
     - The stated 1 MHz was the proportional crossover. The ζ = 1 loop with half a cycle of latency
       has a −3 dB bandwidth of 1.41 to 1.44 MHz, and −41 % of K error gave 2.5 MHz.
     - blocks bandwidth row
     - ``model.bw_mhz`` is the closed-loop −3 dB bandwidth, set by the RTL's defaults
       ALPHA = 28 and BETA = 13 (the loop model notes, Loop equations).
     - ``loop_bandwidth`` and ``loop_peaking`` from the model bench, with each N printed
       (``bw_mhz_n16`` to ``bw_mhz_n24``, ``peaking_db_n16`` to ``peaking_db_n24``), and
       ``tests/test_model_zdomain.py`` (``test_design_point_with_half_cycle_latency``,
       ``test_k_error_moves_bandwidth_and_peaking_the_right_way``). In the CI run of commit 335488d the model bench
       gave 1.180 MHz and 1.496 dB at worst (sf), every N and corner inside the rows.
   * - DR4
     - Integer fine codes and the TDC's zero bin form a one-LSB limit cycle, 15 ps at tt and up to
       23.5 ps at ss against a 9.5 ps budget.
     - blocks jitter row
     - First-order ΣΔ on the fine code's fraction, TDC LSB ≤ 45 ps at ss, jitter from the model's
       time-domain run with seeded DCO noise.
     - The ΣΔ has its unit bench ``tb_sigma_delta``. Row ``tdc_lsb`` from the TDC bench holds the
       LSB to 45 ps at every corner. ``jitter`` comes from the model bench's time-domain run
       (``model/timedomain.py``, ``model/noise.py``), which prints each source apart, and
       ``benches/plot_phase_noise.py`` draws the phase noise by source. In the CI run of commit 335488d
       the model bench gave 7.77 to 10.88 ps (ss worst), estimates. The fault ``tdc_stage_default_width`` must fail the TDC bench's
       ``tdc_dnl``; on a patched copy the model bench read 20.2 ps of jitter at tt, outside CI
       (the loop model notes, Results).
   * - DR5
     - The overshoot of a 200 ps step at ζ = 1 is under one LSB, so a 0.1-LSB shift moved the
       agreement figures by more than 20 % in a third to half of the cases.
     - blocks agreement rows
     - Settling and overshoot from the continuous feedback-edge error, averaged over four runs
       started at 200 ps plus 0, ¼, ½ and ¾ LSB, with the same offsets and presets in the model.
     - Built in the loop bench, whose settling run on the corner's fitted bench models starts at
       the four offsets, and in ``model/stepmetrics.py`` (``tests/test_model_stepmetrics.py``).
       The model bench prints the fit's uncertainty as ``fit_settle_move_pct`` and
       ``fit_overshoot_move_pct``. In the CI run of commit 03dac22 ``model_settling`` is met at tt,
       ss and ff (0.6, 3.1 and 1.4 %), and ``model_overshoot`` at tt and ff (6.6 and 3.0 %) but
       not at ss (25.3 %), where the undershoot stays inside one LSB; that row is on the pending
       list (design failure notes).
   * - DR6
     - A 6-bit trim at 1.2 ps reaches only −38.4 to +37.2 ps against the ±55 ps the splitter's
       own 4 % needs at 800 MHz.
     - blocks trimmed quadrature
     - 7 bits, code 64 neutral, step ≤ 1.2 ps at ss, range ≥ ±55 ps at ff, and 8 bits if the
       step spreads more than 1.4 times. The 7-bit step spread 1.7 times, and the adjuster is now
       8 bits with code 128 neutral (M3 below).
     - The quad bench (``benches/quad.py``) gives ``quad_untrimmed``, ``quad_trimmed``,
       ``skew_step`` and ``skew_range`` at every corner and ``quad_trimmed_mismatch`` over ten
       samples. The logic bench's ``trim_out_of_range`` case requires ``trim_fail``, code 255
       applied and lock held, under the rule for a failed search of M15 below.
   * - DR7
     - Two chopped decisions a bit stop the search anywhere within the comparator offset, about 1°
       at 3σ.
     - degrades trimmed quadrature
     - One search in each chop state, the mean of the two codes applied (``trim_search``).
     - ``tests/test_quad.py`` (``test_chopped_searches_cancel_the_comparator_offset``) and the
       quad bench, which runs the detector and comparator on replicas of the corner's pins in
       both chop states and then the two searches as the logic runs them. No circuit fault runs
       on the chopper: one that swapped its polarity was written, but at five corners it cost
       about 18 CPU-minutes, which CI's time on two cores cannot hold, and it was removed before
       it was run in CI. A quad bench run at tt gave 0.43° after trim; the mismatch run's figures
       are in the README.
   * - DR8
     - The XOR nulls at T/4 + (d_I − d_Q)·T/2, so rising-edge quadrature moves 1.8° with 1 %
       of duty difference.
     - degrades trimmed quadrature
     - Quadrature is defined on pulse centres (the phase of the fundamentals). Duty has its own
       row.
     - ``tests/test_quadrature.py`` (``test_unequal_duty_moves_rising_edges_not_centres``,
       ``test_ideal_xor_nulls_at_zero_pulse_centre_error``). The quad bench measures quadrature on
       pulse centres. The duty row itself is not met yet (52.1 % at tt in a quad bench run) and is
       on the pending list.
   * - DR9
     - Leaving hold jumped to TRACK from any state, a frozen code drifted out of the TDC window,
       and MANUAL needed 19 bits in one register, so bypass applied half a code.
     - blocks mode cases
     - Leaving hold resumes the paused state. MANUAL is split in two registers behind a shadow
       applied on the second write. A DIVIDE write restarts from BAND.
     - The logic bench's cases ``cold_start_every_state_held``, ``bypass_code_in_two_halves`` and
       ``divide_write_restarts_band`` (row ``logic_bench``), and ``tb_regs``, which checks that a
       MANUAL_DCO write alone changes no code.
   * - DR10
     - A ±1 LSB wander moves the phase 60 to 75 ps over 640 ns, which is 94 to 117 ppm against
       a 100 ppm test.
     - blocks lock at ss
     - ``loop.locked`` requires 64 cycles of lock flag with every continuous phase error within
       ±3 LSB. The mean frequency error is printed, not judged.
     - ``lock_verdict`` in the loop bench, with ``tests/test_loop.py``
       (``test_lock_verdict_flag_and_band``, ``test_lock_verdict_looks_only_at_the_last_cycles``).
       In the CI run of commit 03dac22 the settling runs locked with worst errors of 0.64, 0.63 and
       0.65 LSB over their last 64 cycles at tt, ss and ff, with mean frequency errors of −7.0, +3.9
       and −8.8 ppm, and the ten-cycle transistor runs counted and corrected rightly, so
       ``lock_typical`` and ``lock_corners`` are met. The whole transistor loop of ``make loop``
       locked at tt, ff and ss (README).
   * - DR11
     - Two 1 pF outputs at 600 MHz and their chains draw 6.7 to 7 mW, not 5.5.
     - margin only
     - Budget raised to 7 mW, total about 14.5 mW.
     - ``power`` at tt and N = 24, read in the loop bench's ten-cycle transistor run
       (``transistor_power_mw``). 10.89 mW at tt in the CI run of commit 03dac22 (9.65 mW at ss,
       12.33 mW at ff), and 10.89 mW over the last 64 cycles of the whole transistor loop at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The coarse code steps only in FREQ. FREQ can end with the fine code near an end, and drift
       of a few tenths of a percent after lock (temperature, supply) then runs the fine code into
       its end. Lock drops and TRACK cannot move the coarse code.
     - blocks lock over temperature and supply
     - In LOCK, when the integrator comes within 16 codes of an end, the coarse code steps by one
       and the integrator jumps by the step that GAIN measured. Lock not regained within the TRACK
       time-out returns to FREQ.
     - The logic bench's ``drift_in_lock_steps_coarse`` case, in which a 1 % drift in LOCK must
       step the coarse code once with lock held and the fine code clear of its ends. TRACK has no
       hand-over, and no case drifts during TRACK.
   * - R2
     - At ff with 46 MHz coarse steps a binary band search tries a code above the divider's lock
       range. The divider then drops edges, the count reads low, and the search runs to code 31.
     - blocks cold start at ff
     - The search runs upward from coarse code 0 in steps of four, then one, and a band that
       counts two or more below the band under it marks the top of the divider's range. The
       cold-start plant holds the divider's measured lock range.
     - The logic bench's ``band_above_divider_range`` case, in which bands above the divider's
       range give no feedback and the search must go no more than three bands past it. The fit
       takes the lock range from the divider bench (``tests/test_model_fit.py``), and
       ``tests/test_plant.py`` (``test_no_feedback_outside_the_divider_range``) checks the plant.
   * - R3
     - With a fine step of 1 the phase ramps K LSB a cycle, 18 LSB over 32 cycles at ff, and the
       TDC ends at +7. The fitted K is then far too low and the bandwidth too high, while the row
       would pass on the model's own K.
     - blocks bandwidth row
     - ``gain_measure`` ramps the phase across unsaturated TDC counts with the integrator frozen
       and the proportional path off. Bandwidth, peaking and jitter are taken from the
       coefficients that the RTL's GAIN produces at each corner.
     - The ``acquisition`` cases hold the measured K within 15 % of the plant's on every plant.
       The model bench takes K, kp and ki from the RTL's cold start around the fitted plant for
       ``loop_bandwidth``, ``loop_peaking`` and ``jitter``, and ``tests/test_logic_bench.py``
       (``test_cold_start_of_the_nominal_plant``) checks those coefficients against K.
   * - R4
     - Leaving a hold of 1 ms with the code up to one LSB off, the unwrapped detector pulls back
       about 25 reference cycles of drift with a saturated error, and the output frequency swings
       by about 4 % for some 0.3 ms.
     - blocks hold mode
     - On leaving hold or bypass, the accumulated cycle difference is reset to zero, so the loop
       corrects at most half a reference cycle.
     - A hold restarts the detector's baseline fill, and bypass leaves through RESET, which does
       the same. ``tb_hold`` drifts the feedback by five cycles during a hold and checks a zero
       difference after it, and the same drift while tracking. The logic bench's
       ``cold_start_every_state_held`` case holds in every state and must lock afterwards.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bias's start-up was released by a node that floats near 0.9 V at ff and never fired
       there, and the loop at ss and ff found no feedback edge. At tt pbias settled over
       microseconds through about 18 pF of DAC gates. The DCO was still speeding up after the
       presets were measured, and the 130-cycle loop ended before lock.
     - blocks lock rows
     - The bias is a VGS/R core that runs its current through the DAC's diode, with a
       dominant pole on its feedback node and a kick released from a sense node. It starts from
       zero current. The loop runs start from the operating point with en tied high and the
       bias settled.
     - The bias bench (``benches/bias.py``) starts the bias, DAC and ring from zero current after
       an en step and after a fast and a slow supply ramp. Row ``bias_settle`` holds the worst of
       the three to 640 ns, to within one fine step of the final frequency, and ``bias_starts``
       requires every run to reach the same operating point with the kick released.
       ``tests/test_bias.py`` checks the settling and lag measurements. The crossing runs are in
       the bias and DCO crossing notes. The lock rows are met in the CI run of commit 03dac22 (DR10).
   * - L2
     - The first bias diode (8 × 0.5 µm) was small and noisy, flicker included, and its noise
       reached the ring multiplied by a mirror ratio of about 127. The pbias pole passed most
       of it inside the 100 kHz to 25 MHz band.
     - risk to jitter
     - The noise estimate includes the bias and DAC devices as separate sources. The diode
       was made much larger, with the DAC's device and length, at a higher current.
     - ``jitter`` from the model bench, which prints ``jitter_bias_ps`` and ``jitter_dac_ps``
       apart, the phase-noise plot by source, and ``tests/test_model_noise.py``. In the CI run of commit 335488d the
       model bench gave 9.17 ps at tt, of which the bias is the largest part at 5.1 ps, and the
       bias is the largest part at every corner (4.7 to 6.1 ps). The failure
       note on the bias noise gives the history.
   * - L3
     - The DCO bench read the ring within 30 ns of its start, before the bias had recovered, and
       read up to 13 % high. The top of the range at ss was then thin against 1200 MHz, and the
       bench took about 12 CPU-minutes at tt.
     - rows met on an optimistic reading
     - Every DCO run starts from a running operating point with the bias settled, and a reading
       counts only when two back-to-back windows at the end agree (within one fine step for the
       band edges and a fifth of one for the fine step). The rows, the model's fit and the loop's
       presets all take the same settled measurement.
     - Rows ``dco_low``, ``dco_high`` and ``dco_overlap``, and ``tests/test_dco.py``
       (``test_settled_frequency_reads_the_last_two_windows``,
       ``test_settling_ring_is_not_settled``, ``test_settled_frequency_from_simulated_waveform``).
       A DCO bench run at tt gave 415 MHz, 1963 MHz and 42.2 % in 66 CPU-seconds.
   * - L4
     - With both clocks held at mid-supply the divider free-ran at sf, its locked range missed
       0.6 to 1.5 GHz at ff and sf, and with Q and Qb both low it could rest in a common-mode state
       that running clocks do not leave. An .ic hid that state, and at ss the bench counted
       division at a swing the next stage could not use.
     - blocks the divider rows and start-up
     - The clocks are AC-coupled into the latches, whose tails and loads are biased from mirrors
       and clamped against full-swing clocks. Every lock run starts from the symmetric operating
       point with no .ic, and the lock rule also requires the buffered outputs to swing rail to
       rail. The phasor equations are in ``model/phasor.py``. The common-mode state is still stable
       after a restart at ss, -40 C and in the symmetric start at ff, 1.89 V, 105 C; not mended.
     - The divider bench (``benches/divider.py``) in rows ``divider_low``, ``divider_high``,
       ``divider_quiet``, ``divider_symmetric_start`` and ``divider_full_swing``, and the fault
       ``divider_load_clock``, which must fail ``divider_full_swing``. ``tests/test_phasor.py``
       checks the equations against the letter's values (for example
       ``test_alpha0_is_87_7_degrees``). Rows ``restart_inband_divides`` and ``divider_low_hot``
       show the open cases, pending, as do two crossings (the divider crossing notes).
   * - L5
     - The divider bench wrote every corner to one fixed folder, and corners and mismatch samples
       run side by side overwrote each other's waveforms.
     - corrupts parallel runs
     - Every bench works in ``$SIGNOFF_DIR``, and outside sign-off in a folder named after its
       bench and corner.
     - Built in the ``main`` of every bench in ``benches``. No test checks it.
   * - L6
     - One transistor loop run from 200 ps to 64 qualified cycles costs 40 to 60 CPU-minutes at
       tt, about eight times the plan's estimate, and CI took 65 minutes on 8 cores against a
       30-minute aim.
     - threatens CI
     - Under sign-off the loop bench runs the specification's two-run fallback at tt, ss and ff.
       A settling run on bench models fitted to the corner starts at four offsets, and ten cycles
       on transistors, started in lock, give the count, the correction and the power.
       ``make loop`` runs the whole transistor loop outside CI.
     - The CI run of commit 03dac22 took 31.9 minutes on 8 cores (145 CPU-minutes; about 73
       minutes on two cores by that count, not run), with the loop bench at 16 to 20 CPU-minutes a
       corner. The whole transistor loop took 112 CPU-minutes at tt and 131 at ff beside other runs,
       and 58 at ss mostly alone (README), so it stays outside CI.
   * - L7
     - The loop bench corrected its presets with three pre-runs of 520 ns, which cost 1.5 µs of
       transistor time a run and still left the DCO drifting.
     - costs CPU, hides L1 and L3
     - Presets come from the corner's settled DCO band table and TDC thresholds, an eighth of a
       fine code below the target with the fraction loaded into the integrator, and every run
       starts from the operating point. No pre-run is made.
     - The loop bench (``presets``, ``choose_codes``) and ``tests/test_loop.py``
       (``test_choose_codes_picks_band_nearest_centre``,
       ``test_choose_codes_sets_the_preset_below_the_target``). The bench stops with an error
       when a settling run starts more than 5 ps from its intended error.
   * - L8
     - The TDC LSB was 47 ps at ss, over the 45 ps that the jitter budget assumes.
     - risk to jitter
     - A two-rail delay line with StrongARM samplers, held to at most 45 ps at ss.
     - Row ``tdc_lsb`` (``lsb_ps`` from ``benches/tdc.py``) at every corner, and
       ``tests/test_tdc.py`` (``test_summary_gives_lsb_zero_and_dnl``). The TDC crossing notes
       give the LSB at every corner and crossing, all under 45 ps.
   * - L9
     - ``benches/models/thiquad_behavioural.spice`` was used by no bench or test.
     - housekeeping
     - Removed. The settling run's bench models are in ``benches/models/bench_models.spice``.
     - Nothing refers to the file. No test is needed.
   * - L10
     - In a clean clone with an empty HOME, ``make test`` stopped at a missing pytest, because
       only the CI script installed the Python requirements.
     - set-up fails
     - ``make test``, ``make loop``, ``make model``, ``make cocotb`` and ``make signoff`` depend
       on a stamp that installs ``requirements.txt`` with pip.
     - Built in the Makefile. No test covers it, and the clean-clone try has not been repeated.
   * - L11
     - With the full sequencer each settling run passed through GAIN, TRACK and TRIM, about 380
       cycles, and twelve such runs came to about 51 CPU-minutes, over 300 on two cores.
     - threatens CI
     - ``start_at_track`` loads the presets and K and goes from TRACK to LOCK, skipping GAIN and
       TRIM. The bench models are event-driven except for the feedback divider's last cell, the
       three offset runs stop once settled, and every run prints its CPU time.
     - The logic bench's ``start_at_track_from_presets`` case (RESET, TRACK and LOCK only, lock
       within 150 cycles). The loop bench prints ``settling_run0_cpu_s`` to
       ``settling_run3_cpu_s`` and ``transistor_cpu_s``; the README gives them for the CI run of
       commit 03dac22.
   * - L12
     - Under the fallback only the transistor run's power was a figure, so a deck that drops a
       DCO edge every reference cycle would still pass both lock rows on the behavioural run.
     - lock rows could pass falsely
     - ``loop.locked`` is 1 only when the settling run locks and the ten-cycle transistor run,
       started 4 LSB late, shows every feedback period equal to N DCO periods and a correction of
       the right sign. Both are printed as separate figures.
     - ``transistor_count_ok`` and ``transistor_correction_ok`` in ``lock_typical`` and
       ``lock_corners``, with ``tests/test_loop.py``
       (``test_periods_per_feedback_sees_a_dropped_edge``,
       ``test_correction_sign_late_edge_speeds_the_dco``). The sign check compares the mean fine code
       with the preset including its fraction, and a move within 1/n of it over n cycles counts as
       none (``test_correction_sign_fraction_dither_is_no_correction``). In the CI run of commit
       10c7966 the check failed at tt: the presets left the transistor DCO 0.15 % fast, the edge
       crossed zero and the loop rightly slowed it. With presets from the DCO's probes near
       1.2 GHz, the CI run of commit 03dac22 counted 24 periods a feedback period and moved the
       fine code up by 1.68, 2.15 and 0.68 at tt, ss and ff (design failure notes).
   * - L13
     - The ζ = 1 response undershoots a 200 ps step by 27 to 33 ps, against a ±1 LSB band of
       ±30 ps at tt, so 2 ps decided whether a run settled at about 12 cycles or 41.
     - agreement rows by chance
     - The settling band is a quarter of the step (±50 ps) in the loop bench and in the model, so
       the last entry falls on the steep part of the response.
     - ``tests/test_loop.py`` (``test_settled_cycle_last_entry_into_the_band``) and
       ``tests/test_model_stepmetrics.py``
       (``test_settling_on_the_undershoot_counts_the_last_entry``), and rows ``model_settling``
       and ``model_overshoot``. In the CI run of commit 03dac22 the settling agreement is 0.6 to
       3.1 % at tt, ss and ff, and the overshoot agreement misses at ss only (25.3 %, pending).
   * - L14
     - pbias had to fall about 1 V at about 30 µA into 18 pF, about 1.2 µs in all, three times
       RESET's 400 ns, so BAND's first window counted a slow DCO. BAND's worst case is 11 windows,
       not the 180 cycles budgeted, and the worst cold start about 34 µs.
     - cold-start margin
     - RESET lasts 64 reference cycles, and the bias bench's worst start-up must fit in half of
       it. BAND is budgeted at 11 windows (the sequencer notes, States). The model's cold start
       includes the bias lag fitted from the bias bench.
     - Row ``bias_settle`` (at most 640 ns), ``tests/test_plant.py``
       (``test_bias_lag_delays_and_slows_the_start``) for the plant's lag, and ``cold_start``
       from the model bench, which gave 22.6 µs at worst (ss) against 40 µs in the CI run of commit 335488d.
   * - L15
     - The letter's values give gm5·RO = 0.16, and no process spread raises that six times at sf,
       yet the divider free-ran there with its clocks at mid-supply. The rule does not govern that
       mode.
     - blocks divider quiet row
     - The phasor equations guide the sizing, and the simulated held-clock check at every corner
       and crossing decides.
     - Row ``divider_quiet`` (``free_run_edges``), for which the divider bench runs the clocks,
       stops them at the common mode and counts output edges. The bench prints the phasor
       estimate beside it (``gm5_ro_held``, ``phasor_low_ghz``). The crossing runs gave no edges
       (the divider crossing notes).
   * - L16
     - The bias diode (L = 0.5 µm) and the DAC sources (L = 1 µm) had different lengths, so the
       mirror ratio, and with it the fine step and band overlap, moved over the corners. A note on
       the schematic said the lengths were equal.
     - spreads fine step and overlap
     - The diode is the DAC's device (pfet_01v8_lvt) at the same length of 1 µm, and the
       schematic's note says so.
     - Built in the bias schematic. No test checks the lengths. Their effect shows in
       ``dco_overlap`` and in the DCO bench's ``fine_step_pct`` at every corner. The diode is
       drawn as 22 fingers of 8.4 µm and the DAC units as single fingers of 0.42 µm, and the
       devices still differ in finger width.
   * - L17
     - In one loop run with the DCO 12 % slow, a late feedback edge that saturated the TDC read
       −8 where +7 was due, while Icarus gave +7 for the same timing.
     - blocks acquisition
     - A stop more than half a period late samples the reference's falling half and reads
       count 0, like an early edge, and the lost edge reaches the cycle difference only two to
       three samples later. ``phase_detect`` keeps the sign before a jump between the ends of the
       TDC for three samples, and the cycle difference is limited to ±1 cycle.
     - The logic bench's ``late_saturated_edge_reads_late`` case (row ``logic_bench``),
       ``tests/test_cosim.py`` (``test_edges_past_half_a_period_read_late``,
       ``test_first_wrap_comes_before_the_cycle_difference``), which runs the d_cosim deck
       ``tests/cases/cosim_late_edge.sp``, and ``tb_unwrap``, which jumps between the ends of the
       TDC. The failure note on the late saturated edge gives the cause.

Review of the drawn divider, the corners and the flow
-----------------------------------------------------

After the divider was drawn and every corner row existed, the divider, the output buffer, the skew
adjuster and their benches were read again, with the flow, the model and the loop. This table
gives the findings on the output path (M1, M2, M3, M9, M12, M13 and M15). The figures in the last
column come from the runs named there; the crossing runs are in the quad crossings note.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With the adjuster's rail-to-rail clocks (about 30 ps edges) at codes 0 and 127, about
       55 ps between ckt and ckbt at tt, the divider fell into a mode where I follows the clock
       and stayed there. At ss, 1.71 V, −40 °C with high passives it slipped an output edge even
       at the neutral code. A trim search can visit any code, and a failed search kept its end
       code, so a calibration could stop the outputs for good.
     - product failure
     - The adjuster's last stage drives the divider through about 3 kΩ into 25 fF of MIM, so the
       divider sees the slow, sine-like edges it is specified for. Its input stages are AC-coupled
       and self-biased. The divider's circuit and layout are unchanged.
     - Row ``trim_ends_divide`` (quad bench, every corner): the code steps from 128 to 0, to 255
       and back to 128, and every period of out_i and out_q from the first step to the end must be
       two input periods, with alternating edges and neither pin stopped;
       ``quadrature.wrong_periods`` counts them, with its tests in ``tests/test_quadrature.py``
       and those of ``step_division`` in ``tests/test_quad.py``. Met at
       the five corners in the CI run of commit ba2937a and at the ten crossings (quad crossings
       note), ss, 1.71 V, −40 °C with high passives included, which now gives its quadrature and
       duty figures. The divider bench's rows hold with the new load at the five corners.
   * - M2
     - outbuf buffered i and q alone, so the pins switched at each output's own trip point. The
       divider's outputs are high for 53 to 55 % at mid-swing, and the duty read 52.38 % at sf and
       52.44 % in the mismatch run; the rise and fall delays differed by 16 to 49 ps.
     - misses duty rows
     - The buffer senses the crossing of i with ib (and of q with qb): all four outputs drive
       equal AC-coupled, self-biased inverters (20 fF, 130 kΩ), and the complementary chains are
       cross-coupled after the second stage. ``outbuf_delays`` is taken from the differential
       crossing to the pin.
     - Rows ``duty``, ``duty_mismatch`` (ten samples at tt) and ``outbuf_delays`` of the quad
       bench, in the CI run of commit ba2937a. ``quadrature.buffer_delays`` and
       ``delay_difference`` have tests with known delays, a swapped edge, both orders and garbled
       input in ``tests/test_quad.py``. The duty was run once outside CI at sf, fs, 1.71 V,
       1.89 V, −40 °C and 105 °C (quad crossings note). At ss, 1.71 V, −40 °C with high passives
       the rise and fall delays differed by 21.1 ps, over the row's 15 ps, which is not judged
       there; with the second-stage nMOS narrowed to 2.5 µm (commit 3c901bd) the crossings read
       at most 11.79 ps, there, and the divider bench met every row at the five corners with that
       buffer as its load (buffer failure note at ss and −40 °C). In the CI run of commit ba2937a the duty is
       49.31 % (sf) to 49.76 % at the five corners and 49.39 to 49.83 % over the ten samples, and
       ``outbuf_delays`` at most 10.75 ps (sf).
   * - M3
     - The 7-bit adjuster's step was 1.62 ps at ss and spread 1.7 times over the corners, so the
       1.2 ps step and the 55 ps range could not both hold.
     - misses ``skew_step``
     - 8 bits, code 128 neutral. The unit load is 0.42 by 0.36 µm and the LSB 0.42 by 0.22 µm;
       the total load is about 40 % above the 7-bit version's, since the smallest drawable unit
       is larger than half the old one, and the range at ff needed it (design failure notes). The
       analog top, the benches, the logic (TRIM, MANUAL_TRIM, READBACK1), the cocotb cases, the
       model and the datasheet's ports follow.
     - Rows ``skew_step`` and ``skew_range`` of the quad bench at the five corners, in the CI
       run of commit ba2937a, and at the ten crossings (step 0.49 to 0.68 ps, range at least
       62 ps in the crossing runs). The step and range are computed in the bench from the clock
       spacings at codes 0, 128 and 255; that arithmetic has no unit test of its own.
       ``tests/rtl/tb_regs.sv`` checks the 8-bit trim registers.
   * - M9
     - ``make divider-lr`` put the phasor model's least swing at 6.9 to 9.6 GHz, where the
       extracted divider has it at 0.6 to 1.5 GHz: the model took the sensing node's device
       capacitance alone, and small-signal values for latches that swing 0.3 to 0.6 V.
     - misleads divider design
     - ``model/large_signal.py`` takes gm1, gm5, RO and the injected current from the
       fundamentals of the device currents in the running divider, and CL from an AC run of the
       loaded output node (the extracted net with outbuf's input and the other latch's gates).
     - ``make divider-lr`` (outside CI) plots both predictions over the simulated sensitivity;
       the README states the gap that remains and its cause, with the run that made the plot.
       ``tests/test_large_signal.py`` checks the fundamentals on signals with known answers.
   * - M12
     - Complementary chains that each drive a spine replica would add about 1.94 mW each and
       bring the analog top near the 20 mW limit with the logic.
     - over power
     - The chains are cross-coupled up to the pre-drivers; only I and Q have spine drivers, and
       the complementary pre-drivers end in a dummy of the driver's gates. The buffer's power is
       its own supply's simulated current.
     - The quad bench prints ``power_buf_mw`` from the buffer's own supply: 6.32 mW at tt and
       5.78 to 6.97 mW over the five corners in the CI run of commit ba2937a, against the plan's
       7.0 mW line for the buffers and spine, and 7.02 mW at the 1.89 V crossing. The loop bench's
       ``power`` row at tt, N = 24, reads 11.42 mW in the same run (11.04 mW with the
       single-ended buffer); it holds the analog top only.
   * - M13
     - An inverter that senses i alone switches where i passes its own trip point, and a weak
       coupler cannot move it: 30 mV between the divider's common mode and the trip point gives
       50 ± 2.3 %.
     - misses duty rows
     - The first stage is an AC-coupled inverter on each of i, ib, q and qb, self-biased at its
       own trip point, so each pin switches at the differential crossing.
     - The same duty rows and duty crossings as M2. The quad bench prints the divider's duty at
       its differential crossing beside its duty at mid-swing.
   * - M15
     - Returning a failed trim to neutral turns a near miss into the whole untrimmed error: a
       sample that needs 60 ps at ff keeps 1.1° at the end code and 13° at neutral.
     - degrades trimmed quadrature
     - TRIM applies the mean of the two chopped codes, rounded half up and clamped, and sets
       ``trim_fail`` when a search ends at 0 or 255; it returns to 128 only when the two searches
       end at opposite ends. With one search (chop off) its end code is applied, with
       ``trim_fail`` if it clipped. M1 makes every code safe to apply.
     - The cocotb cases ``trim_null_beyond_top``, ``trim_null_beyond_bottom`` (end code applied,
       ``trim_fail`` set), ``trim_one_search_clips``, ``trim_searches_at_opposite_ends``
       (128, ``trim_fail``), ``trim_one_search_beyond_end`` and ``trim_out_of_range`` (255,
       ``trim_fail``), in ``make cocotb`` and row ``logic_bench``; ``tests/rtl/tb_trim_search.sv``
       in ``make test``; and the quad bench, which applies the same rule to the chain's curve.

The second table holds the same review's findings on the logic, the model, CI's time and the whole
loop (M4 to M8, M10, M11, M14 and M16).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4
     - The TDC code, valid 3 ns after the logic clock's falling edge, went through the decoder,
       the detector, a 24 by 4 multiply, 30-bit sums, the clamp and the ΣΔ to the fine code in one
       path of about 36 ns at ss, 100 °C, 1.60 V, against about 7 ns: −28.44 ns of setup slack at
       the slow corner and −4.14 ns at the fast one in the CI run of commit ba2937a.
     - misses ``flow_setup``
     - The TDC code and the feedback count's step are registered on the first rising edge after
       the reference edge, before any arithmetic. The error's two Booth digits select 0, 1 or 2
       times kp, and the integrator, the proportional term, offset, jump and ΣΔ residue meet in
       one sum that is clamped afterwards. The integral increment is registered for one cycle.
       The flow no longer maps the sums to the kit's full-adder cells.
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_routed`` (flow bench: +0.90 and +4.62 ns,
       +0.16 ns, no violations at commit 07ec564). ``tests/rtl/tb_latency.sv`` checks the 1.5 and
       3.5 cycles, ``tb_pi_filter`` every error value and ``tb_sigma_delta`` the residue, in
       ``make test``. The model bench runs the logic in Icarus on 148 fixed TDC counts from
       ``start_at_track`` and fails unless every fine code equals the model filter's (151 of 151
       updates at tt and ss).
   * - M5
     - The power row held the analog top alone, while the routed logic read 10.5 to 16.4 mW at the
       flow's default switching activity, which is no workload, so the IP's total could pass
       20 mW unseen.
     - may miss the power limit
     - The flow bench simulates the routed netlist with the kit's cell models in Icarus around
       the cocotb plant, from ``start_at_track`` to LOCK, dumps 2000 LOCK cycles as VCD once the
       sequencer has settled, and OpenROAD reads it with the SPEF at the typical Liberty. The
       activity showed clock power into idle registers (3.37 mW), so seven kit clock gates
       (dlclkp) now stop 552 of the 748 registers whenever their blocks cannot change state.
     - Row ``logic_power`` of the project's own (``flow.logic_power_mw``, at most 2.5 mW): 1.10 mW
       at commit 07ec564, with the datasheet's analog, logic and total power against 20 mW.
       ``tests/test_flow.py`` (report readers, the VCD window, the workload on the RTL),
       ``tests/rtl/tb_clock_gate.sv`` (the simulation race and the enables) and
       ``tests/test_clock_gates.py`` (a Yosys SAT proof for each gate that no register behind it
       changes while its enable is low), in ``make test``. The logic bench's 208 cases give the
       same results with and without the gates.
   * - M6
     - The bench-model loop undershot to 32.0 ps against the model's 23.9 ps at ss (25.3 %
       against 20 %), and the run started ¾ LSB late was still falling when the offset runs
       stopped at cycle 28.
     - blocks ``model_overshoot``
     - The offset runs stop at the fixed count of M16, and the overshoot is that of the mean of
       the four aligned traces. With the pipelined logic the row then missed at ff (30.7 %, CI
       run of commit 70ff2b7): the settling deck enters TRACK on a boot edge that registers a
       saturated TDC sample, which the runs' first update acts on and the model's did not. The
       loop bench now reads that sample from the logic and the model starts from it (failure
       note on the model's empty pipeline). What remains is the TDC's memory: its samplers
       decide the edge between codes 7 and 8 earlier when the error falls than when it rises,
       and the TDC bench walks upward only (TDC sampler hysteresis failure note, not mended).
     - Rows ``model_settling`` and ``model_overshoot`` at tt, ss and ff: met in the CI run of commit 6c04a51:
       settling 1.83 %, 0.95 % and 0.91 %, overshoot 11.69 %, 14.61 % and 11.72 % (tt, ss, ff).
       ``tests/test_model_timedomain.py`` checks the model's filter against the logic's first 40
       codes of the ff settling run. The hysteresis note gives the walk in both directions at
       the three corners.
   * - M7
     - No circuit fault moved a row of the model: the TDC fault was judged on ``tdc_dnl`` alone,
       and its effect on the jitter was seen outside CI.
     - missing test
     - The fault ``tdc_stage_default_width_jitter`` plants the same TDC stage slip and is judged
       on ``spec:jitter``: the stage's 91 ps zero bin lets the DCO noise wander unseen by the loop.
       signoff tells a command bench nothing of which row a fault run wants, so the whole model
       bench runs at the five corners (360 to 425 CPU-seconds each in the CI run of commit
       6c04a51); no part of it was found that no printed figure needs.
     - The faults check of ``signoff run``: caught in the CI run of commit 6c04a51, 16.50 to
       20.72 ps over the five corners (20.72 ps at sf). A patched copy read 18.24 ps at tt against
       the 15 ps limit (9.58 ps without the patch), and with an ideal TDC in the same loop 6.9 ps.
       In the CI run of commit 70ff2b7 the fault was not caught, because the patched model bench
       stopped on its own unsettled phase step at three corners before the jitter; the bench now
       prints ``step_settles`` for the project's row ``model_step_settles`` and goes on (16.50 ps
       at ss on the patched copy; failure note on the unsettled step).
   * - M8
     - The loop bench ran its presets, four settling runs and the ten transistor cycles one after
       another, 1630 to 1860 CPU-seconds a corner, and its last corner set CI's end while seven
       cores stood idle.
     - CI time
     - After the presets and a short placement run, the four settling runs and the ten transistor
       cycles run side by side, one ngspice process each with its own files; each run's CPU time
       is printed, and a failed run fails the bench after all have ended.
     - ``tests/test_loop.py`` side-by-side cases. At ss the bench took 584 s of wall time for
       1207 CPU-seconds alone (signoff sim at commit 1133ac0). In the CI run of commit 6c04a51 the bench took 1316 to
       1535 s of wall time a corner beside the other benches, for 1895 to 2273 CPU-seconds. CI's own wall time and
       CPU are in the README, and the 30-minute aim and the two-core limit stay on the pending
       list (``ci_time``) while they are missed.
   * - M10
     - The lock plot and the tt and ff ``make loop`` records were of commit 10c7966, with presets
       from the band ends, and no whole loop had run at tt or ff on the extracted divider.
     - stale records
     - ``make loop`` at tt, ss and ff, N = 24, on the final circuits and the pipelined logic; the
       lock plot from the tt run, and a tuning plot with simulated points across the fine code of
       the three bands nearest 1.2 GHz (``benches/dco_sweep.py``), which shows the DAC's bow.
     - The three runs and their CPU times in the README and ``doc/records/long_runs.toml``.
   * - M11
     - ``make model CORNER=ff`` printed "settle error 17.4 %, overshoot error 74.3 %" beside the
       loop bench's 1.4 % and 3.0 %, because it ran the model from the model bench's own presets.
     - misleading output
     - The loop bench writes its presets, offsets, stop cycle and fit to ``settling_setup.json``
       beside the settling runs; ``make model`` runs the model from that file, prints the same
       table and figures as the loop bench with the runs it read, and stops with an error,
       before any simulation, when the file or a run is missing.
     - ``tests/test_loop.py`` read and failure cases. In the clean clone of the CI run of commit
       6c04a51, run with an empty HOME, ``make model CORNER=ff`` named the four ff settling runs
       and ``settling_setup.json`` it read and printed settle error 0.9087 % and overshoot error
       11.7206 %, the loop bench's own figures at ff in that run (368 CPU-seconds, 6.1 minutes).
   * - M14
     - Latency raises bandwidth as well as peaking: with α = 28/256 and β = 13/4096, 1.5 cycles
       give 1.39 MHz at nominal K and 2.71 MHz with K read 40 % low.
     - risk to ``loop_bandwidth`` and ``loop_peaking``
     - 1.5 cycles on the proportional path and 3.5 on the integral one, with α = 22/256 and
       β = 15/8192 (BETA holds β × 8192). The model, the cocotb plant and the model bench's logic
       check carry exactly that latency. The plan's figures for these gains assume the integral
       path at 2.5 cycles; at 3.5 the model gives 1.00 MHz and 1.51 dB at nominal K, 1.82 MHz with
       K read 40 % low and 0.75 MHz with 1.85 dB at 35 % high.
     - Rows ``loop_bandwidth`` and ``loop_peaking`` at every corner for N = 16, 20 and 24; the
       model bench prints both with GAIN's K off by −40 and +35 % and the range of K error over
       which both rows hold (−43.5 to +44.0 % at tt). ``tests/test_model_zdomain.py`` checks the
       plan's figures at 0.5, 1.5 and 2.5 cycles. GAIN's K error over the logic bench's 192 cold
       starts is −13.6 to +6.6 %.
   * - M16
     - The undershoot stays within 1 ps of its minimum for 7 to 10 cycles while the ΣΔ puts 8 to
       12 ps of wobble on the edge error, so a turn judged cycle to cycle fired anywhere from
       cycle 17 to 23 and cut a run's overshoot by different amounts in the model and the runs.
     - blocks ``model_overshoot`` by chance
     - Each offset run stops at the model's undershoot cycle (the minimum of its mean trace after
       the first zero crossing, run from the same presets and offsets) plus 20 cycles.
     - ``tests/test_model_stepmetrics.py`` cases on a known undershoot and its turn, the mean
       trace and the window; the runs' CPU times are printed by the loop bench.

Review of the release candidate
-------------------------------

The release candidate (commit 0785b1d) was run through CI again on a clean clone and read with its
netlists, decks, records and plots (N1 to N8), and a second reader then checked the revised plan by
arithmetic (N9 to N12). This table holds the findings on CI's cost and the TDC (N1, N9 and N10). The
CPU figures in the last column are the ``cpu_s`` that each bench prints, from ``signoff sim`` runs
on a machine shared with other simulations unless a CI run is named, so they scatter by about 10 %.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - CI took 4488 s and 415 CPU-minutes on an idle 8-core machine (loop bench 8157 CPU-s, quad
       4479, model 2556 and as much again in the jitter fault's reruns, flow 2139, bias 779,
       divider 776), about 208 minutes on two cores against the 120-minute limit.
     - CI over its limit on two cores
     - ``.ci/run`` prints its CPU minutes from the machine's counters and from its own processes,
       and a table of every bench's CPU summed from the ``cpu_s`` line that each bench now prints
       (``tdc`` and ``fbdiv`` printed none). The ten transistor cycles take KLU and a truncation
       tolerance of 2 where the logic's XSPICE devices had cut it to 1 (failure note on the loop and
       model benches' CPU). The jitter fault is judged by its own test at tt on the recorded
       plant, the divider's square-clock runs are a bench of their own so that the load-clock
       fault reruns only them, the flow places on one thread with padded cells and a narrower
       ``ki``, and the quad bench starts each corner at its own DCO codes.
     - The CI run named in the README prints the total and the table; ``ci_time`` in
       ``signoff/pending`` carries each attempt's breakdown. ``tests/test_cpu_report.py``,
       ``tests/test_spicerun.py`` (solver counts), ``tests/test_tdc_jitter.py``,
       ``tests/test_divider.py`` (parts) and ``tests/test_flow.py``.
   * - N9
     - The first levers named for N1 reach about 260 to 290 CPU-minutes by the reviewer's estimate,
       and on two cores the longest single ngspice process, a ten-cycle run of over ten minutes,
       leaves cores waiting.
     - CI over its limit on two cores
     - The budget is built bench by bench from the printed CPU. The ten-cycle deck's time points
       were counted: 32452 tried and 7602 rejected for 17760 maximum steps, because the
       truncation tolerance had been lowered for the XSPICE devices. With the tolerance at 2 and
       KLU the run takes 20413 to 28956 points and 343 to 490 CPU-s at ss, tt and ff, under ten
       minutes on the shared machine. The quad bench's samples already skip the step, range and
       end codes, and a reordered trim search that saved about 800 CPU-s a CI run was reverted
       because it moved the mismatch row's figure (failure note on the quad bench's CPU).
     - The loop bench prints each run's time points, rejected points and Newton iterations, and
       its CPU; the ten cycles at tt, ss and ff kept 24 DCO periods a feedback period and a fine
       correction of the right sign. ``tests/test_loop.py`` checks that only the transistor decks
       carry the solver settings and that the step stays 1/50 of a DCO cycle.
   * - N10
     - A single-ended sampler deciding at its own trip point widens alternate bins by about
       ±20 ps at ss, and a 62 to 66 ps zero bin takes the jitter to about 16 ps; 16 such samplers
       and the 168-device line are about 330 devices.
     - risk to ``jitter``
     - Not on main. A TDC of 322 devices with pulsed differential samplers of nine devices, which
       decide at the crossing of the line's two rails, meets the TDC rows and the zero bin at the
       five corners on branch tdc, but the loop bench at tt missed ``model_overshoot`` with it
       (20.28 % against 20 %). The miss was traced to the settling deck's behavioural DCO, whose
       edges fall about 1.4 ps rms off at the deck's 0.3 ns step; at 50 ps the loop bench at tt
       meets the row (8.55 %), but ss and ff have not been rerun with that step, so the TDC of
       472 devices stays and ``tdc_devices`` is pending.
     - ``tdc_devices`` in ``signoff/pending`` with that branch's figures.
