Corner crossings
================

The sign-off corners move process, supply, temperature and passives together. ss_hot is slow silicon at 1.71 V and 125 °C with high resistors and capacitors, and ff_cold is fast silicon at 1.89 V and −40 °C with low ones. The specification's ranges also allow every combination in between, and several blocks are centred on the diagonal that the sign-off corners lie on. The constant-gm bias is the clearest case. Its current falls with the resistor and rises with temperature, and at the sign-off corners the two cancel, so iref stays at 20.0 to 21.0 µA (bias deck). Every current mirrored from it (ring tails, injector, detector DAC and the starved stages of the pulse line) follows it at the crossings.

Each block's shortest bench is run once at the four crossings below, outside CI, against the sign-off's own rows and limits. benches/crossings.toml includes signoff/ilcm.toml and adds these corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
     - crossing
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
     - slow and cold
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 °C
     - low
     - fast and hot at low supply
   * - ss_hot_passives_low
     - ss
     - 1.71 V
     - 125 °C
     - low
     - passives against transistors
   * - ff_cold_passives_high
     - ff
     - 1.89 V
     - −40 °C
     - high
     - passives against transistors

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - block
     - shortest bench
     - run at the crossings
   * - bias
     - bias deck
     - yes, figures only (no row reads them)
   * - pulse generator
     - pulsegen deck
     - yes
   * - divider
     - divider deck
     - yes
   * - output buffer
     - outbuf deck
     - yes
   * - ring with band bank
     - ring bench
     - yes
   * - injector
     - injection bench (pulse generator, ring and injector)
     - yes
   * - detector and filter
     - detector bench
     - yes, nominal only
   * - logic
     - logic bench
     - around the models fitted at ss_cold and ff_hot_high (row logic_bench_crossings)
   * - closed loop
     - loop bench
     - yes, by its own target, also at ff_hot_high

The injector is one of the three blocks that the specification keeps from the published design, and the ring bench holds it idle, so its shortest bench is the injection bench. The detector and the filter have no deck of their own, and the detector bench, which also carries the pulse generator's replica path and the divided path, is their shortest bench. At a crossing it runs the nominal circuit only, because the mismatch row is judged at tt. The logic's own timing is checked by the flow at the kit's own slow and fast Liberty corners, and its bench also runs around the models fitted at ss, 1.71 V, −40 °C and at ff, 1.89 V, 125 °C (row logic_bench_crossings), because the calibration's outcome depends on the analog corner. The closed loop is run at the crossings by its own target (see Closed loop at the crossings).

Running
-------

``make crossings`` runs every bench above at every crossing, one run at a time, and shows each bench's progress and row lines as it goes. ``make crossings SHORTEST=ring`` reruns one bench, and ``CROSSINGS=ss_cold`` limits the corners. Each run's output is in build/crossings/CORNER-BENCH.txt and its folders in build/crossings/CORNER-BENCH/. The benches take their blocks from signoff/ilcm.toml, so once it names the drawn ring's layout the same target simulates the extracted ring. Every run is nominal and a single job, because signoff would otherwise start the detector bench's 20 mismatch seeds side by side at a crossing.

signoff judges every row whose figure the bench prints, and exits 1 when any row is missed or not measured, so its exit status does not separate a block that misses a limit from a bench that failed. The target therefore prints the row lines and fails only for a run whose bench printed no figures. In that case signoff reports each row of the bench as not measured, together with the bench's own error, and the run is listed below as not measured, not as a block failure. The rows divider_power and outbuf_power are stated at tt alone, and their figures at the crossings are shown for information.

Run
---

The decks (pulsegen, divider and outbuf) were run by ``make crossings`` on 2026-12-21 from 09:28 to 10:25 UTC, on the schematic of the working tree, as two invocations side by side on a machine at a load average of 6 to 8. They hold no ring and do not use vmid, so their figures stand for the present design. The divider deck was run again after the divider's check changed (Divider deck); the outbuf deck's divider presents the same clock inputs as before, and was not rerun. The pulsegen deck's power includes the bias cell, whose vmid generator has changed since and draws 4 µW less at tt. The pulsegen deck was run again at the four crossings on 2026-12-22 at 17:33 UTC after each pulse came to be timed by one line (commit 7d64045), and on 2026-12-23 at 12:44 UTC on the final circuit (working tree of commit 2454110, ``make crossings SHORTEST="pulsegen detector"``), whose figures stand in the tables below; the run of 7d64045 gave 434.3, 201.6, 277.4 and 377.9 ps.

