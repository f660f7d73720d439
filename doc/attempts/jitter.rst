Jitter attempts
===============

The row asks for 15 ps peak to peak at 800 MHz with the pad drivers
switching. The runs below used the jitter bench
(``signoff sim signoff/bail.toml jitter --corner tt``); the first four were
made with ``BAIL_DELAYS=0`` (one aggressor delay) and a 2 ps time step, the
next four with one delay and the committed 5 ps step, and the last with the
four delays of the committed bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Condition
     - jitter_pp_ps
     - vsub - vss (mV)
   * - clean tie, planned ring resistance 674.8 Ohm
     - ``BAIL_TIE=0``
     - 175.6
     - 697
   * - separate tie, 674.8 Ohm
     - ``BAIL_TIE=2``
     - 176.7
     - 708
   * - separate tie, ring resistance 0
     - ``BAIL_TIE=2 BAIL_JITTER_PARAMETERS="ring_ohms 0"``
     - 79.4
     - 378
   * - clean tie, ring resistance 0
     - ``BAIL_TIE=0 BAIL_JITTER_PARAMETERS="ring_ohms 0"``
     - 14.4
     - 0.03
   * - dirty tie, 674.8 Ohm
     - ``BAIL_TIE=1``, 5 ps step
     - 204.6
     - 754
   * - clean tie, ring resistance 1 kOhm
     - ``BAIL_JITTER_PARAMETERS="ring_ohms 1000"``, 5 ps step
     - 192.1
     - 714
   * - clean tie, no well capacitance
     - ``BAIL_JITTER_PARAMETERS="well_farads 0"``, 5 ps step
     - 173.1
     - 680
   * - clean tie, no substrate injection
     - ``BAIL_JITTER_PARAMETERS="injection_ohms 1e9"``, 5 ps step
     - 1.36 (the quiet floor is 1.37)
     - 10
   * - committed design, clean tie, four delays, all corners
     - ``signoff run signoff/bail.toml``
     - 221.3 (tt), 287.6 (ss_cold), 195.9 (ff_hot)
     - 618 to 740

With the injection path opened the jitter falls to the quiet floor, so the
bond wires' bounce on vdd and vss adds nothing that can be measured, and
the well capacitance adds about 15 ps. The substrate under the VCO follows the pad drivers' ground, which bounces by
about 1 V on its 6 nH pin, through the 30 Ohm injection path. With the
ring resistance that the floorplan gives for a 50 Ohm cm substrate, the
guard ring holds vsub only weakly, and the inverters' NMOS body effect
(about 0.2 ps per mV) dominates. The clean tie is adopted because it is
never worse than the others. The row is not claimed out of reach: NMOS
bodies in an isolated p-well, or a tap layout that brings the ring
resistance near 1 Ohm, are the next designs to try.
