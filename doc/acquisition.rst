Acquisition at strength 7
=========================

The logic acquires lock at strength 7 and steps to the nominal strength 4 once the loop holds. After a start from preset codes or a ratio change the ring is at most half a band step plus the difference of residuals from its target, which the architecture places inside an acquisition range of ±5 %. The figure below checks that range at 1200 MHz on transistors.

``make strength7`` runs the injection bench's 1200 MHz session at tt, ss_hot and ff_cold with ``INJECTION_STRENGTH7=1``. The session searches the band at vmid, trims Vctrl until the ring free-runs within 0.2 % of 1200 MHz and finds the centred point at strength 4, exactly as in the sign-off run. It then makes two trials at strength 7, with the pulses' sixth harmonic 5 % above and 5 % below the free-running frequency. Each trial starts from the free-running ring with its first pulse on the centred point and is decided as a trial of the lock-range search. It is locked when the ring's phase at the pulses stays within half a cycle from the second pulse on and three pulse pairs settle within 6 ps, within 120 ns. acquisition_locks_5pct is 1 when both trials lock. The run is not part of CI, and every figure comes from the schematic.

Result
------

One run of ``make strength7``, with the decision time of each trial after its first reference edge. Each corner took under 5 CPU minutes (295, 166 and 276 CPU seconds of ngspice).

.. list-table::
   :header-rows: 1

   * - corner
     - 5 % above
     - 5 % below
     - acquisition_locks_5pct
   * - tt
     - not locked (128.8 ns)
     - locked (47.6 ns)
     - 0
   * - ss_hot
     - locked (81.2 ns)
     - locked (58.1 ns)
     - 1
   * - ff_cold
     - locked (33.6 ns)
     - locked (47.6 ns)
     - 1

At tt the trial 5 % above slips no cycle, but its phase does not settle within 120 ns, so it counts as not locked. The strongest pull that its phase track meets corresponds to an edge near 5.6 %. The acquisition range of ±5 % is therefore not shown at tt.
