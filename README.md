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

The ring, the buffer and the bias are drawn, and every row simulates the
project's own extraction of them (Layout). The V-to-I is still a
schematic with estimated wire loads, which is why sign-off reports the
rows as met on the schematic. Every figure below comes from one run:
`.ci/run` on a fresh clone of commit 1a164a4 with an empty HOME, which took
1072 s on 8 cores (the whole sign-off of the VCO 997 s of it). Corners are
tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V,
85 C). The range rows run at both temperature ends of every corner and
show the worse end, and rows with several points show their span.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| osc_tt, frequency at 0.6 V, band 1 | 700 to 900 MHz | 712.1 |  |  | yes |
| swing at clk | at least 90 % | 105.2 | 108.2 | 103.7 | yes |
| range_low, f(0.3 V) in the covering band | at most 500 MHz | 389.9 | 404.8 | 379.5 | yes |
| range_high, f(0.9 V) in the covering band | at least 1000 MHz | 1197.2 | 1222.9 | 1183.6 | yes |
| kvco, every 0.1 V step | 0.7 to 2.2 GHz/V | 1.294 to 1.482 | 1.293 to 1.498 | 1.275 to 1.505 | yes |
| supply, 1.08 to 1.32 V, every band | at most 15 % | 1.47 | 0.90 | 1.74 | yes |
| jitter, 64 periods, aggressor running, own-pin tie | at most 15 ps | 0.68 to 2.96 | 1.62 to 4.11 | 0.35 to 1.87 | yes |
| jitter_stretch | at most 8 ps | 2.96 | 4.11 | 1.87 | yes (stretch) |
| jitter_floor (own row) | at most 1.5 ps | 0.106 | 0.090 | 0.157 | yes |
| jitter_drift (own row) | at most 0.3 ps | 0.091 | 0.074 | 0.126 | yes |
| ring_symmetry | at most 5 % | 4.33 | 3.22 | 4.58 | yes |
| startup, re-enables included | at most 50 ns | 34.06 | 48.07 | 29.07 | yes |
| ref_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | yes |
| loop_pm | at least 45 deg | 60.07 | 64.49 | 54.81 | yes |
| power at 800 MHz | at most 1.6 mW | 1.387 |  |  | yes |
| f_mismatch, mean and 3 sigma of 40 samples | 740 to 860 MHz | 782.3 to 814.6 |  |  | yes |
| disable_pulse (own row) | at least 40 % | 47.52 | 46.61 | 47.25 | yes |
| disable_stop (own row), clk ends low | 1 | 1 | 1 | 1 | yes |
| disable_current (own row) | at most 3 uA | 0.613 | 0.483 | 1.625 | yes |
| vp_injection (own row), vdd - vp per 15 mV of vsub | at most 0.2 mV | 0.0014 | 0.0012 | 0.0015 | yes |
| model | at most 3 % | | | | pending, not in CI |


The drawn cells also pass their own configurations in the same run
(`signoff run signoff/bail_ring.toml`, `signoff/bail_buf.toml` and
`signoff/bail_bias.toml`): DRC
in the kit's KLayout deck, LVS, and their rows on the extracted block.
The ring alone at 70 uA reads its frequency (ring_alone_f, 550 to
1000 MHz) and the spread of its five stage delays (ring_alone_spread,
at most 5 %), and the buffer alone its output swing. The ring covers
7617 um2 and the buffer 2410 um2.

The jitter row binds the guard ring on a pin of its own, the tie that gave
the least jitter at every corner in ``make ties`` (Jitter attempts,
Isolated wells). In the same run the 800 MHz point lay at 0.672 V in band 1 at tt,
0.732 V at ss_cold and 0.601 V at ff_hot. The startup row at ss_cold
(48.07 ns) has the least margin. The vpstep bench measures 19.4 to 22.6 ps of period for
each mV held on vdd - vp (``signoff sim signoff/bail.toml vpstep --corner
tt,ss_cold,ff_hot``).

Parts not built yet and rows not met stand in `signoff/pending` with their
reason, and `doc/attempts/` records what was tried.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | clean supply, 1.08 to 1.32 V, bias of every n-well and of the isolation rings |
| vss | ground | sources of every NMOS and the isolated p-wells that hold every NMOS and poly resistor |
| vsub | ground | p+ guard ring on a pin of its own; the substrate side of every n-well and isolation junction, no device body |
| en | input | enable, active high; low stops the ring in clk's low phase and turns off the bias |
| band1, band0 | input | band select, binary, 0 is the slowest band |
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
without oscillation, two ring runs of 168 and 88 ns, and one model run,
7.6 CPU minutes at tt (`signoff sim signoff/bail.toml model --corner tt`
before the bench joined that configuration, 2.5 minutes on four cores).
Its figures are in the table of results.

The planted fault `tests/faults/tap2_gate_vctrl.patch` wires the gate of
the tap2 switch to vctrl, in the schematic and in the drawn V-to-I, so the
current of bands 0 to 2 steps between two strings partway through the
control span. The model row catches it, because a smooth curve of vdd - vp
against vctrl no longer follows those bands. On a patched copy the model
bench at tt read 5.0 %, with three points above 3 %.

`make study` fits the model at tt through the model bench and runs a
charge-pump PLL around it in every band, with a 50 MHz reference, a divider
of 16, a 50 uA pump and a second-order loop filter. It writes the control
voltage at lock and the lock time (the last time vctrl lies more than 2 mV
from its final value) to `build/study/study.md`.

With the model fitted at tt, the study read as below (`tclsh
bench/model_study.tcl build/model_tt build/study` on the folder of the tt
run in the table above, which is what `make study` does after its own fit).

| Band | Target | Control at lock | Lock time |
|---|---|---|---|
| 0 | 800 MHz | 0.8296 V | 1.62 us |
| 1 | 800 MHz | 0.6720 V | 0.89 us |
| 2 | 800 MHz | 0.5333 V | 0.92 us |
| 3 | 800 MHz | 0.4217 V | 1.50 us |

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics (xschem) and the top netlist `bail.spice` |
| bench/ | ngspice decks, command benches in Tcl, the package and substrate model, `measure.tcl`, the crossings, the model bench and study, the curves (`plot.tcl`) |
| layout/ | Magic scripts of the four leaves and the top, their shared drawing procedures, the extraction that simulations use (`flatten.py`, `extract.tcl`), and `substrate.tcl`, which writes the substrate model from the drawn top |
| signoff/ | configurations (the whole VCO's rows, each drawn leaf alone, and the drawn top), locked limits and the pending list |
| tests/ | tcltest tests of the measurement code, their cases, and planted faults |
| doc/ | datasheet, design review, layout, crossings, design failures, attempts, layout pictures and curves |
