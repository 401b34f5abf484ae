Closed-loop bench
=================

The loop bench closes the loop at 1200 MHz (N = 6) and 600 MHz (N = 3) at every corner in the specification's two-run form. Run 1 lets the loop settle from preset codes with a behavioural oscillator in place of the ring, outbuf, divider and pulse timing. Run 2 runs the whole top on transistors for ten reference periods, started in the state that run 1 settled to. Each figure names its run. The two ratios run side by side, each in its own ngspice sessions, and the bench writes its progress to loop.log in its run folder.

Block measurements
------------------

Each ratio first measures its blocks on transistors at the corner.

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
   * - centred run
     - ring, outbuf, pulsegen, divider and bias, Vctrl from a source
     - centred offset, pull of one pulse, pulse, ref_pd and div_out timing

The centred run measures the ring's free-running frequency over 8 ns before the first pulse and moves Vctrl by one secant step to the target, because with pulsegen and the divider in place the ring runs 0.1 to 0.2 % faster than in the ring deck (tt). At 600 MHz a 0.5 MHz error moves the centred point by about 11 ps.

Run 1
-----

The stand-in model/behavioural/oscillator.sp takes the fitted gain and curvature, the lock range from the pull of one pulse, and the measured delays and duty of ref_pd and div_out. Bias, detector and filter are transistors. The stand-in runs at the band search's frequency at vmid, because the logic starts the loop in the bank state that the search leaves. The run starts with Vctrl preset to vmid and the ring 0.42 of a ring period from the centred point. At 1200 MHz it starts on the side that injection must pull against the drift (the adverse side), and at 600 MHz on the other. The preset is released and pd_en rises 100 ns after the first pulse. A settling check runs every ten reference periods, and the run stops when the offset has settled, after 5 us or after 20 slips. It runs at a 20 ps step limit, because coarser steps leave the detector's input edges between time points and the run hunts.

Run 2
-----

The whole top starts in lock. Its operating point is found with the ring's start imbalance, the filter (ipd and vctrl) and every inner node of the detector held by the bench's own transconductors, the detector's at their levels at the end of run 1. The detector's working-point integrator (1.2 pF) settles over microseconds, so it must start from run 1's state like the filter. The ring's holds are released at the first time point. Vctrl stays held for the first 31 ns, while two secant steps move it to the frequency that the stand-in ran at with run 1's settled Vctrl, and the loop state is then released. Run 2 therefore carries run 1's frequency error and offset, and not its Vctrl, because the ring in the top runs up to 2.5 % away from the stand-in at the same Vctrl (tt, 1200 MHz, after a fresh start). The first reference edge is placed so that the first pulse finds the ring at run 1's offset. The divider restarts on the first rising-edge pulse, and pd_en rises one reference period later. Periods 2 to 9 are the steady window.

Where gmin and source stepping find no operating point (ff_cold), ngspice falls back to 10 ns of transient with the holds in place, in the centred run as in run 2. That state leaves the divider's dynamic nodes far from their levels until the first clocks, so the fallback is only used where the regular operating point fails.

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - definition
   * - locked
     - 1 and 2
     - run 1 settled, and in run 2 div_out is within 0.1 % of 100 MHz, slip stays low, the period-averaged offset comes to rest (its last change under 0.8 of the largest, or none over 2 ps) and every pulse lies within a quarter ring period of the centred point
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

Each corner was run once through ``make loop`` (tools/loop_run.py). The tt and ff_cold runs used the present bench and the pulse generator of the replica work. The ss_hot run used the pulse generator before that work and a bench that held only the detector's integrator, which matters only where the transient operating point is used. At ff_cold the centred run and run 2 took the 10 ns transient operating point. Figures come from the schematic. Drift is the change of the period-averaged offset across run 2's window.

.. list-table::
   :header-rows: 1

   * - corner
     - output
     - locked
     - start error (run 1)
     - offset at settling (run 1)
     - static phase error (run 2)
     - drift (run 2)
     - spur (run 2)
     - power (run 2)
   * - tt
     - 1200 MHz
     - yes
     - 350 ps
     - −13.7 ps
     - 6.2 ps
     - +2.8 ps
     - −33.1 dBc
     - 7.50 mW
   * - tt
     - 600 MHz
     - yes
     - 700 ps
     - −21.3 ps
     - 17.2 ps
     - +26.2 ps
     -
     -
   * - ss_hot
     - 1200 MHz
     - yes
     - 350 ps
     - −33.5 ps
     - 7.4 ps
     - +13.8 ps
     - −34.8 dBc
     - 6.68 mW
   * - ss_hot
     - 600 MHz
     - yes
     - 700 ps
     - −50.3 ps
     - 24.1 ps
     - +34.6 ps
     -
     -
   * - ff_cold
     - 1200 MHz
     - yes
     - 350 ps
     - −22.1 ps
     - 20.6 ps
     - +17.2 ps
     - −32.2 dBc
     - 8.48 mW
   * - ff_cold
     - 600 MHz
     - yes
     - 700 ps
     - −99.6 ps
     - 164.6 ps
     - +76.3 ps
     -
     -

At 600 MHz run 2 is still converging at the end of its window (ff_cold: the period means go from −180 to −124 ps), so its static phase error is the mean of a moving offset. At 1200 MHz the ring reaches its injection equilibrium within two periods, 10 to 20 ps closer to the centred point than in run 1, partly because Vctrl rises by about 3 mV when the bench releases it (tt, before the replica work).

CPU
---

CPU seconds of each ngspice session, measured by the bench on the shared machine (one thread a run, other engineers' runs beside it).

.. list-table::
   :header-rows: 1

   * - part
     - tt 1200
     - tt 600
     - ss_hot 1200
     - ss_hot 600
     - ff_cold 1200
     - ff_cold 600
   * - band and Vctrl search
     - 82
     - 77
     - 34
     - 31
     - 63
     - 60
   * - centred run
     - 218
     - 232
     - 120
     - 129
     - 216
     - 218
   * - run 1
     - 61
     - 35
     - 25
     - 74
     - 47
     - 33
   * - run 2
     - 371
     - 264
     - 252
     - 175
     - 517
     - 378
   * - corner total
     - 22.3 min
     -
     - 14.0 min
     -
     - 25.6 min
     -

The bench misses its share of 8 CPU minutes a corner. Run 2 takes 6,000 to 6,600 time points at 1200 MHz and about 4,000 plus up to 950 rejected points at 600 MHz, at about 38 ms a point. Each centred run costs about as much as a run 2 of the same length.

Full settling on transistors
----------------------------

``make loop-full`` runs the other form at tt, the whole top on transistors from preset codes until the bench's own settling test holds, at 1200 and 600 MHz. It takes about an hour of one core for each ratio. The top starts in the chosen band, at strength 4, with Vctrl at vmid and the ring 0.42 of a ring period from the centred point on the side of its drift. The preset is released and the detector enabled 200 ns after the first reference edge. A settling check runs every ten reference periods, at most to 5 us, and one more span of ten periods is the final window. Lock needs the settling test, a drift under 2 ps across the final window, every pulse within a quarter ring period of the centred point and slip low throughout.

The target has not been run with the present bench and blocks. The last full run on transistors was made with the first blocks at tt, and gave lock at both ratios with a static phase error of 39.1 ps (1200 MHz) and 14.6 ps (600 MHz), a spur of −30.8 dBc and 6.75 mW (schematic). Those figures predate the present ring, pulse generator, divider, detector and filter.
