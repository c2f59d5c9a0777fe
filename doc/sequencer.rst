Sequencer
=========

The control logic in ``rtl/thiquad_ctrl.sv`` runs on the inverted reference at 50 MHz. The TDC
decides on the reference's rising edge, which is the clock's falling edge, and the logic registers
its code and the synchronised feedback count on the next rising edge before any arithmetic. The
update is pipelined from there (see Pipeline below), so the code computed from the sample of
reference edge k reaches the DCO 1.5 reference cycles after that edge. A cold start runs RESET,
BAND, FREQ, TRACK, GAIN, TRACK, TRIM and LOCK. The modules are:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Function
   * - ``tdc_decode``
     - Bubble-tolerant count of the thermometer code, signed error −8 to +7, saturation flag
   * - ``unwrap``
     - Feedback Gray counter, two-flop synchroniser and a pipeline register, slips per cycle,
       cycle difference (±1)
   * - ``phase_detect``
     - Unwrapped detector: signs a saturated sample from the cycle difference
   * - ``pi_filter``, ``sigma_delta``
     - PI filter in 8.16 fixed point, whose error selects shifted copies of the gains, and
       first-order ΣΔ on the fine code's fraction
   * - ``gain_scale``
     - Division of the PI coefficients by K
   * - ``band_search``, ``gain_measure``, ``trim_search``
     - BAND, GAIN and TRIM
   * - ``lock_detect``
     - Lock qualification and loss of lock
   * - ``regs``
     - APB3 register block

States
------

The cycle counts are reference cycles. The measured figures come from the logic bench
(``signoff sim signoff/thiquad.toml logic``, commit 97f71d3), that is from the event-level plant
and not from transistors: 192 cold starts over six typed-in plants (K = 0.10 to 1.11), each from
±6 % frequency error at 16 start phases.

.. list-table::
   :header-rows: 1
   :widths: 9 47 22 22

   * - State
     - What it does
     - Leaves when
     - Cycles (median, worst)
   * - RESET
     - Codes at mid-scale (coarse 16, fine 128, trim 128), bias and DCO running
     - ``RESET_CYCLES`` (64) after enable
     - 64
   * - BAND
     - Counts feedback edges over 32 cycles after 3 cycles of settling, upward from coarse 0 in
       steps of four and then one
     - A band counts more than 32, or two below the band under it
     - 217, 289 (11 windows, 385, at most)
   * - FREQ
     - Acquisition gear: slip kicks, steering and gear PI gains
     - 64 cycles without a slip and 16 unsaturated samples in a row
     - 168, 434
   * - TRACK
     - Unwrapped detector at the preset or scaled gains
     - 16 samples in a row with \|e\| ≤ 2 LSB, no slip, no cycle difference
     - 18, 223
   * - GAIN
     - Measures K and the coarse step around the locked point; followed by TRACK at the scaled
       gains
     - Both measured, or given up
     - 262, 677 (with the second TRACK)
   * - TRIM
     - Two 8-bit searches of the skew code, one in each chop state, loop tracking
     - Both searches done
     - 257
   * - LOCK
     - Tracking with lock detection and coarse hand-over
     - Lock lost for the TRACK time-out: back to FREQ
     - 0 to 32 to qualify

Cold starts from en to lock, trim done, took 16.8 to 38.8 µs in those cases (28.4 µs at most
with K of 0.15 or more), against the specification's 40 µs. The worst is K = 0.10, where TRACK at
the preset gains, which are about three times too low there, and GAIN's ramps are slowest. GAIN
measured K within −13.6 to +6.6 % of the plant's in all 192 starts.

Detector
--------

The TDC is started by the reference and stopped by the feedback edge. Code 8 is zero error, and a
late edge gives a higher count. The line carries the reference itself, so a stop more than half a
period late samples the falling half and reads count 0, like an early edge.

- The cycle difference is the change of the synchronised feedback count less the reference count,
  accumulated from a baseline taken 4 cycles after FREQ or TRACK is entered and after a hold. It
  is limited to ±1 cycle, as in a phase-frequency detector, so after a run of slips the first slip
  back returns it to zero and the loop never unwinds more than one cycle.
