* Access control
.subckt control CLK EN WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE0 DONE1 DONE2 DONE3
+ AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 SEL0 SEL1 RDEN WREN SAE PRE_B VDD VSS

* Every 1.2 V pin meets only the gates of one inverter on VDD. With the pin high the PMOS sees
* its gate 0.65 V above its source and is deeply off, so the stage draws no static current.
xinclk clkb CLK VDD VSS control_inv nwidth=0.3u nlength=0.13u pwidth=2u plength=0.35u $ PMOS on in standby, 0.73 uA at ss_cold lifts clkb at the falling edge
xinen enb EN VDD VSS control_inv $ minimum size, settles within the 500 ns low phase
xinwe web WE VDD VSS control_inv $ minimum size
xina0 ab0 A0 VDD VSS control_inv pwidth=0.5u $ PMOS is off only with the pin at VDDH, so it never leaks
xina1 ab1 A1 VDD VSS control_inv pwidth=0.5u $ as xina0
xina2 ab2 A2 VDD VSS control_inv pwidth=0.5u $ as xina0
xina3 ab3 A3 VDD VSS control_inv pwidth=0.5u $ as xina0
xina4 ab4 A4 VDD VSS control_inv pwidth=0.5u $ as xina0
xina5 ab5 A5 VDD VSS control_inv pwidth=0.5u $ as xina0
xind0 db0 D0 VDD VSS control_inv $ minimum size
xind1 db1 D1 VDD VSS control_inv $ minimum size
xind2 db2 D2 VDD VSS control_inv $ minimum size
xind3 db3 D3 VDD VSS control_inv $ minimum size

* buffer the clock
xclki clki clkb VDD VSS control_inv nwidth=1u nlength=0.25u pwidth=3u plength=0.35u $ NMOS on in standby ends the phase, PMOS 1.1 uA at ss_cold into 30 fF of phase gates
xhgb hgb clki VDD VSS control_inv $ minimum size, three hold latches

* Open the input latches only while CLK, RDEN and WREN are all low. Taking RDEN and WREN from
* their buffered nets holds the latches shut until every phase signal has fallen.
* Every device that opens the latches is on in standby, so it is sized for speed at no leakage cost.
xopen open clki RDEN WREN VDD VSS control_nor3 pwidth=1u $ PMOS stack of three, about 0.15 uA at ss_cold
xlgb lgb open VDD VSS control_inv nwidth=0.6u nlength=0.25u pwidth=0.3u $ NMOS 1.4 uA at ss_cold into 12 latch gates
xlg lg lgb VDD VSS control_inv nwidth=0.3u pwidth=1.5u $ PMOS 0.55 uA at ss_cold into 12 latch gates

* Input latches, storing the pin level inverted on the first node. The address latches pass
* into the 1 um AL inverter gates, so their pass devices are wider. Both are on in standby.
xlen enlb enl enb lg lgb VDD VSS control_latch
xlwe welb wel web lg lgb VDD VSS control_latch
xla0 alb0 na0 ab0 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla1 alb1 na1 ab1 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla2 alb2 na2 ab2 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla3 alb3 na3 ab3 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla4 alb4 na4 ab4 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla5 alb5 na5 ab5 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xld0 dlb0 nd0 db0 lg lgb VDD VSS control_latch
xld1 dlb1 nd1 db1 lg lgb VDD VSS control_latch
xld2 dlb2 nd2 db2 lg lgb VDD VSS control_latch
xld3 dlb3 nd3 db3 lg lgb VDD VSS control_latch

* address and data outputs
xoa0 AL0 alb0 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ 13 fF of decoder inputs, hold latch and wire, 0.7 uA down and 0.37 uA up at ss_cold
xoa1 AL1 alb1 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xoa2 AL2 alb2 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xoa3 AL3 alb3 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xoa4 AL4 alb4 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xoa5 AL5 alb5 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xod0 DL0 dlb0 VDD VSS control_inv nwidth=0.3u pwidth=0.3u $ one write driver, about 2 fF
xod1 DL1 dlb1 VDD VSS control_inv nwidth=0.3u pwidth=0.3u $ as xod0
xod2 DL2 dlb2 VDD VSS control_inv nwidth=0.3u pwidth=0.3u $ as xod0
xod3 DL3 dlb3 VDD VSS control_inv nwidth=0.3u pwidth=0.3u $ as xod0

