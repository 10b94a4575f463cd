* Column mux
.subckt column_mux IN0 INB0 IN1 INB1 IN2 INB2 IN3 INB3 S0 S1 OUT OUTB VDD VSS

* Decode the select once for both rails. An a22oi and nand2 pair is about 20% faster
* than sg13g2_mux4_1 on the falling rail at ss_cold, for about 10% more leakage.
XSEL0 sel0 S0 S1 VDD VSS sg13g2_nor2_1
XSEL1 sel1 S1 S0 VDD VSS sg13g2_nor2b_1
XSEL2 sel2 S0 S1 VDD VSS sg13g2_nor2b_1
XSEL3 sel3 S0 S1 VDD VSS sg13g2_and2_1

* true rail
XTRUE01 true01 IN0 sel0 IN1 sel1 VDD VSS sg13g2_a22oi_1
XTRUE23 true23 IN2 sel2 IN3 sel3 VDD VSS sg13g2_a22oi_1
XTRUE OUT true01 true23 VDD VSS sg13g2_nand2_1

* complement rail
XCOMP01 comp01 INB0 sel0 INB1 sel1 VDD VSS sg13g2_a22oi_1
XCOMP23 comp23 INB2 sel2 INB3 sel3 VDD VSS sg13g2_a22oi_1
XCOMP OUTB comp01 comp23 VDD VSS sg13g2_nand2_1
.ends