- A saturated sample reads +7 when the difference is negative (feedback behind) and −8 when it is
  positive. With no difference it reads its raw code.
- The difference shows a lost edge two to three samples after the TDC does. A saturated sample
  that jumps straight to the other end of the TDC therefore keeps the sign before the jump for
  three samples. A true zero crossing that skips the window is followed three samples late.
- FREQ and the gear phases of GAIN use the raw code, which steers towards the nearest edge.

Loop filter and gains
---------------------

The integrator and the output are 8.16 fixed point in fine codes. The proportional and integral
coefficients are in fine codes per TDC LSB with 16 fractional bits.

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Gains
     - kp, ki (codes per LSB)
     - Used in
   * - Preset or scaled
     - α/K, β/K
     - TRACK, TRIM, LOCK; α = ALPHA/256, β = BETA/8192, K = K register/256
   * - Gear, unsaturated sample
     - 0.625, 1/32
     - FREQ, GAIN settling and probe; for K of 0.10 to 1.11 (the cocotb plants)
   * - Gear, saturated sample
     - 1, 1/16
     - FREQ, GAIN settling and probe; an 8-code steering offset, doubled after 16 saturated
       samples in a row on the same side

The defaults ALPHA = 22 and BETA = 15 are set for the pipeline's latency. The gear's steering
offset of 8 codes moves the phase by about 9 LSB a cycle at K = 1.11. A 10-code offset carried the
phase across the 16-LSB window and back at that K once a correction took 1.5 cycles to act, so
only a long run of saturated samples on one side, as in the slow swings at a low K, doubles
the offset.

In FREQ each slip also moves the integrator against it by a kick, 64 fine codes at first, halved
each time the slips change direction, down to 4. When the integrator reaches either end of the
fine range, the coarse code steps by one and the integrator jumps back by the coarse step.
FREQ gives up after 1023 cycles, which counts as a failed try.

Pipeline
--------

The sums are exact integers in units of 2^-16 fine codes. Edge k + 0.5 is the clock's rising
edge half a cycle after reference edge k. For the sample of reference edge k:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Clock edge
     - What is registered
   * - k + 0.5
     - The TDC code and the feedback count's step
   * - k + 1.5
     - The fine code, the whole part of S = I + kp e + 2^16 (offset + jump) + r clamped to 0 to
       255; the residue r, the low 16 bits of S; the increment ki e
   * - k + 2.5
     - The integrator, I + ki e + 2^16 jump clamped to 0 to 2^24 − 1

e is the error of sample k, I the integrator held before the edge and r the ΣΔ residue, so the
ΣΔ is first order and dithers the whole output, proportional term included. The offset (GAIN's
ramps) reaches only the output. A jump reaches the output and the integrator on the same edge as
the coarse step it compensates, so the DCO sees both together. The integral term of sample k
reaches the DCO at k + 3.5, two cycles after its proportional term. An increment pending at a
hold, a freeze or a load is dropped.

GAIN
----

GAIN first runs the gear for at least 64 cycles and until 16 good samples and 32 cycles without a
slip. It then freezes the integrator at the locked code I, turns the proportional path off and
drives the fine code at I + 1 and I − 1 through the ΣΔ, so the phase ramps at ±K LSB a cycle:

- down to count 2, then up: n_up cycles from count 3 to count 13;
- down again: n_down cycles from count 12 to count 2; then back up to count 8.

K = 10 (1/n_up + 1/n_down) / 2, which cancels a residual frequency error of less than one code,
and only unsaturated codes are used. The divider writes K × 256 into the GAIN register, and the
coefficients are rescaled. A ramp that does not reach its count within 255 cycles sends GAIN back
to settle once more, then K is kept.

GAIN then measures the coarse step. The coarse code moves by one towards a band that reaches the
locked frequency with 16 codes of room, the integrator jumps by the preset step, and the gear
(kicks included) runs until settled, at most 400 cycles. The integrator's total change is the
step, written to the GAIN register, and the codes are moved back. When neither neighbouring band
has room, or the probe does not settle, the preset step is kept. With ``gain_cal_en`` low only
the step is measured.

TRIM
----

