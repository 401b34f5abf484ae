Closed-loop bench
=================

The loop bench closes the loop at 1200 MHz (N = 6) and 600 MHz (N = 3) at every corner in the specification's two-run form. Run 1 lets the loop settle from preset codes with a behavioural oscillator in place of the ring, outbuf, divider and pulse timing. Run 2 runs the whole top on transistors for ten reference periods, started in the state that run 1 settled to. Each figure names its run. Under the sign-off the two ratios run one after the other, and ``make loop`` runs them side by side. The bench writes its progress to loop.log in its run folder.

Block measurements
------------------

Each ratio first measures its blocks on transistors at the corner, in three decks.

.. list-table::
   :header-rows: 1

   * - measurement
     - deck
     - result
   * - band search
     - ring, outbuf and bias, Vctrl at vmid
     - band, searched as the logic searches it, and its frequency after the search
   * - Vctrl search
     - the same deck restarted in the chosen band
     - Vctrl for N × 200 MHz within 0.05 %, gain and curvature of the ring
   * - free run
     - the same deck restarted at the found Vctrl
     - the ring's crossings from the start, with no injection
   * - centred run
     - ring, outbuf, pulsegen and bias, Vctrl from a source
     - centred offset, pull of one pulse, pulse and ref_pd timing, the crossing that clocks div_out
   * - divided path
     - ring, outbuf, divider and bias, started from the free run's initial levels
     - delay from that crossing to div_out's rising and falling edges, div_out's rise time

The centred run injects the ring at its own free-running frequency, as the detector bench does. It starts exactly as the free run does, and the free run's crossings match its own within 1 ps until its first pulse. One reference edge at 1.5 ns gives the pulse delay and moves the ring's phase by a measured shift. Every later pulse is placed 70 ps before a free-running crossing so moved, N crossings apart. The ring is pulled from there to the centred point, whatever its frequency error, and the pull of one pulse is fitted from the same track. When the first pulse lands within 20 ps of the centred point, the track holds only the offsets' noise, and the run is made again with the pulses 140 ps ahead. Pulses are added a reference period at a time until the means of the last three pulse pairs lie within 3 ps, and their mean is the centred point. Pair means of a settled ring still scatter by about 3 ps at 600 MHz, so the centred point is good to about 2 ps there. Every pulse goes into the reference source at once, because a PWL source altered to a longer one mid-run put later pulses up to 130 ps off their edges. The ring in these decks runs within 0.2 % of the target over the pulses, which moves the centred point by well under a picosecond. At ff_cold gmin stepping fails on the centred deck, so there it finds its operating point by source stepping alone, which gives the same levels about 15 s sooner.

The divided path starts without an operating point (uic), because the divider's dynamic stages leave the deck without one at ff_cold. The divider counts from its power-up state, and every divided edge after 4 ns is timed from the ring crossing that clocked it, through the counted clock (clk_ring for even N, clk_ring_b for odd N). The stand-in's div_out delay is the counted crossing of the centred run (N/2 ring periods after the pulse) plus this delay.

Run 1
-----

The stand-in model/behavioural/oscillator.sp takes the fitted gain and curvature, the lock range from the pull of one pulse, and the measured delays and duty of ref_pd and div_out. Bias, detector and filter are transistors. The stand-in runs at the band search's frequency at vmid, because the logic starts the loop in the bank state that the search leaves. The run starts with Vctrl preset to vmid and the ring 0.42 of a ring period from the centred point. At 1200 MHz it starts on the side that injection must pull against the drift (the adverse side), and at 600 MHz on the other. The preset is released and pd_en rises 100 ns after the first pulse. A settling check runs every ten reference periods, and the run stops when the offset has settled and the detector's working-point integrator moves less than 4 mV from one check to the next, after 5 us or after 20 slips. Run 2 starts that integrator from run 1's level. It runs at a 20 ps step limit, because coarser steps leave the detector's input edges between time points and the run hunts.

Run 2
-----

