Real-number model
=================

The model (model/ilcm_model.sv) describes the whole IP in real-number SystemVerilog for Verilator with ``--timing``. It advances from event to event: reference edges, ring half-cycles, divider toggles and changes of its inputs. Between events the ring's phase and the filter's voltages are integrated exactly, so the time step plays no part in the result. Its parameters are fitted at each corner to block simulations of the schematic made by the model bench, and the logic bench closes its loops around it.

Ports
-----

The digital ports are those of the analog top circuits/ilcm.sp. The bench controls and observations are the model's own.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - en
     - in
     - bias on; with en low the ring stops and the detector is off
   * - band[5:0]
     - in
     - band code, a higher code is slower
   * - strength[2:0], inj_en
     - in
     - injection strength; code 0 or inj_en low injects nothing
   * - ratio[1:0]
     - in
     - 0 to 3 give N = 3 to 6 (600 to 1200 MHz)
   * - ipd_code[1:0]
     - in
     - detector current
   * - pd_en
     - in
     - detector output on; low holds Vctrl
   * - preset
     - in
     - filter held at vmid
   * - div_sync
     - in
     - divider restarted on every rising-edge pulse while high
   * - clk_en
     - in
     - clk_out enabled, taken while the ring is low
   * - ref_clk
     - out
     - the 100 MHz reference
   * - div_out, slip
     - out
     - divider output and slip flag
   * - clk_out
     - out
     - ring output
   * - drift
     - in (real)
     - fractional shift of the free-running ring, for temperature drift and loop-gain tests
   * - ref_run
     - in
     - reference running; a stop delays every later edge by its length, so a short stop is a phase step
   * - supply_step
     - in (real)
     - supply deviation in volts
   * - vctrl
     - out (real)
     - control voltage in volts, against vss
   * - offset
     - out (real)
     - injection point's offset from the centred point halfway through the last pulse, seconds, positive when the ring is late
   * - frequency
     - out (real)
     - the ring's present free-running frequency in hertz

The parameter file is named by the plusarg ``+params=FILE``. Each line holds ``name = value``, and lines starting with ``#`` are comments. A missing file, an unreadable line or a missing name stops the simulation with a fatal error, as does a value outside its physical range.

Equations
---------

Reference and pulses. The reference runs at f_ref = 100 MHz and both of its edges make a pulse, so pulses come every T_p = 5 ns while ref_run is high.

Ring. The free-running frequency is

   f = F(band) · T(V − s) · (1 + p s) · (1 + d)

where V is Vctrl, s the supply step, p the pushing and d the drift. F(band) is the frequency at vmid. Between measured bands its period is interpolated linearly in the code, as equal bank units add capacitance linearly. T(V) = 1 + k1 x + k2 x² + k3 x³ with x = V − vmid, held at the ends of the fitted range (vmid ± 0.3 V) outside it. The filter returns to vdd, so a supply step moves Vctrl with it and V − s stays where the filter holds it.

Injection. Between pulses the ring's phase θ (in cycles, zero at the centred point) grows by (f − N · 2 f_ref) T_p. During a pulse Adler's equation is taken to hold at the rate that gives the pulse its share of the lock range, which integrates to

   tan(π θ⁺) = tan(π θ⁻) · exp(−a),   a = 2π Δf_L T_p = π Δf_L / f_ref

For a small a this is Adler's sin θ = Δf / Δf_L. Unlike a sine map with the same small-signal pull, it never carries the phase past the centred point, which matters at strength 7 where a is above 2. The offset port is updated after half the pull. The offset once the pulse has acted in full is kept as well (offset_after, read by hierarchy), because that is how the fit and the agreement bench read the transistors. The one-sided lock range is Δf_L = ℓ_N · g(strength) · N · 2 f_ref, with g = strength / 4 for codes 1 to 6 and the measured ratio for code 7.

Rising- and falling-edge pulses do not pull equally on transistors, so the mean pull a is split between them by the fitted ratio ρ_N of the falling-edge pull to the rising-edge one:

   a_rise = 2 a / (1 + ρ_N),   a_fall = 2 a ρ_N / (1 + ρ_N)

A pair of pulses pulls by 2 a, so the lock range and the loop gain keep the mean.

