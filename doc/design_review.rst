Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second set of cases was found later by
reading the plan again. Each case below is one that could be shown with a
failing example. The last column names the run that covers it and what that
run printed. Runs named ``signoff run`` are the whole sign-off run of
``signoff/bail.toml``; the others are ``signoff sim signoff/bail.toml BENCH
--corner CORNER`` as stated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and what it printed
   * - 1
     - The nominal string was the slowest band, so at -20 C no band reached down to 500 MHz.
     - blocks range_low
     - Band 1 is nominal; one band is slower and two faster (2.56, 2.0, 1.56 and 1.22 kOhm).
     - ``signoff run``, range at both temperature ends: a covering band at every corner and end, f(0.3 V) 386.3 to 445.4 MHz, margin 12.3 to 28.4 %.
   * - 2
     - The unstarved part of the period narrowed each band below the band step.
     - blocks range_low, range_high
     - The ring feeds all stages from one rail with a bleed resistor, so f(0.9 V) / f(0.3 V) is 3.0 to 3.3 in the covering band. The falling edge is not starved by a current source. It is the NMOS pull-down, driven by an input that rises at the starved rate and only to the rail, so its delay follows the current almost as the rising delay does and the unstarved part stays small.
     - ``signoff run``, range: f(0.3 V) and f(0.9 V) of every band printed as point lines; f(0.9 V) 1261.7 to 1340.0 MHz in the covering band. ``signoff sim signoff/bail.toml edges --corner tt`` (band 1, n2 to n3 at half the rail): falling delay 270.6, 125.4 and 83.2 ps against rising 296.4, 133.7 and 87.6 ps at 0.3, 0.6 and 0.9 V, with the rail at 0.64, 0.74 and 0.81 V; 10 to 90 % transitions 98.3 ps falling and 147.1 ps rising at 0.6 V, 69.4 and 98.5 ps at 0.9 V.
   * - 3
     - The amplifier output stopped at vdd - 0.4 V, so at ff, 85 C, band 0, 0.3 V the loop railed.
     - blocks range_low, kvco, loop_pm
     - The second stage is a PMOS common source with a degenerated NMOS sink, and reaches within 0.28 V of vdd.
     - ``signoff sim signoff/bail.toml headroom --corner ff_hot`` on the extracted V-to-I: string top within 0.24 mV of vctrl, vdd - vp 0.277 V at band 0, 0.3 V. At ss_cold vdd - vp is at most 0.548 V.
   * - 4
     - The mirror's gate charge could not be slewed in time, and start-up and phase margin could not both hold.
     - blocks startup or loop_pm
     - A start pulse diode-connects the pass device at enable, and a boost window of about 12 ns quadruples the amplifier's tails while the Miller capacitor slews.
     - ``signoff run``, startup at both temperature ends: worst t_osc 42.44 ns at tt, 47.51 ns at ss_cold (band 0, 0.3 V, -20 C) and 30.60 ns at ff_hot; vp settles within 3 mV in 40.7 ns or less at ss_cold and -20 C, 53.1 ns at 85 C. ``signoff run``, loop: least margin 48.56 deg (ff_hot, band 0, 0.6 V) over each corner's 52 points.
   * - 5
     - A loop bench at three control points missed the worst margin where both input pairs conduct.
     - hides a loop_pm miss
     - The loop bench steps vctrl by 0.05 V from 0.3 to 0.9 V in every band.
     - ``signoff sim signoff/bail.toml loop`` at each corner: the least margin over 52 points is 59.97 deg at tt, 64.31 deg at ss_cold and 54.69 deg at ff_hot.
   * - 6
     - A model joined through a fixed 4:1 mirror errs by up to 8 % in frequency.
     - blocks model
     - The model will join the two block curves at vp. Not built yet.
     - None yet; the model is on the pending list.
   * - 7
     - A slave wide enough for the headroom put more capacitance on its drain than the stage load, so the rising edge was not starved.
     - blocks kvco, range
     - All slave drains share one rail decoupled by 1 pF, so no drain charge reaches a stage output.
     - ``signoff sim signoff/bail.toml ring_sweep --corner ss_cold``: f 243.8, 458.2, 693.8, 903.9, 1266.2, 1549.5 and 1727.1 MHz at 30, 50, 75, 100, 150, 200 and 250 uA per slave; no frequency below 60 ns at 20 uA (stopped, or under 110 MHz). 30 ps after a ring node leaves 0.02 V it has risen to 0.068 V at 30 uA and 0.474 V at 250 uA, roughly in proportion to the current, so the edge starts starved and shows no step.
   * - 8
     - NMOS bodies behind the ring resistance saw only part of the bounce.
     - jitter proves nothing
     - vsub is the substrate node and the ring resistance runs from vsub to the guard ring's tie.
     - ``signoff run``, jitter: vsub - vss 618 to 740 mV. ``signoff sim signoff/bail.toml jitter --corner tt`` with one aggressor delay: 175.6 ps (clean tie), 204.6 ps (dirty), 176.7 ps (separate) at 674.8 Ohm; 14.4 ps (clean) and 79.4 ps (separate) at 0 Ohm; 192.1 ps at 1 kOhm. The ties at ss_cold and ff_hot were not run.
   * - 9
     - The package loop rang at 142 MHz with a Q near 2.9.
     - costs jitter margin
     - 24 MOS capacitors of 12.5 pF with a 4 Ohm rppd in the bench's package model.
     - ``signoff run``, jitter: resonance 87.9, 90.0 and 85.9 MHz with Q 1.32, 1.21 and 1.44 at tt, ss_cold and ff_hot.
   * - 10
     - vp followed vdd only through gate capacitance, so the jitter budget summed over 15 ps.
     - blocks jitter at the extremes
     - vp is decoupled to vdd by 1.9 pF. The 98 % tracking is not reached above 10 MHz.
     - ``signoff sim signoff/bail.toml tracking --corner ss_cold``: 99.5 to 103.4 % at 10 MHz, 93.4 to 95.2 % at 100 MHz, 92.4 to 95.7 % at 1 GHz. ``signoff run``, jitter: vdd - vp bounce 3.2 to 4.2 mV. With one path opened at a time at tt (one aggressor delay): no substrate injection 1.36 ps, no well capacitance 173.1 ps, against 187.6 ps with both (these three before the 55 ns measurement windows; the search point moved by 0.3 mV since).
   * - 11
     - One outer guard ring leaves NMOS devices over 20 um from a tap (latch-up rule LU.b).
     - blocks drc
     - Every NMOS sits in an isolation box with vss taps inside it, within 20 um of a tap. The top's guard ring is filled with p+ bands on vsub in every gap between the leaves, and fingers at 20 um pitch cross the empty corners; substrate.tcl counts every tap of the drawn top.
     - ``signoff run signoff/bail_top.toml``, DRC in the kit's KLayout deck (which holds LU.b), and each leaf's own configuration.
   * - 12
     - The kit's PMOS model reads a much higher threshold for one wide finger.
     - costs accuracy of every wide PMOS
     - Every PMOS finger is 10 um or less.
     - ``signoff sim signoff/bail.toml finger --corner tt``: one 40 um finger carries 8.8 uA against 119.7 uA for four 10 um fingers at the same bias.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and what it printed
   * - 1
     - The 50 MHz aggressor is exactly 16 ring periods, so one run samples one alignment only.
     - hides a jitter miss
     - Fixed. The jitter bench runs four aggressor delays over one 1.25 ns ring period and prints each, and ``make phases`` runs sixteen.
     - ``signoff run``, jitter at tt: 221.3, 133.2, 205.5 and 27.1 ps at delays of 0, 0.31, 0.63 and 0.94 ns, so the alignment matters as the case says.
   * - 2
     - Slaves wide enough for the headroom carry more drain capacitance than the stage load.
     - blocks kvco, range
     - Fixed by the shared slave drain that the case suggests, with a bleed resistor that restores the linearity the shared rail loses.
     - As case 7 above; ``signoff run``, range and kvco met at every corner and end.
   * - 3
     - Substrate bounce reaches vp through the amplifier's NMOS body.
     - costs jitter margin
     - Fixed. Every NMOS body, the amplifier's included, now sits on vss in an isolated p-well, so the substrate reaches vp only through the n-well and isolation junctions onto vdd. The tracking bench drives vsub through the substrate model, and the project's own row vp_injection (at most 0.2 mV) is met.
     - Before the isolation, ``signoff sim signoff/bail.toml tracking --corner ss_cold`` read 0.18 to 0.256 mV at 50 MHz. With the substrate model in its path, ``signoff sim signoff/bail.toml tracking`` reads at most 0.00052, 0.00075 and 0.00096 mV at ss_cold, tt and ff_hot, and 0.0029 mV at tt with the buffer's enable in the bench.

