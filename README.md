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
        │ Cs1 1.2p, Ci1 7.2p  │    │ Cs2 0.9p, Cd2 0.3p,  │    │ StrongARM  │  │
        │ ota1 (ota, cmfb,    │    │ Ci2 1.2p             │    │ + SR latch │  │
        │ trim_dac)           │    │ ota2 (ota, cmfb)     │    └─────▲──────┘  │
        └──────────▲──────────┘    └──────────▲───────────┘          │ p1      │
                   │ phases, reference select, reset                 │         │
 clk, rst, cal ──► └──────────────────────────┴───── clockgen ───────┴─────────┘
 trim[5:0] ──► trim_dac                 calibration (rtl) ◄── bit, drives cal and trim[5:0]
```

## Results

The datasheet (doc/datasheet.rst) holds every row at every corner, written by `doc/results.tcl` from the CI run of commit e152bbc on a clean clone, with the source of each figure: the model, the schematic, the extracted layout (layout), or a whole-circuit run of drawn and schematic cells together (mixed).
The first op-amp (ota, cmfb, the trim DAC and ota1), the op-amp and CMFB of the second integrator and the bias are simulated from their extracted layout, and the clock generator, comparator, references and switches from their schematics.
The model's rows come from the modulator bench, which runs the transistor record and then the model at the same corner.
The model's noise figures are estimates from .noise, since ngspice's devices are silent in a transient.
The rows of the specification from that run:

| row | limit | source | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| SNDR, -6 dBFS, OSR 128, seed 1 | at least 80 dB | model | 79.93 (open) | 80.91 | 79.77 (open) |
| input offset after calibration | within 1.0 mV | model, offsets from the layout | 0.284 | 0.315 | 0.268 |
| the same over 20 mismatch seeds at each corner | within 1.0 mV | model, offsets from the layout | -0.160 to 0.588 over all 60 | | |
| trim range, mid code to top and bottom to mid | at least 15 mV | layout | 17.7, 18.3 | 19.8, 20.5 | 16.6, 17.2 |
| first op-amp DC gain | at least 60 dB | layout | 68.9 | 70.3 | 66.6 |
| first op-amp phase margin, integrator load | at least 55 deg | layout | 74.6 | 78.4 | 71.1 |
| ones density, +0.2 V, 256 clocks | 0.605 to 0.645 | mixed | 0.621 | 0.625 | 0.625 |
| power | at most 0.65 mW at tt | mixed | 0.320 | | |
| model minus transistors, ones of 256 | within 3 | model, mixed | 2 | 0 | 0 |
| SNDR and SFDR stretch | 86 and 92 dB | model | 79.93, 90.77 | 80.91, 91.76 | 79.77, 89.65 |
| calibration logic: failures, unknowns after reset | 0 | Icarus | 0, 0 | | |
| calibration logic routed: setup and hold slack, slow and fast, 5 % derate | at least 0 ns | OpenROAD | 446.7, 0.587, 448.6, 0.174 | | |
| calibration logic: violations after detailed routing | 0 | OpenROAD | 0 | | |

The SNDR row misses at tt and fast_hot because the first op-amp's noise is over its budget lines (216 uV2 white and 214 uV2 flicker in the band at fast_hot against 60 and 30).
With those two lines at the budget the model reads 82.4 to 82.6 dB at tt.
A fitted record scatters by about 0.5 dB from seed to seed, and the tt figure read 80.27 dB in the run before the references were decoupled and the second trim DAC was replaced, with block parameters that agree to four digits.
The three sizing attempts on the op-amp's noise are in the Design failures document, and chopping the first op-amp waits for its design review.
The model follows the transistor record clock by clock within 0.04 to 0.42 mV RMS in x1 and 0.24 to 2.45 mV in x2 (rows model_x1_agreement and model_x2_agreement), and the tt figure of x1 misses its 0.35 mV because of the first clock after release alone.
Rows marked open, and every other open item, stand in `signoff/pending` with their reasons.
`signoff/ota1.toml` ends in SIGNOFF PASS: DRC and LVS of ota, cmfb, trim_dac, bias and ota1 are clean, its three locked rows hold on the extracted cells, and its planted layout fault (a missing TopVia1 under both Cc top plates) is caught by LVS.
The crossings outside CI are recorded in the Crossings document in doc/, which `make crossings` writes; they ran on the schematic before the cells were drawn.

## Run time

A clean clone of commit e152bbc ran `.ci/run` with an empty HOME in 29.2 minutes of wall time on 8 cores and used 150.6 CPU minutes (user and system time from `/usr/bin/time -v` around the whole script).
The budget of 120 CPU minutes, 10 minutes a run and 30 minutes of wall time holds on a machine where the landed tt record (commit 5f2a9d3) takes 16 minutes.
On this machine that record, run beside the CI run, took 24.6 CPU minutes, so the limits scale by 1.54 to 184.5 CPU minutes, 15.4 minutes a run and 46 minutes of wall time.
The CPU and wall time hold, but the modulator bench (about 20 CPU minutes a corner) and the two swing records (17 minutes each) run past 15.4 minutes, which stands open as modulator_cpu_budget.

Minutes of each bench in that run, summed over its runs from the times of its run folder's files, which bounds the CPU time from above on a loaded machine:

| bench | runs | minutes | longest run |
|---|---|---|---|
| modulator (record, block runs, model) | 3 | 67.1 | 22.7 |
| startup | 3 | 22.4 | 7.7 |
| swing_positive, swing_negative | 2 | 34.5 | 17.3 |
| calibration | 63 | 15.8 | 0.6 |
| comparator_offset | 20 | 7.4 | 0.6 |
| ota1_loop, ota2_loop, ota1_noise, comparator | 12 | 12.8 | 1.4 |
| cal_flow, cal_logic | 2 | 3.6 | 3.1 |
| trim | 63 | 2.3 | 0.1 |
| clockgen, trim_dac, bias, refgen, tgate | 75 | 2.4 | 0.4 |

The modulator bench counts its own CPU time: 1044.8, 963.9 and 1023.3 seconds for the record at tt, slow_cold and fast_hot, about 40 for the block runs, 102 for the two model runs of 2^17 clocks and 9 for the sine fits.
The tt record costs 71 % of the landed one (1044.8 against 1475.7 CPU seconds for the landed tt record run beside it), against a target of 40 %.
The KLU solver, a strobe window read at each record's own corner, decoupled references and one trim DAC in place of two made the difference, and the Design failures document gives each change with what it saved and the changes that were tried and not kept.

## Use

The project needs ngspice, xschem, Magic, KLayout's Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, tclsh with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`.
The design machines' image provides all of them. tcllib is also installed from apt by `.ci/run`, and `math::fourier` and `math::linearalgebra` both serve the sine fit, so no package stands in for them.
It also needs `signoff`, the sign-off command installed on the design machines.
`signoff` judges the benches against the locked limits in `signoff/alamid.limits.toml`.
Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that all that failed is on the list of open items in `signoff/pending`.

