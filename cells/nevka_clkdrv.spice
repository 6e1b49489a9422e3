.subckt nevka_clkdrv CLK PHS PHSB PHE CKR VDD VSS

* track phase
* phe is taken back from its own port, so phs cannot rise before phe has fallen.
XMA1na phs_gate CLK VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 um: fast fall into XMI1 from the 50 ohm clk pin
XMA1nb phs_gate PHE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XMA1na
XMA1pa phs_gate_mid CLK VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: series pair, rising edge only starts tracking
XMA1pb phs_gate PHE phs_gate_mid VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same as XMA1pa
XMI1n phs_pre phs_gate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.74 ps=33.74 $ 16 um: fanout 4 into XMI2
XMI1p phs_pre phs_gate VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=7 ad=10.44 as=10.44 pd=76.06 ps=76.06 $ 36 um: its rise sets the phs fall, the sampling edge
XMI2n PHS phs_pre VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=13 ad=18.56 as=18.56 pd=135.54 ps=135.54 $ 64 um: 70 ps fall into 0.5 pF and the line
XMI2p PHS phs_pre VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=26 ad=37.12 as=37.12 pd=271.08 ps=271.08 $ 128 um: 95 ps rise into 0.5 pF

* complement of track phase
* this path is one stage shorter than the phs path. XMA2 is kept weak so that phsb rises within 10 ps of the phs fall.
XMA2na phsb_pre CLK VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32 $ 22 um: sets phsb rise time to match phs fall
XMA2nb phsb_pre PHE VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32 $ same as XMA2na
XMA2pa phsb_pre_mid CLK VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ 64 um: series pair drives the 640 um gate of XMI3
XMA2pb phsb_pre PHE phsb_pre_mid VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ same as XMA2pa
XMI3n PHSB phsb_pre VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56 $ 160 um: 110 ps fall into 1.4 pF
XMI3p PHSB phsb_pre VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96 ad=139.2 as=139.2 pd=1015.68 ps=1015.68 $ 480 um: 95 ps rise into 1.4 pF, the sampling edge

* evaluate phase
* clk_delay holds back the falling edge of phe by about the clk to phs delay, to keep the duty of phe near 50 percent.
XMD1n clk_delay1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: delay element
XMD1p clk_delay1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: delay element
XMD2n clk_delay clk_delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um: drives 90 um of XME1 gates
XMD2p clk_delay clk_delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um: drives 90 um of XME1 gates
XME1na phe_bar PHSB phe_bar_mid VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=7 ad=10.44 as=10.44 pd=76.06 ps=76.06 $ 36 um: series pair sets the 80 ps gap after phs falls
XME1nb phe_bar_mid clk_delay VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=7 ad=10.44 as=10.44 pd=76.06 ps=76.06 $ same as XME1na
XME1pa phe_bar PHSB VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32 $ 18 um: ends evaluation at the falling clk edge
XME1pb phe_bar clk_delay VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32 $ same as XME1pa
XME2n PHE phe_bar VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=10 ad=13.92 as=13.92 pd=101.8 ps=101.8 $ 48 um: 80 ps fall into 0.45 pF
XME2p PHE phe_bar VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92 $ 120 um: 75 ps rise into 0.45 pF

* register clock
XMK1n ckr_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: fanout 5 into XMK2
XMK1p ckr_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 6 um: fanout 5 into XMK2
XMK2n CKR ckr_bar VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 16 um: 75 ps edges into 0.15 pF
XMK2p CKR ckr_bar VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 32 um: 75 ps edges into 0.15 pF

.ends nevka_clkdrv
