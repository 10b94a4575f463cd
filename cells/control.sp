* Access control
.subckt control CLK EN WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE0 DONE1 DONE2 DONE3 COL0 COL1 COL2 COL3
+ AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 SELB0 SELB1 SELB2 SELB3 RDEN WREN SAE SAEW0 SAEW1 SAEW2 SAEW3 PRE_B VDD VSS

* Every 1.2 V pin meets only the gates of one inverter on VDD. With the pin high the PMOS sees
* its gate 0.65 V above its source and is deeply off, so the stage draws no static current.
xinclk clkb CLK VDD VSS control_inv nwidth=0.3u nlength=0.13u pwidth=4u plength=0.35u $ PMOS on in standby, 1.5 uA at ss_cold lifts clkb and its 30 fF at the falling edge
xinen enb EN VDD VSS control_inv pwidth=0.5u $ as xina0, so that EN meets the setup of the address pins
xinwe web WE VDD VSS control_inv pwidth=0.5u $ as xinen, drives welb and its 15 fF of nand gates through the latch
xina0 ab0 A0 VDD VSS control_inv pwidth=0.5u $ PMOS is off only with the pin at VDDH, so it never leaks
xina1 ab1 A1 VDD VSS control_inv pwidth=0.5u $ as xina0
xina2 ab2 A2 VDD VSS control_inv pwidth=0.5u $ as xina0
xina3 ab3 A3 VDD VSS control_inv pwidth=0.5u $ as xina0
xina4 ab4 A4 VDD VSS control_inv pwidth=0.5u $ as xina0
xina5 ab5 A5 VDD VSS control_inv pwidth=0.5u $ as xina0
xind0 db0 D0 VDD VSS control_inv pwidth=0.5u $ as xina0, NMOS has 1.2 V of gate drive when on
xind1 db1 D1 VDD VSS control_inv pwidth=0.5u $ as xind0
xind2 db2 D2 VDD VSS control_inv pwidth=0.5u $ as xind0
xind3 db3 D3 VDD VSS control_inv pwidth=0.5u $ as xind0

* buffer the clock
xclki clki clkb VDD VSS control_inv nwidth=1u nlength=0.25u pwidth=3u plength=0.35u $ NMOS on in standby ends the phase, PMOS 1.1 uA at ss_cold into 30 fF of phase gates

* Open the input latches only while CLK, RDEN and WREN are all low. Taking RDEN and WREN from
* their buffered nets holds the latches shut until every phase signal has fallen.
* Every device that opens the latches is on in standby, so it is sized for speed at no leakage cost.
* The devices that close them are off in standby and take L = 0.25 um, whose current at ss_cold
* is several times that of L = 0.13 um for under three times the leakage, so that the latches close
* well inside the 200 ns hold of the pins.
xopen open clki RDEN WREN VDD VSS control_nor3 nlength=0.25u pwidth=1u $ PMOS stack of three, about 0.15 uA at ss_cold; NMOS at L=0.25 close the latches, 0.35 uA at ss_cold, 0.4 nA off at ff
xlgb lgb open VDD VSS control_inv nwidth=0.6u nlength=0.25u pwidth=1u $ NMOS 1.4 uA at ss_cold into 12 latch gates, PMOS 0.37 uA to close them, 0.23 nA off at ff
xlg lg lgb VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1.5u $ PMOS 0.55 uA at ss_cold into 12 latch gates, NMOS 0.7 uA to close them, 0.8 nA off at ff

* Input latches, storing the pin level inverted on the first node. The pass devices are on in
* standby and see no voltage there, so the address and data latches widen them at no leakage
* cost. A minimum NMOS pass device is too slow at ss_cold once mismatch shifts its threshold.
xlen enlb enl enb lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u outn=0.4u outnl=0.25u outp=1u $ enl drives about 30 fF of enable gates, 0.5 uA at ss_cold, 1 nA off at ff
xlwe welb wel web lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u outn=0.4u outnl=0.25u outp=1u $ as xlen
xla0 alb0 na0 ab0 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla1 alb1 na1 ab1 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla2 alb2 na2 ab2 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla3 alb3 na3 ab3 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla4 alb4 na4 ab4 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xla5 alb5 na5 ab5 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u
xld0 dlb0 nd0 db0 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u $ sigma of the NMOS threshold 14 mV against 28 mV at minimum size
xld1 dlb1 nd1 db1 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u $ as xld0
xld2 dlb2 nd2 db2 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u $ as xld0
xld3 dlb3 nd3 db3 lg lgb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u $ as xld0

