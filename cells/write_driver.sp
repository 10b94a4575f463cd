* Write driver
.subckt write_driver WBL WBLB D WREN VDD VSS

* Data and enable complements. Below threshold a 30 mV shift of a minimum NMOS (sigma 28 mV)
* costs a factor of about 2.7, so the stages that start a write take L=0.25.
XMP1 db D VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ 0.1 uA at ss_cold, 0.07 nA off at ff
XMN1 db D VSS VSS sg13_lv_nmos w=0.15u l=0.25u $ 0.26 uA at ss_cold, sigma 20 mV, 0.4 nA off at ff
XMP2 wrenb WREN VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ on in standby, ends the write and the hold
XMN2 wrenb WREN VSS VSS sg13_lv_nmos w=0.2u l=0.25u $ off in standby, 0.35 uA at ss_cold, sigma 17 mV, 0.5 nA off at ff

* Gate each data device with WREN as well, so that in standby both devices of each stack are off.
* The stack effect then cuts the pull-down leakage at ff_hot by about three.
XMP3 n1 D VDD VDD sg13_lv_pmos w=0.6u l=0.35u $ zero high only while writing a 0, as wide as XMP4
XMP4 zero wrenb n1 VDD sg13_lv_pmos w=0.6u l=0.35u $ stack of two lifts the 0.6 um gate 12 to 17 ns after wrenb at ss_cold, 0.14 nA off at ff
XMN3 zero D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMN4 zero wrenb VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ on in standby with no voltage across it, clears zero at the falling edge
XMP5 n2 db VDD VDD sg13_lv_pmos w=0.6u l=0.35u $ one high only while writing a 1, as wide as XMP6
XMP6 one wrenb n2 VDD sg13_lv_pmos w=0.6u l=0.35u $ as XMP4
XMN5 one db VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMN6 one wrenb VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ as XMN4

* Hold the write bitlines high only while WREN is high. Held at VDD in standby, they leaked through
* the write stack of every cell storing 0. Left floating, each settles a little above ground, where
* the stacks into the cells storing 0 see little voltage and those from the cells storing 1 have
* their source above their gate. A write lifts its undriven bitline from there before the cell flips.
XMP9 hold wrenb VDD VDD sg13_lv_pmos w=1u l=0.35u $ shared by both holds, only one of which is on in a write, 0.23 nA off at ff

* WBL pull-down and hold
XMN7 WBL zero s1 VSS sg13_lv_nmos w=0.6u l=0.25u $ 55 uS/um at sf_cold, stack of two is 61 kOhm, 5 mV at the 86 nA trip current
XMN8 s1 WREN VSS VSS sg13_lv_nmos w=0.6u l=0.25u $ L=0.25 has the best off current at ff per on conductance at sf
XMP7 WBL zero hold VDD sg13_lv_pmos w=0.5u l=0.35u $ lifts WBL and 64 cell drains with XMP9 in series

* WBLB pull-down and hold
XMN9 WBLB one s2 VSS sg13_lv_nmos w=0.6u l=0.25u $ as XMN7
XMN10 s2 WREN VSS VSS sg13_lv_nmos w=0.6u l=0.25u $ as XMN8
XMP8 WBLB one hold VDD sg13_lv_pmos w=0.5u l=0.35u $ as XMP7
.ends write_driver