Third review: isolated wells
----------------------------

The first circuit kept its NMOS bodies on the substrate and read 196 to
288 ps. Every NMOS and poly resistor body now sits on vss in an isolated
p-well, the guard ring has a pin of its own, the start-up timers are
discharged while disabled and the buffer has an enable. Cases 13 to 17 were
found by reading the revised plan. Cases 18 and 19 were found on the first
circuit's enable and disable.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and what it printed
   * - 13
     - The 64 periods began 40 ns after enable, while the period at ss_cold still fell from 1261.5 ps at 42 ns to 1247.6 ps at 124 ns.
     - blocks jitter at ss_cold
     - Two causes were found. At ss_cold the amplifier's steering divider settled through 29 kOhm onto its gates after enable, and now draws 37 uA so it settles within 30 ns. At tt and ff_hot the input pairs take their channel charge from vctrl when their tails switch on, about 1 mV on the loop filter's 10 pF, which returns through its 10 kOhm in about 100 ns. That charge is not removed, because the pairs cannot switch on without it. The jitter bench therefore opens its quiet window 200 ns after enable and starts the aggressor after it, and prints the drift of the quiet window as a row.
     - ``signoff sim signoff/bail.toml vpstep --corner tt,ss_cold,ff_hot`` prints the drift of 64 periods after enable: +1.51, +0.35 and +0.21 ps from 40, 80 and 120 ns at tt, -6.53, -0.07 and +0.11 ps at ss_cold, +2.88, +0.65 and +0.33 ps at ff_hot (before the vp step left the tracking bench it read -7.66, -0.12 and +0.13 ps at ss_cold). The jitter bench (``BAIL_JOBS=3 signoff sim signoff/bail.toml jitter``) reads a quiet drift of 0.117 ps at tt and 0.163 ps at ff_hot on the first drawn cells, and 0.102 ps at tt on the shielded ones, against 0.3 ps.
   * - 14
     - The budget's lines did not share one set of sensitivities, so 10 mV of vdd - vss at the supply resonance was worth up to 11.9 ps.
     - hides a jitter miss
     - The budget is redone at the worst corner from one set: 0.2 mV held on vdd - vp from every path, 0.5 mV on vctrl and a 1.5 ps floor, 6.1 ps in all.
     - The jitter bench prints the lines for every record. On the first drawn cells at tt (``BAIL_JOBS=3 signoff sim signoff/bail.toml jitter --corner tt``) vdd - vp reads 0.006 to 0.020 mV, vdd - vss at most 0.79 mV and vctrl - vss at most 0.15 mV. Over the tie runs on the schematics (Jitter attempts, Isolated wells) vdd - vp is at most 0.070 mV and vctrl - vss at most 0.224 mV, inside the 0.2 and 0.5 mV lines.
   * - 15
     - The bench could not measure the budget, because vctrl was not saved, the quiet run's bounce was discarded and raw peak-to-peak bounce overstates an offset held for a period.
     - the budget can neither pass nor fail
     - The jitter bench saves vctrl and prints, for the quiet window and each aggressor window, the spread of one-period averages of vdd - vp, vdd - vss and vctrl - vss. The vpstep bench steps vp by 1 mV while the ring runs.
     - ``signoff sim signoff/bail.toml vpstep --corner tt,ss_cold,ff_hot`` on the drawn ring and buffer, with the ring run from the buffer's latched enable: 21.6 ps per mV at tt, 22.6 at ss_cold and 19.4 at ff_hot, against the 18 ps per mV of the plan.
   * - 16
     - en is asynchronous to the ring, so forcing the buffer's input to a rail on disable can leave a runt or a full extra edge on clk.
     - a runt reaches the divider
     - The buffer takes en in a master latch open during clk's high phase and passes it to a second latch open only while clk is low, whose output (run) drives a NAND in the third stage, so run can fall only at the start of a low phase and clk can only be held low while it already is. The ring stops on run. A single latch open in the low phase took its decision just before clk rose and cut one pulse to 13.4 % at ff_hot on the extracted circuit (Design failures).
     - ``signoff sim signoff/bail.toml disable --corner tt``, ``ss_cold`` and ``ff_hot`` on the extracted circuit with the master latch: narrowest pulse 47.77, 46.72 and 47.58 % of a period, clk ends low at all eight phases. At ff_hot a scan in steps of 0.02 period reads 51.2 to 51.6 %, and a scan in steps of 0.0005 period round the new decision point shows no runt.
   * - 17
     - The first circuit took 116 CPU minutes, 15 minutes on 8 cores, with the jitter bench's search, quiet run and four delays in one serial job, before extraction and the longer window were added.
     - a time-out fails CI
     - Every bench runs its independent points as one-thread simulations side by side. The jitter bench takes its quiet window and two aggressor windows from one record and the other two from a second record simulated beside it, so that its longest run is 552 ns and not 792 ns. ``.ci/run`` prints its time at every landing.
     - ``.ci/run`` on fresh clones with an empty HOME of the same design: 2089 s on commit 2ba3442 (the whole VCO's rows 1645 s, its faults 302 s) and 1759 s on commit 44d0af5 (rows 1364 s, faults 273 s), so the host's speed moves the time across the 30 minute mark; a whole-VCO deck run alone took 26 to 38 s within minutes. On commit 4d32378, with the jitter bench in two records: 1544 s on 8 cores, of which the whole VCO's rows took 1183 s and its faults 242 s; the jitter bench took about 615 s at each corner and ended about 330 s before the last row. Before, on a fresh clone of commit 76c668f with an empty HOME, with every leaf drawn, the model bench and both planted circuit faults in the whole VCO's sign-off,: 1721 s on 8 cores, of which the whole VCO's rows took 1287 s and its faults 296 s. Running the six configurations side by side (on commit ee128d5) took 1799 s, because the leaves' runs slowed the whole VCO's rows by more than they saved, so they run one after another. The same serial run on commit b64e125 then took 1860 s (the whole VCO's rows 1455 s), so the run time varies by about 8 % between runs on this machine and sits at the 30 minute mark. On commit 1a164a4, before the V-to-I, the top and the model joined: 1072 s, the whole VCO's sign-off 997 s of it. Before the merged extraction, on commit 1f45bac: 1692 s on 8 cores, of which the whole VCO's sign-off took 1617 s and its planted fault 29 s. With one record, the jitter bench was the longest serial job (about 1070 s of the run at each corner, with every core shared).
   * - 18
     - The start pulse and the boost window are RC timers that nothing discharged while en was low. At ss_cold, band 0, 0.3 V, en low for 10 ns gave a second start of 71.1 ns with no boost.
     - blocks startup after a short disable
     - The timer capacitors are emptied by NMOS switches while en is low, the reference's start node is set and vp is pulled to vdd, so a re-enable starts as the first enable does. The startup bench re-enables after en was low for 5 and 20 ns at every point.
     - ``signoff sim signoff/bail.toml startup`` at each corner on the schematics: worst 33.41 ns at tt, 45.20 ns at ss_cold and 27.70 ns at ff_hot, re-enables included; without any reset the re-enables took 65.3 to 92.1 ns at ss_cold. On the drawn ring and buffer at ss_cold: 16.2 to 46.9 ns.
   * - 19
     - The buffer kept its self-bias when en was low, so clk rose 7.4 ns after en fell and the VCO drew 22.7 uA disabled at tt.
     - a false edge and a disabled current
     - While run is low the buffer's self-bias path is opened by a transmission gate and its input is held at vss. The disable bench drops en at eight phases of one period.
     - The disable bench reads 0.634, 0.509 and 1.636 uA at tt, ss_cold and ff_hot from 90 to 100 ns after en falls (the project's own row, at most 3 uA), and 0.61 uA on the drawn buffer at tt. The first buffer drew 23.4 uA on the same bench at tt.
   * - 20
     - At power-up with en low, the buffer's master latch may start set. m = en + m.o1 then holds, run stays high, the buffer rests self-biased at its trip point with o1 at mid level, and nothing clears m until en has been high once.
     - a disabled current from power-up; open
     - Not built. A PMOS leaker from vdd to mb, gated by en (0.3 um by 0.3 um), makes holding m need o1 above about 0.7 of vdd, so that m clears from the mid level at every corner; on the extracted circuit it kept the disable bench's narrowest pulse at 46.72 % or more in scans of 50 phases at ss_cold and ff_hot. It also made the start-up at ss_cold, band 0, 0.3 V, enabled again after 5 ns low, take 51.39 ns against 49.02 ns (``signoff sim signoff/bail.toml startup --corner ss_cold``), over the 50 ns row, because the buffer then restarts from its grounded input, so it waits on a faster start-up.
     - ``signoff sim signoff/bail.toml poweron --corner tt,ss_cold,ff_hot`` (``make review``) on the extracted circuit, latch started set: 124.65, 16.35 and 383.7 uA with en low; started clear: 1.25, 0.90 and 2.48 uA. With the leaker: 1.25, 0.90 and 2.48 uA in both states.
   * - 21
     - At ss, 85 C the boost overshot the string top and its end disturbed the reference: 60.33 ns.
     - blocks startup
     - n1 held on the top at start; own boost diodes, faded gates; smaller bias units.
     - ``signoff run``: 47.51 ns.
