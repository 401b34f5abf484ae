Design failures
===============

Each note gives a failure met while designing, its cause and the fix. Notes are grouped by block and kept in the order they were met.

Bias
----

Start-up stuck below 1.6 V
   The start-up kick first tied the PMOS gate line to the NMOS gate line. Below about 1.6 V of supply that created a second stable state with both lines near their rails. The kick now pulls the PMOS gate line to ground through a long NMOS, which releases once the NMOS line rises.

Band search lost at two crossings
   With vmid at half the supply, the drawn ring's fastest band ran at 958 MHz at vmid at ss, 1.71 V and −40 °C with high passives, and its slowest at 664 MHz at ff, 1.89 V and 125 °C with low ones. The ring bench left two outputs and one output out of reach at vmid there, and the logic bench around the model fitted at each crossing failed 46 checks, because the search ended in FAILED and nothing follows it. The ring's speed at a fixed vmid follows the PMOS loads' threshold, the temperature and the supply, and the constant-gm current (13.4 µA at the first crossing), which cancel only along the diagonal of the sign-off corners. vmid now lies 1.2 times the source-gate voltage of a PMOS in moderate inversion below vdd, from 0.58 V at the first crossing to 1.17 V at the second, and the vmid bench reaches every output there. Runs of bands 0 and 63 over Vctrl at every process corner, both supply ends and both temperature ends gave the choice: a plain PMOS diode left 21 to 32 mV of vmid to spare at the worst point, and a multiplier of 1.37 on a device in weak inversion left 73 mV, but its vmid of 0.48 V at ss and −40 °C left the model too little Vctrl to follow a 10 % drift (the logic bench's drift case lost lock at −7.3 %). The chosen multiplier leaves 53 mV.

Pulse generator
---------------

Pulse centres 49 ps apart
   A pass gate and an inverter split into two tied chains skewed the rising and falling reference edges by 66 ps, so the two pulses of a reference period were not centred alike. The reference now drives a differential pair whose outputs feed two mirror-image inverter lines, so each edge sees the same gates.

Single-chain complements
   One inverter chain always leaves half of one stage's rise-fall difference between the true and complement taps, up to 3.3 ps at ss_hot, which is over the 3 ps budget. That form was not used.

Drive skew of the input pair
   The differential pair driven from one side still left 8.5 ps of centre mismatch at ss_hot. A 6 mV offset on the reference gate, from a wide resistor in the bias divider, cancels it to 1.2 to 1.9 ps.

Unequal line loading by pulse_rise
   The pulse_rise gate loaded the true and complement lines unequally, which moved the centres 18 ps apart. A dummy falling-edge half now balances the load.

Pulse width spread over corners
   Plain inverters set a width of 220 ps at ff_cold and 420 ps at ss_hot, which alone moved the injected harmonic at 1.2 GHz by more than the lock-range window allows. Two stages in each half of both lines are now starved from nbias_inj. Their delay grows from ss_hot to ff_cold while the plain stages' delay shrinks, so the widths stay at 288 to 307 ps at the three corners (pulsegen deck).

Half tap ahead of the pulse centre
   With the starved stages at the start of each half, the half tap ran 10 ps ahead of the pulse centre, and the replica's edges moved with it, which would have moved the detector's null. The starved stages now sit between plain ones in each half, which brings the replica delay back within 0.5 ps at tt.

Replica behind the divided path
   Measured from the real ring's centred point, the divided inputs lagged the replica by 46 ps at tt, 20 to 28 ps at ss_hot and 63 ps at ff_cold (detector bench). About 20 ps at tt came from copies that the replica lacked: the divider's trim load, which is on at N = 5 and 6, its sample inverters on clk_ring and clk_ring_b, and its state inverters on ou and oub. The rest followed the corner. The later of the two half taps leads the pulse centre by a nearly constant 133 to 151 ps, but the copy of the pulse XOR and its buffers took 35 ps longer at ss_hot than at tt, where the real path with its centred offset took less. The XOR copy is now a stage starved from the line bias, whose delay shrinks at ss_hot and grows at ff_cold, and its 4 um width sets the total. The lag at the centred point is now 5.2 ps at tt, 7.6 ps at ss_hot and 0.3 ps at ff_cold (detector bench, input_skew_ps), and the null lies 5.5 to 44.8 ps from the centred point over the 20 mismatch seeds at tt. The loop bench's centred runs at tt put div_out 12.7 ps (1200 MHz) and 20.2 ps (600 MHz) behind ref_pd, both still above the 10 ps alignment budget. The replica's mismatch sigma is 11.8 ps, against 10.4 ps before, and is still open.

Replica edge shaping rejected
   A MIM capacitor on each input of the outbuf copy, to give it an edge as slow as the ring's, lengthened the replica by 96 ps more at ss_hot than at tt, because the resistors and the capacitor are both high there. A NOR latch that takes each edge from the later of the two taps added a gate's corner drift (88 ps more at ss_hot than at tt). A starved stage at 20 uA drifted the other way (31 ps less at ss_hot and 18 ps more at ff_cold than at tt). All three were measured with the pulsegen deck's loads against the divided path of the free-running ring (schematic).

Replica short of the drawn ring's divided path
   On the re-centred drawn ring the divided inputs lagged the replica by 43.6 ps (tt), 35.9 ps (ss_hot) and 35.7 ps (ff_cold), and the detector's null lay 41.3, 30.2 and 34.4 ps from the centred point (detector bench, extraction). The larger stages change the ring's swing and edge at outbuf's input, which the replica's resistive stand-in does not follow. The starved stage of the replica was narrowed to 0.62 of its width (about 50 uA), which lengthens the replica by 45 ps and brings the lag to −1.6, 6.0 and −15.1 ps and the null to 9.6, 5.4 and 24.1 ps. In the loop bench 600 MHz then locks at tt (11.4 ps) and ff_cold (9.0 ps), but not at ss_hot.

Ring
----

600 MHz not reached at ff_cold
   With 1 um unit capacitors the bank's largest code left the ring at 630 MHz at ff_cold, because the MIM capacitance is 25 % low there and the cold loads are fast. The unit was enlarged to 1.1 um and the tail to 52 um, which reaches 554 MHz at ff_cold and keeps the band step under 3.4 % at every corner.

Lock range spread over corners
   With 50 uA injector units the lock range at strength 4 ran from 2.06 % (ff_cold) to 3.7 % (ss_hot). The ring's node charge at 1.2 GHz differs about 1.5 times between those corners, and a current mirrored from the tail does not follow it. The units were cut to 35 uA, which keeps the binding 2 % at ff_cold; the 2.2 to 2.8 % window is still missed at ss_hot and ff_cold.

Pulsed sink without a dump path
   A sink switched on and off at its source put a charge-sharing spike on the pulse's leading edge, which moved the injection point off the pulse centre. The injector now steers a steady current between the ring node and a dump to vdd.

Strength 7 below 5 %
   More injection current moved the whole lock range down, because each pulse pulls the common mode of the injected nodes down and slows the ring. The narrower side peaks near 4.5 to 5 % at ff_cold and does not reach 5 % by sizing alone.

AC-coupled pad
   The first reference input was AC coupled, so the pulse centre moved by 200 ps over the first 50 ns after start. The input is now DC coupled: the pad swing is scaled to 0.3 of the supply around three quarters of vdd, against a reference gate raised by 1 % of the supply, which also cancels the 25 ps skew that a one-sided drive gives the two edges (2.4 ps left at tt, 4.0 ps at ss_hot).

Replica path long and asymmetric
   The first replica ran 60 to 90 ps longer than the real path, with 64 ps between its rising and falling edges. It now copies the pulse buffers and their load, the whole outbuf chain, the divider's clock path and its output flop halves: within 6 and 11 ps of the real path at tt. Driven by sharp edges, the outbuf copy is 8 ps (tt) to 17 ps (ss_hot) faster than outbuf driven by the ring's slow edges, so the corners are off by up to about 15 to 19 ps. No stand-in tried for the ring's edge (RC, CMOS) tracked the corners.

Bands out of reach at vmid
   The fastest band ran at 1014 MHz at vmid at ss_hot and the slowest at 631 MHz at ff_cold, so the calibration at vmid could not find 1200 MHz and 600 MHz there. The 0.3 um pair gates and the bank switches' drains made up most of the fixed load, and the bank added only 1.6 times it. The pair is now at minimum length, the switches carry 0.21 um a unit, the loads are narrower, the tails take 600 uA and the unit is 1.45 um: 1475 MHz at ss_hot and 549 MHz at ff_cold at vmid (ring bench).

Band order broken by lossy switches
   With a quarter of the present switch width the bits had a Q near 2 at 2 GHz. Their loss sped the ring up more than their capacitance slowed it, so band 4 ran faster than band 3. The switches now carry 0.21 um a unit and bit 1 as much per unit as bit 0.

Band step above 3 % near 1.2 GHz
   Still open. Covering the outputs at vmid at every corner takes a bank about 2.5 times the fixed load, so 63 equal steps come to 4.9 % (tt), 5.5 % (ss_hot) and 3.7 % (ff_cold) near 1.2 GHz, and up to 5.9 % at the fast end. A seventh bit would halve them but changes the band port of the logic, the model and the top, so it was not added.

Centred point at 600 MHz after the faster pair
   With the pair at minimum length the centred offset at 600 MHz rose to 26.9 ps (1200 MHz, -4.1 ps). The outn sink was raised from a fifth to a quarter of the injection, which gives -7.0 ps and -14.2 ps at tt.

Lock range wider on the upper side
   Still open. At strength 4 the lower and upper sides reach 2.4 and 3.4 % at tt, 3.2 and 3.8 % at ss_hot and 2.4 and 3.2 % at ff_cold, with a 0.2 % search step. The upper side misses the 2.2 to 2.8 % window at every corner and the 3.2 % limit of its row at tt and ss_hot. Moving the injection weight between b_p and outn shifted the centred point but not the ratio of the sides, and a smaller current would take the lower side under the window.

Degeneration resistor not drawable at 1 um
   The kit's generator and extraction know res_high_po only at its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and a 1 um wide body extracted as no device at all. The two resistors of each stage are now 0.69 by 1.76 um, which gives the same 1.36 kohm in the kit's model.

Drawn ring nodes at four times their wire estimate
   Still open. At ss_hot the extracted ring's fastest band reaches 1238 MHz at a Vctrl of 0.4 V, against 1850 MHz for the schematic, which leaves 3 % over 1200 MHz (drawn ring's coverage bench). Each ring node carries 65 to 68 fF of extracted wiring against the 15 fF estimated: about 32 fF to its own bank's plates, in parallel with the units, and 35 fF fixed, of which 12 to 17 fF go to other ring nodes and 19 to 23 fF to the supplies and bias lines. The node tracks run the whole 84 um of the three stages and the drain column, so that all six are equal, and the kit's MIM unit (a 4.51 by 3.05 um pitch for a 1.45 um plate) sets the stage pitch at 24 um. The plates of a bank also carry 24 fF to vss in all, against 6.3 fF estimated, which loads the top band. Most of it (0.34 fF a unit) comes from the bottom plate of the kit's unit, which is 3.3 by 1.85 um for a 1.45 um capacitor, and shorter lanes to the switches changed it by less than 1 fF. Neighbouring tracks were put 60 degrees apart at a 1 um pitch, and the bank plates were joined by narrow links with the row gaps under the node strips left open (41 to 32 fF to own plates).

Drawn ring too slow at vmid
   On its extraction the ring's fastest band ran at 975 MHz at vmid at ss_hot, which left 1200 MHz unreached there (ring bench, extracted layout). The extra wiring above and the 24 fF on each bank's open plates were the cause. The stages were scaled 1.5 times (tails of 90 um, 900 uA a stage at ss_hot), and the tune devices were widened from 5 to 12 um, which raises the frequency at vmid. The larger stages lifted ff_cold's slowest band to 656 MHz, so the bank unit grew from 1.45 to 1.85 um with switches of 0.34 um a unit, and the injector units were raised 1.8 times to keep the lock range. The fastest band then runs at 1225 MHz at ss_hot and the slowest at 545 MHz at ff_cold, both at vmid, and the ring draws 5.4 mW at tt against 3.5 mW before (ring bench, extracted layout, before the injector's last step). Still open: the centred offset at 600 MHz (53.8 ps at ss_hot with the outn sink at a quarter, 36.9 ps at a third and 29.1 ps at two fifths, in plain runs on the extraction) and the band step near 1.2 GHz (5.7 to 7.7 %).

Extraction twice as dear as the schematic
   Magic writes every finger and every MIM unit as a device of its own, 261 transistors and 378 capacitors against 141 and 36 in the schematic, and the drawn coverage bench took 106 CPU seconds at tt against about half of that on the schematic. tools/merge_parallel.py merges the fingers of a device and the units of a bit into one instance with m, and sums the capacitors between the same two nets. The merged netlist gave the same coverage figures to four digits in 58 CPU seconds (drawn coverage bench, tt), and both configurations simulate it through the extracted key, which signoff checks against the schematic and Magic's own capacitance.

Wider lock side over 3.2 % at tt with the tracking vmid
   With vmid set by the PMOS multiplier (see Bias, Band search lost at two crossings) the 1200 MHz band at tt moved from band 6 at 0.909 V to band 7 at 0.879 V, and the wider side of the lock range grew from 3.09 to 3.30 % (injection bench, extraction), against the project's 3.2 %. Injector units 5 % smaller (finger widths 2.96 and 1.54 um in place of 3.12 and 1.62 um, drawn and extracted) gave 2.51 and 3.09 % at tt, 2.28 and 2.62 % at ss_hot and 2.50 and 3.28 % at ff_cold. The model fitted to that ring put the tracking bandwidth at 1200 MHz, ff_cold, at 2.97 MHz against the specification's 3 MHz, because its fitted lock range there fell from 1.44 to 1.24 %, so the units were kept as drawn. This is open.

Ring bench
----------

Frequencies read early after a start
   The bias line takes about 20 ns to recover from the ring's start, and the bank's open plates keep the charge of their last state. A band read within a few nanoseconds of an operating point came out up to 2.5 % off its neighbours, and a step of 3 % read as 1.5 % or 6.6 %. The bench now runs eight bands in one transient, waits 5 ns before the first of them and at least a period after every step.

Frequencies read at 25 steps a cycle
   The bench had dropped to 25 time points a cycle of the band before each group, half of what a frequency needs. Its frequencies then came out up to 0.3 % low (band 8 at 0.4 V, tt: 1762.4 against 1767.8 MHz), and step_1200_pct read 4.91 % where 50 steps give 4.81 %. The bench runs at 50 steps a cycle again. A group's step is a fiftieth of the period of the band before it at 0.4 V, the pushing run's a fiftieth of a period 3 % short, and a window with fewer than 50 time points a cycle fails.

