ilcm datasheet
==============

The ilcm is an injection-locked clock multiplier that gives one compute tile its clock on SKY130.
From a 100 MHz reference it generates 600, 800, 1000 or 1200 MHz on clk_out, and it changes ratio
within 2 µs for voltage and frequency scaling. It runs from a 1.8 V supply (±5 %) between −40 and
125 °C. The output follows the reference closely, because injection suppresses the ring's own noise
up to its lock range, a few tens of megahertz from the carrier.

Design
------

The pulse generator turns every edge of the reference, rising and falling, into a pulse of about
300 ps (289 to 311 ps at the three corners), so the pulses arrive at 200 MHz. Each pulse steers a current out of two nodes of a three-stage
differential ring oscillator, which locks to the pulses' harmonic N (3 to 6) and so runs at
N × 200 MHz. The output buffer turns the ring's differential output into clk_out for the tile and
into clk_ring and clk_ring_b for the divider.

Injection alone holds the ring only while its free-running frequency stays within the lock range,
at least ±2.1 % of the output at 1.2 GHz at every supply and temperature end (2.23 to 2.98 % on the
narrower side, 2.4 to 4.0 % on the wider one, injection bench on the drawn ring's extraction at the twelve
ends of tt, ss and ff, 2026-12-23). A slow tracking loop therefore keeps the free-running frequency centred
on N × 200 MHz against drift of temperature and supply. The divider returns the ring output to
100 MHz (div_out), the detector compares it with a replica of the pulse timing (ref_pd), and the
detector's current, integrated on the loop filter, sets Vctrl. Vctrl trims the ring's PMOS loads, and
a higher Vctrl slows the ring. The detector's null coincides with the centred injection point, where
each pulse lands on the ring without pulling it, so the loop settles with the ring free-running at
N × 200 MHz. While injection holds, a change of Vctrl moves the ring's phase against the pulses and
not its frequency, so the filter capacitor is the loop's one integrator. A six-bit MIM band bank
sets the ring's coarse frequency.

The logic calibrates the band of every ratio at start-up, acquires lock, changes ratio on a register
write and watches for loss of lock. It opens the loop (detector off, Vctrl held) whenever injection
cannot hold, because the filter alone would then give a loop with no phase margin.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - bias
     - beta multiplier with start-up, giving the ring and injector tails (nbias_ring), the pulse line
       bias (nbias_inj), the detector's current (nbias_pd) and vmid, the band search's Vctrl, which
       lies 1.2 times a PMOS threshold drop below vdd (0.85 V at tt)
   * - pulsegen
     - reference input, two complementary delay lines and a symmetric XOR of tap 3 and its delayed
       copy at tap 6, built as an AOI22 on the two lines, so that each pulse is timed by one line
       (pulse, pulse_b). A replica path from tap 5 through a starved stage in place of the XOR and
       copies of the output buffer and the divider's output flop gives ref_pd, so that the corner
       drift of these delays cancels at the detector
   * - ring
     - three differential stages with PMOS active loads on Vctrl, the band bank on all six nodes,
       and two injectors whose 3-bit strength code switches units mirrored from the ring's tail
   * - outbuf
     - differential to CMOS with both polarities at matched delay
   * - divider
     - TSPC divider by N and then by 2, counting clk_ring_b for N = 3 and 5. It restarts on a
       rising-edge pulse and flags a slip
   * - detector
     - two Gilbert cells and a PMOS mirror with drain equalisation, whose working point a slow trim
       holds over the whole supply and temperature range, a 2-bit current code set per ratio, and an
       enable
   * - filter
     - C1 (cap_mim_m3_1) with series Rz (res_high_po), a ripple pole and a preset to vmid. The filter
       returns to vdd, so that Vctrl follows the supply as the PMOS loads do
   * - logic
     - SystemVerilog start-up sequencer, band search and table, strength register, lock and
       loss-of-lock detection and register port

Pins
----

