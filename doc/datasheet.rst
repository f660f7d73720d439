Bail datasheet
==============

Bail is a current-starved ring VCO for the clock PLL of IHP SG13G2 chips.
It runs at 800 MHz from a clean 1.2 V supply and keeps its period jitter
low while pad drivers beside it switch. The frequency is set by PMOS
devices only: the V-to-I converter forces the control voltage across a
tapped rsil string through a PMOS pass device, and five PMOS slaves of
that pass device feed the rail of a five-stage inverter ring. Every PMOS
sits in an n-well on vdd, and every NMOS and poly resistor sits in an
isolated p-well on vss, so the substrate reaches the circuit only through
junction capacitance onto vdd. A buffer restores a full-swing clock from
one ring node and stops it low, without a runt, when en falls.

Pins
----

=========  =========  ==========================================================
Pin        Direction  Description
=========  =========  ==========================================================
vdd        supply     clean supply, 1.08 to 1.32 V; biases every n-well and
                      every isolation ring
vss        ground     sources of every NMOS and the isolated p-wells
vsub       ground     p+ guard ring on a pin of its own
en         input      enable, active high; held low until vdd is up, and
                      start-up is timed from its rise on a settled supply
band1:0    input      band select, binary, 0 is the slowest band; static,
                      chosen at the operating temperature
vctrl      input      control voltage, 0.3 to 0.9 V, gates only
clk        output     full-swing clock into a divider input of 20 fF
=========  =========  ==========================================================

Operating conditions
--------------------

====================  ======================================================
Quantity              Range
====================  ======================================================
Supply vdd            1.08 to 1.32 V
Temperature           -20 to 85 C
Control vctrl         0.3 to 0.9 V
Load on clk           20 fF (a divider input)
Devices               sg13_lv MOS, rppd and rsil resistors, MIM capacitors
====================  ======================================================

At every corner and at both ends of the temperature range some band
covers 500 MHz to 1 GHz over 0.3 to 0.9 V, and the range rows under
Performance give that band's ends. Not every band does: at tt and 27 C,
band 0 spans 238.6 to 878.3 MHz and band 3 569.2 to 1640.0 MHz, so only
bands 1 and 2 cover the range there (the model bench of the run named
under Performance). Nothing in the IP follows temperature, so the band
must be chosen at the operating temperature, because a band held across
the temperature range does not cover 500 MHz to 1 GHz at every corner.
At ss and 1.08 V, band 1 spans 288.3 to 1017.8 MHz at -20 C but reaches
only 803.6 MHz at 85 C, and band 3 spans 402.7 to 1234.8 MHz at 85 C but
starts at 508.1 MHz at -20 C. Band 2 covers both ends there, with 0.2 %
to spare at 85 C (1002.0 MHz), but starts at 624.6 MHz at ff and -20 C
(the range bench of the same run).

