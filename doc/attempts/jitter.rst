Jitter attempts
===============

The row asks for 15 ps peak to peak over 64 periods at 800 MHz with the
pad drivers switching. The jitter bench finds the 800 MHz control and
simulates two records at once. In each the VCO runs on its own from
enable. The first record's quiet window (aggressor held still) opens at
``BAIL_SETTLE`` (200 ns) and gives the floor and the drift; the aggressor
then starts and runs 40 ns before the first aggressor window. The second
record starts its aggressor at ``BAIL_SETTLE``. Each record holds half of
the four aggressor delays, each with a segment of whole 20 ns drive
periods and its own pulse train, shifted by that delay, and its window
opens 20 ns plus the record's largest delay into the segment (the first
40 ns). Every window gives the spread of one-period averages of vdd - vp,
vdd - vss and vctrl - vss, the lines of the jitter budget. The ties in
the section Drawn V-to-I and top were run with all four delays
in one record of 790 ns; the bench was split for the sign-off's time,
and at ss_cold the worst delay reads the same 4.909 ps either way
(``signoff sim signoff/bail.toml jitter --corner ss_cold``).

The runs in the sections below were made before the bench took every
window from one record. They simulated one record for the quiet run and
one for each delay, each from enable, with the aggressor started at
``BAIL_SETTLE`` (160 ns, 100 ns in the tie runs) and the window 40 ns
plus the largest delay later.

Isolated wells
--------------

Every NMOS and poly resistor body sits on vss in an isolated p-well, and
the buffer stops clk in its low phase. The ties and corners below were made
by ``BAIL_JOBS=2 tclsh bench/ties.tcl signoff/bail.toml`` (``make ties``
with two records at a time), which runs
``BAIL_TIE=N signoff sim signoff/bail.toml jitter --corner C`` for each
row. The 800 MHz search runs once at each corner, and the other runs there
take its control voltage through ``BAIL_CONTROL``. Each figure is the worst
of the four aggressor delays; each line is the worst of the quiet record
and the four aggressor records.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tie
     - jitter_pp_ps
     - jitter_floor_ps
     - drift_ps
     - vdd - vp (mV)
     - vdd - vss (mV)
     - vctrl - vss (mV)
     - vsub - vss peak to peak (mV)
   * - tt
     - separate (2)
     - 0.675
     - 0.193
     - 0.170
     - 0.036
     - 0.648
     - 0.172
     - 704
   * - tt
     - clean (0)
     - 0.941
     - 0.191
     - 0.170
     - 0.059
     - 1.013
     - 0.168
     - 695
   * - tt
     - dirty (1)
     - 0.684
     - 0.191
     - 0.170
     - 0.038
     - 0.690
     - 0.178
     - 749
   * - ss_cold
     - separate (2)
     - 1.798
     - 0.195
     - 0.152
     - 0.038
     - 0.715
     - 0.159
     - 625
   * - ss_cold
     - clean (0)
     - 2.265
     - 0.202
     - 0.154
     - 0.048
     - 0.917
     - 0.156
     - 616
   * - ss_cold
     - dirty (1)
     - 1.928
     - 0.201
     - 0.154
     - 0.039
     - 0.754
     - 0.163
     - 666
   * - ff_hot
     - separate (2)
     - 0.934
     - 0.352
     - 0.301
     - 0.048
     - 0.772
     - 0.220
     - 742
   * - ff_hot
     - clean (0)
     - 1.307
     - 0.357
     - 0.304
     - 0.070
     - 1.013
     - 0.213
     - 736
   * - ff_hot
     - dirty (1)
     - 0.974
     - 0.357
     - 0.304
     - 0.050
     - 0.816
     - 0.224
     - 790

The guard ring on a pin of its own (tie 2) gives the lowest jitter at
every corner, and every tie meets the row by a wide margin. The clean tie
returns the aggressor's substrate current through the vss bond wire, which
shows as the largest vdd - vss line, and it is the worst tie at every
corner. Tie 2 is adopted and is the bench's default. Every budget line
stays inside its share (0.2 mV for vdd - vp, 3 mV for vdd - vss, 0.5 mV for
vctrl).

