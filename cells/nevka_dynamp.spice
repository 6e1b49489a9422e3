.subckt nevka_dynamp INP INN PHE OUTP OUTN VDD VSS

* input pair
XMIP OUTP INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um: offset within trim range, speed at ss_cold
XMIN OUTN INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um: offset within trim range, speed at ss_cold

* clocked tail
XMT tail PHE VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 2.25 um: limits the current, and so the trim step, at the top taps

* precharge
XMPP OUTP PHE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: outputs back at VDD early in reset
XMPN OUTN PHE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: outputs back at VDD early in reset
.ends nevka_dynamp
