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
   * - committed design
     - boost window of about 12 ns (CDL2 17 um square)
     - 42.99, 41.78, 39.55, 16.17

Every row comes from ``signoff sim signoff/bail.toml startup --corner ss_cold``.
A long boost helps band 0 at 0.9 V but leaves a step in the amplifier's
offset when it ends, which the unboosted loop then recovers slowly at the
other points; a short one ends before the Miller capacitor has slewed. The
12 ns window balances the two and meets the row with 7 ns to spare at
ss_cold; at tt the worst point is 31.5 ns and at ff_hot 20.7 ns (same
command at those corners). A faster reference, whose pbias node now
carries every amplifier tail inside its own loop, would widen the margin.
