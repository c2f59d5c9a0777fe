Loop model
==========

The loop model is a sampled model of the PLL at one reference cycle a step. It is fitted afresh
at each corner to that corner's block benches, and it gives the specification's model rows
(bandwidth, peaking, jitter and cold start) and the model side of the two agreement rows. It
lives in ``model/`` and runs in the ``model`` command bench (``benches/model_bench.py``).

Loop equations
--------------

Phases are in TDC LSB and codes in fine codes. The logic reads the TDC on the reference's falling
edge and applies the new fine code there, so feedback edge k+1 sees half a cycle of the old code
and half of the new one:

.. code-block:: text

   X[k+1] = X[k] - (K/2) (d[k] + d[k-1])       K = s T_ref / LSB
   d[k]   = C(z) (X[k] - R[k]) - (1 - z^-1) q[k]
   C(z)   = kp + ki z^-1 / (1 - z^-1)

Here s is the fractional DCO change of one fine code and q the sigma-delta's quantisation error.
The filter output uses the integrator before its update, hence the z^-1 on ki. With the open-loop
gain G(z) = (K/2)(1 + z^-1) C(z) / (z - 1), the reference phase and the TDC's quantisation reach
the output through H = G / (1 + G), and the free-running DCO phase through 1 - H.
``model/zdomain.py`` holds these transfer functions and finds the −3 dB point and the peaking of
H on a 20 000-point grid up to the Nyquist rate. It raises for an unstable loop and for one whose
H never falls to −3 dB.

The coefficients are those of ``rtl/gain_scale.sv``: with K held as K × 256 in an 8-bit
register, kp = ⌊28 · 2^16 / (256 K)⌋ and ki = ⌊13 · 2^12 / (256 K)⌋ in fine codes per LSB with
16 fractional bits, so K·kp = 28/256 and K·ki = 13/4096 when K is measured exactly. That design
point gives 1.21 MHz and 1.47 dB with the half-cycle latency. The bandwidth stays inside 0.7 to
2.0 MHz while the plant's K is 0.52 to 1.64 times the K that GAIN measured, but the peaking passes
2 dB below 0.645 times. The peaking row therefore needs GAIN never to read K more than about
55 % high.

Time-domain model
-----------------

``model/timedomain.py`` steps the loop one reference cycle at a time as the RTL computes it in
TRACK and LOCK:

- the DCO phase is tracked at the code updates, and the frequency is constant between them, so
  the feedback edge's time follows exactly from the phase;
- the TDC count is the number of fitted thresholds below the stop-minus-start delay, with
  saturation at 0 and 16, and a saturated sample takes the sign of the cycle difference from two
  samples earlier (the synchroniser);
- the PI filter and the sigma-delta use the RTL's integer arithmetic, clamps included;
- the DCO frequency of a fine code is the band table's, linear inside the band, the same plant
  that the loop bench's presets and the cold start use.

A run starts as ``start_at_track`` does, with the integrator at the preset fine code and the
sigma-delta's residue cleared. BAND, FREQ, GAIN and TRIM are not modelled here. The cold start
runs the RTL itself through ``model/coldstart.py``.

