Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had the requirements and the plan and nothing else. Each finding below is a failing case that they worked through by hand. The fix is part of the architecture that the circuits implement. A second reading of the plan found five more cases (S1 to S5), which were checked against the design as built. The first transistor loop was then read as built, with block runs and a whole sign-off run (L1 to L12), and the plan's changes that followed were read once more (P1 to P7).

The last column says what covers each case now. Figures in it come from the sign-off run named in the README. A case whose cover is not built yet, or whose row is still missed, stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector's reference marked the pulse's leading edge and had no replica of outbuf or of the divider's clock-to-output. About 300 ps stayed uncancelled, which fails the 50 ps row at ss_hot and gives a spur near −19 dBc at tt.
     - serious
     - The reference path starts at a tap of the pulse line that leads the pulse centre by a nearly constant time and passes through a stage in place of the pulse gate, replicas of the loaded outbuf stages and a replica of the divider's output flop.
     - loop bench, phase_error_ps at every corner and both ratios (row static_phase_error), spur_dbc (row reference_spur); detector bench (row static_phase_error_mismatch).
   * - R2
     - At N = 3 and 5 the divided edge falls half a ring period from every tap, outside Adler's ±T/4, so the odd ratios had no stable lock point.
     - serious
     - The divider counts clk_ring_b for N = 3 and 5, outbuf gives both polarities with matched delay, and the restart is gated to the rising-edge pulse.
     - loop bench, 600 MHz run (N = 3), locked and phase_error_ps at every corner.
   * - R3
     - The spur budget used the narrowest lock range. At ±3 % a 15 ps offset gives −33.8 dBc, and the Vctrl ripple adds about −49 dBc.
     - serious
     - The nominal lock range is held at 2.2 to 2.8 % by mirroring the injector's unit from the ring's tail. The systematic offset is budgeted at 10 ps with the ripple added.
     - injection bench, lock_range_pct at every corner (row lock_range); loop bench spur_dbc (row reference_spur). The binding 2 % holds at every corner (2.67, 3.20 and 2.50 % on the narrower side), the 2.2 to 2.8 % window does not (wider side 3.07, 3.48 and 3.07 %), and the spur misses −35 dBc at tt and ff_cold (−34.2, −35.3 and −32.8 dBc); both stand on the pending list. The spur is set by the ring crossing under each pulse, whose clk_out edge comes about 20 ps early once a 200 MHz cycle, not by the static offset.
   * - R4
     - A 5-bit bank steps 6.3 % near 1.2 GHz, so a ratio change could start 6 % off, outside the ±5 % acquisition range.
     - serious
     - A 6-bit bank with steps of at most 3 % near 1.2 GHz, a table of both bracketing bands with their residuals, and a re-search of every entry after loss of lock.
     - ring bench step near 1.2 GHz (project row band_step_1200, pending at 3.75 to 5.60 %); model bench settle_error_ps for all 12 changes and after a ±10 % drift (row ratio_settling); logic bench cases of every ratio change and of a change after a 10 % drift.
   * - R5
     - dt/dV grows as 1/f_out, so a fixed detector current puts the unity-gain frequency at 2.0 MHz at 600 MHz and 1.15 MHz at 1.2 GHz, and the corner spread takes both ends out of 0.5 to 3 MHz.
     - serious
     - The detector current is set per ratio by ipd_code, in proportion to f_out.
     - model bench bandwidth_mhz and phase_margin_deg at every ratio and corner (rows tracking_bandwidth, phase_margin).
   * - R6
     - A 100 MHz div_out sampled on a 100 MHz ref_clk shows only the beat, so the band search loses the sign of the error.
     - serious
     - The band search and the reference watchdog count in a div_out domain, read through a Gray-coded synchronised count.
     - logic bench band-search cases with the ring 2.5 % fast and 2.5 % slow (row logic_bench); a planted binary count across the crossing is caught by the same bench (fault logic_binary_count).
   * - R7
     - With a plain PMOS mirror the output at 0.4 to 1.4 V against a diode near 1 V gives about 2.5 % current error, about 31 ps of null offset.
     - serious
     - The mirror's reference drain is held at the output voltage.
     - detector bench, null at Vctrl 0.4, 0.9 and 1.4 V on 20 mismatch seeds (row static_phase_error_mismatch).
   * - R8
     - At a 0.5 MHz corner acquisition needs about 3.7 us, so a 2 us run ends unsettled.
     - moderate
     - The loop run continues until its own settling test holds, at most 5 us, and reports locked = 0 otherwise.
     - loop bench at ss_hot (row lock).
   * - R9
     - A 200 ps locked offset is 86 ° at 1.2 GHz, at the edge of lock, so it cannot be the start condition.
     - moderate
     - The start error is the ring's phase when the run starts, before injection pulls it in. A 600 MHz run is added.
     - loop bench start_error_ps at both ratios (row lock_start_error).
   * - R10
     - With strength at 0 or injection lost, the detector and filter form a type-2 loop with about −13 ° of margin.
     - moderate
     - The logic opens the loop (pd_en low, Vctrl held) on loss of lock and while strength is below code 2.
     - logic bench cases: strength written to 0 in lock, and loss of lock (row logic_bench).
   * - R11
     - A slip moves div_out by one ring period, inside the sampling margin, and a stopped reference also stops ref_clk, so lock stays asserted.
     - moderate
     - The divider flags any count other than its restart count at a rising-edge pulse. A watchdog in the div_out domain sees a stopped reference.
     - divider deck, slip flag low on clean checks and raised on a planted slip at every corner (project rows divider_slip_clean, divider_slip_flagged; fault divider_slip_state); logic bench cases of a slip and of a reference stopped for 1 us (row logic_bench).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - pulse fires on both reference edges. Routed logic launches div_sync a nanosecond or more after the rising edge, so the restart can catch the falling-edge pulse and put div_out half a reference period off, where the detector's slope is reversed.
     - serious
     - pulsegen gives pulse_rise, a pulse on rising reference edges only, which the divider uses for its restart and slip check. The logic launches div_sync from the falling ref_clk edge.
     - divider deck, restart with the ring a quarter period early and late at N = 6 and 5 (project rows divider_restart_*); logic bench acquisition cases (row logic_bench). The constrained delay of div_sync waits for the flow and stands on the pending list.
   * - S2
     - The Vctrl span budget omitted supply drift. Calibrated at one temperature and supply extreme and run at the other, the ring needs 15.9 % of correction, beyond the ±12 % span.
     - serious
     - The magnitude of K_v is raised to about 620 MHz/V near 1.2 GHz (0.52 of the frequency a volt, against the plan's 290 MHz/V). The tuned load stops conducting near Vctrl 1.2 V, so the span from vmid is +27 % and −13 % at tt: the upward side covers the case, the downward side (slower ring) falls short of 15.9 % by about 3 %. This stays open.
     - ring bench tuning (K_v now −730 to −970 MHz/V); model bench settling after a ±10 % drift (row ratio_settling). `make model-extremes` runs the model calibrated at one extreme and run at the other (doc/model.rst): from hot to cold the ring runs 22 % slow and lock holds, from cold to hot it runs 23 to 28 % fast, Vctrl passes the 1.4 V end and lock is lost until the band search runs again. This stands on the pending list.
   * - S3
     - A single injected stage is pulled least at its voltage peak, 30 ° from the nearest crossing. A fixed replica delay then aligns only one ratio (69 ps left at 1.2 GHz against 139 ps at 600 MHz).
     - serious
     - The case held, and the suggested fix did not hold on transistors: equal sinks on two adjacent stages put the centred point near the crossing of the later stage, 126 ° and 136 ° from the output stage's crossing at 1200 and 600 MHz, because a sink's null lies about 0.11 of a period after its own node's fall, not at its trough. The injector now sinks from the stage before the output and from the output stage in the ratio 4 to 1, which puts the centred point within 12 ps of the output stage's rising crossing at all four ratios at tt.
     - injection bench centred_offset_ps at every corner (project row centred_offset); loop bench phase_error_ps at 1200 and 600 MHz.
   * - S4
     - A re-search after loss of lock runs the free ring up to 1.2 GHz while the tile is set for 600 MHz, and clk_out follows the ring.
     - serious
     - outbuf gates clk_out with a glitch-free enable, clk_en. The sequencer holds it low from loss of lock or start-up until the selected ratio is reacquired.
     - outbuf deck, shortest pulse at clk_out while clk_en switches at 12 phases each way, at every corner (project row outbuf_runt); logic bench case of clk_en through a reacquisition (row logic_bench).
   * - S5
     - A stopped reference stops ref_clk, so the watchdog's synchronised count never reaches the lock detector. Lock stays asserted while Vctrl drifts to its rail.
     - serious
     - The watchdog in the div_out domain clears lock and pd_en and sets the sticky flag asynchronously, with release synchronised to ref_clk.
     - logic bench case of a reference stopped for 1 us, with the outputs checked while it is still stopped (row logic_bench).

First loop
----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A run that never locked still printed a phase error, spur and power. A ring slipping steadily folds its offsets over a period and averages to about 0 ps, so the phase error row read as met where lock failed.
     - serious
     - A run that does not lock prints its phase error, spur and power as nan, which the sign-off counts as not measured.
     - tests of the loop's measurement code on a synthetic slipping track (tests/test_loopmeas.py, tests/test_loop.py); loop bench at every corner.
   * - L2
     - The detector's null was measured from the pulse centre, not from the centred injection point, which lies 12 to 22 ps from it.
     - serious
     - The detector bench finds the centred point of the real ring under injection at its own corner and seed, and measures the null from it.
     - detector bench at every corner (project row detector_null_corners) and on 20 seeds (row static_phase_error_mismatch): 12.86, 28.91 and 11.82 ps at tt, ss_hot and ff_cold, 4.19 to 40.69 ps over the seeds at tt (sign-off run of 2454110, drawn ring extracted). Measured from the real centred point, the first replica path showed its lag (46 to 63 ps), which the replica was then changed to follow.
   * - L3
     - At ss_hot no band reached 1200 MHz at vmid, and at ff_cold the slowest band was 631 MHz at vmid, so the band search at vmid could not find a preset.
     - serious
     - A faster pair (L = 0.15 um), 600 uA tails and a lighter bank put every output within reach at vmid: the fastest band runs at 1827 MHz at tt and 1475 MHz at ss_hot at vmid and the slowest at 549 MHz at ff_cold (schematic ring).
     - ring bench, outputs not reached at vmid (project row vmid_coverage) at every corner. The band step near 1.2 GHz (6.44, 5.72 and 7.54 % at tt, ss_hot and ff_cold on the drawn ring, sign-off run of 2454110) is over the 3 % budget (project row band_step_1200, pending): 63 equal steps cannot cover the range that vmid needs at every corner, and a seventh bank bit changes the band port.
   * - L4
     - The lock range at strength 4 spread from 2.25 % to 4.97 % over the corners, because the pulse width (220 to 420 ps) and the ring's node charge did not track.
     - serious
     - Two stages of the pulse line are starved from the injector's bias, with a plain stage between them, and each pulse is timed by one line, so the width holds at 289 to 311 ps at the three corners (project row pulse_width). The injector is weighted about 3 to 1 between b_p and outn.
     - pulsegen deck (row pulse_width); injection bench lock_range_pct (rows lock_range and lock_range_hot_high) and the wider side (project row lock_range_wide, pending: 3.85 % at ff_cold in the sign-off run of 2454110).
   * - L5
     - The PMOS loads are referred to vdd while C1, Rz and C3 returned Vctrl to vss, so a supply step moved the free-running ring at 0.96 % per 10 mV.
     - serious
     - C1, Rz and C3 return to vdd, so Vctrl follows the supply as the loads do.
     - ring bench supply pushing with Vctrl moving with the supply (project row supply_pushing, at most 1.0 % per 10 mV): 0.40, 0.86 and 0.34 % per 10 mV at tt, ss_hot and ff_cold; model bench 20 mV supply step with a 1 ns edge (project row supply_step_lock).
   * - L6
     - The sign-off took 285 CPU minutes on 8 cores and failed under load, where benches passed their time limits.
     - serious
     - The loop runs in the specification's two-run form at every corner, the other benches were made lean, benches hold no wall-clock limits of their own, and .ci/run prints the CPU minutes of each bench sampled from the running processes.
     - .ci/run's CPU table: 194 CPU minutes on a clean clone (221 before the benches were cut), against the 150 that CI must fit; the loop, injection and detector benches take 45, 38 and 33, and the overrun stands on the pending list.
   * - L7
     - The ring and injection benches were lighter than the top: no ring-node wires, no divider or tile loads, bare pulse wires.
     - serious
     - benches/blocks.py reads the block instances and wire estimates from circuits/ilcm.sp and adds the estimated loads of absent blocks from one table, and every scripted bench builds its decks from it.
     - tests/test_blocks.py; ring, injection, detector, loop, model and agreement benches.
   * - L8
     - The lock decision, the centred point and the band frequency had no tests.
     - serious
     - They are in the measurement modules, with tests of a settled track, a slipping track, a 3 ps drift, the slip flag high and an empty window.
     - tests/test_loopmeas.py, tests/test_loop.py, tests/test_blocks.py.
   * - L9
     - Documents named checks that no row judged (slip flag, restart offsets, outbuf's shortest pulse, band step), and the tables came from different runs.
     - moderate
     - Each is a project row: divider_slip_clean, divider_slip_flagged, the four divider_restart rows, outbuf_runt, outbuf_duty, outbuf_skew, band_step_1200. The README, this table and signoff/pending take their figures from one sign-off run.
     - sign-off.
   * - L10
     - The loop run always started on the side that injection pulls in without a slip.
     - moderate
     - The 1200 MHz run starts on the adverse side, against the drift.
     - loop bench, run 1 at every corner.
   * - L11
     - Both-edge injection turns a reference duty or level error into alternating pulse offsets.
     - serious for the product, no row
     - The datasheet will state the reference's limits from a sweep: 100 ps of spacing error per 1 % of duty at every corner, and 0.07 to 0.09 % of duty per 100 mV of high level.
     - `make pulsegen-sweep`, recorded in doc/pulsegen_sweep.rst.
   * - L12
     - The ripple pole sat at 11 MHz, the detector DAC gave 4.5 to 9 uA, and the trim capacitor was an NMOS gate on its C-V knee.
     - moderate
     - The ripple pole is near 20 MHz, the DAC gives 7.8 to 15.3 uA at tt, the trim capacitor is a cap_mim_m3_1, and C1 was doubled after the model showed 3.8 to 4.3 MHz of bandwidth at ff_cold.
     - model bench tracking_bandwidth and phase_margin at every ratio and corner: 1.36 to 1.54, 0.72 to 0.96 and 2.02 to 2.58 MHz with at least 73 ° of margin at tt, ss_hot and ff_cold.

Plan changes
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Full transistor settling at three corners would cost 390 to 640 CPU minutes.
     - serious
     - The specification's two-run form at every corner: settling with a phase-domain oscillator and divider fitted at the corner, then ten reference periods of the whole top on transistors started in lock. The full transistor settling at tt is `make loop-full`.
     - loop bench at every corner; `make loop-full`, run once at tt, locks at both ratios with 1.05 and 0.35 ps of static phase error and −34.5 dBc at 1200 MHz, against 1.28 and 1.12 ps and −34.2 dBc from the two-run form at the same corner (doc/loop_full.rst).
   * - P2
     - A second calibration voltage broke the ratio change.
     - serious
     - Every table entry is calibrated at vmid, and the bands reach every output at vmid at every corner.
     - ring bench (project row vmid_coverage); model bench settle_error_ps.
   * - P3
     - Ratio changes settled at the acquisition strength's bandwidth, about 2.5 times lower.
     - serious
     - The detector ran at its top code during acquisition, until P7.
     - logic bench ratio-change cases; model bench settle_error_ps for all 12 changes.
   * - P4
     - The pulse width's spread alone exceeded the lock-range window.
     - serious
     - The pulse width tracks the ring, 300 ps ± 8 % at every corner.
     - pulsegen deck (project row pulse_width).
   * - P5
     - A threshold reading of the phase-step recovery could move by a whole pulse.
     - moderate
     - The agreement compares the injection-point error at each of the first pulses and the fitted recovery per pulse.
     - agreement bench (row model_agreement): 6.8, 9.8 and 7.5 % at tt, ss_hot and ff_cold, met. The figure is sensitive to the transistor loop's start (a start 1 ps later gave 34.3 % at tt), which stands on the pending list.

   * - P6
     - At ss, 1.71 V, −40 °C and ff, 1.89 V, 125 °C, calibration at half the supply missed 1200 and 600 MHz.
     - serious
     - vmid lies 1.2 PMOS source-gate voltages below vdd.
     - vmid bench (rows vmid_coverage_slow_cold, vmid_coverage_fast_hot); row logic_bench_crossings.

   * - P7
     - The detector's code step kicked Vctrl, leaving a change into 600 MHz at ss_hot 31 ps off after 2 µs.
     - serious
     - The code steps at the band load, loop open.
     - model bench with a fitted code-step transient (row ratio_settling).

   * - P8
     - At 1.89 V and 125 °C the pulses narrowed to 102 to 168 ps and the lock range fell under 2 %.
     - serious
     - Each pulse is timed by one line's taps.
     - injection bench (row lock_range_hot_high).

No limit of the specification was eased for any of these cases.