Figures follow where a window starts
   A window begins 0.8 or 1.8 periods after a step, while the frequency still settles by 0.1 to 0.3 %. Two runs at tt that differed only in how far the transient ran past each window gave step_1200_pct 4.81 and 4.73 %, step_max_pct 5.25 and 5.18 % and pushing_pct 0.408 and 0.397, which is the resolution of these figures. A window now starts at the first crossing in either direction, and the run stops 5 % of a period after the crossing that it needs, which gives 4.80 %, 5.13 % and 0.400 at tt. This is open.

Bench over its CPU share at 50 steps
   At 50 steps a cycle the bench takes 47,200 time points and 184,500 Newton iterations at tt, and 240 to 330 CPU seconds a corner on a machine loaded to 8 runs, against a share of 3 minutes. Run side by side with the 25-step bench at tt, it took 236 CPU seconds against 209. Shorter runs past each window and windows from either crossing cut the time points by 12 %, and the klu solver, with the same figures, the time a point by about 11 %. Steps left to the truncation error with a loose limit (trtol 1) gave 57 to 86 points a cycle but rejected 31 % of them and cost 1.7 times as much. The step is fixed for a whole transient, so the slower segments of a group run up to 1.5 times finer than they need, and each of the eight groups restarts from its operating point and waits 5 ns. This is open.

Bench still over its CPU share at 50 steps
   ngspice keeps the maximum step of a transient until it ends, so a group can only run at a fiftieth of its fastest segment's period. Three changes leave the figures within their resolution. The first group takes its step from a 1 ns run of band 0 at 0.4 V instead of a 3.5 GHz bound, the truncation limit is loosened from trtol 7 to 20 because the step is bounded anyway, and the session keeps only the four vectors that the bench reads. At tt the bench then takes 41,775 time points and 167,800 Newton iterations against 47,205 and 184,500, with 400 rejected points against 2,297. Over the three corners step_1200_pct moves by 0.021 at most (4.776 % at tt), step_max_pct by 0.011 and pushing_pct by 0.0023. Device bypass (bypass=1) took about a fifth off the time but moved pushing_pct from 0.400 to 0.351 and kv_1200_mhz_per_v from −733 to −752 MHz/V at tt, so it is not used. Run side by side with the previous bench at ff_cold, it took 296 CPU seconds against 316 (44,461 time points against 47,215), and it takes about 230 CPU seconds at tt and ss_hot, all against a share of 180. What remains is the vmid and 1.4 V segments run at the 0.4 V step and the group restarts, and both can only go by giving each level its own transient, which changes what precedes every window and with it the figures. This is open.

Bench over its CPU share with every window kept
   Run at tt with the load average at 6 to 8, the bench took 252 CPU seconds (41,775 time points at 3.9 Newton iterations a point) against its share of 180. A looser Newton tolerance (reltol 2e-3) kept every frequency within 1.1e-4 and every overlap within 0.02, but saved only 2 %, so it is not used. Every window still lies on the settling after a step, so time points can only go by moving the windows or what precedes them. Counted from the tt band table, each Vctrl level in its own transient with 0.8 periods after every band switch would take 29,500 time points against 37,100, still about 200 CPU seconds. Reading vmid only for the bands that the rows need would save about 14 %, but the 1.4 V windows would then follow a step of 1 V instead of 0.5 V. Neither was built. Open.

Pushing run too coarse for the drawn ring
   On the re-centred drawn ring at ff_cold the K_v steps of the pushing run (Vctrl 25 mV down) sped the band near 1200 MHz by 2.4 %, against the 1.5 % that the run's step allowed for, and a window held 149 time points in three cycles. The bench stopped with no figures at ff_cold. The pushing run's step is now a fiftieth of a period 5 % short.

Drawn ring coverage bench
-------------------------

Extracted ring short of vmid coverage at ss_hot
   Still open. Run on the extracted layout, the ring bench's fastest band reaches 974.9 MHz at vmid at ss_hot against 1480.7 MHz on the schematic, 1191.4 against 1832.6 MHz at tt and 1468.2 against 2356.4 MHz at ff_cold, which is 0.62 to 0.66 of the schematic (the slowest band 0.83 to 0.88). vmid_coverage needs a band within 3 % of 1200 MHz, at least 1164 MHz, so it would fail at ss_hot once the whole IP simulates the extraction, and the ring has to be made 1.2 to 1.3 times faster at its fastest band first. The slowest band leaves room for that, with 462.7 MHz at vmid at ff_cold against the 618 MHz that 600 MHz needs. The drawn ring's own row is met, with the fastest band at 1231 MHz at 0.4 V at ss_hot, a margin of 2.6 % that is about the bench's resolution.

Neighbours held the row to the schematic
   With outbuf and bias listed as cells of the ring's configuration, signoff judged the row as met on the schematic, because neither has a layout. The configuration now lists the ring alone, and the bench takes the two schematics from circuits/ itself.

Band 0 read from a fresh start
   The bench first read each group from its fastest band down, so band 0, which decides 1200 MHz, was read 2 ns after an operating point, where a band runs up to 2.5 % fast. The groups now run slowest first, so band 0 comes last in its group as it does in a band search. The first group's step then proved too coarse at ff_cold, where band 0 at 1.4 V ran 3.7 % faster at the end of its group than in the probe and its cycle held 19.9 steps, so the bench failed. That step now allows for 10 %.

Bench over its CPU share on the extracted ring
   As one transient for each Vctrl at 50 steps a cycle of band 0, the bench took 258 CPU seconds at tt on the schematic, against 6 minutes for the whole configuration. Groups of 16 bands, each at a step set by its own fastest band, and 25 steps a cycle brought it to 63 to 102 s a corner on the schematic, but the extracted netlist took 119 to 251 s, because Magic gives every finger its own transistor (261 against 141) and a Newton iteration costs about twice as much. With 20 steps a cycle and a quarter period after each switch the margins moved by 1.6 % and f_high_mhz by 0.3 % at most. At ff_cold every group's operating point then needed true gmin stepping, about 1,900 Newton iterations, with the ring started at 0.55 and 0.75 of vdd, and 240 with 0.62 and 0.66. With that start and 2 ns before a group's first reading, band 0 read as before and the first band of each group moved by up to 4.8 %. The whole configuration now takes 124,500 Newton iterations in its three corners (35,100, 33,100 and 56,200) and 398 CPU seconds with the load average at 10 to 14, of which 366 s are ngspice. Open: an idle core was not available to measure it against the share.

Injection bench
---------------

Centring at 600 MHz without an operating point at ff_cold
   Still open. The centred run at 600 MHz, which holds the divider, found no operating point at ff_cold within 13 minutes, so that bench run was stopped. The lock range and the 1200 MHz centred point at ff_cold come from the same bench script with the 600 MHz run left out.

Bench over its CPU share
   Every lock trial was a fresh deck that carried the divider and ran its full 120 ns, about 90 CPU seconds, and the bench took 23 to 27 CPU minutes a corner against its share of 2.5. The divider is now left out for its estimated input loads, one session a ratio holds the centred run and every trial, both band searches share one session, and a trial stops at its first slip or once it has settled. Still open: the bench took 23.7 CPU minutes at tt and about 31 at ff_cold (load average 6 to 8), because the 1200 MHz session runs 12 to 13 trials, over 1.2 us of pulsegen, ring and outbuf at about 1 CPU second a nanosecond.

Hold range read as lock range
   Trials that stepped the detuning on from a locked neighbour held lock out to 2.66 % on the lower side at tt, beyond the 2.4 % that the earlier bench's fresh starts reached, because a locked ring keeps its state past the edge at which a free-running one pulls in. Every trial now starts from the free-running ring.

Centring without the divider
   The centred runs now leave the divider out for its estimated input loads, and at ff_cold the 600 MHz run finds its operating point at once (band 56, centred offset 8.1 ps). This closes the note on the centring at 600 MHz at ff_cold above.

Adler's law misses both edges
   The ring's response to the pulses is not a sine. From the locked offsets at 1.2 % and at 1.6 % the law predicted a lower edge of 1.96 and 2.02 % at tt where 2.52 % locks, and an upper edge of 3.32 % where 3.22 % slips. Each lock near an edge now renews the prediction and a failed trial narrows the search from the failure, but the edges still take about five trials each. Open.

Adler points blind to the edges
   At all three corners the locked offsets at 1.6 % either side lay 61 to 67 ps and 118 to 121 ps from the centred point, while the lower edge ran from 2.5 % (ff_cold) to 3.4 % (ss_hot). The pull flattens well before a quarter period and peaks at a phase that differs by corner, so no law through those points can place an edge. The Adler points were removed. A trial that fails now gives its own estimate of the edge, because the strongest pull that its phase track meets, averaged over two pulses, equals the drift at the edge. On the lower side a first trial at 3.2 % put the edge within 0.05 % of the final bracket at every corner. On the upper side a fast slip passes the peak in a few pulses and reads short, by about 1 % at ss_hot (2.65 % from a trial at 4.33 %, where 3.59 % locks). The upper search therefore starts at 1.15 times the lower edge and steps out by the resolution. The search now takes 4 to 6 trials a corner, and this closes the note above.

Bench over its CPU share after the trial changes
   Still open at tt and ff_cold. The strength-7 trials moved to make strength7, the Adler points were removed, a trial is checked in every low phase of the reference from 25 ns on and the next one stops the reference there, and the free run before a trial was cut from 10 to 6 ns. The bench then took 651, 456 and 712 CPU seconds at tt, ss_hot and ff_cold (other runs kept the load average at 6 to 7) against 480, where the earlier bench took 1114 at tt on the same machine. A second run at tt with the load at 3 to 6 took 579. Two trials a side are the floor, because a trial that locks just inside an edge settles only after 90 to 110 ns and one just outside slips after 90 to 120 ns, at about 1 CPU second a nanosecond. Fewer time points do not help. The local truncation test rejects 7 % of the points at 40 steps a cycle but 16 and 23 % at 32 and 25, and at 25 steps the CPU per nanosecond fell by only 16 % while the centred offset moved by 2 ps.

Failed trials decided at the strongest pull
   A trial just outside an edge crawls past the strongest pull, and its phase took 60 to 110 ns to move half a cycle. The step between its pulse-pair means grows again once the pull has passed its peak, so a trial now fails as soon as that step exceeds 1.15 times the smallest step before it plus 1.5 ps, with every step in the same direction. Replayed on the 48 trials kept from earlier sign-off runs, the rule left every verdict and edge estimate as it was and decided 11 of the 17 failures 10 to 21 ns sooner. The searches take the same trials, so the figures are unchanged at every corner, and the 1200 MHz session at tt runs 468 ns instead of 508. Run side by side at tt, the bench took 518 CPU seconds against 547. Two other cuts were dropped. A trial 0.05 % inside the implied edge locked no sooner (87.5 ns at −2.62 %) and moved the upper search inwards, where its failure took 82.6 ns. Trim steps with 2 ns of settling and a 5 ns window saved about 10 ns in each session but moved centred_600_ps from 4.58 to 9.74 ps, because the centred run at 600 MHz is accepted while its offset still falls by 1 to 2 ps a pair. Still open against the share of 360: the band search and both centred runs take about 40 % of the bench before the first trial, and each edge needs a lock and a failure within 0.2 %, of which the one nearer the edge takes 60 to 110 ns at 0.7 to 1 CPU second a nanosecond.

Output buffer
-------------

Delay followed the ring frequency
   After the second pair, one inverter a side switched at its own threshold, not at the pair's mid level, which made the delay depend on the ring's slew by 10 to 20 ps a stage and about 70 ps between 600 and 1200 MHz. A tie between the two sides now averages the fast and slow sides, which leaves 7.5 to 11 ps over N = 3 to 6. A small capacitor in the divider, switched by ratio1, removes most of the rest (4 ps spread at tt).

clk_ring against clk_ring_b
   The enable flop and the clock gate loaded the two sides unequally, 7.5 ps of skew. The gate was made smaller and a dummy gate balances the load (within 1.5 ps).

clk_out duty 46.9 %
   The gate's stacked pull-down was slow. It was widened, with a matching dummy on the other side (49.3 % at tt).

Outbuf deck over its CPU share
   The deck carried four transistor rings, one a ratio, and took 23 CPU minutes at ss_hot. Stage c is now a stand-in of its first three harmonics, fitted to the ring loaded by outbuf near 1200 MHz at each corner and fed through 1 kohm (a ring node's impedance at 1.2 GHz), so one outbuf with the divider and the tile's clock buffer as load runs in 20 to 27 CPU seconds a corner.

Enable case without edges at ff_cold
   The old enable measurement drove a separate outbuf from sines through 3 kohm and found no clk_out edges at ff_cold. Its cause was not traced. The enable case now uses the fitted stand-in of the other measurements and fails its row when the switching window holds fewer than 9 clk_out pulses.

Divider
-------

Weak clock select
   The clock select could not drive its buffers, which left an 80 ps low phase at 2.1 GHz, so the even ratios miscounted. The select was enlarged and the buffers split between the counter and the output flops.

Slip sampling race
   The slip flag was first sampled too close to the counter's own update and flagged clean checks, then too late to see a planted slip. It is now sampled in the middle of the clock's low phase inside the check period.

Node name clash
   The sync flop shared a node name with a ratio-decode select, which froze the check pulse. The node was renamed.

Stuck in a short cycle from power-up
   A plain twisted ring of flops has cycles outside its 2N states, and it could power up in one. The first flop's next state is now j1·(¬j3 + ¬jN) + ¬j2·¬j3·¬jN, which equals ¬jN on the 2N-state cycle and steers every other state into it within a few periods at every ratio.

Odd ratios restarted on alternate edges
   The restart mark's sample and the counted clock both came from clk_ring_b and raced. The sample clock now trails the counted clock by four inverters. At ss_hot a late ring offset of 0.22 of a period at N = 6 still restarts one ring period early; this is open.

div_out_b 57 ps late
   The twin flop's pull-up edge was slower than its pull-down. Tied predrivers bring the pair within about 2 ps.

Miscount at 2.1 GHz
   The feedback path (inverter, AOI, pass gate, inverter, gate) is too long for 1.2 times the ring's top frequency: at 2.1 GHz and tt, N = 3 counts 8 for 6 and N = 4 counts 9 for 8, and ss_hot miscounts at 1.6 GHz. Feeding ¬jN directly with wider counter flops fixed N = 3, 5 and 6 at the divider bench, but in the closed loop at 600 MHz the slip flag then rose every few hundred nanoseconds and the loop did not hold lock (drift 7.7 ps across the final window), so that change was withdrawn. The counting margin stays open.

No operating point with the counted clock high
   With its counted clock held high the divider's dynamic stages have no DC solution at tt, and ngspice fell back to a transient operating point that did not finish within 10 minutes. The loop bench now starts the ring with the counted clock low.

Restart edge tied to ratio
   With the counter loaded at one fixed count after the sample, div_out's edge lands floor(N/2) counted periods after the pulse, so the loaded state had to differ by ratio. The mark now passes through one more counted flop for N = 5 and 6 and skips the sample for N = 3, which puts every restart on the counter's wrap with one loaded state.

Toggle decoded too late
   The wrap state was first decoded after the counter's outputs (mux, NAND, inverter, toggle gate), so at 2.76 GHz and tt the toggle reached the output flop after its edge. The wrap is now decoded a period ahead and registered in its own flop.

Predriver load
   Reading div_out's state from the predriver outputs through the toggle gate made div_out 24 ps later than the replica, and keepers in the output flops another 22 ps. The state is now read through small inverters (7 ps, which the replica must copy) and the output flops have no keepers.

Keepers do not ease the operating point
   Keepers on the stage-one and precharged nodes give them a value with the counted clock high, but the divider alone still needs gmin stepping at most corners and clock levels (about 500 to 13,000 iterations), as did the first divider. Keepers on the output nodes as well made it worse. The divider deck starts its runs from zero volts. This is open for the closed-loop deck.

Counting at 2.28 GHz, ss_hot
   At ss_hot the wrap flop's output dips at every clock edge (the usual single-phase flop glitch when its output stays high), and the toggle gate passes the dip to the output flop, so div_out toggles back one counted period after its wrap. Wider output stages fixed N = 6 at 2.28 GHz but not N = 3, and a wrap flop with an active-high output was too slow through its stacked stage. Open: N = 3 and 6 count correctly at tt (2.76 GHz) and ff_cold (3.12 GHz), and N = 3 at 1.9 GHz at ss_hot.

Counting at the ring's measured top frequency
   With the counting clock set from the ring's measured top frequency (2.85, 2.21 and 3.89 GHz at tt, ss_hot and ff_cold), three paths failed. At tt and ss_hot the wrap decode rose through a two-high 1.5 um pull-up only 18 ps before the edge, so wrap held for two periods at N = 3. At ss_hot the counter outputs, charged only between the precharged node's fall and the clock's fall, reached 1.2 V and sagged to 1.0 V through the tap pass gates, so the decode saw a mid level at N = 6. At ff_cold flop a's odd-ratio pull-up, four devices high, did not finish in the low phase, so N = 3 counted 4. The decode's pull-up was doubled, the counter's output stages widened to 2.2/1.68 um and flop a's pull-up to 3 to 3.5 um. N = 3 to 6 now count at every corner, which closes the note on counting at 2.28 GHz above. Rejected on the way: weak keepers on the counter outputs (they broke the count at every corner), static copies of the outputs for the taps (one more period of latency at ff_cold), and a Johnson counter of static clocked-inverter flops (about 330 transistors, and it miscounted above 1.5 GHz at tt).

Count read during the start
   The deck read the count from the first div_out edges after 1 ns, while the counter was still settling from zero volts. A 22 ps change of the clock's start phase (outbuf's delay taken from the outbuf deck) turned a clean count at ss_hot into 4.94 periods of error. The count is now read after one div_out period of settling.

