* Virtual-ground driver leg
.subckt vgnd_driver VGND RDEN VDD VSS
XMN1 VGND RDEN VSS VSS sg13_lv_nmos w=1u l=0.13u $ gm/ID tables: best on/off at ff_hot, drop 19 mV at ss_cold and 25 mV at ff_hot, 0.6 nA off
XMP1 VGND RDEN VDD VDD sg13_lv_pmos w=0.3u l=0.25u $ gm/ID tables: 0.1 uA at ss_cold, returns VGND within 100 ns
.ends vgnd_driver
