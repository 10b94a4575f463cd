* Column-select driver
.subckt column_select_driver WCS SEL EN VDD VSS

* select gate
XMP1 wcsb SEL VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ L=0.35 gives the most PMOS current at ss and 0.23 nA/um off at ff
XMP2 wcsb EN VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ as XMP1
XMN1 wcsb SEL mid VSS sg13_lv_nmos w=0.5u l=0.13u $ L=0.13 for the lowest off current, 0.56 nA/um at ff
XMN2 mid EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ discharges the 4 um line stage in about 20 ns at ss_cold

* line stage
XMP3 WCS wcsb VDD VDD sg13_lv_pmos w=3u l=0.35u $ 1.1 uA at ss_cold lifts 128 column-device gates in about 60 ns, 0.7 nA off at ff
XMN3 WCS wcsb VSS VSS sg13_lv_nmos w=1u l=0.25u $ on in standby, so L=0.25 for pull-down current at no leakage cost
.ends column_select_driver
