Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from schematic simulations at the corner named.

Comparator decided late at the bottom tap
-----------------------------------------
At ss_cold on the bottom tap the comparator stayed near metastable (T about 1.0 V at the end of PHE), and bisected transition levels came out non-monotonic. The input pair ran with an effective gate voltage near 0.15 V, and the latch's reset devices fought its input PMOS devices until the amplifier outputs had fallen below about 0.6 V. The pair was widened to 8 um with a 3 um tail, the latch inputs became lvt PMOS devices and its reset devices were lengthened to 0.6 um, which gives 1.15 ns at 2 mV.

Trim range half of the first estimate
-------------------------------------
The first bank gave 32 mV of range at the bottom tap at tt against about 65 mV expected from Veff x Cu / CL. The pair's Veff was 0.14 V at the bottom tap with a 1 um tail, and the bank's off-state capacitance makes up about half of CL. A wider tail and a 0.2 um unit length (Cu 0.45 fF) brought the range to 40 mV at tt and 33 mV at ss_cold.

Sampler on-resistance hump at 1.0 V
-----------------------------------
With standard-threshold PMOS devices the sampler's on-resistance at ss_cold varied by about 700 ohm over the range. Low-threshold devices brought 0.8, 1.2 and 1.6 V within 221 ohm, but a check at 1.0 V then showed 1.8 kohm, where neither device of the transmission gate is well on at 1.7 V and 0 C. The slice bench measures aperture delay only at the two ends of the range, so this hump is not yet in any figure. It stays open.

Clock driver sized for the wrong load
-------------------------------------
The clock driver was first sized for 1.4 pF on each of PHS and PHSB, while the sampler with 100 fF hold capacitors presented about 4.6 pF on PHSB. The hold capacitors were halved to 53 fF with half-size gates, the phase loads were measured on a slice (43 fF on PHS, 143 fF on PHSB and 37 fF on PHE for each slice), and the PHS and PHE stages were scaled to them. PHS and PHSB then cross within 8 ps at all three corners.

Phase lines fed from one end
----------------------------
Fed from the bottom of the array, PHS reached the top 52 to 66 ps late on a 1 um met2 line, and the gap from PHS falling to PHE rising fell to 28 ps at the far end. The lines are now 3 um met3 and fed at the middle of the array.

Ladder taps recover slowly from the sampler's kick
--------------------------------------------------
With about 1 kohm at the middle of the ladder, a tap returns to within 0.18 mV (one hold capacitor) or 0.35 mV (two, in test mode) of its DC value by the end of tracking at ss_cold, against 0.1 mV wanted. Larger tap capacitors do not help, because the error is the kick's average current through the ladder. It stays open and is measured by the convert bench's shift between test mode and conversion.

MOS decoupling capacitor wired on the drain
-------------------------------------------
A first check of the tap capacitor showed 3 fF, because the tap was on the drain pin. The kit orders the pins d g s b, so the tap now goes to the gate pin.

Netlist parsing grows with the square of the device count
---------------------------------------------------------
A deck of 31 comparators took 160 s to parse against 0.3 s of simulation a decision, and 16 comparators took four times as long as 8. The benches load a deck once and run every decision in the same ngspice session through its shared library, so the cost is paid once a run.

Encoder settling close to its budget
------------------------------------
The first encoder settled in 1155 ps at ss_cold against the 1.2 ns budget. The NAND4 pull-ups (0.42 um) into the merge gate took 210 ps at tt, and the minority gate's two series PMOS devices were slow. The NAND4 PMOS devices were widened to 0.64 um, the NAND2 NMOS devices to 0.84 um and the minority gate's PMOS devices to 0.70 um, which gives 957 ps at ss_cold with each T pin under 6.7 fF.

Core unpowered on its long instance line
----------------------------------------
The first convert run decided nothing, and the clock driver's outputs sat near 0.95 V. The core's instance line carries 260 nodes, and on a line that long ngspice replaced the node vdd with the corner's parameter of the same name, so the core's supply pin went to a new node called {vdd}. Short instance lines were not affected, so the array and slice benches ran. Every bench now names its supply node supply.

Decisions depend on the simulator's time step
---------------------------------------------
Trim searches with a 200 ps largest time step gave non-monotonic decisions, with the same comparator reading 1 at -2 mV and 0 at -1 mV. The integration of a few millivolts over the evaluate phase needs short steps: a 20 ps step stays within 0.04 mV of a 10 ps run, 50 ps within 0.2 mV, and 100 ps was 2.4 mV off. Decisions that set a trim code or a fine level now run at 20 ps, the wide searches at 50 ps.

Test mode and conversion disagree on the shared input bus
---------------------------------------------------------
After calibration the held input difference at tail turn-on, with VIN exactly on the tap, is 5 to 22 mV larger in conversion than in test mode at tt (positions 16 and 31), and up to 32 mV at ff_hot. The ramp still gives every code, but the trimmed levels sit below their taps by that much. The cause is not isolated yet. The likely one is the charge that the 31 sampling gates inject into the shared 50 ohm input bus as they open together, while the tap side sits on 9 pF. The trim bench gives every comparator its own input source, so it does not show this. The shift row stays open.