Operating point of the closed loop at ff_cold
   The analog top's operating point at ff_cold, with the ring kicked so that the counted clock is low, is still not found: with the divider's old sizes gmin and source stepping both fail, and with the new ones no result came within 20 minutes. The divider alone needs gmin stepping (500 to 2,100 iterations with its counted clock low, up to 12,700 with it high), and at ff_cold even its clock select and buffers alone need 137 iterations of it. Clocked keepers on every flop output that floats with the clock low did not help at ss_hot or ff_cold and broke the count at 2.21 GHz. Removing the stage-one and precharge keepers cut the iterations about threefold at tt and ss_hot with the counted clock low but raised them with it high. This is open.

Detector
--------

Null moved with the output voltage
   Charge sharing at the Gilbert cells' outputs moved the null with the output voltage by about 100 ps over 0.4 to 1.4 V. Cascodes on both outputs and small bleed currents fixed it.

Slow drain equaliser
   Miller compensation of the equaliser's amplifier sent its current through the mirror's reference node, where it showed at the output and slowed settling. The compensation was moved to the gate driver.

Depleted gate capacitor
   A PMOS gate capacitor biased 0.8 V below the supply was in depletion and gave a fraction of its area capacitance. It was replaced by an NMOS capacitor.

Equaliser offset
   The PMOS threshold near 1 V put the mirror gate at 0.2 to 0.45 V, which left the amplifier's sink in triode and gave 40 to 100 mV of offset. A follower now drives the mirror gate, so the amplifier output sits near 1 V.

Enable transient
   Switching the mirror gate at enable dumped 0.3 pC into it, and switching the cascode gate collapsed its bias. The enable now steers currents at the drains through transmission gates, and the mirror stays at its working point while disabled.

Tails without a path at the operating point
   At the DC operating point all four detector inputs are low, so the Gilbert cells' tails had no path and the equaliser ran to its rail. Bypass switches give the tails a path while the detector is disabled.

Equaliser rang while disabled
   While the detector is disabled both mirror halves feed the equaliser's sensing node, and with a fast trim integrator that loop rang near 25 MHz, barely damped, once the clock path started. The trim capacitor was made four times larger (1.2 pF) and the compensation raised to 0.3 pF. The same change cut the settling tail after enable to about 4 nA (1 ps) at 50 ns.

Bleed mismatch
   The 0.42/4 um bleed devices added about 4 ps of null offset sigma. They are now 1.05/10 um at the same current.

Mirror area limited by the equaliser
   A larger mirror, for better matching, moves the pole at its gate low enough to make the equaliser ring. The mirror stays at 10/5 um and is the largest term of the detector's own offset (13 ps sigma with ideal inputs).

Slow settling at 0.4 V
   At Vctrl 0.4 V, and at 1.4 V on a low supply, one equaliser pair carries the loop alone and settles with a 30 to 60 ns time constant. The cause is not fixed; the bench runs those points for 110 ns.

Model bins
   sky130_fd_pr__pfet_01v8_lvt has no bin at L = 0.15 um (0.35 um is used), nfet_01v8 has none above L = 20 um, and a 1:8 mirror in weak inversion was three times off until it was built from equal fingers.

Equaliser off its working point after the DAC change
   Raising the DAC to 7.5 to 15 uA lowered the mirror gate from 0.50 to 0.42 V, which ran the trim integrator into its rail and left a and ipd 45 to 90 mV apart. The mirror was widened in proportion (16.7/5 um) and the follower doubled and widened, which brings g back near 0.5 V and keeps the trim inside its range at every corner.

Equaliser settling after enable and output steps
   With its inputs switching, the detector's average current rings near 25 MHz after the enable and takes about 140 ns to come within 2 nA (0.3 ps), and about 100 ns after a 0.5 V step of the output. A small-signal loop gain taken with the inputs held still shows 4 to 16 MHz of unity gain with 55 to 85 ° of margin, so the slow tail appears only while the cells switch. More pair current (more ringing), degenerated pairs, a low-pass on the amplifier's input, a four times larger or no trim capacitor, and an ideal cascode bias did not shorten it, and an ideal bias line shortened the ringing only a little. This is still open, and the detector bench holds each output voltage for 150 ns on the detector alone.

Null moves with the output voltage
   The detector's own null moves about 6 ps over an output of 0.4 to 1.4 V at every corner (5.7 to 6.2 ps), and up to 18.6 ps on one of the 20 mismatch seeds, against a budget of 3 ps. The static currents with the inputs held still move about 3.5 ps at tt, so part of the rest comes from the switching. This is still open.

Filter
------

Vctrl referred to ground
   C1, Rz and C3 returned to vss while the ring's loads are referred to vdd, so a supply step moved the free-running ring before the loop could follow. They now return to vdd.

Ripple pole at 11 MHz
   R3 (43 kohm) worked against C3 and about 0.13 pF of ring gates and wire, which put the ripple pole at 11 MHz. R3 is now about 24 kohm, which puts it at 22 MHz at tt and 30 MHz at ff_cold with the ring attached.

Tracking bandwidth above 3 MHz at ff_cold
   With C1 at about 1 pF the model put the tracking loop's unity-gain frequency at 3.8 to 4.3 MHz at ff_cold, against the specification's 3 MHz, because the loop gain came out near 1.8 times the plan's. Doubled to about 2 pF (two 22 by 22 um plates) it gave 0.83 to 0.97 MHz at ss_hot and 1.40 to 1.59 MHz at tt, but 3.15 MHz at 600 MHz, ff_cold, once the fit read the pull after each pulse (lock range 1.75 % there). C1 is now about 2.5 pF, two 25 by 25 um plates, with the detector's currents kept at 7.5 to 15 uA. Rz and R3 are unchanged, so the ripple pole stays near 20 MHz.

Detector bench
--------------

Quadrature measured on rising edges only
   The bench first took the skew of its inputs from rising edges alone, which missed duty error and complement skew, both of which move an XOR's null. The crossings of each true and complement pair are now used in both directions.

Stand-in placed without the ring nodes' lag
   The ring nodes trail the bench's stand-in sources by about 17 ps, so every null run started that far from its estimate and took longer to settle. The sources are now placed early by the lag that a short skew run measures.

Null measured from the pulse centre
   The null was measured from the pulse centre with a sine stand-in for the ring, although the centred injection point lies 12 to 22 ps from it. The bench now injects the real ring at its own free-running frequency and measures the inputs' timing against the centred point that the same run shows.

Ring drifts under injection
   The bank's open plates charge for microseconds after start, so the free-running ring slows by about 0.26 % over the first 300 ns (tt, band 10), and under injection its offset creeps by about 1 ps a pulse. The free-running frequency is therefore taken over the same span of time as the injection window, and the offset's drift across the window is printed. This is still open in the ring.

Enabling the injector kicks the ring
   Switching inj_en on just before the first pulse moved the ring's phase by about 60 ps, so injection started far from the centred point and needed many more pulses. The injector now stays enabled and the delay of pulsegen comes from one early pulse while the ring starts.

Whole path too slow with the detector in it
   With the detector in the injection run, its null needed about 130 ns after the enable to settle, which made every mismatch seed several CPU minutes. The injection run now gives the timing of the detector's inputs at the centred point, and the detector alone gives its own null at each output voltage. On one run at tt the two agree within about 3 ps with the detector in place (null 52 ps from the current offset in place against 50 ps from the sum, at the same input timing).

Mismatch row missed once the centred point is real
   Measured from the centred point of the real ring, the null lies 19 to 90 ps from it over the 20 mismatch seeds at tt (sigma 17 ps), so seed 9 misses the 80 ps row. The detector's own null is small (sigma 8.5 ps at 0.9 V). Most of the distance is the lag of the divided inputs behind the replica path at the centred point, 46 ps at tt (sigma 14 ps over the seeds), 20 to 28 ps at ss_hot and 63 ps at ff_cold, which also misses the 50 ps corner row at ff_cold. This is still open in the replica path.

Detector bench over its CPU share
   The bench took 2.0 to 5.7 CPU minutes a run against a share of 0.7. The divider (251 transistors) rode through the whole injection run, and its operating point alone took about 27 s at tt. At ff_cold, on the present circuits, that operating point had not converged after 15 CPU minutes. The injection run now holds ring, outbuf, pulsegen and bias only, and the divided path's delay comes from its own short run. Run beside the old bench on the same seed and load, the bench takes 87 CPU seconds against 166 (tt, seed 9), which is about 1.0 CPU minute on an idle core, so the share is still missed. This is open.

Crossing under the pulse stands for the counted one
   A first split timed the divided edge from the ring crossing under the pulse, which put the inputs' lag 25 ps short at tt. The pulse moves the crossing under it by about 20 ps while the later crossings keep their phase, and the divided edge is clocked by the crossing a quarter reference period later. The injection run now measures that crossing (counted_offset_ps), and the divided path is timed from the crossing that clocks it.

Reference at a fixed frequency
   With the reference at the ring's mean frequency over the window, the ring's drift under injection moved the counted crossing by about 5 ps across the window and left it about 2 ps behind its settled place. Every reference edge now follows the free-running run's own crossings, so the ring is injected at its free-running frequency at each pulse, and one settling period and one measured period are enough.

Divided path without an operating point at ff_cold
   Ring, outbuf and divider together have no operating point at ff_cold: gmin and source stepping fail, and ngspice's fallback drops the ring's start-up imbalance. That run now starts without an operating point (uic) from the levels at which the free-running run started. The divider's power-up then pulls the ring by up to 10 ps over the first cycles, so this run's ring is checked against the free-running run on its period over the last cycles (within 0.1 %, found 50 to 410 ppm at the corners and on the 20 seeds).

Rows met after the replica change
   With pulsegen's present replica path the null lies 5.5 to 44.8 ps from the centred point over the 20 mismatch seeds at tt, and 4.4, 3.0 and 5.3 ps at tt, ss_hot and ff_cold, so both detector rows are met. This closes the note on the mismatch row above.

Band search overshot
   The next band was predicted from a rise of 1/f by 2.5 % of band 0's per code, where the bank gives 5.8 to 8.8 %, so the search ran bands 12, 8 and 10 at tt and four bands at ss_hot. With 7 % it runs two bands at tt and ss_hot and three at ff_cold. Every band after the first now starts a free-running run, whose first cycles serve as its trial, and the run of the chosen band goes on.

Figures move by about 1 ps with numerical detail
   At ff_cold the free-running run, whose operating point is now found from another starting solution, placed the reference edges 0.4 fs from where they were, and the injection run took other time steps. The centred offset moved by 0.8 ps, and phase_error_ps went from 5.29 ps to 4.61 or 4.83 ps, depending on the solution that the operating point started from. At tt the reference path's 10 to 90 % edge came out 72.6 ps against 73.1 ps in the same way, the detector's own null followed by 0.95 ps, and phase_error_ps went from 4.35 to 5.40 ps. A 100 ps step limit in place of 50 ps in the detector-alone run moved the nulls by up to 2.6 ps. Over the 20 mismatch seeds the figure moved by at most 1.0 ps (seed 15, 25.25 to 24.25 ps), and they now span 5.54 to 44.73 ps. The resolution of phase_error_ps is therefore about 1 ps, and the edge time from the two edges of one period is its most sensitive input. This is open.

Operating point with klu on seed 9
   With the klu solver the injection run's operating point, source stepping first, had not converged after 6 CPU minutes on mismatch seed 9 at tt, where the default solver finds it at once. The injection run and the divided path keep the default solver, and klu serves the free-running, static and detector-alone runs.

