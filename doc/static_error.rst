Static phase error
==================

The tracking loop integrates the detector's current on C1, so it comes to rest only where the detector's mean current is zero. The detector compares ref_pd, which the replica path derives from the pulse centre, with div_out, which the divider derives from the ring crossing N/2 ring periods after the pulse. With the ring at the centred injection point, div_out lags ref_pd by a quarter reference period plus the input skew c + d − r, where r is the replica path's delay from the pulse centre to ref_pd, c is the offset of the counted crossing from N/2 ring periods after the pulse centre, and d is the divided path's delay from that crossing to div_out. A ring that crosses e later than the centred point moves div_out later by e, as the detector bench also assumes. The detector alone, fed in quadrature, nulls at an input skew n (its own null). The loop therefore rests at

::

   e = n − (c + d − r) = n + r − d − o − m

where o is the centred offset (the ring crossing nearest the pulse centre, less that centre) and m = c − o is the distance of the counted crossing behind the crossing under the pulse. Every offset here is in picoseconds and positive where the ring crosses late. The filter adds no term at rest, because C1, Rz and C3 carry no DC current and the preset switch's leakage at tt is far below the 6.1 nA (code 3) or 3.1 nA (code 0) that one picosecond of offset draws from the detector.

Terms at tt
-----------

The table gives each term's share of e at tt, from the schematic. The loop columns come from the loop bench's centred and divided-path runs at tt (band 9 at 1201.71 MHz and band 34 at 600.32 MHz, the ring at its own free-running frequency). Each delay is the mean of the rising and falling edges, as the detector's XOR averages them. The detector's own null in the loop columns comes from the detector bench's detector-alone deck, run once at tt outside the sign-off with the ratio's code (3 at 1200 MHz, 0 at 600 MHz) and the input edges that the loop bench measured (20 to 80 % rise times of 52.1 and 59.6 ps at 1200 MHz, 57.5 and 58.7 ps at 600 MHz). It is interpolated between its 0.9 and 1.4 V points to run 2's Vctrl (0.977 and 0.906 V). The last column is the detector bench's own run at tt (band 10 at 1200.29 MHz, code 3, null at 0.9 V), whose sum is its null_09_ps.

.. list-table::
   :header-rows: 1

   * - term
     - 1200 MHz, loop bench
     - 600 MHz, loop bench
     - 1200 MHz, detector bench
   * - detector's own null, n
     - +2.6
     - +2.6
     - +4.8
   * - replica path, pulse centre to ref_pd, r
     - +611.1
     - +613.8
     - +611.5
   * - divided path, counted crossing to div_out, −d
     - −597.2
     - −599.7
     - −598.6
   * - centred offset, −o
     - +7.9
     - +4.5
     - +6.5
   * - counted crossing behind the crossing under the pulse, −m
     - −24.0
     - −22.7
     - −24.5
   * - filter at rest
     - 0
     - 0
     - 0
   * - sum, the loop's rest point
     - +0.4
     - −1.5
     - −0.3
   * - run 2, signed mean over its window (phase_error_ps is its magnitude)
     - +3.55
     - +1.01
     -
   * - residual, run 2 less the sum
     - +3.1
     - +2.5
     -

The replica is 13.9 ps (1200 MHz) and 14.1 ps (600 MHz) slower than the divided path, and the centred offset and the counted crossing together take 16.1 and 18.2 ps back, so the input skew at the centred point is +2.1 and +4.1 ps against the detector bench's +5.1 ps. The counted crossing lies 23 to 24 ps behind the crossing under the pulse at both ratios, because the injected current pulls the crossing under the pulse early. The centred offset is read at that pulled crossing, in the centred run and in run 2 alike, so the pull cancels in e but the centred offset on its own is not the ring's undisturbed phase. The terms of the two 1200 MHz runs agree within 2 ps each, apart from the detector's own null (see Limits below).

From the rest point to run 2
----------------------------