Detector. The XOR of the reference and div_out drives ±I_pd(code) into the filter, negative while the XOR is high, which lowers Vctrl and speeds the ring up. Its average gain is K_pd = 2 I_pd / π. A detector whose measured sign is reversed gets the opposite sign, and the loop is then unstable in the model as in the circuit. A change of code from a to b adds

.. math::

   i_{ab}(t) = \frac{Q_f}{\tau_f} e^{-t/\tau_f} + \frac{Q_s}{\tau_s} e^{-t/\tau_s}

to the detector's current, with a fast and a slow charge and time constant fitted for each ordered pair of codes, because the detector's output mirror and its working-point trim re-settle to the new DAC current for about 200 ns. While pd_en is low nothing reaches ipd, and after it rises the remainder does.

Filter. C1 in series with Rz, and R3 into C3, all returned to vdd. With i the detector current the state (v1, v3) across C1 and C3 obeys

   dv1/dt = (v3 − v1 + R3 i) / ((Rz + R3) C1),   dv3/dt = (v1 − v3 + Rz i) / ((Rz + R3) C3)

whose matrix has the eigenvalues 0 and −(1/C1 + 1/C3)/(Rz + R3). The solution over each interval of constant current is exact. While preset is high both capacitors hold vmid. Their voltages are held within the rails, because the detector cannot drive its output past them.

Divider. div_out toggles every N ring cycles, on falling crossings for odd N. A rising-edge pulse with div_sync high forces div_out low and puts its next rise N/2 ring cycles after the pulse. At every other rising-edge pulse the divider compares its count with the restart count, and slip is set for the following reference period when they differ by a ring cycle or more.

Loop. With injection holding, the loop gain is

::

   L(s) = K_pd · 2π f_ref · dt/dV · Z(s) · H_inj(s),   dt/dV = |K_v| / (2π f Δf_L)

where Z is the filter's transimpedance to Vctrl and H_inj the lag of the pulse-by-pulse pull. The model bench does not use this formula for its figures. It measures L in the model itself and prints the formula's crossover in its log as a check.

Assertions
----------

The model stops with a fatal error on a parameter outside its range, a band table that is not slower at every higher code, a negative or missing detector current, a free-running frequency that is not positive, a filter state that is not a number, and time running backwards. A Vctrl outside the fitted range is reported once and held at the range's end.

Fitted parameters
-----------------

benches/model.py measures the blocks at its corner through the corner's header and netlist (model/fit.py) and writes one parameter file. The committed sets tests/cases/model_tt.params, model_ss_hot.params and model_ff_cold.params are generated by ``make model-params``.

.. list-table::
   :header-rows: 1

   * - parameters
     - simulation
     - fit
   * - vmid
     - operating point of the bias cell
     - read directly
   * - bank_hz_CODE
     - ring, outbuf and bias free-running at vmid in one ngspice session, bands 0, 32 and 63, then the band nearest each output, each from its own operating point
     - measured frequencies, one a band
   * - tuning_linear, tuning_square, tuning_cubic, tuning_low, tuning_high
     - the 1200 MHz band at vmid, vmid ± 0.05 V, vmid ± 0.3 V, 0.4 V and 1.4 V in one transient
     - least squares of a cubic through 1 at vmid; the range is the ring bench's 0.4 to 1.4 V
   * - pushing
     - the same band with supply and Vctrl raised 20 mV
     - fractional change per volt, after 16 ring cycles at the new supply
   * - lock_fraction_n6, fall_pull_ratio_n6
     - ring, injector, outbuf, bias and pulsegen at 1200 MHz, strength 4, in the band that the search picks for 1200 MHz at the Vctrl that the tuning law gives for it. The pulses' harmonic is set 1 % below and above the free-running ring (15 ns each), then on it for 10 ns, and the reference is stepped by 100 ps and back (15 ns each), so that one step lands first on a rising-edge pulse and the other on a falling-edge one
     - a pull and a centred offset for rising- and for falling-edge pulses, fitted to the injection map over every pair of successive pulses; ℓ = a f_ref / (π f) with a the mean pull, and ρ the ratio of the two pulls
   * - lock_fraction_n3, fall_pull_ratio_n3, lock_strength7
     - the same at 600 MHz, first at strength 7 with the harmonic 3 % above, below and above (10, 15 and 15 ns), then at strength 4 as at 1200 MHz (20, 20, 10, 15 and 15 ns)
     - as at 1200 MHz; strength 7 gets one pull for both edges, and lock_strength7 is the ratio of the mean pulls
   * - lock_fraction_n4, n5, fall_pull_ratio_n4, n5
     - the pulse width from the same runs
     - ℓ_N = sin(π w f_N) / f_N · A f_N^k, with A and k through the two measured outputs; ρ linear in the output frequency between them
   * - detector_current0 to 3, detector_sign
     - detector and bias at their operating points with the inputs held in each XOR state, output at vmid
     - half the difference of the two currents, and its sign
   * - detector_step_A_B_charge_fast, _time_fast, _charge_slow, _time_slow
     - detector and bias with the output held at vmid and the inputs at quadrature through 200 ohm with the replica's edge, the code stepped through every ordered pair of codes in one run
     - two exponentials fitted by least squares to the charge of each reference period less the new steady current
   * - c1, rz, r3, c3
     - AC analysis of the filter at ipd, with the ring's control input as its load
     - R3 C3 from the transfer to vctrl, then C1, C3 and Rz C1 by least squares on the admittance
   * - vdd, reference_hz, filter_to_supply
     - the corner, the reference and the filter's ports
     - read directly

