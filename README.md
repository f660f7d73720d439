# Bail

Bail is a current-starved ring VCO for the clock PLL of IHP SG13G2 chips. It
runs at 800 MHz from a clean 1.2 V supply (1.08 to 1.32 V, -20 to 85 C) with
sg13_lv devices only, and its main figure is the period jitter while pad
drivers beside it switch. Every device that sets the frequency (the pass
device, the mirror slaves that starve the ring and the bias mirrors) is a
PMOS in an n-well tied to vdd, so substrate bounce does not move their
thresholds. Every NMOS and every poly resistor sits in an isolated p-well
(the kit's isolbox) on vss, so the substrate reaches the circuit only
through the junction capacitance of the n-wells and the isolation onto vdd.

```
  en ───────────┬─────────────────┬───────────────────────────────────┐
                │                 │                                   │
          ┌─────┴─────┐   pbias   │                                   │
          │ bail_bias ├───────────┤                                   │
          └───────────┘   nbias   │                                   │
                            ┌─────┴─────┐   vp   ┌───────────┐  ring  ┌┴─────────┐
  vctrl, band[1:0] ────────►│ bail_vtoi ├───────►│ bail_ring ├───────►│ bail_buf ├──► clk
                            └───────────┘        └─────┬─────┘        └────┬─────┘
                                                       └────────◄──────────┘
                                                                run
```

The V-to-I converter forces vctrl across a tapped rsil string through a PMOS
pass device, with a two-stage amplifier whose complementary input pairs
cover 0.3 to 0.9 V. The pass device is the master of a 4:1 mirror. Its five
slaves feed one shared rail that supplies the five inverters of the ring,
and a bleed resistor from the rail to vss keeps the frequency proportional
to the control voltage. The buffer is AC coupled to one ring node and
restores a full-swing clock into a 20 fF divider input. en reaches the ring
through two latches in the buffer, the first open in clk's high phase and
the second in its low phase, so a disable stops clk low at the start of a
low phase without a runt, and a disabled VCO draws no bias current.

## Results

The whole VCO is drawn: the four leaves and the top with its guard ring
(`layout/`). Every row below simulates the leaves from the project's own
extraction of their layout, and the model row compares the Verilog-A
model with that circuit. Every figure comes from one run of
`signoff run signoff/bail.toml` (signoff 1.6c) on the design as committed
here, which took 1995 s on 8 cores and ended SIGNOFF PASS, and from
`signoff run` on each drawn leaf's configuration and the top's, each
SIGNOFF PASS on the same design. `.ci/run` on a fresh clone of commit
f00b836, which holds the same design, with an empty HOME printed the same
rows and ended SIGNOFF PASS for every configuration. Corners are tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C). The range rows run at both
temperature ends of every corner and show the worse end, and rows with
several points show their worst value or their span. At every corner and
temperature end some band covers 500 MHz to 1 GHz, and the range rows give
that band's ends; not every band does. Each jitter window of 64 periods
opens at least 198 ns after en rises: the quiet window of the floor and
drift rows at 198 ns, each aggressor window 40 ns after its aggressor
starts and 240 ns or more after en.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| osc_tt, frequency at 0.6 V, band 1 | 700 to 900 MHz | 712.8 |  |  | extracted |
| swing at clk | at least 90 % | 105.0 | 108.1 | 103.6 | extracted |
| range_low, f(0.3 V) in the covering band | at most 500 MHz | 389.4 | 402.7 | 379.8 | extracted |
| range_high, f(0.9 V) in the covering band | at least 1000 MHz | 1196.8 | 1234.8 | 1184.0 | extracted |
| kvco, every 0.1 V step | 0.7 to 2.2 GHz/V | 1.296 to 1.482 | 1.313 to 1.543 | 1.277 to 1.504 | extracted |
| supply, 1.08 to 1.32 V, every band | at most 15 % | 1.35 | 0.91 | 1.75 | extracted |
| jitter, 64 periods, aggressor running 40 ns before, own-pin tie | at most 15 ps | 0.46 to 3.18 | 4.03 to 5.87 | 2.13 to 3.11 | extracted |
| jitter_stretch | at most 8 ps | 3.18 | 5.87 | 3.11 | extracted |
| jitter_floor (own row) | at most 1.5 ps | 0.174 | 0.172 | 0.247 | extracted |
| jitter_drift (own row) | at most 0.3 ps | 0.154 | 0.149 | 0.206 | extracted |
| ring_symmetry | at most 5 % | 4.27 | 3.17 | 4.55 | extracted |
| startup, both temperature ends, re-enables included | at most 50 ns | 42.44 | 47.51 | 30.60 | extracted |
| ref_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | extracted |
| loop_pm | at least 45 deg | 55.42 | 62.69 | 48.56 | extracted |
| power at 800 MHz | at most 1.6 mW | 1.422 |  |  | extracted |
| f_mismatch, mean and 3 sigma of 40 samples | 740 to 860 MHz | 783.7 to 813.8 |  |  | extracted |
| model, worst of 20 points | at most 3 % | 0.941 | 1.241 | 0.539 | model against extracted |
| disable_pulse (own row) | at least 40 % | 47.80 | 46.79 | 47.61 | extracted |
| disable_stop (own row), clk ends low | 1 | 1 | 1 | 1 | extracted |
| disable_current (own row) | at most 3 uA | 1.227 | 0.909 | 2.519 | extracted |
| vp_injection (own row), vdd - vp per 15 mV of vsub | at most 0.2 mV | 0.0034 | 0.0031 | 0.0036 | extracted |