The IP is the analog top (circuits/ilcm.sp) and the logic (ilcm_logic). The tile connects to the
pins marked "tile". The other pins join the two halves and are listed for integration and test.

.. list-table::
   :header-rows: 1
   :widths: 16 8 7 13 56

   * - Pin
     - Dir.
     - Width
     - Connects
     - Function
   * - vdd, vss
     - supply
     - 1
     - tile
     - 1.8 V supply and ground of the analog top
   * - ref_in
     - in
     - 1
     - tile
     - 100 MHz reference, full swing (see Operating conditions)
   * - clk_out
     - out
     - 1
     - tile
     - output clock, gated by clk_en
   * - rst_n
     - in
     - 1
     - tile
     - logic reset, active low, asserted asynchronously
   * - addr, wdata, we
     - in
     - 4, 8, 1
     - tile
     - register port, sampled on the rising edge of ref_clk
   * - rdata
     - out
     - 8
     - tile
     - register read data, valid one ref_clk cycle after addr
   * - lock
     - out
     - 1
     - tile
     - lock indication
   * - ref_clk
     - internal
     - 1
     - top to logic
     - the reference as buffered by the pulse generator, the logic's main clock
   * - div_out
     - internal
     - 1
     - top to logic
     - divided ring output, clock of the logic's counting domain
   * - slip
     - internal
     - 1
     - top to logic
     - divider's slip flag
   * - en
     - internal
     - 1
     - logic to top
     - bias enable
   * - band5 to band0
     - internal
     - 6
     - logic to top
     - band bank code, where a higher code is slower
   * - strength2 to strength0
     - internal
     - 3
     - logic to top
     - injection strength code (4 nominal, 7 for acquisition)
   * - inj_en
     - internal
     - 1
     - logic to top
     - injection enable
   * - ratio1, ratio0
     - internal
     - 2
     - logic to top
     - divider ratio, 0 to 3 for 600 to 1200 MHz
   * - ipd_code1, ipd_code0
     - internal
     - 2
     - logic to top
     - detector current code, 0 to 3 for 600 to 1200 MHz
   * - pd_en
     - internal
     - 1
     - logic to top
     - detector enable, low to open the loop and hold Vctrl
   * - preset
     - internal
     - 1
     - logic to top
     - presets the filter to vmid
   * - div_sync
     - internal
     - 1
     - logic to top
     - divider restart, armed for one reference period
   * - clk_en
     - internal
     - 1
     - logic to top
     - output clock enable

Registers and sequencing
------------------------

The register block, the sequencer and the band search are described in full in the Logic document
(sections Registers, Sequencer, Band search and Timing). A designer needs only the registers below.

.. list-table::
   :header-rows: 1
   :widths: 10 22 68

   * - Address
     - Register
     - Use
   * - 0
     - control
     - ratio (bits 1:0, 0 to 3 for 600 to 1200 MHz) and auto-recovery enable (bit 2), reset 0x07
   * - 1
     - strength
     - nominal strength (bits 2:0) and acquisition strength (bits 6:4), reset 0x74
   * - 2
     - status
     - lock, sticky loss of lock (write 1 to clear), calibration failed, calibrated, sequencer state
   * - 3 to 9
     - table
     - the band table of the ratio chosen at address 3, and the active band, for test

After reset the sequencer waits 256 reference cycles for the bias and the preset, then searches a
band for each of the four ratios by counting div_out over 256 reference cycles (about 70 µs in
all). It loads the band of the selected ratio, with injection at the acquisition strength and the
detector at the ratio's code, restarts the divider on one rising-edge pulse, releases the preset and
enables the detector. The detector's code changes only at that load, with the loop open, because a
code step re-settles the detector's output mirror and working-point trim for about 200 ns and would
kick Vctrl in a closed loop. After 1.28 µs the strength steps to its nominal code, and lock is asserted once 64 samples of div_out agree and
the frequency count is within one in 256. clk_en, and with it clk_out, stays low until then. A write
of the ratio runs the same acquisition from the new ratio's band, keeps Vctrl and keeps clk_en high.
A slip, unequal samples or a stopped reference leads to loss of lock, which opens the loop, sets the
sticky flag and, with auto-recovery enabled, searches again. When no band comes within one band
step of a target, the calibration-failed bit is set and the loop stays open.

