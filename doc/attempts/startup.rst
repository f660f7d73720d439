Start-up attempts
=================

The row asks for the first period within 5% of the settled period within
50 ns of enable, at the ends of the control span in bands 0 and 3. The
worst case is ss_cold, band 0, 0.9 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - t_osc_ns at ss_cold (band 0 0.3 V, band 0 0.9 V, band 3 0.3 V, band 3 0.9 V)
   * - first cut
     - boost window of about 8 ns after the 4 ns start pulse (CDL2 14 um square)
     - 24.26, 51.28, 33.78, 16.17
   * - longer boost
     - boost window of about 24 ns (CDL2 24 um square)
     - 56.59, 28.90, 50.60, 16.17
   * - medium boost
     - boost window of about 17 ns (CDL2 20 um square)
     - 47.71, 30.96, 43.29, 16.17
   * - boost window kept
     - boost window of about 12 ns (CDL2 17 um square)
     - 42.99, 41.78, 39.55, 16.17
   * - committed design
     - the same window, with the timers, the reference's start node and vp reset while en is low, and a faster steering divider
     - 43.52, 41.31, 39.66, 15.59

Every row comes from ``signoff sim signoff/bail.toml startup --corner ss_cold``.
A long boost helps band 0 at 0.9 V but leaves a step in the amplifier's
offset when it ends, which the unboosted loop then recovers slowly at the
other points; a short one ends before the Miller capacitor has slewed. The
12 ns window balances the two and meets the row with 7 ns to spare at
ss_cold; at tt the worst point is 31.5 ns and at ff_hot 20.7 ns (same
command at those corners). A faster reference, whose pbias node now
carries every amplifier tail inside its own loop, would widen the margin.

Re-enable
---------

The bench also drops en 60 ns after the first enable and asserts it
again after 5 ns and after 20 ns low, and the row judges both. Without a
reset the timers' capacitors, the reference's start node and vp kept part
of their running state through a short disable, so the start pulse and
the boost window were cut short or missing, and the reference started
without its kick. The figures below are t_osc_ns at
ss_cold, from the same command.

.. list-table::
   :header-rows: 1

   * - Design
     - after 5 ns low (band 0 0.3 V, band 0 0.9 V, band 3 0.3 V, band 3 0.9 V)
     - after 20 ns low (same points)
   * - no reset
     - 65.31, 73.47, 66.00, 70.97
     - 32.29, 92.10, 29.15, 82.20
   * - timers discharged
     - 56.39, 66.66, 49.16, 63.17
     - 39.22, 76.04, 24.49, 67.40
   * - committed design
     - 45.14, 42.02, 40.76, 31.89
     - 45.20, 44.77, 41.41, 25.53

The re-enables now take within 3.5 ns of the first enable, except in
band 3 at 0.9 V, where the first enable settles at 15.6 ns and the
re-enables at 31.9 and 25.5 ns.

Drawn V-to-I
------------

Drawing the V-to-I took the worst point at ss_cold from 48.1 to 57.1 ns
(band 0, 0.3 V, ``signoff run signoff/bail.toml``). The boost window's end
moves pbias by 30 to 38 mV, and in band 0 at 0.3 V the loop then needs
about 20 ns to bring vdd - vp back within the 1 mV that 5 % of frequency
allows there (Design failures). The boost capacitor CDL2 sets the window,
and the rows below come from ``signoff sim signoff/bail.toml startup
--corner ss_cold`` on copies whose V-to-I extraction and schematic had the
capacitor changed. The first four rows precede the buffer's master latch.

.. list-table::
   :header-rows: 1

   * - CDL2
     - Worst t_osc_ns at ss_cold
     - Where
   * - 17 um, Miller capacitor 72 um
     - 57.06
     - band 0, 0.3 V, first enable
   * - 17 um, Miller capacitor 75 um
     - 56.55
     - band 0, 0.3 V, after 5 ns low
   * - 14 um
     - 51.54
     - band 0, 0.3 V, after 5 ns low
   * - 13 um
     - 51.32
     - band 0, 0.3 V, after 5 ns low
   * - 12 um
     - 51.04
     - band 0, 0.3 V, after 5 ns low
   * - 12 um, with the master latch
     - 50.06
     - band 3, 0.9 V, after 5 ns low (``signoff run signoff/bail.toml``)
   * - 12.5 um, with the master latch
     - 49.02
     - band 0, 0.3 V, after 5 ns low

A shorter window moves the disturbance earlier for the low control
points but leaves the high ones short of boost, so the 12.5 um capacitor
balances the two with about 1 ns to spare. A wider margin needs the
boost's end to leave the reference alone, for example by switching the
boost mirrors' gates off pbias and nbias instead of opening their drains.

The boost mirrors now take their gates from diodes of their own, as
suggested above, together with three other changes (Design failures,
Start-up at the slow corner and 85 C). With the startup row run at both
ends of the temperature range, the worst point reads 47.51 ns at ss_cold
and -20 C, in band 0 at 0.3 V on the first enable (``signoff run
signoff/bail.toml``).
