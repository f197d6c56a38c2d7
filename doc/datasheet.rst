ALAMID datasheet
================

ALAMID is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2, built from sg13_lv devices only.
It converts a differential input of up to ±0.8 V at 2 MHz into a bitstream, and an oversampling ratio of 128 gives a band of fs/256 (7.8 kHz) to the decimation filter that follows it.
It serves the telemetry channel of a power-management chip, where it reads rail voltages and sense-resistor drops.
After every reset a calibration state machine shorts the input, counts ones and sets a six-bit trim code that cancels the offset of the first op-amp.

Both integrators use a fully differential two-stage Miller op-amp.
Its nulling resistor is a triode NMOS whose gate comes from a replica of the second-stage driver, so that Ron follows 1/gm of the driver and the right-half-plane zero stays cancelled over process, supply and temperature.

Figures in this document name their source: the real-number model (model), the schematic, the extracted layout (layout), or a whole-circuit run that mixes drawn and schematic cells (mixed).
Noise figures are estimates from .noise, since ngspice has no periodic noise analysis and its devices are silent in a transient.

Block diagram
-------------

::

                vrefp vrefn                                       vdd vss
                  │     │                                          │
             ┌────┴─────┴───┐ vcmo, vcmi                      ┌────┴────┐ ib1, ib2, ibt
             │    refgen    ├────────────┬────────────────┐   │  bias   ├─────────────┐
             └──────────────┘            │                │   └─────────┘             │
                                         ▼                ▼                           ▼
   inp ──►┌─────────────────────┐ x1 ┌──────────────────────┐ x2 ┌────────────┐
   inn ──►│ integrator1         ├───►│ integrator2          ├───►│ comparator ├──┬──► bit
          │ Cs1 1.2p, Ci1 7.2p  │    │ Cs2 0.9p, Cd2 0.3p,  │    │ StrongARM  │  │
          │ ota1 (ota, cmfb,    │    │ Ci2 1.2p             │    │ + SR latch │  │
          │ trim_dac)           │    │ ota2 (ota, cmfb)     │    └─────▲──────┘  │
          └──────────▲──────────┘    └──────────▲───────────┘          │ p1      │
                     │ phases, reference select, reset                 │         │
   clk, rst, cal ──► └──────────────────────────┴───── clockgen ───────┴─────────┘
   trim[5:0] ──► trim_dac                  calibration (rtl) ◄── bit, drives cal and trim[5:0]

Every capacitor is a cap_cmim built from 0.3 pF units.
Both integrators are delaying and parasitic-insensitive with bottom-plate sampling.

.. list-table:: Loop coefficients
   :header-rows: 1

   * - coefficient
     - value
     - capacitors, per side
   * - a1 = b1, input and feedback of integrator 1
     - 1/6
     - Cs1 = 1.2 pF (4 units), Ci1 = 7.2 pF (24 units), 0.6 pF load on each output
   * - a2, x1 into integrator 2
     - 3/4
     - Cs2 = 0.9 pF (3 units), Ci2 = 1.2 pF (4 units)
   * - b2, feedback into integrator 2
     - 1/4
     - Cd2 = 0.3 pF (1 unit)

With an ideal loop, x1 stays within ±0.36 V and x2 within ±0.40 V differential for a -6 dBFS sine, which is ±0.18 V and ±0.20 V on each output around VCMO.

Pins
----

.. list-table:: Modulator
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - analog supply and ground
   * - inp, inn
     - input
     - common mode 0.6 V
     - differential input, ±0.8 V full scale
   * - vrefp, vrefn
     - input
     - 1.0 V, 0.2 V
     - references; their decoupling is part of the IP
   * - clk
     - input
     - CMOS, 2 MHz, 50 % duty cycle
     - sampling clock; its rising edge strobes the comparator and starts phase 1
   * - rst
     - input
     - CMOS, high active
     - reset of both integrators
   * - cal
     - input
     - CMOS, high active
     - Cs1 samples VCMO on both sides
   * - trim[5:0]
     - input
     - CMOS, offset binary
     - trim code of the first op-amp, 32 near zero offset
   * - bit
     - output
     - CMOS
     - modulator output, 1 for a positive input