The 1.28 µs before the strength step is the logic's parameter TRACK_CYCLES (128 reference cycles).
The loop bench, which runs the logic's RTL in ngspice, builds it with TRACK_CYCLES = 16 so that the
step falls inside its settling run, and starts the logic from its LOAD and LOCKED states.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 38

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - supply vdd
     - 1.71 V
     - 1.80 V
     - 1.89 V
     - verified at the three corners
   * - temperature
     - −40 °C
     - 27 °C
     - 125 °C
     - verified at the three corners
   * - reference frequency
     - 
     - 100 MHz
     - 
     - no other frequency has been simulated
   * - reference duty
     - 49.95 %
     - 50 %
     - 50.05 %
     - see below
   * - reference high level
     - vdd − 15 mV
     - vdd
     - vdd + 15 mV
     - the low level is vss (see below)
   * - reference edges
     - 
     - 100 ps
     - 
     - through 50 ohm, linear ramps of 100 ps from 0 to 100 % (80 ps from 10 to 90 %), as the benches drive ref_in
   * - clk_out load
     - 
     - 
     - 
     - one sky130_fd_sc_hd__clkbuf_16 with 20 fF of wire before it and 50 fF after

The corners are tt (tt, 1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, resistors and capacitors high)
and ff_cold (ff, 1.89 V, −40 °C, resistors and capacitors low).

Both edges of the reference make a pulse, so the rising-edge and falling-edge pulses of a period are
5 ns apart only when the reference is symmetric about the input's threshold. A spacing error s moves
alternate pulses by ±s/2. Because the ring follows each pulse nearly in full at 1.2 GHz, the output
then carries a spur at ±100 MHz of about 20·log10(π · f_out · s/2) dBc, which reaches the
specification's −35 dBc at s = 9.4 ps. The pulse generator's own spacing error is 0.9 to 1.2 ps with
a symmetric reference and the edges above (pulsegen deck, schematic). It grows as the edges slow,
and with 100 ps from 10 to 90 % the duty and level limits in the table no longer keep the sum within
9.4 ps. Each 0.01 % of duty error adds 1 ps, and each 10 mV between the reference's high level and
the IP's supply adds 0.6 to 0.8 ps. The limits above (5 ps and 1.2 ps at most) keep the sum within
9.4 ps at every corner with those edges. In practice the reference
must be driven from the IP's own supply by a buffer with symmetric edges. The figures come from the
pulse generator's sweep of duty and high level (the Reference duty and level document).

Results
-------

The table below is written by tools/results.py from the sign-off run that it names, with the same
rows as the README. The ring's figures, and those of every bench that holds the ring, come from the
drawn ring's extraction (capacitance only). The other blocks are simulated as schematics with their
estimated wire loads, and the model rows come from the model fitted at the same corner. The closed
loop runs in the specification's two-run form, with the logic's RTL in both runs.

.. results: generated by tools/results.py from a sign-off run's spec/values.csv and spec/table.md

