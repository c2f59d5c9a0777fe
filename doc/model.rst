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
- the DCO frequency of a fine code is the band table's, linear inside the band. The model bench
  and the cold start take the line between each band's ends. The loop bench replaces the band
  that holds 1.2 GHz by the line through the DCO bench's three probes there, because the fine
  DAC bows 0.15 to 0.24 % above the band-end line near 1.2 GHz (the design failure note on the
  loop presets); its presets, its settling run and the model side of its agreement rows all use
  that line.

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
``model/stepmetrics.py`` measures them on the continuous feedback-edge error, aligned by reference
cycle from the step:

- the model's four runs are averaged cycle by cycle, and the comparison window ends 20 cycles after
  that mean trace's deepest point past zero (``stop_cycle``); the loop bench fixes this count from
  the model before its offset runs start, and every offset run stops there;
- settling time is the last entry into a band of a quarter of the step (±50 ps), placed between
  the last sample outside and the next one by linear interpolation, from the first sample, taken
  on each run inside the window and averaged over the four;
- overshoot is the largest excursion past zero, against the sign of the first error, of the mean
  of the four traces inside the window.

The undershoot stays within a picosecond of its minimum for several cycles while the modulator
moves each edge by 8 to 12 ps, so a turn judged run by run would fall anywhere along it. A window
fixed from the model and the mean of the aligned traces avoid that.

A run that ends outside the band or stops before the window's end, sample times that do not rise,
a value that is not finite, runs that start on both sides of zero, or fewer than two samples
raises, and so does an overshoot of zero on the transistor side, against which no relative error
can be taken. ``stepmetrics.compare_with_model`` runs the model from the settling runs' presets,
start error and offsets on the loop bench's fit and returns ``settle_error_pct`` and
``overshoot_error_pct`` (|model − transistor| / transistor), with the table that
``comparison_lines`` prints (each run and the two mean traces, model beside transistors, up to the
stop cycle).

The loop bench writes ``settling_setup.json`` beside its ``settling_*.txt`` runs: the presets, K,
the start error, the offsets, the stop cycle and the fit. ``make model CORNER=ff`` runs the model
bench at that corner and then ``benches/model_bench.py --step FOLDER --transistor FILE ...`` on
the loop folder of the last ``make signoff`` (``LOOP_RUNS`` names another), which prints the runs
it read, the same table and the same figures as the loop bench, and a line that compares the
loop bench's fit with the model bench's own at the preset codes. Without that file or its runs
the target stops with a message and a non-zero exit. The model bench alone prints the model's
four runs from its own presets as comment lines.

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
   code 128 and the divider's input load) run in one transient, and one of them gets 42 kicks of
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

The model bench's runs in the CI run of commit 335488d (``signoff run signoff/thiquad.toml`` on a
clean clone, two cores), on the schematic netlists with estimated wire loads. The jitter is an
estimate from simulated device noise and sensitivities, as the method above says.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - TDC LSB (ps)
     - 31.07
     - 39.02
     - 23.75
     - 31.80
     - 30.72
   * - K at N = 16, 20, 24
     - 0.661, 0.457, 0.329
     - 0.414, 0.258, 0.154
     - 1.109, 0.770, 0.600
     - 0.573, 0.400, 0.287
     - 0.694, 0.477, 0.340
   * - K register from GAIN (× 1/256) at N = 16, 20, 24
     - 171, 116, 83
     - 106, 65, 39
     - 255, 201, 146
     - 151, 102, 73
     - 177, 121, 87
   * - Bandwidth at N = 16, 20, 24 (MHz)
     - 1.201, 1.223, 1.230
     - 1.212, 1.229, 1.227
     - 1.342, 1.190, 1.271
     - 1.180, 1.216, 1.222
     - 1.217, 1.223, 1.212
   * - Peaking at N = 16, 20, 24 (dB)
     - 1.477, 1.458, 1.451
     - 1.467, 1.452, 1.454
     - 1.354, 1.484, 1.413
     - 1.496, 1.464, 1.458
     - 1.460, 1.458, 1.468
   * - Jitter, total (ps rms)
     - 9.17
     - 10.88
     - 7.76
     - 9.75
     - 8.90
   * - Ring thermal, ring flicker (ps)
     - 1.36, 0.75
     - 1.39, 1.20
     - 1.42, 0.48
     - 1.51, 0.68
     - 1.34, 0.79
   * - Bias, DAC (ps)
     - 5.11, 1.90
     - 4.68, 1.64
     - 5.13, 2.17
     - 6.08, 2.08
     - 4.73, 1.98
   * - TDC, sigma-delta alone (ps)
     - 1.19, 1.60
     - 0.41, 0.97
     - 0.45, 3.89
     - 1.11, 2.33
     - 0.87, 2.84
   * - Cold start, worst N (µs)
     - 20.12
     - 22.58
     - 16.84
     - 18.90
     - 18.14
   * - Step settling (ns) / overshoot (ps)
     - 655 / 55.3
     - 355 / 46.8
     - 222 / 38.9
     - 192 / 44.1
     - 203 / 31.4
   * - Largest move by the fit's uncertainty, settling / overshoot (%)
     - 43.1 / 7.6
     - 112.9 / 21.9
     - 9.0 / 30.7
     - 127.6 / 30.6
     - 8.5 / 35.9
   * - CPU (s)
     - 416
     - 388
     - 445
     - 392
     - 427

Every bandwidth, peaking, jitter and cold-start figure meets its limit at the five corners, and
the jitter meets the 12 ps stretch goal too; the worst are 1.180 MHz (sf), 1.496 dB (sf),
10.88 ps (ss) and 22.6 µs (ss). At ff and N = 16, K is 1.11, more than the 8-bit register holds,
so GAIN leaves it at 255/256 and the loop runs 11 % above its design gain; the acquisition gear
was halved for that gain (design failure notes), and before that the ff cold start took 77 µs
(``make model CORNER=ff`` on commit f49ca4c). The fit's uncertainty moves the step figures by more
than 20 % at tt, ss and sf, for the reason given above.

The feedback and reference delays stay at their stand-ins (200 and 0 ps) in these runs, and so do
the skew step, the untrimmed skew and the detector offset, and the fitted period jitter. In the
``make model CORNER=ff`` run on commit f49ca4c (583 CPU-seconds, with other runs on the machine),
read from the times of its logs, the DCO fit took about 110 s, the TDC walk about 205 s, the ISF
transient about 180 s, and the divider, bias, cold-start and frozen-point runs the rest.

The circuit fault ``tdc_stage_default_width`` leaves the two inverters of TDC stage 11 at W = 1 µm.
The code-8 bin then grows to 91 ps and the next one to 56 ps. On a patched copy of commit
f49ca4c (the same DCO, bias and TDC schematics as now) the model bench at tt gave a jitter of
20.2 ps, which fails the jitter row. Its sources taken one at a time add to about 6 ps in
quadrature (bias 5.0 ps, quantisation 1.7 ps), so most of the total comes from the time-domain
run with the wide bin and all sources together; that part was not broken down further; the fitted LSB read 36.3 ps.
That run took 513 CPU-seconds and was made outside CI. In CI the fault is aimed at the TDC
bench's own row, ``tdc_dnl``, which it fails with a largest bin error of 1.5 LSB at tt, at a
fifth of the model bench's cost.

.. image:: plots/phase_noise_ss.png
