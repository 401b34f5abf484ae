Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had the requirements and the plan and nothing else. Each finding below is a failing case that they worked through by hand. The fix is part of the architecture that the circuits implement. A second reading of the plan found five more cases (S1 to S5), which were checked against the design as built. The first transistor loop was then read as built, with block runs and a whole sign-off run (L1 to L12), and the plan's changes that followed were read once more (P1 to P5).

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
     - The reference path starts at the half tap of a delay line built in two equal halves and passes through a replica XOR, replicas of the loaded outbuf stages and a replica of the divider's output flop.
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
     - injection bench, lock_range_pct at every corner (row lock_range); loop bench spur_dbc (row reference_spur). The binding 2 % holds at every corner, the 2.2 to 2.8 % window does not (tt 2.56/3.00 %, ss_hot 5.69/4.25 %), and the spur misses −35 dBc at tt; both stand on the pending list.
   * - R4
     - A 5-bit bank steps 6.3 % near 1.2 GHz, so a ratio change could start 6 % off, outside the ±5 % acquisition range.
     - serious
     - A 6-bit bank with steps of at most 3 % near 1.2 GHz, a table of both bracketing bands with their residuals, and a re-search of every entry after loss of lock.
     - ring bench step_max_pct. The ratio-change cases wait for the model and the logic.
   * - R5
     - dt/dV grows as 1/f_out, so a fixed detector current puts the unity-gain frequency at 2.0 MHz at 600 MHz and 1.15 MHz at 1.2 GHz, and the corner spread takes both ends out of 0.5 to 3 MHz.
     - serious
     - The detector current is set per ratio by ipd_code, in proportion to f_out.
     - detector DAC built. Bandwidth and margin at every ratio and corner wait for the model.
   * - R6
     - A 100 MHz div_out sampled on a 100 MHz ref_clk shows only the beat, so the band search loses the sign of the error.
     - serious
     - The band search and the reference watchdog count in a div_out domain, read through a Gray-coded synchronised count.
     - waits for the logic.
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
     - waits for the logic.
   * - R11
     - A slip moves div_out by one ring period, inside the sampling margin, and a stopped reference also stops ref_clk, so lock stays asserted.
     - moderate
     - The divider flags any count other than its restart count at a rising-edge pulse. A watchdog in the div_out domain sees a stopped reference.
     - slip flag built and checked in the divider bench. The watchdog waits for the logic.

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
     - pulsegen gives pulse_rise, a pulse on rising reference edges only, which the divider uses for its restart and slip check. The logic will launch div_sync on the falling ref_clk edge with a constrained delay.
     - pulse_rise built; the divider bench restarts the count from it with the ring early and late by 0.22 of a period (restart_n6_early_ps, restart_n6_late_ps, restart_n3_late_ps). The div_sync timing waits for the logic and its flow.
   * - S2
     - The Vctrl span budget omitted supply drift. Calibrated at one temperature and supply extreme and run at the other, the ring needs 15.9 % of correction, beyond the ±12 % span.
     - serious
     - |K_v| is raised to about 620 MHz/V near 1.2 GHz (0.52 of the frequency a volt, against the plan's 290 MHz/V). The tuned load stops conducting near Vctrl 1.2 V, so the span from vmid is +27 % and −13 % at tt: the upward side covers the case, the downward side (slower ring) falls short of 15.9 % by about 3 %. This stays open.
     - ring bench tuning. A model case calibrated at one extreme and run at the other waits for the model.
   * - S3
     - A single injected stage is pulled least at its voltage peak, 30 ° from the nearest crossing. A fixed replica delay then aligns only one ratio (69 ps left at 1.2 GHz against 139 ps at 600 MHz).
     - serious
     - The case held, and the suggested fix did not hold on transistors: equal sinks on two adjacent stages put the centred point near the crossing of the later stage, 126 ° and 136 ° from the output stage's crossing at 1200 and 600 MHz, because a sink's null lies about 0.11 of a period after its own node's fall, not at its trough. The injector now sinks from the stage before the output and from the output stage in the ratio 4 to 1, which puts the centred point within 12 ps of the output stage's rising crossing at all four ratios at tt.
     - injection bench centred_offset_ps at every corner (project row centred_offset); loop bench phase_error_ps at 1200 and 600 MHz.
   * - S4
     - A re-search after loss of lock runs the free ring up to 1.2 GHz while the tile is set for 600 MHz, and clk_out follows the ring.
     - serious
     - outbuf gates clk_out with a glitch-free enable, clk_en. The sequencer will hold it low from loss of lock or start-up until the selected ratio is reacquired.
     - outbuf bench shortest_high_ps and shortest_low_ps while clk_en toggles at every phase: 411 and 421 ps at 1200 MHz at tt, no runt. At ff_cold the bench's enable measurement finds no edges, so the case is not yet a row; it stands on the pending list. The sequencer control and its logic bench case wait for the logic.
   * - S5
     - A stopped reference stops ref_clk, so the watchdog's synchronised count never reaches the lock detector. Lock stays asserted while Vctrl drifts to its rail.
     - serious
     - The watchdog in the div_out domain will clear lock and pd_en and set the sticky flag asynchronously, with release synchronised to ref_clk.
     - waits for the logic.

No limit of the specification was eased for any of these cases.