Build the cells and run the main job, the modulator bench at the typical corner, which prints its headline figures (density, power, decisions against x2, SNDR and the model's agreement):

    make main

Run the tests, as CI does:

    make test

`make test` netlists every schematic from source into `build/`, draws and extracts the drawn cells (`make layout`), runs the tests of the layout rule script and then the script on `build/layout/ota1.gds`, runs the tests of the sine fit, of the model's block measurements and of the model following a transistor record, prints `signoff/pending`, and runs `signoff run` on both configurations: `signoff/ota1.toml` (kind analog, the first op-amp, with DRC, LVS and its rows on the extracted cells) and `signoff/alamid.toml` (every bench at tt, slow_cold and fast_hot, the modulator with its model, the calibration and the calibration logic with its flow).

After `make test`, `make datasheet RUN="..."` rewrites the result tables of the datasheet and its plots from that run. It needs gnuplot (`apt-get install gnuplot-nox`) and rsvg-convert (`apt-get install librsvg2-bin`), which CI does not use.

## Model

`model/alamid.sv` describes the modulator in real numbers for Icarus: the two delaying integrators with their capacitor ratios, the summing-node error from each op-amp's gain against its output, settling in each phase from the loop's unity-gain frequency and the slew rate, the output range of each op-amp, the comparator offset, the first op-amp's offset at each trim code, and noise.
Noise enters as seeded samples: kT/C of the sampling capacitors, the op-amps' white noise through their closed-loop bandwidth, and their flicker noise from a bank of first-order sections an octave apart.
The op-amp noise densities come from .noise, so every noise figure of the model is an estimate.

The `modulator` bench (`model/modulator.tcl`) holds the whole modulator and its model at each corner.
It first runs the 256-clock transistor record at +0.2 V from reset (`benches/modulator.sp` on the cells that signoff supplies) and prints its ones, density, decisions against x2, reset and release figures, power and the second summing node's common mode.
The deck also writes the differential x1 and x2 and the bit at each strobe, from the last one in reset on, into the run folder.
The bench then takes every parameter of the model from block simulations of the same cells at the same corner, run by `model/parameters.tcl` with the decks in `model/blocks/`, and writes them into its run folder.
It runs the model on a -6 dBFS sine of 65 cycles in 2^17 samples (991.8 Hz) after 1024 clocks of start-up, with and without noise, and measures SNDR, SFDR, SNR and THD in fs/256 with the sine fit.
Last, the model runs the same +0.2 V record from reset, once free for its ones, which are compared with the transistors' ones, and once following the transistor record.
Following, the model starts each clock from the differential x1 and x2 and the bit that the deck wrote at the strobe before (from the last strobe in reset on), so each of the 256 strobes compares one clock of the model with one clock of the transistors, and the bench prints the RMS difference of x1 and of x2.
Left free, the two loops part at the first decision taken on a few millivolts of x2 (strobe 15 at tt), after which x1 and x2 differ by about as much as they swing (127 and 164 mV RMS at tt) whatever the model's error.
Strobe k of the model is the rising clock edge k + 1 after the release of reset, as in the deck; shifted by one clock either way, the RMS difference of x1 at tt rises from 0.23 to about 129 mV.

The ones alone cannot show a wrong model, since almost any stable loop counts 160 ± 1 of 256 at +0.2 V.
`make model-errors` applies each model error of `tests/faults/` (20 dB less gain in both op-amps, or a third of their unity-gain frequencies) to a copy of the tree in `build/model_errors/` and runs the modulator bench there at tt, outside CI.
At tt the gain error fails model_x1_agreement (0.49 mV against 0.35) and the bandwidth error fails model_x2_agreement (3.01 mV against 2.8), and the figures of both at every corner are in the Design failures document.

The `calibration` bench (`model/calibration.tcl`) measures the first op-amp's offset at all 64 codes on transistors, with both loops closed at DC, for each corner and mismatch sample, fails a sample whose output common mode leaves VCMO by more than 50 mV, and runs the calibration logic on the model with that table.
It and the `trim` bench drive ota1 as it is wired, trim DAC included (`benches/ota1_dc_fixture.inc`), so a DAC wired the wrong way round in ota1 reverses their tables.
The loop benches still take ota1 apart (`benches/ota1_fixture.inc`) to break its loops.

## Sine fit

`model/sinefit.tcl` measures SNDR and SFDR of a bit record.
It windows the record with a four-term Nuttall window, transforms it with `math::fourier::dft`, fits the sine, the DC and the harmonics 2 to 5 by weighted least squares on the bins in the band (`math::linearalgebra`), and takes the residual in the band as noise and distortion.
A bin cut by the band edge counts by the part of it inside the band.

    tclsh model/sinefit.tcl -fs 2e6 -fin 991.8212890625 -band 7812.5 -skip 1024 bits.txt

`make sinefit-test` runs `tests/sinefit_test.tcl`: known tones and noise within 0.001 dB of their construction, unequal spurs in both orders, tones just inside and just outside the band, the bit path through an ideal second-order loop, and missing, empty and garbled records, which must fail.

## Calibration logic

`rtl/calibration.sv` holds the start-up calibration (ports clk, rst_n, bitstream, trim[5:0], cal and done; the modulator's bit is called bitstream, since bit is a SystemVerilog keyword).
Reset takes hold at once and is released through two flip-flops, so the 64-clock wait starts two clocks after rst_n rises and done rises 49,314 clocks after it.
`benches/logic/cal_logic_tb.sv` checks it around the model (the `cal_logic` bench) and `benches/logic/cal_reset_tb.sv` counts unknown outputs after reset.
`flow/cal_flow.tcl` takes it through the stock OpenROAD flow for ihp-sg13g2 in the bench's run folder and times the routed design at the slow and fast Liberty corners with a 5 % derate (the `cal_flow` bench).

## Drawn cells

The first op-amp and the bias are drawn in Magic with the kit's device generators and straight wiring, one Tcl script a cell in `layout/`.
`make layout` runs each script in a batch Magic session, writes the GDS into `build/layout/`, and adds the EXTBlock and pSD marks that Magic leaves off rppd resistors (`layout/marks.py`).

| cell | contents | size (um) |
|---|---|---|
| ota | input pair M10 to M13 in ABBA order between two dummies, interleaved loads, each nulling device beside its replica, Cc on TopMetal1 stacks | 104.0 x 96.3 |
| cmfb | sense and share capacitors in matched pairs, eight transmission gates | 37.0 x 49.7 |
| trim_dac | 95 unit fingers of 1u/6u in a common-centroid array inside a ring of dummies, R1 as 13 legs of 23u, C1, and above the array the 63-unit copy for trimcm in four rows with its cascode | 160.2 x 66.7 |
| bias | the beta multiplier with M3 split about M4, its output mirrors beside M4, R1 as 5 legs of 17u | 73.7 x 22.9 |
| ota1 | one ota, one cmfb and one trim_dac, with supply rings | 119.3 x 358.9 |

![ota1 layout](doc/ota1_layout.png)

The picture is rendered from `build/layout/ota1.gds` by `layout/picture.py`.
signoff extracts each cell with Magic and matches it with netgen.
Magic writes every finger of an array as a device of its own, which more than doubled the run time of a modulator record, so `layout/merge_fingers.tcl` joins parallel fingers into one device and leaves out the shorted dummies.
The merged netlist keeps every wiring capacitor, and signoff's LVS matches it against the schematic before the benches simulate it.
Both configurations simulate ota, cmfb, trim_dac, bias and ota1 from these netlists, and every other cell from its schematic.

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
| benches/ | ngspice testbenches named by the locked rows and by the project's own rows in `signoff/alamid.toml`, benches/blocks/ for each leaf cell, and benches/logic/ for the calibration logic |
| signoff/ | sign-off configurations (alamid, ota1), the locked limits and the list of open items |
| crossings/ | the configuration of the crossings outside CI, the fixed-rppd variant of the nulling resistor, the report script, and trim_settled, which compares the DC point of the trim benches with the clocked CMFB |
| layout/ | the Magic scripts of the drawn cells, the rppd marks, the finger merge, the picture, and the script that measures LU.b and the spacing beside wide lines on a drawn GDS |
| model/ | the real-number model, its testbenches, the block decks and the scripts of the modulator and calibration benches, and the sine fit |
| rtl/ | the calibration logic |
| flow/ | the flow script of the calibration logic and its configuration |
| tests/ | planted faults and model errors (tests/faults/), test inputs (tests/cases/) and the tests of layout/rules.py, of the sine fit, of the model's block measurements and of the model following a record |
| doc/ | datasheet with its plots and the scripts that write them, design review, design failures, crossings (written by `make crossings`) |
