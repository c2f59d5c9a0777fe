Loop model
==========

The loop model is a sampled model of the PLL at one reference cycle a step. It is fitted afresh
at each corner to that corner's block benches, and it gives the specification's model rows
(bandwidth, peaking, jitter and cold start) and the model side of the two agreement rows. It
lives in ``model/`` and runs in the ``model`` command bench (``benches/model_bench.py``).

Loop equations
--------------

Phases are in TDC LSB and codes in fine codes. The TDC decides on the reference's rising edge,
which is the logic clock's falling edge, and the logic registers its code on the next rising edge
before any arithmetic. The fine code computed from sample k is driven to the DCO one logic cycle
later, 1.5 reference cycles after reference edge k. The integral term is registered once more on
its way into the integrator, so it reaches the DCO 3.5 cycles after its reference edge. With d[k]
the code applied half a cycle after reference edge k, feedback edge k+1 sees half a cycle of the
old code and half of the new one:

.. code-block:: text

   X[k+1] = X[k] - (K/2) (d[k] + d[k-1])       K = s T_ref / LSB
   d[k]   = C(z) (X[k] - R[k]) - (1 - z^-1) q[k]
   C(z)   = kp z^-1 + ki z^-3 / (1 - z^-1)

Here s is the fractional DCO change of one fine code and q the sigma-delta's quantisation error.
The modulator dithers the unclamped sum of the integrator and the proportional term and clamps
only the code. The two delays of C(z) are the latencies of the two paths less half a cycle;
``zdomain.Latency`` holds them (1.5 and 3.5 cycles, against 0.5 and 1.5 before the logic was
pipelined). With the open-loop gain G(z) = (K/2)(1 + z^-1) C(z) / (z - 1), the reference phase
and the TDC's quantisation reach the output through H = G / (1 + G), and the free-running DCO
phase through 1 - H. ``model/zdomain.py`` holds these transfer functions and finds the −3 dB
point and the peaking of H on a 20 000-point grid up to the Nyquist rate. It raises for an
unstable loop and for one whose H never falls to −3 dB.

The coefficients are those of ``rtl/gain_scale.sv``: with K held as K × 256 in an 8-bit
register, kp = ⌊22 · 2^16 / (256 K)⌋ and ki = ⌊15 · 2^11 / (256 K)⌋ in fine codes per LSB with
16 fractional bits, so K·kp = 22/256 and K·ki = 15/8192 when K is measured exactly. GAIN's error
in K scales the loop gain by its reciprocal, since a K read 40 % low leaves 1/0.6 of the design
gain:

.. list-table::
   :header-rows: 1

   * - K read by GAIN against the plant's
     - −40 %
     - 0
     - +35 %
   * - Bandwidth (MHz)
     - 1.82
     - 1.00
     - 0.75
   * - Peaking (dB)
     - 1.06
     - 1.51
     - 1.85

Both rows hold while GAIN reads K from 44 % low to 44 % high, as long as the read fits the
register (at ff and N = 16 the plant's K is above 255/256, GAIN holds the register there, and the
loop runs above its design gain). Latency raises bandwidth and peaking at fixed coefficients:
with the earlier α = 28/256 and β = 13/4096, the update of the unpipelined logic gives 1.21 MHz
and 1.47 dB, and the same update delayed by one and by two whole cycles gives 1.40 and 1.64 MHz
and 1.63 and 1.85 dB; delayed by one cycle, a K read 40 % low gives 2.72 MHz. That is why the
coefficients were lowered with the pipeline. ``tests/test_model_zdomain.py``
checks these figures.

Time-domain model
-----------------

``model/timedomain.py`` steps the loop one reference cycle at a time as the RTL computes it in
TRACK and LOCK:

- the DCO phase is tracked at the code updates, and the frequency is constant between them, so
  the feedback edge's time follows exactly from the phase;
- the TDC count is the number of fitted thresholds below the stop-minus-start delay, with
  saturation at 0 and 16, and a saturated sample takes the sign of the cycle difference from two
  samples earlier (the synchroniser), once the detector's baseline has been taken over the first
  four samples;
- the PI filter and the sigma-delta use the RTL's integer arithmetic and pipeline, clamps
  included: kp times sample k reaches the code applied 1.5 cycles after its reference edge, and
  ki times it the codes from 3.5 cycles on.
- the DCO frequency of a fine code is the band table's, linear inside the band. The model bench
  and the cold start take the line between each band's ends. The loop bench replaces the band
  that holds 1.2 GHz by the line through the DCO bench's three probes there, because the fine
  DAC bows 0.15 to 0.24 % above the band-end line near 1.2 GHz (the design failure note on the
  loop presets); its presets, its settling run and the model side of its agreement rows all use
  that line.

The filter, its pipeline and the sigma-delta are ``timedomain.LoopFilter``, one update a logic
clock edge. Before anything else the model bench runs the RTL in Icarus from ``start_at_track``
on a fixed sequence of 148 unsaturated TDC counts (``model/pipeline_case.py``: a run of −7
errors that holds the code at 0, 100 random errors and a run of +7), and fails unless the fine
code after every logic clock edge in TRACK, from the edge that loads the presets on, equals
``LoopFilter``'s for the same errors. The check takes about a CPU-second, and a logic whose
latency, clamps or modulator differ from the model's fails it.

