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

Detector. The XOR of the reference and div_out drives ±I_pd(code) into the filter, negative while the XOR is high, which lowers Vctrl and speeds the ring up. Its average gain is K_pd = 2 I_pd / π. A detector whose measured sign is reversed gets the opposite sign, and the loop is then unstable in the model as in the circuit.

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
   * - tuning_linear, tuning_square, tuning_cubic
     - the 1200 MHz band at vmid, vmid ± 0.05 V and vmid ± 0.3 V in one transient
     - least squares of a cubic through 1 at vmid
   * - pushing
     - the same band with supply and Vctrl raised 20 mV
     - fractional change per volt, after 16 ring cycles at the new supply
   * - lock_fraction_n6
     - ring, injector, outbuf, bias and pulsegen at 1200 MHz, strength 4, the pulses' harmonic 1 % below, above and below the free-running ring (15 ns each)
     - a and the centred offset fitted to the injection map over every pair of successive pulses, ℓ = a f_ref / (π f)
   * - lock_fraction_n3, lock_strength7
     - the same at 600 MHz, first at strength 7 with the harmonic 3 % above, below and above (10, 15 and 15 ns), then at strength 4 1 % below, above and below (20, 25 and 25 ns)
     - as at 1200 MHz; lock_strength7 is the ratio of the two pulls
   * - lock_fraction_n4, n5
     - the pulse width from the same runs
     - ℓ_N = sin(π w f_N) / f_N · A f_N^k, with A and k through the two measured outputs
   * - detector_current0 to 3, detector_sign
     - detector and bias at their operating points with the inputs held in each XOR state, output at vmid
     - half the difference of the two currents, and its sign
   * - c1, rz, r3, c3
     - AC analysis of the filter at ipd, with the ring's control input as its load
     - R3 C3 from the transfer to vctrl, then C1, C3 and Rz C1 by least squares on the admittance
   * - vdd, reference_hz, filter_to_supply
     - the corner, the reference and the filter's ports
     - read directly

Model bench
-----------

The model bench fits the parameters, builds the model and its bench (model/model_bench.sv), and runs the following sequence.

1. Start-up at 1200 MHz: band search at vmid over the model's frequency output, then acquisition as the logic runs it (strength 7, detector at its top code, divider restarted after 16 reference cycles, preset released) and the step to strength 4 and the ratio's detector code.
2. At each ratio, from 1200 MHz down: the loop gain with a sine of 0.1 % on drift, broken at the ring's frequency, L = −r / (r + d), where r is the share of the ring's fractional frequency that comes from Vctrl. The period is searched for a loop gain of magnitude 1, and the phase margin is 180° + arg L there. Then a supply step of 20 mV with a 1 ns edge, up and back down.
3. All 12 ratio changes once (an Euler circuit), and 600 to 1200 MHz and back after a drift of +10 % and −10 % ramped at 0.1 % a 400 ns step. A change writes the new ratio and the band whose residual best matches the active one, keeps Vctrl, and runs the acquisition without the preset. The settling error is the largest distance from the final phase over the pulses from 2 µs to 6 µs after the change, and the final phase is the mean over 6 to 8 µs. The acquisition settings stay for those 8 µs.
4. The jitter budget (model/jitter.py) with each ratio's band, Vctrl, lock range, K_v and bandwidth.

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

Reading the injection point
---------------------------

The fit and the agreement bench read the ring's offset from a pulse at the ring crossing nearest one ring period after the pulse centre, less that centre, folded into one period. By then the pulse has acted in full. The crossing nearest the pulse centre itself has seen only the part of the pulse before it, which is less the further the ring is off, so it read a 100 ps step at 600 MHz as almost unpulled at the first pulse and the steady offsets of a detuned ring as too far apart.

In each injection run the pulses' harmonic is set a fraction above or below the free-running ring, segment by segment. The injection map with one pull a and one centred offset is fitted by least squares to every pair of successive pulses in the segments that follow a segment of the same strength, so the segments need not reach a steady offset. The first segment of a run and a segment after a change of strength are left out, because the ring's common mode moves for some pulses after either. The centred offset includes the ring's own frequency error in the run, which cannot be told from it.

Agreement bench
---------------

The agreement bench repeats the fit and then drives a 100 ps reference phase step at 600 MHz into the model and into the transistor loop. The transistor loop (circuits/ilcm.sp whole, with the tile load) is started in lock by the loop's deck builder (benches/blocks.py), in the fit's band, with Vctrl trimmed so that the ring free-runs at 600 MHz in the whole top and the ring at the fit's centred offset. The detector is enabled 2.5 ns after the first edge, once the divider has restarted. The loop runs twice, with the step 20 ns after the first edge and without it, for 40 ns. The error at each pulse is the stepped run's offset less the other run's, so that the loop's own movement after its start cancels. The two runs must agree within 1 ps before the step. The model is stepped by stopping its reference for 100 ps, and its error is taken against the mean of the last two pulses before the step. error_pct is the larger of the largest relative difference of those errors over the first four pulses, relative to the transistors', and the relative difference of the recovery per pulse fitted to them. The agreement bench does not run the jitter budget, which no figure of it needs.

Results
-------

Figures are from the model fitted to the schematic at each corner, with C1 at about 2.5 pF, by the model bench (the same runs gave the committed parameter sets). Jitter is an estimate. The lock ranges are those of the fitted pull, a f_ref / (π f), and stand for the injection bench's only through Adler's equation.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - lock range at 1200 MHz, strength 4
     -
     - 2.33 %
     - 4.47 %
     - 2.72 %
   * - lock range at 600 MHz, strength 4 and 7
     -
     - 2.17 %, 4.61 %
     - 3.01 %, 5.29 %
     - 1.75 %, 4.69 %
   * - bandwidth_mhz, 600 to 1200 MHz
     - 0.5 to 3
     - 1.19 to 1.30
     - 0.66 to 0.78
     - 1.71 to 2.57
   * - phase_margin_deg
     - at least 50
     - 82.3 to 85.3
     - 86.0 to 88.1
     - 73.2 to 84.6
   * - settle_error_ps, 16 changes
     - at most 20
     - at most 0.21
     - at most 0.03
     - at most 0.001
   * - supply_step_locked
     - 1
     - 1
     - 1
     - 1
   * - jitter_ps (estimate)
     - at most 8
     - 4.07
     - 1.32
     - 3.26
   * - error_pct (agreement)
     - at most 20
     - 21.8 (three pulses)
     - 45.9
     - 121.7
   * - CPU of the model bench, minutes
     - 5
     - 4.3
     - 4.0
     - 6.2

The agreement is above 20 % and the model bench at ff_cold above its CPU share. Both are described under Model in the design failures.
