Crossings
=========

The three sign-off corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat. A block can also fail where the ranges cross the other way, so each block's shortest bench runs at five more corners with `make crossings`, outside CI. Supply covers 1.7 to 1.9 V and temperature 0 to 85 C, as in the specification, and the passives (res_high_po and the MIM capacitors) go to either end, against the transistors as well as with them.

Corners
-------

============  =======  ======  ===========  ====================
corner        process  supply  temperature  resistors, capacitors
============  =======  ======  ===========  ====================
ss_cold_1v9   ss       1.9 V   0 C          high
ss_hot        ss       1.7 V   85 C         high
ff_hot_1v7    ff       1.7 V   85 C         low
ff_res_high   ff       1.9 V   85 C         high
ss_res_low    ss       1.7 V   0 C          low
============  =======  ======  ===========  ====================

Results
-------

The noise and convert benches ran on the cells as committed in 51437cf, which are those of f2d9a3a, by `make crossings` (schematic simulations with their estimated wire loads, mismatch off). The slice bench ran on the drawn slice of f2d9a3a, extracted (capacitance only), by `signoff sim crossings/nevka.toml slice` at the same five corners. The trim and timestep benches were not run at the crossings.

========================================  ===========  ========  ========  ==========  ===========  ===========
figure                                    limit        ss_cold   ss_hot    ff_hot      ff_res       ss_res
                                                       _1v9                _1v7        _high        _low
========================================  ===========  ========  ========  ==========  ===========  ===========
decision time, 2 mV, bottom tap, 127      2.0 ns       1.282     1.278     0.748       0.661        1.440
trim step, top tap                        2.5 mV       2.099     1.178     1.322       1.293        0.982
trim range, bottom tap                    30 mV min    33.67     37.08     43.52       47.31        30.26
input-referred noise, top tap             1 mV         0.391     0.462     0.513       0.485        0.416
missing codes, full-scale staircase       0            0         0         0           0            0
code reversals, rising staircase          0            0         0         0           0            0
power at 200 MS/s                         6 mW at tt   7.805     6.542     7.067       8.924        6.290
test-mode to conversion shift             1 mV         12.34     19.13     36.65       23.53        20.83
aperture spread, 31 positions             60 ps        192.5     117.8     113.6       52.85        194.5
========================================  ===========  ========  ========  ==========  ===========  ===========

Every comparator row holds at every crossing on the extracted slice. The trim range at ss_res_low, 30.26 mV against 30 mV, is the smallest margin anywhere, because low resistors and slow transistors both lower the pair's overdrive at the bottom tap. Before the bank's gate columns were shortened the same corner gave 27.23 mV, on the layout of 51437cf. The converter keeps every code and stays monotonic at all five crossings.

The shift between test mode and conversion and the aperture spread miss at every crossing but one, as they do at the sign-off corners, for the same causes (the sampling gates' charge in the shared input bus and the transmission gates' weak region near 1.0 V). The largest shift, 36.65 mV at ff_hot_1v7, is larger than at any sign-off corner. The aperture spread is widest at ss_res_low (194.5 ps) and ss_cold_1v9 (192.5 ps), close to the 196.1 ps of ss_cold. Power is judged at tt only. It reaches 8.92 mW at ff_res_high, where the fast amplifiers discharge their outputs fastest and the 1.9 V supply raises every switched charge. The convert bench simulates the schematic slices, whose phase pins carry less than the drawn slice's (Design failures, Phase lines of the drawn slice), so these power figures are low. These cases stay with the front-end rows in the list of open items.

Cost
----

The convert bench took 110 clocks a corner at 13.0 to 14.8 s of CPU a clock (1,443 to 1,637 s a corner, 2.6 GB at its peak) and the noise bench 2 to 3 s a corner, as five jobs on eight cores in 31 minutes of wall time and 138 core-minutes. The slice bench on the extracted slice took 81 clocks a corner at 1.48 to 1.66 s of CPU a clock (120 to 135 s a corner), as five jobs.
