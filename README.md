# Nevka

Nevka is a 5-bit, 200 MS/s flash ADC hard macro in SKY130 (sky130A) for the eye monitor of an optical-link receiver. Thirty-one dynamic comparators sample the single-ended input (0.8 V to 1.6 V, 25 mV LSB, driven through 50 ohm) and the taps of a res_high_po ladder onto matched capacitors, then decide with an NMOS dynamic amplifier and a latch. Each comparator's offset is cancelled by a 7-bit trim of its amplifier's load capacitance, searched on chip with the inputs shorted in test mode. A tapered clock driver makes the sample and evaluate phases, and a bubble-correcting static CMOS encoder feeds a register of kit flip-flops. The calibration controller, the 217-bit trim scan chain and a kit clock gate are SystemVerilog in `rtl/`, taken through the kit's stock OpenROAD flow, and an error-and-noise model in `model/` gives the converter's dynamic figures from block simulations at each corner. The datasheet (doc/datasheet.rst) describes the macro for an integrator.

## Block diagram

```
 VREFP ----+----------------------------------------------+
           |  ladder: 32 segments, tap k = VREFN + k LSB   |
           |                                               |
 VIN ------+--> 31 comparators (8 slices of 4, position 32 a dummy)
 (50 ohm)  |      sampler -> dynamic amplifier + trim banks -> latch -> SR latch
 VREFN ----+                      |  T[31:1]
                                  v
 CLK --> clock driver --> PHS, PHSB, PHE (phase lines fed at mid-array)
                     \--> CKR --> encoder (majority, one-hot, OR trees) --> 5 x dfxtp --> D[4:0]
 TM, TRIM[216:0] --> comparators, from the calibration logic: synchronisers, controller, scan chain, clock gate
 T[31:1] --> logic;  CAL_START, SCAN_EN, SCAN_IN, RST_N --> logic --> CAL_DONE, SCAN_OUT
```

## Results

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| decision time, 2 mV, bottom tap, code 127, extracted | at most 2.0 ns | 0.96 ns | 1.47 ns | 0.68 ns | slice |
| trim step, top tap, extracted: larger of the mean step and the step from 63 to 64 | at most 2.5 mV | 1.13 mV | 1.08 mV | 1.30 mV | slice |
| largest trim step across the bank's carries, top tap, extracted (project row) | at most 2.5 mV | 1.37 mV | 2.26 mV | 1.37 mV | slice |
| trim range, bottom tap, extracted; the code-64 level sits 24.2, 22.7 and 25.4 mV above the tap | at least 30 mV | 37.1 mV | 31.4 mV | 45.4 mV | slice |
| largest trim step, 31 taps | at most 2.5 mV | 1.94 mV | 2.42 mV | 2.10 mV | trim |
| smallest trim range, 31 taps | at least 30 mV | 36.6 mV | 31.6 mV | 46.8 mV | trim |
| offset sigma before trim | reported | 5.6 to 7.0 mV | 5.8 to 6.7 mV | 6.0 to 7.3 mV | trim |
| residual offset sigma, each comparator on its own 50 ohm source | at most 2 mV | 1.25 mV | 1.32 mV (printed) | 0.83 mV (printed) | trim |
| DNL from trimmed levels, each comparator on its own 50 ohm source | within 0.5 LSB | 0.06 LSB | 0.06 LSB | 0.06 LSB | trim |
| residual offset sigma of the core in conversion after the logic's calibration, one shared input, two mismatch samples (project row, make levels, outside CI) | at most 2 mV | 3.71 mV (open) | 2.23 mV (open) | 3.94 mV (open) | levels |
| DNL from the same levels of the core (project row, make levels, outside CI) | within 0.5 LSB | 0.41 LSB | 0.11 LSB | 0.41 LSB | levels |
| residual offset sigma, trimmed once, far ends of supply and temperature (project row) | at most 2 mV | 1.40 mV | 1.97 mV | 1.77 mV | trim |
| DNL, trimmed once, far ends of supply and temperature (project row) | within 0.5 LSB | 0.18 LSB | 0.23 LSB | 0.20 LSB | trim |
| DNL from trimmed levels at 250 MS/s (stretch) | within 0.5 LSB | 0.07 LSB | not run | not run | trim |
| SNDR, -1 dBFS tone at 99.6 MHz, median of 20 draws, model | at least 29.5 dB | 29.31 dB (open) | 28.43 dB (open) | 29.45 dB (open) | model |
| SFDR, same tone, model (stretch) | at least 40 dBc | 36.6 dBc | 34.6 dBc | 37.0 dBc | model |
| model against transistors, trimmed levels, rms | at most 0.2 LSB | 0.189 LSB | | | model |
| input-referred noise, top tap (estimate) | at most 1 mV | 0.43 mV | 0.38 mV | 0.52 mV | noise |
| missing codes, full-scale staircase | none | 0 | 0 | 0 | convert |
| code reversals, rising staircase | none | 0 | 0 | 0 | convert |
| power at 200 MS/s | at most 6 mW at tt | 7.29 mW (open) | 6.26 mW (not judged) | 8.97 mW (not judged) | convert |
| test-mode to conversion shift, 31 positions (project row) | at most 1 mV | 20.6 mV (open) | 14.7 mV (open) | 27.2 mV (open) | convert |
| aperture spread, 31 positions (project row) | at most 60 ps | 102.4 ps (open) | 195.2 ps (open) | 45.2 ps | convert |
| decisions against a 5 ps run (project row) | within 0.2 mV | 0.005 mV | 0 mV | 0.10 mV | timestep |
| failed checks of the calibration logic, Icarus | none | 0 | | | logic |
| unknown outputs after reset, Icarus | none | 0 | | | logic |
| clocks from CAL_START to CAL_DONE | at most 3,000 | 73 | | | logic |
| clocks from CAL_START to CAL_DONE, RTL calibrating the transistor core | at most 3,000 | 73 | 73 | 73 | convert |
| worst setup and hold slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 ns | 0.226 ns and 0.131 ns | | | flow |
| routing violations of the logic | none | 0 | | | flow |