* address and data outputs
xoa0 AL0 alb0 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ 13 fF of decoder inputs and wire, 0.7 uA down and 0.37 uA up at ss_cold
xoa1 AL1 alb1 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xoa2 AL2 alb2 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xoa3 AL3 alb3 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xoa4 AL4 alb4 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xoa5 AL5 alb5 VDD VSS control_inv nwidth=0.3u nlength=0.25u pwidth=1u plength=0.35u $ as xoa0
xod0 DL0 dlb0 VDD VSS control_inv nwidth=0.2u nlength=0.25u pwidth=0.6u plength=0.35u $ one write driver and 2 fF of wire, 0.35 uA down and 0.2 uA up at ss_cold, 0.5 nA off at ff
xod1 DL1 dlb1 VDD VSS control_inv nwidth=0.2u nlength=0.25u pwidth=0.6u plength=0.35u $ as xod0
xod2 DL2 dlb2 VDD VSS control_inv nwidth=0.2u nlength=0.25u pwidth=0.6u plength=0.35u $ as xod0
xod3 DL3 dlb3 VDD VSS control_inv nwidth=0.2u nlength=0.25u pwidth=0.6u plength=0.35u $ as xod0

* read and write enables
xrdg rdenb clki enl welb VDD VSS control_nand3 nwidth=2u nlength=0.25u pwidth=2u $ L=0.25 stack is off as a whole in standby, 1.6 uA at ss_cold into the 10 um RDEN PMOS, PMOS on in standby
xrden RDEN rdenb VDD VSS control_inv nwidth=2u nlength=0.25u pwidth=10u plength=0.35u $ 20 line-driver enables, the selected RWL and VGND enable lines and their wiring, about 170 fF, 3.5 uA at ss_cold, 2.3 nA off at ff
xwrg wrenb clki enl wel VDD VSS control_nand3 nwidth=1.5u nlength=0.25u pwidth=3u $ as xrdg, 1.2 uA at ss_cold
xwren WREN wrenb VDD VSS control_inv nwidth=3u nlength=0.25u pwidth=6u plength=0.35u $ 20 line enables, 4 write drivers and the selected WWL and WCS, about 200 fF, 1.4 nA off at ff

* Hold the read flag and the decoded column through the low phase. The latches take clkb as
* their low-going enable rather than an inverter of clki, because the pin inverter's NMOS is
* driven from VDDH and pulls clkb down within a few nanoseconds of the rising edge.
xrfg rflagb enl welb VDD VSS control_nand2 nwidth=0.3u nlength=0.25u $ pulls rdhb and about 8 fF down through the pass gate, 0.7 uA at ss_cold, 0.8 nA off at ff
xhrd rdhb rdh rflagb clki clkb VDD VSS control_latch passn=0.3u passnl=0.25u passp=0.5u $ pass devices on only in the high phase, wide enough that the 8 fF of rdh settles rflagb within 84 ns at ss_cold
xhs0 hs0 hsb0 COL0 clki clkb VDD VSS control_latch passn=0.3u passnl=0.25u passp=1u $ 1 um PMOS passes a rising COL near the rail, SELB settles 81 ns after the rising edge at ss_cold
xhs1 hs1 hsb1 COL1 clki clkb VDD VSS control_latch passn=0.3u passnl=0.25u passp=1u $ as xhs0
xhs2 hs2 hsb2 COL2 clki clkb VDD VSS control_latch passn=0.3u passnl=0.25u passp=1u $ as xhs0
xhs3 hs3 hsb3 COL3 clki clkb VDD VSS control_latch passn=0.3u passnl=0.25u passp=1u $ as xhs0

* held read flag
XMP1 rdsel rdhb VDD VDD sg13_lv_pmos w=1u l=0.35u $ off in standby, 0.37 uA at ss_cold into 4 select gates and saen, 0.23 nA at ff
XMN1 rdsel rdhb VSS VSS sg13_lv_nmos w=0.6u l=0.25u $ on in standby

