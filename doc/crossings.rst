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
     - no

The injector is one of the three blocks that the specification keeps from the published design, and the ring bench holds it idle, so its shortest bench is the injection bench. The detector and the filter have no deck of their own, and the detector bench, which also carries the pulse generator's replica path and the divided path, is their shortest bench. At a crossing it runs the nominal circuit only, because the mismatch row is judged at tt. The logic has no crossing run, because no analog corner bears on its bench, which runs around the model, and its timing is checked by the flow at the kit's own slow and fast Liberty corners. The closed loop and the model are assemblies of these blocks, not blocks, and are not run at the crossings.

Running
-------

``make crossings`` runs every bench above at every crossing, one run at a time, and shows each bench's progress and row lines as it goes. ``make crossings SHORTEST=ring`` reruns one bench, and ``CROSSINGS=ss_cold`` limits the corners. Each run's output is in build/crossings/CORNER-BENCH.txt and its folders in build/crossings/CORNER-BENCH/. The benches take their blocks from signoff/ilcm.toml, so once it names the drawn ring's layout the same target simulates the extracted ring. Every run is nominal and a single job, because signoff would otherwise start the detector bench's 20 mismatch seeds side by side at a crossing.

signoff judges every row whose figure the bench prints, and exits 1 when any row is missed or not measured, so its exit status does not separate a block that misses a limit from a bench that failed. The target therefore prints the row lines and fails only for a run whose bench printed no figures. In that case signoff reports each row of the bench as not measured, together with the bench's own error, and the run is listed below as not measured, not as a block failure. The rows divider_power and outbuf_power are stated at tt alone, and their figures at the crossings are shown for information.

Run
---

``make crossings`` was run on 2026-12-21 from 09:28 to 10:25 UTC, on the schematic of the working tree, as two invocations side by side (SHORTEST=injection, and the other benches) on a machine at a load average of 6 to 8. The detector bench first started its 20 mismatch seeds eight at a time and was stopped, and it was then run again with the single nominal job that the target now asks for. The decks and the ring bench start one run each, so they were not affected. The ring was being re-centred for its drawn layout at the time. Every ring, detector and injection run used circuits/ring.sp as it stood from 08:25 UTC (degeneration resistors drawn at 0.69 by 1.76 µm), and the file did not change between 09:28 and 10:25 UTC. ``make crossings SHORTEST=ring`` reruns the ring on a later netlist.