.. list-table:: Calibration logic
   :header-rows: 1

   * - pin
     - direction
     - function
   * - clk
     - input
     - the modulator clock
   * - rst_n
     - input
     - reset, low active
   * - bitstream
     - input
     - the modulator's bit
   * - trim[5:0]
     - output
     - trim code to the modulator
   * - cal
     - output
     - drives the modulator's cal
   * - done
     - output
     - high once the code is set, until the next reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - vrefp
     -
     - 1.0
     -
     - V
   * - vrefn
     -
     - 0.2
     -
     - V
   * - input common mode
     -
     - 0.6
     -
     - V
   * - clock frequency
     -
     - 2
     -
     - MHz

The benches drive the IP as a system would: 1 kΩ on each signal input, 10 Ω and 1 nH on each reference, and 50 Ω with 1 ns edges on the clock and logic pins.
Transient runs of the modulator need time points 0.25 ns apart through the comparator's regeneration after each rising clock edge, because with longer steps there ngspice can resolve the latch against its input.
The benches place them from 4 to 10.5 ns after the edge (benches/strobe_steps.inc); the records narrow that to 2.25 ns around the strobe read at their corner (benches/strobe_window.inc), and the startup bench widens it to 24 ns, since its supply ramp delays the strobe.
Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 125 C, passives bcs).

Operation
---------

The clock generator makes two non-overlapping phases from clk, with delayed copies for the bottom plates.

.. list-table::
   :header-rows: 1

   * - phase
     - integrator 1
     - integrator 2
     - comparator
   * - φ1 (clk high)
     - Cs1 samples the input, or VCMO while cal is asserted; top plate at VCMI; output held
     - Cs2 samples x1, Cd2 bottom plate at VCMO, top plates at VCMI; output held
     - strobes x2 on the rising edge, the latch holds the bit
   * - φ2 (clk low)
     - Cs1 bottom plate to vrefp or vrefn by the bit, top plate to the summing node
     - Cs2 bottom plate to VCMO, Cd2 to vrefp or vrefn by the bit, top plates to the summing node
     - reset

While rst is high the summing nodes of each op-amp are tied to VCMI and the outputs of each op-amp are shorted to each other.
The common-mode loops keep working through reset, so each Ci holds no differential charge and release moves nothing.

Calibration
-----------

The calibration logic (rtl/calibration.sv) runs once after every reset.
Reset takes hold at once and is released through two flip-flops on the clock.
The logic then asserts cal, waits 64 clocks, and sets the trim code one bit at a time from the MSB.
For each bit it sets the bit, waits 16 clocks for the loop to settle, counts ones over 8192 clocks, and keeps the bit when the count is at most 4098.
One count is 0.195 mV at the input, so the two counts above 4096 place the decision half an LSB of the trim DAC above zero, which centres the residual.
After the sixth bit it releases cal and raises done.

.. list-table:: Calibration timing at 2 MHz
   :header-rows: 1

   * - step
     - clocks
     - time
   * - reset release and wait
     - 2 + 64
     - 33 us
   * - each bit (settle and count)
     - 16 + 8192
     - 4.10 ms
   * - whole search, rst_n high to done
     - 49,314
     - 24.66 ms

Characteristics
---------------

Every row of the specification and of the project, at each corner that signoff runs.
Status is signoff's own verdict. Rows still missed stand in the project's list of open items with their reasons.

.. results begin

