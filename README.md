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

Figures come from schematics with estimated wire loads; no cell is drawn
yet. Unless the last column says otherwise they are from the whole sign-off
run ``signoff run signoff/bail.toml`` that `.ci/run` made on a fresh clone,
at each corner (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -20 C; ff_hot: ff,
1.32 V, 85 C). The range rows run
at both temperature ends of every corner and show the worse end.

| Row | Limit | tt | ss_cold | ff_hot | Met | Run |
|---|---|---|---|---|---|---|
| osc_tt, frequency at 0.6 V, band 1 | 700 to 900 MHz | 770.8 | | | yes | signoff run, tt |
| swing at clk | at least 90 % | 105.8 | 109.5 | 103.9 | yes | signoff run |
| range_low, f(0.3 V) in the covering band | at most 500 MHz | 425.3 | 445.4 | 410.1 | yes | signoff run, -20 and 85 C |
| range_high, f(0.9 V) in the covering band | at least 1000 MHz | 1286.2 | 1321.7 | 1261.7 | yes | signoff run, -20 and 85 C |
| kvco, every 0.1 V step | 0.7 to 2.2 GHz/V | 1.37 to 1.60 | 1.38 to 1.61 | 1.34 to 1.61 | yes | signoff run, -20 and 85 C |
| supply, 1.08 to 1.32 V, every band | at most 15 % | 1.40 | 1.04 | 1.65 | yes | signoff run |
| jitter, 64 periods, aggressor running | at most 15 ps | 221.3 | 287.6 | 195.9 | no | signoff run |
| jitter_stretch | at most 8 ps | 221.3 | 287.6 | 195.9 | no (stretch) | signoff run |
| ring_symmetry | at most 5 % | 1.18 | 0.89 | 1.46 | yes | signoff run |
| startup | at most 50 ns | 31.5 | 43.0 | 20.7 | yes | signoff run |
| ref_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | yes | signoff run |
| loop_pm | at least 45 deg | 59.97 | 64.31 | 54.69 | yes | signoff run |
| power at 800 MHz | at most 1.6 mW | 1.213 | | | yes | signoff run, tt |
| f_mismatch, mean and 3 sigma of 40 samples | 740 to 860 MHz | 789.3 to 817.7 | | | yes | signoff run, tt |
| model | at most 3 % | | | | not built | |
| vp_injection (own row), vdd - vp per 15 mV of vsub | at most 0.2 mV | 0.257 | 0.256 | 0.218 | no | signoff run |

The band that covers 500 MHz to 1 GHz, with its margin, is band 1 at tt and
-20 C (24.8 %), band 2 at tt and 85 C (17.6 %), band 2 at ss_cold and
-20 C (18.0 %), band 3 at ss_cold and 85 C (12.3 %), band 0 at ff_hot and
-20 C (28.4 %) and band 1 at ff_hot and 85 C (21.9 %). The 800 MHz point
lies at 0.622 V in band 1 at tt, where the VCO draws 1.21 mW.

Rows that are not met stand in `signoff/pending` with their reason, and
`doc/attempts/` records what was tried. The jitter is set by the substrate
under the VCO, which follows the pad drivers' ground to 0.62 to 0.74 V
through the planned guard ring resistance of 675 Ohm; with that resistance
at 0 the jitter at tt was 14.4 ps. The quiet floor (aggressor held still)
is 1.4 ps at tt, 4.5 ps at ff_hot and 10.5 ps at ss_cold, where the loop is
still settling 40 ns after enable.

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
