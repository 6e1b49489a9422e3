.subckt nevka_ladder4 VLO VHI TAP1 TAP2 TAP3 VSS

* ladder segments
XR1 VLO TAP1 VSS sky130_fd_pr__res_high_po_5p73 l=0.75 $ 115 ohm tt, 101 ohm ff_hot: 32 segments draw at most 0.25 mA
XR2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po_5p73 l=0.75 $ same as XR1, the contact heads are half of it
XR3 TAP2 TAP3 VSS sky130_fd_pr__res_high_po_5p73 l=0.75 $ same as XR1
XR4 TAP3 VHI VSS sky130_fd_pr__res_high_po_5p73 l=0.75 $ same as XR1

* tap decoupling
* mos capacitors are used rather than mim because they hold about 3.6 times the capacitance per area (8.8 pF in 1200 um2 at 0.8 V).
* every tap sits at least 0.8 V above VSS, so the channel stays inverted at ss_cold.
XC1 VSS TAP1 VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=4 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4 $ 9 pF: absorbs the sampler kickback, larger caps gain little
XC2 VSS TAP2 VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=4 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4 $ same as XC1
XC3 VSS TAP3 VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=4 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4 $ same as XC1
XC4 VSS VHI VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=4 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4 $ same as XC1

.ends nevka_ladder4
