# ilcm

ilcm is an injection-locked clock multiplier for the compute tiles of an accelerator on SKY130. From a 100 MHz reference it generates 600, 800, 1000 or 1200 MHz on a 1.8 V ±5 % supply from −40 to 125 °C. A 200 MHz train of short pulses, one on each reference edge, is injected into a three-stage differential ring, which locks to its third to sixth harmonic. A slow tracking loop (divider, XOR detector, filter) keeps the ring's free-running frequency centred on the pulses against drift, so the ring stays in the middle of its lock range.

```
 ref_in ──► pulsegen ──pulse, pulse_b──► ring (3 stages, band bank, injector) ──► outbuf ──┬──► clk_out (tile)
 (50 ohm)     │  │                           ▲ vctrl                                       │ clk_ring, clk_ring_b
              │  └──ref_pd (replica path)──► detector ◄── div_out ── divider /2N ◄─────────┘
              │                                 │ ipd                   ▲ pulse_rise (restart, slip)
              └──ref_clk (logic)             filter ───────────────────────────────────────── vctrl
 bias: ring and injector tails, detector DAC, vmid
```

Every analog block is a hand-written ngspice subcircuit on the SKY130 kit in circuits/, one block a file. The logic, the real-number model and the ring's layout are not built yet; signoff/pending lists them.

## Results

Figures come from the schematic (no layout is extracted yet), from the sign-off run `.ci/run` of 2026-12-20 on a clean clone (`signoff run signoff/ilcm.toml`, SIGNOFF OPEN), unless a row says otherwise. The model, the logic and the flow are not built, so their rows (jitter, tracking bandwidth, phase margin, ratio settling, model agreement, logic and flow) have no figure yet.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band_coverage (outputs not reached) | 0 | 0 | 0 | 0 | ring |
| band_overlap (least pair) | ≥ 20 % | 93.9 % | 92.3 % | 95.7 % | ring |
| largest band step (architecture budget, not a row) | 3 % near 1.2 GHz | 2.79 % | 3.29 % | 2.43 % | ring |
| lock_range (narrower side, strength 4) | ≥ 2 % | 2.75 % | 4.25 % | 2.25 % | injection |
| centred_offset (project row) | ≤ 25 ps | 12.0 ps | 14.9 ps | 22.4 ps | injection |
| lock_typical | locked | 1200 and 600 MHz locked | | | loop |
| lock | locked | both locked | 1200 MHz not locked, 600 MHz locked | no figure | loop |
| lock_start_error (1200 / 600 MHz) | ≥ 200 ps | 347 / 693 ps | 413 / 707 ps | no figure | loop |
| static_phase_error (1200 / 600 MHz) | ≤ 50 ps | 39.1 / 14.6 ps | 71.5 (not locked) / 7.1 ps | no figure | loop |
| reference_spur | ≤ −35 dBc | −30.8 dBc | −6.1 dBc (not locked) | no figure | loop |
| power at 1200 MHz | ≤ 12 mW (8 stretch) | 6.75 mW | | | loop |
| static_phase_error_mismatch | ≤ 80 ps, 20 seeds | 3.1 to 40.8 ps | | | detector |

At ss_hot the fastest band reaches 1200 MHz only at Vctrl 0.48 V, so the run, preset at vmid, cannot lock. At ff_cold the closed-loop deck finds no operating point (the divider's dynamic stages) within 10 minutes, so the loop has no figure there. The detector bench runs on the 20 seeds at tt only in the sign-off; outside it, `signoff sim` runs gave 6.8 ps at ss_hot and 21.1 ps at ff_cold with the block versions of the same day. Every unmet row and every part not built is on signoff/pending with its figure and reason. The CI run took 38 minutes of wall time and 285 minutes of CPU on 8 cores.

doc/lock_1200.png shows the typical 1200 MHz lock transient (Vctrl and the offset of the injection point from the centred point), made by `make plots` from the loop bench at tt.

## Tools

The sign-off is `signoff`, a command installed on the machine (`signoff help`); the project needs it, together with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/ilcm.toml` runs every bench at the three corners of signoff/ilcm.limits.toml and ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints.

On a new machine:

    make loop     # the main job: the closed loop on transistors at the typical corner, 1200 and 600 MHz
    make test     # the tests of the project's own measurement code

CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run` on each configuration in signoff/ and prints signoff/pending. `make ratios` runs the closed loop at 800 and 1000 MHz, and `make plots` makes doc/lock_1200.png from a new typical run.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | bias, pulsegen, ring (with band bank and injector), outbuf, divider, detector, filter, and the analog top ilcm.sp |
| benches/ | ngspice decks and the command benches with their measurement code |
| model/behavioural/ | behavioural stand-ins of every block, used to close the loop before the transistor blocks were swapped in |
| signoff/ | ilcm.toml, the copy of the locked limits, pending |
| doc/ | design review table, design failures, plots |
| tests/ | tests of the measurement code; cases/ holds inputs written for them |
| tools/ | the plot script |