Run: the sign-off run of the files that this table is committed with, 2026-12-23 (signoff run -j 4 signoff/ilcm.toml on the working tree, drawn ring extracted; its figures equal, row for row, those of the clean-clone CI run of commit 2454110, whose files differ only in the two crossing parameter sets); design digest 1985aa27e5e02dae (tools/results.py). Each cell gives the figures printed at that corner (a range, with their count, where a row has several), and the status is signoff's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
     - Status
   * - band_coverage
     - at most 0
     - 0
     - 0
     - 0
     - schematic
     - met on the schematic
   * - band_overlap
     - at least 20 %
     - 87.83 to 99.85 (61)
     - 90.03 to 99.15 (60)
     - 87.23 to 100 (60)
     - schematic
     - met on the schematic
   * - lock_range
     - at least 2 %
     - 2.7
     - 2.28
     - 2.824
     - schematic
     - met on the schematic
   * - lock_typical
     - at least 1
     - 1
     - ..
     - ..
     - schematic
     - met on the schematic
   * - lock
     - at least 1
     - 1
     - 1
     - 1
     - schematic
     - met on the schematic
   * - lock_start_error
     - at least 200 ps
     - 350 to 700
     - 350 to 700
     - 350 to 700
     - schematic
     - met on the schematic
   * - static_phase_error
     - at most 50 ps
     - 5.37 to 15.38
     - 14.19 to 14.56
     - 5.312 to 19.96
     - schematic
     - met on the schematic
   * - reference_spur
     - at most -35 dBc
     - -33.6
     - -34.08
     - -31.59
     - schematic
     - missed on the schematic
   * - power
     - at most 12 mW
     - 9.613
     - ..
     - ..
     - schematic
     - met on the schematic
   * - power_stretch
     - at most 8 mW
     - 9.613
     - ..
     - ..
     - schematic
     - missed on the schematic (stretch)
   * - static_phase_error_mismatch
     - at most 80 ps
     - 4.19 to 40.69 (20)
     - ..
     - ..
     - schematic
     - met on the schematic
   * - jitter
     - at most 8 ps
     - 4.235
     - 1.665
     - 4.371
     - model
     - met on the schematic
   * - jitter_stretch
     - at most 5 ps
     - 4.235
     - 1.665
     - 4.371
     - model
     - met on the schematic (stretch)
   * - tracking_bandwidth
     - at least 0.5, at most 3 MHz
     - 1.537 to 1.952 (4)
     - 0.8953 to 1.257 (4)
     - 2.068 to 2.377 (4)
     - model
     - met on the schematic
   * - phase_margin
     - at least 50 deg
     - 79.03 to 79.9 (4)
     - 83.52 to 84.53 (4)
     - 75.65 to 78.18 (4)
     - model
     - met on the schematic
   * - ratio_settling
     - at most 20 ps
     - 0.0026 to 0.0094 (11)
     - 0.006 to 0.2247 (16)
     - 0.0011 to 0.0134 (8)
     - model
     - met on the schematic
   * - model_agreement
     - at most 20 %
     - 276
     - 64.83
     - 189.6
     - model
     - missed on the schematic
   * - logic_bench
     - at most 0
     - 0
     - ..
     - ..
     - model
     - met
   * - logic_reset
     - at most 0
     - 0
     - ..
     - ..
     - model
     - met
   * - flow_violations
     - at most 0
     - 0
     - ..
     - ..
     - configured
     - met
   * - flow_setup_slack
     - at least 0 ns
     - 0.0662
     - ..
     - ..
     - configured
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 0.0995
     - ..
     - ..
     - configured
     - met
   * - centred_offset
     - at most 25 ps
     - 49.14
     - 47.08
     - 24.5
     - schematic
     - missed on the schematic
   * - vmid_coverage
     - at most 0
     - 0
     - 0
     - 0
     - schematic
     - met on the schematic
   * - vmid_coverage_slow_cold
     - at most 0
     - ..
     - 0 at temp=-40
     - ..
     - schematic
     - met on the schematic
   * - vmid_coverage_fast_hot
     - at most 0
     - ..
     - ..
     - 0 at temp=125
     - schematic
     - met on the schematic
   * - band_step_1200
     - at most 3 %
     - 6.442
     - 5.724
     - 7.543
     - schematic
     - missed on the schematic
   * - supply_pushing
     - at most 1 % per 10 mV
     - 0.2311
     - 0.7022
     - 0.1797
     - schematic
     - met on the schematic
   * - lock_range_wide
     - at most 3.2 %
     - 3.305
     - 2.653
     - 3.847
     - schematic
     - missed on the schematic
   * - lock_range_hot_high
     - at least 2 %
     - 2.358 at temp=125 vdd=1.89
     - 2.27 at temp=125 vdd=1.89
     - 2.23 at temp=125 vdd=1.89
     - schematic
     - met on the schematic
   * - pulse_width
     - at least 276, at most 324 ps
     - 291.9 to 292.1
     - 311.4 to 311.6
     - 289 to 289.1
     - schematic
     - met on the schematic
   * - divider_count_n6
     - at most 0.1 periods
     - 0.004642
     - 0.009972
     - 0.01969
     - schematic
     - met on the schematic
   * - divider_count_n3
     - at most 0.1 periods
     - 0.001264
     - 0.006314
     - 0.01534
     - schematic
     - met on the schematic
   * - divider_restart_late_n6
     - at least -100, at most 100 ps
     - -8.07
     - 0.52
     - 0.17
     - schematic
     - met on the schematic
   * - divider_restart_early_n6
     - at least -100, at most 100 ps
     - -7.48
     - -0.59
     - 0.35
     - schematic
     - met on the schematic
   * - divider_restart_late_n5
     - at least -100, at most 100 ps
     - -6.35
     - -0.91
     - 0.56
     - schematic
     - met on the schematic
   * - divider_restart_early_n5
     - at least -100, at most 100 ps
     - 14.48
     - -1.17
     - -0.41
     - schematic
     - met on the schematic
   * - divider_slip_clean
     - at least -0.1, at most 0.1
     - -0.00796
     - 6.627e-05
     - 0.006238
     - schematic
     - met on the schematic
   * - divider_slip_flagged
     - at least 0.9
     - 1.001
     - 0.9987
     - 1
     - schematic
     - met on the schematic
   * - divider_power
     - at most 0.8 mW
     - 0.7858
     - ..
     - ..
     - schematic
     - met on the schematic
   * - outbuf_runt
     - at least 333 ps
     - 406.6
     - 406.4
     - 411.1
     - schematic
     - met on the schematic
   * - outbuf_duty
     - at least 47, at most 53 %
     - 49.27
     - 49.1
     - 50.04
     - schematic
     - met on the schematic
   * - outbuf_skew
     - at least -5, at most 5 ps
     - 1.36
     - 2.15
     - 1.39
     - schematic
     - met on the schematic
   * - outbuf_power
     - at most 1.2 mW
     - 1.108
     - ..
     - ..
     - schematic
     - met on the schematic
   * - detector_null_corners
     - at most 50 ps
     - 12.86
     - 28.91
     - 11.82
     - schematic
     - met on the schematic
   * - supply_step_lock
     - at least 1
     - 1
     - 1
     - 1
     - model
     - met on the schematic
   * - logic_bench_crossings
     - at most 0
     - 0
     - ..
     - ..
     - model
     - met
   * - loop_logic_lock
     - at least 1
     - 1
     - 1
     - 1
     - schematic
     - met on the schematic

