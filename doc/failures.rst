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

Output buffer
-------------

Delay followed the ring frequency
   After the second pair, one inverter a side switched at its own threshold, not at the pair's mid level, which made the delay depend on the ring's slew by 10 to 20 ps a stage and about 70 ps between 600 and 1200 MHz. A tie between the two sides now averages the fast and slow sides, which leaves 7.5 to 11 ps over N = 3 to 6. A small capacitor in the divider, switched by ratio1, removes most of the rest (4 ps spread at tt).

clk_ring against clk_ring_b
   The enable flop and the clock gate loaded the two sides unequally, 7.5 ps of skew. The gate was made smaller and a dummy gate balances the load (within 1.5 ps).

clk_out duty 46.9 %
   The gate's stacked pull-down was slow. It was widened, with a matching dummy on the other side (49.3 % at tt).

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

Detector bench
--------------

Quadrature measured on rising edges only
   The bench first took the skew of its inputs from rising edges alone, which missed duty error and complement skew, both of which move an XOR's null. The crossings of each true and complement pair are now used in both directions.

Stand-in placed without the ring nodes' lag
   The ring nodes trail the bench's stand-in sources by about 17 ps, so every null run started that far from its estimate and took longer to settle. The sources are now placed early by the lag that a short skew run measures.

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