The terms account for run 2's window means within 3.1 and 2.5 ps, but run 2 does not measure the rest point. Its held Vctrl is trimmed so that the ring's mean free-running frequency over the window equals run 1's, so the window mean stays near run 1's settled offset, and the transistor loop moves it only a little in ten reference periods. The steps below lead from the sum to run 2's figure. The detector's share in run 1 is not measured on its own but is what remains of run 1's offset once the other two rows are known.

.. list-table::
   :header-rows: 1

   * - step
     - 1200 MHz
     - 600 MHz
   * - sum of the terms, the loop's rest point
     - +0.44
     - −1.47
   * - run 1's div_out placed N/2 periods of the centring ring (1201.71 and 600.32 MHz) after the pulse, not N/2 periods of the locked ring
     - +3.56
     - +1.33
   * - detector in run 1, fed by the stand-in's edges, against the detector alone (remainder)
     - −1.45
     - −1.31
   * - run 1, settled offset
     - +2.55
     - −1.45
   * - run 2's movement, window mean less run 1's offset
     - +1.00
     - +2.46
   * - run 2, window mean
     - +3.55
     - +1.01

The detector in run 1 thus nulls at an input skew of +1.1 ps (1200 MHz) and +1.3 ps (600 MHz), against +2.6 ps for the detector alone with the loop's edges. That difference lies within the null's sensitivity to its input edges (see Limits).

Run 2 is not at rest. Its period means run from −0.9 to +6.1 ps at 1200 MHz and from −10.4 to +7.2 ps at 600 MHz, and div_out counts 99.9898 and 99.9751 MHz. The fresh ring's bank is still settling. At the tuned Vctrl the tuning deck's free run slows from 1201.2 to 1199.8 MHz at 1200 MHz and from 600.26 to 599.83 MHz at 600 MHz over the 80 ns of the window. Adler's relation turns a change Δf of the free-running frequency into an offset of T Δf / (2π Δf_L), so the slowing alone would move the offset by 8.7 ps (lock range 21.4 MHz) and 11.5 ps (10.2 MHz). The loop, whose bandwidth at tt is about 1.2 MHz (model), corrects only part of it within 80 ns. The window mean therefore depends on where the window falls on that drift, and at 600 MHz it is the mean of a track that crosses zero. At the window's end the offset stands at +6.1 and +7.2 ps.

The filter's current gives an estimate of the rest point from run 2 itself. With C1 taken as 2.5 pF and Vctrl lagging ipd by about 8 ns through R3 and C3, the slope of Vctrl averaged over a reference period gives a detector current of −22 to +3 nA from 60 to 80 ns after run 2's first edge at 1200 MHz, which puts the rest point between +0.7 and +3.6 ps, close to the sum. At 600 MHz the same estimate moves from −3.6 to +7.5 ps through the window and does not hold still, which suggests that the detector is still settling at code 0. The rest point at 600 MHz is therefore not known better than that range.

At ss_hot and ff_cold run 2 gives +2.52 and −3.63 ps, and +3.25 and +0.38 ps (1200 and 600 MHz), with drifts of +7.5 and +19.0 ps, and +5.6 and +5.6 ps across the window (loop bench, schematic). No breakdown was made at those corners.

Fixes
-----

The first transistor loop, with the first blocks and a full settling at tt, rested at 39.1 ps (1200 MHz) and 14.6 ps (600 MHz). While the blocks were swapped one at a time into a loop of behavioural stand-ins, the pulse generator's swap had left the loop 109 and 87 ps from the centred point. Its replica path was 60 to 90 ps longer than the real path, with 64 ps between its rising and falling edges, and the AC-coupled reference input moved the pulse centre by 200 ps over the first 50 ns. The input was DC coupled, and the replica was rebuilt to copy the pulse buffers and their load, the whole outbuf chain, the divider's clock path and its output flop halves.