Model bench
-----------

The model bench fits the parameters, builds the model and its bench (model/model_bench.sv), and runs the following sequence.

1. Start-up at 1200 MHz: band search at vmid over the model's frequency output, then acquisition cycle by cycle as the logic's sequencer runs it: LOAD for 16 reference cycles with the band, strength 7 and the ratio's detector code and the loop open, div_sync for one period from a falling edge, the preset released and the detector enabled 20 cycles after the load, and at 148 cycles the step to strength 4.
2. At each ratio, from 1200 MHz down: the loop gain with a sine of 0.1 % on drift, broken at the ring's frequency, L = −r / (r + d), where r is the share of the ring's fractional frequency that comes from Vctrl. The period is searched for a loop gain of magnitude 1, and the phase margin is 180° + arg L there. Then a supply step of 20 mV with a 1 ns edge, up and back down.
3. All 12 ratio changes once (an Euler circuit), and 600 to 1200 MHz and back after a drift of +10 % and −10 % ramped at 0.1 % a 400 ns step. A change writes the new ratio and the band whose residual best matches the active one, keeps Vctrl, and runs the acquisition without the preset. The settling error is the largest distance from the final phase over the pulses from 2 µs to 6 µs after the change, and the final phase is the mean over 6 to 8 µs, at the nominal strength that the sequencer steps to 1.48 µs after the change.
4. With MODEL_EXTREMES=1 (``make model-extremes``, outside the sign-off because the bench has no CPU time to spare), the drift between the temperature and supply extremes that the corners pair (125 °C at 1.71 V and −40 °C at 1.89 V), for a table calibrated at one and a ring run at the other. The fit runs the 1200 and 600 MHz bands at vmid at the other extreme, with Vctrl moved by the supply difference as the filter moves it, or at both extremes at tt. The larger drift of the two bands is ramped in at 0.1 % a 400 ns step, lock is checked over 64 pulses at 600 MHz, and 600 to 1200 MHz and back are run with the table from before the drift. The model keeps its own corner's tuning law there.
5. The jitter budget (model/jitter.py) with each ratio's band, Vctrl, lock range, K_v and bandwidth.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - meaning
   * - bandwidth_mhz (and bandwidth_OUTPUT_mhz)
     - tracking_bandwidth
     - unity-gain frequency at each ratio, nan when the loop does not hold lock
   * - phase_margin_deg (and phase_margin_OUTPUT_deg)
     - phase_margin
     - phase margin at each ratio
   * - settle_error_ps (and settle_FROM_TO_ps)
     - ratio_settling
     - the settling error of each change, nan when the divider slipped after 2 µs
   * - supply_step_locked
     - supply_step_lock (project row)
     - 1 when every ratio holds lock through the supply steps, with no slip and the injection point within a quarter ring period
   * - jitter_ps
     - jitter, jitter_stretch
     - integrated jitter at 1.2 GHz, an estimate
   * - extreme_drift0_pct and extreme_drift1_pct
     -
     - drift of the ring between the extremes, calibrated at one and run at the other
   * - extreme_settle_error_ps (and extreme_INDEX_settle_FROM_TO_ps), extreme_INDEX_locked
     -
     - settling error of the changes after that drift, nan when lock was lost before them or the divider slipped

