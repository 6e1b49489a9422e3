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
| largest trim step, 31 taps | at most 2.5 mV | 2.60 mV (open) | 2.85 mV (open) | 2.55 mV (open) | trim |
| smallest trim range, 31 taps | at least 30 mV | 38.7 mV | 32.6 mV | 50.8 mV | trim |
| offset sigma before trim | reported | 5.8 to 8.2 mV | not run | not run | trim |
| residual offset sigma | at most 2 mV | 1.44 mV | not run | not run | trim |
| DNL from trimmed levels | within 0.5 LSB | 0.09 LSB | 0.06 LSB | 0.10 LSB | trim |
| DNL from trimmed levels at 250 MS/s (stretch) | within 0.5 LSB | 0.07 LSB | not run | not run | trim |
| input-referred noise, top tap (estimate) | at most 1 mV | 0.44 mV | 0.39 mV | 0.53 mV | noise |
| missing codes, full-scale staircase | none | 0 | 0 | 0 | convert |
| code reversals, rising staircase | none | 0 | 0 | 0 | convert |
| power at 200 MS/s | at most 6 mW at tt | 7.32 mW (open) | not judged | not judged | convert |
| test-mode to conversion shift, 31 positions (project row) | at most 1 mV | 22.5 mV (open) | 16.6 mV (open) | 29.5 mV (open) | convert |
| aperture spread, 31 positions (project row) | at most 60 ps | 102.4 ps (open) | 196.1 ps (open) | 44.8 ps | convert |
| decisions against a 5 ps run (project row) | within 0.2 mV | 0.015 mV | 0 mV | 0 mV | timestep |

Each figure is from one `signoff run signoff/nevka.toml` of commit a58e145 (the run that `make test` makes in .ci/run, on a clean clone), a schematic simulation of the cells with estimated wire loads; the noise figure is an estimate from .noise. Trim figures are the worst of the mismatch samples that the limits ask for (five at tt, three at each other corner and three at 250 MS/s, fixed seeds). Rows marked open stand in `signoff/pending` with their reasons, together with the error-and-noise model, the calibration logic, its flow and the slice layout, none of which is built yet.

Every bench decides at consecutive clocks of one transient that halts between clocks, so each decision follows the one before it at the real clock rate, 250 MS/s included. The input moves in the tracking phase before each sampling edge, with a 50 ps edge through its 50 ohm source. The convert bench drives a rising staircase: half an LSB below VREFN for code 0, then for each tap one sample exactly on the tap (the shift between test mode and conversion), one on a 0.2 V/ns slope through the tap that starts 1.9 ns before the clock pin's edge (the aperture delay, from the held input's change over the slope), and one in the middle of the code above it. Missing codes and reversals are counted over the flat samples. Transients run with reltol 2e-4 and a 1 ns largest step, with KLU for the array and the core. The timestep bench replays a 5 ps run's inputs with these settings.

## Cost

Figures from the same run, with five jobs on eight cores. CPU a clock grows with the number of jobs: the array took 7.1 s a clock running alone and 12 to 13.5 s beside four other jobs.

| bench | circuit | clocks a run | runs | CPU a clock | CPU in all |
|---|---|---|---|---|---|
| trim | ladder and 31 comparators, each with its own input | 49 to 56 (26 at 250 MS/s) | 14 | 11.8 to 13.5 s | 144 min |
| convert | nevka_core | 110 | 3 | 13.1 to 14.9 s | 78 min |
| slice | one slice on the phase lines, at each end of the range | 81 | 3, and 3 for the planted fault | 1.1 to 1.2 s | 5 min, and about 5 for the fault |
| timestep | three comparators, at 5 ps and at the benches' settings | 2 x 15 | 3 | 2.5 to 2.9 s and 0.7 s | 3 min |
| noise | one comparator, .noise | 2 | 3 | | 0.2 min |

The whole `signoff run` took 58 minutes of wall time and 233 core-minutes of CPU (14,000 s user), with at most 13.5 GB in use on the machine. That is over the 200 core-minutes that the sign-off run may take. The trim bench is the first to cut: its array has about 3,100 kit devices, and a clock costs about 140 time points whatever the search.

## Use

The project needs `signoff` (the sign-off command installed on the machine), ngspice 45 with its shared library, Python 3 with numpy and pytest, and the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes the generated parent cells into `build/cells` and runs the convert bench at the typical corner, printing its figures |
| `make test` | unit tests of the measurement code, then the list of open items, then `signoff run` on `signoff/nevka.toml` with one job a core and no more than fit 20 GB |

`make bench BENCH=slice CORNER=ss_cold` runs one bench at one corner while designing.

## Contents

| path | contents |
|---|---|
| `cells/` | one subcircuit a file; `nevka_encoder`, `nevka_slice` and `nevka_core` are written by `tools/generate_cells.py` |
| `benches/` | the slice, trim, noise, timestep and convert benches, each a command that builds its deck and runs ngspice through its shared library |
| `nevka/` | the ngspice session and its halted transients, the benches' drive, and measurement code: level searches, trim step and range, offset sigma, DNL, codes, power, noise integration |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | design review and design failures |
