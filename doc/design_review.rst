Design review
=============

The plan was reviewed before any circuit was drawn, and again after the first cut changed it. Each finding below is a case that was worked through the plan and failed. The last column names the bench or run that now covers it, or the part of the work that will.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The latch's own nodes reset low, so both inputs of the NAND set-reset latch are low through every reset and every comparator reads 1 (code 31 for any input, calibration ends at 127).
     - serious
     - Inverters between the latch nodes and the NAND latch, so SB and RB are high in reset.
     - convert bench (codes follow the ramp with no missing code); slice bench (the decision is checked to hold through reset for both signs of overdrive).
   * - DR-2
     - Kickback of 31 input pairs through the 50 ohm VIN source shifts the transition levels by 5 to 20 mV in conversion but not in test mode, so calibration cannot see it.
     - serious
     - Every comparator samples onto matched capacitors before its tail turns on, in both modes.
     - convert bench: shift of the held input difference between test mode and conversion at positions 1, 16 and 31 (project row tm_shift, at most 1 mV), and with two mismatch samples the core's residual sigma and DNL from its levels searched in conversion after the logic's calibration (project rows core_residual_sigma and core_dnl, make levels, outside CI); trim bench: the same rows with each comparator on its own input.
   * - DR-3
     - A hard-switch tail gives Veff near 1.1 V at the top tap, and a 2.5 mV step then needs about 150 fF per output, which breaks the power limit.
     - serious
     - Smaller Veff at the top and CL near 90 fF. The first cut reaches Veff of about 0.35 V at the top tap with a plain switch tail, because the kit's lvt threshold leaves little headroom.
     - power row (convert bench); trim_step and trim_range rows (trim bench, three corners); slice bench at both ends.
   * - DR-4
     - With the sampling instant in the middle of the integration window, the bottom tap samples about 400 ps later than the top.
     - serious
     - The sampler's opening edge sets the sampling instant at every tap.
     - slice bench: aperture delay a tap and project row aperture_spread.
   * - DR-5
     - Level searches on the whole core take about 1,600 clocks, beyond any run limit.
     - serious
     - One array deck a sample, searches by bisection of short runs, the core only for the convert bench.
     - CI wall time printed by .ci/run; CPU times a bench in the README.
   * - DR-6
     - CAL_START detected in the gated clock domain misses the second insertion, and a CAL_START held through reset starts a calibration.
     - moderate
     - Synchronise TM and CAL_START on the ungated clock, edge history reset to 1, start clears CAL_DONE.
     - logic bench (row logic_bench): two insertions without a reset, including TM and CAL_START leaving and returning together, CAL_START held through RST_N, TM dropped and a scan shift during calibration.
   * - DR-7
     - Clock skew along the array adds to the aperture spread (75 ps gives a second harmonic of -39.6 dBc).
     - moderate
     - Phase lines fed at the middle of the array on 3 um met3.
     - slice bench aperture figure, with the slice placed at its end of the phase lines.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification, before the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-8
     - The sampler's on-resistance changes with input level, and so does the time its capacitor lags the input. A change from 0.5 to 2.5 kohm on 100 fF is 200 ps, far outside the 60 ps spread, while DC searches and a slow ramp cannot show it.
     - serious
     - Aperture delay is defined as the shift of a transition level on a near-Nyquist slope (0.2 V/ns) divided by that slope, with the 50 ohm source and every sampler load.
     - slice bench, project row aperture_spread, at positions 1 to 4, 9 to 12 and 29 to 31. All 31 taps for the model come with the model.
   * - DR-9
     - A part is trimmed once at the tester's temperature and used at the other end of the range. With 9 mV of pre-trim sigma and Veff moving about 20% over 85 C, the residual grows from 1.5 to about 2.4 mV while every bench, which calibrates at its own corner, passes.
     - serious
     - Project rows that calibrate at one supply and temperature, keep the codes and measure residual sigma and DNL at the other ends of both ranges, with the same mismatch sample.
     - trim bench: after its own figures each 200 MS/s run of the first three samples keeps its codes and searches the trimmed levels again in a new transient of the same sample at the supply and temperature ends farther from the corner's (1.7 V and 85 C at tt, 1.9 V and 85 C at ss_cold, 1.7 V and 0 C at ff_hot). Project rows trim_once_residual_sigma and trim_once_dnl, three samples at each corner.
   * - DR-10
     - One deck a tap, each with the same seed, draws the same mismatch in all 31 comparators, so residual sigma and DNL come out near zero whatever the real spread.
     - serious
     - The trim bench simulates one deck a sample with the whole ladder and all 31 comparators, so one seed draws one ladder and 31 different comparators. It fails if the code-64 offsets spread by less than 0.5 mV with mismatch on.
     - trim bench.
   * - DR-11
     - With TM and CAL_START high while RST_N is released, two-stage synchronisers that reset to 0 give a rising edge at the second clock, and a calibration starts.
     - moderate
     - Both CAL_START synchroniser stages reset to 1 as well as the edge history, and a logic test releases RST_N with TM and CAL_START already high.
     - logic bench (row logic_bench): RST_N released with TM and CAL_START already high starts nothing; the planted fault that resets the CAL_START stages and the edge history to 0 is caught by it.