The bias deck and the ring, injection and detector benches were run again on 2026-12-21 from 22:26 to 22:36 UTC with the bias cell's present vmid generator, each bench and crossing as its own invocation of ``make crossings SHORTEST=... CROSSINGS=...``, sixteen side by side on 8 cores beside other runs. Every ring in them is the drawn ring's extraction (``make extraction``), and the other blocks are schematics.

The runs took about 1.3 CPU minutes for the four decks together at each crossing (first run), and in the second 1.4 to 1.8 for the ring bench, 3.0 to 4.1 for the injection bench and 0.4 to 0.5 for the detector bench (ngspice's CPU time as each command bench logs it).

``make vmid-crossings`` runs the vmid bench at 1.71 and 1.89 V and at −40 and 125 °C at tt, ss_hot, ff_cold and the two passives crossings, twenty points in all. It was run on 2026-12-21 at 22:27 UTC on the same files (section vmid at the supply and temperature ends).

Results
-------

The decks' figures are from the schematic. The ring, injection and detector figures are from the drawn ring's extraction with the other blocks as schematics. Sign-off gives the range over tt, ss_hot and ff_cold in the sign-off run named in the README.

.. list-table::
   :header-rows: 1

   * - block
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - bias
     - starts (no rows)
     - starts (no rows)
     - starts (no rows)
     - starts (no rows)
   * - pulse generator
     - pulse_width 443.6 ps, missed
     - pulse_width 204.7 ps, missed
     - met
     - pulse_width 393.1 ps, missed
   * - divider
     - met
     - met
     - met
     - met (divider_power 0.871 mW over its tt budget)
   * - output buffer
     - met
     - met
     - met
     - met
   * - ring
     - band_step_1200 6.21 %, missed
     - band_step_1200 4.91 %, missed
     - band_step_1200 4.02 %, missed
     - vmid_coverage 1 and band_step_1200 8.15 %, missed
   * - injector
     - lock_range_wide 3.51 %, missed
     - lock_range_wide 3.38 % and centred_offset 50.5 ps, missed
     - lock_range 1.91 %, missed
     - lock_range_wide 3.91 % and centred_offset 59.0 ps, missed
   * - detector and filter
     - not measured
     - met
     - met
     - detector_null_corners 77.5 ps, missed

Bias deck
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - sign-off
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - iref_ua
     - 20.0 to 21.0
     - 13.4
     - 31.7
     - 33.9
     - 13.2
   * - ring_tails_ma
     - 2.05 to 2.13
     - 1.55
     - 2.91
     - 3.35
     - 1.38
   * - vmid_v
     - 0.847 to 0.895
     - 0.579
     - 0.993
     - 0.799
     - 0.929
   * - start after a fast supply ramp (µs)
     - 0.197 to 0.237
     - 0.223
     - 0.224
     - 0.244
     - 0.196

The bias starts at every crossing, from a slow ramp, after its enable and after a fast ramp, and holds the same current in each case.

Pulsegen deck
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sign-off
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - pulse_width
     - 276 to 324 ps
     - 289.0 to 311.6
     - 443.5 to 443.6, missed
     - 204.5 to 204.7, missed
     - 278.2 to 278.4
     - 392.9 to 393.1, missed

Divider deck
~~~~~~~~~~~~

Every row is met at every crossing except divider_power at ff_cold_passives_high. These figures are from the divider with the check flop (Design failures, 1200 MHz lost on transistors at ss_cold), run on 2026-12-22 at 06:08 UTC by ``signoff sim benches/crossings.toml divider`` at the four crossings and ff_hot_high side by side, the same bench that make crossings runs.

At ff_hot_high, which make crossings does not run, every row is met but the count at N = 6 (1.03 periods against 0.1; 0.023 at N = 3), before and after the check flop. The deck picks its counted clock by the supply alone, so there it counts at 3.89 GHz, 1.2 times the ring's top frequency at ff_cold, not at ff_hot_high's own.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - divider_count_n6
     - at most 0.1 periods
     - 0.054
     - 0.0014
     - 0.0086
     - 0.023
   * - divider_count_n3
     - at most 0.1 periods
     - 0.049
     - 0.0004
     - 0.0063
     - 0.015
   * - divider_restart_late_n6
     - ±100 ps
     - −10.62
     - −1.36
     - 1.05
     - −4.25
   * - divider_restart_early_n6
     - ±100 ps
     - −10.56
     - −1.36
     - 1.02
     - 3.08
   * - divider_restart_late_n5
     - ±100 ps
     - −3.30
     - 5.67
     - 3.53
     - −3.02
   * - divider_restart_early_n5
     - ±100 ps
     - −2.87
     - 0.35
     - 2.17
     - 3.22
   * - divider_slip_clean
     - ±0.1
     - −0.0002
     - 0.0016
     - 0.0004
     - 0.0078
   * - divider_slip_flagged
     - at least 0.9
     - 0.999
     - 0.999
     - 0.998
     - 1.000
   * - divider_power (tt only)
     - at most 0.8 mW
     - 0.660
     - 0.782
     - 0.715
     - 0.871

Outbuf deck
~~~~~~~~~~~

Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - outbuf_runt
     - at least 333 ps
     - 397.4
     - 414.7
     - 406.0
     - 397.9
   * - outbuf_duty
     - 47 to 53 %
     - 48.36
     - 50.29
     - 51.15
     - 48.24
   * - outbuf_skew
     - ±5 ps
     - 2.66
     - 1.68
     - 2.15
     - 2.89
   * - outbuf_power (tt only)
     - at most 1.2 mW
     - 0.939
     - 1.050
     - 1.024
     - 1.183

Ring bench
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sign-off
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - band_coverage
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - band_overlap
     - at least 20 %
     - 87.23 and above
     - 91.55
     - 90.00
     - 91.41
     - 86.58
   * - vmid_coverage
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1, missed
   * - band_step_1200
     - at most 3 %
     - 5.72 to 7.54, missed
     - 6.21, missed
     - 4.91, missed
     - 4.02, missed
     - 8.15, missed
   * - supply_pushing
     - at most 1 % per 10 mV
     - 0.180 to 0.702
     - 0.324
     - 0.487
     - 0.736
     - 0.179

At ff_cold_passives_high 1200 MHz lies 3.05 % below band 7 (1236.6 MHz) and 4.2 % above band 8 (1150.1 MHz) at vmid, a step of 7.5 % where bit 3 takes over from bits 0 to 2, so no band is within the row's 3 %. The band search's window of 10 counts (3.9 %) still takes band 7. The step is the one that band_step_1200 holds, on the pending list.

Detector bench
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - sign-off
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - phase_error_ps (row detector_null_corners)
     - at most 50 ps
     - 11.8 to 28.9
     - not measured
     - 27.4
     - 24.0
     - 77.5, missed
   * - detector_own_null_ps at 0.4, 0.9 and 1.4 V
     -
     -
     -
     - 11.2, 3.9, 8.7
     - 14.4, 5.8, 5.1
     - 9.5, 2.3, 2.4
   * - input_skew_ps
     -
     -
     -
     - 31.3
     - 29.1
     - −68.0
   * - ipd_code3_ua
     - 15 (nominal)
     -
     -
     - 25.7
     - 25.5
     - 10.5

The detector figures are from a run of the detector bench at the four crossings on 2026-12-23, started from 12:46 to 12:48 UTC (``make crossings SHORTEST="pulsegen detector"``, which runs ``signoff sim benches/crossings.toml detector --samples 0`` at each), on the working tree of commit 2454110, whose circuits are the final ones; the sign-off column is the sign-off run named in the README. The run of 2026-12-22 on commit 7d64045, before the replica's NMOS starver moved to the line bias, gave 16.8, 29.0 and 79.0 ps. The detector bench picks its band with the ring's Vctrl at half the supply, not at vmid. At ss_cold the drawn ring's fastest band runs at 940 MHz there, no band lies within 4 % of 1200 MHz, and the bench stops before it measures. At the other three crossings most of the error is the input skew between the replica and the divided path, and the detector's own null stays within 14.4 ps.

Injection bench
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sign-off
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - lock_range (narrower side)
     - at least 2 %
     - 2.28 to 2.82
     - 2.70
     - 2.42
     - 1.91, missed
     - 3.40
   * - lock_range_wide
     - at most 3.2 %
     - 2.65 to 3.85, missed at tt and ff_cold
     - 3.51, missed
     - 3.38, missed
     - 2.17
     - 3.91, missed
   * - centred_offset
     - at most 25 ps
     - 24.5 to 49.1, missed at tt and ss_hot
     - 24.3
     - 50.5, missed
     - 16.9
     - 59.0, missed

The injection figures are from runs on 2026-12-23 on the final circuit (the working tree of commit 2454110, whose circuits are the final ones): ss_cold and ff_hot_low as the sign-off corners' transistors and passives at the other supply and temperature (``signoff sim signoff/ilcm.toml injection --corner ss_hot --at vdd=1.71,1.89 --at temp=-40,125``, and the same for tt and ff_cold, twelve points, 12:12 to 12:29 UTC; section Lock range at the supply and temperature ends), and the two crossed-passive points by ``signoff sim benches/crossings.toml injection`` (12:29 to 12:45 UTC). The sign-off column is the sign-off run named in the README. lock_range_wide and centred_offset already stand on the pending list for the sign-off corners. The centred offsets above are the larger of the two outputs (600 MHz at every crossing), and at 1200 MHz they are −7.3, +22.2, +2.7 and +7.4 ps. On commit 7d64045, before the replica's NMOS starver moved to the line bias, the same runs gave 2.65, 2.18, 1.92 and 3.40 % on the narrower side, 3.45, 3.31, 2.16 and 3.91 % on the wider one, and centred offsets of 25.1, 48.1, 17.0 and 64.4 ps.

Lock range at the supply and temperature ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row lock_range_hot_high holds the injection bench at 1.89 V and 125 °C with the transistors and passives of each sign-off corner, where the pulses are narrowest. The twelve ends of supply and temperature with the passives on the transistors' side give, at 1.2 GHz and strength 4 (narrower / wider side, %):

.. list-table::
   :header-rows: 1

   * - transistors and passives
     - 1.71 V, −40 °C
     - 1.89 V, −40 °C
     - 1.71 V, 125 °C
     - 1.89 V, 125 °C
   * - tt
     - 2.66 / 3.46
     - 2.98 / 4.03
     - 2.47 / 2.84
     - 2.36 / 3.11
   * - ss, high
     - 2.70 / 3.51
     - 2.75 / 3.56
     - 2.28 / 2.65
     - 2.27 / 2.41
   * - ff, low
     - 2.83 / 3.85
     - 2.82 / 3.85
     - 2.42 / 3.38
     - 2.23 / 3.37

Every end holds at least 2 % on the narrower side (2.23 to 2.98 %; 2.17 to 2.77 % on commit 7d64045). With the old pulse generator the row read 1.73 / 0.74 / 1.89 % (tt, ss, ff at 1.89 V and 125 °C), where the pulses were 102 to 168 ps wide (Design failures, Lock range under 2 % at 1.89 V and 125 °C).

vmid at the supply and temperature ends
---------------------------------------

The band search counts every band at vmid, so every output must lie within 3 % of some band there at every combination of supply and temperature that the specification allows. The vmid bench (benches/ring.py --vmid, every band at vmid alone) was run by ``make vmid-crossings`` at both supply ends and both temperature ends of each process corner, with the passives on the transistors' side (tt, ss_hot, ff_cold) and against them (ss_hot_passives_low, ff_cold_passives_high). The rows vmid_coverage_slow_cold and vmid_coverage_fast_hot hold the two hardest points in the sign-off.

.. list-table::
   :header-rows: 1

   * - transistors and passives
     - supply, temperature
     - vmid (V)
     - slowest band (MHz)
     - fastest band (MHz)
     - outputs not reached
   * - tt
     - 1.71 V, −40 °C
     - 0.643
     - 363.1
     - 1614.8
     - 0
   * - tt
     - 1.89 V, −40 °C
     - 0.816
     - 377.9
     - 1677.9
     - 0
   * - tt
     - 1.71 V, 125 °C
     - 0.929
     - 380.2
     - 1454.5
     - 0
   * - tt
     - 1.89 V, 125 °C
     - 1.103
     - 404.3
     - 1554.6
     - 0
   * - ss, high
     - 1.71 V, −40 °C
     - 0.579
     - 249.2
     - 1333.1
     - 0
   * - ss, high
     - 1.89 V, −40 °C
     - 0.752
     - 261.3
     - 1394.9
     - 0
   * - ss, high
     - 1.71 V, 125 °C
     - 0.867
     - 263.1
     - 1214.8
     - 0
   * - ss, high
     - 1.89 V, 125 °C
     - 1.041
     - 284.1
     - 1321.0
     - 0
   * - ff, low
     - 1.71 V, −40 °C
     - 0.721
     - 545.4
     - 1965.0
     - 0
   * - ff, low
     - 1.89 V, −40 °C
     - 0.895
     - 564.3
     - 2034.7
     - 0
   * - ff, low
     - 1.71 V, 125 °C
     - 0.993
     - 569.4
     - 1783.3
     - 0
   * - ff, low
     - 1.89 V, 125 °C
     - 1.166
     - 600.5
     - 1891.1
     - 0
   * - ss, low
     - 1.71 V, −40 °C
     - 0.541
     - 399.0
     - 1485.9
     - 0
   * - ss, low
     - 1.89 V, −40 °C
     - 0.714
     - 440.9
     - 1639.7
     - 0
   * - ss, low
     - 1.71 V, 125 °C
     - 0.799
     - 396.4
     - 1292.8
     - 0
   * - ss, low
     - 1.89 V, 125 °C
     - 0.971
     - 446.7
     - 1455.4
     - 0
   * - ff, high
     - 1.71 V, −40 °C
     - 0.754
     - 314.8
     - 1631.4
     - 0
   * - ff, high
     - 1.89 V, −40 °C
     - 0.929
     - 325.8
     - 1688.7
     - 1 (1200 MHz, see Ring bench)
   * - ff, high
     - 1.71 V, 125 °C
     - 1.056
     - 351.8
     - 1538.5
     - 0
   * - ff, high
     - 1.89 V, 125 °C
     - 1.231
     - 361.1
     - 1588.9
     - 0

The tightest ends are the fastest band at ss, 1.71 V and 125 °C (1214.8 MHz, the sign-off corner ss_hot) and the slowest at ff, 1.89 V and 125 °C (600.5 MHz). vmid spans 0.54 to 1.23 V over the twenty points, inside the 0.4 to 1.4 V over which band_coverage is judged.

Closed loop at the crossings
----------------------------

``make loop-crossings`` runs the loop bench (the two-run form of ``make loop``, 1200 and 600 MHz) side by side at the corners that LOOP_CROSSINGS names: by default the four crossings and ff, 1.89 V, 125 °C with low passives (ff_hot_high in benches/crossings.toml), where the band search once failed. ``LOOP_RUNS=800,1000`` runs the other two ratios, into the folder that LOOP_CROSSINGS_OUT names. On the final circuit (the working tree of commit 2454110, whose circuits are the final ones) both were run on 2026-12-23 at the nine supply and temperature ends other than the sign-off corners, with the passives on the transistors' side, and at the three other crossings, twelve runs side by side each time: 1200 and 600 MHz from 12:42 to 12:53 UTC (``LOOP_CROSSINGS="ss_cold ff_hot_high ff_hot_low ss_hot_passives_low ff_cold_passives_high ss_cold_high ss_hot_high ff_cold_low tt_cold_low tt_cold_high tt_hot_low tt_hot_high" LOOP_CROSSINGS_OUT=build/lc-1200-600``) and 800 and 1000 MHz from 12:58 to 13:09 UTC (the same with ``LOOP_RUNS=800,1000`` into build/lc-800-1000). They ran on the drawn ring's extraction with the other blocks as schematics, and each run took 4.1 to 8.0 CPU minutes of ngspice, from the bench's own logs. The logic is the shipped RTL with the loop bench's short tracking time. The sign-off corners' 1200 and 600 MHz runs are the sign-off's own (README).

A ratio locks when run 1 settles, run 2 on transistors keeps the count and the sign, and the logic's lock bit is high at the end of run 2. The spur and the power are measured at 1200 MHz only, and the pulse width is the loop bench's own reading at 1200 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - lock at 1200 / 1000 / 800 / 600 MHz
     - static phase error, 1200 / 1000 / 800 / 600 MHz (at most 50 ps)
     - reference spur at 1200 MHz (at most −35 dBc)
     - power at 1200 MHz
     - pulse width at 1200 MHz (276 to 324 ps)
   * - ss_cold (ss, 1.71 V, −40 °C, passives high)
     - yes / yes / yes / yes
     - 11.7 / 3.2 / 0.9 / 26.5 ps
     - −28.1 dBc
     - 7.0 mW
     - 443 ps
   * - ss_cold_high (ss, 1.89 V, −40 °C, passives high)
     - yes / yes / yes / yes
     - 28.1 / 21.3 / 14.6 / 4.7 ps
     - −24.9 dBc
     - 8.6 mW
     - 401 ps
   * - ss_hot_high (ss, 1.89 V, 125 °C, passives high)
     - yes / yes / yes / yes
     - 32.6 / 22.5 / 22.4 / 13.7 ps
     - −30.1 dBc
     - 10.7 mW
     - 282 ps
   * - ff_cold_low (ff, 1.71 V, −40 °C, passives low)
     - yes / yes / yes / yes
     - 4.3 / 12.0 / 23.4 / 52.1 ps
     - −31.9 dBc
     - 8.9 mW
     - 308 ps
   * - ff_hot_low (ff, 1.71 V, 125 °C, passives low)
     - yes / yes / yes / yes
     - 24.1 / 29.3 / 39.9 / 50.6 ps
     - −31.1 dBc
     - 11.3 mW
     - 206 ps
   * - ff_hot_high (ff, 1.89 V, 125 °C, passives low)
     - yes / yes / yes / yes
     - 3.2 / 7.2 / 13.8 / 22.2 ps
     - −33.9 dBc
     - 14.1 mW
     - 194 ps
   * - tt_cold_low (tt, 1.71 V, −40 °C)
     - yes / yes / yes / yes
     - 10.4 / 3.6 / 4.5 / 28.0 ps
     - −29.3 dBc
     - 7.7 mW
     - 375 ps
   * - tt_cold_high (tt, 1.89 V, −40 °C)
     - yes / yes / yes / yes
     - 19.1 / 17.1 / 10.4 / 1.2 ps
     - −26.7 dBc
     - 9.4 mW
     - 346 ps
   * - tt_hot_low (tt, 1.71 V, 125 °C)
     - yes / yes / yes / yes
     - 0.5 / 12.1 / 16.6 / 30.1 ps
     - −36.5 dBc
     - 9.7 mW
     - 254 ps
   * - tt_hot_high (tt, 1.89 V, 125 °C)
     - yes / yes / yes / yes
     - 16.0 / 11.6 / 8.6 / 6.4 ps
     - −32.7 dBc
     - 12.0 mW
     - 234 ps
   * - ss_hot_passives_low (ss, 1.71 V, 125 °C, passives low)
     - no / yes / yes / yes
     - not measured / 31.3 / 32.3 / 42.1 ps
     - not measured
     - not measured
     - 281 ps
   * - ff_cold_passives_high (ff, 1.89 V, −40 °C, passives high)
     - no / yes / yes / yes
     - not measured / 38.0 / 36.7 / 28.2 ps
     - not measured
     - not measured
     - 394 ps

Every ratio locks at every supply and temperature end with the passives on the transistors' side, 1200 MHz at ss, 1.89 V, 125 °C included, but the static error at 600 MHz exceeds 50 ps at ff, 1.71 V at both temperatures (52.1 ps at −40 °C and 50.6 ps at 125 °C). There the injection bench's centred point at 600 MHz lies 63.1 and 50.5 ps from the output stage's crossing, errors of the same size, so they appear to share the open cause of the row centred_offset (Design failures, Static error over 50 ps at 600 MHz at ff and 1.71 V). At ss_hot_passives_low, ss transistors at 1.71 V and 125 °C with low passives, 1000, 800 and 600 MHz lock but 1200 MHz does not: the band that the search loads runs 20.4 MHz (1.7 %) below 1200 MHz at vmid, the centring run's pull gives a lock range of 11.8 MHz, and run 1 slipped 17 times in the first microsecond after release. The injection bench gives 1.91 % on the narrower side there (Design failures, 1200 MHz lost at ss_hot_passives_low). At ff_cold_passives_high, ff transistors at 1.89 V and −40 °C with high passives, 1200 MHz run 1 settles 74.0 ps from the centred point, where the detector bench's null lies 77.5 ps off (input skew −68.0 ps), and run 2 then moves in one direction with the wrong sign, so the bench counts it not locked although the logic's lock bit stays high; on commit 7d64045 it locked there with 48.3 ps (Design failures, 1200 MHz lost at ff_cold_passives_high). The spur misses −35 dBc at every point but tt_hot_low (What a miss means). The power limit holds at tt only; ff_hot_high draws 14.1 mW. On commit 7d64045, before the replica's NMOS starver moved to the line bias, the same twelve runs locked every ratio at every point but 1200 MHz at ss_hot_passives_low, with static errors of at most 36.6 ps at the ends, 53.6 ps at 600 MHz at ss_hot_passives_low and 48.3 ps at 1200 MHz at ff_cold_passives_high, and spurs of −19.5 to −36.3 dBc.

What a miss means
-----------------

A row missed at a crossing means that the block misses the specification's limit, or the project's own limit, at an operating point that the specification allows. It is a design failure of that block, recorded with its cause in Design failures, section Corner crossings, and stays open until the block is mended. The mended case then becomes a row at that crossing. A run that is not measured says nothing about the block, only that its bench cannot measure there, and is listed in the same way until the bench is mended.

In the first run of ``make crossings`` (2026-12-21, with the pulse generator before each pulse was timed by one line) most misses traced back to the bias and the pulse generator. The pulse line's starved stages, the injector, the detector DAC and the ring tails are all set by the constant-gm bias, whose current spreads from 13.2 to 33.9 µA at the crossings, and their sizes were balanced at the sign-off corners. The pulse generator feeds both the injection bench and the detector bench, so its widths (536 ps at ss_cold, 246 ps at ff_hot_low and 396 ps at ss_hot_passives_low against 276 to 324 ps) reach their figures too. The width does not simply follow the bias current. A low current widens it at ss_cold (13.4 µA) and a high one narrows it at ff_hot_low (31.7 µA), but at ss_hot_passives_low a high current (33.9 µA) widens it. With the transistors of that corner, the pulsegen deck gives 382 to 394 ps with low resistors and 297 to 312 ps with high ones, whatever the capacitors (plain ngspice, the kit's combined models, resistor and capacitor corners swapped), so the resistors set the width there. With the final pulse generator the widths are 443.6 ps at ss_cold, 204.7 ps at ff_hot_low, 278.4 ps at ss_hot_passives_low (met) and 393.1 ps at ff_cold_passives_high (Pulsegen deck): the two starved stages that time each pulse go as the supply over the bias current, and the bias current's spread still sets the misses (pending crossings-pulse-width).