The drawn cells pass their own configurations in the same run
(`signoff run signoff/bail_ring.toml`, `bail_buf`, `bail_bias`,
`bail_vtoi` and `bail_top`): DRC in the kit's KLayout deck, LVS, and a
row on the extracted block. The top reads 704.5 MHz at 0.6 V in band 1 at
tt, 640.1 MHz at ss_cold and 789.3 MHz at ff_hot (top_osc_f, 630 to
823 MHz), 1.2 % below the VCO built from the leaves' own extractions at
each corner (the osc bench of the same run). The VCO covers 48092 um2
with its guard ring.

The jitter row binds the guard ring on a pin of its own, the tie that
gave the least jitter at ss_cold and ff_hot in `make ties` on the drawn
design (Jitter attempts, Drawn V-to-I and top). In the same run the 800
MHz point lay at 0.671 V in band 1 at tt, 0.730 V at ss_cold and 0.601 V
at ff_hot. The rows with the least margin are the startup row at ss_cold
and -20 C (47.51 ns against 50, in band 0 at 0.3 V on the first enable) and
loop_pm at ff_hot (48.56 degrees against 45, band 0 at 0.6 V).

`signoff/pending`, the list of what is still open, is empty, and
`doc/attempts/` records what was tried.

Run time: `.ci/run` on the fresh clone of commit f00b836 took 2450 s on
8 cores, of which the whole VCO's rows took 2014 s and its planted faults
297 s; its closing line read 0 s of CPU time, because `times` ran in a
pipe, which `.ci/run` no longer does. Fresh clones of the design before
(commits 4d32378, 44d0af5 and 2ba3442) took 1544, 1759 and 2089 s, so
the time lies on both sides of 30 minutes with the host's speed (Design
review, case 17).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | clean supply, 1.08 to 1.32 V, bias of every n-well and of the isolation rings |
| vss | ground | sources of every NMOS and the isolated p-wells that hold every NMOS and poly resistor |
| vsub | ground | p+ guard ring on a pin of its own; the substrate side of every n-well and isolation junction, no device body |
| en | input | enable, active high; low stops the ring in clk's low phase and turns off the bias; held low until vdd is up, because start-up is timed from its rise on a settled supply and a fast power-up can give a few clk pulses before en has first been high |
| band1, band0 | input | band select, binary, 0 is the slowest band; static, chosen at the operating temperature, because no band covers 500 MHz to 1 GHz at every corner and temperature (the datasheet's Operating conditions) |
| vctrl | input | control voltage, 0.3 to 0.9 V, gates only |
| clk | output | full-swing clock into the divider (20 fF) |

## Use

The tools on the machine are the IHP SG13G2 kit under `$PDK_ROOT`, xschem,
ngspice, Magic, netgen, KLayout, Tcl with tcltest, and `signoff`, the
sign-off command that the project needs and does not contain. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every failure is on the pending list `signoff/pending`. KLayout's scripting
is Python, so the three small KLayout scripts (the EXTBlock layer that
Magic leaves out, the flat copy that the extraction reads, and the layout
pictures) are Python; every other script is Tcl.

Build the netlists and the drawn cells, and run the whole VCO at tt,
printing its frequency and swing at 0.6 V control in band 1:

    make osc

Run the unit tests and the whole sign-off, as CI does:

    bash .ci/run

`make ties` runs the jitter bench under the three guard ring ties at every
corner and with each coupling path opened in turn, `make phases` runs it at
16 aggressor delays, and `make review` runs the benches of the design
review. `make crossings` runs each block's shortest bench once at the
crossings of process, supply, temperature and passives listed in
`bench/crossings.toml` and writes what each printed to `doc/crossings.rst`.
`make plots` draws the layout pictures in `doc/`, and `make curves` draws
the datasheet's curves with gnuplot from the last sign-off run and the
last `make ties`.

## Model

`model/bail_vco.va` is a Verilog-A model of the whole VCO with the pins of
`bail`, for the PLL-level frequency studies that are too long for the
transistors. `make all` compiles it with OpenVAF into
`build/model/bail_vco.osdi`. A deck loads it with `pre_osdi` in its control
block and instantiates it as an N device of a `.model` card.

The frequency is held as two block curves joined at vp, which carries no DC
current, so the movement of the mirror ratio with vctrl stays out of the
model. The V-to-I gives vdd - vp as a cubic in vctrl for each band, and vdd
- vp follows that value through a first-order lag, which stands for the
settling of the control path. The ring gives the logarithm of its frequency
as a quartic in vdd - vp, and a linear supply term scales the frequency.
The pass device and the slaves run near weak inversion, so the whole
control span moves vdd - vp by only 55 to 75 mV, and one mV of error in vdd
- vp is 1.6 to 1.7 % of frequency. The phase, in cycles, is an internal
node integrated by ddt, and clk is a smooth function of it that rises
through vdd/2 at every whole cycle. No event function is used, because
OpenVAF compiles them wrongly. The rate is zero in the operating point,
where a leak of 1 pS holds the phase at zero. The band pins and en are read
through smooth thresholds at vdd/2. en low stops the phase and holds clk
low, but the start-up of the VCO is not modelled.

| Parameter | Meaning | Fitted from |
|---|---|---|
| level0 to level3, slope0 to slope3, curve0 to curve3, cubic0 to cubic3 | vdd - vp in each band as a cubic in (vctrl - control_mid), control_mid = 0.6 V | bail_bias and bail_vtoi with the slaves of bail_ring on vp, control held at 0.3 to 0.9 V in 0.1 V steps for 80 ns each |
| tau | time constant of the lag on vdd - vp | the same run in band 1, the control step from 0.6 to 0.7 V |
| drive_mid, frequency_mid, ring_slope, ring_curve, ring_cubic, ring_quartic | ln(f / frequency_mid) as a quartic in (vdd - vp - drive_mid) | bail_ring with bail_buf and the 20 fF load, vdd - vp held at eight levels for 16 ns each (the lowest from enable to 56 ns), spanning what the V-to-I gives with 5 mV to spare |
| supply_gain, supply_mid | relative change of frequency for each volt of supply about supply_mid | the same ring at a supply 5 % higher, three of the levels |
| sharpness, logic_width | shape of clk and width of the logic thresholds | fixed |

The model bench (`signoff sim signoff/bail.toml model --corner CORNER`)
fits these parameters at the corner being judged, then runs the model and
the whole circuit (transistors, with every leaf extracted) at 0.3, 0.45,
0.6, 0.75 and 0.9 V in every band. The V-to-I is run with the ring held
still, because its DC output does not depend on the ring's state. The
whole circuit runs to 66 ns in the fixture of the other benches and its
frequency is taken over up to five periods from the first rising edge
after 55 ns, as in the mismatch bench. Below about 550 MHz fewer periods
fit before 66 ns, and at least one is used. The bench prints each point's
two frequencies and its error as `f_err_pct`, which the model row holds
to 3 %. It makes 20 whole-circuit runs, four V-to-I runs of 600 ns
without oscillation, two ring runs of 168 and 88 ns, and one model run.
Its figures are in the table of results, and its planted fault reruns it
at every corner, which takes most of the 264 s of the faults check.

The planted fault `tests/faults/tap2_gate_vctrl.patch` wires the gate of
the tap2 switch to vctrl, in the schematic and in the drawn V-to-I, so the
current of bands 0 to 2 steps between two strings partway through the
control span. The model row catches it, because a smooth curve of vdd - vp
against vctrl no longer follows those bands. In the faults check of the
run named under Results, the patched copy read 4.62 % at tt, 3.75 % at
ss_cold and 1.65 % at ff_hot. The first planted fault,
`tests/faults/decode_t1_and.patch`, runs band 1 on band 0's string, and
osc_tt read 562.9 MHz on its copy in the same run.

`make study` fits the model at tt through the model bench and runs a
charge-pump PLL around it in every band, with a 50 MHz reference, a divider
of 16, a 50 uA pump and a second-order loop filter. It writes the control
voltage at lock and the lock time (the last time vctrl lies more than 2 mV
from its final value) to `build/study/study.md`.

With the model fitted at tt in the run named under Results, the study
read as below (`tclsh bench/model_study.tcl` on that run's tt folder of
the model bench, which is what `make study` does after its own fit).

| Band | Target | Control at lock | Lock time |
|---|---|---|---|
| 0 | 800 MHz | 0.8293 V | 1.62 us |
| 1 | 800 MHz | 0.6717 V | 0.90 us |
| 2 | 800 MHz | 0.5330 V | 0.92 us |
| 3 | 800 MHz | 0.4215 V | 1.50 us |

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics (xschem) and the top netlist `bail.spice` |
| bench/ | ngspice decks, command benches in Tcl, the package and substrate model, `measure.tcl`, the crossings, the model bench and study, the curves (`plot.tcl`) |
| layout/ | Magic scripts of the four leaves and the top, their shared drawing procedures, the extraction that simulations use (`flatten.py`, `extract.tcl`), and `substrate.tcl`, which writes the substrate model from the drawn top |
| signoff/ | configurations (the whole VCO's rows, each drawn leaf alone, and the drawn top), locked limits and the pending list |
| tests/ | tcltest tests of the measurement code, their cases, and planted faults |
| doc/ | datasheet, design review, layout, crossings, design failures, attempts, layout pictures and curves |
