* Row and column decoder
.subckt decoder A0 A1 A2 A3 A4 A5 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 COL0 COL1 COL2 COL3 VDD VSS

* address complements
xinv0 AB0 A0 VDD VSS sg13g2_inv_1
xinv1 AB1 A1 VDD VSS sg13g2_inv_1
xinv2 AB2 A2 VDD VSS sg13g2_inv_1
xinv3 AB3 A3 VDD VSS sg13g2_inv_1
xinv4 AB4 A4 VDD VSS sg13g2_inv_1
xinv5 AB5 A5 VDD VSS sg13g2_inv_1

* row predecode, active low
xprelo0 PLOB0 AB2 AB3 VDD VSS sg13g2_nand2_1
xprelo1 PLOB1 A2 AB3 VDD VSS sg13g2_nand2_1
xprelo2 PLOB2 AB2 A3 VDD VSS sg13g2_nand2_1
xprelo3 PLOB3 A2 A3 VDD VSS sg13g2_nand2_1
xprehi0 PHIB0 AB4 AB5 VDD VSS sg13g2_nand2_1
xprehi1 PHIB1 A4 AB5 VDD VSS sg13g2_nand2_1
xprehi2 PHIB2 AB4 A5 VDD VSS sg13g2_nand2_1
xprehi3 PHIB3 A4 A5 VDD VSS sg13g2_nand2_1

* row gates
xrow0 ROW0 PLOB0 PHIB0 VDD VSS sg13g2_nor2_1
xrow1 ROW1 PLOB1 PHIB0 VDD VSS sg13g2_nor2_1
xrow2 ROW2 PLOB2 PHIB0 VDD VSS sg13g2_nor2_1
xrow3 ROW3 PLOB3 PHIB0 VDD VSS sg13g2_nor2_1
xrow4 ROW4 PLOB0 PHIB1 VDD VSS sg13g2_nor2_1
xrow5 ROW5 PLOB1 PHIB1 VDD VSS sg13g2_nor2_1
xrow6 ROW6 PLOB2 PHIB1 VDD VSS sg13g2_nor2_1
xrow7 ROW7 PLOB3 PHIB1 VDD VSS sg13g2_nor2_1
xrow8 ROW8 PLOB0 PHIB2 VDD VSS sg13g2_nor2_1
xrow9 ROW9 PLOB1 PHIB2 VDD VSS sg13g2_nor2_1
xrow10 ROW10 PLOB2 PHIB2 VDD VSS sg13g2_nor2_1
xrow11 ROW11 PLOB3 PHIB2 VDD VSS sg13g2_nor2_1
xrow12 ROW12 PLOB0 PHIB3 VDD VSS sg13g2_nor2_1
xrow13 ROW13 PLOB1 PHIB3 VDD VSS sg13g2_nor2_1
xrow14 ROW14 PLOB2 PHIB3 VDD VSS sg13g2_nor2_1
xrow15 ROW15 PLOB3 PHIB3 VDD VSS sg13g2_nor2_1

* column decode
xcol0 COL0 A0 A1 VDD VSS sg13g2_nor2_1
xcol1 COL1 AB0 A1 VDD VSS sg13g2_nor2_1
xcol2 COL2 A0 AB1 VDD VSS sg13g2_nor2_1
xcol3 COL3 AB0 AB1 VDD VSS sg13g2_nor2_1
.ends decoder