Each figure is from the CI run of commit aa18808 on a clean clone (`make test` in .ci/run, which runs `signoff run signoff/nevka.toml`), which exited 0, except the four slice rows, which come from the clean-clone CI run of 6ee7ea2, whose latch lines are shielded as those of aa18808 were not; that run gave every other row the same figure as aa18808, since the schematic cells are the same. Trim range is the smaller of level(127) - level(64) and level(64) - level(0). On the drawn slice the code-64 level sits above the bottom tap (open item hold_coupling), and the trim spends that offset from the lower side before any random offset: at tt, level(0) is 12.9 mV below the tap, 8.7 mV at ss_cold and 20.0 mV at ff_hot. The trim step rows take the larger of the mean step, (level(127) - level(0)) / 127, and the step from 63 to 64; the carry row takes the largest step from code c - 1 to c for c = 2, 4, 8, 16, 32, 48, 64, 80, 96 and 112, which covers every bit's carry. At ss_cold those steps run from 0.50 to 2.26 mV, because the top comparator of the drawn slice still carries a decision into the next clock there, within a band of about 0.6 mV (open item latch_memory). The residual offset and DNL rows of the trim bench give each comparator its own 50 ohm source; on nevka_core, whose comparators share the one VIN pin behind it, the residual sigma after the logic's own calibration fails at every corner (the core's rows of make levels below). Every figure of the benches other than convert is the same as in the CI run of fd3742b, while the convert bench's shift moved by about 2 mV and its aperture spread by under 1 ps, with the codes that the logic's own calibration left (63 to 65). The four slice rows are simulations of the drawn slice, extracted (capacitance only). The SNDR, SFDR and agreement rows come from the error-and-noise model, on parameters that the model bench measured on the schematic at the same corner and sample (the agreement compares the model with the schematic's trimmed levels). The logic rows are RTL simulations in Icarus and the flow rows come from the routed logic in OpenROAD, on which no analog corner bears. Every other figure is a schematic simulation of the cells with estimated wire loads, which are the cells of the CI runs of 3efa0b8 and ca39348 and gave the same figures. The noise figure is an estimate from .noise. Trim figures are the worst of the mismatch samples that the limits ask for (five at tt, three at each other corner and three at 250 MS/s, fixed seeds), and model figures the worst of two samples. The trimmed-once rows calibrate at the corner's own supply and temperature, keep the codes, and search the levels again with the same sample at the ends of 1.7 to 1.9 V and 0 to 85 C farther from them (1.7 V and 85 C at tt, 1.9 V and 85 C at ss_cold, 1.7 V and 0 C at ff_hot). The two rows of `make levels` come from schematic runs of it outside CI at each corner, on the cells of c3b2317, the same schematic cells as now. Rows marked open stand in `signoff/pending` with their reasons. The schematic's estimates are lighter than the drawn slice's wiring (5 fF against about 19.5 fF on each amplifier output, and about a quarter of the drawn phase-pin load), so the array's ranges and the core's power are optimistic, which also stands in `signoff/pending`. The Crossings document gives the slice, noise and convert benches at five more corners.