Reading the injection point
---------------------------

The fit and the agreement bench read the ring's offset from a pulse at the ring crossing nearest one ring period after the pulse centre, less that centre, folded into one period. By then the pulse has acted in full. The crossing nearest the pulse centre itself has seen only the part of the pulse before it, which is less the further the ring is off, so it read a 100 ps step at 600 MHz as almost unpulled at the first pulse and the steady offsets of a detuned ring as too far apart.

In each injection run the pulses' harmonic is set a fraction above or below the free-running ring, segment by segment, and at strength 4 the reference is then stepped by 100 ps and back. The injection map with a pull and a centred offset for each edge is fitted by least squares to every pair of successive pulses in the segments that follow a segment of the same strength, so the segments need not reach a steady offset. A step joins its segment to the one before, with the step in the drift of the pair across it. The first segment of a run and a segment after a change of strength are left out, because the ring's common mode moves for some pulses after either. The centred offsets include the ring's own frequency error in the run, which cannot be told from them.

The injection runs take 40 time steps a ring cycle, as the loop decks do. At 16 steps the pull at 600 MHz came out about 20 % stronger and the centred offset 60 ps away (tt), for about the same CPU time. Each output is injected in the band that the model's search picks for it, at the Vctrl that the tuning law gives for the output, because the pull follows the band's capacitance and the pulses' harmonic at the ring's frequency.

Agreement bench
---------------

The agreement bench repeats the fit, with the injection measured at 600 MHz only and without the bands of 800 and 1000 MHz, because nothing else is compared, and then drives a 100 ps reference phase step at 600 MHz into the model and into the transistor loop. The transistor loop (circuits/ilcm.sp whole, with the tile load) starts without an operating point, because at ff_cold gmin and source stepping fail on the whole top and the fallback transient cost about 35 s a run. Its nodes start from the initial solution of the fit's injection run at 600 MHz (bias, pulsegen, ring and outbuf), from the operating point of bias, detector and filter with pd_en low and the filter at the fit's Vctrl, and from the divider's own DC state. Every node that a source drives needs its level as well, because a supply left at zero under uic charges every capacitor to it in the first step. The ring's start imbalance and the filter are held by the bench's transconductors. The loop starts in the fit's band, and after a pre-run of 20 ns one secant step trims the held Vctrl until the ring free-runs at 600 MHz in the whole top. The first reference edge puts the ring at the fit's centred offset. The divider is restarted on the first rising-edge pulse and then counts freely, as in lock. The detector is enabled 2.5 ns after the first edge while the filter is still held. The filter is released at the first point from 7.5 ns after the first edge that lies midway between a div_out edge and the next ref_pd edge, where the 200 MHz ripple on C1 passes its mean (about 9.3 ns after the first edge). The step moves every edge from the rising edge 30 ns after the first one, so that the first moved pulse is a rising-edge one, and the run stops three ring periods after the fourth pulse after the step. The runs use the KLU solver.

The loop is not at rest when the step comes. It moves by 8 to 17 ps a pulse after its release, so it runs twice, with the step and without it. The error at each pulse is the stepped run's offset less the other run's, and the two runs must agree within 1 ps before the step. Both start from the same levels, so they are identical until the step. The model is started up as the logic starts it, at 600 MHz, and stepped by stopping its reference for 100 ps after a falling edge. Its error is taken against the mean of the last two pulses before the step. error_pct is the larger of the largest relative difference of the errors over the first four pulses, relative to the transistors', and the relative difference of the recovery per pulse fitted to them. The agreement bench does not run the jitter budget, which no figure of it needs. It logs the CPU seconds of each ngspice session and of all its finished runs.

Frequency step
--------------