Each search is an 8-bit successive approximation that starts from code 128. A bit is set, the
detector's RC settles for 16 cycles, and the bit is kept when ``qdec`` is 1, which means the skew
needs a higher code. The first search runs with chop 0 and the second with chop 1, so the
comparator's offset enters the two with opposite signs, and the mean of the two codes, rounded
half up, is applied. With ``chop_en`` low only the first search runs and its code is applied. Both
searches take 257 cycles, and the loop keeps tracking through them.

A search that ends at code 0 or 255 was told at every bit that the null lies beyond that end, so
its end code is the best one it can give. We keep it:

- When one search ends at an end, or both end at the same end, the mean is still applied and
  ``trim_fail`` is set. A null just beyond the range gets the end code, and a null a few codes
  inside the range whose offset pushes one search to the end still gets the mean, close to the
  null.
- When the two searches end at opposite ends, the trim returns to 128 and ``trim_fail`` is set. A
  comparator that is stuck, read through the chop, gives exactly this pair.
- With ``chop_en`` low, a search that ends at either end is applied with ``trim_fail`` set.

The PLL stays locked in every case, since the trim moves only the skew.

LOCK
----

- Lock is asserted after 32 good samples in a row (\|e\| ≤ 2 LSB, no slip, no cycle difference).
  The count runs through TRIM, so lock usually rises on entering LOCK.
- Lock drops after 8 bad samples in a row, a bad sample being saturated or slipped, and sets the
  sticky ``lost``. Tracking goes on and lock qualifies again. If it does not within the TRACK
  time-out, the sequencer returns to FREQ and keeps its calibration.
- When the integrator comes within 16 codes of either end, the coarse code steps by one and the
  integrator jumps by the measured step in the same sample, so the DCO sees both together. A
  second hand-over waits 63 cycles.

A sample is good only with the cycle count in step because a TDC that gets no stop edge keeps its
last code. Without feedback the logic never locks.

Modes and flags
---------------

- Hold (mode 1) freezes the PI filter, the ΣΔ, every code and every counter, and pauses the
  sequencer in its state. On leaving hold the cycle difference is taken again, BAND counts its
  window again, GAIN restarts from its settling, and TRIM settles its bit again.
- Bypass (mode 2) drives coarse, fine and trim from MANUAL_DCO and MANUAL_TRIM with the loop open,
  and holds the sequencer in RESET. The MANUAL_DCO fields wait in a shadow until MANUAL_TRIM is
  written, so both halves of a code reach the outputs in the same cycle.
- ``start_at_track`` loads the preset coarse, fine and trim and the K register, enters TRACK
  without waiting in RESET, and goes on to LOCK, skipping GAIN and TRIM. The PI gains are scaled by
  K as the GAIN register holds it (84 after reset), so the loop's bandwidth and peaking hold only
  when that register holds the K that GAIN measured on the same chip at the same N.
- A DIVIDE write restarts from BAND (after the hold, if written during one). A restart goes back
  to RESET. Both clear the flags.
- ``en`` rises on the first clock after reset and stays high, so the bias settles during RESET.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Flag
     - Set when
   * - ``band_fail``
     - The band search ends at coarse 0 with a count above 32, or at coarse 31 without one. The
       end band is kept and FREQ runs.
   * - ``acq_fail``
     - Three tries fail (a FREQ or TRACK time-out each). The sequencer then stays in TRACK
       without time-out and goes on normally if lock ever qualifies.
   * - ``trim_fail``
     - A trim search ends at code 0 or 255. The applied code follows the rule under TRIM.

Clock gates
-----------

