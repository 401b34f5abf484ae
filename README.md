# ilcm

ilcm is an injection-locked clock multiplier for the compute tiles of an accelerator on SKY130. From a 100 MHz reference it generates 600, 800, 1000 or 1200 MHz on a 1.8 V ±5 % supply from −40 to 125 °C. A 200 MHz train of short pulses, one on each reference edge, is injected into a three-stage differential ring, which locks to its third to sixth harmonic. A slow tracking loop (divider, XOR detector, filter) keeps the ring's free-running frequency centred on the pulses against drift, so the ring stays in the middle of its lock range. The logic calibrates a band for each ratio at start-up, acquires lock, switches ratios and watches for loss of lock.

```
 ref_in ──► pulsegen ──pulse, pulse_b──► ring (3 stages, band bank, injector) ──► outbuf ──┬──► clk_out (tile)
 (50 ohm)     │  │                           ▲ vctrl                                       │ clk_ring, clk_ring_b
              │  └──ref_pd (replica path)──► detector ◄── div_out ── divider /2N ◄─────────┘
              │                                 │ ipd                   ▲ pulse_rise (restart, slip)
              └──ref_clk ──► logic           filter ───────────────────────────────────────── vctrl
                              band, strength, ratio, ipd_code, pd_en, preset, div_sync, clk_en
 bias: ring and injector tails, pulse line, detector DAC, vmid
```

Every analog block is a hand-written ngspice subcircuit on the SKY130 kit in circuits/, one block a file, with the analog top in circuits/ilcm.sp. The logic is synthesisable SystemVerilog in rtl/, and the real-number model of the loop is SystemVerilog in model/, fitted at each corner to block simulations. The ring, with its injector and band bank, is drawn in Magic by layout/ring.tcl and simulated from its extraction in every bench that holds it. The logic goes through the kit's stock OpenROAD flow (flow/, doc/flow.rst), and the loop bench runs the logic's RTL inside ngspice. signoff/pending lists every row that is not met. The datasheet is doc/datasheet.rst.

## Results