The same command then opened one coupling path at a time at tt on tie 2,
through ``BAIL_JITTER_PARAMETERS``.

.. list-table::
   :header-rows: 1

   * - Path opened (tt, tie 2)
     - Parameters
     - jitter_pp_ps
     - vdd - vp (mV)
     - vdd - vss (mV)
     - vctrl - vss (mV)
     - vsub - vss peak to peak (mV)
   * - none
     - (defaults)
     - 0.675
     - 0.036
     - 0.648
     - 0.172
     - 704
   * - ring resistance 0
     - ``ring_ohms 0``
     - 0.535
     - 0.021
     - 0.284
     - 0.106
     - 373
   * - ring resistance 1 kOhm
     - ``ring_ohms 1000``
     - 0.667
     - 0.037
     - 0.665
     - 0.174
     - 716
   * - no well capacitance
     - ``well_farads 0``
     - 0.587
     - 0.023
     - 0.355
     - 0.167
     - 674
   * - no substrate injection
     - ``injection_ohms 1e9``
     - 0.243
     - 0.009
     - 0.005
     - 0.090
     - 0.9
   * - no bond wire inductance on vdd and vss
     - ``pin_henries 1p``
     - 1.769
     - 0.032
     - 0.509
     - 0.163
     - 665

With the injection path opened the jitter falls to 0.24 ps, near the
quiet floor of 0.19 ps, so what is left comes through the substrate. The
n-well capacitance carries about half of the vdd - vss line, and the rest
reaches vdd through the isolation boxes. Taking the bond wire inductance
out moves the die's supply resonance from 87.9 MHz to 1.34 GHz and raises
the jitter to 1.77 ps, although the one-period lines fall. Bounce within a
period, which the one-period averages do not show, is the likely cause; it
was not studied further, since the package always has its bond wires.

Drift of the quiet record
-------------------------

With 100 ns of settling the quiet drift at ff_hot read 0.301 to 0.304 ps
against 0.3 ps. A quiet record of 420 ns at ff_hot (tie 1, the deck that
the bench writes, run by hand) shows that the period follows vctrl, which
falls from 559.51 mV at 60 ns towards the 558.9 mV source with a time
constant near 90 ns, the 10 kOhm and 10 pF of the control pin. The charge
that sets it is put on vctrl at enable. Taken over windows that start
later in the same record, the drift reads:

.. list-table::
   :header-rows: 1

   * - Window from (ns)
     - drift_ps
     - jitter_floor_ps
     - vctrl - vss (mV)
   * - 141
     - 0.304
     - 0.357
     - 0.147
   * - 161
     - 0.235
     - 0.286
     - 0.115
   * - 201
     - 0.145
     - 0.180
     - 0.071
   * - 241
     - 0.093
     - 0.120
     - 0.044

The bench now settles for 160 ns, so the window opens near 201 ns. On
tie 2 the committed bench reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - jitter_pp_ps
     - jitter_floor_ps
     - drift_ps
     - vdd - vp (mV)
     - vdd - vss (mV)
     - vctrl - vss (mV)
   * - tt
     - 0.806
     - 0.113
     - 0.097
     - 0.031
     - 0.592
     - 0.142
   * - ss_cold
     - 1.791
     - 0.125
     - 0.100
     - 0.033
     - 0.700
     - 0.133
   * - ff_hot
     - 0.762
     - 0.172
     - 0.142
     - 0.039
     - 0.743
     - 0.166

The ss_cold row is from ``signoff sim signoff/bail.toml jitter --corner
ss_cold``. The tt and ff_hot rows are from the same command with
``BAIL_SETTLE=160e-9`` set before the default was changed to it, each with
its own ``--out`` folder.

Drawn ring and buffer
---------------------

