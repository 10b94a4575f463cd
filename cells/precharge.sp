* Read bitline precharge
.subckt precharge RBL RBLB PRE_B VDD
XMP1 RBL PRE_B VDD VDD sg13_lv_pmos w=1u l=0.25u $ gm/ID tables: 0.36 uA/um at ss 0.45 V, L=0.25 beats L=0.13 twice
XMP2 RBLB PRE_B VDD VDD sg13_lv_pmos w=1u l=0.25u $ restores 25 fF within 100 ns at ss_cold
XMP3 RBL PRE_B RBLB VDD sg13_lv_pmos w=0.5u l=0.25u $ equaliser, half the pull-up
.ends precharge
