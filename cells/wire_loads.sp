* Estimated wire loads
* The drawn column carries its own wiring in its extracted netlist, so only the runs outside the
* columns are estimated here. The array is 112 um wide (16 columns at 7 um pitch) and 66 um tall, and
* every line below is Metal2 or Metal3 at roughly 0.12 fF/um (area and fringe to grounded neighbours).
.subckt row_wires RWL WWL VSS
XC1 RWL VSS cparasitic c=1f $ 10 um from the driver to the first column
XC2 WWL VSS cparasitic c=1f $ as XC1
.ends row_wires

.subckt select_wires WCS VSS
XC1 WCS VSS cparasitic c=13f $ 20 um from the driver and an 84 um strap to the word's column in each group
.ends select_wires

.subckt group_wires WBL WBLB VSS
XC1 WBL VSS cparasitic c=2.5f $ 21 um strap joining the group's four columns at their feet
XC2 WBLB VSS cparasitic c=2.5f $ as XC1
.ends group_wires

.subckt phase_wires PRE_B VSS
XC1 PRE_B VSS cparasitic c=4f $ 30 um from the control to the array foot
.ends phase_wires

* A word position's sense and VGND enables reach one column in each group, but each runs on its own
* track across all 16 columns. The drawn column holds the strap of the column it enters; the 12
* columns it only crosses are estimated here.
.subckt word_phase_wires SAEW VEN VSS
XC1 SAEW VSS cparasitic c=14f $ 30 um from the control to the array foot and 84 um over 12 columns
XC2 VEN VSS cparasitic c=14f $ as XC1, from the driver beside the word-line drivers
.ends word_phase_wires

.subckt periphery_wires AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 SELB0 SELB1 SELB2 SELB3 WREN SAE VSS
XC1 AL0 VSS cparasitic c=4f $ 30 um from the input latches to the decoder
XC2 AL1 VSS cparasitic c=4f $ as XC1
XC3 AL2 VSS cparasitic c=4f $ as XC1
XC4 AL3 VSS cparasitic c=4f $ as XC1
XC5 AL4 VSS cparasitic c=4f $ as XC1
XC6 AL5 VSS cparasitic c=4f $ as XC1
XC7 DL0 VSS cparasitic c=13f $ 110 um along the array foot to the write drivers
XC8 DL1 VSS cparasitic c=13f $ as XC7
XC9 DL2 VSS cparasitic c=13f $ as XC7
XC10 DL3 VSS cparasitic c=13f $ as XC7
XC11 SELB0 VSS cparasitic c=13f $ 110 um to the four column muxes
XC12 SELB1 VSS cparasitic c=13f $ as XC11
XC13 SELB2 VSS cparasitic c=13f $ as XC11
XC14 SELB3 VSS cparasitic c=13f $ as XC11
XC15 WREN VSS cparasitic c=18f $ 50 um along the word-line drivers and 100 um to the select and write drivers
XC16 SAE VSS cparasitic c=4f $ 30 um from the control to the four output latches
.ends periphery_wires
