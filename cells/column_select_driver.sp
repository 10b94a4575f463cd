* Column-select driver
.subckt column_select_driver WCS SEL EN VDD VSS

* select gate
XMP1 wcsb SEL VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ on in standby for every unselected word
XMP2 wcsb EN VDD VDD sg13_lv_pmos w=2u l=0.35u $ on in standby, 0.73 uA at ss_cold lifts wcsb at the falling edge
XMN1 wcsb SEL mid VSS sg13_lv_nmos w=1u l=0.18u $ L=0.18 for 1 uA at ss_cold, off with XMN2 as a stack in standby
XMN2 mid EN VSS VSS sg13_lv_nmos w=1u l=0.18u $ as XMN1

* Source the line PMOS from EN, as in the word-line driver, so that it does not leak in standby.
XMP3 WCS wcsb EN VDD sg13_lv_pmos w=10u l=0.35u $ 3.7 uA at ss_cold lifts 128 column-device gates and 32 fF of wire
XMN3 WCS wcsb VSS VSS sg13_lv_nmos w=2u l=0.25u $ on in standby, 4.7 uA at ss_cold
.ends column_select_driver
