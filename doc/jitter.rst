Jitter budget
=============

The random jitter of the ilcm is an estimate computed by model/jitter.py from simulations of the
schematic at the corner. ngspice has no periodic noise analysis and its devices are silent in
transient, so no transient run gives random jitter. The budget instead combines the noise of each
ring device at bias points over one cycle with the ring's impulse sensitivity function (ISF), and
shapes the result by injection locking and the tracking loop. The model bench calls it at every
corner and prints jitter_ps, the figure of the specification's jitter rows, together with the
free-running and locked jitter at each ratio.

Ring noise
----------

The ring, outbuf and bias cell are built as in the analog top, with the tile's clock buffer
replaced by its input capacitance from the standard cell library (7.4 fF) to save its devices. The
ring runs free at the band and Vctrl that the model bench gives for 1.2 GHz.

A short quiet run of the first cycles at 50 steps a cycle first measures the ring's own period, in
which the kicks are then placed. One transient at 200 steps a cycle gives both the ISF and the bias
points. After 16 quiet cycles, 24 triangular current kicks of 1 fC, 1/40 of a cycle wide and of
alternating sign, are injected into ring_p, one every 2 1/16 periods, so that their phases step
over one and a half cycles. Kicks placed in the carrier's period instead swept only part of the
cycle when the ring ran a few tenths of a percent off it, and the fit then ran wild in the gap, so
a gap wider than half a period of the highest harmonic stops the budget. The delay of
every later crossing of ring_p − ring_n against the quiet lead-in, extended at its own period, is
fitted by

.. math::

   t_i - t_i^0 = d(t_i) + o\,[\mathrm{fall}_i] - \sum_{k:\,t_k < t_i} q_k\, h(x_k)
   \qquad (1)

where h(x) is the ISF of ring_p in s/C (time advance per unit charge, a Fourier series of five
harmonics), x_k the kick's phase after the last rising crossing, d a cubic spline drift with a
knot every 8 cycles and o an offset between rising and falling crossings. The kicks of both signs
keep the drift, which comes from the bank's floating plates settling over microseconds, apart from
the ISF's DC value. Crossings within 3/4 of a cycle after a kick are left out. The ISF of ring_n is
h(x + 1/2) by the ring's symmetry.

Stage C is then held, at each of 16 bias points over one quiet cycle, by voltage sources on its
ports (inputs, outputs, Vctrl, nbias_ring), and .noise gives the density of every noise generator
into outp, into outn and into their sum. The first two give a_g² and b_g², each generator's share
reaching each output, and the third gives their relative sign. The rate at which the output's
time deviation x(t) moves is averaged over the cycle, white noise as a mean square and flicker, slow
against the cycle, as the square of a mean:

.. math::

   A_g(x, f) = a_g(x, f)\, h(x) + b_g(x, f)\, h(x + \tfrac{1}{2}) \qquad (2)

.. math::

   R_\mathrm{ring}(f) = N \Big( \sum_{g\ \mathrm{white}} \overline{A_g^2}
   + \sum_{g\ \mathrm{flicker}} \overline{A_g}^{\,2} \Big) \qquad (3)

with N = 3 stages, whose noise is uncorrelated and whose cycle averages are equal. The bias line
moves all three tails together. With t₊(x) and t₋(x) the stage's AC transfer from nbias_ring to
outp and outn (A/V), and S_b the noise density of nbias_ring from .noise of the bias cell with the
ring at its operating point,

.. math::

   R_\mathrm{bias}(f) = \Big( N\, \overline{t_+ h(x) + t_- h(x + \tfrac{1}{2})} \Big)^2 S_b(f) \qquad (4)

.. math::

   S_\mathrm{free}(f) = \frac{R_\mathrm{ring}(f) + R_\mathrm{bias}(f)}{(2 \pi f)^2} \qquad (5)

S is the one-sided density of the time deviation in s²/Hz. The ring is simulated at the 1.2 GHz
setting alone, and its time-deviation density stands for every ratio, because the band bank only
adds capacitance, which leaves the time shift per unit charge and the stage currents nearly
unchanged.

Locked output
-------------

Injection suppresses the ring's noise below the one-sided lock range Δf_L as a first-order
high-pass, and the tracking loop, of unity-gain frequency f_t, adds its own:

.. math::

   S_\mathrm{ring}(f) = S_\mathrm{free}(f)\, \frac{f^2}{f^2 + \Delta f_L^2}\, \frac{f^2}{f^2 + f_t^2} \qquad (6)