The tables below are written by doc/results.tcl from the CI run of commit e152bbc.
A range gives the least and greatest of the mismatch samples, with their count in parentheses.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - source
     - tt
     - slow_cold
     - fast_hot
     - status
   * - ones density, +0.2 V differential input, 256 clocks, whole modulator on transistors
     - at least 0.605, at most 0.645
     - mixed
     - 0.621
     - 
     - 
     - met on the schematic
   * - ones density, +0.2 V differential input, 256 clocks, whole modulator on transistors
     - at least 0.605, at most 0.645
     - mixed
     - 0.621
     - 0.625
     - 0.625
     - met on the schematic
   * - supply power of the whole modulator over the 256-clock record, on transistors
     - at most 0.65 mW
     - mixed
     - 0.32
     - 
     - 
     - met on the schematic
   * - first op-amp open-loop differential DC gain, extracted
     - at least 60 dB
     - layout
     - 68.9
     - 70.3
     - 66.6
     - met
   * - first op-amp differential loop phase margin with the integrator load, extracted
     - at least 55 deg
     - layout
     - 74.6
     - 78.4
     - 71.1
     - met
   * - first op-amp common-mode feedback loop phase margin
     - at least 45 deg
     - layout
     - 57.5
     - 53.2
     - 56.4
     - met
   * - second op-amp differential loop phase margin with its integrator load
     - at least 55 deg
     - mixed
     - 100.8
     - 107.2
     - 100.5
     - met on the schematic
   * - second op-amp common-mode feedback loop phase margin
     - at least 45 deg
     - mixed
     - 72.8
     - 68.8
     - 71.8
     - met on the schematic
   * - bias and both op-amps settled, from the end of a 10 us supply ramp from 0 V with reset released 2 us after it
     - at most 20 us
     - mixed
     - 0.94
     - 0.94
     - 0.94
     - met on the schematic
   * - input-referred offset shift from the mid code to the top code, on transistors
     - at least 15 mV
     - layout
     - 17.7
     - 19.8
     - 16.6
     - met
   * - input-referred offset shift from the bottom code to the mid code, on transistors
     - at least 15 mV
     - layout
     - 18.3
     - 20.5
     - 17.2
     - met
   * - input offset after the start-up calibration, model with transistor-measured offsets
     - at least -1.0, at most 1.0 mV
     - model, offsets from the layout
     - 0.284
     - 0.315
     - 0.268
     - met
   * - input offset after the start-up calibration over mismatch
     - at least -1.0, at most 1.0 mV
     - model, offsets from the layout
     - 0.0089 to 0.53 (20)
     - -0.0999 to 0.588 (20)
     - -0.16 to 0.471 (20)
     - met
   * - SNDR, -6 dBFS 1 kHz sine, OSR 128, on the model; noise from .noise, an estimate
     - at least 80 dB
     - model
     - 79.9
     - 80.9
     - 79.8
     - missed on the schematic
   * - SNDR stretch, on the model
     - at least 86 dB (stretch)
     - model
     - 79.9
     - 80.9
     - 79.8
     - missed on the schematic (stretch)
   * - SFDR stretch, on the model
     - at least 92 dB (stretch)
     - model
     - 90.8
     - 91.8
     - 89.7
     - missed on the schematic (stretch)
   * - model minus transistors, ones over the same 256-clock record
     - at least -3, at most 3 ones
     - model, mixed
     - 2
     - 0
     - 0
     - met on the schematic
   * - self-checking bench of the calibration logic around the model
     - at most 0
     - logic, Icarus
     - 0
     - 
     - 
     - met
   * - unknown outputs after reset in Icarus
     - at most 0
     - logic, Icarus
     - 0
     - 
     - 
     - met
   * - calibration logic setup slack at the slow corner, 5% derate, routed
     - at least 0 ns
     - logic, routed
     - 446.7
     - 
     - 
     - met
   * - calibration logic hold slack at the slow corner, 5% derate, routed
     - at least 0 ns
     - logic, routed
     - 0.587
     - 
     - 
     - met
   * - calibration logic setup slack at the fast corner, 5% derate, routed
     - at least 0 ns
     - logic, routed
     - 448.6
     - 
     - 
     - met
   * - calibration logic hold slack at the fast corner, 5% derate, routed
     - at least 0 ns
     - logic, routed
     - 0.174
     - 
     - 
     - met
   * - calibration logic: violations left after detailed routing
     - at most 0
     - logic, routed
     - 0
     - 
     - 
     - met
   * - decisions whose bit disagrees with the sign of x2 at the strobe while |x2| is at least 1 mV, +0.2 V record
     - at most 0
     - mixed
     - 0
     - 0
     - 0
     - met on the schematic
   * - first op-amp output common mode less VCMO, late in reset
     - at least -50, at most 50 mV
     - mixed
     - -1.69
     - 1.47
     - -4.81
     - met on the schematic
   * - second op-amp output common mode less VCMO, late in reset
     - at least -50, at most 50 mV
     - mixed
     - -2.03
     - 0.783
     - -3.91
     - met on the schematic
   * - clocks after release until the first summing-node common mode stays within 10 mV of VCMI
     - at most 2 clocks
     - mixed
     - 1
     - 1
     - 1
     - met on the schematic
   * - clocks after release until the second summing-node common mode stays within 10 mV of VCMI
     - at most 2 clocks
     - mixed
     - 1
     - 1
     - 1
     - met on the schematic
   * - first op-amp output common mode less VCMO, late in reset after the supply ramp
     - at least -50, at most 50 mV
     - mixed
     - -3.01
     - -0.19
     - -5.81
     - met on the schematic
   * - second op-amp output common mode less VCMO, late in reset after the supply ramp
     - at least -50, at most 50 mV
     - mixed
     - -3.37
     - -0.419
     - -4.91
     - met on the schematic
   * - clocks after release until the first summing-node common mode stays within 10 mV of VCMI, after the supply ramp
     - at most 2 clocks
     - mixed
     - 1
     - 1
     - 1
     - met on the schematic
   * - clocks after release until the second summing-node common mode stays within 10 mV of VCMI, after the supply ramp
     - at most 2 clocks
     - mixed
     - 1
     - 1
     - 1
     - met on the schematic
   * - ones density at +0.4 V differential input, 256 clocks
     - at least 0.73, at most 0.77
     - mixed
     - 
     - 0.75
     - 
     - met on the schematic
   * - ones density at -0.4 V differential input, 256 clocks
     - at least 0.23, at most 0.27
     - mixed
     - 
     - 0.254
     - 
     - met on the schematic
   * - raw margin of the first op-amp outputs to the saturation limits of their output devices, +0.4 V record; the 80 mV are the room that the -6 dBFS sine needs beyond a DC input
     - at least 80 mV
     - mixed
     - 
     - 163.8
     - 
     - met on the schematic
   * - raw margin of the first op-amp outputs to the saturation limits of their output devices, -0.4 V record; the 80 mV are the room that the -6 dBFS sine needs beyond a DC input
     - at least 80 mV
     - mixed
     - 
     - 167.9
     - 
     - met on the schematic
   * - raw margin of the second op-amp outputs to the saturation limits of their output devices, +0.4 V record; the 150 mV are the room that the -6 dBFS sine needs beyond a DC input
     - at least 150 mV
     - mixed
     - 
     - 152.0
     - 
     - met on the schematic
   * - raw margin of the second op-amp outputs to the saturation limits of their output devices, -0.4 V record; the 150 mV are the room that the -6 dBFS sine needs beyond a DC input
     - at least 150 mV
     - mixed
     - 
     - 203.9
     - 
     - met on the schematic
   * - first op-amp DC gain budget
     - at least 66 dB
     - layout
     - 68.9
     - 70.3
     - 66.6
     - met
   * - Vds - Vdsat of the first-stage loads of the first op-amp
     - at least 100 mV
     - layout
     - 272.5
     - 355.2
     - 173.3
     - met
   * - Vds - Vdsat of the first-stage loads of the second op-amp
     - at least 100 mV
     - mixed
     - 246.0
     - 335.6
     - 134.9
     - met on the schematic
   * - first op-amp loop unity-gain frequency with the integrator load
     - at least 10 MHz
     - layout
     - 15.4
     - 11.8
     - 19.1
     - met
   * - trim step referred to the modulator input
     - at least 0.5, at most 0.6 mV
     - layout
     - 0.572
     - 0.64
     - 0.536
     - missed
   * - bias settled from its zero-current state on a steady supply
     - at most 10 us
     - layout
     - 0.154
     - 0.165
     - 0.149
     - met
   * - bias settled from the start of a 10 us supply ramp
     - at most 20 us
     - layout
     - 8.68
     - 8.96
     - 8.32
     - met
   * - output common-mode reference
     - at least 590, at most 610 mV
     - schematic
     - 600.0
     - 600.0
     - 600.0
     - met on the schematic
   * - input common-mode reference
     - at least 290, at most 310 mV
     - schematic
     - 300.1
     - 300.1
     - 300.1
     - met on the schematic
   * - worst differential non-linearity of the trim DAC over 64 codes
     - at most 0.5 LSB
     - layout
     - 4.12e-05
     - 2.02e-06
     - 7.95e-06
     - met on the schematic
   * - reference switch on-resistance at 0.2 and 1.0 V
     - at most 2000 ohm
     - schematic
     - 694.3
     - 768.3
     - 598.4
     - met on the schematic
   * - input and VCMO switch on-resistance over 0.2 to 1.0 V
     - at most 2000 ohm
     - schematic
     - 542.3
     - 9595.8
     - 194.7
     - missed on the schematic
   * - comparator decision time for 1 mV
     - at most 20 ns
     - schematic
     - 0.898
     - 1.45
     - 0.683
     - met on the schematic
   * - wrong decisions for +-1 mV
     - at most 0
     - schematic
     - 0
     - 0
     - 0
     - met on the schematic
   * - gap between phase 1 and phase 2
     - at least 3 ns
     - schematic
     - 5.68
     - 7.99
     - 4.7
     - met on the schematic
   * - phase 1 to delayed phase 1 falling edge
     - at least 1 ns
     - schematic
     - 2.65
     - 3.77
     - 2.18
     - met on the schematic
   * - phase 2 to delayed phase 2 falling edge
     - at least 1 ns
     - schematic
     - 2.67
     - 3.79
     - 2.19
     - met on the schematic
   * - active part of phase 1
     - at least 230 ns
     - schematic
     - 244.2
     - 241.9
     - 245.3
     - met on the schematic
   * - active part of phase 2
     - at least 230 ns
     - schematic
     - 244.4
     - 242.1
     - 245.3
     - met on the schematic
   * - comparator input offset over mismatch, a tenth of the x2 swing at most
     - at least -25, at most 25 mV
     - schematic
     - -9.02 to 9.34 (20)
     - 
     - 
     - met on the schematic
   * - worst differential non-linearity of the trim DAC over 64 codes, over mismatch
     - at most 0.5 LSB
     - layout
     - 0.0551 to 0.244 (20)
     - 0.0677 to 0.297 (20)
     - 0.0431 to 0.194 (20)
     - met on the schematic
   * - room left at the nearer end of the trim range once the offset is trimmed out, over mismatch
     - at least 3 mV
     - layout
     - 16.1 to 18.6 (20)
     - 17.8 to 21.6 (20)
     - 15 to 17 (20)
     - met
   * - first op-amp input offset at the mid code, one sigma over mismatch
     - at most 2.5 mV (sigma)
     - layout
     - 
     - 1.01 (worst, sigma of 20 samples)
     - 
     - met
   * - first op-amp white noise sampled in both phases, in the band, input-referred, differential (0.6e-10 V2 line of the noise budget)
     - at most 60 uV2
     - layout
     - 200.2
     - 141.5
     - 287.4
     - missed
   * - first op-amp flicker noise from 30 Hz to fs/256, input-referred, differential (0.3e-10 V2 line of the noise budget)
     - at most 30 uV2
     - layout
     - 160.7
     - 127.3
     - 208.7
     - missed
   * - first op-amp output common mode minus VCMO, settled in the clocked loop with the switched-capacitor CMFB
     - at least -5, at most 5 mV
     - layout
     - 0.672
     - 2.91
     - -2.4
     - met
   * - second op-amp output common mode minus VCMO, settled in the clocked loop with the switched-capacitor CMFB
     - at least -5, at most 5 mV
     - mixed
     - 0.295
     - 2.31
     - -1.52
     - met on the schematic
   * - Vds - Vdsat of the second-stage drivers of the first op-amp
     - at least 50 mV
     - layout
     - 90.9
     - 91.8
     - 123.8
     - met
   * - Vds - Vdsat of the second-stage drivers of the second op-amp
     - at least 50 mV
     - mixed
     - 60.8
     - 70.3
     - 76.1
     - met on the schematic
   * - first op-amp Ron of the nulling device times gm of the driver, design value 2
     - at least 1.8, at most 2.2
     - layout
     - 2.18
     - 2.11
     - 2.17
     - met
   * - second op-amp Ron of the nulling device times gm of the driver, design value 2
     - at least 1.8, at most 2.2
     - mixed
     - 2.18
     - 2.09
     - 2.18
     - met on the schematic
   * - first op-amp supply current with its CMFB, Rz replica and trim DAC
     - at most 200 uA
     - layout
     - 162.0
     - 
     - 
     - met
   * - second op-amp supply current with its CMFB and Rz replica
     - at most 120 uA
     - mixed
     - 90.8
     - 
     - 
     - met on the schematic
   * - SNDR, -6 dBFS sine, OSR 128, on the model, against the 81.0 dB total of the noise budget
     - at least 81 dB
     - model
     - 79.9
     - 80.9
     - 79.8
     - missed on the schematic
   * - first op-amp output range left at the peaks of x1 on the -6 dBFS sine, model with the range that its block run measured
     - at least 0 mV
     - model
     - 136.1
     - 192.3
     - 14
     - met on the schematic
   * - second op-amp output range left at the peaks of x2 on the -6 dBFS sine, model with the range that its block run measured
     - at least 0 mV
     - model
     - 131.2
     - 172.4
     - 25.7
     - met on the schematic
   * - first op-amp differential output slew in phase 2 with its integrator load, the slower direction
     - at least 5 V/us
     - model
     - 10.1
     - 5.08
     - 18.7
     - met on the schematic
   * - second op-amp differential output slew in phase 2 with its integrator load and the comparator, the slower direction
     - at least 5 V/us
     - model
     - 7.05
     - 3.53
     - 11
     - missed on the schematic
   * - model minus transistors, RMS of the differential x1 over the 256 strobes of the +0.2 V record, each clock of the model started from the record's x1, x2 and bit at the strobe before
     - at most 0.35 mV
     - model, mixed
     - 0.42
     - 0.04
     - 0.13
     - missed on the schematic
   * - model minus transistors, RMS of the differential x2 over the 256 strobes of the +0.2 V record, each clock of the model started from the record's x1, x2 and bit at the strobe before
     - at most 2.8 mV
     - model, mixed
     - 2.11
     - 0.24
     - 2.45
     - met on the schematic