Measured from the real ring's centred point in the detector bench, the divided inputs still lagged the replica by 46 ps at tt, 20 to 28 ps at ss_hot and 63 ps at ff_cold. About 20 ps at tt came from divider loads that the replica lacked (the trim load, the sample inverters on clk_ring and clk_ring_b and the state inverters), and the copy of the pulse XOR drifted against the real path over the corners. Those loads were copied, and the XOR copy became a stage starved from the line bias. The input skew at the centred point fell to 5.2 ps at tt, 7.6 ps at ss_hot and 0.3 ps at ff_cold.

The loop bench's centred run first trimmed Vctrl by one secant step and then injected at exactly 200 MHz. At ff_cold, 600 MHz, the ring was left at 603.2 MHz, the centred offset came out at 106.9 ps against 8 to 15 ps in the injection bench, and run 2 gave 164.6 ps from it. The centred run now injects the ring at its own free-running frequency, placed from a free run that starts exactly as it does, which gave a centred offset of 22.4 ps and a run 2 figure of 26.1 ps there.

Two changes to run 2's start followed. Its loop state was released at the first divided edge, where the triangle on C1 is at an extreme, with the detector's nodes taken at an arbitrary phase of run 1's last cycle, and the offset moved by 20 to 40 ps after the release. The state is now released midway between the divided edge and the next ref_pd edge, with the detector's nodes averaged over run 1's last reference period. Run 2 then stood at +7.9 to +14.9 ps at 1200 MHz against run 1's +1.0 to +3.4 ps, because the fresh ring slows by 1.8 to 3.1 MHz between run 2's trim and its window. Run 2 now trims for the frequency that it needs in its window plus that slowing. The sign-off run before the centring and run 2 changes gave 6.2 and 17.2 ps at tt, the bench with them 3.55 and 1.01 ps, and with run 1's counted crossing placed at the output's period (see Limits) 1.28 and 1.12 ps.

Limits
------

The detector's own null is the least certain term, because it depends strongly on its input edges. With the detector bench's edges (10 to 90 % times of 72.6 and 80.5 ps) it nulls at +4.8 ps at 0.9 V, and with the loop's edges (about 69.5 and 79.5 ps) at +2.2 ps, both at code 3 and tt.

At code 0, which the 600 MHz ratio uses, the own null moves from +24.3 ps at 0.4 V through +2.8 ps at 0.9 V to −6.8 ps at 1.4 V (detector-alone deck at tt, the loop's 600 MHz edges, schematic), against 8.0, 2.2 and 4.9 ps at code 3. The 0.4 V point had not settled and still moved by 11.3 ps over its last reference period. The ilcm architecture (section Blocks and ports) allows the null to move by less than 3 ps over 0.4 to 1.4 V. The detector bench runs at code 3 alone, so no row sees this.

The terms on this page were measured before the detector's working-point trim was rebuilt to drive rp through two followers, and the decomposition was not rerun since. With that trim the detector bench gives own nulls of 10.8, 2.3 and 3.8 ps at 0.4, 0.9 and 1.4 V (code 3, tt).

Run 1's stand-in timed div_out from the centring run's counted crossing, N/2 periods of the ring's own free-running frequency after the pulse. In lock the ring runs at exactly N × 200 MHz, so run 1 settled late by N/2 times the difference of the two periods (3.56 ps and 1.33 ps at tt), and run 2 started from there. The tables above are from that bench. The counted crossing is now placed N/2 periods of the output after the pulse, and the loop bench at tt then gives run 1 settled at −0.97 and −2.76 ps and run 2 at +1.28 and +1.12 ps (1200 and 600 MHz, schematic), against the rest points of +0.4 and −1.5 ps that the terms give.

The 600 MHz figure is the mean of a window in which the offset moves by 21 ps, and the 1200 MHz figure one in which it moves by 8 ps. They meet the 50 ps limit of the specification with a wide margin either way, but neither is the loop's rest point, which the sum of the terms gives to within the null's sensitivity to its edges.
