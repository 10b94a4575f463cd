* Column mux
.subckt column_mux IN0 INB0 IN1 INB1 IN2 INB2 IN3 INB3 SB0 SB1 SB2 SB3 OUT OUTB VDD VSS

* Only the falling rail carries data, so each input takes a nor2 and each rail a nor4. A falling input
* then meets one series PMOS pair and a single NMOS, where the a22oi and nand2 pair had two stacks.
* The held select sits on pin A and the input on pin B, next to the output, so that the inner node
* is already charged when the input falls.

* In standby every select is high, so each nor2 leaks through its two off PMOS and each nor4 through
* its four off NMOS. Each word's nor2 pair therefore takes its supply through a header gated by its
* own select, and the nor4 pair its ground through a footer that any low select turns on. A switch
* carries only the edge that passes a falling rail, while the nor2 outputs stay held low and the
* nor4 outputs held high from the real rails, so no output floats in standby.

* word 0
XH0 vdd_word0 SB0 VDD VDD sg13_lv_pmos w=1u l=0.35u $ 0.37 uA at ss_cold, twice a nor2 PMOS, 0.23 nA off at ff
XTRUE0 true0 SB0 IN0 vdd_word0 VSS sg13g2_nor2_1
XCOMP0 comp0 SB0 INB0 vdd_word0 VSS sg13g2_nor2_1

* word 1
XH1 vdd_word1 SB1 VDD VDD sg13_lv_pmos w=1u l=0.35u $ as XH0
XTRUE1 true1 SB1 IN1 vdd_word1 VSS sg13g2_nor2_1
XCOMP1 comp1 SB1 INB1 vdd_word1 VSS sg13g2_nor2_1

* word 2
XH2 vdd_word2 SB2 VDD VDD sg13_lv_pmos w=1u l=0.35u $ as XH0
XTRUE2 true2 SB2 IN2 vdd_word2 VSS sg13g2_nor2_1
XCOMP2 comp2 SB2 INB2 vdd_word2 VSS sg13g2_nor2_1

* word 3
XH3 vdd_word3 SB3 VDD VDD sg13_lv_pmos w=1u l=0.35u $ as XH0
XTRUE3 true3 SB3 IN3 vdd_word3 VSS sg13g2_nor2_1
XCOMP3 comp3 SB3 INB3 vdd_word3 VSS sg13g2_nor2_1

* rails
XTRUE OUT true0 true1 true2 true3 VDD vss_rails sg13g2_nor4_1
XCOMP OUTB comp0 comp1 comp2 comp3 VDD vss_rails sg13g2_nor4_1

* footer, on while any select is low
XFOOT vss_rails wake VSS VSS sg13_lv_nmos w=0.3u l=0.25u $ 0.7 uA at ss_cold, four times the nor4 NMOS that it carries, 0.8 nA off at ff
XMP1 wake SB0 VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ minimum, the footer gate is under 1 fF
XMP2 wake SB1 VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ as XMP1
XMP3 wake SB2 VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ as XMP1
XMP4 wake SB3 VDD VDD sg13_lv_pmos w=0.15u l=0.35u $ as XMP1
XMN1 wake SB0 wake1 VSS sg13_lv_nmos w=0.15u l=0.13u $ on in standby, clears the footer only after a read
XMN2 wake1 SB1 wake2 VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMN1
XMN3 wake2 SB2 wake3 VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMN1
XMN4 wake3 SB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMN1
.ends
