# ALAMID

ALAMID is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2, built from sg13_lv devices only.
It reads rail voltages and sense-resistor drops for the telemetry channel of a power-management chip: a differential input of up to ±0.8 V, sampled at 2 MHz and oversampled 128 times, for a band of 7.8 kHz.
It runs from 1.08 to 1.32 V and from -40 to 125 C.
Both integrators use a fully differential two-stage Miller op-amp whose nulling resistor is a triode NMOS biased from a replica of the second-stage driver, so that Ron follows 1/gm of the driver and the phase margin holds over corners.
A six-bit current DAC trims the first op-amp's offset after every reset.

## Block diagram

```
              vrefp vrefn                                      vdd vss
                │     │                                         │
           ┌────┴─────┴───┐ vcmo, vcmi                     ┌────┴────┐ ib1, ib2, ibt
           │    refgen    ├────────────┬───────────────┐   │  bias   ├──────────────┐
           └──────────────┘            │               │   └─────────┘              │
                                       ▼               ▼                            ▼
 inp ──►┌─────────────────────┐ x1 ┌──────────────────────┐ x2 ┌────────────┐
 inn ──►│ integrator1         ├───►│ integrator2          ├───►│ comparator ├──┬──► bit
        │ Cs1 1.2p, Ci1 4.8p  │    │ Cs2 0.6p, Cd2 0.3p,  │    │ StrongARM  │  │
        │ ota1 (ota, cmfb,    │    │ Ci2 1.2p             │    │ + SR latch │  │
        │ trim_dac)           │    │ ota2 (ota, cmfb)     │    └─────▲──────┘  │
        └──────────▲──────────┘    └──────────▲───────────┘          │ p1      │
                   │ phases, reference select, reset                 │         │
 clk, rst, cal ──► └──────────────────────────┴───── clockgen ───────┴─────────┘
 trim[5:0] ──► trim_dac
```

## Results

Every figure below comes from the schematics (each leaf cell netlisted from its xschem schematic, with junction areas and estimated wire capacitors), in one run of `make test` (`signoff run signoff/alamid.toml`) on the committed sources.
Nothing comes from an extracted layout or from the model.
"Run stops" marks a transient that ngspice ended with "timestep too small", which is open and described under Design failures.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ones density, +0.2 V, 256 clocks | 0.605 to 0.645 | 0.625 | 0.625 | run stops (open) |
| power, whole modulator with references | at most 0.65 mW at tt | 0.326 mW | | |
| first op-amp DC gain | at least 60 dB | 67.9 dB | 68.7 dB | 66.1 dB |
| first op-amp phase margin, integrator load | at least 55 deg | 82.3 | 84.3 | 79.4 |
| first op-amp common-mode phase margin | at least 45 deg | 71.2 | 72.4 | 69.3 |
| second op-amp phase margin | at least 55 deg | 99.5 | 101.9 | 99.2 |
| second op-amp common-mode phase margin | at least 45 deg | 77.9 | 77.6 | 76.4 |
| start-up after a 10 us supply ramp | at most 20 us | 8.9 us | 9.9 us | 9.9 us |
| trim range, mid code to top code | at least 15 mV | 17.5 mV | 20.8 mV | 15.9 mV |
| trim range, bottom code to mid code | at least 15 mV | 18.1 mV | 21.4 mV | 16.4 mV |
| trim step (budget) | 0.5 to 0.6 mV | 0.565 | 0.670 (open) | 0.513 |
| ones at code 0 and 63, cal asserted | more at 63 | run stops (open) | run stops (open) | 119 and 129 |

The rows on calibrated offset, SNDR, the model and the calibration logic are not built yet and stand in `signoff/pending` with every other open item.
The extracted rows (DC gain, phase margin) are held on the schematic until ota1 is drawn.

## Use

The project needs ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines.
`signoff` judges the benches against the locked limits in `signoff/alamid.limits.toml`.
Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that all that failed is on the list of open items in `signoff/pending`.

Build the cells and run the main job, the whole modulator at the typical corner:

    make main

Run the tests, as CI does:

    make test

`make test` netlists every schematic from source into `build/`, runs the tests of the layout rule script, prints `signoff/pending`, and runs `signoff run` on both configurations: `signoff/ota1.toml` (kind analog, the first op-amp, which judges its rows on the extracted layout once it is drawn) and `signoff/alamid.toml` (kind models, every bench at tt, slow_cold and fast_hot).

## Layout rules

`layout/rules.py` measures two of the kit's rules on a drawn GDS, apart from the kit's DRC deck.
It is written in Python on the klayout module of `$PYTHON_EXE`, because the Tcl on the design machines has no geometry library.
LU.b takes the farthest point of any N+ Activ outside NWell from its nearest contacted substrate tie.
The spacing rules take the smallest space beside a wide line over a parallel run on Metal1 to Metal5 (M1.e to M5.f) and on TopMetal2 (TM2.bR), with the widths and runs of the kit's rules.

    $PYTHON_EXE layout/rules.py cell.gds [--top CELL]

Every figure is printed on its own line with its place in um and PASS or FAIL, and `none` where no wide line has a neighbour within twice the limit.
The script exits with 1 when a figure misses its limit, and with 2 when the GDS cannot be read, has several top cells and no `--top`, or holds no shape on the measured layers.
`make rules-test`, which `make test` runs first, writes known-answer layouts into `build/rules/` with `tests/cases/rules_cases.py` and checks every figure, place and exit status against them.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | leaf cells: xschem schematics and symbols, typed out by `cells/NAME.tcl` (`make schematics`) except the hand-drawn tgate |
| netlist/ | the levels above, hand-written SPICE (ota1, ota2, integrator1, integrator2, modulator) |
| benches/ | ngspice testbenches named by the locked rows and by the project's own rows in `signoff/alamid.toml`, and benches/blocks/ for each leaf cell |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| layout/ | the script that measures LU.b and the spacing beside wide lines on a drawn GDS |
| tests/ | planted faults (tests/faults/), test inputs (tests/cases/) and the tests of layout/rules.py |
| doc/ | design review, design failures |
