.subckt nevka_sampler VIN REF PHS PHSB TM INP INN VDD VSS

* test mode inverter
XMTN tmb TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMTP tmb TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* positive input mux
XMVN muxp tmb VIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, 10 um: static, conducts at the bottom taps
XMVP muxp TM VIN VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ lvt, 18 um: static, keeps r_on flat at the mid taps
XMRN muxp TM REF VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the vin gate
XMRP muxp tmb REF VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ same as the vin gate

* negative input mux
XMDN muxn VSS VIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy, matches vin gate parasitics
XMDP muxn VDD VIN VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ dummy, matches vin gate parasitics
XMAN muxn VDD REF VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ always on, matches the selected gate
XMAP muxn VSS REF VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ always on, matches the selected gate

* sampling gates
XMSPN INP PHS muxp VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, 6 um: with the mux about 1 kohm, 50 ps on 50 fF
XMSPP INP PHSB muxp VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt, 12 um: flat r_on at ss_cold, 80 fF of phsb load
XMSNN INN PHS muxn VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the positive gate
XMSNP INN PHSB muxn VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the positive gate

* hold capacitors
XCP INP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF: kT/C 0.41 mV differential, half the switch of 100 fF
XCN INN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF: kT/C 0.41 mV differential, half the switch of 100 fF
.ends nevka_sampler