* Held selects, active low, one line a word into the 8 nor2 select pins of the muxes. The read
* flag gates them, so in standby every line is high, which leaves every mux nor2 with both PMOS
* off. Both PMOS then see no voltage and are widened freely, and only the NMOS stack leaks.
XMP2 SELB0 hs0 VDD VDD sg13_lv_pmos w=2u l=0.18u $ no voltage across it in standby, 0.59 uA at ss_cold deselects 30 fF
XMP3 SELB0 rdsel VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ no voltage across it in standby, ends the selects when the read flag falls
XMN2 SELB0 hs0 sel0 VSS sg13_lv_nmos w=1u l=0.25u $ 2.3 uA at ss_cold, off with XMN3 as a stack in standby
XMN3 sel0 rdsel VSS VSS sg13_lv_nmos w=0.4u l=0.25u $ 0.94 uA at ss_cold, 1 nA off at ff only on the standby word
XMP4 SELB1 hs1 VDD VDD sg13_lv_pmos w=2u l=0.18u $ as XMP2
XMP5 SELB1 rdsel VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ as XMP3
XMN4 SELB1 hs1 sel1 VSS sg13_lv_nmos w=1u l=0.25u $ as XMN2
XMN5 sel1 rdsel VSS VSS sg13_lv_nmos w=0.4u l=0.25u $ as XMN3
XMP6 SELB2 hs2 VDD VDD sg13_lv_pmos w=2u l=0.18u $ as XMP2
XMP7 SELB2 rdsel VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ as XMP3
XMN6 SELB2 hs2 sel2 VSS sg13_lv_nmos w=1u l=0.25u $ as XMN2
XMN7 sel2 rdsel VSS VSS sg13_lv_nmos w=0.4u l=0.25u $ as XMN3
XMP8 SELB3 hs3 VDD VDD sg13_lv_pmos w=2u l=0.18u $ as XMP2
XMP9 SELB3 rdsel VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ as XMP3
XMN8 SELB3 hs3 sel3 VSS sg13_lv_nmos w=1u l=0.25u $ as XMN2
XMN9 sel3 rdsel VSS VSS sg13_lv_nmos w=0.4u l=0.25u $ as XMN3

* sense enable from the falling clock edge, saen = clkb nand rdsel
XMP10 saen clkb VDD VDD sg13_lv_pmos w=1u l=0.35u $ no voltage across it in standby, ends SAE at the rising edge
XMP11 saen rdsel VDD VDD sg13_lv_pmos w=0.5u l=0.35u $ no voltage across it in standby
XMN10 saen clkb sen VSS sg13_lv_nmos w=1u l=0.25u $ on in standby, 2.3 uA at ss_cold
XMN11 sen rdsel VSS VSS sg13_lv_nmos w=0.3u l=0.25u $ the one device that leaks, 0.8 nA at ff, 0.7 uA at ss_cold
xsaenb saenb saen VDD VSS control_inv $ minimum size, arms the completion latch long before DONE

* Every group is done: a stack of four that is off as a whole in standby
xdoneg alldoneb DONE0 DONE1 DONE2 DONE3 VDD VSS control_nand4 nwidth=0.6u nlength=0.35u $ L=0.35 stack of four, about 0.5 uA at ss_cold

* Completion latch of two NAND gates, comp = alldoneb nand compb and compb = comp nand saenb.
* It is cleared by saen rather than by the clock, so that saen has risen and holds SAE low
* before comp falls, and SAE cannot glitch at the rising edge.
XMP12 comp alldoneb VDD VDD sg13_lv_pmos w=1.5u l=0.35u $ off in standby, 0.55 uA at ss_cold sets comp, 0.35 nA at ff
XMP13 comp compb VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ holds only, off in standby
XMN12 comp alldoneb cmid VSS sg13_lv_nmos w=0.5u l=0.25u $ on in standby
XMN13 cmid compb VSS VSS sg13_lv_nmos w=0.5u l=0.25u $ on in standby, clears comp within a few ns
XMP14 compb comp VDD VDD sg13_lv_pmos w=0.3u l=0.18u $ on in standby
XMP15 compb saenb VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ off in standby, clears the latch
XMN14 compb comp bmid VSS sg13_lv_nmos w=0.6u l=0.25u $ stack off as a whole in standby, locks the latch
XMN15 bmid saenb VSS VSS sg13_lv_nmos w=0.6u l=0.25u $ as XMN14

* SAE = saen nor comp, so that completion ends SAE three gates after the last DONE. It opens the
* four output latches and holds precharge off; the sense footers take the word's own SAEW below.
XMP16 sae_p comp VDD VDD sg13_lv_pmos w=1.5u l=0.18u $ on in standby, L=0.18 for the most current per gate area on comp
XMP17 SAE saen sae_p VDD sg13_lv_pmos w=1.5u l=0.35u $ off in standby, 0.4 uA as a stack at ss_cold into 4 output latches, the precharge and run gates and 4 fF of wire
XMN16 SAE saen VSS VSS sg13_lv_nmos w=1u l=0.25u $ no voltage across it in standby
XMN17 SAE comp VSS VSS sg13_lv_nmos w=1u l=0.25u $ no voltage across it in standby, 2.3 uA at ss_cold ends SAE

