Design failures
===============

Each entry records a failure met while the VCO was designed, its cause and
the fix that was made.

Ring stages fed from one rail by a bare current
-----------------------------------------------

Five inverters fed from one rail by a current source ran with f close to
I^0.68 at tt (1059 to 2241 MHz for 100 to 300 uA). The rail voltage rises
with the current, so the charge moved per cycle rises too. A band then
covers less than the 2:1 span between 500 MHz and 1 GHz for a 3:1 current
span. The fix is a bleed resistor (rppd, 9.8 kOhm) from the rail to vss in
``bail_ring``. It takes a current close to rail/R out of the ring current,
which straightens f against the slave current to a ratio of 2.84 to 3.06
over 0.3 to 0.9 V in band 1 at the three corners.

One starving slave for each inverter
------------------------------------

With a slave of W = 10 um in each stage and an inverter NMOS of 0.5 um, the
ring reached only 270 to 310 MHz at 70 to 250 uA at tt. The inverter PMOS
stays on while the slow starved input crosses the middle, so the NMOS must
sink more than the slave current before the output can fall, and the trip
point moves up with the current. Wider NMOS devices reached only 480 MHz at
200 uA, because of their gate and Miller load. A slave wide enough for the
headroom at ss_cold has about 78 fF on its drain, more than the stage load,
and a cascode that keeps it off the output has no headroom at 1.08 V. The
fix is the shared rail above, where every slave drain sits on one node
decoupled by a 1 pF MIM, so no drain charge jumps onto a stage output.

Pass device not built from the slave unit
-----------------------------------------

The first whole-circuit run oscillated at 3.0 GHz at tt. The pass device
was four copies of a provisional 20 um unit while the ring used 140 um
slaves, so the slaves carried seven times the intended current. The pass
device is now four copies of the slave unit (W 140 um, L 0.5 um, 14
fingers), and the Miller capacitor was raised from 4.4 pF to 7.8 pF for
the larger gate load on vp.

Decoupling capacitors with the gate on the wrong pin
----------------------------------------------------

The on-chip decoupling of the jitter bench first read a resonance of
1.5 GHz with a Q of 8.8. The MOS capacitors had vdd on their drain and
the damping node on their gate, so only overlap capacitance was seen. With
the gate on vdd and source and drain on the damping resistor, 24 devices of
12.5 pF put the resonance at 88 MHz with a Q of 1.3 at tt.

Loop bench with a running ring
------------------------------

The loop bench first loaded the V-to-I converter with a running ring. At
ss_cold in band 2 at 0.75 V the operating point failed in every stepping
method and ngspice fell back to a transient operating point that did not
finish. A running ring has only a metastable operating point. The ring is
now held still by its own enable in the loop and tracking benches, which
leaves its slaves in saturation and keeps their gate load, and a 1 TOhm
shunt on every node lets source stepping converge.

Range points below the record
-----------------------------

The first range bench measured ten periods after 30 ns in a 70 ns record,
so band 0 at 0.3 V and 85 C, which runs below 275 MHz, read as stopped
and the band was dropped from the choice with a false message. The bench
now simulates the ends of every band first, measures from two rising edges
after 30 ns in a 60 ns record, and reports a point without a frequency as
one that stopped or ran below what the record resolves.

Start-up at ss_cold
-------------------

With a boost window of about 8 ns, the first period within 5% of the
settled one came 51.3 ns after enable at ss_cold in band 0 at 0.9 V. vp
undershot by 30 mV after the boost ended and recovered at the unboosted
slew rate of the 7.8 pF Miller capacitor. A 24 ns window left an offset
step at its end that was worse at the other points. The window is now
about 12 ns (CDL2 17 um square), which gives 43.0 ns at ss_cold; the
attempts are listed in the start-up attempts.

Frequency read before start-up was over
---------------------------------------

The range, supply, osc and mismatch benches first measured from 30 ns
after the start of the run, while start-up may take up to 50 ns at a slow
corner. Lengthening the V-to-I boost window moved f(0.9 V) at ss_cold and
85 C from 1168.2 to 1263.1 MHz, which showed that the earlier figure was
read on a frequency still settling. Every frequency, swing, power and
symmetry figure is now taken after 55 ns, and the 800 MHz search after
50 ns.

Wire load of the first drawn ring and buffer
--------------------------------------------