The figures below come from the run named above the table. Its Run line ends with the digest of the files that the sign-off reads (circuits, layout, logic, model, benches, flow, the sign-off configuration and the two crossing parameter sets, comments left out; tools/results.py), and `make test` fails when the present files' digest differs, so that a table taken on other files cannot stand; a change to any of them is followed by a sign-off run and `python3 tools/results.py build/signoff/ilcm/spec RUN README.md doc/datasheet.rst`. Every bench that holds the ring simulates the drawn ring's extraction, the other blocks are schematics with estimated wire loads, and the model rows come from the model fitted to them at the same corner (signoff's status calls a bench with any schematic block "on the schematic"). The closed loop runs in the specification's two-run form at every corner: run 1 settles the loop from preset codes and voltages with a phase-domain oscillator and divider fitted to transistor block runs at that corner (pulse generator replaced by its fitted timing, detector, filter and bias on transistors), and run 2 runs ten reference periods of the whole analog top on transistors, started in lock from run 1's state. The logic's RTL runs in both runs through d_cosim and drives the preset release, the detector enable and code, and in run 2 every control with the divider's restart, and its lock bit is the row loop_logic_lock. locked needs run 1 settled and run 2 counting right with a correction of the right sign, start_error_ps comes from run 1, and phase_error_ps, spur_dbc and power_mw come from run 2 (doc/loop_full.rst). Jitter figures are estimates from ring .noise and the impulse sensitivity function (doc/jitter.rst). The terms of the static phase error at tt are broken down in doc/static_error.rst. Every row that is missed, and every part not built yet, stands on signoff/pending with its figure and reason.

The whole transistor loop settling from preset at tt (`make loop-full`, run once on the schematic ring before the ring was drawn and re-centred, without the logic in the run) locks at both ratios: at 1200 MHz from 333 ps on the adverse side, with one cycle slipped while it pulled in, to a static phase error of 1.05 ps, a spur of −34.5 dBc and 7.50 mW; at 600 MHz from 698 ps to 0.35 ps, with no slip (doc/loop_full.rst).

The closed loop at 800 and 1000 MHz at tt (`make ratios`, the two-run form with the logic in both runs, drawn ring extracted, on the files of commit 87bea20) locks at both ratios, from 525 and 420 ps, to static phase errors of 3.75 and 0.34 ps, with the logic's lock bit high at the end of run 2.

At every supply and temperature end of tt, ss and ff with the passives on the transistors' side every ratio locks on transistors, and the injection lock range at 1.2 GHz is 2.23 to 2.98 % on the narrower side (`make loop-crossings`, all four ratios, and the injection bench, drawn ring extracted, on the final circuit, 2026-12-23; doc/crossings.rst; the row lock_range_hot_high holds the narrowest ends, 1.89 V and 125 °C, in the sign-off). There the static phase error reaches 52.1 ps at 600 MHz at ff, 1.71 V, −40 °C and 50.6 ps at ff, 1.71 V, 125 °C against 50 ps (at most 39.9 ps at the other ratios and ends), and the reference spur −24.9 dBc against −35 dBc (pending crossings-loop). At the two crossings with the passives against the transistors 1000, 800 and 600 MHz lock, but 1200 MHz does not: at ss, 1.71 V, 125 °C with low passives the loaded band lies 1.7 % off and the lock range is 1.91 %, and at ff, 1.89 V, −40 °C with high passives the loop rests 74 ps from the centred point (pending crossings-loop).

The whole CI run of 2454110 took 79 CPU minutes on a clean clone (27 minutes of wall time, signoff with four jobs on 8 cores, with two or three injection runs outside CI beside it for most of that time), within the 150 that it must fit: injection 17.6 (three runs more for the row lock_range_hot_high), loop 13.6, detector 9.1 over its 23 runs, model 9.0, agreement 8.5, fault detector_crossed_divider 7.7, ring 3.9, flow 2.4, vmid 0.9, decks, logic and the other faults 2.7, the drawn ring's own configuration 1.2, tests, layout and extraction the rest (tools/cpu_table.py, sampled from /proc).

<!-- results: generated by tools/results.py from a sign-off run's spec/values.csv and spec/table.md -->
Run: the sign-off run of the files that this table is committed with, 2026-12-23 (signoff run -j 4 signoff/ilcm.toml on the working tree, drawn ring extracted; its figures equal, row for row, those of the clean-clone CI run of commit 2454110, whose files differ only in the two crossing parameter sets); design digest 1985aa27e5e02dae (tools/results.py). Each cell gives the figures printed at that corner (a range, with their count, where a row has several); the status is signoff's own.

| row | limit | tt | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|
| band_coverage | at most 0 | 0 | 0 | 0 | schematic | met on the schematic |
| band_overlap | at least 20 % | 87.83 to 99.85 (61) | 90.03 to 99.15 (60) | 87.23 to 100 (60) | schematic | met on the schematic |
| lock_range | at least 2 % | 2.7 | 2.28 | 2.824 | schematic | met on the schematic |
| lock_typical | at least 1 | 1 |  |  | schematic | met on the schematic |
| lock | at least 1 | 1 | 1 | 1 | schematic | met on the schematic |
| lock_start_error | at least 200 ps | 350 to 700 | 350 to 700 | 350 to 700 | schematic | met on the schematic |
| static_phase_error | at most 50 ps | 5.37 to 15.38 | 14.19 to 14.56 | 5.312 to 19.96 | schematic | met on the schematic |
| reference_spur | at most -35 dBc | -33.6 | -34.08 | -31.59 | schematic | missed on the schematic |
| power | at most 12 mW | 9.613 |  |  | schematic | met on the schematic |
| power_stretch | at most 8 mW | 9.613 |  |  | schematic | missed on the schematic (stretch) |
| static_phase_error_mismatch | at most 80 ps | 4.19 to 40.69 (20) |  |  | schematic | met on the schematic |
| jitter | at most 8 ps | 4.235 | 1.665 | 4.371 | model | met on the schematic |
| jitter_stretch | at most 5 ps | 4.235 | 1.665 | 4.371 | model | met on the schematic (stretch) |
| tracking_bandwidth | at least 0.5, at most 3 MHz | 1.537 to 1.952 (4) | 0.8953 to 1.257 (4) | 2.068 to 2.377 (4) | model | met on the schematic |
| phase_margin | at least 50 deg | 79.03 to 79.9 (4) | 83.52 to 84.53 (4) | 75.65 to 78.18 (4) | model | met on the schematic |
| ratio_settling | at most 20 ps | 0.0026 to 0.0094 (11) | 0.006 to 0.2247 (16) | 0.0011 to 0.0134 (8) | model | met on the schematic |
| model_agreement | at most 20 % | 276 | 64.83 | 189.6 | model | missed on the schematic |
| logic_bench | at most 0 | 0 |  |  | model | met |
| logic_reset | at most 0 | 0 |  |  | model | met |
| flow_violations | at most 0 | 0 |  |  | configured | met |
| flow_setup_slack | at least 0 ns | 0.0662 |  |  | configured | met |
| flow_hold_slack | at least 0 ns | 0.0995 |  |  | configured | met |
| centred_offset | at most 25 ps | 49.14 | 47.08 | 24.5 | schematic | missed on the schematic |
| vmid_coverage | at most 0 | 0 | 0 | 0 | schematic | met on the schematic |
| vmid_coverage_slow_cold | at most 0 |  | 0 at temp=-40 |  | schematic | met on the schematic |
| vmid_coverage_fast_hot | at most 0 |  |  | 0 at temp=125 | schematic | met on the schematic |
| band_step_1200 | at most 3 % | 6.442 | 5.724 | 7.543 | schematic | missed on the schematic |
| supply_pushing | at most 1 % per 10 mV | 0.2311 | 0.7022 | 0.1797 | schematic | met on the schematic |
| lock_range_wide | at most 3.2 % | 3.305 | 2.653 | 3.847 | schematic | missed on the schematic |
| lock_range_hot_high | at least 2 % | 2.358 at temp=125 vdd=1.89 | 2.27 at temp=125 vdd=1.89 | 2.23 at temp=125 vdd=1.89 | schematic | met on the schematic |
| pulse_width | at least 276, at most 324 ps | 291.9 to 292.1 | 311.4 to 311.6 | 289 to 289.1 | schematic | met on the schematic |
| divider_count_n6 | at most 0.1 periods | 0.004642 | 0.009972 | 0.01969 | schematic | met on the schematic |
| divider_count_n3 | at most 0.1 periods | 0.001264 | 0.006314 | 0.01534 | schematic | met on the schematic |
| divider_restart_late_n6 | at least -100, at most 100 ps | -8.07 | 0.52 | 0.17 | schematic | met on the schematic |
| divider_restart_early_n6 | at least -100, at most 100 ps | -7.48 | -0.59 | 0.35 | schematic | met on the schematic |
| divider_restart_late_n5 | at least -100, at most 100 ps | -6.35 | -0.91 | 0.56 | schematic | met on the schematic |
| divider_restart_early_n5 | at least -100, at most 100 ps | 14.48 | -1.17 | -0.41 | schematic | met on the schematic |
| divider_slip_clean | at least -0.1, at most 0.1 | -0.00796 | 6.627e-05 | 0.006238 | schematic | met on the schematic |
| divider_slip_flagged | at least 0.9 | 1.001 | 0.9987 | 1 | schematic | met on the schematic |
| divider_power | at most 0.8 mW | 0.7858 |  |  | schematic | met on the schematic |
| outbuf_runt | at least 333 ps | 406.6 | 406.4 | 411.1 | schematic | met on the schematic |
| outbuf_duty | at least 47, at most 53 % | 49.27 | 49.1 | 50.04 | schematic | met on the schematic |
| outbuf_skew | at least -5, at most 5 ps | 1.36 | 2.15 | 1.39 | schematic | met on the schematic |
| outbuf_power | at most 1.2 mW | 1.108 |  |  | schematic | met on the schematic |
| detector_null_corners | at most 50 ps | 12.86 | 28.91 | 11.82 | schematic | met on the schematic |
| supply_step_lock | at least 1 | 1 | 1 | 1 | model | met on the schematic |
| logic_bench_crossings | at most 0 | 0 |  |  | model | met |
| loop_logic_lock | at least 1 | 1 | 1 | 1 | schematic | met on the schematic |
<!-- end of results -->

## The drawn ring

The ring, with its three stages, both injectors, the balancing drains, the keepers and the band bank on all six nodes, is drawn by layout/ring.tcl with the kit's own device generators (`make layout`, build/layout/ring.gds, doc/ring_layout.png). The cell measures 29,342 um² (161.6 by 181.6 um) and carries 1455 fF of extracted wiring (signoff's ring.area_um2 and ring.wiring_fF). It is DRC clean in Magic's full rules and the kit's KLayout deck and matches circuits/ring.sp in netgen, and signoff/ring.toml holds it to drawn_band_coverage at every corner. Every bench that holds the ring simulates its capacitance-only extraction (`make extraction`), in which tools/merge_parallel.py merges each device's fingers and each bank bit's MIM units into one instance, which halves the cost of a time point and leaves the figures unchanged to four digits.

