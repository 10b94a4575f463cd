* Word-line driver
.subckt wordline_driver WL SEL EN VDD VSS

* select gate
XMP1 wlb SEL VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ on in standby for every unselected row
XMP2 wlb EN VDD VDD sg13_lv_pmos w=1u l=0.35u $ on in standby, 0.37 uA at ss_cold lifts wlb at the falling edge
XMN1 wlb SEL mid VSS sg13_lv_nmos w=0.4u l=0.18u $ L=0.18 for 0.4 uA at ss_cold, off with XMN2 as a stack in standby
XMN2 mid EN VSS VSS sg13_lv_nmos w=0.4u l=0.18u $ as XMN1

* Source the line PMOS from EN rather than VDD. In standby EN is low, so the device has no
* voltage across it and can be wide without leaking, and the line follows EN as it rises.
XMP3 WL wlb EN VDD sg13_lv_pmos w=2u l=0.35u $ 0.73 uA at ss_cold lifts 32 read or write gates and 8 fF of wire, or the 4 legs and about 38 fF of a VGND enable line
XMN3 WL wlb VSS VSS sg13_lv_nmos w=0.7u l=0.25u $ on in standby, 1.6 uA at ss_cold
.ends wordline_driver
