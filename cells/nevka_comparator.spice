.subckt nevka_comparator VIN REF PHS PHSB PHE TM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 T TB VDD VSS

* front end
Xsampler VIN REF PHS PHSB TM inp inn VDD VSS nevka_sampler
Xamp inp inn PHE outp outn VDD VSS nevka_dynamp
Cwoutp outp VSS 5f $ route to latch and bank, about 40 um
Cwoutn outn VSS 5f $ route to latch and bank, about 40 um

* offset trim
* the tap-side bank takes its bits from the vin-side bank's drive nodes, which carry the complements
Xtrimp outp TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 VDD VSS nevka_trimbank
Xtrimn outn trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 drive0 drive1 drive2 drive3 drive4 drive5 drive6 VDD VSS nevka_trimbank

* decision
Xlatch outp outn PHE setb resetb VDD VSS nevka_latch
Cwsetb setb VSS 2f $ short route, about 15 um
Cwresetb resetb VSS 2f $ short route, about 15 um
Xsr setb resetb T TB VDD VSS nevka_srlatch
.ends nevka_comparator
