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

Figures come from schematic simulations in ngspice 45 with the kit's models and estimated wire loads; no layout has been drawn. Each names the bench and corner that made it.

RESULTS_TABLE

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