Each ring node carries 65 to 68 fF of wiring against the 15 fF that the schematic had estimated, so the first drawing ran at 0.62 to 0.67 of the schematic's fastest band. The stages were scaled 1.5 times, the tune devices widened and the bank unit enlarged before the drawing was final (doc/failures.rst, Ring). The figures below are at vmid unless noted, from the ring and injection benches.

| figure | corner | schematic, before the layout | first drawing, extracted | drawn ring, extracted, vmid at half the supply | drawn ring, extracted, vmid from the PMOS multiplier |
|---|---|---|---|---|---|
| vmid (V) | tt / ss_hot / ff_cold | half the supply | half the supply | 0.896 / 0.852 / 0.941 | 0.847 / 0.867 / 0.895 |
| fastest band (MHz) | tt / ss_hot / ff_cold | 1832.6 / 1480.7 / 2356.4 | 1191.4 / 974.9 / 1468.2 | 1506.7 / 1225.2 / 1961.3 | 1561.7 / 1212.2 / 2030.7 |
| slowest band (MHz) | tt / ss_hot / ff_cold | 373.9 / 271.4 / 551.1 | 325.0 / 238.4 / 462.7 | 363.2 / 266.7 / 544.7 | 378.4 / 263.5 / 566.3 |
| K_v near 1200 MHz (MHz/V) | tt / ss_hot / ff_cold | −732 / −738 / −979 | not run | −1003 / −818 / −1114 | −934 / −838 / −926 |
| lock range at strength 4, narrower / wider side (%) | tt | 2.67 / 3.07 | not run | 2.68 / 3.09 | 2.70 / 3.30 |
| | ss_hot | 3.20 / 3.48 | not run | 2.40 / 2.71 | 2.40 / 2.71 |
| | ff_cold | 2.50 / 3.07 | not run | 2.64 / 3.44 | 2.67 / 3.47 |