First op-amp rows side by side: the extracted layout from the same run, and the schematic from ``signoff sim signoff/ota1.toml ota1_loop --schematic`` (``make datasheet``), whose drawn cells carry no wire estimates.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt schematic
     - tt layout
     - slow_cold schematic
     - slow_cold layout
     - fast_hot schematic
     - fast_hot layout
   * - first op-amp DC gain, extracted layout of its op-amp, CMFB and trim DAC
     - at least 60 dB
     - 68.8
     - 68.9
     - 70.3
     - 70.3
     - 66.7
     - 66.6
   * - first op-amp differential phase margin with the integrator load, extracted
     - at least 55 deg
     - 75.8
     - 74.6
     - 79.2
     - 78.4
     - 72.9
     - 71.1
   * - first op-amp common-mode loop phase margin with the integrator load, extracted
     - at least 45 deg
     - 57.2
     - 57.5
     - 53.4
     - 53.2
     - 56.1
     - 56.4

.. results end

Noise budget
------------

Noise in the band, input-referred and differential, against a -6 dBFS sine of 0.08 V².
Quantization comes from the model without noise.
kT/C is 4kT/(Cs1·OSR). The op-amp lines are estimates from .noise of the first op-amp with its integrator load in phase 2: the white density sampled in both phases through (π/2) times the loop's unity-gain frequency, and the flicker term from 30 Hz to fs/256.
The noisy model adds the same terms as seeded samples, together with those of the second integrator.

