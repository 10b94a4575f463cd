* Read bitline keeper
.subckt keeper RBL RBLB VDD
XMP1 RBL RBLB VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ gm/ID tables: 60 nA at ff_hot half swing against 8 nA of cell leakage
XMP2 RBLB RBL VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ W L of 0.15 um2 keeps its share of the latch offset near 6 mV
.ends keeper