* read and write enables
xrdg rdenb clki enl welb VDD VSS control_nand3 nwidth=1u nlength=0.25u pwidth=2u $ L=0.25 stack is off as a whole in standby, 0.8 uA at ss_cold, PMOS on in standby
xrden RDEN rdenb VDD VSS control_inv nwidth=2u nlength=0.25u pwidth=4u plength=0.35u $ 16 VGND legs, 16 RWL enables and the selected RWL, about 60 fF, 0.9 nA off at ff
xwrg wrenb clki enl wel VDD VSS control_nand3 nwidth=1.5u nlength=0.25u pwidth=3u $ as xrdg, 1.2 uA at ss_cold
xwren WREN wrenb VDD VSS control_inv nwidth=3u nlength=0.25u pwidth=6u plength=0.35u $ 20 line enables, 4 write drivers and the selected WWL and WCS, about 200 fF, 1.4 nA off at ff

* hold latches for the mux select and the read flag
xrfg rflagb enl welb VDD VSS control_nand2 $ minimum size
xhrd rdhb rdh rflagb clki hgb VDD VSS control_latch
xhs0 hs0 hsb0 AL0 clki hgb VDD VSS control_latch
xhs1 hs1 hsb1 AL1 clki hgb VDD VSS control_latch
xos0 SEL0 hsb0 VDD VSS control_inv nwidth=0.4u pwidth=0.6u $ 8 mux4 select inputs, about 60 fF, settles in the high phase
xos1 SEL1 hsb1 VDD VSS control_inv nwidth=0.4u pwidth=0.6u $ as xos0

* Set completion only while SAE is high and every group reports done. CLK high clears it, so
* SAE fires exactly once a read even when the pair resolved before the falling edge.
xdoneg alldoneb DONE0 DONE1 DONE2 DONE3 VDD VSS control_nand4 nwidth=0.3u nlength=0.25u $ L=0.25 stack of four, 0.1 uA at ss_cold
xsaeb saeb SAE VDD VSS control_inv nlength=0.25u $ only its fall matters, 0.35 uA at ss_cold
xsetg set alldoneb saeb VDD VSS control_nor2 pwidth=0.5u $ PMOS stack lifts set in about 15 ns at ss_cold
xcmp1 comp clki compb VDD VSS control_nor2 pwidth=0.5u $ as xsetg, reset side
xcmp2 compb set comp VDD VSS control_nor2 nwidth=0.3u nlength=0.25u $ set side, NMOS at L=0.25 for 0.7 uA at ss_cold

* read still running
xrhg rhb rdh compb VDD VSS control_nand2 $ minimum size
xrh rh rhb VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=0.3u $ SAE and PRE_B gates, about 5 fF, falls in 5 ns at ss_cold

* sense enable from the falling clock edge
xsaeg saen clkb rh VDD VSS control_nand2 nwidth=0.6u nlength=0.18u pwidth=0.4u $ 0.3 uA stack at ss_cold into the 6 fF line stage
xsae SAE saen VDD VSS control_inv nwidth=0.6u nlength=0.25u pwidth=1.5u plength=0.35u $ 16 footers and 4 output latches, about 20 fF, 0.35 nA off at ff

* Keep precharge off until SAE itself has fallen, so that precharge and the sense footers
* never conduct together. RDEN turns it off at the start of a read, because the read flag
* reaches rh through the hold latch only about 200 ns after the rising edge at ss_cold.
xpreg pren RDEN rh SAE VDD VSS control_nor3 nwidth=0.3u nlength=0.18u pwidth=0.6u $ L=0.18 NMOS, 0.3 uA at ss_cold, 1.2 nA off at ff
xpre PRE_B pren VDD VSS control_inv nwidth=1u nlength=0.25u pwidth=2u plength=0.35u $ 48 precharge gates, 0.46 nA off at ff
.ends control

