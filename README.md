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
| decision time, 2 mV, bottom tap, code 127 | at most 2.0 ns | 0.77 ns | 1.20 ns | 0.54 ns | slice |
| trim step, top tap | at most 2.5 mV | 1.65 mV | 1.44 mV | 1.90 mV | slice |
| trim range, bottom tap | at least 30 mV | 38.3 mV | 33.5 mV | 50.4 mV | slice |
| aperture spread, 11 taps (project row) | at most 60 ps | 76.6 ps (open) | 158.6 ps (open) | 29.7 ps | slice |
| largest trim step, 31 taps | at most 2.5 mV | 2.76 mV (open) | 3.31 mV (open) | 2.68 mV (open) | trim |
| smallest trim range, 31 taps | at least 30 mV | 38.0 mV | 32.9 mV | 50.9 mV | trim |
| offset sigma before trim | reported | 5.8 to 8.0 mV | 6.8 to 8.4 mV | 6.5 to 8.0 mV | trim |
| residual offset sigma | at most 2 mV | 0.71 mV | 0.66 mV | 0.78 mV | trim |
| DNL from trimmed levels | within 0.5 LSB | 0.07 LSB | 0.05 LSB | 0.10 LSB | trim |
| input-referred noise, top tap (estimate) | at most 1 mV | 0.44 mV | 0.39 mV | 0.53 mV | noise |
| missing codes, full-scale ramp | none | 0 | 0 | 0 | convert |
| code reversals, rising ramp | none | 0 | 0 | 0 | convert |
| power at 200 MS/s | at most 6 mW at tt | 7.14 mW (open) | 6.10 mW | 8.83 mW | convert |
| test-mode to conversion shift (project row) | at most 1 mV | 22.3 mV (open) | 16.6 mV (open) | 31.6 mV (open) | convert |

Each figure is from `signoff run signoff/nevka.toml` (the run that `make test` makes), a schematic simulation of the cells with estimated wire loads; the noise figure is an estimate from .noise. Trim figures are the worst of the mismatch samples that the limits ask for (five at tt, three at each other corner, fixed seeds). Rows marked open stand in `signoff/pending` with their reasons, together with the error-and-noise model, the calibration logic, its flow and the slice layout, none of which is built yet.

One clock of `nevka_core` costs 9.6 to 11.8 s of CPU at the convert bench's 50 ps time step, measured in the sign-off run with eight jobs on eight cores. In that run the trim bench took 20 to 25 CPU minutes a sample (55 decisions of the 31-comparator array), the convert bench 17 to 23 minutes a corner, the slice bench 6 to 8 minutes a corner and the noise bench under 5 seconds. The whole sign-off run took 60 minutes on eight cores (3,623 s, SIGNOFF OPEN).

## Use

The project needs `signoff` (the sign-off command installed on the machine), ngspice 45 with its shared library, Python 3 with numpy and pytest, and the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes the generated parent cells into `build/cells` and runs the convert bench at the typical corner, printing its figures |
| `make test` | unit tests of the measurement code, then the list of open items, then `signoff run` on `signoff/nevka.toml` |

`make bench BENCH=slice CORNER=ss_cold` runs one bench at one corner while designing.

## Contents

| path | contents |
|---|---|
| `cells/` | one subcircuit a file; `nevka_encoder`, `nevka_slice` and `nevka_core` are written by `tools/generate_cells.py` |
| `benches/` | the slice, trim, noise and convert benches, each a command that builds its deck and runs ngspice through its shared library |
| `nevka/` | measurement code: level searches, trim step and range, offset sigma, DNL, codes, power, noise integration |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | design review and design failures |
