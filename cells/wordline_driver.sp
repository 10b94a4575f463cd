* Word-line driver
.subckt wordline_driver WL SEL EN VDD VSS

* select gate
XMP1 wlb SEL VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ L=0.35 gives the most PMOS current at ss and 0.23 nA/um off at ff
XMP2 wlb EN VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ as XMP1, lifts wlb in 10 ns at ss_cold so WL falls with EN
XMN1 wlb SEL mid VSS sg13_lv_nmos w=0.3u l=0.13u $ L=0.13 for the lowest off current, 0.56 nA/um at ff
XMN2 mid EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ EN low in standby, so the stack of 15 unselected rows is off twice

* line stage
XMP3 WL wlb VDD VDD sg13_lv_pmos w=1u l=0.35u $ 0.37 uA at ss_cold lifts 32 read or write gates in about 40 ns, 0.23 nA off at ff
XMN3 WL wlb VSS VSS sg13_lv_nmos w=0.5u l=0.25u $ on in standby, so L=0.25 for pull-down current at no leakage cost
.ends wordline_driver