.. noise begin

Written by doc/results.tcl from the CI run of commit e152bbc.

.. list-table::
   :header-rows: 1

   * - source (uV2 in the band)
     - tt
     - slow_cold
     - fast_hot
   * - quantization
     - 212
     - 320
     - 218
   * - kT/C of Cs1
     - 108
     - 76
     - 159
   * - first op-amp, white
     - 158
     - 128
     - 216
   * - first op-amp, flicker
     - 165
     - 131
     - 214
   * - SNR, noisy model (dB)
     - 80.0
     - 81.0
     - 79.8
   * - THD, noisy model (dB)
     - -99.5
     - -100.4
     - -99.2
   * - SNDR, noisy model (dB)
     - 79.9
     - 80.9
     - 79.8

.. noise end

Plots
-----

The plots are made by doc/plots.tcl from the same run.

.. figure:: spectrum.png

   Model output spectrum for a -6 dBFS sine at the corner of lowest SNDR.

.. figure:: sndr_level.png

   Model SNDR against input level at the same corner.

.. figure:: loop_gain.png

   Differential loop gain and phase of the first op-amp with the integrator load in phase 2, extracted, at the three corners.

.. figure:: trim_offset.png

   Input offset of the first op-amp against trim code, both loops closed at DC, extracted, at the three corners.

.. figure:: rz_tracking.png

   Ron times gm of the second-stage driver, and the phase margin, of the first op-amp with the tracking triode Rz and with a fixed rppd of its Ron at tt (3.21 kΩ), on the schematic, at the corners and crossings of the specification's ranges.
   The triode device holds Ron gm between 2.11 and 2.26, the fixed rppd spreads from 1.84 to 2.39.
   The phase margin stays above 72 degrees with either at these corners (crossings run recorded in the Crossings document).

First op-amp
------------

.. figure:: ota_schematic.png

   The op-amp cell as xschem draws it (cells/ota.sch).

.. figure:: ota1_layout.png

   Layout of ota1: the op-amp, its CMFB and the trim DAC.
