* Column mux
.subckt column_mux IN0 INB0 IN1 INB1 IN2 INB2 IN3 INB3 SB0 SB1 SB2 SB3 OUT OUTB VDD VSS

* Only the falling rail carries data, so each input takes a nor2 and each rail a nor4. A falling input
* then meets one series PMOS pair and a single NMOS, where the a22oi and nand2 pair had two stacks.
* The held select sits on pin A and the input on pin B, next to the output, so that the inner node
* is already charged when the input falls.

* true rail
XTRUE0 true0 SB0 IN0 VDD VSS sg13g2_nor2_1
XTRUE1 true1 SB1 IN1 VDD VSS sg13g2_nor2_1
XTRUE2 true2 SB2 IN2 VDD VSS sg13g2_nor2_1
XTRUE3 true3 SB3 IN3 VDD VSS sg13g2_nor2_1
XTRUE OUT true0 true1 true2 true3 VDD VSS sg13g2_nor4_1

* complement rail
XCOMP0 comp0 SB0 INB0 VDD VSS sg13g2_nor2_1
XCOMP1 comp1 SB1 INB1 VDD VSS sg13g2_nor2_1
XCOMP2 comp2 SB2 INB2 VDD VSS sg13g2_nor2_1
XCOMP3 comp3 SB3 INB3 VDD VSS sg13g2_nor2_1
XCOMP OUTB comp0 comp1 comp2 comp3 VDD VSS sg13g2_nor4_1
.ends
