* Write driver
.subckt write_driver WBL WBLB D WREN VDD VSS

* data and enable complements
XMP1 db D VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum size, 0.23 nA/um off at ff
XMN1 db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size, 0.56 nA/um off at ff
XMP2 wrenb WREN VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ as XMP1
XMN2 wrenb WREN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMN1

* Gate each data device with WREN as well, so that in standby both devices of each stack are off.
* The stack effect then cuts the pull-down leakage at ff_hot by about three.
XMP3 n1 D VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ zero low only while writing a 0
XMP4 zero wrenb n1 VDD sg13_lv_pmos w=0.3u l=0.35u $ stack of two lifts the 0.6 um gate in about 20 ns at ss_cold
XMN3 zero D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMN4 zero wrenb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMP5 n2 db VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ one high only while writing a 1
XMP6 one wrenb n2 VDD sg13_lv_pmos w=0.3u l=0.35u $ as XMP4
XMN5 one db VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMN6 one wrenb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size

* WBL pull-down and hold
XMN7 WBL zero s1 VSS sg13_lv_nmos w=0.6u l=0.25u $ 55 uS/um at sf_cold, stack of two is 61 kOhm, 5 mV at the 86 nA trip current
XMN8 s1 WREN VSS VSS sg13_lv_nmos w=0.6u l=0.25u $ L=0.25 has the best off current at ff per on conductance at sf
XMP7 WBL zero VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ holds WBL at VDD, restores 64 cell drains in the low phase

* WBLB pull-down and hold
XMN9 WBLB one s2 VSS sg13_lv_nmos w=0.6u l=0.25u $ as XMN7
XMN10 s2 WREN VSS VSS sg13_lv_nmos w=0.6u l=0.25u $ as XMN8
XMP8 WBLB one VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ as XMP7
.ends write_driver
