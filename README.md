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

Figures come from the schematic (no layout is extracted yet) and from `signoff sim signoff/ilcm.toml BENCH --corner CORNER` runs of the benches named below; the sign-off run in CI repeats them all. The model, the logic and the flow are not built, so their rows (jitter, tracking bandwidth, phase margin, ratio settling, model agreement, logic and flow) have no figure yet.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band_coverage (outputs not reached) | 0 | 0 | 0 | 0 | ring |
| band_overlap | ≥ 20 % | 93.9 % | 92.3 % | 95.7 % | ring |
| lock_range (narrower side, strength 4) | ≥ 2 % | 2.56 % | 4.25 % | 2.25 % | injection |
| centred_offset (project row) | ≤ 25 ps | 11.6 ps | 16.5 ps | 22.4 ps | injection |
| lock_typical | locked | 1200 and 600 MHz locked | | | loop |
| lock | locked | both locked | 1200 MHz not locked | no figure | loop |
| lock_start_error | ≥ 200 ps | 347 / 693 ps | 413 / 707 ps | no figure | loop |
| static_phase_error (1200 / 600 MHz) | ≤ 50 ps | 39.1 / 14.6 ps | 71 (not locked) / 7.0 ps | no figure | loop |
| reference_spur | ≤ −35 dBc | −30.8 dBc | −3.9 dBc (not locked) | no figure | loop |
| power at 1200 MHz | ≤ 12 mW (8 stretch) | 6.75 mW | | | loop |
| static_phase_error_mismatch | ≤ 80 ps, 20 seeds | 22.5 ps; seeds 1 to 3: 40.9, 4.3, 20.2 ps | 6.8 ps | 21.1 ps | detector |

The ss_hot loop figures come from a run with an earlier divider whose odd-ratio feedback was later withdrawn (doc/failures.rst, Divider); the tt loop figures and the ff_cold injection figures come from the committed circuits, and the other ring, injection and detector figures from the block versions of the same day, before the last outbuf and divider changes. At ss_hot the fastest band reaches 1200 MHz only at Vctrl 0.48 V, so the run, preset at vmid, cannot lock. At ff_cold the closed-loop deck finds no operating point within 10 minutes. Every unmet row and every part not built is on signoff/pending with its figure and reason.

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
