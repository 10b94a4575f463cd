* Estimated wire loads
* One column runs 16 cell pitches of about 3 um plus its periphery, so each bitline and VGND net is about
* 50 um of Metal2 at roughly 0.12 fF/um (area and fringe to the grounded neighbours), close to 6 fF.
.subckt column_wires RBL RBLB WBL WBLB VGND VSS
XC1 RBL VSS cparasitic c=6f
XC2 RBLB VSS cparasitic c=6f
XC3 WBL VSS cparasitic c=6f
XC4 WBLB VSS cparasitic c=6f
XC5 VGND VSS cparasitic c=6f
.ends column_wires

* The array is about 64 um wide (16 columns of about 4 um) and 50 um tall. Lines below use the
* same 0.12 fF/um as the column.
.subckt row_wires RWL WWL VSS
XC1 RWL VSS cparasitic c=8f $ 70 um across the array from the driver
XC2 WWL VSS cparasitic c=8f $ as XC1
.ends row_wires

.subckt select_wires WCS VSS
XC1 WCS VSS cparasitic c=32f $ one 50 um column run in each of four groups and a 64 um strap
.ends select_wires

.subckt group_wires WBL WBLB VGND VSS
XC1 WBL VSS cparasitic c=2f $ 16 um strap joining the group's four columns
XC2 WBLB VSS cparasitic c=2f $ as XC1
XC3 VGND VSS cparasitic c=2f $ as XC1
.ends group_wires

.subckt phase_wires PRE_B SAE RDEN VSS
XC1 PRE_B VSS cparasitic c=11f $ 30 um from the control and 64 um along the column feet
XC2 SAE VSS cparasitic c=11f $ as XC1
XC3 RDEN VSS cparasitic c=11f $ as XC1
.ends phase_wires

.subckt periphery_wires AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 SELB0 SELB1 SELB2 SELB3 WREN VSS
XC1 AL0 VSS cparasitic c=4f $ 30 um from the input latches to the decoder
XC2 AL1 VSS cparasitic c=4f $ as XC1
XC3 AL2 VSS cparasitic c=4f $ as XC1
XC4 AL3 VSS cparasitic c=4f $ as XC1
XC5 AL4 VSS cparasitic c=4f $ as XC1
XC6 AL5 VSS cparasitic c=4f $ as XC1
XC7 DL0 VSS cparasitic c=8f $ 70 um along the array foot to the write drivers
XC8 DL1 VSS cparasitic c=8f $ as XC7
XC9 DL2 VSS cparasitic c=8f $ as XC7
XC10 DL3 VSS cparasitic c=8f $ as XC7
XC11 SELB0 VSS cparasitic c=8f $ 70 um to the four column muxes
XC12 SELB1 VSS cparasitic c=8f $ as XC11
XC13 SELB2 VSS cparasitic c=8f $ as XC11
XC14 SELB3 VSS cparasitic c=8f $ as XC11
XC15 WREN VSS cparasitic c=18f $ 50 um along the word-line drivers and 100 um to the select and write drivers
.ends periphery_wires
