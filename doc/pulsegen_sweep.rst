Reference duty and level
========================

Both edges of the reference make a pulse, so the rising-edge and falling-edge pulses of a period land half a period apart only when the reference is symmetric about the input's threshold. Any error of that spacing moves alternate pulses by half of it in opposite directions and gives a spur at 100 MHz from the carrier.

The spacing error below is the time from the rising-edge pulse centre to the falling-edge pulse centre, less 5 ns. The pulse generator's own part is the difference between the two centres' delays after their reference edges at the pad (centre_mismatch_ps). Both figures come from the pulsegen deck on the schematic, run by ``make pulsegen-sweep`` (``signoff sim`` with ``--at ref_duty`` and ``--at ref_high``). Each parameter is swept with the other at its nominal value, a duty of 50 % and a high level equal to the corner's supply. The reference is fed through 50 ohm with 100 ps edges (0 to 100 %). The runs were made on 2026-12-23, ending at 12:52 UTC, on the final pulse generator (the working tree of commit 2454110, whose circuits are the final ones), and are not part of CI. The run of 2026-12-22 on commit 7d64045, before the replica's NMOS starver moved to the line bias, gave the same figures within 0.1 ps.

Duty
----

Spacing error in ps. The pulse generator's own part stays at 1.1 ps (tt), −0.8 to −0.9 ps (ss_hot) and 1.3 ps (ff_cold) over the whole sweep.

.. list-table::
   :header-rows: 1

   * - Duty
     - tt
     - ss_hot
     - ff_cold
   * - 48 %
     - −200.9
     - −199.0
     - −201.1
   * - 49 %
     - −100.9
     - −99.0
     - −101.1
   * - 50 %
     - −0.9
     - 1.0
     - −1.2
   * - 51 %
     - 99.0
     - 101.0
     - 98.8
   * - 52 %
     - 199.0
     - 200.9
     - 198.8

A duty error moves the spacing by 100 ps for each percent at every corner, so the alternating offset of the pulses is 50 ps for each percent of duty error. The pulse generator adds nothing that depends on the duty.

High level
----------

Spacing error in ps, with the high level of the reference at the pad and the IP at its corner supply (1.8 V at tt, 1.71 V at ss_hot, 1.89 V at ff_cold).

.. list-table::
   :header-rows: 1

   * - High level
     - tt
     - ss_hot
     - ff_cold
   * - 1.6 V
     - −16.9
     - −9.8
     - −21.3
   * - 1.7 V
     - −8.1
     - 0.1
     - −13.1
   * - 1.8 V
     - −0.9
     - 8.2
     - −6.3
   * - 1.9 V
     - 4.9
     - 14.9
     - −0.6

The level error enters through the input divider, which scales the pad swing around three quarters of the IP's supply, so each 100 mV of difference between the reference's high level and the IP's supply acts as a duty error of 0.06 to 0.08 %.
