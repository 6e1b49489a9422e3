.subckt nevka_comparator VIN REF PHS PHSB PHE TM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 T TB VDD VSS

* front end
Xsampler VIN REF PHS PHSB TM inp inn VDD VSS nevka_sampler
Xamp inp inn PHE outp outn VDD VSS nevka_dynamp
Cwoutp outp VSS 5f $ route to latch and bank, about 40 um
Cwoutn outn VSS 5f $ route to latch and bank, about 40 um

* offset trim
Xtrimp outp TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VDD VSS nevka_trimbank
Xtrimn outn trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 VDD VSS nevka_trimbank

* trim complements
XMTN0 trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMTP0 trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
XMTN1 trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMTP1 trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
XMTN2 trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMTP2 trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
XMTN3 trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMTP3 trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
XMTN4 trimb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMTP4 trimb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
XMTN5 trimb5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMTP5 trimb5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
XMTN6 trimb6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMTP6 trimb6 TRIM6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* decision
Xlatch outp outn PHE setb resetb VDD VSS nevka_latch
Cwsetb setb VSS 2f $ short route, about 15 um
Cwresetb resetb VSS 2f $ short route, about 15 um
Xsr setb resetb T TB VDD VSS nevka_srlatch
.ends nevka_comparator
