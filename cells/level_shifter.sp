* Level shifter
.subckt level_shifter IN OE OUT VDD VDDH VSS

* input inverter
* Its NMOS is kept weaker than the PMOS at ss, so that inb rises early in the fall of IN.
* The reverse, at minimum PMOS, held inb low until IN was within 40 mV of ground.
XMPI inb IN VDD VDD sg13_lv_pmos w=0.6u l=0.35u $ L 0.35: 0.37 uA/um at ss, off only with IN high
XMNI inb IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ 0.25 uA/um at ss against the PMOS, 0.2 nA off at ff

* pull-down pair
XMN1 x inb foot VSS sg13_lv_nmos w=0.3u l=0.5u $ L 0.5 is the peak of the reverse short-channel curve, 3.4 uA/um at ss 0.45 V
XMN2 y IN foot VSS sg13_lv_nmos w=0.3u l=0.5u $ as XMN1, about 1 uA at sf_cold, which the mirror never opposes

* enable footer and current limit
XMNE foot OE limit VSS sg13_lv_nmos w=0.5u l=0.13u $ gate at VDDH, so it drops a few mV at the pull-down current
XR1 limit VSS VSS rsil w=0.5u l=200u $ 2.7 kOhm of source degeneration, ff_hot peak from 12 to 9 uA, 0.2% delay at ss_cold

* Wilson mirror
* At ss_cold the mirror PMOS see a source-gate voltage of only about 0.5 V, so their width,
* not the pull-down pair, sets the current into y.
XMPA x z VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u $ minimum L, 0.65 uA/um at ss for VSG of 0.5 V
XMPB z z VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u $ diode, equal to XMPA for a 1:1 copy
XMPC y x z VDDH sg13_lv_pmos w=0.6u l=0.13u $ carries the copied current into y

* Hold y high with OE low, so that OUT is low and the footer stops all current.
XMPE y OE VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u $ minimum, charges only y

* output inverter
* y settles one subthreshold VSG below VDDH, so the inverter PMOS is kept small to copy
* only a fraction of the mirror tail, and its NMOS wins at every corner.
XMPO OUT y VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u $ 10 fF in under 1 ns at ss_cold
XMNO OUT y VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ trip point below the y level reached within 10 ns at ss_cold
.ends