The schematic column comes from the sign-off run of b3d3032, the first drawing's from the drawn coverage bench on its extraction (bands 0 to 7 and 56 to 63), the drawn ring's with vmid at half the supply from the sign-off run of 87bea20, and the last column from the sign-off run of 07e579a. vmid now lies 1.2 times the source-gate voltage of a PMOS below vdd, so that it follows the threshold, temperature and supply that move the bands; the vmid bench holds every output within reach at vmid at ss, 1.71 V, −40 °C and at ff, 1.89 V, 125 °C, and ``make vmid-crossings`` runs it at twenty points (doc/crossings.rst).

## Running it

On a new machine:

    make build    # the ring's layout (Magic) and its extraction, which every bench needs
    make loop     # the main job: the closed loop at tt in the two-run form, 1200 and 600 MHz
    make test     # the tests of the project's own measurement code

`make loop` prints a line for each step and settling check and ends by naming the rows that it met and missed; `CORNER=ss_hot make loop` runs another corner. Longer runs are make targets whose results are recorded in doc/:

| target | what it runs | record |
|---|---|---|
| `make loop-full` | the whole transistor loop settling from preset at tt, 1200 and 600 MHz (20 to 35 minutes of one core a ratio) | doc/loop_full.rst |
| `make ratios` | the closed loop at 800 and 1000 MHz at tt | this README, below |
| `make strength7` | the strength-7 acquisition trials at ±5 % at 1200 MHz, every corner | doc/acquisition.rst |
| `make agreement-frequency` | the agreement's 0.5 % frequency step at tt | doc/model.rst |
| `make model-extremes` | the model calibrated at one temperature and supply extreme and run at the other | doc/model.rst |
| `make pulsegen-sweep` | pulse centres against reference duty and level at each corner | doc/pulsegen_sweep.rst |
| `make crossings` | each block's shortest bench at the corner crossings | doc/crossings.rst |
| `make model-params` | the model's parameter sets in tests/cases/, from the model bench at each corner and at the two crossings of the vmid rows | tests/cases/model_*.params |
| `make loop-crossings` | the closed loop at 1200 and 600 MHz (800 and 1000 MHz with LOOP_RUNS=800,1000) at the corner crossings and at ff, 1.89 V, 125 °C, five runs side by side (5 to 10 CPU minutes of ngspice each) | doc/crossings.rst |
| `make vmid-crossings` | the vmid bench at both supply ends and both temperature ends of every process corner, passives with and against the transistors | doc/crossings.rst |
| `make plots`, `make phase-noise` | doc/lock_1200.png and doc/phase_noise_1200.png | doc/ (both now drawn by their tools from runs of the final circuit: lock_1200.png by tools/lock_plot.py from the tt 1200 MHz settling run of the sign-off run named under Results, phase_noise_1200.png by tools/phase_noise_plot.py from the tt run of `make model-params`, 2026-12-23) |
| `make layout-plot` | doc/ring_layout.png from the built GDS | doc/ |
| `make tuning-plot` | every eighth band's tuning curve at every corner, doc/tuning_curves.png | doc/ |
| `make adler-terms` | the terms of the article's lock-range equation at every corner | doc/adler_terms.rst |
| `make flow` | the logic's OpenROAD flow alone, in build/flow | doc/flow.rst |

