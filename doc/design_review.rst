Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked concrete
cases through it. A second reading of the plan added four cases (R1 to R4 below). Each row gives
the failing case, its severity, the fix now in the plan, and the test or run that covers it. Where
that test belongs to a part that is not built yet, the row says so, and the part is on the pending
list (signoff/pending).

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
       sample), acquisition gear sized for the largest K, 64-cycle FREQ exit, TRACK time-out back
       to FREQ and ``acq_fail`` after three tries.
     - The unwrapped detector is built and has its unit bench (a slipped cycle gives the right sign
       while saturated). The logic-bench cases from ±6 % at 16 start phases and the
       ``cold_start`` row come with the sequencer and the model (pending).
   * - DR2
     - GAIN ran on saturated codes after FREQ, K spreads 6×, a short fit was off by −41 to +18 %,
       and the loop deck could not preset K.
     - blocks bandwidth and cold start
     - FREQ, TRACK at preset gains, GAIN around the locked point, TRACK again. K is a writable
       register.
     - K is writable and the transistor loop presets it (``loop`` bench). The GAIN state, the
       logic-bench cases at K = 0.10 and 0.62 and ``loop_bandwidth`` at every corner come with the
       sequencer and the model (pending).
   * - DR3
     - The stated 1 MHz was the proportional crossover. The ζ = 1 loop with half a cycle of latency
       has a −3 dB bandwidth of 1.41 to 1.44 MHz, and −41 % of K error gave 2.5 MHz.
     - blocks bandwidth row
     - ``model.bw_mhz`` is the closed-loop −3 dB bandwidth, designed at 1.1 MHz.
     - ``loop_bandwidth`` and ``loop_peaking`` for N = 16, 20 and 24 at every corner, with the
       model (pending). The RTL's default coefficients are set for 1.1 MHz.
   * - DR4
     - Integer fine codes and the TDC's zero bin form a one-LSB limit cycle: 15 ps at tt and up to
       23.5 ps at ss against a 9.5 ps budget.
     - blocks jitter row
     - First-order ΣΔ on the fine code's fraction, TDC LSB ≤ 45 ps at ss, jitter from the model's
       time-domain run with seeded DCO noise.
     - The ΣΔ is built and has its unit bench (mean code over 4096 cycles), and runs inside the
       transistor loop. ``jitter`` at every corner and the phase-noise plot come with the model
       (pending).
   * - DR5
     - The overshoot of a 200 ps step at ζ = 1 is under one LSB, so a 0.1-LSB shift moved the
       agreement figures by more than 20 % in a third to half of the cases.
     - blocks agreement rows
     - Settling and overshoot from the continuous feedback-edge error, averaged over four runs
       started at 200 ps plus 0, ¼, ½ and ¾ LSB, with the same offsets in the model.
     - The ``loop`` bench measures the continuous edge error of every reference cycle. The four
       offsets and the two agreement rows come with the model (pending).
   * - DR6
     - A 6-bit trim at 1.2 ps reaches only −38.4 to +37.2 ps against the ±55 ps the splitter's
       own 4 % needs at 800 MHz.
     - blocks trimmed quadrature
     - 7 bits, code 64 neutral, step ≤ 1.2 ps at ss, range ≥ ±55 ps at ff.
     - ``skew_adj`` is built with 7 bits and code 64 neutral. ``quad_untrimmed`` and
       ``quad_trimmed`` at every corner, the mismatch run and the logic's trim-out-of-range case
       come with the ``quad`` bench and the sequencer (pending).
   * - DR7
     - Two chopped decisions a bit stop the search anywhere within the comparator offset, about 1°
       at 3σ.
     - degrades trimmed quadrature
     - One search in each chop state, the mean of the two codes applied.
     - The ``quad`` bench's detector part and ``quad_trimmed_mismatch`` (pending, with TRIM).
   * - DR8
     - The XOR nulls at T/4 + (d_I − d_Q)·T/2, so rising-edge quadrature moves 1.8° with 1 %
       of duty difference.
     - degrades trimmed quadrature
     - Quadrature is defined on pulse centres (the phase of the fundamentals). Duty has its own
       row.
     - Unit tests of the quadrature measurement with unequal duty cycles, with the ``quad`` bench
       (pending).
   * - DR9
     - Leaving hold jumped to TRACK from any state, a frozen code drifted out of the TDC window,
       and MANUAL needed 19 bits in one register, so bypass applied half a code.
     - blocks mode cases
     - Leaving hold resumes the paused state. MANUAL is split in two registers behind a shadow
       applied on the second write. A DIVIDE write restarts from BAND.
     - The register unit bench checks that the shadow is applied only on the MANUAL_TRIM write.
       Hold in every state and the DIVIDE restart come with the sequencer (pending).
   * - DR10
     - A ±1 LSB wander moves the phase 60 to 75 ps over 640 ns, which is 94 to 117 ppm against
       a 100 ppm test.
     - blocks lock at ss
     - ``loop.locked`` requires 64 cycles of lock flag with every continuous phase error within
       ±3 LSB. The mean frequency error is printed, not judged.
     - ``lock_typical`` (met at tt in CI) and ``lock_corners`` (pending at ss and ff).
   * - DR11
     - Two 1 pF outputs at 600 MHz and their chains draw 6.7 to 7 mW, not 5.5.
     - margin only
     - Budget raised to 7 mW, total about 14.5 mW.
     - ``power`` at tt, N = 24, from the transistor loop.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The coarse code steps only in FREQ. FREQ can end with the fine code near an end, and drift
       of a few tenths of a percent after lock (temperature, supply) then runs the fine code into
       its end. Lock drops and TRACK cannot move the coarse code.
     - blocks lock over temperature and supply
     - In TRACK and LOCK, step the coarse code with a compensating fine-code jump when the fine
       code nears an end. Return to FREQ if lock does not re-qualify within the TRACK time-out.
     - Not built: the rule is in the sequencer notes (doc/sequencer.rst), and a logic-bench case
       with a slow drift is on the pending list.
   * - R2
     - At ff with 46 MHz coarse steps a binary band search tries a code above the divider's lock
       range. The divider then drops edges, the count reads low, and the search runs to code 31.
     - blocks cold start at ff
     - Search upward from coarse code 0 in steps of four, then one, stopping at the first count
       above target. The cold-start plant holds the divider's measured lock range.
     - Not built: the rule is in the sequencer notes, and the case is on the pending list.
   * - R3
     - With a fine step of 1 the phase ramps K LSB a cycle, 18 LSB over 32 cycles at ff, and the
       TDC ends at +7. The fitted K is then far too low and the bandwidth too high, while the row
       would pass on the model's own K.
     - blocks bandwidth row
     - Measure the slope between two unsaturated TDC codes with the proportional path off. Take
       bandwidth, peaking and jitter from the coefficients that the RTL's GAIN state produces at
       each corner.
     - Not built: the rule is in the sequencer notes, and the case is on the pending list.
   * - R4
     - Leaving a hold of 1 ms with the code up to one LSB off, the unwrapped detector pulls back
       about 25 reference cycles of drift with a saturated error, and the output frequency swings
       by about 4 % for some 0.3 ms.
     - blocks hold mode
     - On leaving hold or bypass, the accumulated cycle difference is reset to zero, so the loop
       corrects at most half a reference cycle.
     - Built: a hold restarts the detector's baseline fill, and bypass leaves through RESET,
       which does the same. The logic unit bench ``tb_hold`` drifts the feedback by five cycles
       during a hold and checks a zero difference after it, and the same drift while tracking.