Trim step too coarse across the middle carry
--------------------------------------------
The step from code 63 to 64 reaches 2.5 to 3.3 mV at some comparators with mismatch on, against a mean step of at most 1.7 mV. The 64-unit bit and the sum of the six lower bits do not match, so the carry adds their difference to one unit. The trim_step row stays open. Larger units, or a segmented upper bit, will narrow it.

The third attempt narrowed the amplifier's tail from 3 um to 2.25 um. The tail limits the current at the upper taps, where the step is coarsest, and sets it far less at the bottom taps, where the input pair's own gate voltage does. On the first ss_cold sample (trim bench, schematic) the largest step fell from 2.91 mV to 2.46 mV at 2.5 um and 2.00 mV at 2.25 um, while the smallest range fell from 32.97 mV to 32.11 mV and 31.58 mV. The slice bench at ss_cold gave a decision time of 1.30 ns at the bottom tap against 1.18 ns with the 3 um tail. The cells use 2.25 um. In the CI runs of 3efa0b8 and ca39348 the largest step over three samples was 1.94 mV at tt, 2.42 mV at ss_cold and 2.10 mV at ff_hot, and the smallest range 31.6 mV at ss_cold, so the trim_step row is met. The extracted slice decides in 1.54 ns at ss_cold.

Power over the limit
--------------------
The whole core takes 7.14 mW at tt and 200 MS/s against 6 mW. About 3.3 mW is the clock driver with 2.2 pF of phase load, most of it the sampler's PMOS gates on PHSB, and the 31 amplifiers swing both outputs rail to rail every clock. The power row stays open.

Code 63 above code 64
---------------------
In one ss_cold sample the search for the code-63 level of comparator 27 ended at the top of its window, because that level sits above the code-64 level: the 64-unit bit is weaker than the six lower bits together, and the trim is not monotonic across its middle carry. The search window now reaches 4 mV above the code-64 level, so such a carry is measured instead of stopping the bench.

Calibration decided before test mode had settled
------------------------------------------------
With decisions at consecutive clocks, a trim run at 250 MS/s gave a residual sigma of 2.2 mV and left many codes at exactly 64. TM reaches the 31 samplers through a flip-flop's 2 kohm and about 2 pF of mux gates, so it settles with a time constant near 4 ns, and the first decisions after a change of mode were taken with the mux half switched. The runs that started every decision from an operating point never showed it. The benches now start in test mode from the operating point and wait three clocks (almost four time constants) after the change to conversion.

