Lock-range equation terms
=========================

The terms of the lock-range equation of "A 3.2 GHz Injection-Locked Ring Oscillator-Based
Phase-Locked-Loop for Clock Recovery" (Electronics 2022, 11, 3590, section 2, equation (3)) are
measured on this design's schematic at each corner by benches/adler_terms.py:

.. math::

   f_L = 2 \cdot 0.6773 \, f_0 \, \frac{R \, I_\mathrm{inj}}{A}

with fL the whole lock range, f0 = 1200 MHz and strength code 4. The article gives R as the load
resistance between stages, Iinj as the injected current and A as the stage gain. As printed, R·Iinj/A
carries the unit of volts, so R·Iinj is taken as a number in volts. The comparison with the
injection bench is in the datasheet, section Lock range.

Method
------

The ring is set to the band and Vctrl at which the injection bench trims it to 1200 MHz at that
corner (band 9 and 0.9764 V at tt, band 4 and 0.9321 V at ss_hot, band 20 and 0.9462 V at ff_cold).

R and A come from one ring stage of circuits/ring.sp with its tail on the bias cell's nbias_ring.
Its inputs are centred on a common-mode voltage that secant steps move until it equals the stage's
own output common mode, which is the balanced point that every stage of the ring shares. DC sweeps
about that point then give:

- A, minus the slope of the output difference against the input difference (±20 mV in 2 mV steps),
- R, half the slope of the output difference against a current pushed into outp and drawn from
  outn (±4 uA in 0.5 uA steps), which is each node's resistance in differential mode.

Both slopes are taken at zero from a quadratic through the five nearest points.

Iinj comes from a transient of both injector subcircuits at code 4, driven by the pulse generator
from the reference (100 MHz through 50 ohm, 100 ps edges), with the bias cell on. Their drains are
held at the stage's common mode, because the centred pulses find the ring nodes at their crossing,
and the current is read through the holding sources at a 2 ps step. The component at 1200 MHz is
taken over two whole reference periods after two periods of settling. The major sink on b_p and the
minor sink on outn act one stage apart, so the minor component is turned by 60 degrees (one stage
delay) before the two are added; their plain sum is about 11 % larger.

Results
-------

Schematic, from one run of ``make adler-terms`` (``signoff sim benches/datasheet.toml adler_terms``
at each corner) with the present benches/adler_terms.py and circuits. The drawn ring has not been
extracted into these runs. An earlier run of the same commands gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - stage common mode (V)
     - 1.087
     - 1.040
     - 1.219
   * - nbias_ring (V)
     - 0.825
     - 0.830
     - 0.826
   * - A, stage gain at the balanced point
     - 5.89
     - 6.31
     - 5.83
   * - R, output resistance in differential mode (kohm)
     - 2.64
     - 3.59
     - 1.79
   * - pulse width at the injectors (ps)
     - 298.9
     - 300.3
     - 300.3
   * - peak drain current of both sinks (uA)
     - 547
     - 603
     - 500
   * - major sink at 1200 MHz (uA)
     - 29.73
     - 34.01
     - 27.02
   * - minor sink at 1200 MHz (uA)
     - 10.10
     - 11.24
     - 9.32
   * - Iinj, both referred to stage b (uA)
     - 35.88
     - 40.87
     - 32.68
   * - fL (MHz)
     - 26.18
     - 37.80
     - 16.29
   * - fL / f0 (%)
     - 2.18
     - 3.15
     - 1.36
   * - fL / f0 with A = 2 (%)
     - 6.42
     - 9.93
     - 3.95
   * - CPU seconds of the ngspice sessions
     - 69
     - 66
     - 82

The row with A = 2 replaces the measured A by 2, the low-frequency gain that a single-pole stage
of a three-stage ring keeps in steady oscillation, where each stage turns the phase by 60 degrees at
a gain of 1 (printed as half of it, adler_side_oscillating_pct).

During a pulse at tt the drain currents settle at about 360 uA (major) and 122 uA (minor), with
spikes at the pulse edges from the steering pair. The component at 1200 MHz includes both.