Most registers hold their values in LOCK, so the blocks that idle there are clocked through
latch-based clock gates: the kit's ``sky130_fd_sc_hd__dlclkp`` in synthesis, and a latch and an
AND gate in simulation. A gate samples its enable while ``clk`` is low, and the enable is high in
every cycle in which a register behind the gate can change, so the logic behaves exactly as it
would with every register on ``clk``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Gate
     - Registers
     - Enabled by
   * - ``band_search``
     - 47
     - its start, a window restart after a hold, every BAND cycle outside a hold, the cycle after done
   * - ``trim_search``
     - 37
     - its start, a bit restart after a hold, every TRIM cycle outside a hold, the cycle after done
   * - ``gain_measure``
     - 91
     - its start, a resume, every GAIN cycle outside a hold, the cycle after a one-cycle output
   * - ``ratio_divide`` in ``gain_measure``
     - 78
     - a division, from its start to the cycle after done
   * - ``gain_scale``
     - 130
     - a division, from its start to its last step
   * - ``regs``
     - 98
     - an APB write, a measured K or coarse step, a loss of lock
   * - sequencer in ``thiquad_ctrl``
     - 71
     - every cycle except in settled LOCK, where dwell has stopped at 2047, lock is held, no
       hand-over wait or baseline refill is under way, and no hold, resume, restart, DIVIDE
       write or mode change comes

The counts are those of the routed netlist. The other 181 registers on ``clk`` (input sampling,
detector, filter, ΣΔ, lock detection, codes and modes) and the 15 of the feedback counter run
every cycle.

In simulation the gated clock is a continuous assignment from ``clk``, so a register behind a
gate triggers in the same time step as one on ``clk`` and samples the values from before the
edge. The SDC creates no clock at the gates. ``clk`` propagates through each cell to its
registers, and the cell's own setup and hold checks time the enable.

