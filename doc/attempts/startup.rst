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
   * - committed design
     - boost window of about 8 ns after the 4 ns start pulse
     - 24.26, 51.28, 33.78, 16.17
   * - longer boost
     - boost window of about 24 ns (CDL2 24 um square)
     - 56.59, 28.90, 50.60, 16.17

Both rows come from ``signoff sim signoff/bail.toml startup --corner ss_cold``.
A longer boost helps band 0 at 0.9 V but leaves a step in the amplifier's
offset when it ends, which the unboosted loop then recovers slowly at the
other points. The committed design keeps the short window. A faster
reference (its pbias node now carries every amplifier tail inside its own
loop) and a higher standing amplifier bias are the next changes to try.