Still over the CPU share after the band search
   Run alternately with the previous bench on the same machine (tt, load about 8), the bench took 71 and 52 CPU seconds against 77 and 95, so about 0.72 of the previous cost, or 0.87 to 1.19 CPU minutes a run against 0.8 (those two runs still used klu in the injection run). On the 20 seeds the ngspice runs took 50 to 84 CPU seconds a run at the same load. The detector-alone run (33,000 Newton iterations), the injection run (6,500) and the divided path (3,600, mostly waiting for the divider's first toggles after its power-up) are unchanged. A shorter settling time before the divided path's edges changed nothing, because the divider first toggles 8 ns after power-up, and starting the divider from its own operating point did not bring its toggles earlier and moved the divided delay by 0.26 ps. A coarser ring step (25 a cycle) moved the input skew by about 3 ps. This is open.

Own null at code 0 moves with the output
   Run alone at tt with the 600 MHz input edges of the loop bench and the detector at code 0, the detector's own null moved +24.3, +2.8 and −6.8 ps at an output of 0.4, 0.9 and 1.4 V, against the 3 ps that its budget allows, and the 0.4 V point still moved 11 ps in its last period. The bench runs code 3 only, so no row sees this, and the own null also moves by about 2.6 ps with the input edges' rise times. This is open.

Own null set by the enable history
   The detector-alone run reads the own null 150 ns after the enable or an output step, while the detector's working-point integrator still moves. With pd_en high from the operating point, in place of the enable at 3 ns, the own null came out 6.91, 16.78 and 8.09 ps at an output of 0.9, 1.4 and 0.4 V against 4.78, 7.58 and 10.48 ps (tt, schematic). Step limits of 100 and 200 ps moved the nulls by up to 2.6 ps, and 50 ps steps forced only in the measured periods did not bring them back, so the difference lies in the state that the run carries and not in the reading. The bench's nulls are therefore those of one fixed start-up, not a rest point. This is open in the detector.

Still over the CPU share after the hold and step trials
   The bench takes 44 to 83 CPU seconds a run at tt and on its seeds (74.8 s of ngspice with the machine idle) against a share of 42 s. Its Newton iterations are the same in those runs, so the spread is the machine's load. The injection run takes about 25 s, the divided path 19 s, the band trials and free-running run 14 s, the detector-alone run 16 s and the static run 2 s. A mismatch sample now holds the detector still at code 3 only, the code that its rows read, which halves the static run (about 0.45 s) and leaves every figure as it was. Holds of 150, 120 and 150 ns in place of 150 ns each cut the detector-alone run by 7 % and kept the corners within 0.5 ps, but moved the 1.4 V null of seed 5 by 1.1 ps, and a first hold of 130 ns moved the 0.9 V null by 1.7 ps at ff_cold, so the holds were kept. One locking pulse in place of two moved phase_error_ps from 5.46 to 3.70 ps and the centred offset by 1 ps. A first reference edge 1 ns earlier left one ring crossing in the shift window. With 30 or 25 time points a cycle the divided path's delay moved by 3 ps and no Newton iterations were saved, and klu refuses that run's .ic lines. The divided path spends about 8 ns waiting for the divider's first wrap after power-up. Started from its own state four clock periods later, taken from a full run, the divider toggled at 4.9 and 9.9 ns in place of 8.3 and 13.3 ns, which saved 24 % of that run's iterations, but the divided delay moved by 0.6 ps and the divided edge by 0.6 ps, which the own null follows about twofold, because the ring is read earlier in its start. That state would also name nodes inside the divider, so it was not kept. The share is still missed. This is open.

Closed loop
-----------

These failures were met while the transistor blocks were swapped one at a time into the loop of behavioural stand-ins, at tt.

outbuf swap, no lock at 1200 MHz
   The transistor outbuf takes 275 to 345 ps from ring crossing to clk_ring, against 56 ps in the first stand-in, so the stand-in replica no longer matched and the detector's null sat 270 ps from the centred point, beyond a quarter ring period. The stand-ins were given the transistor blocks' delays. Its delay also depends on the ring frequency by about 70 ps between 600 and 1200 MHz, which a replica driven by sharp edges cannot follow.

divider swap, alternate edges
   With a 56 ps stand-in outbuf the divider restarted on alternate ring edges at 1200 MHz and raised slip, because its restart mark is timed for the transistor outbuf. With the fitted stand-in it restarted on the right edge. Its clock-to-output delay differs by about 47 ps between N = 3 and N = 6.

pulsegen swap, 109 ps of static error
   The loop held lock, but 109 ps (1200 MHz) and 87 ps (600 MHz) from the centred point. The replica path was 60 to 90 ps longer than the real path, and its rising and falling edges differed by 64 ps. The AC-coupled pad also moved the pulse centre by 200 ps over the first 50 ns.

ring swap, no lock at either ratio
   The centred injection point of the first ring sat 281 ps before stage C's rising crossing at 1200 MHz and 614 ps before it at 600 MHz, about −121 ° and −133 °. The detector pulls the ring to stage C's crossing, beyond what injection can hold, so the ring slipped through every window. A fixed replica delay cannot correct an offset that is a fraction of the period, so the offset must be near zero at every ratio.

Jitter budget
-------------

Bias line noise dominates the ring
   The noise of nbias_ring sets the ring's phase noise: at tt it gives −72 dBc/Hz at 1 MHz from 1.2 GHz free-running, against −91 dBc/Hz from the ring's own devices, and 1.3 to 4.3 ps of the 1.5 to 4.4 ps locked jitter at the three corners, where the ring's own devices, the filter and the pulse generator together give about 0.8 ps. Each tail mirrors the bias cell's 2/0.5 um diode 26 times with no filter between them, so the diode's noise current reaches every tail 26 times larger, in all three stages together. A filter on nbias_ring (a res_high_po in series with the tails' gate capacitance, or a MIM capacitor) would remove most of it. This is open.

Drift in the kicked run
   The ring's period keeps drifting after its first cycles (about 1.3 ps over 60 cycles at tt), because the bank's floating plates settle over microseconds. Read as window differences, the drift appeared as a constant step of about 1.5 ps a kick, and separate period fits of the rising and falling crossings diverged by 0.2 ps a cycle. The kicks now alternate in sign, both crossing directions share one period, and the fit carries a piecewise-linear drift with a knot every 8 cycles, which leaves a misfit of 0.2 to 0.35 ps against steps of about 1 ps.

Noise after the transient not saved
   A .save line that keeps the transient small also drops the noise vectors of a later .noise in the same deck, so the bias line's noise was lost. The deck now saves with the control-mode save command and clears it with delete all before .noise.

Logic
-----

Over the cell budget
   The first cut mapped to 1,761 sky130_fd_sc_hd cells in a plain Yosys synthesis, against 1,500. The table was read through four-way selects by the search, the sequencer and the register block, and the band choice computed four residual distances. The search now keeps its trial results in a few working registers and writes the table once an entry is done. The choice compares the sum of the pair's residuals with twice the reference residual. The table keeps the slow band as a flag beside the fast band, and residuals are 5 bits wide. The logic then maps to about 1,180 cells in the same synthesis, and 1,280 with the flow's ABC speed script.

Bench build over its CPU share
   Verilator inlines every task at each call, so the bench's checks were built many times over into 2.7 MB of C++, and the build alone took about 70 CPU seconds. The acquisition, table, reset and start-up checks now run in one process each, which the cases start with an event. The C++ is 1.2 MB and the whole bench takes about 50 CPU seconds.

Lock lost with the strength at zero
   With the strength written to 0 in lock there is no injection, and the ring free-runs. In the first run of the case Vctrl moved by 37 mV in the 500 ns after the detector was switched off (model, tt parameter set), as the filter's two capacitors shared their ripple, and lock was lost. The loop stayed open and Vctrl was no longer integrated, as intended, so the case's expectation of lock through it was wrong, not the logic. The case now disables auto-recovery, measures Vctrl from 100 ns after the loop opens, and re-acquires with a ratio write.

Calibration failure no longer provoked
   The case of a calibration that cannot succeed shifted the ring up by 35 %, which left 600 MHz out of reach with the first ring. After the ring was made faster and its bank wider (371 to 1828 MHz at vmid in the tt parameter set), every output stayed within reach, the search succeeded, and the bench counted five failures in that case, in the monitors and in the reset from the failed state. The case now shifts the ring down by 60 %, so the fastest band runs under 1 GHz in every corner's parameter set.

Clock edges counted twice through the input bridge
   In the first deck of the logic inside ngspice, the adc_bridge on ref_clk had its low and high thresholds at 40 % and 60 % of the supply, and every edge passed through x on its way. An Icarus posedge fires on 0 to x and again on x to 1, so each edge could clock the logic twice. Both thresholds are now at half the supply, and the logic's clocks never pass through x.

Time steps of the whole deck changed by the logic
   With any XSPICE device in a deck, ngspice cuts trtol from 7 to 1 for the whole circuit, which changes the time steps of the analog blocks beside the logic. Every deck with the logic now sets xtrtol to 7. In the behavioural settling run at 1200 MHz (tt, schematic, 400 ns) the logic then added 2.4 % of time points, and Vctrl and the ring's offset at the end moved by 27 uV and 0.1 ps.

Logic held in reset by a dropped register-port event
   The d_source of the register port dropped a reset release at 100 ps after an operating point, with no message, and the logic stayed in reset (one at 300 ps was taken). The release is now at least 1 ns after time 0.

Operating point taken with the logic's outputs low
   d_cosim drives every output low until the logic has run once, so the operating point of the settling run saw the bias disabled and the preset open, and the loop ran away. With each bridged control held at the logic's starting level through the operating point and until 2 ns after the release, as the loop runs hold their loop state, the same run matched the one with source-driven controls (see above). benches/cosim.py gives these levels, and a loop run with the logic must hold them.

A vvp that cannot start
   A vvp with an unsupported task ($cast) printed only a warning on mismatched port counts, and d_cosim ran on with its outputs low; one such run hung after the transient. The benches now fail on those messages and stop any run after 15 minutes.

Acquisition far longer than the loop runs
   From a ratio write the logic locks after 4.07 us, and from reset after calibration of about 70 us, against about 0.7 us of the settling run and 0.1 us of the transistor run. Still open. The test wrapper can start the logic in LOAD or LOCKED with the table entry of one ratio, and the loop bench is to use it once its own changes have landed.

Watchdog aliased at a sixth of the reference
   Around the model fitted at ss, 1.71 V and −40 °C, the case of a calibration that cannot succeed never reached FAILED. Its 60 % downward shift runs band 32 at 169 MHz, and at N = 5 div_out then runs at 16.9 MHz, within 1.4 % of a sixth of ref_clk. The watchdog samples a six-state count of reference cycles on div_out, so the sampled count stood still for more than 8 div_out cycles, the watchdog held the logic as if the reference had stopped, and the sequencer waited in START. At vmid the slowest band runs at 249 MHz or more at the twenty points of make vmid-crossings, above the 200 MHz at which N = 6 would bring div_out to a sixth of ref_clk, so only the case's shift reaches it. The watchdog now keeps a flag that the next ref_clk edge clears and that the div_out domain sets again from a flip-flop once it has read it clear through a synchroniser, so no ratio or phase can hide a running reference, and hold still follows about 100 ns after the last reference edge at 100 MHz. The new case divided_reference runs div_out at exactly a sixth and a twelfth of ref_clk and failed 3 checks with the old watchdog; with the new one the logic bench and logic_crossings each fail 0 of 923 checks, as do the ss_hot and ff_cold sets. A run of reads with the flag set lasts at most three div_out cycles and one reference period while the reference runs, so hold cannot assert while div_out runs below four times ref_clk. The flow first left −0.128 ns of hold slack on the removal check of the set into the flag, which the constraints did not yet bound, and bounding it like the reference_lost path gives 0.100 ns (fast) and 0.298 ns (slow), with 0.066 ns of setup slack at the slow corner (flow bench).

Logic flow
----------

Window count path over 10 ns
   After the first routed run's repair the ref_clk paths into the band search still missed setup by up to 0.7 ns at the slow corner. The synchronised Gray count was decoded, subtracted from the window start and compared by the band search in one cycle (about 9.7 ns of cells). The frequency counter now registers the window count and takes the window start from a registered copy of the decoded count, so every window still counts the same 256 cycles. The logic bench passes unchanged.

Band choice at the edge of its cycle
   The next run was left with −0.09 ns after repair at the slow corner on the sequencer's band choice: the table select, the residual comparison and the band increment in one path. The slow band of each table entry is now formed ahead of the select, so the choice ends in a two-way select in the same cycle. A pipeline stage was tried first and dropped, because the co-simulation wrapper preloads the sequencer's choice and would have needed the new stage preloaded too.

Violations left in the router's last iterations
   Three runs left 4 to 8 violations (met3 spacing, then met1 shorts and spacing between neighbouring cell pins) that the router's stubborn-tile iterations did not clear within several minutes, and the runs were stopped. Cells are now spaced by two sites in global and one in detailed placement, and the run routed clean.

Flow over its CPU share
   The first clean run took 15.6 CPU minutes on 2 threads against 6. Pin access took about 4.5 CPU minutes in global routing and again in detailed routing, and the router's iterations about 4 more. Mapping adders to plain gates left pin access at 3.5 CPU minutes and routed worse, and was dropped. Timing is now repaired after the clock tree only, and the router reuses the access points of global routing. The bench then took 9.0 CPU minutes on one thread, 3.8 of them in global routing. This is open.

Loop bench
----------

Settling run hunted on coarse steps
   With a 0.5 ns step limit the behavioural settling run swung by up to 100 ps and slipped three cycles at tt, because the detector's input edges (about 55 ps) fell between time points. With a 20 ps limit the same run settles within 200 ns of the release.

Band trials read too soon
   After a band switch the ring's period drifts with a time constant near 6 ns (787 to 823 ps over 20 cycles at 1200 MHz, tt). Trials read 1 ns after the switch chose band 9 (1220 MHz) where longer trials chose band 12 (1214 MHz). Each band trial now settles for 8 ns.

Same band faster from a fresh start
   At tt, band 9 needed Vctrl 0.97 V for 1200 MHz in a deck that starts in that band, against 0.93 V after the band search had switched the bank to it, because the bank's off plates keep the charge that the switches left. The centred run, the run started in lock and the agreement deck all start fresh, so the Vctrl search now restarts in the chosen band before it tunes. The history of the bank is open in the ring.

Centred point still creeping
   After a fresh start the ring keeps settling for microseconds, so in the centred run the offset still moves by about 1 ps a pulse 40 ns after the first pulse (tt). Rising- and falling-edge pulses also land up to 8 ps apart at 600 MHz. The centred point is taken over pulse pairs with 6 ps of spread allowed, which leaves it good to about 3 ps.

Setup cost of short runs
   ngspice sets up the kit's combined models at about 15 ms a transistor, about 20 s for the top deck, so separate runs for each band trial, Vctrl step and settling check cost more in setup than in simulation. Each deck now runs as one ngspice session that is stopped, read, altered and resumed.

Detector enabled before the divider's restart
   Run 2 first raised pd_en with the first reference edge, before the divider's first restart, and the detector integrated the divider's free count: Vctrl jumped by 50 mV within three periods at 1200 MHz (tt). pd_en now rises one reference period after the first edge.

Pulses placed 50 ps late
   The first reference edge was placed from a pulse delay measured from the reference's 50 % point but applied to the start of its 100 ps ramp, so every run started about 50 ps from the intended offset. The delay now counts from the same point in both places.

