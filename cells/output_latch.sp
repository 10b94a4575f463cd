* Output latch
.subckt output_latch D DB SAE Q DONE VDD VSS

* enable inverter
XMP1 saeb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ L 0.35: 0.34 uA/um at ss, 0.22 nA/um off at ff
XMN1 saeb SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ off the data path, lowest leakage

* input stage, on while SAE is high
XMP2 in_p D VDD VDD sg13_lv_pmos w=0.8u l=0.35u $ falling D is the critical edge, wide PMOS leaks little at L 0.35
XMP3 qb saeb in_p VDD sg13_lv_pmos w=0.8u l=0.35u $ as XMP2
XMN3 qb SAE in_n VSS sg13_lv_nmos w=0.15u l=0.18u $ read of a 1 starts at SAE and has slack, 0.69 uA/um at ss
XMN2 in_n D VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ as XMN3

* output inverter
XMP4 Q qb VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ drives the shifter input and the completion gate
XMN4 Q qb VSS VSS sg13_lv_nmos w=0.15u l=0.25u $ 1.8 uA/um at ss for the critical fall, 1.1 nA off at ff

* feedback stage, on while SAE is low
XMP5 fb_p Q VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ holds only
XMP6 qb SAE fb_p VDD sg13_lv_pmos w=0.15u l=0.35u $ holds only
XMN6 qb saeb fb_n VSS sg13_lv_nmos w=0.15u l=0.13u $ holds only, lowest leakage
XMN5 fb_n Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ holds only, lowest leakage

* Compare DONE against Q itself, never qb, so that Q has settled when DONE rises.
XMP9 qn Q VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMN9 qn Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, lowest leakage

* rail inverters
XMP7 dn D VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMN7 dn D VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ minimum, on in standby
XMP8 dbn DB VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMN8 dbn DB VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ minimum, on in standby

* completion pull-down, SAE and (Q D dbn or qn DB dn)
XMN10 c_s SAE VSS VSS sg13_lv_nmos w=0.3u l=0.18u $ four in series, doubled width keeps DONE within 80 ns of the rail at ss
XMN11 c_1a D c_s VSS sg13_lv_nmos w=0.3u l=0.18u $ as XMN10
XMN12 c_1b dbn c_1a VSS sg13_lv_nmos w=0.3u l=0.18u $ as XMN10
XMN13 doneb Q c_1b VSS sg13_lv_nmos w=0.3u l=0.18u $ as XMN10
XMN14 c_0a DB c_s VSS sg13_lv_nmos w=0.3u l=0.18u $ as XMN10
XMN15 c_0b dn c_0a VSS sg13_lv_nmos w=0.3u l=0.18u $ as XMN10
XMN16 doneb qn c_0b VSS sg13_lv_nmos w=0.3u l=0.18u $ as XMN10

* completion pull-up
XMP10 doneb SAE VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ resets DONE when SAE falls
XMP11 doneb Q c_p VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP12 doneb D c_p VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP13 doneb dbn c_p VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP14 c_p qn VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP15 c_p DB VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP16 c_p dn VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum

* completion output
XMP17 DONE doneb VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ drives the completion latch input
XMN17 DONE doneb VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ minimum
.ends