* Gates of the control block. Defaults are the minimum devices: NMOS at L=0.13 for the lowest off
* current (0.08 nA at W=0.15 at ff), PMOS at L=0.35, which at ss carries twice the current of
* L=0.13 and at ff leaks a sixth as much.

.subckt control_inv Y A VDD VSS nwidth=0.15u nlength=0.13u pwidth=0.15u plength=0.35u
XMN1 Y A VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMP1 Y A VDD VDD sg13_lv_pmos w={pwidth} l={plength}
.ends control_inv

.subckt control_nand2 Y A B VDD VSS nwidth=0.15u nlength=0.13u pwidth=0.15u plength=0.35u
XMN1 Y A mid VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN2 mid B VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMP1 Y A VDD VDD sg13_lv_pmos w={pwidth} l={plength}
XMP2 Y B VDD VDD sg13_lv_pmos w={pwidth} l={plength}
.ends control_nand2

.subckt control_nand3 Y A B C VDD VSS nwidth=0.15u nlength=0.13u pwidth=0.15u plength=0.35u
XMN1 Y A mid1 VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN2 mid1 B mid2 VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN3 mid2 C VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMP1 Y A VDD VDD sg13_lv_pmos w={pwidth} l={plength}
XMP2 Y B VDD VDD sg13_lv_pmos w={pwidth} l={plength}
XMP3 Y C VDD VDD sg13_lv_pmos w={pwidth} l={plength}
.ends control_nand3

.subckt control_nand4 Y A B C D VDD VSS nwidth=0.15u nlength=0.13u pwidth=0.15u plength=0.35u
XMN1 Y A mid1 VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN2 mid1 B mid2 VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN3 mid2 C mid3 VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN4 mid3 D VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMP1 Y A VDD VDD sg13_lv_pmos w={pwidth} l={plength}
XMP2 Y B VDD VDD sg13_lv_pmos w={pwidth} l={plength}
XMP3 Y C VDD VDD sg13_lv_pmos w={pwidth} l={plength}
XMP4 Y D VDD VDD sg13_lv_pmos w={pwidth} l={plength}
.ends control_nand4

.subckt control_nor2 Y A B VDD VSS nwidth=0.15u nlength=0.13u pwidth=0.15u plength=0.35u
XMN1 Y A VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN2 Y B VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMP1 mid A VDD VDD sg13_lv_pmos w={pwidth} l={plength}
XMP2 Y B mid VDD sg13_lv_pmos w={pwidth} l={plength}
.ends control_nor2

.subckt control_nor3 Y A B C VDD VSS nwidth=0.15u nlength=0.13u pwidth=0.15u plength=0.35u
XMN1 Y A VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN2 Y B VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMN3 Y C VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
XMP1 mid1 A VDD VDD sg13_lv_pmos w={pwidth} l={plength}
XMP2 mid2 B mid1 VDD sg13_lv_pmos w={pwidth} l={plength}
XMP3 Y C mid2 VDD sg13_lv_pmos w={pwidth} l={plength}
.ends control_nor3

* Static latch, transparent while G is high: a transmission gate into the storage node and a
* clocked inverter closing the loop, so no device fights another at any corner.
.subckt control_latch STORE STOREB DIN G GB VDD VSS passn=0.15u passnl=0.13u passp=0.15u
XMN1 DIN G STORE VSS sg13_lv_nmos w={passn} l={passnl} $ minimum size unless the instance widens it
XMP1 DIN GB STORE VDD sg13_lv_pmos w={passp} l=0.35u $ as XMN1
XMN2 STOREB STORE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMP2 STOREB STORE VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum size
XMN3 STORE GB hold VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMN4 hold STOREB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMP3 STORE G holdp VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum size
XMP4 holdp STOREB VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum size
.ends control_latch