Every bench decides at consecutive clocks of one transient that halts between clocks, so each decision follows the one before it at the real clock rate, 250 MS/s included. The input moves in the tracking phase before each sampling edge, with a 50 ps edge through its 50 ohm source. The convert bench drives a rising staircase: half an LSB below VREFN for code 0, then for each tap one sample exactly on the tap (the shift between test mode and conversion), one on a 0.2 V/ns slope through the tap that starts 1.9 ns before the clock pin's edge (the aperture delay, from the held input's change over the slope), and one in the middle of the code above it. Missing codes and reversals are counted over the flat samples. Transients run with reltol 2e-4 and a 1 ns largest step, with KLU for the array and the core. The timestep bench replays a 5 ps run's inputs with these settings.

The model bench simulates its own sample at its corner, then runs the model. On the array, where every comparator has its own input, it searches each comparator's level at codes 64, 0 and 127 in conversion, takes the shift of each comparator between the modes from its held input difference, and fits the latch's regeneration time constant to the decision time against the overdrive of every decision of the code-64 search. On nevka_core it reads the shift between the modes and the aperture delay of every comparator with VIN on taps 1, 8, 16, 24 and 31, each flat and on a 0.2 V/ns slope, and takes each comparator's figures at its own tap between them. Noise comes from .noise at taps 1 and 31. The model draws 20 offset sets from the measured spread (seeds 1 to 20), calibrates each as the controller does with noise and the majority of eight, and converts a -1 dBFS tone of 2039 periods in 4096 samples. At tt the transistors are also calibrated and their trimmed levels searched, which the model predicts from the same parameters. In that CI run the SNDR missed at ss_cold and by up to 0.2 dB at tt and ff_hot, because the core's shift between the modes (a bow of up to 20 mV at tt) and its aperture spread (93 ps at tt, 140 to 145 ps at ss_cold, 34 to 35 ps at ff_hot, as the model bench measured them on the schematic core) wait on the front end.

## Calibration logic

The logic (`rtl/`) synchronises TM and CAL_START on the free-running clock with two flip-flops each, the CAL_START stages and the edge history resetting to 1, and starts a calibration on a rising CAL_START seen while TM is high. A shared step counter and one ones counter a comparator run the seven bisection steps, each of two discarded and eight counted decisions, and the 217 trim flip-flops are both the controller's result and the scan chain. A kit clock gate (sky130_fd_sc_hd__dlclkp_1) stops the controller and the chain outside test mode, scan and calibration. The logic bench (`benches/logic_tb.sv`) runs it in Icarus around a behavioural array of 31 comparators with fixed-seed offsets (6.5 mV sigma), trim steps (1.1 to 2.0 mV) and noise (0.45 mV), through a calibration from reset, the mode-change sequences, scan loads and reads, and the reset test, and it rebuilds each calibrated code from the decisions that the array sent.

