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
wire loads. The figures below come from single-bench runs
(``signoff sim signoff/bail.toml BENCH --corner CORNER``) made while the
design was closed, and the Run column says on which state of the design
each was made: "final" is the committed design; "final, CI" is the
whole sign-off run that `.ci/run` made on a fresh clone of commit 415df54,
read from its bench logs before the run had finished; "shielded" is the drawn,
shielded ring and buffer before the ring's CD loads were enlarged to
3.3 by 2.05 um (which slows the ring by about 3 %); "schematic" is the
isolated design with the ring and buffer still as schematics. Corners are
tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V,
85 C). The range rows run at both temperature ends of every corner and show
the worse end.

| Row | Limit | tt | ss_cold | ff_hot | Met | Run |
|---|---|---|---|---|---|---|
| osc_tt, frequency at 0.6 V, band 1 | 700 to 900 MHz | 712.6 | | | yes | final, osc |
| swing at clk | at least 90 % | 105.2 | | | yes | final, osc |
| range_low, f(0.3 V) in the covering band | at most 500 MHz | 425.2 | 445.2 | 410.0 | yes | schematic, range |
| range_high, f(0.9 V) in the covering band | at least 1000 MHz | 1286.7 | 1323.6 | 1261.9 | yes | schematic, range |
| kvco, every 0.1 V step | 0.7 to 2.2 GHz/V | 1.372 to 1.595 | 1.374 to 1.607 | 1.34 to 1.606 | yes | schematic, range |
| supply, 1.08 to 1.32 V, every band | at most 15 % | 1.42 | 0.97 | 1.65 | yes | schematic, supply |
| jitter, 64 periods, aggressor running, own-pin tie | at most 15 ps | 0.54 to 2.23 | 1.65 to 3.21 | 1.01 to 2.15 | yes | final, CI |
| jitter_stretch | at most 8 ps | 2.23 | 3.21 | 2.15 | yes (stretch) | final, CI |
| jitter_floor (own row) | at most 1.5 ps | 0.148 | 0.137 | 0.157 | yes | final, CI |
| jitter_drift (own row) | at most 0.3 ps | 0.097 | 0.076 | 0.124 | yes | final, CI |
| ring_symmetry | at most 5 % | 4.35 | 3.23 | 4.59 | yes | final, CI |
| startup, re-enables included | at most 50 ns | 33.41 | 45.20 (46.9 shielded) | 27.70 | yes | schematic; ss_cold also shielded |
| ref_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | yes | schematic, refstart |
| loop_pm | at least 45 deg | 60.07 | 64.50 | 54.80 | yes | ss_cold final; tt and ff_hot with the amplifier and gate seeded at vdd - 0.45 V |
| power at 800 MHz | at most 1.6 mW | 1.362 | | | yes | shielded, power |
| f_mismatch, mean and 3 sigma of 40 samples | 740 to 860 MHz | 788.6 to 820.2 | | | yes | schematic, at 0.625 V |
| disable_pulse (own row) | at least 40 % | 47.49 (47.4 shielded) | 49.20 | 47.71 | yes | schematic, disable |
| disable_stop (own row), clk ends low | 1 | 1 | 1 | 1 | yes | schematic, disable |
| disable_current (own row) | at most 3 uA | 0.634 (0.61 shielded) | 0.509 | 1.636 | yes | schematic, disable |
| vp_injection (own row), vdd - vp per 15 mV of vsub | at most 0.2 mV | 0.0029 | 0.00052 | 0.00096 | yes | tt final, others schematic |
| model | at most 3 % | | | | not built | |

The jitter row binds the guard ring on a pin of its own, the tie that gave
the least jitter at every corner in ``make ties`` (Jitter attempts,
Isolated wells). The 800 MHz point lies at 0.671 V in band 1 at tt on the
final design. The vpstep bench measures 19.4 to 22.6 ps of period for
each mV held on vdd - vp (``signoff sim signoff/bail.toml vpstep --corner
tt,ss_cold,ff_hot``). The ring and buffer pass DRC in the kit's
KLayout deck and LVS (``signoff run signoff/bail_ring.toml`` and
``signoff/bail_buf.toml``); the ring covers 7617 um2 and the buffer
2410 um2.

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
is Python, so the two small KLayout scripts (the EXTBlock layer that Magic
leaves out, and the layout pictures) are Python; every other script is Tcl.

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
| layout/ | Magic scripts of the drawn ring and buffer, their shared drawing procedures, and `substrate.tcl`, which writes the substrate model from the drawn cells and the floorplan |
| signoff/ | configurations (the whole VCO, and the drawn ring and buffer alone), locked limits and the pending list |
| tests/ | tcltest tests of the measurement code, their cases, and planted faults |
| doc/ | design review, layout, crossings, design failures, attempts and layout pictures |