Sign judged against a trend
   A 100 ps reference step at period 8, judged by Vctrl's change against the trend of the steady window, gave the wrong sign at both ratios at tt, because the loop was still moving from its start and the trend was curved. The correction is now judged from the offset track itself: it must come to rest, not run away ever faster.

Operating point at ff_cold
   With the divider's inner nodes nodeset, or set by .ic, to their levels with both clocks low, the centred deck for 1200 MHz at ff_cold hung in gmin stepping, because clk_ring_b is high at the start for N = 6 and clocks the restart sample. The divider has since been given a DC state of its own, and that deck with only the ring's start imbalance finds its operating point. The whole top still does not at ff_cold, at either ratio, even with nodesets from the operating points of its two halves: gmin and source stepping fail, and ngspice's fallback, a transient of 10 us, had not ended after 16 minutes. The decks of the whole top now limit that transient to 10 ns (optran), which ends in about 2 minutes at ff_cold. That transient does not keep the filter's .ic, so run 2 at 1200 MHz started with Vctrl at 1.18 V for 0.93 V, slipped and raised slip. This is open.

Run 1 started 4.5 % off at 1200 MHz
   The stand-in ran at the frequency that band 9 gives at vmid after a fresh start, 1254.6 MHz, far beyond the 23 MHz lock range, so run 1 slipped 20 times and stopped unsettled (tt). The logic starts the loop in the bank state that its search leaves, 1222.0 MHz in the same band, so the stand-in now runs at the band search's frequency. Run 1 then settles at 600 ns with no slip.

Ring faster in the top than in the ring deck
   At run 1's settled Vctrl the ring of run 2 free-ran at 604.5 to 605.1 MHz where the ring deck's fit gave 603.1 MHz, so the 600 MHz run 2 drifted across its window, by 70 ps and later by 240 ps with div_out at 99.705 MHz (tt). In the centred run the ring ran 2.4 MHz (1200 MHz) and 0.8 MHz (600 MHz) above the ring deck, which moves the centred point by tens of picoseconds at 600 MHz. The centred run now trims Vctrl to the target by a secant step in its own deck, and run 2 trims the held Vctrl by two steps to the frequency that the stand-in had at run 1's Vctrl, so that run 2 carries run 1's frequency error and not its Vctrl.

Filter state lost in the transient operating point
   The 10 ns transient that finds the operating point at ff_cold ignores .ic, so run 2 at 1200 MHz started with Vctrl at 1.18 V for 0.93 V and slipped. The ring's start imbalance, ipd and vctrl are now held through the operating point by transconductors of the bench, which are switched off by alter once the transient has started. With them the ff_cold operating point is found in about 30 s, with Vctrl where it was set.

Centred run hung at ff_cold
   With the pulse generator of the replica work, the centred deck found no operating point at ff_cold by gmin or source stepping, and ngspice's default fallback, 10 us of transient, was still running after 6 minutes. The centred deck now uses the same 10 ns fallback as the whole top, with the ring's start imbalance held.

Detector unsettled after the fallback at ff_cold
   At ff_cold, with the integrator held but the rest of the detector from the 10 ns transient, Vctrl fell by about 2.3 mV/ns from its release at 1200 MHz, before pd_en rose, swung between 0.80 and 0.95 V and slip rose. At 600 MHz div_out ran 0.12 % slow. Run 2 now holds every inner node of the detector at its level at the end of run 1.

Transient operating point leaves the detector unsettled
   With gmin and source stepping skipped everywhere, the transient operating point left the detector's working-point integrator at 0.09 V for 0.83 V and divider nodes at up to 21 V (tt). Vctrl then fell by about 1.7 mV/ns from its release, before pd_en rose, and run 2 slipped at both ratios. The regular operating point is tried first again, the transient is only the fallback, and the integrator is held at run 1's level like the filter.

Loop bench over its CPU share
   The bench takes 22.3 (tt), 14.0 (ss_hot) and 25.6 (ff_cold) CPU minutes a corner against 8, measured on the shared machine. Run 2 alone takes 4 to 9 minutes at about 38 ms a time point, and each centred run 2 to 4. The operating point by transient alone saved 10 s a run at tt but left the detector and divider unsettled, so it was dropped. This is open.

Centred point taken with the ring off its target
   The centred run trimmed Vctrl by one secant step from a frequency measured before the step, and then injected at exactly 200 MHz without measuring the ring again. At ff_cold, 600 MHz, the ring had free-run at 603.2 MHz before the step, and the centred offset came out at 106.9 ps where the injection bench finds 8 to 15 ps. With a lock range of 8 to 16 MHz at 600 MHz, a residual error of a few megahertz moves the injection point by tens of picoseconds, and run 2, measured from that point, gave a static phase error of 164.6 ps. The centred run now injects the ring at its own free-running frequency, placed from a free run of the tuning deck that starts exactly as it does, so the centred point no longer depends on the ring's frequency error. At ff_cold, 600 MHz, it gives 22.4 ps, and run 2 gives a static phase error of 26.1 ps before the fixes below.

Centring pulses moved by a growing source
   The centred run first added two pulses at a time by altering the reference's PWL to a longer one mid-run. After the first such change the pulses landed up to 130 ps off their edges, alternately early and late (600 MHz, ss_hot). Every pulse up to the most that the run may take now goes into the source at once, and the run is only resumed for more.

Run 2 pulled away after its release
   With the top started from run 1's state, run 2's offset moved by 20 to 40 ps within 40 ns of the release at every corner and ratio (tt, 600 MHz: −19 to +45 ps, with Vctrl up by 3.2 mV), and then turned back. The loop state was released at the first divided edge, where the 200 MHz triangle on C1 is at an extreme, and the detector's nodes were taken at run 1's last time point, at an arbitrary phase of its cycle. The state is now released midway between the divided edge and the next ref_pd edge, where the ripple passes its mean, with the detector's nodes taken as means over run 1's last reference period. The detector's inputs are also timed as pairs (true minus complement), as its cells switch. Run 2 at 1200 MHz then moved by at most 2 ps a period.

Ring slowing through run 2's window
   After that fix run 2 stood still at 1200 MHz, but at +7.9 to +14.9 ps from the centred point against run 1's +1.0 to +3.4 ps. A fresh ring keeps slowing as its bank settles: the free run at the tuned Vctrl slows by 1.8 (ff_cold) to 3.1 MHz (ss_hot) between run 2's trim measurement (12 to 20 ns) and its window, which is about 0.1 of the lock range. Run 2 now trims for the frequency that it needs in its window plus the free run's own slowing, and holds Vctrl from the start where the free run would reach it. At 1200 MHz run 2 then sits at +3.1 to +4.2 ps, within 2 ps of run 1, and drifts by 6.5 to 7.5 ps across its window. At 600 MHz the slowing (0.7 to 1.4 MHz) is a larger share of the lock range, and the offset still drifts by up to 19 ps across the window (ss_hot). This is open.

Loop bench still over its CPU share
   With the centring at the ring's own frequency (about 45 s a ratio against 150 to 230 s) and run 2 started without an operating point, with one trim step and the KLU solver, the bench took 11.3 (tt), 10.1 (ss_hot) and 14.8 (ff_cold) CPU minutes on the shared machine with about eight runs on its eight cores, against 18.5, 15.9 and 23.8 in the last sign-off and a share of 10. Run 2 still takes 4 to 8 minutes a corner at 5 to 6 ms a Newton iteration, and the free run that the centring and run 2's trim need adds 15 to 45 s a ratio to the tuning deck. A coarser maximum step in run 2 (a thirtieth of a period in place of a fortieth) saved nothing, because the truncation error then rejected more points. This is open.

Reference spur from the crossing under the pulse
   The reference spur at 1200 MHz was missed at every corner. Attempts, each run 2 at 1200 MHz: the last sign-off gave −33.1 (tt), −29.0 (ss_hot) and −32.2 dBc (ff_cold), with the offset moving 1 to 12 ps a period. Centring at the ring's own frequency and a start from the centring deck's levels gave −31.2, −32.1 and −27.3 dBc, with the offset moving 20 to 40 ps after the release. Releasing the loop state at the ripple's mean, with the detector's inputs timed as pairs, gave −33.3 dBc at ss_hot with the offset steady at +15 ps. Trimming for the ring's slowing gave −34.6 (tt), −35.0 (ss_hot) and −32.6 dBc (ff_cold) with the offset at +3 to +4 ps, and with the centred point then taken over three pulse pairs −34.4, −34.8 and −32.7 dBc. In that run the clk_out edge that the ring crossing under each pulse makes comes 20 ps early against the other five of the 200 MHz cycle, and its high time is 20 ps longer, because the injected current pulls that crossing. That gives nearly equal lines at ±200 and ±400 MHz (−34.6 and −35.6 dBc at tt). The static offset (about 4 ps, near −48 dBc), the rising- against falling-edge pulses (the ±100 MHz lines, −51 to −54 dBc) and the Vctrl ripple (1.7 to 1.9 mV peak to peak, about −57 dBc) lie well below it. The spur is therefore set by the injection at the output stage's crossing, and a static trim cannot lower it. Taking clk_out from a ring stage whose crossing lies away from the pulse might avoid it, which is untried. This is open.

Loop bench at ff_cold over its CPU share
   At ff_cold the bench takes about 14.7 CPU minutes against 11.3 at tt and a share of 10. Run 2 has no operating point, and its accepted time points lie near the floor that its step limit sets (6,575 at 1200 MHz against 6,137 at tt), so the extra time goes to rejected points and Newton iterations. At 1200 MHz 1,011 points were rejected for truncation error against 441 at tt (1,106 against 883 at 600 MHz), and Newton took 5.6 iterations a point against 4.9 (6.6 against 5.1 at 600 MHz), at 4 to 6 ms an iteration. The centring deck spent about 17 s of its 50 to 76 s on its operating point, where gmin stepping fails before source stepping succeeds. At ff_cold that deck now goes to source stepping at once, which gives the same levels and the same figures with 13 to 17 % fewer iterations. KLU in the tuning deck saved nothing, and half the step limit in run 2 at 600 MHz cost 8 % more. In replays of run 2 at 1200 MHz, twice the truncation tolerance (trtol 14) cut the rejected points from 1,011 to 165 and the iterations by 10 %, but moved the spur from −32.7 to −33.5 dBc and the drift from +5.6 to +1.0 ps. Device bypass saved 17 % of the time, but the ring ran 10.5 MHz slower over the trim window and the static phase error became +23.5 ps against +3.2 ps. About a fifth of run 2 is the free running before the first edge, which its trim needs, and the tuning deck's free run must reach the end of run 2's window. The time an iteration takes also varies by up to 1.7 times with the machine's load. This is open.

Ring frequency moves with the step limit
   Replayed at ff_cold, 600 MHz, with half the step limit, the top's ring ran 1.0 MHz faster over run 2's trim window (600.84 against 599.86 MHz), and with the held Vctrl left as it was, run 2 gave a static phase error of −8.2 ps against +0.4 ps and a drift of +31.5 ps across the window against +5.6 ps. The ring's free-running frequency therefore depends on the integration by about 0.16 %, a tenth of the lock range at 600 MHz. Every deck of the bench uses the same step limit, a fortieth of a ring cycle, so the trims of the centred run and run 2 should absorb most of it, but this has not been checked with a whole bench at a finer step. This is open.

Run 1's divided edge timed on the centring ring
   The stand-in's div_out was placed N/2 periods of the centring ring after each pulse, where the ring free-runs a little off the output (1201.7 against 1200 MHz at tt), while in lock it runs at the output. Run 1 therefore settled 3.6 ps (1200 MHz) and 1.3 ps (600 MHz) late at tt, and run 2 started from there. The counted crossing is now placed N/2 periods of the output after the pulse.

Full run without its reference
   The first whole-transistor settling run from preset (make loop-full) gave no figure, because ngspice's alter refused a reference PWL of five microseconds of edges ("too many args") and the run went on with the reference idle. The full run's reference is now a pulse source, altered once to its first edge and period.

Divided delay read from single edges at 600 MHz
   The divided path's delay, which times the stand-in's div_out in run 1, is read from one rising and one falling edge. At 600 MHz, with the step limit of 41.7 ps, it moves from edge to edge by up to 8 ps (592.6 to 600.5 ps over nine edges, tt, schematic), and with half that step by 2.4 ps (594.6 to 597.0 ps). A tuned Vctrl 0.3 mV higher, well inside the tuning tolerance, read the rising edge as 592.8 ps against 600.2 ps, and run 1 then settled at −0.34 ps against −2.76 ps and phase_error_ps at 600 MHz came out at 2.98 ps against 1.12 ps (1200 MHz: 1.48 against 1.28 ps, spur −34.6 against −34.2 dBc). The static phase error at 600 MHz is therefore good to about 2 ps. A mean over several edges, or a finer step in the divided run, would narrow it at some cost in CPU and would move the figures. This is open.

Pull fitted from noise at 600 MHz
   With vmid set by the PMOS multiplier, the centring run at 600 MHz, tt, started 2.4 ps from its centred point, because its pulses are placed 70 ps ahead of the free-running crossing and the centred point lay 43 ps behind it. Its errors stayed within 3.2 ps, and the fit gave a pull of 1.106 a pulse (a lock range of 35 MHz, against 12 to 21 MHz at the other runs). Run 1's stand-in pulled too hard and run 2 stood at −69.3 ps. A centring run whose first error is under 20 ps now runs again with its pulses 140 ps ahead, which gave a pull of 0.395 from a start 58.4 ps off.

Run 2 started from a moving detector
   At 600 MHz, tt, run 1 was judged settled 540 ns after the detector's code step, while the detector's working-point integrator still moved (1.117 V, on its way to about 1.5 V in a detector-alone step at ss_hot). Run 2 starts the integrator from run 1's level, so its offset drifted by 16.7 ps across its window, from −37.1 to −22.9 ps, and the correction was judged of the wrong sign because its last change was 0.9 of its largest. Run 1 is now settled only once the integrator's mean also moves less than 4 mV from one check to the next.

Resting loop judged of the wrong sign
   At 600 MHz, ff_cold, run 2's period means lay within 1.7 ps of −12.5 ps (−12.0, −12.4, −13.8, −11.3, −10.9, −13.0, −12.0, −14.3 ps), but the last change (2.35 ps) was 0.93 of the largest and above the 2 ps of noise, so the correction was judged of the wrong sign and the run counted as unlocked. One noisy change decided it. A loop of the wrong sign moves the offset away in one direction, so the correction is now judged wrong only when, besides, every change of the window's second half goes the same way as the last.