* Sense enables of the four word positions, SAEW = saen nor comp nor SELB, each into the footers of
* the word's column in every group. The columns of the other three words then keep both rails at
* VDD and draw no sense current. The select has settled long before the falling edge, so only saen
* and comp move them, as they move SAE.
XMP18 saew_c0 comp VDD VDD sg13_lv_pmos w=3u l=0.18u $ on in standby, L=0.18 for the most current per gate area
XMP19 saew_s0 SELB0 saew_c0 VDD sg13_lv_pmos w=3u l=0.18u $ off in standby, on through the selected word's read
XMP20 SAEW0 saen saew_s0 VDD sg13_lv_pmos w=3u l=0.35u $ 0.6 uA as a stack of three at ss_cold into 4 footers and 28 fF of drawn and estimated wire, two devices off in standby
XMN18 SAEW0 saen VSS VSS sg13_lv_nmos w=0.5u l=0.25u $ no voltage across it in standby
XMN19 SAEW0 SELB0 VSS VSS sg13_lv_nmos w=0.3u l=0.25u $ holds the line of an unselected word low
XMN20 SAEW0 comp VSS VSS sg13_lv_nmos w=2u l=0.25u $ no voltage across it in standby, a quarter of the old SAE load at its full 4.7 uA, so the footers are off before SAE lets precharge start
XMP21 saew_c1 comp VDD VDD sg13_lv_pmos w=3u l=0.18u $ as XMP18
XMP22 saew_s1 SELB1 saew_c1 VDD sg13_lv_pmos w=3u l=0.18u $ as XMP19
XMP23 SAEW1 saen saew_s1 VDD sg13_lv_pmos w=3u l=0.35u $ as XMP20
XMN21 SAEW1 saen VSS VSS sg13_lv_nmos w=0.5u l=0.25u $ as XMN18
XMN22 SAEW1 SELB1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN19
XMN23 SAEW1 comp VSS VSS sg13_lv_nmos w=2u l=0.25u $ as XMN20
XMP24 saew_c2 comp VDD VDD sg13_lv_pmos w=3u l=0.18u $ as XMP18
XMP25 saew_s2 SELB2 saew_c2 VDD sg13_lv_pmos w=3u l=0.18u $ as XMP19
XMP26 SAEW2 saen saew_s2 VDD sg13_lv_pmos w=3u l=0.35u $ as XMP20
XMN24 SAEW2 saen VSS VSS sg13_lv_nmos w=0.5u l=0.25u $ as XMN18
XMN25 SAEW2 SELB2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN19
XMN26 SAEW2 comp VSS VSS sg13_lv_nmos w=2u l=0.25u $ as XMN20
XMP27 saew_c3 comp VDD VDD sg13_lv_pmos w=3u l=0.18u $ as XMP18
XMP28 saew_s3 SELB3 saew_c3 VDD sg13_lv_pmos w=3u l=0.18u $ as XMP19
XMP29 SAEW3 saen saew_s3 VDD sg13_lv_pmos w=3u l=0.35u $ as XMP20
XMN27 SAEW3 saen VSS VSS sg13_lv_nmos w=0.5u l=0.25u $ as XMN18
XMN28 SAEW3 SELB3 VSS VSS sg13_lv_nmos w=0.3u l=0.25u $ as XMN19
XMN29 SAEW3 comp VSS VSS sg13_lv_nmos w=2u l=0.25u $ as XMN20

* read still running in the low phase
xrun rdrun rdhb comp VDD VSS control_nor2 nwidth=0.5u nlength=0.25u $ PMOS minimum, off in standby, rises long before the falling edge

* Keep precharge off until SAE itself has fallen, so that precharge and the sense footers
* never conduct together. RDEN turns it off at the start of a read, and rdrun bridges the
* falling edge, where RDEN may fall before SAE rises.
xpreg pren RDEN rdrun SAE VDD VSS control_nor3 nwidth=0.6u nlength=0.18u pwidth=3u plength=0.18u $ PMOS stack on in standby, L=0.18 for the most current per gate area, NMOS 2.4 nA off at ff into the 6 um PRE_B PMOS
xpre PRE_B pren VDD VSS control_inv nwidth=3u nlength=0.25u pwidth=6u plength=0.35u $ NMOS on in standby, 7 uA at ss_cold into 48 precharge gates and 58 fF of drawn wiring, PMOS 2.2 uA at ss_cold, 1.4 nA off at ff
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
.subckt control_latch STORE STOREB DIN G GB VDD VSS passn=0.15u passnl=0.13u passp=0.15u outn=0.15u outnl=0.13u outp=0.15u
XMN1 DIN G STORE VSS sg13_lv_nmos w={passn} l={passnl} $ minimum size unless the instance widens it
XMP1 DIN GB STORE VDD sg13_lv_pmos w={passp} l=0.35u $ as XMN1
XMN2 STOREB STORE VSS VSS sg13_lv_nmos w={outn} l={outnl} $ as XMN1
XMP2 STOREB STORE VDD VDD sg13_lv_pmos w={outp} l=0.35u $ as XMN1
XMN3 STORE GB hold VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMN4 hold STOREB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size
XMP3 STORE G holdp VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum size
XMP4 holdp STOREB VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum size
.ends control_latch