.. end of results

Every row that is missed stands on the project's pending list with its best figure and reason.

Tuning
------

.. figure:: tuning_curves.png
   :alt: free-running frequency against Vctrl for every eighth band at tt, ss_hot and ff_cold

   Free-running frequency of the ring against Vctrl from 0.4 to 1.4 V, for every eighth band and
   band 63, at each corner. The other bands lie between these curves. Drawn ring, extracted, from
   ``make tuning-plot`` (benches/tuning_curves.py in the ring bench's deck).

Every output is reached in some band at every corner, with Vctrl at vmid as well as over the whole
range (rows band_coverage and vmid_coverage). vmid is set 1.2 times the source-gate voltage of a
PMOS below vdd, so it follows the threshold, temperature and supply that move the ring's bands. It
runs from 0.58 V (ss, 1.71 V, −40 °C) to 1.17 V (ff, 1.89 V, 125 °C), and at both of those
crossings every output is reached at vmid (rows vmid_coverage_slow_cold and vmid_coverage_fast_hot,
vmid bench).

Lock range
----------

"A 3.2 GHz Injection-Locked Ring Oscillator-Based Phase-Locked-Loop for Clock Recovery" (Electronics
2022, 11, 3590) gives the lock range of an injection-locked ring in section 2, equation (3):

.. math::

   f_L = 2 \cdot 0.6773 \, f_0 \, \frac{R \, I_\mathrm{inj}}{A}

where fL is the whole range, f0 the free-running frequency, R the load resistance between stages,
Iinj the injected current and A the stage gain. Its terms were measured on this design's schematic
at 1200 MHz, strength code 4, with the band and Vctrl of the injection bench at each corner: R and A
from DC sweeps of one ring stage at its balanced point, and Iinj as the 1200 MHz component of both
injectors' drain currents with the pulse generator driving them. The method and the terms are
recorded in the Lock-range equation terms document (``make adler-terms``).

.. list-table:: One side of the lock range at 1200 MHz, strength 4, in percent of f0 (schematic)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - equation, A measured
     - equation, A = 2
     - injection bench, narrower side
     - injection bench, wider side
   * - tt
     - 1.09
     - 3.21
     - 2.67
     - 3.07
   * - ss_hot
     - 1.58
     - 4.97
     - 3.20
     - 3.48
   * - ff_cold
     - 0.68
     - 1.98
     - 2.50
     - 3.07

The equation disagrees with the bench. With the gain measured at the stage's balanced point (5.8 to
6.3) it gives 2.0 to 3.7 times less than the bench's narrower side. The likely cause is A. The
cross-coupled PMOS pair of each load lifts the small-signal gain at the balanced point, but the
ring's full swing compresses it, and in steady oscillation a single-pole stage of a three-stage ring
has a low-frequency gain of exactly 2 (a gain of 1 with 60 ° of phase per stage). With A = 2 the
equation comes within 5 % of the bench's wider side at tt, but it is 43 to 55 % above the bench at
ss_hot and 21 to 36 % below it at ff_cold. It then follows R · Iinj, which spreads 2.5-fold from
ff_cold to ss_hot, mostly through R (1.79 to 3.59 kΩ), while the bench's narrower side spreads
1.3-fold. Two further differences are likely to count: the small-signal R at the balanced point
need not describe the load that the ring's nodes see over a full swing, and the equation is
symmetric, whereas the bench's upper side is 1.1 to 1.2 times its lower. The equation therefore serves only as a check of the injection strength's scale.
The lock-range rows are judged on the injection bench.

