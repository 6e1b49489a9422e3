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
| decision time, 2 mV, bottom tap, code 127 | at most 2.0 ns | 0.77 ns | 1.18 ns | 0.54 ns | slice |
| trim step, top tap | at most 2.5 mV | 1.54 mV | 1.34 mV | 1.82 mV | slice |
| trim range, bottom tap | at least 30 mV | 38.6 mV | 32.9 mV | 50.0 mV | slice |
| largest trim step, 31 taps | at most 2.5 mV | 2.54 mV (open) | 2.85 mV (open) | 2.48 mV | trim |
| smallest trim range, 31 taps | at least 30 mV | 38.7 mV | 32.6 mV | 50.7 mV | trim |
| offset sigma before trim | reported | 5.8 to 8.2 mV | not run | not run | trim |
| residual offset sigma | at most 2 mV | 1.30 mV | not run | not run | trim |
| DNL from trimmed levels | within 0.5 LSB | 0.08 LSB | 0.05 LSB | 0.06 LSB | trim |
| residual offset sigma, trimmed once, far ends of supply and temperature (project row) | at most 2 mV | 1.68 mV | 1.96 mV | 1.87 mV | trim |
| DNL, trimmed once, far ends of supply and temperature (project row) | within 0.5 LSB | 0.22 LSB | 0.26 LSB | 0.22 LSB | trim |
| DNL from trimmed levels at 250 MS/s (stretch) | within 0.5 LSB | 0.07 LSB | not run | not run | trim |
| input-referred noise, top tap (estimate) | at most 1 mV | 0.44 mV | 0.39 mV | 0.53 mV | noise |
| missing codes, full-scale staircase | none | 0 | 0 | 0 | convert |
| code reversals, rising staircase | none | 0 | 0 | 0 | convert |
| power at 200 MS/s | at most 6 mW at tt | 7.32 mW (open) | not judged | not judged | convert |
| test-mode to conversion shift, 31 positions (project row) | at most 1 mV | 22.5 mV (open) | 16.6 mV (open) | 29.5 mV (open) | convert |
| aperture spread, 31 positions (project row) | at most 60 ps | 102.4 ps (open) | 196.1 ps (open) | 44.8 ps | convert |
| decisions against a 5 ps run (project row) | within 0.2 mV | 0.015 mV | 0 mV | 0 mV | timestep |

Each figure is from the CI runs of commits 31e3e4c and bc8a356 on clean clones, which gave the same figures (`make test` in .ci/run, which runs `signoff run signoff/nevka.toml`), a schematic simulation of the cells with estimated wire loads; the noise figure is an estimate from .noise. Trim figures are the worst of the mismatch samples that the limits ask for (five at tt, three at each other corner and three at 250 MS/s, fixed seeds). The trimmed-once rows calibrate at the corner's own supply and temperature, keep the codes, and search the levels again with the same sample at the ends of 1.7 to 1.9 V and 0 to 85 C farther from them (1.7 V and 85 C at tt, 1.9 V and 85 C at ss_cold, 1.7 V and 0 C at ff_hot). Rows marked open stand in `signoff/pending` with their reasons, together with the error-and-noise model, the calibration logic and its flow, none of which is built yet. The Crossings document gives the slice, noise and convert benches at five more corners.

Every bench decides at consecutive clocks of one transient that halts between clocks, so each decision follows the one before it at the real clock rate, 250 MS/s included. The input moves in the tracking phase before each sampling edge, with a 50 ps edge through its 50 ohm source. The convert bench drives a rising staircase: half an LSB below VREFN for code 0, then for each tap one sample exactly on the tap (the shift between test mode and conversion), one on a 0.2 V/ns slope through the tap that starts 1.9 ns before the clock pin's edge (the aperture delay, from the held input's change over the slope), and one in the middle of the code above it. Missing codes and reversals are counted over the flat samples. Transients run with reltol 2e-4 and a 1 ns largest step, with KLU for the array and the core. The timestep bench replays a 5 ps run's inputs with these settings.

## Layout

The four-comparator slice is drawn by `layout/nevka_slice.py` with klayout.db alone. The ladder's four segments form one res_high_po strip with the tap decoupling beside it. In each comparator the input pair and the latch's cross-coupled pair are common-centroid quads (ABBA), the two hold capacitors are interleaved MIM halves (inp inn inn inp), and both trim banks form one array of unit capacitors whose bands alternate outp, outn, outp, outn, so the array is its own mirror image with the two outputs swapped. The latch, its output inverters and the set-reset latch of each comparator form one group in the lowest row, wired on local interconnect and metal 1. The bank inverters are drawn as fingers up to 3.36 um wide with the schematic's total width a bit, so the extraction takes another width bin for them than the schematic's 0.42 um units. Every port is labelled on metal in the top cell.