Review of the first cut
-----------------------

The changed plan was reviewed with the cells of the first cut. The reviewer ran short ngspice checks of one sampler and one slice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The static test-mode mux sits in series with the clocked gate, so the hold capacitor charges through 669 to 1794 ohm at ss_cold. The effective sampling instant then moves by 189 ps over the range at ss_cold and 97 ps at tt, largest near 1.0 V. An ideal 5-bit converter with only these delays gives 29.6 dB SNDR at tt and 26.8 dB at ss_cold.
     - serious
     - Take the mux out of the series path by gating the phases with TM (VIN gate on PHS with TM low, tap gate on PHS with TM high), then size for a spread of at most 60 ps over 0.8 to 1.6 V in 0.1 V steps at ss_cold. Not in the first cut.
     - slice bench, project row aperture_spread; listed in signoff/pending until met.
   * - DR-13
     - Aperture delay measured only at the two ends of the range misses the largest delays at 1.0 to 1.1 V, so the spread row passes while the real spread is about 94 ps.
     - moderate
     - The slice bench also rebiases the slice to 1.0 to 1.1 V (positions 9 to 12).
     - slice bench.
   * - DR-14
     - Power is over the limit: the clock driver takes 3.3 mW with the measured phase loads and 31 comparators take about 3.95 mW, about 7.9 mW in all against 6 mW.
     - serious
     - Remove the PMOS sampling gates and their PHSB load with the fix of DR-12, shrink the clock driver in proportion, and stop the tail once the latch has decided. Not in the first cut.
     - power row (convert bench); listed in signoff/pending until met.
   * - DR-15
     - A check that fails when two comparators' offsets agree to 0.1 uV fails most correct runs, because bisected levels fall on a grid (two of 31 tie in 69 to 88% of samples).
     - moderate
     - The check fails only when the spread of the code-64 offsets is under 0.5 mV.
     - trim bench.
   * - DR-16
     - The trim bench's CPU line was set for per-tap decks. One deck of 31 comparators with about 60 restarted runs costs 5.8 to 23 minutes a run, depending on the time step.
     - minor
     - The searches run with a 200 ps largest time step and read the first sample. Measured costs are in the README.
     - CI wall time printed by .ci/run.

Review of the front-end repair plan
-----------------------------------

The plan to repair the front end, the trim carry and the benches' cost was reviewed with the measured figures of the first cut. The reviewer worked the cases by hand and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - A transmission gate stops tracking when its phase edge crosses VIN minus a threshold, so on 95 ps edges its sampling instant moves by 45 to 60 ps over the range with no resistance at all, and removing the series mux still leaves 85 to 110 ps at ss_cold.
     - serious
     - Sharper phase edges at the samplers (a final buffer in each slice) as well as less resistance. Not built yet.
     - convert bench: aperture delay at all 31 positions on the core's phase lines (project row aperture_spread, listed in signoff/pending until met).
   * - DR-18
     - Dummy switches on the complementary phase release their charge 34 to 100 ps after the main gate, against a bus time constant of 30 to 60 ps, so they cancel at a few positions only.
     - serious
     - Cut the charge released toward the bus at its source, and show the shift at positions 1, 8, 16, 24 and 31 before relying on cancellation. Not built yet.
     - convert bench: shift at all 31 positions (project row tm_shift, listed in signoff/pending until met).
   * - DR-19
     - A bootstrapped gate on the tap side draws 9 to 20 fC a clock from each tap and bows the 115 ohm ladder by 27 to 66 mV; a plate switched between VIN and the tap bows it by up to 64 mV.
     - serious
     - Neither is used with the present ladder.
     - convert bench: shift measured in steady conversion, where a bowed ladder shows.
   * - DR-20
     - The carry error of a binary bank falls only as the square root of the unit area while the step grows with it, so larger units cannot close the middle carry within the power row.
     - serious
     - Unary upper bits. Not built yet.
     - trim bench, trim_step at every corner and sample (listed in signoff/pending until met).
   * - DR-21
     - At 10 s a clock of the core and about 25 s a clock of the array at a 20 ps step, the benches as planned add up to about 375 core-minutes against 140.
     - serious
     - Decisions at consecutive clocks of one transient halted between clocks (no operating point a decision), one decision a bisection step, windows predicted from levels already found and widened only where a level is not bracketed, KLU with reltol 2e-4 and a 1 ns largest step, chosen against a 5 ps run on the same inputs, and the 250 MS/s trim runs stopping after the levels that DNL needs.
     - timestep bench (project row timestep_error); .ci/run prints each bench's CPU time and the run's peak memory. The CI runs of 31e3e4c and bc8a356 took 224 and 246 core-minutes for both sign-off runs, so the cost stays listed in signoff/pending.
   * - DR-22
     - A ramp at two samples a code moves 2.5 mV/ns, so 115 to 274 ps of aperture delay puts VIN 0.3 to 0.7 mV off the tap, a large part of the 1 mV shift row.
     - moderate
     - The convert bench drives a staircase that holds VIN on each tap through its tracking phase, with a mid-code step between taps for the code checks.
     - convert bench, tm_shift.

