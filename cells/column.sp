* Bitline column
.include bitcell.sp
.include precharge.sp
.include keeper.sp
.include sense_amp.sp
.include vgnd_driver.sp

.subckt column WBL WBLB WCS RBL RBLB VGND PRE_B SAE RDEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* cells
xcell0 WBL WBLB WWL0 WCS RBL RBLB RWL0 VGND q0 qb0 VDD VSS bitcell
xcell1 WBL WBLB WWL1 WCS RBL RBLB RWL1 VGND q1 qb1 VDD VSS bitcell
xcell2 WBL WBLB WWL2 WCS RBL RBLB RWL2 VGND q2 qb2 VDD VSS bitcell
xcell3 WBL WBLB WWL3 WCS RBL RBLB RWL3 VGND q3 qb3 VDD VSS bitcell
xcell4 WBL WBLB WWL4 WCS RBL RBLB RWL4 VGND q4 qb4 VDD VSS bitcell
xcell5 WBL WBLB WWL5 WCS RBL RBLB RWL5 VGND q5 qb5 VDD VSS bitcell
xcell6 WBL WBLB WWL6 WCS RBL RBLB RWL6 VGND q6 qb6 VDD VSS bitcell
xcell7 WBL WBLB WWL7 WCS RBL RBLB RWL7 VGND q7 qb7 VDD VSS bitcell
xcell8 WBL WBLB WWL8 WCS RBL RBLB RWL8 VGND q8 qb8 VDD VSS bitcell
xcell9 WBL WBLB WWL9 WCS RBL RBLB RWL9 VGND q9 qb9 VDD VSS bitcell
xcell10 WBL WBLB WWL10 WCS RBL RBLB RWL10 VGND q10 qb10 VDD VSS bitcell
xcell11 WBL WBLB WWL11 WCS RBL RBLB RWL11 VGND q11 qb11 VDD VSS bitcell
xcell12 WBL WBLB WWL12 WCS RBL RBLB RWL12 VGND q12 qb12 VDD VSS bitcell
xcell13 WBL WBLB WWL13 WCS RBL RBLB RWL13 VGND q13 qb13 VDD VSS bitcell
xcell14 WBL WBLB WWL14 WCS RBL RBLB RWL14 VGND q14 qb14 VDD VSS bitcell
xcell15 WBL WBLB WWL15 WCS RBL RBLB RWL15 VGND q15 qb15 VDD VSS bitcell

* periphery
xprecharge RBL RBLB PRE_B VDD precharge
xkeeper RBL RBLB VDD keeper
xsense_amp RBL RBLB SAE VSS sense_amp
xvgnd_driver VGND RDEN VDD VSS vgnd_driver
.ends column