Jitter
------

The random jitter figures are estimates. ngspice has no periodic noise analysis and its devices are
silent in transient, so the model bench's jitter budget combines the ring's .noise at bias points
over a cycle with its impulse sensitivity function, and shapes the result by injection and the
tracking loop (the Jitter budget document). The ring's noise is taken at the 1.2 GHz setting and
stands for every ratio, so the free-running figure is the same at every output. It exceeds a ring
period, so it is a small-angle figure that shows the scale of the suppression, not a jitter that
could be observed.

.. list-table:: Integrated jitter from 10 kHz to 50 MHz, estimates (model bench, drawn ring extracted, the sign-off run named under Results)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Output
     - tt
     - ss_hot
     - ff_cold
   * - free-running, every output (ps)
     - 1494
     - 615
     - 1728
   * - injection-locked, 600 MHz (ps)
     - 6.17
     - 2.34
     - 6.56
   * - injection-locked, 800 MHz (ps)
     - 5.23
     - 1.99
     - 5.52
   * - injection-locked, 1000 MHz (ps)
     - 4.63
     - 1.78
     - 4.82
   * - injection-locked, 1200 MHz (ps)
     - 4.24
     - 1.67
     - 4.37
   * - phase noise at 1 MHz, 1200 MHz, free-running (dBc/Hz)
     - −74.2
     - −81.2
     - −73.4
   * - phase noise at 1 MHz, 1200 MHz, injection-locked (dBc/Hz)
     - −106.4
     - −113.3
     - −107.2

