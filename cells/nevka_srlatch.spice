.subckt nevka_srlatch SB RB Q QB VDD VSS

* set nand
XMQP1 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 ns edge into 15 fF
XMQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 ns edge into 15 fF
XMQN1 Q SB setmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 0.1 ns edge into 15 fF
XMQN2 setmid QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 0.1 ns edge into 15 fF

* reset nand
XMBP1 QB RB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 ns edge into 15 fF
XMBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 ns edge into 15 fF
XMBN1 QB RB resmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 0.1 ns edge into 15 fF
XMBN2 resmid Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 0.1 ns edge into 15 fF
.ends nevka_srlatch