The first drawn ring had a vss shield 0.3 um from each side of every stage
wire. Extraction gave about 8.3 fF from each stage node to vss, of which
about 3.4 fF came from the shields, against the 2 fF that the schematic had
estimated. The shields were replaced by two vss tracks at the ends of a set
of tracks 1.5 um apart, which brought the node to vss down to 4.6 to 5.3 fF.

The first drawn buffer placed the enable latch between the second stage and
the output stage, so the input node g and the first stage's output o1 ran on
tracks of about 22 um, 0.35 um from their neighbours. The extracted buffer
then brought clk only to 49% of the supply at ss_cold, with o1 swinging
between 0.28 and 0.83 V, while the schematic reached 109%. The slots were
reordered to keep g and o1 short, and the tracks were set 1 um apart, which
gives 106% at ss_cold.

Buffer biased and free-running while disabled
---------------------------------------------

The first buffer had no enable. When en fell, the ring's own pull-down
forced its output node low at once, and the buffer's AC-coupled input then
drifted back to the trip point through the 100 kOhm self-bias resistor. On
the disable bench (``signoff sim signoff/bail.toml disable --corner tt``)
that design gave a clk pulse of 35.5 % of a period when en fell in the high
phase, clk did not end low at any of the eight phases, and the VCO drew
23.4 uA 90 ns after en fell. en is asynchronous to the ring, so any stop
that acts on en directly can cut a pulse short. The buffer now passes en
through a latch that is open only while clk is low, and its third stage
is a NAND gate with the latched enable (run), so clk can only be held low
when it already is. The ring stops on run instead of en, and while run is
low a transmission gate opens the self-bias path and the input is held at
vss, so the first stage draws no current. The same bench now reads a
narrowest pulse of 47.5 to 49.2 % and clk ending low at every phase at the
three corners.

Quiet drift read while the control pin settled
-----------------------------------------------

The jitter bench first took its 64 periods 42 ns after enable, while the
period was still settling at the slow corner. With the VCO settling for
100 ns before the aggressor starts, the quiet drift (last eight periods
less the first eight) still read 0.301 ps at ff_hot against 0.3 ps
(``tclsh bench/ties.tcl signoff/bail.toml``, tie 2). The period follows
vctrl, which recovers from a charge put on it at enable through the
control pin's 10 kOhm and 10 pF, with a time constant near 90 ns. The
bench now settles for 160 ns, which gives a drift of 0.142 ps at ff_hot
(``signoff sim signoff/bail.toml jitter --corner ff_hot``).

Re-enable after a short disable
-------------------------------

The start pulse and the boost window are RC timers (RDL1 with CDL1, RDL2
with CDL2) whose capacitors emptied only back through their 31 kOhm rppd
when en fell. The reference's start node was recharged only by its weak
pull-up of about 0.1 uA, so after a short disable the reference got no
start-up kick, and vp returned to vdd through a 2 um PMOS with a time
constant of about 11 ns. At ss_cold a re-enable after 5 ns low took 65.3
to 73.5 ns to a settled clock and one after 20 ns low up to 92.1 ns,
against 43.0 ns for the first enable (``signoff sim signoff/bail.toml
startup --corner ss_cold`` with the re-enables added, before the fix).
Discharging the timers alone still left 76.0 ns. The fix has three parts,
all active only while en is low: NMOS devices across CDL1 (1 um) and CDL2
(2 um) gated by the inverted enable, a PMOS that sets the reference's
start node, and a 20 um PMOS in 2 um fingers in place of the 2 um one on
vp. The same run then gave 25.5 to 45.2 ns for the re-enables and 15.6 to
43.5 ns for the first enables.

Period drift after enable at ss_cold
------------------------------------

