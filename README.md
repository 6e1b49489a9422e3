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
| decision time, 2 mV, bottom tap, code 127 | at most 2.0 ns | 0.86 ns | 1.30 ns | 0.59 ns | slice |
| trim step, top tap | at most 2.5 mV | 1.27 mV | 1.21 mV | 1.50 mV | slice |
| trim range, bottom tap | at least 30 mV | 36.3 mV | 31.8 mV | 46.2 mV | slice |
| largest trim step, 31 taps | at most 2.5 mV | 1.94 mV | 2.42 mV | 2.10 mV | trim |
| smallest trim range, 31 taps | at least 30 mV | 36.6 mV | 31.6 mV | 46.8 mV | trim |
| offset sigma before trim | reported | 5.6 to 7.0 mV | not run | not run | trim |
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

Each figure is from the CI runs of commits 3efa0b8 and ca39348 on clean clones, which gave the same figures (`make test` in .ci/run, which runs `signoff run signoff/nevka.toml`), a schematic simulation of the cells with estimated wire loads. The noise figure is an estimate from .noise. The run of 3efa0b8 failed only because signoff/pending still listed the trim step, which it met. The row was removed in ca39348, whose run exited 0. Trim figures are the worst of the mismatch samples that the limits ask for (five at tt, three at each other corner and three at 250 MS/s, fixed seeds). The mismatch draws changed with the chained trim drive, because the comparator lost 14 devices. The trimmed-once rows calibrate at the corner's own supply and temperature, keep the codes, and search the levels again with the same sample at the ends of 1.7 to 1.9 V and 0 to 85 C farther from them (1.7 V and 85 C at tt, 1.9 V and 85 C at ss_cold, 1.7 V and 0 C at ff_hot). Rows marked open stand in `signoff/pending` with their reasons, together with the error-and-noise model, the calibration logic and its flow, none of which is built yet. The Crossings document gives the slice, noise and convert benches at five more corners, for the cells before the chained trim drive and the 2.25 um tail.

Every bench decides at consecutive clocks of one transient that halts between clocks, so each decision follows the one before it at the real clock rate, 250 MS/s included. The input moves in the tracking phase before each sampling edge, with a 50 ps edge through its 50 ohm source. The convert bench drives a rising staircase: half an LSB below VREFN for code 0, then for each tap one sample exactly on the tap (the shift between test mode and conversion), one on a 0.2 V/ns slope through the tap that starts 1.9 ns before the clock pin's edge (the aperture delay, from the held input's change over the slope), and one in the middle of the code above it. Missing codes and reversals are counted over the flat samples. Transients run with reltol 2e-4 and a 1 ns largest step, with KLU for the array and the core. The timestep bench replays a 5 ps run's inputs with these settings.

## Layout

The four-comparator slice is drawn by `layout/nevka_slice.py` with klayout.db alone. The ladder's four segments form one res_high_po strip with the tap decoupling beside it. In each comparator the input pair and the latch's cross-coupled pair are common-centroid quads (ABBA), the two hold capacitors are interleaved MIM halves (inp inn inn inp), and both trim banks form one array of unit capacitors whose bands alternate outp, outn, outp, outn, so the array is its own mirror image with the two outputs swapped. The latch, its output inverters and the set-reset latch of each comparator form one group in the lowest row, wired on local interconnect and metal 1. The bank inverters are drawn as fingers up to 3.36 um wide with the schematic's total width a bit, so the extraction takes another width bin for them than the schematic's 0.42 um units. The outn bank's inverters take their inputs from the outp bank's drive nodes, which run as straight metal 3 lines across the banks, so a comparator has no separate trim complement inverters. Inside the bank each row's drive line runs on metal 2 over its own bank's contacts and steps out of the row only to cross the other bank's band, and in the row beside the straps the two lines trade sides, so the outn bank's line steps away from the outn strap. Every port is labelled on metal in the top cell.

![slice layout](doc/nevka_slice.png)

| figure | value |
|---|---|
| size | 464.33 um x 104.5 um (48,522 um2) |
| DRC, KLayout's deck and Magic's | no violation |
| LVS | devices and ports match (340 devices, 44 ports) |
| extracted wiring (capacitance only) | 4.09 pF in the slice, and 26.30 to 26.45 fF on outp and 26.14 to 26.31 fF on outn |
| decision time, 2 mV, bottom tap, code 127, extracted | 0.98 ns at tt, 1.51 ns at ss_cold, 0.70 ns at ff_hot |

The decision times, the size and the wiring are from `signoff run signoff/slice.toml` on the layout with metal 2 drive lines in the bank, all on the extracted slice. The decide bench finds the level on the second decision of each transient, because only the first starts from fully precharged outputs. The slice's layout is not yet used by the core's benches, which still simulate the schematic with estimated wire loads.

## Cost

Figures from the CI runs of 3efa0b8 and ca39348 on clean clones (`make test`, five jobs on eight cores), whose simulations are the same. The whole `make test` took 49 and 42 minutes of wall time and 192 and 161 core-minutes of CPU, and the machine's memory in use peaked at 11.8 GB (ca39348). The core's sign-off run took 183 and 153 core-minutes and the slice's 8. The two runs differ by the machine's own speed, which drifted by about a sixth between them.

| bench | circuit | clocks a run | runs | CPU a clock | CPU in all |
|---|---|---|---|---|---|
| trim | ladder and 31 comparators, each with its own input | 52 (26 for samples 4 and 5 at tt, 18 at 250 MS/s) | 14 | 7.1 to 11.3 s | 103 and 87 min |
| convert | nevka_core | 110 | 3 | 9.8 to 13.2 s | 71 and 58 min |
| slice | one slice on the phase lines, at each end of the range | 81 | 3, and 3 for the planted fault | 0.72 to 1.07 s | 3.9 and 3.0 min, and about as much for the fault |
| noise | one comparator, .noise | 2 | 3 | | 0.1 to 0.2 min |
| timestep | three comparators, at 5 ps and at the benches' settings | 2 x 15 | 3 | 1.6 to 3.3 s and 0.46 to 1.08 s | 2.7 and 1.7 min |
| decide | the extracted slice, one plain deck | 10 bisection transients of two clocks and one of three | 3 | | most of the slice's 8 min |

Both runs are within the 200 core-minutes that the whole sign-off run may take, so a two-core machine needs about 80 to 100 minutes, but over the 140 planned for the benches, which leaves 8 to 40 rather than 60 for the model, the logic and its flow. Against the CI runs of 31e3e4c and bc8a356 (224 and 246 core-minutes) three changes cut the cost. The comparator lost its seven trim complement inverters (14 of 95 transistors), because the tap-side bank takes its bits from the VIN-side bank's drive nodes, which took a clock of the array from 11.6 to 10.0 s in two direct runs of the trim bench side by side (schematic, ss_cold, first sample). The trim bench predicts the code-127 window from bounds of the mean step at each position and the code-0 window from the code-127 level, and reads the trimmed and far levels in six steps, which takes a full run from 57 to 52 clocks. Glibc puts the simulator's heap on transparent huge pages, which saved about a tenth of a clock's CPU alone and nothing measurable beside four other jobs. A clock of the array is still bound by the model evaluation of about 2,550 transistors whose model cards are each their own, and looser transient settings reversed decisions (Design failures, Looser transient settings). Memory peaks at about 1.9 GB for a trim job and 2.6 GB for a convert job.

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