The flow bench (`benches/flow.py`, `flow/`) takes the RTL through OpenROAD-flow-scripts on sky130hd with the slang front end, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate and a clock of 5 ns. Comparator decisions arrive 2.5 ns after the clock pin's edge, the tester's inputs 1.0 ns, and outputs leave 1.0 ns before the next edge, each trim line loaded with 50 fF. In the CI run of fd3742b the routed block held 1,949 cells (355 flip-flops) in 21,825 um2 of a 229 um square. Its power from the flow's report was 6.23 mW at the slow corner and 9.05 mW at the fast one with the flow's default activity and the clock gate open, which is the logic shifting or calibrating. In conversion the gate is closed and the logic draws its leakage, 13.9 uW at the slow corner, beside the core's 7.29 mW at tt (convert bench, schematic, same run). RST_N has no synchroniser, so it must be released in step with CLK.

The convert bench calibrates nevka_core through the RTL itself at every corner. Icarus runs the logic inside ngspice through d_cosim, and a wrapper (`benches/nevka_logic_cosim.sv`) splits its ports to at most 31 bits, because the simulator's Icarus shim carries 32 bits a port. The comparators' outputs reach the logic through adc_bridge, and its trim, CAL_DONE and SCAN_OUT lines leave as currents into their 2 kohm flip-flop resistances, in bridges of at most 31 lines. RST_N is released in step with CLK, TM rises after the first solution and CAL_START three clocks later, and the staircase then runs on the codes that the logic left. The trim and model benches calibrate with the controller's bisection written in Python, one decision a step, because a transient holds no noise and their rows concern the levels that a calibration leaves.

## Layout

The four-comparator slice is drawn by `layout/nevka_slice.py` with klayout.db alone. The ladder's four segments form one res_high_po strip with the tap decoupling beside it. In each comparator the input pair and the latch's cross-coupled pair are common-centroid quads (ABBA), the two hold capacitors are interleaved MIM halves (inp inn inn inp), and both trim banks form one array of unit capacitors whose bands alternate outp, outn, outp, outn, so the array is its own mirror image with the two outputs swapped. The latch, its output inverters and the set-reset latch of each comparator form one group in the lowest row, wired on local interconnect and metal 1. The input quad's two source lines, which float through reset, run on metal 2 at a 1.5 um pitch with a supply line midway, because at a 0.45 um pitch their coupling carried each decision into the next clock. The bank inverters are drawn as fingers up to 3.36 um wide with the schematic's total width a bit, so the extraction takes another width bin for them than the schematic's 0.42 um units. The outn bank's inverters take their inputs from the outp bank's drive nodes, which run as straight metal 3 lines across the banks, so a comparator has no separate trim complement inverters. Inside the bank each row's drive line runs on metal 2 over its own bank's contacts and steps out of the row only to cross the other bank's band. The steps leave even rows on metal 1 and odd rows on metal 2, so each gap between rows holds one track and the rows stand 0.69 um apart, with the gate pads right below the array. That keeps the poly gate columns short and the outputs light. Every port is labelled on metal in the top cell.

![slice layout](doc/nevka_slice.png)

| figure | value |
|---|---|
| size | 461.95 um x 104.5 um (48,274 um2) |
| DRC, KLayout's deck and Magic's | no violation |
| LVS | devices and ports match (340 devices, 44 ports) |
| extracted wiring (capacitance only) | 4.02 pF in the slice, and 19.55 to 19.67 fF on outp and 19.33 to 19.45 fF on outn |
| decision time, 2 mV, bottom tap, code 127, extracted (decide bench) | 0.97 ns at tt, 1.49 ns at ss_cold, 0.69 ns at ff_hot |
| largest coupling of a trim drive net to outp or outn, extracted | 0.96 fF (outp) and 1.57 fF (outn), at bit 6 |

The decision times are from `signoff run signoff/slice.toml` in the CI run of 6ee7ea2, and the size, the total wiring, the output wiring and the drive coupling from the CI run of fd3742b and its extraction, before the latch's source lines were shielded. The decide bench finds the level on the second decision of each transient, because only the first starts from fully precharged outputs. Magic extracts every unit capacitor and inverter finger as a transistor of its own (1,884 in the slice), so `make extract` merges identical transistors on the same nets into one instance with m (328 remain) and keeps their junction areas and every wiring capacitance. Both configurations simulate that netlist, which signoff checks against the schematic and against Magic's capacitance. The core's configuration gives the slice its layout key, so the slice bench simulates the drawn slice, while the trim, noise, timestep, convert and model benches simulate the schematic.

