Layout
======

The ring (``bail_ring``), the buffer (``bail_buf``), the bias
(``bail_bias``) and the V-to-I (``bail_vtoi``) are drawn. Each is a Magic
Tcl script that places the kit's device generators (the ``sg13g2::``
procedures) and paints every wire at explicit coordinates.
``layout/draw.tcl`` holds the few primitives the scripts share. The top
(``bail``) places the four leaves inside one guard ring and wires them.

``make layout`` runs each script in batch mode with the kit's magicrc and
writes ``build/layout/CELL.gds`` and ``build/layout/CELL.wells``. The second
file lists the n-wells and isolation boxes that the script drew, and the
top's also lists every p+ tap on vsub, from which ``layout/substrate.tcl``
writes the substrate model. Magic leaves the EXTBlock layer of an rppd out of its GDS, so
``layout/extblock.py`` adds it afterwards over the resistor's poly, grown by
0.18 um (Rppd.d). ``make plots`` draws ``doc/bail_ring.png``,
``doc/bail_buf.png``, ``doc/bail_bias.png``, ``doc/bail_vtoi.png`` and
``doc/bail.png`` with KLayout.

Every simulation of a drawn cell uses the project's own extraction, which
``make pex`` writes to ``build/pex/CELL.spice``. ``layout/flatten.py``
flattens the cell in KLayout, after dropping the device subcells' pin
labels, and ``layout/extract.tcl`` extracts it in Magic with capacitance
only, as sign-off's own extraction does, but merges the parallel fingers
of each device into one instance with a multiplier. It also marks every
MOS with ``pre_layout=0``, because the kit's subcircuits otherwise add
estimated junctions to the drawn ones. Sign-off takes this netlist through
the cell's ``extracted`` key, matches it against the schematic in LVS and
requires at least half of Magic's capacitance in it. The ring's 74 slave
fingers become one device, so a whole-VCO run of 75 ns at tt takes about
21 s against 31 s, and osc_tt reads 712.557 MHz against 712.569 MHz on
sign-off's own extraction (``signoff sim signoff/bail.toml osc --corner
tt``).

The ring and the buffer follow the same plan. The PMOS devices sit in one
n-well on vdd, and every NMOS and rppd sits in one isolation box whose p-well is on vss. The
box is drawn with ``sg13g2::deep_nwell_draw``, and its n-well ring is widened
inward by 0.7 um, so that NWell over nBuLay is 1.065 um wide (nmosi.d asks
0.62 um). The box takes the whole cell below the PMOS n-well, MIM
capacitors included, and the n-well overlaps the box's ring on its top side,
so the two wells leave no bare substrate between them. A p+ guard ring on
vsub, 1 um outside the wells, closes each cell and is the only shape on
the substrate. Every port is labelled on metal in the top cell, and the
ring's inner nets rail, n2, n3, n4 and n5 are labelled too, so that benches
can probe them.

