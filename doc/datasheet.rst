Nevka datasheet
===============

Nevka is a 5-bit, 200 MS/s flash ADC hard macro in SKY130 (sky130A) for the eye monitor of an optical-link receiver. Thirty-one dynamic comparators compare the single-ended input with the taps of a res_high_po ladder and write a registered binary code. Each comparator's offset is cancelled by a 7-bit trim of its amplifier's load capacitance, which an on-chip controller searches in test mode and a tester can always read or load through a scan chain.

Summary
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - Resolution
     - 5 bits, 31 comparators
   * - Sample rate
     - 200 MS/s (250 MS/s judged for DNL alone)
   * - Input range
     - 0.8 V to 1.6 V single-ended (VREFN to VREFP), 25 mV LSB, from a 50 ohm source
   * - Supply and temperature
     - 1.7 V to 1.9 V, 0 C to 85 C
   * - Latency
     - the sample taken at rising edge n of CLK is on D[4:0] after edge n+1
   * - Calibration
     - 73 clocks from CAL_START to CAL_DONE (logic bench, RTL in Icarus, CI run of fd3742b)
   * - Trim
     - 7 bits a comparator, code 64 after reset, 217 bits in one scan chain

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 V to 1.9 V
   * - VIN
     - analog in
     - 0.8 V to 1.6 V, driven through 50 ohm
   * - VREFP, VREFN
     - analog in
     - ladder ends, 1.6 V and 0.8 V
   * - CLK
     - in
     - sample clock, 200 MHz, 50% duty. A sample is taken at each rising edge
   * - RST_N
     - in
     - asynchronous reset of the logic, active low. Trim codes return to 64 and CAL_DONE falls
   * - TM
     - in
     - test mode. Every comparator samples its own tap on both inputs, and calibration is enabled
   * - CAL_START
     - in
     - a rising edge while TM is high starts a calibration
   * - SCAN_EN, SCAN_IN
     - in
     - scan shift of the 217 trim bits on rising edges of CLK
   * - SCAN_OUT
     - out
     - end of the trim chain
   * - D[4:0]
     - out
     - registered binary code
   * - CAL_DONE
     - out
     - high from the end of a calibration until the next calibration starts, a scan shift or a reset

Operation
---------

Conversion
~~~~~~~~~~

While CLK is low the comparators track VIN and their taps onto matched capacitors. At each rising edge they hold, decide with the dynamic amplifier and latch, and keep the decision in a set-reset latch through the next reset. The encoder takes a three-input majority of each thermometer bit, which removes single bubbles, finds the top of the ones and forms the binary code, and five kit flip-flops register it at the next rising edge. The code of the sample taken at edge n is therefore valid on D[4:0] after edge n+1.

Test mode and calibration
~~~~~~~~~~~~~~~~~~~~~~~~~

With TM high every comparator samples its own tap on both inputs. A rising CAL_START, seen by the logic while TM is high, starts a calibration of all 31 comparators at once, and the start clears CAL_DONE. The controller runs seven bisection steps from the most significant trim bit. At each step it sets the trial bit in every code, discards the two decisions that the change can disturb, counts the next eight, and keeps the bit where five or more of them are 1. CAL_DONE rises 73 clocks after the first edge at which CAL_START is high at the pin (logic bench, RTL in Icarus, CI run of fd3742b). The same RTL, run in Icarus inside the transistor simulation of the core, took the same 73 clocks at tt, ss_cold and ff_hot (convert bench, schematic, CI run of aa18808). Because a 1 keeps the bit, each calibrated level ends within one trim step below its tap in test mode, about half a step below on average. In conversion each level moves from there by its comparator's shift between test mode and conversion (see Results), so the converter's trimmed levels are not within one step of their taps.

TM and CAL_START are synchronised on the free-running clock, and the CAL_START stages and their edge history reset to 1, so a CAL_START held high through RST_N starts nothing. TM falling, SCAN_EN rising or RST_N aborts a calibration with CAL_DONE low. Outside TM, scan and calibration a kit clock gate stops the logic's clock, so in conversion the logic draws leakage only.