Loop bench over its CPU share in the two-run form
   Run 2 alone takes 317 CPU seconds at tt and 492 at ff_cold (both ratios, load average 6 to 7), and run 1 another 96 and 71, against a share of 480 a corner. The whole bench took 11.9 CPU minutes at tt and 15.5 at ff_cold. Tune trials read over 6 cycles in place of 10, and the centred run checked first after 8 pulses at 1200 MHz, cut 13 ns from the 1200 MHz tuning deck and 27 ns from the 600 MHz one, but the CPU stayed within the machine's noise (11.92 against 11.87 minutes at tt) because the centred run still needed 10 pulses, and the figures moved as described above, so both were withdrawn. Shorter band trials were not tried, because with the ring still drifting 6 ns after a switch a read of 3 cycles in place of 5 would move each band's reading by an estimated 1.5 MHz, where bands 9 and 10 lie 22.0 and 26.1 MHz from 1200 MHz (tt). About a fifth of run 2's time points come before its first edge. Its trim needs them, because a fresh ring is still starting there (the tuning deck's free run at 1200 MHz, tt, runs at 1171 MHz over its first 4 ns and at 1202.6 MHz from 16 ns). On this machine the share cannot be met at ff_cold while run 2 is ten reference periods of this top. This is open.

Vctrl kicked by the detector's code step
   With the logic driving run 1, the detector code steps from 3 to the ratio's code together with the strength step, 160 ns after the release. At 600 MHz Vctrl stood at 0.8979 V before the step and rose to 0.9380 V within 48 ns after it (tt, schematic detector and filter, behavioural oscillator). At −371 MHz/V that is 14.9 MHz against a lock range of 9.4 MHz, so the ring slipped one cycle, and run 1 settled at 1100 ns against 500 ns with the bench's fixed code 0. At ss_hot Vctrl rose by 59 mV (23 MHz against 11.4), the ring slipped three cycles and run 1 settled at 1500 ns against 700 ns. At ff_cold it rose by 36 mV (16 MHz against 11.5), the offset swung to ±175 ps without a slip and run 1 settled at 900 ns against 400 ns. The longer runs add 0.8 to 1.4 CPU minutes to the bench at each corner. The stand-in has the lock range of the nominal strength throughout, as the product has after the step, so the product would slip as well. At 1200 MHz the code stays at 3 and run 1 is unchanged. The detector's output is disturbed when its code changes, and the cause inside the detector was not examined. Every acquisition and ratio change at 600, 800 and 1000 MHz passes through this step, and the model has no such transient, so settle_error_ps does not see it. Stepping the code while the loop is held open for the detector to settle, or a DAC whose code change leaves the detector's working point, would avoid it. The logic now steps the code at the band load, with the loop open (see Code step moved to the band load).

Code step moved to the band load
   With the detector taking the ratio's code at LOAD, while the loop is open, the 600 MHz run 1 no longer slipped, but run 2 drifted by 92 ps at tt and 380 ps at ss_hot across its window (loop bench, drawn ring). The loop bench's wrapper still preloaded LOAD with the top code, which the logic then kept through run 1, so run 2 started at the ratio's code from a detector settled at code 3. With the wrapper preloading the ratio's code, and run 1 waiting for the working-point integrator (see Run 2 started from a moving detector), the 600 MHz runs settled at 500 to 600 ns and locked at every corner, 11.1 to 34.5 ps from the centred point, and the model put every ratio change within 1.21 ps of its final phase at 2 µs (earlier working-point trim). The logic now takes the ratio's code at the band load. With the trim rebuilt (see Working-point trim out of range over supply and temperature), the loop bench locks both ratios at every corner, 600 MHz at 23.7, 34.2 and 13.6 ps (tt, ss_hot, ff_cold), and the model's worst ratio change is 0.011, 0.277 and 0.012 ps, and 0.67 ps at ss, 1.71 V, −40 °C (make model-params). A whole-transistor ratio change with the shipped TRACK_CYCLES was not rerun.

Idle DAC bits chopped between the cascodes
   Each cell's idle DAC bits were steered to the two cascodes in turn by ref_pd and ref_pd_b, the two cells in opposite phase, so that a code step would change the cells' differential current but not the mirror's working point. In a detector-alone step from code 3 to 0 at ss_hot the mirror gate then stayed at 0.512 V (0.511 to 0.604 V without) and the working-point integrator at 1.052 V (1.046 to 1.52 V without), but at quadrature the output moved from +0.015 to −0.112 µA at code 3 and from +0.006 to −0.192 µA at code 0, about 18 and 61 ps of null. The two choppers of a pair both conduct while ref_pd and ref_pd_b cross, which would join the cascodes at every reference edge, but that cause was not checked. The change was withdrawn. This is open.

Stale slip flag at the start of run 2
   With the logic preloaded in LOCKED and released just before the first reference edge, it went to LOST 21 ns after that edge at both ratios (tt) and on to START, which switched injection off, and run 2 ended unlocked with the offset near +200 ps. The divider starts run 2 from no state of its own, so its slip flag is high until its first check after a restart, 13.5 ns after the first edge, and the logic sampled it. With the controls from sources the flag was never read, because the count check starts two periods in. The logic is now held in reset, with its outputs held at their preloaded levels, until 1.6 reference periods after the first edge. The divider restarts on the first rising-edge pulse and clears the flag at the second, the logic then restarts it once more and it counts freely from there. The lock bit stays high to the end of run 2 at both ratios.

600 MHz lost on the drawn ring
   Still open. With the re-centred drawn ring the injection bench puts the centred point 42.7 ps (tt) and 53.9 ps (ss_hot) from the output stage's crossing at 600 MHz, against 15.4 and 8.7 ps at 1200 MHz. In the loop bench's run 1 the detector's code step from 3 to 0 kicked Vctrl and the loop slipped once at tt, then settled 60 ps (tt) and 75 ps (ss_hot) from the centred point. Run 2 at tt held at −37 ps with the correction of the wrong sign over the last periods, and at ss_hot started 213 ps away, so locked is 0 at both corners, while ff_cold locks with a static error of 74.3 ps. 1200 MHz locks at every corner with 31.0, 26.0 and 24.0 ps. Raising the outn sink's share of the injection from a quarter to a third and to two fifths brought the 600 MHz centred offset at ss_hot to 36.9 and 29.1 ps in plain runs on the extraction, but neither was drawn and run in the loop.

Model
-----

Events lost to rounding
   The model first compared event times with a tolerance of 1e-18 s, but Verilator keeps time in whole femtoseconds, so a wake rounded a femtosecond short found nothing due and slept for zero time, again and again. Waits are now rounded up to whole femtoseconds and an event within 2 fs counts as due.

Whole nanoseconds from $realtime
   Verilator's $realtime returned whole units of the module's time unit, so with 1 ns units the ring's phase advanced in steps of a nanosecond and reference edges came at odd times. The model now keeps its time unit at 1 fs.

Forks too slow for the ring's events
   Waiting for the next event or an input change with fork and join_any cost about 70 us a wake, 0.2 s for each microsecond of a 1.2 GHz ring. The main loop now waits on a plain delay, an input change is served by a process of its own, and a fork is made only when a change brings the next event forward.

Loop gain that changed with the run's history
   The first loop-gain search read 1.00 and then 0.915 at the same period in the same run, because an input change that brought an event forward by less than 0.1 ps woke no one, so divider edges came late by up to that much. The main loop now wakes 5 ps before each event and again at it, and any change that brings the event forward inside that stretch starts a waker. The gain is now the same at every repeat (0.915 at 502 ns, typed-in parameters).

Sine map unstable at strength 7
   With a = 2 pi Delta f_L T_p above 2 (strength 7 at 1200 MHz, about 2.3) a pull of a sin(theta) a pulse overshoots the centred point and the map diverges. Adler's equation is now integrated over each pulse, tan(pi theta+) = tan(pi theta-) exp(-a), which never overshoots and equals the sine map for a small a.

Block runs over the CPU share
   The first fit ran each free-running setting as its own transient with a fresh operating point, and its injection runs at 1200 and 600 MHz took 53 and 107 s, about 6 CPU minutes before the model ran. The ring's settings now run in one ngspice session, one transient a band, with Vctrl and the supply stepped inside it, and one injection run at 1200 MHz serves both strengths; the other outputs' lock ranges follow the pulse train's harmonic.

Injection offsets still creeping
   At 1200 MHz, tt, the injection point keeps moving by about 3 ps a pulse for some 100 ns after the pulses start, while the ring's common mode settles, and a change of strength moves the centre by 60 to 90 ps. A spread taken between one segment below and one above the free-running ring was off by up to 15 ps. The detuning now goes down, up and down again at strength 4, and the mean of the two lower segments is taken.

Static and dynamic pull disagree
   At 1200 MHz, tt, the spread of the steady offsets gives a pull of 0.85 a pulse (lock range 2.26 %), which leaves 0.43 of an error after each pulse, while the pulses after a change of detuning leave about 0.31. The model takes the static value, which also matches the lock range of the injection bench. The cause was the reading at the crossing nearest the pulse centre (see Injection point read mid-pulse).

Phase step slower on the transistor loop
   With the lock range at 600 MHz measured (2.50 %, pull 0.47 a pulse, tt), the model still recovers 0.60 of a 100 ps reference step a pulse against 0.69 on the transistor loop started in lock, and its first error after the step is 79 ps against 99 ps, so error_pct is 54 %. The fit's injection run without the loop leaves about 0.64 a pulse, so the slower recovery belongs to the closed loop, and the crossing at the pulse centre sees far less than half of a pulse's pull. The causes were the reading instant and a loop still moving after its start (see the two notes below).

Lock range at 600 MHz overestimated
   With the lock range at 600 MHz taken from the one at 1200 MHz by the pulse train's harmonic (1.18 times), the model recovered 0.57 of a 100 ps reference step a pulse at tt, against 0.69 on transistors, and the agreement was 54 %. The injection at 600 MHz is weaker than the harmonic alone gives. The fit now measures the lock range at 600 MHz as well, and 800 and 1000 MHz are interpolated between the two.

Short segments at 600 MHz
   A pulse at 600 MHz leaves about 0.65 of an error, so a segment of 40 ns still moves by several picoseconds a pulse at its end. With 40 ns segments the spread gave a lock range of 3.18 % at tt, against 2.55 % with 50 to 55 ns, and the shorter run was kept out for that reason. The longer run costs about 20 CPU seconds more at each corner. The fit no longer waits for steady offsets (see Injection point read mid-pulse).

Tracking bandwidth above 3 MHz at ff_cold
   The fitted model puts the tracking loop's unity-gain frequency at 2.4 to 2.8 MHz at tt, 1.5 to 1.8 MHz at ss_hot and 3.8 to 4.3 MHz at ff_cold, against the specification's 0.5 to 3 MHz. At ff_cold C1 is 12 % low, the detector current 4 % high and K_v higher, while the lock range at 600 MHz is 12 % lower than at tt. The loop's gain is about 1.8 times the plan's 1.2 MHz at tt, so halving the detector's currents or doubling C1 would put every corner inside the range (about 1.3, 0.9 and 2.2 MHz) at a phase margin above 65 degrees. C1 was doubled (see Filter).

Injection point read mid-pulse
   Both the fit and the agreement read the ring's offset at the crossing nearest the pulse centre, which has seen only the part of the pulse before it, less the further the ring is off. After a 100 ps step at 600 MHz that crossing comes about 100 ps before the centre and read the first pulse as almost unpulled (99 ps), while the model reported the error after half the pull (79 ps). The same reading made the steady offsets of a detuned ring too far apart for the pull that the pulses show after a change of detuning. The ring is now read one ring period after each pulse centre, once the pulse has acted in full, in the fit and on both sides of the agreement. The fit takes the pull from every pair of successive pulses through the injection map, so its segments need not settle, and static and dynamic pulls now agree (1200 MHz, tt, 0.86 a pulse against 0.85 from the old static spread).

Reference segments one edge long
   The fit's reference source placed edges while the running sum of half periods stayed below the segment's end, and rounding could leave one more edge in a segment, so the detuning changed one pulse later than the fit assumed. The loop now stops a quarter period short of the end.

Transistor loop moving after its start
   The transistor loop started in lock at 600 MHz, tt, is not at rest. When pd_en rises, ipd drops by about 80 mV within a nanosecond, and Vctrl then falls by 1 to 3 mV/ns for tens of nanoseconds while the detector's current swings by about 4 uA between the XOR states, against 15.7 uA held statically. Runs whose held Vctrl differed by 0.3 mV moved the ring 50 ps up in one and 500 ps down in the other. Errors taken against the offsets before the step read this movement as part of the step. The agreement now runs the loop twice, with and without the step, and takes the difference, and enables the detector 2.5 ns after the first edge so that its kick has passed by the step. The detector's start in the closed loop is open (detector and loop).

Model bench over its CPU share at ff_cold
   With the injection runs cut to 45 ns at 1200 MHz and 110 ns at 600 MHz, the model bench takes 4.3 CPU minutes at tt and 4.0 at ss_hot, but 6.2 at ff_cold, where the injection runs cost about 2 s a nanosecond at 1200 MHz and 1.2 s at 600 MHz (89 and 134 s) and the jitter budget 81 s. This is open. Fewer time points a cycle in the injection runs, or shorter strength 7 segments at 600 MHz, are the levers left.

Agreement above 20 %
   With both sides read after each pulse and the transistor errors taken as the difference of two runs, the transistors give −72.4, −47.8 and −36.3 ps at the first three pulses after the 100 ps step (600 MHz, tt, C1 2.5 pF) against −67.0, −44.2 and −28.4 ps in the model, so error_pct is 21.8 % over three pulses. Over four pulses, with C1 at 2 pF, it was 21.5 % with a pull of 0.38 a pulse and 35.8 % with 0.46, because the fitted pull at 600 MHz moved by about 15 % between runs of the same corner. The transistor errors shrink by 0.65, 0.80 and 0.54 from pulse to pulse, alternately between rising- and falling-edge pulses, which one pull a pulse cannot follow, and the detector's current in the closed loop swings by a quarter of its static value. At ss_hot the transistors give −63.7, −45.0, −29.0 and −16.9 ps against −57.2, −32.2, −17.6 and −9.2 ps (45.9 %), a recovery of 0.67 a pulse against the fitted 0.57. At tt and ss_hot the loop recovers more slowly than the injection run's pull gives. At ff_cold it recovers faster, −71.9, −40.6, −15.8 and −10.9 ps against −72.4, −51.4, −35.0 and −22.3 ps (121.7 %). The injection run fits pulses 50 to 110 ns after its pulses start, while the loop's step comes 20 ns after its first edge, when the ring's common mode is still settling. A step placed as late costs about 2 times 40 ns of the whole top. This is open.

Agreement bench over its CPU share
   The two transistor runs of the agreement, with the loop deck's Vctrl trim of two secant steps, cost about 2 times 160 s at tt on a loaded machine, and the bench 8.9 CPU minutes against 7 (8.3 at ss_hot, 14.9 at ff_cold). This is open. One run with a baseline fitted to the loop's own movement would halve it, at the cost of the cancellation that the second run gives.