``make agreement-frequency`` runs the 0.5 % frequency step of the agreement at tt (benches/frequency_step.toml, outside the sign-off). The transistor loop starts as for the phase step, except that the filter is released 7.5 ns after the first edge, and runs until the loop bench's own settling test holds (two spans of 100 ns whose mean offsets agree within 1 ps). The reference's rate then rises by 0.5 % from a rising edge on, and the loop runs until the test holds again or for 4 µs. The model makes the same step once it has settled. Each side's error is its offset less its mean over the last 100 ns before the step. error_pct is the largest relative difference, against the transistors, of the error at each of the first eight pulses, of the peak error and of the time constant of the recovery from the peak. That is fitted to the logarithm of each side's distance from its settled error (its mean over the last 100 ns), down to a quarter of the distance at the peak.

Results
-------

Figures are from the model fitted at each corner by the model bench in the runs that gave the committed parameter sets (``make model-params`` on 2026-12-23 on the final circuit, the working tree of commit 2454110, drawn ring extracted, the other blocks as schematics), and from the agreement bench in the sign-off run named in the README, on the same circuit files. The model bench's figures in that sign-off run are the same. Jitter is an estimate. The lock ranges are those of the fitted mean pull, a f_ref / (π f), and stand for the injection bench's only through Adler's equation.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - lock range at 1200 MHz, strength 4
     -
     - 1.56 %
     - 2.16 %
     - 1.59 %
   * - lock range at 600 MHz, strength 4 and 7
     -
     - 2.01 %, 3.18 %
     - 2.91 %, 3.38 %
     - 1.91 %, 3.95 %
   * - falling- over rising-edge pull, 1200 and 600 MHz
     -
     - 1.30, 1.20
     - 1.13, 1.25
     - 1.31, 0.78
   * - bandwidth_mhz, 600 to 1200 MHz
     - 0.5 to 3
     - 1.54 to 1.95
     - 0.90 to 1.26
     - 2.07 to 2.38
   * - phase_margin_deg
     - at least 50
     - 79.0 to 79.9
     - 83.5 to 84.5
     - 75.7 to 78.2
   * - settle_error_ps, 19 changes
     - at most 20
     - at most 0.01
     - at most 0.23
     - at most 0.02
   * - supply_step_locked
     - 1
     - 1
     - 1
     - 1
   * - peak offset through the supply step, 1200 to 600 MHz (ps)
     -
     - 137 to 194
     - 24 to 35
     - 198 to 273
   * - jitter_ps (estimate)
     - at most 8
     - 4.24
     - 1.67
     - 4.37
   * - error_pct (agreement)
     - at most 20
     - 276
     - 64.8
     - 190
   * - errors at the first four pulses after the step, model (ps)
     -
     - −71.2, −46.9, −32.2, −19.8
     - −61.9, −33.5, −20.0, −10.1
     - −67.8, −50.3, −32.5, −22.2
   * - the same, transistors (ps)
     -
     - −55.5, −20.9, −11.5, −5.3
     - −58.7, −30.0, −12.1, −8.6
     - −58.5, −27.7, −22.8, −7.6
   * - fitted recovery a pulse, model and transistors
     -
     - 0.660, 0.401
     - 0.550, 0.496
     - 0.705, 0.516
   * - CPU of the agreement bench's finished runs, minutes
     - 3.5
     - 2.86
     - 2.51
     - 3.35

At ff_cold the model holds lock at every ratio through the 20 mV supply step, but the injection point reaches 198 to 208 ps at 1200 MHz, about a quarter of a ring period, and up to 273 ps at 600 MHz, because the fitted pushing there (1.07 % per 10 mV) moves the ring by more than its fitted lock range (1.59 %). The agreement misses at every corner, where the transistor loop recovers 0.40 to 0.52 of the error a pulse against the model's 0.55 to 0.70, and stands on the pending list (model_agreement).

