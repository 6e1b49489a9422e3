.subckt nevka_trimbank NODE B0 B1 B2 B3 B4 B5 B6 DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 VDD VSS

* unit i repeats one inverter and one capacitor device with m=2^i, so the weights are binary.
* the copies of a bit share one mismatch draw scaled by 1/sqrt(m), so a bit varies as a block, as its sum of units would.

* unit 1
XMN0 DRIVE0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ holds the channel at VSS
XMP0 DRIVE0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ static, minimum
XMC0 DRIVE0 NODE DRIVE0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ l 0.2: 0.45 fF on minus off

* unit 2
XMN1 DRIVE1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ holds the channel at VSS
XMP1 DRIVE1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ static, minimum
XMC1 DRIVE1 NODE DRIVE1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ l 0.2: 0.45 fF on minus off

* unit 4
XMN2 DRIVE2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ holds the channel at VSS
XMP2 DRIVE2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ static, minimum
XMC2 DRIVE2 NODE DRIVE2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ l 0.2: 0.45 fF on minus off

* unit 8
XMN3 DRIVE3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ holds the channel at VSS
XMP3 DRIVE3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ static, minimum
XMC3 DRIVE3 NODE DRIVE3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ l 0.2: 0.45 fF on minus off

* unit 16
XMN4 DRIVE4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ holds the channel at VSS
XMP4 DRIVE4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ static, minimum
XMC4 DRIVE4 NODE DRIVE4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ l 0.2: 0.45 fF on minus off

* unit 32
XMN5 DRIVE5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ holds the channel at VSS
XMP5 DRIVE5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ static, minimum
XMC5 DRIVE5 NODE DRIVE5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ l 0.2: 0.45 fF on minus off

* unit 64
XMN6 DRIVE6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ holds the channel at VSS
XMP6 DRIVE6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ static, minimum
XMC6 DRIVE6 NODE DRIVE6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ l 0.2: 0.45 fF on minus off
.ends nevka_trimbank