The continuous feedback-edge error (stop minus start less the TDC's zero) is the model's output,
as it is the loop bench's.

Fit
---

``model/fit.py`` runs the block benches of the corner in force in the folder it is given and
returns a ``CornerFit``:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Bench function
     - Used for
   * - DCO band table and fine step
     - ``dco.band_table``
     - every figure
   * - TDC thresholds
     - ``tdc.characterise``
     - every figure
   * - Feedback and reference delays
     - ``fbdiv.timing``
     - cold start plant
   * - Divider lock range
     - ``divider.lock_range``
     - cold start plant (BAND)
   * - Bias start-up delay and time constant
     - ``bias.startup``
     - cold start plant (RESET)

A value that no bench gave keeps a stated stand-in and is listed in ``notes["placeholders"]``.
The model bench leaves out the feedback divider's bench, which costs about three CPU-minutes,
because its delays only move the phase at which the cold start meets the reference, and the loop
absorbs that.
The bench prints ``cold_start_us`` only when none of the cold start's inputs is a stand-in.
The skew step, untrimmed skew and detector offset are not fitted, because the cold start's trim
search takes the same number of cycles whatever they are.

The fit's uncertainty is stated as:

- the fine step to 5 %, or to its difference from the step the DCO bench reads over 32 codes
  around 1.2 GHz where that is larger (the model uses the band table's average slope);
- each TDC threshold to ±4 ps, half of the TDC bench's 8 ps walk;
- the DCO at the preset code to a tenth of a fine step.

``step_sensitivity`` moves the plant by each of these in turn, with the registers left at the
nominal fit's presets and K, and reports the largest change of the settling time and the
overshoot. The bench prints them as ``fit_settle_move_pct`` and ``fit_overshoot_move_pct``. Both
must stay under 20 %, or the agreement rows measure the fit rather than the loop.

Bandwidth and peaking
---------------------

For N = 16, 20 and 24 the bench runs the RTL's cold start around the fitted plant and takes the
locked codes and the kp and ki that GAIN produced. K of the plant at those codes, with those
coefficients, gives the bandwidth and peaking of H. ``bw_mhz`` is the bandwidth with the least
margin to 0.7 or 2.0 MHz and ``peaking_db`` the largest, and each N is printed as well. Without
``model/coldstart.py`` the bench would scale the fitted K as the RTL does.

Phase step
----------

The agreement runs start in TRACK at 200 ps plus 0, ¼, ½ and ¾ of the corner's LSB.
``model/stepmetrics.py`` measures a run of continuous errors:

- settling time is the last entry into a band of a quarter of the step (±50 ps), placed between
  the last sample outside and the next one by linear interpolation, from the first sample;
- overshoot is the largest excursion past zero against the sign of the first error;
- both are averaged over the four runs.

A run that ends outside the band, sample times that do not rise, a value that is not finite or
fewer than two samples raises, and so does an overshoot of zero on the transistor side, against
which no relative error can be taken. ``stepmetrics.compare_with_model`` runs the model from the loop bench's
presets and plant and returns ``settle_error_pct`` and ``overshoot_error_pct``
(|model − transistor| / transistor). Settling is taken on each run as it is, and overshoot over
the cycles that both runs of a pair have, since the transistor runs stop once settled.

The bench prints the model's four runs cycle by cycle as comment lines, so ``make model CORNER=ff``
shows them. ``benches/model_bench.py --step FOLDER`` prints them again from the fit that a run left in
FOLDER, and with ``--transistor FILE ...`` (one file a run, two columns of reference time and
error) beside the transistor runs, with the agreement figures. ``stepmetrics.side_by_side`` makes
the same table from any two sets of sequences.

The preset's residual frequency error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preset fine code is an integer, so the DCO starts up to half a fine step off frequency, and
the integrator has to absorb that during the step. A DCO that starts fast adds to the undershoot
of the phase step, which then reaches the ±50 ps band, and the settling time jumps from the fast
fall to the slow tail. The model's N = 24 step on each corner's own fit, with the DCO at the preset
moved by a share of a fine step:

.. list-table::
   :header-rows: 1

   * - DCO at the preset (fine steps)
     - −0.75
     - −0.5
     - −0.25
     - 0
     - +0.25
     - +0.5
   * - tt settling (ns) / overshoot (ps)
     - 337 / 16.7
     - 279 / 18.6
     - 241 / 21.7
     - 203 / 30.0
     - 623 / 52.3
     - 816 / 59.3
   * - ss
     - 262 / 22.7
     - 242 / 21.6
     - 220 / 23.4
     - 200 / 24.5
     - 182 / 39.1
     - 960 / 57.5
   * - ff
     - 481 / 0.7
     - 356 / 15.6
     - 270 / 18.2
     - 213 / 38.6
     - 816 / 57.3
     - 1013 / 74.1

The presets of these fits sit at +0.11 (tt), −0.44 (ss) and +0.05 (ff) steps, so at tt a tenth of
a step or a 4 ps threshold shift moves the settling time by up to 258 %, over the 20 % that the
agreement rows can bear. Only a start between about −0.5 and −0.25 steps keeps both figures clear
of a jump at every corner, and an integer code cannot place every corner there. The agreement rows
are therefore safe only where the settling run's plant and presets are exactly the model's, which
is what ``compare_with_model`` assumes.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
an estimate. ``model/noise.py`` builds it in four steps at N = 24:

#. **ISF.** Two identical DCOs (bias, DAC at the locked codes, ring, splitter, skew adjuster at
   code 64 and the divider's input load) run in one transient, and one of them gets 42 kicks of
   2 fC: twelve phases on each ring stage node and six on ``vtop``. The edge shift against the
   unkicked copy after each kick, over its charge, is the node's ISF in s/C.
#. **Frozen-point noise.** At 24 points of the cycle, the stage nodes and ``vtop`` are held at the
   unkicked copy's voltages and a ``.noise`` runs with the default solver. The output is the sum
   of the holding currents, each weighted by its node's ISF at that point through a CCVS, so
   every device's contribution is already its rate of time shift, and a device between two held
   nodes is counted once with the right sign.
#. **Combination.** For each noise generator, what lies at low frequency adds coherently over the
   cycle and what lies near the DCO's harmonics adds in power:
   S(f) = \|⟨s √C(x, f)⟩\|² + ⟨C(x, f_DCO)⟩ − \|⟨s √C(x, f_DCO)⟩\|², with s the sign of the
   device's effective ISF. The sign is taken as fixed through the part of the cycle where the
   device conducts, which gives an upper bound for flicker noise. The sources are the ring and
   splitter (thermal and flicker apart), the bias, and the DAC.
#. **Loop.** Each source becomes a seeded sequence of fractional frequency deviations, two values
   a reference cycle, by FFT synthesis of its density. The time-domain model runs 65 536 cycles
   after 2048 of settling with all sources and the RTL's quantisers together (``jitter_ps``),
   and once for each source alone (``jitter_<source>_ps``). A DCO source alone runs with an
   unquantised TDC and filter, and a quantiser alone without DCO noise. The error sequence's
   Welch density is integrated from 100 kHz to 25 MHz.

The parts do not add up to the total in power. The DCO noise walks the phase inside the TDC's
zero bin, where the loop sees no error, and that adds 5 to 10 ps in quadrature to the DCO
sources.
Left out of the estimate: the reference buffer, the TDC's own noise, the feedback divider, and
N = 16 and 20.

The ISF was checked once at tt, in a development run on the first bias: 2 µA of DC current into
``vtop`` raised the DCO by 0.153 %, or 763 A⁻¹ as a share of its frequency, where the mean
``vtop`` ISF of the kicks predicts 820 A⁻¹. The kicks therefore read about 7 % high there. At tt
on the schematics of the results below, kicks of 4 fC gave each node's mean and rms ISF within
7 % of those of 2 fC. The z-domain's 1 − H and the time-domain model agree to 1 % on a sinusoidal
DCO deviation at 0.4 and 3 MHz (``tests/test_model_zdomain.py``).

``benches/plot_phase_noise.py FOLDER`` draws the phase noise by source at the 600 MHz output
from a model run's ``phase_noise.npz``, the free-running DCO dotted and the loop's solid.

Results
-------

Runs of the ``model`` bench (``signoff sim signoff/thiquad.toml model --corner C``) on the
schematic netlists with estimated wire loads. The tt and ss runs are one pair made together and
the ff run is about 15 minutes older, on the same DCO, bias and TDC schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - TDC LSB (ps)
     - 31.07
     - 39.02
     - 23.75
   * - K at N = 16, 20, 24
     - 0.662, 0.458, 0.329
     - 0.414, 0.258, 0.154
     - 1.109, 0.770, 0.600
   * - K register from GAIN (× 1/256) at N = 16, 20, 24
     - 183, 116, 83
     - 108, 65, 39
     - 255, 191, 160
   * - Bandwidth at N = 16, 20, 24 (MHz)
     - 1.129, 1.225, 1.230
     - 1.192, 1.229, 1.227
     - 1.342, 1.249, 1.167
   * - Peaking at N = 16, 20, 24 (dB)
     - 1.546, 1.456, 1.450
     - 1.487, 1.453, 1.454
     - 1.354, 1.431, 1.508
   * - Jitter, total (ps rms)
     - 9.23
     - 10.95
     - 8.05
   * - Ring thermal, ring flicker (ps)
     - 1.41, 0.83
     - 1.39, 1.18
     - 1.47, 0.49
   * - Bias, DAC (ps)
     - 5.23, 1.94
     - 4.69, 1.65
     - 5.43, 2.29
   * - TDC, sigma-delta alone (ps)
     - 0.74, 2.50
     - 1.13, 0.91
     - 0.90, 3.83
   * - Cold start (µs)
     - 17.56
     - 21.60
     - 18.34
   * - Step settling (ns) / overshoot (ps)
     - 188 / 47.6
     - 234 / 23.1
     - 206 / 42.5
   * - Largest move by the fit's uncertainty, settling / overshoot (%)
     - 258 / 30.8
     - 5.2 / 12.7
     - 9.1 / 12.6
   * - CPU (s)
     - 434
     - 569
     - 511

Every bandwidth, peaking, jitter and cold-start figure meets its limit at these three corners,
and the jitter meets the 12 ps stretch goal too. The sf and fs corners were not run. At ff and
N = 16, K is 1.11, more than the 8-bit register holds, so GAIN leaves it at 255/256 and the loop
runs 11 % above its design gain. The fit's uncertainty moves the step figures by more than 20 %
at tt, for the reason given above.

The feedback and reference delays stay at their stand-ins (200 and 0 ps) in these runs, and so do
the skew step, the untrimmed skew and the detector offset. Most of the CPU time is the DCO bench
(124 to 261 s) and the TDC bench (87 to 112 s). The ISF transient and the frozen-point noise take
about 100 s, and the divider and bias benches about 90 s together.

The circuit fault ``tdc_stage_default_width`` leaves the two inverters of TDC stage 11 at W = 1 µm.
The code-8 bin then grows to 91 ps and the next one to 56 ps, and on a patched copy at tt the
model bench gave a jitter of 19.8 ps, which fails the jitter row.

.. image:: plots/phase_noise_ss.png