At ss_cold in band 1 at 0.67 V (about 793 MHz) the period fell by 9.2 ps
over the 64 periods from 40 ns after the start of the run, with en
asserted at 2 ns, and by 0.36 ps over the 64 periods from 80 ns. These
figures, and the ones below without a command, come from a deck run by
hand at ss_cold that places the VCO in the osc bench's surroundings and
records it to 210 ns. The input pairs' gate charge does reach vctrl at
enable (about 1 mV, which the loop filter's 10 kOhm and 10 pF return over
100 ns), but with vctrl held stiff the drift from 40 ns was still 9.7 ps.
Most of it came from the string top, which trailed vctrl by 4.8 mV at
45 ns and crept to its final 0.3 mV offset over the next 80 ns. The slow
part followed the steering point vm of the complementary input stage,
which rose to vdd while disabled and settled through the 29 kOhm divider
onto about 0.45 pF of steering gates, a 13 ns time constant. The divider
now draws 37 uA (rppd 2 um wide), and vm settles within 30 ns. The
tracking bench prints the drift of 64 periods from 40, 80 and 120 ns at
the 800 MHz control in band 1. ``signoff sim signoff/bail.toml tracking
--corner ss_cold`` gives -7.66, -0.12 and +0.13 ps. At tt the same
command gives +1.41, +0.42 and +0.26 ps and at ff_hot +3.33, +0.78 and
+0.43 ps. There the kick on vctrl dominates, since with vctrl held stiff
the hand-run deck at tt read +0.04 ps from 80 ns against +0.42 ps, and
it is not fixed yet.

Operating point stalled by a wide pull-up
-----------------------------------------

With the vp pull-up drawn as 20 um in two 10 um fingers, the operating
point of the tracking bench at ss_cold in band 3 at 0.9 V, and of the
loop bench at ss, 1.32 V and -20 C in band 3 at 0.8 V, failed in every
stepping method and fell back to a transient operating point that ran for
many minutes. The same width in ten 2 um fingers, or a 2 um device,
converged in a few seconds in both, so the pull-up is now drawn in 2 um
fingers.

At ss with bcs passives, 1.08 V and -20 C the loop bench's operating point
still failed in band 1 at 0.8 V. A nodeset of the pass device's gate at
vdd - 0.5 V lets it converge to the point that a 2 um pull-up gives
(string top 0.8003 V), and the bench now carries that nodeset.

Loop bench operating point at the slow corners
----------------------------------------------

