Design failures
===============

Each note gives a failure met while designing, its cause and the fix. Notes are grouped by block and kept in the order they were met.

Bias
----

Start-up stuck below 1.6 V
   The start-up kick first tied the PMOS gate line to the NMOS gate line. Below about 1.6 V of supply that created a second stable state with both lines near their rails. The kick now pulls the PMOS gate line to ground through a long NMOS, which releases once the NMOS line rises.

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

Ring bench
----------

Frequencies read early after a start
   The bias line takes about 20 ns to recover from the ring's start, and the bank's open plates keep the charge of their last state. A band read within a few nanoseconds of an operating point came out up to 2.5 % off its neighbours, and a step of 3 % read as 1.5 % or 6.6 %. The bench now runs eight bands in one transient, waits 5 ns before the first of them and at least a period after every step.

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

