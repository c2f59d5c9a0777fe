Sequencer
=========

The logic in ``rtl/thiquad_ctrl.sv`` holds the register block, the TDC decode, the unwrapped
detector, the PI filter with its ΣΔ modulator and the lock detector. Of the sequencer, only the
path that the transistor loop uses is built: after reset the codes sit at mid-scale, and with
``start_at_track`` the preset coarse, fine, trim and K are loaded and the state goes straight to
TRACK and then LOCK. BAND, FREQ, GAIN and TRIM have reserved state codes and are not built yet.

The rules below are part of the sequencer's description and must hold when those states are
written. Each one has a case on the pending list until the logic bench covers it.

Band search
-----------

- The search runs upward from coarse code 0 in steps of four, then in steps of one, and stops at
  the first band whose feedback count over 32 reference cycles is above the target. A binary
  search would try bands above the divider's lock range, where the divider drops edges and the
  low count pushes the search further up.
- A search that ends at either end of the coarse code sets ``band_fail``.
- The cold-start plant in the model holds the divider's measured lock range, so that a band above
  it gives a low count there too.

Tracking over drift
-------------------

- In TRACK and LOCK, when the fine code comes within 16 codes of either end, the coarse code steps
  by one towards the middle and the integrator jumps by the measured coarse step in fine codes, in
  the same reference cycle, so the frequency does not move.
- Lock that does not re-qualify within the TRACK time-out after such a step returns the sequencer
  to FREQ.

Gain calibration
----------------

- GAIN measures the phase slope between two unsaturated TDC codes with the proportional path off
  and the integrator frozen, so that no sample in the fit is saturated.
- The model takes bandwidth, peaking and jitter from the coefficients that this state produces at
  each corner, not from the K fitted to the DCO bench.

Hold and bypass
---------------

- Hold freezes the PI filter and every code and pauses the sequencer in its state. Leaving hold
  resumes that state.
- On leaving hold or bypass, the accumulated feedback-minus-reference cycle difference is reset
  to zero, so the loop corrects at most half a reference cycle of drift. This one is built: a hold
  restarts the detector's baseline fill, and bypass leaves through RESET.
