# Nevka

Nevka is a 5-bit, 200 MS/s flash ADC hard macro in SKY130 (sky130A) for the eye monitor of an optical-link receiver. Thirty-one dynamic comparators sample the single-ended input (0.8 V to 1.6 V, 25 mV LSB, driven through 50 ohm) and the taps of a res_high_po ladder onto matched capacitors, then decide with an NMOS dynamic amplifier and a latch. Each comparator's offset is cancelled by a 7-bit trim of its amplifier's load capacitance, searched on chip with the inputs shorted in test mode. A tapered clock driver makes the sample and evaluate phases, and a bubble-correcting static CMOS encoder feeds a register of kit flip-flops.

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
 TM, TRIM[216:0] --> comparators (from the calibration logic)
```

## Results

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| decision time, 2 mV, bottom tap, code 127, extracted | at most 2.0 ns | 0.94 ns | 1.43 ns | 0.67 ns | slice |
| trim step, top tap, extracted | at most 2.5 mV | 1.11 mV | 1.98 mV | 1.30 mV | slice |
| trim range, bottom tap, extracted | at least 30 mV | 37.5 mV | 31.0 mV | 45.4 mV | slice |
| largest trim step, 31 taps | at most 2.5 mV | 1.94 mV | 2.42 mV | 2.10 mV | trim |
| smallest trim range, 31 taps | at least 30 mV | 36.6 mV | 31.6 mV | 46.8 mV | trim |
| offset sigma before trim | reported | 5.6 to 7.0 mV | 5.8 to 6.7 mV | 6.0 to 7.3 mV | trim |
| residual offset sigma | at most 2 mV | 1.25 mV | not run | not run | trim |
| DNL from trimmed levels | within 0.5 LSB | 0.06 LSB | 0.06 LSB | 0.06 LSB | trim |
| residual offset sigma, trimmed once, far ends of supply and temperature (project row) | at most 2 mV | 1.40 mV | 1.97 mV | 1.77 mV | trim |
| DNL, trimmed once, far ends of supply and temperature (project row) | within 0.5 LSB | 0.18 LSB | 0.23 LSB | 0.20 LSB | trim |
| DNL from trimmed levels at 250 MS/s (stretch) | within 0.5 LSB | 0.07 LSB | not run | not run | trim |
| input-referred noise, top tap (estimate) | at most 1 mV | 0.43 mV | 0.38 mV | 0.52 mV | noise |
| missing codes, full-scale staircase | none | 0 | 0 | 0 | convert |
| code reversals, rising staircase | none | 0 | 0 | 0 | convert |
| power at 200 MS/s | at most 6 mW at tt | 7.29 mW (open) | not judged | not judged | convert |
| test-mode to conversion shift, 31 positions (project row) | at most 1 mV | 22.5 mV (open) | 16.6 mV (open) | 29.4 mV (open) | convert |
| aperture spread, 31 positions (project row) | at most 60 ps | 102.6 ps (open) | 196.1 ps (open) | 44.7 ps | convert |
| decisions against a 5 ps run (project row) | within 0.2 mV | 0.005 mV | 0 mV | 0.10 mV | timestep |

Each figure is from the CI run of commit 4e117ca on a clean clone (`make test` in .ci/run, which runs `signoff run signoff/nevka.toml`), which exited 0. The three slice rows are simulations of the drawn slice, extracted (capacitance only). Every other figure is a schematic simulation of the cells with estimated wire loads, which are the cells of the CI runs of 3efa0b8 and ca39348 and gave the same figures. The noise figure is an estimate from .noise. Trim figures are the worst of the mismatch samples that the limits ask for (five at tt, three at each other corner and three at 250 MS/s, fixed seeds). The trimmed-once rows calibrate at the corner's own supply and temperature, keep the codes, and search the levels again with the same sample at the ends of 1.7 to 1.9 V and 0 to 85 C farther from them (1.7 V and 85 C at tt, 1.9 V and 85 C at ss_cold, 1.7 V and 0 C at ff_hot). Rows marked open stand in `signoff/pending` with their reasons, together with the error-and-noise model, the calibration logic and its flow, none of which is built yet. The schematic's estimates are lighter than the drawn slice's wiring (5 fF against about 19.5 fF on each amplifier output, and about a quarter of the drawn phase-pin load), so the array's ranges and the core's power are optimistic, which also stands in `signoff/pending`. The Crossings document gives the slice, noise and convert benches at five more corners.

Every bench decides at consecutive clocks of one transient that halts between clocks, so each decision follows the one before it at the real clock rate, 250 MS/s included. The input moves in the tracking phase before each sampling edge, with a 50 ps edge through its 50 ohm source. The convert bench drives a rising staircase: half an LSB below VREFN for code 0, then for each tap one sample exactly on the tap (the shift between test mode and conversion), one on a 0.2 V/ns slope through the tap that starts 1.9 ns before the clock pin's edge (the aperture delay, from the held input's change over the slope), and one in the middle of the code above it. Missing codes and reversals are counted over the flat samples. Transients run with reltol 2e-4 and a 1 ns largest step, with KLU for the array and the core. The timestep bench replays a 5 ps run's inputs with these settings.

## Layout

The four-comparator slice is drawn by `layout/nevka_slice.py` with klayout.db alone. The ladder's four segments form one res_high_po strip with the tap decoupling beside it. In each comparator the input pair and the latch's cross-coupled pair are common-centroid quads (ABBA), the two hold capacitors are interleaved MIM halves (inp inn inn inp), and both trim banks form one array of unit capacitors whose bands alternate outp, outn, outp, outn, so the array is its own mirror image with the two outputs swapped. The latch, its output inverters and the set-reset latch of each comparator form one group in the lowest row, wired on local interconnect and metal 1. The bank inverters are drawn as fingers up to 3.36 um wide with the schematic's total width a bit, so the extraction takes another width bin for them than the schematic's 0.42 um units. The outn bank's inverters take their inputs from the outp bank's drive nodes, which run as straight metal 3 lines across the banks, so a comparator has no separate trim complement inverters. Inside the bank each row's drive line runs on metal 2 over its own bank's contacts and steps out of the row only to cross the other bank's band. The steps leave even rows on metal 1 and odd rows on metal 2, so each gap between rows holds one track and the rows stand 0.69 um apart, with the gate pads right below the array. That keeps the poly gate columns short and the outputs light. Every port is labelled on metal in the top cell.

![slice layout](doc/nevka_slice.png)

| figure | value |
|---|---|
| size | 461.95 um x 104.5 um (48,274 um2) |
| DRC, KLayout's deck and Magic's | no violation |
| LVS | devices and ports match (340 devices, 44 ports) |
| extracted wiring (capacitance only) | 4.02 pF in the slice, and 19.55 to 19.67 fF on outp and 19.33 to 19.45 fF on outn |
| decision time, 2 mV, bottom tap, code 127, extracted (decide bench) | 0.95 ns at tt, 1.46 ns at ss_cold, 0.69 ns at ff_hot |
| largest coupling of a trim drive net to outp or outn, extracted | 0.96 fF (outp) and 1.57 fF (outn), at bit 6 |

The decision times, the size and the total wiring are from `signoff run signoff/slice.toml` in the CI run of 4e117ca, and the output wiring and drive coupling from its extraction. The decide bench finds the level on the second decision of each transient, because only the first starts from fully precharged outputs. Magic extracts every unit capacitor and inverter finger as a transistor of its own (1,884 in the slice), so `make extract` merges identical transistors on the same nets into one instance with m (328 remain) and keeps their junction areas and every wiring capacitance. Both configurations simulate that netlist, which signoff checks against the schematic and against Magic's capacitance. The core's configuration gives the slice its layout key, so the slice bench simulates the drawn slice, while the trim, noise, timestep and convert benches simulate the schematic.

## Cost

Figures from the CI run of 4e117ca on a clean clone (`make test`, five jobs on eight cores). The whole `make test` took 47 minutes of wall time and 181 core-minutes of CPU, and the machine's memory in use peaked at 11.7 GB. The core's sign-off run took 179 core-minutes and the slice's 1.8.

| bench | circuit | clocks a run | runs | CPU a clock | CPU in all |
|---|---|---|---|---|---|
| trim | ladder and 31 comparators, each with its own input | 52 (26 for samples 4 and 5 at tt, 18 at 250 MS/s) | 14 | 9.0 to 10.7 s | 97 min |
| convert | nevka_core | 110 | 3 | 11.5 to 12.8 s | 68 min |
| slice | the extracted slice on the phase lines, at each end of the range | 81 | 3, and 3 for the planted fault | 1.44 to 1.71 s | 6.3 min, and about as much for the fault |
| noise | one comparator, .noise | 2 | 3 | | 0.1 min |
| timestep | three comparators, at 5 ps and at the benches' settings | 2 x 15 | 3 | 1.8 to 1.9 s and 0.52 to 0.69 s | 1.9 min |
| decide | the extracted slice, one plain deck | 10 bisection transients of two clocks and one of three | 3 | | most of the slice's 1.8 min |

The run is within the 200 core-minutes that the whole sign-off run may take, so a two-core machine needs about 90 minutes, but over the 140 planned for the benches, which leaves about 20 rather than 60 for the model, the logic and its flow. Magic's extraction of the slice holds every unit capacitor as its own transistor, and on it the slice bench took 8.7 s a clock. Merging the parallel copies (`make extract`) brought that to 1.5 s with the same figures, so the drawn slice costs the slice bench about twice the schematic's CPU, and the decide bench fell from about 8 core-minutes to under 2. A clock of the array is still bound by the model evaluation of about 2,550 transistors whose model cards are each their own, and looser transient settings reversed decisions (Design failures, Looser transient settings). Memory peaks at about 1.9 GB for a trim job and 2.6 GB for a convert job.

## Use

The project needs `signoff` (the sign-off command installed on the machine, which runs KLayout, Magic and Netgen for the drawn slice), ngspice 45 with its shared library, Python 3 with numpy and pytest, KLayout's Python module (`$PYTHON_EXE`), GNU time, and the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes the generated parent cells into `build/cells`, the slice's GDS into `build/gds` and its extraction into `build/pex`, then runs the convert bench at the typical corner, printing its figures |
| `make test` | unit tests of the measurement code, the list of open items, then `signoff run` on `signoff/nevka.toml` and on `signoff/slice.toml`, each with one job a core, at most five and no more than fit the free memory, printing each run's wall and CPU time |

`make bench BENCH=slice CORNER=ss_cold` runs one bench at one corner while designing. `make layout` draws the slice alone, `make extract` extracts it through `signoff extract` and merges the parallel copies of each transistor, and `make crossings` runs the slice, noise and convert benches at the five crossings of `crossings/nevka.toml`, outside CI.

## Contents

| path | contents |
|---|---|
| `cells/` | one subcircuit a file; `nevka_encoder`, `nevka_slice` and `nevka_core` are written by `tools/generate_cells.py` |
| `tools/` | the generator of the parent cells, and `merge_parallel.py`, which merges identical transistors on the same nets of the slice's extraction into one instance with m |
| `benches/` | the slice, trim, noise, timestep and convert benches, each a command that builds its deck and runs ngspice through its shared library |
| `nevka/` | the ngspice session and its halted transients, the benches' drive, and measurement code: level searches, trim step and range, offset sigma, DNL, codes, power, noise integration |
| `layout/` | the slice's generator (`nevka_slice.py`, klayout.db alone) and the script that plots it |
| `signoff/` | the sign-off configurations of the core and of the drawn slice, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossings, which includes the core's |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | design review, design failures, crossings, and the plot of the slice layout |
