* Output latch
.subckt output_latch D DB SAE Q DONE VDD VSS

* enable inverter
XMP1 saeb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ L 0.35: 0.37 uA/um at ss, 0.23 nA/um off at ff
XMN1 saeb SAE VSS VSS sg13_lv_nmos w=0.3u l=0.18u $ on the data path when the rail falls before SAE, 0.3 uA at ss_cold, 0.4 nA off at ff

* The latch is set and reset by the falling rail only, so Q holds its old value until SAE is
* high and a rail is low, and never glitches in a read of 0 after a 0. At ss_cold the rail
* usually falls before SAE rises, so the enable inverter sits on the data path.

* reset, a falling D pulls qb up
XMP2 r_p saeb VDD VDD sg13_lv_pmos w=0.8u l=0.35u $ on through the read, so r_p is charged before D falls
XMP3 qb D r_p VDD sg13_lv_pmos w=0.8u l=0.35u $ trips only near D = 0 at ss, a wider device only loads D

* set, a falling DB pulls Q up
XMP4 s_p saeb VDD VDD sg13_lv_pmos w=0.8u l=0.35u $ as XMP2
XMP5 Q DB s_p VDD sg13_lv_pmos w=0.8u l=0.35u $ as XMP3

* qb keeper, its pull-down cut by a falling D
XMP6 qb Q VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ holds only
XMN6 qb Q k_qb VSS sg13_lv_nmos w=0.15u l=0.18u $ clears qb within a few ns at ss, 1 uA/um, off in standby with Q low
XMN7 k_qb D VSS VSS sg13_lv_nmos w=0.15u l=0.25u $ cuts the keeper once D is below 0.3 V

* Q keeper and pull-down, the pull-down cut by a falling DB
XMP8 Q qb VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ holds only
XMN8 Q qb k_q VSS sg13_lv_nmos w=0.3u l=0.35u $ critical fall of a read of 0, 3.5 uA/um at ss, 1.2 nA off at ff only with Q high
XMN9 k_q DB VSS VSS sg13_lv_nmos w=0.6u l=0.25u $ on in standby, so its width costs no leakage

* Compare DONE against nodes that trail Q, so that Q has settled when DONE rises.
* A read of 0 uses the inverse of Q, and a read of 1 the inverse of qb, which falls after Q.
* Q itself crosses the NMOS threshold well before its last 10% at ff_hot.
XMP10 qn Q VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ 0.11 uA at ss_cold into the completion stack
XMN10 qn Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, lowest leakage
XMP13 qbn qb VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ as XMP10, off in standby with Q low
XMN13 qbn qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, lowest leakage

* rail inverters
XMP11 dn D VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMN11 dn D VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ minimum, on in standby
XMP12 dbn DB VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMN12 dbn DB VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ minimum, on in standby

* completion pull-down, SAE and (qbn D dbn or qn DB dn)
XMN20 c_s SAE VSS VSS sg13_lv_nmos w=0.3u l=0.25u $ four in series and off in standby, L=0.25 for 2.3 uA/um at ss
XMN21 c_1a D c_s VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN20
XMN22 c_1b dbn c_1a VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN20
XMN23 doneb qbn c_1b VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN20
XMN24 c_0a DB c_s VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN20
XMN25 c_0b dn c_0a VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN20
XMN26 doneb qn c_0b VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN20

* completion pull-up
XMP20 doneb SAE VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ resets DONE when SAE falls
XMP21 doneb qbn c_p VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP22 doneb D c_p VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP23 doneb dbn c_p VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP24 c_p qn VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP25 c_p DB VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum
XMP26 c_p dn VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum

* completion output
XMP27 DONE doneb VDD VDD sg13_lv_pmos w=0.6u l=0.35u $ drives the NAND4 of the completion path, 0.07 nA more off at ff
XMN27 DONE doneb VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ minimum
.ends
