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

Schematic simulations of the cells as committed in 9f13fed, with their estimated wire loads, mismatch off, made by `signoff sim crossings/nevka.toml` on the slice, noise and convert benches. The trim and timestep benches were not run at the crossings, and nothing here is from an extracted layout.

The cells have changed since: the tap-side trim bank takes its bits from the VIN-side bank's drive nodes (34b1ced), and the amplifier's tail is 2.25 um wide instead of 3 um (3efa0b8). The crossings have not been run again on them, so the figures below are of the earlier cells.

========================================  ===========  ========  ========  ==========  ===========  ===========
figure                                    limit        ss_cold   ss_hot    ff_hot      ff_res       ss_res
                                                       _1v9                _1v7        _high        _low
========================================  ===========  ========  ========  ==========  ===========  ===========
decision time, 2 mV, bottom tap, 127      2.0 ns       1.125     1.048     0.583       0.530        1.248
trim step, top tap                        2.5 mV       1.538     1.437     1.927       1.804        1.334
trim range, bottom tap                    30 mV min    35.19     40.11     48.07       53.75        31.02
input-referred noise, top tap             1 mV         0.400     0.469     0.519       0.495        0.421
missing codes, full-scale staircase       0            0         0         0           0            0
code reversals, rising staircase          0            0         0         0           0            0
power at 200 MS/s                         6 mW at tt   7.846     6.572     7.099       8.965        6.323
test-mode to conversion shift             1 mV         12.34     19.11     36.69       23.60        20.86
aperture spread, 31 positions             60 ps        192.3     118.1     113.9       52.75        194.4
========================================  ===========  ========  ========  ==========  ===========  ===========

Every comparator row holds at every crossing. The trim range at ss_res_low, 31.0 mV against 30 mV, is the smallest margin of the slice anywhere, because low resistors and slow transistors both lower the pair's overdrive at the bottom tap. The converter keeps every code and stays monotonic at all five crossings.

The shift between test mode and conversion and the aperture spread miss at every crossing but one, as they do at the sign-off corners, for the same causes (the sampling gates' charge in the shared input bus and the transmission gates' weak region near 1.0 V). The largest shift, 36.7 mV at ff_hot_1v7, is larger than at any sign-off corner. The aperture spread is widest at ss_res_low (194.4 ps) and ss_cold_1v9 (192.3 ps), close to the 196.1 ps of ss_cold. Power is judged at tt only. It reaches 8.97 mW at ff_res_high, where the fast amplifiers discharge their outputs fastest and the 1.9 V supply raises every switched charge. These cases stay with the front-end rows in the list of open items.

Cost
----

The slice bench took 81 clocks a corner at 1.0 to 1.4 s of CPU a clock (81 to 114 s a corner), the noise bench 4 to 5 s a corner, and the convert bench 110 clocks a corner at 14.5 to 17.1 s of CPU a clock (1,607 to 1,899 s a corner, 2.9 GB at its peak), with three convert jobs beside other simulations on eight cores.