With the ring and the buffer drawn and extracted, every row simulates
their extraction. The first drawn cells left the MIMs and the wires that
leave each box over bare substrate, and Magic put 5.08 fF from the rail
and 0.58 fF from the buffer's input g onto vsub. The jitter then read 6.17
to 16.84 ps at tt and 9.02 to 19.89 ps at ff_hot, with the budget lines
still small (vdd - vp at most 0.02 mV), from
``BAIL_JOBS=3 signoff sim signoff/bail.toml jitter --corner tt`` and
``--corner ff_hot``. With the boxes under the whole of each cell, the
wells 8 um beyond every signal and a supply fill beside every signal wire,
the rail keeps 0.47 fF and g 0.047 fF to vsub, and the same command read
0.69 to 2.46 ps at tt. In ``.ci/run`` on commit 1f45bac, with the bench as
committed, the row read 1.39 to 2.63 ps at tt, 1.68 to 2.71 ps at ss_cold
and 0.54 to 1.87 ps at ff_hot, with quiet floors of 0.106, 0.082 and
0.160 ps.

Drawn V-to-I and top
--------------------

With every leaf drawn and the substrate model taken from the drawn top
(223.9 Ohm of guard ring resistance, 775.5 fF of n-well junction, four
isolation boxes), ``make ties`` on commit 3c086ca gave the figures below
(``BAIL_TIE=N signoff sim signoff/bail.toml jitter --corner C``, the worst
of the four aggressor delays, lines the worst of the five windows). The
dirty tie at tt stopped with "timestep too small" at 642.6 ns (node
vdd_wire) and gave no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tie
     - jitter_pp_ps
     - jitter_floor_ps
     - vdd - vp (mV)
     - vdd - vss (mV)
     - vsub - vss peak to peak (mV)
   * - tt
     - separate (2)
     - 4.169
     - 0.158
     - 0.077
     - 2.146
     - 655
   * - tt
     - clean (0)
     - 4.121
     - 0.158
     - 0.163
     - 2.897
     - 618
   * - tt
     - dirty (1)
     - failed
     -
     -
     -
     -
   * - ss_cold
     - separate (2)
     - 5.187
     - 0.139
     - 0.064
     - 1.792
     - 571
   * - ss_cold
     - clean (0)
     - 6.679
     - 0.138
     - 0.142
     - 2.740
     - 536
   * - ss_cold
     - dirty (1)
     - 5.666
     - 0.138
     - 0.074
     - 1.963
     - 666
   * - ff_hot
     - separate (2)
     - 3.126
     - 0.234
     - 0.082
     - 2.212
     - 706
   * - ff_hot
     - clean (0)
     - 4.629
     - 0.228
     - 0.153
     - 2.387
     - 668
   * - ff_hot
     - dirty (1)
     - 3.572
     - 0.231
     - 0.095
     - 2.539
     - 835

The separate tie gives the lowest jitter at ss_cold and ff_hot and is
within 0.05 ps of the clean tie at tt, so it stays adopted. With one path
opened at a time at tt on the separate tie, the jitter read 2.00 ps with
no ring resistance, 4.47 ps at 1 kOhm, 2.85 ps without the well
capacitance, 0.09 ps without the substrate injection and 3.09 ps without
the bond wires' inductance. The jitter is higher than in the ties on the schematics, because the
V-to-I's n-well and box more than double the junction onto vdd and the
vdd - vss line rises from 0.65 to 2.1 mV at tt, but it keeps a factor of
about three to the row.

First circuit, NMOS bodies on the substrate
-------------------------------------------

These runs used the earlier bench, which took the 64 periods 42 ns after
enable with the aggressor running from 10 ns, on the first circuit with
the NMOS bodies on vsub (``signoff sim signoff/bail.toml jitter --corner
tt``). The first four were made with ``BAIL_DELAYS=0`` (one aggressor
delay) and a 2 ps time step, the next four with one delay and a 5 ps step,
and the last with four delays.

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
   * - clean tie, four delays, all corners
     - ``signoff run signoff/bail.toml``
     - 221.3 (tt), 287.6 (ss_cold), 195.9 (ff_hot)
     - 618 to 740

The substrate under the VCO follows the pad drivers' ground through the
30 Ohm injection path, and with the NMOS bodies on it the inverters' body
effect (about 0.2 ps per mV) set the jitter. This led to the isolated
p-wells above.