The flow bench (``signoff sim signoff/thiquad.toml flow`` at commit 07ec564, routed netlist at the
typical Liberty, 2000 LOCK cycles of its gate-level simulation) gave 1.10 mW for the logic in LOCK,
against 3.37 mW without the gates at commit f26d66f. In the same layout the enables' checks
(OpenSTA on the bench's routed database and SPEF, 5 % derate) have at least 5.74 ns of setup slack
at the slow corner and 0.68 ns of hold slack at the fast corner.

Registers
---------

APB3, 16-bit data, 4-bit address, no wait states and no errors.

.. list-table::
   :header-rows: 1
   :widths: 8 16 12 50 14

   * - Address
     - Register
     - Bits
     - Field
     - Reset
   * - 0
     - CTRL
     - 0
     - enable
     - 0
   * -
     -
     - 2:1
     - mode: 0 normal, 1 hold, 2 bypass
     - 0
   * -
     -
     - 3
     - restart (reads 0)
     - 0
   * -
     -
     - 4
     - chop_en: second trim search with chop 1
     - 1
   * -
     -
     - 5
     - start_at_track
     - 0
   * - 1
     - DIVIDE
     - 3:0
     - M, held to 8 to 12; N = 2 M
     - 12
   * - 2
     - GAIN
     - 7:0
     - K × 256, written by GAIN
     - 84
   * -
     -
     - 8
     - gain_cal_en
     - 1
   * -
     -
     - 15:9
     - coarse step / 2 in fine codes, written by GAIN
     - 64
   * - 3
     - COEF
     - 7:0
     - ALPHA (α × 256)
     - 22
   * -
     -
     - 15:8
     - BETA (β × 8192)
     - 15
   * - 4
     - LOCKCFG
     - 2:0
     - lock window in LSB
     - 2
   * -
     -
     - 8:3
     - lock count
     - 32
   * -
     -
     - 12:9
     - loss count
     - 8
   * -
     -
     - 15:13
     - TRACK time-out t: 100 (t + 1) cycles
     - 5
   * - 5
     - MANUAL_DCO
     - 4:0, 12:5
     - coarse, fine (shadow)
     - 16, 128
   * - 6
     - MANUAL_TRIM
     - 7:0
     - trim; applies the MANUAL_DCO shadow
     - 128
   * - 7
     - STATUS
     - 3:0
     - state (RESET 0, BAND 1, FREQ 2, TRACK 3, GAIN 4, TRIM 5, LOCK 6)
     - 0
   * -
     -
     - 4, 5
     - lock, lost (sticky, a write of 1 clears it)
     - 0
   * -
     -
     - 6, 7, 8
     - band_fail, acq_fail, trim_fail
     - 0
   * -
     -
     - 9, 10
     - K register is 0, qdec
     - 0
   * - 8
     - READBACK0
     - 4:0, 12:5
     - coarse, fine at the outputs
     -
   * - 9
     - READBACK1
     - 7:0, 12:8
     - trim, TDC count
     -
   * - 10
     - READBACK2
     - 7:0, 15:8
     - K in use × 256, coarse step
     -

Verification
------------

The unit benches in ``tests/rtl`` run with ``make test-rtl``; ``tb_reset`` counts output bits left
X or Z after reset, and ``tb_trim_search`` drives the trim search alone from a comparator model
through every outcome of the rule under TRIM (nulls inside, one search clipped, both at one end,
opposite ends, a stuck comparator, one search, a hold). ``tb_clock_gate`` checks that a register
behind a gate samples the value from before the edge, holds with the enable low, and sees no
pulse from an enable that moves while ``clk`` is high; ``tests/test_clock_gates.py`` runs it
around the kit cell's model too, and proves with the Yosys SAT solver, for each gate and for
every register state and input, that no register behind it takes a new value while its enable
is low. ``make cocotb`` runs the cases below in Icarus under cocotb around the
event-level plant of ``model/plant.py``, which holds the band table, the bias lag, the divider's
range, the delays, the TDC thresholds with the half-period wrap, the quadrature detector with its
RC and offset, and seeded DCO period jitter. The logic bench (``benches/logic.py``) runs the same
cases and the reset test and prints ``failures`` and ``reset_unknowns``. The plants in
``tests/cases/corner_plants.py`` are typed in, shaped like the corners, and not measured.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Pass condition
   * - acquisition (192)
     - Plants tt, ss, ff, K = 0.10, K = 0.62 and K = 1.11; the DCO moved ±6 % when FREQ begins, at
       16 start phases. Lock within 40 µs of en, K within 15 %, trim within one code of ideal, no
       flag.
   * - cold_start_every_state_held
     - Hold for 40 cycles in each of the seven states freezes state, codes and lock; the start
       then locks with K and trim right.
   * - bypass_code_in_two_halves
     - No mixed code reaches the outputs; the code changes on the MANUAL_TRIM write.
   * - drift_in_lock_steps_coarse
     - Coarse step measured within 4 codes of the plant's 178; a 1 % drift in LOCK steps the
       coarse code once, lock held, fine code within 8 to 247.
   * - band_above_divider_range
     - The search turns back from a band with no feedback and tries nothing beyond three bands
       above it; lock, no flag.
   * - calibration_without_band, calibration_without_feedback
     - band_fail and acq_fail set, the sequencer parks in TRACK, lock never asserted, a restart
       reaches BAND and clears the flags.
   * - trim_out_of_range
     - Null 180 codes above 128, far beyond the range: code 255 applied, trim_fail set, lock held.
   * - trim_null_beyond_top, trim_null_beyond_bottom
     - Null 2.5 codes beyond code 255 or code 0, offset half a code: both searches clip, the end
       code is applied, trim_fail set, lock held.
   * - trim_one_search_clips
     - Null at 252 with a 4-code offset: the chop 0 search clips at 255, the mean of the two codes
       is applied (within one code of its prediction, below 255), trim_fail set, lock held.
   * - trim_searches_at_opposite_ends
     - Comparator stuck high: the searches end at 255 and 0, trim 128 applied, trim_fail set, lock
       held.
   * - trim_one_search_beyond_end
     - ``chop_en`` low and the null below code 0: chop never rises, code 0 applied, trim_fail set.
   * - late_saturated_edge_reads_late
     - DCO 12 % slow from presets: every saturated sample of a late edge reads +7, including edges
       past half a period (count 0).
   * - start_at_track_from_presets
     - RESET, TRACK, LOCK only, lock within 150 cycles, preset trim kept.
   * - frequency_step_in_lock
     - A 3 % step drops lock, sets lost, and the loop locks again within 3000 cycles.
   * - divide_write_restarts_band
     - A DIVIDE write in lock starts BAND and locks again at 1.0 GHz with M = 10.

All 208 cases passed in the logic bench run named above (44 CPU-seconds), with
``reset_unknowns`` 0; the logic bench repeats them in CI. The transistor loop runs start in
TRACK from presets, so they do not use the acquisition gear.