Injection runs stepped too coarsely
   The fit's injection runs took 16 time steps a ring cycle, against 40 in the loop decks. Run again at 40 steps, the same deck at 600 MHz, tt, gave a pull of 0.336 a pulse against 0.409 and a centred offset of −11 ps against 51 ps, with half the misfit, for about the same CPU time, because ngspice's truncation control already sets most of the steps. The pull was too strong, and the transistor loop of the agreement was started about 60 ps from its centred point. The injection runs now take 40 steps a cycle.

Injection measured in another band
   The fit measured each output's injection in the band that a first search over three measured bands picked, at vmid, while the model and the agreement use the band of the final table at the Vctrl for the output. At ss_hot the two differed: band 22 at 621 MHz gave a pull of 0.521 a pulse at 600 MHz, band 23 at 601 MHz gave 0.435, and the agreement read 42.7 % with the first. Injection is now measured in the final band at the Vctrl that the tuning law gives for the output, and that band's free-running frequency there is measured first.

Rising- and falling-edge pulses pull differently
   After the reference step the transistor loop's error shrank by about 0.73 at rising-edge pulses and 0.64 at falling-edge ones (600 MHz, tt), which one pull a pulse cannot follow. The injection runs show the same sense once fitted with a pull for each edge: 0.312 and 0.374 a pulse at tt, 0.387 and 0.482 at ss_hot, 0.281 and 0.382 at ff_cold. The model now splits its mean pull between the two edges by the fitted ratio, the fit's injection runs step the reference by 100 ps onto a pulse of each edge, and the model's step lands first on a rising-edge pulse as the transistors' does.

Detector enable moved the loop
   The agreement's transistor loop enabled the detector after the filter's release, and the charge of the enable went into C1, which moved the ring by up to 2 % (ff_cold). Its offset then ran about 30 ps a pulse at the step, far from where the model was. The divider was also left restarting on every rising-edge pulse. The detector is now enabled while the filter is still held, the divider restarts on the first rising-edge pulse only, and the filter is released 10 ns after the first edge. The loop still moves by 5 to 10 ps a pulse after its release. With the detector enabled from the start of the run, about 40 ns before the first edge and with the filter held, it moved as much (tt), so the movement is not the enable's kick, and the agreement keeps its run without the step. The first error after the step was 76.0 ps in that run against 72.9 ps, so the agreement's transistor figures depend on the start by about 3 ps. The cause of the movement is open.

Drift ramp that never ended
   The model bench's drift ramp stepped by 0.1 % until it came within 0.01 % of its end, which a drift that is not a whole number of steps never does, so the first drift between the extremes ran into the bench's watchdog. The last step now goes exactly to the end.

Agreement met, with little margin at the fourth pulse
   With the three fixes above, error_pct is 17.9, 15.1 and 14.8 % at tt, ss_hot and ff_cold, and the fourth pulse after the step sets it at every corner (transistors −27.1, −19.0 and −25.9 ps against −22.3, −16.2 and −22.1 ps in the model). Two runs at tt whose starts differed by 1 ps of first-edge placement and 0.1 mV of Vctrl gave −22.9 and −27.1 ps at that pulse, and error_pct 3.3 and 17.9 %, because the run without the step moves by about 10 ps a pulse and its offsets vary by a few picoseconds with its start. The resolution of error_pct is therefore about 15 %, and a loop at rest when the step comes is what would narrow it. This is open.

Agreement and model bench over their CPU shares
   The agreement takes 8.0, 5.7 and 9.9 CPU minutes (tt, ss_hot, ff_cold) and the model bench 4.8, 3.9 and 7.5, on a machine with 8 to 10 runs on 8 cores, against 5 each. At a load of about 2 the model bench at ff_cold took 4.6 minutes and the agreement 10.8, with the same figures. The injection runs at 40 steps a cycle cost about what they did at 16, and the extra segments with steps about 10 ns at each output. The agreement's two transistor runs take about two thirds of its time. A single run with a baseline from its own pulses before the step would halve them, but the loop moves by about 10 ps a pulse and not in a straight line. At ff_cold the whole top's operating point alone takes about 35 s a run, after gmin and source stepping fail. The model bench at ff_cold spends 264 s in its two injection runs and 98 s in the jitter budget. This is open.

Frequency step recovers faster on transistors
   In the 0.5 % frequency step at 600 MHz, tt, the transistor loop recovers with a time constant of 70.4 ns against 89.4 ns in the model, and error_pct is 26.9 %. The first reading, 41.1 %, fitted both recoveries towards zero, while the transistor loop settles 10.1 ps below where it started. The recovery is now fitted towards each side's settled error. The faster recovery means a loop gain about 1.27 times the model's at 600 MHz, which would put ff_cold's 2.58 MHz above 3 MHz on transistors. The settled shift is not in the model either. Both are open.

Drift between the extremes beyond the tuning range
   Calibrated at −40 °C and 1.89 V and run at 125 °C and 1.71 V, the ring runs 28.2 % fast at tt and 23.4 % at ff_cold (600 MHz band), and the model's loop drives Vctrl to 1.45 and 1.55 V and loses lock. The other way the drift is −22.0 % at tt and ss_hot, and lock holds with Vctrl at 0.52 and 0.43 V. The model holds its tuning law at 1.4 V, the end of the ring bench's range. This is open in the ring's range, and the logic's search after a loss of lock recalibrates.

Reference of the frequency step lost
   The frequency step first gave its transistor run the whole reference as one PWL of about 2,000 points on one alter line, and the bench found no whole pulse in its first reading. The reference is now given a window of about 25 edges before each 100 ns segment, as short as the alter lines that the other runs use, and the run works.

Ring died in a start without an operating point
   The agreement's transistor loop was started by uic from the initial solution of the fit's injection run with the top's ports left out. The supply then started at zero, every capacitor was charged to it in the first step, and the ring's outputs rose to about 1.5 V with a shrinking swing, so that it free-ran at 332 MHz in the trim window (tt). Every node that a source drives now gets its level as well, and the ring free-runs at 603.7 MHz there.

Divider stalled after its restart from power-up
   With the divider's nodes left at zero under uic, the restart on the first rising-edge pulse came 0.2 ns after div_out's own free-running edge, and div_out then stood still for at least 7 ns (tt), so the release found no divided edge. The divider now starts from its own DC state, and its first edge after the restart comes 2.2 ns after the first reference edge. Whether the divider can stall in this way in the logic's own start is not known. This is open.

Agreement loop still moving after a mid-ripple release
   To halve the agreement, a single run with a baseline from its own pulses before the step was tried. The filter is now released midway between a div_out edge and the next ref_pd edge, and Vctrl is trimmed by one secant step. A run with a step of zero at tt still moved from +30 to +116 ps over ten pulses, and a baseline fitted to the four pulses before the step (an offset for each edge and one drift) missed the next four by 3.6 to 5.9 ps. Trimming in addition for the slowing that the ring still had ahead of it (1.6 MHz at tt and 0.7 MHz at ff_cold, extrapolated from three 5 ns windows of the pre-run) left it moving by about 8 (tt) and 17 ps a pulse (ff_cold). The slowing trim was dropped and the agreement keeps its two runs. The detector's start in the closed loop is the likely cause, as in the loop bench. This is open.

Agreement without a margin at tt
   With the start from node levels error_pct is 6.8, 9.8 and 7.5 % (tt, ss_hot, ff_cold). A second pair of runs with the first edge 1 ps later gave 11.4 % at ff_cold, but 34.3 % at tt, where the fourth pulse after the step read −16.6 ps against −23.1 ps and the model's −22.3 ps. The transistor errors at the later pulses follow the start by up to about 7 ps while the loop moves when the step comes. This is open.

Agreement bench still over its CPU share at tt and ff_cold
   The start from node levels removes the operating point (about 35 s a run at ff_cold), and one trim step and the KLU solver shorten each run. Each transistor run now takes 81 to 93 CPU seconds at tt and 101 to 114 at ff_cold, against 140 to 217. The bench took 5.7 (tt), 4.9 (ss_hot) and 7.4 CPU minutes (ff_cold) at a load of about 5 on 8 cores, against 5. The block simulations and the fit take about 165 s at tt and 225 s at ff_cold, so a cut of the transistor runs alone cannot bring ff_cold within its share. This is open.

Step run resumed from a snapshot
   To halve the agreement's transistor time, the run with the step was resumed from an ngspice snapshot (snsave and snload) of the run without it, taken before the step. With the KLU option ngspice 45 crashed on resuming, because snload builds the matrix for the default solver. With the default solver the resumed run followed the original within 0.1 mV until the next reference edge, but the pulse after that edge came 2.9 ps early (600 MHz, tt), and the runs failed their 1 ps check before the step. The resumed run puts time points on the corners of the reference's PWL, while the original session, whose reference is altered after the transient has started, steps across its 100 ps edges at the 41.7 ps limit. The agreement keeps its two whole runs. This is open.

Model and agreement benches over their CPU shares
   The model's run-time code is now built at -O1, which cuts the model bench's build and run from 33 to 25 s, and the agreement no longer measures the bands of 800 and 1000 MHz (about 5 s). The model bench took 4.4, 4.2 and 5.9 CPU minutes and the agreement 4.2, 3.8 and 7.2 (tt, ss_hot, ff_cold), against 3.5, and the same decks vary by up to a fifth with the machine's load. The injection runs (about 155 s of the model bench and 85 s of the agreement), the jitter budget's kicked transient (40 to 70 s) and the agreement's two transistor runs (70 to 90 s each) make up most of it. Ending the pulse generator's edge runs 1.5 ns after the reference edge saved 3 s but moved the edge slopes by up to 0.4 %, because the switching level is taken over the whole run, and it was not kept. This is open.

Ratio change judged at the acquisition settings
   The model bench's ratio change kept strength 7 and the detector's top code through its whole measurement and stepped to the nominal settings only after 8 µs, while the sequencer steps at 1.48 µs, and the model's detector had no transient on a code change. A transistor run at ss_hot stood 31.0 ps from its final phase 2 µs after a change into 600 MHz, and the model gave 0.04 ps. The bench now follows the sequencer cycle for cycle, and the fit measures the detector's current after every ordered code step (output held at vmid, inputs at quadrature) and gives the model two exponentials for each. With the top code in acquisition the model then puts a change into 600 MHz at ss_hot 51.4 to 54.7 ps off at 2 µs, more than the transistors, because the fitted step still delivers more charge after the detector is enabled than they do (1.3 to 1.9 times at 200 ns).

Datasheet benches
-----------------

Stage common mode did not settle at ss_hot
   The lock-range terms take one ring stage at its balanced point, where its inputs sit at its own output common mode. A plain fixed-point step (inputs set to the last output common mode) converged at tt and ff_cold but still moved after 12 steps at ss_hot, because the output common mode falls as the input's rises with a slope near one there. Secant steps now settle it within 0.2 mV in six operating points or fewer at every corner.

Lock-range equation below the injection bench
   The article's equation, with R, Iinj and A measured on the schematic at 1200 MHz and strength 4, gives 1.09, 1.58 and 0.68 % a side (tt, ss_hot, ff_cold), 2.0 to 3.7 times less than the injection bench. The stage's gain at its balanced point (5.8 to 6.3) is lifted by the cross-coupled loads and compressed by the ring's swing. With the gain of a stage in steady oscillation (2) the equation comes within 5 % of the bench at tt, but 43 to 55 % above it at ss_hot and 21 to 36 % below it at ff_cold. No form of the equation that follows the bench at every corner has been found. This is open, and the lock-range rows stay on the injection bench.

Corner crossings
----------------

Pulse width off at three crossings
   The pulsegen deck gives 502 to 536 ps at ss_cold, 246 to 259 ps at ff_hot_low and 384 to 396 ps at ss_hot_passives_low against 276 to 324 ps, and 302.5 to 321.9 ps at ff_cold_passives_high. The starved and plain stages of the pulse line cancel only at the sign-off corners. At ss, 1.71 V and 125 °C the resistor corner alone moves the width from 297 to 312 ps (high) to 382 to 394 ps (low). This is open.

Lock range and centred point at the crossings
   The injection bench gives 1.53 % on the upper side at ss_cold against at least 2 %, and a wider side of 4.56 % (ff_hot_low), 3.80 % (ss_hot_passives_low) and 3.65 % (ff_cold_passives_high) against at most 3.2 %. The pulses are about 527, 259 and 395 ps wide at the first three, and the injector's current follows a bias current of 13.4, 31.7 and 33.9 µA. The centred point at 600 MHz lies 38.8, 45.2 and 66.8 ps from the output stage's crossing at ss_cold, ss_hot_passives_low and ff_cold_passives_high against 25 ps. On the drawn ring with vmid set by the PMOS multiplier (see Bias, Band search lost at two crossings) the narrower side is 2.24 to 2.94 % at every crossing, the wider side 4.58 % at ff_hot_low and 3.52 % at ff_cold_passives_high, and the centred point 27.2, 43.3 and 73.2 ps off at ss_cold, ff_hot_low and ff_cold_passives_high (injection bench, extraction). The rest is open.

Supply pushing at ss_cold
   The ring bench gives 1.17 % per 10 mV near 1200 MHz against 1 %, in band 0, the fastest band, which reaches 1228 MHz at vmid. On the drawn ring with vmid set by the PMOS multiplier the 1200 MHz band is band 2 at vmid 0.58 V, and the pushing is 0.324 % per 10 mV.

600 MHz out of reach at vmid at ff_hot_low
   The ring's slowest band runs at 648 MHz at vmid (a copy of the ring bench with finer steps, outside signoff), 8 % above 600 MHz, so the band search would find no 600 MHz preset. vmid now follows the PMOS threshold (see Bias, Band search lost at two crossings), and on the drawn ring the slowest band runs at 574 MHz at vmid 0.99 V there.

Detector null at three crossings
   The detector bench gives 2137.5 ps at ss_cold, 54.4 ps at ff_hot_low and 125.7 ps at ss_hot_passives_low against 50 ps. At ss_cold the detector has not settled after 150 ns at 0.9 V, with its current still moving by the equivalent of 4.0 ns a reference period, at a DAC current of 9.8 µA (code 3). At ss_hot_passives_low its own null moves from +8.1 ps at 0.9 V to −84.4 ps at 0.4 V at 24.3 µA, so the drain equalisation does not hold it there. At ff_hot_low 31.6 ps of the error is the input skew between the replica and the divided path. On the drawn ring the bench gives 61.1 ps at ff_hot_low, 132.4 ps at ss_hot_passives_low and 111.1 ps at ff_cold_passives_high, with input skews of 38.0, 48.6 and −80.8 ps. With the rebuilt working-point trim (see Working-point trim out of range over supply and temperature) the own null stays within 14.4 ps at those three crossings, and the bench gives 36.1 and 43.6 ps at ff_hot_low and ss_hot_passives_low, met, and 89.4 ps at ff_cold_passives_high, where the input skew makes most of it. That crossing is open in the replica path.