## Cost

Figures from the CI run of aa18808 on a clean clone (`make test`, seven jobs on eight cores for the core's sign-off run and one more for the slice's beside it). The whole `make test` took 64 minutes of wall time and 296 core-minutes of CPU, and the machine's memory in use peaked at 18.6 GB. The core's sign-off run took 64 minutes: 51 for its benches and 13 for its planted faults, which start once every bench has ended. The slice's run took 1.8 minutes beside it. The clean-clone run of 1f66635 on a slower machine, with the same benches and figures, took 77 minutes and 375 core-minutes, at 13.0 to 14.9 s a clock of the array and 13.8 to 15.5 s a clock of the core, and its memory in use also peaked at 18.6 GB. The clean-clone run of 6ee7ea2, with the slice bench's search across the carries, took 100 minutes and 506 core-minutes on this machine, whose clocks ran slower than in the earlier runs, at 13.8 to 16.7 s a clock of the array and 18.2 to 21.8 s a clock of the core, with its planted faults taking 19 minutes, and its memory in use peaked at 18.4 GB.

| bench | circuit | clocks a run | runs | CPU a clock | CPU in all |
|---|---|---|---|---|---|
| trim | ladder and 31 comparators, each with its own input | 52 (26 for samples 4 and 5 at tt, 18 at 250 MS/s) | 14 | 9.7 to 10.9 s | 100 min |
| convert | nevka_core with the calibration RTL in d_cosim: 4 to reset and raise TM, 73 of calibration, 101 of staircase | 178 | 3 | 11.1 to 12.4 s | 105 min |
| model | the array, then nevka_core, then .noise at two taps | 43 of the array and 16 of the core at tt, 24 and 16 elsewhere | 6, and 2 for the planted fault | 8.7 to 9.3 s and 12.0 to 13.1 s | 48 min, and about 20 for the fault |
| levels (make levels, outside CI) | nevka_core with the calibration RTL and a mismatch sample: 4 to reset and raise TM, 73 of calibration, 5 to settle and leave TM, 31 on the taps, then the search | 251 and 237 at tt, 251 at ss_cold, 249 at ff_hot | 2 a corner | 14.8 to 15.3 s with two or three jobs at ss_cold and ff_hot, 19.2 to 19.8 s at tt beside up to seven other jobs, outside CI | 159 min at tt, 127 at ss_cold, 125 at ff_hot |
| slice | the extracted slice on the phase lines, at each end of the range | 234 (81 in the CI run of aa18808, before the search across the carries) | 3, and 3 for the planted fault | 2.41 to 2.57 s in the CI run of 6ee7ea2 | 29 min in that run, and about as much for the fault |
| flow | the logic through OpenROAD-flow-scripts | | 1 | | 3.2 min |
| timestep | three comparators, at 5 ps and at the benches' settings | 2 x 15 | 3 | 1.73 to 1.81 s and 0.51 to 0.58 s | 1.8 min |
| noise | one comparator, .noise | 2 | 3 | | 0.1 min |
| logic | the RTL in Icarus around a behavioural array | 1,615 | 1 | | 1.3 s |
| decide | the extracted slice, one plain deck | 10 bisection transients of two clocks and one of three | 3 | | most of the slice's 1.8 min |

The calibration in the loop added 68 clocks of the core a corner to the convert bench, about 40 core-minutes over three corners, and the logic itself costs nothing measurable a clock (13.2 s against 13.5 s with static trim lines, schematic, in a run at tt outside CI). With the model, the logic and the flow, that is about 90 core-minutes, and 110 with the model's planted fault, over the 60 that these parts may add. The run is within 20 GB but over 60 minutes of wall time and over the 200 core-minutes that let a two-core machine finish within CI's two hours, which stands in `signoff/pending`. The benches run in the order of the specification's rows, so the convert bench's three runs of about 35 minutes start only after the 14 trim runs, about 13 minutes in, and the faults' runs start only when they end. A clock of the array is bound by the model evaluation of about 2,550 transistors whose model cards are each their own. Looser transient settings reversed decisions (Design failures, Looser transient settings) and device bypass moved them by 0.4 mV at ff_hot (Design failures, Device bypass in the transient settings), so fewer devices a comparator and the front end's change are the savings left. Memory peaks at about 1.9 GB for a trim job and 2.6 GB for a convert or model job.

