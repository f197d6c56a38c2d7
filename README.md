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

Every figure below comes from the schematics (each leaf cell netlisted from its xschem schematic, with junction areas and estimated wire capacitors) in the run of `signoff run signoff/alamid.toml` named under the table.
Nothing comes from an extracted layout or from the model yet, and the rows on calibration, the model and the logic are open.

RESULTS_TABLE

## Use

The project needs ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines.
`signoff` judges the benches against the locked limits in `signoff/alamid.limits.toml`.
Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that all that failed is on the list of open items in `signoff/pending`.

Build the cells and run the main job, the whole modulator at the typical corner:

    make main

Run the tests, as CI does:

    make test

`make test` netlists every schematic from source into `build/`, prints `signoff/pending` and runs `signoff run signoff/alamid.toml`, which simulates every bench at tt, slow_cold and fast_hot.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | leaf cells, xschem schematics and symbols |
| netlist/ | the levels above, hand-written SPICE (ota1, ota2, integrator1, integrator2, modulator) |
| benches/ | ngspice testbenches named by the locked rows, and benches/blocks/ for each leaf cell |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | design review, design failures |
