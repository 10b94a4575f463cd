* Virtual-ground driver leg
.subckt vgnd_driver VGND RDEN VDD VSS
XMN1 VGND RDEN VSS VSS sg13_lv_nmos w=0.4u l=0.25u $ gm/ID tables: 2.35 uA/um at ss 0.45 V against 0.25 at L=0.13, pulls 27 fF of drawn VGND and its stack nodes down within the RWL rise, 1.0 nA off at ff_hot
XMP1 VGND RDEN VDD VDD sg13_lv_pmos w=0.3u l=0.25u $ gm/ID tables: 0.1 uA at ss_cold, returns VGND within 100 ns
.ends vgnd_driver
