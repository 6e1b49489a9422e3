.subckt nevka_trimbank NODE B0 B1 B2 B3 B4 B5 B6 VDD VSS

* unit i repeats one inverter and one capacitor device with m=2^i, so the weights are binary.
* the copies of a bit share one mismatch draw scaled by 1/sqrt(m), so a bit varies as a block, as its sum of units would.

* unit 1
XMN0 drive0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ holds the channel at VSS
XMP0 drive0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ static, minimum
XMC0 drive0 NODE drive0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ l 0.2: 0.45 fF on minus off

* unit 2
XMN1 drive1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ holds the channel at VSS
XMP1 drive1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ static, minimum
XMC1 drive1 NODE drive1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ l 0.2: 0.45 fF on minus off

* unit 4
XMN2 drive2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ holds the channel at VSS
XMP2 drive2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ static, minimum
XMC2 drive2 NODE drive2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ l 0.2: 0.45 fF on minus off

* unit 8
XMN3 drive3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ holds the channel at VSS
XMP3 drive3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ static, minimum
XMC3 drive3 NODE drive3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ l 0.2: 0.45 fF on minus off

* unit 16
XMN4 drive4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ holds the channel at VSS
XMP4 drive4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ static, minimum
XMC4 drive4 NODE drive4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ l 0.2: 0.45 fF on minus off

* unit 32
XMN5 drive5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ holds the channel at VSS
XMP5 drive5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ static, minimum
XMC5 drive5 NODE drive5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ l 0.2: 0.45 fF on minus off

* unit 64
XMN6 drive6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ holds the channel at VSS
XMP6 drive6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ static, minimum
XMC6 drive6 NODE drive6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ l 0.2: 0.45 fF on minus off
.ends nevka_trimbank