The thermal noise of Rz and R3 reaches Vctrl through the filter's one loop, with the detector's
output open. A Vctrl error K_v·v offsets the free-running ring, which the injection turns into a
phase offset through Adler's pole at Δf_L, and the loop suppresses it in turn:

.. math::

   S_V(f) = \frac{4kT (R_z + R_3)}{\left| 1 + C_3/C_1 + j 2\pi f\, C_3 (R_z + R_3) \right|^2} \qquad (7)

.. math::

   S_\mathrm{filter}(f) = \frac{K_v^2\, S_V(f)}{f_0^2\, (2\pi)^2 (f^2 + \Delta f_L^2)}\,
   \frac{f^2}{f^2 + f_t^2} \qquad (8)

The pulse generator's contribution is an estimate from its devices. One reference edge is
simulated, and each node of the pulse path adds kT/C edge noise with an excess factor of 4 for
channel noise over the transition, weighted by how much of it moves the pulse centre (a quarter
for each side of the input pairs, the whole for taps 1 to 3 of the line that times the pulse, which
come before both of its edges, a quarter for taps 4 to 6, which time only the second edge, and a half
for the gate and the buffers after it). C is the node's gate and drain area at 8.4 fF/µm² and
1 fF/µm², s its slope at the crossing. The pulses are independent at f_p = 200 MHz and pass the
injection as a low-pass:

.. math::

   \sigma_p^2 = \sum_n w_n \frac{4 k T}{C_n s_n^2}, \qquad
   S_\mathrm{pulse}(f) = \frac{2 \sigma_p^2}{f_p}\, \frac{\Delta f_L^2}{f^2 + \Delta f_L^2} \qquad (9)

Two of the pulse generator's line stages are starved from nbias_inj, so the bias line's noise
also moves the pulse centre. A second run with nbias_inj raised by 10 mV gives the
centre's sensitivity τ_b (s/V), and .noise of the bias cell gives the density S_i of nbias_inj:

.. math::

   S_\mathrm{pulse,bias}(f) = \tau_b^2\, S_i(f)\, \frac{\Delta f_L^2}{f^2 + \Delta f_L^2} \qquad (10)

The figures are integrated from 10 kHz to 50 MHz, exactly for a power law between grid points,
and the phase noise is given at the carrier f₀:

.. math::

   \sigma_t^2 = \int_{10\,\mathrm{kHz}}^{50\,\mathrm{MHz}} S(f)\, df, \qquad
   \mathcal{L}(f) = 10 \log_{10} \frac{(2 \pi f_0)^2 S(f)}{2} \qquad (11)

jitter_ps is σ_t of S_ring + S_filter + S_pulse + S_pulse,bias at 1.2 GHz. The free-running figure integrates
S_free over the same band. It exceeds a ring period, so it is a small-angle figure that shows the
scale of the suppression, not a jitter that could be observed.

Interface
---------

``budget(header, netlist, corner, settings, folder)`` takes the corner's model header and cells
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), reads the temperature from $SIGNOFF_TEMP and returns a
dictionary. A missing or malformed setting, a ring that runs more than 10 % from 1.2 GHz at its
setting, a failed simulation or an unreadable output raises MeasureError.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Setting
     - Unit
     - Meaning
   * - ratios[N].band
     - code
     - band of the ratio's output N (600, 800, 1000, 1200 MHz)
   * - ratios[N].vctrl
     - V
     - Vctrl at which the ring free-runs at N MHz in that band
   * - ratios[N].lock_range
     - Hz
     - one-sided injection lock range at nominal strength
   * - ratios[N].bandwidth
     - Hz
     - unity-gain frequency of the tracking loop
   * - ratios[N].kv
     - Hz/V
     - ring gain near the ratio's working point
   * - filter.c1, rz, r3, c3
     - F, Ω
     - loop filter

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Result or file
     - Contents
   * - jitter_ps
     - locked jitter at 1.2 GHz, the figure of the rows jitter and jitter_stretch
   * - free_ps[N], locked_ps[N]
     - free-running and locked jitter at each output
   * - sources_ps[N]
     - locked jitter of the ring, the filter, the pulse generator's edges and its bias line alone
   * - phase_noise.txt
     - phase noise by source at 1.2 GHz against frequency, the table behind doc/phase_noise_1200.png
   * - ring_devices.txt
     - white and flicker rate density of each ring device class at 1 MHz
   * - jitter.txt
     - ISF figures, the pulse path's node estimates and the jitter by source at each output

The runs cost 50 to 65 CPU seconds a corner on the loaded development machine, within the 1.5
minutes that the budget may take of the model bench. The kicked transient (about 13,600 time
points of about 200 devices) takes about two thirds of it, the quiet period run about 2 seconds,
the pulse generator's two short transients about 10 seconds and the stage noise about 5.