The whole top starts in lock, without an operating point, from the centring deck's initial levels with the divider from its power-up state. The filter (ipd and vctrl) and every inner node of the detector are held by the bench's own transconductors at their mean levels over the last reference period of run 1. The detector's working-point integrator (2.3 pF) settles over hundreds of nanoseconds, so it must start from run 1's state like the filter. The two detector nodes that sit at the output's level (a and o2) are moved with the held Vctrl. Vctrl is held where the free run's ring would run, over run 2's window, at the frequency that the stand-in had at run 1's settled Vctrl, because the stand-in runs at the band search's frequency at vmid and the fresh ring of run 2 does not (up to 50 mV apart at 1200 MHz). After 20 ns of free running, one secant step on the held Vctrl corrects the remaining difference between the tuning deck and the top. A fresh ring keeps slowing as its bank settles, by about 2 MHz at 1200 MHz between 12 ns and run 2's window, so the step aims at the frequency of the last 8 ns plus the free run's own slowing from then to the window. Run 2 therefore carries run 1's frequency error and offset. The first reference edge is placed so that the first pulse finds the ring at run 1's offset, and the divider restarts on that pulse. The detector is enabled throughout, and the loop state is released midway between the first divided edge and the next ref_pd edge, where the 200 MHz ripple on C1 passes its mean. Periods 2 to 9 are the steady window. Run 2 uses the KLU solver, which saves about 16 % of its time.

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - definition
   * - locked
     - 1 and 2
     - run 1 settled, and in run 2 div_out is within 0.1 % of 100 MHz, slip stays low, the period-averaged offset comes to rest (its last change under 0.8 of the largest, none over 2 ps, or the changes of the window's second half not all one way) and every pulse lies within a quarter ring period of the centred point
   * - start_error_ps
     - 1
     - offset of the ring from the centred point at the first pulse
   * - phase_error_ps
     - 2
     - mean offset of the injection point from the centred point over the steady window
   * - spur_dbc
     - 2
     - largest reference sideband of clk_out at 1200 MHz over the steady window
   * - power_mw
     - 2
     - mean supply power at 1200 MHz over the steady window

A run that is not locked prints nan for its phase error, spur and power. Every figure is printed once for each ratio with the output as suffix, and once without it, where signoff takes the worst.

Results
-------

Each corner was run once through ``signoff sim signoff/ilcm.toml loop`` on the working tree of the commit that gave the divider its check flop (d452a01), on 2026-12-22, the three corners side by side; the CI run of that commit printed the same static phase errors, spurs and powers. The ring is the drawn ring's extraction and the other blocks are schematics. The centred offset is the centring run's, the offset at settling is run 1's against the centred point, and drift is the change of a straight-line fit across run 2's window.

.. list-table::
   :header-rows: 1

   * - corner
     - output
     - locked
     - start error (run 1)
     - centred offset
     - offset at settling (run 1)
     - static phase error (run 2)
     - drift (run 2)
     - spur (run 2)
     - power (run 2)
   * - tt
     - 1200 MHz
     - yes
     - 350 ps
     - +12.9 ps
     - +6.4 ps
     - 4.7 ps
     - +2.1 ps
     - −34.0 dBc
     - 9.56 mW
   * - tt
     - 600 MHz
     - yes
     - 700 ps
     - +42.7 ps
     - −25.9 ps
     - 22.0 ps
     - +8.8 ps
     - 
     - 
   * - ss_hot
     - 1200 MHz
     - yes
     - 350 ps
     - +5.3 ps
     - −1.7 ps
     - 1.6 ps
     - +8.2 ps
     - −37.8 dBc
     - 8.57 mW
   * - ss_hot
     - 600 MHz
     - yes
     - 700 ps
     - +35.5 ps
     - −35.6 ps
     - 34.4 ps
     - +25.0 ps
     - 
     - 
   * - ff_cold
     - 1200 MHz
     - yes
     - 350 ps
     - +25.9 ps
     - +16.6 ps
     - 13.7 ps
     - +6.0 ps
     - −30.1 dBc
     - 10.75 mW
   * - ff_cold
     - 600 MHz
     - yes
     - 700 ps
     - +59.8 ps
     - −16.9 ps
     - 11.5 ps
     - −1.8 ps
     - 
     - 

All six runs lock from their start errors, 350 ps on the adverse side at 1200 MHz and 700 ps at 600 MHz, and run 1 settles within 500 to 600 ns at both ratios. At ss_hot, 1200 MHz, run 1 slips two ring cycles while it pulls in against a drift of −27.5 MHz at vmid, and slips no more after 300 ns. The fresh ring still slows through run 2's window, so the offset drifts by 2.1 to 8.2 ps at 1200 MHz and by up to 25.0 ps at 600 MHz, and the static phase error is the mean over the window.

The reference spur misses −35 dBc at tt and ff_cold. It is set by the ring crossing under each pulse, whose clk_out edge comes about 20 ps early against the other five of the 200 MHz cycle, because the injected current pulls that crossing. In the earlier runs on the schematic the lines at ±200 MHz (−34.4, −34.8 and −32.7 dBc at tt, ss_hot and ff_cold) and ±400 MHz were nearly equal, as a short disturbance once a cycle gives. In the runs above the ±100 MHz lines from the rising- against falling-edge pulses lie at −46.7 to −53.2 dBc and the ±200 MHz lines at −30.3 to −38.7 dBc. The attempts are recorded under Loop bench in the design failures.

CPU
---

CPU seconds of each ngspice session, measured by an earlier bench on the schematic ring, and the whole bench's user and system time, on the shared machine with two ratios side by side and five to eight runs on its eight cores. The ss_hot column is from the previous bench, whose decks at that corner are unchanged.

.. list-table::
   :header-rows: 1

   * - part
     - tt 1200
     - tt 600
     - ss_hot 1200
     - ss_hot 600
     - ff_cold 1200
     - ff_cold 600
   * - band search, Vctrl search and free run
     - 87
     - 77
     - 74
     - 83
     - 122
     - 116
   * - centred run
     - 57
     - 59
     - 48
     - 44
     - 78
     - 72
   * - divided path
     - 27
     - 19
     - 13
     - 17
     - 33
     - 26
   * - run 1
     - 48
     - 44
     - 28
     - 39
     - 24
     - 29
   * - run 2
     - 215
     - 155
     - 139
     - 111
     - 250
     - 183
   * - bench
     - 13.2 min
     -
     - 10.1 min
     -
     - 15.6 min
     -

The time of an iteration varies with the machine's load by up to 1.7 times (the centred run at 1200 MHz, ff_cold, took 1.8 ms an iteration in one run and 3.2 ms in the next), so the Newton iterations of each deck are the steadier measure, and they did not change between these runs at tt. The bench misses its share of 10 CPU minutes a corner, by little at tt and ss_hot and by about half at ff_cold. Replayed with fewer runs beside it, run 2 at ff_cold took 242 s (1200 MHz) and 199 s (600 MHz) and the tuning deck at 1200 MHz 100 s, so the bench would take about 14 minutes at ff_cold on a core of its own.

.. list-table::
   :header-rows: 1

   * - run 2
     - tt 1200
     - tt 600
     - ss_hot 1200
     - ss_hot 600
     - ff_cold 1200
     - ff_cold 600
   * - accepted points
     - 6,137
     - 3,683
     - 5,952
     - 3,309
     - 6,575
     - 4,123
   * - rejected points
     - 441
     - 883
     - 0
     - 542
     - 1,011
     - 1,106
   * - Newton iterations
     - 31,940
     - 23,158
     - 26,935
     - 18,552
     - 42,597
     - 34,417

Run 2 has no operating point, and at every corner its accepted points lie within 10 % of the floor that its step limit sets. ff_cold costs more because more points are rejected for truncation error, as its edges are faster, and because Newton takes 5.6 to 6.6 iterations a point there against 4.5 to 5.1 at tt and ss_hot. About a fifth of run 2 is its free running before the first edge, which its trim needs, and about half of the first row is the free run to the end of run 2's window, which the centred run and run 2's trim need. Options that loosen the integration (device bypass, a larger truncation tolerance or a coarser step) move the ring's frequency and with it the figures, and a finer step cost more, as the design failures record.

Full settling on transistors
----------------------------

``make loop-full`` runs the other form at tt, the whole top on transistors from preset codes until the bench's own settling test holds, at 1200 and 600 MHz. It takes 20 to 35 minutes of one core for each ratio. The top starts in the chosen band, at strength 4, with Vctrl at vmid and the ring 0.42 of a ring period from the centred point on the side of its drift. The preset is released and the detector enabled 200 ns after the first reference edge. A settling check runs every ten reference periods, at most to 5 us, and one more span of ten periods is the final window. Lock needs the settling test, a drift under 2 ps across the final window, every pulse within a quarter ring period of the centred point and slip low throughout.

The target was run once at tt with the present blocks (schematic, about 59 CPU minutes, of which 33.5 in the full run at 1200 MHz and 19.4 at 600 MHz). Both ratios lock. At 1200 MHz the ring started 333 ps from the centred point on the adverse side, slipped one cycle while the loop pulled in, and settled at 921 ns with a static phase error of 1.05 ps, a spur of −34.5 dBc and 7.50 mW over the final window. At 600 MHz it started 698 ps away and settled at 723 ns with a static phase error of 0.35 ps and no slip. The spur of the fully settled loop lies within 0.1 dB of run 2 at the same corner, so run 2's spur is not an effect of its start.