A run starts as ``start_at_track`` does. The edge that loads the presets, half a cycle after the
first sample, drives the preset fine code, puts the integrator at the preset with its fraction
and clears the sigma-delta's residue; the first sample's code follows one cycle later. BAND, FREQ, GAIN and TRIM are not modelled here. The cold start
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
margin to 0.7 or 2.0 MHz and ``peaking_db`` the largest, and each N is printed as well. The bench
fails when the kp and ki that the logic holds are not the model's scaling of its K and coefficient
registers, so a change of the logic's scaling cannot pass unseen.

The same figures with GAIN's K off by −40 % and +35 % (the plant's K at each N times 0.6 and 1.35,
rounded and held in the register as GAIN would hold it, with the logic's coefficient registers)
are printed as ``bw_mhz_kerr_m40``, ``peaking_db_kerr_m40``, ``bw_mhz_kerr_p35`` and
``peaking_db_kerr_p35``, the worst over the three ratios. ``k_error_low_pct`` and
``k_error_high_pct`` give the narrowest range of GAIN's error over the three ratios inside which
both rows still hold, found in steps of 0.5 % out to ±90 %. These figures are printed, not judged
by a row.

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
start error, offsets and first sample on the loop bench's fit and returns ``settle_error_pct`` and
``overshoot_error_pct`` (|model − transistor| / transistor), with the table that
``comparison_lines`` prints (each run and the two mean traces, model beside transistors, up to the
stop cycle).

The settling deck enters TRACK with the presets on a boot edge one edge before the reference's
first, and the TDC code registered on that edge (+7 in every run so far) is the first sample the
logic's first update acts on, through the proportional path at once and the integrator two
updates later. The logic prints it as ``pipeline sample``, and the model's filter starts from it
(``LoopFilter(load_sample=...)``: the edge that loads the presets is then its first update). The
model bench's own step loads the presets on the edge of its first sample, with an empty pipeline.

The loop bench writes ``settling_setup.json`` beside its ``settling_*.txt`` runs: the presets, K,
the start error, the offsets, the first sample (``pipeline_sample``), the stop cycle and the fit. ``make model CORNER=ff`` runs the model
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
moved by a share of a fine step, from the model of the unpipelined logic (half-cycle update,
α = 28/256, β = 13/4096) and not yet made again for the pipelined one:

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
estimate from simulated device noise and sensitivities, as the method above says. These runs
model the unpipelined logic (half-cycle update, α = 28/256 and β = 13/4096).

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

With the pipelined logic of commit 97f71d3, the model bench at tt and ss (``signoff sim
signoff/thiquad.toml model``, outside CI, schematic netlists with the extracted divider) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - K register from GAIN (× 1/256) at N = 16, 20, 24
     - 170, 119, 83
     - 108, 66, 39
   * - Bandwidth at N = 16, 20, 24 (MHz)
     - 0.996, 0.983, 1.014
     - 0.980, 0.998, 1.013
   * - Peaking at N = 16, 20, 24 (dB)
     - 1.506, 1.524, 1.493
     - 1.526, 1.508, 1.494
   * - K read 40 % low: bandwidth (MHz), peaking (dB)
     - 1.829, 1.068
     - 1.803, 1.071
   * - K read 35 % high: bandwidth (MHz), peaking (dB)
     - 0.744, 1.854
     - 0.746, 1.852
   * - GAIN error over which both rows hold
     - −43.5 to +44.0 %
     - −43.0 to +44.5 %
   * - Jitter, total (ps rms)
     - 9.58
     - 10.91
   * - Bias, DAC, ring thermal, ring flicker (ps)
     - 6.22, 2.29, 1.67, 0.82
     - 5.64, 1.96, 1.68, 1.49
   * - Cold start, worst N (µs)
     - 21.12
     - 22.46
   * - Step settling (ns) / overshoot (ps)
     - 1120 / 69.3
     - 1152 / 57.2
   * - CPU (s)
     - 283
     - 278

The logic's fine code matched the model's at all 151 updates of the pipeline check at both
corners. Against the unpipelined loop the bandwidth falls from about 1.2 to 1.0 MHz, so the
jitter's bias share rises (5.11 to 6.22 ps at tt) and the phase step settles later.

The circuit fault ``tdc_stage_default_width`` leaves the two inverters of TDC stage 11 at W = 1 µm.
The code-8 bin then grows to 91 ps and the next one to 56 ps, and the fitted LSB reads 36.3 ps at
tt. Two fault entries plant it. ``tdc_stage_default_width`` is judged on the TDC bench's own row,
``tdc_dnl``, which it fails with a largest bin error of 1.5 LSB at tt. ``tdc_stage_default_width_jitter``
is judged on the jitter row, so it runs the whole model bench at the five corners, since signoff
tells a bench its corner but not the row that is wanted. On a patched copy with the pipelined
logic of commit 97f71d3, the model bench at tt (``signoff sim``, schematic netlists with the extracted divider) gave
a jitter of 18.2 ps against 15 ps, where the same bench without the slip gave 9.6 ps, in 289
CPU-seconds. The sources taken one at a time stay near their values without the slip (bias 6.0
ps, quantisation 1.6 ps). Run again from that bench's fit and noise with all the DCO sources
together, the loop gives 18.2 ps with the fitted TDC and 6.9 ps with an unquantised one, and an
unquantised code changes the first by 0.2 ps: inside the 91 ps zero bin the DCO's noise wanders with no
correction from the loop. On the unpipelined loop the same slip gave 20.2 ps at tt.

.. image:: plots/phase_noise_ss.png