Review of the bootstrapped front end
------------------------------------

A third front end was designed after the two attempts in the design failures: a bootstrapped NMOS from VIN onto INP whose boosted gate also drives an identical NMOS from the tap onto INN (through 2.2 kohm standing in for each gate's share of the 50 ohm bus), matched tap gates on both sides in test mode, 34 fF hold capacitors, a tail that stops once the latch has decided, and PHSB made inside the clock driver. On its designer's deck of 31 samplers and amplifiers on the core's phase lines (schematic, mismatch off) it gave a shift within 0.66 mV at positions 1, 8, 16, 24 and 31 at all three corners, an aperture spread of 13.3 ps at ss_cold over 31 positions and 5.82 mW for the core at tt. Its plan was reviewed by a reviewer with the specification and the plan alone, who worked the cases by hand and from the designer's saved waveforms and ran no simulation. It is not in the cells. Each finding below must be closed before it is.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - The tap-side NMOS's gate is the boosted node, VIN plus about 1.3 V, while its channel sits at the tap. At VIN 1.573 V position 1 sees 2.00 to 2.03 V gate to channel at every corner, about 2.05 V at 1.6 V and about 2.3 V for a 1.9 V input, above the 1.95 V limit of the 1.8 V devices, in every tracking phase where VIN is above 1.48 to 1.60 V.
     - serious
     - Limit the boost to about 1.17 V (a ratio near 0.62), recheck the aperture at ss_cold, and state an absolute maximum input.
     - convert bench: largest gate-to-channel voltage of every tap-side gate over the staircase and an over-range step at ff_hot, limit 1.95 V.
   * - DR-24
     - The test-mode match cancels a bus term of about 1.3 to 2.4 mV that scales with the source impedance (0.8 to 1.1 mV a kohm of the replica resistor at ff_hot). With a 75 ohm source position 1 moves to about -1.2 to -1.7 mV, with 25 ohm positions 16 to 31 to +1.0 to +1.6 mV, and a 1 pF pin acts like the 25 ohm case.
     - serious
     - Cut the charge drawn from the bus at the sampling edge (1.2 to 1.7 fC a comparator now) at its source, then size the replica for what is left.
     - convert bench shift with 25, 50 and 75 ohm sources and a pin model, at tt and ff_hot.
   * - DR-25
     - Test mode and conversion hold different common modes at tail turn-on (-16 to -28 mV from the tap in conversion, -1 to +57 mV in test mode, the test-mode edge still moving at ss_cold), so a code found in test mode misses by 5 to 7 % of the offset it cancels at the upper taps: 0.8 to 1.9 mV for a 3-sigma comparator.
     - moderate
     - Bring the two modes' common modes within about 10 mV, or show the effect inside the budget with mismatch on.
     - trim bench with mismatch, residual against pre-trim offset; convert bench shift as transition levels at trimmed codes.
   * - DR-26
     - The boost's PMOS stays on while the gate is pulled down, so the boost capacitor's top falls to 0.72 V below VDD (forward-biasing the charge PMOS's diffusion) and its plate to -0.39 to -0.47 V every clock; this drag is the main bus current behind DR-24.
     - moderate
     - Open the connecting PMOS before the discharge.
     - convert bench: lowest boost-capacitor top and plate voltages at every corner.
   * - DR-27
     - The same circuit under two node namings gave shifts up to 0.31 mV apart at ff_hot, and the held value moved up to 0.45 mV between consecutive clocks on one level at ss_cold, so the 0.66 mV figure and the replica's slope sit inside the scatter.
     - moderate
     - Quote a shift only from settings shown to agree within 0.05 mV, and from a held value that has settled.
     - timestep bench; convert bench.
   * - DR-28
     - The 5.82 mW was measured on a slow ramp. A near-Nyquist tone crosses about 20 taps a clock and adds about 0.25 to 0.3 mW in the thermometer and encoder nets, about 6.1 mW.
     - moderate
     - Measure power with a tone and print the input beside the figure.
     - convert bench at tt with a -1 dBFS tone near 100 MHz.
   * - DR-29
     - The benches still pass PHSB to the clock driver, comparator and slice, and the old node counts to the sampler and amplifier, so slice, trim, timestep and noise cannot run on the changed cells; the noise deck's held sampler would leave the boosted node undefined.
     - moderate
     - Change the callers with the cells, and give the noise deck a defined boosted node.
     - every bench in the sign-off run.
   * - DR-30
     - The dummy at position 32 never leaves tracking, so its boosted node is never refreshed, sags within microseconds, and its gate then opens for VIN above about 1.0 V and takes about 45 fF off the bus.
     - minor
     - Drive the dummy's sampler from PHS with its tail off, and size the replica for 32 shares.
     - convert bench shift with the dummy's gate forced high and low.
   * - DR-31
     - Comments in the sampler call a falling edge a rise and give kT/C as 0.41 mV where it is 0.49 mV at 27 C.
     - minor
     - Correct them.
     - none.

Checked without a fault: the net charge drawn from a tap each clock (zero in steady state, about 1 to 1.5 fC each way, 0.2 mV or less on 9 pF), the input current for the datasheet (80 to 112 uA average, 1.7 to 2.5 mA peaks, the bus back within 0.1 mV 50 ps before the edge), VIN at 0.8 V against the top tap, the other devices at 1.9 V, start-up from power-up in either phase and after a long hold, the order of the local edges at position 1 at the three corners (PHS to PHE 97, 112 and 143 ps), changes of mode, the replica resistor's mismatch (0.05 to 0.1 mV), noise (about 0.6 mV), the trim step and range on the smaller hold capacitors, the decision time at ss_cold and the random aperture from mismatch (2 to 3 ps). Not checked: the fs and sf corners, the fast-and-hot crossing at 1.7 V and the n-well capacitance of the boosted node.

Review of the chained trim drive
--------------------------------

The tap-side trim bank takes its bits from the VIN-side bank's drive nodes, which carry the complements of TRIM[6:0], so the seven minimum complement inverters of each comparator (14 of its 95 transistors) are gone. The bank brings its drive nodes out as DRIVE[6:0]. The changed plan was reviewed by a reviewer with the specification and the plan alone, who worked the cases by hand from the kit's model card and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-32
     - A unit of W 0.42 um and L 0.2 um switches about 0.47 fF rather than the plan's 0.3 fF, because the overlaps stay in both states. With 88 fF of load and Veff 0.6 V the step at the top tap is about 3.2 mV. This predates the chained drive.
     - serious
     - Settle the unit with the step measured at every tap and corner, together with the carry.
     - trim bench (trim_step); slice bench (step at the top tap, and the largest step across the bank's carries there, project row slice_carry_step).
   * - DR-33
     - The tap-side inverters sit at the far end of the VIN-side drive nets. At bit 6 the 64 units draw about 1 mA on a precharge edge, so a 70 ohm strap adds about 34 mV to the 30 to 40 mV kick at the driver. Bit 0 is held by one minimum inverter, and about 9 fF of coupling from OUTP or OUTN along its route would lift it to the NMOS threshold at ff_hot.
     - minor
     - Keep each drive net under 130 ohm end to end and its coupling to OUTP and OUTN under 2 fF.
     - slice layout. Each outp drive net runs as one straight metal 3 line across the banks to the outn drive block, at most 23 ohm from the farthest driver finger to that block and 43 ohm more to its farthest gate, estimated from the drawn geometry and the kit's sheet and via resistances, because the extraction is capacitance only. Inside the bank the drive lines run on metal 2 over each row's own contacts, and the extracted coupling of every drive net to outp or outn is at most 1.16 fF in the outp bank and 1.49 fF in the outn bank, both at bit 6. The local-interconnect pieces from each bit line into the array add about 90 ohm a row for bit 6 and about 350 ohm for bit 0 by the same estimate, so bits 0 to 5 are still over 130 ohm, and that stays open. The decide bench on the extracted slice covers the whole.
   * - DR-34
     - Ports named D and B inside the bank read like the core's D[4:0] and the encoder's B[4:0] in a probe of a core deck.
     - minor
     - The new ports are named DRIVE[6:0].
     - cells/nevka_trimbank.spice.

Checked without a fault: the polarity at codes 0, 63, 64 and 127, the kick of the VIN-side units into their drive nodes (63 to 78 fC at bit 6 and 30 to 40 mV at the driver, at least six times below the tap-side inverter's threshold at every corner), a code change at ss_cold (about 0.25 ns for both banks against the 2 ns before the sampling edge), the equal load of the two banks at every code (under 0.2% of a step), and the power, mismatch and noise of the chain. The saving in simulation cost is taken from measured clocks in the README.