The loop bench found a fresh operating point at each of its 52 control
points, and at ss with -20 C that search failed at single points
(ngspice's transient operating point ended with 'timestep too small'). A
seed of the pass device's gate mended band 1 at 0.8 V at ss with bcs
passives and 1.08 V, then band 1 at 0.4 V failed at ss and 1.32 V; seeds
of the gate and the amplifier's output at vdd - 0.45 V, or of the output
alone, failed at ss_cold in band 3 at 0.65 V with the drawn ring as load.
The bench now resets the circuit once for each band, at 0.3 V, and steps
the control source with ``alter``, so every point starts from the last
one's operating point. Band 3 at 0.65 V at ss_cold still found no
operating point from any start within a reltol of 1e-4. It converged at
1e-3, with crossover frequencies equal to five digits at the points that
converged both ways, so the loop bench sets reltol to 1e-3.

Signal wiring coupled to the substrate
--------------------------------------

With the first drawn ring and buffer, the jitter row read 6.2 to 16.8 ps at
tt and 19.9 ps at ff_hot (``BAIL_JOBS=3 signoff sim signoff/bail.toml
jitter``), against 0.7 to 1.8 ps on the schematics, while the one-period
budget lines stayed small. ``signoff extract`` had put signal wiring on
vsub: 5.08 fF on the rail (CR lay over bare substrate), 0.57 fF on vp,
0.82 fF on f and 0.58 fF on g, the buffer's AC-coupled input. The boxes
covered only the NMOS and the resistors, and the MIMs and the wires that
left a box lay over bare substrate. Extending the boxes under the whole
cell cut these figures only by a third to a half. Magic also counts a
wire's fringe as capacitance to the substrate wherever it finds no
conductor within its 8 um side halo, even over a well. The boxes now take
the whole cell below the PMOS n-well, the wells reach 8 um beyond every
signal shape, and a supply fill on Metal1 to TopMetal1 faces the edges of
every signal wire (see Layout). CR was moved down to
fit a vss TopMetal1 strip between it and the stage plates. The rail now has
0.47 fF to vsub, vp 0.33 fF, g 0.047 fF and f 0.019 fF, and the jitter row
reads 0.69 to 2.46 ps at tt (``BAIL_JOBS=3 signoff sim signoff/bail.toml
jitter --corner tt``).

Buffer too slow for the fastest ring
------------------------------------

At ss_cold in band 3 at 0.9 V the ring runs above 1.3 GHz. The schematic
buffer followed it, but the extracted one, with 81 fF of wiring on a first
stage of MP1 1 um and MN1 0.5 um at 0.2 um and a second of MP2 1 um and MN2
0.7 um, did not, and clk stayed low from about 15 ns on (``signoff sim
signoff/bail.toml startup --corner ss_cold``). The fill then added about
4 fF on g and 2 fF on o1, and the buffer alone no longer swung at 800 MHz
at ss_cold (36 % in ``signoff run signoff/bail_buf.toml``). The first stage
is now MP1 6 um and MN1 3 um and the second MP2 3 um and MN2 2 um, all at
0.13 um. The buf_alone deck, run by hand on the extracted netlist with its
0 to 0.7 V input at 1.8 GHz, gives a clk swing of 107.7 % at ss_cold, and
with 0 to 0.75 V at 2.5 GHz 104.4 % at ff_hot. With the input held at
0.35 V the same deck draws 121 uA at tt, against 23 uA before, nearly all
of it the first stage's class-A current. The startup bench at ss_cold
passes (16.2 to 46.9 ns), and in band 3 at 0.9 V clk swings from -0.04 to
1.13 V at 1522 MHz over the last 20 ns of the record. The larger gate and
wire capacitance on g loads the ring's out node through CC, and
ring_symmetry then read 6.07 % at tt against 5 % (``signoff sim
signoff/bail.toml symmetry --corner tt``).

Ring stage loads below the wider buffer's input
-----------------------------------------------

The CD capacitors on n2 to n5 stand for the buffer's input on out, so that
every stage carries the same load. After the buffer's first stage was
widened, the stage that drives out and the one that out drives were the
slow ones, and ring_symmetry read 6.07 % at tt. CD at 2.35 um square failed
TM1.b in the kit's deck against the vss TopMetal1 strip below it, and CD at
2.69 by 2.05 um (the same area) gave 5.20 % at tt, with stage delays of
258.3, 247.3, 245.3, 245.6 and 253.3 ps. CD is now 3.3 by 2.05 um, and
ring_symmetry reads 4.35 % at tt and 4.59 % at ff_hot (``signoff sim
signoff/bail.toml symmetry --corner tt`` and ``--corner ff_hot``). The
margin is thin, because out's slower edge still slows the stage that it
drives.

Sign-off over its time
----------------------

The first CI run of the drawn design took 2587 s and failed. The supply
bench at ss_cold did not finish within the 30 minutes that a run may
take: it was one deck of twenty whole-VCO runs of 75 ns, one after the
other, and the extracted ring carries its 74 slave fingers and the
buffer its folded stages as separate devices, so a whole-VCO run costs
about half as much again as on the schematics (37 s against 25 s for
75 ns at tt). Every other bench also ran its points in series, and the
jitter bench simulated its first 160 ns once for each of its five
records.

The benches now run their independent points side by side
(``vco::run_all`` in ``bench/vco.tcl``): supply and startup became
command benches, range simulates the ends of bands 1 and 2 first and an
outer band only where it could have more margin, and the disable phases
run together. The 800 MHz search starts from 0.5 and 0.85 V at once and
steps by Illinois regula falsi (three runs at tt, against five). The
jitter bench takes its quiet window and its four aggressor windows from
one record, with the aggressor's pulse train shifted by each delay
between windows. The startup bench holds its first enable and both
re-enables in one record for each point. The symmetry bench steps at
5 ps, which reads the spread within 0.01 points of 2 ps at tt. The
vp step left the tracking bench for a bench of its own (vpstep, run by
``make review``), and the package's 24 MOS capacitors are one device of
multiplier 24. The simulations use the KLU solver, about a sixth faster
than Sparse on the whole VCO with the frequency within 5 ppm.

KLU in its turn failed the sign-off run at ss_cold: the loop deck found
no operating point ("timestep too small"), and the tracking deck at
band 3 above 0.3 V never finished within the run's 30 minutes. The same
decks with Sparse converge at once (loop 64.49 degrees at ss_cold from
``signoff sim signoff/bail.toml loop --corner ss_cold``; tracking met
there). The loop and tracking decks now set ``.option sparse``, which
overrides the configuration's solver for them alone, and the tracking
bench runs its points side by side.

With Sparse, the tracking run at ss_cold in band 0 at 0.9 V still spent
about 160 s on its operating point, through failed gmin and source
stepping and a transient fallback, and it was the last job of the
sign-off (278 s of the run). At reltol 1e-3 the same point converges in
4 s, and every AC figure of the bench moves by less than 1e-4 of itself
at all three corners, so the tracking decks set that tolerance as the
loop deck does. The planted layout fault moved from the whole VCO's
symmetry bench, which ran the 800 MHz search and an 80 ns record at
every corner (159 s for both faults), to the ring's own configuration,
where the ring alone shows it in 40 ns. ``.ci/run`` on a fresh clone of
commit 1f45bac then took 1692 s.

With every leaf drawn and the model bench in the sign-off, ``.ci/run``
took 1721 s on commit 76c668f and 1860 s on commit b64e125, at the 30
minute mark. The jitter bench then ran its quiet window and four aggressor
windows in one record of 792 ns at 5 ps steps, the longest serial
simulation of the run, which shared the cores with every other bench for
most of its time (about 1070 s at each corner). The bench now splits its
windows between two records simulated at once, the second starting its
aggressor at the end of the settle: at ss_cold alone it took 343 s
against 469 s, for 98 s more CPU, with the worst delay at the same
4.909 ps (``signoff sim signoff/bail.toml jitter --corner ss_cold``), and
``.ci/run`` on commit 4d32378 took 1544 s. The same work took 1759 s and
2089 s in two later runs (commits 44d0af5 and 2ba3442), with every bench
slower alike, so the run time still depends on the host and is not yet
held below 30 minutes; that needs the whole-VCO runs themselves to be
cheaper, and most of each is the 55 ns that start-up is given.

Each whole-VCO run still cost about half as much again as on the
schematics, because sign-off's extraction gives the ring's slave array
as 74 devices of one finger each and the kit's PSP model is evaluated for
every one of them at every time step. The drawn cells are now simulated
from the project's own Magic extraction with parallel fingers merged
(Layout), which sign-off matches against the schematic: a
75 ns run at tt takes 21 s against 31 s, with the frequency within
20 ppm.

With the fingers merged, ``.ci/run`` on commit 8bb18d3 lost four benches
at their first operating point: range at tt and -20 C (band 1, 0.5 V),
supply at ss_cold and 1.26 V in three bands, and the jitter bench's
800 MHz search at ss_cold. Each failed gmin and source stepping with the
ring held still, and the transient fallback stopped at its first step
("trouble with node en"). Sign-off's own extraction of the same layout
fails the range point in the same way, and the schematics pass it, so the
drawn cells' operating point is the marginal one and the merging only
moved which points fall over. One pS on every node (``rshunt=1e12`` in the
configuration's options) lets dynamic gmin stepping converge at each of
them. The supply bench at ss_cold then reads 0.9704 % against 0.971 %
before (``signoff sim signoff/bail.toml supply --corner ss_cold``).

Planted faults after the V-to-I was drawn
-----------------------------------------

Both planted circuit faults (``decode_t1_and`` and ``tap2_gate_vctrl``)
patched only the V-to-I's schematic. Once the V-to-I was drawn, every row
simulated its extraction, so a patched copy would have simulated the
unchanged layout and neither row could have caught its fault. Each patch
now carries the same slip in ``layout/bail_vtoi.tcl`` (the device's gate
drawn to the wrong net's track), and its configuration rebuilds the
layout and the extraction. LVS of each patched copy is clean, because the
slip is drawn as it was entered in the schematic. On patched copies the
osc bench at tt read 563.0 MHz against 700 (``signoff sim
signoff/bail.toml osc --corner tt``) and the model bench at tt read
5.0 % against 3 (``signoff sim bench/model.toml model --corner tt``, the
configuration that held the model bench until it joined
``signoff/bail.toml``).

Enable latch deciding at the rising edge
----------------------------------------

The buffer's only enable latch was open during clk's low phase and took
its decision as it closed, just before clk rose. With the V-to-I drawn,
en falling at phase 4 of 8 at ff_hot let run fall just after that rising
edge, and the high pulse was cut to 13.4 % of a period
(``signoff run signoff/bail.toml``, disable bench), against 40. A phase
scan in steps of 0.02 period found the window narrower than 0.04 period
and no runt on the schematics, so eight phases had missed it before. A
master latch (an AOI21 and an inverter, open while o1 is low) now takes
en during clk's high phase, so run can only fall at the start of the low
phase, with the whole low phase to stop the ring. The scan reads 51.2 to
51.6 % at every fraction, and no runt appears in a scan in steps of
0.0005 period round the new decision point (``signoff sim
signoff/bail.toml disable --corner ff_hot`` on copies with the phases
changed).

Phase margin of the drawn V-to-I
--------------------------------

With the V-to-I drawn, the loop bench read 44.9 deg at ff_hot in band 0 at
0.6 V against 45 (``signoff run signoff/bail.toml``), where the schematic
with estimated wire loads had read 54.8. No single parasitic explains it.
Taking the wiring capacitance off vp, off the Miller path or off the pass
device's gate raised the margin by 1.1, 1.7 and 0.5 deg. The zero
resistor alone could not recover it (21.7, 31.6, 44.9, 40.2 and 8.1 deg
for 1.5, 2, 3, 5 and 8 um). The Miller capacitor is now the kit's largest
MIM (75 um square, against 72) with a 3.5 um zero resistor, which gave
51.0, 57.7 and 64.8 deg at ff_hot, tt and ss_cold on the extraction with
those two devices changed (``signoff sim signoff/bail.toml loop``).

Start-up slowed by the drawn V-to-I
-----------------------------------

The drawn V-to-I moved the start-up row at ss_cold from 48.1 to 57.1 ns
(band 0, 0.3 V). The boost window's timer node carries 43 fF of wiring,
about a tenth of its capacitor, and the boost ended at about 35 ns. Its end moves pbias by 30 to 38 mV
and nbias by about 16 mV, and in band 0 at 0.3 V the loop then takes
about 20 ns to bring vdd - vp back within the 1 mV that 5 % of frequency
allows there. A shorter boost window (CDL2 12 um square, against 17)
moves that disturbance earlier. The attempts are in the Start-up attempts
document.

Package resonance over its Q
----------------------------

With the V-to-I's n-well and isolation box drawn, the jitter bench's
impedance run read a Q of 1.54 at ff_hot, against the 1.5 that the
integration requirement states (``make ties``). The damping rppd of the
on-chip decoupling, 0.35 um long, is now 0.45 um, and the same run reads
1.0 to 1.2 at the three corners, with the resonance at 86 to 92 MHz.

Start-up bench reading vp as en fell
------------------------------------

The start-up bench ended each enable where en crossed vdd/2. With the
V-to-I drawn, its enable switches began to lift vp while en was still
above that level, vp was 3 mV off at the last sample, and the bench
stopped with "the signal is still outside the band" at ff_hot. An enable
now ends where en falls below 90 % of vdd, and a test holds a record with
a slow fall of en and vp lifting during it.

Drawing the top
---------------

A supply pad of 2.6 um joined to the V-to-I's TopMetal1 fill left a notch
against the fill's 2 um cells (TM1.b), so supply pads joined to a fill are
4 um squares on the fill's grid. The ring's vp and the V-to-I's pass gate
lay under their leaf's vdd Metal2 plate, so each plate is opened over one
drain column for a via island. The first count of the guard ring's taps
matched a band to the wrong guard strip, because both lay at the same x,
so strips are now matched on the overlap of their extents too. The wider
Miller capacitor later brought the V-to-I's vss pad within 1.64 um of its
plate (TM1.b) and the bias lines within 2 um of a supply pad (TM2.b); the
pad moved 1.5 um and the bias lines now follow the V-to-I's position.

Master latch at power-up
------------------------

A power-up bench (``bench/poweron.spice``) starts the whole VCO with en
low and the buffer's master latch set. The latch holds while o1 is high,
the buffer then rests at its own trip point with o1 at mid level, and the
hold does not release: the disabled VCO drew 124.65, 16.35 and 383.7 uA
at tt, ss_cold and ff_hot until en is raised once (``signoff sim
signoff/bail.toml poweron --corner tt,ss_cold,ff_hot``). The cause is that
the latch's o1 input trips below the buffer's own trip point at every
corner. A PMOS leaker on mb, gated by en, clears it at every corner, but
it lengthens the start-up at ss_cold past the 50 ns row, so it is not yet
built (Design review, case 20).

Figures that moved between builds
---------------------------------

Two ``.ci/run`` runs of the same design (commits 4d32378 and 44d0af5,
which differ only in documents) read the jitter row at ff_hot as 2.97 to
3.12 ps and as 1.11 to 2.16 ps, and other rows in their last digit. Their
extractions held the same devices and capacitors, but Magic wrote the
coupling capacitors in a different order in each build, and the
simulations' results moved with the order; the jitter row, the worst of
four windows whose phase against the aggressor shifts with any change,
moved most. ``layout/extract.tcl`` now writes every capacitor with its
nodes in sorted order, sorts the list and renumbers it, so that one layout
gives the same netlist byte for byte; two builds from scratch were compared.

Start-up at the slow corner and 85 C
------------------------------------

With the startup row run at both ends of the temperature range, ss at
1.08 V and 85 C read 60.33 ns in band 0 at 0.9 V on the first enable, and
the re-enables after 5 ns low read 45.7 to 56.4 ns there and up to
51.3 ns at ss_cold (``signoff sim signoff/bail.toml startup --corner
ss_cold --at temp=85``, and decks of the same points run by hand at the
other ends). Three causes were found in probes of those runs. First, the
amplifier's first stage was railed during the start pulse and charged the
Miller capacitor, so n1 ended 80 to 120 mV from the level at which M2
balances MS. When the start switch opened, the second stage moved vp by
about that much, and at 0.9 V control the string top ran to 1.0 V, where
MN2 sits in triode and the first stage returns only about 9 uA against
16 uA in the other direction (a DC sweep of the extracted V-to-I at ss,
85 C). Second, the boost mirrors hung on nbias and pbias, and opening
their drains changed their channel charge, which stepped nbias by about
30 mV when the boost ended. Third, the reference's own loop settled with
a time constant of 12 to 19 ns (a 2 fC kick on nbias in the bias bench at
ss_cold, ss at 85 C and tt), so each disturbance lasted about 40 ns.

The fix has four parts. A transmission gate (MPRN, MPRP) holds n1 on the
string top during the start pulse, so the second stage leaves the pulse
near balance. The boost mirrors take their gates from diodes of their own
(MBDN and MBDP, fed from pbias and nbias by MBFN and MBFP), so their
switching never reaches the reference. The boost switches' gates go
through 14 kOhm of rppd onto a MIM, so the boost current fades over about
6 ns. The bias units are half as wide and half as long (1u/1u PMOS,
0.5u/1u NMOS, the degeneration rppd 33 um for the same current), which
takes the reference's time constant to 3.5 to 5 ns. Each part alone did
not meet the row. In hand-run decks of the four startup points on the
extracted leaves, with the netlist edited, the worst point at ss and 85 C
read 58.3 ns with the boost steered to a dump, 58.2 ns with one boost unit
for three, 64.2 ns with the smaller bias units alone and 70.5 ns with a
fixed ideal reference, because the reference's start-up overshoot had
been doing part of the boost's work. n1 held on the top gave 51.7 ns at
ss and 85 C and 51.5 ns at ss_cold. With the own diodes and the faded
boost added, 52.1 ns at ss_cold, and with the smaller bias units as well
44.9 ns. A boost window 1.5 um shorter (CDL2) or a fade half as long
gave 47.39 and 46.13 ns against 44.9 ns in the same hand-run decks, so
neither was taken.

The first drawn V-to-I and bias gave 47.36 ns at ss_cold and 44.25 ns at
ss and 85 C, but loop_pm at ff_hot fell from 50.69 to 46.96 degrees
(``signoff run signoff/bail.toml``). MPRP had two fingers, so its top
column's Metal4 riser ran 40 um down to the channel between the two n1
risers and put 18.6 fF between n1 and top; in hand-run loop decks of band
0 at 0.55 to 0.65 V at ff_hot, that capacitance cost 2 degrees, the
bias's 4.7 % higher current at ff_hot (15.03 against 14.35 uA in the
bias bench) about 1 degree, and n1's other new wiring the rest. MPRP is now one finger whose top column joins the pass array's top
strap, which leaves 5.1 fF between the nets. A Miller resistor RZ of 3.0
or 4.5 um instead of 3.5 um gave 46.87 and 44.07 degrees in the same
decks, so RZ stays. The whole VCO now reads 48.56 degrees at ff_hot, and
start-up at most 47.51 ns at ss_cold and 39.97 ns at ss and 85 C
(``signoff run signoff/bail.toml``).