## Tools

The sign-off is `signoff`, a command installed on the machine (`signoff help`); the project needs it, together with ngspice 45, Verilator, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/ilcm.toml` runs every bench at the three corners of signoff/ilcm.limits.toml and ends in one verdict line, and `signoff run signoff/ring.toml` checks the drawn ring alone (DRC, LVS, extraction and its coverage row). Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints.

CI (`.ci/run`) installs what it uses, builds the ring's layout and extraction (`make build`), runs `make test`, then `signoff run` on each configuration in signoff/ with half the cores' jobs on a machine of more than four cores (with every core busy a run's CPU time rose by up to 40 %), prints the CPU minutes of each bench (sampled from the running processes by tools/cpu_table.py) and signoff/pending.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | bias, pulsegen, ring (with band bank and injector), outbuf, divider, detector, filter, and the analog top ilcm.sp |
| rtl/, tb/ | the logic, its self-checking bench around the model and its reset test |
| model/ | the real-number model, its fit, the jitter budget, and behavioural stand-ins for the loop's settling run |
| benches/ | ngspice decks and the command benches with their measurement code; blocks.py builds every scripted deck from the top's lines |
| signoff/ | ilcm.toml, ring.toml, the copies of the locked limits, pending |
| layout/ | the ring's Magic script |
| flow/ | the logic's flow settings and constraints |
| doc/ | datasheet, design review, design failures, model, jitter budget, logic, flow, crossings, plots |
| tests/ | tests of the measurement code; cases/ holds inputs written for them, faults/ the planted faults |
| tools/ | run and plot scripts, the CPU table and the results table |