Earlier agreement runs on the schematic ring, from the same start from node levels with one trim step, in runs at a load of about 5 on 8 cores, met the row at each corner (6.8, 9.8 and 7.5 %). In those runs the third pulse set error_pct at tt, the second at ff_cold and the fourth at ss_hot. The transistor errors depend on the start, because the loop moves by 8 to 17 ps a pulse when the step comes. A second pair of runs at each corner with the first edge 1 ps later (and at tt Vctrl 0.03 mV higher) gave −75.5, −51.5, −33.4 and −16.6 ps at tt (error_pct 34.3 %) and −73.2, −57.8, −34.6 and −22.6 ps at ff_cold (11.4 %). The fourth pulse at tt was therefore good to no better than about 7 ps.

In the agreement at tt each transistor run takes 70 to 93 CPU seconds and at ff_cold 101 to 117, against 140 to 217 with an operating point and two trim steps. The block simulations and the fit take about 160 s at tt and 225 s at ff_cold, so the agreement at ff_cold stays over its share even with both runs cut further. The model bench at ff_cold spends 115 and 149 s in the injection runs and 98 s in the jitter budget when the machine is loaded.

Drift between the extremes
--------------------------

``make model-extremes`` runs the model bench with MODEL_EXTREMES=1 at each corner. The drift is the larger of the 1200 and 600 MHz bands', and the 600 MHz band drifts more at every corner (model, schematic). The table comes from a run made while vmid was half the supply, and the target has not been run since vmid follows the PMOS threshold.

.. list-table::
   :header-rows: 1

   * - corner
     - calibrated at
     - run at
     - drift
     - lock
     - Vctrl
     - 600 to 1200 MHz and back (ps)
   * - tt
     - 125 °C, 1.71 V
     - −40 °C, 1.89 V
     - −22.0 %
     - held
     - 0.52 V
     - 0.05, 0.03
   * - tt
     - −40 °C, 1.89 V
     - 125 °C, 1.71 V
     - +28.2 %
     - lost
     - 1.45 V
     - nan, nan
   * - ss_hot
     - 125 °C, 1.71 V
     - −40 °C, 1.89 V
     - −22.0 %
     - held
     - 0.43 V
     - 0.12, 0.02
   * - ff_cold
     - −40 °C, 1.89 V
     - 125 °C, 1.71 V
     - +23.4 %
     - lost
     - 1.55 V
     - nan, nan

A ring calibrated cold at the high supply and run hot at the low one runs 23 to 28 % fast, and the loop drives Vctrl past 1.4 V, the end of the range that the ring bench covers and the model's tuning law holds, before it has absorbed the drift. Lock is then lost, and the logic's search after a loss of lock has to recalibrate. The other way, the loop holds lock with Vctrl between 0.43 and 0.52 V. The specification sets no limit on a drift after calibration, so these figures gate nothing.

Frequency step results
----------------------

``make agreement-frequency`` was run once at tt (model fitted to the schematic, transistor loop on the schematic), with the earlier start from an operating point, two trim steps and the filter released 10 ns after the first edge. It has not been run with the start from node levels. The transistor loop passed its settling test 444 ns after the first edge, with the injection point 33.0 ps from the fit's centred point, and the reference's rate rose by 0.5 % from 458.6 ns. The test held again at 944 ns. The transistor session took 35,052 time points and 22 minutes of one core, and the whole bench 24.5 minutes.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - transistors
   * - errors at the first eight pulses (ps)
     - 18.4, 29.0, 39.5, 42.6, 48.6, 47.6, 51.1, 48.0
     - 18.2, 31.2, 40.1, 44.8, 49.9, 54.3, 51.9, 52.6
   * - peak error (ps)
     - 51.1
     - 56.5
   * - time constant of the recovery (ns)
     - 89.4
     - 70.4
   * - settled error after the step (ps)
     - +0.5
     - −10.1
   * - error_pct
     - 26.9
     -

The pull-in over the first pulses agrees within 12 %, and the peak within 10 %. The transistor loop recovers about 1.27 times faster than the model, so its loop gain at 600 MHz is about that much above the model's 1.54 MHz. At ff_cold, where the model puts the 600 MHz bandwidth at 2.58 MHz, the same ratio would pass the specification's 3 MHz. The transistor loop also settles 10 ps from where it was before the step. A likely cause, not checked by a run, is that the delays of the reference and divided paths stay fixed while the period changes, which moves the detector's null against the injection point, whereas the model's timing scales with the period. Both differences are open.