Injection lowers the phase noise at 1 MHz by 32 to 34 dB. The locked jitter grows at the lower ratios,
because the lock range and with it the suppression scale with the output. The bias line
nbias_ring, which moves all three tails together, gives most of the locked figure at tt and
ff_cold (the Jitter budget document). The specification's jitter rows are judged at 1.2 GHz.

Changes from the published design
---------------------------------

The technique is adapted from "A 3.2 GHz Injection-Locked Ring Oscillator-Based Phase-Locked-Loop
for Clock Recovery" (Electronics 2022, 11, 3590). The pulse generator with a delayed copy and an XOR
(section 3.1), the V/I injector with a strength input (section 3.2), the three-stage differential
ring with PMOS active loads (section 3.3) and the symmetric two-Gilbert-cell XOR detector with its
loop filter (section 3.4) are kept. The article's figures below are its own measurements, in a
180 nm CMOS process at 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Aspect
     - Published design
     - ilcm
   * - input
     - data stream, tested with the patterns 01, 0011 and 00001111 (section 5)
     - 100 MHz reference clock
   * - injection
     - on data transitions, at the second harmonic (section 5)
     - on both reference edges (200 MHz), harmonics 3 to 6
   * - output
     - 3.2 GHz, 0.2 to 4.2 GHz range (Table 2)
     - 600, 800, 1000, 1200 MHz
   * - frequency setting
     - Vctrl and injection strength set from pads (section 4)
     - band bank from a search at start-up, Vctrl from the tracking loop, strength by register
   * - divider
     - none (section 6)
     - TSPC, by 2N
   * - lock range
     - 150 to 400 MHz over the injection strength (section 5.1)
     - see Lock range
   * - output drive
     - 50 ohm measurement buffers
     - outbuf into one on-chip clock buffer
   * - power
     - 34.6 mW with injection and 30.8 mW without (Table 1), about half of it in the buffers (section 6)
     - 9.56 mW at 1.2 GHz, tt (loop bench, drawn ring extracted)
   * - jitter
     - 6.4 mUI (2.0 ps) with injection, 29.7 mUI (9.3 ps) without, at 3.2 GHz (Table 1)
     - estimates under Jitter
   * - phase noise at 1 MHz
     - −85 dBc/Hz without injection, −130.6 dBc/Hz with it (Table 1)
     - estimates under Jitter
   * - area
     - 0.1 mm² (section 4)
     - ring with injector and band bank 0.029 mm² (29,342 um², drawn); the other blocks are not drawn

A reference clock replaces the data stream. A compute tile has a clean reference and no data, and a
clock has an edge every half period, so the long runs of equal bits that the article's loop had to
bridge (section 3) do not occur. Firing on both edges doubles the injection rate, at the cost of a
duty limit on the reference (Operating conditions).

The rate drops to what this ring reaches. With the band bank's load and its drawn wiring, the
fastest band of this three-stage ring runs at 1212 MHz at vmid at ss_hot (ring bench, drawn ring
extracted), just above the 1.2 GHz output. The article's process reaches 3.2 GHz with
transistors of about 45 GHz (section 4). The outputs are therefore the third to sixth harmonics of
the 200 MHz pulse train.

A divider and a band bank are added. A tile clock must move between four ratios and hold each one
over temperature, where the article tuned one frequency by hand. The ring locks to harmonic N, so
the divider returns its output to 100 MHz for the detector. The band bank covers the 2:1 range of
outputs at every corner, which lets the tracking loop work over a narrow Vctrl span (about ±12 %)
with a moderate gain.

The measurement buffers are removed. The article's buffers drove 50 ohm instruments and account for
about half of its 34.6 mW (section 6). The ilcm drives one on-chip clock buffer, and the loop as a
whole takes 9.56 mW at 1.2 GHz at tt.