Magic counts a wire's fringe as capacitance to the substrate wherever it
finds no conductor within its side halo of 8 um, even over a well. Two
measures keep every signal away from vsub. First, the wells reach 8 um
beyond the outermost signal shape on every side. Second, every metal from
Metal1 to TopMetal1 carries a supply fill over the wells, kept 1.5 um from
every other shape on its layer and its vias (1.7 um on TopMetal1), so that
the edges of a signal wire face a conductor. The fill is built by the
``fill`` procedure in ``layout/draw.tcl``. It lies on a 0.5 um grid (2 um on
TopMetal1), drops cells that touch only at a corner, leaves a square opening
every 14 um so that no metal is wider than the 30 um that needs slits
(Slt.c), and keeps only the pieces that reach one of four tie stacks at the
corners, so no piece floats. The ring's fill joins its vss Metal5 plate, and
the buffer's and the bias's fill join a via stack on their vss strap. Device bodies are
left out of the Metal1 fill, and the MIMs are left out of the TopMetal1
fill (and, in the buffer, of the Metal5 fill, where CC's bottom plate is g).

Ring
----

The ring is 84.2 x 90.5 um (7617 um2).

============  ==============================================================
Region        Contents
============  ==============================================================
top           n+ tap row on vdd, vp gate strap, slave array, rail strap
              (Metal1), five ring PMOS and the enable inverter's PMOS
middle        the five stage wires on Metal3, between two vss tracks
box           five ring NMOS, five enable twins, enable inverter's NMOS,
              two p+ straps on vss, bleed rppd (38 x 1 um) lying along x
over the box  CT and CD of each stage, and CR below them, on one Metal5 plate
              on vss, with a vss TopMetal1 strip between CR and the stage
              plates
============  ==============================================================

The five stages are tiles 5 um apart in the folded order 3, 4, 2, 5, 1 from
the left. Each tile holds the stage PMOS (2 fingers of 10 um), NMOS (2 x
5 um) and enable twin (2 um), all at the same x, with the stage output on a
0.4 um Metal2 strip at the tile's centre and the gates on a Metal2 strip
1.2 um to its left. The output strip climbs through a via stack to a
TopMetal1 plate over the tile's CT and CD, so the loads are drawn the same
in every tile. The out tile has no CD, as in the schematic, and keeps the
same TopMetal1 plate. The twin of stage 1 takes enb on its gate, the other
four take vss.

In the folded order each stage feeds a tile one or two places away. Every
stage wire is a Metal3 track 11.5 um long and 0.3 um wide, the length that
the farthest pair needs, and the tracks are 1.5 um apart with a vss track
beyond each end, so every stage wire has the same length and a neighbour at
the same distance on both sides. A first version had a vss shield 0.3 um
from each side of every track. It added about 3.4 fF to every node and was
dropped.

The five slaves are one PMOS array of 74 fingers (10 x 0.5 um): 70 fingers
in the middle for the five slaves and two dummy fingers at each end, whose
gate, source and drain are on vdd. LVS drops the dummies as shorted devices
and merges the 70 fingers into the five 140 um slaves of the schematic. The
slave drains run down to the rail strap, which also takes the ring PMOS
sources. The rail reaches the bleed rppd and the TopMetal1 plate of CR on a
Metal2 line at the left of the box. CR lies 3.36 um lower than the stage
plates need, so that a vss TopMetal1 strip (1.64 um, 1.7 um from CR and
from the stage plates) fits between them. Without it the top edge of CR
faced the gaps between the stage plates, and the rail kept about 0.3 fF to
vsub.

The upper p+ strap in the box runs under every tile and the enable
inverter, and the lower one under four tiles, so every N+ active lies within
4 um of a tap (LU.b asks 20 um). The rppd's own guard ring is joined
to the lower strap. The n+ taps are the box's ring and the row above the
slaves, within 12 um of every P+ active (LU.a).

The extracted stage nodes carry 16.3 to 17.0 fF of wiring each, against
13.4 to 14.1 fF before the fill, which adds about 3 fF from each node to
vss.

Buffer
------

The buffer is 46.8 x 51.5 um (2410 um2), drawn from its schematic with the
enable's two latches and the run signal.

Its eleven NMOS and ten PMOS sit in slots 2.4 um apart, NMOS below and PMOS
above, with Metal3 tracks 1 um apart between the rows (g, f, o1, x, o2, o3,
run and runb from the bottom, with the en pad in the place of a fourth
track). Every terminal that is not on a supply climbs on a Metal2 strip to
its net's track. Where the NMOS and PMOS of a slot share a net, one strip
joins them. NMOS sources run down to a p+ strap on vss, and PMOS sources
run up to an n+ strap on vdd.

============  ==================  ==================
Slot          NMOS                PMOS
============  ==================  ==================
0             MGD                 none
1             MN1                 MP1
2             MFN                 MFP
3             MLN                 MLP
4             MKN                 MKP
5             MN2                 MP2
6             MN3                 MP3
7             MN3E                MP3E
8             MN4                 MP4
9             MXN                 MXP
10            MRN                 MRP
============  ==================  ==================

The slots fill the outline, so the master latch that feeds MLN and MLP
is drawn in two short rows of its own, both between x = 3.2 and 10.6 um.
Its NMOS (MMN, MAON, MAMN, MAEN) have the top edge of their diffusions at
y = -1.5 um, under the small NMOS of slots 2 to 4, and its PMOS (MMP, MAEP,
MAMP, MAOP) the bottom edge at y = 11.8 um, over the small PMOS of the same
slots (the slot rows' edges are at y = 0 and 9.9 um). Each group has two
Metal3 tracks of its own for m and mb. The Metal2 strip of slot 3
that joins MLN and MLP is m, carried on down and up to these tracks. o1
reaches MAON and MAOP through the o1 gate strips of slots 3 and 4,
lengthened by 1.5 and 1.9 um, so o1 gains little wire. en runs on Metal4
from its pad to both groups, and mb crosses between them on Metal4.

The slots are ordered so that the input node g and the first stage's output
o1 stay short, because g is fed only through CC and o1 is the first stage's
high-gain output. The first order, with the latch at the far end, gave g and
o1 tracks of about 22 um, 0.35 um from their neighbours, and clk reached only
49% of the supply at ss_cold.

The first two stages are drawn at MP1 6 um, MN1 3 um, MP2 3 um and MN2 2 um,
all at 0.13 um. With MP1 1 um and MN1 0.5 um at 0.2 um, and MP2 1 um and MN2
0.7 um, the extracted buffer did not follow the ring above about 1.3 GHz at
ss_cold (Design failures, section "Buffer too slow for the fastest ring").
The first stage's class-A current is now about 120 uA at tt.

The 190 um feedback rppd is ten pieces of 19 x 0.5 um lying along x in the
box, joined end to end on Metal1. LVS merges them in series and compares the
result with the schematic's single resistor. CC's Metal5 plate is g, fed from
the g track through a via stack, and its TopMetal1 plate carries the in
label.

Bias
----

The bias is 61.7 x 33.4 um (2061 um2). It is drawn in the buffer's manner:
NMOS in a row below, PMOS in a row above, six Metal3 tracks 1 um apart
between the rows (nbias, en, disable, start, degen, pbias from the bottom),
and a 0.21 um Metal2 strip from every terminal that is not on a supply to
its net's track. NMOS sources run down to a p+ strap on vss, and PMOS sources run up
to an n+ strap on vdd. The script refuses to draw two strips of different
nets closer than the Metal2 spacing.

The wiring on start, nbias and pbias sets how long the reference takes to
settle after en rises, because start ends the kick and the kick's overshoot
settles through the mirror gates. nbias and pbias therefore take the outer
tracks, mpullup has its drain on the left and its gate contact near its
left end, and start and nbias end at about x = 33 um. The tail current of the bias's
own bench settles within 2 % of its final value 14.1 ns after en at tt,
17.2 ns at ss_cold and 10.2 ns at ff_hot (settle_ns from ``signoff sim
signoff/bail_bias.toml bias_alone --corner tt,ss_cold,ff_hot``), against
11.6, 13.5 and 8.5 ns for the schematic without wiring (the same with
``--schematic``).

============  ==============================================================
Row           Devices, left to right
============  ==============================================================
PMOS          dummy, mdiode1, mdegen (first half), mdiode2, mdegen (second
              half), mdiode3, dummy at a 3.2 um pitch; mpoff, minvp,
              mstartset, mpullup
NMOS          dummy, msink1, msink2, mndiode, msink3, dummy at a 3.2 um
              pitch; msense, mnoff, minvn, the mkickp and mkickn pairs
box, below    degeneration rppd (33 x 0.5 um) lying along x, with its
              own p+ guard ring joined to the vss strap
============  ==============================================================

The mirror devices are single fingers of their schematic size: 1u/1u for
the pbias diodes and 0.5u/1u for the sinks and the nbias diode. mdegen
(2 um at 0.5 um, two fingers) is drawn as two 1 um devices that alternate
with the three pbias diodes, the ratio that sets the current. Each half
sits off the 3.2 um pitch so that its nbias and degen strips clear the
sinks' pbias strips below, which puts mdegen's centroid 0.95 um left of
the diodes'. The three sinks and the nbias diode form a row with
mndiode third. Each row ends in a dummy of the mirror's size with gate,
source and drain on the supply, which LVS drops as a shorted device. The
start-up kick's series pairs (mkickp with mkickpen, mkickn with mkicknen)
are each one two-finger device with separate gates, so the middle nodes
kickp and kickn stay inside the diffusion. mkickn's drain and the rppd's vdd
end reach the box's n-ring on Metal2, and the ring joins the vdd strap on
the right side of the cell.

pbias, nbias and en climb from their tracks to TopMetal1 pads 2.6 um square,
and vdd from its strap, so that the level above can reach them on TopMetal2
through the fill.

The extracted bias carries 138.4 fF of wiring. Its signal nets keep under
0.01 fF to vsub, except the rppd's body (0.12 fF).

Results
-------

DRC is the kit's KLayout deck, LVS is Magic's extraction matched by netgen,
and the rows run on the extracted netlists. The ring and the buffer were checked
with ``signoff run signoff/bail_ring.toml`` and ``signoff run
signoff/bail_buf.toml`` (signoff 1.6c) on commit f4aed45, and the bias
with ``signoff run signoff/bail_bias.toml``, each ending in SIGNOFF PASS.

=========  ============  ======================  =============  ============
Cell       DRC           LVS                     Wiring         Area
=========  ============  ======================  =============  ============
bail_ring  no violation  33 devices, 6 ports     442.6 fF       7617 um2
bail_buf   no violation  23 devices, 7 ports     190.9 fF       2410 um2
bail_bias  no violation  20 devices, 6 ports     138.4 fF       2061 um2
=========  ============  ======================  =============  ============

Most of the wiring is signal to fill, so to vss (the ring's stage nodes
carry about 3 fF of it each). The table below gives every signal net's
capacitance to vsub in the netlists that ``signoff extract`` writes
(build/extracted), before and after the wells and the fill.

===========  =========================  ===========  =============
Cell         Net                        First cells  Now
===========  =========================  ===========  =============
bail_ring    rail                       5.08 fF      0.467 fF
bail_ring    vp                         0.57 fF      0.332 fF
bail_ring    bleed rppd body            0.27 fF      0.149 fF
bail_ring    n3, out                    0.27, 0.30   under 0.01 fF
bail_ring    n2, n4, n5                 0.05 fF      under 0.01 fF
bail_ring    en, enb                    0.10, 0.06   0.007, 0.004
bail_buf     g                          0.58 fF      0.047 fF
bail_buf     o2                         0.03 fF      0.047 fF
bail_buf     rf body, end pieces        0.14, 0.03   0.038, 0.034
bail_buf     o1                         0.11 fF      0.026 fF
bail_buf     f                          0.82 fF      0.019 fF
bail_buf     rf joints                  0.01 fF      0.009 fF
bail_buf     runb                       0.42 fF      0.008 fF
bail_buf     o3                         0.03 fF      0.006 fF
bail_buf     x                          0.11 fF      0.003 fF
bail_buf     clk                        0.05 fF      0.002 fF
bail_buf     in, run                    0.40, 0.07   under 0.001 fF
===========  =========================  ===========  =============

The aim is under 0.02 fF on every signal net. The rail, vp, the bleed
rppd's body, g, o2, o1 and the end pieces of rf still lie above it. About
0.3 fF of the rail's remainder goes with its 65 um Metal1 strap, whose edges
face the slave and ring PMOS bodies, where no fill may go (the figure drops
by that much with the strap left out). vp's remainder did not move with the
fill, so it lies on the slave gates' poly. Both nets carry large capacitance
to a supply (CR on the rail, the slave gates on vp), so their share of the
substrate bounce stays small.

Each cell's configuration holds one row on the block alone. The ring runs
with its slaves mirrored from a fixed 70 uA master and out loaded by a
2.05 um MIM, and its frequency must lie between 550 and 1000 MHz. The buffer
is driven by an 800 MHz wave from 0 to 0.7 V, and clk must swing at least
90% of the supply into 20 fF. The bias is enabled by a kit inverter and
loaded by the V-to-I's tail gates, and one 1u/1u PMOS tail on pbias must
carry 5.8 to 15.8 uA into mid supply, about 10 % below and 5 % above the
spread over the corners.

===========================  ===========  ===========  ===========
Row                          tt           ss_cold      ff_hot
===========================  ===========  ===========  ===========
ring_alone_f                 729.3 MHz    627.8 MHz    847.5 MHz
ring_alone_f, schematic      768.7 MHz    666.9 MHz    885.9 MHz
buf_alone_swing              105.4 %      108.3 %      104.1 %
bias_alone_current           10.23 uA     6.442 uA     15.03 uA
bias_alone_current, sch.     10.23 uA     6.442 uA     15.03 uA
===========================  ===========  ===========  ===========

The schematic lines are the cells' schematics without wiring. The bias
reads the same to four digits drawn and as a schematic, because the row is
a settled current and extraction adds only capacitance. Before the wells
and the fill, the drawn ring read 750.2, 645.5 and 872.3 MHz.

With both cells extracted, the whole VCO gives the figures below, each from
``signoff sim signoff/bail.toml BENCH --corner CORNER`` (jitter with
BAIL_JOBS=3).

=============  ========  =======================================
Row            Corner    Extracted ring and buffer
=============  ========  =======================================
jitter         tt        0.69 to 2.46 ps (floor 0.148 ps)
startup        ss_cold   16.2 to 46.9 ns
osc_tt         tt        734.0 MHz
swing          tt        105.2 %
ring_symmetry  tt        4.35 % (6.07 % with CD at 2.05 um square)
ring_symmetry  ff_hot    4.59 %
disable_pulse  tt        47.4 %, clk ends low, 0.61 uA
=============  ========  =======================================

In the startup run at ss_cold, band 3 at 0.9 V, clk swings from -0.04 to
1.13 V at 1522 MHz over the last 20 ns of the record. Before the wells and
the fill the jitter row read 6.2 to 16.8 ps at tt, osc_tt 765.0 MHz and
ring_symmetry 2.34 %. The jitter row at ff_hot has not been run on these
cells.

With CD at 2.05 um square the stage that drives out and the stage that out
drives were the slow ones (259.4 and 255.1 ps against 244.2 to 246.5 ps),
because the wider first buffer stage and the fill raise g's capacitance,
and out sees g through CC. CD on n2 to n5 is now 3.3 by 2.05 um, which
brings the spread to 4.35 % at tt and 4.59 % at ff_hot. The ring alone is
still loaded as the old buffer loaded it, so ring_alone does not show this
balance.

The planted layout fault (``tests/faults/ring_n3_detour.patch``) draws stage
3's output wire the long way round the cell on Metal4. With the fill around
it, it raises n3's wiring to 75.7 fF against 16.3 to 17.0 fF on the other
nodes (``signoff extract signoff/bail_ring.toml`` on a patched copy), and
ring_symmetry reads 26.05 % at tt on that copy. The fault is judged in the
ring's own configuration, whose ring_delays bench measures the five stage
delays of the extracted ring alone at 70 uA. Its row ring_alone_spread
(at most 5 %) reads 1.94, 2.08 and 1.86 % at tt, ss_cold and ff_hot on the
committed ring and 28.91, 27.69 and 30.59 % on the patched copy
(``signoff sim signoff/bail_ring.toml ring_delays --corner
tt,ss_cold,ff_hot``). The ring alone runs 40 ns, so the fault costs CI
seconds where the whole-VCO symmetry bench took over two minutes.

V-to-I
------

The V-to-I is 198.7 x 96.0 um (19075 um2). Its size is set by the Miller
capacitor CC (72 um square) and by the rsil string, whose longest device
RS4 is a single 176 um strip.

==============  ==============================================================
Region          Contents
==============  ==============================================================
top             n+ strap on vdd, and the PMOS row: enable, decode and start
                logic, bias units, the boost diode and feed, and tail
                switches, the PMOS input pair, ML1 and ML2, M2 with MOFF1,
                MOFF2 and MSWP, MPRP, and the pass array at the right end
channel         56 Metal3 tracks 0.65 um apart, one for each signal net
box             the NMOS row in the same order of functions (MPRN beside
                MSWN), its p+ strap on vss, and five rows of resistors under
                a vss Metal1 sheet, RBS and RBBS at the left of the second
over the rows   CC and CD on one vp plate (Metal5) over the second stage, CDL1
                and CDL2 on vss plates over the start logic, CBS and CBBS on
                vss plates over the resistors
==============  ==============================================================

Every transistor keeps the finger count of the schematic. Its gate contacts
face the channel. A source or drain column on the row's supply runs on
Metal1 to the strap on the far side of the row. Every other column, and the
gate, reaches its net's track by a riser of its own: NMOS terminals on
Metal2, PMOS terminals and resistor heads on Metal4 above a via stack, so
that no riser crosses a track on its own layer. A gate of 0.5 um or longer
takes its via on the contact bar, and a shorter one leads it sideways past
the last column. The tracks are ordered from the bottom as nets that reach a
resistor, nets of the NMOS row only, nets of both rows and nets of the PMOS
row only, which keeps the risers from the resistors short. Before it writes
the GDS, the script checks the spacing between its own Metal2 to Metal4
shapes of different nets, because a short there would otherwise show only as
an LVS mismatch.

The input pairs are drawn in units of two fingers around their tail, in the
order MN3 MN1 MN2 MN3 MN3 MN2 MN1 MN3 (and the same for MP1 to MP3), so
that both input devices and the steering device share one centroid.

The pass device is one PMOS array of 60 fingers (10 x 0.5 um) at the pitch
(0.88 um) and orientation of the ring's slave array, with its gates on top
under the n+ strap and its drains down to a Metal1 strap on the net top. Fingers 0,
1, 58 and 59 are dummies with gate, source and drain on vdd. LVS merges the
56 others into MPASS1 to MPASS4. The array lies at the right end of the top
row, where the ring's slave array can face it in the top. Its gate strap
carries the gate port, which the top joins to vp.

MPRP, the PMOS half of the switch that holds n1 on the string top during
the start pulse, is one 8 um finger just left of the pass array. Its top
column joins the array's top strap on Metal1, and only its n1 column
climbs to the channel, because a top riser beside the n1 riser put
18.6 fF between the two nets and took 2 degrees off the loop's phase
margin at ff_hot (the loop bench's band 0 points at 0.55 to 0.65 V, run
by hand on the extraction); n1 and top now share 5.1 fF.

The rsil string is one run in three rows: RS4 (176 um) to the right, RS3
(49 um) and RS2 (63 um) back, and RS1 (80 um) to the right again, all 1 um
wide. tap3 is at the first turn, tap2 at the joint in the middle row and
tap1 at the second turn, and each tap reaches its switch's drains through
its track. The four devices share no length that would cut them into equal
segments, and every cut adds two contact heads (4.5 Ohm each at 1 um in the
kit's model, 0.44% of band 1's 2.04 kOhm a cut), so each device is drawn
whole. The rppd resistors lie in the same rows, with RM1 and RM2 side by
side.

Magic gives the body of every poly resistor a node of its own that neither
terminal reaches. With those nodes coupled to signal nets, the whole VCO
stopped with "timestep too small" before enable in three of seven runs of
band 1 at 0.6 V, tt, -20 C (the range bench's point, with the control moved
by up to 0.6 mV). Every body now lies under a vss Metal1 sheet with a p+
strap on vss between the rows, and all seven runs finished. The sheet leaves
a hole at every head that is not on vss.

The MIMs lie over the rows. The generator stops at 30 um unless told
otherwise, and the kit's deck allows 5625 um2 a MIM (MIM.g). CC's and CD's
Metal5 plates are one vp plate, reached from the vp track by two via stacks.
CC's TopMetal1 (cz) is fed from the cz track through a Metal5 island at
CC's left edge, CD's TopMetal1 from a via stack on the n+ strap.

The supply fill is on vdd, where the ring's and the buffer's is on vss,
because the vp plate faces the Metal4 fill below it and vp must be
decoupled to vdd, never to ground. The fill joins the pass array's vdd plate
on Metal2 and is tied through the layers at five points above the n+ strap
and five near the box ring's lower side, which Metal1 links join to the
ring.

Results of the V-to-I
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/bail_vtoi.toml`` (signoff 1.6c) ends in SIGNOFF PASS
on this layout. DRC finds no violation in the kit's KLayout deck, LVS matches
114 devices and 11 ports, and the extraction holds 3014.5 fF of wiring, most
of it from signal to the vdd fill. vp carries 613.5 fF of wiring, of which
441.2 fF is to vdd, 2.4 fF to vss and 0.13 fF to vsub.

The table gives every signal net of the V-to-I with more than 0.05 fF to
vsub in the netlist that ``signoff run signoff/bail_vtoi.toml`` writes,
its nodes named by matching the schematic's devices. The resistor bodies
keep up to 0.22 fF, as the ring's bleed resistor does.

=========================  ===========
Net                        To vsub
=========================  ===========
cz                         0.770 fF
dl2a                       0.354 fF
boosts                     0.323 fF
gate                       0.320 fF
dl1a                       0.311 fF
boostbs                    0.279 fF
top                        0.208 fF
vp                         0.127 fF
n1, d1                     0.071, 0.065 fF
vm, en, enb                0.062, 0.060, 0.057 fF
=========================  ===========

The configuration's own row holds the current of the ring's five slaves,
mirrored from the pass device at 0.6 V control in band 1 with their drains
0.5 V below vdd (``bench/vtoi_alone.spice``). The extracted cell reads the
schematic's figures at every corner, because the row is a DC one and the
layout adds only capacitance.

=====================  ===========  ===========  ===========
Row                    tt           ss_cold      ff_hot
=====================  ===========  ===========  ===========
vtoi_alone_current     365.96 uA    382.16 uA    356.05 uA
=====================  ===========  ===========  ===========

The whole VCO's rows run on this extraction with every other leaf drawn
(Performance, in the datasheet). The extraction writes the fingers of
each transistor as one device with a multiplier, so the V-to-I simulates as
88 MOS devices, the pass array's dummies included, where its schematic has
95.

Top
---

The top (``bail``) is drawn by ``layout/bail.tcl``, which ``make layout``
runs after the leaves. It reads the leaves' GDS with ``gds readonly``, so
that the rppd's EXTBlock is kept, places them round the ring, which keeps
its own coordinates, and draws the guard ring, the taps and the wiring. The
outline, guard ring included, is 346.5 x 137.4 um (47609 um2). The pin
stubs on TopMetal2 reach 1 um beyond it, so sign-off reports 48092 um2.

=========  ===================  ==============================================
Leaf       Origin (um)          Place
=========  ===================  ==============================================
bail_ring  0, 0                 middle
bail_vtoi  -222.73, -27.7       left of the ring, 3.78 um from it  
bail_buf   67.0, -2.4           right of the ring, its in plate level with out
bail_bias  -22.25, -75.96       3 um under the ring
=========  ===================  ==============================================

Pass array and slaves
~~~~~~~~~~~~~~~~~~~~~

The V-to-I is placed so that its pass array lies in the row of the ring's
slave array. Both arrays are PMOS fingers of 10 x 0.5 um with their gates
on top, their centres are at the same height (y = 21.3 um) with their gate
straps level, and the pass array's source and drain columns lie on the
slaves' 0.88 um grid, its last column 30 pitches (26.4 um) left of the
first slave column. The two arrays cannot share a diffusion or an n-well,
because each leaf keeps its own n-well, its 8 um halo and its guard ring.
Each array therefore ends in its own two dummy fingers on either side, and
the pass array has 60 fingers where the slave array has 74.

Guard ring and taps
~~~~~~~~~~~~~~~~~~~

One closed p+ ring on vsub, 2 um wide, runs 3 um outside the leaves. Every
gap between two leaves, and between a leaf and the closed ring, is filled
by a p+ band on vsub with Metal1 over its contacts. Fingers 1 um wide at a
20 um pitch cross the empty corners of the outline under the V-to-I, right
of the bias and above the buffer. Every p+ shape on the substrate is thus
on vsub and joined in metal, and no tap lies in an isolation box.

The script writes the length and width of every tap to
``build/layout/bail.wells``: the closed ring, 8 bands, 16 fingers and the
leaves' own 0.3 um guard strips. A band that lies along a guard strip or
along the closed ring takes that stretch into its own width, so no stretch
is counted twice. ``layout/substrate.tcl`` treats each tap as a line contact
of length L and width w, reaching out to s, half the mean distance between
taps (the outline's area over twice the whole tap length), and sums the
conductances pi L / (rho ln(4 s / w)). The 44 taps are 2192 um long in all
and 21.7 um apart on average, which gives a guard ring resistance of
223.0 Ohm (the planned floorplan gave 198.9 Ohm). The n-wells and the
isolation boxes are those of the placed leaves, with 775.5 fF of n-well
junction at 1.2 V. ``make`` writes the model to ``build/substrate.spice``,
which must equal the committed ``bench/substrate.spice``.

Pads in the leaves
~~~~~~~~~~~~~~~~~~

Every port that the top wires climbs inside its leaf to a TopMetal1 pad
2.6 um square on a via stack, and the leaf's fill keeps 1.7 um from it.
Supply pads are 4 um squares on the fill's 2 um grid, joined to the leaf's
supply fill. Where a port lay under a supply plate, the plate is opened
over one drain column: column 5 of the ring's slaves for vp and column 29 of
the pass array for gate. The V-to-I's vctrl and nbias tracks run on to
stacks clear of the risers, and vp reaches its pad through a Metal5 tab
from CC's plate, above the pass array.

=========  ==========================================  ==================
Leaf       Pads                                        Supply in the fill
=========  ==========================================  ==================
bail_ring  vp, en (run in the top), vdd, out on its    vss
           stage plate
bail_buf   en, run, clk, vdd, in on CC's plate         vss
bail_bias  pbias, nbias, en, vdd                       vss
bail_vtoi  en, band1, band0, vctrl, pbias, nbias,      vdd
           gate, vp, vss
=========  ==========================================  ==================

With the pads, ``signoff run`` on each leaf's configuration still ends in
SIGNOFF PASS, with its row at the values it had before (ring_alone_f
707.47 MHz at tt, vtoi_alone_current 365.95 uA at tt).

Wiring and pins
~~~~~~~~~~~~~~~

Every net of the top is a TopMetal2 path 2 um wide with a TopVia2 on each
pad it reaches, and the script checks the 2 um spacing between paths of
different nets (TM2.b) before it writes the GDS. The inner nets are
labelled too, so that the extraction names them.

=============  ==============================================================
Net            Path
=============  ==============================================================
ring           out plate to in plate across the ring and the gap (y = -10.4)
run            buffer's run pad to the ring's en pad (y = 6)
vp             V-to-I's gate and vp pads above CC to the ring's vp pad
               (y = 30.5)
pbias, nbias   left out of the bias, up into the V-to-I's lower edge and
               along it (y = -49 and -53.5) to their pads
en             down the V-to-I's left side, along the bottom of the outline
               (y = -85) to the bias and up to the buffer
vdd            strap along the top (y = 35.5) to the V-to-I's fill, the ring
               and the buffer; the bias through the V-to-I's fill at its
               lower right corner
vss            V-to-I's pad at the right end of its NMOS strap, under the
               ring's left side to the ring's fill, the bias and the buffer
=============  ==============================================================

=====  ==========  ============================================
Pin    Layer       Place
=====  ==========  ============================================
vdd    TopMetal2   strap along the top, label at its left end
vss    TopMetal2   under the ring's lower left corner
vsub   Metal1      closed guard ring, top side
en     TopMetal2   top edge, over the V-to-I's left end
band1  TopMetal2   top edge, over the V-to-I's left end
band0  TopMetal2   top edge, over the V-to-I's left end
vctrl  TopMetal2   top edge, over the V-to-I's left end
clk    TopMetal2   right edge, level with the buffer
=====  ==========  ============================================

Where TopMetal2 crosses bare substrate, a TopMetal1 shield lies under it,
tied to the fill of a leaf: the ring's and the buffer's vss fills are
bridged under ring and run, the V-to-I's vdd fill reaches to 1.7 um from
the ring's under vp, and the bias's vss fill reaches under the bias lines.
Magic's extraction does not credit them, because it sends the fringe of a
wire to the substrate region within its 8 um side halo, whatever metal lies
between (a 50 x 2 um TopMetal2 strip over a TopMetal1, Metal5 or Metal4
plate reads 2.26 fF to the substrate in every case).

Results of the top
~~~~~~~~~~~~~~~~~~

``signoff run signoff/bail_top.toml`` (signoff 1.6c) ends in SIGNOFF PASS.
DRC finds no violation in the kit's KLayout deck, LVS matches 198 devices
and 8 ports against ``build/netlist/bail.spice`` (``cells/bail.spice``
with the leaves' netlists, written by ``make``), and the flat extraction
holds 3958 fF of wiring.

The configuration's row holds the frequency of the extracted top at 0.6 V
control in band 1 (``bench/top_osc.spice``, the osc bench on the top). Its
limits lie 3% outside the spread of the whole VCO built from the leaves'
own extractions (the osc bench of ``signoff run signoff/bail.toml``). The
top's wiring takes 1.2 % off the frequency at each corner.

=============================  ===========  ===========  ===========
Row                            tt           ss_cold      ff_hot
=============================  ===========  ===========  ===========
top_osc_f (630 to 823 MHz)     704.5 MHz    640.1 MHz    789.3 MHz
osc on the leaves' extraction  712.8 MHz    647.7 MHz    798.8 MHz
=============================  ===========  ===========  ===========

A net whose TopMetal2 passes within 8 um of bare substrate (the gaps
between the leaves' wells and the corners of the outline) picks up
capacitance to vsub in Magic's extraction. The table gives each signal net of the top against the sum of its
pieces in the leaves' own extractions (the netlists that ``make`` writes
in build/pex). The bias lines cross about 30 um of bare substrate between
the bias and the V-to-I, and en runs round the outline over bare substrate.

========  ==============  ==============  ============
Net       Wiring, top     To vsub, top    To vsub, leaves
========  ==============  ==============  ============
en        131.4 fF        29.84 fF        0.09 fF
pbias     69.9 fF         5.68 fF         under 0.01 fF
nbias     66.6 fF         5.44 fF         0.02 fF
run       29.1 fF         2.84 fF         under 0.01 fF
vctrl     64.4 fF         2.16 fF         under 0.01 fF
ring      24.8 fF         2.24 fF         under 0.01 fF
vp        788.5 fF        1.98 fF         0.71 fF
band0     37.0 fF         1.15 fF         under 0.01 fF
clk       9.4 fF          1.07 fF         under 0.01 fF
band1     46.0 fF         0.24 fF         under 0.01 fF
========  ==============  ==============  ============

No row of ``signoff/bail.toml`` has been run on the drawn top. The jitter
bench in particular still takes the leaves' own extractions, which hold
none of the coupling in this table.