Ring bench stops at ff_hot_low
   The bench stopped at band 32 with 49 time points in a cycle against 50, because a group's first band, started from the operating point, ran faster than the band before it had after its switch, and the group's step is set from that band. On the drawn ring with the present vmid the bench runs through all 64 bands there. The step rule is unchanged, so this is open, for the ring bench.

Detector bench stops at ff_cold_passives_high
   The bench's injection run stopped at 4.6 ns with too many iterations without convergence, and the bench ended on a single ring crossing. On the drawn ring it runs there (111.1 ps, missed). This is open, for the detector bench.

Detector working point oscillating at ss_cold
   A detector-alone run at ss, 1.71 V, −40 °C with high passives (bias cell on transistors, output held at 0.85 V, inputs at quadrature through 200 ohm, code 3) never settled over 4.5 µs: the output's mean over a reference period swung between −9.5 and +14.9 µA with a period of about 0.6 to 0.8 µs, the mirror gate between 0.26 and 0.54 V, and the working-point integrator stayed near 0.1 V, at the low end of its range. The same run at ss_hot settles, its output within about 350 ns of a code step from 3 to 0 and the integrator within about a microsecond. The bias current there is 13.4 µA against 20 to 21 µA at the sign-off corners, so the detector's own currents are two thirds of their design values. No closed loop on transistors was run at this crossing. The cause was the working-point trim at the end of its range, and the trim was rebuilt (see Working-point trim out of range over supply and temperature).

Working-point trim out of range over supply and temperature
   With the four inputs held high, so that the cells split evenly, and the output held at 0.4, 0.9 and 1.4 V, the detector's working-point integrator sat at its low end (0.003 to 0.04 V) at −40 °C and 1.71 V with tt, ss and ff transistors, and at its high end (1.88 to 1.89 V) at 125 °C and 1.89 V with tt and ss, where the output held at 0.9 V then carried 1.9 to 2.8 µA (detector-alone operating points at 18 process, supply and temperature points, bias cell on transistors). The trim could only source current into the equaliser's output node o, which drove rp into a reference of two diodes to ground. o must stand a follower's gate-source voltage above the mirror gate, which lies a mirror source-gate voltage below vdd, so the current that the trim had to give moved with the supply one for one, and the current that it gave also lifted the diodes' reference. The integrator now sets rp's far end itself, through an NMOS and then a PMOS follower, so that o rests near the integrator's level: the integrator spans 1.05 to 1.64 V at the 18 points, and the held output carries at most 0.04 µA at 0.9 and 1.4 V. A single PMOS follower first left the integrator 0.6 V below o; two followers bring it within 0.25 V, so that the integrator's current copies work near the drain voltage of the devices that they copy. With either, the trim answered the detector bench's 1 V step to 0.4 V with a tail that moved the 0.4 V own null to 17.4, 38.4 and 11.9 ps (tt, ss_hot, ff_cold) against 8.0, 11.5 and 9.8 ps before. A trim capacitor of 2.3 pF in place of 1.2 pF brings it to 10.8, 17.7 and 11.3 ps, and detector_null_corners to 12.1, 11.6 and 24.3 ps against 9.2, 5.4 and 22.8 ps before (detector bench, schematic). An rp 2.7 times longer rang at ff_cold (own null −75.6 ps at 0.9 V), and integrator copies of half the width moved the 1.4 V own null at ss_hot to 29.4 ps; neither was kept. At ss, 1.71 V, −40 °C the detector-alone run now settles within about 200 ns of a code step from 3 to 0, as at tt, ss_hot and ff_cold, where it took about 350 ns before.

Detector bench without a band at ss_cold
   On the drawn ring the detector bench stops at ss_cold, because it picks its band with Vctrl at half the supply, where the fastest band runs at 940 MHz and none lies within 4 % of 1200 MHz. The band search itself counts at vmid (0.58 V there). This is open, for the detector bench.

1200 MHz lost on transistors at ss_cold
   In the loop bench at ss_cold (make loop-crossings, drawn ring) run 1 settled at 1200 MHz 7.7 ps from the centred point, but in run 2, the whole top on transistors, the logic lost lock 41 ns after the first reference edge and searched again, and the offset then moved +105 and +320 ps in the third and fourth reference periods of the window. A replay of run 2 with the divider's nodes saved showed how. The logic, preloaded in LOCKED, restarts the divider at each rising-edge pulse while div_sync is high. The first restart (load high from 27.50 to 28.19 ns) did not set div_out, which toggled low at 27.83 ns instead, so the next check found div_out high and kept the slip flag set, and the logic, out of reset at 39.4 ns, took it as a slip.

   The cause was the restart's timing path, not the pulse width, which only picks the ring edge that samples the mark. On the counted edge at which m2 took the new mark, check rose through m2's flop and a pass-gate XOR with a further flop m3, 0.37 ns after the edge, and load rose 0.32 ns later, through a NAND whose two 0.84 µm NMOS in series drove about 16 µm of gates on load_b, and load's inverter. That left 0.08 ns of the 0.83 ns ring period for the set to reach dq through a 1 µm PMOS (xmt1) before the output flop's next clock edge, and it missed. Widening xmt1 to 4 µm made that restart but failed the divider deck's N = 6 count at ff_cold (5.06 periods against 0.1, counted clock at 3.89 GHz), and 2 µm still missed. In the divider deck at ss_cold the same path took 0.47 ns from the edge to load_b, leaving 0.31 ns, so the deck met its rows there (a plain ngspice run of its restart part with the nodes saved). What makes the path slower in the loop's run 2, where the edge to load took 0.58 to 0.69 ns, was not traced.

   check is now a flop of its own. On the same edge it takes whether m2 is about to change (feed equal to m2, as m2 inverts), so it rises one flop delay after the edge. m3 and the XOR are gone, and the NAND's NMOS are 2.5 µm. Two forms were not kept. A flop whose output was load_b itself discharged its precharged node on every clock while no restart was due, and the divider drew 0.875 mW at tt against 0.8. A flop with its clocked PMOS at the top of the stack passed the stack's inner charge to its stage-one node while the clock was high, rose a period early, and set the slip flag after a clean check at ff_cold; that form, whose clocked NMOS was 0.84 µm, also failed the N = 6 count at ss_hot (4.9 periods), where the counted clock at 2.21 GHz reaches only 1.47 V. The clocked PMOS now sits next to that node, as in the other flops, and the flop's clocked devices are as large as m3's, so the counted clock carries the same load.

   In the replay, load now rises 0.31 ns after the edge and dq is set 0.30 ns before the output flop's clock edge. The divider deck meets every row at tt, ss_hot and ff_cold, with 0.786 mW at tt, and 1200 MHz locks at ss_cold in make loop-crossings, 3.5 ps from the centred point (Closed loop at the crossings, in Corner crossings).

1200 MHz lost at ss, 1.89 V, 125 °C
   make loop-crossings at the other supply and temperature ends (ss_hot_high in benches/crossings.toml: ss, 1.89 V, 125 °C, passives high) first stopped in the centring run, which measures the centred point of the ring injected at its own frequency: after 16 pulses at 1200 MHz the pair means still moved about 2 ps a pair, against 3 ps over the last three pairs. The bench now places up to 40 pulses (48 at 600 MHz). With them the centring settles after 18 pulses at 33.9 ps, but the pull of one pulse is 0.158 of the error, a lock range of 5.0 MHz, because the pulses are 131 ps wide there against 276 to 324 ps. The band search's band at vmid runs 30.6 MHz fast (band 1, 1230.6 MHz), and run 1 slipped 20 ring cycles in 1.3 µs while the tracking loop moved Vctrl from 1.041 V towards the 1.128 V that 1200 MHz needs, so 1200 MHz does not lock there. 1000, 800 and 600 MHz lock, with pulses 138 to 163 ps wide. At tt, 1.89 V, 125 °C the pulses are 157 ps wide at 1200 MHz and the lock range is 10.8 MHz, and that point locks. The pulse line narrows at high supply and high temperature (Pulse width off at three crossings). This is open.

Lock range under 2 % at 1.89 V and 125 °C
   With the old pulse generator the pulsegen deck gave pulses of 140 to 160 ps (tt), 102 to 144 ps (ss) and 153 to 168 ps (ff) at 1.89 V and 125 °C, with each corner's transistors and passives, and the injection bench there gave a lock range at 1.2 GHz of 1.73 / 0.74 / 1.89 % (tt, ss, ff; row lock_range_hot_high, run on the old circuit with the row added). The width fell with the supply at high temperature, from 290 to 307 ps at ss, 1.71 V to 102 to 144 ps at 1.89 V. The cause was not the starved stages but the skew between the two lines. The XOR took each pulse from one line's first tap to the other line's ninth, so its width was the line delay less the skew at the first taps. That skew comes from the slow rising edge of the input pair's resistor loads against a threshold high in their swing, and it ran from 27 ps at ff_cold to 237 ps at ss_hot and 263 ps at ss, 1.89 V, 125 °C. The sign-off corners held only because the skew and the line delay grew together there.

   Each pulse is now timed by one line: pulse = b3 b6 + a3 a6, an XOR of tap 3 and its delayed copy at tap 6 built as an AOI22 on the two complementary lines, followed by three inverters. Line b times the rising-edge pulse and line a the falling-edge one, and each takes the input pair's faster edge, so both pulses see the same transitions and the skew does not enter the width. pulse_b is low from tap 2 to tap 7. Taps 4 and 6 are starved by 30 µA PMOS and 32 µA NMOS devices of 0.5 µm length from a bias of their own, with a plain stage between them, and a tie of two inverters between a3 and b3 pulls the lines' edges together. Four forms were not kept. The same AOI22 with its PMOS network in one order put the rising- and falling-edge centres 26 to 31 ps apart, because the two lines met the gate in different stack positions; each gate now holds its series network twice, in both orders. Four consecutive starved stages tracked worse than alternating ones (330 ps at ff_cold against 452 ps at ss_hot), because a starved stage driven by a starved stage is limited by its input's ramp. With the tie at tap 2, pulse_b led the pulse by only about 50 ps and the lock range at 1.2 GHz fell to 2.08 / 1.84 / 2.34 % at the three corners and to 1.88 / 1.63 / 1.59 % at 1.89 V and 125 °C, because the injector's common node then had no time to fall before the pulse and added less charge at its leading edge; at tap 3 pulse_b leads by 97 to 204 ps over the supply and temperature ends (87 to 265 ps with the old generator at the three corners). Ending pulse_b two stages later, at tap 9, left the injection bench's trials and edge estimates at ss_hot_passives_low and ff_cold within 0.05 % (runs stopped before their last trials), so it was not kept. A tie as strong as a line stage let a3 and b3 hold either state against the stages at DC: in the sign-off run of commit 1365369 the detector bench's injection deck at mismatch seed 7 (tt) found no operating point by source stepping, started from a transient operating point without the ring's kick, and stopped, because its ring crossed 453 ps from the free-running run's. Seed 14 failed the same way with a tie PMOS of 0.6 µm. Tie devices of twice the length leave the stages twice the tie's strength, and the deck then finds its operating point at all 20 seeds. In the same run's 20 mismatch seeds at tt the detector's null reached 116 ps against 80 (row static_phase_error_mismatch): ref_pd lay 623 to 922 ps after the pulse centre (sigma 93 ps, pulsegen deck), because the replica's starving NMOS of 0.8 µm at 0.15 µm length took its current from a minimum diode of its own. It now takes 30 µA from the line bias at 0.5 µm length (sigma 14.6 ps), and line_n's hold capacitor grew from 4 by 4 to 10 by 10 µm, because the replica's kicks on it had narrowed the pulse by 9 ps at ff_cold.

   The pulsegen deck now gives 291.9 / 311.4 / 289.0 ps at tt, ss_hot and ff_cold, 192 to 444 ps over the twelve supply and temperature ends and the two crossed-passive points, rising- and falling-edge centres 0.8 to 1.3 ps apart at the three corners (7.4 ps at most at the ends), and widths of 262 to 334 ps over 20 mismatch seeds at tt (sigma 19.4 ps, against 49 ps before). On commit 7d64045, before the replica and line_n changes, where the widths were 286.0 / 309.0 / 279.6 ps, the injection bench gives a lock range at 1.2 GHz of 2.17 to 2.77 % on the narrower side at all twelve supply and temperature ends (the transistors and passives of tt, ss_hot and ff_cold at 1.71 and 1.89 V, −40 and 125 °C), and every ratio locks at all of them in make loop-crossings (Closed loop at the crossings). On the final circuit, after those changes, the narrower side is 2.23 to 2.98 % at the twelve ends and every ratio still locks at each of them (injection bench and make loop-crossings, 2026-12-23). This closes the note above.

1200 MHz lost at ss_hot_passives_low
   With the pulse generator of the note above, 1200 MHz no longer locks at ss transistors, 1.71 V and 125 °C with low passives (make loop-crossings). The pulses there are 277 ps wide against 384 to 396 ps before, because the low resistors raise the bias current that starves the line, and the injection bench's narrower side is 1.92 % against 2.24 % before (1.91 % on the final circuit). The band that the search loads runs 20.4 MHz (1.7 %) below 1200 MHz at vmid, and run 1 slipped 21 times in 1.1 µs while the tracking loop moved Vctrl. 1000, 800 and 600 MHz lock there. The preset lies 1.7 % off because the band step near 1.2 GHz is 4 to 8 % (pending band_step_1200), where the plan allows 3 %. The point lies outside the specification's corners, whose passives go with the transistors. This is open.

Static error over 50 ps at 600 MHz at ff and 1.71 V
   On the final circuit make loop-crossings gives a static phase error at 600 MHz of 52.1 ps at ff, 1.71 V, −40 °C (ff_cold_low) and 50.6 ps at ff, 1.71 V, 125 °C (ff_hot_low) against 50 ps, with low passives, where commit 7d64045 gave 18.2 and 36.6 ps. The other three ratios stay within 39.9 ps there. The injection bench's centred point at 600 MHz lies 63.1 and 50.5 ps from the output stage's crossing at those two points (centred_600_ps), errors of the same size, so the miss appears to share the open cause of the row centred_offset (Loop bench, 600 MHz lost on the drawn ring). Why the replica's NMOS starver on the line bias moved the 600 MHz rest point at ff, 1.71 V by 15 to 34 ps was not analysed. This is open.

1200 MHz lost at ff_cold_passives_high
   On the final circuit 1200 MHz at ff transistors, 1.89 V, −40 °C with high passives settles in run 1 of make loop-crossings 74.0 ps from the centred point, and in run 2 the offset moves in one direction with the wrong sign, so the bench counts it not locked, although the logic's lock bit stays high. Commit 7d64045 locked there with 48.3 ps. The detector bench's null there lies 77.5 ps off, of which the input skew between the replica and the divided path is −68.0 ps (79.0 ps and −69.8 ps on 7d64045). The replica path does not follow the divided path when the passives lie against the transistors (pending crossings-detector). The point lies outside the specification's corners, whose passives go with the transistors. This is open.
