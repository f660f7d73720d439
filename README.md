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
through a latch in the buffer that is open only while clk is low, so a
disable stops clk low without a runt, and a disabled VCO draws no bias
current.

## Results

The ring and the buffer are drawn and every row simulates their
extraction. The bias and the V-to-I are still schematics with estimated
wire loads, which is why sign-off reports the rows as met on the
schematic. Every figure below comes from one run: `.ci/run` on a fresh
clone of commit 1f45bac with an empty HOME, which took 1692 s on 8 cores
(the whole sign-off of the VCO 1617 s of it). Corners are tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C). The
range rows run at both temperature ends of every corner and show the
worse end, and rows with several points show their span.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| osc_tt, frequency at 0.6 V, band 1 | 700 to 900 MHz | 712.6 | | | yes |
| swing at clk | at least 90 % | 105.2 | 108.2 | 103.7 | yes |
| range_low, f(0.3 V) in the covering band | at most 500 MHz | 390.4 | 406.2 | 379.8 | yes |
| range_high, f(0.9 V) in the covering band | at least 1000 MHz | 1197.5 | 1226.6 | 1183.8 | yes |
| kvco, every 0.1 V step | 0.7 to 2.2 GHz/V | 1.294 to 1.481 | 1.291 to 1.498 | 1.275 to 1.504 | yes |
| supply, 1.08 to 1.32 V, every band | at most 15 % | 1.49 | 0.97 | 1.73 | yes |
| jitter, 64 periods, aggressor running, own-pin tie | at most 15 ps | 1.39 to 2.63 | 1.68 to 2.71 | 0.54 to 1.87 | yes |
| jitter_stretch | at most 8 ps | 2.63 | 2.71 | 1.87 | yes (stretch) |
| jitter_floor (own row) | at most 1.5 ps | 0.106 | 0.082 | 0.160 | yes |
| jitter_drift (own row) | at most 0.3 ps | 0.093 | 0.073 | 0.129 | yes |
| ring_symmetry | at most 5 % | 4.34 | 3.22 | 4.58 | yes |
| startup, re-enables included | at most 50 ns | 35.55 | 47.98 | 28.72 | yes |
| ref_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | yes |
| loop_pm | at least 45 deg | 60.07 | 64.49 | 54.81 | yes |
| power at 800 MHz | at most 1.6 mW | 1.386 | | | yes |
| f_mismatch, mean and 3 sigma of 40 samples | 740 to 860 MHz | 788.8 to 811.1 | | | yes |
| disable_pulse (own row) | at least 40 % | 47.52 | 46.62 | 47.21 | yes |
| disable_stop (own row), clk ends low | 1 | 1 | 1 | 1 | yes |
| disable_current (own row) | at most 3 uA | 0.613 | 0.483 | 1.625 | yes |
| vp_injection (own row), vdd - vp per 15 mV of vsub | at most 0.2 mV | 0.0013 | 0.0011 | 0.0014 | yes |
| model | at most 3 % | | | | not built |

The drawn cells also pass their own configurations in the same run
(`signoff run signoff/bail_ring.toml` and `signoff/bail_buf.toml`): DRC
in the kit's KLayout deck, LVS, and their rows on the extracted block.
The ring alone at 70 uA reads its frequency (ring_alone_f, 550 to
1000 MHz) and the spread of its five stage delays (ring_alone_spread,
at most 5 %), and the buffer alone its output swing. The ring covers
7617 um2 and the buffer 2410 um2.

The jitter row binds the guard ring on a pin of its own, the tie that gave
the least jitter at every corner in ``make ties`` (Jitter attempts,
Isolated wells). In the same run the 800 MHz point lay at 0.671 V in band 1 at tt,
0.732 V at ss_cold and 0.601 V at ff_hot. The vpstep bench measures 19.4 to 22.6 ps of period for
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
`make plots` draws the layout pictures in `doc/`.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics (xschem) and the top netlist `bail.spice` |
| bench/ | ngspice decks, command benches in Tcl, the package and substrate model, `measure.tcl`, the crossings |
| layout/ | Magic scripts of the drawn ring and buffer, their shared drawing procedures, the extraction that simulations use (`flatten.py`, `extract.tcl`), and `substrate.tcl`, which writes the substrate model from the drawn cells and the floorplan |
| signoff/ | configurations (the whole VCO, and the drawn ring and buffer alone), locked limits and the pending list |
| tests/ | tcltest tests of the measurement code, their cases, and planted faults |
| doc/ | design review, layout, crossings, design failures, attempts and layout pictures |