The runs took about 1.3 CPU minutes for the four decks together at each crossing, 3.5 to 4.9 for the ring bench, 1.0 to 1.2 for the detector bench and 10.8 to 13.4 for the injection bench (ngspice's CPU time as each command bench logs it).

Results
-------

Every figure is from the schematic. Sign-off gives the range over tt, ss_hot and ff_cold in the last sign-off run.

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
     - pulse_width 536.1 ps, missed
     - pulse_width 245.8 ps, missed
     - pulse_width 395.9 ps, missed
     - met
   * - divider
     - met
     - met
     - met
     - met (divider_power 0.872 mW over its tt budget)
   * - output buffer
     - met
     - met
     - met
     - met
   * - ring
     - band_step_1200 7.09 % and supply_pushing 1.17 % per 10 mV, missed
     - not measured
     - band_step_1200 3.33 %, missed
     - band_step_1200 5.43 %, missed
   * - injector
     - lock_range 1.53 % and centred_offset 38.8 ps, missed
     - lock_range_wide 4.56 %, missed
     - lock_range_wide 3.80 % and centred_offset 45.2 ps, missed
     - lock_range_wide 3.65 % and centred_offset 66.8 ps, missed
   * - detector and filter
     - detector_null_corners 2137.5 ps, missed
     - detector_null_corners 54.4 ps, missed
     - detector_null_corners 125.7 ps, missed
     - not measured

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
     - 0.852 to 0.941
     - 0.851
     - 0.851
     - 0.850
     - 0.942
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
     - 288.5 to 307.2
     - 502.2 to 536.1, missed
     - 245.8 to 258.6, missed
     - 384.1 to 395.9, missed
     - 302.5 to 321.9

Divider deck
~~~~~~~~~~~~

Every row is met at every crossing except divider_power at ff_cold_passives_high.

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
     - 0.053
     - 0.0014
     - 0.0085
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
     - −0.46
     - 0.90
     - −1.21
   * - divider_restart_early_n6
     - ±100 ps
     - −10.56
     - −0.46
     - 0.87
     - −0.48
   * - divider_restart_late_n5
     - ±100 ps
     - −4.99
     - 5.68
     - 3.35
     - 0.95
   * - divider_restart_early_n5
     - ±100 ps
     - −5.19
     - 15.30
     - 3.26
     - 5.20
   * - divider_slip_clean
     - ±0.1
     - −0.0002
     - 0.0016
     - 0.0003
     - 0.0086
   * - divider_slip_flagged
     - at least 0.9
     - 0.998
     - 0.999
     - 0.998
     - 1.000
   * - divider_power (tt only)
     - at most 0.8 mW
     - 0.659
     - 0.782
     - 0.713
     - 0.872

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
     - not measured
     - 0
     - 0
   * - band_overlap
     - at least 20 %
     - 88.05 and above
     - 91.11
     - not measured
     - 91.56
     - 91.05
   * - vmid_coverage
     - 0
     - 0
     - 0
     - not measured
     - 0
     - 0
   * - band_step_1200
     - at most 3 %
     - 3.75 to 5.60, missed
     - 7.09, missed
     - not measured
     - 3.33, missed
     - 5.43, missed
   * - supply_pushing
     - at most 1 % per 10 mV
     - 0.343 to 0.864
     - 1.172, missed
     - not measured
     - 0.869
     - 0.335

At ff_hot_low the ring bench stopped at band 32, the first band of its fifth group of eight, with 49 time points in a cycle against the 50 that it requires. A group's step is a fiftieth of the previous band's period at 0.4 V, and band 32, started from the operating point, ran faster than band 31 had after its switch. Bands 0 to 31 ran from 2605 to 1269 MHz at 0.4 V and from 2228 to 1058 MHz at vmid. A copy of the bench whose later groups take steps 10 % shorter, run outside signoff with the same header and netlist, went through all 64 bands (236 CPU seconds). It reached every output over Vctrl 0.4 to 1.4 V with at least 90.68 % of overlap, a band step of 2.50 % near 1200 MHz and a pushing of 0.484 % per 10 mV, but its slowest band runs at 648 MHz at vmid, 8 % above 600 MHz, so uncovered_vmid_outputs is 1 and the band search cannot find a 600 MHz preset at ff_hot_low. These figures are from a changed bench and stand for no row. band_step_1200 already stands on the pending list for the sign-off corners.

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
     - 2.92 to 5.40
     - 2137.5, missed
     - 54.4, missed
     - 125.7, missed
     - not measured
   * - detector_own_null_ps at 0.4, 0.9 and 1.4 V
     -
     -
     - −286.6, −2115.5, −33.8
     - −7.1, 2.0, −22.8
     - −84.4, 8.1, −62.0
     -
   * - input_skew_ps
     -
     -
     - 22.0
     - 31.6
     - 41.3
     -
   * - ipd_code3_ua
     - 15 (nominal)
     -
     - 9.8
     - 24.4
     - 24.3
     -

At ss_cold the detector has not settled at the end of its 150 ns hold at 0.9 V. Its current still moves by the equivalent of 4.0 ns a reference period (null_drift_ps), so the null read there is not a rest point. At ff_cold_passives_high the bench's injection run stopped at 4.6 ns with "too many iterations without convergence", and the bench ended on one ring crossing where it needs several.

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
     - 2.50 to 3.20
     - 1.53, missed
     - 2.75
     - 3.06
     - 3.00
   * - lock_range_wide
     - at most 3.2 %
     - 3.07 to 3.48, missed at ss_hot
     - 3.20
     - 4.56, missed
     - 3.80, missed
     - 3.65, missed
   * - centred_offset
     - at most 25 ps
     - 4.58 to 14.97
     - 38.78, missed
     - 16.83
     - 45.17, missed
     - 66.82, missed

lock_range_wide already stands on the pending list for ss_hot. The centred offsets above are those of 600 MHz, and at 1200 MHz they are −18.8, +4.6, −29.0 and +20.6 ps.

What a miss means
-----------------

A row missed at a crossing means that the block misses the specification's limit, or the project's own limit, at an operating point that the specification allows. It is a design failure of that block, recorded with its cause in Design failures, section Corner crossings, and stays open until the block is mended. The mended case then becomes a row at that crossing. A run that is not measured says nothing about the block, only that its bench cannot measure there, and is listed in the same way until the bench is mended.

Most misses of this run trace back to the bias and the pulse generator. The pulse line's starved stages, the injector, the detector DAC and the ring tails are all set by the constant-gm bias, whose current spreads from 13.2 to 33.9 µA at the crossings, and their sizes were balanced at the sign-off corners. The pulse generator feeds both the injection bench and the detector bench, so its widths (536 ps at ss_cold, 246 ps at ff_hot_low and 396 ps at ss_hot_passives_low against 276 to 324 ps) reach their figures too. The width does not simply follow the bias current. A low current widens it at ss_cold (13.4 µA) and a high one narrows it at ff_hot_low (31.7 µA), but at ss_hot_passives_low a high current (33.9 µA) widens it. With the transistors of that corner, the pulsegen deck gives 382 to 394 ps with low resistors and 297 to 312 ps with high ones, whatever the capacitors (plain ngspice, the kit's combined models, resistor and capacitor corners swapped), so the resistors set the width there.