Scan chain
~~~~~~~~~~

While SCAN_EN is high the 217 trim bits shift by one place at each rising edge of CLK, from SCAN_IN toward SCAN_OUT. Comparator 1 bit 0 sits next to SCAN_IN and comparator 31 bit 6 drives SCAN_OUT, so comparator k bit b is bit 7(k - 1) + b of the chain. The codes change while shifting, so conversions during a shift are not valid. A read without loss is a full loop of 217 clocks with SCAN_OUT fed back to SCAN_IN. A shift clears CAL_DONE.

Sequences
~~~~~~~~~

Power-up: the ladder and its tap decoupling take about 0.6 us to settle from 0 V once VREFP and VREFN are applied (every tap within a quarter LSB of its final level 573 ns after the references at tt, 638 ns at ss_cold and 507 ns at ff_hot, worst at tap 16; ``make settle``, one transient of the eight ladder cells alone with each reference through 10 ohm, schematic, outside CI). Codes taken before then are off by many LSB, and a calibration started before then trims against moving taps, so wait at least 1 us (200 clocks) after VDD, VREFP and VREFN are up before calibrating or converting. The settling after a supply dip with the references held was not simulated.

Calibration:

1. Hold RST_N low, then release it in step with CLK (the logic has no reset synchroniser, and the flow times its recovery and removal against the tester's 1 ns budget).
2. Raise TM, wait two clocks, then raise CAL_START.
3. Wait for CAL_DONE, 73 clocks. Lower CAL_START and TM. The codes stay until the next calibration, load or reset.

Scan read and load:

1. Raise SCAN_EN with CLK low, and keep it high for exactly 217 rising edges.
2. For a read, feed SCAN_OUT back to SCAN_IN and capture SCAN_OUT before each edge: the first bit out is comparator 31 bit 6.
3. For a load, present comparator 31 bit 6 first at SCAN_IN, and comparator 1 bit 0 last.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Parameter
     - Value
   * - CLK frequency, duty cycle
     - 200 MHz, 50%
   * - Sample to code on D[4:0]
     - after the next rising edge of CLK
   * - Inputs of the logic (TM, CAL_START, SCAN_EN, SCAN_IN, RST_N) after the rising edge of CLK
     - at most 1.0 ns, as the flow times them
   * - Outputs of the logic (SCAN_OUT, CAL_DONE)
     - valid at least 1.0 ns before the next rising edge of CLK, as the flow times them
   * - CAL_START to CAL_DONE
     - 73 clocks (logic bench, RTL in Icarus)
   * - Comparator decision at 2 mV overdrive, bottom tap, code 127, extracted drawn slice
     - at most 1.47 ns (slice bench, ss_cold, extracted, CI run of 6ee7ea2)

Results
-------

Every figure below is from the CI run of commit aa18808 on a clean clone, which ran ``signoff run`` on the core's configuration and on the drawn slice's. Transistor figures are schematic simulations of the cells with estimated wire loads, except where the source says extracted, and the SNDR and SFDR come from the error-and-noise model with parameters that the model bench measured on the schematic at the same corner and sample. Where mismatch samples are run, the worst is given. The four rows of the drawn slice come from the clean-clone CI run of 6ee7ea2, whose latch lines are shielded as those of aa18808 were not; that run gave every other row the same figure. Trim range is the smaller of level(127) - level(64) and level(64) - level(0). The largest step between adjacent codes is taken over the bank's carries, from code c - 1 to c for c = 2, 4, 8, 16, 32, 48, 64, 80, 96 and 112; at ss_cold they run from 0.50 to 2.26 mV, because the drawn slice's top comparator still carries a decision into the next clock there, within about 0.6 mV (open item). The core's residual sigma and its DNL come from schematic runs of ``make levels`` outside CI at each corner, on the cells of c3b2317, the same schematic cells as now. Figures marked open miss their limit and are listed with their reasons in the project's open items.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run and source
   * - Decision time, 2 mV, bottom tap, code 127
     - 2.0 ns
     - 0.96 ns
     - 1.47 ns
     - 0.68 ns
     - slice bench, extracted, CI run of 6ee7ea2
   * - Trim step at the top tap, drawn slice: larger of the mean step and the step from 63 to 64
     - 2.5 mV
     - 1.13 mV
     - 1.08 mV
     - 1.30 mV
     - slice bench, extracted, same runs
   * - Largest trim step between adjacent codes at the top tap, drawn slice, over the bank's carries
     - 2.5 mV
     - 1.37 mV
     - 2.26 mV
     - 1.37 mV
     - slice bench, extracted, same runs
   * - Trim range at the bottom tap, drawn slice; its code-64 level sits 24.2, 22.7 and 25.4 mV above the tap (open item), which the range spends from its lower side
     - 30 mV
     - 37.1 mV
     - 31.4 mV
     - 45.4 mV
     - slice bench, extracted, same runs
   * - Largest trim step, 31 taps
     - 2.5 mV
     - 1.94 mV
     - 2.42 mV
     - 2.10 mV
     - trim bench, schematic
   * - Smallest trim range, 31 taps
     - 30 mV
     - 36.6 mV
     - 31.6 mV
     - 46.8 mV
     - trim bench, schematic
   * - Offset sigma before trim
     - reported
     - 5.6 to 7.0 mV
     - 5.8 to 6.7 mV
     - 6.0 to 7.3 mV
     - trim bench, schematic
   * - Residual offset sigma after trim, each comparator on its own 50 ohm source
     - 2 mV
     - 1.25 mV
     - 1.32 mV
     - 0.83 mV
     - trim bench, schematic
   * - DNL from the trimmed levels, each comparator on its own 50 ohm source
     - 0.5 LSB
     - 0.06 LSB
     - 0.06 LSB
     - 0.06 LSB
     - trim bench, schematic
   * - Residual offset sigma of the core after the logic's calibration, comparators on the one VIN pin
     - 2 mV
     - 3.71 mV (open)
     - 2.23 mV (open)
     - 3.94 mV (open)
     - convert bench by make levels outside CI, schematic, two mismatch samples
   * - DNL from the same levels of the core
     - 0.5 LSB
     - 0.41 LSB
     - 0.11 LSB
     - 0.41 LSB
     - convert bench by make levels outside CI, schematic, two mismatch samples
   * - DNL at 250 MS/s
     - 0.5 LSB (stretch)
     - 0.07 LSB
     -
     -
     - trim bench, schematic
   * - Input-referred noise, top tap
     - 1 mV
     - 0.43 mV
     - 0.38 mV
     - 0.52 mV
     - noise bench, estimate from .noise
   * - Missing codes and reversals, full-scale staircase
     - none
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - convert bench, schematic
   * - Power at 200 MS/s, ladder and clock driver included, schematic phase loads; the drawn slices' phase-pin loads add about 2.3 mW at tt by estimate (open item)
     - 6 mW at tt
     - 7.29 mW (open)
     - 6.26 mW
     - 8.97 mW
     - convert bench, schematic
   * - Shift of the held input between test mode and conversion, worst of 31 positions
     - 1 mV
     - 20.6 mV (open)
     - 14.7 mV (open)
     - 27.2 mV (open)
     - convert bench, schematic
   * - Aperture spread over 31 positions
     - 60 ps
     - 102.4 ps (open)
     - 195.2 ps (open)
     - 45.2 ps
     - convert bench, schematic
   * - SNDR, -1 dBFS at 99.6 MHz, median of 20 draws
     - 29.5 dB
     - 29.31 dB (open)
     - 28.43 dB (open)
     - 29.45 dB (open)
     - model bench, model
   * - SFDR, same tone
     - 40 dBc (stretch)
     - 36.6 dBc
     - 34.6 dBc
     - 37.0 dBc
     - model bench, model
   * - Model against transistors, trimmed levels, rms
     - 0.2 LSB
     - 0.189 LSB
     -
     -
     - model bench, model and schematic
   * - Calibration logic: failed checks, unknown outputs after reset
     - none
     - 0 and 0
     -
     -
     - logic bench, RTL in Icarus
   * - CAL_START to CAL_DONE
     - 3,000 clocks
     - 73 clocks
     -
     -
     - logic bench, RTL in Icarus
   * - CAL_START to CAL_DONE, the RTL calibrating the transistor core
     - 3,000 clocks
     - 73 clocks
     - 73 clocks
     - 73 clocks
     - convert bench, RTL in Icarus inside the schematic simulation
   * - Routed logic: setup and hold slack, routing violations
     - 0 ns, 0 ns, none
     - 0.226 ns, 0.131 ns, 0
     -
     -
     - flow bench, OpenROAD at the slow and fast Liberty corners

In the flow bench of the same run, the power of the calibration logic from the flow's report is 6.23 mW at the slow Liberty corner and 9.05 mW at the fast one while it shifts or calibrates at 200 MHz, and its leakage is 13.9 uW at the slow corner, which is all that it draws in conversion with its clock gate closed. The SNDR and SFDR are limited by the shift between test mode and conversion, a bow of up to 20 mV over the range at tt (convert bench, schematic), and by the aperture spread, both of which the front end has yet to meet. The transistor figures use the schematic's estimated wire loads, which are lighter than the drawn slice's (5 fF against about 19.5 fF on each amplifier output), so the array's ranges and the power are optimistic.

The slice's size and plot are from its drawn layout (``layout/nevka_slice.py``) as checked by DRC and LVS in the same run.

Plots
-----

.. figure:: transfer_dnl.png

   Trimmed transition levels and DNL per code, trim bench, tt sample 1, schematic, CI run of aa18808.

.. figure:: trim_step.png

   Mean trim step (code 0 to 127) and the step across the middle carry (63 to 64) per position, trim bench, sample 1 at each corner, schematic, CI run of aa18808.

.. figure:: aperture_shift.png

   Aperture delay after the clock pin's edge and shift of the held input between test mode and conversion, per position, convert bench, schematic, CI run of aa18808.

.. figure:: spectrum.png

   Spectrum of a -1 dBFS tone at 99.6 MHz (2039 periods in 4096 samples), the model's median draw with the parameters that the model bench measured on the schematic at tt, sample 1, CI run of aa18808.

.. figure:: nevka_slice.png

   Layout of the four-comparator slice, 461.95 um by 104.5 um, drawn by layout/nevka_slice.py.

A plot of power by block is not given, because the convert bench measures only the total from the supply and reference currents.

The plots are written by ``PYTHONPATH=. python3 tools/plots.py`` from the run folders of a sign-off run of the core, and the layout plot by ``layout/plot.py`` from the slice's GDS.

Integration views
-----------------

Behavioural view
~~~~~~~~~~~~~~~~

``views/nevka.v`` holds module ``nevka`` with the ports above, VDD and VSS being present only when USE_POWER_PINS is defined. Its logic is the calibration logic itself (``nevka_logic`` from ``rtl/``), so the view is compiled with the RTL and the PDK's functional model of the clock gate, for example ``iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1`` with ``primitives.v`` and ``sky130_fd_sc_hd.v`` of sky130_fd_sc_hd.

The converter is modelled as 31 ideal comparators on an ideal ladder. Comparator k decides 1 when VIN is above its transition level, which is its tap, VREFN + k (VREFP - VREFN) / 32, plus its offset plus (code - 64) times its trim step. In test mode both of its inputs are on the tap, so it decides 1 when the offset plus the trim is below zero, and the logic's calibration converges in the view as it does in the logic bench (73 clocks, each level ending within one step below its tap, in tests/test_views.py of the CI run of aa18808). The decisions taken at rising edge n reach the logic and the encoder 1.5 ns later, the encoder takes the same majority of three as the core, and the code is on D[4:0] after edge n+1. The output register has no reset, as in the core, so D[4:0] becomes known at the second rising edge of CLK after RST_N is asserted.

VIN, VREFP and VREFN are wires for connectivity only. Their levels are real variables of the instance in volts, which a testbench sets by hierarchical reference (``dut.vin = 1.2``). The offsets and steps are also variables (``offset[k]`` and ``step[k]``, in volts), which a testbench may overwrite after time 0.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Variable or parameter
     - Default
     - Meaning
   * - vin, vrefp, vrefn
     - 1.2, 1.6, 0.8 V
     - levels of VIN, VREFP and VREFN
   * - OFFSET_SEED, OFFSET_SIGMA
     - 1, 6.5 mV
     - seed and sigma of the offsets, drawn once with $dist_normal
   * - STEP_BOTTOM, STEP_TOP
     - 1.1 mV, 2.0 mV
     - trim step of comparators 1 and 31, linear between them
   * - DECISION_DELAY
     - 1.5 ns
     - delay from a rising edge of CLK to the comparators' decisions

With USE_POWER_PINS defined, D[4:0], SCAN_OUT and CAL_DONE are unknown whenever VDD is not 1 or VSS is not 0. The RTL places the kit clock gate without supply pins, so the view forces its VPWR, VGND, VPB and VNB to VDD and VSS. The view keeps the logic's state through a supply drop, while the logic's flip-flops would lose it, so a reset must follow the return of the supplies.

The view has no analog accuracy, noise, aperture delay or shift between test mode and conversion, no metastability, no power and no timing beyond the order of events at the clock edges. Figures of those kinds are given under Results.

The view is checked by ``tests/test_views.py``, which runs ``tests/cases/views_tb.sv`` in Icarus with and without USE_POWER_PINS. Every output must be known from the second rising edge of CLK with RST_N low onward, and a scan read after reset must return code 64 in every comparator. CAL_DONE must be high within 76 clocks of the first edge with CAL_START high. After the calibration a ramp from VREFN - 1 LSB to VREFP in quarter-LSB samples must give each code from 0 to 31 in order, the code of each sample after the next rising edge. With VDD low every output must be unknown.

LEF abstract
~~~~~~~~~~~~

``views/nevka_slice.lef`` is the abstract of the drawn four-comparator slice, written by ``make views`` (``tools/write_lef.py``) from the slice's GDS. The committed copy must equal the one built, which the sign-off's rebuilt check compares. The slice is MACRO nevka_slice, CLASS BLOCK, 461.95 um by 104.5 um (its drawn layout, CI run of aa18808), with ORIGIN 0.2 0 because the drawn cell starts at x = -0.2 um. The whole macro has no layout yet, so it has no abstract.

Each pin is the piece of metal under its label in the top cell. Obstructions close li1, met1 and met2 over the whole cell, because the comparators' hold, amplifier and latch nodes run there, and cover the rest of met3 and met4 shape by shape.

.. list-table::
   :header-rows: 1
   :widths: 35 15 25 25

   * - Pins
     - Layer
     - Direction
     - Use
   * - VDD, VSS
     - met4
     - inout
     - power, ground
   * - VIN
     - met4
     - input
     - analog
   * - VHI
     - met4
     - inout
     - analog
   * - VLO
     - met3
     - inout
     - analog
   * - PHS, PHSB, PHE, PHS4, PHSB4, PHE4
     - met4
     - input
     - clock
   * - TM
     - met4
     - input
     - signal
   * - TRIM0 to TRIM27
     - met3
     - input
     - signal
   * - T0 to T3
     - met3
     - output
     - signal

The abstract holds no antenna figures and no timing, and the slice has no Liberty view.