en must be held low until vdd is up: the start-up row counts from en
rising on a settled supply, and an enable during a fast supply ramp is not
covered by it. With en low the ring stops and the bias is off. After a
disable, and once the supply has settled, clk is held low; a fast
power-up can give a few clk pulses before en has first been high (no
bench of the project ramps the whole VCO's supply).

After power-up with en low, the buffer's master latch can start set.
The buffer then rests at its trip point and draws 124.65 uA at tt,
16.35 uA at ss_cold and 383.7 uA at ff_hot until en has been high once
(``signoff sim signoff/bail.toml poweron --corner tt,ss_cold,ff_hot``,
Design review, case 20). A chip that needs the disabled current from
power-up must pulse en once.

Integration
-----------

The chip must provide the following around the IP.

* On-chip decoupling from vdd to vss that, together with the bond wires
  and the board (about 12.5 nH in the supply loop), places the loop's
  resonance between 80 and 120 MHz with a Q of 1.5 at most, clear of the
  aggressor's harmonics at 50 and 150 MHz. The bench uses 24 kit NMOS
  capacitors of 100 x 10 um (about 300 pF) in series with a damping rppd
  40 um wide and 0.45 um long, which gives 90.0 MHz with a Q of 1.09 at
  tt, 90.0 MHz with 1.02 at ss_cold and 85.9 MHz with 1.18 at ff_hot (the
  jitter bench's impedance run in the run named under Performance).
* The guard ring on a pin of its own (vsub), bonded to the board ground
  beside vss but not joined to vss or to the pad drivers' ground on chip.
  This tie gave the lowest jitter at every corner (Ties).
* A control voltage driven through the loop filter, as a 10 kOhm and 10 pF
  filter holds it in every bench.

The cost of the PMOS control path
---------------------------------

The slaves and the pass device are PMOS so that substrate bounce cannot
move their thresholds. For the same current and the same gm/Id, PMOS
devices need more area, and the mirror gate vp carries that area as
capacitance. The pmos_cost bench compares one slave (14 fingers of
10 x 0.5 um at 70 uA, its 800 MHz current at tt) with NMOS fingers of the
same length that carry the same current at the same gm/Id
(``signoff sim signoff/bail.toml pmos_cost --corner tt,ss_cold,ff_hot``).

=========  =======  =====  =============  ==============  ==============
Corner     VSG (V)  gm/Id  NMOS width     PMOS gate (fF)  NMOS gate (fF)
=========  =======  =====  =============  ==============  ==============
tt         0.414    18.2   39.4 um        488             126
ss_cold    0.483    20.5   36.9 um        491             121
ff_hot     0.329    16.1   44.3 um        482             139
=========  =======  =====  =============  ==============  ==============

The PMOS slave is 140 um wide against about 40 um for the NMOS, and its
gate carries about 3.9 times the capacitance. The pass device and the
five slaves together (nine such arrays) put about 4.4 pF of gate on vp,
against about 1.1 pF for an NMOS control path of the same current. vp
also carries its own decoupling MIM to vdd, so the extra gate capacitance
costs settling time of the control path rather than stability.

The n-wells and isolation boxes are the price of keeping the substrate
off the bodies. Their junctions couple the substrate onto vdd: the
substrate model of the drawn top holds 775.5 fF of n-well junction and
four isolation boxes (the kit's isolbox) of 859 to 10493 um2, written by
``layout/substrate.tcl``. With the well capacitance removed, the jitter at
tt fell from 4.17 to 2.85 ps and the vdd - vss line from 2.15 to 1.29 mV
(``make ties`` on commit 3c086ca, separate tie, one path opened at a time,
Jitter attempts), so this path costs about 1.3 ps against a 15 ps row.

The pass device and the slaves share L = 0.5 um, so each must stay in
saturation with little voltage across it. At 0.9 V control on a 1.08 V
supply the pass device has 0.18 V across it. At ss_cold in band 3, the
highest current, the headroom bench reads 0.180 V across the pass device
with a VSG of 0.548 V, and 0.118 V across the slaves, whose shared rail
rises to 0.962 V. In band 0 at the same control the slaves keep 0.239 V
(``signoff sim signoff/bail.toml headroom --corner ss_cold``, on the
extracted V-to-I, whose layout names the string's top node for this
bench). The slaves are then close
to the edge of saturation, so the mirror ratio moves with vctrl, and the
model is joined at vp, which carries no DC current, to keep that movement
out of its error.

The first circuit left the NMOS bodies and the poly resistors on the
substrate, with only the control path in PMOS. Its jitter read 221 ps at
tt, 288 ps at ss_cold and 196 ps at ff_hot against the 15 ps row, because
the substrate followed the pad drivers' ground by about 0.7 V and reached
every NMOS body and resistor body. With the isolated wells and the whole
VCO drawn, the same row reads 1.11 to 4.91 ps (Performance).

Ties
----

``make ties`` runs the jitter bench with the guard ring tied through its
bond wire to vss (clean), to the pad drivers' ground (dirty) or to a pin
of its own (separate), at every corner. On the drawn design (commit
3c086ca) the separate tie gave the lowest jitter at ss_cold and ff_hot and
lay within 0.05 ps of the clean tie at tt, so it is the default of the
jitter bench and the tie that the jitter row binds. The dirty tie at tt
stopped with "timestep too small" and gave no figure.

=========  ===========  ============  ============
Corner     Separate     Clean         Dirty
=========  ===========  ============  ============
tt         4.169 ps     4.121 ps      failed
ss_cold    5.187 ps     6.679 ps      5.666 ps
ff_hot     3.126 ps     4.629 ps      3.572 ps
=========  ===========  ============  ============

.. image:: ties.png

The curves of this document are drawn by ``make curves``
(``bench/plot.tcl``, gnuplot) from the sign-off run and the ties run named
here.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the
crossings of process, supply, temperature and passives that the
specification's ranges allow, on the extraction of every drawn leaf, and
writes what each printed to the Crossings document. Every block worked at
every crossing: the reference starts with a current ratio of 1.000, the
V-to-I loop keeps at least 50.8 degrees of phase margin (ss at 1.32 V and
-20 C), the string top follows vctrl within 0.70 mV, the ring oscillates
from 30 uA per slave at every crossing (20 uA starts it only at the fast
ones and sf), and clk swings at least 103.3 % of the supply.

Layout
------

The whole VCO is drawn in Magic (``layout/bail.tcl`` and one script for
each leaf) and covers 346.5 x 137.4 um with its guard ring. The V-to-I
lies left of the ring with its pass array in the row and on the pitch of
the ring's slave array, the buffer right of the ring and the bias under
it. One closed p+ guard ring on vsub, 2 um wide, surrounds the VCO, with
p+ bands in every gap between the leaves and fingers at 20 um pitch
across the empty corners. Every NMOS and resistor sits in its leaf's
isolation box with vss taps inside it. The pins are labelled on
TopMetal2 (vdd, vss, en, band1, band0, vctrl, clk) and on Metal1 for the
guard ring (vsub). ``signoff run signoff/bail_top.toml`` holds the drawn
top to DRC and LVS, extracts it and reads its frequency at 0.6 V in band 1:
704.5 MHz at tt, 640.1 MHz at ss_cold and 789.3 MHz at ff_hot, 1.2 %
below the VCO simulated from the leaves' own extractions, which the
top's wiring explains (the runs named under Performance). The rows
below simulate the leaves' extractions joined by the top netlist, so the
top's own wiring capacitance (3958 fF in the flat extraction, of which
0.2 to 30 fF per net reaches vsub) is judged by that row alone.

.. image:: bail.png

=========  ============  ==========================================
Cell       Area (um2)    State
=========  ============  ==========================================
bail_ring  7617          drawn, DRC and LVS clean
bail_buf   2410          drawn, DRC and LVS clean
bail_bias  2061          drawn, DRC and LVS clean
bail_vtoi  19075         drawn, DRC and LVS clean
bail       48092         drawn, DRC and LVS clean, pin stubs included
=========  ============  ==========================================

Model
-----

``model/bail_vco.va`` is a Verilog-A model of the whole VCO, compiled by
OpenVAF. It holds vdd - vp as a cubic in vctrl for each band with a
first-order lag, and the ring's frequency as the exponential of a quartic
in vdd - vp with a linear supply term. The model bench fits it at the
corner being judged from runs of the V-to-I and the ring, then compares
it with the whole circuit at five control points in every band. The
worst error reads 0.941 % at tt, 1.241 % at ss_cold and 0.539 % at
ff_hot (limit 3 %). The curves below show
the transistors as points and the model as lines, from the same run.

.. image:: frequency.png

``make study`` runs a charge-pump PLL around the model fitted at tt in
every band (50 MHz reference, divide by 16, 50 uA pump, second-order
filter), a run of 4 us that is too long for the transistors. From the
model card of the run named under Performance (``tclsh
bench/model_study.tcl`` on that run's tt folder):

=====  ===============  ============
Band   Control at lock  Lock time
=====  ===============  ============
0      0.8293 V         1.62 us
1      0.6717 V         0.90 us
2      0.5330 V         0.92 us
3      0.4215 V         1.50 us
=====  ===============  ============

Performance
-----------

The figures below come from one run of ``signoff run
signoff/bail.toml`` (signoff 1.6c) on the design of this release, which
took 1995 s on 8 cores and ended SIGNOFF PASS, and the top's and the
leaves' from ``signoff run`` on their own configurations, each SIGNOFF
PASS on the same design. Every row
simulates the four leaves from their extracted layout; the fixtures'
kit inverters are schematics. Corners are tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C). The range rows show the
worse temperature end of each corner, and rows with several points show
their worst value or their span.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - osc_tt, frequency at 0.6 V, band 1
     - 700 to 900 MHz
     - 712.8
     -  
     -  
     - extracted
   * - swing at clk
     - at least 90 %
     - 105.0
     - 108.1
     - 103.6
     - extracted
   * - range_low, f(0.3 V) in the covering band
     - at most 500 MHz
     - 389.4
     - 402.7
     - 379.8
     - extracted
   * - range_high, f(0.9 V) in the covering band
     - at least 1000 MHz
     - 1196.8
     - 1234.8
     - 1184.0
     - extracted
   * - kvco, every 0.1 V step
     - 0.7 to 2.2 GHz/V
     - 1.296 to 1.482
     - 1.313 to 1.543
     - 1.277 to 1.504
     - extracted
   * - supply, 1.08 to 1.32 V, every band
     - at most 15 %
     - 1.35
     - 0.91
     - 1.75
     - extracted
   * - jitter, 64 periods, aggressor running 40 ns before, own-pin tie
     - at most 15 ps
     - 0.46 to 3.18
     - 4.03 to 5.87
     - 2.13 to 3.11
     - extracted
   * - jitter_stretch
     - at most 8 ps
     - 3.18
     - 5.87
     - 3.11
     - extracted
   * - jitter_floor (own row)
     - at most 1.5 ps
     - 0.174
     - 0.172
     - 0.247
     - extracted
   * - jitter_drift (own row)
     - at most 0.3 ps
     - 0.154
     - 0.149
     - 0.206
     - extracted
   * - ring_symmetry
     - at most 5 %
     - 4.27
     - 3.17
     - 4.55
     - extracted
   * - startup, both temperature ends, re-enables included
     - at most 50 ns
     - 42.44
     - 47.51
     - 30.60
     - extracted
   * - ref_start
     - 0.95 to 1.05
     - 1.000
     - 1.000
     - 1.000
     - extracted
   * - loop_pm
     - at least 45 deg
     - 55.42
     - 62.69
     - 48.56
     - extracted
   * - power at 800 MHz
     - at most 1.6 mW
     - 1.422
     -  
     -  
     - extracted
   * - f_mismatch, mean and 3 sigma of 40 samples
     - 740 to 860 MHz
     - 783.7 to 813.8
     -  
     -  
     - extracted
   * - model, worst of 20 points
     - at most 3 %
     - 0.941
     - 1.241
     - 0.539
     - model against extracted
   * - disable_pulse (own row)
     - at least 40 %
     - 47.80
     - 46.79
     - 47.61
     - extracted
   * - disable_stop (own row), clk ends low
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - disable_current (own row)
     - at most 3 uA
     - 1.227
     - 0.909
     - 2.519
     - extracted
   * - vp_injection (own row), vdd - vp per 15 mV of vsub
     - at most 0.2 mV
     - 0.0034
     - 0.0031
     - 0.0036
     - extracted

Each jitter window of 64 periods opens at least 198 ns after en rises:
the quiet window of the floor and drift rows at 198 ns, and each
aggressor window 40 ns after its aggressor starts and 240 ns or more
after en (the jitter bench of the same run). Periods taken from 40 ns
after enable still hold the last of the start-up's drift (Design review,
case 13).