![slice layout](doc/nevka_slice.png)

| figure | value |
|---|---|
| size | 502.65 um x 108.64 um (54,608 um2) |
| DRC, KLayout's deck and Magic's | no violation |
| LVS | devices and ports match |
| extracted wiring (capacitance only) | 4.52 pF in the slice, 29.07 to 29.24 fF on outp and 28.79 to 28.99 fF on outn, 2.5 to 3.2 fF on the latch's set and reset nets |
| decision time, 2 mV, bottom tap, code 127, extracted | 0.91 ns at tt, 1.40 ns at ss_cold, 0.65 ns at ff_hot |

The decision times are from `signoff run signoff/slice.toml` in the same CI runs, on the extracted slice, and the size and wiring figures from the extraction in a `signoff run signoff/slice.toml` of commit 9502ff6, whose layout is the same. The decide bench finds the level on the second decision of each transient, because only the first starts from fully precharged outputs. The slice's layout is not yet used by the core's benches, which still simulate the schematic with estimated wire loads.

## Cost

Figures from the CI runs of 31e3e4c and bc8a356 on clean clones (`make test`, five jobs on eight cores), whose simulations are the same. The whole CI run took 58 and 64 minutes, and the machine's memory in use peaked at 13.5 GB both times. A clock of the array is bound by memory traffic. It took 7.1 s of CPU running alone, and 11.1 to 13.8 s beside four other jobs.

| bench | circuit | clocks a run | runs | CPU a clock | CPU in all |
|---|---|---|---|---|---|
| trim | ladder and 31 comparators, each with its own input | 57 (27 for samples 4 and 5 at tt, 19 at 250 MS/s) | 14 | 11.1 to 13.8 s | 122 and 134 min |
| convert | nevka_core | 110 | 3 | 13.4 to 16.8 s | 80 and 88 min |
| slice | one slice on the phase lines, at each end of the range | 81 | 3, and 3 for the planted fault | 0.9 to 1.2 s | 3.7 and 4.3 min, and about 4 for the fault |
| noise | one comparator, .noise | 2 | 3 | | 0.15 min |
| timestep | three comparators, at 5 ps and at the benches' settings | 2 x 15 | 3 | 2.2 to 2.9 s and 0.6 to 0.9 s | 2.3 and 2.5 min |
| decide | the extracted slice, one plain deck | 10 bisection transients of two clocks and one of three | 3 | about 10 s | about 10 min |

The core's sign-off run took 212 and 233 core-minutes of CPU (12,735 and 14,007 s user, 54 and 59 minutes of wall time) and the slice's 12, so 224 and 246 in all. That is over the 200 that the whole sign-off run may take and the 140 planned for the benches, so a two-core machine would need about two hours. The trim bench is the largest share. Its 14 runs are fixed by the locked sample counts, each full run is 50 decisions of a 3,100-device deck, and looser transient settings reversed decisions (Design failures, Looser transient settings). Samples 4 and 5 at tt serve only the residual, the DNL and the code-64 spread, because the other trim rows take three samples.

## Use

The project needs `signoff` (the sign-off command installed on the machine, which runs KLayout, Magic and Netgen for the drawn slice), ngspice 45 with its shared library, Python 3 with numpy and pytest, KLayout's Python module (`$PYTHON_EXE`), GNU time, and the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes the generated parent cells into `build/cells` and the slice's GDS into `build/gds`, then runs the convert bench at the typical corner, printing its figures |
| `make test` | unit tests of the measurement code, the list of open items, then `signoff run` on `signoff/nevka.toml` and on `signoff/slice.toml`, each with one job a core, at most five and no more than fit the free memory, printing each run's wall and CPU time |

`make bench BENCH=slice CORNER=ss_cold` runs one bench at one corner while designing. `make layout` draws the slice alone, and `make crossings` runs the slice, noise and convert benches at the five crossings of `crossings/nevka.toml`, outside CI.

## Contents

| path | contents |
|---|---|
| `cells/` | one subcircuit a file; `nevka_encoder`, `nevka_slice` and `nevka_core` are written by `tools/generate_cells.py` |
| `benches/` | the slice, trim, noise, timestep and convert benches, each a command that builds its deck and runs ngspice through its shared library |
| `nevka/` | the ngspice session and its halted transients, the benches' drive, and measurement code: level searches, trim step and range, offset sigma, DNL, codes, power, noise integration |
| `layout/` | the slice's generator (`nevka_slice.py`, klayout.db alone) and the script that plots it |
| `signoff/` | the sign-off configurations of the core and of the drawn slice, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossings, which includes the core's |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | design review, design failures, crossings, and the plot of the slice layout |