Results
-------

The figures below come from the budget on the schematic, run through a bench outside the sign-off
with typed loop settings. The ring was at the band and Vctrl that the shared tuning run finds for
1.2 GHz at the corner. The other settings were typed in: a lock range of 2.5 % of the output, a
tracking bandwidth of 1.2 MHz, K_v of −0.3 of the output per volt, and C1 = 1 pF, Rz = 1 kΩ,
R3 = 40 kΩ, C3 = 0.2 pF. The model bench replaces them with its own measurements at each corner.
Every figure is an estimate. These runs placed the kicks in the carrier's period, with a
piecewise-linear drift, before the period run and the spline drift replaced them.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ring setting for 1.2 GHz (band, Vctrl)
     - 9, 0.972 V
     - 4, 0.928 V
     - 20, 0.943 V
   * - ISF of ring_p, rms and DC (ps/fC)
     - 1.035, 0.055
     - 1.036, 0.155
     - 1.087, 0.046
   * - misfit of equation (1) (ps)
     - 0.27
     - 0.34
     - 0.19
   * - free-running phase noise at 1 MHz, all sources (dBc/Hz)
     - −72.4
     - −82.3
     - −71.7
   * - the same, ring devices alone (dBc/Hz)
     - −91.5
     - −93.6
     - −90.6
   * - locked phase noise at 1 MHz (dBc/Hz)
     - −105.8
     - −115.4
     - −105.1
   * - pulse centre jitter, each pulse (ps)
     - 0.51
     - 0.77
     - 0.37
   * - pulse centre against nbias_inj (ps/V)
     - −317
     - −187
     - −546
   * - locked jitter at 600, 800, 1000 MHz (ps)
     - 7.13, 5.70, 4.75
     - 2.46, 1.99, 1.69
     - 7.57, 6.07, 5.07
   * - locked jitter at 1.2 GHz, jitter_ps (ps)
     - 4.07
     - 1.47
     - 4.36
   * - of which the bias line alone (ps)
     - 4.00
     - 1.27
     - 4.28
   * - free-running, 10 kHz to 50 MHz (ps)
     - 1840
     - 539
     - 2113
   * - budget's CPU time (s)
     - 50
     - 58
     - 63

The rows jitter (8 ps) and jitter_stretch (5 ps) hold at the three corners with these settings.
The noise of nbias_ring sets the result. The bias cell's diode is mirrored 26 times into each tail
with no filter, and its noise current reaches all three stages together. Without it the locked
jitter would be about 0.8 ps at every corner.

With 32 kicks in place of 24 the tt result moved by 5 %, and with 32 bias points in place of 16 by
4 %, which gives the scale of the estimate's own error. A kick of 2 fC changed the ISF by under 1 %.
The same budget run once at the 600 MHz setting (tt, outside the sign-off) gave an ISF within 2 %
of the 1.2 GHz one in s/C and a free-running density 1.7 dB lower, so the 600 MHz figure taken from
the 1.2 GHz density (7.13 ps) is about 20 % above the 5.89 ps of its own run.

Run by the model bench with the settings that it measures itself, the budget gives the following
locked jitter (drawn ring extracted, the other blocks as schematics, estimates), from the runs of
``make model-params`` on the final circuit (the working tree of commit 2454110), 2026-12-23. The lock ranges behind it are the
model's fitted pulls, 1.56, 2.16 and 1.59 % at 1.2 GHz (tt, ss_hot, ff_cold), so less of the ring's
noise is suppressed than with the typed 2.5 %. The pulse rows of the table above are of the pulse
generator before each pulse was timed by one line; the rows below are of the present one.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Output
     - tt
     - ss_hot
     - ff_cold
   * - 600, 800, 1000 MHz (ps)
     - 6.17, 5.23, 4.63
     - 2.34, 1.99, 1.78
     - 6.56, 5.52, 4.82
   * - 1.2 GHz, jitter_ps (ps)
     - 4.24
     - 1.67
     - 4.37
   * - of which the pulse generator's edges and its bias line (ps)
     - 0.25, 0.19
     - 0.47, 0.12
     - 0.19, 0.24
   * - pulse centre jitter, each pulse (ps)
     - 0.53
     - 0.89
     - 0.39
   * - pulse centre against nbias_inj (ps/V)
     - −679
     - −334
     - −989

make phase-noise runs that bench at tt and plots its table into doc/phase_noise_1200.png, which
comes from the tt run above.