Long save commands cut by ngspice
---------------------------------
The convert bench saved about 80 nodes in one command. ngspice cut the line, passed its tail to the shell ('sh: 1: not found' in the bench's output), and the phase nodes at its end were never saved. Nodes are now saved sixteen at a time.

Halted transients stop again at once
------------------------------------
A transient halted by a 'stop when time > t' condition halted again immediately on resume, because ngspice keeps every condition and the old one still holds. Each halt now deletes the conditions that fired before setting the next one. Options such as reltol changed while halted have no effect on the resumed run, so the accuracy settings are fixed for the whole transient.

Decisions that a loose trtol got wrong
--------------------------------------
The first transient settings (KLU, reltol 2e-4, trtol 15, 1 ns largest step) were chosen from code-64 levels that matched a 5 ps run within 0.07 mV at three positions. Replaying the 5 ps run's inputs clock by clock at ff_hot then showed 6 of 39 decisions reversed, one at 1.05 mV from the level. Comparing levels had hidden it, because once one decision differs the two searches follow different inputs, and the comparators remember earlier inputs. With the default trtol of 7 and reltol 2e-4 no decision differs at ff_hot, at the same cost a clock. The timestep bench now replays the reference's inputs.

Transition levels depend on the inputs before them
--------------------------------------------------
At ff_hot, with mismatch off and code 64, two searches of the level of position 1 at a 5 ps step, one over a 60 mV window in 14 steps and one over 80 mV in 13 steps, ended 1.9 mV apart (-1.27 and -3.15 mV from the tap), each consistent with its own decisions. The level depends on the comparator's recent inputs, most likely through the tap's slow recovery from the sampler's decision-dependent kick (about 9 ns through the ladder and the tap decoupling) and through tracking that has not settled at the end of the tracking phase. Decisions at consecutive clocks now show it, where runs from an operating point did not. It stays open with the front end.

Front end without the series mux, first attempt
-----------------------------------------------
Three transmission gates a comparator (VIN to INP on PHS with TM low, the tap to INP on PHS with TM high, the tap to INN), each an lvt 1/0.15 um NMOS with an lvt 1/0.35 um PMOS driven by its own NAND or NOR and inverter, with a lighter PHSB stage. On a deck of 31 samplers and amplifiers on the core's phase lines with a 50 ohm input, the shift at positions 1, 8, 16, 24 and 31 stayed within 1 mV at tt and ss_cold and reached 1.24 mV at ff_hot, but only because the PMOS gates were timed to rise about 35 ps after the NMOS gates fell: with the opposite skew it was +3.4 mV. The gates' release into the bus was cancelled, not removed. The aperture spread at ss_cold was 187 ps over 31 positions, because near 1.0 V at 1.7 V and 0 C an lvt PMOS conducts 0.064 mS a micron and an lvt NMOS 0.003 mS, so a 1 um gate is about 15 kohm mid-range. Wider gates gave 189 and 179 ps while the shift grew with their charge. A slope that started 0.6 ns before the edge read 85 ps where a 1.5 ns lead-in read 208 ps, so the convert bench's slope starts about 1.9 ns before the edge. Not adopted.

Bottom-plate sampling, second attempt
-------------------------------------
Each hold capacitor's lower plate went to VSS through an NMOS that opened first on PHS, and a second NMOS returned it before PHE. The input gates (lvt 2/0.15 and 4/0.35 um) opened later, and the tail stopped once the latch had decided. The shift was still -9 to +21.5 mV at ff_hot and the aperture spread 145 ps at ss_cold. The amplifier reads the top plate, whose own parasitic (the pair's gate and the gates' junctions, about 25 to 30 fF by estimate) keeps a weight near 0.3 on the bus voltage at the input gates' release, so the 31 gates' charge in the 50 ohm bus still reaches the held value, and the level-dependent release adds to the tracking lag in the same way. The tail stop and a lighter PHS stage cut the core's power at tt from 7.30 to 6.53 mW on the same deck, less than the 6 mW row. PHE then rose 198 to 290 ps after PHS to keep the order of events. Not adopted.

Segmented trim bank costs twice the simulation
----------------------------------------------
A bank with the three lower bits binary and the four upper bits as fifteen 8-unit elements, each its own instance, decoded in the comparator (one inverting gate a element driving one bank and an inverter driving the other), kept the step across every element boundary within 2.5 mV at the top tap at every corner: worst 1.94 mV at tt, 1.74 mV at ss_cold and 2.44 mV at ff_hot, on decks of two comparators with seeds 1 to 5. The range at the bottom tap stayed at 32.4 mV or more. The comparator grew from 101 to 201 devices, so every clock of the array and the core would cost about twice as much, and the benches would pass the CPU limit of the sign-off run. Two findings came with it. The two predecode nets first came from minimum gates that each fed eight element gates and settled in 6.2 ns at ss_cold, so decisions after a large code change followed the old code until they were sized like element drivers (0.84 ns). The step from code 111 to 112 sits 0.3 to 0.4 mV above the other element boundaries in every sample at tt and ff_hot, for a reason not found yet. Not adopted until the decoder costs fewer devices.

Slice stalled at ss_cold under KLU
----------------------------------
The slice bench at ss_cold ran for 16 minutes of CPU without finishing, and a rerun spent minutes in its first operating point, while the same deck at tt and ff_hot and the array and core at every corner ran normally. Both operating points needed gmin and source stepping. Without KLU the slice runs at 1.1 s of CPU a clock at ss_cold, so KLU is kept for the array and the core only, and the benches take the taps from the transient after two clocks instead of an operating point of their own.

Code 0 missed by the staircase
------------------------------
The first staircase took its code-0 sample at 0.8125 V. At ff_hot comparator 1 decides 21 mV below its tap in conversion (the open shift between test mode and conversion), so that sample read code 1 and code 0 counted as missing. Code 0 covers every input below the first transition, so its sample now lies half an LSB below VREFN, as the first cut's ramp started 1.25 LSB below it.

Slice layout with full-width channels
-------------------------------------
The first drawn slice places every device in rows of diffusion strips, gives every net of a row its own metal 2 track in the channel beside it, and joins tracks to metal 3 trunks at the right of the block. It is DRC and LVS clean, but each trim bank's 127 unit capacitors sit in eight rows of 16 unit pairs, so outp and outn run the width of the 100 um rows eight times. The extraction gives 241 fF on outp and 186 fF on outn against the schematic's 88 fF of devices. On the decide bench the latch had not regenerated 2.5 ns into the evaluate phase at any corner, and the 55 fF imbalance put the trip at the top of the search window. The extracted deck also ran about 25 times slower than the schematic one (6 minutes of CPU for 13 ns). The banks must be compact, mirrored arrays beside the amplifier, with local wiring to outp and outn.

Latch nets on trunks at the block's edge
----------------------------------------
With the trim banks drawn as one mirrored array beside the amplifier, outp and outn fell to 32 fF each, matched within 0.5 fF, but setn and resn still carried 40 fF, T 38 fF and the tail 33 fF, because their metal 3 trunks stood at the right of a 90 um block. Each internal net now has its trunk among its own stubs, T has no full-height trunk, and the tail has its own row above the input pair, which brought the latch nets to 5 to 11 fF.

Hold node beside a clock trunk
------------------------------
Moving T off the edge trunks put the PHE trunk beside inn, with 9.3 fF between them. inn jumped by about 110 mV after sampling and the comparator stuck at one decision. The inp and inn trunks now stand between the VSS, VDD and TM trunks.

Set-reset latch slow at ss_cold when drawn
------------------------------------------
The second slice layout meets the decision time at tt (1.48 ns) and ff_hot (1.08 ns), extracted, but at ss_cold the falling decision does not arrive within the evaluate phase, where the schematic takes 1.12 ns. The falling decision passes through both NAND gates of the set-reset latch, and its nets carry 7 to 10 fF of channel wiring each. Removing that wiring alone from the extracted deck gives 1.61 and 1.86 ns. The latch and set-reset latch are to be drawn as one compact cell wired on metal 1. It stays open.

Shared channel track for both rows
----------------------------------
Giving a net that both rows of a channel use one track, instead of one track for each row, saved under 1 fF, but the stubs from the two rows then crossed and failed DRC. The channels keep one track for each row.

Empty tracks between fast nets
------------------------------
An empty track between each pair of fast nets lengthened every stub, so each latch net gained 1 to 2 fF instead of losing coupling. Only the two sides of a differential pair are kept apart, by one empty track between the groups.

Looser transient settings
-------------------------
With reltol 1e-3 a clock of the array cost half as much CPU, but the timestep bench found 14 of 39 decisions reversed at tt, the farthest 5.2 mV from the 5 ps run's level. A trtol of 14 at reltol 2e-4 reversed decisions up to 0.42 mV at ss_cold, and device bypass, which took about a fifth off the load time, up to 0.44 mV at ss_cold. Each missed the 0.2 mV row, so the benches keep reltol 2e-4, the default trtol and no bypass. A looser charge tolerance (chgtol) cut the iterations of a four-clock deck of the array by 12% at 2e-14 and by 38% at 1e-13, but reversed decisions up to 0.20 mV at ff_hot and 1.07 mV at ss_cold, and reltol 3e-4 (14% fewer iterations) reached 0.18 mV at ss_cold, so the default chgtol stays and the reference run of the timestep bench now sets it explicitly.

Two jobs ran past two hours
---------------------------
Limiting the sign-off run to two jobs lowered the CPU time of a clock of the array (10.3 to 13.0 s against 12 to 13.5 s beside four other jobs) but doubled the wall time, and a whole CI run on eight cores took over two hours. The run takes one job a core again, up to five, which fit 20 GB, and the CI run of 31e3e4c took 58 minutes. Runs of a four-clock deck of the array alone and as three or five parallel jobs later took 36 to 42 s of CPU each in every case, so the machine's own drift of about 10% hides any cost of sharing memory.

Latch and set-reset latch as one group
--------------------------------------
The third slice layout draws the latch, its output inverters and the set-reset latch of each comparator as one group in the lowest row, wired inside on local interconnect and metal 1, with the lvt input quad and the cross-coupled quad (ABBA) in its p band. The extracted wiring fell to 2.5 to 3.2 fF on setn and resn, about 1 fF on setb and resetb, 1.5 fF on TB and 2.1 to 2.2 fF on T, and the decision time to 0.97 ns at tt and 0.69 ns at ff_hot. At ss_cold the third clock of the decide bench now decides the wrong way. With code 127, outp does not finish its precharge at ss_cold and starts the evaluate phase 18 mV below outn (5 mV in the schematic), while the bisection's first clock starts from equal outputs. The faster latch follows that step rather than the 2 mV overdrive. Scaling the 29 fF of wiring on outp and outn in the extracted ss_cold deck gives 1.61 ns at half and no falling decision at 65% or 80%. A row pitch 0.3 um larger in the bank adds 3.1 fF to outp, so the gate columns carry about 9 fF between rows, and closer rows alone cannot halve the load. It stays open.

Decision level taken from the operating point
---------------------------------------------
The decide bench found the code-127 level on the first decision of each transient, which starts from the operating point with both amplifier outputs at VDD. In conversion every evaluate phase starts from the precharge that the reset phase leaves, and at ss_cold that precharge is unfinished on the heavier output, so the level moves. The overdrive of 2 mV was then taken about the wrong level, and on the third slice layout the third clock decided the wrong way. The bisection now reads the second decision of each transient, which gives 1.40 ns at ss_cold, 0.91 ns at tt and 0.65 ns at ff_hot on the extracted slice. The unfinished precharge itself stays, as an offset that the trim takes up.

Shorter trim units at the upper positions
-----------------------------------------
The trim step grows from 0.64 mV at position 1 to 1.55 mV at position 31 (tt, first sample) with the input pair's effective gate voltage, so the middle carry's error matters most at the upper positions. Units 0.15 um long instead of 0.2 um at positions 13 to 31 brought the mean step at position 31 down to 1.07 mV at ss_cold, but the step across the middle carry reached 4.14 mV in the first sample, because the shorter units mismatch more. The cells keep the 0.2 um units.

Code-127 windows below the narrower tail's steps
------------------------------------------------
The code-127 search windows of the trim bench came from bounds of the mean step at each position, taken from the CI run of bc8a356 with the 3 um tail. With the 2.25 um tail the step at position 31 fell to 0.94 of the lower bound in the first ss_cold sample, so the search found those levels at the window's edge and widened, which cost seven more clocks (59 instead of 52). The lower bounds were lowered to cover both tails with at least 25% margin, and the CI runs of 3efa0b8 and ca39348 took 52 clocks in every full run.

Bit-6 drive nets beside the bank's unit gates
---------------------------------------------
The review of the chained trim drive asked for under 2 fF of coupling from outp or outn to every drive net. The extracted slice gave 2.14 fF from outp to the outp bank's bit-6 drive net and 2.58 fF from outn to the outn bank's, most of it inside the bank, where each row's local interconnect line crossed its own bank's gate columns between the rows and every contact ran up beside its two gates to reach that line. The drive lines now run on metal 2 straight over each row's own contacts, so a gate is crossed once, over its channel, and only the step across the other bank's band passes over bare poly. Bit 6 then couples 1.16 fF to outp and 1.49 fF to outn.

The first redraw put the row lines on metal 1, which gave 1.14 fF on the outp side but 2.10 fF on the outn side. The lowest row runs parallel to the outn strap on the same layer, and Magic couples facing edges of one layer up to 8 um apart, so that row alone took about 1 fF. On metal 2 the row takes about half of that, and in the lowest row the two lines trade sides, so the outn bank's step across the third band faces away from its strap. A grounded metal 1 line between the strap and the row brought the outn side to 1.17 fF, but it left outn 0.4 to 0.6 fF heavier than outp, and the outp bank's own bit-6 line drawn there as a shield took 2.0 to 2.3 fF from outn itself.

Extracted slice as slow as the array
------------------------------------
Magic extracts every unit capacitor of the trim banks and every finger of their inverters as a transistor of its own, 1,884 in the slice against the 340 that LVS compares after merging. On the extracted slice the slice bench took 8.7 s a clock at tt, about as much as the 31-comparator array on the schematic. The extraction is now passed through a merge of identical transistors on the same nets into one instance with m (`make extract`), which keeps their junction areas and perimeters and every wiring capacitance. That leaves 328 transistors, and the same bench took 1.5 s a clock with the same range and step and a decision time within 2 ps.

Trim range of the drawn slice at ss_cold
----------------------------------------
With the slice bench on the extracted slice the trim range at the bottom tap was 27.2 mV at ss_cold, against 30 mV and against 31.8 mV on the schematic. The drawn outp and outn carried about 29 fF of wiring each, where the comparator's schematic estimates 5 fF. Of it, 15.7 fF went to the substrate, mostly from the banks' poly gate columns that run through the rows below their own, and 3.7 fF lay between the two outputs. The schematic slice with 17 fF on each output gives the same range (27.6 mV), so the drawn wiring acts as about 12 fF more load, and the range (Veff/2)(dCL/CL) falls by about a seventh. The metal 2 drive lines took the wiring to 26.3 fF and the range to 28.4 mV, and shorter gate columns (Gate columns of the trim bank) to 19.6 fF and 31.0 mV. The code-64 level of the drawn slice also sits 22.7 mV above its bottom tap at ss_cold (13.3 mV at the top), where the schematic's sits within 0.2 mV. PHE couples 0.93 fF onto inn and PHS 1.06 fF onto inp, each against about 90 fF, so the phase edges after the switches open can move the held difference by up to about 17 and 20 mV. By estimate that accounts for the offset, which the trim must spend one side of its range on. It is not yet mended.

Longer trim units with the drawn load in the schematic
-----------------------------------------------------
The first attempt at the drawn range drew and simulated the unit capacitors 0.3 um long instead of 0.2 um, and raised the comparator's output wiring estimate from 5 fF to 17 fF, so that the array is simulated with the load that the drawn slice shows. On the extracted slice with the metal 2 drive lines the range at the bottom tap rose to 35.9 mV at ss_cold, 44.7 mV at tt and 56.4 mV at ff_hot, with a step at the top of 1.18 to 1.64 mV and a decision time of 1.58 ns at ss_cold (1.64 ns on the decide bench). The slice's sign-off run passed. On the array at ss_cold (trim bench, three samples) the largest step fell from 2.42 mV to 1.91 mV and the smallest range rose to 35.0 mV. The residual sigma trimmed once and used at 1.9 V and 85 C rose to 2.23 mV in the first sample, whose pre-trim sigma is 6.7 mV, where the present cells give 1.97 mV in the same sample, so that row would be missed. It was not adopted.

Gate columns of the trim bank
-----------------------------
The second attempt at the drawn range left the schematic alone and cut the wiring of the banks. Each gap between unit rows had held two step tracks side by side, because the outp and outn drive lines swap order between the middle bands. The steps now leave even rows on metal 1 and odd rows on metal 2, so a gap holds one track and the row pitch fell from 1.3 um to 0.69 um, set by the diffusion spacing. The gate pads moved from 1.45 um to 0.455 um below the array, with the outn strap over them and the outp strap 1 um lower. The poly gate columns are about half as long, and the wiring on outp and outn fell from 26.3 fF to 19.6 fF (9.3 fF and 7.9 fF of it to the substrate). On the extracted slice the range at the bottom tap is 31.0 mV at ss_cold, 37.5 mV at tt and 45.4 mV at ff_hot, and 30.3 mV at ss_res_low, the tightest crossing. A single metal 2 track a gap cannot work, since every jog would have to sit right of the one before. A metal 2 step below the first row, with the pads at 0.315 um, shorted outn to the bit-6 drive net through the amplifier's outn track ends, which LVS caught. A metal 1 step in the first row with the straps 140 nm apart raised the coupling between outp and outn to 6.5 fF. This layout is adopted.

Phase lines of the drawn slice
------------------------------
The slice bench stood for the other seven slices with 43, 143 and 37 fF on PHS, PHSB and PHE, a slice's gate charge on the schematic. The drawn slice takes 215, 221 and 169 fF on its rising edges at tt, measured with the phases in their conversion order. Most of the difference is the phase lines' coupling to each other (30.7 fF between PHS and PHSB, which swing the opposite way) and to TM. The slice bench now uses the drawn figures, which moved the step at the top at ss_cold from 1.47 mV to 1.06 mV and the decision time from 1.48 ns to 1.54 ns. The core's convert bench still simulates the schematic slices with their estimates, so its power lacks about 2.3 mW at tt by estimate.

Calibration logic in d_cosim
----------------------------
The convert bench was to calibrate nevka_core through the RTL in d_cosim. The Icarus shim of d_cosim holds one 32-bit word a port, so a single 219-bit output vector corrupted memory (every width above 32 bits that was not a multiple of 32, and also 224 and 256 bits, stopped the run), and the wrapper now carries the trim codes as seven 31-bit ports, one a bit position. With that wrapper the RTL alone, driven by fixed comparator outputs, reached CAL_DONE 73 clocks after CAL_START with the expected codes. With the core in the loop, the first transient solution did not finish within five minutes under KLU, while the same deck without the dac bridges started at once. Driving each trim line as a current from the bridge into its 2 kohm resistance to ground, which is the same circuit, KLU solved at once, provided TM was low at the first solution and raised at the first halt. At tt the core then reached CAL_DONE about 73 clocks after CAL_START, at 13.2 s of CPU a clock against 13.5 s with static trim lines, so the logic itself costs nothing measurable. A fault seen once in the first clock under the sparse solver did not recur. The convert bench now calibrates the core this way at every corner, with TM raised after the first solution.

Model's shift between the modes in the trim array
-------------------------------------------------
The model bench takes each comparator's shift between test mode and conversion, in the array where every comparator has its own input, from the held input difference just before the tail turns on. At tt the model's calibrated codes then match the transistors' at the middle positions but run up to 7 codes high at positions 24 to 31, which gives an agreement of 0.17 to 0.19 LSB rms against 0.2. The decision level also moves with the input common mode, which differs between the modes (DR-25) and which the held difference does not see. It stays as measured.

Model bench shadowed the model package
--------------------------------------
The first model bench run simulated every block and then failed on its first call into the model, because Python puts a script's own folder first on its path, so ``import model`` in benches/model.py imported the script itself. The bench now runs with ``python3 -P``, which leaves that folder off the path.

Flow routing took most of the CPU
---------------------------------
The first runs of the logic through the flow took 22 and then 7 minutes of CPU, nearly all of it in detailed routing, because the 255 pins and the wide reset and shift-enable nets crowded a core at 40% utilisation. Utilisation 30%, placement padding of one and two sites, one access point a pin and a fanout limit of 16 brought a run to about 4 minutes with no routing violation.

Planted logic fault hidden by the synchroniser
----------------------------------------------
A first planted fault reset only the CAL_START edge history to 0. It changed nothing, because the history copies the synchroniser's output on the first clock after reset while TM is still being synchronised, so the bench could not catch it. The planted fault now resets both CAL_START stages and the history to 0, which starts a calibration when RST_N is released with TM and CAL_START high, and the logic bench catches it.

Device bypass in the transient settings
---------------------------------------
Bypass (ngspice's option bypass=1), which skips a device's evaluation while its terminal voltages stay within the tolerances, cut eight clocks of the array at tt from 10.3 s to 8.2 s a clock with the same number of time points. The timestep bench with it at ff_hot then decided differently from the 5 ps run at up to 0.415 mV of overdrive, against the row's 0.2 mV, because the skipped evaluations shift the amplifier's small differential currents near the decision. Bypass is not used. Raising the iteration limit a time point (itl4 = 30), a damped trapezoidal rule (xmu = 0.4), looser absolute tolerances (abstol = 1e-10, vntol = 1e-5) and Gear integration left the 450 rejected of 1,845 time points unchanged or, for Gear, added 857, so the rejections come from the truncation error of the latches' regeneration, not from Newton iterations.

Wide bridge of the calibration logic
------------------------------------
With the logic in the loop, the first convert run at ff_hot ended with a segmentation fault in its first transient solution, while the one at tt ran through. Started again and again on the ff_hot deck under KLU, the first 5.5 ns crashed or aborted on a corrupted heap in 8 of 17 runs, and in none of 13 with the address space unrandomised, which points to a memory fault whose effect depends on where things lie. The fault seen once under the sparse solver (Calibration logic in d_cosim) was likely the same. A core dump placed the fault in the digital code models with 219, the output bridge's width, in the loop count. Without the output bridge, or with only two of its lines on it, eight and four starts ran clean, while the bridge with positive levels still failed in three of four, so the fault lies in the one dac_bridge of 219 lines. With the outputs split into eight bridges of at most 31 lines, 16 starts in a row ran clean. The bench splits the inputs the same way, into two bridges.


Model bench without its helper arguments
----------------------------------------
A clean-clone CI run of the calibration in the loop stopped every model run at its first held difference, because the core's bench helpers had been taken whole from the earlier trial of d_cosim, whose copy predated the phase and instance arguments that the model bench passes. The helpers were restored from the main line with only the trial's docstring change, and every call of them in the benches was checked against their arguments by reading, before the next run.

Logic image lost to lowercasing
-------------------------------
The next clean-clone run, in a folder whose name held capitals, failed the convert bench at every corner: Icarus could not open the compiled logic, so CAL_DONE never rose within the 90 clocks that the bench allows. ngspice lowercases the deck, the quoted sim_args path of d_cosim included, and the runs at one corner had all used lowercase folders. The deck now names the image without its folder and the bench works from its run folder, whose path is made absolute first.

Residual offset judged on separate inputs
-----------------------------------------
The residual-offset and DNL rows passed at every corner, with 0.83 to 1.32 mV, while the core itself failed them. Both rows come from the trim bench, where every comparator has its own 50 ohm source, so the charge that the 31 sampling gates release into the shared VIN bus hardly appears there, and the convert bench judged only the held difference, never the trimmed levels. With a mismatch sample the convert bench now lets the logic calibrate the core in test mode and then searches each comparator's level in conversion on the one input through 50 ohm (rows core_residual_sigma and core_dnl of make levels, two samples a corner). Those runs are too long for the sign-off run, which starts them only after the locked rows' runs, so they stand outside CI. The residual sigma is 3.18 and 3.71 mV at tt, 2.10 and 2.23 mV at ss_cold and 3.83 and 3.94 mV at ff_hot, with the levels up to 16.6, 10.8 and 25.8 mV below their taps, and the front end's mend remains open.

Resistor between the mux and the sampling gates
-----------------------------------------------
A 2 kohm res_high_po resistor between each mux and its sampling gates, with about 100 fF to ground at the gates, was to hold the other comparators' release away from each hold capacitor. On a probe deck of the core at tt (every code 64, no mismatch, 11 taps, each reached straight from the one before) the shift between the modes spread by 19.1 mV over the positions, against 4.87 mV for the present cells on the same inputs, with +47 mV at position 1 and -5.8 to -21 mV elsewhere. The cause was not isolated. Not adopted.

Bootstrapped sampler in the core, fourth attempt
------------------------------------------------
A sampler with a bootstrapped lvt NMOS (1/0.15 um) from VIN onto INP and an identical NMOS from the tap onto INN on the same boosted node, 34 fF hold capacitors and a 34 fF boost capacitor, was simulated inside nevka_core. Tracking ended when the boost capacitor's plate was pulled to ground after it had left VIN, so the boosted node fell with it and no capacitor charge passed through VIN. A PMOS with a switched well recharged the capacitor's top, and in test mode equal transmission gates took both inputs to the tap beside the input short, with no series mux. A probe deck of the core, which is not one of the project's benches, held every code at 64 without mismatch and reached each of 11 taps from half an LSB below, 31 clocks a run on the schematic. There the present cells spread their shift between the modes by 4.23 mV (standard deviation over the positions) at tt and 4.78 mV at ff_hot, with up to 19.05 and 27.83 mV, and the bootstrapped sampler by 0.66 and 0.99 mV, with up to 1.65 and 2.90 mV at position 1 against the 1 mV row. Its shift still fell steadily from position 31 to position 1, most likely through the small gate from VIN to the plate, which releases a level-dependent charge into the bus about 30 ps before the sample. That was not isolated. Its stacked local logic reached 2.06 V drain to source at tt and 2.10 V at ff_hot, above the 1.95 V rating. The two modes' common modes differed by up to 11.8 and 18.5 mV. On a deck of one sampler at ss_cold the boost gave 0.83 V of gate drive and the inputs ended tracking 23 mV short of the tap, so ss_cold was not run in the core. The sampler grew from 16 to 55 devices and a clock of the core from 13.4 to 21.8 s of CPU. Not adopted. A next cut needs a plate path that releases nothing into the bus before the sample, local logic without overshooting stacks, more boost at ss_cold, and far fewer devices.

Compact bootstrapped sampler, fifth attempt
-------------------------------------------
The next cut kept the sampler to 24 devices. A 45 fF boost capacitor is recharged to VDD in the hold phase, its plate is joined to VIN in tracking by an lvt NMOS driven from the boosted gate, and the gate is discharged through a cascoded NMOS pair, while the VIN gate and the tap gate (lvt 1/0.15 um each) share the boosted node. Test mode takes both inputs to the tap through PMOS gates with a transmission-gate short, and a 34 fF capacitor on VIN in each comparator (1.07 pF on the bus) holds the bus while the 31 gates close. On the same probe deck the shift spread by 0.18 mV at tt and 0.28 mV at ff_hot, with up to 1.16 and 1.03 mV, and by 0.19 mV at tt with a 75 ohm source. At ss_cold it fell steadily from +0.12 mV at position 1 to -3.97 mV at position 31 (spread 1.51 mV), which a deck of one sampler on a bus-like source did not show (-0.2 to -0.5 mV at the top tap). In the core PHSB leads PHS by 17 ps at ss_cold, and weak gate drive at the top taps when cold is the first suspect. It was not isolated. The top of the boost capacitor overshoots VDD by 0.1 to 0.2 V as tracking starts, which put 1.98 V at tt and 2.07 V at ff_hot on three devices. The boost-enable cascode reached 2.04 and 2.16 V drain to source in test mode, where its source floats, and two devices reached 1.96 V at ss_cold. The test-mode PMOS gates and the bootstrapped NMOS gates inject charge of opposite sign, so the two modes' common modes differed by 28 to 54 mV. A clock of the core cost 15.9 to 17.3 s of CPU against 13.4 s for the present cells. Not adopted.

Decision memory in the drawn latch
----------------------------------
The slice bench took its step at the top tap as the larger of the mean step and the step from code 63 to 64. A search of the drawn slice there gave 3.52 mV from code 15 to 16 at tt, against 1.32 mV on the schematic slice, and the bench's new row over the bank's carries (c - 1 to c for c = 2, 4, 8, 16, 32, 48, 64, 80, 96 and 112) gave steps of 2.50 and 0.50 mV by turns, 2.50 mV at most. The bank was not the cause. At a fixed input anywhere in a band about 3 mV wide the comparator at the top tap decided 0 and 1 by turns, clock after clock, while its held input difference changed by 5 uV between clocks, and the schematic slice decided the same way at every input of a scan 0.2 mV apart. A search then ends anywhere in that band, according to the decisions before it. The latch's input devices feed the cross-coupled pair from two nodes, supp and supn, which float while the amplifier outputs are high, and each kept the last decision's imbalance: 0.679 and 0.689 V after a 0, 0.703 and 0.664 V after a 1 (extracted slice, tt). In the drawn latch the two run as parallel metal 2 lines with 0.78 fF between them and about 0.25 fF from setn to each. Removing the capacitance among the latch's own nets from the extraction ended the alternation. Removing the 16 fF between neighbouring VIN-side drive lines, or the drive lines' capacitance to the supplies, to the trim inputs or to every other net, each on its own, moved neither level at codes 15 and 16 by more than the search's resolution. Removing only the 0.78 fF between supp and supn ended it at tt and left a band of about 0.4 mV at ss_cold. A series pair of minimum n devices from supn to supp, gated by the two amplifier outputs, was tried first: with standard devices it stayed off at ss_cold, where the nodes float near 0.85 V, and with lvt devices it ended the alternation at every corner (carry steps at most 1.18, 1.51 and 1.39 mV at tt, ss_cold and ff_hot), but it raised the trimmed-once residual sigma at ss_cold from 1.97 to 2.29 mV (trim bench, schematic, three samples), over the 2 mV row, so it was not adopted. The layout now runs the two lines at a 1.5 um pitch, against 0.45 um before, with a supply line midway, which cuts their coupling to 0.23 fF, the rest being where the supn risers cross the supp line. The schematic is unchanged. The steps across the carries at the top tap are now 1.00 to 1.37 mV at tt and 1.11 to 1.37 mV at ff_hot, but 0.50 to 2.26 mV at ss_cold, where a band of about 0.6 mV remains (slice bench, extracted, one run a corner of this layout, outside CI); it stays open as latch_memory.