## Use

The project needs `signoff` (the sign-off command installed on the machine, which runs KLayout, Magic and Netgen for the drawn slice), ngspice 45 with its shared library and its Icarus shim for d_cosim (`ivlng.so`), Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, scipy and pytest, KLayout's Python module (`$PYTHON_EXE`), GNU time, and the sky130A PDK under `$PDK_ROOT`. The datasheet's plots need matplotlib, which CI does not use. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes the generated parent cells into `build/cells`, the slice's GDS into `build/gds` and its extraction into `build/pex`, then runs the convert bench at the typical corner, printing its figures |
| `make test` | builds what `make` builds and the slice's LEF abstract, runs the unit tests of the measurement code, the model and the integration views, lists the open items, then runs `signoff run` on `signoff/nevka.toml` with one job a core, at most seven and no more than fit the free memory, and on `signoff/slice.toml` beside it with one more, printing each run's wall and CPU time |

`make bench BENCH=slice CORNER=ss_cold` runs one bench at one corner while designing, and `make flow` runs the logic's flow alone into `build/flow`. `PYTHONPATH=. python3 tools/plots.py SPEC` writes the datasheet's plots from the run folders of a sign-off run (`build/signoff/nevka/spec` by default). `make layout` draws the slice alone, `make extract` extracts it through `signoff extract` and merges the parallel copies of each transistor, and `make crossings` runs the slice, noise and convert benches at the five crossings of `crossings/nevka.toml`, outside CI, `make levels` runs the convert bench with two mismatch samples at each corner for the rows of `levels/nevka.toml`, and `make settle` runs one transient a corner of the ladder cells alone from 0 V (`benches/settle.sp`, `settle/nevka.toml`) for the datasheet's wait after power-up, both also outside CI.

## Contents

| path | contents |
|---|---|
| `cells/` | one subcircuit a file; `nevka_encoder`, `nevka_slice` and `nevka_core` are written by `tools/generate_cells.py` |
| `tools/` | the generator of the parent cells, `merge_parallel.py`, which merges identical transistors on the same nets of the slice's extraction into one instance with m, and `plots.py`, which writes the datasheet's plots |
| `rtl/` | the calibration logic: synchronisers, controller, trim chain and the top with the kit clock gate |
| `flow/` | the logic's OpenROAD-flow-scripts configuration, constraints and post-tree repair |
| `model/` | the error-and-noise model: trim relation, calibration, comparators and encoder, spectrum, and the figures over mismatch draws |
| `benches/` | the slice, trim, noise, timestep, convert and model benches, each a command that builds its decks and runs ngspice through its shared library, the logic's Icarus testbench and its runner, and the flow bench |
| `nevka/` | the ngspice session and its halted transients, the benches' drive, and measurement code: level searches, trim step and range, offset sigma, DNL, codes, power, noise integration |
| `layout/` | the slice's generator (`nevka_slice.py`, klayout.db alone) and the script that plots it |
| `views/` | the integration views: the macro's behavioural Verilog around the calibration RTL (`nevka.v`), and the drawn slice's LEF abstract, written from its GDS by `make views` (`tools/write_lef.py`) |
| `signoff/` | the sign-off configurations of the core and of the drawn slice, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossings, which includes the core's |
| `levels/` | the configuration of the core's trimmed-level rows with mismatch, which includes the core's and runs outside CI |
| `tests/` | unit tests, and planted faults in `tests/faults/` (the tap bank on the true bits, moved in schematic and layout; the input quad's gate order, in the layout; the CAL_START stages reset low, in the logic; trim bit 5's capacitor at the size of bit 4's, in the schematic, which the model's agreement with the transistors catches), and the integration views' Icarus testbench in `tests/cases/` |
| `doc/` | datasheet with its plots, design review, design failures, crossings, and the plot of the slice layout |
